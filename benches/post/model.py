"""model bench: the Verilog-A model's parameters from block simulations, its settling against the
transistors' and its SFDR."""
import argparse
import math
import os
import subprocess
import sys
import time as clock

import numpy as np

import bench
import dc
import settle
import stb
import table

sys.path.insert(0, os.path.join(bench.ROOT, "model"))
import fit  # noqa: E402

SOURCE = os.path.join(bench.ROOT, "model", "rdac8.va")
OSDI = "rdac8.osdi"
AMP_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_amp.sp")
LADDER_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_ladder.sp")
LADDER_STEP_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_ladder_step.sp")
SETTLE_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_settle.sp")
SFDR_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_sfdr.sp")
STEP_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_step.sp")
STEP_AMP_TEMPLATE = os.path.join(bench.ROOT, "benches", "model_amp_step.sp")
PARAMETER_FILE = "model_parameters.txt"
SPECTRUM_FILE = "model_spectrum.txt"
MODEL_NAME = "rdac8_fitted"

# full-scale steps of the amplifier deck
STEP_RISE_AT = 0.2e-6
STEP_FALL_AT = 0.7e-6
STEP_END = 1.2e-6
STEP_QUANTITIES = {"m6": ("id",)}
SOURCE_OHM = 12e3
# largest error of the amplifier deck's piecewise-linear source (V)
SOURCE_TOLERANCE = 10e-6
STEP_LSB = 1.22 / 256

# gate charges tried against the amplifier deck's steps: a coarse grid, then a finer one about its best
COARSE_FARAD = np.arange(0, 1.001e-12, 0.1e-12)
FINE_FARAD = np.arange(-0.05e-12, 0.0501e-12, 0.025e-12)

# SFDR record: 13 cycles in 256 updates at 2 MS/s (101.5625 kHz), after a run-in of 8 updates
UPDATE_HZ = 2e6
SAMPLES = 256
CYCLES = 13
RUN_IN = 8
OVERSAMPLING = 8
CODE_EDGE = 1e-9


