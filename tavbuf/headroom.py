"""Tavbuf core headroom report, for the fixed core and for Tavbuf-PGA's core at each gain code."""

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
VARIANT_CELLS = {"xcore": ROOT / "cells" / "tavbuf_pga_core.spice", "xbias": ROOT / "cells" / "tavbuf_bias.spice"}
FIXED_CORE = "xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b vdd 0 tavbuf_core"
CODES = (0, 1, 2, 3)
LIMITS = ROOT / "signoff" / "tavbuf.limits.toml"
SWITCH_GATES = {"amp_on", "amp_on_b", "mute", "mute_b", "charge", "charge_b", "enable", "enable_b", "fast", "fast_b",
                "step1", "step1_b", "step2", "step2_b", "step3", "step3_b"}
START_UP = {"xbias.msu", "xbias.msd", "xbias.mst"}
GATE_CAPACITORS = {"xbias.cfilter", "xcore.cq1", "xcore.cq2", "xcore.cq3"}

# ngspice's compatibility mode, as the sign-off benches run it
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Saturation margin budgets in mV
BUDGET_MV = {"xcore.m1": 50, "xcore.mp1": 50, "xcore.m2": 50, "xcore.m3": 150,
             "xcore.m3_1": 150, "xcore.m3_2": 150, "xcore.m3_3": 150}

# Keepers' tolerances of a code's DC levels against code 0, in mV
LEVEL_TOLERANCE_MV = {"rf_in": 30, "tapx": 30, "d1": 30, "s1": 30, "rf_out": 45}

# The switched RF2 branch carries no DC while it is closed, so at most this much in mV lies
# across its switches and its resistor. While it is open, the bleeder holds the bottom plate at
# vss, and the DC across the switches is the step that closing them puts on the plate.
BRANCH_NODES = ("xcore.rf2_bottom", "xcore.rf2_top")
BRANCH_CLOSED_MV = 5
BRANCH_FROM_CODE = 1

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
{instance}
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


def step_levels(code, vdd):
    """Static levels of the step pins: step k is high from code k on."""
    lines = []
    for k in (1, 2, 3):
        out = code >= k
        lines.append(f"vstep{k} step{k} 0 {vdd if out else 0:g}")
        lines.append(f"vstep{k}_b step{k}_b 0 {0 if out else vdd:g}")
    return lines


def variant_core(code, vdd):
    """Step levels for a gain code and the instance of Tavbuf-PGA's core."""
    return "\n".join(step_levels(code, vdd) + [
        "xcore rf_in rf_out tapx out_preset pbias amp_on amp_on_b mute mute_b charge",
        "+ step1 step1_b step2 step2_b step3 step3_b vdd 0 tavbuf_pga_core"])


def run_corner(corner, devices, work, cells=CELLS, code=None):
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
    vectors = ["v(rf_in)", "v(rf_out)", "v(tapx)", "v(xcore.d1)", "v(xcore.s1)", probe(*stage1, "id"), "i(vdd)"]
    branch = code is not None
    if branch:
        vectors += [f"v({node})" for node in BRANCH_NODES]
    for _, instance, model, _ in devices:
        vectors += [probe(instance, model, "vds"), probe(instance, model, "vdsat")]
    instance = FIXED_CORE if code is None else variant_core(code, corner["vdd"])
    deck = BENCH.format(name=name, header=corner_header(corner), core=cells["xcore"], bias=cells["xbias"],
                        vdd=corner["vdd"], out=out, vectors=" ".join(vectors), instance=instance)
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
    rf_in, rf_out, tapx, d1, s1, stage1, supply = values[:7]
    first = 7
    levels = {"rf_in": rf_in, "tapx": tapx, "d1": d1, "s1": s1, "rf_out": rf_out}
    if branch:
        bottom, top = values[7:9]
        levels.update({"branch_switch": bottom - s1, "branch_resistor": rf_out - top})
        first = 9
    margins = {}
    for k, (label, _, _, _) in enumerate(devices):
        vds, vdsat = values[first + 2 * k], values[first + 1 + 2 * k]
        margins[label] = (abs(vds) - abs(vdsat)) * 1e3
    return name, {"margins": margins, "stage1_ma": stage1 * 1e3, "supply_ma": -supply * 1e3,
                  "ports": (rf_in, rf_out, tapx), "levels": levels}, ""


def simulate_corners(corners, devices, work, cells, jobs, code=None):
    """Run every corner and return the results by corner and the corners that failed."""
    results = {}
    failed = []
    label = "" if code is None else f" at code {code}"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, data, error in pool.map(lambda c: run_corner(c, devices, work, cells, code), corners):
            if data is None:
                print(f"  {name}{label}: FAILED, {error}")
                failed.append(name)
            else:
                print(f"  {name}{label}: done")
                results[name] = data
    return results, failed


def margin_table(devices, results, names, width=10):
    """Print the margin table and return the devices below budget."""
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
    return short


