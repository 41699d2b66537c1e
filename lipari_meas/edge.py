"""Command bench: the stop that freezes the ring at p0's rising edge, and the conversions after it.

usage: python3 -m lipari_meas.edge DECK
The first conversion after reset starts from read B of the reset state (fine state 0), so its
code steps from 32 m to 32 m + 1 exactly where the freeze meets p0's rising crossing. Short
runs of the deck move its first stop by a bisection until two shifts 4 ps apart or less give
the two codes, and a whole run at the middle of that bracket, within 2 ps of the edge, is
then judged: every code within 2 LSB of the best-fit line.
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

LSB_GUESS_PS = 40.0
BRACKET_PS = 4.0
SEARCH_END = "340n"
MAX_RUNS = 12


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


def bisect(code_at, lo, hi, boundary, step_ps):
    """Narrows [lo, hi] with code_at(lo) < boundary <= code_at(hi) to step_ps or less."""
    while hi - lo > step_ps:
        middle = 0.5 * (lo + hi)
        if code_at(middle) >= boundary:
            hi = middle
        else:
            lo = middle
    return lo, hi


class Runner:
    def __init__(self, deck, root, header, netlist, folder):
        self.deck, self.root, self.header, self.netlist = deck, root, header, netlist
        self.folder = Path(folder)
        self.runs = 0

    def run(self, shift_ps, whole=False):
        self.runs += 1
        if self.runs > MAX_RUNS:
            raise MeasurementError(f"the search took more than {MAX_RUNS} runs")
        text = assemble(self.deck, self.root, self.header, self.netlist, {"shift": f"{shift_ps:.3f}p"})
        where = self.folder / (f"whole" if whole else f"search{self.runs:02d}")
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(text if whole else short_deck(text))
        with open(where / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        log_text = (where / "run.log").read_text(errors="replace")
        if code != 0 or re.search(r"(?m)^\s*Error\b", log_text):
            raise MeasurementError(f"simulation failed: {where / 'run.log'}")
        return log_text

    def code_at(self, shift_ps):
        value = first_code(self.run(shift_ps))
        print(f"edge search: shift {shift_ps:.2f} ps, code {value}", flush=True)
        return value


def search(code_at, lsb_ps=LSB_GUESS_PS, step_ps=BRACKET_PS):
    """The bracket [lo, hi] of first-stop shifts around the code step 32 m to 32 m + 1."""
    start = code_at(0.0)
    boundary = target_boundary(start)
    guess = (boundary - start - 0.5) * lsb_ps
    if code_at(guess) >= boundary:
        lo, hi = guess - lsb_ps, guess
        while code_at(lo) >= boundary:
            lo, hi = lo - lsb_ps, lo
    else:
        lo, hi = guess, guess + lsb_ps
        while code_at(hi) < boundary:
            lo, hi = hi, hi + lsb_ps
    return bisect(code_at, lo, hi, boundary, step_ps)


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
        lo, hi = search(runner.code_at)
        record = parse_log(runner.run(0.5 * (lo + hi), whole=True))
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: edge: {exc}", file=sys.stderr)
        return 1
    print(f"edge_bracket_ps = {hi - lo:.6g}")
    print(f"edge_runs = {runner.runs}")
    return post.report("edge", record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
