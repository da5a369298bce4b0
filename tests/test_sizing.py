import math
import os
import re
import runpy
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from cupel import sizing, squarer_schematic

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


@pytest.fixture(scope="module")
def spec():
    return sizing.read_spec()


@pytest.fixture(scope="module")
def table():
    return sizing.read_gmid()


def passing(**changes):
    values = dict(l_um=1.0, load_area_um2=80.0, gate_tau=2.5e-9, weakest_shift_mv=2.0, hf_ratio=0.9,
                  rise_ns=18.0, headroom_v=0.02, supply_ua=98.0, typical_supply_ua=98.0)
    values.update(changes)
    return SimpleNamespace(**values)


def point(offset, hf, rise, shift, cards=56):
    return SimpleNamespace(offset_mv=offset, hf_ratio=hf, rise_ns=rise, weakest_shift_mv=shift, rf_cards=cards)


# rules

def test_rules_pass_a_good_point(spec):
    assert sizing.check(passing(), spec) == []


@pytest.mark.parametrize("changes, words", [
    ({"l_um": 0.99}, "quad L"),
    ({"load_area_um2": 39.9}, "load area"),
    ({"gate_tau": 1.9e-9}, "RB (CC + Cgate)"),
    ({"gate_tau": 3.1e-9}, "RB (CC + Cgate)"),
    ({"weakest_shift_mv": 1.49}, "under 1.5 mV"),
    ({"weakest_shift_mv": 3.01}, "over 3 mV"),
    ({"hf_ratio": 0.749}, "hf ratio"),
    ({"rise_ns": 20.1}, "rise"),
    ({"headroom_v": -0.001}, "saturation"),
    ({"typical_supply_ua": 100.1}, "budget"),
    ({"supply_ua": 333.4}, "supply 333 uA"),
])
def test_rules_reject_just_past_each_limit(spec, changes, words):
    failures = sizing.check(passing(**changes), spec)
    assert len(failures) == 1
    assert words in failures[0]


@pytest.mark.parametrize("changes", [
    {"l_um": 1.0}, {"load_area_um2": 40.0}, {"gate_tau": 2.0e-9}, {"gate_tau": 3.0e-9},
    {"weakest_shift_mv": 1.5}, {"weakest_shift_mv": 3.0}, {"hf_ratio": 0.75}, {"rise_ns": 20.0},
])
def test_rules_keep_a_point_on_each_limit(spec, changes):
    assert sizing.check(passing(**changes), spec) == []


def test_limits_carry_the_margin(spec):
    assert spec.shift_floor_mv == pytest.approx(1.5)
    assert spec.hf_floor == pytest.approx(0.75)
    assert spec.rise_ceiling_ns == pytest.approx(20.0)
    assert spec.offset_limit_mv == pytest.approx(6.0)


# Pareto front and pick

@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_points_that_trade(order):
    lower_offset = point(8.0, 0.90, 18.0, 2.0)
    higher_hf = point(9.0, 0.95, 18.0, 2.0)
    front = sizing.pareto([lower_offset, higher_hf][::order])
    assert len(front) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_front_drops_a_dominated_point(order):
    better = point(8.0, 0.95, 17.0, 2.1)
    worse = point(8.5, 0.95, 17.0, 2.1)
    assert sizing.pareto([better, worse][::order]) == [better]


@pytest.mark.parametrize("order", [1, -1])
def test_front_reads_each_sense(order):
    stronger = point(8.0, 0.95, 17.0, 2.2)
    weaker = point(8.0, 0.95, 17.0, 2.1)
    assert sizing.pareto([stronger, weaker][::order]) == [stronger]
    faster = point(8.0, 0.95, 16.0, 2.1)
    slower = point(8.0, 0.95, 17.0, 2.1)
    assert sizing.pareto([faster, slower][::order]) == [faster]


