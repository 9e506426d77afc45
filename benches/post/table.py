"""Reading of the column tables that the decks write with wrdata."""
import os
import re

import numpy as np

DEVICE_COLUMN = re.compile(r"^(\w+?)_(id|vds|vdsat)_(\d+)$")


def read_named(path, bench, min_rows):
    """Column names from the first line and the rows below, all finite."""
    if not os.path.isfile(path):
        raise SystemExit(f"{bench}: no data file {path}")
    with open(path) as handle:
        found = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SystemExit(f"{bench}: unreadable data in {path}: {error}")
    if not found or data.shape[1] != len(found):
        raise SystemExit(f"{bench}: {data.shape[1]} columns under the names {found} in {path}")
    if data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        raise SystemExit(f"{bench}: {data.shape[0]} rows or non-finite values in {path}")
    return found, data


def read(path, header, bench, min_rows):
    """Rows of a table whose first line names exactly these columns, all finite."""
    found, data = read_named(path, bench, min_rows)
    if found != header:
        raise SystemExit(f"{bench}: unexpected columns {found} in {path}")
    return data


def read_devices(path, scale, quantities, bench, min_rows):
    """Device columns ROLE_QUANTITY_K after the scale, as arrays of (device, point) by role and quantity.

    quantities: role to the quantities that every device of the role must have.
    """
    found, data = read_named(path, bench, min_rows)
    if found[0] != scale:
        raise SystemExit(f"{bench}: {path} starts with {found[0]}, not {scale}")
    columns = {}
    for position, name in enumerate(found[1:], start=1):
        match = DEVICE_COLUMN.match(name)
        if match is None:
            raise SystemExit(f"{bench}: column {name} of {path} names no device quantity")
        role, quantity, index = match.group(1), match.group(2), int(match.group(3))
        columns.setdefault(role, {}).setdefault(quantity, {})[index] = position
    result = {}
    for role, wanted in quantities.items():
        result[role] = {}
        for quantity in wanted:
            indices = columns.get(role, {}).get(quantity, {})
            if not indices or sorted(indices) != list(range(len(indices))):
                raise SystemExit(f"{bench}: {path} lacks {quantity} of some devices of {role}")
            result[role][quantity] = data[:, [indices[k] for k in range(len(indices))]].T
        counts = {array.shape[0] for array in result[role].values()}
        if len(counts) != 1:
            raise SystemExit(f"{bench}: the quantities of {role} in {path} differ in device count")
    return data[:, 0], result
