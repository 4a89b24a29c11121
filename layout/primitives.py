# ================================================================================================
# primitives.py   layers, rules and drawing helpers shared by every block
# ================================================================================================
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
PCELLS = os.path.join(OUT, "pcells")

# ---- layers (GDS layer, datatype) --------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL     = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA       = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
HEATTRANS = (51, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
PIN       = 2
TEXT      = 25

# ---- rules used by the primitives (um) ---------------------------------------------------------
GRID     = 0.005
CONT_A   = 0.16     # contact size
CONT_B   = 0.18     # contact space
CONT_C   = 0.07     # Activ and GatPoly around a contact
VIA_A    = 0.19     # via size, Via1 to Via4
VIA_B    = 0.22     # via space
VIA_B1   = 0.29     # via space in arrays larger than 3 x 3
VIA_C    = 0.05     # metal around a via, taken on every side
PSD_C    = 0.18     # pSD around p+ Activ
NW_E     = 0.30     # NWell around an n+ tie (0.24 by rule)
NW_F     = 0.35     # NWell to a p+ substrate tie (0.24 by rule)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    layer, datatype = layer
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    """Square cuts centred in a box that already allows for the enclosure."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    pitch = size + space
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def contacts(cell, x0, y0, x1, y1):
    """Contacts over an Activ or GatPoly box, which must already be drawn."""
    cut_array(cell, CONT, min(x0, x1) + CONT_C, min(y0, y1) + CONT_C,
              max(x0, x1) - CONT_C, max(y0, y1) - CONT_C, CONT_A, CONT_B)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Vias from metal `bottom` to metal `top` over a box, every metal in between drawn."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = int((x1 - x0 - 2 * VIA_C + VIA_B) / (VIA_A + VIA_B) + 1e-6)
    rows = int((y1 - y0 - 2 * VIA_C + VIA_B) / (VIA_A + VIA_B) + 1e-6)
    space = VIA_B1 if columns > 3 and rows > 3 else VIA_B
    for metal in range(bottom, top + 1):
        rect(cell, METAL[metal], x0, y0, x1, y1)
    for via in range(bottom, top):
        cut_array(cell, VIA[via], x0 + VIA_C, y0 + VIA_C, x1 - VIA_C, y1 - VIA_C, VIA_A, space)


def strap(cell, metal, x0, y0, x1, y1):
    rect(cell, METAL[metal], x0, y0, x1, y1)


def ring(cell, layer, x0, y0, x1, y1, width):
    """Four rectangles forming a closed band whose outer edge is the box given."""
    rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0, x0 + width, y1)
    rect(cell, layer, x1 - width, y0, x1, y1)


def tie_ring(cell, x0, y0, x1, y1, width, p_plus):
    """Activ ring under Metal1, contacted all round; p+ rings get pSD."""
    ring(cell, ACTIV, x0, y0, x1, y1, width)
    ring(cell, METAL[1], x0, y0, x1, y1, width)
    if p_plus:
        ring(cell, PSD, x0 - PSD_C, y0 - PSD_C, x1 + PSD_C, y1 + PSD_C, width + 2 * PSD_C)
    contacts(cell, x0, y0, x1, y0 + width)
    contacts(cell, x0, y1 - width, x1, y1)
    contacts(cell, x0, y0 + width, x0 + width, y1 - width)
    contacts(cell, x1 - width, y0 + width, x1, y1 - width)


def nwell_tie_ring(cell, x0, y0, x1, y1, width):
    """n+ NWell tie ring, in an NWell that fills it and reaches NW_E past its outer edge."""
    tie_ring(cell, x0, y0, x1, y1, width, p_plus=False)
    rect(cell, NWELL, x0 - NW_E, y0 - NW_E, x1 + NW_E, y1 + NW_E)


def substrate_tie_ring(cell, x0, y0, x1, y1, width):
    tie_ring(cell, x0, y0, x1, y1, width, p_plus=True)


def tie_bar(cell, x0, y0, x1, y1):
    """Straight p+ substrate tie under Metal1, for a cross bar inside a ring."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, METAL[1], x0, y0, x1, y1)
    rect(cell, PSD, x0 - PSD_C, y0 - PSD_C, x1 + PSD_C, y1 + PSD_C)
    contacts(cell, x0, y0, x1, y1)


def port(cell, metal, name, x0, y0, x1, y1):
    """Metal, pin shape and label, all in the cell given (the top cell)."""
    layer, _ = METAL[metal]
    rect(cell, METAL[metal], x0, y0, x1, y1)
    rect(cell, (layer, PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=layer, texttype=TEXT))


def drawn(lib, name):
    """The device cell of that name already in the library, or None."""
    return next((cell for cell in lib.cells if cell.name == name), None)


def pcell(lib, device, **params):
    """One kit PCell, drawn by kit_pcell.py once per parameter set and cached as its own GDS."""
    name = "_".join([device] + [f"{key}{params[key]}" for key in sorted(params)]).replace(".", "p")
    cell = drawn(lib, name)
    if cell:
        return cell
    path = os.path.join(PCELLS, name + ".gds")
    partial = os.path.join(PCELLS, name + ".part.gds")
    if not os.path.exists(path):
        os.makedirs(PCELLS, exist_ok=True)
        # The kit's PCell library needs KLayout's own interpreter (it imports psutil and pya)
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("primitives.py: set PYTHON_EXE to the klayout-enabled python")
        arguments = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([python, os.path.join(ROOT, "layout", "kit_pcell.py"), partial, name,
                        device, *arguments], check=True)
        os.replace(partial, path)
    cell = next(c for c in gdstk.read_gds(path).cells if c.name == name)
    lib.add(cell)
    return cell


# Series stack of narrow NMOS, drawn as the kit's PCell draws one finger
HEAD     = 0.30     # contact head, square
HEAD_GAP = 0.07     # head to gate
END_CAP  = 0.18     # gate past the channel, both ends
GATE_GAP = 0.22     # gate to gate over the shared, uncontacted diffusion (Gat.b 0.18)


def nmos_stack(lib, w, lengths):
    """NMOS in series on one Activ strip of width w (at most a head), the first gate from the
    left head; one contact head at each end and none between the gates. The cell has the shape
    that Placed, dogbone and gate_pad expect of a one-finger PCell."""
    name = "nmos_stack_w{}_l{}".format(w, "_".join(f"{l:g}" for l in lengths)).replace(".", "p")
    cell = drawn(lib, name)
    if cell:
        return cell
    assert w <= HEAD, "a stack wider than its contact heads is not drawn here"
    cell = lib.new_cell(name)
    band = ((HEAD - w) / 2, (HEAD + w) / 2)
    x = HEAD + HEAD_GAP
    for k, length in enumerate(lengths):
        x0 = x + k * GATE_GAP + sum(lengths[:k])
        for layer in (GATPOLY, HEATTRANS):
            rect(cell, layer, x0, band[0] - END_CAP, x0 + length, band[1] + END_CAP)
    right = x + (len(lengths) - 1) * GATE_GAP + sum(lengths) + HEAD_GAP
    rect(cell, ACTIV, 0, band[0], right + HEAD, band[1])
    for x0 in (0, right):
        rect(cell, ACTIV, x0, 0, x0 + HEAD, HEAD)
        rect(cell, METAL[1], x0 + 0.07, 0.02, x0 + 0.23, 0.28)
        rect(cell, CONT, x0 + 0.07, 0.07, x0 + 0.23, 0.23)
    return cell


# ---- placed devices ----------------------------------------------------------------------------

def largest_box(device, layer):
    """Bounding box of a device's largest polygon on one layer (its Activ, its gate poly)."""
    return max((p for p in device.polygons if (p.layer, p.datatype) == layer),
               key=lambda p: p.area()).bounding_box()


class Placed:
    """A kit device placed unrotated: its Activ box, diffusion strips and gate fingers."""

    def __init__(self, cell, device, x, y):
        cell.add(gdstk.Reference(device, (x, y)))
        activ = largest_box(device, ACTIV)
        self.x0, self.y0 = x + activ[0][0], y + activ[0][1]
        self.x1, self.y1 = x + activ[1][0], y + activ[1][1]
        strips = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                         for p in device.polygons if (p.layer, p.datatype) == METAL[1]})
        # Strips widened to the 0.3 um contact column so that a via fits anywhere along them
        self.strips = [(snap(x + a - 0.07), snap(x + b + 0.07)) for a, b in strips]
        fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in device.polygons if (p.layer, p.datatype) == GATPOLY})
        self.fingers = [(snap(x + a), snap(x + b)) for a, b in fingers]
        for x0, x1 in self.strips:
            rect(cell, METAL[1], x0, self.y0, x1, self.y1)

    def edge(self, side):
        return self.y1 if side > 0 else self.y0

    def extend(self, cell, strip, y):
        """Metal1 strip carried out of the Activ to y."""
        x0, x1 = self.strips[strip]
        rect(cell, METAL[1], x0, self.edge(1 if y > self.y1 else -1), x1, y)


