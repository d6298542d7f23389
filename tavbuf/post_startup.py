"""Start-up post step"""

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


def figures(folder, windows, stem="startup", vector=NAMES[0]):
    """Worst error of a vector's window averages against its operating point, in %.

    The supply current is read as drawn, and any other vector as it is.
    """
    names = (vector,)
    _, (reference,) = wrdata.read(folder / f"{stem}_op.txt", names=names)
    if len(reference) != 1:
        raise measure.MeasureError(f"{stem}_op.txt must hold one operating point")
    time, (values,) = wrdata.read(folder / f"{stem}.txt", names=names, scale="time")
    if vector == NAMES[0]:
        errors = [measure.current_error_pct(measure.supply_current(time, values, start, stop), -reference[0])
                  for start, stop in windows]
        return {"current_error_pct": max(errors)}
    errors = [measure.current_error_pct(measure.average(time, values, start, stop), reference[0])
              for start, stop in windows]
    return {"level_error_pct": max(errors)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--windows", required=True, help="START:STOP[,START:STOP...] in seconds")
    parser.add_argument("--files", default="startup", help="stem of the files, STEM_op.txt and STEM.txt")
    parser.add_argument("--vector", default=NAMES[0], help="vector to judge, the supply current by default")
    arguments = parser.parse_args()
    windows = parse_windows(arguments.windows)
    main_guard(lambda: report(figures(run_dir(), windows, arguments.files, arguments.vector)))


if __name__ == "__main__":
    main()
