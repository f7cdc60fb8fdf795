#!/usr/bin/env python3
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# cut layer, cut size, cut spacing, enclosure by the metals on either side
CUTS = {
    (LI, MET1): (MCON, 0.17, 0.19, 0.07),
    (MET1, MET2): (VIA1, 0.15, 0.17, 0.085),
    (MET2, MET3): (VIA2, 0.20, 0.20, 0.085),
    (MET3, MET4): (VIA3, 0.20, 0.20, 0.09),
}
STACK = [LI, MET1, MET2, MET3, MET4]

# UNIT DEVICES
RES_HEAD = 2.08     # poly beyond the body at each end, as the kit's generator draws it
RES_GAP = 1.0       # poly to poly inside a resistor array
INTERP_UNIT = (5.73, 7.1)
R1_UNIT = (5.73, 2.2)
R2_UNIT = (1.41, 4.0)
RB_UNIT = (1.41, 10.5)
TRACK = 1.0         # gate tracks and MIM necks, narrow for their capacitance to ground

# The MIM units keep each capacitor within 0.3 % of the single plate it replaces
# (2 fF/um2 and 0.19 fF/um of edge on the drawn size less 25 nm).
C1_UNIT = 11.07
C2_UNIT = 2.32
CC_UNIT = 20.22
CAP_COUNT = 4       # units a side

cell = gdstk.Cell("chm_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def cuts(layer, rect, size, space, margin):
    x0, y0, x1, y1 = grow(rect, -margin)
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(sx + i * pitch)
            y = snap(sy + j * pitch)
            box(layer, x, y, x + size, y + size)


def via(rect, lower, upper, pitch=None):
    """Pads on every layer from lower to upper over rect, with cut arrays between."""
    first, last = STACK.index(lower), STACK.index(upper)
    for layer in STACK[first:last + 1]:
        box(layer, *rect)
    for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
        cut, size, space, margin = CUTS[(below, above)]
        cuts(cut, rect, size, pitch - size if pitch else space, margin)


def hwire(layer, x0, x1, y, width=1.0):
    return box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=1.0):
    return box(layer, x - width / 2, y0, x + width / 2, y1)


def label(text, layer, x, y, size=1.0):
    box(PIN[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))


def tap_ring(x0, y0, x1, y1, width=0.6, well=False):
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        box(TAP, *side)
        box(LI, *side)
        box(MET1, *side)
        cuts(LICON, side, 0.17, 0.33, 0.12)
        cuts(MCON, side, 0.17, 0.33, 0.12)
        box(NSDM if well else PSDM, *grow(side, 0.125))
    if well:
        box(NWELL, *grow((x0, y0, x1, y1), 0.4))
    return (x0, y0, x1, y1)


# HIGH-RESISTANCE POLY
def resistor(x, y, width, length):
    height = length + 2 * RES_HEAD
    box(POLY, x, y, x + width, y + height)
    box(POLYRES, x, y + RES_HEAD, x + width, y + RES_HEAD + length)
    slots = int((width - 0.69) / 0.71 + 1e-6) + 1
    start = x + (width - (slots - 1) * 0.71 - 0.19) / 2
    heads = []
    for y0 in (y, y + RES_HEAD + length - 0.08):
        for i in range(slots):
            box(LICON, start + i * 0.71, y0 + 0.08, start + i * 0.71 + 0.19, y0 + 2.08)
        box(LI, x, y0, x + width, y0 + 2.16)
        metal = box(MET1, x + 0.02, y0 + 0.06, x + width - 0.02, y0 + 2.10)
        cuts(MCON, metal, 0.17, 0.19, 0.07)
        heads.append(metal)
    return {"bottom": heads[0], "top": heads[1], "x": x + width / 2, "rect": (x, y, x + width, y + height)}


def resistor_array(x, y, unit, columns, rows, pitch_y=None, gap=RES_GAP):
    width, length = unit
    height = length + 2 * RES_HEAD
    pitch_y = pitch_y or height + 1.24
    grid = [[resistor(x + c * (width + gap), y + r * pitch_y, width, length) for c in range(columns)]
            for r in range(rows)]
    outline = (x, y, grid[-1][-1]["rect"][2], grid[-1][-1]["rect"][3])
    box(RPM, *grow(outline, 0.2))
    box(PSDM, *grow(outline, 0.11))
    box(NPC, *grow(outline, 0.095))
    ring = tap_ring(*grow(outline, 2.6))
    return grid, outline, ring


def link(first, second, end):
    """Joins two heads of one row in metal 1."""
    a, b = first[end], second[end]
    box(MET1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])


