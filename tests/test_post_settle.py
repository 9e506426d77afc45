import numpy as np
import pytest

import settle

LSB = 1.22 / 256


def response(time, rise_tau, fall_tau, low=0.2, high=1.42):
    out = np.full_like(time, low)
    up = (time >= settle.RISE_AT) & (time < settle.FALL_AT)
    out[up] = high - (high - low) * np.exp(-(time[up] - settle.RISE_AT) / rise_tau)
    down = time >= settle.FALL_AT
    start = out[up][-1]
    out[down] = low + (start - low) * np.exp(-(time[down] - settle.FALL_AT) / fall_tau)
    return out


def write(folder, time, out, m6=None):
    """settle.txt and settle_devices.txt; m6: the current of each finger."""
    m6 = [np.full_like(time, -2e-4)] if m6 is None else m6
    with open(folder / "settle.txt", "w") as handle:
        handle.write(" time v(code) v(out)\n")
        for row in zip(time, np.zeros_like(time), out):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / "settle_devices.txt", "w") as handle:
        handle.write(" time " + " ".join(f"m6_id_{index}" for index in range(len(m6))) + "\n")
        for row in zip(time, *m6):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(folder):
    return settle.figures(folder / "settle.txt", folder / "settle_devices.txt")


TIME = np.arange(settle.RISE_AT - 0.3e-6, settle.END_AT + 1e-12, 0.1e-9)
COARSE = np.arange(settle.RISE_AT - 0.3e-6, settle.END_AT + 1e-12, 2e-9)


def expected(tau, step=1.22):
    return tau * np.log(step / (0.5 * LSB))


# At 2 ns apart, a figure taken at a sample instead of interpolated would be off by up to 2 ns.
@pytest.mark.parametrize("time", [TIME, COARSE], ids=["fine", "coarse"])
def test_exponential_settling_time(tmp_path, time):
    write(tmp_path, time, response(time, 12e-9, 17e-9))
    result = figures(tmp_path)
    assert result["rise_ns"] == pytest.approx(expected(12e-9) * 1e9, abs=0.2)
    assert result["fall_ns"] == pytest.approx(expected(17e-9) * 1e9, abs=0.2)
    assert result["rise_slew_ns"] == pytest.approx(12 * np.log(10), abs=0.2)
    assert result["fall_slew_ns"] == pytest.approx(17 * np.log(10), abs=0.2)
    assert result["fall_linear_ns"] == pytest.approx(result["fall_ns"] - 17 * np.log(10), abs=0.2)


def test_rise_and_fall_are_not_swapped(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    write(tmp_path / "a", TIME, response(TIME, 10e-9, 20e-9))
    write(tmp_path / "b", TIME, response(TIME, 20e-9, 10e-9))
    first = figures(tmp_path / "a")
    second = figures(tmp_path / "b")
    assert first["rise_ns"] == pytest.approx(expected(10e-9) * 1e9, rel=0.01)
    assert first["fall_ns"] == pytest.approx(expected(20e-9) * 1e9, rel=0.01)
    assert second["rise_ns"] == pytest.approx(expected(20e-9) * 1e9, rel=0.01)
    assert second["fall_ns"] == pytest.approx(expected(10e-9) * 1e9, rel=0.01)


def test_late_ringing_counts(tmp_path):
    out = response(TIME, 10e-9, 10e-9)
    late = (TIME > settle.RISE_AT + 300e-9) & (TIME < settle.RISE_AT + 310e-9)
    out[late] += 2 * LSB
    write(tmp_path, TIME, out)
    assert figures(tmp_path)["rise_ns"] == pytest.approx(310, abs=1)


def test_smallest_m6_current_in_the_fall(tmp_path):
    m6 = np.full_like(TIME, -2e-4)
    m6[(TIME > settle.FALL_AT + 50e-9) & (TIME < settle.FALL_AT + 60e-9)] = -4e-5
    m6[TIME < settle.FALL_AT] = -1e-5
    # a second finger with its ends swapped, so its current comes with the other sign
    other = np.full_like(TIME, 1e-4)
    write(tmp_path, TIME, response(TIME, 10e-9, 10e-9), [m6, other])
    assert figures(tmp_path)["m6_fall_min_ma"] == pytest.approx(0.14)


def test_no_step_fails(tmp_path):
    write(tmp_path, TIME, np.full_like(TIME, 0.8))
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        figures(tmp_path)
    write(tmp_path, TIME, response(TIME, 10e-9, 10e-9))
    (tmp_path / "settle_devices.txt").unlink()
    with pytest.raises(SystemExit):
        figures(tmp_path)
    write(tmp_path, TIME, response(TIME, 10e-9, 10e-9))
    (tmp_path / "settle.txt").write_text(" time v(code) v(out)\n 1e-6 0 x\n")
    with pytest.raises(SystemExit):
        figures(tmp_path)
    write(tmp_path, TIME, response(TIME, 10e-9, 10e-9))
    (tmp_path / "settle_devices.txt").write_text(" time im6\n" + "1e-6 1e-4\n" * 200)
    with pytest.raises(SystemExit):
        figures(tmp_path)


def test_device_file_of_another_time_axis_fails(tmp_path):
    write(tmp_path, TIME, response(TIME, 10e-9, 10e-9))
    with open(tmp_path / "settle_devices.txt", "w") as handle:
        handle.write(" time m6_id_0\n")
        for time in TIME[::2]:
            handle.write(f"{time:.12e} -2e-4\n")
    with pytest.raises(SystemExit):
        figures(tmp_path)


def bumped(time, up, down, width=20e-9):
    """Exponential steps with a bump of the given height past the final value 200 ns after each
    edge, where the exponential has settled to within a nanovolt."""
    out = response(time, 10e-9, 10e-9)
    for edge, height in ((settle.RISE_AT, up), (settle.FALL_AT, -down)):
        out += height * np.exp(-(((time - edge - 200e-9) / width) ** 2))
    return out


@pytest.mark.parametrize("up, down", [(0.087, 0.01), (0.01, 0.087)])
def test_overshoot_takes_the_larger_step_in_either_order(tmp_path, up, down):
    write(tmp_path, TIME, bumped(TIME, 1.22 * up, 1.22 * down))
    result = figures(tmp_path)
    assert result["rise_overshoot_mv"] == pytest.approx(1220 * up, rel=0.01)
    assert result["fall_overshoot_mv"] == pytest.approx(1220 * down, rel=0.01)
    assert result["overshoot_mv"] == pytest.approx(1220 * 0.087, rel=0.01)
    assert result["overshoot_pct"] == pytest.approx(8.7, rel=0.01)


def test_exponential_steps_have_no_overshoot(tmp_path):
    write(tmp_path, TIME, response(TIME, 12e-9, 17e-9))
    result = figures(tmp_path)
    assert result["overshoot_mv"] < 1e-6
    assert result["rise_overshoot_mv"] < 1e-6
