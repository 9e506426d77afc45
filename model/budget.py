#!/usr/bin/env python3
"""Error, noise, settling and drive budget of rdac8, with the figures that the benches are held to."""

import math
import sys
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# Product
VREFL = 0.1
VREFH = 0.71
BITS = 8
STAGE_GAIN = 2.0
LOAD_RESISTANCE = 1e3
LOAD_CAPACITANCE = 10e-12
SPEC_GAIN_DB = 60.0
SPEC_NOISE = 60e-9
NOISE_TEMPERATURE = 85.0
SPEC_SETTLING = 250e-9
SPEC_SUPPLY_CURRENT = 4e-3

# res_high_po body, SKY130 combined models: sheet resistance at each resistor corner,
# temperature coefficients about its own 30 C, and area mismatch (relative sigma x sqrt(W L), um).
SHEET_RESISTANCE = {"low": 277.0, "nominal": 325.0, "high": 370.0}
RESISTOR_TC1 = 5.14e-4
RESISTOR_TC2 = 1.22e-6
RESISTOR_TNOM = 30.0
RESISTOR_MISMATCH = 2.06e-2

# cap_mim_m3_1 area capacitance at each capacitor corner
MIM_CORNER = {"low": -0.11, "nominal": 0.0, "high": 0.115}

# Locked corners, and the crossings that the review added
CORNERS = {
    "tt": {"vdd": 1.8, "temp": 27.0, "res": "nominal", "cap": "nominal"},
    "ss_cold": {"vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"},
    "ff_hot": {"vdd": 1.98, "temp": 85.0, "res": "low", "cap": "low"},
}
CROSSINGS = {
    "ss_lv_cold_rlow": {"vdd": 1.62, "temp": -40.0, "res": "low", "cap": "low"},
    "ff_lv_hot_rlow": {"vdd": 1.62, "temp": 85.0, "res": "low", "cap": "low"},
    "ff_hv_cold_rlow": {"vdd": 1.98, "temp": -40.0, "res": "low", "cap": "low"},
    "ss_lv_hot_rhigh": {"vdd": 1.62, "temp": 85.0, "res": "high", "cap": "high"},
}

# Ladder and switches
LADDER_UNIT = 12e3
LADDER_UNIT_AREA = 5.73 * 210.0
SWITCH_RESISTANCE = 17.0
LADDER_NODE_CAPACITANCE = 0.1e-12  # two res_high_po ends at 0.106 fF/um2 and wiring, per node

# Feedback networks and replica load
FEEDBACK_UNIT = 10e3
FEEDBACK_UNIT_AREA = 660.0
REPLICA_LOAD = 3e3

# Output stage
SINK_CURRENT = 2.28e-3
FIXED_SHARE = 0.6e-3
MIRROR_SPREAD = 0.05  # sink low and fixed share high by this much together
REPLICA_SLEW_MISMATCH = 0.05  # replica slew rate against the main one
SINK_GDS_PER_ID = 0.111  # 1/V, nfet_01v8 L = 0.5 um at gm/ID 13 and 0.9 V (gm/gds 116.8, gmid lookup, tt)
# a_m in the circuit: the main loop gain at 1 kHz over the feedback factor, at codes 0, 128 and 255
# (stb bench, extracted core, signoff sim of 2026-12-25). The ends of the range give 0.2 V to the
# output devices, where their output conductance pulls a_m down by up to 10 dB. That conductance is
# copied in the replica, so the enhancement takes it out again, and the effective gain follows the
# mid-code a_m (the dc bench's figures bear this out: 67 dB where the worst-code estimate gives 56 dB).
IN_CIRCUIT_GAIN_DB = {
    "tt": (47.77, 50.89, 48.79),
    "ss_cold": (48.00, 50.63, 44.89),
    "ff_hot": (46.80, 50.92, 48.79),
    "ss_lv_cold_rlow": (49.36, 50.54, 42.74),
    "ff_lv_hot_rlow": (44.48, 49.14, 39.30),
    "ff_hv_cold_rlow": (51.26, 52.51, 49.83),
    "ss_lv_hot_rhigh": (44.60, 49.76, 41.22),
}
REVIEW_GAIN_DB = 48.0
DELTA_RANDOM = 0.03

