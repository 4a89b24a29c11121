# ================================================================================================
# rdy.py   poibias_rdy layout: ready detector with core-matched replicas
# ================================================================================================
import gdstk

from primitives import (
    ACTIV, GATPOLY, METAL, PSD, TOPMETAL1, TOPVIA1, Placed, dogbone, gate_pad, gate_to_strip,
    gate_via, largest_box, nwell_tie_ring, pcell, port, rect, snap, strap, substrate_tie_ring,
    tie_bar, via_stack,
)

TIE       = 0.6     # tie ring and bar width
N_PITCH   = 3.48    # core's matched NMOS row, W 4 / L 2 units
R_PITCH   = 2.0     # core's rppd strips
P_PITCH   = 5.18    # F's mirror, W 4 / L 4 units
GAP       = 0.6     # Activ to Activ along a row
LOGIC_GAP = 0.45
TRACK     = 0.3     # Metal2 tracks and Metal3 trunks
PITCH     = 0.6
WIDTH     = 60.6
HEIGHT    = 72.5
LOGIC     = 40.4    # left edge of the gates' substrate ring

# 2R'' and its switches fill a band under the rest, closed by a substrate bar. 2R'' hangs from one
# line because all of its taps sit on its upper heads. R' stands on one, as it did before its trim.
BAND_BAR  = (10.13, 10.73)
L_HANG    = 9.45
F_STAND   = 12.95

# N-well tie rings: PMOS row on VDD, F's mirror on SF, PD header on VDD
VDD_RING  = (1.5, 38.95, 58.6, 51.45)
SF_RING   = (1.5, 53.85, 50.6, 71.15)
H_RING    = (53.0, 53.85, WIDTH - 1.45, 71.15)

# cap_cmim on LN and FN over R': (net, side, lower left, landing on its trunk)
NODE_CAPS = (("LN", "5.2u", (10.6, 11.4), (14.95, 31.5)),
             ("FN", "6.5u", (17.6, 11.4), (20.65, 34.5)))

# Kit devices by key: (PCell, w, l, fingers)
DEVICES = {
    "n4x2":     ("nmos", "4u", "2u", 1),     "n16x05":   ("nmos", "16u", "0.5u", 4),
    "n8x05":    ("nmos", "8u", "0.5u", 2),   "n6x05":    ("nmos", "6u", "0.5u", 2),
    "n6x6":     ("nmos", "6u", "6u", 2),     "n4x4":     ("nmos", "4u", "4u", 1),
    "n1x4":     ("nmos", "1u", "4u", 1),     "n05x8":    ("nmos", "0.5u", "8u", 1),
    "n2x2":     ("nmos", "2u", "2u", 1),     "n075x2":   ("nmos", "0.75u", "2u", 1),
    "n04x2":    ("nmos", "0.4u", "2u", 1),   "n05x2":    ("nmos", "0.5u", "2u", 1),
    "n03x013":  ("nmos", "0.3u", "0.13u", 1), "n015x013": ("nmos", "0.15u", "0.13u", 1),
    "n06x013":  ("nmos", "0.6u", "0.13u", 1), "n05x013":  ("nmos", "0.5u", "0.13u", 1),
    "p4x4":     ("pmos", "4u", "4u", 1),     "p8889x4":  ("pmos", "8.889u", "4u", 1),
    "p2x4":     ("pmos", "2u", "4u", 1),
    "p015x10":  ("pmos", "0.15u", "10u", 1), "p20x05":   ("pmos", "20u", "0.5u", 4),
    "p4x05":    ("pmos", "4u", "0.5u", 1),   "p09x013":  ("pmos", "0.9u", "0.13u", 1),
    "p03x05":   ("pmos", "0.3u", "0.5u", 1), "p06x013":  ("pmos", "0.6u", "0.13u", 1),
    "p2x05":    ("pmos", "2u", "0.5u", 1),
    "n40x013":  ("nmos", "40u", "0.13u", 4), "n20x013":  ("nmos", "20u", "0.13u", 4),
}

# rppd strips left to right, (name, L in um): each string with its trim segments and dummies
F_ROW = (("FRDL", 8), ("FRA", 8), ("FRB", 8), ("FRC", 8), ("FRD", 2.92), ("FRT4", 5.47),
         ("FRT3", 2.65), ("FRT2", 1.24), ("FRT1", 0.53), ("FRT0A", 0.5), ("FRT0B", 0.75),
         ("FRDR", 8))
L_ROW = (("LRDL", 8), ("LRA", 8), ("LRB", 8), ("LRC", 8), ("LRD", 8), ("LRE", 8), ("LRF", 8),
         ("LRG", 2.92), ("LRH", 2.92), ("LRT4A", 5.47), ("LRT4B", 5.47), ("LRT3A", 2.65),
         ("LRT3B", 2.65), ("LRT2A", 1.24), ("LRT2B", 1.24), ("LRT1A", 0.53), ("LRT1B", 0.53),
         ("LRT0A", 0.5), ("LRT0B", 0.75), ("LRT0C", 0.5), ("LRT0D", 0.75), ("LRDR", 8))
