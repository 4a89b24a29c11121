# ================================================================================================
# pd.py   poibias_pd layout: power-down buffer, release delay, clamps, trim gates
# ================================================================================================
import gdstk

from primitives import (
    ACTIV, METAL, NW_E, NWELL, Placed, TOPMETAL1, TOPVIA1, activ_size, contacts, dogbone, gate_pad,
    gate_tap, nwell_tie_ring, pcell, port, rect, snap, strap, strip_via, substrate_tie_ring,
    tie_bar, via_stack,
)

TIE       = 0.6
OUTLINE   = (0.0, -9.0, 23.8, 16.3)    # trim gates below y 0
NRING     = (1.25, 8.15, 22.55, 15.05)   # NWell tie ring round the PMOS
N_TOP     = 3.6       # NMOS Activ tops
P_LOW     = 9.65      # PMOS Activ bottoms
NA1_BAR   = (1.0, 1.3)
CAP_AT    = (1.0, 0.6)
DA_STACK  = (12.6, 13.6)

# Channel tracks on Metal3, lower edges; every track is 0.3 wide
TRACKS = {"PD": 4.35, "PDN": 4.9, "DA": 5.45, "PDND": 6.0, "PDI": 6.55, "PDB": 7.1,
          "NBG": 7.65, "PB": 8.2}

# Columns, PMOS over NMOS: devices (w, l), drain strips' right edge, gate via, gate net and the
# drain nets carried to the channel
COLUMNS = (
    (("1u", "0.5u"),  ("0.5u", "0.13u"),  4.0,   2.1,   "PD",   "PDN", "PDN"),    # XI1
    (("2u", "0.13u"), ("0.15u", "4u"),    9.35,  7.84,  "PDN",  "DA",  "DA"),     # XD1
    (("0.6u", "0.5u"), ("0.3u", "0.13u"), 11.55, 9.67,  "DA",   "PDND", "PDND"),  # XD2
    (("2u", "0.13u"), ("2u", "0.13u"),    13.4,  11.89, "PDND", "PDI", None),     # XNP2, XNA2
    (("2u", "0.13u"), ("2u", "0.13u"),    15.25, 13.74, "PDN",  "PDI", "PDI"),    # XNP1, XNA1
    (("4u", "0.5u"),  ("1u", "0.13u"),    17.45, 15.57, "PDI",  "PDB", "PDB"),    # XI2
    (None,            ("2u", "0.13u"),    19.3,  17.79, "PDI",  None,  "NBG"),    # XCN
    (("4u", "0.13u"), None,               21.15, 19.64, "PDB",  "PB",  None),     # XCP
)

# Trim gates under the bar at y 0: PMOS in their own NWell, NMOS over the lower ring, fifteen
# columns of three to a gate. The NWell is tied by one n+ bar above the PMOS, since a ring's sides
# would leave no room for fifteen columns in the buffer's width.
T_BAR     = (-1.25, -0.65)   # n+ tie bar over the PMOS
T_P_LOW   = -2.65     # PMOS Activ bottoms
T_N_TOP   = -7.2      # NMOS Activ tops
T_X       = 1.3       # first column's left Activ edge; gate risers run over the sources
T_PITCH   = 1.43
TM_BAR    = (-8.1, -7.8)
VDD_DROP  = (21.95, 22.55)   # Metal2 from the NWell ring's corner to the tie bar
PDB_DROP  = (18.5, 18.8)     # the buffer's PDB strap, carried down on Metal4

# Channel tracks on Metal3, lower edges: PDB, then one for each gate, holding TNk and then TGk out
# to the right edge
T_TRACKS  = {"PDB": -3.7, 0: -4.25, 1: -4.8, 2: -5.35, 3: -5.9, 4: -6.45}

# A gate's columns, PMOS over NMOS: devices (w, l)
T_COLUMNS = (
    (("0.3u", "0.5u"), ("0.3u", "0.13u")),    # XTkD, XTkB on PDB
    (("0.3u", "0.5u"), ("0.3u", "0.13u")),    # XTkC, XTkA on TRIMk
    (("1u", "0.5u"),   ("0.5u", "0.13u")),    # XTkF, XTkE on TNk
)


