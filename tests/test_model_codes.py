"""Model gain codes"""

import itertools
import shutil
import subprocess

import pytest

from tavbuf import model_check, model_run

CASES = model_run.ROOT / "tests" / "cases"
PARAMETERS = model_run.read_parameters(CASES / "model_codes.svh")
SMALL = model_check.source_amplitude(PARAMETERS, model_check.SMALL_DRIVE)


def build_icarus(tmp_path, model=None, monkeypatch=None):
    """Build the testbench in Icarus, with a copy of the model if given."""
    if model is not None:
        sources = tuple(model if path == model_run.MODEL_SOURCE else path for path in model_run.SOURCES)
        monkeypatch.setattr(model_run, "SOURCES", sources)
    include = model_run.include_folder(CASES / "model_codes.svh", tmp_path / "include")
    return model_run.build("icarus", include, tmp_path / "icarus")


def code_error(command, folder, code):
    """Measured S21 at 100 MHz of a code against that code's own equations."""
    measured = model_check.measure_tone(command, folder, PARAMETERS, model_check.LOW_HZ, SMALL, f"code{code}", code)
    expected = model_check.expected_gain_db(model_check.code_parameters(PARAMETERS, code), model_check.LOW_HZ)
    return measured - expected


# Parameter file

def test_code_parameters_take_the_codes_own():
    three = model_check.code_parameters(PARAMETERS, 3)
    assert three["GAIN"] == PARAMETERS["GAIN_3"]
    assert three["NATURAL_HZ"] == PARAMETERS["NATURAL_HZ_3"]
    assert three["OUTPUT_OHMS"] == PARAMETERS["OUTPUT_OHMS_3"]
    assert three["SATURATION_V"] == PARAMETERS["SATURATION_V"]
    assert model_check.code_parameters(PARAMETERS, 0) == PARAMETERS
    with pytest.raises(model_check.CheckError, match="code 4"):
        model_check.code_parameters(PARAMETERS, 4)


@pytest.mark.parametrize("first, second", list(itertools.combinations(model_check.CODES, 2)))
def test_case_codes_differ_clearly(first, second):
    # Require every pair of codes to differ by ten tolerances at 100 MHz and at each natural frequency
    a = model_check.code_parameters(PARAMETERS, first)
    b = model_check.code_parameters(PARAMETERS, second)
    for frequency in (model_check.LOW_HZ, a["NATURAL_HZ"], b["NATURAL_HZ"]):
        difference = model_check.expected_gain_db(a, frequency) - model_check.expected_gain_db(b, frequency)
        assert abs(difference) > 10 * model_check.GAIN_TOLERANCE_DB


def test_case_change_gain_differs_from_the_wake():
    assert abs(PARAMETERS["CHANGE_DB"] - PARAMETERS["MUTE_DB"]) > 10 * model_check.GAIN_TOLERANCE_DB


# Model in Icarus

def test_codes_follow_their_parameters(tmp_path):
    command = build_icarus(tmp_path)
    for code in (1, 2):
        assert abs(code_error(command, tmp_path / "icarus", code)) < model_check.GAIN_TOLERANCE_DB


def test_exchanged_codes_are_caught(tmp_path, monkeypatch):
    copy = tmp_path / "model" / "tavbuf_model.sv"
    copy.parent.mkdir()
    shutil.copyfile(model_run.MODEL_SOURCE, copy)
    patch = subprocess.run(["patch", "-p1", "-i", str(CASES / "model_codes_exchanged.patch")], cwd=tmp_path,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    command = build_icarus(tmp_path, copy, monkeypatch)
    for code in (1, 2):
        assert abs(code_error(command, tmp_path / "icarus", code)) > 10 * model_check.GAIN_TOLERANCE_DB
