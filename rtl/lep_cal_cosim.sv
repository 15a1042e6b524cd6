`timescale 1ns / 1ps

// lep_cal with one input and one output vector, for d_cosim
module lep_cal_cosim (
    input  logic [4:0]  inputs,
    output logic [11:0] outputs
);

    logic       cal;
    logic       strobe;
    logic [6:0] trim;
    logic       done;
    logic       chop_ph;
    logic       chop_gd;

    // inputs: clk rst_n dec chop chop_clk, outputs: cal strobe trim[6:0] done
    // chop_ph chop_gd, MSB first
    lep_cal calibration (
        .clk(inputs[4]), .rst_n(inputs[3]), .dec(inputs[2]),
        .chop(inputs[1]), .chop_clk(inputs[0]),
        .cal(cal), .strobe(strobe), .trim(trim), .done(done),
        .chop_ph(chop_ph), .chop_gd(chop_gd)
    );

    assign outputs = {cal, strobe, trim, done, chop_ph, chop_gd};

endmodule
