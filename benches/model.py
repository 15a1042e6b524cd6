#!/usr/bin/env python3
"""Fit of model/lep_amp.sv to lep_afe, its Icarus run, and its check against a transistor transient (bench model)."""
import glob
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from spice_netlist import SPICEINIT, run_ngspice, signoff_paths

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# .ac fit
FIT_BAND_HZ = (10.0, 300.0e3)
CHECK_BAND_HZ = (10.0, 20.0e3)

# DC transfer: half the differential input on each arm, +-0.5 V per output side.
# Every operating point of lep_afe needs gmin stepping, some 4 s on the
# extracted core, so the sweep is kept to 21 points.
SWEEP_V = 0.025
SWEEP_STEP_V = 2.5e-3

CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
MID_CODE = 64

# transients, transistor and model, of a 5 mV peak differential sine
TEST_AMPLITUDE_V = 5.0e-3
TEST_FREQUENCIES_HZ = (1.0e3, 10.0e3)
SETTLE_S = 20.0e-6
STEPS_PER_PERIOD = 200

# model spectrum: 2 Vpp differential output at 1 kHz, 100 periods give 10 Hz bins
SNDR_FREQUENCY_HZ = 1.0e3
SNDR_OUTPUT_PEAK_V = 1.0
SNDR_PERIODS = 100
SNDR_DECIMATE = 10
SNDR_BAND_HZ = (10.0, 10.0e3)
SEED = 1
MODEL_STEP_NS = 100.0

FIGURE = re.compile(r"^\s*(?P<name>[a-z0-9_]+)\s*=\s*(?P<value>\S+)\s*$")

CIRCUIT = """.include {header}
.include {netlist}
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {root}/spice/lep_afe.spice

* supplies and bias
Vdda vdda 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* bridge: the n arm mirrors the p arm, so vdp carries half the differential input
Vcm bcm 0 {{vdd/2}}
Vdp bp bcm {source}
Edn bn bcm bp bcm -1
Rap bp inp 2.5k noisy=0
Ran bn inn 2.5k noisy=0

* logic through kit cells, each level dvdd times a gain of 0 or 1
Ecal calin 0 dvdd 0 0
Et0 tin0 0 dvdd 0 0
Et1 tin1 0 dvdd 0 0
Et2 tin2 0 dvdd 0 0
Et3 tin3 0 dvdd 0 0
Et4 tin4 0 dvdd 0 0
Et5 tin5 0 dvdd 0 0
Et6 tin6 0 dvdd 0 1
xtcal calin 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xtph 0 0 0 dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xtgd 0 0 0 dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2
xt0 tin0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt1 tin1 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xt2 tin2 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xt3 tin3 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xt4 tin4 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xt5 tin5 0 0 dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xt6 tin6 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5 trim6 dec
+ chop_ph chop_gd vdda dvdd 0 lep_afe
Clp outp 0 20p
Cln outn 0 20p
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2
"""

FIT_DECK = """* model fit runs of lep_afe
{circuit}
.control
set wr_singlescale

* response, cal low and mid-scale code
ac dec 20 10 10Meg
let vout = v(outp)-v(outn)
wrdata ac.txt real(vout) imag(vout)

* DC transfer
dc vdp {sweep_low} {sweep_high} {sweep_step}
let vout = v(outp)-v(outn)
wrdata dc.txt vout

* output noise at 1 kHz, with noiseless arms because their noise is the sensor's
noise v(outp,outn) vdp dec 1 1k 1k
echo onoise $&onoise_spectrum

{codes}
.endc
.end
"""

TRAN_DECK = """* transistor transient of lep_afe, cal low and mid-scale code
{circuit}
.control
set wr_singlescale
save outp outn bp bn
{runs}
.endc
.end
"""


def set_code(code, cal):
    lines = [f"alter ecal gain = {int(cal)}"]
    lines += [f"alter et{bit} gain = {(code >> bit) & 1}" for bit in range(7)]
    return lines


