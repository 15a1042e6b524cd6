#!/usr/bin/env python3
"""Least VDS - VDSAT of the signal-path devices (bench headroom).

lep_afe is solved at its operating point with the bridge at rest and with a
differential input that drives each output 0.5 V up and 0.5 V down. The devices
are every 5 V MOS of lep_sf, lep_core and lep_omir except the calibration
switches and the layout's shorted dummies, found in the netlist by model and
terminal nets, so an extracted cell with renumbered devices is read the same
way as its schematic.
"""
import math
import os
import sys

from spice_netlist import SPICEINIT, devices, run_ngspice, signoff_paths, subcircuit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BLOCKS = {"lep_sf": "xsf", "lep_core": "xcore", "lep_omir": "xomir"}
SWITCH_GATES = {"cal_hv"}

# half the differential input on each arm: +-0.5 V per output side at a gain of 20
DRIVES = {"rest": 0.0, "up": 0.025, "down": -0.025}

DECK = """* headroom of the signal path
.include {header}
.include {netlist}
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {root}/spice/lep_afe.spice

* supplies and bias
Vdda vdda 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* bridge with a differential source between its arms
Vcm bcm 0 {{vdd/2+cm_shift}}
Vd dp bcm 0
Ed dn bcm dp bcm -1
Rap dp inp 2.5k
Ran dn inn 2.5k

* logic held by kit cells: cal low, strobe low, trim mid-scale, choppers in phase A
xtcal 0 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xtph 0 0 0 dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xtgd 0 0 0 dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2
xt0 0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt6 dvdd 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2
xdut inp inn outp outn ibias cal strobe trim0 trim0 trim0 trim0 trim0 trim0 trim6 dec
+ chop_ph chop_gd vdda dvdd 0 lep_afe
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2
Clp outp 0 20p
Cln outn 0 20p

.control
{body}
.endc
.end
"""


def find_devices(netlist, cell):
    """Return [(instance, type, (d, g, s, b))] for every 5 V MOS of subcircuit `cell`."""
    lines, start, end = subcircuit(netlist, cell)
    return [(fields[0].lower(), kind, tuple(word.lower() for word in fields[1:5]))
            for _, fields, kind in devices(lines, start, end) if kind in "np"]


def signal_path(devices):
    """Every device but the calibration switches and the layout's dummies, whose
    drain and source are one net, so they carry no current and have no headroom."""
    return [device for device in devices
            if device[2][1] not in SWITCH_GATES and device[2][0] != device[2][2]]


def control_body(blocks):
    """ngspice control lines that print 'hr DRIVE BLOCK INSTANCE MARGIN' for every device."""
    lines = []
    for drive, volts in DRIVES.items():
        lines.append(f"alter vd dc = {volts}")
        lines.append("op")
        lines.append(f"echo out {drive} $&v(outp) $&v(outn)")
        for block, devices in blocks.items():
            for instance, kind, _ in devices:
                probe = f"@m.xdut.{BLOCKS[block]}.{instance}.msky130_fd_pr__{kind}fet_g5v0d10v5"
                lines.append(f"let hr = abs({probe}[vds]) - {probe}[vdsat]")
                lines.append(f"echo hr {drive} {block} {instance} $&hr")
    return "\n".join(lines)


def read_margins(text, blocks):
    """Return {(drive, block, instance): margin in V} and {drive: (outp, outn)}.

    Every device must have a margin at every drive, or the run is not read in full.
    """
    margins = {}
    outputs = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "hr":
            margins[(fields[1], fields[2], fields[3])] = float(fields[4])
        elif len(fields) == 4 and fields[0] == "out":
            outputs[fields[1]] = (float(fields[2]), float(fields[3]))
    wanted = [(drive, block, instance) for drive in DRIVES
              for block, devices in blocks.items() for instance, _, _ in devices]
    missing = [key for key in wanted if key not in margins or math.isnan(margins[key])]
    if missing:
        raise ValueError(f"no margin for {len(missing)} devices, first {missing[0]}")
    if set(outputs) != set(DRIVES):
        raise ValueError("output voltages missing for drives " + ", ".join(sorted(set(DRIVES) - set(outputs))))
    return margins, outputs


def worst(margins):
    """Return {block: (margin, drive, instance)} with the least margin of each block."""
    least = {}
    for (drive, block, instance), margin in margins.items():
        if block not in least or margin < least[block][0]:
            least[block] = (margin, drive, instance)
    return least


def main():
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"headroom: {missing} is not set", file=sys.stderr)
        return 1
    try:
        with open(netlist) as handle:
            text = handle.read()
        blocks = {block: signal_path(find_devices(text, block)) for block in BLOCKS}
        for block, found in blocks.items():
            if not found:
                raise ValueError(f"no signal-path device in {block}")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        deck = DECK.format(header=header, netlist=netlist, root=ROOT,
                           pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), body=control_body(blocks))
        output = run_ngspice(folder, "headroom", deck)
        margins, outputs = read_margins(output, blocks)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    least = worst(margins)
    nets = {(block, instance): terminals for block, found in blocks.items()
            for instance, _, terminals in found}
    for block in BLOCKS:
        margin, drive, instance = least[block]
        print(f"# {block}: least {margin * 1e3:.1f} mV in {instance} "
              f"(d g s b = {' '.join(nets[(block, instance)])}) at drive {drive}")
    for drive, (outp, outn) in outputs.items():
        print(f"# outputs at drive {drive}: outp {outp:.3f} V, outn {outn:.3f} V")
    for block in BLOCKS:
        print(f"headroom_{block.split('_')[1]}_mv = {least[block][0] * 1e3:.2f}")
    print(f"swing_up_v = {outputs['up'][0] - outputs['rest'][0]:.4f}")
    print(f"swing_down_v = {outputs['down'][0] - outputs['rest'][0]:.4f}")
    print(f"headroom_mv = {min(value[0] for value in least.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
