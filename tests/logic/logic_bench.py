import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import figures as model_figures, package as model_package  # noqa: E402
from model.plant import DeadLine, LineTable, Plant, TrimTable, pattern_valid  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
FREQS = [400.0, 500.0, 560.0]
DUTIES = [0.5, 0.4, 0.6]
CLOCK_NS = 16
# reference cycles a logic cycle (the divide-by-8)
DIVIDE = 8

ADDR_CTRL, ADDR_STATUS, ADDR_BAND, ADDR_FINE, ADDR_TRIM, ADDR_PI, ADDR_EVENTS, ADDR_OVERLAP = range(8)

# the corner cases run on the measured tables in tests/cases/plant_CORNER.txt and plant_trim_CORNER.txt
LISTED_MISSES = {f"lock_ff_n40C_1v89_{freq:g}_duty{round(100 * duty)}":
                 "band 15 at fine 63 gives 1.92 ns at ff_n40C_1v89, short of the period, so the band search "
                 "ends in cal_fail" for freq in (400.0, 500.0) for duty in DUTIES}
LISTED_MISSES["lock_tt_025C_1v80_400_duty40"] = (
    "at 400 MHz the corrector reaches only 61.75% at clk_dcc at trim 127 with a 50% input, so 51.75% with a 40% "
    "input, where band 15 at fine 63 reads ph8 at 48.04%, and the lock-band search ends at code 127 in dcc_fail")
LISTED_MISSES["lock_ss_125C_1v71_400_duty40"] = (
    "at 400 MHz the corrector reaches only 60.04% at clk_dcc at trim 127 with a 50% input, so 50.04% with a 40% "
    "input, where band 9 at fine 63 reads ph8 at 47.39%, and the lock-band search ends at code 127 in dcc_fail")


