"""Phase-domain plant of ZEBEL: line delay, phase detector, tap sampler and duty sense."""

from pathlib import Path

import numpy as np


# a dead line rests low, rests high, or leaves the sampler and the detector on their last outputs
DEAD_KINDS = ("low", "high", "frozen")
# what a scan writes for a setting where no edge passed the line
DEAD_MARKERS = ("dead", "nan")
# the trim at which the line table was scanned
TRIM_NEUTRAL = 64


class DeadLine(ValueError):
    """The line carries no edges at this setting."""


class NotScanned(ValueError):
    """The plant was asked for a setting that its scan did not read."""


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


# the frequency whose scan reads every band
LADDER_MHZ = 500.0


class ScanTable(LineTable):
    """The line table of the model bench's scan, which reads every band at fine 63 at 500 MHz and,
    at 400 and 560 MHz, only the bands about the lock point.

    A band that a frequency's scan did not read takes the 500 MHz delay at the same fine code,
    shifted by the difference between the two frequencies measured on the bands that both read at
    that code, linear in band between them and held beyond them. A band dead at 500 MHz is dead.
    Codes that no scan read raise NotScanned: a band read at fine 63 alone has no fine curve.
    """

    def __init__(self, points, source="", dead=()):
        self.source = source
        measured = {}
        for freq, band, fine, delay in points:
            measured[(float(freq), int(band), int(fine))] = float(delay)
        for freq, band, fine in dead:
            measured[(float(freq), int(band), int(fine))] = None
        if not measured:
            raise ValueError(f"no line delays in {source or 'table'}")
        if not any(key[0] == LADDER_MHZ for key in measured):
            raise ValueError(f"{source}: no settings at {LADDER_MHZ:g} MHz, which the other frequencies take their bands from")
        self.measured = dict(measured)
        self.derived = {}
        ladder = {key[1:]: value for key, value in measured.items() if key[0] == LADDER_MHZ}
        for freq in sorted({key[0] for key in measured} - {LADDER_MHZ}):
            for fine in sorted({fine for band, fine in ladder}):
                shifts = [(band, measured[(freq, band, fine)] - ladder[(band, fine)]) for band, code in ladder
                          if code == fine and ladder[(band, fine)] is not None
                          and measured.get((freq, band, fine)) is not None]
                for band, code in ladder:
                    if code != fine or (freq, band, fine) in measured:
                        continue
                    if not shifts and fine != 63:
                        # the band keeps the codes read at this frequency
                        continue
                    if not shifts:
                        raise ValueError(f"{source}: no band read at fine {fine} at both {freq:g} and "
                                         f"{LADDER_MHZ:g} MHz, so band {band} has no delay at {freq:g} MHz")
                    base = ladder[(band, fine)]
                    if base is None:
                        self.derived[(freq, band, fine)] = None
                        continue
                    bands = sorted(shifts)
                    self.derived[(freq, band, fine)] = base + float(np.interp(band, [b for b, _ in bands],
                                                                                    [s for _, s in bands]))
        self.curves = {}
        self.dead = {}
        for (freq, band, fine), delay in {**measured, **self.derived}.items():
            self.curves.setdefault(freq, {}).setdefault(band, [])
            if delay is None:
                self.dead.setdefault((freq, band), set()).add(fine)
            else:
                self.curves[freq][band].append((fine, delay))
        self.freqs = sorted(self.curves)
        for freq in self.freqs:
            for band, curve in self.curves[freq].items():
                curve.sort()
                sampled = {fine for fine, _ in curve} | self.dead.get((freq, band), set())
                if 63 not in sampled:
                    raise ValueError(f"band {band} at {freq:g} MHz is read without fine 63 in {source}")
        bands = set(self.curves[LADDER_MHZ])
        for freq in self.freqs:
            if set(self.curves[freq]) != bands:
                raise ValueError(f"the bands at {freq:g} MHz differ from those at {LADDER_MHZ:g} MHz in {source}")
        self.bands = sorted(bands)

    def _at_freq(self, freq, band, fine):
        curve = self.curves[freq][band]
        sampled = sorted({code for code, _ in curve} | self.dead.get((freq, band), set()))
        if fine < sampled[0]:
            raise NotScanned(f"no scan read band {band} below fine {sampled[0]} at {freq:g} MHz "
                             f"(asked for fine {fine}) in {self.source}")
        return super()._at_freq(freq, band, fine)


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


