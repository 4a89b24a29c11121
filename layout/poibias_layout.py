# ================================================================================================
# poibias_layout.py   gdstk layouts of the drawn poibias blocks
# ================================================================================================
# Usage: python3 layout/poibias_layout.py [CELL ...]   (default: every cell below)
import os
import subprocess
import sys
from datetime import datetime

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


# ================================================================================================
# Shared primitives
# ================================================================================================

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


def pcell(lib, device, **params):
    """One kit PCell, drawn by kit_pcell.py once per parameter set and cached as its own GDS."""
    name = "_".join([device] + [f"{key}{params[key]}" for key in sorted(params)]).replace(".", "p")
    for cell in lib.cells:
        if cell.name == name:
            return cell
    path = os.path.join(PCELLS, name + ".gds")
    partial = os.path.join(PCELLS, name + ".part.gds")
    if not os.path.exists(path):
        os.makedirs(PCELLS, exist_ok=True)
        # The kit's PCell library needs KLayout's own interpreter (it imports psutil and pya)
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("poibias_layout.py: set PYTHON_EXE to the klayout-enabled python")
        arguments = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([python, os.path.join(ROOT, "layout", "kit_pcell.py"), partial, name,
                        device, *arguments], check=True)
        os.replace(partial, path)
    cell = next(c for c in gdstk.read_gds(path).cells if c.name == name)
    lib.add(cell)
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


# ================================================================================================
# poibias_core
# ================================================================================================

TIE       = 0.6     # tie ring and bar width
N_PITCH   = 3.48    # matched NMOS row, W 4 / L 2 units
P_PITCH   = 5.68    # PMOS row, W 8 / L 4 units
R_PITCH   = 2.0     # rppd strips

# Matched NMOS row, left to right: (name, left strip, right strip, gate)
N_ROW = (("NDL", "VSS", "VSS", "VSS"), ("N2A", "NS2", "ND2", "NBG"), ("N2B", "NS2", "ND2", "NBG"),
         ("N1", "VSS", "NBD", "NBD"), ("N2C", "ND2", "NS2", "NBG"), ("N2D", "ND2", "NS2", "NBG"),
         ("NDR", "VSS", "VSS", "VSS"))
# PMOS row: P1 about P2, PCB in the centre
P_ROW = (("PDL", "VDD", "VDD", "VDD"), ("P1A", "VDD", "NBD", "PB"), ("P2A", "VDD", "PB", "PB"),
         ("PCB", "VDD", "NCB", "PB"), ("P2B", "PB", "VDD", "PB"), ("P1B", "NBD", "VDD", "PB"),
         ("PDR", "VDD", "VDD", "VDD"))
# rppd strips, left to right; RA's lower end is NS2
R_ROW = ("RDL", "RD", "RC", "RB", "RA", "RDR")