# Input pair: pfet_01v8_lvt, L = 0.6 um, W = 3 x 72 um a side, 0.1 mA a side. It has the W/L of the
# first pair (3 x 60 um at L = 0.5 um), whose gm/ID from the tables (lookup --idw 2.404e-6) stands in;
# flicker in V um/rtHz at 100 kHz.
TAIL_CURRENT = 0.2e-3
MILLER_CAPACITANCE = 7e-12
PAIR_INPUT_CAPACITANCE = 280e-15
PAIR_GMID = {"tt": 13.05, "ss_cold": 15.82, "ff_hot": 11.55}
PAIR_GAMMA = 0.78
PAIR_FLICKER = 44e-9
PAIR_AREA = 216.0 * 0.6

# First-stage NMOS diodes and their 1:1 mirrors: nfet_01v8_lvt, L = 2 um, W = 3 x 56 um (gm/ID 14.6 at tt and 85 C)
LOAD_GMID = 14.64
LOAD_GAMMA = 1.74
LOAD_FLICKER = 19.9e-9
LOAD_AREA = 168.0 * 2.0

# PMOS mirror of the first stage: pfet_01v8, L = 1 um, W = 3 x 30 um (gm/ID 9.1 at tt and 85 C)
MIRROR_GMID = 9.1
MIRROR_GAMMA = 1.0
MIRROR_FLICKER = 44.8e-9
MIRROR_AREA = 90.0 * 1.0

# Headroom figures from the tables (VSB = 0)
PAIR_VSG_COLD = 0.682  # ss, -40 C, 0.1 mA on 180 um
TAIL_VSD = 0.120  # pfet_01v8 L = 1 um at 0.667 uA/um, VDSsat at ss and -40 C
PAIR_VT_HOT = 0.465  # ff, 85 C, n-well on vdd at a 0.1 V input
LOAD_VGS_HOT = 0.476
INPUT_MARGIN = 0.05

# Settling and linearity
REPLICA_SETTLING_FACTOR = 1.3
AMP_NONLINEAR_INPUT = 0.3e-3

# Supply current at mid-code, typical corner
FIRST_STAGE_CURRENT = 0.4e-3
REPLICA_DUMMY_BRANCH = 0.2e-3 / 3
BIAS_CURRENT = 0.1e-3
SUPPLY_TARGET = 3.5e-3

# Shares
INL_SHARES = {"ladder": 0.15, "switches": 0.10, "amplifier": 0.15, "margin": 0.10}
DNL_SHARES = {"ladder": 0.27, "switches": 0.06, "margin": 0.17}
NOISE_SHARES = {"ladder": 15.4e-9, "divider": 9.9e-9, "amplifier": 18e-9}
SETTLING_SHARES = {"ladder": 10e-9, "slew": 45e-9, "linear": 145e-9, "margin": 50e-9}
MIN_DRIVEN_CURRENT = 0.25e-3
MIN_FALL_CURRENT = 0.1e-3
MIN_SLEW = 28e6
MIN_GBW_HOT = 18e6


def lsb_output():
    return STAGE_GAIN * (VREFH - VREFL) / 2 ** BITS


def full_scale_step():
    return lsb_output() * (2 ** BITS - 1)


# Resistors

def positive(value, name):
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def thermal_noise_density(resistance, temperature):
    """Open-circuit noise of a resistor in V/rtHz."""
    positive(resistance, "resistance")
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def resistor_factor(corner, temperature):
    """res_high_po resistance at a corner and temperature, relative to nominal at 27 C."""
    if corner not in SHEET_RESISTANCE:
        raise ValueError(f"no resistor corner {corner!r}")
    def drift(celsius):
        delta = celsius - RESISTOR_TNOM
        return 1 + RESISTOR_TC1 * delta + RESISTOR_TC2 * delta ** 2
    return SHEET_RESISTANCE[corner] / SHEET_RESISTANCE["nominal"] * drift(temperature) / drift(27.0)


