"""Tavbuf logic bench"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import model_run
from .post import run_dir

ROOT = model_run.ROOT
SOURCES = (ROOT / "rtl" / "tavbuf_seq.sv", ROOT / "model" / "tavbuf_model.sv",
           ROOT / "tests" / "logic" / "tb_tavbuf_logic.sv")
TOP = "tb_tavbuf_logic"
DEFAULT_PARAMS = ROOT / "model" / "params" / "default.svh"
FIGURES = ("cases", "checks", "failures", "unknown_outputs")

# Each IP's build of the testbench
# The fixed IP ties the gain pins to code 0. The variant adds the code cases.
DEFINES = {"tavbuf": (), "tavbuf_pga": ("TAVBUF_CODE_CASES",)}
CODE_FIGURES = {"tavbuf": (), "tavbuf_pga": ("code_cases",)}


class BenchError(RuntimeError):
    pass


def call(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BenchError(f"{name}: cannot start ({error})") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}:\n{output}")
    return output


def stream(command, folder, name, skip):
    """Run a command, echoing its output as it comes except the lines that skip picks."""
    lines = []
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        raise BenchError(f"{name}: cannot start ({error})") from error
    with process:
        for line in process.stdout:
            lines.append(line)
            if not skip(line):
                print(line, end="", flush=True)
    output = "".join(lines)
    if process.returncode != 0:
        raise BenchError(f"{name} exited with {process.returncode}:\n{output[-4000:]}")
    return output


def figure_names(top):
    return FIGURES + CODE_FIGURES[top]


def figures(log, top="tavbuf"):
    """The testbench's figures, each printed exactly once, and the code cases only for the variant."""
    values = {}
    for name in figure_names(top):
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {name} {len(found)} times, expected once")
        values[name] = int(found[0])
    others = {name for names in CODE_FIGURES.values() for name in names} - set(values)
    for name in sorted(others):
        if re.search(rf"^{name} = ", log, re.MULTILINE):
            raise BenchError(f"the testbench printed {name} for {top}, which has no code cases")
    for name in CODE_FIGURES[top]:
        if values[name] == 0:
            raise BenchError(f"the testbench ran no {name.replace('_', ' ')}")
    if not re.search(r"\$finish called", log):
        raise BenchError("the testbench did not reach $finish")
    return values


def build_command(top, include, image):
    if top not in DEFINES:
        raise BenchError(f"unknown top {top!r}, expected one of {', '.join(DEFINES)}")
    defines = [f"-D{name}" for name in DEFINES[top]]
    return ["iverilog", "-g2012", *defines, "-I", str(include), "-s", TOP, "-o", str(image),
            *(str(path) for path in SOURCES)]


def run(folder, parameter_path, top="tavbuf", periods=False):
    folder = Path(folder).resolve()
    command = build_command(top, folder / "include", folder / f"{TOP}.vvp")
    include = model_run.include_folder(parameter_path, folder / "include")
    image = folder / f"{TOP}.vvp"
    print(f"logic_bench: building {TOP} for {top} in Icarus with {parameter_path}", flush=True)
    output = call(command, folder, "iverilog")

    # Refuse any warning, since Icarus only warns on an undefined macro
    if re.search(r"warning", output, re.IGNORECASE):
        raise BenchError(f"iverilog warned:\n{output}")

    # Echo the testbench's progress, leaving the figures to be printed once
    print(f"logic_bench: running {image.name} in {include.parent}", flush=True)
    names = figure_names(top)
    log = stream(["vvp", "-n", str(image), *(["+periods"] if periods else [])], folder, "vvp",
                 lambda line: any(line.startswith(f"{name} = ") for name in names))
    (folder / f"{TOP}.log").write_text(log)
    return figures(log, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Tavbuf logic bench in Icarus.")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameter file")
    parser.add_argument("--top", default="tavbuf", choices=sorted(DEFINES),
                        help="IP whose cases to run (tavbuf_pga adds the gain code cases)")
    parser.add_argument("--periods", action="store_true", help="print every tone period's gain, code and ready")
    options = parser.parse_args(argv)
    folder = run_dir()
    try:
        values = run(folder, options.params, options.top, options.periods)
    except (BenchError, model_run.ModelRunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in figure_names(options.top):
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
