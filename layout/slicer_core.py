# ----------------------------------------------------------------------------
# slicer_core.py    Layout of the slicer core in gdstk
# ----------------------------------------------------------------------------

import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
# All lengths are integer nanometres on the 5 nm manufacturing grid.

LAYERS = {
    "nwell": (64, 20),  "diff": (65, 20),  "tap": (65, 44),   "poly": (66, 20),
    "licon": (66, 44),  "npc": (95, 20),   "nsdm": (93, 44),  "psdm": (94, 20),
    "li": (67, 20),     "mcon": (67, 44),  "met1": (68, 20),  "via1": (68, 44),
    "met2": (69, 20),   "via2": (69, 44),  "met3": (70, 20),  "via3": (70, 44),
    "met4": (71, 20),   "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
SPACING = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "poly": 210}

TRACK     = 460     # met2 track pitch, and the gate bar level pitch
CONTACT   = 170     # licon and mcon
GAP       = 310     # poly to poly across a contacted source or drain
END       = 300     # diffusion from the outer gate to its edge
DIFF_SP   = 270     # diffusion and tap spacing
GATE_GAP  = 200     # diffusion edge to the first gate bar
BAR       = 270     # gate bar height
STRAP     = 260     # met1 strap width
M2        = 280     # met2 track width
POLY_OUT  = 150     # poly beyond the diffusion on the open side
IMPLANT   = 125     # select enclosure of diffusion
WELL      = 180     # nwell enclosure of p diffusion and n tap
TAP       = 290     # tap column width
DIFF_Y    = GATE_GAP + BAR // 2   # diffusion edge from the level 0 gate track


def snap(value, grid=5):
    return int(round(value / grid)) * grid


# ----------------------------------------------------------------------------
# Circuit files
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n" if "nfet" in self.model else "c"

    @property
    def w(self):
        return snap(float(self.params["w"]) * 1000)

    @property
    def l(self):
        return snap(float(self.params["l"]) * 1000)


def read_subcircuits(paths):
    """{subcircuit: (ports, [Device])} from hand-written SPICE files."""
    found = {}
    for path in paths:
        lines, current = [], None
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
                plain = [word for word in words[1:] if "=" not in word]
                found[current][1].append(Device(words[0], plain[:-1], plain[-1], params))
    return found


def flatten(top, files):
    """{block.device: Device on core nets}. Inner nets are named block.net."""
    circuits = read_subcircuits(files)
    ports, instances = circuits[top]
    devices = {}
    for instance in instances:
        block = instance.name.lower()
        inner_ports, inner = circuits[instance.model]
        outer = dict(zip(inner_ports, instance.nets))
        for device in inner:
            nets = [outer.get(net, f"{block}.{net}") for net in device.nets]
            key = f"{block}.{device.name.lower()}"
            devices[key] = Device(key, nets, device.model, device.params)
    return ports, devices


# ----------------------------------------------------------------------------
# Drawing surface
# ----------------------------------------------------------------------------