def package_constants():
    text = (ROOT / "rtl" / "zebel_pkg.sv").read_text()
    values = {name: int(value) for name, value in
              re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    for name in ("START_CYCLES", "TRIM_CYCLES_PER_BIT", "TRIM_BITS", "TRIM_MAX", "TRIM_NEUTRAL", "START_TRIM_BITS",
                 "LOCK_TRIM_BITS", "BAND_SETTLE_CYCLES", "BAND_DECISIONS", "BAND_LATE_VOTES", "FINE_CYCLES_PER_BIT",
                 "FINE_BITS", "ACQUIRE_UPDATES", "LOCK_WINDOW", "START_BAND", "LOCKED_DEPTH", "BAND_MAX",
                 "RELOCK_STEPS", "LOSS_PATTERNS", "STEADY_STEPS", "WALK_UPDATES"):
        if name not in values:
            raise ValueError(f"{name} is missing from zebel_pkg.sv")
    return values


def state_codes():
    text = (ROOT / "rtl" / "zebel_pkg.sv").read_text()
    codes = {name: int(value) for name, value in re.findall(r"(\w+)\s*=\s*4'd(\d+)", text)}
    names = ("IDLE", "START", "ACQUIRE", "LOCK_DETECT", "LOCKED", "TRIM", "BAND_SEARCH", "FINE_SEARCH",
             "LOCK_TRIM", "HOP", "FAIL", "BAND_CHECK")
    missing = [name for name in names if name not in codes]
    if missing:
        raise ValueError(f"state codes missing from zebel_pkg.sv: {missing}")
    return [codes[name] for name in names], {code: name for name, code in codes.items()}


PKG = package_constants()
(IDLE, START, ACQUIRE, LOCK_DETECT, LOCKED, TRIM, BAND_SEARCH, FINE_SEARCH, LOCK_TRIM, HOP, FAIL, BAND_CHECK), \
    STATE_NAMES = state_codes()
B = PKG["TRIM_CYCLES_PER_BIT"]
BAND_CYCLES = PKG["BAND_SETTLE_CYCLES"] + PKG["BAND_DECISIONS"]
STEP_BUDGET = {
    START: PKG["START_CYCLES"],
    TRIM: PKG["START_TRIM_BITS"] * B,
    LOCK_TRIM: PKG["LOCK_TRIM_BITS"] * B,
    BAND_CHECK: BAND_CYCLES,
    FINE_SEARCH: PKG["FINE_BITS"] * PKG["FINE_CYCLES_PER_BIT"],
}
ORDER = [START, TRIM, BAND_SEARCH, LOCK_TRIM, BAND_CHECK, FINE_SEARCH, ACQUIRE]
SEARCH_BUDGET = (PKG["BAND_MAX"] + 1) * BAND_CYCLES
# acquisition and a lock window, twice, since one failed window is counted
WINDOW_CYCLES = PKG["ACQUIRE_UPDATES"] + PKG["LOCK_WINDOW"]
TRACK_BUDGET = 2 * WINDOW_CYCLES
LOCK_BUDGET = sum(STEP_BUDGET.values()) + SEARCH_BUDGET + TRACK_BUDGET
# 8 us at 400 MHz
LOCK_LIMIT = round(8.0 * 400.0 / DIVIDE)
FINE_TOP = (1 << PKG["FINE_BITS"]) - 1
OFFSET_TOP = (1 << PKG["LOCK_TRIM_BITS"]) - 1

# line_ok falls and rises at the line monitor rows' limits (185 ns after ph8's last edge, 32 ns after
# edges return), and the logic synchronises it in two flops
MONITOR_FALL_NS = 185.0
MONITOR_RISE_NS = 32.0
SYNC_CYCLES = 2


def logic_period_ns(freq):
    return DIVIDE * 1e3 / freq


def monitor_cycles(time_ns, freq):
    return math.ceil(time_ns / logic_period_ns(freq) - 1e-9)


# lock falls, loss_of_lock is set or the search fails within this many cycles of ph8's last edge
DEAD_LINE_LIMIT = 16


class LineMonitor:
    """line_ok as the monitor gives it: low ceil(185 ns / T_ctl) logic cycles after the first cycle
    without edges, high again ceil(32 ns / T_ctl) cycles after edges return."""

    def __init__(self, freq):
        self.fall = monitor_cycles(MONITOR_FALL_NS, freq)
        self.rise = monitor_cycles(MONITOR_RISE_NS, freq)
        self.ok = True
        self.count = 0

    def update(self, edges):
        if edges == self.ok:
            self.count = 0
        else:
            self.count += 1
            if self.count > (self.rise if edges else self.fall):
                self.ok = edges
                self.count = 0
        return self.ok


class BenchPlant(Plant):
    """The shared plant with a sampled phase detector.

    The detector samples ph8 on ph0, so its decision repeats every period of line delay
    and a line two periods long reads like one period long.
    """

    def __init__(self, table, **settings):
        super().__init__(table, **settings)
        self.grid = np.array([[table_delay(table, band, fine, self.freq_mhz) for fine in range(64)]
                              for band in range(16)])
        self.readings = {}
        self.spoiled = 0
        self.stuck_from = None

    def line_delay_ps(self, band, fine):
        return self.grid[band, fine]

    def trim_reading(self, band, fine, trim):
        key = (band, fine, trim, self.duty_in)
        if key not in self.readings:
            try:
                self.readings[key] = super().trim_reading(band, fine, trim)
            except DeadLine as error:
                self.readings[key] = error
        reading = self.readings[key]
        if isinstance(reading, DeadLine):
            raise reading
        return reading

    def trim_dead(self, band, fine, trim):
        try:
            self.trim_reading(band, fine, trim)
        except DeadLine:
            return True
        return False

    def late(self, band, fine, trim=None, noisy=True):
        noise = self.random.normal(0.0, self.pd_sigma_ps) if noisy and self.pd_sigma_ps > 0 else 0.0
        error = self.error_ps(band, fine, trim) + self.pd_offset_ps + noise
        period = self.period_ps
        return (error + period / 2) % period - period / 2 > 0

    def sample(self, band, fine, trim=64):
        if self.stuck_from is not None:
            return self.partial_reading(band, fine, trim)
        decision = super().sample(band, fine, trim)
        if self.spoiled:
            # a pattern with ph3 high, as a line two periods long reads
            self.spoiled -= 1
            decision["pattern"] |= 0b0000100
        return decision

    def partial_reading(self, band, fine, trim):
        """ph0 and the taps before stuck_from run on, while the later taps and ph8 rest where they
        stopped, so the detector and the sense hold their last readings."""
        self.trim, self.fine = trim, fine
        held = self.held or {"late": True, "pattern": 0, "cmp_high": self.cmp_inverted}
        try:
            running = self.pattern(band, fine, trim)
        except DeadLine:
            running = 0
        mask = (1 << (self.stuck_from - 1)) - 1
        return {"late": held["late"], "pattern": (running & mask) | (held["pattern"] & ~mask & 0x7F),
                "cmp_high": held["cmp_high"], "edges": False}


def table_delay(table, band, fine, freq):
    try:
        return table.delay_ps(band, fine, freq)
    except DeadLine:
        return float("nan")


@dataclass
class Case:
    name: str
    table: str
    freq: float
    kind: str = "lock"
    trims: str = str(CASES / "plant_trim_synthetic.txt")
    duty_in: float = 0.5
    pd_offset: float = 0.0
    pd_sigma: float = 0.0
    cmp_offset: float = 0.0
    delay_scale: float = 1.0
    preset: tuple = None
    drift_per_cycle: float = 0.0
    cycles: int = 1200
    seed: int = 1
    preset_error: float = 0.0
    dead_kind: str = "low"
    stuck_from: int = None
    kill_state: int = None
    kill_after: int = 0
    fail_stage: str = None
    figures: dict = field(default_factory=dict)


@dataclass
class Outcome:
    """What the sequence must do on a plant, worked out from the plant's own readings."""
    start_trim: int = None
    search_band: int = None
    lock_trim: int = None
    band: int = None
    flag: str = None
    stage: str = None
    fail_cycles: int = None


def first_band(plant, trim=64):
    """The band the search must stop in: the first valid and late band at fine 63, or None where
    the search must end in cal_fail (no such band, or an invalid band after a valid early one).
    A dead band reads invalid, as a line resting low or high does."""
    early_seen = False
    for band in range(16):
        late, valid = band_reading(plant, band, trim)
        if valid and late:
            return band
        if early_seen and not valid:
            return None
        early_seen = early_seen or valid
    return None


def band_reading(plant, band, trim):
    try:
        return plant.late(band, FINE_TOP, trim, noisy=False), pattern_valid(plant.pattern(band, FINE_TOP, trim))
    except DeadLine:
        return False, False


def expected_outcome(plant):
    """The start trim, the band search, the lock-band trim and the band read again, in turn."""
    result = Outcome()
    cycles = STEP_BUDGET[START] + STEP_BUDGET[TRIM]

    def fail(flag, stage):
        result.flag, result.stage, result.fail_cycles = flag, stage, cycles
        return result

    top = PKG["TRIM_BITS"] - 1
    decided = 0
    for bit in range(top, top - PKG["START_TRIM_BITS"], -1):
        trial = decided | 1 << bit
        try:
            high = plant.cmp_high(PKG["START_BAND"], trial, 0)
        except DeadLine:
            return fail("cal_fail", "TRIM")
        if not high:
            decided = trial
    start = result.start_trim = decided | 1 << (top - PKG["START_TRIM_BITS"])

    early_seen = False
    for band in range(PKG["BAND_MAX"] + 1):
        cycles += BAND_CYCLES
        late, valid = band_reading(plant, band, start)
        if valid and late:
            result.search_band = band
            break
        if early_seen and not valid:
            return fail("cal_fail", "BAND_SEARCH")
        early_seen = early_seen or valid
    else:
        return fail("cal_fail", "BAND_SEARCH")
    band = result.search_band

    offset = 0
    cycles += STEP_BUDGET[LOCK_TRIM]
    for bit in range(PKG["LOCK_TRIM_BITS"] - 1, -1, -1):
        trial = offset | 1 << bit
        try:
            high = plant.cmp_high(band, lock_code(start, trial), FINE_TOP)
        except DeadLine:
            return fail("cal_fail", "LOCK_TRIM")
        if not high:
            offset = trial
    code = result.lock_trim = lock_code(start, offset)
    if offset in (0, OFFSET_TOP) or code in (0, PKG["TRIM_MAX"]):
        return fail("dcc_fail", "LOCK_TRIM")

    cycles += STEP_BUDGET[BAND_CHECK]
    late, valid = band_reading(plant, band, code)
    if not valid or (not late and band == PKG["BAND_MAX"]):
        return fail("cal_fail", "BAND_CHECK")
    result.band = band if late else band + 1
    return result


def lock_code(start, offset):
    half = 1 << (PKG["LOCK_TRIM_BITS"] - 1)
    return int(np.clip(start - half + offset, 0, PKG["TRIM_MAX"]))


def duty_lsb(plant, band, trim):
    """ph8's duty step for one trim code about trim, from the live neighbours."""
    here = plant.duty_pct(band, trim, FINE_TOP)
    steps = []
    for other in (trim - 1, trim + 1):
        try:
            steps.append(abs(plant.duty_pct(band, other, FINE_TOP) - here))
        except DeadLine:
            pass
    return max(steps) if steps else float("nan")


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.clock = Clock(dut.clk_ctl, CLOCK_NS, unit="ns")
        self.clock.start()
        self.cycle = 0
        self.trace = []
        self.writes = []
        self.plant = None
        self.monitor = LineMonitor(500.0)
        self.before_sample = None

    def drive_idle(self):
        dut = self.dut
        dut.late.value = 0
        dut.pat.value = 0
        dut.cmp_high.value = 0
        dut.clock_ok.value = 1
        dut.line_ok.value = 1
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0

    async def reset(self, freq):
        self.monitor = LineMonitor(freq)
        self.before_sample = None
        self.drive_idle()
        self.dut.rst_n.value = 0
        for _ in range(3):
            await FallingEdge(self.dut.clk_ctl)
        self.dut.rst_n.value = 1
        self.cycle = 0
        self.trace = []

    def outputs(self):
        dut = self.dut
        th = int(dut.th.value)
        fine = th.bit_count()
        band = 8 * int(dut.mode.value) + int(dut.coarse.value)
        status = int(dut.status.value)
        return {
            "band": band, "fine": fine, "thermometer": th == (1 << fine) - 1,
            "trim": int(dut.trim.value), "lock": int(dut.lock.value), "state": status >> 4,
            "loss": (status >> 1) & 1, "cal_fail": (status >> 2) & 1, "dcc_fail": (status >> 3) & 1,
            "bias": int(dut.bias_en.value),
        }

    async def step(self):
        """One logic cycle: outputs read and decisions driven on the falling edge."""
        dut = self.dut
        await FallingEdge(dut.clk_ctl)
        self.cycle += 1
        out = self.outputs()
        if self.before_sample:
            self.before_sample(out)
        plant = self.plant
        decision = plant.sample(out["band"], out["fine"], out["trim"])
        line_ok = self.monitor.update(decision["edges"])
        dut.late.value = int(decision["late"])
        dut.pat.value = decision["pattern"]
        dut.cmp_high.value = int(decision["cmp_high"])
        dut.line_ok.value = int(line_ok)
        try:
            error = plant.error_ps(out["band"], out["fine"], out["trim"])
        except DeadLine:
            error = float("nan")
        out.update(cycle=self.cycle, error=error, valid=pattern_valid(decision["pattern"]),
                   edges=decision["edges"], line_ok=line_ok)
        self.trace.append(out)

        dut.cfg_we.value = 0
        if self.writes:
            addr, data = self.writes.pop(0)
            dut.cfg_we.value = 1
            dut.cfg_addr.value = addr
            dut.cfg_wdata.value = data
        return out

    async def write(self, addr, data):
        self.writes.append((addr, data))
        while self.writes:
            await self.step()
        await self.step()

    async def read(self, addr):
        while self.writes:
            await self.step()
        self.dut.cfg_addr.value = addr
        await self.step()
        await self.step()
        return int(self.dut.cfg_rdata.value)

    async def run_until(self, done, limit):
        for _ in range(limit):
            out = await self.step()
            if done(out):
                return out
        return None


def segments(trace):
    """Runs of one state as (state, first cycle, length)."""
    runs = []
    for out in trace:
        if runs and runs[-1][0] == out["state"]:
            runs[-1][2] += 1
        else:
            runs.append([out["state"], out["cycle"], 1])
    return runs


def fine_step(plant, band):
    return (plant.delay_ps(band, 63) - plant.delay_ps(band, 0)) / 63.0


def overlap_codes(plant, band):
    """Codes of band-1 above the bottom of band, the landing offset of a hop down."""
    if band == 0:
        return 0
    bottom = plant.delay_ps(band, 0)
    below = [plant.delay_ps(band - 1, fine) for fine in range(64)]
    return int(np.clip(63 - np.searchsorted(below, bottom), 0, 63))


class Checker:
    def __init__(self, case):
        self.case = case
        self.problems = []

    def check(self, ok, text):
        if not ok:
            self.problems.append(text)
        return ok


def settings_in(trace, state, first):
    """(band, fine, trim) of every cycle of the first run of state from cycle first, the run's
    first cycle left out, where the registered outputs can still show the step before."""
    runs = [run for run in segments(trace) if run[0] == state and run[1] >= first]
    if not runs:
        return []
    state_first, length = runs[0][1], runs[0][2]
    return [(o["band"], o["fine"], o["trim"]) for o in trace if state_first < o["cycle"] < state_first + length]


def check_sequence(check, trace, lock_cycle, outcome):
    """Each step against the sequence table, up to the first lock."""
    runs = [run for run in segments(trace) if run[1] <= lock_cycle]
    start = [run for run in runs if run[0] == START]
    if not check(bool(start), "the sequence never entered START"):
        return None
    first = start[0][1]
    states = [run[0] for run in runs if run[1] >= first]
    check(states[:len(ORDER)] == ORDER and set(states[len(ORDER):]) <= {ACQUIRE, LOCK_DETECT, LOCKED},
          f"states {[STATE_NAMES.get(state, state) for state in states]}, the sequence gives "
          f"{[STATE_NAMES[state] for state in ORDER]} and then acquisition and lock detection")
    for state, budget in STEP_BUDGET.items():
        lengths = [run[2] for run in runs if run[0] == state and run[1] >= first]
        check(lengths[:1] == [budget], f"{STATE_NAMES[state]} took {lengths} cycles, the table gives {budget}")
    search = [run[2] for run in runs if run[0] == BAND_SEARCH and run[1] >= first]
    check(len(search) == 1 and search[0] % BAND_CYCLES == 0 and search[0] <= SEARCH_BUDGET,
          f"band search took {search} cycles, {BAND_CYCLES} a band and at most {SEARCH_BUDGET}")
    tracking = sum(run[2] for run in runs if run[0] in (ACQUIRE, LOCK_DETECT) and run[1] >= first)
    check(tracking <= TRACK_BUDGET, f"acquisition and lock detection took {tracking} cycles, "
          f"the table gives at most {TRACK_BUDGET}")

    # the settings that each step puts on the line
    before_search = [out for out in trace if out["state"] in (START, TRIM) and out["cycle"] >= first]
    check(all(out["band"] == PKG["START_BAND"] == 0 and out["fine"] == 0 for out in before_search),
          "START and the trim must hold band 0, fine 0 (minimum delay)")
    trials = settings_in(trace, TRIM, first)
    check(trials[:B - 1] and all(trim == PKG["TRIM_NEUTRAL"] for _, _, trim in trials[:B - 1]),
          f"the first trim trial is {sorted({trim for _, _, trim in trials[:B - 1]})}, not 64")
    check(all(trim & 15 == 0 for _, _, trim in trials),
          f"trim bits 3 to 0 not held at 0 in the trim trials: {sorted({trim for _, _, trim in trials})}")
    searched = settings_in(trace, BAND_SEARCH, first)
    start_trims = sorted({trim for _, _, trim in searched})
    check(start_trims == [outcome.start_trim],
          f"the band search ran at trim {start_trims}, the start search gives {outcome.start_trim}")
    check(all(fine == FINE_TOP for _, fine, _ in searched), "the band search left fine 63")
    window = settings_in(trace, LOCK_TRIM, first)
    if outcome.start_trim is not None:
        low, high = lock_code(outcome.start_trim, 0), lock_code(outcome.start_trim, OFFSET_TOP)
        check(window[:B - 1] and all(trim == outcome.start_trim for _, _, trim in window[:B - 1]),
              f"the first lock-band trial is {sorted({t for _, _, t in window[:B - 1]})}, not {outcome.start_trim}")
        check(all(low <= trim <= high for _, _, trim in window),
              f"a lock-band trial left the window {low} to {high}")
    check({(band, fine) for band, fine, _ in window} == {(outcome.search_band, FINE_TOP)},
          f"the lock-band trim ran at {sorted({(b, f) for b, f, _ in window})}, "
          f"not band {outcome.search_band} at fine 63")
    again = settings_in(trace, BAND_CHECK, first)
    check(set(again) == {(outcome.search_band, FINE_TOP, outcome.lock_trim)},
          f"the band was read again at {sorted(set(again))}, not band {outcome.search_band}, fine 63, "
          f"trim {outcome.lock_trim}")
    fine_search = settings_in(trace, FINE_SEARCH, first)
    check({(band, trim) for band, _, trim in fine_search} == {(outcome.band, outcome.lock_trim)},
          f"the fine search ran at {sorted({(b, t) for b, _, t in fine_search})} (band, trim), "
          f"not band {outcome.band} at trim {outcome.lock_trim}")
    return first


def false_locks(trace, period):
    """Cycles with lock set while the line is not within an eighth of a period of one period."""
    return [out["cycle"] for out in trace if out["lock"] and abs(out["error"]) >= period / 8]


def dead_trims(plant, trace):
    """Cycles whose band, fine and trim the trim table reads dead at the case's input duty."""
    if plant.trims is None:
        return [None]
    return [out for out in trace if plant.trim_dead(out["band"], out["fine"], out["trim"])]


async def lock_case(bench, case, check):
    plant = bench.plant
    outcome = expected_outcome(plant)
    if outcome.flag:
        check(False, f"the plant gives {outcome.flag} in {outcome.stage} (start trim {outcome.start_trim}, "
              f"band {outcome.search_band}, lock-band trim {outcome.lock_trim}), so the sequence cannot lock")
    out = await bench.run_until(lambda o: o["lock"] or o["state"] == FAIL, 700)
    if not check(out is not None and out["lock"] == 1, "no lock within 700 cycles"
                 + (f" (state {STATE_NAMES[out['state']]})" if out else "")):
        return
    lock_cycle = out["cycle"]
    first = check_sequence(check, bench.trace, lock_cycle, outcome)
    cycles = lock_cycle - (first or 0)
    case.figures["lock_cycles"] = cycles
    case.figures["lock_us"] = round(cycles * DIVIDE / case.freq, 3)
    case.figures["start_trim"] = outcome.start_trim
    case.figures["search_band"] = outcome.search_band
    case.figures["lock_trim"] = outcome.lock_trim
    case.figures["band"] = out["band"]
    check(cycles <= LOCK_BUDGET, f"lock took {cycles} cycles, the table gives at most {LOCK_BUDGET}")
    check(cycles <= LOCK_LIMIT, f"lock {cycles} cycles after START, over {LOCK_LIMIT} (8 us at 400 MHz)")
    check(out["band"] == outcome.band, f"locked in band {out['band']}, the sequence gives band {outcome.band}")
    check(out["trim"] == outcome.lock_trim, f"locked at trim {out['trim']}, the sequence gives {outcome.lock_trim}")
    check(out["valid"], "pattern invalid on the cycle lock rose")

    # the lock-band result's duty against the comparator's threshold
    if outcome.lock_trim is not None:
        duty = plant.duty_pct(outcome.search_band, outcome.lock_trim, FINE_TOP)
        lsb = duty_lsb(plant, outcome.search_band, outcome.lock_trim)
        case.figures["lock_band_duty_pct"] = round(duty, 2)
        case.figures["trim_lsb_pct"] = round(lsb, 3)
        check(abs(duty - (50.0 - case.cmp_offset)) <= lsb + 1e-6,
              f"ph8 duty {duty:.2f}% in band {outcome.search_band} at trim {outcome.lock_trim}, "
              f"{50.0 - case.cmp_offset:.2f}% within {lsb:.2f}% expected")

    # held lock, its phase error and the duty cycle in the lock band
    await bench.run_until(lambda o: False, case.cycles)
    after = [o for o in bench.trace if o["cycle"] > lock_cycle]
    check(all(o["lock"] for o in after), "lock dropped while the line stood still")
    errors = np.array([o["error"] for o in after])
    step = fine_step(plant, out["band"])
    mean = float(errors.mean()) + case.pd_offset
    case.figures["phase_error_ps"] = round(float(errors.mean()), 2)
    check(abs(mean) <= 1.5 * step + 3 * case.pd_sigma,
          f"mean phase error {errors.mean():.1f} ps against {-case.pd_offset:g} ps, fine step {step:.1f} ps")
    last = bench.trace[-1]
    case.figures["duty_pct"] = round(plant.duty_pct(last["band"], last["trim"], last["fine"]), 2)
    status = await bench.read(ADDR_STATUS)
    check(status == (LOCKED << 4) | 1, f"STATUS reads 0x{status:02x} when locked")
    band = await bench.read(ADDR_BAND)
    check(band == bench.trace[-1]["band"], f"BAND reads {band}, the line is in band {bench.trace[-1]['band']}")


async def fail_case(bench, case, check, flag):
    outcome = expected_outcome(bench.plant)
    if case.fail_stage == "ACQUIRE":
        # the search ends in band 0 and acquisition then asks for a band below it
        check(outcome.flag is None and outcome.band == 0,
              f"the search gives band {outcome.band} ({outcome.flag}), not band 0 with a period below its reach")
        outcome.fail_cycles = None
    else:
        check(outcome.flag == flag, f"the plant gives {outcome.flag or 'a lock'} (stage {outcome.stage}), not {flag}")
    out = await bench.run_until(lambda o: o["state"] == FAIL or o["lock"], 700)
    if not check(out is not None and out["state"] == FAIL, "the sequence did not stop in FAIL"):
        return
    first = [o["cycle"] for o in bench.trace if o["state"] == START][0]
    case.figures["fail_cycles"] = out["cycle"] - first
    if case.fail_stage == "ACQUIRE":
        check(bench.trace[-2]["state"] in (ACQUIRE, LOCK_DETECT),
              f"FAIL from {STATE_NAMES[bench.trace[-2]['state']]}, not from acquisition")
    elif outcome.fail_cycles is not None:
        check(out["cycle"] - first == outcome.fail_cycles,
              f"FAIL after {out['cycle'] - first} cycles, the sequence gives {outcome.fail_cycles} ({outcome.stage})")
    await bench.run_until(lambda o: False, 200)
    last = bench.trace[-1]
    check(last[flag] == 1, f"{flag} not set")
    other = "dcc_fail" if flag == "cal_fail" else "cal_fail"
    check(last[other] == 0, f"{other} set as well")
    check(last["band"] == 0 and last["fine"] == 0, f"line left at band {last['band']}, fine {last['fine']}")
    if flag == "dcc_fail":
        case.figures["final_trim"] = last["trim"]
        check(last["trim"] == outcome.lock_trim,
              f"the trim left at {last['trim']}, the lock-band search ends at {outcome.lock_trim}")
    check(not any(o["lock"] for o in bench.trace), "lock set in a case that cannot calibrate")
    check(last["state"] == FAIL, "left FAIL without a restart")


async def preset_case(bench, case, check):
    band, fine = case.preset
    # the register block leaves reset two edges after rst_n
    await bench.run_until(lambda o: False, 2)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_FINE, fine)
    await bench.write(ADDR_CTRL, 0x13)
    loaded = await bench.run_until(lambda o: o["band"] == band and o["state"] == ACQUIRE, 8)
    if not check(loaded is not None, "the preset was not loaded"):
        return
    case.figures["preset_error_ps"] = round(loaded["error"], 1)
    restart = await bench.run_until(lambda o: o["state"] == START, 40)
    if check(restart is not None, "the search did not restart from the preset line"):
        case.figures["rejected_after_cycles"] = restart["cycle"] - loaded["cycle"]
        ctrl = await bench.read(ADDR_CTRL)
        check(ctrl & 2 == 0, "CTRL.preset still set after the rejection")
    await bench.run_until(lambda o: o["lock"], 600)
    await bench.run_until(lambda o: False, 200)
    last = bench.trace[-1]
    case.figures["final_band"] = last["band"]
    check(last["lock"] == 1 and last["band"] == expected_outcome(bench.plant).band,
          f"no lock at the true period after the restart (band {last['band']}, lock {last['lock']})")


