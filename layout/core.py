#!/usr/bin/env python3
"""Layout of the timing core of osc32k (SKY130), drawn with gdstk."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import gdstk

# side of a cint unit, the range segment's units too
CINT_SIDE = 28.9

# device table: block, name, type, w, l, units
DEVICES = [
    ("ref", "m1", "n", 2, 2, 1),
    ("ref", "mg", "n", 2, 2, 1),
    ("ref", "m2", "n", 2, 2, 8),
    ("ref", "m3", "p", 0.55, 20, 4),
    ("ref", "m4", "p", 0.55, 20, 4),
    ("ref", "mr", "n", 0.42, 10, 1),
    ("ref", "ma1", "n", 2, 20, 1),
    ("ref", "ma2", "n", 2, 20, 1),
    ("ref", "ma3", "p", 0.55, 5, 1),
    ("ref", "ma4", "p", 0.55, 5, 1),
    ("ref", "msi1", "p", 0.55, 20, 1),
    ("ref", "msi2", "p", 0.55, 20, 1),
    ("ref", "msi3", "p", 0.55, 20, 1),
    ("ref", "msi4", "p", 0.55, 20, 1),
    ("ref", "msc", "p", 0.55, 20, 1),
    ("ref", "mdp", "p", 0.55, 20, 1),
    ("ref", "mdn", "n", 0.5, 20, 1),
    ("ref", "mba", "p", 0.55, 20, 1),
    ("ref", "mbb", "p", 0.55, 20, 1),
    ("ref", "mbn", "n", 0.5, 20, 1),
    ("ref", "mab", "n", 2, 20, 1),
    ("ref", "mfp", "plvt", 0.55, 1, 1),
    ("ref", "mfn", "n", 0.42, 2, 1),
    ("ref", "mpd", "n", 0.42, 4, 1),
    ("ref", "mpl", "n", 2, 20, 1),
    ("ref", "mds", "n", 0.42, 1, 1),
    ("ref", "mkd", "nlvt", 0.42, 0.5, 1),
    ("ref", "mkl", "n", 2, 2, 1),
    ("ref", "ck", "mim", 12, 12, 1),
    ("ref", "cd", "mim", 31.5, 31.5, 1),
    ("ref", "cs", "mim", 15.7, 15.7, 1),
    ("chg", "m5", "p", 0.55, 20, 8),
    ("chg", "cint", "mim", CINT_SIDE, CINT_SIDE, 6),
    ("chg", "csega", "mim", CINT_SIDE, CINT_SIDE, 1),
    ("chg", "csegb", "mim", CINT_SIDE, CINT_SIDE, 1),
    # mseg in two fingers, so its row keeps the height of the 2 um devices
    ("chg", "mseg", "n", 2, 1, 2),
    # mrst in two fingers, so that the comparator row stays low
    ("chg", "mrst", "n", 1, 0.2, 2),
    ("cmp", "m6", "n", 2, 2, 16),
    ("cmp", "mcs", "nlvt", 0.42, 0.5, 1),
    ("cmp", "mld", "p", 0.55, 10, 1),
    ("cmp", "mclamp", "n", 0.42, 0.5, 1),
    ("cmp", "cdn", "mim", 31.5, 31.5, 1),
    ("buf", "p1s", "p", 0.55, 2.5, 1),
    ("buf", "p1", "p", 0.55, 0.15, 1),
    ("buf", "n1", "n", 0.42, 0.15, 1),
    ("buf", "n1s", "n", 8, 1, 1),
    ("buf", "p2s", "p", 0.55, 0.6, 1),
    ("buf", "p2", "p", 0.55, 0.15, 1),
    ("buf", "n2", "n", 0.42, 0.15, 1),
    ("buf", "n2s", "n", 8, 0.5, 2),
    ("buf", "p3s", "p", 0.55, 0.6, 1),
    ("buf", "p3a", "p", 0.55, 0.15, 1),
    ("buf", "p3b", "p", 0.55, 0.15, 1),
    ("buf", "n3a", "n", 0.42, 0.15, 1),
    ("buf", "n3b", "n", 0.42, 0.15, 1),
    ("buf", "n3s", "n", 8, 0.5, 2),
    ("buf", "p5s", "p", 0.55, 0.6, 1),
    ("buf", "p5a", "p", 0.55, 0.15, 1),
    ("buf", "p5b", "p", 0.55, 0.15, 1),
    ("buf", "n5a", "n", 0.42, 0.15, 1),
    ("buf", "n5b", "n", 0.42, 0.15, 1),
    ("buf", "n5s", "n", 8, 0.5, 2),
    ("buf", "pt1", "p", 0.55, 6.7, 1),
    ("buf", "pt2", "p", 0.55, 0.15, 1),
    ("buf", "ntr", "n", 0.42, 0.15, 1),
    ("buf", "ct", "mim", 2.4, 2.4, 1),
    ("buf", "mt", "n", 2, 2, 1),
    ("buf", "mtl", "p", 0.55, 20, 1),
    ("buf", "p4s", "p", 0.55, 0.6, 1),
    ("buf", "p4", "p", 0.55, 0.15, 1),
    ("buf", "n4", "n", 0.42, 0.15, 1),
    ("buf", "n4s", "n", 8, 0.5, 2),
    ("buf", "p6s", "p", 0.55, 0.6, 1),
    ("buf", "p6", "p", 0.55, 0.15, 1),
    ("buf", "n6", "n", 0.42, 0.15, 1),
    ("buf", "n6s", "n", 8, 0.5, 2),
    ("buf", "p7s", "p", 0.55, 0.6, 1),
    ("buf", "p7", "p", 0.55, 0.15, 1),
]

SIZE = {name: (kind, w, l, units) for _, name, kind, w, l, units in DEVICES}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
ROW_GAP = 1.0
WELL_GAP = 2.0
CONTACT = 0.17
SD = 0.29
TRACK = 0.26
TRACK_PITCH = 0.8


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

def contact_column(cell, x, y0, y1, up):
    """Licons and li at the top or bottom end of a diffusion column whose licons start at x, with one mcon.

    Returns the met1 span that the mcon needs. A single mcon keeps the met1 strip off the length of the device.
    """
    ys = centered(y0, y1, CONTACT, CONTACT, 0.06)
    # two licons at the end that leaves; at these currents the rest of the column only adds wiring to the net
    ys = ys[-2:] if up else ys[:2]
    for y in ys:
        box(cell, "licon", x, y, x + CONTACT, y + CONTACT)
    li_low, li_high = ys[0] - 0.09, ys[-1] + CONTACT + 0.09
    box(cell, "li", x, li_low, x + CONTACT, li_high)
    y = li_high - CONTACT if up else li_low
    box(cell, "mcon", x, y, x + CONTACT, y + CONTACT)
    return y - 0.06, y + CONTACT + 0.06


def mos(cell, x, y, w, l, bar, up=(False, False)):
    """One transistor with its diffusion's lower left corner at (x, y); the gate runs up to the bar at y + bar.

    up tells for the left and right column whether its met1 leaves upwards. Returns the centres of both contact
    columns and the met1 spans of their mcons.
    """
    width = SD + l + SD
    box(cell, "diff", x, y, x + width, y + w)
    box(cell, "poly", x + SD, y - 0.13, x + SD + l, y + bar)
    left, right = x + 0.06, x + SD + l + 0.06
    spans = [contact_column(cell, column, y, y + w, rising) for column, rising in zip((left, right), up)]
    return left + CONTACT / 2, right + CONTACT / 2, spans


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


def track_positions(nets, first, sign, local):
    """Track centres from first outwards; a local net's track keeps a free pitch to its neighbours."""
    positions, y = [], first
    for k, net in enumerate(nets):
        if k and (net in local or nets[k - 1] in local):
            y += sign * TRACK_PITCH
        positions.append(snap(y))
        y += sign * TRACK_PITCH
    return positions


