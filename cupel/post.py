"""Figures of the squarer's RF testbenches, from the settled windows that their runs write."""

import argparse
import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cupel import rfcheck

FLATNESS = 0.02
# A dead detector shifts by nothing, and 2 % of nothing is below the solver's
# noise, so the flatness bound never drops under 1 uV. Such a run passes the
# flatness check and then fails on the ratio floor, because a ratio needs
# both of its shifts at 0.01 mV or more.
FLATNESS_FLOOR_V = 1e-6
RATIO_FLOOR_V = 1e-5
MIN_SAMPLES = 100
# The mean bridges lines lost from the middle of a waveform with a straight
# line, so no interval may exceed the tran's largest step. The waveforms of a
# sign-off run reach at most 1.0000032 steps, so 1e-3 is left for rounding.
GAP_ROUNDING = 1e-3
COLUMNS = ("time", "vout", "i(vdd)", "i(vref)")
DECK_FILE = "run.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[fpnumkgt])?", re.I)


class PostError(RuntimeError):
    pass


@dataclass
class Shift:
    figure: str
    file: str


@dataclass
class Ratio:
    figure: str
    numerator: str
    denominator: str


@dataclass
class Window:
    start: float
    stop: float
    step: float  # the largest step of the run


@dataclass
class Bench:
    zero: str = ""
    shifts: tuple = ()
    ratios: tuple = ()
    supply: tuple = ()
    burst: str = ""


BENCHES = {
    "cw": Bench(
        zero="cw_zero.txt",
        shifts=(Shift("shift_3g1_mv", "cw_3g1.txt"), Shift("shift_4g2_mv", "cw_4g2.txt"),
                Shift("shift_5g3_mv", "cw_5g3.txt")),
        ratios=(Ratio("ratio_5g3_3g1", "shift_5g3_mv", "shift_3g1_mv"),),
    ),
    "law": Bench(
        zero="law_zero.txt",
        shifts=(Shift("shift_15_mv", "law_15.txt"), Shift("shift_30_mv", "law_30.txt")),
        ratios=(Ratio("ratio", "shift_30_mv", "shift_15_mv"),),
    ),
    "supply": Bench(supply=("supply_zero.txt", "supply_4g2.txt")),
    "burst": Bench(burst="burst.txt"),
}

# Burst: the deck's .param names for the carrier and the switching times, and
# the settled windows, which end at the stop of the burst and at the end of the run
BURST_PARAMS = ("freq", "ton", "toff")
SETTLED_WINDOW = 10e-9
RISE_LEVELS = (0.1, 0.9)


# Deck

def _value(text):
    """A number with an optional SPICE scale suffix, or None."""
    if not NUMBER.fullmatch(text):
        return None
    suffix = re.search(r"(meg|[fpnumkgt])$", text, re.I)
    number = text[: suffix.start()] if suffix else text
    return float(number) * (SCALE[suffix.group(1).lower()] if suffix else 1.0)


def evaluate(expression, variables):
    """Value of a numeric let expression (numbers, earlier variables, + - * / and parentheses)."""
    tokens = re.findall(NUMBER.pattern + r"|[A-Za-z_]\w*|[-+*/()]|\S", expression, re.I)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def atom():
        token = take()
        if token == "(":
            value = total()
            if take() != ")":
                raise ValueError("unbalanced parenthesis")
            return value
        if token in ("-", "+"):
            return -atom() if token == "-" else atom()
        if token.lower() in variables and variables[token.lower()] is not None:
            return variables[token.lower()]
        value = _value(token)
        if value is None:
            raise ValueError(f"'{token}'")
        return value

    def product():
        value = atom()
        while peek() in ("*", "/"):
            value = value * atom() if take() == "*" else value / atom()
        return value

    def total():
        value = product()
        while peek() in ("+", "-"):
            value = value + product() if take() == "+" else value - product()
        return value

    value = total()
    if position != len(tokens) or not math.isfinite(value):
        raise ValueError("trailing text")
    return value


def _deck_lines(path, needed_for):
    if not path.is_file():
        raise PostError(f"deck {path} not found, so {needed_for} is unknown")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"deck {path} cannot be read ({error})") from None


def deck_windows(path):
    """The window, as {file: Window}, that each wrdata of the deck's control block writes."""
    path = Path(path)
    lines = _deck_lines(path, "the window of each waveform")

    variables, windows, current, inside = {}, {}, None, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif not inside:
            continue
        elif command == "let" and "=" in line:
            name, expression = line.split(None, 1)[1].split("=", 1)
            try:
                variables[name.strip().lower()] = evaluate(expression, variables)
            except (ValueError, ZeroDivisionError):
                variables[name.strip().lower()] = None
        elif command == "tran":
            current = _tran(words[1:], variables, f"{path.name} line {number}")
        elif command == "wrdata":
            if len(words) < 2:
                raise PostError(f"{path.name} line {number}: wrdata without a file")
            if current is None:
                raise PostError(f"{path.name} line {number}: wrdata {words[1]} before any tran")
            if words[1] in windows:
                raise PostError(f"{path.name} line {number}: {words[1]} is written twice")
            windows[words[1]] = current
    return windows


