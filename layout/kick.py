# ================================================================================================
# kick.py   poibias_kick layout: start-up kick, sense and pull-down
# ================================================================================================
import gdstk

from primitives import (
    METAL, Placed, activ_size, dogbone, gate_pad, gate_tap, nwell_tie_ring, pcell, port, rect,
    strap, strip_via, substrate_tie_ring, via_stack,
)

TIE       = 0.6
OUTLINE   = (0.0, 0.0, 24.8, 24.0)
NRING     = (1.25, 9.7, 21.4, 20.6)     # NWell tie ring round the PMOS
N_TOP     = 7.2       # NMOS Activ tops
P_LOW     = 11.2      # PMOS Activ bottoms
CHAIN_X   = 1.4
CHAIN_Y   = 1.3
CHAIN_P   = 1.4       # pull-down, one device a row
PDB_X     = 10.57     # PDB riser through the pull-down's gate pads
RHIGH_AT  = (22.8, 2.0)

# Channel tracks on Metal3, lower edges; every track is 0.3 wide
TRACKS = {"PDB": 7.95, "S": 8.5, "SB": 9.05, "KG": 9.6, "PB": 10.15}


def draw_kick(lib):
    top = lib.new_cell("poibias_kick")
    chain = pcell(lib, "nmos", w="0.3u", l="10u", ng=1)
    sense = pcell(lib, "pmos", w="8u", l="4u", ng=1)
    kicker = pcell(lib, "pmos", w="1u", l="2u", ng=1)
    pullup = pcell(lib, "pmos", w="0.5u", l="0.13u", ng=1)
    inverters = ((pcell(lib, "pmos", w="0.3u", l="0.13u", ng=1),
                  pcell(lib, "nmos", w="0.15u", l="0.13u", ng=1), 14.4, "S", "SB"),
                 (pcell(lib, "pmos", w="0.6u", l="0.13u", ng=1),
                  pcell(lib, "nmos", w="0.3u", l="0.13u", ng=1), 16.4, "SB", "KG"))
    strip = pcell(lib, "rhigh", w="0.5u", l="20u")
    width, height = OUTLINE[2], OUTLINE[3]
    vdd_in = NRING[3] - TIE
    spans = {}

    def riser(x, y0, y1, net):
        strap(top, 2, x[0], y0, x[1], y1)
        via_stack(top, 2, 3, x[0], TRACKS[net], x[1], TRACKS[net] + 0.3)
        low, high = spans.get(net, (x[0], x[1]))
        spans[net] = (min(low, x[0]), max(high, x[1]))

    # ---- rings ---------------------------------------------------------------------------------
    substrate_tie_ring(top, *OUTLINE, TIE)
    nwell_tie_ring(top, *NRING, TIE)

    # ---- pull-down on S: XPD5 at the bottom to XPD1, joined end to end on Metal1 ---------------
    units = []
    for k in range(5):
        unit = Placed(top, chain, CHAIN_X, CHAIN_Y + k * CHAIN_P)
        gate_tap(top, unit, +1, gate_pad(top, unit, +1), PDB_X)
        units.append(unit)
    units[0].extend(top, 0, TIE)
    for k in range(4):
        x0, x1 = units[k].strips[1 - k % 2]
        rect(top, METAL[1], x0, units[k].y0, x1, units[k + 1].y1)

    # ---- sense MS and pull-up XPU --------------------------------------------------------------
    ms = Placed(top, sense, 2.7, P_LOW)
    pad = gate_pad(top, ms, -1)
    tap = gate_tap(top, ms, -1, pad, (pad[0] + pad[1]) / 2 - 0.15)
    riser(tap, TRACKS["PB"], P_LOW - 0.25, "PB")
    strip_via(top, ms, 1, P_LOW, P_LOW + 0.3)
    riser(ms.strips[1], TRACKS["S"], P_LOW + 0.3, "S")
    ms.extend(top, 0, vdd_in)

    # XPU's drain sits over XPD1's, so one riser carries S
    s_x = units[-1].strips[1]
    xpu = Placed(top, pullup, s_x[1] - 0.81, P_LOW)
    tap = gate_tap(top, xpu, -1, gate_pad(top, xpu, -1), PDB_X)
    riser(tap, units[0].y1 + 0.25, P_LOW - 0.25, "PDB")
    strip_via(top, units[-1], 1, units[-1].y0, units[-1].y1)
    strip_via(top, xpu, 1, P_LOW, P_LOW + 0.3)
    riser(s_x, units[-1].y0, P_LOW + 0.3, "S")
    xpu.extend(top, 0, vdd_in)

    # ---- inverters S -> SB -> KG, PMOS over NMOS, drains aligned --------------------------------
    for p_cell, n_cell, drain, net_in, net_out in inverters:
        p = Placed(top, p_cell, drain - activ_size(p_cell)[0], P_LOW)
        n = Placed(top, n_cell, drain - activ_size(n_cell)[0], N_TOP - 0.3)
        dogbone(top, n, +1)
        gate_x = drain - 1.6
        gate_tap(top, p, -1, gate_pad(top, p, -1), gate_x)
        tap = gate_tap(top, n, +1, gate_pad(top, n, +1), gate_x)
        riser(tap, N_TOP + 0.25, P_LOW - 0.25, net_in)
        strip_via(top, p, 1, P_LOW, P_LOW + 0.3)
        strip_via(top, n, 1, N_TOP - 0.3, N_TOP)
        riser(p.strips[1], N_TOP - 0.3, P_LOW + 0.3, net_out)
        p.extend(top, 0, vdd_in)
        n.extend(top, 0, TIE)

    # ---- kick MK and its rhigh strip -----------------------------------------------------------
    mk = Placed(top, kicker, 17.3, P_LOW)
    pad = gate_pad(top, mk, -1)
    tap = gate_tap(top, mk, -1, pad, (pad[0] + pad[1]) / 2 - 0.15)
    riser(tap, TRACKS["KG"], P_LOW - 0.25, "KG")
    mk.extend(top, 0, vdd_in)

    top.add(gdstk.Reference(strip, RHIGH_AT))
    head_x = (RHIGH_AT[0] + 0.02, RHIGH_AT[0] + 0.48)
    low_head = (RHIGH_AT[1] - 0.5, RHIGH_AT[1] - 0.15)
    high_head = (RHIGH_AT[1] + 20.15, RHIGH_AT[1] + 20.5)
    via_stack(top, 1, 2, head_x[0], low_head[0], head_x[1], low_head[1])
    via_stack(top, 1, 2, head_x[0], high_head[0], head_x[1], high_head[1])

    # KM: MK's drain up and across to the strip's upper head
    km_x = mk.strips[1]
    strip_via(top, mk, 1, mk.y0, mk.y1)
    strap(top, 2, km_x[0], mk.y0, km_x[1], high_head[1])
    strap(top, 2, km_x[0], high_head[0], head_x[1], high_head[1])

    # ---- tracks and ports ----------------------------------------------------------------------
    spans["PDB"] = (OUTLINE[0], spans["PDB"][1])
    spans["PB"] = (spans["PB"][0], width)
    for net, (x0, x1) in spans.items():
        strap(top, 3, x0, TRACKS[net], x1, TRACKS[net] + 0.3)
    port(top, 3, "PDB", 0.0, TRACKS["PDB"], 1.0, TRACKS["PDB"] + 0.3)
    port(top, 3, "PB", width - 1.0, TRACKS["PB"], width, TRACKS["PB"] + 0.3)
    strap(top, 2, head_x[0], low_head[0], width, low_head[1])
    port(top, 2, "KO", width - 1.0, low_head[0], width, low_head[1])

    via_stack(top, 1, 2, 3.5, vdd_in, 5.0, NRING[3])
    strap(top, 2, 3.5, vdd_in, 5.0, height)
    port(top, 2, "VDD", 3.5, height - 1.0, 5.0, height)
    port(top, 1, "VSS", 0.0, 0.0, 2.0, TIE)
    return top

