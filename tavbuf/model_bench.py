"""Model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model_fit, model_run, post_gain_change, wrdata
from .measure import MeasureError
from .model_run import ModelRunError
from .post_sp import read_sweeps
from .wrdata import WrdataError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FREQUENCY = 100e6
PERIOD = 1.0 / FREQUENCY

# Tone levels as open-circuit source amplitudes
# -30 dBm is the wake bench's level and -18 dBm lies near the input's 1 dB
# compression point at tt. The model's own S21 is taken far below both.
SMALL_V = 0.02
LARGE_V = 0.08
MODEL_V = 0.002
TONE_STOP = "30n"

# Wake timing of the transistor run
# en rises after six periods of power-down, and the run ends 20 settled periods
# after the slowest release seen, so the settled window is flat.
EN_AT_NS = 60.2
WAKE_STOP_NS = 400.0
SETTLED_PERIODS = 10

# Model wake run, in ns, with en after the sequencer's power-on charge
MODEL_EN_NS = 700.2
MODEL_STOP_NS = 1100.0

# Gain codes of the variant
CODES = (0, 1, 2, 3)
CODE_PARAMETERS = ("GAIN", "NATURAL_HZ", "Q", "INPUT_OHMS", "OUTPUT_OHMS")

# Running change of the variant, in ns from en
# The change is the gain-change bench's first. The pins change 0.2 ns after a clock edge,
# where the fixed IP's wake record ends, and the record then runs one segment of the
# gain-change bench, whose last 80 ns give the new settled gain.
CHANGE_FROM = 0
CHANGE_TO = 2
CHANGE_AFTER_NS = 340.0
CHANGE_SEGMENT_NS = 400.0

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
SPICE_FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b|fatal",
                           re.IGNORECASE | re.MULTILINE)
EDGE = re.compile(r"^edge (\w+) (rise|fall) (-?\d+\.\d+)$")

# Top cells, with the variant's gain pins tied to code 0
GAIN_PINS = {"tavbuf": "", "tavbuf_pga": "vss vss "}


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ngspice

def spice_environment(folder):
    """Start-up file for the kit, in a folder of the bench's own."""
    init = folder / "spice_init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(init)}


def write_deck(name, folder, fields, output=None, suffix=".sp"):
    """Fill a template of benches/model into folder, as output if given."""
    text = (DECKS / f"{name}{suffix}").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{name}{suffix} keeps unfilled fields {', '.join(sorted(set(left)))}")
    path = folder / (output or f"{name}{suffix}")
    path.write_text(text)
    return path


def run_spice(deck, folder, spice_env):
    log(f"running {deck.name}")
    with open(folder / f"{deck.stem}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=spice_env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / f"{deck.stem}.log").read_text(errors="replace")
    failure = SPICE_FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name} failed ({reason}); see {deck.stem}.log")


# Sequencer edges

def sequencer_edges(folder, change=False):
    """Output edges of the sequencer's RTL after en rises, in ns from en.

    With change, the pins go from code 0 to CHANGE_TO CHANGE_AFTER_NS after en, and the
    applied code's bits are among the edges.
    """
    image = folder / "seq_edges.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "tavbuf_seq.sv"),
                            str(DECKS / "seq_edges.sv")], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog failed on the edge bench:\n{build.stdout}{build.stderr}")
    arguments = []
    if change:
        arguments = [f"+change_ns={CHANGE_AFTER_NS:g}", f"+change_code={CHANGE_TO:d}",
                     f"+stop_ns={CHANGE_AFTER_NS + CHANGE_SEGMENT_NS:g}"]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the edge bench failed:\n{result.stdout}{result.stderr}")
    edges = {}
    for line in result.stdout.splitlines():
        match = EDGE.match(line.strip())
        if match:
            name, direction, time = match.groups()
            edges.setdefault(name, []).append((float(time), direction == "rise"))
        elif line.startswith("edge"):
            raise BenchError(f"unparsed edge line {line!r}")
    for name in ("bias_on", "amp_on", "charge", "mute", "ready"):
        if name not in edges:
            raise BenchError(f"the edge bench printed no edge of {name}")
    if change and "code0" not in edges and "code1" not in edges:
        raise BenchError("the edge bench printed no edge of the applied code")
    return edges


