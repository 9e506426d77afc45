import datetime
import os
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORNERS = [crossing["name"] for crossing in crossings.CROSSINGS]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def amp_run(corner, gain, status="met on the schematic"):
    run = crossings.Run("amp", corner)
    run.figures = {name: "1" for name in crossings.BENCHES["amp"]}
    run.figures["a_m_db"] = gain
    run.rows["review_amp_gain"] = {"status": status, "value": gain, "unit": "dB", "bound": "at least 48"}
    run.source = "Schematic of bias, amp_main, fb_main"
    return run


# Output of signoff sim

def test_reads_figures_rows_and_netlists():
    run = crossings.read_run("amp", "ff_lv_hot_rlow", 0, case("crossings_amp.log"))
    assert run.failures == []
    assert run.figures["a_m_db"] == "49.806"
    assert run.figures["gbw_mhz"] == "22.913"
    assert run.figures["sr_fall_vus"] == "22.641"
    assert len(run.figures) == 13
    assert run.rows["review_amp_gain"] == {"status": "met on the schematic", "value": "49.8061",
                                           "unit": "dB", "bound": "at least 48"}
    assert run.source == "Schematic of bias, amp_main, fb_main"


def test_missed_row_explains_exit_one():
    run = crossings.read_run("settle", "ss_lv_cold_rlow", 1, case("crossings_settle_missed.log"))
    assert run.failures == []
    assert run.rows["review_m6_fall_current"]["status"] == "missed on the schematic"
    assert run.rows["review_m6_fall_current"]["bound"] == "at least 0.1"
    assert run.rows["settle_rise"]["status"] == "met on the schematic"


def test_exit_one_without_a_missed_row_fails():
    run = crossings.read_run("amp", "ff_lv_hot_rlow", 1, case("crossings_amp.log"))
    assert run.failures == ["signoff sim exited with 1"]


def test_verdict_of_another_corner_fails():
    text = case("crossings_amp.log").replace("at ff_lv_hot_rlow", "at tt")
    assert crossings.read_run("amp", "ff_lv_hot_rlow", 0, text).failures


def test_empty_output_fails():
    assert crossings.read_run("amp", "ff_lv_hot_rlow", 0, "").failures == ["no figures printed"]


def test_garbled_output_fails():
    run = crossings.read_run("amp", "ff_lv_hot_rlow", 0, case("crossings_garbled.log"))
    assert run.figures == {}
    assert len(run.failures) >= 2


def test_deck_error_is_the_reason():
    run = crossings.read_run("stb", "tt_cold_rlow", 1, case("crossings_deck_error.log"))
    assert run.figures == {}
    assert run.failures[0].startswith("ngspice: Error")


def test_unknown_line_and_non_number_fail():
    text = case("crossings_amp.log") + "something else\n"
    assert "unparsed output: something else" in crossings.read_run("amp", "ff_lv_hot_rlow", 0, text).failures
    text = case("crossings_amp.log").replace("a_m_db=49.806", "a_m_db=none")
    assert "a_m_db = none is not a number" in crossings.read_run("amp", "ff_lv_hot_rlow", 0, text).failures


def test_unmeasured_row_fails():
    text = case("crossings_amp.log").replace(
        "row review_amp_gain, met on the schematic: 49.8061 dB (at least 48) at ff_lv_hot_rlow",
        "row review_amp_gain, not measured: 1 of 1 runs gave no value")
    run = crossings.read_run("amp", "ff_lv_hot_rlow", 1, text)
    assert run.rows["review_amp_gain"]["status"] == "not measured"
    assert any(failure.startswith("row review_amp_gain not measured") for failure in run.failures)


def test_missing_figure_and_verdict_fail():
    rows = [{"name": "review_amp_gain", "figure": "amp.a_m_db"}, {"name": "sampled", "figure": "amp.x", "samples": 30}]
    run = amp_run("tt_cold_rlow", "50.0")
    crossings.check_run(run, rows)
    assert run.failures == []
    del run.figures["gbw_mhz"]
    del run.rows["review_amp_gain"]
    crossings.check_run(run, rows)
    assert run.failures == ["gbw_mhz not printed", "no verdict printed for row review_amp_gain"]


# Tables

def test_figures_stay_in_their_columns():
    first, second = CORNERS[0], CORNERS[1]
    for runs in ([amp_run(first, "48.5"), amp_run(second, "52.5")], [amp_run(second, "52.5"), amp_run(first, "48.5")]):
        table = crossings.figure_table(runs, "amp", [first, second])
        assert table[0] == ["figure", first, second]
        assert table[1] == ["``a_m_db``", "48.5", "52.5"]


