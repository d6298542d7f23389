"""Wake measurement on known waveforms"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tavbuf import measure, post_wake

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
TONE = 100e6
GAIN_DB = 14.0
STOP = 1350e-9
LEVEL = 0.9
NS = 1e-9

# Control edges as the first circuit's sequencer makes them, in ns
# en crosses 50% at 700.25 ns. The power-on charge runs from 30 to 530 ns,
# and the wake asserts amp_on and charge at 730 ns, releases charge at 790 ns
# and mute at 800 ns.
ENABLE = [(0, 0), (699.75, 0), (700.75, 1)]
AMP_ON = [(0, 0), (30.2, 0), (30.4, 1), (530.2, 1), (530.4, 0), (730.3, 0), (730.5, 1)]
CHARGE = [(0, 0), (30.1, 0), (30.3, 1), (530.1, 1), (530.3, 0), (730.1, 0), (730.3, 1), (790.1, 1),
          (790.3, 0)]
MUTE = [(0, 1), (800.1, 1), (800.3, 0)]
READY = [(0, 0), (850.1, 0), (850.3, 1)]


def stepped(overrides=None, off_db=-40.0, muted_db=-18.0):
    """Gain in dB against the settled gain, constant over each 10 ns period.

    overrides maps a period's end in ns to its gain. The amplifier is off up
    to 730 ns, muted to 800 ns and settled after.
    """
    overrides = overrides or {}

    def gain(time):
        ends = np.ceil(time / (10 * NS) - 1e-9) * 10
        relative = np.where(ends <= 730, off_db, np.where(ends <= 800, muted_db, 0.0))
        for end, value in overrides.items():
            relative = np.where(np.isclose(ends, end), value, relative)
        return 10 ** ((GAIN_DB + relative) / 20)
    return gain


def rising(on_time=710e-9, tau=18.03e-9):
    """Gain that rises as 1 - exp(-(t - on) / tau).

    It reaches 1 dB below the settled gain at on + 2.219 tau = 750 ns, between
    the periods ending at 750 ns (centre 745 ns, -1.35 dB) and 760 ns (centre
    755 ns, -0.75 dB), so t_settle is 750 - 700.25 = 49.75 ns.
    """
    def gain(time):
        rise = np.where(time > on_time, 1.0 - np.exp(-(time - on_time) / tau), 0.0)
        return 10 ** (GAIN_DB / 20) * rise
    return gain


def record(gain=None, offset=None, drift=0.0, controls=None, seed=1):
    """Tone of 10 mV available amplitude through a known gain, unevenly sampled.

    offset gives the load's DC level against time, and drift adds a gain
    slope in dB per 100 ns over the settled window from 1150 ns.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05 * NS, 0.25 * NS, size=12000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < STOP], STOP)

    # Build the tone and the load
    gain = gain or stepped()
    linear = gain(time) * 10 ** (drift * np.clip(time - 1150 * NS, 0, None) / (100 * NS) / 20)
    available = 0.01
    source = 2.0 * available * np.cos(2 * math.pi * TONE * time)
    level = offset(time) if offset else np.full_like(time, LEVEL)
    load = level + available * linear * np.cos(2 * math.pi * TONE * time + 0.7)

    # Draw the enable and the gate drives
    edges = {"enable": ENABLE, "amp_on": AMP_ON, "charge": CHARGE, "mute": MUTE, "ready": READY,
             **(controls or {})}
    drawn = {name: VDD * np.interp(time, [p[0] * NS for p in points], [p[1] for p in points])
             for name, points in edges.items()}
    return {"time": time, "enable": drawn["enable"], "source": source, "load": load,
            "current": np.full_like(time, -12e-3), "amp_on": drawn["amp_on"],
            "charge": drawn["charge"], "mute": drawn["mute"], "ready": drawn["ready"]}


def wake(waveform, **options):
    return measure.wake(waveform["time"], waveform["enable"], waveform["source"], waveform["load"],
                        VDD, waveform["amp_on"], waveform["charge"], waveform["mute"], **options)


def plateaus(*levels):
    """Load level of 0.9 V with plateaus (start ns, stop ns, step V)."""
    def offset(time):
        level = np.full_like(time, LEVEL)
        for start, stop, step in levels:
            level = level + np.where((time >= start * NS) & (time < stop * NS), step, 0.0)
        return level
    return offset


# Settle time and gain

def test_settle_time_and_gain():
    figures = wake(record(rising()))
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.02)
    assert figures["t_settle"] == pytest.approx(49.75 * NS, abs=0.01 * NS)


