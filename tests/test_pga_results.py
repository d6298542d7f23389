"""Tavbuf-PGA datasheet table from written run folders"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tavbuf import measure, pga_results, post_gain_change, post_noise, post_sp
from tavbuf.datasheet_plots import PlotError
from tavbuf.touchstone import CODES, CORNERS, TouchstoneError
from test_post_sp_step import FREQUENCY, complex_file, gain as s21

SUPPLY = 1.8
REFLECTION = 0.1

# Known gains: code 0 gives 15 dB at each corner less a tenth of a dB a corner, and each code
# steps 3 dB plus 0.05 dB a code below it
BASE_DB = {corner: 15.0 - 0.1 * index for index, corner in enumerate(CORNERS)}
NOISE_DB = {code: 6.0 + 0.5 * code for code in CODES}


def step_db(code):
    return 3.0 * code + 0.05 * code


# Run folders of the variant's sp and noise decks

def forward(path, gain_db):
    source = np.ones_like(FREQUENCY, dtype=complex)
    complex_file(path, post_sp.FORWARD, (source, 0.5 * (1.0 + REFLECTION) * source, 0.5 * s21(gain_db)))


def code_file(path, code):
    levels = [SUPPLY * (code % 2), SUPPLY * (code // 2)]
    row = " ".join(f"{SUPPLY:.6e} {value:.6e}" for value in levels + [SUPPLY])
    path.write_text("vdd v(xdut.code0) vdd v(xdut.code1) vdd v(vdd)\n" + row + "\n")


def folder_of(runs, bench, corner, code):
    folder = runs / "spec" / bench / (corner if code == 0 else f"{corner}_code_{code}")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.include cells.spice\n")
    (folder / "cells.spice").write_text("* The cells of bench\n* tavbuf_pga_core\n"
                                        "* tavbuf_bias, extracted by the project\n")
    return folder


def write_sp(runs, corner, code, applied=None):
    folder = folder_of(runs, "sp", corner, code)
    forward(folder / "sp_fwd.txt", BASE_DB[corner] - step_db(code))
    reverse = np.ones_like(FREQUENCY, dtype=complex)
    complex_file(folder / "sp_rev.txt", post_sp.REVERSE,
                 (reverse, np.zeros_like(reverse), 0.5 * (1.0 + REFLECTION) * reverse))
    code_file(folder / "sp_code.txt", code if applied is None else applied)
    code_file(folder / "sp_code0_applied.txt", 0)
    forward(folder / "sp_code0.txt", BASE_DB[corner])
    return folder


def write_noise(runs, corner, code):
    folder = folder_of(runs, "noise", corner, code)
    source = 1e-9
    total = source * 10.0 ** (NOISE_DB[code] / 20.0)
    (folder / "noise.txt").write_text(
        " frequency onoise_spectrum frequency onoise_rsrc_in\n"
        f" 3.0000000000e+08 {total:.10e} 3.0000000000e+08 {source:.10e}\n")
    return folder


def values_csv(runs, noise_corners=("tt",), shift=None):
    """values.csv as signoff writes it, from the known figures."""
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for code in CODES:
            where = corner if code == 0 else f"{corner} code={code}"
            figures = post_sp.figures(runs / "spec" / "sp" / where.replace(" code=", "_code_"))
            names = {"match": figures["match_db"], "bandwidth": figures["bw_mhz"],
                     "peaking": figures["peaking_db"], "stability": figures["mu_min"]}
            if code == 0:
                names["s21_100m"] = figures["s21_100m_db"]
            else:
                names = {f"{name}_code": value for name, value in names.items()}
                names["step"] = 0.05 * code
            if corner in noise_corners:
                names["noise_stretch" if code == 0 else "noise_code"] = NOISE_DB[code]
            for row, value in names.items():
                if shift and shift == (row, where):
                    value += 1.0
                rows.append(f"{row},{where},{value:.6g},dB,schematic")
    (runs / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def write_runs(runs, noise_corners=("tt",), shift=None):
    for corner in CORNERS:
        for code in CODES:
            write_sp(runs, corner, code)
            if corner in noise_corners:
                write_noise(runs, corner, code)
    values_csv(runs, noise_corners, shift)


# Known answers

def test_each_code_gives_its_step_and_figures(tmp_path):
    write_runs(tmp_path)
    figures, folders = pga_results.collect_sp(tmp_path)
    for corner in CORNERS:
        for code in CODES:
            found = figures[(corner, code)]
            assert found["step"] == pytest.approx(step_db(code), abs=1e-6)
            assert found["s21"] == pytest.approx(BASE_DB[corner] - step_db(code) - 10 * math.log10(1.01), abs=1e-3)
            assert found["bandwidth"] == pytest.approx(1000.0, rel=0.01)
            assert found["match"] == pytest.approx(measure.db(REFLECTION), abs=1e-6)
            assert folders[(corner, code)].name == (corner if code == 0 else f"{corner}_code_{code}")
    print(f"pga_results test: code 3 at tt steps {figures[('tt', 3)]['step']:.3f} dB")


def test_noise_at_tt_alone_marks_the_other_corners(tmp_path):
    write_runs(tmp_path)
    figures, _ = pga_results.collect_sp(tmp_path)
    missing = pga_results.collect_noise(tmp_path, figures)
    for code in CODES:
        assert figures[("tt", code)]["noise"] == pytest.approx(NOISE_DB[code], abs=1e-6)
        assert missing[("ss_hot", code)] == "not run"
    kinds = {"sp": "schematic", "noise": "schematic"}
    text = pga_results.rst_table(figures, missing, tmp_path, tmp_path, kinds, "tavbuf_bias extracted")
    print(text.splitlines()[2])
    assert ".. list-table:: Noise figure at 300 MHz (dB)" in text
    assert "     - 7.50" in text
    assert "     - not run" in text
    assert "which it labels schematic." in text


def test_noise_run_without_a_value_is_named(tmp_path):
    write_runs(tmp_path, noise_corners=("tt", "ff_cold"))

    # Drop ff_cold's figures, as signoff does when a post step fails
    path = tmp_path / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not (line.startswith("noise") and ",ff_cold" in line)))
    (tmp_path / "spec" / "noise" / "ff_cold" / "post.log").write_text("error: value is not finite\n")
    figures, _ = pga_results.collect_sp(tmp_path)
    missing = pga_results.collect_noise(tmp_path, figures)
    assert missing[("ff_cold", 0)].startswith("no value (")
    assert "value is not finite" in missing[("ff_cold", 0)]
    text = pga_results.rst_table(figures, missing, tmp_path, tmp_path,
                                 {"sp": "schematic", "noise": "schematic"}, "all schematic")
    assert "     - no value" in text
    assert "A noise run with no value failed in its post step" in text


# Bad folders

def test_mixed_runs_fail(tmp_path):
    write_runs(tmp_path, shift=("match_code", "ss_hot code=2"))
    with pytest.raises(PlotError, match="match of code 2 at ss_hot"):
        pga_results.collect_sp(tmp_path)


def test_missing_code_run_fails(tmp_path):
    write_runs(tmp_path)
    for path in (tmp_path / "spec" / "sp" / "ff_hot_code_3").iterdir():
        path.unlink()
    (tmp_path / "spec" / "sp" / "ff_hot_code_3").rmdir()
    with pytest.raises(TouchstoneError, match="no sp run of code 3 at ff_hot"):
        pga_results.collect_sp(tmp_path)


def test_code_other_than_its_folder_fails(tmp_path):
    write_runs(tmp_path)
    code_file(tmp_path / "spec" / "sp" / "tt_code_2" / "sp_code.txt", 3)
    with pytest.raises(TouchstoneError, match="applied code 3, not 2"):
        pga_results.collect_sp(tmp_path)


def test_missing_noise_at_tt_fails(tmp_path):
    write_runs(tmp_path, noise_corners=())
    figures, _ = pga_results.collect_sp(tmp_path)
    with pytest.raises(TouchstoneError, match="no noise run at tt"):
        pga_results.collect_noise(tmp_path, figures)


def test_noise_file_with_more_points_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "spec" / "noise" / "tt_code_1" / "noise.txt"
    path.write_text(path.read_text() + " 4.0000000000e+08 1e-9 4.0000000000e+08 1e-9\n")
    figures, _ = pga_results.collect_sp(tmp_path)
    with pytest.raises(PlotError, match="one point at 300 MHz"):
        pga_results.collect_noise(tmp_path, figures)


def test_noise_names_are_the_benchs():
    assert post_noise.NAMES == ("onoise_spectrum", "onoise_rsrc_in")


# Make targets

def make_dry_run(target, *settings):
    root = Path(__file__).resolve().parent.parent
    return subprocess.run(["make", "-n", target, *settings], cwd=root, capture_output=True, text=True, timeout=60)


def test_touchstone_target_writes_both_ips():
    result = make_dry_run("touchstone", "PGA_RUNS=build/ci_pga", "DATASHEET_RUNS=build/ci_fixed")
    assert result.returncode == 0, result.stderr
    assert "tavbuf.touchstone --runs build/ci_fixed" in result.stdout
    assert "tavbuf.touchstone --top tavbuf_pga --runs build/ci_pga" in result.stdout


def test_pga_results_target_takes_the_run_folders():
    result = make_dry_run("pga-results", "PGA_RUNS=build/ci_pga")
    assert result.returncode == 0, result.stderr
    assert ("tavbuf.pga_results --runs build/ci_pga --noise-runs build/ci_pga --gain-change-runs build/ci_pga"
            in " ".join(result.stdout.replace("\\\n", " ").split()))


# Gain-change curve from a written record

def gain_change_run(runs):
    """A gain-change record of the bench's form, each code 3 dB below the last, settling 80 ns after its edge."""
    folder = runs / "spec" / "gain_change" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n")
    (folder / "cells.spice").write_text("* The cells of bench gain_change\n* tavbuf_pga_core\n")
    time = np.arange(0, 29501) * 0.1e-9
    edges = [950.2e-9 + 400e-9 * index for index in range(5)]
    codes = [0, 2, 0, 1, 3, 1]

    # Code at the pins, and the gain it sets 80 ns later
    segment = np.searchsorted(edges, time, side="right")
    pins = np.array(codes)[segment]
    applied = np.array(codes)[np.searchsorted(np.array(edges) + 80e-9, time, side="right")]
    gain = 10.0 ** ((15.0 - 3.0 * applied) / 20.0)
    tone = np.sin(2 * math.pi * 100e6 * time)
    source = 0.02 * tone
    load = 0.01 * gain * tone
    enable = np.where(time > 700.3e-9, SUPPLY, 0.0)
    charge = np.zeros_like(time)
    ready = np.where(time > 850e-9, SUPPLY, 0.0)
    for edge in edges:
        charge[(time > edge + 40e-9) & (time <= edge + 80e-9)] = SUPPLY
        ready[(time > edge + 40e-9) & (time <= edge + 100e-9)] = 0.0
    amp_on = np.where(time > 750e-9, SUPPLY, 0.0)
    mute = np.where(time > 820e-9, 0.0, SUPPLY)
    columns = [enable, source, load, amp_on, charge, mute, ready, SUPPLY * (pins % 2), SUPPLY * (pins // 2)]
    header = "time " + " ".join(post_gain_change.NAMES)
    rows = np.column_stack([time] + columns)
    np.savetxt(folder / "gain_change.txt", rows, fmt="%.9e", header=header, comments="")
    return folder


def gain_change_values(runs, shift=0.0):
    found = post_gain_change.figures(runs / "spec" / "gain_change" / "tt", SUPPLY)
    (runs / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"gain_change,tt,{found['t_change_ns'] + shift:.6g},ns,schematic\n"
        f"gain_change_load,tt,{found['load_step_mv']:.6g},mV,schematic\n"
        f"gain_change_glitch,tt,{found['glitch_mv']:.6g},mV,schematic\n")
    return found


def test_gain_change_curve_is_drawn(tmp_path):
    gain_change_run(tmp_path)
    found = gain_change_values(tmp_path)
    assert found["t_change_ns"] == pytest.approx(80.0, abs=10.0)
    path = pga_results.plot_gain_change(tmp_path, tmp_path / "plots")
    assert path.name == "pga_gain_change.png"
    assert path.stat().st_size < 80_000


def test_gain_change_of_another_run_fails(tmp_path):
    gain_change_run(tmp_path)
    gain_change_values(tmp_path, shift=10.0)
    with pytest.raises(PlotError, match="gain_change at tt"):
        pga_results.plot_gain_change(tmp_path, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()
