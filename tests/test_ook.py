import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from cupel import ook, post, variants

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ook"
RFCHECK = Path(__file__).parent / "cases" / "post" / "rfcheck"
SIZES = ["--sizes", str(RFCHECK / "sizes.toml")]
DECK = ROOT / "build" / "benches" / "ook.spice"

sys.path.insert(0, str(ROOT / "benches" / "study"))
from kit_ngspice import run_deck  # noqa: E402

planted_spec = importlib.util.spec_from_file_location("ook_planted", CASES / "planted.py")
planted = importlib.util.module_from_spec(planted_spec)
planted_spec.loader.exec_module(planted)


def run_folder(tmp_path, variant=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    if variant:
        shutil.copy(CASES / "variants" / f"{variant}.txt", folder / ook.WAVEFORM)
    return folder


def two_bits(tmp_path, name="long", **peaks):
    folder = tmp_path / name
    shutil.copytree(CASES / "run", folder)
    (folder / "run.sp").write_text(planted.deck(bits=2, bit="100n"))
    (folder / ook.WAVEFORM).write_text(planted.bits(**peaks))
    return folder


def test_planted_files_are_the_generators():
    for path, content in planted.files().items():
        assert path.read_text() == content, f"{path} differs, rerun python3 tests/cases/ook/planted.py"


# peak

def test_peak_above_the_baseline(tmp_path):
    assert ook.figures(run_folder(tmp_path)) == {"peak_mv": pytest.approx(0.6, abs=1e-9)}


def test_peak_just_inside_the_guard_before_the_end(tmp_path):
    assert ook.figures(run_folder(tmp_path, "peak_1p05_periods_before_end"))["peak_mv"] == pytest.approx(0.6)


@pytest.mark.parametrize("variant", ["peak_0p95_periods_before_end", "rising_at_end"])
def test_peak_at_the_end_of_the_record_fails(tmp_path, variant):
    with pytest.raises(ook.OokError, match="within one carrier period of the end of its record at 10 ns, so the "
                                           "peak is not reached"):
        ook.figures(run_folder(tmp_path, variant))


@pytest.mark.parametrize("first, second", [(0.6e-3, 0.5e-3), (0.5e-3, 0.6e-3)])
def test_larger_of_two_bumps_is_the_peak(tmp_path, first, second):
    folder = run_folder(tmp_path)
    (folder / ook.WAVEFORM).write_text(planted.wave(lambda time: planted.pulse(
        time, planted.START, planted.START + 0.5e-9, first) + planted.pulse(
        time, planted.START + 1e-9, planted.START + 1.5e-9, second - first * math.exp(-1 / 5))))
    assert ook.figures(folder)["peak_mv"] == pytest.approx(max(first, second) * 1e3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.01, 0.5), (0.5, 1.01)])
def test_deeper_of_two_dips_is_judged(tmp_path, first, second):
    folder = run_folder(tmp_path)

    def shape(time):
        return (planted.pulse(time, planted.START + 1e-9, planted.START + 2e-9)
                - planted.triangle(time, planted.START + 0.25e-9, 0.125e-9, first * planted.PEAK)
                - planted.triangle(time, planted.START + 0.625e-9, 0.125e-9, second * planted.PEAK))
    (folder / ook.WAVEFORM).write_text(planted.wave(shape))
    with pytest.raises(ook.OokError, match="0.606 mV below its baseline and only 0.6 mV above it"):
        ook.figures(folder)


# baseline

def test_baseline_drift_just_under_the_limit_passes(tmp_path):
    assert ook.figures(run_folder(tmp_path, "baseline_drift_0p49pct"))["peak_mv"] == pytest.approx(0.6 / 0.9951)


def test_baseline_drift_just_over_the_limit_fails(tmp_path):
    with pytest.raises(ook.OokError, match=r"baseline not flat, .* differ by 3.076 uV against 3.015 uV allowed"):
        ook.figures(run_folder(tmp_path, "baseline_drift_0p51pct"))


# sense and size

def test_negative_going_response_fails(tmp_path):
    with pytest.raises(ook.OokError, match="0.6 mV below its baseline .* negative-going"):
        ook.figures(run_folder(tmp_path, "negative_going"))


def test_dip_just_under_the_peak_passes(tmp_path):
    assert ook.figures(run_folder(tmp_path, "dip_0p99_of_peak"))["peak_mv"] == pytest.approx(0.6)


def test_dip_just_over_the_peak_fails(tmp_path):
    with pytest.raises(ook.OokError, match="0.606 mV below its baseline and only 0.6 mV above it"):
        ook.figures(run_folder(tmp_path, "dip_1p01_of_peak"))


def test_response_just_over_the_floor_passes(tmp_path):
    assert ook.figures(run_folder(tmp_path, "peak_0p0101mv"))["peak_mv"] == pytest.approx(0.0101)


def test_response_just_under_the_floor_fails(tmp_path):
    with pytest.raises(ook.OokError, match="rises by 0.0099 mV, below the 0.01 mV"):
        ook.figures(run_folder(tmp_path, "peak_0p0099mv"))


