"""Tavbuf-PGA bench decks write what their post steps read"""

import re

import pytest

from tavbuf import post_idle, post_noise, post_sp, post_startup
from test_decks import ROOT, check_written

EXPECTED = {
    "benches/pga/sp.sp": {"sp_code.txt": (post_sp.CODE, False),
                          "sp_fwd.txt": (post_sp.FORWARD, False), "sp_rev.txt": (post_sp.REVERSE, False),
                          "sp_code0_applied.txt": (post_sp.CODE, False),
                          "sp_code0.txt": (post_sp.FORWARD, False)},
    "benches/pga/noise.sp": {"noise.txt": (post_noise.NAMES, False), post_noise.DEVICES_FILE: (("all",), True)},
    "benches/pga/startup.sp": {"startup_op.txt": (post_startup.NAMES, False),
                               "startup.txt": (post_startup.NAMES, False)},
}

# Decks at code 0 alone, with their files
CODE_ZERO = {
    "benches/pga/startup_keeper.sp": {"keeper_op.txt": (("v(xpreset.input_level)",), False),
                                      "keeper.txt": (("v(xpreset.input_level)",), False)},
}


@pytest.mark.parametrize("deck", sorted({**EXPECTED, **CODE_ZERO}))
def test_deck_writes_what_its_post_step_reads(deck):
    check_written(deck, {**EXPECTED, **CODE_ZERO}[deck])


@pytest.mark.parametrize("deck", sorted(EXPECTED))
def test_deck_takes_the_code_with_code_0_as_default(deck):
    text = (ROOT / deck).read_text()
    if "controls.spice" in text:
        text += (ROOT / "benches" / "pga" / "controls.spice").read_text()
    assert ".param code=0" in text.splitlines()
    assert re.search(r"\{[^}]*\bcode\b[^}]*\}", text)


def test_code_levels_set_each_bit():
    text = (ROOT / "benches" / "pga" / "controls.spice").read_text()
    assert "vgain0 gain0_src 0 {vdd*(code-2*floor(code/2))}" in text
    assert "vgain1 gain1_src 0 {vdd*floor(code/2)}" in text


def test_idle_deck_writes_what_its_post_step_reads():
    check_written("benches/pga/idle.sp", {"idle.txt": (post_idle.SETTLE_NAMES, False)})
