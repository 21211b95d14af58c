# pb_core layout: feedback network, OTA and class-B driver, drawn flat with gdstk
import math

import gdstk

from devices import (
    DOWN, ENDCAP, FLAT, IMPLANT, RES_HEAD, RES_PITCH, SD, UP, centre, contact_row, cut, cuts,
    drop, dummy_tie, extend, fingers, gate_bar, grow, hline, join_strip, mim, mos, pin, place,
    poly_contact, rect, res_markers, res_segment, snap, strip_centre, tap, via, vline, wire, write,
)


# feedback network: R1, Ra, Rb, Rc as one res_high_po array in blocks, C1 and CF as MIM units

RES_LENGTH = 100.0   # every network segment
C1_UNITS = 33
EDGE = 2.0

# head tracks on met2
TRACK_PITCH = 0.5
TRACK_HALF = 0.15
TRACK_CLEAR = 0.45

# MIM units
CAP_SIDE = 2.97
CAP_PITCH = 5.8
CAP_COLUMNS = 4
CF_SLOT = (0, 1)

# Left half of the array, one letter a segment (1 = R1, a = Ra, b = Rb, c = Rc, d = dummy). The
# right half is its mirror image with Ra and Rb exchanged, and one dummy sits between the halves.
# R1 and Rc are then symmetric about the centre, and the block sizes put the centroid of Ra and Rb
# exactly there and give R1 the same second moment as Ra and Rb (within 0.2 %).
# Ra swings with VO and its side walls couple straight into R1 and Rb, whose far ends sit on the
# summing node. Every Ra block therefore has only Ra, Rc or dummies beside it, and since a block of
# the left half becomes the other arm in the right half, Rb blocks are fenced the same way.
HALF_PATTERN = (
    "aaaaaaaaaaad1111111dbbbbbbbbbbbbbbbbbbbbbbbbbbd1111111111111c"
    "aaaaaaaaaaaaaaaaaaaaaaaaaaaaacbbbbbbbbbd11111"
)
END_DUMMIES = 2


def array_pattern():
    exchange = {"a": "b", "b": "a"}
    right = "".join(exchange.get(letter, letter) for letter in reversed(HALF_PATTERN))
    dummies = "d" * END_DUMMIES
    return dummies + HALF_PATTERN + "d" + right + dummies


def resistor_chains(pattern):
    units = {letter: [i for i, ch in enumerate(pattern) if ch == letter] for letter in "1abc"}
    r1, ra, rb, rc = units["1"], units["a"], units["b"], units["c"]

    # Each arm runs through its columns in order, so neighbours within a block differ by one
    # unit's drop. Ra starts from VOF at the right, R1 and Rb end on INN at the right.
    r1_chain = r1
    ra_chain = ra[::-1]

    # (node prefix, columns in series order, side of the first terminal)
    return {
        "R1": ("r1", r1_chain, "bottom"),
        "Ra": ("ra", ra_chain, "bottom"),
        "Rb": ("rb", rb, "top"),
        "Rc": ("rc", rc, "top"),
    }


def other(side):
    return "top" if side == "bottom" else "bottom"


def head_nets(pattern):
    """Nets at the segment heads as {side: {net: [columns]}}."""
    nets = {"bottom": {}, "top": {}}
    ends = {}
    for name, (prefix, chain, first_side) in resistor_chains(pattern).items():
        side = first_side
        for k in range(len(chain) - 1):
            side = other(side)
            nets[side][f"{prefix}_{k + 1}"] = [chain[k], chain[k + 1]]
        ends[name] = ((chain[0], first_side), (chain[-1], other(side)))

    (e_col, e_side), (r1_end, r1_side) = ends["R1"]
    (vof_col, vof_side), (ra_end, ra_side) = ends["Ra"]
    (rb_start, rb_side), (rb_end, rb_end_side) = ends["Rb"]
    (rc_start, rc_side), (vref_col, vref_side) = ends["Rc"]
    assert e_side == r1_side == vof_side == rb_end_side == "bottom"
    assert ra_side == rb_side == rc_side == vref_side == "top"
    nets["bottom"]["E"] = [e_col]
    nets["bottom"]["INN"] = [r1_end, rb_end]
    nets["bottom"]["VOF"] = [vof_col]
    nets["top"]["tee"] = [ra_end, rb_start, rc_start]
    nets["top"]["VREF"] = [vref_col]
    return nets


def assign_tracks(spans, fixed):
    # left-edge packing of x spans onto tracks, fixed nets placed first
    tracks = {}
    used = {}
    for net, track in fixed.items():
        tracks[net] = track
        used.setdefault(track, []).append(spans[net])
    order = sorted((span[0], net) for net, span in spans.items() if net not in fixed)
    for _, net in order:
        x1, x2 = spans[net]
        track = 0
        while any(x1 < b + 0.6 and a < x2 + 0.6 for a, b in used.get(track, [])):
            track += 1
        tracks[net] = track
        used.setdefault(track, []).append((x1, x2))
    return tracks


def outside_bridges(spans, fixed):
    # Ra's links from one block to the next run on tracks outside every other link. A track
    # nearer the heads is crossed by the stubs of the nets beyond it, and each crossing couples
    # about 0.2 fF of R1 or Rb into Ra.
    bridges = {net: span for net, span in spans.items()
               if net.startswith("ra_") and span[1] - span[0] > 2 * RES_PITCH}
    tracks = assign_tracks({net: span for net, span in spans.items() if net not in bridges}, fixed)
    first = max(tracks.values()) + 1
    for net, track in assign_tracks(bridges, {}).items():
        tracks[net] = first + track
    return tracks