async def preset_lock_case(bench, case, check):
    """Start from the preset registers with a phase error, as the closed-loop bench does."""
    plant = bench.plant
    neutral = PKG["TRIM_NEUTRAL"]
    band = first_band(plant, neutral)
    delays = np.array([plant.delay_ps(band, fine, neutral) for fine in range(64)])
    fine = int(np.argmin(np.abs(delays - plant.period_ps - case.preset_error)))
    await bench.run_until(lambda o: False, 2)
    await bench.write(ADDR_FINE, fine)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_CTRL, 0x13)
    loaded = await bench.run_until(lambda o: o["state"] == ACQUIRE and o["band"] == band, 8)
    if not check(loaded is not None and loaded["fine"] == fine, "the preset was not loaded"):
        return
    case.figures["preset_error_ps"] = round(loaded["error"], 1)
    out = await bench.run_until(lambda o: o["lock"], 200)
    if not check(out is not None, "no lock from the preset"):
        return
    cycles = out["cycle"] - loaded["cycle"]
    case.figures["lock_cycles"] = cycles
    step = fine_step(plant, band)
    # acquisition over the preset error, then a window
    budget = int(np.ceil(abs(case.preset_error) / step)) + 2 + PKG["LOCK_WINDOW"]
    check(cycles <= budget, f"lock {cycles} cycles after the preset load, expected at most {budget}")
    calibration = (START, TRIM, BAND_SEARCH, LOCK_TRIM, BAND_CHECK)
    check(not any(o["state"] in calibration for o in bench.trace if o["cycle"] > loaded["cycle"]),
          "the preset start ran the calibration")
    await bench.run_until(lambda o: False, 300)
    errors = np.array([o["error"] for o in bench.trace if o["cycle"] > out["cycle"]])
    case.figures["phase_error_ps"] = round(float(errors.mean()), 2)
    check(abs(errors.mean()) <= 1.5 * step, f"mean phase error {errors.mean():.1f} ps from the preset")


