import shutil
from pathlib import Path

import pytest

from cupel import post, variants

CASES = Path(__file__).parent / "cases" / "post"
VARIANTS = CASES / "variants"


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
    assert post.main(["cw", "--dir", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cw_5g3.txt: not settled" in output.err


# ratios

def test_negative_shift_gives_no_ratio(tmp_path):
    with pytest.raises(post.PostError, match="shift_15_mv is -0.5 mV"):
        post.figures("law", run_folder(tmp_path, "law", law_15="shift_negative"))


# supply

def test_supply_takes_the_larger_run_with_the_tone_larger(tmp_path):
    assert post.figures("supply", run_folder(tmp_path, "supply"))["idd_ua"] == pytest.approx(92.0)


def test_supply_takes_the_larger_run_with_zero_input_larger(tmp_path):
    folder = run_folder(tmp_path, "supply", supply_zero="supply_zero_92ua", supply_4g2="supply_4g2_90ua")
    assert post.figures("supply", folder)["idd_ua"] == pytest.approx(92.0)


def test_supply_just_above_500_is_printed_as_it_is(tmp_path, capsys):
    folder = run_folder(tmp_path, "supply", supply_4g2="supply_4g2_500p2ua")
    assert post.main(["supply", "--dir", str(folder)]) == 0
    assert float(printed(capsys)["idd_ua"]) == pytest.approx(500.2)


def test_supply_with_flipped_sign_fails(tmp_path):
    with pytest.raises(post.PostError, match="sign flipped"):
        post.figures("supply", run_folder(tmp_path, "supply", supply_4g2="supply_4g2_flipped"))


# missing and garbled input

def test_missing_waveform_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "supply", supply_4g2=None)
    assert post.main(["supply", "--dir", str(folder)]) == 1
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


# rfmode rule first

def test_post_fails_on_a_netlist_without_rfmode(tmp_path, capsys):
    folder = run_folder(tmp_path, "cw")
    shutil.copy(CASES / "rfcheck" / "no_rfmode.spice", folder / "cells.spice")
    assert post.main(["cw", "--dir", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "XM3 (gate GR) has no rfmode" in output.err


def test_post_fails_without_a_netlist(tmp_path, capsys):
    folder = run_folder(tmp_path, "law")
    (folder / "cells.spice").unlink()
    assert post.main(["law", "--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_post_prints_figures_of_a_clean_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "cw")))
    assert post.main(["cw"]) == 0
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


@pytest.mark.parametrize("rewrite", [variants.fine_step, variants.late_window, variants.counted])
def test_deck_rewrites_fail_on_a_foreign_deck(rewrite):
    with pytest.raises(variants.VariantError):
        rewrite("* other\n.tran 1n 10n\n.end\n")


def test_step_count():
    assert variants.step_count("Transient timepoints = 1029\nx\nTransient timepoints = 8424\n") == [1029, 8424]
    with pytest.raises(variants.VariantError):
        variants.step_count("No. of Data Rows : 201\n")
