"""Peak of the squarer's output for one OOK bit, from the waveform of the ook testbench."""

import argparse
import bisect
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cupel import post

WAVEFORM = "ook.txt"
STIMULUS = ("ook_source", "ook_filter")
TIMING_PARAMS = ("fc", "ton", "tbit")

# The start of the run moves the output by some uV for about 20 ns, so the
# baseline of each pulse is the mean over the 5 ns just before it, and it must
# not drift by more than 0.5 % of the peak between the halves of that window.
BASELINE = 5e-9
BASELINE_FLATNESS = 0.005
POINTS_PER_PERIOD = 20

# Short against long form, and the second bit against the first
FORM_TOLERANCE = 0.005
BIT_TOLERANCE = 0.001


class OokError(post.PostError):
    pass


@dataclass
class Pulse:
    start: float
    baseline: float
    peak: float  # above the baseline, V
    time: float  # of the peak
    dip: float  # largest excursion below the baseline, V


# Deck

def timing(deck, window):
    """Carrier frequency, first pulse start and bit period from the stimulus's .params."""
    params = post.deck_params(deck)
    values = {}
    for name in TIMING_PARAMS:
        if params.get(name) is None:
            raise OokError(f"the deck sets no numeric .param {name}, so the pulse timing is unknown")
        values[name] = params[name]
    carrier, start, bit = (values[name] for name in TIMING_PARAMS)
    if carrier <= 0 or bit <= 0:
        raise OokError(f"the deck sets fc = {carrier:g} and tbit = {bit:g}, which must be positive")

    largest = 1 / (POINTS_PER_PERIOD * carrier)
    if window.step > largest * (1 + 1e-9):
        raise OokError(f"the run's largest step is {window.step * 1e12:.4g} ps, more than the "
                       f"{largest * 1e12:.4g} ps of {POINTS_PER_PERIOD} points per carrier period")
    if start - BASELINE < window.start:
        raise OokError(f"the first pulse starts at {start * 1e9:.6g} ns, which leaves less than the "
                       f"{BASELINE * 1e9:g} ns baseline after the record starts at {window.start * 1e9:.6g} ns")
    if start >= window.stop:
        raise OokError(f"the first pulse starts at {start * 1e9:.6g} ns, after the record ends")
    return carrier, start, bit


# Waveform

def pulse_response(name, times, values, start, stop, period):
    """Baseline before the pulse at start, and the peak and dip after it up to stop."""
    first_half = post._integral(times, values, start - BASELINE, start - BASELINE / 2) / (BASELINE / 2)
    second_half = post._integral(times, values, start - BASELINE / 2, start) / (BASELINE / 2)
    baseline = (first_half + second_half) / 2

    low = bisect.bisect_left(times, start)
    high = bisect.bisect_right(times, stop)
    if high - low < 2:
        raise OokError(f"{name}: no samples after the pulse at {start * 1e9:.6g} ns")
    top = max(range(low, high), key=lambda index: values[index])
    bottom = min(range(low, high), key=lambda index: values[index])
    pulse = Pulse(start, baseline, values[top] - baseline, times[top], baseline - values[bottom])

    where = f"{name}, pulse at {start * 1e9:.6g} ns"
    if pulse.dip > pulse.peak:
        raise OokError(f"{where}: the output goes {pulse.dip * 1e3:.4g} mV below its baseline and only "
                       f"{pulse.peak * 1e3:.4g} mV above it, a negative-going response (is the sense swapped?)")
    if pulse.peak < post.RATIO_FLOOR_V:
        raise OokError(f"{where}: the output rises by {pulse.peak * 1e3:.4g} mV, below the "
                       f"{post.RATIO_FLOOR_V * 1e3:g} mV of a response")

    # A rising output with its ripple at twice the carrier peaks within the
    # last ripple period, so a peak that close to the end is not reached.
    if pulse.time > stop - period:
        raise OokError(f"{where}: the output peaks at {pulse.time * 1e9:.6g} ns, within one carrier period "
                       f"of the end of its record at {stop * 1e9:.6g} ns, so the peak is not reached")

    bound = max(BASELINE_FLATNESS * pulse.peak, post.FLATNESS_FLOOR_V)
    if abs(second_half - first_half) > bound:
        raise OokError(f"{where}: baseline not flat, the halves of the {BASELINE * 1e9:g} ns before the pulse "
                       f"differ by {abs(second_half - first_half) * 1e6:.4g} uV against {bound * 1e6:.4g} uV "
                       f"allowed ({BASELINE_FLATNESS:.1%} of the peak)")
    return pulse


