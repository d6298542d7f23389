"""Tavbuf-PGA datasheet table and curves"""

# Writes, from a signoff output folder of signoff/tavbuf_pga.toml:
#   a reStructuredText table of each code's figures at the five corners
#   pga_s21.png, pga_s11.png, pga_s22.png   S-parameters of each code at tt, sp bench
#   pga_gain_change.png                      tone gain, load, code, charge and ready at tt
# Each figure is measured again from the run's curves and compared with the value that
# signoff printed for the same run, so that a folder of mixed runs fails.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, post_gain_change, post_noise, post_sp, wrdata  # noqa: E402
from .datasheet_plots import (LIMIT_STYLE, SIZE, PlotError, agree, caption, finish, save,  # noqa: E402
                              values)
from .touchstone import (CODES, CORNERS, TouchstoneError, checked_code_folder, code_folder,  # noqa: E402
                         conditions, netlist_note, run_folder)

CODE_COLOURS = {0: "black", 1: "tab:blue", 2: "tab:green", 3: "tab:red"}
STEP_DB = post_sp.STEP_DB

# Rows of signoff/tavbuf_pga.toml that judge each figure, at code 0 and at codes 1 to 3
# Code 0's step is zero by its definition, and no row judges it.
ROWS = {
    "step": (None, "step"),
    "match": ("match", "match_code"),
    "bandwidth": ("bandwidth", "bandwidth_code"),
    "peaking": ("peaking", "peaking_code"),
    "mu": ("stability", "stability_code"),
    "noise": ("noise_stretch", "noise_code"),
}

# Tables in order, with their heading, unit, digits and what signoff's value may differ by
TABLES = (
    ("s21", "S21 at 100 MHz", "dB", 2, None),
    ("step", "Step below code 0 at 100 MHz", "dB", 2, 0.01),
    ("match", "Worse of S11 and S22 from 50 to 500 MHz", "dB", 2, 0.01),
    ("bandwidth", "Upper -3 dB frequency from the code's 100 MHz gain", "MHz", 0, 0.5),
    ("peaking", "Peaking from 10 MHz to 5 GHz above the 100 MHz gain", "dB", 3, 0.001),
    ("mu", "Least Edwards-Sinsky mu from 10 MHz to 5 GHz", "", 3, 0.001),
    ("noise", "Noise figure at 300 MHz", "dB", 2, 0.01),
)


# Signoff's values

def where(corner, code):
    """The column of values.csv that holds a row at a corner, with its code where the row has one."""
    return corner if code == 0 else f"{corner} code={code}"


# Figures of each code

def sp_figures(folder, code):
    """S21 at 100 MHz, the step below code 0 and the sp rows' figures of one run."""
    found = post_sp.figures(folder)
    applied, error = post_sp.step_error(folder, found["s21_100m_db"], code)
    if applied != code:
        raise PlotError(f"{folder}: the sequencer applied code {applied}, not {code}")
    return {"s21": found["s21_100m_db"], "step": error + STEP_DB * code, "step_error": error,
            "match": found["match_db"], "bandwidth": found["bw_mhz"], "peaking": found["peaking_db"],
            "mu": found["mu_min"]}


def noise_figure(folder):
    frequency, (total, source) = wrdata.read(folder / "noise.txt", names=post_noise.NAMES, scale="frequency")
    if len(frequency) != 1 or abs(frequency[0] - 300e6) > 1.0:
        raise PlotError(f"{folder}/noise.txt must hold one point at 300 MHz")
    return measure.noise_figure(total[0], source[0])


def last_error(folder):
    """The last line of a run's post.log, which says why its post step gave no figure."""
    try:
        lines = (Path(folder) / "post.log").read_text(encoding="ascii", errors="replace").splitlines()
    except OSError:
        return "no post.log"
    return lines[-1].strip() if lines else "empty post.log"


