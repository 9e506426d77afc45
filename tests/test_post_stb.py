import numpy as np
import pytest

import stb

FREQUENCY = np.logspace(3, 9, 121)


def loop(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def write_loop(folder, name, code, gain, output_admittance=1.0, input_admittance=0.01):
    """Tian data of a loop with gain = Y12 / (Y11 + Y22), unilateral, Y21 = 0."""
    transfer = gain * (output_admittance + input_admittance)
    total = output_admittance + transfer + input_admittance
    tap_v = -(transfer + input_admittance) / total
    input_v = tap_v + 1
    probe_i = -input_admittance / total
    with open(folder / f"stb_{name}_{code}_v.txt", "w") as handle:
        for row in zip(FREQUENCY, tap_v.real, tap_v.imag, input_v.real, input_v.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / f"stb_{name}_{code}_i.txt", "w") as handle:
        for row in zip(FREQUENCY, probe_i.real, probe_i.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def expected_margin(dc_gain, pole1, pole2):
    magnitude = np.abs(loop(FREQUENCY, dc_gain, pole1, pole2))
    fine = np.logspace(3, 9, 200001)
    crossover = fine[np.argmin(np.abs(np.abs(loop(fine, dc_gain, pole1, pole2)) - 1))]
    return 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2)), crossover


CASES = (stb.RESET_TRIM,) + stb.TRIM_ENDS


def fill(folder, margins, cases=CASES, tester=True):
    """Second pole per code chosen to give roughly the margins asked for, in every case."""
    for case in cases:
        for name in stb.LOOPS:
            for code, pole2 in zip(stb.CODES, margins):
                write_loop(folder, name, f"{case}_{code}", loop(FREQUENCY, 1000, 1e4, pole2))
    if tester:
        for code, pole2 in zip(stb.CODES, margins):
            write_loop(folder, "main", f"{stb.TESTER}_{code}", loop(FREQUENCY, 1000, 1e4, pole2))


