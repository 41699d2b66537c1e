"""Command bench: intervals below the range, and a stop stepped by 2 ps through the point
where it is first missed.

usage: python3 -m lipari_meas.short DECK
A first run of the deck (probe = 1) steps the stop down by 20 ps a conversion and ends at the
first stop that leaves the ring running. The last interval caught places the race. The deck's
two parts then run side by side with their stops stepped by 2 ps about it, and their records
are judged together.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, merge_records, parse_log
from .together import assemble, run_side_by_side


def last_caught(text):
    """The last interval caught before the first stop missed, from a probe run's log."""
    probes = parse_log(text).probes
    if not probes:
        raise MeasurementError("the probe run printed no stop")
    missed = [index for index, (_, running) in enumerate(probes) if running]
    if not missed:
        raise MeasurementError(f"the probe run missed no stop down to {probes[-1][0]:.1f} ps")
    if missed[0] == 0:
        raise MeasurementError(f"the probe run missed its first stop, at {probes[0][0]:.1f} ps")
    if missed[0] != len(probes) - 1:
        raise MeasurementError("the probe run went on after a missed stop")
    intervals = [interval for interval, _ in probes]
    if any(later >= earlier for earlier, later in zip(intervals, intervals[1:])):
        raise MeasurementError(f"the probe's stops do not step down: {intervals}")
    return intervals[missed[0] - 1]


def run_probe(deck, root, header, netlist, folder):
    where = Path(folder) / "probe"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(assemble(deck, root, header, netlist,
                                           {"probe": "1", "part": "0", "race": "0"}))
    with open(where / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                               stderr=subprocess.STDOUT)
    text = (where / "run.log").read_text(errors="replace")
    if code != 0 or re.search(r"(?m)^\s*Error\b", text):
        raise MeasurementError(f"simulation failed: {where / 'run.log'}")
    return last_caught(text)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        env = {key: os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    except KeyError as exc:
        print(f"lipari_meas: short: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        race = run_probe(argv[1], root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         env["SIGNOFF_DIR"])
        print(f"short probe: last stop caught at {race:.2f} ps", flush=True)
        specs = [f"{argv[1]}:probe=0,part={part},race={race:.3f}p" for part in (0, 1)]
        texts = run_side_by_side(specs, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                 env["SIGNOFF_DIR"])
        record = merge_records([parse_log(text) for text in texts])
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: short: {exc}", file=sys.stderr)
        return 1
    print(f"short_race_ps = {race:.6g}")
    return post.report("short", record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
