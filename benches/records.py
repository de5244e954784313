"""Whitespace tables written by the benches."""
from pathlib import Path

import numpy as np


def read_table(path, columns, least):
    """Rows of a bench's table as a float array, with the header and every value checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise ValueError(f"{path}: header is not {' '.join(columns)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < least or rows.shape[1] != len(columns):
        raise ValueError(f"{path}: expected at least {least} rows of {len(columns)} numbers")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a value is not finite")
    return rows
