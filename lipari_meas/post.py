"""Post scripts of the channel benches: read the run's log and print figures.

usage: python3 -m lipari_meas.post BENCH [LOG]
The log defaults to $SIGNOFF_DIR/run.log.
"""

import os
import sys

from .codes import (MeasurementError, after_step, codes_between, fit_error_lsb, line_fit, lsb_ps,
                    match_codes, monotonic, parse_log, single_wavefront, wake_up_ns,
                    window_error_pct)


def stepped_codes(record, least_span=3):
    """Codes of the conversions whose stop is stepped by a fraction of an LSB. Every code
    from the first to the last must appear and none may fall back by more than one, so a
    channel whose odd arbiters copy their even neighbours, and which gives only every other
    code, fails."""
    pairs = sorted(match_codes(record, "step"), key=lambda pair: pair[0].interval_ps)
    if any(code.overflow or code.error for _, code in pairs):
        raise MeasurementError("a stepped conversion was flagged")
    codes = [code.value for _, code in pairs]
    missing = sorted(set(range(min(codes), max(codes) + 1)) - set(codes))
    if missing:
        raise MeasurementError(f"the stepped conversions never give code {missing[0]}: {codes}")
    if any(later < earlier - 1 for earlier, later in zip(codes, codes[1:])):
        raise MeasurementError(f"the stepped codes fall back: {codes}")
    if max(codes) - min(codes) + 1 < least_span:
        raise MeasurementError(f"the stepped conversions span fewer than {least_span} codes: {codes}")
    return codes


def steps_figures(record):
    steps = stepped_codes(record)
    return {"step_codes": max(steps) - min(steps) + 1}


def conv_figures(record):
    pairs = match_codes(record, "line")
    intervals = [conv.interval_ps for conv, _ in pairs]
    codes = [code.value for _, code in pairs]
    if any(code.overflow or code.error for _, code in pairs):
        raise MeasurementError("a direct conversion was flagged")
    lsb = lsb_ps(intervals, codes)
    figures = {"lsb_ps": lsb, "fit_err_lsb": fit_error_lsb(intervals, codes)}
    if any(conv.kind == "step" for conv in record.conversions):
        steps = stepped_codes(record)
        figures["step_codes"] = max(steps) - min(steps) + 1

    tests = [c for c in record.codes if c.tm]
    if record.window_ps is None or not tests:
        raise MeasurementError("no test-mode window or code in the log")
    figures["test_err_pct"] = window_error_pct(record.window_ps, tests[0].value, lsb)
    return figures


def lin_figures(record):
    pairs = match_codes(record, "line")
    intervals = [conv.interval_ps for conv, _ in pairs]
    codes = [code.value for _, code in pairs]
    flagged = sum(1 for _, code in pairs if code.overflow or code.error)
    figures = {
        "fit_err_lsb": fit_error_lsb(intervals, codes),
        "monotonic": monotonic(intervals, codes) if not flagged else 0,
        "lsb_ps": lsb_ps(intervals, codes),
    }
    if any(conv.kind == "edge" for conv in record.conversions):
        a, b = line_fit(intervals, codes)
        figures["edge_err_lsb"] = max(abs(code.value - (a + b * conv.interval_ps))
                                      for conv, code in match_codes(record, "edge"))
    return figures


def edge_figures(record):
    """The conversion frozen at p0's edge and the ones after it, all on one line."""
    pairs = match_codes(record, "edge") + match_codes(record, "line")
    if any(code.overflow or code.error for _, code in pairs):
        raise MeasurementError("a conversion of the edge record was flagged")
    intervals = [conv.interval_ps for conv, _ in pairs]
    codes = [code.value for _, code in pairs]
    return {"edge_fit_err_lsb": fit_error_lsb(intervals, codes), "edge_lsb_ps": lsb_ps(intervals, codes)}


