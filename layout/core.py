import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, as in the schematic (w, l, ng); the large amplifiers are drawn in halves
SIZES = {
    "switch": ("nmos", 1.0, 0.13, 1),
    "amp_n": ("nmos", 24.0, 0.5, 4),
    "amp_p": ("pmos", 256.08, 0.5, 24),
    "self_bias": ("nmos", 0.15, 20.0, 1),
    "gate_feed": ("nmos", 0.15, 30.0, 1),
    "servo": ("nmos", 0.15, 40.0, 1),
    "servo_pole": ("cmim", 70.0, 70.0, 1),
    "bias_p": ("pmos", 0.15, 9.0, 1),
    "bias_n": ("nmos", 0.15, 12.0, 1),
    "mirror": ("pmos", 32.01, 0.5, 3),
    "reference": ("nmos", 7.2, 1.0, 1),
    "cascode": ("nmos", 4.0, 0.13, 1),
    "base_leg": ("nmos", 12.2, 1.0, 2),
    "trim_switch0": ("nmos", 1.0, 0.13, 1),
    "trim_leg0": ("nmos", 1.9, 1.0, 1),
    "trim_switch1": ("nmos", 2.0, 0.13, 1),
    "trim_leg1": ("nmos", 3.8, 1.0, 1),
    "trim_switch2": ("nmos", 4.0, 0.13, 1),
    "trim_leg2": ("nmos", 7.6, 1.0, 2),
    "coupling": ("cmim", 80.0, 80.0, 1),
    "rf_bias": ("rppd", 0.5, 37.0, 1),
}
AMP_SPLIT = 2
SERVO_SEGMENTS = 5

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M4_LABEL = (50, 25)

PITCH = 0.5  # tracks and stubs
MARGIN = 0.8  # row edge to the nearest track
GAP = 1.2  # between items in a row
TIE_SPACING = 14.0
MIM_AREA = 5625.0
MIM_GAP = 2.0
SHIELD_WIDTH = 1.64  # least topmetal1 width
LO_SPACE = 1.5  # lo track to its shields, centre to centre
LO_LEVELS = 6
LO_FLOOR = 2 * MARGIN + 2 * LO_LEVELS * LO_SPACE

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
made = {}


def layer(spec):
    return layout.layer(*spec)


def rect(cell, spec, x0, y0, x1, y1):
    cell.shapes(layer(spec)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, spec, x, y, half):
    rect(cell, spec, x - half, y - half, x + half, y + half)


def cut(cell, spec, x, y):
    size = {CONT: 0.08, TV1: 0.21}.get(spec, 0.095)
    square(cell, spec, x, y, size)


def stack(cell, x, y, low, high, across=False):
    """Vias from metal low to metal high at one point. Metal1 and metal2 pads are stretched to their least
    area, metal1 along the stripe and metal2 the other way when across is set."""
    metals = [M1, M2, M3, M4, M5]
    vias = [V1, V2, V3, V4]
    for index in range(low, high):
        cut(cell, vias[index - 1], x, y)
    for index in range(low, high + 1):
        if metals[index - 1] == M1:
            half = (0.2, 0.145) if across else (0.145, 0.2)
        elif metals[index - 1] == M2:
            half = (0.25, 0.145) if across else (0.145, 0.25)
        else:
            half = (0.145, 0.145)
        rect(cell, metals[index - 1], x - half[0], y - half[1], x + half[0], y + half[1])


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name}")
    return cell


