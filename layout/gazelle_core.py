import math
import sys
from pathlib import Path

import klayout.db as db

# SIZES
# Every size and count follows the netlists of gazelle_ota, gazelle_cmfb and gazelle_bootcell.
TAIL = {"w": 47.6, "l": 1.0, "nf": 10, "rows": 2}
PAIR = {"w": 75.0, "l": 1.0, "nf": 20}                     # each side, in two halves
SOURCE = {"w": 205.2, "l": 2.0, "nf": 19, "rows": 2}       # each side
CASCODE_P = {"w": 95.4, "l": 0.35, "nf": 9}
CASCODE_N = {"w": 48.96, "l": 0.5, "nf": 6, "rows": 2}
SINK = {"w": 25.2, "l": 4.0, "nf": 2, "copies": 2, "rows": 2}   # copies on each side
LOAD = None                                                # side of each OTA output load, None without them
SENSE = 20.0                                               # side of each CMFB sense capacitor
REFRESH = 20.0                                             # side of each CMFB refresh capacitor

# BOOSTED SWITCH
# Sizes of the CMFB's instances (width 0.42, boost 6); devices as (left terminal, gate, right terminal, size),
# in the order drawn. The main switch sits in its own p-well on BOTTOM, inside a deep n-well on VDD.
# The other NMOS bodies are on VSS, the PMOS bodies on TOP.
SWITCH_WIDTH = 0.42
SWITCH_BOOST = 6.0
SWITCH_LENGTH = 0.15
SWITCH_SIZES = {"width": SWITCH_WIDTH, "drive": max(0.42, SWITCH_WIDTH / 4), "pull": max(0.42, SWITCH_WIDTH / 6),
                "pass": max(0.42, SWITCH_WIDTH / 12), "enable": max(0.42, SWITCH_WIDTH / 30),
                "shut": max(0.42, SWITCH_WIDTH / 30), "charge": 1.0}
SWITCH_MAIN = [("OUT", "GATE", "IN", "width")]          # XMSWITCH
SWITCH_NMOS = [("GATE", "VDD", "MID", "drive"),         # XMCLAMP
               ("VDD", "PH", "MID", "pull"),            # XMPRE
               ("BOTTOM", "GATE", "REF", "drive"),      # XMFOLLOW
               ("MID", "PHB", "VSS", "drive"),          # XMDISCHARGE
               ("BOTTOM", "PHB", "VSS", "drive"),       # XMBOTTOM
               ("ENABLE", "PH", "BOTTOM", "enable")]    # XMENABLE
SWITCH_PMOS = [("GATE", "ENABLE", "TOP", "pass"),       # XMTOGATE
               ("TOP", "GATE", "VDD", "charge"),        # XMCHARGE
               ("ENABLE", "GATE", "TOP", "shut")]       # XMSHUT

# CMFB SWITCHES
# Instance, IN, OUT, PH, PHB; every switch has REF on VCM.
SWITCHES = [("X1", "OUTP", "BOTP", "P1", "P1B"), ("X2", "CMC", "TOPP", "P1", "P1B"),
            ("X3", "OUTN", "BOTN", "P1", "P1B"), ("X4", "CMC", "TOPN", "P1", "P1B"),
            ("X5", "VCM", "BOTP", "P2", "P2B"), ("X6", "VCMB", "TOPP", "P2", "P2B"),
            ("X7", "VCM", "BOTN", "P2", "P2B"), ("X8", "VCMB", "TOPN", "P2", "P2B")]
CMFB = "x2"                                                # the CMFB's instance in gazelle_core

PORTS = "INP INN DP DN OUTP OUTN CMC VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B VDD VSS".split()

# TRUNK ORDER
# The two halves of the signal path mirror each other about the VSS trunk, so either side sees the same neighbours.
TRUNKS = ("VDD VBP VBPC VBNC VTAIL VCM VCMB P1 P1B P2 P2B CMC TAIL "
          "OUTP SINKP DP FOLDP INN VSS INP FOLDN DN SINKN OUTN").split()
TWINS = [("INP", "INN"), ("FOLDN", "FOLDP"), ("DP", "DN"), ("SINKP", "SINKN"), ("OUTP", "OUTN")]