def mos_row(cell, x, y, kind, units, top, bottom, rail, gap=0.6, local=(), slots=None, extend=None):
    """A row of transistors, one diffusion each, with the gates on a poly bar above them and met2 tracks.

    units: (device, left net, gate, right net); a unit whose three nets are the rail is a dummy, tied off with li.
    A unit of the same device as the one before it, whose left net is that one's right net, shares its diffusion.
    top, bottom: nets of the tracks above and below the row, nearest first. A diffusion strip runs to the track of
    its net, up where the net is in top only. With any strip running up, the active gates share one bar contacted at
    its ends only, and the dummies must stand at the row's ends. The tracks of local nets end at their outermost taps
    instead of the channel side, or reach the span that extend gives them. slots, a pair of {net: index} for top
    and bottom, lets nets share a track. A net of OVER with more than one unit in the row is joined in met2 over the
    diffusion, contacted at the top, and only its strip nearest the channel runs down to its track. Without strips
    running up, a gate whose net is in bottom only is contacted left of its unit and runs down to its track.
    Returns the tracks {net: [(y, x from, x to)]} and the outline.
    """
    sizes = [SIZE[device][1:3] for device, *_ in units]
    tallest = max(w for w, _ in sizes)
    bar = tallest + 0.35
    rising = set(top) - set(bottom)
    ends = any(net in rising for _, left, _, right in units for net in (left, right))
    bar_top = y + bar + 0.33
    if slots:
        top_y = {net: snap(bar_top + 0.8 + slots[0][net] * TRACK_PITCH) for net in top}
        bottom_y = {net: snap(y - 0.7 - slots[1][net] * TRACK_PITCH) for net in bottom}
    else:
        top_y = dict(zip(top, track_positions(top, bar_top + 0.8, 1, local)))
        bottom_y = dict(zip(bottom, track_positions(bottom, y - 0.7, -1, local)))
    # a net named more than once takes its taps on its nearest track, and the others shield the nets beside them
    shields = []
    for nets, positions in ((top, top_y), (bottom, bottom_y)):
        if len(set(nets)) < len(nets):
            assert not slots, "a row with shields has tracks of its own"
            found = track_positions(nets, bar_top + 0.8, 1, local) if nets is top else \
                track_positions(nets, y - 0.7, -1, local)
            for k, (net, track) in enumerate(zip(nets, found)):
                if net in nets[:k]:
                    shields.append((net, track))
                else:
                    positions[net] = track
    dummy = [left == gate == right == rail for _, left, gate, right in units]
    shares = [k > 0 and not dummy[k] and not dummy[k - 1] and units[k - 1][0] == device and units[k - 1][3] == left
              for k, (device, left, _, _) in enumerate(units)]
    contacts = [net for (_, left, _, right), shared in zip(units, shares)
                for net in ([right] if shared else [left, right])]
    over = {net for net in OVER if contacts.count(net) > 1}
    joined = {}
    start, end = {}, {}

    def tap(at, net, track):
        via1(cell, at, track)
        start[net, track] = min(start.get((net, track), at), at)
        end[net, track] = max(end.get((net, track), at), at)

    down = {gate for (_, _, gate, _), is_dummy in zip(units, dummy) if not is_dummy and gate not in top}
    cursor, groups, placed = x, [], []
    for k, ((device, left, gate, right), (w, l)) in enumerate(zip(units, sizes)):
        if ends and k and dummy[k] != dummy[k - 1]:
            cursor += 1.4 - gap
        if not ends and k and not dummy[k] and gate in down and units[k - 1][2] != gate:
            cursor += 1.4 - gap
        if shares[k]:
            cursor -= SD + gap
        width = SD + l + SD
        placed.append((cursor, width))
        if groups and groups[-1][0] == gate and not dummy[k] and not groups[-1][3]:
            groups[-1][2] = cursor + width
        else:
            groups.append([gate, cursor, cursor + width, dummy[k]])
        up = [(net in rising or net in over) and not dummy[k] for net in (left, right)]
        left_x, right_x, spans = mos(cell, cursor, y, w, l, bar, up)
        if SIZE[device][0].endswith("lvt"):
            box(cell, "lvtn", cursor - gap / 2, y - 0.18, cursor + width + gap / 2, y + w + 0.18)
        for column, net, rises, (low, high) in zip((left_x, right_x), (left, right), up, spans):
            if net in SHARED:
                box(cell, "met1", column - 0.145, low, column + 0.145, high)
                continue
            if net in over:
                via1(cell, column, (low + high) / 2)
                joined.setdefault(net, []).append((column, (low + high) / 2, high))
                continue
            if rises:
                track = top_y[net]
                box(cell, "met1", column - 0.145, low, column + 0.145, track + 0.16)
            else:
                track = bottom_y[net]
                box(cell, "met1", column - 0.145, track - 0.16, column + 0.145, high)
            tap(column, net, track)
        if dummy[k]:
            box(cell, "li", cursor + 0.06, y + 0.2, cursor + 0.23, y + bar + 0.28)
            box(cell, "li", cursor + SD + l + 0.06, y + 0.2, cursor + SD + l + 0.23, y + bar + 0.28)
            box(cell, "li", cursor + 0.06, y + bar + 0.05, cursor + SD + l + 0.23, y + bar + 0.28)
        cursor += width + gap
    right_edge = cursor - gap
    for net, columns in joined.items():
        assert len({snap(middle) for _, middle, _ in columns}) == 1, f"{net} is contacted at more than one height"
        xs = [column for column, _, _ in columns]
        middle = columns[0][1]
        box(cell, "met2", min(xs) - 0.16, middle - 0.13, max(xs) + 0.16, middle + 0.13)
        column, _, high = max(columns)
        track = bottom_y[net]
        box(cell, "met1", column - 0.145, track - 0.16, column + 0.145, high)
        tap(column, net, track)
    for gate, x0, x1, is_dummy in groups:
        if is_dummy or not ends:
            if x1 - x0 < 0.33:
                middle = (x0 + x1) / 2
                x0, x1 = middle - 0.165, middle + 0.165
            if not is_dummy and gate in down:
                box(cell, "poly", x0 - 0.75, y + bar, x1, y + bar + 0.33)
                pad_contact(cell, x0 - 0.55, y + bar)
                box(cell, "met1", x0 - 0.695, bottom_y[gate] - 0.16, x0 - 0.405, y + bar + 0.31)
                tap(x0 - 0.55, gate, bottom_y[gate])
                continue
            _, m1_low, _ = gate_bar(cell, x0, x1, y + bar)
            if not is_dummy:
                track = top_y[gate]
                box(cell, "met1", m1_low, y + bar + 0.02, m1_low + 0.29, track + 0.16)
                tap(m1_low + 0.145, gate, track)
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
                tap(middle, gate, top_y[gate])
            else:
                box(cell, "met1", middle - 0.145, bottom_y[gate] - 0.16, middle + 0.145, y + bar + 0.31)
                tap(middle, gate, bottom_y[gate])
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x - 0.125, y - 0.125, right_edge + 0.125, y + tallest + 0.125)
    lowest = min(list(bottom_y.values()) + [track for _, track in shields]) - TRACK / 2
    highest = max(list(top_y.values()) + [track for _, track in shields]) + TRACK / 2 if top_y else bar_top
    outline = (x - 1.6, lowest - 0.8, right_edge + 1.6, highest + 0.7)
    guard_ring(cell, *outline, kind)
    box(cell, "met1", x - 0.9, outline[1] + 0.06, x - 0.61, bottom_y[rail] + 0.16)
    tap(x - 0.755, rail, bottom_y[rail])
    tracks = {}
    for net, track in list(top_y.items()) + list(bottom_y.items()):
        # a track runs from its first tap to the channel side; shields without taps run the whole row
        low, high = start.get((net, track), x - 0.8) - 0.2, right_edge + 0.5
        if net in local:
            high = end[net, track] + 0.2
        if extend and net in extend:
            low, high = min(low, extend[net][0]), max(high, extend[net][1])
        box(cell, "met2", low, track - TRACK / 2, high, track + TRACK / 2)
        tracks.setdefault(net, []).append((track, low, high))
    for net, track in shields:
        box(cell, "met2", x - 1.0, track - TRACK / 2, right_edge + 0.5, track + TRACK / 2)
        tracks[net].append((track, x - 1.0, right_edge + 0.5))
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
    """MIM capacitor with its capm's lower left corner at (x, y): capm and a via3 pad at the centre.

    Magic adds about 1 fF/um2 of met4 to met3 capacitance over the capm, so the top plate is contacted in one pad at
    the centre and the callers lead it out in thin met4. Returns the pad's x.
    """
    box(cell, "capm", x, y, x + w, y + l)
    cx, cy = snap(x + w / 2), snap(y + l / 2)
    box(cell, "met4", cx - 0.6, cy - 0.6, cx + 0.6, cy + 0.6)
    for vx in (cx - 0.4, cx + 0.2):
        for vy in (cy - 0.4, cy + 0.2):
            box(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)
    return [cx]