def deck_params(path):
    """Numeric .param values of the deck outside its control block, as {name: value}."""
    path = Path(path)
    lines = _deck_lines(path, "the burst's timing")

    params, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif command == ".param" and not inside:
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line.split(None, 1)[1] if len(words) > 1 else ""):
                params[name.lower()] = _value(text)
    return params


def _tran(words, variables, where):
    values = []
    for word in words:
        if word.lower() == "uic":
            continue
        if word.startswith("$&"):
            value = variables.get(word[2:].lower())
            if value is None:
                raise PostError(f"{where}: tran uses {word}, which no numeric let before it sets")
        else:
            value = _value(word)
            if value is None:
                raise PostError(f"{where}: unparsed tran value '{word}'")
        values.append(value)
    if not 2 <= len(values) <= 4:
        raise PostError(f"{where}: tran has {len(values)} values, expected step, stop, start and largest step")
    step, stop = values[0], values[1]
    start = values[2] if len(values) > 2 else 0.0
    if not (step > 0 and 0 <= start < stop):
        raise PostError(f"{where}: tran window from {start} s to {stop} s with a step of {step} s")

    # ngspice's own largest step when the deck gives none
    largest = values[3] if len(values) > 3 else min(step, (stop - start) / 50)
    if largest <= 0:
        raise PostError(f"{where}: tran has a largest step of {largest} s")
    return Window(start, stop, largest)


# Waveforms

def read_lines(path):
    """Lines of a file that a run wrote into its folder."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name} not found in {path.parent}")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path.name} cannot be read ({error})") from None


def read_waveform(path, window):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as {name: [values]}."""
    path = Path(path)
    lines = read_lines(path)
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise PostError(f"{path.name}: header is not '{' '.join(COLUMNS)}'")

    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise PostError(f"{path.name} line {number}: {len(words)} values, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path.name} line {number}: unparsed value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path.name} line {number}: value is not finite")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)

    times = columns["time"]
    if len(times) < MIN_SAMPLES:
        raise PostError(f"{path.name}: {len(times)} samples in the window, at least {MIN_SAMPLES} needed")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError(f"{path.name}: time does not increase")
    check_span(path.name, times, window)
    check_gaps(path.name, times, window)
    return columns


def check_span(name, times, window):
    """Fail unless the samples span the deck's window, within one time step at each end."""
    slack = window.step * (1 + 1e-9)
    for end, time, asked in (("starts", times[0], window.start), ("ends", times[-1], window.stop)):
        if abs(time - asked) > slack:
            raise PostError(f"{name}: {end} at {time * 1e9:.6g} ns, but its deck asks for a window from "
                            f"{window.start * 1e9:.6g} ns to {window.stop * 1e9:.6g} ns "
                            f"(within one step, {window.step * 1e12:.4g} ps)")


def check_gaps(name, times, window):
    """Fail when any interval between neighbouring samples is longer than the run's largest step."""
    slack = window.step * (1 + GAP_ROUNDING)
    gaps = [(later - earlier, earlier) for earlier, later in zip(times, times[1:]) if later - earlier > slack]
    if gaps:
        length, start = max(gaps)
        raise PostError(f"{name}: {len(gaps)} interval(s) between samples longer than the deck's largest step "
                        f"({window.step * 1e12:.4g} ps), the longest {length / window.step:.4g} steps "
                        f"from {start * 1e9:.6g} ns")


def _integral(times, values, start, stop):
    """Trapezoidal integral of the piecewise-linear waveform from start to stop."""
    total = 0.0
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (values[index + 1] - values[index]) / (t1 - t0)
        v_low = values[index] + slope * (low - t0)
        v_high = values[index] + slope * (high - t0)
        total += 0.5 * (v_low + v_high) * (high - low)
    return total


def window_means(times, values):
    """Mean over the whole window, and over its first and second halves."""
    start, stop = times[0], times[-1]
    middle = 0.5 * (start + stop)
    first = _integral(times, values, start, middle) / (middle - start)
    second = _integral(times, values, middle, stop) / (stop - middle)
    return 0.5 * (first + second), first, second


def check_flat(name, first, second, reference, what):
    """Fail when the window's halves differ by more than FLATNESS of reference."""
    bound = max(FLATNESS * abs(reference), FLATNESS_FLOOR_V)
    if abs(second - first) > bound:
        raise PostError(f"{name}: not settled, the halves of the window differ by {abs(second - first) * 1e3:.4g} mV "
                        f"against {bound * 1e3:.4g} mV allowed ({FLATNESS:.0%} of {what})")


