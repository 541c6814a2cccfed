// Traga model tables

`timescale 1ns / 1ps

// Icarus does not pass a string parameter on to an instance, so the file comes as a macro
`ifndef TRAGA_PARAMS
`define TRAGA_PARAMS "model/traga_tt.txt"
`endif

module traga_model_tb;

    logic [14:0] sel;
    logic rng, mute;
    real pin_dbm, gain_db, phase_deg, pout_dbm, idd_ma;
    logic valid;

    traga_model #(.PARAMS(`TRAGA_PARAMS)) dut (.*);

    // set one state and let the model settle
    task automatic apply(input integer range, input integer code, input real power_dbm);
        rng = range[0];
        mute = (code == 15);
        sel = (code == 15) ? '0 : (15'b1 << code);
        pin_dbm = power_dbm;
        #1;
        if (!valid)
            $fatal(1, "traga_model_tb: range %0d code %0d is not a valid state", range, code);
    endtask

    initial begin
        real tone_dbm, product_dbm;
        #1;

        // gain, phase and supply per code
        if ($test$plusargs("table")) begin
            for (int range = 1; range >= 0; range--)
                for (int code = 0; code <= 15; code++) begin
                    if (code == 15 && range == 0)
                        continue;
                    apply(range, code, -40.0);
                    $display("model %0d %0d %.6f %.6f %.6f", range, code, gain_db, phase_deg, idd_ma);
                end
        end

        // single-tone and two-tone sweeps per code, or at the top code of the full range alone
        if ($test$plusargs("compression") || $test$plusargs("top")) begin
            for (int range = 1; range >= 0; range--)
                for (int code = 0; code <= 14; code++)
                    for (real level = -40.0; level <= 10.001; level += 0.5) begin
                        if ($test$plusargs("top") && (range != 1 || code != 14))
                            continue;
                        apply(range, code, level);
                        dut.two_tone(range, code, level, tone_dbm, product_dbm);
                        $display("sweep %0d %0d %.2f %.6f %.6f %.6f", range, code, level, pout_dbm, tone_dbm, product_dbm);
                    end
        end
        $finish;
    end
endmodule
