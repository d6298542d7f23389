"""Wake measurement on known waveforms"""

import math

import numpy as np
import pytest

from tavbuf import measure

VDD = 1.8
TONE = 100e6
GAIN_DB = 14.0


def waveform(on_time=60e-9, tau=18.03e-9, settled_db=GAIN_DB, off_gain=0.0, seed=1,
             early_gain=0.0):
    """Tone through an amplifier whose gain rises as 1 - exp(-(t - on) / tau).

    The available amplitude is 10 mV, so the open-circuit source is 20 mV.
    Gain reaches 1 dB below its settled value at on + 2.219 tau = 100 ns,
    between the periods ending at 100 ns (centre 95 ns, -1.35 dB) and 110 ns
    (centre 105 ns, -0.75 dB), so t_settle is 100 - 50 = 50 ns.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-9, 0.25e-9, size=6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 700e-9]
    time = np.append(time, 700e-9)
    enable = np.clip((time - 49.5e-9) / 1e-9, 0.0, 1.0) * VDD
    available = 0.01
    source = 2.0 * available * np.cos(2 * math.pi * TONE * time)
    rise = np.where(time > on_time, 1.0 - np.exp(-(time - on_time) / tau), 0.0)
    gain = 10 ** (settled_db / 20) * np.maximum(rise, off_gain)
    gain = np.where(time < 10e-9, early_gain, gain)
    load = 0.9 + available * gain * np.cos(2 * math.pi * TONE * time + 0.7)
    return time, enable, source, load


def test_settle_time_and_gain():
    t_settle, gain = measure.wake(*waveform(), VDD)
    assert gain == pytest.approx(GAIN_DB, abs=0.05)
    assert t_settle == pytest.approx(50e-9, abs=0.5e-9)


def test_slower_wake_is_longer():
    # tau doubled moves the 1 dB point to 60 + 80 = 140 ns, the period ending at 140 ns
    t_settle, _ = measure.wake(*waveform(tau=36.06e-9), VDD)
    assert t_settle == pytest.approx(90e-9, abs=0.5e-9)


def test_amplifier_on_before_enable_does_not_pass():
    # Gain already there before en, as with a bias stuck on: whole run length
    t_settle, _ = measure.wake(*waveform(off_gain=1.0), VDD)
    assert t_settle == pytest.approx(700e-9)


def test_activity_before_the_off_window_is_not_judged():
    # Unity gain in the first period only, as in the power-on charge, then off.
    # en crosses 50% at 50 ns, so the five periods before it end at 10 to 50 ns.
    t_settle, _ = measure.wake(*waveform(early_gain=1.0), VDD, off_periods=4)
    assert t_settle == pytest.approx(50e-9, abs=0.5e-9)


def test_activity_inside_the_off_window_does_not_pass():
    t_settle, _ = measure.wake(*waveform(early_gain=1.0), VDD)
    assert t_settle == pytest.approx(700e-9)


def test_dead_amplifier_does_not_pass():
    t_settle, gain = measure.wake(*waveform(settled_db=-30.0), VDD)
    assert gain < 12.0
    assert t_settle == pytest.approx(700e-9)


def test_missing_enable_edge_fails():
    time, enable, source, load = waveform()
    with pytest.raises(measure.MeasureError):
        measure.wake(time, enable * 0.0, source, load, VDD)


def test_tone_amplitude_on_uneven_samples():
    time, _, _, _ = waveform()
    signal = 0.3 + 1e6 * time + 0.25 * np.sin(2 * math.pi * TONE * time)
    _, amplitudes = measure.tone_amplitudes(time, signal, TONE)
    assert np.allclose(amplitudes, 0.25, rtol=1e-6)
