"""Yosys JSON netlist to a SPICE subcircuit on kit cells."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    return orders


def net_names(module):
    names = {}

    # Name port bits first, then visible wires, then hidden ones
    for visible in (True, False):
        for name, net in module["netnames"].items():
            if bool(net.get("hide_name")) == visible:
                continue
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, int) and bit not in names:
                    label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                    names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")) or f"n{bit}"
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = port_pin(name, port, index)
    return names


def port_pin(name, port, index):
    """A port bit's pin name, gain0 for bit 0 of gain."""
    return name if len(port["bits"]) == 1 else f"{name}{index}"


def port_pins(module):
    return {port_pin(name, port, index)
            for name, port in module["ports"].items() for index in range(len(port["bits"]))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("top")
    parser.add_argument("ports", help="subcircuit pins in order, supplies last")
    parser.add_argument("output")
    arguments = parser.parse_args()

    orders = read_pin_orders(arguments.kit_spice)
    with open(arguments.netlist) as handle:
        module = json.load(handle)["modules"][arguments.top]
    names = net_names(module)

    # Check the requested pins against the module
    pins = arguments.ports.split()
    known = port_pins(module)
    missing = [pin for pin in pins if pin not in known and pin not in ("vdd", "vss")]
    if missing:
        sys.exit(f"seq_spice: ports not in {arguments.top}: {missing}")
    unlisted = sorted(known - set(pins))
    if unlisted:
        sys.exit(f"seq_spice: ports of {arguments.top} missing from the pin list: {unlisted}")

    lines = [f"* {arguments.top} on sky130_fd_sc_hd cells", f".subckt {arguments.top} {' '.join(pins)}"]
    count = 0
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"seq_spice: {kind} has no subcircuit in the kit netlist")

        # Connect every kit pin, supplies by name
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                sys.exit(f"seq_spice: {name} ({kind}) pin {pin} is not connected")
            bit = bits[0]
            if bit in ("0", "1"):
                sys.exit(f"seq_spice: {name} ({kind}) pin {pin} is tied to a constant; map ties with hilomap")
            nodes.append(names[bit])
        label = f"x{count}" if name.startswith("$") else "x_" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        lines.append(f"{label} {' '.join(nodes)} {kind}")
        count += 1

    lines.append(".ends")
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"seq_spice: wrote {count} kit cells to {arguments.output}")


if __name__ == "__main__":
    main()
