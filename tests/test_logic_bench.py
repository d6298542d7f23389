"""Logic bench figures and builds"""

import shutil
import subprocess

import pytest

from tavbuf import logic_bench, model_run

LOG = ("group reset\n"
       "reset and power-on charge\n"
       "  pass  just after reset: amp_on 0 charge 0 mute 1 ready 0\n"
       "group reset: 1 cases, 1 checks, 0 failures\n"
       "cases = 20\n"
       "checks = 107\n"
       "failures = 3\n"
       "unknown_outputs = 0\n"
       "tb_tavbuf_logic.sv:546: $finish called at 6808000 (1ps)\n")
CODE_LOG = LOG.replace("checks = 107\n", "code_cases = 36\nchecks = 599\n")


def test_figures():
    assert logic_bench.figures(LOG) == {"cases": 20, "checks": 107, "failures": 3, "unknown_outputs": 0}


def test_code_figures():
    assert logic_bench.figures(CODE_LOG, "tavbuf_pga") == {"cases": 20, "checks": 599, "failures": 3,
                                                            "unknown_outputs": 0, "code_cases": 36}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("failures = 3\n", ""), "failures 0 times"),
    (LOG.replace("unknown_outputs = 0\n", "unknown_outputs = 0\nunknown_outputs = 0\n"), "unknown_outputs 2 times"),
    (LOG.replace("failures = 3", "failures = three"), "failures 0 times"),
    (LOG.replace("failures = 3", "failures = -3"), "failures 0 times"),
    (LOG.replace("cases = 20\n", ""), "cases 0 times"),
    (LOG.replace("$finish called", "$fatal called"), "did not reach"),
    (CODE_LOG, "code_cases for tavbuf"),
])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.figures(log)


@pytest.mark.parametrize("log, message", [
    (LOG, "code_cases 0 times"),
    (CODE_LOG.replace("code_cases = 36", "code_cases = 0"), "ran no code cases"),
    (CODE_LOG.replace("code_cases = 36\n", "code_cases = 36\ncode_cases = 36\n"), "code_cases 2 times"),
])
def test_variant_without_code_cases_fails(log, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.figures(log, "tavbuf_pga")


def test_build_defines_code_cases_for_the_variant_alone(tmp_path):
    fixed = logic_bench.build_command("tavbuf", tmp_path, tmp_path / "tb.vvp")
    variant = logic_bench.build_command("tavbuf_pga", tmp_path, tmp_path / "tb.vvp")
    assert not any(part.startswith("-D") for part in fixed)
    assert "-DTAVBUF_CODE_CASES" in variant
    with pytest.raises(logic_bench.BenchError, match="unknown top"):
        logic_bench.build_command("unknown_top", tmp_path, tmp_path / "tb.vvp")


@pytest.mark.parametrize("top", ["tavbuf", "tavbuf_pga"])
def test_testbench_compiles_without_warnings(tmp_path, top):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    print(f"test_logic_bench: compiling the testbench for {top}")
    include = tmp_path / "include"
    include.mkdir()
    shutil.copyfile(logic_bench.DEFAULT_PARAMS, include / model_run.PARAMETER_FILE)
    result = subprocess.run(logic_bench.build_command(top, include, tmp_path / "tb.vvp"), cwd=tmp_path,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower()