def sequencer_standin(edges, folder, with_code=False):
    """The sequencer as a digital source at the RTL's edges, through the wake bench's bridges.

    With with_code, the applied code's bits follow the RTL too, from code 0.
    """
    write_vectors(edges, folder, with_code)
    text = (DECKS / ("seq_vectors_code.spice" if with_code else "seq_vectors.spice")).read_text()
    path = folder / "seq_wake.spice"
    path.write_text(text)
    return path


def write_vectors(edges, folder, with_code=False):
    """seq_vectors.txt in folder, a row for the start and one for each edge time after en."""
    names = ("bias_on", "amp_on", "charge", "mute", "ready")
    levels = {"bias_on": False, "amp_on": False, "charge": False, "mute": True, "ready": False}
    if with_code:
        names += ("code0", "code1")
        levels.update(code0=False, code1=False)
        for name in ("code0", "code1"):
            edges.setdefault(name, [])
    changes = sorted({time for name in names for time, _ in edges[name]})

    # Write one row for the start and one for each edge time
    rows = [_vector_row(0.0, levels, names)]
    for time in changes:
        for name in names:
            for edge_time, rising in edges[name]:
                if edge_time == time:
                    if rising == levels[name]:
                        raise BenchError(f"{name} {'rises' if rising else 'falls'} twice")
                    levels[name] = rising
        rows.append(_vector_row(EN_AT_NS + time, levels, names))
    path = folder / "seq_vectors.txt"
    path.write_text("".join(rows))
    return path


def _vector_row(time_ns, levels, names):
    return f"{time_ns:.3f}n " + " ".join("1s" if levels[name] else "0s" for name in names) + "\n"


# Transistor runs

TONE_NAMES = ("v(source_open)", "v(load_side)")
WAKE_NAMES = ("v(en)", "v(source_open)", "v(load_side)", "i(vdd)",
              "v(xdut.amp_on)", "v(xdut.charge)", "v(xdut.mute)")


def complex_at(frequency, values, target):
    return complex(measure.value_at(frequency, values.real, target),
                   measure.value_at(frequency, values.imag, target))


def window_gain(time, source, load, periods):
    """Transducer gain over the last periods of a record, source open-circuit."""
    stop = float(time[-1])
    start = stop - periods * PERIOD
    return float(measure.db(model_fit.tone_amplitude(time, load, FREQUENCY, start, stop)
                            / (0.5 * model_fit.tone_amplitude(time, source, FREQUENCY, start, stop))))


def tone_gain(path):
    """Transducer gain over the last two periods of a tone run."""
    time, (source, load) = wrdata.read(path, names=TONE_NAMES, single_scale=True, scale="time")
    if time[-1] - time[0] < 2.99 * PERIOD:
        raise MeasureError(f"{path.name} holds under three periods")
    return window_gain(time, source, load, 2)


def wake_record(folder):
    """The wake run's time and vectors."""
    return wrdata.read(folder / "wake.txt", names=WAKE_NAMES, single_scale=True, scale="time")


def wake_periods(folder, vdd, until=None):
    """Period gains of the wake run and the figures of the wake measurement.

    until cuts the record before the variant's running change.
    """
    time, vectors = wake_record(folder)
    if until is not None:
        keep = time <= until
        time, vectors = time[keep], [vector[keep] for vector in vectors]
    enable, source, load, _, amp_on, charge, mute = vectors
    ends, source_amplitude, _ = measure.period_fit(time, source, FREQUENCY)
    _, load_amplitude, _ = measure.period_fit(time, load, FREQUENCY)
    gain = measure.db(load_amplitude / (0.5 * source_amplitude))
    # Take the settled gain over ten periods, flat or not
    # The record ends 340 ns after en, where the gain at ss_cold still creeps up about
    # 0.05 dB per 100 ns as the input level settles. The wake bench judges flatness over
    # its full window, and this bench prints the drift as a figure.
    figures = measure.wake(time, enable, source, load, vdd, amp_on, charge, mute,
                           settled_periods=SETTLED_PERIODS, flat_db=math.inf)
    settled_ends = ends[-SETTLED_PERIODS:]
    figures["drift_db"] = float(np.polyfit(settled_ends - settled_ends[0], gain[-SETTLED_PERIODS:], 1)[0]
                                * 100e-9)
    edge = measure.crossing(time, enable, 0.5 * vdd)
    amp_on_rise = measure.crossing(time, amp_on, 0.5 * vdd, rising=True)
    release = measure.crossing(time, charge, 0.5 * vdd, rising=False)
    return ends, gain, figures, edge, amp_on_rise, release


