import unittest

import numpy as np

from helpers import BLOCKS, CONSTANTS, flat_duty, linear_line

from model import figures
from model.loop import (ACQUIRE, BAND, BAND_CHECK, FAILED, FINE, LOCK_DETECT, LOCK_TRIM, LOCKED, START,
                        TRIM, LineMonitor, Loop)
from model.plant import DutyTable, Plant, TrimTable, pattern_valid


def plant(freq=500.0, **options):
    line = options.pop("line", None) or linear_line()
    return Plant(line, freq_mhz=freq, duty=options.pop("duty", None) or flat_duty(), **options)


B = CONSTANTS["TRIM_CYCLES_PER_BIT"]
# START, the trim at the start setting, then the lock-band trim, the band read again and the fine search
START_ROWS = CONSTANTS["START_CYCLES"]
TRIM_ROWS = CONSTANTS["START_TRIM_BITS"] * B
LOCK_TRIM_ROWS = CONSTANTS["LOCK_TRIM_BITS"] * B
BAND_ROWS = CONSTANTS["BAND_SETTLE_CYCLES"] + CONSTANTS["BAND_DECISIONS"]
FINE_ROWS = CONSTANTS["FINE_BITS"] * CONSTANTS["FINE_CYCLES_PER_BIT"]


def search_rows(band):
    return START_ROWS + TRIM_ROWS + BAND_ROWS * (band + 1) + LOCK_TRIM_ROWS + BAND_ROWS + FINE_ROWS


def runs(states):
    """The trace's states as (state, rows) in order."""
    result = []
    for state in states:
        if result and result[-1][0] == state:
            result[-1][1] += 1
        else:
            result.append([state, 1])
    return [tuple(run) for run in result]


def two_band_duty(lock_band, lock_centre, lock_slope=0.2):
    """Band 0 at 50% on code 64 with 0.3% a code, and the lock band on its own curve."""
    return DutyTable([(0, 0, 50.0 - 64 * 0.3), (0, 127, 50.0 + 63 * 0.3),
                      (lock_band, 0, 50.0 - lock_centre * lock_slope),
                      (lock_band, 127, 50.0 + (127 - lock_centre) * lock_slope)])


