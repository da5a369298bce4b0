#!/usr/bin/env python3
"""Output of ook runs during the lead-in, against its value at the operating point."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import ook, post  # noqa: E402

TIMES_NS = (0.004, 0.04, 1, 2, 5, 10, 15, 20)


def lead_in(folder):
    window = post.deck_windows(folder / post.DECK_FILE)[ook.WAVEFORM]
    wave = post.read_waveform(folder / ook.WAVEFORM, window)
    times, values = wave["time"], wave["vout"]
    result = []
    for time in TIMES_NS:
        index = min(range(len(times)), key=lambda position: abs(times[position] - time * 1e-9))
        result.append((times[index], values[index] - values[0]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="ook run folders")
    args = parser.parse_args()
    print(f"{'run':48s} " + " ".join(f"{time:>8g}" for time in TIMES_NS) + "  (ns: uV)")
    for run in args.runs:
        print(f"{str(run)[-48:]:48s} " + " ".join(f"{value * 1e6:8.3f}" for _, value in lead_in(run)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
