#!/usr/bin/env python3
# Types out xschem/lep_dac.sch and xschem/lep_bias.sch with a label on every pin.
# Usage: dac_bias.py ROOT (the project folder)
import sys
import textwrap
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.ports = 0

    def label(self, x, y, net, right=True):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, net, kind="iopin"):
        self.ports += 1
        y = -1000 + 20 * self.ports
        self.lines.append(f"C {{{kind}.sym}} -600 {y} 0 0 {{name=p{self.ports} lab={net}}}")

    def text(self, x, y, words):
        words = "\n".join(textwrap.wrap(words, 44))
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def fet(self, x, y, name, model, w, l, d, g, s, b, nf=1, note=None):
        sym = f"sky130_fd_pr/{model}.sym"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
                          f"{JUNCTIONS} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if model.startswith("nfet") else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g, right=False)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)
        if note:
            self.text(x + 40, y + 40, note)

    def res(self, x, y, name, model, l, p, m, b="vss", note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} "
                          f"model={model} spiceprefix=X mult=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.label(x - 20, y, b, right=False)
        if note:
            self.text(x + 30, y + 40, note)

    def chain(self, x, y, prefix, model, l, top, bottom, nodes, count, note=None):
        # series string of equal units, drawn as a column
        names = [top] + [f"{nodes}{i}" for i in range(1, count)] + [bottom]
        for i in range(count):
            self.res(x, y + 80 * i, f"{prefix}{i + 1}", model, l, names[i], names[i + 1],
                     note=note if i == 0 else None)

    def cap(self, x, y, name, net, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 20, y - 10, f"wire-load estimate, {net}")

    def write(self, path):
        note = ("T {Typed out by xschem/gen/dac_bias.py. Edit the script and type it out again.}"
                " -600 -1250 0 0 0.3 0.3 {}")
        Path(path).write_text(HEADER + "\n".join(self.lines + [note]) + "\n")


