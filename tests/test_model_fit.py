import math
import os

import numpy as np
import pytest

import fit
import model

ROOT = os.path.join(os.path.dirname(__file__), "..")
CODES = np.array(fit.CODES, dtype=float)
VREFL = 0.1
VREFH = 0.71
SPAN = VREFH - VREFL


def ladder_outputs(weights, offset=0.0):
    bits = [[(int(code) >> bit) & 1 for bit in range(fit.BITS)] for code in CODES]
    return VREFL + SPAN * (offset + np.array(bits) @ np.asarray(weights))


IDEAL = 2.0 ** np.arange(fit.BITS) / 256


# Ladder

def test_ideal_ladder():
    result = fit.ladder(CODES, ladder_outputs(IDEAL), VREFL, VREFH)
    assert result["weights"] == pytest.approx(IDEAL, rel=1e-9)
    assert result["offset"] == pytest.approx(0, abs=1e-12)
    assert result["superposition_lsb"] == pytest.approx(0, abs=1e-9)


def test_msb_error_and_offset_are_carried():
    weights = IDEAL.copy()
    weights[7] += 3 / 256
    result = fit.ladder(CODES[::-1], ladder_outputs(weights, 0.5 / 256)[::-1], VREFL, VREFH)
    assert result["weights"][7] * 256 == pytest.approx(131, abs=1e-9)
    assert result["weights"][6] * 256 == pytest.approx(64, abs=1e-9)
    assert result["offset"] * 256 == pytest.approx(0.5, abs=1e-9)


def test_ladder_off_its_bits_fails():
    vin = ladder_outputs(IDEAL)
    vin[-1] += 0.6 * SPAN / 256
    with pytest.raises(SystemExit):
        fit.ladder(CODES, vin, VREFL, VREFH)


def test_swapped_bits_fail():
    weights = IDEAL.copy()
    weights[[3, 4]] = weights[[4, 3]]
    with pytest.raises(SystemExit):
        fit.ladder(CODES, ladder_outputs(weights), VREFL, VREFH)


def test_missing_or_garbled_ladder_fails():
    vin = ladder_outputs(IDEAL)
    with pytest.raises(SystemExit):
        fit.ladder(CODES[:-1], vin[:-1], VREFL, VREFH)
    vin[4] = np.nan
    with pytest.raises(SystemExit):
        fit.ladder(CODES, vin, VREFL, VREFH)
    with pytest.raises(SystemExit):
        fit.ladder(CODES, ladder_outputs(IDEAL), VREFH, VREFL)


def test_divider():
    feedback = np.linspace(0.1, 0.71, 10)
    assert fit.divider(2.0 * feedback, feedback) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(SystemExit):
        fit.divider(4.0 * feedback, feedback)
    out = 2.0 * feedback
    out[3] *= 1.01
    with pytest.raises(SystemExit):
        fit.divider(out, feedback)


# Amplifier

FREQUENCY = np.logspace(3, 9, 121)
GAIN = 2000.0
GBW = 40e6
POLE2 = 80e6
ROUT = 250.0
RATIO = 2.0


def closed_loop(frequency, gain=GAIN, gbw=GBW, pole2=POLE2, rout=ROUT, ratio=RATIO):
    """The model's out / vin and output impedance into the bench's load."""
    s = 1j * frequency
    amplifier = gain / ((1 + s * gain / gbw) * (1 + s / pole2)) * fit.loaded_share(frequency, rout)
    loop = amplifier / ratio
    dead = 1 / (1 / rout + 1 / fit.load_impedance(frequency))
    return amplifier / (1 + loop), dead / (1 + loop)


def test_two_pole_amplifier_is_fitted_back():
    closed, impedance = closed_loop(FREQUENCY)
    loop = fit.equivalent_loop(closed, RATIO)
    crossover, margin = fit.crossover(FREQUENCY, loop)
    rout = fit.output_resistance(FREQUENCY, impedance, loop, crossover)
    gbw, pole2 = fit.two_pole(crossover, margin, rout, RATIO, GAIN)
    assert rout == pytest.approx(ROUT, rel=0.02)
    assert gbw == pytest.approx(GBW, rel=0.02)
    assert pole2 == pytest.approx(POLE2, rel=0.03)


def test_faster_amplifier_crosses_later():
    slow = fit.crossover(FREQUENCY, fit.equivalent_loop(closed_loop(FREQUENCY, gbw=20e6)[0], RATIO))
    fast = fit.crossover(FREQUENCY, fit.equivalent_loop(closed_loop(FREQUENCY, gbw=40e6)[0], RATIO))
    assert fast[0] / slow[0] == pytest.approx(2, rel=0.15)
    assert fast[1] < slow[1]


