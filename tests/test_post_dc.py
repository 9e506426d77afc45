import numpy as np
import pytest

import dc

LSB = 1.22 / 256


def write(path, vin, out, vid, vidr=None, imc=None, im6r=None, im6=None):
    n = len(vin)
    vidr = vid if vidr is None else vidr
    imc = np.full(n, 1e-4) if imc is None else imc
    im6r = np.full(n, 1e-4) if im6r is None else im6r
    im6 = np.full(n, 2e-4) if im6 is None else im6
    columns = [vin, vin, out, vid, out, vidr, imc, im6r, im6]
    with open(path, "w") as handle:
        handle.write(" v-sweep v(vin) v(out) vid xcore.rout vidr imc im6r im6\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def sweep():
    return np.arange(0.05, 0.76001, 0.0025)


def test_gain_from_known_input_difference(tmp_path):
    vin = sweep()
    out = 2 * vin + 0.01
    # 1 mV peak to peak over the range: 61.73 dB
    vid = -5e-3 + 1e-3 * (vin - 0.1) / 0.61
    write(tmp_path / "dc.txt", vin, out, vid)
    result, _ = dc.figures(tmp_path / "dc.txt")
    assert result["gain_db"] == pytest.approx(20 * np.log10(1.22 / 1e-3), abs=0.05)


def test_swing_follows_a_clipped_output(tmp_path):
    vin = sweep()
    out = np.clip(2 * vin, 0.3, 1.3)
    write(tmp_path / "dc.txt", vin, out, np.zeros_like(vin) + 1e-6 * vin)
    result, notes = dc.figures(tmp_path / "dc.txt")
    assert result["swing_low_v"] == pytest.approx(0.3, abs=LSB)
    assert result["swing_high_v"] == pytest.approx(1.3, abs=LSB)
    assert result["swing_low_v"] < result["swing_high_v"]
    assert notes == []


def test_smallest_current_is_found_at_either_end(tmp_path):
    vin = sweep()
    out = 2 * vin
    vid = 1e-6 * vin
    low_dip = np.where(vin < 0.12, 2e-5, 1e-4)
    high_dip = np.where(vin > 0.68, 3e-5, 1e-4)
    write(tmp_path / "a.txt", vin, out, vid, imc=low_dip, im6r=high_dip)
    write(tmp_path / "b.txt", vin, out, vid, imc=high_dip, im6r=low_dip)
    first, _ = dc.figures(tmp_path / "a.txt")
    second, _ = dc.figures(tmp_path / "b.txt")
    assert first["mc_min_ma"] == pytest.approx(0.06)
    assert first["m6r_min_ma"] == pytest.approx(0.03)
    assert second["mc_min_ma"] == pytest.approx(0.09)
    assert second["m6r_min_ma"] == pytest.approx(0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        dc.figures(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(vin) v(out)\n 0.1 0.2 nonsense\n")
    with pytest.raises(SystemExit):
        dc.figures(path)


def test_short_sweep_fails(tmp_path):
    vin = np.arange(0.3, 0.4, 0.0025)
    write(tmp_path / "dc.txt", vin, 2 * vin, 1e-6 * vin)
    with pytest.raises(SystemExit):
        dc.figures(tmp_path / "dc.txt")
