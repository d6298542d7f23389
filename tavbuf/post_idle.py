"""Power-down current post step"""

import re

from . import measure, wrdata
from .post import main_guard, report, run_dir

FALLBACK = re.compile(r"transient op|transient fallback", re.IGNORECASE)

# Vector as the idle decks write it with wr_vecnames
NAMES = ("i(vdd)",)


def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing, so the operating point cannot be judged")
    if FALLBACK.search(log.read_text(errors="replace")):
        raise measure.MeasureError("the operating point fell back to a transient one")
    time, (current,) = wrdata.read(folder / "idle.txt", names=NAMES, scale="time")
    if time[-1] - time[0] < 200e-9:
        raise measure.MeasureError("idle record is shorter than 200 ns")
    return {"i_pd_ua": measure.supply_current(time, current, time[-1] - 200e-9, time[-1]) * 1e6}


def main():
    main_guard(lambda: report(figures(run_dir())))


if __name__ == "__main__":
    main()
