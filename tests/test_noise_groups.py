"""Known-answer and failure tests of the noise bench's grouping script."""
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
SCRIPT = os.path.join(ROOT, "benches", "noise_groups.py")
spec = importlib.util.spec_from_file_location("noise_groups", SCRIPT)
noise_groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_groups)

MOS = "onoise.m.xdut.xcore.xm1p.msky130_fd_pr__nfet_g5v0d10v5"
RS1 = "onoise_r.xdut.xcore.xrs1.x0.rbody"
RS2 = "onoise_r.xdut.xcore.xrs2.x0.rhead"
RF = "onoise_r.xdut.xcore.xrf7.x0.rbody"


NFET = "sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40"
PFET = "sky130_fd_pr__pfet_g5v0d10v5 L=4 W=40"
RES = "sky130_fd_pr__res_high_po_2p85 L=40"
CELLS = f""".subckt lep_other a vss
XM1P a a vss vss {NFET}
.ends
.subckt lep_core sfp sfn outp outn sump sumn rfmid ibp_core ibn_core vdda vss
XM1P yp sfp xp xp {NFET}
+ nf=2
XM1N yn sfn xn xn {NFET}
XM1FP yfp outp xfp xfp {NFET}
XM1FN yfn outn xfn xfn {NFET}
XRS1 xp tap vss {RES}
XRS2 tap xn vss {RES}
XRF7 xfp rf7 vss {RES}
XRF8 rf7 rfmid vss {RES}
XRF9 rfmid xfn vss {RES}
XM2CP xp ibp_core c2p vdda {PFET}
XM2P c2p yp s2p vdda {PFET}
XR2P_1 vdda s2p vss {RES}
XM3CP sump ibp_core c3p vdda {PFET}
XM3P c3p yp s3p vdda {PFET}
XR3P_1 vdda s3p vss {RES}
XR3P_2 vdda s3p vss {RES}
XMIBP1 yp pb ibp1 vdda {PFET}
XRIBP1_1 vdda r1 vss {RES}
XRIBP1_2 r1 ibp1 vss {RES}
XMTCFP1 xfp ibn_core ta vss {NFET}
XMTFP1 ta nb tb vss {NFET}
XRTFP1 tb vss vss {RES}
XMPREF pb pb pref vdda {PFET}
XRPREF pref vdda vss {RES}
CWP xp vdda 2p
.ends
"""
EXPECTED = {
    "xm1p": "input_followers", "xm1n": "input_followers", "xm1fp": "other", "xm1fn": "other",
    "xrs1": "rs", "xrs2": "rs", "xrf7": "rf", "xrf8": "rf", "xrf9": "rf",
    "xm2cp": "follower_sources_shunts_tails", "xm2p": "follower_sources_shunts_tails",
    "xr2p_1": "follower_sources_shunts_tails", "xm3cp": "copies", "xm3p": "copies",
    "xr3p_1": "copies", "xr3p_2": "copies", "xmibp1": "follower_sources_shunts_tails",
    "xribp1_1": "follower_sources_shunts_tails", "xribp1_2": "follower_sources_shunts_tails",
    "xmtcfp1": "follower_sources_shunts_tails", "xmtfp1": "follower_sources_shunts_tails",
    "xrtfp1": "follower_sources_shunts_tails", "xmpref": "other", "xrpref": "other",
}
CORE = noise_groups.core_groups(noise_groups.block_devices(CELLS))

SF_CELL = f""".subckt lep_sf inp inn vcm cal_hv sfp sfn ib_sf vdda vss
XMSWP inp cal_hv gp gp {PFET}
XMSWN gn cal_hv inn gn {PFET}
XMSHP gp cal_hv vcm vss {NFET}
XMFP vss gp sfp sfp {PFET}
XMSRCP c1 ib_sf s1 vdda {PFET}
XRSP_1 s1 vdda vss {RES}
.ends
"""
SF_EXPECTED = {"xmswp": "input_switches", "xmswn": "input_switches", "xmshp": "pmos_followers",
               "xmfp": "pmos_followers", "xmsrcp": "pmos_followers", "xrsp_1": "pmos_followers"}

