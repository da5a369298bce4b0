import re
import shutil
from pathlib import Path

import pytest

from cupel import post, variants

CASES = Path(__file__).parent / "cases" / "post"
VARIANTS = CASES / "variants"
SIZES = ["--sizes", str(CASES / "rfcheck" / "sizes.toml")]


def run_folder(tmp_path, bench, **replaced):
    """A copy of a bench's case folder, with some of its files replaced by variants."""
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    for name, variant in replaced.items():
        target = folder / f"{name}.txt"
        if variant is None:
            target.unlink()
        else:
            shutil.copy(VARIANTS / f"{variant}.txt", target)
    return folder


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def rewrite(path, change):
    """Apply change to the (time, rest of line) rows of a waveform file."""
    lines = path.read_text().splitlines()
    rows = [(float(line.split()[0]), line.split(None, 1)[1]) for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [f" {time:.10e}  {rest}" for time, rest in change(rows)]) + "\n")


def denser(path, parts):
    """The same piecewise-linear waveform with parts samples in every interval."""
    def split(rows):
        result = []
        for (t0, rest0), (t1, rest1) in zip(rows, rows[1:]):
            v0, v1 = [float(word) for word in rest0.split()], [float(word) for word in rest1.split()]
            for part in range(parts):
                share = part / parts
                values = [a + share * (b - a) for a, b in zip(v0, v1)]
                result.append((t0 + share * (t1 - t0), "  ".join(f"{value:.10e}" for value in values)))
        return result + rows[-1:]
    rewrite(path, split)


def moved_end(rows, end, shift):
    """Rows with their first or last sample moved by shift. An inward move drops the samples it passes,
    and an outward move keeps the old end and adds a sample half way, so no interval grows past a step."""
    index = 0 if end == "start" else -1
    time, rest = rows[index]
    moved = time + shift
    outward = (shift < 0) == (end == "start")
    if end == "start":
        inner = rows if outward else [row for row in rows[1:] if row[0] > moved]
        added = [(time + shift / 2, rest)] if outward else []
        return [(moved, rest)] + added + inner
    inner = rows if outward else [row for row in rows[:-1] if row[0] < moved]
    added = [(time + shift / 2, rest)] if outward else []
    return inner + added + [(moved, rest)]


def delete_lines(path, first, count):
    """The waveform file without count samples from the first-th on."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:first] + lines[first + count:]) + "\n")


def cut(path, share):
    """The waveform file cut at a line boundary after the given share of its samples."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: 1 + int(share * (len(lines) - 1))]) + "\n")


# settled window

def test_window_mean_of_a_ramp():
    times = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 1.0, 3.0, 4.0]
    mean, first, second = post.window_means(times, values)
    assert mean == pytest.approx(2.0)
    assert first == pytest.approx(1.0)
    assert second == pytest.approx(3.0)


