"""worst_lsb of the codes and ramp benches, against the line through the code-0 and code-255 outputs."""
import argparse
import os
import sys

import numpy as np

HEADER = ["slot", "code", "out_v"]


def load(path, count):
    """Codes and output voltages of one run, checked for shape and sense."""
    if not os.path.isfile(path):
        raise SystemExit(f"codes: no sample file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise SystemExit(f"codes: {path} does not start with the header '{' '.join(HEADER)}'")
    rows = lines[1:]
    if len(rows) != count:
        raise SystemExit(f"codes: {len(rows)} samples in {path}, expected {count}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SystemExit(f"codes: unreadable sample in {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SystemExit(f"codes: rows of {path} are not three finite numbers")

    slots, codes, volts = data.T
    if not np.array_equal(slots, np.arange(count)):
        raise SystemExit(f"codes: slots of {path} are not 0 to {count - 1} in order")
    # The readback code comes from 1 V bridge levels, so it lands on an integer.
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 0.01) or np.any((rounded < 0) | (rounded > 255)):
        raise SystemExit(f"codes: a code in {path} is not an integer from 0 to 255")
    return rounded.astype(int), volts


def worst_lsb(codes, volts):
    """Largest distance from the two-point line, in LSB of that line."""
    for end in (0, 255):
        if not np.any(codes == end):
            raise SystemExit(f"codes: no sample of code {end}")
    zero = volts[codes == 0].mean()
    full = volts[codes == 255].mean()
    lsb = (full - zero) / 255
    if lsb <= 0:
        raise SystemExit(f"codes: the output does not rise from code 0 ({zero:.6f} V) to 255 ({full:.6f} V)")
    error = (volts - (zero + codes * lsb)) / lsb
    return float(np.max(np.abs(error)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, required=True, help="samples that the deck must have written")
    parser.add_argument("file", nargs="?", default="codes.txt", help="sample file, relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    codes, volts = load(path, args.count)
    print(f"worst_lsb = {worst_lsb(codes, volts):.4f}")


if __name__ == "__main__":
    sys.exit(main())