def unit_sigma(area):
    return RESISTOR_MISMATCH / math.sqrt(positive(area, "resistor area"))


def corner_settings(name):
    table = {**CORNERS, **CROSSINGS}
    if name not in table:
        raise KeyError(f"no corner {name!r}")
    settings = table[name]
    missing = {"vdd", "temp", "res", "cap"} - set(settings)
    if missing:
        raise KeyError(f"corner {name} lacks {', '.join(sorted(missing))}")
    return settings


def worst(values, pick=max):
    """Name and value of the worst entry of a {corner: value} map."""
    if not values:
        raise ValueError("no corners to pick from")
    name = pick(values, key=values.get)
    return name, values[name]


# Ladder

def ladder_weights(legs, series, termination):
    """Transfer from each leg's reference to the ladder output (node of the MSB leg)."""
    if len(legs) != BITS or len(series) != BITS - 1:
        raise ValueError(f"an {BITS}-bit ladder has {BITS} legs and {BITS - 1} series units")
    for value in [*legs, *series, termination]:
        positive(value, "ladder resistance")
    conductance = np.zeros((BITS, BITS))
    drive = np.zeros((BITS, BITS + 1))
    for bit in range(BITS):
        conductance[bit, bit] += 1 / legs[bit]
        drive[bit, bit] += 1 / legs[bit]
    conductance[0, 0] += 1 / termination
    drive[0, BITS] += 1 / termination
    for bit in range(BITS - 1):
        g = 1 / series[bit]
        conductance[bit, bit] += g
        conductance[bit + 1, bit + 1] += g
        conductance[bit, bit + 1] -= g
        conductance[bit + 1, bit] -= g
    return np.linalg.solve(conductance, drive)[BITS - 1]


def ladder_levels(weights):
    """Ladder output for every code as a fraction of VREFH - VREFL above VREFL."""
    codes = np.arange(2 ** BITS)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ weights[:BITS]


def endpoint_errors(levels):
    """DNL (per step) and INL (per code) in LSB against the endpoint line."""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(len(levels))
    return dnl, inl


def ladder_from_units(units):
    """Legs, series units and termination of a ladder of 25 units (two per leg, seven series, two at the end)."""
    legs = [units[2 * bit] + units[2 * bit + 1] for bit in range(BITS)]
    series = list(units[2 * BITS:3 * BITS - 1])
    termination = units[3 * BITS - 1] + units[3 * BITS]
    return legs, series, termination


def ladder_with_switches(unit, switch_high, switch_low):
    """Code levels with the switch on-resistance in series with each leg."""
    units = np.full(3 * BITS + 1, unit)
    legs, series, termination = ladder_from_units(units)
    codes = np.arange(2 ** BITS)
    levels = np.empty(len(codes))
    # The leg resistance depends on the code, so each code is solved on its own.
    for code in codes:
        bits = (code >> np.arange(BITS)) & 1
        switched = [leg + (switch_high if bit else switch_low) for leg, bit in zip(legs, bits)]
        weights = ladder_weights(switched, series, termination + switch_low)
        levels[code] = bits @ weights[:BITS]
    return levels


def common_leg_dnl(fraction, unit=LADDER_UNIT):
    """DNL at the major carry when every 2Ru leg (and the termination) is longer by fraction."""
    legs = [2 * unit * (1 + fraction)] * BITS
    dnl, _ = endpoint_errors(ladder_levels(ladder_weights(legs, [unit] * (BITS - 1),
                                                          2 * unit * (1 + fraction))))
    return dnl[2 ** (BITS - 1) - 1]