# Gate pad, measured out from the Activ edge
POLY_BAR  = (0.12, 0.66)
CUT_ROW   = (0.25, 0.55)
PAD       = (0.27, 0.53)


def gate_pad(cell, unit, side):
    """Poly bar over every finger beyond the Activ, one contact row and a Metal1 pad.
    Returns the pad's x range; its y range is PAD out from the edge."""
    x0, x1 = unit.fingers[0][0], unit.fingers[-1][1]
    middle = (x0 + x1) / 2
    if x1 - x0 < 0.4:
        x0, x1 = middle - 0.2, middle + 0.2
    edge = unit.edge(side)
    rect(cell, GATPOLY, x0, edge + side * POLY_BAR[0], x1, edge + side * POLY_BAR[1])
    shrink = min(0.15, (x1 - x0 - 0.26) / 2)
    pad = (snap(x0 + shrink), snap(x1 - shrink))
    contacts(cell, pad[0], edge + side * CUT_ROW[0], pad[1], edge + side * CUT_ROW[1])
    rect(cell, METAL[1], pad[0], edge + side * PAD[0], pad[1], edge + side * PAD[1])
    return pad


def gate_via(cell, unit, side, pad, top_metal=2):
    # A stacked via gets a wider box, so that its Metal2 alone meets the minimum area
    middle = (pad[0] + pad[1]) / 2
    half = 0.15 if top_metal == 2 else 0.25
    edge = unit.edge(side)
    via_stack(cell, 1, top_metal, middle - half, edge + side * 0.25, middle + half,
              edge + side * 0.55)


