"""Replayed wake edges"""

import re
import subprocess
import sys

from test_decks import ROOT

from tavbuf import model_bench


def test_wake_edges_follow_the_rtl(tmp_path):
    print("running the RTL's wake in Icarus")
    result = subprocess.run([sys.executable, "-m", "tavbuf.wake_edges", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = (tmp_path / "seq_vectors.txt").read_text().splitlines()

    # Start powered down, then bias, amplifier and charge, release, unmute and ready
    en = model_bench.EN_AT_NS
    assert rows == ["0.000n 0s 0s 0s 1s 0s",
                    f"{en + 19.8:.3f}n 1s 0s 0s 1s 0s",
                    f"{en + 49.8:.3f}n 1s 1s 1s 1s 0s",
                    f"{en + 109.8:.3f}n 1s 1s 0s 1s 0s",
                    f"{en + 119.8:.3f}n 1s 1s 0s 0s 0s",
                    f"{en + 149.8:.3f}n 1s 1s 0s 0s 1s"]


def test_replay_reads_the_written_edges():
    text = (ROOT / "benches" / "seq_replay.spice").read_text()
    assert 'input_file="$ROOT/build/seq/wake/seq_vectors.txt"' in text
    assert "$(SEQ_BUILD)/wake/seq_vectors.txt:" in (ROOT / "mk" / "logic.mk").read_text()


def test_replay_decks_raise_en_at_the_replayed_edge():
    edge = f"{model_bench.EN_AT_NS - 0.05:.2f}n 0 {model_bench.EN_AT_NS + 0.05:.2f}n"
    for deck in ("benches/wake_sleep.sp", "benches/pga/wake_sleep.sp"):
        assert re.search(rf"venable enable_source 0 pwl\(0 0 {edge} \{{vdd\}}\)", (ROOT / deck).read_text()), deck
