from pathlib import Path

import pytest

from cupel import simfigures

CASES = Path(__file__).parent / "cases" / "simfigures"
OUTPUT = CASES / "ook_ci.txt"
LIMITS = Path(__file__).parents[1] / "signoff" / "squarer-ci.limits.toml"


def run(tmp_path, text, limits=LIMITS):
    output = tmp_path / "sim.txt"
    output.write_text(text)
    return simfigures.main([str(output), "--bench", "ook", "--figure", "peak_mv", "--limits", str(limits)])


def test_six_corners(capsys):
    assert simfigures.main([str(OUTPUT), "--bench", "ook", "--figure", "peak_mv", "--limits", str(LIMITS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 6
    assert lines[0] == "ook.peak_mv tt_27c_1v20 = 0.60592"


def test_missing_corner(tmp_path, capsys):
    text = "\n".join(line for line in OUTPUT.read_text().splitlines() if "ff_m40c_1v32" not in line)
    assert run(tmp_path, text) == 1
    assert "no peak_mv at ff_m40c_1v32" in capsys.readouterr().err


def test_failed_post_line(tmp_path, capsys):
    text = OUTPUT.read_text().replace("ook tt_27c_1v20: peak_mv=0.60592",
                                      "ook tt_27c_1v20: the post of bench ook exited with 1: rfmode rule failed")
    assert run(tmp_path, text) == 1
    assert "no figure" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["nan", "inf", "0.6x"])
def test_bad_value(tmp_path, value):
    assert run(tmp_path, OUTPUT.read_text().replace("peak_mv=0.60592", f"peak_mv={value}")) == 1


def test_unparsed_line(tmp_path, capsys):
    assert run(tmp_path, OUTPUT.read_text() + "Segmentation fault\n") == 1
    assert "unparsed line" in capsys.readouterr().err


def test_no_trailer(tmp_path, capsys):
    text = "\n".join(line for line in OUTPUT.read_text().splitlines() if not line.startswith("Not a sign-off"))
    assert run(tmp_path, text) == 1
    assert "did not all end" in capsys.readouterr().err


def test_corner_twice(tmp_path):
    first = OUTPUT.read_text().splitlines()[0]
    assert run(tmp_path, first + "\n" + OUTPUT.read_text()) == 1


def test_corner_outside_limits(tmp_path, capsys):
    text = "ook sf_27c_1v20: peak_mv=0.5\n" + OUTPUT.read_text()
    assert run(tmp_path, text) == 1
    assert "outside the limits file: sf_27c_1v20" in capsys.readouterr().err


def test_other_bench(tmp_path):
    assert run(tmp_path, OUTPUT.read_text().replace("ook ss_85c", "cw ss_85c")) == 1


@pytest.mark.parametrize("text", ["", "corner = 1\n", "[[corner]]\nprocess = \"tt\"\n", "[[corner\n"])
def test_bad_limits(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    assert run(tmp_path, OUTPUT.read_text(), limits) == 1


def test_missing_files(tmp_path):
    assert simfigures.main([str(tmp_path / "none.txt"), "--bench", "ook", "--figure", "peak_mv",
                            "--limits", str(LIMITS)]) == 1
    assert run(tmp_path, OUTPUT.read_text(), tmp_path / "none.toml") == 1
