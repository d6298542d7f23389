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

def period_fit(time, signal, frequency=100e6, start=0.0):
    """Amplitude and offset of a tone in each whole period from start.

    Fits cosine, sine, offset and slope by least squares on the samples in
    each period, which may be spaced unevenly. The offset is the fit's value
    at the period's centre. Returns (period ends, amplitudes, offsets).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / frequency
    count = int(math.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("record is shorter than one period")
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.empty(count)
    offsets = np.empty(count)
    for i, end in enumerate(ends):
        window = (time >= end - period) & (time <= end)
        if np.count_nonzero(window) < 8:
            raise MeasureError(f"period ending at {end:.4g} s has under 8 samples")
        # Scale the slope's column to the period, so that lstsq keeps it
        t = (time[window] - (end - 0.5 * period)) / period
        phase = 2.0 * math.pi * t
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(t), t])
        coefficients, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
        amplitudes[i] = math.hypot(coefficients[0], coefficients[1])
        offsets[i] = coefficients[2]
    return ends, amplitudes, offsets


def crossing(time, signal, level, rising=True):
    """First time signal crosses level in the given direction, interpolated."""
    times = crossings(time, signal, level, rising)
    if times.size == 0:
        raise MeasureError(f"signal never crosses {level:g}")
    return float(times[0])


def crossings(time, signal, level, rising=None):
    """Every time signal crosses level, interpolated; rising None takes both ways."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    up = (signal[:-1] < level) & (signal[1:] >= level)
    down = (signal[:-1] > level) & (signal[1:] <= level)
    if rising is None:
        index = np.nonzero(up | down)[0]
    else:
        index = np.nonzero(up if rising else down)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def muted_periods(time, ends, period, vdd, amp_on, charge, mute):
    """Periods with amp_on and mute high that hold no control edge."""
    time = np.asarray(time, dtype=float)
    level = 0.5 * vdd

    # Collect every control edge
    edges = np.concatenate([crossings(time, control, level) for control in (amp_on, charge, mute)])

    # Keep periods with no edge and both controls high
    starts = ends - period
    quiet = np.array([not np.any((edges >= start) & (edges <= end)) for start, end in zip(starts, ends)])
    centres = ends - 0.5 * period
    high = ((np.interp(centres, time, np.asarray(amp_on, dtype=float)) > level)
            & (np.interp(centres, time, np.asarray(mute, dtype=float)) > level))
    return quiet & high


def wake(time, enable, source, load, vdd, amp_on, charge, mute, start=None, frequency=100e6,
         settled_periods=20, window_db=1.0, window_start=150e-9, flat_db=0.05,
         minimum_gain_db=12.0, off_margin_db=20.0, off_periods=5):
    """Wake figures of a tone through the amplifier after the enable edge.

    source is the open-circuit source node, so the available amplitude is half
    its amplitude, and load is the load's own node. amp_on, charge and mute
    are the gate drives. The periods run from start, or from the first sample.
    Returns a dict in seconds, volts and dB:

    t_settle    en's 50% crossing to the end of the last period outside
                window_db of the settled gain
    gain_db     settled gain, the mean of the last settled_periods periods
    load_step   largest distance of the load's offset from its settled value,
                over periods that end after the en edge
    mute_db     largest gain less the settled gain over periods after the en
                edge with amp_on and mute high and no control edge
    window_db   largest distance of the gain from the settled gain over
                periods that end more than window_start after the en edge

    t_settle is the run length where the settled gain is under
    minimum_gain_db or the off_periods periods just before the en edge are
    not off_margin_db below it. Earlier periods are not judged, because the
    sequencer's power-on charge runs the muted amplifier there. A settled
    window whose gain drifts more than flat_db per 100 ns raises MeasureError.
    """
    time = np.asarray(time, dtype=float)
    edge = crossing(time, enable, 0.5 * vdd, rising=True)
    run_length = float(time[-1] - time[0])
    period = 1.0 / frequency

    # Measure the tone in each period
    start = time[0] if start is None else start
    ends, source_amplitude, _ = period_fit(time, source, frequency, start)
    _, load_amplitude, load_offset = period_fit(time, load, frequency, start)
    if np.any(source_amplitude <= 0):
        raise MeasureError("source tone is missing")
    gain = db(load_amplitude / (0.5 * source_amplitude))
    if len(gain) < settled_periods + off_periods + 1:
        raise MeasureError("record too short for the settled window")

    # Require a flat settled window
    settled_ends = ends[-settled_periods:]
    slope = np.polyfit(settled_ends - settled_ends[0], gain[-settled_periods:], 1)[0] * 100e-9
    if abs(slope) > flat_db:
        raise MeasureError(f"settled gain drifts {slope:+.3f} dB per 100 ns, more than {flat_db} dB")
    settled = float(np.mean(gain[-settled_periods:]))
    settled_offset = float(np.mean(load_offset[-settled_periods:]))

    # Find the load step
    after_edge = ends > edge
    if not np.any(after_edge[:-settled_periods]):
        raise MeasureError("en rises inside the settled window")
    load_step = float(np.max(np.abs(load_offset[after_edge] - settled_offset)))

    # Find the muted tone
    muted = after_edge & muted_periods(time, ends, period, vdd, amp_on, charge, mute)
    if not np.any(muted):
        raise MeasureError("no whole period after en with amp_on and mute high and no control edge")
    mute_db = float(np.max(gain[muted]) - settled)

    # Find the margin inside the window
    late = ends > edge + window_start
    if not np.any(late):
        raise MeasureError(f"record ends before {window_start * 1e9:g} ns after en")
    margin = float(np.max(np.abs(gain[late] - settled)))
    figures = {"gain_db": settled, "load_step": load_step, "mute_db": mute_db, "window_db": margin}

    # Judge a dead amplifier
    before = gain[ends <= edge][-off_periods:]
    if settled < minimum_gain_db or before.size == 0 or np.max(before) > settled - off_margin_db:
        return {"t_settle": run_length, **figures}

    # Find the last period outside the window
    outside = np.nonzero(np.abs(gain - settled) > window_db)[0]
    t_settle = 0.0 if outside.size == 0 else max(0.0, float(ends[outside[-1]] - edge))
    return {"t_settle": t_settle, **figures}