class SequenceTest(unittest.TestCase):
    def test_lock_cycle_count(self):
        # bands 0 to 2 searched, then two cycles of acquisition and four updates of lock detection
        trace = Loop(plant(), CONSTANTS).run(600, stop_after_lock=0)
        self.assertEqual(trace.lock_cycle, 16 + 3 * B + 8 * 3 + 6 * B + 8 + 24 + 2 + 4)
        self.assertEqual(runs(trace.state), [
            (START, 16), (TRIM, 3 * B), (BAND, 24), (LOCK_TRIM, 6 * B), (BAND_CHECK, 8), (FINE, 24),
            (ACQUIRE, 2), (LOCK_DETECT, 4), (LOCKED, 1)])
        self.assertEqual(trace.band[-1], 2)
        self.assertIn(trace.fine[-1], (31, 32))
        self.assertEqual(trace.state[trace.lock_cycle], LOCKED)
        self.assertFalse(any(trace.lock[:trace.lock_cycle]))

    def test_lock_time_scales_with_the_period(self):
        results = figures.lock_time(linear_line(), flat_duty(), BLOCKS, CONSTANTS, freqs=(400.0, 500.0), duty_ins=(0.5,),
                                    seeds=(1,))
        # three cycles of reset release come before START
        cycles = 3 + search_rows(2) + 6
        self.assertAlmostEqual(results[0]["lock_time_us"], cycles * 8 / 400)
        self.assertAlmostEqual(results[1]["lock_time_us"], cycles * 8 / 500)

    def test_band_search_goes_up_to_the_first_late_band(self):
        for band in (0, 7, 15):
            trace = Loop(plant(line=linear_line(lock_band=band)), CONSTANTS).run(800, stop_after_lock=0)
            self.assertEqual(trace.band[-1], band)
            self.assertEqual(trace.lock_cycle, 16 + 3 * B + 8 * (band + 1) + 6 * B + 8 + 24 + 6)

    def test_worst_lock_count_within_the_budget(self):
        # band 15 at 400 MHz with a noisy detector, lock points across the band
        budget = 224 + 9 * B
        counts = []
        for code in (25.0, 31.5, 45.0, 58.0):
            for seed in range(1, 11):
                test = plant(freq=400.0, line=linear_line(lock_band=15, lock_code=code), pd_sigma_ps=4.0, seed=seed)
                trace = Loop(test, CONSTANTS).run(1000, stop_after_lock=0)
                self.assertIsNotNone(trace.lock_cycle, (code, seed))
                self.assertEqual(trace.band[-1], 15)
                counts.append(trace.lock_cycle)
        # two updates to the first reversal and four reversals in the window at least
        self.assertEqual(min(counts), search_rows(15) + 6)
        self.assertGreater(max(counts), min(counts))
        self.assertLessEqual(max(counts), budget)
        self.assertEqual(budget, 368)

    def test_start_trim_centres_the_undecided_codes(self):
        # 0.3% a code about 50% at code 64, moved by the input's duty error
        for duty_in, trials, start in ((0.5, [64, 96, 80], 72), (0.44, [64, 96, 80], 88), (0.56, [64, 32, 48], 40)):
            trace = Loop(plant(duty_in=duty_in), CONSTANTS).run(START_ROWS + TRIM_ROWS + 1)
            self.assertEqual(trace.trim[START_ROWS:START_ROWS + TRIM_ROWS:B], trials, duty_in)
            self.assertEqual(trace.state[-1], BAND)
            self.assertEqual(trace.trim[-1], start, duty_in)
            self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 63))
            self.assertFalse(trace.dcc_fail)

    def test_lock_trim_starts_at_the_start_result(self):
        trace = Loop(plant(), CONSTANTS).run(600, stop_after_lock=0)
        first = trace.state.index(LOCK_TRIM)
        self.assertEqual(set(trace.trim[trace.state.index(BAND):first]), {72})
        # offsets 32, 16, 24, 28, 26, 25 about 72 - 32, and 24 kept
        self.assertEqual(trace.trim[first:first + 6 * B:B], [72, 56, 64, 68, 66, 65])
        self.assertEqual(trace.trim[first + 6 * B], 64)
        self.assertEqual(set(trace.band[first:first + 6 * B]), {2})
        self.assertEqual(set(trace.fine[first:first + 6 * B]), {63})

    def test_trim_search_squares_the_duty(self):
        for duty_in, trim in ((0.5, 64), (0.44, 84), (0.56, 44)):
            trace = Loop(plant(duty_in=duty_in), CONSTANTS).run(600, stop_after_lock=0)
            self.assertIsNotNone(trace.lock_cycle, duty_in)
            # 0.3% a code: 64 + 6/0.3 = 84 for a 44% input, less one code where the duty sits on 50%
            self.assertIn(trace.trim[-1], (trim - 1, trim), duty_in)

    def test_lock_band_beyond_the_window_sets_dcc_fail(self):
        # band 2 at 50% on code 104 or 40, beyond the window 40 to 103 about the start result 72
        line = linear_line(lock_code=60.0)
        for centre, offset_code in ((104, 103), (40, 40)):
            trace = Loop(plant(line=line, duty=two_band_duty(2, centre)), CONSTANTS).run(600)
            self.assertTrue(trace.dcc_fail, centre)
            self.assertFalse(trace.cal_fail, centre)
            self.assertIsNone(trace.lock_cycle, centre)
            self.assertEqual(len(trace.state) - 1, 16 + 3 * B + 24 + 6 * B, centre)
            self.assertEqual(trace.trim[-1], offset_code, centre)
            self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0), centre)
        # one code inside the window at each end locks
        for centre, final in ((102, 102), (42, 42)):
            trace = Loop(plant(line=line, duty=two_band_duty(2, centre)), CONSTANTS).run(600, stop_after_lock=0)
            self.assertFalse(trace.dcc_fail, centre)
            self.assertIn(trace.trim[-1], (final - 1, final), centre)

    def test_lock_trim_at_a_range_end_sets_dcc_fail(self):
        # band 0 puts the start result at 8; band 2 crosses 50% between codes 0 and 1, so the search
        # keeps offset 24, which clamps to code 0
        duty = DutyTable([(0, 0, 48.2), (0, 127, 48.2 + 127 * 0.3), (2, 0, 49.9), (2, 127, 49.9 + 127 * 0.3)])
        trace = Loop(plant(duty=duty), CONSTANTS).run(600)
        first = trace.state.index(LOCK_TRIM)
        self.assertEqual(trace.trim[first:first + 6 * B:B], [8, 0, 0, 4, 2, 1])
        self.assertTrue(trace.dcc_fail)
        self.assertEqual(trace.trim[-1], 0)
        # a duty that no code brings to 50% saturates either way
        for duty, code in ((DutyTable([(0, 0, 58.0), (0, 127, 62.0)]), 0), (DutyTable([(0, 0, 40.0), (0, 127, 45.0)]), 127)):
            trace = Loop(plant(duty=duty), CONSTANTS).run(600)
            self.assertTrue(trace.dcc_fail, code)
            self.assertIsNone(trace.lock_cycle, code)
            self.assertEqual(trace.trim[-1], code)
            self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0))

    def test_band_early_after_its_trim_moves_up_one_band(self):
        # 2 ps a code: band 2 at fine 63 is 33.5 ps late at the start result 72 and 10.5 ps early at
        # code 50, where band 2 reads 50%
        line = linear_line(lock_code=60.0)
        duty = two_band_duty(2, 50, lock_slope=0.3)
        trace = Loop(TrimmedDelay(line, freq_mhz=500.0, duty=duty, ps_per_code=2.0), CONSTANTS).run(
            800, stop_after_lock=0)
        check = trace.state.index(BAND_CHECK)
        self.assertEqual(trace.band[check - 1], 2)
        self.assertEqual(trace.trim[check], 50)
        self.assertEqual(set(trace.band[check:check + 8]), {2})
        self.assertEqual(trace.state[check + 8], FINE)
        self.assertEqual(trace.band[check + 8], 3)
        self.assertEqual(trace.band[-1], 3)
        self.assertEqual(trace.lock_cycle - (check + 8 + 24), trace.lock_cycle - search_rows(2))
        self.assertLessEqual(trace.lock_cycle, 224 + 9 * B)
        # without the trim's delay the band stays
        still = Loop(plant(line=line, duty=duty), CONSTANTS).run(800, stop_after_lock=0)
        self.assertEqual(still.band[-1], 2)

    def test_band_early_after_its_trim_on_a_trim_table(self):
        # the same plant as a trim table: clk_dcc moves 0.25% a code and ph8 1.2 times as far, and the
        # delay 2 ps a code, from code 64 at the start setting and band 2 at fine 63
        rows = []
        for band, fine, centre in ((0, 0, 64), (2, 63, 50)):
            for trim in list(range(0, 128, 4)) + [127]:
                dcc = 50.0 + 0.25 * (trim - 64)
                rows.append((500.0, band, fine, trim, dcc, 2000.0 + 2.0 * (trim - 64), 50.0 + 0.3 * (trim - centre)))
        trims = TrimTable(rows, "test")
        line = linear_line(lock_code=60.0)
        trace = Loop(Plant(line, freq_mhz=500.0, duty=flat_duty(), trims=trims), CONSTANTS).run(800, stop_after_lock=0)
        check = trace.state.index(BAND_CHECK)
        self.assertEqual(trace.trim[START_ROWS + TRIM_ROWS], 72)
        self.assertEqual((trace.band[check], trace.trim[check]), (2, 50))
        self.assertEqual(trace.band[check + 8], 3)
        self.assertEqual(trace.band[-1], 3)
        self.assertIsNotNone(trace.lock_cycle)

    def test_band_15_early_after_its_trim_sets_cal_fail(self):
        line = linear_line(lock_band=15, lock_code=60.0)
        duty = two_band_duty(15, 50, lock_slope=0.3)
        trace = Loop(TrimmedDelay(line, freq_mhz=500.0, duty=duty, ps_per_code=2.0), CONSTANTS).run(800)
        self.assertTrue(trace.cal_fail)
        self.assertFalse(trace.dcc_fail)
        self.assertEqual(len(trace.state) - 1, search_rows(15) - FINE_ROWS)
        self.assertEqual((trace.band[-1], trace.fine[-1], trace.trim[-1]), (0, 0, 50))

    def test_band_invalid_after_its_trim_sets_cal_fail(self):
        # 20 ps a code: code 100 puts band 2 at fine 63 past 4T/3, where ph3 reads high
        line = linear_line(lock_code=60.0)
        duty = two_band_duty(2, 100, lock_slope=0.3)
        trace = Loop(TrimmedDelay(line, freq_mhz=500.0, duty=duty, ps_per_code=20.0), CONSTANTS).run(800)
        check = trace.state.index(BAND_CHECK)
        self.assertEqual(trace.band[check], 2)
        self.assertIn(trace.trim[check], (99, 100))
        self.assertTrue(trace.cal_fail)
        self.assertFalse(trace.dcc_fail)
        self.assertEqual(len(trace.state) - 1, check + 8)
        self.assertEqual(len(trace.state) - 1, search_rows(2) - FINE_ROWS)

    def test_fine_code_that_lowers_the_delay_never_locks(self):
        # the thermometer string wired upside down
        from model.plant import LineTable
        line = linear_line()
        points = [(freq, band, 63 - fine, delay) for freq in line.freqs for band in line.bands
                  for fine, delay in line.curves[freq][band]]
        results = figures.lock_time(LineTable(points), flat_duty(), BLOCKS, CONSTANTS, duty_ins=(0.5,))
        self.assertTrue(all(result["lock_time_us"] is None for result in results))
        self.assertIsNone(figures.worst([result["lock_time_us"] for result in results]))

    def test_inverted_comparator_never_locks(self):
        # a comparator high for a low duty drops every trial bit of a 44% input and keeps every one of
        # a 56% input, so the lock-band search runs to code 0, or the band search finds no valid band
        for duty_in, start, code in ((0.44, 8, 0), (0.56, 120, 120)):
            trace = Loop(plant(duty_in=duty_in, cmp_inverted=True), CONSTANTS).run(800)
            self.assertIsNone(trace.lock_cycle, duty_in)
            self.assertEqual(trace.trim[START_ROWS + TRIM_ROWS], start, duty_in)
            self.assertEqual(trace.trim[-1], code, duty_in)
            self.assertEqual(trace.dcc_fail, duty_in < 0.5, duty_in)
            self.assertEqual(trace.cal_fail, duty_in > 0.5, duty_in)

    def test_line_short_of_a_period_sets_cal_fail(self):
        line = linear_line(lock_band=20)
        trace = Loop(plant(line=line), CONSTANTS).run(600)
        self.assertTrue(trace.cal_fail)
        self.assertEqual(len(trace.state) - 1, 16 + 3 * B + 8 * 16)
        self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0))

    def test_invalid_band_after_a_valid_early_one_sets_cal_fail(self):
        # band 4 reads valid and early at fine 63 (1942.5 ps), band 5 (2157.5 ps) is past the loss point;
        # a frozen line reads band 4's pattern on, and the line monitor ends the search instead, 12 cycles
        # of 16 ns into band 5 and two synchroniser cycles later
        for kind, last in (("low", 16 + 3 * B + 8 * 6), ("high", 16 + 3 * B + 8 * 6), ("frozen", 16 + 3 * B + 8 * 5 + 15)):
            trace = Loop(plant(line=linear_line(lock_band=5), dead_above_ps=2100.0, dead_kind=kind),
                         CONSTANTS).run(600)
            self.assertTrue(trace.cal_fail, kind)
            self.assertIsNone(trace.lock_cycle, kind)
            self.assertEqual(len(trace.state) - 1, last, kind)
            self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0), kind)

    def test_detector_offset_moves_the_lock_point(self):
        late = Loop(plant(pd_offset_ps=12.0), CONSTANTS).run(600, stop_after_lock=0)
        early = Loop(plant(pd_offset_ps=-12.0), CONSTANTS).run(600, stop_after_lock=0)
        # 12 ps at 5 ps a code: the lock moves from 31.5 to 29.1 or 33.9
        self.assertIn(late.fine[-1], (29, 30))
        self.assertIn(early.fine[-1], (33, 34))


