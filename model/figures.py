"""Loop figures of the model: lock time, false lock, settling, and the locked gear's dither, slew,
limit cycle and step recovery."""

import copy
import functools

import numpy as np

from model.loop import ACQUIRE, FAST, LOCKED, RELEASE_CYCLES, REFERENCE_PER_LOGIC, Loop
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
    """The locked gear's code dither and limit cycle from a lock at the lock band, over several limit cycles."""
    preset = lock_preset(line, freq, constants)
    loop = Loop(locked_plant(line, duty, blocks, freq)(), constants)
    depth = count(constants, "LOCKED_DEPTH")
    trace = loop.run(periods * 2 * depth + 200, preset=preset)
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
    cycle = limit_cycle(codes_of(trace), trace.error_ps, locked_rows(trace), loop.logic_period_us())
    return {"dither_pp_ps": float(errors.max() - errors.min()),
            "dither_rms_ps": float(np.std(errors)),
            "dither_inband_rms_ps": inband_rms(errors, logic_hz),
            "code_change_interval_us": interval_us,
            "code_change_rate_khz": 1e3 / interval_us,
            "limit_cycle_period_us": cycle["period_us"],
            "limit_cycle_pp_ps": cycle["pp_ps"],
            "step_ps": step_at_lock(line, freq, preset[0])}


# locked gear

RECOVERY_STEPS_PS = (10.0, 20.0)
# the step lands as the code enters the upper or lower code of the limit cycle, or on the last
# cycle before it leaves it
PHASES = ("upper_entry", "upper_end", "lower_entry", "lower_end")
# the ramps' slew must agree with the slew from the counts within this share
SLEW_TOLERANCE = 0.2


class Memo:
    """A read-only table whose named lookups are cached.

    The locked gear holds one setting for thousands of cycles, and the table's interpolation is
    most of a cycle's cost.
    """

    def __init__(self, table, *names):
        self.table = table
        for name in names:
            setattr(self, name, functools.lru_cache(maxsize=None)(getattr(table, name)))

    def __getattr__(self, name):
        if name == "table":
            raise AttributeError(name)
        return getattr(self.table, name)


def locked_plant(line, duty, blocks, freq):
    """A maker of fresh plants at freq on cached tables, every one with the same detector noise seed."""
    line, duty = Memo(line, "delay_ps"), Memo(duty, "duty_pct")
    return lambda: make_plant(line, duty, blocks, freq)


def count(constants, name):
    value = constants.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"the count {name} is missing or is not a whole number above zero")
    return value


def lock_preset(line, freq, constants):
    """Band, the fine code nearest one period and the neutral trim: a preset start from which the
    loop enters the locked gear after lock detection."""
    band = lock_band(line, freq)
    if band is None:
        raise ValueError(f"no band reaches one period at {freq:g} MHz")
    code = preset_code(line, freq, band, 0.0)
    if code is None:
        raise ValueError(f"no code of band {band} lies at one period at {freq:g} MHz")
    return band, code, constants["TRIM_NEUTRAL"]


def slew_rates(step_ps, constants, freq):
    """Largest rate of each gear in ps/us: one fine step an update, every logic cycle in the fast
    gear and every LOCKED_DEPTH net decisions in the locked gear."""
    if not step_ps > 0:
        raise ValueError(f"a fine step of {step_ps} ps gives no slew")
    logic_us = REFERENCE_PER_LOGIC / freq
    depth = count(constants, "LOCKED_DEPTH")
    return {"fast": step_ps / logic_us, "locked": step_ps / (depth * logic_us)}


def codes_of(trace):
    return [64 * band + fine for band, fine in zip(trace.band, trace.fine)]


def locked_rows(trace):
    return [state == LOCKED for state in trace.state]


def locked_changes(codes, locked):
    """(cycle, +1 or -1) of each code change that the locked gear made, the cycle being the first at
    the new code."""
    return [(cycle, 1 if codes[cycle] > codes[cycle - 1] else -1) for cycle in range(1, len(codes))
            if locked[cycle - 1] and codes[cycle] != codes[cycle - 1]]