# Glitch

def falling_edge_after(time, signal, level, after):
    """First falling crossing of level after the given time, interpolated."""
    times = crossings(time, signal, level, rising=False)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"signal never falls through {level:g} after {after:.4g} s")
    return float(times[0])


def tone_free(time, signal, begin, end, frequency=100e6, start=0.0, limit_floor=1e-3,
              points=200, passes=40):
    """Signal from begin to end with each period's fitted tone taken away.

    The periods run from start. Each period's cosine and sine are fitted
    with an offset and a slope on a uniform grid, so that the simulator's
    dense steps at an edge do not outweigh the rest. Returns (time, signal)
    on the record's own samples from begin to end.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("time and signal differ in length or hold under two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    if not end > begin:
        raise MeasureError(f"window ends at {end:.4g} s, before it begins at {begin:.4g} s")
    period = 1.0 / frequency
    first = int(math.floor((begin - start) / period + 1e-9))
    last = int(math.ceil((end - start) / period - 1e-9))
    if start + first * period < time[0] or start + last * period > time[-1]:
        raise MeasureError(f"the periods around {begin:.4g} to {end:.4g} s leave the record")

    # Remove each period's tone
    inside = (time >= begin) & (time <= end)
    cleaned = signal[inside].copy()
    kept_time = time[inside]
    owner = np.clip(np.floor((kept_time - start) / period).astype(int), first, last - 1)
    for index in range(first, last):
        low = start + index * period
        grid = low + (np.arange(points) + 0.5) * period / points
        values = np.interp(grid, time, signal)
        phase = 2.0 * math.pi * (grid - low) / period
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(points), (grid - low) / period])

        # Fit the tone on the half of the period that it explains best
        # A glitch of a few nanoseconds projects strongly onto one period's
        # cosine and sine, so a plain fit would take part of it away as tone.
        # A least trimmed squares fit over half the points leaves out a glitch
        # shorter than half a period.
        coefficients = _trimmed_fit(basis, values, passes)

        # Take back every point within three deviations, at least 1 mV
        # The best half of a normal spread has an rms of 0.38 deviations.
        residual = np.abs(values - basis @ coefficients)
        deviation = math.sqrt(np.mean(np.sort(residual)[: points // 2] ** 2)) / 0.38
        keep = residual <= max(3.0 * deviation, limit_floor)
        coefficients, *_ = np.linalg.lstsq(basis[keep], values[keep], rcond=None)

        # Take the fitted tone away on the record's own samples
        here = owner == index
        angle = 2.0 * math.pi * (kept_time[here] - low) / period
        cleaned[here] -= coefficients[0] * np.cos(angle) + coefficients[1] * np.sin(angle)
    return kept_time, cleaned


def _trimmed_fit(basis, values, passes, starts=20):
    """Least squares over the half of the points that fit best.

    Each start is a half period, contiguous around the period's ends too, so
    that one of them misses a glitch shorter than half a period.
    """
    points = len(values)
    half = points // 2
    best, best_cost = None, math.inf
    for first in np.arange(starts) * points // starts:
        chosen = np.zeros(points, dtype=bool)
        chosen[(first + np.arange(half)) % points] = True
        for _ in range(passes):
            coefficients, *_ = np.linalg.lstsq(basis[chosen], values[chosen], rcond=None)
            residual = np.abs(values - basis @ coefficients)
            update = np.zeros(points, dtype=bool)
            update[np.argsort(residual, kind="stable")[:half]] = True
            if np.array_equal(update, chosen):
                break
            chosen = update
        cost = float(np.sum(np.sort(residual)[:half] ** 2))
        if cost < best_cost:
            best, best_cost = coefficients, cost
    return best


def glitch(time, load, begin, end, level, frequency=100e6, start=0.0):
    """Largest distance of the load from level between begin and end, in volts.

    The wake takes begin at the en edge and end at the charge release, with
    level the settled DC level of the load. Each period's tone is fitted on
    the points that it explains and taken away first (see tone_free), so a
    muted tone does not read as glitch while a DC step or a pulse does.
    """
    _, cleaned = tone_free(time, load, begin, end, frequency, start)
    if cleaned.size == 0:
        raise MeasureError(f"no sample between {begin:.4g} and {end:.4g} s")
    return float(np.max(np.abs(cleaned - level)))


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
