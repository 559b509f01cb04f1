import unittest

import numpy as np

from helpers import write

from model import jitter, run

TAU = np.linspace(-50e-12, 50e-12, 21)
SENS = 1e3 * np.exp(-(TAU / 20e-12) ** 2)
WHITE = 1e-24
FLAT = ([1.0, 1e12], [WHITE, WHITE])


def node(group="line", config="all", count=1, density=WHITE, points=None, sens=SENS):
    if points is None:
        points = [(0.0, [1.0, 1e12], [density, density])]
    return {"name": group, "group": group, "config": config, "count": count, "tau_s": TAU,
            "sens_s_per_c": sens, "points": points}


def white_rms(sens=SENS, density=WHITE):
    # one-sided density S over all folded bands gives S/2 times the integral of h squared
    grid = np.arange(TAU[0], TAU[-1], 1e-13)
    return np.sqrt(density / 2 * np.trapezoid(np.interp(grid, TAU, sens) ** 2, grid))


def vctrl_source(slope_ps_per_v=100.0, density=1e-12, cells=1, spread_s=0.0, mid=None):
    share = slope_ps_per_v * 1e-12 / cells
    taus = [-spread_s * k for k in range(cells)]
    mid = share if mid is None else mid * 1e-12 / cells
    return {"cells": [(tau, {"bank": share, "mid": mid}) for tau in taus],
            "freqs_hz": [1e3, 1e11], "v2_per_hz": [density, density]}


QUIET = vctrl_source(density=1e-40)
EVEN = {"gain_a": 0.5, "gain_b": 0.5, "bank_code": 56, "mid_code": 52}


