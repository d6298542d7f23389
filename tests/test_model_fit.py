"""Model parameter fit and the model bench's sequencer stand-in"""

import math

import numpy as np
import pytest

from tavbuf import model_bench, model_fit
from tavbuf.measure import MeasureError, db


# Port resistances

def test_port_resistance_known_answers():
    assert model_fit.port_resistance(0.0) == pytest.approx(50.0)
    assert model_fit.port_resistance(1.0 / 3.0) == pytest.approx(100.0)
    assert model_fit.port_resistance(-1.0 / 3.0) == pytest.approx(25.0)


def test_port_resistance_rejects_negative():
    with pytest.raises(MeasureError):
        model_fit.port_resistance(1.5)


def test_transducer_factor_matched():
    assert model_fit.transducer_factor(50.0, 50.0) == pytest.approx(0.5)
    assert model_fit.transducer_factor(100.0, 25.0) == pytest.approx(2.0 * 100 / 150 * 50 / 75)


# Two poles

def response(natural_hz, q, gain=5.0):
    frequency = np.geomspace(1e6, 10e9, 401)
    return frequency, gain * model_fit.two_pole(frequency, natural_hz, q)


@pytest.mark.parametrize("natural_hz, q", [(1.4e9, 0.79), (0.9e9, 0.55), (2.2e9, 0.9)])
def test_fit_two_pole_recovers_poles(natural_hz, q):
    frequency, s21 = response(natural_hz, q)
    fitted_hz, fitted_q = model_fit.fit_two_pole(frequency, s21)
    assert fitted_hz == pytest.approx(natural_hz, rel=2e-3)
    assert fitted_q == pytest.approx(q, rel=2e-3)


def test_fit_two_pole_tells_q_apart():
    frequency, s21 = response(1.4e9, 0.55)
    _, fitted_q = model_fit.fit_two_pole(frequency, s21)
    assert abs(fitted_q - 0.79) > 0.2


def test_fit_two_pole_needs_a_roll_off():
    frequency = np.geomspace(1e6, 10e9, 401)
    with pytest.raises(MeasureError):
        model_fit.fit_two_pole(frequency, np.full(frequency.size, 5.0 + 0j))


def test_butterworth_bandwidth():
    # |H|^2 = 1 / (1 + x^4) at Q = 1/sqrt(2); -3 dB below the 100 MHz value
    natural_hz = 1e9
    level = 10.0 ** (-0.3) / (1.0 + 0.1 ** 4)
    expected = natural_hz * (1.0 / level - 1.0) ** 0.25
    assert model_fit.two_pole_bandwidth(natural_hz, 1.0 / math.sqrt(2.0)) == pytest.approx(expected, rel=1e-3)


# Compression

def test_describing_function_small_drive():
    # tanh(x) = x - x^3/3, so the fundamental is 1 - x^2 / 4 of the small-signal gain
    assert model_fit.tanh_describing(0.1) == pytest.approx(1.0 - 0.01 / 4.0, abs=1e-5)
    assert model_fit.tanh_describing(0.0) == 1.0


def test_describing_function_large_drive():
    # A hard limiter's fundamental is 4 / pi of its level, so the gain tends to 4 / (pi x)
    assert model_fit.tanh_describing(200.0) == pytest.approx(4.0 / (math.pi * 200.0), rel=2e-2)


def test_fit_saturation_recovers_level():
    gain, saturation = 10.0, 0.5
    small, large = 0.01, 0.04
    drop = (model_fit.compression_db(gain * small / saturation)
            - model_fit.compression_db(gain * large / saturation))
    assert model_fit.fit_saturation(small, large, drop, gain) == pytest.approx(saturation, rel=1e-4)


def test_fit_saturation_needs_compression():
    with pytest.raises(MeasureError):
        model_fit.fit_saturation(0.01, 0.04, -0.1, 10.0)
    with pytest.raises(MeasureError):
        model_fit.fit_saturation(0.04, 0.01, 1.0, 10.0)