def mim_array(cell, x, y, w, l, columns, rows, nets, plate_net="vss", gap=2.0):
    """MIM units on a grid, those of nets inside a ring of dummies. nets maps (column, row) to (top, bottom).

    Every top plate of nets is joined in met4, and the dummies sit on the common bottom plate with their top plate
    tied to it. A unit with a bottom of its own gets its own plate, led out in met2. Returns the terminals
    (net, x, y), each a via stack down to met1 above the array.
    """
    pitch_x, pitch_y = w + gap, l + gap
    outline = (x - gap, y - gap, x + columns * pitch_x, y + rows * pitch_y)
    above = outline[3] + 1.6
    terminals = []
    separate = []
    for column in range(columns):
        for row in range(rows):
            ux, uy = x + column * pitch_x, y + row * pitch_y
            columns_m4 = mim(cell, ux, uy, w, l)
            if (column, row) in nets:
                top, bottom = nets[column, row]
                if (column + 1, row) in nets:
                    box(cell, "met4", ux + w / 2, uy + l / 2 - 0.15, ux + pitch_x + w / 2, uy + l / 2 + 0.15)
                if (column, row + 1) in nets and (column - 1, row + 1) not in nets:
                    box(cell, "met4", ux + w / 2 - 0.15, uy + l / 2, ux + w / 2 + 0.15, uy + pitch_y + l / 2)
                if bottom != plate_net:
                    separate.append((ux, uy, bottom))
                continue
            # dummy top plate down to the shared plate outside the array
            if row in (0, rows - 1) or column not in (0, columns - 1):
                # an inner dummy goes down to the plate in the gap below it
                cx = min(columns_m4, key=lambda value: abs(value - ux - w / 2))
                cy = uy + l + gap / 2 if row == rows - 1 else uy - gap / 2
                box(cell, "met4", cx - 0.25, min(cy, uy + l / 2), cx + 0.25, max(cy, uy + l / 2))
            else:
                cx, cy = (ux - gap / 2 if column == 0 else ux + w + gap / 2), uy + l / 2
                box(cell, "met4", min(cx, ux + w / 2), cy - 0.3, max(cx, ux + w / 2), cy + 0.3)
            via3(cell, cx, cy)

    # common top plate out through the gap right of the first unit of the top row of nets
    column, row = min(key for key in nets if key[1] == max(r for _, r in nets))
    ux, uy = x + column * pitch_x, y + row * pitch_y
    exit_x = ux + w + gap / 2
    box(cell, "met4", ux + w / 2, uy + l / 2 - 0.3, exit_x + 0.3, uy + l / 2 + 0.3)
    box(cell, "met4", exit_x - 0.3, uy + l / 2, exit_x + 0.3, above + 0.25)
    stack(cell, exit_x, above, 4)
    terminals.append((nets[column, row][0], exit_x, above))

    # own plates: extended up by 0.66 for a via2, then met2 up beside the units
    plate = gdstk.rectangle(outline[:2], outline[2:])
    holes = [gdstk.rectangle((ux - 1.34, uy - 1.34), (ux + w + 1.34, uy + l + 1.86)) for ux, uy, _ in separate]
    for shape in gdstk.boolean(plate, holes, "not", layer=LAYERS["met3"][0], datatype=LAYERS["met3"][1]):
        cell.add(shape)
    for ux, uy, net in separate:
        box(cell, "met3", ux - 0.14, uy - 0.14, ux + w + 0.14, uy + l + 0.66)
        riser = ux + 1.0
        via2(cell, riser, uy + l + 0.4)
        box(cell, "met2", riser - 0.15, uy + l + 0.4, riser + 0.15, above)
        via1(cell, riser, above)
        terminals.append((net, riser, above))

    corner_x, corner_y = outline[0] + 1.0, outline[3] - 0.6
    via2(cell, corner_x, corner_y)
    box(cell, "met2", corner_x - 0.15, corner_y, corner_x + 0.15, above)
    via1(cell, corner_x, above)
    terminals.append((plate_net, corner_x, above))
    return terminals, outline


