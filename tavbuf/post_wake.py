"""Wake post step"""

import argparse

from . import measure, wrdata
from .post import environment_float, main_guard, report, run_dir
from .post_sp import requested_code

# Vectors as every wake deck writes them, with wr_singlescale and wr_vecnames
NAMES = ("v(en)", "v(source_open)", "v(load_open)", "i(vdd)",
         "v(xdut.amp_on)", "v(xdut.charge)", "v(xdut.mute)")
READY = "v(ready)"
VECTORS = NAMES + (READY,)


def read(path):
    """Names, time and vectors of a wake file, in the order of VECTORS."""
    return VECTORS, *wrdata.read(path, names=VECTORS, single_scale=True, scale="time")


def figures(folder, vdd, after=0.0, minimum_gain_db=12.0):
    _, time, vectors = read(folder / "wake.txt")
    ready = vectors[len(NAMES)]
    vectors = vectors[:len(NAMES)]

    # Keep the record from the given time on
    keep = time >= after
    if keep.sum() < 2:
        raise measure.MeasureError(f"wake.txt has no record after {after} s")
    time = time[keep]
    ready = ready[keep]
    enable, source, load, current, amp_on, charge, mute = (values[keep] for values in vectors)

    # Measure the tone and the load's level
    # Start the periods at the given time, so that they keep the clock's phase.
    result = measure.wake(time, enable, source, load, vdd, amp_on, charge, mute, start=after,
                          minimum_gain_db=minimum_gain_db)

    # Find the glitch from the en edge to the charge release
    edge = measure.crossing(time, enable, 0.5 * vdd, rising=True)
    release = measure.falling_edge_after(time, charge, 0.5 * vdd, edge)
    glitch = measure.glitch(time, load, edge, release, result["load_level"], start=after)

    # Time ready from the en edge
    # ready must rise no earlier than the tone settles, so the margin must not be negative.
    rises = [t for t in measure.crossings(time, ready, 0.5 * vdd, rising=True) if t > edge]
    if not rises:
        raise measure.MeasureError("ready does not rise after the en edge")
    t_ready = rises[0] - edge

    # Average power over the settled window
    stop = time[-1]
    start = stop - 20 * 10e-9
    power = measure.supply_power(time, current, vdd, start, stop)
    return {
        "t_settle_ns": result["t_settle"] * 1e9,
        "gain_db": result["gain_db"],
        "p_mw": power * 1e3,
        "load_step_mv": result["load_step"] * 1e3,
        "mute_db": result["mute_db"],
        "window_db": result["window_db"],
        "glitch_mv": glitch * 1e3,
        "t_ready_ns": t_ready * 1e9,
        "ready_margin_ns": (t_ready - result["t_settle"]) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--after", type=float, default=0.0,
                        help="judge only the record from this time on, in seconds")
    parser.add_argument("--code-step", type=float, default=0.0,
                        help="gain step of the variant's code, in dB, taken off the 12 dB floor of a live amplifier")
    arguments = parser.parse_args()

    # Lower the live-amplifier floor by the run's code
    # A run without SIGNOFF_CODE is at code 0, the deck's default.
    code = requested_code() or 0
    minimum = 12.0 - arguments.code_step * code
    main_guard(lambda: report(figures(run_dir(), environment_float("SIGNOFF_VDD"),
                                      arguments.after, minimum)))


if __name__ == "__main__":
    main()
