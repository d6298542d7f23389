"""Tavbuf feedback-resistor sizing

Usage: python3 -m tavbuf.sizing [--devices sizing/devices.toml] [--corner NAME] [--compare FILE]
       python3 -m tavbuf.sizing --corners
       python3 -m tavbuf.sizing --code N [--corner NAME | --corners] [--compare FILE]

The script runs one ngspice deck of the real core, bias and preset cells at one
corner of signoff/tavbuf.limits.toml (by default the record's own, typical),
with the S-parameter bench's pads, blocking capacitors and 50-ohm
terminations. From that operating point it reads every device's gm, gmbs, gds
and capacitances, the footers' and headers' on-resistance, each poly
resistor's value and MP1's gate network (the bias filter). It then predicts
the core as drawn three ways, side by side: the paper's equations, the same
equations with the shunt loop that the tap at M3's gate closes, and a nodal
solution of the same network, which is exact for it. The deck's own AC sweep
and, with --compare, the sp bench's figures confirm them.

At the record's corner the script also solves RS1, RF2, RDD2 and RF1 twice:
by the paper's flow (T = 1 by the equations, 50-ohm ports, the target S21) and
on the nodal solution for a maximally flat pair (Q = 0.707). With --corners it
prints the loop gains, poles and Q at the five corners instead.

A switch's on-resistance is 1 / gds of its channel plus the drain and source
resistance that the kit's continuous models put outside the channel, which
gds leaves out. The script reads the latter from the switch's terminal drop.

With --code the script runs Tavbuf-PGA's core at gain code N instead, from
sizing/pga_devices.toml. The parts of M3 that the code takes out keep their DC
current with their gates on a filtered copy of tapx, so in the network the
amplifying parts give M3's gate transconductance, every part loads its source,
and the parts out add their gate capacitance to s3 and rf_out. RS2 is scaled by
the ratio of the two transconductances, which is exact below the poles. The
network leaves out the on-resistance of the switches to tapx, which the sizing
deck and the sp bench include. From code 1 on, the switched RF2 branch (its
resistor, its switches' 1 / gds and its blocking capacitor) joins RF2 for the AC
network only. The network takes the capacitor as a short, which holds above
about 20 MHz. While the branch is open, the network puts its bottom plate and
the code switch's drain on rf_out as the capacitance that they show there
through the resistor at 1 GHz. It leaves out the loss of that path, so at code 0
the nodal bandwidth stands 80 to 100 MHz above the sizing deck's. DC levels use
RF2 alone, since the branch carries no DC. Each code's DC levels are printed
against code 0 at the same corner, with the keepers' tolerances.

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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, meyer, wrdata
from .headroom import corner_header, step_levels

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tavbuf.limits.toml"
TRANSISTORS = ("m1", "mp1", "m2", "m3")
SWITCHES = ("mf1", "mf2", "mf3", "mpu", "mh1", "mh2", "mmn", "mmp")
GATE_DEVICES = ("cfilter",)
RESISTORS = ("rs1", "rs2", "rf1", "rf2", "rdd1", "rdd2", "rb2", "rpu")
PARAMETERS = ("id", "gm", "gmbs", "gds", "vds", "cgs", "cgd", "cgb", "cgso", "cgdo", "capbd", "capbs")
NODES = ("rf_in", "rf_out", "tapx", "xcore.d1", "xcore.s1")
VARIANT_CORE = ROOT / "cells" / "tavbuf_pga_core.spice"
VARIANT_TOP = ROOT / "cells" / "tavbuf_pga.spice"
VARIANT_DEVICES = "sizing/pga_devices.toml"
CODES = (0, 1, 2, 3)

# Keepers' tolerances, V: DC levels of a code against code 0
LEVELS = (("rf_in", "rf_in", 0.030), ("tapx", "tapx", 0.030), ("d1", "xcore.d1", 0.030),
          ("V_S1", "xcore.s1", 0.030), ("rf_out", "rf_out", 0.045))
SOLVED = ("rs1", "rf2", "rdd2", "rf1")
GROUND = ("vss", "0", "gnd")
FLAT_Q = 1.0 / math.sqrt(2.0)
GIGA = 2.0 * math.pi * 1e9
NOMINAL_TEMPERATURE = 27.0

# ngspice's compatibility mode, as the sign-off benches run it
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Budgets of the small-signal plan
POLE_TYPICAL_GHZ = 1.1
POLE_CORNER_GHZ = 0.75
OUTPUT_POLE_GHZ = 3.0
GAIN_WINDOW = 0.30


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
    for key in ("drains", "gates"):
        for entry in require(data, "preset", key):
            if len(entry) != 2:
                raise SizingError(f"preset.{key} entries are [instance, model] pairs, not {entry!r}")
    if "rf2_branch" in data:
        for key in ("resistor", "switches", "model", "capacitors", "from_code"):
            require(data, "rf2_branch", key)
    if "steps" in data:
        steps = data["steps"]
        for key in ("model", "parts", "switches"):
            require(data, "steps", key)
        if len(steps["parts"]) != 3 or len(steps["switches"]) != 3:
            raise SizingError("steps lists three parts of M3 and their three switches, one for each code")
    for entry in data.get("decoupling", {}).get("capacitors", []):
        if len(entry) != 3:
            raise SizingError(f"decoupling.capacitors entries are [instance, model, node], not {entry!r}")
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


def resistor_vector(instance, element="rsky130_fd_pr__res_generic_po", parameter="r"):
    return f"@r.{instance}.{element}[{parameter}]"


def resistor_vectors(instance, element="rsky130_fd_pr__res_generic_po"):
    return [resistor_vector(instance, element, parameter) for parameter in ("r", "tc1", "tc2")]


def preset_devices(data):
    """(instance, model) of every preset device on rf_in."""
    return [tuple(entry) for key in ("drains", "gates") for entry in data["preset"][key]]


def step_devices(data):
    """(instance, model) of every part of M3 that a code takes out, and of its switch to tapx."""
    if "steps" not in data:
        return []
    steps = data["steps"]
    return [(instance, steps["model"]) for instance in steps["parts"] + steps["switches"]]


def branch_devices(data):
    """(instance, model) of the switched RF2 branch's switches in series, the code's first."""
    if "rf2_branch" not in data:
        return []
    return [(instance, data["rf2_branch"]["model"]) for instance in data["rf2_branch"]["switches"]]


def capacitor_vector(instance):
    """The MIM capacitor's plate capacitance, element c1 of the kit's subcircuit."""
    return f"@c.{instance}.c1[capacitance]"


def decoupling_capacitors(data):
    return [tuple(entry) for entry in data.get("decoupling", {}).get("capacitors", [])]


def terminal_nodes(data):
    """Drain and source nets of the switches whose series resistance is read."""
    return [data[name][end] for name in SWITCHES for end in ("drain", "source") if "drain" in data[name]]


def wire_estimates(path):
    """The cwire_ lines of a cell: capacitance to ground by node, and couplings by node pair, in F."""
    ground, coupling = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].lower().startswith("cwire_"):
            continue
        a, b, value = fields[1], fields[2], spice_number(fields[3])
        if b in GROUND:
            ground[a] = ground.get(a, 0.0) + value
        elif a in GROUND:
            ground[b] = ground.get(b, 0.0) + value
        else:
            pair = tuple(sorted((a, b)))
            coupling[pair] = coupling.get(pair, 0.0) + value
    return ground, coupling


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise SizingError(f"{text!r} has an unknown scale")
    return float(match.group(1)) * scale[suffix]


# Corners

def limits_corners():
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{LIMITS}: {error}") from error
    return {corner["name"]: corner for corner in corners}


def record_corner(data, corners):
    """The limits' corner that the record's operating point names, checked against it."""
    name = data.get("corner", "tt")
    if name not in corners:
        raise SizingError(f"the record's corner {name!r} is not in {LIMITS.name}")
    corner = corners[name]
    if (float(data.get("vdd", corner["vdd"])) != float(corner["vdd"])
            or float(data.get("temperature", corner["temp"])) != float(corner["temp"])):
        raise SizingError(f"the record's supply and temperature differ from corner {name}")
    return corner


# Operating point

def core_instance(code, vdd):
    """The core's instance line, and the step levels for the variant's core."""
    if code is None:
        return ["xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd vss tavbuf_core"]
    return step_levels(code, vdd) + [
        "xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b charge",
        "+ step1 step1_b step2 step2_b step3 step3_b vdd vss tavbuf_pga_core"]


def sizing_deck(corner, core, top_wires, code=None):
    """Core, bias and preset at one corner, ports as in the S-parameter bench."""
    vdd = float(corner["vdd"])
    lines = [
        f"Tavbuf sizing operating point at {corner['name']}",
        corner_header(corner),
        f".include {core}",
        f".include {ROOT / 'cells' / 'tavbuf_bias.spice'}",
        f".include {ROOT / 'cells' / 'tavbuf_preset.spice'}",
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
        "xpreset rf_in tapx out_preset amp_on amp_on_b charge charge_b vdd vss tavbuf_preset",
        *core_instance(code, vdd),
        "",
        "* top-level wire estimate on core nets",
    ]
    for node, capacitance in top_wires.items():
        lines.append(f"ctop_{node} {node} vss {capacitance:g}")
    lines += [
        "",
        "* pads and ports",
        "cpad_in rf_in vss 1p",
        "cpad_out rf_out vss 1p",
        "vsrc_in src_in 0 dc 0 ac 1",
        "rsrc_in src_in port_in 50",
        "cblock_in port_in rf_in 1n",
        "cblock_out rf_out port_out 1n",
        "rload port_out 0 50",
        "",
    ]
    return "\n".join(lines)


def control_lines(data):
    lines = [".control", "op"]
    for name in TRANSISTORS + SWITCHES + GATE_DEVICES:
        spec = data[name]
        lines += [f"print {device_vector(spec['instance'], spec['model'], parameter)}"
                  for parameter in PARAMETERS]
    for instance, model in preset_devices(data) + step_devices(data) + branch_devices(data):
        lines += [f"print {device_vector(instance, model, parameter)}" for parameter in PARAMETERS]
    if "rf2_branch" in data:
        lines += [f"print {vector}" for vector in resistor_vectors(data["rf2_branch"]["resistor"])]
        lines += [f"print {capacitor_vector(instance)}" for instance in data["rf2_branch"]["capacitors"]]
    for instance, model, _ in decoupling_capacitors(data):
        lines += [f"print {device_vector(instance, model, parameter)}" for parameter in PARAMETERS]
    for name in RESISTORS:
        lines += [f"print {vector}" for instance in resistor_instances(data, name)
                  for vector in resistor_vectors(instance)]
    lines += [f"print {vector}" for part in data["gate"]["parts"]
              for vector in resistor_vectors(data["gate"]["resistor"], part)]
    lines += [f"print v({node})" for node in NODES + tuple(dict.fromkeys(terminal_nodes(data)))]
    lines += [
        "print i(vdd)",
        "ac dec 100 1meg 10g",
        "set wr_vecnames",
        "wrdata sizing_ac.txt v(src_in) v(port_out)",
        ".endc",
        ".end",
        "",
    ]
    return lines


def run_deck(data, corner, folder, core, top_wires, code=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "sizing_op.sp"
    deck.write_text(sizing_deck(corner, core, top_wires, code) + "\n".join(control_lines(data)))
    result_file = folder / "sizing_ac.txt"
    if result_file.exists():
        result_file.unlink()
    label = "" if code is None else f" at code {code}"
    progress(f"running ngspice on the core, bias and preset{label} at {corner['name']}, "
             f"{float(corner['vdd']):g} V, {float(corner['temp']):g} C")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / "sizing_op.log").write_text(log)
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


def device_values(values, instance, model):
    """One device's operating point, with BSIM4's intrinsic transcapacitances and overlaps summed."""
    read = {parameter: read_value(values, device_vector(instance, model, parameter))
            for parameter in PARAMETERS}
    read["c_gs"] = -read["cgs"] + read["cgso"]
    read["c_gd"] = -read["cgd"] + read["cgdo"]
    read["c_gb"] = -read["cgb"]
    read["c_db"] = read["capbd"]
    read["c_sb"] = read["capbs"]
    return read


def small_signal(data, values, code=None):
    """Per-device gm, gmb, gds and capacitances in F, and switch series resistance."""
    devices = {}
    for name in TRANSISTORS + SWITCHES + GATE_DEVICES:
        spec = data[name]
        read = device_values(values, spec["instance"], spec["model"])

        # Take the kit's drain and source resistance from the terminal drop
        read["r_series"] = 0.0
        if "drain" in spec:
            drain = read_value(values, f"v({spec['drain']})")
            terminal = abs(drain - read_value(values, f"v({spec['source']})"))
            read["r_series"] = max(terminal - abs(read["vds"]), 0.0) / abs(read["id"])
        devices[name] = read
    if code is not None:
        devices["m3"] = stage2_at_code(data, values, devices["m3"], code)
    return devices


def rf2_branch_at_code(data, values, temperature, code):
    """The switched RF2 branch at a code: its parts, and what it adds to the network.

    Closed, the branch is its resistor and the switches' 1 / gds in series beside RF2,
    with the capacitor taken as a short. Open, it hangs the code switch's drain junction and
    gate-drain overlap on rf_out through the resistor, taken here as on rf_out.
    """
    if "rf2_branch" not in data:
        return None
    branch = data["rf2_branch"]
    switches = [device_values(values, instance, model) for instance, model in branch_devices(data)]
    switch = switches[0]
    closed = code is not None and code >= int(branch["from_code"])
    found = {
        "closed": closed,
        "resistor": resistance(values, branch["resistor"], temperature),
        "switch": sum(1.0 / each["gds"] for each in switches),
        "capacitance": sum(read_value(values, capacitor_vector(instance)) for instance in branch["capacitors"]),
        "open_load": switch["c_db"] + switch["c_gd"],
    }
    found["series"] = found["resistor"] + found["switch"] if closed else math.inf
    return found


def stage2_at_code(data, values, main, code):
    """M3 at a gain code, as one device of the network.

    The amplifying parts give the gate transconductance, every part loads s3, so RS2
    is scaled by source_scale, and the gates of the parts out sit at AC ground. Each
    switch to tapx puts its gate, and while it is open its drain, on tapx.
    """
    if "steps" not in data:
        raise SizingError("the devices file has no steps, so it is not a record of the variant's core")
    steps = data["steps"]
    parts = [device_values(values, instance, steps["model"]) for instance in steps["parts"]]
    switches = [device_values(values, instance, steps["model"]) for instance in steps["switches"]]
    amplifying = [main] + [part for k, part in enumerate(parts, 1) if code < k]
    out = [part for k, part in enumerate(parts, 1) if code >= k]
    every = [main] + parts

    gm = sum(part["gm"] for part in amplifying)
    gm_total = sum(part["gm"] for part in every)
    combined = dict(main)
    combined.update({
        "gm": gm,
        "gmbs": sum(part["gmbs"] for part in every) * gm / gm_total,
        "gds": sum(part["gds"] for part in every),
        "c_gs": sum(part["c_gs"] for part in amplifying),
        "c_gd": sum(part["c_gd"] for part in amplifying),
        "c_gb": sum(part["c_gb"] for part in amplifying),
        "c_db": sum(part["c_db"] for part in every) + sum(part["c_gd"] for part in out),
        "c_sb": sum(part["c_sb"] for part in every) + sum(part["c_gs"] for part in out),
        "source_scale": gm_total / gm,
        "id_total": sum(abs(part["id"]) for part in every),
    })
    for k, switch in enumerate(switches, 1):
        closed = code < k
        combined["c_gb"] += switch["c_gs"] + switch["c_gb"] + (switch["c_gd"] if closed else switch["c_db"])
    return combined


def preset_capacitance(data, values):
    """The preset's load on rf_in: drain junction and gate-drain of its drivers, whole gate of its sense device."""
    total = 0.0
    for instance, model in (tuple(entry) for entry in data["preset"]["drains"]):
        device = device_values(values, instance, model)
        total += device["c_db"] + device["c_gd"]
    for instance, model in (tuple(entry) for entry in data["preset"]["gates"]):
        device = device_values(values, instance, model)
        total += device["c_gs"] + device["c_gd"] + device["c_gb"]
    return total


