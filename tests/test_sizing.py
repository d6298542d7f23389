"""Sizing script on the example core"""

import sys
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "devices_example.toml"


def run(tmp_path, devices):
    return subprocess.run([sys.executable, "-m", "tavbuf.sizing", "--devices", str(devices),
                           "--work", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def test_example_solves_to_unit_loop_gain(tmp_path):
    result = run(tmp_path, EXAMPLE)
    assert result.returncode == 0, result.stderr
    assert "| loop gain T | 1.000 |" in result.stdout
    assert "| input resistance (ohm) | 50.0 |" in result.stdout
    assert "| output resistance (ohm) | 50.0 |" in result.stdout


def test_missing_value_fails(tmp_path):
    text = EXAMPLE.read_text().replace("rdd1 = 2000\n", "")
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
