"""Datasheet curves from the run folders of the last `signoff run` (extracted core, typical corner)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import linearity  # noqa: E402
import stb  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "rdac8", "spec")
OUT = os.path.join(ROOT, "doc", "plots")


def run_folder(bench, prefix):
    folder = os.path.join(RUNS, bench)
    if not os.path.isdir(folder):
        raise SystemExit(f"plots: no runs of {bench} in {RUNS}; run the sign-off first")
    names = sorted(name for name in os.listdir(folder) if name.startswith(prefix))
    if not names:
        raise SystemExit(f"plots: no {prefix} run of {bench}")
    return os.path.join(folder, names[0])


def settling():
    data = np.loadtxt(os.path.join(run_folder("settle", "tt"), "settle.txt"), skiprows=1)
    time, out = data[:, 0], data[:, 2]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, start, title in ((axes[0], 2.0e-6, "rising"), (axes[1], 3.0e-6, "falling")):
        window = (time > start - 20e-9) & (time < start + 250e-9)
        axis.plot((time[window] - start) * 1e9, out[window])
        axis.set_title(f"code step {title}, tt, core extracted")
        axis.set_xlabel("time from code edge (ns)")
        axis.grid(True)
    axes[0].set_ylabel("out (V)")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "settling.png"), dpi=80)


def transfer():
    vout, vrefl, vrefh = linearity.load(os.path.join(run_folder("linearity", "tt"), "linearity.txt"))
    inl, dnl, _, _ = linearity.linearity(vout, vrefl, vrefh)
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(np.arange(256), inl, label="INL")
    axis.plot(np.arange(1, 256), dnl, label="DNL")
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title("endpoint INL and DNL, tt, one mismatch sample, core extracted")
    axis.legend()
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "linearity.png"), dpi=80)


def loop():
    folder = run_folder("stb", "tt")
    frequency, (tap_v, input_v) = stb.read_complex(os.path.join(folder, "stb_main_128_v.txt"), 2)
    _, (probe_i,) = stb.read_complex(os.path.join(folder, "stb_main_128_i.txt"), 1)
    gain = stb.loop_gain(tap_v, input_v, probe_i)
    figure, axes = plt.subplots(2, 1, figsize=(8, 4), sharex=True)
    axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)))
    axes[0].set_ylabel("|T| (dB)")
    axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("main loop gain at mid-code, tt, core extracted")
    for axis in axes:
        axis.grid(True, which="both")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop_gain.png"), dpi=80)


def main():
    os.makedirs(OUT, exist_ok=True)
    settling()
    transfer()
    loop()


if __name__ == "__main__":
    main()