@pytest.mark.parametrize("order", [1, -1])
def test_front_reads_the_card_count(order):
    fewer = point(8.0, 0.95, 17.0, 2.1, cards=56)
    more = point(8.0, 0.95, 17.0, 2.1, cards=248)
    assert sizing.pareto([fewer, more][::order]) == [fewer]
    cheaper = point(8.5, 0.95, 17.0, 2.1, cards=56)
    front = sizing.pareto([cheaper, more][::order])
    assert len(front) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_least_offset_above_the_target(order):
    strong_low = point(9.0, 0.95, 18.0, 2.05)
    strong_high = point(10.0, 0.97, 18.0, 2.5)
    weak = point(7.0, 0.99, 17.0, 1.8)
    chosen, _ = sizing.pick([strong_low, strong_high, weak][::order])
    assert chosen is strong_low


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_strongest_below_the_target(order):
    weaker = point(7.0, 0.99, 17.0, 1.6)
    stronger = point(8.0, 0.98, 18.0, 1.8)
    chosen, reason = sizing.pick([weaker, stronger][::order])
    assert chosen is stronger
    assert "strongest" in reason


def test_pick_refuses_an_empty_front():
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.pick([])


# rppd and the load fault

def test_fault_fraction_counts_the_heads():
    hand = (260 * 7.15 / 1.012 + 70) / (260 * 28.6 / 1.012 + 70)
    assert sizing.fault_fraction(1.0, 28.6) == pytest.approx(hand, rel=1e-9)
    assert round(sizing.fault_fraction(1.0, 28.6), 3) == 0.257


def test_fault_fraction_from_the_sizes_file():
    load = sizing.read_sizes()["load"]
    assert load["quarter_l_um"] == pytest.approx(load["l_um"] / 4, abs=sizing.RPPD_GRID)
    fraction = (sizing.rppd_unit(load["w_um"], load["quarter_l_um"]) / sizing.rppd_unit(load["w_um"], load["l_um"]))
    assert fraction == pytest.approx(sizing.fault_fraction(load["w_um"], load["l_um"]))
    assert 0.25 < fraction < 0.3


def test_fault_shift_by_hand():
    # 3 mV clean, 4 kohm cut to 1.1 kohm, 30 uS of quad, drains up 0.1 V
    clean = 1 / (1 / 4000 + 30e-6)
    faulted = 1 / (1 / 1100 + 30e-6 * math.exp(-1.06 * 0.1))
    hand = 3.0 * faulted / clean * math.exp(0.13 * 0.1) * 1.01
    assert sizing.fault_shift(3.0, 4000, 1100, 30e-6, 0.1, 0.13, -1.06, 1.01) == pytest.approx(hand, rel=1e-12)
    assert round(hand, 4) == 0.9182


def test_fault_shift_without_slopes_is_the_load_ratio():
    clean = 1 / (1 / 4000 + 30e-6)
    faulted = 1 / (1 / 1100 + 30e-6)
    assert sizing.fault_shift(3.0, 4000, 1100, 30e-6, 0.1, 0.0, 0.0, 1.0) == pytest.approx(3.0 * faulted / clean)


def test_fault_shift_grows_with_the_drain_step():
    low = sizing.fault_shift(3.0, 4000, 1100, 30e-6, 0.05, 0.13, -1.06, 1.0)
    high = sizing.fault_shift(3.0, 4000, 1100, 30e-6, 0.15, 0.13, -1.06, 1.0)
    assert low < high


def test_drain_slopes_of_every_ci_corner(spec):
    for corner in spec.corners:
        bend, conductance, capacitance = sizing.drain_slopes(corner.process, corner.temp)
        assert bend > 0 and conductance < 0 and capacitance < 0


@pytest.mark.parametrize("process, temp", [("sf", 27), ("tt", 85)])
def test_drain_slopes_refuse_a_corner_without_figures(process, temp):
    with pytest.raises(sizing.SizingError, match="no drain-voltage slopes"):
        sizing.drain_slopes(process, temp)


def test_table_check_fails_on_a_corner_without_drain_slopes(tmp_path, table):
    text = sizing.SPEC.read_text().replace('name = "tt_27c_1v20"\nprocess = "tt"\nvdd = 1.2\ntemp = 27',
                                           'name = "tt_85c_1v20"\nprocess = "tt"\nvdd = 1.2\ntemp = 85')
    assert "tt_85c_1v20" in text
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="no drain-voltage slopes for tt at 85 C"):
        sizing.check_table(table, sizing.read_spec(path))


