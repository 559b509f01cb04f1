"""Lock transient of the closed loop from a loop bench run folder (loop.txt, written by zebel_bench.tcl)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def crossings(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main(folder, output, title):
    table = np.loadtxt(Path(folder) / "loop.txt")
    if table.ndim != 2 or table.shape[1] != 14:
        raise SystemExit(f"{folder}/loop.txt is not a loop bench table")
    time, tap0, tap8, lock, code = table[:, 0], table[:, 1], table[:, 3], table[:, 7], table[:, 9]
    vdd = max(tap0.max(), 1.0)
    reference = crossings(time, tap0, vdd / 2)
    feedback = crossings(time, tap8, vdd / 2)
    nearest = reference[np.clip(np.searchsorted(reference, feedback), 1, len(reference) - 1)]
    previous = reference[np.clip(np.searchsorted(reference, feedback) - 1, 0, len(reference) - 1)]
    nearest = np.where(abs(feedback - previous) < abs(feedback - nearest), previous, nearest)
    error = (feedback - nearest) * 1e12
    keep = abs(error) < 500

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.plot(feedback[keep] * 1e9, error[keep], ".", markersize=2)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("ph8 - ph0 (ps)")
    top.set_ylim(-80, 80)
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e9, code, label="fine code")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    lock_axis = bottom.twinx()
    lock_axis.plot(time * 1e9, lock / vdd, color="tab:red", linewidth=0.8)
    lock_axis.set_ylabel("lock", color="tab:red")
    lock_axis.set_ylim(-0.1, 1.1)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: lock_transient.py RUN_FOLDER OUTPUT.png TITLE")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
