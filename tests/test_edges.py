import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import conversion  # noqa: E402
import edges  # noqa: E402
from synthetic import VDD, bits, edge, write_table  # noqa: E402

STEP = 0.5e-9
PERIOD = 560e-9                 # clks rises at 0.05 ns, 560.05 ns and, with a stall, 910.05 ns
DONE_AFTER = 230e-9             # done rises this long after a sampling edge
OLD_CODE = 0b0101010101         # dout before the first conversion ends


class Run:
    """Two conversions (three with a stall): vid1, then vid2 from 550 ns on."""

    def __init__(self, vid1=1.5, vid2=-0.1, codes=None, stall=False, stall_code=None):
        self.vid1, self.vid2, self.stall = vid1, vid2, stall
        self.rises = [0.05e-9, PERIOD + 0.05e-9] + ([910.05e-9] if stall else [])
        self.falls = [t + 250e-9 for t in self.rises]
        ideal = [conversion.ideal_code(vid1)] + [conversion.ideal_code(vid2)] * (len(self.rises) - 1)
        self.codes = list(codes) if codes else ideal
        self.done = [True] * len(self.rises)
        if stall:
            self.done[1] = False
            self.codes[1] = self.codes[0] if stall_code is None else stall_code
        self.stop = self.falls[-1] + DONE_AFTER + 20e-9
        self.spikes = {}

    def spike(self, column, start, value, width=2e-9):
        self.spikes.setdefault(column, []).append((start, start + width, value))
        return self

    def code(self, t):
        shown = OLD_CODE
        for fall, code, done in zip(self.falls, self.codes, self.done):
            if t > fall + (DONE_AFTER - 10e-9 if done else 50e-9):
                shown = code
        return shown

    def level(self, column, t):
        for start, stop, value in self.spikes.get(column, []):
            if start <= t <= stop:
                return value
        if column == "v(vdd)":
            return VDD
        if column == "v(vrefp)":
            return 1.5
        if column == "v(vrefn)":
            return 0.3
        if column == "v(range_err)":
            return 0.0
        return 0.9

    def row(self, t, columns):
        values = []
        clks = sum(edge(t, rise, fall) for rise, fall in zip(self.rises, self.falls))
        done = 0.0
        for k, fall in enumerate(self.falls):
            end = self.rises[k + 1] if k + 1 < len(self.rises) else 1.0
            if self.done[k]:
                done += edge(t, fall + DONE_AFTER, end)
        for name in columns:
            if name == "time":
                values.append(t)
            elif name == "vsrc":
                values.append(self.vid1 if t < 550e-9 else self.vid2)
            elif name == "v(clks)":
                values.append(clks)
            elif name == "v(done)":
                values.append(done)
            elif name in conversion.DOUT:
                values.append(bits(self.code(t))[conversion.DOUT.index(name)])
            else:
                values.append(self.level(name, t))
        return values

    def measure(self, folder, columns=None, garble=None):
        names = columns or edges.columns()
        path = write_table(os.path.join(folder, "edges.dat"), names,
                           lambda t: self.row(t, names), self.stop, STEP, garble)
        return edges.figures(conversion.read_table(path, edges.columns()))


LINE = "v(xadc.bppa8)"
CHANGE = PERIOD + 5e-9          # inside the phase change after the first conversion
SAMPLING = 100e-9               # in the first sampling phase, outside any phase change


class EdgesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_codes_known_answer(self):
        got = Run(vid1=1.5, vid2=-0.1).measure(self.folder)
        self.assertEqual(got["code_first"], 1023)          # clipped full scale
        self.assertEqual(got["ideal_first"], 1023)
        self.assertEqual(got["ideal_next"], 469)           # floor((-0.1 + 1.2) / 2.34375 mV)
        self.assertEqual(got["err_first"], 0)
        self.assertEqual(got["err_next"], 0)
        self.assertEqual(got["undone"], 0)

    def test_clip_at_zero_and_error_either_side(self):
        got = Run(vid1=-1.7, vid2=0.3, codes=[3, 895]).measure(self.folder)
        self.assertEqual(got["ideal_first"], 0)
        self.assertEqual(got["err_first"], 3)
        self.assertEqual(got["ideal_next"], 640)           # floor(1.5 / 2.34375 mV)
        self.assertEqual(got["err_next"], 255)
        got = Run(vid1=0.3, vid2=0.3, codes=[637, 643]).measure(self.folder)
        self.assertEqual((got["err_first"], got["err_next"]), (3, 3))

    def test_range_flag_in_its_own_period(self):
        got = Run().spike("v(range_err)", 300e-9, VDD, width=100e-9).measure(self.folder)
        self.assertEqual((got["range_err_first"], got["range_err_next"]), (1, 0))
        got = Run().spike("v(range_err)", PERIOD + 300e-9, VDD, width=100e-9).measure(self.folder)
        self.assertEqual((got["range_err_first"], got["range_err_next"]), (0, 1))
        got = Run().spike("v(range_err)", 300e-9, 0.4 * VDD, width=100e-9).measure(self.folder)
        self.assertEqual(got["range_err_first"], 0)

    def test_quiet_levels(self):
        got = Run().measure(self.folder)
        self.assertEqual(got["line_excursion_v"], 0)
        self.assertEqual(got["top_excursion_v"], 0)
        # dummy b's rail PMOS has its gate on vdd and its drain on the line at 0.9 V
        self.assertAlmostEqual(got["stress_change_v"], 0.9, places=6)

    def test_line_kicked_past_vdd(self):
        got = Run().spike(LINE, CHANGE, 2.2).measure(self.folder)
        self.assertAlmostEqual(got["line_excursion_v"], 0.4, places=6)
        # its rail NMOS: drain 2.2 V, source vrefn 0.3 V
        self.assertAlmostEqual(got["stress_change_v"], 1.9, places=6)
        self.assertAlmostEqual(got["stress_run_v"], 1.9, places=6)
        self.assertAlmostEqual(got["stress_run_rail_v"], 1.9, places=6)
        # its input segment: drain vinp 0.9 V, source the line
        self.assertAlmostEqual(got["stress_run_switch_v"], 1.3, places=6)
        self.assertEqual(got["stress_run_pair_v"], 0)
        self.assertEqual(got["top_excursion_v"], 0)

    def test_line_kicked_below_vss(self):
        got = Run().spike(LINE, CHANGE, -0.25).measure(self.folder)
        self.assertAlmostEqual(got["line_excursion_v"], 0.25, places=6)
        # its rail PMOS: drain -0.25 V, source vrefp 1.5 V
        self.assertAlmostEqual(got["stress_change_v"], 1.75, places=6)

    def test_top_plate(self):
        got = Run().spike("v(xadc.topn)", CHANGE, 2.05).measure(self.folder)
        self.assertAlmostEqual(got["top_excursion_v"], 0.25, places=6)
        self.assertEqual(got["top_under_v"], 0)
        self.assertEqual(got["line_excursion_v"], 0)
        got = Run().spike("v(xadc.topn)", CHANGE, -0.15).measure(self.folder)
        self.assertAlmostEqual(got["top_excursion_v"], 0.15, places=6)
        self.assertAlmostEqual(got["top_under_v"], 0.15, places=6)
        got = Run().spike("v(xadc.topp)", SAMPLING, -0.4).measure(self.folder)
        self.assertEqual(got["top_excursion_v"], 0)
        self.assertAlmostEqual(got["top_run_excursion_v"], 0.4, places=6)

    def test_comparator_pair(self):
        got = Run().spike("v(xadc.xcomp.tl)", SAMPLING, -0.1).spike("v(xadc.xcomp.din)", SAMPLING, 2.0).measure(self.folder)
        self.assertAlmostEqual(got["stress_run_pair_v"], 2.1, places=6)
        self.assertAlmostEqual(got["stress_run_v"], 2.1, places=6)
        self.assertAlmostEqual(got["stress_change_v"], 0.9, places=6)

    def test_worst_in_both_orders(self):
        inside, outside = 2.0, 2.3
        for first, second in ((inside, outside), (outside, inside)):
            run = Run().spike(LINE, CHANGE, first).spike(LINE, SAMPLING, second)
            got = run.measure(self.folder)
            self.assertAlmostEqual(got["stress_change_v"], first - 0.3, places=6)
            self.assertAlmostEqual(got["stress_run_v"], max(first, second) - 0.3, places=6)
        for a, b in ((2.1, 1.95), (1.95, 2.1)):
            got = Run().spike(LINE, CHANGE, a).spike("v(xadc.bpnb0)", CHANGE + 4e-9, b).measure(self.folder)
            self.assertAlmostEqual(got["line_excursion_v"], max(a, b) - VDD, places=6)

    def test_stall_keeps_code(self):
        got = Run(vid1=0.2, vid2=-0.5, stall=True).measure(self.folder)
        self.assertEqual(got["undone"], 1)
        self.assertEqual(got["kept_code_err"], 0)
        self.assertEqual(got["code_first"], conversion.ideal_code(0.2))
        self.assertEqual(got["err_next"], 0)
        got = Run(vid1=0.2, vid2=-0.5, stall=True, stall_code=conversion.ideal_code(0.2) - 5).measure(self.folder)
        self.assertEqual(got["kept_code_err"], 5)

    def test_first_conversion_without_code(self):
        run = Run(vid1=0.0)
        run.done[0] = False
        run.codes[0] = 0
        got = run.measure(self.folder)
        self.assertEqual((got["code_first"], got["err_first"]), (-1, 1024))
        self.assertEqual(got["undone"], 1)
        self.assertEqual(got["kept_code_err"], 0)
        self.assertEqual(got["err_next"], 0)

    def test_last_conversion_without_done_fails(self):
        run = Run()
        run.done[1] = False
        with self.assertRaises(conversion.MeasureError):
            run.measure(self.folder)

    def test_single_conversion_fails(self):
        run = Run()
        run.rises, run.falls, run.done = run.rises[:1], run.falls[:1], run.done[:1]
        with self.assertRaises(conversion.MeasureError):
            run.measure(self.folder)

    def test_missing_column_fails(self):
        names = [name for name in edges.columns() if name != "v(xadc.xdac.ng_nb3)"]
        with self.assertRaises(conversion.MeasureError):
            Run().measure(self.folder, columns=names)

    def test_garbled_line_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Run().measure(self.folder, garble=300)


if __name__ == "__main__":
    unittest.main()