def decap(cell, x, y, w, l, top, bottom):
    """One MIM capacitor on its own plate with both terminals led up to met1; returns the terminals and outline."""
    strap = mim(cell, x, y, w, l)[-1]
    box(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 1.0)
    via2(cell, x + 0.3, y + l + 0.6)
    via1(cell, x + 0.3, y + l + 0.6)
    box(cell, "met4", strap - 0.25, y + l / 2, strap + 0.25, y + l + 2.6)
    stack(cell, strap, y + l + 2.6, 4)
    return [(bottom, x + 0.3, y + l + 0.6), (top, strap, y + l + 2.6)], (x - 0.14, y - 0.14, x + w + 0.14, y + l + 2.85)


# core

def n_dummy(device):
    return (device, "vss", "vss", "vss")


def string(device, name, drain, mirrored=False):
    """Two units of a device in series from vdd to its drain, sharing the diffusion of the node between them, which
    has no tap or track (SHARED)."""
    middle = f"{device}{name}"
    units = [(device, "vdd", "vbp", middle), (device, middle, "vbp", drain)]
    return [(unit, right, gate, left) for unit, left, gate, right in reversed(units)] if mirrored else units


def p_dummy(device):
    return (device, "vdd", "vdd", "vdd")


# rows from the top: kind, units (device, left, gate, right), tracks above, tracks below, rail
ROWS = [
    ("p", [p_dummy("ma3"), ("ma3", "vdd", "na", "na"), ("ma4", "vbp_amp", "na", "vdd"), p_dummy("ma4")],
     ["na"],
     ["vdd", "na", "vbp_amp"],
     "vdd"),
    # buffer: sources, p switches, n switches and n sources, each stage at the same place in every row
    ("p", [p_dummy("p1"), ("mtl", "vdd", "vbp", "te"), ("pt1", "tm", "vbp", "tsw"), ("p5s", "vdd", "vbp", "bp5"),
           ("p3s", "bp3", "vbp", "vdd"), ("p4s", "vdd", "vbp", "bp4"), ("p6s", "bp6", "vbp", "vdd"),
           ("p2s", "vdd", "vbp", "bp2"), ("p1s", "bp1", "vbp", "vdd"), ("mld", "vdd", "vbp", "cmpo"),
           ("p7s", "bp7", "vbp", "vdd"), p_dummy("p1")],
     ["vbp"],
     ["vdd", "te", "tm", "tsw", "bp5", "bp3", "bp4", "bp6", "bp2", "bp1", "cmpo", "bp7"],
     "vdd"),
    ("p", [p_dummy("p1"), ("pt2", "vdd", "clk", "tsw"), ("p5b", "bp5", "te", "hold"), ("p5a", "hold", "rst", "bp5"),
           ("p3b", "bp3", "hold", "rst"), ("p3a", "rst", "s2", "bp3"), ("p4", "clk", "rst", "bp4"),
           ("p6", "bp6", "clk", "rsw"), ("p2", "s2", "s1", "bp2"), ("p1", "bp1", "cmpo", "s1"),
           ("p7", "bp7", "clk", "cmpo"), p_dummy("p1")],
     ["te", "rst", "hold", "s2", "s1", "clk", "cmpo"],
     ["vdd", "tsw", "bp5", "hold", "bp3", "rst", "bp4", "bp6", "s2", "bp2", "bp1", "s1", "clk", "rsw", "bp7",
      "cmpo"],
     "vdd"),
    ("n", [n_dummy("n1"), ("ntr", "vss", "clk", "tm"), ("mt", "te", "tm", "vss"), ("n5b", "bn5", "te", "n5m"),
           ("n5a", "n5m", "rst", "hold"), ("n3b", "bn3", "hold", "n3m"), ("n3a", "n3m", "s2", "rst"),
           ("n4", "clk", "rst", "bn4"), ("n6", "bn6", "clk", "rsw"), ("n2", "s2", "s1", "bn2"),
           ("n1", "bn1", "cmpo", "s1"), n_dummy("n1")],
     ["tm", "te", "rst", "hold", "s2", "s1", "clk", "cmpo"],
     ["vss", "tm", "te", "bn5", "n5m", "hold", "bn3", "n3m", "rst", "bn4", "bn6", "s2", "bn2", "bn1", "s1", "clk",
      "rsw"],
     "vss"),
    # n sources in two fingers of 8 um around a shared drain, so the row is half as tall
    ("n", [n_dummy("n1"), ("n5s", "vss", "vbn", "bn5"), ("n5s", "bn5", "vbn", "vss"), ("n3s", "vss", "vbn", "bn3"),
           ("n3s", "bn3", "vbn", "vss"), ("n4s", "vss", "vbn", "bn4"), ("n4s", "bn4", "vbn", "vss"),
           ("n6s", "vss", "vbn", "bn6"), ("n6s", "bn6", "vbn", "vss"), ("n2s", "vss", "vbn", "bn2"),
           ("n2s", "bn2", "vbn", "vss"), ("n1s", "bn1", "vbn", "vss"), n_dummy("n1")],
     ["bn5", "bn3", "bn4", "bn6", "bn2", "bn1"],
     ["vss", "vbn"],
     "vss"),
    ("n", [n_dummy("m2"), ("m1", "vss", "vbn", "vbn")] + [("m2", "rtop", "vbn", "n2")] * 4
     + [("m6", "vint", "vbn", "voutp"), ("m6", "voutp", "vbn", "vint")] * 8
     + [("m2", "n2", "vbn", "rtop")] * 4 + [n_dummy("m2")],
     ["vss", "rtop", "vss", "n2", "vss", "vbn"],
     ["voutp", "vint", "vss"],
     "vss"),
    # comparator and switches alone, with the gate of mcs taken down, so that the row between m6 and the m5 strings
    # stays low and voutp has no track above it
    ("n", [n_dummy("mrst"), ("mrst", "vss", "rsw", "vint"), ("mrst", "vint", "rsw", "vss"),
           ("mclamp", "vss", "rsw", "voutp"), ("mcs", "vss", "voutp", "cmpo"), n_dummy("mcs")],
     ["rsw"],
     ["voutp", "cmpo", "vss", "vint"],
     "vss"),
    # strings of two units in two rows, m3 and m4 crossed between them about the m5 strings, which sit at the channel
    # end with their voutp drains one above the other, under the m6 row, so that the voutp links are short
    ("p", [p_dummy("ma3"), *string("m3", "a", "vg"), *string("m4", "a", "n2"), *string("m5", "a", "voutp"),
           *string("m5", "b", "voutp", True), p_dummy("ma3")],
     ["voutp"],
     ["vdd", "vss", "vg", "vss", "n2", "vss", "vbp"],
     "vdd"),
    ("p", [p_dummy("ma3"), *string("m4", "b", "n2"), *string("m3", "b", "vg"), *string("m5", "c", "voutp"),
           *string("m5", "d", "voutp", True), p_dummy("ma3")],
     ["voutp"],
     ["vdd", "vss", "vg", "vss", "n2", "vss", "vbp"],
     "vdd"),
    ("n", [n_dummy("mg"), ("mg", "vbn", "vg", "vg"), ("mr", "vbn", "vg", "n2"), ("ma1", "vss", "vbn", "vbp_amp"),
           ("ma2", "na", "n2", "vss"), n_dummy("ma2")],
     ["vg", "vbn", "vss", "n2", "vss"],
     ["vss", "vbp_amp", "na", "vg", "vbn", "vss", "n2", "vss"],
     "vss"),
    # start-up and dead-reference detector at the foot of the rows, next to cs and away from voutp, vint, rtop and n2,
    # with the taps of the nets that have columns near the channel
    ("p", [p_dummy("ma3"), ("msi1", "vbn", "s", "si1"), ("msi2", "si1", "vss", "si2"), ("msi3", "si2", "vss", "si3"),
           ("msi4", "si3", "vss", "vdd"), ("msc", "vdd", "vbp", "s"), p_dummy("ma3")],
     ["vss", "s", "vbp"],
     ["vdd", "s", "si1", "si2", "si3", "vbn"],
     "vdd"),
    ("p", [p_dummy("ma3"), ("mba", "vdd", "ba", "ba"), ("mbb", "ba", "bb", "bb"), ("mfp", "vdd", "sense", "fire"),
           ("mdp", "vdd", "vbp", "sense"), p_dummy("ma3")],
     ["ba", "bb", "sense", "vbp"],
     ["vdd", "ba", "bb", "fire", "sense"],
     "vdd"),
    ("n", [n_dummy("mseg"), ("mseg", "cbot", "cr", "vss"), ("mseg", "vss", "cr", "cbot"), ("mds", "s", "fire", "vss"),
           ("mkd", "s", "kick", "vss"), ("mkl", "kick", "vbn", "vss"), ("mpd", "vbp", "fire", "pull"), ("mpl", "pull", "vbn", "vss"), ("mdn", "vss", "vbn", "sense"),
           ("mbn", "bb", "bb", "vss"), ("mab", "vss", "bb", "sense"), ("mfn", "vss", "sense", "fire"), n_dummy("mds")],
     ["cr", "fire", "vbn", "bb", "sense"],
     ["vss", "cbot", "s", "vbp", "pull", "sense", "bb", "fire", "kick"],
     "vss"),
]

