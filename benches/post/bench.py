"""Command benches: a deck written from a template around the netlist that signoff simulates."""
import os
import re
import subprocess
from dataclasses import dataclass

import devices

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SAVE_MARKER = "* devices: save"
WRITE_MARKER = "* devices: write"
ERRORS = re.compile(r"^\s*error\b|\berror:|could not find a valid modelname|timestep too small"
                    r"|simulation\(s\) aborted|no such vector|iteration limit reached", re.IGNORECASE)


@dataclass
class Setting:
    header: str
    netlist: str
    folder: str


def setting():
    """Header, cells and run folder that signoff hands a command bench."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name, "")
        if not value:
            raise SystemExit(f"bench: {name} is not set")
        values[name] = os.path.abspath(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise SystemExit(f"bench: {name} names no file ({values[name]})")
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise SystemExit(f"bench: SIGNOFF_DIR names no folder ({values['SIGNOFF_DIR']})")
    return Setting(values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"])


def project_includes(header, root=ROOT):
    """Files of the project that the header includes (signoff's spice.include)."""
    found = []
    with open(header) as handle:
        for line in handle:
            words = line.split(None, 1)
            if len(words) < 2 or words[0].lower() not in (".include", ".inc"):
                continue
            path = os.path.realpath(words[1].strip().strip("\"'"))
            if path.startswith(os.path.realpath(root) + os.sep):
                found.append(path)
    return found


def subcircuits(template_text, setting, root=ROOT):
    """Files that define every subcircuit the template needs, and their library.

    The netlist and the header come first. A subcircuit that neither defines (core, while only its
    children are listed cells) is taken from analog/, together with what it needs in turn.
    """
    files = [setting.netlist] + project_includes(setting.header, root)
    library = devices.read(files)
    _, top = devices.parse("\n".join(template_text.splitlines()[1:]), "template")
    wanted = [instance.cell for instance in top]
    added = []
    while True:
        missing = [cell for cell in wanted if not cell.startswith(devices.KIT) and cell not in library]
        if not missing:
            return added, library

        # every pass adds the missing cell or stops, so the loop ends
        cell = missing[0]
        path = os.path.join(root, "analog", f"{cell}.sp")
        if not os.path.isfile(path):
            raise SystemExit(f"bench: no subcircuit {cell} in the netlist, the header or analog/")
        found = devices.read([path])
        if cell not in found:
            raise SystemExit(f"bench: {path} does not define {cell}")
        for name, subcircuit in found.items():
            if name in library:
                raise SystemExit(f"bench: {name} of {path} is already defined in {library[name].source}")
            library[name] = subcircuit
            wanted += [instance.cell for instance in subcircuit.instances]
        added.append(path)


def compose(template_text, includes, top, flat, columns, data_file):
    """Deck from a template: includes in place of its own, device saves and writes at its markers.

    columns: (name, vector) pairs written to data_file under their names. On a flat (extracted) core
    the template's inner nets below top (xcore.xmain.n1) take the extraction's names (xcore.xmain_n1).
    """
    lines = template_text.splitlines()
    if not lines:
        raise SystemExit("bench: empty template")
    title, body = lines[0], lines[1:]
    for marker in (SAVE_MARKER, WRITE_MARKER):
        count = sum(line.strip() == marker for line in body)
        if count != 1:
            raise SystemExit(f"bench: the template has {count} lines '{marker}'")

    deck = [title] + [f".include {path}" for path in includes]
    for line in body:
        stripped = line.strip()
        if stripped.lower().startswith((".include", ".inc ")):
            continue
        if stripped == SAVE_MARKER:
            deck += [f"save {vector}" for _, vector in columns]
            continue
        if stripped == WRITE_MARKER:
            deck += [f"let {name} = {vector}" for name, vector in columns]
            deck.append(f"wrdata {data_file} " + " ".join(name for name, _ in columns))
            continue
        if flat:
            line = re.sub(rf"\b{re.escape(top)}\.(\w+(?:\.\w+)+)",
                          lambda match: f"{top}.{match.group(1).replace('.', '_')}", line)
        deck.append(line)
    return "\n".join(deck) + "\n"


def build(template, setting, cell, top, quantities, data_file, root=ROOT):
    """Deck of a template around the setting's netlist, and the devices of each role.

    quantities: role name to the @m quantities written for each of its devices, as ROLE_QUANTITY_K.
    """
    with open(template) as handle:
        text = handle.read()
    added, library = subcircuits(text, setting, root)
    found = devices.resolve(devices.flatten(library, cell, top), quantities)
    columns = []
    for role, names in quantities.items():
        for index, device in enumerate(found[role]):
            columns += [(f"{role}_{name}_{index}", device.vector(name)) for name in names]
    includes = [setting.header, setting.netlist] + added
    deck = compose(text, includes, top, devices.is_flat(library, cell), columns, data_file)
    return deck, found


def simulate(deck, folder, name="run", command=("ngspice", "-b")):
    """Runs the deck in batch mode in folder; any failure or error line in its log ends the bench."""
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    try:
        with open(log_path, "w") as log:
            status = subprocess.run([*command, deck_path], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise SystemExit(f"bench: cannot run {command[0]}: {error}")
    with open(log_path) as log:
        errors = [line.strip() for line in log if ERRORS.search(line)]
    if status != 0 or errors:
        shown = "; ".join(errors[:5]) or "no error line"
        raise SystemExit(f"bench: {command[0]} failed (exit {status}) in {log_path}: {shown}")
    return log_path
