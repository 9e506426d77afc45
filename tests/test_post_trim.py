import numpy as np
import pytest

import trim


def write_steps(folder, criterion):
    lines = ["trim criterion"] + [f"{code} {value:.9e}" for code, value in enumerate(criterion)]
    (folder / trim.STEPS_FILE).write_text("\n".join(lines) + "\n")


def write_log(folder, low="-0.0049", high="0.0055"):
    (folder / trim.LOG_FILE).write_text(f"Note: something\natest_leak_low_na = {low}\natest_leak_high_na = {high}\n")


def test_even_steps_read_one(tmp_path):
    write_steps(tmp_path, -0.03 + 0.002 * np.arange(32))
    write_log(tmp_path)
    result = trim.figures("steps", tmp_path)
    assert result["step_min_ratio"] == pytest.approx(1.0)
    assert result["step_max_ratio"] == pytest.approx(1.0)
    assert result["step_mean_mv"] == pytest.approx(2.0)
    assert result["criterion_code15_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_falling_criterion_has_a_negative_mean_and_even_ratios(tmp_path):
    write_steps(tmp_path, 0.03 - 0.002 * np.arange(32))
    write_log(tmp_path)
    result = trim.figures("steps", tmp_path)
    assert result["step_mean_mv"] == pytest.approx(-2.0)
    assert result["step_min_ratio"] == pytest.approx(1.0)


def test_reversed_bits_read_as_a_step_backwards(tmp_path):
    # bit 0 switching the 16-step pair and so on: code k gives the bit-reversed k steps
    reversed_codes = [int(f"{code:05b}"[::-1], 2) for code in range(32)]
    write_steps(tmp_path, 0.002 * np.array(reversed_codes))
    write_log(tmp_path)
    result = trim.figures("steps", tmp_path)
    assert result["step_min_ratio"] < 0
    assert result["step_max_ratio"] > 2


def test_one_doubled_step_reads_two(tmp_path):
    # one step of two units at 15 to 16 among thirty of one
    criterion = np.concatenate(([0.0], np.cumsum([1.0] * 15 + [2.0] + [1.0] * 15))) * 0.002 * 31 / 32
    write_steps(tmp_path, criterion)
    write_log(tmp_path)
    result = trim.figures("steps", tmp_path)
    assert result["step_max_ratio"] == pytest.approx(2 * 31 / 32)
    assert result["step_min_ratio"] == pytest.approx(31 / 32)


@pytest.mark.parametrize("low, high", [("-0.3", "2.5"), ("-2.5", "0.3")])
def test_leakage_takes_the_larger_magnitude_in_either_order(tmp_path, low, high):
    write_steps(tmp_path, 0.002 * np.arange(32))
    write_log(tmp_path, low, high)
    assert trim.figures("leakage", tmp_path)["atest_leak_na"] == pytest.approx(2.5)


def test_missing_codes_fail(tmp_path):
    write_steps(tmp_path, 0.002 * np.arange(31))
    write_log(tmp_path)
    with pytest.raises(SystemExit):
        trim.figures("steps", tmp_path)


def test_missing_leakage_reading_fails(tmp_path):
    write_steps(tmp_path, 0.002 * np.arange(32))
    (tmp_path / trim.LOG_FILE).write_text("atest_leak_low_na = 0.1\n")
    with pytest.raises(SystemExit):
        trim.figures("leakage", tmp_path)


def test_garbled_leakage_reading_fails(tmp_path):
    write_steps(tmp_path, 0.002 * np.arange(32))
    write_log(tmp_path, high="nan-ish")
    with pytest.raises(SystemExit):
        trim.figures("leakage", tmp_path)


def test_garbled_steps_fail(tmp_path):
    (tmp_path / trim.STEPS_FILE).write_text("trim criterion\n0 0.1\n1 oops\n")
    write_log(tmp_path)
    with pytest.raises(SystemExit):
        trim.figures("steps", tmp_path)


def test_leakage_part_needs_no_steps_and_steps_part_no_log(tmp_path):
    write_log(tmp_path, "-0.2", "0.1")
    assert trim.figures("leakage", tmp_path) == {"atest_leak_na": pytest.approx(0.2)}
    with pytest.raises(SystemExit):
        trim.figures("steps", tmp_path)


def test_missing_log_fails_for_leakage(tmp_path):
    write_steps(tmp_path, 0.002 * np.arange(32))
    with pytest.raises(SystemExit):
        trim.figures("leakage", tmp_path)


def test_unknown_part_fails(tmp_path):
    write_steps(tmp_path, 0.002 * np.arange(32))
    write_log(tmp_path)
    with pytest.raises(SystemExit):
        trim.figures("both", tmp_path)
