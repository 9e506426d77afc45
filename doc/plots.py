"""Datasheet curves from the run folders of one `signoff run` of signoff/rdac8.toml (make plots)."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import datasheet  # noqa: E402
import dc  # noqa: E402
import linearity  # noqa: E402
import noise  # noqa: E402
import settle  # noqa: E402
import stb  # noqa: E402
import table  # noqa: E402

OUT = os.path.join(ROOT, "doc", "plots")
DPI = 80
MODEL_COLUMNS = ["frequency_hz", "level_dbc"]


class Runs:
    """Run folders of one sign-off run at one corner."""

    def __init__(self, build, corner):
        self.spec = os.path.join(build, "signoff", "rdac8", "spec")
        self.corner = corner
        if not os.path.isdir(self.spec):
            raise SystemExit(f"plots: no sign-off run in {self.spec}")

    def folder(self, bench, point):
        path = os.path.join(self.spec, bench, point)
        if not os.path.isdir(path):
            raise SystemExit(f"plots: no run folder {path}")
        return path

    def file(self, bench, point, name):
        path = os.path.join(self.folder(bench, point), name)
        if not os.path.isfile(path):
            raise SystemExit(f"plots: no {name} in {os.path.dirname(path)}")
        return path


def netlist(folder):
    """Whether a run simulated the extracted core or the schematic alone, from the cells it was given."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"plots: no cells.spice in {folder}")
    with open(path) as handle:
        return "core extracted" if datasheet.EXTRACTED.search(handle.read()) else "schematic"


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=DPI)
    plt.close(figure)


def settling(runs, out):
    folder = runs.folder("settle", runs.corner)
    time, output, _ = settle.load(runs.file("settle", runs.corner, settle.DATA_FILE),
                                  runs.file("settle", runs.corner, settle.DEVICE_FILE))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, start, title in ((axes[0], settle.RISE_AT, "rising"), (axes[1], settle.FALL_AT, "falling")):
        window = (time > start - 20e-9) & (time < start + 250e-9)
        axis.plot((time[window] - start) * 1e9, output[window])
        axis.set_title(f"full-scale step {title}, {runs.corner}, {netlist(folder)}", fontsize=9)
        axis.set_xlabel("time from code edge (ns)")
        axis.grid(True)
    axes[0].set_ylabel("out (V)")
    save(figure, out, "settling.png")


def transfer(runs, out):
    point = f"{runs.corner}_sample_1"
    folder = runs.folder("linearity", point)
    vout, vrefl, vrefh = linearity.load(runs.file("linearity", point, "linearity.txt"))
    inl, dnl, _, _ = linearity.linearity(vout, vrefl, vrefh)
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(np.arange(256), inl, label="INL")
    axis.plot(np.arange(1, 256), dnl, label="DNL")
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title(f"endpoint INL and DNL, {runs.corner}, mismatch sample 1, {netlist(folder)}", fontsize=9)
    axis.legend()
    axis.grid(True)
    save(figure, out, "linearity.png")


def loop(runs, out):
    folder = runs.folder("stb", runs.corner)
    frequency, (tap_v, input_v) = stb.read_complex(runs.file("stb", runs.corner, f"stb_main_{stb.RESET_TRIM}_128_v.txt"), 2)
    frequency_i, (probe_i,) = stb.read_complex(runs.file("stb", runs.corner, f"stb_main_{stb.RESET_TRIM}_128_i.txt"), 1)
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise SystemExit(f"plots: the two stb runs in {folder} differ in frequency")
    gain = stb.loop_gain(tap_v, input_v, probe_i)
    margin, crossover = stb.phase_margin(frequency, gain)
    figure, axes = plt.subplots(2, 1, figsize=(8, 4), sharex=True)
    axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)))
    axes[0].set_ylabel("|T| (dB)")
    axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title(f"main loop gain at mid-code and trim code 15, {runs.corner}, {netlist(folder)}: "
                      f"{margin:.1f} deg at {crossover / 1e6:.2f} MHz", fontsize=9)
    for axis in axes:
        axis.grid(True, which="both")
    save(figure, out, "loop_gain.png")


def noise_density(runs, out):
    # the noise row runs at 85 C at every corner
    point = f"{runs.corner}_temp_85"
    folder = runs.folder("noise", point)
    frequency, density = noise.load_spectrum(runs.file("noise", point, noise.SPECTRUM_FILE))
    spot = noise.spot(frequency, density)
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.semilogx(frequency, density * 1e9)
    axis.plot([noise.SPOT_HZ], [spot * 1e9], "o")
    axis.annotate(f"{spot * 1e9:.1f} nV/rtHz", (noise.SPOT_HZ, spot * 1e9), textcoords="offset points",
                  xytext=(6, 6), fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz")
    axis.set_ylim(bottom=0)
    axis.set_title(f"output noise density at mid-code, {runs.corner} at 85 C, {netlist(folder)}", fontsize=9)
    axis.grid(True, which="both")
    save(figure, out, "noise.png")


def effective_gain(runs, out):
    folder = runs.folder("dc", runs.corner)
    _, data = dc.load(runs.file("dc", runs.corner, dc.DATA_FILE))
    vin, output, difference = data["vin"], data["out"], data["vid"]
    gain = dc.effective_gain_db(vin, difference)
    code = dc.trim_code_printed(runs.file("dc", runs.corner, "command.log"))

    # the points that dc.py takes the gain from
    mask = (2 * vin >= dc.OUT_LOW) & (2 * vin <= dc.OUT_HIGH)
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(output[mask], difference[mask] * 1e3, ".-")
    axis.set_xlabel("out (V)")
    axis.set_ylabel("v(vin) - v(fbm) (mV)")
    axis.set_title(f"main amplifier's input difference, {runs.corner}, searched trim code {code}, "
                   f"{netlist(folder)}: effective gain {gain:.1f} dB", fontsize=9)
    axis.grid(True)
    save(figure, out, "effective_gain.png")


def model_spectrum(runs, out):
    data = table.read(runs.file("model", runs.corner, "model_spectrum.txt"), MODEL_COLUMNS, "plots", 10)
    frequency, level = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit("plots: the model's spectrum is not in rising frequency")
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(frequency / 1e3, level)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"spectrum of a full-scale 100 kHz sine at 2 MS/s, {runs.corner}, Verilog-A model", fontsize=9)
    axis.grid(True)
    save(figure, out, "model_spectrum.png")


PLOTS = {
    "settling": settling,
    "linearity": transfer,
    "loop_gain": loop,
    "noise": noise_density,
    "effective_gain": effective_gain,
    "model_spectrum": model_spectrum,
}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__)
    parser.add_argument("--build", default=os.path.join(ROOT, "build"), help="build folder of the sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default: all)")
    args = parser.parse_args(argv[1:])
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        raise SystemExit(f"plots: no plot named {', '.join(unknown)}")
    runs = Runs(args.build, args.corner)
    os.makedirs(args.out, exist_ok=True)

    # draw what can be drawn, then fail on the rest
    failed = []
    for name in args.plots or PLOTS:
        try:
            PLOTS[name](runs, args.out)
            print(f"wrote {os.path.join(args.out, name + '.png')}")
        except SystemExit as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise SystemExit("plots: not drawn\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    main(sys.argv)