def test_slower_wake_is_longer():
    # tau doubled moves the 1 dB point to 710 + 80 = 790 ns, the period ending at 790 ns
    figures = wake(record(rising(tau=36.06e-9)))
    assert figures["t_settle"] == pytest.approx(89.75 * NS, abs=0.01 * NS)


def test_amplifier_on_before_enable_does_not_pass():
    # Gain already there before en, as with a bias stuck on: whole run length
    figures = wake(record(stepped(off_db=0.0)))
    assert figures["t_settle"] == pytest.approx(STOP)


def test_activity_before_the_off_window_is_not_judged():
    # Unity gain in the power-on charge, then off; the five periods before en end at 660 to 700 ns
    # Muted to 800 ns, so the gain settles at 800 - 700.25 ns
    figures = wake(record(stepped({100: -GAIN_DB, 650: -GAIN_DB})))
    assert figures["t_settle"] == pytest.approx(99.75 * NS, abs=0.01 * NS)


def test_activity_inside_the_off_window_does_not_pass():
    figures = wake(record(stepped({660: -GAIN_DB})))
    assert figures["t_settle"] == pytest.approx(STOP)


def test_dead_amplifier_does_not_pass():
    figures = wake(record(stepped(off_db=-60.0, muted_db=-60.0, overrides={
        end: -44.0 for end in range(810, 1360, 10)})))
    assert figures["gain_db"] == pytest.approx(-30.0, abs=0.02)
    assert figures["t_settle"] == pytest.approx(STOP)


def test_missing_enable_edge_fails():
    waveform = record()
    waveform["enable"] = waveform["enable"] * 0.0
    with pytest.raises(measure.MeasureError, match="never crosses"):
        wake(waveform)


def test_period_fit_on_uneven_samples():
    time = record()["time"]
    signal = 0.3 + 1e6 * time + 0.25 * np.sin(2 * math.pi * TONE * time)
    ends, amplitudes, offsets = measure.period_fit(time, signal, TONE)
    assert np.allclose(amplitudes, 0.25, rtol=1e-6)
    assert np.allclose(offsets, 0.3 + 1e6 * (ends - 5 * NS), atol=1e-9)


# Flat settled window

@pytest.mark.parametrize("drift", [0.06, -0.06])
def test_drifting_settled_window_fails(drift):
    with pytest.raises(measure.MeasureError, match="drifts"):
        wake(record(drift=drift))


def test_slow_drift_passes():
    # 0.04 dB per 100 ns over 200 ns puts the mean 0.04 dB above the start
    figures = wake(record(drift=0.04))
    assert figures["gain_db"] == pytest.approx(GAIN_DB + 0.04, abs=0.005)


# Load step

def test_load_step_of_known_size():
    figures = wake(record(offset=plateaus((730, 760, 0.045))))
    assert figures["load_step"] == pytest.approx(0.045, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.045, -0.070), (-0.070, 0.045)])
def test_load_step_takes_the_larger_distance(first, second):
    figures = wake(record(offset=plateaus((730, 750, first), (770, 790, second))))
    assert figures["load_step"] == pytest.approx(0.070, abs=1e-4)


def test_load_step_before_enable_is_not_judged():
    figures = wake(record(offset=plateaus((100, 200, -0.2), (730, 760, 0.045))))
    assert figures["load_step"] == pytest.approx(0.045, abs=1e-4)


def test_load_step_against_the_settled_level():
    # The load settles 30 mV above where it started, so the plateau is 15 mV from it
    figures = wake(record(offset=plateaus((730, 760, 0.045), (760, 1400, 0.030))))
    assert figures["load_step"] == pytest.approx(0.030, abs=1e-4)


# Muted tone

@pytest.mark.parametrize("overrides", [{760: -12.0, 770: -16.0}, {760: -16.0, 770: -12.0}])
def test_mute_takes_the_loudest_quiet_period(overrides):
    figures = wake(record(stepped(overrides)))
    assert figures["mute_db"] == pytest.approx(-12.0, abs=0.01)


def test_mute_skips_periods_with_control_edges():
    # 730 to 740 holds amp_on's edge, 790 to 800 charge's and 800 to 810 mute's
    figures = wake(record(stepped({740: -1.0, 800: -2.0, 810: -3.0})))
    assert figures["mute_db"] == pytest.approx(-18.0, abs=0.01)


def test_mute_skips_the_power_on_charge():
    figures = wake(record(stepped({100: -5.0})))
    assert figures["mute_db"] == pytest.approx(-18.0, abs=0.01)


