import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

# DRIVERS
# One row each: name, device, width (um), fingers of a MOS or length of an rppd (um), terminals
# (drain, gate and source of a MOS, upper and lower head of an rppd) and column. The columns run
# left to right, and within a column the devices stand side by side in table order, PMOS in the
# VDRV well above the channel, NMOS and rppd below it. A series net between two neighbouring NMOS
# of one finger height (drain of the first, source of the second) is joined in Metal2 between them.
DRIVERS = [
    ("XMP_PDRV_PU", "pmos", 5, 1, ("PDRV_PU", "PPRE", "VDRV"), 0),
    ("XMN_PDRV_PU", "nmos", 14, 3, ("PDRV_PU", "PPRE", "VSS"), 0),
    ("XMP_PDRV_PD", "pmos", 16, 2, ("PDRV_PD", "PPRE", "VDRV"), 1),
    ("XMN_PDRV_PD", "nmos", 7, 1, ("PDRV_PD", "PPRE", "VSS"), 1),
    ("XMP_PDRV", "pmos", 72, 12, ("PDRV", "PDRV_PU", "VDRV"), 2),
    ("XMN_PDRV", "nmos", 36, 6, ("PDRV", "PDRV_PD", "VSS"), 2),
    ("XMP_NGATE", "pmos", 24, 4, ("NGATE", "NGATE_PU", "VDRV"), 3),
    ("XMN_NGATE", "nmos", 24, 4, ("NGATE_CAS", "NGATE_PD", "VSS"), 3),
    ("XMC_NGATE", "nmos", 24, 4, ("NGATE", "VDRV", "NGATE_CAS"), 3),
    ("XMP_NGATE_PD", "pmos", 14, 2, ("NGATE_PD", "NPRE", "VDRV"), 4),
    ("XMN_NGATE_PD", "nmos", 5, 1, ("NGATE_PD", "NPRE", "VSS"), 4),
    ("XMP_NGATE_PU", "pmos", 1.8, 1, ("NGATE_PU", "NPRE", "VDRV"), 5),
    ("XMN_NGATE_PU", "nmos", 4.5, 1, ("NGATE_PU", "NPRE", "VSS"), 5),
]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "salblock": (28, 0), "extblock": (111, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
GRID = 0.005
PITCH = 0.51  # finger pitch of the kit's MOS cells
# Magic merges cuts closer than 0.23 um into one contact with a single node at its centre, and
# then charges the current of a whole strip or strap to the metal that leads there. Cuts are kept
# this far apart, so that the extractor spreads them as the metal does. Where the spreading hardly
# matters (the heads of R_S, the plates and the P row's many DRAIN fingers), joined columns cut
# the extracted resistors by three quarters.
APART = 0.23
JOINED = (0.29, 0.22)
CUTS = {  # between METALS[i] and METALS[i + 1]: size, space across and along, enclosure
    "via1": (0.19, (0.29, APART), 0.05), "via2": (0.19, (0.29, APART), 0.05),
    "via3": (0.19, (0.29, APART), 0.05), "via4": (0.19, (0.29, APART), 0.05),
    "topvia1": (0.42, 0.42, 0.42),
}

OUTPUT = Path("build/gds/pa_core.gds")
cell = gdstk.Cell("pa_core")


# KIT PCELLS
# The kit's cell library writes preprocessed copies of itself into the temporary folder, so each
# run gets a folder of its own and no bytecode lands in the kit.
sys.dont_write_bytecode = True
tempfile.tempdir = tempfile.mkdtemp(prefix="pa_core_")
kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

kit_layout = pya.Layout()
kit_layout.dbu = 0.001
made = {}


def pcell(name, **params):
    """The cell's polygons in um as (layer, datatype, points), flattened."""
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        made_cell = kit_layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if made_cell is None:
            raise SystemExit(f"the kit has no cell {name}")
        made_cell.flatten(True)
        shapes = []
        for index in kit_layout.layer_indexes():
            info = kit_layout.get_info(index)
            for shape in made_cell.shapes(index).each():
                if shape.is_text():
                    continue
                polygon = shape.polygon
                points = [(p.x * kit_layout.dbu, p.y * kit_layout.dbu) for p in polygon.each_point_hull()]
                if polygon.holes():
                    points = [(p.x * kit_layout.dbu, p.y * kit_layout.dbu) for p in polygon.resolved_holes().each_point_hull()]
                shapes.append((info.layer, info.datatype, points))
        made[key] = shapes
    return made[key]


def place(shapes, x, y, turn=0):
    """Put a kit cell at (x, y), turned by turn quarter turns anticlockwise."""
    for layer, datatype, points in shapes:
        for _ in range(turn % 4):
            points = [(-py, px) for px, py in points]
        cell.add(gdstk.Polygon([(snap(px + x), snap(py + y)) for px, py in points], layer, datatype))


# DRAWING
def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Fill the box with cuts, centred, as many as fit; space may be a pair (across, along)."""
    across, along = space if isinstance(space, tuple) else (space, space)
    columns = max(1, math.floor((x1 - x0 + across) / (size + across) + 1e-9))
    rows = max(1, math.floor((y1 - y0 + along) / (size + along) + 1e-9))
    left = (x0 + x1 - columns * size - (columns - 1) * across) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * along) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * (size + across)), snap(bottom + j * (size + along))
            rect(layer, x, y, x + size, y + size)


def stack(bottom, top, x0, y0, x1, y1):
    """Metal from bottom to top over the box, with every cut layer between filled."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        rect(METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        name = list(CUTS)[level]
        size, space, margin = CUTS[name]
        cuts(name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


def ptap(x0, y0, x1, y1):
    rect("activ", x0, y0, x1, y1)
    rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect("m1", x0, y0, x1, y1)
    cuts("cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.2)


def ntap(x0, y0, x1, y1):
    rect("activ", x0, y0, x1, y1)
    rect("m1", x0, y0, x1, y1)
    cuts("cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.2)


# TRANSISTORS
class Mos:
    """A kit MOS with fingers at (x, y), its source and drain strips strapped in Metal2.

    The even strips join the strap over the lower half and the odd strips the one over the upper
    half (the other way round with flip), and the gates join in a poly bar above (gate="top") or
    below the device.
    """

    def __init__(self, kind, width, fingers, x, y, gate="top", flip=False):
        self.finger = width / fingers
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + 0.3 + PITCH * fingers, y + self.finger
        place(pcell(kind, w=f"{width}u", l="0.13u", ng=fingers), x, y)

        half = (self.finger - 0.8) / 2
        self.low = (self.y0 + 0.1, self.y0 + 0.1 + half)
        self.high = (self.y1 - 0.1 - half, self.y1 - 0.1)
        for strip in range(fingers + 1):
            middle = x + 0.15 + PITCH * strip
            rect("m1", middle - 0.15, self.y0, middle + 0.15, self.y1)
            bottom, top = self.high if (strip + flip) % 2 else self.low
            cuts("via1", middle - 0.095, bottom + 0.05, middle + 0.095, top - 0.05, 0.19, APART)

        gates = [x + 0.34 + PITCH * k for k in range(fingers)]
        if gate == "top":
            self.bar = (self.y1 + 0.3, self.y1 + 0.7)
            reach = (self.y1, self.bar[1])
        else:
            self.bar = (self.y0 - 0.7, self.y0 - 0.3)
            reach = (self.bar[0], self.y0)
        for left in gates:
            rect("poly", left, reach[0], left + 0.13, reach[1])
            cuts("cont", left - 0.015, self.bar[0] + 0.12, left + 0.145, self.bar[1] - 0.12, 0.16, 0.2)
        self.gate = (gates[0] - 0.1, gates[-1] + 0.23)
        rect("poly", self.gate[0], self.bar[0], self.gate[1], self.bar[1])
        rect("m1", self.gate[0], self.bar[0], self.gate[1], self.bar[1])

    def straps(self, right=0.0):
        """Metal2 over both halves, reaching right of the device by the given amount."""
        for bottom, top in (self.low, self.high):
            rect("m2", self.x0, bottom, self.x1 + right, top)

    def gate_bar(self, x0, x1):
        """Metal1 of the gate bar, carried out to x0 and x1."""
        rect("m1", min(x0, self.gate[0]), self.bar[0], max(x1, self.gate[1]), self.bar[1])


class Row:
    """Single-finger kit cells side by side, in islands of diffusion 0.3 um apart.

    Each island is (width, strips, gates), naming the net of every strip and every gate; within an
    island the cells stand at the finger pitch, so that neighbours share one strip. The series net
    (quiet) carries no current out of the row, because each of its strips lies between the two
    devices that it joins. Its strips keep only the contacts at the window end, where a Metal1 bar
    ties them together, and leave their neighbours room for wide Metal1. Strips in full keep all
    their contacts. Main strips of one net that face each other across a gap share their metal.
    Gates join in a poly bar above (top) or below the row.
    """

    def __init__(self, kind, x, y, islands, quiet, window, top_gates, full=(), reach=0.4):
        self.x0, self.y0, self.quiet, self.reach = x, y, quiet, reach
        self.contacts = set()
        self.strips = []  # net, centre, top
        gate_list = []  # net, left edge, top
        left = x
        for width, strips, gates in islands:
            for k, net in enumerate(strips):
                self.strips.append((net, left + 0.15 + PITCH * k, y + width))
            for k, net in enumerate(gates):
                gate_list.append((net, left + 0.34 + PITCH * k, y + width))
                self.place(kind, width, left + PITCH * k, y)
            left += 0.3 + PITCH * len(gates) + 0.3
        self.x1 = left - 0.3
        self.y1 = y + max(width for width, _, _ in islands)
        self.full = set(full)
        if window == "bottom":
            self.window = (y, y + 0.3)
        else:
            self.window = (self.y1 - 0.3, self.y1)

        for left, bottom in sorted(self.contacts):
            strip = min(range(len(self.strips)), key=lambda k: abs(self.strips[k][1] - left - 0.08))
            net = self.strips[strip][0]
            if strip in self.full:
                keep = True
            elif net == quiet:
                keep = bottom >= self.window[0] - 1e-6 and bottom + 0.16 <= self.window[1] + 1e-6
            else:
                low, high = self.metal(strip)
                keep = bottom >= low + 0.05 - 1e-6 and bottom + 0.16 <= high - 0.05 + 1e-6
            if keep:
                rect("cont", left, bottom, left + 0.16, bottom + 0.16)

        # full strips, and a Metal1 bridge between two that face each other
        for k in sorted(self.full):
            centre = self.strips[k][1]
            rect("m1", centre - 0.13, y, centre + 0.13, self.strips[k][2])
            if k + 1 in self.full and self.strips[k + 1][0] == self.strips[k][0]:
                rect("m1", centre, y, self.strips[k + 1][1], min(self.strips[k][2], self.strips[k + 1][2]))

        # main strips: wide Metal1 with via columns and a Metal2 finger, shared across a gap
        self.groups = []  # net, (left, right) of the Metal2, (bottom, top)
        k = 0
        while k < len(self.strips):
            net = self.strips[k][0]
            if net == quiet or k in self.full:
                k += 1
                continue
            last = k
            if k + 1 < len(self.strips) and self.strips[k + 1][0] == net and k + 1 not in self.full:
                last = k + 1
            lo, hi = self.strips[k][1] - self.room(k, -1), self.strips[last][1] + self.room(last, 1)
            low, high = self.metal(k)
            high = min(high, self.metal(last)[1])
            rect("m1", lo, low, hi, high)
            cuts("via1", lo + 0.06, low + 0.05, hi - 0.06, high - 0.05, 0.19, APART)
            # Metal2 wider than 0.39 um keeps 0.24 um from its neighbours (M2.e).
            half = min(reach, 0.39)
            extent = (max(lo, self.strips[k][1] - half), min(hi, self.strips[last][1] + half))
            rect("m2", extent[0], low, extent[1], high)
            self.groups.append((net, extent, (low, high)))
            k = last + 1

        # gates
        self.bars = {}
        for side in ("top", "bottom"):
            chosen = [(left, top) for net, left, top in gate_list if (net in top_gates) == (side == "top")]
            if not chosen:
                continue
            bar = (self.y1 + 0.4, self.y1 + 0.8) if side == "top" else (y - 0.8, y - 0.4)
            for left, top in chosen:
                if side == "top":
                    rect("poly", left, top, left + 0.13, bar[1])
                else:
                    rect("poly", left, bar[0], left + 0.13, y)
                cuts("cont", left - 0.015, bar[0] + 0.12, left + 0.145, bar[1] - 0.12, 0.16, 0.2)
            span = (chosen[0][0] - 0.1, chosen[-1][0] + 0.23)
            rect("poly", span[0], bar[0], span[1], bar[1])
            rect("m1", span[0], bar[0], span[1], bar[1])
            self.bars[side] = (span, bar)

    def place(self, kind, width, x, y):
        """One kit cell without its Metal1; its contacts are kept for the choice above."""
        for layer, datatype, points in pcell(kind, w=f"{width}u", l="0.13u", ng=1):
            if layer == LAYERS["m1"][0]:
                continue
            if (layer, datatype) == LAYERS["cont"]:
                self.contacts.add((snap(min(p[0] for p in points) + x), snap(min(p[1] for p in points) + y)))
                continue
            place([(layer, datatype, points)], x, y)

    def metal(self, strip):
        """Bottom and top of a main strip's Metal1, 0.22 um clear of the window bar (M1.e)."""
        top = self.strips[strip][2]
        if self.window[0] == self.y0:
            return self.y0 + 0.52, top
        return self.y0, top - 0.52

    def room(self, strip, step):
        """How far the Metal1 of a main strip may reach towards its neighbour on one side.

        Metal1 wider than 0.3 um keeps 0.22 um from its neighbours (M1.e).
        """
        other = strip + step
        if other < 0 or other >= len(self.strips):
            return self.reach
        if other in self.full:
            return 0.16
        return self.reach if self.strips[other][0] == self.quiet else 0.145

    def fingers(self, net):
        """The Metal2 fingers of a net: (left, right) and (bottom, top)."""
        return [(extent, ends) for name, extent, ends in self.groups if name == net]

    def bar(self, x0, x1):
        """The Metal1 bar over the window, carried out to x0 and x1."""
        rect("m1", min(x0, self.x0), self.window[0], max(x1, self.x1), self.window[1])


def mim(x, y):
    """A 57.7 um unit whose Metal5 plate starts at (x, y)."""
    place(pcell("cmim", w="57.7u", l="57.7u"), x + 0.6, y + 0.6)


# FLOORPLAN
# The stack and the divider sit under C_C, and the drivers reach out left of it. The four C_B
# units stand in a square on the right and share one Metal5 plate (RSO) and one TopMetal1 plate
# (RFOUT), with RFOUT taken at the centre of the square.
UNIT = 58.9  # Metal5 plate of one MIM unit
STEP = 62.0  # unit to unit
mim(0, STEP)
for column in (1, 2):
    for row in (0, 1):
        mim(column * STEP, row * STEP)
rect("m5", STEP, 0, 2 * STEP + UNIT, STEP + UNIT)
rect("tm1", STEP + 1.1, 1.1, 2 * STEP + UNIT - 1.1, STEP + UNIT - 1.1)
label("tm1", "RFOUT", STEP + (STEP + UNIT) / 2, (STEP + UNIT) / 2)


# STACK
# MN1 and MN2 share their diffusion, and so do MP1 and MP2, mirrored about the drain. Every XN
# (XP) strip lies between an MN1 (MP1) finger and an MN2 (MP2) finger, so the stack current crosses
# it in the diffusion. The cascode gates are barred on the drain side and the switch gates on the
# far side, beyond the window of the series net.
# The N row is cut into islands of one MN1 and one MN2 finger, so that every finger has a VSS or
# DRAIN strip of its own, with its own contacts, rather than one shared with its neighbour. MN1
# has 54 um against MN2's 57 um, so five of its fingers are 9.5 um like MN2's and the sixth (6.5 um)
# stands alone at the right end, its XN strip bridged to that of MN2's sixth finger.
PAIR = (11.5, ["VSS", "XN", "DRAIN"], ["NGATE", "VCASN"])
MIRRORED = (11.5, ["DRAIN", "XN", "VSS"], ["VCASN", "NGATE"])
N_ISLANDS = [PAIR, MIRRORED, PAIR, MIRRORED, PAIR,
             (11.5, ["DRAIN", "XN"], ["VCASN"]), (6.5, ["XN", "VSS"], ["NGATE"])]
P_ISLAND = (10.0, ["VBAT", "XP", "DRAIN", "XP"] * 10 + ["VBAT", "XP"],
            ["PGATE", "VCASP", "VCASP", "PGATE"] * 10 + ["PGATE"])
mn = Row("nmos", 36.1, 3.6, N_ISLANDS, "XN", "bottom", top_gates=["VCASN"], full=[16, 17])
mp = Row("pmos", 29.0, mn.y1 + 2.02, [P_ISLAND], "XP", "top", top_gates=["PGATE"], full=[41], reach=0.25)
centre = (mp.x0 + mp.x1) / 2
DRAIN_RIGHT = 50.6  # where the plate meets the strap of R_S

# series nets
mn.bar(mn.x0, mn.x1)
mp.bar(mp.x0, mp.x1)
label("m1", "XN", mn.x0 + 1.0, sum(mn.window) / 2)
label("m1", "XP", centre, sum(mp.window) / 2)

# VSS fingers down to a sheet on the rail, VBAT fingers up to a rail over the well tie
rect("m2", mn.x0 - 0.3, 1.5, mn.x1 + 0.3, mn.y0 + 0.2)
for (left, right), (bottom, _) in mn.fingers("VSS"):
    rect("m2", left, mn.y0, right, bottom)
label("m2", "VSS", (mn.x0 + mn.x1) / 2, 1.05)
ntap(mp.x0, mp.y1 + 1.3, mp.x1, mp.y1 + 1.9)
cuts("via1", mp.x0 + 0.05, mp.y1 + 1.35, mp.x1 - 0.05, mp.y1 + 1.85, 0.19, 0.29)
stack("m2", "m4", 28.4, mp.y1 + 1.2, mp.x1, mp.y1 + 3.2)
for (left, right), (_, top) in mp.fingers("VBAT"):
    rect("m2", left, top, right, mp.y1 + 1.2)
rect("nwell", 28.09, mp.y0 - 0.31, mp.x1 + 0.31, mp.y1 + 3.9)
label("m2", "VBAT", centre, mp.y1 + 2.2)

# DRAIN: the fingers of both rows, a Metal2 sheet between the rows, a Metal3 plate over the N row
# and the sheet and a Metal4 plate over both rows, joined by vias along every finger. The P row's
# fingers are narrower, and its DRAIN fingers reach the Metal4 plate through Metal3 of their own, to
# keep DRAIN's coupling to VBAT down; its many fingers share the current, so this costs little.
gap = (mn.y1 + 0.25, mp.y0 - 0.25)
rect("m2", mp.x0, gap[0], DRAIN_RIGHT, gap[1])
for (left, right), (bottom, top) in mn.fingers("DRAIN"):
    rect("m2", left, top, right, gap[0] + 0.1)
    cuts("via2", left + 0.05, bottom + 0.05, right - 0.05, top - 0.05, 0.19, (0.29, APART))
for (left, right), (bottom, top) in mp.fingers("DRAIN"):
    rect("m2", left, gap[1] - 0.1, right, bottom)
    rect("m3", left, mp.y0 - 0.5, right, top)
    for cut in ("via2", "via3"):
        cuts(cut, left + 0.05, bottom + 0.05, right - 0.05, top - 0.05, 0.19, JOINED)
cuts("via2", mp.x0 + 0.1, gap[0] + 0.41, DRAIN_RIGHT - 0.3, gap[1] - 0.05, 0.19, JOINED)
# The plate keeps 0.24 um clear of NGATE's riser and track at the lower left (M3.e, M4.e).
plate_split = mn.y1 + 0.66
for x0, y0, y1 in ((mn.x0 - 0.3, mn.y0 + 0.3, plate_split), (mp.x0 - 0.3, plate_split, mp.y0)):
    rect("m3", x0, y0, DRAIN_RIGHT, y1)
    rect("m4", x0, y0, DRAIN_RIGHT, y1)
    cuts("via3", x0 + 0.15, y0 + 0.15, DRAIN_RIGHT - 0.3, y1 - 0.15, 0.19, JOINED)
rect("m4", mp.x0 - 0.3, mp.y0, DRAIN_RIGHT, mp.y1 - 0.52)
label("m2", "DRAIN", centre, sum(gap) / 2)

# gates: NGATE from its riser at the left
nbar, vcasn = mn.bars["bottom"], mn.bars["top"]
rect("m1", 32.0, nbar[1][0], nbar[0][1], nbar[1][1])
label("m1", "VCASN", mn.x0 + 1.0, sum(vcasn[1]) / 2)
label("m1", "VCASP", centre, sum(mp.bars["bottom"][1]) / 2)

# PGATE: a via stack to a Metal3 strap over the gate bar in each gap between the VBAT fingers
pgate_bar = mp.bars["top"]
for (left, right), _ in mp.fingers("DRAIN"):
    middle = (left + right) / 2
    stack("m1", "m3", middle - 0.25, pgate_bar[1][0], middle + 0.25, pgate_bar[1][1])
rect("m3", 25.4, pgate_bar[1][0] - 0.1, pgate_bar[0][1], pgate_bar[1][1] + 0.1)


# CLAMP
# The clamp stands over the VBAT rail in the same well.
clamp = Mos("pmos", 100, 10, 28.4, mp.y1 + 3.8, gate="top")
rect("m2", clamp.x0, mp.y1 + 3.2, clamp.x1, clamp.low[1])
rect("m2", 25.5, clamp.high[0], clamp.x1, clamp.high[1])
label("m1", "VCLAMP", (clamp.x0 + clamp.x1) / 2, sum(clamp.bar) / 2)


# GATE BIAS
# XRUP lies above the clamp with its VBAT end at the right, reached from the rail past the top of
# R_S.
place(pcell("rppd", w="0.5u", l="29u", b=0), 57.0, 48.75, turn=1)
rect("m2", 49.3, mp.y1 + 3.2, 50.2, 47.7)
rect("m2", 49.3, 47.1, 57.43, 47.7)
cuts("via1", 57.1, 47.25, 57.3, 47.55, 0.19, 0.29)
rect("m1", 56.97, 47.1, 57.43, 49.0)


# PGATE
# A Metal3 spine left of the stack collects the gate strap of MP1, the clamp and XRUP and, through a
# Metal4 bus, the top plate of C_C.
rect("m3", 25.4, pgate_bar[1][0] - 0.1, 28.0, 54.5)
stack("m2", "m3", 25.5, clamp.high[0], 26.9, clamp.high[1])
stack("m1", "m3", 27.4, 48.77, 27.87, 49.23)
rect("m4", 25.4, 52.5, 33.0, 54.5)
cuts("via3", 25.45, 52.55, 27.95, 54.45, 0.19, 0.29)
rect("m5", 29.0, 52.5, 33.0, 60.8)
cuts("via4", 29.05, 52.55, 32.95, 54.45, 0.19, 0.29)
rect("tm1", 29.0, 55.5, 33.0, STEP + 1.1)
cuts("topvia1", 29.42, 55.92, 32.58, 60.38, 0.42, 0.42)
label("m3", "PGATE", 26.7, 45.0)


# OUTPUT RESISTOR
# R_S stands right of the stack. Magic joins each head of an rppd at one point in its middle, and
# the current that spreads from there along a 40 um head costs 0.2 ohm, so R_S is drawn as four
# 10 um pieces in parallel, which LVS adds up. The DRAIN heads are strapped up to the plate, and
# the RSO heads through every metal up to the shared Metal5 plate of C_B, with wide Metal1 and
# via columns joined over each piece.
RS_PIECES, RS_GAP = 4, 0.6
rs_x, rs_bottom = 54.23, 0.5
rs_top = rs_bottom + 40.0 + (RS_PIECES - 1) * RS_GAP
for piece in range(RS_PIECES):
    bottom = rs_bottom + piece * (40 / RS_PIECES + RS_GAP)
    top = bottom + 40 / RS_PIECES
    place(pcell("rppd", w=f"{40 / RS_PIECES}u", l="1u", b=0), rs_x, bottom, turn=1)
    cuts("via1", DRAIN_RIGHT + 0.06, bottom + 0.06, rs_x - 1.19, top - 0.06, 0.19, JOINED)
    for cut in ("via2", "via3"):
        cuts(cut, DRAIN_RIGHT + 0.05, bottom + 0.05, rs_x - 1.18, top - 0.05, 0.19, JOINED)
    for cut in ("via1", "via2", "via3", "via4"):
        cuts(cut, rs_x + 0.19, bottom + 0.06, STEP - 0.16, top - 0.06, 0.19, JOINED)
# implant and blocking layers run on across the gaps (pSD.b, EXTB.b, Sal.b)
rect("psd", rs_x - 1.61, rs_bottom, rs_x + 0.61, rs_top)
rect("extblock", rs_x - 1.61, rs_bottom, rs_x + 0.61, rs_top)
rect("salblock", rs_x - 1.0, rs_bottom, rs_x, rs_top)
for metal in ("m1", "m2", "m3", "m4"):
    rect(metal, DRAIN_RIGHT, rs_bottom, rs_x - 1.13, rs_top)
for metal in ("m1", "m2", "m3", "m4", "m5"):
    rect(metal, rs_x + 0.13, rs_bottom, STEP - (0.1 if metal == "m1" else 0), rs_top)
label("m5", "RSO", STEP - 0.3, (rs_bottom + rs_top) / 2)


# DRIVER CHANNEL
# Every driver terminal but a rail source drops a stub onto its net's Metal4 track in the channel
# between the rows, in Metal3 from below and in Metal5 from above, so the stubs of the two rows
# never meet. NGATE takes the lowest track, wide, and runs on under the stack to MN1's gate, clear
# of the drain plate. The nets driven mostly from below come next, so that few stubs are long, and
# VDRV (XMC_NGATE's gate) takes the top track next to its rail. The sources join the VSS rail below
# the NMOS and a VDRV rail over the well tie above the PMOS, and the inputs are taken at the left
# edge.
RIGHT = 22.2  # clear of the PGATE spine
GAP = 0.8
SLOTS = ((0.15, 0.4), (0.85, 0.9), (2.05, 0.9))  # gate, drain and source: offset, width
TRACK, NGATE_TRACK, SPACE = 1.0, 2.0, 0.6
RAILS = {"nmos": "VSS", "pmos": "VDRV"}
INPUTS = ("NPRE", "PPRE")


def footprint(row):
    name, kind, width, size, terminals, _ = row
    if kind == "rppd":
        return width + 1.1
    used = SLOTS[1] if terminals[2] == RAILS[kind] or name in joined else SLOTS[2]
    return max(0.3 + PITCH * size, sum(used))


def side(column, above):
    return [row for row in DRIVERS if row[5] == column and (row[1] == "pmos") == above]


# columns, series joints and tracks
columns = sorted({row[5] for row in DRIVERS})
uses = [net for row in DRIVERS for net in row[4]]
joined = {}  # second device of a joined pair: its source net
for column in columns:
    lower = side(column, False)
    for first_row, second_row in zip(lower, lower[1:]):
        if "rppd" in (first_row[1], second_row[1]):
            continue
        net = second_row[4][2]
        same_height = first_row[2] / first_row[3] == second_row[2] / second_row[3]
        if first_row[4][0] == net and uses.count(net) == 2 and same_height:
            joined[second_row[0]] = net

widths = [max(sum(footprint(row) + GAP for row in side(column, above)) - GAP for above in (False, True))
          for column in columns]
drivers_left = RIGHT - sum(widths) - GAP * (len(columns) - 1)
EDGE = drivers_left - 4.7

from_above = {}
for _, kind, _, _, terminals, _ in DRIVERS:
    for slot, net in enumerate(terminals):
        if kind != "rppd" and slot == 2 and net == RAILS[kind] or net in joined.values():
            continue
        from_above.setdefault(net, []).append(kind == "pmos")
nets = sorted(from_above, key=lambda net: (net != "NGATE", net == "VDRV", sum(from_above[net]) / len(from_above[net])))

n_top = 2.0 + max(width / size for _, kind, width, size, *_ in DRIVERS if kind == "nmos")
track, level = {}, n_top + 1.5
for net in nets:
    wide = NGATE_TRACK if net == "NGATE" else TRACK
    track[net] = (level, level + wide)
    level += wide + SPACE
p_bottom = level - SPACE + 1.3
p_top = p_bottom + max(width / size for _, kind, width, size, *_ in DRIVERS if kind == "pmos")
vdrv = (p_top + 0.7, p_top + 2.7)
if track["NGATE"][1] + 0.24 > plate_split:
    raise SystemExit(f"NGATE's track reaches y = {track['NGATE'][1]:.2f} um, into the drain plate")

# devices
stubs = []  # net, left, right, end, from above
riser = None
x = drivers_left
for column, column_width in zip(columns, widths):
    for above in (False, True):
        left = x
        for row in side(column, above):
            name, kind, width, size, terminals, _ = row
            span = footprint(row)
            if kind == "rppd":
                # The upper head's Metal1 ends level with the gate bars, and the lower head is
                # carried right in Metal1 to a stub of its own.
                bottom = n_top + 0.27 - size
                place(pcell("rppd", w=f"{width}u", l=f"{size}u", b=0), left + 0.2, bottom)
                heads = ((left + 0.25, left + width + 0.15, bottom + size + 0.13, bottom + size + 0.43),
                         (left + width + 0.6, left + span, bottom - 0.43, bottom - 0.13))
                rect("m1", left + 0.22, heads[1][2], left + span, heads[1][3])
                for (x0, x1, y0, y1), net in zip(heads, terminals):
                    stack("m1", "m3", x0, y0, x1, y1)
                    stubs.append((net, x0, x1, y1, False))
                left += span + GAP
                continue

            finger = width / size
            if above:
                device = Mos(kind, width, size, left, p_bottom, gate="bottom")
                drain, source = device.low, device.high
            elif name in joined:
                device = Mos(kind, width, size, left, n_top - finger, gate="top", flip=True)
                drain, source = device.low, device.high
                rect("m2", previous.x1, source[0], left, source[1])
            else:
                device = Mos(kind, width, size, left, n_top - finger, gate="top")
                drain, source = device.high, device.low
            device.straps(right=span - (device.x1 - device.x0))
            device.gate_bar(left, left + span)
            previous = device
            drain_slot = SLOTS[1] if terminals[2] != RAILS[kind] else (SLOTS[1][0], max(SLOTS[1][1], span - SLOTS[1][0]))
            for (offset, wide), net, ends, lowest in zip((drain_slot, SLOTS[0], SLOTS[2]), terminals,
                                                        (drain, device.bar, source), ("m2", "m1", "m2")):
                x0, x1 = left + offset, left + offset + wide
                if net in joined.values():
                    continue
                if ends is source and net == RAILS[kind]:
                    if above:
                        rect("m2", left, ends[0], left + span, vdrv[0] + 0.5)
                    else:
                        rect("m2", left, 0.3, left + span, ends[1])
                    continue
                stack(lowest, "m5" if above else "m3", x0, ends[0], x1, ends[1])
                stubs.append((net, x0, x1, ends[0] if above else ends[1], above))
                if above and net == "PDRV":
                    riser = (x0, x1, ends[0])
            left += span + GAP
    x += column_width + GAP
drivers_right = x
if drivers_right > 24.0:
    raise SystemExit(f"the drivers reach x = {drivers_right:.2f} um, into the PGATE spine at 25.4 um")

# rails and well tie
ptap(EDGE + 0.3, 0.3, 44.0, 0.9)
cuts("via1", EDGE + 0.35, 0.35, 43.95, 0.85, 0.19, 0.29)
stack("m2", "m4", EDGE, 0.3, 44.0, 1.8)
ntap(drivers_left - 1.6, p_top + 0.9, drivers_right, p_top + 1.5)
rect("nwell", drivers_left - 2.1, p_bottom - 0.5, drivers_right + 0.5, p_top + 1.75)
cuts("via1", drivers_left - 1.55, p_top + 0.95, drivers_right - 0.05, p_top + 1.45, 0.19, 0.29)
stack("m2", "m4", EDGE, vdrv[0], drivers_right, vdrv[1])
label("m4", "VDRV", EDGE + 0.3, sum(vdrv) / 2)
# a rail that drives a gate reaches its track through a riser at the left end
for net, (left, end) in {"VDRV": (drivers_left - 3.4, vdrv[1]), "VSS": (drivers_left - 4.6, 0.3)}.items():
    if net in track:
        stubs.append((net, left, left + 0.8, end, False))

# tracks
for net, (bottom, top) in track.items():
    points = [stub for stub in stubs if stub[0] == net]
    left = EDGE if net in INPUTS else min(stub[1] for stub in points)
    right = 33.2 if net == "NGATE" else max(stub[2] for stub in points)
    rect("m4", left, bottom, right, top)
    label("m4", net, left + 0.3, (bottom + top) / 2)
    for _, x0, x1, end, above in points:
        metal, cut = ("m5", "via4") if above else ("m3", "via3")
        rect(metal, x0, min(end, bottom), x1, max(end, top))
        cuts(cut, x0 + 0.05, bottom + 0.05, x1 - 0.05, top - 0.05, 0.19, 0.29)

# NGATE leaves the channel to MN1's gate, PDRV rises from XMP_PDRV to the bottom plate of C_C
ngate = track["NGATE"]
rect("m3", 32.0, nbar[1][0], 33.2, ngate[1])
cuts("via3", 32.05, ngate[0] + 0.05, 33.15, ngate[1] - 0.05, 0.19, 0.29)
stack("m1", "m3", 32.0, nbar[1][0], 33.2, nbar[1][1])
rect("m5", riser[0], riser[2], riser[1], STEP + 1.0)


# OUTPUT
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(OUTPUT)
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"{OUTPUT}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
