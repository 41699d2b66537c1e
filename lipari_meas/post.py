"""Post scripts of the channel benches: read the run's log and print figures.

usage: python3 -m lipari_meas.post BENCH [LOG]
The log defaults to $SIGNOFF_DIR/run.log.
"""

import os
import sys

from .codes import (MeasurementError, codes_between, fit_error_lsb, line_fit,
                    lsb_ps, match_codes, monotonic, parse_log, wake_up_ns, window_error_pct)


def conv_figures(record):
    pairs = match_codes(record, "line")
    intervals = [conv.interval_ps for conv, _ in pairs]
    codes = [code.value for _, code in pairs]
    if any(code.overflow or code.error for _, code in pairs):
        raise MeasurementError("a direct conversion was flagged")
    lsb = lsb_ps(intervals, codes)
    figures = {"lsb_ps": lsb, "fit_err_lsb": fit_error_lsb(intervals, codes)}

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
    """Valid when both conversions after the supply ramp give clean codes whose slope is
    that of one wavefront. An LSB between 15 and 120 ps spans the corners; three wavefronts
    would advance the code three times as fast, which falls below it at tt and ff."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    points = []
    for conv, end in zip(events, ends):
        codes = codes_between(record, conv.stop_ps, end)
        if len(codes) == 1 and not codes[0].overflow and not codes[0].error:
            points.append((conv.interval_ps, codes[0].value))
    if len(events) < 2:
        raise MeasurementError("the startup record needs two conversions")
    valid = 0
    slope_lsb = 0.0
    if len(points) == len(events):
        (x1, y1), (x2, y2) = points[0], points[-1]
        if y2 > y1:
            slope_lsb = (x2 - x1) / (y2 - y1)
            valid = int(15.0 <= slope_lsb <= 120.0)
    return {"valid": valid, "startup_lsb_ps": slope_lsb}


def energy_figures(record):
    """The energy bench prints its own figure; this only checks that its one conversion
    gave a clean code, so that a conversion that never ran cannot pass."""
    pairs = match_codes(record, "line")
    if len(pairs) != 1 or pairs[0][1].overflow or pairs[0][1].error:
        raise MeasurementError("the energy conversion gave no single clean code")
    return {}


BENCHES = {"conv": conv_figures, "energy": energy_figures, "lin": lin_figures, "wake": wake_figures,
           "startup": startup_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            record = parse_log(handle.read())
        figures = BENCHES[argv[1]](record)
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: {argv[1]}: {exc}", file=sys.stderr)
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


if __name__ == "__main__":
    sys.exit(main(sys.argv))
