"""Tavbuf core headroom report."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = {"xcore": ROOT / "cells" / "tavbuf_core.spice", "xbias": ROOT / "cells" / "tavbuf_bias.spice"}
LIMITS = ROOT / "signoff" / "tavbuf.limits.toml"
SWITCH_GATES = {"amp_on", "amp_on_b", "mute", "mute_b", "charge", "charge_b", "enable", "enable_b", "fast", "fast_b"}
START_UP = {"xbias.msu", "xbias.msd", "xbias.mst"}
GATE_CAPACITORS = {"xbias.cfilter"}

# ngspice's compatibility mode, as the sign-off benches run it
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Saturation margin budgets in mV
BUDGET_MV = {"xcore.m1": 50, "xcore.mp1": 50, "xcore.m2": 50, "xcore.m3": 150}

BENCH = """* tavbuf headroom, {name}
{header}
.include {core}
.include {bias}
vdd vdd 0 {vdd}
von amp_on 0 {vdd}
voff amp_on_b 0 0
vmute mute 0 0
vmuteb mute_b 0 {vdd}
vcharge charge 0 0
vchargeb charge_b 0 {vdd}
rpreset out_preset 0 1meg
xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd 0 tavbuf_core
xbias pbias amp_on amp_on_b charge charge_b vdd 0 tavbuf_bias
rsource p_in 0 50
cblock_in p_in rf_in 1n
cpad_in rf_in 0 1p
rload p_out 0 50
cblock_out p_out rf_out 1n
cpad_out rf_out 0 1p
.control
set num_threads=1
op
wrdata {out} {vectors}
.endc
.end
"""


def corner_header(corner):
    """Return the kit include list that signoff writes for one corner."""
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        ".option scale=1e-6",
        f".temp {corner['temp']}",
    ]
    return "\n".join(lines)


def transistors(cells=CELLS):
    """List (instance path, model, gate net) for every MOS in the core and bias."""
    found = []
    pattern = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w*fet\w*)", re.I)
    for prefix, path in cells.items():
        for line in path.read_text().splitlines():
            match = pattern.match(line.strip())
            if match:
                name, _, gate, _, _, model = match.groups()
                found.append((f"{prefix}.{name.lower()[1:]}", f"{prefix}.{name.lower()}", model, gate))
    if not found:
        raise SystemExit("no transistors found in the cell files")
    return found


def probe(instance, model, field):
    return f"@m.{instance}.msky130_fd_pr__{model}[{field}]"


def run_corner(corner, devices, work, cells=CELLS):
    """Simulate one corner and return its margins, stage-1 current and port levels."""
    name = corner["name"]
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "op.txt"
    if out.exists():
        out.unlink()

    # List the vectors in a fixed order so that the columns can be read back
    stage1 = next(((instance, model) for label, instance, model, _ in devices if label == "xcore.m1"), None)
    if stage1 is None:
        return name, None, "no M1 in the core"
    vectors = ["v(rf_in)", "v(rf_out)", "v(tapx)", probe(*stage1, "id"), "i(vdd)"]
    for _, instance, model, _ in devices:
        vectors += [probe(instance, model, "vds"), probe(instance, model, "vdsat")]
    deck = BENCH.format(name=name, header=corner_header(corner), core=cells["xcore"], bias=cells["xbias"],
                        vdd=corner["vdd"], out=out, vectors=" ".join(vectors))
    (folder / "headroom.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Run in the corner's folder, because the BSIM4 model check writes bsim4v5.out into the working directory
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], capture_output=True, text=True, cwd=folder)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", log, re.I) or not out.exists():
        return name, None, "ngspice failed, see " + str(folder / "ngspice.log")

    # Read every second column, the first of each pair being ngspice's scale
    fields = out.read_text().split()
    values = [float(x) for x in fields[1::2]]
    if len(values) != len(vectors):
        return name, None, f"expected {len(vectors)} values, read {len(values)}"
    rf_in, rf_out, tapx, stage1, supply = values[:5]
    margins = {}
    for k, (label, _, _, _) in enumerate(devices):
        vds, vdsat = values[5 + 2 * k], values[6 + 2 * k]
        margins[label] = (abs(vds) - abs(vdsat)) * 1e3
    return name, {"margins": margins, "stage1_ma": stage1 * 1e3, "supply_ma": -supply * 1e3,
                  "ports": (rf_in, rf_out, tapx)}, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "headroom"), help="run folder")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="simulations at once")
    parser.add_argument("--core", default=str(CELLS["xcore"]), help="core cell")
    parser.add_argument("--bias", default=str(CELLS["xbias"]), help="bias cell")
    args = parser.parse_args()
    cells = {"xcore": Path(args.core).resolve(), "xbias": Path(args.bias).resolve()}

    corners = tomllib.loads(LIMITS.read_text())["corner"]
    devices = transistors(cells)
    work = Path(args.work).resolve()
    print(f"headroom: {len(devices)} transistors, {len(corners)} corners, run folder {work}")

    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, data, error in pool.map(lambda c: run_corner(c, devices, work, cells), corners):
            if data is None:
                print(f"  {name}: FAILED, {error}")
                failed.append(name)
            else:
                print(f"  {name}: done")
                results[name] = data

    names = [c["name"] for c in corners if c["name"] in results]
    if not names:
        print("headroom: no corner simulated")
        return 1
    width = 10

    # Print the margin table
    print("\nVds - Vdsat in mV (switches, start-up devices and gate capacitors run in triode by design)")
    print(f"{'device':<16}{'role':<10}{'budget':>7}" + "".join(f"{n:>{width}}" for n in names))
    short = []
    for label, _, _, gate in devices:
        role = ("switch" if gate in SWITCH_GATES else "start-up" if label in START_UP
                else "capacitor" if label in GATE_CAPACITORS else "signal")
        budget = BUDGET_MV.get(label)
        row = f"{label:<16}{role:<10}{(str(budget) if budget else ''):>7}"
        for n in names:
            margin = results[n]["margins"][label]
            mark = "*" if budget is not None and margin < budget else " "
            if mark == "*":
                short.append(f"{label} at {n}")
            row += f"{margin:>{width - 1}.0f}{mark}"
        print(row)

    # Print the stage-1 current and port levels
    print(f"\n{'stage-1 current (mA)':<32}" + "".join(f"{results[n]['stage1_ma']:>{width}.3f}" for n in names))
    typical = results.get("tt", {}).get("stage1_ma")
    if typical:
        print(f"{'  from typical (%)':<32}" + "".join(
            f"{100 * (results[n]['stage1_ma'] / typical - 1):>{width}.0f}" for n in names))
    print(f"{'supply current (mA)':<32}" + "".join(f"{results[n]['supply_ma']:>{width}.2f}" for n in names))
    for k, port in enumerate(("rf_in", "rf_out", "tapx")):
        print(f"{port + ' (V)':<32}" + "".join(f"{results[n]['ports'][k]:>{width}.3f}" for n in names))

    if short:
        print("\nbelow budget (*): " + ", ".join(short))
    if failed:
        print("\nfailed corners: " + ", ".join(failed))
        return 1
    print("\nheadroom: all corners simulated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