def test_cw_figures(tmp_path):
    result = post.figures("cw", run_folder(tmp_path, "cw"))
    assert result["shift_3g1_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["shift_4g2_mv"] == pytest.approx(1.9, abs=1e-6)
    assert result["shift_5g3_mv"] == pytest.approx(1.7, abs=1e-6)
    assert result["ratio_5g3_3g1"] == pytest.approx(0.85, abs=1e-6)


def test_law_ratio_is_30_over_15(tmp_path):
    result = post.figures("law", run_folder(tmp_path, "law"))
    assert result["shift_15_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["shift_30_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["ratio"] == pytest.approx(4.0, abs=1e-5)


# flatness

def test_drift_just_under_two_percent_passes(tmp_path):
    result = post.figures("cw", run_folder(tmp_path, "cw", cw_4g2="shift_drift_1p9pct"))
    assert result["shift_4g2_mv"] == pytest.approx(1.9, abs=1e-6)


def test_drift_just_over_two_percent_fails(tmp_path):
    with pytest.raises(post.PostError, match="cw_4g2.txt: not settled"):
        post.figures("cw", run_folder(tmp_path, "cw", cw_4g2="shift_drift_2p1pct"))


def test_charging_waveform_fails(tmp_path):
    with pytest.raises(post.PostError, match="law_30.txt: not settled"):
        post.figures("law", run_folder(tmp_path, "law", law_30="shift_charging"))


def test_drifting_zero_input_fails(tmp_path):
    with pytest.raises(post.PostError, match="cw_zero.txt: not settled"):
        post.figures("cw", run_folder(tmp_path, "cw", cw_zero="zero_drifting"))


def test_unsettled_run_prints_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "cw", cw_5g3="shift_charging")
    assert post.main(["cw", "--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cw_5g3.txt: not settled" in output.err


# ratios

def test_negative_shift_gives_no_ratio(tmp_path):
    with pytest.raises(post.PostError, match="shift_15_mv is -0.5 mV"):
        post.figures("law", run_folder(tmp_path, "law", law_15="shift_negative"))


def test_dead_detector_fails_on_the_ratio_floor(tmp_path):
    folder = run_folder(tmp_path, "cw")
    for name in ("cw_3g1", "cw_4g2", "cw_5g3"):
        shutil.copy(folder / "cw_zero.txt", folder / f"{name}.txt")
    with pytest.raises(post.PostError, match="shift_5g3_mv is 0 mV, below the 0.01 mV that ratio_5g3_3g1 needs"):
        post.figures("cw", folder)


# supply

def test_supply_takes_the_larger_run_with_the_tone_larger(tmp_path):
    assert post.figures("supply", run_folder(tmp_path, "supply"))["idd_ua"] == pytest.approx(92.0)


def test_supply_takes_the_larger_run_with_zero_input_larger(tmp_path):
    folder = run_folder(tmp_path, "supply", supply_zero="supply_zero_92ua", supply_4g2="supply_4g2_90ua")
    assert post.figures("supply", folder)["idd_ua"] == pytest.approx(92.0)


def test_supply_just_above_500_is_printed_as_it_is(tmp_path, capsys):
    folder = run_folder(tmp_path, "supply", supply_4g2="supply_4g2_500p2ua")
    assert post.main(["supply", "--dir", str(folder), *SIZES]) == 0
    assert float(printed(capsys)["idd_ua"]) == pytest.approx(500.2)


def test_supply_with_flipped_sign_fails(tmp_path):
    with pytest.raises(post.PostError, match="sign flipped"):
        post.figures("supply", run_folder(tmp_path, "supply", supply_4g2="supply_4g2_flipped"))


# missing and garbled input

def test_missing_waveform_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "supply", supply_4g2=None)
    assert post.main(["supply", "--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "supply_4g2.txt not found" in output.err


def test_truncated_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, "supply")
    path = folder / "supply_zero.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(post.PostError, match="supply_zero.txt line"):
        post.figures("supply", folder)


def test_unparsed_value_fails(tmp_path):
    folder = run_folder(tmp_path, "cw")
    path = folder / "cw_3g1.txt"
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="cw_3g1.txt line 2: unparsed value"):
        post.figures("cw", folder)


def test_wrong_header_fails(tmp_path):
    folder = run_folder(tmp_path, "supply")
    path = folder / "supply_4g2.txt"
    path.write_text(path.read_text().replace("i(vref)", "i(vbias)", 1))
    with pytest.raises(post.PostError, match="header"):
        post.figures("supply", folder)


def test_short_window_fails(tmp_path):
    folder = run_folder(tmp_path, "cw")
    path = folder / "cw_zero.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:50]) + "\n")
    with pytest.raises(post.PostError, match="49 samples"):
        post.figures("cw", folder)


def test_nan_fails(tmp_path):
    folder = run_folder(tmp_path, "law")
    path = folder / "law_15.txt"
    lines = path.read_text().splitlines()
    words = lines[10].split()
    words[1] = "nan"
    lines[10] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="not finite"):
        post.figures("law", folder)


# window of each waveform, from the run's deck

def test_windows_come_from_the_deck():
    windows = post.deck_windows(CASES / "cw" / "run.sp")
    assert list(windows) == ["cw_zero.txt", "cw_3g1.txt", "cw_4g2.txt", "cw_5g3.txt"]
    assert windows["cw_zero.txt"] == post.Window(pytest.approx(80e-9), pytest.approx(100e-9), pytest.approx(0.1e-9))
    assert windows["cw_5g3.txt"].step == pytest.approx(0.2e-9)


def test_denser_waveform_gives_the_same_figures(tmp_path):
    folder = run_folder(tmp_path, "cw")
    denser(folder / "cw_5g3.txt", 20)
    denser(folder / "cw_zero.txt", 2)
    result = post.figures("cw", folder)
    assert result["shift_5g3_mv"] == pytest.approx(1.7, abs=1e-6)
    assert result["ratio_5g3_3g1"] == pytest.approx(0.85, abs=1e-6)


def test_tone_run_cut_to_30_percent_fails(tmp_path):
    """2,001 samples at 10 ps cut to their first 600, which end at 85.99 ns."""
    folder = run_folder(tmp_path, "cw")
    denser(folder / "cw_5g3.txt", 20)
    cut(folder / "cw_5g3.txt", 0.30)
    with pytest.raises(post.PostError, match="cw_5g3.txt: ends at 85.99 ns, but its deck asks for a window "
                                             "from 80 ns to 100 ns"):
        post.figures("cw", folder)


def test_zero_input_cut_to_55_percent_fails(tmp_path):
    """201 samples at 0.1 ns cut to their first 110, which end at 90.9 ns."""
    folder = run_folder(tmp_path, "cw")
    cut(folder / "cw_zero.txt", 0.55)
    with pytest.raises(post.PostError, match="cw_zero.txt: ends at 90.9 ns"):
        post.figures("cw", folder)


@pytest.mark.parametrize("end, steps, passes", [
    ("start", 0.99, True), ("start", 1.01, False), ("start", -1.01, False),
    ("stop", -0.99, True), ("stop", -1.01, False), ("stop", 1.01, False),
])
def test_waveform_ends_within_one_step_of_the_window(tmp_path, end, steps, passes):
    folder = run_folder(tmp_path, "cw")
    step = post.deck_windows(folder / "run.sp")["cw_3g1.txt"].step
    rewrite(folder / "cw_3g1.txt", lambda rows: moved_end(rows, end, steps * step))
    if passes:
        assert post.figures("cw", folder)["shift_3g1_mv"] == pytest.approx(2.0, rel=1e-3)
    else:
        with pytest.raises(post.PostError, match="cw_3g1.txt: (starts|ends) at"):
            post.figures("cw", folder)


def test_later_window_is_read_from_the_deck(tmp_path):
    folder = run_folder(tmp_path, "law")
    deck = folder / "run.sp"
    deck.write_text(variants.late_window(deck.read_text()))
    with pytest.raises(post.PostError, match="law_zero.txt: starts at 80 ns, but its deck asks for a window "
                                             "from 200 ns to 220 ns"):
        post.figures("law", folder)

    for name in ("law_zero", "law_15", "law_30"):
        rewrite(folder / f"{name}.txt", lambda rows: [(time + 120e-9, rest) for time, rest in rows])
    assert post.figures("law", folder)["ratio"] == pytest.approx(4.0, abs=1e-5)


def test_deck_given_on_the_command_line(tmp_path, capsys):
    folder = run_folder(tmp_path, "supply")
    deck = tmp_path / "elsewhere.sp"
    (folder / "run.sp").rename(deck)
    assert post.main(["supply", "--dir", str(folder), *SIZES]) == 1
    assert "run.sp not found" in capsys.readouterr().err
    assert post.main(["supply", "--dir", str(folder), "--deck", str(deck), *SIZES]) == 0


# gaps between samples

def test_case_waveforms_fit_their_decks():
    for bench in ("cw", "law", "supply", "burst"):
        windows = post.deck_windows(CASES / bench / "run.sp")
        for name, window in windows.items():
            times = post.read_waveform(CASES / bench / name, window)["time"]
            assert max(later - earlier for earlier, later in zip(times, times[1:])) == pytest.approx(window.step)


def test_lines_deleted_from_a_tone_run_fail(tmp_path):
    """cw_4g2 at 0.1 ns without the five samples from 87.9 ns to 88.3 ns. The case file has only 101
    samples, so lines deleted from it would fail on the sample count first."""
    folder = run_folder(tmp_path, "cw")
    denser(folder / "cw_4g2.txt", 2)
    delete_lines(folder / "cw_4g2.txt", 80, 5)
    with pytest.raises(post.PostError, match=r"cw_4g2.txt: 1 interval\(s\) between samples longer than the deck's "
                                             r"largest step \(200 ps\), the longest 3 steps from 87.8 ns"):
        post.figures("cw", folder)


def test_lines_deleted_from_a_zero_input_run_fail(tmp_path):
    """Samples 150 to 159 of law_zero gone, so 94.8 ns is followed by 95.9 ns."""
    folder = run_folder(tmp_path, "law")
    delete_lines(folder / "law_zero.txt", 150, 10)
    with pytest.raises(post.PostError, match=r"law_zero.txt: 1 interval\(s\) .* \(100 ps\), the longest 11 steps "
                                             r"from 94.8 ns"):
        post.figures("law", folder)


def test_zero_input_with_lines_deleted_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "supply")
    delete_lines(folder / "supply_zero.txt", 100, 3)
    assert post.main(["supply", "--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "supply_zero.txt: 1 interval(s)" in output.err


@pytest.mark.parametrize("first, second", [(40, 120), (120, 40)])
def test_longest_of_two_gaps_is_named(tmp_path, first, second):
    """cw_5g3 at 0.1 ns with a gap of 3 steps at sample first and one of 5 steps at sample second."""
    folder = run_folder(tmp_path, "cw")
    path = folder / "cw_5g3.txt"
    denser(path, 2)
    lines = path.read_text().splitlines()
    gone = set(range(first, first + 5)) | set(range(second, second + 9))
    path.write_text("\n".join(line for number, line in enumerate(lines) if number not in gone) + "\n")
    longest = 80 + 0.1 * (second - 2)
    with pytest.raises(post.PostError, match=rf"cw_5g3.txt: 2 interval\(s\) .* the longest 5 steps "
                                             rf"from {longest:.6g} ns"):
        post.figures("cw", folder)


@pytest.mark.parametrize("steps, passes", [(1.0008, True), (1.0012, False), (1.01, False)])
def test_interval_near_one_step(tmp_path, steps, passes):
    """Sample 50 of cw_3g1 moved so the interval before it is steps long."""
    folder = run_folder(tmp_path, "cw")
    step = 0.2e-9

    def moved(rows):
        rows[50] = (rows[49][0] + steps * step, rows[50][1])
        return rows

    rewrite(folder / "cw_3g1.txt", moved)
    if passes:
        assert post.figures("cw", folder)["shift_3g1_mv"] == pytest.approx(2.0, rel=1e-4)
    else:
        with pytest.raises(post.PostError, match=rf"cw_3g1.txt: 1 interval\(s\) .* the longest {steps:.4g} steps "
                                                 r"from 89.8 ns"):
            post.figures("cw", folder)


def test_gap_of_exactly_one_step_passes(tmp_path):
    """cw_3g1 at 0.05 ns with three neighbouring samples gone, which leaves one 0.2 ns interval."""
    folder = run_folder(tmp_path, "cw")
    denser(folder / "cw_3g1.txt", 4)
    delete_lines(folder / "cw_3g1.txt", 200, 3)
    assert post.figures("cw", folder)["shift_3g1_mv"] == pytest.approx(2.0, rel=1e-4)

    delete_lines(folder / "cw_3g1.txt", 200, 1)
    with pytest.raises(post.PostError, match=r"the longest 1.25 steps from 89.9 ns"):
        post.figures("cw", folder)


@pytest.mark.parametrize("old, new, words", [
    ("wrdata cw_4g2.txt vout i(vdd) i(vref)\n", "", "the deck writes no cw_4g2.txt"),
    ("let step = 0.2n\n", "", "tran uses $&step, which no numeric let before it sets"),
    ("let step = 0.2n\n", "let step = 0.2x\n", "tran uses $&step, which no numeric let"),
    ("tran 0.1n 100n 80n 0.1n", "tran 0.1n 100q 80n 0.1n", "unparsed tran value '100q'"),
    ("tran 0.1n 100n 80n 0.1n", "tran 0.1n 80n 100n 0.1n", "tran window from"),
    ("tran 0.1n 100n 80n 0.1n", "tran 0.1n", "tran has 1 values"),
    ("wrdata cw_4g2.txt", "wrdata cw_3g1.txt", "cw_3g1.txt is written twice"),
    ("set wr_vecnames\n", "set wr_vecnames\nwrdata early.txt vout\n", "wrdata early.txt before any tran"),
    (".control\n", "", "the deck writes no cw_zero.txt"),
])
def test_garbled_deck_fails(tmp_path, old, new, words):
    folder = run_folder(tmp_path, "cw")
    deck = folder / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new, 1))
    with pytest.raises(post.PostError, match=re.escape(words)):
        post.figures("cw", folder)


