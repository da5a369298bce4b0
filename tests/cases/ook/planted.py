#!/usr/bin/env python3
"""Writes the planted ook waveforms of this folder: python3 tests/cases/ook/planted.py"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CARRIER = 4e9
STEP = 1 / (20 * CARRIER)
START = 5e-9
RECORD = 5e-9
TAU = 5e-9
PEAK = 0.6e-3
BASELINE = 10e-6
PERIOD = 1 / CARRIER

DECK = """* ook testbench deck, control block of benches/ook.sch and its stimulus, first pulse at {start}
.include cells.spice
xdut INP INN OUTP OUTN IBIAS VDD 0 squarer
xstim INP INN ook_source
.control
set wr_singlescale
set wr_vecnames
let bits = {bits}
let step = 1/(20*4e9)
let stop = {start} + (bits - 1)*{bit} + 5n
tran $&step $&stop 0 $&step
let vout = v(outp) - v(outn)
wrdata ook.txt vout i(vdd) i(vref)
.endc
.subckt ook_source INP INN
.param fc=4e9 ton={start} tw=1n tbit={bit} tedge=1p
.param vpk=33.78m unit_peak=0.5226419
.ends
.end
"""


def deck(bits=1, bit="1u", start="5n"):
    return DECK.format(bits=bits, bit=bit, start=start)


def times(stop):
    return [index * STEP for index in range(round(stop / STEP) + 1)]


def pulse(time, begin, top, peak=PEAK):
    """Rise with TAU from begin to exactly peak at top, then decay with TAU."""
    if time <= begin:
        return 0.0
    if time <= top:
        return peak * (1 - math.exp(-(time - begin) / TAU)) / (1 - math.exp(-(top - begin) / TAU))
    return peak * math.exp(-(time - top) / TAU)


def triangle(time, centre, half_width, height):
    return height * max(0.0, 1 - abs(time - centre) / half_width)


def text(samples):
    lines = [" time vout i(vdd) i(vref)"]
    lines += [f" {time:.7g} {value:.7g} -8e-05 -1e-05" for time, value in samples]
    return "\n".join(lines) + "\n"


def wave(shape, stop=START + RECORD):
    return text([(time, BASELINE + shape(time)) for time in times(stop)])


def drifting(share):
    """Baseline ramp before the pulse whose halves differ by share of the peak above the baseline's mean."""
    difference = share * PEAK / (1 - share)
    slope = difference / (START / 2)

    def shape(time):
        ramp = slope * (min(time, START) - START / 2)
        return ramp + pulse(time, START, START + 1.375e-9)
    return shape


def dipping(share):
    """A dip of share of the peak, 0.125 to 0.375 ns after the pulse starts, before a response delayed by 0.5 ns."""
    def shape(time):
        return (pulse(time, START + 0.5e-9, START + 1.875e-9)
                - triangle(time, START + 0.25e-9, 0.125e-9, share * PEAK))
    return shape


def rising_with_ripple(time):
    """Still rising at the end, with ripple at twice the carrier."""
    ripple = 0.02 * PEAK * math.sin(2 * math.pi * 2 * CARRIER * time) if time > START else 0.0
    return pulse(time, START, START + RECORD + 0.5e-9) + ripple


def bits(first=PEAK, second=PEAK, bit=100e-9):
    """Two pulses bit apart, of the given peaks."""
    def shape(time):
        return (pulse(time, START, START + 1.375e-9, first)
                + pulse(time, START + bit, START + bit + 1.375e-9, second))
    return wave(shape, START + bit + RECORD)


END = START + RECORD
VARIANTS = {
    "peak_1p05_periods_before_end": lambda time: pulse(time, START, END - 1.05 * PERIOD),
    "peak_0p95_periods_before_end": lambda time: pulse(time, START, END - 0.95 * PERIOD),
    "rising_at_end": rising_with_ripple,
    "baseline_drift_0p49pct": drifting(0.0049),
    "baseline_drift_0p51pct": drifting(0.0051),
    "negative_going": lambda time: -pulse(time, START, START + 1.375e-9),
    "dip_0p99_of_peak": dipping(0.99),
    "dip_1p01_of_peak": dipping(1.01),
    "peak_0p0099mv": lambda time: pulse(time, START, START + 1.375e-9, 0.0099e-3),
    "peak_0p0101mv": lambda time: pulse(time, START, START + 1.375e-9, 0.0101e-3),
}


def files():
    result = {HERE / "run" / "run.sp": deck(), HERE / "run" / "ook.txt": wave(lambda time: pulse(
        time, START, START + 1.375e-9))}
    for name, shape in VARIANTS.items():
        result[HERE / "variants" / f"{name}.txt"] = wave(shape)
    return result


if __name__ == "__main__":
    for path, content in files().items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
