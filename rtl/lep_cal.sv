`timescale 1ns / 1ps

// Start-up offset calibration of the amplifier by successive approximation.
// The first clock edge after reset release raises cal, which shorts the inputs to
// the common mode, and the next period is left for the amplifier to settle. Each
// following period tries one trim bit, MSB first: the comparator is strobed at the
// falling edge and its decision is taken at the next rising edge, together with
// the next trial code. After the last bit cal falls, done rises and the code holds
// until the next reset.
module lep_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       cal,
    output logic       strobe,
    output logic [6:0] trim,
    output logic       done
);

    logic [2:0] step;
    logic       strobe_rise;
    logic       strobe_fall;

    // Only cal may move on the first edge after release. Every other flop holds
    // its reset value while cal is low, so a release inside the recovery window
    // either starts the sequence at that edge or one edge later, never half of it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal <= 1'b0;
        else if (!cal && !done)
            cal <= 1'b1;
        else if (cal && step == 3'd7)
            cal <= 1'b0;
    end

    // Settling period, then one bit a period
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= 3'd0;
            trim <= 7'd64;
            done <= 1'b0;
        end else if (cal) begin
            if (step != 3'd0) begin
                trim[3'd7 - step] <= dec;
                if (step != 3'd7)
                    trim[3'd6 - step] <= 1'b1;
            end
            if (step == 3'd7)
                done <= 1'b1;
            else
                step <= step + 3'd1;
        end
    end

    // Strobe pulse
    // strobe is the XOR of a falling-edge and a rising-edge flop, and only one of
    // them moves at each clock edge, so the pulse cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_rise <= 1'b0;
        else if (cal && step != 3'd0)
            strobe_rise <= ~strobe_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= strobe_rise;
    end

    assign strobe = strobe_rise ^ strobe_fall;

endmodule