async def hold_case(bench, case, check):
    """CTRL.hold in the middle of the band search pauses the sequence."""
    out = await bench.run_until(lambda o: o["state"] == BAND_SEARCH, 200)
    if not check(out is not None, "no band search"):
        return
    await bench.run_until(lambda o: False, 10)
    await bench.write(ADDR_CTRL, 0x09)
    frozen = bench.trace[-1]
    mark = len(bench.trace)
    await bench.run_until(lambda o: False, 40)
    held = bench.trace[mark:]
    keys = ("state", "band", "fine", "trim")
    check(all(tuple(o[k] for k in keys) == tuple(frozen[k] for k in keys) for o in held),
          "the line controls or the state moved under hold")
    await bench.write(ADDR_CTRL, 0x01)
    done = await bench.run_until(lambda o: o["lock"], 400)
    if check(done is not None, "no lock after the hold"):
        first = [o["cycle"] for o in bench.trace if o["state"] == START][0]
        case.figures["lock_cycles"] = done["cycle"] - first
        check(done["band"] == expected_outcome(bench.plant).band, f"locked in band {done['band']} after the hold")


async def clock_loss_case(bench, case, check):
    dut = bench.dut
    out = await bench.run_until(lambda o: o["lock"], 600)
    if not check(out is not None, "no lock before the clock stop"):
        return
    await bench.run_until(lambda o: False, 50)
    bench.clock.stop()
    dut.clk_ctl.value = 0
    await Timer(100, "ns")
    dut.clock_ok.value = 0
    await Timer(1, "ns")
    check(int(dut.lock.value) == 0, "lock still set with clock_ok low")

    # the line stops with its clock, so line_ok falls too and rises again after the clock returns
    await Timer(99, "ns")
    dut.line_ok.value = 0
    bench.monitor.ok, bench.monitor.count = False, 0
    await Timer(301, "ns")
    bench.clock.start()
    await bench.step()
    await bench.step()
    dut.clock_ok.value = 1
    seen_start = await bench.run_until(lambda o: o["state"] == START, 8)
    check(seen_start is not None, "the search did not restart when the clock returned")
    mark = bench.cycle
    relock = await bench.run_until(lambda o: o["lock"], 600)
    if check(relock is not None, "no lock after the clock returned"):
        case.figures["relock_cycles"] = relock["cycle"] - mark
        check(relock["cycle"] - mark <= LOCK_BUDGET, f"relock took {relock['cycle'] - mark} cycles")
    check(bench.trace[-1]["loss"] == 1, "loss_of_lock not set by the clock stop")
    events = await bench.read(ADDR_EVENTS)
    check(events == 1, f"EVENTS reads {events} after one clock stop")


