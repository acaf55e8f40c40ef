// Calibration run of the real-number model, as the cal bench runs the transistors

`timescale 1ns / 1ps

module pyrcal_model_cal;

    localparam real CLOCK_HALF_NS = 15.625;
    localparam real SUPPLY_STEP_NS = 5.0;

    real vdd_v, temp_c;
    real rext_ohm = 120e3;
    real cpad_f = 2e-12;
    real ramp_us = 10.0;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real timeout_us = 200.0;

    real vdda;
    real vout = 1.5;
    real iout;
    real t_done_us;
    real i_sum;
    logic clk;
    logic rst_n;
    logic done;
    logic [5:0] trim;

    pyrcal_model dut (
        .vdda     (vdda),
        .temp_c   (temp_c),
        .rext_ohm (rext_ohm),
        .cpad_f   (cpad_f),
        .vout     (vout),
        .clk      (clk),
        .rst_n    (rst_n),
        .done     (done),
        .trim     (trim),
        .iout     (iout)
    );

    always #(CLOCK_HALF_NS) clk = !clk;

    // supply ramp from zero, with optional ripple
    always #(SUPPLY_STEP_NS) begin
        real t_us;
        t_us = $realtime / 1e3;
        vdda = (t_us < ramp_us ? vdd_v * t_us / ramp_us : vdd_v)
             + ripple_v * $sin(2.0 * 3.14159265358979 * ripple_hz * t_us * 1e-6);
    end

    initial begin
        vdda = 0.0;
        clk = 1'b0;
        rst_n = 1'b0;
        if (!$value$plusargs("vdd_v=%f", vdd_v) || !$value$plusargs("temp_c=%f", temp_c)) begin
            $display("Error: +vdd_v and +temp_c are needed");
            $fatal(1);
        end
        void'($value$plusargs("rext_ohm=%f", rext_ohm));
        void'($value$plusargs("cpad_f=%f", cpad_f));
        void'($value$plusargs("ramp_us=%f", ramp_us));
        void'($value$plusargs("ripple_v=%f", ripple_v));
        void'($value$plusargs("ripple_hz=%f", ripple_hz));
        void'($value$plusargs("timeout_us=%f", timeout_us));

        // the host releases RST_N once VDDD is valid
        #200 rst_n = 1'b1;

        fork
            begin
                wait (done === 1'b1);
                t_done_us = $realtime / 1e3 - ramp_us;

                // IOUT averaged over the microsecond after DONE, ripple and all
                i_sum = 0.0;
                repeat (200) begin
                    #5;
                    i_sum = i_sum + iout;
                end
                $display("code = %0d", trim);
                $display("i_model_ua = %.6f", i_sum / 200 * 1e6);
                $display("t_done_us = %.4f", t_done_us);
                $finish;
            end
            begin
                while ($realtime < timeout_us * 1e3)
                    #1000;
                $display("Error: no DONE within %.1f us", timeout_us);
                $fatal(1);
            end
        join_any
    end

endmodule
