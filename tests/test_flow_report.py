import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import report  # noqa: E402


def final_text(setup, hold, updn=None, antenna=0, dec=None, reset=None, findings=(), extra=""):
    """A 6_gavit.rpt: setup, hold, updn, dec ({corner: (setup, hold)}) and reset ({corner: (recovery,
    removal)}) by corner; findings go into the check_setup section and extra lines are appended."""
    updn = updn or {"slow": 2.6, "fast": 0.8}
    dec = dec or {corner: (setup[corner] + 0.5, 9.4) for corner in setup}
    reset = reset or {corner: (6.5, 3.4) for corner in setup}
    lines = ["# gavit_sar final report (flow/final_report.tcl): times in ns"]
    for corner in setup:
        lines.append(f"slack setup {corner} {setup[corner]:.4f}")
        lines.append(f"slack hold {corner} {hold[corner]:.4f}")
        lines.append(f"dec setup {corner} {dec[corner][0]:.4f}")
        lines.append(f"dec hold {corner} {dec[corner][1]:.4f}")
        lines.append(f"reset recovery {corner} {reset[corner][0]:.4f}")
        lines.append(f"reset removal {corner} {reset[corner][1]:.4f}")
    lines += [f"ready_to_updn {corner} {value:.4f}" for corner, value in updn.items()]
    lines.append(f"antenna_violations {antenna}")
    lines.append("check_setup begin")
    lines += [f"check_setup {finding}" for finding in findings]
    lines.append("check_setup end")
    return "\n".join(lines) + "\n" + extra


LOGS = {"1_synth.log": "[INFO] read_sdc\n", "4_1_cts.log": "[WARNING GUI-0010] a path\n"}


def route_json(drc=0):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 46, "detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": 0})


def finish_json(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
                       "finish__timing__setup__tns": 0})


class KnownAnswer(unittest.TestCase):
    def test_slow_worse_for_setup_fast_worse_for_hold(self):
        found, _ = report.figures(final_text({"slow": 0.25, "fast": 0.40}, {"slow": 0.70, "fast": 0.20}),
                               route_json(3), finish_json(0.25, 0.20), LOGS)
        self.assertAlmostEqual(found["setup_slack_ns"], 0.25)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.20)
        self.assertAlmostEqual(found["setup_slack_fast_ns"], 0.40)
        self.assertAlmostEqual(found["hold_slack_slow_ns"], 0.70)
        self.assertAlmostEqual(found["ready_to_updn_slow_ns"], 2.6)
        self.assertAlmostEqual(found["ready_to_updn_fast_ns"], 0.8)
        self.assertEqual(found["route_violations"], 3)

    def test_the_other_order(self):
        found, _ = report.figures(final_text({"slow": 0.40, "fast": 0.25}, {"slow": 0.20, "fast": 0.70}),
                               route_json(), finish_json(0.25, 0.20), LOGS)
        self.assertAlmostEqual(found["setup_slack_ns"], 0.25)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.20)

    def test_negative_slack_is_the_worst(self):
        found, _ = report.figures(final_text({"slow": -0.12, "fast": 0.30}, {"slow": 0.5, "fast": -0.03}),
                               route_json(), finish_json(-0.12, -0.03), LOGS)
        self.assertAlmostEqual(found["setup_slack_ns"], -0.12)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.03)

    def test_drc_and_antenna_add(self):
        found, _ = report.figures(final_text({"slow": 0.1, "fast": 0.2}, {"slow": 0.3, "fast": 0.4}, antenna=2),
                               route_json(5), finish_json(0.1, 0.3), LOGS)
        self.assertEqual(found["route_violations"], 7)
        self.assertEqual(found["antenna_violations"], 2)
        self.assertEqual(found["drc_violations"], 5)

    def test_dec_and_reset_by_name_both_orders(self):
        setup, hold = {"slow": 0.06, "fast": 0.32}, {"slow": 0.79, "fast": 0.25}
        for dec, reset, want in (
                ({"slow": (0.06, 9.40), "fast": (0.32, 9.78)}, {"slow": (6.52, 3.37), "fast": (6.04, 4.00)},
                 (0.06, 9.40, 6.04, 3.37)),
                ({"slow": (0.32, 9.78), "fast": (0.06, 9.40)}, {"slow": (6.04, 4.00), "fast": (6.52, 3.37)},
                 (0.06, 9.40, 6.04, 3.37))):
            found, _ = report.figures(final_text(setup, hold, dec=dec, reset=reset), route_json(),
                                   finish_json(0.06, 0.25), LOGS)
            self.assertEqual((found["dec_setup_slack_ns"], found["dec_hold_slack_ns"],
                              found["recovery_slack_ns"], found["removal_slack_ns"]), want)
            self.assertAlmostEqual(found["dec_setup_slack_slow_ns"], dec["slow"][0])
            self.assertAlmostEqual(found["removal_slack_fast_ns"], reset["fast"][1])


