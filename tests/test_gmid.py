import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import gmid  # noqa: E402


@pytest.fixture(scope="module")
def linear():
    return gmid.read_table(CASES / "gmid_linear.csv")


# Interpolation on the test table

def test_gmid_known_answer(linear):
    point = gmid.interpolate(linear, 0.5, gmid=11)
    assert point["vgs"] == pytest.approx(0.45, abs=1e-9)
    assert point["gm_gds"] == pytest.approx(45, rel=1e-9)
    assert point["id_w"] == pytest.approx(1e-6 * 2 ** 4.5, rel=1e-6)


def test_gmid_skips_rising_branch(linear):
    # gm/ID = 8 occurs at 0.1 V below the peak and at 0.6 V on the falling branch.
    assert gmid.interpolate(linear, 0.5, gmid=8)["vgs"] == pytest.approx(0.6, abs=1e-9)


def test_length_between_curves(linear):
    assert gmid.interpolate(linear, 1.0, gmid=11)["vgs"] == pytest.approx(0.55, abs=1e-9)
    assert gmid.interpolate(linear, 0.75, gmid=11)["vgs"] == pytest.approx(0.5, abs=1e-9)


def test_current_density_lookup(linear):
    point = gmid.interpolate(linear, 0.5, id_w=1e-6 * 2 ** 4.5)
    assert point["vgs"] == pytest.approx(0.45, abs=1e-9)
    assert point["gm_id"] == pytest.approx(11, abs=1e-9)


def test_vgs_lookup(linear):
    point = gmid.interpolate(linear, 0.5, vgs=0.65)
    assert point["gm_id"] == pytest.approx(7, abs=1e-9)
    assert point["ft"] == pytest.approx(6.5e8, rel=1e-9)


def test_outside_table_raises(linear):
    with pytest.raises(ValueError):
        gmid.interpolate(linear, 0.5, gmid=30)
    with pytest.raises(ValueError):
        gmid.interpolate(linear, 5.0, gmid=11)
    with pytest.raises(KeyError):
        gmid.interpolate(linear, 0.5, vds=0.2, gmid=11)
    with pytest.raises(ValueError):
        gmid.interpolate(linear, 0.5, gmid=11, vgs=0.4)


# Missing and garbled tables

def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nfet_01v8", "tt", 27, 0.5, gmid=10, table_dir=tmp_path)


def test_missing_table_fails_command(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "gmid.py"), "lookup", "nfet_01v8",
                             "--corner", "tt", "--temp", "27", "--l", "0.5", "--gmid", "10",
                             "--tables", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gm/ID =" not in result.stdout


@pytest.mark.parametrize("name", ["gmid_garbled_value.csv", "gmid_missing_column.csv"])
def test_garbled_table_raises(name):
    with pytest.raises(gmid.TableError):
        gmid.read_table(CASES / name)


def test_empty_table_raises(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text(",".join(gmid.COLUMNS) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)


# Built tables

@pytest.mark.parametrize("device", gmid.DEVICES)
def test_built_table_falls_with_vgs(device):
    path = gmid.TABLE_DIR / gmid.table_name(device, "tt", 27)
    assert path.read_text().splitlines()[0] == gmid.GENERATED_LINE
    table = gmid.read_table(path)
    for length in gmid.LENGTHS[device]:
        for vds in gmid.DRAIN_VOLTAGES:
            points = gmid.curve(table, length, vds)
            assert 15 < points["gm_id"].max() < 45

            # pfet_01v8 has a hump in weak inversion, so we check from moderate inversion upwards.
            start = int(np.argmax(points["gm_id"] < 12))
            falling = points["gm_id"][start:]
            assert start > 0
            assert np.all(np.diff(falling) < 0)
            assert falling[-1] < 6


def test_built_table_corners_order():
    # The fast corner carries more current than the slow one at the same gate voltage.
    fast = gmid.lookup("nfet_01v8", "ff", 27, 1.0, vgs=0.8)
    slow = gmid.lookup("nfet_01v8", "ss", 27, 1.0, vgs=0.8)
    assert fast["id_w"] > 1.2 * slow["id_w"]
