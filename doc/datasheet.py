"""Results table of the datasheet from a finished `signoff run` of each configuration (make datasheet)."""
import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIGURATIONS = ("signoff/rdac8.toml", "signoff/core.toml")
OUT = os.path.join(ROOT, "doc", "datasheet_results.rst")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Benches whose figures come from no transistor netlist
SOURCES = {"model": "model", "logic_bench": "RTL", "logic_flow": "flow"}

# signoff heads a cell that it extracted from layout in a run's cells.spice with this line
EXTRACTED = re.compile(r"^\* core, extracted\b", re.MULTILINE)


def fail(text):
    raise SystemExit(f"datasheet: {text}")


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path} is not valid TOML: {error}")


def read_rows(root, config):
    """[[spec]] rows of a configuration, its included files' first as signoff orders them.

    Each row gets locked = True when it comes from a .limits.toml file.
    """
    path = os.path.join(root, config)
    data = read_toml(path)
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        for entry in read_toml(os.path.join(root, other)).get("spec", []):
            rows.append(dict(entry, locked=other.endswith(".limits.toml")))
    rows += [dict(entry, locked=False) for entry in data.get("spec", [])]
    for row in rows:
        if not isinstance(row.get("name"), str) or "." not in row.get("figure", ""):
            fail(f"a [[spec]] row of {config} lacks its name or its figure BENCH.NAME: {row}")
        if "min" not in row and "max" not in row and not row.get("stretch"):
            fail(f"the row {row['name']} of {config} has no limit")
    return rows


def read_values(path):
    """{row: [(value, where, netlist, unit)]} in the file's order."""
    if not os.path.isfile(path):
        fail(f"no values file {path}")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            fail(f"{path} does not start with the columns {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                fail(f"line {number} of {path} has {len(fields)} fields")
            name, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                fail(f"line {number} of {path} holds no number ({text!r})")
            if not math.isfinite(value) or not name or not where:
                fail(f"line {number} of {path} is incomplete or not finite")
            found.setdefault(name, []).append((value, where, netlist, unit))
    return found


def split_cells(line):
    # table.md escapes a bar inside a cell as \|
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\) \| ", line[1:-1].strip())
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    """Lines of table.md as dicts of its columns."""
    if not os.path.isfile(path):
        fail(f"no table {path}")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        fail(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    entries = []
    for line in lines[2:]:
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            fail(f"unreadable line in {path}: {line}")
        entries.append(dict(zip(TABLE_HEADER, cells)))
    return entries


def read_report(path):
    """Verdict, the spec check's items by name and its notes."""
    if not os.path.isfile(path):
        fail(f"no report {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        for item in items.values():
            if item["status"] not in ("pass", "fail", "error") or not isinstance(item.get("text", ""), str):
                raise KeyError("status")
        verdict, notes = report["verdict"], list(spec["notes"])
    except (ValueError, KeyError, TypeError) as error:
        fail(f"{path} is not a signoff report with a spec check ({error!r})")

    # a partial run (--only) judged some checks alone
    if verdict not in ("PASS", "OPEN", "FAIL"):
        fail(f"{path} holds the verdict {verdict!r} and not that of a whole run")
    return verdict, items, notes


def read_pending(path):
    """Reasons of signoff/pending by key."""
    if not os.path.isfile(path):
        fail(f"no pending list {path}")
    reasons = {}
    with open(path) as handle:
        for line in handle:
            words = line.strip().split(None, 1)
            if words and not words[0].startswith("#"):
                reasons[words[0]] = words[1] if len(words) > 1 else ""
    return reasons


def margin(row, value):
    """How far a value lies inside the row's limits; the least margin is the worst."""
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    return min(bounds, default=0)


def worst(row, values):
    """The (value, where, netlist, unit) with the least margin; the first of equals."""
    return min(values, key=lambda entry: margin(row, entry[0]))


def run_folder(build, name, bench, where):
    return os.path.join(build, "signoff", name, "spec", bench, re.sub(r"[^\w.+-]", "_", where))


def source(row, name, build, found):
    """What the figure was simulated on: extracted core, schematic, model, RTL or flow."""
    bench = row["figure"].rpartition(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if found is None:
        return ""
    _, where, netlist, _ = found
    if netlist == "layout":
        return "extracted core"
    cells = os.path.join(run_folder(build, name, bench, where), "cells.spice")
    if not os.path.isfile(cells):
        fail(f"no netlist {cells} for the row {row['name']}")
    with open(cells) as handle:
        return "extracted core" if EXTRACTED.search(handle.read()) else "schematic"


def status(row, item, notes, pending, measured):
    """met, missed, stretch or pending, with the reason where there is one."""
    if row.get("stretch"):
        note = next((text for text in notes if text.startswith(f"stretch row {row['name']}, ")), None)
        if note is None:
            fail(f"the report has no note on the stretch row {row['name']}")
        word, _, text = note[len(f"stretch row {row['name']}, "):].partition(": ")
        word = word.replace(" on the schematic", "")
        reason = pending.get(row["name"]) or (text if word == "not measured" else "")
        return f"stretch, {word}" + f": {reason}" * bool(reason)
    if item is None:
        fail(f"the report has no item for the row {row['name']}")
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return f"pending: {item['pending']}"
    if not measured:
        return f"not measured: {item['text']}"
    return "missed" + f": {item['text']}" * (item["status"] == "error")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def place(where):
    return re.sub(r" temp=(\S+)", r", \1 C", where).replace(" sample ", ", sample ")


def results(root, config, build, pending):
    """One line of the table per row of a configuration, in signoff's order."""
    name = os.path.splitext(os.path.basename(config))[0]
    rows = read_rows(root, config)
    spec = os.path.join(build, "signoff", name, "spec")
    values = read_values(os.path.join(spec, "values.csv"))
    table = read_table(os.path.join(spec, "table.md"))
    verdict, items, notes = read_report(os.path.join(build, "signoff", name, "report.json"))
    if len(table) != len(rows):
        fail(f"{spec}/table.md has {len(table)} rows and {config} {len(rows)}")
    unknown = set(values) - {row["name"] for row in rows}
    if unknown:
        fail(f"{spec}/values.csv holds rows that {config} lacks: {', '.join(sorted(unknown))}")

    lines = []
    for row, entry in zip(rows, table):
        if entry["Row"] != (row.get("about") or row["name"]):
            fail(f"{spec}/table.md names {entry['Row']!r} where {config} has the row {row['name']}")
        found = worst(row, values[row["name"]]) if row["name"] in values else None
        if found is not None and found[3] != row.get("unit", ""):
            fail(f"{spec}/values.csv gives {row['name']} in {found[3]!r}, not {row.get('unit', '')!r}")
        lines.append({
            "row": row["name"],
            "locked": row["locked"],
            "limit": limit_text(row),
            "figure": "none" if found is None else f"{found[0]:.4g} {row.get('unit', '')}".rstrip(),
            "where": "" if found is None else place(found[1]),
            "source": source(row, name, build, found),
            "status": status(row, items.get(re.sub(r"\s+", "_", row["name"])), notes, pending, found is not None),
        })
    return name, verdict, lines


def run_date(build, names):
    """Date of the latest report, as the run wrote it."""
    times = [os.path.getmtime(os.path.join(build, "signoff", name, "report.json")) for name in names]
    return datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc).date().isoformat()


def list_table(lines, columns):
    text = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for _, _, width in columns), ""]
    text.append("   * - " + "\n     - ".join(title for title, _, _ in columns))
    for line in lines:
        cells = [line[key].replace("*", r"\*") for _, key, _ in columns]
        text.append("   * - " + "\n     - ".join(cells).replace(" \n", "\n"))
    return "\n".join(text)


