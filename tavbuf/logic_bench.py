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
FIGURES = ("failures", "unknown_outputs")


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


def figures(log):
    """The testbench's figures, each printed exactly once."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {name} {len(found)} times, expected once")
        values[name] = int(found[0])
    if not re.search(r"\$finish called", log):
        raise BenchError("the testbench did not reach $finish")
    return values


def run(folder, parameter_path):
    folder = Path(folder).resolve()
    include = model_run.include_folder(parameter_path, folder / "include")
    image = folder / f"{TOP}.vvp"
    print(f"logic_bench: building {TOP} in Icarus with {parameter_path}", flush=True)
    output = call(["iverilog", "-g2012", "-I", str(include), "-s", TOP, "-o", str(image),
                   *(str(path) for path in SOURCES)], folder, "iverilog")

    # Refuse any warning, since Icarus only warns on an undefined macro
    if re.search(r"warning", output, re.IGNORECASE):
        raise BenchError(f"iverilog warned:\n{output}")

    print(f"logic_bench: running {image.name}", flush=True)
    log = call(["vvp", "-n", str(image)], folder, "vvp")
    (folder / f"{TOP}.log").write_text(log)

    # Echo the testbench's progress, leaving the figures to be printed once
    for line in log.splitlines():
        if not any(line.startswith(f"{name} = ") for name in FIGURES):
            print(line)
    return figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Tavbuf logic bench in Icarus.")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameter file")
    options = parser.parse_args(argv)
    folder = run_dir()
    try:
        values = run(folder, options.params)
    except (BenchError, model_run.ModelRunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
