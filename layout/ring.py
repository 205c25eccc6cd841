import datetime
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice/ring.spice")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # via n joins metal n and n + 1
LABEL = 25

# RULES
NPN_PITCH = 6.7  # the kit cell's pSD rings abut
GAP = 1.0
WELL_GAP = 3.0  # an NWell keeps clear of the next device's diffusion and of other wells
PIN_SPACE = 0.7
LU_REACH = 19.0  # LU.b asks 20 um from N+ Activ in the substrate to a tie; 1 um is left for the row's height
WIRE = 0.3
PAD = 0.4
VIA_SIZE = 0.19
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.8
WIDE = {"VSS": 0.6, "VREG": 0.6}
TRUNK_PITCH = 1.4
TRUNKS = {"VSS": ("left", "right")}
OUTPUT_SPACE = 1.0  # the outputs couple to each other, and to the complementary one twice over
QUIET_SPACE = 2.0  # keeps a band step off VCTRL


def spacing(net):
    if net.upper().startswith("OUT"):
        return OUTPUT_SPACE
    return QUIET_SPACE if net == "VCTRL" else TRACK_SPACE


@dataclass
class Pin:
    terminal: str
    x: float
    y: float
    layer: int
    side: str


@dataclass
class Device:
    cell: gdstk.Cell
    pins: list
    bottom: float = 0.0
    top: float = 0.0
    left: float = 0.0
    right: float = 0.0
    npn: bool = False
    well: bool = False
    nplus: bool = False  # holds N+ Activ in the substrate, which LU.b keeps near a tie
    tie: bool = False

    def __post_init__(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        xs = [pin.x for pin in self.pins]
        self.left, self.right = min([x0, *(x - PAD for x in xs)]), max([x1, *(x + PAD for x in xs)])
        self.bottom, self.top = y0, y1


@dataclass
class Placed:
    device: Device
    nets: dict
    flip: bool = False
    x: float = 0.0


@dataclass
class Channel:
    pins: list = field(default_factory=list)  # (net, x, from_below)
    tracks: dict = field(default_factory=dict)  # net: [y offset, width, x0, x1]
    height: float = 0.0
    y: float = 0.0


def grid(value):
    return round(value / 0.01) * 0.01


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high):
    """Vias from metal low to metal high at one point, with a pad on every metal."""
    for level in range(low, high + 1):
        square(cell, METAL[level], x, y, PAD)
    for level in range(low, high):
        square(cell, VIA[level], x, y, VIA_SIZE)


# KIT CELLS
class Kit:
    def __init__(self, build):
        self.build = build
        self.library = gdstk.read_gds(KIT_GDS)
        self.cells = {cell.name: cell for cell in self.library.cells}
        self.wanted = {}
        self.made = {}

    def pcell(self, name, pcell, **params):
        self.wanted[name] = (pcell, {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in params.items()})
        return name

    def make(self):
        path = os.path.join(self.build, "ring_pcells.gds")
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise SystemExit("PYTHON_EXE must name a Python that holds KLayout's module")
        env = dict(os.environ, PYTHONPYCACHEPREFIX=os.path.join(self.build, "pycache"))
        subprocess.run([python, os.path.join(ROOT, "layout/pcells.py"), path, json.dumps(self.wanted)], check=True, env=env)
        self.made = {cell.name: cell for cell in gdstk.read_gds(path).cells}


def shapes(cell, layer):
    return sorted((polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer), key=lambda box: box[0][0])


# SCHEMATIC
@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict

    def microns(self, key):
        text = self.params[key].lower()
        units = {"u": 1.0, "n": 1e-3}
        try:
            return float(text[:-1]) * units[text[-1]] if text[-1] in units else float(text) * 1e6
        except ValueError:
            raise SystemExit(f"{self.name}: can't read {key}={self.params[key]}")

    def count(self, key, default=1):
        return int(self.params.get(key, default))