def level_rows(results, names, width=10):
    """Print the stage-1 current, supply current and port levels."""
    print(f"\n{'stage-1 current (mA)':<32}" + "".join(f"{results[n]['stage1_ma']:>{width}.3f}" for n in names))
    typical = results.get("tt", {}).get("stage1_ma")
    if typical:
        print(f"{'  from typical (%)':<32}" + "".join(
            f"{100 * (results[n]['stage1_ma'] / typical - 1):>{width}.0f}" for n in names))
    print(f"{'supply current (mA)':<32}" + "".join(f"{results[n]['supply_ma']:>{width}.2f}" for n in names))
    for k, port in enumerate(("rf_in", "rf_out", "tapx")):
        print(f"{port + ' (V)':<32}" + "".join(f"{results[n]['ports'][k]:>{width}.3f}" for n in names))


def fixed_report(args, corners):
    """The fixed core at the five corners; return the problems found."""
    cells = {"xcore": Path(args.core).resolve(), "xbias": Path(args.bias).resolve()}
    devices = transistors(cells)
    work = Path(args.work).resolve()
    print(f"headroom: {len(devices)} transistors, {len(corners)} corners, run folder {work}")
    results, failed = simulate_corners(corners, devices, work, cells, args.jobs)
    names = [c["name"] for c in corners if c["name"] in results]
    if not names:
        return ["no corner simulated"], []
    short = margin_table(devices, results, names)
    level_rows(results, names)
    return [f"failed corners: {', '.join(failed)}"] if failed else [], short


def variant_report(args, corners):
    """Tavbuf-PGA's core at every code and corner; return the problems found."""
    cells = {"xcore": Path(args.variant_core).resolve(), "xbias": Path(args.bias).resolve()}
    devices = transistors(cells)
    work = Path(args.work).resolve() / "pga"
    print(f"\nheadroom: Tavbuf-PGA, {len(devices)} transistors, codes 0 to 3, {len(corners)} corners, "
          f"run folder {work}")
    problems, short = [], []
    by_code = {}
    for code in CODES:
        results, failed = simulate_corners(corners, devices, work / f"code{code}", cells, args.jobs, code)
        if failed:
            problems.append(f"failed at code {code}: {', '.join(failed)}")
        by_code[code] = results
    names = [c["name"] for c in corners if all(c["name"] in by_code[code] for code in CODES)]
    if not names:
        return problems + ["no corner simulated at every code"], short
    width = 10
    for code in CODES:
        print(f"\nTavbuf-PGA at code {code}")
        short += [f"{entry} at code {code}" for entry in margin_table(devices, by_code[code], names)]
        level_rows(by_code[code], names)

    # DC levels against code 0
    print("\nDC levels against code 0 in mV, with the keepers' tolerances")
    print(f"{'level':<16}{'code':>6}{'limit':>7}" + "".join(f"{n:>{width}}" for n in names))
    for node, tolerance in LEVEL_TOLERANCE_MV.items():
        for code in CODES[1:]:
            row = f"{node:<16}{code:>6}{tolerance:>7}"
            for n in names:
                difference = (by_code[code][n]["levels"][node] - by_code[0][n]["levels"][node]) * 1e3
                mark = "*" if abs(difference) > tolerance else " "
                if mark == "*":
                    short.append(f"{node} at code {code} at {n}")
                row += f"{difference:>{width - 1}.2f}{mark}"
            print(row)

    # DC across the switched RF2 branch
    print(f"\nDC across the switched RF2 branch in mV, closed from code {BRANCH_FROM_CODE} on and within "
          f"{BRANCH_CLOSED_MV} there; open, the step that closing puts on the plate")
    print(f"{'part':<16}{'code':>6}{'limit':>7}" + "".join(f"{n:>{width}}" for n in names))
    for part, label in (("branch_switch", "switches"), ("branch_resistor", "resistor")):
        for code in CODES:
            closed = code >= BRANCH_FROM_CODE
            row = f"{label:<16}{code:>6}{(str(BRANCH_CLOSED_MV) if closed else ''):>7}"
            for n in names:
                across = by_code[code][n]["levels"][part] * 1e3
                mark = "*" if closed and abs(across) > BRANCH_CLOSED_MV else " "
                if mark == "*":
                    short.append(f"RF2 branch {label} at code {code} at {n}")
                row += f"{across:>{width - 1}.3f}{mark}"
            print(row)
    return problems, short


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "headroom"), help="run folder")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="simulations at once")
    parser.add_argument("--core", default=str(CELLS["xcore"]), help="core cell")
    parser.add_argument("--variant-core", default=str(VARIANT_CELLS["xcore"]), help="Tavbuf-PGA's core cell")
    parser.add_argument("--bias", default=str(CELLS["xbias"]), help="bias cell")
    parser.add_argument("--only", choices=("fixed", "variant"), help="report one core only")
    args = parser.parse_args()
    corners = tomllib.loads(LIMITS.read_text())["corner"]

    problems, short = [], []
    for name, report in (("fixed", fixed_report), ("variant", variant_report)):
        if args.only in (None, name):
            found, below = report(args, corners)
            problems += found
            short += below

    if short:
        print("\nbelow budget or outside tolerance (*): " + ", ".join(short))
    if problems:
        print("\n" + "\n".join(problems))
        return 1
    print("\nheadroom: all corners simulated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
