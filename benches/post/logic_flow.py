"""rdac8_ctrl through the stock OpenROAD flow on sky130hd: route violations, then slack at the slow and fast corners."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DESIGN = os.path.join(ROOT, "flow", "rdac8_ctrl")
CONFIG = os.path.join(DESIGN, "config.mk")
TIMING_SCRIPT = os.path.join(DESIGN, "timing.tcl")
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# Each corner is extracted with its own RC extreme: slow with max, fast with min.
CORNERS = {"slow": "max", "fast": "min"}
FLOW_VARIABLES = ["RESULTS_DIR", "LOG_DIR", "SDC_FILE", "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]

GROUP_LINE = re.compile(r"(max_delay/setup|min_delay/hold) group (\S+)")
ENDPOINT_LINE = re.compile(r"(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                           r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)")
WORST_LINE = re.compile(r"worst slack (max|min) (\S+)")
KINDS = {"max_delay/setup": "setup", "min_delay/hold": "hold", "max": "setup", "min": "hold"}


def route_violations(text, source="5_2_route.json"):
    """Detailed router's violations after the last iteration, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise SystemExit(f"logic_flow: {source} is not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if value is None:
        raise SystemExit(f"logic_flow: {source} has no detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SystemExit(f"logic_flow: unreadable violation count {value!r} in {source}")
    return value


def slacks(text, source="timing report"):
    """Worst setup and hold slack of one corner's report, in ns.

    Setup takes the worst endpoint of every max_delay/setup group (recovery too), hold that of every
    min_delay/hold group (removal too). Both must agree with the report's own worst slack lines.
    """
    worst = {}
    group = None
    for line in text.splitlines():
        line = line.strip()
        header = GROUP_LINE.fullmatch(line)
        if header:
            group = KINDS[header[1]]
            continue
        row = ENDPOINT_LINE.fullmatch(line)
        if row:
            if group is None:
                raise SystemExit(f"logic_flow: endpoint outside any path group in {source}: '{line}'")
            slack = float(row["slack"])
            if (slack < 0) != (row["state"] == "VIOLATED"):
                raise SystemExit(f"logic_flow: slack and state disagree in {source}: '{line}'")
            worst[group] = min(worst.get(group, math.inf), slack)
            continue
        if line.endswith("(MET)") or line.endswith("(VIOLATED)"):
            raise SystemExit(f"logic_flow: unreadable endpoint line in {source}: '{line}'")

    stated = {}
    for line in text.splitlines():
        match = WORST_LINE.fullmatch(line.strip())
        if not match:
            continue
        kind = KINDS[match[1]]
        try:
            value = float(match[2])
        except ValueError:
            raise SystemExit(f"logic_flow: unreadable worst slack in {source}: '{line.strip()}'")
        if kind in stated or not math.isfinite(value):
            raise SystemExit(f"logic_flow: worst {match[1]} slack repeated or not finite in {source}")
        stated[kind] = value

    for kind in ("setup", "hold"):
        if kind not in worst:
            raise SystemExit(f"logic_flow: no {kind} path in {source}")
        if kind not in stated:
            raise SystemExit(f"logic_flow: no worst {kind} slack line in {source}")
        if abs(worst[kind] - stated[kind]) > 1.5e-4:
            raise SystemExit(f"logic_flow: worst {kind} slack {stated[kind]} in {source} is not that of its "
                             f"paths ({worst[kind]})")
    return worst


def run(command, folder, log, env=None):
    """Runs one tool into its own log; a tool that is missing or fails stops the script."""
    path = os.path.join(folder, log)
    try:
        with open(path, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True, env=env)
    except OSError as error:
        raise SystemExit(f"logic_flow: cannot run {command[0]}: {error}")
    with open(path) as handle:
        text = handle.read()
    if result.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-40:]))
        raise SystemExit(f"logic_flow: {' '.join(command[:2])} exited with {result.returncode} (see {path})")
    return text


def flow_variables(make, folder):
    """Values that the flow itself resolves from the design's configuration."""
    text = run(make + [f"print-{name}" for name in FLOW_VARIABLES], folder, "variables.log")
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise SystemExit(f"logic_flow: the flow resolves no {', '.join(missing)}")
    if values["CORNERS"].split() != list(CORNERS):
        raise SystemExit(f"logic_flow: the flow's CORNERS are '{values['CORNERS']}', expected 'slow fast'")
    return values


def require(path):
    if not os.path.isfile(path):
        raise SystemExit(f"logic_flow: the flow wrote no {path}")
    return path


def read(path):
    with open(require(path)) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        raise SystemExit("logic_flow: no run folder given and SIGNOFF_DIR is not set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"logic_flow: {name} is not set")
    folder = os.path.abspath(args.folder)
    work = os.path.join(folder, "orfs")
    os.makedirs(work, exist_ok=True)

    # The flow runs from the run folder, so whatever a step writes beside itself stays there. Its
    # default goal ends at finish, ahead of make lvs, which fails as installed.
    make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}"]
    variables = flow_variables(make, work)
    start = time.monotonic()
    run(make, work, "flow.log")
    print(f"logic_flow: flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    figures = {"route_violations": route_violations(read(os.path.join(variables["LOG_DIR"], "5_2_route.json")))}

    odb = require(os.path.join(variables["RESULTS_DIR"], "6_final.odb"))
    for corner, extreme in CORNERS.items():
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise SystemExit(f"logic_flow: {corner} corner needs exactly one Liberty file, got {liberty}")
        env = dict(os.environ, TIMING_LIBERTY=liberty[0], TIMING_ODB=odb, TIMING_SDC=variables["SDC_FILE"],
                   TIMING_RCX_RULES=os.path.join(os.environ["PDK_ROOT"], RCX_RULES.format(extreme)),
                   TIMING_SPEF=os.path.join(folder, f"{corner}.spef"))
        report = run(["openroad", "-no_init", "-exit", TIMING_SCRIPT], folder, f"timing_{corner}.log", env)
        worst = slacks(report, f"timing_{corner}.log")
        figures[f"setup_slack_{corner}_ns"] = worst["setup"]
        figures[f"hold_slack_{corner}_ns"] = worst["hold"]

    print(f"route_violations = {figures.pop('route_violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
