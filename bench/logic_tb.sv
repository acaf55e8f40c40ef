// Self-checking testbench of the calibration logic inside the real-number model

`timescale 1ns / 1ps

module logic_tb #(
`include "pyrcal_params.svh"
);

    localparam real CLOCK_NS = 31.25;
    localparam real RAMP_NS = 10e3;
    localparam real DONE_TIMEOUT_NS = 100e3;
    localparam real WATCHDOG_NS = 20e6;
    localparam real REXT_NOMINAL_OHM = 120e3;
    localparam real CPAD_NOMINAL_F = 2e-12;
    localparam real REPLICA_TAU_S = REXT_NOMINAL_OHM * (CPAD_NOMINAL_F + REXT_NODE_F);
    localparam logic [5:0] RESET_CODE = 6'b100000;

    // search timing in clocks, from rep_en rising to DONE
    localparam int WAIT_TO_STROBE = 186;
    localparam int BIT_CLOCKS = 64;
    localparam int STROBE_CLOCKS = 2;
    localparam int STROBE_TO_DONE = 70;

    real vdda = 0.0;
    real rext_ohm = REXT_NOMINAL_OHM;
    real cpad_f = CPAD_NOMINAL_F;
    real vout = 1.5;
    real iout;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic done;
    logic [5:0] trim;

    pyrcal_model dut (
        .vdda     (vdda),
        .temp_c   (TEMP_C),
        .rext_ohm (rext_ohm),
        .cpad_f   (cpad_f),
        .vout     (vout),
        .clk      (clk),
        .rst_n    (rst_n),
        .done     (done),
        .trim     (trim),
        .iout     (iout)
    );

    always #(CLOCK_NS / 2) clk = !clk;

    // results
    int checks = 0;
    int failures = 0;
    string case_name = "start";

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s at %.3f us: %s", case_name, $realtime / 1e3, what);
        end
    endtask

    function automatic int clocks_between(input realtime from, input realtime to);
        return $rtoi((to - from) / CLOCK_NS + 0.5);
    endfunction

    // static transfer of the model at the run's supply and temperature,
    // from the model's own resistor and drift functions
    function automatic real replica_amps(input logic [5:0] code);
        return REPLICA_RATIO * (VREF_V * dut.drift(TEMP_C, VREF_TC1, VREF_TC2) + VI_OFFSET_V)
             / dut.sense_resistance(code, TEMP_C);
    endfunction

    function automatic real threshold_v();
        return VCMP_V * dut.drift(TEMP_C, VREF_TC1, VREF_TC2) + CMP_OFFSET_V;
    endfunction

    function automatic bit above(input logic [5:0] code, input real rext);
        return replica_amps(code) * rext > threshold_v();
    endfunction

    // trial code of step n (bit 5 - n) of an ideal search; step 6 gives the result
    function automatic logic [5:0] search_trial(input int n, input real rext);
        logic [5:0] code;
        code = 6'b000000;
        for (int k = 5; k > 5 - n; k--) begin
            code[k] = 1'b1;
            if (!above(code, rext))
                code[k] = 1'b0;
        end
        if (n < 6)
            code[5 - n] = 1'b1;
        return code;
    endfunction

    function automatic logic [5:0] search_code(input real rext);
        return search_trial(6, rext);
    endfunction

    function automatic int largest_above(input real rext);
        for (int code = 63; code >= 0; code--)
            if (above(6'(code), rext))
                return code;
        return -1;
    endfunction

    // REXT that puts the threshold halfway (in ratio) between code and code + 1
    function automatic real rext_for_code(input int code);
        real upper, lower;
        upper = replica_amps(6'(code));
        if (code < 63)
            lower = replica_amps(6'(code + 1));
        else
            lower = upper * upper / replica_amps(6'd62);
        return threshold_v() / $sqrt(upper * lower);
    endfunction

    // Sequence monitors. Each search starts with rep_en rising, so the strobe
    // count and the expected trial codes start over there.
    int strobes = 0;
    int latch_faults = 0;
    int changes_after_done = 0;
    bit latched = 1'b0;
    bit expected_decision = 1'b0;
    realtime rep_en_at = 0;
    realtime strobe_at = 0;

    always @(posedge dut.rep_en) begin
        strobes = 0;
        rep_en_at = $realtime;
    end

    always @(posedge dut.strobe) begin
        if (strobes == 0)
            check(clocks_between(rep_en_at, $realtime) == WAIT_TO_STROBE,
                $sformatf("first strobe %0d clocks after rep_en, not %0d",
                    clocks_between(rep_en_at, $realtime), WAIT_TO_STROBE));
        else
            check(clocks_between(strobe_at, $realtime) == BIT_CLOCKS,
                $sformatf("strobe %0d clocks after the last one, not %0d",
                    clocks_between(strobe_at, $realtime), BIT_CLOCKS));
        check(strobes < 6, $sformatf("strobe %0d of a six-bit search", strobes + 1));
        check(dut.rep_en === 1'b1 && dut.cmp_en === 1'b1, "strobe with rep_en or cmp_en low");
        check(trim === search_trial(strobes, rext_ohm),
            $sformatf("trial code %b at strobe %0d, not %b", trim, strobes + 1, search_trial(strobes, rext_ohm)));
        expected_decision = above(trim, rext_ohm);
        latched = 1'b0;
        strobe_at = $realtime;
        strobes++;
    end

    always @(posedge dut.latch_set or posedge dut.latch_reset)
        if (dut.strobe === 1'b1)
            latched = 1'b1;

    // The logic takes the decision through its two synchroniser stages a few
    // clocks after the strobe falls, when the latch is already reset, so the
    // held output is checked there as well as right after the fall.
    always @(negedge dut.strobe) begin
        if (rst_n === 1'b1) begin
            check(clocks_between(strobe_at, $realtime) == STROBE_CLOCKS,
                $sformatf("strobe high for %0d clocks", clocks_between(strobe_at, $realtime)));
            check(latched, "the latch did not decide while the strobe was high");
            #1;
            check(dut.latch_set === 1'b0 && dut.latch_reset === 1'b0, "latch not reset after the strobe fell");
            check(dut.cmp === expected_decision,
                $sformatf("held decision %b, the static transfer gives %b", dut.cmp, expected_decision));
            repeat (3) @(negedge clk);
            if (rst_n === 1'b1 && dut.rep_en === 1'b1)
                check(dut.cmp === expected_decision,
                    $sformatf("held decision %b where the logic reads it, the static transfer gives %b",
                        dut.cmp, expected_decision));
        end
    end

    always @(negedge clk)
        if (dut.rep_en === 1'b1 && dut.strobe === 1'b0 && (dut.latch_set !== 1'b0 || dut.latch_reset !== 1'b0))
            latch_faults++;

    always @(negedge dut.rep_en) begin
        check(latch_faults == 0, $sformatf("latch set while the strobe was low at %0d clocks", latch_faults));
        latch_faults = 0;
    end

    always @(posedge done) begin
        check(strobes == 6, $sformatf("DONE after %0d strobes", strobes));
        check(clocks_between(strobe_at, $realtime) == STROBE_TO_DONE,
            $sformatf("DONE %0d clocks after the last strobe, not %0d",
                clocks_between(strobe_at, $realtime), STROBE_TO_DONE));
        check(dut.rep_en === 1'b0 && dut.cmp_en === 1'b0 && dut.strobe === 1'b0,
            "rep_en, cmp_en or strobe high at DONE");
    end

    always @(trim or dut.rep_en or dut.cmp_en or dut.strobe)
        if (rst_n === 1'b1 && done === 1'b1)
            changes_after_done++;

    // steps shared by the cases
    task automatic wait_done();
        bit finished;
        finished = 1'b0;
        fork
            begin
                wait (done === 1'b1);
                finished = 1'b1;
            end
            #(DONE_TIMEOUT_NS);
        join_any
        disable fork;
        check(finished, $sformatf("no DONE within %.0f us", DONE_TIMEOUT_NS / 1e3));
    endtask

    task automatic check_outputs_reset(input string when);
        check(trim === RESET_CODE, $sformatf("trim %b %s", trim, when));
        check(done === 1'b0, $sformatf("DONE %b %s", done, when));
        check(dut.rep_en === 1'b0 && dut.cmp_en === 1'b0 && dut.strobe === 1'b0,
            $sformatf("rep_en %b, cmp_en %b, strobe %b %s", dut.rep_en, dut.cmp_en, dut.strobe, when));
    endtask

    task automatic check_code(input int expected);
        check(done === 1'b1, "DONE low at the end of the search");
        check(trim === 6'(expected), $sformatf("code %0d, expected %0d", trim, expected));
    endtask

    // the code, DONE and the enables stay put for a while after DONE
    task automatic check_held(input real hold_ns);
        logic [5:0] code;
        code = trim;
        changes_after_done = 0;
        #(hold_ns);
        check(done === 1'b1 && trim === code && changes_after_done == 0,
            $sformatf("after DONE: code %0d then %0d, DONE %b, %0d output changes",
                code, trim, done, changes_after_done));
    endtask

    // Reset and release off the clock edges, with the supply already steady.
    task automatic restart(input real rext, input real cpad);
        #(CLOCK_NS * 3.3);
        rst_n = 1'b0;
        #(CLOCK_NS * 10);
        rext_ohm = rext;
        cpad_f = cpad;
        #(CLOCK_NS * 10.4);
        rst_n = 1'b1;
    endtask

    // The dip stops halfway between the core's own turn-on and the falling
    // supply-good trip, so that ready falls while the bandgap stays up.
    task automatic dip_supply(input real low_ns);
        vdda = (CORE_ON_V + GOOD_FALL_V) / 2;
        #(low_ns);
        vdda = VDD_V;
    endtask

    // cases
    int code_expected;
    realtime release_at;
    real search_ns;

    initial begin
        if (!$value$plusargs("code=%d", code_expected) || code_expected < 0 || code_expected > 63) begin
            $display("Error: +code=N with the transistors' code at these figures is needed");
            $fatal(1);
        end

        // power-up as the cal bench runs it
        case_name = "power_up";
        fork
            for (int step = 1; step <= 2000; step++)
                #(RAMP_NS / 2000) vdda = VDD_V * step / 2000.0;
            #200 rst_n = 1'b1;
        join
        wait_done();
        check_code(code_expected);
        check(search_code(rext_ohm) == 6'(code_expected),
            $sformatf("static search of the figures gives %0d, the transistors %0d",
                search_code(rext_ohm), code_expected));
        $display("%s: code %0d at %.3f us, i_model_ua = %.4f", case_name, trim, $realtime / 1e3, iout * 1e6);
        check_held(5e3);

        // supply dip after DONE
        case_name = "dip_after_done";
        fork
            dip_supply(1e3);
            check_held(9e3);
        join

        // undisturbed search from a release, the reference time
        case_name = "release";
        restart(REXT_NOMINAL_OHM, CPAD_NOMINAL_F);
        release_at = $realtime;
        wait_done();
        check_code(code_expected);
        search_ns = $realtime - release_at;
        $display("%s: code %0d, DONE %.3f us after release", case_name, trim, search_ns / 1e3);

        // supply dip during bit 2
        case_name = "dip_mid_search";
        restart(REXT_NOMINAL_OHM, CPAD_NOMINAL_F);
        release_at = $realtime;
        repeat (3) @(posedge dut.strobe);
        #(CLOCK_NS * 20.3);
        fork
            dip_supply(1e3);
            begin
                #(CLOCK_NS * 6);
                check(dut.ready === 1'b0, "ready high 6 clocks into the dip");
                check_outputs_reset("6 clocks into the dip");
            end
        join
        check(dut.rep_en === 1'b0 && trim === RESET_CODE, "search running while ready was low");
        wait_done();
        check_code(code_expected);
        check($realtime - release_at > search_ns,
            $sformatf("DONE %.3f us after release, no later than without the dip", ($realtime - release_at) / 1e3));
        $display("%s: code %0d, DONE %.3f us after release", case_name, trim, ($realtime - release_at) / 1e3);

        // RST_N while the strobe of bit 3 is high
        case_name = "reset_mid_search";
        restart(REXT_NOMINAL_OHM, CPAD_NOMINAL_F);
        repeat (3) @(posedge dut.strobe);
        #7.3;
        rst_n = 1'b0;
        #0.001;
        check_outputs_reset("1 ps after RST_N fell in a strobe");
        #(CLOCK_NS * 40.3);
        check_outputs_reset("during reset");
        rst_n = 1'b1;
        wait_done();
        check_code(code_expected);

        case_name = "reset_after_done";
        #(CLOCK_NS * 30.7);
        rst_n = 1'b0;
        #0.001;
        check_outputs_reset("1 ps after RST_N fell after DONE");
        #(CLOCK_NS * 40.3);
        rst_n = 1'b1;
        wait_done();
        check_code(code_expected);

        // every final code through REXT, with the pad scaled to keep the time constant
        for (int code = 0; code < 64; code++) begin
            real rext, cpad;
            case_name = $sformatf("code_%0d", code);
            rext = rext_for_code(code);
            cpad = REPLICA_TAU_S / rext - REXT_NODE_F;
            check(largest_above(rext) == code && search_code(rext) == 6'(code),
                $sformatf("REXT %.1f ohm: largest code above the threshold %0d, static search %0d",
                    rext, largest_above(rext), search_code(rext)));
            check(cpad > 0.0, $sformatf("REXT %.1f ohm needs a pad of %.3g F", rext, cpad));
            restart(rext, cpad);
            wait_done();
            check_code(code);
            check_held(1e3);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("Error: the bench did not finish within %.0f us", WATCHDOG_NS / 1e3);
        $fatal(1);
    end

endmodule
