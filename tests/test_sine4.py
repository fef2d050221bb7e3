import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import conversion  # noqa: E402
import sine4  # noqa: E402
from synthetic import VDD, bits, edge, write_table  # noqa: E402

FIN = 490e3
AMP = 1.2 * 10 ** (-0.5 / 20)
T_AP = 2.0e-9           # the array lags the source by this much in the synthetic run
PERIOD = 1e-6
FIRST_EDGE = 500e-9
OPEN_DELAY = 1.0e-9     # phi_top falls this long after clks falls
STEP = 0.5e-9


def vsrc(t):
    return AMP * math.sin(2 * math.pi * FIN * (t - 0.75e-6) + math.pi / 4)


class Run:
    """A synthetic sine4 run: four conversions whose codes, ready edges and currents are chosen."""

    def __init__(self, codes=None, last_ready_ns=(600, 600, 600, 600), t_ap=T_AP, sign=1, dones=4):
        self.t_ap, self.sign, self.dones = t_ap, sign, dones
        self.opens = [FIRST_EDGE + k * PERIOD + 250e-9 + OPEN_DELAY for k in range(4)]
        self.ideal = [conversion.ideal_code(vsrc(t - T_AP)) for t in self.opens]
        self.codes = list(codes) if codes is not None else list(self.ideal)
        self.last_ready = [FIRST_EDGE + k * PERIOD + ns * 1e-9 for k, ns in enumerate(last_ready_ns)]

    def row(self, t):
        k = max(0, min(3, int((t - FIRST_EDGE) // PERIOD)))
        clks = sum(edge(t, FIRST_EDGE + j * PERIOD, FIRST_EDGE + j * PERIOD + 250e-9) for j in range(5))
        phi = sum(edge(t, FIRST_EDGE + j * PERIOD + OPEN_DELAY, FIRST_EDGE + j * PERIOD + 250e-9 + OPEN_DELAY) for j in range(5))
        # ten ready pulses per conversion, the last at last_ready[k]; done rises 20 ns after it
        ready = sum(edge(t, self.last_ready[j] - i * 15e-9, self.last_ready[j] - i * 15e-9 + 5e-9)
                    for j in range(4) for i in range(10))
        done = sum(edge(t, self.last_ready[j] + 20e-9, FIRST_EDGE + (j + 1) * PERIOD) for j in range(min(4, self.dones)))
        shown = self.codes[k] if t > self.last_ready[k] + 15e-9 else (self.codes[k - 1] if k else 0)
        return [t, VDD, vsrc(t), self.sign * vsrc(t - self.t_ap), clks, phi, ready, done, *bits(shown),
                20e-6, 3e-6, 0.5e-6, -2e-6]

    def write(self, folder, columns=None, garble=None):
        return write_table(os.path.join(folder, "sine4.dat"), columns or sine4.COLUMNS, self.row, 4.52e-6, STEP, garble)


class Sine4Test(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def measure(self, run, **kw):
        return sine4.figures(sine4.read_table(run.write(self.folder, **kw), sine4.COLUMNS), 2.0)

    def test_known_answer(self):
        got = self.measure(Run())
        self.assertAlmostEqual(got["t_ap_ns"], 2.0, delta=0.02)
        self.assertLess(got["t_ap_spread_ns"], 0.02)
        self.assertEqual(got["code_err_lsb"], 0)
        self.assertAlmostEqual(got["ready_margin_ns"], 400.0, delta=0.01)
        # 20 + 3 + 0.5 + |-2| uA from the sources and 2 uA of bias
        self.assertAlmostEqual(got["current_ua"], 27.5, delta=0.01)

    def test_doubled_aperture_is_measured_as_such(self):
        got = self.measure(Run(t_ap=2 * T_AP))
        self.assertAlmostEqual(got["t_ap_ns"], 4.0, delta=0.02)
        # judged at the measured instant, the codes made for a 2 ns aperture are now wrong
        self.assertGreaterEqual(got["code_err_lsb"], 2)

    def test_code_error_and_its_worst_in_both_orders(self):
        ideal = Run().ideal
        for offsets in ([0, 3, -1, 2], [2, -1, 3, 0]):
            got = self.measure(Run(codes=[c + d for c, d in zip(ideal, offsets)]))
            self.assertEqual(got["code_err_lsb"], 3)

    def test_worst_margin_in_both_orders(self):
        for last in ((600, 700, 650, 900), (900, 650, 700, 600)):
            got = self.measure(Run(last_ready_ns=last))
            self.assertAlmostEqual(got["ready_margin_ns"], 100.0, delta=0.01)

    def test_swapped_sampled_sign_fails(self):
        # the array's differential read with the wrong sign is no aperture delay: no answer
        with self.assertRaises(sine4.MeasureError):
            self.measure(Run(sign=-1))

    def test_missing_done_fails(self):
        with self.assertRaises(sine4.MeasureError):
            self.measure(Run(dones=3))

    def test_missing_column_fails(self):
        with self.assertRaises(sine4.MeasureError):
            self.measure(Run(), columns=[name for name in sine4.COLUMNS if name != "vsamp"] + ["other"])

    def test_garbled_line_fails(self):
        with self.assertRaises(sine4.MeasureError):
            self.measure(Run(), garble=100)

    def test_missing_file_fails(self):
        with self.assertRaises(sine4.MeasureError):
            sine4.read_table(os.path.join(self.folder, "absent.dat"), sine4.COLUMNS)

    def test_missing_bias_fails(self):
        path = Run().write(self.folder)
        saved = os.environ.pop("SIGNOFF_IBIAS_UA", None)
        try:
            with self.assertRaises(sine4.MeasureError):
                sine4.main(["sine4.py", path])
        finally:
            if saved is not None:
                os.environ["SIGNOFF_IBIAS_UA"] = saved

    def test_main_reads_bias_from_the_corner(self):
        path = Run().write(self.folder)
        os.environ["SIGNOFF_IBIAS_UA"] = "2.4"
        try:
            self.assertAlmostEqual(sine4.main(["sine4.py", path])["current_ua"], 27.9, delta=0.01)
        finally:
            del os.environ["SIGNOFF_IBIAS_UA"]

    def test_ideal_code_edges(self):
        self.assertEqual(conversion.ideal_code(0.0), 512)
        self.assertEqual(conversion.ideal_code(-conversion.LSB_V * 0.5), 511)
        self.assertEqual(conversion.ideal_code(-1.3), 0)
        self.assertEqual(conversion.ideal_code(1.3), 1023)

    def test_crossing_edges_are_not_swapped(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 1, 0, 1, 0]
        self.assertEqual(conversion.crossings(time, values, 0.5, "rise"), [0.5, 2.5])
        self.assertEqual(conversion.crossings(time, values, 0.5, "fall"), [1.5, 3.5])


if __name__ == "__main__":
    unittest.main()
