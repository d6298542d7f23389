"""Tavbuf feedback-resistor sizing

Usage: python3 -m tavbuf.sizing [--devices sizing/devices.toml] [--compare FILE]

The script runs one ngspice deck of the real core and bias cells at the
typical corner, with the S-parameter bench's pads, blocking capacitors and
50-ohm terminations. From that operating point it reads every device's gm,
gmbs, gds and capacitances, the footers' and headers' on-resistance, each
poly resistor's value and MP1's gate network (the bias filter). It then
predicts the core as drawn with the paper's equations (tavbuf.meyer), checks
them against a nodal solution of the same network and against the deck's own
AC sweep, and solves RS1, RF2, RDD2 and RF1 for a loop gain of 1, 50-ohm
ports and the target S21.

A switch's on-resistance is 1 / gds of its channel plus the drain and source
resistance that the kit's continuous models put outside the channel, which
gds leaves out. The script reads the latter from the switch's terminal drop.

The devices file is the core designer's record of sizes and bias currents.
The script reports where the record and the cell disagree. Everything it
writes goes into the work folder (build/sizing).
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, meyer, wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
TRANSISTORS = ("m1", "mp1", "m2", "m3")
SWITCHES = ("mf1", "mf2", "mf3", "mpu", "mh1", "mh2", "mmn", "mmp")
GATE_DEVICES = ("cfilter",)
RESISTORS = ("rs1", "rs2", "rf1", "rf2", "rdd1", "rdd2", "rb2", "rpu")
PARAMETERS = ("id", "gm", "gmbs", "gds", "vds", "cgs", "cgd", "cgb", "cgso", "cgdo", "capbd", "capbs")
NODES = ("rf_in", "rf_out", "tapx", "xcore.d1", "xcore.s1")
SOLVED = ("rs1", "rf2", "rdd2", "rf1")


class SizingError(RuntimeError):
    pass


def progress(message):
    print(f"sizing: {message}", flush=True)


# Devices file

def load_devices(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    for name in TRANSISTORS:
        for key in ("instance", "model", "w", "l", "id_ma"):
            require(data, name, key)
    for name in SWITCHES + GATE_DEVICES:
        for key in ("instance", "model"):
            require(data, name, key)
    require(data, "gate", "resistor")
    require(data, "gate", "parts")
    for key in RESISTORS:
        require(data, "resistors", key)
    if require(data, "tap", "k") != 1:
        raise SizingError("the script models the tap at M3's gate (tap.k = 1) only")
    return data


def require(data, section, key):
    if section not in data or key not in data[section]:
        raise SizingError(f"devices file has no {section}.{key}")
    return data[section][key]


def resistor_instances(data, name):
    """xcore.x<name>, or its units x<name>_1 to x<name>_N."""
    units = int(data["resistors"].get(f"{name}_units", 0))
    if units:
        return [f"xcore.x{name}_{unit}" for unit in range(1, units + 1)]
    return [f"xcore.x{name}"]


def device_vector(instance, model, parameter):
    return f"@m.{instance}.m{model}[{parameter}]"


def resistor_vector(instance, element="rsky130_fd_pr__res_generic_po"):
    return f"@r.{instance}.{element}[r]"


def terminal_nodes(data):
    """Drain and source nets of the switches whose series resistance is read."""
    return [data[name][end] for name in SWITCHES for end in ("drain", "source") if "drain" in data[name]]


def wire_estimates(path, nodes):
    """Capacitance of the cwire_ lines of a cell on the given nodes, in F."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cwire_") and fields[1] in nodes:
            found[fields[1]] = found.get(fields[1], 0.0) + spice_number(fields[3])
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise SizingError(f"{text!r} has an unknown scale")
    return float(match.group(1)) * scale[suffix]


# Operating point

