"""The committed schematics are exactly what their typing scripts give."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "xschem", "gen")


def read(path):
    with open(path) as handle:
        return handle.read()


class Schematics(unittest.TestCase):

    def test_device_lists(self):
        with tempfile.TemporaryDirectory() as folder:
            for cell in ("lep_sf", "lep_core", "lep_omir", "lep_comp"):
                out = os.path.join(folder, cell + ".sch")
                subprocess.run([sys.executable, os.path.join(GEN, "sch.py"),
                                os.path.join(GEN, cell + ".dev"), out], check=True)
                self.assertEqual(read(out), read(os.path.join(ROOT, "xschem", cell + ".sch")), cell)

    def test_dac_and_bias(self):
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "xschem"))
            subprocess.run([sys.executable, os.path.join(GEN, "dac_bias.py"), folder], check=True)
            for cell in ("lep_dac", "lep_bias"):
                self.assertEqual(read(os.path.join(folder, "xschem", cell + ".sch")),
                                 read(os.path.join(ROOT, "xschem", cell + ".sch")), cell)

    def test_level_shifter(self):
        result = subprocess.run([sys.executable, os.path.join(GEN, "ls.py")],
                                check=True, capture_output=True, text=True)
        self.assertEqual(result.stdout, read(os.path.join(ROOT, "xschem", "lep_ls.sch")))


if __name__ == "__main__":
    unittest.main()
