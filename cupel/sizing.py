"""Sizing of the squarer from the gm/ID tables and the specification."""

import argparse
import cmath
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cupel import gmid

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cupel" / "data" / "gmid.csv"
SPEC = ROOT / "signoff" / "squarer-ci.limits.toml"
SIZES = ROOT / "cells" / "squarer" / "sizes.toml"
REPORT = ROOT / "doc" / "sizing.rst"
FRONT = ROOT / "build" / "sizing" / "front.csv"
COMMAND = "make size (python3 -m cupel.sizing)"

# bench and interface
AMPLITUDE = 30e-3
CARRIERS = {"3g1": 3.1e9, "4g2": 4.2e9, "5g3": 5.3e9}
SOURCE = 50.0
LOAD = 1e-12
IBIAS = 10e-6
ZERO_C = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5

# rppd card (r3_cmc): sheet per res section, width offset, contact heads, temperature
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_DW_UM = 0.012
RPPD_HEAD = 35.0
RPPD_TC1, RPPD_TC2, RPPD_HEAD_TC1 = 170e-6, 0.4e-6, -950e-6
RPPD_MISMATCH = (1.5e-2, 0.01, 0.01)
RPPD_GRID = 0.005

# cap_cmim card: area term scales with the cap section, the edge term does not
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
CMIM_TC1, CMIM_TC2 = 3.6e-6, 2e-9

# sg13_lv_nmos mismatch (per device)
VT_AREA = 3.9e-3
BETA_AREA = 0.5e-2
DW_SIGMA_UM = 4e-3
DL_SIGMA_UM = 2e-3

# The tables hold VSB = 0 only. The body factor is fitted to one ngspice run of
# the quad device at tt (VGS up by 34 mV at VSB = 0.29 V), because the card's
# pocket doping makes it twice the value from the substrate doping alone.
# Made by benches/study/body_factor.py
GAMMA = 0.23
TWO_PHI_F = 0.836
TABLE_VDS = 0.6

# RF card at the carriers for the quad's 2 um fingers, per L and W: Cin over the
# table's Cgg at the same current density, Rin Cin, and the shift over its
# quasi-static value for the same gate amplitude. From ngspice runs of one device
# at 20 uA, tt, 27 C, with 0.3 V from source to bulk and 0.6 V from drain to source.
# The card's bulk resistance depends on the finger width alone and does not fall as
# the device widens, so a wide device hides most of its gate-bulk capacitance behind
# it at the carrier. That is why the figures depend on W, and a device with other
# fingers needs figures of its own.
# Made by benches/study/rf_input.py
RF_INPUT = {
    1.0: {
        8: {3.1e9: (0.885, 24.4e-12, 0.984), 4.2e9: (0.825, 21.6e-12, 0.991), 5.3e9: (0.769, 19.1e-12, 0.999)},
        16: {3.1e9: (0.821, 30.8e-12, 1.014), 4.2e9: (0.741, 26.0e-12, 1.027), 5.3e9: (0.670, 21.9e-12, 1.037)},
        32: {3.1e9: (0.717, 35.3e-12, 1.048), 4.2e9: (0.623, 27.4e-12, 1.050), 5.3e9: (0.553, 21.7e-12, 1.048)},
        64: {3.1e9: (0.588, 34.3e-12, 1.058), 4.2e9: (0.513, 25.1e-12, 1.047), 5.3e9: (0.465, 19.4e-12, 1.035)},
        120: {3.1e9: (0.499, 30.8e-12, 1.046), 4.2e9: (0.449, 22.7e-12, 1.024), 5.3e9: (0.419, 18.1e-12, 1.000)},
    },
    2.0: {
        8: {3.1e9: (0.628, 39.9e-12, 1.019), 4.2e9: (0.546, 30.6e-12, 1.040), 5.3e9: (0.485, 24.4e-12, 1.054)},
        16: {3.1e9: (0.527, 44.5e-12, 1.052), 4.2e9: (0.443, 32.0e-12, 1.059), 5.3e9: (0.390, 24.5e-12, 1.060)},
        32: {3.1e9: (0.419, 43.7e-12, 1.053), 4.2e9: (0.356, 30.3e-12, 1.043), 5.3e9: (0.319, 23.0e-12, 1.031)},
        64: {3.1e9: (0.341, 40.0e-12, 1.025), 4.2e9: (0.300, 28.1e-12, 1.002), 5.3e9: (0.275, 21.9e-12, 0.978)},
        120: {3.1e9: (0.295, 36.9e-12, 0.988), 4.2e9: (0.267, 27.1e-12, 0.950), 5.3e9: (0.250, 21.9e-12, 0.911)},
    },
}

# The tables hold VDS = TABLE_VDS only, but cutting the loads lifts the drains by
# 0.1 V or more. The fault prediction therefore moves ln ID'', ln gds/ID and ln Cin
# at the carrier along these slopes (per volt of VDS, at fixed ID), fitted to one
# 120 x 1 um quad device at 20 uA with 0.3 V from source to bulk, VDS 0.55 to 1.05 V.
# Made by benches/study/drain_voltage.py
DRAIN_SLOPES = {
    ("ff", -40): (0.143, -1.069, -0.288),
    ("ff", 85): (0.110, -1.037, -0.243),
    ("ss", -40): (0.159, -1.085, -0.296),
    ("ss", 85): (0.125, -1.055, -0.250),
    ("tt", 27): (0.128, -1.062, -0.265),
}

# fixed parts of the design
QUAD_DEVICE = "sg13_lv_nmos"
FINGER_UM = 2.0
QUAD_DUMMY_NG = 2
TAIL_UNIT = (4.0, 1.0, 2)
TAIL_DUMMY_NG = 2
LOAD_WIDTH_UM = 2.0
LOAD_UNITS = 4
LOAD_DUMMIES = 1
COUPLING_UNITS = 4
COUPLING_ROWS = 2
COUPLING_FRAME = 1
REPLICA_UNITS = 2 * COUPLING_UNITS
GATE_RESISTOR_WIDTH_UM = 1.0
BIAS_RESISTOR = (0.5, 4)
BIAS_STEP = 1e3
BIAS_CUSHION = 0.02
GATE_TAU_TARGET = 2.5e-9

