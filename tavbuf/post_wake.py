"""Wake post step"""

import argparse

from . import measure, wrdata
from .post import environment_float, main_guard, report, run_dir


def figures(folder, vdd, after=0.0):
    time, (enable, source, load, current) = wrdata.read(folder / "wake.txt", 4)

    # Keep the record from the given time on
    keep = time >= after
    if keep.sum() < 2:
        raise measure.MeasureError(f"wake.txt has no record after {after} s")
    time, enable, source, load, current = (
        values[keep] for values in (time, enable, source, load, current))
    t_settle, gain = measure.wake(time, enable, source, load, vdd)

    # Average power over the settled window
    stop = time[-1]
    start = stop - 20 * 10e-9
    power = measure.supply_power(time, current, vdd, start, stop)
    return {"t_settle_ns": t_settle * 1e9, "gain_db": gain, "p_mw": power * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--after", type=float, default=0.0,
                        help="judge only the record from this time on, in seconds")
    arguments = parser.parse_args()
    main_guard(lambda: report(figures(run_dir(), environment_float("SIGNOFF_VDD"),
                                      arguments.after)))


if __name__ == "__main__":
    main()