async def loss_case(bench, case, check):
    plant = bench.plant
    out = await bench.run_until(lambda o: o["lock"], 600)
    if not check(out is not None, "no lock before the invalid patterns"):
        return
    await bench.run_until(lambda o: False, 100)
    plant.spoiled = 1
    await bench.run_until(lambda o: False, 20)
    check(all(o["lock"] for o in bench.trace[-20:]), "one invalid pattern cleared lock")
    plant.spoiled = 2
    mark = bench.cycle
    await bench.run_until(lambda o: False, 3)
    check(bench.trace[-1]["lock"] == 0, "two invalid patterns in a row left lock set")
    check(bench.trace[-1]["loss"] == 1, "loss_of_lock not set")
    restart = await bench.run_until(lambda o: o["state"] == START, 4)
    check(restart is not None, "the search did not restart after the loss of lock")
    relock = await bench.run_until(lambda o: o["lock"], 600)
    if check(relock is not None, "no lock after the loss of lock"):
        case.figures["relock_cycles"] = relock["cycle"] - mark
        check(relock["band"] == expected_outcome(plant).band, f"relocked in band {relock['band']}")
    events = await bench.read(ADDR_EVENTS)
    check(events == 1, f"EVENTS reads {events} after one loss of lock")


async def drift_case(bench, case, check):
    plant = bench.plant
    out = await bench.run_until(lambda o: o["lock"], 600)
    if not check(out is not None, "no lock before the drift"):
        return
    overlap = overlap_codes(plant, out["band"])
    case.figures["overlap_codes"] = overlap
    await bench.write(ADDR_OVERLAP, overlap)
    mark = len(bench.trace)
    hops = []
    last_band = out["band"]
    for _ in range(case.cycles):
        plant.drift_ps += case.drift_per_cycle
        step = await bench.step()
        if step["band"] != last_band:
            hops.append(len(bench.trace) - 1)
            last_band = step["band"]
        if len(hops) >= 2 and step["state"] == LOCKED:
            break
    during = bench.trace[mark:]
    excursion = max(abs(o["error"]) for o in during)
    # the step at a hop against the error just before it
    jumps = [abs(bench.trace[i]["error"] - bench.trace[i - 1]["error"]) for i in hops]
    case.figures["hops"] = len(hops)
    case.figures["drift_ps"] = round(plant.drift_ps, 1)
    case.figures["excursion_ps"] = round(excursion, 1)
    case.figures["hop_step_ps"] = round(max(jumps, default=0.0), 1)
    hops = len(hops)
    check(hops >= 2, f"{hops} band hops in {len(during)} cycles of drift")
    check(all(o["lock"] for o in during), "lock dropped during the drift")
    check(all(o["loss"] == 0 for o in during), "loss_of_lock set during the drift")
    events = await bench.read(ADDR_EVENTS)
    check(events == hops, f"EVENTS reads {events} after {hops} hops")


async def range_end_case(bench, case, check):
    """The locked line drifts past the end of the range, lock is lost, and the search that follows
    ends in cal_fail with the drift held."""
    plant = bench.plant
    out = await bench.run_until(lambda o: o["lock"], 600)
    if not check(out is not None, "no lock before the drift"):
        return
    mark = len(bench.trace)
    lost = None
    for _ in range(case.cycles):
        plant.drift_ps += case.drift_per_cycle
        step = await bench.step()
        if not step["lock"]:
            lost = step
            break
    if not check(lost is not None, f"lock held through {case.cycles} cycles of drift"):
        return
    before = bench.trace[-2]
    during = bench.trace[mark:-1]
    hops = sum(1 for a, b in zip(during, during[1:]) if a["band"] != b["band"])
    end = (PKG["BAND_MAX"], (1 << PKG["FINE_BITS"]) - 1) if case.drift_per_cycle < 0 else (0, 0)
    case.figures["drift_ps"] = round(plant.drift_ps, 1)
    case.figures["error_at_loss_ps"] = round(before["error"], 1)
    case.figures["cycles_at_end"] = sum(1 for o in during if (o["band"], o["fine"]) == end)
    case.figures["hops"] = hops
    check((before["band"], before["fine"]) == end,
          f"lock lost at band {before['band']}, fine {before['fine']}, the range end is {end}")
    early_end = case.drift_per_cycle < 0
    check(before["error"] < 0 if early_end else before["error"] > 0,
          f"lock lost with ph8 {before['error']:.1f} ps from one period, on the side the range still reaches")

    restart = await bench.run_until(lambda o: o["state"] == START, 4)
    check(restart is not None, "the search did not restart after the range end")
    done = await bench.run_until(lambda o: o["state"] == FAIL or o["lock"], 600)
    check(done is not None and done["state"] == FAIL, "the search after the range end did not stop in FAIL")
    await bench.run_until(lambda o: False, 20)
    last = bench.trace[-1]
    check(last["loss"] == 1, "loss_of_lock not set at the range end")
    check(last["cal_fail"] == 1, "cal_fail not set by the search after the range end")
    check(last["band"] == 0 and last["fine"] == 0, f"line left at band {last['band']}, fine {last['fine']}")
    events = await bench.read(ADDR_EVENTS)
    check(events == hops + 1, f"EVENTS reads {events} after {hops} hops and one loss of lock")


# Each sign of each step lands at the entry to the code whose decisions agree with it, where the
# model gives the slowest recovery on the measured tables.
STEP_RUNS = ((10.0, "upper_entry"), (-10.0, "lower_entry"), (20.0, "upper_entry"), (-20.0, "lower_entry"))
RECOVERY_TOLERANCE = 0.05
RECOVERY_SLACK_CYCLES = 4
PERIOD_SLACK_CYCLES = 2
AMPLITUDE_TOLERANCE = 0.05


