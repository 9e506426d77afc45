import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import profile  # noqa: E402

START = 1_800_000_000


def write(path, at, text="x"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + at, START + at))


def run_folder(folder, begin, end, command="run.log.cmd"):
    write(folder / "cells.spice", begin - 1)
    write(folder / command, begin)
    write(folder / "run.log", end)


def report(folder, checks=("spec", "faults")):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": {name: {"seconds": 5.0} for name in checks}}))


@pytest.fixture
def signoff_run(tmp_path):
    folder = tmp_path / "rdac8"
    report(folder)
    run_folder(folder / "spec" / "dc" / "tt", 100, 112, "command.log.cmd")
    run_folder(folder / "spec" / "dc" / "ss_cold", 100, 130, "command.log.cmd")
    run_folder(folder / "spec" / "linearity" / "tt_sample_1", 200, 205)
    fault = folder / "faults" / "replica_load_unscaled"
    write(fault / "patch.log.cmd", 300)
    write(fault / "patch.log", 301)
    write(fault / "build.log.cmd", 301)
    write(fault / "build.log", 304)
    write(fault / "run.log.cmd", 304)
    write(fault / "run.log", 330)
    run_folder(fault / "run" / "spec" / "dc" / "tt", 305, 325, "command.log.cmd")
    return folder


def rows_by_name(folder):
    rows, _ = profile.profile(str(folder))
    return {row[0]: row[1:] for row in rows}


def test_runs_and_core_seconds(signoff_run):
    rows = rows_by_name(signoff_run)
    count, seconds, slowest = rows["dc"]
    assert count == 2
    assert seconds == pytest.approx(42, abs=0.01)
    assert slowest == ("ss_cold", pytest.approx(30, abs=0.01))
    assert rows["linearity"][:2] == (1, pytest.approx(5, abs=0.01))


def test_slowest_run_in_the_other_order(signoff_run):
    run_folder(signoff_run / "spec" / "dc" / "tt", 100, 140, "command.log.cmd")
    count, seconds, slowest = rows_by_name(signoff_run)["dc"]
    assert seconds == pytest.approx(70, abs=0.01)
    assert slowest == ("tt", pytest.approx(40, abs=0.01))


def test_fault_counts_its_steps_and_reruns_but_not_its_whole_run(signoff_run):
    count, seconds, slowest = rows_by_name(signoff_run)["fault replica_load_unscaled"]
    # patch 1 s, build 3 s, one dc rerun of 20 s; the 26 s of run.log span them and are not added
    assert count == 3
    assert seconds == pytest.approx(24, abs=0.01)
    assert slowest == ("dc/tt", pytest.approx(20, abs=0.01))


def test_fault_without_bench_counts_its_rerun(signoff_run):
    fault = signoff_run / "faults" / "layout_short"
    write(fault / "run.log.cmd", 400)
    write(fault / "run.log", 409)
    assert rows_by_name(signoff_run)["fault layout_short"][:2] == (1, pytest.approx(9, abs=0.01))


def test_table_puts_the_costliest_first_and_adds_up(signoff_run):
    rows, checks = profile.profile(str(signoff_run))
    lines = profile.table("rdac8", rows, checks).splitlines()
    assert lines[3].startswith("| dc | 2 | 42 |")
    assert lines[-2] == "| all | 6 | 71 | |"
    assert lines[-1] == "wall seconds of each check: spec 5, faults 5"


def test_missing_report_fails(signoff_run):
    (signoff_run / "report.json").unlink()
    with pytest.raises(SystemExit, match="no usable report"):
        profile.profile(str(signoff_run))


def test_garbled_report_fails(signoff_run):
    (signoff_run / "report.json").write_text("{checks")
    with pytest.raises(SystemExit, match="no usable report"):
        profile.profile(str(signoff_run))


def test_run_folder_without_command_line_fails(signoff_run):
    (signoff_run / "spec" / "dc" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(SystemExit, match="no run folder"):
        profile.profile(str(signoff_run))


def test_fault_without_rerun_fails(signoff_run):
    (signoff_run / "faults" / "replica_load_unscaled" / "run.log.cmd").unlink()
    with pytest.raises(SystemExit, match="no rerun"):
        profile.profile(str(signoff_run))


def test_missing_spec_folder_fails(tmp_path):
    report(tmp_path / "core")
    with pytest.raises(SystemExit, match="spec check but"):
        profile.profile(str(tmp_path / "core"))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no folder"):
        profile.main(["profile", str(tmp_path / "nothing")])