def layout_plan():
    pattern = array_pattern()
    nets = head_nets(pattern)
    x_first = EDGE + 0.3 + 0.175
    columns = [snap(x_first + i * RES_PITCH) for i in range(len(pattern))]
    x_array_end = columns[-1] + 0.175 + 0.3

    # MIM block right of the array, bottom row level with the array's body
    x_mim = snap(x_array_end + 1.25)
    rows = math.ceil((C1_UNITS + 1) / CAP_COLUMNS)
    cap_x = [snap(x_mim + 0.2 + CAP_SIDE / 2 + j * CAP_PITCH) for j in range(CAP_COLUMNS)]
    x_inn = snap(cap_x[0] - 1.3)

    # bottom: INN nearest the heads, the links next, E and VOF outermost
    bottom_spans = {net: (columns[min(c)], columns[max(c)]) for net, c in nets["bottom"].items()}
    bottom_spans["INN"] = (columns[min(nets["bottom"]["INN"])], x_inn)
    links = {net: span for net, span in bottom_spans.items() if net not in ("E", "VOF")}
    bottom_tracks = outside_bridges(links, {"INN": 0})
    outer = max(bottom_tracks.values()) + 1
    bottom_tracks["VOF"] = outer
    bottom_tracks["E"] = outer + 1
    bottom_spans["VOF"] = (columns[nets["bottom"]["VOF"][0]], cap_x[CF_SLOT[1]] + 0.1)
    bottom_spans["E"] = (columns[nets["bottom"]["E"][0]], cap_x[CAP_COLUMNS - 1] + 0.1)

    top_spans = {net: (columns[min(c)], columns[max(c)]) for net, c in nets["top"].items()
                 if net != "VREF"}
    top_tracks = outside_bridges(top_spans, {})

    n_bottom = max(bottom_tracks.values()) + 1
    n_top = max(top_tracks.values()) + 1
    y_body = snap(EDGE + 0.2 + TRACK_HALF + (n_bottom - 1) * TRACK_PITCH + TRACK_CLEAR + RES_HEAD)
    cap_y = [snap(y_body + 0.2 + CAP_SIDE / 2 + i * CAP_PITCH) for i in range(rows)]
    top_last = y_body + RES_LENGTH + RES_HEAD + TRACK_CLEAR + (n_top - 1) * TRACK_PITCH
    height = snap(math.ceil((top_last + TRACK_HALF + 0.2 + EDGE) / 0.1) * 0.1)
    width = snap(x_mim + CAP_COLUMNS * CAP_PITCH - 1.2 + 2.5)
    return {
        "pattern": pattern, "nets": nets, "columns": columns, "rows": rows,
        "cap_x": cap_x, "cap_y": cap_y, "x_inn": x_inn,
        "bottom_spans": bottom_spans, "bottom_tracks": bottom_tracks,
        "top_spans": top_spans, "top_tracks": top_tracks,
        "y_body": y_body, "width": width, "height": height,
    }


def track_y(plan, side, track):
    if side == "bottom":
        return snap(plan["y_body"] - RES_HEAD - TRACK_CLEAR - track * TRACK_PITCH)
    return snap(plan["y_body"] + RES_LENGTH + RES_HEAD + TRACK_CLEAR + track * TRACK_PITCH)


def draw_network(cell, x0, y0):
    plan = layout_plan()
    pattern = plan["pattern"]
    columns = [snap(x0 + x) for x in plan["columns"]]
    y_body = snap(y0 + plan["y_body"])
    y_top = y_body + RES_LENGTH + RES_HEAD
    width, height = plan["width"], plan["height"]
    ports = {}

    # resistor array
    for xc in columns:
        res_segment(cell, xc, y_body, RES_LENGTH)
    res_markers(cell, (columns[0] - 0.175, y_body - RES_HEAD, columns[-1] + 0.175, y_top))

    # VSS rail and substrate tap
    ports["VSS"] = [("met1", rect(cell, "met1", (x0, y0, x0 + width, y0 + 1.4)))]
    tap_x1, tap_x2 = x0 + 2.5, x0 + 12.5
    substrate = rect(cell, "tap", (tap_x1, y0 + 0.35, tap_x2, y0 + 1.05))
    rect(cell, "psdm", grow(substrate, IMPLANT))
    rect(cell, "li1", (tap_x1 + 0.1, y0 + 0.53, tap_x2 - 0.1, y0 + 0.87))
    for k in range(28):
        cut(cell, "licon1", tap_x1 + 0.3 + k * 0.34, y0 + 0.7)
    for k in range(25):
        cut(cell, "mcon", tap_x1 + 0.3 + k * 0.38, y0 + 0.7)

    # dummies: both heads on a met1 strip down to the rail, so the device is shorted out
    for i, letter in enumerate(pattern):
        if letter == "d":
            rect(cell, "met1", (columns[i] - 0.145, y0, columns[i] + 0.145, y_top))

    # head links and port taps on met2 tracks
    for side in ("bottom", "top"):
        tracks = plan[side + "_tracks"]
        spans = plan[side + "_spans"]
        for net, cols in plan["nets"][side].items():
            if net not in tracks:
                continue
            ty = snap(y0 + track_y(plan, side, tracks[net]))
            sx1, sx2 = spans[net]
            rect(cell, "met2", (x0 + sx1 - 0.16, ty - TRACK_HALF, x0 + sx2 + 0.16, ty + TRACK_HALF))
            for c in cols:
                xc = columns[c]
                head = y_body - RES_HEAD if side == "bottom" else y_top
                stub_end = ty - 0.16 if side == "bottom" else ty + 0.16
                rect(cell, "met1", (xc - 0.145, head, xc + 0.145, stub_end))
                cut(cell, "via", xc, ty)

    # MIM block: C1 units everywhere but CF's slot
    cap_x = [snap(x0 + x) for x in plan["cap_x"]]
    cap_y = [snap(y0 + y) for y in plan["cap_y"]]
    slots = [(r, c) for r in range(plan["rows"]) for c in range(CAP_COLUMNS)]
    slots.remove(CF_SLOT)
    c1_slots = slots[:C1_UNITS]
    plate = CAP_SIDE / 2 + 0.2
    for r, c in c1_slots + [CF_SLOT]:
        capm = mim(cell, cap_x[c] - CAP_SIDE / 2, cap_y[r] - CAP_SIDE / 2, CAP_SIDE)
        rect(cell, "met3", grow(capm, 0.2))

    # Every unit keeps its own plate, and C1's plates are joined by straps off the met4 bridges'
    # lines, so that no top-plate wire crosses a bottom plate and CF sees what a C1 unit sees.
    c1_set = set(c1_slots)
    for r, c in c1_slots:
        if (r + 1, c) in c1_set:
            rect(cell, "met3", (cap_x[c] - 1.8, cap_y[r] + plate,
                                cap_x[c] - 0.8, cap_y[r + 1] - plate))
        if (r, c + 1) in c1_set:
            rect(cell, "met3", (cap_x[c] + plate, cap_y[r] + 0.8,
                                cap_x[c + 1] - plate, cap_y[r] + 1.8))
    cf_x = cap_x[CF_SLOT[1]]

    # top plates meshed on met4
    filled = set(c1_slots + [CF_SLOT])
    for r, c in filled:
        if (r, c + 1) in filled:
            rect(cell, "met4", (cap_x[c], cap_y[r] - 0.3, cap_x[c + 1], cap_y[r] + 0.3))
        if (r + 1, c) in filled:
            rect(cell, "met4", (cap_x[c] - 0.3, cap_y[r], cap_x[c] + 0.3, cap_y[r + 1]))

    # INN: track 0 into a via stack under the block's corner, met4 up into the mesh
    x_inn = x0 + plan["x_inn"]
    y_inn = y0 + track_y(plan, "bottom", 0)
    via(cell, x_inn - 0.5, y_inn - 0.5, "met2", "met4", 1.0, 1.0)
    rect(cell, "met4", (x_inn - 0.5, y_inn, x_inn + 0.5, cap_y[0]))
    rect(cell, "met4", (x_inn - 0.5, cap_y[0] - 0.5, cap_x[0], cap_y[0] + 0.5))

    # INN port at the right edge, level with the top row
    top_row = max(r for r, c in filled if c == CAP_COLUMNS - 1)
    y_port = cap_y[top_row]
    x_edge = x0 + width
    rect(cell, "met4", (cap_x[-1], y_port - 0.5, x_edge, y_port + 0.5))
    port = rect(cell, "met3", (x_edge - 1.2, y_port - 0.6, x_edge, y_port + 0.6))
    cuts(cell, "via3", port, 0.3)
    ports["INN"] = [("met3", port)]

    # E and VOF: met3 straps from the plates down to pads at the bottom edge
    for net, x_strap in (("VOF", cf_x), ("E", cap_x[-1])):
        ty = y0 + track_y(plan, "bottom", plan["bottom_tracks"][net])
        rect(cell, "met3", (x_strap - 0.5, y0, x_strap + 0.5, cap_y[0] - CAP_SIDE / 2))
        cut(cell, "via2", x_strap, ty)
        ports[net] = [("met3", rect(cell, "met3", (x_strap - 0.6, y0, x_strap + 0.6, y0 + 1.2)))]

    # VREF: straight up from its head to a pad at the top edge
    x_vref = columns[plan["nets"]["top"]["VREF"][0]]
    y_edge = y0 + height
    rect(cell, "met1", (x_vref - 0.145, y_top, x_vref + 0.145, y_edge - 0.6 + 0.16))
    cut(cell, "via", x_vref, y_edge - 0.6)
    pad = rect(cell, "met2", (x_vref - 0.6, y_edge - 1.2, x_vref + 0.6, y_edge))
    ports["VREF"] = [("met2", pad)]
    return ports


