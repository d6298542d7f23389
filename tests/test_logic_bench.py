"""Logic bench figures"""

import pytest

from tavbuf import logic_bench

LOG = ("reset and power-on charge\n"
       "  pass  just after reset: amp_on 0 charge 0 mute 1 ready 0\n"
       "failures = 3\n"
       "unknown_outputs = 0\n"
       "tb_tavbuf_logic.sv:546: $finish called at 6808000 (1ps)\n")


def test_figures():
    assert logic_bench.figures(LOG) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("failures = 3\n", ""), "failures 0 times"),
    (LOG.replace("unknown_outputs = 0\n", "unknown_outputs = 0\nunknown_outputs = 0\n"), "unknown_outputs 2 times"),
    (LOG.replace("failures = 3", "failures = three"), "failures 0 times"),
    (LOG.replace("failures = 3", "failures = -3"), "failures 0 times"),
    (LOG.replace("$finish called", "$fatal called"), "did not reach"),
])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.figures(log)