class _TrimSet:
    """The rows of one frequency, band and fine code, ordered by trim."""

    def __init__(self, key, rows, source):
        self.key = key
        rows = sorted(rows)
        self.trims = [row[0] for row in rows]
        self.dcc = [row[1] for row in rows]
        self.delays = [row[2] for row in rows]
        self.duties = [row[3] for row in rows]
        freq, band, fine = key
        where = f"band {band}, fine {fine} at {freq:g} MHz in {source}"
        if len(set(self.trims)) != len(self.trims):
            raise ValueError(f"{where} repeats a trim code")
        if any(b <= a for a, b in zip(self.dcc, self.dcc[1:])):
            raise ValueError(f"dcc_pct does not rise with the trim at {where}")
        if TRIM_NEUTRAL not in self.trims:
            raise ValueError(f"{where} has no row at trim {TRIM_NEUTRAL}, the line table's condition")
        reference = self.trims.index(TRIM_NEUTRAL)
        self.live = self.delays[reference] is not None
        if not self.live:
            if any(delay is not None for delay in self.delays):
                raise ValueError(f"{where} is dead at trim {TRIM_NEUTRAL} but live elsewhere")
            return
        self.reference_ps = self.delays[reference]
        low = high = reference
        while low > 0 and self.delays[low - 1] is not None:
            low -= 1
        while high < len(rows) - 1 and self.delays[high + 1] is not None:
            high += 1
        self.span = slice(low, high + 1)

    def reading(self, trim, duty_in):
        """(delay shift in ps, ph8 duty in %) at the trim and input duty, or DeadLine."""
        freq, band, fine = self.key
        dead = DeadLine(f"the line carries no edges at band {band}, fine {fine}, trim {trim}, "
                        f"{100 * duty_in:g}% input, {freq:g} MHz")
        if not self.live or not self.trims[0] <= trim <= self.trims[-1]:
            raise dead
        x = float(np.interp(trim, self.trims, self.dcc)) + 100.0 * (duty_in - 0.5)
        dcc = self.dcc[self.span]
        if not dcc[0] <= x <= dcc[-1]:
            raise dead
        delay = float(np.interp(x, dcc, self.delays[self.span]))
        return delay - self.reference_ps, float(np.interp(x, dcc, self.duties[self.span]))


def _blend(points, at, read):
    """read() of the points (coordinate, item) linearly between the two nearest coordinates about
    at and held beyond them. Where one of the two is dead the nearer decides, and at equal
    distance a dead one makes the reading dead."""
    points = sorted(points, key=lambda point: point[0])
    below = [point for point in points if point[0] <= at]
    above = [point for point in points if point[0] >= at]
    low = below[-1] if below else above[0]
    high = above[0] if above else below[-1]
    if low[0] == high[0]:
        return read(low[1])
    readings = []
    for point in (low, high):
        try:
            readings.append(read(point[1]))
        except DeadLine as error:
            readings.append(error)
    nearer = 0 if at - low[0] < high[0] - at else 1 if at - low[0] > high[0] - at else None
    dead = [reading for reading in readings if isinstance(reading, DeadLine)]
    if nearer is None and dead:
        raise dead[0]
    if nearer is not None and isinstance(readings[nearer], DeadLine):
        raise readings[nearer]
    if dead:
        return readings[nearer]
    weight = (at - low[0]) / (high[0] - low[0])
    return tuple(a + weight * (b - a) for a, b in zip(*readings))


