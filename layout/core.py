# ================================================================================================
# core.py   poibias_core layout: K = 4 core, trimmed R and cap_cmim
# ================================================================================================
import gdstk

from primitives import (
    METAL, NWELL, PSD, PSD_C, Placed, TOPMETAL1, TOPVIA1, gate_pad, gate_to_strip, gate_via,
    nwell_tie_ring, pcell, port, rect, strap, strip_via, substrate_tie_ring, tie_bar, via_stack,
)

TIE       = 0.6     # tie ring and bar width
N_PITCH   = 3.48    # matched NMOS row, W 4 / L 2 units
P_PITCH   = 5.68    # PMOS row, W 8 / L 4 units
R_PITCH   = 2.0     # rppd strips
S_PITCH   = 2.84    # trim switches, W 40 / L 0.13 in four fingers
TRACK     = 0.6     # trim gate tracks

# Matched NMOS row, left to right: (name, left strip, right strip, gate)
N_ROW = (("NDL", "VSS", "VSS", "VSS"), ("N2A", "NS2", "ND2", "NBG"), ("N2B", "NS2", "ND2", "NBG"),
         ("N1", "VSS", "NBD", "NBD"), ("N2C", "ND2", "NS2", "NBG"), ("N2D", "ND2", "NS2", "NBG"),
         ("NDR", "VSS", "VSS", "VSS"))
# PMOS row: P1 about P2, PCB in the centre
P_ROW = (("PDL", "VDD", "VDD", "VDD"), ("P1A", "VDD", "NBD", "PB"), ("P2A", "VDD", "PB", "PB"),
         ("PCB", "VDD", "NCB", "PB"), ("P2B", "PB", "VDD", "PB"), ("P1B", "NBD", "VDD", "PB"),
         ("PDR", "VDD", "VDD", "VDD"))
# rppd strips, left to right, with their lengths: the trim segments from the VSS end up, then R's
# fixed part. RA's lower end is NS2
R_ROW = (("RDL", 8), ("RT0B", 0.75), ("RT0A", 0.5), ("RT1", 0.53), ("RT2", 1.24), ("RT3", 2.65),
         ("RT4", 5.47), ("RD", 2.92), ("RC", 8), ("RB", 8), ("RA", 8), ("RDR", 8))
# Trim switches, left to right: (name, even strips, odd strips, gate)
S_ROW = (("S0", "VSS", "NT0", "TRIM0"), ("S1", "NT0", "NT1", "TRIM1"),
         ("S2", "NT1", "NT2", "TRIM2"), ("S3", "NT2", "NT3", "TRIM3"),
         ("S4", "NT3", "NT4", "TRIM4"))


