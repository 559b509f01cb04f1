import tempfile
import unittest
from pathlib import Path

from helpers import ROOT

from model import figures, package
from model.plant import DeadLine, DutyTable, LineTable, ScanTable, TrimPoints, TrimTable

CASES = ROOT / "tests" / "cases"
BLOCKS = {"pd_offset_ps": 0.55, "pd_aperture_ps": 0.0, "pd_sigma_ps": 0.0, "cmp_offset_pct": 0.2}


def lock_band(line, freq):
    for band in range(16):
        try:
            if line.delay_ps(band, 63, freq) >= 1e6 / freq:
                return band
        except DeadLine:
            pass
    return 15


def write(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


class ScannedSettingsTest(unittest.TestCase):
    """The measured tables of tt_025C_1v80 cut down to the settings that the model bench scans must
    give the sequence what the whole tables give it."""

    def test_sequence_reads_only_scanned_settings(self):
        full = LineTable.load(CASES / "plant_tt_025C_1v80.txt")
        trims = TrimTable.load(CASES / "plant_trim_tt_025C_1v80.txt")
        keep = set()
        for freq in (400.0, 500.0, 560.0):
            band = lock_band(full, freq)
            if freq == 500.0:
                keep |= {(freq, other, 63) for other in range(16)}
            else:
                keep |= {(freq, 0, 63)} | {(freq, other, 63) for other in (band - 1, band, band + 1) if 0 <= other <= 15}
            keep |= {(freq, 0, 0), (freq, band, 0), (freq, band + 1, 0), (freq, band + 1, 63)}
            keep |= {(freq, band, code) for code in ((8, 16, 24, 32, 40, 48, 56) if freq == 500.0 else (16, 32, 48))}
        rows = [f"{freq:g} {band} {fine} {delay:.3f}" for freq in full.freqs for band, curve in full.curves[freq].items()
                for fine, delay in curve if (freq, band, fine) in keep]
        points = []
        for (freq, band, fine), group in trims.sets.items():
            codes = set(range(16, 113, 16)) if band == 0 else set(range(24, 113, 16)) | {64, 127}
            for trim, dcc, delay, duty in zip(group.trims, group.dcc, group.delays, group.duties):
                if trim in codes:
                    points.append(f"{freq:g} {band} {fine} {trim} {dcc:.3f} {'dead' if delay is None else delay} "
                                  f"{'dead' if duty is None else duty}")
        scanned = ScanTable.load(write(rows))
        sampled = TrimPoints.load(write(points))
        constants = package.read(package.PACKAGE)
        whole = figures.lock_time(full, DutyTable(), BLOCKS, constants, trims=trims, seeds=(1,))
        cut = figures.lock_time(scanned, DutyTable(), BLOCKS, constants, trims=sampled, seeds=(1,))
        for a, b in zip(whole, cut):
            self.assertEqual(figures.outcome(a), figures.outcome(b))
            self.assertEqual(a["band"], b["band"])
            self.assertLessEqual(abs(a["trim"] - b["trim"]), 2)
            if a["lock_time_us"] is not None:
                self.assertAlmostEqual(a["lock_time_us"], b["lock_time_us"], delta=0.05)
        cases = figures.false_lock_cases(scanned, DutyTable(), BLOCKS, constants, trims=sampled)
        self.assertEqual(figures.false_lock_accepted(cases), 0)


if __name__ == "__main__":
    unittest.main()