def _along(x, xs, ys):
    """Linear in xs, and along the end segments beyond them."""
    if x < xs[0]:
        return ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (x - xs[0])
    if x > xs[-1]:
        return ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]) * (x - xs[-1])
    return float(np.interp(x, xs, ys))


class _SampledSet(_TrimSet):
    """A trim set read at a few codes: clk_dcc's duty follows the end segments beyond the codes
    read, and a reading beyond the live rows follows them for one step where no dead row lies on
    that side."""

    def reading(self, trim, duty_in):
        freq, band, fine = self.key
        where = f"band {band}, fine {fine}, trim {trim}, {100 * duty_in:g}% input, {freq:g} MHz"
        if not self.live:
            raise DeadLine(f"the line carries no edges at {where}")
        if len(self.trims) < 2:
            raise NotScanned(f"one trim read at {where}")
        x = _along(trim, self.trims, self.dcc) + 100.0 * (duty_in - 0.5)
        first, last = self.span.start, self.span.stop - 1
        dcc = self.dcc[self.span]
        if not dcc[0] <= x <= dcc[-1]:
            below = x < dcc[0]
            if (first > 0) if below else (last < len(self.trims) - 1):
                raise DeadLine(f"the line carries no edges at {where}")
            if last == first:
                raise NotScanned(f"one live trim read at {where}")
            end, inner = (first, first + 1) if below else (last, last - 1)
            if abs(x - self.dcc[end]) > abs(self.dcc[end] - self.dcc[inner]):
                raise NotScanned(f"clk_dcc reads {x:.2f}% at {where}, more than one step beyond the trims read")
        delays = self.delays[self.span]
        duties = self.duties[self.span]
        if len(dcc) == 1:
            return 0.0, float(duties[0])
        return _along(x, dcc, delays) - self.reference_ps, _along(x, dcc, duties)


class TrimTable:
    """The line's delay and ph8's duty by trim code at the start setting and the lock band.

    Each row holds `freq_mhz band fine trim dcc_pct delay_ps duty_pct`, read with a 50% input at
    clk_in through a kit clkbuf_4 and the corrector: dcc_pct is clk_dcc's duty, delay_ps the line's
    ph0-to-ph8 delay and duty_pct ph8's duty, and both of the last two read `dead` where ph8 carried
    no full-swing edges. An input duty d at trim t gives clk_dcc the duty x = dcc_pct(t) + 100 (d - 0.5),
    and delay and duty are linear in x between the live rows. An x beyond the live rows about trim 64,
    or on or past a dead row, is dead.

    The delay is returned as a shift from the row at trim 64 of the same setting, because the line
    table was scanned in that condition: the corrector at trim 64 driven from clk_in through a kit
    clkbuf_4 with a 50% input, its output through the splitter into the line. A band between two
    measured bands takes both by linear interpolation in band, and a band beyond them the nearer.
    """

    set_class = _TrimSet

    def __init__(self, rows, source=""):
        self.source = source
        grouped = {}
        for freq, band, fine, trim, dcc, delay, duty in rows:
            grouped.setdefault((float(freq), int(band), int(fine)), []).append(
                (int(trim), float(dcc), None if delay is None else float(delay), None if duty is None else float(duty)))
        if not grouped:
            raise ValueError(f"no trim points in {source or 'table'}")
        self.sets = {key: self.set_class(key, group, source) for key, group in grouped.items()}
        self.freqs = sorted({key[0] for key in self.sets})

    @classmethod
    def load(cls, path):
        path = Path(path)
        rows = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 7:
                raise ValueError(f"{path}:{number}: expected freq_mhz band fine trim dcc_pct delay_ps duty_pct, "
                                 f"got {line!r}")
            try:
                freq, band, fine, trim = float(fields[0]), int(fields[1]), int(fields[2]), int(fields[3])
                dcc = float(fields[4])
                delay, duty = (None if field.lower() in DEAD_MARKERS else float(field) for field in fields[5:])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if (delay is None) != (duty is None):
                raise ValueError(f"{path}:{number}: delay_ps and duty_pct must be dead together: {line!r}")
            if not (np.isfinite(freq) and freq > 0 and 0 <= band <= 15 and 0 <= fine <= 63 and 0 <= trim <= 127
                    and 0 < dcc < 100 and (delay is None or (np.isfinite(delay) and delay > 0))
                    and (duty is None or 0 < duty < 100)):
                raise ValueError(f"{path}:{number}: setting, duty or delay out of range: {line!r}")
            rows.append((freq, band, fine, trim, dcc, delay, duty))
        return cls(rows, str(path))

    def _at_freq(self, freq, band, fine, trim, duty_in):
        sets = [(key[1], key) for key in self.sets if key[0] == freq]

        def in_band(measured):
            fines = [(key[2], key) for b, key in sets if b == measured]
            return _blend(fines, fine, lambda key: self.sets[key].reading(trim, duty_in))

        return _blend([(b, b) for b in sorted({b for b, _ in sets})], band, in_band)

    def reading(self, freq_mhz, band, fine, trim, duty_in=0.5):
        """(delay shift from trim 64 in ps, ph8 duty in %), or DeadLine."""
        return _blend([(freq, freq) for freq in self.freqs], float(freq_mhz),
                      lambda freq: self._at_freq(freq, band, fine, trim, duty_in))

    def delay_shift_ps(self, freq_mhz, band, fine, trim, duty_in=0.5):
        return self.reading(freq_mhz, band, fine, trim, duty_in)[0]

    def duty_pct(self, freq_mhz, band, fine, trim, duty_in=0.5):
        return self.reading(freq_mhz, band, fine, trim, duty_in)[1]