def schematic(path=SCHEMATIC):
    """The ring's ports and its instances by name. The C elements are wire estimates, left to the extraction."""
    with open(path) as handle:
        lines = []
        for line in handle:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", "ring"]:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            fixed = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0]] = Instance(words[0], fixed[:-1], fixed[-1], params)
        elif inside and words[0][0].lower() != "c":
            raise SystemExit(f"{path}: can't draw {words[0]}")
    if ports is None:
        raise SystemExit(f"{path} holds no .subckt ring")
    return ports, instances


# DEVICES
NPNS = {}
MOS_PCELLS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def npn(kit, nx, sides):
    """nx kit cells side by side. Sides give each terminal's edge: C and B may go either way, E on Metal2."""
    name = f"npn_{nx}_{sides['C']}_{sides['B']}_{sides['E']}"
    if name in NPNS:
        return NPNS[name]
    cell = gdstk.Cell(name)
    pins = []
    for index in range(nx):
        x = NPN_PITCH / 2 + index * NPN_PITCH
        cell.add(gdstk.Reference(kit.cells["npn13G2"], (x, 0)))
        if sides["C"] == "top":
            pins.append(Pin("C", x - 0.6, 1.13, 1, "top"))
        else:
            rect(cell, METAL[1], x + 0.9, 1.01, x + 1.5, 1.25)
            pins.append(Pin("C", x + 1.35, 1.13, 1, "bottom"))
        if sides["B"] == "bottom":
            pins.append(Pin("B", x - 0.5, -1.14, 1, "bottom"))
        else:
            rect(cell, METAL[1], x - 1.5, -1.26, x - 0.95, -1.02)
            pins.append(Pin("B", x - 1.35, -1.14, 1, "top"))
        pins.append(Pin("E", x + 0.45, 0.0, 2, sides["E"]))
    NPNS[name] = Device(cell, pins, npn=True)
    return NPNS[name]


def resistor(kit, width, length, lying=False):
    """A straight rppd. Lying, it is turned a quarter and both ends are pinned on its top edge."""
    name = kit.pcell(f"rppd_{width:g}_{length:g}", "rppd", w=float(width), l=float(length), b=0)

    def build():
        if not lying:
            return Device(kit.made[name], [Pin("top", width / 2, length + 0.28, 1, "top"), Pin("bottom", width / 2, -0.28, 1, "bottom")])
        cell = gdstk.Cell(f"{name}_lying")
        cell.add(gdstk.Reference(kit.made[name], rotation=-math.pi / 2))
        return Device(cell, [Pin("top", length + 0.28, -width / 2, 1, "top"), Pin("bottom", -0.28, -width / 2, 1, "top")])

    return build


def capacitor(kit, width, length, plate_side):
    """cap_cmim with its top plate (TopMetal1) brought out on one edge and its bottom plate (Metal5) on the other."""
    name = kit.pcell(f"cmim_{width:g}_{length:g}", "cmim", w=float(width), l=float(length))

    def build():
        cell = gdstk.Cell(f"{name}_{plate_side}")
        cell.add(gdstk.Reference(kit.made[name]))
        centre = width / 2
        sign = 1 if plate_side == "top" else -1
        edge = length + 0.6 if plate_side == "top" else -0.6
        via = edge + sign * 0.9
        inner = length - 1.5 if plate_side == "top" else 1.5
        rect(cell, METAL[6], centre - 0.82, inner, centre + 0.82, via + sign * 0.82)
        square(cell, VIA[5], centre, via, 0.42)
        square(cell, METAL[5], centre, via, 1.0)
        square(cell, VIA[4], centre, via, VIA_SIZE)
        square(cell, METAL[4], centre, via, PAD)
        other = -0.3 if plate_side == "top" else length + 0.3
        return Device(cell, [Pin("plate", centre, via, 4, plate_side),
                             Pin("bottom", centre, other, 5, "bottom" if plate_side == "top" else "top")])

    return build


