"""Results table"""

import functools
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "tests" / "cases" / "results_values.csv"


@functools.cache
def table(config):
    """Print the case's values as a Markdown table and return its lines by row name."""
    print(f"results_table: reading {VALUES.name} with {config}")
    done = subprocess.run(
        [sys.executable, str(ROOT / "mk" / "results_table.py"), str(VALUES), "--config", str(ROOT / config), "--markdown"],
        capture_output=True, text=True, check=True,
    )
    lines = {}
    for line in done.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        lines[cells[0]] = cells
    return lines


def test_row_at_one_supply_reads_its_corner():
    lines = table("signoff/tavbuf.toml")
    assert lines["power_down_high_supply"][2:8] == ["-", "-", "3.86", "-", "-", "extracted"]
    assert lines["power_down"][4] == "3.05"


def test_wake_after_sleep_is_extracted():
    lines = table("signoff/tavbuf.toml")
    assert lines["wake_after_sleep"][2] == "109.8"
    assert lines["wake_after_sleep"][-1] == "extracted"


def test_code_rows_split_and_missing_rows_say_not_run():
    lines = table("signoff/tavbuf_pga.toml")
    assert lines["step (code 1)"][2] == "0.16"
    assert lines["step (code 2)"][2:7] == ["not run"] * 5
    assert lines["power_down_high_supply"][4] == "3.86"