def sizing_deck(data, top_wires):
    """Core and bias at their typical point, ports as in the S-parameter bench."""
    vdd = float(data.get("vdd", 1.8))
    ports = data.get("ports", {})
    pad = float(ports.get("pad_pf", 1.0))
    block = float(ports.get("block_nf", 1.0))
    termination = float(ports.get("termination", 50.0))
    lines = [
        "Tavbuf sizing operating point",
        f".lib {KIT} {data.get('corner', 'tt')}",
        f".include {ROOT / 'cells' / 'tavbuf_core.spice'}",
        f".include {ROOT / 'cells' / 'tavbuf_bias.spice'}",
        f".temp {float(data.get('temperature', 27)):g}",
        "",
        "* supply and run-state drives",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vamp_on amp_on 0 {vdd:g}",
        "vamp_on_b amp_on_b 0 0",
        "vmute mute 0 0",
        f"vmute_b mute_b 0 {vdd:g}",
        "vcharge charge 0 0",
        f"vcharge_b charge_b 0 {vdd:g}",
        "",
        "* cells",
        "xbias pbias amp_on amp_on_b charge charge_b vdd vss tavbuf_bias",
        "xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd vss tavbuf_core",
        f"vout_preset out_preset 0 {vdd / 2:g}",
        "",
        "* top-level wire estimate on core nets",
    ]
    for node, capacitance in top_wires.items():
        lines.append(f"ctop_{node} {node} vss {capacitance:g}")
    lines += [
        "",
        "* pads and ports",
        f"cpad_in rf_in vss {pad:g}p",
        f"cpad_out rf_out vss {pad:g}p",
        "vsrc_in src_in 0 dc 0 ac 1",
        f"rsrc_in src_in port_in {termination:g}",
        f"cblock_in port_in rf_in {block:g}n",
        f"cblock_out rf_out port_out {block:g}n",
        f"rload port_out 0 {termination:g}",
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name in TRANSISTORS + SWITCHES + GATE_DEVICES:
        spec = data[name]
        lines += [f"print {device_vector(spec['instance'], spec['model'], parameter)}"
                  for parameter in PARAMETERS]
    for name in RESISTORS:
        lines += [f"print {resistor_vector(instance)}" for instance in resistor_instances(data, name)]
    lines += [f"print {resistor_vector(data['gate']['resistor'], part)}" for part in data["gate"]["parts"]]
    lines += [f"print v({node})" for node in NODES + tuple(dict.fromkeys(terminal_nodes(data)))]
    lines += [
        "ac dec 100 1meg 10g",
        "wrdata sizing_ac.txt v(src_in) v(port_out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(data, folder, top_wires):
    deck = Path(folder) / "sizing_op.sp"
    deck.write_text(sizing_deck(data, top_wires))
    progress(f"running ngspice on the core and bias at {data.get('corner', 'tt')}, "
             f"{float(data.get('vdd', 1.8)):g} V, {float(data.get('temperature', 27)):g} C")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (Path(folder) / "sizing_op.log").write_text(log)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed with code {result.returncode}, log in {folder}")
    for label, pattern in (("an error", r"^\s*error"), ("a transient fallback", r"transient fallback"),
                           ("a size with no model", r"could not find a valid modelname")):
        if re.search(pattern, log, re.IGNORECASE | re.MULTILINE):
            raise SizingError(f"ngspice reported {label}, log in {folder}")
    values = {}
    for match in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def read_value(values, name):
    key = name.lower()
    if key not in values:
        raise SizingError(f"ngspice gave no {name}")
    return values[key]


def small_signal(data, values):
    """Per-device gm, gmb, gds and capacitances in F, and switch series resistance."""
    devices = {}
    for name in TRANSISTORS + SWITCHES + GATE_DEVICES:
        spec = data[name]
        read = {parameter: read_value(values, device_vector(spec["instance"], spec["model"], parameter))
                for parameter in PARAMETERS}

        # Take BSIM4's intrinsic transcapacitances with the overlaps
        read["c_gs"] = -read["cgs"] + read["cgso"]
        read["c_gd"] = -read["cgd"] + read["cgdo"]
        read["c_gb"] = -read["cgb"]
        read["c_db"] = read["capbd"]
        read["c_sb"] = read["capbs"]

        # Take the kit's drain and source resistance from the terminal drop
        read["r_series"] = 0.0
        if "drain" in spec:
            drain = read_value(values, f"v({spec['drain']})")
            terminal = abs(drain - read_value(values, f"v({spec['source']})"))
            read["r_series"] = max(terminal - abs(read["vds"]), 0.0) / abs(read["id"])
        devices[name] = read
    return devices


def resistor_values(data, values):
    """Each core resistor, and the bias filter resistor under "gate"."""
    resistors = {name: sum(read_value(values, resistor_vector(instance))
                           for instance in resistor_instances(data, name))
                 for name in RESISTORS}
    gate = data["gate"]
    resistors["gate"] = sum(read_value(values, resistor_vector(gate["resistor"], part))
                            for part in gate["parts"])
    return resistors


def check_record(data, devices, resistors):
    """Report where the devices file and the cell disagree."""
    differences = []
    for name in TRANSISTORS:
        current = abs(devices[name]["id"]) * 1e3
        recorded = float(data[name]["id_ma"])
        if abs(current - recorded) > 0.03 * recorded:
            differences.append(f"{name} runs at {current:.2f} mA, the record says {recorded:g}")
    for name in RESISTORS:
        recorded = float(data["resistors"][name])
        if abs(resistors[name] - recorded) > 0.02 * recorded:
            differences.append(f"{name.upper()} is {resistors[name]:.1f} ohms, the record says {recorded:g}")
    for line in differences:
        progress(f"record differs: {line}")
    return differences


# Network

def switch_resistance(device):
    """1 / gds of the channel plus the kit's drain and source resistance."""
    return 1.0 / device["gds"] + device["r_series"]


def footer_resistances(devices):
    """On-resistance of each switch in series with a signal-path resistor."""
    return {"rs1": switch_resistance(devices["mf1"]), "rs2": switch_resistance(devices["mf2"]),
            "rb2": switch_resistance(devices["mf3"]), "rpu": switch_resistance(devices["mpu"]),
            "rdd2": switch_resistance(devices["mh2"]), "stage-1 header": switch_resistance(devices["mh1"])}


def network_for(data, devices, drawn, wires):
    """The meyer network of the core, drawn resistors plus their switches."""
    m1, mp1, m2, m3 = (devices[name] for name in TRANSISTORS)
    footers = footer_resistances(devices)
    total = {name: drawn[name] + footers.get(name, 0.0) for name in RESISTORS}
    pad = float(data.get("ports", {}).get("pad_pf", 1.0)) * 1e-12
    termination = float(data.get("ports", {}).get("termination", 50.0))

    mute = sum(devices[name]["c_db"] + devices[name]["cgdo"] for name in ("mmn", "mmp"))

    return meyer.Network(
        gm1=m1["gm"], gmb1=m1["gmbs"], gm2=m2["gm"], gm3=m3["gm"], gmb3=m3["gmbs"],
        ro1=1.0 / mp1["gds"], ro_m1=1.0 / m1["gds"], ro2=1.0 / m2["gds"], ro3=1.0 / m3["gds"],
        rh1=footers["stage-1 header"], gmp1=mp1["gm"], gmbp1=mp1["gmbs"],
        cgs_p1=mp1["c_gs"], cgd_p1=mp1["c_gd"], r_gate_p1=drawn["gate"],
        c_gate_p1=mp1["c_gb"] + sum(devices[name][part] for name in GATE_DEVICES
                                    for part in ("c_gs", "c_gd", "c_gb")),
        rs1=total["rs1"], rf2=total["rf2"], rdd2=total["rdd2"], rf1=total["rf1"],
        rs2=total["rs2"], rdd1=total["rdd1"], rb2=total["rb2"], rpu=total["rpu"],
        rs=termination, rl=termination,
        cgs1=m1["c_gs"], cgd1=m1["c_gd"],
        cgs2=m2["c_gs"] + m2["c_gb"], cgd2=m2["c_gd"],
        cgs3=m3["c_gs"], cgd3=m3["c_gd"],
        c_in=pad + wires.get("rf_in", 0.0) + m1["c_gb"],
        c_source1=m1["c_sb"] + wires.get("s1", 0.0),
        c_drain1=m1["c_db"] + mp1["c_db"] + wires.get("d1", 0.0),
        c_tap=m2["c_db"] + m3["c_gb"] + wires.get("tapx", 0.0),
        c_source3=m3["c_sb"],
        c_out=pad + wires.get("rf_out", 0.0) + m3["c_db"] + mute,
        tap="gate")


def solve(data, devices, drawn, wires, target_s21_db=14.0, target_loop_gain=1.0, port=50.0):
    """Newton solve of RS1, RF2, RDD2 and RF1 in log space, the rest as drawn."""

    def residual(log_values):
        resistors = {**drawn, **dict(zip(SOLVED, np.exp(log_values)))}
        response = meyer.analyse(network_for(data, devices, resistors, wires))
        return np.array([
            math.log(response.input_resistance / port),
            math.log(response.output_resistance / port),
            math.log(response.loop_gain / target_loop_gain),
            math.log10(response.s21_dc) - target_s21_db / 20.0,
        ])

    x = np.log(np.array([drawn[name] for name in SOLVED]))
    for _ in range(60):
        f = residual(x)
        if np.max(np.abs(f)) < 1e-9:
            break
        jacobian = np.empty((4, 4))
        for j in range(4):
            step = np.zeros(4)
            step[j] = 1e-6
            jacobian[:, j] = (residual(x + step) - f) / 1e-6
        try:
            delta = np.linalg.solve(jacobian, -f)
        except np.linalg.LinAlgError as error:
            raise SizingError("the sizing equations are singular at these devices") from error
        x = x + np.clip(delta, -0.5, 0.5)
    else:
        raise SizingError("no resistor set meets T, S21 and both port matches at these devices")
    resistors = {**drawn, **dict(zip(SOLVED, np.exp(x)))}
    if not all(1.0 < resistors[name] < 1e5 for name in SOLVED):
        raise SizingError(f"resistors out of range: {resistors}")
    return resistors


def dc_levels(network, devices, supply):
    """V_S1 and V_out from I1, I3 and RF2's DC current, and V_in from the pull-up.

    V_S1 = (RS1 || RF2) I1 + beta_V V_out, the output node loaded by RDD2 and M3.
    The pull-up's current runs through RF1 into tapx, so V_in = V_x + I_pu RF1.
    """
    n = network
    i1 = abs(devices["m1"]["id"])
    i3 = abs(devices["m3"]["id"])
    matrix = np.array([[1.0 / n.rs1 + 1.0 / n.rf2, -1.0 / n.rf2],
                       [-1.0 / n.rf2, 1.0 / n.rdd2 + 1.0 / n.rf2]])
    source, out = np.linalg.solve(matrix, np.array([i1, supply / n.rdd2 - i3]))
    return source, out


def input_level(network, tap, supply):
    """V_in = (V_x Rpu + V_dd RF1) / (Rpu + RF1), the pull-up into RF1."""
    n = network
    return (tap * n.rpu + supply * n.rf1) / (n.rpu + n.rf1)


# Figures

def figures_of(frequency, s21):
    return {
        "s21_100m_db": float(measure.value_at(frequency, measure.db(s21), 100e6)),
        "bw_mhz": measure.bandwidth(frequency, s21) / 1e6,
        "peaking_db": measure.peaking(frequency, s21),
    }


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error}") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SizingError(f"{path}:{number}: {line!r} is not a number") from error
    if not figures:
        raise SizingError(f"{path}: no 'name = number' lines")
    return figures


def response_rows(response, figures):
    giga = 2.0 * math.pi * 1e9
    return [
        ("loop gain T", f"{response.loop_gain:.3f}"),
        ("shunt loop gain A_x", f"{response.current_loop_gain:.3f}"),
        ("open-loop gain A", f"{response.voltage_gain:.2f}"),
        ("w0 (GHz)", f"{response.omega0 / giga:.3f}"),
        ("Q", f"{response.q:.3f}"),
        ("stage pole 1, (21) (GHz)", f"{response.omega1 / giga:.3f}"),
        ("stage-1 drain node alone (GHz)", f"{response.omega_drain1 / giga:.3f}"),
        ("stage pole 2 (GHz)", f"{response.omega2 / giga:.3f}"),
        ("output-node pole (GHz)", f"{response.omega3 / giga:.3f}"),
        ("input-pad pole (GHz)", f"{response.omega_in / giga:.3f}"),
        ("S21 at 100 MHz (dB)", f"{figures['s21_100m_db']:.2f}"),
        ("bandwidth (MHz)", f"{figures['bw_mhz']:.0f}"),
        ("peaking (dB)", f"{figures['peaking_db']:.2f}"),
        ("input resistance (ohm)", f"{response.input_resistance:.1f}"),
        ("output resistance (ohm)", f"{response.output_resistance:.1f}"),
    ]


def table(header, rows):
    print()
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description="Size Tavbuf's feedback resistors.")
    parser.add_argument("--devices", default="sizing/devices.toml")
    parser.add_argument("--compare", help="sp figures file of 'name = number' lines")
    parser.add_argument("--work", default="build/sizing", help="folder for the deck and its log")
    parser.add_argument("--s21", type=float, default=14.0, help="target S21 in dB")
    arguments = parser.parse_args(argv)
    try:
        report(arguments)
    except (SizingError, measure.MeasureError, wrdata.WrdataError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


def report(arguments):
    progress(f"reading {arguments.devices}")
    data = load_devices(arguments.devices)
    core_wires = wire_estimates(ROOT / "cells" / "tavbuf_core.spice", ("rf_in", "rf_out", "tapx", "d1", "s1"))
    top_wires = wire_estimates(ROOT / "cells" / "tavbuf.spice", ("rf_in", "rf_out", "tapx"))
    wires = dict(core_wires)
    for node, capacitance in top_wires.items():
        wires[node] = wires.get(node, 0.0) + capacitance

    folder = Path(arguments.work)
    folder.mkdir(parents=True, exist_ok=True)
    values = run_deck(data, folder, top_wires)
    devices = small_signal(data, values)
    drawn = resistor_values(data, values)
    check_record(data, devices, drawn)

    # Predict the core as drawn
    progress("predicting the core as drawn")
    network = network_for(data, devices, drawn, wires)
    response = meyer.analyse(network)
    frequency = np.logspace(6, 10, 1601)
    paper = figures_of(frequency, response.s21(frequency))
    predicted = figures_of(frequency, response.s21_closed_input(frequency))
    nodal = figures_of(frequency, meyer.nodal_response(network, frequency))
    deck_frequency, deck_columns = wrdata.read(folder / "sizing_ac.txt", 2, complex_values=True)
    deck_s21 = 2.0 * deck_columns[1] / deck_columns[0]
    deck = figures_of(deck_frequency, deck_s21)

    progress(f"solving {', '.join(name.upper() for name in SOLVED)} for T = 1, "
             f"50-ohm ports and S21 = {arguments.s21:g} dB")
    resistors = solve(data, devices, drawn, wires, target_s21_db=arguments.s21)
    solved_network = network_for(data, devices, resistors, wires)
    solved = meyer.analyse(solved_network)
    solved_figures = figures_of(frequency, solved.s21_closed_input(frequency))

    # Devices
    rows = []
    for name in TRANSISTORS:
        d = devices[name]
        rows.append((name, f"{abs(d['id']) * 1e3:.2f}", f"{d['gm'] * 1e3:.2f}", f"{d['gmbs'] * 1e3:.2f}",
                     f"{d['gds'] * 1e3:.3f}", f"{d['c_gs'] * 1e15:.0f}", f"{d['c_gd'] * 1e15:.0f}",
                     f"{d['c_gb'] * 1e15:.0f}", f"{d['c_db'] * 1e15:.0f}"))
    table(("device", "id (mA)", "gm (mS)", "gmb (mS)", "gds (mS)", "Cgs (fF)", "Cgd (fF)",
           "Cgb (fF)", "Cdb (fF)"), rows)
    footers = footer_resistances(devices)
    table(("switch in series with", "on-resistance (ohm)"),
          [(name.upper(), f"{value:.1f}") for name, value in footers.items()])
    table(("node", "capacitance in the model (fF)"),
          [("rf_in (outside the loop)", f"{network.c_in * 1e15:.0f}"),
           ("s1", f"{network.c_source1 * 1e15:.0f}"),
           ("d1 with MP1's drain junction", f"{network.c_drain1 * 1e15:.0f}"),
           ("MP1's gate to d1", f"{network.cgd_p1 * 1e15:.0f}"),
           ("MP1's gate to AC ground with the filter", f"{(network.c_gate_p1 + network.cgs_p1) * 1e15:.0f}"),
           ("tapx", f"{network.c_tap * 1e15:.0f}"),
           ("s3", f"{network.c_source3 * 1e15:.0f}"),
           ("rf_out", f"{network.c_out * 1e15:.0f}")])

    # Figures as drawn
    table(("figure", "as drawn"), response_rows(response, predicted))

    # Resistors
    rows = []
    for name in RESISTORS:
        footer = f"{footers[name]:.1f}" if name in footers else ""
        value = f"{resistors[name]:.1f}" if name in SOLVED else "kept"
        rows.append((name.upper(), f"{drawn[name]:.1f}", footer, value))
    table(("resistor", "in the cell (ohm)", "switch (ohm)", "solved (ohm)"), rows)
    table(("figure", "solved"), response_rows(solved, solved_figures))

    # DC levels
    supply_s2 = float(data.get("vdd", 1.8)) - abs(devices["mh2"]["id"]) * switch_resistance(devices["mh2"])
    source, out = dc_levels(network, devices, supply_s2)
    level = input_level(network, read_value(values, "v(tapx)"), float(data.get("vdd", 1.8)))
    table(("DC level (V)", "predicted", "operating point"),
          [("V_S1 with RF2's DC current", f"{source:.3f}", f"{read_value(values, 'v(xcore.s1)'):.3f}"),
           ("V_out", f"{out:.3f}", f"{read_value(values, 'v(rf_out)'):.3f}"),
           ("V_in with the pull-up's current in RF1", f"{level:.3f}",
            f"{read_value(values, 'v(rf_in)'):.3f}")])

    # Approximations
    columns = [("paper (29)", paper), ("equations", predicted), ("nodal", nodal), ("sizing deck", deck)]
    if arguments.compare:
        progress(f"comparing with {arguments.compare}")
        simulated = read_figures(arguments.compare)
        for name in predicted:
            if name not in simulated:
                raise SizingError(f"{arguments.compare} has no {name}")
        columns.append(("signoff sp", simulated))
    rows = []
    for name, unit in (("s21_100m_db", "dB"), ("bw_mhz", "MHz"), ("peaking_db", "dB")):
        row = [name] + [f"{figures[name]:.3g}" for _, figures in columns]
        reference = columns[-1][1][name]
        if name == "bw_mhz":
            row.append(f"{(predicted[name] / reference - 1.0) * 100.0:+.1f} %")
        else:
            row.append(f"{predicted[name] - reference:+.2f} {unit}")
        rows.append(row)
    table(["figure"] + [label for label, _ in columns] + [f"equations less {columns[-1][0]}"], rows)

    if not 0.8 < response.omega1 / response.omega2 < 1.25:
        progress("stage poles differ by more than 25%, so Q is not 0.707 at T = 1")
    progress("done")


if __name__ == "__main__":
    sys.exit(main())
