# ------------------------------------------------------------------------------
# tables.py  --  numeric text tables with a header line
# ------------------------------------------------------------------------------
"""Reads ngspice wrdata files and the model's records.

Each caller passes its own exception class, so that a missing or garbled file
fails with the error that its script already reports.
"""

from pathlib import Path

import numpy as np


def read_columns(path, error, scales=("time",), least_rows=1, strictly=False):
    """(names, table) of a text table whose first line names its columns.

    The first column must be one of the scales and must not run backwards (nor
    stand still, with strictly).
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such data file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() not in scales:
        raise error(f"{path}: the first line must name the columns, starting with {' or '.join(scales)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: unreadable number in '{line.strip()[:60]}'") from None
        if len(row) != len(names):
            raise error(f"{path}:{number}: {len(row)} columns where the header names {len(names)}")
        rows.append(row)
    if len(rows) < least_rows:
        raise error(f"{path}: no data rows" if least_rows == 1 else f"{path}: fewer than {least_rows} data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: a value is not a finite number")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0) if strictly else np.any(steps < 0):
        raise error(f"{path}: the {names[0]} column runs backwards")
    return names, table