@pytest.mark.parametrize("tran, largest", [
    ("tran 0.1n 100n 80n 0.1n", 0.1e-9), ("tran 0.1n 100n 80n", 0.1e-9), ("tran 1n 100n 80n", 0.4e-9),
    ("tran 1n 100n 80n 0.2n uic", 0.2e-9), ("tran 1n 10n", 0.2e-9),
])
def test_largest_step_of_a_tran(tmp_path, tran, largest):
    deck = tmp_path / "run.sp"
    deck.write_text(f"* deck\n.control\n{tran}\nwrdata a.txt vout\n.endc\n.end\n")
    assert post.deck_windows(deck)["a.txt"].step == pytest.approx(largest)


def test_missing_deck_fails(tmp_path):
    folder = run_folder(tmp_path, "law")
    (folder / "run.sp").unlink()
    with pytest.raises(post.PostError, match="run.sp not found"):
        post.figures("law", folder)


@pytest.mark.parametrize("expression, value", [
    ("1/(20*3.1e9)", 1 / 62e9), ("80n", 80e-9), ("-2*(1+.5)", -3.0), ("step*2", 2e-12), ("1meg/4", 2.5e5),
])
def test_let_expressions(expression, value):
    assert post.evaluate(expression, {"step": 1e-12}) == pytest.approx(value)


