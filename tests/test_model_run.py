"""Model runner parsing"""

import math

import pytest

from tavbuf import model_run

HEADER = "time rf_in rf_out en amp_on charge mute ready code\n"
ROWS = ("0.000000000e+00 0.000000000e+00 0.000000000e+00 0 x x 1 0 x\n"
        "2.000000000e-11 1.256603988e-05 3.532501958e-10 0 0 0 1 0 0\n"
        "4.000000000e-11 2.513009544e-05 6.346369158e-09 1 1 1 0 1 3\n")
RECORD = HEADER + ROWS + "end 3\n"

PARAMETERS = ("// Tavbuf model test corner\n\n"
              "`define TAVBUF_MODEL_PARAMS .INPUT_OHMS(49.1), .OUTPUT_OHMS(52.3), .GAIN(7.9), \\\n"
              "    .NATURAL_HZ(1.6e9), .Q(0.71)\n")


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Record

def test_record_columns(tmp_path):
    record = model_run.read_record(write(tmp_path, RECORD))
    assert list(record) == list(model_run.COLUMNS)
    assert list(record["time"]) == pytest.approx([0.0, 20e-12, 40e-12])
    assert record["rf_out"][2] == pytest.approx(6.346369158e-09)
    assert list(record["en"]) == [0.0, 0.0, 1.0]
    assert list(record["mute"]) == [1.0, 1.0, 0.0]
    assert list(record["code"][1:]) == [0.0, 3.0]


def test_record_unknown_logic_reads_nan(tmp_path):
    record = model_run.read_record(write(tmp_path, RECORD))
    assert math.isnan(record["amp_on"][0])
    assert math.isnan(record["charge"][0])
    assert record["amp_on"][1] == 0.0
    assert math.isnan(record["code"][0])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER + "end 0\n", "too short"),
    (HEADER + ROWS, "expected 'end N'"),
    (HEADER + ROWS + "end 3", "truncated"),
    (HEADER + ROWS[: ROWS.rindex("\n", 0, -1) + 1] + "end 3\n", "counts 3 rows"),
    (HEADER + ROWS[:-20] + "\nend 3\n", "columns"),
    (HEADER.replace("rf_out", "rf_load") + ROWS + "end 3\n", "header"),
    (HEADER + ROWS.replace("3.532501958e-10", "3.53250l958e-10") + "end 3\n", "not a number"),
    (HEADER + ROWS.replace("3.532501958e-10", "nan") + "end 3\n", "not finite"),
    (HEADER + ROWS.replace("1 1 1 0 1", "1 1 2 0 1") + "end 3\n", "not 0, 1, x or z"),
    (HEADER + ROWS.replace("1 1 1 0 1 3", "1 1 1 0 1 4") + "end 3\n", "not 0 to 3"),
    (HEADER + ROWS.replace("4.000000000e-11", "5.000000000e-11") + "end 3\n", "off the 20 ps step"),
    (HEADER + ROWS + "end three\n", "expected 'end N'"),
])
def test_garbled_or_truncated_record_fails(tmp_path, text, message):
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.read_record(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError, match="cannot read"):
        model_run.read_record(tmp_path / "absent.txt")


# Parameters

def test_model_defaults_from_source():
    defaults = model_run.model_defaults()
    assert len(defaults) == 13 + 3 * 5
    assert defaults["GAIN"] == 8.0
    assert defaults["GAIN_3"] == 2.839
    assert defaults["CHANGE_DB"] == -6.0
    assert defaults["NATURAL_HZ"] == 1.75e9
    assert defaults["Q"] == 0.74
    assert defaults["OFF_DB"] == -40.0


def test_default_file_matches_model_defaults():
    parameters = model_run.read_parameters(model_run.ROOT / "model" / "params" / "default.svh")
    assert parameters == model_run.model_defaults()


def test_parameter_file_overrides_defaults(tmp_path):
    parameters = model_run.read_parameters(write(tmp_path, PARAMETERS, "corner.svh"))
    assert parameters["INPUT_OHMS"] == 49.1
    assert parameters["OUTPUT_OHMS"] == 52.3
    assert parameters["GAIN"] == 7.9
    assert parameters["NATURAL_HZ"] == 1.6e9
    assert parameters["Q"] == 0.71
    assert parameters["SOURCE_OHMS"] == 50.0
    assert parameters["MUTE_DB"] == -16.0


@pytest.mark.parametrize("text, message", [
    ("// nothing here\n", "expected one"),
    (PARAMETERS + PARAMETERS, "expected one"),
    (PARAMETERS.replace(".GAIN(7.9)", ".GAINS(7.9)"), "not a model parameter"),
    (PARAMETERS.replace(".GAIN(7.9)", ".GAIN(7,9)"), "cannot parse"),
    (PARAMETERS.replace(".GAIN(7.9)", ".GAIN(7.9x)"), "not a number"),
    (PARAMETERS.replace(".GAIN(7.9)", ".GAIN(inf)"), "not finite"),
    (PARAMETERS.replace(".GAIN(7.9)", ".GAIN(7.9), .GAIN(8.0)"), "twice"),
    (PARAMETERS.replace(".Q(0.71)", ".Q(0.71"), "cannot parse"),
])
def test_bad_parameter_file_fails(tmp_path, text, message):
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.read_parameters(write(tmp_path, text, "corner.svh"))


def test_include_folder_holds_the_parameter_file(tmp_path):
    folder = model_run.include_folder(write(tmp_path, PARAMETERS, "corner.svh"), tmp_path / "include")
    assert (folder / model_run.PARAMETER_FILE).read_text() == PARAMETERS


# Build

def test_unknown_simulator_fails(tmp_path):
    model_run.include_folder(write(tmp_path, PARAMETERS, "corner.svh"), tmp_path / "include")
    with pytest.raises(model_run.ModelRunError, match="unknown simulator"):
        model_run.build("ngspice", tmp_path / "include", tmp_path / "build")


def test_include_folder_without_parameters_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError, match="holds no"):
        model_run.build("icarus", tmp_path, tmp_path / "build")
