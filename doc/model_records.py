"""Records of the rdac8 model too long for CI: a long spectrum and the ladder's INL over mismatch."""
import argparse
import datetime
import os
import re
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import dc  # noqa: E402
import fit  # noqa: E402
import model  # noqa: E402
import table  # noqa: E402

CONFIG = "signoff/rdac8.toml"
BUILD = os.path.join(ROOT, "build", "model_records")
REPORT = os.path.join(ROOT, "doc", "model_records.rst")
CORNER = "tt"

# 205 cycles in 4096 updates at 2 MS/s: 100.1 kHz
LONG_SAMPLES = 4096
LONG_CYCLES = 205

FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAMETER = re.compile(r"^\.param (\w+)=(\S+)$")
TEMPERATURE = re.compile(r"^\.temp (\S+)$")
PROCESS = re.compile(r"/corners/(\w+)\.spice$")


def run(command, log_path, env=None):
    """Runs a command from the project's root; its output goes to log_path, and is returned."""
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    with open(log_path) as log:
        text = log.read()
    if status != 0:
        tail = " ".join(text.strip().splitlines()[-3:])
        raise SystemExit(f"{' '.join(command[:4])} failed (exit {status}): {tail}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def corner_environment(folder):
    """The corner's process, temperature, vdd and references from the header that signoff wrote
    into a run folder, as the variables that it hands a command bench."""
    values = {}
    with open(os.path.join(folder, "header.spice")) as handle:
        for line in handle:
            line = line.strip()
            for pattern, name in ((PARAMETER, None), (TEMPERATURE, "temp"), (PROCESS, "process")):
                match = pattern.search(line)
                if match:
                    values[name or match.group(1)] = match.group(match.lastindex)
    env = dict(os.environ)
    for name in ("process", "temp", "vdd", "vrefl", "vrefh"):
        if name not in values:
            raise SystemExit(f"model records: no {name} in {folder}/header.spice")
        env[f"SIGNOFF_{name.upper()}"] = values[name]
    return env


def long_spectrum():
    """The model bench at the typical corner, then its model again through the long record."""
    out = os.path.join(BUILD, CORNER)
    run(["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--out", out], os.path.join(BUILD, "model_sim.log"))
    folder = os.path.join(out, "spec", "model", CORNER)
    with open(os.path.join(folder, "command.log")) as handle:
        short = figures(handle.read())
    long = figures(run([sys.executable, "benches/post/model.py", folder, "--samples", str(LONG_SAMPLES),
                        "--cycles", str(LONG_CYCLES)], os.path.join(BUILD, "model_long.log"),
                       corner_environment(folder)))
    for name in ("sfdr_dbc", "settle_error_pct"):
        if name not in short or name not in long:
            raise SystemExit(f"model records: no {name} in the model runs")
    return {"short": short, "long": long, "spectrum": os.path.join(folder, model.SPECTRUM_FILE)}


def write_header(folder, target):
    """The sample's models, corner, seed and parameters: the lines of its deck between the title
    and the netlist's include, as signoff's header."""
    with open(os.path.join(folder, "run.sp")) as handle:
        lines = handle.read().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if not ends:
        raise SystemExit(f"no netlist include in {folder}/run.sp")
    path = os.path.join(target, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:ends[0]]) + "\n")
    return path


