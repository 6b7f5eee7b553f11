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


def fingers(layout, names, kind):
    """The devices of a strip, one entry a finger, with their common finger
    width and length."""
    devices = [layout.take(name, kind) for name in names]
    counts = defaultdict(int)
    for device in devices:
        counts[device.name] += 1
    widths = {snap(device.w / counts[device.name]) for device in devices}
    lengths = {device.l for device in devices}
    if len(widths) != 1 or len(lengths) != 1:
        raise ValueError(f"strip of {names} mixes finger widths {widths} or lengths {lengths}")
    return devices, widths.pop(), lengths.pop()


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

    def strip(self, x, names, start, levels=None, dummy=None):
        """Fingers of the named devices from left to right, the first column on net start.
        A dummy strip is dummy = (fingers, w, l) on the row's rail."""
        if dummy:
            count, w, l = dummy
            strip = Strip(self.kind, w, l, [self.rail] * (count + 1), [self.rail] * count, x)
        else:
            devices, width, length = fingers(self.layout, names, self.kind)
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
            # a strap of the same net from a facing row that lands within a via pitch shares its via
            near = [other for other in self.layout.vias[net, y] if abs(other - x) < 330]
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
            frame.rect("nwell", left, DIFF_Y - WELL, right, high - IMPLANT + WELL)


def assign_tracks(spans, space=140):
    """Left-edge packing of {net: (low, high)} into tracks: {net: track index}."""
    ends, found = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + space <= low:
                ends[index], found[net] = high, index
                break
        else:
            found[net] = len(ends)
            ends.append(high)
    return found


# ----------------------------------------------------------------------------
# Layout with its devices
# ----------------------------------------------------------------------------

class Layout:
    def __init__(self, name, devices):
        self.canvas = Canvas(name)
        self.devices = devices
        self.placed = set()
        self.vias = defaultdict(list)

    def net(self, name):
        """The core's name for win2, which is inner to the DAC in the circuit but a port in block tests."""
        if name == "win2":
            return self.devices["xdac.xw2n"].nets[0]
        return name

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
        self.canvas.rect("met3", x - 170, low - 185, x + 170, high + 185, net)
        for y in ys:
            via2(self.canvas, x, y, net)

    def riser(self, net, x, ys):
        """A met4 line at x joining via2 and via3 stacks on the met2 tracks at ys."""
        self.canvas.rect("met4", x - 170, min(ys) - 170, x + 170, max(ys) + 170, net)
        for y in ys:
            via2(self.canvas, x, y, net)
            via3(self.canvas, x, y, net)
            # the met3 between the two vias needs its minimum area
            self.canvas.rect("met3", x - 170, y - 360, x + 170, y + 360, net)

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
# StrongArm
# ----------------------------------------------------------------------------
# n row: xnp | xinp xinp xtail xtail xinn xinn | xnn, gates below
# p row, flipped above: xpp | resets and equalisers | xpn, gates above,
# both rows strapped to one channel between them
# Left half carries intp, dp and outn, the right half their mirror images.

OUT_X = 2300    # the output lines, between the n and p gate bars of the cross-coupled pairs


def strongarm(layout, y):
    n = layout.row("n", y)
    main = n.strip(-1525, ["xlatch.xinp"] * 2 + ["xlatch.xtail"] * 2 + ["xlatch.xinn"] * 2, "xlatch.tail",
                   levels={"intp": 0, "cks": 1, "intn": 0})
    left = n.strip(main.x - DIFF_SP - strip_width(1, 150), ["xlatch.xnp"], "outn")
    right = n.strip(main.right + DIFF_SP, ["xlatch.xnn"], "xlatch.dn")
    n.tap(left.x - DIFF_SP - TAP)
    n.tap(right.right + DIFF_SP)
    n.finish(left.x - DIFF_SP - TAP - 300, right.right + DIFF_SP + TAP + 300)

    top = y + 5795
    p = layout.row("p", top, flip=True)
    resets = p.strip(-1755, ["xlatch.xeqo", "xlatch.xron", "xlatch.xrdp", "xlatch.xeqd",
                             "xlatch.xrdn", "xlatch.xrop", "xlatch.xeqo"], "outp")
    cross_left = p.strip(resets.x - DIFF_SP - strip_width(1, 150), ["xlatch.xpp"], "outn")
    cross_right = p.strip(resets.right + DIFF_SP, ["xlatch.xpn"], "vdd")
    p.tap(cross_left.x - DIFF_SP - TAP)
    p.tap(cross_right.right + DIFF_SP)
    p.finish(cross_left.x - DIFF_SP - TAP - 300, cross_right.right + DIFF_SP + TAP + 300)

    # One channel for both rows. n-only nets lie lowest, dp and dn next, the outputs above
    # them and vdd over the p diffusion, so that an n strap and a p strap side by side
    # never overlap in height. A second dp and dn track above outp gives both outputs the
    # same neighbours.
    tracks = {net: y + offset for net, offset in (("xlatch.tail", 920), ("vss", 1380), ("xlatch.dp", 2760),
                                                  ("xlatch.dn", 2760), ("outn", 3220), ("outp", 3680))}
    for net, at in tracks.items():
        span = {"outn": [OUT_X], "outp": [-OUT_X]}.get(net, []) + [x for _, x in p.columns(net)]
        n.route(net, at, span)
    high = {"vdd": y + 4600}
    for net in ("xlatch.dp", "xlatch.dn", "outn", "outp"):
        p.route(net, tracks[net])
    for net in ("xlatch.dp", "xlatch.dn"):
        p.route(net, y + 4140, [x for _, x in n.columns(net)])
    p.route("vdd", high["vdd"])

    # gates and the verticals that close the loops
    n.gates("outp", span=[-OUT_X])
    n.gates("outn", span=[OUT_X])
    p.gates("outp", span=[-OUT_X])
    p.gates("outn", span=[OUT_X])
    layout.vertical("outp", -OUT_X, [n.level_y(0), tracks["outp"], p.level_y(0)])
    layout.vertical("outn", OUT_X, [n.level_y(0), tracks["outn"], p.level_y(0)])
    cks_low = n.gates("cks")
    cks_high = p.gates("cks")
    layout.vertical("cks", 0, [cks_low, cks_high])
    n.gates("intp", span=[-INT_X])
    n.gates("intn", span=[INT_X])
    return {"n": n, "p": p, "tracks": tracks, "high": high, "cks": cks_low}


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------
# Pair row: dummy | xpa xpa xna xna xnb xnb xpb xpb | dummy | xsw, gates below.
# Precharge row, flipped above: xprp | xeq | xprn. Tail row below the pair.
# intp and intn meet every row on the met3 lines at x = -1380 and +1380.

