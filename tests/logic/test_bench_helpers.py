import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_bench  # noqa: E402
from logic_bench import (BenchPlant, Case, LineMonitor, build_plant, dead_trims, duty_lsb,  # noqa: E402
                         expected_outcome, false_locks, first_band, overlap_codes, segments)
from model.plant import LineTable, TrimTable  # noqa: E402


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
        self.assertEqual(readings["low"], {"late": True, "pattern": 0, "cmp_high": False, "edges": False})
        self.assertEqual(readings["high"], {"late": False, "pattern": 0b1111111, "cmp_high": True, "edges": False})
        self.assertEqual(readings["frozen"], {"late": False, "pattern": 0b1110000, "cmp_high": False, "edges": False})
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
        with self.assertRaises(OSError):
            build_plant(Case("missing", table(LINES), 500.0, trims="/nonexistent/plant_trim_nokit.txt"))
        garbled = table(["500 0 0 1500", "500 0 sixty 1600"])
        with self.assertRaises(ValueError):
            build_plant(Case("garbled", garbled, 500.0))
        with self.assertRaises(ValueError):
            build_plant(Case("garbled", table(LINES), 500.0, trims=table(TRIMS[:-1] + ["500 3 63 127 70 2010"])))

    def test_part_way_death(self):
        # at lock ph5 and ph6 are high; the taps from ph5 on stop there while ph1 to ph4 run on
        plant = self.plant(dead_kind="frozen")
        plant.drift_ps = 2000.0 - plant.delay_ps(3, 63)
        locked = plant.sample(3, 63)
        self.assertEqual(locked["pattern"], 0b1110000)
        plant.stuck_from = 5
        plant.drift_ps += 1000.0
        partial = plant.sample(3, 63)
        self.assertFalse(partial["edges"])
        self.assertEqual(partial["late"], locked["late"])
        # at 1.5 periods ph2 and ph3 read high, and ph5 to ph7 keep their last levels
        self.assertEqual(partial["pattern"], 0b1110000 | plant.pattern(3, 63) & 0b0001111)
        self.assertNotEqual(plant.pattern(3, 63) & 0b0001111, 0)


# start setting: the delay falls 2 ps and ph8's duty rises 1.5% for each 1% at clk_dcc, so ph8 reads 50%
# at 51.67%; band 3 at fine 63 falls 2.5 ps and rises 1.5% a 1%, reads 50% at 48.67% and is dead below
# 42% and above 58%
TRIMS = ["500 0 0 0 34 1532 23.5", "500 0 0 32 42 1516 35.5", "500 0 0 64 50 1500 47.5", "500 0 0 96 58 1484 59.5",
         "500 0 0 127 66 1468 71.5",
         "500 3 63 0 34 dead dead", "500 3 63 32 42 1920 40", "500 3 63 64 50 1900 52", "500 3 63 96 58 1880 64",
         "500 3 63 127 66 dead dead"]