class LineMonitorTest(unittest.TestCase):
    def test_fall_and_rise_in_logic_cycles(self):
        # 185 ns and 32 ns at 20, 16 and 14.29 ns a logic cycle
        for freq, fall, rise in ((400.0, 10, 2), (500.0, 12, 2), (560.0, 13, 3)):
            monitor = LineMonitor(freq, True)
            self.assertEqual((monitor.fall, monitor.rise), (fall, rise), freq)
            seen = []
            for cycle in range(60):
                seen.append(monitor.line_ok)
                monitor.step(not 10 <= cycle < 40)
            # the first cycle without edges is 10, the first with them again is 40
            self.assertEqual(seen.index(False), 10 + fall + 2, freq)
            self.assertEqual(seen.index(True, 10 + fall + 2), 40 + rise + 2, freq)

    def test_short_gap_keeps_line_ok(self):
        monitor = LineMonitor(500.0, True)
        seen = []
        for cycle in range(40):
            seen.append(monitor.line_ok)
            monitor.step(not 5 <= cycle < 5 + 11)
        self.assertTrue(all(seen))

    def test_dead_from_rest(self):
        monitor = LineMonitor(500.0, False)
        self.assertFalse(monitor.line_ok)
        seen = []
        for cycle in range(8):
            monitor.step(True)
            seen.append(monitor.line_ok)
        self.assertEqual(seen.index(True), 2 + 2 - 1)

    def test_missing_edges_key_fails(self):
        class Silent(Plant):
            def sample(self, band, fine, trim=64):
                reading = super().sample(band, fine, trim)
                reading.pop("edges", None)
                return reading
        with self.assertRaises(KeyError):
            Loop(Silent(linear_line(), freq_mhz=500.0, duty=flat_duty()), CONSTANTS).run(20)