def test_loop_without_crossover_fails():
    with pytest.raises(SystemExit):
        fit.crossover(FREQUENCY, 1e4 / (1 + 1j * FREQUENCY / 1e3) * (FREQUENCY < 0))
    closed, _ = closed_loop(FREQUENCY)
    closed[5] = np.nan
    with pytest.raises(SystemExit):
        fit.equivalent_loop(closed, RATIO)


def test_two_pole_margin_out_of_reach_fails():
    with pytest.raises(SystemExit):
        fit.two_pole(10e6, 95, ROUT, RATIO, GAIN)


def test_internal_gain_and_slew_take_the_load_share():
    assert fit.internal_gain(60, 250) == pytest.approx(1250, rel=1e-9)
    assert fit.internal_slew(20e6, 250) == pytest.approx(25e6, rel=1e-9)


def test_corner_capacitance():
    response = 1 / (1 + 2j * math.pi * FREQUENCY * 12e3 * 0.5e-12)
    assert fit.corner_capacitance(FREQUENCY, response, 12e3) == pytest.approx(0.5e-12, rel=0.01)
    with pytest.raises(SystemExit):
        fit.corner_capacitance(FREQUENCY, np.ones_like(FREQUENCY), 12e3)


# Amplifier deck's source

SECTIONS = (6e3, 0.6e-12, 8e3, 0.17e-12)


def test_source_sections_are_fitted_back():
    impedance = fit.section_impedance(FREQUENCY, *SECTIONS)
    assert fit.source_sections(FREQUENCY, impedance) == pytest.approx(SECTIONS, rel=0.03)


def test_swapped_or_doubled_sections_are_told_apart():
    swapped = (8e3, 0.17e-12, 6e3, 0.6e-12)
    fitted = fit.source_sections(FREQUENCY, fit.section_impedance(FREQUENCY, *swapped))
    assert fitted == pytest.approx(swapped, rel=0.03)
    doubled = (6e3, 1.2e-12, 8e3, 0.17e-12)
    fitted = fit.source_sections(FREQUENCY, fit.section_impedance(FREQUENCY, *doubled))
    assert fitted[1] == pytest.approx(1.2e-12, rel=0.03)


def test_missing_or_garbled_source_impedance_fails():
    impedance = fit.section_impedance(FREQUENCY, *SECTIONS)
    with pytest.raises(SystemExit):
        fit.source_sections(FREQUENCY[:60], impedance[:60])
    with pytest.raises(SystemExit):
        fit.source_sections(FREQUENCY, np.full(len(FREQUENCY), 14e3 + 0j))
    impedance[30] = np.nan
    with pytest.raises(SystemExit):
        fit.source_sections(FREQUENCY, impedance)


def sections_response(time, drive, first_ohm, first_farad, second_ohm, second_farad, substeps=20):
    """Unloaded output of the two sections for a piecewise-linear drive, by backward Euler."""
    inner, output = drive[0], drive[0]
    result = [output]
    for k in range(1, len(time)):
        step = (time[k] - time[k - 1]) / substeps
        for share in (np.arange(substeps) + 1) / substeps:
            source = drive[k - 1] + share * (drive[k] - drive[k - 1])
            matrix = np.array([[first_farad / step + 1 / first_ohm + 1 / second_ohm, -1 / second_ohm],
                               [-1 / second_ohm, second_farad / step + 1 / second_ohm]])
            inner, output = np.linalg.solve(matrix, [first_farad / step * inner + source / first_ohm,
                                                     second_farad / step * output])
        result.append(output)
    return np.array(result)


def test_source_drive_gives_the_open_circuit_step():
    time = np.arange(0, 60e-9, 0.1e-9)
    step = 0.1 + 0.61 * (time > 10e-9) * (1 - np.exp(-(time - 10e-9) / 4e-9))
    grid, drive = fit.source_drive(time, step, *SECTIONS)
    error = np.abs(sections_response(grid, drive, *SECTIONS) - np.interp(grid, time, step))
    # the sampled derivatives round the step's corner for a few ns
    assert np.max(error) < 0.01
    assert np.max(error[grid > 20e-9]) < 1e-3
    # without the inverse the sections lag by tens of mV
    assert np.max(np.abs(sections_response(grid, np.interp(grid, time, step), *SECTIONS)
                         - np.interp(grid, time, step))) > 0.05


