"""Command bench: runs several channel decks side by side and takes one bench's figures
from their logs together.

usage: python3 -m lipari_meas.together BENCH DECK[:NAME=VALUE,...] ...
Each deck is a plain ngspice deck of the project. It is given the corner's header and
netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in a folder of its own under
$SIGNOFF_DIR. NAME=VALUE replaces the value of the deck's own line .param NAME = VALUE.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post
from .codes import MeasurementError, merge_records, parse_log

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def flatten(path, root):
    """The deck's lines with the project's own includes read in, $ROOT and the
    environment expanded."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = INCLUDE.match(line)
        if match and match[1].startswith(str(root)):
            lines += flatten(match[1], root)
        elif match:
            lines.append(f".include {os.path.expandvars(match[1])}")
        else:
            lines.append(line)
    return lines


def split_spec(spec):
    """'benches/lin.sp:part=1' gives ('benches/lin.sp', {'part': '1'})."""
    deck, _, settings = spec.partition(":")
    values = {}
    for setting in filter(None, settings.split(",")):
        name, equals, value = setting.partition("=")
        if not equals or not name or not value:
            raise MeasurementError(f"{spec}: a setting is NAME=VALUE")
        values[name] = value
    return deck, values


def assemble(deck, root, header, netlist, values=None):
    lines = flatten(deck, root)
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError(f"{deck}: a deck starts with its title line")
    for name, value in (values or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.I)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise MeasurementError(f"{deck}: needs one line .param {name} = VALUE")
        lines[found[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


ENV_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def failed(code, text):
    """True when ngspice exited non-zero or printed an error line."""
    return code != 0 or re.search(r"(?m)^\s*Error\b", text) is not None


def run_one(where, text):
    """Writes the deck text into the folder where, runs it there and returns its log."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    with open(where / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                               stderr=subprocess.STDOUT)
    log_text = (where / "run.log").read_text(errors="replace")
    if failed(code, log_text):
        raise MeasurementError(f"simulation failed: {where / 'run.log'}")
    return log_text


def merged_record(specs, root, env):
    """The decks run side by side under signoff's environment env, as one record."""
    texts = run_side_by_side(specs, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             env["SIGNOFF_DIR"])
    return merge_records([parse_log(text) for text in texts])


def run_side_by_side(decks, root, header, netlist, folder):
    runs = []
    for spec in decks:
        deck, values = split_spec(spec)
        where = Path(folder) / "_".join([Path(deck).stem, *values.values()])
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(assemble(deck, root, header, netlist, values))
        log = open(where / "run.log", "w")
        runs.append((deck, where, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where,
                                                         stdout=log, stderr=subprocess.STDOUT)))
    texts = []
    failures = []
    for deck, where, log, process in runs:
        code = process.wait()
        log.close()
        text = (where / "run.log").read_text(errors="replace")
        if failed(code, text):
            failures.append(f"{deck} (exit {code}, log {where / 'run.log'})")
        texts.append(text)
    if failures:
        raise MeasurementError("simulation failed: " + ", ".join(failures))
    return texts


def main(argv):
    if len(argv) < 3 or argv[1] not in post.BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        env = {key: os.environ[key] for key in ENV_KEYS}
    except KeyError as exc:
        print(f"lipari_meas: {argv[1]}: {exc.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        record = merged_record(argv[2:], root, env)
    except (OSError, MeasurementError) as exc:
        print(f"lipari_meas: {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return post.report(argv[1], record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
