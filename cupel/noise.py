"""Figure of the transient-noise testbench: Welch band power of the output record against .noise."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from cupel import post
from cupel.post import PostError

BAND_FILE = "noise_band.txt"
RECORD_FILE = "noise_tran.txt"
STEPS_FILE = "noise_steps.txt"
BAND_KEYS = ("fmin", "fmax", "nt", "pband", "grid")

# The lowest frequency of the band sits this many bins above DC, clear of the
# main lobe of the Hann window around DC (two bins)
BINS_BELOW_BAND = 4
MIN_SEGMENTS = 4
# .noise and .ac must share their frequency points, since the fit pairs them
GRID_TOLERANCE = 1e-6
# The record is resampled on the trnoise grid, which is also the tran's largest step
STEP_TOLERANCE = 1e-6


@dataclass
class Band:
    fmin: float
    fmax: float
    nt: float
    pband: float
    grid: float
    values: dict


@dataclass
class Welch:
    freqs: numpy.ndarray
    psd: numpy.ndarray
    segments: int
    segment: int


# Band file

def read_band(path):
    """The band, trnoise sample time and .noise band power that the deck's control block wrote."""
    path = Path(path)
    lines = post.read_lines(path)

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise PostError(f"{path.name} line {number}: expected 'name = value', found '{line.strip()}'")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise PostError(f"{path.name} line {number}: unparsed value '{text}'") from None
        if name in values:
            raise PostError(f"{path.name} line {number}: {name} is given twice")
        values[name] = value

    missing = [name for name in BAND_KEYS if name not in values]
    if missing:
        raise PostError(f"{path.name}: no {', '.join(missing)}")
    for name in BAND_KEYS:
        if not math.isfinite(values[name]):
            raise PostError(f"{path.name}: {name} is {values[name]}, not a finite number")
    band = Band(*(values[name] for name in BAND_KEYS), values)

    if band.nt <= 0:
        raise PostError(f"{path.name}: trnoise sample time nt = {band.nt:g} s")
    if not 0 < band.fmin < band.fmax:
        raise PostError(f"{path.name}: band from {band.fmin:g} Hz to {band.fmax:g} Hz")
    if band.pband <= 0:
        raise PostError(f"{path.name}: .noise band power {band.pband:g} V^2")
    if band.grid > GRID_TOLERANCE:
        raise PostError(f"{path.name}: the .noise and .ac frequencies differ by {band.grid:.3g} of the frequency, "
                        f"more than {GRID_TOLERANCE:g}")
    return band


# Welch estimate

def on_grid(times, values, step):
    """The piecewise-linear record sampled at the multiples of step that it spans."""
    times = numpy.asarray(times, dtype=float)
    first = math.ceil(times[0] / step - STEP_TOLERANCE)
    last = math.floor(times[-1] / step + STEP_TOLERANCE)
    grid = numpy.arange(first, last + 1) * step
    return numpy.interp(grid, times, numpy.asarray(values, dtype=float))


def welch(samples, step, segment):
    """One-sided PSD from Hann segments of the given length with 50 % overlap, each less its mean."""
    hop = segment // 2
    count = (len(samples) - segment) // hop + 1
    window = 0.5 - 0.5 * numpy.cos(2 * math.pi * numpy.arange(segment) / segment)
    total = numpy.zeros(segment // 2 + 1)
    for index in range(count):
        piece = samples[index * hop: index * hop + segment]
        total += numpy.abs(numpy.fft.rfft((piece - piece.mean()) * window)) ** 2
    psd = total * 2 * step / (count * numpy.sum(window ** 2))
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return Welch(numpy.fft.rfftfreq(segment, step), psd, count, segment)


def band_power(freqs, psd, fmin, fmax):
    """Trapezoidal integral of the PSD from fmin to fmax, with the edges interpolated."""
    inside = (freqs > fmin) & (freqs < fmax)
    edges = numpy.interp([fmin, fmax], freqs, psd)
    points = numpy.concatenate(([fmin], freqs[inside], [fmax]))
    values = numpy.concatenate(([edges[0]], psd[inside], [edges[1]]))
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))


def segment_length(band):
    return int(round(BINS_BELOW_BAND / (band.fmin * band.nt)))


def record_welch(times, values, band):
    """Welch estimate of the record on the trnoise grid, after the checks of band and record length."""
    nyquist = 1 / (2 * band.nt)
    if band.fmax > nyquist * (1 + STEP_TOLERANCE):
        raise PostError(f"the band reaches {band.fmax / 1e6:.6g} MHz, past the record's Nyquist frequency "
                        f"{nyquist / 1e6:.6g} MHz (nt = {band.nt * 1e9:.6g} ns)")
    samples = on_grid(times, values, band.nt)
    segment = segment_length(band)
    length = len(samples) * band.nt
    if len(samples) < segment:
        raise PostError(f"the record of {length * 1e6:.4g} us is shorter than one segment "
                        f"({segment * band.nt * 1e6:.4g} us, {BINS_BELOW_BAND} bins below {band.fmin / 1e6:.6g} MHz)")
    count = (len(samples) - segment) // (segment // 2) + 1
    if count < MIN_SEGMENTS:
        raise PostError(f"the record of {length * 1e6:.4g} us holds {count} segments of "
                        f"{segment * band.nt * 1e6:.4g} us, at least {MIN_SEGMENTS} needed")
    return welch(samples, band.nt, segment)


# Figure

def steps(folder):
    """Transient timepoints from the deck's rusage, or None."""
    path = Path(folder) / STEPS_FILE
    if not path.is_file():
        return None
    match = re.search(r"Transient timepoints\s*=\s*(\d+)", path.read_text(errors="replace"))
    return int(match.group(1)) if match else None


def figures(folder, deck=None):
    """psd_error_db, and the numbers behind it."""
    folder = Path(folder)
    deck = deck or folder / post.DECK_FILE
    windows = post.deck_windows(deck)
    band = read_band(folder / BAND_FILE)
    record = post.load(folder, windows, RECORD_FILE)

    largest = windows[RECORD_FILE].step
    if abs(largest - band.nt) > STEP_TOLERANCE * band.nt:
        raise PostError(f"the tran's largest step {largest * 1e9:.6g} ns is not the trnoise sample time "
                        f"{band.nt * 1e9:.6g} ns")

    estimate = record_welch(record["time"], record["vout"], band)
    pwelch = band_power(estimate.freqs, estimate.psd, band.fmin, band.fmax)
    if not pwelch > 0:
        raise PostError(f"{RECORD_FILE}: Welch band power {pwelch:g} V^2")
    signed = 10 * math.log10(pwelch / band.pband)
    return {
        "psd_error_db": abs(signed),
        "signed_db": signed,
        "pwelch": pwelch,
        "pnoise": band.pband,
        "segments": estimate.segments,
        "segment_us": estimate.segment * band.nt * 1e6,
        "steps": steps(folder),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cupel.noise",
        description="Check the rfmode rule, then print psd_error_db of one run of the noise testbench.",
    )
    post.add_run_options(parser)
    options = parser.parse_args(argv)

    result = post.checked_run(options, "noise", figures)
    if result is None:
        return 1
    print(f"noise: Welch {result['pwelch']:.6g} V^2 against .noise {result['pnoise']:.6g} V^2 "
          f"({result['signed_db']:+.3f} dB), {result['segments']} segments of {result['segment_us']:.4g} us, "
          f"{result['steps'] if result['steps'] is not None else 'unknown'} transient timepoints", file=sys.stderr)
    print(f"psd_error_db = {result['psd_error_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
