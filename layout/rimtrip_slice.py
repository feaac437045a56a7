#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
NETLISTS = ["rimtrip_slice", "rimtrip_comparator"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
         "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0)}
PIN, LABEL = 2, 25

# wires 0.28, vias 0.19 with 0.05 end cover, stacked pads 0.38 for the 0.144 um2 minimum area
WIRE, VIA, PAD, END = 0.28, 0.19, 0.38, 0.145
PITCH = 0.64

# clk takes the first track of a channel with the supplies beside it, and the outermost trunks
QUIET = ["clk", "vss", "vdd"]
PAIRS = [("out_p", "out_n"), ("outer_p", "outer_n"), ("amp_p", "amp_n"), ("pre_p", "pre_n"), ("q", "qb")]
PARTNER = {**dict(PAIRS), **{second: first for first, second in PAIRS}}
LEFT = {"out_p", "outer_p", "amp_p", "pre_n", "q"}
# the second stage recovers from the StrongARM's kick through its loads alone, so its outputs get the
# trunks nearest the axis: 4 fF more on them took most of its swing at ss in the schematic
SENSITIVE = [("amp_n", "amp_p"), ("pre_n", "pre_p")]
# tail nodes swing with the clock or with the decision, so they get free tracks beside them
ISOLATED = {"tail", "amp_tail", "xinput.pre_tail"}
DEVICE_GAP, RESISTOR_GAP = 0.6, 1.0
RING = 0.5
COMPARATOR_WIDTH, BIAS_WIDTH = 40.0, 20.0
FOOT_PITCH, CLOCK_GAP = 2.0, 2

# sg13g2_nand2_1 and sg13g2_inv_1: pin centres for a via, cell widths and rail heights
NAND_PINS = {"Y": (0.96, 2.6), "A": (1.435, 1.685), "B": (0.475, 1.685)}
INVERTER_PINS = {"Y": (0.97, 2.6), "A": (0.47, 1.685)}
NAND_WIDTH, INVERTER_WIDTH, NAND_VDD, NAND_TOP = 1.92, 1.44, 3.78, 4.17


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1, datatype=None):
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=kind if datatype is None else datatype))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def vertical(cell, layer, x, y0, y1, width=WIRE):
    rect(cell, layer, x - width / 2, min(y0, y1) - END, x + width / 2, max(y0, y1) + END)


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    rect(cell, layer, min(x0, x1) - END, y - width / 2, max(x0, x1) + END, y + width / 2)


def stack(cell, x, y, low, high):
    for level in range(low, high):
        square(cell, f"via{level}", x, y, VIA)
        if level > low:
            square(cell, f"m{level}", x, y, PAD)


def label(cell, layer, text, x, y, box):
    rect(cell, layer, *box, datatype=PIN)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LABEL))


