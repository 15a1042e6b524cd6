"""Tests of the device search and margin reading of benches/headroom.py."""
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
SCRIPT = os.path.join(ROOT, "benches", "headroom.py")
spec = importlib.util.spec_from_file_location("headroom", SCRIPT)
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

NETLIST = """* three blocks
.subckt lep_sf inp vcm cal_hv sfp vdda vss
XMSWP inp cal_hv gp gp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40
XMFP vss gp sfp sfp sky130_fd_pr__pfet_g5v0d10v5 L=1
+ W=3200 nf=80
XRSP_1 s1 vdda vss sky130_fd_pr__res_high_po_0p35 L=19.2
.ends
.subckt lep_core sfp xp vdda vss
X0 yp sfp xp xp sky130_fd_pr__nfet_g5v0d10v5 ad=1 w=1000 l=14
X1 yp sfp xp xp sky130_fd_pr__nfet_g5v0d10v5 ad=1 w=1000 l=14
C0 xp vdda 1p
.ends
.subckt lep_omir sump vdda vss
XMDP dp1 sump dp2 vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=640
.ends
"""


class FindDevices(unittest.TestCase):

    def test_schematic_and_extracted_forms(self):
        self.assertEqual(headroom.find_devices(NETLIST, "lep_sf"),
                         [("xmswp", "p", ("inp", "cal_hv", "gp", "gp")),
                          ("xmfp", "p", ("vss", "gp", "sfp", "sfp"))])
        self.assertEqual([device[0] for device in headroom.find_devices(NETLIST, "lep_core")],
                         ["x0", "x1"])

    def test_switches_are_left_out(self):
        devices = headroom.signal_path(headroom.find_devices(NETLIST, "lep_sf"))
        self.assertEqual([device[0] for device in devices], ["xmfp"])

    def test_shorted_dummies_are_left_out(self):
        devices = [("x0", "p", ("vdda", "vdda", "vdda", "vdda")),
                   ("x1", "n", ("d1", "g1", "s1", "vss")),
                   ("x2", "n", ("vss", "nb", "vss", "vss"))]
        self.assertEqual([device[0] for device in headroom.signal_path(devices)], ["x1"])

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            headroom.find_devices(NETLIST, "lep_bias")

    def test_cell_without_end_fails(self):
        with self.assertRaises(ValueError):
            headroom.find_devices(NETLIST[:NETLIST.rindex(".ends")], "lep_omir")


BLOCKS = {"lep_sf": [("xmfp", "p", ())], "lep_omir": [("xmdp", "n", ()), ("xmop", "n", ())]}


def output(margins, outputs=(("rest", 3.0, 3.0), ("up", 3.5, 2.5), ("down", 2.5, 3.5))):
    lines = ["Note: Starting dynamic gmin stepping"]
    lines += [f"out {drive} {outp} {outn}" for drive, outp, outn in outputs]
    lines += [f"hr {drive} {block} {instance} {value}" for (drive, block, instance), value in margins.items()]
    return "\n".join(lines) + "\n"


def every(value):
    return {(drive, block, instance): value for drive in headroom.DRIVES
            for block, devices in BLOCKS.items() for instance, _, _ in devices}


class ReadMargins(unittest.TestCase):

    def test_known_answer_and_worst(self):
        margins = every(0.3)
        margins[("down", "lep_omir", "xmop")] = -0.02
        margins[("up", "lep_sf", "xmfp")] = 0.12
        read, outputs = headroom.read_margins(output(margins), BLOCKS)
        least = headroom.worst(read)
        self.assertEqual(least["lep_omir"], (-0.02, "down", "xmop"))
        self.assertEqual(least["lep_sf"], (0.12, "up", "xmfp"))
        self.assertEqual(outputs["up"], (3.5, 2.5))

    def test_worst_in_both_orders(self):
        for first, second in ((0.05, 0.2), (0.2, 0.05)):
            margins = every(0.3)
            margins[("rest", "lep_omir", "xmdp")] = first
            margins[("rest", "lep_omir", "xmop")] = second
            least = headroom.worst(headroom.read_margins(output(margins), BLOCKS)[0])
            self.assertEqual(least["lep_omir"][0], 0.05)
            self.assertEqual(least["lep_omir"][2], "xmdp" if first < second else "xmop")

    def test_missing_device_fails(self):
        margins = every(0.3)
        del margins[("up", "lep_omir", "xmdp")]
        with self.assertRaises(ValueError):
            headroom.read_margins(output(margins), BLOCKS)

    def test_nan_margin_fails(self):
        margins = every(0.3)
        margins[("rest", "lep_sf", "xmfp")] = float("nan")
        with self.assertRaises(ValueError):
            headroom.read_margins(output(margins), BLOCKS)

    def test_missing_output_fails(self):
        with self.assertRaises(ValueError):
            headroom.read_margins(output(every(0.3), outputs=(("rest", 3.0, 3.0),)), BLOCKS)

    def test_garbled_margin_fails(self):
        with self.assertRaises(ValueError):
            headroom.read_margins(output(every(0.3)).replace("hr up lep_sf xmfp 0.3", "hr up lep_sf xmfp 0.3V"), BLOCKS)


class ControlBody(unittest.TestCase):

    def test_probes_every_device_at_every_drive(self):
        body = headroom.control_body(BLOCKS)
        self.assertEqual(body.splitlines().count("op"), len(headroom.DRIVES))
        self.assertIn("@m.xdut.xomir.xmop.msky130_fd_pr__nfet_g5v0d10v5[vdsat]", body)
        self.assertIn("abs(@m.xdut.xsf.xmfp.msky130_fd_pr__pfet_g5v0d10v5[vds])", body)
        self.assertEqual(body.count("echo hr"), 3 * len(headroom.DRIVES))

    def test_drives_swing_half_a_volt_per_side(self):
        # each arm carries half the differential input and the gain is 20
        self.assertAlmostEqual(headroom.DRIVES["up"] * 2 * 20 / 2, 0.5)
        self.assertAlmostEqual(headroom.DRIVES["down"], -headroom.DRIVES["up"])


class Script(unittest.TestCase):

    def test_fails_without_environment(self):
        with tempfile.TemporaryDirectory() as folder:
            env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
            env["SIGNOFF_DIR"] = folder
            result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
