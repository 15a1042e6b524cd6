`timescale 1ns / 1ps

// Start-up offset calibration of the amplifier by successive approximation, and
// the chopper phases of the chopped mode once it is done. The first edge after
// reset release raises cal for a settling period, then each period tries one trim
// bit, MSB first, strobing the comparator at the falling edge and taking its
// decision at the next rising edge. After the last bit cal falls, done rises and
// the code holds until the next reset. While chop and done are high, chop_ph swaps
// the choppers every five chop_clk periods and chop_gd marks the period after each swap.
module lep_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       chop,
    input  logic       chop_clk,
    output logic       cal,
    output logic       strobe,
    output logic [6:0] trim,
    output logic       done,
    output logic       chop_ph,
    output logic       chop_gd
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

    // Run condition, synchronised to chop_clk
    // Every flop on chop_clk holds its reset value until done rises, many clk
    // periods after release, so the release of rst_n needs no timing against
    // chop_clk.
    logic       run_meta;
    logic       run_sync;
    logic [2:0] chop_count;

    always_ff @(posedge chop_clk or negedge rst_n) begin
        if (!rst_n) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
        end else begin
            run_meta <= chop & done;
            run_sync <= run_meta;
        end
    end

    // Half periods of five chop_clk periods
    // A stop in phase B runs on to the end of its half period, so the choppers
    // return to phase A through a whole half period and a guard like any other
    // swap. A stop in phase A takes effect at once.
    always_ff @(posedge chop_clk or negedge rst_n) begin
        if (!rst_n) begin
            chop_count <= 3'd0;
            chop_ph <= 1'b0;
            chop_gd <= 1'b0;
        end else if (!run_sync && !chop_ph) begin
            chop_count <= 3'd0;
            chop_gd <= 1'b0;
        end else if (chop_count == 3'd4) begin
            chop_count <= 3'd0;
            chop_ph <= ~chop_ph;
            chop_gd <= 1'b1;
        end else begin
            chop_count <= chop_count + 3'd1;
            chop_gd <= 1'b0;
        end
    end

endmodule
