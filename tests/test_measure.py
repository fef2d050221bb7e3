import bisect
import math
import os
import random
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

LSB = 2.4 / 1024
AMPLITUDE = 1.2 * 10 ** (-0.5 / 20)


def transitions(widths=None, shift=0.0, gain=1.0, bow=0.0):
    """Transition into code k (k = 1..1023) in LSB above -1.2 V; widths {code: LSB} changes codes."""
    widths = widths or {}
    edges, edge = [], shift
    for k in range(1, 1024):
        edge += gain * (widths.get(k - 1, 1.0) if k > 1 else 1.0)
        edges.append(edge + bow * 4 * (k / 1024) * (1 - k / 1024))
    return edges


def quantise(vid, edges):
    return [bisect.bisect_right(edges, (v + 1.2) / LSB) for v in vid]


def ramp_codes(**transfer):
    return quantise(measure.ramp_inputs(), transitions(**transfer))


def ideal(v):
    return min(1023, max(0, math.floor((v + 1.2) / LSB)))


class LinearityTest(unittest.TestCase):
    def test_ramp_gives_each_inner_code_its_hits(self):
        vid = measure.ramp_inputs(hits=64, over=8)
        self.assertEqual(len(vid), (1024 + 16) * 64)
        self.assertAlmostEqual(vid[1] - vid[0], LSB / 64, delta=1e-15)
        self.assertAlmostEqual(vid[0], -1.2 - 8 * LSB + LSB / 128, delta=1e-12)
        self.assertAlmostEqual(vid[-1], 1.2 + 8 * LSB - LSB / 128, delta=1e-12)
        codes = [ideal(v) for v in vid]
        self.assertEqual({codes.count(k) for k in range(1, 1023)}, {64})

    def test_ideal_quantiser(self):
        result = measure.linearity(ramp_codes())
        self.assertEqual((result.dnl_max, result.inl_max, result.missing), (0.0, 0.0, 0))
        self.assertEqual(sorted(result.dnl), list(range(1, 1023)))
        self.assertEqual(sorted(result.inl), list(range(1, 1024)))

    def test_wide_code_then_narrow(self):
        result = measure.linearity(ramp_codes(widths={300: 1.5, 301: 0.5}))
        self.assertAlmostEqual(result.dnl[300], 0.5, delta=1e-9)
        self.assertAlmostEqual(result.dnl[301], -0.5, delta=1e-9)
        self.assertAlmostEqual(result.inl[301], 0.5, delta=1e-9)
        self.assertAlmostEqual(result.inl[300], 0.0, delta=1e-9)
        self.assertAlmostEqual(result.inl[302], 0.0, delta=1e-9)
        self.assertAlmostEqual(result.dnl_max, 0.5, delta=1e-9)
        self.assertAlmostEqual(result.inl_max, 0.5, delta=1e-9)
        self.assertEqual(result.missing, 0)

    def test_narrow_code_then_wide(self):
        result = measure.linearity(ramp_codes(widths={300: 0.5, 301: 1.5}))
        self.assertAlmostEqual(result.dnl[300], -0.5, delta=1e-9)
        self.assertAlmostEqual(result.dnl[301], 0.5, delta=1e-9)
        self.assertAlmostEqual(result.inl[301], -0.5, delta=1e-9)
        self.assertAlmostEqual(result.inl_max, 0.5, delta=1e-9)

    def test_missing_code(self):
        result = measure.linearity(ramp_codes(widths={300: 2.0, 301: 0.0}))
        self.assertEqual(result.missing, 1)
        self.assertAlmostEqual(result.dnl[301], -1.0, delta=1e-9)
        self.assertAlmostEqual(result.dnl[300], 1.0, delta=1e-9)
        self.assertAlmostEqual(result.inl[301], 1.0, delta=1e-9)
        self.assertAlmostEqual(result.dnl_max, 1.0, delta=1e-9)

    def test_offset_and_gain_are_not_nonlinearity(self):
        result = measure.linearity(ramp_codes(shift=-5.0, gain=1.01))
        self.assertLess(result.dnl_max, 0.02)
        self.assertLess(result.inl_max, 0.04)

    def test_bowed_transfer_in_both_signs(self):
        for bow in (0.75, -0.75):
            edges = transitions(bow=bow)
            result = measure.linearity(quantise(measure.ramp_inputs(), edges))
            fit_lsb = (edges[-1] - edges[0]) / 1022
            for k in (2, 256, 512, 768, 1022):
                expected = (edges[k - 1] - edges[0]) / fit_lsb - (k - 1)
                self.assertAlmostEqual(result.inl[k], expected, delta=0.04)
            self.assertAlmostEqual(result.inl[512], bow, delta=0.04)
            self.assertAlmostEqual(result.inl_max, 0.75, delta=0.04)
            self.assertAlmostEqual(result.inl[1], 0.0, delta=1e-9)
            self.assertAlmostEqual(result.inl[1023], 0.0, delta=1e-9)

    def test_worst_dnl_in_both_signs_and_orders(self):
        positive = {200: 1.625, 201: 0.75, 700: 0.625}
        negative = {200: 0.375, 201: 1.25, 700: 1.375}
        for widths in (positive, negative):
            swapped = {200: widths[700], 700: widths[200], 701: widths[201]}
            for case in (widths, swapped):
                result = measure.linearity(ramp_codes(widths=case))
                self.assertAlmostEqual(result.dnl_max, 0.625, delta=1e-9, msg=str(case))

    def test_worst_inl_in_both_signs_and_orders(self):
        cases = [{200: 1.5, 300: 0.5, 600: 0.25, 700: 1.75}, {200: 0.5, 300: 1.5, 600: 1.75, 700: 0.25},
                 {100: 1.75, 200: 0.25, 600: 0.5, 700: 1.5}, {100: 0.25, 200: 1.75, 600: 1.5, 700: 0.5}]
        for widths in cases:
            result = measure.linearity(ramp_codes(widths=widths))
            self.assertAlmostEqual(result.inl_max, 0.75, delta=1e-9, msg=str(widths))
            self.assertAlmostEqual(result.dnl_max, 0.75, delta=1e-9, msg=str(widths))

    def test_too_few_hits_fail(self):
        codes = quantise(measure.ramp_inputs(hits=32), transitions())
        with self.assertRaises(ValueError):
            measure.linearity(codes)
        measure.linearity(codes, min_hits=32)

    def test_ramp_short_of_full_scale_fails(self):
        with self.assertRaises(ValueError):
            measure.linearity(ramp_codes()[16 * 64:])

    def test_conversion_without_code_fails(self):
        codes = ramp_codes()
        codes[5000] = 1024
        with self.assertRaises(ValueError):
            measure.linearity(codes)

    def test_value_that_is_no_code_fails(self):
        for bad in (-1, 1025, 3.5):
            codes = ramp_codes()
            codes[5000] = bad
            with self.assertRaises(ValueError, msg=str(bad)):
                measure.linearity(codes)