class Faulty(unittest.TestCase):
    GOOD = ({"slow": 0.1, "fast": 0.2}, {"slow": 0.3, "fast": 0.4})

    def fails(self, final=None, route=None, finish=None, logs=None, words=None):
        with self.assertRaises(report.ReportError) as caught:
            report.figures(final if final is not None else final_text(*self.GOOD),
                           route if route is not None else route_json(),
                           finish if finish is not None else finish_json(0.1, 0.3),
                           logs if logs is not None else LOGS)
        if words:
            self.assertIn(words, str(caught.exception))

    def test_good_input_passes(self):
        report.figures(final_text(*self.GOOD), route_json(), finish_json(0.1, 0.3), LOGS)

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

    def test_reset_line_missing(self):
        self.fails(final_text(*self.GOOD).replace("reset removal slow 3.4000\n", ""), words="removal")
        self.fails(final_text(*self.GOOD).replace("dec hold fast 9.4000\n", ""), words="dec_hold")

    def test_unparsed_line(self):
        self.fails(final_text(*self.GOOD, extra="Startpoint: dec (input port clocked by ready)\n"),
                   words="unparsed")
        self.fails(final_text(*self.GOOD).replace("dec setup slow", "dec arrival slow"), words="garbled")
        self.fails(final_text(*self.GOOD).replace("slack setup fast", "slack setup typical"),
                   words="unknown corner")

    def test_check_setup_section_missing_or_broken(self):
        self.fails(final_text(*self.GOOD).replace("check_setup begin\ncheck_setup end\n", ""),
                   words="check_setup section")
        self.fails(final_text(*self.GOOD).replace("check_setup end\n", ""), words="check_setup section")
        self.fails(final_text(*self.GOOD, extra="check_setup dec\n"), words="outside")

    def test_no_logs(self):
        self.fails(logs={}, words="no log")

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