def boxes(cell, spec):
    region = db.Region(cell.begin_shapes_rec(layer(spec)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


class Item:
    """A placed cell with its pins: (terminal, x, y at its edge, direction)."""

    def __init__(self, cell, pins, box, well=False):
        self.cell, self.pins, self.box, self.well = cell, pins, box, well


def um(value):
    return f"{value:g}u"


def mos(key, directions=None, width=None, fingers=None):
    kind, w, l, ng = SIZES[key]
    w, ng = width or w, fingers or ng
    name = f"{kind}_{w:g}_{l:g}_{ng}_{''.join(sorted((directions or {}).values()))}".replace(".", "p")
    directions = {"s": "up", "d": "up", "g": "up"} | (directions or {})
    if name in made:
        return made[name]
    device = pcell(kind, w=um(w), l=um(l), ng=ng)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    active = db.DBox()
    for box in boxes(device, ACTIV):
        active += box
    poly = [box for box in boxes(device, POLY)]
    poly_top = max(box.top for box in poly)
    stripes = sorted({round(box.center().x, 3) for box in boxes(device, CONT)})

    # gate fingers joined above the channel, contact beyond the right edge
    gate_x = active.right + 0.5
    gate_y = poly_top + 0.17
    rect(cell, POLY, min(box.left for box in poly), poly_top - 0.01, gate_x + 0.15, poly_top + 0.33)
    cut(cell, CONT, gate_x, gate_y)
    stack(cell, gate_x, gate_y, 1, 3, across=True)
    pins = {"g": (gate_x, gate_y)}

    # source on the even stripes, drain on the odd ones, each strapped on metal2
    for terminal, chosen, y in (("s", stripes[0::2], active.bottom + 0.3), ("d", stripes[1::2], active.top - 0.3)):
        if len(stripes) == 2 or w / ng < 0.9:
            y = active.center().y
        for x in chosen:
            stack(cell, x, y, 1, 2)
        if len(chosen) > 1:
            rect(cell, M2, chosen[0] - 0.145, y - 0.145, chosen[-1] + 0.145, y + 0.145)
        cut(cell, V2, chosen[0], y)
        square(cell, M3, chosen[0], y, 0.145)
        pins[terminal] = (chosen[0], y)

    # the row's ties stand at the ends of a device, so one whose diffusion reaches farther than TIE_SPACING from
    # both ends carries a tie of its own below the middle of its gate, fed down to the channel
    if active.width() / 2 + GAP > TIE_SPACING:
        if kind != "nmos":
            raise RuntimeError(f"{name}: a long pmos needs an n-well tie, which is not drawn")
        tap = pcell("ptap1", w="1u", l="1u")
        x, y = round(active.center().x * 200) / 200, min(box.bottom for box in poly) - 0.8
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x - 0.5, y - 0.5))))
        stack(cell, x, y, 1, 3)
        pins["t"] = (x, y)
        directions["t"] = "down"

    return finish(cell, pins, directions, kind == "pmos")


def finish(cell, pins, directions, well=False):
    """Run each pin on metal3 to the top or bottom edge of the cell."""
    box = cell.dbbox()
    top, bottom = box.top + 0.3, box.bottom - 0.3
    placed, stubs = [], []
    for terminal, (x, y) in pins.items():
        end = top if directions[terminal] == "up" else bottom
        rect(cell, M3, x - 0.1, y, x + 0.1, end)
        placed.append((terminal, x, end, directions[terminal]))
        stubs.append((terminal, x, min(y, end), max(y, end)))
    try:
        Stack.check(stubs)
    except RuntimeError as error:
        raise RuntimeError(f"{cell.name}: {error}") from None
    made[cell.name] = Item(cell, placed, db.DBox(box.left, bottom, box.right, top), well)
    return made[cell.name]


def tie(kind, direction="up"):
    name = f"tie_{kind}_{direction}"
    if name in made:
        return made[name]
    device = pcell(kind, w="1u", l="1u")
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    stack(cell, 0.5, 0.5, 1, 3)
    if direction != "both":
        return finish(cell, {"t": (0.5, 0.5)}, {"t": direction}, kind == "ntap1")

    # a second stub runs down from the same contact
    item = finish(cell, {"t": (0.5, 0.5)}, {"t": "up"}, kind == "ntap1")
    rect(cell, M3, 0.4, item.box.bottom, 0.6, 0.5)
    item.pins.append(("t", 0.5, item.box.bottom, "down"))
    return item