def ladder_mismatch(sigma, unit=LADDER_UNIT):
    """Three sigma of the worst code's INL and DNL for a relative unit sigma, by linear sensitivity."""
    positive(sigma, "unit sigma")
    units = np.full(3 * BITS + 1, unit)
    base_dnl, base_inl = endpoint_errors(ladder_levels(ladder_weights(*ladder_from_units(units))))
    step = 1e-6
    dnl_variance = np.zeros_like(base_dnl)
    inl_variance = np.zeros_like(base_inl)
    for index in range(len(units)):
        moved = units.copy()
        moved[index] *= 1 + step
        dnl, inl = endpoint_errors(ladder_levels(ladder_weights(*ladder_from_units(moved))))
        dnl_variance += ((dnl - base_dnl) / step * sigma) ** 2
        inl_variance += ((inl - base_inl) / step * sigma) ** 2
    return 3 * math.sqrt(inl_variance.max()), 3 * math.sqrt(dnl_variance.max())


def ladder_settling(unit, node_capacitance, input_capacitance, lsb_fraction=0.5):
    """Time for the ladder output to settle to lsb_fraction of an LSB after a full-scale code step."""
    positive(node_capacitance, "node capacitance")
    conductance = np.zeros((BITS, BITS))
    for bit in range(BITS):
        conductance[bit, bit] += 1 / (2 * unit)
    conductance[0, 0] += 1 / (2 * unit)
    for bit in range(BITS - 1):
        g = 1 / unit
        conductance[bit, bit] += g
        conductance[bit + 1, bit + 1] += g
        conductance[bit, bit + 1] -= g
        conductance[bit + 1, bit] -= g
    capacitance = np.full(BITS, node_capacitance)
    capacitance[-1] += input_capacitance

    # Every leg steps from VREFL to VREFH, so each node starts one full step below its final value.
    rates, modes = np.linalg.eig(conductance / capacitance[:, None])
    start = np.linalg.solve(conductance, np.full(BITS, 1 / (2 * unit)))
    amplitudes = np.linalg.solve(modes, -start)
    limit = lsb_fraction / 2 ** BITS
    times = np.linspace(0, 20 / rates.real.min(), 4001)
    error = np.abs((modes[-1] * amplitudes) @ np.exp(-np.outer(rates, times))).real
    outside = np.nonzero(error > limit)[0]
    return times[outside[-1] + 1] if len(outside) else 0.0


# Gain enhancement

def conductance_delta(replica_conductance, main_conductance):
    return 1 - 3 * replica_conductance / main_conductance


def output_conductances(factor):
    """Conductance on the main and replica outputs, with their feedback networks, at a resistor factor."""
    positive(factor, "resistor factor")
    main = 1 / LOAD_RESISTANCE + 1 / (2 * FEEDBACK_UNIT * factor)
    replica = 1 / (REPLICA_LOAD * factor) + 1 / (6 * FEEDBACK_UNIT * factor)
    return replica, main


def corner_delta(name):
    settings = corner_settings(name)
    return conductance_delta(*output_conductances(resistor_factor(settings["res"], settings["temp"])))


def required_main_gain(delta, random=DELTA_RANDOM, target=SPEC_GAIN_DB):
    return target + 20 * math.log10(abs(delta) + random)


def effective_gain(main_gain_db, delta, random=DELTA_RANDOM):
    return main_gain_db - 20 * math.log10(abs(delta) + random)


# Output stage

def driven_current(vdd, factor, output=None, spread=MIRROR_SPREAD):
    """Current of the driven device (Mc, or three times M6r) at code 0, from the replica's KCL."""
    positive(vdd, "vdd")
    positive(factor, "resistor factor")
    output = STAGE_GAIN * VREFL if output is None else output
    sink = SINK_CURRENT * (1 - spread) / 3
    fixed = FIXED_SHARE * (1 + spread) / 3
    load = (vdd / 2 - output) / (REPLICA_LOAD * factor)
    divider = output / (6 * FEEDBACK_UNIT * factor)
    return 3 * (sink + divider - fixed - load)


