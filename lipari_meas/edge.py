"""Command bench: the stop that freezes the ring at p0's rising edge, and the conversions after it.

usage: python3 -m lipari_meas.edge DECK
The first conversion after reset starts from read B of the reset state (fine state 0), so its
code steps from 32 m to 32 m + 1 exactly where the freeze meets p0's rising crossing. Short
runs of the deck, two at a time, move its first stop until a bracket of 6 ps or less holds
that step, and two whole runs at the thirds of that bracket follow. One of them then lies
within 2 ps of the step, and its record is judged: every code within 2 LSB of the best-fit line.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, match_codes, parse_log
from .together import assemble

# the row runs at tt only, where the LSB is 32.9 ps
LSB_GUESS_PS = 33.0
LSB_SPREAD = 0.01
FINAL_BRACKET_PS = 6.0
EDGE_PS = 2.0
SEARCH_END = "340n"
MAX_RUNS = 20
# a channel run holds about 1.5 GB
PARALLEL_RUNS = 2


def short_deck(text):
    """The deck cut after the first code: its transient ends early and only the first
    conversion is measured."""
    text, tran = re.subn(r"(?m)^(tran\s+\S+\s+)\S+", rf"\g<1>{SEARCH_END}", text)
    text, loop = re.subn(r"(?m)^(while k <= )\d+", r"\g<1>1", text)
    if tran != 1 or loop != 1:
        raise MeasurementError("the edge deck needs one tran line and one measure loop")
    return text


def first_code(text):
    """The one code of the first conversion, which must be unflagged."""
    record = parse_log(text)
    pairs = match_codes(record, "edge")
    code = pairs[0][1]
    if code.overflow or code.error:
        raise MeasurementError("the edge conversion was flagged")
    return code.value


def target_boundary(code):
    """The first code of the form 32 m + 1 that lies two codes or more above code."""
    return 32 * math.ceil((code + 1) / 32.0) + 1


def _bracket(points, boundary):
    below = [shift for shift, code in points.items() if code < boundary]
    above = [shift for shift, code in points.items() if code >= boundary]
    lo = max(below) if below else None
    hi = min(above) if above else None
    if lo is not None and hi is not None and hi <= lo:
        raise MeasurementError(f"the first code does not rise with the shift: {sorted(points.items())}")
    return lo, hi


def _predict(points, start, boundary):
    """Where the step to boundary can lie, from the farthest shift whose code is two or more
    above the first. The step to start + 1 lies within one LSB of shift 0."""
    far = max((shift for shift, code in points.items() if code - start >= 2), default=None)
    if far is None:
        return 0.0, float("inf")
    count = points[far] - start
    least, most = far / (count + 1), far / (count - 1)
    return (boundary - start - 1) * least, (boundary - start) * most


def search(codes_at, lsb_ps=LSB_GUESS_PS, final_ps=FINAL_BRACKET_PS, edge_ps=EDGE_PS,
           max_rounds=MAX_RUNS // PARALLEL_RUNS):
    """Rounds of two runs each. codes_at(shifts, whole) gives the first code of a run at each
    shift. Returns the shift of the whole run that lies within edge_ps of the code step to the
    target boundary, and the width of the bracket that shows it."""
    # the second shift splits the LSB so that either part, with the spread of the LSB over a
    # step or two, stays under three times the final bracket
    half = 0.51 * lsb_ps
    start, at_half = codes_at([0.0, half], False)
    boundary = target_boundary(start)
    points = {0.0: start, half: at_half}

    # the step to start + 1 lies between the two shifts or within an LSB above the first
    steps = boundary - start - 1
    low, high = (0.0, half) if at_half > start else (half, lsb_ps * (1 + LSB_SPREAD))
    window = (low + steps * lsb_ps * (1 - LSB_SPREAD), high + steps * lsb_ps * (1 + LSB_SPREAD))
    wholes = set()

    for _ in range(max_rounds - 1):
        lo, hi = _bracket(points, boundary)
        a, b = window
        a_known, b_known = a == lo, b == hi
        whole = a_known and b_known and b - a <= final_ps
        if a_known == b_known:
            shifts = [a + (b - a) / 3.0, a + 2.0 * (b - a) / 3.0]
        elif a_known:
            shifts = [0.5 * (a + b), b]
        else:
            shifts = [a, 0.5 * (a + b)]
        for shift, code in zip(shifts, codes_at(shifts, whole)):
            points[shift] = code
            if whole:
                wholes.add(shift)

        lo, hi = _bracket(points, boundary)
        if hi is not None and hi - lo <= edge_ps + 1e-9:
            done = [shift for shift in (lo, hi) if shift in wholes]
            if done:
                return done[0], hi - lo

        # keep what is left of the prediction; past either end of it, take the LSB from the
        # farthest code seen, and widen the window if that still misses
        reach = 2.0 * max(window[1] - window[0], half)
        if (hi is None or window[0] < hi) and lo < window[1]:
            window = (max(lo, window[0]), window[1] if hi is None else min(hi, window[1]))
            continue
        low, high = _predict(points, start, boundary)
        top = hi if hi is not None else lo + reach
        if max(lo, low) < min(top, high):
            window = (max(lo, low), min(top, high) if hi is None or high < hi else hi)
        elif hi is None:
            window = (lo, lo + reach)
        else:
            window = (max(lo, hi - reach), hi)
    raise MeasurementError(f"no whole run came within {edge_ps} ps of the edge in {max_rounds} rounds")


class Runner:
    def __init__(self, deck, root, header, netlist, folder):
        self.deck, self.root, self.header, self.netlist = deck, root, header, netlist
        self.folder = Path(folder)
        self.runs = 0
        self.logs = {}

    def start(self, shift_ps, whole):
        self.runs += 1
        if self.runs > MAX_RUNS:
            raise MeasurementError(f"the search took more than {MAX_RUNS} runs")
        text = assemble(self.deck, self.root, self.header, self.netlist, {"shift": f"{shift_ps:.3f}p"})
        where = self.folder / f"{'whole' if whole else 'search'}{self.runs:02d}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(text if whole else short_deck(text))
        log = open(where / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                   stderr=subprocess.STDOUT)
        return where, log, process

    def codes_at(self, shifts, whole):
        started = [self.start(shift, whole) for shift in shifts]
        codes = []
        for shift, (where, log, process) in zip(shifts, started):
            code = process.wait()
            log.close()
            text = (where / "run.log").read_text(errors="replace")
            if code != 0 or re.search(r"(?m)^\s*Error\b", text):
                raise MeasurementError(f"simulation failed: {where / 'run.log'}")
            value = first_code(text)
            print(f"edge search: shift {shift:.2f} ps, code {value}{' (whole run)' if whole else ''}",
                  flush=True)
            if whole:
                self.logs[shift] = text
            codes.append(value)
        return codes


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        env = {key: os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    except KeyError as exc:
        print(f"lipari_meas: edge: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    runner = Runner(argv[1], Path.cwd(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                    env["SIGNOFF_DIR"])
    try:
        shift, bracket = search(runner.codes_at)
        record = parse_log(runner.logs[shift])
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: edge: {exc}", file=sys.stderr)
        return 1
    print(f"edge_shift_ps = {shift:.6g}")
    print(f"edge_bracket_ps = {bracket:.6g}")
    print(f"edge_runs = {runner.runs}")
    return post.report("edge", record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
