"""Touchstone files from the sp runs"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from . import measure, wrdata
from .post_sp import applied_code, read_sweeps

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
IMPEDANCE = 50.0
CONDITIONS = re.compile(r"^\* run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C((, \w+ \w+)*)\s*$")
NUMBER = "{:.10e}"
CELL_LINE = re.compile(r"^\* (tavbuf_\w+)(, extracted by .+)?\s*$")

# Tops and their gain codes
TITLES = {"tavbuf": "Tavbuf", "tavbuf_pga": "Tavbuf-PGA"}
CODES = (0, 1, 2, 3)

# signoff's folder for a run of a row's `at` key, spec/BENCH/tt_code_1
AT_FOLDER = "{corner}_code_{code}"


class TouchstoneError(RuntimeError):
    pass


# Run folders

def run_folder(runs, bench, corner):
    """A corner's run folder in a signoff output folder (spec/BENCH/CORNER)."""
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise TouchstoneError(f"no {bench} run at {corner}: {folder} is missing")
    return folder


def code_folder(runs, bench, corner, code):
    """A code's run folder of the variant. Code 0 is the deck's default, run for the locked rows."""
    if code == 0:
        return run_folder(runs, bench, corner)
    folder = Path(runs) / "spec" / bench / AT_FOLDER.format(corner=corner, code=code)
    if not folder.is_dir():
        raise TouchstoneError(f"no {bench} run of code {code} at {corner}: {folder} is missing")
    return folder


def checked_code_folder(runs, corner, code):
    """A code's sp run folder, refused unless the sequencer applied that code in it."""
    folder = code_folder(runs, "sp", corner, code)
    applied = applied_code(folder / "sp_code.txt")
    if applied != code:
        raise TouchstoneError(f"{folder}: the sequencer applied code {applied}, not {code}")
    return folder


def file_stem(top, corner, code=None):
    """A two-port's name, as tavbuf_tt or tavbuf_pga_code1_tt."""
    return f"{top}_{corner}" if code is None else f"{top}_code{code}_{corner}"


def conditions(folder):
    """Process, supply (V), temperature (C) and the other settings as words, from the run's deck."""
    deck = Path(folder) / "run.sp"
    try:
        first = deck.read_text(encoding="ascii").splitlines()[0]
    except (OSError, UnicodeDecodeError, IndexError) as error:
        raise TouchstoneError(f"{deck}: cannot read the run's conditions ({error})") from error
    match = CONDITIONS.match(first)
    if not match:
        raise TouchstoneError(f"{deck}: first line {first!r} does not give the run's conditions")
    return {"process": match.group(1), "vdd": float(match.group(2)), "temperature": float(match.group(3)),
            "others": match.group(4).lstrip(", ")}


def describe(settings):
    """A run's conditions in words, as "ss process, 1.62 V, 85 C, res high, cap high"."""
    words = f"{settings['process']} process, {settings['vdd']:g} V, {settings['temperature']:g} C"
    return words + (f", {settings['others']}" if settings["others"] else "")


def netlists(folder):
    """Each tavbuf cell of a run, "extracted" or "schematic", from the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot read ({error})") from error
    # Read signoff's heading of each cell
    # An extracted netlist may repeat the bare name in its own first line, so the
    # extracted heading wins.
    kinds = {}
    for line in lines:
        match = CELL_LINE.match(line)
        if match:
            cell = match.group(1)
            if match.group(2) or kinds.get(cell) != "extracted":
                kinds[cell] = "extracted" if match.group(2) else "schematic"
    if not kinds:
        raise TouchstoneError(f"{path}: names no tavbuf cell")
    return kinds


def netlist_note(folder):
    """One line that says which cells of a run are extracted and which are schematic."""
    kinds = netlists(folder)
    parts = []
    for kind in ("extracted", "schematic"):
        cells = sorted(cell for cell, value in kinds.items() if value == kind)
        if cells:
            names = cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]
            parts.append(f"{names} {kind}")
    return ", ".join(parts)


# S-parameters

def s_parameters(folder):
    """Frequency and the S matrix at each point, from a run's sp_fwd.txt and sp_rev.txt."""
    folder = Path(folder)
    frequency, (s11, s21, s12, s22) = read_sweeps(folder / "sp_fwd.txt", folder / "sp_rev.txt")
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0] = s11
    matrix[:, 0, 1] = s12
    matrix[:, 1, 0] = s21
    matrix[:, 1, 1] = s22
    return frequency, matrix


