import os
import shutil

import numpy as np
import pytest

import noise

CASES = os.path.join(os.path.dirname(__file__), "cases")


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


FLAT_CORE = """* core, extracted
.subckt core vin out fbm inm fbr inr vbp vbn vdd vss
X0 out fbm vss sky130_fd_pr__res_high_po_2p85 l=86.55
X1 vss fbm vss sky130_fd_pr__res_high_po_2p85 l=86.55
X2 rout xfbr_f1 vss sky130_fd_pr__res_high_po_2p85 l=86.55
X3 vdd rn1 out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X4 rout rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X5 xmain_tail vin xmain_dp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6
X6 xrep_tail vin xrep_dp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6
X7 xmain_n1 nz vss sky130_fd_pr__res_high_po_2p85 l=6.65
.ends core
"""


def test_flat_core_is_grouped_by_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(FLAT_CORE)
    groups = noise.core_groups(tmp_path / "cells.spice")
    assert groups == {
        "xdut.xcore.x0": "divider", "xdut.xcore.x1": "divider", "xdut.xcore.x2": "replica",
        "xdut.xcore.x3": "amplifier", "xdut.xcore.x4": "replica", "xdut.xcore.x5": "amplifier",
        "xdut.xcore.x6": "replica", "xdut.xcore.x7": "amplifier",
    }
    entries = {
        "onoise_spectrum": 50e-9,
        "onoise_r.xdut.xcore.x0.x0.rbody": 12e-9,
        "onoise_r.xdut.xcore.x1.x0.rbody": 16e-9,
        "onoise_r.xdut.xcore.x2.x0.rbody": 2e-9,
        "onoise.m.xdut.xcore.x5.msky130_fd_pr__pfet_01v8_lvt": 30e-9,
        "onoise.m.xdut.xcore.x6.msky130_fd_pr__pfet_01v8_lvt": 4e-9,
        # x1 must not take x10's share
        "onoise.m.xdut.xcore.x10.msky130_fd_pr__pfet_01v8": 5e-9,
    }
    write(tmp_path / "noise.txt", entries)
    _, shares = noise.split(noise.load(tmp_path / "noise.txt"), groups)
    assert shares["divider"] == pytest.approx(20e-9)
    assert shares["replica"] == pytest.approx(np.hypot(2e-9, 4e-9))
    assert shares["amplifier"] == pytest.approx(np.hypot(30e-9, 5e-9))


def test_hierarchical_core_keeps_the_names(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt core a b\nxmain a b amp_main\n.ends core\n"
                                          ".subckt amp_main a b\nx1 a b vss sky130_fd_pr__res_high_po l=1\n.ends amp_main\n")
    assert noise.core_groups(tmp_path / "cells.spice") == {}


def test_missing_netlist_fails(tmp_path):
    write(tmp_path / "noise.txt", base())
    shutil.copy(os.path.join(CASES, "noise_spectrum_decade.txt"), tmp_path / "noise_spectrum.txt")
    with pytest.raises(SystemExit):
        noise.main(["noise.py", str(tmp_path)])


# Sweep of (40 nV + 1e6 nV Hz / f), ten points a decade from 1 kHz: 50 nV/rtHz at 100 kHz,
# 52.6 and 47.9 at the points either side
def test_spot_is_the_sweep_point_at_100_khz():
    frequency, density = noise.load_spectrum(os.path.join(CASES, "noise_spectrum_decade.txt"))
    assert len(frequency) == 41
    assert noise.spot(frequency, density) == pytest.approx(50e-9, rel=1e-9)


def test_sweep_without_100_khz_fails():
    frequency, density = noise.load_spectrum(os.path.join(CASES, "noise_spectrum_no_spot.txt"))
    with pytest.raises(SystemExit):
        noise.spot(frequency, density)


def test_garbled_sweep_fails():
    with pytest.raises(SystemExit):
        noise.load_spectrum(os.path.join(CASES, "noise_spectrum_garbled.txt"))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SystemExit):
        noise.load_spectrum(tmp_path / "noise_spectrum.txt")


def test_sweep_out_of_order_fails(tmp_path):
    lines = open(os.path.join(CASES, "noise_spectrum_decade.txt")).read().splitlines()
    lines[21], lines[22] = lines[22], lines[21]
    (tmp_path / "noise_spectrum.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        noise.load_spectrum(tmp_path / "noise_spectrum.txt")


def run_folder(tmp_path, spot_total):
    entries = base()
    entries["onoise_spectrum"] = spot_total
    write(tmp_path / "noise.txt", entries)
    shutil.copy(os.path.join(CASES, "noise_spectrum_decade.txt"), tmp_path / "noise_spectrum.txt")
    (tmp_path / "cells.spice").write_text(".subckt core a b\nxmain a b amp_main\n.ends core\n")


def test_figure_comes_from_the_sweep(tmp_path, capsys):
    run_folder(tmp_path, 50e-9)
    noise.main(["noise.py", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_nv"]) == pytest.approx(50.0, rel=1e-6)
    assert float(printed["ladder_nv"]) == pytest.approx(50.0, rel=1e-6)


def test_shares_of_another_point_fail(tmp_path):
    # the shares' total at the neighbouring point, 125.9 kHz
    run_folder(tmp_path, 47.943282347e-9)
    with pytest.raises(SystemExit):
        noise.main(["noise.py", str(tmp_path)])
