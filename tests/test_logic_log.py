"""Tests of the testbench log reader of benches/logic.py."""
import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic")
spec = importlib.util.spec_from_file_location("logic", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return os.path.join(CASES, name + ".log")


class ReadLog(unittest.TestCase):
    def test_good_log(self):
        counts, channels = logic.read_log(case("good"))
        self.assertEqual(counts, {"checks": 150, "failures": 0, "unknown_outputs": 0})
        self.assertEqual(channels, [(12.5, 180.0, 160.0), (-150.2, 200.0, 180.0), (90.0, 120.0, 170.5)])

    def test_failures_are_counted(self):
        counts, channels = logic.read_log(case("failing"))
        self.assertEqual(counts["failures"], 2)
        self.assertEqual(counts["unknown_outputs"], 1)

        # the channel with an unknown code is left out of the figures
        self.assertEqual(channels, [(250.0, 180.0, 160.0)])

    def test_garbled_channel_line_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_log(case("garbled"))

    def test_truncated_log_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "summary line"):
            logic.read_log(case("truncated"))

    def test_counts_must_agree_with_summary(self):
        with self.assertRaisesRegex(logic.BenchError, "disagree"):
            logic.read_log(case("disagreeing"))

    def test_missing_log_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_log(case("absent"))


if __name__ == "__main__":
    unittest.main()