def fall_current(vdd, factor, slew, output=None, slew_mismatch=REPLICA_SLEW_MISMATCH):
    """M6 current at the end of a falling full-scale step.

    In the quiescent state M6 carries the fixed share plus the difference between the replica's
    load current (times three) and the main load current. The fall takes C_L x SR from it, and a
    replica that lags by slew_mismatch of the step makes Mc over-supply the main output.
    """
    positive(vdd, "vdd")
    positive(factor, "resistor factor")
    positive(slew, "slew rate")
    output = STAGE_GAIN * VREFL if output is None else output
    quiescent = FIXED_SHARE + (vdd / 2 - output) * (1 / (LOAD_RESISTANCE * factor) - 1 / LOAD_RESISTANCE)
    lag = slew_mismatch * full_scale_step()
    return quiescent - LOAD_CAPACITANCE * slew - lag / (LOAD_RESISTANCE * factor)


def source_current_high(vdd, factor, output=None):
    """Current that M6 and Mc must source at code 255."""
    output = VREFH * STAGE_GAIN - lsb_output() if output is None else output
    sink = SINK_CURRENT * (1 + SINK_GDS_PER_ID * (output - STAGE_GAIN * VREFL))
    load = (output - vdd / 2) / LOAD_RESISTANCE
    divider = output / (2 * FEEDBACK_UNIT * factor)
    return sink + load + divider


# Amplifier

def amplifier_thermal_noise(pair_gm, temperature, pair_gamma, load_ratio, load_gamma,
                            mirror_ratio, mirror_gamma):
    """Input-referred thermal noise of the first stage in V/rtHz.

    Both pair devices reach n1 with unit gain, each NMOS diode and each NMOS mirror output add
    their own current, and the PMOS mirror adds two more. The ratios are gm against the pair's.
    """
    positive(pair_gm, "pair gm")
    weight = 2 * pair_gamma + 4 * load_gamma * load_ratio + 2 * mirror_gamma * mirror_ratio
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * weight / pair_gm)


def amplifier_flicker_noise(pair_flicker, pair_area, load_flicker, load_area, load_ratio,
                            mirror_flicker, mirror_area, mirror_ratio):
    """Input-referred flicker noise of the first stage, with the same paths as the thermal noise."""
    for value, name in ((pair_area, "pair area"), (load_area, "load area"), (mirror_area, "mirror area")):
        positive(value, name)
    power = (2 * pair_flicker ** 2 / pair_area
             + 4 * load_ratio ** 2 * load_flicker ** 2 / load_area
             + 2 * mirror_ratio ** 2 * mirror_flicker ** 2 / mirror_area)
    return math.sqrt(power)


def root_sum_square(*values):
    return math.sqrt(sum(value ** 2 for value in values))


# Settling

def gain_bandwidth(gmid, tail, capacitance):
    return gmid * tail / 2 / (2 * math.pi * positive(capacitance, "Miller capacitance"))


def slew_rate(tail, capacitance):
    return tail / positive(capacitance, "Miller capacitance")


def linear_settling(crossover, factor=REPLICA_SETTLING_FACTOR):
    tau = 1 / (2 * math.pi * positive(crossover, "crossover"))
    return tau * math.log(2 * 2 ** BITS) * factor


# Report

@dataclass
class Line:
    group: str
    item: str
    value: float
    limit: float | None
    unit: str
    kind: str  # max, min or report

    @property
    def status(self):
        if self.kind == "report" or self.limit is None:
            return "reported"
        within = self.value <= self.limit if self.kind == "max" else self.value >= self.limit
        return "within" if within else "over"


SCALE = {"LSB": 1, "%": 1, "dB": 1, "ns": 1e9, "nV/rtHz": 1e9, "mA": 1e3, "V": 1, "V/us": 1e-6,
         "MHz": 1e-6, "Ohm": 1, "um2": 1, "": 1}


