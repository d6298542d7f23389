"""Tavbuf model known-answer check"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import measure, model_run

LOW_HZ = 100e6
SMALL_DRIVE = 0.01
COMPRESSION_DB = 1.0
GAIN_TOLERANCE_DB = 0.05
COMPRESSION_TOLERANCE_DB = 0.1
SIMULATOR_TOLERANCE_DB = 0.001
SETTLED_SPREAD_DB = 0.005
SOURCE_TOLERANCE = 1e-4

# Run timing in ns
# en rises 0.2 ns after a clock edge once the 500 ns power-on charge is over,
# and charge falls 110 ns after en. A running change's charge falls 80 ns
# after the pins change, and the pins change 0.2 ns after a clock edge.
ENABLE_NS = 700.2
RELEASE_AFTER_NS = 110.0
CHANGE_RELEASE_NS = 80.0
WINDOW_NS = 200.0
CODES = (0, 1, 2, 3)

# Running change, and the periods read before the sequencer applies it
CHANGE_FROM = 0
CHANGE_TO = 3
HELD_PERIODS = 3
WINDOW_PERIODS = 2

# Parameters that each code has of its own
CODE_PARAMETERS = ("GAIN", "NATURAL_HZ", "Q", "INPUT_OHMS", "OUTPUT_OHMS")


class CheckError(RuntimeError):
    pass


# Model equations

def code_parameters(parameters, code):
    """The parameters with a code's own in place of code 0's."""
    if code not in CODES:
        raise CheckError(f"code {code} is not one of {CODES}")
    if code == 0:
        return dict(parameters)
    return {**parameters, **{name: parameters[f"{name}_{code}"] for name in CODE_PARAMETERS}}


def port_gain(parameters):
    """Low-frequency voltage gain from rf_in to rf_out."""
    p = parameters
    return (p["INPUT_OHMS"] / (p["SOURCE_OHMS"] + p["INPUT_OHMS"]) * p["GAIN"]
            * p["LOAD_OHMS"] / (p["OUTPUT_OHMS"] + p["LOAD_OHMS"]))


def transfer(parameters, frequency):
    """H(j w) = w0^2 / (-w^2 + j w w0 / Q + w0^2)."""
    w0 = 2.0 * math.pi * parameters["NATURAL_HZ"]
    w = 2.0 * math.pi * frequency
    return w0 * w0 / (-w * w + 1j * w * w0 / parameters["Q"] + w0 * w0)


def expected_gain_db(parameters, frequency):
    """Small-signal transducer gain 2 rf_out / rf_in in dB."""
    return 20.0 * math.log10(2.0 * port_gain(parameters) * abs(transfer(parameters, frequency)))


def compression_ratio(drive, points=4096):
    """Describing function of tanh against its slope at zero, for tanh(drive sin t)."""
    if drive <= 0:
        raise CheckError("drive must be positive")
    phase = 2.0 * math.pi * np.arange(points) / points
    fundamental = 2.0 / points * np.sum(np.tanh(drive * np.sin(phase)) * np.sin(phase))
    return float(fundamental / drive)


def compression_drive(compression_db=COMPRESSION_DB):
    """Peak of GAIN v_port / SATURATION_V at which the fundamental is compression_db down."""
    target = 10.0 ** (-compression_db / 20.0)
    low, high = 1e-3, 10.0
    if not compression_ratio(low) > target > compression_ratio(high):
        raise CheckError(f"{compression_db} dB of compression is outside the search range")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if compression_ratio(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def source_amplitude(parameters, drive):
    """Open-circuit source amplitude that gives the stage a normalised drive."""
    p = parameters
    divider = p["INPUT_OHMS"] / (p["SOURCE_OHMS"] + p["INPUT_OHMS"])
    return drive * p["SATURATION_V"] / (p["GAIN"] * divider)


def settle_ns(parameters):
    """Time after the charge release for the wake term and the poles to die out."""
    pole_ns = 2.0 * parameters["Q"] / (2.0 * math.pi * parameters["NATURAL_HZ"]) * 1e9
    return 10.0 * (abs(parameters["RELEASE_NS"]) + pole_ns) + 10.0


# Measurement

def tone_fit(time, signal, frequency, start, periods):
    """Amplitude of a tone fitted by cosine, sine and offset over whole periods.

    The window runs from start for the given number of periods and leaves out
    its end point, so that on an even grid with whole samples per period the
    harmonics of a compressed tone fall out of the fit exactly.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if periods < 1:
        raise CheckError("a fit needs at least one period")
    stop = start + periods / frequency
    margin = 1e-6 / frequency
    window = (time >= start - margin) & (time < stop - margin)
    if time.size == 0 or time[0] > start + margin or time[-1] < stop - 2.0 / frequency / 8:
        raise CheckError(f"record does not cover {start:.6g} to {stop:.6g} s")
    if np.count_nonzero(window) < 8 * periods:
        raise CheckError(f"under 8 samples a period from {start:.6g} s")
    phase = 2.0 * math.pi * frequency * (time[window] - start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def window_periods(frequency, length_ns=WINDOW_NS):
    """Whole periods in a window of about length_ns."""
    return max(1, int(round(length_ns * 1e-9 * frequency)))


def last_fall(record, name):
    """Index of the first sample after the last fall of a logic column, or None."""
    signal = record[name]
    falls = np.nonzero((signal[:-1] == 1.0) & (signal[1:] == 0.0))[0]
    return None if falls.size == 0 else int(falls[-1]) + 1


def tone_gain(record, frequency, amplitude, settle, chunks=10, code=None):
    """Transducer gain over whole periods from settle ns after the last mute or charge fall.

    The window is cut into chunks, each fitted on its own, to show that the
    gain no longer moves. With code given, the sequencer must hold that code
    through the window. Returns (gain in dB, spread of the chunks in dB,
    window start in s).
    """
    time = record["time"]
    mute_fall = last_fall(record, "mute")
    if mute_fall is None:
        raise CheckError("mute never falls in the record")
    charge_fall = last_fall(record, "charge")

    # Start the window on a record sample
    start = time[max(mute_fall, charge_fall or 0)] + settle * 1e-9
    start = time[np.searchsorted(time, start)] if start <= time[-1] else start
    periods = window_periods(frequency)
    chunk = max(1, periods // chunks)
    periods = chunk * chunks
    stop = start + periods / frequency
    if stop > time[-1] + model_run.RECORD_STEP:
        raise CheckError(f"record ends at {time[-1] * 1e9:.1f} ns, before the window's end at {stop * 1e9:.1f} ns")

    # Require the running state through the window
    keep = (time >= start) & (time <= stop)
    for name, level in (("amp_on", 1.0), ("mute", 0.0), ("ready", 1.0)):
        if not np.all(record[name][keep] == level):
            raise CheckError(f"{name} is not {level:g} through the measured window")
    if code is not None and not np.all(record["code"][keep] == code):
        raise CheckError(f"the applied code is not {code} through the measured window")

    # Fit the whole window and each chunk
    source = tone_fit(time, record["rf_in"], frequency, start, periods)
    if abs(source / amplitude - 1.0) > SOURCE_TOLERANCE:
        raise CheckError(f"source tone reads {source:.6g} V, expected {amplitude:.6g} V")
    gain = 20.0 * math.log10(2.0 * tone_fit(time, record["rf_out"], frequency, start, periods) / source)
    chunk_gains = []
    for i in range(chunks):
        chunk_start = start + i * chunk / frequency
        chunk_source = tone_fit(time, record["rf_in"], frequency, chunk_start, chunk)
        chunk_load = tone_fit(time, record["rf_out"], frequency, chunk_start, chunk)
        chunk_gains.append(20.0 * math.log10(2.0 * chunk_load / chunk_source))
    return gain, float(max(chunk_gains) - min(chunk_gains)), float(start)


# Check

class Tally:
    def __init__(self):
        self.failures = 0

    def judge(self, name, measured, expected, tolerance):
        error = measured - expected
        verdict = "pass" if abs(error) <= tolerance else "FAIL"
        if verdict == "FAIL":
            self.failures += 1
        print(f"  {verdict}  {name:<44} {measured:9.4f} dB, expected {expected:9.4f} dB, "
              f"error {error:+.4f} dB (within {tolerance:g})", flush=True)


def measure_tone(command, folder, parameters, frequency, amplitude, label, code=0):
    settle = settle_ns(code_parameters(parameters, code))
    stop = ENABLE_NS + RELEASE_AFTER_NS + settle + WINDOW_NS + 20.0
    record = model_run.run(command, frequency, amplitude, ENABLE_NS, stop, Path(folder) / f"{label}.txt", code)
    gain, spread, start = tone_gain(record, frequency, amplitude, settle, code=code)
    print(f"  {label}: {gain:.4f} dB over whole periods from {start * 1e9:.1f} ns, "
          f"chunk spread {spread:.5f} dB", flush=True)
    if spread > SETTLED_SPREAD_DB:
        raise CheckError(f"{label}: period gains spread {spread:.4f} dB, the response has not settled")
    return gain


def change_start_ns(parameters):
    """Pin edge of the running change, 0.2 ns after a clock edge once the wake has settled."""
    settle = settle_ns(code_parameters(parameters, CHANGE_FROM))
    return ENABLE_NS + 10.0 * math.ceil((RELEASE_AFTER_NS + settle) / 10.0)


def measure_change(command, folder, parameters, amplitude):
    """Gain before the sequencer applies a running change, in its charge window, and after it settles.

    The pins change well before the sequencer applies the code, so the periods
    just before the applied code moves must still read the old code's gain. The
    last periods before the change's charge release read CHANGE_DB against the
    new code's gain.
    """
    settle = settle_ns(code_parameters(parameters, CHANGE_TO))
    edge = change_start_ns(parameters)
    stop = edge + CHANGE_RELEASE_NS + settle + WINDOW_NS + 20.0
    record = model_run.run(command, LOW_HZ, amplitude, ENABLE_NS, stop, Path(folder) / "change.txt",
                           CHANGE_FROM, (edge, CHANGE_TO))
    time = record["time"]

    # Find where the sequencer applies the new code
    applied = np.nonzero((time > edge * 1e-9) & (record["code"] == CHANGE_TO))[0]
    if applied.size == 0:
        raise CheckError(f"the sequencer never applies code {CHANGE_TO}")
    applied_at = float(time[applied[0]])
    held_start = applied_at - HELD_PERIODS / LOW_HZ
    if held_start < edge * 1e-9:
        raise CheckError(f"code {CHANGE_TO} is applied {(applied_at - edge * 1e-9) * 1e9:.1f} ns after "
                         f"the pins, under {HELD_PERIODS} periods")
    held = window_gain(time, record, held_start, HELD_PERIODS)

    # Read the charge window's last whole periods
    release = last_fall(record, "charge")
    if release is None or time[release] <= applied_at:
        raise CheckError("the running change's charge never falls")
    window_start = time[release] - WINDOW_PERIODS / LOW_HZ
    if window_start < applied_at + 1.0 / LOW_HZ:
        raise CheckError(f"the running change's charge window holds under {WINDOW_PERIODS + 1} periods")
    if not np.all(record["charge"][(time >= window_start) & (time < time[release])] == 1.0):
        raise CheckError("charge is not high through the running change's window")
    window = window_gain(time, record, window_start, WINDOW_PERIODS)

    gain, spread, start = tone_gain(record, LOW_HZ, amplitude, settle, code=CHANGE_TO)
    print(f"  change: pins to code {CHANGE_TO} at {edge:.1f} ns, applied at {applied_at * 1e9:.2f} ns, "
          f"{held:.4f} dB before it, {window:.4f} dB before the charge release at {time[release] * 1e9:.2f} ns, "
          f"{gain:.4f} dB from {start * 1e9:.1f} ns, chunk spread {spread:.5f} dB", flush=True)
    if spread > SETTLED_SPREAD_DB:
        raise CheckError(f"change: period gains spread {spread:.4f} dB, the response has not settled")
    return held, window, gain


def window_gain(time, record, start, periods):
    """Transducer gain over whole periods at LOW_HZ from start."""
    return 20.0 * math.log10(2.0 * tone_fit(time, record["rf_out"], LOW_HZ, start, periods)
                             / tone_fit(time, record["rf_in"], LOW_HZ, start, periods))


def check(parameter_path, build_folder, simulators=model_run.SIMULATORS):
    parameters = model_run.read_parameters(parameter_path)
    build_folder = Path(build_folder)
    include = model_run.include_folder(parameter_path, build_folder / "include")
    small = source_amplitude(parameters, SMALL_DRIVE)
    drive = compression_drive()
    large = source_amplitude(parameters, drive)
    print(f"model_check: parameters from {parameter_path}")
    print("  " + ", ".join(f"{name} {value:g}" for name, value in parameters.items()))
    print(f"model_check: small signal {small * 1e3:.4g} mV, {COMPRESSION_DB:g} dB compression at "
          f"{large * 1e3:.4g} mV (tanh drive {drive:.4f})", flush=True)

    tally = Tally()
    results = {}
    for simulator in simulators:
        print(f"model_check: {simulator}", flush=True)
        folder = build_folder / simulator
        command = model_run.build(simulator, include, folder)
        figures = []

        # Each code at 100 MHz and at its natural frequency
        for code in CODES:
            own = code_parameters(parameters, code)
            natural = own["NATURAL_HZ"]
            low = measure_tone(command, folder, parameters, LOW_HZ, small, f"code{code}_low_small", code)
            peak = measure_tone(command, folder, parameters, natural, small, f"code{code}_natural_small", code)
            tally.judge(f"{simulator} code {code} S21 at {LOW_HZ / 1e6:g} MHz", low,
                        expected_gain_db(own, LOW_HZ), GAIN_TOLERANCE_DB)
            tally.judge(f"{simulator} code {code} S21 at {natural / 1e6:g} MHz", peak,
                        expected_gain_db(own, natural), GAIN_TOLERANCE_DB)
            figures += [(f"code {code} 100 MHz", low), (f"code {code} NATURAL_HZ", peak)]
            if code == 0:
                code0_low = low

        # Compression at code 0
        compressed = measure_tone(command, folder, parameters, LOW_HZ, large, "low_compressed")
        tally.judge(f"{simulator} S21 at {large * 1e3:.4g} mV, {LOW_HZ / 1e6:g} MHz", compressed,
                    code0_low - COMPRESSION_DB, COMPRESSION_TOLERANCE_DB)
        figures.append(("compressed", compressed))

        # Running change, held until the sequencer applies it
        held, window, changed = measure_change(command, folder, parameters, small)
        new_gain = expected_gain_db(code_parameters(parameters, CHANGE_TO), LOW_HZ)
        tally.judge(f"{simulator} code {CHANGE_FROM} held until the code is applied", held,
                    expected_gain_db(code_parameters(parameters, CHANGE_FROM), LOW_HZ), GAIN_TOLERANCE_DB)
        tally.judge(f"{simulator} code {CHANGE_TO} with CHANGE_DB in the change's window", window,
                    new_gain + parameters["CHANGE_DB"], GAIN_TOLERANCE_DB)
        tally.judge(f"{simulator} code {CHANGE_TO} after the running change", changed, new_gain, GAIN_TOLERANCE_DB)
        figures += [("change held", held), ("change window", window), ("change settled", changed)]
        results[simulator] = figures

    # Compare the simulators
    if len(results) == 2:
        first, second = (results[name] for name in simulators)
        for (label, a), (_, b) in zip(first, second):
            tally.judge(f"{simulators[1]} against {simulators[0]}, {label}", b, a, SIMULATOR_TOLERANCE_DB)
    return tally.failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the Tavbuf model against its own equations.")
    parser.add_argument("--params", required=True, help="parameter file defining TAVBUF_MODEL_PARAMS")
    parser.add_argument("--build", required=True, help="folder for the builds and records")
    parser.add_argument("--simulator", choices=model_run.SIMULATORS, action="append",
                        help="run one simulator only (both by default)")
    options = parser.parse_args(argv)
    simulators = tuple(options.simulator) if options.simulator else model_run.SIMULATORS
    try:
        failures = check(options.params, options.build, simulators)
    except (model_run.ModelRunError, CheckError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_check: failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
