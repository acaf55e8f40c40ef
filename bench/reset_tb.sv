// Reset test of the calibration logic alone: no unknown output once RST_N is asserted

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS = 31.25;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic ready = 1'bx;
    logic cmp = 1'bx;
    logic [5:0] trim;
    logic rep_en, cmp_en, strobe, done;

    pyrcal_cal dut (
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

    always #(CLOCK_NS / 2) clk = !clk;

    // unknown output bits, counted from the first assertion of RST_N
    int unknowns = 0;
    int samples = 0;
    bit watching = 1'b0;
    string phase = "power-up";

    task automatic sample();
        logic [9:0] outputs;
        int seen;
        outputs = {trim, rep_en, cmp_en, strobe, done};
        seen = 0;
        for (int k = 0; k < 10; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                seen++;
        if (seen > 0)
            $display("unknown output at %.3f ns (%s): trim %b rep_en %b cmp_en %b strobe %b done %b",
                $realtime, phase, trim, rep_en, cmp_en, strobe, done);
        unknowns += seen;
        samples++;
    endtask

    always @(negedge clk)
        if (watching)
            sample();

    always @(posedge clk)
        if (watching) begin
            #0.001;
            sample();
        end

    // Inputs go unknown as RST_N falls and known again before it rises,
    // once from power-up and once in the middle of a search.
    task automatic reset_pulse(input int clocks);
        ready = 1'bx;
        cmp = 1'bx;
        rst_n = 1'b0;
        watching = 1'b1;
        phase = "reset";
        #0.001;
        sample();
        #(CLOCK_NS * clocks);
        ready = 1'b1;
        cmp = 1'b0;
        #(CLOCK_NS * 2.2);
        rst_n = 1'b1;
        phase = "after release";
    endtask

    initial begin
        #(CLOCK_NS * 3.4);
        reset_pulse(20);

        // into the search, with the comparator flipping every bit
        for (int n = 0; n < 700; n++) begin
            @(posedge clk);
            #3;
            cmp = (n / 64) % 2;
        end
        #(CLOCK_NS * 0.3);
        reset_pulse(30);
        repeat (300) @(posedge clk);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