@pytest.mark.parametrize("expression", ["v(outp) - v(outn)", "1/(2", "2 3", "1/0*0+foo", ""])
def test_let_expressions_that_are_not_numbers(expression):
    with pytest.raises((ValueError, ZeroDivisionError)):
        post.evaluate(expression, {})


# rfmode rule first

def test_post_fails_on_a_netlist_without_rfmode(tmp_path, capsys):
    folder = run_folder(tmp_path, "cw")
    shutil.copy(CASES / "rfcheck" / "no_rfmode.spice", folder / "cells.spice")
    assert post.main(["cw", "--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "XM3 (gate GR) has no rfmode" in output.err


def test_post_fails_without_a_netlist(tmp_path, capsys):
    folder = run_folder(tmp_path, "law")
    (folder / "cells.spice").unlink()
    assert post.main(["law", "--dir", str(folder), *SIZES]) == 1
    assert capsys.readouterr().out == ""


def test_post_prints_figures_of_a_clean_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "cw")))
    assert post.main(["cw", *SIZES]) == 0
    figures = printed(capsys)
    assert list(figures) == ["shift_3g1_mv", "shift_4g2_mv", "shift_5g3_mv", "ratio_5g3_3g1"]
    assert float(figures["ratio_5g3_3g1"]) == pytest.approx(0.85)


