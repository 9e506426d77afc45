"""Figures of the dc bench: effective gain, output range and output-stage currents."""
import os
import sys

import numpy as np

import table

LSB = (0.71 - 0.1) * 2 / 256
OUT_LOW = 0.2
OUT_HIGH = 1.42
COLUMNS = ["v(vin)", "v(out)", "vid", "xcore.rout", "vidr", "imc", "im6r", "im6"]


def load(path):
    # wrdata with a single scale prints the sweep first, then one column a vector
    data = table.read(path, ["v-sweep"] + COLUMNS, "dc", 50)
    return dict(zip(COLUMNS, data[:, 1:].T))


def effective_gain_db(vin, vid):
    """1.22 V of output span over the peak-to-peak input difference, where 2 vin lies in range."""
    mask = (2 * vin >= OUT_LOW) & (2 * vin <= OUT_HIGH)
    if mask.sum() < 20:
        raise SystemExit("dc: the sweep does not cover the output range")
    spread = np.ptp(vid[mask])
    if spread <= 0:
        raise SystemExit("dc: no change of the input difference")
    return 20 * np.log10((OUT_HIGH - OUT_LOW) / spread)


def swing(vin, out):
    """Lowest and highest output that stay within 0.5 LSB of the mid-range line."""
    order = np.argsort(vin)
    vin, out = vin[order], out[order]
    mid = (2 * vin >= 0.5) & (2 * vin <= 1.1)
    if mid.sum() < 10:
        raise SystemExit("dc: too few mid-range points")
    slope, offset = np.polyfit(vin[mid], out[mid], 1)
    good = np.abs(out - (slope * vin + offset)) <= 0.5 * LSB
    centre = int(np.flatnonzero(mid)[len(np.flatnonzero(mid)) // 2])
    if not good[centre]:
        raise SystemExit("dc: the mid-range point misses its own line")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(out) - 1 and good[high + 1]:
        high += 1
    return out[low], out[high], low == 0, high == len(out) - 1


def figures(path):
    data = load(path)
    vin, out = data["v(vin)"], data["v(out)"]
    mask = (2 * vin >= OUT_LOW) & (2 * vin <= OUT_HIGH)
    low, high, low_open, high_open = swing(vin, out)
    result = {
        "gain_db": effective_gain_db(vin, data["vid"]),
        "replica_gain_db": effective_gain_db(vin, data["vidr"]),
        "swing_low_v": low,
        "swing_high_v": high,
        # currents of the PMOS devices, source to drain, over the output range
        "mc_min_ma": 3e3 * np.min(np.abs(data["imc"][mask])),
        "m6r_min_ma": 1e3 * np.min(np.abs(data["im6r"][mask])),
        "m6_min_ma": 3e3 * np.min(np.abs(data["im6"][mask])),
    }
    notes = []
    if low_open:
        notes.append("the sweep ends before the low end of the range")
    if high_open:
        notes.append("the sweep ends before the high end of the range")
    return result, notes


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "dc.txt")
    result, notes = figures(path)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv)
