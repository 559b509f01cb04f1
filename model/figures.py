"""Loop figures of the model: lock time, false lock, settling, bandwidth and dither."""

import numpy as np

from model.loop import RELEASE_CYCLES, REFERENCE_PER_LOGIC, Loop
from model.plant import DeadLine, NotScanned, Plant
from model.settle import settling_time_ns

FREQUENCIES = (400.0, 500.0, 560.0)
INPUT_DUTIES = (0.4, 0.5, 0.6)
LOCK_LIMIT_US = 20.0
# detector noise seeds of the lock-time cases
SEEDS = (1, 2, 3, 4, 5)


def make_plant(line, duty, blocks, freq_mhz, duty_in=0.5, delay_scale=1.0, seed=1, trims=None):
    return Plant(line, freq_mhz=freq_mhz, duty_in=duty_in, pd_offset_ps=blocks["pd_offset_ps"],
                 pd_sigma_ps=blocks.get("pd_sigma_ps", 0.0), duty=duty,
                 cmp_offset_pct=blocks["cmp_offset_pct"], delay_scale=delay_scale, seed=seed,
                 cmp_inverted=bool(blocks.get("cmp_inverted", 0)), trims=trims)


def lock_time(line, duty, blocks, constants, freqs=FREQUENCIES, duty_ins=INPUT_DUTIES, limit_us=LOCK_LIMIT_US,
              seeds=SEEDS, trims=None):
    """Lock time from reset for every frequency, input duty and detector noise seed; None where
    lock never comes."""
    results = []
    for freq in freqs:
        for duty_in in duty_ins:
            for seed in seeds:
                plant = make_plant(line, duty, blocks, freq, duty_in, seed=seed, trims=trims)
                loop = Loop(plant, constants)
                cycles = int(limit_us / loop.logic_period_us())
                trace = loop.run(cycles, stop_after_lock=0)
                time = None if trace.lock_cycle is None else \
                    (trace.lock_cycle + RELEASE_CYCLES) * loop.logic_period_us()
                results.append({"freq_mhz": freq, "duty_in": duty_in, "seed": seed, "lock_time_us": time,
                                "band": trace.band[-1], "fine": trace.fine[-1], "trim": trace.trim[-1],
                                "cal_fail": trace.cal_fail, "dcc_fail": trace.dcc_fail})
    return results


def outcome(result):
    if result["lock_time_us"] is not None:
        return "lock"
    return "cal_fail" if result["cal_fail"] else "dcc_fail" if result["dcc_fail"] else "no lock"


def worst_case(results):
    """The case that sets lock_time_us: the first of the cases without lock, or else the longest."""
    if not results:
        raise ValueError("no lock cases to take the worst of")
    missing = [result for result in results if result["lock_time_us"] is None]
    if missing:
        return missing[0]
    return max(results, key=lambda result: result["lock_time_us"])


def worst(values):
    """Largest value; a missing value (no lock) is worse than any number."""
    if not values:
        raise ValueError("no values to take the worst of")
    if any(value is None for value in values):
        return None
    return max(values)


def live_delay(line, band, fine, freq):
    """Delay in ps, or None where the line carries no edges or the scan did not read the setting."""
    try:
        return line.delay_ps(band, fine, freq)
    except (DeadLine, NotScanned):
        return None


def reach(line, freq):
    """Longest and shortest live delay over the bands, as shares of the period."""
    period = 1e6 / freq
    longest = [live_delay(line, band, 63, freq) for band in line.bands]
    shortest = [live_delay(line, band, 0, freq) for band in line.bands]
    longest = [value for value in longest if value is not None]
    shortest = [value for value in shortest if value is not None]
    if not longest or not shortest:
        raise ValueError(f"the line carries no edges in any band at {freq:g} MHz")
    return max(longest) / period, min(shortest) / period


def false_lock_cases(line, duty, blocks, constants, freqs=FREQUENCIES, limit_us=20.0, trims=None):
    """Plants whose delay puts the BBPD's lock point at no period and at two periods.

    The line's own table is scaled so that band 0 spans about 0.3 T (no period) or centres fine 32
    on 2 T (two periods), and each runs from reset and from a preset at the false point.
    """
    cases = []
    for freq in freqs:
        period = 1e6 / freq
        base = line.delay_ps(0, 32, freq)
        longest, shortest = reach(line, freq)
        for name, scale in (("no_period", 0.3 / longest), ("two_periods", 2.0 * period / base)):
            for start in ("reset", "preset"):
                plant = make_plant(line, duty, blocks, freq, delay_scale=scale, trims=trims)
                loop = Loop(plant, constants)
                cycles = int(limit_us / loop.logic_period_us())
                preset = (0, 32, constants["TRIM_NEUTRAL"]) if start == "preset" else None
                trace = loop.run(cycles, preset=preset)
                # no lock is right on these plants, so any lock is a false one
                accepted = trace.lock_cycle is not None
                cases.append({"freq_mhz": freq, "case": name, "start": start, "accepted": accepted,
                              "reach_max_dt": longest, "reach_min_dt": shortest})
    return cases


def false_lock_accepted(cases):
    """Cases that ever set lock, summed over frequencies, plants and starts."""
    if not cases:
        raise ValueError("no false-lock cases to sum")
    return sum(bool(case["accepted"]) for case in cases)


def preset_code(line, freq, band, target_ps):
    """Fine code nearest target_ps of error in band, or None where the band does not reach it."""
    period = 1e6 / freq
    errors = np.array([line.delay_ps(band, fine, freq) - period for fine in range(64)])
    if not errors.min() <= target_ps <= errors.max():
        return None
    return int(np.argmin(np.abs(errors - target_ps)))


