import unittest

import numpy as np

from helpers import BLOCKS, CONSTANTS, flat_duty, linear_line

from model import figures
from model.loop import LOCKED, Loop
from model.plant import DutyTable, Plant, pattern_valid


def plant(freq=500.0, **options):
    line = options.pop("line", None) or linear_line()
    return Plant(line, freq_mhz=freq, duty=options.pop("duty", None) or flat_duty(), **options)


class SequenceTest(unittest.TestCase):
    def test_lock_cycle_count(self):
        # start 16, trim 7 x 8, bands 0 to 2 at 8 each, fine 6 x 4, touch-up 3 x 8, then two
        # cycles of acquisition and four updates of lock detection
        trace = Loop(plant(), CONSTANTS).run(400, stop_after_lock=0)
        self.assertEqual(trace.lock_cycle, 16 + 56 + 24 + 24 + 24 + 2 + 4)
        self.assertEqual(trace.band[-1], 2)
        self.assertIn(trace.fine[-1], (31, 32))
        self.assertEqual(trace.state[trace.lock_cycle], LOCKED)

    def test_lock_time_scales_with_the_period(self):
        results = figures.lock_time(linear_line(), flat_duty(), BLOCKS, CONSTANTS, freqs=(400.0, 500.0), duty_ins=(0.5,))
        # three cycles of reset release come before START
        self.assertAlmostEqual(results[0]["lock_time_us"], 153 * 8 / 400)
        self.assertAlmostEqual(results[1]["lock_time_us"], 153 * 8 / 500)

    def test_band_search_goes_up_to_the_first_late_band(self):
        for band in (0, 7, 15):
            trace = Loop(plant(line=linear_line(lock_band=band)), CONSTANTS).run(600, stop_after_lock=0)
            self.assertEqual(trace.band[-1], band)
            self.assertEqual(trace.lock_cycle, 16 + 56 + 8 * (band + 1) + 24 + 24 + 6)

    def test_trim_search_squares_the_duty(self):
        for duty_in, trim in ((0.5, 64), (0.44, 84), (0.56, 44)):
            trace = Loop(plant(duty_in=duty_in), CONSTANTS).run(80)
            # 0.3% a code: 64 + 6/0.3 = 84 for a 44% input, less one code where the duty sits on 50%
            self.assertIn(trace.trim[-1], (trim - 1, trim))

    def test_fine_code_that_lowers_the_delay_never_locks(self):
        # the thermometer string wired upside down
        from model.plant import LineTable
        line = linear_line()
        points = [(freq, band, 63 - fine, delay) for freq in line.freqs for band in line.bands
                  for fine, delay in line.curves[freq][band]]
        results = figures.lock_time(LineTable(points), flat_duty(), BLOCKS, CONSTANTS, duty_ins=(0.5,))
        self.assertTrue(all(result["lock_time_us"] is None for result in results))
        self.assertIsNone(figures.worst([result["lock_time_us"] for result in results]))

    def test_inverted_comparator_runs_the_trim_to_an_end(self):
        # a comparator high for a low duty makes the search drop every bit
        trace = Loop(plant(duty_in=0.44, cmp_inverted=True), CONSTANTS).run(200)
        self.assertTrue(trace.dcc_fail)
        self.assertIn(trace.trim[-1], (0, 127))

    def test_trim_saturation_sets_dcc_fail(self):
        trace = Loop(plant(duty=DutyTable([(0, 0, 70.0), (0, 127, 80.0)])), CONSTANTS).run(200)
        self.assertTrue(trace.dcc_fail)
        self.assertIsNone(trace.lock_cycle)
        self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0))

    def test_line_short_of_a_period_sets_cal_fail(self):
        line = linear_line(lock_band=20)
        trace = Loop(plant(line=line), CONSTANTS).run(600)
        self.assertTrue(trace.cal_fail)
        self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0))

    def test_invalid_band_after_a_valid_early_one_sets_cal_fail(self):
        # band 4 reads valid and early at fine 63 (1942.5 ps), band 5 (2157.5 ps) is past the loss point
        for kind, last_band in (("low", 5), ("high", 5), ("frozen", 15)):
            trace = Loop(plant(line=linear_line(lock_band=5), dead_above_ps=2100.0, dead_kind=kind),
                         CONSTANTS).run(600)
            self.assertTrue(trace.cal_fail, kind)
            self.assertIsNone(trace.lock_cycle, kind)
            self.assertEqual(len(trace.state) - 1, 16 + 56 + 8 * (last_band + 1), kind)
            self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0), kind)

    def test_detector_offset_moves_the_lock_point(self):
        late = Loop(plant(pd_offset_ps=12.0), CONSTANTS).run(400, stop_after_lock=0)
        early = Loop(plant(pd_offset_ps=-12.0), CONSTANTS).run(400, stop_after_lock=0)
        # 12 ps at 5 ps a code: the lock moves from 31.5 to 29.1 or 33.9
        self.assertIn(late.fine[-1], (29, 30))
        self.assertIn(early.fine[-1], (33, 34))


