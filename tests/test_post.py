"""Idle, start-up and noise post steps on written files"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_post(step, folder, *arguments):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, "-m", f"tavbuf.{step}", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def rows(scale, values, header):
    """A real vector behind its own scale, as ngspice writes it."""
    lines = [f" {header[0]:<17} {header[1]:<17}\n"] if header else []
    lines += [f" {t:.10e}  {v:.10e} \n" for t, v in zip(scale, values)]
    return "".join(lines)


def repeat_row(text, row):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:row] + [lines[row - 1]] + lines[row:])


def failed(result):
    return result.returncode != 0 and result.stderr.startswith("error: ") and " = " not in result.stdout


# Power-down current

def idle_text(current, header=("time", "i(vdd)")):
    return rows([t * 1e-9 for t in range(301)], [current] * 301, header)


def write_idle(folder, text, log="No. of Data Rows : 301\n"):
    (folder / "idle.txt").write_text(text)
    (folder / "run.log").write_text(log)


def test_post_idle_reads_current(tmp_path):
    write_idle(tmp_path, idle_text(-2e-6))
    result = run_post("post_idle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "i_pd_ua = 2\n"


@pytest.mark.parametrize("case", ["transient_fallback", "repeated_point", "no_header", "wrong_name",
                                  "truncated"])
def test_post_idle_fails(tmp_path, case):
    text = idle_text(-1e-6)
    log = "Note: Transient op started\n" if case == "transient_fallback" else "No. of Data Rows : 301\n"
    text = {
        "transient_fallback": text,
        "repeated_point": repeat_row(text, 150),
        "no_header": text.split("\n", 1)[1],
        "wrong_name": idle_text(-1e-6, header=("time", "i(vss)")),
        "truncated": text[:-10],
    }[case]
    write_idle(tmp_path, text, log)
    assert failed(run_post("post_idle", tmp_path))


def test_post_idle_fails_without_log(tmp_path):
    (tmp_path / "idle.txt").write_text(idle_text(-1e-6))
    assert failed(run_post("post_idle", tmp_path))


# Start-up current

WINDOWS = "--windows=1e-6:2e-6,3e-6:4e-6"


def write_startup(folder, current_text, reference=-10e-3):
    (folder / "startup_op.txt").write_text(rows([1.0], [reference], ("v(vdd)", "i(vdd)")))
    (folder / "startup.txt").write_text(current_text)


def startup_text(header=("time", "i(vdd)")):
    # 10 mA in the first window and 11 mA in the second, so the worst is 10 %
    time = [t * 0.1e-6 for t in range(51)]
    current = [-10e-3 if t < 2.5e-6 else -11e-3 for t in time]
    return rows(time, current, header)


def test_post_startup_takes_the_worst_window(tmp_path):
    write_startup(tmp_path, startup_text())
    result = run_post("post_startup", tmp_path, WINDOWS)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "current_error_pct = 10\n"


@pytest.mark.parametrize("case", ["repeated_point", "no_header", "operating_point_without_header"])
def test_post_startup_fails(tmp_path, case):
    text = startup_text()
    if case == "repeated_point":
        write_startup(tmp_path, repeat_row(text, 30))
    elif case == "no_header":
        write_startup(tmp_path, text.split("\n", 1)[1])
    else:
        write_startup(tmp_path, text)
        (tmp_path / "startup_op.txt").write_text(rows([1.0], [-10e-3], None))
    assert failed(run_post("post_startup", tmp_path, WINDOWS))


# Noise figure

def noise_text(total, source, names=("onoise_spectrum", "onoise_rsrc_in")):
    header = f" frequency         {names[0]:<17} frequency         {names[1]:<17}\n"
    return header + f" 3.0000000000e+08  {total:.10e}  3.0000000000e+08  {source:.10e} \n"


def test_post_noise_reads_figure(tmp_path):
    (tmp_path / "noise.txt").write_text(noise_text(2e-9, 1e-9))
    result = run_post("post_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.endswith("nf_300m_db = 6.0206\n")


@pytest.mark.parametrize("case", ["exchanged_names", "no_header", "two_points"])
def test_post_noise_fails(tmp_path, case):
    text = {
        "exchanged_names": noise_text(2e-9, 1e-9, names=("onoise_rsrc_in", "onoise_spectrum")),
        "no_header": noise_text(2e-9, 1e-9).split("\n", 1)[1],
        "two_points": noise_text(2e-9, 1e-9) + " 3.0000000000e+08  2.0e-09  3.0000000000e+08  1.0e-09 \n",
    }[case]
    (tmp_path / "noise.txt").write_text(text)
    assert failed(run_post("post_noise", tmp_path))
