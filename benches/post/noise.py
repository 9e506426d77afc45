"""Output noise density of the noise bench, with the share of each block."""
import os
import re
import sys

import numpy as np

GROUPS = (
    ("ladder", ".xladder."),
    ("switches", ".xsw"),
    ("divider", ".xfbm."),
    ("bias", ".xbias."),
    ("replica", ".xrep."),
    ("replica", ".xfbr."),
    ("replica", ".xrl"),
    ("amplifier", ".xcore."),
)
DEVICE_TOTAL = re.compile(r"^onoise(\.m\..*\.m[a-z0-9_]+|_r\..*\.r(body|head))$")


def load(path):
    if not os.path.isfile(path):
        raise SystemExit(f"noise: no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != len(names):
        raise SystemExit(f"noise: expected one row of {len(names)} values in {path}")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError as error:
        raise SystemExit(f"noise: unreadable value in {path}: {error}")
    table = dict(zip(names, values))
    if "onoise_spectrum" not in table:
        raise SystemExit(f"noise: no onoise_spectrum in {path}")
    return table


def split(table):
    """Total density and the root-sum-square of each group's devices, in V/rtHz."""
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["bench"] = 0.0
    for name, value in table.items():
        if not DEVICE_TOTAL.match(name):
            continue
        if value < 0 or not np.isfinite(value):
            raise SystemExit(f"noise: bad density {value} for {name}")
        group = next((label for label, key in GROUPS if key in name), "bench")
        shares[group] += value ** 2
    total = table["onoise_spectrum"]
    if not np.isfinite(total) or total <= 0:
        raise SystemExit(f"noise: bad total density {total}")
    return total, {name: np.sqrt(power) for name, power in shares.items()}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "noise.txt")
    total, shares = split(load(path))
    print(f"out_nv = {total * 1e9:.6g}")
    for name, value in shares.items():
        print(f"{name}_nv = {value * 1e9:.6g}")


if __name__ == "__main__":
    main(sys.argv)
