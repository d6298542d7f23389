"""Tavbuf feedback-resistor sizing

Usage: python3 -m tavbuf.sizing [--devices sizing/devices.toml] [--compare FILE]

The devices file gives each transistor (model, w, l, nf in um, drain current
id in A, and vds and vsb as magnitudes in V), the fixed resistors rdd1 and rs2,
the node parasitics and the poly widths. M3's source voltage is its current
times rs2. The script runs one ngspice operating point at tt, 1.8 V and 27 C,
reads the small-signal values, and solves RS1, RF2, RDD2 and RF1 for a loop
gain of 1, 50-ohm ports and the target S21, and RB2 for M2's current.
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, meyer

KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = ("m1", "m2", "m3", "mp1")
PARAMETERS = ("gm", "gmbs", "gds", "cgs", "cgd", "cgso", "cgdo", "capbd", "vgs", "id")
RESISTOR_LENGTHS = (5.0, 25.0)
SERVO_GAIN = 1000.0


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
    for name in DEVICES:
        for key in ("model", "w", "l", "id", "vds"):
            require(data, name, key)
    for key in ("rdd1", "rs2"):
        require(data, "resistors", key)
    return data


def require(data, section, key):
    if section not in data or key not in data[section]:
        raise SizingError(f"devices file has no {section}.{key}")
    return data[section][key]


# Operating point

def instance_name(device, model):
    return f"@m.x{device}.m{model}"


def operating_point_deck(data):
    """One deck that holds each transistor at its current and drain voltage.

    A gate servo (an ideal VCVS of gain 1000) sets each gate so that the
    current source's current flows at the given drain voltage. The servo is
    part of this characterisation deck only, never of the IP.
    """
    vdd = data.get("vdd", 1.8)
    lines = ["Tavbuf sizing operating point", f".lib {KIT} tt", ".temp 27"]
    for device in DEVICES:
        spec = data[device]
        nf = int(spec.get("nf", 1))
        width = float(spec["w"])
        finger = width / nf
        area = 0.29 * finger * nf
        perimeter = 2.0 * (finger + 0.29) * nf
        size = (f"w={width:g} l={float(spec['l']):g} nf={nf} as={area:g} ad={area:g} "
                f"ps={perimeter:g} pd={perimeter:g}")
        current = float(spec["id"])
        vds = float(spec["vds"])
        if device == "m3":
            vsb = current * float(data["resistors"]["rs2"])
        else:
            vsb = float(spec.get("vsb", 0.0))
        if "pfet" in spec["model"]:
            lines += [
                f"vs_{device} s_{device} 0 {vdd:g}",
                f"x{device} d_{device} g_{device} s_{device} s_{device} {spec['model']} {size}",
                f"i_{device} d_{device} 0 {current:g}",
                f"e_{device} g_{device} 0 d_{device} 0 {SERVO_GAIN:g}",
                f"vref_{device} ref_{device} 0 {vdd - vds:g}",
            ]
            # Servo the gate on the drain error
            lines[-2] = f"e_{device} g_{device} 0 d_{device} ref_{device} {SERVO_GAIN:g}"
        else:
            body = f"s_{device}" if device == "m2" else "0"
            lines += [
                f"vs_{device} s_{device} 0 {vsb:g}",
                f"x{device} d_{device} g_{device} s_{device} {body} {spec['model']} {size}",
                f"i_{device} 0 d_{device} {current:g}",
                f"vref_{device} ref_{device} 0 {vsb + vds:g}",
                f"e_{device} g_{device} 0 d_{device} ref_{device} {SERVO_GAIN:g}",
            ]

    # Measure the poly resistors per length
    widths = data.get("widths", {})
    for kind, default in (("generic_po", 2.0), ("high_po", 1.41)):
        width = float(widths.get(kind, default))
        for length in RESISTOR_LENGTHS:
            tag = f"{kind}_{length:g}"
            body = " 0" if kind == "high_po" else ""
            lines += [f"vr_{tag} a_{tag} 0 0.1",
                      f"xr_{tag} a_{tag} 0{body} sky130_fd_pr__res_{kind} w={width:g} l={length:g}"]

    lines += [".control", "set num_threads=1", "op"]
    for device in DEVICES:
        name = instance_name(device, data[device]["model"])
        lines += [f"print {name}[{parameter}]" for parameter in PARAMETERS]
    for kind in ("generic_po", "high_po"):
        for length in RESISTOR_LENGTHS:
            lines.append(f"print i(vr_{kind}_{length:g})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_operating_point(data, folder):
    deck = Path(folder) / "sizing_op.sp"
    deck.write_text(operating_point_deck(data))
    progress("running the ngspice operating point at tt, 1.8 V, 27 C")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (Path(folder) / "sizing_op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed with code {result.returncode}, log in {folder}")
    if re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise SizingError(f"ngspice reported an error, log in {folder}")
    values = {}
    for match in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def small_signal(data, values):
    """Per-device gm, gmb, gds and capacitances, with the servo checked."""
    devices = {}
    for device in DEVICES:
        name = instance_name(device, data[device]["model"]).lower()
        read = {}
        for parameter in PARAMETERS:
            key = f"{name}[{parameter}]"
            if key not in values:
                raise SizingError(f"ngspice gave no {key}")
            read[parameter] = values[key]
        if abs(abs(read["id"]) - float(data[device]["id"])) > 0.02 * float(data[device]["id"]):
            raise SizingError(f"{device} runs at {read['id']:.4g} A, not {data[device]['id']}")
        # Take BSIM4's intrinsic transcapacitances with the overlaps
        read["c_gs"] = -read["cgs"] + read["cgso"]
        read["c_gd"] = -read["cgd"] + read["cgdo"]
        read["c_db"] = read["capbd"]
        devices[device] = read
    return devices


def resistor_law(values, kind):
    """Resistance = end + per_um * length, from two lengths."""
    resistances = []
    for length in RESISTOR_LENGTHS:
        key = f"i(vr_{kind}_{length:g})"
        if key not in values or values[key] == 0:
            raise SizingError(f"ngspice gave no {key}")
        resistances.append(0.1 / abs(values[key]))
    per_um = (resistances[1] - resistances[0]) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
    return resistances[0] - per_um * RESISTOR_LENGTHS[0], per_um


# Solve

def network_for(data, devices, resistors):
    parasitics = data.get("parasitics", {})
    m1, m2, m3, mp1 = (devices[name] for name in DEVICES)
    return meyer.Network(
        gm1=m1["gm"], gm2=m2["gm"], gm3=m3["gm"], gmb3=m3["gmbs"],
        ro1=1.0 / (m1["gds"] + mp1["gds"]),
        rdd1=float(data["resistors"]["rdd1"]), rs2=float(data["resistors"]["rs2"]),
        cgs1=m1["c_gs"], cgd1=m1["c_gd"], cgs2=m2["c_gs"], cgd2=m2["c_gd"],
        cgs3=m3["c_gs"], cgd3=m3["c_gd"],
        c_drain1=m1["c_db"] + mp1["c_db"] + mp1["c_gd"],
        c_tap=float(parasitics.get("c_tap", 0.0)),
        c_out=float(parasitics.get("c_pad_out", 1e-12)) + m3["c_db"]
        + float(parasitics.get("c_out_extra", 0.0)),
        c_in=float(parasitics.get("c_pad_in", 1e-12)),
        tap="gate", **resistors)


def solve(data, devices, rb2, target_s21_db=14.0, target_loop_gain=1.0, port=50.0):
    """Newton solve of RS1, RF2, RDD2 and RF1 in log space."""
    names = ("rs1", "rf2", "rdd2", "rf1")

    def residual(log_values):
        resistors = dict(zip(names, np.exp(log_values)), rb2=rb2)
        response = meyer.analyse(network_for(data, devices, resistors))
        return np.array([
            math.log(response.input_resistance / port),
            math.log(response.output_resistance / port),
            math.log(response.loop_gain / target_loop_gain),
            20.0 * math.log10(response.s21_dc) / 20.0 - target_s21_db / 20.0,
        ])

    x = np.log(np.array([20.0, 180.0, 110.0, 250.0]))
    for iteration in range(60):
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
    resistors = dict(zip(names, np.exp(x)), rb2=rb2)
    if not all(10.0 < value < 1e5 for value in resistors.values()):
        raise SizingError(f"resistors out of range: {resistors}")
    return resistors


def dc_levels(data, resistors):
    """V_S1 = (RS1 || RF2) I1 + beta_V V_out, with RF2's DC current, and V_out."""
    vdd = float(data.get("vdd", 1.8)) - float(data.get("header_drop", 0.0))
    i1 = float(data["m1"]["id"])
    i3 = float(data["m3"]["id"])
    rs1, rf2, rdd2 = resistors["rs1"], resistors["rf2"], resistors["rdd2"]
    matrix = np.array([[1.0 / rs1 + 1.0 / rf2, -1.0 / rf2],
                       [-1.0 / rf2, 1.0 / rdd2 + 1.0 / rf2]])
    source, out = np.linalg.solve(matrix, np.array([i1, vdd / rdd2 - i3]))
    return source, out