def race_outcomes(record):
    """How many stepped stops (kind race) gave an unflagged code, and how many gave a
    flagged code or none."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    converts = missed = 0
    for conv, end in zip(events, ends):
        if conv.kind != "race":
            continue
        codes = codes_between(record, conv.stop_ps, end)
        clean = any(not c.overflow and not c.error for c in codes)
        converts += clean
        missed += not clean
    return converts, missed


def short_figures(record, tolerance_lsb=2):
    """Intervals below the range against the line of the reference conversions. A short
    interval converts when its code is unflagged and on that line. A flagged code or none
    is allowed, an unflagged code off the line is wrong, and so is an unflagged code above
    that of a longer interval. The stops stepped through the race must straddle the point
    where the stop is first missed, or the race was not looked at."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    refs = [(conv, codes_between(record, conv.stop_ps, end)) for conv, end in zip(events, ends)
            if conv.kind == "ref"]
    if len(refs) < 2 or any(len(codes) != 1 or codes[0].overflow or codes[0].error
                            for _, codes in refs):
        raise MeasurementError("the short record needs two or more clean reference conversions")
    a, b = line_fit([conv.interval_ps for conv, _ in refs], [codes[0].value for _, codes in refs])

    tried = []
    clean_points = [(conv.interval_ps, codes[0].value) for conv, codes in refs]
    wrong = 0
    far = None
    for conv, end in zip(events, ends):
        if conv.kind not in ("short", "race"):
            continue
        codes = codes_between(record, conv.stop_ps, end)
        clean = [c for c in codes if not c.overflow and not c.error]
        line = a + b * conv.interval_ps
        on_line = [c for c in clean if abs(c.value - line) <= tolerance_lsb]
        wrong += len(clean) - len(on_line)
        for code in clean:
            distance = abs(code.value - line)
            far = distance if far is None else max(far, distance)
            clean_points.append((conv.interval_ps, code.value))
        tried.append((conv.interval_ps, len(codes) == 1 and len(on_line) == 1))
    if not tried:
        raise MeasurementError("no short conversion in the record")
    if far is None:
        raise MeasurementError("no short conversion gave an unflagged code")
    race_converts, race_missed = race_outcomes(record)
    if (race_converts or race_missed) and not (race_converts and race_missed):
        raise MeasurementError("the stepped stops do not straddle the point where the stop is "
                               f"first missed ({race_converts} unflagged, {race_missed} flagged or none)")

    shortest = min(conv.interval_ps for conv, _ in refs)
    for interval, converts in sorted(tried, reverse=True):
        if not converts:
            break
        shortest = interval

    rises = 0
    lowest = float("inf")
    for _, value in sorted(clean_points, key=lambda point: -point[0]):
        if value > lowest:
            rises += 1
        lowest = min(lowest, value)
    return {"short_rises": rises, "short_far_lsb": far, "short_wrong": wrong,
            "short_min_ns": shortest / 1000.0}