class LockedGearTest(unittest.TestCase):
    def test_code_changes_once_a_depth(self):
        constants = dict(CONSTANTS, LOCKED_DEPTH=64)
        trace = Loop(plant(), constants, dcc_track=False).run(2000, preset=(2, 31, 64))
        start = trace.lock_cycle
        fine = np.array(trace.fine[start:])
        changes = np.nonzero(np.diff(fine))[0]
        self.assertTrue(np.all(np.diff(changes) == 64))
        self.assertEqual(set(fine), {31, 32})

    def test_drift_hops_a_band_and_keeps_lock(self):
        # 0.05 ps more delay a cycle walks the code down past 0 and over to band 1
        test = Drifting(linear_line(), freq_mhz=500.0, duty=flat_duty(), rate_ps=0.05)
        trace = Loop(test, dict(CONSTANTS, LOCKED_DEPTH=8), overlap_codes=43, dcc_track=False).run(4000, preset=(2, 31, 64))
        self.assertGreaterEqual(trace.hops, 1)
        self.assertEqual(trace.band[-1], 1)
        self.assertEqual(trace.losses, 0)
        self.assertTrue(all(trace.lock[trace.lock_cycle:]))

    def test_range_end_while_locked_restarts_the_search(self):
        # band 0 at fine 0 still late: the slow gear asks below the range, so lock is lost
        for rate, preset in ((0.2, (0, 31, 64)), (-0.2, (15, 31, 64))):
            test = Drifting(linear_line(lock_band=preset[0]), freq_mhz=500.0, duty=flat_duty(), rate_ps=rate)
            trace = Loop(test, dict(CONSTANTS, LOCKED_DEPTH=8), dcc_track=False).run(3000, preset=preset)
            self.assertEqual(trace.losses, 1)
            self.assertEqual(trace.hops, 0)
            lost = trace.lock.index(False, trace.lock_cycle)
            self.assertEqual(trace.state[lost], "start")
            self.assertEqual(trace.band[lost - 1], preset[0])
            self.assertEqual(trace.fine[lost - 1], 0 if rate > 0 else 63)

    def test_run_of_one_decision_hands_over_to_the_fast_gear(self):
        # 0.2 ps a cycle is 2.5 codes an accumulator of 64, past the locked gear's top rate
        constants = dict(CONSTANTS, LOCKED_DEPTH=64)
        test = Drifting(linear_line(), freq_mhz=500.0, duty=flat_duty(), rate_ps=0.2)
        trace = Loop(test, constants, dcc_track=False).run(600, preset=(2, 31, 64))
        start = trace.lock_cycle
        handover = trace.state.index("acquire", start)
        self.assertLessEqual(handover - start, (constants["STEADY_STEPS"] + 1) * 64 + 1)
        self.assertLess(abs(trace.fine[handover] - trace.fine[start]), constants["RELOCK_STEPS"])
        self.assertEqual(trace.losses, 0)
        self.assertTrue(all(trace.lock[start:]))

    def test_frozen_line_loses_lock_after_a_walk_of_a_band(self):
        constants = dict(CONSTANTS, LOCKED_DEPTH=64)
        test = Freezing(linear_line(), freq_mhz=500.0, duty=flat_duty(), after=300, dead_kind="frozen")
        trace = Loop(test, constants, dcc_track=False).run(1200, preset=(2, 31, 64))
        self.assertEqual(trace.losses, 1)
        lost = trace.state.index("start", trace.lock_cycle)
        walk = 0
        while trace.state[lost - 1 - walk] in ("acquire", "hop"):
            walk += 1
        self.assertEqual(walk, constants["WALK_UPDATES"])
        self.assertEqual(trace.hops, 1)
        self.assertLessEqual(lost - 300, (constants["STEADY_STEPS"] + 2) * 64 + constants["WALK_UPDATES"])

    def test_invalid_pattern_twice_restarts_the_search(self):
        test = Switching(linear_line(), freq_mhz=500.0, duty=flat_duty(), after=200)
        trace = Loop(test, CONSTANTS, dcc_track=False).run(260, preset=(2, 31, 64))
        self.assertEqual(trace.losses, 1)
        self.assertEqual(trace.state[202], "start")
        self.assertFalse(trace.lock[-1])


class Drifting(Plant):
    def __init__(self, *args, rate_ps=0.0, **options):
        super().__init__(*args, **options)
        self.rate_ps = rate_ps

    def sample(self, band, fine, trim=64):
        self.drift_ps += self.rate_ps
        return super().sample(band, fine, trim)


class Switching(Plant):
    """A plant whose line doubles its delay after a count of cycles."""

    def __init__(self, *args, after=0, **options):
        super().__init__(*args, **options)
        self.after = after
        self.count = 0

    def sample(self, band, fine, trim=64):
        self.count += 1
        if self.count > self.after:
            self.delay_scale = 2.0
        return super().sample(band, fine, trim)


class Freezing(Plant):
    """A plant whose every setting dies after a count of cycles."""

    def __init__(self, *args, after=0, **options):
        super().__init__(*args, **options)
        self.after = after
        self.count = 0

    def sample(self, band, fine, trim=64):
        self.count += 1
        if self.count > self.after:
            self.dead_above_ps = 0.0
        return super().sample(band, fine, trim)


