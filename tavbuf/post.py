"""Shared post-step plumbing"""

import os
import sys
from pathlib import Path

from .measure import MeasureError
from .wrdata import WrdataError


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        fail(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def environment_float(name):
    text = os.environ.get(name)
    if text is None:
        fail(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        fail(f"{name}={text!r} is not a number")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(body):
    """Run body, turning a reader or measurement error into a failed exit."""
    try:
        body()
    except (WrdataError, MeasureError) as error:
        fail(str(error))