def capacitor(key="coupling"):
    """The top plate is reached from below and the bottom plate from above."""
    if key in made:
        return made[key]
    _, w, l, _ = SIZES[key]
    cell = layout.create_cell(key)

    # the kit allows 5625 um2 of mim in one device, so a larger one is drawn as pieces in parallel
    pieces = math.ceil(w * l / MIM_AREA - 1e-9)
    piece = pcell("cmim", w=um(w), l=um(l / pieces))
    plate = boxes(piece, TM1)[0]
    step = l / pieces + MIM_GAP
    for index in range(pieces):
        cell.insert(db.DCellInstArray(piece.cell_index(), db.DTrans(db.DVector(0, index * step))))
        if index:
            rect(cell, M5, -0.6, index * step - MIM_GAP - 0.1, w + 0.6, index * step + 0.1)
            rect(cell, TM1, plate.left, plate.top + (index - 1) * step - 0.1, plate.right, plate.bottom + index * step + 0.1)
    height = pieces * step - MIM_GAP

    # top plate: topmetal1 tab down to a metal5 island clear of the bottom plate
    top_x, top_y = w / 2, -1.5
    rect(cell, TM1, top_x - 0.9, 0.5, top_x + 0.9, top_y - 0.65)
    square(cell, TV1, top_x, top_y, 0.21)
    square(cell, M5, top_x, top_y, 0.5)

    # bottom plate: metal5 tab
    bottom_x, bottom_y = w / 2, height + 1.5
    rect(cell, M5, bottom_x - 0.5, height, bottom_x + 0.5, bottom_y + 0.5)

    for x, y in ((top_x, top_y), (bottom_x, bottom_y)):
        cut(cell, V4, x, y)
        cut(cell, V3, x, y)
        rect(cell, M4, x - 0.145, y - 0.3, x + 0.145, y + 0.3)
        square(cell, M3, x, y, 0.145)
    return finish(cell, {"top": (top_x, top_y), "bottom": (bottom_x, bottom_y)}, {"top": "down", "bottom": "up"})


def plate_shield():
    """A vss wall on metal5 and topmetal1 as high as the capacitors, placed between two of them."""
    if "plate_shield" in made:
        return made["plate_shield"]
    cell = layout.create_cell("plate_shield")
    width = SHIELD_WIDTH
    bottom, top = -2.15, 84.0
    rect(cell, M5, 0, bottom, width, top)
    rect(cell, TM1, 0, bottom, width, top)
    for y in (10.0, 41.0, 72.0):
        square(cell, TV1, width / 2, y, 0.21)

    # fed from below like a capacitor's top plate
    cut(cell, V4, width / 2, -1.5)
    cut(cell, V3, width / 2, -1.5)
    rect(cell, M4, width / 2 - 0.145, -1.8, width / 2 + 0.145, -1.2)
    square(cell, M3, width / 2, -1.5, 0.145)
    return finish(cell, {"t": (width / 2, -1.5)}, {"t": "down"})


def resistor():
    if "rf_bias" in made:
        return made["rf_bias"]
    _, w, l, _ = SIZES["rf_bias"]
    device = pcell("rppd", w=um(w), l=um(l))
    cell = layout.create_cell("rf_bias")

    # laid flat, so that the switch row stays low
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90)))
    ends = sorted(boxes(device, M1), key=lambda box: box.bottom)
    pins = {}
    for terminal, end in zip(("a", "b"), ends):
        centre = db.DTrans(db.DTrans.R90) * end.center()
        stack(cell, centre.x, centre.y, 1, 3)
        pins[terminal] = (centre.x, centre.y)
    return finish(cell, pins, {"a": "up", "b": "up"})


