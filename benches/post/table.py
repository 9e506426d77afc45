"""Reading of the column tables that the decks write with wrdata."""
import os

import numpy as np


def read(path, header, bench, min_rows):
    """Rows of a table whose first line names exactly these columns, all finite."""
    if not os.path.isfile(path):
        raise SystemExit(f"{bench}: no data file {path}")
    with open(path) as handle:
        found = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SystemExit(f"{bench}: unreadable data in {path}: {error}")
    if found != header or data.shape[1] != len(header):
        raise SystemExit(f"{bench}: unexpected columns {found} in {path}")
    if data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        raise SystemExit(f"{bench}: {data.shape[0]} rows or non-finite values in {path}")
    return data
