#!/usr/bin/env python3
"""Output noise of the squarer at zero input from .noise: contributions over the noise bench's band, and where
the power of the whole spectrum lies."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kit_ngspice import run_deck  # noqa: E402

BUILD = ROOT / "build" / "study" / "noise_contributions"
BENCH = ROOT / "build" / "benches" / "noise.spice"
CORNER = (".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
          ".param vdd=1.2")

# device of the squarer, and the group it belongs to
GROUPS = (
    (r"xm[1-4]$", "quad M1 to M4"),
    (r"xrl[pn]\d$", "loads RLP, RLN"),
    (r"xrb[pnr]\d?$", "gate resistors RB"),
    (r"xrv\d$", "RV"),
    (r"xm[rt]$", "mirror MR, MT"),
    (r"rin[pn]$", "50 ohm source halves"),
)
KINDS = (
    ("idid", "channel thermal"),
    ("igig", "induced gate"),
    ("flicker", "flicker"),
    ("rgate", "gate resistance"),
    ("body thermal", "body thermal"),
    ("resistance thermal", "end resistance thermal"),
    ("1/f", "flicker"),
    ("thermal", "thermal"),
)


def deck(fmin, fmax):
    text = BENCH.read_text()
    text = re.sub(r"(?s)\.control.*?\.endc", "", text)
    title, _, body = text.partition("\n")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"noise v(outp,outn) itrp oct 8 {fmin:g} {fmax:g} 1",
               "setplot noise1", "wrdata band_spectrum.txt onoise_spectrum",
               "setplot noise2", "print all > band.txt",
               "noise v(outp,outn) itrp dec 20 1e3 1e10",
               "setplot noise3", "wrdata spectrum.txt onoise_spectrum",
               "setplot noise4", "print onoise_total > whole.txt",
               f"ac oct 8 {fmin:g} {fmax:g}", "wrdata transfer.txt mag(v(outp)-v(outn))",
               "alter @itrp[acmag]=0", "alter @itrn[acmag]=1",
               f"ac oct 8 {fmin:g} {fmax:g}", "wrdata transfer_n.txt mag(v(outp)-v(outn))",
               ".endc"]
    return "\n".join([title, *CORNER, body.replace(".end\n", ""), *control, ".end"]) + "\n"


def totals(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1) or ""] = float(match.group(2)) ** 2
    if "" not in values:
        raise RuntimeError(f"{path}: no onoise_total")
    return values


def leaves(values):
    """Single noise sources only. An OSDI instance also reports a total that is not the sum of its sources."""
    names = [name for name in values if name]
    return {name: values[name] for name in names
            if not any(other != name and other.startswith(name + "_") for other in names)}


def classify(name):
    device = name.split(".")[-2] if name.count(".") >= 2 else name.split("_")[0]
    group = next((label for pattern, label in GROUPS if re.search(pattern, device)), "other")
    kind = next((label for key, label in KINDS if key in name), "other")
    return group, kind


def band_share(freqs, density, low, high):
    inside = (freqs >= low) & (freqs <= high)
    return float(numpy.sum(0.5 * (density[inside][1:] + density[inside][:-1]) * numpy.diff(freqs[inside])))


def fit(freqs, density, transfer, nt):
    """W and F of S_i = W + F/f, weighted as in the bench, and the model's output density."""
    shape = numpy.sinc(freqs * nt) ** 4
    basis = 2 * transfer ** 2 * shape
    matrix = numpy.array([[numpy.mean(freqs * basis), numpy.mean(basis)],
                          [numpy.mean(basis), numpy.mean(basis / freqs)]])
    white, flicker = numpy.linalg.solve(matrix, [numpy.mean(freqs * density), numpy.mean(density)])
    if flicker < 0:
        white, flicker = numpy.mean(freqs * density) / matrix[0, 0], 0.0
    return white, flicker, basis * (white + flicker / freqs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fmin", type=float, default=3.125e6)
    parser.add_argument("--fmax", type=float, default=100e6)
    parser.add_argument("--nt", type=float, default=2e-9, help="trnoise sample time of the bench")
    args = parser.parse_args()

    subprocess.run(["make", "-s", str(BENCH.relative_to(ROOT))], cwd=ROOT, check=True)
    code, _ = run_deck(BUILD, deck(args.fmin, args.fmax))
    if code != 0:
        raise RuntimeError(f"{BUILD / 'run.log'}: ngspice failed")

    values = totals(BUILD / "band.txt")
    total = values[""]
    parts = leaves(values)
    print(f"band {args.fmin / 1e6:g} to {args.fmax / 1e6:g} MHz: {total:.4g} V^2 ({math.sqrt(total) * 1e6:.1f} uV rms), "
          f"sum of the sources {sum(parts.values()) / total:.4f} of it")
    table = {}
    for name, value in parts.items():
        key = classify(name)
        table[key] = table.get(key, 0.0) + value
    for (group, kind), value in sorted(table.items(), key=lambda item: -item[1]):
        if value / total >= 0.005:
            print(f"  {group:24s} {kind:24s} {100 * value / total:5.1f} %")
    rest = sum(value for value in table.values() if value / total < 0.005)
    print(f"  {'the rest':49s} {100 * rest / total:5.1f} %")
    flicker = sum(value for (_, kind), value in table.items() if kind == "flicker")
    print(f"  flicker of every device {100 * flicker / total:.2f} %")

    spectrum = numpy.loadtxt(BUILD / "band_spectrum.txt", skiprows=1)
    transfer = numpy.loadtxt(BUILD / "transfer.txt", skiprows=1)
    if not numpy.allclose(spectrum[:, 0], transfer[:, 0], rtol=1e-9):
        raise RuntimeError("the .noise and .ac frequencies differ")
    freqs, density = spectrum[:, 0], spectrum[:, 1] ** 2
    other = numpy.loadtxt(BUILD / "transfer_n.txt", skiprows=1)[:, 1] / transfer[:, 1]
    pole = numpy.interp(3.0103, 20 * numpy.log10(transfer[0, 1] / transfer[:, 1]), freqs)
    current = numpy.sqrt(density / (2 * transfer[:, 1] ** 2))
    print(f"transfer: {transfer[0, 1]:.4g} ohm at {freqs[0] / 1e6:g} MHz, 3 dB down at {pole / 1e6:.3g} MHz; "
          f"from OUTN {other.min():.4f} to {other.max():.4f} of that from OUTP")
    print(f"equivalent current into each output: {current[0] * 1e12:.3g} pA/rtHz at {freqs[0] / 1e6:g} MHz, "
          f"{current[-1] * 1e12:.3g} pA/rtHz at {freqs[-1] / 1e6:g} MHz")
    white, flicker, model = fit(freqs, density, transfer[:, 1], args.nt)
    error = 10 * numpy.log10(model / density)
    print(f"fit: W = {white:.4g} A^2/Hz, F = {flicker:.4g} A^2, F/f = W at {flicker / white / 1e6:.3g} MHz; "
          f"model against .noise from {error.min():+.2f} to {error.max():+.2f} dB, band power "
          f"{10 * math.log10(band_share(freqs, model, args.fmin, args.fmax) / total):+.3f} dB")

    data = numpy.loadtxt(BUILD / "spectrum.txt", skiprows=1)
    freqs, density = data[:, 0], data[:, 1] ** 2
    whole = totals(BUILD / "whole.txt")[""]
    print(f"1 kHz to 10 GHz: {whole:.4g} V^2 ({math.sqrt(whole) * 1e6:.1f} uV rms)")
    for low, high in ((1e3, 100e3), (100e3, args.fmin), (args.fmin, args.fmax), (args.fmax, 1e10)):
        print(f"  {low / 1e6:g} to {high / 1e6:g} MHz: {100 * band_share(freqs, density, low, high) / whole:5.1f} %")
    white = numpy.interp(1e6, freqs, density)
    corner = freqs[numpy.argmax(density < 2 * white)]
    print(f"output density at 1 MHz {math.sqrt(white) * 1e9:.1f} nV/rtHz; twice that power below {corner / 1e3:.3g} kHz")


if __name__ == "__main__":
    main()