# the middle nodes of the strings, which have no track and are joined by their shared diffusion alone
SHARED = {net for _, units, above, below, _ in ROWS for _, left, _, right in units for net in (left, right)
          if net not in above + below}

# channel columns from the rows outwards, for the nets that have them; n2 and vbn between vss shields
COLUMNS = ["cmpo", "rsw", "clk", "vss", "vint", "vss", "n2", "vss", "vbn", "vss", "vdd", "vbp"]
# voutp stays off the channel: links in met4 join its row tracks where the rows overlap
LOCAL = {"voutp"}
# vint is joined over the m6 row, so that its track does not run beside the voutp track
OVER = {"vint"}
# nets of the buffer joined in met3 within its rows and never in the channel, clk too since it leaves the core
BUFFER = {"s1", "s2", "rst", "hold", "te", "tm", "tsw", "n3m", "n5m", "clk"}
BUFFER |= {f"b{side}{stage}" for side in "pn" for stage in range(1, 7)} | {"bp7"}
# nets of the detector joined in met3 within its two rows, so that they cross no column of the channel
DETECTOR = {"ba", "bb", "sense", "fire"}
# the buffer's nets, those between it and the comparator rows, and the detector's
LINKED = BUFFER | {"cmpo", "rsw"} | DETECTOR
PORTS = ["vdd", "vss", "rtop", "vbp_amp", "vbp", "cr", "clk"]
COLUMN_PITCH = 1.0