# Figures

def load(folder, windows, name):
    if name not in windows:
        raise PostError(f"the deck writes no {name}, so its window is unknown")
    return read_waveform(folder / name, windows[name])


def shifts(folder, windows, bench):
    """DC shift of each run of the bench against its zero-input run, in V."""
    zero = load(folder, windows, bench.zero)
    zero_mean, zero_first, zero_second = window_means(zero["time"], zero["vout"])

    values = {}
    for item in bench.shifts:
        wave = load(folder, windows, item.file)
        mean, first, second = window_means(wave["time"], wave["vout"])
        values[item.figure] = mean - zero_mean
        check_flat(item.file, first, second, values[item.figure], f"the shift {values[item.figure] * 1e3:.4g} mV")

    smallest = min(abs(value) for value in values.values())
    check_flat(bench.zero, zero_first, zero_second, smallest, f"the smallest shift {smallest * 1e3:.4g} mV")
    return values


def ratios(bench, values):
    result = {}
    for item in bench.ratios:
        for name in (item.numerator, item.denominator):
            if values[name] < RATIO_FLOOR_V:
                raise PostError(f"{name} is {values[name] * 1e3:.4g} mV, below the {RATIO_FLOOR_V * 1e3:g} mV "
                                f"that {item.figure} needs")
        result[item.figure] = values[item.numerator] / values[item.denominator]
    return result


def supply_current(folder, windows, bench):
    """-(mean I(VDD) + mean I(VREF)) of each run in A, and the larger of them."""
    currents = []
    for name in bench.supply:
        wave = load(folder, windows, name)
        drawn = [-(vdd + vref) for vdd, vref in zip(wave["i(vdd)"], wave["i(vref)"])]
        mean, first, second = window_means(wave["time"], drawn)
        if mean <= 0:
            raise PostError(f"{name}: the supply and bias rails deliver {mean * 1e6:.4g} uA, a current into "
                            "the rails (is the sign flipped?)")
        check_flat(name, first, second, mean, f"the current {mean * 1e6:.4g} uA")
        currents.append(mean)
    return max(currents)


# Burst

def burst_timing(deck, window):
    """Carrier frequency, burst start and burst stop from the deck, checked against the run's window."""
    params = deck_params(deck)
    values = {}
    for name in BURST_PARAMS:
        if params.get(name) is None:
            raise PostError(f"the deck sets no numeric .param {name}, so the burst's timing is unknown")
        values[name] = params[name]
    freq, on, off = (values[name] for name in BURST_PARAMS)
    period = 1 / freq if freq > 0 else math.inf

    if not window.start + 2 * period <= on:
        raise PostError(f"the burst starts at {on * 1e9:.6g} ns, less than two carrier periods into the run "
                        f"from {window.start * 1e9:.6g} ns, so the value before it is unknown")
    for name, begin, end in (("on", on, off), ("off", off, window.stop)):
        if end - begin <= SETTLED_WINDOW + period:
            raise PostError(f"the burst is {name} for {(end - begin) * 1e9:.6g} ns, which leaves no room before "
                            f"its {SETTLED_WINDOW * 1e9:g} ns settled window")
    return period, on, off


def cumulative(times, values):
    """Running trapezoidal integral of the waveform at each sample."""
    total = [0.0]
    for index in range(len(times) - 1):
        total.append(total[-1] + 0.5 * (values[index] + values[index + 1]) * (times[index + 1] - times[index]))
    return total


def integral_to(times, values, totals, time):
    """Integral of the piecewise-linear waveform from its first sample to time."""
    index = min(max(bisect.bisect_right(times, time) - 1, 0), len(times) - 2)
    length = time - times[index]
    slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
    return totals[index] + values[index] * length + 0.5 * slope * length * length


def period_average(times, values, period, start, stop):
    """The waveform averaged over one period centred on each sample from start on, as (times, values).
    No period reaches past stop."""
    totals = cumulative(times, values)
    half = period / 2
    centres = [time for time in times if start <= time and times[0] + half <= time and time + half <= stop]
    averages = [(integral_to(times, values, totals, time + half) - integral_to(times, values, totals, time - half))
                / period for time in centres]
    return centres, averages


def crossing(centres, averages, level, direction):
    """First time the averaged waveform reaches level, rising (direction +1) or falling (-1), or None."""
    for index, value in enumerate(averages):
        if (value - level) * direction >= 0:
            if index == 0:
                return centres[0]
            earlier = averages[index - 1]
            share = (level - earlier) / (value - earlier)
            return centres[index - 1] + share * (centres[index] - centres[index - 1])
    return None


