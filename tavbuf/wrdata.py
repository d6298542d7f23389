"""ngspice wrdata reader"""

# ngspice writes each vector behind its own copy of the scale, so a real
# vector takes two columns (scale, value) and a complex one three (scale,
# real, imaginary). With `set wr_singlescale` the scale is written once. With
# `set wr_vecnames` a header line of names comes first, with a complex
# vector's name written twice. An operating point has no scale, so ngspice
# writes the plot's first vector, name and value, in its place.

import math

import numpy as np


class WrdataError(ValueError):
    pass


def read(path, count=None, complex_values=False, single_scale=False, names=None, scale=None):
    """Return (scale, [vector, ...]) from a wrdata file.

    Give count for a deck that writes no names, or names, in order, for a deck
    that sets wr_vecnames. scale names the scale column where it is known
    ("time", "frequency"). The scale must increase strictly from row to row.
    """
    count = _vector_count(count, names)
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
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]

    # Check the header
    if names is not None:
        number, tokens = lines.pop(0)
        expected = _header(names, width, single_scale, tokens[0] if tokens else "", scale)
        if [token.lower() for token in tokens] != [name.lower() for name in expected]:
            raise WrdataError(f"{path}:{number}: header {' '.join(tokens)!r}, "
                              f"expected {' '.join(expected)!r}")

    # Parse every row strictly
    rows = []
    row_lines = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise WrdataError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError as error:
            raise WrdataError(f"{path}:{number}: non-numeric token ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value is not finite")
        rows.append(values)
        row_lines.append(number)
    if not rows:
        raise WrdataError(f"{path}: no data rows")
    table = np.array(rows)

    # Split scale and vectors
    stride = width if single_scale else 1 + width
    first = 1 if single_scale else 0
    scale_values = table[:, 0]
    blocks = []
    for i in range(count):
        start = first + i * stride
        if not single_scale and not np.array_equal(table[:, start], scale_values):
            raise WrdataError(f"{path}: vector {i + 1} has a different scale")
        value_start = start if single_scale else start + 1
        blocks.append(table[:, value_start: value_start + width])
    vectors = [block[:, 0] + 1j * block[:, 1] if complex_values else block[:, 0] for block in blocks]

    # Require a strictly increasing scale
    # A repeated point would pass np.interp and the period fits unnoticed.
    steps = np.diff(scale_values)
    if np.any(steps <= 0):
        row = row_lines[int(np.argmax(steps <= 0)) + 1]
        raise WrdataError(f"{path}:{row}: scale does not increase strictly")
    return scale_values, vectors


def _vector_count(count, names):
    if names is None:
        if count is None or count < 1:
            raise WrdataError("give the number of vectors or their names")
        return count
    if isinstance(names, str) or not names:
        raise WrdataError("names must be a list of vector names")
    if count is not None and count != len(names):
        raise WrdataError(f"{count} vectors asked for, but {len(names)} names")
    return len(names)


def _header(names, width, single_scale, first, scale):
    # Take the scale's name from the file where the caller does not know it
    scale_name = scale if scale is not None else first
    header = [scale_name] if single_scale else []
    for name in names:
        if not single_scale:
            header.append(scale_name)
        header.extend([name] * width)
    return header
