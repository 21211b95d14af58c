# pb_pi layout: Gm, output steering, follower and the MIM stack, drawn flat with gdstk
from devices import (
    ENDCAP, HEAD, SD, centre, drop, dummy_tie, extend, fingers, gate_bar, hline, join_strip, mim,
    pin, rect, strip_centre, tap, via, vline, write,
)

# The transistors sit above the capacitors. From the bottom: VSS rail, bias block (NB), the
# nfet mirror stacks (NM1, NM2), the small nfets (N3), the small pfets (P3), the input pair and
# the pfet bias and mirror stacks (P1). Nets between bands run on met3 tracks in a channel on
# the left, VP and VINT come down to the capacitors on the right.

WIDTH = 102.1
X0 = 11.0            # left edge of every device row
GAP = 0.7            # between rows that share their gates

# bands (diffusion edges)
NB_Y = 73.6
NM1_Y = 80.9
NM2_Y = 83.6
N3_TOP = 92.6
P3_BOT = 96.6
PAIR_Y = 104.7
P1_Y = 123.7

# rails and taps
VSS_RAIL = (71.6, 73.0)
VDD_RAIL = (129.0, 130.2)
PTAP_ROW = 72.0
PTAP_MID = 86.5
PTAP_X = 93.0
NTAP_MID = 103.2
NTAP_TOP = 129.2

# channel tracks on met3, one a net
TRACK_NETS = ["PB", "CP", "BT", "A1", "A2", "OL", "BL", "CN", "B", "OH"]
TRACK_X = {net: round(1.6 + 0.8 * i, 3) for i, net in enumerate(TRACK_NETS)}

# switch rows, and the lines that carry their gates to the right edge
SWITCH_X = 80.0
N_LINES = {3: 91.2, 2: 90.6, 1: 90.0, 0: 89.4}
P_LINES = {3: 97.9, 2: 98.5, 1: 99.1, 0: 99.7}
SW5_X = 99.0
SW5B_X = 99.8

# lines in the gap between N3 and P3
O_Y = 93.6
D_Y = 94.2
VP_Y = 94.8
STACK_Y = 95.6

# capacitors
CAP_INT = 33.9
CAP_P = 27.6
CAP_STEP = 35.9
CP_X = 74.0