async def locked_step(bench, case, constants, preset, step_ps, phase, band_ps):
    """The RTL from the preset into the locked gear, its line stepped by step_ps at phase of the
    limit cycle, until the limit cycle has come back. None where the phase never came."""
    codes, locked, changes = [], [], []
    start = []

    def follow(out):
        codes.append(64 * out["band"] + out["fine"])
        locked.append(out["state"] == LOCKED)
        row = len(codes) - 1
        if row and locked[row - 1] and codes[row] != codes[row - 1]:
            changes.append((row, 1 if codes[row] > codes[row - 1] else -1))
            if not start and model_figures.step_phases(changes).get(phase) == row:
                start.append(row)
                bench.plant.drift_ps += step_ps

    # the rows follow bench.trace from the reset on
    bench.plant = build_plant(case)
    await bench.reset(case.freq)
    bench.before_sample = follow
    band, fine, _ = preset
    await bench.run_until(lambda o: False, 2)
    await bench.write(ADDR_FINE, fine)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_CTRL, 0x13)
    depth = constants["LOCKED_DEPTH"]
    stepped = await bench.run_until(lambda o: bool(start), 8 * depth + 1000)
    if stepped is None:
        return None
    start = start[0]
    logic_us = DIVIDE / case.freq
    errors = [o["error"] for o in bench.trace]
    upper = model_figures.step_phases(changes)["upper_entry"]
    cycle = model_figures.limit_cycle(codes[:upper + 1], errors, locked[:upper + 1], logic_us)
    watch = model_figures.StepWatch(start, cycle["mean_ps"], band_ps)
    if not watch.over(start, codes[start], codes[start - 1], errors[start], locked[start - 1]):
        await bench.run_until(lambda o: watch.over(len(codes) - 1, codes[-1], codes[-2], o["error"], locked[-2]),
                              (constants["STEADY_STEPS"] + 3) * depth)
    bench.before_sample = None
    trace = bench.trace
    response = model_figures.step_response(
        codes, [o["error"] for o in trace], locked, [o["state"] in (ACQUIRE, LOCK_DETECT, HOP) for o in trace],
        [bool(o["lock"]) for o in trace], start, cycle["mean_ps"], band_ps, logic_us)
    return dict(response, limit_cycle=cycle, false_locks=false_locks(trace, bench.plant.period_ps))


async def step_case(bench, case, check):
    """Steps of 10 and 20 ps of each sign on the RTL in the locked gear, against the model's runs
    from the same preset on the same plant."""
    constants = model_package.read()
    plant = bench.plant
    preset = model_figures.lock_preset(plant.table, case.freq, constants)
    band_ps = model_figures.step_at_lock(plant.table, case.freq, preset[0])
    logic_us = DIVIDE / case.freq
    model = model_figures.recovery(lambda: build_plant(case), constants, preset, band_ps, STEP_RUNS)
    expected_cycle = model["limit_cycle"]
    case.figures["fine_step_ps"] = round(band_ps, 3)
    case.figures["model_limit_cycle_us"] = round(expected_cycle["period_us"], 3)
    case.figures["model_limit_cycle_pp_ps"] = round(expected_cycle["pp_ps"], 3)
    for step_ps, phase in STEP_RUNS:
        name = f"{step_ps:+.0f}ps"
        expected = next(run for run in model["runs"] if run["step_ps"] == step_ps and run["phase"] == phase)
        rtl = await locked_step(bench, case, constants, preset, step_ps, phase, band_ps)
        if not check(rtl is not None, f"{name}: the RTL reached no {phase} in the locked gear"):
            continue
        cycle = rtl["limit_cycle"]
        if step_ps == STEP_RUNS[0][0]:
            case.figures["limit_cycle_us"] = round(cycle["period_us"], 3)
            case.figures["limit_cycle_pp_ps"] = round(cycle["pp_ps"], 3)
        check(abs(cycle["period_us"] - expected_cycle["period_us"]) <= PERIOD_SLACK_CYCLES * logic_us,
              f"{name}: limit cycle of {cycle['period_us']:.3f} us, the model gives {expected_cycle['period_us']:.3f} us")
        check(abs(cycle["pp_ps"] - expected_cycle["pp_ps"]) <= AMPLITUDE_TOLERANCE * expected_cycle["pp_ps"],
              f"{name}: limit cycle of {cycle['pp_ps']:.3f} ps peak to peak, the model gives {expected_cycle['pp_ps']:.3f} ps")
        check(not rtl["false_locks"], f"{name}: false lock on {len(rtl['false_locks'])} cycles")
        case.figures[f"recovery_{name}_us"] = None if rtl["recovery_us"] is None else round(rtl["recovery_us"], 3)
        case.figures[f"model_recovery_{name}_us"] = round(expected["recovery_us"], 3)
        if check(rtl["recovery_cycles"] is not None, f"{name}: the error never came within {band_ps:.2f} ps of its mean"):
            slack = max(RECOVERY_SLACK_CYCLES, RECOVERY_TOLERANCE * expected["recovery_cycles"])
            check(abs(rtl["recovery_cycles"] - expected["recovery_cycles"]) <= slack,
                  f"{name}: recovery in {rtl['recovery_cycles']} cycles, the model gives {expected['recovery_cycles']}")
        toward = -1 if step_ps > 0 else 1
        check(rtl["first_move"] == expected["first_move"] == toward,
              f"{name}: first code move {rtl['first_move']:+d} (model {expected['first_move']:+d}), against the step {toward:+d}")
        check(rtl["fast_gear"] == expected["fast_gear"],
              f"{name}: fast gear {'taken' if rtl['fast_gear'] else 'not taken'}, the model "
              f"{'takes' if expected['fast_gear'] else 'does not take'} it")
        check(rtl["lock_held"] and expected["lock_held"], f"{name}: lock lost after the step (RTL "
              f"{'held' if rtl['lock_held'] else 'lost'}, model {'held' if expected['lock_held'] else 'lost'})")


def judge(data):
    """Report lines and failures of a results file. A listed miss that passes fails, as does a listed
    name that is no case, so that the list cannot go stale."""
    listed = data["listed"]
    lines = []
    failed = []
    stale = []
    for case in data["results"]:
        name = case["name"]
        figures = " ".join(f"{key}={value}" for key, value in case["figures"].items())
        if not case["problems"]:
            if name in listed:
                stale.append(name)
                lines.append(f"PASS  {name}  {figures}  (listed as a miss: {listed[name]})")
            else:
                lines.append(f"pass  {name}  {figures}")
            continue
        lines.append(f"{'MISS' if name in listed else 'FAIL'}  {name}  {figures}")
        if name in listed:
            lines.append(f"        listed: {listed[name]}")
        lines += [f"        {problem}" for problem in case["problems"]]
        failed.append(name)
    unknown = [name for name in listed if name not in data["cases"]]
    lines.append(f"lock_budget_cycles = {data['budget']}")
    lines.append(f"lock_limit_cycles = {data['limit']}")
    lines.append(f"dead_line_limit_cycles = {data['dead_line_limit']}")
    lines.append(f"failures = {len(failed) + len(stale) + len(unknown)}")
    problems = [f"logic bench case {name} failed" for name in failed if name not in listed]
    problems += [f"logic bench case {name} passes but is listed as a miss; take it off the list" for name in stale]
    problems += [f"the list of misses names {name}, which is no case of the bench" for name in unknown]
    return lines, problems


def kill_line(plant, case):
    """Every setting slower than 0.9 T loses its edges, or with stuck_from the line stops part-way."""
    if case.stuck_from is not None:
        plant.stuck_from = case.stuck_from
    elif case.kind == "dead_locked":
        plant.dead_above_ps = 0.9 * plant.period_ps
    else:
        plant.dead_above_ps = 0.0