def draw_core(lib):
    top = lib.new_cell("poibias_core")
    nunit = pcell(lib, "nmos", w="4u", l="2u", ng=1)
    punit = pcell(lib, "pmos", w="8u", l="4u", ng=1)
    cascode = pcell(lib, "nmos", w="16u", l="0.5u", ng=4)
    start = pcell(lib, "nmos", w="4u", l="0.5u", ng=1)
    footer = pcell(lib, "nmos", w="4u", l="0.13u", ng=1)
    bias = pcell(lib, "nmos", w="1u", l="4u", ng=1)
    strip = pcell(lib, "rppd", w="1u", l="8u")
    cap = pcell(lib, "cmim", w="30u", l="30u")

    # ---- substrate ring with a cross bar between the two NMOS rows -----------------------------
    ring = (0.4, 0.4, 39.76, 15.6)
    substrate_tie_ring(top, *ring, TIE)
    tie_bar(top, 14.0, 7.6, ring[2] - TIE, 7.6 + TIE)
    vss_low, vss_mid, vss_high = ring[1] + TIE, 7.6, ring[3] - TIE

    # ---- matched NMOS row ----------------------------------------------------------------------
    row_y = 2.0
    tracks = {"NS2": (2.25, 3.45), "ND2": (4.2, 4.8)}
    nbg_track = (6.2, 6.6)
    ends = {}
    for k, (name, left, right, gate) in enumerate(N_ROW):
        unit = Placed(top, nunit, 14.6 + k * N_PITCH, row_y)
        pad = gate_pad(top, unit, +1)
        for index, net in enumerate((left, right)):
            if net == "VSS":
                unit.extend(top, index, vss_low)
            elif net in tracks:
                strip_via(top, unit, index, *tracks[net])
                ends.setdefault(net, []).append(unit.strips[index])
        if gate == "VSS":
            gate_to_strip(top, unit, +1, pad, 0)
        elif gate == "NBD":
            gate_to_strip(top, unit, +1, pad, 1)
            strip_via(top, unit, 1, 5.1, 5.6, top_metal=3)
            nbd_x = unit.strips[1]
        else:
            gate_via(top, unit, +1, pad)
            ends.setdefault("NBG", []).append(pad)
    nd2_low = tracks["ND2"]

    # ---- rppd strips ---------------------------------------------------------------------------
    r_y = 3.15
    heads = {}
    for k, name in enumerate(R_ROW):
        x = 2.2 + k * R_PITCH
        top.add(gdstk.Reference(strip, (x, r_y)))
        heads[name] = (x + 0.02, x + 0.98)
    low_head, high_head = (r_y - 0.43, r_y - 0.13), (r_y + 8.13, r_y + 8.43)

    def join(a, b, head):
        rect(top, METAL[1], heads[a][0], head[0], heads[b][1], head[1])

    join("RD", "RC", high_head)
    join("RC", "RB", low_head)
    join("RB", "RA", high_head)
    for name in ("RDL", "RD", "RDR"):
        rect(top, METAL[1], heads[name][0], vss_low, heads[name][1], low_head[1])
    for name in ("RDL", "RDR"):
        rect(top, METAL[1], heads[name][0], high_head[0], heads[name][1], vss_high)

    # NS2: one wide Metal2 track from the N2 sources straight onto RA's lower head
    rect(top, METAL[1], heads["RA"][0], low_head[0] - 0.42, heads["RA"][1], low_head[1])
    via_stack(top, 1, 2, heads["RA"][0], low_head[0] - 0.42, heads["RA"][1], low_head[1])
    strap(top, 2, heads["RA"][0], tracks["NS2"][0], max(x1 for _, x1 in ends["NS2"]),
          tracks["NS2"][1])
    strap(top, 2, min(x0 for x0, _ in ends["ND2"]), nd2_low[0],
          max(x1 for _, x1 in ends["ND2"]), nd2_low[1])

    # ---- cascode row: NCB, NC2, NS, NF ---------------------------------------------------------
    misc_top = 13.6
    nd2_high, nf_track = (9.85, 10.35), (11.0, 11.5)
    gate_track = (13.8, 14.2)

    ncb = Placed(top, bias, 14.6, misc_top - 1.0)
    pad = gate_pad(top, ncb, +1)
    ncb.extend(top, 0, vss_mid + TIE)
    gate_to_strip(top, ncb, +1, pad, 1)
    gate_via(top, ncb, +1, pad)
    ncb_left = (pad[0] + pad[1]) / 2 - 0.15

    nc2 = Placed(top, cascode, 20.6, misc_top - 4.0)
    pad = gate_pad(top, nc2, +1)
    gate_via(top, nc2, +1, pad)
    for index in range(len(nc2.strips)):
        strip_via(top, nc2, index, *(nd2_high if index % 2 == 0 else nf_track))

    ns = Placed(top, start, 25.8, misc_top - 4.0)
    pad = gate_pad(top, ns, +1)
    gate_via(top, ns, +1, pad, top_metal=3)
    ns_gate = ((pad[0] + pad[1]) / 2 - 0.15, (pad[0] + pad[1]) / 2 + 0.15)
    strip_via(top, ns, 0, *nd2_high)
    strip_via(top, ns, 1, *nf_track)

    nf = Placed(top, footer, 28.4, misc_top - 4.0)
    pad = gate_pad(top, nf, +1)
    gate_via(top, nf, +1, pad)
    pdb_x = (pad[0] + pad[1]) / 2 - 0.15
    strip_via(top, nf, 0, *nf_track)
    strip_via(top, nf, 1, 12.5, 13.1, top_metal=3)
    pb_x = nf.strips[1]

    strap(top, 2, nc2.strips[0][0], nd2_high[0], ns.strips[0][1], nd2_high[1])
    strap(top, 2, nc2.strips[1][0], nf_track[0], nf.strips[0][1], nf_track[1])
    strap(top, 2, ncb_left, gate_track[0], 23.8, gate_track[1])

    # ND2 riser between the two rows
    nd2_x = (21.0, 21.4)
    via_stack(top, 2, 3, nd2_x[0], nd2_low[0], nd2_x[1], nd2_low[1])
    via_stack(top, 2, 3, nd2_x[0], nd2_high[0], nd2_x[1], nd2_high[1])
    strap(top, 3, nd2_x[0], nd2_low[0], nd2_x[1], nd2_high[1])

    # NBG: gate track over the N2 row, the NS riser, and out to the capacitor's stack
    cap_stack = (32.9, 6.1, 33.5, 6.7)
    strap(top, 2, min(x0 for x0, _ in ends["NBG"]), nbg_track[0], cap_stack[2], nbg_track[1])
    via_stack(top, 2, 3, ns_gate[0], nbg_track[0], ns_gate[1], nbg_track[1])
    strap(top, 3, ns_gate[0], nbg_track[0], ns_gate[1], misc_top + 0.55)

    # PDB out to the right on Metal2
    strap(top, 2, pdb_x, gate_track[0], 38.5, gate_track[1])
    port(top, 2, "PDB", 37.5, gate_track[0], 38.5, gate_track[1])

    # ---- PMOS row in its NWell tie ring --------------------------------------------------------
    p_y = 18.2
    nring = (0.4, 16.6, 42.36, 27.8)
    nwell_tie_ring(top, *nring, TIE)
    rect(top, NWELL, nring[0] - 0.3, nring[1] - 0.3, nring[2] + 0.3, nring[3] + 0.3)
    vdd_high = nring[3] - TIE
    pb_track = (17.6, 18.0)
    nbd_track = (19.2, 19.8)
    pb_pads, nbd_strips = [], []
    for k, (name, left, right, gate) in enumerate(P_ROW):
        unit = Placed(top, punit, 2.0 + k * P_PITCH, p_y)
        pad = gate_pad(top, unit, -1)
        for index, net in enumerate((left, right)):
            if net == "VDD":
                unit.extend(top, index, vdd_high)
            elif net == "PB":
                gate_to_strip(top, unit, -1, pad, index)
            elif net == "NBD":
                strip_via(top, unit, index, *nbd_track)
                nbd_strips.append(unit.strips[index])
            elif net == "NCB":
                strip_via(top, unit, index, 20.4, 21.0, top_metal=3)
                ncb_x = unit.strips[index]
        if gate == "VDD":
            gate_to_strip(top, unit, -1, pad, 0)
        else:
            gate_via(top, unit, -1, pad)
            pb_pads.append(pad)
    rect(top, PSD, 2.0 - 0.18, p_y - 0.3, 2.0 + 6 * P_PITCH + 4.68 + 0.18, p_y + 8.3)
    strap(top, 2, pb_pads[0][0], pb_track[0], pb_pads[-1][1], pb_track[1])
    strap(top, 2, nbd_strips[0][0], nbd_track[0], nbd_strips[-1][1], nbd_track[1])

    # Risers: NCB down to the cascode gates, NBD up from N1, PB up from the footer
    via_stack(top, 2, 3, ncb_x[0], gate_track[0], ncb_x[1], gate_track[1])
    strap(top, 3, ncb_x[0], gate_track[0], ncb_x[1], 21.0)
    via_stack(top, 2, 3, nbd_x[0], nbd_track[0], nbd_x[1], nbd_track[1])
    strap(top, 3, nbd_x[0], 5.1, nbd_x[1], nbd_track[1])
    via_stack(top, 2, 3, pb_x[0], pb_track[0], pb_x[1], pb_track[1])
    strap(top, 3, pb_x[0], 12.5, pb_x[1], pb_track[1])

    # ---- cap_cmim over the array: bottom plate on VSS, top plate out to NBG --------------------
    top.add(gdstk.Reference(cap, (1.0, 1.0)))
    for x in range(2, 31, 4):
        via_stack(top, 1, 5, x, ring[1], x + 0.6, ring[1] + TIE)
    via_stack(top, 2, 5, *cap_stack)
    middle = ((cap_stack[0] + cap_stack[2]) / 2, (cap_stack[1] + cap_stack[3]) / 2)
    rect(top, METAL[5], middle[0] - 0.5, middle[1] - 0.5, middle[0] + 0.5, middle[1] + 0.5)
    rect(top, TOPVIA1, middle[0] - 0.21, middle[1] - 0.21, middle[0] + 0.21, middle[1] + 0.21)
    rect(top, TOPMETAL1, 29.0, middle[1] - 0.84, middle[0] + 0.84, middle[1] + 0.84)

    # ---- ports ---------------------------------------------------------------------------------
    port(top, 1, "VSS", ring[0], ring[1], ring[0] + 2.0, ring[1] + TIE)
    port(top, 1, "VDD", nring[0], nring[3] - TIE, nring[0] + 2.0, nring[3])
    port(top, 2, "NBG", 30.0, nbg_track[0], 31.0, nbg_track[1])
    port(top, 2, "PB", pb_pads[0][0], pb_track[0], pb_pads[0][0] + 1.0, pb_track[1])
    port(top, 2, "NBD", nbd_strips[0][0], nbd_track[0], nbd_strips[0][0] + 1.0, nbd_track[1])
    return top


