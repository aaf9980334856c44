"""Reading tables written by ngspice wrdata."""

from pathlib import Path

import numpy as np


def load_table(path, names):
    """Return the named columns of a wrdata table (wr_singlescale, wr_vecnames) as arrays.

    Names are matched exactly but without regard to case, and the result is keyed
    by the names as given.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # split into numbered rows
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0][1]]

    # parse every row
    data = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: field is not a number") from None
        if not np.isfinite(data[row]).all():
            raise ValueError(f"{path}:{number}: non-finite value")

    # pick the requested columns
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name!r} in {' '.join(lines[0][1])}")
        columns[name] = data[:, header.index(name.lower())]
    return columns
