"""Gain step of the variant's sp post step"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tavbuf import post_sp

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(6, 10, 401)
SUPPLY = 1.8


def complex_file(path, names, columns):
    """A wrdata file of complex vectors with wr_vecnames, each behind its own frequency column."""
    header = []
    for name in names:
        header += ["frequency", name, name]
    rows = [" ".join(" ".join(f"{value:.10e}" for value in (f, c.real, c.imag)) for c in row)
            for f, row in zip(FREQUENCY, zip(*columns))]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def gain(db):
    """S21 of db at low frequency with one pole at 1 GHz."""
    return 10.0 ** (db / 20.0) / (1.0 + 1j * FREQUENCY / 1e9)


def sweep(path, names, s21, reflection=0.0):
    source = np.ones_like(FREQUENCY, dtype=complex)
    complex_file(path, names, (source, 0.5 * (1.0 + reflection) * source, 0.5 * s21))


def code_file(path, code, supply=SUPPLY):
    levels = [supply * (code % 2), supply * (code // 2)]
    header = "vdd v(xdut.code0) vdd v(xdut.code1) vdd v(vdd)"
    row = " ".join(f"{supply:.6e} {value:.6e}" for value in levels + [supply])
    path.write_text(header + "\n" + row + "\n")


def write_run(folder, code, code_db, reference_db):
    """A run folder of the variant's sp deck at a code, with code 0's forward sweep."""
    sweep(folder / "sp_fwd.txt", post_sp.FORWARD, gain(code_db))
    reverse = np.ones_like(FREQUENCY, dtype=complex)
    complex_file(folder / "sp_rev.txt", post_sp.REVERSE, (reverse, 0.05 * reverse, 0.5 * reverse))
    code_file(folder / "sp_code.txt", code)
    code_file(folder / "sp_code0_applied.txt", 0)
    sweep(folder / "sp_code0.txt", post_sp.FORWARD, gain(reference_db))


def run_step(folder, code=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_CODE", None)
    if code is not None:
        environment["SIGNOFF_CODE"] = str(code)
    return subprocess.run([sys.executable, "-m", "tavbuf.post_sp", "--step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("code, code_db, reference_db, error", [
    (2, 9.5, 15.0, -0.5),
    (1, 11.2, 15.0, 0.8),
    (3, 4.0, 14.0, 1.0),
])
def test_step_error_has_its_sign_and_scale(tmp_path, code, code_db, reference_db, error):
    write_run(tmp_path, code, code_db, reference_db)
    result = run_step(tmp_path, code)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["code"] == code
    assert found["step_error_db"] == pytest.approx(error, abs=1e-3)
    assert found["s21_100m_db"] == pytest.approx(code_db - 10.0 * np.log10(1.01), abs=1e-3)


def test_step_without_the_code_in_the_environment(tmp_path):
    write_run(tmp_path, 2, 9.5, 15.0)
    result = run_step(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["step_error_db"] == pytest.approx(-0.5, abs=1e-3)


def test_fixed_deck_gives_no_step(tmp_path):
    write_run(tmp_path, 0, 15.0, 15.0)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "tavbuf.post_sp"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "step_error_db" not in result.stdout


def test_code_other_than_asked_fails(tmp_path):
    write_run(tmp_path, 1, 12.0, 15.0)
    result = run_step(tmp_path, 2)
    assert result.returncode != 0
    assert "applied code 1" in result.stderr


def test_reference_not_at_code_0_fails(tmp_path):
    write_run(tmp_path, 2, 9.0, 15.0)
    code_file(tmp_path / "sp_code0_applied.txt", 2)
    result = run_step(tmp_path, 2)
    assert result.returncode != 0
    assert "not 0" in result.stderr


def test_code_bit_between_rails_fails(tmp_path):
    write_run(tmp_path, 1, 12.0, 15.0)
    (tmp_path / "sp_code.txt").write_text("vdd v(xdut.code0) vdd v(xdut.code1) vdd v(vdd)\n"
                                          "1.8 0.9 1.8 0 1.8 1.8\n")
    result = run_step(tmp_path, 1)
    assert result.returncode != 0
    assert "no logic level" in result.stderr


def test_missing_reference_sweep_fails(tmp_path):
    write_run(tmp_path, 3, 6.0, 15.0)
    (tmp_path / "sp_code0.txt").unlink()
    result = run_step(tmp_path, 3)
    assert result.returncode != 0
    assert "sp_code0.txt" in result.stderr


def test_truncated_reference_sweep_fails(tmp_path):
    write_run(tmp_path, 3, 6.0, 15.0)
    text = (tmp_path / "sp_code0.txt").read_text()
    (tmp_path / "sp_code0.txt").write_text(text[:len(text) // 2])
    result = run_step(tmp_path, 3)
    assert result.returncode != 0


def test_exchanged_reference_sweep_fails(tmp_path):
    write_run(tmp_path, 3, 6.0, 15.0)
    (tmp_path / "sp_code0.txt").write_text((tmp_path / "sp_rev.txt").read_text())
    result = run_step(tmp_path, 3)
    assert result.returncode != 0
    assert "header" in result.stderr
