#!/usr/bin/env python3
"""PSD of ngspice trnoise sources into 1 ohm, from a Welch estimate, against the scaling the noise bench uses."""

import argparse
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import noise  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

BUILD = ROOT / "build" / "study" / "trnoise_scale"

# white bands of the bench's record and above it, 1/f band
WHITE_BANDS = ((3.125e6, 100e6), (100e6, 250e6), (250e6, 500e6))
FLICKER_BAND = (100e3, 10e6)


def deck(args):
    lines = ["trnoise_scale: white and 1/f trnoise currents, each into 1 ohm", "",
             f"IW 0 w dc 0 trnoise({args.na:g} {args.nt:g} 0 0)", "RW w 0 1",
             f"IF 0 fl dc 0 trnoise(0 {args.nt:g} 1 {args.namp:g})", "RF fl 0 1",
             f".param nalter={args.na:g}", f"IA 0 al dc 0 trnoise({{nalter}} {args.nt:g} 0 0)", "RA al 0 1", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {args.nt:g} {args.white_us:g}u 0 {args.nt:g}",
             "wrdata white.txt v(w) v(al)",
             f"alterparam nalter={2 * args.na:g}",
             "reset",
             f"tran {args.nt:g} {args.flicker_us:g}u 0 {args.nt:g}",
             "linearize v(fl) v(al)",
             "wrdata flicker.txt v(fl) v(al)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(path, column=1):
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or len(data) < 1000:
        raise RuntimeError(f"{path}: no record")
    return data[:, 0], data[:, column]


def white_psd(freqs, na, nt):
    """One-sided PSD of trnoise's white part: samples of rms na every nt, linear between them."""
    return 2 * na ** 2 * nt * numpy.sinc(freqs * nt) ** 4


def flicker_psd(freqs, namp):
    """One-sided PSD of trnoise's 1/f part for nalpha = 1, below the sample rate."""
    return namp ** 2 / (math.pi * freqs)


def integral(function, low, high, points=20001):
    freqs = numpy.linspace(low, high, points)
    values = function(freqs)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(freqs)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--na", type=float, default=1e-6, help="white rms in A")
    parser.add_argument("--namp", type=float, default=1e-6, help="1/f amplitude in A")
    parser.add_argument("--nt", type=float, default=2e-9, help="sample time in s")
    parser.add_argument("--white-us", type=float, default=40.0, help="white record in us")
    parser.add_argument("--flicker-us", type=float, default=400.0, help="1/f record in us")
    parser.add_argument("--dense", type=int, default=8, help="samples per nt for the white PSD")
    args = parser.parse_args()

    code, _ = run_deck(BUILD, deck(args))
    if code != 0:
        raise RuntimeError(f"{BUILD / 'run.log'}: ngspice failed")

    # white: samples on the trnoise grid, then the PWL waveform at nt / dense
    times, values = read(BUILD / "white.txt")
    on_grid = noise.on_grid(times, values, args.nt)
    print(f"white: rms on the grid {on_grid.std():.4g} A against na = {args.na:.4g} A "
          f"({20 * math.log10(on_grid.std() / args.na):+.3f} dB)")
    step = args.nt / args.dense
    dense = noise.on_grid(times, values, step)
    segment = int(round(noise.BINS_BELOW_BAND / (WHITE_BANDS[0][0] * step)))
    estimate = noise.welch(dense, step, segment)
    print(f"white: {estimate.segments} segments of {segment * step * 1e6:.4g} us")
    for low, high in WHITE_BANDS:
        measured = noise.band_power(estimate.freqs, estimate.psd, low, high)
        shaped = integral(lambda f: white_psd(f, args.na, args.nt), low, high)
        flat = 2 * args.na ** 2 * args.nt * (high - low)
        print(f"white {low / 1e6:g} to {high / 1e6:g} MHz: Welch {10 * math.log10(measured / shaped):+.3f} dB "
              f"against 2 na^2 nt sinc^4(f nt), {10 * math.log10(measured / flat):+.3f} dB against 2 na^2 nt")

    # alterparam and reset reach the trnoise parameters
    first = noise.on_grid(*read(BUILD / "white.txt", 2), args.nt).std()
    second = noise.on_grid(*read(BUILD / "flicker.txt", 2), args.nt).std()
    print(f"alterparam na to twice its value: rms {first:.4g} A, then {second:.4g} A, ratio {second / first:.3f}")

    # 1/f: the record on its grid
    times, values = read(BUILD / "flicker.txt")
    samples = noise.on_grid(times, values, args.nt)
    low, high = FLICKER_BAND
    segment = int(round(noise.BINS_BELOW_BAND / (low * args.nt)))
    estimate = noise.welch(samples, args.nt, segment)
    measured = noise.band_power(estimate.freqs, estimate.psd, low, high)
    expected = args.namp ** 2 / math.pi * math.log(high / low)
    print(f"1/f {low / 1e6:g} to {high / 1e6:g} MHz, {estimate.segments} segments of "
          f"{segment * args.nt * 1e6:.4g} us: Welch {10 * math.log10(measured / expected):+.3f} dB "
          f"against namp^2 / (pi f)")
    for centre in (200e3, 1e6, 5e6):
        near = (estimate.freqs > centre / 1.2) & (estimate.freqs < centre * 1.2)
        ratio = numpy.mean(estimate.psd[near] / flicker_psd(estimate.freqs[near], args.namp))
        print(f"1/f near {centre / 1e6:g} MHz: {10 * math.log10(ratio):+.2f} dB against namp^2 / (pi f) "
              f"({near.sum()} bins)")


if __name__ == "__main__":
    main()
