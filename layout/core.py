import json
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

import ties

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
PORTS = ("sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb ib_ota ben benb "
         "inp inn gatep gaten cmsense cmc vdda vss").split()

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
LAYERS = {"poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
          "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
          "thickox": (44, 0), "label4": (50, 25)}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]

STRAP = 0.4
SLOT_MIN = 3.2
GAP = 1.2
TAP_EVERY = 16.0
FOOT = 1.6          # a foot tie's Activ starts this far below its row, clear of the source bar's metal1
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.0

# The CMFB's sense node keeps the charge that sets the output common mode through P2, so a clock
# or an OTA input beside it moves that level. Its tracks and trunks get empty neighbours, and the
# straps of its switches stand twice as far apart. The slots mirrored to its trunk stay empty as
# well, so that every differential trunk keeps neighbours mirrored to its partner's.
QUIET = {"cmsense", "holdp", "holdn"}


# DRAWING
def nm(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def via(cut, x, y, size=0.19, pad=0.1, below=None, above=None):
    rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in (below, above):
        if metal:
            rect(metal, x - size / 2 - pad, y - size / 2 - pad, x + size / 2 + pad, y + size / 2 + pad)


def stack(x, y, low, high):
    for index in range(METALS.index(low), METALS.index(high)):
        via(f"via{index + 1}", x, y, below=METALS[index], above=METALS[index + 1])


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


def boxes(cell, pair):
    index = layout.find_layer(*pair)
    return [shape.box for shape in cell.shapes(index).each() if shape.is_box()] if index is not None else []


def span(found):
    return min(box.left for box in found) / 1000, max(box.right for box in found) / 1000


# ITEMS
# Every item stands on the row's baseline and returns (net, x, y) for each strap that it needs.
# A strap is a metal3 line from that point up to the net's track in the channel above the row.

class Mos:
    def __init__(self, kind, source, gate, drain, w, l, ng):
        self.kind, self.nets = kind, (source, gate, drain)
        self.cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        active = max(boxes(self.cell, (1, 0)), key=lambda box: box.area())
        self.width, self.height = active.width() / 1000, active.height() / 1000
        self.spread = 2.0 if QUIET & set(self.nets) else 1.0
        self.slot = max(self.width, SLOT_MIN + 2 * (self.spread - 1.0))

    def draw(self, x, y, mirrored):
        left = x + (self.slot - self.width) / 2
        move = pya.Trans(pya.Trans.M90, nm(left + self.width), nm(y)) if mirrored else pya.Trans(nm(left), nm(y))
        top.insert(pya.CellInstArray(self.cell.cell_index(), move))
        columns = [move * box for box in sorted(boxes(self.cell, (8, 0)), key=lambda box: box.left)]
        fingers = [move * box for box in boxes(self.cell, (5, 0))]
        sources, drains = columns[0::2], columns[1::2]
        h = self.height
        straps = [x + self.slot / 2 + offset for offset in ((self.spread, 0.0, -self.spread) if mirrored else (-self.spread, 0.0, self.spread))]

        # GATES JOINED ABOVE THE ACTIVE
        poly_left, poly_right = span(fingers)
        rect("poly", poly_left, y + h + 0.1, poly_right, y + h + 0.6)
        for box in fingers:
            centre = box.center().x / 1000
            rect("cont", centre - 0.08, y + h + 0.27, centre + 0.08, y + h + 0.43)
            via("via1", centre, y + h + 0.42, pad=0)
        rect("metal1", poly_left, y + h + 0.22, poly_right, y + h + 0.62)
        rect("metal2", min(poly_left, straps[1] - 0.2), y + h + 0.22, max(poly_right, straps[1] + 0.2), y + h + 0.62)

        # SOURCES JOINED BELOW
        for box in sources:
            rect("metal1", box.left / 1000, y - 0.62, box.right / 1000, y)
            via("via1", box.center().x / 1000, y - 0.42, pad=0)
        s_left, s_right = span(sources)
        rect("metal1", s_left - 0.1, y - 0.62, s_right + 0.1, y - 0.22)
        rect("metal2", min(s_left - 0.1, straps[0] - 0.2), y - 0.62, max(s_right + 0.1, straps[0] + 0.2), y - 0.22)

        # DRAINS JOINED ACROSS THE MIDDLE
        middle = y + h / 2
        for box in drains:
            centre = box.center().x / 1000
            via("via1", centre, middle, pad=0)
            rect("metal1", centre - 0.105, middle - 0.145, centre + 0.105, middle + 0.145)
        d_left, d_right = span(drains)
        rect("metal2", min(d_left - 0.1, straps[2] - 0.2), middle - 0.2, max(d_right + 0.1, straps[2] + 0.2), middle + 0.2)

        return [(net, strap, level) for net, strap, level in zip(self.nets, straps, (y - 0.42, y + h + 0.42, middle))]


class Tap:
    def __init__(self, kind, net, height):
        self.nets, self.height = (net,), height
        self.cell = pcell("ntap1" if kind == "p" else "ptap1", w="1u", l=f"{height:g}u")
        self.width, self.slot = 1.0, 2.0

    def draw(self, x, y, mirrored):
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(nm(x + 0.5), nm(y))))
        via("via1", x + 1.0, y + self.height / 2, below="metal1", above="metal2")
        return [(self.nets[0], x + 1.0, y + self.height / 2)]


