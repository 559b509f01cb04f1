import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.plant import DeadLine, DutyTable, LineTable, NotScanned, Plant, ScanTable, TrimPoints, TrimTable, pattern_valid


def table(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return LineTable.load(handle.name)


LINE = ["# two bands", "500 0 0 1800", "500 0 63 2000", "500 1 0 1950", "500 1 63 2200",
        "400 0 0 1900", "400 0 63 2100", "400 1 0 2050", "400 1 63 2300"]


class LineTableTest(unittest.TestCase):
    def test_interpolates_code_and_frequency(self):
        line = table(LINE)
        self.assertAlmostEqual(line.delay_ps(0, 0, 500), 1800.0)
        self.assertAlmostEqual(line.delay_ps(1, 63, 400), 2300.0)
        self.assertAlmostEqual(line.delay_ps(0, 31.5, 500), 1900.0)
        self.assertAlmostEqual(line.delay_ps(0, 0, 450), 1850.0)

    def test_garbled_and_missing(self):
        with self.assertRaises(ValueError):
            table(["500 0 0 1800", "500 0 63"])
        with self.assertRaises(ValueError):
            table(["500 0 0 1800", "500 0 sixty 2000"])
        with self.assertRaises(ValueError):
            table(["500 0 0 1800", "500 0 40 2000"])
        with self.assertRaises(ValueError):
            table(["# empty"])
        with self.assertRaises(OSError):
            LineTable.load("/nonexistent/table.txt")
        with self.assertRaises(ValueError):
            table(LINE).delay_ps(5, 0, 500)


class PlantTest(unittest.TestCase):
    def test_late_sign(self):
        plant = Plant(table(LINE), freq_mhz=500)
        # band 0 spans 1800 to 2000 ps against a 2000 ps period
        self.assertFalse(plant.late(0, 0))
        self.assertTrue(plant.late(1, 63))
        self.assertAlmostEqual(plant.error_ps(0, 0), -200.0)
        plant.pd_offset_ps = 250.0
        self.assertTrue(plant.late(0, 0))

    def test_pattern_at_lock_and_false_locks(self):
        line = table(["500 0 0 1000", "500 0 63 1000", "500 1 0 2000", "500 1 63 2000",
                      "500 2 0 4000", "500 2 63 4000"])
        plant = Plant(line, freq_mhz=500)
        locked = plant.pattern(1, 0)
        self.assertEqual(locked & 0b0110110, 0b0110000)
        self.assertTrue(pattern_valid(locked))
        self.assertFalse(pattern_valid(plant.pattern(0, 0)))
        self.assertFalse(pattern_valid(plant.pattern(2, 0)))

    def test_no_period_reads_low(self):
        # a line of almost no delay reads every tap just after the rising edge of ph0
        line = table(["500 0 0 8", "500 0 63 8"])
        self.assertEqual(Plant(line, freq_mhz=500).pattern(0, 0), 0)

    def test_comparator_follows_trim(self):
        plant = Plant(table(LINE), duty_in=0.45, duty=DutyTable(lsb_pct=0.3))
        self.assertFalse(plant.cmp_high(0, 64))
        self.assertTrue(plant.cmp_high(0, 127))
        plant.cmp_offset_pct = -20.0
        self.assertFalse(plant.cmp_high(0, 127))



class DeadLineTest(unittest.TestCase):
    TABLE = ["500 0 0 1800", "500 0 63 2000", "500 1 0 1950", "500 1 32 2100", "500 1 63 dead"]

    def test_duty_follows_the_end_segments_beyond_the_samples(self):
        duty = DutyTable([(0, 16, 36.0), (0, 40, 42.0), (0, 88, 54.0), (0, 112, 60.0)])
        self.assertAlmostEqual(duty.duty_pct(0, 127, 0.5), 63.75)
        self.assertAlmostEqual(duty.duty_pct(0, 0, 0.5), 32.0)
        self.assertAlmostEqual(duty.duty_pct(0, 100, 0.4), 47.0)

    def test_dead_setting_loads_and_reads_dead(self):
        from model.plant import DeadLine
        line = table(self.TABLE)
        self.assertAlmostEqual(line.delay_ps(1, 16, 500), 2025.0)
        with self.assertRaises(DeadLine):
            line.delay_ps(1, 63, 500)
        # 50 lies nearer the dead code 63 than the live code 32
        with self.assertRaises(DeadLine):
            line.delay_ps(1, 50, 500)
        self.assertAlmostEqual(line.delay_ps(1, 40, 500), 2100.0)

    def test_dead_setting_reads_low_taps(self):
        plant = Plant(table(self.TABLE), freq_mhz=500)
        self.assertEqual(plant.sample(1, 63), {"late": True, "pattern": 0, "cmp_high": False, "edges": False})
        plant.cmp_inverted = True
        self.assertTrue(plant.sample(1, 63)["cmp_high"])
        self.assertFalse(pattern_valid(plant.sample(1, 63)["pattern"]))

    def test_nan_marks_a_dead_setting(self):
        from model.plant import DeadLine
        line = table(self.TABLE[:-1] + ["500 1 63 nan"])
        with self.assertRaises(DeadLine):
            line.delay_ps(1, 63, 500)
        self.assertAlmostEqual(line.delay_ps(1, 16, 500), 2025.0)

    def test_dead_line_kinds(self):
        readings = {}
        for kind in ("low", "high", "frozen"):
            plant = Plant(table(self.TABLE), freq_mhz=500, dead_kind=kind)
            plant.sample(0, 63)
            readings[kind] = plant.sample(1, 63)
        self.assertEqual(readings["low"], {"late": True, "pattern": 0, "cmp_high": False, "edges": False})
        self.assertEqual(readings["high"], {"late": False, "pattern": 0b1111111, "cmp_high": True, "edges": False})
        # fine 63 of band 0 is exactly one period: ph5 to ph7 high, ph8 read as early
        self.assertEqual(readings["frozen"], {"late": False, "pattern": 0b1110000, "cmp_high": False, "edges": False})
        with self.assertRaises(ValueError):
            Plant(table(self.TABLE), dead_kind="stuck")

    def test_delay_past_the_loss_point_reads_dead(self):
        from model.plant import DeadLine
        plant = Plant(table(self.TABLE), freq_mhz=500, dead_above_ps=1900.0)
        self.assertAlmostEqual(plant.delay_ps(0, 0), 1800.0)
        with self.assertRaises(DeadLine):
            plant.delay_ps(0, 63)
        self.assertEqual(plant.sample(0, 63)["pattern"], 0)

    def test_garbled_dead_marker_fails(self):
        for garbage in ("gone", "inf", "-nan", "nan%"):
            with self.assertRaises(ValueError):
                table(["500 0 0 1800", f"500 0 63 {garbage}"])
        with self.assertRaises(ValueError):
            table(["500 0 0 1800", "500 0 63 dead", "500 0 63 1900"])


def trim_table(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return TrimTable.load(handle.name)


# start setting: the delay moves 2 ps and ph8's duty 1.5% for each 1% at clk_dcc about 50%;
# band 4 at fine 63 moves 1 ps and 1% and is dead at trims 0, 96 and 127
TRIMS = ["# freq_mhz band fine trim dcc_pct delay_ps duty_pct",
         "500 0 0 0 30 960 20", "500 0 0 32 40 980 35", "500 0 0 64 50 1000 50", "500 0 0 96 60 1020 65",
         "500 0 0 127 70 1040 80",
         "500 4 63 0 30 dead dead", "500 4 63 32 40 1990 40", "500 4 63 64 50 2000 50", "500 4 63 96 60 dead dead",
         "500 4 63 127 70 dead dead"]
BANDS = [f"500 {band} {fine} {1000 + 225 * band + 100 * fine / 63:.3f}" for band in range(8) for fine in (0, 63)]


class TrimTableTest(unittest.TestCase):
    def test_trim_and_input_duty(self):
        trims = trim_table(TRIMS)
        # trim 80 gives 55% at clk_dcc, and a 40% input takes 10% off that
        self.assertEqual(trims.reading(500, 0, 0, 80, 0.5), (10.0, 57.5))
        self.assertEqual(trims.reading(500, 0, 0, 80, 0.4), (-10.0, 42.5))
        self.assertEqual(trims.reading(500, 0, 0, 64, 0.6), (20.0, 65.0))
        self.assertEqual(trims.reading(500, 4, 63, 48, 0.5), (-5.0, 45.0))
        self.assertEqual(trims.reading(500, 4, 63, 64, 0.4), (-10.0, 40.0))

    def test_dead_trim_from_both_sides(self):
        trims = trim_table(TRIMS)
        for trim, duty_in in ((96, 0.5), (100, 0.5), (66, 0.5), (64, 0.52), (0, 0.5), (20, 0.5), (64, 0.38)):
            with self.assertRaises(DeadLine, msg=f"trim {trim}, input {duty_in}"):
                trims.reading(500, 4, 63, trim, duty_in)
        self.assertEqual(trims.reading(500, 4, 63, 32, 0.5), (-10.0, 40.0))

    def test_bands_between_and_beyond(self):
        trims = trim_table(TRIMS)
        self.assertEqual(trims.reading(500, 2, 63, 48, 0.5), (-7.5, 43.75))
        # trim 80 is dead in the lock band: band 1 takes the start setting's reading, band 3 is dead
        self.assertEqual(trims.reading(500, 1, 63, 80, 0.5), (10.0, 57.5))
        for band in (2, 3, 7):
            with self.assertRaises(DeadLine):
                trims.reading(500, band, 63, 80, 0.5)
        self.assertEqual(trims.reading(500, 7, 0, 48, 0.5), (-5.0, 45.0))

    def test_frequencies_between(self):
        lines = TRIMS + [line.replace("500 0 0", "400 0 0").replace(" 1020 ", " 1040 ") for line in TRIMS
                         if line.startswith("500 0 0")]
        trims = trim_table(lines)
        self.assertAlmostEqual(trims.delay_shift_ps(450, 0, 0, 96), 30.0)
        self.assertAlmostEqual(trims.delay_shift_ps(300, 0, 0, 96), 40.0)

    def test_missing_and_garbled(self):
        with self.assertRaises(OSError):
            TrimTable.load("/nonexistent/plant_trim_nokit.txt")
        garbled = [
            TRIMS[:-1] + ["500 4 63 127 70 dead"],
            TRIMS[:-1] + ["500 4 63 127 dead dead dead"],
            TRIMS[:-1] + ["500 4 63 127 70 2010 dead"],
            TRIMS[:-1] + ["500 4 63 12x 70 dead dead"],
            TRIMS[:-1] + ["500 4 63 96 61 dead dead"],
            TRIMS[:-1] + ["500 4 63 128 70 dead dead"],
            [line for line in TRIMS if not line.startswith("500 0 0 64")],
            [line.replace("500 0 0 96 60", "500 0 0 96 45") for line in TRIMS],
            [line.replace("500 4 63 64 50 2000 50", "500 4 63 64 50 dead dead") for line in TRIMS],
            ["# no rows"],
        ]
        for lines in garbled:
            with self.assertRaises(ValueError, msg=str(lines[-1])):
                trim_table(lines)


class TrimPlantTest(unittest.TestCase):
    def plant(self, **settings):
        return Plant(table(BANDS), freq_mhz=500, trims=trim_table(TRIMS), **settings)

    def test_delay_and_duty_follow_the_trim(self):
        plant = self.plant()
        self.assertAlmostEqual(plant.delay_ps(0, 0, 80), 1010.0)
        self.assertAlmostEqual(plant.delay_ps(4, 63, 48), 1995.0)
        self.assertAlmostEqual(plant.error_ps(4, 63, 64), 0.0)
        self.assertTrue(plant.cmp_high(0, 80, 0))
        self.assertFalse(plant.cmp_high(0, 48, 0))
        plant.duty_in = 0.4
        self.assertAlmostEqual(plant.delay_ps(0, 0, 80), 990.0)
        self.assertFalse(plant.cmp_high(0, 80, 0))

    def test_edges(self):
        plant = self.plant()
        self.assertTrue(plant.sample(0, 0, 80)["edges"])
        self.assertEqual(plant.sample(4, 63, 96), {"late": True, "pattern": 0, "cmp_high": False, "edges": False})
        # the last sampled trim stands for the line's own
        with self.assertRaises(DeadLine):
            plant.error_ps(4, 63)
        self.assertTrue(Plant(table(BANDS), freq_mhz=500).sample(4, 63, 96)["edges"])


def scan_table(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return ScanTable.load(handle.name)


# 500 MHz: every band at fine 63, band 0 and the lock band 6 at fine 0 and 32; 400 MHz: band 0 and
# bands 5 to 7, each read 10 ps and 50 ps longer than at 500 MHz at fine 0 and 63
LADDER = ([f"500 {band} 63 {1300 + 100 * band}" for band in range(8)]
          + ["500 0 0 1200", "500 6 0 1800", "500 6 32 1850", "500 7 0 1900"])
NEAR = ["400 0 0 1210", "400 0 63 1350", "400 5 63 1850", "400 6 63 1950", "400 7 63 2050",
        "400 6 0 1810", "400 6 32 1861", "400 7 0 1910"]


class ScanTableTest(unittest.TestCase):
    def test_bands_taken_from_500_mhz(self):
        line = scan_table(LADDER + NEAR)
        self.assertAlmostEqual(line.delay_ps(6, 63, 400), 1950.0)
        self.assertAlmostEqual(line.delay_ps(6, 32, 400), 1861.0)
        # band 3 at fine 63: 50 ps shift at bands 0 and 5, so 1600 + 50
        self.assertAlmostEqual(line.delay_ps(3, 63, 400), 1650.0)
        self.assertIn((400.0, 3, 63), line.derived)
        self.assertNotIn((400.0, 6, 63), line.derived)

    def test_shift_linear_in_band_and_held_beyond(self):
        near = [row for row in NEAR if row != "400 0 63 1350"] + ["400 0 63 1310"]
        line = scan_table(LADDER + near)
        # 10 ps at band 0, 50 ps at band 5: band 2 takes 26 ps, and band 8 would hold band 7's
        self.assertAlmostEqual(line.delay_ps(2, 63, 400), 1500.0 + 26.0)
        self.assertAlmostEqual(line.delay_ps(4, 63, 400), 1700.0 + 42.0)
        more = scan_table(LADDER + near + ["500 9 63 2200"])
        self.assertAlmostEqual(more.delay_ps(9, 63, 400), 2250.0)

    def test_codes_not_read_are_not_scanned(self):
        line = scan_table(LADDER + NEAR)
        with self.assertRaises(NotScanned):
            line.delay_ps(3, 40, 500)
        with self.assertRaises(NotScanned):
            line.delay_ps(3, 0, 400)
        self.assertAlmostEqual(line.delay_ps(0, 63, 400), 1350.0)
        self.assertAlmostEqual(line.delay_ps(0, 0, 400), 1210.0)

    def test_dead_at_500_is_dead_at_the_other_frequencies(self):
        ladder = [row for row in LADDER if not row.startswith("500 3 63")] + ["500 3 63 dead"]
        line = scan_table(ladder + NEAR)
        with self.assertRaises(DeadLine):
            line.delay_ps(3, 63, 400)
        self.assertIsNone(line.derived[(400.0, 3, 63)])

    def test_full_tables_read_as_before(self):
        path = Path(__file__).resolve().parents[1] / "cases" / "plant_tt_025C_1v80.txt"
        full, scanned = LineTable.load(path), ScanTable.load(path)
        self.assertFalse(scanned.derived)
        for freq in (400, 500, 560):
            for band in range(16):
                self.assertEqual(scanned.delay_ps(band, 40, freq), full.delay_ps(band, 40, freq))

    def test_missing_and_garbled(self):
        with self.assertRaises(ValueError):
            scan_table(NEAR)
        with self.assertRaises(ValueError):
            scan_table(LADDER + ["400 0 0 1210"])
        with self.assertRaises(ValueError):
            scan_table(LADDER + NEAR + ["400 7 63 twenty"])
        with self.assertRaises(ValueError):
            scan_table(LADDER + ["500 9 0 2000"])
        with self.assertRaises(OSError):
            ScanTable.load("/nonexistent/plant_nokit.txt")


def trim_points(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return TrimPoints.load(handle.name)


# the trim table's sets read every 16 codes at the start setting and every 8 in the lock band,
# with the lock band dead at trim 80 and garbled readings beyond it
SAMPLED = ["500 0 0 32 40 980 35", "500 0 0 48 45 990 42.5", "500 0 0 64 50 1000 50", "500 0 0 80 55 1010 57.5",
           "500 0 0 96 60 1020 65",
           "500 4 63 48 46 1992 46", "500 4 63 56 48 1996 48", "500 4 63 64 50 2000 50", "500 4 63 72 52 2004 52",
           "500 4 63 80 54 dead dead", "500 4 63 88 56 2100 90"]


class TrimPointsTest(unittest.TestCase):
    def test_between_the_points(self):
        trims = trim_points(SAMPLED)
        self.assertEqual(trims.reading(500, 0, 0, 88, 0.5), (15.0, 61.25))
        self.assertEqual(trims.reading(500, 4, 63, 60, 0.5), (-2.0, 49.0))
        # a 40% input at trim 104 puts clk_dcc at 52%, between the trims read
        self.assertEqual(trims.reading(500, 0, 0, 104, 0.4), (5.0, 53.75))

    def test_one_step_beyond_the_points(self):
        trims = trim_points(SAMPLED)
        # trim 16 reads clk_dcc at 35%, one step below trim 32 along the end segment
        self.assertEqual(trims.reading(500, 0, 0, 16, 0.5), (-30.0, 27.5))
        with self.assertRaises(NotScanned):
            trims.reading(500, 0, 0, 0, 0.5)
        with self.assertRaises(NotScanned):
            trims.reading(500, 0, 0, 64, 0.34)

    def test_dead_trim_and_what_lies_past_it(self):
        trims = trim_points(SAMPLED)
        for trim in (76, 80, 88, 127):
            with self.assertRaises(DeadLine, msg=f"trim {trim}"):
                trims.reading(500, 4, 63, trim, 0.5)
        with self.assertRaises(DeadLine):
            trims.reading(500, 4, 63, 64, 0.53)
        self.assertEqual(trims.reading(500, 4, 63, 40, 0.5), (-12.0, 44.0))

    def test_garbled_rows_fail(self):
        for lines in (SAMPLED + ["500 4 63 96 58 dead"], SAMPLED + ["500 4 63 96 53 dead dead"],
                      [row for row in SAMPLED if not row.startswith("500 0 0 64")], SAMPLED + ["500 0 0 112 x 1030 72"]):
            with self.assertRaises(ValueError, msg=lines[-1]):
                trim_points(lines)

    def test_committed_table_read_on_its_samples(self):
        path = Path(__file__).resolve().parents[1] / "cases" / "plant_trim_tt_025C_1v80.txt"
        full = TrimTable.load(path)
        rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")
                and int(line.split()[3]) % 16 == 0]
        sampled = trim_points(rows)
        for trim in (24, 56, 72, 104):
            shift, duty = sampled.reading(500, 10, 63, trim, 0.5)
            full_shift, full_duty = full.reading(500, 10, 63, trim, 0.5)
            self.assertLess(abs(shift - full_shift), 3.0)
            self.assertLess(abs(duty - full_duty), 0.6)


if __name__ == "__main__":
    unittest.main()