# ================================================================================================
# poibias_mirror
# ================================================================================================

# Outputs 0 to 3 (A to D) in each row, left to right; "-" is a dummy
MIRROR_ROWS = ("-0123 3210-", "-2301 1032-")

UNIT_W   = 8.0      # one finger, Activ height
UNIT_L   = 4.0
GAP      = 0.5      # Activ to Activ between units
STRIP    = 0.30     # source and drain strips on Metal1 and Metal2
TRACK    = 0.50     # output tracks on Metal3
TRACK_P  = 1.00
CHANNEL  = 4.50     # between the rows, for the four tracks

# Bands measured out from a row's outer Activ edge
PB_POLY  = (0.00, 0.60)
PB_CUT   = (0.28, 0.58)
PB_BUS   = (0.25, 0.60)
DUMMY_POLY = (0.00, 1.60)
DUMMY_PAD  = (1.10, 1.45)
VDD_IN   = 1.00     # inner edge of the VDD strap ring, above and below
NTIE     = (1.85, 2.45)
PTIE_W   = 0.60
PB_X     = (-1.00, -0.60)


def draw_mirror(lib):
    top = lib.new_cell("poibias_mirror")
    unit = pcell(lib, "pmos", w=f"{UNIT_W:g}u", l=f"{UNIT_L:g}u", ng=1)
    (_, _), (width, height) = largest_box(unit, ACTIV)
    assert abs(height - UNIT_W) < 1e-6, "PCell Activ is not one finger of UNIT_W"
    gate = largest_box(unit, GATPOLY)
    gate_x0, gate_x1 = gate[0][0], gate[1][0]
    pitch = width + GAP
    columns = len(MIRROR_ROWS[0].replace(" ", ""))
    x_last = (columns - 1) * pitch + width

    # Lower row at y = 0, the output channel, then the upper row
    upper_y = UNIT_W + CHANNEL
    y_last = upper_y + UNIT_W
    tracks = [UNIT_W + 0.5 + TRACK_P * k for k in range(4)]
    rows = [(upper_y, +1, MIRROR_ROWS[0]), (0.0, -1, MIRROR_ROWS[1])]

    ntie = (-NTIE[1], -NTIE[1], x_last + NTIE[1], y_last + NTIE[1])
    grow = NW_E + NW_F + PTIE_W
    outline = (ntie[0] - grow, ntie[1] - grow, ntie[2] + grow, ntie[3] + grow)

    for row_y, sense, pattern in rows:
        edge = row_y + UNIT_W if sense > 0 else row_y
        inner = row_y if sense > 0 else row_y + UNIT_W

        def out(band):
            return edge + sense * band[0], edge + sense * band[1]

        for column, output in enumerate(pattern.replace(" ", "")):
            x = column * pitch
            gx0, gx1 = x + gate_x0, x + gate_x1
            top.add(gdstk.Reference(unit, (x, row_y)))
            left, right = (x, x + STRIP), (x + width - STRIP, x + width)
            for x0, x1 in (left, right):
                rect(top, METAL[1], x0, row_y, x1, row_y + UNIT_W)
                via_stack(top, 1, 2, x0, row_y + 0.3, x1, row_y + UNIT_W - 0.3)
            plate = (inner + sense * 0.3, edge + sense * (VDD_IN + 0.5))

            # Dummy: gate, source and drain on one Metal2 plate out to the VDD strap
            if output == "-":
                rect(top, GATPOLY, gx0, out(DUMMY_POLY)[0], gx1, out(DUMMY_POLY)[1])
                y0, y1 = out(DUMMY_PAD)
                contacts(top, gx0, y0, gx1, y1)
                rect(top, METAL[1], gx0, y0, gx1, y1)
                via_stack(top, 1, 2, gx0 + 0.2, y0, gx1 - 0.2, y1)
                strap(top, 2, x, plate[0], x + width, plate[1])
                continue

            # Unit: gate on the PB bus, source out to VDD, drain in to its track
            rect(top, GATPOLY, gx0, out(PB_POLY)[0], gx1, out(PB_POLY)[1])
            contacts(top, gx0, out(PB_CUT)[0], gx1, out(PB_CUT)[1])
            source, drain = (left, right) if sense > 0 else (right, left)
            strap(top, 2, source[0], plate[0], source[1], plate[1])
            track = tracks[int(output)]
            reach = track - 0.05 if sense > 0 else track + TRACK + 0.05
            strap(top, 2, drain[0], edge - sense * 0.3, drain[1], reach)
            via_stack(top, 2, 3, drain[0], track, drain[1], track + TRACK)

        # PB bus along the row, out to the PB riser on the left
        y0, y1 = out(PB_BUS)
        rect(top, METAL[1], PB_X[0] - 0.05, y0, x_last - gate_x0, y1)
        via_stack(top, 1, 2, PB_X[0], y0, PB_X[1], y1)

        # pSD over the row, closing the gaps between the PCells' own
        rect(top, PSD, -PSD_C, row_y - 0.3, x_last + PSD_C, row_y + UNIT_W + 0.3)

    # PB riser joins the two buses
    strap(top, 2, PB_X[0], -PB_BUS[1], PB_X[1], y_last + PB_BUS[1])

    # Output tracks to the right edge
    for track in tracks:
        strap(top, 3, pitch, track, outline[2], track + TRACK)

    # NWell tie ring under the VDD strap ring, substrate ring outside
    ntie_w = NTIE[1] - NTIE[0]
    nwell_tie_ring(top, *ntie, ntie_w)
    x0, y0, x1, y1 = ntie[0] - 0.15, ntie[1] - 0.15, ntie[2] + 0.15, ntie[3] + 0.15
    strap(top, 2, x0, y0, x1, -VDD_IN)
    strap(top, 2, x0, y_last + VDD_IN, x1, y1)
    strap(top, 2, x0, y0, PB_X[0] - 0.5, y1)
    strap(top, 2, x_last + 0.5, y0, x1, y1)
    via_stack(top, 1, 2, ntie[0] + 0.3, ntie[1], ntie[2] - 0.3, ntie[1] + ntie_w)
    via_stack(top, 1, 2, ntie[0] + 0.3, ntie[3] - ntie_w, ntie[2] - 0.3, ntie[3])
    via_stack(top, 1, 2, ntie[0], ntie[1] + ntie_w + 0.3, ntie[0] + ntie_w, ntie[3] - ntie_w - 0.3)
    via_stack(top, 1, 2, ntie[2] - ntie_w, ntie[1] + ntie_w + 0.3, ntie[2], ntie[3] - ntie_w - 0.3)
    substrate_tie_ring(top, *outline, PTIE_W)

    # Ports
    for k, track in enumerate(tracks):
        port(top, 3, f"IOUT{k}", outline[2] - 1.0, track, outline[2], track + TRACK)
    pb_y = UNIT_W + CHANNEL / 2
    via_stack(top, 2, 3, PB_X[0], pb_y - 0.25, PB_X[1], pb_y + 0.25)
    strap(top, 3, outline[0], pb_y - 0.25, PB_X[1], pb_y + 0.25)
    port(top, 3, "PB", outline[0], pb_y - 0.25, outline[0] + 1.0, pb_y + 0.25)
    port(top, 2, "VDD", x0, y1 - 1.0, x0 + 1.0, y1)
    return top


# ================================================================================================
# Main
# ================================================================================================

CELLS = {"poibias_core": draw_core, "poibias_mirror": draw_mirror}


def main(names):
    for name in names or list(CELLS):
        if name not in CELLS:
            sys.exit(f"poibias_layout.py: no cell {name!r} (cells: {' '.join(CELLS)})")
        lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        CELLS[name](lib)
        os.makedirs(OUT, exist_ok=True)
        # A fixed timestamp keeps two builds of the same drawing byte-identical
        lib.write_gds(os.path.join(OUT, name + ".gds"), timestamp=datetime(2000, 1, 1))
        print(f"poibias_layout.py: wrote build/layout/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