class DeadLineTest(unittest.TestCase):
    def test_dead_line_at_the_start_sets_cal_fail(self):
        for kind in ("low", "high", "frozen"):
            trace = Loop(plant(dead_above_ps=0.0, dead_kind=kind), CONSTANTS).run(200)
            self.assertTrue(trace.cal_fail, kind)
            self.assertEqual(runs(trace.state), [(START, 16), (FAILED, 1)], kind)

    def test_trim_trial_that_kills_the_line_sets_cal_fail(self):
        # 2 ps a code, so the trial at code 96 and every later one puts band 2 past the loss point
        line = linear_line()
        duty = two_band_duty(2, 100, lock_slope=0.3)
        loss = line.delay_ps(2, 63, 500.0) + 2.0 * (90 - 64)
        for kind in ("low", "frozen"):
            test = TrimmedDelay(line, freq_mhz=500.0, duty=duty, ps_per_code=2.0, dead_above_ps=loss, dead_kind=kind)
            trace = Loop(test, CONSTANTS).run(800)
            first = trace.state.index(LOCK_TRIM)
            self.assertEqual(trace.trim[first:first + 3 * B:B], [72, 88, 96], kind)
            self.assertTrue(trace.cal_fail, kind)
            self.assertFalse(trace.dcc_fail, kind)
            # the trial at 96 starts at 2B into the search: 12 cycles to the monitor's fall, 2 to the
            # synchroniser's output and one to FAIL
            self.assertEqual(len(trace.state) - 1, first + 2 * B + 12 + 3, kind)
            self.assertEqual((trace.band[-1], trace.fine[-1]), (0, 0), kind)

    def test_dead_line_in_acquisition_sets_cal_fail(self):
        test = Freezing(linear_line(), freq_mhz=500.0, duty=flat_duty(), after=1, dead_kind="frozen")
        trace = Loop(test, CONSTANTS).run(200, preset=(2, 20, 64))
        self.assertTrue(trace.cal_fail)
        self.assertEqual(trace.losses, 0)
        self.assertIsNone(trace.lock_cycle)
        self.assertEqual(len(trace.state) - 1, 1 + 12 + 3)

    def test_preset_start_waits_for_the_line_to_start(self):
        # no edges in the first cycle, so the monitor and its synchroniser are low for the first few cycles
        test = Pausing(linear_line(), freq_mhz=500.0, duty=flat_duty(), start=0, stop=1)
        trace = Loop(test, CONSTANTS).run(400, preset=(2, 20, 64))
        self.assertFalse(trace.cal_fail)
        self.assertFalse(trace.line_ok[0])
        self.assertIsNotNone(trace.lock_cycle)

    def test_dead_line_while_locked_clears_lock_within_16_cycles(self):
        # a line resting low or high reads two invalid patterns first, while a frozen one is left to the
        # monitor; the first cycle without edges is cycle 300
        for freq, fall in ((400.0, 10), (500.0, 12), (560.0, 13)):
            for kind, dropped in (("low", 302), ("high", 302), ("frozen", 300 + fall + 2)):
                test = Freezing(linear_line(), freq_mhz=freq, duty=flat_duty(), after=300, dead_kind=kind)
                trace = Loop(test, dict(CONSTANTS, LOCKED_DEPTH=64)).run(400, preset=(2, 31, 64))
                self.assertLess(trace.lock_cycle, 300)
                self.assertEqual(trace.lock.index(False, trace.lock_cycle), dropped, (freq, kind))
                self.assertLessEqual(dropped - 300, 16)
                self.assertEqual(trace.losses, 1, (freq, kind))
                restart = trace.state.index(START)
                self.assertEqual(restart, dropped + (kind == "frozen"), (freq, kind))
                # the line stays dead, so START ends in cal_fail
                self.assertTrue(trace.cal_fail, (freq, kind))
                self.assertEqual(len(trace.state) - 1, restart + 16, (freq, kind))

    def test_synchroniser_stages_from_the_package(self):
        for stages in (2, 3):
            test = Freezing(linear_line(), freq_mhz=500.0, duty=flat_duty(), after=300, dead_kind="frozen")
            trace = Loop(test, dict(CONSTANTS, LOCKED_DEPTH=64, LINE_SYNC_STAGES=stages)).run(400, preset=(2, 31, 64))
            self.assertEqual(trace.lock.index(False, trace.lock_cycle), 300 + 12 + stages, stages)

    def test_line_that_returns_locks_again(self):
        # frozen for 18 cycles from cycle 300: START waits out the low line_ok and the search runs again
        test = Pausing(linear_line(), freq_mhz=500.0, duty=flat_duty(), start=300, stop=318, dead_kind="frozen")
        trace = Loop(test, dict(CONSTANTS, LOCKED_DEPTH=64)).run(1200, preset=(2, 31, 64))
        self.assertEqual(trace.losses, 1)
        self.assertFalse(trace.cal_fail)
        restart = trace.state.index(START)
        self.assertEqual(restart, 300 + 12 + 3)
        self.assertEqual(trace.line_ok.index(True, restart), 318 + 2 + 2)
        self.assertTrue(trace.lock[-1])
        relock = trace.lock.index(True, restart)
        self.assertEqual(relock - restart, search_rows(2) + 6)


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

    def test_stuck_detector_loses_lock_after_a_walk_of_a_band(self):
        # the line keeps its edges, so line_ok stays high, while the detector and sampler hold their outputs
        constants = dict(CONSTANTS, LOCKED_DEPTH=64)
        test = Stuck(linear_line(), freq_mhz=500.0, duty=flat_duty(), after=300)
        trace = Loop(test, constants, dcc_track=False).run(1200, preset=(2, 31, 64))
        self.assertEqual(trace.losses, 1)
        self.assertTrue(all(trace.line_ok))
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