def decoupling(data, values):
    """MOS decoupling capacitance by node: the whole gate of each device named in the record."""
    found = {}
    for instance, model, node in decoupling_capacitors(data):
        device = device_values(values, instance, model)
        found[node] = found.get(node, 0.0) + device["c_gs"] + device["c_gd"] + device["c_gb"]
    return found


def resistance(values, instance, temperature, element="rsky130_fd_pr__res_generic_po"):
    """A resistor at the deck's temperature.

    ngspice reports r at the nominal temperature, so the temperature
    coefficients are applied here as ngspice applies them.
    """
    nominal, tc1, tc2 = (read_value(values, vector) for vector in resistor_vectors(instance, element))
    rise = temperature - NOMINAL_TEMPERATURE
    return nominal * (1.0 + tc1 * rise + tc2 * rise * rise)


def resistor_values(data, values, temperature):
    """Each core resistor, and the bias filter resistor under "gate"."""
    resistors = {name: sum(resistance(values, instance, temperature)
                           for instance in resistor_instances(data, name))
                 for name in RESISTORS}
    gate = data["gate"]
    resistors["gate"] = sum(resistance(values, gate["resistor"], temperature, part)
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


@dataclass(frozen=True)
class Wires:
    """Wire capacitance on the core's nodes, F: to ground by node, and couplings by node pair."""
    ground: dict
    coupling: dict
    preset: float = 0.0
    decoupling: dict = None

    def to_ground(self, node):
        return self.ground.get(node, 0.0)


COUPLINGS = {("d1", "rf_in"), ("d1", "s1")}


def open_branch_load(branch, wires):
    """The open RF2 branch on rf_out, as the capacitance that it shows there at 1 GHz.

    The bottom plate's wire estimate and the code switch's drain hang on rf_out through the
    branch resistor, with the large capacitor as a short. The loss that the resistor adds is
    left out.
    """
    plate = wires.to_ground("rf2_bottom") + branch["open_load"]
    product = GIGA * branch["resistor"] * plate
    return plate / (1.0 + product * product)


def network_for(devices, drawn, wires):
    """The meyer network of the core, drawn resistors plus their switches."""
    unknown = set(wires.coupling) - COUPLINGS
    if unknown:
        raise SizingError(f"the network has no place for wire couplings {sorted(unknown)}")
    decoupled = dict(wires.decoupling or {})
    if set(decoupled) - {"xcore.vdd_s1"}:
        raise SizingError(f"the network has no place for decoupling on {sorted(set(decoupled) - {'xcore.vdd_s1'})}")
    m1, mp1, m2, m3 = (devices[name] for name in TRANSISTORS)
    footers = footer_resistances(devices)
    total = {name: drawn[name] + footers.get(name, 0.0) for name in RESISTORS}
    pad = 1e-12
    termination = 50.0

    mute = sum(devices[name]["c_db"] + devices[name]["cgdo"] for name in ("mmn", "mmp"))

    # Put the switched RF2 branch beside RF2, or its open switch on rf_out
    branch = devices.get("rf2_branch")
    rf2 = total["rf2"]
    branch_load = 0.0
    if branch is not None and branch["closed"]:
        rf2 = 1.0 / (1.0 / rf2 + 1.0 / branch["series"])
    elif branch is not None:
        branch_load = open_branch_load(branch, wires)

    return meyer.Network(
        gm1=m1["gm"], gmb1=m1["gmbs"], gm2=m2["gm"], gm3=m3["gm"], gmb3=m3["gmbs"],
        ro1=1.0 / mp1["gds"], ro_m1=1.0 / m1["gds"], ro2=1.0 / m2["gds"], ro3=1.0 / m3["gds"],
        rh1=footers["stage-1 header"], gmp1=mp1["gm"], gmbp1=mp1["gmbs"],
        cgs_p1=mp1["c_gs"], cgd_p1=mp1["c_gd"], r_gate_p1=drawn["gate"],
        c_gate_p1=mp1["c_gb"] + sum(devices[name][part] for name in GATE_DEVICES
                                    for part in ("c_gs", "c_gd", "c_gb")),
        rs1=total["rs1"], rf2=rf2, rdd2=total["rdd2"], rf1=total["rf1"],
        rs2=total["rs2"] * m3.get("source_scale", 1.0), rdd1=total["rdd1"], rb2=total["rb2"], rpu=total["rpu"],
        rs=termination, rl=termination,
        cgs1=m1["c_gs"], cgd1=m1["c_gd"] + wires.coupling.get(("d1", "rf_in"), 0.0),
        cgs2=m2["c_gs"] + m2["c_gb"], cgd2=m2["c_gd"],
        cgs3=m3["c_gs"], cgd3=m3["c_gd"],
        c_in=pad + wires.to_ground("rf_in") + m1["c_gb"] + wires.preset,
        c_source1=m1["c_sb"] + wires.to_ground("s1"),
        c_drain1=m1["c_db"] + mp1["c_db"] + wires.to_ground("d1"),
        c_drain_source1=wires.coupling.get(("d1", "s1"), 0.0),
        c_header1=decoupled.get("xcore.vdd_s1", 0.0),
        c_tap=m2["c_db"] + m3["c_gb"] + wires.to_ground("tapx"),
        c_source3=m3["c_sb"],
        c_out=pad + wires.to_ground("rf_out") + m3["c_db"] + mute + branch_load,
        tap="gate")


def newton(residual, start, failure):
    """Solve residual(log values) = 0 from start, in log space."""
    x = np.log(np.array(start, dtype=float))
    size = x.size
    for _ in range(60):
        f = residual(x)
        if np.max(np.abs(f)) < 1e-9:
            return np.exp(x)
        jacobian = np.empty((size, size))
        for j in range(size):
            step = np.zeros(size)
            step[j] = 1e-6
            jacobian[:, j] = (residual(x + step) - f) / 1e-6
        try:
            delta = np.linalg.solve(jacobian, -f)
        except np.linalg.LinAlgError as error:
            raise SizingError("the sizing equations are singular at these devices") from error
        x = x + np.clip(delta, -0.5, 0.5)
    raise SizingError(failure)


def checked(drawn, values):
    resistors = {**drawn, **dict(zip(SOLVED, values))}
    if not all(1.0 < resistors[name] < 1e5 for name in SOLVED):
        raise SizingError(f"resistors out of range: {resistors}")
    return resistors


def solve(devices, drawn, wires, target_s21_db=14.0, target_loop_gain=1.0, port=50.0):
    """The paper's flow: RS1, RF2, RDD2 and RF1 for T = 1 by the equations, the rest as drawn."""

    def residual(log_values):
        resistors = {**drawn, **dict(zip(SOLVED, np.exp(log_values)))}
        response = meyer.analyse(network_for(devices, resistors, wires))
        return np.array([
            math.log(response.input_resistance / port),
            math.log(response.output_resistance / port),
            math.log(response.loop_gain / target_loop_gain),
            math.log10(response.s21_dc) - target_s21_db / 20.0,
        ])

    failure = "no resistor set meets T = 1, S21 and both port matches by the equations"
    try:
        values = newton(residual, [drawn[name] for name in SOLVED], failure)
    except SizingError as error:
        raise SizingError(failure) from error
    return checked(drawn, values)


def solve_flat(devices, drawn, wires, target_s21_db=14.0, port=50.0):
    """RS1, RF2, RDD2 and RF1 for Q = 0.707 of the nodal solution, 50-ohm ports and the target S21."""

    def residual(log_values):
        resistors = {**drawn, **dict(zip(SOLVED, np.exp(log_values)))}
        figures = meyer.nodal_analyse(network_for(devices, resistors, wires))
        return np.array([
            math.log(figures.input_resistance / port),
            math.log(figures.output_resistance / port),
            math.log(figures.response_q / FLAT_Q),
            math.log10(figures.s21_dc) - target_s21_db / 20.0,
        ])

    values = newton(residual, [drawn[name] for name in SOLVED],
                    "no resistor set meets Q = 0.707, S21 and both port matches on the nodal solution")
    return checked(drawn, values)


def dc_levels(network, devices, supply, rf2=None):
    """V_S1 and V_out from I1, I3 and RF2's DC current.

    V_S1 = (RS1 || RF2) I1 + beta_V V_out, the output node loaded by RDD2 and M3. Give
    rf2 where the network's RF2 holds a branch that carries no DC.
    """
    n = network
    rf2 = n.rf2 if rf2 is None else rf2
    i1 = abs(devices["m1"]["id"])
    i3 = devices["m3"].get("id_total", abs(devices["m3"]["id"]))
    matrix = np.array([[1.0 / n.rs1 + 1.0 / rf2, -1.0 / rf2],
                       [-1.0 / rf2, 1.0 / n.rdd2 + 1.0 / rf2]])
    source, out = np.linalg.solve(matrix, np.array([i1, supply / n.rdd2 - i3]))
    return source, out


def input_level(network, tap, supply):
    """V_in = (V_x Rpu + V_dd RF1) / (Rpu + RF1), the pull-up into RF1."""
    n = network
    return (tap * n.rpu + supply * n.rf1) / (n.rpu + n.rf1)


# One corner

FREQUENCY = np.logspace(6, 10, 1601)


def figures_of(frequency, s21):
    return {
        "s21_100m_db": float(measure.value_at(frequency, measure.db(s21), 100e6)),
        "bw_mhz": measure.bandwidth(frequency, s21) / 1e6,
        "peaking_db": measure.peaking(frequency, s21),
    }


@dataclass
class Point:
    """One corner's operating point, network and predictions."""
    corner: dict
    values: dict
    devices: dict
    drawn: dict
    wires: Wires
    network: meyer.Network
    response: meyer.Response
    nodal: meyer.NodalFigures
    paper: dict
    both: dict
    exact: dict
    deck: dict


def simulate(data, corner, folder, core, code=None):
    """Run the deck at one corner, and at a code for the variant's core, and predict the core there."""
    core_ground, core_coupling = wire_estimates(core)
    top_ground, top_coupling = wire_estimates(ROOT / "cells" / ("tavbuf.spice" if code is None else "tavbuf_pga.spice"))
    core_nodes = ("rf_in", "rf_out", "tapx")
    top_wires = {node: value for node, value in top_ground.items() if node in core_nodes}
    ground = dict(core_ground)
    for node, value in top_wires.items():
        ground[node] = ground.get(node, 0.0) + value

    values = run_deck(data, corner, folder, core, top_wires, code)
    devices = small_signal(data, values, code)
    branch = rf2_branch_at_code(data, values, float(corner["temp"]), code)
    if branch is not None:
        devices["rf2_branch"] = branch
    drawn = resistor_values(data, values, float(corner["temp"]))
    wires = Wires(ground, core_coupling, preset_capacitance(data, values), decoupling(data, values))
    network = network_for(devices, drawn, wires)
    response = meyer.analyse(network)
    nodal = meyer.nodal_analyse(network)
    deck_frequency, deck_columns = wrdata.read(Path(folder) / "sizing_ac.txt", complex_values=True,
                                               names=["v(src_in)", "v(port_out)"], scale="frequency")
    return Point(corner, values, devices, drawn, wires, network, response, nodal,
                 figures_of(FREQUENCY, response.s21(FREQUENCY)),
                 figures_of(FREQUENCY, response.s21_both_loops(FREQUENCY)),
                 figures_of(FREQUENCY, meyer.nodal_response(network, FREQUENCY)),
                 figures_of(deck_frequency, 2.0 * deck_columns[1] / deck_columns[0]))


# Tables

def table(header, rows):
    print()
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")


def response_rows(response, figures):
    return [
        ("loop gain T", f"{response.loop_gain:.3f}"),
        ("shunt loop gain T_sh", f"{response.shunt_loop_gain:.3f}"),
        ("shunt loop gain A_x", f"{response.current_loop_gain:.3f}"),
        ("open-loop gain A", f"{response.voltage_gain:.2f}"),
        ("w0, (19) (GHz)", f"{response.omega0 / GIGA:.3f}"),
        ("Q, (20)", f"{response.q:.3f}"),
        ("Q, (20) with T + T_sh", f"{response.q_both:.3f}"),
        ("stage pole 1, (21) (GHz)", f"{response.omega1 / GIGA:.3f}"),
        ("stage pole 2, (27) (GHz)", f"{response.omega2 / GIGA:.3f}"),
        ("output-node pole (GHz)", f"{response.omega3 / GIGA:.3f}"),
        ("S21 at 100 MHz (dB)", f"{figures['s21_100m_db']:.2f}"),
        ("bandwidth (MHz)", f"{figures['bw_mhz']:.0f}"),
        ("peaking (dB)", f"{figures['peaking_db']:.2f}"),
        ("input resistance (ohm)", f"{response.input_resistance:.1f}"),
        ("output resistance (ohm)", f"{response.output_resistance:.1f}"),
    ]


def nodal_rows(nodal, figures):
    return [
        ("loop gain T", f"{nodal.loop_gain:.3f}"),
        ("shunt loop gain T_sh", f"{nodal.shunt_loop_gain:.3f}"),
        ("open-loop gain A", f"{nodal.voltage_gain:.2f}"),
        ("w0 (GHz)", f"{nodal.omega0 / GIGA:.3f}"),
        ("Q of the lowest pair", f"{nodal.q:.3f}"),
        ("Q of the response", f"{nodal.response_q:.3f}"),
        ("stage pole 1 (GHz)", f"{nodal.omega1 / GIGA:.3f}"),
        ("stage pole 2 (GHz)", f"{nodal.omega2 / GIGA:.3f}"),
        ("output-node pole (GHz)", f"{nodal.omega3 / GIGA:.3f}"),
        ("S21 at 100 MHz (dB)", f"{figures['s21_100m_db']:.2f}"),
        ("bandwidth (MHz)", f"{figures['bw_mhz']:.0f}"),
        ("peaking (dB)", f"{figures['peaking_db']:.2f}"),
        ("input resistance (ohm)", f"{nodal.input_resistance:.1f}"),
        ("output resistance (ohm)", f"{nodal.output_resistance:.1f}"),
    ]


def ghz(omega):
    return f"{omega / GIGA:.3f}"


def side_by_side(point, compare=None):
    """The paper's equations, the same with both loops, the nodal solution and ngspice."""
    r, n = point.response, point.nodal
    rows = []
    for name, label, fmt in (("s21_100m_db", "S21 at 100 MHz (dB)", "{:.2f}"),
                             ("bw_mhz", "bandwidth (MHz)", "{:.0f}"),
                             ("peaking_db", "peaking (dB)", "{:.2f}")):
        row = [label, fmt.format(point.paper[name]), fmt.format(point.both[name]),
               fmt.format(point.exact[name]), fmt.format(point.deck[name])]
        if compare is not None:
            row.append(fmt.format(compare[name]))
        rows.append(row)
    extra = [""] if compare is not None else []
    rows += [
        ["loop gain T", f"{r.loop_gain:.3f}", f"{r.loop_gain:.3f}", f"{n.loop_gain:.3f}", ""] + extra,
        ["shunt loop gain T_sh", "", f"{r.shunt_loop_gain:.3f}", f"{n.shunt_loop_gain:.3f}", ""] + extra,
        ["open-loop gain A", f"{r.voltage_gain:.2f}", f"{r.voltage_gain:.2f}", f"{n.voltage_gain:.2f}", ""] + extra,
        ["w0 (GHz), (19) and the lowest pair", ghz(r.omega0), ghz(r.omega0_both), ghz(n.omega0), ""] + extra,
        ["Q, (20) and the lowest pair", f"{r.q:.3f}", f"{r.q_both:.3f}", f"{n.q:.3f}", ""] + extra,
        ["Q of the response", "", "", f"{n.response_q:.3f}", ""] + extra,
        ["stage pole 1 (GHz), (21) and open network", ghz(r.omega1), ghz(r.omega1), ghz(n.omega1), ""] + extra,
        ["stage pole 2 (GHz), (27) and open network", ghz(r.omega2), ghz(r.omega2), ghz(n.omega2), ""] + extra,
        ["output-node pole (GHz)", ghz(r.omega3), ghz(r.omega3), ghz(n.omega3), ""] + extra,
        ["input-node pole (GHz)", ghz(r.omega_in), ghz(r.omega_in), ghz(n.omega_in), ""] + extra,
        ["input resistance (ohm)", f"{r.input_resistance:.1f}", f"{r.input_resistance:.1f}",
         f"{n.input_resistance:.1f}", ""] + extra,
        ["output resistance (ohm)", f"{r.output_resistance:.1f}", f"{r.output_resistance:.1f}",
         f"{n.output_resistance:.1f}", ""] + extra,
    ]
    header = ["figure", "paper's equations", "with the shunt loop", "nodal", "sizing deck"]
    if compare is not None:
        header.append("signoff sp")
    table(header, rows)
    print()
    print("Closed-loop poles of the lowest pair (GHz): "
          + ", ".join(f"{p.real / GIGA:.3f}{p.imag / GIGA:+.3f}j" for p in n.closed_poles))


def device_tables(point):
    devices, network = point.devices, point.network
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
          [("rf_in (pad, wire, M1's gate to bulk, preset)", f"{network.c_in * 1e15:.0f}"),
           ("  of it the preset's drivers and sense gate", f"{point.wires.preset * 1e15:.0f}"),
           ("s1", f"{network.c_source1 * 1e15:.0f}"),
           ("d1 with MP1's drain junction", f"{network.c_drain1 * 1e15:.0f}"),
           ("d1 to s1 (wire)", f"{network.c_drain_source1 * 1e15:.0f}"),
           ("d1 to rf_in (M1's gate-drain and wire)", f"{network.cgd1 * 1e15:.0f}"),
           ("MP1's gate to d1", f"{network.cgd_p1 * 1e15:.0f}"),
           ("MP1's gate to AC ground with the filter", f"{(network.c_gate_p1 + network.cgs_p1) * 1e15:.0f}"),
           ("stage-1 supply decoupling", f"{network.c_header1 * 1e15:.0f}"),
           ("tapx", f"{network.c_tap * 1e15:.0f}"),
           ("s3", f"{network.c_source3 * 1e15:.0f}"),
           ("rf_out", f"{network.c_out * 1e15:.0f}")])


