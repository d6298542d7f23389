"""Sizing script on the example core"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "devices_example.toml"
CORE = ROOT / "tests" / "cases" / "core_example.spice"


def run(tmp_path, devices, *options):
    return subprocess.run([sys.executable, "-m", "tavbuf.sizing", "--devices", str(devices),
                           "--core", str(CORE), "--work", str(tmp_path), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_example_solves_to_unit_loop_gain(tmp_path):
    result = run(tmp_path, EXAMPLE)
    assert result.returncode == 0, result.stderr
    assert "| loop gain T | 1.000 |" in result.stdout
    assert "| input resistance (ohm) | 50.0 |" in result.stdout
    assert "| output resistance (ohm) | 50.0 |" in result.stdout


def test_example_solves_to_a_flat_response(tmp_path):
    result = run(tmp_path, EXAMPLE)
    assert result.returncode == 0, result.stderr
    flat = result.stdout.split("| figure | solved for Q = 0.707, nodal |")[1]
    assert "| Q of the response | 0.707 |" in flat
    assert "| S21 at 100 MHz (dB) | 14.00 |" in flat


def test_missing_value_fails(tmp_path):
    text = re.sub(r"(?m)^rdd1 = .*\n", "", EXAMPLE.read_text())
    devices = tmp_path / "devices.toml"
    devices.write_text(text)
    result = run(tmp_path, devices)
    assert result.returncode != 0
    assert "rdd1" in result.stderr


def test_unknown_model_fails(tmp_path):
    text = EXAMPLE.read_text().replace('model = "sky130_fd_pr__nfet_01v8"', 'model = "sky130_fd_pr__nfet_none"')
    devices = tmp_path / "devices.toml"
    devices.write_text(text)
    assert run(tmp_path, devices).returncode != 0


def test_corner_runs_its_own_deck(tmp_path):
    result = run(tmp_path, EXAMPLE, "--corner", "ss_hot")
    assert result.returncode == 0, result.stderr
    assert "at ss_hot, 1.62 V, 85 C" in result.stdout
    assert ".temp 85" in (tmp_path / "sizing_op.sp").read_text()
    assert "parameters_res_high" in (tmp_path / "sizing_op.sp").read_text()
    assert "resistors are solved at the record's corner only" in result.stdout
    assert "| loop gain T | 1.000 |" not in result.stdout


def test_unknown_corner_fails(tmp_path):
    result = run(tmp_path, EXAMPLE, "--corner", "sf_hot")
    assert result.returncode != 0
    assert "sf_hot" in result.stderr


def test_five_corner_table(tmp_path):
    result = run(tmp_path, EXAMPLE, "--corners")
    assert result.returncode == 0, result.stderr
    assert "| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |" in result.stdout
    assert re.search(r"\| Q of the response, nodal( \| [0-9.]+){5} \|", result.stdout)


# Gain codes of the variant's core

VARIANT = ROOT / "sizing" / "pga_devices.toml"
STEPS = {"model": "sky130_fd_pr__nfet_01v8_lvt", "parts": ["p1", "p2", "p3"], "switches": ["s1", "s2", "s3"]}


def part(gm, scale=1.0):
    """One device's operating point as ngspice prints it, with capacitances in proportion to gm."""
    return {"id": gm / 16.0, "gm": gm, "gmbs": 0.2 * gm, "gds": 0.01 * gm, "vds": 0.5,
            "cgs": -1e-11 * gm * scale, "cgd": 0.0, "cgb": -1e-12 * gm, "cgso": 1e-12 * gm, "cgdo": 2e-12 * gm,
            "capbd": 3e-12 * gm, "capbs": 4e-12 * gm}


def values_for(devices):
    from tavbuf import sizing
    return {sizing.device_vector(instance, STEPS["model"], name).lower(): value
            for instance, found in devices.items() for name, value in found.items()}


