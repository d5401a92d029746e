import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

# LAST DRIVERS
# One row each: name, type, total width (um), fingers, drain, gate, source. Devices are placed left
# to right in this order, PMOS in the VDRV well above the channel and NMOS below it, and every
# terminal is tied to its net's track in the channel.
DRIVERS = [
    ("XMP_PDRV", "pmos", 96, 8, "PDRV", "PPRE", "VDRV"),
    ("XMN_PDRV", "nmos", 18, 2, "PDRV", "PPRE", "VSS"),
    ("XMP_NGATE", "pmos", 10, 2, "NGATE", "NPRE", "VDRV"),
    ("XMN_NGATE", "nmos", 18, 2, "NGATE", "NPRE", "VSS"),
]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {  # between METALS[i] and METALS[i + 1]: size, space, enclosure
    "via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05), "via3": (0.19, 0.29, 0.05),
    "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42),
}
GRID = 0.005
PITCH = 0.51  # finger pitch of the kit's MOS cells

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
    """Fill the box with cuts, centred, as many as fit."""
    columns = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-9))
    rows = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-9))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * (size + space)), snap(bottom + j * (size + space))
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
        # Each strip has a single column of vias, so the wider spacing of via arrays does not apply.
        for strip in range(fingers + 1):
            middle = x + 0.15 + PITCH * strip
            rect("m1", middle - 0.105, self.y0, middle + 0.105, self.y1)
            bottom, top = self.high if (strip + flip) % 2 else self.low
            cuts("via1", middle - 0.095, bottom + 0.05, middle + 0.095, top - 0.05, 0.19, 0.22)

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

    def gate_pad(self, x0, x1):
        """A via stack from the gate bar up to Metal3, over x0 to x1."""
        stack("m1", "m3", x0, self.bar[0], x1, self.bar[1])


def mim(x, y):
    """A 57.7 um unit whose Metal5 plate starts at (x, y)."""
    place(pcell("cmim", w="57.7u", l="57.7u"), x + 0.6, y + 0.6)


# FLOORPLAN
# The active devices sit in the lower left quarter. C_C is above them, and the two C_B units share
# one Metal5 plate in the right half, beside the output resistor.
UNIT = 58.9  # Metal5 plate of one MIM unit
STEP = 62.0  # unit to unit
mim(0, STEP)
mim(STEP, 0)
mim(STEP, STEP)
rect("m5", STEP, 0, STEP + UNIT, STEP + UNIT)
rect("tm1", STEP + 1.1, 1.1, STEP + UNIT - 1.1, STEP + UNIT - 1.1)
label("tm1", "RFOUT", STEP + UNIT / 2, STEP)
label("m5", "RSO", STEP + UNIT / 2, 1.0)

# substrate ties and the VSS rail along the bottom
ptap(0.6, 0.3, 44.0, 0.9)
cuts("via1", 3.05, 0.35, 43.95, 0.85, 0.19, 0.29)
stack("m2", "m4", 3.0, 0.3, 44.0, 1.8)
label("m4", "VSS", 40.0, 1.05)


# STACK
# MP2 and MN2 face each other across the drain plate, MP1 and MN1 lie outside them, and every
# gate bar faces away from the drain.
centre = 40.0
mn1 = Mos("nmos", 54, 6, centre - (0.3 + PITCH * 6) / 2, 3.0, gate="bottom")
mn2 = Mos("nmos", 57, 6, centre - (0.3 + PITCH * 6) / 2, 13.2, gate="bottom")
mp2 = Mos("pmos", 200, 20, centre - (0.3 + PITCH * 20) / 2, 24.0, gate="top", flip=True)
mp1 = Mos("pmos", 210, 21, centre - (0.3 + PITCH * 21) / 2, 35.2, gate="top")

# VSS, XN, DRAIN and XP straps
rect("m2", mn1.x0, 0.3, 43.6, mn1.low[1])
stack("m2", "m3", mn1.x0, mn1.high[0], mn1.x1, mn2.low[1])
stack("m2", "m3", mp2.x0, mn2.high[0], 47.6, mp2.low[1])
rect("m2", 47.6, mn2.high[0], 48.0, mp2.low[1])
rect("m3", 47.6, mn2.high[0], 48.0, mp2.low[1])
rect("m2", mp1.x0, mp2.high[0], mp1.x1, mp1.low[1])
label("m2", "XN", centre, (mn1.high[0] + mn2.low[1]) / 2)
label("m2", "DRAIN", centre, (mn2.high[0] + mp2.low[1]) / 2)
label("m2", "XP", centre, (mp2.high[0] + mp1.low[1]) / 2)

# substrate tie beside the NMOS
ptap(43.0, 1.2, 43.6, 22.0)
rect("psd", 42.97, 0.27, 43.63, 1.23)
rect("m1", 43.0, 0.9, 43.6, 1.2)
cuts("via1", 43.05, mn1.low[0] + 0.05, 43.55, mn1.low[1] - 0.05, 0.19, 0.29)