def corner():
    values = {}
    for name in ("VDD", "VREFL", "VREFH"):
        try:
            values[name.lower()] = float(os.environ[f"SIGNOFF_{name}"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"model: no usable SIGNOFF_{name} ({error})")
    return values


def with_parameters(deck, lines):
    """Lines placed under the deck's title."""
    title, rest = deck.split("\n", 1)
    return "\n".join([title, *lines, rest])


def fill(text, markers):
    """Replaces each line '* model: NAME' by its lines; every marker must appear exactly once."""
    lines = text.splitlines()
    for name, replacement in markers.items():
        found = [index for index, line in enumerate(lines) if line.strip() == f"* model: {name}"]
        if len(found) != 1:
            raise SystemExit(f"model: the template has {len(found)} lines '* model: {name}'")
        lines[found[0]:found[0] + 1] = replacement
    return "\n".join(lines) + "\n"


def corner_lines(values):
    return [".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())]


# Transistor decks

def run_blocks(setting):
    """Ladder, amplifier and dc decks of the circuit, each in the run folder. The amplifier's steps
    come from a source that gives the ladder's own open-circuit steps through the ladder's impedance."""
    starting = dc.corner_parameters()

    # The ladder and ac decks read no device, so their empty device writes go.
    for template, name in ((LADDER_TEMPLATE, "model_ladder"), (AMP_TEMPLATE, "model_amp"),
                           (LADDER_STEP_TEMPLATE, "model_ladder_step")):
        deck, _ = bench.build(template, setting, "core", "xcore", {}, f"{name}_devices.txt")
        deck = "\n".join(line for line in deck.splitlines() if line.strip() != f"wrdata {name}_devices.txt")
        bench.simulate(with_parameters(deck, [starting]), setting.folder, name)

    deck, _ = bench.build(STEP_AMP_TEMPLATE, setting, "core", "xcore", STEP_QUANTITIES, "model_amp_devices.txt")
    deck = fill(deck, {"source": source_lines(*ladder_source(setting.folder))})
    bench.simulate(with_parameters(deck, [starting]), setting.folder, "model_amp_step")

    deck, _ = bench.build(dc.TEMPLATE, setting, "core", "xcore", dc.QUANTITIES, dc.DEVICE_FILE)
    bench.simulate(dc.with_settings(deck, *dc.corner(), search=False), setting.folder, "dc")


def ladder_source(folder):
    """Two RC sections fitted to the open ladder's output impedance, and the source voltage that
    gives the ladder's open-circuit steps through them."""
    frequency, (impedance,) = stb.read_complex(os.path.join(folder, "model_ladder_step_impedance.txt"), 1)
    sections = fit.source_sections(frequency, impedance)
    step = table.read(os.path.join(folder, "model_ladder_step.txt"), ["time", "v(vin)"], "model", 100)
    if step[0, 0] > 0 or step[-1, 0] < STEP_END:
        raise SystemExit("model: the ladder's step run does not span the amplifier deck's steps")
    time, drive = fit.source_drive(step[:, 0], step[:, 1], *sections)
    return sections, time, drive


def source_lines(sections, time, drive):
    first_ohm, first_farad, second_ohm, second_farad = sections
    words = [f"{time[k]:.6g} {drive[k]:.7g}" for k in fit.thin(time, drive, SOURCE_TOLERANCE)]
    return (["vsrc src 0 pwl("] + [f"+ {' '.join(words[k:k + 6])}" for k in range(0, len(words), 6)] + ["+ )"]
            + [f"rsrc1 src section {first_ohm:.6g}", f"csrc1 section 0 {first_farad:.6g}",
               f"rsrc2 section vin {second_ohm:.6g}", f"csrc2 vin 0 {second_farad:.6g}"])


def ladder_network(folder):
    """Output resistance and capacitance of the ladder with the core as its load."""
    frequency, (impedance,) = stb.read_complex(os.path.join(folder, "model_ladder_impedance.txt"), 1)
    resistance = float(impedance[0].real)
    return resistance, fit.corner_capacitance(frequency, impedance, resistance)


def core_input(folder):
    """The core's input capacitance at mid-code, from the ac deck's source resistance."""
    frequency, (vin, _, _) = stb.read_complex(os.path.join(folder, "model_amp_input.txt"), 3)
    return fit.corner_capacitance(frequency, vin, SOURCE_OHM)


def run_settle(setting):
    deck, _ = bench.build(settle.TEMPLATE, setting, "core", "xdut.xcore", settle.QUANTITIES, settle.DEVICE_FILE)
    bench.simulate(deck, setting.folder, "settle")


# Fit

def parameters(folder, reference):
    """Model parameters and the block figures behind them, from the block decks' files."""
    figures = {}
    ladder_data = table.read(os.path.join(folder, "model_ladder.txt"), ["code", "vin", "out", "fbm"], "model", 10)
    codes, vin, out, feedback = ladder_data.T
    ladder = fit.ladder(codes, vin, reference["vrefl"], reference["vrefh"])
    ratio = fit.divider(out, feedback)

    gain_db = dc.figures(os.path.join(folder, dc.DATA_FILE), os.path.join(folder, dc.DEVICE_FILE))[0]["gain_db"]

    frequency, (ac_vin, ac_out, _) = stb.read_complex(os.path.join(folder, "model_amp_input.txt"), 3)
    frequency_z, (impedance,) = stb.read_complex(os.path.join(folder, "model_amp_output.txt"), 1)
    if len(frequency) != len(frequency_z) or not np.allclose(frequency, frequency_z):
        raise SystemExit("model: the two ac runs of the amplifier differ in frequency")
    loop = fit.equivalent_loop(ac_out / ac_vin, ratio)
    crossover, margin = fit.crossover(frequency, loop)
    rout = fit.output_resistance(frequency, impedance, loop, crossover)
    gain = fit.internal_gain(gain_db, rout)
    gbw, pole2 = fit.two_pole(crossover, margin, rout, ratio, gain)

    ladder_ohm, ladder_farad = ladder_network(folder)
    core_farad = core_input(folder)
    frequency_s, (impedance_s,) = stb.read_complex(os.path.join(folder, "model_ladder_step_impedance.txt"), 1)
    first_ohm, first_farad, second_ohm, second_farad = fit.source_sections(frequency_s, impedance_s)

    step = table.read(os.path.join(folder, "model_amp_step.txt"), ["time", "v(vin)", "v(out)"], "model", 100)
    rise, fall = fit.slew_rates(step[:, 0], step[:, 2], STEP_RISE_AT, STEP_FALL_AT, STEP_END)
    device_time, roles = table.read_devices(os.path.join(folder, "model_amp_devices.txt"), "time",
                                            STEP_QUANTITIES, "model", 100)
    m6 = np.sum(np.abs(roles["m6"]["id"]), axis=0)
    fall_window = (device_time >= STEP_FALL_AT) & (device_time <= STEP_END)

    model = {"ladder_offset": ladder["offset"]}
    model.update({f"weight{bit}": weight for bit, weight in enumerate(ladder["weights"])})
    model.update({
        "ladder_ohm": ladder_ohm,
        "ladder_farad": ladder_farad,
        "gate_rise_farad": 0.0,
        "gate_fall_farad": 0.0,
        "divider": ratio,
        "gain": gain,
        "gbw": gbw,
        "pole2": pole2,
        "slew_rise": fit.internal_slew(rise, rout),
        "slew_fall": fit.internal_slew(fall, rout),
        "rout": rout,
    })
    figures.update({
        "gain_db": 20 * math.log10(gain),
        "effective_gain_db": gain_db,
        "gbw_mhz": gbw / 1e6,
        "pole2_mhz": pole2 / 1e6,
        "slew_rise_v_per_us": model["slew_rise"] / 1e6,
        "slew_fall_v_per_us": model["slew_fall"] / 1e6,
        "rout_ohm": rout,
        "ladder_kohm": ladder_ohm / 1e3,
        "ladder_pf": ladder_farad * 1e12,
        "core_input_pf": core_farad * 1e12,
        "source_first_kohm": first_ohm / 1e3,
        "source_first_pf": first_farad * 1e12,
        "source_second_kohm": second_ohm / 1e3,
        "source_second_pf": second_farad * 1e12,
        "divider_ratio": ratio,
        "ladder_offset_lsb": ladder["offset"] * 2**fit.BITS,
        "ladder_superposition_lsb": ladder["superposition_lsb"],
        "loop_crossover_mhz": crossover / 1e6,
        "loop_margin_deg": margin,
        "step_rise_v_per_us": rise / 1e6,
        "step_fall_v_per_us": fall / 1e6,
        "step_m6_fall_min_ma": 1e3 * np.min(m6[fall_window]),
    })
    # each bit's weight in LSB of the ideal ladder
    figures.update({f"weight{bit}_lsb": weight * 2**fit.BITS for bit, weight in enumerate(ladder["weights"])})
    return model, figures


def model_lines(model, name=MODEL_NAME):
    words = [f"{key}={value:.10g}" for key, value in model.items()]
    return [f".model {name} rdac8"] + [f"+ {' '.join(words[k:k + 4])}" for k in range(0, len(words), 4)]


def step_trials(folder, model, reference, charges, name):
    """Settling errors (%, the larger of rise and fall) and RMS errors (LSB) of the model against
    the amplifier deck's steps, for each (rise, fall) gate charge.

    The trials are the whole model, code 0 to 255 and back at the deck's times, since the model's
    charge terms act through its own ladder network.
    """
    trial = dict(model)
    lines = []
    for index, (rise, fall) in enumerate(charges):
        trial.update({"gate_rise_farad": rise, "gate_fall_farad": fall})
        lines += model_lines(trial, f"trial{index}")
        lines += [f"ntrial{index} d0 d1 d2 d3 d4 d5 d6 d7 vrefh vrefl out{index} vdd 0 trial{index}",
                  f"rload{index} out{index} mid 1k", f"cload{index} out{index} 0 10p"]
    outputs = " ".join(f"v(out{index})" for index in range(len(charges)))
    data_file = f"{name}.txt"
    with open(STEP_TEMPLATE) as handle:
        deck = fill(handle.read(), {"trials": lines, "run": [
            f"save {outputs}", "tran 0.2n 1.2u 0.1u", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} {outputs}"]})
    bench.simulate(with_parameters(deck, corner_lines(reference)), folder, name)
    data = table.read(os.path.join(folder, data_file), ["time"] + [f"v(out{index})" for index in range(len(charges))],
                      "model", 100)

    time, circuit = amplifier_step(folder)
    windows = [(STEP_RISE_AT, STEP_FALL_AT), (STEP_FALL_AT, STEP_END)]
    targets = [settle.settling(time, circuit, *window)[0] for window in windows]
    settling, shape = [], []
    for index in range(len(charges)):
        out = np.interp(time, data[:, 0], data[:, 1 + index])
        shape.append(fit.step_error_lsb(time, circuit, out, windows, STEP_LSB))
        try:
            times = [settle.settling(time, out, *window)[0] for window in windows]
        except SystemExit:
            # a trial that never settles in its window is no candidate
            settling.append(np.inf)
            continue
        settling.append(settling_errors(*times, *targets)[2])
    return settling, shape


def amplifier_step(folder):
    step = table.read(os.path.join(folder, "model_amp_step.txt"), ["time", "v(vin)", "v(out)"], "model", 100)
    return step[:, 0], step[:, 2]


def score(settling, shape):
    """Settling error (%) first; the RMS error (LSB) only parts trials that settle alike."""
    return np.asarray(settling) + 1e-3 * np.asarray(shape)


def fit_gate_charge(folder, model, reference):
    """Gate charges whose model settles most nearly as the amplifier deck's core does, and the
    settling and RMS errors there. Ties go to the smaller RMS error."""
    coarse = [(rise, fall) for rise in COARSE_FARAD for fall in COARSE_FARAD]
    settling, shape = step_trials(folder, model, reference, coarse, "model_step_coarse")
    centre = coarse[fit.best(coarse, score(settling, shape))]
    fine = [(max(centre[0] + rise, 0.0), max(centre[1] + fall, 0.0)) for rise in FINE_FARAD for fall in FINE_FARAD]
    settling, shape = step_trials(folder, model, reference, fine, "model_step_fine")
    chosen = fit.best(fine, score(settling, shape))
    return fine[chosen], settling[chosen], shape[chosen]


def write_parameters(folder, model):
    with open(os.path.join(folder, PARAMETER_FILE), "w") as handle:
        for name, value in model.items():
            handle.write(f"{name} = {value:.10g}\n")


def compile_model(folder):
    target = os.path.join(folder, OSDI)
    log_path = os.path.join(folder, "openvaf.log")
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["openvaf", SOURCE, "-o", target], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise SystemExit(f"model: cannot run openvaf: {error}")
    if status != 0 or not os.path.isfile(target):
        raise SystemExit(f"model: openvaf failed (exit {status}), see {log_path}")


# Model runs

def model_settling(folder, model, reference):
    with open(SETTLE_TEMPLATE) as handle:
        deck = fill(handle.read(), {"parameters": model_lines(model)})
    bench.simulate(with_parameters(deck, corner_lines(reference)), folder, "model_settle")
    data = table.read(os.path.join(folder, "model_settle.txt"), ["time", "v(code)", "v(out)"], "model", 100)
    rise = settle.settling(data[:, 0], data[:, 2], settle.RISE_AT, settle.FALL_AT)[0]
    fall = settle.settling(data[:, 0], data[:, 2], settle.FALL_AT, settle.END_AT)[0]
    return rise, fall


def sine_codes(samples, cycles):
    """Full-scale sine of cycles periods in samples updates, rounded to 8-bit codes."""
    if cycles % 2 == 0 or math.gcd(samples, cycles) != 1 or not 0 < 2 * cycles < samples:
        raise SystemExit(f"model: {cycles} cycles in {samples} samples is no coherent record")
    top = 2**fit.BITS - 1
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    return np.clip(np.round(top / 2 * (1 + np.sin(phase))), 0, top).astype(int)


def code_sources(codes, vdd, update_hz=UPDATE_HZ, edge=CODE_EDGE):
    """A PWL source and its 1 kOhm for each bit, each code held for one update period."""
    period = 1 / update_hz
    lines = []
    for bit in range(fit.BITS):
        levels = (np.asarray(codes) >> bit) & 1
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(index * period, levels[index - 1]), (index * period + edge, levels[index])]
        words = [f"{at:.9g} {level * vdd:.6g}" for at, level in points]
        lines.append(f"vb{bit} b{bit} 0 pwl(")
        lines += [f"+ {' '.join(words[k:k + 6])}" for k in range(0, len(words), 6)]
        lines.append("+ )")
        lines.append(f"rb{bit} b{bit} d{bit} 1k")
    return lines


def sample_times(samples, run_in, oversampling, update_hz=UPDATE_HZ):
    """Sampling instants of the record: oversampling points an update, each in the middle of its share,
    from the end of the run-in over exactly samples updates."""
    step = 1 / (update_hz * oversampling)
    return run_in / update_hz + (np.arange(samples * oversampling) + 0.5) * step


def sfdr(values, cycles, samples):
    """SFDR (dBc) of a coherent record and its spectrum (bin, level in dBc) from bin 1 up.

    values: the record at oversampling points an update; the fundamental sits in bin cycles. The
    spurs are searched from bin 1 to bin samples / 2, the first Nyquist zone of the update rate,
    where the hold's images do not fall.
    """
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * samples or len(values) % samples or not np.all(np.isfinite(values)):
        raise SystemExit(f"model: a record of {len(values)} values for {samples} samples")
    spectrum = np.abs(np.fft.rfft(values - np.mean(values)))
    fundamental = spectrum[cycles]
    band = spectrum[1:samples // 2 + 1].copy()
    if fundamental <= 0 or np.argmax(band) + 1 != cycles:
        raise SystemExit(f"model: the record's largest tone is not in bin {cycles}")
    band[cycles - 1] = 0
    levels = 20 * np.log10(np.maximum(spectrum[1:], 1e-30 * fundamental) / fundamental)
    return 20 * math.log10(fundamental / np.max(band)), levels


def model_sfdr(folder, model, reference, samples=SAMPLES, cycles=CYCLES, run_in=RUN_IN, oversampling=OVERSAMPLING):
    codes = sine_codes(samples, cycles)
    sequence = np.concatenate([codes[-run_in:], codes])
    stop = (run_in + samples) / UPDATE_HZ
    with open(SFDR_TEMPLATE) as handle:
        deck = fill(handle.read(), {
            "parameters": model_lines(model),
            "code bits": code_sources(sequence, reference["vdd"]),
            # 1 ns steps at most keep the linear interpolation at the sampling points within 0.02 LSB
            "run": [f"tran 1n {stop:.9g} 0 1n"],
        })
    bench.simulate(with_parameters(deck, corner_lines(reference)), folder, "model_sfdr")
    data = table.read(os.path.join(folder, "model_sfdr.txt"), ["time", "v(out)"], "model", 100)
    times = sample_times(samples, run_in, oversampling)
    if data[0, 0] > times[0] or data[-1, 0] < times[-1] or np.any(np.diff(data[:, 0]) < 0):
        raise SystemExit("model: the sine run does not span its record")
    value, levels = sfdr(np.interp(times, data[:, 0], data[:, 1]), cycles, samples)
    resolution = UPDATE_HZ / samples
    with open(os.path.join(folder, SPECTRUM_FILE), "w") as handle:
        handle.write("frequency_hz level_dbc\n")
        for index, level in enumerate(levels, start=1):
            handle.write(f"{index * resolution:.8g} {level:.6g}\n")
    return value


def settling_errors(model_rise, model_fall, circuit_rise, circuit_fall):
    """Relative errors (%) of the model's rise and fall settling times, and the larger of the two."""
    for value in (model_rise, model_fall, circuit_rise, circuit_fall):
        if not np.isfinite(value) or value <= 0:
            raise SystemExit(f"model: settling time {value}")
    rise = abs(model_rise / circuit_rise - 1) * 100
    fall = abs(model_fall / circuit_fall - 1) * 100
    return rise, fall, max(rise, fall)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="refit and rerun the model on the decks of an earlier run")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="updates in the SFDR record")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="sine periods in the SFDR record")
    arguments = parser.parse_args(argv[1:])
    started = clock.time()
    reference = corner()
    if arguments.folder:
        folder = os.path.abspath(arguments.folder)
    else:
        setting = bench.setting()
        folder = setting.folder
        run_blocks(setting)

    model, figures = parameters(folder, reference)
    compile_model(folder)
    (rise_charge, fall_charge), step_settling, step_shape = fit_gate_charge(folder, model, reference)
    model.update({"gate_rise_farad": rise_charge, "gate_fall_farad": fall_charge})
    figures.update({"gate_rise_pf": rise_charge * 1e12, "gate_fall_pf": fall_charge * 1e12,
                    "step_settle_error_pct": step_settling, "step_rms_error_lsb": step_shape})
    write_parameters(folder, model)
    model_rise, model_fall = model_settling(folder, model, reference)
    sfdr_dbc = model_sfdr(folder, model, reference, arguments.samples, arguments.cycles)

    if not arguments.folder:
        run_settle(setting)
    circuit = settle.figures(os.path.join(folder, settle.DATA_FILE), os.path.join(folder, settle.DEVICE_FILE))
    rise_error, fall_error, worst = settling_errors(model_rise * 1e9, model_fall * 1e9,
                                                    circuit["rise_ns"], circuit["fall_ns"])
    figures.update({
        "model_rise_ns": model_rise * 1e9,
        "model_fall_ns": model_fall * 1e9,
        "circuit_rise_ns": circuit["rise_ns"],
        "circuit_fall_ns": circuit["fall_ns"],
        "rise_error_pct": rise_error,
        "fall_error_pct": fall_error,
        "settle_error_pct": worst,
        "sfdr_dbc": sfdr_dbc,
        "wall_s": clock.time() - started,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
