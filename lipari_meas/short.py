"""Command bench: intervals below the range, and a stop stepped by 2 ps through the point
where it is first missed.

usage: python3 -m lipari_meas.short DECK
At a locked corner the deck's two parts start from the last stepped stop that the parts caught
there before (KNOWN_RACE_PS). Elsewhere, and when the parts' stepped stops then do not straddle
the point where the stop is first missed, a probe run of the deck (probe = 1) steps the stop
down by 20 ps a conversion and ends at the first stop that leaves the ring running, and its last
interval caught places the race. The two parts run side by side with their stops stepped by
2 ps down from 10 ps above the race, each ending 10 ns after the photon of its first stepped
stop that is missed, and their records are judged together.
"""

import os
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, parse_log
from .together import ENV_KEYS, assemble, merged_record, run_one


# the last stepped stop caught at each locked corner, (process, vdd, temperature): ps, the
# shortest interval converted (short_min_ns) in the CI run of revision ea5d4ab. They only place
# the parts' first stop: parts that do not straddle the race send the bench to its probe.
KNOWN_RACE_PS = {("tt", 1.80, 27.0): 60.0, ("ss", 1.62, -20.0): 28.0, ("ss", 1.62, 85.0): 10.0,
                 ("ff", 1.98, 85.0): 62.0}


def known_race(env):
    """The race found before at this corner, or None when the corner is not a locked one or
    the run is a mismatch sample. A corner setting that is not a number fails."""
    if env.get("SIGNOFF_SEED"):
        return None
    try:
        process = env["SIGNOFF_PROCESS"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except KeyError:
        return None
    except ValueError as exc:
        raise MeasurementError(f"a corner setting is not a number: {exc}") from None
    for (known_process, known_vdd, known_temp), race in KNOWN_RACE_PS.items():
        if process == known_process and abs(vdd - known_vdd) < 1e-6 and abs(temp - known_temp) < 1e-6:
            return race
    return None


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

    def parts(race):
        specs = [f"{argv[1]}:probe=0,part={part},race={race:.3f}p" for part in (0, 1)]
        return merged_record(specs, root, env)

    try:
        race = known_race(os.environ)
        record = None
        if race is not None:
            print(f"short: the parts start from the race found at this corner, {race:.2f} ps",
                  flush=True)
            record = parts(race)
            converts, missed = post.race_outcomes(record)
            if not (converts and missed):
                print(f"short: the stepped stops do not straddle the race ({converts} unflagged, "
                      f"{missed} flagged or none), so a probe places it", flush=True)
                record = None
        if record is None:
            race = run_probe(argv[1], root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             env["SIGNOFF_DIR"])
            print(f"short probe: last stop caught at {race:.2f} ps", flush=True)
            record = parts(race)
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: short: {exc}", file=sys.stderr)
        return 1
    print(f"short_race_ps = {race:.6g}")
    return post.report("short", record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
