// Real-number model of the PYRCAL reference around the real calibration logic.
// Each block is written as its equations, with the figures that bench/model.tcl
// takes from transistor runs at one corner (pyrcal_params.svh, found on the
// include path). The analog state advances in 5 ns steps, fine against the
// 31.25 ns clock and the replica node's time constant of about 0.25 us.

`timescale 1ns / 1ps

module pyrcal_model #(
`include "pyrcal_params.svh"
) (
    input  real        vdda,
    input  real        temp_c,
    input  real        rext_ohm,
    input  real        cpad_f,
    input  real        vout,
    input  logic       clk,
    input  logic       rst_n,
    output logic       done,
    output logic [5:0] trim,
    output real        iout
);

    localparam real STEP_S = 5e-9;
    // VDDA is split into a slow part (line) and the rest (ripple)
    localparam real SUPPLY_FILTER_S = 1e-6;
    localparam real VOUT_NOMINAL = 1.5;

    logic ready, cmp, rep_en, cmp_en, strobe;
    logic core_on, supply_good;
    real vdda_slow, ripple, vref, vcmp, i_sense, i_replica, v_rext, supply_gain, good_for_s;

    initial begin
        ready = 1'b0;
        cmp = 1'b0;
        core_on = 1'b0;
        supply_good = 1'b0;
        vdda_slow = 0.0;
        v_rext = 0.0;
        good_for_s = 0.0;
    end

    pyrcal_cal logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .ready  (ready),
        .cmp    (cmp),
        .trim   (trim),
        .rep_en (rep_en),
        .cmp_en (cmp_en),
        .strobe (strobe),
        .done   (done)
    );

    function automatic real drift(input real t, input real tc1, input real tc2);
        real dt;
        dt = t - TEMP_C;
        return 1.0 + tc1 * dt + tc2 * dt * dt;
    endfunction

    // bit k inserts section k, gate resistance included
    function automatic real sense_resistance(input logic [5:0] code, input real t);
        real r;
        r = RS_ZERO_OHM;
        if (code[0]) r += RS_BIT0_OHM;
        if (code[1]) r += RS_BIT1_OHM;
        if (code[2]) r += RS_BIT2_OHM;
        if (code[3]) r += RS_BIT3_OHM;
        if (code[4]) r += RS_BIT4_OHM;
        if (code[5]) r += RS_BIT5_OHM;
        return r * drift(t, RS_TC1, RS_TC2);
    endfunction

    always #(STEP_S * 1e9) begin
        // supply
        vdda_slow = vdda_slow + (vdda - vdda_slow) * (1.0 - $exp(-STEP_S / SUPPLY_FILTER_S));
        ripple = vdda - vdda_slow;

        // start-up: ready follows the core and the supply-good trip by the timer
        core_on = vdda > CORE_ON_V;
        if (vdda > GOOD_RISE_V)
            supply_good = 1'b1;
        else if (vdda < GOOD_FALL_V)
            supply_good = 1'b0;
        good_for_s = (core_on && supply_good) ? good_for_s + STEP_S : 0.0;
        ready = good_for_s >= READY_DELAY_S;

        // bandgap and comparator tap
        if (core_on)
            vref = VREF_V * drift(temp_c, VREF_TC1, VREF_TC2)
                 + VREF_LINE * (vdda_slow - VDD_V) + VREF_RIPPLE * ripple;
        else
            vref = 0.0;
        vcmp = vref * VCMP_V / VREF_V;

        // V-to-I amplifier and the three legs
        i_sense = (vref + VI_OFFSET_V) / sense_resistance(trim, temp_c);
        supply_gain = 1.0 + OUT_LINE * (vdda_slow - VDD_V) + OUT_RIPPLE * ripple;
        iout = OUT_RATIO * i_sense * supply_gain * (1.0 + OUT_CONDUCTANCE * (vout - VOUT_NOMINAL));
        i_replica = rep_en ? REPLICA_RATIO * i_sense * supply_gain : 0.0;

        // replica node into REXT, its pad and its own capacitance
        v_rext = v_rext + (i_replica * rext_ohm - v_rext)
               * (1.0 - $exp(-STEP_S / (rext_ohm * (cpad_f + REXT_NODE_F))));
    end

    // Comparator. The latch decides CMP_DELAY_S after the strobe rises and
    // resets while the strobe is low; the set-reset stage holds the last
    // decision, which the logic reads after the strobe has fallen.
    logic latch_set, latch_reset, decision;

    initial begin
        latch_set = 1'b0;
        latch_reset = 1'b0;
    end

    always @(posedge strobe) begin
        if (cmp_en) begin
            decision = v_rext - vcmp - CMP_OFFSET_V > 0.0;
            #(CMP_DELAY_S * 1e9);
            if (strobe) begin
                latch_set = decision;
                latch_reset = !decision;
            end
        end
    end

    always @(negedge strobe) begin
        latch_set = 1'b0;
        latch_reset = 1'b0;
    end

    always_latch begin
        if (latch_set)
            cmp = 1'b1;
        else if (latch_reset)
            cmp = 1'b0;
    end

endmodule
