// Traga decoder testbench

`timescale 1ns / 1ps

module traga_decoder_tb;

  localparam real PERIOD = 10.0;
  localparam real PIN_DBM = -30.0;
  localparam real MIN_TOP_GAIN_DB = 6.0;
  localparam real STEP_DB = 3.0;
  localparam real STEP_TOLERANCE_DB = 0.6;
  localparam real LADDER_TOLERANCE_DB = 1.0;
  localparam real PHASE_STEP_DEG = 10.0;
  localparam real RANGE_RATIO_MIN = 1.7;
  localparam real RANGE_RATIO_MAX = 2.2;
  localparam real SMALL_SIGNAL_TOLERANCE_DB = 0.2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  code = 4'd0;
  logic        range = 1'b1;
  logic [14:0] sel;
  logic        rng;
  logic        mute;

  real  gain_db, phase_deg, pout_dbm, idd_ma;
  logic valid;

  integer failures = 0;

  traga_decoder decoder (
      .clk(clk), .rst_n(rst_n), .code(code), .range(range),
      .sel(sel), .rng(rng), .mute(mute));

  traga_model model (
      .sel(sel), .rng(rng), .mute(mute), .pin_dbm(PIN_DBM),
      .gain_db(gain_db), .phase_deg(phase_deg), .pout_dbm(pout_dbm),
      .idd_ma(idd_ma), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // reference registers
  logic [3:0] expected_code = 4'bx;
  logic       expected_range = 1'bx;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      expected_code <= 4'd15;
      expected_range <= 1'b1;
    end else begin
      expected_code <= code;
      expected_range <= range;
    end

  // compare outputs with the reference
  task automatic check_outputs(input string when);
    logic [14:0] expected_sel;
    logic        expected_mute;
    expected_mute = (expected_code == 4'd15);
    expected_sel = expected_mute ? 15'd0 : 15'd1 << expected_code;
    if (sel !== expected_sel)
      fail($sformatf("%s: sel = %b, expected %b for code %0d", when, sel, expected_sel, expected_code));
    if (mute !== expected_mute)
      fail($sformatf("%s: mute = %b, expected %b for code %0d", when, mute, expected_mute, expected_code));
    if (rng !== expected_range)
      fail($sformatf("%s: rng = %b, expected %b", when, rng, expected_range));
    if (valid !== 1'b1)
      fail($sformatf("%s: model reports an invalid select pattern (sel = %b, mute = %b)", when, sel, mute));
  endtask

  // record the model at each settled code
  real gains[2][16];
  real phases[2][16];
  real currents[2][16];
  bit  seen[2][16];

  task automatic record_model();
    if (!rst_n || expected_code === 4'bx || expected_range === 1'bx)
      return;
    gains[expected_range][expected_code] = gain_db;
    phases[expected_range][expected_code] = phase_deg;
    currents[expected_range][expected_code] = idd_ma;
    seen[expected_range][expected_code] = 1'b1;
    if (expected_code != 4'd15 && (pout_dbm - PIN_DBM - gain_db > SMALL_SIGNAL_TOLERANCE_DB ||
                                   pout_dbm - PIN_DBM - gain_db < -SMALL_SIGNAL_TOLERANCE_DB))
      fail($sformatf("code %0d range %0d: pout %0.2f dBm at %0.1f dBm in, gain %0.2f dB",
                     expected_code, expected_range, pout_dbm, PIN_DBM, gain_db));
  endtask

  // check after every edge and twice between edges
  bit checking = 1'b0;

  always @(posedge clk) begin
    #1;
    if (checking) begin
      check_outputs("after rising edge");
      record_model();
    end
  end

  always @(negedge clk) begin
    if (checking)
      check_outputs("mid-cycle");
    #(PERIOD / 2 - 1);
    if (checking)
      check_outputs("before rising edge");
  end

  always @(negedge rst_n) begin
    #0.2;
    if (checking)
      check_outputs("reset asserted");
  end

  // outputs move only at a rising edge or when reset is asserted
  realtime last_rise = -1.0;
  realtime last_reset = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(sel or rng or mute)
    if (checking && $realtime != last_rise && $realtime != last_reset)
      fail($sformatf("outputs changed between clock edges (sel = %b, rng = %b, mute = %b)", sel, rng, mute));

  // drive inputs a given time after a rising edge
  task automatic set_inputs(input logic [3:0] next_code, input logic next_range, input real offset);
    @(posedge clk);
    #(offset);
    code = next_code;
    range = next_range;
  endtask

  task automatic hold_cycles(input integer cycles);
    repeat (cycles) @(posedge clk);
  endtask

  // phase difference wrapped into -180 to 180 deg
  function automatic real phase_step(input real upper, input real lower);
    real step;
    step = upper - lower;
    while (step > 180.0) step -= 360.0;
    while (step <= -180.0) step += 360.0;
    return step;
  endfunction

  // compare the model's ladder with the specification's rule
  task automatic check_ladder();
    real offsets[15];
    real offset, sorted, ratio, lowest;
    for (int r = 0; r < 2; r++)
      for (int k = 0; k < 16; k++)
        if (!seen[r][k])
          fail($sformatf("code %0d in range %0d was never settled and recorded", k, r));
    if (failures > 0)
      return;

    lowest = gains[0][0];
    for (int r = 0; r < 2; r++) begin
      // steps of 3 dB
      for (int k = 1; k < 15; k++) begin
        if ((gains[r][k] - gains[r][k - 1] - STEP_DB) > STEP_TOLERANCE_DB ||
            (gains[r][k] - gains[r][k - 1] - STEP_DB) < -STEP_TOLERANCE_DB)
          fail($sformatf("range %0d: step from code %0d to %0d is %0.2f dB", r, k - 1, k,
                         gains[r][k] - gains[r][k - 1]));
        if (currents[r][k] <= currents[r][k - 1])
          fail($sformatf("range %0d: current %0.3f mA at code %0d is not above %0.3f mA at code %0d",
                         r, currents[r][k], k, currents[r][k - 1], k - 1));
        if (phase_step(phases[r][k], phases[r][k - 1]) > PHASE_STEP_DEG ||
            phase_step(phases[r][k], phases[r][k - 1]) < -PHASE_STEP_DEG)
          fail($sformatf("range %0d: phase step from code %0d to %0d is %0.2f deg", r, k - 1, k,
                         phase_step(phases[r][k], phases[r][k - 1])));
      end

      // ideal ladder through the median offset
      for (int k = 0; k < 15; k++)
        offsets[k] = gains[r][k] - STEP_DB * k;
      for (int i = 1; i < 15; i++)
        for (int j = i; j > 0 && offsets[j - 1] > offsets[j]; j--) begin
          sorted = offsets[j];
          offsets[j] = offsets[j - 1];
          offsets[j - 1] = sorted;
        end
      offset = offsets[7];
      for (int k = 0; k < 15; k++) begin
        if (gains[r][k] - offset - STEP_DB * k > LADDER_TOLERANCE_DB ||
            gains[r][k] - offset - STEP_DB * k < -LADDER_TOLERANCE_DB)
          fail($sformatf("range %0d: code %0d gain %0.2f dB is off the 3 dB ladder by %0.2f dB",
                         r, k, gains[r][k], gains[r][k] - offset - STEP_DB * k));
        if (gains[r][k] < lowest)
          lowest = gains[r][k];
      end
    end

    // top gain, range and mute
    if (gains[1][14] < MIN_TOP_GAIN_DB)
      fail($sformatf("top-code gain %0.2f dB is below %0.1f dB", gains[1][14], MIN_TOP_GAIN_DB));
    for (int k = 0; k < 15; k++)
      if (gains[0][k] >= gains[1][k])
        fail($sformatf("code %0d: half-range gain %0.2f dB is not below full-range %0.2f dB",
                       k, gains[0][k], gains[1][k]));
    ratio = currents[1][14] / currents[0][14];
    if (ratio < RANGE_RATIO_MIN || ratio > RANGE_RATIO_MAX)
      fail($sformatf("top-code current ratio full/half is %0.2f", ratio));
    for (int r = 0; r < 2; r++)
      if (gains[r][15] >= lowest)
        fail($sformatf("range %0d: mute gain %0.2f dB is not below the lowest gain %0.2f dB",
                       r, gains[r][15], lowest));
  endtask

  initial begin
    // assert reset between edges and release it before the first code
    #2 rst_n = 1'b0;
    checking = 1'b1;
    hold_cycles(2);
    #3 rst_n = 1'b1;

    // step every code in both ranges
    for (int r = 1; r >= 0; r--)
      for (int k = 0; k < 16; k++) begin
        set_inputs(k[3:0], r[0], 2.0);
        hold_cycles(2);
      end
    $display("stepped codes 0 to 15 in both ranges");

    // jump between mute, top and bottom with changes late in the cycle
    set_inputs(4'd14, 1'b1, 7.0);
    set_inputs(4'd15, 1'b1, 7.0);
    set_inputs(4'd0, 1'b1, 7.0);
    set_inputs(4'd14, 1'b0, 7.0);
    set_inputs(4'd14, 1'b1, 3.0);
    set_inputs(4'd15, 1'b0, 3.0);
    set_inputs(4'd14, 1'b0, 3.0);
    hold_cycles(2);
    $display("jumped between mute, top and bottom codes");

    // assert reset in mid-cycle and release it with a new code waiting
    set_inputs(4'd9, 1'b0, 2.0);
    hold_cycles(1);
    #2.5 rst_n = 1'b0;
    code = 4'd11;
    hold_cycles(2);
    #4 rst_n = 1'b1;
    hold_cycles(3);
    $display("reset asserted and released between edges");

    // reset while muted, then leave mute
    set_inputs(4'd15, 1'b0, 2.0);
    hold_cycles(1);
    #6 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    set_inputs(4'd3, 1'b0, 1.0);
    hold_cycles(2);

    checking = 1'b0;
    for (int r = 1; r >= 0; r--)
      for (int k = 0; k < 16; k++)
        $display("range %0d code %2d: gain %7.2f dB, phase %6.1f deg, idd %6.2f mA",
                 r, k, gains[r][k], phases[r][k], currents[r][k]);
    check_ladder();
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #100us;
    $fatal(1, "testbench did not finish");
  end

endmodule
