import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.post import codes  # noqa: E402

CASES = ROOT / "tests" / "cases"


def worst(name, count=16):
    return codes.worst_lsb(*codes.load(str(CASES / name), count))


def test_perfect_line_gives_zero():
    assert worst("codes_line.txt") == pytest.approx(0, abs=1e-6)


def test_moved_sample_gives_its_distance():
    # code 128 sits 0.3 LSB above the line
    assert worst("codes_moved.txt") == pytest.approx(0.3, abs=1e-3)


def test_gain_and_offset_are_removed():
    assert worst("codes_gain_offset.txt") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("name", ["codes_two_errors.txt", "codes_two_errors_swapped.txt"])
def test_larger_error_wins_in_either_order(name):
    # +0.2 LSB and -0.45 LSB on two codes, then the other way round
    assert worst(name) == pytest.approx(0.45, abs=1e-3)


def test_repeated_end_codes_are_averaged():
    sequence = np.array([0, 255, 0, 128])
    lsb = 0.005
    volts = 0.2 + sequence * lsb
    volts[2] += 0.2 * lsb
    # the line starts 0.1 LSB up, so both code-0 samples are 0.1 LSB off and code 128 is 0.05 LSB low
    assert codes.worst_lsb(sequence, volts) == pytest.approx(0.1, abs=1e-3)


def test_main_prints_the_figure(capsys):
    codes.main(["--count", "16", str(CASES / "codes_moved.txt")])
    assert capsys.readouterr().out.strip() == "worst_lsb = 0.3000"


@pytest.mark.parametrize(
    "name, count",
    [
        ("codes_missing.txt", 16),
        ("codes_garbled.txt", 16),
        ("codes_short.txt", 16),
        ("codes_line.txt", 256),
        ("codes_no_full_scale.txt", 16),
        ("codes_falling.txt", 16),
    ],
)
def test_bad_input_fails(name, count, capsys):
    with pytest.raises(SystemExit) as stop:
        codes.main(["--count", str(count), str(CASES / name)])
    assert stop.value.code not in (0, None)
    assert "worst_lsb" not in capsys.readouterr().out


def test_missing_code_zero_fails():
    with pytest.raises(SystemExit):
        codes.worst_lsb(np.array([1, 128, 255]), np.array([0.205, 0.84, 1.475]))
