"""Phase margins of the main and replica loops by Tian's injections, and amp_main's gain in its loop."""
import os
import sys

import numpy as np

CODES = (128, 0, 255)
LOOPS = ("main", "replica")
RESET_TRIM = "trim15"
TRIM_ENDS = ("trim0", "trim31")
TESTER = "tester"
LOWEST_HZ = 1e3
FEEDBACK = 0.5


def read_complex(path, columns):
    """wrdata with a single scale: frequency, then real and imaginary parts of each vector."""
    if not os.path.isfile(path):
        raise SystemExit(f"stb: no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"stb: unreadable data in {path}: {error}")
    if data.shape[1] != 1 + 2 * columns or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise SystemExit(f"stb: unexpected shape {data.shape} in {path}")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"stb: frequencies out of order in {path}")
    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return frequency, vectors


def loop_gain(tap_v, input_v, probe_i):
    """Middlebrook's combination of the voltage and current return ratios.

    tap_v, input_v: tap and amplifier-input voltages with the series source at 1;
    probe_i: current of the series source (input to tap) with the shunt source at 1.
    """
    forward = -probe_i
    voltage_ratio = -tap_v / input_v
    current_ratio = (1 - forward) / forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin and crossover at the first fall of |T| through one."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise SystemExit("stb: loop gain below one at the lowest frequency")
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(crossings) == 0:
        raise SystemExit("stb: loop gain never falls through one")
    k = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # interpolate on log frequency and log magnitude
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    if abs(phase[0]) > 90:
        # positive feedback at low frequency: no margin left, less whatever lag follows
        return phase_at - phase[0], crossover
    return 180 + phase_at, crossover


def amplifier_gain_db(frequency, gain):
    """amp_main's gain in the circuit: the loop gain at the lowest frequency over the feedback factor."""
    if abs(frequency[0] / LOWEST_HZ - 1) > 0.01:
        raise SystemExit(f"stb: the sweep starts at {frequency[0]:.4g} Hz, not {LOWEST_HZ:.4g} Hz")
    return 20 * np.log10(np.abs(gain[0]) / FEEDBACK)


def margins(folder, case, loop):
    """Phase margins, crossovers and, for the main loop, amp_main's gain at each code of one case."""
    result = {}
    for code in CODES:
        frequency, (tap_v, input_v) = read_complex(os.path.join(folder, f"stb_{loop}_{case}_{code}_v.txt"), 2)
        frequency_i, (probe_i,) = read_complex(os.path.join(folder, f"stb_{loop}_{case}_{code}_i.txt"), 1)
        if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
            raise SystemExit(f"stb: the two {loop} runs of {case} at code {code} differ in frequency")
        gain = loop_gain(tap_v, input_v, probe_i)
        margin, crossover = phase_margin(frequency, gain)
        result[code] = (margin, crossover, amplifier_gain_db(frequency, gain))
    return result


def figures(folder):
    result = {}
    for loop in LOOPS:
        found = margins(folder, RESET_TRIM, loop)
        for code, (margin, crossover, amplifier) in found.items():
            result[f"{loop}_pm_code{code}_deg"] = margin
            result[f"{loop}_ugf_code{code}_mhz"] = crossover / 1e6
            if loop == "main":
                result[f"a_m_code{code}_db"] = amplifier
        prefix = "" if loop == "main" else "replica_"
        result[f"{prefix}pm_deg"] = min(margin for margin, _, _ in found.values())
        if loop == "main":
            result["a_m_db"] = min(amplifier for _, _, amplifier in found.values())

        # the trim's ends
        ends = []
        for case in TRIM_ENDS:
            for code, (margin, _, _) in margins(folder, case, loop).items():
                result[f"{loop}_pm_{case}_code{code}_deg"] = margin
                ends.append(margin)
        result[f"{prefix}pm_trim_ends_deg"] = min(ends)

    # the tester's meter and cable on n1 through the test gate
    tester = margins(folder, TESTER, "main")
    for code, (margin, _, _) in tester.items():
        result[f"main_pm_tester_code{code}_deg"] = margin
    result["pm_tester_deg"] = min(margin for margin, _, _ in tester.values())
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