# missing and garbled input

def test_missing_waveform_prints_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / ook.WAVEFORM).unlink()
    assert ook.main(["--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "ook.txt not found" in output.err


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("i(vref)", "i(vbias)", 1), "header"),
    (lambda text: text.replace(" 1e-05 -8e-05", " 1e-05x -8e-05", 1), "line 2: unparsed value"),
    (lambda text: text.replace(" 1e-05 -8e-05", " nan -8e-05", 1), "line 2: value is not finite"),
    (lambda text: text[: len(text) // 2 + 5], r"ook.txt line \d+: \d values|ends at"),
    (lambda text: "", "header"),
])
def test_garbled_waveform_fails(tmp_path, change, words):
    folder = run_folder(tmp_path)
    path = folder / ook.WAVEFORM
    path.write_text(change(path.read_text()))
    with pytest.raises(post.PostError, match=words):
        ook.figures(folder)


@pytest.mark.parametrize("old, new, words", [
    (" ton=5n", "", "no numeric .param ton"),
    ("fc=4e9", "fc=4x9", "no numeric .param fc"),
    ("let step = 1/(20*4e9)", "let step = 1/(19.9*4e9)", "more than the 12.5 ps of 20 points per carrier period"),
    ("wrdata ook.txt", "wrdata other.txt", "the deck writes no ook.txt"),
    ("ton=5n", "ton=4.9n", "leaves less than the 5 ns baseline"),
])
def test_garbled_deck_fails(tmp_path, old, new, words):
    folder = run_folder(tmp_path)
    deck = folder / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new, 1))
    with pytest.raises(post.PostError, match=words.replace("(", r"\(").replace(")", r"\)").replace("*", r"\*")):
        ook.figures(folder)


# rfmode rule first