def foot_tie(left, right, y):
    """A substrate tie along the foot of an NMOS longer than the tie pitch, from the middle of the
    tie column on its left to the middle of the one on its right. Its metal1 climbs each column to
    join that column's tie, which carries the row's strap to vss. The kit's LU.b asks every part of
    N+Activ outside NWell to lie within 20 um of a substrate tie, and the middle of a 40 um device
    between two columns does not."""
    cell = pcell("ptap1", w=f"{right - left:g}u", l="0.6u")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(left), nm(y - FOOT))))
    for column in (left, right):
        rect("metal1", column - 0.42, y - FOOT + 0.17, column + 0.42, y + 0.3)


class Capacitor:
    def __init__(self, plus, minus, side, length=None):
        self.nets, self.side = (plus, minus), side
        self.length = length or side
        self.cell = pcell("cmim", w=f"{side:g}u", l=f"{self.length:g}u")
        self.width = self.slot = side + 1.2
        self.height = self.length

    def draw(self, x, y, mirrored):
        left = x + 0.6
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(nm(left), nm(y))))
        plate_top = y + self.length + 0.6
        reach = plate_top + 1.7
        plus_x, minus_x = (left + self.side * 0.7, left + self.side * 0.25) if mirrored else \
            (left + self.side * 0.3, left + self.side * 0.75)

        # TOP PLATE
        # The top plate leaves on topmetal1 and drops to a metal5 island clear of the bottom plate.
        # A small plate's lead covers its whole width, so the joined topmetal1 keeps its width.
        if self.side < 3:
            plus_x, minus_x = (left + self.side - 0.9, left + 0.2) if mirrored else \
                (left + 0.9, left + self.side - 0.2)
            rect("topmetal1", left, y - 0.03, left + self.side, plate_top + 2.6)
        else:
            rect("topmetal1", plus_x - 0.9, y + self.length - 2.0, plus_x + 0.9, plate_top + 2.6)
        via("topvia1", plus_x, reach, size=0.42, pad=0.45, above="topmetal1")
        rect("metal5", plus_x - 0.36, reach - 0.36, plus_x + 0.36, reach + 0.36)
        stack(plus_x, reach, "metal3", "metal5")

        # BOTTOM PLATE
        rect("metal5", minus_x - 0.4, plate_top - 0.1, minus_x + 0.4, reach + 0.36)
        stack(minus_x, reach, "metal3", "metal5")
        return [(self.nets[0], plus_x, reach), (self.nets[1], minus_x, reach)]


def p(source, gate, drain, w, l, ng):
    return Mos("p", source, gate, drain, w, l, ng)


def n(source, gate, drain, w, l, ng):
    return Mos("n", source, gate, drain, w, l, ng)


# ROWS
# A row lists its items outward from the axis, the left half and then the right half, which is
# drawn mirrored. Fingers are 40 to 75 um wide, because Magic writes one device for each finger
# and every device costs the chain's simulations time. The folding sinks keep the 2.5 um fingers of
# their reference, because wide fingers there moved the output common mode 97 mV at ss_cold.
# Each hold gate copy turns its hold side toward the dummy, as the gate does, so that no strap of
# the other side's DAC output stands beside a hold strap.