# Allowance on each output for drain junctions, the loads' own capacitance and
# wiring, until an extracted netlist gives the real figure.
OUTPUT_PARASITIC = 0.25e-12

# rules
MIN_L_UM = 1.0
MIN_LOAD_AREA_UM2 = 40.0
GATE_TAU_WINDOW = (2e-9, 3e-9)
SHIFT_CEILING_MV = 3.0
SATURATION_SPARE = 0.1
SUPPLY_BUDGET_UA = 100.0
MARGIN = 1.5
FAULT_CAUGHT_MV = 1.0

# The shift predictions, clean and faulted, have read from 6.6 % under to 3.3 %
# over the cw testbench on the schematic, so a faulted shift within 8 % of the
# limit is left for the simulation of the faulted copy to decide.
SHIFT_ERROR = 0.08
PICK_SHIFT_MV = 2.0

# grid
GRID_W_UM = list(range(8, 121, 4))
GRID_RL_OHM = [3000 + 250 * step for step in range(21)]
GRID_CC_F = [0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12]
GRID_RATIO = [8, 9]

SPEC_ROWS = {"shift_4g2": "min", "hf_ratio": "min", "burst_rise": "max", "supply_current": "max", "offset": "max"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "bcs", "wcs")


class SizingError(RuntimeError):
    pass


class OutsideTable(SizingError):
    def __init__(self, where, detail):
        super().__init__(f"{where}: {detail}")
        self.where = where


# specification

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Spec:
    corners: list
    limits: dict

    @property
    def shift_floor_mv(self):
        return MARGIN * self.limits["shift_4g2"]

    @property
    def hf_floor(self):
        return MARGIN * self.limits["hf_ratio"]

    @property
    def rise_ceiling_ns(self):
        return self.limits["burst_rise"] / MARGIN

    @property
    def supply_ceiling_ua(self):
        return self.limits["supply_current"] / MARGIN

    @property
    def offset_limit_mv(self):
        return self.limits["offset"]

    @property
    def typical(self):
        for corner in self.corners:
            if corner.process == "tt" and corner.res == "typ" and corner.cap == "typ":
                return corner
        raise SizingError("the specification has no typical corner (tt with typical res and cap)")


