import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from cupel import noise
from cupel.post import PostError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "noise"
SIZES = ["--sizes", str(CASES / "sizes.toml")]
NT = 2e-9
FMIN, FMAX = 3.125e6, 100e6
TSTART, TSTOP = 100e-9, 4.58e-6


def run_folder(tmp_path, tstop=None):
    """The case folder, with the deck's record ending at tstop."""
    folder = tmp_path / "noise"
    shutil.copytree(CASES, folder)
    if tstop is not None:
        deck = folder / "run.sp"
        text, count = re.subn(r"^let tstop = .*$", f"let tstop = {tstop!r}", deck.read_text(), flags=re.M)
        assert count == 1
        deck.write_text(text)
    return folder


def write_record(folder, sigma, tstop=TSTOP, seed=1):
    """White samples of rms sigma on the trnoise grid over the deck's window."""
    steps = numpy.arange(round(TSTART / NT), round(tstop / NT) + 1)
    values = numpy.random.default_rng(seed).normal(0.0, sigma, len(steps))
    rows = [f" {step * NT:.10e}  {value:.10e}  -8.0e-05  -1.0e-05" for step, value in zip(steps, values)]
    (folder / noise.RECORD_FILE).write_text("time vout i(vdd) i(vref)\n" + "\n".join(rows) + "\n")


def set_band(folder, **values):
    path = folder / noise.BAND_FILE
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1
    path.write_text(text)


def white_power(sigma):
    return 2 * sigma ** 2 * NT * (FMAX - FMIN)


# Welch estimate

def test_planted_white_record_gives_its_band_power(tmp_path):
    # 50 us of white noise holds about 5000 independent bins in the band, so 0.2 dB is several sigma
    folder = run_folder(tmp_path, tstop=50.1e-6)
    write_record(folder, 30e-6, tstop=50.1e-6)
    set_band(folder, pband=f"{white_power(30e-6):.6e}")
    result = noise.figures(folder)
    assert result["psd_error_db"] < 0.2
    assert result["pwelch"] == pytest.approx(white_power(30e-6), rel=0.05)


def test_welch_of_a_sine_puts_its_power_in_the_band():
    times = numpy.arange(0, 20e-6, NT)
    samples = 1e-3 * numpy.sin(2 * math.pi * 20e6 * times)
    estimate = noise.welch(samples, NT, 640)
    assert noise.band_power(estimate.freqs, estimate.psd, 15e6, 25e6) == pytest.approx(0.5e-6, rel=0.01)
    assert noise.band_power(estimate.freqs, estimate.psd, 30e6, 100e6) < 1e-3 * 0.5e-6


@pytest.mark.parametrize("db", [0.5, -0.5])
def test_error_is_a_magnitude(tmp_path, db):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    measured = noise.figures(folder)["pwelch"]
    set_band(folder, pband=f"{measured / 10 ** (db / 10):.9e}")
    result = noise.figures(folder)
    assert result["signed_db"] == pytest.approx(db, abs=1e-6)
    assert result["psd_error_db"] == pytest.approx(0.5, abs=1e-6)


def test_record_shorter_than_one_segment_fails(tmp_path):
    # one segment is 4 bins below 3.125 MHz, 1.28 us
    folder = run_folder(tmp_path, tstop=TSTART + 1.27e-6)
    write_record(folder, 30e-6, tstop=TSTART + 1.27e-6)
    with pytest.raises(PostError, match="shorter than one segment"):
        noise.figures(folder)


@pytest.mark.parametrize("samples, passes", [(1600, True), (1599, False)])
def test_fewest_segments(tmp_path, samples, passes):
    # 640-sample segments with a hop of 320 need 1600 samples for four
    tstop = TSTART + (samples - 1) * NT
    folder = run_folder(tmp_path, tstop=tstop)
    write_record(folder, 30e-6, tstop=tstop)
    if passes:
        assert noise.figures(folder)["segments"] == noise.MIN_SEGMENTS
    else:
        with pytest.raises(PostError, match="holds 3 segments"):
            noise.figures(folder)


@pytest.mark.parametrize("fmax, passes", [("2.5E+08", True), ("2.501E+08", False)])
def test_band_up_to_nyquist(tmp_path, fmax, passes):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    set_band(folder, fmax=fmax)
    if passes:
        assert noise.figures(folder)["psd_error_db"] >= 0
    else:
        with pytest.raises(PostError, match="past the record's Nyquist"):
            noise.figures(folder)


def test_trnoise_grid_must_be_the_tran_step(tmp_path):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    set_band(folder, nt="1E-09")
    with pytest.raises(PostError, match="is not the trnoise sample time"):
        noise.figures(folder)