# Report at one corner

def levels_against_code0(points):
    """Rows of each DC level at the code and at code 0, and the names of those outside tolerance."""
    rows, outside = [], []
    for label, node, tolerance in LEVELS:
        at_code, at_zero = (read_value(point.values, f"v({node})") for point in points)
        difference = at_code - at_zero
        mark = "" if abs(difference) <= tolerance else " *"
        if mark:
            outside.append(label)
        rows.append((label, f"{at_code:.4f}", f"{at_zero:.4f}", f"{difference * 1e3:+.1f}{mark}",
                     f"{tolerance * 1e3:.0f}"))
    return rows, outside


def switch_rows(data, values, code):
    """On-resistance of each closed switch to tapx against its part's gate at 1 GHz."""
    steps = data["steps"]
    rows = []
    for k, (part, switch) in enumerate(zip(steps["parts"], steps["switches"]), 1):
        if code >= k:
            rows.append((switch.split(".")[-1], "open", ""))
            continue
        gate = device_values(values, part, steps["model"])
        closed = device_values(values, switch, steps["model"])
        capacitance = gate["c_gs"] + gate["c_gd"] + gate["c_gb"]
        rows.append((switch.split(".")[-1], f"{1.0 / closed['gds']:.1f}",
                     f"{1.0 / (2.0 * math.pi * 1e9 * capacitance):.0f}"))
    return rows