def code_lines():
    """ngspice lines that print 'point CAL CODE VOUT' at each operating point."""
    lines = ["* operating points at trim codes"]
    for cal, code in [(0, MID_CODE)] + [(1, code) for code in CODES]:
        lines += set_code(code, cal)
        lines += ["op", "let vout = v(outp)-v(outn)", f"echo point {cal} {code} $&vout"]
    return "\n".join(lines)


def tran_lines():
    lines = []
    for frequency in TEST_FREQUENCIES_HZ:
        period = 1.0 / frequency
        step = period / STEPS_PER_PERIOD
        lines += [f"alter @vdp[sin] = [ 0 {TEST_AMPLITUDE_V / 2:.6g} {frequency:.6g} ]",
                  f"tran {step:.6g} {SETTLE_S + period:.6g} 0 {step:.6g}",
                  f"wrdata tran_{frequency / 1e3:g}k.txt v(outp)-v(outn) v(bp)-v(bn)"]
    return "\n".join(lines)


# Reading ngspice output

def read_columns(path, count):
    """Return the numeric columns of a wrdata file as one array per column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{os.path.basename(path)}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise ValueError(f"{os.path.basename(path)}: expected {count} finite columns, got shape {data.shape}")
    return data.T


def read_points(text):
    """Return ({(cal, code): vout}, output noise density) from the fit deck's echo lines."""
    points = {}
    noise = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "point":
            points[(int(fields[1]), int(fields[2]))] = float(fields[3])
        elif len(fields) == 2 and fields[0] == "onoise":
            noise = float(fields[1])
    wanted = [(0, MID_CODE)] + [(1, code) for code in CODES]
    missing = [key for key in wanted if key not in points or not math.isfinite(points[key])]
    if missing:
        raise ValueError(f"no operating point for cal {missing[0][0]} code {missing[0][1]}")
    if noise is None or not math.isfinite(noise) or noise <= 0:
        raise ValueError("no output noise density")
    return points, noise


# Fits

def pole_response(frequency, gain, poles):
    s = 1j * np.asarray(frequency, float)
    response = np.full(s.shape, gain, complex)
    for pole in poles:
        response = response / (1 + s / pole)
    return response


def levenberg_marquardt(residual, start, iterations=300):
    p = np.array(start, float)
    r = residual(p)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.array([(residual(p + dp) - r) / 1e-7 for dp in np.eye(len(p)) * 1e-7]).T
        normal = jacobian.T @ jacobian
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), jacobian.T @ r)
        trial = residual(p + step)
        trial_cost = trial @ trial
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * cost
            p, r, cost = p + step, trial, trial_cost
            damping /= 3
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    return p, cost


