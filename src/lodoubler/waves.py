# ==============================================================================
# waves.py      ngspice wrdata tables
# ==============================================================================
from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a column twice")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers") from None
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"the waveform has no column {name}")
    return table[key]
