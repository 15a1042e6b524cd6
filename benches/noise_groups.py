#!/usr/bin/env python3
"""Input-referred noise at 1 kHz by group, from the device table of the noise bench.

The deck writes every vector of its single-frequency .noise plot to
noise_devices.txt. Each device's output noise density is referred to the input
through the run's own gain (onoise over inoise) and summed in quadrature into
the groups of the noise budget. The groups must add up to the total, or the
table was not read in full and the script fails.
"""
import math
import os
import re
import sys

# first match wins; paths are the device's instance path below the bench
GROUPS = [
    ("rs", r"\.xcore\.xrs\d+$"),
    ("rf", r"\.xcore\.xrf\d+$"),
    ("input_switches", r"\.xsf\.xmsw[pn]$"),
    ("pmos_followers", r"\.xsf\."),
    ("input_followers", r"\.xcore\.xm1[pn]$"),
    ("copies", r"\.xcore\.(xm3|xr3)"),
    ("diode_loads", r"\.xomir\.(xmd|xrd)"),
    ("follower_sources_shunts_tails", r"\.xcore\.(xmib|xrib|xm2|xr2|xmtf|xmtcf|xrtf)"),
    ("output_mirrors_cmfb", r"\.xomir\."),
    ("dac", r"\.xdac\."),
    ("other", r"."),
]

MOS = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__[a-z0-9_]+$")
RES = re.compile(r"^onoise_r\.(?P<path>.+)\.x0\.(?P<part>rbody|rhead)$")
LINE = re.compile(r"^\s*(?P<name>\S+)\s*=\s*(?P<value>\S+)\s*$")


def read_table(path):
    values = {}
    with open(path) as table:
        for line in table:
            match = LINE.match(line)
            if not match:
                continue
            try:
                values[match["name"]] = float(match["value"])
            except ValueError:
                continue
    return values


def group_noise(values):
    """Return (groups in V^2/Hz at the input, total at the input, devices with no figure).

    The kit gives some fully-on 5 V NMOS devices a noise of nan. Those are counted
    and left out; the sum check in main() then shows whether they mattered.
    """
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in values:
            raise ValueError(f"{key} missing from the device table")
    if values["inoise_spectrum"] <= 0:
        raise ValueError("inoise_spectrum is not positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    groups = {name: 0.0 for name, _ in GROUPS}
    devices = 0
    invalid = 0
    for name, value in values.items():
        match = MOS.match(name) or RES.match(name)
        if not match:
            continue
        devices += 1
        if math.isnan(value):
            invalid += 1
            continue
        path = "." + match["path"]
        for group, pattern in GROUPS:
            if re.search(pattern, path):
                groups[group] += (value / gain) ** 2
                break
    if devices == 0:
        raise ValueError("no device noise in the table")
    if math.isnan(values["inoise_spectrum"]):
        raise ValueError("inoise_spectrum is nan")
    return groups, values["inoise_spectrum"], invalid


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = os.path.join(folder, "noise_devices.txt")
    try:
        groups, total, invalid = group_noise(read_table(table))
    except (OSError, ValueError) as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    summed = math.sqrt(sum(groups.values()))
    for group, power in groups.items():
        print(f"group_{group}_nv = {math.sqrt(power) * 1e9:.3f}")
    print(f"group_sum_nv = {summed * 1e9:.3f}")
    print(f"devices_without_noise = {invalid}")

    # a device left out of the table shows as a sum short of the total
    if abs(summed - total) > 0.03 * total:
        print(f"noise_groups: groups sum to {summed:.3e}, total is {total:.3e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