def collect_sp(runs):
    """Every code's sp figures at the five corners, checked against values.csv.

    Returns ({(corner, code): figures}, {(corner, code): run folder}).
    """
    table = values(runs)
    figures = {}
    folders = {}
    for corner in CORNERS:
        for code in CODES:
            folder = checked_code_folder(runs, corner, code)
            found = sp_figures(folder, code)

            # Compare with signoff's values of the same run
            for name, _, _, _, tolerance in TABLES:
                if tolerance is None or name == "noise" or (name == "step" and code == 0):
                    continue
                key = (ROWS[name][0 if code == 0 else 1], where(corner, code))
                if key not in table:
                    raise PlotError(f"{runs}/spec/values.csv has no row {key[0]} at {key[1]}")
                value = found["step_error"] if name == "step" else found[name]
                agree(f"{name} of code {code}", corner, value, table[key], tolerance)
            figures[(corner, code)] = found
            folders[(corner, code)] = folder
    return figures, folders


def collect_noise(runs, figures):
    """Add each code's noise figure where a noise run gave one, and say why the others have none.

    The noise rows are judged at tt, so a run at tt must give a figure for every code. At the
    other corners a missing run reads "not run", and a run whose post step failed "no value".
    Returns the reasons, as {(corner, code): text}.
    """
    table = values(runs)
    missing = {}
    for corner in CORNERS:
        for code in CODES:
            key = (ROWS["noise"][0 if code == 0 else 1], where(corner, code))
            try:
                folder = code_folder(runs, "noise", corner, code)
            except TouchstoneError:
                if corner == "tt":
                    raise
                missing[(corner, code)] = "not run"
                continue
            if key not in table:
                if corner == "tt":
                    raise PlotError(f"{runs}/spec/values.csv has no row {key[0]} at {key[1]} "
                                    f"({folder}: {last_error(folder)})")
                missing[(corner, code)] = f"no value ({folder}: {last_error(folder)})"
                continue
            value = noise_figure(folder)
            agree(f"noise figure of code {code}", corner, value, table[key], 0.01)
            figures[(corner, code)]["noise"] = value
    return missing


# Table

