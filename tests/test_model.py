import math
import os
import random
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "model", "gavit_model_run")
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
LSB = 2.4 / 1024
K_B = 1.380649e-23


def ideal_params():
    """The ideal parameter file as an ordered dict of name -> text."""
    params = {}
    with open(IDEAL) as f:
        for line in f:
            words = line.split()
            if words and not words[0].startswith("#"):
                params[words[0]] = words[1]
    return params


def params_text(params):
    return "".join(f"{name} {value}\n" for name, value in params.items())


def ideal_code(vid):
    return max(0, min(1023, math.floor((vid + 1.2) / LSB)))


def reference_code(vid, p):
    """The model's equations without noise: binary search on the weighted sum, b8 first."""
    k = float(p["k"])
    v_os = float(p["offset_mv"]) * 1e-3
    r = float(p["residual_frac"])
    w_up = [float(p[f"w_up_{i}"]) for i in range(9)]
    w_dn = [float(p[f"w_dn_{i}"]) for i in range(9)]
    up, dn = [0] * 9, [0] * 9
    s_prev, code = 0.0, 0
    for j in range(10):
        s = sum(up[i] * w_up[i] - dn[i] * w_dn[i] for i in range(9))
        v_dac = LSB * (s - r * (s - s_prev))
        s_prev = s
        d = 1 if k * (vid - v_dac) - v_os > 0 else 0
        code = 2 * code + d
        if j < 9:
            up[8 - j], dn[8 - j] = d, 1 - d
    return code


class ModelRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def path(self, name):
        return os.path.join(self.tmp.name, name)

    def run_model(self, params=None, inputs=None, params_file=None, inputs_file=None,
                  speed=None, codes_file=None, slopes=None):
        """Runs the driver; returns (exit code, output, codes or None)."""
        if params_file is None:
            params_file = self.path("p.params")
            with open(params_file, "w") as f:
                f.write(params if isinstance(params, str) else params_text(params))
        if inputs_file is None:
            inputs_file = self.path("inputs.txt")
            with open(inputs_file, "w") as f:
                if slopes is None:
                    f.write("".join(f"{v!r}\n" for v in inputs))
                else:
                    f.write("".join(f"{v!r} {s!r}\n" for v, s in zip(inputs, slopes)))
        if codes_file is None:
            codes_file = self.path("codes.txt")
        args = [RUN, f"+params={params_file}", f"+inputs={inputs_file}", f"+codes={codes_file}"]
        if speed is not None:
            args.append(f"+speed={speed}")
        proc = subprocess.run(args, cwd=self.tmp.name, capture_output=True, text=True)
        codes = None
        if proc.returncode == 0 and os.path.exists(codes_file):
            with open(codes_file) as f:
                codes = [int(line) for line in f]
        return proc.returncode, proc.stdout + proc.stderr, codes

    def assert_fails(self, result, words):
        rc, out, _ = result
        self.assertNotEqual(rc, 0, out)
        self.assertIn(words, out)

    # --- known answers ---

    def test_ideal_codes(self):
        lsb = LSB
        inputs = [-2.0, -1.2 - 0.5 * lsb, -1.2 + 0.5 * lsb, -1.2 + 1.5 * lsb, -0.5 * lsb,
                  0.5 * lsb, 0.3 * lsb + 0.6, -0.3333, 1.2 - 1.5 * lsb, 1.2 - 0.5 * lsb, 1.3, 2.0]
        rc, out, codes = self.run_model(params_file=IDEAL, inputs=inputs)
        self.assertEqual(rc, 0, out)
        self.assertEqual(codes, [ideal_code(v) for v in inputs])
        self.assertEqual(codes[:4], [0, 0, 0, 1])
        self.assertEqual(codes[-4:], [1022, 1023, 1023, 1023])

    def test_slow_setting(self):
        inputs = [-0.71, 0.5 * LSB, 1.1]
        rc, out, codes = self.run_model(params_file=IDEAL, inputs=inputs, speed=0)
        self.assertEqual(rc, 0, out)
        self.assertEqual(codes, [ideal_code(v) for v in inputs])

    def test_offset_sign_and_k(self):
        # +5 LSB of offset at the comparator's pins takes 5 LSB off every code at k = 1, 10 at k = 0.5
        inputs = [-0.4001, 0.1001, 0.7001]
        for k, shift in ((1.0, 5), (0.5, 10)):
            p = ideal_params()
            p["k"] = repr(k)
            p["offset_mv"] = repr(5 * LSB * 1e3)
            rc, out, codes = self.run_model(params=p, inputs=inputs)
            self.assertEqual(rc, 0, out)
            self.assertEqual(codes, [ideal_code(v) - shift for v in inputs], f"k = {k}")

    def test_equations_weights_and_residue(self):
        # unequal up and down weights, a top-plate factor, an offset and an unsettled residue
        p = ideal_params()
        p.update({"k": "0.83", "offset_mv": "-1.7", "residual_frac": "0.03",
                  "w_up_8": "258.5", "w_dn_8": "254.0", "w_up_6": "63.2", "w_dn_3": "8.6",
                  "w_up_0": "0.7"})
        rng = random.Random(7)
        inputs = [rng.uniform(-1.25, 1.25) for _ in range(300)]
        rc, out, codes = self.run_model(params=p, inputs=inputs)
        self.assertEqual(rc, 0, out)
        want = [reference_code(v, p) for v in inputs]
        self.assertEqual(codes, want)
        # and they differ from the ideal codes, so that the parameters did act
        self.assertGreater(sum(c != ideal_code(v) for c, v in zip(codes, inputs)), 50)

    def test_tracking_term(self):
        # vid_s = vid - t_ap(vid) dvid/dt, t_ap = 2 ns + 0.5 ns/V vid + 1 ns/V^2 vid^2: a slope of
        # +-1 V/us moves the code by about 1 LSB, the sign with it, and no slope leaves it
        p = ideal_params()
        p.update({"t_ap0_ns": "2", "t_ap1_ns_per_v": "0.5", "t_ap2_ns_per_v2": "1"})
        rng = random.Random(3)
        inputs = [rng.uniform(-1.1, 1.1) for _ in range(200)]
        slopes = [rng.choice((-1, 1)) * rng.uniform(0.3e6, 3e6) for _ in inputs]
        rc, out, codes = self.run_model(params=p, inputs=inputs, slopes=slopes)
        self.assertEqual(rc, 0, out)
        t_ap = lambda v: (2 + 0.5 * v + v * v) * 1e-9
        want = [ideal_code(v - t_ap(v) * s) for v, s in zip(inputs, slopes)]
        self.assertEqual(codes, want)
        self.assertGreater(sum(c != ideal_code(v) for c, v in zip(codes, inputs)), 100)
        # the swapped sign gives other codes
        self.assertGreater(sum(c != ideal_code(v + t_ap(v) * s) for c, v, s in zip(codes, inputs, slopes)), 100)
        # a still source, or an ideal sampler, gives the ideal codes
        rc, out, codes = self.run_model(params=p, inputs=inputs, slopes=[0.0] * len(inputs))
        self.assertEqual(codes, [ideal_code(v) for v in inputs])
        rc, out, codes = self.run_model(params_file=IDEAL, inputs=inputs, slopes=slopes)
        self.assertEqual(codes, [ideal_code(v) for v in inputs])

    def test_pin_conductance_term(self):
        # vid_s = vid (1 - r_s g_pin), r_s 500 ohm at speed 1 and 5 kohm at speed 0: 400 nS takes
        # 0.2 % off the slow setting's input (2.2 mV at 1.1 V) and a tenth of that off the fast one's
        p = ideal_params()
        p["g_pin_ns"] = "400"
        rng = random.Random(5)
        inputs = [rng.uniform(-1.2, 1.2) for _ in range(150)]
        for speed, r_source in ((0, 5000.0), (1, 500.0)):
            rc, out, codes = self.run_model(params=p, inputs=inputs, speed=speed)
            self.assertEqual(rc, 0, out)
            self.assertEqual(codes, [ideal_code(v * (1 - r_source * 400e-9)) for v in inputs], f"speed {speed}")
            # a swapped sign, or the other setting's source, gives other codes
            swapped = [ideal_code(v * (1 + r_source * 400e-9)) for v in inputs]
            other = [ideal_code(v * (1 - 5500.0 * 400e-9 + r_source * 400e-9)) for v in inputs]
            self.assertGreater(sum(c != w for c, w in zip(codes, swapped)), 10 if speed else 60)
            self.assertGreater(sum(c != w for c, w in zip(codes, other)), 10 if speed else 60)
        # toward mid-scale on both sides: one code up below it, one down above it
        rc, out, codes = self.run_model(params=p, inputs=[-0.7 - 0.4 * LSB, 0.7 + 0.4 * LSB], speed=0)
        self.assertEqual(codes, [ideal_code(-0.7 - 0.4 * LSB) + 1, ideal_code(0.7 + 0.4 * LSB) - 1])

    def share_above_mid(self, p, vid, n=2000):
        rc, out, codes = self.run_model(params=p, inputs=[vid] * n)
        self.assertEqual(rc, 0, out)
        return sum(c >= 512 for c in codes) / n

    def test_comparator_noise(self):
        # sigma 1 mV at the pins: the MSB decision alone sets code >= 512 (no later decision can
        # undo it), so the share is Phi(k * vid / sigma): 0.841 at k = 1, 0.691 at k = 0.5
        phi = lambda x: 0.5 * (1 + math.erf(x / math.sqrt(2)))
        for k in (1.0, 0.5):
            p = ideal_params()
            p.update({"k": repr(k), "noise_uv_rms": "1000", "seed": "11"})
            share = self.share_above_mid(p, 1e-3)
            self.assertAlmostEqual(share, phi(k), delta=0.04, msg=f"k = {k}")

    def test_ktc_noise(self):
        # C_side = 2 k_B T / (1 mV)^2 at 27 C: the sampled input has sigma 1 mV, share Phi(1)
        p = ideal_params()
        c_pf = 2 * K_B * 300.15 / 1e-6 * 1e12
        p.update({"c_side_pf": repr(c_pf), "temp_c": "27", "seed": "5"})
        share = self.share_above_mid(p, 1e-3)
        self.assertAlmostEqual(share, 0.8413, delta=0.04)

    def test_seed_repeats(self):
        p = ideal_params()
        p.update({"noise_uv_rms": "3000", "seed": "3"})
        a = self.run_model(params=p, inputs=[0.01] * 50)[2]
        b = self.run_model(params=p, inputs=[0.01] * 50)[2]
        p["seed"] = "4"
        c = self.run_model(params=p, inputs=[0.01] * 50)[2]
        self.assertEqual(a, b)
        self.assertNotEqual(a, c)

    # --- the parameter file ---

    def test_missing_parameter_file(self):
        self.assert_fails(self.run_model(params_file=self.path("none.params"), inputs=[0.1]),
                          "cannot open the parameter file")

    def test_missing_name(self):
        p = ideal_params()
        del p["w_dn_3"]
        self.assert_fails(self.run_model(params=p, inputs=[0.1]), "no value for 'w_dn_3'")

    def test_missing_pin_conductance(self):
        p = ideal_params()
        del p["g_pin_ns"]
        self.assert_fails(self.run_model(params=p, inputs=[0.1], speed=0), "no value for 'g_pin_ns'")

    def test_unknown_name(self):
        p = ideal_params()
        p["w_up_9"] = "512"
        self.assert_fails(self.run_model(params=p, inputs=[0.1]), "unknown name 'w_up_9'")

    def test_repeated_name(self):
        text = params_text(ideal_params()) + "k 0.9\n"
        self.assert_fails(self.run_model(params=text, inputs=[0.1]), "'k' given twice")

    def test_garbled_values(self):
        for name, value in (("offset_mv", "1.2.3"), ("k", "abc"), ("noise_uv_rms", "150uV"),
                             ("residual_frac", "1e"), ("seed", "1.5"), ("temp_c", "-"),
                             ("t_ap0_ns", "2ns"), ("t_ap2_ns_per_v2", "0x1"), ("g_pin_ns", "150nS")):
            p = ideal_params()
            p[name] = value
            self.assert_fails(self.run_model(params=p, inputs=[0.1]), f"garbled value '{value}'")

    def test_line_with_three_words(self):
        p = ideal_params()
        p["k"] = "1 2"
        self.assert_fails(self.run_model(params=p, inputs=[0.1]), "expected 'name value'")

    def test_values_out_of_range(self):
        for name, value in (("k", "0"), ("c_side_pf", "-2.71"), ("noise_uv_rms", "-1")):
            p = ideal_params()
            p[name] = value
            self.assert_fails(self.run_model(params=p, inputs=[0.1]), name)

    # --- the inputs file and the plusargs ---

    def test_missing_inputs_file(self):
        self.assert_fails(self.run_model(params_file=IDEAL, inputs_file=self.path("none.txt")),
                          "cannot open the inputs file")

    def test_garbled_inputs(self):
        for text in ("0.1\nabc\n", "0.1 0.2 0.3\n", "0.1 abc\n", "0.1\n1,5\n", "# only a comment\n"):
            path = self.path("bad.txt")
            with open(path, "w") as f:
                f.write(text)
            rc, out, _ = self.run_model(params_file=IDEAL, inputs_file=path)
            self.assertNotEqual(rc, 0, f"{text!r}: {out}")

    def test_garbled_speed(self):
        self.assert_fails(self.run_model(params_file=IDEAL, inputs=[0.1], speed=2), "+speed=2")

    def test_codes_file_not_writable(self):
        self.assert_fails(self.run_model(params_file=IDEAL, inputs=[0.1],
                                         codes_file=self.path("no/such/dir/codes.txt")),
                          "cannot write the codes file")


if __name__ == "__main__":
    unittest.main()
