#!/usr/bin/env python3
"""Writes the synthetic line and trim tables of the logic bench into tests/cases/."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import LineTable  # noqa: E402

CASES = ROOT / "tests" / "cases"
CODES = list(range(0, 64, 4)) + [63]
TRIMS = list(range(0, 128, 4)) + [127]


def fine_curve(code, span):
    # gentle upward curve, as the latch clamp gives
    x = code / 63.0
    return 1.0 + span * (0.8 * x + 0.2 * x * x)


def line_delay(bands, scale, band, code):
    start, span = bands[band]
    return start * scale * fine_curve(code, span)


def write(name, title, bands, freqs, dead_above_ps=None):
    lines = [f"# synthetic line table, not from a scan: {title}; written by tests/logic/synthetic_plant.py",
             "# freq_mhz band fine delay_ps"]
    for freq, scale in freqs:
        for band in range(len(bands)):
            for code in CODES:
                delay = line_delay(bands, scale, band, code)
                dead = dead_above_ps is not None and delay > dead_above_ps
                lines.append(f"{freq:g} {band} {code} " + ("dead" if dead else f"{delay:.2f}"))
    (CASES / name).write_text("\n".join(lines) + "\n")


@dataclass
class Setting:
    """One measured setting of a trim table. ph8's duty is 50% where clk_dcc's duty is centre_pct
    and moves by gain for each 1% at clk_dcc, the delay moves by shift_ps_per_pct, and the line
    carries edges while clk_dcc's duty lies within live_pct of 50%."""
    band: int
    fine: int
    delay_ps: float
    centre_pct: float
    gain: float = 1.5
    shift_ps_per_pct: float = -8.0
    live_pct: float = 30.0


def dcc_pct(trim):
    # the corrector's duty with a 50% input, slightly curved toward the ends
    step = trim - 64
    return 50.0 + 0.25 * step - 2e-6 * step ** 3


def trim_rows(freq, setting, dead_above_ps=None):
    """Rows stepped outward from trim 64, each direction dead from its first dead code on."""
    rows = {}
    for direction in (range(64, -1, -4), [*range(64, 128, 4), 127]):
        dead = False
        for trim in direction:
            x = dcc_pct(trim)
            delay = setting.delay_ps + setting.shift_ps_per_pct * (x - 50.0)
            duty = 50.0 + setting.gain * (x - setting.centre_pct)
            dead = dead or abs(x - 50.0) > setting.live_pct or not 0 < duty < 100 \
                or (dead_above_ps is not None and delay > dead_above_ps)
            rows[trim] = f"{freq:g} {setting.band} {setting.fine} {trim} {x:.3f} " + \
                ("dead dead" if dead else f"{delay:.2f} {duty:.3f}")
    return [rows[trim] for trim in sorted(rows)]


def write_trims(name, title, settings, dead_above_ps=None):
    lines = [f"# synthetic trim table, not from a scan: {title}; written by tests/logic/synthetic_plant.py",
             "# freq_mhz band fine trim dcc_pct delay_ps duty_pct"]
    for freq, setting in settings:
        lines += trim_rows(freq, setting, dead_above_ps)
    (CASES / name).write_text("\n".join(lines) + "\n")


def lock_band(bands, freq, scale, dead_above_ps=None):
    """The first band whose fine 63 reaches a period and is live, band 15 where none is."""
    for band in range(len(bands)):
        delay = line_delay(bands, scale, band, 63)
        if delay >= 1e6 / freq and (dead_above_ps is None or delay <= dead_above_ps):
            return band
    return len(bands) - 1


def measured(bands, freqs, start, lock, dead_above_ps=None):
    """The start setting and the lock band at each frequency, as make plant-tables measures them."""
    settings = []
    for freq, scale in freqs:
        band = lock_band(bands, freq, scale, dead_above_ps)
        settings.append((freq, Setting(0, 0, line_delay(bands, scale, 0, 0), **start)))
        settings.append((freq, Setting(band, 63, line_delay(bands, scale, band, 63), **lock)))
    return settings


