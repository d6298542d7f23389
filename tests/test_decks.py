"""Bench decks write what their post steps read"""

from pathlib import Path

import pytest

from tavbuf import post_idle, post_noise, post_sp, post_startup, post_wake

ROOT = Path(__file__).resolve().parent.parent

# Each deck's files, the names its post step expects, and whether the scale is written once
EXPECTED = {
    "benches/sp.sp": {"sp_fwd.txt": (post_sp.FORWARD, False), "sp_rev.txt": (post_sp.REVERSE, False)},
    "benches/noise.sp": {"noise.txt": (post_noise.NAMES, False), post_noise.DEVICES_FILE: (("all",), True)},
    "benches/idle.sp": {"idle.txt": (post_idle.SETTLE_NAMES, False)},
    "benches/startup.sp": {"startup_op.txt": (post_startup.NAMES, False),
                           "startup.txt": (post_startup.NAMES, False)},
    "benches/wake.sp": {"wake.txt": (post_wake.VECTORS, True)},
    "benches/cases/wake_empty.sp": {"wake.txt": (post_wake.VECTORS, True)},
    "benches/cases/wake_reenable.sp": {"wake.txt": (post_wake.VECTORS, True)},
    "benches/cases/wake_keeper_high.sp": {"wake.txt": (post_wake.VECTORS, True)},
    "benches/cases/wake_keeper_low.sp": {"wake.txt": (post_wake.VECTORS, True)},
    "benches/cases/wake_clock_stop.sp": {"idle.txt": (post_idle.NAMES, False)},
    "benches/wake_sleep.sp": {"wake.txt": (post_wake.VECTORS, True)},
    "benches/startup_keeper.sp": {"keeper_op.txt": (("v(xpreset.input_level)",), False),
                                  "keeper.txt": (("v(xpreset.input_level)",), False)},
    "benches/pga/wake_sleep.sp": {"wake.txt": (post_wake.VECTORS, True)},
}


def written(deck):
    """Files that a deck's control block writes, with their names and options."""
    options = {"wr_vecnames": False, "wr_singlescale": False}
    files = {}
    inside = False
    for line in (ROOT / deck).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif inside and keyword in ("set", "unset") and len(words) > 1 and words[1] in options:
            options[words[1]] = keyword == "set"
        elif inside and keyword == "wrdata":
            files[words[1]] = (tuple(words[2:]), dict(options))
    return files


def check_written(deck, expected):
    """Assert that a deck writes exactly the expected files, names and options."""
    files = written(deck)
    assert sorted(files) == sorted(expected)
    for name, (names, single_scale) in expected.items():
        vectors, options = files[name]
        assert vectors == tuple(names), name
        assert options["wr_vecnames"], f"{name} is written without wr_vecnames"
        assert options["wr_singlescale"] == single_scale, name


@pytest.mark.parametrize("deck", sorted(EXPECTED))
def test_deck_writes_what_its_post_step_reads(deck):
    check_written(deck, EXPECTED[deck])