def fit_poles(frequency, response, gain, count):
    """Return the `count` real poles in Hz, ascending, of the least-squares fit under a given gain.

    The residual is the log of the ratio of fit to data, so magnitude in
    nepers and phase in radians weigh alike; the poles are fitted by their
    logs to keep them positive.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if len(frequency) < 2 * count or not np.all(np.isfinite(response)) or np.any(response == 0) or gain <= 0:
        raise ValueError("too few or unusable points for the pole fit")

    def residual(p):
        ratio = np.log(pole_response(frequency, gain, np.exp(p)) / response)
        return np.concatenate([ratio.real, ratio.imag])

    # the first pole starts at the -3 dB point, or at the last point if there is none
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    corner = frequency[below[0]] if len(below) else frequency[-1]
    best = None
    for spread in (2.0, 4.0, 8.0):
        start = [math.log(corner * spread ** k * (1 + 0.1 * k)) for k in range(count)]
        p, cost = levenberg_marquardt(residual, start)
        if np.all(np.isfinite(p)) and (best is None or cost < best[1]):
            best = (p, cost)
    if best is None:
        raise ValueError("the pole fit did not converge")
    return sorted(float(pole) for pole in np.exp(best[0]))


def fit_error_db(frequency, response, gain, poles, band):
    """Largest magnitude error of the fit in dB within band."""
    frequency = np.asarray(frequency, float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise ValueError("no point inside the check band")
    ratio = pole_response(frequency[inside], gain, poles) / np.asarray(response)[inside]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))


def fit_cubic(vin, vout):
    """Return (linear gain, cubic term in 1/V^2) of vout = gain * (x + cubic * x^3), odd part only."""
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if len(vin) < 5 or abs(vin[0] + vin[-1]) > 1e-9 * (vin[-1] - vin[0]) or vin[-1] <= 0:
        raise ValueError("the DC sweep is not symmetric about zero")
    odd = (vout - np.interp(-vin, vin, vout)) / 2
    basis = np.column_stack([vin, vin ** 3])
    (linear, cubic), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    if linear == 0:
        raise ValueError("the DC sweep has no gain")
    return float(linear), float(cubic / linear)


def trim_parameters(points, gain):
    """Return (offset, trim step, cal shift) in V at the input from the operating points."""
    offsets = {key: vout / gain for key, vout in points.items()}
    step = (offsets[(1, 127)] - offsets[(1, 0)]) / 127
    offset = offsets[(0, MID_CODE)]
    shift = offsets[(1, MID_CODE)] - offset
    return offset, step, shift


# Measurements

def fundamental(time, signal, frequency, start, periods=1):
    """Complex amplitude of the component at frequency over whole periods from start.

    The run's own points are integrated by the trapezoid rule, with the window's
    ends interpolated.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    end = start + periods / frequency
    if time[0] > start or time[-1] < end - 1e-12 * end:
        raise ValueError(f"the run ends before {periods} whole periods from {start:g} s")
    inside = (time > start) & (time < end)
    window = np.concatenate(([start], time[inside], [end]))
    values = np.interp(window, time, signal)
    return 2 / (end - start) * np.trapezoid(values * np.exp(-2j * np.pi * frequency * window), window)


def sndr_db(samples, signal_bin, band_bins):
    """Fundamental against everything else in bins band_bins[0] to band_bins[1] of a coherent record."""
    samples = np.asarray(samples, float)
    low, high = band_bins
    if not 0 < low <= signal_bin <= high < len(samples) // 2 or not np.all(np.isfinite(samples)):
        raise ValueError("the record does not hold the band and the fundamental")
    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[signal_bin]
    rest = power[low:high + 1].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no noise in the band")
    return float(10 * np.log10(signal / rest))


def gain_error_db(model_db, transistor_db):
    """Largest magnitude of model minus transistor gain over the test frequencies."""
    if set(model_db) != set(transistor_db) or not model_db:
        raise ValueError("model and transistor gains are not at the same frequencies")
    return max(abs(model_db[key] - transistor_db[key]) for key in model_db)


# Icarus

def icarus_compile(folder, parameters):
    options = [f"-Pmodel_tb.{name}={value:.12g}" for name, value in parameters.items()]
    target = os.path.join(folder, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", target, *options,
               os.path.join(ROOT, "benches", "model_tb.sv"), os.path.join(ROOT, "model", "lep_amp.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed: " + result.stderr.strip())
    return target


def icarus_run(folder, target, name, **plusargs):
    """Run the testbench and return (input, output) fundamentals as complex amplitudes."""
    command = ["vvp", "-n", target] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"vvp failed on {name}, see {name}.log")
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"fundamental (in|out) (\S+) (\S+)$", line.strip())
        if match:
            found[match[1]] = complex(float(match[3]), -float(match[2]))
    if set(found) != {"in", "out"}:
        raise RuntimeError(f"vvp printed no fundamentals on {name}")
    return found["in"], found["out"]


# Files for the datasheet

def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def db(value):
    return 20 * math.log10(abs(value))