class OutcomeTest(unittest.TestCase):
    def plant(self, lines=TRIMS, **settings):
        return BenchPlant(LineTable.load(table(LINES)), freq_mhz=500.0, trims=TrimTable.load(table(lines)),
                          **settings)

    def test_start_and_lock_band_trims(self):
        # start: 51.67% is trim 70.7, so trial 64 is kept and 96 and 80 dropped, S = 72
        outcome = expected_outcome(self.plant())
        self.assertEqual(outcome.start_trim, 72)
        # band 3 at fine 63 reads 1995 ps at trim 72, early, and band 4 late
        self.assertEqual(outcome.search_band, 4)
        # 48.67% is trim 58.7, and the search ends on the largest code at or below 50%
        self.assertEqual(outcome.lock_trim, 58)
        self.assertEqual(outcome.band, 4)
        self.assertIsNone(outcome.flag)

    def test_input_duty_moves_both_searches(self):
        # a 40% input takes 10% off clk_dcc, so each search lands 40 codes higher, and a 60% input lower
        low = expected_outcome(self.plant(duty_in=0.4))
        self.assertEqual((low.start_trim, low.lock_trim), (104, 98))
        high = expected_outcome(self.plant(duty_in=0.6))
        self.assertEqual((high.start_trim, high.lock_trim), (24, 18))

    def test_comparator_offset_and_window_edge(self):
        # an offset of +1.6% reads 50% where ph8 has 48.4%, 4.3 codes lower in the lock band
        self.assertEqual(expected_outcome(self.plant(cmp_offset_pct=1.6)).lock_trim, 54)
        self.assertEqual(expected_outcome(self.plant(cmp_offset_pct=-1.6)).lock_trim, 62)
        # a lock band that reads 50% only at 62% (trim 112) ends at the window's top, S + 31
        far = [line for line in TRIMS if not line.startswith("500 3 63")]
        far += ["500 3 63 0 34 dead dead", "500 3 63 32 42 1920 30", "500 3 63 64 50 1900 38",
                "500 3 63 96 58 1880 46", "500 3 63 127 66 1860 54"]
        outcome = expected_outcome(self.plant(far))
        self.assertEqual((outcome.flag, outcome.lock_trim), ("dcc_fail", 103))

    def test_trim_lsb_is_the_larger_neighbour_step(self):
        # 0.375% a code below trim 64 and 0.5% above it, then the other way round
        steep_above = [line.replace(" 1880 64", " 1880 68") for line in TRIMS]
        steep_below = [line.replace(" 1920 40", " 1920 36") for line in TRIMS]
        self.assertAlmostEqual(duty_lsb(self.plant(steep_above), 3, 64), 0.5)
        self.assertAlmostEqual(duty_lsb(self.plant(steep_below), 3, 64), 0.5)
        self.assertAlmostEqual(duty_lsb(self.plant(), 3, 64), 0.375)

    def test_dead_trims_in_a_trace(self):
        plant = self.plant()
        trace = [{"cycle": 1, "band": 0, "fine": 0, "trim": 64}, {"cycle": 2, "band": 3, "fine": 63, "trim": 72},
                 {"cycle": 3, "band": 3, "fine": 63, "trim": 100}, {"cycle": 4, "band": 3, "fine": 63, "trim": 20}]
        self.assertEqual([out["cycle"] for out in dead_trims(plant, trace)], [3, 4])
        plant.duty_in = 0.45
        self.assertEqual([out["cycle"] for out in dead_trims(plant, trace)], [4])
        self.assertEqual(dead_trims(BenchPlant(LineTable.load(table(LINES)), freq_mhz=500.0), trace), [None])

    def test_dead_trim_at_the_start_fails(self):
        dead = [line.rsplit(" ", 2)[0] + " dead dead" if line.startswith("500 0 0") else line for line in TRIMS]
        outcome = expected_outcome(self.plant(dead))
        self.assertEqual((outcome.flag, outcome.stage), ("cal_fail", "TRIM"))


class JudgeTest(unittest.TestCase):
    def data(self, results, listed):
        return {"results": [{"name": name, "problems": problems, "figures": {}} for name, problems in results],
                "listed": listed, "cases": [name for name, _ in results], "budget": 368, "limit": 400,
                "dead_line_limit": 16}

    def test_listed_misses(self):
        lines, problems = logic_bench.judge(self.data(
            [("a", []), ("b", ["no lock"]), ("c", ["no lock"])], {"b": "a reason"}))
        self.assertEqual(problems, ["logic bench case c failed"])
        self.assertIn("failures = 2", lines)
        self.assertIn("MISS  b  ", lines)

    def test_a_listed_miss_that_passes_fails(self):
        _, problems = logic_bench.judge(self.data([("a", []), ("b", [])], {"b": "a reason"}))
        self.assertEqual(problems, ["logic bench case b passes but is listed as a miss; take it off the list"])
        _, problems = logic_bench.judge(self.data([("a", [])], {"gone": "a reason"}))
        self.assertEqual(problems, ["the list of misses names gone, which is no case of the bench"])


class MonitorTest(unittest.TestCase):
    def test_fall_and_rise(self):
        # 185 ns is 11.6 logic cycles at 500 MHz, 9.25 at 400 MHz and 12.95 at 560 MHz; 32 ns is 2, 1.6 and 2.24
        for freq, fall, rise in ((500.0, 12, 2), (400.0, 10, 2), (560.0, 13, 3)):
            monitor = LineMonitor(freq)
            readings = [monitor.update(False) for _ in range(fall + 1)]
            self.assertEqual(readings.index(False), fall, msg=f"{freq:g} MHz")
            readings = [monitor.update(True) for _ in range(rise + 1)]
            self.assertEqual(readings.index(True), rise, msg=f"{freq:g} MHz")

    def test_a_short_gap_is_not_a_dead_line(self):
        monitor = LineMonitor(500.0)
        for _ in range(5):
            for _ in range(11):
                self.assertTrue(monitor.update(False))
            self.assertTrue(monitor.update(True))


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
        self.assertEqual(logic_bench.LOCK_BUDGET, 224 + 9 * b)
        self.assertEqual(logic_bench.LOCK_LIMIT, 400)
        self.assertEqual(logic_bench.DEAD_LINE_LIMIT, 16)


if __name__ == "__main__":
    unittest.main()
