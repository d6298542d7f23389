"""Netlist copies on extracted kit cells."""

import argparse
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"vdd", "vss", "0"}


def parse_renames(pairs):
    renames = {}
    for pair in pairs:
        old, separator, new = pair.partition("=")
        if not separator or not old or not new:
            sys.exit(f"extracted_copy: rename {pair!r} is not OLD=NEW")
        renames[old] = new
    return renames


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def rename_line(line, renames, prefix):
    """A netlist line with its subcircuit names renamed, and an instance's nodes."""
    fields = line.split()
    if not fields or line.startswith("*"):
        return line, None
    keyword = fields[0].lower()
    if keyword in (".subckt", ".ends") and len(fields) > 1:
        fields[1] = renames.get(fields[1], fields[1])
        return " ".join(fields), None
    if fields[0][0] not in "xX":
        return line, None

    # Take the last field without a value as the subcircuit
    index = max(position for position, field in enumerate(fields) if "=" not in field)
    name = fields[index]
    if name.startswith(KIT_PREFIX):
        fields[index] = prefix + name[len(KIT_PREFIX):]
    elif name in renames:
        fields[index] = renames[name]
    else:
        return line, fields[1:index]
    return " ".join(fields), fields[1:index]


def wire_lines(nets, capacitance, comment):
    lines = ["", "* wire estimate"]
    lines += [f"* {sentence}" for sentence in comment]
    lines += [f"cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {capacitance}" for net in nets]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--prefix", required=True, help="name of an extracted kit cell before the kit's own suffix")
    parser.add_argument("--rename", nargs="*", default=[], help="OLD=NEW subcircuit names")
    parser.add_argument("--wire", help="capacitance to vss on each signal net between cells, as 2f")
    parser.add_argument("--wire-ports", action="store_true", help="load the subcircuit's pins too")
    parser.add_argument("--wire-comment", action="append", default=[], help="a comment line above the loads")
    arguments = parser.parse_args()
    renames = parse_renames(arguments.rename)

    source = logical_lines(Path(arguments.source).read_text())
    lines = [f"* {Path(arguments.source).name} on extracted kit cells, written by mk/extracted_copy.py"]
    pins = []
    nets = []
    kit_instances = 0
    for line in source:

        # Keep the ports and the inner nets in netlist order
        if line.lower().startswith(".subckt"):
            pins = line.split()[2:]
            nets = []
        if line.lower().startswith(".ends") and arguments.wire:
            loaded = [net for net in nets
                      if net not in SUPPLIES and (arguments.wire_ports or net not in pins)]
            if loaded:
                lines += wire_lines(loaded, arguments.wire, arguments.wire_comment)
            print(f"extracted_copy: {len(loaded)} nets of {arguments.source} get {arguments.wire} each")

        renamed, nodes = rename_line(line, renames, arguments.prefix)
        if nodes is not None:
            if any(field.startswith(arguments.prefix) for field in renamed.split()):
                kit_instances += 1
            nets += [node for node in nodes if node not in nets]
        lines.append(renamed)

    if any(KIT_PREFIX in line for line in lines if not line.startswith("*")):
        sys.exit(f"extracted_copy: a kit cell name is left in {arguments.output}")
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print(f"extracted_copy: wrote {arguments.output}, {kit_instances} extracted kit cells")


if __name__ == "__main__":
    main()
