"""Idle, start-up and noise post steps on written files"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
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


# Power-down current after a clock stop

def stop_record(stopped, running, drift=0.0, stop=(600e-9, 4.75e-6), end=5e-6):
    """Clock edges every 10 ns except during the stop, a current of running amps with the clock
    on and of stopped amps, moving by drift amps a microsecond, while it is off."""
    times = []
    t = 0.0
    while t < end - 1e-12:
        if stop[0] <= t < stop[1]:
            times += list(np.arange(t, stop[1] - 1e-9, 50e-9)) + [stop[1] - 0.1e-9]
            t = stop[1]
            continue
        times += [t, t + 0.1e-9, t + 4.9e-9, t + 5.0e-9]
        t += 10e-9
    times.append(end)
    clock = [1.8 if (s % 10e-9) >= 0.05e-9 and (s % 10e-9) < 4.95e-9 and not stop[0] <= s < stop[1] else 0.0
             for s in times]
    current = [-(stopped + drift * (s - stop[0]) * 1e6) if stop[0] <= s < stop[1] else -running for s in times]
    lines = [f" {'time':<17} {'i(vdd)':<17} {'time':<17} {'v(clk)':<17}\n"]
    lines += [f" {s:.10e}  {i:.10e}  {s:.10e}  {v:.10e} \n" for s, i, v in zip(times, current, clock)]
    return "".join(lines)


def test_post_idle_reads_a_settled_current_after_the_stop(tmp_path):
    write_idle(tmp_path, stop_record(1.5e-6, 2.5e-6))
    result = run_post("post_idle", tmp_path, "--settle")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["i_pd_ua"]) == pytest.approx(2.5, rel=1e-9)
    assert float(values["i_pd_drift_ua"]) == pytest.approx(0.0, abs=1e-9)


def test_post_idle_gives_the_drift_sign(tmp_path):
    write_idle(tmp_path, stop_record(1.5e-6, 2.5e-6, drift=-1e-9))
    result = run_post("post_idle", tmp_path, "--settle")
    assert result.returncode == 0, result.stderr
    drift = float(result.stdout.split("i_pd_drift_ua = ")[1])
    assert drift == pytest.approx(-1.035e-3, rel=0.05)


@pytest.mark.parametrize("case", ["drifting", "no_stop", "late_restart", "no_clock"])
def test_post_idle_settle_fails(tmp_path, case):
    text = {
        "drifting": stop_record(1.5e-6, 2.5e-6, drift=0.1e-6),
        "no_stop": stop_record(1.5e-6, 2.5e-6, stop=(600e-9, 600e-9)),
        "late_restart": stop_record(1.5e-6, 2.5e-6, stop=(600e-9, 4.9e-6)),
        "no_clock": idle_text(-1e-6),
    }[case]
    write_idle(tmp_path, text)
    assert failed(run_post("post_idle", tmp_path, "--settle"))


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


def test_post_startup_judges_a_level(tmp_path):
    # 0.9 V at the operating point, 0.918 V in the first window and 0.891 V in the second
    level = "v(xpreset.input_level)"
    (tmp_path / "keeper_op.txt").write_text(rows([1.0], [0.9], ("v(vdd)", level)))
    time = [t * 0.1e-6 for t in range(51)]
    values = [0.918 if t < 2.5e-6 else 0.891 for t in time]
    (tmp_path / "keeper.txt").write_text(rows(time, values, ("time", level)))
    result = run_post("post_startup", tmp_path, WINDOWS, "--files=keeper", f"--vector={level}")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "level_error_pct = 2\n"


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


# The written case has a noise factor of 4.19 with a source density of 1 nV per root Hz
CASES = ROOT / "tests" / "cases"
FACTOR = 4.19
SHARES = {"source": 1.0, "m1_channel": 1.0, "m1_flicker": 0.5, "mp1": 0.6, "rs1": 0.3, "rf1": 0.4,
          "rf2": 0.05, "rdd1": 0.08, "rdd2": 0.01, "m2": 0.06, "m3": 0.09, "rest": 0.1}


def noise_case(folder, total=FACTOR ** 0.5 * 1e-9, devices=None):
    """The written noise case in a run folder, with the core's netlist as cells.spice."""
    (folder / "noise.txt").write_text(noise_text(total, 1e-9))
    text = (CASES / "noise_devices_example.txt").read_text()
    (folder / "noise_devices.txt").write_text(devices(text) if devices else text)
    (folder / "cells.spice").write_text((CASES / "noise_core_example.spice").read_text())


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_post_noise_reads_figure(tmp_path):
    noise_case(tmp_path)
    result = run_post("post_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["nf_300m_db"] == pytest.approx(6.2221, abs=1e-4)


def test_post_noise_groups_the_devices_into_blocks(tmp_path):
    noise_case(tmp_path)
    result = run_post("post_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    print(result.stdout)
    assert figures["noise_factor"] == pytest.approx(FACTOR, rel=1e-6)
    for block, share in SHARES.items():
        assert figures[f"noise_share_{block}"] == pytest.approx(share, rel=1e-4, abs=1e-6), block


def test_post_noise_takes_the_core_path_as_an_argument(tmp_path):
    # Under another path the core's devices are not found
    noise_case(tmp_path)
    assert failed(run_post("post_noise", tmp_path, "--core", "xdut.xother"))
    assert failed(run_post("post_noise", tmp_path, "--subckt", "nokit_core"))


def drop_vector(text, name):
    header, row = text.splitlines()
    names, values = header.split(), row.split()
    index = names.index(name)
    return " ".join(names[:index] + names[index + 1:]) + "\n" + " ".join(values[:index] + values[index + 1:]) + "\n"


@pytest.mark.parametrize("case", ["shares_short", "missing_rf1_segment", "missing_m1", "no_devices",
                                  "other_source"])
def test_post_noise_fails_where_the_shares_do_not_add_up(tmp_path, case):
    if case == "shares_short":
        # The total is 2 % above the devices' sum
        noise_case(tmp_path, total=(FACTOR * 1.02) ** 0.5 * 1e-9)
    elif case == "missing_rf1_segment":
        noise_case(tmp_path, devices=lambda text: drop_vector(text, "onoise_r.xdut.xcore.x8.rsky130_fd_pr__res_generic_po"))
    elif case == "missing_m1":
        noise_case(tmp_path, devices=lambda text: drop_vector(text, "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"))
    elif case == "no_devices":
        noise_case(tmp_path)
        (tmp_path / "noise_devices.txt").unlink()
    else:
        noise_case(tmp_path, devices=lambda text: text.replace(" 1.0000000000e-09", " 1.1000000000e-09", 1))
    assert failed(run_post("post_noise", tmp_path))


@pytest.mark.parametrize("case", ["exchanged_names", "no_header", "two_points"])
def test_post_noise_fails(tmp_path, case):
    noise_case(tmp_path)
    text = {
        "exchanged_names": noise_text(2e-9, 1e-9, names=("onoise_rsrc_in", "onoise_spectrum")),
        "no_header": noise_text(2e-9, 1e-9).split("\n", 1)[1],
        "two_points": noise_text(2e-9, 1e-9) + " 3.0000000000e+08  2.0e-09  3.0000000000e+08  1.0e-09 \n",
    }[case]
    (tmp_path / "noise.txt").write_text(text)
    assert failed(run_post("post_noise", tmp_path))