# Series order from the top node, (strips in parallel, net at their far end)
F_CHAIN = (("FRA", "FR1"), ("FRB", "FR2"), ("FRC", "FR3"), ("FRD", "FT4"), ("FRT4", "FT3"),
           ("FRT3", "FT2"), ("FRT2", "FT1"), ("FRT1", "FT0"), ("FRT0A FRT0B", "VSS"))
L_CHAIN = (("LRA", "LR1"), ("LRB", "LR2"), ("LRC", "LR3"), ("LRD", "LR4"), ("LRE", "LR5"),
           ("LRF", "LR6"), ("LRG", "LR7"), ("LRH", "LT4"), ("LRT4A", "LT4M"), ("LRT4B", "LT3"),
           ("LRT3A", "LT3M"), ("LRT3B", "LT2"), ("LRT2A", "LT2M"), ("LRT2B", "LT1"),
           ("LRT1A", "LT1M"), ("LRT1B", "LT0"), ("LRT0A LRT0B", "LT0M"), ("LRT0C LRT0D", "VSS"))

# Rows: (name, device, nets of the diffusion strips left to right, gate net or "=k" for strip k)
# Trim switches from each string's VSS end; neighbours whose facing strips share a net abut
F_SWITCHES = (("XFS0", "n40x013", "VSS FT0 VSS FT0 VSS", "TRIM0"),
              ("XFS1", "n40x013", "FT1 FT0 FT1 FT0 FT1", "TRIM1"),
              ("XFS2", "n40x013", "FT1 FT2 FT1 FT2 FT1", "TRIM2"),
              ("XFS3", "n40x013", "FT3 FT2 FT3 FT2 FT3", "TRIM3"),
              ("XFS4", "n40x013", "FT3 FT4 FT3 FT4 FT3", "TRIM4"))
L_SWITCHES = (("XLS0", "n20x013", "VSS LT0 VSS LT0 VSS", "TRIM0"),
              ("XLS1", "n20x013", "LT1 LT0 LT1 LT0 LT1", "TRIM1"),
              ("XLS2", "n20x013", "LT1 LT2 LT1 LT2 LT1", "TRIM2"),
              ("XLS3", "n20x013", "LT3 LT2 LT3 LT2 LT3", "TRIM3"),
              ("XLS4", "n20x013", "LT3 LT4 LT3 LT4 LT3", "TRIM4"))
# N1' amid the four N2' units, L's half-scale replica about the same centre
MATCHED = (("NDL", "n4x2", "VSS VSS", "=0"), ("L2A", "n4x2", "LS2 LD2", "NBG"),
           ("F2A", "n4x2", "FS2 FD2", "NBG"), ("F2B", "n4x2", "FS2 FD2", "NBG"),
           ("F1", "n4x2", "VSS FD1", "NBG"), ("F2C", "n4x2", "FD2 FS2", "NBG"),
           ("F2D", "n4x2", "FD2 FS2", "NBG"), ("L2B", "n4x2", "LD2 LS2", "NBG"),
           ("NDR", "n4x2", "VSS VSS", "=0"))
CASCODES = (("XBA", "n6x05", "VB1 VC1 VB1", "=1"), ("XFC1", "n16x05", "FD1 PF FD1 PF FD1", "VC1"),
            ("XFC2", "n16x05", "FD2 FN FD2 FN FD2", "VC2"), ("XLC2", "n8x05", "LD2 LN LD2", "VC2"),
            ("XFCAP", "n6x6", "VSS VSS VSS", "FN"), ("XLCAP", "n4x4", "VSS VSS", "LN"))
SINKS = (("XBB", "n1x4", "VSS VB1", "=1"), ("XBN2", "n05x8", "VSS VC2", "=1"),
         ("XKN", "n2x2", "VSS KB", "=1"), ("XFK", "n075x2", "FN VSS", "KB"),
         ("XLK", "n04x2", "LN VSS", "KB"))
PMOS_ROW = (("XLPDL", "p8889x4", "VDD VDD", "=0"), ("XLP", "p8889x4", "VDD LN", "PB"),
            ("XLPDR", "p8889x4", "VDD VDD", "=0"), ("XBP1", "p2x4", "VDD VC1", "PB"),
            ("XBP2", "p2x4", "VDD VC2", "PB"), ("XKP2", "p015x10", "KB KP1", "PDI"),
            ("XKP1", "p015x10", "KP1 VDD", "PDI"))