def test_tone_free_step_reads_no_tone():
    # A 60 mV step at a charge release in mid-period, with the muted tone 60 dB down
    release = [(0, 0), (730.1, 0), (730.3, 1), (794.9, 1), (795.1, 0)]
    waveform = record(stepped(muted_db=-60.0), offset=plateaus((795, 1400, 0.060)),
                      controls={"charge": release})
    figures = wake(waveform)
    assert figures["mute_db"] == pytest.approx(-60.0, abs=0.1)

    # Show that the period holding the step would read as tone
    ends, source, _ = measure.period_fit(waveform["time"], waveform["source"])
    _, load, _ = measure.period_fit(waveform["time"], waveform["load"])
    holding = np.argmin(np.abs(ends - 800 * NS))
    step_period = measure.db(load / (0.5 * source))[holding]
    assert step_period - figures["gain_db"] > -15.0


def test_no_quiet_muted_period_fails():
    # mute falls with amp_on, so no whole period is muted with the amplifier on
    with pytest.raises(measure.MeasureError, match="no whole period"):
        wake(record(controls={"mute": [(0, 1), (735.1, 1), (735.3, 0)]}))


# Margin inside the window

def test_window_of_known_decay():
    # An overshoot of 0.6 dB decaying over 40 ns from the period ending at 810 ns.
    # The first period that ends 150 ns after en ends at 860 ns: 0.6 exp(-50 / 40).
    decay = {end: 0.6 * math.exp(-(end - 810) / 40) for end in range(810, 1150, 10)}
    decay[850] = 0.9
    figures = wake(record(stepped(decay)))
    assert figures["window_db"] == pytest.approx(0.6 * math.exp(-50 / 40), abs=0.002)


@pytest.mark.parametrize("overrides", [{860: 0.2, 900: -0.45}, {860: -0.45, 900: 0.2}])
def test_window_takes_the_larger_distance(overrides):
    figures = wake(record(stepped(overrides)))
    assert figures["window_db"] == pytest.approx(0.45, abs=0.002)


# Post step on written files

NAMES_LINE = "".join(f" {name:<17}" for name in ("time",) + post_wake.VECTORS) + "\n"
COLUMNS = ("time", "enable", "source", "load", "current", "amp_on", "charge", "mute", "ready")


def wake_text(waveform, header=True):
    table = np.column_stack([waveform[name] for name in COLUMNS])
    rows = "".join(" " + " ".join(f"{value: .10e}" for value in row) + " \n" for row in table)
    return (NAMES_LINE if header else "") + rows


