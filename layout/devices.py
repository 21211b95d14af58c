# SKY130 primitives for the layout scripts: layers, cuts, g5v0d10v5 MOS, taps, res_high_po, MIM
import math
import os
import re
import sys

import gdstk

GRID = 0.005


# layer table

def read_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("devices.py: PDK_ROOT is not set, so the sky130A layer table cannot be read")
    path = os.path.join(root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit(f"devices.py: layer file {path} not found")
    table = {}
    with open(path) as handle:
        for name, layer, datatype in re.findall(
                r"<name>(\S+) - (\d+)/(\d+)</name>", handle.read()):
            table[name] = (int(layer), int(datatype))
            base, _, purpose = name.partition(".")
            if purpose == "drawing":
                table[base] = (int(layer), int(datatype))
    return table


LAYERS = read_layers()

# rule values (um)
CUT = {"licon1": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
       "via2": (0.20, 0.20), "via3": (0.20, 0.20)}
STACK = ["li1", "met1", "met2", "met3", "met4"]
STACK_CUTS = ["mcon", "via", "via2", "via3"]
# Every cut gets the larger one-direction enclosure on all four sides, so a stack never
# depends on which way its rectangle is oriented.
STACK_MARGIN = {"mcon": 0.06, "via": 0.085, "via2": 0.085, "via3": 0.09}

SD = 0.29            # source/drain strip between gates, as the kit's PCell draws it
ENDCAP = 0.13        # poly past diffusion
GATE_CONTACT = 0.235 # diffusion to poly licon (licon.14 with psdm.5a)
HEAD = GATE_CONTACT + 0.17 + 0.08
IMPLANT = 0.125
HVNTM = 0.185
WELL = 0.33          # hv n-well around p-diffusion and n-tap
STRIP_M1 = 0.26      # wide enough for a via with its 0.055 enclosure

# res_high_po_0p35 segment
RES_PITCH = 0.85
RES_HEAD = 2.08
RES_SLOT = 2.0


# grid and rectangles

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def box(r):
    x1, y1, x2, y2 = r
    return (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grow(r, dx, dy=None):
    dy = dx if dy is None else dy
    return box((r[0] - dx, r[1] - dy, r[2] + dx, r[3] + dy))


def centre(r):
    return ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)


def rect(cell, layer, r):
    r = box(r)
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle(r[:2], r[2:], layer=number, datatype=datatype))
    return r


def wire(cell, layer, x1, y1, x2, y2, width):
    # ends reach half a width past the points
    half = width / 2
    return rect(cell, layer, (min(x1, x2) - half, min(y1, y2) - half,
                              max(x1, x2) + half, max(y1, y2) + half))


def pin(cell, net, layer, r):
    r = rect(cell, layer, r)
    rect(cell, layer + ".pin", r)
    number, datatype = LAYERS[layer + ".label"]
    cell.add(gdstk.Label(net, centre(r), layer=number, texttype=datatype))
    return r


def place(cell, local, ports, x0, y0):
    # region drawn at the origin, moved to (x0, y0) with its ports
    for polygon in local.polygons:
        cell.add(polygon.translate(x0, y0))
    return {net: [(layer, box((r[0] + x0, r[1] + y0, r[2] + x0, r[3] + y0)))
                  for layer, r in shapes]
            for net, shapes in ports.items()}


# cuts and via stacks

