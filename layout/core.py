#!/usr/bin/env python3
"""Layout of the rdac8 output core (cell core of analog/core.sp), written with gdstk."""
import argparse
import json
from dataclasses import dataclass
from pathlib import Path

import gdstk


@dataclass(frozen=True)
class Mos:
    device: str
    length: float
    finger: float
    fingers: int


# Device sizes of analog/*.sp, fingers of one unit

TAIL = Mos("pfet_01v8", 1.0, 10.0, 10)
PAIR = Mos("pfet_01v8_lvt", 0.6, 12.0, 6)
DIODE_LOAD = Mos("nfet_01v8_lvt", 2.0, 7.0, 8)
NMOS_MIRROR = Mos("nfet_01v8_lvt", 2.0, 7.0, 8)
PMOS_MIRROR = Mos("pfet_01v8", 1.0, 10.0, 3)
OUTPUT = Mos("pfet_01v8", 0.5, 10.0, 10)
OUTPUT_DUMMY = Mos("pfet_01v8", 0.5, 10.0, 10)
DUMMY_DIODE = Mos("pfet_01v8", 0.5, 10.0, 4)
DUMMY_SINK = Mos("nfet_01v8", 0.5, 5.0, 4)
SINK = Mos("nfet_01v8", 0.5, 5.0, 38)
COUPLING = Mos("pfet_01v8", 0.5, 10.0, 48)
REPLICA_OUTPUT = Mos("pfet_01v8", 0.5, 10.0, 48)
TRIM_SWITCH_P = Mos("pfet_01v8", 0.15, 1.0, 1)
TRIM_SWITCH_N = Mos("nfet_01v8", 0.15, 0.5, 1)
INVERTER_P = Mos("pfet_01v8", 0.15, 1.0, 1)
INVERTER_N = Mos("nfet_01v8", 0.15, 0.5, 1)
TEST_GATE_P = Mos("pfet_01v8", 0.5, 1.0, 1)
TEST_GATE_N = Mos("nfet_01v8", 0.5, 1.0, 1)
MAIN_UNITS = 3
COUPLING_UNITS = 3

RESISTOR_WIDTH = 2.85
TRIM_WIDTH = 0.35
NULLING_LENGTH = 6.65
REPLICA_NULLING_LENGTH = 20.0
FEEDBACK_LENGTH = 86.55
REPLICA_FEEDBACK_LENGTH = 86.55
REPLICA_LOAD_LENGTH = 62.995
TRIM_LENGTH = 61.86
MILLER_SIDE = 34.0
REPLICA_MILLER_SIDE = 28.0

# Replica load trim by bit: units in series and in parallel in each leg. Switch fingers double with the bit.
TRIM_SERIES = (8, 4, 2, 1, 1)
TRIM_PARALLEL = (1, 1, 1, 1, 2)
TRIM_BITS = len(TRIM_SERIES)


def trim_leg(bit, side):
    """Rows of one trim leg, from the array's edge inward.

    The rout end comes first and the switch end last, and the sides alternate so that the switch end is
    always on the left, where the switches are.
    """
    end = f"t{bit}{side}"
    series = TRIM_SERIES[bit]
    rows = []
    for unit in range(series):
        near = "rout" if unit == 0 else f"{end}_{unit}"
        far = end if unit == series - 1 else f"{end}_{unit + 1}"
        left, right = (far, near) if (series - 1 - unit) % 2 == 0 else (near, far)
        rows += [(f"Rt{bit}{side}", TRIM_WIDTH, TRIM_LENGTH, left, right, True)] * TRIM_PARALLEL[bit]
    return rows


# Resistor array from the top: label, width, length, left net, right net, replica. Every row is right-aligned.
# The trim legs sit outside the replica load, the lower ones mirroring the upper, so a linear gradient
# changes each pair's conductance only in second order. Series joints sit on the same side of both rows
# they join; f1 and g2 are joined by right-hand tracks.
TRIM_DUMMY = ("dummy", TRIM_WIDTH, TRIM_LENGTH, "vss", "vss", False)
ARRAY = [
    TRIM_DUMMY,
    *[row for bit in range(TRIM_BITS) for row in trim_leg(bit, "h")],
    ("Rlh", RESISTOR_WIDTH, REPLICA_LOAD_LENGTH, "vdd", "rout", True),
    ("Rf_r", RESISTOR_WIDTH, REPLICA_FEEDBACK_LENGTH, "rout", "f1", True),
    ("Rg_r", RESISTOR_WIDTH, REPLICA_FEEDBACK_LENGTH, "g1", "fbr", True),
    ("Rg_r", RESISTOR_WIDTH, REPLICA_FEEDBACK_LENGTH, "g1", "g2", True),
    ("Rf", RESISTOR_WIDTH, FEEDBACK_LENGTH, "out", "fbm", False),
    ("Rg", RESISTOR_WIDTH, FEEDBACK_LENGTH, "vss", "fbm", False),
    ("Rf_r", RESISTOR_WIDTH, REPLICA_FEEDBACK_LENGTH, "f2", "f1", True),
    ("Rf_r", RESISTOR_WIDTH, REPLICA_FEEDBACK_LENGTH, "f2", "fbr", True),
    ("Rg_r", RESISTOR_WIDTH, REPLICA_FEEDBACK_LENGTH, "vss", "g2", True),
    ("Rll", RESISTOR_WIDTH, REPLICA_LOAD_LENGTH, "vss", "rout", True),
    *[row for bit in reversed(range(TRIM_BITS)) for row in reversed(trim_leg(bit, "l"))],
    TRIM_DUMMY,
]