# OTA: two-stage Miller amplifier with its bias, clamp, slow sink start and compensation

OTA_WIDTH = 70.0
OTA_HEIGHT = 109.2
AXIS = 26.0          # centre line of the transistor column

# met3 tracks in the channel between transistors and resistors
TRACK = {"VO": 50.2, "X": 51.0, "IB": 51.8, "SG": 52.6, "PB": 53.4, "G": 54.2}

# resistor columns
RES_X0 = 55.6
RES_TOP = 104.68     # top end of every body


def to_track(cell, net, x, y):
    # met2 from a via at (x, y) over to the net's met3 track
    hline(cell, "met2", x, TRACK[net], y)
    drop(cell, TRACK[net], y, "met2", "met3", 0.4)


def draw_rows_n(cell):
    # bias mirror XMB/XMT with dummies: IB | VSS | TAIL
    bias = fingers(cell, "n", 18.985, 4.2, 4, [2, 2, 2, 2], [DOWN, UP, UP, DOWN], bare=(0, 4))
    ib_bar = gate_bar(cell, bias, [1, 2], "top")
    join_strip(cell, bias, 1, ib_bar, "right")
    dummy_tie(cell, bias, 0, 0, 1, "bottom")
    dummy_tie(cell, bias, 3, 4, 3, "bottom")
    extend(cell, bias, 2, 2.9)
    rect(cell, "met1", (22.35, ib_bar[1], 22.65, 9.66))
    drop(cell, 22.5, 9.5)

    # XMPN and a dummy tied to VSS: PB | VSS | VSS
    pair = fingers(cell, "n", 30.5, 4.2, 1, [4, 4], [UP, UP])
    ib = gate_bar(cell, pair, [0], "top")
    tie = gate_bar(cell, pair, [1], "top")
    join_strip(cell, pair, 2, tie, "left")
    extend(cell, pair, 1, 2.9)
    extend(cell, pair, 2, 2.9)
    rect(cell, "met1", (32.65, ib[1], 32.95, 9.66))
    drop(cell, 32.8, 9.5)
    # IB also feeds the sink filter through the channel
    hline(cell, "met2", 0.16, TRACK["IB"], 9.5)
    drop(cell, TRACK["IB"], 9.5, "met2", "met3", 0.4)
    drop(cell, strip_centre(pair["sx"][0]), 4.44)
    to_track(cell, "PB", strip_centre(pair["sx"][0]), 4.44)

    # XM7 (two fingers of W=10) and the leaker XMLK: VSS | VO | VSS | G
    sink = fingers(cell, "n", 41.0, 4.2, 10, [2, 2, 0.5], [UP, UP, DOWN])
    gate_bar(cell, sink, [0, 1], "top", x2=47.45)
    drop(cell, 47.2, 14.52)
    to_track(cell, "SG", 47.2, 14.52)
    poly_contact(cell, sink["gx"][2], 0.5, contact_row(sink, "bottom"))
    rect(cell, "met1", (sink["sx"][2] + 0.015, 2.9, 46.24, sink["y1"]))
    extend(cell, sink, 0, 2.9)
    drop(cell, strip_centre(sink["sx"][1]), 12.0)
    to_track(cell, "VO", strip_centre(sink["sx"][1]), 12.0)
    drop(cell, strip_centre(sink["sx"][3]), 11.0)
    to_track(cell, "G", strip_centre(sink["sx"][3]), 11.0)

    # TAIL rises on met3 from the middle strip of the bias mirror
    via(cell, AXIS - 0.25, 5.95, "met1", "met3", 0.5, 0.5)