INT_X = 1380   # apart from the cks line on x = 0 by more than a micron
MIM_X = 5700    # inner capm edges, clear of the met3 lines inside by the capm halo


def tail(layout, y, tl_x, ntail_x):
    """The tail units in two facing rows with aligned columns, each source and drain strap
    running through both. tl leaves on a met3 line at tl_x, ntail joins the two gate bars
    on one at ntail_x."""
    names = sorted((name for name in layout.devices if re.fullmatch(r"xsampler\.xtail\d+", name)),
                   key=lambda name: int(name[len("xsampler.xtail"):]))
    first = (len(names) + 1) // 2
    sample = layout.devices[names[0]]
    w, l = sample.w, sample.l
    width = strip_width(first, l)
    x = -snap(width / 2)
    low = layout.row("n", y)
    top = y + 2 * DIFF_Y + 2 * w + DIFF_SP
    high = layout.row("n", top, flip=True)
    lower = low.strip(x, names[:first], "xsampler.tl")
    upper = high.strip(x, names[first:], "xsampler.tl")
    for row in (low, high):
        row.tap(x - DIFF_SP - TAP)
        row.tap(x + width + DIFF_SP)
        row.finish(x - DIFF_SP - TAP - 300, x + width + DIFF_SP + TAP + 300)
    for column in upper.column_x:
        layout.canvas.rect("met1", column - STRAP // 2, y + DIFF_Y + w // 2, column + STRAP // 2, top - DIFF_Y - w // 2,
                           lower.columns[lower.column_x.index(column)])

    # the two rows' select layers fall 20 nm short of meeting across the diffusion gap
    gap_low, gap_high = y + DIFF_Y + w, top - DIFF_Y - w
    edge_left, edge_right = x - DIFF_SP - TAP - 300, x + width + DIFF_SP + TAP + 300
    layout.canvas.rect("nsdm", x - 135, gap_low, x + width + 135, gap_high)
    layout.canvas.rect("psdm", edge_left, gap_low, x - 135, gap_high)
    layout.canvas.rect("psdm", x + width + 135, gap_low, edge_right, gap_high)
    tl_y, vss_y = y + DIFF_Y + 585, y + DIFF_Y + 1045
    low.route("xsampler.tl", tl_y, [tl_x])
    low.route("vss", vss_y)
    # joined on both sides so that the intp and intn lines cross the same bias wiring
    bottom = low.gates("ntail", span=[-ntail_x, ntail_x])
    upper_gate = high.gates("ntail", span=[-ntail_x, ntail_x])
    for side in (-1, 1):
        layout.vertical("ntail", side * ntail_x, [bottom, upper_gate])
    return {"tl": tl_y, "vss": vss_y, "ntail": bottom, "left": x - DIFF_SP - TAP - 300, "top": high.level_y(0)}


def sampler(layout, y):
    pair_row = layout.row("n", y)
    pair = pair_row.strip(-2185, ["xsampler.xpa"] * 2 + ["xsampler.xna"] * 2 + ["xsampler.xnb"] * 2 +
                          ["xsampler.xpb"] * 2, "xsampler.cs", levels={"inp": 0, "inn": 1})
    w, l = pair.w, pair.l
    dummy_left = pair_row.strip(pair.x - DIFF_SP - strip_width(1, l), [], "vss", dummy=(1, w, l))
    dummy_right = pair_row.strip(pair.right + DIFF_SP, [], "vss", dummy=(1, w, l))
    switch = pair_row.strip(dummy_right.right + DIFF_SP, ["xsampler.xsw"], "xsampler.cs")
    for dummy in (dummy_left, dummy_right):
        pair_row.gate_tie(dummy)
    pair_row.tap(dummy_left.x - DIFF_SP - TAP)
    pair_row.tap(switch.right + DIFF_SP)
    left, right = dummy_left.x - DIFF_SP - TAP - 300, switch.right + DIFF_SP + TAP + 300
    pair_row.finish(left, right)

    # intp and intn each between cs and a vss track
    span = [-1690, 1690]
    pair_row.route("vss", y + 460, span)
    pair_row.route("intp", y + 920, span)
    pair_row.route("xsampler.cs", y + 1380)
    pair_row.route("intn", y + 1840, span)
    vss = pair_row.route("vss", y + 2300, [-MIM_X - 300, MIM_X + 300])
    pair_row.route("xsampler.tl", y + 920)
    inputs = [pair.contacts[0][1], pair.contacts[-1][1]]
    pair_row.gates("inp", span=inputs)
    pair_row.gates("inn", span=inputs)

    top = y + 4600
    pre = layout.row("p", top, flip=True)
    charge_left = pre.strip(-1395, ["xsampler.xprp"], "intp")
    pre.strip(-375, ["xsampler.xeq"], "intp")
    charge_right = pre.strip(645, ["xsampler.xprn"], "vdd")
    pre.tap(charge_left.x - DIFF_SP - TAP)
    pre.tap(charge_right.right + DIFF_SP)
    pre.finish(charge_left.x - DIFF_SP - TAP - 300, charge_right.right + DIFF_SP + TAP + 300)
    pre.route("intp", top - 920, [-INT_X])
    pre.route("intn", top - 920, [INT_X])
    pre.route("vdd", top - 460)
    ckp = pre.gates("ckp")

    # integration capacitors over the pair's ends, top plates on met4 to the intp and intn lines,
    # high enough to clear the met3 of the tail node by the capm halo
    device = layout.take("xsampler.xcp", "c")
    layout.take("xsampler.xcn", "c")
    size_w, size_l = device.w, device.l
    low = y + 2605
    for side, net in ((-1, "intp"), (1, "intn")):
        x0 = MIM_X if side > 0 else -MIM_X - size_w
        box = mim(layout.canvas, x0, low, size_w, size_l, net, "vss")
        middle = snap((box[1] + box[3]) / 2)
        near = box[0] if side > 0 else box[2]
        layout.canvas.rect("met4", min(near, side * INT_X), middle - 170, max(near, side * INT_X), middle + 170, net)
        via3(layout.canvas, side * INT_X, middle, net)
        inner = x0 - 140 if side > 0 else x0 + size_w + 140
        layout.canvas.rect("met3", min(inner, inner + side * 400), y + 2300 - 185, max(inner, inner + side * 400), low, "vss")
        via2(layout.canvas, inner + side * 200, y + 2300, "vss")
    return {"pair": pair_row, "pre": pre, "switch": switch, "vss": (vss, y + 2300), "ckp": ckp,
            "left": left, "right": right, "ints": [y + 920, y + 1840, top - 920]}


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
# One row of CMOS pairs whose n and p fingers share their poly. Gate contacts
# sit on li tracks in the band between the n and p diffusion, each input runs
# on its li track, and drains of both kinds join on met1 straps across the
# band. Sources strap out to met1 rails. Exits leave on met3 lines.