def sample_folders(out):
    base = os.path.join(out, "spec", "linearity")
    if not os.path.isdir(base):
        raise SystemExit(f"model records: no linearity runs in {base}")
    found = sorted((name for name in os.listdir(base) if name.startswith(f"{CORNER}_sample_")),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not found:
        raise SystemExit(f"model records: no sample folders in {base}")
    return [os.path.join(base, name) for name in found]


def mismatch(samples, jobs):
    """The linearity bench over mismatch samples, and in each sample's header and netlist the model
    bench's ladder deck, whose fitted weights give the model's INL and DNL."""
    out = os.path.join(BUILD, "mismatch")
    run(["signoff", "sim", CONFIG, "linearity", "--corner", CORNER, "--samples", str(samples), "-j", str(jobs),
         "--out", out], os.path.join(BUILD, "linearity_sim.log"))
    rows, failures = [], []
    for folder in sample_folders(out):
        name = os.path.basename(folder)
        try:
            with open(os.path.join(folder, "post.log")) as handle:
                circuit = figures(handle.read())
            ladder_folder = os.path.join(BUILD, "ladder", name)
            os.makedirs(ladder_folder, exist_ok=True)
            header = write_header(folder, ladder_folder)
            setting = bench.Setting(header, os.path.join(folder, "cells.spice"), ladder_folder)
            deck, _ = bench.build(model.LADDER_TEMPLATE, setting, "core", "xcore", {}, "model_ladder_devices.txt")
            deck = "\n".join(line for line in deck.splitlines() if line.strip() != "wrdata model_ladder_devices.txt")
            env = corner_environment(ladder_folder)
            os.environ.update({name: env[name] for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP")})
            bench.simulate(model.with_parameters(deck, [dc.corner_parameters()]), ladder_folder, "model_ladder")
            data = table.read(os.path.join(ladder_folder, "model_ladder.txt"), ["code", "vin", "out", "fbm"],
                              "model records", 10)
            ladder = fit.ladder(data[:, 0], data[:, 1], float(env["SIGNOFF_VREFL"]), float(env["SIGNOFF_VREFH"]))
            inl, dnl = fit.ladder_linearity(ladder["offset"], ladder["weights"])
            for figure in ("inl_lsb", "dnl_lsb"):
                if figure not in circuit:
                    raise SystemExit(f"no {figure} in {folder}/post.log")
            rows.append((name, inl, dnl, circuit["inl_lsb"], circuit["dnl_lsb"], ladder["weights"][7] * 256))
        except SystemExit as error:
            failures.append(f"{name}: {error}")
    return rows, failures


def write(started, spectrum, spectrum_failure, rows, failures, samples):
    lines = [".. Generated by doc/model_records.py through `make model-records`; edits are lost at the next run.", "",
             "Model records", "=============", "",
             "These records use the Verilog-A model (model/rdac8.va) with parameters that the model bench "
             "fits at the typical corner, and are too long for CI. They come from the run of "
             f"{started:%Y-%m-%d} ({time.time() - started.timestamp():.0f} s of wall time).", ""]

    lines += ["Long spectrum", "-------------", ""]
    if spectrum_failure:
        lines += [f"The run failed: {spectrum_failure}", ""]
    else:
        short, long = spectrum["short"], spectrum["long"]
        lines += [f"The model bench's own record has 13 cycles in 256 updates at 2 MS/s. The long record "
                  f"has {LONG_CYCLES} cycles in {LONG_SAMPLES} updates ({LONG_CYCLES / LONG_SAMPLES * 2e3:.2f} kHz), "
                  "sampled eight times an update and searched for spurs up to 1 MHz, as the bench does.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - record", "     - SFDR (dBc)", "     - settling error (%)",
                  "   * - 256 updates (the bench)", f"     - {short['sfdr_dbc']:.2f}", f"     - {short['settle_error_pct']:.2f}",
                  f"   * - {LONG_SAMPLES} updates", f"     - {long['sfdr_dbc']:.2f}", f"     - {long['settle_error_pct']:.2f}",
                  "", f"The long spectrum is left in {os.path.relpath(spectrum['spectrum'], ROOT)}.", ""]

    lines += ["Ladder INL over mismatch", "------------------------", "",
              f"The linearity bench ran over {samples} mismatch samples at the typical corner. In each sample's "
              "header and netlist the model bench's ladder deck then gave the fitted bit weights, and the "
              "model's INL and DNL follow from those weights alone (the model's amplifier is linear). The "
              "ladder deck instantiates the devices in its own order, so its mismatch draw is not the "
              "linearity bench's for the same sample, and only the spreads compare.", ""]
    if rows:
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - sample", "     - model INL (LSB)", "     - model DNL (LSB)", "     - circuit INL (LSB)",
                  "     - circuit DNL (LSB)", "     - MSB weight (LSB)"]
        for name, inl, dnl, circuit_inl, circuit_dnl, msb in rows:
            lines += [f"   * - {name}", f"     - {inl:.3f}", f"     - {dnl:.3f}", f"     - {circuit_inl:.3f}",
                      f"     - {circuit_dnl:.3f}", f"     - {msb:.3f}"]
        worst = [max(row[index] for row in rows) for index in (1, 2, 3, 4)]
        lines += ["", f"The worst of {len(rows)} samples: model INL {worst[0]:.3f} LSB and DNL {worst[1]:.3f} LSB, "
                  f"circuit INL {worst[2]:.3f} LSB and DNL {worst[3]:.3f} LSB (at most 0.5 LSB each).", ""]
    if failures:
        lines += ["These runs failed:", ""] + [f"- {failure}" for failure in failures] + [""]
    with open(REPORT, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv[1:])
    os.makedirs(BUILD, exist_ok=True)
    started = datetime.datetime.now()

    spectrum, spectrum_failure = None, None
    try:
        spectrum = long_spectrum()
    except SystemExit as error:
        spectrum_failure = str(error)
    rows, failures = [], []
    try:
        rows, failures = mismatch(arguments.samples, arguments.jobs)
    except SystemExit as error:
        failures = [str(error)]
    write(started, spectrum, spectrum_failure, rows, failures, arguments.samples)
    if spectrum_failure or failures:
        raise SystemExit(f"model records: failures recorded in {os.path.relpath(REPORT, ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