def test_input_p1db_is_one_db_down():
    gain, saturation, input_ohms = 10.0, 0.5, 50.0
    dbm = model_fit.input_p1db_dbm(saturation, gain, input_ohms)
    source = 2.0 * math.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0))
    port = source * input_ohms / (50.0 + input_ohms)
    assert model_fit.compression_db(gain * port / saturation) == pytest.approx(-1.0, abs=1e-3)


# Wake release

def test_release_average_without_error():
    ends = np.arange(1, 6) * 10e-9
    assert np.allclose(model_fit.release_average(ends, 10e-9, 0.0, 0.0, 5e-9), 0.0)


def test_fit_release_recovers_error_and_time():
    release = 170.05e-9
    ends = release + np.arange(1, 24) * 10e-9 - 0.05e-9
    gains = 15.0 + model_fit.release_average(ends, 10e-9, release, -2.0, 6e-9)
    error, tau = model_fit.fit_release(ends, gains, 15.0, release)
    assert error == pytest.approx(-2.0, rel=0.05)
    assert tau == pytest.approx(6e-9, rel=0.1)


def test_fit_release_tells_sign_apart():
    release = 170.05e-9
    ends = release + np.arange(1, 24) * 10e-9 - 0.05e-9
    gains = 15.0 + model_fit.release_average(ends, 10e-9, release, 1.0, 20e-9)
    error, _ = model_fit.fit_release(ends, gains, 15.0, release)
    assert error > 0


def test_fit_release_needs_periods():
    with pytest.raises(MeasureError):
        model_fit.fit_release([180e-9, 190e-9], [14.0, 15.0], 15.0, 170e-9)


# Sequencer stand-in

EDGES = {"bias_on": [(19.8, True)], "amp_on": [(49.8, True)], "charge": [(49.8, True), (109.8, False)],
         "mute": [(119.8, False)], "ready": [(149.8, True)]}


def test_standin_rows(tmp_path):
    model_bench.sequencer_standin(EDGES, tmp_path)
    rows = (tmp_path / "seq_vectors.txt").read_text().splitlines()
    assert rows[0] == "0.000n 0s 0s 0s 1s 0s"
    assert rows[1] == f"{model_bench.EN_AT_NS + 19.8:.3f}n 1s 0s 0s 1s 0s"
    assert rows[2] == f"{model_bench.EN_AT_NS + 49.8:.3f}n 1s 1s 1s 1s 0s"
    assert rows[3] == f"{model_bench.EN_AT_NS + 109.8:.3f}n 1s 1s 0s 1s 0s"
    assert rows[-1] == f"{model_bench.EN_AT_NS + 149.8:.3f}n 1s 1s 0s 0s 1s"


def test_standin_rejects_double_edge(tmp_path):
    edges = {**EDGES, "amp_on": [(49.8, True), (59.8, True)]}
    with pytest.raises(model_bench.BenchError):
        model_bench.sequencer_standin(edges, tmp_path)


def test_available_power():
    # 20 mV open circuit behind 50 ohms is -30 dBm available
    assert model_bench.available_dbm(0.02) == pytest.approx(-30.0, abs=0.01)
    assert db(2.0) == pytest.approx(6.0206, abs=1e-4)


# Tone amplitude

def test_tone_amplitude_with_harmonics_and_drift():
    time = np.linspace(0.0, 30e-9, 3001)
    phase = 2.0 * math.pi * 100e6 * time
    signal = 0.2 * np.sin(phase + 0.3) + 0.03 * np.sin(3.0 * phase) + 0.01 * np.cos(2.0 * phase) \
        + 0.5 + 2e6 * time
    assert model_fit.tone_amplitude(time, signal, 100e6, 10e-9, 30e-9) == pytest.approx(0.2, rel=1e-6)


def test_tone_amplitude_needs_samples():
    time = np.linspace(0.0, 30e-9, 11)
    with pytest.raises(MeasureError):
        model_fit.tone_amplitude(time, np.sin(time), 100e6, 10e-9, 30e-9)
