"""Output noise density of the noise bench at 100 kHz from its sweep, with the share of each block."""
import os
import re
import sys

import numpy as np

import devices
import table

SPOT_HZ = 1e5
SPECTRUM_FILE = "noise_spectrum.txt"
SHARES_FILE = "noise.txt"

GROUPS = (
    ("ladder", ".xladder."),
    ("switches", ".xsw"),
    ("divider", ".xfbm."),
    ("bias", ".xbias."),
    ("replica", ".xrep."),
    ("replica", ".xfbr."),
    ("replica", ".xrl"),
    ("replica", ".xcore.xt"),
    ("amplifier", ".xcore."),
)
DEVICE_TOTAL = re.compile(r"^onoise(\.m\..*\.m[a-z0-9_]+|_r\..*\.r(body|head))$")


def load(path):
    if not os.path.isfile(path):
        raise SystemExit(f"noise: no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != len(names):
        raise SystemExit(f"noise: expected one row of {len(names)} values in {path}")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError as error:
        raise SystemExit(f"noise: unreadable value in {path}: {error}")
    table = dict(zip(names, values))
    if "onoise_spectrum" not in table:
        raise SystemExit(f"noise: no onoise_spectrum in {path}")
    return table


def load_spectrum(path):
    """Frequency and output density (V/rtHz) of the sweep, rising in frequency and positive."""
    data = table.read(path, ["frequency", "onoise_spectrum"], "noise", 2)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise SystemExit(f"noise: frequencies out of order in {path}")
    if np.any(density <= 0):
        raise SystemExit(f"noise: a density of zero or less in {path}")
    return frequency, density


def spot(frequency, density, target=SPOT_HZ):
    """The density at a point of the sweep that lies on the target frequency; no interpolation."""
    matches = np.flatnonzero(np.abs(frequency / target - 1) < 1e-9)
    if len(matches) != 1:
        raise SystemExit(f"noise: the sweep has no point at {target:g} Hz")
    return density[matches[0]]


CORE = "xdut.xcore"
DIVIDER_NETS = ({"out", "fbm"}, {"fbm", "vss"})
REPLICA_NETS = {"rout", "rn1", "fbr", "inr"}


def core_groups(netlist):
    """Block of each device of a flat (extracted) core, found by its nets: {path: group}.

    An extracted core has no instance names to group by. The main divider is the resistors
    between out, fbm and vss; the replica is every device on one of its own nets, but for Mc,
    which belongs to the main output stage. An empty map means a hierarchical core.
    """
    library = devices.read([netlist])
    if "core" not in library or not devices.is_flat(library, "core"):
        return {}
    groups = {}
    for device in devices.flatten(library, "core", CORE):
        nets = set(device.nets[:2]) if "res_" in device.model else set(device.nets)
        if "res_" in device.model and nets in DIVIDER_NETS:
            groups[device.path] = "divider"
        elif devices.ROLES["mc"].matches(device):
            groups[device.path] = "amplifier"
        elif nets & REPLICA_NETS or any(net.startswith(("xrep_", "xfbr_")) for net in nets):
            groups[device.path] = "replica"
        else:
            groups[device.path] = "amplifier"
    return groups


def group_of(name, groups):
    for path, group in groups.items():
        if f".{path}." in name:
            return group
    return next((label for label, key in GROUPS if key in name), "bench")


def split(table, groups=None):
    """Total density and the root-sum-square of each group's devices, in V/rtHz.

    groups: block of each device path of a flat core (core_groups); names decide elsewhere.
    """
    groups = groups or {}
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["bench"] = 0.0
    for name, value in table.items():
        if not DEVICE_TOTAL.match(name):
            continue
        if value < 0 or not np.isfinite(value):
            raise SystemExit(f"noise: bad density {value} for {name}")
        shares[group_of(name, groups)] += value ** 2
    total = table["onoise_spectrum"]
    if not np.isfinite(total) or total <= 0:
        raise SystemExit(f"noise: bad total density {total}")
    return total, {name: np.sqrt(power) for name, power in shares.items()}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    netlist = os.path.join(folder, "cells.spice")
    if not os.path.isfile(netlist):
        raise SystemExit(f"noise: no netlist {netlist} beside the data")
    density = spot(*load_spectrum(os.path.join(folder, SPECTRUM_FILE)))
    total, shares = split(load(os.path.join(folder, SHARES_FILE)), core_groups(netlist))

    # the shares come from a second analysis at 100 kHz alone, which must repeat the sweep's point
    if abs(total / density - 1) > 1e-6:
        raise SystemExit(f"noise: the shares' total {total:.6g} V/rtHz differs from the sweep's {density:.6g} V/rtHz")
    print(f"out_nv = {density * 1e9:.6g}")
    for name, value in shares.items():
        print(f"{name}_nv = {value * 1e9:.6g}")


if __name__ == "__main__":
    main(sys.argv)