# second-simulation variants

DECK = """* cw
.control
alterparam freq=3.1e9
reset
let step = 1/(20*3.1e9)
tran $&step 100n 80n $&step
wrdata cw_3g1.txt vout i(vdd) i(vref)
.endc
"""


def test_quasi_static_copy_changes_the_quad_alone():
    clean = (CASES / "rfcheck" / "clean.spice").read_text()
    swapped = variants.quasi_static(clean)
    assert swapped.count("rfmode=0") == 4
    changed = [line.split()[0] for line, old in zip(swapped.splitlines(), clean.splitlines()) if line != old]
    assert changed == ["XM1", "XM2", "XM3", "XM4"]


def test_quasi_static_copy_needs_a_quad():
    with pytest.raises(variants.VariantError, match="no quad device"):
        variants.quasi_static((CASES / "rfcheck" / "rfmode0.spice").read_text().replace("rfmode=1", "rfmode=0"))


def test_deck_rewrites():
    assert "1/(100*3.1e9)" in variants.fine_step(DECK)
    assert "tran $&step 220n 200n $&step" in variants.late_window(DECK)
    assert "wrdata cw_3g1.txt vout i(vdd) i(vref)\nrusage tranpoints" in variants.counted(DECK)


def test_solver_rewrite_sets_the_option_before_the_control_block():
    text = variants.solver("klu")(DECK)
    assert text.startswith("* cw\n.option klu\n.control\n")
    assert "rusage tranpoints trantime" in text
    assert variants.solver("sparse")(DECK).count(".option sparse") == 1