def branch_rows(branch):
    """The switched RF2 branch's parts, its switch against a tenth of its resistor, and its state."""
    reactance = 1.0 / (2.0 * math.pi * 10e6 * branch["capacitance"])
    return [("state", "closed" if branch["closed"] else "open"),
            ("resistor (ohm)", f"{branch['resistor']:.1f}"),
            ("switches, 1 / gds in series (ohm)", f"{branch['switch']:.1f}"),
            ("  a tenth of the resistor (ohm)", f"{branch['resistor'] / 10.0:.1f}"),
            ("capacitor (pF)", f"{branch['capacitance'] * 1e12:.1f}"),
            ("  its reactance at 10 MHz (ohm)", f"{reactance:.0f}"),
            ("open switch's load on rf_out (fF)", f"{branch['open_load'] * 1e15:.1f}")]


def report(arguments, data, corners):
    corner = corners[arguments.corner] if arguments.corner else record_corner(data, corners)
    at_record = corner["name"] == record_corner(data, corners)["name"]
    core = Path(arguments.core).resolve()
    code = arguments.code
    folder = Path(arguments.work) if code is None else Path(arguments.work) / f"code{code}"
    point = simulate(data, corner, folder, core, code)
    if at_record:
        check_record(data, point.devices, point.drawn)
    device_tables(point)

    compare = None
    if arguments.compare:
        progress(f"comparing with {arguments.compare}")
        compare = read_figures(arguments.compare)
        for name in point.exact:
            if name not in compare:
                raise SizingError(f"{arguments.compare} has no {name}")
    side_by_side(point, compare)

    # DC levels
    devices, network, values = point.devices, point.network, point.values
    vdd = float(corner["vdd"])
    supply_s2 = vdd - abs(devices["mh2"]["id"]) * switch_resistance(devices["mh2"])
    source, out = dc_levels(network, devices, supply_s2, point.drawn["rf2"])
    level = input_level(network, read_value(values, "v(tapx)"), vdd)
    table(("DC level (V)", "predicted", "operating point"),
          [("V_S1 with RF2's DC current", f"{source:.3f}", f"{read_value(values, 'v(xcore.s1)'):.3f}"),
           ("V_out", f"{out:.3f}", f"{read_value(values, 'v(rf_out)'):.3f}"),
           ("V_in with the pull-up's current in RF1", f"{level:.3f}",
            f"{read_value(values, 'v(rf_in)'):.3f}"),
           ("tapx", "", f"{read_value(values, 'v(tapx)'):.3f}"),
           ("d1", "", f"{read_value(values, 'v(xcore.d1)'):.3f}"),
           ("supply current (mA)", "", f"{-read_value(values, 'i(vdd)') * 1e3:.2f}")])

    if code is not None:
        table(("switch to tapx", "on-resistance, 1 / gds (ohm)", "its part's gate at 1 GHz (ohm)"),
              switch_rows(data, values, code))
        if "rf2_branch" in devices:
            table(("switched RF2 branch", f"code {code}"), branch_rows(devices["rf2_branch"]))
        reference = point if code == 0 else simulate(data, corner, Path(arguments.work) / "code0", core, 0)
        rows, outside = levels_against_code0((point, reference))
        table((f"DC level at {corner['name']} (V)", f"code {code}", "code 0", "difference (mV)",
               "tolerance (mV)"), rows)
        for label in outside:
            progress(f"DC level outside tolerance: {label} at code {code}")
        progress("resistors are solved for the fixed core only, the variant keeps them at every code")
        progress("done")
        return

    if not at_record:
        progress("resistors are solved at the record's corner only")
        progress("done")
        return

    # Solve the resistors both ways
    progress(f"solving {', '.join(name.upper() for name in SOLVED)} for T = 1 by the equations, "
             f"50-ohm ports and S21 = {arguments.s21:g} dB")
    try:
        paper_resistors = solve(devices, point.drawn, point.wires, target_s21_db=arguments.s21)
    except SizingError as error:
        paper_resistors = None
        progress(f"the paper's flow has no solution at these devices: {error}")
    progress(f"solving {', '.join(name.upper() for name in SOLVED)} for Q = 0.707 on the nodal solution, "
             f"50-ohm ports and S21 = {arguments.s21:g} dB")
    flat_resistors = solve_flat(devices, point.drawn, point.wires, target_s21_db=arguments.s21)
    flat_network = network_for(devices, flat_resistors, point.wires)
    flat = meyer.nodal_analyse(flat_network)

    footers = footer_resistances(devices)
    rows = []
    for name in RESISTORS:
        footer = f"{footers[name]:.1f}" if name in footers else ""
        paper_value = "none" if paper_resistors is None else f"{paper_resistors[name]:.1f}"
        rows.append((name.upper(), f"{point.drawn[name]:.1f}", footer,
                     paper_value if name in SOLVED else "kept",
                     f"{flat_resistors[name]:.1f}" if name in SOLVED else "kept"))
    table(("resistor", "in the cell (ohm)", "switch (ohm)", "solved, T = 1 by the equations (ohm)",
           "solved, Q = 0.707 nodal (ohm)"), rows)
    if paper_resistors is not None:
        paper = meyer.analyse(network_for(devices, paper_resistors, point.wires))
        table(("figure", "solved"),
              response_rows(paper, figures_of(FREQUENCY, paper.s21(FREQUENCY))))
    table(("figure", "solved for Q = 0.707, nodal"),
          nodal_rows(flat, figures_of(FREQUENCY, meyer.nodal_response(flat_network, FREQUENCY))))

    if not 0.8 < point.nodal.omega1 / point.nodal.omega2 < 1.25:
        progress("stage poles differ by more than 25%, so Q is not 0.707 at T + T_sh = 1")
    progress("done")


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


