import datetime
import json
import os
import subprocess
import sys
from dataclasses import dataclass, field

import gdstk

# SIZES
PAIR_NX = 2
LATCH_NX = 2
LATCH_TAIL_NX = 2
CLAMP_NX = 1
BAND_NX = (5, 1, 3, 6)  # base unit, then bands 0 to 2
LOAD_R = (0.85, 0.85)  # rppd w, l in um
CLAMP_R = (0.5, 0.9)
LATCH_R = (0.5, 2.59)  # the schematic's 0.425 um is under the kit's 0.5 um, so l keeps the squares
FIXED_R = ((1.91, 5.95), (0.5, 7.77), (1.19, 7.3), (2.63, 7.3))  # band 0 widened from 0.47 um as LATCH_R
DEGEN_R = ((1.91, 8.15), (0.5, 6.38), (1.19, 6.0), (2.63, 6.0))
VCTRL_MOS = ((20.3, 0.26, 10), (7.7, 0.26, 2), (19.5, 0.26, 6), (43.2, 0.26, 12))  # w, l, ng
SWITCH_MOS = ((3.7, 0.13, 2), (9.5, 0.13, 6), (21.1, 0.13, 12))
DELAY_CAP = 10.55
REF_NX = 1
COPY_NX = 10
STACK_NX = 1
MIRROR_MOS = (40, 1, 4)
STACK_R = (1, 12.2)
STACK_CAP = 40

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # via n joins metal n and n + 1
LABEL = 25

# RULES
NPN_PITCH = 6.7  # the kit cell's pSD rings abut
GAP = 1.0
PIN_SPACE = 0.7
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


# DEVICES
NPNS = {}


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


def resistor(kit, width, length):
    name = kit.pcell(f"rppd_{width:g}_{length:g}", "rppd", w=float(width), l=float(length), b=0)
    return lambda: Device(kit.made[name], [Pin("top", width / 2, length + 0.28, 1, "top"), Pin("bottom", width / 2, -0.28, 1, "bottom")])


def capacitor(kit, size, plate_side):
    """cap_cmim with its top plate (TopMetal1) brought out on one edge and its bottom plate (Metal5) on the other."""
    name = kit.pcell(f"cmim_{size:g}", "cmim", w=float(size), l=float(size))

    def build():
        cell = gdstk.Cell(f"cap_{size:g}_{plate_side}")
        cell.add(gdstk.Reference(kit.made[name]))
        centre = size / 2
        sign = 1 if plate_side == "top" else -1
        edge = size + 0.6 if plate_side == "top" else -0.6
        via = edge + sign * 0.9
        inner = size - 0.5 if plate_side == "top" else 0.5
        rect(cell, METAL[6], centre - 0.82, inner, centre + 0.82, via + sign * 0.82)
        square(cell, VIA[5], centre, via, 0.42)
        square(cell, METAL[5], centre, via, 1.0)
        square(cell, VIA[4], centre, via, VIA_SIZE)
        square(cell, METAL[4], centre, via, PAD)
        other = -0.3 if plate_side == "top" else size + 0.3
        return Device(cell, [Pin("plate", centre, via, 4, plate_side),
                             Pin("bottom", centre, other, 5, "bottom" if plate_side == "top" else "top")])

    return build


def mos(kit, kind, width, length, fingers, odd_side, tap=False):
    """A kit MOS with its gate strapped on top, even stripes joined below on Metal1 and odd ones on Metal2."""
    name = kit.pcell(f"{kind}_{width:g}_{length:g}_{fingers}", kind, w=float(width), l=float(length), ng=fingers)

    def build():
        core = kit.made[name]
        cell = gdstk.Cell(f"{name}_{odd_side}")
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
            pins.append(Pin("tap", place + 0.5, 0.5, 1, "bottom"))
        return Device(cell, pins)

    if tap:
        kit_tap = kit.pcell("ntap_1", "ntap1", w=1.0, l=1.0)
    return build


def substrate_tap(kit):
    name = kit.pcell("ptap_1", "ptap1", w=1.0, l=1.0)
    return lambda: Device(kit.made[name], [Pin("tap", 0.5, 0.5, 1, "bottom")])


