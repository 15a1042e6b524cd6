"""Tests of the follower-loop break that benches/stb.py adds to lep_core."""
import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("stb", os.path.join(ROOT, "benches", "stb.py"))
stb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stb)

CORE = """* two cells
.subckt lep_other a vss
R1 a vss 1k
.ends
.subckt lep_core sfp outp xp xfp ibp_core y vss
XM2CP xp ibp_core cp vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40
+ nf=2
X12 xfp ibp_core cfp vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20
X13 cfp ibp_core xfp vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20
X14 cp y s2 vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=400
XM1P y sfp xp xp sky130_fd_pr__nfet_g5v0d10v5 L=10 W=1000
X9 xfp outp yf xfp sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40
.ends
"""
TWO = {"p": "sfp", "fp": "outp"}


class AddBreaks(unittest.TestCase):

    def test_known_answer(self):
        out = stb.add_breaks(CORE, TWO)
        self.assertIn("XM2CP brk_p ibp_core cp vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2", out)
        # an extracted cascode in two pieces, one with drain and source swapped,
        # has both broken; the swapped follower is still found by its well
        self.assertIn("X12 brk_fp ibp_core cfp vdda", out)
        self.assertIn("X13 cfp ibp_core brk_fp vdda", out)
        self.assertIn("Lbrk_p brk_p xp 1e6", out)
        self.assertIn("Cbrk_fp brk_fp ret_fp 1", out)
        self.assertIn("Vret_p ret_p vss dc 0", out)
        self.assertIn("Itest_fp vss xfp dc 0 ac {ac_fp}", out)
        self.assertEqual(out.count("Lbrk_fp"), 1)
        # the shunt, the followers and the other cell stay as they were
        self.assertIn("X14 cp y s2 vdda", out)
        self.assertIn("XM1P y sfp xp xp", out)
        self.assertIn("R1 a vss 1k", out)
        core = out[out.index(".subckt lep_core"):]
        self.assertLess(core.index("Itest_fp"), core.index(".ends"))

    def test_missing_loop_fails(self):
        with self.assertRaises(ValueError):
            stb.add_breaks(CORE, {**TWO, "n": "sfn"})

    def test_cascode_on_another_node_fails(self):
        with self.assertRaises(ValueError):
            stb.add_breaks(CORE.replace("XM2CP xp", "XM2CP xq"), TWO)

    def test_follower_split_over_two_sources_fails(self):
        with self.assertRaises(ValueError):
            stb.add_breaks(CORE.replace("X9 xfp", "X98 y sfp xq xq sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\nX9 xfp"), TWO)

    def test_follower_with_its_well_elsewhere_fails(self):
        with self.assertRaises(ValueError):
            stb.add_breaks(CORE.replace("XM1P y sfp xp xp", "XM1P y sfp xp vss"), TWO)

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            stb.add_breaks(CORE.replace("lep_core", "lep_elsewhere"), TWO)


TOY = """* toy follower loop with a known return ratio
.param ac_p=1
* stand-ins: the follower raises its drain with its source, the cascode is a wire
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
G0 0 d s 0 {gm1}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
V0 s d 0
.ends
.subckt lep_core xp vss
Rx xp vss {rx}
Cx xp vss {cx}
XM1P y sfp xp xp sky130_fd_pr__nfet_g5v0d10v5
Ry y vss {ry}
Cy y vss {cy}
G2 c vss y vss {gm2}
XM2CP xp ibp_core c vss sky130_fd_pr__pfet_g5v0d10v5
.ends
.param gm1=1m ry=1Meg cy=1p gm2=1m rx=1k cx=10p
X1 xp 0 lep_core
.control
ac dec 50 100 1G
let loop = -i(v.x1.vret_p)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac t0_db find loop_db at=100
meas ac crossover when loop_db=0
meas ac phase_fc find loop_phase at=crossover
let pm_deg = 180 + phase_fc
print t0_db pm_deg
.endc
.end
"""


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is needed")
class ReturnRatio(unittest.TestCase):

    def test_matches_the_analytic_loop(self):
        # G0 raises y with x and the shunt pulls x down with y, so T = gm1 ry gm2 rx
        gm1, ry, cy, gm2, rx, cx = 1e-3, 1e6, 1e-12, 1e-3, 1e3, 10e-12
        text = stb.add_breaks(TOY, {"p": "sfp"})
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "toy.sp")
            with open(path, "w") as handle:
                handle.write(text)
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        values = dict(re.findall(r"^(t0_db|pm_deg)\s*=\s*(\S+)", result.stdout, re.M))
        self.assertEqual(set(values), {"t0_db", "pm_deg"}, result.stdout[-2000:])

        def loop(f):
            s = 2j * math.pi * f
            return gm1 * ry / (1 + s * ry * cy) * gm2 * rx / (1 + s * rx * cx)
        low, high = 1e3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
        pm = 180 + math.degrees(cmath.phase(loop(low)))
        self.assertAlmostEqual(float(values["t0_db"]), 20 * math.log10(abs(loop(100))), delta=0.05)
        self.assertAlmostEqual(float(values["pm_deg"]), pm, delta=1.0)
        # a swapped sign would read 180 degrees away
        self.assertLess(pm, 90)


if __name__ == "__main__":
    unittest.main()
