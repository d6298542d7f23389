"""The sequencer's d_cosim wrapper carries the gain code bit for bit"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from tavbuf import wrdata

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "seq" / "tavbuf_seq.vvp"
NAMES = ("v(en)", "v(gain0)", "v(gain1)", "v(amp_on)", "v(charge)", "v(ready)", "v(code0)", "v(code1)")

# Reset at 25 ns, the power-on charge until 525 ns, en at 600.1 ns, then the pins
# at gain1 alone (code 2) at 800.1 ns and gain0 alone (code 1) at 1100.1 ns.
DECK = """sequencer through d_cosim
.param vdd=1.8
.include {wrapper}
vclock clk 0 pulse(0 1.8 0 50p 50p 4.95n 10n)
vreset rst_n 0 pwl(0 0 25n 0 25.1n 1.8)
ven en 0 pwl(0 0 600.1n 0 600.15n 1.8)
vgain0 gain0 0 pwl(0 0 1100.1n 0 1100.15n 1.8)
vgain1 gain1 0 pwl(0 0 800.1n 0 800.15n 1.8 1100.1n 1.8 1100.15n 0)
xseq clk rst_n en gain0 gain1 bias_on amp_on charge mute ready code0 code1 vdd 0 tavbuf_seq
vdd vdd 0 1.8
.control
set num_threads=1
tran 0.1n 1400n
set wr_vecnames
set wr_singlescale
wrdata cosim.txt {names}
.endc
.end
"""


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    if not IMAGE.exists():
        pytest.fail(f"{IMAGE} is missing; run make seq-cosim")
    folder = tmp_path_factory.mktemp("cosim")
    wrapper = (ROOT / "benches" / "seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "seq_cosim.spice").write_text(wrapper)
    (folder / "deck.sp").write_text(DECK.format(wrapper=folder / "seq_cosim.spice", names=" ".join(NAMES)))
    print("test_seq_cosim: running the sequencer in ngspice and Icarus")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    time, values = wrdata.read(folder / "cosim.txt", names=NAMES, single_scale=True, scale="time")
    return time * 1e9, dict(zip(NAMES, values))


def level(record, name, at_ns):
    time, values = record
    return values[f"v({name})"][np.searchsorted(time, at_ns)] > 0.9


def first_rise(record, name, after_ns):
    time, values = record
    high = values[f"v({name})"] > 0.9
    rising = np.flatnonzero(~high[:-1] & high[1:] & (time[1:] > after_ns))
    assert rising.size, f"{name} never rises after {after_ns} ns"
    return time[rising[0] + 1]


def test_code_follows_each_bit(record):
    assert not level(record, "code0", 790) and not level(record, "code1", 790)
    assert level(record, "code1", 1000) and not level(record, "code0", 1000)
    assert level(record, "code0", 1300) and not level(record, "code1", 1300)


def test_code_applied_after_two_samples(record):
    applied = first_rise(record, "code1", 700)
    assert applied - 800.1 == pytest.approx(39.9, abs=0.2)
    applied = first_rise(record, "code0", 700)
    assert applied - 1100.1 == pytest.approx(39.9, abs=0.2)


def test_running_change_charges_again(record):
    assert level(record, "ready", 790)
    assert not level(record, "ready", 845) and level(record, "charge", 845)
    assert not level(record, "charge", 885)
    assert first_rise(record, "ready", 800) - 800.1 == pytest.approx(99.9, abs=0.2)