LI_PITCH = 440      # li tracks in the band, wide enough for staggered poly pads

WINDOW_PLANS = [  # (pairs, exits) of the window and the win2 driver
    # five inverters to dly, one NOR for win into the tail switch and the DAC
    ([  # (n fingers, p fingers, left column nets of the n and p strips), left to right
        (["xwindow.xckpn"], ["xwindow.xckpp"], ("vss", "vdd")),
        (["xwindow.xcsbn"], ["xwindow.xcsbp"], ("xwindow.cksb", "xwindow.cksb")),
        (["xwindow.xcksn"], ["xwindow.xcksp"], ("vss", "vdd")),
        (["xwindow.xd1n"], ["xwindow.xd1p"], ("xwindow.d1", "xwindow.d1")),
        (["xwindow.xd2n"], ["xwindow.xd2p"], ("vss", "vdd")),
        (["xwindow.xd3n"], ["xwindow.xd3p"], ("xwindow.d3", "xwindow.d3")),
        (["xwindow.xd4n"], ["xwindow.xd4p"], ("vss", "vdd")),
        (["xwindow.xd5n"], ["xwindow.xd5p"], ("xwindow.dly", "xwindow.dly")),
        (["xwindow.xwna", "xwindow.xwnb"], ["xwindow.xwpb", "xwindow.xwpa"], ("win", "win")),
        (["xwindow.xdbn"], ["xwindow.xdbp"], ("vss", "vdd")),
        (["xwindow.xbna", "xwindow.xbnb"], ["xwindow.xbpa", "xwindow.xbpb"], ("winb", "winb")),
        (["xdac.xw2n"], ["xdac.xw2p"], ("win2", "win2")),
    ],
    # exits on met3: (device, terminal, direction, where the via stack sits). The
    # terminal is 0 for the drain, 2 for the source; li exits sit on that column
    # over the band, which holds no met1 there.
    {"win2": ("xdac.xw2n", 0, "down", "drain"), "winb": ("xwindow.xbna", 0, "down", "drain"),
     "win": ("xwindow.xwna", 0, "down", "drain"),
     "cks": ("xwindow.xcksn", 0, "up", "drain"), "ckp": ("xwindow.xckpn", 2, "up", "li"),
     "ckg": ("xwindow.xd1n", 2, "up", "li")}),
]


def window_plan(devices):
    """The plan whose devices are exactly those of the window and the win2 driver."""
    drawn = {name for name in devices if name.startswith("xwindow.") or name in ("xdac.xw2n", "xdac.xw2p")}
    for table, exits in WINDOW_PLANS:
        names = {name for n_names, p_names, _ in table for name in n_names + p_names}
        if names == drawn:
            return table, exits
    raise ValueError(f"no window plan for the devices {sorted(drawn)}")


def window_pairs(devices, mirror):
    """WINDOW with each entry split into single fingers where its fingers differ in width,
    and reversed finger by finger when mirrored. Items are (n names, p names, (n start, p start))."""
    pairs = []
    for n_names, p_names, starts in window_plan(devices)[0]:
        uniform = all(len({devices[name].w for name in names}) == 1 for names in (n_names, p_names))
        if uniform:
            pairs.append((n_names, p_names, starts))
            continue
        n_start, p_start = starts
        for n_name, p_name in zip(n_names, p_names):
            pairs.append(([n_name], [p_name], (n_start, p_start)))
            n_start = far_end(devices, [n_name], n_start)
            p_start = far_end(devices, [p_name], p_start)
    if mirror:
        pairs = [(n_names[::-1], p_names[::-1], (far_end(devices, n_names, starts[0]), far_end(devices, p_names, starts[1])))
                 for n_names, p_names, starts in pairs[::-1]]
    return pairs


