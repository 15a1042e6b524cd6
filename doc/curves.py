#!/usr/bin/env python3
"""Draws the datasheet curves in doc/ from the bench files of a signoff run (RUN_FOLDER RUN_NAME)."""
import argparse
import csv
import glob
import io
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "doc")

CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_rlow", "ff_hot"]
COLOURS = {"tt": "#000000", "ss_cold": "#1f77b4", "ss_hot": "#d62728", "ss_hot_rlow": "#ff7f0e",
           "ff_hot": "#2ca02c"}
CM_ENDS = {"-0.25": "-", "0.25": "--"}
GAIN_LIMITS_DB = (25.6, 26.4)
NOISE_LIMIT_NV = 40.0
OFFSET_LIMIT_MV = 0.5


class DataError(Exception):
    pass


# data files

def find_bench(folders, bench):
    for folder in folders:
        path = os.path.join(folder, "spec", bench)
        if os.path.isdir(path):
            return path
    raise DataError(f"no spec/{bench} in {', '.join(folders)}")


def read_columns(path, names):
    """Columns of a wrdata file (a header line of vector names, then numbers) by name."""
    if not os.path.exists(path):
        raise DataError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or len(data) < 2:
        raise DataError(f"{path} has {data.shape[1]} columns under {len(header)} names, "
                        f"{len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path} holds numbers that are not finite")
    return [data[:, header.index(name)] for name in names]


def read_csv(path, names):
    """Columns of a CSV file with a header line, by name."""
    if not os.path.exists(path):
        raise DataError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [cell.strip() for cell in next(reader, [])]
        rows = [row for row in reader if row]
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)}")
    try:
        columns = [np.array([float(row[header.index(name)]) for row in rows]) for name in names]
    except (ValueError, IndexError) as error:
        raise DataError(f"{path}: {error}") from None
    if len(rows) < 2:
        raise DataError(f"{path} has {len(rows)} rows")
    return columns


def corner_folders(bench_folder):
    """Run folders of a bench by corner, in the order of CORNERS, others after them."""
    found = {}
    for path in sorted(glob.glob(os.path.join(bench_folder, "*"))):
        name = os.path.basename(path)
        corner = name.split("_cm_shift_")[0].split("_sample_")[0]
        found.setdefault(corner, []).append(path)
    order = [corner for corner in CORNERS if corner in found]
    order += sorted(corner for corner in found if corner not in CORNERS)
    return [(corner, found[corner]) for corner in order]


def save(figure, name):
    """Saves a figure as a palette PNG, which keeps a line plot to a few tens of kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    path = os.path.join(OUTPUT, name)
    image.save(path, optimize=True)
    return path


# pictures

def gain_frequency(folders, run):
    bench = find_bench(folders, "ac")
    figure, (full, band) = plt.subplots(1, 2, figsize=(8, 5), gridspec_kw={"width_ratios": [3, 2]})
    ends = set()
    for corner, paths in corner_folders(bench):
        for index, path in enumerate(paths):
            end = path.rsplit("_cm_shift_", 1)[1] if "_cm_shift_" in path else "0"
            ends.add(end)
            frequency, gain = read_columns(os.path.join(path, "ac_response.txt"), ["frequency", "g"])
            full.semilogx(frequency, gain, CM_ENDS.get(end, ":"), color=COLOURS.get(corner), lw=1.2,
                          label=corner if index == 0 else None)
            band.semilogx(frequency, gain, CM_ENDS.get(end, ":"), color=COLOURS.get(corner), lw=1.2)
    if not ends:
        raise DataError(f"no runs under {bench}")
    styles = {"-": "solid", "--": "dashed", ":": "dotted"}
    legend_title = "\n".join(f"{styles[CM_ENDS.get(end, ':')]}: cm {float(end):+g} V"
                              for end in sorted(ends, key=float))

    full.set_xlim(10, 10e6)
    full.set_ylim(-10, 30)
    full.set_title(f"Closed-loop gain, run {run}")
    band.set_xlim(10, 10e3)
    for limit in GAIN_LIMITS_DB:
        band.axhline(limit, color="grey", lw=0.8)
    band.set_ylim(25.5, 26.5)
    band.set_title("10 Hz to 10 kHz, with the limits")
    for axes in (full, band):
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="both", lw=0.3)
    full.set_ylabel("Differential gain (dB)")
    full.legend(title=legend_title, loc="lower left", fontsize=8, title_fontsize=8)
    figure.tight_layout()
    return save(figure, "gain_frequency.png")


def noise_density(folders, run):
    bench = find_bench(folders, "noise")
    spectra = {}
    for corner, paths in corner_folders(bench):
        frequency, density = read_columns(os.path.join(paths[0], "noise_density.txt"),
                                          ["frequency", "noise1.inoise_spectrum"])
        spectra[corner] = (frequency, density * 1e9)
    if not spectra:
        raise DataError(f"no runs under {bench}")

    # tt and the corner with the most noise at 1 kHz
    at_1k = {corner: np.interp(3.0, np.log10(f), d) for corner, (f, d) in spectra.items()}
    worst = max(at_1k, key=at_1k.get)
    shown = [corner for corner in ("tt", worst) if corner in spectra]
    shown = list(dict.fromkeys(shown))

    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in shown:
        frequency, density = spectra[corner]
        note = " (most at 1 kHz)" if corner == worst and len(spectra) > 1 else ""
        axes.loglog(frequency, density, color=COLOURS.get(corner), lw=1.5,
                    label=f"{corner}{note}, {at_1k[corner]:.1f} nV/√Hz at 1 kHz")
    axes.plot([1e3], [NOISE_LIMIT_NV], "v", color="grey", label="limit at 1 kHz, 40 nV/√Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise density (nV/√Hz)")
    axes.set_title(f"Input noise from .noise, run {run}")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=9)
    figure.tight_layout()
    return save(figure, "noise_density.png")


def typ_waveform(folders):
    """Columns of the typ bench's waveform file at tt (the only waveform the benches write)."""
    bench = find_bench(folders, "typ")
    paths = dict(corner_folders(bench)).get("tt")
    if not paths:
        raise DataError(f"no tt run under {bench}")
    names = ["time", "vo", "v(xdut.cal)", "v(xdut.strobe)", "v(xdut.dec)", "v(done)", "trim_code",
             "v(xdut.chop_ph)"]
    return read_columns(os.path.join(paths[0], "typ_waveform.txt"), names)


