import os

import pytest

import devices

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def paths(found):
    return [device.path for device in found]


def test_schematic_roles_by_hierarchy():
    library = devices.read([case("devices_schematic.sp")])
    found = devices.resolve(devices.flatten(library, "core", "xcore"), devices.ROLES)
    assert paths(found["mc"]) == ["xcore.xmc_0", "xcore.xmc_1", "xcore.xmc_2"]
    assert paths(found["m6"]) == ["xcore.xmain.xm6_0", "xcore.xmain.xm6_1"]
    assert paths(found["m6r"]) == ["xcore.xrep.xm6r"]
    assert paths(found["pair"]) == ["xcore.xmain.xm1n", "xcore.xmain.xm1p"]
    assert paths(found["replica_pair"]) == ["xcore.xrep.xm1n", "xcore.xrep.xm1p"]
    assert found["m6"][1].vector("id") == "@m.xcore.xmain.xm6_1.msky130_fd_pr__pfet_01v8[id]"
    assert found["pair"][0].vector("vdsat") == "@m.xcore.xmain.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def test_inner_nets_take_the_extraction_names():
    library = devices.read([case("devices_schematic.sp")])
    flat = {device.path: device for device in devices.flatten(library, "core", "xdut.xcore")}
    assert flat["xdut.xcore.xmain.xmt"].nets == ("xmain_tail", "vbp", "vdd", "vdd")
    assert flat["xdut.xcore.xmain.xm4"].nets == ("n1", "xmain_dn", "vss", "vss")
    # the replica's n1 is the core's own net rn1
    assert flat["xdut.xcore.xrep.xm6r"].nets == ("rout", "rn1", "vdd", "vdd")
    assert flat["xdut.xcore.xrl"].nets == ("rout", "vss", "vss")
    assert not devices.is_flat(library, "core")


def test_extracted_roles_with_either_end_first():
    library = devices.read([case("devices_extracted.spice")])
    found = devices.resolve(devices.flatten(library, "core", "xcore"), devices.ROLES)
    assert paths(found["mc"]) == ["xcore.x0", "xcore.x5"]
    assert paths(found["m6r"]) == ["xcore.x1", "xcore.x9"]
    assert paths(found["m6"]) == ["xcore.x2", "xcore.x6"]
    assert paths(found["pair"]) == ["xcore.x3", "xcore.x4"]
    assert paths(found["replica_pair"]) == ["xcore.x7", "xcore.x8"]
    assert found["m6"][0].nets == ("out", "n1", "vdd", "vdd")
    assert devices.is_flat(library, "core")


@pytest.mark.parametrize("name", ["devices_no_m6r.spice", "devices_mixed.spice", "devices_half_pair.spice"])
def test_broken_roles_fail(name):
    library = devices.read([case(name)])
    flat = devices.flatten(library, "core", "xcore")
    with pytest.raises(SystemExit):
        devices.resolve(flat, devices.ROLES)


def test_the_intact_roles_of_a_broken_netlist_are_found():
    library = devices.read([case("devices_no_m6r.spice")])
    found = devices.resolve(devices.flatten(library, "core", "xcore"), ["mc", "m6"])
    assert len(found["mc"]) == 2 and len(found["m6"]) == 2


def test_garbled_netlists_fail(tmp_path):
    broken = {
        "open.sp": ".subckt core a b\nx1 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4\n",
        "unknown.sp": ".subckt core a b\nx1 a b missing\n.ends\n",
        "ports.sp": ".subckt inner a b\n.ends\n.subckt core a b\nx1 a inner\n.ends\n",
        "twice.sp": ".subckt core a\n.ends\n.subckt core a\n.ends\n",
        "leading.sp": "+ w=1\n.subckt core a\n.ends\n",
    }
    for name, text in broken.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(SystemExit):
            devices.flatten(devices.read([tmp_path / name]), "core", "xcore")
    with pytest.raises(SystemExit):
        devices.read([tmp_path / "none.sp"])
    with pytest.raises(SystemExit):
        devices.flatten(devices.read([case("devices_extracted.spice")]), "amp", "xcore")
