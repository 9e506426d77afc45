import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.post import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def parse(name):
    return logic_bench.parse((CASES / name).read_text())


def test_known_log_gives_its_figures():
    assert parse("logic_bench_log.txt") == {"failures": 3, "checks": 645, "reset_unknowns": 4}


@pytest.mark.parametrize("name", ["logic_bench_garbled.txt", "logic_bench_no_reset.txt"])
def test_garbled_or_missing_figure_fails(name):
    with pytest.raises(SystemExit):
        parse(name)


def test_repeated_figure_fails():
    text = (CASES / "logic_bench_log.txt").read_text() + "failures = 0\n"
    with pytest.raises(SystemExit):
        logic_bench.parse(text)


def test_negative_figure_fails():
    text = (CASES / "logic_bench_log.txt").read_text().replace("failures = 3", "failures = -3")
    with pytest.raises(SystemExit):
        logic_bench.parse(text)


def test_empty_log_fails():
    with pytest.raises(SystemExit):
        logic_bench.parse("")


def test_bench_runs_clean_on_the_register(tmp_path, capsys):
    logic_bench.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["failures", "checks", "reset_unknowns"]
    assert figures["failures"] == "0"
    assert figures["reset_unknowns"] == "0"
    assert int(figures["checks"]) >= 256


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no "):
        logic_bench.main(["--netlist", str(tmp_path / "missing.v"), str(tmp_path / "run")])