def main():
    # bands 7.5% apart with a 12% span, about 37% overlap, and the line a little
    # slower at low input frequency as C1's wrap makes it
    typical = [(1450.0 * 1.075 ** band, 0.12) for band in range(16)]
    freqs = [(400, 1.02), (500, 1.0), (560, 0.988)]
    write("plant_synthetic.txt", "16 bands 7.5% apart, 12% span a band", typical, freqs)

    # the same line at 500 MHz losing its edges past 2000 ps, so band 3, the first late band at
    # fine 63, is dead there and band 2 is the last valid early band
    write("plant_dead.txt", "the 500 MHz bands above, dead past 2000 ps", typical, [(500, 1.0)],
          dead_above_ps=2000.0)

    # bands 13.5% apart with a 20% span, so the first late band at fine 63 can
    # sit 13% above the period
    wide = [(1003.0 * 1.135 ** band, 0.20) for band in range(16)]
    write("plant_step135.txt", "16 bands 13.5% apart, 20% span a band", wide, [(500, 1.0)])

    # ph8 reads 50% at 51% from the corrector in band 0 and at 50% in the lock band, which about
    # doubles a duty error and lives within 14% of 50%
    start = dict(centre_pct=51.0, gain=1.5, live_pct=30.0)
    lock = dict(centre_pct=50.0, gain=2.0, live_pct=14.0)
    write_trims("plant_trim_synthetic.txt", "start setting and lock band of plant_synthetic.txt",
                measured(typical, freqs, start, lock))
    write_trims("plant_trim_dead.txt", "start setting and lock band of plant_dead.txt",
                measured(typical, [(500, 1.0)], start, lock, 2000.0), dead_above_ps=2000.0)
    write_trims("plant_trim_step135.txt", "start setting and lock band of plant_step135.txt",
                measured(wide, [(500, 1.0)], start, lock))

    # lock bands whose 50% lies 16 codes above and 24 below the start result (72), and 40 above
    # and 48 below it, beyond the lock-band search's window; each 50% sits half a code above its code
    for name, code, about in (("far_up", 88, "16 codes above"), ("far_down", 48, "24 codes below"),
                              ("edge_up", 112, "40 codes above"), ("edge_down", 24, "48 codes below")):
        centre = (dcc_pct(code) + dcc_pct(code + 1)) / 2
        # a lock band this far off needs a low duty gain, or its pattern reads invalid at the start result
        gain = lock["gain"] if name.startswith("far") else 0.6
        write_trims(f"plant_trim_{name}.txt", f"plant_synthetic.txt with the lock band's 50% {about} "
                    "the start result", measured(typical, freqs, start, dict(lock, centre_pct=centre, gain=gain)))

    write_band_early()


def write_band_early(corner="tt_025C_1v80", freq=400.0):
    """A trim table for the measured line of corner whose start result makes the band below the lock
    band late at fine 63, and whose lock-band trim makes it early again, so that the band read again
    moves up one band. The delay's slope is set midway between the two that do so."""
    line = LineTable.load(CASES / f"plant_{corner}.txt")
    period = 1e6 / freq
    lock = next((band for band in line.bands if line.delay_ps(band, 63, freq) >= period), line.bands[-1])
    band = lock - 1
    gap = period - line.delay_ps(band, 63, freq)
    start = Setting(0, 0, line.delay_ps(0, 0, freq), centre_pct=45.0)
    trimmed = Setting(band, 63, line.delay_ps(band, 63, freq), centre_pct=46.1, gain=2.0, live_pct=14.0)
    # the start result is 40 (44.03% at clk_dcc) and the lock-band trim 48 (46.01%)
    at_start, at_lock = dcc_pct(40) - 50.0, dcc_pct(48) - 50.0
    start.shift_ps_per_pct = trimmed.shift_ps_per_pct = (gap / at_start + gap / at_lock) / 2
    write_trims("plant_trim_band_early.txt", f"plant_{corner}.txt at {freq:g} MHz with band {band} late at "
                "fine 63 only at the start result", [(freq, start), (freq, trimmed)])

if __name__ == "__main__":
    main()