def draw_pair(cell):
    # Input pair XM1 (A, gate inn) and XM2 (B, gate VREF), common centroid ABBA over BAAB.
    # The rows mirror each other about the channel with A and B exchanged, so the D1 and X2
    # wiring of one row is the X2 and D1 wiring of the other.
    x = snap(AXIS - 19.015)
    lengths = [6] * 6
    # upper row ABBA, inn on top, VREF in the channel, dummies tied below
    up = fingers(cell, "n", x, 29.5, 8, lengths, [DOWN, UP, DOWN, DOWN, UP, DOWN], bare=(0, 6))
    # lower row BAAB, inn in the channel, VREF at the bottom, dummies tied above
    low = fingers(cell, "n", x, 19.0, 8, lengths, [UP, DOWN, UP, UP, DOWN, UP], bare=(0, 6))
    for row, tie in ((up, "bottom"), (low, "top")):
        dummy_tie(cell, row, 0, 0, 1, tie)
        dummy_tie(cell, row, 5, 6, 5, tie)

    inn_x, vref_x = 4.65, 46.1
    gate_bar(cell, up, [1, 4], "top", x1=inn_x - 0.2)
    gate_bar(cell, low, [2, 3], "top", x1=inn_x - 0.2)
    gate_bar(cell, up, [2, 3], "bottom", x2=vref_x + 0.2)
    gate_bar(cell, low, [1, 4], "bottom", x2=vref_x + 0.2)
    rect(cell, "met1", (inn_x - 0.2, 27.19, inn_x + 0.2, 37.95))
    rect(cell, "met1", (vref_x - 0.2, 17.44, vref_x + 0.2, 29.31))
    drop(cell, vref_x, 17.6)
    hline(cell, "met2", 0.16, vref_x, 17.6)
    drop(cell, inn_x, 32.6)
    hline(cell, "met2", 0.16, inn_x, 32.6)

    # drain and source lines (strips up D1 T X2 T D1, low X2 T D1 T X2)
    s = [strip_centre(sx) for sx in up["sx"]]
    lines = (({1: "D1", 2: "T", 3: "X2", 4: "T", 5: "D1"}, {"D1": 35.5, "T": 33.5, "X2": 31.5}),
             ({1: "X2", 2: "T", 3: "D1", 4: "T", 5: "X2"}, {"D1": 25.0, "T": 23.0, "X2": 21.0}))
    for nets, ys in lines:
        for strip, net in nets.items():
            drop(cell, s[strip], ys[net])
        for net, y in ys.items():
            xs = [s[i] for i, n in nets.items() if n == net]
            reach = {"D1": s[1], "X2": s[5], "T": AXIS}[net]
            hline(cell, "met2", min(xs + [reach]), max(xs + [reach]), y)
    for x_net, y1, y2 in ((s[1], 25.0, 35.5), (s[5], 21.0, 31.5), (AXIS, 23.0, 33.5)):
        drop(cell, x_net, y1, "met2", "met3", 0.4)
        drop(cell, x_net, y2, "met2", "met3", 0.4)
    vline(cell, "met3", s[1], 25.0, 41.0)
    vline(cell, "met3", s[5], 21.0, 41.0)
    vline(cell, "met3", AXIS, 6.2, 33.5)
    return s


def draw_cascodes(cell, s):
    # XMC1 (D1 to D) above the left drain column, XMC2 (X2 to X) mirrored on the right
    left = fingers(cell, "n", s[1] - SD / 2, 40.5, 2, [1], [UP])
    right = fingers(cell, "n", s[5] - SD / 2 - 1.29, 40.5, 2, [1], [UP])
    d_left = gate_bar(cell, left, [0], "top", x1=3.05)
    gate_bar(cell, right, [0], "top", x1=3.05)
    join_strip(cell, left, 1, d_left, "left")
    via(cell, s[1] - 0.25, 40.75, "met1", "met3", 0.5, 0.5)
    via(cell, s[5] - 0.25, 40.75, "met1", "met3", 0.5, 0.5)
    drop(cell, strip_centre(right["sx"][0]), 42.0)
    to_track(cell, "X", strip_centre(right["sx"][0]), 42.0)

    # D up the left edge to XCD
    via(cell, 3.05, 42.57, "met1", "met3", 0.5, 0.5)
    vline(cell, "met3", 3.3, 42.82, 86.9, 0.5)


