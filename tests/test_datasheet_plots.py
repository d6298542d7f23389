"""Compression panel of the datasheet on written tables"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tavbuf import datasheet_plots

ROOT = Path(__file__).resolve().parent.parent


def table(model, transistors, header="pin_dbm,pout_dbm,source"):
    rows = [f"{pin},{pout},model" for pin, pout in model]
    rows += [f"{pin},{pout},transistors" for pin, pout in transistors]
    return header + "\n" + "\n".join(rows) + "\n"


def compressing():
    """15 dB of gain to -12 dBm in, then 0.5 dB short at -11 dBm and 1.5 dB short at -10 dBm."""
    model = [(pin, pin + 15.0) for pin in range(-40, -11)] + [(-11, 3.5), (-10, 3.5)]
    return model, [(-30, 15.1), (-10, 3.4)]


def plot(tmp_path, text):
    path = tmp_path / "compression.csv"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, "-m", "tavbuf.datasheet_plots", "--only", "compression",
                           "--compression", str(path), "--out", str(tmp_path / "plots")],
                          cwd=ROOT, capture_output=True, text=True)


def test_compression_point_of_known_table():
    model, _ = compressing()
    pin, pout = datasheet_plots.compression_point(np.array(model, dtype=float))
    assert pin == pytest.approx(-10.5, abs=1e-9)
    assert pout == pytest.approx(3.5, abs=1e-9)


def test_linear_table_has_no_compression_point():
    model = np.array([(pin, pin + 15.0) for pin in range(-40, 0)], dtype=float)
    assert datasheet_plots.compression_point(model) is None


def test_compression_plot_is_written(tmp_path):
    result = plot(tmp_path, table(*compressing()))
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "plots" / "compression.png").stat().st_size < 80_000


def test_missing_table_fails(tmp_path):
    result = plot(tmp_path, None)
    assert result.returncode != 0
    assert "compression.csv is missing" in result.stderr
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("case", ["garbled", "unknown_source", "no_transistors", "wrong_header"])
def test_bad_table_fails(tmp_path, case):
    model, transistors = compressing()
    text = {
        "garbled": table(model, transistors).replace("3.5", "3.5x", 1),
        "unknown_source": table(model, transistors).replace("transistors", "schematic", 1),
        "no_transistors": table(model, []),
        "wrong_header": table(model, transistors, header="pin,pout,source"),
    }[case]
    result = plot(tmp_path, text)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stderr.startswith("error: compression: ")
