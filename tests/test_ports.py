"""Known two-ports simulated in ngspice through the S-parameter code"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tavbuf import measure, post_sp, wrdata

ROOT = Path(__file__).resolve().parent.parent

# A 6.02 dB tee (K = 2) in 50 ohms: series 50 (K - 1) / (K + 1) = 16.667,
# shunt 2 * 50 K / (K^2 - 1) = 66.667, so S21 = S12 = 0.5 and S11 = S22 = 0.
# mu = (1 - 0) / (|0 - Delta * 0| + 0.25) = 4.
TEE = """r1 port_in mid 16.6667
r2 port_out mid 16.6667
r3 mid 0 66.6667
"""

# Both ports terminated in 50 ohms, with no path between them
LOAD = """r1 port_in 0 50
r2 port_out 0 50
"""

# Ports and output as in benches/sp.sp
DECK = """two-port under test
vsrc_in src_in 0 dc 0 ac 1
rsrc_in src_in port_in 50
rsrc_out port_out src_out 50
vsrc_out src_out 0 dc 0 ac 0
{network}{pads}
.control
set num_threads=1
ac dec 50 1meg 10g
set wr_vecnames
wrdata sp_fwd.txt v(src_in) v(port_in) v(port_out)
alter vsrc_in acmag=0
alter vsrc_out acmag=1
ac dec 50 1meg 10g
wrdata sp_rev.txt v(src_out) v(port_in) v(port_out)
.endc
.end
"""


def simulate(folder, network, pads=""):
    (folder / "deck.sp").write_text(DECK.format(network=network, pads=pads))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    frequency, forward = wrdata.read(folder / "sp_fwd.txt", names=post_sp.FORWARD, complex_values=True,
                                     scale="frequency")
    _, reverse = wrdata.read(folder / "sp_rev.txt", names=post_sp.REVERSE, complex_values=True,
                             scale="frequency")
    return frequency, measure.s_parameters(forward, reverse)


def test_attenuator(tmp_path):
    frequency, (s11, s21, s12, s22) = simulate(tmp_path, TEE)
    assert measure.value_at(frequency, measure.db(s21), 100e6) == pytest.approx(-6.0206, abs=0.005)
    assert measure.value_at(frequency, measure.db(s12), 100e6) == pytest.approx(-6.0206, abs=0.005)
    assert measure.match(frequency, s11, s22) < -40.0
    assert measure.mu_min(frequency, s11, s21, s12, s22) == pytest.approx(4.0, rel=1e-3)


def test_matched_load(tmp_path):
    frequency, (s11, s21, s12, s22) = simulate(tmp_path, LOAD)
    assert measure.match(frequency, s11, s22) < -40.0
    assert max(abs(s21).max(), abs(s12).max()) < 1e-6


def test_post_sp_on_attenuator_with_pads(tmp_path):
    # The pads give the sweep its -3 dB crossing, so every figure prints
    simulate(tmp_path, TEE, pads="cpad_in port_in 0 1p\ncpad_out port_out 0 1p\n")
    figures = post_sp.figures(tmp_path)
    assert figures["s21_100m_db"] == pytest.approx(-6.02, abs=0.05)
    assert 1000.0 < figures["bw_mhz"] < 10000.0


def run_post_sp(folder):
    return subprocess.run([sys.executable, "-m", "tavbuf.post_sp"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_sp_prints_every_figure(tmp_path):
    simulate(tmp_path, TEE, pads="cpad_in port_in 0 1p\ncpad_out port_out 0 1p\n")
    result = run_post_sp(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["s21_100m_db", "bw_mhz", "match_db", "peaking_db", "mu_min"]


def test_post_sp_fails_on_garbled_file(tmp_path):
    simulate(tmp_path, TEE)
    lines = (tmp_path / "sp_fwd.txt").read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "sp_fwd.txt").write_text("".join(lines))
    result = run_post_sp(tmp_path)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr
    assert " = " not in result.stdout


def test_post_sp_fails_on_exchanged_files(tmp_path):
    # A lossy, unmatched network whose figures would print from exchanged files
    simulate(tmp_path, TEE + "r4 port_in 0 200\n", pads="cpad_in port_in 0 1p\ncpad_out port_out 0 1p\n")
    forward = (tmp_path / "sp_fwd.txt").read_text()
    (tmp_path / "sp_fwd.txt").write_text((tmp_path / "sp_rev.txt").read_text())
    (tmp_path / "sp_rev.txt").write_text(forward)
    result = run_post_sp(tmp_path)
    assert result.returncode != 0
    assert "header" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("case", ["repeated_point", "no_header", "truncated"])
def test_post_sp_fails_on_bad_sweep(tmp_path, case):
    simulate(tmp_path, TEE)
    lines = (tmp_path / "sp_rev.txt").read_text().splitlines(keepends=True)
    text = {
        "repeated_point": "".join(lines[:20] + [lines[19]] + lines[20:]),
        "no_header": "".join(lines[1:]),
        "truncated": "".join(lines)[:-25],
    }[case]
    (tmp_path / "sp_rev.txt").write_text(text)
    result = run_post_sp(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_sp_fails_on_missing_file(tmp_path):
    result = run_post_sp(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