class Pausing(Plant):
    """A plant whose every setting carries no edges from one count of cycles to another."""

    def __init__(self, *args, start=0, stop=0, **options):
        super().__init__(*args, **options)
        self.start, self.stop = start, stop
        self.count = 0

    def sample(self, band, fine, trim=64):
        self.dead_above_ps = 0.0 if self.start <= self.count < self.stop else None
        self.count += 1
        return super().sample(band, fine, trim)


class Stuck(Plant):
    """A plant whose detector and sampler hold their last outputs after a count of cycles."""

    def __init__(self, *args, after=0, **options):
        super().__init__(*args, **options)
        self.after = after
        self.count = 0
        self.last = None

    def sample(self, band, fine, trim=64):
        self.count += 1
        reading = super().sample(band, fine, trim)
        if self.count > self.after:
            return dict(self.last, edges=reading["edges"])
        self.last = dict(reading)
        return reading


class TrimmedDelay(Plant):
    """A plant whose delay moves with the trim code about code 64."""

    def __init__(self, *args, ps_per_code=0.0, **options):
        super().__init__(*args, **options)
        self.ps_per_code = ps_per_code

    def sample(self, band, fine, trim=64):
        self.drift_ps = self.ps_per_code * (trim - 64)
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

    def test_worst_case_over_seeds_in_both_orders(self):
        cases = [{"freq_mhz": 400.0, "duty_in": 0.5, "seed": seed, "lock_time_us": time, "cal_fail": False,
                  "dcc_fail": False} for seed, time in ((1, 6.1), (2, 6.7), (3, 6.3))]
        self.assertEqual(figures.worst_case(cases)["seed"], 2)
        self.assertEqual(figures.worst_case(cases[::-1])["seed"], 2)
        failed = dict(cases[0], seed=4, lock_time_us=None, dcc_fail=True)
        self.assertEqual(figures.worst_case(cases + [failed])["seed"], 4)
        self.assertEqual(figures.worst_case([failed] + cases)["seed"], 4)
        self.assertEqual(figures.outcome(failed), "dcc_fail")
        with self.assertRaises(ValueError):
            figures.worst_case([])

    def test_lock_time_runs_every_seed(self):
        blocks = dict(BLOCKS, pd_sigma_ps=3.0)
        results = figures.lock_time(linear_line(), flat_duty(), blocks, CONSTANTS, freqs=(500.0,), duty_ins=(0.4, 0.5),
                                    seeds=(3, 8))
        self.assertEqual([(r["duty_in"], r["seed"]) for r in results], [(0.4, 3), (0.4, 8), (0.5, 3), (0.5, 8)])
        self.assertEqual(len(figures.SEEDS), 5)

    def test_false_lock_sum(self):
        cases = [{"accepted": flag} for flag in (False, True, False, True, True)]
        self.assertEqual(figures.false_lock_accepted(cases), 3)
        self.assertEqual(figures.false_lock_accepted(cases[:1]), 0)
        with self.assertRaises(ValueError):
            figures.false_lock_accepted([])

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

    def test_dither_of_the_locked_gear(self):
        constants = dict(CONSTANTS, LOCKED_DEPTH=256)
        result = figures.locked_dither(linear_line(), flat_duty(), BLOCKS, constants)
        self.assertAlmostEqual(result["dither_pp_ps"], 5.0)
        self.assertAlmostEqual(result["code_change_interval_us"], 256 * 8 / 500, delta=0.1)
        self.assertAlmostEqual(result["limit_cycle_period_us"], 2 * 256 * 8 / 500)
        self.assertAlmostEqual(result["limit_cycle_pp_ps"], 5.0)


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
