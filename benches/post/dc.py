"""dc bench: effective gain, output range, offsets, and the output stage's currents and headroom."""
import os
import sys

import numpy as np

import bench
import table

TEMPLATE = os.path.join(bench.ROOT, "benches", "dc.sp")
DATA_FILE = "dc.txt"
UNTRIMMED_FILE = "dc_untrimmed.txt"
DEVICE_FILE = "dc_devices.txt"
SEARCH_FILE = "trim_search.txt"
SEARCH_COLUMNS = ["trim", "n1_16", "vdum_16", "n1_240", "vdum_240", "criterion"]
TRIM_CODES = 32
RESET_CODE = 15
# one step of the criterion above its null at 27 C, where the search aims
SEARCH_TARGET = 0.002
LSB = (0.71 - 0.1) * 2 / 256
OUT_LOW = 0.2
OUT_HIGH = 1.42
OUT_MID = 0.81
COLUMNS = ["vin", "out", "vid", "rout", "vidr"]
QUANTITIES = {
    "mc": ("id", "vds", "vdsat"),
    "m6r": ("id", "vds", "vdsat"),
    "m6": ("id", "vds", "vdsat"),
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


def printed_rounding(values):
    """Largest rounding error of each value as printed with six significant digits."""
    magnitude = np.floor(np.log10(np.maximum(np.abs(values), 1e-30)))
    return 0.5 * 10.0 ** (magnitude - 5)


def search(path):
    """Trim code that the deck's search chose, and its criterion, checked against the readings.

    Each row is one code's readings through atest and its criterion, in the order measured. The
    successive approximation keeps a bit while the criterion is at or below the target; the code it
    ends on is then compared with the one above, and the one nearer the target wins.
    """
    rows = table.read(path, SEARCH_COLUMNS, "dc", 5)
    codes = rows[:, 0]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= TRIM_CODES):
        raise SystemExit(f"dc: trim codes out of range in {path}")
    if len(set(codes)) != len(codes):
        raise SystemExit(f"dc: a trim code is measured twice in {path}")
    recomputed = (rows[:, 3] - rows[:, 4]) - (rows[:, 1] - rows[:, 2])
    # echo prints six significant digits, so each value carries up to half a unit in its sixth
    # digit: 0.5 uV at 0.6 V, 5 uV where n1 sits above 1 V on a die that the trim cannot null
    if not np.all(np.abs(recomputed - rows[:, 5]) <= printed_rounding(rows[:, 1:6]).sum(axis=1)):
        raise SystemExit(f"dc: a criterion does not follow from its readings in {path}")
    criterion = dict(zip(codes.astype(int), rows[:, 5]))

    found = 0
    for bit in (16, 8, 4, 2, 1):
        trial = found + bit
        if trial not in criterion:
            raise SystemExit(f"dc: the search never measured trim code {trial} in {path}")
        if criterion[trial] <= SEARCH_TARGET:
            found = trial
    upper = min(found + 1, TRIM_CODES - 1)
    for code in (found, upper):
        if code not in criterion:
            raise SystemExit(f"dc: the search never measured trim code {code} in {path}")
    if abs(criterion[upper] - SEARCH_TARGET) < abs(criterion[found] - SEARCH_TARGET):
        found = upper
    return found, criterion[found]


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
              for role in ("mc", "m6r", "m6", "pair")}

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
        "m6_sat_high_v": headroom_at(device_sweep, margin["m6"], OUT_HIGH / 2),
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


# The search runs as at test: 27 C, 1.8 V and 2 Ohm of supply resistance
SEARCH_TEMP = 27.0
SEARCH_SUPPLY = 1.8
SEARCH_RESISTANCE = 2.0
SWEEP_RESISTANCE = "1m"
SETTINGS = ("* settings: search", "* settings: search temperature", "* settings: corner",
            "* settings: corner temperature")


def corner():
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"dc: no usable SIGNOFF_PROCESS, SIGNOFF_TEMP or SIGNOFF_VDD ({error})")
    return process, temperature, supply


def corner_parameters():
    """The corner's starting points as a .param line, for the model's decks."""
    process, temperature, _ = corner()
    values = starting_points(process, temperature)
    return ".param " + " ".join(f"{name}={value:.4f}" for name, value in values.items())


def settings(process, temperature, supply, search=True):
    """Control lines for the search at test and for the sweeps at the corner, by marker.

    Without the search the deck sweeps once, at the reset code, as the model wants it.
    """
    def points(at):
        return [f"alterparam {name} = {value:.4f}" for name, value in starting_points(process, at).items()]

    return {
        SETTINGS[0]: [f"let search = {int(search)}", f"let passes = {2 if search else 1}",
                      f"let search_supply = {SEARCH_SUPPLY}",
                      f"alterparam vsupply = {SEARCH_SUPPLY}", f"alterparam rsupply = {SEARCH_RESISTANCE}"]
        + points(SEARCH_TEMP),
        SETTINGS[1]: [f"option temp = {SEARCH_TEMP}"],
        SETTINGS[2]: [f"alterparam vsupply = {supply}", f"alterparam rsupply = {SWEEP_RESISTANCE}"]
        + points(temperature),
        SETTINGS[3]: [f"option temp = {temperature}"],
    }


def with_settings(deck, process, temperature, supply, search=True):
    """Deck with the corner's starting points after its title and the control lines at their markers."""
    title, rest = deck.split("\n", 1)
    values = starting_points(process, temperature)
    lines = [title, ".param " + " ".join(f"{name}={value:.4f}" for name, value in values.items())]
    found = dict.fromkeys(SETTINGS, 0)
    lines_by_marker = settings(process, temperature, supply, search)
    for line in rest.splitlines():
        marker = line.strip()
        if marker in found:
            found[marker] += 1
            lines += lines_by_marker[marker]
        else:
            lines.append(line)
    missing = [marker for marker, count in found.items() if count != 1]
    if missing:
        raise SystemExit(f"dc: the template must hold each of these lines once: {'; '.join(missing)}")
    return "\n".join(lines) + "\n"


def run():
    setting = bench.setting()
    deck, _ = bench.build(TEMPLATE, setting, "core", "xcore", QUANTITIES, DEVICE_FILE)
    bench.simulate(with_settings(deck, *corner()), setting.folder)
    return setting.folder


def untrimmed_gain_db(path):
    _, data = load(path)
    return effective_gain_db(data["vin"], data["vid"])


def trim_code_printed(log_path):
    """The code that the deck set for its sweeps, from its own line in the log."""
    try:
        with open(log_path) as log:
            values = [line.split("=", 1)[1].strip() for line in log if line.startswith("trim_code = ")]
    except OSError as error:
        raise SystemExit(f"dc: cannot read {log_path}: {error}")
    if len(values) != 1:
        raise SystemExit(f"dc: {log_path} holds {len(values)} trim_code lines")
    try:
        return int(float(values[0]))
    except ValueError:
        raise SystemExit(f"dc: unreadable trim_code line in {log_path}")


def main(argv):
    # with a folder, only the figures of an earlier run
    folder = argv[1] if len(argv) > 1 else run()
    code, criterion = search(os.path.join(folder, SEARCH_FILE))
    if trim_code_printed(os.path.join(folder, "run.log")) != code:
        raise SystemExit("dc: the deck swept at another trim code than its search readings give")
    result, notes = figures(os.path.join(folder, DATA_FILE), os.path.join(folder, DEVICE_FILE))
    result["trim_code"] = code
    result["trim_criterion_mv"] = 1e3 * criterion
    result["gain_untrimmed_db"] = untrimmed_gain_db(os.path.join(folder, UNTRIMMED_FILE))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv)
