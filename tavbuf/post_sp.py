"""S-parameter post step"""

import argparse
import os

import numpy as np

from . import measure, wrdata
from .post import fail, main_guard, report, run_dir

# Vectors as benches/sp.sp writes them with wr_vecnames
# The driving source comes first, so exchanged files fail on their names.
FORWARD = ("v(src_in)", "v(port_in)", "v(port_out)")
REVERSE = ("v(src_out)", "v(port_in)", "v(port_out)")

# Code outputs of the variant's sequencer at the operating point, with the supply
CODE = ("v(xdut.code0)", "v(xdut.code1)", "v(vdd)")
STEP_DB = 3.0


def read_sweeps(forward_path, reverse_path):
    """Frequency and (S11, S21, S12, S22) from the forward and reverse AC files."""
    scale, forward = wrdata.read(forward_path, names=FORWARD, complex_values=True, scale="frequency")
    reverse_scale, reverse = wrdata.read(reverse_path, names=REVERSE, complex_values=True,
                                         scale="frequency")
    if len(scale) != len(reverse_scale) or (scale != reverse_scale).any():
        raise measure.MeasureError(f"{forward_path} and {reverse_path}: forward and reverse sweeps differ")
    return scale, measure.s_parameters(forward, reverse)


def figures(folder):
    scale, (s11, s21, s12, s22) = read_sweeps(folder / "sp_fwd.txt", folder / "sp_rev.txt")
    return {
        "s21_100m_db": float(measure.value_at(scale, measure.db(s21), 100e6)),
        "bw_mhz": measure.bandwidth(scale, s21) / 1e6,
        "match_db": measure.match(scale, s11, s22),
        "peaking_db": measure.peaking(scale, s21),
        "mu_min": measure.mu_min(scale, s11, s21, s12, s22),
    }


# Gain steps of the variant

def applied_code(path):
    """The code on the sequencer's code outputs, each bit within a tenth of the supply of a rail."""
    _, (bit0, bit1, supply) = wrdata.read(path, names=CODE)
    if len(supply) != 1:
        raise measure.MeasureError(f"{path}: {len(supply)} rows, expected one operating point")
    code = 0
    for weight, level in ((1, bit0[0]), (2, bit1[0])):
        share = level / supply[0]
        if 0.1 < share < 0.9:
            raise measure.MeasureError(f"{path}: code bit at {level:.3f} V is no logic level")
        code += weight if share >= 0.9 else 0
    return code


def forward_gain_100m(path):
    """S21 at 100 MHz in dB from a forward AC file."""
    scale, (source, _, port_out) = wrdata.read(path, names=FORWARD, complex_values=True, scale="frequency")
    if np.any(source == 0):
        raise measure.MeasureError(f"{path}: forward source voltage is zero")
    return float(measure.value_at(scale, measure.db(2.0 * port_out / source), 100e6))


def step_error(folder, s21_100m_db, expected_code=None):
    """S21 at 100 MHz of code 0 less that of the run's code, less 3 dB times the code."""
    code = applied_code(folder / "sp_code.txt")
    if expected_code is not None and code != expected_code:
        raise measure.MeasureError(f"the sequencer applied code {code}, the run asked for {expected_code}")
    reference = applied_code(folder / "sp_code0_applied.txt")
    if reference != 0:
        raise measure.MeasureError(f"the reference run applied code {reference}, not 0")
    return code, forward_gain_100m(folder / "sp_code0.txt") - s21_100m_db - STEP_DB * code


def requested_code():
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        fail(f"SIGNOFF_CODE={text!r} is not a number")
    if value != int(value) or not 0 <= value <= 3:
        fail(f"SIGNOFF_CODE={text!r} is not a gain code")
    return int(value)


def main():
    parser = argparse.ArgumentParser(description="S-parameter figures of an sp run folder.")
    parser.add_argument("--step", action="store_true",
                        help="also give the gain step against the deck's run at code 0")
    arguments = parser.parse_args()

    def body():
        folder = run_dir()
        found = figures(folder)
        if arguments.step:
            code, error = step_error(folder, found["s21_100m_db"], requested_code())
            found["code"] = code
            found["step_error_db"] = error
        report(found)

    main_guard(body)


if __name__ == "__main__":
    main()