async def search_fails(bench, case, check, since, bound=True):
    """The search on a dead line ends in FAIL with cal_fail, with bound within DEAD_LINE_LIMIT cycles
    of the first cycle after since without edges."""
    out = await bench.run_until(lambda o: o["state"] == FAIL or o["lock"], 700)
    if not check(out is not None and out["state"] == FAIL, "the search on the dead line did not stop in FAIL"):
        return
    dead = next((o for o in bench.trace if o["cycle"] > since and not o["edges"]), None)
    if bound and check(dead is not None, "the line never lost its edges"):
        cycles = out["cycle"] - dead["cycle"]
        case.figures["dead_to_fail_cycles"] = cycles
        case.figures["fail_state"] = STATE_NAMES[bench.trace[-2]["state"]]
        check(cycles <= DEAD_LINE_LIMIT, f"FAIL {cycles} cycles after ph8's last edge, at most {DEAD_LINE_LIMIT}")
    await bench.run_until(lambda o: False, 20)
    last = bench.trace[-1]
    check(last["cal_fail"] == 1 and last["dcc_fail"] == 0,
          f"the search on the dead line ended with cal_fail {last['cal_fail']}, dcc_fail {last['dcc_fail']}")
    check(last["band"] == 0 and last["fine"] == 0, f"line left at band {last['band']}, fine {last['fine']}")
    check(last["state"] == FAIL, "left FAIL without a restart")
    relocked = [o["cycle"] for o in bench.trace if o["cycle"] > since and o["lock"]]
    check(not relocked, f"lock set on the dead line at cycle {relocked[:1]}")


async def dead_search_case(bench, case, check):
    """The band search meets a dead band."""
    await search_fails(bench, case, check, 0)


async def search_death_case(bench, case, check):
    """The line dies while the sequence is in kill_state, before any lock."""
    out = await bench.run_until(lambda o: o["state"] == case.kill_state, 700)
    if not check(out is not None, f"the sequence never reached {STATE_NAMES[case.kill_state]}"):
        return
    await bench.run_until(lambda o: False, case.kill_after)
    bench.plant.dead_kind = case.dead_kind if case.dead_kind in ("low", "high", "frozen") else "frozen"
    kill_line(bench.plant, case)
    await search_fails(bench, case, check, bench.cycle)


async def dead_locked_case(bench, case, check):
    """Once locked the line dies: every setting slower than 0.9 T, or every tap from stuck_from on."""
    plant = bench.plant
    out = await bench.run_until(lambda o: o["lock"], 700)
    if not check(out is not None, "no lock before the line died"):
        return
    await bench.run_until(lambda o: False, 100)
    kill_line(plant, case)
    mark = bench.cycle
    lost = await bench.run_until(lambda o: not o["lock"], case.cycles)
    if not check(lost is not None, f"lock held for {case.cycles} cycles on a dead line"):
        return
    held = lost["cycle"] - mark - 1
    case.figures["dead_locked_cycles"] = held
    limit = PKG["LOSS_PATTERNS"] + 1 if plant.dead_kind in ("low", "high") and case.stuck_from is None \
        else DEAD_LINE_LIMIT
    check(held <= limit, f"lock held {held} cycles on the dead line, at most {limit}")
    after = [o for o in bench.trace if o["cycle"] > mark]
    hops = sum(1 for a, b in zip(after, after[1:]) if a["band"] != b["band"] and a["lock"] and b["lock"])
    restart = await bench.run_until(lambda o: o["state"] == START, 8)
    check(restart is not None, "the search did not restart after the loss of lock")
    check(bench.trace[-1]["loss"] == 1, "loss_of_lock not set")
    flagged = next((o["cycle"] for o in bench.trace if o["cycle"] > mark and o["loss"]), None)
    if check(flagged is not None, "loss_of_lock not set on the dead line"):
        case.figures["dead_loss_cycles"] = flagged - mark - 1
        check(flagged - mark - 1 <= max(limit, DEAD_LINE_LIMIT),
              f"loss_of_lock set {flagged - mark - 1} cycles after the line died, at most {max(limit, DEAD_LINE_LIMIT)}")
    await search_fails(bench, case, check, bench.cycle - 1, bound=False)
    searched = [o["band"] for o in bench.trace if o["cycle"] > mark and o["state"] == BAND_SEARCH]
    case.figures["fail_band"] = searched[-1] if searched else None
    check(bench.trace[-1]["loss"] == 1, "loss_of_lock not held")
    events = await bench.read(ADDR_EVENTS)
    check(events == hops + 1, f"EVENTS reads {events} after {hops} hops and one loss of lock")


def build_plant(case):
    table = LineTable.load(case.table)
    trims = TrimTable.load(case.trims)
    return BenchPlant(table, freq_mhz=case.freq, duty_in=case.duty_in, pd_offset_ps=case.pd_offset,
                      pd_sigma_ps=case.pd_sigma, cmp_offset_pct=case.cmp_offset, delay_scale=case.delay_scale,
                      seed=case.seed, dead_kind=case.dead_kind, trims=trims)


