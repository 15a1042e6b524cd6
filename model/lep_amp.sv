`timescale 1ns / 1ps

// Real-number model of lep_afe, the calibrated amplifier, as its differential
// output in volts. The input-referred signal is the bridge difference (or zero
// while cal ties the followers to vcm) plus offset, trim and noise, bent by a
// cubic term, scaled by the closed-loop gain and filtered by two real poles.
// Every parameter is fitted to a transistor run of lep_afe at the corner under
// test, so the defaults below only let the module elaborate on its own.
module lep_amp #(
    // .ac of lep_afe: gain at 10 Hz and the two poles of its response, fitted
    // out to 300 kHz, which come within 0.02 dB of it below 20 kHz
    parameter real GAIN = 19.9,
    parameter real POLE1_HZ = 100.0e3,
    parameter real POLE2_HZ = 1.0e6,

    // .op of lep_afe at trim codes: offset at mid-scale with cal low, change per
    // code, and the shift of the cal unit that lep_dac adds while cal is high
    parameter real OFFSET_V = 0.0,
    parameter real TRIM_STEP_V = -150.0e-6,
    parameter real CAL_SHIFT_V = 75.0e-6,

    // DC transfer sweep of lep_afe: vout = GAIN * (x + CUBIC * x**3)
    parameter real CUBIC = 0.0,

    // .noise of lep_afe: input noise density at 1 kHz, white in the model
    parameter real NOISE_V_RTHZ = 30.0e-9,
    parameter integer SEED = 1,

    parameter real TIMESTEP_NS = 100.0
) (
    input  real        inp,
    input  real        inn,
    input  logic       cal,
    input  logic [6:0] trim,
    output real        out
);

    localparam real PI = 3.141592653589793;
    localparam real DT = TIMESTEP_NS * 1.0e-9;

    // Exact step response of each pole over one time step
    localparam real ALPHA1 = 1.0 - $exp(-2.0 * PI * POLE1_HZ * DT);
    localparam real ALPHA2 = 1.0 - $exp(-2.0 * PI * POLE2_HZ * DT);

    // White noise of density NOISE_V_RTHZ up to the Nyquist frequency of the step
    localparam real NOISE_SIGMA = NOISE_V_RTHZ / $sqrt(2.0 * DT);

    integer seed = SEED;
    real x;
    real u;
    real pole1 = 0.0;
    real pole2 = 0.0;

    function automatic real gaussian();
        return $itor($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
    endfunction

    always #(TIMESTEP_NS) begin
        x = (cal === 1'b1) ? CAL_SHIFT_V : inp - inn;
        x = x + OFFSET_V + ($itor(trim) - 64.0) * TRIM_STEP_V;
        if (NOISE_V_RTHZ > 0.0)
            x = x + NOISE_SIGMA * gaussian();

        u = GAIN * (x + CUBIC * x * x * x);
        pole1 = pole1 + ALPHA1 * (u - pole1);
        pole2 = pole2 + ALPHA2 * (pole1 - pole2);
    end

    assign out = pole2;

endmodule