class JitterTest(unittest.TestCase):
    def test_white_noise_gives_half_density_times_squared_sensitivity(self):
        got = jitter.node_rms(node(), 500e6, low_hz=1.0, high_hz=250e6, points=2000)
        self.assertAlmostEqual(got / white_rms(), 1.0, places=2)

    def test_constant_density_at_several_points_gives_the_stationary_answer(self):
        points = [(tau, [1.0, 1e12], [WHITE, WHITE]) for tau in (-30e-12, -10e-12, 0.0, 15e-12, 40e-12)]
        one = jitter.node_rms(node(), 500e6)
        self.assertAlmostEqual(jitter.node_rms(node(points=points), 500e6) / one, 1.0, places=6)

    def test_density_on_only_where_the_sensitivity_is_zero_gives_nothing(self):
        # h lives within +-20 ps; the density is zero there and full outside it
        sens = np.where(np.abs(TAU) <= 20e-12, SENS, 0.0)
        off, on = [1.0, 1e12], [1e-60, 1e-60]
        points = [(-50e-12, off, [WHITE, WHITE]), (-25e-12, off, on), (25e-12, off, on), (50e-12, off, [WHITE, WHITE])]
        quiet = jitter.node_rms(node(points=points, sens=sens), 500e6, low_hz=1.0)
        self.assertLess(quiet, 1e-9 * white_rms(sens))

    def test_density_on_where_the_sensitivity_lives_gives_the_stationary_answer(self):
        sens = np.where(np.abs(TAU) <= 20e-12, SENS, 0.0)
        off, low = [1.0, 1e12], [1e-60, 1e-60]
        points = [(-50e-12, off, low), (-25e-12, off, [WHITE, WHITE]), (25e-12, off, [WHITE, WHITE]), (50e-12, off, low)]
        got = jitter.node_rms(node(points=points, sens=sens), 500e6, low_hz=1.0, points=2000)
        self.assertAlmostEqual(got / white_rms(sens), 1.0, places=2)

    def test_count_and_density_scale(self):
        one = jitter.node_rms(node(), 500e6)
        self.assertAlmostEqual(jitter.node_rms(node(count=4), 500e6) / one, 2.0, places=6)
        self.assertAlmostEqual(jitter.node_rms(node(density=4 * WHITE), 500e6) / one, 2.0, places=6)

    def test_flicker_below_the_grid_step_takes_its_own_density(self):
        # a density falling as 1/f^3 from 1e-20 at 1 Hz, whose folded bands add nothing: the band
        # from 10 kHz holds 1e-20 (10 kHz^-2 - 250 MHz^-2)/2 times H(0)^2
        flicker = node(points=[(0.0, [1.0, 1e12], [1e-20, 1e-56])])
        area = np.trapezoid(SENS, TAU)
        expected = np.sqrt(1e-20 * area ** 2 * (1e4 ** -2 - 250e6 ** -2) / 2)
        got = jitter.node_rms(flicker, 500e6, points=3000)
        self.assertAlmostEqual(got / expected, 1.0, places=2)

    def test_flicker_is_cut_by_the_band_edge(self):
        flicker = node(points=[(0.0, [1.0, 1e3, 1e6, 1e12], [1e-18, 1e-21, 1e-24, 1e-24])])
        self.assertLess(jitter.node_rms(flicker, 500e6, low_hz=10e3), jitter.node_rms(flicker, 500e6, low_hz=1.0))

    def test_vctrl_term_is_slope_times_noise(self):
        # a flat density folded over every band up to its top frequency, through one cell
        slope_s_per_v, density = 100e-12, 1e-12
        freqs = jitter.band(500e6)
        cells = [(0.0, slope_s_per_v)]
        got = jitter.band_rms(freqs, jitter.vctrl_psd(freqs, 500e6, cells, [1e3, 1e9], [density, density]))
        # |f - m fref| <= 1 GHz holds for m = -1, 0, 1 and 2 over the whole band
        expected = slope_s_per_v * np.sqrt(density * (freqs[-1] - freqs[0]) * 4)
        self.assertAlmostEqual(got / expected, 1.0, places=6)
        twice = jitter.band_rms(freqs, jitter.vctrl_psd(freqs, 500e6, [(0.0, 2 * slope_s_per_v)], [1e3, 1e9],
                                                        [density, density]))
        self.assertAlmostEqual(twice / got, 2.0, places=6)

    def test_vctrl_cells_add_coherently(self):
        freqs = jitter.band(500e6)
        cells = [(-k * 1e-12, 10e-12) for k in range(8)]
        coherent = jitter.band_rms(freqs, jitter.vctrl_psd(freqs, 500e6, cells, [1e3, 1e7], [1e-12, 1e-14]))
        apart = jitter.band_rms(freqs, jitter.vctrl_psd(freqs, 500e6, cells, [1e3, 1e7], [1e-12, 1e-14], False))
        # eight equal parts within 8 ps of each other: sqrt(8) against 8 in amplitude
        self.assertAlmostEqual(coherent / apart, np.sqrt(8), places=2)
        whole = jitter.band_rms(freqs, jitter.vctrl_psd(freqs, 500e6, [(0.0, 80e-12)], [1e3, 1e7], [1e-12, 1e-14]))
        self.assertAlmostEqual(coherent / whole, 1.0, places=3)

    def test_worse_configuration_in_both_orders(self):
        self.assertEqual(jitter.worse_configuration(1.0, 2.0), "mid")
        self.assertEqual(jitter.worse_configuration(2.0, 1.0), "bank")

    def test_budget_takes_the_worse_configuration(self):
        weak, strong = node("pi", "bank"), dict(node("pi", "mid", density=9 * WHITE), name="pi mid")
        result, worse = jitter.budget([node("line"), weak, strong], QUIET, EVEN, 500e6)
        self.assertEqual(worse, "mid")
        self.assertAlmostEqual(result["mid"][0]["pi"] / result["bank"][0]["pi"], 3.0, places=6)
        self.assertAlmostEqual(result["mid"][0]["line"], result["bank"][0]["line"], places=20)
        strong = dict(node("pi", "mid", density=WHITE / 9), name="pi mid")
        result, worse = jitter.budget([node("line"), weak, strong], QUIET, EVEN, 500e6)
        self.assertEqual(worse, "bank")

    def test_taps_count_on_both_paths_at_mid_code(self):
        result, _ = jitter.budget([node("tap"), node("pi", "bank"), node("pi", "mid")], QUIET,
                                  dict(EVEN, gain_a=0.3, gain_b=0.7), 500e6)
        ratio = result["mid"][0]["tap"] / result["bank"][0]["tap"]
        self.assertAlmostEqual(ratio, np.sqrt(0.3 ** 2 + 0.7 ** 2), places=6)

    def test_vctrl_takes_each_configurations_slope(self):
        source = vctrl_source(slope_ps_per_v=100.0, mid=50.0)
        result, _ = jitter.budget([node("pi", "bank"), node("pi", "mid")], source, EVEN, 500e6)
        self.assertAlmostEqual(result["bank"][0]["vctrl"] / result["mid"][0]["vctrl"], 2.0, places=6)

    def test_groups_add_in_power(self):
        result, _ = jitter.budget([node("line"), node("line"), node("tap"), node("pi", "bank"), node("pi", "mid")],
                                  QUIET, EVEN, 500e6)
        groups, total = result["bank"]
        one = jitter.node_rms(node(), 500e6)
        self.assertAlmostEqual(groups["line"] / one, np.sqrt(2), places=6)
        self.assertAlmostEqual(total / one, 2.0, places=6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(ValueError):
            jitter.modulated_gain([1e6], [0.0, 1e-12], [1.0, 2.0], [(0.0, *FLAT)])
        with self.assertRaises(ValueError):
            jitter.modulated_gain([1e6], [0.0, 0.0, 1e-12], [1.0, 2.0, 3.0], [(0.0, *FLAT)])
        with self.assertRaises(ValueError):
            jitter.modulated_gain([1e6], TAU, SENS, [])
        with self.assertRaises(ValueError):
            jitter.modulated_gain([1e6], TAU, SENS, [(0.0, *FLAT), (0.0, *FLAT)])
        with self.assertRaises(ValueError):
            jitter.density([1e6], [1.0, 1e6], [1e-24, -1e-24])
        with self.assertRaises(ValueError):
            jitter.node_rms(node(), 10e3)
        with self.assertRaises(ValueError):
            jitter.budget([node("tap", "mid")], QUIET, EVEN, 500e6)


ISF = ("# node config group count tau_ps sens_ps_per_fc\n"
       "a all line 8 -10 0.5\na all line 8 0 1.0\na all line 8 10 0.5\n"
       "p mid pi 1 -10 0.2\np mid pi 1 0 0.4\np mid pi 1 10 0.2\n")
NOISE = ("# node config tau_ps level_v freq_hz density_a_per_rthz\n"
         "a all -5 0.2 1e3 2e-12\na all -5 0.2 1e6 1e-12\na all 5 1.6 1e3 4e-12\na all 5 1.6 1e6 3e-12\n"
         "p mid 0 0.9 1e3 1e-12\np mid 0 0.9 1e6 1e-12\n")


class ReaderTest(unittest.TestCase):
    def test_blocks(self):
        blocks = run.read_blocks(write("pd_offset_ps = -1.5\npd_aperture_ps = 2\ncmp_offset_pct = 0.25\ncmp_inverted = 1\n"))
        self.assertEqual(blocks["cmp_inverted"], 1.0)
        self.assertEqual(blocks["pd_sigma_ps"], 1.0)
        with self.assertRaisesRegex(ValueError, "missing cmp_offset_pct, cmp_inverted"):
            run.read_blocks(write("pd_offset_ps = 1\npd_aperture_ps = 2\n"))
        with self.assertRaisesRegex(ValueError, "expected name = number"):
            run.read_blocks(write("pd_offset_ps = one\n"))

    def test_sensitivities_and_forced_points(self):
        nodes = run.read_isf(write(ISF))
        self.assertEqual(nodes[("a", "all")]["count"], 8)
        self.assertEqual(nodes[("p", "mid")]["group"], "pi")
        # 1 ps per fC is 1e3 s per C
        self.assertAlmostEqual(nodes[("a", "all")]["sens_s_per_c"][1], 1e3)
        listed = {(n["name"], n["config"]): n for n in run.read_noise(write(NOISE), nodes)}
        points = listed[("a", "all")]["points"]
        self.assertEqual([round(p[0] * 1e12) for p in points], [-5, 5])
        self.assertAlmostEqual(points[1][2][0], 16e-24)
        self.assertEqual(listed[("a", "all")]["levels_v"], [0.2, 1.6])

    def test_missing_or_garbled_sensitivities_fail(self):
        with self.assertRaisesRegex(ValueError, "expected node config"):
            run.read_isf(write("a line 8 -10 0.5\n"))
        with self.assertRaisesRegex(ValueError, "expected node config"):
            run.read_isf(write("a some line 8 -10 0.5\n"))
        with self.assertRaisesRegex(ValueError, "expected node config"):
            run.read_isf(write("a all line 8 -10 half\n"))
        with self.assertRaisesRegex(ValueError, "no impulse"):
            run.read_isf(write("# nothing\n"))
        with self.assertRaises(OSError):
            run.read_isf("/nonexistent/isf.txt")

    def test_missing_or_garbled_noise_fails(self):
        with self.assertRaisesRegex(ValueError, r"no noise density for node p \(mid\)"):
            run.read_noise(write(NOISE.replace("p mid", "p bank")), run.read_isf(write(ISF)))
        with self.assertRaisesRegex(ValueError, "expected node config tau_ps"):
            run.read_noise(write("a all -5 0.2 1e3\n"), run.read_isf(write(ISF)))
        with self.assertRaisesRegex(ValueError, "expected node config tau_ps"):
            run.read_noise(write("a all -5 low 1e3 2e-12\n"), run.read_isf(write(ISF)))
        with self.assertRaises(OSError):
            run.read_noise("/nonexistent/noise.txt", run.read_isf(write(ISF)))

    def test_vctrl_and_interpolator(self):
        vctrl = run.read_vctrl(write("slope xline.ph8 -500 100 50\ndensity 1e3 1e-6\ndensity 1e6 1e-7\n"))
        self.assertAlmostEqual(vctrl["cells"][0][1]["mid"], 50e-12)
        self.assertAlmostEqual(vctrl["v2_per_hz"][0], 1e-12)
        with self.assertRaisesRegex(ValueError, "cell slopes and two or more"):
            run.read_vctrl(write("slope xline.ph8 -500 100 50\ndensity 1e3 1e-6\n"))
        with self.assertRaisesRegex(ValueError, "expected a slope or a density"):
            run.read_vctrl(write("slope xline.ph8 -500 100\ndensity 1e3 1e-6\ndensity 1e6 1e-7\n"))
        values = run.read_interpolator(write("bank_code = 56\nmid_code = 52\ngain_a = 0.4\ngain_b = 0.6\n"))
        self.assertEqual(values["gain_b"], 0.6)
        with self.assertRaisesRegex(ValueError, "missing gain_b"):
            run.read_interpolator(write("bank_code = 56\nmid_code = 52\ngain_a = 0.4\n"))


if __name__ == "__main__":
    unittest.main()