def draw_pd(lib):
    top = lib.new_cell("poibias_pd")
    cap = pcell(lib, "cmim", w="10u", l="10u")
    width, height = OUTLINE[2], OUTLINE[3]
    vdd_in = NRING[3] - TIE
    spans = {}

    def riser(x, levels, net):
        track = TRACKS[net]
        strap(top, 2, x[0], min(levels + [track]), x[1], max(levels + [track + 0.3]))
        via_stack(top, 2, 3, x[0], track, x[1], track + 0.3)
        low, high = spans.get(net, x)
        spans[net] = (min(low, x[0]), max(high, x[1]))

    # ---- rings ---------------------------------------------------------------------------------
    substrate_tie_ring(top, *OUTLINE, TIE)
    tie_bar(top, TIE, 0.0, width - TIE, TIE)    # between buffer and trim gates
    nwell_tie_ring(top, *NRING, TIE)

    # ---- columns -------------------------------------------------------------------------------
    nmos = []
    for p_size, n_size, drain, gate_x, gate_net, p_drain, n_drain in COLUMNS:
        gates = []
        if p_size:
            device = pcell(lib, "pmos", w=p_size[0], l=p_size[1], ng=1)
            p = Placed(top, device, drain - activ_size(device)[0], P_LOW)
            gate_tap(top, p, -1, gate_pad(top, p, -1), gate_x)
            gates.append(P_LOW - 0.25)
            strip_via(top, p, 1, P_LOW, P_LOW + 0.3)
            riser(p.strips[1], [P_LOW + 0.3], p_drain)
            p.extend(top, 0, vdd_in)
        if n_size:
            device = pcell(lib, "nmos", w=n_size[0], l=n_size[1], ng=1)
            size = activ_size(device)
            n = Placed(top, device, drain - size[0], N_TOP - size[1])
            dogbone(top, n, +1)
            gate_tap(top, n, +1, gate_pad(top, n, +1), gate_x)
            gates.append(N_TOP + 0.25)
            if n_drain:
                strip_via(top, n, 1, N_TOP - 0.3, N_TOP)
                riser(n.strips[1], [N_TOP - 0.3], n_drain)
        nmos.append(n if n_size else None)
        riser((gate_x, gate_x + 0.3), gates, gate_net)

    # Sources on VSS but XNA1's: XNA2's drain joins it below the row (NA1)
    xna2, xna1 = nmos[3], nmos[4]
    for n in nmos:
        if n and n is not xna1:
            n.extend(top, 0, TIE)
    xna2.extend(top, 1, NA1_BAR[0])
    xna1.extend(top, 0, NA1_BAR[0])
    rect(top, METAL[1], xna2.strips[1][0], NA1_BAR[0], xna1.strips[0][1], NA1_BAR[1])

    # ---- release capacitor over the NMOS: bottom plate on the ring, top plate to DA ------------
    top.add(gdstk.Reference(cap, CAP_AT))
    for x in range(2, 12, 2):
        via_stack(top, 1, 5, x, 0.0, x + 0.6, TIE)
    da = TRACKS["DA"]
    spans["DA"] = (spans["DA"][0], DA_STACK[1])
    via_stack(top, 3, 5, DA_STACK[0], da, DA_STACK[1], da + 0.3)
    middle = ((DA_STACK[0] + DA_STACK[1]) / 2, da + 0.15)
    rect(top, METAL[5], middle[0] - 0.5, middle[1] - 0.5, middle[0] + 0.5, middle[1] + 0.5)
    rect(top, TOPVIA1, middle[0] - 0.21, middle[1] - 0.21, middle[0] + 0.21, middle[1] + 0.21)
    rect(top, TOPMETAL1, CAP_AT[0] + 9.0, middle[1] - 0.84, middle[0] + 0.84, middle[1] + 0.84)

    # ---- tracks and ports ----------------------------------------------------------------------
    spans["PD"] = (OUTLINE[0], spans["PD"][1])
    spans["NBG"] = (spans["NBG"][0], width)
    spans["PB"] = (spans["PB"][0], width)
    for net, (x0, x1) in spans.items():
        strap(top, 3, x0, TRACKS[net], x1, TRACKS[net] + 0.3)
    port(top, 3, "PD", 0.0, TRACKS["PD"], 1.0, TRACKS["PD"] + 0.3)
    for net in ("NBG", "PB"):
        port(top, 3, net, width - 1.0, TRACKS[net], width, TRACKS[net] + 0.3)

    # PDI and PDB up to the upper edge on Metal4
    for net, x in (("PDI", 14.2), ("PDB", 18.5)):
        via_stack(top, 3, 4, x, TRACKS[net], x + 0.3, TRACKS[net] + 0.3)
        strap(top, 4, x, TRACKS[net], x + 0.3, height)
        port(top, 4, net, x, height - 1.0, x + 0.3, height)

    via_stack(top, 1, 2, 3.5, vdd_in, 5.0, NRING[3])
    strap(top, 2, 3.5, vdd_in, 5.0, height)
    port(top, 2, "VDD", 3.5, height - 1.0, 5.0, height)
    port(top, 1, "VSS", 0.0, OUTLINE[1], 2.0, OUTLINE[1] + TIE)

    draw_trim_gates(lib, top)
    return top