def network(folder, corner, top="tavbuf", code=None):
    """A scikit-rf two-port of a run, with its conditions and netlists as comments."""
    frequency, matrix = s_parameters(folder)
    title = TITLES[top] + " S-parameters" + (f" of gain code {code}" if code is not None else "")
    comments = "\n".join([
        f" {title} at {corner} ({describe(conditions(folder))})",
        f" From the sp bench run in {folder}",
        f" {netlist_note(folder)}",
        " The ports are the sp bench's 50-ohm terminations, so its blocking capacitors and",
        " pad capacitance are inside the two-port.",
    ])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix,
                        z0=IMPEDANCE, name=file_stem(top, corner, code), comments=comments)


def write(two_port, path):
    """Write a two-port's .s2p file, read it back and check it against the two-port."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = two_port.write_touchstone(return_string=True, skrf_comment=False, form="ri",
                                     format_spec_freq=NUMBER, format_spec_A=NUMBER,
                                     format_spec_B=NUMBER)
    path.write_text(text, encoding="ascii")

    # Read the file back
    back = skrf.Network(str(path))
    if back.nports != 2 or not np.allclose(back.z0, IMPEDANCE, rtol=0, atol=1e-12):
        raise TouchstoneError(f"{path}: reads back as {back.nports} ports at {back.z0[0]} ohms")
    if back.f.shape != two_port.f.shape or not np.allclose(back.f, two_port.f, rtol=1e-10, atol=0):
        raise TouchstoneError(f"{path}: frequencies read back differ from the run")
    if not np.allclose(back.s, two_port.s, rtol=1e-9, atol=1e-12):
        raise TouchstoneError(f"{path}: S-parameters read back differ from the run")
    return back


def parse_codes(text, top):
    """Gain codes to convert, [None] for the fixed IP, whose runs have no code."""
    if top == "tavbuf":
        if text:
            raise TouchstoneError("the fixed Tavbuf has no gain code")
        return [None]
    words = [word for word in (text or ",".join(str(code) for code in CODES)).split(",") if word]
    if not words or any(word not in {str(code) for code in CODES} for word in words):
        raise TouchstoneError(f"codes {text!r} are not gain codes 0 to 3")
    return [int(word) for word in dict.fromkeys(words)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/tavbuf",
                        help="signoff output folder that holds spec/sp/CORNER")
    parser.add_argument("--out", default="build/touchstone", help="folder for the .s2p files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between")
    parser.add_argument("--top", default="tavbuf", choices=sorted(TITLES),
                        help="the IP whose runs these are")
    parser.add_argument("--codes", help="gain codes of the variant's runs, with commas between")
    arguments = parser.parse_args()
    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not corners:
            raise TouchstoneError("no corner given")
        codes = parse_codes(arguments.codes, arguments.top)

        # Find every run before writing any file
        folders = {}
        missing = []
        for corner in corners:
            for code in codes:
                try:
                    if code is None:
                        folders[(corner, code)] = run_folder(arguments.runs, "sp", corner)
                    else:
                        folders[(corner, code)] = checked_code_folder(arguments.runs, corner, code)
                except (TouchstoneError, wrdata.WrdataError, measure.MeasureError) as error:
                    missing.append(str(error))
        if missing:
            raise TouchstoneError("; ".join(missing))

        # Convert every run before writing any file
        networks = {key: network(folder, key[0], arguments.top, key[1]) for key, folder in folders.items()}

        # Write each run
        for (corner, code), two_port in networks.items():
            path = Path(arguments.out) / f"{file_stem(arguments.top, corner, code)}.s2p"
            back = write(two_port, path)
            s21 = measure.value_at(back.f, measure.db(back.s[:, 1, 0]), 100e6)
            which = corner if code is None else f"{corner} code {code}"
            print(f"touchstone: {which}: wrote {path}, {len(back.f)} points from "
                  f"{back.f[0] / 1e6:g} MHz to {back.f[-1] / 1e9:g} GHz, read back, "
                  f"S21 at 100 MHz {s21:.3f} dB")
    except (TouchstoneError, wrdata.WrdataError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