def switches_pmos(a):
    b = "n" if a == "p" else "p"
    return [
        p(f"out{b}", "p1b", f"in{a}", 320, 0.4, 8),        # C2 reset
        p(f"in{a}", "chb", f"sum{a}", 160, 0.4, 4),        # input chopper, straight
        p(f"in{b}", "ch", f"sum{a}", 160, 0.4, 4),         # input chopper, crossed
        p(f"vdac{a}", "chb", f"out{a}", 180, 0.4, 4),      # output chopper, straight
        p(f"vdac{b}", "ch", f"out{a}", 180, 0.4, 4),       # output chopper, crossed
        p(f"hold{a}", "p3b", f"vdac{a}", 80, 0.4, 2),      # hold gate
        p(f"hold{a}", "p3", f"hold{a}", 40, 0.4, 1),       # hold gate dummy
        p(f"vdac{b}", "vdda", f"hold{a}", 80, 0.4, 2),     # hold gate copy, always off, crossed, hold side to the dummy
        p(f"vdac{a}", "p1b", f"top{a}", 2, 0.4, 1),        # CMFB, across the sense capacitor
        p("vcm", "p2b", f"top{a}", 2, 0.4, 1),             # CMFB, refresh from VCM
    ]


def switches_nmos(a):
    b = "n" if a == "p" else "p"
    return [
        n(f"out{b}", "p1", f"in{a}", 160, 0.45, 4),
        n(f"in{a}", "ch", f"sum{a}", 160, 0.45, 4),
        n(f"in{b}", "chb", f"sum{a}", 160, 0.45, 4),
        n(f"vdac{a}", "ch", f"out{a}", 180, 0.45, 4),
        n(f"vdac{b}", "chb", f"out{a}", 180, 0.45, 4),
        n(f"hold{a}", "p3", f"vdac{a}", 40, 0.45, 1),
        n(f"hold{a}", "p3b", f"hold{a}", 20, 0.45, 1),
        n(f"vdac{b}", "vss", f"hold{a}", 40, 0.45, 1),
        n(f"vdac{a}", "p1", f"top{a}", 2, 0.45, 1),
        n("cmsense", "p1", f"bot{a}", 1, 0.45, 1),
        n("vcm", "p2", f"top{a}", 2, 0.45, 1),
        n("vbn", "p2", f"bot{a}", 1, 0.45, 1),
    ] + ([Capacitor("cmsense", "p1b", 2.2, 1.2)] if a == "p" else [])    # CMFB, P1B coupling to the control side


# INPUT PAIR AND CMFB CAPACITORS
# Four units of each side in two rows, ABBA over BAAB, in their own well tied to tail. The
# dummies at the ends have every terminal on tail. The CMFB capacitors stand beside the pair,
# sense and refresh alternating in each column and the two sides crossed.
A = dict(gate="gatep", drain="foldn")
B = dict(gate="gaten", drain="foldp")


def unit(side):
    return p("tail", side["gate"], side["drain"], 900, 0.4, 12)


def dummy():
    return p("tail", "tail", "tail", 75, 0.4, 1)


ROWS = [
    dict(kind="p", well="vdda", left=switches_pmos("p"), right=switches_pmos("n")),
    dict(kind="n", well="vss", left=switches_nmos("p"), right=switches_nmos("n")),
    dict(kind="p", well="tail", left=[unit(B), unit(A), dummy(), Capacitor("topn", "botn", 18.2)],
         right=[unit(B), unit(A), dummy(), Capacitor("topp", "botp", 18.2)]),
    dict(kind="p", well="tail", left=[unit(A), unit(B), dummy(), Capacitor("vdacp", "cmsense", 18.2)],
         right=[unit(A), unit(B), dummy(), Capacitor("vdacn", "cmsense", 18.2)]),
    dict(kind="p", well="vdda",
         left=[p("vdda", "ib_ota", "tail", 480, 1, 10),         # tail, half
               p("loadn", "vbpc", "outn", 300, 0.5, 6),         # load cascode
               p("vdda", "vbpl", "loadn", 480, 1, 10),          # load
               p("vdda", "ib_ota", "ib_ota", 16, 1, 2),         # bias diode
               p("vdda", "ib_ota", "vbn", 8, 1, 1),
               p("vdda", "ib_ota", "vbnc", 8, 1, 1),
               p("vdda", "ben", "ib_ota", 2, 0.4, 1),           # power-down clamps
               p("vdda", "ben", "vbpl", 1, 0.4, 1)],
         right=[p("vdda", "ib_ota", "tail", 480, 1, 10),
                p("loadp", "vbpc", "outp", 300, 0.5, 6),
                p("vdda", "vbpl", "loadp", 480, 1, 10),
                p("pcbias", "vbpc", "vbpc", 5, 0.5, 1),         # cascode bias replica
                p("vdda", "vbpc", "pcbias", 2.5, 1, 1),
                p("pref", "vbpc", "vbpl", 5, 0.5, 1),           # load reference
                p("vdda", "vbpl", "pref", 8, 1, 1),
                p("vdda", "ben", "vbpc", 1, 0.4, 1)]),
    dict(kind="n", well="vss",
         left=[n("vss", "vbn", "foldn", 225, 1, 90)],           # folding sink
         right=[n("vss", "vbn", "foldp", 225, 1, 90)]),
    dict(kind="n", well="vss",
         left=[n("foldn", "vbnc", "outn", 300, 0.5, 6),         # folding cascode
               n("vss", "cmc", "foldn", 75, 1, 30),              # common-mode sink
               n("nref", "vbnc", "vbn", 5, 0.5, 1),             # sink reference
               n("vss", "vbn", "nref", 2.5, 1, 1),
               n("ncbias", "vbnc", "vbnc", 5, 0.5, 1),          # cascode bias replica
               n("vss", "vbnc", "ncbias", 1.5, 2, 1),
               n("vss", "benb", "vbn", 1, 0.45, 1),             # power-down clamps
               n("vss", "benb", "outn", 1, 0.45, 1)],
         right=[n("foldp", "vbnc", "outp", 300, 0.5, 6),
                n("vss", "cmc", "foldp", 75, 1, 30),
                n("vss", "vbn", "vbpc", 2.5, 1, 1),             # PMOS cascode bias
                n("vss", "vbn", "lref", 2.5, 1, 1),             # load reference
                n("lref", "vbnc", "vbpl", 5, 0.5, 1),
                n("vss", "benb", "cmc", 1, 0.45, 1),
                n("vss", "benb", "vbnc", 1, 0.45, 1),
                n("vss", "benb", "outp", 1, 0.45, 1)]),
]


