# Tavbuf core node capacitance
# Prints the extracted capacitance of the core's sensitive nodes against the layout estimates.

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Layout estimates in fF, from the architecture's Layout section and the schematic's rf_in
# wire load. d1's coupling to rf_in counts twice, since it is Miller capacitance across M1.
ESTIMATE = {"d1": 45 + 40 + 2 * 15, "tapx": 130, "rf_out": 100, "rf_in": 30}
MILLER = {"d1": "rf_in"}
D1_MARGIN = 50

# Poly over field, for resistor bodies that Magic does not extract (fF/um2 and fF/um of edge).
# Half of each body is put on each of its nets.
POLY_AREA = 0.11
POLY_EDGE = 0.055

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def couplings(netlist):
    """Capacitance between each pair of nets, in fF."""
    pairs = defaultdict(float)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            a, b = words[1], words[2]
            pairs[(a, b)] += value(words[3]) * 1e15
            pairs[(b, a)] += value(words[3]) * 1e15
    return pairs


def resistor_bodies(schematic):
    """Half of each resistor body's capacitance on each of its nets, in fF."""
    bodies = defaultdict(float)
    for line in Path(schematic).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or "res_generic_po" not in line:
            continue
        params = dict(w.lower().split("=") for w in words if "=" in w)
        w, length = float(params["w"]), float(params["l"])
        body = POLY_AREA * w * length + POLY_EDGE * 2 * (w + length)
        for net in words[1:3]:
            bodies[net] += body / 2
    return bodies


def main():
    parser = argparse.ArgumentParser(description="Extracted node capacitance of the Tavbuf core")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/tavbuf_core.spice"))
    parser.add_argument("--schematic", default=str(ROOT / "cells/tavbuf_core.spice"))
    args = parser.parse_args()

    print(f"node_caps: reading {args.netlist}")
    pairs = couplings(args.netlist)
    bodies = resistor_bodies(args.schematic)
    if not pairs:
        sys.exit("node_caps: no capacitors in the extracted netlist")

    failed = False
    print(f"{'node':8} {'total fF':>9} {'counted fF':>10} {'estimate':>9} {'res. body':>9}  largest neighbours (fF)")
    for node, estimate in ESTIMATE.items():
        neighbours = {b: c for (a, b), c in pairs.items() if a == node}
        if not neighbours:
            print(f"node_caps: {node} has no extracted capacitance")
            failed = True
            continue

        # Count Miller coupling twice
        total = sum(neighbours.values())
        counted = total + neighbours.get(MILLER.get(node, ""), 0.0)
        top = sorted(neighbours.items(), key=lambda item: -item[1])[:6]
        listing = ", ".join(f"{b} {c:.1f}" for b, c in top)
        print(f"{node:8} {total:9.1f} {counted:10.1f} {estimate:9.0f} {bodies.get(node, 0.0):9.1f}  {listing}")
        if node == "d1" and counted > estimate + D1_MARGIN:
            print(f"node_caps: d1 counts {counted:.1f} fF, over its estimate {estimate} fF by more than {D1_MARGIN} fF")
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