def budget_lines():
    lines = []
    add = lambda *fields: lines.append(Line(*fields))
    lsb = lsb_output()

    # INL and DNL
    sigma = unit_sigma(LADDER_UNIT_AREA)
    inl_ladder, dnl_ladder = ladder_mismatch(sigma)
    switch_levels = ladder_with_switches(LADDER_UNIT, SWITCH_RESISTANCE, SWITCH_RESISTANCE)
    switch_dnl, switch_inl = endpoint_errors(switch_levels)
    inl_switch = np.abs(switch_inl).max()
    dnl_switch = np.abs(switch_dnl).max()
    inl_amp = STAGE_GAIN * AMP_NONLINEAR_INPUT / lsb
    add("INL", "ladder mismatch, 3 sigma of the worst code", inl_ladder, INL_SHARES["ladder"], "LSB", "max")
    add("INL", "switch on-resistance", inl_switch, INL_SHARES["switches"], "LSB", "max")
    add("INL", "amplifier, nonlinear input difference x 2", inl_amp, INL_SHARES["amplifier"], "LSB", "max")
    add("INL", "margin left of 0.5 LSB", 0.5 - inl_ladder - inl_switch - inl_amp, INL_SHARES["margin"], "LSB", "min")
    add("DNL", "ladder mismatch, 3 sigma of the worst code", dnl_ladder, DNL_SHARES["ladder"], "LSB", "max")
    add("DNL", "switch on-resistance", dnl_switch, DNL_SHARES["switches"], "LSB", "max")
    add("DNL", "margin left of 0.5 LSB", 0.5 - dnl_ladder - dnl_switch, DNL_SHARES["margin"], "LSB", "min")
    add("DNL", "res_high_po unit area for the ladder share",
        (RESISTOR_MISMATCH / (sigma * DNL_SHARES["ladder"] / dnl_ladder)) ** 2, LADDER_UNIT_AREA, "um2", "max")
    per_percent = abs(common_leg_dnl(0.01))
    allowed = DNL_SHARES["switches"] / per_percent / 100 * 2 * LADDER_UNIT
    add("DNL", "DNL per 1 % of 2Ru at the major carry", per_percent, None, "LSB", "report")
    add("DNL", "switch on-resistance allowed by the share", allowed, SWITCH_RESISTANCE, "Ohm", "min")
    add("DNL", "switch on-resistance against 2Ru", 100 * SWITCH_RESISTANCE / (2 * LADDER_UNIT), None, "%", "report")

    # Gain and gain error
    deltas = {name: corner_delta(name) for name in (*CORNERS, *CROSSINGS)}
    estimates = {}
    for name, delta in deltas.items():
        low, mid, high = IN_CIRCUIT_GAIN_DB[name]
        add("gain", f"Delta = 1 - 3 G_replica / G_main, {name}", delta, None, "", "report")
        add("gain", f"a_m needed, |Delta| + {DELTA_RANDOM:g}, {name} (in circuit at mid-code)",
            required_main_gain(delta), mid, "dB", "max")
        add("gain", f"a_m in circuit, least of codes 0 and 255, {name} (review bound {REVIEW_GAIN_DB:g})",
            min(low, high), None, "dB", "report")
        estimates[name] = effective_gain(mid, delta)
    name, estimate = worst(estimates, min)
    add("gain", f"effective gain from the mid-code a_m, worst ({name})", estimate, SPEC_GAIN_DB, "dB", "min")
    divider_sigma = unit_sigma(FEEDBACK_UNIT_AREA) / math.sqrt(2)
    add("gain error", "divider ratio, 3 sigma", 300 * divider_sigma, None, "%", "report")
    add("gain error", f"finite loop gain at {SPEC_GAIN_DB:g} dB", 100 * STAGE_GAIN / 10 ** (SPEC_GAIN_DB / 20), None, "%", "report")
    ideal_span = (2 ** BITS - 1) / 2 ** BITS
    add("gain error", "switch on-resistance", 100 * ((switch_levels[-1] - switch_levels[0]) / ideal_span - 1), None, "%", "report")

    # Output stage
    driven = {}
    for name in (*CORNERS, *CROSSINGS):
        settings = corner_settings(name)
        driven[name] = driven_current(settings["vdd"], resistor_factor(settings["res"], settings["temp"]))
    name, current = worst(driven, min)
    add("drive", f"driven device at code 0 (Mc, 3 x M6r), worst ({name})", current, MIN_DRIVEN_CURRENT, "mA", "min")
    add("drive", f"M6r alone at code 0, worst ({name})", current / 3, None, "mA", "report")
    falls = {}
    for name in (*CORNERS, *CROSSINGS):
        settings = corner_settings(name)
        slew = slew_rate(TAIL_CURRENT, MILLER_CAPACITANCE * (1 + MIM_CORNER[settings["cap"]]))
        falls[name] = fall_current(settings["vdd"], resistor_factor(settings["res"], settings["temp"]), slew)
    name, current = worst(falls, min)
    add("drive", f"M6 at the end of a falling full-scale step, worst ({name})", current, MIN_FALL_CURRENT, "mA", "min")
    add("drive", "M6 + Mc source at code 255, 1.62 V, res low, -40 C",
        source_current_high(1.62, resistor_factor("low", -40.0)), None, "mA", "report")

    # Headroom
    add("headroom", "V_SD(tail) + V_SG(pair) at 0.71 V, ss, -40 C", TAIL_VSD + PAIR_VSG_COLD, 0.91, "V", "max")
    add("headroom", "V_GS(NMOS loads) against 0.1 V + V_T(pair) - 50 mV, ff, 85 C",
        LOAD_VGS_HOT, VREFL + PAIR_VT_HOT - INPUT_MARGIN, "V", "max")

    # Noise at 85 C, input-referred, worst resistor corner
    factor_hot = max(resistor_factor(corner, NOISE_TEMPERATURE) for corner in SHEET_RESISTANCE)
    ladder_noise = thermal_noise_density(LADDER_UNIT * factor_hot, NOISE_TEMPERATURE)
    divider_noise = thermal_noise_density(FEEDBACK_UNIT * factor_hot / 2, NOISE_TEMPERATURE)
    pair_gm = PAIR_GMID["ff_hot"] * TAIL_CURRENT / 2
    load_ratio = LOAD_GMID / PAIR_GMID["ff_hot"]
    mirror_ratio = MIRROR_GMID / PAIR_GMID["ff_hot"]
    thermal = amplifier_thermal_noise(pair_gm, NOISE_TEMPERATURE, PAIR_GAMMA, load_ratio, LOAD_GAMMA,
                                      mirror_ratio, MIRROR_GAMMA)
    flicker = amplifier_flicker_noise(PAIR_FLICKER, PAIR_AREA, LOAD_FLICKER, LOAD_AREA, load_ratio,
                                      MIRROR_FLICKER, MIRROR_AREA, mirror_ratio)
    amplifier = root_sum_square(thermal, flicker)
    total = root_sum_square(ladder_noise, divider_noise, amplifier)
    add("noise", "ladder, Ru at res high (input)", ladder_noise, NOISE_SHARES["ladder"], "nV/rtHz", "max")
    add("noise", "divider, Rf_u || Rf_u at res high (input)", divider_noise, NOISE_SHARES["divider"], "nV/rtHz", "max")
    add("noise", "amplifier thermal, pair and loads (input)", thermal, None, "nV/rtHz", "report")
    add("noise", "amplifier flicker at 100 kHz (input)", flicker, None, "nV/rtHz", "report")
    add("noise", "amplifier (input)", amplifier, NOISE_SHARES["amplifier"], "nV/rtHz", "max")
    add("noise", "amplifier share left by the resistors (input)",
        math.sqrt(max((SPEC_NOISE / STAGE_GAIN) ** 2 - ladder_noise ** 2 - divider_noise ** 2, 0)), None, "nV/rtHz", "report")
    add("noise", "sum (input)", total, None, "nV/rtHz", "report")
    for item, value in (("ladder", ladder_noise), ("divider", divider_noise), ("amplifier", amplifier)):
        add("noise", f"{item} (output)", STAGE_GAIN * value, None, "nV/rtHz", "report")
    add("noise", "output, x 2", STAGE_GAIN * total, SPEC_NOISE, "nV/rtHz", "max")

    # Settling
    ladder_time = ladder_settling(LADDER_UNIT * resistor_factor("high", -40.0), LADDER_NODE_CAPACITANCE,
                                  PAIR_INPUT_CAPACITANCE)
    add("settling", "ladder RC to 0.5 LSB, res high, -40 C", ladder_time, SETTLING_SHARES["ladder"], "ns", "max")
    slews, gbws = {}, {}
    for name in CORNERS:
        settings = corner_settings(name)
        capacitance = MILLER_CAPACITANCE * (1 + MIM_CORNER[settings["cap"]])
        slews[name] = slew_rate(TAIL_CURRENT, capacitance)
        gbws[name] = gain_bandwidth(PAIR_GMID[name], TAIL_CURRENT, capacitance)
    name, slew = worst(slews, min)
    add("settling", f"internal slew I_tail / Cc, worst ({name})", slew, MIN_SLEW, "V/us", "min")
    slew_time = full_scale_step() / slew
    add("settling", f"slewing {full_scale_step():.3f} V, worst ({name})", slew_time, SETTLING_SHARES["slew"], "ns", "max")
    add("settling", "GBW at 85 C (ff_hot)", gbws["ff_hot"], MIN_GBW_HOT, "MHz", "min")
    name, gbw = worst(gbws, min)
    crossover = gbw / STAGE_GAIN
    linear = linear_settling(crossover)
    add("settling", f"loop crossover, worst ({name})", crossover, None, "MHz", "report")
    add("settling", "loop crossover, ss_cold (phase margin is checked there)", gbws["ss_cold"] / STAGE_GAIN, None, "MHz", "report")
    add("settling", f"linear, 6.24 tau x {REPLICA_SETTLING_FACTOR:g}", linear, SETTLING_SHARES["linear"], "ns", "max")
    settling = ladder_time + slew_time + linear
    add("settling", "margin left of 250 ns", SPEC_SETTLING - settling, SETTLING_SHARES["margin"], "ns", "min")

    # Supply current at mid-code, typical corner
    settings = corner_settings("tt")
    mid = STAGE_GAIN * (VREFL + 128 * (VREFH - VREFL) / 2 ** BITS)
    output_stage = SINK_CURRENT + mid / (2 * FEEDBACK_UNIT) - (settings["vdd"] / 2 - mid) / LOAD_RESISTANCE
    replica = (output_stage + FIRST_STAGE_CURRENT) / 3 + REPLICA_DUMMY_BRANCH
    replica_load = settings["vdd"] / (4 * REPLICA_LOAD)
    supply = output_stage + FIRST_STAGE_CURRENT + replica + replica_load + BIAS_CURRENT
    add("supply", f"supply current at mid-code, tt (target {SUPPLY_TARGET * 1e3:g} mA)", supply,
        SPEC_SUPPLY_CURRENT, "mA", "max")
    return lines


def format_lines(lines):
    rows = []
    group = None
    for line in lines:
        if line.group != group:
            rows.append("")
            rows.append(line.group)
            group = line.group
        scale = SCALE[line.unit]
        value = f"{line.value * scale:10.4g}"
        limit = "" if line.limit is None else ("<= " if line.kind == "max" else ">= ") + f"{line.limit * scale:.4g}"
        rows.append(f"  {line.item:<62} {value} {line.unit:<8} {limit:<12} {line.status}")
    return "\n".join(rows[1:])


def main():
    lines = budget_lines()
    print(f"rdac8 budget (LSB at the output {lsb_output() * 1e3:.3f} mV, full-scale step {full_scale_step():.4f} V)")
    print(format_lines(lines))
    over = [line for line in lines if line.status == "over"]
    print(f"\n{len(over)} of {sum(line.status != 'reported' for line in lines)} lines over their share")
    return 0


if __name__ == "__main__":
    sys.exit(main())
