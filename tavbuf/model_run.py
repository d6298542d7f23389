"""Tavbuf model runner"""

# Times on the command line and in the testbench are in ns, and in the
# record in s.

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "tavbuf_seq.sv", ROOT / "model" / "tavbuf_model.sv",
           ROOT / "model" / "tb_tavbuf_model.sv")
MODEL_SOURCE = ROOT / "model" / "tavbuf_model.sv"
TOP = "tb_tavbuf_model"
PARAMETER_FILE = "tavbuf_model_params.svh"
PARAMETER_MACRO = "TAVBUF_MODEL_PARAMS"
SIMULATORS = ("verilator", "icarus")

# Record layout as the testbench writes it
RECORD_STEP = 20e-12
COLUMNS = ("time", "rf_in", "rf_out", "en", "amp_on", "charge", "mute", "ready", "code")
ANALOG = ("time", "rf_in", "rf_out")
LOGIC_VALUES = {"0": 0.0, "1": 1.0, "x": math.nan, "z": math.nan}
CODE_VALUES = {"0": 0.0, "1": 1.0, "2": 2.0, "3": 3.0, "x": math.nan, "z": math.nan}


class ModelRunError(RuntimeError):
    pass


# Parameters

def model_defaults(source=MODEL_SOURCE):
    """The model's parameter names and defaults, read from its source."""
    try:
        text = Path(source).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelRunError(f"{source}: cannot read ({error})") from error
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([^,\n)]+)", text)
    if not found:
        raise ModelRunError(f"{source}: no real parameters found")
    return {name: _number(value, f"{source}: {name}") for name, value in found}


def read_parameters(path, source=MODEL_SOURCE):
    """Every model parameter, with the values that a parameter file overrides."""
    defaults = model_defaults(source)
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelRunError(f"{path}: cannot read ({error})") from error

    # Join continued lines and find the one definition
    text = text.replace("\\\n", " ")
    definitions = [line for line in text.splitlines() if line.strip().startswith("`define")]
    mine = [line for line in definitions if line.split()[1:2] == [PARAMETER_MACRO]]
    if len(mine) != 1:
        raise ModelRunError(f"{path}: expected one `define {PARAMETER_MACRO}, found {len(mine)}")
    body = mine[0].strip()[len("`define") :].strip()[len(PARAMETER_MACRO) :].strip()

    # Parse each override strictly
    parameters = dict(defaults)
    given = set()
    for item in body.split(","):
        match = re.fullmatch(r"\s*\.(\w+)\s*\(\s*([^()]+?)\s*\)\s*", item)
        if not match:
            raise ModelRunError(f"{path}: cannot parse {item.strip()!r}")
        name, value = match.groups()
        if name not in defaults:
            raise ModelRunError(f"{path}: {name} is not a model parameter")
        if name in given:
            raise ModelRunError(f"{path}: {name} is given twice")
        given.add(name)
        parameters[name] = _number(value, f"{path}: {name}")
    return parameters


def _number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ModelRunError(f"{where}: {text.strip()!r} is not a number") from error
    if not math.isfinite(value):
        raise ModelRunError(f"{where}: {text.strip()!r} is not finite")
    return value


def include_folder(parameter_path, folder):
    """Copy a parameter file into folder under the name that the testbench includes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copyfile(parameter_path, folder / PARAMETER_FILE)
    except OSError as error:
        raise ModelRunError(f"{parameter_path}: cannot copy ({error})") from error
    return folder


# Build and run

def build(simulator, include, folder):
    """Compile the tone testbench into folder and return the runner's command."""
    include = Path(include).resolve()
    folder = Path(folder).resolve()
    if simulator not in SIMULATORS:
        raise ModelRunError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}")
    if not (include / PARAMETER_FILE).is_file():
        raise ModelRunError(f"{include} holds no {PARAMETER_FILE}")
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in SOURCES]
    print(f"model_run: building {TOP} in {simulator} with {include / PARAMETER_FILE}", flush=True)

    if simulator == "icarus":
        image = folder / f"{TOP}.vvp"
        output = _call(["iverilog", "-g2012", "-I", str(include), "-s", TOP, "-o", str(image), *sources],
                       folder, "iverilog")
        # Icarus only warns on an undefined macro or a truncated port, so take any warning as a failure
        if re.search(r"warning", output, re.IGNORECASE):
            raise ModelRunError(f"iverilog warned:\n{output}")
        return ["vvp", "-n", str(image)]

    # Build Verilator on one job and without host-specific flags
    objects = folder / "verilator"
    _call(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1", "--top-module", TOP,
           f"-I{include}", "-Mdir", str(objects), "-o", TOP, *sources], folder, "verilator")
    return [str(objects / TOP)]


