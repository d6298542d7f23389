"""Swept noise-figure post step"""

import os

import numpy as np

from . import measure, wrdata
from .post import main_guard, report, run_dir
from .post_noise import NAMES


def curve(folder):
    """Frequency and noise figure in dB of a swept noise.txt."""
    frequency, (total, source) = wrdata.read(folder / "noise.txt", names=NAMES, scale="frequency")
    if len(frequency) < 10:
        raise measure.MeasureError(f"noise.txt holds {len(frequency)} points, not a sweep")
    return frequency, np.array([measure.noise_figure(t, s) for t, s in zip(total, source)])


def figures(folder):
    frequency, figure = curve(folder)
    return {"nf_300m_db": float(measure.value_at(frequency, figure, 300e6)),
            "nf_max_db": float(np.max(figure)),
            "nf_min_db": float(np.min(figure))}


def main():
    def body():
        result = figures(run_dir())
        temperature = os.environ.get("SIGNOFF_TEMP", "the deck's")
        print(f"noise figure against the source resistor at the simulation temperature ({temperature} C)")
        report(result)
    main_guard(body)


if __name__ == "__main__":
    main()
