"""Tests of the netlist reading shared by the benches."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice_netlist  # noqa: E402

NETLIST = """* two cells
.subckt lep_a x vss
X1 x x vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends
.subckt lep_b x y vdda vss
XM1 y x vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1
+ W=2
XR1 y vdda vss sky130_fd_pr__res_high_po_0p35 L=19.2
X7 y vdda sky130_fd_pr__res_high_po_2p85 l=42.6
C1 y vss 1f
X9 y x sub_other
.ends
"""


class Subcircuit(unittest.TestCase):

    def test_devices_of_one_cell(self):
        lines, start, end = spice_netlist.subcircuit(NETLIST, "lep_b")
        found = [(fields[0], kind) for _, fields, kind in spice_netlist.devices(lines, start, end)]
        self.assertEqual(found, [("XM1", "n"), ("XR1", "r"), ("X7", "r")])
        self.assertIn("W=2", lines[start + 1])

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            spice_netlist.subcircuit(NETLIST, "lep_c")

    def test_cell_without_end_fails(self):
        with self.assertRaises(ValueError):
            spice_netlist.subcircuit(NETLIST[:NETLIST.rindex(".ends")], "lep_b")

    def test_mos_with_three_terminals_fails(self):
        lines, start, end = spice_netlist.subcircuit(
            NETLIST.replace("XM1 y x vss vss", "XM1 y x vss"), "lep_b")
        with self.assertRaises(ValueError):
            list(spice_netlist.devices(lines, start, end))


if __name__ == "__main__":
    unittest.main()
