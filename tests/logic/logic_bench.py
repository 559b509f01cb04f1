import json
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

from model.plant import DeadLine, DutyTable, LineTable, Plant, pattern_valid  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
FREQS = [400.0, 500.0, 560.0]
CLOCK_NS = 16

ADDR_CTRL, ADDR_STATUS, ADDR_BAND, ADDR_FINE, ADDR_TRIM, ADDR_PI, ADDR_EVENTS, ADDR_OVERLAP = range(8)

# the corner cases run on the scanned tables in tests/cases/plant_*.txt
LISTED_MISSES = {f"lock_ss_125C_1v71_{freq:g}": "no ss_125C_1v71 table, as its scan stopped on a swallowed edge"
                 for freq in FREQS}
LISTED_MISSES.update({f"lock_ff_n40C_1v89_{freq:g}": "band 15 at fine 63 gives 1.92 ns at ff_n40C_1v89, short of "
                      "the period, so the search ends in cal_fail" for freq in (400.0, 500.0)})
LISTED_MISSES["lock_band15"] = ("ph8's duty moves by 1.8% (six trim codes) from band 0 to band 15 in this plant, "
                                "beyond the eight-code window of the touch-up")


def package_constants():
    text = (ROOT / "rtl" / "zebel_pkg.sv").read_text()
    values = {name: int(value) for name, value in
              re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    for name in ("START_CYCLES", "TRIM_CYCLES_PER_BIT", "TRIM_BITS", "TOUCH_UP_BITS", "BAND_SETTLE_CYCLES",
                 "BAND_DECISIONS", "FINE_CYCLES_PER_BIT", "FINE_BITS", "ACQUIRE_UPDATES", "LOCK_WINDOW",
                 "START_BAND", "LOCKED_DEPTH", "BAND_MAX", "RELOCK_STEPS", "LOSS_PATTERNS", "STEADY_STEPS",
                 "WALK_UPDATES"):
        if name not in values:
            raise ValueError(f"{name} is missing from zebel_pkg.sv")
    return values


def state_codes():
    text = (ROOT / "rtl" / "zebel_pkg.sv").read_text()
    codes = {name: int(value) for name, value in re.findall(r"(\w+)\s*=\s*4'd(\d+)", text)}
    names = ("IDLE", "START", "ACQUIRE", "LOCK_DETECT", "LOCKED", "TRIM", "BAND_SEARCH", "FINE_SEARCH",
             "TOUCH_UP", "HOP", "FAIL")
    missing = [name for name in names if name not in codes]
    if missing:
        raise ValueError(f"state codes missing from zebel_pkg.sv: {missing}")
    return [codes[name] for name in names], {code: name for name, code in codes.items()}


PKG = package_constants()
(IDLE, START, ACQUIRE, LOCK_DETECT, LOCKED, TRIM, BAND_SEARCH, FINE_SEARCH, TOUCH_UP, HOP, FAIL), STATE_NAMES = \
    state_codes()
B = PKG["TRIM_CYCLES_PER_BIT"]
BAND_CYCLES = PKG["BAND_SETTLE_CYCLES"] + PKG["BAND_DECISIONS"]
STEP_BUDGET = {
    START: PKG["START_CYCLES"],
    TRIM: PKG["TRIM_BITS"] * B,
    FINE_SEARCH: PKG["FINE_BITS"] * PKG["FINE_CYCLES_PER_BIT"],
    TOUCH_UP: PKG["TOUCH_UP_BITS"] * B,
}
SEARCH_BUDGET = (PKG["BAND_MAX"] + 1) * BAND_CYCLES
TRACK_BUDGET = PKG["ACQUIRE_UPDATES"] + PKG["LOCK_WINDOW"]
LOCK_BUDGET = sum(STEP_BUDGET.values()) + SEARCH_BUDGET + TRACK_BUDGET
LOCK_LIMIT = 352


class BenchPlant(Plant):
    """The shared plant with a sampled phase detector.

    The detector samples ph8 on ph0, so its decision repeats every period of line delay
    and a line two periods long reads like one period long.
    """

    def __init__(self, table, **settings):
        super().__init__(table, **settings)
        self.grid = np.array([[table_delay(table, band, fine, self.freq_mhz) for fine in range(64)]
                              for band in range(16)])
        self.spoiled = 0

    def delay_ps(self, band, fine):
        return self.live(self.delay_scale * self.grid[band, fine] + self.drift_ps, band, fine)

    def late(self, band, fine, noisy=True):
        noise = self.random.normal(0.0, self.pd_sigma_ps) if noisy and self.pd_sigma_ps > 0 else 0.0
        error = self.error_ps(band, fine) + self.pd_offset_ps + noise
        period = self.period_ps
        return (error + period / 2) % period - period / 2 > 0

    def sample(self, band, fine, trim=64):
        decision = super().sample(band, fine, trim)
        if self.spoiled:
            # a pattern with ph3 high, as a line two periods long reads
            self.spoiled -= 1
            decision["pattern"] |= 0b0000100
        return decision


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
    duty_in: float = 0.5
    pd_offset: float = 0.0
    pd_sigma: float = 0.0
    delay_scale: float = 1.0
    band_duty: float = 0.12
    preset: tuple = None
    drift_per_cycle: float = 0.0
    cycles: int = 1200
    seed: int = 1
    fail_cycles: int = 0
    preset_error: float = 0.0
    dead_kind: str = "low"
    figures: dict = field(default_factory=dict)


def duty_table(slope):
    # ph8's duty moves with the band by the line's rise-minus-fall, slope in % a band
    if not slope:
        return DutyTable()
    points = []
    for band in range(16):
        shift = slope * (band - 7.5)
        points += [(band, 0, 50.0 - 64 * 0.3 + shift), (band, 127, 50.0 + 63 * 0.3 + shift)]
    return DutyTable(points, lsb_pct=0.3, source="synthetic")


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.clock = Clock(dut.clk_ctl, CLOCK_NS, unit="ns")
        self.clock.start()
        self.cycle = 0
        self.trace = []
        self.writes = []
        self.plant = None

    def drive_idle(self):
        dut = self.dut
        dut.late.value = 0
        dut.pat.value = 0
        dut.cmp_high.value = 0
        dut.clock_ok.value = 1
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0

    async def reset(self):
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
        plant = self.plant
        decision = plant.sample(out["band"], out["fine"], out["trim"])
        dut.late.value = int(decision["late"])
        dut.pat.value = decision["pattern"]
        dut.cmp_high.value = int(decision["cmp_high"])
        try:
            error = plant.error_ps(out["band"], out["fine"])
        except DeadLine:
            error = float("nan")
        out.update(cycle=self.cycle, error=error, valid=pattern_valid(decision["pattern"]))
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


def first_band(plant):
    """The band the search must stop in: the first valid and late band at fine 63, or None where
    the search must end in cal_fail (no such band, or an invalid band after a valid early one).
    A dead band reads invalid, as a line resting low or high does."""
    early_seen = False
    for band in range(16):
        try:
            late = plant.late(band, 63, noisy=False)
            valid = pattern_valid(plant.pattern(band, 63))
        except DeadLine:
            late, valid = False, False
        if valid and late:
            return band
        if early_seen and not valid:
            return None
        early_seen = early_seen or valid
    return None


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


def check_sequence(check, trace, lock_cycle):
    """Each step against the sequence table, up to the first lock."""
    runs = [run for run in segments(trace) if run[1] <= lock_cycle]
    start = [run for run in runs if run[0] == START]
    if not check(bool(start), "the sequence never entered START"):
        return None
    first = start[0][1]
    for state, budget in STEP_BUDGET.items():
        lengths = [run[2] for run in runs if run[0] == state and run[1] >= first]
        check(lengths[:1] == [budget], f"{STATE_NAMES[state]} took {lengths} cycles, the table gives {budget}")
    search = [run[2] for run in runs if run[0] == BAND_SEARCH and run[1] >= first]
    check(len(search) == 1 and search[0] % BAND_CYCLES == 0 and search[0] <= SEARCH_BUDGET,
          f"band search took {search} cycles, {BAND_CYCLES} a band and at most {SEARCH_BUDGET}")
    tracking = sum(run[2] for run in runs if run[0] in (ACQUIRE, LOCK_DETECT) and run[1] >= first)
    check(tracking <= TRACK_BUDGET, f"acquisition and lock detection took {tracking} cycles, "
          f"the table gives at most {TRACK_BUDGET}")
    before_search = [out for out in trace if out["state"] in (START, TRIM) and out["cycle"] >= first]
    check(all(out["band"] == PKG["START_BAND"] == 0 and out["fine"] == 0 for out in before_search),
          "START and the trim must hold band 0, fine 0 (minimum delay)")
    return first


def false_locks(trace, period):
    """Cycles with lock set while the line is not within an eighth of a period of one period."""
    return [out["cycle"] for out in trace if out["lock"] and abs(out["error"]) >= period / 8]


async def lock_case(bench, case, check):
    plant = bench.plant
    expected = first_band(plant)
    out = await bench.run_until(lambda o: o["lock"] or o["state"] == FAIL, 600)
    if not check(out is not None and out["lock"] == 1, "no lock within 600 cycles"
                 + (f" (state {STATE_NAMES[out['state']]})" if out else "")):
        return
    lock_cycle = out["cycle"]
    first = check_sequence(check, bench.trace, lock_cycle)
    cycles = lock_cycle - (first or 0)
    case.figures["lock_cycles"] = cycles
    case.figures["lock_cycles_from_reset"] = lock_cycle
    case.figures["lock_us"] = round(cycles * 8 / case.freq, 3)
    case.figures["band"] = out["band"]
    check(cycles <= LOCK_BUDGET, f"lock took {cycles} cycles, the table gives at most {LOCK_BUDGET}")
    check(lock_cycle <= LOCK_LIMIT, f"lock {lock_cycle} cycles after reset, over {LOCK_LIMIT}")
    check(out["band"] == expected, f"locked in band {out['band']}, the first late band at fine 63 is {expected}")
    check(out["valid"], "pattern invalid on the cycle lock rose")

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
    duty = plant.duty.duty_pct(last["band"], last["trim"], plant.duty_in)
    case.figures["duty_pct"] = round(duty, 2)
    check(abs(duty - 50.0) <= plant.duty.lsb_pct + 0.01, f"ph8 duty {duty:.2f}% after the touch-up")
    status = await bench.read(ADDR_STATUS)
    check(status == (LOCKED << 4) | 1, f"STATUS reads 0x{status:02x} when locked")
    band = await bench.read(ADDR_BAND)
    check(band == bench.trace[-1]["band"], f"BAND reads {band}, the line is in band {bench.trace[-1]['band']}")


async def fail_case(bench, case, check, flag):
    out = await bench.run_until(lambda o: o["state"] == FAIL or o["lock"], 600)
    if not check(out is not None and out["state"] == FAIL, "the sequence did not stop in FAIL"):
        return
    first = [o["cycle"] for o in bench.trace if o["state"] == START][0]
    case.figures["fail_cycles"] = out["cycle"] - first
    if case.fail_cycles:
        check(out["cycle"] - first == case.fail_cycles,
              f"FAIL after {out['cycle'] - first} cycles, expected {case.fail_cycles}")
    else:
        check(out["cycle"] - first <= LOCK_BUDGET, f"FAIL after {out['cycle'] - first} cycles")
    await bench.run_until(lambda o: False, 200)
    last = bench.trace[-1]
    check(last[flag] == 1, f"{flag} not set")
    other = "dcc_fail" if flag == "cal_fail" else "cal_fail"
    check(last[other] == 0, f"{other} set as well")
    check(last["band"] == 0 and last["fine"] == 0, f"line left at band {last['band']}, fine {last['fine']}")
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
    check(last["lock"] == 1 and last["band"] == first_band(bench.plant),
          f"no lock at the true period after the restart (band {last['band']}, lock {last['lock']})")


async def preset_lock_case(bench, case, check):
    """Start from the preset registers with a phase error, as the closed-loop bench does."""
    plant = bench.plant
    band = first_band(plant)
    delays = np.array([plant.delay_ps(band, fine) for fine in range(64)])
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
    check(not any(o["state"] in (START, TRIM, BAND_SEARCH) for o in bench.trace if o["cycle"] > loaded["cycle"]),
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
        check(done["band"] == first_band(bench.plant), f"locked in band {done['band']} after the hold")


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
    await Timer(400, "ns")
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
        check(relock["band"] == first_band(plant), f"relocked in band {relock['band']}")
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


async def dead_search_case(bench, case, check):
    """The band search meets a dead band."""
    await fail_case(bench, case, check, "cal_fail")


async def dead_locked_case(bench, case, check):
    """Once locked, every setting slower than 0.9 T loses its edges, the lock setting included."""
    plant = bench.plant
    out = await bench.run_until(lambda o: o["lock"], 600)
    if not check(out is not None, "no lock before the line died"):
        return
    await bench.run_until(lambda o: False, 100)
    plant.dead_above_ps = 0.9 * plant.period_ps
    mark = bench.cycle
    done = await bench.run_until(lambda o: o["state"] == FAIL, case.cycles)
    after = [o for o in bench.trace if o["cycle"] > mark]
    lost = next((o for o in after if not o["lock"]), None)
    hops = sum(1 for a, b in zip(after, after[1:]) if a["band"] != b["band"] and a["lock"] and b["lock"])
    case.figures["hops"] = hops
    if not check(lost is not None, f"lock held for {len(after)} cycles on a dead line"):
        return
    case.figures["lock_cycles_dead"] = lost["cycle"] - mark - 1
    case.figures["dead_locked_cycles"] = sum(1 for o in after if o["lock"] and np.isnan(o["error"]))
    if case.dead_kind == "frozen":
        # one decision for STEADY_STEPS accumulators hands over to the fast gear, whose walk without
        # a reversal ends in a loss, with two cycles for the decision and the lock register
        limit = PKG["STEADY_STEPS"] * PKG["LOCKED_DEPTH"] + PKG["WALK_UPDATES"] + 2
    else:
        limit = PKG["LOSS_PATTERNS"] + 1
    check(lost["cycle"] - mark - 1 <= limit, f"lock held {lost['cycle'] - mark - 1} cycles on the dead line, "
          f"at most {limit}")
    check(done is not None, f"the search after the loss did not stop in FAIL within {case.cycles} cycles")
    searched = [o["band"] for o in after if o["state"] == BAND_SEARCH]
    case.figures["fail_band"] = searched[-1] if searched else None
    await bench.run_until(lambda o: False, 20)
    last = bench.trace[-1]
    check(last["loss"] == 1, "loss_of_lock not set")
    check(last["cal_fail"] == 1 and last["dcc_fail"] == 0,
          f"the search after the loss ended with cal_fail {last['cal_fail']}, dcc_fail {last['dcc_fail']}")
    check(last["band"] == 0 and last["fine"] == 0, f"line left at band {last['band']}, fine {last['fine']}")
    relocked = [o["cycle"] for o in after if o["cycle"] > lost["cycle"] and o["lock"]
                and not np.isfinite(o["error"])]
    check(not relocked, f"lock set again on the dead line at cycle {relocked[:1]}")
    events = await bench.read(ADDR_EVENTS)
    check(events == hops + 1, f"EVENTS reads {events} after {hops} hops and one loss of lock")


def build_plant(case):
    table = LineTable.load(case.table)
    return BenchPlant(table, freq_mhz=case.freq, duty_in=case.duty_in, pd_offset_ps=case.pd_offset,
                      pd_sigma_ps=case.pd_sigma, delay_scale=case.delay_scale,
                      duty=duty_table(case.band_duty), seed=case.seed, dead_kind=case.dead_kind)


def cases():
    synthetic = str(CASES / "plant_synthetic.txt")
    step135 = str(CASES / "plant_step135.txt")
    dead = str(CASES / "plant_dead.txt")
    band15 = 1.02 * 2500.0 / 4804.9
    band0 = 0.95 * 1785.7 / 1432.6
    search = STEP_BUDGET[START] + STEP_BUDGET[TRIM]
    listed = []
    for corner in CORNERS:
        for freq in FREQS:
            listed.append(Case(f"lock_{corner}_{freq:g}", str(CASES / f"plant_{corner}.txt"), freq,
                               band_duty=0.0))
    listed += [
        Case("lock_synthetic_400", synthetic, 400.0),
        Case("lock_synthetic_500", synthetic, 500.0),
        Case("lock_synthetic_560", synthetic, 560.0),
        Case("lock_duty_40", synthetic, 500.0, duty_in=0.40),
        Case("lock_duty_60", synthetic, 500.0, duty_in=0.60),
        Case("lock_band15", synthetic, 400.0, delay_scale=1.02 * 2500.0 / 4804.9),
        Case("lock_band15_duty_budget", synthetic, 400.0, delay_scale=1.02 * 2500.0 / 4804.9, band_duty=0.02),
        Case("band_step_135", step135, 500.0),
        Case("pd_offset_plus8", synthetic, 500.0, pd_offset=8.0),
        Case("pd_offset_minus8", synthetic, 500.0, pd_offset=-8.0),
        Case("pd_noise", synthetic, 500.0, pd_sigma=3.0, seed=7),
        Case("cal_fail", synthetic, 400.0, kind="cal_fail", delay_scale=0.98 * 2500.0 / 4804.9,
             fail_cycles=STEP_BUDGET[START] + STEP_BUDGET[TRIM] + SEARCH_BUDGET),
        Case("cal_fail_below_band0", synthetic, 560.0, kind="cal_fail", delay_scale=1.05 * 1785.7 / 1432.6),
        Case("dcc_fail", synthetic, 500.0, kind="dcc_fail", duty_in=0.25,
             fail_cycles=STEP_BUDGET[START] + STEP_BUDGET[TRIM]),
        Case("dcc_fail_high", synthetic, 500.0, kind="dcc_fail", duty_in=0.75,
             fail_cycles=STEP_BUDGET[START] + STEP_BUDGET[TRIM]),
        Case("preset_no_period", synthetic, 400.0, kind="preset", delay_scale=0.801, pd_sigma=30.0,
             preset=(0, 32), seed=3),
        Case("preset_two_periods", synthetic, 560.0, kind="preset", preset=(12, 0)),
        Case("preset_50ps_late", synthetic, 560.0, kind="preset_lock", preset_error=50.0),
        Case("preset_50ps_early", synthetic, 400.0, kind="preset_lock", preset_error=-50.0),
        Case("hold_in_search", synthetic, 500.0, kind="hold"),
        Case("clock_loss", synthetic, 500.0, kind="clock_loss"),
        Case("loss_of_lock", synthetic, 500.0, kind="loss"),
        Case("drift_hops_down", synthetic, 500.0, kind="drift", drift_per_cycle=2e-3, cycles=400000),
        Case("drift_hops_up", synthetic, 560.0, kind="drift", drift_per_cycle=-2e-3, cycles=400000),
        Case("drift_past_band15", synthetic, 400.0, kind="range_end", delay_scale=band15,
             drift_per_cycle=-4e-3, cycles=200000),
        Case("drift_below_band0", synthetic, 560.0, kind="range_end", delay_scale=band0,
             drift_per_cycle=4e-3, cycles=200000),
        Case("dead_search_low", dead, 500.0, kind="dead_search", dead_kind="low",
             fail_cycles=search + 4 * BAND_CYCLES),
        Case("dead_search_high", dead, 500.0, kind="dead_search", dead_kind="high",
             fail_cycles=search + 4 * BAND_CYCLES),
        Case("dead_search_frozen", dead, 500.0, kind="dead_search", dead_kind="frozen",
             fail_cycles=search + SEARCH_BUDGET),
        Case("dead_locked_low", synthetic, 500.0, kind="dead_locked", dead_kind="low", cycles=200000),
        Case("dead_locked_high", synthetic, 500.0, kind="dead_locked", dead_kind="high", cycles=200000),
        Case("dead_locked_frozen", synthetic, 500.0, kind="dead_locked", dead_kind="frozen", cycles=200000),
    ]
    only = os.environ.get("ZEBEL_CASES")
    if only:
        listed = [case for case in listed if case.name in only.split(",")]
    return listed


def two_period_fine(plant, band):
    """Code of band at which the line spans two periods, for the preset case."""
    target = 2 * plant.period_ps
    delays = [plant.delay_ps(band, fine) for fine in range(64)]
    return int(np.argmin(np.abs(np.array(delays) - target)))


@cocotb.test()
async def sequencer_cases(dut):
    bench = Bench(dut)
    results = []
    for case in cases():
        checker = Checker(case)
        check = checker.check
        try:
            bench.plant = build_plant(case)
        except (OSError, ValueError) as error:
            reason = "table missing" if isinstance(error, OSError) else f"table unreadable: {error}"
            results.append({"name": case.name, "problems": [reason], "figures": {}})
            continue
        if case.kind == "preset" and case.name == "preset_two_periods":
            case.preset = (case.preset[0], two_period_fine(bench.plant, case.preset[0]))
        await bench.reset()
        try:
            if case.kind == "lock":
                await lock_case(bench, case, check)
            elif case.kind in ("cal_fail", "dcc_fail"):
                await fail_case(bench, case, check, case.kind)
            elif case.kind == "preset":
                await preset_case(bench, case, check)
            elif case.kind == "clock_loss":
                await clock_loss_case(bench, case, check)
            elif case.kind == "preset_lock":
                await preset_lock_case(bench, case, check)
            elif case.kind == "hold":
                await hold_case(bench, case, check)
            elif case.kind == "loss":
                await loss_case(bench, case, check)
            elif case.kind == "drift":
                await drift_case(bench, case, check)
            elif case.kind == "range_end":
                await range_end_case(bench, case, check)
            elif case.kind == "dead_search":
                await dead_search_case(bench, case, check)
            elif case.kind == "dead_locked":
                await dead_locked_case(bench, case, check)
            else:
                check(False, f"unknown case kind {case.kind}")
        except Exception as error:  # a crash is a failed case, never a pass
            check(False, f"bench error: {error!r}")
        period = bench.plant.period_ps
        wrong = false_locks(bench.trace, period)
        check(not wrong, f"false lock on {len(wrong)} cycles, first at cycle {wrong[:1]}")
        check(all(o["thermometer"] for o in bench.trace), "th is not a thermometer code")
        results.append({"name": case.name, "problems": checker.problems, "figures": case.figures})
    out = Path(os.environ.get("ZEBEL_RESULTS", "logic_bench.json"))
    out.write_text(json.dumps({"results": results, "listed": LISTED_MISSES, "budget": LOCK_BUDGET}, indent=1))
