import unittest

from helpers import BLOCKS, CONSTANTS, flat_duty, linear_line

from model import figures

# a 5 ps fine step with the lock between codes 31 (-2.5 ps) and 32 (+2.5 ps) of band 2
DEPTH = 256
SHALLOW = dict(CONSTANTS, LOCKED_DEPTH=DEPTH)
LOGIC_US = 8 / 500.0


def locked(constants=SHALLOW, step_ps=5.0):
    line = linear_line(step_ps=step_ps)
    return (figures.locked_plant(line, flat_duty(), BLOCKS, 500.0), constants,
            figures.lock_preset(line, 500.0, constants))


class SlewTest(unittest.TestCase):
    def test_slew_from_the_step_and_counts(self):
        slew = figures.slew_rates(5.0, SHALLOW, 500.0)
        self.assertAlmostEqual(slew["fast"], 5.0 / LOGIC_US)
        self.assertAlmostEqual(slew["locked"], 5.0 / (DEPTH * LOGIC_US))
        deeper = figures.slew_rates(5.0, dict(SHALLOW, LOCKED_DEPTH=2 * DEPTH), 500.0)
        self.assertAlmostEqual(deeper["locked"], slew["locked"] / 2)
        self.assertAlmostEqual(figures.slew_rates(5.0, SHALLOW, 250.0)["fast"], slew["fast"] / 2)

    def test_ramps_give_the_slew_of_each_gear(self):
        make, constants, preset = locked()
        result = figures.ramp_slew(make, constants, preset, 500.0, 5.0)
        self.assertAlmostEqual(result["ramp"]["fast"], 312.5, delta=0.5)
        self.assertAlmostEqual(result["ramp"]["locked"], 312.5 / DEPTH, delta=0.005)

    def test_ramp_check_fails_a_step_twice_or_half_the_plant(self):
        make, constants, preset = locked()
        for step in (10.0, 2.5):
            with self.assertRaises(ValueError):
                figures.ramp_slew(make, constants, preset, 500.0, step)

    def test_missing_or_garbled_count_fails(self):
        for constants in ({key: value for key, value in SHALLOW.items() if key != "LOCKED_DEPTH"},
                          dict(SHALLOW, LOCKED_DEPTH=0), dict(SHALLOW, LOCKED_DEPTH="4096")):
            with self.assertRaises(ValueError):
                figures.slew_rates(5.0, constants, 500.0)
        make, constants, preset = locked()
        without = {key: value for key, value in constants.items() if key != "STEADY_STEPS"}
        with self.assertRaises(ValueError):
            figures.recovery(make, without, preset, 5.0)
        with self.assertRaises(ValueError):
            figures.slew_rates(0.0, SHALLOW, 500.0)


class LimitCycleTest(unittest.TestCase):
    def test_period_from_the_counts(self):
        for depth in (DEPTH, 2 * DEPTH):
            result = figures.locked_dither(linear_line(), flat_duty(), BLOCKS, dict(CONSTANTS, LOCKED_DEPTH=depth))
            self.assertAlmostEqual(result["limit_cycle_period_us"], 2 * depth * LOGIC_US)
            self.assertAlmostEqual(result["limit_cycle_pp_ps"], 5.0)

    def test_limit_cycle_of_a_trace(self):
        # codes 31 and 32 held 3 and 5 cycles, so a period of 8 cycles, the first up at cycle 5
        codes = [31, 31] + [31, 31, 31, 32, 32, 32, 32, 32] * 3 + [31]
        errors = [-2.5 if code == 31 else 2.5 for code in codes]
        result = figures.limit_cycle(codes, errors, [True] * len(codes), 0.5)
        self.assertAlmostEqual(result["period_us"], 4.0)
        self.assertAlmostEqual(result["pp_ps"], 5.0)
        self.assertAlmostEqual(result["mean_ps"], (3 * -2.5 + 5 * 2.5) / 8)
        self.assertEqual(result["cycles"], (5, 21))

    def test_short_of_a_limit_cycle_fails(self):
        codes = [31, 31, 32, 32, 31, 31]
        with self.assertRaises(ValueError):
            figures.limit_cycle(codes, [0.0] * len(codes), [True] * len(codes), 0.5)
        # changes outside the locked gear are not the limit cycle
        codes = [31, 32, 31, 32, 31, 32]
        with self.assertRaises(ValueError):
            figures.limit_cycle(codes, [0.0] * len(codes), [False] * len(codes), 0.5)

    def test_phases_of_the_limit_cycle(self):
        changes = [(10, -1), (20, 1), (30, -1), (40, 1), (50, -1)]
        self.assertEqual(figures.step_phases(changes),
                         {"upper_entry": 40, "lower_end": 39, "lower_entry": 50, "upper_end": 49})
        self.assertEqual(figures.step_phases(changes[:3]), {})


