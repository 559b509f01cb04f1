import unittest

import numpy as np

from helpers import write

from model import jitter, run

TAU = np.linspace(-50e-12, 50e-12, 21)
SENS = 1e3 * np.exp(-(TAU / 20e-12) ** 2)
WHITE = 1e-24


def node(group="line", filtered=False, count=1, density=WHITE):
    return {"group": group, "count": count, "filtered": filtered, "tau_s": TAU, "sens_s_per_c": SENS,
            "noise_freqs_hz": [1.0, 1e12], "noise_a2_per_hz": [density, density]}


class JitterTest(unittest.TestCase):
    def test_white_noise_gives_half_density_times_squared_sensitivity(self):
        # one-sided density S over all folded bands gives S/2 times the integral of h squared
        grid = np.arange(TAU[0], TAU[-1], 1e-13)
        expected = np.sqrt(WHITE / 2 * np.trapezoid(np.interp(grid, TAU, SENS) ** 2, grid))
        got = jitter.node_rms(node(), 500e6, low_hz=1.0, high_hz=250e6, points=2000)
        self.assertAlmostEqual(got / expected, 1.0, places=2)

    def test_count_and_density_scale(self):
        one = jitter.node_rms(node(), 500e6)
        self.assertAlmostEqual(jitter.node_rms(node(count=4), 500e6) / one, 2.0, places=6)
        self.assertAlmostEqual(jitter.node_rms(node(density=4 * WHITE), 500e6) / one, 2.0, places=6)

    def test_transfer_at_dc_is_the_area(self):
        area = np.trapezoid(SENS, TAU)
        self.assertAlmostEqual(abs(jitter.transfer(TAU, SENS, [0.0])[0]) / area, 1.0, places=3)

    def test_flicker_is_cut_by_the_band_edge(self):
        flicker = dict(node(), noise_freqs_hz=[1.0, 1e3, 1e6, 1e12],
                       noise_a2_per_hz=[1e-18, 1e-21, 1e-24, 1e-24])
        wide = jitter.node_rms(flicker, 500e6, low_hz=1.0)
        narrow = jitter.node_rms(flicker, 500e6, low_hz=10e3)
        self.assertLess(narrow, wide)

    def test_highpass_acts_on_the_line_alone(self):
        flicker = {"noise_freqs_hz": [1.0, 1e6, 1e12], "noise_a2_per_hz": [1e-16, 1e-22, 1e-24]}
        line = dict(node(filtered=True), **flicker)
        buffer = dict(node(group="tap", filtered=False), **flicker)
        self.assertLess(jitter.node_rms(line, 500e6, corner_hz=1e6), jitter.node_rms(line, 500e6, corner_hz=None))
        self.assertEqual(jitter.node_rms(buffer, 500e6, corner_hz=1e6), jitter.node_rms(buffer, 500e6, corner_hz=None))

    def test_budget_adds_groups_in_power(self):
        groups, total = jitter.budget([node("line"), node("line"), node("tap")], 500e6, None)
        one = jitter.node_rms(node(), 500e6)
        self.assertAlmostEqual(groups["line"] / one, np.sqrt(2), places=6)
        self.assertAlmostEqual(total / one, np.sqrt(3), places=6)

    def test_bad_inputs_fail(self):
        with self.assertRaises(ValueError):
            jitter.transfer([0.0, 1e-12], [1.0, 2.0], [1e6])
        with self.assertRaises(ValueError):
            jitter.transfer([0.0, 0.0, 1e-12], [1.0, 2.0, 3.0], [1e6])
        with self.assertRaises(ValueError):
            jitter.density([1e6], [1.0, 1e6], [1e-24, -1e-24])
        with self.assertRaises(ValueError):
            jitter.node_rms(node(), 10e3)


class ReaderTest(unittest.TestCase):
    def test_blocks(self):
        blocks = run.read_blocks(write("pd_offset_ps = -1.5\npd_aperture_ps = 2\ncmp_offset_pct = 0.25\ncmp_inverted = 1\n"))
        self.assertEqual(blocks["cmp_inverted"], 1.0)
        self.assertEqual(blocks["pd_offset_ps"], -1.5)
        self.assertEqual(blocks["pd_sigma_ps"], 1.0)
        with self.assertRaisesRegex(ValueError, "missing cmp_offset_pct, cmp_inverted"):
            run.read_blocks(write("pd_offset_ps = 1\npd_aperture_ps = 2\n"))
        with self.assertRaisesRegex(ValueError, "expected name = number"):
            run.read_blocks(write("pd_offset_ps = one\n"))

    def test_sensitivities_and_noise(self):
        isf = write("# node group count filtered tau_ps sens_ps_per_fc\n"
                    "a line 8 1 -10 0.5\na line 8 1 0 1.0\na line 8 1 10 0.5\n")
        nodes = run.read_isf(isf)
        self.assertEqual(nodes["a"]["count"], 8)
        self.assertTrue(nodes["a"]["filtered"])
        # 1 ps per fC is 1e3 s per C
        self.assertAlmostEqual(nodes["a"]["sens_s_per_c"][1], 1e3)
        self.assertAlmostEqual(nodes["a"]["tau_s"][0], -10e-12)
        listed = run.read_noise(write("a 1e3 2e-12\na 1e6 1e-12\n"), nodes)
        self.assertAlmostEqual(listed[0]["noise_a2_per_hz"][0], 4e-24)
        with self.assertRaisesRegex(ValueError, "no noise density for node a"):
            run.read_noise(write("b 1e3 2e-12\nb 1e6 1e-12\n"), run.read_isf(isf))
        with self.assertRaisesRegex(ValueError, "expected node group"):
            run.read_isf(write("a line 8 -10 0.5\n"))
        with self.assertRaisesRegex(ValueError, "no impulse"):
            run.read_isf(write("# nothing\n"))


if __name__ == "__main__":
    unittest.main()