def fit_transistors(folder, circuit):
    """Run the fit deck, write the datasheet files and return (model parameters, other figures)."""
    output = run_ngspice(folder, "fit", FIT_DECK.format(
        circuit=circuit, sweep_low=-SWEEP_V, sweep_high=SWEEP_V, sweep_step=SWEEP_STEP_V, codes=code_lines()))
    frequency, real, imag = read_columns(os.path.join(folder, "ac.txt"), 3)
    response = real + 1j * imag
    sweep, vout = read_columns(os.path.join(folder, "dc.txt"), 2)
    vin = 2 * sweep
    points, output_noise = read_points(output)

    # gain at 10 Hz and two poles under it
    if abs(frequency[0] - FIT_BAND_HZ[0]) > 1e-6 * FIT_BAND_HZ[0]:
        raise ValueError(f"the .ac run starts at {frequency[0]:g} Hz")
    gain = abs(response[0])
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    poles = fit_poles(frequency[band], response[band], gain, 2)

    gain_dc, cubic = fit_cubic(vin, vout)
    offset, step, shift = trim_parameters(points, gain_dc)
    gain_1k = abs(np.interp(1e3, frequency, response.real) + 1j * np.interp(1e3, frequency, response.imag))
    parameters = {"GAIN": gain, "POLE1_HZ": poles[0], "POLE2_HZ": poles[1],
                  "OFFSET_V": offset, "TRIM_STEP_V": step, "CAL_SHIFT_V": shift, "CUBIC": cubic,
                  "NOISE_V_RTHZ": output_noise / gain_1k}

    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(parameters, handle, indent=2)
        handle.write("\n")
    write_csv(os.path.join(folder, "dc_transfer.csv"), ("vin_diff", "vout_diff"), zip(vin, vout))
    write_csv(os.path.join(folder, "ac_response.csv"), ("freq", "gain_db", "phase_deg"),
              zip(frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))))
    write_csv(os.path.join(folder, "trim_codes.csv"), ("code", "offset_v", "cal"),
              [(code, points[(1, code)] / gain_dc, 1) for code in CODES])

    others = {"fit_error_db": fit_error_db(frequency, response, gain, poles, CHECK_BAND_HZ),
              "gain_dc_db": db(gain_dc)}
    return parameters, others


def transistor_gains(folder, circuit):
    """Gain in dB of the transistor transient at each test frequency."""
    run_ngspice(folder, "tran", TRAN_DECK.format(circuit=circuit, runs=tran_lines()))
    gains = {}
    for frequency in TEST_FREQUENCIES_HZ:
        time, vout, vin = read_columns(os.path.join(folder, f"tran_{frequency / 1e3:g}k.txt"), 3)
        gains[frequency] = db(fundamental(time, vout, frequency, SETTLE_S)
                              / fundamental(time, vin, frequency, SETTLE_S))
    return gains


def model_figures(folder, parameters):
    """Gain in dB of the noiseless model at each test frequency, and SNDR of the noisy one."""
    target = icarus_compile(folder, {**parameters, "SEED": SEED, "TIMESTEP_NS": MODEL_STEP_NS})
    gains = {}
    for frequency in TEST_FREQUENCIES_HZ:
        vin, vout = icarus_run(folder, target, f"model_{frequency / 1e3:g}k", frequency=frequency,
                               amplitude=TEST_AMPLITUDE_V, settle=1, periods=1)
        gains[frequency] = db(vout / vin)

    # the spectrum is taken here from the samples that the testbench writes
    amplitude = SNDR_OUTPUT_PEAK_V / 10 ** (gains[SNDR_FREQUENCY_HZ] / 20)
    samples = os.path.join(folder, "sndr_samples.txt")
    icarus_run(folder, target, "model_sndr", frequency=SNDR_FREQUENCY_HZ, amplitude=f"{amplitude:.9g}",
               settle=1, periods=SNDR_PERIODS, decimate=SNDR_DECIMATE, samples=samples)
    (record,) = read_columns(samples, 1)
    record_s = SNDR_PERIODS / SNDR_FREQUENCY_HZ
    if len(record) != round(record_s / (SNDR_DECIMATE * MODEL_STEP_NS * 1e-9)):
        raise ValueError(f"the model wrote {len(record)} samples")
    bins = (math.ceil(SNDR_BAND_HZ[0] * record_s - 1e-9), math.floor(SNDR_BAND_HZ[1] * record_s + 1e-9))
    return gains, sndr_db(record, SNDR_PERIODS, bins)


