`timescale 1ns / 1ps

// Self-checking testbench of lep_cal around the amplifier model and a comparator latch
module lep_cal_tb;

    localparam realtime PERIOD = 20_000;
    localparam realtime DONE_LIMIT = 180_000;
    localparam int CHANNELS = 72;

    // The gate netlist moves its outputs 1 ns after a clock edge for each cell
    // on the way, so edge times are compared within this much.
    localparam realtime EDGE_TOLERANCE = 5;

    // Chop clock
    // Each channel has its own chop_clk phase against clk. The five periods of
    // clk from done to the end of the hold test leave room for CHOP_RUNS chop
    // periods, and chop falls at a random point of the one after.
    localparam realtime CHOP_PERIOD = 2_000;
    localparam int CHOP_HALF = 5;
    localparam int CHOP_RUNS = 4;

    // Amplifier model
    // Run T1 of the trim bench (design notes, Trim span short with low poly
    // resistance at -40 C) gave a span of 17.46 to 25.49 mV at the input over
    // the 64 codes on its shorter side, at the five corners and seven cold
    // crossings with low poly resistance, 0.273 to 0.398 mV per code; the
    // model bench, whose ibias has 10 MOhm from vdda beside it, fitted up to
    // 0.418 mV at ss_hot on the same circuit. The steps below reach a little
    // past both ends.
    // Gain and poles are spread around the model's fit, with the first pole
    // down to 90 kHz for slow settling. The cal unit shifts the
    // comparison by half a step, as the DAC's extra unit does. The cubic term
    // bends the output but never moves its zero, which is all that the
    // comparator looks at. Noise is off: 30 nV/rtHz over the model's bandwidth
    // is about 12 uV rms at the input, which would make a decision near a
    // threshold depend on the seed rather than on the logic.
    localparam real STEP_LOW_V = 260.0e-6;
    localparam real STEP_HIGH_V = 440.0e-6;
    localparam real GAIN_LOW = 19.5;
    localparam real GAIN_HIGH = 20.1;
    localparam real POLE1_LOW_HZ = 90.0e3;
    localparam real POLE1_HIGH_HZ = 140.0e3;
    localparam real POLE2_LOW_HZ = 0.4e6;
    localparam real POLE2_HIGH_HZ = 1.0e6;
    localparam real BRIDGE_LOW_V = 2.0e-3;
    localparam real BRIDGE_HIGH_V = 10.0e-3;

    // Comparator latch
    // 0.834 mV at the amplifier output is the worst offset of the comp bench
    // in run S6. Its sign alternates between channels.
    localparam real COMPARATOR_OFFSET_V = 0.834e-3;
    localparam realtime LATCH_DELAY = 500;
    localparam realtime LATCH_HOLD = 200;

    // Channel cases
    // Channels 0 to 6 set the offset at both ends of the trim range with both
    // extreme steps, at zero and just inside half a step. Channels 7 to 12
    // release rst_n at chosen phases, 13 and up at random ones, with random
    // offsets from a fixed seed.
    localparam int SEED = 7;
    localparam int HOLD_CHANNEL = 11;
    localparam int EDGE_CHANNEL = 12;

    // Uniform draw in [0, 1) by an xorshift hash of the channel and draw number
    function automatic real uniform(input int channel, input int draw);
        longint state;
        state = (64'd2654435761 * (channel + 1) + 64'd40503 * draw + SEED) & 64'hffff_ffff;
        repeat (4) begin
            state = (state ^ (state << 13)) & 64'hffff_ffff;
            state = state ^ (state >> 17);
            state = (state ^ (state << 5)) & 64'hffff_ffff;
        end
        return real'(state) / 4294967296.0;
    endfunction

    function automatic real between(input real low, input real high, input int channel,
                                    input int draw);
        return low + (high - low) * uniform(channel, draw);
    endfunction

    function automatic real step_of(input int channel);
        case (channel)
            0, 1: return STEP_HIGH_V;
            2, 3: return STEP_LOW_V;
            default: return between(STEP_LOW_V, STEP_HIGH_V, channel, 1);
        endcase
    endfunction

    // Offset in steps: code 127 and code 0 leave 0.4 of a step
    function automatic real offset_steps_of(input int channel);
        case (channel)
            0, 2: return 63.4;
            1, 3: return -64.4;
            4: return 0.0;
            5: return 0.49;
            6: return -0.49;
            default: return between(-64.4, 63.4, channel, 2);
        endcase
    endfunction

    function automatic real bridge_of(input int channel);
        real size;
        size = between(BRIDGE_LOW_V, BRIDGE_HIGH_V, channel, 3);
        return uniform(channel, 4) < 0.5 ? -size : size;
    endfunction

    // Release phase after a rising edge. The hold channel's cal flop misses
    // the edge 1 ps after its release, and the edge channel is released at
    // the edge itself, in whichever order the simulator takes them.
    function automatic realtime phase_of(input int channel);
        case (channel)
            7: return 1;
            8: return PERIOD / 2;
            9: return PERIOD - 1;
            10, HOLD_CHANNEL: return PERIOD - 0.001;
            EDGE_CHANNEL: return PERIOD;
            default: return between(1, PERIOD - 1, channel, 5);
        endcase
    endfunction

    // Cal flop held through the first edge
    // In the RTL the forced variable keeps its value once released. In the
    // gate netlist the flop's D pin is forced instead, and the flop keeps it.
`ifdef CAL_FLOP
    `define HOLD_CAL force dut.`CAL_FLOP.D = 1'b0
    `define RELEASE_CAL release dut.`CAL_FLOP.D
