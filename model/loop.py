"""The loop logic cycle for cycle at the logic clock, around a Plant."""

import math
from dataclasses import dataclass, field

from model import plant as plant_module

REFERENCE_PER_LOGIC = 8
# two synchroniser flops on rst_n and one IDLE cycle come before START
RELEASE_CYCLES = 3

# line monitor on ph8
MONITOR_FALL_NS = 185.0
MONITOR_RISE_NS = 32.0

START, TRIM, BAND, LOCK_TRIM, BAND_CHECK, FINE, ACQUIRE, LOCK_DETECT, LOCKED, HOP, FAILED = (
    "start", "trim", "band", "lock_trim", "band_check", "fine", "acquire", "lock_detect", "locked", "hop",
    "failed")
SEARCH = (START, TRIM, BAND, LOCK_TRIM, BAND_CHECK, FINE)
FAST = (ACQUIRE, LOCK_DETECT, HOP)


def monitor_cycles(time_ns, freq_mhz):
    """Whole logic cycles that cover time_ns at a reference of freq_mhz."""
    cycles = time_ns * freq_mhz / (1e3 * REFERENCE_PER_LOGIC)
    return math.ceil(round(cycles, 9))


class LineMonitor:
    """The second clock monitor on ph8 and the flops that synchronise its line_ok.

    The raw output falls once the line has carried no edges for the fall time and rises once edges
    have returned for the rise time, both counted in whole logic cycles. It starts settled on the
    setting of the first cycle, since the line has held that setting through reset.
    """

    def __init__(self, freq_mhz, edges, stages=2):
        self.fall = monitor_cycles(MONITOR_FALL_NS, freq_mhz)
        self.rise = monitor_cycles(MONITOR_RISE_NS, freq_mhz)
        self.raw = bool(edges)
        self.flops = [self.raw] * stages
        self.dead = 0
        self.live = 0

    @property
    def line_ok(self):
        return self.flops[-1]

    def step(self, edges):
        """One rising edge of clk_ctl, with the line's edges in the cycle that it ends."""
        if edges:
            self.live, self.dead = self.live + 1, 0
        else:
            self.live, self.dead = 0, self.dead + 1
        self.flops = [self.raw] + self.flops[:-1]
        if self.raw and self.dead >= self.fall:
            self.raw = False
        elif not self.raw and self.live >= self.rise:
            self.raw = True


@dataclass
class Trace:
    """One row a logic cycle: the settings applied in that cycle, line_ok and the lock flag."""
    state: list = field(default_factory=list)
    band: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    trim: list = field(default_factory=list)
    error_ps: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    line_ok: list = field(default_factory=list)
    lock_cycle: int = None
    cal_fail: bool = False
    dcc_fail: bool = False
    hops: int = 0
    losses: int = 0
    rejections: int = 0