def float_figures(record, tolerance_lsb=2):
    """First conversions after reset frozen about stage 0's edge, each followed by ctrl's
    float, against the line of the reference conversions. Each stepped stop must give one
    code; an unflagged code more than tolerance_lsb from the line is wrong. The stops must
    fall on both sides of the step to 32 m + 1, or the edge was not looked at."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    refs = [(conv, codes_between(record, conv.stop_ps, end)) for conv, end in zip(events, ends)
            if conv.kind == "ref"]
    if len({round(conv.interval_ps) for conv, _ in refs}) < 2 or any(
            len(codes) != 1 or codes[0].overflow or codes[0].error for _, codes in refs):
        raise MeasurementError("the float record needs clean reference conversions at two or more intervals")
    a, b = line_fit([conv.interval_ps for conv, _ in refs], [codes[0].value for _, codes in refs])

    wrong = flagged = 0
    far = 0.0
    sides = set()
    steps = 0
    for conv, end in zip(events, ends):
        if conv.kind != "step":
            continue
        steps += 1
        codes = codes_between(record, conv.stop_ps, end)
        if len(codes) != 1:
            raise MeasurementError(f"the stop at {conv.stop_ps:.0f} ps gave {len(codes)} codes, not one")
        code = codes[0]
        if code.overflow or code.error:
            flagged += 1
            continue
        distance = abs(code.value - (a + b * conv.interval_ps))
        far = max(far, distance)
        wrong += distance > tolerance_lsb
        sides.add(after_step(code.value))
    if not steps:
        raise MeasurementError("no stepped conversion in the float record")
    if sides != {False, True}:
        raise MeasurementError("the stepped stops do not fall on both sides of the step to 32 m + 1")
    return {"float_wrong": wrong, "float_far_lsb": far, "float_flagged": flagged,
            "float_lsb_ps": 1.0 / b}


# reported when no tried delay wakes the channel, so that the row fails
NO_WAKE_NS = 99.0


def wake_figures(record):
    wake, expected = wake_up_ns(record)
    figures = {"wake_ns": NO_WAKE_NS if wake is None else wake}

    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    flagged = clean_after = False
    for conv, end in zip(events, ends):
        codes = codes_between(record, conv.stop_ps, end)
        if conv.kind == "enfall":
            flagged = len(codes) == 1 and bool(codes[0].error)
        elif conv.kind == "after":
            clean_after = (len(codes) == 1 and not codes[0].error and not codes[0].overflow
                           and abs(codes[0].value - expected) <= 2)
    figures["en_fall_flag"] = int(flagged and clean_after)
    return figures


def startup_figures(record):
    """Valid when both conversions after the supply ramp give clean codes with the slope of
    one wavefront, and every arbiter word read after reset is one that a single wavefront
    leaves. The slope window of 15 to 120 ps spans the corners but cannot tell three
    wavefronts from one at ss_cold (46.8 / 3 = 15.6 ps), so the words decide there."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    if len(events) < 2:
        raise MeasurementError("the startup record needs two conversions")
    # read B after ring_rst, then read A and read B of each conversion
    if len(record.words or []) < 1 + 2 * len(events):
        raise MeasurementError(f"the startup record has {len(record.words or [])} arbiter words, "
                               f"fewer than the {1 + 2 * len(events)} reads of its conversions")
    bad_words = sum(1 for _, word in record.words if not single_wavefront(word))

    points = []
    for conv, end in zip(events, ends):
        codes = codes_between(record, conv.stop_ps, end)
        if len(codes) == 1 and not codes[0].overflow and not codes[0].error:
            points.append((conv.interval_ps, codes[0].value))
    valid = 0
    slope_lsb = 0.0
    if len(points) == len(events):
        (x1, y1), (x2, y2) = points[0], points[-1]
        if y2 > y1:
            slope_lsb = (x2 - x1) / (y2 - y1)
            valid = int(15.0 <= slope_lsb <= 120.0 and bad_words == 0)
    return {"valid": valid, "startup_lsb_ps": slope_lsb, "startup_bad_words": bad_words}


def energy_figures(record):
    """The energy bench prints its own figure; this only checks that its one conversion
    gave a clean code, so that a conversion that never ran cannot pass."""
    pairs = match_codes(record, "line")
    if len(pairs) != 1 or pairs[0][1].overflow or pairs[0][1].error:
        raise MeasurementError("the energy conversion gave no single clean code")
    return {}


BENCHES = {"conv": conv_figures, "conversion": lin_figures, "edge": edge_figures,
           "energy": energy_figures, "float": float_figures, "lin": lin_figures, "short": short_figures,
           "startup": startup_figures, "steps": steps_figures, "wake": wake_figures}


def report(bench, record):
    """Prints the codes of each conversion and the bench's figures; 1 when the record
    does not give them."""
    try:
        figures = BENCHES[bench](record)
    except MeasurementError as exc:
        print(f"lipari_meas: {bench}: {exc}", file=sys.stderr)
        return 1
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    for conv, end in zip(events, ends):
        codes = " ".join(f"{c.value}{'e' if c.error else ''}{'o' if c.overflow else ''}"
                         for c in codes_between(record, conv.stop_ps, end))
        print(f"lipari_result {conv.kind} {conv.interval_ps:.1f} ps: {codes or 'none'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            record = parse_log(handle.read())
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return report(argv[1], record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
