"""Parameters of the rdac8 model (model/rdac8.va) from block simulations of the circuit."""
import math

import numpy as np

BITS = 8
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
LOAD_OHM = 1e3
LOAD_FARAD = 10e-12
MAX_SUPERPOSITION_LSB = 0.5
MAX_DIVIDER_SPREAD = 1e-3


def fail(message):
    raise SystemExit(f"model: {message}")


def finite(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            fail(f"{name}: empty or non-finite values")


def ladder(codes, vin, vrefl, vrefh):
    """Ladder output at code 0 and each bit's step, as shares of vrefh - vrefl.

    codes, vin: the operating points at every code of CODES. Also gives how far code 255 lies from
    the sum of the single bits, in LSB, which must be small for the weights to describe the ladder.
    """
    codes = np.asarray(codes, dtype=float)
    vin = np.asarray(vin, dtype=float)
    finite("ladder", codes, vin)
    if len(codes) != len(vin) or sorted(codes.tolist()) != sorted(float(code) for code in CODES):
        fail(f"ladder: the codes {codes.tolist()} are not {list(CODES)}")
    span = vrefh - vrefl
    if not span > 0:
        fail(f"ladder: no span between vrefl {vrefl} V and vrefh {vrefh} V")
    at = dict(zip(codes.astype(int).tolist(), vin))

    weights = [(at[1 << bit] - at[0]) / span for bit in range(BITS)]
    if weights[0] <= 0:
        fail(f"ladder: bit 0 moves the output by {weights[0] * span * 1e3:.4g} mV")
    # A leg drawn a fifth short still passes, so its error reaches the model; two bits swapped
    # give ratios of 0.5 and 4.
    for bit in range(1, BITS):
        ratio = weights[bit] / weights[bit - 1]
        if not 1.25 < ratio < 3.2:
            fail(f"ladder: bit {bit} weighs {ratio:.3g} times bit {bit - 1}")
    lsb = span / 2**BITS
    superposition = (at[255] - at[0] - span * sum(weights)) / lsb
    if abs(superposition) > MAX_SUPERPOSITION_LSB:
        fail(f"ladder: code 255 lies {superposition:.3g} LSB off the sum of its bits")
    return {"offset": (at[0] - vrefl) / span, "weights": weights, "superposition_lsb": superposition}


def divider(out, feedback):
    """out over the feedback tap, which a resistive divider holds at every code."""
    out = np.asarray(out, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    finite("divider", out, feedback)
    if len(out) != len(feedback) or np.any(feedback <= 0):
        fail("divider: no feedback voltage to divide by")
    ratio = out / feedback
    spread = np.ptp(ratio) / np.mean(ratio)
    if spread > MAX_DIVIDER_SPREAD:
        fail(f"divider: the ratio moves by {spread * 100:.3g} % with the code")
    mean = float(np.mean(ratio))
    if not 1.5 < mean < 2.5:
        fail(f"divider: ratio {mean:.4g} is no gain of about two")
    return mean


def load_impedance(frequency):
    return 1 / (1 / LOAD_OHM + 2j * math.pi * np.asarray(frequency) * LOAD_FARAD)


def equivalent_loop(closed, ratio):
    """Loop gain of one amplifier in a feedback of 1 / ratio that gives this closed-loop out / vin.

    The replica's injection is a path of its own beside the main loop, so the main loop's gain
    alone would leave it out. The amplifier A = H / (1 - H / ratio) holds both.
    """
    closed = np.asarray(closed)
    finite("closed loop", np.abs(closed))
    return (closed / ratio) / (1 - closed / ratio)


def crossover(frequency, loop):
    """Frequency where |T| first falls through one, and the phase margin there.

    The phase is unwrapped from its value at the lowest frequency, where an amplifier past its
    dominant pole lags by 90 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop)
    finite("loop", frequency, np.abs(loop))
    if len(frequency) != len(loop) or len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        fail("loop: the sweep is short or does not rise")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        fail("loop: gain below one at the lowest frequency")
    if not -180 < phase[0] < 0:
        fail(f"loop: phase {phase[0]:.4g} deg at the lowest frequency")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(falls) == 0:
        fail("loop: the gain never falls through one")
    k = falls[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    at_hz = float(np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))))
    return at_hz, float(180 + phase[k] + share * (phase[k + 1] - phase[k]))


def at_frequency(frequency, values, target):
    """Complex values interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= target <= frequency[-1]:
        fail(f"{target:.4g} Hz lies outside the sweep or the sweep does not rise")
    position = np.log(target)
    axis = np.log(frequency)
    return np.interp(position, axis, np.real(values)) + 1j * np.interp(position, axis, np.imag(values))


def output_resistance(frequency, closed_impedance, loop, at_hz):
    """Amplifier's own output resistance at at_hz, from the closed-loop output impedance.

    Blackman's relation gives the impedance with the loop dead, Z_cl (1 + T), which is the
    amplifier's output in parallel with the load.
    """
    finite("output impedance", np.abs(closed_impedance), np.abs(loop))
    dead = at_frequency(frequency, np.asarray(closed_impedance) * (1 + np.asarray(loop)), at_hz)
    own = 1 / (1 / dead - 1 / load_impedance(at_hz))
    if not np.isfinite(own) or own.real <= 0:
        fail(f"output resistance: {own:.4g} Ohm at {at_hz:.4g} Hz")
    return float(own.real)


def loaded_share(frequency, rout):
    """out over the amplifier's internal voltage, for the bench's load behind rout."""
    load = load_impedance(frequency)
    return load / (load + rout)


def two_pole(crossover_hz, margin_deg, rout, ratio, gain):
    """Gain-bandwidth and second pole (Hz) of the model's amplifier, unloaded, so that its loop
    in the bench crosses one at crossover_hz with margin_deg.

    The model's loop is (gain / ratio) / ((1 + s / p1) (1 + s / p2)) times the load's share,
    with p1 = gbw / gain.
    """
    if not 0 < margin_deg < 180:
        fail(f"two-pole fit: phase margin {margin_deg:.4g} deg")
    share = complex(loaded_share(crossover_hz, rout))
    lag = -math.degrees(math.atan2(share.imag, share.real))
    gbw = crossover_hz * ratio / abs(share)
    for _ in range(100):
        first_lag = math.degrees(math.atan(crossover_hz * gain / gbw))
        second_lag = 180 - margin_deg - first_lag - lag
        if not 0 < second_lag < 90:
            fail(f"two-pole fit: {margin_deg:.4g} deg of margin at {crossover_hz:.4g} Hz needs "
                 f"{second_lag:.4g} deg from the second pole")
        pole2 = crossover_hz / math.tan(math.radians(second_lag))
        room = (gain / ratio) * abs(share) / math.hypot(1, crossover_hz / pole2)
        if room <= 1:
            fail(f"two-pole fit: a DC gain of {gain:.4g} cannot reach {crossover_hz:.4g} Hz")
        updated = crossover_hz * gain / math.sqrt(room**2 - 1)
        if abs(updated / gbw - 1) < 1e-12:
            break
        gbw = updated
    return gbw, pole2


def slope(time, out, start, stop, low=0.2, high=0.8):
    """Mean rate of a step between low and high shares of it (V/s, signed with the step)."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    finite("step", time, out)
    if len(time) != len(out) or np.any(np.diff(time) < 0) or time[0] > start or time[-1] < stop:
        fail(f"step: the time axis does not span {start:.4g} s to {stop:.4g} s")
    window = (time >= start) & (time <= stop)
    t, v = time[window], out[window]
    initial = np.interp(start, time, out)
    step = np.interp(stop, time, out) - initial
    if abs(step) < 0.5:
        fail(f"step: no full-scale step after {start:.4g} s ({step:.4g} V)")
    progress = (v - initial) / step
    times = []
    for share in (low, high):
        reached = np.flatnonzero(progress >= share)
        if len(reached) == 0 or reached[0] == 0:
            fail(f"step: the step after {start:.4g} s never crosses {share:.0%}")
        k = reached[0]
        times.append(np.interp(share, progress[k - 1:k + 1], t[k - 1:k + 1]))
    return (high - low) * step / (times[1] - times[0])


def slew_rates(time, out, rise_at, fall_at, stop):
    """20 % to 80 % rates of the rising step at rise_at and the falling one at fall_at (V/s)."""
    rise = slope(time, out, rise_at, fall_at)
    fall = slope(time, out, fall_at, stop)
    if rise <= 0 or fall >= 0:
        fail(f"step: the step at {rise_at:.4g} s does not rise or the one at {fall_at:.4g} s does not fall")
    return rise, -fall


def corner_capacitance(frequency, response, resistance):
    """Capacitance that puts a single pole with resistance where |response| has fallen by 3 dB
    from its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    finite("corner", frequency, magnitude)
    if len(frequency) != len(magnitude) or np.any(np.diff(frequency) <= 0) or not resistance > 0:
        fail("corner: unusable sweep or resistance")
    relative = magnitude / magnitude[0]
    falls = np.flatnonzero((relative[:-1] > 2**-0.5) & (relative[1:] <= 2**-0.5))
    if len(falls) == 0:
        fail("corner: the response never falls by 3 dB")
    k = falls[0]
    share = (relative[k] - 2**-0.5) / (relative[k] - relative[k + 1])
    corner_hz = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
    return 1 / (2 * math.pi * corner_hz * resistance)


def step_error_lsb(time, reference, trial, windows, lsb):
    """RMS difference (LSB) of two responses about their own final values, over each window from
    the reference's 90 % point to the window's end; windows: (start, stop) of each step."""
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    trial = np.asarray(trial, dtype=float)
    finite("step error", time, reference, trial)
    squares = []
    for start, stop in windows:
        initial = np.interp(start, time, reference)
        final = np.interp(stop, time, reference)
        window = (time >= start) & (time <= stop)
        progress = (reference[window] - initial) / (final - initial)
        late = np.flatnonzero(progress >= 0.9)
        if len(late) == 0:
            fail(f"step error: the reference never reaches 90 % after {start:.4g} s")
        t = time[window][late[0]:]
        difference = (reference[window][late[0]:] - final) - (trial[window][late[0]:] - np.interp(stop, time, trial))
        squares.append(np.trapezoid(difference**2, t) / (t[-1] - t[0]))
    return math.sqrt(np.mean(squares)) / lsb


def best(trials, errors):
    """Index of the trial of least error; a trial that never settles carries an infinite one."""
    errors = np.asarray(errors, dtype=float)
    if len(trials) != len(errors) or not np.any(np.isfinite(errors)) or np.any(np.isnan(errors)):
        fail("trials: no usable error")
    return int(np.argmin(errors))


def internal_gain(effective_db, rout):
    """Unloaded DC gain whose share across the 1 kOhm load is the effective gain."""
    if not np.isfinite(effective_db) or effective_db <= 0:
        fail(f"effective gain {effective_db} dB")
    return 10 ** (effective_db / 20) * (LOAD_OHM + rout) / LOAD_OHM


def internal_slew(rate, rout):
    """Internal slew rate that moves out at rate into the load (the 10 pF takes no share on a ramp)."""
    return rate * (LOAD_OHM + rout) / LOAD_OHM


def ladder_linearity(offset, weights):
    """Largest |INL| against the endpoint line and largest |DNL| (LSB) of a ladder whose output
    at each code is offset plus the weights of its set bits."""
    weights = np.asarray(weights, dtype=float)
    finite("linearity", weights, np.array([offset]))
    if len(weights) != BITS:
        fail(f"linearity: {len(weights)} weights for {BITS} bits")
    codes = np.arange(2**BITS)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    level = offset + bits @ weights
    lsb = (level[-1] - level[0]) / (2**BITS - 1)
    if not lsb > 0:
        fail("linearity: the ladder does not rise from code 0 to the last code")
    inl = (level - level[0]) / lsb - codes
    dnl = np.diff(level) / lsb - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def section_impedance(frequency, first_ohm, first_farad, second_ohm, second_farad):
    """Output impedance of two RC sections from an ideal source: first_ohm into first_farad to
    ground, then second_ohm into second_farad at the output."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    inner = second_ohm + first_ohm / (1 + s * first_ohm * first_farad)
    return 1 / (s * second_farad + 1 / inner)


def source_sections(frequency, impedance, low=1e5, high=3e8):
    """Two RC sections whose output impedance follows a ladder's from low to high (Hz).

    The resistances add up to the impedance at the lowest frequency. The split and the two
    capacitances come from a grid on log|Z| and phase, then a finer grid about its best.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance)
    finite("source impedance", frequency, np.abs(impedance))
    if len(frequency) != len(impedance) or np.any(np.diff(frequency) <= 0):
        fail("source impedance: the sweep does not rise")
    band = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] < high or np.count_nonzero(band) < 20:
        fail(f"source impedance: the sweep does not cover {low:.3g} Hz to {high:.3g} Hz")
    total = float(impedance[0].real)
    if not total > 0 or abs(impedance[0].imag) > 1e-3 * total:
        fail(f"source impedance: {impedance[0]:.4g} Ohm at the lowest frequency is no resistance")
    relative = np.abs(impedance[band]) / total
    if relative[-1] > 0.9:
        fail("source impedance: no capacitance shows in the sweep")

    s = 2j * math.pi * frequency[band]
    target = impedance[band]

    def grid_best(shares, firsts, seconds):
        """(error, share, first, second) of least error, the earlier point on a tie."""
        found = None
        for share in shares:
            inner = (1 - share) * total + share * total / (1 + s * (share * total) * firsts[:, None])
            trial = 1 / (s * seconds[:, None] + 1 / inner[:, None, :])
            errors = np.sum(np.abs(np.log(trial / target)) ** 2, axis=-1)
            first, second = np.unravel_index(np.argmin(errors), errors.shape)
            if found is None or errors[first, second] < found[0]:
                found = (float(errors[first, second]), share, firsts[first], seconds[second])
        return found

    # the capacitances from the sweep's corner, whatever the resistance
    corner = corner_capacitance(frequency, impedance, total)
    farads = corner * np.geomspace(0.01, 20, 60)
    best_point = grid_best(np.linspace(0.05, 0.95, 19), farads, farads)
    for _ in range(2):
        _, share, first, second = best_point
        best_point = grid_best(np.clip(share + np.linspace(-0.05, 0.05, 11), 0.01, 0.99),
                               first * np.geomspace(0.8, 1.25, 15), second * np.geomspace(0.8, 1.25, 15))
    residual, share, first, second = best_point
    rms = math.sqrt(residual / np.count_nonzero(band))
    if rms > 0.05:
        fail(f"source impedance: two sections leave {rms:.3g} of log error")
    return share * total, first, (1 - share) * total, second