def cases():
    synthetic = str(CASES / "plant_synthetic.txt")
    step135 = str(CASES / "plant_step135.txt")
    dead = str(CASES / "plant_dead.txt")
    trims = {name: str(CASES / f"plant_trim_{name}.txt")
             for name in ("step135", "dead", "far_up", "far_down", "edge_up", "edge_down", "band_early")}
    band15 = 1.02 * 2500.0 / 4804.9
    band0 = 0.95 * 1785.7 / 1432.6
    listed = []
    for corner in CORNERS:
        for freq in FREQS:
            for duty in DUTIES:
                listed.append(Case(f"lock_{corner}_{freq:g}_duty{round(100 * duty)}", str(CASES / f"plant_{corner}.txt"),
                                   freq, trims=str(CASES / f"plant_trim_{corner}.txt"), duty_in=duty))
    listed += [
        Case("lock_synthetic_400", synthetic, 400.0),
        Case("lock_synthetic_500", synthetic, 500.0),
        Case("lock_synthetic_560", synthetic, 560.0),
        Case("lock_duty_40", synthetic, 500.0, duty_in=0.40),
        Case("lock_duty_60", synthetic, 500.0, duty_in=0.60),
        Case("lock_band15", synthetic, 400.0, delay_scale=band15),
        Case("lock_band_early_after_trim", str(CASES / "plant_tt_025C_1v80.txt"), 400.0, kind="lock_moved_up",
             trims=trims["band_early"]),
        Case("lock_target_far_up", synthetic, 500.0, kind="lock_far", trims=trims["far_up"]),
        Case("lock_target_far_down", synthetic, 500.0, kind="lock_far", trims=trims["far_down"]),
        Case("cmp_offset_plus", synthetic, 500.0, cmp_offset=1.5),
        Case("cmp_offset_minus", synthetic, 500.0, cmp_offset=-1.5),
        Case("band_step_135", step135, 500.0, trims=trims["step135"]),
        Case("pd_offset_plus8", synthetic, 500.0, pd_offset=8.0),
        Case("pd_offset_minus8", synthetic, 500.0, pd_offset=-8.0),
        Case("pd_noise", synthetic, 500.0, pd_sigma=3.0, seed=7),
        Case("cal_fail", synthetic, 400.0, kind="cal_fail", delay_scale=0.98 * 2500.0 / 4804.9),
        Case("cal_fail_below_band0", synthetic, 560.0, kind="cal_fail", delay_scale=1.05 * 1785.7 / 1432.6,
             fail_stage="ACQUIRE"),
        Case("dcc_fail", synthetic, 500.0, kind="dcc_fail", duty_in=0.4, trims=trims["edge_up"]),
        Case("dcc_fail_high", synthetic, 500.0, kind="dcc_fail", duty_in=0.6, trims=trims["edge_down"]),
        Case("dcc_fail_window_up", synthetic, 500.0, kind="dcc_fail", trims=trims["edge_up"]),
        Case("dcc_fail_window_down", synthetic, 500.0, kind="dcc_fail", trims=trims["edge_down"]),
        Case("preset_no_period", synthetic, 400.0, kind="preset", delay_scale=0.801, pd_sigma=30.0,
             preset=(0, 32), seed=3),
        Case("preset_two_periods", synthetic, 560.0, kind="preset", preset=(12, 0)),
        Case("preset_50ps_late", synthetic, 560.0, kind="preset_lock", preset_error=50.0),
        Case("preset_50ps_early", synthetic, 400.0, kind="preset_lock", preset_error=-50.0),
        Case("hold_in_search", synthetic, 500.0, kind="hold"),
        Case("clock_loss", synthetic, 500.0, kind="clock_loss"),
        Case("loss_of_lock", synthetic, 500.0, kind="loss"),
        Case("step_tt_025C_1v80_500", str(CASES / "plant_tt_025C_1v80.txt"), 500.0, kind="step",
             trims=str(CASES / "plant_trim_tt_025C_1v80.txt")),
        Case("drift_hops_down", synthetic, 500.0, kind="drift", drift_per_cycle=2e-3, cycles=400000),
        Case("drift_hops_up", synthetic, 560.0, kind="drift", drift_per_cycle=-2e-3, cycles=400000),
        Case("drift_past_band15", synthetic, 400.0, kind="range_end", delay_scale=band15,
             drift_per_cycle=-4e-3, cycles=200000),
        Case("drift_below_band0", synthetic, 560.0, kind="range_end", delay_scale=band0,
             drift_per_cycle=4e-3, cycles=200000),
        Case("dead_search_low", dead, 500.0, kind="dead_search", trims=trims["dead"], dead_kind="low"),
        Case("dead_search_high", dead, 500.0, kind="dead_search", trims=trims["dead"], dead_kind="high"),
        Case("dead_search_frozen", dead, 500.0, kind="dead_search", trims=trims["dead"], dead_kind="frozen"),
        Case("dead_locked_low", synthetic, 500.0, kind="dead_locked", dead_kind="low", cycles=200),
        Case("dead_locked_high", synthetic, 500.0, kind="dead_locked", dead_kind="high", cycles=200),
        Case("dead_locked_frozen", synthetic, 560.0, kind="dead_locked", dead_kind="frozen", cycles=200),
        Case("dead_locked_partial", synthetic, 560.0, kind="dead_locked", stuck_from=5, cycles=200),
        Case("dead_band_search_frozen", synthetic, 560.0, kind="search_death", dead_kind="frozen",
             kill_state=BAND_SEARCH, kill_after=10),
        Case("dead_lock_trim_frozen", synthetic, 560.0, kind="search_death", dead_kind="frozen",
             kill_state=LOCK_TRIM, kill_after=20),
        Case("dead_acquire_frozen", synthetic, 560.0, kind="search_death", dead_kind="frozen",
             kill_state=ACQUIRE),
        Case("dead_band_search_partial", synthetic, 560.0, kind="search_death", stuck_from=5,
             kill_state=BAND_SEARCH, kill_after=10),
        Case("dead_lock_trim_partial", synthetic, 560.0, kind="search_death", stuck_from=7,
             kill_state=LOCK_TRIM, kill_after=20),
        Case("dead_trim_frozen", synthetic, 500.0, kind="search_death", dead_kind="frozen",
             kill_state=TRIM, kill_after=20),
        Case("dead_band_check_frozen", synthetic, 500.0, kind="search_death", dead_kind="frozen",
             kill_state=BAND_CHECK, kill_after=2),
        Case("dead_fine_search_frozen", synthetic, 500.0, kind="search_death", dead_kind="frozen",
             kill_state=FINE_SEARCH, kill_after=5),
        Case("dead_lock_detect_frozen", synthetic, 500.0, kind="search_death", dead_kind="frozen",
             kill_state=LOCK_DETECT, kill_after=1),
    ]
    return listed


def selected(listed):
    only = os.environ.get("ZEBEL_CASES")
    return [case for case in listed if case.name in only.split(",")] if only else listed


def two_period_fine(plant, band):
    """Code of band at which the line spans two periods, for the preset case."""
    target = 2 * plant.period_ps
    delays = [plant.delay_ps(band, fine) for fine in range(64)]
    return int(np.argmin(np.abs(np.array(delays) - target)))


async def moved_up_case(bench, case, check):
    """The lock band turns early after its own trim and the band read again moves up one band."""
    outcome = expected_outcome(bench.plant)
    check(outcome.band is not None and outcome.band == (outcome.search_band or 0) + 1,
          f"the trim table does not turn band {outcome.search_band} early at trim {outcome.lock_trim}")
    await lock_case(bench, case, check)


async def far_case(bench, case, check):
    """The lock band's own trim lies more than eight codes from the start result."""
    outcome = expected_outcome(bench.plant)
    moved = abs((outcome.lock_trim or 0) - (outcome.start_trim or 0))
    case.figures["trim_move"] = moved
    check(outcome.lock_trim is not None and moved > 8,
          f"the lock-band trim {outcome.lock_trim} lies within eight codes of the start result {outcome.start_trim}")
    await lock_case(bench, case, check)


KINDS = {
    "lock": lock_case, "lock_moved_up": moved_up_case, "lock_far": far_case,
    "cal_fail": lambda bench, case, check: fail_case(bench, case, check, "cal_fail"),
    "dcc_fail": lambda bench, case, check: fail_case(bench, case, check, "dcc_fail"),
    "preset": preset_case, "preset_lock": preset_lock_case, "hold": hold_case, "clock_loss": clock_loss_case,
    "loss": loss_case, "drift": drift_case, "range_end": range_end_case, "dead_search": dead_search_case,
    "dead_locked": dead_locked_case, "search_death": search_death_case, "step": step_case,
}


@cocotb.test()
async def sequencer_cases(dut):
    bench = Bench(dut)
    results = []
    every = cases()
    for case in selected(every):
        checker = Checker(case)
        check = checker.check
        try:
            bench.plant = build_plant(case)
        except (OSError, ValueError) as error:
            reason = "table missing" if isinstance(error, OSError) else f"table unreadable: {error}"
            results.append({"name": case.name, "problems": [f"{reason} ({error})" if isinstance(error, OSError)
                                                            else reason], "figures": {}})
            continue
        if case.kind == "preset" and case.name == "preset_two_periods":
            case.preset = (case.preset[0], two_period_fine(bench.plant, case.preset[0]))
        await bench.reset(case.freq)
        try:
            if case.kind in KINDS:
                await KINDS[case.kind](bench, case, check)
            else:
                check(False, f"unknown case kind {case.kind}")
        except Exception as error:  # a crash is a failed case, never a pass
            check(False, f"bench error: {error!r}")
        period = bench.plant.period_ps
        wrong = false_locks(bench.trace, period)
        check(not wrong, f"false lock on {len(wrong)} cycles, first at cycle {wrong[:1]}")
        check(all(o["thermometer"] for o in bench.trace), "th is not a thermometer code")
        tried = dead_trims(bench.plant, bench.trace)
        check(not tried, f"the sequence tried a dead trim on {len(tried)} cycles, first "
              + (f"band {tried[0]['band']}, fine {tried[0]['fine']}, trim {tried[0]['trim']} at cycle {tried[0]['cycle']}"
                 if tried and tried[0] else "with no trim table"))
        results.append({"name": case.name, "problems": checker.problems, "figures": case.figures})
    out = Path(os.environ.get("ZEBEL_RESULTS", "logic_bench.json"))
    out.write_text(json.dumps({"results": results, "listed": LISTED_MISSES, "cases": [case.name for case in every],
                               "budget": LOCK_BUDGET, "limit": LOCK_LIMIT, "dead_line_limit": DEAD_LINE_LIMIT},
                              indent=1))
