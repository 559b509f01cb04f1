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

    def test_dead_line_kinds(self):
        # band 2 at fine 63 (1900 ps) is live, band 3 at fine 63 (2000 ps) is past the loss point
        readings = {}
        for kind in ("low", "high", "frozen"):
            plant = self.plant(dead_kind=kind, dead_above_ps=1950.0)
            live = plant.sample(2, 63)
            readings[kind] = plant.sample(3, 63)
            self.assertEqual(live["pattern"], 0b1110000)
            self.assertFalse(live["late"])
        self.assertEqual(readings["low"], {"late": True, "pattern": 0, "cmp_high": False})
        self.assertEqual(readings["high"], {"late": False, "pattern": 0b1111111, "cmp_high": True})
        self.assertEqual(readings["frozen"], {"late": False, "pattern": 0b1110000, "cmp_high": False})
        with self.assertRaises(ValueError):
            self.plant(dead_kind="stuck")

    def test_dead_settings_of_the_table(self):
        lines = [line if not line.startswith("500 15 63") else "500 15 63 nan" for line in LINES]
        lines = [line if not line.startswith("500 14 63") else "500 14 63 dead" for line in lines]
        plant = BenchPlant(LineTable.load(table(lines)), freq_mhz=500.0, dead_kind="high")
        self.assertEqual(plant.sample(15, 63)["pattern"], 0b1111111)
        self.assertEqual(plant.sample(14, 63)["pattern"], 0b1111111)
        self.assertNotEqual(plant.sample(15, 0)["pattern"], 0b1111111)
        for garbage in ("inf", "-", "none", "0"):
            with self.assertRaises(ValueError):
                LineTable.load(table(LINES[:-1] + [f"500 15 63 {garbage}"]))

    def test_search_stops_at_a_dead_band(self):
        # bands 0 to 3 read valid and early at fine 63 and band 4 (2100 ps) is the first late band
        plant = self.plant(dead_above_ps=1950.0)
        self.assertIsNone(first_band(plant))
        plant.dead_above_ps = 2050.0
        self.assertIsNone(first_band(plant))
        plant.dead_above_ps = 2150.0
        self.assertEqual(first_band(plant), 4)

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