class FigureTest(unittest.TestCase):
    def test_settling_from_fifty_ps(self):
        # from code 21 (-52.5 ps) one code a cycle; the locked gear holds code 31 (-2.5 ps), and
        # code 30 (-7.5 ps) is the first within one 5 ps step of it, eight updates of 16 ns after
        # the first
        result = figures.settling(linear_line(), flat_duty(), BLOCKS, CONSTANTS)
        self.assertEqual(result["code"], 21)
        self.assertAlmostEqual(result["step_ps"], 5.0)
        self.assertAlmostEqual(result["static_ps"], -2.5)
        self.assertAlmostEqual(result["settling_time_ns"], 128.0)

    def test_dither_without_a_code_at_one_period_fails_plainly(self):
        # the string upside down: the lock band's fine 63 reaches the period but no code lies at it
        from model.plant import LineTable
        line = LineTable([(500.0, 0, 0, 2300.0), (500.0, 0, 63, 2100.0)])
        with self.assertRaises(ValueError):
            figures.locked_dither(line, flat_duty(), BLOCKS, CONSTANTS)
        self.assertAlmostEqual(figures.step_at_end(line, 500.0), 200.0 / 63)

    def test_settling_from_late_start_when_the_band_cannot_go_early(self):
        result = figures.settling(linear_line(lock_band=0, lock_code=4.5), flat_duty(), BLOCKS, CONSTANTS)
        self.assertAlmostEqual(result["start_ps"], 47.5)

    def test_false_locks_are_rejected(self):
        cases = figures.false_lock_cases(linear_line(), flat_duty(), BLOCKS, CONSTANTS, freqs=(500.0,))
        self.assertEqual(len(cases), 4)
        self.assertFalse(any(case["accepted"] for case in cases))

    def test_false_lock_counts_a_loop_without_the_pattern_check(self):
        # a pattern check that always passes lets the two-period preset lock
        import model.plant as plant_module
        saved = plant_module.pattern_valid
        plant_module.pattern_valid = lambda bits: True
        try:
            cases = figures.false_lock_cases(linear_line(), flat_duty(), BLOCKS, CONSTANTS, freqs=(500.0,))
        finally:
            plant_module.pattern_valid = saved
        self.assertTrue(any(case["accepted"] for case in cases if case["case"] == "two_periods"))

    def test_reach_of_the_line(self):
        line = linear_line()
        cases = figures.false_lock_cases(line, flat_duty(), BLOCKS, CONSTANTS, freqs=(500.0,))
        self.assertAlmostEqual(cases[0]["reach_max_dt"], line.delay_ps(15, 63, 500) / 2000.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(figures.worst([3.0, 5.0]), 5.0)
        self.assertEqual(figures.worst([5.0, 3.0]), 5.0)
        self.assertIsNone(figures.worst([3.0, None]))
        with self.assertRaises(ValueError):
            figures.worst([])

    def test_inband_rms(self):
        rate = 62.5e6
        time = np.arange(2 ** 16) / rate
        sine = 2.0 * np.sin(2 * np.pi * rate * 1000 / 2 ** 16 * time)
        slow = 2.0 * np.sin(2 * np.pi * rate * 2 / 2 ** 16 * time)
        self.assertAlmostEqual(figures.inband_rms(sine, rate), 2.0 / np.sqrt(2), places=3)
        self.assertLess(figures.inband_rms(slow, rate), 1e-6)

    def test_bandwidth(self):
        # 5 ps a step every 4096 decisions, 2 ps spread: 5/(4096 sqrt(2 pi) 2) of an error a cycle
        expected = 5 / (4096 * np.sqrt(2 * np.pi) * 2) * 62.5e6 / (2 * np.pi)
        self.assertAlmostEqual(figures.bandwidth(5.0, 4096, 62.5e6, 2.0), expected)
        self.assertAlmostEqual(figures.bandwidth(10.0, 4096, 62.5e6, 2.0), 2 * expected)
        with self.assertRaises(ValueError):
            figures.bandwidth(5.0, 4096, 62.5e6, 0.0)

    def test_dither_of_the_locked_gear(self):
        constants = dict(CONSTANTS, LOCKED_DEPTH=256)
        result = figures.locked_dither(linear_line(), flat_duty(), BLOCKS, constants)
        self.assertAlmostEqual(result["dither_pp_ps"], 5.0)
        self.assertAlmostEqual(result["code_change_interval_us"], 256 * 8 / 500, delta=0.1)


class DetectorTest(unittest.TestCase):
    def test_late_repeats_every_period(self):
        test = plant(line=linear_line(lock_code=31.5, step_ps=1.0))
        period = test.period_ps
        test.delay_scale = (2 * period + 10) / test.table.delay_ps(2, 31, 500)
        self.assertTrue(test.late(2, 31))
        test.delay_scale = (2 * period - 10) / test.table.delay_ps(2, 31, 500)
        self.assertFalse(test.late(2, 31))
        self.assertFalse(pattern_valid(test.pattern(2, 31)))


if __name__ == "__main__":
    unittest.main()