def render(runs, commit, date):
    columns = [("row", "row", 14), ("limit", "limit", 12), ("figure", "figure", 10),
               ("worst at", "where", 14), ("source", "source", 10), ("status", "status", 40)]
    configurations = " and ".join(f"``signoff run signoff/{name}.toml``" for name, _, _ in runs)
    verdicts = ", ".join(f"{name} SIGNOFF {verdict}" for name, verdict, _ in runs)
    locked = [line for _, _, lines in runs for line in lines if line["locked"]]
    own = [line for _, _, lines in runs for line in lines if not line["locked"]]
    parts = [
        ".. Generated by doc/datasheet.py through `make datasheet`; edits are lost at the next run.",
        "",
        f"These figures come from {configurations} at commit ``{commit}``, finished on {date} "
        f"({verdicts}).",
        "",
        "Rows of the specification",
        "^^^^^^^^^^^^^^^^^^^^^^^^^",
        "",
        list_table(locked, columns),
    ]
    if own:
        parts += ["", "Rows of the project", "^^^^^^^^^^^^^^^^^^^", "", list_table(own, columns)]
    return "\n".join(parts) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py", description=__doc__)
    parser.add_argument("--commit", required=True, help="commit that the sign-off run was made from")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"), help="build folder of the run")
    parser.add_argument("--root", default=ROOT, help="checkout that holds signoff/")
    parser.add_argument("--date", help="date of the run (default: when its reports were written)")
    parser.add_argument("--config", action="append", help="configuration under the checkout (repeated; default: "
                        + " and ".join(CONFIGURATIONS) + ")")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv[1:])
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        fail(f"{args.commit!r} is not a commit hash")

    pending = read_pending(os.path.join(args.root, "signoff", "pending"))
    runs = [results(args.root, config, args.build, pending) for config in args.config or CONFIGURATIONS]
    date = args.date or run_date(args.build, [name for name, _, _ in runs])
    with open(args.out, "w") as handle:
        handle.write(render(runs, args.commit, date))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main(sys.argv)