class Canvas:
    """One flat cell, with each metal shape tagged by its net for a spacing guard."""

    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.tagged = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        if any(value % 5 for value in (x0, y0, x1, y1)):
            raise ValueError(f"{layer} box off the 5 nm grid: {x0} {y0} {x1} {y1}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        if net is not None and layer in SPACING:
            self.tagged[layer].append((x0, y0, x1, y1, net))

    def label(self, text, layer, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
        self.labels.append((text, layer, x, y))

    def conflicts(self):
        """Pairs of shapes of different nets on one layer that touch or sit closer than the layer's spacing."""
        found = []
        for layer, shapes in self.tagged.items():
            space, buckets = SPACING[layer], defaultdict(list)
            for index, (x0, y0, x1, y1, _) in enumerate(shapes):
                for bx in range((x0 - space) // 4000, (x1 + space) // 4000 + 1):
                    for by in range((y0 - space) // 4000, (y1 + space) // 4000 + 1):
                        buckets[bx, by].append(index)
            seen = set()
            for members in buckets.values():
                for i, a in enumerate(members):
                    for b in members[i + 1:]:
                        pair = (min(a, b), max(a, b))
                        if pair in seen:
                            continue
                        seen.add(pair)
                        one, other = shapes[a], shapes[b]
                        if one[4] == other[4]:
                            continue
                        dx = max(0, max(one[0], other[0]) - min(one[2], other[2]))
                        dy = max(0, max(one[1], other[1]) - min(one[3], other[3]))
                        if dx * dx + dy * dy < space * space:
                            found.append((layer, one, other))
        return found

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))


class Frame:
    """Local coordinates of a row: y grows away from the gate bars, flipped rows grow downwards."""

    def __init__(self, canvas, x0=0, y0=0, flip=False):
        self.canvas, self.x0, self.y0, self.sign = canvas, x0, y0, -1 if flip else 1

    def y(self, y):
        return self.y0 + self.sign * y

    def local(self, y):
        return self.sign * (y - self.y0)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.canvas.rect(layer, self.x0 + x0, self.y(y0), self.x0 + x1, self.y(y1), net)


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

def via1(draw, x, y, net, lower="v", upper="h"):
    """via1 with met1 long in the lower direction and met2 long in the upper one (v or h)."""
    draw.rect("via1", x - 75, y - 75, x + 75, y + 75)
    a, b = (55, 85) if lower == "v" else (85, 55)
    draw.rect("met1", x - 75 - a, y - 75 - b, x + 75 + a, y + 75 + b, net)
    a, b = (55, 85) if upper == "v" else (85, 55)
    draw.rect("met2", x - 75 - a, y - 75 - b, x + 75 + a, y + 75 + b, net)


def via2(draw, x, y, net):
    draw.rect("via2", x - 100, y - 100, x + 100, y + 100)
    draw.rect("met2", x - 185, y - 140, x + 185, y + 140, net)
    draw.rect("met3", x - 170, y - 185, x + 170, y + 185, net)


def via3(draw, x, y, net):
    draw.rect("via3", x - 100, y - 100, x + 100, y + 100)
    draw.rect("met3", x - 170, y - 190, x + 170, y + 190, net)
    draw.rect("met4", x - 190, y - 170, x + 190, y + 170, net)


def column_of(draw, layer, x, y0, y1, pitch):
    """Square cuts of 170 nm between y0 and y1 at the pitch, centred; returns the span of the cuts."""
    count = max(1, (y1 - y0 - CONTACT) // pitch + 1)
    start = snap(y0 + (y1 - y0 - (count * pitch - (pitch - CONTACT))) / 2)
    for index in range(count):
        bottom = start + index * pitch
        draw.rect(layer, x - 85, bottom, x + 85, bottom + CONTACT)
    return start, start + count * pitch - (pitch - CONTACT)


def contact_column(draw, x, y0, y1, net):
    """licons over diffusion or tap from y0 to y1, li over them, mcons and a met1 strap."""
    low, high = column_of(draw, "licon", x, y0, y1, 340)
    draw.rect("li", x - 85, low - 80, x + 85, high + 80, net)
    first, last = column_of(draw, "mcon", x, low - 80, high + 80, 360)
    bottom, top = first - 60, last + 60
    if top - bottom < 330:
        bottom, top = bottom - (330 - (top - bottom)) // 2, bottom - (330 - (top - bottom)) // 2 + 330
    draw.rect("met1", x - STRAP // 2, bottom, x + STRAP // 2, top, net)


# ----------------------------------------------------------------------------
# Transistor strips
# ----------------------------------------------------------------------------

@dataclass
class Strip:
    """Fingers on one diffusion: columns[i] is the net of contact column i, gates[i] that of the poly after it."""

    kind: str
    w: int
    l: int
    columns: list
    gates: list
    x: int
    devices: list = field(default_factory=list)
    column_x: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    contacts: list = field(default_factory=list)   # (net, x, level)

    @property
    def width(self):
        return 2 * END + len(self.gates) * self.l + (len(self.gates) - 1) * GAP

    @property
    def right(self):
        return self.x + self.width


def strip_width(fingers, l):
    return 2 * END + fingers * l + (fingers - 1) * GAP


def finger_width(layout, name, count):
    """Width of one of a device's count fingers in one strip, for a device drawn in split strips."""
    return snap(layout.devices[name].w / count / layout.split.get(name, 1))


def fingers(layout, names, kind, counts=None):
    """The devices of a strip, one entry a finger, with their common finger
    width and length. counts gives each device's fingers where the strip is
    one piece of a longer one."""
    devices = [layout.take(name, kind) for name in names]
    counts = counts or {name: names.count(name) for name in names}
    widths = {finger_width(layout, device.name, counts[device.name]) for device in devices}
    lengths = {device.l for device in devices}
    if len(widths) != 1 or len(lengths) != 1:
        raise ValueError(f"strip of {names} mixes finger widths {widths} or lengths {lengths}")
    return devices, widths.pop(), lengths.pop()


def pieces(layout, names, start):
    """A run of fingers cut where the finger width or length changes, each piece on a
    diffusion of its own: [(names, start)]."""
    counts = {name: names.count(name) for name in names}
    found, columns = [], chain(layout.devices, names, start)
    for index, name in enumerate(names):
        size = (finger_width(layout, name, counts[name]), layout.devices[name].l)
        if found and found[-1][2] == size:
            found[-1][0].append(name)
        else:
            found.append(([name], columns[index], size))
    return [(piece, first) for piece, first, _ in found], counts


class Row:
    """Strips of one kind on a common diffusion edge. Gate bars lie on the near side of the frame origin
    (levels 0, 1 ... at 460 nm steps) and the met1 straps run away from it to the met2 tracks."""

    def __init__(self, layout, kind, y0, flip=False):
        self.layout, self.kind = layout, kind
        self.canvas = layout.canvas
        self.frame = Frame(self.canvas, 0, y0, flip)
        self.y0, self.flip = y0, flip
        self.strips, self.taps = [], []
        self.height = 0

    @property
    def rail(self):
        return "vss" if self.kind == "n" else "vdd"

    def edge(self, local):
        return self.frame.y(local)

    def level_y(self, level):
        return self.frame.y(-level * TRACK)

    def strip(self, x, names, start, levels=None, dummy=None, counts=None):
        """Fingers of the named devices from left to right, the first column on net start.
        A dummy strip is dummy = (fingers, w, l) on the row's rail."""
        if dummy:
            count, w, l = dummy
            strip = Strip(self.kind, w, l, [self.rail] * (count + 1), [self.rail] * count, x)
        else:
            devices, width, length = fingers(self.layout, names, self.kind, counts)
            columns, gates = [start], []
            for device in devices:
                drain, gate, source = device.nets[:3]
                if columns[-1] == drain:
                    columns.append(source)
                elif columns[-1] == source:
                    columns.append(drain)
                else:
                    raise ValueError(f"{device.name} does not continue the strip {names} at {columns[-1]}")
                gates.append(gate)
            strip = Strip(self.kind, width, length, columns, gates, x, devices)
        self.draw(strip, levels or {})
        self.strips.append(strip)
        return strip

    def draw(self, strip, levels):
        frame, bottom, top = self.frame, DIFF_Y, DIFF_Y + strip.w
        frame.rect("diff", strip.x, bottom, strip.right, top)
        self.height = max(self.height, strip.w)
        for index in range(len(strip.columns)):
            if index == 0:
                centre = strip.x + 60 + 85
            elif index == len(strip.columns) - 1:
                centre = strip.right - 60 - 85
            else:
                centre = strip.x + END + index * strip.l + (index - 1) * GAP + GAP // 2
            strip.column_x.append(centre)
            contact_column(frame, centre, bottom + 60, top - 60, strip.columns[index])
        for index in range(len(strip.gates)):
            strip.gate_x.append(strip.x + END + index * (strip.l + GAP))

        # one bar for each run of gates on one net, alternate runs a level apart
        runs, start = [], 0
        for index in range(1, len(strip.gates) + 1):
            if index == len(strip.gates) or strip.gates[index] != strip.gates[start]:
                runs.append((start, index))
                start = index
        for number, (first, last) in enumerate(runs):
            net = strip.gates[first]
            level = levels.get(net, number % 2)
            centre = -level * TRACK
            left, right = strip.gate_x[first], strip.gate_x[last - 1] + strip.l
            for index in range(first, last):
                x = strip.gate_x[index]
                frame.rect("poly", x, centre - BAR // 2, x + strip.l, top + POLY_OUT, net)
            middle = snap((left + right) / 2)
            if right - left < 330:
                left, right = middle - 165, middle + 165
            frame.rect("poly", left, centre - BAR // 2, right, centre + BAR // 2, net)
            frame.rect("licon", middle - 85, centre - 85, middle + 85, centre + 85)
            frame.rect("li", middle - 165, centre - 85, middle + 165, centre + 85, net)
            frame.rect("mcon", middle - 85, centre - 85, middle + 85, centre + 85)
            frame.rect("met1", middle - 160, centre - 145, middle + 160, centre + 145, net)
            strip.contacts.append((net, middle, level))

    def tap(self, x, height=None):
        """A tap column on the row's rail, returns its strap x."""
        frame, bottom = self.frame, DIFF_Y
        top = bottom + max(410, height or self.height or 410)
        frame.rect("tap", x, bottom, x + TAP, top)
        centre = x + TAP // 2
        contact_column(frame, centre, bottom + 120, top - 120, self.rail)
        self.taps.append((x, top, centre))
        return centre

    # routing

    def columns(self, net):
        return [(strip, x) for strip in self.strips for name, x in zip(strip.columns, strip.column_x) if name == net] + \
               [(None, centre) for _, _, centre in self.taps if net == self.rail]

    def route(self, net, y, span=(), only=None):
        """Straps of every column on net (or those at the x in only) to a met2 track at y, the track
        reaching the x in span too. Returns the track's ends."""
        local = self.frame.local(y)
        xs = []
        for _, x in self.columns(net):
            if only is not None and x not in only:
                continue
            low = DIFF_Y + 60
            self.frame.rect("met1", x - STRAP // 2, min(low, local - 160), x + STRAP // 2, max(low, local + 160), net)
            # a strap of the same net from a facing row that lands within a strap pitch shares its via
            near = [other for other in self.layout.vias[net, y] if abs(other - x) < STRAP + 140]
            if near:
                self.canvas.rect("met1", min(x, near[0]) - STRAP // 2, y - 160, max(x, near[0]) + STRAP // 2, y + 160, net)
            else:
                via1(self.canvas, x, y, net)
                self.layout.vias[net, y].append(x)
            xs.append(x)
        if not xs:
            raise ValueError(f"no column of {net} in the row at {self.y0}")
        ends = (min(xs + list(span)) - 160, max(xs + list(span)) + 160)
        self.canvas.rect("met2", ends[0], y - M2 // 2, ends[1], y + M2 // 2, net)
        return ends

    def gates(self, net, span=(), only=None):
        """via1 on every gate contact of net and a met2 track along their level."""
        found = [(x, level) for strip in self.strips for name, x, level in strip.contacts
                 if name == net and (only is None or x in only)]
        if not found:
            raise ValueError(f"no gate of {net} in the row at {self.y0}")
        if len({level for _, level in found}) != 1:
            raise ValueError(f"gates of {net} lie on several levels")
        y = self.level_y(found[0][1])
        for x, _ in found:
            via1(self.canvas, x, y, net, lower="h")
        xs = [x for x, _ in found] + list(span)
        self.canvas.rect("met2", min(xs) - 160, y - M2 // 2, max(xs) + 160, y + M2 // 2, net)
        return y

    def gate_tie(self, strip, index=0, column=0):
        """Ties a gate bar to one of the strip's columns in met1."""
        net, x, level = strip.contacts[index]
        column = strip.column_x[column]
        centre = -level * TRACK
        self.frame.rect("met1", min(column - STRAP // 2, x - 160), centre - 145, max(column + STRAP // 2, x + 160), centre + 145, net)
        self.frame.rect("met1", column - STRAP // 2, centre - 145, column + STRAP // 2, DIFF_Y + 160, net)

    def finish(self, left, right, well=True):
        """Select layers and npc over the row, n well over a p row."""
        frame = self.frame
        low, high = DIFF_Y - IMPLANT, DIFF_Y + self.height + IMPLANT
        for x, top, _ in self.taps:
            high = max(high, top + IMPLANT)
        own, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        pieces = []
        for x, top, _ in sorted(self.taps):
            a, b = x - 135, x + TAP + 135
            a = left if a - left < 380 else a
            b = right if right - b < 380 else b
            if pieces and a - pieces[-1][1] < 380:
                pieces[-1][1] = b
            else:
                pieces.append([a, b])
        edges = [left] + [x for piece in pieces for x in piece] + [right]
        for index in range(0, len(edges), 2):
            if edges[index + 1] > edges[index]:
                frame.rect(own, edges[index], low, edges[index + 1], high)
        for a, b in pieces:
            frame.rect(other, a, low, b, high)
        contacts = [(x, level) for strip in self.strips for _, x, level in strip.contacts]
        if contacts:
            levels = [level for _, level in contacts]
            frame.rect("npc", min(x for x, _ in contacts) - 185, -max(levels) * TRACK - 185,
                       max(x for x, _ in contacts) + 185, -min(levels) * TRACK + 185)
        if self.kind == "p" and well:
            frame.rect("nwell", left, DIFF_Y - WELL, right, max(high - IMPLANT + WELL, DIFF_Y - WELL + 840))


# ----------------------------------------------------------------------------
# Layout with its devices
# ----------------------------------------------------------------------------

class Layout:
    def __init__(self, name, devices):
        self.canvas = Canvas(name)
        self.devices = devices
        self.placed = set()
        self.vias = defaultdict(list)
        self.split = {}     # devices drawn in several strips: number of strips

    def take(self, name, kind):
        device = self.devices[name]
        if device.kind != kind:
            raise ValueError(f"{name} is not a {kind}fet")
        self.placed.add(name)
        return device

    def row(self, kind, y0, flip=False):
        return Row(self, kind, y0, flip)

    def vertical(self, net, x, ys, reach=()):
        """A met3 line at x joining via2s on the met2 tracks at ys, long enough to pass reach too."""
        low, high = min([*ys, *reach]), max([*ys, *reach])
        # a line that joins tracks on one level still needs the met3 minimum area
        grow = max(0, 720 - (high - low + 370)) // 2
        self.canvas.rect("met3", x - 170, low - 185 - grow, x + 170, high + 185 + grow, net)
        for y in ys:
            via2(self.canvas, x, y, net)

    def unplaced(self):
        return sorted(name for name, device in self.devices.items() if device.kind in "np" and name not in self.placed)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

def mim(canvas, x, y, w, l, top, bottom):
    """cap_mim_m3_1 with its capm corner at (x, y). Returns the met4 box over the via3 array;
    the met3 bottom plate encloses capm by 140 nm and the caller extends it."""
    canvas.rect("capm", x, y, x + w, y + l)
    canvas.rect("met3", x - 140, y - 140, x + w + 140, y + l + 140, bottom)
    nx = max(1, (w - 600) // 400 + 1)
    ny = max(1, (l - 600) // 400 + 1)
    x_start = snap(x + (w - (nx * 400 - 200)) / 2)
    y_start = snap(y + (l - (ny * 400 - 200)) / 2)
    for i in range(nx):
        for j in range(ny):
            canvas.rect("via3", x_start + i * 400, y_start + j * 400, x_start + i * 400 + 200, y_start + j * 400 + 200)
    box = (x_start - 65, y_start - 65, x_start + nx * 400 - 200 + 65, y_start + ny * 400 - 200 + 65)
    canvas.rect("met4", *box, top)
    return box


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row has its gate levels on the near side of its origin and one met2 track
# for each net of its columns over and beyond its diffusion. A net that meets
# on more than one track or gate level rises on a met3 lane of its own. Rows
# side by side form a band, and a flipped band can face the band below it
# across one set of tracks.

ROW_GAP   = 300     # from the top of a row to the lowest gate level of the next
TRACK_Y   = DIFF_Y + 230
LANE      = 640     # met3 lane pitch
CAPM_HALO = 1400    # capm to the met3 of other nets


def item_width(layout, item):
    if item == "tap":
        return TAP
    if item[0] == "dummy":
        return strip_width(item[1], item[3])
    if item[0] == "space":
        return item[1]
    found, _ = pieces(layout, *item)
    return sum(strip_width(len(names), layout.devices[names[0]].l) for names, _ in found) + DIFF_SP * (len(found) - 1)


def chain(devices, names, start):
    """Column nets of a strip of the named fingers from its first column on start."""
    columns = [start]
    for name in names:
        drain, _, source = devices[name].nets[:3]
        columns.append(source if columns[-1] == drain else drain)
    return columns


class Plan:
    """The rows of the core from the bottom up, their tracks and the lanes between them.
    Rows side by side form a band, and a band and the flipped band that faces it share one
    set of tracks (a group). A net has one track in a group."""

    def __init__(self, layout, packed=None):
        self.layout = layout
        self.packed = packed  # (levels of each band, track index of each net in each group) from a first pass
        self.bands = []       # [names of its rows]
        self.blocks = {}      # band number: its blocks as given
        self.groups = []      # {"bands": [band numbers], "index": {net: track}, "y0": y of track 0's row}
        self.rows = []
        self.top = 0
        self.tracks = {}      # row name: [(net, y)]
        self.extra = {}       # row name: {net: xs the track must reach}
        self.named = {}
        self.lanes = {}

    def add(self, name, kind, items, levels, tracks=None, extra=None):
        return self.band([(name, kind, items, levels, extra)], order=tracks)[0]

    def nets(self, kind, items):
        rail = "vss" if kind == "n" else "vdd"
        found = [rail]
        for item in items:
            if item != "tap" and item[0] not in ("dummy", "space"):
                found += chain(self.layout.devices, *item)
        return list(dict.fromkeys(found))

    def band(self, blocks, order=None, facing=False):
        """Rows side by side on one frame origin, the first centred on x = 0 and each further
        one placed against the left or the right end of those before it (a name starting
        with "<" goes left). A facing band is drawn flipped above the band before it."""
        number = len(self.bands)
        if self.packed:
            shared = self.packed[0][number]
            blocks = [(name, kind, items, shared, extra) for name, kind, items, _, extra in blocks]
        depth = max(max([0, *block[3].values()]) for block in blocks)
        nets = [net for _, kind, items, _, _ in blocks for net in self.nets(kind, items)]
        if facing:
            group = self.groups[-1]
            group["bands"].append(number)
            group["order"] += [net for net in order or [] if net not in group["order"]]
        else:
            group = {"bands": [number], "index": {}, "order": list(order or []),
                     "y0": self.top + (ROW_GAP + depth * TRACK + 185 if self.rows else 0)}
            self.groups.append(group)
        self.blocks[number] = blocks
        if self.packed:
            group["index"] = self.packed[1][len(self.groups) - 1]
        else:
            for at, entry in enumerate(list(order or [])):
                for net in entry if isinstance(entry, tuple) else [entry]:
                    group["index"][net] = at
            for net in nets:
                group["index"].setdefault(net, max(group["index"].values(), default=-1) + 1)
        if facing:
            # the n diffusion must stay clear of the facing row's n well
            heights = [max(self.height(items) for _, _, items, _, _ in self.blocks[band]) for band in group["bands"]]
            count = max(max(group["index"].values()) + 1, -(-(60 + sum(heights)) // TRACK) + 1)
            y0 = group["y0"] + 2 * TRACK_Y + (count - 1) * TRACK
        else:
            y0 = group["y0"]

        rows, low, high, top = [], None, None, self.top
        for name, kind, items, levels, extra in blocks:
            width = self.width(items)
            if low is None:
                x = snap(-width / 2)
            elif name.startswith("<"):
                x = low - width
            else:
                x = high
            row = self.draw(name.lstrip("<"), kind, y0, facing, x, items, levels, extra, group)
            low = row.left if low is None else min(low, row.left)
            high = row.right if high is None else max(high, row.right)
            top = max(top, self.top)
            rows.append(row)
        self.bands.append([row.name for row in rows])
        if facing:
            top = y0 + depth * TRACK + 200
        self.top = top
        return rows

    def height(self, items):
        heights = [0]
        for item in items:
            if item == "tap" or item[0] == "space":
                continue
            if item[0] == "dummy":
                heights.append(item[2])
                continue
            names = item[0]
            heights += [finger_width(self.layout, name, names.count(name)) for name in names]
        return max(heights)

    def width(self, items):
        """From the left edge of the row's select layers to the right edge."""
        widths = [item_width(self.layout, item) for item in items]
        return sum(widths) + DIFF_SP * (len(items) + 1) + 2 * TAP + 600

    def draw(self, name, kind, y0, flip, left, items, levels, extra, group):
        layout = self.layout
        row = layout.row(kind, y0, flip)
        row.name = name
        widths = [item_width(layout, item) for item in items]
        x = left + 300 + TAP + DIFF_SP
        taps = [x - DIFF_SP - TAP]
        for item, width in zip(items, widths):
            if item == "tap":
                taps.append(x)
            elif item[0] == "dummy":
                row.gate_tie(row.strip(x, [], row.rail, dummy=item[1:]))
            elif item[0] != "space":
                found, counts = pieces(layout, *item)
                at = x
                for names, start in found:
                    strip = row.strip(at, names, start, levels=levels, counts=counts)
                    at = strip.right + DIFF_SP
            x += width + DIFF_SP
        taps.append(x)
        for tap_x in taps:
            row.tap(tap_x)
        row.left, row.right = taps[0] - 300, taps[-1] + TAP + 300
        row.finish(row.left, row.right)

        gates = {net for strip in row.strips for net, _, _ in strip.contacts} - {row.rail}
        if missing := sorted(gates - set(levels)):
            raise ValueError(f"row {name}: no gate level for {missing}")
        found = self.nets(kind, items)
        self.tracks[name] = sorted(((net, group["y0"] + TRACK_Y + group["index"][net] * TRACK) for net in found),
                                   key=lambda item: item[1])
        self.extra[name] = extra or {}
        last = self.tracks[name][-1][1]
        self.top = max(row.edge(DIFF_Y + row.height + 300), last + 160) if not flip else 0
        row.group = group
        self.rows.append(row)
        self.named[name] = row
        return row

    def points(self):
        """{net: [(y, xs)]} of every track and gate level, one entry a y."""
        found = defaultdict(lambda: defaultdict(list))
        for name, row in self.named.items():
            for net, y in self.tracks[name]:
                found[net][y] += [x for _, x in row.columns(net)]
            for strip in row.strips:
                for net, x, level in strip.contacts:
                    if net != row.rail:
                        found[net][row.level_y(level)].append(x)
        return {net: sorted(ys.items()) for net, ys in found.items()}

    def allocate(self, fixed, first, taken):
        """A met3 lane for every net on more than one track or gate level, at the free x that
        adds the least track length. Lanes of nets whose spans in y are apart can share an x."""
        points = self.points()
        wanted = [net for net, found in points.items() if len(found) > 1 and net not in ("vss", "vdd")]
        order = [net for net in fixed if net in wanted] + [net for net in first if net in wanted and net not in fixed]
        def width(net):
            xs = [x for _, found in points[net] for x in found]
            return max(xs) - min(xs), net
        order += sorted((net for net in wanted if net not in order), key=width)
        taken_kinds = [(x, low, high, False) for x, low, high in taken]
        for net in order:
            ys = [y for y, _ in points[net]]
            low, high = min(ys), max(ys)
            xs = [x for _, found in points[net] for x in found]
            if net in fixed:
                x = fixed[net]
            else:
                # switching lanes keep a free pitch between them
                apart = [(other, a, b) for other, a, b, kind in taken_kinds if kind] if net in first else []
                spans = [(min(found), max(found)) for _, found in points[net] if found]
                x = free_x(spans, low, high, taken, apart)
            taken.append((x, low, high))
            taken_kinds.append((x, low, high, net in first))
            self.lanes[net] = (x, low, high)
        return points

    def reach(self, net, xs, rails, tight=False):
        """Ends of a net's track. A tight track ends at its via1 pads where it has no lane or rail."""
        xs = list(xs)
        margin = 185
        if net in rails:
            xs += rails[net]
        elif net in self.lanes:
            xs.append(self.lanes[net][0])
        elif tight:
            margin = 160
        return min(xs) - margin, max(xs) + margin

    def pack(self, rails):
        """Gate levels of each band and the track of each net in each group, shared by nets whose
        spans from their contacts to their lanes are apart. Neighbouring gate runs of a strip never
        share a level, since their poly bars would come closer than the poly spacing, and switching
        nets take the levels nearest the diffusion first. In a group
        of facing bands the nets of the lower band alone take the lowest tracks and those of the
        upper band alone the highest."""
        levels, tracks = [], []
        for names in self.bands:
            rows = [self.named[name] for name in names]
            contacts, apart = defaultdict(list), defaultdict(set)
            for row in rows:
                for strip in row.strips:
                    runs = [net for net, _, _ in strip.contacts]
                    for net, x, _ in strip.contacts:
                        if net != row.rail:
                            contacts[net] += [x, *self.extra[row.name].get(net, [])]
                    for one, other in zip(runs, runs[1:]):
                        apart[one].add(other)
                        apart[other].add(one)
            spans = {net: self.reach(net, xs, {}) for net, xs in contacts.items()}
            level = {net: at for name in names for net, at in FIXED_LEVELS.get(name, {}).items()}
            for net in sorted(set(spans) - set(level), key=lambda key: (key not in SWITCHING, spans[key][0], key)):
                low, high = spans[net]
                number = 0
                while any(other_level == number and (other in apart[net] or not (spans[other][1] + 140 <= low or high + 140 <= spans[other][0]))
                          for other, other_level in level.items()):
                    number += 1
                level[net] = number
            levels.append(level)

        for number, group in enumerate(self.groups):
            if len(group["bands"]) == 2:
                tracks.append(self.face(group, rails))
                continue
            sides = defaultdict(set)
            xs = defaultdict(list)
            for side, band in enumerate(group["bands"]):
                for name in self.bands[band]:
                    row = self.named[name]
                    for net, _ in self.tracks[name]:
                        sides[net].add(side)
                        xs[net] += [x for _, x in row.columns(net)] + list(self.extra[name].get(net, []))
            spans = {net: self.reach(net, found, rails) for net, found in xs.items()}
            placed, index = [], {}
            def free(net, candidates):
                low, high = spans[net]
                for candidate in candidates:
                    if not any(at == candidate and not (span[1] + 140 <= low or high + 140 <= span[0]) for at, span in placed):
                        return candidate
            # nets of one order entry given as a tuple share its track
            for at, entry in enumerate(group["order"]):
                for net in entry if isinstance(entry, tuple) else [entry]:
                    index[net] = at
                    placed.append((at, spans[net]))
            lower = sorted((net for net in spans if net not in index and sides[net] != {1}), key=lambda net: (net not in rails, spans[net][0]))
            for net in lower:
                index[net] = free(net, range(10**3))
                placed.append((index[net], spans[net]))
            upper = sorted((net for net in spans if net not in index), key=lambda net: (net not in rails, spans[net][0]))
            if upper:
                count = max(index.values()) + 1
                for net in upper:
                    at = free(net, range(count - 1, -1, -1))
                    if at is None or any(index[other] >= at for other in index if sides[other] == {0}):
                        count += 1
                        at = count - 1
                    index[net] = at
                    placed.append((at, spans[net]))
            tracks.append(index)
        return levels, tracks

    def face(self, group, rails):
        """Tracks of a band and the flipped band above it. An n strap runs up to its track and
        a p strap down to its own, so where an n column of one net and a p column of another
        stand within a strap pitch, the n column's net must take the lower track. Tracks of
        nets with p columns clear the n diffusion, those of nets with n columns the p diffusion."""
        lower, upper = ([self.named[name] for name in self.bands[band]] for band in group["bands"])
        columns = [defaultdict(list), defaultdict(list)]
        spans = defaultdict(list)
        for side, rows in enumerate((lower, upper)):
            for row in rows:
                for strip in row.strips:
                    for net, x in zip(strip.columns, strip.column_x):
                        columns[side][net].append(x)
                for _, _, centre in row.taps:
                    columns[side][row.rail].append(centre)
                for net, _ in self.tracks[row.name]:
                    spans[net] += [x for _, x in row.columns(net)] + list(self.extra[row.name].get(net, []))
        spans = {net: self.reach(net, xs, rails, tight=True) for net, xs in spans.items()}
        below = defaultdict(set)
        for net, xs in columns[0].items():
            for other, others in columns[1].items():
                if other != net and any(abs(x - y) < 400 for x in xs for y in others):
                    below[other].add(net)
        heights = [max(self.height(items) for _, _, items, _, _ in self.blocks[band]) for band in group["bands"]]
        clear_n = -(-(DIFF_Y + heights[0] + 300 - TRACK_Y) // TRACK)
        clear_p = -(-(70 + heights[1]) // TRACK)
        rank = {net: at for at, net in enumerate(group["order"])}
        index, left = {}, set(spans)
        top_only = {net for net in spans if net not in columns[0]}
        left -= top_only
        while left:
            ready = [net for net in left if not (below[net] & left)]
            if not ready:
                raise ValueError(f"the facing rows' columns leave no track order for {sorted(left)}")
            net = min(ready, key=lambda key: (rank.get(key, len(rank)), spans[key][0], key))
            at = max([clear_n if net in columns[1] else 0] + [index[other] + 1 for other in below[net]])
            while any(index[other] == at and not (spans[other][1] + 140 <= spans[net][0] or spans[net][1] + 140 <= spans[other][0])
                      for other in index):
                at += 1
            index[net] = at
            left.remove(net)
        count = max(index.values()) + 1 + clear_p
        for net in sorted(top_only, key=lambda key: (rank.get(key, len(rank)), key)):
            at = count - 1
            while any(index[other] == at and not (spans[other][1] + 140 <= spans[net][0] or spans[net][1] + 140 <= spans[other][0])
                      for other in index):
                at -= 1
            if at < count - clear_p:
                count += 1
                for other in [other for other in index if other in top_only]:
                    index[other] += 1
                at = count - 1
            index[net] = at
        return index


def free_x(spans, low, high, taken, apart=()):
    """The free x that adds the least track length to the spans (low, high) of a net's points."""
    def cost(x):
        return sum(max(0, first - x, x - last) for first, last in spans)

    def clear(x):
        return all(abs(x - other) >= LANE or high + 3000 < other_low or other_high + 3000 < low
                   for other, other_low, other_high in taken) and \
            all(abs(x - other) >= 2 * LANE or high < other_low or other_high < low for other, other_low, other_high in apart)
    ends = sorted(snap(x, 10) for span in spans for x in span)
    best = min(ends, key=cost)
    candidates = ends + [other + side * step for other, _, _ in taken for side in (-1, 1) for step in (LANE, 2 * LANE)]
    return min((x for x in candidates if clear(x)), key=lambda x: (cost(x), abs(x - best)))


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: DAC units, side switches, bit buffers, the cascodes with the
# narrow pair innermost, the input pair, the precharge band (tail units and
# their switches, then the precharge row with the DAC's drain switches, vdd
# paths and equaliser) and the StrongArm with the window drivers on its left,
# its p side flipped over one channel. intp sits left of the centre line and
# intn right, on lanes at -INT_X and +INT_X, and the DAC drains rise beside
# them.

CIRCUITS    = ["slicer_core", "slicer_window", "slicer_sampler", "slicer_dac", "slicer_strongarm"]
INT_X       = 1280
GROUPS      = ["h", "0", "1", "2", "3", "4"]
GROUP_PITCH = 3200
# outer left, inner left, inner right, outer right
UNIT_ROWS   = [("4", "3", "3", "4"), ("kp", "4", "4", "kn"), ("3", "4", "4", "3"), ("kn", "2", "2", "kp"),
               ("1", "4", "4", "0"), ("h", "4", "4", "1"), ("kp", "2", "2", "kn"), ("3", "4", "4", "3"),
               ("kn", "4", "4", "kp"), ("4", "3", "3", "4")]
# lanes of the nets about the integration nodes, mirrored where the nets pair up
LANES       = {"intp": -INT_X, "intn": INT_X, "cks": 0, "xsampler.cs": -1920,
               "xsampler.cd": 2880, "outp": -2240, "outn": 2240, "xdac.dp": -640, "xdac.dn": 640}
# ckp runs between the DAC clocks under the precharge row, since their gate tracks
# would otherwise run side by side from the window to the row.
FIXED_LEVELS = {"precharge": {"ckgd": 0, "ckp": 1, "ckgb": 2}}
# The precharge row's vdd track reaches the right rail only, to keep it off the tail line.
RIGHT_RAIL  = {("precharge", "vdd")}
SWITCHING   = ["ckg", "ckgb", "ckgd", "ends", "cks", "ckp", "xwindow.e2", "xwindow.e3", "xdac.dp", "xdac.dn",
               "outp", "outn", "xlatch.dp", "xlatch.dn"]


def units(devices):
    """{group: unit names}, the keepers of sp and sn as groups kp and kn."""
    found = defaultdict(list)
    for name in sorted(devices, key=lambda key: (len(key), key)):
        if match := re.fullmatch(r"xdac\.x(?:u(\d)_\d+|u(h)|k([pn])\d)", name):
            group = match[1] or match[2] or "k" + match[3]
            found[group].append(name)
    return found


def d(*names):
    return [name if "." in name else f"xdac.x{name}" for name in names]


def unit_rows(plan):
    devices = plan.layout.devices
    names = units(devices)
    counts = defaultdict(int)
    for row in UNIT_ROWS:
        for group in row:
            counts[group] += 1
    if {group: len(found) for group, found in names.items()} != dict(counts):
        raise ValueError(f"the unit floorplan holds {dict(counts)}, the circuit {[(g, len(n)) for g, n in names.items()]}")
    sample = devices[names["4"][0]]
    used = defaultdict(int)
    for index, groups in enumerate(UNIT_ROWS):
        items = [("dummy", 1, sample.w, sample.l)]
        for position, group in enumerate(groups):
            name = names[group][used[group]]
            used[group] += 1
            drain = devices[name].nets[0]
            items.append(([name], "vss" if position < 2 else drain))
            if position == 1:
                items.append("tap")
        items.append(("dummy", 1, sample.w, sample.l))
        plan.add(f"units{index}", "n", items, {"ndac": 0})


def dac_rows(plan):
    side, buffer_n, buffer_p = [], [], []
    space = ("space", GROUP_PITCH - strip_width(2, 150) - 2 * DIFF_SP)
    for group in GROUPS:
        if group == "h":
            side.append((d("sph", "vdh"), "xdac.sp"))
            buffer_n.append((d("thb", "th"), "xdac.thb"))
            buffer_p.append((d("thbp", "thp"), "xdac.thb"))
        else:
            side.append((d(f"sp{group}", f"sn{group}"), "xdac.sp"))
            buffer_n.append((d(f"tb{group}", f"b{group}"), f"xdac.tb{group}"))
            buffer_p.append((d(f"tbp{group}", f"bp{group}"), f"xdac.tb{group}"))
        for items in (side, buffer_n, buffer_p):
            items.append(space)
    for items in (side, buffer_n, buffer_p):
        items.pop()
    side_levels = {"xdac.th": 0, "xdac.thb": 1}
    buffer_levels = {"trimh": 0, "xdac.thb": 1}
    for group in GROUPS[1:]:
        side_levels.update({f"xdac.b{group}": 0, f"xdac.tb{group}": 1})
        buffer_levels.update({f"trim{group}": 0, f"xdac.tb{group}": 1})
    plan.add("side", "n", side, side_levels)
    plan.add("buffers_n", "n", buffer_n, buffer_levels)
    plan.add("buffers_p", "p", buffer_p, buffer_levels)

    plan.add("cascodes", "n", [(d("cwp1", "cwp0", "cnp"), "xdac.sp"),
                               (d("cnn", "cwn0", "cwn1"), "xdac.dn")], {"vcas": 0})


def sampler_rows(plan):
    devices = plan.layout.devices
    s = lambda *names: [f"xsampler.x{name}" for name in names]
    pair = devices["xsampler.xpa"]
    dummy = ("dummy", 1, snap(pair.w / 2), pair.l)
    symmetric = {"intp": [-INT_X, INT_X], "intn": [-INT_X, INT_X]}
    plan.add("pair", "n", [(s("rpa", "rpa"), "xsampler.cd"), dummy,
                           (s("pa", "pa", "na", "na", "nb", "nb", "pb", "pb"), "xsampler.cs"), dummy,
                           (s("rna", "rna"), "xsampler.cd")], {"inp": 0, "inn": 1},
             tracks=["vss", "intp", "xsampler.cs", "intn", "vdd", "xsampler.cd"], extra=symmetric)

    # precharge row with the DAC's switches, vdd paths and drain equaliser
    for name in ("wp", "wn", "vp", "vn", "eqd"):
        if devices[f"xdac.x{name}"].kind != "p":
            raise ValueError("the precharge row holds the DAC's drain switches, which must be PMOS")
    window, held = devices["xdac.xwp"].nets[1], devices["xdac.xvp"].nets[1]
    plan.band([
        ("precharge", "p", [(d("vp", "wp"), "vdd"), (s("prp"), "vdd"), (s("eq"), "intp"), (d("eqd"), "xdac.dp"),
                            ("space", item_width(plan.layout, (s("eq"), "intp"))), (s("prn"), "intn"),
                            (d("wn", "vn"), "intn")], {"ckp": 0, window: 1, held: 2}, symmetric),
        ("<switches", "n", [(s("swe", "swt", "swt", "swd"), "xsampler.cs")], {"ckg": 0, "cks": 1, "ends": 2}, None),
        ("<tail", "n", [(s("tail0", "tail1", "tail2", "tail3", "tail4", "tail5"), "vss")], {"ntail": 0}, None),
    ], order=["vdd", "intp", ("xdac.dp", "xdac.dn", "xsampler.tl"), "intn", "vss", "xsampler.cs"])


def latch_rows(plan):
    a = lambda *names: [f"xlatch.x{name}" for name in names]
    w = lambda *names: [f"xwindow.x{name}" for name in names]
    window = {"pd": 0, "ckg": 1, "ckgb": 2, "ckgd": 3, "xwindow.pdb": 4, "ends": 5, "xwindow.e2": 6, "xwindow.e3": 7}

    # the cks driver stands left of the StrongArm, and an equal space on the right keeps
    # the StrongArm itself centred on x = 0
    driver_n, driver_p = (w("csna", "csnb"), "cks"), (w("cspa", "cspb", "cspb", "cspa"), "vdd")
    plan.band([
        ("latch_n", "n", [driver_n, (a("np"), "outn"),
                          (a("inp", "inp", "tail", "tail", "inn", "inn"), "xlatch.tail"),
                          (a("nn"), "xlatch.dn"), ("space", item_width(plan.layout, driver_n))],
         {"intp": 0, "intn": 0, "cks": 1, "outp": 2, "outn": 3, "ckg": 4, "ends": 4}, None),
        ("<window_n", "n", [(w("pin"), "xwindow.pdb"), (w("e4nb", "e4na"), "vss"), (w("e3n", "e2n"), "xwindow.e3"),
                            (w("e1n"), "ckgd"), (w("gbn"), "ckgb"), (w("ckna", "cknb"), "ckp"), ("space", 1000)], window, None),
    ], order=["vss", "xlatch.tail", "xlatch.dp", "xlatch.dn", "outn", "outp", "cks", "xwindow.csm", "vdd"])
    plan.band([
        ("latch_p", "p", [driver_p, (a("pp"), "outn"),
                          (a("eqo", "ron", "rdp", "eqd", "rdn", "rop", "eqo"), "outp"),
                          (a("pn"), "vdd"), ("space", item_width(plan.layout, driver_p))],
         {"cks": 0, "outp": 1, "outn": 2, "ckg": 3, "ends": 4}, None),
        ("<window_p", "p", [(w("pip"), "xwindow.pdb"), (w("e4pb"), "vdd"), (w("e4pa"), "ends"), (w("e3p"), "xwindow.e3"),
                            (w("e2p"), "vdd"), (w("e1p"), "ckgd"), (w("gbp"), "ckgb"), (w("ckpb"), "vdd"), (w("ckpa"), "ckp")],
         window, None),
    ], facing=True)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def build(devices, packed=None):
    layout = Layout("slicer_core", devices)
    plan = Plan(layout, packed)
    unit_rows(plan)
    dac_rows(plan)
    sampler_rows(plan)
    latch_rows(plan)
    return layout, plan


def rails_of(plan):
    """Supply rails outside every row, vss inside vdd."""
    left = min(row.left for row in plan.rows)
    right = max(row.right for row in plan.rows)
    return {"vss": [left - 700, right + 700], "vdd": [left - 1400, right + 1400]}


def draw_core(files):
    ports, devices = flatten("slicer_core", files)

    # A first pass places the strips and the lanes, a second one draws the rows again
    # with the gate levels and tracks packed about those lanes.
    _, first = build(devices)
    rails = rails_of(first)
    far = 10**7
    first.allocate(LANES, SWITCHING, [(x, -far, far) for xs in rails.values() for x in xs])
    layout, plan = build(devices, first.pack(rails))
    canvas = layout.canvas
    points = plan.points()
    for net, (x, _, _) in first.lanes.items():
        ys = [y for y, _ in points[net]]
        plan.lanes[net] = (x, min(ys), max(ys))
    right = rails["vss"][1] - 700
    bottom, top = plan.rows[0].level_y(0), plan.top
    taken = list(plan.lanes.values())

    # integration capacitors beside the pair row, clear of every lane, their
    # bottom plates on cks so that its rising edge offsets the latch's kick
    vss_y = dict(plan.tracks["pair"])["vss"]
    cap = devices["xsampler.xcp"]
    bottom_net = devices["xsampler.xcp"].nets[1]
    if devices["xsampler.xcn"].nets[1] != bottom_net or bottom_net not in plan.lanes:
        raise ValueError("the integration capacitors' bottom plates must share one laned net")
    layout.take("xsampler.xcp", "c")
    layout.take("xsampler.xcn", "c")
    capm_y = vss_y + 700
    low, high = capm_y - CAPM_HALO, capm_y + cap.l + CAPM_HALO
    reach = max(abs(x) for x, a, b in taken if not (b + 185 < low or a - 185 > high) and abs(x) < right)
    plate_y = vss_y + 350
    arms = []
    for side, net in ((-1, "intp"), (1, "intn")):
        inner = reach + 170 + CAPM_HALO
        x0 = inner if side > 0 else -inner - cap.w
        box = mim(canvas, x0, capm_y, cap.w, cap.l, net, bottom_net)
        middle = snap((box[1] + box[3]) / 2)
        near = box[0] if side > 0 else box[2]
        lane = plan.lanes[net][0]
        canvas.rect("met4", min(near, lane) - 170 * (side < 0), middle - 170, max(near, lane) + 170 * (side > 0), middle + 170, net)
        via3(canvas, lane, middle, net)
        arm = x0 + cap.w // 2
        canvas.rect("met3", arm - 170, plate_y - 190, arm + 170, capm_y, bottom_net)
        via3(canvas, arm, plate_y, bottom_net)
        arms.append(arm)
        points[net].append((middle, []))
    lane = plan.lanes[bottom_net][0]
    canvas.rect("met4", min(arms) - 190, plate_y - 170, max(arms) + 190, plate_y + 170, bottom_net)
    via3(canvas, lane, plate_y, bottom_net)
    points[bottom_net].append((plate_y, []))

    # tracks and gate levels out to their lanes and rails, a net's pieces in one group joined
    joined = defaultdict(list)
    for name, row in plan.named.items():
        for net, y in plan.tracks[name]:
            joined[net, y] += [x for _, x in row.columns(net)]
    for name, row in plan.named.items():
        extra = plan.extra[name]
        for net, y in plan.tracks[name]:
            span = list(extra.get(net, [])) + joined[net, y]
            if (name, net) in RIGHT_RAIL:
                span.append(rails[net][1])
            elif net in rails:
                span += rails[net]
            elif net in plan.lanes:
                span.append(plan.lanes[net][0])
            row.route(net, y, span)
        for net in sorted({net for strip in row.strips for net, _, _ in strip.contacts} - {row.rail}):
            span = [plan.lanes[net][0]] if net in plan.lanes else []
            row.gates(net, span=span + list(extra.get(net, [])))
    for net, (x, _, _) in plan.lanes.items():
        ys = [y for y, found in points[net] if found]
        layout.vertical(net, x, ys, reach=[y for y, found in points[net]])
    for net, xs in rails.items():
        ys = [y for name in plan.named for found, y in plan.tracks[name] if found == net]
        for x in xs:
            layout.vertical(net, x, ys, reach=[bottom, top])
            canvas.label(net, "met3", x, (bottom + top) // 2)

    # port labels, on the lane where there is one
    for port in ports:
        if port in rails:
            continue
        if port in plan.lanes:
            x, low, high = plan.lanes[port]
            canvas.label(port, "met3", x, points[port][0][0])
        elif port in points:
            y, xs = points[port][0]
            canvas.label(port, "met2", xs[0], y)
    labelled = {text for text, *_ in canvas.labels}
    if missing := [port for port in ports if port not in labelled]:
        raise ValueError(f"ports without a label: {missing}")
    return layout, ports, plan


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        sys.exit("usage: slicer_core.py OUTPUT.gds")
    files = [ROOT / "circuit" / f"{name}.sp" for name in CIRCUITS]
    layout, _, _ = draw_core(files)
    if missing := layout.unplaced():
        sys.exit(f"devices of the circuit not drawn: {' '.join(missing)}")
    if clashes := layout.canvas.conflicts():
        for layer, one, other in clashes[:20]:
            print(f"{layer}: {one[4]} {one[:4]} against {other[4]} {other[:4]}", file=sys.stderr)
        sys.exit(f"{len(clashes)} shapes of different nets too close")
    layout.canvas.write(argv[1])


if __name__ == "__main__":
    main(sys.argv)