def kind_of(runs, rows):
    """The one netlist label that values.csv gives the rows, schematic or extracted."""
    path = Path(runs) / "spec" / "values.csv"
    try:
        with open(path, newline="", encoding="ascii") as handle:
            labels = {record["netlist"] for record in csv.DictReader(handle) if record["row"] in rows}
    except (OSError, KeyError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read the netlist labels ({error})") from error
    if len(labels) != 1:
        raise PlotError(f"{path} labels the rows {sorted(labels)}, not one netlist")
    return labels.pop()


def rst_table(figures, missing, runs, noise_runs, kinds, note):
    sources = {"sp": f"sp runs in {runs}", "noise": f"noise runs in {noise_runs}"}
    labels = kinds["sp"] if kinds["sp"] == kinds["noise"] else f"{kinds['sp']} and {kinds['noise']}"
    lines = [f".. Generated by tavbuf/pga_results.py (make pga-results) from {runs} and {noise_runs}. "
             "Do not edit.", "",
             f"Each figure comes from signoff's {sources['sp']} and {sources['noise']}, which it labels "
             f"{labels}. The runs simulate {note}. A step is S21 at 100 MHz of code 0 less that of the code, "
             "in the same run.", ""]
    for name, heading, unit, digits, _ in TABLES:
        bench = "noise" if name == "noise" else "sp"
        title = heading + (f" ({unit})" if unit else "")
        lines += [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Code"]
        lines += [f"     - {corner}" for corner in CORNERS]
        lines.append("     - From")
        for code in CODES:
            lines.append(f"   * - {code}")
            for corner in CORNERS:
                if name in figures[(corner, code)]:
                    lines.append(f"     - {figures[(corner, code)][name]:.{digits}f}")
                else:
                    lines.append(f"     - {missing[(corner, code)].split(' (')[0]}")
            lines.append(f"     - {kinds[bench]}, {sources[bench]}")
        lines.append("")

    # Say why a noise figure is missing
    failed = sorted({reason for reason in missing.values() if reason.startswith("no value")})
    if failed:
        lines += ["A noise run with no value failed in its post step:", ""]
        lines += [f"- {reason[len('no value ('):-1]}" for reason in failed]
        lines.append("")
    return "\n".join(lines)


# Curves at tt

def plot_codes(figures, folders, runs, out, key, title, name):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        folder = folders[("tt", code)]
        frequency, (s11, s21, s12, s22) = post_sp.read_sweeps(folder / "sp_fwd.txt", folder / "sp_rev.txt")
        found = figures[("tt", code)]
        curve = {"s11": s11, "s21": s21, "s22": s22}[key]
        if key == "s21":
            label = (f"code {code}, {found['s21']:.2f} dB at 100 MHz, step {found['step']:.2f} dB, "
                     f"-3 dB at {found['bandwidth']:.0f} MHz")
        else:
            band = (frequency >= 50e6) & (frequency <= 500e6)
            label = f"code {code}, worst {np.max(measure.db(curve)[band]):.1f} dB from 50 to 500 MHz"
        axes.semilogx(frequency, measure.db(curve), color=CODE_COLOURS[code], label=label)
    if key == "s21":
        axes.plot([50e6, 800e6], [12, 12], **LIMIT_STYLE, label="specification at code 0: 12 dB from 50 to 800 MHz")
        axes.set_ylim(-5, 20)
    else:
        axes.plot([50e6, 500e6], [-10, -10], **LIMIT_STYLE, label="at every code: -10 dB from 50 to 500 MHz")
        axes.set_ylim(-45, 0)
    settings = conditions(folders[("tt", 0)])
    finish(axes, f"{title} (dB)",
           f"Tavbuf-PGA {title} of each gain code at tt ({settings['vdd']:g} V, {settings['temperature']:g} C)",
           f"Transistors: {netlist_note(folders[('tt', 0)])}. sp bench, run folder {runs}.")
    return save(figure, out, name)


def plot_gain_change(runs, out):
    folder = run_folder(runs, "gain_change", "tt")
    vdd = conditions(folder)["vdd"]
    time, vectors = post_gain_change.read(folder / "gain_change.txt")

    # Measure as the post step does, and compare with signoff's value
    found = post_gain_change.figures(folder, vdd)
    table = values(runs)
    for row, figure_name, tolerance in (("gain_change", "t_change_ns", 0.01),
                                        ("gain_change_load", "load_step_mv", 0.01),
                                        ("gain_change_glitch", "glitch_mv", 0.01)):
        if (row, "tt") not in table:
            raise PlotError(f"{runs}/spec/values.csv has no row {row} at tt")
        agree(row, "tt", found[figure_name], table[(row, "tt")], tolerance)

    # Take the tone gain in each period
    ends, source_amplitude, _ = measure.period_fit(time, vectors["source"], 1.0 / post_gain_change.PERIOD, time[0])
    _, load_amplitude, _ = measure.period_fit(time, vectors["load"], 1.0 / post_gain_change.PERIOD, time[0])
    gain = measure.db(load_amplitude / (0.5 * source_amplitude))
    edge = measure.crossing(time, vectors["enable"], 0.5 * vdd, rising=True)
    changes = post_gain_change.pin_changes(time, vectors["gain0"], vectors["gain1"], vdd, edge)

    # Show from 100 ns before the first change
    start = changes[0][0] - 100e-9
    shown = time >= start
    nanoseconds = time[shown] * 1e9
    figure, (gain_axes, load_axes, control_axes) = plt.subplots(
        3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2.4, 1.3, 2.0]})
    periods = ends - post_gain_change.PERIOD >= start
    gain_axes.step(ends[periods] * 1e9, gain[periods], where="pre", color="black",
                   label="tone gain in each 10 ns period")
    for index, (moment, old, new) in enumerate(changes):
        settled = found[f"gain_code{new}_db"]
        stop = changes[index + 1][0] if index + 1 < len(changes) else time[-1]
        gain_axes.fill_between([moment * 1e9, stop * 1e9], settled - 1, settled + 1, color=CODE_COLOURS[new],
                               alpha=0.15, linewidth=0)
        change_time = found[f"t_change_{old}_to_{new}_ns"]
        gain_axes.text(moment * 1e9 + 8, 0.97, f"{old} to {new}, {change_time:.0f} ns", fontsize=7,
                       va="top", transform=gain_axes.get_xaxis_transform())
    settled = [found[f"gain_code{code}_db"] for code in found_codes(found)]
    gain_axes.set_ylim(min(settled) - 5, max(settled) + 7)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.legend(fontsize=7, loc="lower right")

    load_axes.plot(nanoseconds, vectors["load"][shown] * 1e3, color="tab:blue", linewidth=0.5)
    load_axes.set_ylabel("load (mV)")

    # Stack the code at the pins and the controls as logic traces
    code = (vectors["gain0"] > 0.5 * vdd).astype(int) + 2 * (vectors["gain1"] > 0.5 * vdd).astype(int)
    control_axes.step(nanoseconds, 3.0 + code[shown] / 3.0, where="post", color="tab:purple", linewidth=1.0)
    control_axes.text(start * 1e9 + 8, 3.1, str(changes[0][1]), fontsize=7, color="tab:purple")
    for moment, _, new in changes:
        control_axes.text(moment * 1e9 + 8, 3.1 + new / 3.0, str(new), fontsize=7, color="tab:purple")
    control_axes.plot(nanoseconds, 1.5 + vectors["charge"][shown] / vdd, color="tab:blue", linewidth=1.0)
    control_axes.plot(nanoseconds, vectors["ready"][shown] / vdd, color="tab:orange", linewidth=1.0)
    control_axes.set_yticks([3.5, 2.0, 0.5])
    control_axes.set_yticklabels(["code at the pins", "charge", "ready"], fontsize=7)
    control_axes.set_ylim(-0.3, 4.6)
    control_axes.set_xlabel("time (ns)")
    control_axes.set_xlim(start * 1e9, time[-1] * 1e9)
    for axes in (gain_axes, load_axes, control_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.set_title(f"Tavbuf-PGA running gain changes at tt ({vdd:g} V), worst {found['t_change_ns']:.0f} ns "
                        f"from the pins to within 1 dB", fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"Transistors: {netlist_note(folder)}, sequencer RTL in Icarus through d_cosim. "
                    f"gain_change bench, run folder {runs}.")
    return save(figure, out, "pga_gain_change.png")


def found_codes(found):
    return sorted(int(name[len("gain_code"):-len("_db")]) for name in found if name.startswith("gain_code"))


# Driver

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/tavbuf_pga",
                        help="signoff output folder with spec/values.csv, spec/sp and spec/noise")
    parser.add_argument("--noise-runs", help="signoff output folder with spec/noise, default --runs")
    parser.add_argument("--gain-change-runs", help="signoff output folder with spec/gain_change/tt, default --runs")
    parser.add_argument("--table", default="doc/pga_results.rst")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args()
    gain_change_runs = arguments.gain_change_runs or arguments.runs
    noise_runs = arguments.noise_runs or arguments.runs
    try:
        # Measure every code before writing anything
        print(f"pga_results: measuring every code at {', '.join(CORNERS)} in {arguments.runs}")
        figures, folders = collect_sp(arguments.runs)
        print(f"pga_results: reading the noise runs in {noise_runs}")
        missing = collect_noise(noise_runs, figures)
        for (corner, code), reason in sorted(missing.items()):
            print(f"pga_results: no noise figure of code {code} at {corner}, {reason}")
        kinds = {"sp": kind_of(arguments.runs, {"s21_100m", "match", "step", "match_code"}),
                 "noise": kind_of(noise_runs, {"noise_stretch", "noise_code"})}
        for code in CODES:
            found = figures[("tt", code)]
            print(f"pga_results: code {code} at tt, S21 {found['s21']:.2f} dB, step {found['step']:.2f} dB, "
                  f"noise figure {found['noise']:.2f} dB")
        text = rst_table(figures, missing, arguments.runs, noise_runs, kinds, netlist_note(folders[("tt", 0)]))

        # Draw the curves
        plot_codes(figures, folders, arguments.runs, arguments.plots, "s21", "S21", "pga_s21.png")
        plot_codes(figures, folders, arguments.runs, arguments.plots, "s11", "S11", "pga_s11.png")
        plot_codes(figures, folders, arguments.runs, arguments.plots, "s22", "S22", "pga_s22.png")
        plot_gain_change(gain_change_runs, arguments.plots)

        Path(arguments.table).write_text(text + "\n", encoding="ascii")
        print(f"pga_results: wrote {arguments.table}")
    except (PlotError, TouchstoneError, wrdata.WrdataError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
