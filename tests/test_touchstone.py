"""Touchstone files from sp runs of known two-ports"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from tavbuf import post_sp

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1e6 * 10 ** (np.arange(401) / 100)
DELAY = 100e-12


# Known two-ports as (forward, reverse) port voltages
# Each run drives 1 V open circuit behind 50 ohms at one port and terminates the other in
# 50 ohms, so a port voltage of 0.5 V is a perfect match there.

def through():
    """Matched 50-ohm line of 100 ps, S21 = S12 = exp(-j 2 pi f 100 ps)."""
    delay = np.exp(-2j * math.pi * FREQUENCY * DELAY)
    return (1.0, 0.5, 0.5 * delay), (1.0, 0.5 * delay, 0.5)


def attenuator():
    """Matched 6.02 dB T pad of 16.67 ohms in series each side and 66.67 ohms shunt.

    The input sees 50 ohms, so its port is at 0.5 V. The shunt node is at 1/3 V,
    and the 16.67-ohm arm into 50 ohms leaves 0.25 V at the other port.
    """
    return (1.0, 0.5, 0.25), (1.0, 0.25, 0.5)


def l_pad():
    """50 ohms in series at port 1, then 50 ohms shunt at port 2.

    Forward, port 1 sees 50 + 50 || 50 = 75 ohms (0.6 V), and the shunt node is at
    0.2 V. Reverse, port 2 sees 50 || 100 ohms (0.4 V), and port 1 is at 0.2 V.
    """
    return (1.0, 0.6, 0.2), (1.0, 0.2, 0.4)


def unilateral():
    """Matched one-way gain of 12.04 dB, S21 = 4 and S12 = 0."""
    return (1.0, 0.5, 2.0), (1.0, 0.0, 0.5)


KNOWN = {
    "through": (through, lambda: (0.0, np.exp(-2j * math.pi * FREQUENCY * DELAY),
                                  np.exp(-2j * math.pi * FREQUENCY * DELAY), 0.0)),
    "attenuator": (attenuator, lambda: (0.0, 0.5, 0.5, 0.0)),
    "l_pad": (l_pad, lambda: (0.2, 0.4, 0.4, -0.2)),
    "unilateral": (unilateral, lambda: (0.0, 4.0, 0.0, 0.0)),
}


# Run folders of the sp bench's form

def sp_text(names, vectors):
    """Complex vectors behind their own copies of the scale, as ngspice writes them."""
    vectors = [np.broadcast_to(np.asarray(vector, dtype=complex), FREQUENCY.shape) for vector in vectors]
    header = "".join(f" {word:<17}" for name in names for word in ("frequency", name, name)) + "\n"
    rows = []
    for i, frequency in enumerate(FREQUENCY):
        fields = []
        for vector in vectors:
            fields += [frequency, vector[i].real, vector[i].imag]
        rows.append("".join(f" {value: .10e}" for value in fields) + " \n")
    return header + "".join(rows)


def write_run(runs, corner, two_port):
    forward, reverse = two_port()
    folder = runs / "spec" / "sp" / corner
    folder.mkdir(parents=True)
    (folder / "sp_fwd.txt").write_text(sp_text(post_sp.FORWARD, forward))
    (folder / "sp_rev.txt").write_text(sp_text(post_sp.REVERSE, reverse))
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n")
    (folder / "cells.spice").write_text("* The cells of bench sp\n* tavbuf_core, extracted by the project\n"
                                        "* tavbuf_core\n* tavbuf_preset\n")
    return folder


def convert(runs, out, corners="tt"):
    return subprocess.run([sys.executable, "-m", "tavbuf.touchstone", "--runs", str(runs), "--out", str(out),
                           "--corners", corners], cwd=ROOT, capture_output=True, text=True)


# Known answers

@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_two_port(tmp_path, case):
    two_port, expected = KNOWN[case]
    write_run(tmp_path / "runs", "tt", two_port)
    result = convert(tmp_path / "runs", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    print(result.stdout, end="")

    path = tmp_path / "out" / "tavbuf_tt.s2p"
    text = path.read_text()
    assert "# Hz S RI R 50" in text
    assert "tavbuf_core extracted, tavbuf_preset schematic" in text
    network = skrf.Network(str(path))
    assert np.allclose(network.f, FREQUENCY, rtol=1e-10)
    assert np.allclose(network.z0, 50.0)
    s11, s21, s12, s22 = expected()
    for (row, column), value in zip([(0, 0), (1, 0), (0, 1), (1, 1)], (s11, s21, s12, s22)):
        assert np.allclose(network.s[:, row, column], value, rtol=0, atol=1e-9), f"S{row + 1}{column + 1}"


def test_attenuator_is_six_decibels(tmp_path):
    write_run(tmp_path / "runs", "tt", attenuator)
    assert convert(tmp_path / "runs", tmp_path / "out").returncode == 0
    network = skrf.Network(str(tmp_path / "out" / "tavbuf_tt.s2p"))
    for row, column in ((1, 0), (0, 1)):
        assert np.allclose(20 * np.log10(np.abs(network.s[:, row, column])), -20 * math.log10(2), atol=1e-6)


# Bad inputs

def truncate(folder):
    text = (folder / "sp_fwd.txt").read_text()
    (folder / "sp_fwd.txt").write_text(text[:-40])


def garble(folder):
    text = (folder / "sp_rev.txt").read_text()
    (folder / "sp_rev.txt").write_text(text.replace("e-", "x-", 1))


def exchange(folder):
    forward = (folder / "sp_fwd.txt").read_text()
    (folder / "sp_fwd.txt").write_text((folder / "sp_rev.txt").read_text())
    (folder / "sp_rev.txt").write_text(forward)


def drop_reverse(folder):
    (folder / "sp_rev.txt").unlink()


def shorten_reverse(folder):
    lines = (folder / "sp_rev.txt").read_text().splitlines(keepends=True)
    (folder / "sp_rev.txt").write_text("".join(lines[:-1]))


def silence_source(folder):
    (folder / "sp_fwd.txt").write_text(sp_text(post_sp.FORWARD, (0.0, 0.5, 0.5)))


def drop_conditions(folder):
    (folder / "run.sp").write_text(".include cells.spice\n")


@pytest.mark.parametrize("damage", [truncate, garble, exchange, drop_reverse, shorten_reverse,
                                    silence_source, drop_conditions])
def test_bad_run_fails(tmp_path, damage):
    damage(write_run(tmp_path / "runs", "tt", through))
    result = convert(tmp_path / "runs", tmp_path / "out")
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert not (tmp_path / "out").exists()


def test_missing_corner_fails_before_writing(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        write_run(tmp_path / "runs", corner, through)
    result = subprocess.run([sys.executable, "-m", "tavbuf.touchstone", "--runs", str(tmp_path / "runs"),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert "no sp run at ff_hot" in result.stderr
    assert not (tmp_path / "out").exists()


# The variant's runs at each gain code
# Code 0 is the deck's default run in spec/sp/CORNER, and codes 1 to 3 are the runs of the
# rows' `at` key in spec/sp/CORNER_code_N. Each holds the code that the sequencer applied.

def code_levels(path, code, supply=1.8):
    levels = [supply * (code % 2), supply * (code // 2)]
    header = "vdd v(xdut.code0) vdd v(xdut.code1) vdd v(vdd)"
    path.write_text(header + "\n" + " ".join(f"{supply:.6e} {value:.6e}" for value in levels + [supply]) + "\n")


def write_code_run(runs, corner, code, two_port, applied=None):
    name = corner if code == 0 else f"{corner}_code_{code}"
    folder = write_run(runs, name, two_port)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.include cells.spice\n")
    (folder / "cells.spice").write_text("* The cells of bench sp\n* tavbuf_pga_core\n"
                                        "* tavbuf_bias, extracted by the project\n")
    code_levels(folder / "sp_code.txt", code if applied is None else applied)
    return folder


def convert_variant(runs, out, corners="tt", codes=None):
    command = [sys.executable, "-m", "tavbuf.touchstone", "--top", "tavbuf_pga", "--runs", str(runs),
               "--out", str(out), "--corners", corners]
    if codes is not None:
        command += ["--codes", codes]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_variant_writes_each_code(tmp_path):
    pads = {0: through, 1: attenuator, 2: l_pad, 3: unilateral}
    for code, two_port in pads.items():
        write_code_run(tmp_path / "runs", "tt", code, two_port)
    result = convert_variant(tmp_path / "runs", tmp_path / "out")
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr

    # Each code's file holds its own run
    for code, two_port in pads.items():
        path = tmp_path / "out" / f"tavbuf_pga_code{code}_tt.s2p"
        text = path.read_text()
        assert f"Tavbuf-PGA S-parameters of gain code {code} at tt" in text
        assert "tavbuf_bias extracted, tavbuf_pga_core schematic" in text
        network = skrf.Network(str(path))
        s11, s21, s12, s22 = KNOWN[two_port.__name__][1]()
        assert np.allclose(network.s[:, 1, 0], s21, rtol=0, atol=1e-9)
        assert np.allclose(network.s[:, 0, 0], s11, rtol=0, atol=1e-9)
    assert "tt code 3: wrote" in result.stdout


def test_variant_code_other_than_its_folder_fails(tmp_path):
    for code in range(4):
        write_code_run(tmp_path / "runs", "tt", code, through, applied=1 if code == 2 else None)
    result = convert_variant(tmp_path / "runs", tmp_path / "out")
    print(result.stderr, end="")
    assert result.returncode != 0
    assert "applied code 1, not 2" in result.stderr
    assert not (tmp_path / "out").exists()


def test_variant_missing_code_fails_before_writing(tmp_path):
    for code in (0, 1, 2):
        write_code_run(tmp_path / "runs", "tt", code, through)
    result = convert_variant(tmp_path / "runs", tmp_path / "out")
    print(result.stderr, end="")
    assert result.returncode != 0
    assert "no sp run of code 3 at tt" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("codes", ["4", "1,x", ","])
def test_variant_unknown_code_fails(tmp_path, codes):
    for code in range(4):
        write_code_run(tmp_path / "runs", "tt", code, through)
    result = convert_variant(tmp_path / "runs", tmp_path / "out", codes=codes)
    assert result.returncode != 0
    assert "not gain codes" in result.stderr


def test_fixed_ip_takes_no_code(tmp_path):
    write_run(tmp_path / "runs", "tt", through)
    result = subprocess.run([sys.executable, "-m", "tavbuf.touchstone", "--runs", str(tmp_path / "runs"),
                             "--out", str(tmp_path / "out"), "--corners", "tt", "--codes", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no gain code" in result.stderr
