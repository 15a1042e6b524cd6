#!/usr/bin/env python3
"""Input-referred noise at 1 kHz by group, from the device table of the noise bench.

The deck writes every vector of its single-frequency .noise plot to
noise_devices.txt. Each device's output noise density is referred to the input
through the run's own gain (onoise over inoise) and summed in quadrature into
the groups of the noise budget. The groups must add up to the total, or the
table was not read in full and the script fails.

lep_core, lep_sf and lep_omir may be extractions whose devices are renumbered,
so their devices are grouped by their terminal nets in the run's netlist
(cells.spice), which keep their names; the other blocks are grouped by
instance name.
"""
import math
import os
import re
import sys

from spice_netlist import devices, subcircuit

GROUP_NAMES = ["rs", "rf", "input_switches", "pmos_followers", "input_followers", "copies",
               "diode_loads", "follower_sources_shunts_tails", "output_mirrors_cmfb", "dac", "other"]

# blocks grouped by instance name: first match wins on the path below the bench
GROUPS = [
    ("input_switches", r"\.xchin\."),
    ("dac", r"\.xdac\."),
    ("other", r"."),
]

# blocks grouped by terminal nets, by their instance names in lep_afe
NET_GROUPED = {"xcore": "lep_core", "xsf": "lep_sf", "xomir": "lep_omir"}
BLOCK_PATH = re.compile(r"^\.xdut\.(?P<block>xcore|xsf|xomir)\.(?P<instance>[^.]+)$")
CORE_PORTS = {"sfp", "sfn", "outp", "outn", "sump", "sumn", "rfmid", "ibp_core", "ibn_core",
              "vdda", "vss"}
OMIR_PORTS = {"sump", "sumn", "outp", "outn", "rfmid", "vocm", "ibp_omir", "ibn_omir", "vdda", "vss"}

MOS = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__[a-z0-9_]+$")
RES = re.compile(r"^onoise_r\.(?P<path>.+)\.x0\.(?P<part>rbody|rhead)$")
LINE = re.compile(r"^\s*(?P<name>\S+)\s*=\s*(?P<value>\S+)\s*$")


def block_devices(netlist, cell="lep_core"):
    """Return [(instance, kind, nets)] of a subcircuit; kind is n, p or r."""
    lines, start, end = subcircuit(netlist, cell)
    return [(fields[0].lower(), kind, [word.lower() for word in fields[1:3 if kind == "r" else 5]])
            for _, fields, kind in devices(lines, start, end)]


def net_index(cell_devices):
    """Return {net: [(instance, kind, nets)]} of every device touching each net."""
    at = {}
    for instance, kind, nets in cell_devices:
        for net in set(nets):
            at.setdefault(net, []).append((instance, kind, nets))
    return at


def resistor_string(at, starts, ports, stop=frozenset(), through=frozenset()):
    """Resistors reached from the start nets through nets that only resistors touch.

    The walk never enters a port or a stop net, except the nets in `through`.
    """
    found, todo, seen = set(), list(starts), set(starts)
    while todo:
        here = todo.pop()
        for i, k, n in at.get(here, []):
            if k != "r" or i in found:
                continue
            found.add(i)
            for neighbour in n:
                if neighbour in seen or neighbour in stop:
                    continue
                if neighbour in through or (neighbour not in ports and
                                            all(kind == "r" for _, kind, _ in at[neighbour])):
                    seen.add(neighbour)
                    todo.append(neighbour)
    return found


def core_groups(cell_devices):
    """Return {instance: group} for lep_core, from terminal nets alone.

    The followers are the NMOS with their gates on sfp/sfn (input cell) and
    outp/outn (feedback cell). Shunt and copy cascodes are the PMOS on ibp_core
    with their drains on a follower source or on a summing node; the shunts,
    copies and follower current sources hang from those and from the follower
    drains; the feedback tails sit under the feedback follower sources. Resistor
    strings joined to a device's source through nets that only resistors touch
    take that device's group. RS touches the input follower sources, RF is the
    string between the feedback follower sources.
    """
    at = net_index(cell_devices)
    mos = [(i, k, n) for i, k, n in cell_devices if k in "np"]
    resistors = [(i, k, n) for i, k, n in cell_devices if k == "r"]

    def of(kind, gate=None, drains=None):
        return [(i, n) for i, k, n in mos if k == kind and (gate is None or n[1] in gate)
                and (drains is None or n[0] in drains)]

    # an extraction may give drain and source in either order, so each device's
    # diffusions are a pair, and a follower's source is the one tied to its well
    def other(nets, net):
        return nets[2] if nets[0] == net else nets[0]

    def followers(gates):
        found = []
        for i, n in of("n", gate=gates):
            if n[3] not in (n[0], n[2]):
                raise ValueError(f"lep_core: follower {i} has its well on {n[3]}")
            found.append((i, n[3], other(n, n[3])))
        return found

    def touching(kind, nets, gate=None):
        return [(i, n, n[0] if n[0] in nets else n[2]) for i, n in of(kind, gate=gate)
                if n[0] in nets or n[2] in nets]

    groups = {}
    input_followers = followers({"sfp", "sfn"})
    feedback_followers = followers({"outp", "outn"})
    x_in = {source for _, source, _ in input_followers}
    x_fb = {source for _, source, _ in feedback_followers}
    if len(x_in) != 2 or len(x_fb) != 2:
        raise ValueError("lep_core: followers not found by their gates")
    y_all = {drain for _, _, drain in input_followers + feedback_followers}
    for i, _, _ in input_followers:
        groups[i] = "input_followers"
    for i, _, _ in feedback_followers:
        groups[i] = "other"

    sources = {}

    def hang(chosen, group):
        """Group the chosen devices and note the far diffusion of each as a source net."""
        far = set()
        for i, n, near in chosen:
            if i not in groups:
                groups[i] = group
                far.add(other(n, near))
                sources.setdefault(other(n, near), group)
        return far

    shunt_sources = hang(touching("p", x_in | x_fb, gate={"ibp_core"}), "follower_sources_shunts_tails")
    copy_sources = hang(touching("p", {"sump", "sumn"}, gate={"ibp_core"}), "copies")
    for net in shunt_sources | copy_sources:
        del sources[net]
    hang(touching("p", shunt_sources), "follower_sources_shunts_tails")
    hang(touching("p", copy_sources), "copies")
    hang(touching("p", y_all), "follower_sources_shunts_tails")
    tails = hang(touching("n", x_fb), "follower_sources_shunts_tails")
    for net in tails:
        del sources[net]
    hang(touching("n", tails), "follower_sources_shunts_tails")

    def string(net, stop):
        return resistor_string(at, [net], CORE_PORTS, stop, through={"rfmid"})

    for net, group in sources.items():
        for i in string(net, stop=set()):
            groups.setdefault(i, group)
    for i, _, n in resistors:
        if set(n) & x_in:
            groups[i] = "rs"
    for net in x_fb:
        for i in string(net, stop=x_fb):
            groups.setdefault(i, "rf")
    for i, _, _ in cell_devices:
        groups.setdefault(i, "other")
    return groups