# well tie beside the PMOS and along the top
ntap(46.0, 24.0, 46.6, 46.2)
ntap(27.6, 46.5, 46.6, 47.1)
rect("m1", 46.0, 46.2, 46.6, 46.5)
rect("nwell", 33.9, 23.5, 47.1, 47.6)
rect("nwell", 27.1, 34.7, 33.9, 47.6)

# gates
mn1.gate_bar(32.0, mn1.x1)
mn2.gate_bar(27.5, mn2.x1)
mp2.gate_bar(mp2.x0, mp2.x1)
label("m1", "VCASN", 35.0, sum(mn2.bar) / 2)
label("m1", "VCASP", centre, sum(mp2.bar) / 2)


# CLAMP
clamp = Mos("pmos", 100, 10, 27.6, 35.2, gate="top")
rect("m2", 25.5, clamp.low[0], clamp.x1, clamp.low[1])
rect("m2", clamp.x0, clamp.high[0], mp1.x1, clamp.high[1])
rect("m2", mp1.x0 - 1.2, clamp.high[1] - 0.5, mp1.x0 - 0.1, 47.1)
cuts("via1", mp1.x0 - 1.15, 46.55, mp1.x0 - 0.15, 47.05, 0.19, 0.29)
label("m1", "VCLAMP", (clamp.x0 + clamp.x1) / 2, sum(clamp.bar) / 2)
stack("m2", "m4", 28.5, clamp.high[0], mp1.x1, clamp.high[1])
label("m4", "VBAT", centre, sum(mp1.high) / 2)


# GATE DIVIDER
# XRLOW stands at the left of the clamp with its DIVC end at the bottom, next to XMCAS. XRUP lies
# above the well with its VBAT end at the right.
place(pcell("rppd", w="0.5u", l="48u", b=0), 25.5, 12.0)
place(pcell("rppd", w="0.5u", l="29u", b=0), 57.0, 48.75, turn=1)
xmsw = Mos("nmos", 2, 1, 27.5, 7.5, gate="bottom")
xmcas = Mos("nmos", 2, 1, 27.5, 10.2, gate="top")
rect("m2", xmsw.x0, xmsw.high[0], xmsw.x1, xmcas.low[1])
rect("m2", 25.3, xmcas.high[0], xmcas.x1, xmcas.high[1])
cuts("via1", 25.655, 11.625, 25.845, 11.815, 0.19, 0.29)
rect("m2", xmsw.x0, xmsw.low[0], 29.8, xmsw.low[1])
rect("m2", 29.2, 0.3, 29.8, xmsw.low[1])
xmsw.gate_bar(24.0, xmsw.x1)
xmcas.gate_bar(xmcas.x0, mn2.x0)
label("m1", "EN", 24.2, sum(xmsw.bar) / 2)
label("m2", "DIVS", 27.9, (xmsw.high[0] + xmcas.low[1]) / 2)
label("m2", "DIVC", 26.5, sum(xmcas.high) / 2)

# VBAT end of XRUP, from the well tie
rect("m1", 46.0, 47.1, 57.43, 47.7)
rect("m1", 56.97, 47.1, 57.43, 49.0)


# PGATE
# A Metal3 spine left of the clamp collects the clamp, both resistors and, through a Metal4 bus,
# MP1's gate and the top plate of C_C.
rect("m3", 25.4, clamp.low[0], 28.0, 60.45)
stack("m2", "m3", 25.5, clamp.low[0], 26.9, clamp.low[1])
stack("m1", "m3", 25.45, 60.13, 26.05, 60.55)
stack("m1", "m3", 27.4, 48.77, 27.87, 49.23)
mp1.gate_pad(mp1.gate[0], mp1.gate[1])
rect("m3", 39.5, mp1.bar[0], 40.5, 54.5)
rect("m4", 25.4, 52.5, 40.5, 54.5)
cuts("via3", 25.45, 52.55, 27.95, 54.45, 0.19, 0.29)
cuts("via3", 39.55, 52.55, 40.45, 54.45, 0.19, 0.29)
rect("m5", 29.0, 52.5, 33.0, 60.8)
cuts("via4", 29.05, 52.55, 32.95, 54.45, 0.19, 0.29)
rect("tm1", 29.0, 55.5, 33.0, STEP + 1.1)
cuts("topvia1", 29.42, 55.92, 32.58, 60.38, 0.42, 0.42)
label("m3", "PGATE", 26.7, 45.0)


# OUTPUT RESISTOR
# R_S stands beside the drain plate. Both heads are strapped over their whole length, the DRAIN
# head in Metal2 and Metal3 and the RSO head up to the shared Metal5 plate of C_B.
drain_line = (mn2.y1 + mp2.y0) / 2
rs_bottom = drain_line - 20.0
place(pcell("rppd", w="40u", l="1u", b=0), 51.43, rs_bottom, turn=1)
stack("m2", "m3", 48.0, rs_bottom, 50.3, rs_bottom + 40.0)
cuts("via1", 50.055, rs_bottom + 0.1, 50.245, rs_bottom + 39.9, 0.19, 0.29)
rect("m1", 51.56, rs_bottom, 51.86, rs_bottom + 40.0)
rect("m2", 51.56, rs_bottom, 53.6, rs_bottom + 40.0)
cuts("via1", 51.615, rs_bottom + 0.1, 51.805, rs_bottom + 39.9, 0.19, 0.29)
stack("m2", "m5", 51.9, rs_bottom, 53.6, rs_bottom + 40.0)
rect("m5", 51.9, rs_bottom, STEP, rs_bottom + 40.0)