OMIR_CELL = f""".subckt lep_omir sump sumn outp outn rfmid vocm ibp_omir ibn_omir vdda vss
XMDCP sump ibn_omir dcp vss {NFET}
XMDP dcp sump dp2 vss {NFET}
XRDP_2 vss rdp1 vss {RES}
XRDP_1 rdp1 dp2 vss {RES}
XMDCN dcn ibn_omir sumn vss {NFET}
XMDN dn2 sumn dcn vss {NFET}
XRDN_1 dn2 vss vss {RES}
XMOCN outp ibn_omir ocn vss {NFET}
XMON ocn sumn on2 vss {NFET}
XRON_1 on2 vss vss {RES}
XMA1 al1 rfmid as1 vss {NFET}
XRDEG_1 as1 as2 vss {RES}
.ends
"""
OMIR_EXPECTED = {"xmdcp": "diode_loads", "xmdp": "diode_loads", "xrdp_2": "diode_loads",
                 "xrdp_1": "diode_loads", "xmdcn": "diode_loads", "xmdn": "diode_loads",
                 "xrdn_1": "diode_loads", "xmocn": "output_mirrors_cmfb", "xmon": "output_mirrors_cmfb",
                 "xron_1": "output_mirrors_cmfb", "xma1": "output_mirrors_cmfb",
                 "xrdeg_1": "output_mirrors_cmfb"}
NETLIST = CELLS + SF_CELL + OMIR_CELL
BLOCKS = noise_groups.block_groups(NETLIST)


def renumbered(text):
    """The cell as an extraction gives it: every instance renamed, nets kept."""
    names = iter(range(1000))
    return re.sub(r"^X\w+", lambda _: f"X{next(names)}", text, flags=re.M)


def table(entries):
    return "".join(f"{name} = {value:.6e}\n" for name, value in entries)


def consistent(gain, devices):
    """A table whose totals agree with its devices, as ngspice writes it."""
    total = math.sqrt(sum(value ** 2 for _, value in devices))
    rows = list(devices) + [("onoise_spectrum", total), ("inoise_spectrum", total / gain)]
    # sub-generators of a device are listed too and must not count twice
    rows.append((MOS + ".1overf", devices[0][1] * 0.9))
    rows.append((RS1 + "_thermal", devices[1][1]))
    return rows


