"""Cost of a finished sign-off: run count, core-seconds and slowest run of each bench and fault.

Each run folder holds the command line that signoff wrote when it started the run (*.cmd), and
the run's files written until it ended. Every run is one single-threaded process, so the span
from the command line to the newest file is the run's core-seconds.
"""
import argparse
import json
import os
import sys


def run_seconds(folder):
    """Span from the run's command line to its newest file, in seconds."""
    files = [os.path.join(folder, name) for name in os.listdir(folder)]
    files = [path for path in files if os.path.isfile(path)]
    commands = [path for path in files if path.endswith(".cmd")]
    if not commands:
        raise SystemExit(f"profile: {folder} holds no command line (*.cmd), so it is no run folder")
    start = min(os.path.getmtime(path) for path in commands)
    end = max(os.path.getmtime(path) for path in files)
    return end - start


def log_seconds(folder, step):
    """Span of one step of a fault, from its command line (STEP.log.cmd) to its log (STEP.log)."""
    command, log = (os.path.join(folder, f"{step}.log{end}") for end in (".cmd", ""))
    if not os.path.isfile(command) or not os.path.isfile(log):
        raise SystemExit(f"profile: {folder} lacks {step}.log or {step}.log.cmd")
    return os.path.getmtime(log) - os.path.getmtime(command)


def bench_runs(spec_folder):
    """Bench name to a list of (run name, seconds), from spec/BENCH/RUN."""
    benches = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [(run, run_seconds(os.path.join(path, run)))
                for run in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise SystemExit(f"profile: bench folder {path} holds no run")
        benches[bench] = runs
    return benches


def summary(runs):
    slowest = max(runs, key=lambda run: run[1])
    return len(runs), sum(seconds for _, seconds in runs), slowest


def profile(folder):
    """Rows (item, runs, core-seconds, slowest run, its seconds) and each check's wall seconds."""
    report_path = os.path.join(folder, "report.json")
    try:
        with open(report_path) as handle:
            report = json.load(handle)
        checks = {name: float(check["seconds"]) for name, check in report["checks"].items()
                  if check.get("seconds") is not None}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"profile: no usable report in {report_path} ({error})")

    rows = []
    spec_folder = os.path.join(folder, "spec")
    if "spec" in checks:
        if not os.path.isdir(spec_folder):
            raise SystemExit(f"profile: the report has a spec check but {spec_folder} is missing")
        for bench, runs in bench_runs(spec_folder).items():
            rows.append((bench, *summary(runs)))

    # a fault's set-up (patch, build) and its rerun: the rerun's bench runs, or the whole rerun
    # where it ran no bench (a drawn check)
    faults_folder = os.path.join(folder, "faults")
    if "faults" in checks and os.path.isdir(faults_folder):
        for fault in sorted(os.listdir(faults_folder)):
            path = os.path.join(faults_folder, fault)
            if not os.path.isdir(path):
                continue
            steps = sorted(name[:-len(".log.cmd")] for name in os.listdir(path) if name.endswith(".log.cmd"))
            if "run" not in steps:
                raise SystemExit(f"profile: fault folder {path} holds no rerun (run.log.cmd)")
            runs = [(step, log_seconds(path, step)) for step in steps if step != "run"]
            rerun = os.path.join(path, "run", "spec")
            if os.path.isdir(rerun):
                for bench, bench_list in bench_runs(rerun).items():
                    runs += [(f"{bench}/{run}", seconds) for run, seconds in bench_list]
            else:
                runs.append(("rerun", log_seconds(path, "run")))
            rows.append((f"fault {fault}", *summary(runs)))
    return rows, checks


def table(name, rows, checks):
    lines = [f"== cost of {name}", "| bench or fault | runs | core-seconds | slowest run |", "|---|---|---|---|"]
    for item, count, seconds, (slowest, slowest_seconds) in sorted(rows, key=lambda row: -row[2]):
        lines.append(f"| {item} | {count} | {seconds:.0f} | {slowest_seconds:.0f} s ({slowest}) |")
    total = sum(row[2] for row in rows)
    lines.append(f"| all | {sum(row[1] for row in rows)} | {total:.0f} | |")
    lines.append("wall seconds of each check: " + ", ".join(f"{check} {seconds:.0f}"
                                                         for check, seconds in checks.items()))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="output folders of signoff run (build/signoff/NAME)")
    arguments = parser.parse_args(argv[1:])
    for folder in arguments.folders:
        if not os.path.isdir(folder):
            raise SystemExit(f"profile: no folder {folder}")
        rows, checks = profile(folder)
        if not rows:
            raise SystemExit(f"profile: {folder} holds no bench or fault run")
        print(table(os.path.basename(os.path.normpath(folder)), rows, checks))


if __name__ == "__main__":
    main(sys.argv)
