#!/usr/bin/env python3
"""Layout of the timing core of osc32k (SKY130), drawn with gdstk."""

import argparse
import math
from pathlib import Path

import gdstk

# device table: block, name, type, w, l, units
DEVICES = [
    ("ref", "m1", "n", 2, 2, 1),
    ("ref", "mg", "n", 2, 2, 1),
    ("ref", "m2", "n", 2, 2, 8),
    ("ref", "m3", "p", 0.55, 20, 1),
    ("ref", "m4", "p", 0.55, 20, 1),
    ("ref", "mr", "n", 0.42, 10, 1),
    ("ref", "ma1", "n", 2, 20, 1),
    ("ref", "ma2", "n", 2, 20, 1),
    ("ref", "ma3", "p", 0.55, 5, 1),
    ("ref", "ma4", "p", 0.55, 5, 1),
    ("ref", "msi", "p", 0.55, 20, 1),
    ("ref", "msc", "p", 0.55, 20, 1),
    ("ref", "cd", "mim", 31.5, 31.5, 1),
    ("ref", "cs", "mim", 15.7, 15.7, 1),
    ("chg", "m5", "p", 0.55, 20, 2),
    ("chg", "cint", "mim", 28, 28, 7),
    ("chg", "cseg", "mim", 28, 28, 1),
    ("chg", "mseg", "n", 2, 1, 1),
    ("chg", "mrst", "n", 1, 0.2, 1),
    ("cmp", "m6", "n", 2, 2, 16),
    ("cmp", "mcs", "n", 2, 2, 2),
    ("cmp", "mld", "p", 0.55, 10, 1),
    ("cmp", "pas", "p", 0.55, 2.5, 1),
    ("cmp", "pa", "p", 0.55, 0.15, 1),
    ("cmp", "na", "n", 0.42, 0.15, 1),
    ("cmp", "nas", "n", 16, 2, 1),
    ("cmp", "mclampa", "n", 0.42, 0.5, 1),
    ("cmp", "mclampb", "n", 0.42, 0.5, 1),
    ("cmp", "cdn", "mim", 31.5, 31.5, 1),
    ("cmp", "cdp", "mim", 22.2, 22.2, 1),
    ("buf", "p1s", "p", 0.55, 5, 1),
    ("buf", "p1", "p", 0.55, 0.15, 1),
    ("buf", "n1", "n", 0.42, 0.15, 1),
    ("buf", "n1s", "n", 8, 2, 1),
    ("buf", "p2s", "p", 0.55, 2.5, 1),
    ("buf", "p2", "p", 0.55, 0.15, 1),
    ("buf", "n2", "n", 0.42, 0.15, 1),
    ("buf", "n2s", "n", 16, 2, 1),
    ("buf", "p3s", "p", 0.55, 2.5, 1),
    ("buf", "p3", "p", 0.55, 0.15, 1),
    ("buf", "n3", "n", 0.42, 0.15, 1),
    ("buf", "n3s", "n", 16, 2, 1),
    ("buf", "p4s", "p", 0.55, 2.5, 1),
    ("buf", "p4", "p", 0.55, 0.15, 1),
    ("buf", "n4", "n", 0.42, 0.15, 1),
    ("buf", "n4s", "n", 16, 2, 1),
]
SIZE = {name: (kind, w, l, units) for _, name, kind, w, l, units in DEVICES}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CONTACT = 0.17
SD = 0.29
TRACK = 0.3
TRACK_PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, datatype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def centered(low, high, size, space, margin):
    """Positions of cuts of size and space, centred in [low, high] with margin at both ends."""
    count = max(1, int((high - low - 2 * margin + space) // (size + space)))
    span = count * size + (count - 1) * space
    start = (low + high - span) / 2
    return [snap(start + k * (size + space)) for k in range(count)]


# vias

def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(cell, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
    if top >= 4:
        via3(cell, x, y)


# transistors

def contact_column(cell, x, y0, y1):
    """Licons, li, mcons and a met1 strip over a diffusion column whose licons start at x."""
    ys = centered(y0, y1, CONTACT, CONTACT, 0.06)
    for y in ys:
        box(cell, "licon", x, y, x + CONTACT, y + CONTACT)
    li_low, li_high = ys[0] - 0.09, ys[-1] + CONTACT + 0.09
    box(cell, "li", x, li_low, x + CONTACT, li_high)
    for y in centered(li_low, li_high, CONTACT, 0.19, 0.0):
        box(cell, "mcon", x, y, x + CONTACT, y + CONTACT)
    mcons = centered(li_low, li_high, CONTACT, 0.19, 0.0)
    return mcons[0] - 0.06, mcons[-1] + CONTACT + 0.06


def mos(cell, x, y, w, l, bar):
    """One transistor with its diffusion's lower left corner at (x, y); the gate runs up to the bar at y + bar.

    Returns the centres of both contact columns and their met1's bottom and top.
    """
    width = SD + l + SD
    box(cell, "diff", x, y, x + width, y + w)
    box(cell, "poly", x + SD, y - 0.13, x + SD + l, y + bar)
    left, right = x + 0.06, x + SD + l + 0.06
    low, high = contact_column(cell, left, y, y + w)
    contact_column(cell, right, y, y + w)
    return left + CONTACT / 2, right + CONTACT / 2, low, high


def gate_bar(cell, x0, x1, y):
    """Poly bar from x0 to x1 with its bottom at y, contacted along its length; returns the met1 strip's centre."""
    box(cell, "poly", x0, y, x1, y + 0.33)
    box(cell, "npc", x0 - 0.05, y - 0.02, x1 + 0.05, y + 0.35)
    xs = centered(x0, x1, CONTACT, 0.4, 0.08)
    for x in xs:
        box(cell, "licon", x, y + 0.08, x + CONTACT, y + 0.25)
        box(cell, "mcon", x, y + 0.08, x + CONTACT, y + 0.25)
    box(cell, "li", xs[0] - 0.08, y + 0.05, xs[-1] + CONTACT + 0.08, y + 0.28)
    box(cell, "met1", xs[0] - 0.06, y + 0.02, xs[-1] + CONTACT + 0.06, y + 0.31)
    return y + 0.165, xs[0] - 0.06, xs[-1] + CONTACT + 0.06


def pad_contact(cell, x, y):
    """Poly contact of a gate bar at centre x, bar bottom y; returns the met1 pad's x range."""
    box(cell, "npc", x - 0.2, y - 0.02, x + 0.2, y + 0.35)
    box(cell, "licon", x - 0.085, y + 0.08, x + 0.085, y + 0.25)
    box(cell, "mcon", x - 0.085, y + 0.08, x + 0.085, y + 0.25)
    box(cell, "li", x - 0.165, y + 0.05, x + 0.165, y + 0.28)
    box(cell, "met1", x - 0.145, y + 0.02, x + 0.145, y + 0.31)


def mos_row(cell, x, y, kind, units, top, bottom, rail, gap=0.6):
    """A row of transistors, one diffusion each, with the gates on a poly bar above them and met2 tracks.

    units: (device, left net, gate, right net); a unit whose three nets are the rail is a dummy, tied off with li.
    top, bottom: nets of the tracks above and below the row, nearest first. A diffusion strip runs to the track of
    its net, up where the net is in top. With any strip running up, the active gates share one bar contacted at
    its ends only, and the dummies must stand at the row's ends. Returns the tracks {net: [y]} and the outline.
    """
    sizes = [SIZE[device][1:3] for device, *_ in units]
    tallest = max(w for w, _ in sizes)
    bar = tallest + 0.35
    ends = any(net in top for _, left, _, right in units for net in (left, right) if net != rail) or \
        any(net in top for _, left, _, right in units for net in (left, right) if net == rail and rail not in bottom)
    bar_top = y + bar + 0.33
    top_y = {net: snap(bar_top + 0.8 + k * TRACK_PITCH) for k, net in enumerate(top)}
    bottom_y = {net: snap(y - 0.7 - k * TRACK_PITCH) for k, net in enumerate(bottom)}
    dummy = [left == gate == right == rail for _, left, gate, right in units]
    cursor, groups, placed = x, [], []
    for k, ((device, left, gate, right), (w, l)) in enumerate(zip(units, sizes)):
        if ends and k and dummy[k] != dummy[k - 1]:
            cursor += 1.4 - gap
        width = SD + l + SD
        placed.append((cursor, width))
        if groups and groups[-1][0] == gate and not dummy[k] and not groups[-1][3]:
            groups[-1][2] = cursor + width
        else:
            groups.append([gate, cursor, cursor + width, dummy[k]])
        left_x, right_x, low, high = mos(cell, cursor, y, w, l, bar)
        for column, net in ((left_x, left), (right_x, right)):
            if net in top and not dummy[k]:
                track = top_y[net]
                box(cell, "met1", column - 0.145, low, column + 0.145, track + 0.16)
            else:
                track = bottom_y[net]
                box(cell, "met1", column - 0.145, track - 0.16, column + 0.145, high)
            via1(cell, column, track)
        if dummy[k]:
            box(cell, "li", cursor + 0.06, y + w / 2, cursor + 0.23, y + bar + 0.28)
            box(cell, "li", cursor + SD + l + 0.06, y + w / 2, cursor + SD + l + 0.23, y + bar + 0.28)
            box(cell, "li", cursor + 0.06, y + bar + 0.05, cursor + SD + l + 0.23, y + bar + 0.28)
        cursor += width + gap
    right_edge = cursor - gap
    for gate, x0, x1, is_dummy in groups:
        if is_dummy or not ends:
            if x1 - x0 < 0.33:
                middle = (x0 + x1) / 2
                x0, x1 = middle - 0.165, middle + 0.165
            _, m1_low, _ = gate_bar(cell, x0, x1, y + bar)
            if not is_dummy:
                track = top_y[gate]
                box(cell, "met1", m1_low, y + bar + 0.02, m1_low + 0.29, track + 0.16)
                via1(cell, m1_low + 0.145, track)
    if ends:
        active = [position for position, is_dummy in zip(placed, dummy) if not is_dummy]
        low, high = active[0][0] - 0.55, active[-1][0] + active[-1][1] + 0.55
        box(cell, "poly", low - 0.2, y + bar, high + 0.2, y + bar + 0.33)
        gate = {gate for (_, _, gate, _), is_dummy in zip(units, dummy) if not is_dummy}
        assert len(gate) == 1, "a row with strips running up takes one gate net"
        gate = gate.pop()
        for middle in (low, high):
            pad_contact(cell, middle, y + bar)
            if gate in top:
                box(cell, "met1", middle - 0.145, y + bar + 0.02, middle + 0.145, top_y[gate] + 0.16)
                via1(cell, middle, top_y[gate])
            else:
                box(cell, "met1", middle - 0.145, bottom_y[gate] - 0.16, middle + 0.145, y + bar + 0.31)
                via1(cell, middle, bottom_y[gate])
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x - 0.125, y - 0.125, right_edge + 0.125, y + tallest + 0.125)
    lowest = min(bottom_y.values()) - TRACK / 2
    highest = max(top_y.values()) + TRACK / 2 if top_y else bar_top
    outline = (x - 1.6, lowest - 0.8, right_edge + 1.6, highest + 0.7)
    guard_ring(cell, *outline, kind)
    box(cell, "met1", x - 0.9, outline[1] + 0.06, x - 0.61, bottom_y[rail] + 0.16)
    via1(cell, x - 0.755, bottom_y[rail])
    tracks = {}
    for net, track in list(top_y.items()) + list(bottom_y.items()):
        box(cell, "met2", x - 1.0, track - TRACK / 2, right_edge + 0.5, track + TRACK / 2)
        tracks.setdefault(net, []).append(track)
    return tracks, outline


def guard_ring(cell, x0, y0, x1, y1, kind):
    """Tap ring with li on it, and met1 along its bottom side. kind n gives a p tap ring, kind p an n tap ring in nwell."""
    width = 0.41
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = "psdm" if kind == "n" else "nsdm"
    for a, b, c, d in sides:
        box(cell, "tap", a, b, c, d)
        box(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        box(cell, "li", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
    for a, b, c, d in sides[:2]:
        for x in centered(a + 0.12, c - 0.12, CONTACT, 0.23, 0.0):
            box(cell, "licon", x, b + 0.12, x + CONTACT, b + 0.29)
    for a, b, c, d in sides[2:]:
        for y in centered(b + 0.6, d - 0.6, CONTACT, 0.23, 0.0):
            box(cell, "licon", a + 0.12, y, a + 0.29, y + CONTACT)
    a, b, c, d = sides[0]
    for x in centered(a + 0.2, c - 0.2, CONTACT, 0.3, 0.0):
        box(cell, "mcon", x, b + 0.12, x + CONTACT, b + 0.29)
    box(cell, "met1", a + 0.05, b + 0.06, c - 0.05, d - 0.06)
    if kind == "p":
        box(cell, "nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# capacitors

def mim(cell, x, y, w, l):
    """MIM capacitor with its capm's lower left corner at (x, y): capm, via3 grid and a met4 top plate."""
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    for cx in centered(x, x + w, 0.2, 1.8, 0.3):
        for cy in centered(y, y + l, 0.2, 1.8, 0.3):
            box(cell, "via3", cx, cy, cx + 0.2, cy + 0.2)


def mim_array(cell, x, y, w, l, columns, rows, nets, gap=2.0):
    """MIM units on a grid with a ring of dummies. nets maps inner (column, row) to (top, bottom); others are
    dummies on the common bottom plate with their top plate tied to it. A unit whose bottom is not the plate's
    net gets a plate of its own. Returns the plate's net, the unit origins and the outline."""
    pitch_x, pitch_y = w + gap, l + gap
    plate_net = "vss"
    outline = (x - gap, y - gap, x + columns * pitch_x, y + rows * pitch_y)
    origins = {}
    separate = []
    for column in range(columns):
        for row in range(rows):
            ux, uy = x + column * pitch_x, y + row * pitch_y
            origins[column, row] = (ux, uy)
            mim(cell, ux, uy, w, l)
            top, bottom = nets.get((column, row), (plate_net, plate_net))
            if bottom != plate_net:
                separate.append((ux, uy))
            if (column, row) not in nets:
                # dummy top plate down to the shared plate outside the array
                cx, cy = ux + w / 2, uy + l / 2
                if row in (0, rows - 1):
                    cy = uy - gap / 2 if row == 0 else uy + l + gap / 2
                else:
                    cx = ux - gap / 2 if column == 0 else ux + w + gap / 2
                box(cell, "met4", min(cx, ux + w / 2) - 0.5, min(cy, uy + l / 2) - 0.5,
                    max(cx, ux + w / 2) + 0.5, max(cy, uy + l / 2) + 0.5)
                via3(cell, cx, cy)
    plate = gdstk.rectangle(outline[:2], outline[2:])
    holes = [gdstk.rectangle((ux - 1.34, uy - 1.34), (ux + w + 1.34, uy + l + 1.34)) for ux, uy in separate]
    for shape in gdstk.boolean(plate, holes, "not", layer=LAYERS["met3"][0], datatype=LAYERS["met3"][1]):
        cell.add(shape)
    for ux, uy in separate:
        box(cell, "met3", ux - 0.14, uy - 0.14, ux + w + 0.14, uy + l + 0.14)
    return plate_net, origins, outline


# test cells

def unit_arrays(library):
    cell = library.new_cell("mos_arrays")
    units = [("m2", "vss", "vss", "vss"), ("m2", "vss", "vbn", "vbn")]
    units += [("m6", "vint", "vbn", "voutp"), ("m2", "n2", "vbn", "rtop"), ("m6", "vint", "vbn", "voutp")] * 2
    units += [("m2", "vss", "vss", "vss")]
    mos_row(cell, 0, 0, "n", units, ["vss", "rtop", "vss", "n2", "vss", "vbn"], ["vint", "voutp", "vss"], "vss")
    units = [("m3", "vdd", "vdd", "vdd"), ("m3", "vdd", "vbp", "vg"), ("m4", "n2", "vbp", "vdd"), ("m3", "vdd", "vdd", "vdd")]
    mos_row(cell, 0, 12, "p", units, ["vbp"], ["vdd", "vg", "n2"], "vdd")
    units = [("n1", "vss", "vss", "vss"), ("n1", "n1", "cmpo", "s1"), ("mrst", "vint", "rst", "vss"),
             ("n1", "vss", "vss", "vss")]
    mos_row(cell, 0, 22, "n", units, ["cmpo", "rst"], ["vss", "s1", "n1", "vint"], "vss")

    caps = library.new_cell("mim_array")
    mim_array(caps, 0, 0, 10, 10, 4, 3, {(1, 1): ("vint", "vss"), (2, 1): ("vint", "cbot")})
    return cell, caps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/core.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    unit_arrays(library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