class Tracks:
    """Stubs from device strips to the channel, and the track lengths they need."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = {}

    def stub(self, net, x, y):
        track = TRACK_X[net]
        hline(self.cell, "met2", track, x, y)
        drop(self.cell, x, y)
        drop(self.cell, track, y, "met2", "met3", 0.4)
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.spans.items():
            vline(self.cell, "met3", TRACK_X[net], low, high)


def block(cell, kind, x, y, w, lengths, rows, heads, bare=()):
    """Rows of one diffusion each, stacked GAP apart and crossed by shared gates."""
    devices = [fingers(cell, kind, x, y + i * (w + GAP), w, lengths, [(0, 0)] * len(lengths), bare)
               for i in range(rows)]
    for gx, length, (below, above) in zip(devices[0]["gx"], lengths, heads):
        rect(cell, "poly", (gx, devices[0]["y1"] - below, gx + length, devices[-1]["y2"] + above))
    return devices


def bridge(cell, lower, upper, strip):
    # same net in the same column of two rows
    sx = lower["sx"][strip]
    rect(cell, "met1", (sx + 0.015, lower["y2"], sx + SD - 0.015, upper["y1"]))


def strip_x(device, strip):
    return strip_centre(device["sx"][strip])


def middle(device):
    return (device["y1"] + device["y2"]) / 2


def draw_bias(cell, tracks):
    # NB: every IB copy, W=1 L=2x20, rows BT | PB, CP | IB | IB, gates contacted on top
    rows = block(cell, "n", X0, NB_Y, 1, [20] * 4, 4, [(ENDCAP, HEAD)] * 4)
    bt, pbcp, ib_low, ib_high = rows
    for strip in range(5):
        bridge(cell, ib_low, ib_high, strip)
    for lower, upper in zip(rows, rows[1:]):
        bridge(cell, lower, upper, 2)
    extend(cell, bt, 2, VSS_RAIL[1])
    bar = gate_bar(cell, ib_high, [0, 1, 2, 3], "top")
    join_strip(cell, ib_high, 0, bar, "right")
    join_strip(cell, ib_high, 4, bar, "left")

    # BT ends and bt1 middles across the VSS column
    y_bt, y_mid = bt["y1"] + 0.25, bt["y1"] + 0.75
    tracks.stub("BT", strip_x(bt, 4), y_bt)
    drop(cell, strip_x(bt, 0), y_bt)
    for strip in (1, 3):
        drop(cell, strip_x(bt, strip), y_mid)
    hline(cell, "met2", strip_x(bt, 1), strip_x(bt, 3), y_mid)

    tracks.stub("PB", strip_x(pbcp, 0), pbcp["y1"] + 0.25)
    tracks.stub("CP", strip_x(pbcp, 4), pbcp["y1"] + 0.75)

    # mb1 across the VSS column, IB out to its pad
    y_mb = ib_low["y1"] + 0.75
    for strip in (1, 3):
        drop(cell, strip_x(ib_low, strip), y_mb)
    hline(cell, "met2", strip_x(ib_low, 1), strip_x(ib_low, 3), y_mb)
    y_ib = ib_low["y1"] + 0.25
    drop(cell, strip_x(ib_low, 0), y_ib)
    ib_pad = hline(cell, "met2", 0.16, strip_x(ib_low, 0), y_ib)

    # NM1 and NM2: W=0.5 L=4x20 stacks, output row below the diode row, VSS on the right
    for net, out, y in (("A1", "OL", NM1_Y), ("A2", "BL", NM2_Y)):
        stack = block(cell, "n", X0, y, 0.5, [20] * 4, 2, [(ENDCAP, HEAD)] * 4, bare=(1, 2, 3))
        low, high = stack
        bar = gate_bar(cell, high, [0, 1, 2, 3], "top")
        join_strip(cell, high, 0, bar, "right")
        rect(cell, "met1", (low["sx"][4] + 0.015, low["y1"], PTAP_X, high["y2"]))
        tracks.stub(out, strip_x(low, 0), middle(low))
        tracks.stub(net, strip_x(high, 0), middle(high))

    # one hvntm over the three blocks, so that it has no gaps under 0.7
    right = low["diff"][2]
    rect(cell, "hvntm", (X0 - 0.185, NB_Y - 0.185, right + 0.185, NM2_Y + 1.7 + 0.185))
    return ib_pad


def draw_small_n(cell, tracks):
    # K: cascodes XN1K, XN2K and the diode XMCN1 on one L=8 gate (CN), contacted below
    k = block(cell, "n", X0, N3_TOP - 4.4, 1, [8], 3, [(HEAD, ENDCAP)])
    cn1_row, b_row, o_row = k
    bar = gate_bar(cell, cn1_row, [0], "bottom")
    join_strip(cell, cn1_row, 1, bar, "left")
    tracks.stub("CN", bar[0] + 0.4, centre(bar)[1])
    tracks.stub("BL", strip_x(b_row, 0), b_row["y1"] + 0.25)
    tracks.stub("B", strip_x(b_row, 1), b_row["y1"] + 0.75)
    tracks.stub("OL", strip_x(o_row, 0), o_row["y1"] + 0.25)

    # XMCN2, diode CN1 to VSS
    m = fingers(cell, "n", 21.0, cn1_row["y1"], 1, [8], [(HEAD, ENDCAP)])
    bar = gate_bar(cell, m, [0], "bottom")
    join_strip(cell, m, 0, bar, "right")
    extend(cell, m, 1, PTAP_MID + 0.5)
    y = middle(m)
    drop(cell, strip_x(cn1_row, 0), y)
    drop(cell, strip_x(m, 0), y)
    hline(cell, "met2", strip_x(cn1_row, 0), strip_x(m, 0), y)

    # XB1, XB2: BD | BT | D, gates VP and D contacted on top
    xb = fingers(cell, "n", 31.5, N3_TOP - 1, 1, [2, 2], [(ENDCAP, HEAD)] * 2)
    vp_bar = gate_bar(cell, xb, [0], "top")
    d_bar = gate_bar(cell, xb, [1], "top")
    join_strip(cell, xb, 2, d_bar, "left")
    tracks.stub("BT", strip_x(xb, 1), xb["y1"] + 0.75)
    x_vp = centre(vp_bar)[0]
    rect(cell, "met1", (x_vp - 0.15, vp_bar[1], x_vp + 0.15, VP_Y + 0.16))
    drop(cell, x_vp, VP_Y)
    extend(cell, xb, 2, D_Y + 0.16)
    drop(cell, strip_x(xb, 2), D_Y)

    right = SWITCH_X + 5.45
    rect(cell, "hvntm", (X0 - 0.185, cn1_row["y1"] - 0.185, right + 0.185, N3_TOP + 0.185))
    return {"k": k, "xb": xb, "vp_x": x_vp}


def draw_small_p(cell, tracks, small_n):
    k, xb = small_n["k"], small_n["xb"]

    # CPK: XP3K and the diode XMCP2 on one L=8 gate (CP), contacted on top
    cpk = block(cell, "p", X0, P3_BOT, 2, [8], 2, [(ENDCAP, HEAD)])
    oh_row, cp_row = cpk
    bar = gate_bar(cell, cp_row, [0], "top")
    join_strip(cell, cp_row, 1, bar, "left")
    tracks.stub("CP", bar[0] + 0.4, centre(bar)[1])
    tracks.stub("OH", strip_x(oh_row, 0), oh_row["y1"] + 1.0)

    # O straight up from XN1K to XP3K
    sx = k[2]["sx"][1]
    rect(cell, "met1", (sx + 0.015, N3_TOP, sx + SD - 0.015, P3_BOT))
    drop(cell, strip_centre(sx), O_Y)

    # XMCP3, diode CP1 to VDD
    m = fingers(cell, "p", 21.0, cp_row["y1"], 2, [8], [(ENDCAP, HEAD)])
    bar = gate_bar(cell, m, [0], "top")
    join_strip(cell, m, 0, bar, "right")
    extend(cell, m, 1, NTAP_MID)
    y = middle(m)
    drop(cell, strip_x(cp_row, 0), y)
    drop(cell, strip_x(m, 0), y)
    hline(cell, "met2", strip_x(cp_row, 0), strip_x(m, 0), y)

    # XBP1, XBP2: BD | VDD | D, both gates BD, contacted below so that VDD can leave on top
    xbp = fingers(cell, "p", 31.5, P3_BOT, 2, [8, 8], [(HEAD, ENDCAP)] * 2)
    bar = gate_bar(cell, xbp, [0, 1], "bottom")
    join_strip(cell, xbp, 0, bar, "right")
    sx = xb["sx"][0]
    rect(cell, "met1", (sx + 0.015, N3_TOP, sx + SD - 0.015, P3_BOT))
    extend(cell, xbp, 1, NTAP_MID)
    extend(cell, xbp, 2, D_Y - 0.16)
    drop(cell, strip_x(xbp, 2), D_Y)

    hline(cell, "met2", strip_centre(k[2]["sx"][1]), SWITCH_X + 1.29 + SD / 2, O_Y)
    hline(cell, "met2", strip_x(xb, 2), SWITCH_X + SD / 2, D_Y)
    hline(cell, "met2", small_n["vp_x"], SWITCH_X + 2 * 1.29 + SD / 2, VP_Y)
    return cpk


def draw_switches(cell):
    # D | O | VP | VINT | VP in both rows, nfet gates SW5B SW5 PR5 RST5, pfet SW5 SW5B PR5B RST5B
    nsw = fingers(cell, "n", SWITCH_X, N3_TOP - 0.42, 0.42, [1] * 4, [(HEAD, ENDCAP)] * 4)
    psw = fingers(cell, "p", SWITCH_X, P3_BOT, 0.42, [1] * 4, [(ENDCAP, HEAD)] * 4)
    for strip in range(5):
        bridge(cell, nsw, psw, strip)
    x = [strip_x(nsw, strip) for strip in range(5)]
    drop(cell, x[0], D_Y)
    drop(cell, x[1], O_Y)
    drop(cell, x[2], VP_Y)
    drop(cell, x[4], VP_Y)
    hline(cell, "met2", x[2], x[4], VP_Y)
    via(cell, x[3] - 0.2, STACK_Y - 0.2, "met1", "met3", 0.4, 0.4)
    # VP's stack is larger because its met3 pad stands alone and needs 0.24 um2
    via(cell, x[4] - 0.25, STACK_Y - 0.3, "met1", "met4", 0.5, 0.6)

    # Each gate drops to its own line, the rightmost nearest the row, so no line crosses a riser.
    ends = {}
    for device, side, lines, names in ((nsw, "bottom", N_LINES, ["SW5B", "SW5", "PR5", "RST5"]),
                                       (psw, "top", P_LINES, ["SW5", "SW5B", "PR5B", "RST5B"])):
        for gate, name in enumerate(names):
            bar = gate_bar(cell, device, [gate], side)
            gx, gy = centre(bar)
            drop(cell, gx, gy)
            y = lines[gate]
            rect(cell, "met2", (gx - 0.15, min(gy, y) - 0.15, gx + 0.15, max(gy, y) + 0.15))
            ends.setdefault(name, []).append((gx, y))

    # XRSV above the pfet row on the RST5B gate, VINT | VREF
    rsv_y = P_LINES[0] + 0.8
    gx = psw["gx"][3]
    rect(cell, "poly", (gx, psw["y2"], gx + 1, rsv_y + 2 + ENDCAP))
    rsv = fingers(cell, "p", psw["sx"][3], rsv_y, 2, [1], [(0, 0)])
    rect(cell, "met1", (psw["sx"][3] + 0.015, psw["y2"], psw["sx"][3] + SD - 0.015, rsv["y1"]))
    drop(cell, strip_x(rsv, 1), rsv["y2"] - 0.25)
    return ends, x, rsv


def draw_gate_lines(cell, ends):
    # SW5 and SW5B drive a gate in each row: the nfet's line climbs to the pfet's on met1
    ports = {}
    for name, points in ends.items():
        (gx, y), *rest = sorted(points, key=lambda point: -point[1])
        for xn, yn in rest:
            x_join = SW5_X if name == "SW5" else SW5B_X
            hline(cell, "met2", xn, x_join, yn)
            drop(cell, x_join, yn)
            drop(cell, x_join, y)
            rect(cell, "met1", (x_join - 0.15, yn, x_join + 0.15, y))
        hline(cell, "met2", gx, WIDTH - 0.16, y)
        ports[name] = (WIDTH - 1.0, y - 0.15, WIDTH, y + 0.15)
    return ports


def draw_pair(cell, tracks, rsv):
    # XM1 (A, gate IN) and XM2 (B, gate VREF) as two W=8 L=16 units each, common centroid
    # D A B D over D B A D. The rows mirror each other about the channel, where both VREF
    # contacts sit under one plate, and the dummies are tied to their inner strip.
    lengths = [16] * 4
    low = fingers(cell, "p", X0, PAIR_Y, 8, lengths,
                  [(HEAD, ENDCAP), (ENDCAP, HEAD), (HEAD, ENDCAP), (HEAD, ENDCAP)], bare=(0, 4))
    up_y = PAIR_Y + 8 + 2.0
    up = fingers(cell, "p", X0, up_y, 8, lengths,
                 [(ENDCAP, HEAD), (ENDCAP, HEAD), (HEAD, ENDCAP), (ENDCAP, HEAD)], bare=(0, 4))
    dummy_tie(cell, low, 0, 0, 1, "bottom")
    dummy_tie(cell, low, 3, 4, 3, "bottom")
    dummy_tie(cell, up, 0, 0, 1, "top")
    dummy_tie(cell, up, 3, 4, 3, "top")

    # IN on the outer sides, joined on the left
    in_x = X0 - 0.7
    top = gate_bar(cell, up, [1], "top", x1=in_x - 0.2)
    bottom = gate_bar(cell, low, [2], "bottom", x1=in_x - 0.2)
    rect(cell, "met1", (in_x - 0.2, bottom[1], in_x + 0.2, top[3]))
    in_y = PAIR_Y + 5.8
    drop(cell, in_x, in_y)
    in_pad = hline(cell, "met2", 0.16, in_x, in_y)

    # VREF plate in the channel, out to the pad on the left and over to XRSV
    a = gate_bar(cell, low, [1], "top")
    b = gate_bar(cell, up, [2], "bottom")
    plate = rect(cell, "met1", (a[0], a[1], b[2], b[3]))
    vref_y = round(centre(plate)[1], 3)
    drop(cell, plate[0] + 0.5, vref_y)
    vref_pad = hline(cell, "met2", 0.16, plate[0] + 0.5, vref_y)
    x_rsv = strip_x(rsv, 1)
    rect(cell, "met1", (plate[2] - 0.5, vref_y - 0.3, x_rsv + 0.2, vref_y + 0.3))
    drop(cell, x_rsv, vref_y)
    rect(cell, "met2", (x_rsv - 0.16, rsv["y2"] - 0.41, x_rsv + 0.16, vref_y + 0.16))

    # drains to the channel, A1 on strips up 1 and low 3, A2 on up 3 and low 1
    tracks.stub("A2", strip_x(low, 1), PAIR_Y + 2.0)
    tracks.stub("A1", strip_x(low, 3), PAIR_Y + 3.3)
    tracks.stub("A1", strip_x(up, 1), up_y + 2.3)
    tracks.stub("A2", strip_x(up, 3), up_y + 3.6)

    # TAIL rises on met3 from the common strips
    x_tail = strip_x(low, 2)
    via(cell, x_tail - 0.2, low["y2"] - 1.0, "met1", "met3", 0.4, 0.4)
    via(cell, x_tail - 0.2, up["y1"] + 0.6, "met1", "met3", 0.4, 0.4)
    return {"IN": in_pad, "VREF": vref_pad, "tail_x": x_tail, "tail_y": low["y2"] - 0.8}


def draw_top(cell, tracks, tail):
    # PB block: XMCP (CN), XMT (TAIL) and the diode XMPB, W=1 L=2x20, VDD on the right
    rows = block(cell, "p", X0, P1_Y, 1, [20, 20], 3, [(ENDCAP, HEAD)] * 2, bare=(1,))
    cn, tail_row, pb = rows
    for lower, upper in zip(rows, rows[1:]):
        bridge(cell, lower, upper, 2)
    extend(cell, pb, 2, VDD_RAIL[0])
    bar = gate_bar(cell, pb, [0, 1], "top")
    join_strip(cell, pb, 0, bar, "right")
    tracks.stub("CN", strip_x(cn, 0), cn["y1"] + 0.5)
    tracks.stub("PB", strip_x(pb, 0), pb["y1"] + 0.5)

    y = middle(tail_row)
    drop(cell, strip_x(tail_row, 0), y)
    hline(cell, "met2", strip_x(tail_row, 0), tail["tail_x"], y)
    via(cell, tail["tail_x"] - 0.2, y - 0.2, "met2", "met3", 0.4, 0.4)
    vline(cell, "met3", tail["tail_x"], tail["tail_y"], y)

    # PM3: XP3O below the diode XP3, W=0.5 L=2x20, rows in the PB block's gaps, VDD on the right
    x = 53.45
    stack = fingers(cell, "p", x, P1_Y + 1.1, 0.5, [20, 20], [(ENDCAP, ENDCAP)] * 2, bare=(1,))
    diode = fingers(cell, "p", x, P1_Y + 2.8, 0.5, [20, 20], [(0, 0)] * 2, bare=(1,))
    for gx in diode["gx"]:
        rect(cell, "poly", (gx, stack["y2"], gx + 20, diode["y2"] + HEAD))
    bridge(cell, stack, diode, 2)
    extend(cell, diode, 2, VDD_RAIL[0])
    bar = gate_bar(cell, diode, [0, 1], "top")
    join_strip(cell, diode, 0, bar, "right")
    tracks.stub("OH", strip_x(stack, 0), middle(stack))
    tracks.stub("B", strip_x(diode, 0), middle(diode))
    return stack


def draw_taps(cell):
    # substrate: bottom row, a column on the right, a row under N3
    tap(cell, "p", X0, PTAP_ROW, PTAP_X - 0.4 - X0, 0.5)
    tap(cell, "p", X0, PTAP_MID, PTAP_X - 0.4 - X0, 0.5)
    tap(cell, "p", PTAP_X, PTAP_ROW, 0.5, PTAP_MID + 0.5 - PTAP_ROW)
    rect(cell, "met1", (PTAP_X - 0.4, PTAP_MID, PTAP_X, PTAP_MID + 0.5))
    # Implants bridge the 0.4 gaps between tap pieces, which would leave 0.15 of spacing.
    for y in (PTAP_ROW, PTAP_MID):
        rect(cell, "psdm", (PTAP_X - 0.5, y - 0.125, PTAP_X, y + 0.625))

    # n-well: a row under the pair, a column between the P1 blocks, the top row
    tap(cell, "n", X0, NTAP_MID, 82.5 - X0, 0.5, well=False)
    tap(cell, "n", 52.4, P1_Y, 0.5, NTAP_TOP - 0.4 - P1_Y, well=False)
    tap(cell, "n", X0, NTAP_TOP, 94.3 - X0, 0.5, well=False)
    rect(cell, "met1", (52.4, NTAP_TOP - 0.4, 52.9, NTAP_TOP))
    rect(cell, "nsdm", (52.275, NTAP_TOP - 0.5, 53.025, NTAP_TOP))

    # the row under the pair reaches the rail on met2, right of the pair
    x = 79.5
    drop(cell, x, NTAP_MID + 0.25)
    drop(cell, x, NTAP_TOP + 0.25)
    rect(cell, "met2", (x - 0.16, NTAP_MID + 0.09, x + 0.16, NTAP_TOP + 0.41))

    rect(cell, "nwell", (X0 - 0.5, P3_BOT - 1.1, 94.8, NTAP_TOP + 0.9))
    rect(cell, "hvi", (X0 - 0.9, PTAP_ROW - 0.4, 95.2, NTAP_TOP + 1.2))


def draw_caps(cell):
    # C_int: four units on one VSS plate, top plates meshed on met4
    origin = 1.0
    corners = [origin + i * CAP_STEP for i in range(2)]
    units = [(x, y) for y in corners for x in corners]
    for x, y in units:
        mim(cell, x, y, CAP_INT)
    rect(cell, "met3", (origin - 0.5, origin - 0.5, corners[1] + CAP_INT + 0.5, VSS_RAIL[1]))
    via(cell, origin - 0.4, VSS_RAIL[0] + 0.1, "met1", "met3",
        corners[1] + CAP_INT + 0.3 - origin, VSS_RAIL[1] - VSS_RAIL[0] - 0.2)
    middles = [c + CAP_INT / 2 for c in corners]
    for m in middles:
        rect(cell, "met4", (corners[0] + CAP_INT - 0.3, m - 1, corners[1] + 0.3, m + 1))
        rect(cell, "met4", (m - 1, corners[0] + CAP_INT - 0.3, m + 1, corners[1] + 0.3))

    # C_p on a VINT plate, top-aligned with the upper C_int row
    top = corners[1] + CAP_INT
    capm = mim(cell, CP_X, top - CAP_P, CAP_P)
    plate = rect(cell, "met3", (CP_X - 1.4, capm[1] - 0.5, capm[2] + 0.5, top + 0.5))

    # C_int's top plates land on C_p's plate left of its capm
    y = middles[1]
    rect(cell, "met4", (corners[1] + CAP_INT - 0.3, y - 1, CP_X - 0.6, y + 1))
    via(cell, CP_X - 1.3, y - 1, "met3", "met4", 0.7, 2)
    return plate, capm


def draw(cell):
    tracks = Tracks(cell)
    ib_pad = draw_bias(cell, tracks)
    small_n = draw_small_n(cell, tracks)
    draw_small_p(cell, tracks, small_n)
    ends, switch_x, rsv = draw_switches(cell)
    gate_ports = draw_gate_lines(cell, ends)
    pair = draw_pair(cell, tracks, rsv)
    draw_top(cell, tracks, pair)
    draw_taps(cell)
    tracks.draw()
    plate, capm = draw_caps(cell)

    # rails
    vss = rect(cell, "met1", (0.5, VSS_RAIL[0], PTAP_X + 0.5, VSS_RAIL[1]))
    vdd = rect(cell, "met1", (0.5, VDD_RAIL[0], 95.0, VDD_RAIL[1]))

    # VINT down on met3 onto C_p's plate, VP down on met4 onto C_p's top plate
    x_vint, x_vp = switch_x[3], switch_x[4]
    vint = rect(cell, "met3", (x_vint - 0.3, plate[3] - 0.2, x_vint + 0.3, STACK_Y + 0.2))
    vp = rect(cell, "met4", (x_vp - 0.3, capm[3] - 0.5, x_vp + 0.3, STACK_Y + 0.2))

    # ports, in the order of the subckt line
    pin(cell, "VDD", "met1", vdd)
    pin(cell, "VSS", "met1", vss)
    pin(cell, "IN", "met2", (0.0, pair["IN"][1], 1.0, pair["IN"][3]))
    pin(cell, "VREF", "met2", (0.0, pair["VREF"][1], 1.0, pair["VREF"][3]))
    for name in ("SW5", "SW5B", "PR5", "PR5B", "RST5", "RST5B"):
        pin(cell, name, "met2", gate_ports[name])
    pin(cell, "IB", "met2", (0.0, ib_pad[1], 1.0, ib_pad[3]))
    pin(cell, "VINT", "met3", (vint[0], 80.0, vint[2], 81.0))
    pin(cell, "VP", "met4", (vp[0], 80.0, vp[2], 81.0))


if __name__ == "__main__":
    write("pb_pi", draw, "build/gds/pb_pi.gds")