def sf_groups(cell_devices):
    """Return {instance: group} for lep_sf: the series input switches are the PMOS
    on cal_hv with a diffusion on inp or inn, and every other device belongs to the
    PMOS followers and their sources."""
    groups = {}
    for instance, kind, nets in cell_devices:
        switch = kind == "p" and nets[1] == "cal_hv" and {nets[0], nets[2]} & {"inp", "inn"}
        groups[instance] = "input_switches" if switch else "pmos_followers"
    if list(groups.values()).count("input_switches") < 2:
        raise ValueError("lep_sf: input switches not found by their nets")
    return groups


def omir_groups(cell_devices):
    """Return {instance: group} for lep_omir.

    The diode cascodes are the NMOS with a diffusion on sump or sumn, the diodes
    the NMOS with their gates there whose diffusion meets a cascode's far side,
    and the diodes' degeneration the resistors reached from their other
    diffusion through nets that only resistors touch. Every other device belongs
    to the output mirrors and the CMFB.
    """
    at = net_index(cell_devices)
    summing = {"sump", "sumn"}
    groups = {}
    cascode_far = set()
    for instance, kind, nets in cell_devices:
        if kind == "n" and {nets[0], nets[2]} & summing:
            groups[instance] = "diode_loads"
            cascode_far.add(nets[2] if nets[0] in summing else nets[0])
    diode_sources = set()
    for instance, kind, nets in cell_devices:
        if kind == "n" and nets[1] in summing and {nets[0], nets[2]} & cascode_far:
            groups[instance] = "diode_loads"
            diode_sources.add(nets[2] if nets[0] in cascode_far else nets[0])
    if len(cascode_far) < 2 or len(diode_sources) < 2:
        raise ValueError("lep_omir: diode loads not found by their nets")

    for instance in resistor_string(at, diode_sources, OMIR_PORTS):
        groups.setdefault(instance, "diode_loads")
    for instance, _, _ in cell_devices:
        groups.setdefault(instance, "output_mirrors_cmfb")
    return groups


def block_groups(netlist):
    """Return {block instance: {device instance: group}} for the net-grouped blocks."""
    return {"xcore": core_groups(block_devices(netlist, "lep_core")),
            "xsf": sf_groups(block_devices(netlist, "lep_sf")),
            "xomir": omir_groups(block_devices(netlist, "lep_omir"))}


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


def group_noise(values, blocks=None):
    """Return (groups in V^2/Hz at the input, total at the input, devices with no figure).

    `blocks` maps each net-grouped block (xcore, xsf, xomir) to {instance: group};
    a device of such a block missing from it fails.

    The kit gives some fully-on 5 V NMOS devices a noise of nan. Those are counted
    and left out; the sum check in main() then shows whether they mattered.
    """
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in values:
            raise ValueError(f"{key} missing from the device table")
    if values["inoise_spectrum"] <= 0:
        raise ValueError("inoise_spectrum is not positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    groups = {name: 0.0 for name in GROUP_NAMES}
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
        inside = BLOCK_PATH.match(path)
        if inside:
            known = (blocks or {}).get(inside["block"], {})
            if inside["instance"] not in known:
                raise ValueError(f"{NET_GROUPED[inside['block']]} device {inside['instance']} "
                                 "is not in the netlist")
            group = known[inside["instance"]]
        else:
            group = next(group for group, pattern in GROUPS if re.search(pattern, path))
        groups[group] += (value / gain) ** 2
    if devices == 0:
        raise ValueError("no device noise in the table")
    if math.isnan(values["inoise_spectrum"]):
        raise ValueError("inoise_spectrum is nan")
    return groups, values["inoise_spectrum"], invalid


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = os.path.join(folder, "noise_devices.txt")
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            blocks = block_groups(handle.read())
        groups, total, invalid = group_noise(read_table(table), blocks)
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