def source_drive(time, open_circuit, first_ohm, first_farad, second_ohm, second_farad, step=0.1e-9):
    """Source voltage on a grid of step (s) that gives open_circuit at the output of the two RC
    sections, unloaded: u = v + a1 dv/dt + a2 d2v/dt2."""
    time = np.asarray(time, dtype=float)
    open_circuit = np.asarray(open_circuit, dtype=float)
    finite("open-circuit step", time, open_circuit)
    if len(time) != len(open_circuit) or len(time) < 10 or np.any(np.diff(time) <= 0):
        fail("open-circuit step: the time axis does not rise")
    for value in (first_ohm, first_farad, second_ohm, second_farad):
        if not value > 0:
            fail("open-circuit step: a section value is not positive")
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    level = np.interp(grid, time, open_circuit)
    slope = np.gradient(level, grid)
    curve = np.gradient(slope, grid)
    first = first_ohm * first_farad + second_ohm * second_farad + first_ohm * second_farad
    second = first_ohm * first_farad * second_ohm * second_farad
    return grid, level + first * slope + second * curve


def thin(time, values, tolerance):
    """Indices of the points that a piecewise-linear source needs to stay within tolerance."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    finite("thinning", time, values)
    kept = [0]
    for index in range(1, len(time) - 1):
        start = kept[-1]
        span = slice(start, index + 2)
        line = values[start] + (values[index + 1] - values[start]) * (time[span] - time[start]) / (time[index + 1] - time[start])
        if np.max(np.abs(line - values[span])) > tolerance:
            kept.append(index)
    kept.append(len(time) - 1)
    return kept