class Untimed(unittest.TestCase):
    GOOD = ({"slow": 0.1, "fast": 0.2}, {"slow": 0.3, "fast": 0.4})

    def untimed(self, final=None, logs=None):
        return report.figures(final if final is not None else final_text(*self.GOOD), route_json(),
                              finish_json(0.1, 0.3), logs if logs is not None else LOGS)

    def test_all_timed(self):
        found, untimed = self.untimed()
        self.assertEqual((found["untimed_checks"], untimed), (0, []))
        self.assertAlmostEqual(found["setup_slack_ns"], 0.1)

    def assert_untimed(self, result, count, words):
        found, untimed = result
        self.assertEqual(found["untimed_checks"], count, untimed)
        self.assertIn(words, " / ".join(untimed))
        # the worst slacks are not given, so that their rows fail
        for kind in ("setup", "hold", "dec_setup", "dec_hold", "recovery", "removal"):
            self.assertNotIn(f"{kind}_slack_ns", found)

    def test_no_path_is_infinite_slack(self):
        # OpenSTA reads 1e30 where nothing is timed; it must not pass as a large slack
        for word in ("1e30", "-1.0000e+30", "100000000000000000000000000000.0000", "none"):
            result = self.untimed(final_text(*self.GOOD).replace("slack hold fast 0.4000", f"slack hold fast {word}"))
            self.assert_untimed(result, 1, "hold at fast")
            self.assertNotIn("hold_slack_fast_ns", result[0])
            self.assertAlmostEqual(result[0]["hold_slack_slow_ns"], 0.3)
        found, untimed = self.untimed(final_text(*self.GOOD, reset={"slow": (9.9e28, 3.4), "fast": (6.5, 3.4)}))
        self.assertEqual(untimed, [])
        self.assertAlmostEqual(found["recovery_slack_slow_ns"], 9.9e28)

    def test_dec_untimed(self):
        text = final_text(*self.GOOD).replace("dec setup slow 0.6000", "dec setup slow none")
        self.assert_untimed(self.untimed(text), 1, "dec_setup at slow")
        text = text.replace("dec hold fast 9.4000", "dec hold fast none")
        self.assert_untimed(self.untimed(text), 2, "dec_hold at fast")

    def test_reset_untimed(self):
        text = final_text(*self.GOOD).replace("reset recovery fast 6.5000", "reset recovery fast none")
        self.assert_untimed(self.untimed(text), 1, "recovery at fast")

    def test_updn_untimed(self):
        text = final_text(*self.GOOD).replace("ready_to_updn slow 2.6000", "ready_to_updn slow none")
        found, untimed = self.untimed(text)
        self.assert_untimed((found, untimed), 1, "ready_to_updn at slow")
        self.assertNotIn("ready_to_updn_slow_ns", found)

    def test_check_setup_findings(self):
        self.assert_untimed(self.untimed(final_text(*self.GOOD, findings=[
            "Warning: There is 1 input port missing set_input_delay.", "dec"])), 2, "missing set_input_delay")
        self.assert_untimed(self.untimed(final_text(*self.GOOD, findings=[
            "Warning: There are 2 unconstrained endpoints.", "up[3]", "dn[3]"])), 3, "unconstrained")

    def test_port_not_found_in_a_log(self):
        logs = dict(LOGS, **{"4_1_cts.log": "read_sdc\n[WARNING STA-0366] port 'dce' not found.\n"})
        self.assert_untimed(self.untimed(logs=logs), 1, "4_1_cts.log: [WARNING STA-0366] port 'dce' not found.")
        logs = dict(LOGS, **{"1_synth.log": "[WARNING STA-0367] pin 'x/D' not found.\n"})
        self.assert_untimed(self.untimed(logs=logs), 1, "not found")


class Command(unittest.TestCase):
    def run_report(self, work):
        return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), work],
                              capture_output=True, text=True)

    def write(self, work, final, route, finish, logs=LOGS):
        files = [("reports", "6_gavit.rpt", final), ("logs", "5_2_route.json", route),
                 ("logs", "6_report.json", finish)] + [("logs", name, text) for name, text in logs.items()]
        for folder, name, text in files:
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
        self.assertIn("dec_setup_slack_slow_ns = 0.6086", lines)
        self.assertIn("ready_to_updn_slow_ns = 2.6000", lines)

    def test_a_warning_in_a_log_is_counted(self):
        with tempfile.TemporaryDirectory() as work:
            logs = dict(LOGS, **{"1_synth.log": "[WARNING STA-0366] port 'dce' not found.\n"})
            self.write(work, final_text({"slow": 0.11, "fast": 0.36}, {"slow": 0.78, "fast": 0.24}),
                       route_json(), finish_json(0.11, 0.24), logs)
            done = self.run_report(work)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertIn("untimed_checks = 1", lines)
        self.assertFalse([line for line in lines if line.startswith("setup_slack_ns")])
        self.assertIn("dce", done.stderr)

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