def mos(kit, kind, width, length, fingers, odd_side, tap=False, tap_side="bottom"):
    """A kit MOS with its gate strapped on top, even stripes joined below on Metal1 and odd ones on Metal2."""
    name = kit.pcell(f"{kind}_{width:g}_{length:g}_{fingers}", kind, w=float(width), l=float(length), ng=fingers)
    if tap:
        kit_tap = kit.pcell("ntap_1", "ntap1", w=1.0, l=1.0)

    def build():
        core = kit.made[name]
        cell = gdstk.Cell(f"{name}_{odd_side}" + (f"_tap_{tap_side}" if tap else ""))
        cell.add(gdstk.Reference(core))
        stripes = [box for box in shapes(core, METAL[1])]
        gates = shapes(core, GATPOLY)
        top = max(box[1][1] for box in shapes(core, ACTIV))
        pins = []

        # source and drain
        even, odd = stripes[0::2], stripes[1::2]
        for (x0, _), (x1, _) in even:
            rect(cell, METAL[1], x0, -0.2, x1, 0)
        rect(cell, METAL[1], even[0][0][0] - 0.5, -0.5, even[-1][1][0], -0.2)
        pins.append(Pin("even", even[0][0][0] - 0.35, -0.35, 1, "bottom"))
        level = top - 0.3
        for (x0, _), (x1, _) in odd:
            centre = (x0 + x1) / 2
            square(cell, METAL[1], centre, level, 0.29)
            square(cell, VIA[1], centre, level, VIA_SIZE)
        first, last = (odd[0][0][0] + odd[0][1][0]) / 2, (odd[-1][0][0] + odd[-1][1][0]) / 2
        middle = grid((first + last) / 2)
        rect(cell, METAL[2], min(first - 0.145, middle - 0.25), level - 0.145, max(last + 0.145, middle + 0.25), level + 0.145)
        pins.append(Pin("odd", middle, level, 2, odd_side))

        # gate strap
        rect(cell, GATPOLY, gates[0][0][0] - 0.1, top + 0.13, gates[-1][1][0] + 0.1, top + 0.53)
        for (x0, _), (x1, _) in gates:
            square(cell, CONT, (x0 + x1) / 2, top + 0.33, 0.16)
        pin = gates[0][0][0] - 0.6
        rect(cell, METAL[1], pin - 0.15, top + 0.2, gates[-1][1][0] + 0.1, top + 0.46)
        pins.append(Pin("gate", pin, top + 0.33, 1, "top"))

        # well tie beside a PMOS
        if tap:
            (_, y0), (x1, y1) = core.bounding_box()
            place = x1 + 0.9
            cell.add(gdstk.Reference(kit.made[kit_tap], (place, 0)))
            rect(cell, NWELL, x1 - 0.2, y0, place + 1.24, 1.24)
            pins.append(Pin("tap", place + 0.5, 0.5, 1, tap_side))
        return Device(cell, pins, well=tap, nplus=not tap)

    return build


def substrate_tap(kit):
    name = kit.pcell("ptap_1", "ptap1", w=1.0, l=1.0)
    return lambda: Device(kit.made[name], [Pin("tap", 0.5, 0.5, 1, "bottom")], tie=True)


# ENTRIES
# An entry is one schematic instance (or a substrate tie) in a row: a device to build once the
# PCells exist, its terminals' nets, and whether it is mirrored about the row's centre.
@dataclass
class Entry:
    key: str
    build: object
    nets: dict
    flip: bool = False