def draw_loads(cell):
    # Self-cascoded mirror, 3A over 3B on the left and 4A over 4B mirrored on the right. Each
    # side's two gates are one poly contacted in the gap between the rows, and the L=1 dummies
    # at both ends are tied to D3 and X4 in the same gap.
    half = 0.29 + 1 + 0.29 + 20 + 0.29
    x_left = snap(AXIS - 0.3 - half)
    x_right = snap(AXIS + 0.3)
    y8, y2 = 44.6, 53.8
    gap_low, gap_high = 52.6, 53.8
    row = (53.115, 53.285)
    through = (ENDCAP, y2 + 2 + ENDCAP - (y8 + 8))
    d = {}
    # left: outer | D3 | D, right: X | X4 | outer
    d["3A"] = fingers(cell, "p", x_left, y8, 8, [1, 20], [through, through], bare=(0,))
    d["3B"] = fingers(cell, "p", x_left, y2, 2, [1, 20], [FLAT, FLAT], bare=(0,))
    d["4A"] = fingers(cell, "p", x_right, y8, 8, [20, 1], [through, through], bare=(2,))
    d["4B"] = fingers(cell, "p", x_right, y2, 2, [20, 1], [FLAT, FLAT], bare=(2,))

    for upper, lower, outer, inner, dummy, gate in (("3B", "3A", 0, 1, 0, 1),
                                                    ("4B", "4A", 2, 1, 1, 0)):
        a = d[lower]
        for strip in (outer, inner):
            li_x = snap(a["sx"][strip] + (SD - 0.17) / 2)
            rect(cell, "li1", (li_x, gap_low, li_x + 0.17, gap_high))
        sx = a["sx"][inner]
        cuts(cell, "mcon", (snap(sx + 0.06), gap_low, snap(sx + 0.23), gap_high), 0.0, 0.06)
        rect(cell, "met1", (sx + 0.015, gap_low, sx + SD - 0.015, gap_high))
        poly_contact(cell, a["gx"][dummy], 1, row, mcon=False)
        lo, hi = sorted((a["sx"][outer], a["sx"][inner]))
        rect(cell, "li1", (lo + 0.06, row[0], hi + 0.23, row[1]))
        poly_contact(cell, a["gx"][gate], 20, row)

    # one implant across the gap between the halves
    rect(cell, "psdm", (d["3A"]["diff"][2], y8 - IMPLANT, d["4A"]["diff"][0], y2 + 2 + IMPLANT))
    bar = rect(cell, "met1", (d["3A"]["gx"][1] + 0.155, 53.07,
                              d["4A"]["gx"][0] + 20 - 0.155, 53.33))
    drain = d["3A"]["sx"][2]
    rect(cell, "met1", (drain - 0.2, gap_low, drain + SD - 0.015, bar[3]))
    rect(cell, "met1", (drain + 0.015, 42.69, drain + SD - 0.015, y8))

    # X from 4A to the track
    x_strip = strip_centre(d["4A"]["sx"][0])
    drop(cell, x_strip, 45.0)
    to_track(cell, "X", x_strip, 45.0)

    # VDD strips up to the n-tap row
    extend(cell, d["3B"], 2, 57.0)
    extend(cell, d["4B"], 0, 57.0)


def draw_second_stage(cell):
    y = 58.0
    # XM6 (two fingers of W=10): VDD | VO | VDD, gate X on top
    m6 = fingers(cell, "p", 45.0, y, 10, [1, 1], [UP, UP])
    gate_bar(cell, m6, [0, 1], "top", x2=47.95)
    drop(cell, 47.75, 68.32)
    to_track(cell, "X", 47.75, 68.32)
    extend(cell, m6, 0, 57.0)
    extend(cell, m6, 2, 57.0)
    drop(cell, strip_centre(m6["sx"][1]), 63.5)
    to_track(cell, "VO", strip_centre(m6["sx"][1]), 63.5)

    # XMPX: X | VDD, gate G
    px = fingers(cell, "p", 42.0, y, 1, [1], [UP])
    g = gate_bar(cell, px, [0], "top")
    extend(cell, px, 1, 57.0)
    drop(cell, strip_centre(px["sx"][0]), 58.5)
    to_track(cell, "X", strip_centre(px["sx"][0]), 58.5)
    rect(cell, "met1", (42.64, g[1], 42.94, 60.66))
    drop(cell, 42.79, 60.5)

    # a dummy tied to VDD and XMG: VDD | VDD | G, XMG's gate on PB
    p1 = fingers(cell, "p", 32.0, y, 1, [4, 4], [UP, UP])
    tie = gate_bar(cell, p1, [0], "top")
    pb = gate_bar(cell, p1, [1], "top")
    join_strip(cell, p1, 0, tie, "right")
    extend(cell, p1, 0, 57.0)
    extend(cell, p1, 1, 57.0)
    extend(cell, p1, 2, 60.66)
    drop(cell, strip_centre(p1["sx"][2]), 60.5)
    to_track(cell, "G", strip_centre(p1["sx"][2]), 60.5)
    rect(cell, "met1", (38.43, pb[1], 38.73, 61.66))
    drop(cell, 38.58, 61.5)

    # XMPD: VDD | PB, diode
    p2 = fingers(cell, "p", 26.0, y, 1, [4], [UP])
    bar = gate_bar(cell, p2, [0], "top")
    join_strip(cell, p2, 1, bar, "left")
    extend(cell, p2, 0, 57.0)
    extend(cell, p2, 1, 61.66)
    drop(cell, strip_centre(p2["sx"][1]), 61.5)
    to_track(cell, "PB", strip_centre(p2["sx"][1]), 61.5)

    # XCS1 and XCS2: pfet gate capacitors on SG
    cs = fingers(cell, "p", snap(AXIS - 20.435), 70.5, 10, [20, 20], [UP, UP])
    gate_bar(cell, cs, [0, 1], "top", x2=47.5)
    drop(cell, 47.3, 80.82)
    to_track(cell, "SG", 47.3, 80.82)
    for strip in (0, 1, 2):
        extend(cell, cs, strip, 69.8)


def draw_ota_taps(cell):
    # p-taps on VSS: bottom row, below and above the pair
    for y in (16.3, 38.6):
        tap(cell, "p", 3.0, y, 45.5, 0.5)
        rect(cell, "met1", (2.2, y, 3.0, y + 0.5))
    tap(cell, "p", 3.0, 2.4, 45.5, 0.5)
    rect(cell, "met1", (3.0, 0.0, 48.5, 2.9))
    rect(cell, "met1", (2.2, 0.0, 2.7, 39.1))

    # n-taps on VDD and the n-well
    for y in (56.5, 69.3):
        tap(cell, "n", 3.5, y, 44.8, 0.5, well=False)
        rect(cell, "met1", (2.2, y, 3.5, y + 0.5))
    rect(cell, "met1", (2.2, 44.0, 2.7, OTA_HEIGHT))
    rect(cell, "nwell", (3.0, 44.0, 48.8, 81.5))


def draw_ota_resistors(cell):
    # XRZ1..5 (L=50, top half) then XRS1..10 (L=100), one column each, in series
    columns = [snap(RES_X0 + i * RES_PITCH) for i in range(15)]
    pads = []
    for i, xc in enumerate(columns):
        length = 50 if i < 5 else 100
        pads.append(res_segment(cell, xc, RES_TOP - length, length))
    res_markers(cell, (columns[0] - 0.175, 2.6, columns[-1] + 0.175, RES_TOP + RES_HEAD))

    def link(i, j, end):
        a, b = pads[i][end], pads[j][end]
        rect(cell, "met1", (a[0], a[1], b[2], a[3]))

    # XRZ: X at the bottom of column 0, ZC at the top of column 4
    for i in range(4):
        link(i, i + 1, 1 if i % 2 == 0 else 0)
    # XRS: IB at the bottom of column 5, SG at the bottom of column 14
    for i in range(5, 14):
        link(i, i + 1, 1 if i % 2 == 1 else 0)

    for net, column, y in (("X", 0, 53.5), ("IB", 5, 3.1), ("SG", 14, 3.9)):
        drop(cell, columns[column], y)
        hline(cell, "met2", TRACK[net], columns[column], y)
        drop(cell, TRACK[net], y, "met2", "met3", 0.4)
    return columns