# Miller row from the left: label, capacitor side, nulling resistor, first-stage node, output, replica
MILLER = [
    ("Cc", MILLER_SIDE, NULLING_LENGTH, "n1m", "out", False),
    ("Cc", MILLER_SIDE, NULLING_LENGTH, "n1m", "out", False),
    ("Cc_r", REPLICA_MILLER_SIDE, REPLICA_NULLING_LENGTH, "rn1", "rout", True),
    ("Cc", MILLER_SIDE, NULLING_LENGTH, "n1m", "out", False),
]

# Placement, in um

DUMMY_FINGERS = 2
ISLAND_GAP = 1.0
FAMILY_GAP = 2.0
SIGNAL_WIDTH = 0.5
TRACK_WIDTH = {"out": 1.0, "rout": 1.0}
TRACK_SPACE = 0.4
TRUNK_WIDTH = {"vss": 2.0, "vdd": 2.0, "out": 1.0, "rout": 1.0}
TRUNK_SPACE = 0.6
CHANNEL_GAP = 2.0
RESISTOR_SPACE = 1.0
MIM_SPACE = 2.4
SECTION_GAP = 2.0
WELL_GAP = 4.0
RAIL_SPACE = 0.4
POCKET_GAP = 1.0
END_CLEARANCE = 0.5
SPINE_WIDTH = 0.5
PORTS = ["vin", "out", "fbm", "inm", "fbr", "inr", "vbp", "vbn", "trim0", "trim1", "trim2", "trim3", "trim4",
         "at_n1", "at_dum", "atest", "vdd", "vss"]

