"""Reader for ngspice wrdata text files."""

from pathlib import Path

import numpy as np


def read_wrdata(path, columns):
    """Return the table of a wrdata file as an array of shape (rows, columns).

    wrdata writes the scale before every vector, so a file of n real vectors has
    2n columns and a complex vector takes three (scale, real, imaginary). The first
    column must rise strictly.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: first column does not rise strictly")
    return table