class CoreGroups(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(CORE, EXPECTED)

    def test_renumbered_extraction_gives_the_same_groups(self):
        cells = renumbered(CELLS)
        groups = noise_groups.core_groups(noise_groups.block_devices(cells))
        names = [line.split()[0].lower() for line in CELLS.splitlines()
                 if line.startswith("X") and "lep_other" not in line]
        core = CELLS[CELLS.index(".subckt lep_core"):]
        renamed = renumbered(CELLS)[renumbered(CELLS).index(".subckt lep_core"):]
        pairs = zip([line.split()[0].lower() for line in core.splitlines() if line.startswith("X")],
                    [line.split()[0].lower() for line in renamed.splitlines() if line.startswith("X")])
        for old, new in pairs:
            self.assertEqual(groups[new], EXPECTED[old], old)
        self.assertTrue(names)

    def test_drain_and_source_in_either_order(self):
        def swap(line):
            fields = line.split()
            if line.startswith("X") and "fet_" in line:
                fields[1], fields[3] = fields[3], fields[1]
            return " ".join(fields)
        cells = "\n".join(swap(line) for line in CELLS.splitlines()) + "\n"
        self.assertEqual(noise_groups.core_groups(noise_groups.block_devices(cells)), EXPECTED)

    def test_follower_with_its_well_elsewhere_fails(self):
        with self.assertRaises(ValueError):
            noise_groups.core_groups(noise_groups.block_devices(CELLS.replace("sfp xp xp", "sfp xp vss")))

    def test_missing_follower_fails(self):
        with self.assertRaises(ValueError):
            noise_groups.core_groups(noise_groups.block_devices(CELLS.replace(" sfn xn xn", " gx xn xn")))

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            noise_groups.block_devices(CELLS.replace("lep_core", "lep_elsewhere"))

    def test_cell_without_end_fails(self):
        with self.assertRaises(ValueError):
            noise_groups.block_devices(CELLS[:CELLS.rindex(".ends")])


class SfAndOmirGroups(unittest.TestCase):

    def test_known_answers(self):
        self.assertEqual(BLOCKS["xsf"], SF_EXPECTED)
        self.assertEqual(BLOCKS["xomir"], OMIR_EXPECTED)

    def test_renumbered_extraction_gives_the_same_groups(self):
        for cell, expected, grouping, name in ((SF_CELL, SF_EXPECTED, noise_groups.sf_groups, "lep_sf"),
                                               (OMIR_CELL, OMIR_EXPECTED, noise_groups.omir_groups, "lep_omir")):
            groups = grouping(noise_groups.block_devices(renumbered(cell), name))
            names = [line.split()[0].lower() for line in cell.splitlines() if line.startswith("X")]
            self.assertEqual(sorted(groups.values()), sorted(expected[n] for n in names))
            self.assertEqual(groups, {f"x{k}": expected[n] for k, n in enumerate(names)})

    def test_switches_missing_fail(self):
        with self.assertRaises(ValueError):
            noise_groups.sf_groups(noise_groups.block_devices(SF_CELL.replace("cal_hv gp", "vss gp"), "lep_sf"))

    def test_diodes_missing_fail(self):
        cell = OMIR_CELL.replace("XMDP dcp sump", "XMDP dcp vss").replace("XMDN dn2 sumn", "XMDN dn2 vss")
        with self.assertRaises(ValueError):
            noise_groups.omir_groups(noise_groups.block_devices(cell, "lep_omir"))

    def test_sf_device_missing_from_netlist_fails(self):
        rows = dict(consistent(20.0, [(MOS, 200e-9), (RS1, 120e-9)]))
        rows["onoise.m.xdut.xsf.x99.msky130_fd_pr__pfet_g5v0d10v5"] = 1e-9
        with self.assertRaises(ValueError):
            noise_groups.group_noise(rows, BLOCKS)

    def test_sf_and_omir_noise_land_in_their_groups(self):
        switch = "onoise.m.xdut.xsf.xmswp.msky130_fd_pr__pfet_g5v0d10v5"
        diode_res = "onoise_r.xdut.xomir.xrdp_1.x0.rbody"
        mirror = "onoise.m.xdut.xomir.xmon.msky130_fd_pr__nfet_g5v0d10v5"
        rows = dict(consistent(10.0, [(MOS, 100e-9), (RS1, 10e-9), (switch, 30e-9),
                                      (diode_res, 20e-9), (mirror, 40e-9)]))
        groups, _, _ = noise_groups.group_noise(rows, BLOCKS)
        self.assertAlmostEqual(math.sqrt(groups["input_switches"]), 3e-9, delta=1e-13)
        self.assertAlmostEqual(math.sqrt(groups["diode_loads"]), 2e-9, delta=1e-13)
        self.assertAlmostEqual(math.sqrt(groups["output_mirrors_cmfb"]), 4e-9, delta=1e-13)


class GroupNoise(unittest.TestCase):

    def test_known_answer(self):
        gain = 20.0
        rows = consistent(gain, [(MOS, 200e-9), (RS1, 120e-9), (RS2, 160e-9), (RF, 40e-9)])
        groups, total, invalid = noise_groups.group_noise(dict(rows), BLOCKS)
        self.assertEqual(invalid, 0)
        self.assertAlmostEqual(math.sqrt(groups["input_followers"]), 10e-9, delta=1e-12)
        self.assertAlmostEqual(math.sqrt(groups["rs"]), 10e-9, delta=1e-12)
        self.assertAlmostEqual(math.sqrt(groups["rf"]), 2e-9, delta=1e-12)
        self.assertEqual(groups["dac"], 0.0)
        self.assertAlmostEqual(total, math.sqrt(200 ** 2 + 200 ** 2 + 40 ** 2) * 1e-9 / gain, delta=1e-12)

    def test_unequal_groups_in_both_orders(self):
        # the bigger group must come out bigger whichever device is listed first
        for order in (1, -1):
            devices = [(MOS, 300e-9), (RS1, 100e-9)][::order]
            rows = dict(consistent(10.0, devices if devices[0][0] == MOS else devices[::-1]))
            groups, _, _ = noise_groups.group_noise(rows, BLOCKS)
            self.assertGreater(groups["input_followers"], groups["rs"])
            self.assertAlmostEqual(math.sqrt(groups["input_followers"]) / math.sqrt(groups["rs"]), 3.0, places=6)

    def test_nan_device_is_counted_and_left_out(self):
        rows = dict(consistent(20.0, [(MOS, 200e-9), (RS1, 200e-9)]))
        rows["onoise.m.xdut.xcomp.xmi3.msky130_fd_pr__nfet_g5v0d10v5"] = float("nan")
        groups, _, invalid = noise_groups.group_noise(rows, BLOCKS)
        self.assertEqual(invalid, 1)
        self.assertEqual(groups["other"], 0.0)

    def test_missing_total_fails(self):
        rows = dict(consistent(20.0, [(MOS, 1e-7), (RS1, 1e-7)]))
        del rows["inoise_spectrum"]
        with self.assertRaises(ValueError):
            noise_groups.group_noise(rows, BLOCKS)

    def test_no_devices_fails(self):
        with self.assertRaises(ValueError):
            noise_groups.group_noise({"onoise_spectrum": 1e-6, "inoise_spectrum": 5e-8}, BLOCKS)

    def test_core_device_missing_from_netlist_fails(self):
        rows = dict(consistent(20.0, [(MOS, 200e-9), (RS1, 120e-9)]))
        rows["onoise.m.xdut.xcore.xm9.msky130_fd_pr__nfet_g5v0d10v5"] = 1e-9
        with self.assertRaises(ValueError):
            noise_groups.group_noise(rows, BLOCKS)

    def run_script(self, text, cells=NETLIST):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "noise_devices.txt"), "w") as handle:
                    handle.write(text)
            if cells is not None:
                with open(os.path.join(folder, "cells.spice"), "w") as handle:
                    handle.write(cells)
            env = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)

    def test_script_prints_groups(self):
        result = self.run_script(table(consistent(20.0, [(MOS, 200e-9), (RS1, 120e-9), (RS2, 160e-9), (RF, 40e-9)])))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("group_rs_nv = 10.000", result.stdout)
        self.assertIn("group_input_followers_nv = 10.000", result.stdout)

    def test_script_fails_without_netlist(self):
        rows = consistent(20.0, [(MOS, 200e-9), (RS1, 120e-9)])
        self.assertNotEqual(self.run_script(table(rows), cells=None).returncode, 0)

    def test_script_fails_without_table(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_script_fails_on_garbled_table(self):
        self.assertNotEqual(self.run_script("onoise_spectrum = banana\nnothing here\n").returncode, 0)

    def test_script_fails_when_devices_fall_short(self):
        rows = consistent(20.0, [(MOS, 200e-9), (RS1, 120e-9)])
        rows = [(name, value * (2.0 if name == "onoise_spectrum" else 1.0)) for name, value in rows]
        rows = [(name, value * (2.0 if name == "inoise_spectrum" else 1.0)) for name, value in rows]
        self.assertNotEqual(self.run_script(table(rows)).returncode, 0)


if __name__ == "__main__":
    unittest.main()
