"""Kit cells extracted from their layouts."""

import argparse
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SIZE = re.compile(r"^([0-9.eE+-]+)(u?)$")


def kit_cells_used(netlists):
    """Kit cell names instantiated in the given netlists."""
    used = set()
    for path in netlists:
        instance = False
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if fields and fields[0] != "+":
                instance = fields[0][0] in "xX"
            if instance:
                used.update(field for field in fields[1:] if field.startswith(KIT_PREFIX))
    return sorted(used)


def read_subcircuits(text):
    """Pins and body lines of each subcircuit in a netlist, by name."""
    subcircuits = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            subcircuits[name] = {"pins": fields[2:], "body": []}
        elif keyword == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            subcircuits[name]["body"].append(line.split("$")[0].rstrip())
    return subcircuits


def micron(text):
    """A size as the kit writes it (150000u) or as Magic does (0.15), in um."""
    match = SIZE.match(text)
    if not match:
        raise ValueError(f"size {text!r} is not understood")
    value = float(match.group(1))
    return round(value * (1e-6 if match.group(2) else 1.0), 4)


def devices(body):
    """The transistors of a subcircuit body as (model, w, l), with their count."""
    found = Counter()
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        sizes = {}
        for field in fields[6:]:
            if field[:2] in ("w=", "l="):
                sizes[field[0]] = micron(field[2:])
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"device without w and l: {line}")
        found[(fields[5], sizes["w"], sizes["l"])] += 1
    return found


def magic_script(cells, mag_dir):
    lines = ["crashbackups stop", "drc off", f"addpath {mag_dir}"]
    for cell in cells:
        lines += [
            f"load {cell} -dereference",
            "select top cell",
            "extract do local",
            "extract no resistance",
            "extract all",
            "ext2spice lvs",
            "ext2spice format ngspice",
            "ext2spice scale off",
            "ext2spice cthresh 0",
            "ext2spice subcircuit top on",
            "ext2spice hierarchy off",
            f"ext2spice -o {cell}.spice",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def rename(name, prefix):
    return prefix + name[len(KIT_PREFIX):]


def kit_order(cell, extracted, listed, prefix):
    """An extracted cell's lines under its new name, pins in the kit's order, checked against the kit."""
    found = extracted.get(cell)
    if found is None:
        raise ValueError(f"the extraction holds no subcircuit {cell}")
    pins = listed["pins"]
    if sorted(found["pins"]) != sorted(pins):
        raise ValueError(f"{cell} pins {found['pins']} differ from the kit's {pins}")

    # Check the devices against the kit netlist, each with its junctions
    for line in found["body"]:
        if line and line[0] in "xX" and not {"ad", "as", "pd", "ps"} <= {field.split("=")[0] for field in line.split()}:
            raise ValueError(f"{cell} device without junction areas and perimeters: {line}")
    drawn = devices(found["body"])
    expected = devices(listed["body"])
    if drawn != expected:
        raise ValueError(f"{cell} devices differ from the kit netlist: {dict(drawn)} against {dict(expected)}")

    # Sort the capacitors and their nodes, which Magic writes in no fixed order
    body = [line for line in found["body"] if line and line[0] not in "cC"]
    capacitors = sorted([*sorted(line.split()[1:3]), line.split()[3]]
                        for line in found["body"] if line and line[0] in "cC")
    body += [f"C{index} {' '.join(fields)}" for index, fields in enumerate(capacitors)]
    return [f".subckt {rename(cell, prefix)} {' '.join(pins)}", *body, ".ends"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--mag-dir", required=True)
    parser.add_argument("--magicrc", required=True)
    parser.add_argument("--prefix", required=True, help="name of an extracted cell before the kit's own suffix")
    parser.add_argument("--work", required=True, help="folder for Magic's files")
    parser.add_argument("--out", required=True)
    parser.add_argument("netlists", nargs="+", help="netlists whose kit cells to extract")
    arguments = parser.parse_args()
    if arguments.prefix.startswith(KIT_PREFIX):
        sys.exit("kit_cells: the prefix must not look like a kit cell, or signoff drops the cells")

    cells = kit_cells_used(arguments.netlists)
    if not cells:
        sys.exit("kit_cells: the netlists use no kit cell")
    kit = read_subcircuits(Path(arguments.kit_spice).read_text())
    unknown = [cell for cell in cells if cell not in kit]
    if unknown:
        sys.exit(f"kit_cells: not in the kit netlist: {unknown}")

    # Extract every cell in one Magic run
    # Junction areas and perimeters and every parasitic capacitance, no resistance.
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (work / f"{cell}.spice").unlink(missing_ok=True)
    (work / "extract.tcl").write_text(magic_script(cells, arguments.mag_dir))
    print(f"kit_cells: extracting {len(cells)} kit cells in {work}")
    with open(work / "extract.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", arguments.magicrc, "extract.tcl"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.exit(f"kit_cells: Magic exited with {result.returncode}, see {work / 'extract.log'}")

    # Rename each cell and put its pins in the kit's order
    lines = [f"* kit cells extracted by Magic with junction areas and capacitance, named {arguments.prefix}*"]
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"kit_cells: Magic wrote no {path}, see {work / 'extract.log'}")
        try:
            subcircuit = kit_order(cell, read_subcircuits(path.read_text()), kit[cell], arguments.prefix)
        except ValueError as error:
            sys.exit(f"kit_cells: {error}")
        lines += ["", *subcircuit]
        print(f"kit_cells: {cell}, {sum(devices(kit[cell]['body']).values())} devices, "
              f"{sum(1 for line in subcircuit if line[0] in 'cC')} capacitors")

    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"kit_cells: wrote {len(cells)} cells to {arguments.out}")


if __name__ == "__main__":
    main()
