"""Kit cells from their layouts and the netlist copies that use them"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "mk" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit_cells = load("kit_cells")
CELL = "sky130_fd_sc_hd__testbuf_1"


def listed_and_extracted():
    listed = kit_cells.read_subcircuits((CASES / "kit_cell_listed.spice").read_text())
    extracted = kit_cells.read_subcircuits((CASES / "kit_cell_extracted.spice").read_text())
    return listed, extracted


# Extracted cells

def test_sizes_in_both_writings():
    assert kit_cells.micron("150000u") == 0.15
    assert kit_cells.micron("1e+06u") == 1.0
    assert kit_cells.micron("0.42") == 0.42
    with pytest.raises(ValueError):
        kit_cells.micron("0.42um")


def test_extracted_cell_takes_kit_pins_and_a_name_of_its_own():
    listed, extracted = listed_and_extracted()
    lines = kit_cells.kit_order(CELL, extracted, listed[CELL], "extracted_hd_")
    assert lines[0] == ".subckt extracted_hd_testbuf_1 A VGND VNB VPB VPWR X"
    assert lines[-1] == ".ends"
    assert sum(line.startswith("X") for line in lines) == 4
    assert "ad=0.169 pd=1.82" in lines[3]

    # Capacitors sorted with their nodes, comments dropped
    assert lines[5:8] == ["C0 A VNB 0.1f", "C1 A mid 0.2f", "C2 X mid 0.05f"]


def test_extracted_cell_with_another_device_fails():
    listed, extracted = listed_and_extracted()
    extracted[CELL]["body"][2] = extracted[CELL]["body"][2].replace("l=0.5", "l=0.15")
    with pytest.raises(ValueError, match="devices differ"):
        kit_cells.kit_order(CELL, extracted, listed[CELL], "extracted_hd_")


def test_extracted_cell_without_junctions_fails():
    listed, extracted = listed_and_extracted()
    extracted[CELL]["body"][0] = extracted[CELL]["body"][0].replace("ad=0.1092 ", "")
    with pytest.raises(ValueError, match="junction"):
        kit_cells.kit_order(CELL, extracted, listed[CELL], "extracted_hd_")


def test_extracted_cell_with_a_missing_pin_fails():
    listed, extracted = listed_and_extracted()
    extracted[CELL]["pins"].remove("VNB")
    with pytest.raises(ValueError, match="pins"):
        kit_cells.kit_order(CELL, extracted, listed[CELL], "extracted_hd_")


def test_cells_used_are_found_on_continuation_lines():
    assert kit_cells.kit_cells_used([CASES / "kit_cell_user.spice"]) == [CELL, "sky130_fd_sc_hd__testbuf_2"]


# Copies on extracted cells

def copy(tmp_path, *arguments):
    output = tmp_path / "copy.spice"
    result = subprocess.run([sys.executable, "mk/extracted_copy.py", str(CASES / "kit_cell_user.spice"),
                             str(output), "--prefix", "extracted_hd_", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    return result, output


def test_copy_renames_cells_and_loads_inner_nets(tmp_path):
    result, output = copy(tmp_path, "--rename", "testblock=testblock_copy", "otherblock=otherblock_copy",
                          "--wire", "2f")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt testblock_copy in out vdd vss" in lines
    assert "xfirst in vss vss vdd vdd middle extracted_hd_testbuf_1" in lines
    assert "xsecond middle vss vss vdd vdd out extracted_hd_testbuf_2" in lines
    assert "xother out vdd vss otherblock_copy" in lines
    assert [line for line in lines if line.startswith("cwire")] == ["cwire_middle middle vss 2f"]
    assert lines.index("cwire_middle middle vss 2f") < lines.index(".ends testblock_copy")


def test_copy_loads_pins_on_request(tmp_path):
    result, output = copy(tmp_path, "--wire", "1f", "--wire-ports")
    assert result.returncode == 0, result.stderr
    loads = [line.split()[1] for line in output.read_text().splitlines() if line.startswith("cwire")]
    assert loads == ["in", "middle", "out"]


def test_copy_with_a_garbled_rename_fails(tmp_path):
    result, _ = copy(tmp_path, "--rename", "testblock")
    assert result.returncode != 0
    assert "OLD=NEW" in result.stderr