def test_drain_slopes_against_ngspice(tmp_path):
    study = runpy.run_path(str(ROOT / "benches" / "study" / "drain_voltage.py"), run_name="study")
    args = SimpleNamespace(width=120.0, length=1.0, finger=2.0, build=tmp_path)
    slopes, worst, *_ = study["corner_figures"]("tt", 27, args)
    assert slopes == pytest.approx(sizing.DRAIN_SLOPES[("tt", 27)], abs=1.5e-3)
    assert worst < 0.02


@pytest.mark.parametrize("shift, verdict", [
    (1 / 1.08 - 1e-6, "yes"),
    (1 / 1.08 + 1e-6, "too close"),
    (1 / 0.92 - 1e-6, "too close"),
    (1 / 0.92 + 1e-6, "no"),
])
def test_fault_verdict_just_each_side_of_the_margin(shift, verdict):
    assert sizing.SHIFT_ERROR == 0.08
    assert sizing.fault_verdict(shift) == verdict


@pytest.mark.parametrize("shift", [float("nan"), float("inf")])
def test_fault_verdict_refuses_a_garbled_shift(shift):
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.fault_verdict(shift)


def test_rppd_model_against_ngspice(tmp_path):
    deck = tmp_path / "rppd.sp"
    deck.write_text(
        "rppd against the sizing model\n"
        ".lib cornerRES.lib res_wcs\n"
        "I1 0 a 10u\n"
        "X1 a 0 0 rppd w=2e-6 l=14.24e-6 b=0 m=1\n"
        ".control\n"
        "set num_threads=1\n"
        "foreach t -40 27 85\n"
        "  option temp=$t\n"
        "  op\n"
        "  print v(a)/10u\n"
        "end\n"
        ".endc\n"
        ".end\n")
    (tmp_path / ".spiceinit").write_text(
        (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit")
        .read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=environment)
    values = [float(value) for value in re.findall(r"v\(a\)/10u = (\S+)", done.stdout)]
    assert len(values) == 3, done.stdout + done.stderr
    for temp, value in zip((-40, 27, 85), values):
        assert sizing.rppd_unit(2.0, 14.24, "wcs", temp) == pytest.approx(value, rel=1e-3)


def test_rppd_length_lands_on_the_grid():
    length = sizing.rppd_length(1875.0, 2.0)
    assert round(length / sizing.RPPD_GRID, 6) == round(length / sizing.RPPD_GRID)
    assert sizing.rppd_unit(2.0, length) == pytest.approx(1875.0, abs=2.0)


def test_offset_terms_scale_with_area():
    small = sizing.rppd_mismatch(1.0, 10.0, 1)
    large = sizing.rppd_mismatch(4.0, 40.0, 1)
    assert small == pytest.approx(0.0057 * (1 - 70 / sizing.rppd_unit(1.0, 10.0)), rel=0.02)
    assert large < small / 4


# models

def test_single_pole_rise():
    load, cap = 7e3, 1.25e-12
    rise = sizing.step_rise(load, cap, 0.0, 0.0, 1e-12, 1e-18, 1e3)
    assert rise == pytest.approx(math.log(9) * load * cap, rel=1e-3)


def test_gate_feedback_slows_the_rise():
    plain = sizing.step_rise(7e3, 1.25e-12, 1e-3, 1e-16, 2e-12, 5e-17, 1.2e3)
    slow_gate = sizing.step_rise(7e3, 1.25e-12, 1e-3, 1e-16, 2e-12, 5e-17, 50e3)
    assert slow_gate > plain


@pytest.mark.parametrize("layout, table", [("fingers", "RF_FINGERS"), ("device", "RF_INPUT")])
def test_gate_amplitude_by_hand(layout, table):
    ratio, tau, _ = getattr(sizing, table)[1.0][10.0][120][4.2e9]
    cap = ratio * 0.4e-12
    omega = 2 * math.pi * 4.2e9
    resistance, reactance = tau / cap, 1 / (omega * cap)
    coupling = 1 / (omega * 1.5e-12)
    hand = math.hypot(resistance, reactance) / math.hypot(50 + resistance, reactance + coupling)
    assert abs(sizing.gate_amplitude(4.2e9, 1.5e-12, 1e12, 0.4e-12, 1.0, 120.0, 10.0, layout)) == pytest.approx(
        hand, rel=1e-6)
    assert abs(sizing.gate_amplitude(4.2e9, 1.5e-12, 1e3, 0.4e-12, 1.0, 120.0, 10.0, layout)) < hand


# RF input of the quad device

@pytest.mark.parametrize("layout, table", [("fingers", "RF_FINGERS"), ("device", "RF_INPUT")])
def test_rf_input_at_a_characterized_width(layout, table):
    figures = getattr(sizing, table)
    assert sizing.rf_input(1.0, 120.0, 4.2e9, 2.0, layout) == figures[1.0][2.0][120][4.2e9]
    assert sizing.rf_input(2.0, 20.0, 3.1e9, 10.0, layout) == figures[2.0][10.0][20][3.1e9]


@pytest.mark.parametrize("layout, table", [("fingers", "RF_FINGERS"), ("device", "RF_INPUT")])
def test_rf_input_interpolates_in_log_width(layout, table):
    figures = getattr(sizing, table)[1.0][5.0]
    low, high = figures[80][5.3e9], figures[120][5.3e9]
    middle = sizing.rf_input(1.0, math.sqrt(80 * 120), 5.3e9, 5.0, layout)
    for a, b, value in zip(low, high, middle):
        assert value == pytest.approx((a + b) / 2, rel=1e-9)


@pytest.mark.parametrize("l_um, w_um, finger_um, words", [
    (1.0, 7.9, 2.0, "W = 7.9 um"),
    (1.0, 120.1, 2.0, "W = 120.1 um"),
    (1.0, 19.9, 10.0, "W = 19.9 um"),
    (1.5, 64.0, 2.0, "L = 1.5 um"),
    (1.0, 64.0, 3.0, "3 um fingers"),
    (1.0, 64.0, 8.0, "8 um fingers"),
])
@pytest.mark.parametrize("layout", ["fingers", "device"])
def test_rf_input_refuses_a_size_just_outside(l_um, w_um, finger_um, words, layout):
    with pytest.raises(sizing.SizingError, match=re.escape(words)):
        sizing.rf_input(l_um, w_um, 4.2e9, finger_um, layout)


def test_rf_input_refuses_an_unknown_layout():
    with pytest.raises(sizing.SizingError, match="unknown netlist layout 'split'"):
        sizing.rf_input(1.0, 64.0, 4.2e9, 2.0, "split")


def test_rf_input_refuses_a_carrier_without_figures():
    with pytest.raises(sizing.SizingError, match="at 4 GHz"):
        sizing.rf_input(1.0, 64.0, 4.0e9, 2.0)


def test_table_check_fails_without_a_finger_width(monkeypatch, table, spec):
    figures = {length: {finger: rows for finger, rows in fingers.items() if finger != 10.0}
               for length, fingers in sizing.RF_FINGERS.items()}
    monkeypatch.setattr(sizing, "RF_FINGERS", figures)
    with pytest.raises(sizing.SizingError, match="no RF_FINGERS figures for 10 um fingers"):
        sizing.check_table(table, spec)


def test_table_check_fails_on_a_width_short_of_the_grid(monkeypatch, table, spec):
    figures = {length: {finger: dict(rows) for finger, rows in fingers.items()}
               for length, fingers in sizing.RF_INPUT.items()}
    del figures[1.0][5.0][120]
    monkeypatch.setattr(sizing, "RF_INPUT", figures)
    with pytest.raises(sizing.SizingError, match="no RF_INPUT figures for W = 120 um in 5 um fingers"):
        sizing.check_table(table, spec)


def test_table_check_fails_on_an_empty_table(monkeypatch, table, spec):
    monkeypatch.setattr(sizing, "RF_FINGERS", {})
    with pytest.raises(sizing.SizingError, match="RF_FINGERS holds no figures"):
        sizing.check_table(table, spec)


def test_wide_quad_device_shows_less_of_its_gate_at_the_carrier():
    for length, fingers in sizing.RF_INPUT.items():
        for finger, rows in fingers.items():
            ratios = [rows[width][4.2e9][0] for width in sorted(rows)]
            assert ratios == sorted(ratios, reverse=True), (length, finger)


# fingers and RF cards

@pytest.mark.parametrize("w_um, finger_um, ng", [(120.0, 2.0, 60), (120.0, 10.0, 12), (20.0, 10.0, 2),
                                                  (40.0, 5.0, 8)])
def test_quad_fingers_of_a_drawable_width(w_um, finger_um, ng):
    assert sizing.quad_fingers(w_um, finger_um) == ng


@pytest.mark.parametrize("w_um, finger_um, words", [
    (20.0, 3.0, "not a whole number of 3 um fingers"),
    (120.0, 10.000001 + 1e-5, "not a whole number"),
    (10.0, 2.0, "ng = 5, not even"),
    (50.0, 10.0, "ng = 5, not even"),
    (5.0, 10.0, "not a whole number"),
    (float("nan"), 2.0, "not a positive number"),
    (120.0, 0.0, "not a positive number"),
    (120.0, "2", "not a positive number"),
    (True, 2.0, "not a positive number"),
])
def test_quad_fingers_refuse_a_width_that_cannot_be_drawn(w_um, finger_um, words):
    with pytest.raises(sizing.SizingError, match=re.escape(words)):
        sizing.quad_fingers(w_um, finger_um)


def test_candidate_refuses_a_finger_that_does_not_divide_w():
    with pytest.raises(sizing.SizingError, match="not a whole number of 7 um fingers"):
        sizing.Candidate(120.0, 1.0, 7.0, 4000.0, 1.5e-12, 8)


@pytest.mark.parametrize("w_um, finger_um, split, one_card", [
    (120.0, 2.0, 248, 8), (120.0, 5.0, 104, 8), (120.0, 10.0, 56, 8), (20.0, 10.0, 16, 8),
])
def test_rf_cards_of_the_quad_and_its_dummies(w_um, finger_um, split, one_card):
    ng = sizing.quad_fingers(w_um, finger_um)
    assert sizing.rf_cards(ng) == split
    assert sizing.rf_cards(ng, "device") == one_card


def test_rf_cards_refuse_an_unknown_layout():
    with pytest.raises(sizing.SizingError, match="unknown netlist layout"):
        sizing.rf_cards(12, "merged")


def test_grid_holds_only_drawable_widths_of_every_finger(table):
    seen = {}
    for candidate in sizing.grid(table):
        assert candidate.ng % 2 == 0
        assert candidate.ng * candidate.finger_um == pytest.approx(candidate.w_um)
        seen.setdefault(candidate.finger_um, set()).add(candidate.w_um)
    assert sorted(seen) == sizing.GRID_FINGER_UM
    assert min(seen[10.0]) == 20.0 and 30.0 not in seen[10.0] and 120.0 in seen[10.0]
    assert min(seen[5.0]) == 10.0 and 15.0 not in seen[5.0]


def test_split_quad_predicts_less_shift_than_the_schematic(table, spec):
    design = sizing.draw(sizing.Candidate(120.0, 1.0, 2.0, 4000.0, 1.5e-12, 8), table, spec)
    split = sizing.evaluate(design, table, spec, "fingers")
    schematic = sizing.evaluate(design, table, spec, "device")
    for first, second in zip(split.corners, schematic.corners):
        assert first.shifts_mv["4g2"] < 0.85 * second.shifts_mv["4g2"]
        assert first.rise_ns == second.rise_ns
    assert split.rf_cards == 248 and schematic.rf_cards == 8
    assert split.offset_mv == schematic.offset_mv


@pytest.mark.parametrize("finger, layout", [(2.0, "device"), (10.0, "device"), (10.0, "fingers")])
def test_rf_input_against_ngspice(tmp_path, table, finger, layout):
    count = sizing.quad_fingers(120.0, finger)
    if layout == "device":
        cards = f"X1 d g s 0 sg13_lv_nmos w=120u l=1u ng={count} m=1 rfmode=1\n"
    else:
        cards = "".join(f"X1_{index} d g s 0 sg13_lv_nmos w={finger:g}u l=1u ng=1 m=1 rfmode=1\n"
                        for index in range(1, count + 1))
    deck = tmp_path / "input.sp"
    deck.write_text(
        "gate input of the quad device against the sizing figures\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        + cards +
        "Vg g 0 dc 0.5 ac 1\n"
        "Vd d 0 0.9\n"
        "Vs s 0 0.3\n"
        ".control\n"
        "set num_threads=1\n"
        "dc vg 0.4 0.7 0.5m\n"
        "meas dc bias find v(g) when i(vd)=-20u\n"
        "alter vg dc = $&bias\n"
        "ac lin 1 4.2e9 4.2e9\n"
        "let z = -1/i(vg)\n"
        "let resistance = real(z)\n"
        "let reactance = imag(z)\n"
        "print resistance reactance\n"
        ".endc\n"
        ".end\n")
    (tmp_path / ".spiceinit").write_text(
        (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit")
        .read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=environment)
    found = dict(re.findall(r"^(resistance|reactance) = (\S+)", done.stdout, re.M))
    assert len(found) == 2, done.stdout + done.stderr
    series_c = -1 / (2 * math.pi * 4.2e9 * float(found["reactance"]))
    cgg = table.at_density("sg13_lv_nmos", 1, "tt", 27, 1.0, 20e-6 / 120)["cgg_per_w"] * 120
    ratio, tau, _ = getattr(sizing, sizing.RF_TABLES[layout])[1.0][finger][120][4.2e9]
    assert series_c / cgg == pytest.approx(ratio, rel=0.01)
    assert float(found["resistance"]) * series_c == pytest.approx(tau, rel=0.02)


def test_table_returns_a_grid_point(table):
    row = next(row for row in table.sweep("sg13_lv_nmos", 1, "tt", 27, 1.0) if row["vgs_v"] == 0.3)
    values = table.at_density("sg13_lv_nmos", 1, "tt", 27, 1.0, row["id_per_w"])
    assert values["vgs_v"] == pytest.approx(0.3, abs=1e-6)
    assert values["d2id_per_w"] == pytest.approx(row["d2id_per_w"], rel=1e-6)


def test_table_refuses_a_density_outside_it(table):
    with pytest.raises(sizing.OutsideTable, match="ff, 85 C"):
        table.at_density("sg13_lv_nmos", 1, "ff", 85, 1.0, 1e-9)


def exponential_table(curvature_at=None):
    """One synthetic sweep with ID = I0 exp(VGS / 40 mV), every column consistent with it."""
    rows = []
    for step in range(8):
        vgs = 0.1 + 0.025 * step
        current = 1e-9 * math.exp(vgs / 0.04)
        curvature = current / 0.04 ** 2 if curvature_at is None else curvature_at(vgs)
        rows.append({"device": "sg13_lv_nmos", "rfmode": 1, "process": "tt", "temp_c": 27, "l_um": 1.0,
                     "vds_v": 0.6, "vgs_v": vgs, "id_per_w": current, "gm_id": 25.0, "gds_id": 0.5,
                     "cgg_per_w": 3e-15, "cgd_per_w": 0.5e-15, "d2id_per_w": curvature, "vth_v": 0.3})
    return sizing.Table(rows, "synthetic")


def test_curvature_between_grid_points_follows_the_exponential():
    vgs = 0.1 + 0.025 * 3.5
    current = 1e-9 * math.exp(vgs / 0.04)
    values = exponential_table().at_density("sg13_lv_nmos", 1, "tt", 27, 1.0, current)
    assert values["vgs_v"] == pytest.approx(vgs, abs=1e-12)
    assert values["d2id_per_w"] == pytest.approx(current / 0.04 ** 2, rel=1e-9)


def test_curvature_through_zero_falls_back_to_a_parabola():
    table = exponential_table(lambda vgs: 1e-3 * (vgs - 0.19))
    vgs = 0.1 + 0.025 * 3.5
    values = table.at_density("sg13_lv_nmos", 1, "tt", 27, 1.0, 1e-9 * math.exp(vgs / 0.04))
    assert values["d2id_per_w"] == pytest.approx(1e-3 * (vgs - 0.19), rel=1e-9)


# inputs

def test_missing_spec_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no specification file"):
        sizing.read_spec(tmp_path / "none.toml")


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.read_spec(path)


def test_spec_without_a_row_fails(tmp_path):
    text = (ROOT / "signoff" / "squarer-ci.limits.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text.replace('name = "hf_ratio"', 'name = "hf_ratio_renamed"'))
    with pytest.raises(sizing.SizingError, match="no \\[\\[spec\\]\\] row 'hf_ratio'"):
        sizing.read_spec(path)


def test_spec_with_a_bad_corner_fails(tmp_path):
    text = (ROOT / "signoff" / "squarer-ci.limits.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text.replace('res = "bcs"', 'res = "best"', 1))
    with pytest.raises(sizing.SizingError, match="res 'best'"):
        sizing.read_spec(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no gm/ID table"):
        sizing.read_gmid(tmp_path / "gmid.csv")


def test_garbled_table_fails(tmp_path):
    lines = (ROOT / "cupel" / "data" / "gmid.csv").read_text().splitlines()[:60]
    lines[10] = lines[10].replace(",0.6,", ",zero,")
    path = tmp_path / "gmid.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match="gm/ID table"):
        sizing.read_gmid(path)


def test_table_without_a_corner_fails(tmp_path, spec):
    lines = (ROOT / "cupel" / "data" / "gmid.csv").read_text().splitlines()
    kept = [line for line in lines if ",ss,85," not in line]
    path = tmp_path / "gmid.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(sizing.SizingError, match="no sweep of sg13_lv_nmos rfmode=1 at ss, 85 C"):
        sizing.check_table(sizing.read_gmid(path), spec)


def test_main_reports_a_missing_table(tmp_path, capsys):
    status = sizing.main(["--table", str(tmp_path / "gmid.csv"), "--sizes", str(tmp_path / "sizes.toml"),
                          "--report", str(tmp_path / "sizing.rst"), "--front", str(tmp_path / "front.csv")])
    assert status == 1
    assert "no gm/ID table" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


@pytest.mark.parametrize("key, change", [("ng", 2), ("ng", 1), ("finger_um", 0.5)])
def test_sizes_whose_fingers_do_not_make_w_fail(tmp_path, key, change):
    text = (ROOT / "cells" / "squarer" / "sizes.toml").read_text()
    found = re.search(rf"^{key} = (\S+)$", text, re.M)
    value = float(found.group(1)) + change
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(found.group(0), f"{key} = {int(value) if key == 'ng' else value}"))
    with pytest.raises(sizing.SizingError, match=r"\[quad\] .* not an even ng"):
        sizing.read_sizes(path)


def test_sizes_without_a_finger_width_fail(tmp_path):
    text = (ROOT / "cells" / "squarer" / "sizes.toml").read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"^finger_um = .*\n", "", text, flags=re.M))
    with pytest.raises(sizing.SizingError, match="finger_um is None"):
        sizing.read_sizes(path)


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "cells" / "squarer" / "sizes.toml").read_text().replace("[load]", "[loads]"))
    with pytest.raises(sizing.SizingError, match="no \\[load\\] section"):
        sizing.read_sizes(path)
    with pytest.raises(sizing.SizingError, match="no sizes file"):
        sizing.read_sizes(tmp_path / "none.toml")