class Stack:
    """Rows of items with a channel of metal4 tracks between each pair, and metal3 risers at the left."""

    def __init__(self, cell, exports=(), matched=(), quiet=(), apart=(), floor=0.0, paths=None, shield="vss"):
        """Pins of the nets in apart that reach the lowest channel are left in self.loose for the caller, who
        draws that channel in the floor height below the first row. Nets named in paths ({net: path}) are kept
        in groups by path, with a shield track of the shield net between groups and around every path's group,
        in each channel and in the riser margin."""
        self.cell, self.rows, self.exports, self.matched = cell, [], list(exports), [list(group) for group in matched]
        self.quiet = set(quiet)
        self.apart, self.floor, self.loose = set(apart), floor, []
        self.paths, self.shield = dict(paths or {}), shield

    def row(self, entries, tie=None):
        """entries: (item, {terminal: net}, mirrored). A tie is put at both ends and wherever TIE_SPACING of devices
        has passed, for the latch-up rule (20 um from any part of a diffusion to a tie). A device longer than the
        spacing covers carries its own tie (mos)."""
        if tie:
            spaced, run = [tie], 0.0
            for entry in entries:
                size = entry[0].box.width()
                if run and run + GAP + size > TIE_SPACING:
                    spaced.append(tie)
                    run = 0.0
                spaced.append(entry)
                run += GAP + size
            entries = spaced + [tie]
        self.rows.append(entries)

    def build(self):
        # nets and pins of each channel: channel k lies below row k
        channels = range(len(self.rows) + 1)
        heights, widths = [], []
        for entries in self.rows:
            heights.append(max(item.box.height() for item, _, _ in entries))
            widths.append(sum(item.box.width() for item, _, _ in entries) + GAP * (len(entries) - 1))

        # place in x, riser margin left of everything
        content = max(widths)
        channel_nets = [set() for _ in channels]
        sides = {}
        for index, entries in enumerate(self.rows):
            for item, nets, mirrored in entries:
                for terminal, _, _, direction in item.pins:
                    up = (direction == "up") != mirrored
                    channel = index + 1 if up else index
                    if channel == 0 and nets[terminal] in self.apart:
                        continue
                    channel_nets[channel].add(nets[terminal])
                    sides.setdefault((channel, nets[terminal]), set()).add(up)
        counts = {}
        for nets in channel_nets:
            for net in nets:
                counts[net] = counts.get(net, 0) + 1
        risers = sorted(net for net, count in counts.items() if count > 1) + sorted(set(self.exports) - {n for n, c in counts.items() if c > 1})
        if self.paths:
            risers.sort(key=lambda net: (self.rank(net), net != self.shield, net))
        self.riser_x, self.margin_shields, x = {}, [], 0.5
        for net in self.shielded(risers):
            if net is None:
                self.margin_shields.append(x)
                x += PITCH
                continue
            x += PITCH * (net in self.quiet)
            self.riser_x[net] = x
            x += PITCH * (1 + (net in self.quiet))
        left = x + 2.0

        # tracks: exported and riser nets first, so that they reach the margin over short tracks
        track_y, y, shields = {}, 0.0, []
        layout_rows = []
        for index in range(len(channels)):
            # nets from the row below lowest and those from the row above highest, so that their stubs never cross
            nets = sorted(channel_nets[index], key=lambda net: (self.rank(net),
                                                                 (False in sides[index, net]) + (True not in sides[index, net]),
                                                                 self.order(net), net))
            if index == 0 and self.floor:
                if nets:
                    raise RuntimeError(f"nets left in the floor channel: {' '.join(nets)}")
                y = self.floor
            else:
                y += MARGIN
                for net in self.shielded(nets):
                    if net is None:
                        shields.append((index, y))
                        y += PITCH
                        continue
                    y += PITCH * (net in self.quiet)
                    track_y[index, net] = y
                    y += PITCH * (1 + (net in self.quiet))
                y += MARGIN - PITCH if nets else MARGIN
            if index < len(self.rows):
                layout_rows.append(y)
                y += heights[index]
        self.height = y

        # items and their stubs; a row whose stubs meet those of the row across the channel is nudged right
        offsets = [0.0] * len(self.rows)
        for attempt in range(60):
            placed, verticals = self.place(left, content, widths, layout_rows, track_y, offsets)
            clash = self.clash(verticals)
            if clash is None:
                break
            offsets[clash] += PITCH / 2
        else:
            raise RuntimeError(f"metal3 stubs still meet after {attempt + 1} nudges")
        spans = {}
        for index, row in enumerate(placed):
            well = db.DBox()
            for item, trans, stubs in row:
                self.cell.insert(db.DCellInstArray(item.cell.cell_index(), trans))
                if item.well:
                    well += trans * item.box
                for net, channel, x, y, ty in stubs:
                    if ty is None:
                        self.loose.append((net, x, y))
                        continue
                    rect(self.cell, M3, x - 0.1, y, x + 0.1, ty)
                    cut(self.cell, V3, x, ty)
                    square(self.cell, M3, x, ty, 0.145)
                    square(self.cell, M4, x, ty, 0.145)
                    spans.setdefault((channel, net), []).append((x, abs(y - ty)))

            # one well for the whole pmos row
            if not well.empty():
                rect(self.cell, NWELL, well.left - 0.4, layout_rows[index] + 0.3, well.right + 0.4,
                     layout_rows[index] + heights[index] - 0.3)
        self.width = left + content + max(offsets) + 2.0
        verticals = [(net, x, min(y, ty), max(y, ty), None) for row in placed for _, _, stubs in row
                     for net, _, x, y, ty in stubs if ty is not None]

        # risers join a net's tracks, exports run on to the top edge
        if shields and self.shield not in self.riser_x:
            raise RuntimeError(f"shield tracks but no {self.shield} riser to feed them")
        for net, rx in self.riser_x.items():
            ys = [ty for (channel, name), ty in track_y.items() if name == net]
            if net == self.shield:
                ys += [sy for _, sy in shields]
            if net in self.exports:
                ys.append(self.height + 0.3)
            rect(self.cell, M3, rx - 0.1, min(ys), rx + 0.1, max(ys))
            verticals.append((net, rx, min(ys), max(ys), None))
            for (channel, name), ty in track_y.items():
                if name == net:
                    spans.setdefault((channel, net), []).append((rx, 0.0))
                    cut(self.cell, V3, rx, ty)
                    square(self.cell, M3, rx, ty, 0.145)
                    square(self.cell, M4, rx, ty, 0.145)
        # margin shields, fed from every shield track that they cross
        if self.margin_shields:
            low, high = min(sy for _, sy in shields), max(sy for _, sy in shields)
            for sx in self.margin_shields:
                rect(self.cell, M3, sx - 0.1, low, sx + 0.1, high)
                verticals.append((self.shield, sx, low, high, None))
                for _, sy in shields:
                    cut(self.cell, V3, sx, sy)
                    square(self.cell, M3, sx, sy, 0.145)
                    square(self.cell, M4, sx, sy, 0.145)
        if self.clash(verticals) is not None:
            raise RuntimeError("a riser meets a stub")

        # tracks, lengthened where a matched group needs it
        lengths = {}
        for (channel, net), points in spans.items():
            xs = [x for x, _ in points]
            lengths[channel, net] = (min(xs), max(xs), sum(length for _, length in points))
        totals = {}
        for (channel, net), (x0, x1, stubs) in lengths.items():
            totals[net] = totals.get(net, 0.0) + x1 - x0 + stubs
        if self.riser_x:
            for net, rx in self.riser_x.items():
                ys = [ty for (channel, name), ty in track_y.items() if name == net]
                totals[net] = totals.get(net, 0.0) + max(ys) - min(ys)
        extra = {}
        for group in self.matched:
            present = [net for net in group if net in totals]
            if present:
                longest = max(totals[net] for net in present)
                for net in present:
                    extra[net] = longest - totals[net]
        self.lengths = {net: totals[net] + extra.get(net, 0.0) for net in totals}
        # the added length goes on the net's tracks up to the right edge of the rows, and past it only if it must
        self.track_x, ends = {}, {}
        edge = left + content + max(offsets)
        ordered = sorted(lengths.items())
        for position, ((channel, net), (x0, x1, _)) in enumerate(ordered):
            ty = track_y[channel, net]
            last = not any(name == net for (_, name), _ in ordered[position + 1:])
            added = extra.get(net, 0.0) if last else min(extra.get(net, 0.0), max(edge - x1, 0.0))
            extra[net] = extra.get(net, 0.0) - added
            x1 += added
            rect(self.cell, M4, x0 - 0.145, ty - 0.1, max(x1, x0 + 0.5) + 0.145, ty + 0.1)
            self.track_x[channel, net] = x0
            ends[channel] = max(ends.get(channel, x0), x1)
            self.width = max(self.width, x1 + 2.0)
        self.track_y = track_y

        # shield tracks from the shield riser past the channel's longest track
        for channel, sy in shields:
            sx = self.riser_x[self.shield]
            rect(self.cell, M4, sx - 0.145, sy - 0.1, ends.get(channel, sx) + PITCH + 0.145, sy + 0.1)
            cut(self.cell, V3, sx, sy)
            square(self.cell, M3, sx, sy, 0.145)
            square(self.cell, M4, sx, sy, 0.145)

        pins = [(net, self.riser_x[net], self.height + 0.3, "up") for net in self.exports]
        return Item(self.cell, pins, db.DBox(0, -0.3, self.width, self.height + 0.3))

    def rank(self, net):
        """Common nets first, then the paths in their order."""
        groups = sorted(set(self.paths.values()))
        return 1 + groups.index(self.paths[net]) if net in self.paths else 0

    def shielded(self, nets):
        """nets, sorted by rank, with None where a shield goes: between two groups and around a path's group."""
        sequence, previous = [], None
        for net in nets:
            group = self.paths.get(net)
            if group != previous:
                sequence.append(None)
            sequence.append(net)
            previous = group
        if previous is not None:
            sequence.append(None)
        return sequence

    def order(self, net):
        if net in self.riser_x:
            return list(self.riser_x).index(net)
        return len(self.riser_x)

    def place(self, left, content, widths, bases, track_y, offsets):
        placed, verticals = [], []
        for index, entries in enumerate(self.rows):
            x = left + (content - widths[index]) / 2 + offsets[index]
            row = []
            for item, nets, mirrored in entries:
                box = item.box
                if mirrored:
                    trans = db.DTrans(db.DTrans.M0, db.DVector(x - box.left, bases[index] + box.top))
                else:
                    trans = db.DTrans(db.DVector(x - box.left, bases[index] - box.bottom))
                stubs = []
                for terminal, px, py, direction in item.pins:
                    point = trans * db.DPoint(px, py)
                    channel = index + 1 if (direction == "up") != mirrored else index
                    if channel == 0 and nets[terminal] in self.apart:
                        stubs.append((nets[terminal], channel, point.x, point.y, None))
                        continue
                    ty = track_y[channel, nets[terminal]]
                    stubs.append((nets[terminal], channel, point.x, point.y, ty))
                    verticals.append((nets[terminal], point.x, min(point.y, ty), max(point.y, ty), index))
                row.append((item, trans, stubs))
                x += box.width() + GAP
            placed.append(row)
        return placed, verticals

    @staticmethod
    def clash(verticals):
        """The row of a metal3 run that meets another net's, or comes near one of its own net without lining up."""
        verticals = sorted(verticals, key=lambda entry: entry[1])
        for i, (net, x, y0, y1, row) in enumerate(verticals):
            for other, ox, oy0, oy1, other_row in verticals[i + 1:]:
                if ox - x >= PITCH - 1e-6:
                    break
                aligned = other == net and abs(ox - x) < 1e-6
                if not aligned and oy0 < y1 + 0.4 and y0 < oy1 + 0.4:
                    return other_row if other_row is not None else (row if row is not None else -1)
        return None

    @staticmethod
    def check(verticals):
        if Stack.clash([(*entry, 0) for entry in verticals]) is not None:
            raise RuntimeError("metal3 runs meet")