class SndrTest(unittest.TestCase):
    def test_sine_inputs_near_nyquist(self):
        vid, cycles, fin = measure.sine_inputs(n=4096, fs=1e6, amplitude_dbfs=-0.5, near=0.5)
        self.assertEqual((len(vid), cycles), (4096, 2047))
        self.assertAlmostEqual(fin, 2047 / 4096 * 1e6, delta=1e-6)
        self.assertAlmostEqual(max(vid), AMPLITUDE, delta=1e-6)
        self.assertAlmostEqual(min(vid), -AMPLITUDE, delta=1e-6)
        _, cycles, fin = measure.sine_inputs(n=1000, fs=1e6, near=0.49)
        self.assertEqual((cycles, fin), (489, 489e3))

    def test_ideal_ten_bit_quantiser(self):
        vid, cycles, _ = measure.sine_inputs()
        result = measure.sndr([ideal(v) for v in vid], cycles)
        self.assertAlmostEqual(result.sndr_db, 61.96 - 0.5, delta=0.1)
        self.assertAlmostEqual(result.enob, (result.sndr_db - 1.76) / 6.02, delta=1e-9)
        self.assertGreater(result.sfdr_db, result.sndr_db)

    def test_gaussian_noise_of_known_rms(self):
        vid, cycles, _ = measure.sine_inputs()
        draw = random.Random(20240611)
        for rms_lsb in (1.0, 2.0):
            codes = [ideal(v + draw.gauss(0, rms_lsb * LSB)) for v in vid]
            expected = 10 * math.log10((AMPLITUDE / LSB) ** 2 / 2 / (1 / 12 + rms_lsb ** 2))
            self.assertAlmostEqual(measure.sndr(codes, cycles).sndr_db, expected, delta=0.3)

    def test_third_harmonic_sets_sfdr(self):
        vid, cycles, _ = measure.sine_inputs(amplitude_dbfs=-1.0)
        peak = 1.2 * 10 ** (-1.0 / 20)
        third = peak * 10 ** (-40 / 20)
        codes = [ideal(v + third * math.sin(2 * math.pi * 3 * cycles * i / 4096)) for i, v in enumerate(vid)]
        result = measure.sndr(codes, cycles)
        self.assertAlmostEqual(result.sfdr_db, 40.0, delta=0.1)
        self.assertAlmostEqual(result.sndr_db, 40.0, delta=0.2)

    def test_tone_at_half_the_sample_rate(self):
        vid, cycles, _ = measure.sine_inputs(amplitude_dbfs=-1.0)
        peak = 1.2 * 10 ** (-1.0 / 20)
        codes = [ideal(v + peak / 100 * (-1) ** i) for i, v in enumerate(vid)]
        # a tone at fs/2 carries its whole amplitude squared as power, the fundamental half of its own
        self.assertAlmostEqual(measure.sndr(codes, cycles).sfdr_db, 40.0 - 10 * math.log10(2), delta=0.1)

    def test_cycles_not_coprime_fail(self):
        vid, _, _ = measure.sine_inputs()
        codes = [ideal(v) for v in vid]
        for cycles in (2046, 1024, 0, 2048):
            with self.assertRaises(ValueError, msg=str(cycles)):
                measure.sndr(codes, cycles)

    def test_fundamental_not_largest_fails(self):
        vid, cycles, _ = measure.sine_inputs()
        with self.assertRaises(ValueError):
            measure.sndr([ideal(v) for v in vid], cycles - 2)

    def test_conversion_without_code_fails(self):
        vid, cycles, _ = measure.sine_inputs()
        codes = [ideal(v) for v in vid]
        codes[17] = 1024
        with self.assertRaises(ValueError):
            measure.sndr(codes, cycles)

    def test_length_not_power_of_two_fails(self):
        vid, cycles, _ = measure.sine_inputs(n=1000, near=0.49)
        with self.assertRaises(ValueError):
            measure.sndr([ideal(v) for v in vid], cycles)


