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


class Conversion:
    def __init__(self, vid=0.5, code=None, done=True, readies=10, late=None, old=OLD_CODE):
        self.vid, self.done, self.readies, self.old = vid, done, readies, old
        self.code = conversion.ideal_code(vid) if code is None else code
        self.late = late or {}   # {bit: time} for bits that change later than the others

    def row(self, t):
        clks = edge(t, T_RISE, T_FALL)
        ready = sum(edge(t, LAST_READY - i * 20e-9, LAST_READY - i * 20e-9 + 8e-9) for i in range(self.readies))
        done = edge(t, DONE, 1e-6) if self.done else 0.0
        shown = self.code if t > DOUT_CHANGE else self.old
        for bit, when in self.late.items():
            old = (self.old >> bit) & 1
            shown = (shown & ~(1 << bit)) | ((old if t <= when else (self.code >> bit) & 1) << bit)
        return [t, VDD, self.vid, clks, ready, done, *bits(shown)]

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
