# Tavbuf extracted core with merged stripes
# Writes the project's own extracted netlist of a drawn cell: Magic's netlist from
# `signoff extract`, with the gate stripes of each transistor merged into one device.

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"w": "w", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parse(line):
    """Name, nets, model and parameters of one device line."""
    words = line.split()
    params = OrderedDict()
    nets = []
    model = None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = float(value)
        elif model is None and word.startswith("sky130_fd_pr__"):
            model = word
        else:
            nets.append(word)
    return words[0], nets, model, params


def number(value):
    return f"{value:.6g}"


def merge(lines):
    """Merge parallel stripes of the same transistor: same model, length, gate, body and channel."""
    groups = OrderedDict()
    others = []
    for line in lines:
        if not line.startswith(("X", "x")):
            others.append(line)
            continue
        name, nets, model, params = parse(line)
        if model is None or not MOS.match(model):
            others.append(line)
            continue
        drain, gate, source, body = nets
        channel = tuple(sorted((drain, source)))
        key = (model, params["l"], gate, body, channel)
        group = groups.setdefault(key, {"count": 0, "sums": dict.fromkeys(SUMMED, 0.0), "name": name})
        group["count"] += 1

        # Keep drain and source areas on their own nets where a stripe runs the other way
        swapped = drain != channel[0]
        for parameter in SUMMED:
            target = SWAPPED[parameter] if swapped else parameter
            group["sums"][target] += params.get(parameter, 0.0)
    merged = []
    for (model, length, gate, body, channel), group in groups.items():
        sums = group["sums"]
        parts = [f"{key}={number(sums[key])}" for key in SUMMED]
        merged.append(f"{group['name']} {channel[0]} {gate} {channel[1]} {body} {model} "
                      f"{' '.join(parts)} l={number(length)} nf={group['count']}")
    return merged, others


def main():
    parser = argparse.ArgumentParser(description="Merge the gate stripes of an extracted cell")
    parser.add_argument("--netlist", required=True, help="Magic's netlist from signoff extract")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    print(f"merge_stripes: reading {args.netlist}")
    text = Path(args.netlist).read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(text) if line.lower().startswith(".subckt"))
        end = next(i for i, line in enumerate(text) if line.lower().startswith(".ends"))
    except StopIteration:
        sys.exit("merge_stripes: no subcircuit in the netlist")
    body = [line for line in text[start + 1:end] if line.strip()]
    stripes = sum(1 for line in body if line.startswith(("X", "x")) and MOS.search(line))
    merged, others = merge(body)

    # Keep Magic's capacitors and resistors as they are
    capacitors = sum(1 for line in others if line.startswith(("C", "c")))
    out = [f"* {text[start].split()[1]}, extracted by Magic, gate stripes merged by layout/merge_stripes.py",
           text[start]] + merged + others + [text[end]]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(out) + "\n")
    print(f"merge_stripes: {stripes} stripes into {len(merged)} transistors, "
          f"{capacitors} capacitors kept, wrote {args.out}")


if __name__ == "__main__":
    main()
