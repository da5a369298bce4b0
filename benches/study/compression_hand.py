#!/usr/bin/env python3
"""1 dB deviation point from the tail-current limit of the quad, against the compression bench."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import compression, post  # noqa: E402

SIZES = ROOT / "cells" / "squarer" / "sizes.toml"
SAMPLES = 4000
TARGET = 10 ** (-compression.DEVIATION_DB / 20)


def weak(x):
    """Output difference current over I_T in weak inversion, x = v / (4 n UT) at the gates."""
    return numpy.tanh(x) ** 2


def strong(w):
    """Output difference current over I_T for square-law devices, w^2 = K v^2 / (2 I_T).

    K v^2 / 2 while all four conduct (w^2 <= 1/3), then one of M1 and M2 is off,
    and past w^2 = 2 the whole tail runs in the other."""
    w = numpy.abs(w)
    squared = w * w
    overdrive = (-w + numpy.sqrt(numpy.maximum(6 - 2 * squared, 0))) / 3
    one_off = ((overdrive + w) ** 2 - 2 * overdrive ** 2) / 2
    return numpy.where(squared <= 1 / 3, squared, numpy.where(squared <= 2, one_off, 1.0))


def moderate(coefficient):
    """Output difference current over I_T for EKV devices at an inversion coefficient, scaled so that it starts
    as x^2 like the two limits."""
    def pinch(current):
        return 2 * numpy.log(numpy.expm1(numpy.sqrt(current)))

    def ekv(gate):
        return numpy.log1p(numpy.exp(gate / 2)) ** 2

    def difference(offset):
        # common source of the four devices by bisection, each at the coefficient with no signal
        offset = numpy.asarray(offset, dtype=float)
        rest = pinch(coefficient)
        low, high = numpy.full_like(offset, -60.0), numpy.full_like(offset, 60.0)
        for _ in range(90):
            source = (low + high) / 2
            total = ekv(rest + offset - source) + ekv(rest - offset - source) + 2 * ekv(rest - source)
            low, high = numpy.where(total > 4 * coefficient, source, low), numpy.where(total > 4 * coefficient,
                                                                                         high, source)
        source = (low + high) / 2
        pair = ekv(rest + offset - source) + ekv(rest - offset - source)
        return (pair - 2 * ekv(rest - source)) / (4 * coefficient)

    small = 1e-3
    scale = math.sqrt(float(difference(small)) / small ** 2)
    return lambda x: difference(numpy.asarray(x) / scale)


def sine_average(model, peak):
    phase = 2 * math.pi * numpy.arange(SAMPLES) / SAMPLES
    return float(numpy.mean(model(peak * numpy.sin(phase))))


def one_db_peak(model):
    """Peak at which the sine average falls 1 dB under its small-signal value peak^2 / 2."""
    low, high = 1e-3, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if sine_average(model, middle) / (middle * middle / 2) > TARGET:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tail_current(folder, deck):
    """Mean current drawn from VDD in the zero-input window, which is the tail of the quad."""
    zero, _ = compression.deck_levels(deck)
    wave = post.read_waveform(folder / zero, post.deck_windows(deck)[zero])
    return -post.window_means(wave["time"], wave["i(vdd)"])[0]


def predict(folder, load_ohm, models):
    """Simulated p1db_dbm, tail current and the predicted 1 dB point of each model, from one run folder."""
    folder = Path(folder)
    deck = folder / post.DECK_FILE
    result = compression.deviation_point(compression.measure(folder, deck))
    current = tail_current(folder, deck)

    # the tangent's shift at the lowest level sets the peak there, x^2 / 2 = shift / (RL I_T)
    reference = result.points[0].dbm
    shift = 10 ** ((compression.TANGENT_SLOPE * reference + result.offset) / 20)
    peak_squared = 2 * shift / (load_ohm * current)
    predicted = {name: reference + 10 * math.log10(peak * peak / peak_squared) for name, peak in models.items()}
    return result.p1db, current, peak_squared, predicted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders of the compression bench")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file with RL in [load]")
    parser.add_argument("--coefficients", default="0.11,0.23", help="inversion coefficients of the EKV check")
    args = parser.parse_args()

    load_ohm = tomllib.loads(args.sizes.read_text())["load"]["ohm"]
    models = {"weak": one_db_peak(weak), "strong": one_db_peak(strong)}
    print(f"RL {load_ohm:g} ohm; 1 dB at x^2 = {models['weak'] ** 2:.4f} (weak inversion), "
          f"{models['strong'] ** 2:.4f} (square law)")
    for coefficient in (float(text) for text in args.coefficients.split(",")):
        peak = one_db_peak(moderate(coefficient))
        print(f"EKV at IC {coefficient:g}: 1 dB at x^2 = {peak ** 2:.4f}, "
              f"{10 * math.log10(peak ** 2 / models['weak'] ** 2):+.2f} dB from weak inversion")
    print(f"{'run':24s} {'I_T uA':>7s} {'x^2 at low':>11s} {'sim dBm':>8s} {'weak':>7s} {'d dB':>6s} "
          f"{'strong':>7s} {'d dB':>6s}")
    for run in args.runs:
        simulated, current, peak_squared, predicted = predict(run, load_ohm, models)
        print(f"{run.name:24s} {current * 1e6:7.2f} {peak_squared:11.4g} {simulated:8.3f} "
              f"{predicted['weak']:7.3f} {predicted['weak'] - simulated:+6.2f} "
              f"{predicted['strong']:7.3f} {predicted['strong'] - simulated:+6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
