"""Tests of the report readers of benches/flow.py."""
import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
spec = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "benches", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


class Figures(unittest.TestCase):
    def test_good_run(self):
        values = flow.figures(os.path.join(CASES, "good"))
        self.assertEqual(values["setup_slack_slow_ns"], 197.725)
        self.assertEqual(values["hold_slack_fast_ns"], 0.286)
        self.assertEqual(values["setup_slack_ns"], 197.725)
        self.assertEqual(values["hold_slack_ns"], 0.286)
        self.assertEqual(values["violations"], 0)

    def test_failing_run_reports_its_failures(self):
        values = flow.figures(os.path.join(CASES, "failing"))

        # the worst of each check comes from a different corner
        self.assertEqual(values["setup_slack_ns"], -1.25)
        self.assertEqual(values["hold_slack_ns"], -0.04)
        self.assertEqual(values["drc_errors"], 3)
        self.assertEqual(values["violations"], 4)

    def test_garbled_corner_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unexpected line"):
            flow.figures(os.path.join(CASES, "garbled"))

    def test_truncated_reports_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "no hold slack at the fast corner"):
            flow.figures(os.path.join(CASES, "truncated"))

    def test_truncated_metrics_fail(self):
        path = os.path.join(CASES, "truncated", "logs", flow.STAGE, "6_report.json")
        with self.assertRaisesRegex(flow.FlowError, "cannot read"):
            flow.read_json(path)

    def test_metrics_must_agree_with_corner_report(self):
        with self.assertRaisesRegex(flow.FlowError, "setup slack"):
            flow.figures(os.path.join(CASES, "disagreeing"))

    def test_missing_run_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.figures(os.path.join(CASES, "absent"))


if __name__ == "__main__":
    unittest.main()