def read_spec(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no specification file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    corners = []
    for index, entry in enumerate(data.get("corner", []), 1):
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: corner {index} is not a table")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SizingError(f"{path}: corner {index} has no {', '.join(missing)}")
        corner = Corner(str(entry["name"]), entry["process"], entry["vdd"], entry["temp"],
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        if corner.process not in PROCESSES:
            raise SizingError(f"{path}: corner {corner.name} has process '{corner.process}'")
        for key in ("res", "cap"):
            if getattr(corner, key) not in SECTIONS:
                raise SizingError(f"{path}: corner {corner.name} has {key} '{getattr(corner, key)}'")
        for key in ("vdd", "temp"):
            if isinstance(getattr(corner, key), bool) or not isinstance(getattr(corner, key), (int, float)):
                raise SizingError(f"{path}: corner {corner.name} has {key} {getattr(corner, key)!r}, not a number")
        corners.append(corner)
    if not corners:
        raise SizingError(f"{path}: no [[corner]] entries")

    rows = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    limits = {}
    for name, bound in SPEC_ROWS.items():
        if name not in rows:
            raise SizingError(f"{path}: no [[spec]] row '{name}'")
        value = rows[name].get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: row '{name}' has no numeric {bound}")
        limits[name] = float(value)
    return Spec(corners, limits)


# gm/ID tables

class Table:
    def __init__(self, rows, source="table"):
        self.source = source
        self.sweeps = {}
        for row in rows:
            key = (row["device"], row["rfmode"], row["process"], row["temp_c"], row["l_um"])
            self.sweeps.setdefault(key, []).append(row)
        for sweep in self.sweeps.values():
            sweep.sort(key=lambda row: row["vgs_v"])

    def sweep(self, device, rfmode, process, temp, length):
        key = (device, rfmode, process, int(round(temp)), float(length))
        if key not in self.sweeps or len(self.sweeps[key]) < 3:
            raise SizingError(f"{self.source}: no sweep of {device} rfmode={rfmode} at {process}, "
                              f"{temp:g} C, L = {length:g} um")
        return self.sweeps[key]

    def lengths(self, device, rfmode):
        return sorted({key[4] for key in self.sweeps if key[0] == device and key[1] == rfmode})

    def at_density(self, device, rfmode, process, temp, length, density):
        """Table columns at the VGS where the drain current per um is `density`."""
        sweep = self.sweep(device, rfmode, process, temp, length)
        currents = [row["id_per_w"] for row in sweep]
        if not currents[0] <= density <= currents[-1]:
            raise OutsideTable(f"{device} at {process}, {temp:g} C, L = {length:g} um",
                               f"{density * 1e6:.3g} uA/um is outside the table ({currents[0] * 1e6:.3g} to "
                               f"{currents[-1] * 1e6:.3g} uA/um)")
        index = next(i for i in range(len(sweep) - 1) if currents[i] <= density <= currents[i + 1])
        low, high = sweep[index], sweep[index + 1]
        fraction = math.log(density / low["id_per_w"]) / math.log(high["id_per_w"] / low["id_per_w"])
        vgs = low["vgs_v"] + fraction * (high["vgs_v"] - low["vgs_v"])

        # three nearest points, quadratic in VGS
        start = min(max(index - 1 if fraction < 0.5 else index, 0), len(sweep) - 3)
        points = sweep[start:start + 3]
        voltages = [row["vgs_v"] for row in points]
        values = {"vgs_v": vgs}
        for column in ("gm_id", "gds_id", "cgg_per_w", "cgd_per_w", "vth_v"):
            values[column] = _quadratic(voltages, [row[column] for row in points], vgs)

        # The curvature grows about exponentially in weak inversion, where a parabola
        # through points 25 mV apart reads up to 2 % high, so its logarithm is fitted.
        curvatures = [row["d2id_per_w"] for row in points]
        if min(curvatures) > 0:
            values["d2id_per_w"] = math.exp(_quadratic(voltages, [math.log(value) for value in curvatures], vgs))
        else:
            values["d2id_per_w"] = _quadratic(voltages, curvatures, vgs)
        return values


def _quadratic(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def read_gmid(path=TABLE):
    try:
        rows = gmid.read_table(path)
    except gmid.GmidError as error:
        raise SizingError(f"gm/ID table: {error}") from None
    if not rows:
        raise SizingError(f"{path}: the gm/ID table has no rows")
    return Table(rows, str(path))


# passives

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + ZERO_C)


def rppd_unit(w_um, l_um, res="typ", temp=27.0):
    """Resistance of one straight rppd strip, contact heads included."""
    delta = temp - 27.0
    body = RPPD_SHEET[res] * l_um / (w_um + RPPD_DW_UM) * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    heads = 2 * RPPD_HEAD / w_um * (1 + RPPD_HEAD_TC1 * delta)
    return body + heads


def rppd_length(value, w_um):
    """Strip length on the drawing grid for one unit of `value` ohm at typ, 27 C."""
    body = value - 2 * RPPD_HEAD / w_um
    if body <= 0:
        raise SizingError(f"{value:.0f} ohm is less than the contact heads of a {w_um:g} um strip")
    length = body * (w_um + RPPD_DW_UM) / RPPD_SHEET["typ"]
    return max(0.5, round(round(length / RPPD_GRID) * RPPD_GRID, 3))


def quarter_length(l_um):
    return round(round(l_um / 4 / RPPD_GRID) * RPPD_GRID, 3)


def fault_fraction(w_um, l_um, res="typ", temp=27.0):
    """What is left of a load whose strips are cut to a quarter of their length."""
    return rppd_unit(w_um, quarter_length(l_um), res, temp) / rppd_unit(w_um, l_um, res, temp)


def drain_slopes(process, temp):
    key = (process, int(round(temp)))
    if key not in DRAIN_SLOPES:
        raise SizingError(f"no drain-voltage slopes for {process} at {temp:g} C; run benches/study/drain_voltage.py")
    return DRAIN_SLOPES[key]


def fault_shift(shift_mv, load, faulted_load, conductance, drain_step, bend_slope, conductance_slope, gain_ratio):
    """shift_4g2 with the loads cut, from the clean shift, once the drains have risen by `drain_step`.

    The quad's output conductance falls and its ID'' rises as VDS grows, and
    `gain_ratio` is the square of the gate amplitude faulted over clean.
    """
    effective = 1 / (1 / load + conductance)
    faulted = 1 / (1 / faulted_load + conductance * math.exp(conductance_slope * drain_step))
    return shift_mv * faulted / effective * math.exp(bend_slope * drain_step) * gain_ratio


def fault_verdict(shift_mv, limit_mv=FAULT_CAUGHT_MV):
    """Whether the predicted faulted shift is caught: "yes", "no" or "too close"."""
    if not math.isfinite(shift_mv):
        raise SizingError(f"faulted shift {shift_mv!r} is not a number")
    if shift_mv * (1 + SHIFT_ERROR) < limit_mv:
        return "yes"
    if shift_mv * (1 - SHIFT_ERROR) > limit_mv:
        return "no"
    return "too close"


def rppd_mismatch(w_um, l_um, units):
    """Sigma of one resistor of `units` strips in series, relative."""
    sheet, width, length = RPPD_MISMATCH
    body = math.sqrt((sheet / math.sqrt(w_um * l_um)) ** 2
                     + (width / math.sqrt(l_um) / (w_um + RPPD_DW_UM)) ** 2
                     + (length / math.sqrt(w_um) / l_um) ** 2)
    unit = rppd_unit(w_um, l_um)
    share = (unit - 2 * RPPD_HEAD / w_um) / unit
    return body * share / math.sqrt(units)


def cmim_unit(side_um, cap="typ", temp=27.0):
    delta = temp - 27.0
    value = CMIM_AREA * CMIM_SCALE[cap] * side_um ** 2 + CMIM_EDGE * 4 * side_um
    return value * (1 + CMIM_TC1 * delta + CMIM_TC2 * delta ** 2)


def cmim_side(value):
    """Square unit side on the 0.01 um grid for `value` farad at typ."""
    area, edge = CMIM_AREA, 4 * CMIM_EDGE
    side = round((-edge + math.sqrt(edge ** 2 + 4 * area * value)) / (2 * area), 2)
    if not 2.4 <= side <= 75:
        raise SizingError(f"a cap_cmim unit of {value * 1e15:.0f} fF needs a side of {side} um")
    return side


# candidates

@dataclass
class Candidate:
    w_um: float
    l_um: float
    rl_target: float
    cc_target: float
    ratio: int = 8

    @property
    def ng(self):
        return int(round(self.w_um / FINGER_UM))

    def label(self):
        return (f"W {self.w_um:g} L {self.l_um:g} RL {self.rl_target / 1e3:g}k "
                f"CC {self.cc_target * 1e12:g}p 1:{self.ratio}")


@dataclass
class Design:
    """A candidate drawn on the grids of the kit's devices."""
    candidate: Candidate
    load_l_um: float
    coupling_side_um: float
    gate_l_um: float
    bias_l_um: float

    @property
    def w_um(self):
        return self.candidate.w_um

    @property
    def l_um(self):
        return self.candidate.l_um

    @property
    def load_area_um2(self):
        return LOAD_UNITS * LOAD_WIDTH_UM * self.load_l_um

    def load(self, res="typ", temp=27.0):
        return LOAD_UNITS * rppd_unit(LOAD_WIDTH_UM, self.load_l_um, res, temp)

    def coupling(self, cap="typ", temp=27.0):
        return COUPLING_UNITS * cmim_unit(self.coupling_side_um, cap, temp)

    def gate_resistor(self, res="typ", temp=27.0):
        return rppd_unit(GATE_RESISTOR_WIDTH_UM, self.gate_l_um, res, temp)

    def bias_resistor(self, res="typ", temp=27.0):
        width, units = BIAS_RESISTOR
        return units * rppd_unit(width, self.bias_l_um, res, temp)


@dataclass
class CornerResult:
    corner: Corner
    tail_current: float
    quad: dict
    tail: dict
    load: float
    v_tail: float
    v_out: float
    quad_margin: float
    tail_margin: float
    shifts_mv: dict
    rise_ns: float
    fault_shift_mv: float
    supply_ua: float

    @property
    def hf_ratio(self):
        return self.shifts_mv["5g3"] / self.shifts_mv["3g1"]


@dataclass
class Result:
    design: Design
    corners: list = field(default_factory=list)
    gate_tau: float = 0.0
    typical_name: str = ""
    offset_terms_mv: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def l_um(self):
        return self.design.l_um

    @property
    def load_area_um2(self):
        return self.design.load_area_um2

    @property
    def weakest_shift_mv(self):
        return min(result.shifts_mv["4g2"] for result in self.corners)

    @property
    def hf_ratio(self):
        return min(result.hf_ratio for result in self.corners)

    @property
    def rise_ns(self):
        return max(result.rise_ns for result in self.corners)

    @property
    def supply_ua(self):
        return max(result.supply_ua for result in self.corners)

    @property
    def typical_supply_ua(self):
        return next(result.supply_ua for result in self.corners if result.corner.name == self.typical_name)

    @property
    def headroom_v(self):
        return min(min(result.quad_margin, result.tail_margin) for result in self.corners)

    @property
    def offset_mv(self):
        sigma = math.sqrt(sum(value ** 2 for value in self.offset_terms_mv.values()))
        return abs(self.offset_terms_mv.get("mean", 0.0)) + 3 * sigma if self.offset_terms_mv else float("nan")


def draw(candidate, table, spec):
    """Put a candidate on the drawing grids, with RB set for the gate time constant at typical."""
    typical = spec.typical
    load_l = rppd_length(candidate.rl_target / LOAD_UNITS, LOAD_WIDTH_UM)
    side = cmim_side(candidate.cc_target / COUPLING_UNITS)
    quad = table.at_density(QUAD_DEVICE, 1, typical.process, typical.temp, candidate.l_um,
                            IBIAS * candidate.ratio / 4 / candidate.w_um)
    gate_cap = quad["cgg_per_w"] * candidate.w_um
    coupling = COUPLING_UNITS * cmim_unit(side)
    gate_l = rppd_length(GATE_TAU_TARGET / (coupling + gate_cap), GATE_RESISTOR_WIDTH_UM)
    return Design(candidate, load_l, side, gate_l, bias_l_um=0.5)


def gate_amplitude(freq, coupling, gate_resistor, gate_cap, l_um, w_um):
    """Complex gate voltage over the open-circuit source voltage of one half."""
    ratio, tau, _ = rf_input(l_um, w_um, freq)
    series_c = ratio * gate_cap
    series_r = tau / series_c
    omega = 2 * math.pi * freq
    device = series_r + 1 / (1j * omega * series_c)
    node = device * gate_resistor / (device + gate_resistor)
    return node / (SOURCE + 1 / (1j * omega * coupling) + node)


def rf_input(l_um, w_um, freq):
    """RF input figures of one quad device, interpolated in log W between the characterized widths."""
    lengths = sorted(RF_INPUT)
    nearest = min(lengths, key=lambda length: abs(math.log(length / l_um)))
    if abs(math.log(nearest / l_um)) > 0.05:
        raise SizingError(f"no RF input figures for L = {l_um:g} um (they cover {lengths})")
    rows = RF_INPUT[nearest]
    widths = sorted(rows)
    if not widths[0] <= w_um <= widths[-1]:
        raise SizingError(f"no RF input figures for W = {w_um:g} um at L = {nearest:g} um "
                          f"(they cover {widths[0]:g} to {widths[-1]:g} um)")
    index = max(i for i in range(len(widths)) if widths[i] <= w_um)
    if widths[index] == w_um:
        return rows[widths[index]][freq]
    low, high = widths[index], widths[index + 1]
    fraction = math.log(w_um / low) / math.log(high / low)
    return tuple(a + fraction * (b - a) for a, b in zip(rows[low][freq], rows[high][freq]))


def step_rise(load, output_cap, gm2, cgd2, gate_node, cgd, gate_resistor):
    """10-90 % rise of the output half for a step of rectified current.

    Two states, the output x and the gates g of one half:
    (Co + 2Cgd) x' - 2Cgd g' = -x/RL - 2gm g - I
    -Cgd x' + (Cn + Cgd) g' = -g/RB
    """
    m11, m12, m21, m22 = output_cap + cgd2, -cgd2, -cgd, gate_node + cgd
    a11, a12, a21, a22 = -1 / load, -gm2, 0.0, -1 / gate_resistor
    det = m11 * m22 - m12 * m21
    k11 = (m22 * a11 - m12 * a21) / det
    k12 = (m22 * a12 - m12 * a22) / det
    k21 = (-m21 * a11 + m11 * a21) / det
    k22 = (-m21 * a12 + m11 * a22) / det
    trace, determinant = k11 + k22, k11 * k22 - k12 * k21
    root = cmath.sqrt(trace ** 2 / 4 - determinant)
    first, second = trace / 2 + root, trace / 2 - root
    if abs(first - second) < 1e-9 * abs(first):
        second = first * (1 + 1e-6)

    # z = x - x_final starts at -x_final = (-1, 0) in units of the final value
    def response(time):
        e1, e2 = cmath.exp(first * time), cmath.exp(second * time)
        scalar = (first * e2 - second * e1) / (first - second)
        matrix = (e1 - e2) / (first - second)
        return 1 - (scalar + matrix * k11).real

    slowest = 1 / min(abs(first.real), abs(second.real))

    def crossing(level):
        steps = 400
        previous = 0.0
        for index in range(1, steps + 1):
            time = 20 * slowest * index / steps
            if response(time) >= level:
                low, high = previous, time
                for _ in range(50):
                    middle = (low + high) / 2
                    if response(middle) >= level:
                        high = middle
                    else:
                        low = middle
                return (low + high) / 2
            previous = time
        raise SizingError("the burst response does not settle")

    return crossing(0.9) - crossing(0.1)


def evaluate(design, table, spec):
    result = Result(design)
    candidate = design.candidate
    w = design.w_um
    unit_w, unit_l, _ = TAIL_UNIT
    typical = spec.typical

    # RV keeps MT saturated at every corner. The cushion covers the error of the
    # table model in TAIL, which has reached 11 mV against ngspice on the schematic.
    needed = 0.0
    operating = {}
    for corner in spec.corners:
        tail = table.at_density(QUAD_DEVICE, 0, corner.process, corner.temp, unit_l, IBIAS / unit_w)
        tail["vgs_v"] += tail["gds_id"] / tail["gm_id"] * (TABLE_VDS - tail["vgs_v"])
        operating[corner.name] = tail
        v_tail = saturation_voltage(tail["gm_id"], corner.temp) + SATURATION_SPARE
        tail_current = IBIAS * candidate.ratio * (1 + tail["gds_id"] * (v_tail - tail["vgs_v"]))
        quad = table.at_density(QUAD_DEVICE, 1, corner.process, corner.temp, design.l_um, tail_current / 4 / w)
        drop = v_tail + BIAS_CUSHION + quad["vgs_v"] + body_effect(v_tail) - tail["vgs_v"]
        strip = rppd_unit(BIAS_RESISTOR[0], 10.0, corner.res, corner.temp) / rppd_unit(BIAS_RESISTOR[0], 10.0)
        needed = max(needed, drop / IBIAS / strip)
    bias_value = math.ceil(needed / BIAS_STEP) * BIAS_STEP
    design.bias_l_um = rppd_length(bias_value / BIAS_RESISTOR[1], BIAS_RESISTOR[0])

    for corner in spec.corners:
        tail = operating[corner.name]
        bias = design.bias_resistor(corner.res, corner.temp)
        tail_current = IBIAS * candidate.ratio
        for _ in range(4):
            quad = table.at_density(QUAD_DEVICE, 1, corner.process, corner.temp, design.l_um,
                                    tail_current / 4 / w)
            v_gate = tail["vgs_v"] + IBIAS * bias
            v_tail = v_gate - quad["vgs_v"]
            for _ in range(3):
                v_tail = v_gate - quad["vgs_v"] - body_effect(v_tail)
            tail_current = IBIAS * candidate.ratio * (1 + tail["gds_id"] * (v_tail - tail["vgs_v"]))
        load = design.load(corner.res, corner.temp)
        v_out = corner.vdd - load * tail_current / 2

        # the quad's own output conductance is in parallel with each load
        conductance = quad["gds_id"] * tail_current / 2
        effective = 1 / (1 / load + conductance)
        quad_margin = v_out - v_tail - saturation_voltage(quad["gm_id"], corner.temp) - SATURATION_SPARE
        tail_margin = v_tail - saturation_voltage(tail["gm_id"], corner.temp) - SATURATION_SPARE

        coupling = design.coupling(corner.cap, corner.temp)
        gate_resistor = design.gate_resistor(corner.res, corner.temp)
        gate_cap = quad["cgg_per_w"] * w
        cgd = quad["cgd_per_w"] * w
        curvature = quad["d2id_per_w"] * w
        shifts = {}
        for label, freq in CARRIERS.items():
            gain = abs(gate_amplitude(freq, coupling, gate_resistor, gate_cap, design.l_um, w))
            amplitude = gain * AMPLITUDE / 2
            shifts[label] = effective * curvature * amplitude ** 2 / 2 * rf_input(design.l_um, w, freq)[2] * 1e3

        gm = quad["gm_id"] * tail_current / 4
        rise = step_rise(effective, LOAD + OUTPUT_PARASITIC, 2 * gm, 2 * cgd, coupling + gate_cap - cgd, cgd,
                         gate_resistor) * 1e9

        # quarter-length load fault
        faulted_load = LOAD_UNITS * rppd_unit(LOAD_WIDTH_UM, quarter_length(design.load_l_um), corner.res,
                                              corner.temp)
        drain_step = (load - faulted_load) * tail_current / 2
        bend_slope, conductance_slope, input_slope = drain_slopes(corner.process, corner.temp)
        clean_gain = abs(gate_amplitude(CARRIERS["4g2"], coupling, gate_resistor, gate_cap, design.l_um, w))
        faulted_gain = abs(gate_amplitude(CARRIERS["4g2"], coupling, gate_resistor,
                                          gate_cap * math.exp(input_slope * drain_step), design.l_um, w))
        fault = fault_shift(shifts["4g2"], load, faulted_load, conductance, drain_step, bend_slope,
                            conductance_slope, (faulted_gain / clean_gain) ** 2)
        result.corners.append(CornerResult(
            corner, tail_current, quad, tail, load, v_tail, v_out, quad_margin, tail_margin, shifts, rise,
            fault, (tail_current + IBIAS) * 1e6))

        if corner is typical:
            result.typical_name = corner.name
            result.gate_tau = gate_resistor * (coupling + gate_cap)
            gain = effective * quad["gm_id"] * tail_current / 2
            beta = math.sqrt((BETA_AREA / math.sqrt(w * design.l_um)) ** 2 + (DW_SIGMA_UM / w) ** 2
                             + (DL_SIGMA_UM / design.l_um) ** 2)
            result.offset_terms_mv = {
                "threshold": gain * VT_AREA / math.sqrt(w * design.l_um) * 1e3,
                "current factor": effective * tail_current / 2 * beta * 1e3,
                "loads": effective * tail_current / 2 * math.sqrt(2) * rppd_mismatch(
                    LOAD_WIDTH_UM, design.load_l_um, LOAD_UNITS) * 1e3,
            }
    result.failures = check(result, spec)
    return result


def saturation_voltage(gm_id, temp):
    return max(2 / gm_id, 4 * thermal_voltage(temp))


def body_effect(v_source):
    return GAMMA * (math.sqrt(TWO_PHI_F + max(v_source, 0.0)) - math.sqrt(TWO_PHI_F))


# rules

def check(result, spec):
    """Reasons why a result breaks a sizing rule; empty when it keeps them all."""
    failures = []
    if result.l_um < MIN_L_UM:
        failures.append(f"quad L {result.l_um:g} um is under {MIN_L_UM:g} um")
    if result.load_area_um2 < MIN_LOAD_AREA_UM2:
        failures.append(f"load area {result.load_area_um2:.1f} um2 is under {MIN_LOAD_AREA_UM2:g} um2")
    low, high = GATE_TAU_WINDOW
    if not low <= result.gate_tau <= high:
        failures.append(f"RB (CC + Cgate) of {result.gate_tau * 1e9:.2f} ns is outside "
                        f"{low * 1e9:g} to {high * 1e9:g} ns")
    weakest = result.weakest_shift_mv
    if weakest < spec.shift_floor_mv:
        failures.append(f"weakest shift {weakest:.2f} mV is under {spec.shift_floor_mv:g} mV")
    if weakest > SHIFT_CEILING_MV:
        failures.append(f"weakest shift {weakest:.2f} mV is over {SHIFT_CEILING_MV:g} mV")
    if result.hf_ratio < spec.hf_floor:
        failures.append(f"hf ratio {result.hf_ratio:.3f} is under {spec.hf_floor:g}")
    if result.rise_ns > spec.rise_ceiling_ns:
        failures.append(f"rise {result.rise_ns:.1f} ns is over {spec.rise_ceiling_ns:g} ns")
    if result.headroom_v < 0:
        failures.append(f"a device is {-result.headroom_v * 1e3:.0f} mV short of saturation with "
                        f"{SATURATION_SPARE * 1e3:g} mV to spare")
    if result.supply_ua > spec.supply_ceiling_ua:
        failures.append(f"supply {result.supply_ua:.0f} uA is over {spec.supply_ceiling_ua:.0f} uA")
    if result.typical_supply_ua > SUPPLY_BUDGET_UA:
        failures.append(f"supply at typical {result.typical_supply_ua:.0f} uA is over the "
                        f"{SUPPLY_BUDGET_UA:g} uA budget")
    return failures


OBJECTIVES = (("offset_mv", "min"), ("hf_ratio", "max"), ("rise_ns", "min"), ("weakest_shift_mv", "max"))


def dominates(first, second, objectives=OBJECTIVES):
    better = False
    for name, sense in objectives:
        a, b = getattr(first, name), getattr(second, name)
        if sense == "max":
            a, b = -a, -b
        if a > b:
            return False
        if a < b:
            better = True
    return better


def pareto(results, objectives=OBJECTIVES):
    return [result for result in results
            if not any(dominates(other, result, objectives) for other in results if other is not result)]


def pick(front):
    """Least offset among the points that keep the weakest shift at PICK_SHIFT_MV or more."""
    if not front:
        raise SizingError("no candidate keeps every sizing rule")
    strong = [result for result in front if result.weakest_shift_mv >= PICK_SHIFT_MV]
    if strong:
        return min(strong, key=lambda result: (result.offset_mv, -result.hf_ratio, result.rise_ns)), (
            f"it has the least offset of the front points whose weakest shift is at least {PICK_SHIFT_MV:g} mV")
    return max(front, key=lambda result: result.weakest_shift_mv), (
        f"no front point reaches {PICK_SHIFT_MV:g} mV at the weakest corner, so the strongest was taken")


def grid(table):
    # shorter lengths fail their rule and have no RF input figures
    lengths = [length for length in table.lengths(QUAD_DEVICE, 1) if length >= MIN_L_UM]
    for l_um in lengths:
        for w_um in GRID_W_UM:
            for rl in GRID_RL_OHM:
                for cc in GRID_CC_F:
                    for ratio in GRID_RATIO:
                        yield Candidate(float(w_um), l_um, float(rl), cc, ratio)


def check_table(table, spec):
    lengths = table.lengths(QUAD_DEVICE, 1)
    if not lengths:
        raise SizingError(f"{table.source}: no {QUAD_DEVICE} sweeps with rfmode=1")
    for corner in spec.corners:
        for length in lengths:
            table.sweep(QUAD_DEVICE, 1, corner.process, corner.temp, length)
        table.sweep(QUAD_DEVICE, 0, corner.process, corner.temp, TAIL_UNIT[1])
        drain_slopes(corner.process, corner.temp)


def study(table, spec):
    """Every grid point, evaluated; points the table cannot bias are kept out with the reason."""
    check_table(table, spec)
    results, skipped = [], {}
    for candidate in grid(table):
        try:
            design = draw(candidate, table, spec)
            results.append(evaluate(design, table, spec))
        except OutsideTable as error:
            skipped[error.where] = skipped.get(error.where, 0) + 1
    return results, skipped


# output

def write_sizes(result, spec, path=SIZES):
    design = result.design
    unit_w, unit_l, unit_ng = TAIL_UNIT
    bias_w, bias_units = BIAS_RESISTOR
    lines = [
        "# Generated by make size (python3 -m cupel.sizing) from cupel/data/gmid.csv and",
        "# signoff/squarer-ci.limits.toml. Do not edit. The schematic and the layout read it.",
        "",
        "[quad]",
        'names = ["M1", "M2", "M3", "M4"]',
        f'device = "{QUAD_DEVICE}"',
        "rfmode = 1",
        f"w_um = {design.w_um:g}",
        f"l_um = {design.l_um:g}",
        f"ng = {design.candidate.ng}",
        "rows = 2",
        f"dummy_ng = {QUAD_DUMMY_NG}",
        "",
        "[tail]",
        f'device = "{QUAD_DEVICE}"',
        f"unit_w_um = {unit_w:g}",
        f"unit_l_um = {unit_l:g}",
        f"unit_ng = {unit_ng}",
        f"ratio = {design.candidate.ratio}",
        f"dummy_ng = {TAIL_DUMMY_NG}",
        "",
        "[load]",
        'names = ["RLP", "RLN"]',
        f"w_um = {LOAD_WIDTH_UM:g}",
        f"l_um = {design.load_l_um:g}",
        f"units = {LOAD_UNITS}",
        f"dummies = {LOAD_DUMMIES}",
        f"quarter_l_um = {quarter_length(design.load_l_um):g}",
        f"ohm = {design.load():.0f}",
        "",
        "[coupling]",
        'names = ["CCP", "CCN"]',
        f"unit_um = {design.coupling_side_um:g}",
        f"units = {COUPLING_UNITS}",
        f"rows = {COUPLING_ROWS}",
        f"frame = {COUPLING_FRAME}",
        f"farad = {design.coupling():.4g}",
        "",
        "[replica]",
        'names = ["CR"]',
        f"unit_um = {design.coupling_side_um:g}",
        f"units = {REPLICA_UNITS}",
        f"farad = {REPLICA_UNITS * cmim_unit(design.coupling_side_um):.4g}",
        "",
        "[gate]",
        'names = ["RBP", "RBN", "RBR1", "RBR2"]',
        f"w_um = {GATE_RESISTOR_WIDTH_UM:g}",
        f"l_um = {design.gate_l_um:g}",
        f"ohm = {design.gate_resistor():.0f}",
        "",
        "[bias]",
        'names = ["RV"]',
        f"w_um = {bias_w:g}",
        f"l_um = {design.bias_l_um:g}",
        f"units = {bias_units}",
        f"ohm = {design.bias_resistor():.0f}",
        "",
        "[predicted]",
    ]
    for key, values in (
        ("shift_4g2_mv", [result_corner.shifts_mv["4g2"] for result_corner in result.corners]),
        ("hf_ratio", [result_corner.hf_ratio for result_corner in result.corners]),
        ("rise_ns", [result_corner.rise_ns for result_corner in result.corners]),
        ("fault_shift_4g2_mv", [result_corner.fault_shift_mv for result_corner in result.corners]),
    ):
        entries = ", ".join(f"{corner.name} = {value:.4g}" for corner, value in zip(spec.corners, values))
        lines.append(f"{key} = {{{entries}}}")
    lines.append(f"offset_3sigma_mv = {result.offset_mv:.3g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizes file; run `make size`")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    needed = {
        "quad": ("w_um", "l_um", "ng", "dummy_ng"),
        "tail": ("unit_w_um", "unit_l_um", "unit_ng", "ratio", "dummy_ng"),
        "load": ("w_um", "l_um", "units", "dummies", "ohm"),
        "coupling": ("unit_um", "units", "rows", "frame"),
        "replica": ("unit_um", "units"),
        "gate": ("w_um", "l_um", "ohm"),
        "bias": ("w_um", "l_um", "units", "ohm"),
    }
    for section, keys in needed.items():
        if not isinstance(data.get(section), dict):
            raise SizingError(f"{path}: no [{section}] section")
        for key in keys:
            value = data[section].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 and key != "dummies":
                raise SizingError(f"{path}: [{section}] {key} is {value!r}, not a positive number")
    return data


def table_rows(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for column, cell in enumerate(row):
            lines.append(f"   {'* -' if column == 0 else '  -'} {cell}")
    return lines


def front_rows(front, chosen, step=0.1):
    """The front thinned to its least-offset point per step of weakest shift, with the pick kept."""
    best = {}
    for result in front:
        key = math.floor(result.weakest_shift_mv / step + 1e-9)
        if key not in best or result.offset_mv < best[key].offset_mv:
            best[key] = result
    rows = set(map(id, best.values())) | {id(chosen)}
    return sorted((result for result in front if id(result) in rows),
                  key=lambda result: (result.weakest_shift_mv, result.offset_mv))


def write_front(front, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["w_um,l_um,ng,ratio,rl_ohm,cc_f,offset_mv,hf_ratio,rise_ns,weakest_shift_mv"]
    for result in sorted(front, key=lambda result: (result.weakest_shift_mv, result.offset_mv)):
        design = result.design
        lines.append(f"{design.w_um:g},{design.l_um:g},{design.candidate.ng},{design.candidate.ratio},"
                     f"{design.load():.0f},{design.coupling():.4g},{result.offset_mv:.3f},{result.hf_ratio:.4f},"
                     f"{result.rise_ns:.2f},{result.weakest_shift_mv:.3f}")
    path.write_text("\n".join(lines) + "\n")


def write_report(chosen, reason, front, feasible, total, skipped, spec, path=REPORT, front_path=None):
    design = chosen.design
    typical = next(result for result in chosen.corners if result.corner is spec.typical)
    quad = typical.quad
    unit_w, unit_l, unit_ng = TAIL_UNIT
    bias_w, bias_units = BIAS_RESISTOR
    weakest = min(chosen.corners, key=lambda result: result.shifts_mv["4g2"])
    slowest = max(chosen.corners, key=lambda result: result.rise_ns)
    verdicts = {}
    for result in chosen.corners:
        verdicts.setdefault(fault_verdict(result.fault_shift_mv), []).append(result.corner.name)
    v_gate = typical.v_tail + quad["vgs_v"] + body_effect(typical.v_tail)
    ratio, tau, _ = rf_input(design.l_um, design.w_um, CARRIERS["4g2"])
    input_cap = ratio * quad["cgg_per_w"] * design.w_um
    gain = abs(gate_amplitude(CARRIERS["4g2"], design.coupling(), design.gate_resistor(),
                              quad["cgg_per_w"] * design.w_um, design.l_um, design.w_um))

    lines = [
        ".. Generated by make size (python3 -m cupel.sizing). Do not edit.",
        "",
        "Squarer sizing",
        "==============",
        "",
        "The sizing code reads the gm/ID tables and the corners and rows of the ci",
        "specification, evaluates a grid of quad sizes, loads, coupling capacitors and",
        "tail ratios, and writes the point it picks to ``cells/squarer/sizes.toml``.",
        "Every figure here is a prediction of that code (``make size``), not a",
        "simulation.",
        "",
        "Chosen sizes",
        "------------",
        "",
    ]
    lines += table_rows(["Element", "Instances", "Size", "At tt, 27 C"], [
        ["quad", "M1 to M4", f"W = {design.w_um:g} um in {design.candidate.ng} fingers, L = {design.l_um:g} um, "
         "rfmode=1", f"ID = {typical.tail_current / 4 * 1e6:.1f} uA, gm/ID = {quad['gm_id']:.1f} /V"],
        ["tail mirror", "MR, MT", f"unit W = {unit_w:g} um in {unit_ng} fingers, L = {unit_l:g} um, "
         f"1 : {design.candidate.ratio}", f"IT = {typical.tail_current * 1e6:.1f} uA"],
        ["loads", "RLP, RLN", f"{LOAD_UNITS} rppd strips of {LOAD_WIDTH_UM:g} x {design.load_l_um:g} um each "
         f"({design.load_area_um2:.0f} um2)", f"{design.load() / 1e3:.3f} kohm"],
        ["coupling", "CCP, CCN", f"{COUPLING_UNITS} cap_cmim units of {design.coupling_side_um:g} um each",
         f"{design.coupling() * 1e12:.3f} pF"],
        ["replica gate", "CR", f"{REPLICA_UNITS} units of {design.coupling_side_um:g} um",
         f"{REPLICA_UNITS * cmim_unit(design.coupling_side_um) * 1e12:.3f} pF"],
        ["gate resistors", "RBP, RBN, RBR1, RBR2", f"rppd {GATE_RESISTOR_WIDTH_UM:g} x {design.gate_l_um:g} um",
         f"{design.gate_resistor() / 1e3:.3f} kohm each"],
        ["bias resistor", "RV", f"{bias_units} rppd strips of {bias_w:g} x {design.bias_l_um:g} um",
         f"{design.bias_resistor() / 1e3:.2f} kohm"],
    ])
    lines += [
        "",
        f"VG is the IBIAS pin, at {v_gate:.3f} V at tt, with TAIL at {typical.v_tail:.3f} V. RB (CC + Cgate) is",
        f"{chosen.gate_tau * 1e9:.2f} ns, which puts the high-pass corner of the gate network at",
        f"{1 / (2 * math.pi * chosen.gate_tau) / 1e6:.0f} MHz.",
        "",
        f"At 4.2 GHz and tt each quad gate takes {input_cap * 1e15:.0f} fF in series with {tau / input_cap:.0f} ohm, which is",
        f"{ratio:.2f} of its Cgg of {quad['cgg_per_w'] * design.w_um * 1e15:.0f} fF, and the gate node gets {gain:.3f} of the",
        "open-circuit voltage of its half of the source.",
        "",
        "Predicted figures per corner",
        "----------------------------",
        "",
        "Shifts are for 30 mV peak differential from the 100 ohm source with 1 pF on",
        "each output. The faulted shift is shift_4g2 with every load strip cut to a",
        "quarter of its length and its heads kept. It is moved from the clean shift by",
        "the load and by the rise of the drains, which lowers gds/ID and raises ID'' and",
        "the gate amplitude. The fault counts as caught where the prediction stays under",
        f"{FAULT_CAUGHT_MV:g} mV with {SHIFT_ERROR * 100:g} % to spare for the error of the model, and as missed where",
        "it stays over with the same margin. Headroom is the least VDS - VDSAT - 100 mV over",
        "M1 to M4 and MT.",
        "",
    ]
    rows = []
    for result in chosen.corners:
        rows.append([result.corner.name, f"{result.shifts_mv['3g1']:.2f}", f"{result.shifts_mv['4g2']:.2f}",
                     f"{result.shifts_mv['5g3']:.2f}", f"{result.hf_ratio:.3f}", f"{result.rise_ns:.1f}",
                     f"{result.fault_shift_mv:.2f}", fault_verdict(result.fault_shift_mv),
                     f"{min(result.quad_margin, result.tail_margin) * 1e3:.0f}", f"{result.supply_ua:.0f}"])
    lines += table_rows(["Corner", "Shift 3.1 GHz (mV)", "Shift 4.2 GHz (mV)", "Shift 5.3 GHz (mV)", "hf ratio",
                         "Rise (ns)", "Faulted shift (mV)", "Fault caught", "Headroom (mV)", "Supply (uA)"], rows)
    lines += [
        "",
        f"The weakest shift is {weakest.shifts_mv['4g2']:.2f} mV at {weakest.corner.name} and the slowest rise",
        f"{slowest.rise_ns:.1f} ns at {slowest.corner.name}.",
    ]
    if "yes" in verdicts:
        lines.append(f"The quarter-length load fault is predicted to be caught at {', '.join(verdicts['yes'])}.")
    else:
        lines.append("The quarter-length load fault is predicted to be caught at no ci corner.")
    if "too close" in verdicts:
        lines.append(f"At {', '.join(verdicts['too close'])} the prediction is too close to the limit to tell.")
    if "no" in verdicts:
        lines.append(f"At {', '.join(verdicts['no'])} the faulted shift is predicted to pass.")
    lines += [
        "",
        "Offset",
        "------",
        "",
        "The offset is estimated at the typical corner, where the Monte Carlo run is.",
        "Its mean is zero, because the two halves are drawn alike, so the row reads",
        "3 sigma.",
        "",
    ]
    rows = [[name, f"{value:.2f}"] for name, value in chosen.offset_terms_mv.items()]
    rows.append(["mean magnitude + 3 sigma", f"{chosen.offset_mv:.2f}"])
    lines += table_rows(["Term", "Sigma at the output (mV)"], rows)
    verdict = "meets" if chosen.offset_mv <= spec.offset_limit_mv else "misses"
    lines += [
        "",
        f"The estimate {verdict} the {spec.offset_limit_mv:g} mV stretch row.",
        "",
        "Pareto front",
        "------------",
        "",
        f"The grid held {total} points, of which {total - sum(skipped.values())} could be biased from the tables at",
        f"every corner. {len(feasible)} of those kept every rule, and {len(front)} of these are on the front",
        "of offset, hf ratio, rise and weakest shift. The table lists the front point of",
        "least offset in each 0.1 mV step of weakest shift.",
        "",
    ]
    rows = []
    for result in front_rows(front, chosen):
        mark = " (picked)" if result is chosen else ""
        rows.append([f"{result.design.candidate.label()}{mark}", f"{result.offset_mv:.2f}",
                     f"{result.hf_ratio:.3f}", f"{result.rise_ns:.1f}", f"{result.weakest_shift_mv:.2f}"])
    lines += table_rows(["Point", "Offset (mV)", "hf ratio", "Rise (ns)", "Weakest shift (mV)"], rows)
    lines += ["", f"The point was picked because {reason}."]
    if front_path:
        lines += [f"The whole front is written to ``{front_path}``."]
    if skipped:
        lines += ["", "Grid points outside the tables, by the first sweep they left:", ""]
        lines += [f"* {where}: {count}" for where, count in sorted(skipped.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the squarer from the gm/ID tables and the specification.")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--spec", type=Path, default=SPEC)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--front", type=Path, default=FRONT)
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        table = read_gmid(args.table)
        results, skipped = study(table, spec)
        feasible = [result for result in results if not result.failures]
        front = pareto(feasible)
        chosen, reason = pick(front)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write_sizes(chosen, spec, args.sizes)
    write_front(front, args.front)
    shown = args.front.relative_to(ROOT) if args.front.is_relative_to(ROOT) else args.front
    write_report(chosen, reason, front, feasible, len(results) + sum(skipped.values()), skipped, spec, args.report,
                 shown)
    print(f"sizing: picked {chosen.design.candidate.label()}, weakest shift {chosen.weakest_shift_mv:.2f} mV, "
          f"offset {chosen.offset_mv:.2f} mV, hf ratio {chosen.hf_ratio:.3f}, rise {chosen.rise_ns:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