# F's 8:10 mirror, rows bottom to top: "d" diode unit, "o" output unit, "-" dummy on SF; the
# centre unit is a dummy, so that both sets keep one centroid
MIRROR = ("-odododo-", "--do-od--", "-odododo-")
HEADER = (("XFH1", "p20x05", "SH SF SH SF SH", "PDI"),
          ("XFH2", "p20x05", "VDD SH VDD SH VDD", "PDI"))
# Gates and inverters in two tiers of columns, NMOS below and PMOS above on one gate line;
# None where a column has no PMOS. Tier A: H and the resets; tier B: inverters and NAND/NOR.
TIER_A = ((("XVN", "n05x2", "VSS VN", "NBG"), ("XVP", "p4x05", "VDD VN", "NBG")),
          (("XHI1N", "n03x013", "VSS VB", "VN"), ("XHI1P", "p09x013", "VDD VB", "VN")),
          (("XHI2N", "n015x013", "VSS HB", "VB"), ("XHI2P", "p03x05", "VDD HB", "VB")),
          (("XHRF", "n03x013", "VSS FN", "VB"), None), (("XFR", "n03x013", "FN VSS", "PDI"), None),
          (("XHRL", "n03x013", "VSS LN", "VB"), None), (("XLR", "n03x013", "LN VSS", "PDI"), None))
TIER_B = ((("XFI1N", "n03x013", "VSS FB", "FN"), ("XFI1P", "p09x013", "VDD FB", "FN")),
          (("XFI2N", "n015x013", "VSS FO", "FB"), ("XFI2P", "p03x05", "VDD FO", "FB")),
          (("XLI1N", "n03x013", "VSS LB", "LN"), ("XLI1P", "p09x013", "VDD LB", "LN")),
          (("XLI2N", "n015x013", "VSS LO", "LB"), ("XLI2P", "p03x05", "VDD LO", "LB")),
          (("XGA1", "n06x013", "XB GA1", "FO"), ("XGAP1", "p06x013", "VDD XB", "FO")),
          (("XGA2", "n06x013", "GA1 VSS", "LO"), ("XGAP2", "p06x013", "XB VDD", "LO")),
          (("XGB1", "n06x013", "YB GB1", "HB"), ("XGBP1", "p06x013", "VDD YB", "HB")),
          (("XON1", "n05x013", "VSS RDY", "XB"), ("XOP1", "p2x05", "VDD RP", "XB")),
          (("XON2", "n05x013", "RDY VSS", "YB"), ("XOP2", "p2x05", "RP RDY", "YB")),
          (("XGB2", "n06x013", "VSS GB1", "PDB"), ("XGBP2", "p06x013", "YB VDD", "PDB")))


class Wiring:
    """Metal2 tracks in named channels, reached by Metal1 stubs from the devices; Metal3 trunks
    join a net's tracks across channels. A track runs over every pin and trunk of its net."""

    def __init__(self, top):
        self.top = top
        self.slots = {}
        self.spans = {}

    def channel(self, name, y, slots, pitch=PITCH):
        """Tracks from y up; a slot may hold several nets that share its height."""
        self.slots[name] = {}
        for k, slot in enumerate(slots):
            for net in slot.split():
                self.slots[name][net] = snap(y + k * pitch)

    def y(self, channel, net):
        return self.slots[channel][net]

    def extend(self, channel, net, x0, x1=None):
        """Carry a net's track over x0 to x1 (a pin, a trunk, a port or a tap)."""
        x1 = x0 + TRACK if x1 is None else x1
        span = self.spans.setdefault((channel, net), [x0, x1])
        span[0], span[1] = min(span[0], x0), max(span[1], x1)

    def via(self, channel, net, x0, x1):
        y = self.y(channel, net)
        via_stack(self.top, 1, 2, x0, y, x1, y + TRACK)
        self.extend(channel, net, x0, x1)

    def strip(self, unit, index, channel, net):
        """Strip carried down to its track, or a via where the track crosses the strip."""
        y = self.y(channel, net)
        if y < unit.y0:
            unit.extend(self.top, index, y)
        elif y + TRACK > unit.y1:
            unit.extend(self.top, index, y + TRACK)
        self.via(channel, net, *unit.strips[index])

    def tap(self, junction, channel, net):
        """A strip junction carried down its gap on Metal1 to the net's track."""
        middle, y0, y1 = junction
        y = self.y(channel, net)
        rect(self.top, METAL[1], middle - 0.15, min(y0, y), middle + 0.15, max(y1, y + TRACK))
        self.via(channel, net, middle - 0.15, middle + 0.15)

    def gate(self, unit, pad, channel, net):
        middle = snap((pad[0] + pad[1]) / 2)
        y = self.y(channel, net)
        rect(self.top, METAL[1], middle - 0.15, unit.y1 + 0.27, middle + 0.15, y + TRACK)
        self.via(channel, net, middle - 0.15, middle + 0.15)

    def trunk(self, net, x, channels, reach=None):
        """Metal3 at x through the net's tracks in the channels given, and on to y = reach."""
        ys = [self.y(c, net) for c in channels] + ([reach] if reach is not None else [])
        rect(self.top, METAL[3], x, min(ys), x + TRACK, max(ys) + TRACK)
        for c in channels:
            y = self.y(c, net)
            via_stack(self.top, 2, 3, x, y, x + TRACK, y + TRACK)
            self.extend(c, net, x)

    def draw(self):
        for (channel, net), (x0, x1) in sorted(self.spans.items()):
            y = self.y(channel, net)
            if x1 - x0 < 0.6:
                x1 = x0 + 0.6
            strap(self.top, 2, x0, y, x1, y + TRACK)


