"""Kit devices of a flattened subcircuit, and the devices of each role in the output core."""
import argparse
import re
import sys
from dataclasses import dataclass

KIT = "sky130_fd_pr__"
LEVELS = 20


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple

    def vector(self, quantity):
        return f"@m.{self.path}.m{self.model}[{quantity}]"


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list
    source: str


@dataclass(frozen=True)
class Role:
    """MOSFETs of one model family with one of the gates and either both ends or one source."""
    name: str
    model: str
    gates: tuple
    ends: frozenset = None
    source: str = None

    def matches(self, device):
        if len(device.nets) != 4:
            return False
        if device.model != self.model and not device.model.startswith(self.model + "_"):
            return False
        drain, gate, source, _ = device.nets
        if gate not in self.gates:
            return False
        if self.ends is not None:
            return {drain, source} == self.ends
        return self.source in (drain, source)


# Roles in the core, by the flattened names of its nets
ROLES = {
    "mc": Role("mc", KIT + "pfet", ("rn1",), ends=frozenset({"out", "vdd"})),
    "m6r": Role("m6r", KIT + "pfet", ("rn1",), ends=frozenset({"rout", "vdd"})),
    "m6": Role("m6", KIT + "pfet", ("n1",), ends=frozenset({"out", "vdd"})),
    "pair": Role("pair", KIT + "pfet_01v8_lvt", ("vin", "inm"), source="xmain_tail"),
    "replica_pair": Role("replica_pair", KIT + "pfet_01v8_lvt", ("vin", "inr"), source="xrep_tail"),
}


def logical_lines(text):
    """Statements of a SPICE file: comments dropped, '+' lines joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SystemExit("devices: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return [token for token in line.split() if token != "params:"]


def parse(text, source="netlist"):
    """Subcircuits of a netlist and the instances outside them."""
    library = {}
    top = []
    current = None
    control = False
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise SystemExit(f"devices: .subckt {words[1]} inside {current.name} in {source}")
            if len(words) < 2:
                raise SystemExit(f"devices: .subckt without a name in {source}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subcircuit(words[1], ports, [], source)
        elif keyword == ".ends":
            if current is None:
                raise SystemExit(f"devices: .ends without .subckt in {source}")
            if current.name in library:
                raise SystemExit(f"devices: {current.name} is defined twice in {source}")
            library[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise SystemExit(f"devices: {keyword} names no subcircuit in {source}")
            instance = Instance(keyword, tuple(positional[:-1]), positional[-1])
            (top if current is None else current.instances).append(instance)
    if current is not None:
        raise SystemExit(f"devices: {current.name} has no .ends in {source}")
    return library, top


def read(paths):
    """Subcircuits of several files, each defined once."""
    library = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise SystemExit(f"devices: cannot read {path}: {error}")
        found, _ = parse(text, str(path))
        for name, subcircuit in found.items():
            if name in library:
                raise SystemExit(f"devices: {name} is defined in {library[name].source} and {path}")
            library[name] = subcircuit
    return library


def flatten(library, cell, top):
    """Kit devices of a cell under the instance path top, nets named as the extraction names them."""
    cell, top = cell.lower(), top.lower()
    if cell not in library:
        raise SystemExit(f"devices: no subcircuit {cell}")
    own = {port: port for port in library[cell].ports}
    devices = []
    _expand(library, library[cell], own, "", top, devices, 0)
    return devices


def _expand(library, subcircuit, nets, prefix, path, devices, level):
    if level > LEVELS:
        raise SystemExit(f"devices: more than {LEVELS} levels below {subcircuit.name}")

    def outer(net):
        if net == "0":
            return net
        return nets.get(net, prefix + net)

    for instance in subcircuit.instances:
        here = f"{path}.{instance.name}"
        mapped = tuple(outer(net) for net in instance.nets)
        if instance.cell.startswith(KIT):
            devices.append(Device(here, instance.cell, mapped))
            continue
        child = library.get(instance.cell)
        if child is None:
            raise SystemExit(f"devices: {instance.name} in {subcircuit.name} names an unknown "
                             f"subcircuit {instance.cell}")
        if len(child.ports) != len(mapped):
            raise SystemExit(f"devices: {instance.name} gives {len(mapped)} nets to {child.name}, "
                             f"which has {len(child.ports)} ports")
        inner = dict(zip(child.ports, mapped))
        _expand(library, child, inner, f"{prefix}{instance.name}_", here, devices, level + 1)


def is_flat(library, cell):
    """True when the cell holds kit devices only, as an extracted netlist does."""
    return all(instance.cell.startswith(KIT) for instance in library[cell.lower()].instances)


def find(devices, role):
    found = [device for device in devices if role.matches(device)]
    for gate in role.gates:
        if not any(device.nets[1] == gate for device in found):
            where = f"ends {' '.join(sorted(role.ends))}" if role.ends else f"source {role.source}"
            raise SystemExit(f"devices: role {role.name} finds no {role.model} with gate {gate} and {where}")
    models = sorted({device.model for device in found})
    if len(models) > 1:
        raise SystemExit(f"devices: role {role.name} mixes {', '.join(models)}")
    return sorted(found, key=lambda device: device.path)


def resolve(devices, names):
    return {name: find(devices, ROLES[name]) for name in names}


def main(argv):
    parser = argparse.ArgumentParser(description="devices of each role of the output core in a netlist")
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--top", default="xcore")
    options = parser.parse_args(argv[1:])
    library = read(options.netlist)
    devices = flatten(library, options.cell, options.top)
    for name, found in resolve(devices, ROLES).items():
        print(f"{name}: {len(found)} x {found[0].model}, {found[0].vector('id')}")


if __name__ == "__main__":
    main(sys.argv)
