"""The model's settling from the closed-loop bench's preset, on the lock band that bench scanned.

usage: python3 -m model.settle RUN_FOLDER [--package rtl/zebel_pkg.sv]

RUN_FOLDER/model_plant.txt holds one `key value` pair a line and one `code CODE OFFSET_PS` line for
each scanned code of the lock band, the offset being the ph0-to-ph8 delay less one period.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import package
from model.loop import REFERENCE_PER_LOGIC, Loop
from model.plant import DutyTable, Plant

NEEDED = ("period_ps", "band", "preset_code", "lock_code", "ps_per_code", "settle_settling_time_ns")
OPTIONAL = ("pd_offset_ps", "pd_aperture_ps")
INTEGERS = ("band", "preset_code")

# the closed-loop bench halts 16 reference cycles after the lock flag rises and takes the static
# error over that hold
HOLD_CYCLES = 16 // REFERENCE_PER_LOGIC


def read_plant(path):
    path = Path(path)
    values = {}
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        where = f"{path}:{number}"
        try:
            if fields[0] == "code" and len(fields) == 3:
                code, offset = float(fields[1]), float(fields[2])
                if code != int(code) or not 0 <= code <= 63:
                    raise ValueError
                if int(code) in codes:
                    raise ValueError(f"{where}: code {int(code)} given twice")
                codes[int(code)] = offset
                continue
            if len(fields) != 2 or fields[0] not in NEEDED + OPTIONAL:
                raise ValueError
            if fields[0] in values:
                raise ValueError(f"{where}: {fields[0]} given twice")
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            if str(error).startswith(where):
                raise
            raise ValueError(f"{where}: expected 'key value' or 'code CODE OFFSET_PS', got {line!r}") from None
        if not np.isfinite(values.get(fields[0], 0.0)):
            raise ValueError(f"{where}: {fields[0]} is not a finite number")
    missing = [key for key in NEEDED if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for key in INTEGERS:
        if values[key] != int(values[key]):
            raise ValueError(f"{path}: {key} must be a whole number, got {values[key]:g}")
        values[key] = int(values[key])
    if len(codes) < 2:
        raise ValueError(f"{path}: needs two or more code lines, has {len(codes)}")
    if values["period_ps"] <= 0 or values["ps_per_code"] <= 0 or values["settle_settling_time_ns"] <= 0:
        raise ValueError(f"{path}: period_ps, ps_per_code and settle_settling_time_ns must be above zero")
    if not 0 <= values["band"] <= 15 or not 0 <= values["preset_code"] <= 63:
        raise ValueError(f"{path}: band or preset_code out of range")
    values.setdefault("pd_offset_ps", 0.0)
    values.setdefault("pd_aperture_ps", 0.0)
    values["codes"] = dict(sorted(codes.items()))
    return values


class BandTable:
    """ph0 to ph8 in one band, linear between the scanned codes and along the end segments beyond them."""

    def __init__(self, band, period_ps, codes):
        self.band = band
        self.period_ps = period_ps
        self.codes = np.array(list(codes), dtype=float)
        self.offsets = np.array(list(codes.values()), dtype=float)

    def delay_ps(self, band, fine, freq_mhz=None):
        if band != self.band:
            raise ValueError(f"the loop left band {self.band} for band {band}; the file describes one band")
        codes, offsets = self.codes, self.offsets
        if fine < codes[0]:
            slope = (offsets[1] - offsets[0]) / (codes[1] - codes[0])
            offset = offsets[0] + slope * (fine - codes[0])
        elif fine > codes[-1]:
            slope = (offsets[-1] - offsets[-2]) / (codes[-1] - codes[-2])
            offset = offsets[-1] + slope * (fine - codes[-1])
        else:
            offset = np.interp(fine, codes, offsets)
        return self.period_ps + float(offset)


def settling_time_ns(errors, lock_cycle, period_ns, band_ps):
    """Settling as the closed-loop bench reads it.

    Cycle 0 holds the preset and ends on the first update. The static error is the mean over the
    hold after the lock flag rises, and the settling time runs from the first update to the first
    cycle whose error lies within band_ps of it.
    """
    errors = np.asarray(errors, dtype=float)
    if lock_cycle is None:
        raise ValueError("the model does not lock from the preset")
    hold = errors[lock_cycle:lock_cycle + HOLD_CYCLES]
    if len(hold) == 0:
        raise ValueError("the run ends at the lock, with no hold to average")
    static = float(np.mean(hold))
    inside = np.nonzero(np.abs(errors - static) <= band_ps)[0]
    if not len(inside):
        raise ValueError("the error never comes within a step of its locked mean")
    cycle = int(inside[0])
    return max(cycle - 1, 0) * REFERENCE_PER_LOGIC * period_ns, static


def run(values, constants, cycles=2000):
    period_ps = values["period_ps"]
    table = BandTable(values["band"], period_ps, values["codes"])
    plant = Plant(table, freq_mhz=1e6 / period_ps, pd_offset_ps=values["pd_offset_ps"],
                  pd_sigma_ps=values["pd_aperture_ps"] / 2.0, duty=DutyTable())
    loop = Loop(plant, constants)
    trace = loop.run(cycles, preset=(values["band"], values["preset_code"], constants["TRIM_NEUTRAL"]),
                     stop_after_lock=HOLD_CYCLES)
    if trace.cal_fail or trace.hops:
        raise ValueError(f"the loop ran off band {values['band']} from fine {values['preset_code']}")
    time_ns, static = settling_time_ns(trace.error_ps, trace.lock_cycle, period_ps * 1e-3, values["ps_per_code"])
    return {"settling_time_ns": time_ns, "static_ps": static, "start_ps": trace.error_ps[0],
            "lock_cycle": trace.lock_cycle, "lock_fine": trace.fine[trace.lock_cycle]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--package", default=str(package.PACKAGE))
    args = parser.parse_args(argv)
    values = read_plant(Path(args.folder) / "model_plant.txt")
    constants = package.read(args.package)
    result = run(values, constants)
    bench = values["settle_settling_time_ns"]
    error = 100.0 * abs(result["settling_time_ns"] - bench) / bench
    print(f"model_settling_start_ps = {result['start_ps']:.2f}")
    print(f"model_static_error_ps = {result['static_ps']:.2f}")
    print(f"model_lock_fine = {result['lock_fine']}")
    print(f"model_settling_time_ns = {result['settling_time_ns']:.1f}")
    print(f"settling_error_pct = {error:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"model.settle: {error}", file=sys.stderr)
        sys.exit(1)
