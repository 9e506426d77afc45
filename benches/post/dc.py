"""dc bench: effective gain, output range, offsets, and the output stage's currents and headroom."""
import os
import sys

import numpy as np

import bench
import table

TEMPLATE = os.path.join(bench.ROOT, "benches", "dc.sp")
DATA_FILE = "dc.txt"
DEVICE_FILE = "dc_devices.txt"
LSB = (0.71 - 0.1) * 2 / 256
OUT_LOW = 0.2
OUT_HIGH = 1.42
OUT_MID = 0.81
COLUMNS = ["vin", "out", "vid", "rout", "vidr"]
QUANTITIES = {
    "mc": ("id", "vds", "vdsat"),
    "m6r": ("id", "vds", "vdsat"),
    "m6": ("id",),
    "pair": ("vds", "vdsat"),
}


def load(path):
    # wrdata with a single scale prints the source voltage first, then one column a vector
    data = table.read(path, ["source"] + COLUMNS, "dc", 50)
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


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


def headroom_at(vin, margin, target):
    """Smallest margin over the devices (rows) at an input, interpolated along the sweep."""
    if not vin[0] <= target <= vin[-1]:
        raise SystemExit(f"dc: the sweep ({vin[0]:.3f} V to {vin[-1]:.3f} V) misses the input {target} V")
    return min(np.interp(target, vin, row) for row in margin)


def offset_at_mid(vin, out, difference):
    """Input difference where the output crosses mid-code, interpolated on the output."""
    mask = (2 * vin >= 0.5) & (2 * vin <= 1.1)
    rising = out[mask]
    if np.any(np.diff(rising) <= 0):
        raise SystemExit("dc: the output does not rise monotonically about mid-code")
    if not rising[0] <= OUT_MID <= rising[-1]:
        raise SystemExit(f"dc: the output ({rising[0]:.3f} V to {rising[-1]:.3f} V) misses {OUT_MID} V")
    return np.interp(OUT_MID, rising, difference[mask])


def figures(path, device_path):
    sweep, data = load(path)
    if np.any(np.diff(sweep) <= 0):
        raise SystemExit(f"dc: the sweep of {path} does not rise")
    vin, out = data["vin"], data["out"]
    if np.any(np.diff(vin) <= 0):
        raise SystemExit(f"dc: v(vin) does not rise along the sweep in {path}")
    low, high, low_open, high_open = swing(vin, out)

    # device quantities come from a coarser sweep of the source over the range alone
    device_sweep, roles = table.read_devices(device_path, "v-sweep", QUANTITIES, "dc", 5)
    if np.any(np.diff(device_sweep) <= 0):
        raise SystemExit(f"dc: the sweep of {device_path} does not rise")
    if device_sweep[0] > OUT_LOW / 2 + 1e-9 or device_sweep[-1] < OUT_HIGH / 2 - 1e-9:
        raise SystemExit(f"dc: the sweep of {device_path} does not span the inputs {OUT_LOW / 2} V to {OUT_HIGH / 2} V")
    mask = (2 * device_sweep >= OUT_LOW - 1e-9) & (2 * device_sweep <= OUT_HIGH + 1e-9)

    # PMOS currents over the range, every finger of a role
    current = {role: np.sum(np.abs(roles[role]["id"]), axis=0) for role in ("mc", "m6r", "m6")}

    # V_SD - V_DS(sat): the signs of vds and vdsat follow the device's type and terminal order
    margin = {role: np.abs(roles[role]["vds"]) - np.abs(roles[role]["vdsat"])
              for role in ("mc", "m6r", "pair")}

    main_offset = offset_at_mid(vin, out, data["vid"])
    replica_offset = offset_at_mid(vin, out, data["vidr"])
    result = {
        "gain_db": effective_gain_db(vin, data["vid"]),
        "replica_gain_db": effective_gain_db(vin, data["vidr"]),
        "swing_low_v": low,
        "swing_high_v": high,
        "mc_min_ma": 1e3 * np.min(current["mc"][mask]),
        "m6r_min_ma": 1e3 * np.min(current["m6r"][mask]),
        "m6_min_ma": 1e3 * np.min(current["m6"][mask]),
        "mc_sat_low_v": headroom_at(device_sweep, margin["mc"], OUT_LOW / 2),
        "mc_sat_high_v": headroom_at(device_sweep, margin["mc"], OUT_HIGH / 2),
        "m6r_sat_low_v": headroom_at(device_sweep, margin["m6r"], OUT_LOW / 2),
        "m6r_sat_high_v": headroom_at(device_sweep, margin["m6r"], OUT_HIGH / 2),
        "pair_sat_low_v": headroom_at(device_sweep, margin["pair"], OUT_LOW / 2),
        "pair_sat_high_v": headroom_at(device_sweep, margin["pair"], OUT_HIGH / 2),
        "main_offset_mv": 1e3 * main_offset,
        "replica_offset_mv": 1e3 * replica_offset,
        "replica_offset_abs_mv": 1e3 * abs(replica_offset),
        # how far rout sits from out, referred to the input
        "replica_offset_excess_mv": 1e3 * abs(replica_offset - main_offset),
    }
    notes = []
    if low_open:
        notes.append("the sweep ends before the low end of the range")
    if high_open:
        notes.append("the sweep ends before the high end of the range")
    return result, notes


# Starting-point estimates at tt and 27 C, and their moves with process and temperature (per K),
# from operating points of the extracted core at mid-range at the seven corners. Temperature
# moves V_SG about ten times as much as process does at the bench's fixed bias current.
PMOS_VSG = 1.128
BIAS_DIODE = 0.732
LOAD_DIODE = 0.527
PROCESS_STEP = {"ss": 1, "tt": 0, "ff": -1, "sf": 0, "fs": 0}
PROCESS_MOVE = {"vsg": 0.013, "vbn": 0.019, "vdp": 0.018}
TEMPERATURE_MOVE = {"vsg": -0.00153, "vbn": -0.00045, "vdp": -0.00048}


def starting_points(process, temperature):
    """Estimates of the PMOS V_SG, the bias diode and the first-stage diodes for the deck's nodesets."""
    if process not in PROCESS_STEP:
        raise SystemExit(f"dc: no starting points for process {process!r}")
    step = PROCESS_STEP[process]
    base = {"vsg": PMOS_VSG, "vbn": BIAS_DIODE, "vdp": LOAD_DIODE}
    return {name: value + step * PROCESS_MOVE[name] + (temperature - 27.0) * TEMPERATURE_MOVE[name]
            for name, value in base.items()}


def corner_parameters():
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"dc: no usable SIGNOFF_PROCESS or SIGNOFF_TEMP ({error})")
    values = starting_points(process, temperature)
    return ".param " + " ".join(f"{name}={value:.4f}" for name, value in values.items())


def run():
    setting = bench.setting()
    deck, _ = bench.build(TEMPLATE, setting, "core", "xcore", QUANTITIES, DEVICE_FILE)
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n{corner_parameters()}\n{rest}"
    bench.simulate(deck, setting.folder)
    return setting.folder


def main(argv):
    # with a folder, only the figures of an earlier run
    folder = argv[1] if len(argv) > 1 else run()
    result, notes = figures(os.path.join(folder, DATA_FILE), os.path.join(folder, DEVICE_FILE))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv)