# DRIVER CHANNEL
# Every driver terminal drops a Metal3 stub onto its net's Metal4 track between the two rows. The
# first two stubs tie the VSS rail and the VDRV well tie to their tracks, and the tracks run on to
# the left edge, where the inputs are taken.
LEFT = 3.0
SLOTS = ((0.15, 0.4), (0.85, 0.9), (2.05, 0.9))  # gate, drain and source stubs: offset, width
TRACK = 1.0
nets = []
for _, _, _, _, *terminals in DRIVERS:
    nets += [net for net in terminals if net not in nets]
for net in ("VSS", "VDRV"):
    if net not in nets:
        nets.append(net)

n_row = [row for row in DRIVERS if row[1] == "nmos"]
p_row = [row for row in DRIVERS if row[1] == "pmos"]
n_top = 2.0 + max(width / fingers for _, _, width, fingers, *_ in n_row)
channel = (n_top + 1.2, n_top + 1.2 + (TRACK + 0.6) * len(nets))
track = {net: channel[0] + 0.3 + (TRACK + 0.6) * index for index, net in enumerate(nets)}
p_bottom = channel[1] + 1.0
p_top = p_bottom + max(width / fingers for _, _, width, fingers, *_ in p_row)

stubs = {net: [] for net in nets}
stubs["VSS"].append((LEFT, 0.9, 0.3))
stubs["VDRV"].append((LEFT + 1.2, 0.9, p_top + 1.3))
x = LEFT + 2.8
for name, kind, width, fingers, drain, gate_net, source in DRIVERS:
    finger = width / fingers
    span = max(0.3 + PITCH * fingers, sum(SLOTS[-1]))
    if kind == "nmos":
        device = Mos(kind, width, fingers, x, n_top - finger, gate="top")
        ends = {"source": device.low, "drain": device.high}
    else:
        device = Mos(kind, width, fingers, x, p_bottom, gate="bottom")
        ends = {"drain": device.low, "source": device.high}
    device.straps(right=span - (device.x1 - device.x0))
    device.gate_bar(x, x + span)
    terminals = ((gate_net, device.bar), (drain, ends["drain"]), (source, ends["source"]))
    for (offset, wide), (net, (bottom, top)) in zip(SLOTS, terminals):
        left = x + offset
        stack("m2" if offset > SLOTS[0][0] else "m1", "m3", left, bottom, left + wide, top)
        stubs[net].append((left, wide, bottom if kind == "pmos" else top))
    x += span + 0.8
drivers_right = x
if drivers_right > 24.0:
    raise SystemExit(f"the drivers reach x = {drivers_right:.2f} um, into XRLOW at 25.3 um")

ntap(LEFT + 1.2, p_top + 0.9, drivers_right, p_top + 1.5)
rect("nwell", LEFT + 0.7, p_bottom - 0.5, drivers_right + 0.5, p_top + 1.75)
stack("m1", "m3", LEFT + 1.2, p_top + 0.9, LEFT + 2.1, p_top + 1.5)

for net, points in stubs.items():
    level = track[net]
    right = 33.2 if net == "NGATE" else max(left + wide for left, wide, _ in points)
    rect("m4", 0.3, level, right, level + TRACK)
    if net != "VSS":
        label("m4", net, 0.6, level + TRACK / 2)
    for left, wide, end in points:
        rect("m3", left, min(end, level), left + wide, max(end, level + TRACK))
        cuts("via3", left + 0.05, level + 0.05, left + wide - 0.05, level + TRACK - 0.05, 0.19, 0.29)

# NGATE leaves the channel to MN1's gate, PDRV rises to the bottom plate of C_C
rect("m3", 32.0, 2.1, 33.2, track["NGATE"] + 1.0)
cuts("via3", 32.05, track["NGATE"] + 0.05, 33.15, track["NGATE"] + 0.95, 0.19, 0.29)
stack("m1", "m3", 32.0, 2.1, 33.2, 2.9)
pdrv = min(left for left, _, _ in stubs["PDRV"])
rect("m5", pdrv, track["PDRV"], pdrv + 3.0, STEP + 1.0)
cuts("via4", pdrv + 0.05, track["PDRV"] + 0.05, pdrv + 2.95, track["PDRV"] + TRACK - 0.05, 0.19, 0.29)


# OUTPUT
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(OUTPUT)
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
print(f"{OUTPUT}: {cell.bounding_box()[1][0]:.1f} x {cell.bounding_box()[1][1]:.1f} um")