def draw_ota(cell, x0, y0):
    local = gdstk.Cell("ota")

    draw_ota_taps(local)
    draw_rows_n(local)
    s = draw_pair(local)
    draw_cascodes(local, s)
    draw_loads(local)
    draw_second_stage(local)
    columns = draw_ota_resistors(local)
    rect(local, "hvi", (2.0, 2.0, 49.5, 82.5))

    # channel tracks
    rect(local, "met3", (TRACK["VO"] - 0.2, 0.0, TRACK["VO"] + 0.2, 100.4))
    spans = {"X": (42.0, 68.32), "IB": (3.1, 9.5), "SG": (3.9, 80.82),
             "PB": (4.44, 61.5), "G": (11.0, 60.5)}
    for net, (y1, y2) in spans.items():
        vline(local, "met3", TRACK[net], y1, y2)

    # XCD on D and VDD
    capm = mim(local, 4.5, 89.0, 16.0)
    plate = rect(local, "met3", grow(capm, 0.14))
    via(local, 3.0, 86.6, "met3", "met4", 0.6, 0.6)
    rect(local, "met4", (3.0, 86.6, 6.0, 89.6))
    rect(local, "met3", (10.0, plate[3], 11.0, 106.3))
    via(local, 10.0, 105.7, "met1", "met3", 1.0, 0.6)
    rect(local, "met1", (10.0, 105.7, 11.0, OTA_HEIGHT))

    # XCC on ZC and VO
    capm = mim(local, 30.0, 95.0, 10.0)
    plate = rect(local, "met3", grow(capm, 0.14))
    rect(local, "met3", (plate[2] - 0.2, 99.6, TRACK["VO"] + 0.2, 100.4))
    drop(local, columns[4], 105.5)
    hline(local, "met2", 45.0, columns[4], 105.5)
    via(local, 44.7, 105.2, "met2", "met4", 0.6, 0.6)
    rect(local, "met4", (39.0, 104.2, 45.3, 105.8))

    # rails and pads
    ports = {
        "VSS": [("met1", rect(local, "met1", (0.0, 0.0, OTA_WIDTH, 1.2)))],
        "VDD": [("met1", rect(local, "met1", (0.0, OTA_HEIGHT - 1.2, OTA_WIDTH, OTA_HEIGHT)))],
        "IB": [("met2", rect(local, "met2", (0.0, 8.9, 1.2, 10.1)))],
        "VREF": [("met2", rect(local, "met2", (0.0, 17.0, 1.2, 18.2)))],
        "inn": [("met2", rect(local, "met2", (0.0, 32.0, 1.2, 33.2)))],
        "VO": [("met3", rect(local, "met3", (49.6, 0.0, 50.8, 1.2)))],
    }
    return place(cell, local, ports, x0, y0)


# driver: class-B pair MN/MP with its pass, park and clamp switches

DRIVER_WIDTH = 33.35
DRIVER_HEIGHT = 29.5

# rows
PTAP_Y = 2.0
MN_Y = 3.4
NROW_Y = 12.4
MP_Y = 15.6
NTAP_Y = 26.5
GAP = (13.4, 15.6)

# columns
CLAMP_X = 2.5
PTAP_X = 3.98
PAIR_X = 6.17
NTAP_X = 11.73
MP_X = 12.63

# lines and pads
INN_Y = 13.72
VOF_Y = 14.5
LINE = 0.32
PAD = 1.0


def join(cell, lower, upper):
    # met1 across the switch gap from a lower-row strip to the upper-row strip above it
    return rect(cell, "met1", (min(lower[0], upper[0]), GAP[0], max(lower[2], upper[2]), GAP[1]))


def bus(cell, strips, y1, y2, x2=None):
    for strip in strips:
        via(cell, snap(centre(strip)[0] - 0.16), y1, "met1", "met2", 0.32, snap(y2 - y1))
    return rect(cell, "met2", (strips[0][0], y1, x2 if x2 else strips[-1][2], y2))


def spine(cell, x, y1, y2, stops):
    for stop in stops:
        via(cell, snap(x - 0.5), stop[0], "met2", "met3", 1.0, snap(stop[1] - stop[0]))
    return rect(cell, "met3", (x - 0.5, y1, x + 0.5, y2))


def merge_npc(cell, left, right):
    # One npc over two gate bars 0.29 apart, whose own npc would be 0.25 apart.
    middle = centre(left)[1]
    rect(cell, "npc", (left[0] - 0.02, middle - 0.185, right[2] + 0.02, middle + 0.185))


def to_edge(cell, x, y):
    return rect(cell, "met2", (0, y - LINE / 2, x + LINE / 2, y + LINE / 2))


def control(cell, bar, x, y, pad_y):
    # gate bar to a met2 pad on the left edge, met1 to y then met2 along y
    rect(cell, "met1", (x - LINE / 2, min(y, centre(bar)[1]) - LINE / 2,
                        x + LINE / 2, max(y, centre(bar)[1]) + LINE / 2))
    drop(cell, x, y)
    to_edge(cell, x, y)
    return rect(cell, "met2", (0, pad_y, PAD, pad_y + PAD))


