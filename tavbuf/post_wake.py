"""Wake post step"""

from . import measure, wrdata
from .post import environment_float, main_guard, report, run_dir


def figures(folder, vdd):
    time, (enable, source, load, current) = wrdata.read(folder / "wake.txt", 4)
    t_settle, gain = measure.wake(time, enable, source, load, vdd)

    # Average power over the settled window
    stop = time[-1]
    start = stop - 20 * 10e-9
    power = measure.supply_power(time, current, vdd, start, stop)
    return {"t_settle_ns": t_settle * 1e9, "gain_db": gain, "p_mw": power * 1e3}


def main():
    main_guard(lambda: report(figures(run_dir(), environment_float("SIGNOFF_VDD"))))


if __name__ == "__main__":
    main()
