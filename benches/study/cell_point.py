#!/usr/bin/env python3
"""Operating point, gate amplitude and quad gate input of the squarer schematic per ci corner, against the sizing."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cupel import gmid, sizing  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

BUILD = ROOT / "build" / "study" / "cell_point"
NETLIST = ROOT / "build" / "netlist" / "squarer.spice"
KIT = "ihp-sg13g2"
CARRIER = 4.2e9
LOW_FREQUENCY = 10e6
QUAD = "@n.xdut.xm1.nsg13_lv_nmos"
TAIL = "@n.xdut.xmt.nsg13_lv_nmos"

# ID'' is fitted to log ID over this span of VGS on each side of the bias
SPAN = 10e-3


def corner_lines(corner):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".lib {models / 'cornerRES.lib'} res_{corner.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def cell_deck(corner):
    # Same source, loads and bias as the benches, with the sine replaced by AC.
    lines = [f"cell_point: squarer at {corner.name}"] + corner_lines(corner) + [
        f".include {NETLIST}",
        "xdut INP INN OUTP OUTN IBIAS VDD 0 squarer",
        "VINP SP 0 dc 0 ac 0.5", "RINP SP INP 50", "VINN SN 0 dc 0 ac 0.5 180", "RINN SN INN 50",
        "COUTP OUTP 0 1p", "COUTN OUTN 0 1p", "VDD VDD 0 {vdd}", "VREF VREF 0 {vdd}", "IREF VREF IBIAS 10u",
        ".control", "set num_threads=1", "op",
        f"let id_quad = {QUAD}[ids]", f"let gm_quad = {QUAD}[gm]", f"let gds_quad = {QUAD}[gds]",
        f"let id_tail = {TAIL}[ids]", "let idd = -(i(vdd) + i(vref))",
        "let vgs = v(xdut.gp) - v(xdut.tail)", "let vds = v(outn) - v(xdut.tail)", "let vsb = v(xdut.tail)",
    ]
    for name in ("v(ibias)", "v(xdut.tail)", "id_quad", "gm_quad", "gds_quad", "id_tail", "idd", "vgs", "vds",
                 "vsb"):
        lines.append(f'echo "op {name} $&{name}"')
    lines += [f"ac lin 1 {CARRIER:g} {CARRIER:g}", "let gate = abs(v(xdut.gp) - v(xdut.gn))",
              'echo "ac gate $&gate"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(corner, point, rfmode):
    # One quad device at the cell's bias, source above the bulk as in the cell, then
    # the same device where the gm/ID table was swept (VSB = 0, VDS = TABLE_VDS).
    width, length = point["w_um"], point["l_um"]
    fingers = sizing.quad_fingers(width, point["finger_um"])
    device = f"{sizing.QUAD_DEVICE} w={width:g}u l={length:g}u ng={fingers} m=1 rfmode={rfmode}"
    vsb, vds, vgs = point["vsb"], point["vds"], point["vgs"]
    lines = [f"cell_point: one quad device at {corner.name}, rfmode={rfmode}"] + corner_lines(corner) + [
        ".options reltol=1e-7",
        f"Vg g 0 dc {vsb + vgs:.6g} ac 1", f"Vs s 0 {vsb:.6g}", f"Vd d 0 {vsb + vds:.6g}", f"X1 d g s 0 {device}",
        "Vg0 g0 0 0.3", f"Vd0 d0 0 {sizing.TABLE_VDS:g}", f"X2 d0 g0 0 0 {device}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}", "let y = -i(vg)",
        f"let cgg = imag(y) / (2*pi*{LOW_FREQUENCY:g})", 'echo "cgg $&cgg"',
        f"ac lin 1 {CARRIER:g} {CARRIER:g}", "let z = -1/i(vg)", "let rin = real(z)",
        f"let cin = -1/(2*pi*{CARRIER:g}*imag(z))", 'echo "rin $&rin"', 'echo "cin $&cin"',
        f"dc vg {vsb + vgs - 2 * SPAN:.6g} {vsb + vgs + 2 * SPAN:.6g} 0.5m", "let vgate = v(g) - v(s)",
        "let id = -i(vd)", "wrdata raised.txt vgate id",
        "dc vg0 0.05 0.8 0.5m", "let vgate = v(g0)", "let id = -i(vd0)", "wrdata table.txt vgate id",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, deck):
    code, text = run_deck(folder, deck)
    if code != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise RuntimeError(f"{folder / 'run.log'}: ngspice failed")
    return text


def echoed(text, prefix, names):
    values = dict(re.findall(rf"^{prefix}\s*(\S+) (\S+)$", text, re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in the ngspice log")
    return {name: float(values[name]) for name in names}


def curvature(path, current):
    """ID'' at the given drain current, from a cubic fit of log ID against VGS."""
    rows = gmid.read_wrdata(path, ("vgate", "id"))
    gates = numpy.array([row["vgate"] for row in rows])
    currents = numpy.array([row["id"] for row in rows])
    centre = numpy.interp(numpy.log(current), numpy.log(currents), gates)
    near = numpy.abs(gates - centre) <= SPAN
    if near.sum() < 20 or not gates[0] < centre < gates[-1]:
        raise RuntimeError(f"{path}: {current * 1e6:.2f} uA is not inside the sweep")
    fit = numpy.polynomial.Polynomial.fit(gates[near] - centre, numpy.log(currents[near]), 3).convert()
    slope, bend = fit.deriv(1)(0.0), fit.deriv(2)(0.0)
    return current * (bend + slope ** 2)


def simulate(job):
    corner, w_um, l_um, finger_um, build = job
    text = run(build / corner.name / "cell", cell_deck(corner))
    point = echoed(text, "op ", ("v(ibias)", "v(xdut.tail)", "id_quad", "gm_quad", "gds_quad", "id_tail", "idd",
                                 "vgs", "vds", "vsb"))
    point.update(echoed(text, "ac ", ("gate",)))
    point.update(w_um=w_um, l_um=l_um, finger_um=finger_um)

    names = ("cgg", "rin", "cin")
    for rfmode in (1, 0):
        folder = build / corner.name / f"device_rf{rfmode}"
        text = run(folder, device_deck(corner, point, rfmode))
        for name, value in echoed(text, "", names).items():
            point[f"{name}_rf{rfmode}"] = value
        if rfmode == 1:
            point["d2_raised"] = curvature(folder / "raised.txt", point["id_quad"])
            point["d2_table"] = curvature(folder / "table.txt", point["id_quad"])
    return corner, point


def chosen_design():
    sizes = sizing.read_sizes()
    quad, load, coupling = sizes["quad"], sizes["load"], sizes["coupling"]
    candidate = sizing.Candidate(quad["w_um"], quad["l_um"], quad["finger_um"], load["ohm"], coupling["farad"],
                                 sizes["tail"]["ratio"])
    return sizing.Design(candidate, load["l_um"], coupling["unit_um"], sizes["gate"]["l_um"], sizes["bias"]["l_um"])


def predictions(design, table, spec):
    # the schematic writes one card per device
    result = sizing.evaluate(design, table, spec, "device")
    rows = {}
    for item in result.corners:
        corner = item.corner
        gain = abs(sizing.gate_amplitude(CARRIER, design.coupling(corner.cap, corner.temp),
                                         design.gate_resistor(corner.res, corner.temp),
                                         item.quad["cgg_per_w"] * design.w_um, design.l_um, design.w_um,
                                         design.finger_um, "device"))
        rows[corner.name] = {
            "v_gate": item.tail["vgs_v"] + sizing.IBIAS * design.bias_resistor(corner.res, corner.temp),
            "v_tail": item.v_tail, "tail_current": item.tail_current, "gate": gain,
            "cgg": item.quad["cgg_per_w"] * design.w_um, "gds_id": item.quad["gds_id"],
            "shift_mv": item.shifts_mv["4g2"],
        }
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, at most 2")
    args = parser.parse_args()
    if not NETLIST.is_file():
        parser.error(f"{NETLIST} not found, run make netlists first")

    spec = sizing.read_spec()
    table = sizing.read_gmid()
    design = chosen_design()
    predicted = predictions(design, table, spec)

    jobs = [(corner, design.w_um, design.l_um, design.finger_um, args.build) for corner in spec.corners]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(simulate, jobs))

    # operating point and gate amplitude
    print(f"{'corner':20s} {'VG sim/pred':>15s} {'TAIL sim/pred':>15s} {'IT uA sim/pred':>15s} "
          f"{'gate sim/pred':>13s} {'IDD uA':>7s} {'VDS':>6s} {'VSB':>6s}")
    for corner, point in results:
        guess = predicted[corner.name]
        print(f"{corner.name:20s} {point['v(ibias)']:7.4f}/{guess['v_gate']:.4f} "
              f"{point['v(xdut.tail)']:7.4f}/{guess['v_tail']:.4f} "
              f"{point['id_tail'] * 1e6:7.2f}/{guess['tail_current'] * 1e6:.2f} "
              f"{point['gate']:6.3f}/{guess['gate']:.3f} {point['idd'] * 1e6:7.2f} "
              f"{point['vds']:6.3f} {point['vsb']:6.3f}")

    # one quad device at the cell's bias
    print()
    print(f"{'corner':20s} {'Cgg own':>8s} {'Cgg table':>9s} {'Cin rf':>7s} {'Rin rf':>7s} {'/own':>5s} "
          f"{'/table':>6s} {'Cin qs':>7s} {'ID2 VSB':>8s} {'gds/ID sim/table':>17s}")
    for corner, point in results:
        guess = predicted[corner.name]
        gds_id = point["gds_quad"] / point["id_quad"]
        print(f"{corner.name:20s} {point['cgg_rf1'] * 1e15:8.1f} {guess['cgg'] * 1e15:9.1f} "
              f"{point['cin_rf1'] * 1e15:7.1f} {point['rin_rf1']:7.1f} {point['cin_rf1'] / point['cgg_rf1']:5.3f} "
              f"{point['cin_rf1'] / guess['cgg']:6.3f} {point['cin_rf0'] * 1e15:7.1f} "
              f"{100 * (point['d2_raised'] / point['d2_table'] - 1):+7.1f}% "
              f"{gds_id:6.3f}/{guess['gds_id']:.3f} {100 * (gds_id / guess['gds_id'] - 1):+4.0f}%")
    print(f"# fF, ohm, /V; Cin and Rin at {CARRIER / 1e9:g} GHz, Cgg at {LOW_FREQUENCY / 1e6:g} MHz; "
          "ID2 VSB is ID'' at the cell's VSB and VDS over ID'' at VSB = 0 and the table's VDS, same current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
