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
    with pytest.raises(SystemExit):
        noise.main(["noise.py", str(tmp_path / "noise.txt")])