def with_taps(items, kind, net, height):
    placed, run = [], 0.0
    for item in items:
        if isinstance(item, Capacitor):
            continue
        if placed and run + item.slot > TAP_EVERY:
            placed.append(Tap(kind, net, height))
            run = 0.0
        placed.append(item)
        run += item.slot + GAP
    return placed + [Tap(kind, net, height)] + [item for item in items if isinstance(item, Capacitor)]


# DIFFERENTIAL NETS
# Each p net with an n partner gets a trunk mirrored to its partner's, and tracks in the same order
# from the pair's middle.
def stem(net):
    return net[:-1]


def partner(net):
    return stem(net) + {"p": "n", "n": "p"}.get(net[-1], "?")


ALL_NETS = {net for row in ROWS for item in row["left"] + row["right"] for net in item.nets}
PARTNERS = {net for net in ALL_NETS if partner(net) in ALL_NETS}


def channel_order(nets):
    """Quiet nets first, each with two empty tracks above, then lone nets, then the pairs nested,
    so that each p track has its partner's neighbours."""
    stems = sorted({stem(net) for net in nets if net in PARTNERS and partner(net) in nets})
    lone = sorted(net for net in nets if stem(net) not in stems or net not in PARTNERS)
    quiet = [net for net in lone if net in QUIET]
    lone = [net for net in lone if net not in QUIET]
    spaced = [track for net in quiet for track in (net, None, None)]
    return spaced + lone + [f"{name}p" for name in stems] + [f"{name}n" for name in reversed(stems)]


# PLACEMENT
# Rows go up from the bottom. Each row's channel above it holds one metal4 track for each of its
# nets.
straps, channels, wells, extents, plates = [], [], [], [], []
y = 0.0
for row in reversed(ROWS):
    kind, well = row["kind"], row["well"]
    height = max(item.height for item in row["left"] + row["right"])
    centre = Tap(kind, well, height)
    x = -centre.slot / 2
    found = centre.draw(x, y, False)
    spans = [(x, x + centre.slot)]
    columns, long, placed = [x + 1.0], [], []
    x -= GAP
    for item in with_taps(row["left"], kind, well, height):
        x -= item.slot
        found += item.draw(x, y, False)
        placed.append((item, x))
        x -= GAP
    x = centre.slot / 2 + GAP
    for item in with_taps(row["right"], kind, well, height):
        found += item.draw(x, y, True)
        placed.append((item, x))
        x += item.slot + GAP
    for item, x in placed:
        (plates if isinstance(item, Capacitor) else spans).append((x, x + item.slot))
        if isinstance(item, Tap):
            columns.append(x + 1.0)
        elif isinstance(item, Mos) and item.kind == "n" and item.width > TAP_EVERY:
            long.append((x, x + item.slot))
    for x0, x1 in long:
        foot_tie(max(c for c in columns if c < x0), min(c for c in columns if c > x1), y)
    extents.append((min(s[0] for s in spans), max(s[1] for s in spans)))
    if kind == "p":
        wells.append((well, extents[-1][0] - 1.0, y - 2.0, extents[-1][1] + 1.0, y + height + 1.6))
    straps.append(found)
    nets = channel_order({net for net, _, _ in found})
    bottom = y + height + 1.4
    channels.append({net: bottom + index * TRACK_PITCH for index, net in enumerate(nets) if net})
    y = bottom + len(nets) * TRACK_PITCH + 1.6