def step_phases(changes):
    """Cycles of the phases in PHASES from the locked gear's code changes.

    upper_entry is the second upward change, so that a whole limit cycle lies before it, and
    lower_entry the first downward change after it. Each end phase is the last cycle before the
    other entry.
    """
    ups = [cycle for cycle, way in changes if way > 0]
    phases = {}
    if len(ups) >= 2:
        phases.update(upper_entry=ups[1], lower_end=ups[1] - 1)
        downs = [cycle for cycle, way in changes if way < 0 and cycle > ups[1]]
        if downs:
            phases.update(lower_entry=downs[0], upper_end=downs[0] - 1)
    return phases


def limit_cycle(codes, errors, locked, logic_us):
    """Period, peak-to-peak and mean of the error over the whole limit cycles between the first and
    last upward change of the locked gear."""
    changes = locked_changes(codes, locked)
    ups = [cycle for cycle, way in changes if way > 0]
    if len(ups) < 2 or not any(way < 0 and ups[0] < cycle < ups[-1] for cycle, way in changes):
        raise ValueError(f"the locked gear made {len(changes)} code changes, short of a limit cycle")
    window = np.asarray(errors[ups[0]:ups[-1]], dtype=float)
    if not np.all(np.isfinite(window)):
        raise ValueError("the line carried no edges during the limit cycle")
    return {"period_us": float(np.median(np.diff(ups))) * logic_us,
            "pp_ps": float(window.max() - window.min()),
            "mean_ps": float(window.mean()),
            "cycles": (ups[0], ups[-1])}


def _copy(loop):
    # the tables are only read, so the copies share them
    plant = loop.plant
    shared = {id(item): item for item in (plant.table, plant.duty, plant.trims) if item is not None}
    return copy.deepcopy(loop, shared)


def _snapshots(make, constants, preset, phases):
    """The loop at the start of each phase's cycle, with the limit cycle before upper_entry.

    A first run finds the phases, and a second, alike to the cycle since the plant's noise is
    seeded, stops at each of them.
    """
    depth = count(constants, "LOCKED_DEPTH")
    limit = 8 * depth + 1000

    def found(trace):
        if len(trace.fine) < 2 or (trace.fine[-1], trace.band[-1]) == (trace.fine[-2], trace.band[-2]):
            return False
        return "lower_entry" in step_phases(locked_changes(codes_of(trace), locked_rows(trace)))

    loop = Loop(make(), constants)
    loop.begin(preset)
    trace = loop.advance(limit, until=found)
    cycles = step_phases(locked_changes(codes_of(trace), locked_rows(trace)))
    if "lower_entry" not in cycles:
        raise ValueError(f"the locked gear reached no limit cycle within {limit} cycles")
    cycle = limit_cycle(codes_of(trace)[:cycles["upper_entry"] + 1], trace.error_ps,
                        locked_rows(trace)[:cycles["upper_entry"] + 1], loop.logic_period_us())

    replay = Loop(make(), constants)
    replay.begin(preset)
    snapshots = {}
    for phase in sorted(phases, key=lambda name: cycles[name]):
        replay.advance(cycles[phase] - len(replay.trace.state))
        snapshots[phase] = _copy(replay)
    if replay.trace.error_ps != trace.error_ps[:len(replay.trace.error_ps)]:
        raise ValueError("the second run of the locked gear parted from the first")
    return snapshots, cycles, cycle


class StepWatch:
    """Tells, row by row, when a run stepped at cycle start is over: the error has come back within
    band_ps of mean_ps and the locked gear has since stepped the code against its first move after
    the step, which is the limit cycle again."""

    def __init__(self, start, mean_ps, band_ps):
        self.start, self.mean_ps, self.band_ps = start, mean_ps, band_ps
        self.back = False
        self.first = None

    def over(self, row, code, last_code, error, last_locked):
        """Whether the run is over at row, given its code and error and the code and gear of the row before."""
        if row < self.start:
            return False
        self.back = self.back or abs(error - self.mean_ps) <= self.band_ps
        if row == self.start or code == last_code:
            return False
        way = 1 if code > last_code else -1
        self.first = self.first or way
        return self.back and last_locked and way == -self.first