def draw_driver(cell, x0, y0):
    local = gdstk.Cell("driver")
    ports = {}

    # class-B pair with dummies, MN centred under MP, outer strips on the rails and E inside
    mn_x = snap(MP_X + (18.19 - 11.03) / 2)
    mn = mos(local, "n", mn_x, MN_Y, 10, 1.5, fingers=4, gate="top", dummies=True)
    mp = mos(local, "p", MP_X, MP_Y, 10, 1.5, fingers=8, gate="bottom", dummies=True, well=False)
    axis = snap(centre(mp["diff"])[0])

    # lower switch row: XCN | XKN, XPN1, XPP1
    xcn = mos(local, "n", CLAMP_X, NROW_Y, 1, 0.5, gate="bottom")
    xkn = mos(local, "n", PAIR_X - 1.29, NROW_Y, 1, 1, gate="bottom")
    npass = mos(local, "n", PAIR_X, NROW_Y, 1, 1, fingers=2, gate="bottom")
    merge_npc(local, xkn["gate"], npass["gate"])

    # upper switch row: XCP | XPN2, XPP2, XKP
    xcp = mos(local, "p", CLAMP_X, MP_Y, 1, 0.5, gate="top", well=False)
    ppass = mos(local, "p", PAIR_X - 0.5, MP_Y, 1, 1.5, fingers=2, gate="top", well=False)
    xkp = mos(local, "p", PAIR_X - 0.5 + 3.58, MP_Y, 1, 1.5, gate="top", well=False)
    merge_npc(local, ppass["gate"], xkp["gate"])

    # taps and well
    tap(local, "p", PTAP_X + 0.9, PTAP_Y, mn["diff"][2] + 0.4 - PTAP_X - 0.9, 0.5)
    tap(local, "p", PTAP_X, PTAP_Y, 0.5, GAP[0] - PTAP_Y)
    tap(local, "n", NTAP_X, MP_Y, 0.5, NTAP_Y - 0.4 - MP_Y, well=False)
    tap(local, "n", NTAP_X, NTAP_Y, mp["diff"][2] - NTAP_X, 0.5, well=False)
    rect(local, "nwell", (CLAMP_X - 0.5, MP_Y - 0.5, mp["diff"][2] + 0.5, NTAP_Y + 1.0))
    rect(local, "met1", (NTAP_X, NTAP_Y - 0.4, NTAP_X + 0.5, NTAP_Y))

    # Implants bridge the 0.4 gaps between tap pieces, which would leave 0.15 of spacing.
    rect(local, "psdm", (PTAP_X - 0.125, PTAP_Y - 0.125, PTAP_X + 1.025, PTAP_Y + 0.625))
    rect(local, "nsdm", (NTAP_X - 0.125, NTAP_Y - 0.525, NTAP_X + 0.625, NTAP_Y + 0.625))

    # park sources to their taps in li1
    vss = xkn["strips"][0]
    rect(local, "li1", (PTAP_X + 0.4, NROW_Y + 0.2, vss[0] + 0.1, NROW_Y + 0.8))
    vdd = xkp["strips"][1]
    rect(local, "li1", (vdd[0] + 0.1, MP_Y + 0.2, NTAP_X + 0.1, MP_Y + 0.8))

    # rails
    rect(local, "met1", (0, 0, DRIVER_WIDTH, PTAP_Y + 0.5))
    via(local, 0, 0, "met1", "met2", DRIVER_WIDTH, 1.5)
    rect(local, "met1", (0, NTAP_Y, DRIVER_WIDTH, DRIVER_HEIGHT))
    via(local, 0, DRIVER_HEIGHT - 1.5, "met1", "met2", DRIVER_WIDTH, 1.5)
    ports["VSS"] = [("met2", (0, 0, DRIVER_WIDTH, 1.5))]
    ports["VDD"] = [("met2", (0, DRIVER_HEIGHT - 1.5, DRIVER_WIDTH, DRIVER_HEIGHT))]

    # array buses on met2
    bus(local, mn["source"], 4.9, 6.1)
    bus(local, mn["drain"], 10.3, 11.5)
    bus(local, mp["drain"], 17.6, 18.8, DRIVER_WIDTH)
    bus(local, mp["source"], 22.4, 23.6)
    ports["E"] = [("met2", (DRIVER_WIDTH - 1.2, 17.6, DRIVER_WIDTH, 18.8))]

    # spines on met3: E on the axis, VDD and VSS in pairs about it
    spine(local, axis, 10.3, 18.8, [(10.3, 11.5), (17.6, 18.8)])
    for side in (-1, 1):
        spine(local, axis + side * 2.4, 4.9, DRIVER_HEIGHT,
              [(4.9, 6.1), (DRIVER_HEIGHT - 1.5, DRIVER_HEIGHT)])
        spine(local, axis + side * 4.6, 0, 23.6, [(0, 1.5), (22.4, 23.6)])

    # switch columns across the gap
    join(local, xcn["strips"][0], xcp["strips"][0])
    join(local, xcn["strips"][1], xcp["strips"][1])
    gn = join(local, npass["strips"][0], ppass["strips"][0])
    vof = join(local, npass["strips"][1], ppass["strips"][1])
    gp = join(local, npass["strips"][2], ppass["strips"][2])

    # gn: met2 over the VOF and gp columns, then met1 to the MN gate bar
    gn_bar = mn["gate"]
    gn_y = centre(gn_bar)[1]
    drop(local, centre(gn)[0], gn_y)
    hop = snap(gp[2] + 0.375)
    wire(local, "met2", centre(gn)[0], gn_y, hop, gn_y, LINE)
    drop(local, hop, gn_y)
    rect(local, "met1", (hop, gn_bar[1], gn_bar[0], gn_bar[3]))

    # gp: met1 straight to the MP gate bar
    gp_bar = mp["gate"]
    rect(local, "met1", (gp[0], gp_bar[1], gp_bar[0], gp_bar[3]))

    # inn and VOF to the left edge
    inn_x = centre(xcn["strips"][0])[0]
    drop(local, inn_x, INN_Y)
    to_edge(local, inn_x, INN_Y)
    ports["inn"] = [("met2", rect(local, "met2", (0, INN_Y + 0.16 - PAD, PAD, INN_Y + 0.16)))]
    drop(local, centre(xcn["strips"][1])[0], VOF_Y)
    drop(local, centre(vof)[0], VOF_Y)
    to_edge(local, centre(vof)[0], VOF_Y)
    ports["VOF"] = [("met2", rect(local, "met2", (0, VOF_Y - 0.16, PAD, VOF_Y - 0.16 + PAD)))]

    # switch gates to the left edge
    bar = xcn["gate"]
    ports["ENGB"] = [("met2", control(local, bar, centre(bar)[0], 11.9, 11.4))]
    bar = xkn["gate"]
    ports["PARK"] = [("met2", control(local, bar, centre(bar)[0], 10.4, 9.9))]
    bar = npass["gate"]
    ports["PASS"] = [("met2", control(local, bar, 7.6, 8.9, 8.4))]
    bar = xcp["gate"]
    ports["ENG"] = [("met2", control(local, bar, centre(bar)[0], centre(bar)[1], 16.42))]
    bar = ppass["gate"]
    ports["PASSB"] = [("met2", control(local, bar, 6.7, 18.3, 17.8))]
    bar = xkp["gate"]
    ports["PARKB"] = [("met2", control(local, bar, centre(bar)[0], 19.8, 19.3))]

    # one hvi over the whole region, so the merged hvi has no seams here
    rect(local, "hvi", (0, 0, DRIVER_WIDTH, DRIVER_HEIGHT))
    return place(cell, local, ports, x0, y0)


