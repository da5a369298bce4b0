"""The offset and mirror benches run on stand-in cells of level-1 devices with known errors."""

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"

MODEL = ".model nlevel1 nmos level=1 vto=0.3 kp=200u lambda={lam}\n"

PAIR = """.subckt pair_cc_test d1 d2 g1 g2 s vss
Vshift1 g1 x1 {shift1}
Vshift2 g2 x2 {shift2}
M1 d1 x1 s vss nlevel1 w=16u l=1u
M2 d2 x2 s vss nlevel1 w=16u l=1u
.ends
"""

QUAD = """.subckt quad_test outn outp gp gn gr tail vss
Vshift1 gp x1 {shift1}
Vshift2 gn x2 {shift2}
Vshift3 gr x3 {shift3}
Vshift4 gr x4 {shift4}
M1 outn x1 tail vss nlevel1 w=8u l=1u
M2 outn x2 tail vss nlevel1 w=8u l=1u
M3 outp x3 tail vss nlevel1 w=8u l=1u
M4 outp x4 tail vss nlevel1 w=8u l=1u
.ends
"""

MIRROR = """.subckt mirror_test in out vss
M1 in in vss vss nlevel1 w=4u l=1u
M2 out in vss vss nlevel1 w={width} l=1u
.ends
"""


def run(tmp_path, bench, cell, vdd=1.2):
    """Figures printed by a bench around a stand-in cell; a failed measure prints none."""
    title, _, body = (BENCHES / bench).read_text().partition("\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n.param vdd={vdd}\n{cell}{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def pair(shift1=0.0, shift2=0.0):
    return MODEL.format(lam=0.05) + PAIR.format(shift1=shift1, shift2=shift2)


def quad(shift1=0.0, shift2=0.0, shift3=0.0, shift4=0.0):
    return MODEL.format(lam=0.05) + QUAD.format(shift1=shift1, shift2=shift2, shift3=shift3, shift4=shift4)


def mirror(width, lam=0.0):
    return MODEL.format(lam=lam) + MIRROR.format(width=width)


# pair

@pytest.mark.parametrize("shift1, shift2, expected", [(1e-3, 0, 1.0), (0, 1e-3, -1.0)])
def test_pair_sign(tmp_path, shift1, shift2, expected):
    figures = run(tmp_path, "pair_cc_offset.sp", pair(shift1, shift2))
    assert figures["vos_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["vos_abs_mv"] == pytest.approx(abs(expected), abs=1e-3)


@pytest.mark.parametrize("shift1, shift2, expected", [(1e-3, 0, 1.0), (0, 1e-3, -1.0), (2e-6, 0, 2e-3)])
def test_pair_id_in_millivolts(tmp_path, shift1, shift2, expected):
    cell = pair(shift1, shift2).replace(".subckt pair_cc_test", ".subckt pair_id_test")
    figures = run(tmp_path, "pair_offset.sp", cell)
    assert figures["vos_mv"] == pytest.approx(expected, abs=2e-4)
    assert figures["vos_abs_mv"] == pytest.approx(abs(expected), abs=2e-4)


def test_pair_inside_sweep(tmp_path):
    assert run(tmp_path, "pair_cc_offset.sp", pair(29e-3))["vos_mv"] == pytest.approx(29.0, abs=1e-2)


@pytest.mark.parametrize("shift", [31e-3, -31e-3])
def test_pair_past_sweep_prints_nothing(tmp_path, shift):
    figures = run(tmp_path, "pair_cc_offset.sp", pair(shift))
    assert "vos_mv" not in figures
    assert "vos_abs_mv" not in figures


# quad

@pytest.mark.parametrize("shifts, expected", [
    ((1e-3, 1e-3, 0, 0), 1.0),
    ((0, 0, 1e-3, 1e-3), -1.0),
])
def test_quad_sign(tmp_path, shifts, expected):
    figures = run(tmp_path, "quad_offset.sp", quad(*shifts))
    assert figures["vos_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["vos_abs_mv"] == pytest.approx(abs(expected), abs=1e-3)


@pytest.mark.parametrize("shifts", [(1e-3, 0, 0, 0), (0, 1e-3, 0, 0)])
def test_quad_one_device_counts_half(tmp_path, shifts):
    # GN must follow GP: a shift in either device of the pair moves the offset alike
    assert run(tmp_path, "quad_offset.sp", quad(*shifts))["vos_mv"] == pytest.approx(0.5, abs=0.01)


def test_quad_inside_sweep(tmp_path):
    assert run(tmp_path, "quad_offset.sp", quad(29e-3, 29e-3))["vos_mv"] == pytest.approx(29.0, abs=1e-2)


@pytest.mark.parametrize("shift", [31e-3, -31e-3])
def test_quad_past_sweep_prints_nothing(tmp_path, shift):
    figures = run(tmp_path, "quad_offset.sp", quad(shift, shift))
    assert "vos_mv" not in figures
    assert "vos_abs_mv" not in figures


# mirror

@pytest.mark.parametrize("width, expected", [("16.8u", 5.0), ("15.2u", -5.0)])
def test_mirror_ratio(tmp_path, width, expected):
    figures = run(tmp_path, "mirror_ratio.sp", mirror(width))
    for name in ("ratio_err_pct", "ratio_err_mid_pct"):
        assert figures[name] == pytest.approx(expected, abs=1e-3)
    for name in ("ratio_err_abs_pct", "ratio_err_mid_abs_pct"):
        assert figures[name] == pytest.approx(abs(expected), abs=1e-3)


def test_mirror_output_conductance(tmp_path):
    lam, vdd = 0.1, 1.2
    figures = run(tmp_path, "mirror_ratio.sp", mirror("16u", lam), vdd)

    # level-1 diode voltage at 10 uA, by bisection
    beta = 200e-6 * 4
    low, high = 0.3, 1.0
    for _ in range(60):
        vgs = (low + high) / 2
        current = beta / 2 * (vgs - 0.3) ** 2 * (1 + lam * vgs)
        low, high = (vgs, high) if current < 10e-6 else (low, vgs)
    expected = 100 * ((1 + lam * vdd / 2) / (1 + lam * vgs) - 1)

    assert figures["ratio_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["ratio_err_mid_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["ratio_err_mid_pct"] > 0


def test_mirror_open_output(tmp_path):
    cell = MODEL.format(lam=0) + ".subckt mirror_test in out vss\nM1 in in vss vss nlevel1 w=4u l=1u\nRopen out vss 1e12\n.ends\n"
    figures = run(tmp_path, "mirror_ratio.sp", cell)
    assert figures["ratio_err_pct"] == pytest.approx(-100.0, abs=1e-3)
    assert figures["ratio_err_abs_pct"] == pytest.approx(100.0, abs=1e-3)
