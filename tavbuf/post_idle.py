"""Power-down current post step"""

import argparse
import re

import numpy as np

from . import measure, wrdata
from .post import environment_float, main_guard, report, run_dir

FALLBACK = re.compile(r"transient op|transient fallback", re.IGNORECASE)

# Vectors as the idle decks write them with wr_vecnames
NAMES = ("i(vdd)",)
SETTLE_NAMES = ("i(vdd)", "v(clk)")

# Read window and settle bounds
WINDOW = 200e-9
SHORTEST_STOP = 1e-6
RESTART_LEAD = 20e-9
DRIFT_FRACTION = 0.01


def clock_stop(time, clock, vdd):
    """Start and end of the longest gap between rising clock edges."""
    edges = measure.crossings(time, clock, 0.5 * vdd, rising=True)
    if edges.size < 2:
        raise measure.MeasureError("the clock has fewer than two rising edges")
    gaps = np.diff(edges)
    longest = int(np.argmax(gaps))
    if gaps[longest] < SHORTEST_STOP:
        raise measure.MeasureError(f"the clock never stops for {SHORTEST_STOP * 1e6:g} us, "
                                   "so the power-down has no settled stretch")
    return float(edges[longest]), float(edges[longest + 1])


def settle_drift(time, current, stop_start, restart):
    """Change of the average current from the third to the last quarter of the clock stop.

    The quarters start and end on time points. On the stop's long steps the trapezoidal rule's
    current alternates from point to point, and only its sums over whole steps are the charge
    drawn.
    """
    end = restart - RESTART_LEAD
    quarter = 0.25 * (end - stop_start)
    bounds = [time[int(np.argmin(np.abs(time - edge)))] for edge in (end - 2 * quarter, end - quarter, end)]
    earlier = measure.supply_current(time, current, bounds[0], bounds[1])
    later = measure.supply_current(time, current, bounds[1], bounds[2])
    return later - earlier


def figures(folder, settle=False, vdd=None):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing, so the operating point cannot be judged")
    if FALLBACK.search(log.read_text(errors="replace")):
        raise measure.MeasureError("the operating point fell back to a transient one")
    names = SETTLE_NAMES if settle else NAMES
    time, vectors = wrdata.read(folder / "idle.txt", names=names, scale="time")
    current = vectors[0]
    if time[-1] - time[0] < WINDOW:
        raise measure.MeasureError("idle record is shorter than 200 ns")
    start = time[-1] - WINDOW
    result = {"i_pd_ua": measure.supply_current(time, current, start, time[-1]) * 1e6}
    if not settle:
        return result

    # Check the clock stop before the read window
    # The read window must follow the restart, and the current must have stopped drifting
    # over the stop's last half.
    stop_start, restart = clock_stop(time, vectors[1], vdd)
    if restart + RESTART_LEAD > start:
        raise measure.MeasureError(f"the clock restarts at {restart * 1e9:.1f} ns, less than "
                                   f"{RESTART_LEAD * 1e9:g} ns before the read window")
    drift = settle_drift(time, current, stop_start, restart) * 1e6
    result["i_pd_drift_ua"] = drift
    if abs(drift) > DRIFT_FRACTION * abs(result["i_pd_ua"]):
        raise measure.MeasureError(f"the current still moves {drift:+.4g} uA over the clock stop's "
                                   f"last quarter, more than {DRIFT_FRACTION:.0%} of "
                                   f"{result['i_pd_ua']:.4g} uA")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", action="store_true",
                        help="read v(clk) too and check that the current settled while the clock stopped")
    arguments = parser.parse_args()
    vdd = environment_float("SIGNOFF_VDD") if arguments.settle else None
    main_guard(lambda: report(figures(run_dir(), arguments.settle, vdd)))


if __name__ == "__main__":
    main()
