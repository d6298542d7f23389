"""Results table from signoff values

Usage: python3 mk/results_table.py VALUES_CSV [--config TOML] [--corner NAME] [--markdown | --rst]

Reads the values.csv that `signoff run` or `signoff sim` leaves in spec/, and
the rows of a configuration (signoff/tavbuf.toml by default) with its included
limits, and prints each row with its limit, its figure at each corner (the
worst sample for a mismatch row) and where the figure comes from. A row run at
several gain codes prints a line for each code. A row whose figure is missing
prints as not run.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tavbuf.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# Where each bench's figure comes from
# The core and the bias are the extracted layout in every transistor bench. The
# preset, the gate drives and the sequencer stay schematic or RTL there.
SOURCES = {
    "sp": "extracted", "noise": "extracted", "wake": "extracted", "idle": "extracted",
    "startup": "extracted", "wake_empty": "extracted", "wake_reenable": "extracted",
    "gain_change": "extracted", "wake_sleep": "extracted", "startup_keeper": "extracted",
    "model": "model", "logic": "RTL", "flow": "routed sequencer",
}

# The variant's core is not drawn, so its transistor benches run its schematic with wire
# estimates beside the drawn bias.
SCHEMATIC_CORE = {"tavbuf_pga"}


def rows(path):
    """Every [[spec]] row of the configuration and its included files, in order."""
    found = []
    config = tomllib.loads(path.read_text())
    for include in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        found += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return found + config.get("spec", [])


def values(path):
    with open(path, newline="", encoding="ascii") as handle:
        records = list(csv.DictReader(handle))
    if not records or set(records[0]) < {"row", "where", "value", "unit", "netlist"}:
        sys.exit(f"results_table: {path} is not a signoff values file")
    table = {}
    for record in records:
        corner = record["where"].split(" sample ")[0]
        table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def worst(row, samples):
    return min(samples) if "min" in row and "max" not in row else max(samples)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of the run")
    parser.add_argument("--corner", help="print one corner only")
    parser.add_argument("--markdown", action="store_true", help="print a Markdown table")
    parser.add_argument("--rst", action="store_true", help="print a reStructuredText list-table")
    arguments = parser.parse_args()
    table = values(arguments.values)
    corners = [arguments.corner] if arguments.corner else list(CORNERS)

    schematic = tomllib.loads(arguments.config.read_text()).get("name") in SCHEMATIC_CORE
    lines = [["row", "limit", *corners, "from"]]
    for row in rows(arguments.config):
        figures = table.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, bench)
        if schematic and source == "extracted":
            source = "schematic"
        if row["figure"] in ("model.s21_error_db", "model.s21_error_code_db"):
            source = f"model against {'schematic' if schematic else 'extracted'}"

        # Name a row run at one supply or temperature as signoff does
        at = row.get("at", {})
        fixed = "".join(f" {name}={value:g}" for name, value in at.items() if not isinstance(value, list))

        # Split a row run at several codes
        codes = at.get("code")
        for code in codes or [None]:
            suffix = fixed + ("" if code is None else f" code={code}")
            cells = []
            for corner in corners:
                samples = figures.get(corner + suffix)
                cells.append(f"{worst(row, samples):.4g}" if samples else "-")
            if not any(corner + suffix in figures for corner in corners):
                cells = ["not run"] * len(corners)
            name = row["name"] if code is None else f"{row['name']} (code {code})"
            lines.append([name, limit(row), *cells, source])

    # Print
    if arguments.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in lines:
            print("   * - " + line[0])
            for cell in line[1:]:
                print("     - " + cell)
    elif arguments.markdown:
        print("| " + " | ".join(lines[0]) + " |")
        print("|" + "---|" * len(lines[0]))
        for line in lines[1:]:
            print("| " + " | ".join(line) + " |")
    else:
        widths = [max(len(line[i]) for line in lines) for i in range(len(lines[0]))]
        for line in lines:
            print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


if __name__ == "__main__":
    main()