def draw_core(lib):
    top = lib.new_cell("poibias_core")
    nunit = pcell(lib, "nmos", w="4u", l="2u", ng=1)
    punit = pcell(lib, "pmos", w="8u", l="4u", ng=1)
    cascode = pcell(lib, "nmos", w="16u", l="0.5u", ng=4)
    start = pcell(lib, "nmos", w="4u", l="0.5u", ng=1)
    footer = pcell(lib, "nmos", w="4u", l="0.13u", ng=1)
    bias = pcell(lib, "nmos", w="1u", l="4u", ng=1)
    switch = pcell(lib, "nmos", w="40u", l="0.13u", ng=4)
    cap = pcell(lib, "cmim", w="30u", l="30u")

    # ---- substrate ring with a cross bar between the two NMOS rows -----------------------------
    ring = (-25.9, 0.4, 39.76, 15.6)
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

    # ---- rppd strips, lower heads in one line --------------------------------------------------
    r_x, r_y = -9.8, 3.15
    heads, upper = {}, {}
    for k, (name, length) in enumerate(R_ROW):
        left = r_x + k * R_PITCH
        top.add(gdstk.Reference(pcell(lib, "rppd", w="1u", l=f"{length:g}u"), (left, r_y)))
        heads[name] = (left + 0.02, left + 0.98)
        upper[name] = (r_y + length + 0.13, r_y + length + 0.43)
    low_head, high_head = (r_y - 0.43, r_y - 0.13), upper["RA"]

    def join(a, b, head):
        rect(top, METAL[1], heads[a][0], head[0], heads[b][1], head[1])

    def carry(name, y):
        rect(top, METAL[1], heads[name][0], upper[name][0], heads[name][1], y)

    carry("RD", high_head[1])
    join("RD", "RC", high_head)
    join("RC", "RB", low_head)
    join("RB", "RA", high_head)

    # Trim segments
    join("RT4", "RD", low_head)
    carry("RT3", upper["RT4"][1])
    join("RT3", "RT4", upper["RT4"])
    join("RT2", "RT3", low_head)
    carry("RT1", upper["RT2"][1])
    join("RT1", "RT2", upper["RT2"])
    join("RT0B", "RT1", low_head)
    for name in ("RT0A", "RT0B"):
        carry(name, vss_high)

    for name in ("RDL", "RDR"):
        rect(top, METAL[1], heads[name][0], vss_low, heads[name][1], low_head[1])
        rect(top, METAL[1], heads[name][0], high_head[0], heads[name][1], vss_high)

    # NS2: one wide Metal2 track from the N2 sources straight onto RA's lower head
    rect(top, METAL[1], heads["RA"][0], low_head[0] - 0.42, heads["RA"][1], low_head[1])
    via_stack(top, 1, 2, heads["RA"][0], low_head[0] - 0.42, heads["RA"][1], low_head[1])
    strap(top, 2, heads["RA"][0], tracks["NS2"][0], max(x1 for _, x1 in ends["NS2"]),
          tracks["NS2"][1])
    strap(top, 2, min(x0 for x0, _ in ends["ND2"]), nd2_low[0],
          max(x1 for _, x1 in ends["ND2"]), nd2_low[1])

    # ---- trim switches left of the strips ------------------------------------------------------
    # Each node leaves its joint on a Metal1 riser in the gap right of one strip and runs left to
    # the switches on its own Metal2 track: (strip, riser foot, track)
    nodes = {"NT0": ("RT0A", low_head[0], 6.2),
             "NT1": ("RT1", upper["RT2"][0], upper["RT2"][0]),
             "NT2": ("RT2", low_head[0], 7.5),
             "NT3": ("RT3", upper["RT4"][0], upper["RT4"][0]),
             "NT4": ("RT4", low_head[0], 10.0)}
    node_x = {}
    for net, (name, foot, y) in nodes.items():
        middle = (heads[name][0] + heads[name][1] + R_PITCH) / 2
        rect(top, METAL[1], middle - 0.15, foot, middle + 0.15, y + 0.3)
        via_stack(top, 1, 2, middle - 0.15, y, middle + 0.15, y + 0.3)
        node_x[net] = [middle + 0.15]

    # The gates leave on a staircase of Metal2 tracks, the leftmost switch's highest, so that no
    # track crosses another switch's stub on its way to the left edge.
    edge = ring[0] - PSD_C
    trim_tracks = {}
    for k, (name, even, odd, gate) in enumerate(S_ROW):
        unit = Placed(top, switch, -24.3 + k * S_PITCH, 4.25)
        pad = gate_pad(top, unit, -1)
        gate_via(top, unit, -1, pad)
        middle = (pad[0] + pad[1]) / 2
        track = (3.7 - k * TRACK, 4.0 - k * TRACK)
        strap(top, 2, middle - 0.15, track[0], middle + 0.15, unit.y0 - 0.25)
        strap(top, 2, edge, track[0], middle + 0.15, track[1])
        trim_tracks[gate] = track
        for index in range(len(unit.strips)):
            net = odd if index % 2 else even
            if net == "VSS":
                unit.extend(top, index, vss_high)
            else:
                y = nodes[net][2]
                strip_via(top, unit, index, y, y + 0.3)
                node_x[net].append(unit.strips[index][0])
    for net, xs in node_x.items():
        y = nodes[net][2]
        strap(top, 2, min(xs), y, max(xs), y + 0.3)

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
    for gate, (y0, y1) in trim_tracks.items():
        port(top, 2, gate, edge, y0, edge + 1.0, y1)
    return top