class TrimPoints(TrimTable):
    """The trim points of the model bench's scan, in the format of TrimTable and read in the same
    way, except that a set may hold a few trims: a trial between or beyond them is read along the
    segments of its own clk_dcc duty, as the _SampledSet rule gives."""

    set_class = _SampledSet


class Plant:
    """The analog side as the logic sees it once a reference cycle.

    late is the phase detector's decision that ph8 lags ph0 one period later (line too long).
    pattern holds ph1..ph7 sampled on a rising ph0 edge, bit k-1 for ph k.
    cmp_high is the comparator's decision that ph8's duty cycle lies above 50%.
    edges is false where the line carries no edges.

    With a TrimTable in trims the delay moves with the trim and the input duty, and ph8's duty is
    the table's; without one the delay is the line table's and the duty comes from duty. The trim
    and fine code last sampled stand for the line's own where a call gives none.
    """

    def __init__(self, table, freq_mhz=500.0, duty_in=0.5, pd_offset_ps=0.0, pd_sigma_ps=0.0,
                 duty=None, cmp_offset_pct=0.0, delay_scale=1.0, seed=1, cmp_inverted=False,
                 dead_kind="low", dead_above_ps=None, trims=None):
        if dead_kind not in DEAD_KINDS:
            raise ValueError(f"dead line kind {dead_kind!r}, expected one of {', '.join(DEAD_KINDS)}")
        self.table = table
        self.freq_mhz = float(freq_mhz)
        self.duty_in = float(duty_in)
        self.pd_offset_ps = float(pd_offset_ps)
        self.pd_sigma_ps = float(pd_sigma_ps)
        self.duty = duty or DutyTable()
        self.trims = trims
        self.cmp_offset_pct = float(cmp_offset_pct)
        self.cmp_inverted = bool(cmp_inverted)
        self.delay_scale = float(delay_scale)
        self.drift_ps = 0.0
        self.random = np.random.default_rng(seed)
        self.dead_kind = dead_kind
        self.dead_above_ps = dead_above_ps
        self.held = None
        self.trim = TRIM_NEUTRAL
        self.fine = 0

    @property
    def period_ps(self):
        return 1e6 / self.freq_mhz

    def line_delay_ps(self, band, fine):
        """The line table's delay, in the condition of its scan."""
        return self.table.delay_ps(band, fine, self.freq_mhz)

    def trim_reading(self, band, fine, trim):
        """(delay shift in ps, ph8 duty in %) from the trim table, or DeadLine."""
        return self.trims.reading(self.freq_mhz, band, fine, trim, self.duty_in)

    def delay_ps(self, band, fine, trim=None):
        delay = self.line_delay_ps(band, fine)
        if self.trims is not None:
            delay += self.trim_reading(band, fine, self.trim if trim is None else trim)[0]
        return self.live(self.delay_scale * delay + self.drift_ps, band, fine)

    def live(self, delay, band, fine):
        """The delay, or DeadLine where the setting carries no edges by the table or past dead_above_ps."""
        if np.isnan(delay) or (self.dead_above_ps is not None and delay > self.dead_above_ps):
            raise DeadLine(f"the line carries no edges at band {band}, fine {fine}, {self.freq_mhz:g} MHz")
        return delay

    def duty_pct(self, band, trim, fine=None):
        """ph8's duty in percent."""
        if self.trims is not None:
            return self.trim_reading(band, self.fine if fine is None else fine, trim)[1]
        return self.duty.duty_pct(band, trim, self.duty_in)

    def error_ps(self, band, fine, trim=None):
        """ph8 against ph0 one period later, positive when ph8 is late."""
        return self.delay_ps(band, fine, trim) - self.period_ps

    def late(self, band, fine, trim=TRIM_NEUTRAL):
        """The detector samples ph8 on a rising ph0 edge and reads late when ph8 is still low.

        The reading repeats with every period of delay, so a line near two periods locks as readily
        as one near one period; the tap pattern is what tells them apart.
        """
        noise = self.random.normal(0.0, self.pd_sigma_ps) if self.pd_sigma_ps > 0 else 0.0
        delay = self.delay_ps(band, fine, trim) + self.pd_offset_ps + noise
        high = self.duty_pct(band, trim, fine) / 100.0 * self.period_ps
        return bool(np.mod(-delay, self.period_ps) >= high)

    def pattern(self, band, fine, trim=TRIM_NEUTRAL):
        period = self.period_ps
        high = self.duty_pct(band, trim, fine) / 100.0 * period
        delay = self.delay_ps(band, fine, trim)
        bits = 0
        for k in range(1, 8):
            # ph k is ph0 delayed by k/8 of the line; read at a rising ph0 edge
            if np.mod(-k * delay / 8.0, period) < high:
                bits |= 1 << (k - 1)
        return bits

    def cmp_high(self, band, trim, fine=None):
        """With cmp_inverted the logic reads a comparator wired so that it is high for a duty below 50%."""
        above = self.duty_pct(band, trim, fine) + self.cmp_offset_pct > 50.0
        return above != self.cmp_inverted

    def sample(self, band, fine, trim=TRIM_NEUTRAL):
        self.trim, self.fine = trim, fine
        try:
            self.delay_ps(band, fine, trim)
            self.duty_pct(band, trim, fine)
        except DeadLine:
            return self.dead_reading()
        reading = {
            "late": bool(self.late(band, fine, trim)),
            "pattern": self.pattern(band, fine, trim),
            "cmp_high": bool(self.cmp_high(band, trim, fine)),
            "edges": True,
        }
        self.held = dict(reading)
        return reading

    def dead_reading(self):
        if self.dead_kind == "frozen" and self.held is not None:
            return dict(self.held, edges=False)
        if self.dead_kind == "high":
            # every tap and ph8 rest high, so the detector reads early and the sense sees a full duty
            return {"late": False, "pattern": 0b1111111, "cmp_high": not self.cmp_inverted, "edges": False}
        # without edges ph8 and every tap stay low and sense8 stays high
        return {"late": True, "pattern": 0, "cmp_high": self.cmp_inverted, "edges": False}


def pattern_valid(bits):
    """ph2 and ph3 low, ph5 and ph6 high."""
    return not (bits >> 1) & 1 and not (bits >> 2) & 1 and (bits >> 4) & 1 and (bits >> 5) & 1
