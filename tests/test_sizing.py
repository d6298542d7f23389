"""Sizing script on the example core"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "devices_example.toml"
CORE = ROOT / "tests" / "cases" / "core_example.spice"


def run(tmp_path, devices, *options):
    return subprocess.run([sys.executable, "-m", "tavbuf.sizing", "--devices", str(devices),
                           "--core", str(CORE), "--work", str(tmp_path), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_example_solves_to_unit_loop_gain(tmp_path):
    result = run(tmp_path, EXAMPLE)
    assert result.returncode == 0, result.stderr
    assert "| loop gain T | 1.000 |" in result.stdout
    assert "| input resistance (ohm) | 50.0 |" in result.stdout
    assert "| output resistance (ohm) | 50.0 |" in result.stdout


def test_example_solves_to_a_flat_response(tmp_path):
    result = run(tmp_path, EXAMPLE)
    assert result.returncode == 0, result.stderr
    flat = result.stdout.split("| figure | solved for Q = 0.707, nodal |")[1]
    assert "| Q of the response | 0.707 |" in flat
    assert "| S21 at 100 MHz (dB) | 14.00 |" in flat


def test_missing_value_fails(tmp_path):
    text = re.sub(r"(?m)^rdd1 = .*\n", "", EXAMPLE.read_text())
    devices = tmp_path / "devices.toml"
    devices.write_text(text)
    result = run(tmp_path, devices)
    assert result.returncode != 0
    assert "rdd1" in result.stderr


def test_unknown_model_fails(tmp_path):
    text = EXAMPLE.read_text().replace('model = "sky130_fd_pr__nfet_01v8"', 'model = "sky130_fd_pr__nfet_none"')
    devices = tmp_path / "devices.toml"
    devices.write_text(text)
    assert run(tmp_path, devices).returncode != 0


def test_corner_runs_its_own_deck(tmp_path):
    result = run(tmp_path, EXAMPLE, "--corner", "ss_hot")
    assert result.returncode == 0, result.stderr
    assert "at ss_hot, 1.62 V, 85 C" in result.stdout
    assert ".temp 85" in (tmp_path / "sizing_op.sp").read_text()
    assert "parameters_res_high" in (tmp_path / "sizing_op.sp").read_text()
    assert "resistors are solved at the record's corner only" in result.stdout
    assert "| loop gain T | 1.000 |" not in result.stdout


def test_unknown_corner_fails(tmp_path):
    result = run(tmp_path, EXAMPLE, "--corner", "sf_hot")
    assert result.returncode != 0
    assert "sf_hot" in result.stderr


def test_five_corner_table(tmp_path):
    result = run(tmp_path, EXAMPLE, "--corners")
    assert result.returncode == 0, result.stderr
    assert "| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |" in result.stdout
    assert re.search(r"\| Q of the response, nodal( \| [0-9.]+){5} \|", result.stdout)
