"""Model bench for the gain codes"""

import math

import numpy as np
import pytest

from tavbuf import model_bench
from tavbuf.measure import MeasureError

PERIOD = model_bench.PERIOD


# Sequencer edges and stand-ins

def test_edges_without_change_hold_code_0(tmp_path):
    edges = model_bench.sequencer_edges(tmp_path)
    assert "code0" not in edges and "code1" not in edges
    assert edges["charge"] == [(49.8, True), (109.8, False)]


def test_edges_of_a_running_change(tmp_path):
    edges = model_bench.sequencer_edges(tmp_path, change=True)
    applied = model_bench.CHANGE_AFTER_NS + 39.8
    to = model_bench.CHANGE_TO
    assert edges.get("code0", []) == ([(applied, True)] if to & 1 else [])
    assert edges.get("code1", []) == ([(applied, True)] if to & 2 else [])
    assert edges["charge"][2:] == [(applied, True), (applied + 40.0, False)]
    assert edges["ready"][1:] == [(applied, False), (applied + 60.0, True)]


def test_standin_with_code(tmp_path):
    edges = {"bias_on": [(19.8, True)], "amp_on": [(49.8, True)], "charge": [(49.8, True), (109.8, False)],
             "mute": [(119.8, False)], "ready": [(149.8, True)], "code1": [(379.8, True)]}
    model_bench.sequencer_standin(edges, tmp_path, with_code=True)
    rows = (tmp_path / "seq_vectors.txt").read_text().splitlines()
    assert rows[0] == "0.000n 0s 0s 0s 1s 0s 0s 0s"
    assert rows[-1] == f"{model_bench.EN_AT_NS + 379.8:.3f}n 1s 1s 0s 0s 1s 0s 1s"
    assert "code0 code1" in (tmp_path / "seq_wake.spice").read_text()


def test_running_standin_applies_the_code(tmp_path):
    path = model_bench.write_deck("seq_running", tmp_path, {"CODE0": 1, "CODE1": 0}, "seq_running_code1.spice",
                                  suffix=".spice")
    text = path.read_text()
    assert "vcode0 code0 vss {1*vdd}" in text
    assert "vcode1 code1 vss {0*vdd}" in text


def test_unfilled_field_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="CODE1"):
        model_bench.write_deck("seq_running", tmp_path, {"CODE0": 1}, suffix=".spice")


def test_code_suffix_keeps_code_0_files():
    assert model_bench.code_suffix(0) == ""
    assert model_bench.code_suffix(2) == "_code2"


# Running change

def change_record(old_db, new_db, window_db, edge=400.2e-9, applied=39.8e-9, release=79.8e-9, stop=800.2e-9):
    # Step a tone's gain at the code's application, hold it window_db from the new gain until the release
    time = np.arange(0.0, stop + 1e-12, 20e-12)
    source = 0.02 * np.sin(2.0 * math.pi * model_bench.FREQUENCY * time)
    gain_db = np.full_like(time, old_db)
    gain_db[time >= edge + applied] = new_db + window_db
    gain_db[time >= edge + release] = new_db
    return time, source, 0.5 * source * 10.0 ** (gain_db / 20.0)


def test_change_time_ends_at_the_release():
    time, source, load = change_record(15.0, 9.0, -6.0)
    duration, _, _, before, after = model_bench.change_time(time, source, load, 400.2e-9, 800.2e-9)
    assert before == pytest.approx(15.0, abs=1e-3)
    assert after == pytest.approx(9.0, abs=1e-3)
    assert duration == pytest.approx(79.8e-9, abs=1e-12)


def test_change_time_with_a_quiet_window_ends_at_the_code():
    time, source, load = change_record(15.0, 9.0, 0.0)
    duration, *_ = model_bench.change_time(time, source, load, 400.2e-9, 800.2e-9)
    assert duration == pytest.approx(39.8e-9, abs=1e-12)


def test_change_time_needs_the_whole_segment():
    time, source, load = change_record(15.0, 9.0, -6.0, stop=600e-9)
    with pytest.raises(MeasureError, match="record ends"):
        model_bench.change_time(time, source, load, 400.2e-9, 800.2e-9)


# Report

def test_report_takes_the_worst_code_and_simulator():
    parameters = {"INPUT_OHMS": 50.0, "OUTPUT_OHMS": 50.0, "GAIN": 10.0, "NATURAL_HZ": 1.4e9, "Q": 0.75,
                  "SATURATION_V": 0.6, "OFF_DB": -45.0, "MUTE_DB": -0.5, "RELEASE_DB": -2.0, "RELEASE_NS": 3.0,
                  "CHANGE_DB": -5.0}
    for code in (1, 2, 3):
        parameters.update({f"GAIN_{code}": 10.0 / 1.41 ** code, f"NATURAL_HZ_{code}": 1.5e9, f"Q_{code}": 0.7,
                           f"INPUT_OHMS_{code}": 50.0, f"OUTPUT_OHMS_{code}": 50.0})
    transistors = {"s21_transistor_db": 15.0, "s21_code1_transistor_db": 12.0, "s21_code2_transistor_db": 9.0,
                   "s21_code3_transistor_db": 6.0, "change_transistor_ns": 79.75}
    results = {"verilator": {"s21": {0: 15.1, 1: 12.1, 2: 9.3, 3: 6.0}, "wake_ns": 50.0, "change_ns": 79.75},
               "icarus": {"s21": {0: 15.1, 1: 12.1, 2: 9.0, 3: 5.6}, "wake_ns": 50.0, "change_ns": 79.75}}
    figures = model_bench.report_figures(parameters, transistors, results, variant=True)
    assert figures["s21_error_db"] == pytest.approx(0.1)
    assert figures["s21_error_code2_verilator_db"] == pytest.approx(0.3)
    assert figures["s21_error_code3_icarus_db"] == pytest.approx(0.4)
    assert figures["s21_error_code_db"] == pytest.approx(0.4)
    assert figures["change_model_ns"] == 79.75
    assert figures["change_db"] == -5.0

    fixed = model_bench.report_figures(parameters, {"s21_transistor_db": 15.0}, results, variant=False)
    assert not any("code" in name or "change" in name for name in fixed)