@pytest.mark.parametrize("rewrite", [variants.fine_step, variants.late_window, variants.counted,
                                     variants.solver("klu")])
def test_deck_rewrites_fail_on_a_foreign_deck(rewrite):
    with pytest.raises(variants.VariantError):
        rewrite("* other\n.tran 1n 10n\n.end\n")


def test_step_count():
    assert variants.step_count("Transient timepoints = 1029\nx\nTransient timepoints = 8424\n") == [1029, 8424]
    with pytest.raises(variants.VariantError):
        variants.step_count("No. of Data Rows : 201\n")


LOG = ("Using SPARSE 1.3 as Direct Linear Solver\nTransient timepoints = 1000\nTransient analysis time = 2.5\n"
       "Using SPARSE 1.3 as Direct Linear Solver\nTransient timepoints = 3000\nTransient analysis time = 7.5\n")


def test_step_cost():
    assert variants.step_cost(LOG) == ([1000, 3000], [2.5, 7.5], pytest.approx(2.5))
    assert variants.solvers_used(LOG) == {"SPARSE"}
    assert variants.solvers_used(LOG.replace("SPARSE 1.3", "KLU", 1)) == {"SPARSE", "KLU"}


@pytest.mark.parametrize("log, reason", [
    (LOG.replace("Transient analysis time = 7.5\n", ""), "2 transients' time points but 1 times"),
    (LOG.replace("= 7.5", "= 7.5.1"), "unparsed transient time"),
    (LOG.replace("= 2.5", "= 0").replace("= 7.5", "= 0"), "no transient time"),
    ("", "no transient time points"),
])
def test_step_cost_fails_on_an_incomplete_log(log, reason):
    with pytest.raises(variants.VariantError, match=reason):
        variants.step_cost(log)


def test_solver_must_be_named():
    with pytest.raises(variants.VariantError, match="which linear solver"):
        variants.solvers_used("Transient timepoints = 1000\n")


# burst

def test_burst_rise_and_fall_of_one_time_constant(tmp_path):
    """3 mV steps with a 6 ns time constant, so 10-90 % is 6 ns x ln 9 = 13.18 ns both ways."""
    result = post.figures("burst", run_folder(tmp_path, "burst"))
    assert result["rise_ns"] == pytest.approx(13.17, abs=0.02)
    assert result["fall_ns"] == pytest.approx(13.17, abs=0.02)


