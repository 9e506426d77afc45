"""Self-checking Icarus testbench of rdac8_ctrl: failures, checks and reset_unknowns."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DESIGN = "rtl/rdac8_ctrl.sv"
BENCH_SOURCES = ["benches/logic/rdac8_ctrl_model.sv", "benches/logic/rdac8_ctrl_bench.sv"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
# Functional cell models with a 0.1 ns unit delay, as in the co-simulation images (mk/logic.mk)
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
TOP = "rdac8_ctrl_bench"
FIGURES = ("failures", "checks", "reset_unknowns")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")


def parse(text):
    """Figures that the testbench printed, each once and as a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise SystemExit(f"logic_bench: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise SystemExit(f"logic_bench: unreadable line '{line.strip()}'")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"logic_bench: the testbench printed no {', '.join(missing)}")
    return found


def run(command, folder, log):
    """Runs one tool into its own log; a tool that is missing or fails stops the bench."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SystemExit(f"logic_bench: cannot run {command[0]}: {error}")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"logic_bench: {command[0]} exited with {result.returncode} (see {log})")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="routed netlist of rdac8_ctrl, run with the kit's cell models in place of the RTL")
    args = parser.parse_args(argv)
    if not args.folder:
        raise SystemExit("logic_bench: no run folder given and SIGNOFF_DIR is not set")
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)

    image = os.path.join(folder, f"{TOP}.vvp")
    options, design = [], [os.path.join(ROOT, DESIGN)]
    if args.netlist:
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("logic_bench: PDK_ROOT is not set")
        models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
        options = CELL_DEFINES
        design = [os.path.join(models, name) for name in CELL_MODELS] + [os.path.abspath(args.netlist)]
    for path in design:
        if not os.path.isfile(path):
            raise SystemExit(f"logic_bench: no {path}")
    sources = design + [os.path.join(ROOT, source) for source in BENCH_SOURCES]
    run(["iverilog", "-g2012", "-Wall", *options, "-s", TOP, "-o", image] + sources, folder, "compile.log")
    output = run(["vvp", "-n", image], folder, "logic_bench.log")

    figures = parse(output)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
