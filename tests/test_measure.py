"""Measurements on signals with known answers"""

import math

import numpy as np
import pytest

from tavbuf import measure

FREQUENCY = np.logspace(6, 10, 4001)


def test_bandwidth_of_one_pole():
    # |H|^2 = 1 / (1 + x^2) falls 3 dB below its 100 MHz value 1 / 1.01
    # at x^2 = 1.01 / 10^-0.3 - 1 = 1.01519, so x = 1.00757
    s21 = 1.0 / (1.0 + 1j * FREQUENCY / 1e9)
    assert measure.bandwidth(FREQUENCY, s21) == pytest.approx(1.00757e9, rel=1e-4)


def test_bandwidth_without_crossing_fails():
    s21 = 1.0 / (1.0 + 1j * FREQUENCY / 1e11)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQUENCY, s21)


def test_bandwidth_ignores_dips_below_reference():
    # A high-pass corner at 10 MHz lies below 100 MHz and must not count
    s = 1j * FREQUENCY
    s21 = (s / 1e7) / (1.0 + s / 1e7) / (1.0 + s / 2e9)
    assert measure.bandwidth(FREQUENCY, s21) == pytest.approx(2e9, rel=0.02)


def test_peaking_of_two_poles_at_q_of_one():
    # Peak Q / sqrt(1 - 1 / (4 Q^2)) = 1.1547 (1.249 dB), less 0.0432 dB at 100 MHz
    x = FREQUENCY / 1e9
    s21 = 1.0 / (1.0 - x * x + 1j * x)
    reference = 20.0 * math.log10(1.0 / math.hypot(1.0 - 0.01, 0.1))
    assert measure.peaking(FREQUENCY, s21) == pytest.approx(20 * math.log10(1.1547) - reference, abs=0.01)


def test_peaking_of_falling_response_is_zero():
    s21 = 1.0 / (1.0 + 1j * FREQUENCY / 1e9)
    # The largest value in the window is at 10 MHz, just above the 100 MHz value
    expected = 10 * math.log10(1.01 / (1 + 1e-4))
    assert measure.peaking(FREQUENCY, s21) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("order", ["s11_worse", "s22_worse"])
def test_match_takes_the_worse_port(order):
    better = np.full(FREQUENCY.shape, 10 ** (-20 / 20), dtype=complex)
    worse = np.full(FREQUENCY.shape, 10 ** (-12 / 20), dtype=complex)
    # Put a much worse point outside 50 to 500 MHz, which must be ignored
    worse[FREQUENCY > 1e9] = 0.9
    s11, s22 = (worse, better) if order == "s11_worse" else (better, worse)
    assert measure.match(FREQUENCY, s11, s22) == pytest.approx(-12.0, abs=1e-9)


def test_s_parameters_from_port_voltages():
    # A through line: V1 = Vs / 2, V2 = Vs / 2 in both directions
    half = np.full(3, 0.5 + 0j)
    one = np.ones(3, dtype=complex)
    s11, s21, s12, s22 = measure.s_parameters((one, half, half), (one, half, half))
    assert np.allclose(s11, 0) and np.allclose(s22, 0)
    assert np.allclose(s21, 1) and np.allclose(s12, 1)


@pytest.mark.parametrize("order", ["s11_larger", "s22_larger"])
def test_mu_of_unequal_ports(order):
    # S11 = 0.5, S22 = 0.2, S21 = 2, S12 = 0.1: Delta = 0.1 - 0.2 = -0.1,
    # |S22 - Delta S11*| = 0.25, mu = 0.75 / (0.25 + 0.2) = 1.6667.
    # Swapped ports: |0.5 + 0.1 * 0.2| = 0.52, mu = 0.96 / (0.52 + 0.2) = 1.3333
    small = np.full(FREQUENCY.shape, 0.2 + 0j)
    large = np.full(FREQUENCY.shape, 0.5 + 0j)
    s21 = np.full(FREQUENCY.shape, 2.0 + 0j)
    s12 = np.full(FREQUENCY.shape, 0.1 + 0j)
    if order == "s11_larger":
        assert measure.mu_min(FREQUENCY, large, s21, s12, small) == pytest.approx(0.75 / 0.45)
    else:
        assert measure.mu_min(FREQUENCY, small, s21, s12, large) == pytest.approx(0.96 / 0.72)


def test_noise_figure_of_attenuator():
    # Total output noise twice the source's own share in amplitude is 6.02 dB
    assert measure.noise_figure(2.0e-9, 1.0e-9) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure(1.0e-9, 2.0e-9)