def test_source_drive_of_a_ramp_is_ahead_by_its_time_constant():
    time = np.arange(0, 20e-9, 0.1e-9)
    _, drive = fit.source_drive(time, 1e7 * time, *SECTIONS)
    advance = 6e3 * 0.6e-12 + 8e3 * 0.17e-12 + 6e3 * 0.17e-12
    assert drive[50] - 1e7 * time[50] == pytest.approx(1e7 * advance, rel=1e-6)


def test_missing_or_garbled_open_circuit_step_fails():
    time = np.arange(0, 20e-9, 0.1e-9)
    with pytest.raises(SystemExit):
        fit.source_drive(time[:5], time[:5], *SECTIONS)
    with pytest.raises(SystemExit):
        fit.source_drive(time[::-1], time, *SECTIONS)
    with pytest.raises(SystemExit):
        fit.source_drive(time, time, 6e3, 0.0, 8e3, 0.17e-12)


def test_thinning_keeps_the_corners():
    time = np.arange(0, 10.01, 0.1)
    values = np.minimum(time, 5.0)
    kept = fit.thin(time, values, 1e-6)
    assert kept == [0, 50, 100]
    line = np.interp(time, time[kept], values[kept])
    assert np.max(np.abs(line - values)) < 1e-9


# Steps

TIME = np.arange(0, 1.2e-6 + 1e-12, 0.2e-9)


def ramps(rise_rate, fall_rate, low=0.2, high=1.42, rise_at=0.2e-6, fall_at=0.7e-6):
    out = np.full_like(TIME, low)
    up = (TIME >= rise_at) & (TIME < fall_at)
    out[up] = np.minimum(low + rise_rate * (TIME[up] - rise_at), high)
    down = TIME >= fall_at
    out[down] = np.maximum(high - fall_rate * (TIME[down] - fall_at), low)
    return out


def test_slew_rates_in_both_orders():
    rise, fall = fit.slew_rates(TIME, ramps(30e6, 20e6), 0.2e-6, 0.7e-6, 1.2e-6)
    assert rise == pytest.approx(30e6, rel=0.01)
    assert fall == pytest.approx(20e6, rel=0.01)
    rise, fall = fit.slew_rates(TIME, ramps(20e6, 30e6), 0.2e-6, 0.7e-6, 1.2e-6)
    assert rise == pytest.approx(20e6, rel=0.01)
    assert fall == pytest.approx(30e6, rel=0.01)


def test_swapped_steps_fail():
    with pytest.raises(SystemExit):
        fit.slew_rates(TIME, 1.62 - ramps(30e6, 20e6), 0.2e-6, 0.7e-6, 1.2e-6)


def test_missing_or_garbled_step_fails():
    with pytest.raises(SystemExit):
        fit.slew_rates(TIME[:1000], ramps(30e6, 20e6)[:1000], 0.2e-6, 0.7e-6, 1.2e-6)
    out = ramps(30e6, 20e6)
    out[100] = np.inf
    with pytest.raises(SystemExit):
        fit.slew_rates(TIME, out, 0.2e-6, 0.7e-6, 1.2e-6)
    with pytest.raises(SystemExit):
        fit.slew_rates(TIME, np.full_like(TIME, 0.8), 0.2e-6, 0.7e-6, 1.2e-6)


def test_step_error_about_final_values():
    reference = ramps(30e6, 20e6)
    windows = [(0.2e-6, 0.7e-6), (0.7e-6, 1.2e-6)]
    assert fit.step_error_lsb(TIME, reference, reference + 0.003, windows, 0.005) == pytest.approx(0, abs=1e-9)
    bump = reference.copy()
    late = (TIME > 0.4e-6) & (TIME < 0.7e-6)
    bump[late] += 0.01
    error = fit.step_error_lsb(TIME, reference, bump, windows, 0.005)
    # 2 LSB over 0.3 of the first window's 0.46 us past its 90 % point, none in the second
    assert error == pytest.approx(2 * math.sqrt(0.3 / 0.4593 / 2), rel=0.02)


def test_best_trial_in_both_orders():
    assert fit.best([(0, 1), (2, 3)], [0.5, 0.7]) == 0
    assert fit.best([(0, 1), (2, 3)], [0.7, 0.5]) == 1
    assert fit.best([(0, 1), (2, 3)], [np.inf, 0.5]) == 1
    with pytest.raises(SystemExit):
        fit.best([(0, 1)], [np.inf])
    with pytest.raises(SystemExit):
        fit.best([(0, 1), (2, 3)], [np.nan, 0.5])


