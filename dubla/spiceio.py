"""Reader for ngspice wrdata files written with wr_vecnames and wr_singlescale."""
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A simulation output that is missing, empty or cannot be read."""


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    header = lines[0]
    if not header or header[0] in ("", "#") or _is_number(header[0]):
        raise DataError(f"{path}: no header of vector names (set wr_vecnames)")

    # a complex vector is written as two columns under the same name
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, True))
            index += 2
        else:
            columns.append((name, False))
            index += 1

    try:
        table = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise DataError(f"{path}: rows do not have {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: values that are not finite")

    vectors = {}
    column = 0
    for name, is_complex in columns:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
