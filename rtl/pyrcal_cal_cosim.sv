// ngspice d_cosim wrapper: the calibration logic with one input and one
// output vector, so that the bridge order is the same in every simulator.

`timescale 1ns / 1ps

module pyrcal_cal_cosim (
    input  logic [3:0]  inputs,   // clk rst_n ready cmp
    output logic [9:0]  outputs   // trim[5:0] rep_en cmp_en strobe done
);

    logic [5:0] trim;
    logic       rep_en, cmp_en, strobe, done;

    pyrcal_cal logic_core (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .ready  (inputs[1]),
        .cmp    (inputs[0]),
        .trim   (trim),
        .rep_en (rep_en),
        .cmp_en (cmp_en),
        .strobe (strobe),
        .done   (done)
    );

    assign outputs = {trim, rep_en, cmp_en, strobe, done};

endmodule