def test_settling_errors_in_both_orders():
    assert model.settling_errors(110, 100, 100, 100) == pytest.approx((10, 0, 10))
    assert model.settling_errors(100, 88, 100, 100) == pytest.approx((0, 12, 12))
    with pytest.raises(SystemExit):
        model.settling_errors(100, 0, 100, 100)


# SFDR

def tone_record(samples=256, cycles=13, oversampling=8, spur_bin=39, spur_dbc=-55.0):
    points = samples * oversampling
    phase = 2 * np.pi * np.arange(points) / points
    return (0.81 + 0.61 * np.sin(cycles * phase)
            + 0.61 * 10 ** (spur_dbc / 20) * np.sin(spur_bin * phase + 0.3))


def test_sfdr_of_a_known_spur():
    value, levels = model.sfdr(tone_record(), 13, 256)
    assert value == pytest.approx(55.0, abs=0.05)
    assert levels[12] == pytest.approx(0, abs=1e-9)
    assert levels[38] == pytest.approx(-55.0, abs=0.05)


def test_spur_above_the_band_is_left_out():
    record = tone_record(spur_dbc=-70) + 0.61 * 10 ** (-40 / 20) * np.sin(
        2 * np.pi * 300 * np.arange(2048) / 2048)
    value, _ = model.sfdr(record, 13, 256)
    assert value == pytest.approx(70.0, abs=0.1)


def test_sfdr_of_missing_or_garbled_record_fails():
    with pytest.raises(SystemExit):
        model.sfdr(tone_record()[:100], 13, 256)
    record = tone_record()
    record[7] = np.nan
    with pytest.raises(SystemExit):
        model.sfdr(record, 13, 256)
    with pytest.raises(SystemExit):
        model.sfdr(tone_record(), 11, 256)


def test_sine_codes_are_full_scale_and_coherent():
    codes = model.sine_codes(256, 13)
    assert codes.min() == 0 and codes.max() == 255
    assert codes[0] == 128
    for samples, cycles in ((256, 12), (256, 0), (255, 15)):
        with pytest.raises(SystemExit):
            model.sine_codes(samples, cycles)


def test_ideal_codes_give_the_quantisation_sfdr():
    codes = model.sine_codes(256, 13)
    held = np.repeat(codes, 8).astype(float)
    value, _ = model.sfdr(held, 13, 256)
    assert value == pytest.approx(61.07, abs=0.05)


def test_code_sources_follow_the_codes():
    lines = model.code_sources([0, 3, 1], 1.8, update_hz=2e6, edge=1e-9)
    text = " ".join(line.lstrip("+ ") for line in lines)
    bit0 = text.split("vb0 b0 0 pwl(")[1].split(")")[0].split()
    assert [float(word) for word in bit0] == pytest.approx([0, 0, 5e-7, 0, 5.01e-7, 1.8])
    bit1 = text.split("vb1 b1 0 pwl(")[1].split(")")[0].split()
    assert [float(word) for word in bit1] == pytest.approx([0, 0, 5e-7, 0, 5.01e-7, 1.8, 1e-6, 1.8, 1.001e-6, 0])


def test_fill_needs_every_marker_once():
    assert model.fill("* t\n* model: run\n.end", {"run": ["tran 1n 1u"]}) == "* t\ntran 1n 1u\n.end\n"
    with pytest.raises(SystemExit):
        model.fill("* t\n.end", {"run": ["tran 1n 1u"]})


def test_model_settle_deck_has_the_settle_stimulus():
    def stimulus(path):
        with open(os.path.join(ROOT, "benches", path)) as handle:
            return [line for line in handle.read().splitlines()
                    if line.split()[:1] and line.split()[0][:2] in ("vc", "rd", "rl", "cl", "vr", "rr", "vm")
                    or line.startswith(("tran", "option"))]
    assert stimulus("model_settle.sp") == stimulus("settle.sp")


def test_parameters_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(SystemExit):
        model.parameters(str(tmp_path), {"vdd": 1.8, "vrefl": VREFL, "vrefh": VREFH})


def test_ladder_linearity_of_an_msb_error():
    assert fit.ladder_linearity(0.0, IDEAL) == pytest.approx((0, 0), abs=1e-9)
    weights = IDEAL.copy()
    weights[7] += 2 / 256
    inl, dnl = fit.ladder_linearity(0.01, weights)
    # the endpoint line spans 257/256, so code 127 lies 254/257 LSB under it and 127 to 128 steps 3 x 255/257
    assert inl == pytest.approx(254 / 257, rel=1e-6)
    assert dnl == pytest.approx(3 * 255 / 257 - 1, rel=1e-6)
    with pytest.raises(SystemExit):
        fit.ladder_linearity(0.0, IDEAL[:7])