def test_burst_rise_just_past_30_ns_is_printed_as_it_is(tmp_path, capsys):
    """A straight ramp over 37.625 ns, whose 10-90 % is 30.1 ns."""
    folder = run_folder(tmp_path, "burst", burst="burst_ramp_30p1ns")
    assert post.main(["burst", "--dir", str(folder), *SIZES]) == 0
    figures = printed(capsys)
    assert list(figures) == ["rise_ns", "fall_ns"]
    assert float(figures["rise_ns"]) == pytest.approx(30.1, abs=1e-3)


def test_burst_that_never_reaches_90_percent_fails(tmp_path):
    """The output stops at 85 % and jumps to its settled value only where the settled window opens."""
    with pytest.raises(post.PostError, match="burst.txt: the output never reaches 90% of its rise"):
        post.figures("burst", run_folder(tmp_path, "burst", burst="burst_85pct_then_jump"))


def test_burst_still_rising_in_its_window_fails(tmp_path):
    with pytest.raises(post.PostError, match=r"from 50 to 60 ns \(with the burst on\): not settled"):
        post.figures("burst", run_folder(tmp_path, "burst", burst="burst_slow_25ns"))


@pytest.mark.parametrize("share, end", [(0.9, "103.4"), (0.45, "51.6")])
def test_truncated_burst_fails(tmp_path, share, end):
    folder = run_folder(tmp_path, "burst")
    cut(folder / "burst.txt", share)
    with pytest.raises(post.PostError, match=f"burst.txt: ends at {end} ns, but its deck asks for a window "
                                             "from 0 ns to 115 ns"):
        post.figures("burst", folder)


def test_missing_burst_waveform_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "burst", burst=None)
    assert post.main(["burst", "--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "burst.txt not found" in output.err


def flipped(rows):
    result = []
    for time, rest in rows:
        words = rest.split()
        result.append((time, "  ".join([f"{2e-4 - float(words[0]):.10e}"] + words[1:])))
    return result


@pytest.mark.parametrize("change, words", [
    (lambda rows: [(time, "1.0e-04  -8.0e-05  -1.0e-05") for time, _ in rows], "by -?[0-9.e-]+ mV"),
    (flipped, "by -2.999 mV"),
])
def test_dead_or_inverted_burst_fails(tmp_path, change, words):
    folder = run_folder(tmp_path, "burst")
    rewrite(folder / "burst.txt", change)
    with pytest.raises(post.PostError, match=f"the burst moves the output {words}, below the 0.01 mV"):
        post.figures("burst", folder)


@pytest.mark.parametrize("old, new, words", [
    (" toff=60n", "", ".param toff"),
    (".param vp=0.03 freq=4.2e9 ton=5n toff=60n\n", "", ".param freq"),
    ("ton=5n", "ton={delay}", ".param ton"),
    ("ton=5n", "ton=0.3n", "less than two carrier periods"),
    ("toff=60n", "toff=14n", "on for 9 ns"),
    ("toff=60n", "toff=106n", "off for 9 ns"),
])
def test_burst_timing_from_the_deck(tmp_path, old, new, words):
    folder = run_folder(tmp_path, "burst")
    deck = folder / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new, 1))
    with pytest.raises(post.PostError, match=re.escape(words)):
        post.figures("burst", folder)


def test_burst_post_fails_on_a_netlist_without_rfmode(tmp_path, capsys):
    folder = run_folder(tmp_path, "burst")
    shutil.copy(CASES / "rfcheck" / "no_rfmode.spice", folder / "cells.spice")
    assert post.main(["burst", "--dir", str(folder), *SIZES]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "has no rfmode" in output.err


def test_period_average_of_a_ramp_is_the_ramp():
    times = [index * 0.1 for index in range(101)]
    centres, averages = post.period_average(times, times, 1.0, 2.0, 9.0)
    assert centres[0] == pytest.approx(2.0) and centres[-1] == pytest.approx(8.5)
    assert averages == pytest.approx(centres)
