"""1 dB deviation of the squarer's DC shift from its small-signal tangent, from the runs of a swept-power deck."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cupel import post

SOURCE_OHM = 100.0
PARAM = "vp"
ALTERPARAM = re.compile(rf"alterparam\s+{PARAM}\s*=\s*(\S+)\s*$", re.I)
TANGENT_SLOPE = 2.0
DEVIATION_DB = 1.0

# Tangent offset: the mean of 20 log10(shift) - 2 P over the lowest FIT_LEVELS
# levels, which must all lie at or below FIT_CEILING_DBM and each stay within
# FIT_TOLERANCE_DB of the tangent they give.
FIT_LEVELS = 3
FIT_CEILING_DBM = -35.0
FIT_TOLERANCE_DB = 0.05

# Linear interpolation across a wider gap between levels would pass off a
# guess as the figure, so the levels either side of the departure must be
# this close.
BRACKET_DB = 2.0


class CompressionError(post.PostError):
    pass


@dataclass
class Level:
    file: str
    vp: float  # peak differential open-circuit amplitude of the source, V

    @property
    def dbm(self):
        return available_dbm(self.vp)


@dataclass
class Point:
    dbm: float
    shift: float  # V


@dataclass
class Result:
    points: list
    offset: float  # 20 log10(shift / 1 V) = TANGENT_SLOPE * P + offset on the tangent
    p1db: float
    direction: int  # -1 compression, +1 expansion

    def deviation(self, point):
        return deviation_db(point, self.offset)


def available_dbm(vp):
    """Available power of the 100 ohm differential source, vp^2 / (8 x 100 ohm), in dBm."""
    return 10 * math.log10(vp * vp / (8 * SOURCE_OHM) / 1e-3)


def deviation_db(point, offset):
    return 20 * math.log10(point.shift) - (TANGENT_SLOPE * point.dbm + offset)


# Deck

def deck_amplitudes(deck):
    """{file: vp} for each wrdata of the deck's control block, from the .param and the alterparam before it."""
    deck = Path(deck)
    lines = post._deck_lines(deck, "the level of each run")
    vp = post.deck_params(deck).get(PARAM)

    variables, amplitudes, inside = {}, {}, False
    for line in lines:
        words = line.split()
        command = words[0].lower() if words else "*"
        if command in (".control", ".endc"):
            inside = command == ".control"
        if not inside or command.startswith("*"):
            continue
        if command == "let" and "=" in line:
            name, expression = line.split(None, 1)[1].split("=", 1)
            variables[name.strip().lower()] = number(expression, variables)
        elif ALTERPARAM.match(line.strip()):
            text = ALTERPARAM.match(line.strip()).group(1)
            vp = variables.get(text[2:].lower()) if text.startswith("$&") else number(text, variables)
        elif command == "wrdata" and len(words) > 1:
            amplitudes[words[1]] = vp
    return amplitudes


def number(expression, variables):
    try:
        return post.evaluate(expression, variables)
    except (ValueError, ZeroDivisionError):
        return None


def deck_levels(deck):
    """The zero-input waveform and the levels, in the deck's order."""
    deck = Path(deck)
    zero, levels = [], []
    for name, vp in deck_amplitudes(deck).items():
        if vp is None:
            raise CompressionError(f"{deck.name}: the deck sets no numeric {PARAM} for {name}")
        if vp < 0:
            raise CompressionError(f"{deck.name}: {name} has {PARAM} = {vp:g} V, below zero")
        if vp == 0:
            zero.append(name)
        else:
            levels.append(Level(name, vp))

    if len(zero) != 1:
        raise CompressionError(f"{deck.name}: {len(zero)} zero-input runs ({', '.join(zero) or 'none'}), "
                               "expected exactly one")
    if not levels:
        raise CompressionError(f"{deck.name}: no run with {PARAM} above zero")
    return zero[0], levels


def measure(folder, deck=None):
    """Available power and DC shift of each level against the zero-input run, checked by the window rules."""
    folder = Path(folder)
    deck = Path(deck) if deck else folder / post.DECK_FILE
    zero, levels = deck_levels(deck)
    bench = post.Bench(zero=zero, shifts=tuple(post.Shift(level.file, level.file) for level in levels))
    shifts = post.shifts(folder, post.deck_windows(deck), bench)
    return [Point(level.dbm, shifts[level.file]) for level in levels]


# Figure

def tangent_offset(points):
    """Offset of the tangent fitted on the lowest levels."""
    fit = [point for point in points if point.dbm <= FIT_CEILING_DBM][:FIT_LEVELS]
    if len(fit) < FIT_LEVELS:
        raise CompressionError(f"{len(fit)} level(s) at or below {FIT_CEILING_DBM:g} dBm, and the tangent needs "
                               f"{FIT_LEVELS}")
    offset = sum(20 * math.log10(point.shift) - TANGENT_SLOPE * point.dbm for point in fit) / len(fit)
    for point in fit:
        deviation = deviation_db(point, offset)
        if abs(deviation) > FIT_TOLERANCE_DB:
            raise CompressionError(f"the level at {point.dbm:.4g} dBm lies {deviation:+.4f} dB off the tangent "
                                   f"fitted on it, beyond the {FIT_TOLERANCE_DB:g} dB allowed, so the lowest "
                                   "levels are not small-signal")
    return offset


def deviation_point(points):
    """First available power at which 20 log10(shift) leaves its tangent by DEVIATION_DB, either way."""
    for earlier, later in zip(points, points[1:]):
        if not later.dbm > earlier.dbm:
            raise CompressionError(f"the levels are not strictly rising: {later.dbm:.6g} dBm follows "
                                   f"{earlier.dbm:.6g} dBm")
    for point in points:
        if not point.shift > 0:
            raise CompressionError(f"the shift at {point.dbm:.4g} dBm is {point.shift * 1e3:.4g} mV, "
                                   "and a shift must be positive")

    offset = tangent_offset(points)
    deviations = [deviation_db(point, offset) for point in points]
    for index, deviation in enumerate(deviations):
        if abs(deviation) < DEVIATION_DB:
            continue
        target = math.copysign(DEVIATION_DB, deviation)
        low, high = points[index - 1], points[index]
        if high.dbm - low.dbm > BRACKET_DB:
            raise CompressionError(f"the departure lies between {low.dbm:.4g} and {high.dbm:.4g} dBm, levels more "
                                   f"than {BRACKET_DB:g} dB apart")
        share = (target - deviations[index - 1]) / (deviation - deviations[index - 1])
        p1db = low.dbm + share * (high.dbm - low.dbm)
        return Result(points, offset, p1db, int(target))

    last = points[-1]
    raise CompressionError(f"no level departs from the tangent by {DEVIATION_DB:g} dB; the sweep ends at "
                           f"{last.dbm:.4g} dBm, {deviations[-1]:+.3f} dB off it")


def sweep(folder, deck=None):
    return deviation_point(measure(folder, deck))


def table(result):
    lines = [f"{'P (dBm)':>9s} {'shift (mV)':>11s} {'deviation (dB)':>15s}"]
    lines += [f"{point.dbm:9.3f} {point.shift * 1e3:11.5g} {result.deviation(point):+15.4f}" for point in result.points]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.compression",
        description="Check the rfmode rule, then print the 1 dB deviation point of one run of the compression deck.",
    )
    post.add_run_options(parser)
    options = parser.parse_args(argv)

    result = post.checked_run(options, "post", sweep, "compression")
    if result is None:
        return 1
    for line in table(result):
        print(f"post: {line}", file=sys.stderr)
    print(f"p1db_dbm = {result.p1db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
