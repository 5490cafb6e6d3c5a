"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames.

The first line names the vectors (v(x) is read as x, names in lower case); each
further line holds one number a vector. A file with fewer than two data rows, a row
that is not numbers or does not match the header, a value that is not finite, or a
needed column that is not there raises the caller's error class.
"""

import pathlib
import re

import numpy as np


class BadData(Exception):
    pass


def read_columns(text, need=(), error=BadData, where="the data file"):
    """{name: array} of every column of the wrdata text; each name in need must be there."""
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) < 3:
        raise error(f"{where} holds fewer than two data rows")
    header = [re.sub(r"^v\((.*)\)$", r"\1", n.lower()) for n in lines[0].split()]
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise error(f"{where}: a data row is not numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(header):
            raise error(f"{where}: data rows do not match the header {header}: {line[:60]!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{where} holds a value that is not finite")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    for name in need:
        if name not in columns:
            raise error(f"{where} has no column {name} (header {header})")
    return columns


def read_file(path, need=(), error=BadData):
    """read_columns of a file; a missing file raises error."""
    path = pathlib.Path(path)
    if not path.exists():
        raise error(f"{path} is missing")
    return read_columns(path.read_text(), need, error, where=str(path))
