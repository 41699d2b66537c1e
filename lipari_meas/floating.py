"""Command bench: first conversions after reset frozen with stage 0 in mid-edge, each followed
by ctrl's float before the count is taken.

usage: python3 -m lipari_meas.floating DECK
The deck holds up to ten conversions, each the first after a reset, their stops stepped from a
shift, and two reference conversions. Two runs side by side step the stop by 1 ps over the
20 ps about the deck's guess of the point where the code steps from 32 m to 32 m + 1, where
the freeze catches p0 and p8 in mid-edge. The stop drive moves that point, so where the runs
find it more than 5 ps from the middle of their stops, they run again about it, and where
they do not hold it, a probe of six stops 10 ps apart looks for it first. The record of the
last two runs is judged against the references' line.
"""

import os
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, after_step, codes_between, lsb_ps, parse_log
from .together import ENV_KEYS, assemble, merged_record, run_one

PROBE_STEP_PS = 10.0
PROBE_STOPS = 6
MAX_PROBES = 3
FINE_STEP_PS = 1.0
FINE_STOPS = 10
# the stepped stops must hold the step this close to their middle
CENTER_TOLERANCE_PS = 5.0
MAX_FINE = 3
# the references of the two stepped runs, so that the line has four intervals
REFS = (("2n", "9n"), ("3.5n", "7n"))


def stepped_codes(record):
    """(shift, code) of each stepped conversion that gave one unflagged code, in the order of
    the stops."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    found = []
    for conv, end in zip(events, ends):
        if conv.kind != "step":
            continue
        codes = [c for c in codes_between(record, conv.stop_ps, end) if not c.overflow and not c.error]
        if len(codes) == 1:
            found.append((conv.interval_ps, codes[0].value))
    return found


def reference_points(record):
    """(interval, code) of each reference conversion, which must give one clean code."""
    events = sorted(record.conversions, key=lambda c: c.photon_ps)
    ends = [c.photon_ps for c in events[1:]] + [float("inf")]
    points = []
    for conv, end in zip(events, ends):
        if conv.kind == "ref":
            codes = codes_between(record, conv.stop_ps, end)
            if len(codes) != 1 or codes[0].overflow or codes[0].error:
                raise MeasurementError("a reference conversion gave no single clean code")
            points.append((conv.interval_ps, codes[0].value))
    return points


def reference_lsb(record):
    """The LSB from the two reference conversions of one run."""
    points = reference_points(record)
    if len(points) != 2 or points[0][1] == points[1][1]:
        raise MeasurementError(f"the references do not give an LSB: {points}")
    (x1, y1), (x2, y2) = points
    return (x2 - x1) / (y2 - y1)


def locate(points, lsb_ps):
    """From (interval, code) points of one probe, the interval of the step to 32 m + 1, and
    whether the points hold it (codes on both sides). Where they don't, the estimate comes
    from the fine part of the nearest code and the LSB."""
    if len(points) < 2:
        raise MeasurementError(f"the probe gave {len(points)} clean stepped codes")
    points = sorted(points)
    before = [x for x, code in points if not after_step(code)]
    after = [x for x, code in points if after_step(code)]
    if before and after:
        return 0.5 * (max(before) + min(after)), True
    if after:
        x, code = points[0]
        return x - ((code - 1) % 32 + 0.5) * lsb_ps, False
    x, code = points[-1]
    return x + (32 - (code - 1) % 32 - 0.5) * lsb_ps, False


def fine_point(record, first_shift_ps):
    """The deck shift at which the stepped runs' codes step to 32 m + 1, and whether their
    stops hold it; first_shift_ps is the shift of their first stop."""
    refs = reference_points(record)
    if len(refs) < 2:
        raise MeasurementError(f"the stepped runs hold {len(refs)} reference conversions")
    lsb = lsb_ps([x for x, _ in refs], [code for _, code in refs])
    first = min(c.interval_ps for c in record.conversions if c.kind == "step")
    point, held = locate(stepped_codes(record), lsb)
    return first_shift_ps + point - first, held


class Runner:
    def __init__(self, deck, root, env):
        self.deck, self.root, self.env = deck, root, env
        self.header, self.netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        self.folder = Path(env["SIGNOFF_DIR"])

    @staticmethod
    def starts(center_ps):
        """Shifts of the first stops of the two stepped runs about center_ps."""
        return (center_ps - 0.5 * FINE_STEP_PS * (2 * FINE_STOPS - 1), center_ps + 0.5 * FINE_STEP_PS)

    def fine(self, center_ps):
        specs = [f"{self.deck}:count={FINE_STOPS},shift={start:.3f}p,step={FINE_STEP_PS:g}p,"
                 f"ref1={refs[0]},ref2={refs[1]}"
                 for start, refs in zip(self.starts(center_ps), REFS)]
        return merged_record(specs, self.root, self.env)

    def centered(self):
        """The record of two stepped runs whose stops hold the step near their middle, and
        the shift of that middle."""
        center = 0.0
        for attempt in range(1, MAX_FINE + 1):
            record = self.fine(center)
            point, held = fine_point(record, self.starts(center)[0])
            print(f"float stepped runs {attempt} about shift {center:.2f} ps: step at "
                  f"{point:.2f} ps{'' if held else ', not held'}", flush=True)
            if held and abs(point - center) <= CENTER_TOLERANCE_PS:
                return record, center
            center = point if held else self.search()
        raise MeasurementError(f"{MAX_FINE} stepped runs did not hold the step near their middle")

    def probe(self, index, shift_ps):
        values = {"count": str(PROBE_STOPS), "shift": f"{shift_ps:.3f}p",
                  "step": f"{PROBE_STEP_PS:g}p", "ref1": REFS[0][0], "ref2": REFS[0][1]}
        text = assemble(self.deck, self.root, self.header, self.netlist, values)
        return parse_log(run_one(self.folder / f"probe{index}", text))

    def search(self):
        """Shift of the deck's stops (from its guess) at which the code steps to 32 m + 1."""
        shift = -0.5 * PROBE_STEP_PS * (PROBE_STOPS - 1)
        for index in range(1, MAX_PROBES + 1):
            record = self.probe(index, shift)
            points = stepped_codes(record)
            for x, code in points:
                print(f"float probe {index}: interval {x:.1f} ps, code {code}", flush=True)
            # the deck's first stop, as measured, against the shift that placed it
            first = min(c.interval_ps for c in record.conversions if c.kind == "step")
            point, held = locate(points, reference_lsb(record))
            if held:
                return shift + point - first
            shift = shift + point - first - 0.5 * PROBE_STEP_PS * (PROBE_STOPS - 1)
        raise MeasurementError(f"{MAX_PROBES} probes did not hold the step to 32 m + 1")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        env = {key: os.environ[key] for key in ENV_KEYS}
    except KeyError as exc:
        print(f"lipari_meas: float: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    runner = Runner(argv[1], root, env)
    try:
        record, center = runner.centered()
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: float: {exc}", file=sys.stderr)
        return 1
    print(f"float_center_ps = {center:.6g}")
    return post.report("float", record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
