// Traga decoder reset test

`timescale 1ns / 1ps

module traga_decoder_reset_tb;

  localparam real PERIOD = 10.0;

  // reset, code and range start unknown as at power-up
  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  code;
  logic        range;
  logic [14:0] sel;
  logic        rng;
  logic        mute;

  integer unknowns = 0;
  integer samples = 0;

  traga_decoder decoder (
      .clk(clk), .rst_n(rst_n), .code(code), .range(range),
      .sel(sel), .rng(rng), .mute(mute));

  always #(PERIOD / 2) clk = ~clk;

  // count unknown output bits
  task automatic sample(input string when);
    logic [16:0] outputs;
    integer count;
    outputs = {sel, rng, mute};
    count = 0;
    for (int i = 0; i < 17; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        count++;
    if (count > 0)
      $display("UNKNOWN at %0.3f ns (%s): sel = %b, rng = %b, mute = %b", $realtime, when, sel, rng, mute);
    unknowns += count;
    samples++;
  endtask

  bit sampling = 1'b0;

  always @(posedge clk) begin
    #1;
    if (sampling)
      sample("after rising edge");
  end

  always @(negedge clk)
    if (sampling)
      sample("mid-cycle");

  // codes stepped after reset
  logic [3:0] code_steps[6] = '{4'd0, 4'd1, 4'd2, 4'd3, 4'd15, 4'd14};
  logic       range_steps[6] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1};

  initial begin
    // assert reset with the inputs still unknown
    #1 rst_n = 1'b0;
    #0.5 sampling = 1'b1;
    sample("reset asserted");
    $display("reset asserted with code = %b, range = %b", code, range);
    repeat (3) @(posedge clk);

    // set the inputs, then release reset between edges
    #2 code = 4'd0;
    range = 1'b1;
    @(posedge clk);
    #3 rst_n = 1'b1;
    $display("reset released at %0.3f ns", $realtime);

    // step the first codes, mute and the half range
    foreach (code_steps[i]) begin
      @(posedge clk);
      #2 code = code_steps[i];
      range = range_steps[i];
      $display("code %0d, range %0d from %0.3f ns", code, range, $realtime);
    end
    repeat (2) @(posedge clk);
    #2;

    sampling = 1'b0;
    $display("%0d samples of 17 output bits", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #10us;
    $fatal(1, "reset test did not finish");
  end

endmodule
