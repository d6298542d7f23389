"""Tavbuf measurements"""

# Frequencies are in Hz and times in seconds. A function that cannot give its
# figure from its input raises MeasureError.

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


def db(value):
    # Let an exact zero read as -inf dB, as a perfect match does
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


# S-parameters

def s_parameters(forward, reverse):
    """S11, S21, S12, S22 from two AC runs at the 50-ohm terminations.

    forward and reverse are (source, port1, port2) complex arrays, where source
    is the driving source's open-circuit voltage behind 50 ohms.
    """
    source, port1, port2 = (np.asarray(v, dtype=complex) for v in forward)
    if np.any(source == 0):
        raise MeasureError("forward source voltage is zero")
    s11 = 2.0 * port1 / source - 1.0
    s21 = 2.0 * port2 / source
    source, port1, port2 = (np.asarray(v, dtype=complex) for v in reverse)
    if np.any(source == 0):
        raise MeasureError("reverse source voltage is zero")
    s12 = 2.0 * port1 / source
    s22 = 2.0 * port2 / source - 1.0
    return s11, s21, s12, s22


def value_at(frequency, values, target):
    """Interpolate values at target, linear in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency, target, target)
    return np.interp(np.log(target), np.log(frequency), values)


def bandwidth(frequency, s21, reference=100e6):
    """First frequency above reference where |S21| is 3 dB below its value there."""
    frequency = np.asarray(frequency, dtype=float)
    gain = db(s21)
    level = value_at(frequency, gain, reference) - 3.0
    above = frequency > reference
    index = np.nonzero(above & (gain < level))[0]
    if index.size == 0:
        raise MeasureError("S21 never falls 3 dB below its 100 MHz value in the sweep")
    i = index[0]
    if i == 0 or not above[i - 1]:
        # Interpolate between the reference itself and the first point past it
        low_f, low_g = reference, level + 3.0
    else:
        low_f, low_g = frequency[i - 1], gain[i - 1]
    high_f, high_g = frequency[i], gain[i]
    fraction = (low_g - level) / (low_g - high_g)
    return float(math.exp(math.log(low_f) + fraction * (math.log(high_f) - math.log(low_f))))


def peaking(frequency, s21, low=10e6, high=5e9, reference=100e6):
    """Largest |S21| in dB from low to high, less the value at reference."""
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency, low, high)
    gain = db(s21)
    window = (frequency >= low) & (frequency <= high)
    return float(np.max(gain[window]) - value_at(frequency, gain, reference))


def match(frequency, s11, s22, low=50e6, high=500e6):
    """Worse of |S11| and |S22| in dB from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency, low, high)
    window = (frequency >= low) & (frequency <= high)
    return float(max(np.max(db(s11[window])), np.max(db(s22[window]))))


def edwards_sinsky(s11, s21, s12, s22):
    """mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|)."""
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(frequency, s11, s21, s12, s22, low=10e6, high=5e9):
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency, low, high)
    window = (frequency >= low) & (frequency <= high)
    return float(np.min(edwards_sinsky(s11, s21, s12, s22)[window]))


def _check_sweep(frequency, low, high):
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep is not strictly increasing")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(
            f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")


# Noise

def noise_figure(total_output, source_output):
    """NF in dB from output noise densities in V/sqrt(Hz).

    source_output is the source resistor's own contribution at the simulation
    temperature, so the figure holds at that temperature and not at 290 K.
    """
    total_output = float(total_output)
    source_output = float(source_output)
    if not source_output > 0 or not total_output >= source_output:
        raise MeasureError(f"noise densities out of order: total {total_output:g}, source {source_output:g}")
    return 20.0 * math.log10(total_output / source_output)


# Tone gain and wake

def tone_amplitudes(time, signal, frequency=100e6, start=0.0):
    """Amplitude of a tone in each whole period from start.

    Fits cosine, sine, offset and slope by least squares on the samples in
    each period, which may be spaced unevenly. Returns (period ends, amplitudes).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / frequency
    count = int(math.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("record is shorter than one period")
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.empty(count)
    for i, end in enumerate(ends):
        window = (time >= end - period) & (time <= end)
        if np.count_nonzero(window) < 8:
            raise MeasureError(f"period ending at {end:.4g} s has under 8 samples")
        t = time[window] - (end - 0.5 * period)
        phase = 2.0 * math.pi * frequency * t
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(t), t])
        coefficients, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
        amplitudes[i] = math.hypot(coefficients[0], coefficients[1])
    return ends, amplitudes


def crossing(time, signal, level, rising=True):
    """First time signal crosses level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if rising:
        index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        index = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    if index.size == 0:
        raise MeasureError(f"signal never crosses {level:g}")
    i = index[0]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def wake(time, enable, source, load, vdd, frequency=100e6, settled_periods=20,
         window_db=1.0, minimum_gain_db=12.0, off_margin_db=20.0, off_periods=5):
    """Settle time and settled gain of a tone after the enable edge.

    source is the open-circuit source node, so the available amplitude is half
    its amplitude. Returns (t_settle, gain_db). t_settle is the run length
    where the settled gain is under minimum_gain_db or the off_periods periods
    just before the enable edge are not off_margin_db below it. Earlier periods
    are not judged, because the sequencer's power-on charge runs the muted
    amplifier there.
    """
    time = np.asarray(time, dtype=float)
    edge = crossing(time, enable, 0.5 * vdd, rising=True)
    run_length = float(time[-1] - time[0])

    # Measure the tone in each period
    ends, source_amplitude = tone_amplitudes(time, source, frequency, start=time[0])
    _, load_amplitude = tone_amplitudes(time, load, frequency, start=time[0])
    if np.any(source_amplitude <= 0):
        raise MeasureError("source tone is missing")
    gain = db(load_amplitude / (0.5 * source_amplitude))
    if len(gain) < settled_periods + 1:
        raise MeasureError("record too short for the settled window")
    settled = float(np.mean(gain[-settled_periods:]))

    # Judge a dead amplifier
    before = gain[ends <= edge][-off_periods:]
    if settled < minimum_gain_db or before.size == 0 or np.max(before) > settled - off_margin_db:
        return run_length, settled

    # Find the last period outside the window
    outside = np.nonzero(np.abs(gain - settled) > window_db)[0]
    if outside.size == 0:
        return 0.0, settled
    return max(0.0, float(ends[outside[-1]] - edge)), settled


# Supply

def average(time, values, start, stop):
    """Time average of values from start to stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def supply_current(time, current, start, stop):
    """Average current drawn from the supply; ngspice reports it as negative."""
    return -average(time, current, start, stop)


def supply_power(time, current, vdd, start, stop):
    return vdd * supply_current(time, current, start, stop)


def current_error_pct(measured, reference):
    if reference == 0:
        raise MeasureError("reference current is zero")
    return 100.0 * abs(measured - reference) / abs(reference)