def short_dummy(unit):
    vwire(MET1, unit["x"], unit["bottom"][1], unit["top"][3])


def tie_to_ring(unit, ring, end):
    head = unit[end]
    if abs(head[0] - ring[0]) < abs(head[2] - ring[2]):
        box(MET1, ring[0], head[1], head[2], head[3])
    else:
        box(MET1, head[0], head[1], ring[2], head[3])


def head_via(head, upper, y=None, height=1.0, inset=0.3):
    """Via stack on a resistor head from metal 1 up to upper, centred at y."""
    y = (head[1] + head[3]) / 2 if y is None else y
    if head[2] - head[0] < 2 * inset + 1.0:
        middle = (head[0] + head[2]) / 2
        rect = (middle - 0.5, y - height / 2, middle + 0.5, y + height / 2)
    else:
        rect = (head[0] + inset, y - height / 2, head[2] - inset, y + height / 2)
    via(rect, MET1, upper)
    return rect


# MIM
def mim(x, y, side):
    plate = box(CAPM, x, y, x + side, y + side)
    top = box(MET4, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    cuts(VIA3, grow(plate, -0.3), 0.2, 0.2 if side < 6 else 0.8, 0.0)
    return {"plate": plate, "top": top, "x": x + side / 2}


def cap_row(x, y, side, gap, count, shared):
    """A row of count units a side, AB BA AB BA between two dummies. A tops go north and B tops south."""
    pattern = "D" + "".join("AB" if i % 2 == 0 else "BA" for i in range(count)) + "D"
    units = [dict(mim(x + i * (side + gap), y, side), kind=kind) for i, kind in enumerate(pattern)]
    if shared:
        sheet = box(MET3, x - 3.0, y - 0.3, units[-1]["plate"][2] + 3.0, y + side + 0.3)
        for unit, outer in ((units[0], -1), (units[-1], 1)):
            edge = unit["plate"][0] - 2.8 if outer < 0 else unit["plate"][2] + 0.8
            contact = (edge, y + 0.5, edge + 2.0, y + side - 0.5)
            via(contact, MET3, MET4)
            box(MET4, min(contact[0], unit["top"][0]), unit["top"][1], max(contact[2], unit["top"][2]), unit["top"][3])
        return units, sheet
    for unit, outer in ((units[0], -1), (units[-1], 1)):
        plate = unit["plate"]
        edge = plate[0] - 2.4 if outer < 0 else plate[2] + 0.4
        island = box(MET3, min(edge, plate[0] - 0.3), plate[1] - 0.3, max(edge + 2.0, plate[2] + 0.3), plate[3] + 0.3)
        contact = (edge, plate[1] + 0.5, edge + 2.0, plate[3] - 0.5)
        via(contact, MET3, MET4)
        box(MET4, min(contact[0], unit["top"][0]), unit["top"][1], max(contact[2], unit["top"][2]), unit["top"][3])
        unit["island"] = island
    return units, None


def top_necks(units, north_y, south_y, width=2.0):
    for unit in units:
        if unit["kind"] == "A":
            vwire(MET4, unit["x"], unit["top"][1], north_y + width / 2, width)
        elif unit["kind"] == "B":
            vwire(MET4, unit["x"], south_y - width / 2, unit["top"][3], width)


def bottom_necks(units, north_y, south_y, width=2.0):
    """Split bottom plates: each A or B unit gets its own metal 3 island with a via down to metal 2."""
    for unit in units:
        if unit["kind"] not in "AB":
            continue
        plate = unit["plate"]
        north = unit["kind"] == "A"
        ext = (plate[0] - 0.3, plate[3], plate[2] + 0.3, plate[3] + 2.0) if north else \
            (plate[0] - 0.3, plate[1] - 2.0, plate[2] + 0.3, plate[1])
        box(MET3, plate[0] - 0.3, plate[1] - 0.3, plate[2] + 0.3, plate[3] + 0.3)
        contact = (unit["x"] - width / 2, ext[1] + 0.4, unit["x"] + width / 2, ext[3] - 0.4) if north else \
            (unit["x"] - width / 2, ext[1] + 0.4, unit["x"] + width / 2, ext[3] - 0.4)
        box(MET3, *ext)
        via(contact, MET2, MET3)
        if north:
            vwire(MET2, unit["x"], contact[1], north_y + width / 2, width)
        else:
            vwire(MET2, unit["x"], south_y - width / 2, contact[3], width)


# INTERPOLATOR
# Each row is one branch from a phase to an output. The rows of every output sum to the
# array's middle row, so lip, lqp, lin and lqn share one centroid; rows 0, 7 and 14 are dummies.
BRANCHES = {
    1: ("lip", 7, 7), 9: ("lip", 0, 5), 11: ("lip", 1, 7),
    2: ("lqp", 1, 7), 6: ("lqp", 2, 5), 13: ("lqp", 3, 7),
    3: ("lin", 3, 7), 8: ("lin", 4, 5), 10: ("lin", 5, 7),
    4: ("lqn", 5, 7), 5: ("lqn", 6, 5), 12: ("lqn", 7, 7),
}
OUTPUT_BUSES = ["lqp", "lqn", "lip", "lin"]


def tie_dummies(row, members, ring):
    dummies = [unit for unit in row if not any(unit is member for member in members)]
    for unit in dummies:
        short_dummy(unit)
    for left, right in zip(row, row[1:]):
        if any(left is unit for unit in dummies) and any(right is unit for unit in dummies):
            link(left, right, "top")
    tie_to_ring(row[0], ring, "top")
    tie_to_ring(row[-1], ring, "top")


def draw_interp(x, y):
    grid, outline, ring = resistor_array(x, y, INTERP_UNIT, 9, 15)
    bus_x = {f"ph{k}": ring[0] - 3.0 - 2.0 * k for k in range(8)}
    bus_x.update({name: ring[2] + 3.0 + 2.0 * k for k, name in enumerate(OUTPUT_BUSES)})
    reach = {name: [] for name in bus_x}

    for r, row in enumerate(grid):
        members = []
        if r in BRANCHES:
            output, phase, count = BRANCHES[r]
            first = (9 - count) // 2
            members = row[first:first + count]
            for i in range(count - 1):
                link(members[i], members[i + 1], "top" if i % 2 == 0 else "bottom")
            for head, net, outward in ((members[0]["bottom"], f"ph{phase}", -1), (members[-1]["top"], output, 1)):
                pad = head_via(head, MET2)
                level = (pad[1] + pad[3]) / 2
                bus = bus_x[net]
                hwire(MET2, bus - 0.5 if outward < 0 else pad[0], pad[2] if outward < 0 else bus + 0.5, level)
                via((bus - 0.5, level - 0.5, bus + 0.5, level + 0.5), MET2, MET3)
                reach[net].append(level)
        tie_dummies(row, members, ring)

    return ring, bus_x, reach


# POLE 1
def draw_pole1(x, y):
    # columns D b0 a0 a1 b1 D
    grid, outline, r1_ring = resistor_array(x, y, R1_UNIT, 6, 1)
    dummy, b0, a0, a1, b1, dummy_right = grid[0]
    tie_dummies(grid[0], [b0, a0, a1, b1], r1_ring)
    link(a0, a1, "bottom")
    left = head_via(b0["bottom"], MET2)
    right = head_via(b1["bottom"], MET2)
    hwire(MET2, left[0], right[2], (left[1] + left[3]) / 2)

    centre = (outline[1] + outline[3]) / 2
    c1_y = centre - C1_UNIT / 2
    c1_x = r1_ring[2] + 6.0
    c1, c1_sheet = cap_row(c1_x, c1_y, C1_UNIT, 1.5, CAP_COUNT, shared=True)
    north = c1_y + C1_UNIT + 3.5
    south = c1_y - 3.5
    top_necks(c1, north, south)
    tracks = {"lin": outline[3] + 3.0, "lip": outline[3] + 5.0, "p1p": north, "p1n": south}
    ends = {}
    for unit, net in ((b0, "lin"), (a0, "lip"), (a1, "p1p"), (b1, "p1n")):
        pad = head_via(unit["top"], MET3)
        level = tracks[net]
        vwire(MET3, unit["x"], min(level, pad[1]), max(level, pad[3]))
        via((unit["x"] - 0.5, level - 0.5, unit["x"] + 0.5, level + 0.5), MET3, MET4)
        ends[net] = (unit["x"], level)
    last_a = max(u["x"] for u in c1 if u["kind"] == "A")
    last_b = max(u["x"] for u in c1 if u["kind"] == "B")
    hwire(MET4, a1["x"] - 0.5, last_a + 1.0, north, 2.0)
    hwire(MET4, b1["x"] - 0.5, last_b + 1.0, south, 2.0)
    label("p1p", MET4, last_a, north)
    label("p1n", MET4, last_b, south)
    vss_tap = (c1_sheet[0], c1_sheet[1], c1_sheet[0] + 2.0, c1_sheet[3])
    via((vss_tap[0], vss_tap[1] + 0.5, vss_tap[2], vss_tap[3] - 0.5), MET1, MET3)
    box(MET1, r1_ring[2] - 0.6, vss_tap[1] + 0.5, vss_tap[2], vss_tap[1] + 2.5)
    return {"lin": ends["lin"], "lip": ends["lip"]}, r1_ring


# POLE 2
# R2 and C2 sit under the west end of the Cc row, p3p on the upper track and p3n on the
# lower one.
def draw_pole2(x, centre):
    # R2, columns D A B D; A runs p2p to p3p, B runs p2n to p3n
    grid, outline, r2_ring = resistor_array(x, centre - (R2_UNIT[1] + 2 * RES_HEAD) / 2, R2_UNIT, 4, 1)
    dummy, ra, rb, dummy_right = grid[0]
    tie_dummies(grid[0], [ra, rb], r2_ring)
    c2_x = r2_ring[2] + 5.0
    c2, c2_sheet = cap_row(c2_x, centre - C2_UNIT / 2, C2_UNIT, 1.5, CAP_COUNT, shared=True)
    upper = centre + 9.0
    lower = centre - 9.0
    top_necks(c2, upper, lower, TRACK)
    for unit, end, level, net in ((ra, "top", upper, None), (rb, "bottom", lower, None),
                                  (ra, "bottom", centre - 6.0, "p2p"), (rb, "top", centre + 6.0, "p2n")):
        pad = head_via(unit[end], MET3)
        vwire(MET3, unit["x"], min(level, pad[1]), max(level, pad[3]))
        if net:
            label(net, MET3, unit["x"], level)
        else:
            via((unit["x"] - 0.5, level - 0.5, unit["x"] + 0.5, level + 0.5), MET3, MET4)
    hwire(MET4, ra["x"] - 0.5, max(u["x"] for u in c2 if u["kind"] == "A") + 0.5, upper, TRACK)
    rise = c2_sheet[2] + 1.5
    hwire(MET4, rb["x"] - 0.5, rise + 0.5, lower, TRACK)
    vss_tap = (c2_sheet[0], c2_sheet[1], c2_sheet[0] + 2.0, c2_sheet[3])
    via(vss_tap, MET1, MET3)
    box(MET1, r2_ring[2] - 0.6, vss_tap[1], vss_tap[2], vss_tap[3])
    return {"p3p": upper, "p3n": (rise, lower)}, r2_ring


# GATE COUPLING
# The Cc row sits over the quad. The two middle units are both gp, so their bottom plates
# merge across the gap and drop straight onto the quad's gp strip, and gn comes round the
# quad's east end past the gate bias pair. Each p3 track runs in metal 4 over its gate
# track in metal 2, which screens it from the substrate. The coupling this adds lies
# across Cc.
def draw_coupling(x, y, quad, pole2):
    cc, _ = cap_row(x, y, CC_UNIT, 2.0, CAP_COUNT, shared=False)
    north = y + CC_UNIT + 4.5
    south = y - 4.5
    top_necks(cc, north, south, TRACK)
    bottom_necks(cc, north, south, TRACK)
    a_units = [u for u in cc if u["kind"] == "A"]
    b_units = [u for u in cc if u["kind"] == "B"]

    # p3 tracks; p3p rises through the gap after the west dummy
    rise = (cc[0]["plate"][2] + cc[1]["plate"][0]) / 2
    vwire(MET4, rise, pole2["p3p"] - 0.5, north + 0.3, 0.6)
    hwire(MET4, rise - 0.3, a_units[-1]["x"] + 0.5, north, 0.6)
    p3n_x, p3n_y = pole2["p3n"]
    vwire(MET4, p3n_x, p3n_y - 0.5, south + 0.3, 0.6)
    hwire(MET4, min(p3n_x, b_units[0]["x"]) - 0.5, b_units[-1]["x"] + 0.5, south, 0.6)

    # gp, middle pair straight down
    west, east = cc[len(cc) // 2 - 1], cc[len(cc) // 2]
    assert west["kind"] == east["kind"] == "A"
    gap_x = (west["plate"][2] + east["plate"][0]) / 2
    box(MET3, west["plate"][2], y - 0.3, east["plate"][0], y + CC_UNIT + 0.3)
    gp_x = quad["end"] + 1.0
    assert abs(gp_x - gap_x) < 0.01
    hop = quad["top"] + 1.5
    vwire(MET3, gap_x, hop - 0.5, y, 0.6)
    via((gap_x - 0.5, hop - 0.5, gap_x + 0.5, hop + 0.5), MET2, MET3)
    gp_level = quad["gates"]["gp"]
    vwire(MET2, gap_x, gp_level, hop, 0.6)
    hwire(MET2, a_units[0]["x"] - 0.5, a_units[-1]["x"] + 0.5, north, TRACK)
    label("gp", MET2, a_units[-1]["x"], north)

    # gate bias pair east of the quad, A on gp and B on gn
    bias_x = quad["end"] + 7.0
    head = gp_level + 2.2
    grid, outline, ring = resistor_array(bias_x, head - (RES_HEAD + RB_UNIT[1] + 1.0), RB_UNIT, 4, 1)
    dummy, ra, rb, dummy_right = grid[0]
    tie_dummies(grid[0], [ra, rb], ring)
    link(ra, rb, "bottom")
    label("vg", MET1, (ra["x"] + rb["x"]) / 2, (ra["bottom"][1] + ra["bottom"][3]) / 2)
    box(MET1, quad["ring"][2] - 0.6, quad["body"] - 0.5, ring[0] + 0.6, quad["body"] + 0.5)
    pad = head_via(ra["top"], MET2, y=head)
    hwire(MET2, gap_x, pad[2], head, 0.6)

    # gn, east round the quad
    gn_x = ring[2] + 2.0
    gn_level = quad["gates"]["gn"]
    hwire(MET3, gp_x, gn_x + 0.5, gn_level)
    via((gn_x - 0.5, gn_level - 0.5, gn_x + 0.5, gn_level + 0.5), MET2, MET3)
    vwire(MET2, gn_x, gn_level, south, TRACK)
    pad = head_via(rb["top"], MET2, y=head)
    hwire(MET2, pad[0], gn_x, head, 0.6)
    hwire(MET2, b_units[0]["x"] - 0.5, max(b_units[-1]["x"], gn_x) + 0.5, south, TRACK)
    label("gn", MET2, b_units[-1]["x"], south)
    return cc


# MOS
SD = 0.36           # contacted diffusion between two gates
TRACK_PITCH = 1.6


def mos_row(x, y, w, l, fingers, gate_side, track_side, kind="n", dummies=False):
    """One finger row. fingers holds (gate, left, right) nets; neighbours share a diffusion
    when their nets agree. Diffusion nets reach met3 tracks north or south of the row."""
    implant = NSDM if kind == "n" else PSDM
    cursor = x
    previous = None
    diffusions = []
    gates = {"north": [], "south": []}
    island = None
    islands = []
    for gate, left, right in fingers:
        if previous != left:
            if island is not None:
                islands.append((island, cursor))
                cursor += 0.6
            island = cursor
            diffusions.append((left, cursor + SD / 2))
            cursor += SD
        box(POLY, cursor, y - 0.13 if gate_side[gate] == "north" else y - 0.93,
            cursor + l, y + w + 0.93 if gate_side[gate] == "north" else y + w + 0.13)
        gates[gate_side[gate]].append((gate, cursor + l / 2))
        cursor += l
        diffusions.append((right, cursor + SD / 2))
        cursor += SD
        previous = right
    islands.append((island, cursor))
    end = cursor

    for start, stop in islands:
        box(DIFF, start, y, stop, y + w)
    box(implant, x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
    if dummies:
        for edge in (x - 0.45 - l, end + 0.45):
            box(POLY, edge, y - 0.13, edge + l, y + w + 0.13)

    # tracks
    nets = {"north": [], "south": []}
    for net, _ in diffusions:
        side = track_side[net]
        if net not in nets[side]:
            nets[side].append(net)
    tracks = {}
    for side, sign, base in (("north", 1, y + w + 2.6), ("south", -1, y - 2.6)):
        for k, net in enumerate(nets[side]):
            tracks[net] = base + sign * k * TRACK_PITCH

    # diffusion contacts
    for net, centre in diffusions:
        contact = (centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1)
        cuts(LICON, contact, 0.17, 0.17, 0.0)
        box(LI, centre - 0.165, y + 0.02, centre + 0.165, y + w - 0.02)
        strip = box(MET1, centre - 0.145, y + 0.05, centre + 0.145, y + w - 0.05)
        cuts(MCON, strip, 0.17, 0.19, 0.06)
        cuts(VIA1, strip, 0.15, 0.25, 0.07)
        level = tracks[net]
        if level > y:
            box(MET2, centre - 0.145, y + 0.05, centre + 0.145, level + 0.5)
        else:
            box(MET2, centre - 0.145, level - 0.5, centre + 0.145, y + w - 0.05)
        cuts(VIA2, (centre - 0.145, level - 0.5, centre + 0.145, level + 0.5), 0.2, 0.2, 0.045)

    # gate strips
    gate_levels = {}
    for side, row_edge in (("north", y + w + 0.6), ("south", y - 0.93)):
        for net in sorted({gate for gate, _ in gates[side]}):
            centres = [c for gate, c in gates[side] if gate == net]
            strip = (min(centres) - l / 2, row_edge, end + 1.5, row_edge + 0.33)
            box(LI, *strip)
            box(MET1, *strip)
            for centre in centres:
                box(LICON, centre - 0.085, row_edge + 0.08, centre + 0.085, row_edge + 0.25)
                box(MCON, centre - 0.085, row_edge + 0.08, centre + 0.085, row_edge + 0.25)
            box(NPC, strip[0] - 0.1, row_edge - 0.1, strip[2] - 1.5 + 0.1, row_edge + 0.43)
            level = row_edge + 0.165
            via((end + 0.5, level - 0.5, end + 1.5, level + 0.5), MET1, MET3)
            gate_levels[net] = level
    ring = tap_ring(x - (3.6 + l if dummies else 2.0), y - 2.2, end + 3.2, y + w + 2.2, well=(kind == "p"))
    body = y + w / 2
    via((ring[2] - 1.0, body - 0.5, ring[2], body + 0.5), MET1, MET3)
    return {"tracks": tracks, "gates": gate_levels, "x": x - 0.5, "end": end, "ring": ring,
            "body": body, "top": max([ring[3]] + list(tracks.values())) + 0.5,
            "bottom": min([ring[1]] + list(tracks.values())) - 0.5}


def repeat(group, times):
    return [finger for _ in range(times) for finger in group]


def mirrored(fingers):
    return [(gate, right, left) for gate, left, right in reversed(fingers)]


# MIXER
# The quad runs q1 q2 q4 q3 three times and then mirrored, so the four devices share one
# centroid, with dummy poly at both ends. Pair and bleed fingers go ABBA with shared sources.
# The tail row holds the tail diode and the bleed's sink in pairs placed D S ... S D about the
# row's middle, so both share the tail's centroid. The bleed diode sits in the middle of both
# bleed rows.
QUAD = [("gp", "ifp", "xp"), ("gn", "xp", "ifn"), ("gp", "ifn", "xn"), ("gn", "xn", "ifp")]
PAIR = [("rgp", "xp", "tail"), ("rgn", "tail", "xn"), ("rgn", "xn", "tail"), ("rgp", "tail", "xp")]
BLEED = [("vbleed", "xp", "vdd"), ("vbleed", "vdd", "xn"), ("vbleed", "xn", "vdd"), ("vbleed", "vdd", "xp")]
BLEED_MIRRORED = [("vbleed", "xn", "vdd"), ("vbleed", "vdd", "xp"), ("vbleed", "xp", "vdd"), ("vbleed", "vdd", "xn")]
BLEED_DIODE = [("vbleed", "vdd", "vbleed"), ("vbleed", "vbleed", "vdd")]
TAIL = [("itail", "vss", "tail"), ("itail", "tail", "vss")]
TAIL_DIODE = [("itail", "vss", "itail"), ("itail", "itail", "vss")]
BLEED_SINK = [("itail", "vss", "vbleed"), ("itail", "vbleed", "vss")]
RISERS = ["tail", "itail", "vbleed", "xp", "xn", "vss", "vdd", "ifp", "ifn", "rgp", "rgn"]

# bleed rows, 30 fingers a side and the diode's 2 + 3
BLEED_NORTH = repeat(BLEED, 4) + [BLEED[0]] + BLEED_DIODE + [BLEED[3]] + repeat(BLEED, 4)
BLEED_SOUTH = (repeat(BLEED_MIRRORED, 3) + [BLEED_MIRRORED[0]] + BLEED_DIODE + [BLEED_DIODE[0]]
               + [BLEED_MIRRORED[3]] + repeat(BLEED_MIRRORED, 3))
TAIL_ROW = repeat(TAIL, 7) + TAIL_DIODE + BLEED_SINK + repeat(TAIL, 16) + BLEED_SINK + TAIL_DIODE + repeat(TAIL, 7)


class Risers:
    def __init__(self, x):
        self.x = {net: x + 2.0 * k for k, net in enumerate(RISERS)}
        self.levels = {net: [] for net in RISERS}

    def met3(self, net, x, y):
        """A met3 run at y from x east or west to the riser."""
        riser = self.x[net]
        hwire(MET3, min(x, riser - 0.5), max(x, riser + 0.5), y)
        via((riser - 0.5, y - 0.5, riser + 0.5, y + 0.5), MET3, MET4)
        self.levels[net].append(y)

    def met2(self, net, x, y):
        riser = self.x[net]
        hwire(MET2, min(x, riser - 0.5), max(x, riser + 0.5), y)
        via((riser - 0.5, y - 0.5, riser + 0.5, y + 0.5), MET2, MET4)
        self.levels[net].append(y)

    def draw(self):
        for net, levels in self.levels.items():
            if levels:
                vwire(MET4, self.x[net], min(levels) - 0.5, max(levels) + 0.5)


def mos_rows(x, y, risers):
    specs = [
        ("n", 5.0, 0.5, TAIL_ROW, {"itail": "north"},
         {"tail": "north", "itail": "north", "vbleed": "north", "vss": "south"}, True),
        ("n", 5.0, 0.5, repeat(PAIR, 12), {"rgp": "north", "rgn": "south"},
         {"xp": "north", "xn": "north", "tail": "south"}, False),
        ("n", 5.0, 0.5, repeat(PAIR, 13), {"rgp": "north", "rgn": "south"},
         {"xp": "north", "xn": "north", "tail": "south"}, False),
        ("p", 5.0, 1.0, BLEED_SOUTH, {"vbleed": "north"},
         {"xp": "south", "xn": "south", "vdd": "north", "vbleed": "north"}, False),
        ("p", 5.0, 1.0, BLEED_NORTH, {"vbleed": "north"},
         {"xp": "south", "xn": "south", "vdd": "north", "vbleed": "north"}, False),
        ("n", 7.5, 1.5, repeat(QUAD, 3) + mirrored(repeat(QUAD, 3)), {"gp": "north", "gn": "south"},
         {"ifp": "north", "ifn": "north", "xp": "south", "xn": "south"}, True),
    ]
    rows = []
    cursor = y
    for kind, w, l, fingers, gate_side, track_side, dummies in specs:
        south = len({n for n, side in track_side.items() if side == "south"})
        row_y = cursor + 2.6 + south * TRACK_PITCH
        row = mos_row(x, row_y, w, l, fingers, gate_side, track_side, kind, dummies)
        for net, level in row["tracks"].items():
            risers.met3(net, row["x"], level)
        for net, level in row["gates"].items():
            if net in risers.x:
                risers.met3(net, row["end"] + 1.0, level)
        risers.met3("vdd" if kind == "p" else "vss", row["ring"][2] - 0.5, row["body"])
        rows.append(row)
        cursor = row["top"] + 1.0
    return rows, cursor


def resistor_pair(x, y, unit, gap, risers, nets, label_net):
    """Dummy, A, B, dummy. nets gives the top nets of A and B; both bottoms join label_net."""
    grid, outline, ring = resistor_array(x, y, unit, 4, 1, gap=gap)
    dummy, a, b, dummy_right = grid[0]
    tie_dummies(grid[0], [a, b], ring)
    link(a, b, "bottom")
    for unit_, net, lift in ((a, nets[0], 0.0), (b, nets[1], 3.0)):
        pad = head_via(unit_["top"], MET2)
        level = (pad[1] + pad[3]) / 2
        if lift:
            vwire(MET2, unit_["x"], level, outline[3] + lift)
            level = outline[3] + lift
        risers.met2(net, unit_["x"], level)
    bottom = a["bottom"]
    if label_net in risers.x:
        pad = head_via(bottom, MET2)
        level = (pad[1] + pad[3]) / 2
        risers.met2(label_net, pad[0], level)
    else:
        label(label_net, MET1, (a["x"] + b["x"]) / 2, (bottom[1] + bottom[3]) / 2)
    return ring, outline[3] + 4.0


def draw_mixer(x, y, passive_y):
    # The risers clear the quad's gate routes and the gate bias pair.
    risers = Risers(x + 66.0)
    rows, _ = mos_rows(x, y, risers)

    # passives east of the risers, stacked from the bottom
    east = risers.x[RISERS[-1]] + 6.0
    cursor = passive_y
    rings = []

    # RF coupling, rfp and rfn on the tops, rgp and rgn on the bottoms
    side = 33.0
    for k, (top_net, bottom_net) in enumerate((("rfp", "rgp"), ("rfn", "rgn"))):
        cx = east + k * (side + 3.0)
        unit = mim(cx, cursor + 1.5, side)
        box(MET3, cx - 0.3, cursor, cx + side + 0.3, cursor + side + 1.8)
        label(top_net, MET4, unit["x"], cursor + 1.5 + side / 2, 2.0)
    risers.met3("rgp", east, cursor + 0.75)

    # The second bottom plate passes under the first one to reach its riser.
    second = east + side + 3.0
    vwire(MET3, second + 1.0, cursor - 3.0, cursor + 0.5)
    risers.met3("rgn", second + 0.5, cursor - 2.5)
    cursor += side + 6.0

    ring, cursor = resistor_pair(east, cursor, (0.35, 39.0), 2.0, risers, ("rgp", "rgn"), "vrf")
    rings.append(ring)
    ring, cursor = resistor_pair(east, cursor + 2.0, (1.41, 11.8), RES_GAP, risers, ("ifp", "ifn"), "vdd")
    rings.append(ring)
    for ring in rings:
        risers.met2("vss", ring[0], (ring[1] + ring[3]) / 2)
        via((ring[0], (ring[1] + ring[3]) / 2 - 0.5, ring[0] + 0.6, (ring[1] + ring[3]) / 2 + 0.5), MET1, MET2)
    return risers, rows[-1], rings[-1]


# Cc DUMMIES
# The dummy units are tied to vss, the west one onto R2's ring below it and the east one onto
# the IF load ring. Left floating, their plates sit on a net of their own and upset every
# operating point of the extracted core.
def ground_cc_dummies(cc, west_ring, east_ring):
    west = cc[0]["island"]
    x = west[0] + 1.3
    vwire(MET3, x, west_ring[3] - 0.5, west[1] + 0.5)
    via((x - 0.5, west_ring[3] - 1.0, x + 0.5, west_ring[3]), MET1, MET3)

    east = cc[-1]["island"]
    x = (cc[-1]["plate"][0] + cc[-1]["plate"][2]) / 2
    level = (east_ring[1] + east_ring[3]) / 2
    vwire(MET3, x, level - 0.5, east[1] + 0.5)
    hwire(MET3, east_ring[2] - 1.0, x + 0.5, level)
    via((east_ring[2] - 1.0, level - 0.5, east_ring[2], level + 0.5), MET1, MET3)


# TOP
def main():
    ring, bus_x, reach = draw_interp(40.0, 20.0)
    lpf_x = bus_x["lin"] + 8.0
    lpf_in, r1_ring = draw_pole1(lpf_x, 30.0)

    # The passives start at 58.1 um so that none of their riser taps lands within a tap
    # width of a MOS row's tap. The quad's east end sits under the middle gap of the Cc row.
    risers, quad, load_ring = draw_mixer(lpf_x + 70.0, 74.0, 58.1)
    cc_y = quad["top"] + 8.0
    cc_x = quad["end"] + 1.0 - (CAP_COUNT * (CC_UNIT + 2.0) + CC_UNIT + 1.0)
    pole2, r2_ring = draw_pole2(cc_x + 1.0, quad["top"] - 7.0)
    cc = draw_coupling(cc_x, cc_y, quad, pole2)
    ground_cc_dummies(cc, r2_ring, load_ring)

    # interpolator buses; lip and lin turn east into R1 in metal 4
    floor = ring[1]
    for net, x in bus_x.items():
        levels = reach[net]
        if net in lpf_in:
            turn = lpf_in[net][1]
            vwire(MET3, x, min(levels + [turn]) - 0.5, max(levels + [turn]) + 0.5)
            via((x - 0.5, turn - 0.5, x + 0.5, turn + 0.5), MET3, MET4)
            hwire(MET4, x - 0.5, lpf_in[net][0] + 0.5, turn)
        else:
            vwire(MET3, x, floor, max(levels) + 0.5)
            label(net, MET3, x, floor + 0.5)

    risers.draw()
    for net in ("xp", "xn", "itail", "vdd", "ifp", "ifn"):
        label(net, MET4, risers.x[net], min(risers.levels[net]))

    # vss
    for other in (r1_ring, r2_ring):
        middle = (other[1] + other[3]) / 2
        box(MET1, ring[2] - 0.6, middle - 0.5, other[0] + 0.6, middle + 0.5)
    vss_x = risers.x["vss"]
    drop = r1_ring[3] - 0.3
    vwire(MET3, vss_x, drop, min(risers.levels["vss"]) + 0.5)
    via((vss_x - 0.5, min(risers.levels["vss"]) - 0.5, vss_x + 0.5, min(risers.levels["vss"]) + 0.5), MET3, MET4)
    label("vss", MET1, ring[0] + 0.3, ring[1] + 3.0, 0.6)

    out = os.path.join(ROOT, "build", "layout", "chm_core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library = gdstk.Library("consharm", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(out)
    print(out)


if __name__ == "__main__":
    sys.exit(main())
