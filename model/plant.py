"""Phase-domain plant of ZEBEL: line delay, phase detector, tap sampler and duty sense."""

from pathlib import Path

import numpy as np


# a dead line rests low, rests high, or leaves the sampler and the detector on their last outputs
DEAD_KINDS = ("low", "high", "frozen")
# what a scan writes for a setting where no edge passed the line
DEAD_MARKERS = ("dead", "nan")


class DeadLine(ValueError):
    """The line carries no edges at this setting."""


class LineTable:
    """Line delay ph0 to ph8 per input frequency, band and fine code, read from a scan table.

    A setting where no edge passed the line is listed as dead (`dead` or `nan` for the delay). A
    code whose nearest sampled code is dead reads as dead, and the others interpolate between the
    live codes.
    """

    def __init__(self, points, source="", dead=()):
        self.source = source
        self.curves = {}
        self.dead = {}
        for freq, band, fine, delay in points:
            self.curves.setdefault(float(freq), {}).setdefault(int(band), []).append((int(fine), float(delay)))
        for freq, band, fine in dead:
            self.dead.setdefault((float(freq), int(band)), set()).add(int(fine))
            self.curves.setdefault(float(freq), {}).setdefault(int(band), [])
        if not self.curves:
            raise ValueError(f"no line delays in {source or 'table'}")
        self.freqs = sorted(self.curves)
        for freq in self.freqs:
            for band, curve in self.curves[freq].items():
                curve.sort()
                fines = [fine for fine, _ in curve]
                dead_fines = self.dead.get((freq, band), set())
                if len(set(fines)) != len(fines) or dead_fines & set(fines):
                    raise ValueError(f"band {band} at {freq:g} MHz repeats a fine code in {source}")
                sampled = set(fines) | dead_fines
                if 0 not in sampled or 63 not in sampled:
                    raise ValueError(f"band {band} at {freq:g} MHz does not span fine 0 to 63 in {source}")
        bands = set(self.curves[self.freqs[0]])
        for freq in self.freqs:
            if set(self.curves[freq]) != bands:
                raise ValueError(f"the bands at {freq:g} MHz differ from those at {self.freqs[0]:g} MHz in {source}")
        self.bands = sorted(bands)

    @classmethod
    def load(cls, path):
        path = Path(path)
        points = []
        dead = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected freq_mhz band fine delay_ps, got {line!r}")
            try:
                freq, band, fine = float(fields[0]), int(fields[1]), int(fields[2])
                delay = None if fields[3].lower() in DEAD_MARKERS else float(fields[3])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not (np.isfinite(freq) and 0 <= band <= 15 and 0 <= fine <= 63
                    and (delay is None or (np.isfinite(delay) and delay > 0))):
                raise ValueError(f"{path}:{number}: setting or delay out of range: {line!r}")
            if delay is None:
                dead.append((freq, band, fine))
            else:
                points.append((freq, band, fine, delay))
        return cls(points, str(path), dead)

    def _at_freq(self, freq, band, fine):
        curve = self.curves[freq][band]
        dead = self.dead.get((freq, band), set())
        if dead:
            nearest = min([c[0] for c in curve] + list(dead), key=lambda code: (abs(code - fine), code))
            if nearest in dead or not curve:
                raise DeadLine(f"the line carries no edges at band {band}, fine {fine}, {freq:g} MHz")
        return float(np.interp(fine, [c[0] for c in curve], [c[1] for c in curve]))

    def delay_ps(self, band, fine, freq_mhz):
        """Delay in ps, linear between sampled codes and between scanned frequencies, held beyond them."""
        if band not in self.bands:
            raise ValueError(f"band {band} is not in the table {self.source}")
        if not 0 <= fine <= 63:
            raise ValueError(f"fine code {fine} out of range")
        if len(self.freqs) == 1:
            return self._at_freq(self.freqs[0], band, fine)
        low = max([f for f in self.freqs if f <= freq_mhz], default=self.freqs[0])
        high = min([f for f in self.freqs if f >= freq_mhz], default=self.freqs[-1])
        values = [self._at_freq(freq, band, fine) for freq in sorted({low, high})]
        return float(np.interp(freq_mhz, sorted({low, high}), values))


class DutyTable:
    """Duty cycle of ph8 in percent per band and trim code, with the input's duty offset added.

    A band with two or more trim points has its own curve. A band with one point takes the curve of
    the band with the most points, shifted to pass through it, since the band only adds the line's
    rise-minus-fall to what the trim sets.
    """

    def __init__(self, points=None, lsb_pct=0.3, source="linear"):
        self.lsb_pct = lsb_pct
        self.source = source
        self.points = {}
        for band, trim, duty in points or []:
            self.points.setdefault(int(band), []).append((int(trim), float(duty)))
        for curve in self.points.values():
            curve.sort()
        curves = [band for band, curve in self.points.items() if len(curve) > 1]
        self.reference = max(curves, key=lambda band: (len(self.points[band]), -band)) if curves else None

    @classmethod
    def load(cls, path):
        path = Path(path)
        points = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected band trim duty_pct, got {line!r}")
            try:
                band, trim, duty = int(fields[0]), int(fields[1]), float(fields[2])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not (0 <= band <= 15 and 0 <= trim <= 127 and 0 < duty < 100):
                raise ValueError(f"{path}:{number}: setting or duty out of range: {line!r}")
            points.append((band, trim, duty))
        if not points:
            raise ValueError(f"no duty points in {path}")
        return cls(points, source=str(path))

    def _curve(self, curve, trim):
        """Linear between the sampled trims and along the end segments beyond them, since the scan
        stays clear of the range ends, where the sequence's trim search can go."""
        trims = [c[0] for c in curve]
        duties = [c[1] for c in curve]
        if trim < trims[0]:
            slope = (duties[1] - duties[0]) / (trims[1] - trims[0])
            return float(duties[0] + slope * (trim - trims[0]))
        if trim > trims[-1]:
            slope = (duties[-1] - duties[-2]) / (trims[-1] - trims[-2])
            return float(duties[-1] + slope * (trim - trims[-1]))
        return float(np.interp(trim, trims, duties))

    def duty_pct(self, band, trim, duty_in):
        curve = self.points.get(band)
        if curve is not None and len(curve) > 1:
            base = self._curve(curve, trim)
        elif self.reference is not None:
            reference = self.points[self.reference]
            base = self._curve(reference, trim)
            if curve is not None:
                trim0, duty0 = curve[0]
                base += duty0 - self._curve(reference, trim0)
        elif curve is not None:
            trim0, duty0 = curve[0]
            base = duty0 + (trim - trim0) * self.lsb_pct
        else:
            base = 50.0 + (trim - 64) * self.lsb_pct
        return base + 100.0 * (duty_in - 0.5)


