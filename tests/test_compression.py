import math
import re
import shutil
from pathlib import Path

import pytest

from cupel import compression, compression_report, post, variants

CASES = Path(__file__).parent / "cases" / "compression"
TABLES = CASES / "tables"
SIZES = ["--sizes", str(Path(__file__).parent / "cases" / "post" / "rfcheck" / "sizes.toml")]
LEVEL_FILE = "compression_m{0:g}.txt"
ZERO_MV = 0.4


def table(name):
    """Planted (dBm, shift in V) rows of a table file."""
    rows = []
    for line in (TABLES / f"{name}.txt").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            rows.append((float(words[0]), float(words[1]) * 1e-3))
    return rows


def points(name):
    return [compression.Point(dbm, shift) for dbm, shift in table(name)]


def vp(dbm):
    return math.sqrt(8 * compression.SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def deck_text(levels):
    """The bench's control block at the case's 0.1 ns step, one run per level in dBm."""
    blocks = ["alterparam vp=0\nreset\ntran 0.1n 50n 40n 0.1n\nlet vout = v(outp) - v(outn)\n"
              "wrdata compression_zero.txt vout i(vdd) i(vref)\n"]
    for dbm in levels:
        blocks.append(f"alterparam vp={vp(dbm):.9g}\nreset\nlet step = 0.1n\ntran $&step 50n 40n $&step\n"
                      f"let vout = v(outp) - v(outn)\nwrdata {LEVEL_FILE.format(-dbm)} vout i(vdd) i(vref)\n")
    return ("* compression testbench deck, control block of benches/compression.sch at 0.1 ns, written by plant() of tests/test_compression.py\n"
            ".include cells.spice\n.param vp=0 freq=4.2e9\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(blocks) + ".endc\n.end\n")


def write_wave(path, level, drift=0.0):
    """101 samples from 40 to 50 ns at level, with a 200 MHz ripple of whole periods in each half."""
    lines = [" time              vout              i(vdd)            i(vref)"]
    for index in range(101):
        time = 40e-9 + index * 0.1e-9
        ripple = 0.1 * abs(level - ZERO_MV * 1e-3) * math.sin(2 * math.pi * index / 50)
        value = level + ripple + drift * (index / 100 - 0.5)
        lines.append(f"  {time:.10e}  {value:.10e}  -7.8000000000e-05  -1.0000000000e-05")
    path.write_text("\n".join(lines) + "\n")


def plant(folder, name):
    """A run folder with the deck and waveforms of a planted table."""
    folder.mkdir(parents=True, exist_ok=True)
    if folder.resolve() != CASES.resolve():
        shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    rows = table(name)
    (folder / "run.sp").write_text(deck_text([dbm for dbm, _ in rows]))
    write_wave(folder / "compression_zero.txt", ZERO_MV * 1e-3)
    for dbm, shift in rows:
        write_wave(folder / LEVEL_FILE.format(-dbm), ZERO_MV * 1e-3 + shift)
    return folder


def case(tmp_path):
    folder = tmp_path / "compression"
    shutil.copytree(CASES, folder, ignore=shutil.ignore_patterns("tables"))
    return folder


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# the figure from planted shift tables

@pytest.mark.parametrize("name, p1db", [("bench", -16.4), ("above_25", -24.9), ("below_25", -25.1)])
def test_compression_through_one_db(name, p1db):
    result = compression.deviation_point(points(name))
    assert result.p1db == pytest.approx(p1db, abs=1e-6)
    assert result.direction == -1
    assert 10 ** ((2 * -45 + result.offset) / 20) == pytest.approx(0.09e-3)


def test_expansion_finds_the_plus_one_db_crossing():
    result = compression.deviation_point(points("expands"))
    assert result.p1db == pytest.approx(-18.8, abs=1e-6)
    assert result.direction == 1


@pytest.mark.parametrize("name, direction", [("expands_first", 1), ("compresses_first", -1)])
def test_the_first_departure_counts_in_either_order(name, direction):
    result = compression.deviation_point(points(name))
    assert result.p1db == pytest.approx(-19.6, abs=1e-6)
    assert result.direction == direction


@pytest.mark.parametrize("name, words", [
    ("few_fit_levels", "2 level(s) at or below -35 dBm, and the tangent needs 3"),
    ("no_departure", "no level departs from the tangent by 1 dB; the sweep ends at -13 dBm, -0.900 dB off it"),
    ("fit_apart", "the level at -42 dBm lies +0.1000 dB off the tangent"),
    ("not_rising", "the levels are not strictly rising: -19 dBm follows -18 dBm"),
    ("negative", "the shift at -42 dBm is -0.1796 mV"),
    ("wide_bracket", "the departure lies between -39 and -20 dBm"),
])
def test_tables_that_give_no_figure(name, words):
    with pytest.raises(compression.CompressionError, match=re.escape(words)):
        compression.deviation_point(points(name))


def test_equal_levels_are_not_rising():
    rows = points("bench")
    rows[5].dbm = rows[4].dbm
    with pytest.raises(compression.CompressionError, match="not strictly rising"):
        compression.deviation_point(rows)


def scaled(point, decibels):
    point.shift *= 10 ** (decibels / 20)


@pytest.mark.parametrize("apart, passes", [(0.049, True), (0.051, False)])
def test_lowest_levels_just_inside_and_past_the_fit_tolerance(apart, passes):
    """The second and third levels moved apart each way, so their mean stays and each lies apart off it."""
    rows = points("bench")
    scaled(rows[1], apart)
    scaled(rows[2], -apart)
    if passes:
        assert compression.deviation_point(rows).p1db == pytest.approx(-16.4, abs=1e-6)
    else:
        with pytest.raises(compression.CompressionError, match=r"-42 dBm lies \+0\.0510 dB off the tangent"):
            compression.deviation_point(rows)


@pytest.mark.parametrize("last, passes", [(-0.999, False), (-1.001, True)])
def test_last_level_just_short_of_and_past_one_db(last, passes):
    rows = points("no_departure")
    scaled(rows[-1], last + 0.9)
    if passes:
        result = compression.deviation_point(rows)
        assert result.p1db == pytest.approx(-14 + 0.2 / 0.201, abs=1e-6)
    else:
        with pytest.raises(compression.CompressionError, match="-0.999 dB off it"):
            compression.deviation_point(rows)


@pytest.mark.parametrize("lowest, passes", [(-18.0, True), (-18.01, False)])
def test_levels_either_side_of_the_departure_at_and_past_two_db(lowest, passes):
    """-17 dBm left out, so -18 dBm (or just under it, with the same shift) and -16 dBm bracket the departure."""
    rows = [point for point in points("bench") if point.dbm != -17]
    next(point for point in rows if point.dbm == -18).dbm = lowest
    if passes:
        assert compression.deviation_point(rows).p1db == pytest.approx(-18 + 0.3 / 0.4 * 2, abs=1e-6)
    else:
        with pytest.raises(compression.CompressionError, match="between -18.01 and -16 dBm"):
            compression.deviation_point(rows)


@pytest.mark.parametrize("third, passes", [(-35.0, True), (-34.99, False)])
def test_third_fit_level_at_and_past_the_ceiling(third, passes):
    rows = points("few_fit_levels")
    scaled(rows[2], 2 * (third - rows[2].dbm))
    rows[2].dbm = third
    if passes:
        assert compression.deviation_point(rows).p1db == pytest.approx(-16.4, abs=1e-6)
    else:
        with pytest.raises(compression.CompressionError, match="2 level"):
            compression.deviation_point(rows)


def test_available_power():
    assert compression.available_dbm(0.03) == pytest.approx(-29.488, abs=1e-3)
    assert compression.available_dbm(vp(-45)) == pytest.approx(-45)


# the figure from the run folder

def test_case_run_gives_the_planted_point(tmp_path):
    result = compression.sweep(case(tmp_path))
    assert result.p1db == pytest.approx(-16.4, abs=1e-4)
    assert [round(point.dbm, 6) for point in result.points] == [row[0] for row in table("bench")]


def test_post_prints_the_figure_and_the_levels(tmp_path, capsys):
    assert compression.main(["--dir", str(case(tmp_path)), *SIZES]) == 0
    output = capsys.readouterr()
    assert output.out == "p1db_dbm = -16.4\n"
    assert "post: rfmode=1 on XM1 XM2 XM3 XM4" in output.err
    assert re.search(r"post:\s+-16\.000\s+62\.986\s+-1\.1000", output.err)


@pytest.mark.parametrize("name, value", [("above_25", "-24.9"), ("below_25", "-25.1")])
def test_post_prints_a_point_near_the_limit_as_it_is(tmp_path, capsys, name, value):
    folder = plant(tmp_path / name, name)
    assert compression.main(["--dir", str(folder), *SIZES]) == 0
    assert printed(capsys) == {"p1db_dbm": value}


def test_planted_expansion_through_the_post(tmp_path):
    assert compression.sweep(plant(tmp_path / "expands", "expands")).p1db == pytest.approx(-18.8, abs=1e-4)


@pytest.mark.parametrize("name", ["no_departure", "few_fit_levels", "negative"])
def test_post_prints_nothing_for_a_bad_sweep(tmp_path, capsys, name):
    folder = plant(tmp_path / name, name)
    assert compression.main(["--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "post: compression:" in output.err


def test_missing_level_fails(tmp_path, capsys):
    folder = case(tmp_path)
    (folder / "compression_m17.txt").unlink()
    assert compression.main(["--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "compression_m17.txt not found" in output.err


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("e-02", "e-0x", 1), "compression_m15.txt line 2: unparsed value"),
    (lambda text: text[: len(text) // 2 + 5], "compression_m15.txt line"),
    (lambda text: text.replace("i(vref)", "i(vbias)", 1), "compression_m15.txt: header"),
])
def test_garbled_level_fails(tmp_path, change, words):
    folder = case(tmp_path)
    path = folder / "compression_m15.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(post.PostError, match=re.escape(words)):
        compression.sweep(folder)


def test_drifting_level_fails_on_the_window_rule(tmp_path):
    folder = case(tmp_path)
    write_wave(folder / "compression_m18.txt", ZERO_MV * 1e-3 + 41.6e-3, drift=0.05 * 41.6e-3)
    with pytest.raises(post.PostError, match="compression_m18.txt: not settled"):
        compression.sweep(folder)


def test_rfmode_rule_comes_first(tmp_path, capsys):
    folder = case(tmp_path)
    shutil.copy(Path(__file__).parent / "cases" / "post" / "rfcheck" / "no_rfmode.spice", folder / "cells.spice")
    (folder / "compression_m17.txt").unlink()
    assert compression.main(["--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "rfmode rule failed" in output.err
    assert "not found" not in output.err


# levels from the deck

def test_levels_come_from_the_deck():
    zero, levels = compression.deck_levels(CASES / "run.sp")
    assert zero == "compression_zero.txt"
    assert [level.file for level in levels][:4] == ["compression_m45.txt", "compression_m42.txt",
                                                    "compression_m39.txt", "compression_m20.txt"]
    assert [level.dbm for level in levels] == pytest.approx([row[0] for row in table("bench")], abs=1e-6)


def test_a_level_moved_in_the_deck_moves_the_figure(tmp_path):
    """-16 dBm relabelled -16.5 dBm: its deviation becomes -0.1 dB, so the crossing moves between -16.5 and
    -15 dBm, where the deviation is -1.4 dB."""
    folder = case(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(f"vp={vp(-16):.9g}", f"vp={vp(-16.5):.9g}"))
    assert compression.sweep(folder).p1db == pytest.approx(-16.5 + 0.9 / 1.3 * 1.5, abs=1e-4)


def test_levels_out_of_order_in_the_deck_fail(tmp_path):
    folder = case(tmp_path)
    deck = folder / "run.sp"
    text = deck.read_text()
    for old, new in ((vp(-17), "SWAP"), (vp(-18), vp(-17)), ("SWAP", vp(-18))):
        old = old if isinstance(old, str) else f"{old:.9g}"
        text = text.replace(f"vp={old}", f"vp={new if isinstance(new, str) else f'{new:.9g}'}")
    deck.write_text(text)
    with pytest.raises(compression.CompressionError, match="-18 dBm follows -17 dBm"):
        compression.sweep(folder)


@pytest.mark.parametrize("old, new, words", [
    ("alterparam vp=0\n", "alterparam vp=0.001\n", "0 zero-input runs (none)"),
    (f"alterparam vp={vp(-13):.9g}", "alterparam vp=0", "2 zero-input runs"),
    (f"alterparam vp={vp(-13):.9g}", "alterparam vp=big", "sets no numeric vp for compression_m13.txt"),
    (f"alterparam vp={vp(-13):.9g}", f"alterparam vp=-{vp(-13):.9g}", "below zero"),
])
def test_garbled_levels_in_the_deck_fail(tmp_path, old, new, words):
    folder = case(tmp_path)
    deck = folder / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new, 1))
    with pytest.raises(compression.CompressionError, match=re.escape(words)):
        compression.sweep(folder)


def test_alterparam_forms(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n.param vp=0.002 freq=4.2e9\n.control\ntran 0.1n 50n 40n\nwrdata a.txt vout\n"
                    "let level = 2*5m\nalterparam vp = $&level\ntran 0.1n 50n 40n\nwrdata b.txt vout\n"
                    "alterparam xdut vp=1\nalterparam vp=0\ntran 0.1n 50n 40n\nwrdata c.txt vout\n.endc\n.end\n")
    assert compression.deck_amplitudes(deck) == {"a.txt": 0.002, "b.txt": pytest.approx(0.01), "c.txt": 0}
    zero, levels = compression.deck_levels(deck)
    assert zero == "c.txt"
    assert [(level.file, level.vp) for level in levels] == [("a.txt", 0.002), ("b.txt", pytest.approx(0.01))]


def test_bench_decks_keep_the_rules(tmp_path):
    """Both decks start at -45 dBm, have three levels for the tangent, open their windows 39 ns or more into
    the tone and hold whole carrier periods in each half of every window."""
    root = Path(__file__).resolve().parents[1] / "benches"
    for name in ("compression", "compression_long"):
        text = (root / f"{name}.sch").read_text().split("name=control only_toplevel=false value=\"", 1)[1]
        deck = tmp_path / f"{name}.sp"
        deck.write_text(text.rsplit('"}', 1)[0])
        zero, levels = compression.deck_levels(deck)
        windows = post.deck_windows(deck)
        powers = [level.dbm for level in levels]
        assert powers[0] == pytest.approx(-45, abs=1e-4)
        assert len([power for power in powers if power <= compression.FIT_CEILING_DBM]) >= compression.FIT_LEVELS
        for level in levels:
            window = windows[level.file]
            periods = (window.stop - window.start) / 2 * 4.2e9
            assert periods == pytest.approx(round(periods), abs=1e-6)
            assert window.start >= 39e-9


# long-form report

def test_report_of_planted_corners(tmp_path):
    for corner in compression_report.CORNERS:
        plant(tmp_path / "long" / corner, "bench")
        plant(tmp_path / "short" / corner, "above_25" if corner == "tt_27c_1v20" else "bench")
    report, plot = tmp_path / "sweep.rst", tmp_path / "sweep.svg"
    assert compression_report.main([str(tmp_path / "long"), str(report), str(plot),
                                    "--short", str(tmp_path / "short")]) == 0
    text = report.read_text()
    assert ".. image:: sweep.svg" in text
    assert text.count("-16.400") == 11
    assert "-24.900" in text and "-8.500 dB, at\ntt_27c_1v20" in text
    svg = plot.read_text()
    assert svg.startswith("<svg") and svg.count("<polyline") == 6 and svg.count("<circle") == 7


def test_report_needs_every_corner(tmp_path, capsys):
    plant(tmp_path / "long" / "tt_27c_1v20", "bench")
    assert compression_report.main([str(tmp_path / "long"), str(tmp_path / "a.rst"), str(tmp_path / "a.svg")]) == 1
    assert "ss_m40c_1v08_rcwcs not found" in capsys.readouterr().err


# second-simulation variants of the bench

def test_variants_rewrite_the_compression_deck():
    text = (CASES / "run.sp").read_text().replace("let step = 0.1n", "let step = 1/(10*4.2e9)")
    assert variants.fine_step(text).count("1/(100*4.2e9)") == 11
    late = variants.late_window(text)
    assert late.count(" 170n 160n") == 12 and " 50n 40n" not in late


def test_variants_give_level_figures_as_differences():
    assert variants.change("p1db_dbm", -16.7, -16.5) == "-0.2000 dB"
    assert variants.change("shift_4g2_mv", 1.01, 1.0) == "+1.000 %"