# Fit

def fit_ac(folder, suffix="", label=""):
    """Port resistances, poles and gain from one AC run, with its S21 and bandwidth."""
    frequency, (s11, s21, s12, s22) = read_sweeps(folder / f"ac_fwd{suffix}.txt", folder / f"ac_rev{suffix}.txt")
    s21_db = float(measure.value_at(frequency, measure.db(s21), FREQUENCY))
    input_ohms = model_fit.port_resistance(complex_at(frequency, s11, FREQUENCY))
    output_ohms = model_fit.port_resistance(complex_at(frequency, s22, FREQUENCY))
    natural_hz, q = model_fit.fit_two_pole(frequency, s21)
    factor = model_fit.transducer_factor(input_ohms, output_ohms)
    response = abs(complex(model_fit.two_pole(FREQUENCY, natural_hz, q)))
    gain = 10.0 ** (s21_db / 20.0) / (factor * response)
    log(f"{label}S21 {s21_db:.3f} dB, ports {input_ohms:.1f} and {output_ohms:.1f} ohm, "
        f"poles at {natural_hz / 1e9:.3f} GHz with Q {q:.3f}, gain {gain:.3f}")
    parameters = {"INPUT_OHMS": input_ohms, "OUTPUT_OHMS": output_ohms, "GAIN": gain,
                  "NATURAL_HZ": natural_hz, "Q": q}
    return parameters, s21_db, measure.bandwidth(frequency, s21)


def fit(folder, vdd, until=None):
    """Code 0's parameters from the AC, tone and wake runs, with the transistors' figures."""
    ac, s21_db, bandwidth = fit_ac(folder)
    input_ohms, output_ohms, gain = ac["INPUT_OHMS"], ac["OUTPUT_OHMS"], ac["GAIN"]
    natural_hz, q = ac["NATURAL_HZ"], ac["Q"]

    # Compression between the two tone levels
    small_db = tone_gain(folder / "tone_small.txt")
    large_db = tone_gain(folder / "tone_large.txt")
    divider = input_ohms / (model_fit.REFERENCE + input_ohms)
    saturation = model_fit.fit_saturation(SMALL_V * divider, LARGE_V * divider, small_db - large_db, gain)
    p1db = model_fit.input_p1db_dbm(saturation, gain, input_ohms)
    write_points(folder, ((SMALL_V, small_db), (LARGE_V, large_db)))
    log(f"tone gain {small_db:.3f} dB at -30 dBm and {large_db:.3f} dB at -18 dBm, "
        f"saturation {saturation:.4f} V, input P1dB {p1db:.2f} dBm")

    # Wake states
    ends, period_gain, wake, edge, amp_on_rise, release = wake_periods(folder, vdd, until)
    settled = wake["gain_db"]
    off = ends <= edge
    off_db = float(np.max(period_gain[off][-5:]) - settled)
    muted = (ends - PERIOD > amp_on_rise) & (ends < release)
    if not np.any(muted):
        raise MeasureError("no whole period between amp_on and the charge release")
    mute_db = float(np.max(period_gain[muted]) - settled)
    after = ends > release
    release_db, release_s = model_fit.fit_release(ends[after], period_gain[after], settled, release, PERIOD)
    log(f"wake from power-down settles in {wake['t_settle'] * 1e9:.2f} ns at {settled:.3f} dB, "
        f"off {off_db:.1f} dB, muted {mute_db:.1f} dB, release error {release_db:.2f} dB "
        f"over {release_s * 1e9:.2f} ns")

    parameters = {
        "INPUT_OHMS": input_ohms, "OUTPUT_OHMS": output_ohms, "GAIN": gain,
        "NATURAL_HZ": natural_hz, "Q": q, "SATURATION_V": saturation,
        "OFF_DB": off_db, "MUTE_DB": mute_db, "RELEASE_DB": release_db, "RELEASE_NS": release_s * 1e9,
    }
    transistors = {
        "s21_transistor_db": s21_db,
        "bw_transistor_mhz": bandwidth / 1e6,
        "compression_db": small_db - large_db,
        "wake_transistor_ns": wake["t_settle"] * 1e9,
        "drift_transistor_db": wake["drift_db"],
    }
    return parameters, transistors


def available_dbm(amplitude):
    """Available power of an open-circuit source amplitude behind 50 ohms."""
    return 10.0 * math.log10((0.5 * amplitude) ** 2 / (2.0 * model_fit.REFERENCE) / 1e-3)


