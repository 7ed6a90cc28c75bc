#!/usr/bin/env python3
# ============================================================================
# caetone_layout.py    Drawn core: amplifier, rectifier and divider
# ============================================================================
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT   = Path(__file__).resolve().parents[1]
BUILD  = ROOT / "build"
DEVICE = BUILD / "layout" / "devices"
OUTPUT = BUILD / "gds"

# ---------------------------------------------------------------- layers
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL, NSDM, PSDM, LVTN, MET4_LABEL = (64, 20), (93, 44), (94, 20), (125, 44), (71, 5)

# ---------------------------------------------------------------- pitches, um
UNIT_GAP      = 0.8     # between unit devices of a row
RES_GAP       = 1.0     # rpm spacing is 0.84
CAP_MARGIN    = 1.5     # MIM to unrelated metal 3 is 1.34
RING_MARGIN   = 1.0     # devices to the inner edge of the guard ring
RING_WIDTH    = 0.17
TRACK_WIDTH   = 0.4
TRACK_PITCH   = 0.8
CHANNEL_EDGE  = 0.8     # rows to the first and last track of a channel
SPINE_PITCH   = 1.0
SPINE_WIDTH   = 0.4
STUB_WIDTH    = 0.2
STUB4_WIDTH   = 0.4
SNAP          = 0.005

