import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_bench  # noqa: E402
from logic_bench import BenchPlant, Case, build_plant, false_locks, first_band, overlap_codes, segments  # noqa: E402
from model.plant import LineTable  # noqa: E402


def table(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


# 16 bands at 500 MHz: band b spans 1500 + 100 b to 1700 + 100 b ps, straight in the code
LINES = [f"500 {band} {fine} {1500 + 100 * band + 200 * fine / 63:.3f}" for band in range(16) for fine in (0, 63)]


class PlantTest(unittest.TestCase):
    def plant(self, **settings):
        return BenchPlant(LineTable.load(table(LINES)), freq_mhz=500.0, **settings)

    def test_detector_wraps_every_period(self):
        plant = self.plant()
        plant.drift_ps = 2000.0 - plant.delay_ps(0, 0)
        self.assertFalse(plant.late(0, 0))
        plant.drift_ps += 10.0
        self.assertTrue(plant.late(0, 0))
        plant.drift_ps += 2000.0
        self.assertTrue(plant.late(0, 0))
        plant.drift_ps -= 20.0
        self.assertFalse(plant.late(0, 0))

    def test_cold_line_in_mode_0(self):
        plant = self.plant()
        self.assertEqual(plant.sample(3, 63)["pattern"], 0)
        self.assertFalse(plant.sample(3, 63)["cmp_high"])
        plant.running = True
        self.assertNotEqual(plant.sample(3, 63)["pattern"], 0)

    def test_first_band_and_overlap(self):
        # band 3 reaches 2000 ps at fine 63 and is the first late band only with an offset
        plant = self.plant()
        self.assertEqual(first_band(plant), 4)
        plant.pd_offset_ps = 1.0
        self.assertEqual(first_band(plant), 3)
        # band 4 starts 1900 ps, which band 3 reaches at code 63 * 100 / 200
        self.assertEqual(overlap_codes(plant, 4), 63 - 32)
        self.assertEqual(overlap_codes(plant, 0), 0)

    def test_missing_and_garbled_tables(self):
        with self.assertRaises(OSError):
            build_plant(Case("missing", "/nonexistent/plant_nokit.txt", 500.0))
        garbled = table(["500 0 0 1500", "500 0 sixty 1600"])
        with self.assertRaises(ValueError):
            build_plant(Case("garbled", garbled, 500.0))


class TraceTest(unittest.TestCase):
    def test_segments_and_false_locks(self):
        trace = [{"cycle": k, "state": state, "lock": lock, "error": error}
                 for k, (state, lock, error) in enumerate(
                     [(1, 0, 0.0), (1, 0, 0.0), (5, 0, 0.0), (2, 1, 10.0), (2, 1, 300.0), (2, 1, -260.0)], 1)]
        self.assertEqual(segments(trace), [[1, 1, 2], [5, 3, 1], [2, 4, 3]])
        self.assertEqual(false_locks(trace, 2000.0), [5, 6])
        self.assertEqual(false_locks(trace, 4000.0), [])

    def test_budget_from_package(self):
        constants = logic_bench.package_constants()
        b = constants["TRIM_CYCLES_PER_BIT"]
        self.assertEqual(logic_bench.LOCK_BUDGET, 192 + 10 * b)


if __name__ == "__main__":
    unittest.main()