# Report

def predicted_figures(response):
    frequency = np.logspace(6, 11, 2001)
    s21 = response.s21(frequency)
    mismatch = max(abs((response.input_resistance - 50) / (response.input_resistance + 50)),
                   abs((response.output_resistance - 50) / (response.output_resistance + 50)))
    return {
        "s21_100m_db": float(measure.value_at(frequency, measure.db(s21), 100e6)),
        "bw_mhz": measure.bandwidth(frequency, s21) / 1e6,
        "peaking_db": measure.peaking(frequency, s21),
        "match_db": 20.0 * math.log10(max(mismatch, 1e-6)),
    }


def length_for(resistance, law):
    end, per_um = law
    return (resistance - end) / per_um


def read_figures(path):
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SizingError(f"{path}:{number}: {line!r} is not a number") from error
    if not figures:
        raise SizingError(f"{path}: no 'name = number' lines")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size Tavbuf's feedback resistors.")
    parser.add_argument("--devices", default="sizing/devices.toml")
    parser.add_argument("--compare", help="sp figures file of 'name = number' lines")
    parser.add_argument("--work", default="build/sizing", help="folder for the deck and its log")
    parser.add_argument("--s21", type=float, default=14.0, help="target S21 in dB")
    arguments = parser.parse_args(argv)
    try:
        report(arguments)
    except (SizingError, measure.MeasureError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


def report(arguments):
    progress(f"reading {arguments.devices}")
    data = load_devices(arguments.devices)
    folder = Path(arguments.work)
    folder.mkdir(parents=True, exist_ok=True)
    values = run_operating_point(data, folder)
    devices = small_signal(data, values)
    generic_law = resistor_law(values, "generic_po")
    high_law = resistor_law(values, "high_po")

    # Bias M2 from node x
    rs2 = float(data["resistors"]["rs2"])
    tap_voltage = devices["m3"]["vgs"] + float(data["m3"]["id"]) * rs2
    rb2 = tap_voltage / float(data["m2"]["id"])

    progress("solving RS1, RF2, RDD2 and RF1 for T = 1, 50-ohm ports and S21")
    resistors = solve(data, devices, rb2, target_s21_db=arguments.s21)
    network = network_for(data, devices, resistors)
    response = meyer.analyse(network)
    figures = predicted_figures(response)
    source, out = dc_levels(data, resistors)

    print()
    print("| device | gm (mS) | gmb (mS) | gds (mS) | Cgs (fF) | Cgd (fF) | Cdb (fF) |")
    print("|---|---|---|---|---|---|---|")
    for name in DEVICES:
        d = devices[name]
        print(f"| {name} | {d['gm'] * 1e3:.2f} | {d['gmbs'] * 1e3:.2f} | {d['gds'] * 1e3:.3f} | "
              f"{d['c_gs'] * 1e15:.1f} | {d['c_gd'] * 1e15:.1f} | {d['c_db'] * 1e15:.1f} |")
    print()
    giga = 2.0 * math.pi * 1e9
    print("| figure | predicted |")
    print("|---|---|")
    rows = [
        ("loop gain T", f"{response.loop_gain:.3f}"),
        ("shunt loop gain A_x", f"{response.current_loop_gain:.3f}"),
        ("open-loop gain A", f"{response.voltage_gain:.2f}"),
        ("w0 (GHz)", f"{response.omega0 / giga:.3f}"),
        ("Q", f"{response.q:.3f}"),
        ("stage pole 1 (GHz)", f"{response.omega1 / giga:.3f}"),
        ("stage pole 2 (GHz)", f"{response.omega2 / giga:.3f}"),
        ("output-node pole (GHz)", f"{response.omega3 / giga:.3f}"),
        ("input-pad pole (GHz)", f"{response.omega_in / giga:.3f}"),
        ("S21 at 100 MHz (dB)", f"{figures['s21_100m_db']:.2f}"),
        ("bandwidth (MHz)", f"{figures['bw_mhz']:.0f}"),
        ("peaking (dB)", f"{figures['peaking_db']:.2f}"),
        ("input resistance (ohm)", f"{response.input_resistance:.1f}"),
        ("output resistance (ohm)", f"{response.output_resistance:.1f}"),
        ("V_S1 with RF2's DC current (V)", f"{source:.3f}"),
        ("V_out (V)", f"{out:.3f}"),
    ]
    for label, value in rows:
        print(f"| {label} | {value} |")
    print()
    print("| resistor | ohms | kind | w (um) | l (um) |")
    print("|---|---|---|---|---|")
    widths = data.get("widths", {})
    fixed = {"rdd1": float(data["resistors"]["rdd1"]), "rs2": rs2}
    for name, value in {**resistors, **fixed}.items():
        kind, law = ("high_po", high_law) if value > 1000 else ("generic_po", generic_law)
        width = float(widths.get(kind, 2.0 if kind == "generic_po" else 1.41))
        length = length_for(value, law)
        shown = f"{length:.2f}" if length > 0.5 else "too short, widen"
        print(f"| {name.upper()} | {value:.1f} | res_{kind} | {width:g} | {shown} |")

    vsb = float(data["m1"].get("vsb", 0.0))
    if abs(vsb - source) > 0.03:
        progress(f"m1.vsb is {vsb:.3f} V but the solved V_S1 is {source:.3f} V, so rerun with it")
    if not 0.8 < response.omega1 / response.omega2 < 1.25:
        progress("stage poles differ by more than 25%, so Q is not 0.707 at T = 1")

    if arguments.compare:
        progress(f"comparing with {arguments.compare}")
        simulated = read_figures(arguments.compare)
        print()
        print("| figure | predicted | simulated |")
        print("|---|---|---|")
        for name, value in figures.items():
            other = simulated.get(name)
            shown = f"{other:.4g}" if other is not None else "absent"
            print(f"| {name} | {value:.4g} | {shown} |")


if __name__ == "__main__":
    sys.exit(main())
