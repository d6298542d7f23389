"""Swept noise-figure post step"""

import numpy as np

from . import measure, post_noise, wrdata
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
    post_noise.main(figures)


if __name__ == "__main__":
    main()
