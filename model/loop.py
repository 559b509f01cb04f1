"""The loop logic cycle for cycle at the logic clock, around a Plant."""

from dataclasses import dataclass, field

from model.plant import pattern_valid

REFERENCE_PER_LOGIC = 8

START, TRIM, BAND, FINE, TOUCHUP, ACQUIRE, LOCK_DETECT, LOCKED, HOP, FAILED = (
    "start", "trim", "band", "fine", "touchup", "acquire", "lock_detect", "locked", "hop", "failed")


@dataclass
class Trace:
    """One row a logic cycle: the settings applied in that cycle and what the logic read."""
    state: list = field(default_factory=list)
    band: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    trim: list = field(default_factory=list)
    error_ps: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    lock_cycle: int = None
    cal_fail: bool = False
    dcc_fail: bool = False
    hops: int = 0
    losses: int = 0


class Loop:
    """The sequencer, integrator and lock detector as the architecture's table sets them.

    Each cycle the logic reads the decisions that the plant gave for the settings of latency cycles
    earlier, then sets band, fine and trim for the cycle.
    """

    def __init__(self, plant, constants, latency=1, overlap_codes=8, dcc_track=True):
        self.plant = plant
        self.k = constants
        self.latency = int(latency)
        self.overlap = int(overlap_codes)
        self.dcc_track = dcc_track
        if self.latency < 1:
            raise ValueError("the decisions reach the logic at least one cycle after a setting")

    # plant at the settings of latency cycles ago
    def _read(self, history):
        band, fine, trim = history[-self.latency] if len(history) >= self.latency else history[0]
        sample = self.plant.sample(band, fine, trim)
        sample["valid"] = pattern_valid(sample["pattern"])
        return sample

    def _steps(self):
        """Generator of the sequence; it yields the settings of each cycle and receives the reading."""
        k = self.k
        fine_max, trim_max = k["FINE_MAX"], k["TRIM_MAX"]
        band, fine, trim = 0, 0, k["TRIM_NEUTRAL"]
        state = START

        def hold(cycles):
            reading = None
            for _ in range(cycles):
                reading = yield state, band, fine, trim
            return reading

        def successive(bits, start_trim):
            value = start_trim
            for bit in reversed(range(bits)):
                trial = value | (1 << bit)
                nonlocal trim
                trim = trial
                reading = yield from hold(k["TRIM_CYCLES_PER_BIT"])
                if not reading["cmp_high"]:
                    value = trial
                trim = value
            return value

        preset = self.preset
        if preset is None:
            reading = yield from hold(k["START_CYCLES"])
            state = TRIM
            trim = yield from successive(k["TRIM_BITS"], 0)
            if trim in (0, trim_max):
                self.trace.dcc_fail = True
                state, band, fine = FAILED, 0, 0
                while True:
                    yield state, band, fine, trim
            search = True
        else:
            band, fine, trim = preset
            search = False

        while True:
            if search:
                state = BAND
                found = None
                for candidate in range(16):
                    band, fine = candidate, fine_max
                    yield from hold(k["BAND_SETTLE_CYCLES"])
                    late = valid = 0
                    for _ in range(k["BAND_DECISIONS"]):
                        reading = yield state, band, fine, trim
                        late += reading["late"]
                        valid += reading["valid"]
                    if valid == k["BAND_DECISIONS"] and 2 * late > k["BAND_DECISIONS"]:
                        found = candidate
                        break
                if found is None:
                    self.trace.cal_fail = True
                    state, band, fine = FAILED, 0, 0
                    while True:
                        yield state, band, fine, trim

                state = FINE
                value = 0
                for bit in reversed(range(k["FINE_BITS"])):
                    fine = value | (1 << bit)
                    reading = yield from hold(k["FINE_CYCLES_PER_BIT"])
                    if not reading["late"]:
                        value = fine
                    fine = value

                state = TOUCHUP
                low = (1 << k["TOUCHUP_BITS"]) - 1
                trim = yield from successive(k["TOUCHUP_BITS"], trim & ~low)

            # acquisition, then lock detection, then the locked gear
            state = ACQUIRE
            previous = None
            reversals = updates = 0
            restart = False
            accumulator = run = 0
            direction = 0
            invalid = 0
            since_track = 0
            while True:
                reading = yield state, band, fine, trim
                late = reading["late"]
                if state in (ACQUIRE, LOCK_DETECT, HOP):
                    if state == LOCK_DETECT and not reading["valid"]:
                        restart = True
                        break
                    reversal = previous is not None and late != previous
                    previous = late
                    if state == HOP and reversal:
                        # a hop keeps lock and returns to the locked gear at its first reversal
                        state = LOCKED
                        accumulator = run = 0
                        direction = 0
                        continue
                    if state == ACQUIRE and reversal:
                        state = LOCK_DETECT
                        reversals = updates = 0
                    elif state == LOCK_DETECT:
                        updates += 1
                        reversals += reversal
                        if reversals >= k["LOCK_REVERSALS"]:
                            state = LOCKED
                            accumulator = run = 0
                            direction = 0
                            invalid = since_track = 0
                            if self.trace.lock_cycle is None:
                                self.trace.lock_cycle = len(self.trace.state)
                            continue
                        if updates >= k["LOCK_WINDOW"]:
                            reversals = updates = 0
                    band, fine = self._move(band, fine, -1 if late else 1, state)
                    continue

                # locked
                invalid = invalid + 1 if not reading["valid"] else 0
                if invalid >= k["LOSS_PATTERNS"]:
                    self.trace.losses += 1
                    restart = True
                    break
                accumulator += 1 if late else -1
                if abs(accumulator) >= k["LOCKED_DEPTH"]:
                    step = -1 if accumulator > 0 else 1
                    accumulator = 0
                    run = run + 1 if step == direction else 1
                    direction = step
                    band_before = band
                    band, fine = self._move(band, fine, step, state)
                    if band != band_before or run >= k["RELOCK_STEPS"]:
                        state = HOP if band != band_before else ACQUIRE
                        previous = None
                        continue
                if self.dcc_track:
                    since_track += 1
                    if since_track >= k["TRACK_CYCLES"]:
                        since_track = 0
                        trim = max(0, min(trim_max, trim + (-1 if reading["cmp_high"] else 1)))
            if restart:
                search = True
                state = BAND

    def _move(self, band, fine, step, state):
        """One fine step; past either end of the code the line hops one band."""
        fine_max = self.k["FINE_MAX"]
        target = fine + step
        if 0 <= target <= fine_max:
            return band, target
        if target > fine_max and band < 15:
            self.trace.hops += 1
            return band + 1, self.overlap
        if target < 0 and band > 0:
            self.trace.hops += 1
            return band - 1, fine_max - self.overlap
        return band, fine

    def run(self, cycles, preset=None, stop_after_lock=None):
        """Run from reset (or from a preset band, fine and trim at acquisition) for a count of cycles.

        With stop_after_lock, the run ends that many cycles after lock is first asserted.
        """
        self.preset = preset
        self.trace = Trace()
        steps = self._steps()
        settings = next(steps)
        history = []
        for cycle in range(int(cycles)):
            state, band, fine, trim = settings
            history.append((band, fine, trim))
            self.trace.state.append(state)
            self.trace.band.append(band)
            self.trace.fine.append(fine)
            self.trace.trim.append(trim)
            self.trace.error_ps.append(self.plant.error_ps(band, fine))
            self.trace.lock.append(state in (LOCKED, HOP))
            if state == FAILED:
                break
            if stop_after_lock is not None and self.trace.lock_cycle is not None \
                    and cycle - self.trace.lock_cycle >= stop_after_lock:
                break
            settings = steps.send(self._read(history))
        return self.trace

    def logic_period_us(self):
        return REFERENCE_PER_LOGIC / self.plant.freq_mhz
