import os
import subprocess
import sys

import numpy as np
import pytest

import linearity

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "post", "linearity.py")
CODES = np.arange(256)
LSB = 2 * 0.61 / 256
IDEAL = 0.2 + CODES * LSB


def write(path, vout, vrefl=0.1, vrefh=0.71):
    with open(path, "w") as handle:
        handle.write(" code vout vrefl vrefh\n")
        for code, value in zip(CODES, vout):
            handle.write(f" {code:.8e} {value:.12e} {vrefl:.8e} {vrefh:.8e}\n")
    return path


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_ideal_line_has_no_error():
    result = linearity.figures(os.path.join(CASES, "linearity_ideal.txt"))
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-5)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-5)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-5)


def test_one_shifted_code():
    vout = IDEAL.copy()
    vout[100] += 0.25 * LSB
    inl, dnl, _, _ = linearity.linearity(vout, 0.1, 0.71)
    assert inl[100] == pytest.approx(0.25)
    assert np.max(np.abs(np.delete(inl, 100))) == pytest.approx(0, abs=1e-9)
    assert dnl[99] == pytest.approx(0.25)
    assert dnl[100] == pytest.approx(-0.25)


def test_gain_error_is_removed_by_the_endpoint_line(tmp_path):
    result = linearity.figures(write(tmp_path / "gain.txt", 0.2 + 1.02 * CODES * LSB))
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(2.0)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("shift", [3e-3, -3e-3])
def test_offset_keeps_its_sign(tmp_path, shift):
    result = linearity.figures(write(tmp_path / "offset.txt", IDEAL + shift))
    assert result["offset_mv"] == pytest.approx(shift * 1e3)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-6)


def test_ideal_line_follows_the_references(tmp_path):
    lsb = 2 * 0.6 / 256
    result = linearity.figures(write(tmp_path / "refs.txt", 0.2 + CODES * lsb, vrefh=0.7))
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    result = linearity.figures(write(tmp_path / "refs.txt", 0.2 + CODES * lsb))
    assert result["gain_error_pct"] == pytest.approx(100 * (0.6 / 0.61 - 1))


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2)])
def test_worst_inl_and_dnl_in_both_orders(tmp_path, first, second):
    vout = IDEAL.copy()
    vout[50] += first * LSB
    vout[150] += second * LSB
    result = linearity.figures(write(tmp_path / "two.txt", vout))
    assert result["inl_lsb"] == pytest.approx(0.35)
    assert result["dnl_lsb"] == pytest.approx(0.35)


def test_script_prints_every_figure(tmp_path):
    vout = IDEAL.copy()
    vout[128] -= 0.4 * LSB
    done = run(write(tmp_path / "linearity.txt", vout))
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["inl_lsb"]) == pytest.approx(0.4, rel=1e-5)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.4, rel=1e-5)
    assert set(printed) == {"inl_lsb", "dnl_lsb", "offset_mv", "gain_error_pct"}


def test_script_reads_the_run_folder(tmp_path):
    write(tmp_path / "linearity.txt", IDEAL)
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["inl_lsb"]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name", ["linearity_garbled.txt", "linearity_short.txt", "none.txt"])
def test_bad_files_fail_without_figures(name):
    done = run(os.path.join(CASES, name))
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_non_finite_value_fails(tmp_path):
    vout = IDEAL.copy()
    vout[100] = np.nan
    with pytest.raises(SystemExit):
        linearity.figures(write(tmp_path / "nan.txt", vout))


def test_codes_out_of_order_fail(tmp_path):
    path = write(tmp_path / "order.txt", IDEAL)
    lines = open(path).read().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        linearity.figures(path)


def test_falling_or_flat_output_fails(tmp_path):
    with pytest.raises(SystemExit):
        linearity.figures(write(tmp_path / "fall.txt", IDEAL[::-1]))
    with pytest.raises(SystemExit):
        linearity.figures(write(tmp_path / "flat.txt", np.full(256, 0.8)))
