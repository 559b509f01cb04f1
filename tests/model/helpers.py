import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import DutyTable, LineTable  # noqa: E402

CONSTANTS = {
    "FINE_BITS": 6, "FINE_MAX": 63, "TRIM_BITS": 7, "TRIM_MAX": 127, "TRIM_NEUTRAL": 64, "BAND_MAX": 15,
    "START_CYCLES": 16, "START_BAND": 0, "TRIM_CYCLES_PER_BIT": 16, "START_TRIM_BITS": 3,
    "LOCK_TRIM_BITS": 6,
    "BAND_SETTLE_CYCLES": 4, "BAND_DECISIONS": 4, "BAND_LATE_VOTES": 3,
    "FINE_CYCLES_PER_BIT": 4, "FINE_SKIP_CYCLES": 1, "END_UPDATES": 2,
    "LOCK_WINDOW": 16, "LOCK_REVERSALS": 4, "LOCKED_DEPTH": 4096, "RELOCK_STEPS": 8, "STEADY_STEPS": 3,
    "WALK_UPDATES": 64, "LOSS_PATTERNS": 2,
    "TRACK_CYCLES": 64, "LINE_SYNC_STAGES": 2,
}

BLOCKS = {"pd_offset_ps": 0.0, "pd_aperture_ps": 0.0, "pd_sigma_ps": 0.0, "cmp_offset_pct": 0.0}


def write(text, suffix=".txt"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def linear_line(lock_band=2, lock_code=31.5, step_ps=5.0, freqs=(400.0, 500.0, 560.0), band_step=None):
    """Bands spaced so that at every frequency the lock lies in lock_band at lock_code.

    Each band spans 63 steps, and the next band starts 20 codes below the top of the last.
    """
    points = []
    band_step = band_step if band_step is not None else 43 * step_ps
    for freq in freqs:
        period = 1e6 / freq
        for band in range(16):
            bottom = period + (band - lock_band) * band_step - lock_code * step_ps
            for fine in (0, 63):
                points.append((freq, band, fine, bottom + fine * step_ps))
    return LineTable(points, "linear")


def flat_duty():
    return DutyTable([(0, 0, 50.0 - 64 * 0.3), (0, 127, 50.0 + 63 * 0.3)])
