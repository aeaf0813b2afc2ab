# ----------------------------------------------------------------------------
# columns.py   reader for ngspice wrdata files
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read(path, width):
    """Rows of an ngspice wrdata file, exactly width numbers each, as an array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return np.array(rows)


def complex_columns(path, vectors):
    """Frequency and one complex array per vector from an AC wrdata file."""
    table = read(path, 3 * vectors)
    frequency = table[:, 0]
    for vector in range(1, vectors):
        if not np.allclose(table[:, 3 * vector], frequency, rtol=1e-9):
            raise MeasureError(f"{path}: the frequency columns disagree")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must rise and be positive")
    return frequency, [table[:, 3 * vector + 1] + 1j * table[:, 3 * vector + 2] for vector in range(vectors)]