def run(command, tone_hz, amplitude_v, enable_ns, stop_ns, record_path, code=0, change=None):
    """Run one tone and return the record as arrays.

    The gain pins hold code from time zero, and change, a pair of a time in ns
    and a code, changes them once.
    """
    record_path = Path(record_path).resolve()
    if record_path.exists():
        record_path.unlink()
    arguments = [f"+tone_hz={tone_hz:.12g}", f"+amplitude_v={amplitude_v:.12g}",
                 f"+enable_ns={enable_ns:.12g}", f"+stop_ns={stop_ns:.12g}", f"+record={record_path}",
                 f"+code={code:d}"]
    if change is not None:
        arguments += [f"+change_ns={change[0]:.12g}", f"+change_code={change[1]:d}"]
    print(f"model_run: tone {tone_hz:.6g} Hz at {amplitude_v:.6g} V, code {code}, en at {enable_ns:g} ns, "
          + (f"code {change[1]} at {change[0]:g} ns, " if change is not None else "")
          + f"stop at {stop_ns:g} ns", flush=True)
    output = _call(command + arguments, record_path.parent, Path(command[-1]).name)
    if not re.search(rf"^{TOP}: \d+ rows", output, re.MULTILINE):
        raise ModelRunError(f"the testbench did not report its record:\n{output}")
    record = read_record(record_path)
    if record["time"][-1] < stop_ns * 1e-9 - RECORD_STEP:
        raise ModelRunError(f"{record_path}: record ends at {record['time'][-1]:.6g} s, "
                            f"before {stop_ns * 1e-9:.6g} s")
    return record


def _call(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    except OSError as error:
        raise ModelRunError(f"{name}: cannot start ({error})") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelRunError(f"{name} exited with {result.returncode}:\n{output}")
    if re.search(r"\b(fatal|error)\b", output, re.IGNORECASE):
        raise ModelRunError(f"{name} reported an error:\n{output}")
    return output


# Record

def read_record(path):
    """The testbench's record as a dict of arrays, x and z read as nan.

    The file holds a header of column names, one row per RECORD_STEP from
    time zero, and a last line "end N" with the row count.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelRunError(f"{path}: cannot read ({error})") from error
    if not text:
        raise ModelRunError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ModelRunError(f"{path}: last line is truncated (no line end)")
    lines = text.splitlines()
    if len(lines) < 3:
        raise ModelRunError(f"{path}: {len(lines)} lines, too short for a record")

    # Check the header and the row count
    if lines[0].split() != list(COLUMNS):
        raise ModelRunError(f"{path}:1: header {lines[0]!r}, expected {' '.join(COLUMNS)!r}")
    closing = lines[-1].split()
    if len(closing) != 2 or closing[0] != "end" or not closing[1].isdigit():
        raise ModelRunError(f"{path}:{len(lines)}: expected 'end N', found {lines[-1]!r}")
    rows = lines[1:-1]
    if int(closing[1]) != len(rows):
        raise ModelRunError(f"{path}: end line counts {closing[1]} rows, file holds {len(rows)}")

    # Parse every row strictly
    table = np.empty((len(rows), len(COLUMNS)))
    for index, line in enumerate(rows):
        number = index + 2
        tokens = line.split()
        if len(tokens) != len(COLUMNS):
            raise ModelRunError(f"{path}:{number}: {len(tokens)} columns, expected {len(COLUMNS)}")
        for column, token in enumerate(tokens):
            if COLUMNS[column] in ANALOG:
                try:
                    value = float(token)
                except ValueError as error:
                    raise ModelRunError(f"{path}:{number}: {COLUMNS[column]} {token!r} is not a number") from error
                if not math.isfinite(value):
                    raise ModelRunError(f"{path}:{number}: {COLUMNS[column]} is not finite")
            elif COLUMNS[column] == "code":
                if token.lower() not in CODE_VALUES:
                    raise ModelRunError(f"{path}:{number}: code {token!r} is not 0 to 3, x or z")
                value = CODE_VALUES[token.lower()]
            else:
                if token.lower() not in LOGIC_VALUES:
                    raise ModelRunError(f"{path}:{number}: {COLUMNS[column]} {token!r} is not 0, 1, x or z")
                value = LOGIC_VALUES[token.lower()]
            table[index, column] = value

    # Require the fixed step from time zero
    expected = RECORD_STEP * np.arange(len(rows))
    off = np.abs(table[:, 0] - expected) > 1e-3 * RECORD_STEP
    if np.any(off):
        number = int(np.argmax(off)) + 2
        raise ModelRunError(f"{path}:{number}: time {table[number - 2, 0]:.9e} s is off the "
                            f"{RECORD_STEP * 1e12:g} ps step")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run the Tavbuf model on one tone.")
    parser.add_argument("--simulator", choices=SIMULATORS, required=True)
    parser.add_argument("--include", required=True, help=f"folder that holds {PARAMETER_FILE}")
    parser.add_argument("--build", required=True, help="folder for the build and the record")
    parser.add_argument("--tone-hz", type=float, required=True)
    parser.add_argument("--amplitude-v", type=float, required=True, help="source open-circuit amplitude")
    parser.add_argument("--enable-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--record", default=None, help="record file, by default model.txt in the build folder")
    parser.add_argument("--code", type=int, choices=range(4), default=0, help="gain code from time zero")
    parser.add_argument("--change", nargs=2, metavar=("NS", "CODE"), default=None,
                        help="change the gain pins to CODE at NS")
    options = parser.parse_args(argv)
    try:
        command = build(options.simulator, options.include, options.build)
        record_path = options.record or str(Path(options.build) / "model.txt")
        change = None
        if options.change:
            change = (_number(options.change[0], "--change"), int(options.change[1]))
        record = run(command, options.tone_hz, options.amplitude_v, options.enable_ns, options.stop_ns,
                     record_path, options.code, change)
    except (ModelRunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_run: {len(record['time'])} rows in {record_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
