"""trim and atest benches: steps of the search criterion over the 32 trim codes, and atest's leakage."""
import os
import re
import sys

import numpy as np

import table

STEPS_FILE = "trim_steps.txt"
LOG_FILE = "run.log"
CODES = 32
LEAK_LINE = re.compile(r"^atest_leak_(low|high)_na = (\S+)\s*$")


def steps(path):
    """Smallest and largest step of the criterion over the mean step, and the mean step in mV."""
    data = table.read(path, ["trim", "criterion"], "trim", CODES)
    if data.shape[0] != CODES or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise SystemExit(f"trim: {path} must hold codes 0 to {CODES - 1} in order")
    criterion = data[:, 1]
    step = np.diff(criterion)
    mean = (criterion[-1] - criterion[0]) / (CODES - 1)
    if mean == 0:
        raise SystemExit(f"trim: the criterion does not move over the trim codes in {path}")
    return {
        "step_min_ratio": np.min(step / mean),
        "step_max_ratio": np.max(step / mean),
        "step_mean_mv": 1e3 * mean,
        "criterion_code0_mv": 1e3 * criterion[0],
        "criterion_code15_mv": 1e3 * criterion[15],
        "criterion_code31_mv": 1e3 * criterion[31],
    }


def leakage(path):
    """Largest current into atest, in magnitude, of the deck's two forced-pin readings."""
    if not os.path.isfile(path):
        raise SystemExit(f"trim: no log {path}")
    found = {}
    with open(path) as log:
        for line in log:
            match = LEAK_LINE.match(line)
            if not match:
                continue
            if match[1] in found:
                raise SystemExit(f"trim: atest_leak_{match[1]}_na printed twice in {path}")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"trim: unreadable line '{line.strip()}' in {path}")
    if set(found) != {"low", "high"}:
        raise SystemExit(f"trim: {path} lacks a leakage reading at 0 V or at VDD")
    return max(abs(found["low"]), abs(found["high"]))


def figures(part, folder):
    """Figures of the trim bench (part "steps") or of the atest bench (part "leakage")."""
    if part == "steps":
        return steps(os.path.join(folder, STEPS_FILE))
    if part == "leakage":
        return {"atest_leak_na": leakage(os.path.join(folder, LOG_FILE))}
    raise SystemExit(f"trim: unknown part {part!r}; use steps or leakage")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: trim.py steps|leakage [FOLDER]")
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(argv[1], folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
