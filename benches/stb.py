#!/usr/bin/env python3
"""Loop gain of the differential, common-mode and follower loops (bench stb).

The differential and common-mode loops are broken at the feedback follower gates
by benches/stb.sp. The four follower loops live inside lep_core, so this script
adds their break to a copy of the lep_core netlist that signoff hands over: the
drain of each shunt cascode (every parallel piece of it) moves to a node of its
own, an inductor carries its dc current on to the follower source, and a 1 F capacitor into a 0 V source
returns its ac current. A test current at the follower source then gives the
return ratio. Both decks run on the same header and netlists, one thread each.
"""
import math
import os
import re
import sys

from spice_netlist import SPICEINIT, devices, run_ngspice, signoff_paths, subcircuit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# loop tag: gate of its NMOS follower
LOOPS = {"p": "sfp", "n": "sfn", "fp": "outp", "fn": "outn"}
CASCODE_GATE = "ibp_core"

FIGURE = re.compile(r"^\s*(?P<name>[a-z0-9_]+)\s*=\s*(?P<value>\S+)\s*$")


def add_breaks(netlist, loops=LOOPS, cell="lep_core"):
    """Return netlist with every loop of `loops` broken inside subcircuit `cell`.

    Devices are found by their terminal nets, so an extracted cell with renumbered
    and split devices is broken the same way: the follower is the NMOS whose gate
    is the loop's input, and every PMOS piece with its gate on the cascode bias and
    a diffusion on that follower's source is a shunt cascode.
    """
    lines, start, end = subcircuit(netlist, cell)
    ground = lines[start].split()[-1]

    # an extraction may give drain and source in either order; the follower's
    # source is the diffusion tied to its isolated p-well
    sources = {}
    for _, fields, kind in devices(lines, start, end):
        for tag, gate in loops.items():
            if kind == "n" and fields[2].lower() == gate:
                drain, source, well = (word.lower() for word in (fields[1], fields[3], fields[4]))
                if well not in (drain, source):
                    raise ValueError(f"follower of loop {tag} has its well on {well}, not on a diffusion")
                sources.setdefault(tag, set()).add(well)
    missing = sorted(set(loops) - set(sources))
    if missing:
        raise ValueError("no follower for loops " + ", ".join(missing))
    for tag, nets in sources.items():
        if len(nets) != 1:
            raise ValueError(f"follower of loop {tag} has its source on {', '.join(sorted(nets))}")
    sources = {tag: nets.pop() for tag, nets in sources.items()}

    found = {}
    for i, fields, kind in devices(lines, start, end):
        if kind != "p" or fields[2].lower() != CASCODE_GATE:
            continue
        for tag, source in sources.items():
            for k in (1, 3):
                if fields[k].lower() == source:
                    fields[k] = f"brk_{tag}"
                    lines[i] = " ".join(fields)
                    found[tag] = found.get(tag, 0) + 1
    missing = sorted(set(loops) - set(found))
    if missing:
        raise ValueError("no shunt cascode for loops " + ", ".join(missing))
    added = []
    for tag, source in sources.items():
        added += [f"Lbrk_{tag} brk_{tag} {source} 1e6",
                  f"Cbrk_{tag} brk_{tag} ret_{tag} 1",
                  f"Vret_{tag} ret_{tag} {ground} dc 0",
                  f"Itest_{tag} {ground} {source} dc 0 ac {{ac_{tag}}}"]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def deck(title, header, cells, body):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    hd = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    body = body.replace("$ROOT", ROOT)
    body = body.split("\n", 1)[1]
    return f"{title}\n.include {header}\n.include {cells}\n.include {hd}\n{body}"


def run(folder, name, text):
    figures = {}
    for line in run_ngspice(folder, name, text).splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match["name"]] = float(match["value"].split(",")[0])
            except ValueError:
                pass
    return figures


def main():
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"stb: {missing} is not set", file=sys.stderr)
        return 1
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(netlist) as handle:
        original = handle.read()
    broken = os.path.join(folder, "cells_local.spice")
    try:
        with open(broken, "w") as handle:
            handle.write(add_breaks(original))
        with open(os.path.join(ROOT, "benches", "stb.sp")) as handle:
            loops = run(folder, "loops", deck("* stb loops", header, netlist, handle.read()))
        with open(os.path.join(ROOT, "benches", "stb_local.sp")) as handle:
            local = run(folder, "local", deck("* stb local loops", header, broken, handle.read()))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"stb: {error}", file=sys.stderr)
        return 1

    wanted = ["pm_dm_deg", "fc_dm_khz", "t0_dm_db", "pm_cm_deg", "fc_cm_khz", "t0_cm_db"]
    names = [f"{kind}_fvf_{tag}_{unit}" for tag in LOOPS
             for kind, unit in (("pm", "deg"), ("fc", "mhz"), ("t0", "db"), ("phase0", "deg"))]
    figures = {**loops, **local}
    missing = [name for name in wanted + names if name not in figures or math.isnan(figures[name])]
    if missing:
        print("stb: no figure for " + ", ".join(missing), file=sys.stderr)
        return 1

    # a loop whose return starts near 180 degrees was read with the wrong sign
    for tag in LOOPS:
        if abs(figures[f"phase0_fvf_{tag}_deg"]) > 45:
            print(f"stb: follower loop {tag} starts at {figures[f'phase0_fvf_{tag}_deg']} degrees",
                  file=sys.stderr)
            return 1
    for name in wanted + names:
        print(f"{name} = {figures[name]:.6g}")
    print(f"pm_fvf_deg = {min(figures[f'pm_fvf_{tag}_deg'] for tag in LOOPS):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
