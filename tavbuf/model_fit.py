"""Model parameter fit"""

# Frequencies are in Hz, times in seconds and levels in volts. A fit that
# cannot be made from its input raises MeasureError.

import math

import numpy as np

from .measure import MeasureError, db, value_at

REFERENCE = 50.0


# Port resistances

def port_resistance(reflection, reference=REFERENCE):
    """Real part of a port's impedance from its reflection coefficient."""
    impedance = reference * (1.0 + reflection) / (1.0 - reflection)
    if impedance.real <= 0:
        raise MeasureError(f"port resistance {impedance.real:.4g} ohm is not positive")
    return float(impedance.real)


def transducer_factor(input_ohms, output_ohms, source_ohms=REFERENCE, load_ohms=REFERENCE):
    """S21 per unit of the model's voltage gain: 2 x input divider x output divider."""
    return 2.0 * input_ohms / (source_ohms + input_ohms) * load_ohms / (output_ohms + load_ohms)


# Two-pole response

def two_pole(frequency, natural_hz, q):
    """H(j w) = w0^2 / (w0^2 - w^2 + j w w0 / Q)."""
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    omega0 = 2.0 * math.pi * natural_hz
    return omega0 ** 2 / (omega0 ** 2 - omega ** 2 + 1j * omega * omega0 / q)


