"""Full-scale settling times of the settle bench, split into slewing and linear parts."""
import os
import sys

import numpy as np

import table

LSB = (0.71 - 0.1) * 2 / 256
RISE_AT = 2.0e-6
FALL_AT = 3.0e-6
END_AT = 4.0e-6


def load(path):
    data = table.read(path, ["time", "v(code)", "v(out)", "im6"], "settle", 100)
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[0] > RISE_AT - 0.2e-6 or time[-1] < END_AT - 1e-9:
        raise SystemExit(f"settle: time axis does not span the steps in {path}")
    return time, data[:, 2], data[:, 3]


def settling(time, out, start, stop, band=0.5 * LSB):
    """Time from start to the last exit from the band around the value at stop,
    and the time to 90 % of the step (the slewing part)."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], out[window]
    final = np.interp(stop, time, out)
    initial = np.interp(start, time, out)
    step = final - initial
    if abs(step) < 100 * LSB:
        raise SystemExit(f"settle: no full-scale step at {start * 1e6:.1f} us ({step:.3f} V)")
    outside = np.flatnonzero(np.abs(v - final) > band)
    if len(outside) == 0:
        raise SystemExit(f"settle: already settled at the edge at {start * 1e6:.1f} us")
    last = outside[-1]
    if last == len(t) - 1:
        raise SystemExit(f"settle: never settles after {start * 1e6:.1f} us")
    # interpolate the exit between the last sample outside and the next one inside
    edge = final + np.sign(v[last] - final) * band
    exit_time = np.interp(edge, sorted([v[last], v[last + 1]]), [t[last], t[last + 1]]
                          if v[last] < v[last + 1] else [t[last + 1], t[last]])
    progress = (v - initial) / step
    reach = np.flatnonzero(progress >= 0.9)
    slew_time = t[reach[0]] - start
    return exit_time - start, slew_time, abs(step)


def figures(path):
    time, out, m6 = load(path)
    rise, rise_slew, rise_step = settling(time, out, RISE_AT, FALL_AT)
    fall, fall_slew, fall_step = settling(time, out, FALL_AT, END_AT)
    fall_window = (time >= FALL_AT) & (time <= END_AT)
    return {
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "rise_slew_ns": rise_slew * 1e9,
        "rise_linear_ns": (rise - rise_slew) * 1e9,
        "fall_slew_ns": fall_slew * 1e9,
        "fall_linear_ns": (fall - fall_slew) * 1e9,
        "step_v": min(rise_step, fall_step),
        # fixed output device current, three units, source to drain
        "m6_fall_min_ma": 3e3 * np.min(np.abs(m6[fall_window])),
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "settle.txt")
    for name, value in figures(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