# wiring budget in fF: net as extracted, other net (None for the total), limit
BUDGET = [("voutp", None, 10.0), ("voutp", "rtop", 0.05), ("voutp", "vbn", None),
          ("vint", None, None), ("vint", "rtop", None), ("vint", "vbn", None),
          ("cmpo", None, 8.0), ("rsw", None, 8.0), ("clk", None, None)]
# the extraction names nets inside buf after the schematic, where the source nodes are p1 and n1, not bp1 and bn1;
# rst is a net of the core itself
BUDGET += [(net if net == "rst" else f"xbuf_{net.removeprefix('b')}", None, 5.0) for net in sorted(BUFFER - set(PORTS))]
# how far a voutp track may run along its row to meet the one above
REACH = 13.0


# cint units in the outer rows and the range segment at both ends of the middle row, so both share the centre, which
# is a dummy
CINT = {(column, row): ("vint", "vss", "cint") for column in (1, 2, 3) for row in (1, 3)}
CINT[1, 2] = ("vint", "cbot", "csega")
CINT[3, 2] = ("vint", "cbot", "csegb")
DECAPS = [("cd", "vbp", "vdd"), ("cdn", "vbn", "vss"), ("cs", "s", "vss"), ("ck", "kick", "vdd")]
# the timer capacitor sits left of the buffer's n switch row: name, top net, bottom net, row
BESIDE = [("ct", "tm", "vss", 3)]


def check_table():
    """Every device of the table is placed as often as it has units; dummies are not counted."""
    placed = {}
    for _, units, *_ in ROWS:
        for device, left, gate, right in units:
            if not left == gate == right:
                placed[device] = placed.get(device, 0) + 1
    for _, _, device in CINT.values():
        placed[device] = placed.get(device, 0) + 1
    for device, *_ in DECAPS + BESIDE:
        placed[device] = placed.get(device, 0) + 1
    wanted = {name: units for name, (_, _, _, units) in SIZE.items()}
    assert placed == wanted, f"placed {placed}, table {wanted}"


def pack(nets, spans):
    """Track index of each net, nearest first, on the first track where its span keeps clear of the others."""
    slots, taken = {}, []
    for net in nets:
        low, high = spans[net]
        for index, found in enumerate(taken):
            if all(high + 0.6 < other_low or low > other_high + 0.6 for other_low, other_high in found):
                break
        else:
            index = len(taken)
            taken.append([])
        taken[index].append((low, high))
        slots[net] = index
    return slots