# sizes into the schematic

def netlist(schematic, folder, lvs=False):
    tcl = "set undo_type memory; set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    name = "squarer.cdl" if lvs else "squarer.spice"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl, "-o", str(folder),
                    "-N", name, str(schematic)], check=True, capture_output=True, timeout=120, env=environment,
                   stdin=subprocess.DEVNULL)
    return (folder / name).read_text()


def test_sizes_round_trip_into_the_netlist(tmp_path, table, spec):
    design = sizing.draw(sizing.Candidate(20.0, 2.0, 2.0, 5500.0, 1.5e-12, 7), table, spec)
    result = sizing.evaluate(design, table, spec)
    sizes_path = tmp_path / "sizes.toml"
    sizing.write_sizes(result, sizing.evaluate(design, table, spec, "device"), spec, sizes_path)
    sizes = sizing.read_sizes(sizes_path)
    cell = tmp_path / "squarer"
    cell.mkdir()
    (cell / "squarer.sch").write_text(squarer_schematic.schematic(sizes))
    text = netlist(cell / "squarer.sch", tmp_path)

    assert re.search(r"^\.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS$", text, re.M)
    for name in ("M1", "M2", "M3", "M4"):
        assert re.search(rf"^X{name} \S+ \S+ TAIL VSS sg13_lv_nmos w=20u l=2u ng=10 m=1 rfmode=1$", text, re.M)
    assert re.search(r"^XMT TAIL REF VSS VSS sg13_lv_nmos w=28u l=1u ng=14 m=1$", text, re.M)
    load_l = sizes["load"]["l_um"]
    assert load_l == pytest.approx(design.load_l_um)
    assert len(re.findall(rf"^XRL[PN]\d \S+ \S+ VSS rppd w=2e-6 l={load_l:g}e-6 ", text, re.M)) == 8
    side = sizes["coupling"]["unit_um"]
    assert len(re.findall(rf"^XCC[PN]\d G[PN] IN[PN] cap_cmim w={side:g}e-6 l={side:g}e-6 m=1$", text, re.M)) == 8
    assert len(re.findall(r"^XCR\d GR VSS cap_cmim", text, re.M)) == sizes["replica"]["units"]
    gate_l = sizes["gate"]["l_um"]
    assert len(re.findall(rf"^XRB\w+ G[PNR] IBIAS VSS rppd w=1e-6 l={gate_l:g}e-6 ", text, re.M)) == 4
    assert "*.matched quad mos M1 M2 M3 M4" in text
    assert "*.matched loads rppd RLP1 RLP2 RLP3 RLP4 RLN1 RLN2 RLN3 RLN4" in text
    assert "*.matched coupling cmim CCP1 CCP2 CCP3 CCP4 CCN1 CCN2 CCN3 CCN4" in text