# ---------------------------------------------------------------- placement
def centroid(counts, rows=1):
    """Rows of a common-centroid group, point-symmetric about its centre,
    with a dummy at each end. counts maps instance to units. An odd count
    takes a centre place: one in a single row, one in each of two rows."""
    odd = sorted(name for name, count in counts.items() if count % 2)
    pairs = {name: count // 2 for name, count in counts.items()}
    total = sum(pairs.values())
    if rows not in (1, 2) or len(odd) > rows or (rows == 2 and odd and total % 2):
        raise SystemExit(f"centroid: {counts} has no common centre in {rows} rows")
    half, placed = [], dict.fromkeys(pairs, 0)
    for position in range(1, total + 1):
        name = max(pairs, key=lambda n: (pairs[n] * position / total - placed[n], pairs[n]))
        placed[name] += 1
        half.append(name)
    if rows == 1:
        return [" ".join(["-"] + half + odd + half[::-1] + ["-"])]
    if not odd:
        return [" ".join(["-"] + half + ["-"]), " ".join(["-"] + half[::-1] + ["-"])]
    centres, middle, back = odd + ["-"] * (2 - len(odd)), total // 2, half[::-1]
    return [" ".join(["-"] + half[:middle] + [centres[0]] + half[middle:] + ["-"]),
            " ".join(["-"] + back[:middle] + [centres[1]] + back[middle:] + ["-"])]


# One string a row, bottom row first. Every name is an instance of the
# schematic, or the group name of units that the schematic repeats as NAME_1,
# NAME_2 or NAMEa, NAMEb and so on, and "-" is a dummy of its neighbour's unit, tied to the
# row's bulk. A row holds one polarity and one bulk net.
PLANS = {
    "caetone_amp": [
        "XMcz XMcs XMrs XMq2 XMq1 XMt4 XMt6 XMni XMt2 XMke XMke XMke XMke XMke",
        *centroid({"XMsk": 15}),
        *centroid({"XMsd": 12, "XMe1": 5}),
        *centroid({"XMd1": 20, "XMm1": 16, "XMs1": 4, "XMr1": 5, "XMc1": 5}, rows=2),
        *centroid({"XMkd": 20, "XMk1": 16, "XMkr": 5, "XMkc": 5}, rows=2),
        "XMpi XMt1 XMt3 XMt5 XMir XMqp XMf2a XMcg XMcg XMcg XMrg XMcg XMcg XMcg",
        "XMcd", "XMrc", "XMcc", "XMfc",
        *centroid({"XMb1": 12, "XMr2": 3, "XMc2": 3}, rows=2),
        *centroid({"XMo2": 7, "XMd2": 2}),
        *centroid({"XMoc": 14, "XMdc": 4}, rows=2),
    ],
    "caetone_rect": [
        "XMbd XMbp XMni XMt4 XMt3 XMcn XMdn XMa XMt1",
        "XMbe XMbn XMpi XMt5 XMcp XMl XMt2",
        "- XMp1a XMp2a -", "- XMp2b XMp1b -",
        "- XMpc1 XMpc2 XMpc3 XMpc4 -",
        "- XMp3a XMp4a -", "- XMp4b XMp3b -",
        "- XMn1a XMn2a -", "- XMn2b XMn1b -",
        "- XMnc1 XMnc2 -",
        *(" ".join(f"XRo{index}" for index in range(first, min(first + 9, 28))) for first in (1, 10, 19)),
        "XCf",
    ],
    "caetone_div": centroid({"XMa": 4, "XMb": 4, "XMc": 4, "XMd": 4}, rows=2),
}


def snap(value):
    return round(round(value / SNAP) * SNAP, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class Device:
    PINS = {"fet": ("d", "g", "s", "b"), "res": ("r0", "r1", "b"), "cap": ("c0", "c1")}

    def __init__(self, name, nets, model, params):
        self.name, self.model, self.params = name, model, params
        self.kind = "cap" if "cap_mim" in model else "res" if "res_" in model else "fet"
        self.nets = dict(zip(self.PINS[self.kind], nets))

def geometry_name(model, w, l):
    return f"{model.replace('sky130_fd_pr__', '')}_w{w:g}_l{l:g}".replace(".", "p")


def resolve(cell, devices):
    """The cell's plan with each unit named. A schematic that repeats a unit
    as NAME_1, NAME_2 and so on is placed by its group name, one unit for each
    time the name appears."""
    groups = defaultdict(list)
    for name, device in devices.items():
        match = re.fullmatch(r"(.+)_(\d+)|(.+)([a-z])", name)
        if match:
            base = match.group(1) or match.group(3)
            order = int(match.group(2)) if match.group(2) else ord(match.group(4))
            groups[base].append((order, name, device.model, device.nets, device.params))
    used, plans = defaultdict(int), []
    for row in PLANS[cell]:
        words = []
        for word in row.split():
            if word in groups and word not in devices:
                units = [name for _, name, _, _, _ in sorted(groups[word], key=lambda unit: unit[0])]
                if len({repr(unit[2:]) for unit in groups[word]}) != 1:
                    raise SystemExit(f"{cell}: the units of {word} differ")
                if used[word] == len(units):
                    raise SystemExit(f"{cell}: the plan places {word} more than its {len(units)} units")
                used[word] += 1
                word = units[used[word] - 1]
            words.append(word)
        plans.append(" ".join(words))
    for group, count in used.items():
        if count != len(groups[group]):
            raise SystemExit(f"{cell}: the plan places {count} of the {len(groups[group])} units of {group}")
    return plans


def unit_of(plans, name, devices):
    """Model, kind, width and length of one unit. The layout draws every
    schematic device as it stands, so that both simulate alike: the kit's
    models are binned by width, and a split device would not be the same."""
    device = devices[name]
    if " ".join(plans).split().count(name) != 1:
        raise SystemExit(f"{name} is placed more than once; repeat it as units in the schematic")
    return device.model, device.kind, device.params["w"], device.params["l"]


def row_units(plans, plan, devices):
    """Unit of every place in a row. A dummy copies its next device, or at the
    row's end its previous one."""
    names = plan.split()
    units = []
    for index, name in enumerate(names):
        if name == "-":
            following = [n for n in names[index + 1:] if n != "-"]
            preceding = [n for n in reversed(names[:index]) if n != "-"]
            name = (following or preceding)[0]
        units.append(unit_of(plans, name, devices))
    kinds = {unit[1] for unit in units}
    polarity = {unit[0].split("__")[1][:4] for unit in units}
    if len(kinds) != 1 or len(polarity) != 1:
        raise SystemExit(f"row '{plan}' mixes {sorted(kinds | polarity)}")
    return units


def read_schematic(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports, devices = None, {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif ports is not None and words[0].lower() == ".ends":
            break
        elif ports is not None and words[0][0] in "Xx":
            params = {key: float(value) for key, value in
                      (word.split("=") for word in words if "=" in word) if key in ("w", "l")}
            positional = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = Device(words[0], positional[:-1], positional[-1], params)
        elif ports is not None and words[0][0] in "CcRr":
            raise SystemExit(f"{cell}: {words[0]} is an ideal element; a drawn cell holds kit devices only")
    if ports is None:
        raise SystemExit(f"{cell}: no .subckt in cells/{cell}.spice")
    return ports, devices


# ----------------------------------------------------------------------------
# Kit devices from Magic's generators
# ----------------------------------------------------------------------------

def generate(units):
    DEVICE.mkdir(parents=True, exist_ok=True)
    lines = ["proc make {name type params} {",
             "    load $name -silent",
             "    box 0 0 0 0",
             "    set p [dict merge [sky130::${type}_defaults] $params]",
             "    set p [sky130::${type}_check $p]",
             "    sky130::${type}_draw $p",
             "    save $name",
             "    gds write $name.gds",
             "}"]
    for model, kind, w, l in units:
        extra = "nx 1" if kind == "res" else "nf 1" if kind == "fet" else ""
        lines.append(f"make {geometry_name(model, w, l)} {model} {{w {w:g} l {l:g} {extra} guard 0}}")
    lines.append("quit -noprompt")
    script = DEVICE / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                         cwd=DEVICE, capture_output=True, text=True, timeout=600)
    cells = {}
    for model, kind, w, l in units:
        name = geometry_name(model, w, l)
        path = DEVICE / f"{name}.gds"
        if not path.exists():
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            raise SystemExit(f"Magic did not draw {name}")
        cells[name] = Unit(kind, gdstk.read_gds(str(path)).top_level()[0])
    return cells


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


class Unit:
    """Terminal points of one generated device, relative to its origin."""

    def __init__(self, kind, cell):
        self.cell, self.kind = cell, kind
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        if kind == "fet":
            (_, dy0), (_, dy1) = shapes(cell, DIFF)[0]
            strips = sorted((box for box in shapes(cell, MET1) if box[0][1] < dy1 and box[1][1] > dy0),
                            key=lambda box: box[0][0])
            self.gates = [box for box in shapes(cell, MET1) if box[1][1] <= dy0 or box[0][1] >= dy1]
            self.gate = min(self.gates, key=lambda box: box[0][1])
            self.source, self.drain = strips[0], strips[-1]
            self.top = dy1
        elif kind == "res":
            pads = sorted(shapes(cell, MET1), key=lambda box: box[0][1])
            self.low, self.high = pads
        else:
            plates = sorted(shapes(cell, MET4), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
            self.bottom, self.top_plate = plates[0], plates[-1]

    @property
    def width(self):
        return self.x1 - self.x0


# ----------------------------------------------------------------------------
# Rows, channels and spines
# ----------------------------------------------------------------------------

class Layout:
    def __init__(self, name, ports, devices, units, plans):
        self.cell = gdstk.Cell(name)
        self.plans = plans
        self.ports, self.devices, self.units = ports, devices, units
        self.up = []      # (net, x, y, layer): stubs that rise into the channel above
        self.down = []    # stubs that fall into the channel below
        self.rows = []    # (bottom, top, up, down) of every row

    # ------------------------------------------------ via stacks
    def via12(self, x, y):
        square(self.cell, MET1, x, y, 0.32)
        square(self.cell, VIA1, x, y, 0.15)
        rect(self.cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via23(self, x, y):
        rect(self.cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        square(self.cell, VIA2, x, y, 0.2)

    def via34(self, x, y):
        square(self.cell, VIA3, x, y, 0.2)
        square(self.cell, MET4, x, y, STUB4_WIDTH)

    # ------------------------------------------------ one row
    def place_row(self, plan, bottom):
        names = plan.split()
        real = [self.devices[name] for name in names if name != "-"]
        units = row_units(self.plans, plan, self.devices)
        models = {model for model, _, _, _ in units}
        kind = units[0][1]
        bulk = real[0].nets.get("b")
        if any(device.nets.get("b") != bulk for device in real):
            raise SystemExit(f"{self.cell.name}: row '{plan}' mixes bulk nets")
        ringed = kind != "cap"
        inset = RING_MARGIN + RING_WIDTH if ringed else CAP_MARGIN
        gap = RES_GAP if kind == "res" else UNIT_GAP
        base = bottom + inset
        cursor, height, up, down = inset, 0.0, [], []
        for index, (name, (model, _, w, l)) in enumerate(zip(names, units)):
            unit = self.units[geometry_name(model, w, l)]
            x, y = cursor - unit.x0, base - unit.y0
            self.cell.add(gdstk.Reference(unit.cell, (x, y)))
            device = self.devices.get(name)
            nets = device.nets if device else {pin: bulk for pin in Device.PINS[kind]}
            if kind == "fet":
                self.fet_stubs(unit, x, y, nets, up, down)
            elif kind == "res":
                self.res_stubs(unit, x, y, nets, names, index, up)
            else:
                for net, box in ((nets["c0"], unit.top_plate), (nets["c1"], unit.bottom)):
                    up.append((net, x + (box[0][0] + box[1][0]) / 2, y + box[1][1], MET4))
            cursor += unit.width + gap
            height = max(height, unit.y1 - unit.y0)
        right = cursor - gap
        top = base + height + inset
        if ringed:
            self.ring(kind, models, bulk, 0.0, bottom, right + inset, top, up)
        self.rows.append((bottom, top, up, down, right + inset))
        return top

    def fet_stubs(self, unit, x, base, nets, up, down):
        (sx0, _), (sx1, _) = unit.source
        (dx0, _), (dx1, _) = unit.drain
        y = base + unit.top - 0.35
        if dx0 - sx1 >= 0.6:
            points = ((nets["s"], x + (sx0 + sx1) / 2), (nets["d"], x + (dx0 + dx1) / 2))
        else:
            # Strips too close for two via pads: tab each one outwards
            ys = base + (unit.source[0][1] + unit.source[1][1]) / 2
            y = ys
            rect(self.cell, MET1, x + sx0 - 0.41, ys - 0.16, x + sx1, ys + 0.16)
            rect(self.cell, MET1, x + dx0, ys - 0.16, x + dx1 + 0.41, ys + 0.16)
            points = ((nets["s"], x + sx0 - 0.25), (nets["d"], x + dx1 + 0.25))
        for net, px in points:
            self.via12(px, y)
            up.append((net, px, y, MET2))
        # The generator's gate strips of a short device are under the
        # minimum metal 1 area, so both get a patch
        for (gx0, gy0), (gx1, gy1) in unit.gates:
            gx, gy = x + (gx0 + gx1) / 2, base + (gy0 + gy1) / 2
            rect(self.cell, MET1, gx - 0.16, gy - 0.13, gx + 0.16, gy + 0.13)
        (gx0, gy0), (gx1, gy1) = unit.gate
        gx, gy = x + (gx0 + gx1) / 2, base + (gy0 + gy1) / 2
        square(self.cell, VIA1, gx, gy, 0.15)
        rect(self.cell, MET2, gx - 0.13, gy - 0.16, gx + 0.13, gy + 0.16)
        down.append((nets["g"], gx, gy, MET2))

    def res_stubs(self, unit, x, base, nets, names, index, up):
        # Series units alternate their ends, so a shared net is a jumper
        def shared(other):
            device = self.devices.get(names[other]) if 0 <= other < len(names) else None
            if device is None:
                return None
            common = {nets["r0"], nets["r1"]} & {device.nets["r0"], device.nets["r1"]}
            return common.pop() if common else None

        right_net, left_net = shared(index + 1), shared(index - 1)
        low_net, high_net = (right_net, left_net) if index % 2 == 0 else (left_net, right_net)
        ends = [nets["r0"], nets["r1"]]
        if low_net is None:
            low_net = next(net for net in ends if net != high_net)
        if high_net is None:
            high_net = next(net for net in ends if net != low_net)
        for net, box in ((low_net, unit.low), (high_net, unit.high)):
            cx, cy = x + (box[0][0] + box[1][0]) / 2, base + (box[0][1] + box[1][1]) / 2
            if net == right_net:
                rect(self.cell, MET1, cx, cy - 0.5, cx + unit.width + RES_GAP, cy + 0.5)
            if net in (left_net, right_net):
                continue
            square(self.cell, VIA1, cx, cy, 0.15)
            rect(self.cell, MET2, cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)
            up.append((net, cx, cy, MET2))

    def ring(self, kind, models, bulk, x0, y0, x1, y1, up):
        # Tap ring on the centre line of the box, as Magic's generators draw it
        cx0, cy0, cx1, cy1 = x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085
        nwell = any("pfet" in model for model in models)
        for a, b, c, d in ((cx0, cy0, cx1, cy0), (cx0, cy1, cx1, cy1), (cx0, cy0, cx0, cy1), (cx1, cy0, cx1, cy1)):
            rect(self.cell, TAP, a - 0.085, b - 0.085, c + 0.085, d + 0.085)
            rect(self.cell, LI, a - 0.085, b - 0.085, c + 0.085, d + 0.085)
            rect(self.cell, NSDM if nwell else PSDM, a - 0.21, b - 0.21, c + 0.21, d + 0.21)
            horizontal = b == d
            length = (c - a) if horizontal else (d - b)
            count = int((length - 0.6) // 0.34)
            for step in range(count + 1):
                offset = 0.3 + 0.085 + step * 0.34
                if offset > length - 0.3 - 0.085 + 1e-6:
                    break
                px, py = (a + offset, b) if horizontal else (a, b + offset)
                square(self.cell, LICON, px, py, 0.17)
        # Implant and threshold layers over the devices, one shape a row
        inner = (x0 + RING_WIDTH + 0.5, y0 + RING_WIDTH + 0.5, x1 - RING_WIDTH - 0.5, y1 - RING_WIDTH - 0.5)
        if kind == "fet":
            rect(self.cell, PSDM if nwell else NSDM, *inner)
            if all("lvt" in model for model in models):
                rect(self.cell, LVTN, *inner)
        elif kind == "res":
            pass
        if nwell:
            rect(self.cell, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        # Bulk contact at the top left corner of the ring
        px, py = cx0 + 0.5, cy1
        square(self.cell, MCON, px, py, 0.17)
        self.via12(px, py)
        up.append((bulk, px, py, MET2))

    # ------------------------------------------------ channels and spines
    def route(self):
        # Tracks of every channel: the lower half takes the nets that rise
        # from the row below, the upper half those that fall from the row above
        tracks = []
        for index in range(len(self.rows) + 1):
            below = self.rows[index - 1] if index > 0 else None
            above = self.rows[index] if index < len(self.rows) else None
            rising = below[2] if below else []
            falling = above[3] if above else []
            lower = sorted({stub[0] for stub in rising})
            upper = sorted({stub[0] for stub in falling})
            bottom = below[1] if below else (above[0] - 2 * CHANNEL_EDGE - TRACK_PITCH * len(upper))
            y = bottom + CHANNEL_EDGE
            for stubs, nets in ((rising, lower), (falling, upper)):
                for net in nets:
                    tracks.append((net, y, index, [stub for stub in stubs if stub[0] == net]))
                    y += TRACK_PITCH
            channel_top = y - TRACK_PITCH + CHANNEL_EDGE
            if above and channel_top > above[0] + 1e-9:
                raise SystemExit(f"{self.cell.name}: channel {index} needs {channel_top - above[0]:.2f} um more")

        # Each net's spine stands just right of the rows that its channels
        # touch, so a net of a narrow row never runs to the widest row's edge.
        # Spines share a column where their heights do not overlap.
        spans = defaultdict(list)
        for net, y, index, _ in tracks:
            spans[net].append((y, index))
        columns, spine = [], {}
        for net in sorted(spans, key=lambda n: (min(i for _, i in spans[n]), n)):
            ys = [y for y, _ in spans[net]]
            first = max(min(i for _, i in spans[net]) - 1, 0)
            last = min(max(i for _, i in spans[net]), len(self.rows) - 1)
            x = max(row[4] for row in self.rows[first:last + 1]) + 1.5
            low, high = min(ys) - 1.0, max(ys) + 1.0
            while any(abs(x - cx) < SPINE_PITCH - 1e-6 and low < chigh and clow < high
                      for cx, clow, chigh in columns):
                x += SPINE_PITCH
            columns.append((x, low, high))
            spine[net] = x

        for net, ty, index, stubs in tracks:
            for _, x, y0, layer in stubs:
                if layer == MET4:
                    rect(self.cell, MET4, x - STUB4_WIDTH / 2, y0, x + STUB4_WIDTH / 2, ty)
                    self.via34(x, ty)
                else:
                    rect(self.cell, MET2, x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, ty)
                    self.via23(x, ty)
            xs = [stub[1] for stub in stubs]
            rect(self.cell, MET3, min(xs) - 0.3, ty - TRACK_WIDTH / 2, spine[net] + 0.3, ty + TRACK_WIDTH / 2)
            self.via34(spine[net], ty)
        for net, points in spans.items():
            ys = [y for y, _ in points]
            x = spine[net]
            rect(self.cell, MET4, x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
            if net in self.ports:
                self.cell.add(gdstk.Label(net, (x, max(ys)), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))

        # A port that no device uses still gets a labelled pin
        x = max(cx for cx, _, _ in columns) + SPINE_PITCH
        for net in sorted(set(self.ports) - set(spans)):
            rect(self.cell, MET4, x - SPINE_WIDTH / 2, 0, x + SPINE_WIDTH / 2, 2)
            self.cell.add(gdstk.Label(net, (x, 1), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))
            x += SPINE_PITCH


def draw(name):
    ports, devices = read_schematic(name)
    plans = resolve(name, devices)
    placed = {word for row in plans for word in row.split()} - {"-"}
    for problem, names in (("not placed", set(devices) - placed),
                           ("not in the schematic", placed - set(devices))):
        if names:
            raise SystemExit(f"{name}: {', '.join(sorted(names))} {problem}")
    units = generate(sorted({unit for plan in plans for unit in row_units(plans, plan, devices)}))
    layout = Layout(name, ports, devices, units, plans)
    y = 0.0
    for index, plan in enumerate(plans):
        top = layout.place_row(plan, y)
        if index + 1 < len(plans):
            rising = {stub[0] for stub in layout.rows[-1][2]}
            falling = {devices[word].nets["g"] if word != "-" else "-"
                       for word in plans[index + 1].split()
                       if word == "-" or devices[word].kind == "fet"}
            y = top + 2 * CHANNEL_EDGE + TRACK_PITCH * max(len(rising) + len(falling) - 1, 0)
    layout.route()
    library = gdstk.Library(name)
    library.add(layout.cell, *layout.cell.dependencies(True))
    OUTPUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT / f"{name}.gds"))
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(devices)} devices")


# ----------------------------------------------------------------------------
# Plot for the documents
# ----------------------------------------------------------------------------

COLOURS = {DIFF: "#2e8b57", TAP: "#2e8b57", POLY: "#c0392b", LI: "#8e44ad", MET1: "#2980b9",
           MET2: "#d35400", MET3: "#16a085", MET4: "#7f8c8d", NWELL: "#f1c40f"}


def plot(name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(str(OUTPUT / f"{name}.gds")).top_level()[0].flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(4, 4 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, colour in COLOURS.items():
        polygons = [polygon.points for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, alpha=0.35, linewidths=0))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--png"]:
        for name in arguments[2:] or PLANS:
            plot(name, Path(arguments[1]) / f"layout_{name}.png")
    else:
        for name in arguments or PLANS:
            draw(name)
