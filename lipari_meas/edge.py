"""Command bench: the stop that freezes the ring at p0's rising edge, and the conversions after it.

usage: python3 -m lipari_meas.edge DECK
The first conversion after reset starts from read B of the reset state (fine state 0), so its
code steps from 32 m to 32 m + 1 exactly where the freeze meets p0's rising crossing. Short
runs of the deck, two at a time, move its first stop until a bracket of 6 ps or less holds
that step, and two whole runs at the thirds of that bracket follow. One of them then lies
within 2 ps of the step, and its record is judged: every code within 2 LSB of the best-fit line.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, match_codes, parse_log
from .together import assemble, failed

# the deck's first stop sits near the step at tt, so the first pair of runs brackets it there
FIRST_SPAN_PS = 18.0
FINAL_BRACKET_PS = 6.0
EDGE_PS = 2.0
# only to place runs when the step lies outside the bracket; single codes vary widely about it
LSB_GUESS_PS = 33.0
SEARCH_END = "320n"
MAX_RUNS = 16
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


def nearest_boundary(code):
    """The code of the form 32 m + 1 nearest to code."""
    return 32 * round((code - 1) / 32.0) + 1


def _bracket(points, boundary):
    below = [shift for shift, code in points.items() if code < boundary]
    above = [shift for shift, code in points.items() if code >= boundary]
    lo = max(below) if below else None
    hi = min(above) if above else None
    if lo is not None and hi is not None and hi <= lo:
        raise MeasurementError(f"the first code does not rise with the shift: {sorted(points.items())}")
    return lo, hi


def search(codes_at, first_span_ps=FIRST_SPAN_PS, final_ps=FINAL_BRACKET_PS, edge_ps=EDGE_PS,
           lsb_ps=LSB_GUESS_PS, max_rounds=MAX_RUNS // PARALLEL_RUNS):
    """Rounds of two runs each. codes_at(shifts, whole) gives the first code of a run at each
    shift. Returns the shift of the whole run that lies within edge_ps of the code step to
    the nearest 32 m + 1, and the width of the bracket that shows it."""
    shifts = [-0.5 * first_span_ps, 0.5 * first_span_ps]
    codes = codes_at(shifts, False)
    boundary = nearest_boundary(0.5 * (codes[0] + codes[1]))
    points = dict(zip(shifts, codes))
    wholes = set()

    for _ in range(max_rounds - 1):
        lo, hi = _bracket(points, boundary)
        whole = False
        if lo is not None and hi is not None:
            whole = hi - lo <= final_ps + 1e-9
            shifts = [lo + (hi - lo) / 3.0, lo + 2.0 * (hi - lo) / 3.0]
        elif hi is None:
            # every code below the boundary: go up by about the codes that are missing
            gap = (boundary - points[lo]) * lsb_ps
            shifts = [lo + 0.5 * gap, lo + 1.5 * gap]
        else:
            gap = (points[hi] - boundary + 1) * lsb_ps
            shifts = [hi - 1.5 * gap, hi - 0.5 * gap]
        for shift, code in zip(shifts, codes_at(shifts, whole)):
            points[shift] = code
            if whole:
                wholes.add(shift)

        lo, hi = _bracket(points, boundary)
        if lo is not None and hi is not None and hi - lo <= edge_ps + 1e-9:
            done = [shift for shift in (lo, hi) if shift in wholes]
            if done:
                return done[0], hi - lo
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
            if failed(code, text):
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
