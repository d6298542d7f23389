"""Start-up current post step"""

import argparse

from . import measure, wrdata
from .post import fail, main_guard, report, run_dir

# Vector as benches/startup.sp writes it with wr_vecnames, for the operating point and the run
NAMES = ("i(vdd)",)


def parse_windows(text):
    windows = []
    for item in text.split(","):
        try:
            start, stop = (float(part) for part in item.split(":"))
        except ValueError:
            fail(f"window {item!r} is not START:STOP in seconds")
        if stop <= start:
            fail(f"window {item!r} ends before it starts")
        windows.append((start, stop))
    return windows


def figures(folder, windows):
    _, (reference,) = wrdata.read(folder / "startup_op.txt", names=NAMES)
    if len(reference) != 1:
        raise measure.MeasureError("startup_op.txt must hold one operating point")
    time, (current,) = wrdata.read(folder / "startup.txt", names=NAMES, scale="time")
    errors = [measure.current_error_pct(measure.supply_current(time, current, start, stop),
                                        -reference[0])
              for start, stop in windows]
    return {"current_error_pct": max(errors)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--windows", required=True, help="START:STOP[,START:STOP...] in seconds")
    arguments = parser.parse_args()
    windows = parse_windows(arguments.windows)
    main_guard(lambda: report(figures(run_dir(), windows)))


if __name__ == "__main__":
    main()
