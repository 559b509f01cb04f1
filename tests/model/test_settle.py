import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from helpers import CONSTANTS, ROOT

from model import settle

CODES = (8, 16, 24, 32, 40, 48, 56)


def plant_text(preset=23, lock=40.3, step=3.0, band_ps=2.5, settled_ns=200.0, extra="", skip=()):
    lines = [f"period_ps 2000", "band 9", f"preset_code {preset}", f"lock_code {lock}",
             f"ps_per_code {band_ps}", f"settle_settling_time_ns {settled_ns}"]
    lines = [line for line in lines if line.split()[0] not in skip]
    lines += [f"code {code} {(code - lock) * step:.3f}" for code in CODES]
    return "\n".join(lines) + "\n" + extra


def run_folder(text):
    folder = tempfile.mkdtemp()
    (Path(folder) / "model_plant.txt").write_text(text)
    return folder


def command(folder):
    return subprocess.run([sys.executable, "-m", "model.settle", folder], cwd=ROOT, capture_output=True, text=True)


class SettleTest(unittest.TestCase):
    def result(self, text):
        return settle.run(settle.read_plant(Path(run_folder(text)) / "model_plant.txt"), CONSTANTS)

    def test_early_preset(self):
        # code 23 is 51.9 ps early and climbs a code an update; the locked gear holds code 40
        # (-0.9 ps), and code 40 is the first within 2.5 ps of it, sixteen updates after the first
        result = self.result(plant_text(preset=23))
        self.assertAlmostEqual(result["start_ps"], -51.9)
        self.assertEqual(result["lock_fine"], 40)
        self.assertAlmostEqual(result["static_ps"], -0.9)
        self.assertAlmostEqual(result["settling_time_ns"], 16 * 16.0)

    def test_late_preset(self):
        # from code 57 (+50.1 ps) down to code 41 (+2.1 ps), fifteen updates after the first
        result = self.result(plant_text(preset=57))
        self.assertEqual(result["lock_fine"], 41)
        self.assertAlmostEqual(result["static_ps"], 2.1)
        self.assertAlmostEqual(result["settling_time_ns"], 15 * 16.0)

    def test_detector_offset_moves_the_lock_down(self):
        # a detector that reads 6 ps late locks two 3 ps codes lower
        result = self.result(plant_text(preset=23) + "pd_offset_ps 6\n")
        self.assertEqual(result["lock_fine"], 38)
        self.assertAlmostEqual(result["settling_time_ns"], 14 * 16.0)

    def test_period_sets_the_update_time(self):
        text = plant_text(preset=23).replace("period_ps 2000", "period_ps 2500")
        self.assertAlmostEqual(self.result(text)["settling_time_ns"], 16 * 20.0)

    def test_printed_error(self):
        out = command(run_folder(plant_text(preset=23, settled_ns=200.0)))
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("model_settling_time_ns = 256.0", out.stdout)
        self.assertIn("settling_error_pct = 28.0", out.stdout)
        out = command(run_folder(plant_text(preset=23, settled_ns=320.0)))
        self.assertIn("settling_error_pct = 20.0", out.stdout)

    def test_sample_case(self):
        out = command(str(ROOT / "tests" / "cases" / "model_settle"))
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("model_settling_time_ns = 272.0", out.stdout)

    def test_bad_input_fails(self):
        cases = {
            "missing key": plant_text(skip=("ps_per_code",)),
            "missing bench time": plant_text(skip=("settle_settling_time_ns",)),
            "word for a number": plant_text().replace("period_ps 2000", "period_ps two"),
            "short code line": plant_text() + "code 12\n",
            "unknown key": plant_text() + "period_ns 2\n",
            "repeated code": plant_text() + "code 8 -90\n",
            "fractional band": plant_text().replace("band 9", "band 9.5"),
            "one code": "\n".join(plant_text().splitlines()[:7]) + "\n",
            "zero bench time": plant_text(settled_ns=0.0),
        }
        for name, text in cases.items():
            with self.subTest(name):
                out = command(run_folder(text))
                self.assertNotEqual(out.returncode, 0)
                self.assertIn("model_plant.txt", out.stderr)
                self.assertNotIn("settling_error_pct", out.stdout)

    def test_missing_file_fails(self):
        out = command(tempfile.mkdtemp())
        self.assertNotEqual(out.returncode, 0)
        self.assertIn("model_plant.txt", out.stderr)

    def test_comments_and_blank_lines(self):
        text = "# from the loop bench\n\n" + plant_text(preset=23).replace("band 9", "band 9   # lock band")
        self.assertAlmostEqual(self.result(text)["settling_time_ns"], 256.0)

    def test_no_lock_within_the_band_fails(self):
        # a fine code that lowers the delay drives the loop off the band
        with self.assertRaises(ValueError):
            self.result(plant_text(preset=23, step=-3.0))


if __name__ == "__main__":
    unittest.main()
