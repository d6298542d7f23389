"""ngspice wrdata reader

ngspice 45 writes each vector behind its own copy of the scale, so a real
vector takes two columns (scale, value) and a complex one three (scale, real,
imaginary). With `set wr_singlescale` the scale is written once, and with
`set wr_vecnames` a header line of names comes first. An operating point is
written with a scale of 1.
"""

import math

import numpy as np


class WrdataError(ValueError):
    pass


def read(path, count, complex_values=False, single_scale=False, monotonic=True):
    """Return (scale, [vector, ...]) from a wrdata file of count vectors."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot read ({error})") from error
    if not text.strip():
        raise WrdataError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WrdataError(f"{path}: last row is truncated (no line end)")

    # Lay out the columns
    width = 2 if complex_values else 1
    columns = 1 + count * width if single_scale else count * (1 + width)

    # Parse every row strictly
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if number == 1 and not any(_is_number(token) for token in tokens):
            continue
        if len(tokens) != columns:
            raise WrdataError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError as error:
            raise WrdataError(f"{path}:{number}: non-numeric token ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise WrdataError(f"{path}: no data rows")
    table = np.array(rows)

    # Split scale and vectors
    if single_scale:
        scale = table[:, 0]
        blocks = [table[:, 1 + i * width: 1 + (i + 1) * width] for i in range(count)]
    else:
        stride = 1 + width
        scale = table[:, 0]
        blocks = []
        for i in range(count):
            own_scale = table[:, i * stride]
            if not np.array_equal(own_scale, scale):
                raise WrdataError(f"{path}: vector {i + 1} has a different scale")
            blocks.append(table[:, i * stride + 1: (i + 1) * stride])
    vectors = [block[:, 0] + 1j * block[:, 1] if complex_values else block[:, 0] for block in blocks]

    # Check the scale
    if monotonic and len(scale) > 1:
        steps = np.diff(scale)
        if np.any(steps < 0) or scale[-1] <= scale[0]:
            where = int(np.argmax(steps < 0)) + 2 if np.any(steps < 0) else len(scale)
            raise WrdataError(f"{path}: scale is not monotonic (row {where})")
    return scale, vectors


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