def pack(spans):
    """Slots for the nets of one channel: each net takes the lowest slot it fits in."""
    ends, slots = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for k, end in enumerate(ends):
            if end + PITCH <= x0:
                ends[k], slots[net] = x1, k
                break
        else:
            slots[net] = len(ends)
            ends.append(x1)
    return [" ".join(n for n, k in slots.items() if k == slot) for slot in range(len(ends))]


def kit(lib, key):
    device, w, l, fingers = DEVICES[key]
    return pcell(lib, device, w=w, l=l, ng=fingers)


def place(top, cell, x, y, side):
    """A device with the lower edge of its Activ at y; a finger under 0.3 um wide gets heads."""
    bottom = min(p.bounding_box()[0][1] for p in cell.polygons if (p.layer, p.datatype) == ACTIV)
    unit = Placed(top, cell, x, y - bottom)
    if unit.y1 - unit.y0 < 0.3:
        dogbone(top, unit, side)
    return unit


def place_row(top, lib, wiring, x, y, row, strips, gates, gap=GAP, pitch=None):
    """Devices bottom-aligned at y from x, gates up; returns {name: Placed}."""
    placed = {}
    for name, key, nets, gate in row:
        unit = place(top, kit(lib, key), x, y, +1)
        pad = gate_pad(top, unit, +1)
        if gate.startswith("="):
            gate_to_strip(top, unit, +1, pad, int(gate[1:]))
        else:
            wiring.gate(unit, pad, gates, gate)
        for index, net in enumerate(nets.split()):
            if strips and net in wiring.slots[strips]:
                wiring.strip(unit, index, strips, net)
        placed[name] = unit
        x = x + pitch if pitch else unit.x1 + gap
    return placed


def string_row(top, lib, x, y, row, hang=False):
    """rppd strips W 1 at R_PITCH from x, standing on y or hanging from it. Returns each strip's
    head x range and its low and high head bands."""
    strips = {}
    for k, (name, length) in enumerate(row):
        left, bottom = snap(x + k * R_PITCH), snap(y - length if hang else y)
        top.add(gdstk.Reference(pcell(lib, "rppd", w="1u", l=f"{length}u"), (left, bottom)))
        strips[name] = ((left + 0.02, left + 0.98), (bottom - 0.43, bottom - 0.13),
                        (bottom + length + 0.13, bottom + length + 0.43))
    return strips


def join(top, strips, names, side):
    """Metal1 over one side's heads (1 low, 2 high) of adjacent strips, each gap filled over both
    neighbours' bands where the heads do not line up."""
    for name in names:
        (x0, x1), band = strips[name][0], strips[name][side]
        rect(top, METAL[1], x0, band[0], x1, band[1])
    for a, b in zip(names, names[1:]):
        bands = strips[a][side] + strips[b][side]
        rect(top, METAL[1], strips[a][0][1], min(bands), strips[b][0][0], max(bands))


def wire_string(top, strips, chain):
    """Joins down a chain, low heads first and then alternating sides. Returns each junction
    net's gap middle and the y range of its heads."""
    junctions = {}
    for k, (group, net) in enumerate(chain):
        side = 1 + k % 2
        after = chain[k + 1][0].split() if k + 1 < len(chain) else []
        join(top, strips, group.split() + after, side)
        if after:
            a, b = group.split()[-1], after[0]
            bands = strips[a][side] + strips[b][side]
            junctions[net] = (snap((strips[a][0][1] + strips[b][0][0]) / 2), min(bands),
                              max(bands))
    return junctions


def switch_row(top, lib, wiring, x, y, row, channel, vss):
    """Trim switches from x with their Activ on y and their gates up. A switch abuts the one before
    where the strips at the seam share a net. VSS strips run down to y = vss. Returns (unit, pad,
    gate net) for each."""
    placed, last = [], None
    for name, key, nets, gate in row:
        nets = nets.split()
        if placed:
            x = placed[-1][0].x1 - 0.3 if nets[0] == last else placed[-1][0].x1 + LOGIC_GAP
        unit = place(top, kit(lib, key), x, y, +1)
        for index, net in enumerate(nets):
            if net == "VSS":
                unit.extend(top, index, vss)
            else:
                wiring.strip(unit, index, channel, net)
        placed.append((unit, gate_pad(top, unit, +1), gate))
        last = nets[-1]
    return placed