# FLOORPLAN
# Rows from the top: delay caps and loads, pairs and latches, the tail bank's cascodes, its resistors
# and VCTRL devices, its band switches, and the bias stack's capacitor. Each stage is a column, its p
# half mirrored by its n half.
ROWS = ("loads", "pairs", "bank", "degeneration", "switches", "store")
CLUSTER = ("loads", "pairs")


def stage_nets(stage):
    # the last stage's collectors cross over, which makes the loop invert
    out = {"outp": f"out{stage + 1}p", "outn": f"out{stage + 1}n"} if stage < 2 else {"outp": "OUTN", "outn": "OUTP"}
    inputs = {"inp": "OUTP", "inn": "OUTN"} if stage == 0 else {"inp": f"out{stage}p", "inn": f"out{stage}n"}
    local = {name: f"{name}{stage}" for name in ("tail", "latch", "latche")}
    local |= {f"cd{side}": f"cd{stage}{side}" for side in "pn"}
    local |= {f"{kind}{band}": f"{kind}{stage}{band}" for kind in ("e", "d", "sw") for band in range(4)}
    return out | inputs | local


def stage(parts):
    top_cap = parts["cap"]
    rows = {row: [] for row in ROWS}
    for half in ("p", "n"):
        other = "n" if half == "p" else "p"
        loads = [(top_cap, {"plate": f"out{other}", "bottom": "VSS"}),
                 (parts["load"], {"top": "VREG", "bottom": f"out{other}"}),
                 (parts["clamp_r"], {"top": f"cd{half}", "bottom": f"out{other}"}),
                 (parts["clamp"], {"C": "VREG", "B": "VREG", "E": f"cd{half}"})]
        pairs = [(parts["latch"], {"C": f"out{other}", "B": f"out{half}", "E": "latch"}),
                 (parts["pair"], {"C": f"out{other}", "B": f"in{half}", "E": "tail"})]
        if half == "n":
            loads, pairs = loads[::-1], pairs[::-1]
        rows["loads"] += loads
        rows["pairs"] += pairs

    bank = [(parts["band"][band], {"C": "tail", "B": "stack", "E": f"e{band}"}) for band in range(4)]
    rows["bank"] = bank[1:3] + [(parts["latch_tail"], {"C": "latch", "B": "stack", "E": "latche"}), bank[0], bank[3]]
    for band in range(4):
        ground = "VSS" if band == 0 else f"sw{band}"
        rows["degeneration"] += [(parts["fixed"][band], {"top": f"e{band}", "bottom": ground}),
                                 (parts["vctrl"][band], {"even": f"e{band}", "odd": f"d{band}", "gate": "VCTRL"}, True),
                                 (parts["degen"][band], {"top": f"d{band}", "bottom": ground})]
    rows["degeneration"].append((parts["latch_r"], {"top": "latche", "bottom": "VSS"}))
    rows["switches"].append((parts["tap"], {"tap": "VSS"}))
    for band in range(1, 4):
        rows["switches"] += [(parts["switch"][band - 1], {"even": "VSS", "odd": f"sw{band}", "gate": f"B{band - 1}"}),
                             (parts["tap"], {"tap": "VSS"})]
    return rows


def bias(parts):
    rows = {row: [] for row in ROWS}
    rows["pairs"] = [(parts["mirror_pmos"], {"even": "VREG", "odd": "mirror", "gate": "mirror", "tap": "VREG"}, True),
                     (parts["mirror_pmos"], {"even": "VREG", "odd": "stack", "gate": "mirror", "tap": "VREG"}, True)]
    rows["bank"] = [(parts["reference"], {"C": "IB_RING", "B": "IB_RING", "E": "VSS"}),
                    (parts["copy"], {"C": "mirror", "B": "IB_RING", "E": "VSS"}),
                    (parts["stack"], {"C": "stack", "B": "stack", "E": "stackr"})]
    rows["degeneration"] = [(parts["stack_r"], {"top": "stackr", "bottom": "VSS"})]
    rows["switches"] = [(parts["tap"], {"tap": "VSS"}), (parts["tap"], {"tap": "VSS"})]
    rows["store"] = [(parts["stack_cap"], {"plate": "stack", "bottom": "VSS"})]
    return rows


