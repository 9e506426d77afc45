"""settle bench: full-scale settling times, split into slewing and linear parts, and M6's current."""
import os
import sys

import numpy as np

import bench
import table

TEMPLATE = os.path.join(bench.ROOT, "benches", "settle.sp")
DATA_FILE = "settle.txt"
DEVICE_FILE = "settle_devices.txt"
QUANTITIES = {"m6": ("id",)}
LSB = (0.71 - 0.1) * 2 / 256
RISE_AT = 0.5e-6
FALL_AT = 1.5e-6
END_AT = 2.5e-6


def load(path, device_path):
    data = table.read(path, ["time", "v(code)", "v(out)"], "settle", 100)
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[0] > RISE_AT - 0.2e-6 or time[-1] < END_AT - 1e-9:
        raise SystemExit(f"settle: time axis does not span the steps in {path}")
    device_time, roles = table.read_devices(device_path, "time", QUANTITIES, "settle", 100)
    if len(device_time) != len(time) or not np.allclose(device_time, time, rtol=0, atol=1e-15):
        raise SystemExit(f"settle: {path} and {device_path} hold different time axes")
    # every finger of M6, source to drain
    return time, data[:, 2], np.sum(np.abs(roles["m6"]["id"]), axis=0)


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
    # the 90 % crossing, interpolated as the band exit is
    progress = (v - initial) / step
    reach = np.flatnonzero(progress >= 0.9)
    first = reach[0]
    if first == 0:
        raise SystemExit(f"settle: already at 90 % at the edge at {start * 1e6:.1f} us")
    crossing = np.interp(0.9, progress[first - 1:first + 1], t[first - 1:first + 1])
    slew_time = crossing - start
    return exit_time - start, slew_time, abs(step)


def overshoot(time, out, start, stop):
    """How far the output runs past the value at stop, in the step's own direction; 0 if never."""
    window = (time >= start) & (time <= stop)
    final = np.interp(stop, time, out)
    direction = np.sign(final - np.interp(start, time, out))
    return max(0.0, float(np.max(direction * (out[window] - final))))


def figures(path, device_path):
    time, out, m6 = load(path, device_path)
    rise, rise_slew, rise_step = settling(time, out, RISE_AT, FALL_AT)
    fall, fall_slew, fall_step = settling(time, out, FALL_AT, END_AT)
    fall_window = (time >= FALL_AT) & (time <= END_AT)
    rise_over = overshoot(time, out, RISE_AT, FALL_AT)
    fall_over = overshoot(time, out, FALL_AT, END_AT)
    return {
        "rise_overshoot_mv": 1e3 * rise_over,
        "fall_overshoot_mv": 1e3 * fall_over,
        "overshoot_mv": 1e3 * max(rise_over, fall_over),
        "overshoot_pct": 100 * max(rise_over / rise_step, fall_over / fall_step),
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "rise_slew_ns": rise_slew * 1e9,
        "rise_linear_ns": (rise - rise_slew) * 1e9,
        "fall_slew_ns": fall_slew * 1e9,
        "fall_linear_ns": (fall - fall_slew) * 1e9,
        "step_v": min(rise_step, fall_step),
        "m6_fall_min_ma": 1e3 * np.min(m6[fall_window]),
    }


def run():
    setting = bench.setting()
    deck, _ = bench.build(TEMPLATE, setting, "core", "xdut.xcore", QUANTITIES, DEVICE_FILE)
    bench.simulate(deck, setting.folder)
    return setting.folder


def main(argv):
    # with a folder, only the figures of an earlier run
    folder = argv[1] if len(argv) > 1 else run()
    for name, value in figures(os.path.join(folder, DATA_FILE), os.path.join(folder, DEVICE_FILE)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