def ptap(cell, x, y):
    rect(cell, "activ", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    rect(cell, "psd", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    rect(cell, "m1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            square(cell, "cont", x + dx, y + dy, 0.16)


# netlist

def size(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text.strip())
    return float(match[1]) * {"u": 1, "n": 1e-3, "p": 1e-6, "": 1e6}[match[2]]


def read_netlists():
    circuits = {}
    for name in NETLISTS:
        current = None
        for line in (ROOT / "netlist" / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = circuits.setdefault(words[1], {"ports": words[2:], "devices": {}})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if nodes[-1] != "cparasitic":
                    current["devices"][words[0].lower()] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return circuits


def flat_comparator(circuits):
    """The comparator's devices with its first stage opened up, on the comparator's net names."""
    devices = {}
    for name, device in circuits["rimtrip_comparator"]["devices"].items():
        if device["model"] in circuits:
            inner = circuits[device["model"]]
            outer = dict(zip(inner["ports"], device["nodes"]))
            for child, part in inner["devices"].items():
                devices[f"{name}/{child}"] = dict(part, nodes=[outer.get(node, f"{name}.{node}") for node in part["nodes"]])
        else:
            devices[name] = device
    return devices


def split_fingers(device):
    """Single-finger units of a multi-finger device, for an interleaved pair."""
    fingers = int(device["params"].get("ng", 1))
    unit = dict(device, params=dict(device["params"], w=f"{size(device['params']['w']) / fingers:g}u", ng="1"))
    return [unit] * fingers


def centroid(first, second):
    """ABBA for an even number of fingers, ABAB otherwise."""
    a, b = split_fingers(first), split_fingers(second)
    if len(a) % 2:
        return [unit for pair in zip(a, b) for unit in pair]
    return [unit for index in range(0, len(a), 2) for unit in (a[index], b[index], b[index + 1], a[index + 1])]


def partner(device):
    return dict(device, nodes=[PARTNER.get(node, node) for node in device["nodes"]])


def halves(device):
    """Two parallel halves of a device that sits on the column's axis."""
    params = dict(device["params"], w=f"{size(device['params']['w']) / 2:g}u")
    if int(params.get("ng", 1)) % 2 == 0:
        params["ng"] = str(int(params["ng"]) // 2)
    return dict(device, params=params)


def dummy(device, net):
    return dict(device, nodes=[net] * len(device["nodes"]))


# kit devices

def pcell_request(device):
    params = device["params"]
    if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return {"pcell": device["model"][-4:], "params": {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}}
    return {"pcell": device["model"], "params": {"w": params["w"], "l": params["l"], "b": int(params.get("b", 0))}}


def device_key(device):
    request = pcell_request(device)
    return "_".join([request["pcell"], *(f"{key}{value}" for key, value in request["params"].items())]).replace(".", "p")


def draw_pcells(devices):
    request = {device_key(device): pcell_request(device) for device in devices}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "pcells.json").write_text(json.dumps(request, indent=1))
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE must name a Python that has the klayout module")
    subprocess.run([python, str(ROOT / "layout" / "pcells.py"), str(BUILD / "pcells.json"), str(BUILD / "pcells.gds")], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(BUILD / "pcells.gds")).cells}


def rects(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


class Placed:
    """A kit device whose bounding box starts at left; a mirrored one is reflected about its vertical axis."""

    def __init__(self, cell, device, left, mirror=False):
        self.cell, self.device, self.mirror, self.y = cell, device, mirror, 0.0
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.origin = left + self.x1 if mirror else left - self.x0
        self.mos = device["model"].endswith("mos")
        self.finger = size(device["params"]["w"]) / int(device["params"].get("ng", 1)) if self.mos else 0

    def span(self):
        return (self.at(self.x1), self.at(self.x0)) if self.mirror else (self.at(self.x0), self.at(self.x1))

    def at(self, x):
        return self.origin - x if self.mirror else self.origin + x

    def reference(self):
        return gdstk.Reference(self.cell, (snap(self.origin), snap(self.y)), rotation=math.pi if self.mirror else 0,
                               x_reflection=self.mirror)

    def terminals(self):
        """(net, x, y, below) where each source, drain or resistor head is reached, from below or above."""
        nodes = self.device["nodes"]
        boxes = rects(self.cell, "m1")
        if self.mos:
            return [(nodes[2] if index % 2 == 0 else nodes[0], self.at((box[0] + box[2]) / 2), self.y + 0.15, True)
                    for index, box in enumerate(boxes)]
        return [(node, self.at((box[0] + box[2]) / 2), self.y + (box[1] + box[3]) / 2, box[3] <= 0)
                for node, box in zip(nodes, boxes)]

    def gates(self, cell):
        """Poly pad and contact above every finger; returns the contact points."""
        points, top = [], self.y + self.finger
        for box in rects(self.cell, "poly") if self.mos else []:
            x, length = self.at((box[0] + box[2]) / 2), box[2] - box[0]
            rect(cell, "poly", x - length / 2, top, x + length / 2, top + 0.45)
            pad = max(0.3, length)
            rect(cell, "poly", x - pad / 2, top + 0.3, x + pad / 2, top + 0.6)
            square(cell, "cont", x, top + 0.45, 0.16)
            points.append((self.device["nodes"][1], x, top + 0.45))
        return points


class Column:
    """Rows of devices, each with a channel of tracks below it and, for transistors, one above it for
    the gates. Terminals drop on first metal to second-metal tracks, and a fourth-metal trunk joins
    the tracks of a net that leaves its channel."""

    def __init__(self, top, x0, y0, width):
        self.top, self.x0, self.x1, self.y = top, x0, x0 + width, y0
        self.channels, self.stacks, self.rings, self.keep_out, self.joined, self.tall = [], [], [], {}, set(), []
        self.span = (x0 + RING + 0.9, x0 + width - RING - 0.9)

    def channel(self, stubs, metal="m2"):
        """Tracks for the nets of stubs (net, x, y): clk first beside the supplies. The two nets of a
        differential pair share one track, each on its own side of the axis, where their stubs allow;
        otherwise they get a track each, with free tracks around them."""
        axis = sum(self.span) / 2
        nets = list(dict.fromkeys(net for net, *_ in sorted(stubs, key=lambda stub: stub[1])))
        sides = {net: {x < axis for n, x, _ in stubs if n == net} for net in nets}
        order, split = [net for net in QUIET if net in nets], set()
        for net in nets:
            other = PARTNER.get(net)
            if net in order or net in split or any(entry == (other, net) for entry in order):
                continue
            reversed_ = (net in LEFT) != (True in sides[net])
            if other in nets and len(sides[net]) == 1 and len(sides[other]) == 1 and sides[net] != sides[other] and (
                    not reversed_ or net in self.joined):
                order += [None, (net, other), None]
                split |= {net, other}
            elif other in nets:
                # the first channel that has a pair the other way round joins each net's two trunks
                self.joined |= {net, other} if reversed_ else set()
                order += [None, net, None, other, None]
            elif net in ISOLATED:
                order += [None, net, None]
            else:
                order.append(net)
        order = [entry for index, entry in enumerate(order) if entry or (index and order[index - 1])]
        order = [entry for index, entry in enumerate(order) if entry not in order[:index] or entry is None]
        tracks = {}
        for index, entry in enumerate(order):
            for net in (entry if isinstance(entry, tuple) else (entry,) if entry else ()):
                tracks[net] = self.y + 0.3 + PITCH / 2 + index * PITCH
        self.channels.append({"stubs": stubs, "tracks": tracks, "metal": metal, "split": split})
        self.y += 0.6 + len(order) * PITCH
        return stubs

    def row(self, left, cells, right=None, center=None, gap=DEVICE_GAP):
        """Places left (outer to inner) on the left of the column's axis, right (default: each left device's
        differential partner) mirrored on the other side, and center on the axis."""
        right = [partner(device) for device in left] if right is None else right
        axis = sum(self.span) / 2
        placed, inner = [], 0.0
        if center:
            cell = cells[device_key(center)]
            width = cell.bounding_box()[1][0] - cell.bounding_box()[0][0]
            placed.append(Placed(cell, center, axis - width / 2))
            inner = width / 2 + gap
        else:
            inner = gap / 2
        for one, other in zip(reversed(left), reversed(right)):
            cell = cells[device_key(one)]
            width = cell.bounding_box()[1][0] - cell.bounding_box()[0][0]
            placed.append(Placed(cell, one, axis - inner - width))
            placed.append(Placed(cells[device_key(other)], other, axis + inner, mirror=True))
            inner += width + gap
        if axis - inner + gap < self.span[0]:
            raise SystemExit(f"a row of {len(placed)} devices needs {2 * (inner - gap):.2f} um, more than its column")
        below = self.channel([(net, x, y) for one in placed for net, x, y, low in one.terminals() if low])
        base = self.y + 0.3 - min(one.y0 for one in placed)
        for one in placed:
            one.y = base
            self.top.add(one.reference())
        below[:] = [(net, x, y) for one in placed for net, x, y, low in one.terminals() if low]
        above = [point for one in placed for point in one.gates(self.top)]
        above += [(net, x, y) for one in placed for net, x, y, low in one.terminals() if not low]

        # a resistor in a transistor row stands above it, and the rows that follow keep clear of it
        for one in placed:
            left, right = one.span()
            if any(a - 0.6 < right and left < b + 0.6 and base + one.y0 < top for a, b, top in self.tall):
                raise SystemExit(f"{device_key(one.device)} runs into a resistor of the row below")
        mos = [one for one in placed if one.mos] or placed
        self.tall += [(*one.span(), base + one.y1) for one in placed if one not in mos]
        self.y = base + max(one.y1 for one in mos) + 0.3
        if above:
            self.y = max(self.y, max(y for *_, y in above) + 0.45)
            self.channel(above)
        return placed

    def ring(self, kind, y0, y1):
        """Substrate ties (p+) or well ties (n+ in its own well) around the rows between y0 and y1."""
        x0, x1 = self.x0 + 0.3, self.x1 - 0.3
        sides = [(x0, y0, x1, y0 + RING, True), (x0, y1 - RING, x1, y1, True),
                 (x0, y0, x0 + RING, y1, False), (x1 - RING, y0, x1, y1, False)]
        for a, b, c, d, flat in sides:
            rect(self.top, "activ", a, b, c, d)
            rect(self.top, "m1", a + 0.03, b + 0.03, c - 0.03, d - 0.03)
            if kind == "p":
                rect(self.top, "psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
            first, last = (a + 0.3, c - 0.3) if flat else (b + RING + 0.3, d - RING - 0.3)
            count = max(int((last - first) / 0.5), 1)
            for index in range(count + 1):
                along = first + index * (last - first) / count
                square(self.top, "cont", along if flat else (a + c) / 2, (b + d) / 2 if flat else along, 0.16)
        if kind == "n":
            rect(self.top, "nwell", x0 - 0.45, y0 - 0.45, x1 + 0.45, y1 + 0.45)
        self.rings.append(("vss" if kind == "p" else "vdd", y0 + RING / 2, y1 - RING / 2))

    def wire(self, external, buses, single=()):
        """Draws tracks, stubs and landings, and a trunk for each net that leaves its channel or the column.
        A net of single has one stub and leaves from it straight to its bus, in no slot."""
        seen = {}
        for index, channel in enumerate(self.channels):
            for net in channel["tracks"]:
                seen.setdefault(net, set()).add(index)
        for net, *_ in self.stacks + self.rings:
            seen.setdefault(net, set()).add(-1)
        needs = {net for net, where in seen.items() if len(where) > 1 or net in external}
        needs |= {PARTNER[net] for net in needs if net in PARTNER and PARTNER[net] in seen}

        # trunks in mirrored slots: a shared net gets one each side, each net of a pair one on its own side,
        # and one on the other side as well where it has stubs there. Pairs and quiet shared nets alternate
        # from the axis out, since neighbouring trunks couple by several fF.
        axis = sum(self.span) / 2
        crossing = {net for channel in self.channels for net, x, _ in channel["stubs"] if net in PARTNER and (x < axis) != (net in LEFT)}
        crossing |= {PARTNER[net] for net in crossing}
        alone = {net for net in single if net in needs}
        groups = list(dict.fromkeys(tuple(sorted({net, PARTNER.get(net, net)})) for net in sorted(needs - alone)))
        count = sum(3 if group[0] in crossing else 1 for group in groups) + CLOCK_GAP * ("clk" in needs)
        for pitch in (1.5 * PITCH, PITCH):
            offsets = [(index + 0.5) * pitch for index in range(int((self.span[1] - axis) / pitch))]
            if count <= len(offsets):
                break
        mean = {net: sum(xs) / len(xs) for net in needs
                if (xs := [x for channel in self.channels for n, x, _ in channel["stubs"] if n == net])}
        reach = lambda group: max(abs(mean.get(net, axis) - axis) for net in group)
        pairs = sorted([group for group in groups if len(group) == 2], key=lambda group: (group not in SENSITIVE, reach(group)))
        shared = sorted([group for group in groups if len(group) == 1 and group[0] not in QUIET], key=reach)
        groups = [group for index in range(max(len(pairs), len(shared))) for group in (shared[index:index + 1] + pairs[index:index + 1])]
        groups += sorted([group for group in [(net,) for net in QUIET] if group[0] in needs], key=lambda group: -QUIET.index(group[0]))
        where, taken = {}, set()
        free = lambda group: next(offset for offset in offsets if offset not in taken and all(offset > self.keep_out.get(net, 0) for net in group))
        for group in groups:
            if group == ("clk",):
                # slots left empty inside clk, because its trunks beside the vss trunks at one pitch
                # added about 30 fF to every slice
                for _ in range(CLOCK_GAP):
                    taken.add(free(group))
            offset = free(group)
            taken.add(offset)
            if len(group) == 1:
                where[group[0]] = {True: axis - offset, False: axis + offset}
                continue
            left, right = group if group[0] in LEFT else group[::-1]
            where[left], where[right] = {True: axis - offset}, {False: axis + offset}
            if left in crossing:
                # a slot left empty, or the pair's two trunks on a side would run next to each other
                taken.add(free(group))
                offset = free(group)
                taken.add(offset)
                where[left][False], where[right][True] = axis + offset, axis - offset
        for net in alone:
            (x,) = [x for channel in self.channels for n, x, _ in channel["stubs"] if n == net]
            where[net] = {x < axis: x}

        ends = {net: [] for net in needs}
        extents = {}
        landings = {}
        for index, channel in enumerate(self.channels):
            for net, y in channel["tracks"].items():
                stubs = [x for n, x, _ in channel["stubs"] if n == net]
                trunks = list(where.get(net, {}).values())
                if net in channel["split"]:
                    trunks = [where[net][stubs[0] < axis]]
                xs = stubs + trunks
                grow = max(0.0, 0.3 - (max(xs) - min(xs))) / 2
                extents[index, net] = (min(xs) - grow, max(xs) + grow)
                landings[index, net] = trunks
                if net in where:
                    ends[net].append(y)
        for net, y, level in self.stacks:
            ends[net].append(y)
        for net, y0, y1 in self.rings:
            ends[net] += [y0, y1]
        for net in needs:
            if net in buses:
                ends[net].append(buses[net])
        for net in needs:
            if net in PARTNER and PARTNER[net] in ends:
                ends[net] = ends[net] + ends[PARTNER[net]]

        for index, channel in enumerate(self.channels):
            level = int(channel["metal"][1])
            for net, y in channel["tracks"].items():
                horizontal(self.top, channel["metal"], y, *extents[index, net])
                for n, x, y_from in channel["stubs"]:
                    if n == net:
                        vertical(self.top, f"m{level - 1}", x, y, y_from, width=WIRE if level == 2 else 0.2)
                        square(self.top, f"via{level - 1}", x, y, VIA)
                for x in landings[index, net]:
                    stack(self.top, x, y, level, 4)
        for net, y, level in self.stacks:
            for x in where[net].values():
                stack(self.top, x, y, level, 4)
        for net, y0, y1 in self.rings:
            for x in where[net].values():
                stack(self.top, x, y0, 1, 4)
                stack(self.top, x, y1, 1, 4)
        for net in needs:
            for x in where[net].values():
                if net in buses:
                    stack(self.top, x, buses[net], 4, 5)
                vertical(self.top, "m4", x, min(ends[net]), max(ends[net]))
        return where, ends


def comparator_column(top, cells, devices, x0, y0):
    """Mirror-symmetric about its vertical axis: one net of every differential pair on the left, its partner
    on the right, and the devices of the axis split in two parallel halves. From the foot: SR latch, PMOS,
    StrongARM with the second stage, first-stage tail, input pair and its loads, so that the StrongARM's
    nodes stay short, clk and eq come in from the buses at the foot, and held and the taps come in from
    the buses above without passing the switching rows."""
    column = Column(top, x0, y0, COMPARATOR_WIDTH)
    pick = lambda *names: [devices[name] for name in names]

    # sr latch of two kit nand2 cells back to back on the axis, and the equalizing phase's inverter
    # abutting the left one, their pins taken down on second metal
    axis = sum(column.span) / 2
    latch = pick("xset", "xclear")
    inverter_x = axis - NAND_WIDTH - INVERTER_WIDTH
    pins = [(net, axis - NAND_WIDTH + NAND_PINS[pin][0] if index == 0 else axis + NAND_WIDTH - NAND_PINS[pin][0], NAND_PINS[pin][1])
            for index, device in enumerate(latch) for pin, net in zip("YAB", device["nodes"])]
    pins += [(net, inverter_x + INVERTER_PINS[pin][0], INVERTER_PINS[pin][1]) for pin, net in zip("YA", devices["xeq_inv"]["nodes"])]
    stubs = column.channel(pins, metal="m3")
    nand_y = column.y + 0.8
    top.add(gdstk.Reference(cells["sg13g2_nand2_1"], (snap(axis - NAND_WIDTH), snap(nand_y))))
    top.add(gdstk.Reference(cells["sg13g2_nand2_1"], (snap(axis + NAND_WIDTH), snap(nand_y)), rotation=math.pi, x_reflection=True))
    top.add(gdstk.Reference(cells["sg13g2_inv_1"], (snap(inverter_x), snap(nand_y))))
    stubs[:] = [(net, x, nand_y + y) for net, x, y in stubs]
    for net, x, y in stubs:
        square(top, "via1", x, y, VIA)

    # the cells' rails run the width of the column; the vss trunks land on theirs clear of the pin wires
    for net, y in (("vss", nand_y), ("vdd", nand_y + NAND_VDD)):
        rect(top, "m1", column.span[0] - 0.3, y - 0.22, column.span[1] + 0.3, y + 0.22)
        column.stacks.append((net, y, 1))
    column.keep_out["vss"] = NAND_WIDTH + INVERTER_WIDTH + 0.7
    column.y = nand_y + NAND_TOP + 1.2

    # pmos row in a well ring, the equalizing switch on the axis as parallel halves
    bottom = column.y
    column.y += RING + 0.4
    pmos = pick("xreset_xp", "xreset_op", "xlatch_pp")
    equalizers = [halves(device) for device in pick("xeq_pre")]
    column.row([dummy(pmos[0], "vdd"), *pmos, *equalizers], cells)
    column.ring("n", bottom, column.y + 0.2 + RING)
    column.y += 0.2 + RING + 1.2

    # nmos rows in one substrate ring. The second stage sits in the StrongARM's row with its loads at the
    # row's ends, standing beside the rows above, so that its outputs reach no further than that row.
    bottom = column.y
    column.y += RING + 0.4
    amp_load, amp, amp_tail, arm, latch, arm_tail = pick("xamp_load_p", "xamp_inn", "xamp_tail", "xinp", "xlatch_np", "xtail")
    column.row([dummy(amp_load, "vss"), amp_load, amp, halves(amp_tail), arm, latch, halves(arm_tail)], cells)
    pre_tail = devices["xinput/xpre_tail"]
    column.row([dummy(halves(pre_tail), "vss"), halves(pre_tail)], cells)
    pair = centroid(devices["xinput/xpre_inp"], devices["xinput/xpre_inn"])
    column.row([dummy(pair[0], "vss"), *pair[:len(pair) // 2]], cells, right=[dummy(pair[-1], "vss"), *pair[:len(pair) // 2 - 1:-1]])
    column.y = max(column.y, *(top for *_, top in column.tall))
    column.ring("p", bottom, column.y + 0.2 + RING)
    column.y += 0.2 + RING + 1.0

    # first-stage loads
    pre_load = devices["xinput/xpre_load_n"]
    column.row([dummy(pre_load, "vss"), pre_load], cells, gap=RESISTOR_GAP)
    return column


def bias_column(top, cells, devices, x0, y0):
    column = Column(top, x0, y0, BIAS_WIDTH)
    bottom = column.y
    column.y += RING + 0.4
    diode = devices["xbias_diode"]
    column.row([dummy(diode, "vss")], cells, center=diode)
    column.ring("p", bottom, column.y + 0.2 + RING)
    column.y += 0.2 + RING + 1.0
    resistor = devices["xbias_res"]
    column.row([dummy(resistor, "vss")], cells, center=resistor, gap=RESISTOR_GAP)
    return column


def draw_ladder(top, cell, units, y0):
    """Units in one row with a dummy at each end, in series on second metal; returns the bottom head and
    the point on each unit's upper link that its tap is taken from."""
    (ux0, _), (ux1, _) = cell.bounding_box()
    row = [dummy(units[0], "vss"), *units, dummy(units[0], "vss")]
    heads = []
    for index, device in enumerate(row):
        x = 3.0 + index * (ux1 - ux0 + 1.2) - ux0
        top.add(gdstk.Reference(cell, (snap(x), snap(y0))))
        heads.append([(x + a, y0 + b, x + c, y0 + d) for a, b, c, d in rects(cell, "m1")])

    # dummies: both heads to a substrate tie beside them
    for index in (0, len(row) - 1):
        lower, upper = heads[index]
        side = lower[0] - 1.4 if index == 0 else lower[2] + 1.4
        rect(top, "m1", side - 0.15, lower[1], side + 0.15, upper[3])
        for a, b, c, d in (lower, upper):
            rect(top, "m1", min(side, a), b, max(side, c), d)
        ptap(top, side, (lower[1] + upper[3]) / 2)

    heads, taps = heads[1:-1], {}
    for index, (lower, upper) in enumerate(heads):
        upper_y = (upper[1] + upper[3]) / 2
        gap_x = upper[2] + 0.6
        square(top, "via1", upper[2] - 0.3, upper_y, VIA)
        horizontal(top, "m2", upper_y, upper[2] - 0.3, gap_x)
        if index + 1 < len(heads):
            following = heads[index + 1][0]
            lower_y = (following[1] + following[3]) / 2
            vertical(top, "m2", gap_x, lower_y, upper_y)
            horizontal(top, "m2", lower_y, gap_x, following[0] + 0.3)
            square(top, "via1", following[0] + 0.3, lower_y, VIA)
        taps[units[index]["nodes"][1]] = (gap_x, upper_y)
    return heads[0][0], taps


def main():
    circuits = read_netlists()
    slice_devices = circuits["rimtrip_slice"]["devices"]
    comparator = flat_comparator(circuits)
    instances = [device for device in slice_devices.values() if device["model"] == "rimtrip_comparator"]
    units = [device for name, device in slice_devices.items() if name.startswith("xunit")]

    kit = [device for device in [*comparator.values(), *slice_devices.values()] if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh")]
    kit += centroid(comparator["xinput/xpre_inp"], comparator["xinput/xpre_inn"])
    kit += [halves(comparator[name]) for name in ("xamp_tail", "xinput/xpre_tail", "xtail", "xeq_pre")]
    cells = draw_pcells(kit)
    standard = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells}
    for name in ("sg13g2_nand2_1", "sg13g2_inv_1"):
        cells[name] = standard[name]
    top = gdstk.Cell("rimtrip_slice")
    ports = circuits["rimtrip_slice"]["ports"]

    # columns, one a comparator, then the bias generator
    comparator_ports = circuits["rimtrip_comparator"]["ports"]
    connections = [dict(zip(comparator_ports, device["nodes"])) for device in instances]
    columns = [comparator_column(top, cells, comparator, index * COMPARATOR_WIDTH, 0.0) for index in range(len(connections))]
    width = len(columns) * COMPARATOR_WIDTH + BIAS_WIDTH
    bias = bias_column(top, cells, slice_devices, width - BIAS_WIDTH, 0.0)

    # clk and eq along the foot, where all their pins are. eq lies furthest out, because each column
    # takes it down once and clk twice.
    foot = {"clk": -0.8, "eq": -0.8 - FOOT_PITCH}

    # buses above the columns, one lane a tap nearest the ladder. held floats while the comparators
    # decide, so it lies between the supplies.
    lanes = [nets["inn"] for nets in connections]
    names = ["vdd", "held", "vss", "bias", *lanes]
    widths = {"vdd": 0.8, "vss": 0.8}
    y = max(column.y for column in [*columns, bias]) + 1.5
    buses = dict(foot)
    for name in names:
        half = widths.get(name, WIRE) / 2
        buses[name] = y + half
        y += 2 * half + 0.5
        rect(top, "m5", 0.0, buses[name] - half, width, buses[name] + half)
        if name in ports:
            label(top, "m5", name, 0.4, buses[name], (0.1, buses[name] - half, 0.7, buses[name] + half))

    # eq has one pin, its inverter's input below the latch, and its trunk ends under every track of a
    # pair, so a mirrored trunk would add wire and balance nothing
    trunks, foot_end = [], 0.0
    for column, nets in zip(columns, connections):
        local = {port: buses[net] for port, net in nets.items() if net in buses}
        where, ends = column.wire({"vdd", "vss", "clk", "eq", "inp", "inn", "q", "bias"}, local, single={"eq"})
        trunks += [(x, max(ends[port])) for port in where for x in where[port].values()]
        foot_end = max(foot_end, *(x for port in foot for x in where[port].values()))
        qx, qy = where["q"][True], min(ends["q"])
        label(top, "m4", nets["q"], qx, qy, (qx - WIRE / 2, qy - WIRE / 2, qx + WIRE / 2, qy + WIRE / 2))
    for name, y_bus in foot.items():
        rect(top, "m5", 0.0, y_bus - WIRE / 2, foot_end + END, y_bus + WIRE / 2)
        label(top, "m5", name, 0.4, y_bus, (0.1, y_bus - WIRE / 2, 0.7, y_bus + WIRE / 2))
    bias.wire({"vdd", "vss", "bias"}, buses)

    # ladder above the buses, each tap taken down to its lane clear of the trunks that reach the lanes
    jog_y = y + 0.5
    ladder_y = jog_y + PITCH * len(lanes) + 2.0
    bottom, taps = draw_ladder(top, cells[device_key(units[0])], units, ladder_y)
    label(top, "m1", units[0]["nodes"][0], (bottom[0] + bottom[2]) / 2, (bottom[1] + bottom[3]) / 2, bottom[:4])
    for order, net in enumerate(lanes):
        tx, ty = taps[net]
        jog = jog_y + order * PITCH
        blocked = [trunk_x for trunk_x, high in trunks if high > buses[net] - 0.5]
        rx = tx
        while any(abs(rx - trunk_x) < 0.7 for trunk_x in blocked):
            rx += PITCH
        stack(top, tx, ty, 2, 3)
        square(top, "m3", tx, ty, PAD)
        vertical(top, "m3", tx, ty, jog)
        horizontal(top, "m3", jog, tx, rx)
        stack(top, rx, jog, 3, 4)
        vertical(top, "m4", rx, jog, buses[net])
        stack(top, rx, buses[net], 4, 5)

    library = gdstk.Library("rimtrip", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(BUILD / "rimtrip_slice.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{BUILD / 'rimtrip_slice.gds'}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