def stage2(code):
    from tavbuf import sizing
    gms = {"main": 0.030, "p1": 0.032, "p2": 0.021, "p3": 0.013, "s1": 0.01, "s2": 0.01, "s3": 0.01}
    values = values_for({name: part(gm) for name, gm in gms.items()})
    main = sizing.device_values(values, "main", STEPS["model"])
    return sizing.stage2_at_code({"steps": STEPS}, values, main, code)


@pytest.mark.parametrize("code, amplifying", [(0, 0.096), (1, 0.064), (2, 0.043), (3, 0.030)])
def test_code_keeps_the_amplifying_parts(code, amplifying):
    combined = stage2(code)
    assert combined["gm"] == pytest.approx(amplifying)
    assert combined["source_scale"] == pytest.approx(0.096 / amplifying)

    # Hold the low-frequency transconductance of the split: gm_a / (1 + (gm_t + gmb_t) RS2)
    rs2 = 6.0
    mapped = combined["gm"] / (1.0 + (combined["gm"] + combined["gmbs"]) * rs2 * combined["source_scale"])
    assert mapped == pytest.approx(amplifying / (1.0 + 1.2 * 0.096 * rs2))


def test_code_moves_the_gates_of_the_parts_out():
    at_zero, at_three = stage2(0), stage2(3)
    gate_source = 1e-11 + 1e-12
    assert at_zero["c_gs"] == pytest.approx(0.096 * gate_source)
    assert at_three["c_gs"] == pytest.approx(0.030 * gate_source)
    assert at_three["c_sb"] - at_zero["c_sb"] == pytest.approx(0.066 * gate_source)
    assert at_three["c_db"] - at_zero["c_db"] == pytest.approx(0.066 * 2e-12)


def test_code_without_steps_fails(tmp_path):
    result = run(tmp_path, EXAMPLE, "--code", "1")
    assert result.returncode != 0
    assert "steps" in result.stderr


def test_code_outside_the_four_fails(tmp_path):
    result = run(tmp_path, VARIANT, "--code", "4")
    assert result.returncode != 0


