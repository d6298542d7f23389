"""Noise-figure post step"""

import argparse
import os
from pathlib import Path

from . import measure, wrdata
from .post import main_guard, report, run_dir

# Total output noise, then the source resistor's share
NAMES = ("onoise_spectrum", "onoise_rsrc_in")

# Every device's output noise, as `setplot noise1` and `wrdata ... all` write it
DEVICES_FILE = "noise_devices.txt"
SOURCE = "onoise_rsrc_in"
TOTAL = "onoise_spectrum"

# Parts of a MOS's output noise that ngspice lists beside its total
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_PARTS = ("_thermal", "_1overf")

# Blocks in the order they are printed
BLOCKS = ("source", "m1_channel", "m1_flicker", "mp1", "rs1", "rf1", "rf2", "rdd1", "rdd2", "m2", "m3",
          "rest")

# Resistor chains by the nets at their two ends
# A chain runs through nets that only resistors touch, as the extraction's
# segments and the RF2 units do.
CHAINS = {
    frozenset({"tapx", "rf_in"}): "rf1",
    frozenset({"rf_out", "s1"}): "rf2",
    frozenset({"s1", "s1_foot"}): "rs1",
    frozenset({"vdd_s1", "d1"}): "rdd1",
    frozenset({"vdd_s2", "rf_out"}): "rdd2",
}

# Agreement asked of the shares' sum with the noise factor
SUM_TOLERANCE = 0.01


def figures(folder, core="xdut.xcore", subckt="tavbuf_core", netlist="cells.spice"):
    frequency, (total, source) = wrdata.read(folder / "noise.txt", names=NAMES, scale="frequency")
    if len(frequency) != 1 or abs(frequency[0] - 300e6) > 1.0:
        raise measure.MeasureError(f"noise.txt must hold one point at 300 MHz, not {list(frequency)}")
    result = {"nf_300m_db": measure.noise_figure(total[0], source[0])}

    # Read every device's density and the core's devices
    densities = read_devices(folder / DEVICES_FILE)
    for name, value in zip(NAMES, (total[0], source[0])):
        if abs(densities[name] / value - 1.0) > 1e-6:
            raise measure.MeasureError(f"{DEVICES_FILE} gives {name} = {densities[name]:g}, noise.txt {value:g}")
    devices = core_devices(folder / netlist, subckt)
    shares = noise_shares(densities, devices, core)
    result["noise_factor"] = (total[0] / source[0]) ** 2
    result.update({f"noise_share_{block}": shares[block] for block in BLOCKS})
    return result


def read_devices(path):
    """Output noise densities at the one frequency, by vector name."""
    try:
        with open(path, encoding="ascii") as handle:
            names = handle.readline().split()
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from error
    if len(names) < 3 or names[0] != "frequency":
        raise measure.MeasureError(f"{path}: header must name the frequency, then the vectors")
    frequency, vectors = wrdata.read(path, names=names[1:], single_scale=True, scale="frequency")
    if len(frequency) != 1 or abs(frequency[0] - 300e6) > 1.0:
        raise measure.MeasureError(f"{path} must hold one point at 300 MHz, not {list(frequency)}")
    densities = {name.lower(): float(vector[0]) for name, vector in zip(names[1:], vectors)}
    for name in (TOTAL, SOURCE):
        if name not in densities:
            raise measure.MeasureError(f"{path} holds no {name}")
    return densities


def device_totals(densities):
    """Each device's total output noise power, and each MOS's flicker part, by instance path.

    A MOS total is onoise.m.PATH.MODEL, a resistor's in a subcircuit
    onoise_r.PATH.NAME, where a kit resistor of two bodies gives two names,
    and a top-level device's onoise_NAME. Parts are left out, and so are the
    source resistor and the output total.
    """
    totals = {}
    flicker = {}
    for name, value in densities.items():
        if name.startswith("onoise.m."):
            words = name[len("onoise.m."):].split(".")
            if words[-1] in MOS_PARTS:
                if words[-1] == "1overf":
                    flicker[".".join(words[:-2])] = value * value
                continue
            path = ".".join(words[:-1])
        elif name.startswith("onoise_r."):
            if name.endswith(RESISTOR_PARTS):
                continue
            path = ".".join(name[len("onoise_r."):].split(".")[:-1])
        elif name.startswith("onoise_") and name not in (TOTAL, SOURCE):
            if name.endswith(RESISTOR_PARTS) or name.startswith(SOURCE):
                continue
            path = name[len("onoise_"):]
        elif name.startswith("onoise") and name not in (TOTAL, SOURCE):
            raise measure.MeasureError(f"cannot read the noise vector {name}")
        else:
            continue
        if not path:
            raise measure.MeasureError(f"cannot find the instance of {name}")
        totals[path] = totals.get(path, 0.0) + value * value
    return totals, flicker