def lock_band(line, freq):
    """First band, counted upward, whose fine 63 reaches one period."""
    period = 1e6 / freq
    for band in line.bands:
        delay = live_delay(line, band, 63, freq)
        if delay is not None and delay >= period:
            return band
    return None


def step_at_lock(line, freq, band):
    """Delay change of one fine code where the band crosses one period."""
    period = 1e6 / freq
    delays = np.array([line.delay_ps(band, fine, freq) for fine in range(64)])
    crossing = int(np.clip(np.searchsorted(delays, period), 1, 63))
    return float(delays[crossing] - delays[crossing - 1])


def step_at_end(line, freq):
    """Delay change of the last fine code of the last band."""
    band = line.bands[-1]
    return abs(float(line.delay_ps(band, 63, freq) - line.delay_ps(band, 62, freq)))


def settling(line, duty, blocks, constants, freq=500.0, start_ps=-50.0, cycles=400):
    """Settling from a preset start_ps from lock, as the closed-loop bench measures it.

    The time runs from the first update until the error first comes within one fine step of its
    locked mean.
    """
    band = lock_band(line, freq)
    if band is None:
        raise ValueError(f"no band reaches one period at {freq:g} MHz")
    code = preset_code(line, freq, band, start_ps)
    if code is None:
        code = preset_code(line, freq, band, -start_ps)
        start_ps = -start_ps
    if code is None:
        raise ValueError(f"no code of band {band} lies {abs(start_ps):g} ps from lock at {freq:g} MHz")
    plant = make_plant(line, duty, blocks, freq)
    loop = Loop(plant, constants)
    trace = loop.run(cycles, preset=(band, code, constants["TRIM_NEUTRAL"]))
    if trace.lock_cycle is None:
        raise ValueError(f"the model does not lock from the preset at {freq:g} MHz")
    step = step_at_lock(line, freq, band)
    period_ns = 1e3 / freq
    settling_ns, static = settling_time_ns(trace.error_ps, trace.lock_cycle, period_ns, step)
    return {"band": band, "code": code, "start_ps": float(trace.error_ps[0]), "step_ps": step,
            "settling_time_ns": settling_ns,
            "lock_time_ns": trace.lock_cycle * REFERENCE_PER_LOGIC * period_ns,
            "static_ps": static}


def inband_rms(sequence, rate_hz, low_hz=10e3, high_hz=250e6):
    """Rms of a sampled sequence between two frequencies, from its periodogram."""
    values = np.asarray(sequence, dtype=float)
    values = values - values.mean()
    count = len(values)
    if count < 4:
        raise ValueError("too short a sequence")
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    freqs = np.fft.rfftfreq(count, 1.0 / rate_hz)
    # one-sided power: bins other than dc and Nyquist count twice
    power = spectrum / count ** 2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    keep = (freqs >= low_hz) & (freqs <= high_hz)
    return float(np.sqrt(power[keep].sum()))


def locked_dither(line, duty, blocks, constants, freq=500.0, periods=6):
    """The locked gear's code dither from a lock at the lock band, run over several limit cycles."""
    band = lock_band(line, freq)
    if band is None:
        raise ValueError(f"no band reaches one period at {freq:g} MHz")
    code = preset_code(line, freq, band, 0.0)
    if code is None:
        raise ValueError(f"no code of band {band} lies at one period at {freq:g} MHz")
    plant = make_plant(line, duty, blocks, freq)
    loop = Loop(plant, constants)
    depth = constants["LOCKED_DEPTH"]
    cycles = periods * 2 * depth + 200
    trace = loop.run(cycles, preset=(band, code, constants["TRIM_NEUTRAL"]))
    if trace.lock_cycle is None:
        raise ValueError(f"the model does not lock at {freq:g} MHz")
    start = trace.lock_cycle
    errors = np.array(trace.error_ps[start:])
    codes = np.array(trace.fine[start:]) + 64 * np.array(trace.band[start:])
    logic_hz = freq * 1e6 / REFERENCE_PER_LOGIC
    changes = np.nonzero(np.diff(codes))[0]
    if len(changes) < 3:
        raise ValueError(f"the locked code changed {len(changes)} times in {len(codes)} cycles")
    # the first interval starts from an empty accumulator, so the median of the rest is taken
    interval_us = float(np.median(np.diff(changes))) / logic_hz * 1e6
    return {"dither_pp_ps": float(errors.max() - errors.min()),
            "dither_rms_ps": float(np.std(errors)),
            "dither_inband_rms_ps": inband_rms(errors, logic_hz),
            "code_change_interval_us": interval_us,
            "code_change_rate_khz": 1e3 / interval_us,
            "step_ps": step_at_lock(line, freq, band)}


def bandwidth(step_ps, depth, logic_hz, sigma_ps):
    """-3 dB corner of the loop with the detector linearised by Gaussian timing spread sigma_ps.

    A bang-bang detector with Gaussian spread has the slope 1/(sqrt(2 pi) sigma) at its threshold,
    so a gear that moves step_ps every depth decisions has the loop gain step/(depth sqrt(2 pi) sigma)
    per logic cycle.
    """
    if sigma_ps <= 0:
        raise ValueError("the linearised bandwidth needs a timing spread above zero")
    gain = step_ps / (depth * np.sqrt(2 * np.pi) * sigma_ps)
    return float(gain * logic_hz / (2 * np.pi))