def transition(name, centres, averages, start_value, end_value, what):
    """10-90 % time of the averaged waveform from start_value to end_value, in s."""
    direction = 1 if end_value > start_value else -1
    times = []
    for level in RISE_LEVELS:
        target = start_value + level * (end_value - start_value)
        time = crossing(centres, averages, target, direction)
        if time is None:
            raise PostError(f"{name}: the output never reaches {level:.0%} of its {what} "
                            f"({target * 1e3:.4g} mV) before the settled window")
        if time == centres[0]:
            raise PostError(f"{name}: the output is past {level:.0%} of its {what} when the burst switches")
        times.append(time)
    return times[1] - times[0]


def burst_times(folder, windows, deck, bench):
    """10-90 % rise and 90-10 % fall of the output, each averaged over one carrier period, in s."""
    name = bench.burst
    if name not in windows:
        raise PostError(f"the deck writes no {name}, so its window is unknown")
    window = windows[name]
    period, on, off = burst_timing(deck, window)
    wave = read_waveform(folder / name, window)
    times, values = wave["time"], wave["vout"]

    # before, during and after the burst
    levels = []
    for begin, end in ((max(window.start, on - SETTLED_WINDOW), on), (off - SETTLED_WINDOW, off),
                       (window.stop - SETTLED_WINDOW, window.stop)):
        first = _integral(times, values, begin, (begin + end) / 2) / ((end - begin) / 2)
        second = _integral(times, values, (begin + end) / 2, end) / ((end - begin) / 2)
        levels.append((first, second, begin, end))
    before, settled, after = (0.5 * (first + second) for first, second, _, _ in levels)

    step = settled - before
    if step < RATIO_FLOOR_V:
        raise PostError(f"{name}: the burst moves the output by {step * 1e3:.4g} mV, below the "
                        f"{RATIO_FLOOR_V * 1e3:g} mV that a rise needs")
    for (first, second, begin, end), what in zip(levels, ("before the burst", "with the burst on",
                                                          "after the burst")):
        check_flat(f"{name} from {begin * 1e9:.6g} to {end * 1e9:.6g} ns ({what})", first, second, step,
                   f"the step {step * 1e3:.4g} mV")

    centres, averages = period_average(times, values, period, on, off - SETTLED_WINDOW)
    rise = transition(name, centres, averages, before, settled, "rise")
    centres, averages = period_average(times, values, period, off, window.stop - SETTLED_WINDOW)
    fall = transition(name, centres, averages, settled, after, "fall")
    return rise, fall


def figures(bench_name, folder, deck=None):
    if bench_name not in BENCHES:
        raise PostError(f"unknown bench '{bench_name}', expected one of {', '.join(BENCHES)}")
    bench = BENCHES[bench_name]
    folder = Path(folder)
    deck = deck or folder / DECK_FILE
    windows = deck_windows(deck)
    result = {}
    if bench.shifts:
        values = shifts(folder, windows, bench)
        result.update({name: value * 1e3 for name, value in values.items()})
        result.update(ratios(bench, values))
    if bench.supply:
        result["idd_ua"] = supply_current(folder, windows, bench) * 1e6
    if bench.burst:
        rise, fall = burst_times(folder, windows, deck, bench)
        result.update(rise_ns=rise * 1e9, fall_ns=fall * 1e9)
    return result


def add_run_options(parser):
    parser.add_argument("--dir", help="run folder with the waveforms (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help=f"netlist of the run (default {rfcheck.CELLS_FILE} in the run folder)")
    parser.add_argument("--deck", help=f"deck of the run (default {DECK_FILE} in the run folder)")
    parser.add_argument("--sizes", type=Path, default=rfcheck.SIZES_FILE, help="sizes file with the [quad] table")


def checked_run(options, prefix, measure, bench=None):
    """The rfmode rule on the run's netlist, then measure(folder, deck); None after a printed failure."""
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{prefix}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    netlist = Path(options.netlist) if options.netlist else Path(folder) / rfcheck.CELLS_FILE

    try:
        devices = rfcheck.check_file(netlist, quad=rfcheck.read_quad(options.sizes))
        result = measure(folder, options.deck)
    except rfcheck.RfcheckError as error:
        print(f"{prefix}: rfmode rule failed: {error}", file=sys.stderr)
        return None
    except PostError as error:
        print(f"{prefix}: {bench + ': ' if bench else ''}{error}", file=sys.stderr)
        return None

    print(f"{prefix}: rfmode=1 on {' '.join(devices)}", file=sys.stderr)
    return result


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.post",
        description="Check the rfmode rule, then print the figures of one run of a squarer testbench.",
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    add_run_options(parser)
    options = parser.parse_args(argv)

    result = checked_run(options, "post", lambda folder, deck: figures(options.bench, folder, deck), options.bench)
    if result is None:
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