def source_amplitude(dbm):
    """Open-circuit amplitude behind 50 ohms for an available power, the inverse of available_dbm."""
    return 2.0 * np.sqrt(2.0 * model_fit.REFERENCE * 1e-3 * 10.0 ** (np.asarray(dbm) / 10.0))


def write_points(folder, points):
    """The transistors' tone points, as input and output power, for the compression plot."""
    rows = ["pin_dbm,pout_dbm,source"]
    rows += [f"{available_dbm(amplitude):.4f},{available_dbm(amplitude) + gain_db:.4f},transistors"
             for amplitude, gain_db in points]
    (folder / "compression_points.csv").write_text("\n".join(rows) + "\n")


def write_parameters(parameters, folder, corner, title="Tavbuf"):
    body = ", \\\n    ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    text = (f"// {title} model parameters at {corner}\n"
            f"// Written by the model bench (python3 -m tavbuf.model_bench) from its transistor runs.\n"
            f"`define TAVBUF_MODEL_PARAMS \\\n    {body}\n")
    path = folder / model_run.PARAMETER_FILE
    path.write_text(text)
    return path


# Running change

def period_gains(time, source, load):
    """Period ends and transducer gains of a tone record, periods counted from its start."""
    ends, source_amplitude, _ = measure.period_fit(time, source, FREQUENCY, time[0])
    _, load_amplitude, _ = measure.period_fit(time, load, FREQUENCY, time[0])
    if np.any(source_amplitude <= 0):
        raise MeasureError("source tone is missing")
    return ends, measure.db(load_amplitude / (0.5 * source_amplitude))


def change_time(time, source, load, edge, stop):
    """Time of the running change as the gain-change bench reads it, with the gains on both sides.

    Returns (change time in s, period ends, period gains, old settled gain, new settled gain).
    """
    if time[-1] < stop - PERIOD:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    ends, gain = period_gains(time, source, load)
    flat = np.zeros_like(gain)
    before, _ = post_gain_change.settled(ends, gain, flat, edge)
    after, _ = post_gain_change.settled(ends, gain, flat, stop)
    duration = post_gain_change.change_duration(ends, gain, edge, stop, before, after, CHANGE_FROM, CHANGE_TO)
    return duration, ends, gain, before, after


