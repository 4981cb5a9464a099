# SPDX-License-Identifier: Apache-2.0
"""Drawn core of the ring pair (cco): writes build/layout/cco.gds and its LEF."""

import math
import os
import sys

import klayout.db as db

import lef

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cco.gds"
LEF_OUT = sys.argv[2] if len(sys.argv) > 2 else os.path.splitext(OUT)[0] + ".lef"

# sky130 layers (layer, datatype), as in the kit's GDS map
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4 = (70, 20), (70, 44), (71, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cco")


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))
    square(PIN[layer], x, y, 0.1)


# contacts and vias, each with its landing pads
def mcon(x, y):
    square(MCON, x, y, 0.085)
    square(LI, x, y, 0.085)
    square(M1, x, y, 0.16)


def via1(x, y):
    square(VIA1, x, y, 0.075)
    square(M1, x, y, 0.16)
    square(M2, x, y, 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.1)
    square(M2, x, y, 0.185)
    square(M3, x, y, 0.17)


def via3(x, y):
    square(VIA3, x, y, 0.1)
    square(M3, x, y, 0.17)
    square(M4, x, y, 0.17)


def licon_row(x1, x2, y, pitch=0.5):
    count = int((x2 - x1 - 0.17) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    return [round(start + k * pitch, 3) for k in range(count)]


# ---------------------------------------------------------------------------
# Floorplan (um)
# Every block has an NMOS row over the VSS rail and a PMOS row under the DVDD
# rail, with a channel of met2 tracks between them. NMOS terminals rise to their
# track on met1 and PMOS terminals drop on met3, so the columns of the two rows
# never meet whatever their x.

VSS_RAIL = (0.0, 1.2)         # ptap strip under it
NROW_Y = 2.0                  # NMOS diffusions start here, gate pads above
TRACK_Y0, TRACK_PITCH = 4.2, 0.6
TRACK_COUNT = 10
PROW_Y = 13.2                 # PMOS diffusions end here, gate pads below
DVDD_RAIL = (14.0, 15.2)      # ntap strip under it
PIN_OFFSET = 0.7              # least distance of a source/drain column from its gate column
STAGE_OFFSET = 1.1            # wider in the ring stages, against gate-drain coupling
SLOT_MARGIN = 0.15

# Channel tracks, counted up from the NMOS row. Nets share a track where they
# do not overlap in x, which is checked below. Over the stages every switching
# track (Y, CK) has a static or empty track on each side, because neighbouring
# ring nodes swing in opposite directions and their coupling counts twice. The
# bias lines lie at the bottom, away from them, with VP outermost: VP has no
# filter capacitor, and a clock coupled into it shifted the ring current with
# frequency.
TRACKS = {
    "VP": 0,
    "VN": 1,
    "IP": 2, "IN": 2,
    "B2": 3, "Y5": 3,
    "ENB": 4,
    "RDYB": 5, "Y2": 5, "Y4": 5,
    "EN": 6,
    "Y1": 7, "Y3": 7,
    "RDY": 8, "B1": 8,
    "CK": 9,
}
SUPPLIES = ("VSS", "DVDD")

# Both rings' bias nets cross the centre block, so ring N's run there on tracks
# of their own and step to the ring's tracks in the feed gap beside ring N. The
# inner nodes of the PMOS bias stacks take two tracks that are free there.
CENTRE_TRACKS = {"N.VP": 3, "N.VN": 4, "IN": 5, "P.PSTACK": 7, "N.PSTACK": 9}


def track_of(net, centre=False):
    if centre and net in CENTRE_TRACKS:
        return CENTRE_TRACKS[net]
    if net in TRACKS:
        return TRACKS[net]
    base = net.split(".", 1)[-1]
    return TRACKS.get(base)


def track_y(net, centre=False):
    return TRACK_Y0 + TRACK_PITCH * track_of(net, centre)


diffusions = []
columns_m3 = []
stubs = {}      # (net, track): x of every column landing on that track
joins = {}      # net without a track: its pins, joined in the row


def contact_offset(length):
    return length / 2 + 0.14


def slot_half(length, offset=PIN_OFFSET):
    return max(length / 2 + 0.29, max(contact_offset(length), offset) + 0.17) + SLOT_MARGIN


def mos(kind, cx, width, length, left, gate, right, pad_to_rail=False, offset=PIN_OFFSET, centre=False):
    """One transistor with its own diffusion, 0.29 um each side as in the schematic."""
    up = 1 if kind == "n" else -1
    if kind == "n":
        y0, y1 = NROW_Y, NROW_Y + width
    else:
        y0, y1 = PROW_Y - width, PROW_Y
    ymid = (y0 + y1) / 2
    half = length / 2
    box(DIFF, cx - half - 0.29, y0, cx + half + 0.29, y1)
    diffusions.append((kind, cx - half - 0.29, cx + half + 0.29))

    # gate contact on the channel side, or on the rail side for a dummy
    side = -up if pad_to_rail else up
    edge = y1 if side > 0 else y0
    ypad = edge + side * 0.35
    box(POLY, cx - half, y0 - 0.13, cx + half, y1 + 0.13)
    box(POLY, cx - half, edge, cx + half, ypad)
    pad_half = max(half, 0.135)
    box(POLY, cx - pad_half, ypad - 0.165, cx + pad_half, ypad + 0.165)
    square(LICON, cx, ypad, 0.085)
    square(NPC, cx, ypad, 0.185)
    box(LI, cx - 0.085, ypad - 0.165, cx + 0.085, ypad + 0.165)
    mcon(cx, ypad)
    terminal(kind, gate, cx, ypad, centre)

    # source and drain, moved out on li where the gate is short
    count = max(1, int((width - 0.08 + 0.17) / 0.34))
    first = ymid - (count - 1) * 0.17
    for sign, net in ((-1, left), (1, right)):
        xc = cx + sign * contact_offset(length)
        xp = cx + sign * max(contact_offset(length), offset)
        for k in range(count):
            square(LICON, xc, first + 0.34 * k, 0.085)
        last = first + 0.34 * (count - 1)
        box(LI, xc - 0.085, first - 0.165, xc + 0.085, last + 0.165)
        box(LI, min(xc, xp) - 0.085 - (0.08 if sign < 0 else 0), ymid - 0.085,
            max(xc, xp) + 0.085 + (0.08 if sign > 0 else 0), ymid + 0.085)
        mcon(xp, ymid)
        terminal(kind, net, xp, ymid, centre)


def terminal(kind, net, x, y, centre=False):
    """Wire a terminal to its rail, to its track, or to the other pins of its net."""
    if net in SUPPLIES:
        rail = VSS_RAIL if net == "VSS" else DVDD_RAIL
        edge = rail[1] if y > rail[1] else rail[0]
        box(M1, x - 0.13, y, x + 0.13, edge)
        return
    if track_of(net, centre) is None:
        joins.setdefault(net, []).append((x, y))
        return
    ty = track_y(net, centre)
    # signal columns and tracks at minimum width, to keep the ring nodes light
    if kind == "n":
        box(M1, x - 0.07, y, x + 0.07, ty)
        via1(x, ty)
    else:
        via1(x, y)
        via2(x, y)
        box(M3, x - 0.15, y, x + 0.15, ty)
        via2(x, ty)
        columns_m3.append(x)
    stubs.setdefault((net, track_of(net, centre)), []).append(x)


def row(kind, x_start, direction, devices, centre=False):
    """Place devices side by side from x_start, in the given direction."""
    x = x_start
    for device in devices:
        if isinstance(device, float):           # gap that aligns the rows
            x += direction * device
            continue
        width, length, left, gate, right = device[:5]
        option = device[5] if len(device) > 5 else ""
        offset = STAGE_OFFSET if option == "stage" else PIN_OFFSET
        if direction < 0:                        # mirror image
            left, right = right, left
        half = slot_half(length, offset)
        cx = x + direction * half
        mos(kind, round(cx * 200) / 200, width, length, left, gate, right,
            pad_to_rail=(option == "dummy"), offset=offset, centre=centre)
        x += direction * 2 * half
    return x


def span(devices):
    """Length of a row, gaps included."""
    return sum(device if isinstance(device, float)
               else 2 * slot_half(device[1], STAGE_OFFSET if device[5:] == ("stage",) else PIN_OFFSET)
               for device in devices)


def round_up(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 6)


# ---------------------------------------------------------------------------
# Mirror fingers: every finger of a mirror has one size, as in ring.spice. The
# lengths change here and in ring.spice together, and the floorplan follows.

MIRROR_W_N, MIRROR_L_N = 1.0, 4.0
MIRROR_W_P, MIRROR_L_P = 2.0, 4.0
STARVING_FINGERS_N, STARVING_FINGERS_P = 2, 3      # per stage, against two fingers in each bias device


# ---------------------------------------------------------------------------
# Centre block: the input diodes and bias branches of both rings

# The two diode fingers of each ring are common-centroid with the other
# ring's (P N N P), and so are the bias NMOS fingers (N P P N) and the bias
# PMOS fingers (P N N P). A shorted dummy closes each row end. Each half is
# listed from the centre outward and drawn as a mirror image, so every ring has
# one finger of each device facing either way.
NDUMMY = (MIRROR_W_N, MIRROR_L_N, "VSS", "VSS", "VSS", "dummy")
PDUMMY = (MIRROR_W_P, MIRROR_L_P, "DVDD", "DVDD", "DVDD", "dummy")


def diode(ring):
    return (MIRROR_W_N, MIRROR_L_N, "VSS", "I" + ring, "I" + ring)


# Both bias devices are stacks of two fingers, and each ring has the upper
# finger of each stack in its own half and the lower one in the other. The
# pins of the PMOS fingers are ordered so that the two met3 columns that meet
# across a slot edge are never of two nets.
def stack_n(ring, finger):
    outer = f"{ring}.VP" if finger == "upper" else "VSS"
    return (MIRROR_W_N, MIRROR_L_N, f"{ring}.NSTACK", f"{ring}.VN", outer)


def stack_p(ring, inner, outer):
    return (MIRROR_W_P, MIRROR_L_P, inner, f"{ring}.VP", outer)


CENTRE_NMOS = {
    1: [diode("N"), diode("P"), stack_n("P", "lower"), stack_n("N", "upper"), NDUMMY],
    -1: [diode("N"), diode("P"), stack_n("P", "upper"), stack_n("N", "lower"), NDUMMY],
}
CENTRE_PMOS = {
    1: [stack_p("N", "N.PSTACK", "DVDD"), stack_p("P", "P.PSTACK", "P.VP"), PDUMMY],
    -1: [stack_p("N", "N.PSTACK", "N.VP"), stack_p("P", "DVDD", "P.PSTACK"), PDUMMY],
}

# The NMOS stacks' inner nodes are joined on met2 across the centre, ring P's at
# the contacts' height and ring N's, whose fingers lie outside, under the row.
BARS = {"P.NSTACK": NROW_Y + MIRROR_W_N / 2, "N.NSTACK": (VSS_RAIL[1] + NROW_Y) / 2}

CENTRE_HALF = round_up(max(span(CENTRE_NMOS[1]), span(CENTRE_PMOS[1])) + 0.5, 0.5)
GUARD_WIDTH = 3.0
RING_X0 = CENTRE_HALF + GUARD_WIDTH       # inner edge of ring N; ring P is drawn as its mirror image

for sign in (-1, 1):
    row("n", 0.0, sign, CENTRE_NMOS[sign], centre=True)
    row("p", 0.0, sign, CENTRE_PMOS[sign], centre=True)

# centre of each PMOS dummy, where the inputs leave on met3
PDUMMY_X = span(CENTRE_PMOS[1][:-1]) + span([PDUMMY]) / 2


# ---------------------------------------------------------------------------
# Rings

def ring_devices(ring):
    """Rows of one ring from its inner edge outward."""
    def net(name):
        if name == "ICTRL":
            return "I" + ring
        if name in ("EN", "RDY", "VSS", "DVDD"):
            return name
        return f"{ring}.{name}"

    def dev(width, length, left, gate, right, *option):
        return (width, length, net(left), net(gate), net(right)) + option

    # Neighbouring fingers of a starving unit face each other (source, drain,
    # then drain, source), so a two-finger unit reads the same in both rings
    # although the rings are mirror images. The drain reaches the next device
    # over the fingers' sources on met2.
    def starving(kind, drain):
        if kind == "n":
            size, supply, gate, count = (MIRROR_W_N, MIRROR_L_N), "VSS", "VN", STARVING_FINGERS_N
        else:
            size, supply, gate, count = (MIRROR_W_P, MIRROR_L_P), "DVDD", "VP", STARVING_FINGERS_P
        return [dev(*size, supply, gate, drain) if finger % 2 == 0 else dev(*size, drain, gate, supply)
                for finger in range(count)]

    control_n = [
        dev(0.42, 0.5, "RDYB", "RDY", "VSS"),
        dev(0.42, 0.5, "VSS", "EN", "ENB"),
        dev(0.42, 0.5, "VN", "RDYB", "ICTRL"),     # filter bypass before RDY
        dev(0.42, 1.0, "ICTRL", "ENB", "VSS"),     # holds the input low when stopped
    ]
    control_p = [
        dev(0.42, 0.5, "RDYB", "RDY", "DVDD"),
        dev(0.42, 0.5, "DVDD", "EN", "ENB"),
        dev(0.42, 1.0, "DVDD", "EN", "VP"),
    ]
    # clock buffer beside stage 1, so that Y1 stays short
    buffer_n = starving("n", "NB") + [
        dev(0.42, 0.15, "NB", "Y1", "B1"),
        dev(0.42, 0.15, "B1", "ENB", "VSS"),
        dev(0.42, 0.5, "VSS", "B1", "B2"),
        dev(1.2, 0.5, "VSS", "B2", "CK")]
    buffer_p = starving("p", "PB") + [
        dev(0.42, 0.15, "PB", "Y1", "B1"),
        dev(0.84, 0.5, "DVDD", "B1", "B2"),
        dev(2.5, 0.5, "DVDD", "B2", "CK")]
    # stage 1, gated by EN
    stages = [(starving("n", "N1") + [dev(1.0, 0.15, "N1", "EN", "E1"),
                                      dev(1.0, 1.0, "E1", "Y5", "Y1", "stage")],
               starving("p", "P1") + [dev(1.0, 1.0, "P1", "Y5", "Y1", "stage"),
                                      dev(0.42, 1.0, "Y1", "EN", "DVDD")])]
    # stages 2 to 5: the starving fingers share one row and one orientation
    # with stage 1 and the buffer, so they see the same gradients and implants
    for stage in range(2, 6):
        node, before, after = f"{stage}", f"Y{stage - 1}", f"Y{stage}"
        stages.append((starving("n", "N" + node) + [dev(1.0, 1.0, "N" + node, before, after, "stage")],
                       starving("p", "P" + node) + [dev(1.0, 1.0, "P" + node, before, after, "stage")]))

    # Every group starts at the same x in both rows. The shorter row of a
    # stage leaves its gap ahead of the starving fingers, so that the stage's
    # inverter pair lines up and its Y tracks stay short.
    nmos, pmos = [], []
    for index, (group_n, group_p) in enumerate([(control_n, control_p), (buffer_n, buffer_p)] + stages):
        width = max(span(group_n), span(group_p))
        if index < 2:
            nmos += group_n + [width - span(group_n)]
            pmos += group_p + [width - span(group_p)]
        else:
            nmos += [width - span(group_n)] + group_n
            pmos += [width - span(group_p)] + group_p
    return nmos, pmos


# Ring N is drawn from its inner edge outward and ring P as its mirror image,
# so that every device of one ring has its twin at the same height and
# distance from the centre.
FEED_WIDTH = 3.0
FEED_VP, FEED_ICTRL, FEED_VN = 0.0, 1.0, 2.0
RING_ROWS = {ring: ring_devices(ring) for ring in ("P", "N")}
RING_WIDTH = round_up(FEED_WIDTH + max(span(rows) for rows in RING_ROWS["N"]) + 0.7, 0.1)
OUTER = RING_X0 + RING_WIDTH

ring_extent = []
for ring, sign in (("P", -1), ("N", 1)):
    nmos, pmos = RING_ROWS[ring]
    start = sign * (RING_X0 + FEED_WIDTH)
    n_end = row("n", start, sign, nmos)
    p_end = row("p", start, sign, pmos)
    ring_extent.append(max(abs(n_end), abs(p_end)))
assert max(ring_extent) < OUTER - 0.5, ring_extent


# ---------------------------------------------------------------------------
# Implants, well and taps of each block

BLOCKS = [(-OUTER, -RING_X0), (-CENTRE_HALF, CENTRE_HALF), (RING_X0, OUTER)]
NMAX, PMAX = 1.2, 2.5
for x1, x2 in BLOCKS:
    for kind, layer, y1, y2 in (("n", NSDM, NROW_Y, NROW_Y + NMAX),
                                 ("p", PSDM, PROW_Y - PMAX, PROW_Y)):
        inside = [(a, b) for k, a, b in diffusions if k == kind and x1 <= a and b <= x2]
        box(layer, min(a for a, _ in inside) - 0.125, y1 - 0.125,
            max(b for _, b in inside) + 0.125, y2 + 0.125)
    # PMOS well with its ntap strip under the DVDD rail
    box(NWELL, x1, PROW_Y - PMAX - 0.5, x2, DVDD_RAIL[1])
    yt = sum(DVDD_RAIL) / 2
    box(TAP, x1 + 0.5, yt - 0.25, x2 - 0.5, yt + 0.25)
    box(NSDM, x1 + 0.375, yt - 0.375, x2 - 0.375, yt + 0.375)
    box(LI, x1 + 0.5, yt - 0.165, x2 - 0.5, yt + 0.165)
    for x in licon_row(x1 + 0.75, x2 - 0.75, yt):
        square(LICON, x, yt, 0.085)
        mcon(x, yt)

box(M1, -OUTER - 0.2, DVDD_RAIL[0], OUTER + 0.2, DVDD_RAIL[1])

# Substrate: a ptap strip under the VSS rail, a guard ring round the core and a
# guard strip between each ring and the centre block, which keeps the rings'
# switching currents apart. The strips carry li only, so the DVDD rail crosses
# them on met1; they reach met1 through the VSS strip and the outer ring.
GUARD_BOTTOM = -33.6
GUARD_TOP = DVDD_RAIL[1] + 1.0
RING_OUT = OUTER + 1.0


tap_contacts = []


def ptap(x1, y1, x2, y2, metal=True):
    box(TAP, x1, y1, x2, y2)
    box(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(LI, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)
    horizontal = (x2 - x1) > (y2 - y1)
    if horizontal:
        points = [(x, (y1 + y2) / 2) for x in licon_row(x1 + 0.25, x2 - 0.25, 0)]
    else:
        points = [((x1 + x2) / 2, y) for y in licon_row(y1 + 0.25, y2 - 0.25, 0)]
    for x, y in points:
        # skip contacts where two strips cross
        if any(abs(x - u) < 0.45 and abs(y - v) < 0.45 for u, v in tap_contacts):
            continue
        tap_contacts.append((x, y))
        square(LICON, x, y, 0.085)
        if metal:
            mcon(x, y)
    if metal:
        box(M1, x1, y1, x2, y2)


box(M1, -RING_OUT - 0.5, VSS_RAIL[0], RING_OUT + 0.5, VSS_RAIL[1])
ptap(-RING_OUT, 0.35, RING_OUT, 0.85)
ptap(-RING_OUT - 0.5, GUARD_TOP, RING_OUT + 0.5, GUARD_TOP + 0.5)
ptap(-RING_OUT - 0.5, GUARD_BOTTOM - 0.5, RING_OUT + 0.5, GUARD_BOTTOM)
ptap(-RING_OUT - 0.5, GUARD_BOTTOM, -RING_OUT, GUARD_TOP)
ptap(RING_OUT, GUARD_BOTTOM, RING_OUT + 0.5, GUARD_TOP)
for sign in (-1, 1):
    xg = sign * (CENTRE_HALF + GUARD_WIDTH / 2)
    ptap(xg - 0.25, GUARD_BOTTOM, xg + 0.25, GUARD_TOP, metal=False)


# ---------------------------------------------------------------------------
# Filters, mirror images about the centre below their own ring, so both have
# the same leg direction and distance from the centre: res_high_po in straight
# legs joined in series on li (a bend would read 2 w longer), and the MIM
# beside it with its bottom plate on VSS.

LEGS, LEG_L, LEG_W, LEG_PITCH = 20, 25.5, 0.35, 0.83   # 20 x 25.5 = 510 um
HEAD = 2.08
RES_TOP = -2.4
RES_X0 = 3.5
ICTRL_Y, VN_Y = -2.8, -4.1
CAP_X0, CAP_SIDE, CAP_TOP = 23.5, 28.0, -2.4
ISLAND_X = 21.5


def filter_pair(ring, sign):
    def gx(local):
        return sign * (RING_X0 + local)

    bottom = RES_TOP - LEG_L - 2 * HEAD
    centres = [RES_X0 + LEG_W / 2 + LEG_PITCH * k for k in range(LEGS)]
    for k, xl in enumerate(centres):
        x = gx(xl)
        box(POLY, x - 0.175, bottom, x + 0.175, RES_TOP)
        box(POLYRES, x - 0.175, bottom + HEAD, x + 0.175, RES_TOP - HEAD)
        box(NPC, x - 0.27, bottom - 0.095, x + 0.27, RES_TOP + 0.095)
        # each head: a 0.19 x 2.0 um slot from the body's edge to 0.08 um
        # short of the poly's end, li 0.08 um round it; npc then clears the
        # slot by 0.175 um (licon.15: 0.1 um) and the poly by 0.095 um (npc.5)
        for outer, inner in ((RES_TOP, RES_TOP - HEAD), (bottom, bottom + HEAD)):
            way = 1 if outer > inner else -1
            box(LICON, x - 0.095, inner, x + 0.095, outer - way * 0.08)
            box(LI, x - 0.175, inner - way * 0.08, x + 0.175, outer)
        # series joins alternate bottom and top
        if k + 1 < LEGS:
            y_join = bottom if k % 2 == 0 else RES_TOP - 0.5
            xn = gx(centres[k + 1])
            box(LI, min(x, xn) - 0.175, y_join, max(x, xn) + 0.175, y_join + 0.5)
    x_first, x_last = gx(centres[0]), gx(centres[-1])
    lo, hi = min(x_first, x_last), max(x_first, x_last)
    box(RPM, lo - 0.635, bottom - 0.2, hi + 0.635, RES_TOP + 0.2)
    box(PSDM, lo - 0.285, bottom - 0.11, hi + 0.285, RES_TOP + 0.11)

    # ends: ICTRL on the inner leg, VN on the outer leg
    ictrl, vn = ("IP", "P.VN") if ring == "P" else ("IN", "N.VN")
    mcon(x_first, ICTRL_Y)
    via1(x_first, ICTRL_Y)
    box(M2, gx(FEED_ICTRL), ICTRL_Y - 0.15, x_first, ICTRL_Y + 0.15)
    mcon(x_last, VN_Y)
    via1(x_last, VN_Y)
    box(M2, gx(FEED_VN), VN_Y - 0.15, gx(ISLAND_X), VN_Y + 0.15)

    # feed columns on met3 up into the channel, for ring N on to its centre tracks
    for net, local, y in ((ictrl, FEED_ICTRL, ICTRL_Y), (vn, FEED_VN, VN_Y)):
        x = gx(local)
        via2(x, y)
        box(M3, x - 0.17, y, x + 0.17, max(track_y(net), track_y(net, True)))
        for track in {track_of(net), track_of(net, True)}:
            via2(x, TRACK_Y0 + TRACK_PITCH * track)
            stubs.setdefault((net, track), []).append(x)

    # MIM: top plate (VN) through via3 and a met4 strap to a met3 island, bottom
    # plate up under the VSS rail with via stacks
    c1, c2 = gx(CAP_X0), gx(CAP_X0 + CAP_SIDE)
    cl, cr = min(c1, c2), max(c1, c2)
    box(CAPM, cl, CAP_TOP - CAP_SIDE, cr, CAP_TOP)
    box(M3, cl - 0.14, CAP_TOP - CAP_SIDE - 0.14, cr + 0.14, VSS_RAIL[1] - 0.2)
    box(M4, cl + 0.195, CAP_TOP - CAP_SIDE + 0.195, cr - 0.195, CAP_TOP - 0.195)
    steps = int((CAP_SIDE - 1.2) / 0.8)
    margin = (CAP_SIDE - 0.8 * steps) / 2
    for i in range(steps + 1):
        for j in range(steps + 1):
            square(VIA3, cl + margin + 0.8 * i, CAP_TOP - CAP_SIDE + margin + 0.8 * j, 0.1)
    xi = gx(ISLAND_X)
    via2(xi, VN_Y)
    via3(xi, VN_Y)
    box(M3, xi - 0.4, VN_Y - 0.4, xi + 0.4, VN_Y + 0.4)
    box(M4, min(xi, gx(CAP_X0 + 1.0)) - 0.4, VN_Y - 0.5, max(xi, gx(CAP_X0 + 1.0)) + 0.4, VN_Y + 0.5)
    x = cl + 1.0
    while x < cr - 0.5:
        via1(x, 0.6)
        via2(x, 0.6)
        x += 2.0


filter_pair("P", -1)
filter_pair("N", 1)

# ring N's VP steps to its centre track on met3 in the feed gap
step_x = RING_X0 + FEED_VP
box(M3, step_x - 0.17, track_y("N.VP"), step_x + 0.17, track_y("N.VP", True))
for track in (track_of("N.VP"), track_of("N.VP", True)):
    via2(step_x, TRACK_Y0 + TRACK_PITCH * track)
    stubs.setdefault(("N.VP", track), []).append(step_x)


# ---------------------------------------------------------------------------
# Channel tracks, local joins and ports

# Clocks leave at the sides on their tracks. The inputs leave at the top on
# met3 from the centre block, over the PMOS dummies, which have no met3.
PORT_X = RING_OUT + 2.5
PORT_Y = GUARD_TOP + 2.0
side_ports = {"P.CK": -1, "N.CK": 1}
top_ports = {"IP": -(PDUMMY_X - 1.0), "EN": -(PDUMMY_X + 1.0),
             "IN": PDUMMY_X - 1.0, "RDY": PDUMMY_X + 1.0}
for net, x in top_ports.items():
    assert all(abs(x - column) > 0.7 for column in columns_m3), net
    via2(x, track_y(net, True))
    box(M3, x - 0.17, track_y(net, True), x + 0.17, PORT_Y)
    stubs[net, track_of(net, True)].append(x)

spans = {}
for (net, track), xs in stubs.items():
    lo, hi = min(xs), max(xs)
    if net in side_ports:
        lo, hi = (-PORT_X, hi) if side_ports[net] < 0 else (lo, PORT_X)
    spans[net, track] = (lo, hi)
    y = TRACK_Y0 + TRACK_PITCH * track
    box(M2, lo - 0.16, y - 0.07, hi + 0.16, y + 0.07)
    assert track < TRACK_COUNT

for a in spans:
    for b in spans:
        if a < b and a[1] == b[1]:
            (a1, a2), (b1, b2) = spans[a], spans[b]
            assert a2 + 0.8 < b1 or b2 + 0.8 < a1, (a, b)

for net, pins in joins.items():
    assert len(pins) >= 2, (net, pins)
    if len(pins) == 2 and net not in BARS:
        (xa, ya), (xb, yb) = pins
        box(M1, min(xa, xb), min(ya, yb) - 0.16, max(xa, xb), max(ya, yb) + 0.16)
        continue
    # a starving unit's drain over its second finger's source, or a stack's
    # inner node across the centre
    bar = BARS.get(net, pins[0][1])
    xs = [x for x, _ in pins]
    box(M2, min(xs) - 0.16, bar - 0.16, max(xs) + 0.16, bar + 0.16)
    for x, y in pins:
        via1(x, y)
        box(M2, x - 0.16, min(y, bar) - 0.16, x + 0.16, max(y, bar) + 0.16)

for net, side in side_ports.items():
    label(M2, side * (PORT_X - 0.2), track_y(net), "CK" + net[0])
for net, x in top_ports.items():
    label(M3, x, PORT_Y - 0.2, net)
label(M1, 0.0, sum(DVDD_RAIL) / 2, "DVDD")
label(M1, 0.0, sum(VSS_RAIL) / 2, "VSS")

# lower-left corner at the origin, where a block is placed from
corner = top.bbox().p1
top.transform(db.Trans(-corner.x, -corner.y))

PINS = {
    "IP": ("INPUT", "ANALOG"), "IN": ("INPUT", "ANALOG"),
    "EN": ("INPUT", "SIGNAL"), "RDY": ("INPUT", "SIGNAL"),
    "CKP": ("OUTPUT", "CLOCK"), "CKN": ("OUTPUT", "CLOCK"),
    "DVDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}

for path in (OUT, LEF_OUT):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
layout.write(OUT)
lef.write(top, PINS, LEF_OUT)
