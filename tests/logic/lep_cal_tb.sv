`timescale 1ns / 1ps

// Self-checking testbench of lep_cal with a behavioural amplifier and comparator
module lep_cal_tb;

    localparam realtime PERIOD = 20_000;
    localparam real STEP_UV = 300.0;
    localparam realtime DONE_LIMIT = 180_000;
    localparam int OFFSETS = 64;

    logic clk;
    logic rst_n;
    logic dec;
    logic cal;
    logic strobe;
    logic [6:0] trim;
    logic done;

    lep_cal dut (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .cal(cal), .strobe(strobe), .trim(trim), .done(done)
    );

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t ns: %s", $realtime, message);
        end
    endtask

    // Clock
    // clk stays unknown until the first test starts it, so the reset test sees
    // every input unknown while rst_n is low.
    bit clock_running = 0;
    initial clk = 1'bx;
    always begin
        wait (clock_running);
        clk = 1'b0;
        #(PERIOD / 2);
        clk = 1'b1;
        #(PERIOD / 2);
    end

    // Amplifier and comparator
    // During the search one extra DAC unit moves the comparison by half a step
    // towards lower codes, so the kept code lies within half a step of the offset
    // once that unit is removed. dec is unknown outside the latch's valid window to
    // catch a decision taken at the wrong time.
    real offset_uv = 0.0;
    realtime latch_delay = 500;
    realtime reset_delay = 200;
    logic [6:0] strobed_code;
    logic late_dec;
    int strobe_count = 0;

    function automatic real residual_uv(input logic [6:0] code);
        return offset_uv - (real'(code) - 64.0) * STEP_UV;
    endfunction

    initial dec = 1'bx;
    always @(strobe) begin
        if (strobe === 1'b1) begin
            strobe_count++;
            strobed_code = trim;
            check(clk === 1'b0, "strobe rose outside the low half of the clock");
            #(latch_delay);
            dec = (offset_uv - (real'(strobed_code) - 64.5) * STEP_UV) > 0.0;
        end else if (strobe === 1'b0 && strobe_count > 0) begin
            check(clk === 1'b1, "strobe fell away from a rising clock edge");
            #(reset_delay);
            dec = 1'bx;
        end
    end

    always @(trim)
        if (strobe === 1'b1 && clk === 1'b0 && rst_n === 1'b1)
            check(0, "trim moved while the comparator was strobed");

    // Unknown outputs
    // The XOR reduction is unknown exactly when a bit is x or z. It stands in for
    // $isunknown, which Icarus 13 gets wrong on a concatenation.
    bit watch_outputs = 0;
    always @(cal, strobe, trim, done, clk) begin
        #0;
        if (watch_outputs && (^{cal, strobe, trim, done}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %t ns: unknown output cal=%b strobe=%b trim=%b done=%b",
                     $realtime, cal, strobe, trim, done);
        end
    end

    task automatic check_reset_values(input string when);
        check(cal === 1'b0, {"cal low ", when});
        check(done === 1'b0, {"done low ", when});
        check(strobe === 1'b0, {"strobe low ", when});
        check(trim === 7'd64, {"trim at mid-scale ", when});
    endtask

    // One calibration from reset release
    // cal_delay_periods is 0 when cal is expected at the first rising edge after
    // release and 1 when the release is taken to miss that edge.
    task automatic run_calibration(input realtime release_phase, input int cal_delay_periods,
                                   input bit hold_cal_flop, input string name);
        realtime release_time;
        realtime cal_rise_time;
        realtime done_time;
        realtime cal_fall_time;
        realtime first_edge;
        logic [6:0] final_code;

        rst_n = 1'b0;
        @(posedge clk);
        #(PERIOD / 4);
        check_reset_values({"in reset, ", name});
        @(posedge clk);
        #(release_phase);
        strobe_count = 0;

        // The forced cal flop stands for one that misses the recovery time at the
        // first edge while the other flops leave reset.
        if (hold_cal_flop)
            force dut.cal = 1'b0;
        rst_n = 1'b1;
        release_time = $realtime;
        @(posedge clk);
        first_edge = $realtime;
        if (hold_cal_flop) begin
            #1;
            release dut.cal;
            check(cal === 1'b0 && dut.step === 3'd0 && trim === 7'd64 && !done && !strobe,
                  {"state held while cal missed the first edge, ", name});
        end

        @(posedge cal);
        cal_rise_time = $realtime;
        check(cal_rise_time == first_edge + cal_delay_periods * PERIOD,
              {"cal rises at the expected edge, ", name});

        fork
            begin
                @(posedge done);
                done_time = $realtime;
            end
            begin
                @(negedge cal);
                cal_fall_time = $realtime;
            end
        join
        final_code = trim;

        check(done_time == cal_fall_time, {"cal falls with done, ", name});
        check(done_time == cal_rise_time + 8 * PERIOD, {"done at the ninth rising edge, ", name});
        // A release that misses the edge it lands on counts from that edge
        check(done_time - release_time <= DONE_LIMIT + (hold_cal_flop ? 1.0 : 0.0),
              {"done within 180 us of release, ", name});
        check(strobe_count == 7, $sformatf("seven strobes (saw %0d), %s", strobe_count, name));
        check(residual_uv(final_code) <= STEP_UV / 2 && residual_uv(final_code) >= -STEP_UV / 2,
              $sformatf("residual %0.1f uV of offset %0.1f uV at code %0d, %s",
                        residual_uv(final_code), offset_uv, final_code, name));

        // Nothing moves after done
        repeat (4) begin
            @(negedge clk);
            late_dec = ~final_code[0];
            force dec = late_dec;
            @(posedge clk);
            #1;
            release dec;
        end
        check(trim === final_code && done === 1'b1 && cal === 1'b0 && strobe_count == 7,
              {"outputs hold after done, ", name});
    endtask

    // Reset test
    task automatic reset_test();
        rst_n = 1'bx;
        #(PERIOD);
        rst_n = 1'b0;
        watch_outputs = 1;
        #1;
        check_reset_values("with clk and dec unknown");
        #(2 * PERIOD);
        check_reset_values("after two periods with clk and dec unknown");

        clock_running = 1;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        check_reset_values("with the clock running");

        // Reset in the middle of the search
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD / 2 + 5);
        rst_n = 1'b0;
        #1;
        check_reset_values("at once after a reset in the middle of the search");
        repeat (2) @(posedge clk);
        #1;
        check_reset_values("two periods after a reset in the middle of the search");
    endtask

    // Offsets across the trim range
    task automatic offset_sweep();
        int seed;
        int draw;
        realtime phase;
        for (int i = 0; i < OFFSETS; i++) begin
            seed = 1000 + i;
            draw = $random(seed);
            offset_uv = (real'(draw % 12_600)) * 1.5;
            if (i == 0) offset_uv = 0.0;
            if (i == 1) offset_uv = 63.4 * STEP_UV;
            if (i == 2) offset_uv = -64.4 * STEP_UV;
            if (i == 3) offset_uv = 0.49 * STEP_UV;
            if (i == 4) offset_uv = -0.49 * STEP_UV;
            draw = $random(seed);
            phase = 1 + (real'(draw & 16'hffff) / 65536.0) * (PERIOD - 2);
            if (i == 5) phase = 1;
            if (i == 6) phase = PERIOD / 2;
            if (i == 7) phase = PERIOD - 1;
            run_calibration(phase, 0, 0, $sformatf("offset %0d", i));
        end
    endtask

    // Release at a clock edge
    // The release lands 1 ps before a rising edge. Either cal leaves reset in time
    // and rises at that edge, or it misses the edge and rises one edge later while
    // every other flop has held.
    task automatic marginal_release_test();
        offset_uv = 2345.0;
        run_calibration(PERIOD - 0.001, 0, 0, "release just before an edge, cal in time");
        offset_uv = -4321.0;
        run_calibration(PERIOD - 0.001, 1, 1, "release just before an edge, cal one edge late");
        offset_uv = 17.0;
        run_calibration(PERIOD, 0, 0, "release at the edge itself, in simulator order");
    endtask

    initial begin
        $timeformat(-9, 0, "", 0);
        reset_test();
        offset_sweep();
        marginal_release_test();
        check(unknown_outputs == 0, $sformatf("no unknown output (saw %0d)", unknown_outputs));
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #(5000 * PERIOD);
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