def dac():
    sh = Sheet()
    sh.text(-600, -1100, "lep_dac, 7-bit binary trim DAC")
    for k in range(7):
        sh.port(f"trim{k}", "ipin")
    sh.port("cal", "ipin")
    for net in ["sump", "sumn", "ib_dac", "dvdd", "vdda", "vss"]:
        sh.port(net)

    unit_w, unit_l, unit_r = 6, 20, 700

    # reference
    x = -400
    sh.text(x - 60, -820, "reference, 56 units from 10 uA at ib_dac")
    sh.chain(x - 160, -700, "RB", "res_high_po_0p69", 9.5, "ib_dac", "vg_sink", "rb", 5,
             note="5 x 5k, lifts the cascode gate 0.25 V above vg_sink")
    sh.fet(x, -300, "MCR", "nfet_g5v0d10v5", 56, 1, "vg_sink", "ib_dac", "ref_casc", "vss", nf=7,
           note="cascode, 1 um of W per unit like every bit")
    sh.fet(x, -150, "MSWR", "nfet_g5v0d10v5", 14, 0.5, "ref_casc", "dvdd", "ref_drain", "vss",
           note="always-on copy of the bit switches, same Ron per unit")
    sh.fet(x, 0, "MR[55:0]", "nfet_g5v0d10v5", unit_w, unit_l, "ref_drain", "vg_sink", "ref_source",
           "vss", note="unit sink 6/20, 120 um2 each for 0.3 % current matching")
    sh.res(x, 150, "RR[55:0]", "res_high_po_0p35", unit_r, "ref_source", "vss",
           note="0.7 MOhm unit, 0.12 V drop, sets the noise floor")

    # binary bits
    for k in range(7):
        n = 2 ** k
        x = 400 * k
        sink = f"MS{k}[{n - 1}:0]" if n > 1 else "MS0"
        res = f"RS{k}[{n - 1}:0]" if n > 1 else "RS0"
        sw_w = max(0.42, 0.25 * n)
        nf = max(1, n // 8)
        first = k == 0
        sh.text(x - 60, -820, f"bit {k}, {n} unit{'s' if n > 1 else ''}")
        sh.fet(x, -650, f"MIP{k}", "pfet_01v8", 0.84, 0.15, f"trim{k}_b", f"trim{k}", "dvdd", "dvdd",
               note="1.8 V inverter for the complement" if first else None)
        sh.fet(x, -530, f"MIN{k}", "nfet_01v8", 0.42, 0.15, f"trim{k}_b", f"trim{k}", "vss", "vss")
        sh.fet(x, -300, f"MCP{k}", "nfet_g5v0d10v5", n, 1, "sump", "ib_dac", f"casp{k}", "vss", nf=nf,
               note="cascode to sump" if first else None)
        sh.fet(x + 160, -300, f"MCN{k}", "nfet_g5v0d10v5", n, 1, "sumn", "ib_dac", f"casn{k}", "vss", nf=nf,
               note="cascode to sumn" if first else None)
        sh.fet(x, -150, f"MSWP{k}", "nfet_g5v0d10v5", sw_w, 0.5, f"casp{k}", f"trim{k}", f"drain{k}", "vss",
               note="Switch W is 0.25 um per unit. Sitting on the sink drain (0.37 V), it keeps "
                    "1.25 V of VGS at dvdd 1.62 V, ss_cold." if first else None)
        sh.fet(x + 160, -150, f"MSWN{k}", "nfet_g5v0d10v5", sw_w, 0.5, f"casn{k}", f"trim{k}_b",
               f"drain{k}", "vss")
        sh.fet(x, 0, sink, "nfet_g5v0d10v5", unit_w, unit_l, f"drain{k}", "vg_sink", f"source{k}", "vss")
        sh.res(x, 150, res, "res_high_po_0p35", unit_r, f"source{k}", "vss")

    # calibration unit
    x = 2900
    sh.text(x - 60, -820, "cal unit, to sumn while cal is high, else parked on vdda")
    sh.fet(x, -650, "MIPC", "pfet_01v8", 0.84, 0.15, "cal_b", "cal", "dvdd", "dvdd")
    sh.fet(x, -530, "MINC", "nfet_01v8", 0.42, 0.15, "cal_b", "cal", "vss", "vss")
    sh.fet(x, -300, "MCC", "nfet_g5v0d10v5", 1, 1, "sumn", "ib_dac", "casn_cal", "vss")
    sh.fet(x, -150, "MSWC", "nfet_g5v0d10v5", 0.42, 0.5, "casn_cal", "cal", "drain_cal", "vss")
    sh.fet(x + 160, -150, "MSWK", "nfet_g5v0d10v5", 0.42, 0.5, "vdda", "cal_b", "drain_cal", "vss",
           note="park switch keeps the unit drawing current, which holds the load on vg_sink constant")
    sh.fet(x, 0, "MSC", "nfet_g5v0d10v5", unit_w, unit_l, "drain_cal", "vg_sink", "source_cal", "vss")
    sh.res(x, 150, "RSC", "res_high_po_0p35", unit_r, "source_cal", "vss")

    # wire loads
    y = 420
    caps = [("vg_sink", "20f"), ("ref_drain", "10f"), ("drain6", "10f"), ("drain5", "5f"),
            ("drain4", "5f"), ("drain3", "2f"), ("drain2", "2f"), ("drain1", "2f"), ("drain0", "2f"),
            ("drain_cal", "2f"), ("casp6", "5f"), ("casn6", "5f")]
    for i, (net, value) in enumerate(caps):
        sh.cap(-400 + 300 * i, y, f"C{i + 1}", net, value)
    return sh


def bias():
    sh = Sheet()
    sh.text(-600, -1100, "lep_bias, bias distribution with vcm and vocm")
    for net in ["ibias", "cal_hv", "cal_hv_b", "ib_sf", "ibp_core", "ibn_core", "ibp_omir", "ibn_omir",
                "ib_dac", "ib_comp", "vcm", "vocm", "vdda", "vss"]:
        sh.port(net, "ipin" if net in ("ibias", "cal_hv", "cal_hv_b") else "iopin")

    # nmos reference and sinks
    sh.text(-460, -220, "nmos reference, ibias is the cascode gate")
    sh.chain(-560, -100, "RBN", "res_high_po_0p69", 9.5, "ibias", "ngate", "rbn", 3,
             note="3 x 5k, 0.15 V of cascode bias")
    sinks = [("ref", "ngate"), ("sf", "ib_sf"), ("core", "ibp_core"), ("omir", "ibp_omir"), ("pref", "pcas")]
    for i, (tag, out) in enumerate(sinks):
        x = -300 + 300 * i
        first = i == 0
        drain = out
        if tag != "ref":
            sh.fet(x, -150, f"MNH_{tag}", "nfet_g5v0d10v5", 20, 1, out, "vcas_hv", f"nhv_{tag}", "vss",
                   note="Second cascode on vcas_hv splits the drain voltage. "
                        "One cascode alone gains 3 % from impact ionization at 5.5 V, 125 C." if i == 1 else None)
            drain = f"nhv_{tag}"
        sh.fet(x, 0, f"MNC_{tag}", "nfet_g5v0d10v5", 40, 1, drain, "ibias", f"nmid_{tag}", "vss",
               note="wide cascode, low VGS" if first else None)
        sh.fet(x, 150, f"MN_{tag}", "nfet_g5v0d10v5", 40, 4, f"nmid_{tag}", "ngate", f"nsrc_{tag}", "vss",
               note="40/4 mirror, 160 um2 for matching" if first else None)
        sh.res(x, 300, f"RN_{tag}", "res_high_po_1p41", 64, f"nsrc_{tag}", "vss",
               note="15 kOhm, 0.15 V, wide poly matches to 0.2 %" if first else None)

    # pmos reference and sources
    sh.text(-460, 580, "pmos reference, fed by MN_pref")
    sh.chain(-560, 700, "RBP", "res_high_po_0p69", 9.5, "pgate", "pcas", "rbp", 4,
             note="4 x 5k, 0.2 V of cascode bias")
    sources = [("ref", "pgate"), ("core", "ibn_core"), ("omir", "ibn_omir"), ("dac", "ib_dac"), ("comp", "ib_comp")]
    for i, (tag, out) in enumerate(sources):
        x = -300 + 300 * i
        first = i == 0
        sh.res(x, 700, f"RP_{tag}", "res_high_po_1p41", 129, "vdda", f"psrc_{tag}",
               note="30 kOhm, 0.3 V" if first else None)
        sh.fet(x, 850, f"MP_{tag}", "pfet_g5v0d10v5", 20, 8, f"pmid_{tag}", "pgate", f"psrc_{tag}", "vdda",
               note="20/8 mirror" if first else None)
        sh.fet(x, 1000, f"MPC_{tag}", "pfet_g5v0d10v5", 40, 1, out, "pcas", f"pmid_{tag}", "vdda",
               note="wide cascode" if first else None)

    # vcm divider
    x = 1500
    sh.text(x - 60, -220, "vcm, on only while cal_hv is high")
    sh.fet(x, -100, "MVP", "pfet_g5v0d10v5", 20, 0.5, "vcm_top", "cal_hv_b", "vdda", "vdda",
           note="twice the W of MVN for a similar Ron")
    sh.chain(x + 20, 0, "RVT", "res_high_po_0p69", 9.5, "vcm_top", "vcm", "vcmt", 14,
             note="14 x 5k per half, 35 kOhm at vcm")
    sh.chain(x + 20, 1120, "RVB", "res_high_po_0p69", 9.5, "vcm", "vcm_bottom", "vcmb", 14)
    sh.fet(x, 2270, "MVN", "nfet_g5v0d10v5", 10, 0.5, "vcm_bottom", "cal_hv", "vss", "vss")

    # vocm and the upper cascode bias
    x = 2000
    sh.text(x - 60, -220, "vocm at 10 of 25 units, vcas_hv at 16 of 25")
    sh.chain(x, 0, "ROT", "res_high_po_0p69", 40, "vdda", "vcas_hv", "vot", 9,
             note="20k units, about 0.5 MOhm, always on")
    sh.chain(x, 720, "ROM", "res_high_po_0p69", 40, "vcas_hv", "vocm", "vom", 6)
    sh.chain(x, 1280, "ROB", "res_high_po_0p69", 40, "vocm", "vss", "vob", 10)

    # wire loads
    for i, (net, value) in enumerate([("ngate", "20f"), ("pgate", "20f"), ("pcas", "10f"),
                                      ("vcas_hv", "10f"), ("nmid_ref", "2f"), ("pmid_ref", "2f")]):
        sh.cap(-300 + 300 * i, 1300, f"C{i + 1}", net, value)
    return sh


if __name__ == "__main__":
    root = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    dac().write(root / "xschem/lep_dac.sch")
    bias().write(root / "xschem/lep_bias.sch")
