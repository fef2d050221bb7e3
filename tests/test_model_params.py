import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import model_params  # noqa: E402
from model_params import BenchError  # noqa: E402


def full_params(**changes):
    params = {name: 1.0 for name in model_params.PARAM_NAMES}
    params.update({"k": 0.93, "c_side_pf": 3.2, "temp_c": -40, "offset_mv": -1.25, "seed": 7})
    for i in model_params.BITS:
        params[f"w_up_{i}"] = 2 ** i + 0.01
        params[f"w_dn_{i}"] = 2 ** i - 0.02
    params.update(changes)
    return params


class Figures(unittest.TestCase):
    def test_known_log(self):
        text = "Doing analysis\nk_top = 0.943506\nw_up_8 = 255.996\nd_u   =  -2.5e-03\nnoise: 3 dB\n"
        found = model_params.figures_of(text)
        self.assertEqual(found["k_top"], 0.943506)
        self.assertEqual(found["w_up_8"], 255.996)
        self.assertEqual(found["d_u"], -2.5e-3)
        self.assertNotIn("noise", found)

    def test_garbled_value_fails_at_need(self):
        found = model_params.figures_of("offset_mv = nan\nc_top_pf = 3.7x\n")
        with self.assertRaises(BenchError):
            model_params.need(found, "offset_mv", "comp_offset")
        with self.assertRaises(BenchError):
            model_params.need(found, "c_top_pf", "dac_weights")

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            model_params.need({"k_top": 0.9}, "residual_frac", "dac_weights")


class ParameterFile(unittest.TestCase):
    def test_round_trip_through_the_reader(self):
        params = full_params()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model.params")
            model_params.write_params(params, path)
            back = measure.read_params(path, model_params.PARAM_NAMES)
        for name in model_params.PARAM_NAMES:
            self.assertTrue(math.isclose(back[name], params[name], rel_tol=1e-12), name)
        self.assertAlmostEqual(back["w_up_8"], 256.01)
        self.assertAlmostEqual(back["w_dn_0"], 0.98)

    def test_missing_parameter_fails(self):
        params = full_params()
        del params["residual_frac"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model_params.write_params(params, os.path.join(folder, "model.params"))


class Static(unittest.TestCase):
    def test_noise_off_and_the_rest_kept(self):
        params = full_params(noise_uv_rms=180.0, c_side_pf=2.5, t_ap0_ns=2.3, t_ap2_ns_per_v2=0.01)
        static = model_params.static_params(params)
        self.assertEqual(static["noise_uv_rms"], 0.0)
        self.assertEqual(static["c_side_pf"], 1e30)
        for name in model_params.PARAM_NAMES:
            if name not in ("noise_uv_rms", "c_side_pf"):
                self.assertEqual(static[name], params[name], name)
        # the given set is left as it was
        self.assertEqual(params["noise_uv_rms"], 180.0)

    def test_sampling_terms_are_parameters(self):
        params = full_params()
        del params["t_ap1_ns_per_v"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model_params.write_params(params, os.path.join(folder, "model.params"))


class Inline(unittest.TestCase):
    def test_relative_include_and_root(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "sub"))
            with open(os.path.join(folder, "sub", "part.inc"), "w") as part:
                part.write("r1 a b 1k\n.end\n")
            with open(os.path.join(folder, "deck.sp"), "w") as deck:
                deck.write("title\n.include sub/part.inc\n.model m d_cosim (simulation=\"$ROOT/x.so\")\n.end\n")
            lines = model_params.inline(os.path.join(folder, "deck.sp"))
        self.assertEqual(lines[1], "r1 a b 1k\n")
        self.assertNotIn(".end\n", lines[:-1])
        self.assertIn(model_params.ROOT + "/x.so", lines[2])

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "deck.sp"), "w") as deck:
                deck.write("title\n.include nowhere.inc\n")
            with self.assertRaises(OSError):
                model_params.inline(os.path.join(folder, "deck.sp"))

    def test_self_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "deck.sp")
            with open(path, "w") as deck:
                deck.write("title\n.include deck.sp\n")
            with self.assertRaises(BenchError):
                model_params.inline(path)


if __name__ == "__main__":
    unittest.main()