class Plant:
    """The analog side as the logic sees it once a reference cycle.

    late is the phase detector's decision that ph8 lags ph0 one period later (line too long).
    pattern holds ph1..ph7 sampled on a rising ph0 edge, bit k-1 for ph k.
    cmp_high is the comparator's decision that ph8's duty cycle lies above 50%.
    """

    def __init__(self, table, freq_mhz=500.0, duty_in=0.5, pd_offset_ps=0.0, pd_sigma_ps=0.0,
                 duty=None, cmp_offset_pct=0.0, delay_scale=1.0, seed=1, cmp_inverted=False,
                 dead_kind="low", dead_above_ps=None):
        if dead_kind not in DEAD_KINDS:
            raise ValueError(f"dead line kind {dead_kind!r}, expected one of {', '.join(DEAD_KINDS)}")
        self.table = table
        self.freq_mhz = float(freq_mhz)
        self.duty_in = float(duty_in)
        self.pd_offset_ps = float(pd_offset_ps)
        self.pd_sigma_ps = float(pd_sigma_ps)
        self.duty = duty or DutyTable()
        self.cmp_offset_pct = float(cmp_offset_pct)
        self.cmp_inverted = bool(cmp_inverted)
        self.delay_scale = float(delay_scale)
        self.drift_ps = 0.0
        self.random = np.random.default_rng(seed)
        self.dead_kind = dead_kind
        self.dead_above_ps = dead_above_ps
        self.held = None

    @property
    def period_ps(self):
        return 1e6 / self.freq_mhz

    def delay_ps(self, band, fine):
        return self.live(self.delay_scale * self.table.delay_ps(band, fine, self.freq_mhz) + self.drift_ps,
                         band, fine)

    def live(self, delay, band, fine):
        """The delay, or DeadLine where the setting carries no edges by the table or past dead_above_ps."""
        if np.isnan(delay) or (self.dead_above_ps is not None and delay > self.dead_above_ps):
            raise DeadLine(f"the line carries no edges at band {band}, fine {fine}, {self.freq_mhz:g} MHz")
        return delay

    def error_ps(self, band, fine):
        """ph8 against ph0 one period later, positive when ph8 is late."""
        return self.delay_ps(band, fine) - self.period_ps

    def late(self, band, fine, trim=64):
        """The detector samples ph8 on a rising ph0 edge and reads late when ph8 is still low.

        The reading repeats with every period of delay, so a line near two periods locks as readily
        as one near one period; the tap pattern is what tells them apart.
        """
        noise = self.random.normal(0.0, self.pd_sigma_ps) if self.pd_sigma_ps > 0 else 0.0
        delay = self.delay_ps(band, fine) + self.pd_offset_ps + noise
        high = self.duty.duty_pct(band, trim, self.duty_in) / 100.0 * self.period_ps
        return bool(np.mod(-delay, self.period_ps) >= high)

    def pattern(self, band, fine, trim=64):
        period = self.period_ps
        high = self.duty.duty_pct(band, trim, self.duty_in) / 100.0 * period
        delay = self.delay_ps(band, fine)
        bits = 0
        for k in range(1, 8):
            # ph k is ph0 delayed by k/8 of the line; read at a rising ph0 edge
            if np.mod(-k * delay / 8.0, period) < high:
                bits |= 1 << (k - 1)
        return bits

    def cmp_high(self, band, trim):
        """With cmp_inverted the logic reads a comparator wired so that it is high for a duty below 50%."""
        above = self.duty.duty_pct(band, trim, self.duty_in) + self.cmp_offset_pct > 50.0
        return above != self.cmp_inverted

    def sample(self, band, fine, trim=64):
        try:
            self.delay_ps(band, fine)
        except DeadLine:
            return self.dead_reading()
        reading = {
            "late": bool(self.late(band, fine, trim)),
            "pattern": self.pattern(band, fine, trim),
            "cmp_high": bool(self.cmp_high(band, trim)),
        }
        self.held = dict(reading)
        return reading

    def dead_reading(self):
        if self.dead_kind == "frozen" and self.held is not None:
            return dict(self.held)
        if self.dead_kind == "high":
            # every tap and ph8 rest high, so the detector reads early and the sense sees a full duty
            return {"late": False, "pattern": 0b1111111, "cmp_high": not self.cmp_inverted}
        # without edges ph8 and every tap stay low and sense8 stays high
        return {"late": True, "pattern": 0, "cmp_high": self.cmp_inverted}


def pattern_valid(bits):
    """ph2 and ph3 low, ph5 and ph6 high."""
    return not (bits >> 1) & 1 and not (bits >> 2) & 1 and (bits >> 4) & 1 and (bits >> 5) & 1