def core_devices(path, subckt):
    """Instance name (lower case) to (kind, nets) for each device of the core's subcircuit.

    kind is "nfet", "pfet" or "resistor"; a MOS's nets are drain, gate,
    source and body, a resistor's its two ends.
    """
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from error

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Take the core's instances
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        model = nodes.pop() if nodes else ""
        if "fet" in model and len(nodes) == 4:
            devices[keyword] = ("pfet" if "pfet" in model else "nfet", tuple(nodes))
        elif "res_" in model and len(nodes) in (2, 3):
            devices[keyword] = ("resistor", tuple(nodes[:2]))
        elif "cap_" in model:
            continue
        else:
            raise measure.MeasureError(f"{path}: cannot read the device {words[0]} of {subckt}")
    if not devices:
        raise measure.MeasureError(f"{path}: no subcircuit {subckt} with devices")
    return devices


def classify(devices):
    """Block of each core device, by its nets."""
    blocks = {}

    # Name the transistors by gate and drain
    # The variant's parts of M3 are driven from their own gates, so M3 is also
    # any device between rf_out and s3.
    for name, (kind, nets) in devices.items():
        if kind == "resistor":
            continue
        drain, gate, source, _ = nets
        if kind == "nfet" and gate == "rf_in" and "d1" in (drain, source):
            blocks[name] = "m1"
        elif kind == "pfet" and gate == "pbias":
            blocks[name] = "mp1"
        elif gate == "d1":
            blocks[name] = "m2"
        elif "rf_out" in (drain, source) and (gate == "tapx" or "s3" in (drain, source)):
            blocks[name] = "m3"
        elif "s1_foot" in (drain, source):
            blocks[name] = "rs1"
        else:
            blocks[name] = "rest"

    # Merge resistors through the nets that only resistors touch
    touched = {net for kind, nets in devices.values() if kind != "resistor" for net in nets}
    resistors = [name for name, (kind, _) in devices.items() if kind == "resistor"]
    group = {name: name for name in resistors}

    def root(name):
        while group[name] != name:
            group[name] = group[group[name]]
            name = group[name]
        return name

    by_net = {}
    for name in resistors:
        for net in devices[name][1]:
            if net not in touched:
                by_net.setdefault(net, []).append(name)
    for names in by_net.values():
        for other in names[1:]:
            group[root(other)] = root(names[0])

    # Name each chain by the nets at its ends
    ends = {}
    for name in resistors:
        ends.setdefault(root(name), set()).update(net for net in devices[name][1] if net in touched)
    for name in resistors:
        blocks[name] = CHAINS.get(frozenset(ends[root(name)]), "rest")
    return blocks


def noise_shares(densities, devices, core):
    """Each block's share of the noise factor, the source's being one.

    A share is the block's output noise power over the source resistor's.
    Devices outside the core count as the rest. The shares must add up to
    the noise factor within SUM_TOLERANCE.
    """
    totals, flicker = device_totals(densities)
    source = densities[SOURCE] ** 2
    factor = densities[TOTAL] ** 2 / source
    blocks = classify(devices)
    prefix = core.lower() + "."

    # Sum the devices into blocks
    shares = dict.fromkeys(BLOCKS, 0.0)
    shares["source"] = 1.0
    found = set()
    for path, power in totals.items():
        instance = path[len(prefix):] if path.startswith(prefix) else None
        block = blocks.get(instance, "rest") if instance and "." not in instance else "rest"
        if block == "m1":
            found.add("m1")
            shares["m1_flicker"] += flicker.get(path, 0.0) / source
            shares["m1_channel"] += (power - flicker.get(path, 0.0)) / source
        else:
            found.add(block)
            shares[block] += power / source
    missing = [block for block in ("m1", "mp1", "m2", "m3", "rf1", "rf2", "rdd1", "rdd2", "rs1")
               if block not in found]
    if missing:
        raise measure.MeasureError(f"no device of {', '.join(missing)} under {core}")

    # Check that the shares add up
    added = sum(shares.values())
    if abs(added / factor - 1.0) > SUM_TOLERANCE:
        raise measure.MeasureError(f"the shares add up to {added:.4f}, the noise factor is {factor:.4f}")
    return shares


def main(figures_of=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default="xdut.xcore", help="instance path of the amplifier core")
    parser.add_argument("--subckt", default="tavbuf_core", help="subcircuit of the amplifier core")
    parser.add_argument("--netlist", default="cells.spice", help="netlist in the run folder that defines it")
    arguments = parser.parse_args()
    if figures_of is None:
        def figures_of(folder):
            return figures(folder, arguments.core, arguments.subckt, arguments.netlist)

    def body():
        result = figures_of(run_dir())
        temperature = os.environ.get("SIGNOFF_TEMP", "the deck's")
        print(f"noise figure against the source resistor at the simulation temperature ({temperature} C)")
        report(result)
    main_guard(body)


if __name__ == "__main__":
    main()
