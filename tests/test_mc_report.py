import math
from pathlib import Path

import pytest

from cupel import mc_report

CASES = Path(__file__).parent / "cases" / "mc_report"


def run_folder(tmp_path, values):
    """A bench folder with one run log per sample, as sign-off leaves it."""
    for number, value in enumerate(values, 1):
        folder = tmp_path / f"tt_27c_1v20_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(f"No. of Data Rows : 1\noffset_mv = {value:.10e}\n")
    return tmp_path


def test_short_list():
    values = mc_report.read_run(CASES / "short", 5)
    assert values == [0.5, -1.0, 1.5, 2.0, -0.5]

    # mean 2.5 / 5, squares of the deviations 0 + 2.25 + 1 + 2.25 + 1 over n - 1
    summary = mc_report.summarize(values)
    assert summary.mean == pytest.approx(0.5)
    assert summary.sigma == pytest.approx(math.sqrt(6.5 / 4))
    assert summary.three_sigma == pytest.approx(0.5 + 3 * math.sqrt(1.625))
    assert summary.meets


# Three values m - d, m, m + d have a sample sigma of exactly d
@pytest.mark.parametrize("mean, spread", [(-0.6, 1.801), (0.5, 1.834)])
def test_just_past_limit(tmp_path, mean, spread, capsys):
    values = [mean - spread, mean, mean + spread]
    summary = mc_report.summarize(values)
    assert summary.sigma == pytest.approx(spread)
    assert 6.0 < summary.three_sigma < 6.01
    assert not summary.meets

    output = tmp_path / "offset_mc.rst"
    (tmp_path / "run").mkdir()
    folder = run_folder(tmp_path / "run", values)
    assert mc_report.main([str(folder), str(output), "--samples", "3", "--command", "make mc"]) == 0
    assert "misses the 6 mV" in output.read_text()
    assert "make mc" in output.read_text()


def test_report_histogram(tmp_path):
    output = tmp_path / "offset_mc.rst"
    assert mc_report.main([str(CASES / "short"), str(output), "--samples", "5", "--command", "make mc"]) == 0
    text = output.read_text()
    assert "meets the 6 mV" in text
    assert sum(count for _, count in mc_report.histogram([0.5, -1.0, 1.5, 2.0, -0.5])) == 5
    assert "-1.0 to  -0.5 mV    1" in text


@pytest.mark.parametrize("case, reason", [("missing", "not found"), ("garbled", "not a number")])
def test_unreadable_values(tmp_path, case, reason, capsys):
    output = tmp_path / "offset_mc.rst"
    with pytest.raises(mc_report.ReportError, match=reason):
        mc_report.read_run(CASES / case, 3)
    assert mc_report.main([str(CASES / case), str(output), "--samples", "3", "--command", "make mc"]) == 1
    assert reason in capsys.readouterr().err
    assert not output.exists()


def test_short_run(tmp_path):
    output = tmp_path / "offset_mc.rst"
    assert mc_report.main([str(CASES / "short"), str(output), "--samples", "6", "--command", "make mc"]) == 1
    assert mc_report.main([str(tmp_path / "absent"), str(output), "--samples", "5", "--command", "make mc"]) == 1
    assert not output.exists()


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan]])
def test_no_sigma(values):
    with pytest.raises(mc_report.ReportError):
        mc_report.summarize(values)