def run_bench(folder, header, netlist):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    circuit = CIRCUIT.format(header=header, netlist=netlist, pdk=pdk, root=ROOT, source="dc 0 ac 0.5")
    parameters, others = fit_transistors(folder, circuit)

    circuit = CIRCUIT.format(header=header, netlist=netlist, pdk=pdk, root=ROOT,
                             source=f"dc 0 sin(0 {TEST_AMPLITUDE_V / 2:.6g} {TEST_FREQUENCIES_HZ[0]:.6g})")
    transistor_db = transistor_gains(folder, circuit)
    model_db, sndr = model_figures(folder, parameters)

    figures = {"gain_error_db": gain_error_db(model_db, transistor_db), "sndr_db": sndr,
               "gain_db": db(parameters["GAIN"]), **others,
               "pole1_khz": parameters["POLE1_HZ"] / 1e3, "pole2_khz": parameters["POLE2_HZ"] / 1e3,
               "offset_mv": parameters["OFFSET_V"] * 1e3, "trim_step_uv": parameters["TRIM_STEP_V"] * 1e6,
               "cal_shift_uv": parameters["CAL_SHIFT_V"] * 1e6, "cubic_per_v2": parameters["CUBIC"],
               "noise_nv_rthz": parameters["NOISE_V_RTHZ"] * 1e9}
    for frequency in TEST_FREQUENCIES_HZ:
        figures[f"gain_{frequency / 1e3:g}k_transistor_db"] = transistor_db[frequency]
        figures[f"gain_{frequency / 1e3:g}k_model_db"] = model_db[frequency]
    return figures


# Table of a multi-corner run for make model

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ss_hot_rlow", "ff_hot")


def table(out):
    """Print the figures of every corner under signoff's --out folder; fail if a corner has none."""
    figures = {}
    for log in glob.glob(os.path.join(out, "spec", "model", "*", "command.log")):
        corner = os.path.basename(os.path.dirname(log))
        with open(log) as handle:
            text = handle.read()
        figures[corner] = {match["name"]: float(match["value"])
                           for match in map(FIGURE.match, text.splitlines()) if match}
        cpu = re.search(r"^# CPU time of the bench: (\S+) s$", text, re.M)
        if cpu and figures[corner]:
            figures[corner]["cpu_s"] = float(cpu[1])
    corners = sorted(figures, key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER
                                                else len(CORNER_ORDER), name))
    if not corners:
        print(f"model: no corner under {out}", file=sys.stderr)
        return 1
    names = []
    for corner in corners:
        names += [name for name in figures[corner] if name not in names]
    width = max([len(name) for name in names] + [6])
    print(f"{'figure':<{width}}" + "".join(f"{corner:>13}" for corner in corners))
    for name in names:
        cells = [f"{figures[corner][name]:13.6g}" if name in figures[corner] else f"{'-':>13}"
                 for corner in corners]
        print(f"{name:<{width}}" + "".join(cells))

    rows = os.path.join(out, "spec", "values.csv")
    if os.path.exists(rows):
        print()
        with open(rows) as handle:
            for line in handle:
                print("  ".join(line.strip().split(",")))
    empty = [corner for corner in corners if not figures[corner]]
    if empty:
        print("model: no figures at " + ", ".join(empty), file=sys.stderr)
        return 1
    return 0


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--table":
        return table(sys.argv[2])
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        figures = run_bench(folder, header, netlist)
    except (OSError, ValueError, RuntimeError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    seconds = sum(usage.ru_utime + usage.ru_stime for usage in
                  (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"# CPU time of the bench: {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
