"""Model compression sweep"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model_run
from .measure import MeasureError
from .model_bench import FREQUENCY, MODEL_EN_NS, MODEL_STOP_NS, model_tone_gain, source_amplitude
from .model_run import ModelRunError

LEVELS_DBM = np.arange(-40.0, -4.9, 2.5)


def sweep(run_folder, work, simulator="verilator"):
    command = model_run.build(simulator, run_folder, work)
    rows = []
    for dbm in LEVELS_DBM:
        record = model_run.run(command, FREQUENCY, source_amplitude(dbm), MODEL_EN_NS, MODEL_STOP_NS,
                               work / "tone.txt")
        gain = model_tone_gain(record)
        rows.append((float(dbm), float(dbm) + gain))
        print(f"model_compression: {dbm:6.1f} dBm in, gain {gain:.3f} dB", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a model bench run folder")
    parser.add_argument("--out", required=True, help="CSV file to write")
    arguments = parser.parse_args()
    run_folder = Path(arguments.run).resolve()
    out = Path(arguments.out)
    try:
        points = (run_folder / "compression_points.csv").read_text().splitlines()
        if not points or points[0] != "pin_dbm,pout_dbm,source" or len(points) != 3:
            raise MeasureError(f"{run_folder / 'compression_points.csv'} is not the bench's two points")
        rows = sweep(run_folder, out.parent / "compression_work")
    except (OSError, MeasureError, ModelRunError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    lines = points + [f"{pin:.4f},{pout:.4f},model" for pin, pout in rows]
    out.write_text("\n".join(lines) + "\n")
    print(f"model_compression: wrote {out}")


if __name__ == "__main__":
    main()
