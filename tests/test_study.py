import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import bias_window  # noqa: E402
import burst_rise  # noqa: E402
import cell_point  # noqa: E402


def test_late_window_moves_every_window():
    deck = "tran 0.1n 100n 80n 0.1n\nwrdata a.txt vout\ntran $&step 100n 80n $&step\nwrdata b.txt vout\n"
    text = bias_window.late(deck, 1420)
    assert text.count(" 1440n 1420n ") == 2
    assert " 100n 80n " not in text
    assert text.count("rusage tranpoints") == 2


def test_late_window_refuses_a_deck_without_the_window():
    with pytest.raises(RuntimeError, match="no window"):
        bias_window.late("tran 0.1n 200n 180n\nwrdata a.txt vout\n", 1420)


def write_wave(path, header, columns):
    rows = [" ".join(f"{value:.12g}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def test_burst_rise_of_a_single_pole(tmp_path):
    # 5 ns pole with carrier ripple on top, so the rise is 5 ns x ln 9
    tau = 5e-9
    times = numpy.arange(0, 120e-9, 1 / (20 * burst_rise.CARRIER))
    start = burst_rise.DELAY * 1e-9
    step = numpy.where(times > start, 1 - numpy.exp(-(times - start) / tau), 0.0)
    ripple = 0.2 * numpy.sin(2 * math.pi * 2 * burst_rise.CARRIER * times) * (times > start)
    write_wave(tmp_path / "burst.txt", ("time", "vout"), (times, 3e-3 * (step + ripple)))
    rise, span = burst_rise.rise(tmp_path / "burst.txt")
    assert rise == pytest.approx(tau * math.log(9), rel=0.02)
    assert span == pytest.approx(3e-3, rel=1e-3)


def test_burst_rise_fails_without_a_step(tmp_path):
    times = numpy.arange(0, 120e-9, 1 / (20 * burst_rise.CARRIER))
    write_wave(tmp_path / "burst.txt", ("time", "vout"), (times, numpy.zeros_like(times)))
    with pytest.raises(RuntimeError, match="does not cross"):
        burst_rise.rise(tmp_path / "burst.txt")


def test_curvature_of_an_exponential(tmp_path):
    # ID = I0 exp(VGS / (n UT)) has ID'' = ID / (n UT)^2
    slope = 1 / 0.035
    gates = numpy.arange(0.2, 0.3, 0.5e-3)
    currents = 1e-9 * numpy.exp(slope * gates)
    write_wave(tmp_path / "sweep.txt", ("v-sweep", "vgate", "id"), (gates, gates, currents))
    current = 1e-9 * math.exp(slope * 0.25)
    assert cell_point.curvature(tmp_path / "sweep.txt", current) == pytest.approx(current * slope ** 2, rel=1e-6)


def test_curvature_refuses_a_current_outside_the_sweep(tmp_path):
    gates = numpy.arange(0.2, 0.3, 0.5e-3)
    write_wave(tmp_path / "sweep.txt", ("v-sweep", "vgate", "id"), (gates, gates, 1e-9 * numpy.exp(gates / 0.035)))
    with pytest.raises(RuntimeError, match="not inside the sweep"):
        cell_point.curvature(tmp_path / "sweep.txt", 1.0)


def test_noise_fit_recovers_white_and_flicker():
    import noise_contributions
    freqs = 3.125e6 * 2 ** (numpy.arange(41) / 8)
    transfer = 4e3 / numpy.sqrt(1 + (freqs / 33e6) ** 2)
    basis = 2 * transfer ** 2 * numpy.sinc(freqs * 2e-9) ** 4
    white, flicker, model = noise_contributions.fit(freqs, basis * (2.4e-23 + 1e-17 / freqs), transfer, 2e-9)
    assert white == pytest.approx(2.4e-23, rel=1e-9)
    assert flicker == pytest.approx(1e-17, rel=1e-6)


def test_noise_fit_sets_a_negative_flicker_to_zero():
    import noise_contributions
    freqs = 3.125e6 * 2 ** (numpy.arange(41) / 8)
    transfer = numpy.full_like(freqs, 4e3)
    basis = 2 * transfer ** 2 * numpy.sinc(freqs * 2e-9) ** 4
    white, flicker, model = noise_contributions.fit(freqs, basis * 2.4e-23 * (1 + freqs / 1e8), transfer, 2e-9)
    assert flicker == 0
    assert numpy.mean(freqs * model) == pytest.approx(numpy.mean(freqs * basis * 2.4e-23 * (1 + freqs / 1e8)))


def test_noise_sources_without_the_osdi_instance_totals():
    import noise_contributions
    values = {"": 4.0, "n.xdut.xm1.nsg13_lv_nmos": 99.0, "n.xdut.xm1.nsg13_lv_nmos_idid": 3.0,
              "n.xdut.xm1.nsg13_lv_nmos_flicker": 1.0, "rinp": 5.0, "rinp_thermal": 5.0}
    assert noise_contributions.leaves(values) == {"n.xdut.xm1.nsg13_lv_nmos_idid": 3.0,
                                                  "n.xdut.xm1.nsg13_lv_nmos_flicker": 1.0, "rinp_thermal": 5.0}
    assert noise_contributions.classify("n.xdut.xm1.nsg13_lv_nmos_idid") == ("quad M1 to M4", "channel thermal")
    assert noise_contributions.classify("n.xdut.xrbr2.nr1_body thermal noise") == ("gate resistors RB", "body thermal")
    assert noise_contributions.classify("rinp_thermal") == ("50 ohm source halves", "thermal")


def test_trnoise_white_density():
    import trnoise_scale
    assert trnoise_scale.white_psd(numpy.array([0.0]), 1e-6, 2e-9)[0] == pytest.approx(4e-21)
    assert trnoise_scale.white_psd(numpy.array([250e6]), 1e-6, 2e-9)[0] == pytest.approx(4e-21 * (2 / math.pi) ** 4)
    assert trnoise_scale.flicker_psd(numpy.array([1e6]), 1e-6)[0] == pytest.approx(1e-12 / (math.pi * 1e6))