@pytest.mark.parametrize("grid, passes", [("1E-06", True), ("1.1E-06", False)])
def test_noise_and_ac_grids_must_agree(tmp_path, grid, passes):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    set_band(folder, grid=grid)
    if passes:
        noise.figures(folder)
    else:
        with pytest.raises(PostError, match="frequencies differ"):
            noise.figures(folder)


# Missing and garbled inputs

@pytest.mark.parametrize("name", [noise.BAND_FILE, noise.RECORD_FILE, "run.sp"])
def test_missing_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    (folder / name).unlink()
    with pytest.raises(PostError, match="not found"):
        noise.figures(folder)


@pytest.mark.parametrize("old, new, words", [
    ("pband = 2.89403E-08", "pband = 2.89403F-08", "unparsed value"),
    ("pband = 2.89403E-08", "pband 2.89403E-08", "expected 'name = value'"),
    ("pband = 2.89403E-08", "", "no pband"),
    ("fmin = 3.125E+06", "fmin = 3.125E+06\nfmin = 3.125E+06", "given twice"),
    ("pband = 2.89403E-08", "pband = nan", "not a finite number"),
    ("pband = 2.89403E-08", "pband = inf", "not a finite number"),
    ("pband = 2.89403E-08", "pband = 0", "band power 0"),
    ("fmin = 3.125E+06", "fmin = 2E+08", "band from"),
])
def test_garbled_band_file_fails(tmp_path, old, new, words):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    path = folder / noise.BAND_FILE
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(PostError, match=re.escape(words)):
        noise.figures(folder)


def test_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    path = folder / noise.RECORD_FILE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="unparsed value"):
        noise.figures(folder)


def test_cut_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    path = folder / noise.RECORD_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(PostError, match="ends at"):
        noise.figures(folder)


# Command line

def test_clean_run_prints_the_figure(tmp_path, capsys):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    assert noise.main(["--dir", str(folder), *SIZES]) == 0
    out = capsys.readouterr().out
    assert re.fullmatch(r"psd_error_db = \d\S*\n", out)


def test_netlist_without_rfmode_on_m1_prints_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path)
    write_record(folder, 30e-6)
    shutil.copy(CASES / "m1_no_rfmode.spice", folder / "cells.spice")
    assert noise.main(["--dir", str(folder), *SIZES]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rfmode rule failed" in captured.err and "M1" in captured.err


def test_broken_run_prints_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert noise.main(["--dir", str(folder), *SIZES]) == 1
    assert capsys.readouterr().out == ""


def test_case_deck_carries_the_control_block_of_the_bench():
    schematic = (ROOT / "benches" / "noise.sch").read_text()
    block = schematic[schematic.index("C {code_shown.sym}"):]
    control = block[block.index('value="') + len('value="'): block.rindex('"}')].strip("\n")
    assert control in (CASES / "run.sp").read_text()


# The bench's control block around a stand-in squarer of two 4 kohm loads, whose
# output noise is known: 4kT/R into each output through R || 1 pF

def standin_deck(tmp_path, tstop):
    environment = {name: value for name, value in os.environ.items() if not name.startswith(("MAKE", "MFLAGS"))}
    subprocess.run(["make", "-s", "--no-print-directory", "build/benches/noise.spice"], cwd=ROOT, check=True,
                   env=environment, capture_output=True, timeout=300)
    text = (ROOT / "build" / "benches" / "noise.spice").read_text()
    text, count = re.subn(r"(?ms)^\.subckt squarer .*?^\.ends\s*$\n", "", text)
    assert count == 1
    text, count = re.subn(r"^let tstop = .*$", f"let tstop = {tstop!r}", text, flags=re.M)
    assert count == 1
    title, _, body = text.partition("\n")
    cell = ".subckt squarer INP INN OUTP OUTN IBIAS VDD VSS\nRLP VDD OUTP 4k\nRLN VDD OUTN 4k\nRB IBIAS VSS 50k\n.ends\n"
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.2\n{cell}{body}")
    shutil.copy(CASES / "cells.spice", tmp_path / "cells.spice")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    return tmp_path


def test_bench_on_a_standin_matches_the_hand_calculation(tmp_path):
    folder = standin_deck(tmp_path, 100.1e-6)
    band = noise.read_band(folder / noise.BAND_FILE)
    kt = 1.380649e-23 * 300.15
    resistance, corner = 4e3, 1 / (2 * math.pi * 4e3 * 1e-12)
    expected = 2 * 4 * kt * resistance * corner * (math.atan(FMAX / corner) - math.atan(FMIN / corner))
    assert band.pband == pytest.approx(expected, rel=2e-3)
    # the white level carries the band's mean trnoise droop, about 5 %
    assert band.values["white"] == pytest.approx(4 * kt / resistance * 1.05, rel=0.03)
    assert band.values["flicker"] >= 0

    # 100 us: the spread is about 0.06 dB
    result = noise.figures(folder)
    assert result["psd_error_db"] < 0.3
    assert noise.steps(folder) > 200000
