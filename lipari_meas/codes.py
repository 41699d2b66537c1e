"""Conversion records from a channel bench log, and the figures taken from them."""

from dataclasses import dataclass


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Code:
    time_ps: float
    coarse: int
    fine: int
    overflow: int
    error: int
    tm: int

    @property
    def value(self):
        return 32 * self.coarse + self.fine


@dataclass(frozen=True)
class Conversion:
    kind: str
    photon_ps: float
    stop_ps: float
    measured_ps: float = None

    @property
    def interval_ps(self):
        """The interval printed by the bench where it gives one, because ngspice prints the
        times of a long run to six digits, which is 10 ps at a microsecond."""
        if self.measured_ps is not None:
            return self.measured_ps
        return self.stop_ps - self.photon_ps


@dataclass
class Record:
    codes: list
    conversions: list
    window_ps: float = None
    enables: list = None
    words: list = None
    probes: list = None


def _fields(line, count, lineno):
    parts = line.split()
    if len(parts) != count:
        raise MeasurementError(f"line {lineno}: expected {count} fields: {line!r}")
    return parts


def parse_log(text):
    """Collects lipari_code, lipari_conv, lipari_en, lipari_word, lipari_window and
    lipari_probe lines; any such line that does not parse is an error, never skipped."""
    record = Record(codes=[], conversions=[], enables=[], words=[], probes=[])
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("lipari_"):
            continue
        head = line.split()[0]
        try:
            if head == "lipari_code":
                _, t, coarse, fine, ovf, err, tm = _fields(line, 7, lineno)
                fields = [int(v) for v in (coarse, fine, ovf, err, tm)]
                if not 0 <= fields[1] < 32 or fields[0] < 0:
                    raise MeasurementError(f"line {lineno}: code out of range: {line!r}")
                record.codes.append(Code(float(t), *fields))
            elif head == "lipari_conv":
                fields = line.split()
                if len(fields) == 5:
                    _, kind, photon, stop, interval = fields
                    conversion = Conversion(kind, float(photon), float(stop), float(interval))
                    if abs(conversion.interval_ps - (conversion.stop_ps - conversion.photon_ps)) > 20:
                        raise MeasurementError(f"line {lineno}: interval disagrees with its times: {line!r}")
                else:
                    _, kind, photon, stop = _fields(line, 4, lineno)
                    conversion = Conversion(kind, float(photon), float(stop))
                record.conversions.append(conversion)
            elif head == "lipari_en":
                _, rise = _fields(line, 2, lineno)
                record.enables.append(float(rise))
            elif head == "lipari_word":
                _, t, word = _fields(line, 3, lineno)
                value = float(word)
                if value != int(value) or not 0 <= value < 1 << 16:
                    raise MeasurementError(f"line {lineno}: not a 16-bit word: {line!r}")
                record.words.append((float(t), int(value)))
            elif head == "lipari_window":
                _, window = _fields(line, 2, lineno)
                record.window_ps = float(window)
            elif head == "lipari_probe":
                _, interval, running = _fields(line, 3, lineno)
                if running not in ("0", "1"):
                    raise MeasurementError(f"line {lineno}: running is 0 or 1: {line!r}")
                record.probes.append((float(interval), running == "1"))
            else:
                raise MeasurementError(f"line {lineno}: unknown record {head!r}")
        except ValueError as exc:
            raise MeasurementError(f"line {lineno}: {exc}: {line!r}") from None
    return record


def merge_records(records):
    """One record of several runs, each later run shifted past the end of the one before,
    so that the codes of one run never fall between the events of another."""
    merged = Record(codes=[], conversions=[], enables=[], words=[])
    offset = 0.0
    for record in records:
        merged.codes += [Code(c.time_ps + offset, c.coarse, c.fine, c.overflow, c.error, c.tm)
                         for c in record.codes]
        merged.conversions += [Conversion(c.kind, c.photon_ps + offset, c.stop_ps + offset,
                                          c.measured_ps) for c in record.conversions]
        merged.enables += [t + offset for t in record.enables]
        merged.words += [(t + offset, word) for t, word in record.words]
        if record.window_ps is not None:
            if merged.window_ps is not None and merged.window_ps != record.window_ps:
                raise MeasurementError("the runs give different test-mode windows")
            merged.window_ps = record.window_ps
        times = ([c.time_ps for c in record.codes] + [c.stop_ps for c in record.conversions]
                 + [c.photon_ps for c in record.conversions] + list(record.enables)
                 + [t for t, _ in record.words])
        offset += max(times, default=0.0) + 1e6
    return merged


def after_step(code):
    """True for a code at or just past 32 m + 1, false for one just under it. The fine part
    alone decides, so that a count one period out does not move the point."""
    return (code - 1) % 32 < 16


