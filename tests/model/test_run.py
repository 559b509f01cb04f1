import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from helpers import ROOT

GROUPS = ("dcc", "split", "lead", "line", "tap", "mux", "pi")


def folder(line_rows):
    path = Path(tempfile.mkdtemp())
    (path / "line.txt").write_text("\n".join(line_rows) + "\n")
    (path / "duty.txt").write_text("0 16 35.6\n0 64 50.0\n0 112 64.4\n")
    (path / "trim.txt").write_text("\n".join(trim_rows(line_rows)) + "\n")
    (path / "blocks.txt").write_text("pd_offset_ps = 0.5\npd_aperture_ps = 0.2\ncmp_offset_pct = 0.1\ncmp_inverted = 0\n")
    isf, noise = [], []
    nodes = [(f"n{index}", group, "all") for index, group in enumerate(GROUPS) if group != "pi"]
    nodes += [("p", "pi", "bank"), ("p", "pi", "mid")]
    for node, group, config in nodes:
        for tau, sens in ((-20, 0.0), (0, 2.0), (20, 0.0)):
            isf.append(f"{node} {config} {group} 1 {tau} {sens}")
        for tau in (-10, 10):
            noise += [f"{node} {config} {tau} 0.9 1e3 1e-11", f"{node} {config} {tau} 0.9 1e9 1e-12"]
    (path / "isf.txt").write_text("\n".join(isf) + "\n")
    (path / "noise.txt").write_text("\n".join(noise) + "\n")
    (path / "vctrl.txt").write_text("slope xline.ph4 -500 50 50\nslope xline.ph8 -100 50 25\n"
                                    "density 1e3 1e-6\ndensity 1e9 1e-8\n")
    (path / "interpolator.txt").write_text("bank_code = 56\nmid_code = 52\ngain_a = 0.5\ngain_b = 0.5\n")
    return path


def trim_rows(line_rows, lock_band=2):
    """The start setting and the lock band at fine 63, the delay held and ph8 at clk_dcc's duty."""
    delays = {tuple(row.split()[:3]): row.split()[3] for row in line_rows}
    rows = []
    for freq in (400, 500, 560):
        for band, fine in ((0, 0), (lock_band, 63)):
            for trim in range(16, 113, 16):
                dcc = 50.0 + 0.25 * (trim - 64)
                rows.append(f"{freq} {band} {fine} {trim} {dcc:.3f} {delays[(str(freq), str(band), str(fine))]} {dcc:.3f}")
    return rows


def linear_rows(step_ps=5.0, lock_band=2, lock_code=31.5):
    rows = []
    for freq in (400, 500, 560):
        period = 1e6 / freq
        for band in range(16):
            bottom = period + (band - lock_band) * 43 * step_ps - lock_code * step_ps
            for fine in (0, 63):
                rows.append(f"{freq} {band} {fine} {bottom + fine * step_ps:.3f}")
    return rows


def model(path):
    return subprocess.run([sys.executable, "-m", "model.run", str(path)], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return values


class RunTest(unittest.TestCase):
    def test_locking_plant_prints_every_row(self):
        out = model(folder(linear_rows()))
        self.assertEqual(out.returncode, 0, out.stderr)
        values = figures(out.stdout)
        for name in ("lock_time_us", "false_lock_accepted", "rj_rms_ps", "rj_rms_code52_ps", "rj_vctrl_ps",
                     "settling_time_ns"):
            self.assertIn(name, values)
        self.assertFalse([name for name in values if name.startswith("bandwidth")])
        # 3 release cycles and 16 + 3B + 8 x 3 + 6B + 8 + 24 + 6 with B = 16, at 20 ns a cycle
        self.assertEqual(values["lock_time_us"], "4.500")
        self.assertEqual(values["false_lock_accepted"], "0")

        # a 5 ps step, one an update of 16 ns or of 4096 decisions, and two and three
        # accumulators for 10 and 20 ps
        self.assertEqual(values["slew_fast_ps_per_us"], "312.50")
        self.assertEqual(values["slew_locked_ps_per_us"], "0.07629")
        self.assertEqual(values["limit_cycle_period_us"], "131.1")
        self.assertEqual(values["limit_cycle_pp_ps"], "5.000")
        self.assertEqual(values["recovery_10ps_us"], "131.1")
        self.assertEqual(values["recovery_20ps_us"], "196.6")
        self.assertEqual(values["recovery_20ps_fast_gear"], "1")
        self.assertEqual(values["recovery_20ps_lock_held"], "1")
        self.assertIn("recovery from -20 ps", out.stdout)

    def test_line_short_of_a_period_prints_the_run_length(self):
        # every band short of one period: the band search ends in cal_fail at every frequency
        rows = [f"{freq} {band} {fine} {0.5e6 / freq + band * 10 + fine:.3f}"
                for freq in (400, 500, 560) for band in range(16) for fine in (0, 63)]
        out = model(folder(rows))
        self.assertEqual(out.returncode, 0, out.stderr)
        values = figures(out.stdout)
        self.assertEqual(values["lock_time_us"], "20.000")
        self.assertIn("45 of 45 cases did not lock within it", out.stdout)
        self.assertIn("at 500 MHz no band reaches one period", out.stdout)
        self.assertIn("settling_time_ns is not printed", out.stdout)
        self.assertIn("the slew and step recovery are not printed: no band reaches one period", out.stdout)
        self.assertNotIn("recovery_20ps_us", values)
        self.assertIn("rj_rms_ps", values)
        self.assertIn("false_lock_accepted", values)

    def test_string_upside_down_prints_the_run_length(self):
        rows = []
        for row in linear_rows():
            freq, band, fine, delay = row.split()
            rows.append(f"{freq} {band} {63 - int(fine)} {delay}")
        values = figures(model(folder(rows)).stdout)
        self.assertEqual(values["lock_time_us"], "20.000")

    def test_missing_file_fails(self):
        for name in ("noise.txt", "trim.txt", "line.txt"):
            path = folder(linear_rows())
            (path / name).unlink()
            out = model(path)
            self.assertNotEqual(out.returncode, 0)
            self.assertIn(name, out.stderr)

    def test_every_lock_case_is_printed(self):
        out = model(folder(linear_rows()))
        cases = [line for line in out.stdout.splitlines() if line.startswith("lock ") and " seed " in line]
        self.assertEqual(len(cases), 45)
        self.assertIn("lock 560 MHz, 60% input, seed 5: lock, 3.214 us, band 2 fine", out.stdout)
        self.assertIn("lock_time_us is set at 400 MHz", out.stdout)

    def test_garbled_trim_table_fails(self):
        path = folder(linear_rows())
        with open(path / "trim.txt", "a") as handle:
            handle.write("500 2 63 72 51.0 dead\n")
        out = model(path)
        self.assertNotEqual(out.returncode, 0)
        self.assertIn("trim.txt", out.stderr)


if __name__ == "__main__":
    unittest.main()