def test_code_prints_its_levels_against_code_0(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tavbuf.sizing", "--code", "2", "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "at code 2 at tt" in result.stdout and "at code 0 at tt" in result.stdout
    assert "| xms1 | open |  |" in result.stdout and "| xms2 | open |  |" in result.stdout
    assert re.search(r"\| xms3 \| [0-9.]+ \| [0-9]+ \|", result.stdout)
    for level in ("rf_in", "tapx", "d1", "V_S1", "rf_out"):
        assert re.search(rf"\| {level} \| [0-9.]+ \| [0-9.]+ \| [-+][0-9.]+ \| (30|45) \|", result.stdout), level
    assert "DC level outside tolerance" not in result.stdout
    assert "vstep2 step2 0 1.8" in (tmp_path / "code2" / "sizing_op.sp").read_text()
    assert "vstep3 step3 0 0" in (tmp_path / "code2" / "sizing_op.sp").read_text()


# Switched RF2 branch

BRANCH = {"resistor": "rb", "switches": ["sw", "sa"], "model": "sky130_fd_pr__nfet_01v8",
          "capacitors": ["c1", "c2"], "from_code": 1}


def branch_values(gds):
    """A 250-ohm resistor without temperature coefficients, switches of the given gds, 40 and 60 pF."""
    from tavbuf import sizing
    values = {sizing.device_vector(switch, BRANCH["model"], name).lower(): value
              for switch in ("sw", "sa") for name, value in part(0.01).items()}
    values[sizing.device_vector("sw", BRANCH["model"], "gds").lower()] = gds
    values[sizing.device_vector("sa", BRANCH["model"], "gds").lower()] = 2.0 * gds
    values.update({vector.lower(): value for vector, value in zip(sizing.resistor_vectors("rb"), (250.0, 0.0, 0.0))})
    values[sizing.capacitor_vector("c1").lower()] = 40e-12
    values[sizing.capacitor_vector("c2").lower()] = 60e-12
    return values


@pytest.mark.parametrize("code, closed", [(0, False), (1, True), (3, True)])
def test_branch_joins_from_its_code(code, closed):
    from tavbuf import sizing
    branch = sizing.rf2_branch_at_code({"rf2_branch": BRANCH}, branch_values(0.05), 27.0, code)
    assert branch["closed"] is closed
    assert branch["resistor"] == pytest.approx(250.0)
    assert branch["switch"] == pytest.approx(30.0)
    assert branch["capacitance"] == pytest.approx(100e-12)
    assert branch["series"] == (pytest.approx(280.0) if closed else float("inf"))


def test_branch_rows_compare_the_switch_with_a_tenth():
    from tavbuf import sizing
    rows = dict(sizing.branch_rows(sizing.rf2_branch_at_code({"rf2_branch": BRANCH}, branch_values(0.02), 27.0, 2)))
    assert rows["switches, 1 / gds in series (ohm)"] == "75.0"
    assert rows["  a tenth of the resistor (ohm)"] == "25.0"
    assert rows["  its reactance at 10 MHz (ohm)"] == "159"


def test_dc_levels_leave_the_branch_out():
    from types import SimpleNamespace
    from tavbuf import sizing
    devices = {"m1": {"id": 4e-3}, "m3": {"id": 10e-3}}
    alone = SimpleNamespace(rs1=10.0, rf2=250.0, rdd2=100.0)
    with_branch = SimpleNamespace(rs1=10.0, rf2=125.0, rdd2=100.0)

    # Solve by hand: (1/10 + 1/250) Vs - Vo/250 = 4 mA, -Vs/250 + (1/100 + 1/250) Vo = 1.8/100 - 10 mA
    source, out = sizing.dc_levels(alone, devices, 1.8)
    matrix = [[0.104, -0.004], [-0.004, 0.014]]
    determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    assert source == pytest.approx((4e-3 * 0.014 + 0.004 * 8e-3) / determinant)
    assert out == pytest.approx((0.104 * 8e-3 + 0.004 * 4e-3) / determinant)
    assert sizing.dc_levels(with_branch, devices, 1.8, 250.0) == pytest.approx((source, out))
    assert sizing.dc_levels(with_branch, devices, 1.8)[1] != pytest.approx(out)


def test_branch_without_its_switches_fails(tmp_path):
    text = VARIANT.read_text().replace('switches = ["xcore.xmsr", "xcore.xmsa"]\n', "")
    devices = tmp_path / "devices.toml"
    devices.write_text(text)
    result = subprocess.run([sys.executable, "-m", "tavbuf.sizing", "--code", "1", "--devices", str(devices),
                             "--work", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "rf2_branch.switches" in result.stderr


def test_code_1_closes_the_branch(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tavbuf.sizing", "--code", "1", "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "| state | closed |" in result.stdout
    switch = float(re.search(r"\| switches, 1 / gds in series \(ohm\) \| ([0-9.]+) \|", result.stdout).group(1))
    tenth = float(re.search(r"\|   a tenth of the resistor \(ohm\) \| ([0-9.]+) \|", result.stdout).group(1))
    assert 0.0 < switch < tenth
    assert "vstep1 step1 0 1.8" in (tmp_path / "code1" / "sizing_op.sp").read_text()
    assert "| state | open |" not in result.stdout.split("at code 0 at tt")[0]


def test_open_branch_shows_its_plate_through_the_resistor():
    from tavbuf import sizing
    wires = sizing.Wires({"rf2_bottom": 400e-15}, {})
    branch = {"resistor": 250.0, "open_load": 100e-15}

    # 0.5 pF behind 250 ohms at 1 GHz: wRC = 0.785, so the plate shows 0.5 / 1.617 pF
    assert sizing.open_branch_load(branch, wires) == pytest.approx(0.5e-12 / (1.0 + (sizing.GIGA * 250.0 * 0.5e-12) ** 2))
    assert sizing.open_branch_load(branch, wires) == pytest.approx(0.3092e-12, rel=1e-3)
    assert sizing.open_branch_load({"resistor": 0.0, "open_load": 100e-15}, wires) == pytest.approx(0.5e-12)