`else
    `define HOLD_CAL force dut.cal = 1'b0
    `define RELEASE_CAL release dut.cal
`endif

    // Checks
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    int finished = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, message);
        end
    endtask

    // Clock
    // clk stays unknown until the reset test starts it, so every input is
    // unknown while rst_n first goes low.
    logic clk;
    bit clock_running = 0;
    initial clk = 1'bx;
    always begin
        wait (clock_running);
        clk = 1'b0;
        #(PERIOD / 2);
        clk = 1'b1;
        #(PERIOD / 2);
    end

    // Sequence events, the same for every channel
    event reset_asserted;
    event reset_released;
    event reset_checked;
    event search_checked;
    event calibration_started;
    string reset_stage;
    bit watch_outputs = 0;

    genvar c;
    for (c = 0; c < CHANNELS; c++) begin : channel
        localparam real STEP_V = step_of(c);
        localparam real OFFSET_V = offset_steps_of(c) * STEP_V;
        localparam real GAIN = between(GAIN_LOW, GAIN_HIGH, c, 6);
        localparam real POLE1_HZ = between(POLE1_LOW_HZ, POLE1_HIGH_HZ, c, 7);
        localparam real POLE2_HZ = between(POLE2_LOW_HZ, POLE2_HIGH_HZ, c, 8);
        localparam real TRIP_V = c % 2 == 0 ? COMPARATOR_OFFSET_V : -COMPARATOR_OFFSET_V;
        localparam real BRIDGE_V = bridge_of(c);
        localparam realtime PHASE = phase_of(c);

        logic rst_n;
        logic dec;
        logic cal;
        logic strobe;
        logic [6:0] trim;
        logic done;
        logic chop;
        logic chop_clk;
        logic chop_ph;
        logic chop_gd;
        real inp;
        real inn;
        real out;

        lep_cal dut (
            .clk(clk), .rst_n(rst_n), .dec(dec), .chop(chop), .chop_clk(chop_clk),
            .cal(cal), .strobe(strobe), .trim(trim), .done(done),
            .chop_ph(chop_ph), .chop_gd(chop_gd)
        );

        lep_amp #(
            .GAIN(GAIN),
            .POLE1_HZ(POLE1_HZ),
            .POLE2_HZ(POLE2_HZ),
            .OFFSET_V(OFFSET_V),
            .TRIM_STEP_V(-STEP_V),
            .CAL_SHIFT_V(STEP_V / 2),
            .CUBIC(0.0),
            .NOISE_V_RTHZ(0.0),
            .SEED(c + 1),
            .TIMESTEP_NS(100.0)
        ) amplifier (
            .inp(inp), .inn(inn), .cal(cal), .trim(trim), .out(out)
        );

        initial begin
            inp = 2.5 + BRIDGE_V / 2;
            inn = 2.5 - BRIDGE_V / 2;
        end

        // Comparator latch
        // dec is unknown outside the latch's valid window, to catch a decision
        // taken at the wrong time. A trial closer to its threshold than what
        // is still unsettled at the strobe may go either way, so we record the
        // largest move of the output from a strobe to the end of its period
        // and allow for it in the residual.
        real sampled;
        real unsettled_v = 0.0;
        int strobe_count = 0;

        initial dec = 1'bx;
        always @(strobe) begin
            if (strobe === 1'b1) begin
                strobe_count++;
                sampled = out;
                check(clk === 1'b0, $sformatf("strobe rose in the low half of the clock, channel %0d", c));
                dec <= #(LATCH_DELAY) sampled > TRIP_V;
            end else if (strobe === 1'b0 && strobe_count > 0) begin
                if (rst_n === 1'b1)
                    check(clk === 1'b1, $sformatf("strobe fell at a rising clock edge, channel %0d", c));
                dec <= #(LATCH_HOLD) 1'bx;
            end
        end

        always @(posedge strobe) begin
            #(PERIOD / 2 - LATCH_HOLD);
            if (out - sampled > unsettled_v)
                unsettled_v = out - sampled;
            if (sampled - out > unsettled_v)
                unsettled_v = sampled - out;
        end

        always @(trim)
            if (strobe === 1'b1 && clk === 1'b0 && rst_n === 1'b1)
                check(0, $sformatf("trim moved while the comparator was strobed, channel %0d", c));

        // Unknown outputs
        // The XOR reduction is unknown exactly when a bit is x or z. It stands
        // in for $isunknown, which Icarus 13 gets wrong on a concatenation.
        always @(cal, strobe, trim, done, chop_ph, chop_gd, clk) begin
            #0;
            if (watch_outputs && (^{cal, strobe, trim, done, chop_ph, chop_gd}) === 1'bx) begin
                unknown_outputs++;
                $display("FAIL at %t: unknown output cal=%b strobe=%b trim=%b done=%b chop_ph=%b chop_gd=%b, channel %0d",
                         $realtime, cal, strobe, trim, done, chop_ph, chop_gd, c);
            end
        end

        // Edge records
        int cal_rises = 0;
        int done_rises = 0;
        realtime cal_rise_time;
        realtime cal_fall_time;
        realtime done_time;

        always @(posedge cal) begin
            cal_rises++;
            cal_rise_time = $realtime;
        end

        always @(negedge cal)
            cal_fall_time = $realtime;

        always @(posedge done) begin
            done_rises++;
            done_time = $realtime;
        end

        // Chop clock and chop
        // Both stay unknown through the first part of the reset test, like clk,
        // and chop is high from the moment the clocks start.
        localparam realtime CHOP_PHASE = between(1, CHOP_PERIOD - 1, c, 9);

        initial begin
            chop = 1'bx;
            chop_clk = 1'bx;
            wait (clock_running);
            chop = 1'b1;
            #(CHOP_PHASE);
            forever begin
                chop_clk = 1'b0;
                #(CHOP_PERIOD / 2);
                chop_clk = 1'b1;
                #(CHOP_PERIOD / 2);
            end
        end

        // Chopper phase before done
        bit chopped_early = 0;

        always @(chop_ph, chop_gd)
            if (watch_outputs && done !== 1'b1 && (chop_ph !== 1'b0 || chop_gd !== 1'b0)) begin
                if (!chopped_early)
                    $display("FAIL at %t: chop_ph=%b chop_gd=%b before done, channel %0d",
                             $realtime, chop_ph, chop_gd, c);
                chopped_early = 1;
            end

        // Swaps, sampled after each chop_clk edge
        // A swap must come exactly CHOP_HALF periods after the last one, with the
        // guard high for the one period that follows it. The first swap comes
        // CHOP_HALF periods after the synchroniser, which takes one to two periods
        // from done.
        int swaps = 0;
        int periods_since_swap = 0;
        logic phase_sampled = 1'b0;
        realtime phase_b_time;
        int phase_changes = 0;
        int guard_rises = 0;

        always @(posedge chop_clk) begin
            #(EDGE_TOLERANCE);
            periods_since_swap++;
            if (chop_ph !== phase_sampled) begin
                swaps++;
                check(chop_gd === 1'b1, $sformatf("guard high after swap %0d, channel %0d", swaps, c));
                if (swaps == 1)
                    check(done === 1'b1 && chop_ph === 1'b1 &&
                          $realtime - done_time > (CHOP_HALF + 1) * CHOP_PERIOD &&
                          $realtime - done_time <= (CHOP_HALF + 2) * CHOP_PERIOD + EDGE_TOLERANCE,
                          $sformatf("first swap %0.3f us after done, channel %0d",
                                    ($realtime - done_time) / 1000.0, c));
                else
                    check(periods_since_swap == CHOP_HALF,
                          $sformatf("half period of %0d chop_clk periods before swap %0d, channel %0d",
                                    periods_since_swap, swaps, c));
                if (chop_ph === 1'b1) begin
                    if (swaps > 1)
                        check($realtime - phase_b_time > 2 * CHOP_HALF * CHOP_PERIOD - 0.001 &&
                              $realtime - phase_b_time < 2 * CHOP_HALF * CHOP_PERIOD + 0.001,
                              $sformatf("chop period %0.3f us, channel %0d",
                                        ($realtime - phase_b_time) / 1000.0, c));
                    phase_b_time = $realtime;
                end
                phase_sampled = chop_ph;
                periods_since_swap = 0;
            end else if (periods_since_swap == 1 && swaps > 0) begin
                check(chop_gd === 1'b0, $sformatf("guard low one period after swap %0d, channel %0d",
                                                  swaps, c));
            end else if (chop_gd !== 1'b0) begin
                check(0, $sformatf("guard high with no swap, channel %0d", c));
            end
        end

        // Every change of the outputs after done must be one of the sampled swaps
        always @(chop_ph)
            if (done === 1'b1)
                phase_changes++;

        always @(posedge chop_gd)
            if (done === 1'b1)
                guard_rises++;

        // Reset test
        task automatic check_reset_values(input string when);
            check(cal === 1'b0, $sformatf("cal low %s, channel %0d", when, c));
            check(done === 1'b0, $sformatf("done low %s, channel %0d", when, c));
            check(strobe === 1'b0, $sformatf("strobe low %s, channel %0d", when, c));
            check(trim === 7'd64, $sformatf("trim at mid-scale %s, channel %0d", when, c));
            check(chop_ph === 1'b0 && chop_gd === 1'b0,
                  $sformatf("chop_ph and chop_gd low %s, channel %0d", when, c));
        endtask

        initial rst_n = 1'bx;
        always @(reset_asserted) rst_n = 1'b0;
        always @(reset_released) rst_n = 1'b1;
        always @(reset_checked) check_reset_values(reset_stage);
        always @(search_checked)
            check(cal === 1'b1 && strobe_count > 0,
                  $sformatf("search running before the reset, channel %0d", c));

        // One calibration from the channel's own release
        logic late_dec;

        task automatic calibrate();
            realtime release_time;
            realtime first_edge;
            realtime edge_late;
            logic [6:0] final_code;
            real residual_v;
            real limit_v;
            int settled_swaps;
            bit at_first_edge;
            bit at_second_edge;

            strobe_count = 0;
            unsettled_v = 0.0;
            cal_rises = 0;
            done_rises = 0;
            #(PHASE);
            if (c == HOLD_CHANNEL)
                `HOLD_CAL;
            rst_n = 1'b1;
            release_time = $realtime;
            @(posedge clk);
            first_edge = $realtime;
            if (c == HOLD_CHANNEL) begin
                #(EDGE_TOLERANCE);
                `RELEASE_CAL;
                check(cal === 1'b0 && dut.step === 3'd0 && trim === 7'd64 && done === 1'b0 &&
                      strobe === 1'b0,
                      $sformatf("state held while cal missed the first edge, channel %0d", c));
            end

            // The search is over by the tenth edge, even with cal one edge late
            repeat (10) @(posedge clk);
            #(EDGE_TOLERANCE);
            final_code = trim;

            edge_late = cal_rise_time - first_edge;
            at_first_edge = edge_late >= 0 && edge_late <= EDGE_TOLERANCE;
            at_second_edge = edge_late >= PERIOD && edge_late <= PERIOD + EDGE_TOLERANCE;
            case (c)
                HOLD_CHANNEL: check(at_second_edge,
                                    $sformatf("cal rose one edge late, channel %0d", c));
                EDGE_CHANNEL: check(at_first_edge || at_second_edge,
                                    $sformatf("cal rose at the release edge or the next, channel %0d", c));
                default: check(at_first_edge,
                               $sformatf("cal rose at the first edge after release, channel %0d", c));
            endcase
            check(cal_rises == 1 && done_rises == 1 && cal === 1'b0 && done === 1'b1,
                  $sformatf("cal rose and fell once and done rose once, channel %0d", c));
            check(cal_fall_time == done_time, $sformatf("cal fell with done, channel %0d", c));
            check(done_time - cal_rise_time == 8 * PERIOD,
                  $sformatf("done at the eighth edge after cal rose, channel %0d", c));
            check(done_time - release_time <= DONE_LIMIT + EDGE_TOLERANCE,
                  $sformatf("done %0.3f us after release, channel %0d",
                            (done_time - release_time) / 1000.0, c));
            check(strobe_count == 7, $sformatf("seven strobes (saw %0d), channel %0d", strobe_count, c));

            residual_v = OFFSET_V - (real'(final_code) - 64.0) * STEP_V;
            limit_v = STEP_V / 2 + (COMPARATOR_OFFSET_V + unsettled_v) / GAIN;
            check(residual_v <= limit_v && residual_v >= -limit_v,
                  $sformatf("residual %0.1f uV (limit %0.1f uV) of offset %0.1f uV at code %0d, channel %0d",
                            residual_v * 1.0e6, limit_v * 1.0e6, OFFSET_V * 1.0e6, final_code, c));
            $display("channel %0d: code %0d, residual %0.1f uV, limit %0.1f uV, unsettled %0.1f uV, done %0.3f us",
                     c, final_code, residual_v * 1.0e6, limit_v * 1.0e6, unsettled_v / GAIN * 1.0e6,
                     (done_time - release_time) / 1000.0);

            // Nothing moves after done
            late_dec = ~final_code[0];
            repeat (4) begin
                @(negedge clk);
                force dec = late_dec;
                @(posedge clk);
                #(EDGE_TOLERANCE);
                release dec;
                late_dec = ~late_dec;
            end
            check(trim === final_code && done === 1'b1 && cal === 1'b0 && strobe === 1'b0 &&
                  strobe_count == 7 && cal_rises == 1 && done_rises == 1,
                  $sformatf("outputs hold after done, channel %0d", c));

            // Chopping after done, then chop falls at a random point of a chop period
            check(!chopped_early, $sformatf("no chopping before done, channel %0d", c));
            check(swaps >= 2 * CHOP_RUNS, $sformatf("%0d swaps after done, channel %0d", swaps, c));
            #(between(0, 2 * CHOP_HALF * CHOP_PERIOD, c, 10));
            chop = 1'b0;
            #(2 * CHOP_HALF * CHOP_PERIOD);
            check(chop_ph === 1'b0 && chop_gd === 1'b0,
                  $sformatf("phase A within one chop period of chop falling, channel %0d", c));
            settled_swaps = swaps;
            #(4 * CHOP_HALF * CHOP_PERIOD);
            check(chop_ph === 1'b0 && chop_gd === 1'b0 && swaps == settled_swaps,
                  $sformatf("phase A held after chop fell, channel %0d", c));
            check(phase_changes == swaps && guard_rises == swaps,
                  $sformatf("%0d swaps, %0d phase changes and %0d guard pulses, channel %0d",
                            swaps, phase_changes, guard_rises, c));
        endtask

        initial begin
            @(calibration_started);
            calibrate();
            finished++;
        end
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Reset test
        #(PERIOD);
        -> reset_asserted;
        watch_outputs = 1;
        #(EDGE_TOLERANCE);
        reset_stage = "with clk and dec unknown";
        -> reset_checked;
        #(2 * PERIOD);
        reset_stage = "after two periods with clk and dec unknown";
        -> reset_checked;

        clock_running = 1;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        reset_stage = "with the clock running";
        -> reset_checked;

        // Reset in the middle of the search
        -> reset_released;
        repeat (5) @(posedge clk);
        #(PERIOD / 2 + 5);
        -> search_checked;
        #(EDGE_TOLERANCE);
        -> reset_asserted;
        #(EDGE_TOLERANCE);
        reset_stage = "at once after a reset in the middle of the search";
        -> reset_checked;
        repeat (2) @(posedge clk);
        #(EDGE_TOLERANCE);
        reset_stage = "two periods after a reset in the middle of the search";
        -> reset_checked;

        // Calibration of every channel
        @(posedge clk);
        -> calibration_started;
        wait (finished == CHANNELS);

        check(unknown_outputs == 0, $sformatf("no unknown output (saw %0d)", unknown_outputs));
        $display("checks = %0d", passed + failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // A run that stops here leaves no summary line, and the bench fails
    initial begin
        #(60 * PERIOD);
        $display("FAIL: time-out at %t", $realtime);
        $finish(0);
    end

endmodule
