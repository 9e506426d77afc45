import os
import sys

import pytest

import bench

CASES = os.path.join(os.path.dirname(__file__), "cases")

TEMPLATE = """* test bench
.include $ROOT/analog/core.sp
xbias ibias vbp vdd 0 bias
xcore vin out fbm fbm fbr fbr vbp vdd 0 core
.nodeset v(xcore.rn1)=0.65 v(xcore.xmain.n1)=0.67
.control
save v(out)
* devices: save
dc vsrc 0 1 0.1
wrdata dc.txt v(out)
* devices: write
.endc
.end
"""

BIAS = """.subckt bias ibias vbp vdd vss
xmb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
"""


def project(tmp_path, netlist, core_in_analog=True, bias_in_header=False):
    """A project root with analog/, a header and a netlist as signoff writes them."""
    (tmp_path / "analog").mkdir()
    with open(os.path.join(CASES, "devices_schematic.sp")) as handle:
        text = handle.read()
    core = text[text.index(".SUBCKT CORE"):]
    if core_in_analog:
        (tmp_path / "analog" / "core.sp").write_text("* core\n" + core)
    (tmp_path / "analog" / "bias.sp").write_text(BIAS)
    header = "* tt\n.include /kit/models.spice\n"
    if bias_in_header:
        header += f'.include "{tmp_path / "analog" / "bias.sp"}"\n'
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "run").mkdir()
    (tmp_path / "template.sp").write_text(TEMPLATE)
    return bench.Setting(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path / "run"))


def children():
    with open(os.path.join(CASES, "devices_schematic.sp")) as handle:
        text = handle.read()
    return text[:text.index(".SUBCKT CORE")]


def test_core_from_analog_around_listed_children(tmp_path):
    setting = project(tmp_path, children() + BIAS)
    deck, found = bench.build(str(tmp_path / "template.sp"), setting, "core", "xcore",
                              {"mc": ("id",), "pair": ("vds", "vdsat")}, "dev.txt", root=str(tmp_path))
    lines = deck.splitlines()
    assert lines[0] == "* test bench"
    assert lines[1:4] == [f".include {setting.header}", f".include {setting.netlist}",
                          f".include {tmp_path / 'analog' / 'core.sp'}"]
    assert "$ROOT" not in deck
    assert "save @m.xcore.xmc_2.msky130_fd_pr__pfet_01v8[id]" in lines
    assert "let pair_vdsat_1 = @m.xcore.xmain.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in lines
    assert "wrdata dev.txt mc_id_0 mc_id_1 mc_id_2 pair_vds_0 pair_vdsat_0 pair_vds_1 pair_vdsat_1" in lines
    # the saves come before the analysis, the writes after it
    assert lines.index("save @m.xcore.xmc_0.msky130_fd_pr__pfet_01v8[id]") < lines.index("dc vsrc 0 1 0.1")
    assert lines.index("dc vsrc 0 1 0.1") < lines.index("wrdata dev.txt " + " ".join(
        ["mc_id_0", "mc_id_1", "mc_id_2", "pair_vds_0", "pair_vdsat_0", "pair_vds_1", "pair_vdsat_1"]))
    # hierarchical core: inner nets keep their dots
    assert ".nodeset v(xcore.rn1)=0.65 v(xcore.xmain.n1)=0.67" in lines
    assert len(found["mc"]) == 3


def test_extracted_core_and_bias_from_the_header(tmp_path):
    with open(os.path.join(CASES, "devices_extracted.spice")) as handle:
        extracted = handle.read()
    setting = project(tmp_path, extracted, core_in_analog=False, bias_in_header=True)
    deck, found = bench.build(str(tmp_path / "template.sp"), setting, "core", "xcore",
                              {"m6": ("id",)}, "dev.txt", root=str(tmp_path))
    lines = deck.splitlines()
    assert lines[1:3] == [f".include {setting.header}", f".include {setting.netlist}"]
    assert not any("analog" in line for line in lines if line.startswith(".include"))
    assert ".nodeset v(xcore.rn1)=0.65 v(xcore.xmain_n1)=0.67" in lines
    assert [device.path for device in found["m6"]] == ["xcore.x2", "xcore.x6"]


def test_missing_subcircuit_or_marker_fails(tmp_path):
    setting = project(tmp_path, BIAS, core_in_analog=False)
    with pytest.raises(SystemExit):
        bench.build(str(tmp_path / "template.sp"), setting, "core", "xcore", {"mc": ("id",)}, "dev.txt",
                    root=str(tmp_path))
    with pytest.raises(SystemExit):
        bench.compose(TEMPLATE.replace("* devices: write\n", ""), [], "xcore", False, [], "dev.txt")
    with pytest.raises(SystemExit):
        bench.compose(TEMPLATE + "* devices: save\n", [], "xcore", False, [], "dev.txt")


def test_core_defined_twice_fails(tmp_path):
    with open(os.path.join(CASES, "devices_extracted.spice")) as handle:
        extracted = handle.read()
    setting = project(tmp_path, extracted + BIAS, bias_in_header=True)
    with pytest.raises(SystemExit):
        bench.build(str(tmp_path / "template.sp"), setting, "core", "xcore", {"m6": ("id",)}, "dev.txt",
                    root=str(tmp_path))


def test_setting_needs_every_variable_and_file(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.setting().netlist == str(tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit):
        bench.setting()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit):
        bench.setting()


def fake_simulator(tmp_path, log, status):
    script = tmp_path / "simulator.py"
    script.write_text(f"import sys\nprint({log!r})\nsys.exit({status})\n")
    return (sys.executable, str(script))


def test_simulation_failures_end_the_bench(tmp_path):
    clean = fake_simulator(tmp_path, "No. of Data Rows : 143", 0)
    assert bench.simulate("* deck\n.end\n", str(tmp_path), command=clean).endswith("run.log")
    assert (tmp_path / "run.sp").read_text() == "* deck\n.end\n"
    for log, status in [("No. of Data Rows : 143", 1),
                        ("Error: no such vector mc_id_0", 0),
                        ("doAnalyses: iteration limit reached\nrun simulation(s) aborted", 0),
                        ("Error on line 12: could not find a valid modelname", 0)]:
        with pytest.raises(SystemExit):
            bench.simulate("* deck\n.end\n", str(tmp_path), command=fake_simulator(tmp_path, log, status))
    with pytest.raises(SystemExit):
        bench.simulate("* deck\n.end\n", str(tmp_path), command=(str(tmp_path / "no_such_simulator"),))