def calibration(folders, run):
    time, output, cal, strobe, dec, done, code, _ = typ_waveform(folders)
    keep = time < 260e-6
    time, output, cal, strobe, dec, done, code = (
        trace[keep] for trace in (time, output, cal, strobe, dec, done, code))
    time_us = time * 1e6
    dvdd = max(np.max(done), np.max(cal))

    figure, (analog, logic, trim) = plt.subplots(
        3, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [3, 2, 2]})
    analog.plot(time_us, output * 1e3, color="#1f77b4", lw=1)
    analog.set_ylabel("outp - outn (mV)")
    settled = output[time_us > 15] * 1e3
    span = max(np.max(settled) - np.min(settled), 1.0)
    analog.set_ylim(np.min(settled) - 0.1 * span, np.max(settled) + 0.25 * span)
    analog.set_title(f"Power-up and calibration, run {run}, typ bench, tt")

    for offset, (name, trace) in enumerate([("done", done), ("dec", dec), ("strobe", strobe),
                                            ("cal", cal)]):
        logic.plot(time_us, trace / dvdd * 0.8 + offset, lw=1, label=name)
    logic.set_yticks([0.4, 1.4, 2.4, 3.4], ["done", "dec", "strobe", "cal"])
    logic.set_ylim(-0.2, 4.0)

    trim.step(time_us, code, where="post", color="#2ca02c", lw=1.2)
    trim.set_ylabel("trim code")
    trim.set_ylim(-5, 132)
    trim.set_yticks([0, 32, 64, 96, 128])
    trim.set_xlabel("Time (µs)")
    trim.set_xlim(0, time_us[-1])

    for axes in (analog, logic, trim):
        axes.axvline(70, color="grey", lw=0.8, ls=":")
        axes.grid(True, lw=0.3)
    top = analog.get_ylim()[1]
    analog.text(73, top - 0.12 * span, "rst_n rises", fontsize=8, color="grey", va="top")
    figure.tight_layout()
    return save(figure, "calibration.png")


