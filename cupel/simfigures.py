"""Figures of one bench from the output of signoff sim, required at every corner of a limits file."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# signoff sim prints one line a run, "BENCH CORNER: name=value name=value"
RUN_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
TRAILER = "Not a sign-off."


class SimFiguresError(RuntimeError):
    pass


def corners(limits_file):
    path = Path(limits_file)
    if not path.is_file():
        raise SimFiguresError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimFiguresError(f"{path}: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SimFiguresError(f"{path}: corner is not a list of tables")
    names = [entry.get("name") for entry in entries]
    if not names or not all(names):
        raise SimFiguresError(f"{path} names no corners")
    return names


def parse(text, bench):
    """{corner: {figure: value}} from the run lines of one bench; a line of another form fails."""
    found = {}
    ended = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(TRAILER):
            ended = True
            continue
        match = RUN_LINE.match(line)
        if not match or match["bench"] != bench:
            raise SimFiguresError(f"unparsed line: {line!r}")
        corner = match["corner"]
        if corner in found:
            raise SimFiguresError(f"corner {corner} printed twice")
        figures = {}
        for word in match["rest"].split():
            pair = FIGURE.match(word)
            if not pair:
                raise SimFiguresError(f"{corner}: no figure in {match['rest']!r}")
            try:
                value = float(pair["value"])
            except ValueError:
                raise SimFiguresError(f"{corner}: {pair['name']} = {pair['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise SimFiguresError(f"{corner}: {pair['name']} = {value}")
            figures[pair["name"]] = value
        found[corner] = figures
    if not ended:
        raise SimFiguresError(f"the output has no '{TRAILER}' line, so the runs did not all end")
    return found


def require(found, names, figure):
    missing = [corner for corner in names if figure not in found.get(corner, {})]
    if missing:
        raise SimFiguresError(f"no {figure} at {', '.join(missing)}")
    extra = sorted(set(found) - set(names))
    if extra:
        raise SimFiguresError(f"runs at corners outside the limits file: {', '.join(extra)}")
    return {corner: found[corner][figure] for corner in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupel.simfigures",
                                     description="Require one figure of a bench at every corner in the output "
                                                 "of signoff sim.")
    parser.add_argument("output", type=Path, help="what signoff sim printed")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--limits", required=True, help="limits file whose corners are required")
    options = parser.parse_args(argv)

    try:
        if not options.output.is_file():
            raise SimFiguresError(f"no output file {options.output}")
        values = require(parse(options.output.read_text(), options.bench), corners(options.limits),
                         options.figure)
    except SimFiguresError as error:
        print(f"simfigures: {options.bench}.{options.figure}: {error}", file=sys.stderr)
        return 1

    for corner, value in values.items():
        print(f"{options.bench}.{options.figure} {corner} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
