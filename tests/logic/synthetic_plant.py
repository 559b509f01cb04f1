#!/usr/bin/env python3
"""Writes the synthetic line tables of the logic bench into tests/cases/."""

from pathlib import Path

CASES = Path(__file__).resolve().parents[1] / "cases"
CODES = list(range(0, 64, 4)) + [63]


def fine_curve(code, span):
    # gentle upward curve, as the latch clamp gives
    x = code / 63.0
    return 1.0 + span * (0.8 * x + 0.2 * x * x)


def write(name, title, bands, freqs, dead_above_ps=None):
    lines = [f"# synthetic line table, not from a scan: {title}; written by tests/logic/synthetic_plant.py",
             "# freq_mhz band fine delay_ps"]
    for freq, scale in freqs:
        for band, (start, span) in enumerate(bands):
            for code in CODES:
                delay = start * scale * fine_curve(code, span)
                dead = dead_above_ps is not None and delay > dead_above_ps
                lines.append(f"{freq:g} {band} {code} " + ("dead" if dead else f"{delay:.2f}"))
    (CASES / name).write_text("\n".join(lines) + "\n")


def main():
    # bands 7.5% apart with a 12% span, about 37% overlap, and the line a little
    # slower at low input frequency as C1's wrap makes it
    typical = [(1450.0 * 1.075 ** band, 0.12) for band in range(16)]
    write("plant_synthetic.txt", "16 bands 7.5% apart, 12% span a band", typical,
          [(400, 1.02), (500, 1.0), (560, 0.988)])

    # the same line at 500 MHz losing its edges past 2000 ps, so band 3, the first late band at
    # fine 63, is dead there and band 2 is the last valid early band
    write("plant_dead.txt", "the 500 MHz bands above, dead past 2000 ps", typical, [(500, 1.0)],
          dead_above_ps=2000.0)

    # bands 13.5% apart with a 20% span, so the first late band at fine 63 can
    # sit 13% above the period
    wide = [(1003.0 * 1.135 ** band, 0.20) for band in range(16)]
    write("plant_step135.txt", "16 bands 13.5% apart, 20% span a band", wide, [(500, 1.0)])


if __name__ == "__main__":
    main()