def fit_two_pole(frequency, s21, low=50e6, floor_db=-6.0):
    """Natural frequency and Q of the two-pole response that fits |S21|.

    The fit runs from low to where |S21| first falls floor_db below its value
    at low. With y = |H(f)|^-2 = 1 + a w^2 + b w^4, where a = (1/Q^2 - 2) / w0^2
    and b = 1 / w0^4, the unknown scale c of the gain makes c |S21|^-2 - a w^2
    - b w^4 = 1 linear in (c, a, b).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = db(s21)
    reference = value_at(frequency, gain, low)
    above = frequency >= low
    below_floor = np.nonzero(above & (gain < reference + floor_db))[0]
    if below_floor.size == 0:
        raise MeasureError(f"S21 never falls {-floor_db:g} dB below its value at {low:.3g} Hz")
    window = above & (np.arange(frequency.size) <= below_floor[0])
    if np.count_nonzero(window) < 6:
        raise MeasureError("under 6 points in the two-pole fit's window")

    # Solve the linear least squares
    # Count frequency in GHz and the gain against its value at low, so the
    # three columns are of one size.
    ghz = frequency[window] / 1e9
    inverse = (np.abs(np.asarray(s21)[window]) / 10.0 ** (reference / 20.0)) ** -2
    basis = np.column_stack([inverse, -ghz ** 2, -ghz ** 4])
    (scale, a, b), *_ = np.linalg.lstsq(basis, np.ones_like(ghz), rcond=None)
    if scale <= 0 or b <= 0:
        raise MeasureError("the response does not fit two poles")
    natural_ghz = b ** -0.25
    inverse_q2 = a * natural_ghz ** 2 + 2.0
    if inverse_q2 <= 0:
        raise MeasureError("the response peaks beyond any two-pole Q")
    return natural_ghz * 1e9, 1.0 / math.sqrt(inverse_q2)


def two_pole_bandwidth(natural_hz, q, reference=100e6):
    """First frequency above reference where |H| is 3 dB below its value there."""
    level = db(two_pole(reference, natural_hz, q)) - 3.0
    frequency = np.geomspace(reference, 100.0 * natural_hz, 20001)
    index = np.nonzero(db(two_pole(frequency, natural_hz, q)) < level)[0]
    if index.size == 0:
        raise MeasureError("the two-pole response never falls 3 dB")
    i = index[0]
    low, high = frequency[i - 1], frequency[i]
    low_db, high_db = db(two_pole(low, natural_hz, q)), db(two_pole(high, natural_hz, q))
    return float(math.exp(math.log(low) + (low_db - level) / (low_db - high_db) * math.log(high / low)))


# Tone amplitude

def tone_amplitude(time, signal, frequency, start, stop, harmonics=5):
    """Amplitude of a tone's fundamental from start to stop.

    Fits offset, slope and the first harmonics by least squares. The slope's
    column is not orthogonal to the harmonics, so a fit of the fundamental
    with a slope alone reads a compressed tone's amplitude low.
    """
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4 * (harmonics + 2):
        raise MeasureError(f"under {4 * (harmonics + 2)} samples from {start:.4g} to {stop:.4g} s")
    t = time[window] - 0.5 * (start + stop)
    columns = [np.ones_like(t), t / (stop - start)]
    for k in range(1, harmonics + 1):
        phase = 2.0 * math.pi * k * frequency * t
        columns += [np.cos(phase), np.sin(phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), np.asarray(signal, dtype=float)[window],
                                       rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


# Compression

def tanh_describing(drive, points=2048):
    """Fundamental gain of tanh(x) for x = drive sin(theta), relative to small signal."""
    drive = float(drive)
    if drive <= 0:
        return 1.0
    theta = (np.arange(points) + 0.5) * 2.0 * math.pi / points
    fundamental = 2.0 * np.mean(np.tanh(drive * np.sin(theta)) * np.sin(theta))
    return float(fundamental / drive)


def compression_db(drive):
    return float(db(tanh_describing(drive)))


def fit_saturation(small_amplitude, large_amplitude, drop_db, gain):
    """Saturation level whose tanh gives drop_db between two stage-input amplitudes.

    The amplitudes are at the input port, and gain is the model's small-signal
    voltage gain, so the tanh sees gain x amplitude / saturation.
    """
    if not small_amplitude < large_amplitude:
        raise MeasureError("the compression levels are not in order")
    if not drop_db > 0:
        raise MeasureError(f"gain falls {drop_db:.3g} dB from the small to the large level, "
                           "so no compression can be fitted")

    def drop(saturation):
        return (compression_db(gain * small_amplitude / saturation)
                - compression_db(gain * large_amplitude / saturation))

    # Bisect on the saturation level, where the drop falls as the level rises
    low, high = 1e-3 * gain * large_amplitude, 1e3 * gain * large_amplitude
    if not drop(low) > drop_db > drop(high):
        raise MeasureError(f"a drop of {drop_db:.3g} dB is out of the tanh's reach")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if drop(middle) > drop_db:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def input_p1db_dbm(saturation, gain, input_ohms, source_ohms=REFERENCE):
    """Available source power at which the tanh compresses the gain by 1 dB."""
    low, high = 1e-3, 1e2
    for _ in range(100):
        middle = math.sqrt(low * high)
        if compression_db(middle) > -1.0:
            low = middle
        else:
            high = middle
    port_amplitude = math.sqrt(low * high) * saturation / gain
    source_amplitude = port_amplitude * (source_ohms + input_ohms) / input_ohms
    available = (0.5 * source_amplitude) ** 2 / (2.0 * source_ohms)
    return 10.0 * math.log10(available / 1e-3)


# Wake

def release_average(ends, period, release, error, tau, points=200):
    """Period gain in dB of a tone whose gain is error x exp(-(t - release) / tau) dB.

    A period's gain reads as the mean of its linear amplitude, as the period
    fit reads an amplitude that moves within the period. Time before release
    counts at the settled gain.
    """
    stops = np.asarray(ends, dtype=float) - release
    offsets = (np.arange(points) + 0.5) / points * period
    times = stops[:, None] - period + offsets[None, :]
    gain_db = np.where(times > 0, error * np.exp(-np.maximum(times, 0.0) / tau), 0.0)
    return 20.0 * np.log10(np.mean(10.0 ** (gain_db / 20.0), axis=1))


def fit_release(ends, gains, settled, release, period=10e-9):
    """Error and time constant of the gain after the charge release.

    gains are period gains in dB for periods ending at ends, from the period
    that holds the release on. The model's gain is settled + error x
    exp(-(t - release) / tau) in dB. The fit is a least-squares search over
    tau from 0.5 to 500 ns and error within 40 dB of settled.
    """
    ends = np.asarray(ends, dtype=float)
    residual = np.asarray(gains, dtype=float) - settled
    if ends.size < 3 or np.any(ends <= release):
        raise MeasureError("under three periods after the charge release")
    def cost(error, tau, points):
        return float(np.sum((residual - release_average(ends, period, release, error, tau, points)) ** 2))

    # Search a coarse grid, then refine around its best point
    # Space the errors finely near zero, where most corners land
    taus = np.geomspace(0.5e-9, 500e-9, 61)
    errors = 40.0 * np.sinh(np.linspace(-6.0, 6.0, 241)) / math.sinh(6.0)
    best = min((cost(error, tau, 50), error, tau) for tau in taus for error in errors)
    _, error0, tau0 = best
    span = max(0.05, 0.1 * abs(error0))
    best = min((cost(error, tau, 200), error, tau)
               for tau in np.geomspace(tau0 / 1.13, tau0 * 1.13, 9)
               for error in np.linspace(error0 - span, error0 + span, 41))
    return best[1], best[2]