def cut_row(start, end, size, space, margin):
    # cut positions in [start, end], margin to both ends, centred on the grid
    room = end - start - 2 * margin
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-6)) + 1
    used = count * size + (count - 1) * space
    first = start + margin + floor_grid((room - used) / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def cuts(cell, layer, r, mx, my=None):
    my = mx if my is None else my
    size, space = CUT[layer]
    r = box(r)
    xs = cut_row(r[0], r[2], size, space, mx)
    ys = cut_row(r[1], r[3], size, space, my)
    for x in xs:
        for y in ys:
            rect(cell, layer, (x, y, x + size, y + size))
    return len(xs) * len(ys)


def cut(cell, layer, x, y):
    half = CUT[layer][0] / 2
    return rect(cell, layer, (x - half, y - half, x + half, y + half))


def via(cell, x, y, bottom, top, w, h):
    """Cut stack from bottom to top (li1 .. met4) filling the rectangle at (x, y)."""
    r = box((x, y, x + w, y + h))
    low, high = STACK.index(bottom), STACK.index(top)
    if low > high:
        low, high = high, low
    for index in range(low, high):
        layer = STACK_CUTS[index]
        if not cuts(cell, layer, r, STACK_MARGIN[layer]):
            raise ValueError(f"{layer} does not fit in {r}")
    for layer in STACK[low:high + 1]:
        rect(cell, layer, r)
    return r


def drop(cell, x, y, bottom="met1", top="met2", w=0.32, h=None):
    h = w if h is None else h
    return via(cell, snap(x - w / 2), snap(y - h / 2), bottom, top, w, h)


# transistors

def mos(cell, kind, x, y, w, l, fingers=1, gate="top", dummies=False, well=True):
    """g5v0d10v5 transistor, strips S D S D from the left, diffusion corner at (x, y).

    Every gate is contacted at the gate end ("top" or "bottom") under one li1/met1 bar.
    dummies adds a finger at each end whose gate and outer strip are tied in li1 to the
    neighbouring strip at the other end. hvi is left to the caller.
    """
    assert kind in ("n", "p") and gate in ("top", "bottom")
    x, y, w, l = snap(x), snap(y), snap(w), snap(l)
    total = fingers + (2 if dummies else 0)
    pitch = snap(SD + l)
    width = snap(total * pitch + SD)
    diff = rect(cell, "diff", (x, y, x + width, y + w))
    y1, y2 = diff[1], diff[3]

    # gates and strips
    gate_x = [snap(x + SD + i * pitch) for i in range(total)]
    strip_x = [snap(x + i * pitch) for i in range(total + 1)]
    for gx in gate_x:
        bottom = y1 - (HEAD if gate == "bottom" else ENDCAP)
        top = y2 + (HEAD if gate == "top" else ENDCAP)
        if dummies and gx in (gate_x[0], gate_x[-1]):
            bottom, top = ((y1 - HEAD, y2 + ENDCAP) if gate == "top"
                           else (y1 - ENDCAP, y2 + HEAD))
        rect(cell, "poly", (gx, bottom, gx + l, top))

    strips = []
    for i, sx in enumerate(strip_x):
        li_x = snap(sx + (SD - 0.17) / 2)
        cuts(cell, "licon1", (li_x, y1, li_x + 0.17, y2), 0.0, 0.08)
        rect(cell, "li1", (li_x, y1, li_x + 0.17, y2))
        if dummies and i in (0, total):
            continue
        m1_x = snap(sx + (SD - STRIP_M1) / 2)
        cuts(cell, "mcon", (li_x, y1, li_x + 0.17, y2), 0.0, 0.06)
        strips.append(rect(cell, "met1", (m1_x, y1, m1_x + STRIP_M1, y2)))

    # gate contacts
    active = gate_x[1:-1] if dummies else gate_x
    row = (y2 + GATE_CONTACT, y2 + GATE_CONTACT + 0.17) if gate == "top" else \
          (y1 - GATE_CONTACT - 0.17, y1 - GATE_CONTACT)
    bar = mos_gate_bar(cell, active, l, row)

    # dummies
    if dummies:
        row = (y1 - GATE_CONTACT - 0.17, y1 - GATE_CONTACT) if gate == "top" else \
              (y2 + GATE_CONTACT, y2 + GATE_CONTACT + 0.17)
        for end, gx in ((0, gate_x[0]), (total, gate_x[-1])):
            assert cuts(cell, "licon1", (gx, row[0], gx + l, row[1]), 0.08, 0.0)
            rect(cell, "npc", (gx - 0.02, row[0] - 0.1, gx + l + 0.02, row[1] + 0.1))
            inner = strip_x[1] if end == 0 else strip_x[total - 1]
            outer = strip_x[0] if end == 0 else strip_x[total]
            left, right = min(inner, outer), max(inner, outer)
            tie_y = (row[0], y1) if gate == "top" else (y2, row[1])
            rect(cell, "li1", (left + (SD - 0.17) / 2, tie_y[0],
                               right + (SD + 0.17) / 2, tie_y[1]))

    # implants, hvntm, well
    rect(cell, "nsdm" if kind == "n" else "psdm", grow(diff, IMPLANT))
    if kind == "n":
        rect(cell, "hvntm", grow(diff, HVNTM))
    elif well:
        rect(cell, "nwell", grow(diff, WELL))
    return {"source": strips[0::2], "drain": strips[1::2], "strips": strips,
            "gate": bar, "diff": diff}


def mos_gate_bar(cell, gates, l, row):
    # one li1/met1 bar over the gate heads
    for gx in gates:
        assert cuts(cell, "licon1", (gx, row[0], gx + l, row[1]), 0.08, 0.0)
    x1, x2 = gates[0], gates[-1] + l
    li = rect(cell, "li1", (x1, row[0], x2, row[1]))
    rect(cell, "npc", grow(li, 0.02, 0.1))
    for gx in gates:
        cuts(cell, "mcon", (gx, row[0], gx + l, row[1]), 0.08, 0.0)
    middle = (row[0] + row[1]) / 2
    return rect(cell, "met1", (x1, middle - 0.13, x2, middle + 0.13))


# gate poly (below, above) the diffusion for fingers()
UP = (ENDCAP, HEAD)
DOWN = (HEAD, ENDCAP)
FLAT = (ENDCAP, ENDCAP)


def fingers(cell, kind, x, y, w, lengths, heads, bare=()):
    # One diffusion with gates of the given lengths and their poly heads, S/D strips between
    # them. Strips in bare get li1 only.
    strips, gates = [], []
    cx = snap(x)
    for length in lengths:
        strips.append(cx)
        gates.append(snap(cx + SD))
        cx = snap(cx + SD + length)
    strips.append(cx)
    y1, y2 = snap(y), snap(y + w)
    diff = rect(cell, "diff", (x, y1, cx + SD, y2))
    rect(cell, "nsdm" if kind == "n" else "psdm", grow(diff, IMPLANT))
    if kind == "n":
        rect(cell, "hvntm", grow(diff, HVNTM))
    for gx, length, (below, above) in zip(gates, lengths, heads):
        rect(cell, "poly", (gx, y1 - below, gx + length, y2 + above))
    for i, sx in enumerate(strips):
        li_x = snap(sx + (SD - 0.17) / 2)
        cuts(cell, "licon1", (li_x, y1, li_x + 0.17, y2), 0.0, 0.08)
        rect(cell, "li1", (li_x, y1, li_x + 0.17, y2))
        if i not in bare:
            cuts(cell, "mcon", (li_x, y1, li_x + 0.17, y2), 0.0, 0.06)
            rect(cell, "met1", (sx + 0.015, y1, sx + SD - 0.015, y2))
    return {"sx": strips, "gx": gates, "diff": diff, "y1": y1, "y2": y2, "lengths": lengths}


def strip_centre(sx):
    return snap(sx + SD / 2)


def contact_row(device, side):
    if side == "top":
        low = device["y2"] + GATE_CONTACT
    else:
        low = device["y1"] - GATE_CONTACT - 0.17
    return (snap(low), snap(low + 0.17))


def poly_contact(cell, gx, length, row, mcon=True):
    # long gates keep their li1 and mcons clear of the strips' li1
    margin = 0.3 if length >= 1.0 else 0.08
    assert cuts(cell, "licon1", (gx, row[0], gx + length, row[1]), margin, 0.0)
    inset = 0.22 if length >= 1.0 else 0.0
    li = rect(cell, "li1", (gx + inset, row[0], gx + length - inset, row[1]))
    rect(cell, "npc", (gx, row[0] - 0.1, gx + length, row[1] + 0.1))
    if mcon:
        cuts(cell, "mcon", li, 0.06 if length >= 1.0 else 0.08, 0.0)
    return li


def gate_bar(cell, device, indices, side, x1=None, x2=None, inset=0.155):
    # contacts on the listed gates, one met1 bar over them, stretched to x1/x2 if given
    row = contact_row(device, side)
    lengths = device["lengths"]
    for i in indices:
        poly_contact(cell, device["gx"][i], lengths[i], row)
    left = device["gx"][indices[0]] + inset
    right = device["gx"][indices[-1]] + lengths[indices[-1]] - inset
    if x1 is not None:
        left = min(left, x1)
    if x2 is not None:
        right = max(right, x2)
    middle = (row[0] + row[1]) / 2
    return rect(cell, "met1", (left, middle - 0.13, right, middle + 0.13))


def dummy_tie(cell, device, gate, outer, inner, side):
    # dummy gate and outer strip tied in li1 to the inner strip
    row = contact_row(device, side)
    gx, length = device["gx"][gate], device["lengths"][gate]
    poly_contact(cell, gx, length, row, mcon=False)
    a, b = sorted((device["sx"][outer], device["sx"][inner]))
    edge = device["y1"] if side == "bottom" else device["y2"]
    rect(cell, "li1", (a + 0.06, min(row[0], edge), b + 0.23, max(row[1], edge)))


def join_strip(cell, device, strip, bar, side="right"):
    # strip's met1 into a gate bar at the same end
    sx = device["sx"][strip]
    above = bar[1] > device["y2"]
    y_edge = device["y2"] - 0.2 if above else device["y1"] + 0.2
    x1 = sx - 0.2 if side == "left" else sx + 0.015
    x2 = sx + SD - 0.015 if side == "left" else sx + SD + 0.2
    rect(cell, "met1", (x1, min(y_edge, bar[1]), x2, max(y_edge, bar[3])))


def extend(cell, device, strip, y):
    sx = device["sx"][strip]
    edge = device["y1"] if y < device["y1"] else device["y2"]
    return rect(cell, "met1", (sx + 0.015, min(edge, y), sx + SD - 0.015, max(edge, y)))


# taps

def tap(cell, kind, x, y, w, h, well=True):
    # substrate ("p", VSS) or n-well ("n", VDD) tap, contacted up to met1
    assert kind in ("n", "p")
    r = rect(cell, "tap", (x, y, x + w, y + h))
    assert cuts(cell, "licon1", r, 0.12)
    rect(cell, "li1", r)
    assert cuts(cell, "mcon", r, 0.06)
    rect(cell, "psdm" if kind == "p" else "nsdm", grow(r, IMPLANT))
    if kind == "n" and well:
        rect(cell, "nwell", grow(r, WELL))
    return rect(cell, "met1", r)


# resistors and capacitors

def res_segment(cell, xc, y_body, length):
    # res_high_po_0p35 body and heads, returns the met1 head pads (bottom, top)
    rect(cell, "poly.res", (xc - 0.175, y_body, xc + 0.175, y_body + length))
    rect(cell, "poly", (xc - 0.175, y_body - RES_HEAD, xc + 0.175, y_body + length + RES_HEAD))
    pads = []
    for inner, sign in ((y_body, -1), (y_body + length, 1)):
        outer = inner + sign * RES_HEAD
        rect(cell, "licon1", (xc - 0.095, inner, xc + 0.095, inner + sign * RES_SLOT))
        rect(cell, "li1", (xc - 0.175, inner, xc + 0.175, outer))
        for k in range(5):
            cut(cell, "mcon", xc, inner + sign * (0.28 + 0.36 * k))
        pads.append(rect(cell, "met1", (xc - 0.145, inner, xc + 0.145, outer)))
    return pads


def res_markers(cell, poly):
    rect(cell, "rpm", grow(poly, 0.3))
    rect(cell, "psdm", grow(poly, 0.2))
    rect(cell, "npc", grow(poly, 0.2))


def mim(cell, x, y, side):
    # cap_mim_m3_1 without its met3 plate, which the caller draws
    capm = rect(cell, "capm", (x, y, x + side, y + side))
    top = rect(cell, "met4", grow(capm, -0.3))
    cuts(cell, "via3", top, 0.1)
    return capm


# straight wires

def hline(cell, layer, x1, x2, y, width=0.3):
    return rect(cell, layer, (min(x1, x2) - 0.16, y - width / 2, max(x1, x2) + 0.16, y + width / 2))


def vline(cell, layer, x, y1, y2, width=0.4):
    return rect(cell, layer, (x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2))


def write(name, draw, default):
    """Draw one block into its own library and write it to the path on the command line."""
    out = sys.argv[1] if len(sys.argv) > 1 else default
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    draw(library.new_cell(name))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