# Report at five corners

def corner_report(arguments, data, corners):
    core = Path(arguments.core).resolve()
    names = list(corners)
    typical = record_corner(data, corners)["name"]
    if typical not in names:
        raise SizingError(f"no corner {typical} to take the open-loop gain window from")
    code = arguments.code

    def folder(name, at):
        return Path(arguments.work) / (name if at is None else f"code{at}_{name}")

    runs = [(name, code) for name in names]
    if code not in (None, 0):
        runs += [(name, 0) for name in names]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda run: simulate(data, corners[run[0]], folder(*run), core, run[1]), runs))
    points = dict(zip(names, found[:len(names)]))
    references = dict(zip(names, found[len(names):])) if code not in (None, 0) else points
    reference = points[typical].nodal.voltage_gain

    def row(label, get):
        return [label] + [get(points[name]) for name in names]

    rows = [
        row("stage-1 current (mA)", lambda p: f"{abs(p.devices['m1']['id']) * 1e3:.2f}"),
        row("supply current (mA)", lambda p: f"{-read_value(p.values, 'i(vdd)') * 1e3:.2f}"),
        row("open-loop gain A, equations", lambda p: f"{p.response.voltage_gain:.2f}"),
        row("open-loop gain A, nodal", lambda p: f"{p.nodal.voltage_gain:.2f}"),
        row("  from typical (%)", lambda p: f"{(p.nodal.voltage_gain / reference - 1.0) * 100.0:+.0f}"),
        row("loop gain T, equations", lambda p: f"{p.response.loop_gain:.3f}"),
        row("loop gain T, nodal", lambda p: f"{p.nodal.loop_gain:.3f}"),
        row("shunt loop gain T_sh, equations", lambda p: f"{p.response.shunt_loop_gain:.3f}"),
        row("shunt loop gain T_sh, nodal", lambda p: f"{p.nodal.shunt_loop_gain:.3f}"),
        row("stage pole 1 (GHz), (21)", lambda p: ghz(p.response.omega1)),
        row("stage pole 1 (GHz), nodal", lambda p: ghz(p.nodal.omega1)),
        row("stage pole 2 (GHz), (27)", lambda p: ghz(p.response.omega2)),
        row("stage pole 2 (GHz), nodal", lambda p: ghz(p.nodal.omega2)),
        row("output-node pole (GHz), equations", lambda p: ghz(p.response.omega3)),
        row("output-node pole (GHz), nodal", lambda p: ghz(p.nodal.omega3)),
        row("w0 (GHz), (19)", lambda p: ghz(p.response.omega0)),
        row("w0 (GHz), (19) with T + T_sh", lambda p: ghz(p.response.omega0_both)),
        row("w0 (GHz), nodal", lambda p: ghz(p.nodal.omega0)),
        row("Q, (20)", lambda p: f"{p.response.q:.3f}"),
        row("Q, (20) with T + T_sh", lambda p: f"{p.response.q_both:.3f}"),
        row("Q of the lowest pair, nodal", lambda p: f"{p.nodal.q:.3f}"),
        row("Q of the response, nodal", lambda p: f"{p.nodal.response_q:.3f}"),
        row("T + T_sh, nodal", lambda p: f"{p.nodal.total_loop_gain:.3f}"),
        row("S21 at 100 MHz (dB), nodal", lambda p: f"{p.exact['s21_100m_db']:.2f}"),
        row("S21 at 100 MHz (dB), sizing deck", lambda p: f"{p.deck['s21_100m_db']:.2f}"),
        row("bandwidth (MHz), nodal", lambda p: f"{p.exact['bw_mhz']:.0f}"),
        row("bandwidth (MHz), sizing deck", lambda p: f"{p.deck['bw_mhz']:.0f}"),
        row("peaking (dB), nodal", lambda p: f"{p.exact['peaking_db']:.2f}"),
        row("peaking (dB), sizing deck", lambda p: f"{p.deck['peaking_db']:.2f}"),
        row("input resistance (ohm), nodal", lambda p: f"{p.nodal.input_resistance:.1f}"),
        row("output resistance (ohm), nodal", lambda p: f"{p.nodal.output_resistance:.1f}"),
    ]
    if code is not None and "rf2_branch" in points[typical].devices:
        rows.append(row("RF2 branch switches, 1 / gds (ohm)",
                        lambda p: f"{p.devices['rf2_branch']['switch']:.1f}"))
        rows.append(row("  a tenth of its resistor (ohm)",
                        lambda p: f"{p.devices['rf2_branch']['resistor'] / 10.0:.1f}"))
    if code is not None:
        for label, node, tolerance in LEVELS:
            rows.append(row(f"{label} (V)", lambda p, node=node: f"{read_value(p.values, f'v({node})'):.4f}"))
            rows.append([f"  from code 0 (mV), within {tolerance * 1e3:.0f}"]
                        + [f"{(read_value(points[name].values, f'v({node})') - read_value(references[name].values, f'v({node})')) * 1e3:+.1f}"
                           for name in names])
    table(["figure"] + names, rows)

    # Judge the plan's budgets on the nodal solution
    misses = []
    for name, p in points.items():
        floor = POLE_TYPICAL_GHZ if name == typical else POLE_CORNER_GHZ
        for label, omega in (("stage pole 1", p.nodal.omega1), ("stage pole 2", p.nodal.omega2)):
            if omega / GIGA < floor:
                misses.append(f"{label} at {name} is {omega / GIGA:.2f} GHz, under {floor:g}")
        if code is not None:
            _, outside = levels_against_code0((p, references[name]))
            misses += [f"{label} at {name} is outside its tolerance from code 0" for label in outside]
        branch = p.devices.get("rf2_branch")
        if branch is not None and branch["closed"] and branch["switch"] > branch["resistor"] / 10.0:
            misses.append(f"the RF2 branch switches at {name} are {branch['switch']:.1f} ohms, over a tenth of its resistor")
        if code in (None, 0) and abs(p.nodal.voltage_gain / reference - 1.0) > GAIN_WINDOW:
            misses.append(f"A at {name} is {(p.nodal.voltage_gain / reference - 1.0) * 100:+.0f}% from typical")
    if points[typical].nodal.omega3 / GIGA < OUTPUT_POLE_GHZ:
        misses.append(f"output-node pole at {typical} under {OUTPUT_POLE_GHZ:g} GHz")
    print()
    for line in misses:
        progress(f"budget missed: {line}")
    if not misses:
        progress("stage poles, output pole and open-loop gain window within the plan's budgets")
    progress("done")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Size Tavbuf's feedback resistors.")
    parser.add_argument("--devices", help="devices file, sizing/devices.toml or with --code " + VARIANT_DEVICES)
    parser.add_argument("--core", help="core cell to size, cells/tavbuf_core.spice or with --code the variant's")
    parser.add_argument("--code", type=int, choices=CODES, help="gain code of Tavbuf-PGA's core")
    parser.add_argument("--corner", help="corner of signoff/tavbuf.limits.toml, by default the record's")
    parser.add_argument("--corners", action="store_true", help="print poles, T and Q at every corner")
    parser.add_argument("--compare", help="sp figures file of 'name = number' lines")
    parser.add_argument("--work", default="build/sizing", help="folder for the decks and their logs")
    parser.add_argument("--s21", type=float, default=14.0, help="target S21 in dB")
    arguments = parser.parse_args(argv)
    variant = arguments.code is not None
    if arguments.devices is None:
        arguments.devices = VARIANT_DEVICES if variant else "sizing/devices.toml"
    if arguments.core is None:
        arguments.core = str(VARIANT_CORE if variant else ROOT / "cells" / "tavbuf_core.spice")
    try:
        progress(f"reading {arguments.devices}")
        data = load_devices(arguments.devices)
        corners = limits_corners()
        if arguments.corner and arguments.corner not in corners:
            raise SizingError(f"no corner {arguments.corner!r} in {LIMITS.name}: {', '.join(corners)}")
        if arguments.corners:
            corner_report(arguments, data, corners)
        else:
            report(arguments, data, corners)
    except (SizingError, measure.MeasureError, wrdata.WrdataError, ValueError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