def pulses(folder, deck=None):
    """Response to every pulse that starts within the record."""
    folder = Path(folder)
    deck = deck or folder / post.DECK_FILE
    windows = post.deck_windows(deck)
    if WAVEFORM not in windows:
        raise OokError(f"the deck writes no {WAVEFORM}, so its window is unknown")
    window = windows[WAVEFORM]
    carrier, start, bit = timing(deck, window)

    wave = post.read_waveform(folder / WAVEFORM, window)
    times, values = wave["time"], wave["vout"]
    starts = []
    while start + len(starts) * bit < window.stop:
        starts.append(start + len(starts) * bit)
    result = []
    for index, begin in enumerate(starts):
        stop = min(begin + bit - BASELINE, times[-1]) if index + 1 < len(starts) else times[-1]
        result.append(pulse_response(WAVEFORM, times, values, begin, stop, 1 / carrier))
    return result


def figures(folder, deck=None):
    """peak_mv of the first pulse, and peak2_mv where the record holds a second one."""
    found = pulses(folder, deck)
    result = {"peak_mv": found[0].peak * 1e3}
    if len(found) > 1:
        result["peak2_mv"] = found[1].peak * 1e3
    return result


def compare(short, long):
    """Change of peak_mv from the short to the long form, and of the second bit's peak against the first's."""
    short_figures, long_figures = figures(short), figures(long)
    if "peak2_mv" not in long_figures:
        raise OokError(f"the long form in {long} holds one pulse, so the second bit is unknown")
    form = long_figures["peak_mv"] / short_figures["peak_mv"] - 1
    bit = long_figures["peak2_mv"] / long_figures["peak_mv"] - 1
    lines = [f"short form: peak_mv = {short_figures['peak_mv']:.6g}",
             f"long form: peak_mv = {long_figures['peak_mv']:.6g} ({100 * form:+.3f} %), "
             f"peak2_mv = {long_figures['peak2_mv']:.6g} ({100 * bit:+.3f} % against the first bit)"]
    if abs(form) >= FORM_TOLERANCE:
        raise OokError(f"{lines[1]}: the long form moves peak_mv by {100 * form:+.3f} %, "
                       f"not under {FORM_TOLERANCE:.1%}")
    if abs(bit) >= BIT_TOLERANCE:
        raise OokError(f"{lines[1]}: the second bit's peak differs from the first's by {100 * bit:+.3f} %, "
                       f"not under {BIT_TOLERANCE:.1%}")
    return lines


# Stimulus

def stimulus(deck_text):
    """The stimulus's subcircuits, as the bench's deck holds them."""
    blocks = []
    for name in STIMULUS:
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", deck_text, re.M | re.S | re.I)
        if not match:
            raise OokError(f"the deck holds no .subckt {name}")
        blocks.append(match.group(0))
    return "".join(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.ook",
        description="Check the rfmode rule, then print the peak of the squarer output for one OOK bit.",
    )
    post.add_run_options(parser)
    parser.add_argument("--compare", nargs=2, metavar=("SHORT", "LONG"), type=Path,
                        help="run folders of the short and the long form at one corner, compared instead")
    options = parser.parse_args(argv)

    if options.compare:
        try:
            lines = compare(*options.compare)
        except post.PostError as error:
            print(f"ook: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    result = post.checked_run(options, "ook", figures)
    if result is None:
        return 1
    post.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