def test_row_verdicts_stay_in_their_columns():
    first, second = CORNERS[2], CORNERS[3]
    rows = [{"name": "review_amp_gain", "figure": "amp.a_m_db"},
            {"name": "sampled", "figure": "amp.x", "samples": 30, "min": 0.25, "unit": "mA"}]
    runs = [amp_run(second, "47.0", "missed on the schematic"), amp_run(first, "49.0")]
    table = crossings.row_table(runs, "amp", rows, [first, second])
    assert table[1] == ["``review_amp_gain``", "at least 48 dB", "met on the schematic", "missed on the schematic"]
    assert table[2] == ["``sampled``", "at least 0.25 mA", "left out (sampled row)", "left out (sampled row)"]


def test_report_lists_missed_rows_and_failures():
    failed = crossings.Run("amp", CORNERS[1])
    failed.failures = ["no figures printed"]
    runs = [amp_run(CORNERS[0], "47.0", "missed on the schematic"), failed]
    config = {"corner": [], "spec": [{"name": "review_amp_gain", "figure": "amp.a_m_db"}],
              "bench": [{"name": "amp"}, {"name": "noise"}], "cell": []}
    text = crossings.report(runs, config, CORNERS[:2], datetime.datetime(2026, 1, 2), 60, 2)
    assert text.startswith(".. Generated by benches/crossings.py")
    assert "run of 2026-01-02" in text
    assert "every figure comes from the schematic" in text
    assert "The dc, amp, stb, settle and ladder_dc benches are run, the noise bench is not." in text
    assert f"* ``review_amp_gain`` at {CORNERS[0]}: 47.0 dB (at least 48), missed on the schematic" in text
    assert f"* amp at {CORNERS[1]}: no figures printed" in text


# Configuration

def test_defined_crossings_are_skipped():
    config = crossings.load_config("tests/cases/crossings_defined.toml")
    assert {corner["name"] for corner in config["corner"]} == {"tt", "ff_hv_cold_rlow", "ss_lv_hot_rhigh"}
    added = [crossing["name"] for crossing in crossings.missing_crossings(config)]
    assert added == ["ss_lv_cold_rlow", "ff_lv_hot_rlow", "tt_cold_rlow", "ff_hv_cold_rhigh"]

    written = tomllib.loads(crossings.config_text("tests/cases/crossings_defined.toml",
                                                  crossings.missing_crossings(config)))
    assert written["include"] == "tests/cases/crossings_defined.toml"
    assert [corner["name"] for corner in written["corner"]] == added
    hot = written["corner"][1]
    assert (hot["process"], hot["vdd"], hot["temp"], hot["res"], hot["cap"]) == ("ff", 1.62, 85, "low", "low")
    assert hot["params"] == {"vrefl": 0.1, "vrefh": 0.71}


def test_rows_of_a_bench_follow_includes():
    config = crossings.load_config("tests/cases/crossings_defined.toml")
    assert [spec["name"] for spec in crossings.bench_rows(config, "dc")] == ["range_low", "gain"]
    assert [bench["name"] for bench in config["bench"]] == ["dc"]
    assert [spec["name"] for spec in crossings.bench_rows(config, "ladder_dc")] == ["review_switch_ron_h"]


def test_missing_or_garbled_configuration_fails():
    with pytest.raises(SystemExit):
        crossings.load_config("tests/cases/crossings_absent.toml")
    with pytest.raises(SystemExit):
        crossings.load_config("tests/cases/crossings_garbled.toml")


def test_changed_sources_are_found(tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "analog" / "core.sp").write_text("* core\n")
    (tmp_path / "signoff" / "rdac8.toml").write_text("kind = 'models'\n")
    before = crossings.fingerprint(str(tmp_path))
    assert crossings.changed_files(before, crossings.fingerprint(str(tmp_path))) == []
    (tmp_path / "analog" / "core.sp").write_text("* core, changed\n")
    (tmp_path / "analog" / "bias.sp").write_text("* bias\n")
    assert crossings.changed_files(before, crossings.fingerprint(str(tmp_path))) == ["analog/bias.sp", "analog/core.sp"]


def test_report_names_changed_sources():
    runs = [amp_run(CORNERS[0], "50.0")]
    config = {"corner": [], "spec": [], "cell": []}
    text = crossings.report(runs, config, CORNERS[:1], datetime.datetime(2026, 1, 2), 60, 2, ["analog/core.sp"])
    assert "so the figures can mix two circuits: analog/core.sp." in text


def test_report_names_the_drawn_cells_as_extracted():
    runs = [amp_run(CORNERS[0], "50.0")]
    config = {"corner": [], "spec": [], "cell": [{"name": "core", "layout": "build/gds/core.gds"},
                                                 {"name": "bias", "layout": ""}]}
    text = crossings.report(runs, config, CORNERS[:1], datetime.datetime(2026, 1, 2), 60, 2)
    assert "the drawn cells (core) are simulated extracted" in text
    assert "every figure comes from the schematic" not in text