def path_block():
    """Bias, servo and trim devices of one LNA, drawn once and placed for every path."""
    cell = layout.create_cell("lna_bias")
    quiet = ["gn_p", "gn_n", "gp_p", "gp_n", "s_p", "s_n"]
    block = Stack(cell, exports=["gn_p", "gn_n", "gp_p", "gp_n", "out_p", "out_n", "fb_p", "fb_n", "iref",
                                 "trim2", "trim1", "trim0", "vdd", "vss"], quiet=quiet)
    ground, supply = (tie("ptap1"), {"t": "vss"}, False), (tie("ntap1"), {"t": "vdd"}, False)

    # t is the substrate tie that a long device carries (mos)
    def device(key, d, g, s, **options):
        return (mos(key, **options), {"d": d, "g": g, "s": s, "t": "vss"}, False)

    # servo segments two to a row, the gate feed beside the last
    for side in ("p", "n"):
        nodes = [f"fb_{side}", f"f1_{side}", f"f2_{side}", f"s_{side}", f"f4_{side}", f"gn_{side}"]
        servo = [device("servo", nodes[k], "vdd", nodes[k + 1]) for k in range(SERVO_SEGMENTS)]
        servo.append(device("gate_feed", "mid", "vdd", f"gn_{side}"))
        for start in range(0, len(servo), 2):
            block.row(servo[start:start + 2], tie=ground)

    # self-bias, nmos half of the pmos gate bias, reference and trim legs
    legs = [device("reference", "iref", "iref", "vss"), device("cascode", "vbp", "vdd", "db"),
            device("base_leg", "db", "iref", "vss")]
    for bit in range(3):
        legs += [device(f"trim_switch{bit}", "vbp", f"trim{bit}", f"d{bit}"),
                 device(f"trim_leg{bit}", f"d{bit}", "iref", "vss")]
    block.row([device("self_bias", "out_p", "vdd", "mid"), device("self_bias", "out_n", "vdd", "mid"),
               device("bias_n", "vbp", "vdd", "gp_p"), device("bias_n", "vbp", "vdd", "gp_n"), *legs], tie=ground)

    # pmos half of the gate bias and the mirror
    block.row([device("bias_p", "vbp", "vss", "gp_p"), device("bias_p", "vbp", "vss", "gp_n"),
               device("mirror", "vbp", "vbp", "vdd")], tie=supply)

    # servo pole
    block.row([(capacitor("servo_pole"), {"top": "s_p", "bottom": "s_n"}, False)])
    return block.build()


