// Traga real-number model

`timescale 1ns / 1ps

module traga_model #(parameter string PARAMS = "model/traga_tt.txt") (
    input  logic [14:0] sel,      // one-hot cell select (decoder output)
    input  logic        rng,      // 1 = full range, 0 = half range
    input  logic        mute,     // 1 = mute (no cell selected)
    input  real         pin_dbm,  // available input power from the 50 ohm differential source
    output real         gain_db,  // small-signal transducer gain at 2 GHz
    output real         phase_deg,
    output real         pout_dbm, // output power into the 50 ohm differential load at pin_dbm, with compression
    output real         idd_ma,   // supply current, I_bias + I_k
    output logic        valid     // 1 when exactly one select is high with mute low, or no select with mute high
);

    localparam real PI = 3.14159265358979;
    localparam real SOURCE_OHM = 50.0;
    localparam real LOAD_OHM = 50.0;

    // per range and code: H_in, gm (S) and Z_21 (ohm) as real and imaginary parts,
    // tail and bias currents (mA) and the third-order coefficient a3 (A/V^3)
    // The fit sets a3 = kappa (gm/I_k)^2 gm. Every cell runs at about the same current
    // per um, so gm/I_k, and with it a3/a1 on the gate voltage, is nearly the same at
    // every code. The half range runs at half the density and gets its own gm/I_k.
    real h_re [2][15], h_im [2][15];
    real gm_re [2][15], gm_im [2][15];
    real z_re [2][15], z_im [2][15];
    real tail_ma [2][15], bias_ma [2][15];
    real a3 [2][15];
    real mute_gain_db, mute_phase_deg, mute_idd_ma;
    bit loaded = 0;

    // read the parameter file
    initial begin
        integer file, count, range, code, line_number;
        integer seen [2][15];
        integer mute_seen;
        string line, keyword;
        real values [0:8];

        foreach (seen[r, k]) seen[r][k] = 0;
        mute_seen = 0;
        line_number = 0;
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "traga_model: cannot open parameter file %s", PARAMS);
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0)
                break;
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s", keyword);
            if (keyword == "cell") begin
                count = $sscanf(line, "cell %d %d %f %f %f %f %f %f %f %f %f", range, code,
                                values[0], values[1], values[2], values[3], values[4],
                                values[5], values[6], values[7], values[8]);
                if (count != 11 || range < 0 || range > 1 || code < 0 || code > 14)
                    $fatal(1, "traga_model: %s line %0d is garbled: %s", PARAMS, line_number, line);
                if (seen[range][code])
                    $fatal(1, "traga_model: %s repeats range %0d code %0d", PARAMS, range, code);
                seen[range][code] = 1;
                h_re[range][code] = values[0];
                h_im[range][code] = values[1];
                gm_re[range][code] = values[2];
                gm_im[range][code] = values[3];
                z_re[range][code] = values[4];
                z_im[range][code] = values[5];
                tail_ma[range][code] = values[6];
                bias_ma[range][code] = values[7];
                a3[range][code] = values[8];
                if (values[6] <= 0.0 || values[8] < 0.0)
                    $fatal(1, "traga_model: %s line %0d has a tail current or a3 out of range", PARAMS, line_number);
            end else if (keyword == "mute") begin
                count = $sscanf(line, "mute %f %f %f", values[0], values[1], values[2]);
                if (count != 3)
                    $fatal(1, "traga_model: %s line %0d is garbled: %s", PARAMS, line_number, line);
                mute_gain_db = values[0];
                mute_phase_deg = values[1];
                mute_idd_ma = values[2];
                mute_seen = 1;
            end else if (keyword != "kappa") begin
                $fatal(1, "traga_model: %s line %0d is not a parameter row: %s", PARAMS, line_number, line);
            end
        end
        $fclose(file);
        foreach (seen[r, k])
            if (!seen[r][k])
                $fatal(1, "traga_model: %s has no row for range %0d code %0d", PARAMS, r, k);
        if (!mute_seen)
            $fatal(1, "traga_model: %s has no mute row", PARAMS);
        loaded = 1;
    end

    function automatic real magnitude(input real re, input real im);
        return $sqrt(re * re + im * im);
    endfunction

    function automatic real wrap_degrees(input real angle);
        while (angle > 180.0) angle -= 360.0;
        while (angle <= -180.0) angle += 360.0;
        return angle;
    endfunction

    // Differential drain current against differential gate voltage. The cubic is held
    // at its peak beyond the peak, where a real pair saturates instead of folding back,
    // and the whole is limited to the tail current.
    function automatic real drain_current(input integer range, input integer code, input real gate_v);
        real a1, cubic, knee, limit, current;
        a1 = magnitude(gm_re[range][code], gm_im[range][code]);
        cubic = a3[range][code];
        limit = tail_ma[range][code] * 1e-3;
        current = a1 * gate_v;
        if (cubic > 0.0) begin
            knee = $sqrt(a1 / (3.0 * cubic));
            if (gate_v > knee) gate_v = knee;
            if (gate_v < -knee) gate_v = -knee;
            current = a1 * gate_v - cubic * gate_v * gate_v * gate_v;
        end
        if (current > limit) current = limit;
        if (current < -limit) current = -limit;
        return current;
    endfunction

    // fundamental of the drain current for a gate tone of the given amplitude
    function automatic real fundamental(input integer range, input integer code, input real amplitude);
        localparam integer POINTS = 64;
        real sum, angle;
        sum = 0.0;
        for (int n = 0; n < POINTS; n++) begin
            angle = 2.0 * PI * n / POINTS;
            sum += drain_current(range, code, amplitude * $cos(angle)) * $cos(angle);
        end
        return 2.0 * sum / POINTS;
    endfunction

    // gate amplitude per tone for an available power from the source
    function automatic real gate_amplitude(input integer range, input integer code, input real power_dbm);
        real source_v;
        source_v = $sqrt(8.0 * SOURCE_OHM * 1e-3 * (10.0 ** (power_dbm / 10.0)));
        return source_v * magnitude(h_re[range][code], h_im[range][code]);
    endfunction

    // load power for a differential drain current amplitude
    function automatic real load_dbm(input integer range, input integer code, input real current);
        real load_v;
        load_v = current * magnitude(z_re[range][code], z_im[range][code]);
        return 10.0 * $log10(load_v * load_v / (2.0 * LOAD_OHM) / 1e-3 + 1e-30);
    endfunction

    // Two equal tones at 9 and 11 units of a base frequency, sampled over one base period,
    // give their third-order products at 7 and 13 units. Returns the load power of the
    // tone at 9 and of the product at 7.
    task automatic two_tone(input integer range, input integer code, input real power_dbm,
                            output real tone_dbm, output real product_dbm);
        localparam integer POINTS = 256;
        real amplitude, angle, current, tone_i, tone_q, product_i, product_q;
        amplitude = gate_amplitude(range, code, power_dbm);
        tone_i = 0.0; tone_q = 0.0; product_i = 0.0; product_q = 0.0;
        for (int n = 0; n < POINTS; n++) begin
            angle = 2.0 * PI * n / POINTS;
            current = drain_current(range, code, amplitude * ($cos(9.0 * angle) + $cos(11.0 * angle)));
            tone_i += current * $cos(9.0 * angle);
            tone_q += current * $sin(9.0 * angle);
            product_i += current * $cos(7.0 * angle);
            product_q += current * $sin(7.0 * angle);
        end
        tone_dbm = load_dbm(range, code, 2.0 * magnitude(tone_i, tone_q) / POINTS);
        product_dbm = load_dbm(range, code, 2.0 * magnitude(product_i, product_q) / POINTS);
    endtask

    // evaluate the selected state
    always @(sel or rng or mute or pin_dbm or loaded) begin
        integer code, count, range;
        real transfer_re, transfer_im, step_re, step_im;
        count = 0;
        code = -1;
        for (int k = 0; k < 15; k++)
            if (sel[k] === 1'b1) begin
                count++;
                code = k;
            end else if (sel[k] !== 1'b0) begin
                count = 99;
            end
        range = (rng === 1'b1) ? 1 : 0;
        valid = loaded && (rng === 1'b0 || rng === 1'b1) &&
                ((mute === 1'b0 && count == 1) || (mute === 1'b1 && count == 0));
        gain_db = 0.0;
        phase_deg = 0.0;
        pout_dbm = 0.0;
        idd_ma = 0.0;
        if (valid && mute === 1'b1) begin
            gain_db = mute_gain_db;
            phase_deg = mute_phase_deg;
            pout_dbm = pin_dbm + mute_gain_db;
            idd_ma = mute_idd_ma;
        end else if (valid) begin
            // multiply H_in, gm and Z_21
            step_re = h_re[range][code] * gm_re[range][code] - h_im[range][code] * gm_im[range][code];
            step_im = h_re[range][code] * gm_im[range][code] + h_im[range][code] * gm_re[range][code];
            transfer_re = step_re * z_re[range][code] - step_im * z_im[range][code];
            transfer_im = step_re * z_im[range][code] + step_im * z_re[range][code];
            gain_db = 10.0 * $log10(4.0 * (transfer_re * transfer_re + transfer_im * transfer_im));
            phase_deg = wrap_degrees($atan2(transfer_im, transfer_re) * 180.0 / PI);
            pout_dbm = load_dbm(range, code, fundamental(range, code, gate_amplitude(range, code, pin_dbm)));
            idd_ma = bias_ma[range][code] + tail_ma[range][code];
        end
    end

endmodule
