import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import report  # noqa: E402


def final_text(setup, hold, updn=None, antenna=0, extra=""):
    """A 6_gavit.rpt: setup, hold and updn are {corner: ns}; extra lines are appended."""
    updn = updn or {"slow": 2.6, "fast": 0.8}
    lines = ["# gavit_sar final report (flow/final_report.tcl): times in ns"]
    for corner in setup:
        lines.append(f"slack setup {corner} {setup[corner]:.4f}")
        lines.append(f"slack hold {corner} {hold[corner]:.4f}")
    lines += [f"ready_to_updn {corner} {value:.4f}" for corner, value in updn.items()]
    lines.append(f"antenna_violations {antenna}")
    # the paths that follow in the real report; their slack lines must not be read
    lines += ["Startpoint: dec (input port clocked by ready)",
              "                                 -7.00   slack (VIOLATED)",
              "up[3]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)   15.09   14.98   -9.00 (VIOLATED)"]
    return "\n".join(lines) + "\n" + extra


def route_json(drc=0):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 46, "detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": 0})


def finish_json(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
                       "finish__timing__setup__tns": 0})


class KnownAnswer(unittest.TestCase):
    def test_slow_worse_for_setup_fast_worse_for_hold(self):
        found = report.figures(final_text({"slow": 0.25, "fast": 0.40}, {"slow": 0.70, "fast": 0.20}),
                               route_json(3), finish_json(0.25, 0.20))
        self.assertAlmostEqual(found["setup_slack_ns"], 0.25)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.20)
        self.assertAlmostEqual(found["setup_slack_fast_ns"], 0.40)
        self.assertAlmostEqual(found["hold_slack_slow_ns"], 0.70)
        self.assertAlmostEqual(found["ready_to_updn_slow_ns"], 2.6)
        self.assertEqual(found["route_violations"], 3)

    def test_the_other_order(self):
        found = report.figures(final_text({"slow": 0.40, "fast": 0.25}, {"slow": 0.20, "fast": 0.70}),
                               route_json(), finish_json(0.25, 0.20))
        self.assertAlmostEqual(found["setup_slack_ns"], 0.25)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.20)

    def test_negative_slack_is_the_worst(self):
        found = report.figures(final_text({"slow": -0.12, "fast": 0.30}, {"slow": 0.5, "fast": -0.03}),
                               route_json(), finish_json(-0.12, -0.03))
        self.assertAlmostEqual(found["setup_slack_ns"], -0.12)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.03)

    def test_drc_and_antenna_add(self):
        found = report.figures(final_text({"slow": 0.1, "fast": 0.2}, {"slow": 0.3, "fast": 0.4}, antenna=2),
                               route_json(5), finish_json(0.1, 0.3))
        self.assertEqual(found["route_violations"], 7)
        self.assertEqual(found["antenna_violations"], 2)
        self.assertEqual(found["drc_violations"], 5)


class Faulty(unittest.TestCase):
    GOOD = ({"slow": 0.1, "fast": 0.2}, {"slow": 0.3, "fast": 0.4})

    def fails(self, final=None, route=None, finish=None):
        with self.assertRaises(report.ReportError):
            report.figures(final if final is not None else final_text(*self.GOOD),
                           route if route is not None else route_json(),
                           finish if finish is not None else finish_json(0.1, 0.3))

    def test_a_corner_missing(self):
        self.fails(final_text({"slow": 0.1}, {"slow": 0.3}))

    def test_garbled_number(self):
        self.fails(final_text(*self.GOOD).replace("slack setup fast 0.2000", "slack setup fast 0.2x00"))

    def test_garbled_line(self):
        self.fails(final_text(*self.GOOD).replace("slack hold slow 0.3000", "slack hold slow"))

    def test_not_finite(self):
        self.fails(final_text(*self.GOOD).replace("slack setup slow 0.1000", "slack setup slow nan"))

    def test_twice(self):
        self.fails(final_text(*self.GOOD, extra="slack setup slow 0.5000\n"))

    def test_no_antenna_line(self):
        self.fails(final_text(*self.GOOD).replace("antenna_violations 0\n", ""))

    def test_no_updn_line(self):
        self.fails(final_text(*self.GOOD).replace("ready_to_updn fast 0.8000\n", ""))

    def test_empty_report(self):
        self.fails(final="")

    def test_route_metrics_garbled(self):
        self.fails(route='{"detailedroute__route__drc_errors": ')

    def test_route_metrics_without_the_count(self):
        self.fails(route=json.dumps({"detailedroute__route__drc_errors__iter:0": 4}))

    def test_route_count_not_a_count(self):
        self.fails(route=route_json(-1))
        self.fails(route=route_json(1.5))
        self.fails(route=json.dumps({"detailedroute__route__drc_errors": "0"}))

    def test_flow_metric_disagrees(self):
        self.fails(finish=finish_json(0.2, 0.3))
        self.fails(finish=finish_json(0.1, 0.8))

    def test_flow_metric_missing(self):
        self.fails(finish=json.dumps({"finish__timing__setup__ws": 0.1}))


class Command(unittest.TestCase):
    def run_report(self, work):
        return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), work],
                              capture_output=True, text=True)

    def write(self, work, final, route, finish):
        for folder, name, text in (("reports", "6_gavit.rpt", final), ("logs", "5_2_route.json", route),
                                   ("logs", "6_report.json", finish)):
            if text is None:
                continue
            path = os.path.join(work, folder, report.DESIGN)
            os.makedirs(path, exist_ok=True)
            with open(os.path.join(path, name), "w") as handle:
                handle.write(text)

    def test_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work, final_text({"slow": 0.1086, "fast": 0.3573}, {"slow": 0.7767, "fast": 0.2419}),
                       route_json(), finish_json(0.108562, 0.241909))
            done = self.run_report(work)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertIn("route_violations = 0", lines)
        self.assertIn("setup_slack_ns = 0.1086", lines)
        self.assertIn("hold_slack_ns = 0.2419", lines)

    def test_a_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work, final_text({"slow": 0.11, "fast": 0.36}, {"slow": 0.78, "fast": 0.24}),
                       None, finish_json(0.11, 0.24))
            done = self.run_report(work)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertIn("5_2_route.json", done.stderr)

    def test_no_flow_run_fails(self):
        with tempfile.TemporaryDirectory() as work:
            done = self.run_report(os.path.join(work, "nothing"))
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