class Stack:
    """CMOS pairs on one band: n diffusion below band_y, p diffusion above the band."""

    def __init__(self, layout, band_y, tracks):
        self.layout, self.canvas = layout, layout.canvas
        self.n_top = band_y
        self.li = [band_y + 275 + LI_PITCH * index for index in range(tracks)]
        self.p_bottom = self.li[-1] + 320
        self.pairs = []

    def pair(self, x, n_names, p_names, starts):
        strips = []
        for kind, names, start in (("n", n_names, starts[0]), ("p", p_names, starts[1])):
            devices, width, length = fingers(self.layout, names, kind)
            columns, gates = [start], []
            for device in devices:
                drain, gate, source = device.nets[:3]
                if columns[-1] not in (drain, source):
                    raise ValueError(f"{device.name} does not continue the strip at {columns[-1]}")
                columns.append(source if columns[-1] == drain else drain)
                gates.append(gate)
            strips.append(Strip(kind, width, length, columns, gates, x, devices))
        n, p = strips
        if n.gates != p.gates or n.l != p.l:
            raise ValueError(f"the n and p strips at {x} differ in their gates")
        for strip in strips:
            low, high = (self.n_top - strip.w, self.n_top) if strip.kind == "n" else (self.p_bottom, self.p_bottom + strip.w)
            self.canvas.rect("diff", strip.x, low, strip.right, high)
            for index in range(len(strip.columns)):
                if index == 0:
                    centre = strip.x + 145
                elif index == len(strip.columns) - 1:
                    centre = strip.right - 145
                else:
                    centre = strip.x + END + index * strip.l + (index - 1) * GAP + GAP // 2
                strip.column_x.append(centre)
                contact_column(self.canvas, centre, low + 60, high - 60, strip.columns[index])
        for index in range(len(n.gates)):
            x0 = n.x + END + index * (n.l + GAP)
            n.gate_x.append(x0)
            p.gate_x.append(x0)
            self.canvas.rect("poly", x0, self.n_top - n.w - POLY_OUT, x0 + n.l, self.p_bottom + p.w + POLY_OUT, n.gates[index])
        self.pairs.append((n, p))
        return n, p

    def gate_pad(self, x, l, track, net):
        """Poly pad, licon and li on a finger at the li track."""
        y, middle = self.li[track], x + l // 2
        self.canvas.rect("poly", middle - 165, y - 135, middle + 165, y + 135, net)
        self.canvas.rect("licon", middle - 85, y - 85, middle + 85, y + 85)
        return middle

    def li_track(self, net, track, xs):
        y = self.li[track]
        self.canvas.rect("li", min(xs) - 165, y - 85, max(xs) + 165, y + 85, net)

    def tap_drop(self, x, track, net):
        """mcon from a met1 strap down to the li track."""
        y = self.li[track]
        self.canvas.rect("mcon", x - 85, y - 85, x + 85, y + 85)
        self.canvas.rect("met1", x - STRAP // 2, y - 145, x + STRAP // 2, y + 145, net)

    def band_strap(self, x, net, low, high):
        self.canvas.rect("met1", x - STRAP // 2, low, x + STRAP // 2, high, net)


def far_end(devices, names, start):
    net = start
    for name in names:
        drain, _, source = devices[name].nets[:3]
        net = source if net == drain else drain
    return net


def window(layout, x0, y, mirror=False):
    """The window block with its n diffusion top at y, drawn mirrored left to right if asked.
    Returns the exits."""
    pitch_gap = DIFF_SP
    stack = Stack(layout, y, 5)
    canvas = layout.canvas
    entries = [(n_names, p_names, tuple(layout.net(net) for net in starts))
               for n_names, p_names, starts in window_pairs(layout.devices, mirror)]
    x = x0
    for n_names, p_names, starts in entries:
        stack.pair(x, n_names, p_names, starts)
        x = stack.pairs[-1][0].right + pitch_gap
    right = x - pitch_gap
    n_high = max(n.w for n, _ in stack.pairs)
    p_high = max(p.w for _, p in stack.pairs)
    n_bottom, p_top = y - n_high, stack.p_bottom + p_high

    # rails, taps and wells
    vss_y = n_bottom - 140 - 165 - 60
    vdd_y = p_top + 140 + 165 + 60
    left_tap, right_tap = x0 - DIFF_SP - TAP, right + DIFF_SP
    for tap_x in (left_tap, right_tap):
        canvas.rect("tap", tap_x, n_bottom, tap_x + TAP, y)
        contact_column(canvas, tap_x + TAP // 2, n_bottom + 120, y - 120, "vss")
        canvas.rect("met1", tap_x + TAP // 2 - STRAP // 2, vss_y, tap_x + TAP // 2 + STRAP // 2, y - 100, "vss")
        canvas.rect("tap", tap_x, stack.p_bottom, tap_x + TAP, p_top)
        contact_column(canvas, tap_x + TAP // 2, stack.p_bottom + 120, p_top - 120, "vdd")
        canvas.rect("met1", tap_x + TAP // 2 - STRAP // 2, stack.p_bottom + 100, tap_x + TAP // 2 + STRAP // 2, vdd_y, "vdd")
    left, far = left_tap - 300, right_tap + TAP + 300
    canvas.rect("met1", left, vss_y - 165, far, vss_y + 165, "vss")
    canvas.rect("met1", left, vdd_y - 165, far, vdd_y + 165, "vdd")
    canvas.rect("nsdm", left_tap + TAP + 135, n_bottom - IMPLANT, right_tap - 135, y + IMPLANT)
    canvas.rect("psdm", left, n_bottom - IMPLANT, left_tap + TAP + 135, y + IMPLANT)
    canvas.rect("psdm", right_tap - 135, n_bottom - IMPLANT, far, y + IMPLANT)
    canvas.rect("psdm", left_tap + TAP + 135, stack.p_bottom - IMPLANT, right_tap - 135, p_top + IMPLANT)
    canvas.rect("nsdm", left, stack.p_bottom - IMPLANT, left_tap + TAP + 135, p_top + IMPLANT)
    canvas.rect("nsdm", right_tap - 135, stack.p_bottom - IMPLANT, far, p_top + IMPLANT)
    canvas.rect("nwell", left, stack.p_bottom - WELL, far, p_top + WELL)

    # sources to the rails, drains joined across the band
    drains = defaultdict(list)
    for n, p in stack.pairs:
        for strip, rail, toward in ((n, "vss", vss_y), (p, "vdd", vdd_y)):
            low, high = (stack.n_top - strip.w, stack.n_top) if strip.kind == "n" else (stack.p_bottom, stack.p_bottom + strip.w)
            for net, column in zip(strip.columns, strip.column_x):
                if net == rail:
                    stack.band_strap(column, net, min(toward, low + 60), max(toward, high - 60))
                elif not net.endswith((".wm", ".bm")):
                    drains[net].append((column, strip.kind))

    # li tracks for every input, packed left edge first
    points = defaultdict(list)
    for n, _ in stack.pairs:
        for index, net in enumerate(n.gates):
            points[net].append(("gate", n.gate_x[index], n.l))
    for net in points:
        for column, kind in drains.get(net, []):
            points[net].append(("drain", column, kind))
    def exit_column(device, terminal):
        """x of the n column that holds the device's terminal."""
        for n, _ in stack.pairs:
            for index, found in enumerate(n.devices):
                if found.name == device:
                    net = found.nets[terminal]
                    for column in (index, index + 1):
                        if n.columns[column] == net:
                            return n.column_x[column]
        raise ValueError(f"no column of {device} in the window")

    plan_exits = window_plan(layout.devices)[1]
    exit_plan = {layout.net(net): plan for net, plan in plan_exits.items()}
    for net, (device, terminal, _, where) in exit_plan.items():
        if where == "li":
            points[net].append(("exit", exit_column(device, terminal), None))
    for net, found in drains.items():
        kinds = {kind for _, kind in found}
        xs = {column for column, _ in found}
        if net not in points and len(xs) > 1:
            points[net] += [("drain", column, kind) for column, kind in found]
    spans = {}
    for net, found in points.items():
        xs = [x + (l // 2 if kind == "gate" else 0) for kind, x, l in found]
        spans[net] = (min(xs) - 185, max(xs) + 185)
    order = assign_tracks(spans, space=170)
    if max(order.values()) >= len(stack.li):
        raise ValueError("the window needs more li tracks")
    for net, found in points.items():
        track = order[net]
        xs = []
        for kind, x, l in found:
            if kind == "gate":
                xs.append(stack.gate_pad(x, l, track, net))
            elif kind == "drain":
                xs.append(x)
                stack.tap_drop(x, track, net)
            else:
                xs.append(x)
        stack.li_track(net, track, xs)
    heights = {(strip.kind, column): strip.w for pair in stack.pairs for strip in pair for column in strip.column_x}
    for net, found in drains.items():
        xs = sorted({column for column, _ in found})
        for column in xs:
            kinds = {kind for x, kind in found if x == column}
            low = stack.n_top - heights[("n", column)] // 2 if "n" in kinds else stack.li[order.get(net, 0)] - 145
            high = stack.p_bottom + heights[("p", column)] // 2 if "p" in kinds else stack.li[order.get(net, len(stack.li) - 1)] + 145
            stack.band_strap(column, net, low, high)
    canvas.rect("npc", x0 - 100, stack.li[0] - 185, right + 100, stack.li[-1] + 185)

    # exits on met3 from via stacks: on a drain strap just inside the diffusion, or on the li track
    exits = {}
    for net, (device, terminal, direction, where) in exit_plan.items():
        x = exit_column(device, terminal)
        if where == "li":
            # the pad leans away from the nearer diffusion, whose straps end close by
            track = stack.li[order[net]]
            lean = 1 if order[net] < len(stack.li) / 2 else -1
            canvas.rect("mcon", x - 85, track - 85, x + 85, track + 85)
            canvas.rect("met1", x - 145, track - lean * 115, x + 145, track + lean * 235, net)
            at = track + lean * 75
        else:
            at = stack.n_top - 200 if direction == "down" else stack.p_bottom + 200
        via1(canvas, x, at, net)
        via2(canvas, x, at, net)
        exits[net] = exits[next(key for key in plan_exits if layout.net(key) == net)] = (x, at, direction)
    return {"exits": exits, "vss": vss_y, "vdd": vdd_y, "left": left, "right": far,
            "bottom": vss_y - 165, "top": vdd_y + 165, "tracks": order}


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------
# Units at the bottom in four pairs of rows, each row dummy | OL IL | IR OR |
# dummy, with the groups placed about the centre line as UNIT_ROWS gives.
# Above them, one column a group: cascode and twin cascode, the bit buffers, the
# side switches (S2) and on top the vdd paths and window switches (S1), whose
# clock bars face the window. The cascode drains g and d rise to S1 on met4.
# Groups right of the centre line are drawn mirrored. Each group keeps a free met3
# slot at GROUP_SLOT for the lines that pass it. The half-step group stands
# 4.47 um from group 0, whose real node it coupled by 1.30 fF more than the twin
# at 270 nm.

GROUPS       = ["h", "0", "1", "2", "3", "4"]
GROUP_X      = {"h": -14130, "0": -6610, "1": -3290, "2": 240, "3": 3560, "4": 6880}
MIRRORED     = {"2", "3", "4"}
GROUP_WIDTH  = 3050
GROUP_SLOT   = 1525
UNIT_ROWS    = [("4", "3", "3", "4"), ("3", "4", "4", "3"), ("4", "2", "2", "4"), ("1", "4", "4", "0"),
                ("h", "4", "4", "1"), ("4", "2", "2", "4"), ("3", "4", "4", "3"), ("4", "3", "3", "4")]
UNIT_GAP     = DIFF_SP


def group_x(group, offset):
    """x of a point given by its offset in an unmirrored group."""
    if group in MIRRORED:
        return GROUP_X[group] + GROUP_WIDTH - offset
    return GROUP_X[group] + offset


# Balance stubs (nm of met4 below the riser) on one of each group's real and
# twin nodes, which set the difference between g with sg and d with sd in
# capacitance to the nets that do not follow the integration nodes. For groups
# 0 to 4 the half-step nodes count among those nets, since they rest on their
# vdd paths while trimh is low. The real node is left heavier than its twin by
# -0.21, 0.14, 0.31, 0.46 and 0.91 fF in groups 0 to 4,
# which takes back the extra charge that each group's node wiring delivers
# through the window on the extracted core (1.3 to 1.5 mV at the 15 to 16
# step without it). The half-step twin is left 0.76 fF heavier for the same
# reason, which brings the half step near half a step. The lengths come from
# extraction runs and threshold searches of this layout (layout note,
# section 5).
BALANCE = {"xdac.d0": 9800, "xdac.g1": 2950, "xdac.d2": 2200, "xdac.g3": 4000, "xdac.g4": 2000,
           "xdac.dh": 17000}

CASCODE_FINGER = 1680   # widest cascode finger, larger cascodes are folded


def cascode_plan(devices):
    """{group: [(stem, x, fingers)]} for the cascode and twin strips of each group, packed left
    to right in group order and centred on the core."""
    plan, x = {}, 0
    for group in GROUPS:
        plan[group] = []
        for stem in ("c", "t"):
            device = devices[dac_name(stem, group)]
            fingers = -(-device.w // CASCODE_FINGER)
            plan[group].append((stem, x, fingers))
            x += strip_width(fingers, device.l) + DIFF_SP
        x += DIFF_SP
    shift = snap((x - 2 * DIFF_SP) / 2)
    return {group: [(stem, at - shift, fingers) for stem, at, fingers in strips] for group, strips in plan.items()}


def c_line(group, plan):
    """The c line of a group drops from the first column of its cascode."""
    return plan[group][0][1] + 145


def unit_array(layout, y, plan):
    """The unit sinks and their dummies; returns the gate band y, the c tracks and the vss tracks."""
    names = defaultdict(list)
    for name in sorted(layout.devices, key=lambda key: (len(key), key)):
        found = re.fullmatch(r"xdac\.xu(\w+)_(\d+)", name)
        if found:
            names[found[1]].append(name)
    counts = defaultdict(int)
    for row_groups in UNIT_ROWS:
        for group in row_groups:
            counts[group] += 1
    for group in set(names) | set(counts):
        if counts[group] != len(names[group]):
            raise ValueError(f"the unit floorplan holds {counts[group]} units of group {group}, the circuit {len(names[group])}")
    sample = layout.devices[names["4"][0]]
    w, l = sample.w, sample.l
    width = strip_width(1, l)
    pitch = width + UNIT_GAP
    # a tap column on the centre line keeps every unit within the latch-up reach of a tap
    inner = DIFF_SP + TAP // 2
    xs = [-inner - width - 2 * pitch, -inner - width - pitch, -inner - width, inner, inner + pitch, inner + 2 * pitch]
    left_edge, right_edge = xs[0] - DIFF_SP - TAP - 300, xs[5] + width + DIFF_SP + TAP + 300
    used = defaultdict(int)
    bands, c_tracks, vss_tracks = [y], [], []
    base = y
    for pair in range(len(UNIT_ROWS) // 2):
        rows_here = UNIT_ROWS[2 * pair: 2 * pair + 2]

        # c tracks of the lower row below vss, of the upper row above it
        plans = []
        for row_groups in rows_here:
            spans = {}
            for position, group in enumerate(row_groups):
                column = xs[position + 1] + (width - 145 if position < 2 else 145)
                net = f"xdac.c{group}"
                low, high = spans.get(net, (column, column))
                spans[net] = (min(low, column, c_line(group, plan)), max(high, column, c_line(group, plan)))
            plans.append(assign_tracks({net: (low - 185, high + 185) for net, (low, high) in spans.items()}))
        below, above = plans
        count_below, count_above = max(below.values()) + 1, max(above.values()) + 1
        vss_y = base + 1380 + count_below * TRACK
        top = vss_y + count_above * TRACK + 160 + 140 + DIFF_Y + w
        rows = [(layout.row("n", base), rows_here[0], below, False), (layout.row("n", top, flip=True), rows_here[1], above, True)]
        for row, row_groups, packing, flip in rows:
            dummies = [row.strip(xs[0], [], "vss", dummy=(1, w, l))]
            for position, group in enumerate(row_groups):
                name = names[group][used[group]]
                used[group] += 1
                row.strip(xs[position + 1], [name], "vss" if position < 2 else f"xdac.c{group}")
            dummies.append(row.strip(xs[5], [], "vss", dummy=(1, w, l)))
            for dummy in dummies:
                row.gate_tie(dummy)
            row.tap(xs[0] - DIFF_SP - TAP)
            row.tap(-TAP // 2)
            row.tap(xs[5] + width + DIFF_SP)
            row.finish(left_edge, right_edge)
            for net, index in packing.items():
                at = vss_y + (index + 1) * TRACK if flip else vss_y - (count_below - index) * TRACK
                group = net[len("xdac.c"):]
                row.route(net, at, [c_line(group, plan)])
                c_tracks.append((group, at))
            row.route("vss", vss_y)
            row.gates("ndac")
        vss_tracks.append(vss_y)
        bands.append(top)
        base = top
    return {"bands": bands, "c": c_tracks, "vss": vss_tracks, "left": left_edge, "right": right_edge}


def dac_name(stem, group):
    return f"xdac.x{stem}{group}"


def dac_net(stem, group):
    return f"xdac.{stem}{group}"


def place(row, group, offset, width, stems, start, levels=None):
    """A strip of the group at its unmirrored offset; stems and start are given unmirrored."""
    names = [dac_name(stem, group) for stem in stems]
    if group in MIRRORED:
        x = GROUP_X[group] + GROUP_WIDTH - offset - width
        last = start
        for name in names:
            drain, _, source = row.layout.devices[name].nets[:3]
            last = source if last == drain else drain
        return row.strip(x, names[::-1], last, levels=levels)
    return row.strip(GROUP_X[group] + offset, names, start, levels=levels)


def dac_switches(layout, y):
    """Cascodes at y, bit buffers, S2 and S1 above them; returns the tracks the caller joins."""
    def widest(*stems):
        return max(layout.devices[dac_name(stem, group)].w for stem in stems for group in GROUPS
                   if dac_name(stem, group) in layout.devices)

    # rows and tracks from the widest strip of each row up
    plan = cascode_plan(layout.devices)
    cascodes = layout.row("n", y)
    strips = {}
    for group, members in plan.items():
        for stem, x, fingers in members:
            name = dac_name(stem, group)
            start = dac_net("c", group) if stem == "c" else "vss"
            strips[group, stem] = cascodes.strip(x, [name] * fingers, start, levels={"vdd": 0, "vss": 1})
        cascodes.gate_tie(strips[group, "t"])
    cascode_height = max(strip.w for strip in cascodes.strips)

    # cascode channel: vss, then the g and d tracks packed out to the S1 columns
    cascode_vss = y + DIFF_Y + cascode_height + 205
    spans = {}
    for group in GROUPS:
        for net, stem, offset in ((dac_net("g", group), "c", 605), (dac_net("d", group), "t", 2445)):
            xs = [x for name, x in zip(strips[group, stem].columns, strips[group, stem].column_x) if name == net]
            xs.append(group_x(group, offset))
            spans[net] = (min(xs) - 185, max(xs) + 185)
    order = assign_tracks(spans)
    node_y = {net: cascode_vss + TRACK * (index + 1) for net, index in order.items()}
    # The stack is laid out from S1 up and then turned over, so that the buffers sit on
    # the cascode channel and the S1 clock bars face the window.
    s1_y = 0
    channel = [s1_y + DIFF_Y + widest("sg", "vg", "hg", "hd", "vd", "sd") + 205 + TRACK * index for index in range(6)]
    s2_y = channel[4] + 300 + DIFF_Y + widest("gp", "gn", "dn", "dp")
    buffer_y = s2_y + 1840
    local = [buffer_y + DIFF_Y + widest("tb", "b") + 205 + TRACK * index for index in range(4)]
    buffer_p_y = local[3] + 360 + DIFF_Y + widest("tbp", "bp")
    turn = max(node_y.values()) + 920 + buffer_p_y + TRACK
    s1 = layout.row("p", turn - s1_y, flip=True)
    channel = [turn - at for at in channel]
    s2 = layout.row("p", turn - s2_y)
    buffers_n = layout.row("n", turn - buffer_y, flip=True)
    local = [turn - at for at in local]
    buffers_p = layout.row("p", turn - buffer_p_y)

    # win2 sits between win, which moves with it, and an empty level beyond which lies
    # winb, which moves the other way
    s1_levels = {vdd_clock(layout.devices): 0, layout.net("win2"): 1, "winb": 3, "xdac.bh": 0}
    for group in GROUPS:
        c, g, d = dac_net("c", group), dac_net("g", group), dac_net("d", group)
        trim = "trimh" if group == "h" else f"trim{group}"
        width_1 = strip_width(1, 150)

        place(s1, group, 0, strip_width(6, 150), ["sg", "vg", "hg", "hd", "vd", "sd"], dac_net("sg", group), s1_levels)
        if group == "h":
            s1.strip(GROUP_X["h"] - 1480, ["xdac.xkgh", "xdac.xkdh"], "xdac.gh", levels=s1_levels)
            place(s2, group, 460, width_1, ["gp"], "intp", levels={"xdac.tbh": 0})
            place(s2, group, 1840, width_1, ["dn"], "xdac.sdh", levels={"xdac.tbh": 0})
        else:
            # both integration nodes on end columns only, so their junctions match
            levels = {dac_net("tb", group): 0, dac_net("b", group): 1}
            place(s2, group, 0, strip_width(2, 150), ["gp", "gn"], "intp", levels)
            place(s2, group, 1480, strip_width(2, 150), ["dn", "dp"], "intn", levels)
        levels = {trim: 0, dac_net("tb", group): 1}
        place(buffers_n, group, 600, strip_width(2, 150), ["tb", "b"], dac_net("tb", group), levels)
        p_stems = ["tbp", "bp"]
        place(buffers_p, group, 600, strip_width(2, 150), p_stems, dac_net("tb", group), levels)

    left = GROUP_X["h"] - 1480 - DIFF_SP - TAP
    right = GROUP_X["4"] + GROUP_WIDTH + DIFF_SP
    cascode_left = min(left, min(strip.x for strip in cascodes.strips) - DIFF_SP - TAP)
    cascode_right = max(right, max(strip.right for strip in cascodes.strips) + DIFF_SP)
    cascodes.tap(cascode_left)
    cascodes.tap(cascode_right)
    cascodes.finish(cascode_left - 300, cascode_right + TAP + 300)
    for row in (s1, s2, buffers_n, buffers_p):
        row.tap(left)
        row.tap(right)
        row.finish(left - 300, right + TAP + 300, well=False)
    layout.canvas.rect("nwell", left - 300, s1.edge(DIFF_Y - WELL), right + TAP + 300, s2.edge(DIFF_Y - WELL))
    layout.canvas.rect("nwell", left - 300, buffers_p.edge(DIFF_Y + buffers_p.height + WELL), right + TAP + 300,
                       buffers_p.edge(DIFF_Y - WELL))

    # cascode row: c on a track through the middle of its diffusion, g and d on the channel tracks
    tracks = {"cascode_vss": cascode_vss, "s1_vdd": channel[0], "buffer_vss": local[0], "buffer_vdd": local[3]}
    cascodes.route("vss", cascode_vss)
    lands = {}
    for group in GROUPS:
        c, g, d = dac_net("c", group), dac_net("g", group), dac_net("d", group)
        at = y + DIFF_Y + snap(strips[group, "c"].w / 2)
        cascodes.route(c, at)
        lands[c] = at
        s1_height = max(strip.w for strip in s1.strips if g in strip.columns)
        s1_at = s1.edge(DIFF_Y + snap(s1_height / 2))
        for net, offset in ((g, 605), (d, 2445)):
            cascodes.route(net, node_y[net], [group_x(group, offset)])
            s1.route(net, s1_at, only=[group_x(group, offset)])
            layout.riser(net, group_x(group, offset), [node_y[net], s1_at])
            # balance stub: the riser goes on down over the cascode row and the unit array
            if net in BALANCE:
                x = group_x(group, offset)
                layout.canvas.rect("met4", x - 170, node_y[net] - 170 - BALANCE[net], x + 170, node_y[net], net)
    if unknown := sorted(set(BALANCE) - {dac_net(stem, group) for group in GROUPS for stem in ("g", "d")}):
        raise ValueError(f"balance stubs on nets that are no group node: {unknown}")
    tracks["cascode_gate"] = cascodes.gates("vdd", span=[right + TAP + 300])

    # channel between S1 and S2
    s1.route("vdd", channel[0])
    s1.route("xdac.gh", channel[1])
    s1.route("xdac.dh", channel[2])
    for group in GROUPS:
        for net in (dac_net("sg", group), dac_net("sd", group)):
            upper = [x for _, x in s2.columns(net)]
            s1.route(net, channel[4], upper)
            s2.route(net, channel[4])
    s2.route("intn", channel[3])
    s2.route("intp", channel[5])
    tracks.update({"intn": channel[3], "intp": channel[5]})
    for net in ("winb", "win2", vdd_clock(layout.devices)):
        tracks[net] = s1.gates(layout.net(net), span=[right + TAP + 300])
    bh = s1.gates("xdac.bh")

    # S2 gates and the bit buffers below them
    buffers_n.route("vss", local[0])
    buffers_p.route("vdd", local[3])
    trims = {}
    for group in GROUPS:
        tb, b = dac_net("tb", group), dac_net("b", group)
        trim = "trimh" if group == "h" else f"trim{group}"
        x_trim, x_tb, x_b = group_x(group, 300), group_x(group, 2200), group_x(group, 2900)
        if group == "h":
            x_b = GROUP_X["h"] - 875
        for row in (buffers_n, buffers_p):
            row.route(tb, local[1], [x_tb])
            row.route(b, local[2], [x_b])
        n_trim = buffers_n.gates(trim, span=[x_trim])
        p_trim = buffers_p.gates(trim, span=[x_trim])
        layout.vertical(trim, x_trim, [n_trim, p_trim])
        trims[trim] = (x_trim, n_trim)
        n_tb = buffers_n.gates(tb, span=[x_tb])
        p_tb = buffers_p.gates(tb, span=[x_tb])
        s2_tb = s2.gates(tb, span=[x_tb])
        layout.vertical(tb, x_tb, [s2_tb, n_tb, local[1], p_tb])
        if group == "h":
            layout.vertical(b, x_b, [bh, local[2]])
        else:
            s2_b = s2.gates(b, span=[x_b])
            layout.vertical(b, x_b, [s2_b, local[2]])
    return {"rows": (cascodes, s1, s2, buffers_n, buffers_p), "tracks": tracks, "lands": lands, "trims": trims, "plan": plan,
            "left": left - 300, "right": right + TAP + 300, "top": s1.level_y(3)}


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# From the bottom: tail units, DAC units, cascodes, bit buffers, S2 and S1, a
# level of met3 jogs, the window, the input pair, the precharge row and the
# StrongArm. intp and intn run on met3 at x = -1380 and +1380 from the latch
# down to the jog level and then at the DAC slots x = -1765 and +1765.

CIRCUITS = ["slicer_core", "slicer_window", "slicer_sampler", "slicer_dac", "slicer_strongarm"]
WINDOW_X = 3000          # keeps the window and its rails a micron clear of the intn line
DAC_CLOCKS = ["winb", "win2"]   # and the vdd-path clock


def vdd_clock(devices):
    """The net on the DAC's vdd-path gates."""
    return devices["xdac.xhg0"].nets[1]
DAC_SLOTS  = [group_x("3", GROUP_SLOT), group_x("4", GROUP_SLOT)]
TAIL_SLOT  = group_x("3", GROUP_SLOT)
INT_SLOT = {"intp": group_x("1", GROUP_SLOT), "intn": group_x("2", GROUP_SLOT)}
NTAIL_X  = -2300         # joins the two gate bars of the tail, clear of the clock and int lines
NDAC_X   = -1500         # joins the unit gate bands, clear of the c lines


def draw_core(files):
    ports, devices = flatten("slicer_core", files)
    layout = Layout("slicer_core", devices)
    canvas = layout.canvas

    # DAC
    plan = cascode_plan(devices)
    array = unit_array(layout, 0, plan)
    dac = dac_switches(layout, array["bands"][-1] + 1380)
    for group in GROUPS:
        ys = [at for member, at in array["c"] if member == group]
        layout.vertical(dac_net("c", group), c_line(group, plan), ys + [dac["lands"][dac_net("c", group)]])
    layout.vertical("ndac", NDAC_X, array["bands"])

    # tail units below the unit array, the window just above the jog level
    jog = dac["top"] + 920
    tail_w = devices["xsampler.xtail0"].w
    tail_top = array["bands"][0] - 1380
    tail_y = tail_top - (2 * DIFF_Y + 2 * tail_w + DIFF_SP)
    n_high = max(devices[name].w for item in window_plan(devices)[0] for name in item[0] if name in devices)
    window_y = jog + 920 + n_high + 530
    block = window(layout, WINDOW_X, window_y)
    # A clock that leaves the window right of the DAC rows drops straight to S1, one
    # above them jogs to the nearest free slot on its left.
    clear, previous, targets = dac["right"] + 640, None, {}
    for name in sorted(DAC_CLOCKS + [vdd_clock(devices)], key=lambda key: block["exits"][key][0]):
        x = block["exits"][name][0]
        if x >= clear:
            targets[name] = x if previous is None or x >= previous + 640 else previous + 640
        else:
            free = [slot for slot in DAC_SLOTS + [clear] if slot <= x + 640 and slot not in targets.values()
                    and (previous is None or slot >= previous + 640)]
            if not free:
                raise ValueError(f"no slot into the DAC for {name}")
            targets[name] = max(free)
        previous = max(x, targets[name])
    for name, target in targets.items():
        x, at, _ = block["exits"][name]
        net = layout.net(name)
        if target == x:
            pass
        else:
            layout.vertical(net, x, [at], reach=[jog])
            canvas.rect("met3", min(x, target) - 170, jog - 185, max(x, target) + 170, jog + 185, net)
        track = dac["tracks"][name]
        canvas.rect("met2", dac["right"] - 400, track - 140, max(dac["right"], target + 185), track + 140, net)
        layout.vertical(net, target, [track] + ([at] if target == x else []), reach=[jog])

    # sampler and latch
    pair_y = block["top"] + 920
    parts = sampler(layout, pair_y)
    switch = parts["switch"]

    # tl from the switch down the group 3 slot, and through the unit array between
    # the g2 and d3 columns
    tl_low = snap((group_x("2", 605) + group_x("3", 2445)) / 2)
    units = tail(layout, tail_y, tl_low, NTAIL_X)
    tl_x = switch.column_x[1]
    layout.vertical("xsampler.tl", tl_x, [pair_y + 920], reach=[jog])
    canvas.rect("met3", tl_x - 170, jog - 185, TAIL_SLOT + 170, jog + 185, "xsampler.tl")
    tl_jog = dac["tracks"]["cascode_vss"]
    layout.vertical("xsampler.tl", TAIL_SLOT, [], reach=[jog, tl_jog])
    canvas.rect("met3", tl_low - 170, tl_jog - 185, TAIL_SLOT + 170, tl_jog + 185, "xsampler.tl")
    layout.vertical("xsampler.tl", tl_low, [units["tl"]], reach=[tl_jog])
    latch_y = pair_y + 4600 + 1380
    latch = strongarm(layout, latch_y)

    # integration nodes, mirror images about x = 0
    for net, side in (("intp", -1), ("intn", 1)):
        x = side * INT_X
        own = pair_y + (920 if net == "intp" else 1840)
        layout.vertical(net, x, [own, pair_y + 4600 - 920, latch_y], reach=[jog])
        canvas.rect("met3", min(x, INT_SLOT[net]) - 170, jog - 185, max(x, INT_SLOT[net]) + 170, jog + 185, net)
        layout.vertical(net, INT_SLOT[net], [dac["tracks"][net]], reach=[jog])

    # clocks from the window, cks run back to the centre line just above it
    # The cks track runs as far past the intp line as past the intn line, so that the
    # two crossings match.
    x, at, _ = block["exits"]["cks"]
    over = block["vdd"]
    layout.vertical("cks", x, [at, over])
    canvas.rect("met2", -INT_X - 640, over - 140, x + 185, over + 140, "cks")
    layout.vertical("cks", 0, [over, latch["cks"]])
    x, at, _ = block["exits"]["ckp"]
    pre = parts["pre"]
    pre.gates("ckp", span=[x])
    layout.vertical("ckp", x, [at, parts["ckp"]])
    x, at, _ = block["exits"]["win"]
    parts["pair"].gates("win", span=[x])
    layout.vertical("win", x, [at, parts["pair"].level_y(0)])

    # supply rails on met3 at both sides, every row's rail track run out to them
    left_rail, right_rail = array["left"] - 400, array["right"] + 400
    bottom, top = array["bands"][0], latch["high"]["vdd"]
    vss_rows = [(y, array["left"] + 600) for y in array["vss"]]
    vss_rows += [(dac["tracks"]["cascode_vss"], dac["left"] + 600), (dac["tracks"]["buffer_vss"], dac["left"] + 600),
                 (units["vss"], units["left"] + 600), (parts["vss"][1], parts["vss"][0][0] + 300),
                 (latch["tracks"]["vss"], latch["n"].taps[0][2])]
    vdd_rows = [(dac["tracks"]["s1_vdd"], dac["right"] - 600), (dac["tracks"]["buffer_vdd"], dac["right"] - 600),
                (dac["tracks"]["cascode_gate"], dac["right"] - 300), (pair_y + 4600 - 460, pre.taps[-1][2]),
                (latch["high"]["vdd"], latch["p"].taps[-1][2])]
    for net, rail, rows, edge in (("vss", left_rail, vss_rows, block["left"]), ("vdd", right_rail, vdd_rows, block["right"])):
        rail_y = block[net]
        inner = edge + 300 if net == "vss" else edge - 300
        via1(canvas, inner, rail_y, net, lower="h")
        rows.append((rail_y, inner))
        for y, x in rows:
            canvas.rect("met2", min(rail, x) - 185, y - 140, max(rail, x) + 185, y + 140, net)
        layout.vertical(net, rail, [y for y, _ in rows], reach=[bottom, top])
        canvas.label(net, "met3", rail, (bottom + top) // 2)

    # port labels
    x, at, _ = block["exits"]["ckg"]
    canvas.rect("met3", x - 170, at, x + 170, at + 1000, "ckg")
    canvas.label("ckg", "met3", x, at + 800)
    pair_row = parts["pair"]
    canvas.label("inp", "met2", -1500, pair_row.level_y(0))
    canvas.label("inn", "met2", -1500, pair_row.level_y(1))
    canvas.label("ntail", "met2", 0, units["ntail"])
    canvas.label("ndac", "met3", NDAC_X, array["bands"][0])
    for trim, (x, y) in dac["trims"].items():
        canvas.label(trim, "met3", x, y)
    canvas.label("outp", "met2", -2000, latch["tracks"]["outp"])
    canvas.label("outn", "met2", 2000, latch["tracks"]["outn"])
    labelled = {text for text, *_ in canvas.labels}
    if missing := [port for port in ports if port not in labelled]:
        raise ValueError(f"ports without a label: {missing}")
    return layout, ports


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        sys.exit("usage: slicer_core.py OUTPUT.gds")
    files = [ROOT / "circuit" / f"{name}.sp" for name in CIRCUITS]
    layout, _ = draw_core(files)
    if missing := layout.unplaced():
        sys.exit(f"devices of the circuit not drawn: {' '.join(missing)}")
    if clashes := layout.canvas.conflicts():
        for layer, one, other in clashes[:20]:
            print(f"{layer}: {one[4]} {one[:4]} against {other[4]} {other[:4]}", file=sys.stderr)
        sys.exit(f"{len(clashes)} shapes of different nets too close")
    layout.canvas.write(argv[1])


if __name__ == "__main__":
    main(sys.argv)
