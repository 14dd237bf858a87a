"""Charge amplifier layout"""

import sys
from dataclasses import dataclass, field

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "urpm": (79, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
GRID = 0.005
PAD = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def via1(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def pad(cell, x, height):
    rect(cell, "met2", x - PAD / 2, height - PAD, x + PAD / 2, height)


@dataclass
class Module:
    """A placed part: its cell, its size, and a met2 pad at its top edge for each terminal"""
    cell: gdstk.Cell
    width: float
    height: float
    pins: dict = field(default_factory=dict)


# MOS arrays

MOS_SD = 0.34
MOS_SD_END = 0.265
MOS_TRACK = 0.3
MOS_TRACK_PITCH = 0.5
MOS_RING = 0.34
MOS_PAD_PITCH = 1.2
# Columns up to this width run on li alone, far from their neighbours, and the
# wider ones get met1 over the li. Met2 leaves each column at its outer end only.
MOS_LI_COLUMN = 7.0


def _mos_cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with as many square cuts as fit, centred on the grid, and return their extent"""
    step = size + space
    nx = max(int((x1 - x0 + space) / step + 1e-6), 0)
    ny = max(int((y1 - y0 + space) / step + 1e-6), 0)
    left = x0 + int((x1 - x0 - nx * step + space) / 2 / GRID + 1e-6) * GRID
    bottom = y0 + int((y1 - y0 - ny * step + space) / 2 / GRID + 1e-6) * GRID
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, left + i * step, bottom + j * step, left + i * step + size, bottom + j * step + size)
    return left, bottom, left + nx * step - space, bottom + ny * step - space


def _mos_gate_bar(cell, centres, l, stub, edge, sign, gap):
    """Poly, li and met1 strap across the gate ends on one side of the diffusion"""
    def span(near, far):
        return sorted((edge + sign * (gap + near), edge + sign * (gap + far)))

    first, last = centres[0], centres[-1]
    low, high = span(-0.05, 0.22)
    rect(cell, "poly", min(first - l / 2, first - 0.165), low, max(last + l / 2, last + 0.165), high)
    low, high = span(0, 0.17)
    for x in centres:
        rect(cell, "licon", x - 0.085, low, x + 0.085, high)
        rect(cell, "mcon", x - 0.085, low, x + 0.085, high)
    rect(cell, "li", first - 0.165, low, last + 0.165, high)
    low, high = span(-0.1, 0.27)
    rect(cell, "npc", first - 0.185, low, last + 0.185, high)
    low, high = span(-0.03, 0.26)
    rect(cell, "met1", stub - 0.16, low, last + 0.145, high)
    via1(cell, stub, (low + high) / 2)
    return (low + high) / 2


def mos(name, kind, w, l, rows, gate_both_sides=False):
    pmos = kind.startswith("pfet")
    cell = gdstk.Cell(name)
    pitch = snap(l + MOS_SD)
    edge = 0.18 if pmos else 0.125
    gate_gap = 0.235 if pmos else 0.19
    reach = gate_gap + 0.26
    ring_in = edge + MOS_RING

    # trunks, one pad each, and the ring's pad last
    tags = list(dict.fromkeys(tag for row in rows for tag, _ in row))
    nets = [f"{tag}.{end}" for tag in tags for end in ("D", "S", "G")]
    first_trunk = snap(ring_in + 0.55)
    trunk_x = {net: snap(first_trunk + k * MOS_PAD_PITCH) for k, net in enumerate(nets)}
    ring_pad_x = snap(first_trunk + len(nets) * MOS_PAD_PITCH)
    islands_x = trunk_x[nets[-1]] + 0.45

    # islands along x
    placed = []
    right = islands_x
    for row in rows:
        x = islands_x
        line = []
        for tag, nf in row:
            left_gate = snap(x + max(pitch, 0.76))
            right_gate = snap(left_gate + (nf - 1) * pitch + l)
            line.append((tag, nf, left_gate, right_gate))
            x = right_gate + pitch + 0.3
        placed.append(line)
        right = max(right, x - 0.3)
    width = snap(max(right + 0.5 + MOS_RING + edge, ring_pad_x + 0.85))

    # channel tracks, drains lowest and sources highest
    channels = []
    for index in range(len(rows) + 1):
        below = [tag for tag, *_ in placed[index - 1]] if index > 0 else []
        above = [tag for tag, *_ in placed[index]] if index < len(rows) else []
        gates_below = [f"{tag}.G" for tag in below] if gate_both_sides else []
        gates_above = [f"{tag}.G" for tag in above]
        order = [f"{tag}.D" for tag in below]
        order += [net for net in gates_below if net not in gates_above]
        order += [net for net in gates_below if net in gates_above]
        order += [net for net in gates_above if net not in gates_below]
        order += [f"{tag}.S" for tag in above]
        channels.append(list(dict.fromkeys(order)))

    # rows along y
    track_y = []
    row_y = []
    y = ring_in + 0.2
    for index, names in enumerate(channels):
        track_y.append({net: snap(y + MOS_TRACK / 2 + k * MOS_TRACK_PITCH) for k, net in enumerate(names)})
        y += MOS_TRACK + (len(names) - 1) * MOS_TRACK_PITCH
        if index < len(rows):
            row_y.append(snap(y + 0.2 + reach))
            y = row_y[-1] + w + (reach if gate_both_sides else 0.0) + 0.2
    height = snap(y + 0.3 + MOS_RING + edge)

    taps = {}

    def connect(channel, net, x, y_end, past=0.0):
        yt = track_y[channel][net]
        taps.setdefault((channel, net), []).append(x)
        via1(cell, x, yt)
        direction = 1 if y_end > yt else -1
        rect(cell, "met2", x - 0.13, yt - direction * 0.16, x + 0.13, y_end + direction * past)

    # islands
    implant = "psdm" if pmos else "nsdm"
    diffusions = []
    for index, line in enumerate(placed):
        bottom = row_y[index]
        top = bottom + w
        for tag, nf, left_gate, right_gate in line:
            gates = [snap(left_gate + k * pitch) for k in range(nf)]
            centres = [x + l / 2 for x in gates]
            diff_left = left_gate - MOS_SD_END
            diff_right = right_gate + MOS_SD_END
            rect(cell, "diff", diff_left, bottom, diff_right, top)
            rect(cell, implant, diff_left - 0.125, bottom - 0.125, diff_right + 0.125, top + 0.125)
            diffusions.append((diff_left, bottom, diff_right, top))

            # fingers and dummies
            for x in gates:
                rect(cell, "poly", x, bottom - gate_gap + 0.05, x + l, top + (gate_gap - 0.05 if gate_both_sides else 0.13))
            for x in (left_gate - pitch, right_gate + pitch - l):
                rect(cell, "poly", x, bottom - 0.13, x + l, top + 0.13)

            # gate straps
            stub = snap(left_gate - 0.6)
            connect(index, f"{tag}.G", stub, _mos_gate_bar(cell, centres, l, stub, bottom, -1, gate_gap), 0.16)
            if gate_both_sides:
                connect(index + 1, f"{tag}.G", stub, _mos_gate_bar(cell, centres, l, stub, top, 1, gate_gap), 0.16)

            # source and drain columns
            columns = [left_gate - 0.14]
            columns += [snap(gates[k] - MOS_SD / 2) for k in range(1, nf)]
            columns += [right_gate + 0.14]
            for k, x in enumerate(columns):
                cuts = _mos_cuts(cell, "licon", x - 0.085, bottom + 0.06, x + 0.085, top - 0.06, 0.17, 0.17)
                li_low, li_high = cuts[1] - 0.08, cuts[3] + 0.08
                rect(cell, "li", x - 0.085, li_low, x + 0.085, li_high)
                source = k % 2 == 0
                landing = (bottom, bottom + min(w, 0.75)) if source else (top - min(w, 0.75), top)
                metal = (bottom, top) if w > MOS_LI_COLUMN else landing
                rect(cell, "met1", x - 0.13, metal[0], x + 0.13, metal[1])
                _mos_cuts(cell, "mcon", x - 0.085, max(metal[0] + 0.06, li_low), x + 0.085,
                          min(metal[1] - 0.06, li_high), 0.17, 0.19)
                _mos_cuts(cell, "via1", x - 0.075, landing[0] + 0.085, x + 0.075, landing[1] - 0.085, 0.15, 0.17)
                if source:
                    connect(index, f"{tag}.S", x, landing[1])
                else:
                    connect(index + 1, f"{tag}.D", x, landing[0])

    # threshold implant
    if kind.endswith("lvt"):
        rect(cell, "lvtn", min(box[0] for box in diffusions) - 0.2, min(box[1] for box in diffusions) - 0.2,
             max(box[2] for box in diffusions) + 0.2, max(box[3] for box in diffusions) + 0.2)

    # tracks and trunks
    lowest = {}
    for (channel, net), xs in taps.items():
        yt = track_y[channel][net]
        x0 = min(xs + [trunk_x[net]]) - 0.16
        x1 = max(xs + [trunk_x[net]]) + 0.16
        rect(cell, "met1", x0, yt - MOS_TRACK / 2, x1, yt + MOS_TRACK / 2)
        via1(cell, trunk_x[net], yt)
        lowest[net] = min(lowest.get(net, yt), yt)
    pins = {}
    for net, x in trunk_x.items():
        rect(cell, "met2", x - 0.15, lowest[net] - 0.16, x + 0.15, height - PAD)
        pad(cell, x, height)
        pins[net] = [x]

    # guard ring
    tap_implant = "nsdm" if pmos else "psdm"
    outer = (edge, edge, width - edge, height - edge)
    sides = [
        (outer[0], outer[1], outer[2], outer[1] + MOS_RING),
        (outer[0], outer[3] - MOS_RING, outer[2], outer[3]),
        (outer[0], outer[1], outer[0] + MOS_RING, outer[3]),
        (outer[2] - MOS_RING, outer[1], outer[2], outer[3]),
    ]
    for x0, y0, x1, y1 in sides:
        for layer in ("tap", "li", "met1"):
            rect(cell, layer, x0, y0, x1, y1)
        rect(cell, tap_implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    middle = MOS_RING / 2
    for x0, y0, x1, y1 in sides[:2]:
        _mos_cuts(cell, "licon", x0 + 0.12, y0 + middle - 0.085, x1 - 0.12, y0 + middle + 0.085, 0.17, 0.17)
        _mos_cuts(cell, "mcon", x0 + 0.12, y0 + middle - 0.085, x1 - 0.12, y0 + middle + 0.085, 0.17, 0.19)
    for x0, y0, x1, y1 in sides[2:]:
        _mos_cuts(cell, "licon", x0 + middle - 0.085, y0 + MOS_RING + 0.17, x0 + middle + 0.085, y1 - MOS_RING - 0.17, 0.17, 0.17)
        _mos_cuts(cell, "mcon", x0 + middle - 0.085, y0 + MOS_RING + 0.19, x0 + middle + 0.085, y1 - MOS_RING - 0.19, 0.17, 0.19)

    # body strips between rows
    # A tall array leaves its middle rows more than 15 um from the ring, which the
    # latch-up rule forbids, so each inner channel gets a strip under its source track.
    for channel in range(1, len(rows)):
        y = track_y[channel][channels[channel][-1]]
        x0, x1 = outer[0], outer[2]
        for layer in ("tap", "li"):
            rect(cell, layer, x0, y - middle, x1, y + middle)
        rect(cell, tap_implant, x0, y - middle - 0.125, x1, y + middle + 0.125)
        _mos_cuts(cell, "licon", x0 + MOS_RING + 0.17, y - 0.085, x1 - MOS_RING - 0.17, y + 0.085, 0.17, 0.17)

    via1(cell, ring_pad_x, height - edge - middle)
    pad(cell, ring_pad_x, height)
    pins["B"] = [ring_pad_x]
    if pmos:
        rect(cell, "nwell", 0, 0, width, height)
    rect(cell, "boundary", 0, 0, width, height)
    return Module(cell, width, height, pins)


# Poly resistors

# Strips keep 0.48 um apart although both decks pass 0.21 um, since poly.9 holds a poly resistor
# 0.48 um from any other poly and the kit's own arrays keep that spacing.
RES_HEAD = 2.08
RES_SLOT = 2.0
RES_SPACE = 0.48
RES_IMPLANT = {"high": "rpm", "xhigh": "urpm"}
TAP_WIDTH = 0.17
SELECT_ENCLOSURE = 0.125
RING_INSET = SELECT_ENCLOSURE + TAP_WIDTH
STRIP_INSET = RING_INSET + RES_SPACE


def _array(start, stop, size, pitch):
    count = int((stop - start + pitch - size) / pitch + 1e-6)
    if count < 1:
        return []
    first = snap((start + stop - (count - 1) * pitch - size) / 2)
    return [snap(first + index * pitch) for index in range(count)]


def _mcons(cell, x0, y0, x1, y1):
    xs = _array(x0, x1, 0.17, 0.36)
    ys = _array(y0, y1, 0.17, 0.36)
    for x in xs:
        for y in ys:
            rect(cell, "mcon", x, y, x + 0.17, y + 0.17)
    return xs[0] - 0.06, ys[0] - 0.06, xs[-1] + 0.23, ys[-1] + 0.23


def _tap_ring(cell, width, height):
    outer = SELECT_ENCLOSURE
    inner = RING_INSET
    sides = [
        (outer, outer, width - outer, inner, True),
        (outer, height - inner, width - outer, height - outer, True),
        (outer, inner, inner, height - inner, False),
        (width - inner, inner, width - outer, height - inner, False),
    ]
    for x0, y0, x1, y1, across in sides:
        rect(cell, "tap", x0, y0, x1, y1)
        rect(cell, "li", x0, y0, x1, y1)
        if across:
            for x in _array(x0 + 0.34, x1 - 0.34, 0.17, 0.34):
                rect(cell, "licon", x, y0, x + 0.17, y1)
        else:
            for y in _array(y0 + 0.17, y1 - 0.17, 0.17, 0.34):
                rect(cell, "licon", x0, y, x1, y + 0.17)
    rect(cell, "psdm", 0, 0, width, height)


def _strip(cell, x, w, l):
    """One strip from x with its lower poly end at STRIP_INSET, returning its two head boxes"""
    y0 = STRIP_INSET
    body0 = y0 + RES_HEAD
    body1 = body0 + l
    y1 = body1 + RES_HEAD
    rect(cell, "poly", x, y0, x + w, y1)
    rect(cell, "polyres", x, body0, x + w, body1)
    for slot in _array(x + 0.08, x + w - 0.08, 0.19, 0.71):
        rect(cell, "licon", slot, body0 - RES_SLOT, slot + 0.19, body0)
        rect(cell, "licon", slot, body1, slot + 0.19, body1 + RES_SLOT)
    heads = [(x, y0, x + w, body0 + 0.08), (x, body1 - 0.08, x + w, y1)]
    for head in heads:
        rect(cell, "li", *head)
    return heads


def _terminal(cell, head):
    """mcon and met1 over one head, returning the met1 box widened to at least 0.32"""
    x0, y0, x1, y1 = _mcons(cell, *head)
    centre = (x0 + x1) / 2
    half = max((x1 - x0) / 2, 0.16)
    box = (snap(centre - half), y0, snap(centre + half), y1)
    rect(cell, "met1", *box)
    return box


def _series(cell, w, l, n, left):
    """One string from x = left, returning the head boxes of its two free ends"""
    pitch = w + RES_SPACE
    heads = [_strip(cell, snap(left + index * pitch), w, l) for index in range(n)]

    # Links
    for index in range(n - 1):
        end = 0 if index % 2 == 0 else 1
        x0, y0, _, y1 = heads[index][end]
        _, _, x1, _ = heads[index + 1][end]
        rect(cell, "li", x0, y0, x1, y1)

    return heads[0][1], heads[-1][1 if n % 2 == 0 else 0]


def _dummy(cell, x, w, l, tie):
    """A strip with both heads tied by li to the ring side at x = tie"""
    for x0, y0, x1, y1 in _strip(cell, x, w, l):
        rect(cell, "li", min(x0, tie), y0, max(x1, tie), y1)


def _implants(cell, kind, x0, x1, height):
    top = height - STRIP_INSET
    rect(cell, "npc", x0 - 0.095, STRIP_INSET - 0.095, x1 + 0.095, top + 0.095)
    grow = max(0.2, (1.27 - (x1 - x0)) / 2)
    rect(cell, RES_IMPLANT[kind], x0 - grow, STRIP_INSET - 0.2, x1 + grow, top + 0.2)


def _riser(cell, box, x, height):
    """met1 from a top head box to the pad at x"""
    x0, y0, x1, y1 = box
    if abs(x - (x0 + x1) / 2) > 1e-6:
        rect(cell, "met1", min(x0, x - 0.16), y1 - 0.32, max(x1, x + 0.16), y1)
    rect(cell, "met1", x - 0.16, y1 - 0.32, x + 0.16, height - 0.065)
    via1(cell, x, height - 0.25)
    pad(cell, x, height)


def _drop(cell, box, x, height):
    """met2 from a bottom head box along the side to the pad at x"""
    x0, y0, x1, y1 = box
    centre = snap((x0 + x1) / 2)
    middle = snap((y0 + y1) / 2)
    via1(cell, centre, middle)
    rect(cell, "met2", min(centre, x) - 0.16, middle - 0.16, max(centre, x) + 0.16, middle + 0.16)
    rect(cell, "met2", x - 0.16, middle - 0.16, x + 0.16, height)
    pad(cell, x, height)


def _ring_pin(cell, x, height):
    y = height - RING_INSET
    rect(cell, "mcon", x - 0.085, y, x + 0.085, y + TAP_WIDTH)
    rect(cell, "met1", x - 0.16, height - 0.41, x + 0.16, height - 0.065)
    via1(cell, x, height - 0.25)
    pad(cell, x, height)


def _field(name, kind, w, strings, dummies):
    """Strings side by side in one implant region, each (tag, l, n), with pads "<tag>.A", "<tag>.B" and "R" """
    pitch = w + RES_SPACE
    strings = [(tag, snap(l), n) for tag, l, n in strings]
    height = snap(2 * STRIP_INSET + max(l for _, l, _ in strings) + 2 * RES_HEAD)
    cell = gdstk.Cell(name)

    # Strip places and pads
    # A string starts late enough for its A pad to sit right over its first strip, so no A wire jogs.
    left = STRIP_INSET + (pitch if dummies else 0)
    last = -1.0
    plan = []
    pins = {}
    for tag, l, n in strings:
        left = snap(max(left, last + 1.2 - w / 2))
        a = snap(left + w / 2)
        b = snap(max(left + (n - 1) * pitch + w / 2, a + 1.2))
        plan.append((tag, l, n, left, a, b))
        pins[tag] = (a, b)
        last = b
        left = snap(left + n * pitch)
    right = left - RES_SPACE + (pitch if dummies else 0)

    # The ring pad goes into the first gap of 2.4 um between pads, or after the last one.
    places = sorted(x for pair in pins.values() for x in pair)
    ring = next((x + 1.2 for x, following in zip(places, places[1:]) if following - x >= 2.4), places[-1] + 1.2)
    ring = snap(ring)
    width = snap(max(right + STRIP_INSET, max(places[-1], ring) + 0.6))

    # Strings
    _tap_ring(cell, width, height)
    for tag, l, n, start, a, b in plan:
        top, end = _series(cell, w, l, n, start)
        _riser(cell, _terminal(cell, top), a, height)
        if n % 2 == 0:
            _riser(cell, _terminal(cell, end), b, height)
        else:
            _drop(cell, _terminal(cell, end), b, height)

    # Dummies
    if dummies:
        _dummy(cell, STRIP_INSET, w, strings[0][1], SELECT_ENCLOSURE)
        _dummy(cell, right - w, w, strings[-1][1], width - SELECT_ENCLOSURE)

    # Implants and ring pad
    _implants(cell, kind, STRIP_INSET, right, height)
    _ring_pin(cell, ring, height)
    pads = {"R": [ring]}
    for tag, (a, b) in pins.items():
        pads[f"{tag}.A" if tag else "A"] = [a]
        pads[f"{tag}.B" if tag else "B"] = [b]
    return Module(cell, width, height, pads)


def resistor(name, kind, w, l, n, dummies=True):
    return _field(name, kind, w, [("", l, n)], dummies)


def resistor_field(name, kind, w, strings, dummies=True):
    return _field(name, kind, w, strings, dummies)


# Via stacks
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
METAL_RULE = {
    "li": (0.17, 0.0561), "met1": (0.14, 0.083), "met2": (0.14, 0.0676),
    "met3": (0.3, 0.24), "met4": (0.3, 0.24), "met5": (1.6, 4.0),
}

# Cut above each metal: size, space, enclosure below (all sides, one direction), enclosure above (the same)
CUT = {
    "li": ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": ("via1", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    "met3": ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
    "met4": ("via4", 0.8, 0.8, (0.19, 0.19), (0.31, 0.31)),
}


def ceil_even(value):
    # Round up to 0.01 um so that a pad centred on the grid keeps its edges on it.
    return round(-(-round(value * 1000) // 10) / 100, 2)


def stack_layers(bottom, top):
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    assert len(layers) > 1, (bottom, top)
    return layers


def cut_enclosures(layers, index):
    """(all sides, one direction) enclosures that the metal at index owes the cuts it touches"""
    owed = []
    if index > 0:
        name, size, space, below, above = CUT[layers[index - 1]]
        owed.append((size, above))
    if index < len(layers) - 1:
        name, size, space, below, above = CUT[layers[index]]
        owed.append((size, below))
    return owed


def fit_area(width, height, area):
    if width * height < area:
        side = ceil_even(area ** 0.5)
        width, height = max(width, side), max(height, side)
    if width * height < area:
        height = ceil_even(area / width)
    return width, height


def via_stack(cell, x, y, bottom, top):
    # The one-direction enclosures all run along y, so every pad is tall rather than wide.
    layers = stack_layers(bottom, top)
    for index, metal in enumerate(layers):
        min_width, area = METAL_RULE[metal]
        width = height = min_width
        for size, (all_sides, one_way) in cut_enclosures(layers, index):
            width = max(width, ceil_even(size + 2 * all_sides))
            height = max(height, ceil_even(size + 2 * one_way))
        width, height = fit_area(width, height, area)
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for metal in layers[:-1]:
        name, size, space, below, above = CUT[metal]
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# MIM capacitor
MIM_EDGE = 1.4
MIM_TOP = 1.9
MIM_CUTS = 3


def mim(name, w, l):
    cell = gdstk.Cell(name)
    top_x = 0.6 + PAD / 2
    x0 = snap(top_x + 0.245 + MIM_EDGE)
    y0 = MIM_EDGE
    x1, y1 = snap(x0 + w), snap(y0 + l)
    bottom_x = snap(x1 + 0.3)
    width, height = snap(x1 + MIM_EDGE), snap(y1 + MIM_TOP)

    # Plates
    rect(cell, "capm", x0, y0, x1, y1)
    rect(cell, "met3", x0 - 0.14, y0 - 0.14, bottom_x + 0.245, y1 + 0.14)

    # Top plate contact
    # The top plate is fed at one corner through a small via3 patch, not covered by met4.
    # Magic puts no shield between met4 and met3 under capm and would add about 0.084 fF/um2
    # of false top to bottom plate capacitance (4 % of every value) under a full met4 plate.
    pitch = 0.4
    patch = MIM_CUTS * pitch - 0.2
    for column in range(MIM_CUTS):
        for row in range(MIM_CUTS):
            x, y = x0 + 0.3 + column * pitch, y1 - 0.3 - row * pitch
            rect(cell, "via3", x, y - 0.2, x + 0.2, y)
    rect(cell, "met4", x0 + 0.235, y1 - 0.365 - patch, x0 + 0.365 + patch, y1 - 0.235)

    # Top plate to its pin
    top_y = snap(y1 - 0.235 - 0.245)
    via_stack(cell, top_x, top_y, "met2", "met4")
    rect(cell, "met4", top_x - 0.245, top_y - 0.245, x0 + 0.5, top_y + 0.245)
    rect(cell, "met2", top_x - 0.14, top_y, top_x + 0.14, height - PAD)

    # Bottom plate to its pin
    bottom_y = snap(y1 - 0.2)
    via_stack(cell, bottom_x, bottom_y, "met2", "met3")
    rect(cell, "met2", bottom_x - 0.14, bottom_y, bottom_x + 0.14, height - PAD)

    # Pins
    for x in (top_x, bottom_x):
        pad(cell, x, height)
    return Module(cell, width, height, {"T": [top_x], "BOT": [bottom_x]})


# Top level

STRAP = 0.4
TRUNK = 0.5
TRUNK_PITCH = 1.0
SUPPLY_TRUNK = 2.0
GAP = 2.0
SUPPLIES = ("VDD", "VSS")


# Single cuts inside the straps and trunks: via_stack's own landing pads would widen a strap past its spacing.
def cut(cell, via, x, y, size=0.2):
    rect(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Bus:
    """Met3 trunks, one a net. The row under the bus reaches them on met2 and the row over it on met4, so the
    straps of the two rows never meet."""

    def __init__(self, y0, nets):
        self.level = {}
        y = y0 + 0.5
        for net in nets:
            width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
            self.level[net] = (y, y + width)
            y += width + TRUNK_PITCH - TRUNK
        self.y0, self.y1 = y0, y + 0.5 - (TRUNK_PITCH - TRUNK)
        self.reach = {net: [] for net in nets}
        self.straps = {True: [], False: []}

    def connect(self, cell, net, x, y_pad, below):
        low, high = self.level[net]
        middle = (low + high) / 2
        y_from, y_to = sorted((y_pad, middle))
        if below:
            rect(cell, "met2", x - STRAP / 2, y_from - 0.2, x + STRAP / 2, y_to + 0.2)
            cut(cell, "via2", x, middle)
        else:
            cut(cell, "via2", x, y_pad)
            rect(cell, "met3", x - 0.25, y_pad - 0.25, x + 0.25, y_pad + 0.25)
            cut(cell, "via3", x, y_pad)
            rect(cell, "met4", x - STRAP / 2, y_from - 0.2, x + STRAP / 2, y_to + 0.2)
            cut(cell, "via3", x, middle)
        for other_x in self.straps[below]:
            if abs(other_x - x) < STRAP + 0.3:
                raise ValueError(f"strap of {net} at x = {x:.3f} meets another")
        self.straps[below].append(x)
        self.reach[net].append(x)

    def draw(self, cell, left_edge, right_edge, ports):
        """Trunks span their straps; a port's trunk runs on to the cell's edge and carries its label"""
        number, texttype = LABEL["met3"]
        for net, (low, high) in self.level.items():
            xs = self.reach[net]
            left, right = min(xs) - 0.5, max(xs) + 0.5
            if net in ports:
                left = left if left_edge is None else left_edge
                right = right if right_edge is None else right_edge
            rect(cell, "met3", left, low, right, high)
            if net in ports:
                at = right - 0.5 if right_edge is not None else left + 0.5
                cell.add(gdstk.Label(net, (snap(at), snap((low + high) / 2)), layer=number, texttype=texttype))


def place_row(cell, bus, modules, x0, y, below):
    """Place modules left to right; a row below the bus faces up, one above it is mirrored to face down.

    An entry is (module, nets), or a list of (module, nets, offset) that share one place, such as capacitors
    drawn over a resistor field."""
    x = x0
    for entry in modules:
        group = entry if isinstance(entry, list) else [(entry[0], entry[1], 0.0)]
        for module, nets, offset in group:
            left = x + offset
            if below:
                cell.add(gdstk.Reference(module.cell, (snap(left), snap(y - module.height))))
                pad_y = y - PAD / 2
            else:
                cell.add(gdstk.Reference(module.cell, (snap(left), snap(y + module.height)), x_reflection=True))
                pad_y = y + PAD / 2
            missing = set(module.pins) ^ set(nets)
            if missing:
                raise ValueError(f"{module.cell.name} pins and nets differ in {sorted(missing)}")
            for pin, xs in module.pins.items():
                for pin_x in xs:
                    bus.connect(cell, nets[pin], left + pin_x, pad_y, below)
        x += max(offset + module.width for module, _, offset in group) + GAP
    return x - GAP


def overlay(base, nets, parts):
    """Capacitors over a resistor field, left to right, each slid until its pads clear every other pad by 1.2 um"""
    group = [(base, nets, 0.0)]
    taken = [x for xs in base.pins.values() for x in xs]
    offset = 0.0
    for module, part_nets in parts:
        while any(abs(offset + x - other) < 1.2 for xs in module.pins.values() for x in xs for other in taken):
            offset = snap(offset + 0.1)
        group.append((module, part_nets, offset))
        taken += [offset + x for xs in module.pins.values() for x in xs]
        offset = snap(offset + module.width + 1.5)
    if offset - 1.5 > base.width:
        raise ValueError(f"the capacitors over {base.cell.name} overhang it by {offset - 1.5 - base.width:.2f} um")
    return group


def fet(tag, drain, gate, source):
    return {f"{tag}.D": drain, f"{tag}.G": gate, f"{tag}.S": source}


def joined(*maps, **more):
    nets = {}
    for part in maps:
        nets.update(part)
    nets.update(more)
    return nets


def filter_field(capacitors):
    """The four 8 MOhm filter strings in one field, with an even number of strips each and enough of them that the
    capacitors fit over the field"""
    span = sum(module.width + 1.5 for module, _ in capacitors) + 8
    strips = 80
    while True:
        strings = [(tag, 8024 / strips, strips) for tag in ("rfl", "rfn", "rfc", "rfb")]
        field = resistor_field("csa_rfilter", "high", 0.35, strings)
        if field.width >= span:
            break
        strips += 2
    nets = {"R": "VSS"}
    for tag, (start, end) in {"rfl": ("IBN", "pgf"), "rfn": ("nb", "nbf"), "rfc": ("vcnr", "vcn"),
                              "rfb": ("vbpr", "vbp")}.items():
        nets[f"{tag}.A"], nets[f"{tag}.B"] = start, end
    return field, nets


# Input device of each core: model, finger width, length, fingers a row, rows
INPUT_DEVICES = {
    "base": ("nfet_01v8", 6.5, 0.15, 64, 8),
    "ln": ("nfet_01v8_lvt", 6.5, 0.15, 64, 2),
}


def amplifier_rows(variant):
    """Modules of csa_amp, as the row under the bus and the row over it"""
    kind, width, length, fingers, rows = INPUT_DEVICES[variant]
    under = [
        (mim("csa_cdec", 22, 22), {"T": "IBN", "BOT": "VDD"}),
        (mos("csa_ppd", "pfet_01v8", 1, 0.5, [[("Mpd1", 1), ("Mpd2", 1), ("Mpd3", 1), ("Mpd4", 1), ("Mpd8", 1)]]),
         joined(fet("Mpd1", "IBN", "PDB", "VDD"), fet("Mpd2", "pgf", "PDB", "VDD"), fet("Mpd3", "v1", "PDB", "VDD"),
                fet("Mpd4", "vbp", "PDB", "VDD"), fet("Mpd8", "vbpr", "PDB", "VDD"), B="VDD")),
        (mos("csa_pbias", "pfet_01v8", 5.25, 1, [[("Mb1", 1), ("Mb3", 1)]]),
         joined(fet("Mb1", "nb", "IBN", "sb1"), fet("Mb3", "vcnr", "IBN", "sb3"), B="VDD")),
        (mos("csa_pb5", "pfet_01v8", 7.125, 0.15, [[("Mb5", 1)]]),
         joined(fet("Mb5", "vbpr", "vbpr", "sb5"), B="VDD")),
        (mos("csa_pfold", "pfet_01v8", 10.5, 1,
             [[("M3", 11), ("M5", 1), ("M3", 11)], [("M3", 11), ("M5", 1), ("Mbd", 1), ("M5", 1), ("M3", 11)],
              [("M3", 11), ("M5", 1), ("M3", 11)]]),
         joined(fet("M3", "fold", "pgf", "s3"), fet("M5", "v1", "pgf", "s5"), fet("Mbd", "IBN", "IBN", "sbd"), B="VDD")),
        (mos("csa_pcasc", "pfet_01v8", 14.25, 0.15, [[("M4", 4)]]),
         joined(fet("M4", "gmir", "vbp", "fold"), B="VDD")),
        (mos("csa_pout", "pfet_01v8", 10, 0.5, [[("M6", 13)]]),
         joined(fet("M6", "OUT", "v1", "VDD"), B="VDD")),
        (mos("csa_npd", "nfet_01v8", 1, 0.5, [[("Mpd5", 1), ("Mpd6", 1), ("Mpd10", 1), ("Mpd7", 1), ("Mpd9", 1)]]),
         joined(fet("Mpd5", "gmir", "PD", "VSS"), fet("Mpd6", "nb", "PD", "VSS"), fet("Mpd10", "nbf", "PD", "VSS"),
                fet("Mpd7", "vcn", "PD", "VSS"), fet("Mpd9", "vcnr", "PD", "VSS"), B="VSS")),
        (mos("csa_nbyp", "nfet_01v8", 2, 0.5, [[("Mbyp", 1), ("Mbyp2", 1), ("Mbyp3", 1), ("Mbyp4", 1)]]),
         joined(fet("Mbyp", "IBN", "RST", "pgf"), fet("Mbyp2", "vbpr", "RST", "vbp"), fet("Mbyp3", "vcnr", "RST", "vcn"),
                fet("Mbyp4", "nb", "RST", "nbf"), B="VSS")),
        (mos("csa_nb4", "nfet_01v8_lvt", 4.84, 0.5, [[("Mb4", 1)]]),
         joined(fet("Mb4", "vcnr", "vcnr", "scn"), B="VSS")),
        (mos("csa_nsink", "nfet_01v8", 2.4, 1, [[("M7", 6), ("Mb2", 1), ("Mb6", 1), ("M7", 6)]]),
         joined(fet("M7", "OUT", "nbf", "VSS"), fet("Mb2", "nb", "nb", "VSS"), fet("Mb6", "vbpr", "nb", "VSS"), B="VSS")),
        (mos("csa_nmirror", "nfet_01v8_lvt", 12, 1.5, [[("Mm1", 1), ("Mm2", 1), ("Mm2", 1), ("Mm1", 1)]]),
         joined(fet("Mm1", "gmir", "gmir", "msrc1"), fet("Mm2", "v1", "gmir", "msrc2"), B="VSS")),
        (mos("csa_ncasc", "nfet_01v8_lvt", 10, 0.5, [[("M2", 30)], [("M2", 30)]]),
         joined(fet("M2", "fold", "vcn", "d1"), B="VSS")),
        (mos("csa_nin", kind, width, length, [[("M1", fingers)]] * rows),
         joined(fet("M1", "d1", "IN", "VSS"), B="VSS")),
    ]
    capacitors = [
        (mim("csa_cfl", 77.5, 77.5), {"T": "pgf", "BOT": "VDD"}),
        (mim("csa_cfc", 77.5, 77.5), {"T": "vcn", "BOT": "VSS"}),
        (mim("csa_cfb", 54.8, 54.8), {"T": "vbp", "BOT": "VDD"}),
        (mim("csa_cfn", 44.7, 44.7), {"T": "nbf", "BOT": "VSS"}),
        (mim("csa_cc", 28.3, 28.3), {"T": "cz", "BOT": "OUT"}),
    ]
    over = [
        overlay(*filter_field(capacitors), capacitors),
        (resistor_field("csa_rbias", "high", 0.35, [("rb5", 54.21, 2), ("rb1", 59.25, 1), ("rb3", 59.25, 1),
                                                   ("rb4", 49.21, 1), ("rbd", 29.2, 1), ("r5", 6.57, 1)]),
         {"rb5.A": "VDD", "rb5.B": "sb5", "rb1.A": "VDD", "rb1.B": "sb1", "rb3.A": "VDD", "rb3.B": "sb3",
          "rb4.A": "scn", "rb4.B": "VSS", "rbd.A": "VDD", "rbd.B": "sbd", "r5.A": "VDD", "r5.B": "s5", "R": "VSS"}),
        (resistor("csa_r3", "high", 5.73, 6.73, 1), {"A": "VDD", "B": "s3", "R": "VSS"}),
        (resistor("csa_rm1", "high", 1.41, 25.89, 1), {"A": "msrc1", "B": "VSS", "R": "VSS"}),
        (resistor("csa_rm2", "high", 1.41, 25.89, 1), {"A": "msrc2", "B": "VSS", "R": "VSS"}),
        (resistor("csa_rz", "high", 1.41, 11.8, 1), {"A": "v1", "B": "cz", "R": "VSS"}),
    ]
    return under, over


def feedback_rows():
    """Modules of csa_feedback"""
    under = [
        (mim("csa_cf", 12.1, 12.1), {"T": "IN", "BOT": "OUT"}),
        (mos("csa_nswitch", "nfet_01v8", 0.5, 0.5, [[("Mrst", 1), ("Mclamp", 1)]]),
         joined(fet("Mrst", "IN", "RST", "rrst"), fet("Mclamp", "IN", "PD", "VSS"), B="VSS")),
        (resistor("csa_rrst", "high", 0.35, 139.7 / 4, 4), {"A": "rrst", "B": "OUT", "R": "VSS"}),
    ]
    over = [
        (resistor("csa_rf", "xhigh", 0.35, 56.5, 60), {"A": "OUT", "B": "IN", "R": "VSS"}),
    ]
    return under, over


# The input trunk lies at the bottom beside VSS and OUT at the top beside VDD, far from IN and from the filtered
# gates. A few fF from OUT to vcn cost 20 dB of open-loop gain at 1 kHz, since vcn moves the input drain. IBN
# lies above VDD, away from the replica nodes that the reset switches kick when RST falls.
BUS_ORDER = ["IN", "VSS", "d1", "vcn", "fold", "vbp", "gmir", "pgf", "PD", "PDB", "RST", "rrst", "nbf", "nb", "vcnr",
             "vbpr", "sbd", "s3", "s5", "sb1", "sb3", "sb5", "scn", "msrc1", "msrc2", "cz", "v1", "OUT", "VDD", "IBN"]
AMP_PORTS = ["IN", "OUT", "RST", "PD", "PDB", "IBN", "VDD", "VSS"]
FEEDBACK_PORTS = ["IN", "OUT", "RST", "PD", "VSS"]


def build(name, under, over, ports, floor, right_ports):
    """One cell: the row under the bus, the bus, the row over it"""
    cell = gdstk.Cell(name)
    bus = Bus(floor, BUS_ORDER)
    x1 = max(place_row(cell, bus, under, GAP, floor, True), place_row(cell, bus, over, GAP, bus.y1, False)) + GAP
    nets = [net for net in BUS_ORDER if bus.reach[net] or net in ports]
    for net in nets:
        if not bus.reach[net]:
            raise ValueError(f"port {net} of {name} reaches nothing")
    for net in list(bus.level):
        if net not in nets:
            del bus.level[net]
    bus.draw(cell, 0 if not right_ports else None, x1 if right_ports else None, ports)
    parts = [part for entry in over for part in (entry if isinstance(entry, list) else [entry])]
    top = bus.y1 + max((part[0].height for part in parts), default=0) + GAP
    rect(cell, "boundary", 0, 0, x1, top)
    return cell


def main(folder, variant):
    amp_under, amp_over = amplifier_rows(variant)
    feedback_under, feedback_over = feedback_rows()
    floor = max(module.height for module, _ in amp_under + feedback_under) + GAP
    amp = build("csa_amp", amp_under, amp_over, AMP_PORTS, floor, True)
    feedback = build("csa_feedback", feedback_under, feedback_over, FEEDBACK_PORTS, floor, False)
    width = amp.bounding_box()[1][0]
    csa = gdstk.Cell("csa")
    csa.add(gdstk.Reference(amp), gdstk.Reference(feedback, (width, 0)))

    # Label the ports where csa_amp labels its trunks
    csa.add(*(label.copy() for label in amp.labels))
    for cell in (amp, feedback, csa):
        library = gdstk.Library()
        library.add(cell, *cell.dependencies(True))
        library.write_gds(f"{folder}/{cell.name}.gds")
        (low_x, low_y), (high_x, high_y) = cell.bounding_box()
        print(f"{cell.name}: {high_x - low_x:.1f} x {high_y - low_y:.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[2] not in INPUT_DEVICES:
        sys.exit(f"usage: csa.py FOLDER {{{'|'.join(INPUT_DEVICES)}}}")
    main(*sys.argv[1:])