def chop_ripple(folders, run):
    time, output, *_, phase = typ_waveform(folders)
    keep = time > 1255e-6
    time_us, output, phase = time[keep] * 1e6, output[keep], phase[keep]
    figure, (analog, logic) = plt.subplots(
        2, 1, figsize=(8, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    analog.plot(time_us, output * 1e3, color="#1f77b4", lw=1)
    analog.set_ylabel("outp - outn (mV)")
    analog.set_title(f"Chopped mode at zero input, f = 50 kHz, run {run}, typ bench, tt")
    logic.plot(time_us, phase / np.max(phase), color="#d62728", lw=1)
    logic.set_yticks([0, 1], ["A", "B"])
    logic.set_ylabel("chop_ph")
    logic.set_xlabel("Time (µs)")
    logic.set_xlim(time_us[0], time_us[-1])
    for axes in (analog, logic):
        axes.axvline(1260, color="grey", lw=0.8, ls=":")
        axes.grid(True, lw=0.3)
    analog.text(1261, analog.get_ylim()[1], "chop rises", fontsize=8, color="grey", va="top")
    figure.tight_layout()
    return save(figure, "chop_ripple.png")


def model_folder(folders):
    bench = find_bench(folders, "model")
    runs = corner_folders(bench)
    if not runs:
        raise DataError(f"no runs under {bench}")
    return runs


def offset_code(folders, run):
    figure, axes = plt.subplots(figsize=(8, 5))
    cal_states = set()
    for corner, paths in model_folder(folders):
        path = os.path.join(paths[0], "trim_codes.csv")
        code, offset = read_csv(path, ["code", "offset_v"])
        with open(path) as handle:
            if "cal" in handle.readline().strip().split(","):
                cal_states |= set(read_csv(path, ["cal"])[0])
        axes.plot(code, offset * 1e3, ".-", color=COLOURS.get(corner), lw=1, ms=4, label=corner)
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axhline(limit, color="grey", lw=0.8, label="±0.5 mV" if limit > 0 else None)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input-referred offset (mV)")
    state = {frozenset([1.0]): ", cal high", frozenset([0.0]): ", cal low"}.get(frozenset(cal_states), "")
    axes.set_title(f"Input offset of lep_afe against trim code{state}, run {run}")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=9)
    figure.tight_layout()
    return save(figure, "offset_code.png")


def dc_transfer(folders, run):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 5))
    for corner, paths in model_folder(folders):
        vin, vout = read_csv(os.path.join(paths[0], "dc_transfer.csv"), ["vin_diff", "vout_diff"])
        line = np.polyval(np.polyfit(vin, vout, 1), vin)
        transfer.plot(vin * 1e3, vout, color=COLOURS.get(corner), lw=1.2, label=corner)
        error.plot(vin * 1e3, (vout - line) * 1e3, color=COLOURS.get(corner), lw=1.2, label=corner)
    transfer.set_ylabel("outp - outn (V)")
    transfer.set_title(f"DC transfer of lep_afe, run {run}")
    error.set_ylabel("Difference from the best straight line (mV)")
    error.set_title("Deviation at the output")
    for axes in (transfer, error):
        axes.set_xlabel("inp - inn (mV)")
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=9)
    figure.tight_layout()
    return save(figure, "dc_transfer.png")