def test_known_two_pole_margin(tmp_path):
    fill(tmp_path, (1e7, 1e7, 1e7))
    result = stb.figures(tmp_path)
    margin, crossover = expected_margin(1000, 1e4, 1e7)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["main_ugf_code128_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
    assert 40 < margin < 60


def test_worst_code_is_taken_in_either_order(tmp_path):
    fill(tmp_path, (3e7, 5e6, 3e7))
    first = stb.figures(tmp_path)
    fill(tmp_path, (5e6, 3e7, 3e7))
    second = stb.figures(tmp_path)
    worst, _ = expected_margin(1000, 1e4, 5e6)
    assert first["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert second["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert first["main_pm_code0_deg"] < first["main_pm_code128_deg"]
    assert second["main_pm_code128_deg"] < second["main_pm_code0_deg"]


def test_unstable_sign_reads_as_a_low_margin(tmp_path):
    fill(tmp_path, (1e7, 1e7, 1e7))
    for name in stb.LOOPS:
        for code in stb.CODES:
            write_loop(tmp_path, name, f"{stb.RESET_TRIM}_{code}", -loop(FREQUENCY, 1000, 1e4, 1e7))
    assert stb.figures(tmp_path)["pm_deg"] < 0


def test_trim_ends_take_the_worse_end_in_either_order(tmp_path):
    fill(tmp_path, (3e7, 3e7, 3e7))
    fill(tmp_path, (5e6, 3e7, 3e7), cases=(stb.TRIM_ENDS[0],), tester=False)
    first = stb.figures(tmp_path)
    fill(tmp_path, (3e7, 3e7, 3e7))
    fill(tmp_path, (3e7, 3e7, 5e6), cases=(stb.TRIM_ENDS[1],), tester=False)
    second = stb.figures(tmp_path)
    worst, _ = expected_margin(1000, 1e4, 5e6)
    best, _ = expected_margin(1000, 1e4, 3e7)
    for result in (first, second):
        assert result["pm_trim_ends_deg"] == pytest.approx(worst, abs=0.3)
        assert result["replica_pm_trim_ends_deg"] == pytest.approx(worst, abs=0.3)
        # the locked rows stay at the reset code
        assert result["pm_deg"] == pytest.approx(best, abs=0.3)
    assert first["main_pm_trim0_code128_deg"] < first["main_pm_trim31_code128_deg"]
    assert second["main_pm_trim31_code255_deg"] < second["main_pm_trim0_code255_deg"]


def test_tester_margin_is_the_main_loop_with_the_meter(tmp_path):
    fill(tmp_path, (3e7, 3e7, 3e7))
    for code, pole2 in zip(stb.CODES, (3e7, 2e6, 3e7)):
        write_loop(tmp_path, "main", f"{stb.TESTER}_{code}", loop(FREQUENCY, 1000, 1e4, pole2))
    result = stb.figures(tmp_path)
    assert result["pm_tester_deg"] == pytest.approx(expected_margin(1000, 1e4, 2e6)[0], abs=0.3)
    assert result["pm_tester_deg"] < result["pm_deg"]


def test_missing_tester_run_fails(tmp_path):
    fill(tmp_path, (1e7, 1e7, 1e7), tester=False)
    with pytest.raises(SystemExit):
        stb.figures(tmp_path)


def test_missing_run_fails(tmp_path):
    fill(tmp_path, (1e7, 1e7, 1e7))
    (tmp_path / f"stb_replica_{stb.RESET_TRIM}_255_i.txt").unlink()
    with pytest.raises(SystemExit):
        stb.figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    fill(tmp_path, (1e7, 1e7, 1e7))
    (tmp_path / f"stb_main_{stb.RESET_TRIM}_0_v.txt").write_text("1e3 0.5\n2e3 oops\n")
    with pytest.raises(SystemExit):
        stb.figures(tmp_path)


def fill_gains(folder, gains):
    """Low-frequency loop gain per code in CODES order at the reset code, the same poles everywhere."""
    fill(folder, (1e7, 1e7, 1e7))
    for name in stb.LOOPS:
        for code, dc_gain in zip(stb.CODES, gains):
            write_loop(folder, name, f"{stb.RESET_TRIM}_{code}", loop(FREQUENCY, dc_gain, 1e4, 1e7))


def a_m_db(dc_gain):
    # loop gain at 1 kHz under a pole at 10 kHz, over the feedback factor 0.5
    return 20 * np.log10(dc_gain / np.sqrt(1 + 0.1 ** 2) / 0.5)


def test_a_m_from_the_loop_gain_at_1_khz(tmp_path):
    fill_gains(tmp_path, (1000, 1000, 1000))
    result = stb.figures(tmp_path)
    assert result["a_m_code128_db"] == pytest.approx(a_m_db(1000), abs=0.01)
    assert result["a_m_db"] == pytest.approx(65.98, abs=0.01)


def test_a_m_takes_the_least_code_in_either_order(tmp_path):
    fill_gains(tmp_path, (1000, 300, 3000))
    first = stb.figures(tmp_path)
    fill_gains(tmp_path, (300, 3000, 1000))
    second = stb.figures(tmp_path)
    assert first["a_m_code0_db"] == pytest.approx(a_m_db(300), abs=0.01)
    assert first["a_m_code255_db"] == pytest.approx(a_m_db(3000), abs=0.01)
    assert second["a_m_code128_db"] == pytest.approx(a_m_db(300), abs=0.01)
    assert first["a_m_db"] == pytest.approx(a_m_db(300), abs=0.01)
    assert second["a_m_db"] == pytest.approx(a_m_db(300), abs=0.01)


def test_a_m_needs_the_sweep_to_start_at_1_khz(tmp_path):
    fill(tmp_path, (1e7, 1e7, 1e7))
    path = tmp_path / f"stb_main_{stb.RESET_TRIM}_0_v.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[4:]))
    path = tmp_path / f"stb_main_{stb.RESET_TRIM}_0_i.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[4:]))
    with pytest.raises(SystemExit):
        stb.figures(tmp_path)
