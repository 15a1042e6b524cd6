`timescale 1ns / 1ps

// Sine testbench of lep_amp for the model bench, run by benches/model.py
module model_tb #(
    parameter real GAIN = 19.9,
    parameter real POLE1_HZ = 100.0e3,
    parameter real POLE2_HZ = 1.0e6,
    parameter real OFFSET_V = 0.0,
    parameter real TRIM_STEP_V = -150.0e-6,
    parameter real CAL_SHIFT_V = 75.0e-6,
    parameter real CUBIC = 0.0,
    parameter real NOISE_V_RTHZ = 30.0e-9,
    parameter integer SEED = 1,
    parameter real TIMESTEP_NS = 100.0
);

    localparam real PI = 3.141592653589793;
    localparam real DT = TIMESTEP_NS * 1.0e-9;
    localparam real VCM = 2.5;

    real inp = VCM;
    real inn = VCM;
    real quiet_out;
    real noisy_out;
    logic cal = 1'b0;
    logic [6:0] trim = 7'd64;

    // The same input drives a noiseless copy for the gain and a noisy one for
    // the spectrum.
    lep_amp #(
        .GAIN(GAIN), .POLE1_HZ(POLE1_HZ), .POLE2_HZ(POLE2_HZ),
        .OFFSET_V(OFFSET_V), .TRIM_STEP_V(TRIM_STEP_V), .CAL_SHIFT_V(CAL_SHIFT_V),
        .CUBIC(CUBIC), .NOISE_V_RTHZ(0.0), .SEED(SEED), .TIMESTEP_NS(TIMESTEP_NS)
    ) quiet (.inp(inp), .inn(inn), .cal(cal), .trim(trim), .out(quiet_out));

    lep_amp #(
        .GAIN(GAIN), .POLE1_HZ(POLE1_HZ), .POLE2_HZ(POLE2_HZ),
        .OFFSET_V(OFFSET_V), .TRIM_STEP_V(TRIM_STEP_V), .CAL_SHIFT_V(CAL_SHIFT_V),
        .CUBIC(CUBIC), .NOISE_V_RTHZ(NOISE_V_RTHZ), .SEED(SEED), .TIMESTEP_NS(TIMESTEP_NS)
    ) noisy (.inp(inp), .inn(inn), .cal(cal), .trim(trim), .out(noisy_out));

    real frequency;
    real amplitude;
    integer settle;
    integer periods;
    integer decimate;
    string path;

    integer steps;
    integer file;
    integer count;
    real phase;
    real x;
    real in_sin = 0.0;
    real in_cos = 0.0;
    real out_sin = 0.0;
    real out_cos = 0.0;
    real block = 0.0;

    initial begin
        if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("settle=%d", settle) || !$value$plusargs("periods=%d", periods))
            $fatal(1, "model_tb: needs +frequency, +amplitude, +settle and +periods");
        if (!$value$plusargs("decimate=%d", decimate))
            decimate = 1;
        file = 0;
        if ($value$plusargs("samples=%s", path)) begin
            file = $fopen(path, "w");
            if (file == 0)
                $fatal(1, "model_tb: cannot write %s", path);
        end

        // whole periods of whole steps only, so that the sums below are exact
        steps = $rtoi(1.0 / (frequency * DT) + 0.5);
        if ($abs(steps * frequency * DT - 1.0) > 1.0e-9 || periods < 1 || decimate < 1)
            $fatal(1, "model_tb: %g Hz is not a whole number of %g ns steps", frequency, TIMESTEP_NS);

        // Drive and sample half a step away from the model's own updates
        #(TIMESTEP_NS / 2.0);
        count = 0;
        for (int k = 0; k < (settle + periods) * steps; k++) begin
            phase = 2.0 * PI * (k % steps) / steps;
            x = amplitude * $sin(phase);
            inp = VCM + x / 2.0;
            inn = VCM - x / 2.0;

            if (k >= settle * steps) begin
                in_sin = in_sin + x * $sin(phase);
                in_cos = in_cos + x * $cos(phase);
                out_sin = out_sin + quiet_out * $sin(phase);
                out_cos = out_cos + quiet_out * $cos(phase);
                if (file != 0) begin
                    block = block + noisy_out;
                    count = count + 1;
                    if (count % decimate == 0) begin
                        $fdisplay(file, "%.12e", block / decimate);
                        block = 0.0;
                    end
                end
            end
            #(TIMESTEP_NS);
        end

        $display("fundamental in %.12e %.12e", 2.0 * in_sin / (periods * steps),
                 2.0 * in_cos / (periods * steps));
        $display("fundamental out %.12e %.12e", 2.0 * out_sin / (periods * steps),
                 2.0 * out_cos / (periods * steps));
        if (file != 0) begin
            $fclose(file);
            $display("samples %0d", count / decimate);
        end
        $finish;
    end

endmodule