def step_response(codes, errors, locked, fast, lock, start, mean_ps, band_ps, logic_us):
    """Recovery time, first code move, gear and lock of a run whose line was stepped at cycle start.

    The recovery runs from the step until the error first comes within band_ps of mean_ps. The
    locked steps are the locked gear's code moves before the fast gear took over, if it did.
    """
    back = next((row for row in range(start, len(codes)) if abs(errors[row] - mean_ps) <= band_ps), None)
    after = range(start + 1, len(codes))
    moves = [codes[row] - codes[row - 1] for row in after if codes[row] != codes[row - 1]]
    handover = next((row for row in after if fast[row]), len(codes) - 1)
    locked_steps = sum(1 for row in range(start + 1, handover + 1) if locked[row - 1] and codes[row] != codes[row - 1])
    time = None if back is None else back - start
    return {"recovery_cycles": time, "recovery_us": None if time is None else time * logic_us,
            "first_move": int(np.sign(moves[0])) if moves else 0, "fast_gear": any(fast[row] for row in after),
            "locked_steps": locked_steps, "lock_held": all(lock[start:])}


def _step_run(snapshot, start, step_ps, mean_ps, band_ps, cycles):
    """One step from a copy of the locked loop at the start of cycle start."""
    loop = _copy(snapshot)
    loop.plant.drift_ps += step_ps
    watch = StepWatch(start, mean_ps, band_ps)

    def over(trace):
        return watch.over(len(trace.fine) - 1, 64 * trace.band[-1] + trace.fine[-1],
                          64 * trace.band[-2] + trace.fine[-2], trace.error_ps[-1], trace.state[-2] == LOCKED)

    trace = loop.advance(cycles, until=over)
    return step_response(codes_of(trace), trace.error_ps, locked_rows(trace), [state in FAST for state in trace.state],
                         trace.lock, start, mean_ps, band_ps, loop.logic_period_us())


def recovery(make, constants, preset, step_ps, runs=None):
    """Steps of the line's delay, each (step in ps, phase) of runs, by default each size of
    RECOVERY_STEPS_PS of either sign at every phase of PHASES.

    Each run starts from the same locked run, and its recovery time runs from the step until the
    error first comes within step_ps (one fine step) of its mean over the limit cycle before the
    step.
    """
    depth = count(constants, "LOCKED_DEPTH")
    steady = count(constants, "STEADY_STEPS")
    if runs is None:
        runs = [(sign * size, phase) for size in RECOVERY_STEPS_PS for sign in (1, -1) for phase in PHASES]
    unknown = sorted({phase for _, phase in runs if phase not in PHASES})
    if unknown:
        raise ValueError(f"unknown phases {unknown}")
    snapshots, cycles, cycle = _snapshots(make, constants, preset, {phase for _, phase in runs})
    limit = (steady + 3) * depth
    results = [dict(_step_run(snapshots[phase], cycles[phase], step, cycle["mean_ps"], step_ps, limit),
                    step_ps=step, phase=phase) for step, phase in runs]
    logic_us = next(iter(snapshots.values())).logic_period_us()
    return {"runs": results, "limit_cycle": cycle, "phases": cycles, "limit_us": limit * logic_us}


def worst_recovery(runs, size):
    """The slowest run of a step size over both signs and every phase; a run that never recovered
    is slower than any."""
    chosen = [run for run in runs if abs(run["step_ps"]) == size]
    if not chosen:
        raise ValueError(f"no recovery run of a {size:g} ps step")
    return max(chosen, key=lambda run: (run["recovery_us"] is None, run["recovery_us"] or 0.0))