class Parts:
    def __init__(self, kit, instances):
        self.kit = kit
        self.instances = instances
        self.used = set()
        self.built = {}

    def get(self, name):
        if name not in self.instances:
            raise SystemExit(f"spice/ring.spice holds no {name}")
        self.used.add(name)
        return self.instances[name]

    def bipolar(self, name, c="top", b="top", e="bottom"):
        device = self.get(name)
        if device.model != "npn13G2" or device.nodes[3] != "VSS":
            raise SystemExit(f"{name}: an npn13G2 on VSS was expected")
        sides = {"C": c, "B": b, "E": e}
        nx = device.count("Nx")
        return Entry(f"npn_{nx}_{c}_{b}_{e}", lambda: npn(self.kit, nx, sides), dict(zip("CBE", device.nodes[:3])))

    def rppd(self, name, top=None, lying=False):
        device = self.get(name)
        if device.model != "rppd" or device.nodes[2] != "VSS" or device.count("b", 0) != 0:
            raise SystemExit(f"{name}: a straight rppd over VSS was expected")
        one, two = device.nodes[:2]
        if top is not None and top not in (one, two):
            raise SystemExit(f"{name} has no node {top}")
        if top == two:
            one, two = two, one
        width, length = device.microns("w"), device.microns("l")
        key = f"rppd_{width:g}_{length:g}_{lying}"
        return Entry(key, resistor(self.kit, width, length, lying), {"top": one, "bottom": two})

    def mim(self, name, plate_side):
        device = self.get(name)
        if device.model != "cap_cmim":
            raise SystemExit(f"{name}: a cap_cmim was expected")
        width, length = device.microns("w"), device.microns("l")
        return Entry(f"cmim_{width:g}_{length:g}_{plate_side}", capacitor(self.kit, width, length, plate_side),
                     {"plate": device.nodes[0], "bottom": device.nodes[1]})

    def fet(self, name, odd, odd_side, flip=False, tap_side="bottom"):
        """odd names the terminal ('d' or 's') on the odd stripes."""
        device = self.get(name)
        if device.model not in MOS_PCELLS:
            raise SystemExit(f"{name}: {device.model} is not drawn")
        drain, gate, source, bulk = device.nodes
        pmos = "pmos" in device.model
        if not pmos and bulk != "VSS":
            raise SystemExit(f"{name}: an NMOS body off VSS is not drawn")
        odd_net, even_net = (drain, source) if odd == "d" else (source, drain)
        nets = {"odd": odd_net, "even": even_net, "gate": gate} | ({"tap": bulk} if pmos else {})
        sizes = (device.microns("w"), device.microns("l"), device.count("ng"))
        kind = MOS_PCELLS[device.model]
        key = f"{kind}_{sizes}_{odd_side}_{tap_side}"
        return Entry(key, mos(self.kit, kind, *sizes, odd_side, tap=pmos, tap_side=tap_side), nets, flip)

    def tie(self):
        return Entry("ptap", substrate_tap(self.kit), {"tap": "VSS"})

    def realise(self, entry):
        if entry.key not in self.built:
            self.built[entry.key] = entry.build()
        return self.built[entry.key]


def shapes(cell, layer):
    return sorted((polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer), key=lambda box: box[0][0])


# FLOORPLAN
# Rows from the top: delay caps and loads, pairs and latches, the tail bank's cascodes, its resistors
# and VCTRL devices, its band switches, and the bias capacitors. Each stage is a column, its p half
# mirrored by its n half, and the bias devices take a column of their own at the left.
ROWS = ("loads", "pairs", "bank", "degeneration", "switches", "store")
CLUSTER = ("loads", "pairs")
UNIT = re.compile(r"x(qc|rf|mv|rd|mw|rg|ms)(\d)(\d)(\d?)$")
DEGENERATION = ("rf", "mv", "rd", "mw", "rg")


def units(instances, stage):
    """The stage's tail units by number, each a dict of role: [instance names]."""
    found = {}
    for name in instances:
        match = UNIT.match(name)
        if match and int(match[2]) == stage:
            found.setdefault(int(match[3]), {}).setdefault(match[1], []).append(name)
    return dict(sorted(found.items()))


def switch_sides(parts, names, ground):
    """Which terminal of each band switch lies on the odd stripes, and so on the row's top edge.

    The unit's switched ground is on top, and the nets between two switches alternate sides down
    each series string, so every net between switches stays on one edge."""
    up, down, odd = {ground}, set(), {}
    while len(odd) < len(names):
        before = len(odd)
        for name in names:
            if name in odd:
                continue
            drain, _, source, _ = parts.get(name).nodes
            for terminal, high, low in (("d", drain, source), ("s", source, drain)):
                if high in up or low in down:
                    if high in down or low in up:
                        raise SystemExit(f"{name}: its nets can't keep to one edge each")
                    odd[name] = terminal
                    up |= {high} - {"VSS"}
                    down |= {low} - {"VSS"}
                    break
        if len(odd) == before:
            raise SystemExit(f"switches not joined to {ground}: {sorted(set(names) - set(odd))}")
    return odd