def block_diagram(folders, run):
    """Drawn from the netlists by hand, so it needs no run."""
    figure, axes = plt.subplots(figsize=(8, 4.6))
    axes.set_xlim(0, 16)
    axes.set_ylim(0, 9.2)
    axes.axis("off")

    def block(x, y, width, height, name, text, colour="#e8eef8"):
        axes.add_patch(matplotlib.patches.FancyBboxPatch(
            (x, y), width, height, boxstyle="round,pad=0.05", fc=colour, ec="#30405a", lw=1))
        axes.text(x + width / 2, y + height - 0.3, name, ha="center", va="top", fontsize=9,
                  weight="bold")
        axes.text(x + width / 2, y + height - 0.75, text, ha="center", va="top", fontsize=7.5,
                  linespacing=1.3)

    def arrow(points, label=None, at=None, colour="#30405a"):
        xs, ys = zip(*points)
        axes.plot(xs[:-1] + (xs[-1],), ys, color=colour, lw=1)
        axes.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops=dict(arrowstyle="-|>", color=colour, lw=1))
        if label:
            axes.text(*at, label, fontsize=7.5, color=colour, ha="center", va="center",
                      backgroundcolor="white")

    # signal path, with the three choppers (small boxes)
    block(0.55, 6.05, 0.8, 1.0, "chop", "in", colour="#e4f2e4")
    block(1.6, 5.6, 2.6, 1.9, "lep_sf", "input switches,\nPMOS followers,\nshunts to vcm")
    block(5.4, 4.6, 2.9, 2.9, "lep_core", "input V-to-I across RS\n\n\nfeedback V-to-I\nacross RF")
    block(9.9, 5.6, 2.5, 1.9, "lep_omir", "diode loads,\n1:4 output mirrors,\nCMFB")
    block(12.65, 6.05, 0.8, 1.0, "chop", "out", colour="#e4f2e4")
    block(9.0, 8.25, 0.8, 0.9, "chop", "fb", colour="#e4f2e4")
    arrow([(0.05, 6.55), (0.55, 6.55)])
    axes.text(0.45, 7.4, "inp, inn", fontsize=7.5, ha="center")
    arrow([(1.35, 6.55), (1.6, 6.55)])
    arrow([(4.2, 6.55), (5.4, 6.55)], "sfp, sfn", (4.8, 7.0))
    arrow([(8.3, 6.55), (9.9, 6.55)], "sump, sumn", (9.1, 7.0))
    arrow([(12.4, 6.55), (12.65, 6.55)])
    arrow([(13.45, 6.55), (15.8, 6.55)], "outp, outn", (15.0, 7.0))
    axes.text(15.0, 6.1, "20 pF each", fontsize=7.5, ha="center")
    axes.plot([14.0, 14.0, 9.8], [6.55, 8.7, 8.7], color="#30405a", lw=1)
    arrow([(9.0, 8.7), (6.85, 8.7), (6.85, 7.5)])
    axes.text(11.9, 8.95, "outputs into the feedback cell", fontsize=7.5, ha="center")
    axes.plot([7.8, 7.8, 11.15], [7.5, 8.05, 8.05], color="#30405a", lw=1)
    arrow([(11.15, 8.05), (11.15, 7.5)])
    axes.text(10.4, 7.85, "rfmid", fontsize=7.5, ha="center")

    # trim, comparator and chopper phases
    block(8.3, 2.6, 2.3, 1.5, "lep_dac", "7-bit current trim")
    block(12.3, 2.6, 2.3, 1.5, "lep_comp", "preamplifier, latch,\ninverter on DVDD")
    arrow([(9.45, 4.1), (9.45, 6.55)])
    axes.text(8.95, 4.5, "trim\ncurrent", fontsize=7.5, ha="center")
    arrow([(14.3, 6.55), (14.3, 4.1)])
    block(10.75, 2.75, 1.4, 1.2, "lep_nov", "phases,\nguard", colour="#e4f2e4")
    arrow([(11.45, 3.95), (11.45, 5.2), (13.05, 5.2), (13.05, 6.05)])
    axes.text(12.2, 4.85, "to the\nchoppers", fontsize=7, ha="center")

    # bias, logic, level shifters
    block(1.6, 3.0, 2.6, 1.6, "lep_bias", "mirrors from ibias,\nvcm, vocm")
    arrow([(0.2, 3.8), (1.6, 3.8)], "ibias", (0.75, 4.2))
    arrow([(2.9, 4.6), (2.9, 5.6)], "vcm", (2.5, 5.1))
    block(1.6, 0.9, 2.6, 1.5, "lep_cal", "SAR search, chopper\nphases, SystemVerilog",
          colour="#f4ecd8")
    block(5.4, 0.9, 2.3, 1.5, "lep_ls", "1.8 V to 5 V")
    arrow([(0.2, 1.65), (1.6, 1.65)], "clk, rst_n,\nchop, chop_clk", (0.75, 2.25))
    arrow([(4.2, 1.65), (5.4, 1.65)], "cal, strobe,\nchop_ph, chop_gd", (4.8, 2.25))
    arrow([(3.6, 0.9), (3.6, 0.55), (9.45, 0.55), (9.45, 2.6)], "trim[6:0], cal", (6.55, 0.55))
    arrow([(7.7, 1.3), (13.0, 1.3), (13.0, 2.6)], "strobe", (12.2, 1.3))
    arrow([(7.7, 2.0), (11.45, 2.0), (11.45, 2.75)], "ph, gd", (10.3, 2.0))
    arrow([(6.55, 2.4), (6.55, 2.75), (4.7, 2.75), (4.7, 5.0), (3.8, 5.0), (3.8, 5.6)])
    axes.text(5.1, 3.0, "cal", fontsize=7.5, ha="center")
    arrow([(14.0, 2.6), (14.0, 0.2), (2.4, 0.2), (2.4, 0.9)], "dec", (11.3, 0.2))
    figure.tight_layout()
    return save(figure, "block_diagram.png")


PICTURES = {
    "gain_frequency": gain_frequency,
    "noise_density": noise_density,
    "calibration": calibration,
    "offset_code": offset_code,
    "dc_transfer": dc_transfer,
    "chop_ripple": chop_ripple,
    "block_diagram": block_diagram,
}


def main():
    global OUTPUT
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("run_name")
    parser.add_argument("--also", action="append", default=[], metavar="FOLDER",
                        help="another run folder, searched after RUN_FOLDER for a bench")
    parser.add_argument("--only", default=",".join(PICTURES),
                        help="pictures to draw, with commas between them")
    parser.add_argument("--out", default=OUTPUT, help="folder for the pictures")
    args = parser.parse_args()
    OUTPUT = args.out

    folders = [args.run_folder] + args.also
    failed = 0
    for name in args.only.split(","):
        if name not in PICTURES:
            print(f"curves: no picture {name}", file=sys.stderr)
            failed += 1
            continue
        try:
            print(PICTURES[name](folders, args.run_name))
        except DataError as error:
            print(f"curves: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