def ramp_slew(make, constants, preset, freq, step_ps):
    """Slew of each gear read from a ramp of the line's delay that it cannot follow.

    The locked gear meets a ramp of twice its slew from the limit cycle, and the fast gear starts
    eight codes early in acquisition with a ramp of half its slew running away. Each slew is the
    change of the code's own delay between the first and the last code change of its gear, over
    the time between them.
    """
    derived = slew_rates(step_ps, constants, freq)
    depth = count(constants, "LOCKED_DEPTH")
    logic_us = REFERENCE_PER_LOGIC / freq

    snapshots, cycles, _ = _snapshots(make, constants, preset, ("upper_entry",))
    loop = snapshots["upper_entry"]
    start = cycles["upper_entry"]
    ramp = 2.0 * step_ps / depth
    trace = loop.advance((count(constants, "STEADY_STEPS") + 2) * depth, ramp_ps=ramp,
                         until=lambda trace: trace.state[-1] != LOCKED)
    own = [error - ramp * (row - start + 1) for row, error in enumerate(trace.error_ps)]
    changes = [cycle for cycle, _ in locked_changes(codes_of(trace), locked_rows(trace)) if cycle > start]
    if len(changes) < 2:
        raise ValueError(f"the locked gear stepped {len(changes)} times under a ramp of {ramp:.4f} ps a cycle")
    locked = abs(own[changes[-1]] - own[changes[0]]) / ((changes[-1] - changes[0]) * logic_us)

    band, code, trim = preset
    offset = 8 if code >= 8 else -8
    loop = Loop(make(), constants)
    loop.begin((band, code - offset, trim))
    ramp = -np.sign(offset) * step_ps / 2.0
    trace = loop.advance(4 * 64, ramp_ps=ramp, until=lambda trace: trace.state[-1] != ACQUIRE)
    own = [error - ramp * (row + 1) for row, error in enumerate(trace.error_ps)]
    codes = codes_of(trace)
    moved = [row for row in range(1, len(codes)) if trace.state[row - 1] == ACQUIRE
             and np.sign(codes[row] - codes[row - 1]) == np.sign(offset)]
    if len(moved) < 2:
        raise ValueError(f"the fast gear stepped {len(moved)} times under a ramp of {ramp:.3f} ps a cycle")
    fast = abs(own[moved[-1]] - own[moved[0]]) / ((moved[-1] - moved[0]) * logic_us)

    measured = {"fast": float(fast), "locked": float(locked)}
    for gear in ("fast", "locked"):
        if abs(measured[gear] / derived[gear] - 1.0) > SLEW_TOLERANCE:
            raise ValueError(f"the {gear} gear's ramp gives {measured[gear]:.4g} ps/us against "
                             f"{derived[gear]:.4g} ps/us from the step and the counts")
    return {"derived": derived, "ramp": measured}


def locked_gear(line, duty, blocks, constants, freq=500.0):
    """Slew of both gears with their ramp check and the worst recovery from each step at freq, as
    (name, value, format) figures and lines of text."""
    preset = lock_preset(line, freq, constants)
    make = locked_plant(line, duty, blocks, freq)
    step = step_at_lock(line, freq, preset[0])
    slew = ramp_slew(make, constants, preset, freq, step)
    steps = recovery(make, constants, preset, step)
    figures = [("slew_fast_ps_per_us", slew["derived"]["fast"], "%.2f"),
               ("slew_locked_ps_per_us", slew["derived"]["locked"], "%.5f")]
    notes = [f"slew from the ramps: {slew['ramp']['fast']:.2f} and {slew['ramp']['locked']:.5f} ps/us"]
    for size in RECOVERY_STEPS_PS:
        name = f"recovery_{size:.0f}ps"
        for sign in (1, -1):
            run = worst_recovery([run for run in steps["runs"] if run["step_ps"] == sign * size], size)
            time = "no return within one step" if run["recovery_us"] is None else f"{run['recovery_us']:.1f} us"
            gear = (f"the fast gear after {run['locked_steps']} locked steps" if run["fast_gear"]
                    else f"the locked gear throughout ({run['locked_steps']} steps)")
            notes.append(f"recovery from {sign * size:+.0f} ps: {time} at worst, step at {run['phase']}, {gear}, "
                         f"lock {'held' if run['lock_held'] else 'lost'}")
        run = worst_recovery(steps["runs"], size)
        if run["recovery_us"] is None:
            figures.append((f"{name}_us", steps["limit_us"], "%.1f"))
            notes.append(f"{name}_us is the length of the run, {steps['limit_us']:.1f} us: "
                         f"a {run['step_ps']:+.0f} ps step never came within one step")
        else:
            figures.append((f"{name}_us", run["recovery_us"], "%.1f"))
        figures.append((f"{name}_fast_gear", int(run["fast_gear"]), "%d"))
        figures.append((f"{name}_lock_held", int(all(other["lock_held"] for other in steps["runs"]
                                                     if abs(other["step_ps"]) == size)), "%d"))
    return {"figures": figures, "notes": notes, "slew": slew, "recovery": steps}