def codes_between(record, start_ps, end_ps):
    """Direct codes reported after start_ps and no later than end_ps."""
    return [c for c in record.codes if not c.tm and start_ps < c.time_ps <= end_ps]


def match_codes(record, kind):
    """Pairs each conversion of one kind with the one direct code reported between its
    stop edge and the next photon."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    pairs = []
    for index, conv in enumerate(events):
        end = events[index + 1].photon_ps if index + 1 < len(events) else float("inf")
        found = codes_between(record, conv.stop_ps, end)
        if len(found) != 1:
            raise MeasurementError(
                f"conversion at {conv.photon_ps:.0f} ps has {len(found)} codes, not one")
        if conv.kind == kind:
            pairs.append((conv, found[0]))
    if not pairs:
        raise MeasurementError(f"no conversion of kind {kind!r}")
    return pairs


def line_fit(xs, ys):
    """Least-squares line y = a + b x; returns (a, b)."""
    n = len(xs)
    if n < 2 or n != len(ys):
        raise MeasurementError("a line fit needs two or more points")
    mx = sum(xs) / n
    my = sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise MeasurementError("all intervals are equal")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def lsb_ps(intervals_ps, codes):
    """LSB as the inverse slope of code against interval."""
    _, slope = line_fit(intervals_ps, codes)
    if slope <= 0:
        raise MeasurementError(f"codes do not rise with interval (slope {slope:.4g} per ps)")
    return 1.0 / slope


def fit_error_lsb(intervals_ps, codes):
    """Worst distance of a code from the best-fit line, in LSB (codes count in LSB)."""
    a, b = line_fit(intervals_ps, codes)
    return max(abs(y - (a + b * x)) for x, y in zip(intervals_ps, codes))


def monotonic(intervals_ps, codes):
    """1 when the codes rise strictly with the interval, else 0."""
    if len(intervals_ps) != len(codes) or len(codes) < 2:
        raise MeasurementError("monotonicity needs two or more conversions")
    ordered = [c for _, c in sorted(zip(intervals_ps, codes))]
    return int(all(b > a for a, b in zip(ordered, ordered[1:])))


def window_error_pct(window_ps, test_code, direct_lsb_ps):
    """Test-mode LSB (window over code) against the direct LSB, in percent."""
    if test_code <= 0 or window_ps <= 0 or direct_lsb_ps <= 0:
        raise MeasurementError("test-mode code, window and LSB must be positive")
    return 100.0 * abs(window_ps / test_code - direct_lsb_ps) / direct_lsb_ps


def wake_up_ns(record, tolerance_lsb=2):
    """The shortest tried delay from en rising to the photon from which every longer tried
    delay gives an unflagged code within tolerance_lsb of the reference conversion.
    Returns None when even the longest tried delay fails."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    reference = [(c, e) for c, e in zip(events, ends) if c.kind == "ref"]
    if len(reference) != 1:
        raise MeasurementError("a wake record needs exactly one reference conversion")
    found = codes_between(record, reference[0][0].stop_ps, reference[0][1])
    if len(found) != 1 or found[0].overflow or found[0].error:
        raise MeasurementError("the reference conversion gave no single clean code")
    expected = found[0].value

    trials = []
    for conv, end in zip(events, ends):
        if conv.kind != "wake":
            continue
        rises = [t for t in record.enables if t <= conv.photon_ps]
        if not rises:
            raise MeasurementError(f"no en rise before the photon at {conv.photon_ps:.0f} ps")
        codes = codes_between(record, conv.stop_ps, end)
        good = (len(codes) == 1 and not codes[0].overflow and not codes[0].error
                and abs(codes[0].value - expected) <= tolerance_lsb)
        trials.append(((conv.photon_ps - max(rises)) / 1000.0, good))
    if not trials:
        raise MeasurementError("no wake conversion in the record")
    wake = None
    for delay, good in sorted(trials, reverse=True):
        if not good:
            break
        wake = delay
    return wake, expected


def _johnson(bits):
    """Words of a twisted ring of the given length with one wavefront: ones filling from
    bit 0, then clearing from bit 0."""
    full = (1 << bits) - 1
    return {(1 << k) - 1 for k in range(bits + 1)} | {full ^ ((1 << k) - 1) for k in range(1, bits)}


READ_A_WORDS = frozenset(_johnson(16))
READ_B_WORDS = frozenset(sum(((even >> k) & 1) << (2 * k) for k in range(8)) for even in _johnson(8))


def single_wavefront(word):
    """True for an arbiter word that one wavefront can leave: a full read (32 words) or a
    masked read with every odd bit low (16 words)."""
    return word in READ_A_WORDS or word in READ_B_WORDS