# Channel trunks, outermost first
TRUNKS = ["vss", "vdd", "out", "rout", "vbn", "vbp", "vin", "inm", "inr", "fbm", "fbr", "n1m", "rn1",
          "vdum", "ma_m", "ma_r", "dp_m", "dn_m", "dp_r", "dn_r", "tail_m", "tail_r",
          *[f"trim{bit}" for bit in range(TRIM_BITS)], "at_n1", "at_dum", "atest", "at_n1b", "at_dumb"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Geometry in nm, from the kit's rules and its own device cells
GRID = 5
CONTACT = 170
CONTACT_END = 80
LICON_PITCH = 340
MCON_PITCH = 360
SD = CONTACT + 2 * 60
ENDCAP = 150
BAR_LOW = 170
BAR_CONTACT = 250
BAR_HIGH = 500
STRIP = 260
STUB_OFFSET = 400
GATE_PAD = 135
VIA_REACH = 160
TAP_HEIGHT = 410
TAP_CONTACT = 120
RAIL_HEIGHT = 800
IMPLANT = 125
LVT_ENCLOSURE = 180
NWELL_MARGIN = 1000
VIA = {"via1": (150, 170, 85), "via2": (200, 200, 85), "via3": (200, 200, 90)}
PAD = 500
HEAD = 2080
SLOT = (190, 2000)
SLOT_CENTRES = {RESISTOR_WIDTH: (-1065, -355, 355, 1065), TRIM_WIDTH: (0,)}
RPM_ENCLOSURE = 200
NPC_ENCLOSURE = 95
RESISTOR_PSDM = 775
PLATE_MARGIN = 200
TOP_VIA_PITCH = 2000
NULLING_INSET = 2000
NULLING_RISE = 2500
TAB_INSET = 3000


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def snap(value):
    return (value // GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x0 == x1 or y0 == y1:
            return
        if any(value % GRID for value in (x0, y0, x1, y1)):
            raise ValueError(f"{layer} box off the {GRID} nm grid: {(x0, y0, x1, y1)}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=datatype))

    def text(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))


class Mirrored:
    """A drawing seen upside down: boxes are reflected about y = 0."""

    def __init__(self, drawing):
        self.drawing = drawing

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, -y1, x1, -y0)


def fill(d, layer, x0, y0, x1, y1, size, pitch):
    """Squares of one cut layer centred in the box, at least one."""
    columns = max(1, (x1 - x0 - size) // pitch + 1)
    rows = max(1, (y1 - y0 - size) // pitch + 1)
    left = x0 + snap((x1 - x0 - size - (columns - 1) * pitch) // 2)
    bottom = y0 + snap((y1 - y0 - size - (rows - 1) * pitch) // 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            d.box(layer, x, y, x + size, y + size)


def vias(d, layer, x0, y0, x1, y1):
    size, space, enclosure = VIA[layer]
    fill(d, layer, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size, size + space)


def via_stack(d, x, y, lower, upper, width=PAD, height=PAD):
    metals = ["met1", "met2", "met3", "met4"]
    x0, y0 = snap(x - width // 2), snap(y - height // 2)
    x1, y1 = x0 + width, y0 + height
    first, last = metals.index(lower), metals.index(upper)
    for level in range(first, last + 1):
        d.box(metals[level], x0, y0, x1, y1)
    for level in range(first, last):
        vias(d, f"via{level + 1}", x0, y0, x1, y1)


# Devices

def mosfet(d, spec, x, y, fingers, source_end, drain_end, gate_end):
    """Multi-finger MOSFET with its diffusion's lower left corner at (x, y) and vertical gates.

    Strips run source, drain, source from the left, each on met1 from the diffusion to the y given for
    its terminal. The gate leaves through a poly bar and li strap above the diffusion to a met1 stub
    right of it. Returns the strips' x by terminal, the stub's x and the diffusion's right edge.
    """
    length, width = nm(spec.length), nm(spec.finger)
    pitch = length + SD
    right = x + fingers * length + (fingers + 1) * SD
    top = y + width
    d.box("diff", x, y, right, top)

    # source and drain strips
    count = (width - 2 * CONTACT_END - CONTACT) // LICON_PITCH + 1
    first = y + snap((width - CONTACT - (count - 1) * LICON_PITCH) // 2)
    li_low, li_high = first - CONTACT_END, first + (count - 1) * LICON_PITCH + CONTACT + CONTACT_END
    strips = {"source": [], "drain": []}
    for k in range(fingers + 1):
        centre = x + SD // 2 + k * pitch
        terminal = "source" if k % 2 == 0 else "drain"
        strips[terminal].append(centre)
        for n in range(count):
            d.box("licon", centre - 85, first + n * LICON_PITCH, centre + 85, first + n * LICON_PITCH + CONTACT)
        d.box("li", centre - 85, li_low, centre + 85, li_high)
        fill(d, "mcon", centre - 85, li_low, centre + 85, li_high, CONTACT, MCON_PITCH)
        end = source_end if terminal == "source" else drain_end
        d.box("met1", centre - STRIP // 2, min(end, li_low), centre + STRIP // 2, max(end, li_high))

    # gates and poly bar
    contact = top + BAR_CONTACT
    for k in range(fingers):
        left = x + SD + k * pitch
        d.box("poly", left, y - ENDCAP, left + length, top + BAR_HIGH)
        middle = left + length // 2
        d.box("licon", middle - 85, contact, middle + 85, contact + CONTACT)
    first_gate, last_gate = x + SD + length // 2, right - SD - length // 2
    # short gates get a wider bar so the end contacts keep their poly enclosure
    d.box("poly", min(x + SD, first_gate - GATE_PAD), top + BAR_LOW, max(right - SD, last_gate + GATE_PAD),
          top + BAR_HIGH)
    d.box("npc", first_gate - 185, contact - 100, last_gate + 185, contact + CONTACT + 100)

    # gate stub
    stub = right + STUB_OFFSET
    d.box("li", first_gate - 165, contact, stub + 85, contact + CONTACT)
    d.box("mcon", stub - 85, contact, stub + 85, contact + CONTACT)
    d.box("met1", stub - STRIP // 2, min(gate_end, contact - 60), stub + STRIP // 2,
          max(gate_end, contact + CONTACT + 60))

    # implants
    d.box("psdm" if spec.device.startswith("pfet") else "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT,
          top + IMPLANT)
    if spec.device.endswith("_lvt"):
        d.box("lvtn", x - LVT_ENCLOSURE, y - LVT_ENCLOSURE, right + LVT_ENCLOSURE, top + LVT_ENCLOSURE)
    return strips, stub, right


def tap_strip(d, well, x0, x1, y):
    """Body tap along [x0, x1] with li and met1 over it: "n" in the well, "p" in the substrate."""
    d.box("tap", x0, y, x1, y + TAP_HEIGHT)
    fill(d, "licon", x0 + 80, y + TAP_CONTACT, x1 - 80, y + TAP_CONTACT + CONTACT, CONTACT, LICON_PITCH)
    d.box("li", x0, y, x1, y + TAP_HEIGHT)
    fill(d, "mcon", x0 + 80, y + TAP_CONTACT, x1 - 80, y + TAP_CONTACT + CONTACT, CONTACT, MCON_PITCH)
    d.box("met1", x0, y, x1, y + TAP_HEIGHT)
    d.box("nsdm" if well == "n" else "psdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP_HEIGHT + IMPLANT)


def resistor(d, x, y, length, vertical=False, implants=True, width=RESISTOR_WIDTH):
    """res_high_po, 2.85 or 0.35 um wide, body from (x, y) along x (along y if vertical).

    Returns the met1 boxes of its heads, the one at (x, y) first.
    """
    slots = SLOT_CENTRES[width]
    width, body = nm(width), nm(length)

    def place(a0, b0, a1, b1):
        # a along the body, b across it
        if vertical:
            return x + b0, y + a0, x + b1, y + a1
        return x + a0, y + b0, x + a1, y + b1

    def put(layer, *box):
        d.box(layer, *place(*box))

    put("poly", -HEAD, 0, body + HEAD, width)
    put("poly_res", 0, 0, body, width)
    heads = []
    for start, sign in ((0, -1), (body, 1)):
        for centre in slots:
            middle = width // 2 + centre
            put("licon", start, middle - SLOT[0] // 2, start + sign * SLOT[1], middle + SLOT[0] // 2)
        outer = start + sign * HEAD
        put("li", start - sign * CONTACT_END, 0, outer, width)
        metal = place(start - sign * 25, 20, outer - sign * 60, width - 20)
        d.box("met1", *metal)
        metal = (min(metal[0], metal[2]), min(metal[1], metal[3]), max(metal[0], metal[2]), max(metal[1], metal[3]))
        fill(d, "mcon", metal[0] + 60, metal[1] + 60, metal[2] - 60, metal[3] - 60, CONTACT, MCON_PITCH)
        heads.append(metal)
    if implants:
        for layer, margin in (("npc", NPC_ENCLOSURE), ("rpm", RPM_ENCLOSURE), ("psdm", RESISTOR_PSDM)):
            put(layer, -HEAD - margin, -margin, body + HEAD + margin, width + margin)
    return heads


def mim(d, x, y, side):
    """cap_mim_m3_1 with a square capm of the given side from (x, y); returns its met4 top plate."""
    size = nm(side)
    d.box("met3", x - PLATE_MARGIN, y - PLATE_MARGIN, x + size + PLATE_MARGIN, y + size + PLATE_MARGIN)
    d.box("capm", x, y, x + size, y + size)
    top = (x + PLATE_MARGIN, y + PLATE_MARGIN, x + size - PLATE_MARGIN, y + size - PLATE_MARGIN)
    d.box("met4", *top)
    fill(d, "via3", top[0] + 100, top[1] + 100, top[2] - 100, top[3] - 100, 200, TOP_VIA_PITCH)
    return top


# Device rows

@dataclass
class Island:
    label: str
    spec: Mos
    fingers: int
    drain: str
    gate: str
    source: str
    replica: bool = False
    dummy: bool = False


@dataclass
class Part:
    label: str
    spec: Mos
    units: int
    drain: str
    gate: str
    source: str
    replica: bool = False

    def island(self, fingers):
        return Island(self.label, self.spec, fingers, self.drain, self.gate, self.source, self.replica)

    def halves(self, larger_first=True):
        total = self.spec.fingers * self.units
        big, small = (total + 1) // 2, total // 2
        return (big, small) if larger_first else (small, big)


def merged(islands):
    """Neighbours that are the same device share one diffusion."""
    result = []
    for island in islands:
        if island.fingers == 0:
            continue
        last = result[-1] if result else None
        if last and (last.label, last.spec, last.drain, last.gate, last.source) == (
                island.label, island.spec, island.drain, island.gate, island.source):
            last.fingers += island.fingers
        else:
            result.append(Island(**vars(island)))
    return result


def with_dummies(islands, rail):
    ends = [Island("dummy", islands[index].spec, DUMMY_FINGERS, rail, rail, rail, dummy=True) for index in (0, -1)]
    return [ends[0]] + islands + [ends[1]]


def single_family(main, replica, rail, extras=()):
    """Halves of the main device either side of the replica's: M R R M."""
    main_left, main_right = main.halves()
    replica_left, replica_right = replica.halves()
    islands = [part.island(part.spec.fingers * part.units) for part in extras]
    islands += [main.island(main_left), replica.island(replica_left), replica.island(replica_right),
                main.island(main_right)]
    return with_dummies(merged(islands), rail)


def pair_family(first, second, replica_first, replica_second, rail):
    """Two devices crossed ABBA, main halves outside and replica halves inside: A B a b b a B A.

    With an odd finger count the larger half of A goes left and that of B right. That keeps the main
    and replica centroids together, while A and B end up about one finger pitch apart.
    """
    a_left, a_right = first.halves(True)
    b_left, b_right = second.halves(False)
    ra_left, ra_right = replica_first.halves(True)
    rb_left, rb_right = replica_second.halves(False)
    islands = [first.island(a_left), second.island(b_left), replica_first.island(ra_left),
               replica_second.island(rb_left), replica_second.island(rb_right), replica_first.island(ra_right),
               second.island(b_right), first.island(a_right)]
    return with_dummies(merged(islands), rail)


def rows():
    """Rows from the top: name, well, rail, families, nets above the row and nets below it."""
    coupling = single_family(Part("Mc", COUPLING, COUPLING_UNITS, "out", "rn1", "vdd"),
                             Part("M6r", REPLICA_OUTPUT, 1, "rout", "rn1", "vdd", True), "vdd")
    output = single_family(Part("M6", OUTPUT, MAIN_UNITS, "out", "n1m", "vdd"),
                           Part("Mdr", OUTPUT_DUMMY, 1, "rout", "vdum", "vdd", True), "vdd",
                           extras=[Part("Mdd", DUMMY_DIODE, 1, "vdum", "vdum", "vdd", True)])
    pmos_mirror = pair_family(Part("M5a", PMOS_MIRROR, MAIN_UNITS, "ma_m", "ma_m", "vdd"),
                              Part("M5b", PMOS_MIRROR, MAIN_UNITS, "n1m", "ma_m", "vdd"),
                              Part("M5a", PMOS_MIRROR, 1, "ma_r", "ma_r", "vdd", True),
                              Part("M5b", PMOS_MIRROR, 1, "rn1", "ma_r", "vdd", True), "vdd")
    tail = single_family(Part("Mt", TAIL, MAIN_UNITS, "tail_m", "vbp", "vdd"),
                         Part("Mt", TAIL, 1, "tail_r", "vbp", "vdd", True), "vdd")
    pair = pair_family(Part("M1p", PAIR, MAIN_UNITS, "dp_m", "vin", "tail_m"),
                       Part("M1n", PAIR, MAIN_UNITS, "dn_m", "inm", "tail_m"),
                       Part("M1p", PAIR, 1, "dp_r", "vin", "tail_r", True),
                       Part("M1n", PAIR, 1, "dn_r", "inr", "tail_r", True), "vdd")
    load_p = pair_family(Part("M3p", DIODE_LOAD, MAIN_UNITS, "dp_m", "dp_m", "vss"),
                         Part("M4p", NMOS_MIRROR, MAIN_UNITS, "ma_m", "dp_m", "vss"),
                         Part("M3p", DIODE_LOAD, 1, "dp_r", "dp_r", "vss", True),
                         Part("M4p", NMOS_MIRROR, 1, "ma_r", "dp_r", "vss", True), "vss")
    load_n = pair_family(Part("M3n", DIODE_LOAD, MAIN_UNITS, "dn_m", "dn_m", "vss"),
                         Part("M4n", NMOS_MIRROR, MAIN_UNITS, "n1m", "dn_m", "vss"),
                         Part("M3n", DIODE_LOAD, 1, "dn_r", "dn_r", "vss", True),
                         Part("M4n", NMOS_MIRROR, 1, "rn1", "dn_r", "vss", True), "vss")
    sink = single_family(Part("M8", SINK, MAIN_UNITS, "out", "vbn", "vss"),
                         Part("M8", SINK, 1, "rout", "vbn", "vss", True), "vss",
                         extras=[Part("Mds", DUMMY_SINK, 1, "vdum", "vbn", "vss", True)])

    # test gates to atest and their inverters, at the channel end of the rows that hold n1 and vdum
    test_p = [Island("Mg1p", TEST_GATE_P, 1, "n1m", "at_n1b", "atest"),
              Island("Mg2p", TEST_GATE_P, 1, "vdum", "at_dumb", "atest"),
              Island("Mi5p", INVERTER_P, 1, "at_n1b", "at_n1", "vdd"),
              Island("Mi6p", INVERTER_P, 1, "at_dumb", "at_dum", "vdd")]
    test_n = [Island("Mg1n", TEST_GATE_N, 1, "n1m", "at_n1", "atest"),
              Island("Mg2n", TEST_GATE_N, 1, "vdum", "at_dum", "atest"),
              Island("Mi5n", INVERTER_N, 1, "at_n1b", "at_n1", "vss"),
              Island("Mi6n", INVERTER_N, 1, "at_dumb", "at_dum", "vss")]
    test_nets = ["at_n1", "at_dum", "at_n1b", "at_dumb"]
    return [
        ("coupling", "n", "vdd", [coupling], ["out", "rout", "rn1"], []),
        ("output", "n", "vdd", [test_p, output, pmos_mirror],
         ["out", "rout", "rn1", "n1m", "vdum", "ma_m", "ma_r", *test_nets], ["atest"]),
        ("input", "n", "vdd", [tail, pair],
         ["tail_m", "tail_r", "vbp", "dp_m", "dn_m", "dp_r", "dn_r", "vin", "inm", "inr"], ["tail_m", "tail_r"]),
        ("load_p", "p", "vss", [load_p], ["dp_m", "ma_m", "dp_r", "ma_r"], []),
        ("load_n", "p", "vss", [load_n], ["dn_m", "n1m", "dn_r", "rn1"], []),
        ("sink", "p", "vss", [test_n, sink], ["out", "rout", "vdum", "vbn", "n1m", *test_nets], ["atest"]),
    ]


def trim_switches(side):
    """Switch of each trim leg at its rail end: PMOS to vdd for the upper legs, NMOS to vss for the lower."""
    spec, gate, source = ((TRIM_SWITCH_P, "trimb", "vdd") if side == "h" else (TRIM_SWITCH_N, "trim", "vss"))
    return [Island(f"S{bit}{side}", spec, spec.fingers << bit, f"t{bit}{side}", f"{gate}{bit}", source, True)
            for bit in range(TRIM_BITS)]


def trim_inverters():
    """trim to trimb for the PMOS switches: the PMOS halves first, so the well stays in one piece."""
    halves = [(INVERTER_P, "p", "vdd"), (INVERTER_N, "n", "vss")]
    return [Island(f"I{bit}{kind}", spec, spec.fingers, f"trimb{bit}", f"trim{bit}", rail, True)
            for spec, kind, rail in halves for bit in range(TRIM_BITS)]


def island_width(island):
    return island.fingers * nm(island.spec.length) + (island.fingers + 1) * SD


def placed_islands(islands):
    """x of each island from 0, with a well gap where PMOS turns to NMOS; returns them and the last stub's edge."""
    placed = []
    x = 0
    for index, island in enumerate(islands):
        if index and island.spec.device[0] != islands[index - 1].spec.device[0]:
            x += nm(WELL_GAP) - nm(ISLAND_GAP)
        placed.append((x, island))
        x += island_width(island) + nm(ISLAND_GAP)
    return placed, x - nm(ISLAND_GAP) + STUB_OFFSET + STRIP // 2


def pocket_levels(islands, rails, band):
    """Depths from a pocket's outer edge: rails, lines of the band, the devices' outer edge and the row's depth."""
    rail_u, track_u = {}, {}
    u = 0
    for net, _ in rails:
        rail_u[net] = u
        u += RAIL_HEIGHT + nm(RAIL_SPACE)
    u += 500 - nm(RAIL_SPACE)
    for net in band:
        track_u[net] = u + track_width(net) // 2
        u += track_width(net) + nm(TRACK_SPACE)
    diff_u = u - nm(TRACK_SPACE) + 1000
    return rail_u, track_u, diff_u, diff_u + max(nm(island.spec.finger) for island in islands)


def track_width(net):
    return nm(TRACK_WIDTH.get(net, SIGNAL_WIDTH))


def trunk_width(net):
    return nm(TRUNK_WIDTH.get(net, SIGNAL_WIDTH))


class Core:
    def __init__(self, cell):
        self.d = Drawing(cell)
        self.trunk_x = {}
        self.joins = {net: [] for net in TRUNKS}
        self.placement = {"rows": [], "devices": [], "resistors": [], "capacitors": []}
        x = -nm(CHANNEL_GAP)
        for net in reversed(TRUNKS):
            self.trunk_x[net] = x - trunk_width(net) // 2
            x -= trunk_width(net) + nm(TRUNK_SPACE)
        self.left = x + nm(TRUNK_SPACE)

    def record(self, kind, label, replica, box, **more):
        self.placement[kind].append({"label": label, "replica": replica, "box": [v / 1000 for v in box], **more})

    def line(self, net, y, x_end, width=None):
        """met2 line at y from the net's trunk to x_end."""
        width = width or track_width(net)
        x, half = self.trunk_x[net], trunk_width(net) // 2
        self.d.box("met2", x - half, y - width // 2, x_end, y + width // 2)
        vias(self.d, "via2", x - half, y - width // 2, x + half, y + width // 2)
        self.joins[net].append(y)

    def rail(self, net, y, x_end):
        """Supply rail of a row on met1 and met2, from its trunk to x_end."""
        x, half = self.trunk_x[net], trunk_width(net) // 2
        for metal in ("met1", "met2"):
            self.d.box(metal, x - half, y, x_end, y + RAIL_HEIGHT)
        vias(self.d, "via1", x - half, y, x_end, y + RAIL_HEIGHT)
        vias(self.d, "via2", x - half, y, x + half, y + RAIL_HEIGHT)
        self.joins[net].append(y + RAIL_HEIGHT // 2)

    def row(self, name, well, rail, families, top_nets, bottom_nets, y):
        """One row of families from x = 0 above its rail at y; returns the row's top and right end."""
        d = self.d
        placed = []
        x = 0
        for family in families:
            for island in family:
                placed.append((x, island))
                x += island.fingers * nm(island.spec.length) + (island.fingers + 1) * SD + nm(ISLAND_GAP)
            x += nm(FAMILY_GAP) - nm(ISLAND_GAP)
        right = x - nm(FAMILY_GAP)

        tracks = {}
        level = y + RAIL_HEIGHT + 500
        for net in bottom_nets:
            tracks[("bottom", net)] = level + track_width(net) // 2
            level += track_width(net) + nm(TRACK_SPACE)
        diff_y = level + 150 if bottom_nets else level + 50
        level = diff_y + max(nm(island.spec.finger) for _, island in placed) + 1000
        for net in top_nets:
            tracks[("top", net)] = level + track_width(net) // 2
            level += track_width(net) + nm(TRACK_SPACE)
        top = level - nm(TRACK_SPACE) + 800

        tap_strip(d, well, -500, right + 500, y + RAIL_HEIGHT - TAP_HEIGHT)
        self.rail(rail, y, right + 500)
        reach = {}
        for x, island in placed:
            def end(net, side):
                if island.dummy or net == rail:
                    return y
                if (side, net) not in tracks:
                    raise ValueError(f"row {name} has no {side} track for {net} of {island.label}")
                return tracks[(side, net)] + (VIA_REACH if side == "top" else -VIA_REACH)

            strips, stub, island_right = mosfet(d, island.spec, x, diff_y, island.fingers,
                                                end(island.source, "bottom"), end(island.drain, "top"),
                                                end(island.gate, "top"))
            self.record("devices", island.label, island.replica,
                        (x, diff_y, island_right, diff_y + nm(island.spec.finger)), row=name, dummy=island.dummy)
            if island.dummy:
                continue
            crossings = [(strip, island.drain, "top") for strip in strips["drain"]] + [(stub, island.gate, "top")]
            if island.source != rail:
                crossings += [(strip, island.source, "bottom") for strip in strips["source"]]
            for strip, net, side in crossings:
                centre = tracks[(side, net)]
                d.box("via1", strip - 75, centre - 75, strip + 75, centre + 75)
                reach[(side, net)] = max(reach.get((side, net), 0), strip + 300)
        for (side, net), centre in tracks.items():
            if (side, net) not in reach:
                raise ValueError(f"row {name} has a {side} track for {net} that no device uses")
            self.line(net, centre, reach[(side, net)])
        self.placement["rows"].append({"name": name, "y": [y / 1000, top / 1000], "right": right / 1000})
        return top, right

    def head_stub(self, head, x_end, y):
        """Resistor head's met1 up to a met2 stub at y running to x_end."""
        self.d.box("met2", *head)
        vias(self.d, "via1", *head)
        self.d.box("met2", min(head[0], x_end), y - 250, max(head[2], x_end), y + 250)

    def feedback_array(self, y):
        """Dividers, replica load and trim legs as one array of horizontal resistors, with the trim switches
        in the pockets left of the shorter rows at both ends; returns its top and right."""
        d = self.d
        half = nm(SIGNAL_WIDTH) // 2
        space = nm(RESISTOR_SPACE)
        rows = list(reversed(ARRAY))
        narrow = [entry[1] == TRIM_WIDTH for entry in rows]
        pockets = {"lower": range(narrow.index(False)),
                   "upper": range(len(rows) - narrow[::-1].index(False), len(rows))}
        switches = {"lower": trim_switches("l"), "upper": trim_switches("h") + trim_inverters()}
        rails = {"lower": [("vss", "p")], "upper": [("vss", "p"), ("vdd", "n")]}
        bands = {"lower": [f"trim{bit}" for bit in range(TRIM_BITS)],
                 "upper": [f"trim{bit}" for bit in range(TRIM_BITS)] + [f"trimb{bit}" for bit in range(TRIM_BITS)]}
        ends = {island.drain for side in "hl" for island in trim_switches(side)}

        # every row ends at the same x on the right; the pockets need room for their switches on the left
        spine_x = max(placed_islands(switches[name])[1] for name in pockets) + nm(POCKET_GAP)
        longest = max(nm(entry[2]) for entry in rows)
        pocket_rows = min(nm(entry[2]) for entry in rows if entry[1] == TRIM_WIDTH)
        body_right = max(HEAD + RESISTOR_PSDM + longest,
                         spine_x + nm(SPINE_WIDTH) // 2 + nm(POCKET_GAP) + RESISTOR_PSDM + HEAD + pocket_rows)

        def joined(side):
            found = {}
            for index, entry in enumerate(rows):
                found.setdefault(entry[3 + side], []).append(index)
            return {net for net, where in found.items()
                    if net not in self.trunk_x and len(where) == 2 and where[1] - where[0] == 1}

        joints = [joined(0), joined(1)]
        right_nets = [net for net in dict.fromkeys(entry[4] for entry in ARRAY) if net not in joints[1]]

        # lines under the array for right-hand nets that leave it
        lines = {}
        level = y
        for net in (net for net in right_nets if net in self.trunk_x):
            lines[net] = level + track_width(net) // 2
            level += track_width(net) + nm(TRACK_SPACE)
        track_x = {}
        x = body_right + HEAD + 1500
        for net in right_nets:
            track_x[net] = x
            x += nm(SIGNAL_WIDTH) + nm(TRUNK_SPACE)

        # rows, bottom up; the lower pocket's switch row must clear the lines under it
        offsets = [0]
        for entry in rows:
            offsets.append(offsets[-1] + nm(entry[1]) + space)
        depth = {name: pocket_levels(switches[name], rails[name], bands[name])[3] + nm(END_CLEARANCE)
                 for name in pockets}
        lowest_end = min(offsets[index] + nm(rows[index][1]) // 2 for index in pockets["lower"]
                         if rows[index][3] in ends)
        bottom = max(level + RESISTOR_PSDM + 1000, level + 500 + depth["lower"] - lowest_end)

        heads = {}
        right_joins = {net: [] for net in right_nets}
        for index, (label, width, length, left_net, right_net, replica) in enumerate(rows):
            row_y = bottom + offsets[index]
            centre = row_y + nm(width) // 2
            body_x = body_right - nm(length)
            first, second = resistor(d, body_x, row_y, length, implants=False, width=width)
            self.record("resistors", label, replica, (body_x - HEAD, row_y, body_right + HEAD, row_y + nm(width)))
            heads.setdefault((0, left_net), []).append((index, first))
            heads.setdefault((1, right_net), []).append((index, second))
            # in the pockets, leg ends, rout and the dummies' vss are wired with the switch rows below
            pocketed = left_net in ends or (left_net in ("vss", "rout")
                                            and any(index in members for members in pockets.values()))
            if left_net in self.trunk_x and not pocketed:
                self.head_stub(first, first[2], centre)
                self.line(left_net, centre, first[0])
            elif left_net not in joints[0] and not pocketed:
                raise ValueError(f"left net {left_net} of {label} goes nowhere")
            if right_net in right_nets:
                self.head_stub(second, track_x[right_net] + half, centre)
                vias(d, "via2", track_x[right_net] - half, centre - 250, track_x[right_net] + half, centre + 250)
                right_joins[right_net].append(centre)
        top = bottom + offsets[-1] - space

        # series joints of neighbouring rows, on met1
        for side in (0, 1):
            for net in joints[side]:
                (_, one), (_, other) = heads[(side, net)]
                d.box("met1", min(one[0], other[0]), min(one[1], other[1]), max(one[2], other[2]),
                      max(one[3], other[3]))

        # right-hand tracks
        for net in right_nets:
            joins = right_joins[net] + ([lines[net]] if net in lines else [])
            d.box("met3", track_x[net] - half, min(joins) - 250, track_x[net] + half, max(joins) + 250)
            if net in lines:
                self.line(net, lines[net], track_x[net] + half)
                vias(d, "via2", track_x[net] - half, lines[net] - 250, track_x[net] + half, lines[net] + 250)

        # implants, one box a row reaching halfway into the gaps, so the rows share one shape
        for index, (_, width, length, *_) in enumerate(rows):
            row_y = bottom + offsets[index]
            low = row_y - (space // 2 if index else 0)
            high = row_y + nm(width) + (space // 2 if index < len(rows) - 1 else 0)
            left = body_right - nm(length) - HEAD
            for layer, margin in (("npc", NPC_ENCLOSURE), ("rpm", RPM_ENCLOSURE), ("psdm", RESISTOR_PSDM)):
                d.box(layer, left - margin, low - (0 if index else margin), body_right + HEAD + margin,
                      high + (0 if index < len(rows) - 1 else margin))

        # trim switches in the pockets
        array_top = top + RESISTOR_PSDM
        for name, inward in (("lower", 1), ("upper", -1)):
            members = pockets[name]
            in_pocket = {net: [head for index, head in found if index in members]
                         for (side, net), found in heads.items() if side == 0}
            leg_ends = {net: ((found[0][1] + found[0][3]) // 2, found[0]) for net, found in in_pocket.items()
                        if net in ends and found}
            edge = bottom - RESISTOR_PSDM if inward > 0 else array_top
            nearest = min(inward * (centre - edge) for centre, _ in leg_ends.values())
            outer = edge - inward * max(0, depth[name] - nearest)
            dummy = in_pocket["vss"][0]
            reach = [(net, well, dummy[2] if net == "vss" else None) for net, well in rails[name]]
            self.switch_row(name, outer, inward, switches[name], reach, bands[name], leg_ends)

            # the dummy's left head joins the outermost rail, vss
            d.box("met1", dummy[0], outer, dummy[2], dummy[1] if inward < 0 else dummy[3])
            self.spine(spine_x, in_pocket["rout"], inward)
            if name == "upper":
                array_top = max(array_top, outer)
        return array_top, x

    def spine(self, x, heads, inward):
        """met1 spine joining the rout heads on the pocket side, tied to the rout trunk at the innermost one."""
        d = self.d
        half = nm(SPINE_WIDTH) // 2
        width = track_width("rout")
        centres = sorted((head[1] + head[3]) // 2 for head in heads)
        tie = centres[-1] if inward > 0 else centres[0]
        d.box("met1", x - half, centres[0] - width // 2, x + half, centres[-1] + width // 2)
        for head in heads:
            d.box("met1", x, head[1], head[2], head[3])
        self.line("rout", tie, x + half)
        vias(d, "via1", x - half, tie - width // 2, x + half, tie + width // 2)

    def switch_row(self, name, outer, inward, islands, rails, band, ends):
        """Switches and inverters in a row along a pocket's outer edge, from x = 0.

        From the edge inward: the rails with their taps, the lines of the band, then the devices with their
        gates facing the band. Drains of nets in ends run inward to the leg's end row and across to its head.
        inward is +1 for a pocket at the bottom of the array and -1 at the top.
        """
        d = self.d
        frame = d if inward < 0 else Mirrored(d)
        corner = -inward * outer

        def real(u):
            return outer + inward * u

        def framed(u):
            return corner - u

        placed, _ = placed_islands(islands)
        rail_u, track_u, diff_u, depth = pocket_levels(islands, [(net, well) for net, well, _ in rails], band)
        for net, centre in ends.items():
            if inward * (centre[0] - outer) < depth:
                raise ValueError(f"{name} pocket: end row of {net} lies inside the switch row")

        # rails and taps
        for net, well, reach in rails:
            users = [(x, island) for x, island in placed if island.source == net]
            first, last = users[0][0], users[-1][0] + island_width(users[-1][1])
            self.rail(net, min(real(rail_u[net]), real(rail_u[net] + RAIL_HEIGHT)), reach or last + 500)
            tap_strip(frame, well, first - 500, last + 500, framed(rail_u[net] + RAIL_HEIGHT))
            if well == "n":
                low, high = real(rail_u[net]), real(diff_u + max(nm(island.spec.finger) for _, island in users)
                                                    + NWELL_MARGIN)
                d.box("nwell", first - 500 - NWELL_MARGIN, low, last + 500 + NWELL_MARGIN, high)

        # devices
        targets = {net: [] for net in band}
        for x, island in placed:
            width = nm(island.spec.finger)

            def end(net):
                if net in rail_u:
                    return framed(rail_u[net])
                if net in track_u:
                    return framed(track_u[net]) + VIA_REACH
                return framed(inward * (ends[net][0] - outer)) - VIA_REACH

            strips, stub, right = mosfet(frame, island.spec, x, framed(diff_u + width), island.fingers,
                                         end(island.source), end(island.drain), end(island.gate))
            low, high = sorted((real(diff_u), real(diff_u + width)))
            self.record("devices", island.label, True, (x, low, right, high), row=name, dummy=False)
            for terminal, net in (("source", island.source), ("drain", island.drain)):
                if net in targets:
                    targets[net] += strips[terminal]
            if island.gate in targets:
                targets[island.gate].append(stub)
            if island.drain in ends:
                centre, head = ends[island.drain]
                for strip in strips["drain"]:
                    d.box("via1", strip - 75, centre - 75, strip + 75, centre + 75)
                self.head_stub(head, strips["drain"][0] - 250, centre)

        # lines of the band, from the trunk or between the devices they join
        for net in band:
            centre = real(track_u[net])
            for strip in targets[net]:
                d.box("via1", strip - 75, centre - 75, strip + 75, centre + 75)
            if net in self.trunk_x:
                self.line(net, centre, max(targets[net]) + 300)
            else:
                width = track_width(net)
                d.box("met2", min(targets[net]) - 300, centre - width // 2, max(targets[net]) + 300,
                      centre + width // 2)

    def miller_row(self, y):
        """Miller capacitors in a row, each with its nulling resistor above it; returns the top and right."""
        d = self.d
        plate_low = y + PLATE_MARGIN
        tallest = max(nm(entry[1]) for entry in MILLER)
        rz_low = plate_low + tallest + PLATE_MARGIN + NULLING_RISE + HEAD
        lines = {}
        level = rz_low + max(nm(entry[2]) for entry in MILLER) + HEAD + 1500
        for net in ("out", "rout", "n1m", "rn1"):
            lines[net] = level + track_width(net) // 2
            level += track_width(net) + nm(TRACK_SPACE)

        reach = {}
        x = 0
        for label, side, rz_length, first_stage, output, replica in MILLER:
            size = nm(side)
            capm_x = x + PLATE_MARGIN
            plate = mim(d, capm_x, plate_low, side)
            self.record("capacitors", label, replica, (capm_x, plate_low, capm_x + size, plate_low + size))

            # nulling resistor, its lower head down to the top plate on met4
            rz_x = capm_x + NULLING_INSET
            lower, upper = resistor(d, rz_x, rz_low, rz_length, vertical=True)
            self.record("resistors", "Rz", replica,
                        (rz_x, rz_low - HEAD, rz_x + nm(RESISTOR_WIDTH), rz_low + nm(rz_length) + HEAD))
            middle = snap((lower[0] + lower[2]) // 2)
            stack = snap((lower[1] + lower[3]) // 2)
            via_stack(d, middle, stack, "met1", "met4", 1000, 1000)
            d.box("met4", middle - 500, plate[3] - 1000, middle + 500, stack + 500)

            # upper head to the first-stage node
            centre = lines[first_stage]
            d.box("met1", middle - 250, upper[1], middle + 250, centre + 250)
            vias(d, "via1", middle - 250, centre - 250, middle + 250, centre + 250)
            reach[first_stage] = max(reach.get(first_stage, 0), middle + 500)

            # bottom plate to the output on met3
            tab = capm_x + size - TAB_INSET
            centre = lines[output]
            d.box("met3", tab - 500, plate_low + size - 1000, tab + 500, centre + 250)
            vias(d, "via2", tab - 500, centre - 250, tab + 500, centre + 250)
            reach[output] = max(reach.get(output, 0), tab + 800)
            x += size + 2 * PLATE_MARGIN + nm(MIM_SPACE)
        for net, centre in lines.items():
            self.line(net, centre, reach[net])
        return level - nm(TRACK_SPACE) + 1000, x

    def trunks(self):
        for net, joins in self.joins.items():
            if not joins:
                raise ValueError(f"trunk {net} joins nothing")
            x, half = self.trunk_x[net], trunk_width(net) // 2
            self.d.box("met3", x - half, min(joins) - 500, x + half, max(joins) + 500)
            if net in PORTS:
                self.d.text("met3", net, x, max(joins))

    def build(self):
        y, array_right = self.feedback_array(0)
        y, miller_right = self.miller_row(y + nm(SECTION_GAP))
        y += nm(SECTION_GAP)
        widest = max(array_right, miller_right)
        well = []
        for name, kind, rail, families, top_nets, bottom_nets in reversed(rows()):
            top, right = self.row(name, kind, rail, families, top_nets, bottom_nets, y)
            if kind == "n":
                well.append((y, top, right))
            widest = max(widest, right + 500)
            y = top
        self.d.box("nwell", -500 - NWELL_MARGIN, well[0][0], max(right for *_, right in well) + 500 + NWELL_MARGIN,
                   well[-1][1] - 500)
        self.trunks()
        self.placement["left"] = self.left / 1000
        self.placement["size"] = [(widest - self.left) / 1000, y / 1000]
        return self.placement


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="GDS to write; the placement goes beside it as .json")
    args = parser.parse_args()
    library = gdstk.Library()
    placement = Core(library.new_cell("core")).build()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    args.gds.with_suffix(".json").write_text(json.dumps(placement, indent=1) + "\n")
    width, height = placement["size"]
    print(f"core: {width:.1f} um x {height:.1f} um, {args.gds}")


if __name__ == "__main__":
    main()