def test_average_and_current_error():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.supply_current(time, current, 0.0, 4e-9) == pytest.approx(2e-3)
    assert measure.current_error_pct(1.1e-3, 1e-3) == pytest.approx(10.0)
    assert measure.current_error_pct(0.9e-3, 1e-3) == pytest.approx(10.0)


# Glitch at the load

GLITCH_BEGIN = 700.25e-9
GLITCH_END = 790.2e-9


def glitch_record(pulses=(), tone=0.0, level=0.002, seed=3):
    """Load with a muted 100 MHz tone and trapezoid pulses (start, width, height) on it."""
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(5e-12, 150e-12, 20000))])
    time = time[time < 1000e-9]
    load = level + tone * np.cos(2 * math.pi * 100e6 * time + 0.7)
    for start, width, height in pulses:
        rise = 0.2e-9
        load = load + height * np.clip((time - start) / rise, 0, 1) * np.clip((start + width - time) / rise, 0, 1)
    return time, load


@pytest.mark.parametrize("start", [703e-9, 707e-9, 741.3e-9, 745e-9])
def test_glitch_reads_a_tone_free_pulse(start):
    time, load = glitch_record([(start, 4e-9, 0.2)])
    print(f"pulse at {start * 1e9:g} ns")
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.002) == pytest.approx(0.2, rel=0.02)


def test_glitch_reads_a_negative_pulse_as_its_magnitude():
    time, load = glitch_record([(741.3e-9, 4e-9, -0.15)])
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.002) == pytest.approx(0.15, rel=0.02)


@pytest.mark.parametrize("start", [703e-9, 741.3e-9, 745e-9])
def test_glitch_reads_a_pulse_under_a_muted_tone(start):
    # A 60 mV tone alone would add up to 60 mV to the raw excursion
    time, load = glitch_record([(start, 4e-9, 0.2)], tone=0.06)
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.002) == pytest.approx(0.2, rel=0.03)


def test_glitch_does_not_count_a_muted_tone():
    time, load = glitch_record(tone=0.06)
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.002) < 1e-3


def test_glitch_reads_a_dc_step():
    time, load = glitch_record(tone=0.03, level=0.0)
    load = load + 0.08 * (time > 735.5e-9)
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.0) == pytest.approx(0.08, rel=0.02)


@pytest.mark.parametrize("heights", [(0.1, -0.2), (-0.2, 0.1), (0.2, -0.1), (-0.1, 0.2)])
def test_glitch_takes_the_larger_pulse_in_either_order(heights):
    time, load = glitch_record([(733e-9, 3e-9, heights[0]), (761e-9, 3e-9, heights[1])], tone=0.03)
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.002) == pytest.approx(0.2, rel=0.03)


def test_glitch_leaves_out_pulses_outside_the_window():
    time, load = glitch_record([(650e-9, 4e-9, 0.3), (800e-9, 4e-9, 0.3), (741.3e-9, 4e-9, 0.05)], tone=0.03)
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.002) == pytest.approx(0.05, rel=0.05)


def test_glitch_measures_from_the_given_level():
    time, load = glitch_record([(741.3e-9, 4e-9, 0.2)], level=0.05)
    assert measure.glitch(time, load, GLITCH_BEGIN, GLITCH_END, 0.0) == pytest.approx(0.25, rel=0.02)


def test_charge_release_is_the_falling_edge_after_en():
    time = np.linspace(0, 1000e-9, 10001)
    charge = np.interp(time, [0, 30e-9, 30.2e-9, 530e-9, 530.2e-9, 730e-9, 730.2e-9, 790e-9, 790.2e-9, 1e-6],
                       [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    assert measure.falling_edge_after(time, charge, 0.9, GLITCH_BEGIN) == pytest.approx(790.1e-9, abs=1e-11)


def test_missing_charge_release_fails():
    time = np.linspace(0, 1000e-9, 10001)
    charge = np.interp(time, [0, 730e-9, 730.2e-9, 1e-6], [0, 0, 1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.falling_edge_after(time, charge, 0.9, GLITCH_BEGIN)


def test_glitch_of_garbled_records_fails():
    time, load = glitch_record([(741.3e-9, 4e-9, 0.2)])
    garbled = load.copy()
    garbled[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, garbled, GLITCH_BEGIN, GLITCH_END, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time[::-1], load, GLITCH_BEGIN, GLITCH_END, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, load[:-1], GLITCH_BEGIN, GLITCH_END, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, load, GLITCH_END, GLITCH_BEGIN, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, load, GLITCH_BEGIN, 1200e-9, 0.0)
