"""Endpoint INL and DNL of the whole DAC, with offset and gain error against the ideal transfer."""
import os
import sys

import numpy as np

import table

CODES = 256
COLUMNS = ["code", "vout", "vrefl", "vrefh"]


def load(path):
    data = table.read(path, COLUMNS, "linearity", CODES)
    if data.shape[0] != CODES:
        raise SystemExit(f"linearity: {data.shape[0]} rows in {path}, not {CODES}")
    if not np.array_equal(data[:, 0], np.arange(CODES)):
        raise SystemExit(f"linearity: codes are not 0 to {CODES - 1} in order in {path}")
    return data[:, 1], data[0, 2], data[0, 3]


def linearity(vout, vrefl, vrefh):
    """Endpoint INL and DNL per code in LSB, and the endpoint line's offset (V)
    and gain error (relative) against VOUT = 2 (vrefl + code (vrefh - vrefl) / 256)."""
    if not vrefh > vrefl:
        raise SystemExit(f"linearity: references {vrefl} V and {vrefh} V are not in order")
    codes = np.arange(CODES)
    step = (vout[-1] - vout[0]) / (CODES - 1)
    if not step > 0:
        raise SystemExit(f"linearity: output does not rise with code ({vout[0]:.4f} V to {vout[-1]:.4f} V)")
    inl = (vout - vout[0]) / step - codes
    dnl = np.diff(vout) / step - 1
    ideal_step = 2 * (vrefh - vrefl) / CODES
    offset = vout[0] - 2 * vrefl
    return inl, dnl, offset, step / ideal_step - 1


def figures(path):
    vout, vrefl, vrefh = load(path)
    inl, dnl, offset, gain_error = linearity(vout, vrefl, vrefh)
    return {
        "inl_lsb": np.max(np.abs(inl)),
        "dnl_lsb": np.max(np.abs(dnl)),
        "offset_mv": offset * 1e3,
        "gain_error_pct": gain_error * 100,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "linearity.txt")
    for name, value in figures(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