def stage(parts, index):
    rows = {row: [] for row in ROWS}
    for half in ("p", "n"):
        loads = [parts.mim(f"xcl{index}{half}", "bottom"), parts.rppd(f"xrl{index}{half}", top="VREG"),
                 parts.rppd(f"xrcd{index}{half}", top=f"cd{index}{half}"), parts.bipolar(f"xqd{index}{half}", e="top")]
        pairs = [parts.bipolar(f"xql{index}{half}"), parts.bipolar(f"xq{index}{half}")]
        if half == "n":
            loads, pairs = loads[::-1], pairs[::-1]
        rows["loads"] += loads
        rows["pairs"] += pairs

    bank = units(parts.instances, index)
    rows["bank"] = [parts.bipolar(roles["qc"][0], b="bottom") for roles in bank.values()]
    rows["bank"].insert(len(rows["bank"]) // 2, parts.bipolar(f"xqls{index}", b="bottom"))
    rows["switches"].append(parts.tie())
    for unit, roles in bank.items():
        ground = parts.get(roles["rf"][0]).nodes[1]
        for role in DEGENERATION:
            for name in roles.get(role, []):
                if role.startswith("m"):
                    rows["degeneration"].append(parts.fet(name, "s", "bottom", flip=True))
                else:
                    rows["degeneration"].append(parts.rppd(name, top=next(n for n in parts.get(name).nodes[:2] if n != ground)))
        rows["degeneration"].append(parts.tie())
        if "ms" in roles:
            odd = switch_sides(parts, roles["ms"], ground)
            rows["switches"] += [parts.fet(name, odd[name], "top") for name in roles["ms"]] + [parts.tie()]
    rows["degeneration"].append(parts.rppd(f"xrls{index}", top=f"latche{index}"))
    return rows


def bias(parts):
    rows = {row: [] for row in ROWS}
    rows["pairs"] = [parts.fet("xpdiode", "d", "top"), parts.fet("xpcopy", "d", "top")]
    rows["bank"] = [parts.bipolar("xqref"), parts.bipolar("xqcopy"), parts.bipolar("xqstack")]
    rows["degeneration"] = [parts.rppd("xrstack", top="stackr"), parts.fet("xpsrc", "d", "top", flip=True),
                            parts.fet("xmnf", "s", "top", flip=True), parts.tie(), parts.rppd("xrsink", top="VSS"),
                            parts.fet("xmpf", "s", "top", flip=True, tap_side="top")]
    rows["switches"] = [parts.tie(), parts.rppd("xrgate", top="pgate", lying=True), parts.tie()]
    rows["store"] = [parts.mim("xcstack", "top"), parts.mim("xcgatea", "top"), parts.mim("xcgateb", "top")]
    return rows


# PLACEMENT AND WIRING
def origin(item, centre):
    middle = (item.device.bottom + item.device.top) / 2
    return grid(centre + middle if item.flip else centre - middle)


def pin_places(item, centre):
    """A placed device's pins as (net, x, y of the terminal, layer, side)."""
    device, base = item.device, origin(item, centre)
    found = []
    for pin in device.pins:
        net = item.nets.get(pin.terminal)
        if net is None:
            raise SystemExit(f"no net for terminal {pin.terminal} of {device.cell.name}")
        y, side = base + pin.y, pin.side
        if item.flip:
            y, side = base - pin.y, {"top": "bottom", "bottom": "top"}[side]
        found.append((net, item.x + pin.x, y, pin.layer, side))
    return found


def gap(last, device):
    if last is None:
        return 0.0
    return 0 if (last.npn and device.npn) else WELL_GAP if (last.well or device.well) else GAP


def lay_row(parts, entries):
    """A row's devices placed from x = 0, as (placed devices, width).

    A substrate tie goes in before a device wherever a tie after that device would come too late:
    where the row's own ties would leave part of an NMOS beyond LU_REACH of every tie. An NMOS
    counts as N+ Activ over its whole width, pin pads included."""
    x, last, line = 0.0, None, []
    reached, loose = -math.inf, None  # x up to which the last tie reaches; leftmost x no tie reaches
    owner = None  # the device that holds x = loose

    def put(entry, device):
        nonlocal x, last, reached, loose, owner
        x += gap(last, device)
        if device.tie:
            if loose is not None and loose < x - LU_REACH:
                raise SystemExit(f"{owner}: its N+ Activ at x = {loose:.2f} of its row is beyond LU.b of every substrate tie")
            reached, loose = x + device.right - device.left + LU_REACH, None
        elif device.nplus and x + device.right - device.left > reached and loose is None:
            loose, owner = max(x, reached), entry.key
        line.append(Placed(device, entry.nets, entry.flip, x - device.left))
        x += device.right - device.left
        last = device

    tie_entry = parts.tie()
    tie = parts.realise(tie_entry)
    for entry in entries:
        device = parts.realise(entry)
        if not device.tie and not (last is not None and last.tie):
            start = x + gap(last, device)
            end = start + device.right - device.left
            first = loose
            if device.nplus and end > reached and loose is None:
                first = max(start, reached)
            if first is not None and end + gap(device, tie) - LU_REACH > first:
                put(tie_entry, tie)
        put(entry, device)
    if loose is not None:
        put(tie_entry, tie)
    return line, x


def draw(build):
    kit = Kit(build)
    ports, instances = schematic()
    parts = Parts(kit, instances)
    columns = [bias(parts)] + [stage(parts, index) for index in range(3)]
    left_out = set(instances) - parts.used
    if left_out:
        raise SystemExit(f"instances with no place: {sorted(left_out)}")
    kit.make()

    # x of every device. The stages' loads and pairs are drawn side by side in the middle, over
    # their wider tail banks, to keep the outputs short.
    lines = []
    for column in columns:
        lines.append({})
        for row in ROWS:
            lines[-1][row] = lay_row(parts, column[row])

    # nets that reach more than one channel take a trunk; channel k lies above row k
    spread = {}
    for column in lines:
        for index, row in enumerate(ROWS):
            for net, x, y, layer, side in [pin for p in column[row][0] for pin in pin_places(p, 0)]:
                spread.setdefault(net, set()).add(index if side == "top" else index + 1)
    trunked = sorted(net for net, where in spread.items() if len(where) > 1)
    left_trunks = sum("left" in TRUNKS.get(net, ("left",)) for net in trunked)

    def put(row, line, shift):
        # One rounded shift for the whole line, so abutting cells stay on the kit's 5 nm grid.
        shift = grid(shift)
        for placed in line:
            placed.x = round((placed.x + shift) / 0.005) * 0.005
            rows[row].append(placed)

    rows = {row: [] for row in ROWS}
    cursor = TRUNK_PITCH * (left_trunks + 1) + GAP
    starts = []
    for index, column in enumerate(lines):
        starts.append(cursor)
        for row, (line, width) in column.items():
            if index == 0 or row not in CLUSTER:
                put(row, line, cursor)
        cursor = grid(cursor + max(width for row, (_, width) in column.items() if index == 0 or row not in CLUSTER) + 3 * GAP)
    rooms = [max(column[row][1] for row in CLUSTER) for column in lines[1:]]
    middle = (starts[1] + cursor - 3 * GAP) / 2
    place = middle - (sum(rooms) + 3 * GAP * (len(rooms) - 1)) / 2
    for column, slot in zip(lines[1:], rooms):
        for row in CLUSTER:
            line, width = column[row]
            put(row, line, place + (slot - width) / 2)
        place += slot + 3 * GAP
    right_bay = cursor

    # pins into channels; channel k lies above row k
    channels = [Channel() for _ in range(len(ROWS) + 1)]
    heights = {}
    for index, row in enumerate(ROWS):
        placed = rows[row]
        halves = [((p.device.top - p.device.bottom) / 2) for p in placed] or [0]
        heights[row] = grid(max(halves) + 0.5)
        found = [pin for p in placed for pin in pin_places(p, 0)]
        for side in ("top", "bottom"):
            xs = sorted(pin[1] for pin in found if pin[4] == side)
            for a, b in zip(xs, xs[1:]):
                if b - a < PIN_SPACE - 1e-6:
                    raise SystemExit(f"pins {a:.2f} and {b:.2f} on the {side} of row {row} are too close")
        for net, x, y, layer, side in found:
            target = channels[index] if side == "top" else channels[index + 1]
            target.pins.append((net, x, side == "top"))

    # trunks in the bays
    trunks = {}
    slots = {"left": 0, "right": 0}
    for net in trunked:
        for bay in TRUNKS.get(net, ("left",)):
            x = (slots[bay] + 1) * TRUNK_PITCH if bay == "left" else right_bay + (slots[bay] + 0.5) * TRUNK_PITCH
            slots[bay] += 1
            trunks.setdefault(net, []).append(x)

    # tracks by the left-edge rule
    for index, channel in enumerate(channels):
        spans = {}
        for net, x, _ in channel.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            for x in trunks.get(net, ()):
                spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        lanes = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            thick, space = WIDE.get(net, WIRE), spacing(net)
            for lane in lanes:
                if lane["end"] + TRACK_SPACE + 0.6 < low and lane["width"] >= thick and lane["space"] == space:
                    break
            else:
                lane = {"end": -1e9, "width": thick, "space": space, "nets": []}
                lanes.append(lane)
            lane["end"] = high
            lane["nets"].append(net)
            channel.tracks[net] = [0.0, thick, low - 0.3, high + 0.3]
        offset, before = CHANNEL_MARGIN, 0.0
        for lane in lanes:
            offset += max(before, lane["space"]) if before else 0.0
            offset += lane["width"] / 2
            for net in lane["nets"]:
                channel.tracks[net][0] = offset
            offset += lane["width"] / 2
            before = lane["space"]
        channel.height = grid(offset + CHANNEL_MARGIN if lanes else 2 * CHANNEL_MARGIN)

    # y from the top down
    y = 0.0
    centres = {}
    for index, row in enumerate(ROWS):
        channels[index].y = y - channels[index].height
        y = channels[index].y - heights[row]
        centres[row] = y
        y -= heights[row]
    channels[-1].y = y - channels[-1].height

    top = gdstk.Cell("ring")
    for row in ROWS:
        for p in rows[row]:
            top.add(gdstk.Reference(p.device.cell, (p.x, origin(p, centres[row])), x_reflection=p.flip))

    # pins to their tracks
    for index, row in enumerate(ROWS):
        for net, x, y, layer, side in [pin for p in rows[row] for pin in pin_places(p, centres[row])]:
            if side == "top":
                edge, channel, target = centres[row] + heights[row], channels[index], 2
                over = 0.2
            else:
                edge, channel, target = centres[row] - heights[row], channels[index + 1], 4
                over = -0.2
            thick = 0.6 if layer == 5 else WIRE
            rect(top, METAL[layer], x - thick / 2, y, x + thick / 2, edge + over)
            low, high = sorted((layer, target))
            stack(top, x, edge, low, high)
            track = channel.y + channel.tracks[net][0]
            end = track + 0.15 if side == "top" else track - 0.15
            rect(top, METAL[target], x - WIRE / 2, edge, x + WIRE / 2, end)
            square(top, VIA[2 if target == 2 else 3], x, track, VIA_SIZE)

    # tracks, trunks and a label for every net
    labelled = set()
    for channel in channels:
        for net, (offset, thick, x0, x1) in channel.tracks.items():
            y = channel.y + offset
            rect(top, METAL[3], x0, y - thick / 2, x1, y + thick / 2)
            for x in trunks.get(net, ()):
                square(top, VIA[3], x, y, VIA_SIZE)
            top.add(gdstk.Label(net, (x0 + 0.2, y), layer=METAL[3][0], texttype=LABEL))
            labelled.add(net)
    for net, places in trunks.items():
        ys = [channel.y + channel.tracks[net][0] for channel in channels if net in channel.tracks]
        for x in places:
            rect(top, METAL[4], x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
    missing = set(ports) - labelled
    if missing:
        raise SystemExit(f"ports with no wire: {sorted(missing)}")

    library = gdstk.Library("ring")
    library.add(top, *top.dependencies(True))
    return library


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout")
    os.makedirs(build, exist_ok=True)
    library = draw(build)
    path = os.path.join(build, "ring.gds")
    library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"{path}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