class Loop:
    """Sequencer, integrator and lock detector, one rising edge of clk_ctl a step.

    The decisions that the logic reads on an edge come from the settings it put out on the edge
    before, as the analog side retimes them on the falling edge between.
    """

    def __init__(self, plant, constants, overlap_codes=0, dcc_track=False):
        self.plant = plant
        self.k = constants
        self.overlap = int(overlap_codes)
        self.dcc_track = dcc_track

    # sequence state
    def _start(self, preset):
        k = self.k
        self.lock = False
        self.count = 0
        self.votes = 0
        self.all_valid = True
        self.direction = None
        self.end_count = 0
        self.window = 0
        self.reversals = 0
        self.accumulator = 0
        self.step_direction = None
        self.drift_count = 0
        self.run_late, self.run = None, 0
        self.walk = 0
        self.invalid = 0
        self.track = 0
        self.line_seen = False
        if preset is not None:
            self.state = ACQUIRE
            self.band, self.fine, self.trim = preset
        else:
            self.state = START
            self.band, self.fine, self.trim = k["START_BAND"], 0, k["TRIM_NEUTRAL"]

    def _fail(self, dcc):
        self.state = FAILED
        self.band, self.fine = 0, 0
        self.lock = False
        if dcc:
            self.trace.dcc_fail = True
        else:
            self.trace.cal_fail = True

    def _edge(self, reading):
        """Next state and outputs from the current ones and the decisions read on this edge."""
        k = self.k
        late, valid, high = reading["late"], reading["valid"], reading["cmp_high"]
        line_ok = self.monitor.line_ok
        self.monitor.step(reading["edges"])
        state = self.state
        if state == FAILED:
            return

        # START reads line_ok on its last cycle only, so a restart can wait out a monitor that is still low.
        # A preset start has no START, so acquisition before lock reads it once the line has been seen.
        seen = self.line_seen
        self.line_seen = seen or line_ok
        checked = self.lock or state in SEARCH or seen
        if not line_ok and state != START and checked:
            if self.lock:
                self.trace.losses += 1
                self._start(None)
            else:
                self._fail(dcc=False)
            return

        if state in SEARCH:
            self._search_edge(late, valid, high, line_ok)
            return

        # invalid patterns: two in a row reject the line, or lose lock once it is set
        if not valid:
            self.invalid += 1
            if self.invalid >= k["LOSS_PATTERNS"]:
                if self.lock:
                    self.trace.losses += 1
                else:
                    self.trace.rejections += 1
                self._start(None)
                return
        else:
            self.invalid = 0

        if self.dcc_track:
            self.track += 1
            if self.track >= k["TRACK_CYCLES"]:
                self.track = 0
                step = -1 if high else 1
                if 0 <= self.trim + step <= k["TRIM_MAX"]:
                    self.trim += step
                else:
                    self.trace.dcc_fail = True

        if state in FAST:
            self._fast_edge(late, valid)
        else:
            self._locked_edge(late)

    def _search_edge(self, late, valid, high, line_ok):
        k = self.k
        state = self.state
        self.count += 1
        if state == START:
            if self.count == k["START_CYCLES"]:
                if not line_ok:
                    self._fail(dcc=False)
                    return
                self.state, self.count = TRIM, 0
                self.bit = k["TRIM_BITS"] - 1
            return

        if state == TRIM:
            # bits 6 to 4 at the start setting, the rest held at 0 during the trials
            if self.count < k["TRIM_CYCLES_PER_BIT"]:
                return
            self.count = 0
            if high:
                self.trim &= ~(1 << self.bit)
            lowest = k["TRIM_BITS"] - k["START_TRIM_BITS"]
            if self.bit > lowest:
                self.bit -= 1
                self.trim |= 1 << self.bit
                return
            # the centre of the codes left undecided
            self.start_trim = self.trim | (1 << (lowest - 1))
            self.trim = self.start_trim
            self.state, self.fine = BAND, k["FINE_MAX"]
            self.votes, self.all_valid, self.early_seen = 0, True, False
            return

        if state == LOCK_TRIM:
            if self.count < k["TRIM_CYCLES_PER_BIT"]:
                return
            self.count = 0
            if high:
                self.offset &= ~(1 << self.bit)
            if self.bit > 0:
                self.bit -= 1
                self.offset |= 1 << self.bit
                self.trim = self._lock_trim_code()
                return
            self.trim = self._lock_trim_code()
            if self.offset in (0, (1 << k["LOCK_TRIM_BITS"]) - 1) or self.trim in (0, k["TRIM_MAX"]):
                self._fail(dcc=True)
            else:
                self.state = BAND_CHECK
                self.votes, self.all_valid = 0, True
            return

        if state in (BAND, BAND_CHECK):
            if self.count > k["BAND_SETTLE_CYCLES"]:
                self.votes += late
                self.all_valid = self.all_valid and valid
            if self.count < k["BAND_SETTLE_CYCLES"] + k["BAND_DECISIONS"]:
                return
            self.count = 0
            late_band = self.votes >= k["BAND_LATE_VOTES"]
            valid_band = self.all_valid
            self.votes, self.all_valid = 0, True
            if state == BAND_CHECK:
                if not valid_band or (not late_band and self.band == k["BAND_MAX"]):
                    self._fail(dcc=False)
                    return
                if not late_band:
                    # the trim moved the delay, so the band turned early
                    self.band += 1
                self._enter_fine()
                return
            if valid_band and late_band:
                self.state, self.bit = LOCK_TRIM, k["LOCK_TRIM_BITS"] - 1
                self.offset = 1 << self.bit
                self.trim = self._lock_trim_code()
            elif self.band == k["BAND_MAX"] or (self.early_seen and not valid_band):
                # an invalid band after a valid early one is a line that died on the way up
                self._fail(dcc=False)
            else:
                self.early_seen = self.early_seen or valid_band
                self.band += 1
                self.fine = k["FINE_MAX"]
            return

        # fine search: the first decisions of each bit are skipped, and a late majority of the
        # rest drops the bit
        if self.count > k["FINE_SKIP_CYCLES"]:
            self.votes += late
        if self.count < k["FINE_CYCLES_PER_BIT"]:
            return
        self.count = 0
        needed = (k["FINE_CYCLES_PER_BIT"] - k["FINE_SKIP_CYCLES"]) // 2 + 1
        if self.votes >= needed:
            self.fine &= ~(1 << self.bit)
        self.votes = 0
        if self.bit > 0:
            self.bit -= 1
            self.fine |= 1 << self.bit
            return
        self.state = ACQUIRE
        self.direction = None

    def _lock_trim_code(self):
        """The lock-band trial, centred on the start result and clamped to the trim's range."""
        k = self.k
        code = self.start_trim - (1 << (k["LOCK_TRIM_BITS"] - 1)) + self.offset
        return min(max(code, 0), k["TRIM_MAX"])

    def _enter_fine(self):
        k = self.k
        self.state, self.bit = FINE, k["FINE_BITS"] - 1
        self.fine = 1 << self.bit
        self.votes = 0

    def _fast_edge(self, late, valid):
        k = self.k
        turned = self.direction is not None and late != self.direction
        self.direction = late

        # with lock held, a walk of a band's codes without a reversal is a line that no longer answers
        if self.lock and not turned:
            self.walk += 1
            if self.walk >= k["WALK_UPDATES"]:
                self.trace.losses += 1
                self._start(None)
                return
        else:
            self.walk = 0

        # the code still moves on the update that changes the gear
        if self.state == LOCK_DETECT:
            if valid and turned and self.reversals == k["LOCK_REVERSALS"] - 1:
                self.state, self.lock = LOCKED, True
                self._enter_locked()
            else:
                self.window += 1
                self.reversals += turned
                if not valid or self.window == k["LOCK_WINDOW"]:
                    self.state = ACQUIRE
        elif turned:
            if self.state == HOP or self.lock:
                self.state = LOCKED
                self._enter_locked()
            else:
                self.state = LOCK_DETECT
                self.window = self.reversals = 0

        # one code an update; an end held for END_UPDATES updates hops the band
        fine_max = k["FINE_MAX"]
        asks_low, asks_high = late and self.fine == 0, not late and self.fine == fine_max
        if asks_low or asks_high:
            self.end_count += 1
            if self.end_count >= k["END_UPDATES"]:
                self.end_count = 0
                self._hop(up=asks_high)
            return
        self.end_count = 0
        self.fine += -1 if late else 1

    def _enter_locked(self):
        self.accumulator = 0
        self.step_direction = None
        self.drift_count = 0
        self.run_late, self.run = None, 0
        self.walk = 0

    def _locked_edge(self, late):
        k = self.k
        self.accumulator += -1 if late else 1
        self.run = self.run + 1 if late == self.run_late else 1
        self.run_late = late
        steady = self.run >= k["STEADY_STEPS"] * k["LOCKED_DEPTH"]
        full = abs(self.accumulator) >= k["LOCKED_DEPTH"]
        if full:
            down = self.accumulator < 0
            self.accumulator = 0
            if (down and self.fine == 0) or (not down and self.fine == k["FINE_MAX"]):
                self._hop(up=not down)
                return
            self.fine += -1 if down else 1
            if self.step_direction == down:
                self.drift_count += 1
            else:
                self.drift_count = 1
            self.step_direction = down
        if steady or self.drift_count >= k["RELOCK_STEPS"]:
            # lock is kept, and the next reversal returns to the locked gear
            self.state = ACQUIRE
            self.direction = None
            self.drift_count = 0

    def _hop(self, up):
        k = self.k
        if (up and self.band == k["BAND_MAX"]) or (not up and self.band == 0):
            # with no band left, a locked loop has lost lock and searches again, while a loop not yet
            # locked would only repeat the same search
            if self.lock:
                self.trace.losses += 1
                self._start(None)
            else:
                self._fail(dcc=False)
            return
        self.trace.hops += 1
        self.band += 1 if up else -1
        self.fine = self.overlap if up else k["FINE_MAX"] - self.overlap
        self.direction = None
        self.end_count = 0
        self.state = HOP if self.lock else ACQUIRE

    def run(self, cycles, preset=None, stop_after_lock=None):
        """Run from the first START cycle (or from a preset band, fine and trim at acquisition).

        With stop_after_lock, the run ends that many cycles after lock is first asserted.
        """
        self.begin(preset)
        return self.advance(cycles, stop_after_lock)

    def begin(self, preset=None):
        self.trace = Trace()
        self._start(preset)
        self.monitor = None

    def advance(self, cycles, stop_after_lock=None, ramp_ps=0.0, until=None):
        """Up to cycles more cycles of a run begun with begin().

        ramp_ps is added to the plant's drift at the start of every cycle, and until, given the trace,
        ends the run after the cycle where it first returns true.
        """
        for _ in range(int(cycles)):
            cycle = len(self.trace.state)
            self.plant.drift_ps += ramp_ps
            self.trace.state.append(self.state)
            self.trace.band.append(self.band)
            self.trace.fine.append(self.fine)
            self.trace.trim.append(self.trim)
            try:
                self.trace.error_ps.append(self.plant.error_ps(self.band, self.fine, self.trim))
            except plant_module.DeadLine:
                self.trace.error_ps.append(float("nan"))
            sample = self.plant.sample(self.band, self.fine, self.trim)
            sample["valid"] = plant_module.pattern_valid(sample["pattern"])
            if self.monitor is None:
                self.monitor = LineMonitor(self.plant.freq_mhz, sample["edges"], self.k["LINE_SYNC_STAGES"])

            # the lock output is gated by the synchronised line_ok
            lock = self.lock and self.monitor.line_ok
            if lock and self.trace.lock_cycle is None:
                self.trace.lock_cycle = cycle
            self.trace.lock.append(lock)
            self.trace.line_ok.append(self.monitor.line_ok)

            if self.state == FAILED:
                break
            if stop_after_lock is not None and self.trace.lock_cycle is not None \
                    and cycle - self.trace.lock_cycle >= stop_after_lock:
                break
            self._edge(sample)
            if until is not None and until(self.trace):
                break
        return self.trace

    def logic_period_us(self):
        return REFERENCE_PER_LOGIC / self.plant.freq_mhz
