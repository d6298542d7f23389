"""Headroom report of the variant's switched RF2 branch"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "tavbuf_pga_core.spice"


def run(tmp_path, core):
    print(f"running the headroom report of {core.name} at every code and corner")
    return subprocess.run([sys.executable, "-m", "tavbuf.headroom", "--only", "variant", "--jobs", "2",
                           "--variant-core", str(core), "--work", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def rows(text, part):
    """Code and the five corners' figures of one part in the branch table."""
    table = text.split("DC across the switched RF2 branch")[1]
    found = {}
    for line in table.splitlines():
        match = re.match(rf"{part}\s+(\d)\s+(\d*)\s+(.*)$", line)
        if match:
            found[int(match.group(1))] = [float(value.rstrip("*")) for value in match.group(3).split()]
    return found


def test_branch_is_closed_without_dc_and_open_by_s1(tmp_path):
    result = run(tmp_path, CORE)
    assert result.returncode == 0, result.stdout + result.stderr
    switches = rows(result.stdout, "switches")
    assert sorted(switches) == [0, 1, 2, 3]

    # Closed from code 1 on, the branch carries only the bleeder's few microamperes
    for code in (1, 2, 3):
        assert all(abs(value) < 1.0 for value in switches[code]), switches[code]

    # Open, the plate sits at vss, so the switches see s1's running level, 56 to 91 mV
    assert all(-100.0 < value < -40.0 for value in switches[0]), switches[0]
    flagged = [line for line in result.stdout.splitlines() if line.startswith("below budget")]
    assert not any("RF2 branch" in line for line in flagged)


def test_core_without_the_branch_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(CORE.read_text().replace("rf2_bottom", "rf2_plate"))
    result = run(tmp_path / "work", core)
    assert result.returncode != 0
    assert "FAILED" in result.stdout
