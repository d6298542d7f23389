"""Datasheet plots"""

# Writes the datasheet's curves as PNG files of 800 by 500 pixels:
#   s21.png, s11.png, s22.png   S-parameters at the five corners, sp bench
#   mu.png                      Edwards-Sinsky mu at the five corners, sp bench
#   noise_figure.png            noise figure against frequency at tt, make noise-sweep
#   wake.png                    period gain, load voltage and controls at tt, wake bench
#   compression.png             output power against input power, model and transistors

import argparse
import csv
import io
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import measure, post_noise_sweep, post_wake, wrdata  # noqa: E402
from .touchstone import (CORNERS, TouchstoneError, conditions, netlist_note, run_folder,  # noqa: E402
                         s_parameters)

PLOTS = ("s_parameters", "mu", "noise", "wake", "compression")
SIZE = (8.0, 5.0)
DPI = 100
LIMIT_STYLE = {"color": "black", "linestyle": "--", "linewidth": 1.2}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange"}


class PlotError(RuntimeError):
    pass


# Inputs

def values(runs):
    """Figures of a signoff output folder's spec/values.csv as {(row, where): value}."""
    path = Path(runs) / "spec" / "values.csv"
    try:
        with open(path, newline="", encoding="ascii") as handle:
            table = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from error
    result = {}
    for number, row in enumerate(table, start=2):
        try:
            result[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{path}:{number}: unparsed row {row}") from error
    return result


def figure_of(table, runs, row, corner):
    if (row, corner) not in table:
        raise PlotError(f"{runs}/spec/values.csv has no row {row} at {corner}")
    return table[(row, corner)]


def agree(name, corner, curve, printed, tolerance):
    """Require a figure read from the curve to match the one signoff printed for the same run."""
    if not abs(curve - printed) <= tolerance:
        raise PlotError(f"{name} at {corner} is {curve:.4g} from the run's curve but {printed:.4g} in "
                        f"values.csv, so the folder mixes runs")


def caption(figure, text):
    figure.text(0.01, 0.005, "\n".join(textwrap.wrap(text, 150)), fontsize=7, color="dimgray",
                ha="left", va="bottom")


def run_caption(folder, runs, bench):
    note = netlist_note(folder)
    deck = Path(folder) / "run.sp"
    if "d_cosim" in deck.read_text(encoding="ascii", errors="replace"):
        note += ", sequencer RTL in Icarus through d_cosim"
    return f"Transistors: {note}. {bench} bench, run folder {runs}."


def save(figure, out, name):
    path = Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)

    # Store the plot with a palette of 64 colours, which keeps it under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    print(f"datasheet: wrote {path} ({size / 1000:.0f} kB)")
    if size > 80_000:
        raise PlotError(f"{path} is {size / 1000:.0f} kB, over 80 kB")
    return path


# S-parameters and mu

def sp_curves(runs):
    """S matrices of the five corners, checked against values.csv."""
    table = values(runs)
    curves = {}
    for corner in CORNERS:
        folder = run_folder(runs, "sp", corner)
        frequency, s = s_parameters(folder)
        s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]

        # Check the curve against the printed figures
        gain = float(measure.value_at(frequency, measure.db(s21), 100e6))
        agree("S21 at 100 MHz", corner, gain, figure_of(table, runs, "s21_100m", corner), 0.01)
        agree("match", corner, measure.match(frequency, s11, s22), figure_of(table, runs, "match", corner),
              0.01)
        agree("mu", corner, measure.mu_min(frequency, s11, s21, s12, s22),
              figure_of(table, runs, "stability", corner), 0.001)
        bandwidth = measure.bandwidth(frequency, s21) / 1e6
        agree("bandwidth", corner, bandwidth, figure_of(table, runs, "bandwidth", corner), 0.5)
        curves[corner] = {"folder": folder, "frequency": frequency, "s11": s11, "s21": s21, "s12": s12,
                          "s22": s22, "gain": gain, "bandwidth": bandwidth}
    return curves


def corner_label(corner, folder):
    settings = conditions(folder)
    return f"{corner} ({settings['vdd']:g} V, {settings['temperature']:g} C)"