def draw_trim_gates(lib, top):
    width, low = OUTLINE[2], OUTLINE[1]
    pdb_span = list(PDB_DROP)

    def riser(x, levels, track):
        strap(top, 2, x[0], min(levels + [track]), x[1], max(levels + [track + 0.3]))
        via_stack(top, 2, 3, x[0], track, x[1], track + 0.3)

    # ---- NWell with its tie bar, fed from the buffer's NWell ring ------------------------------
    bar = (NRING[0], T_BAR[0], NRING[2], T_BAR[1])
    rect(top, NWELL, bar[0] - NW_E, T_P_LOW - 0.35, bar[2] + NW_E, bar[3] + NW_E)
    rect(top, ACTIV, *bar)
    rect(top, METAL[1], *bar)
    contacts(top, *bar)
    strap(top, 2, VDD_DROP[0], T_BAR[0], VDD_DROP[1], NRING[1] + TIE)
    via_stack(top, 1, 2, VDD_DROP[0], T_BAR[0], VDD_DROP[1], T_BAR[1])
    via_stack(top, 1, 2, VDD_DROP[0], NRING[1], VDD_DROP[1], NRING[1] + TIE)

    # ---- five gates: NAND of TRIMk and PDB into TNk, inverter into TGk -------------------------
    for k in range(5):
        row = T_TRACKS[k]
        units = []
        for j, (p_size, n_size) in enumerate(T_COLUMNS):
            left = snap(T_X + (3 * k + j) * T_PITCH)
            device = pcell(lib, "pmos", w=p_size[0], l=p_size[1], ng=1)
            right = left + activ_size(device)[0]
            p = Placed(top, device, left, T_P_LOW)
            gate_tap(top, p, -1, gate_pad(top, p, -1), left)
            strip_via(top, p, 1, T_P_LOW, T_P_LOW + 0.3)
            p.extend(top, 0, T_BAR[0])
            device = pcell(lib, "nmos", w=n_size[0], l=n_size[1], ng=1)
            size = activ_size(device)
            n = Placed(top, device, right - size[0], T_N_TOP - size[1])
            gate_tap(top, n, +1, gate_pad(top, n, +1), left)
            units.append((p, n, (left, snap(left + 0.3))))
        (xd, xb, pdb_lane), (xc, xa, trim_lane), (xf, xe, tn_lane) = units

        # PDB to its track, TRIMk straight down to the lower edge
        riser(pdb_lane, [T_P_LOW - 0.25, T_N_TOP + 0.25], T_TRACKS["PDB"])
        pdb_span[0] = min(pdb_span[0], pdb_lane[0])
        strap(top, 2, trim_lane[0], low, trim_lane[1], T_P_LOW - 0.25)
        via_stack(top, 2, 3, trim_lane[0], low, trim_lane[1], low + 1.0)
        port(top, 3, f"TRIM{k}", trim_lane[0], low, trim_lane[1], low + 1.0)

        # TNk from the NAND's three drains to the inverter's gate
        for n in (xa, xe):
            strip_via(top, n, 1, T_N_TOP - 0.3, T_N_TOP)
        riser(xd.strips[1], [T_P_LOW + 0.3], row)
        riser(xc.strips[1], [T_P_LOW + 0.3, T_N_TOP - 0.3], row)
        riser(tn_lane, [T_P_LOW - 0.25, T_N_TOP + 0.25], row)
        strap(top, 3, xd.strips[1][0], row, tn_lane[1], row + 0.3)

        # TGk along the same track to the right edge
        riser(xf.strips[1], [T_P_LOW + 0.3, T_N_TOP - 0.3], row)
        strap(top, 3, xf.strips[1][0], row, width, row + 0.3)
        port(top, 3, f"TG{k}", width - 1.0, row, width, row + 0.3)

        # Sources on VSS but XTkA's: XTkB's drain joins it below the row (TMk)
        for n in (xb, xe):
            n.extend(top, 0, low + TIE)
        xb.extend(top, 1, TM_BAR[0])
        xa.extend(top, 0, TM_BAR[0])
        rect(top, METAL[1], xb.strips[1][0], TM_BAR[0], xa.strips[0][1], TM_BAR[1])

    # ---- PDB down from the buffer's track on Metal4 --------------------------------------------
    pdb = T_TRACKS["PDB"]
    strap(top, 3, pdb_span[0], pdb, pdb_span[1], pdb + 0.3)
    via_stack(top, 3, 4, PDB_DROP[0], pdb, PDB_DROP[1], pdb + 0.3)
    strap(top, 4, PDB_DROP[0], pdb, PDB_DROP[1], TRACKS["PDB"])