# CMFB CHANNEL
# The track switches sit above one channel and the hold switches, mirrored, below it. Where a port of the two
# rows takes two nets, the upper row's lies higher, so that stubs from above and below never meet. OUTP and OUTN
# see alike neighbours, and no clock runs beside either.
CHANNEL = "P2 P2B VCMB BOTP TOPP TOPN BOTN VCM VSS OUTP CMC OUTN VDD P1 P1B".split()

# LAYERS
LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
          "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
          "met4.label": (71, 5)}

# RULES USED BY THE DRAWING (um)
GRID = 0.005
SD = 0.29              # source and drain length, as in the netlists' ad and as
SEGMENT_GAP = 0.5      # diffusion break inside a row
BAR_GAP = 0.36         # diffusion to gate bar
BAR = 0.33             # gate bar height
BUS = 0.4              # met2 bus width
BUS_PITCH = 1.0
RING_GAP = 0.25        # gate bar to the inner edge of the guard ring
RING_SIDE = 0.4        # diffusion to the inner edge of the guard ring where no bar lies between
BUS_CLEAR = 0.75       # outer edge of the guard ring to the first bus centre
TRUNK = 0.5            # met3 trunk width
TRUNK_PITCH = 1.2
TAP = 0.41             # guard ring tap width
HOLE = 0.3             # p-well tap to the n-well around an isolated p-well
DEEP = 1.08            # deep n-well beyond that n-well's hole
WELL_OUT = 0.45        # n-well beyond the deep n-well
ISOLATION = HOLE + DEEP + WELL_OUT