def plan_links(trials, shifts):
    """x of the met3 link of each buffer net with more than one track, and the spans that its tracks must reach.

    A link stays inside the widest row that it crosses and keeps a pitch from the links that share its height, counted
    in the track groups above and below each row.
    """
    extend = [{} for _ in trials]
    links = {}
    pieces = {net: [(2 * index + (y < 0), low + shift, high + shift)
                    for index, ((found, _), shift) in enumerate(zip(trials, shifts))
                    for y, low, high in found.get(net, [])] for net in LINKED}
    pieces = {net: found for net, found in pieces.items() if len(found) > 1}
    # the voutp links land on its short tracks, so other links keep clear of them over the rows of voutp
    voutp_rows = [index for index, (found, _) in enumerate(trials) if LOCAL & set(found)]
    short = sorted((low + shifts[index], high + shifts[index]) for index in voutp_rows
                   for net in LOCAL for _, low, high in trials[index][0][net])[:-1]
    keepout = [(low - 0.9, high + 0.9) for low, high in short] if voutp_rows else []
    voutp_groups = (2 * min(voutp_rows), 2 * max(voutp_rows) + 1) if voutp_rows else (0, -1)

    # links over most rows first, while there is room
    order = sorted(pieces, key=lambda net: (min(group for group, *_ in pieces[net])
                                            - max(group for group, *_ in pieces[net]), net))
    for net in order:
        first, last = min(group for group, *_ in pieces[net]), max(group for group, *_ in pieces[net])
        crossed = range(first // 2, last // 2 + 1)
        # beside a narrow row is free, but not beside a row with a capacitor at its side
        edges = [trials[index][1][0] + shifts[index] for index in crossed]
        beside = [trials[index][1][0] + shifts[index] for *_, index in BESIDE if index in crossed]
        left = max([min(edges)] + beside) + 1.0
        # a row moved off the channel runs its tracks out to it, so its right edge is no bound
        right = max(trials[index][1][2] + shifts[index] for index in crossed) - 1.0
        centres = sorted((low + high) / 2 for _, low, high in pieces[net])
        wanted = min(max(centres[len(centres) // 2], left), right)
        candidates = sorted((snap(wanted + 0.8 * step) for step in range(-40, 41)), key=lambda x: abs(x - wanted))
        for x in candidates:
            clear = all(abs(x - other) >= 0.8 or other_last < first or other_first > last
                        for other, other_first, other_last in links.values())
            clear &= last < voutp_groups[0] or first > voutp_groups[1] or all(
                not low <= x <= high for low, high in keepout)
            if left <= x <= right and clear:
                break
        else:
            raise AssertionError(f"no room for the link of {net}")
        links[net] = (x, first, last)
        for group, _, _ in pieces[net]:
            index = group // 2
            low, high = extend[index].get(net, (float("inf"), float("-inf")))
            extend[index][net] = (min(low, x - shifts[index] - 0.3), max(high, x - shifts[index] + 0.3))
    return links, extend


def core(library):
    check_table()
    once = [net for _, _, above, below, _ in ROWS for net in above + below]
    capacitor_nets = {net for nets in CINT.values() for net in nets[:2]}
    capacitor_nets |= {net for _, *nets in DECAPS for net in nets} | {net for _, top_net, bottom_net, _ in BESIDE
                                                                      for net in (top_net, bottom_net)}
    top = library.new_cell("core")
    tracks = []
    ceiling = 0.0
    rows = []

    # nets of one track, and the buffer's own, end at their last tap and share tracks where their spans leave room
    local, trials = [], []
    for kind, units, above, below, rail in ROWS:
        nets = set(above + below)
        if LOCAL & nets:
            local.append(LOCAL | (LINKED & nets))
        else:
            inner = {net for net in nets if once.count(net) == 1} - set(PORTS) - capacitor_nets
            local.append((inner | (LINKED & nets)) - (set(PORTS) - LINKED))
        trials.append(mos_row(gdstk.Cell("trial"), 0, 0, kind, units, above, below, rail, local=local[-1]))
    channel = max(outline[2] for _, outline in trials) + 2.0
    shifts = [channel - 2.0 - outline[2] for _, outline in trials]

    # a row whose voutp taps all lie beyond the end of the longest voutp track moves left, under its last tap
    spans = [(index, low + shifts[index], high + shifts[index]) for index, (found, _) in enumerate(trials)
             for net in LOCAL for _, low, high in found.get(net, [])]
    if spans:
        _, _, spine_end = max(spans, key=lambda span: span[2] - span[1])
        for index in {index for index, _, _ in spans}:
            low = min(span[1] for span in spans if span[0] == index)
            if low > spine_end - 0.4:
                shifts[index] = snap(shifts[index] - (low - spine_end + 0.4))
    links, extend = plan_links(trials, shifts)
    for _, top_net, _, index in BESIDE:
        low, high = extend[index].get(top_net, (0.0, 0.0))
        extend[index][top_net] = (min(low, trials[index][1][0]), high)

    drawn = []
    for index, ((kind, units, above, below, rail), (trial, _)) in enumerate(zip(ROWS, trials)):
        cell = library.new_cell(f"core_row{index}")
        if LOCAL & set(above + below) or len(set(above)) < len(above) or len(set(below)) < len(below):
            drawn.append((cell, *mos_row(cell, 0, 0, kind, units, above, below, rail, local=local[index],
                                         extend=extend[index])))
            continue
        spans = ({}, {})
        for net, found in trial.items():
            for y, low, high in found:
                reached = extend[index].get(net, (low, high))
                spans[y < 0][net] = (min(low, reached[0]), max(high, reached[1]))
        slots = (pack(above, spans[0]), pack(below, spans[1]))
        drawn.append((cell, *mos_row(cell, 0, 0, kind, units, above, below, rail, local=local[index], slots=slots,
                                     extend=extend[index])))

    # rows flush right against the channel; two p rows keep their wells apart
    kinds = [kind for kind, *_ in ROWS]
    for index, ((cell, row_tracks, outline), dx) in enumerate(zip(drawn, shifts)):
        if index:
            ceiling -= WELL_GAP if kinds[index - 1] == kinds[index] == "p" else ROW_GAP
        dy = ceiling - outline[3]
        top.add(gdstk.Reference(cell, (dx, dy)))
        outline = (outline[0] + dx, outline[1] + dy, outline[2] + dx, outline[3] + dy)
        rows.append((row_tracks, outline, dy, dx))
        ceiling = outline[1]
    ceiling -= WELL_GAP

    # a net gets a column where it has more than one track or reaches a capacitor
    places = {}
    for _, row_tracks, _ in drawn:
        for net, found in row_tracks.items():
            places[net] = places.get(net, 0) + len(found)
    for net in LINKED:
        places.pop(net, None)
    for top_net, bottom_net, _ in CINT.values():
        places[top_net] = places[bottom_net] = 2
    for _, top_net, bottom_net in DECAPS:
        places[top_net] = places[bottom_net] = 2
    wanted = [net for net, count in places.items() if count > 1 and net not in LOCAL]
    order = [net for net in COLUMNS if net in wanted] + sorted(set(wanted) - set(COLUMNS))
    columns = [(net, channel + k * COLUMN_PITCH) for k, net in enumerate(order)]
    reach = {net: max(x for name, x in columns if name == net) for net, _ in columns}

    # capacitors below the bus lines
    caps_top = ceiling - 14.0
    cint = SIZE["cint"]
    assert SIZE["csega"][1:3] == SIZE["csegb"][1:3] == cint[1:3], "the range segment is two units of the Cint array"
    terminals, outline = mim_array(top, 2.0, 0, cint[1], cint[2], 5, 5,
                                   {key: nets[:2] for key, nets in CINT.items()})
    cursor = outline[2] + 4.0
    for name, top_net, bottom_net in DECAPS:
        _, w, l, _ = SIZE[name]
        found, box_outline = decap(top, cursor + 0.14, outline[3] - l - 2.0, w, l, top_net, bottom_net)
        terminals += found
        cursor = box_outline[2] + 4.0
    lift = caps_top - max(y for _, _, y in terminals)
    for shape in list(top.polygons):
        shape.translate(0, lift)
    terminals = [(net, x, y + lift) for net, x, y in terminals]

    # bus lines from the capacitors to the channel
    for k, (net, x, y) in enumerate(sorted(terminals, key=lambda item: item[1])):
        line = snap(ceiling - 1.5 - k * 0.8)
        box(top, "met1", x - 0.145, y, x + 0.145, line + 0.16)
        via1(top, x, line)
        box(top, "met2", min(x, reach[net]) - 0.3, line - TRACK / 2, max(x, reach[net]) + 0.3, line + TRACK / 2)
        tracks.append((net, line))

    # row tracks out to the channel
    for row_tracks, outline, offset, _ in rows:
        for net, found in row_tracks.items():
            for y, _, _ in found:
                if net in reach:
                    box(top, "met2", outline[2] - 1.2, y + offset - TRACK / 2, reach[net] + 0.3, y + offset + TRACK / 2)
                    tracks.append((net, y + offset))
                elif net in PORTS and net not in links:
                    label(top, "met2", net, outline[2] - 1.4, y + offset)

    # local nets: each track joins the nearest one above within reach, else the longest, inside its ends, in met4
    # since it crosses met2 tracks at a quarter of met3's overlap
    for net in LOCAL:
        spans = sorted(((y + offset, low + dx, high + dx) for row_tracks, _, offset, dx in rows
                        for y, low, high in row_tracks.get(net, [])), reverse=True)
        spine = max(spans, key=lambda span: span[2] - span[1])
        for k, (y, low, high) in enumerate(spans):
            if (y, low, high) == spine:
                continue
            middle = snap((low + high) / 2)
            above = [span for span in spans[:k] if span[1] - REACH <= middle <= span[2] + REACH]
            target = above[-1] if above else spine
            x = min(max(middle, target[1] + 0.2), target[2] - 0.2)
            assert abs(x - middle) <= REACH, f"{net} track at {y} is out of reach"
            box(top, "met2", min(x, middle) - 0.2, y - TRACK / 2, max(x, middle) + 0.2, y + TRACK / 2)
            box(top, "met4", x - 0.15, y, x + 0.15, target[0])
            for end in (y, target[0]):
                via2(top, x, end)
                via3(top, x, end)

    # capacitors beside a row: top plate to the row's lowest track of its net, bottom plate to the rail
    for name, top_net, bottom_net, index in BESIDE:
        row_tracks, outline, offset, dx = rows[index]
        rail_y, rail_low, _ = row_tracks[bottom_net][0]
        below = [track for track in row_tracks[top_net] if track[0] < rail_y]
        top_y, top_low, _ = max(below)
        rail_y, rail_low, top_y, top_low = rail_y + offset, rail_low + dx, top_y + offset, top_low + dx
        _, w, l, _ = SIZE[name]
        x, y = snap(outline[0] - 4.0 - w), snap(top_y - 2.0 - l)
        mim(top, x, y, w, l)
        box(top, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        box(top, "met3", x - 0.14, y, x + 0.36, rail_y + 0.25)
        via2(top, x + 0.11, rail_y)
        box(top, "met2", x - 0.1, rail_y - TRACK / 2, rail_low + 0.3, rail_y + TRACK / 2)
        strap = snap(x + w / 2 + 0.4)
        box(top, "met4", strap - 0.15, y + l / 2, strap + 0.15, top_y + 0.25)
        via3(top, strap, top_y)
        via2(top, strap, top_y)
        box(top, "met2", strap - 0.2, top_y - TRACK / 2, top_low + 0.3, top_y + TRACK / 2)

    # buffer links
    for net, (x, _, _) in links.items():
        ys = [y + offset for row_tracks, _, offset, _ in rows for y, _, _ in row_tracks.get(net, [])]
        box(top, "met3", x - 0.15, min(ys), x + 0.15, max(ys))
        for y in ys:
            via2(top, x, y)
        if net in PORTS:
            label(top, "met3", net, x, max(ys))

    # columns
    for net, x in columns:
        ys = [y for name, y in tracks if name == net]
        assert ys, f"column {net} has no tap"
        box(top, "met3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
        for y in ys:
            via2(top, x, y)
        if net in PORTS and x == reach[net]:
            label(top, "met3", net, x, max(ys))
    return top


# extracted capacitance

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def wiring(netlist):
    """Capacitors of an extracted netlist: ({net: total F}, {(net, net): F}) over C elements only."""
    total, between = {}, {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"short capacitor line: {line}")
        a, b, value = fields[1], fields[2], spice_number(fields[3])
        for net in (a, b):
            total[net] = total.get(net, 0.0) + value
        key = tuple(sorted((a, b)))
        between[key] = between.get(key, 0.0) + value
    return total, between


def budget_table(netlist):
    """Rows (net, other, fF, limit, verdict) of BUDGET; a net that the netlist lacks is an error."""
    total, between = wiring(netlist)
    rows = []
    for net, other, limit in BUDGET:
        for name in (net, other):
            if name is not None and name not in total:
                raise ValueError(f"{name} has no capacitance in {netlist}")
        value = 1e15 * (total[net] if other is None else between.get(tuple(sorted((net, other))), 0.0))
        verdict = "" if limit is None else ("met" if value <= limit else "missed")
        rows.append((net, other or "all", value, limit, verdict))
    return rows


# picture

COLOURS = [("nwell", "#d0d0d0"), ("diff", "#3a9a3a"), ("tap", "#7a7a2a"), ("poly", "#d03030"), ("li", "#8060c0"),
           ("met1", "#3060d0"), ("met2", "#d040d0"), ("met3", "#30b0b0"), ("capm", "#c09030"), ("met4", "#e0e060")]


def picture(cell, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = cell.copy("picture").flatten()
    figure, axes = plt.subplots(figsize=(8, 6.5), dpi=110)
    for layer, colour in COLOURS:
        number, datatype = LAYERS[layer]
        shapes = [shape.points for shape in flat.polygons if (shape.layer, shape.datatype) == (number, datatype)]
        fill = layer not in ("nwell", "met4", "capm")
        axes.add_collection(PolyCollection(shapes, facecolors=colour if fill else "none", edgecolors=colour,
                                           linewidths=0.3, alpha=0.55 if fill else 0.9, label=layer))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="lower right", fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/core.gds")
    parser.add_argument("--png", help="also draw the layout into this PNG")
    parser.add_argument("--extract", action="store_true",
                        help="extract with signoff and print the wiring of voutp, vint and the buffer's nets against the budget")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = core(library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        picture(top, args.png)
    if args.extract:
        netlist = Path("build/extracted/core.spice")
        netlist.unlink(missing_ok=True)
        subprocess.run(["signoff", "extract", "signoff/core.toml", "core"], check=True)
        missed = False
        print(f"{'net':10} {'to':5} {'fF':>8} {'limit':>6}")
        for net, other, value, limit, verdict in budget_table(netlist):
            print(f"{net:10} {other:5} {value:8.3f} {'' if limit is None else limit:>6} {verdict}")
            missed |= verdict == "missed"
        sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
