"""Model check equations and tone fit"""

import math

import numpy as np
import pytest

from tavbuf import model_check, model_run

DEFAULTS = model_run.model_defaults()
STEP = model_run.RECORD_STEP


def series_ratio(drive):
    # Take the describing function from the Taylor series of tanh, term by term
    # tanh u = u - u^3/3 + 2u^5/15 - 17u^7/315 + 62u^9/2835, and sin^n t has a
    # fundamental of 3/4, 5/8, 35/64 and 63/128 for n = 3, 5, 7, 9.
    x = drive
    return (1.0 - x ** 2 / 3.0 * 3.0 / 4.0 + 2.0 * x ** 4 / 15.0 * 5.0 / 8.0
            - 17.0 * x ** 6 / 315.0 * 35.0 / 64.0 + 62.0 * x ** 8 / 2835.0 * 63.0 / 128.0)


def record(gain=2.0, frequency=100e6, amplitude=1e-3, mute_fall=100e-9, stop=400e-9, harmonic=0.0):
    time = STEP * np.arange(int(round(stop / STEP)) + 1)
    source = amplitude * np.sin(2.0 * math.pi * frequency * time)
    load = 0.5 * gain * source + harmonic * amplitude * np.sin(6.0 * math.pi * frequency * time) + 0.3
    running = (time >= mute_fall).astype(float)
    return {"time": time, "rf_in": source, "rf_out": load, "en": np.ones_like(time),
            "amp_on": np.ones_like(time), "charge": np.zeros_like(time), "mute": 1.0 - running,
            "ready": running}


# Equations

def test_low_frequency_gain_at_defaults():
    # S21 = 2 x 1/2 x 8 x 1/2 = 4 at 50 ohms everywhere
    assert model_check.expected_gain_db(DEFAULTS, 1e3) == pytest.approx(20.0 * math.log10(4.0), abs=1e-6)


def test_gain_at_the_natural_frequency_is_q():
    expected = 20.0 * math.log10(4.0 * DEFAULTS["Q"])
    assert model_check.expected_gain_db(DEFAULTS, DEFAULTS["NATURAL_HZ"]) == pytest.approx(expected, abs=1e-9)


def test_port_resistances_divide():
    parameters = dict(DEFAULTS, INPUT_OHMS=150.0, OUTPUT_OHMS=25.0)
    expected = 2.0 * 0.75 * 8.0 * 50.0 / 75.0
    assert model_check.port_gain(parameters) * 2.0 == pytest.approx(expected)


def test_swapped_poles_and_doubled_gain_are_caught():
    natural = DEFAULTS["NATURAL_HZ"]
    good = model_check.expected_gain_db(DEFAULTS, natural)
    doubled = model_check.expected_gain_db(dict(DEFAULTS, GAIN=16.0), natural)
    assert doubled - good == pytest.approx(6.02, abs=0.01)

    # Read Q as the natural frequency in GHz and NATURAL_HZ / 1e9 as Q
    swapped = dict(DEFAULTS, NATURAL_HZ=DEFAULTS["Q"] * 1e9, Q=DEFAULTS["NATURAL_HZ"] / 1e9)
    assert abs(model_check.expected_gain_db(swapped, natural) - good) > 10 * model_check.GAIN_TOLERANCE_DB
    assert abs(model_check.expected_gain_db(swapped, 100e6) - model_check.expected_gain_db(DEFAULTS, 100e6)) > \
        model_check.GAIN_TOLERANCE_DB


def test_compression_ratio_small_drive():
    assert model_check.compression_ratio(0.01) == pytest.approx(1.0 - 0.01 ** 2 / 4.0, abs=1e-9)


def test_one_db_drive_against_the_series():
    drive = model_check.compression_drive(1.0)
    assert 20.0 * math.log10(series_ratio(drive)) == pytest.approx(-1.0, abs=0.005)
    assert 20.0 * math.log10(series_ratio(2.0 * drive)) < -2.0
    assert 20.0 * math.log10(series_ratio(0.5 * drive)) > -0.3


def test_source_amplitude_at_defaults():
    # v_port is half the source, and the stage sees GAIN v_port / SATURATION_V
    assert model_check.source_amplitude(DEFAULTS, 0.8) == pytest.approx(0.8 * 0.5 / (8.0 * 0.5))


# Tone fit

def test_tone_fit_rejects_harmonics_and_offset():
    data = record(harmonic=0.3)
    assert model_check.tone_fit(data["time"], data["rf_out"], 100e6, 200e-9, 10) == pytest.approx(1e-3, rel=1e-9)


def test_tone_fit_reads_amplitude_not_half():
    data = record(gain=1.0)
    assert model_check.tone_fit(data["time"], data["rf_out"], 100e6, 200e-9, 10) == pytest.approx(0.5e-3, rel=1e-9)


def test_tone_fit_outside_record_fails():
    data = record()
    with pytest.raises(model_check.CheckError, match="does not cover"):
        model_check.tone_fit(data["time"], data["rf_out"], 100e6, 300e-9, 20)


def test_tone_gain_known_answer():
    data = record(gain=4.0, stop=500e-9)
    gain, spread, start = model_check.tone_gain(data, 100e6, 1e-3, 20.0)
    assert gain == pytest.approx(20.0 * math.log10(4.0), abs=1e-9)
    assert spread < 1e-9
    assert start == pytest.approx(120e-9, abs=STEP)


def test_tone_gain_shows_a_drifting_gain():
    data = record(stop=500e-9)
    data["rf_out"] = data["rf_out"] * (1.0 + 0.01 * data["time"] / 500e-9)
    _, spread, _ = model_check.tone_gain(data, 100e6, 1e-3, 20.0)
    assert spread > model_check.SETTLED_SPREAD_DB


def test_tone_gain_without_unmute_fails():
    data = record()
    data["mute"] = np.ones_like(data["time"])
    with pytest.raises(model_check.CheckError, match="mute never falls"):
        model_check.tone_gain(data, 100e6, 1e-3, 20.0)


def test_tone_gain_with_amp_on_low_fails():
    data = record(stop=500e-9)
    data["amp_on"][data["time"] > 250e-9] = 0.0
    with pytest.raises(model_check.CheckError, match="amp_on"):
        model_check.tone_gain(data, 100e6, 1e-3, 20.0)


def test_tone_gain_short_record_fails():
    with pytest.raises(model_check.CheckError, match="record ends"):
        model_check.tone_gain(record(stop=250e-9), 100e6, 1e-3, 20.0)


def test_tone_gain_wrong_source_fails():
    with pytest.raises(model_check.CheckError, match="source tone"):
        model_check.tone_gain(record(stop=500e-9), 100e6, 2e-3, 20.0)