def lo_channel(cell, pins):
    """Each lo net joins its two gates on a metal4 track of its own between vss shields. The widest pair of gates
    takes the top track and each narrower pair the next one down, so a shorter track gets longer stubs. LO_SPACE
    sets that trade, and at 1.5 um the six nets carry equal capacitance in the extraction."""
    gates = {}
    for net, x, _ in pins:
        gates.setdefault(net, []).append(x)
    top = max(y for _, _, y in pins)
    feeders = gates.pop("vss")
    nets = sorted(gates, key=lambda net: (min(gates[net]) - max(gates[net]), net))
    if len(nets) != LO_LEVELS:
        raise RuntimeError(f"{len(nets)} lo nets for {LO_LEVELS} levels")

    # shields, fed from the end ties
    left = min(feeders) - 0.145
    right = max(feeders) + 0.145
    shields = [top - MARGIN - 2 * LO_SPACE * level for level in range(LO_LEVELS + 1)]
    for y in shields:
        rect(cell, M4, left, y - 0.1, right, y + 0.1)

    # vertical shields between the stubs
    levels = {net: level for level, net in enumerate(nets)}
    stubs = sorted((x, net) for net, xs in gates.items() for x in xs)
    reach = min(x1 - x0 for (x0, _), (x1, _) in zip(stubs, stubs[1:])) / 2
    between = {}
    for (x0, net0), (x1, net1) in zip(stubs, stubs[1:]):
        for x in (round(x0 + reach, 3), round(x1 - reach, 3)):
            between[x] = min(levels[net0], levels[net1])
    for x, last in [(x, LO_LEVELS) for x in feeders] + list(between.items()):
        rect(cell, M3, x - 0.1, shields[last], x + 0.1, top)
        for y in shields[:last + 1]:
            cut(cell, V3, x, y)
            square(cell, M3, x, y, 0.145)
            square(cell, M4, x, y, 0.145)

    # tracks and their stubs
    tracks = {}
    for level, net in enumerate(nets):
        y = shields[level] - LO_SPACE
        xs = sorted(gates[net])
        for x in xs:
            rect(cell, M3, x - 0.1, y, x + 0.1, top)
            cut(cell, V3, x, y)
            square(cell, M3, x, y, 0.145)
            square(cell, M4, x, y, 0.145)
        rect(cell, M4, xs[0] - 0.145, y - 0.1, xs[-1] + 0.145, y + 0.1)
        tracks[net] = (xs[0], y)
    return tracks


