"""Noise-figure post step"""

import os

from . import measure, wrdata
from .post import main_guard, report, run_dir

# Total output noise, then the source resistor's share
NAMES = ("onoise_spectrum", "onoise_rsrc_in")


def figures(folder):
    frequency, (total, source) = wrdata.read(folder / "noise.txt", names=NAMES, scale="frequency")
    if len(frequency) != 1 or abs(frequency[0] - 300e6) > 1.0:
        raise measure.MeasureError(f"noise.txt must hold one point at 300 MHz, not {list(frequency)}")
    return {"nf_300m_db": measure.noise_figure(total[0], source[0])}


def main(figures_of=figures):
    def body():
        result = figures_of(run_dir())
        temperature = os.environ.get("SIGNOFF_TEMP", "the deck's")
        print(f"noise figure against the source resistor at the simulation temperature ({temperature} C)")
        report(result)
    main_guard(body)


if __name__ == "__main__":
    main()