# WELLS AND THICK OXIDE
# Neighbouring rows on one well share it across their channel.
merged = []
for well in wells:
    if merged and merged[-1][0] == well[0]:
        merged[-1] = (well[0], min(merged[-1][1], well[1]), merged[-1][2], max(merged[-1][3], well[3]), well[4])
    else:
        merged.append(well)
for _, x0, y0, x1, y1 in merged:
    rect("nwell", x0, y0, x1, y1)
rect("thickox", min(e[0] for e in extents) - 2.0, -3.0, max(e[1] for e in extents) + 2.0, y)

# STRAPS
tracks = {}
for found, channel in zip(straps, channels):
    for net, x, level in found:
        track = channel[net]
        rect("metal3", x - STRAP / 2, level - 0.2, x + STRAP / 2, track + 0.2)
        via("via2", x, level, below="metal2", above="metal3")
        via("via3", x, track, below="metal3", above="metal4")
        tracks.setdefault((net, track), []).append(x)

# TRUNKS
# A net in more than one channel gets a metal5 trunk of its own, nearest the middle of its straps.
# No trunk crosses a capacitor, whose bottom plate is on metal5.
reach = min(-min(e[0] for e in extents), max(e[1] for e in extents)) - 1.0
free = [side * (0.5 + k * TRUNK_PITCH) for k in range(int(reach / TRUNK_PITCH)) for side in (-1, 1)]
free = [slot for slot in free if not any(x0 - 1.0 < slot < x1 + 1.0 for x0, x1 in plates)]
trunks = {}


def trunk(net, slot):
    levels = sorted(track for other, track in tracks if other == net)
    trunks[net] = slot
    free.remove(slot)
    rect("metal5", slot - 0.3, levels[0] - 0.3, slot + 0.3, levels[-1] + 0.3)


for net in sorted({net for net, _ in tracks}):
    if net in trunks or sum(other == net for other, _ in tracks) < 2:
        continue
    xs = [x for (other, _), found in tracks.items() if other == net for x in found]
    mirrored = partner(net) in PARTNERS
    choices = [slot for slot in free if not mirrored or -slot in free]
    if net in QUIET:
        choices = [slot for slot in choices if all(spare in free for spare in (slot - TRUNK_PITCH, slot + TRUNK_PITCH))]
    slot = min(choices, key=lambda slot: (abs(slot - sum(xs) / len(xs)), slot))
    trunk(net, slot)
    if net in QUIET:
        for spare in (slot - TRUNK_PITCH, slot + TRUNK_PITCH, -slot, -slot - TRUNK_PITCH, -slot + TRUNK_PITCH):
            if spare in free and not (mirrored and spare == -slot):
                free.remove(spare)
    if mirrored:
        trunk(partner(net), -slot)

# TRACKS
for (net, track), xs in tracks.items():
    ends = xs + ([trunks[net]] if net in trunks else [])
    rect("metal4", min(ends) - 0.3, track - 0.2, max(ends) + 0.3, track + 0.2)
    if net in trunks:
        via("via4", trunks[net], track, below="metal4", above="metal5")

# PORT LABELS
for port in PORTS:
    track = min(track for other, track in tracks if other == port)
    top.shapes(LAYER["label4"]).insert(pya.Text(port, pya.Trans(nm(tracks[port, track][0]), nm(track))))

# LATCH-UP
# The kit's DRC deck passes an N+ region that has any part within LU.b's reach of a substrate tie,
# so the script measures the farthest part itself and writes no layout that misses the rule.
RULES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
with open(RULES) as rules:
    LU_B = json.load(rules)["drc_rules"]["LU_b"]
far = ties.far_from_tie(layout, top)
if far > LU_B:
    sys.exit(f"core: a part of N+Activ outside NWell lies {far:.2f} um from a substrate tie, over LU.b's {LU_B:g} um")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
size = top.dbbox()
print(f"core {size.width():.1f} x {size.height():.1f} um, {size.width() * size.height():.0f} um2, "
      f"N+Activ within {far:.2f} um of a substrate tie")
