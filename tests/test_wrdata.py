"""Strict wrdata reader and the post steps on bad files"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tavbuf import wrdata

ROOT = Path(__file__).resolve().parent.parent

# Layouts as ngspice 45 writes them: each vector behind its own scale column
REAL = (" 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00 \n"
        " 1.00000000e-09  1.50000000e+00  1.00000000e-09  2.50000000e+00 \n"
        " 2.00000000e-09  1.75000000e+00  2.00000000e-09  2.75000000e+00 \n")
COMPLEX = (" 1.00000000e+06  5.0e-01 -1.0e-03  1.00000000e+06  2.5e-01  0.0e+00 \n"
           " 1.00000000e+07  4.9e-01 -1.0e-02  1.00000000e+07  2.4e-01  1.0e-03 \n")


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_real_vectors(tmp_path):
    scale, (first, second) = wrdata.read(write(tmp_path, REAL), 2)
    assert list(scale) == [0.0, 1e-9, 2e-9]
    assert list(second) == [2.0, 2.5, 2.75]


def test_complex_vectors(tmp_path):
    scale, (first, second) = wrdata.read(write(tmp_path, COMPLEX), 2, complex_values=True)
    assert first[1] == pytest.approx(0.49 - 0.01j)
    assert second[1] == pytest.approx(0.24 + 0.001j)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n", "empty"),
    (REAL[:-20], "truncated"),
    (REAL + " 3.0e-09  1.0 \n", "columns"),
    (REAL.replace("1.50000000e+00", "1.5O000000e+00"), "non-numeric"),
    (REAL.replace("2.00000000e-09", "0.50000000e-09"), "monotonic"),
    (REAL.replace("1.00000000e-09  2.5", "1.10000000e-09  2.5"), "different scale"),
    (REAL.replace("1.75000000e+00", "nan"), "finite"),
], ids=["empty", "blank", "truncated", "short_row", "garbled", "non_monotonic", "scale_mismatch", "nan"])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(wrdata.WrdataError, match=message):
        wrdata.read(write(tmp_path, text), 2)


def test_complex_read_as_real_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="columns"):
        wrdata.read(write(tmp_path, COMPLEX), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(tmp_path / "absent.txt", 1)


def run_post(step, folder, *arguments, vdd="1.8"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, "-m", f"tavbuf.{step}", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("cut", ["truncated", "empty", "garbled"])
def test_post_wake_fails_on_bad_file(tmp_path, cut):
    rows = [f" {t * 1e-10:.8e}  0.0 {t * 1e-10:.8e}  0.0 {t * 1e-10:.8e}  0.9 {t * 1e-10:.8e} -1e-3 \n"
            for t in range(2000)]
    text = "".join(rows)
    text = {"truncated": text[:-30], "empty": "", "garbled": text.replace("0.9", "O.9", 1)}[cut]
    write(tmp_path, text, "wake.txt")
    result = run_post("post_wake", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def idle_rows(current):
    return "".join(f" {t * 1e-9:.8e} {current:.8e} \n" for t in range(301))


def test_post_idle_fails_on_transient_fallback(tmp_path):
    write(tmp_path, idle_rows(-1e-6), "idle.txt")
    write(tmp_path, "Note: Transient op started\n", "run.log")
    assert run_post("post_idle", tmp_path).returncode != 0


def test_post_idle_reads_current(tmp_path):
    write(tmp_path, idle_rows(-2e-6), "idle.txt")
    write(tmp_path, "No. of Data Rows : 301\n", "run.log")
    result = run_post("post_idle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "i_pd_ua = 2\n" in result.stdout