def run_post(folder, *arguments):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, "-m", "tavbuf.post_wake", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_post_wake_prints_known_figures(tmp_path):
    waveform = record(stepped({770: -12.0, 860: 0.3}), offset=plateaus((730, 760, -0.045)))
    (tmp_path / "wake.txt").write_text(wake_text(waveform))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["t_settle_ns"] == pytest.approx(99.75, abs=0.01)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["p_mw"] == pytest.approx(12.0 * VDD, rel=1e-6)
    assert figures["load_step_mv"] == pytest.approx(45.0, abs=0.1)
    assert figures["mute_db"] == pytest.approx(-12.0, abs=0.01)
    assert figures["window_db"] == pytest.approx(0.3, abs=0.002)
    assert figures["glitch_mv"] == pytest.approx(45.0, rel=0.02)

    # ready rises at 850.2 ns and en at 700.25 ns
    assert figures["t_ready_ns"] == pytest.approx(149.95, abs=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(149.95 - 99.75, abs=0.02)


def pulsed(waveform, start, width, height):
    """The waveform with a trapezoid pulse on the load."""
    time = waveform["time"]
    rise = 0.2 * NS
    pulse = height * np.clip((time - start) / rise, 0, 1) * np.clip((start + width - time) / rise, 0, 1)
    return {**waveform, "load": waveform["load"] + pulse}


@pytest.mark.parametrize("height", [0.15, -0.15])
def test_post_wake_reads_a_glitch_under_the_muted_tone(tmp_path, height):
    # The muted tone is 18 dB under 14 dB, about 6 mV at the load
    (tmp_path / "wake.txt").write_text(wake_text(pulsed(record(), 731.3 * NS, 4 * NS, height)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["glitch_mv"] == pytest.approx(150.0, rel=0.03)


def test_post_wake_leaves_out_a_glitch_after_the_charge_release(tmp_path):
    (tmp_path / "wake.txt").write_text(wake_text(pulsed(record(), 792 * NS, 4 * NS, 0.3)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["glitch_mv"] < 2.0


def test_post_wake_fails_without_a_charge_release(tmp_path):
    charge = [(0, 0), (30.1, 0), (30.3, 1), (530.1, 1), (530.3, 0), (730.1, 0), (730.3, 1)]
    (tmp_path / "wake.txt").write_text(wake_text(record(controls={"charge": charge})))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "never falls" in result.stderr
    assert " = " not in result.stdout


def test_post_wake_judges_from_after(tmp_path):
    # An earlier wake at 300 ns counts only without --after, and then the gain settles
    # 500 ns after it
    waveform = record(stepped({760: -12.0}))
    waveform["enable"] = VDD * np.interp(waveform["time"], [0, 299.75 * NS, 300.75 * NS, 400 * NS, 401 * NS,
                                                           699.75 * NS, 700.75 * NS], [0, 0, 1, 1, 0, 0, 1])
    (tmp_path / "wake.txt").write_text(wake_text(waveform))
    whole = printed(run_post(tmp_path).stdout)
    later = printed(run_post(tmp_path, "--after", "600e-9").stdout)
    assert whole["t_settle_ns"] == pytest.approx(499.75, abs=0.01)
    assert later["t_settle_ns"] == pytest.approx(99.75, abs=0.01)
    assert later["mute_db"] == pytest.approx(-12.0, abs=0.01)


def repeat_row(text, row):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:row] + [lines[row - 1]] + lines[row:])


def exchange_names(text):
    header, rest = text.split("\n", 1)
    return header.replace("v(xdut.charge)", "v(xdut.swap)").replace(
        "v(xdut.mute)", "v(xdut.charge)").replace("v(xdut.swap)", "v(xdut.mute)") + "\n" + rest


@pytest.mark.parametrize("case", ["truncated", "empty", "garbled", "repeated_point", "overflow_header",
                                  "no_header", "exchanged_controls", "four_vectors"])
def test_post_wake_fails_on_bad_file(tmp_path, case):
    text = wake_text(record())
    text = {
        "truncated": text[:-30],
        "empty": "",
        "garbled": text.replace("e-", "x-", 1),
        "repeated_point": repeat_row(text, 5000),
        "overflow_header": " *" * (1 + len(post_wake.VECTORS)) + "\n" + text.split("\n", 1)[1],
        "no_header": text.split("\n", 1)[1],
        "exchanged_controls": exchange_names(text),
        "four_vectors": "".join(" ".join(line.split()[:5]) + "\n" for line in text.splitlines()),
    }[case]
    (tmp_path / "wake.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert " = " not in result.stdout


def test_post_wake_reads_ready(tmp_path):
    (tmp_path / "wake.txt").write_text(wake_text(record()))
    names, time, vectors = post_wake.read(tmp_path / "wake.txt")
    assert names == post_wake.VECTORS
    assert names[-1] == post_wake.READY
    assert vectors[-1][0] == 0.0 and vectors[-1][-1] == VDD


def drop_column(text, index):
    """A wake file with one named column left out."""
    return "".join(" ".join(words[:index] + words[index + 1:]) + "\n"
                   for words in (line.split() for line in text.splitlines()))


@pytest.mark.parametrize("name", post_wake.VECTORS)
def test_post_wake_fails_on_a_missing_vector(tmp_path, name):
    text = drop_column(wake_text(record()), 1 + post_wake.VECTORS.index(name))
    (tmp_path / "wake.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert " = " not in result.stdout


@pytest.mark.parametrize("case", ["other_name", "truncated"])
def test_post_wake_fails_on_bad_ready(tmp_path, case):
    text = wake_text(record())
    if case == "other_name":
        text = text.replace(post_wake.READY, "v(xdut.ready)", 1)
    (tmp_path / "wake.txt").write_text(text[:-30] if case == "truncated" else text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert " = " not in result.stdout


def test_post_wake_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_post_wake_fails_on_drifting_window(tmp_path):
    (tmp_path / "wake.txt").write_text(wake_text(record(drift=0.1)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "drifts" in result.stderr
    assert " = " not in result.stdout


def attenuated(gain, db):
    return lambda time: gain(time) * 10 ** (-db / 20)


def test_post_wake_takes_a_lower_floor_at_the_variant_code(tmp_path):
    # A wake 9 dB under the full gain is dead at code 0 and alive at code 3
    waveform = record(attenuated(stepped(), 9.0))
    (tmp_path / "wake.txt").write_text(wake_text(waveform))
    print("running the post step at code 0 and at code 3")
    full = printed(run_post(tmp_path, "--code-step", "3").stdout)
    assert full["t_settle_ns"] == pytest.approx(STOP / NS)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CODE": "3"}
    result = subprocess.run([sys.executable, "-m", "tavbuf.post_wake", "--code-step", "3"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    stepped_down = printed(result.stdout)
    assert stepped_down["gain_db"] == pytest.approx(GAIN_DB - 9.0, abs=0.02)
    assert stepped_down["t_settle_ns"] == pytest.approx(99.75, abs=0.01)