# core: the three regions placed and joined by straight wires

NETWORK_AT = (0.0, 0.0)
# The OTA's inn pad must sit level with the network's INN port, which follows the track count.
OTA_AT = (219.0, 17.7)
DRIVER_AT = (232.0, -16.0)


def draw_core(cell):
    net = draw_network(cell, *NETWORK_AT)
    amp = draw_ota(cell, *OTA_AT)
    drv = draw_driver(cell, *DRIVER_AT)
    net = {k: v[0][1] for k, v in net.items()}
    amp = {k: v[0][1] for k, v in amp.items()}
    drv = {k: v[0][1] for k, v in drv.items()}

    # summing node: network to OTA on met3, down to the clamp on met4
    inn = net["INN"]
    y = centre(amp["inn"])[1]
    x_drop = OTA_AT[0] - 3.2
    rect(cell, "met3", (inn[0], y - 0.6, amp["inn"][2], y + 0.6))
    via(cell, amp["inn"][0], amp["inn"][1], "met2", "met3", 1.2, 1.2)
    via(cell, x_drop, y - 0.6, "met3", "met4", 1.2, 1.2)
    clamp = drv["inn"]
    yc = centre(clamp)[1]
    rect(cell, "met4", (x_drop, yc - 0.6, x_drop + 1.2, y + 0.6))
    via(cell, x_drop, yc - 0.6, "met3", "met4", 1.2, 1.2)
    rect(cell, "met3", (x_drop, clamp[1], clamp[2], clamp[3]))
    via(cell, clamp[0], clamp[1], "met2", "met3", clamp[2] - clamp[0], clamp[3] - clamp[1])

    # VOF: network head down, met2 along to the driver's pad
    vof = net["VOF"]
    pad = drv["VOF"]
    rect(cell, "met3", (vof[0], pad[1], vof[2], vof[3]))
    via(cell, vof[0], pad[1], "met2", "met3", vof[2] - vof[0], pad[3] - pad[1])
    vof_wire = rect(cell, "met2", (vof[0], pad[1], pad[2], pad[3]))

    # electrode: under the driver and up its right side on 1.2 um met3
    e = net["E"]
    pad = drv["E"]
    low = DRIVER_AT[1] - 5.0
    rect(cell, "met3", (e[0], low - 1.2, e[2], e[3]))
    rect(cell, "met3", (e[0], low - 1.2, pad[2] + 2.4, low))
    rect(cell, "met3", (pad[2] + 1.2, low - 1.2, pad[2] + 2.4, pad[3]))
    e_wire = rect(cell, "met3", (pad[0], pad[1], pad[2] + 2.4, pad[3]))
    via(cell, pad[0], pad[1], "met2", "met3", pad[2] - pad[0], pad[3] - pad[1])

    # reference: network top over to the OTA's pad in the channel
    vref = net["VREF"]
    pad = amp["VREF"]
    top = vref[3] + 2.5
    x_riser = OTA_AT[0] - 5.5
    rect(cell, "met2", (vref[0], vref[1], vref[2], top))
    vref_wire = rect(cell, "met2", (vref[0], top - 1.2, x_riser + 1.2, top))
    rect(cell, "met2", (x_riser, pad[1], x_riser + 1.2, top))
    rect(cell, "met2", (x_riser, pad[1], pad[2], pad[3]))

    # supplies
    rail = drv["VDD"]
    xv = OTA_AT[0] + 73.0
    rect(cell, "met2", (rail[2] - 1.0, rail[1], xv + 2.0, rail[3]))
    vdd_wire = rect(cell, "met2", (xv, rail[1], xv + 2.0, amp["VDD"][3]))
    via(cell, xv, amp["VDD"][1], "met1", "met2", 2.0, amp["VDD"][3] - amp["VDD"][1])
    rect(cell, "met1", (amp["VDD"][2] - 1.0, amp["VDD"][1], xv + 2.0, amp["VDD"][3]))

    bus_y = low - 4.0
    vss_wire = rect(cell, "met2", (0.0, bus_y - 2.0, xv + 2.0, bus_y))
    rect(cell, "met1", (1.0, bus_y - 2.0, 3.0, net["VSS"][3]))
    via(cell, 1.0, bus_y - 2.0, "met1", "met2", 2.0, 2.0)
    rail = drv["VSS"]
    rect(cell, "met2", (DRIVER_AT[0] + 5.0, bus_y - 2.0, DRIVER_AT[0] + 7.0, rail[3]))
    rail = amp["VSS"]
    rect(cell, "met1", (rail[2] - 3.0, bus_y - 2.0, rail[2] - 1.0, rail[3]))
    via(cell, rail[2] - 3.0, bus_y - 2.0, "met1", "met2", 2.0, 2.0)

    # pins
    pin(cell, "VDD", "met2", vdd_wire)
    pin(cell, "VSS", "met2", vss_wire)
    pin(cell, "E", "met3", e_wire)
    pin(cell, "VREF", "met2", vref_wire)
    pin(cell, "VO", "met3", amp["VO"])
    pin(cell, "VOF", "met2", vof_wire)
    pin(cell, "IB", "met2", amp["IB"])
    for name in ("ENG", "ENGB", "PASS", "PASSB", "PARK", "PARKB"):
        pin(cell, name, "met2", drv[name])


if __name__ == "__main__":
    write("pb_core", draw_core, "build/gds/pb_core.gds")