layout = db.Layout()
layout.dbu = 0.001
INDEX = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(INDEX[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(cell, layer, text, x, y):
    cell.shapes(INDEX[layer + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def count(span, size, space):
    return max(1, int(math.floor((span - size) / (size + space) + 1e-6)) + 1)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """A centred array of square cuts inside the box."""
    nx, ny = count(x1 - x0, size, space), count(y1 - y0, size, space)
    left = x0 + snap((x1 - x0 - nx * size - (nx - 1) * space) / 2)
    bottom = y0 + snap((y1 - y0 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


# VIA STACK
VIAS = {"mcon": ("li1", "met1", 0.17, (0.0, 0.0), (0.03, 0.06)),
        "via1": ("met1", "met2", 0.15, (0.055, 0.085), (0.055, 0.085)),
        "via2": ("met2", "met3", 0.2, (0.04, 0.085), (0.065, 0.065)),
        "via3": ("met3", "met4", 0.2, (0.06, 0.09), (0.065, 0.065))}


def via(cell, kind, x, y, vertical=True):
    """One cut centred on (x, y) with its pads; the longer enclosure runs vertically unless told otherwise."""
    below, above, size, low, high = VIAS[kind]
    half = size / 2
    box(cell, kind, x - half, y - half, x + half, y + half)
    for layer, (side, end) in ((below, low), (above, high)):
        dx, dy = (side, end) if vertical else (end, side)
        box(cell, layer, x - half - dx, y - half - dy, x + half + dx, y + half + dy)


# ROUTING PLAN
class Plan:
    """Buses (met2, horizontal) and trunks (met3, vertical) of one cell, at places given by the caller."""

    def __init__(self, cell, trunks, twins=()):
        self.cell, self.trunks, self.buses, self.deep = cell, trunks, [], []
        self.start = {net: min(trunks[a], trunks[b]) for a, b in twins for net in (a, b)}

    def bus(self, net, y, x1):
        """A bus from its trunk, or from its twin's where that lies further, so that twins carry alike wiring."""
        x0 = min(self.start.get(net, self.trunks[net]) - 0.3, x1)
        x1 = max(self.trunks[net] + 0.3, x1)
        box(self.cell, "met2", x0, y - BUS / 2, x1, y + BUS / 2)
        self.buses.append((net, y, x0, x1))

    def draw_trunks(self, extend=None):
        """A trunk for every net with buses; extend maps a net to the ys that its trunk must also reach."""
        extend = extend or {}
        for net, x in self.trunks.items():
            ys = [y for name, y, _, _ in self.buses if name == net]
            if not ys:
                continue
            reach = ys + extend.get(net, [])
            box(self.cell, "met3", x - TRUNK / 2, min(reach) - 0.3, x + TRUNK / 2, max(reach) + 0.3)
            for y in ys:
                via(self.cell, "via2", x, y, vertical=False)


# FINGER CHAINS
def chain(fingers):
    """Orders the fingers' source and drain so that neighbours share diffusion where their nets allow.

    fingers holds (gate, width, net, net); the result is a list of segments, each (terminals, [(gate, width)]).
    """
    segments, start = [], 0
    while start < len(fingers):
        best = None
        for flip in (False, True):
            gate, width, a, b = fingers[start]
            terminals, gates = ([b, a] if flip else [a, b]), [(gate, width)]
            for gate, width, a, b in fingers[start + 1:]:
                if terminals[-1] == a:
                    terminals.append(b)
                elif terminals[-1] == b:
                    terminals.append(a)
                else:
                    break
                gates.append((gate, width))
            if best is None or len(gates) > len(best[1]):
                best = (terminals, gates)
        segments.append(best)
        start += len(best[1])
    return segments


def interleave(count):
    """Fingers of two sides, count each, in units of two that share a drain: AABBAABB..."""
    units = {side: [2] * (count // 2) + [1] * (count % 2) for side in "AB"}
    return "".join(side * unit for pair in zip(units["A"], units["B"]) for side, unit in zip("AB", pair))


def split(pattern, rows):
    """A pattern cut into rows of nearly equal length, every other row reversed to keep the centroid."""
    parts = [pattern[len(pattern) * r // rows:len(pattern) * (r + 1) // rows] for r in range(rows)]
    return [part[::-1] if r % 2 else part for r, part in enumerate(parts)]


# MOS FINGER ROW
def strap(cell, cx, low, high, side, target):
    """A met1 strap from a contact column up or down to its bus, and the via onto the bus."""
    if side == "top":
        box(cell, "met1", cx - 0.13, low, cx + 0.13, target + 0.2)
    else:
        box(cell, "met1", cx - 0.13, target - 0.2, cx + 0.13, high)
    via(cell, "via1", cx, target)


def mos_row(plan, kind, x0, y0, length, segments, up, down, bars, terminal_side, ring_net, isolate=None):
    """Draws a row of fingers whose diffusion starts at y0, its guard ring and its buses.

    up and down list the bus nets above and below, nearest first. bars maps a gate net to "top" or "bottom".
    Terminals go to the bus of their net, above unless terminal_side says otherwise. The straps cross the
    ring, which holds only the diffusion and the gate bars, so that a well stays small. With isolate, an NMOS row's
    p-well is cut from the substrate by a deep n-well tied to that net. Returns (bottom, top, right).
    """
    cell, terminal_side = plan.cell, terminal_side or {}
    implant = "nsdm" if kind == "n" else "psdm"
    tallest = max(width for _, gates in segments for _, width in gates)
    top = y0 + tallest
    margin = ISOLATION if isolate else 0.0
    bus_from = {side: edge + TAP + BUS_CLEAR + margin for side, edge in ring_edges(segments, bars).items()}
    bus_y = {("top", net): top + bus_from["top"] + i * BUS_PITCH for i, net in enumerate(up)}
    bus_y |= {("bottom", net): y0 - bus_from["bottom"] - i * BUS_PITCH for i, net in enumerate(down)}

    strips, gates_drawn, x, reach = [], [], x0, {}
    for terminals, gates in segments:
        left = x
        for i, net in enumerate(terminals):
            height = max(width for _, width in gates[max(0, i - 1):i + 1])
            box(cell, "diff", x, y0, x + SD, y0 + height)
            side = terminal_side.get(net, "top" if ("top", net) in bus_y else "bottom")
            strips.append((x + SD / 2, net, side, height))
            x += SD
            if i < len(gates):
                gate, width = gates[i]
                box(cell, "diff", x, y0, x + length, y0 + width)
                gates_drawn.append((x, gate, width))
                x += length
        x += SEGMENT_GAP
    right = x - SEGMENT_GAP
    box(cell, implant, x0 - 0.13, y0 - 0.13, right + 0.13, top + 0.13)

    # SOURCE AND DRAIN STRAPS
    for cx, net, side, height in strips:
        rows = count(height - 0.12, 0.17, 0.17)
        first = y0 + snap((height - rows * 0.17 - (rows - 1) * 0.17) / 2)
        last = first + rows * 0.34 - 0.17
        for j in range(rows):
            box(cell, "licon", cx - 0.085, first + j * 0.34, cx + 0.085, first + j * 0.34 + 0.17)
        box(cell, "li1", cx - 0.085, first - 0.085, cx + 0.085, last + 0.085)
        mcons = count(last - first, 0.17, 0.19)
        low = first + snap((last - first - mcons * 0.17 - (mcons - 1) * 0.19) / 2)
        for j in range(mcons):
            box(cell, "mcon", cx - 0.085, low + j * 0.36, cx + 0.085, low + j * 0.36 + 0.17)
        high = low + mcons * 0.36 - 0.19
        target = bus_y[(side, net)]
        strap(cell, cx, low - 0.06, high + 0.06, side, target)
        reach[(side, net)] = max(reach.get((side, net), cx), cx)

    # GATES AND BARS
    runs = []
    for x, gate, width in gates_drawn:
        side = bars[gate]
        if runs and runs[-1][0] == gate and runs[-1][1] == side and abs(runs[-1][3] - x) < length + SD + 1e-6:
            runs[-1][3] = x + length
        else:
            runs.append([gate, side, x, x + length])
        if side == "top":
            box(cell, "poly", x, y0 - 0.13, x + length, top + BAR_GAP + BAR)
        else:
            box(cell, "poly", x, top + 0.13 - (tallest - width), x + length, y0 - BAR_GAP - BAR)
    npc = {}
    for gate, side, start, end in runs:
        # A bar reaches over an end terminal that leaves the other way, so that it can be strapped there.
        for cx, _, s, _ in strips:
            if s != side and abs(cx - (start - SD / 2)) < 1e-6:
                start -= SD
            if s != side and abs(cx - (end + SD / 2)) < 1e-6:
                end += SD
        if end - start < 0.35:
            middle = (start + end) / 2
            start, end = middle - 0.175, middle + 0.175
        low = top + BAR_GAP if side == "top" else y0 - BAR_GAP - BAR
        centre = low + BAR / 2
        box(cell, "poly", start, low, end, low + BAR)
        npc[side] = (min(npc.get(side, (start, end))[0], start), max(npc.get(side, (start, end))[1], end), low)
        box(cell, "li1", start, centre - 0.085, end, centre + 0.085)
        cuts(cell, "licon", start + 0.08, centre - 0.085, end - 0.08, centre + 0.085, 0.17, 0.17)
        away = [cx for cx, _, s, _ in strips if s != side and start + 0.1 < cx < end - 0.1]
        near = [cx for cx, _, s, _ in strips if s == side]
        if not away:
            middle = (start + end) / 2
            if any(abs(cx - middle) < 0.4 for cx in near):
                raise ValueError(f"no room to strap the {gate} bar at x = {middle:.3f}")
            away = [middle]
        target = bus_y[(side, gate)]
        for cx in away:
            box(cell, "mcon", cx - 0.085, centre - 0.085, cx + 0.085, centre + 0.085)
            strap(cell, cx, centre - 0.145, centre + 0.145, side, target)
            reach[(side, gate)] = max(reach.get((side, gate), cx), cx)

    for start, end, low in npc.values():
        box(cell, "npc", start - 0.1, low - 0.02, end + 0.1, low + BAR + 0.02)

    edges = ring_edges(segments, bars)
    outer = (x0 - RING_SIDE - TAP, y0 - edges["bottom"] - TAP, right + RING_SIDE + TAP, top + edges["top"] + TAP)
    ring(cell, "p" if kind == "n" else "n", *outer)
    if kind == "p":
        box(cell, "nwell", outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    tie(cell, outer, ring_net, bus_y, reach)

    # ISOLATED P-WELL
    # The n-well around the hole covers the deep n-well's edge from 1.03 um inside to 0.4 um outside.
    if isolate:
        hole = (outer[0] - HOLE, outer[1] - HOLE, outer[2] + HOLE, outer[3] + HOLE)
        deep = (hole[0] - DEEP, hole[1] - DEEP, hole[2] + DEEP, hole[3] + DEEP)
        well = (deep[0] - WELL_OUT, deep[1] - WELL_OUT, deep[2] + WELL_OUT, deep[3] + WELL_OUT)
        box(cell, "dnwell", *deep)
        for a, b, c, d in [(well[0], well[1], well[2], hole[1]), (well[0], hole[3], well[2], well[3]),
                           (well[0], well[1], hole[0], well[3]), (hole[2], well[1], well[2], well[3])]:
            box(cell, "nwell", a, b, c, d)
        taps = (hole[0] - 0.18 - TAP, hole[1] - 0.18 - TAP, hole[2] + 0.18 + TAP, hole[3] + 0.18 + TAP)
        ring(cell, "n", *taps)
        tie(cell, taps, isolate, bus_y, reach)
        plan.deep.append(deep)

    for key, y in bus_y.items():
        plan.bus(key[1], y, reach.get(key, x0) + 0.3)
    bottom = y0 - bus_from["bottom"] - max(len(down) - 1, 0) * BUS_PITCH - BUS / 2
    ceiling = top + bus_from["top"] + max(len(up) - 1, 0) * BUS_PITCH + BUS / 2
    return bottom, ceiling, right


# GUARD RING
def ring_edges(segments, bars):
    """Distance from the diffusion to the ring's inner edge, above and below a row."""
    sides = {bars[gate] for _, gates in segments for gate, _ in gates}
    return {side: BAR_GAP + BAR + RING_GAP if side in sides else RING_SIDE for side in ("top", "bottom")}


def tie(cell, outer, net, bus_y, reach):
    """A strap from a ring's left corner to the bus of its net."""
    side = "top" if ("top", net) in bus_y else "bottom"
    corner = outer[3] - TAP / 2 if side == "top" else outer[1] + TAP / 2
    strap = outer[0] + TAP / 2
    target = bus_y[(side, net)]
    box(cell, "mcon", strap - 0.085, corner - 0.085, strap + 0.085, corner + 0.085)
    box(cell, "met1", strap - 0.13, min(corner, target) - 0.2, strap + 0.13, max(corner, target) + 0.2)
    via(cell, "via1", strap, target)
    reach[(side, net)] = max(reach.get((side, net), strap), strap)


def ring(cell, kind, x0, y0, x1, y1):
    """A tap ring on the outer box, strapped in li1."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for a, b, c, d in sides:
        box(cell, "tap", a, b, c, d)
        box(cell, "li1", a, b, c, d)
        box(cell, implant, a - 0.13, b - 0.13, c + 0.13, d + 0.13)
    inner = TAP + 0.12
    cuts(cell, "licon", x0 + inner, y0 + 0.12, x1 - inner, y0 + TAP - 0.12, 0.17, 0.17)
    cuts(cell, "licon", x0 + inner, y1 - TAP + 0.12, x1 - inner, y1 - 0.12, 0.17, 0.17)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x0 + TAP - 0.12, y1 - 0.12, 0.17, 0.17)
    cuts(cell, "licon", x1 - TAP + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)


def group(plan, x0, y0, rows, ring_net):
    """Rows stacked from y0, each in its own guard ring tied to ring_net.

    rows holds (kind, length, segments, up, down, bars, terminal sides), and for an isolated p-well the net of its
    deep n-well. Returns the bounding box.
    """
    y, right = y0, 0.0
    for kind, length, segments, up, down, bars, sides, *isolate in rows:
        margin = ISOLATION if isolate else 0.0
        inner_x = x0 + TAP + RING_SIDE + margin
        below = ring_edges(segments, bars)["bottom"] + TAP + BUS_CLEAR + margin + max(len(down) - 1, 0) * BUS_PITCH + BUS / 2
        bottom, top, end = mos_row(plan, kind, inner_x, y + below, length, segments, up, down, bars, sides, ring_net,
                                   *isolate)
        right = max(right, end + RING_SIDE + TAP + margin + 0.3)
        y = top + 0.8
    return (x0, y0, right, y - 0.8)


# MIM CAPACITOR
def mim(plan, x0, y0, size, top_net, bottom_net, top_bus, bottom_bus, below=True):
    """A cap_mim_m3_1 of size by size um with its corner at (x0, y0), strapped to two buses below it (or above).

    Returns the x up to which each plate's bus must reach.
    """
    cell = plan.cell
    box(cell, "capm", x0, y0, x0 + size, y0 + size)
    box(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
    cuts(cell, "via3", x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2, 0.2, 0.2)
    box(cell, "met4", x0, y0, x0 + size, y0 + size)
    sign = 1 if below else -1
    edge = y0 if below else y0 + size

    # BOTTOM PLATE
    tab = x0 + 0.3
    box(cell, "met3", tab, bottom_bus - sign * 0.3, tab + 0.6, edge)
    via(cell, "via2", tab + 0.3, bottom_bus, vertical=False)

    # TOP PLATE
    # The landing in met3 keeps 1.34 um from the capm, as Magic asks of unrelated metal3.
    land = x0 + size - 0.9
    box(cell, "met4", land, top_bus - sign * 0.3, land + 0.6, edge + sign * 0.5)
    box(cell, "met3", land, top_bus - sign * 0.3, land + 0.6, top_bus + sign * 0.7)
    via(cell, "via3", land + 0.3, top_bus + sign * 0.35)
    via(cell, "via2", land + 0.3, top_bus, vertical=False)
    return {bottom_net: tab + 0.6, top_net: land + 0.6}


# BOOSTED SWITCH CELL
SWITCH_PORTS = ["OUT", "IN", "REF", "PH", "PHB", "VDD", "VSS"]


def draw_switch():
    """gazelle_bootswitch as drawn for the CMFB, with its bottom edge at y = 0."""
    cell = layout.create_cell("gazelle_bootswitch")

    # Port trunks lie furthest from the devices and run down to the cell's bottom edge; GATE's lies nearest.
    inner = {net for device in SWITCH_MAIN + SWITCH_NMOS + SWITCH_PMOS for net in device[:3]} | {"TOP", "BOTTOM"}
    inner = sorted(inner - set(SWITCH_PORTS), key=lambda net: (net == "GATE", net))
    trunks = {net: 0.5 + i * 0.8 for i, net in enumerate(SWITCH_PORTS + inner)}
    plan = Plan(cell, trunks)
    left = max(trunks.values()) + 0.8

    def row(kind, devices, ring_net, isolate=None):
        segments = [([a, b], [(gate, SWITCH_SIZES[size])]) for a, gate, b, size in devices]
        down = list(dict.fromkeys([net for a, _, b, _ in devices for net in (a, b)] + [isolate] * bool(isolate)))
        up = list(dict.fromkeys([gate for _, gate, _, _ in devices] + [ring_net]))
        sides = {net: "bottom" for net in down}
        return (kind, SWITCH_LENGTH, segments, up, down, {gate: "top" for gate in up}, sides) + ((isolate,) if isolate else ())

    # The main switch lies next to the channel, and the PMOS n-well keeps 4.5 um from the deep n-well.
    main_box = group(plan, left, 0.8, [row("n", SWITCH_MAIN, "BOTTOM", "VDD")], "BOTTOM")
    n_box = group(plan, left, main_box[3] + 1.0, [row("n", SWITCH_NMOS, "VSS")], "VSS")
    deep_top = max(deep[3] for deep in plan.deep)
    p_box = group(plan, left, max(n_box[3] + 1.0, deep_top + 4.5), [row("p", SWITCH_PMOS, "TOP")], "TOP")

    # BOOST CAPACITOR
    boost = SWITCH_BOOST
    cap_y = p_box[3] + 3.6
    ends = mim(plan, left + 0.5, cap_y, boost, "TOP", "BOTTOM", cap_y - 2.2, cap_y - 3.0)
    plan.bus("TOP", cap_y - 2.2, ends["TOP"])
    plan.bus("BOTTOM", cap_y - 3.0, ends["BOTTOM"])

    plan.draw_trunks({net: [0.0] for net in SWITCH_PORTS})
    width = snap(max(main_box[2], n_box[2], p_box[2], left + 0.5 + boost + 0.14) + 0.6)
    height = cap_y + boost + 0.5
    gates = [y for net, y, _, _ in plan.buses if net == "GATE"]
    marks = {"top": ("met4", left + 0.5 + boost / 2, cap_y + boost / 2),
             "gate": ("met3", trunks["GATE"], (min(gates) + max(gates)) / 2)}
    return cell, trunks, width, height, marks


# CORE
def draw_core(out):
    top = layout.create_cell("gazelle_core")
    trunks = {net: 0.5 + i * TRUNK_PITCH for i, net in enumerate(TRUNKS)}
    plan = Plan(top, trunks, TWINS)
    left = 0.5 + len(TRUNKS) * TRUNK_PITCH + 1.0
    y = 0.0

    # TAIL
    rows = []
    for part in split("T" * TAIL["nf"], TAIL["rows"]):
        fingers = [("VTAIL", TAIL["w"] / TAIL["nf"], "VSS", "TAIL")] * len(part)
        rows.append(("n", TAIL["l"], chain(fingers), ["TAIL"], ["VTAIL", "VSS"], {"VTAIL": "bottom"}, None))
    y = group(plan, left, y, rows, "VSS")[3] + 1.0

    # INPUT PAIR
    # Each side is split in two halves, placed AB over BA, with a grounded dummy at both ends of a row.
    # The gate bars lie away from the drains; the second row swaps the order of the buses, so that both sides couple alike.
    half = PAIR["nf"] // 2
    per = PAIR["w"] / PAIR["nf"]
    pair_rows = ["A" * half + "B" * (PAIR["nf"] - half), "B" * half + "A" * (PAIR["nf"] - half)]
    rows = []
    for r, pattern in enumerate(pair_rows):
        fingers = [("INP", per, "TAIL", "FOLDN") if c == "A" else ("INN", per, "TAIL", "FOLDP") for c in pattern]
        dummy = (["VSS", "VSS"], [("VSS", per)])
        inputs, drains = (["INP", "INN"], ["FOLDN", "FOLDP"]) if r % 2 == 0 else (["INN", "INP"], ["FOLDP", "FOLDN"])
        rows.append(("n", PAIR["l"], [dummy] + chain(fingers) + [dummy], drains, inputs + ["TAIL", "VSS"],
                     {"INP": "bottom", "INN": "bottom", "VSS": "bottom"}, None))
    y = group(plan, left, y, rows, "VSS")[3] + 1.0

    # PMOS SOURCES
    rows = []
    for r, part in enumerate(split(interleave(SOURCE["nf"]), SOURCE["rows"])):
        fingers = [("VBP", SOURCE["w"] / SOURCE["nf"], "VDD", "FOLDN" if c == "A" else "FOLDP") for c in part]
        drains = ["FOLDN", "FOLDP"][::1 - 2 * (r % 2)]
        rows.append(("p", SOURCE["l"], chain(fingers), drains, ["VBP", "VDD"], {"VBP": "bottom"}, None))
    y = group(plan, left, y, rows, "VDD")[3] + 1.0

    # PMOS CASCODES
    # Each side sits in its own n-well, tied to its source.
    per = CASCODE_P["w"] / CASCODE_P["nf"]
    for source, drain in (("FOLDN", "DN"), ("FOLDP", "DP")):
        fingers = [("VBPC", per, source, drain)] * CASCODE_P["nf"]
        rows = [("p", CASCODE_P["l"], chain(fingers), ["VBPC", drain], [source], {"VBPC": "top"}, None)]
        y = group(plan, left, y, rows, source)[3] + 1.0

    # NMOS CASCODES
    # Each row holds a share of both sides, in the opposite order to the row before, so that neither side's buses run longer.
    per = CASCODE_N["w"] / CASCODE_N["nf"]
    rows = []
    for r, (p_part, n_part) in enumerate(zip(split("P" * CASCODE_N["nf"], CASCODE_N["rows"]),
                                              split("N" * CASCODE_N["nf"], CASCODE_N["rows"]))):
        sides = [[("VBNC", per, "SINKP", "DP")] * len(p_part), [("VBNC", per, "SINKN", "DN")] * len(n_part)]
        fingers = sides[r % 2] + sides[1 - r % 2]
        drains, sources = (["DP", "DN"], ["SINKP", "SINKN"]) if r % 2 == 0 else (["DN", "DP"], ["SINKN", "SINKP"])
        rows.append(("n", CASCODE_N["l"], chain(fingers), ["VBNC"] + drains, sources + ["VSS"], {"VBNC": "top"}, None))
    y = group(plan, left, y, rows, "VSS")[3] + 1.0

    # NMOS SINKS
    rows = []
    for r, part in enumerate(split(interleave(SINK["nf"] * SINK["copies"]), SINK["rows"])):
        fingers = [("CMC", SINK["w"] / SINK["nf"], "VSS", "SINKP" if c == "A" else "SINKN") for c in part]
        drains = ["SINKP", "SINKN"][::1 - 2 * (r % 2)]
        rows.append(("n", SINK["l"], chain(fingers), drains, ["CMC", "VSS"], {"CMC": "bottom"}, None))
    y = group(plan, left, y, rows, "VSS")[3] + 1.0

    # OUTPUT LOADS
    if LOAD:
        cap_y = y + 0.7 + 3 * BUS_PITCH + 2.2
        x = left + 1.0
        for i, (top_net, bottom_net) in enumerate((("DP", "VSS"), ("DN", "VSS"))):
            ends = mim(plan, x, cap_y, LOAD, top_net, bottom_net, cap_y - 2.2 - 2 * i * BUS_PITCH,
                       cap_y - 2.2 - (2 * i + 1) * BUS_PITCH)
            plan.bus(top_net, cap_y - 2.2 - 2 * i * BUS_PITCH, ends[top_net])
            plan.bus(bottom_net, cap_y - 2.2 - (2 * i + 1) * BUS_PITCH, ends[bottom_net])
            x += LOAD + 3.0
        y = cap_y + LOAD + 1.5

    # CMFB SWITCHES
    switch, switch_trunks, width, height, marks = draw_switch()
    half_count = len(SWITCHES) // 2
    upper, lower = SWITCHES[:half_count], SWITCHES[half_count:]

    def wiring(entry):
        _, source, drain, phase, phase_bar = entry
        return {"OUT": drain, "IN": source, "REF": "VCM", "VSS": "VSS", "PH": phase, "PHB": phase_bar, "VDD": "VDD"}

    channel = [net for net in CHANNEL if any(net in wiring(entry).values() for entry in SWITCHES)]
    lower_top = snap(y + height)
    bus_y = {net: lower_top + 0.5 + i * BUS_PITCH for i, net in enumerate(channel)}
    upper_y = snap(lower_top + 0.5 + len(channel) * BUS_PITCH)
    reach = {}
    for column, (high, low) in enumerate(zip(upper, lower)):
        cx = snap(left + column * width)
        top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DVector(cx, upper_y))))
        top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(cx, lower_top))))

        # Inner nets that benches probe keep their names in an extraction that finds no match.
        for entry, flip in ((high, False), (low, True)):
            for net, (layer, mx, my) in marks.items():
                label(top, layer, f"{CMFB}_{entry[0].lower()}_{net}", cx + mx, lower_top - my if flip else upper_y + my)

        for port in SWITCH_PORTS:
            tx = cx + switch_trunks[port]
            net_high, net_low = wiring(high)[port], wiring(low)[port]
            if net_high != net_low and bus_y[net_high] < bus_y[net_low]:
                raise ValueError(f"the channel order lets {high[0]} and {low[0]} meet at {port}")
            box(top, "met3", tx - TRUNK / 2, bus_y[net_high] - 0.3, tx + TRUNK / 2, upper_y + 0.3)
            box(top, "met3", tx - TRUNK / 2, lower_top - 0.3, tx + TRUNK / 2, bus_y[net_low] + 0.3)
            for net in {net_high, net_low}:
                via(top, "via2", tx, bus_y[net], vertical=False)
                reach[net] = max(reach.get(net, tx), tx)

    # CMFB CAPACITORS
    # The sense and refresh capacitors of one side sit right of the track switches, the other side's right of the
    # hold switches. The lower ones are shifted, so that straps from above and below never share an x.
    x = left + len(upper) * width + 1.5
    caps = [(SENSE, "CMC", "OUTP"), (REFRESH, "TOPP", "BOTP")], [(SENSE, "CMC", "OUTN"), (REFRESH, "TOPN", "BOTN")]
    highest, lowest = max(bus_y.values()), min(bus_y.values())
    for side, below in zip(caps, (True, False)):
        cursor = x if below else x + 1.5
        for size, top_net, bottom_net in side:
            if below:
                cap_y = max(bus_y[top_net] + 2.2, highest + 2.0)
            else:
                cap_y = min(bus_y[top_net] - 2.2, lowest - 2.0) - size
            ends = mim(plan, cursor, cap_y, size, top_net, bottom_net, bus_y[top_net], bus_y[bottom_net], below)
            for net, end in ends.items():
                reach[net] = max(reach.get(net, end), end)
            cursor += size + 3.0
    for net, by in bus_y.items():
        if net in trunks:
            plan.bus(net, by, reach[net] + 0.3)
        else:
            start = left - 0.5
            box(top, "met2", start, by - BUS / 2, reach[net] + 0.3, by + BUS / 2)
    y = upper_y + height

    # Each trunk of a differential pair of nets spans both, so that the two carry alike wiring.
    extend = {}
    for pair in TWINS:
        ys = [y for name, y, _, _ in plan.buses if name in pair]
        extend |= {net: [min(ys), max(ys)] for net in pair}
    plan.draw_trunks(extend)
    for net in PORTS:
        ys = [by for name, by, _, _ in plan.buses if name == net]
        label(top, "met3", net, trunks[net], (min(ys) + max(ys)) / 2)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top


if __name__ == "__main__":
    draw_core(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gazelle_core.gds"))
