#!/usr/bin/env python3
"""peak_mv of the ook bench against the cw bench's square law, the pulse's envelope and the output pole."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from cupel import ook, post  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

CORNER = "tt_27c_1v20"
TONE = 30e-3
POINTS = 100
OUTPUT_FREQ = 10e6
BUILD = ROOT / "build" / "study" / "ook_hand"

# tight enough to catch a factor of 2
AGREEMENT = 0.2


def envelope(times, values):
    """Magnitude of the analytic signal, on the uniform grid of times."""
    count = len(values)
    spectrum = numpy.fft.fft(values)
    weights = numpy.zeros(count)
    weights[0] = 1
    weights[1:(count + 1) // 2] = 2
    if count % 2 == 0:
        weights[count // 2] = 1
    return numpy.abs(numpy.fft.ifft(spectrum * weights))


def single_pole(times, drive, tau):
    """Response of a first-order low-pass of unit DC gain, drive linear between samples."""
    result = numpy.zeros_like(drive)
    for index in range(1, len(drive)):
        step = times[index] - times[index - 1]
        slope = (drive[index] - drive[index - 1]) / step
        decay = math.exp(-step / tau)
        result[index] = drive[index] - slope * tau + (result[index - 1] - drive[index - 1] + slope * tau) * decay
    return result


def stimulus_wave(run, build):
    """Open-circuit differential voltage of the run's own stimulus, alone, at POINTS per carrier period."""
    deck_text = (run / post.DECK_FILE).read_text()
    params = post.deck_params(run / post.DECK_FILE)
    step = 1 / (POINTS * params["fc"])
    stop = params["ton"] + 4e-9
    deck = "\n".join(["* ook stimulus alone", ook.stimulus(deck_text).rstrip(), "xstim INP INN ook_source",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", "let voc = v(inp) - v(inn)",
                      "wrdata stimulus.txt voc", ".endc", ".end", ""])
    code, log = run_deck(build / "stimulus", deck)
    if code != 0:
        raise RuntimeError(f"stimulus run failed in {build / 'stimulus'}:\n{log[-2000:]}")
    data = numpy.loadtxt(build / "stimulus" / "stimulus.txt", skiprows=1)
    times = numpy.arange(0, stop, step / 4)
    return times, numpy.interp(times, data[:, 0], data[:, 1]), params


def output_node(run, build):
    """Resistance and capacitance of each output, from a differential AC current into OUTP and OUTN."""
    text = (run / post.DECK_FILE).read_text()
    text = re.sub(r"^\.control\b.*?^\.endc\b[^\n]*\n", "", text, flags=re.M | re.S | re.I)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I)
    text += "\n".join(["IOUTP 0 OUTP dc 0 ac 1", "IOUTN OUTN 0 dc 0 ac 1", ".control", "set num_threads=1",
                       f"ac lin 1 {OUTPUT_FREQ:g} {OUTPUT_FREQ:g}", "let y = 2 / (v(outp) - v(outn))",
                       "print real(y) imag(y)", ".endc", ".end", ""])
    folder = build / "output_node"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    shutil.copy(run.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for name in ("real", "imag"):
        match = re.search(rf"^{name}\(y\)\s*=\s*(\S+)", done.stdout, re.M)
        if done.returncode != 0 or not match:
            raise RuntimeError(f"ngspice gave no {name}(y) in {folder}:\n{done.stdout[-2000:]}{done.stderr}")
        values[name] = float(match.group(1))
    return 1 / values["real"], values["imag"] / (2 * math.pi * OUTPUT_FREQ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cw_run", type=Path, help=f"run folder of the cw bench at {CORNER}")
    parser.add_argument("ook_run", type=Path, help=f"run folder of the ook bench at {CORNER}")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args()
    cw_run, ook_run = args.cw_run, args.ook_run

    shift = post.figures("cw", cw_run)["shift_4g2_mv"] * 1e-3
    law = shift / TONE ** 2
    resistance, capacitance = output_node(ook_run, args.build)
    tau = resistance * capacitance

    times, wave, params = stimulus_wave(ook_run, args.build)
    drive = law * envelope(times, wave) ** 2
    expected = single_pole(times, drive, tau).max()
    measured = ook.figures(ook_run)["peak_mv"] * 1e-3
    energy = numpy.trapezoid(wave ** 2, times)

    print(f"cw shift_4g2 at {CORNER}: {shift * 1e3:.4f} mV, so k = {law:.4f} /V")
    print(f"output node: R = {resistance / 1e3:.3f} kohm, C = {capacitance * 1e12:.4f} pF, tau = {tau * 1e9:.3f} ns")
    print(f"stimulus: peak {numpy.abs(wave).max() * 1e3:.3f} mV, k vp^2 = {law * numpy.abs(wave).max() ** 2 * 1e3:.4f} mV, "
          f"RMS over one bit {math.sqrt(energy / params['tbit']) * 1e3:.4f} mV")
    print(f"peak_mv: hand {expected * 1e3:.4f}, bench {measured * 1e3:.4f}, bench / hand {measured / expected:.3f}")
    if abs(measured / expected - 1) > AGREEMENT:
        print(f"ook_hand: the bench is more than {AGREEMENT:.0%} off the hand calculation", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
