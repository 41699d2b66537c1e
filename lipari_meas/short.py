"""Command bench: intervals below the range, and a stop stepped by 2 ps through the point
where it is first missed.

usage: python3 -m lipari_meas.short DECK
A first run of the deck (probe = 1) steps the stop down by 20 ps a conversion and ends at the
first stop that leaves the ring running. The last interval caught places the race. The deck's
two parts then run side by side with their stops stepped by 2 ps down through it, each ending
10 ns after the photon of its second stepped stop that is missed, and their records are judged
together.
"""

import os
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, parse_log
from .together import ENV_KEYS, assemble, merged_record, run_one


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
    text = assemble(deck, root, header, netlist, {"probe": "1", "part": "0", "race": "0"})
    return last_caught(run_one(Path(folder) / "probe", text))


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        env = {key: os.environ[key] for key in ENV_KEYS}
    except KeyError as exc:
        print(f"lipari_meas: short: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        race = run_probe(argv[1], root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         env["SIGNOFF_DIR"])
        print(f"short probe: last stop caught at {race:.2f} ps", flush=True)
        specs = [f"{argv[1]}:probe=0,part={part},race={race:.3f}p" for part in (0, 1)]
        record = merged_record(specs, root, env)
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: short: {exc}", file=sys.stderr)
        return 1
    print(f"short_race_ps = {race:.6g}")
    return post.report("short", record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
