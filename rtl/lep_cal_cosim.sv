`timescale 1ns / 1ps

// lep_cal with one input and one output vector, for d_cosim
module lep_cal_cosim (
    input  logic [2:0] inputs,
    output logic [9:0] outputs
);

    logic       cal;
    logic       strobe;
    logic [6:0] trim;
    logic       done;

    // inputs: clk rst_n dec, outputs: cal strobe trim[6:0] done, MSB first
    lep_cal calibration (
        .clk(inputs[2]), .rst_n(inputs[1]), .dec(inputs[0]),
        .cal(cal), .strobe(strobe), .trim(trim), .done(done)
    );

    assign outputs = {cal, strobe, trim, done};

endmodule