def fit_change(folder, vdd, edge):
    """CHANGE_DB and the transistors' change time from the running change in the wake run.

    CHANGE_DB is the period gain of the change's charge window that lies furthest from the
    new code's settled gain, taken against that gain, as MUTE_DB is for the wake.
    """
    time, vectors = wake_record(folder)
    _, source, load, _, _, charge, _ = vectors
    stop = edge + CHANGE_SEGMENT_NS * 1e-9
    duration, ends, gain, before, after = change_time(time, source, load, edge, stop)

    # Find the change's charge window
    rises = measure.crossings(time, charge, 0.5 * vdd, rising=True)
    rises = rises[rises > edge]
    if rises.size == 0:
        raise MeasureError("charge never rises after the pins change")
    falls = measure.crossings(time, charge, 0.5 * vdd, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("the running change's charge never falls")
    window_start, release = float(rises[0]), float(falls[0])

    # Take the whole periods inside it, allowing for the gate drive's delay
    inside = (ends - PERIOD >= window_start - 0.5e-9) & (ends <= release + 0.5e-9)
    if not np.any(inside):
        raise MeasureError("no whole period inside the running change's charge window")
    departures = gain[inside] - after
    change_db = float(departures[np.argmax(np.abs(departures))])
    log(f"running change from code {CHANGE_FROM} to {CHANGE_TO}: {before:.3f} dB to {after:.3f} dB, "
        f"charge from {(window_start - edge) * 1e9:.1f} to {(release - edge) * 1e9:.1f} ns after the pins")
    log("  window periods against the new gain: "
        + ", ".join(f"{(end - edge) * 1e9:.1f} ns {value:+.2f} dB" for end, value in zip(ends[inside], departures)))
    log(f"  change {duration * 1e9:.2f} ns, CHANGE_DB {change_db:.2f} dB")
    return change_db, {"change_transistor_ns": duration * 1e9, "change_from_db": before, "change_to_db": after}


# Model runs

def model_figures(folder, simulator, variant=False):
    """S21 at 100 MHz of each code, the wake time and the change time of the model in one simulator.

    The wake run at code 0 serves S21 and the wake: en rises after the sequencer's power-on
    charge, and S21 is the mean of the last ten periods, far below compression. For the
    variant, each further code runs from reset, and one run changes the code as the
    transistors' run did.
    """
    work = folder / simulator
    command = model_run.build(simulator, folder, work)
    record = model_run.run(command, FREQUENCY, MODEL_V, MODEL_EN_NS, MODEL_STOP_NS, work / "wake.txt")
    time = record["time"]
    s21 = model_tone_gain(record)
    wake = measure.wake(time, record["en"], record["rf_in"], record["rf_out"], 1.0,
                        record["amp_on"], record["charge"], record["mute"], start=0.0, flat_db=math.inf)
    log(f"{simulator}: S21 {s21:.3f} dB, wake {wake['t_settle'] * 1e9:.2f} ns at {wake['gain_db']:.3f} dB")
    figures = {"s21": {0: s21}, "wake_ns": wake["t_settle"] * 1e9}
    if not variant:
        return figures

    # Each further code
    for code in CODES[1:]:
        record = model_run.run(command, FREQUENCY, MODEL_V, MODEL_EN_NS, MODEL_STOP_NS,
                               work / f"code{code}.txt", code)
        if not np.all(record["code"][-100:] == code):
            raise BenchError(f"{simulator}: the model does not hold code {code} at the end of its run")
        figures["s21"][code] = model_tone_gain(record)
        log(f"{simulator}: code {code} S21 {figures['s21'][code]:.3f} dB")

    # Running change
    edge_ns = MODEL_EN_NS + CHANGE_AFTER_NS
    stop_ns = edge_ns + CHANGE_SEGMENT_NS
    record = model_run.run(command, FREQUENCY, MODEL_V, MODEL_EN_NS, stop_ns, work / "change.txt",
                           CHANGE_FROM, (edge_ns, CHANGE_TO))
    duration, *_, before, after = change_time(record["time"], record["rf_in"], record["rf_out"],
                                              edge_ns * 1e-9, stop_ns * 1e-9)
    figures["change_ns"] = duration * 1e9
    log(f"{simulator}: change from code {CHANGE_FROM} to {CHANGE_TO}, {before:.3f} dB to {after:.3f} dB "
        f"in {duration * 1e9:.2f} ns")
    return figures


def model_tone_gain(record, periods=10):
    """Transducer gain of a model record over its last periods."""
    return window_gain(record["time"], record["rf_in"], record["rf_out"], periods)


# Report

def report_figures(parameters, transistors, results, variant):
    """Every printed figure, the agreement of code 0 first."""
    s21 = transistors["s21_transistor_db"]
    errors = {simulator: abs(result["s21"][0] - s21) for simulator, result in results.items()}
    figures = {
        "s21_error_db": max(errors.values()),
        "s21_model_db": min(result["s21"][0] for result in results.values()),
        **{name: value for name, value in transistors.items() if not name.startswith(("change", "s21_code"))},
        **{f"s21_{simulator}_db": result["s21"][0] for simulator, result in results.items()},
        "wake_model_ns": max(result["wake_ns"] for result in results.values()),
        "bw_model_mhz": model_fit.two_pole_bandwidth(parameters["NATURAL_HZ"], parameters["Q"]) / 1e6,
        "p1db_model_dbm": model_fit.input_p1db_dbm(parameters["SATURATION_V"], parameters["GAIN"],
                                                   parameters["INPUT_OHMS"]),
        "input_ohms": parameters["INPUT_OHMS"],
        "output_ohms": parameters["OUTPUT_OHMS"],
        "gain": parameters["GAIN"],
        "natural_mhz": parameters["NATURAL_HZ"] / 1e6,
        "q": parameters["Q"],
        "saturation_v": parameters["SATURATION_V"],
        "off_db": parameters["OFF_DB"],
        "mute_db": parameters["MUTE_DB"],
        "release_db": parameters["RELEASE_DB"],
        "release_ns": parameters["RELEASE_NS"],
    }
    if not variant:
        return figures

    # Each further code's agreement in each simulator, and the worst
    worst = 0.0
    for code in CODES[1:]:
        transistor = transistors[f"s21_code{code}_transistor_db"]
        figures[f"s21_code{code}_transistor_db"] = transistor
        for simulator, result in results.items():
            error = abs(result["s21"][code] - transistor)
            figures[f"s21_code{code}_{simulator}_db"] = result["s21"][code]
            figures[f"s21_error_code{code}_{simulator}_db"] = error
            worst = max(worst, error)
    figures["s21_error_code_db"] = worst

    # Each code's parameters
    for code in CODES[1:]:
        figures[f"gain_code{code}"] = parameters[f"GAIN_{code}"]
        figures[f"natural_code{code}_mhz"] = parameters[f"NATURAL_HZ_{code}"] / 1e6
        figures[f"q_code{code}"] = parameters[f"Q_{code}"]
        figures[f"input_ohms_code{code}"] = parameters[f"INPUT_OHMS_{code}"]
        figures[f"output_ohms_code{code}"] = parameters[f"OUTPUT_OHMS_{code}"]

    # Running change, transistors beside the model
    figures["change_transistor_ns"] = transistors["change_transistor_ns"]
    for simulator, result in results.items():
        figures[f"change_{simulator}_ns"] = result["change_ns"]
    figures["change_model_ns"] = max(result["change_ns"] for result in results.values())
    figures["change_db"] = parameters["CHANGE_DB"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=sorted(GAIN_PINS), default="tavbuf",
                        help="top cell whose transistors the model is fitted to")
    arguments = parser.parse_args()
    variant = arguments.top == "tavbuf_pga"
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        fields = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"),
                  "ROOT": ROOT, "TOP": arguments.top, "GAIN_PINS": GAIN_PINS[arguments.top]}
        spice_env = spice_environment(folder)
        codes = CODES if variant else CODES[:1]

        # Sequencer stand-ins
        # The running stand-in applies one code; the wake's plays the RTL's edges, with the
        # variant's running change after the wake.
        log(f"corner {corner}, running the transistors" + (f" at codes {codes[0]} to {codes[-1]}" if variant else ""))
        edges = sequencer_edges(folder, change=variant)
        running = {code: write_deck("seq_running", folder, {"CODE0": code & 1, "CODE1": code >> 1},
                                    f"seq_running{code_suffix(code)}.spice", suffix=".spice")
                   for code in codes}
        wake_standin = sequencer_standin(edges, folder, with_code=variant)
        wake_stop_ns = EN_AT_NS + CHANGE_AFTER_NS + CHANGE_SEGMENT_NS if variant else WAKE_STOP_NS

        # Transistor runs
        for code in codes:
            suffix = code_suffix(code)
            run_spice(write_deck("ac", folder, {**fields, "SEQUENCER": running[code], "SUFFIX": suffix},
                                 f"ac{suffix}.sp"), folder, spice_env)
        run_spice(write_deck("tone", folder, {**fields, "SEQUENCER": running[0], "SMALL": SMALL_V,
                                              "LARGE": LARGE_V, "STOP": TONE_STOP}), folder, spice_env)
        run_spice(write_deck("wake", folder, {**fields, "SEQUENCER": wake_standin,
                                              "EN_START": f"{EN_AT_NS - 0.05:.2f}n",
                                              "EN_END": f"{EN_AT_NS + 0.05:.2f}n",
                                              "STOP": f"{wake_stop_ns:g}n"}), folder, spice_env)

        # Fit code 0, then each further code and the running change
        change_edge = (EN_AT_NS + CHANGE_AFTER_NS) * 1e-9
        parameters, transistors = fit(folder, vdd, until=change_edge if variant else None)
        if variant:
            for code in CODES[1:]:
                own, s21_db, _ = fit_ac(folder, code_suffix(code), f"code {code}: ")
                parameters.update({f"{name}_{code}": own[name] for name in CODE_PARAMETERS})
                transistors[f"s21_code{code}_transistor_db"] = s21_db
            parameters["CHANGE_DB"], change = fit_change(folder, vdd, change_edge)
            transistors.update(change)
        path = write_parameters(parameters, folder, corner, "Tavbuf-PGA" if variant else "Tavbuf")
        log(f"wrote {path.name}")

        # Model runs
        results = {simulator: model_figures(folder, simulator, variant) for simulator in model_run.SIMULATORS}
        figures = report_figures(parameters, transistors, results, variant)
    except (BenchError, MeasureError, WrdataError, ModelRunError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # Report
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def code_suffix(code):
    """File suffix of a code's runs, none for code 0 as in the fixed IP's bench."""
    return f"_code{code}" if code else ""


if __name__ == "__main__":
    main()
