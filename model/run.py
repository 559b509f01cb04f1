"""Model figures from the plant files that the model bench writes into its run folder.

usage: python3 -m model.run RUN_FOLDER [--package rtl/zebel_pkg.sv]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import figures, jitter, package
from model.loop import REFERENCE_PER_LOGIC
from model.plant import LADDER_MHZ, DutyTable, ScanTable, TrimPoints

BLOCK_KEYS = ("pd_offset_ps", "pd_aperture_ps", "cmp_offset_pct", "cmp_inverted")


def read_blocks(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        try:
            if not equals:
                raise ValueError("no '='")
            values[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected name = number, got {line!r}") from None
    missing = [key for key in BLOCK_KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    # decisions inside the aperture are taken as random, with the aperture as a two-sigma span
    values["pd_sigma_ps"] = values["pd_aperture_ps"] / 2.0
    return values


def _rows(path):
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if text:
            yield number, line, text.split()


def read_isf(path):
    """Rows: node config group count tau_ps sens_ps_per_fc."""
    nodes = {}
    for number, line, fields in _rows(path):
        try:
            if len(fields) != 6 or fields[1] not in ("all", "bank", "mid"):
                raise ValueError
            name, config, group, count = fields[0], fields[1], fields[2], int(fields[3])
            tau, sens = float(fields[4]) * 1e-12, float(fields[5]) * 1e-12 / 1e-15
        except ValueError:
            raise ValueError(f"{path}:{number}: expected node config group count tau_ps sens_ps_per_fc, "
                             f"got {line!r}") from None
        node = nodes.setdefault((name, config), {"name": name, "config": config, "group": group, "count": count,
                                                 "tau_s": [], "sens_s_per_c": []})
        node["tau_s"].append(tau)
        node["sens_s_per_c"].append(sens)
    if not nodes:
        raise ValueError(f"no impulse sensitivities in {path}")
    return nodes


def read_noise(path, nodes):
    """Rows: node config tau_ps level_v freq_hz density_a_per_rthz, one spectrum a forced point."""
    spectra = {}
    for number, line, fields in _rows(path):
        try:
            if len(fields) != 6:
                raise ValueError
            key = (fields[0], fields[1])
            tau, level, freq, value = (float(field) for field in fields[2:])
            spectra.setdefault(key, {}).setdefault(tau * 1e-12, {"level_v": level, "rows": []})["rows"].append(
                (freq, value))
        except ValueError:
            raise ValueError(f"{path}:{number}: expected node config tau_ps level_v freq_hz density_a_per_rthz, "
                             f"got {line!r}") from None
    for key, node in nodes.items():
        if key not in spectra:
            raise ValueError(f"{path}: no noise density for node {key[0]} ({key[1]})")
        node["points"] = []
        node["levels_v"] = []
        for tau, point in sorted(spectra[key].items()):
            rows = sorted(point["rows"])
            node["points"].append((tau, [f for f, _ in rows], [d * d for _, d in rows]))
            node["levels_v"].append(point["level_v"])
    return list(nodes.values())


def read_vctrl(path):
    """Rows: slope NODE tau_ps ps_per_v_code56 ps_per_v_code52, and density freq_hz v_per_rthz."""
    cells, rows = [], []
    for number, line, fields in _rows(path):
        try:
            if fields[0] == "slope" and len(fields) == 5:
                cells.append((float(fields[2]) * 1e-12,
                              {"bank": float(fields[3]) * 1e-12, "mid": float(fields[4]) * 1e-12}))
            elif fields[0] == "density" and len(fields) == 3:
                rows.append((float(fields[1]), float(fields[2])))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: expected a slope or a density row, got {line!r}") from None
    if not cells or len(rows) < 2:
        raise ValueError(f"{path}: needs cell slopes and two or more density points")
    rows.sort()
    return {"cells": cells, "freqs_hz": [f for f, _ in rows], "v2_per_hz": [v * v for _, v in rows]}


INTERPOLATOR_KEYS = ("bank_code", "mid_code", "gain_a", "gain_b")


def read_interpolator(path):
    values = read_keys(path)
    missing = [key for key in INTERPOLATOR_KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def read_keys(path):
    values = {}
    for number, line, fields in _rows(path):
        name, equals, value = " ".join(fields).partition("=")
        try:
            if not equals:
                raise ValueError("no '='")
            values[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected name = number, got {line!r}") from None
    return values


def show(name, value, form="%.3f"):
    print(f"{name} = {form % value}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--package", default=str(package.PACKAGE))
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    constants = package.read(args.package)
    line = ScanTable.load(folder / "line.txt")
    trims = TrimPoints.load(folder / "trim.txt")
    for key in sorted(line.derived):
        freq, band, fine = key
        delay = line.derived[key]
        print(f"taken from {LADDER_MHZ:g} MHz: band {band}, fine {fine} at {freq:g} MHz, "
              f"{'dead' if delay is None else f'{delay:.1f} ps'}")
    duty = DutyTable.load(folder / "duty.txt")
    blocks = read_blocks(folder / "blocks.txt")
    for key in BLOCK_KEYS:
        show(key.replace("pd_", "pd_").replace("cmp_", "cmp_"), blocks[key])

    # lock time from reset, every case printed
    results = figures.lock_time(line, duty, blocks, constants, trims=trims)
    for result in results:
        tag = f"{result['freq_mhz']:.0f} MHz, {round(result['duty_in'] * 100)}% input, seed {result['seed']}"
        time = "none" if result["lock_time_us"] is None else f"{result['lock_time_us']:.3f} us"
        print(f"lock {tag}: {figures.outcome(result)}, {time}, band {result['band']} fine {result['fine']} "
              f"trim {result['trim']}")
    worst = figures.worst_case(results)
    tag = f"{worst['freq_mhz']:.0f} MHz, {round(worst['duty_in'] * 100)}% input, seed {worst['seed']}"
    if worst["lock_time_us"] is None:
        failed = sum(result["lock_time_us"] is None for result in results)
        show("lock_time_us", figures.LOCK_LIMIT_US)
        print(f"lock_time_us is the length of the run, {figures.LOCK_LIMIT_US:g} us: {failed} of {len(results)} "
              f"cases did not lock within it, the first at {tag} ({figures.outcome(worst)})")
    else:
        show("lock_time_us", worst["lock_time_us"])
        print(f"lock_time_us is set at {tag}")
    if blocks["cmp_inverted"]:
        # the same sequence with the comparator's sense as the logic reads it, for comparison
        print("the comparator is high for a duty of ph8 below 50%, the inverse of what the logic reads")
        turned = dict(blocks, cmp_inverted=0)
        other = figures.worst([r["lock_time_us"] for r in figures.lock_time(line, duty, turned, constants,
                                                                            trims=trims)])
        if other is not None:
            show("lock_time_logic_sense_us", other)
        blocks = turned

    # false lock
    cases = figures.false_lock_cases(line, duty, blocks, constants, trims=trims)
    for case in cases:
        print(f"false lock {case['case']} from {case['start']} at {case['freq_mhz']:.0f} MHz: "
              f"{'accepted' if case['accepted'] else 'rejected'}")
    for freq in figures.FREQUENCIES:
        case = next(c for c in cases if c["freq_mhz"] == freq)
        show(f"reach_max_dt_{freq:.0f}", case["reach_max_dt"])
        show(f"reach_min_dt_{freq:.0f}", case["reach_min_dt"])
        if case["reach_max_dt"] < 1.0:
            print(f"at {freq:.0f} MHz no band reaches one period: the longest setting spans "
                  f"{case['reach_max_dt']:.3f} T, so the band search there ends in cal_fail")
        if case["reach_max_dt"] < 2.0:
            print(f"at {freq:.0f} MHz the line reaches {case['reach_max_dt']:.3f} T at most and cannot span two "
                  f"periods; that case runs on the table scaled to 2 T")
    show("false_lock_accepted", figures.false_lock_accepted(cases), "%d")

    # settling from the 50 ps preset, and the locked gear
    try:
        settle = figures.settling(line, duty, blocks, constants)
        show("settling_time_ns", settle["settling_time_ns"], "%.1f")
        show("settling_start_ps", settle["start_ps"], "%.2f")
        show("settling_step_ps", settle["step_ps"], "%.3f")
        show("preset_lock_time_ns", settle["lock_time_ns"], "%.1f")
    except ValueError as error:
        print(f"settling_time_ns is not printed: {error}")
    try:
        dither = figures.locked_dither(line, duty, blocks, constants)
        show("dj_pp_ps", dither["dither_pp_ps"])
        show("dj_rms_ps", dither["dither_rms_ps"])
        show("dj_inband_rms_ps", dither["dither_inband_rms_ps"])
        show("code_change_interval_us", dither["code_change_interval_us"], "%.1f")
        show("code_change_rate_khz", dither["code_change_rate_khz"])
        show("limit_cycle_period_us", dither["limit_cycle_period_us"], "%.1f")
        show("limit_cycle_pp_ps", dither["limit_cycle_pp_ps"])
    except ValueError as error:
        print(f"the dither and limit cycle are not printed: {error}")
    try:
        gear = figures.locked_gear(line, duty, blocks, constants)
        for name, value, form in gear["figures"]:
            show(name, value, form)
        print("\n".join(gear["notes"]))
    except ValueError as error:
        print(f"the slew and step recovery are not printed: {error}")

    # random jitter at 500 MHz
    nodes = read_noise(folder / "noise.txt", read_isf(folder / "isf.txt"))
    vctrl = read_vctrl(folder / "vctrl.txt")
    interpolator = read_interpolator(folder / "interpolator.txt")
    result, worse = jitter.budget(nodes, vctrl, interpolator, 500e6)
    codes = {"bank": int(interpolator["bank_code"]), "mid": int(interpolator["mid_code"])}
    for config in ("bank", "mid"):
        groups, total = result[config]
        print(f"rj at interpolator code {codes[config]}: "
              + ", ".join(f"{group} {rms * 1e12:.3f}" for group, rms in sorted(groups.items())) + " ps")
        show(f"rj_rms_code{codes[config]}_ps", total * 1e12)
    groups, total = result[worse]
    print(f"rj_rms_ps is taken at interpolator code {codes[worse]} "
          f"({'mux7 and mux8 at four units each' if worse == 'mid' else 'mux8 alone'}), the worse of the two")
    for group, rms in sorted(groups.items()):
        show(f"rj_{group}_ps", rms * 1e12)
    show("rj_rms_ps", total * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
