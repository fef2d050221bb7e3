import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import conversion  # noqa: E402
import dc  # noqa: E402
from synthetic import VDD, bits, edge, write_table  # noqa: E402

T_RISE, T_FALL = 0.05e-9, 250.05e-9
LAST_READY = 470e-9          # the 10th ready edge; t_conv is 470 - 0.05 ns
DONE = 490e-9
OLD_CODE = 0b0101010101      # dout before the conversion; 725 differs from it in bits 9, 8 and 7
DOUT_CHANGE = LAST_READY + 1e-9
K = 0.9                      # top-plate factor of the synthetic top plates
WINDOW = 12e-9               # a window ends this long after its ready edge


class Conversion:
    def __init__(self, vid=0.5, code=None, done=True, readies=10, late=None, old=OLD_CODE,
                 held_err=0.0, pin_err=0.0, k=K, windows=None):
        self.vid, self.done, self.readies, self.old = vid, done, readies, old
        self.code = conversion.ideal_code(vid) if code is None else code
        self.late = late or {}   # {bit: time} for bits that change later than the others
        self.held_err, self.pin_err, self.k = held_err, pin_err, k
        self.windows = readies if windows is None else windows
        # ready edges, first decision first; each moves the DAC by its decision
        self.ready_times = [LAST_READY - i * 20e-9 for i in range(readies)][::-1]

    def dac_volts(self, t):
        """lsb S after the decisions whose ready edges are before t (the tenth moves nothing)."""
        total = 0
        for j, when in enumerate(self.ready_times[:9]):
            if t >= when:
                total += (1 if (self.code >> (9 - j)) & 1 else -1) * 2 ** (8 - j)
        return conversion.LSB_V * total

    def held(self, t):
        """topn - topp: the input with its error less the DAC, times k, after the sampling edge."""
        if t < T_FALL:
            return 0.0
        return self.k * (self.vid + self.held_err - self.dac_volts(t))

    def row(self, t):
        clks = edge(t, T_RISE, T_FALL)
        ready = sum(edge(t, LAST_READY - i * 20e-9, LAST_READY - i * 20e-9 + 8e-9) for i in range(self.readies))
        done = edge(t, DONE, 1e-6) if self.done else 0.0
        shown = self.code if t > DOUT_CHANGE else self.old
        for bit, when in self.late.items():
            old = (self.old >> bit) & 1
            shown = (shown & ~(1 << bit)) | ((old if t <= when else (self.code >> bit) & 1) << bit)
        clkc = sum(edge(t, when - 3e-9, when + WINDOW) for when in self.ready_times[-self.windows:])
        return [t, VDD, self.vid, clks, ready, done, *bits(shown), self.vid + self.pin_err, self.held(t), clkc]

    def measure(self, folder, columns=None, garble=None):
        path = write_table(os.path.join(folder, "dc.dat"), columns or dc.COLUMNS, self.row, 0.7e-6, 0.5e-9, garble)
        return dc.figures(conversion.read_table(path, dc.COLUMNS))


class DcTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_answer(self):
        got = Conversion(vid=0.5).measure(self.folder)
        self.assertEqual(got["ideal_code"], 725)          # floor((0.5 + 1.2) / 2.34375 mV)
        self.assertEqual(got["code"], 725)
        self.assertEqual(got["code_err_lsb"], 0)
        self.assertAlmostEqual(got["t_conv_ns"], 469.95, delta=0.05)

    def test_negative_input_is_not_mirrored(self):
        got = Conversion(vid=-0.5).measure(self.folder)
        self.assertEqual(got["ideal_code"], 298)          # floor((-0.5 + 1.2) / 2.34375 mV)
        self.assertEqual(got["code_err_lsb"], 0)

    def test_error_either_side(self):
        for offset in (3, -3):
            got = Conversion(vid=0.1, code=conversion.ideal_code(0.1) + offset).measure(self.folder)
            self.assertEqual(got["code_err_lsb"], 3)

    def test_done_gap_known_answer(self):
        # on the 0.5 ns grid dout crosses its 50 % point at 471.25 ns and done at 490.25 ns
        got = Conversion(vid=0.5).measure(self.folder)
        self.assertAlmostEqual(got["done_gap_ns"], 19.0, delta=0.05)

    def test_done_gap_takes_the_last_bit_either_order(self):
        for bit in (9, 7):
            got = Conversion(vid=0.5, late={bit: 480.2e-9}).measure(self.folder)
            self.assertAlmostEqual(got["done_gap_ns"], 10.0, delta=0.05, msg=f"bit {bit} late")

    def test_done_gap_counts_a_falling_bit(self):
        got = Conversion(vid=0.5, late={8: 485.2e-9}).measure(self.folder)
        self.assertAlmostEqual(got["done_gap_ns"], 5.0, delta=0.05)

    def test_done_gap_of_code_0_from_rest(self):
        # dout stays 0; the tenth ready edge crosses at 470.25 ns, done at 490.25 ns
        got = Conversion(vid=-1.3, old=0).measure(self.folder)
        self.assertEqual(got["code"], 0)
        self.assertEqual(got["code_err_lsb"], 0)
        self.assertAlmostEqual(got["done_gap_ns"], 20.0, delta=0.05)

    def test_done_gap_from_the_tenth_ready_when_no_bit_changes(self):
        got = Conversion(code=OLD_CODE).measure(self.folder)
        self.assertAlmostEqual(got["done_gap_ns"], 20.0, delta=0.05)

    def test_done_gap_ignores_a_bit_that_changed_before_the_tenth_ready(self):
        got = Conversion(vid=0.5, late={9: 300.2e-9}).measure(self.folder)
        self.assertAlmostEqual(got["done_gap_ns"], 19.0, delta=0.05)

    def test_residue_known_answer(self):
        # the held charge 0.3 mV short of vid = 0.5 V: -0.06 %, whatever k is
        for k in (0.9, 0.6):
            got = Conversion(vid=0.5, held_err=-0.3e-3, pin_err=-0.25e-3, k=k).measure(self.folder)
            self.assertAlmostEqual(got["residue_err_mv"], -0.3, delta=0.002, msg=f"k {k}")
            self.assertAlmostEqual(got["gain_err_pct"], -0.06, delta=0.0005, msg=f"k {k}")
            self.assertAlmostEqual(got["pin_err_mv"], -0.25, delta=0.001)
            self.assertAlmostEqual(got["pin_err_pct"], -0.05, delta=0.0005)

    def test_residue_sign_follows_the_input(self):
        # a compressed transfer reads negative above mid-scale and positive below, gain negative in both
        high = Conversion(vid=0.7, held_err=-0.4e-3).measure(self.folder)
        low = Conversion(vid=-0.7, held_err=0.4e-3).measure(self.folder)
        self.assertAlmostEqual(high["residue_err_mv"], -0.4, delta=0.002)
        self.assertAlmostEqual(low["residue_err_mv"], 0.4, delta=0.002)
        self.assertAlmostEqual(high["gain_err_pct"], low["gain_err_pct"], delta=0.0005)
        self.assertLess(high["gain_err_pct"], 0)

    def test_residue_zero_on_an_exact_transfer(self):
        for vid in (0.5, -1.1, 0.3):
            got = Conversion(vid=vid).measure(self.folder)
            self.assertAlmostEqual(got["residue_err_mv"], 0.0, delta=0.002, msg=f"vid {vid}")

    def test_no_gain_figure_near_mid_scale(self):
        got = Conversion(vid=0.0013, held_err=-0.01e-3).measure(self.folder)
        self.assertNotIn("gain_err_pct", got)
        self.assertNotIn("pin_err_pct", got)
        self.assertAlmostEqual(got["residue_err_mv"], -0.01, delta=0.002)

    def test_missing_window_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Conversion(windows=9).measure(self.folder)

    def test_flat_top_plates_fail(self):
        # no b7 step on the top plates: the factor k would be 0
        with self.assertRaises(conversion.MeasureError):
            Conversion(k=0.0).measure(self.folder)

    def test_missing_top_plate_column_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Conversion().measure(self.folder, columns=[c for c in dc.COLUMNS if c != "vcmp"] + ["x"])

    def test_missing_decision_fails(self):
        for readies in (9, 11):
            with self.assertRaises(conversion.MeasureError, msg=f"{readies} ready edges"):
                Conversion(readies=readies).measure(self.folder)

    def test_missing_dout_column_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Conversion().measure(self.folder, columns=[c for c in dc.COLUMNS if c != "v(dout0)"] + ["x"])

    def test_conversion_that_never_ends_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Conversion(done=False).measure(self.folder)

    def test_missing_column_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Conversion().measure(self.folder, columns=[c for c in dc.COLUMNS if c != "v(done)"] + ["x"])

    def test_garbled_line_fails(self):
        with self.assertRaises(conversion.MeasureError):
            Conversion().measure(self.folder, garble=50)

    def test_empty_file_fails(self):
        path = os.path.join(self.folder, "dc.dat")
        open(path, "w").close()
        with self.assertRaises(conversion.MeasureError):
            conversion.read_table(path, dc.COLUMNS)


if __name__ == "__main__":
    unittest.main()