class SamplingTest(unittest.TestCase):
    FIN = 499.76e3

    def tracking_run(self, t_ap, dt=0.5e-9, t_end=700e-9, t_zero=395.3e-9, amplitude=AMPLITUDE):
        """A rising sine and its sampled charge, the source delayed by t_ap(vid) (s)."""
        omega = 2 * math.pi * self.FIN
        time = [i * dt for i in range(int(t_end / dt) + 1)]
        vsrc = [amplitude * math.sin(omega * (t - t_zero)) for t in time]
        vq = []
        for t in time:
            delay = t_ap(amplitude * math.sin(omega * (t - t_zero)))
            for _ in range(5):
                v = amplitude * math.sin(omega * (t - delay - t_zero))
                delay = t_ap(v)
            vq.append(amplitude * math.sin(omega * (t - delay - t_zero)))
        return time, vsrc, vq

    def test_known_delay_and_its_curve(self):
        # t_ap = 2.0 ns + 0.03 ns/V vid + 0.05 ns/V^2 vid^2 comes back from the run
        t_ap = lambda v: (2.0 + 0.03 * v + 0.05 * v * v) * 1e-9
        time, vsrc, vq = self.tracking_run(t_ap)
        points = measure.aperture_delays(time, vsrc, vq, AMPLITUDE, 100e-9)
        self.assertTrue(all(abs(v) <= 0.8 * AMPLITUDE + 0.01 for v, _ in points))
        self.assertGreater(len(points), 1000)
        (c0, c1, c2), rms = measure.fit_polynomial([(v, t * 1e9) for v, t in points])
        self.assertAlmostEqual(c0, 2.0, delta=0.002)
        self.assertAlmostEqual(c1, 0.03, delta=0.002)
        self.assertAlmostEqual(c2, 0.05, delta=0.004)
        self.assertLess(rms, 0.002)

    def test_charge_ahead_of_the_source_fails(self):
        # the sampled charge can only lag: a swapped sign finds no earlier source value
        time, vsrc, vq = self.tracking_run(lambda v: -1.5e-9)
        with self.assertRaises(ValueError):
            measure.aperture_delays(time, vsrc, vq, AMPLITUDE, 100e-9)

    def test_falling_source(self):
        time, vsrc, vq = self.tracking_run(lambda v: 3e-9)
        points = measure.aperture_delays(time, [-v for v in vsrc], [-v for v in vq], AMPLITUDE, 100e-9)
        self.assertAlmostEqual(sum(t for _, t in points) / len(points), 3e-9, delta=2e-12)

    def test_peaks_left_out(self):
        time, vsrc, vq = self.tracking_run(lambda v: 2e-9)
        wide = measure.aperture_delays(time, vsrc, vq, AMPLITUDE, 0, level=0.9)
        narrow = measure.aperture_delays(time, vsrc, vq, AMPLITUDE, 0, level=0.5)
        self.assertLess(max(abs(v) for v, _ in narrow), 0.5 * AMPLITUDE + 0.01)
        self.assertGreater(len(wide), len(narrow))

    def test_charge_that_never_meets_the_source_fails(self):
        time, vsrc, vq = self.tracking_run(lambda v: 2e-9)
        with self.assertRaises(ValueError):
            measure.aperture_delays(time, vsrc, [v + 0.5 for v in vq], AMPLITUDE, 100e-9)
        with self.assertRaises(ValueError):
            measure.aperture_delays(time, vsrc, vq[:-1], AMPLITUDE, 100e-9)
        with self.assertRaises(ValueError):
            measure.aperture_delays(time, vsrc, vq, AMPLITUDE, 800e-9)

    def test_fit_known_answer_and_too_few_points(self):
        points = [(x, 1.0 - 2.0 * x + 0.5 * x * x) for x in (-1, -0.5, 0, 0.5, 1, 1.5)]
        (c0, c1, c2), rms = measure.fit_polynomial(points)
        self.assertAlmostEqual(c0, 1.0)
        self.assertAlmostEqual(c1, -2.0)
        self.assertAlmostEqual(c2, 0.5)
        self.assertAlmostEqual(rms, 0.0)
        with self.assertRaises(ValueError):
            measure.fit_polynomial(points[:3])
        with self.assertRaises(ValueError):
            measure.fit_polynomial([(0.5, 1.0)] * 5)

    def test_sdr_of_the_tracking_term(self):
        # a second harmonic of t1 A^2 w / 2 and a third of t2 A^3 w / 4, against A
        a, fin, w = 1.0, 500e3, 2 * math.pi * 500e3
        self.assertAlmostEqual(measure.aperture_sdr_db(1e-12, 0, a, fin), 20 * math.log10(2 / (1e-12 * w)))
        self.assertAlmostEqual(measure.aperture_sdr_db(0, 1e-12, a, fin), 20 * math.log10(4 / (1e-12 * w)))
        self.assertAlmostEqual(measure.aperture_sdr_db(-1e-12, 0, a, fin), measure.aperture_sdr_db(1e-12, 0, a, fin))
        self.assertAlmostEqual(measure.aperture_sdr_db(1e-12, 0, a, fin / 2),
                               measure.aperture_sdr_db(1e-12, 0, a, fin) + 20 * math.log10(2))
        self.assertEqual(measure.aperture_sdr_db(0, 0, a, fin), math.inf)

    def test_sdr_against_a_sampled_record(self):
        # the closed form against the spectrum of vid - t_ap(vid) dvid/dt, unquantised
        n, cycles, fs = 4096, 2047, 1e6
        t1, t2 = 0.2e-9, 0.4e-9
        vid, _, fin = measure.sine_inputs(n=n, fs=fs, cycles=cycles)
        slopes = measure.sine_slopes(n, fs, cycles)
        sampled = [v - (t1 * v + t2 * v * v) * s for v, s in zip(vid, slopes)]
        power = [abs(x) ** 2 for x in measure.fft(sampled)[: n // 2]]
        sdr = 10 * math.log10(power[cycles] / sum(power[1:cycles] + power[cycles + 1:]))
        self.assertAlmostEqual(measure.aperture_sdr_db(t1, t2, AMPLITUDE, fin), sdr, delta=0.05)

    def test_combined(self):
        self.assertAlmostEqual(measure.combined_db(60, 60), 60 - 10 * math.log10(2))
        self.assertAlmostEqual(measure.combined_db(61, math.inf), 61)
        self.assertAlmostEqual(measure.combined_db(50, 70), measure.combined_db(70, 50))

    def test_sine_slopes_and_cycles(self):
        vid, cycles, fin = measure.sine_inputs(n=4096, fs=1e6, cycles=39)
        self.assertEqual(cycles, 39)
        self.assertAlmostEqual(fin, 9521.484375)
        slopes = measure.sine_slopes(4096, 1e6, 39)
        self.assertAlmostEqual(slopes[0], AMPLITUDE * 2 * math.pi * fin)
        # the slope is the derivative, not its negative: the samples rise after sample 0
        self.assertGreater(vid[1], vid[0])
        self.assertAlmostEqual((vid[1] - vid[0]) * 1e6, (slopes[0] + slopes[1]) / 2, delta=100)
        with self.assertRaises(ValueError):
            measure.sine_inputs(n=4096, cycles=40)


class FilesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, text, name="params.txt"):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def assertFailsNaming(self, call, *words):
        with self.assertRaises((ValueError, OSError)) as caught:
            call()
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_params_read(self):
        path = self.write("# block runs\n\nk_att 0.9712\noffset_mv -1.25e0\n  sigma_mv 0.19\n")
        self.assertEqual(measure.read_params(path, ["k_att", "offset_mv", "sigma_mv"]),
                         {"k_att": 0.9712, "offset_mv": -1.25, "sigma_mv": 0.19})

    def test_params_missing_file(self):
        path = os.path.join(self.folder, "absent.txt")
        self.assertFailsNaming(lambda: measure.read_params(path, ["k_att"]), path)

    def test_params_garbled_line(self):
        for line in ("k_att 0.97x", "k_att", "k_att 0.97 1", "k_att nan"):
            path = self.write(f"offset_mv 1\n{line}\n")
            self.assertFailsNaming(lambda: measure.read_params(path, ["k_att", "offset_mv"]), path, "line 2")

    def test_params_repeated_name(self):
        path = self.write("k_att 0.97\noffset_mv 1\nk_att 0.98\n")
        self.assertFailsNaming(lambda: measure.read_params(path, ["k_att", "offset_mv"]), path, "line 3", "k_att")

    def test_params_unknown_name(self):
        path = self.write("k_att 0.97\ngain 2\n")
        self.assertFailsNaming(lambda: measure.read_params(path, ["k_att"]), path, "line 2", "gain")

    def test_params_missing_name(self):
        path = self.write("k_att 0.97\n")
        self.assertFailsNaming(lambda: measure.read_params(path, ["k_att", "offset_mv"]), path, "offset_mv")

    def test_codes_read(self):
        path = self.write("0\n1023\n512\n1024\n", "codes.txt")
        self.assertEqual(measure.read_codes(path), [0, 1023, 512, 1024])

    def test_codes_garbled(self):
        for line in ("5.5", "1025", "-1", "", "12 13", "x"):
            path = self.write(f"3\n{line}\n4\n", "codes.txt")
            self.assertFailsNaming(lambda: measure.read_codes(path), path, "line 2")

    def test_codes_missing_or_empty_file(self):
        path = os.path.join(self.folder, "absent.txt")
        self.assertFailsNaming(lambda: measure.read_codes(path), path)
        path = self.write("", "codes.txt")
        self.assertFailsNaming(lambda: measure.read_codes(path), path)


if __name__ == "__main__":
    unittest.main()