def parts(kit):
    made = {
        "cap": capacitor(kit, DELAY_CAP, "bottom"),
        "load": resistor(kit, *LOAD_R),
        "clamp_r": resistor(kit, *CLAMP_R),
        "latch_r": resistor(kit, *LATCH_R),
        "fixed": [resistor(kit, *size) for size in FIXED_R],
        "degen": [resistor(kit, *size) for size in DEGEN_R],
        "vctrl": [mos(kit, "nmos", *size, "bottom") for size in VCTRL_MOS],
        "switch": [mos(kit, "nmos", *size, "top") for size in SWITCH_MOS],
        "tap": substrate_tap(kit),
        "mirror_pmos": mos(kit, "pmosHV", *MIRROR_MOS, "top", tap=True),
        "stack_r": resistor(kit, *STACK_R),
        "stack_cap": capacitor(kit, STACK_CAP, "top"),
    }
    kit.make()
    built = {}

    def realise(value):
        if isinstance(value, list):
            return [realise(one) for one in value]
        key = id(value)
        if key not in built:
            built[key] = value()
        return built[key]

    made = {key: realise(value) for key, value in made.items()}
    made |= {
        "clamp": npn(kit, CLAMP_NX, {"C": "top", "B": "top", "E": "top"}),
        "latch": npn(kit, LATCH_NX, {"C": "top", "B": "top", "E": "bottom"}),
        "pair": npn(kit, PAIR_NX, {"C": "top", "B": "top", "E": "bottom"}),
        "band": [npn(kit, nx, {"C": "top", "B": "bottom", "E": "bottom"}) for nx in BAND_NX],
        "latch_tail": npn(kit, LATCH_TAIL_NX, {"C": "top", "B": "bottom", "E": "bottom"}),
        "reference": npn(kit, REF_NX, {"C": "top", "B": "top", "E": "bottom"}),
        "copy": npn(kit, COPY_NX, {"C": "top", "B": "top", "E": "bottom"}),
        "stack": npn(kit, STACK_NX, {"C": "top", "B": "top", "E": "bottom"}),
    }
    return made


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


def ports():
    with open(os.path.join(ROOT, "spice/ring.spice")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "ring"]:
                return words[2:]
    raise SystemExit("spice/ring.spice holds no .subckt ring")


def draw(build):
    kit = Kit(build)
    made = parts(kit)
    columns = [bias(made)] + [stage(made) for _ in range(3)]
    nets_of = [None] + [stage_nets(index) for index in range(3)]

    # x of every device. The stages' loads and pairs are drawn side by side in the middle, over
    # their wider tail banks, to keep the outputs short.
    lines = []
    for column, rename in zip(columns, nets_of):
        lines.append({})
        for row in ROWS:
            x, last_npn, line = 0.0, None, []
            for entry in column[row]:
                device, nets, flip = entry[0], entry[1], entry[2] if len(entry) > 2 else False
                nets = {terminal: (rename or {}).get(net, net) for terminal, net in nets.items()}
                if last_npn is not None:
                    x += 0 if (last_npn and device.npn) else GAP
                line.append(Placed(device, nets, flip, x - device.left))
                x += device.right - device.left
                last_npn = device.npn
            lines[-1][row] = (line, x)

    def put(row, line, shift):
        for placed in line:
            placed.x = grid(placed.x + shift)
            rows[row].append(placed)

    rows = {row: [] for row in ROWS}
    cursor = TRUNK_PITCH * 4 + GAP  # the left bay holds three trunks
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

    # trunks for nets that reach more than one channel
    spread = {}
    for index, channel in enumerate(channels):
        for net, *_ in channel.pins:
            spread.setdefault(net, set()).add(index)
    trunks = {}
    slots = {"left": 0, "right": 0}
    for net in sorted(net for net, where in spread.items() if len(where) > 1):
        for bay in TRUNKS.get(net, ("left",)):
            x = (slots[bay] + 1) * TRUNK_PITCH if bay == "left" else right_bay + (slots[bay] + 0.5) * TRUNK_PITCH
            slots[bay] += 1
            trunks.setdefault(net, []).append(x)
    if slots["left"] > 3 or slots["right"] > 1:
        raise SystemExit(f"bays hold too few trunks: {slots}")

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
    missing = set(ports()) - labelled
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
