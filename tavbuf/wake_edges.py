"""Wake edges of the sequencer's RTL for the benches that replay them."""

import argparse
import sys
from pathlib import Path

from .model_bench import EN_AT_NS, BenchError, sequencer_edges, write_vectors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder for seq_vectors.txt")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run the RTL in Icarus and write its edges from en at EN_AT_NS
    try:
        path = write_vectors(sequencer_edges(folder), folder)
    except BenchError as error:
        sys.exit(f"wake_edges: {error}")
    rows = path.read_text().count("\n")
    print(f"wake_edges: wrote {rows} rows with en at {EN_AT_NS:g} ns to {path}")


if __name__ == "__main__":
    main()