def test_cell_has_no_ideal_element_and_no_multiplier(tmp_path):
    text = netlist(ROOT / "cells" / "squarer" / "squarer.sch", tmp_path)
    body = text.split(".subckt squarer", 1)[1].split(".ends", 1)[0]
    devices = [line for line in body.splitlines()[1:] if line and not line.startswith(("*", "+", "."))]
    assert devices
    assert all(line.startswith("X") for line in devices)
    assert all(re.search(r"\bm=1\b", line) for line in devices if " m=" in line)
    lvs = netlist(ROOT / "cells" / "squarer" / "squarer.sch", tmp_path, lvs=True)
    assert re.search(r"^MM1 OUTN GP TAIL VSS rfnmos ", lvs, re.M)
    assert not re.search(r"expr_eng", lvs)


def test_committed_schematic_is_written_from_the_committed_sizes():
    text = squarer_schematic.schematic(sizing.read_sizes())
    assert (ROOT / "cells" / "squarer" / "squarer.sch").read_text() == text


def test_schematic_ports_match_the_symbol():
    symbol = (ROOT / "cells" / "squarer" / "squarer.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M)
    schematic = (ROOT / "cells" / "squarer" / "squarer.sch").read_text()
    ports = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\} .*lab=(\w+) sim_pinnumber=(\d+)\}", schematic, re.M)
    assert [name for name, _ in sorted(ports, key=lambda port: int(port[1]))] == pins