def gate_to_strip(cell, unit, side, pad, strip):
    """Gate pad joined to one of the device's own strips (diodes and dummies)."""
    x0, x1 = unit.strips[strip]
    edge = unit.edge(side)
    unit.extend(cell, strip, edge + side * PAD[1])
    rect(cell, METAL[1], min(x0, pad[0]), edge + side * PAD[0], max(x1, pad[1]),
         edge + side * PAD[1])


def strip_via(cell, unit, strip, y0, y1, top_metal=2):
    x0, x1 = unit.strips[strip]
    via_stack(cell, 1, top_metal, x0, y0, x1, y1)


def gate_tap(cell, unit, side, pad, x):
    """Gate pad carried sideways on Metal1 to a via to Metal2 whose left edge is at x, clear of
    the device's own strips. Returns the via's x range."""
    edge = unit.edge(side)
    rect(cell, METAL[1], min(pad[0], x), edge + side * PAD[0], max(pad[1], x + 0.3),
         edge + side * PAD[1])
    via_stack(cell, 1, 2, x, edge + side * 0.25, x + 0.3, edge + side * 0.55)
    return (x, snap(x + 0.3))


def dogbone(cell, unit, side):
    """A finger narrower than its 0.3 um contact heads: the Activ edge moved out to the heads, and
    the finger drawn on past them to meet gate_pad's poly bar."""
    grow = (0.3 - (unit.y1 - unit.y0)) / 2
    if grow <= 0:
        return
    unit.y0, unit.y1 = snap(unit.y0 - grow), snap(unit.y1 + grow)
    for x0, x1 in unit.strips:
        rect(cell, METAL[1], x0, unit.y0, x1, unit.y1)
    edge = unit.edge(side)
    for x0, x1 in unit.fingers:
        rect(cell, GATPOLY, x0, edge, x1, edge + side * POLY_BAR[1])


def activ_size(device):
    """Width and height of a device's Activ over all its parts, contact heads included."""
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == ACTIV]
    return (snap(max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)),
            snap(max(b[1][1] for b in boxes) - min(b[0][1] for b in boxes)))


def strip_row(cell, strip, x, y, names, pitch):
    """The core's rppd strips (W 1 / L 8) side by side in one orientation from x. Returns each
    strip's head x range by name, and the low and high head bands."""
    heads = {}
    for k, name in enumerate(names):
        left = x + k * pitch
        cell.add(gdstk.Reference(strip, (left, y)))
        heads[name] = (left + 0.02, left + 0.98)
    return heads, (y - 0.43, y - 0.13), (y + 8.13, y + 8.43)