def draw_rdy(lib):
    top = lib.new_cell("poibias_rdy")
    wiring = Wiring(top)
    left = (0.18, 0.78)

    # ---- outer substrate ring, the bar over the band and the bar under the weak sinks ----------
    substrate_tie_ring(top, 0.18, 0.18, WIDTH - 0.18, HEIGHT - 0.18, TIE)
    tie_bar(top, left[1], BAND_BAR[0], WIDTH - left[1], BAND_BAR[1])
    bar = (35.0, 35.6)
    tie_bar(top, left[1], bar[0], 35.6, bar[1])

    # ---- 2R'' and its switches in the band -----------------------------------------------------
    wiring.channel("l nodes", 1.9, ["LT4", "LT3", "LT2", "LT1", "LT0"])
    wiring.channel("trims", 7.1, [f"TRIM{k}" for k in range(5)])
    strips = string_row(top, lib, 1.8, L_HANG, L_ROW, hang=True)
    junctions = wire_string(top, strips, L_CHAIN)
    for net in ("LT4", "LT3", "LT2", "LT1", "LT0"):
        wiring.tap(junctions[net], "l nodes", net)

    # Dummies on VSS: low heads down to the ring, LRDL's high head to its side, LRDR's high head
    # with the far end to a drop beside the array
    for name in ("LRDL", "LRDR"):
        rect(top, METAL[1], strips[name][0][0], 0.5, strips[name][0][1], strips[name][1][1])
    high = strips["LRDL"][2]
    rect(top, METAL[1], 0.5, high[0], strips["LRDL"][0][1], high[1])
    rect(top, METAL[1], strips["LRT0D"][0][0], high[0], 45.45, high[1])
    rect(top, METAL[1], 45.15, 0.5, 45.45, high[1])
    for unit, pad, net in switch_row(top, lib, wiring, 45.8, 1.3, L_SWITCHES, "l nodes", 0.78):
        wiring.gate(unit, pad, "trims", net)

    # LS2 rises beside FS2's riser from LRA's head, widened to the left for the stack
    ls2_head = strips["LRA"]
    rect(top, METAL[1], 3.3, ls2_head[2][0], ls2_head[0][0], ls2_head[2][1])
    via_stack(top, 1, 3, 3.3, ls2_head[2][0], 3.8, ls2_head[2][1])

    # ---- R' and its switches -------------------------------------------------------------------
    wiring.channel("f nodes", 13.1, ["FT1", "FT3", "FT0", "FT2", "FT4"])
    strips = string_row(top, lib, 1.8, F_STAND, F_ROW)
    junctions = wire_string(top, strips, F_CHAIN)
    for net in ("FT4", "FT3", "FT2", "FT1", "FT0"):
        wiring.tap(junctions[net], "f nodes", net)

    # Dummies and the far end on VSS: low heads down to the bar, FRDL's high head to the ring,
    # FRDR's to the first switch's VSS strip
    for name in ("FRDL", "FRT0A", "FRT0B", "FRDR"):
        rect(top, METAL[1], strips[name][0][0], BAND_BAR[0] + 0.3, strips[name][0][1],
             strips[name][1][1])
    high = strips["FRDL"][2]
    rect(top, METAL[1], 0.5, high[0], strips["FRDL"][0][1], high[1])
    switches = switch_row(top, lib, wiring, 25.4, 11.25, F_SWITCHES, "f nodes", BAND_BAR[1])
    rect(top, METAL[1], strips["FRDR"][0][0], high[0], switches[0][0].strips[0][1], high[1])

    # TRIM straight down from each gate to the lower edge, tapped on the way by the 2R'' switches
    trims = {}
    for unit, pad, net in switches:
        gate_via(top, unit, +1, pad, top_metal=3)
        trims[net] = snap((pad[0] + pad[1]) / 2 - 0.15)
        wiring.trunk(net, trims[net], ["trims"], reach=unit.y1 + 0.25)
        rect(top, METAL[3], trims[net], 0.0, trims[net] + TRACK, wiring.y("trims", net))

    wiring.channel("heads", high[0], ["FS2"])
    wiring.via("heads", "FS2", *strips["FRA"][0])

    # ---- matched NMOS row, tracks across the units ---------------------------------------------
    n_y = 22.3
    wiring.channel("replicas", n_y + 0.3, ["VSS", "FS2", "LS2", "FD2", "LD2", "FD1"])
    wiring.channel("nbg", n_y + 4.6, ["NBG"])
    place_row(top, lib, wiring, 1.8, n_y, MATCHED, "replicas", "nbg", pitch=N_PITCH)
    wiring.via("replicas", "VSS", *left)

    # ---- cascodes, their bias and the node capacitors ------------------------------------------
    c_y = 27.9
    wiring.channel("cascodes", c_y + 0.3, ["VSS", "VB1", "VC1", "FD1 FD2 LD2", "PF FN LN"])
    wiring.channel("cascode gates", c_y + 4.6, ["VC1", "FN", "VC2", "LN"])
    place_row(top, lib, wiring, 1.8, c_y, CASCODES, "cascodes", "cascode gates")

    # ---- weak sinks and bias diodes over the bar -----------------------------------------------
    s_y = 36.2
    wiring.channel("sinks", s_y + 0.05, ["VB1 VC2 KB FN LN"])
    wiring.channel("sink gates", s_y + 1.45, ["KB"])
    sinks = place_row(top, lib, wiring, 1.8, s_y, SINKS, "sinks", "sink gates")
    for name, _, nets, _ in SINKS:
        for index, net in enumerate(nets.split()):
            if net == "VSS":
                sinks[name].extend(top, index, bar[1])

    # ---- PMOS row in its VDD ring: L's unit, cascode bias sources, weak-sink reference ---------
    p_y = VDD_RING[1] + 1.2
    nwell_tie_ring(top, *VDD_RING, TIE)
    wiring.channel("pmos", p_y, ["KB KP1 VC2", "LN", "VC1"])
    wiring.channel("pmos gates", p_y + 9.5, ["PB", "PDI"])
    pmos = place_row(top, lib, wiring, 2.7, p_y, PMOS_ROW, "pmos", "pmos gates")
    for name, _, nets, _ in PMOS_ROW:
        for index, net in enumerate(nets.split()):
            if net == "VDD":
                pmos[name].extend(top, index, VDD_RING[1] + TIE)
    rect(top, PSD, 2.7 - 0.18, p_y - 0.3, pmos["XKP1"].x1 + 0.18, p_y + 9.19)

    # ---- F's mirror in its SF ring -------------------------------------------------------------
    nwell_tie_ring(top, *SF_RING, TIE)
    for r, pattern in enumerate(MIRROR):
        y = SF_RING[1] + 1.2 + r * 5.1
        # FN's track runs 1.25 um clear of SF and PF, which follow VDD, so that FN's MOS
        # capacitor still outweighs its coupling to VDD
        wiring.channel(f"mirror {r}", y + 0.3, ["SF", "FN", "PF"], pitch=1.55)
        wiring.channel(f"mirror gates {r}", y + 4.6, ["PF"])
        row = [(f"{kind}{r}{c}", "p4x4", {"d": "SF PF", "o": "SF FN", "-": "SF SF"}[kind],
                "=0" if kind == "-" else "PF") for c, kind in enumerate(pattern)]
        place_row(top, lib, wiring, 2.7, y, row, f"mirror {r}", f"mirror gates {r}",
                  pitch=P_PITCH)
        rect(top, PSD, 2.7 - 0.18, y - 0.3, 2.7 + 8 * P_PITCH + 4.68 + 0.18, y + 4.3)
        for x in (SF_RING[0], SF_RING[2] - TIE):
            wiring.via(f"mirror {r}", "SF", x, x + TIE)

    # ---- PD header beside the mirror, in its own VDD ring --------------------------------------
    nwell_tie_ring(top, *H_RING, TIE)
    for r, device in enumerate(HEADER):
        y = H_RING[1] + 1.2 + r * 8.0
        wiring.channel(f"header {r}", y + 0.3, ["SH", "SF", "VDD"])
        wiring.channel(f"header gates {r}", y + 5.6, ["PDI"])
        place_row(top, lib, wiring, 54.2, y, [device], f"header {r}", f"header gates {r}")
        rect(top, PSD, 54.2 - 0.18, y - 0.3, 54.2 + 3.82 + 0.18, y + 5.3)
    for x in (H_RING[0], H_RING[2] - TIE):
        wiring.via("header 1", "VDD", x, x + TIE)
    wiring.via("header 0", "SF", SF_RING[2] - TIE, SF_RING[2])
    rect(top, METAL[1], 54.0, VDD_RING[3] - TIE, 55.0, H_RING[1] + TIE)

    # ---- trunks of the analog part -------------------------------------------------------------
    mirror = [f"mirror {r}" for r in range(3)]
    gates = [f"mirror gates {r}" for r in range(3)]
    wiring.trunk("FS2", 4.3, ["heads", "replicas"])
    wiring.trunk("LS2", 3.5, ["replicas"], reach=ls2_head[2][0])
    wiring.trunk("VSS", 26.0, ["replicas", "cascodes"])
    wiring.trunk("FD1", 5.5, ["replicas", "cascodes"])
    wiring.trunk("FD2", 10.0, ["replicas", "cascodes"])
    wiring.trunk("LD2", 14.0, ["replicas", "cascodes"])
    wiring.trunk("VB1", 2.2, ["cascodes", "sinks"])
    wiring.trunk("VC1", 3.2, ["cascodes", "cascode gates", "pmos"])
    wiring.trunk("VC2", 15.5, ["cascode gates", "sinks", "pmos"])
    wiring.trunk("FN", 11.5, ["cascodes", "cascode gates"] + mirror)
    wiring.trunk("FN", 20.5, ["cascode gates", "sinks"])
    wiring.trunk("LN", 14.8, ["cascodes", "cascode gates", "pmos"])
    wiring.trunk("LN", 23.5, ["cascode gates", "sinks"])
    wiring.trunk("PF", 7.0, ["cascodes"] + mirror + gates)
    wiring.trunk("KB", 18.2, ["sinks", "sink gates"])
    wiring.trunk("KB", 33.8, ["sink gates", "pmos"])
    wiring.trunk("SH", 57.0, ["header 0", "header 1"])
    wiring.trunk("PDI", 56.2, ["pmos gates", "header gates 0", "header gates 1"])

    # ---- FN and LN capacitors to VSS -----------------------------------------------------------
    # On the climb after a fast supply collapse FN and LN followed VDD up through their wiring and
    # RDY passed VDD/2 over zero outputs (Design failures, F28). Bottom plates on the bar.
    for net, side, (x, y), (cx, cy) in NODE_CAPS:
        cap = pcell(lib, "cmim", w=side, l=side)
        top.add(gdstk.Reference(cap, (x, y)))
        plate = snap(x - 0.6), snap(x + float(side[:-1]) + 0.6)
        rect(top, METAL[5], plate[0], BAND_BAR[0], plate[1], y - 0.6)
        for x0 in range(int(plate[0] + 0.4), int(plate[1] - 0.9), 2):
            via_stack(top, 1, 5, x0, BAND_BAR[0], x0 + 0.6, BAND_BAR[1])
        rect(top, TOPMETAL1, cx - 0.84, y + 1.0, cx + 0.84, cy + 0.84)
        rect(top, TOPVIA1, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
        rect(top, METAL[5], cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
        via_stack(top, 3, 5, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)

    # ---- gates and inverters in their own rings ------------------------------------------------
    draw_logic(top, lib, wiring)

    # ---- ports ---------------------------------------------------------------------------------
    wiring.extend("nbg", "NBG", 0.0, 1.0)
    port(top, 2, "NBG", 0.0, wiring.y("nbg", "NBG"), 1.0, wiring.y("nbg", "NBG") + TRACK)
    wiring.extend("pmos gates", "PB", 0.0, 1.0)
    port(top, 2, "PB", 0.0, wiring.y("pmos gates", "PB"), 1.0, wiring.y("pmos gates", "PB") + TRACK)
    via_stack(top, 1, 2, VDD_RING[0], 46.0, VDD_RING[0] + TIE, 46.6)
    port(top, 2, "VDD", 0.0, 46.0, VDD_RING[0] + TIE, 46.6)
    via_stack(top, 1, 2, left[0], 16.0, left[1], 16.6)
    port(top, 2, "VSS", 0.0, 16.0, left[1], 16.6)
    for net, x in sorted(trims.items()):
        port(top, 3, net, x, 0.0, x + TRACK, 1.0)
    wiring.draw()
    return top


def draw_logic(top, lib, wiring):
    """H, the resets, the squaring inverters and the NAND/NOR gate in a substrate ring closed by the
    band's bar and the outer ring, each tier's PMOS in an N-well ring of its own. A first pass in a
    scratch cell finds each track's extent, so that tracks that do not overlap can share a height."""
    first = Wiring(gdstk.Cell("scratch"))
    first.slots = dict(wiring.slots)
    layout_logic(first.top, lib, first, None)
    spans = {}
    for (channel, net), (x0, x1) in first.spans.items():
        if channel in LOGIC_CHANNELS:
            spans.setdefault(channel, {})[net] = (x0, max(x1, x0 + 0.6))
    layout_logic(top, lib, wiring, {c: pack(s) for c, s in spans.items()})


LOGIC_CHANNELS = ("A n", "A p", "B n", "B p")
LOGIC_NETS = sorted({net for column in TIER_A + TIER_B for device in column if device
                     for net in device[2].split() + [device[3]]} - {"VSS", "VDD"})


def layout_logic(top, lib, wiring, slots):
    x0, x1, start = LOGIC, WIDTH - 0.18, LOGIC + 2.5

    def channel(name, y):
        nets = " ".join(LOGIC_NETS + (["VSS"] if name == "B n" else []))
        wiring.channel(name, y, slots[name] if slots else [nets])
        return y + (len(slots[name]) if slots else 1) * PITCH

    lines = []
    top_a = facing_tier(top, lib, wiring, channel, "A", start, BAND_BAR[1], TIER_A, lines)
    top_b = facing_tier(top, lib, wiring, channel, "B", start, top_a + 0.3, TIER_B, lines)
    bar = top_b + 0.65
    tie_bar(top, x0, BAND_BAR[1], x0 + TIE, bar + TIE)
    tie_bar(top, x0 + TIE, bar, x1 - TIE, bar + TIE)
    if slots:
        assert bar + TIE <= VDD_RING[1] - 0.55, f"logic corner reaches {bar + TIE:.2f}"

    # Both N-well rings up to the PMOS row's ring on Metal3
    for y in (top_a, top_b, VDD_RING[1] + TIE):
        via_stack(top, 1, 3, 57.7, y - TIE, 58.2, y)
    rect(top, METAL[3], 57.7, top_a - TIE, 58.2, VDD_RING[1] + TIE)

    # Nets from the analog part and between the tiers, then one trunk on each gate line
    wiring.trunk("FN", LOGIC - 2.6, ["cascode gates", "A n", "B n"])
    wiring.trunk("NBG", LOGIC - 2.0, ["nbg", "A n"])
    wiring.trunk("LN", LOGIC - 1.4, ["cascode gates", "A n", "B n"])
    wiring.trunk("PDI", LOGIC - 0.8, ["pmos gates", "A n"], reach=0.0)
    wiring.trunk("HB", LOGIC + 1.6, ["A n", "A p", "B n"])
    wiring.trunk("RDY", x1 - 1.5, ["B n", "B p"])
    wiring.via("B n", "VSS", x0, x0 + TIE)
    wiring.via("B n", "VSS", x1 - TIE, x1)
    wiring.extend("B p", "RDY", WIDTH - 1.0, WIDTH)
    for tier, net, x, y0, paired in lines:
        channels = [c for c in (f"{tier} n", f"{tier} p")[:2 if paired else 1]
                    if (c, net) in wiring.spans]
        wiring.trunk(net, x, channels, reach=y0)
        via_stack(top, 2, 3, x, y0, x + TRACK, y0 + TRACK)
        if net == "PDB":
            rect(top, METAL[3], x, 0.0, x + TRACK, y0)
            port(top, 3, "PDB", x, 0.0, x + TRACK, 1.0)
    port(top, 3, "PDI", LOGIC - 0.8, 0.0, LOGIC - 0.5, 1.0)
    y = wiring.y("B p", "RDY")
    port(top, 2, "RDY", WIDTH - 1.0, y, WIDTH, y + TRACK)


def facing_tier(top, lib, wiring, channel, tier, x, y, columns, lines):
    """NMOS row with its strips down to a channel below, PMOS row with its strips up to a channel
    above, their gates joined by a Metal2 line across the N-well ring between the rows. The
    first tier's VSS strips run straight down to the bar at y; the next tier's take a track.
    Records the gate lines in `lines` and returns the tier's top edge."""
    n_high = max(float(DEVICES[c[0][1]][1][:-1]) for c in columns)
    p_high = max(float(DEVICES[c[1][1]][1][:-1]) for c in columns if c[1])
    vss_down, first = tier == "A", x
    n_y = channel(f"{tier} n", y + 0.3) + 0.3
    ring_y = n_y + n_high + 0.75
    p_y = snap(n_y + n_high + 2.1)
    top_y = channel(f"{tier} p", p_y + p_high + 0.3) + 0.3 + TIE
    nwell_tie_ring(top, LOGIC + 1.3, ring_y, WIDTH - 1.45, top_y, TIE)
    for column in columns:
        units = []
        for side, device in zip((+1, -1), column):
            if device is None:
                continue
            _, key, nets, _ = device
            cell = kit(lib, key)
            finger = largest_box(cell, GATPOLY)
            middle = (finger[0][0] + finger[1][0]) / 2
            if not units:
                column_middle = x + middle
            unit = place(top, cell, snap(column_middle - middle), n_y if side > 0 else p_y, side)
            pad = gate_pad(top, unit, side)
            gate_via(top, unit, side, pad)
            for index, net in enumerate(nets.split()):
                if net == "VDD":
                    unit.extend(top, index, top_y - TIE)
                elif net == "VSS" and vss_down:
                    unit.extend(top, index, y)
                else:
                    wiring.strip(unit, index, f"{tier} {'n' if side > 0 else 'p'}", net)
            units.append(unit)
        gx = snap(column_middle - 0.15)
        y0 = units[0].y1 + 0.25
        y1 = units[1].y0 - 0.25 if len(units) > 1 else y0 + 0.8
        rect(top, METAL[2], gx, y0, gx + TRACK, y1)
        lines.append((tier, column[0][3], gx, y0, len(units) > 1))
        x = max(u.x1 for u in units) + GAP
    rect(top, PSD, first - 0.18, p_y - 0.3, x - GAP + 0.18, p_y + p_high + 0.3)
    return top_y