def plot_s21(curves, runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, curve in curves.items():
        axes.semilogx(curve["frequency"], measure.db(curve["s21"]), color=COLOURS[corner],
                      label=f"{corner_label(corner, curve['folder'])}, {curve['gain']:.2f} dB at 100 MHz, "
                            f"-3 dB at {curve['bandwidth']:.0f} MHz")
    axes.plot([50e6, 800e6], [12, 12], **LIMIT_STYLE, label="specification: 12 dB from 50 to 800 MHz")
    axes.set_ylim(0, 20)
    finish(axes, "S21 (dB)", "Tavbuf S21 at the five corners",
           run_caption(curves["tt"]["folder"], runs, "sp"))
    return save(figure, out, "s21.png")


def plot_match(curves, runs, out, key, title, name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, curve in curves.items():
        db = measure.db(curve[key])
        band = (curve["frequency"] >= 50e6) & (curve["frequency"] <= 500e6)
        axes.semilogx(curve["frequency"], db, color=COLOURS[corner],
                      label=f"{corner_label(corner, curve['folder'])}, worst {np.max(db[band]):.1f} dB "
                            f"from 50 to 500 MHz")
    axes.plot([50e6, 500e6], [-10, -10], **LIMIT_STYLE, label="specification: -10 dB from 50 to 500 MHz")
    axes.set_ylim(-35, 0)
    finish(axes, f"{title} (dB)", f"Tavbuf {title} at the five corners",
           run_caption(curves["tt"]["folder"], runs, "sp"))
    return save(figure, out, name)


def plot_mu(curves, runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, curve in curves.items():
        mu = measure.edwards_sinsky(curve["s11"], curve["s21"], curve["s12"], curve["s22"])
        least = measure.mu_min(curve["frequency"], curve["s11"], curve["s21"], curve["s12"], curve["s22"])
        axes.semilogx(curve["frequency"], mu, color=COLOURS[corner],
                      label=f"{corner_label(corner, curve['folder'])}, least {least:.3f} "
                            f"from 10 MHz to 5 GHz")
    axes.plot([10e6, 5e9], [1, 1], **LIMIT_STYLE, label="specification: above 1 from 10 MHz to 5 GHz")
    axes.set_ylim(0, 3)
    finish(axes, "mu", "Tavbuf stability factor mu at the five corners",
           run_caption(curves["tt"]["folder"], runs, "sp"))
    return save(figure, out, "mu.png")


def finish(axes, ylabel, title, text):
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    figure = axes.figure
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, text)


# Noise figure

def plot_noise(noise_runs, runs, out):
    folder = run_folder(noise_runs, "noise_sweep", "tt")
    frequency, figure_db = post_noise_sweep.curve(folder)

    # Compare 300 MHz with the noise bench's row
    at_300m = float(measure.value_at(frequency, figure_db, 300e6))
    table = values(runs)
    agree("noise figure at 300 MHz", "tt", at_300m, figure_of(table, runs, "noise_stretch", "tt"), 0.05)
    temperature = f"{conditions(folder)['temperature']:g} C"
    print(f"datasheet: noise figure at 300 MHz {at_300m:.3f} dB from the sweep, "
          f"{figure_of(table, runs, 'noise_stretch', 'tt'):.3f} dB in {runs}/spec/values.csv")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, figure_db, color=COLOURS["tt"], marker=".",
                  label=f"tt, {at_300m:.2f} dB at 300 MHz")
    axes.plot([300e6], [5], marker="v", color="black", linestyle="none",
              label="specification stretch goal: at most 5 dB at 300 MHz")
    axes.set_ylim(0, max(8.0, math.ceil(float(np.max(figure_db)))))
    finish(axes, "noise figure (dB)",
           f"Tavbuf noise figure at tt, taken at the simulation temperature ({temperature}), not 290 K",
           run_caption(folder, noise_runs, "noise_sweep (the noise bench swept by make noise-sweep)"))
    return save(figure, out, "noise_figure.png")


# Wake

def plot_wake(wake_runs, out):
    folder = run_folder(wake_runs, "wake", "tt")
    names, time, vectors = post_wake.read(folder / "wake.txt")
    if post_wake.READY not in names:
        raise PlotError(f"{folder}/wake.txt holds no {post_wake.READY}; rerun the wake bench")
    enable, source, load, _, amp_on, charge, mute, ready = vectors
    vdd = conditions(folder)["vdd"]

    # Measure as the post step does
    result = measure.wake(time, enable, source, load, vdd, amp_on, charge, mute, start=0.0)
    table = values(wake_runs)
    agree("wake time", "tt", result["t_settle"] * 1e9, figure_of(table, wake_runs, "wake", "tt"), 0.01)
    agree("wake gain", "tt", result["gain_db"], figure_of(table, wake_runs, "function", "tt"), 0.001)
    ends, source_amplitude, _ = measure.period_fit(time, source, 100e6, 0.0)
    _, load_amplitude, _ = measure.period_fit(time, load, 100e6, 0.0)
    gain = measure.db(load_amplitude / (0.5 * source_amplitude))
    edge = measure.crossing(time, enable, 0.5 * vdd)

    # Find the periods that hold a control edge
    # A DC step inside such a period reads as tone in the fit, so it is shaded.
    level = 0.5 * vdd
    edges = np.concatenate([measure.crossings(time, trace, level) for trace in (amp_on, charge, mute)])
    holding = [end for end in ends if np.any((edges > end - 10e-9) & (edges <= end))]
    available_dbm = 10 * math.log10(float(np.median(0.5 * source_amplitude)) ** 2 / (2 * 50.0) / 1e-3)

    # Plot from 50 ns before en
    start = edge - 50e-9
    shown = time >= start
    after = (time[shown] - edge) * 1e9
    figure, (gain_axes, load_axes, control_axes) = plt.subplots(
        3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2.4, 1.5, 1.9]})
    periods = ends - 10e-9 >= start
    gain_axes.step((ends[periods] - edge) * 1e9, gain[periods], where="pre", color="black",
                   label="gain in each 10 ns period")
    for index, end in enumerate(holding):
        gain_axes.axvspan((end - edge) * 1e9 - 10, (end - edge) * 1e9, color="gray", alpha=0.25,
                          label="period with a control edge" if index == 0 else None)
    gain_axes.axhspan(result["gain_db"] - 1, result["gain_db"] + 1, color="tab:green", alpha=0.2,
                      label=f"within 1 dB of the settled {result['gain_db']:.2f} dB")
    gain_axes.axvline(150, **LIMIT_STYLE, label="specification: 150 ns")
    gain_axes.axvline(result["t_settle"] * 1e9, color="tab:green", linewidth=1.2,
                      label=f"settled at {result['t_settle'] * 1e9:.1f} ns")
    gain_axes.set_ylim(result["gain_db"] - 55, result["gain_db"] + 8)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.legend(fontsize=7, loc="lower right", ncol=2)

    load_axes.plot(after, load[shown] * 1e3, color="tab:blue", linewidth=0.5)
    load_axes.set_ylabel("load (mV)")

    # Stack the controls as logic traces
    controls = [("en", enable), ("amp_on", amp_on), ("charge", charge), ("mute", mute), ("ready", ready)]
    for index, (name, trace) in enumerate(controls):
        control_axes.plot(after, (len(controls) - 1 - index) * 1.5 + trace[shown] / vdd, linewidth=1.0)
    control_axes.set_yticks([(len(controls) - 1 - index) * 1.5 + 0.5 for index in range(len(controls))])
    control_axes.set_yticklabels([name for name, _ in controls], fontsize=7)
    control_axes.set_xlabel("time after en rises (ns)")
    control_axes.set_xlim(-50, after[-1])
    for axes in (gain_axes, load_axes, control_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.set_title(f"Tavbuf wake at tt, {available_dbm:.0f} dBm available at 100 MHz", fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run_caption(folder, wake_runs, "wake"))
    return save(figure, out, "wake.png")


# Compression

def compression(path):
    """Model and transistor points (input dBm, output dBm) from the compression table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing, so there is no compression sweep to plot "
                        "(it is written by the model's compression sweep)")
    points = {"model": [], "transistors": []}
    with open(path, newline="", encoding="ascii") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"pin_dbm", "pout_dbm", "source"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: header {reader.fieldnames} lacks pin_dbm, pout_dbm and source")
        for number, row in enumerate(reader, start=2):
            try:
                pin, pout = float(row["pin_dbm"]), float(row["pout_dbm"])
            except (TypeError, ValueError) as error:
                raise PlotError(f"{path}:{number}: unparsed row {row}") from error
            if row["source"] not in points or not (math.isfinite(pin) and math.isfinite(pout)):
                raise PlotError(f"{path}:{number}: unparsed row {row}")
            points[row["source"]].append((pin, pout))
    if len(points["model"]) < 2 or not points["transistors"]:
        raise PlotError(f"{path}: needs a model sweep and transistor points, has "
                        f"{len(points['model'])} and {len(points['transistors'])}")
    model = np.array(sorted(points["model"]))
    if np.any(np.diff(model[:, 0]) <= 0):
        raise PlotError(f"{path}: model input powers repeat")
    return model, np.array(sorted(points["transistors"]))


def compression_point(model):
    """Input and output power where the model falls 1 dB below its small-signal line, or None."""
    gain = model[0, 1] - model[0, 0]
    shortfall = model[:, 0] + gain - model[:, 1]
    beyond = np.nonzero(shortfall >= 1.0)[0]
    if beyond.size == 0:
        return None
    i = beyond[0]
    if i == 0:
        raise PlotError("the model is already compressed 1 dB at its lowest input power")
    pin = float(np.interp(1.0, shortfall[i - 1:i + 1], model[i - 1:i + 1, 0]))
    return pin, pin + gain - 1.0


def plot_compression(path, out):
    model, transistors = compression(path)
    figure, axes = plt.subplots(figsize=SIZE)
    gain = model[0, 1] - model[0, 0]
    axes.plot(model[:, 0], model[:, 1], color="tab:blue", label="real-number model, swept")
    axes.plot(model[:, 0], model[:, 0] + gain, color="gray", linestyle=":",
              label=f"small-signal gain of the model, {gain:.2f} dB")
    axes.plot(transistors[:, 0], transistors[:, 1], marker="o", color="tab:red", linestyle="none",
              label=f"transistors, {len(transistors)} points")
    point = compression_point(model)
    if point:
        axes.plot([point[0]], [point[1]], marker="x", color="black", linestyle="none",
                  label=f"model 1 dB compression: {point[0]:.1f} dBm in, {point[1]:.1f} dBm out")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.set_title("Tavbuf output compression, model against transistors", fontsize=11)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"Model sweep and transistor points from {path}.")
    return save(figure, out, "compression.png")


# Driver

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/tavbuf",
                        help="signoff output folder with spec/values.csv, spec/sp and spec/noise")
    parser.add_argument("--wake-runs", help="signoff output folder with spec/wake/tt, default --runs")
    parser.add_argument("--noise-runs", default="build/datasheet/noise",
                        help="output folder of make noise-sweep")
    parser.add_argument("--compression", default="build/model/compression.csv")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"plots, from {', '.join(PLOTS)}")
    arguments = parser.parse_args()
    wake_runs = arguments.wake_runs or arguments.runs
    chosen = [name for name in arguments.only.split(",") if name]
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown or not chosen:
        print(f"error: unknown plots {unknown}, choose from {', '.join(PLOTS)}", file=sys.stderr)
        sys.exit(1)

    # Draw each plot, and go on past a failure so that every one is reported
    failures = []
    curves = None
    for name in chosen:
        print(f"datasheet: plotting {name}")
        try:
            if name == "s_parameters":
                curves = curves or sp_curves(arguments.runs)
                plot_s21(curves, arguments.runs, arguments.out)
                plot_match(curves, arguments.runs, arguments.out, "s11", "S11", "s11.png")
                plot_match(curves, arguments.runs, arguments.out, "s22", "S22", "s22.png")
            elif name == "mu":
                curves = curves or sp_curves(arguments.runs)
                plot_mu(curves, arguments.runs, arguments.out)
            elif name == "noise":
                plot_noise(arguments.noise_runs, arguments.runs, arguments.out)
            elif name == "wake":
                plot_wake(wake_runs, arguments.out)
            elif name == "compression":
                plot_compression(arguments.compression, arguments.out)
        except (PlotError, TouchstoneError, wrdata.WrdataError, measure.MeasureError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failures.append(name)
    if failures:
        print(f"datasheet: failed {', '.join(failures)}", file=sys.stderr)
        sys.exit(1)
    print(f"datasheet: wrote every plot into {arguments.out}")


if __name__ == "__main__":
    main()
