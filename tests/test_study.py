import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import bias_window  # noqa: E402
import burst_rise  # noqa: E402
import cell_point  # noqa: E402
import compression_hand  # noqa: E402
import noise_contributions  # noqa: E402
import ook_hand  # noqa: E402
import trnoise_scale  # noqa: E402


def test_late_window_moves_every_window():
    deck = "tran 0.1n 60n 40n 0.1n\nwrdata a.txt vout\ntran $&step 60n 40n $&step\nwrdata b.txt vout\n"
    text = bias_window.late(deck, 1420)
    assert text.count(" 1440n 1420n ") == 2
    assert " 60n 40n " not in text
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


def test_single_pole_of_a_rectangular_drive():
    # 1 ns of 4 mV into a 5 ns pole peaks at 4 mV x (1 - exp(-1/5)) when the drive stops
    tau = 5e-9
    times = numpy.linspace(0, 20e-9, 8001)
    drive = numpy.where((times >= 5e-9) & (times <= 6e-9), 4e-3, 0.0)
    response = ook_hand.single_pole(times, drive, tau)
    assert response.max() == pytest.approx(4e-3 * (1 - math.exp(-0.2)), rel=2e-3)
    assert times[response.argmax()] == pytest.approx(6e-9, abs=5e-12)
    assert response[-1] == pytest.approx(response.max() * math.exp(-14 / 5), rel=1e-2)


def test_envelope_of_a_gated_tone():
    # 4 GHz for 4 ns under a smooth window, whose envelope is the window itself
    times = numpy.arange(0, 20e-9, 0.5e-12)
    window = numpy.exp(-(((times - 10e-9) / 1.5e-9) ** 2))
    wave = 0.03 * window * numpy.sin(2 * math.pi * 4e9 * times)
    assert ook_hand.envelope(times, wave) == pytest.approx(0.03 * window, abs=3e-5)


def test_weak_inversion_average_follows_its_series():
    # tanh^2 x = x^2 - 2 x^4 / 3 + ..., and a sine of peak x averages to x^2 / 2 (1 - x^2 / 2)
    for peak in (0.05, 0.1):
        expected = peak ** 2 / 2 * (1 - peak ** 2 / 2)
        assert compression_hand.sine_average(compression_hand.weak, peak) == pytest.approx(expected, rel=1e-4)


def test_square_law_is_continuous_where_devices_cut_off():
    for squared in (1 / 3, 2):
        edges = numpy.sqrt([squared * (1 - 1e-9), squared * (1 + 1e-9)])
        below, above = compression_hand.strong(edges)
        assert below == pytest.approx(above, abs=1e-6)
    assert compression_hand.strong(numpy.array([0.5, 3.0])) == pytest.approx([0.25, 1.0])


def test_one_db_peaks():
    for model in (compression_hand.weak, compression_hand.strong):
        peak = compression_hand.one_db_peak(model)
        ratio = compression_hand.sine_average(model, peak) / (peak * peak / 2)
        assert 20 * math.log10(ratio) == pytest.approx(-1, abs=1e-6)
    # the square law holds exactly until a device cuts off at a peak of 1/3
    assert compression_hand.one_db_peak(compression_hand.strong) ** 2 > 1 / 3


def test_ekv_quad_runs_between_the_two_limits():
    weak = compression_hand.one_db_peak(compression_hand.weak) ** 2
    strong = compression_hand.one_db_peak(compression_hand.strong) ** 2
    assert compression_hand.one_db_peak(compression_hand.moderate(1e-3)) ** 2 == pytest.approx(weak, rel=0.01)
    assert compression_hand.one_db_peak(compression_hand.moderate(200)) ** 2 == pytest.approx(strong, rel=0.01)
    assert weak < compression_hand.one_db_peak(compression_hand.moderate(0.2)) ** 2 < strong


def test_noise_fit_recovers_white_and_flicker():
    freqs = 3.125e6 * 2 ** (numpy.arange(41) / 8)
    transfer = 4e3 / numpy.sqrt(1 + (freqs / 33e6) ** 2)
    basis = 2 * transfer ** 2 * numpy.sinc(freqs * 2e-9) ** 4
    white, flicker, model = noise_contributions.fit(freqs, basis * (2.4e-23 + 1e-17 / freqs), transfer, 2e-9)
    assert white == pytest.approx(2.4e-23, rel=1e-9)
    assert flicker == pytest.approx(1e-17, rel=1e-6)


def test_noise_fit_sets_a_negative_flicker_to_zero():
    freqs = 3.125e6 * 2 ** (numpy.arange(41) / 8)
    transfer = numpy.full_like(freqs, 4e3)
    basis = 2 * transfer ** 2 * numpy.sinc(freqs * 2e-9) ** 4
    white, flicker, model = noise_contributions.fit(freqs, basis * 2.4e-23 * (1 + freqs / 1e8), transfer, 2e-9)
    assert flicker == 0
    assert numpy.mean(freqs * model) == pytest.approx(numpy.mean(freqs * basis * 2.4e-23 * (1 + freqs / 1e8)))


def test_noise_sources_without_the_osdi_instance_totals():
    values = {"": 4.0, "n.xdut.xm1.nsg13_lv_nmos": 99.0, "n.xdut.xm1.nsg13_lv_nmos_idid": 3.0,
              "n.xdut.xm1.nsg13_lv_nmos_flicker": 1.0, "rinp": 5.0, "rinp_thermal": 5.0}
    assert noise_contributions.leaves(values) == {"n.xdut.xm1.nsg13_lv_nmos_idid": 3.0,
                                                  "n.xdut.xm1.nsg13_lv_nmos_flicker": 1.0, "rinp_thermal": 5.0}
    assert noise_contributions.classify("n.xdut.xm1.nsg13_lv_nmos_idid") == ("quad M1 to M4", "channel thermal")
    assert noise_contributions.classify("n.xdut.xrbr2.nr1_body thermal noise") == ("gate resistors RB", "body thermal")
    assert noise_contributions.classify("rinp_thermal") == ("50 ohm source halves", "thermal")


def test_trnoise_white_density():
    assert trnoise_scale.white_psd(numpy.array([0.0]), 1e-6, 2e-9)[0] == pytest.approx(4e-21)
    assert trnoise_scale.white_psd(numpy.array([250e6]), 1e-6, 2e-9)[0] == pytest.approx(4e-21 * (2 / math.pi) ** 4)
    assert trnoise_scale.flicker_psd(numpy.array([1e6]), 1e-6)[0] == pytest.approx(1e-12 / (math.pi * 1e6))