class RecoveryTest(unittest.TestCase):
    def run_steps(self, runs):
        make, constants, preset = locked()
        return figures.recovery(make, constants, preset, 5.0, runs)

    def test_positive_and_negative_steps(self):
        # +10 ps at code 32 reads 12.5 ps late; the code falls a step every DEPTH decisions and
        # 30 (2.5 ps) is within a step of the mean of 0 ps. -10 ps at code 31 is the mirror.
        result = self.run_steps([(10.0, "upper_entry"), (-10.0, "lower_entry")])
        self.assertAlmostEqual(result["limit_cycle"]["mean_ps"], 0.0)
        late, early = result["runs"]
        for run, way in ((late, -1), (early, 1)):
            self.assertEqual(run["recovery_cycles"], 2 * DEPTH)
            self.assertAlmostEqual(run["recovery_us"], 2 * DEPTH * LOGIC_US)
            self.assertEqual(run["first_move"], way)
            self.assertTrue(run["lock_held"])

    def test_larger_step_is_slower(self):
        # three accumulators of late decisions hand 20 ps over to the fast gear, which takes the
        # last code a cycle later
        small, large = self.run_steps([(10.0, "upper_entry"), (20.0, "upper_entry")])["runs"]
        self.assertEqual(large["recovery_cycles"], 3 * DEPTH + 1)
        self.assertGreater(large["recovery_cycles"], 1.4 * small["recovery_cycles"])
        self.assertTrue(large["fast_gear"])
        self.assertEqual(large["locked_steps"], CONSTANTS["STEADY_STEPS"])

    def test_worst_over_signs_and_phases(self):
        runs = self.run_steps(None)["runs"]
        self.assertEqual(len(runs), 2 * 2 * len(figures.PHASES))
        worst = figures.worst_recovery(runs, 20.0)
        self.assertEqual(worst["recovery_cycles"], max(run["recovery_cycles"] for run in runs))
        self.assertEqual(figures.worst_recovery(list(reversed(runs)), 20.0)["recovery_cycles"],
                         worst["recovery_cycles"])

    def test_worst_in_both_orders(self):
        quick = {"step_ps": 10.0, "recovery_us": 4.0}
        slow = {"step_ps": -10.0, "recovery_us": 8.0}
        never = {"step_ps": 10.0, "recovery_us": None}
        self.assertIs(figures.worst_recovery([quick, slow], 10.0), slow)
        self.assertIs(figures.worst_recovery([slow, quick], 10.0), slow)
        self.assertIs(figures.worst_recovery([never, slow], 10.0), never)
        self.assertIs(figures.worst_recovery([slow, never], 10.0), never)
        with self.assertRaises(ValueError):
            figures.worst_recovery([quick], 20.0)

    def test_step_response_of_a_trace(self):
        # stepped at cycle 2 to 12.5 ps and back within 5 ps of 0 at cycle 6; the locked gear's
        # second step hands over to the fast gear, which shows from cycle 5
        codes = [32, 32, 32, 32, 31, 30, 29, 30]
        errors = [2.5, 2.5, 12.5, 12.5, 7.5, 6.0, 2.5, 2.5]
        locked = [True] * 5 + [False, False, True]
        fast = [not value for value in locked]
        result = figures.step_response(codes, errors, locked, fast, [True] * 8, 2, 0.0, 5.0, 0.5)
        self.assertEqual(result["recovery_cycles"], 4)
        self.assertAlmostEqual(result["recovery_us"], 2.0)
        self.assertEqual(result["first_move"], -1)
        self.assertTrue(result["fast_gear"])
        self.assertEqual(result["locked_steps"], 2)
        result = figures.step_response(codes, [value + 20 for value in errors], locked, fast, [True] * 8, 2, 0.0,
                                       5.0, 0.5)
        self.assertIsNone(result["recovery_cycles"])

    def test_unknown_phase_fails(self):
        with self.assertRaises(ValueError):
            self.run_steps([(10.0, "middle")])


class LockedGearTest(unittest.TestCase):
    def test_figures_of_a_known_plant(self):
        result = figures.locked_gear(linear_line(), flat_duty(), BLOCKS, SHALLOW)
        values = {name: value for name, value, _ in result["figures"]}
        self.assertAlmostEqual(values["slew_fast_ps_per_us"], 312.5)
        self.assertAlmostEqual(values["slew_locked_ps_per_us"], 312.5 / DEPTH)
        self.assertAlmostEqual(values["recovery_10ps_us"], 2 * DEPTH * LOGIC_US)
        self.assertAlmostEqual(values["recovery_20ps_us"], (3 * DEPTH + 1) * LOGIC_US)
        self.assertEqual(values["recovery_20ps_fast_gear"], 1)
        self.assertEqual(values["recovery_20ps_lock_held"], 1)
        self.assertEqual(len(result["notes"]), 5)

    def test_no_band_at_one_period_fails(self):
        from model.plant import LineTable
        line = LineTable([(500.0, 0, 0, 1000.0), (500.0, 0, 63, 1500.0)])
        with self.assertRaises(ValueError):
            figures.locked_gear(line, flat_duty(), BLOCKS, SHALLOW)


if __name__ == "__main__":
    unittest.main()
