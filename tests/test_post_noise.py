import numpy as np
import pytest

import noise


def write(path, entries):
    names = ["frequency"] + list(entries)
    values = [1e5] + list(entries.values())
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")


def base():
    return {
        "onoise_spectrum": 50e-9,
        "onoise.m.xdut.xcore.xmain.xm1p_0.msky130_fd_pr__pfet_01v8_lvt": 30e-9,
        "onoise.m.xdut.xcore.xmain.xm1p_0.msky130_fd_pr__pfet_01v8_lvt.id": 29e-9,
        "onoise_r.xdut.xladder.xleg0a.rbody": 30e-9,
        "onoise_r.xdut.xladder.xleg0a.rbody_thermal": 30e-9,
        "onoise_r.xdut.xladder.xleg0b.rbody": 40e-9,
        "onoise_r.xdut.xcore.xfbm.xrf.rbody": 20e-9,
        "onoise.m.xdut.xcore.xrep.xm1p_0.msky130_fd_pr__pfet_01v8_lvt": 3e-9,
    }


def test_groups_add_in_power(tmp_path):
    write(tmp_path / "noise.txt", base())
    total, shares = noise.split(noise.load(tmp_path / "noise.txt"))
    assert total == pytest.approx(50e-9)
    # sub-contributions are not counted twice
    assert shares["amplifier"] == pytest.approx(30e-9)
    assert shares["ladder"] == pytest.approx(50e-9)
    assert shares["divider"] == pytest.approx(20e-9)
    assert shares["replica"] == pytest.approx(3e-9)


def test_missing_total_fails(tmp_path):
    entries = base()
    del entries["onoise_spectrum"]
    write(tmp_path / "noise.txt", entries)
    with pytest.raises(SystemExit):
        noise.load(tmp_path / "noise.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        noise.load(tmp_path / "none.txt")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e5 abc\n")
    with pytest.raises(SystemExit):
        noise.load(tmp_path / "noise.txt")


def test_negative_density_fails(tmp_path):
    entries = base()
    entries["onoise_r.xdut.xladder.xleg0a.rbody"] = -1e-9
    write(tmp_path / "noise.txt", entries)
    with pytest.raises(SystemExit):
        noise.split(noise.load(tmp_path / "noise.txt"))
