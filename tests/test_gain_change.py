"""Gain-change post step on synthetic records of known answer"""

import numpy as np
import pytest

from tavbuf import post_gain_change
from tavbuf.measure import MeasureError
from tavbuf.wrdata import WrdataError

VDD = 1.8
STEP = 0.05e-9
STOP = 2200e-9
EN_AT = 700.2e-9
FIRST = 950.2e-9
SEGMENT = 250e-9

# Settled gain of each code, 3 dB apart
GAINS = {0: 15.0, 1: 12.0, 2: 9.0, 3: 6.0}

# Codes after each change, as the bench steps them
SEQUENCE = (2, 0, 1, 3, 1)


def changes():
    return [(FIRST + index * SEGMENT, code) for index, code in enumerate(SEQUENCE)]


def write_record(path, switch_after=None, load_steps=(), gains=GAINS, glitches=(), count=None):
    """A record whose gain jumps to the new code at a known time after each change.

    switch_after gives, for each change, when the gain takes its new value
    after the pin edge; the periods end on multiples of 10 ns, so a jump on a
    period's end has an exact answer. load_steps are (start, stop, volts) added to
    the load's DC level, glitches (time, volts) 1 ns pulses.
    """
    switch_after = switch_after or [89.8e-9] * len(SEQUENCE)
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    enable = np.where(time >= EN_AT, VDD, 0.0)
    source = 0.02 * np.sin(2 * np.pi * 100e6 * time)

    # Build the gain in time and the gain pins
    gain_db = np.where(time >= 860e-9, gains[0], gains[0] - 30.0)
    gain0 = np.zeros_like(time)
    gain1 = np.zeros_like(time)
    charge = np.zeros_like(time)
    for (moment, code), delay in zip(changes(), switch_after):
        gain_db = np.where(time >= moment + delay, gains[code], gain_db)
        gain0 = np.where(time >= moment, VDD * (code % 2), gain0)
        gain1 = np.where(time >= moment, VDD * (code // 2), gain1)
        charge = np.where((time >= moment + 39.8e-9) & (time < moment + 79.8e-9), VDD, charge)

    # Put the tone and the DC level on the load
    load = 0.6 + 0.5 * 0.02 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * 100e6 * time + 0.7)
    for start, stop, volts in load_steps:
        load = load + np.where((time >= start) & (time < stop), volts, 0.0)
    for moment, volts in glitches:
        load = load + np.where((time >= moment) & (time < moment + 1e-9), volts, 0.0)

    ready = np.where(time >= 850e-9, VDD, 0.0)
    columns = [enable, source, load, np.full_like(time, VDD), charge, np.zeros_like(time), ready, gain0, gain1]
    names = ["time"] + list(post_gain_change.NAMES)
    rows = np.column_stack([time] + columns)
    if count is not None:
        rows = rows[:count]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>20}" for name in names) + "\n")
        np.savetxt(handle, rows, fmt="%20.12e")
    return path


def run(folder, **options):
    write_record(folder / "gain_change.txt", **options)
    return post_gain_change.figures(folder, VDD)


def test_settled_gain_of_each_code(tmp_path):
    figures = run(tmp_path)
    for code, value in GAINS.items():
        assert figures[f"gain_code{code}_db"] == pytest.approx(value, abs=0.05)


def test_change_time_from_the_pin_edge(tmp_path):
    figures = run(tmp_path)
    for name in ("0_to_2", "2_to_0", "0_to_1", "1_to_3", "3_to_1"):
        assert figures[f"t_change_{name}_ns"] == pytest.approx(89.8, abs=0.05)
    assert figures["t_change_ns"] == pytest.approx(89.8, abs=0.05)


@pytest.mark.parametrize("slow", [0, 3])
def test_worst_change_in_either_place(tmp_path, slow):
    delays = [69.8e-9] * len(SEQUENCE)
    delays[slow] = 109.8e-9
    figures = run(tmp_path, switch_after=delays)
    assert figures["t_change_ns"] == pytest.approx(109.8, abs=0.05)
    names = ("0_to_2", "2_to_0", "0_to_1", "1_to_3", "3_to_1")
    assert figures[f"t_change_{names[slow]}_ns"] == pytest.approx(109.8, abs=0.05)
    other = names[3 - slow]
    assert figures[f"t_change_{other}_ns"] == pytest.approx(69.8, abs=0.05)


def test_unchanged_gain_reads_the_whole_segment(tmp_path):
    flat = {code: 15.0 for code in GAINS}
    figures = run(tmp_path, gains=flat)
    assert figures["t_change_ns"] == pytest.approx(SEGMENT * 1e9, abs=0.5)


def test_gain_moving_the_wrong_way_reads_the_whole_segment(tmp_path):
    reversed_gains = {0: 6.0, 1: 9.0, 2: 12.0, 3: 15.0}
    figures = run(tmp_path, gains=reversed_gains)
    assert figures["t_change_ns"] == pytest.approx(SEGMENT * 1e9, abs=0.5)


@pytest.mark.parametrize("which, volts", [(0, 0.030), (3, -0.045)])
def test_load_step_in_either_change(tmp_path, which, volts):
    moment = FIRST + which * SEGMENT
    other = FIRST + (3 - which) * SEGMENT
    steps = [(moment + 40e-9, moment + 80e-9, volts), (other + 40e-9, other + 80e-9, volts / 2)]
    figures = run(tmp_path, load_steps=steps)
    assert figures["load_step_mv"] == pytest.approx(abs(volts) * 1e3, rel=0.02)


def test_glitch_inside_the_charge_window(tmp_path):
    moment = FIRST + 2 * SEGMENT
    figures = run(tmp_path, glitches=[(moment + 45e-9, 0.080), (FIRST + 50e-9, -0.040)])
    assert figures["glitch_mv"] == pytest.approx(80.0, abs=4.0)
    assert figures["glitch_0_to_1_mv"] == pytest.approx(80.0, abs=4.0)
    assert figures["glitch_0_to_2_mv"] == pytest.approx(40.0, abs=4.0)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, count=int((FIRST + 3.5 * SEGMENT) / STEP))


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "gain_change.txt")
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError):
        post_gain_change.figures(tmp_path, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(WrdataError):
        post_gain_change.figures(tmp_path, VDD)