def core():
    top = layout.create_cell("core")
    paths = "abc"
    order = "abccba"
    lo = [f"lo{sign}_{path}" for path in paths for sign in "pn"]
    gates = [f"g{kind}_{path}{side}" for kind in "np" for path in paths for side in "pn"]

    # each path's nets run between vss shields; the high-impedance lna gates are also spaced from their
    # neighbours, and lengthened so that every path's gates carry the same wire
    owner = {net: path for path in paths for net in [f"if_{path}p", f"if_{path}n", f"iref_{path}"] +
             [f"g{kind}_{path}{side}" for kind in "np" for side in "pn"] + [f"trim_{path}{bit}" for bit in range(3)]}
    plan = Stack(top, matched=[gates[:6], gates[6:]], quiet=gates, apart=lo + ["vss"], floor=LO_FLOOR, paths=owner)

    # switch row: each quad in two halves, one lop and one lon device in each
    switch = mos("switch", {"g": "down"})
    dummy = mos("switch")
    ground = (tie("ptap1"), {"t": "vss"}, False)
    fed = (tie("ptap1", "both"), {"t": "vss"}, False)
    quads = {path: [("rf_p", f"lop_{path}", f"if_{path}p"), ("rf_p", f"lon_{path}", f"if_{path}n"),
                    ("rf_n", f"lon_{path}", f"if_{path}p"), ("rf_n", f"lop_{path}", f"if_{path}n")] for path in paths}
    seen = {path: 0 for path in paths}
    switches = []
    for path in order:
        for _ in range(2):
            d, g, s = quads[path][seen[path]]
            seen[path] += 1
            switches.append((switch, {"d": d, "g": g, "s": s}, False))
    shorted = {"d": "vss", "g": "vss", "s": "vss"}
    plan.row([(resistor(), {"a": "rf_p", "b": "vss"}, False), fed, (dummy, shorted, False), *switches[:6], ground,
              *switches[6:], (dummy, shorted, False), fed, (resistor(), {"a": "rf_n", "b": "vss"}, False)])

    # nmos coupling capacitors, top plates down to the switches and bottom plates up to the nmos gates, with a
    # vss wall between every two of them, so that the plates of neighbouring paths do not couple
    cap = capacitor()
    wall = plate_shield()

    def capacitors(kind, mirrored):
        entries = []
        for path, side in zip(order, "pppnnn"):
            if entries:
                entries.append((wall, {"t": "vss"}, mirrored))
            entries.append((cap, {"top": f"if_{path}{side}", "bottom": f"g{kind}_{path}{side}"}, mirrored))
        return entries

    plan.row(capacitors("n", False))

    # amplifying inverters in halves, gates toward their capacitors
    for kind, tap, supply, mirrored in (("n", "ptap1", "vss", False), ("p", "ntap1", "vdd", True)):
        _, w, _, ng = SIZES[f"amp_{kind}"]
        half = mos(f"amp_{kind}", {"g": "down"}, width=w / AMP_SPLIT, fingers=ng // AMP_SPLIT)
        # one dummy finger at each end of the row gives the end fingers their neighbourhood
        spare = (mos(f"amp_{kind}", width=w / ng, fingers=1), {"d": supply, "g": supply, "s": supply}, mirrored)
        tied = (tie(tap), {"t": supply}, mirrored)
        entries = [tied, spare, tied]
        for position, path in enumerate(order):
            for side in "pn" if position < 3 else "np":
                entries.append((half, {"d": f"sum_{side}", "g": f"g{kind}_{path}{side}", "s": supply}, mirrored))
            entries.append(tied)
        plan.row(entries + [spare, tied])

    # pmos coupling capacitors, mirrored
    plan.row(capacitors("p", True))

    # bias blocks, one cell for all three paths
    block = path_block()
    entries = []
    for path in paths:
        entries.append((block, {"gn_p": f"gn_{path}p", "gn_n": f"gn_{path}n", "gp_p": f"gp_{path}p", "gp_n": f"gp_{path}n",
                                "out_p": "sum_p", "out_n": "sum_n", "fb_p": "srv_p", "fb_n": "srv_n", "iref": f"iref_{path}",
                                "trim2": f"trim_{path}2", "trim1": f"trim_{path}1", "trim0": f"trim_{path}0",
                                "vdd": "vdd", "vss": "vss"}, False))
    plan.row(entries)
    plan.build()
    labelled = set()

    # lo ports at the left end of their tracks
    for net, (x, y) in lo_channel(top, plan.loose).items():
        top.shapes(layer(M4_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        labelled.add(net)

    # port labels on the metal4 tracks, the lowest track of each port
    for (channel, net), y in sorted(plan.track_y.items()):
        if net in PORTS and net not in labelled:
            top.shapes(layer(M4_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(plan.track_x[channel, net], y))))
            labelled.add(net)
    missing = set(PORTS) - labelled
    if missing:
        raise RuntimeError(f"ports with no track: {' '.join(sorted(missing))}")
    return top, plan


PORTS = ("rf_p rf_n lop_a lon_a lop_b lon_b lop_c lon_c sum_p sum_n srv_p srv_n iref_a iref_b iref_c "
         "trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0 trim_c2 trim_c1 trim_c0 vdd vss").split()


def latch_up(top, reach=20.0):
    """Parts of n+ diffusion outside the n-well that lie farther than reach from every substrate tie. Each tie is
    grown by reach with its corners cut at 45 degrees, which nowhere reaches farther than reach in straight
    distance, so a part passed lies within reach of a tie."""
    def region(spec):
        return db.Region(top.begin_shapes_rec(layer(spec))).merged()

    activ, well, psd = region(ACTIV), region(NWELL), region(PSD)
    far = (activ - psd - well) - ((activ & psd) - well).sized(round(reach / layout.dbu), 0)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()]


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
    top, plan = core()
    far = latch_up(top)
    if far:
        raise RuntimeError(f"{len(far)} parts of n+ diffusion lie more than 20 um from a substrate tie, the first at "
                           f"{far[0].center()}")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"core {plan.width:.1f} x {plan.height:.1f} um, {plan.width * plan.height:.0f} um2, written to {target}")