@pytest.mark.parametrize("device", ["XM1", "XM2", "XM3", "XM4"])
def test_post_fails_without_rfmode_on_one_quad_device(tmp_path, capsys, device):
    folder = run_folder(tmp_path)
    cells = folder / "cells.spice"
    lines = [line.replace(" rfmode=1", "") if line.startswith(f"{device} ") else line
             for line in cells.read_text().splitlines()]
    cells.write_text("\n".join(lines) + "\n")
    assert ook.main(["--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{device} (gate" in output.err and "rfmode" in output.err


def test_post_prints_the_peak_of_a_clean_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert ook.main(SIZES) == 0
    output = capsys.readouterr()
    assert output.out == "peak_mv = 0.6\n"
    assert "rfmode=1 on XM1 XM2 XM3 XM4" in output.err


# two bits, and the long form against the short

def test_second_bit_is_read_against_its_own_baseline(tmp_path):
    result = ook.figures(two_bits(tmp_path, second=0.5e-3))
    assert result == {"peak_mv": pytest.approx(0.6), "peak2_mv": pytest.approx(0.5)}


@pytest.mark.parametrize("first, second, words", [
    (0.6e-3 * 1.0049, 0.6e-3 * 1.0049, None),
    (0.6e-3 * 1.0051, 0.6e-3 * 1.0051, "moves peak_mv by"),
    (0.6e-3 * 0.9949, 0.6e-3 * 0.9949, "moves peak_mv by"),
    (0.6e-3, 0.6e-3 * 1.0009, None),
    (0.6e-3, 0.6e-3 * 1.0011, "second bit's peak differs"),
    (0.6e-3, 0.6e-3 * 0.9989, "second bit's peak differs"),
])
def test_long_form_against_the_short(tmp_path, first, second, words):
    short, long = run_folder(tmp_path), two_bits(tmp_path, first=first, second=second)
    if words is None:
        lines = ook.compare(short, long)
        assert lines[0] == "short form: peak_mv = 0.6"
    else:
        with pytest.raises(ook.OokError, match=words):
            ook.compare(short, long)


def test_long_form_needs_a_second_bit(tmp_path):
    with pytest.raises(ook.OokError, match="holds one pulse"):
        ook.compare(run_folder(tmp_path), run_folder(tmp_path / "other"))


# stimulus of the bench, run alone

def bench_stimulus():
    if not DECK.is_file():
        pytest.fail(f"{DECK} not found, run make benches")
    return ook.stimulus(DECK.read_text()), post.deck_params(DECK)


@pytest.fixture(scope="module")
def stimulus_runs(tmp_path_factory):
    """Open-circuit source of the bench at its own step and at five times finer."""
    subcircuits, params = bench_stimulus()
    stop = params["ton"] + 3e-9
    waves = {}
    for points in (20, 100):
        step = 1 / (points * params["fc"])
        deck = "\n".join([
            "* ook stimulus alone", subcircuits.rstrip(), "xstim INP INN ook_source",
            ".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
            "wrdata stimulus.txt v(inp) v(inn) v(xstim.voc)", ".endc", ".end", ""])
        folder = tmp_path_factory.mktemp(f"stimulus_{points}")
        code, log = run_deck(folder, deck)
        assert code == 0, log[-2000:]
        waves[points] = numpy.loadtxt(folder / "stimulus.txt", skiprows=1)
    return waves, params


@pytest.mark.parametrize("points", [20, 100])
def test_stimulus_peak_is_33p78_mv(stimulus_runs, points):
    waves, params = stimulus_runs
    wave = waves[points]
    differential = wave[:, 1] - wave[:, 2]
    assert numpy.abs(differential).max() == pytest.approx(33.78e-3, rel=0.01)
    assert numpy.abs(wave[:, 3]).max() == pytest.approx(33.78e-3, rel=0.01)
    assert numpy.abs(differential - wave[:, 3]).max() < 1e-9
    assert numpy.abs(wave[:, 1] + wave[:, 2]).max() < 1e-9


def test_stimulus_is_quiet_before_the_pulse(stimulus_runs):
    waves, params = stimulus_runs
    wave = waves[100]
    assert numpy.abs(wave[wave[:, 0] <= params["ton"], 3]).max() == 0.0
    late = wave[wave[:, 0] >= params["ton"] + 2.5e-9, 3]
    assert numpy.abs(late).max() < 0.01 * 33.78e-3


def filter_response(tmp_path, filter_text):
    deck = "\n".join([
        "* ook band-pass alone", filter_text.rstrip(), "VIN IN 0 dc 0 ac 1", "xfilt IN OUT ook_filter",
        ".control", "set wr_singlescale", "set wr_vecnames", "ac lin 9001 1e9 10e9",
        "let gain = mag(v(out))", "wrdata filter.txt gain", ".endc", ".end", ""])
    code, log = run_deck(tmp_path, deck)
    assert code == 0, log[-2000:]
    data = numpy.loadtxt(tmp_path / "filter.txt", skiprows=1)
    return data[:, 0], data[:, 1]


def butterworth(frequency, low=3.1e9, high=5.3e9):
    """Fourth-order Butterworth band-pass from the second-order low-pass prototype, 1/2 in the passband."""
    centre = math.sqrt(low * high)
    normalised = (frequency / centre - centre / frequency) * centre / (high - low)
    return 0.5 / numpy.sqrt(1 + normalised ** 4)


def band_edges(frequencies, gains):
    """-3 dB points against the largest gain of the sweep, interpolated in dB."""
    level = 20 * numpy.log10(gains / gains.max()) + 10 * math.log10(2)
    crossings = numpy.nonzero(numpy.diff(numpy.sign(level)))[0]
    if len(crossings) != 2:
        raise AssertionError(f"{len(crossings)} crossings of -3 dB, expected 2")
    edges = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        edges.append(frequencies[index] + share * (frequencies[index + 1] - frequencies[index]))
    return edges


EDGE_TOLERANCE = 0.001


def check_filter(frequencies, gains):
    low, high = band_edges(frequencies, gains)
    assert low == pytest.approx(3.1e9, rel=EDGE_TOLERANCE)
    assert high == pytest.approx(5.3e9, rel=EDGE_TOLERANCE)
    assert gains.max() == pytest.approx(0.5, rel=1e-3)
    assert numpy.abs(20 * numpy.log10(gains / butterworth(frequencies))).max() < 0.05


def test_band_edges_of_the_bench_filter(tmp_path):
    subcircuits, _ = bench_stimulus()
    frequencies, gains = filter_response(tmp_path, subcircuits)
    low, high = band_edges(frequencies, gains)
    assert low == pytest.approx(3.1e9, rel=1e-4)
    assert high == pytest.approx(5.3e9, rel=1e-4)
    check_filter(frequencies, gains)


@pytest.mark.parametrize("old, new", [
    ("L1 A B {l1}", "L1 A B {l2}"), ("C1 B OUT {c1}", "C1 B OUT {c2}"),
    ("L2 OUT 0 {l2}", "L2 OUT 0 {l1}"), ("C2 OUT 0 {c2}", "C2 OUT 0 {c1}"),
    ("L1 A B {l1}", "L1 A B {1.01*l1}"), ("C1 B OUT {c1}", "C1 B OUT {1.01*c1}"),
    ("L2 OUT 0 {l2}", "L2 OUT 0 {1.01*l2}"), ("C2 OUT 0 {c2}", "C2 OUT 0 {1.01*c2}"),
    ("RL OUT 0 {r0}", "RL OUT 0 {1.05*r0}"),
])
def test_filter_check_catches_a_swapped_or_scaled_element(tmp_path, old, new):
    subcircuits, _ = bench_stimulus()
    assert old in subcircuits
    frequencies, gains = filter_response(tmp_path, subcircuits.replace(old, new, 1))
    with pytest.raises(AssertionError):
        check_filter(frequencies, gains)


def test_variants_read_the_ook_figures(tmp_path):
    assert variants.bench_figures("ook", run_folder(tmp_path)) == {"peak_mv": pytest.approx(0.6)}
