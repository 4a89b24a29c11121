# ================================================================================================
# mirror.py   poibias_mirror layout: four interleaved outputs with their enables
# ================================================================================================
import gdstk

from primitives import (
    ACTIV, GATPOLY, METAL, NW_E, NW_F, NWELL, PAD, PSD, PSD_C, Placed, activ_size, contacts,
    dogbone, gate_pad, gate_tap, gate_via, largest_box, nmos_stack, nwell_tie_ring, pcell, port,
    rect, snap,
    strap, strip_via, substrate_tie_ring, via_stack,
)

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
VSS_Y    = (-2.60, -1.60)   # VSS port on the substrate ring's right side

# Steering lanes, one an output: x from the array's N-well ring, y up from the switches' Activ
LANE      = 5.60
XS_X      = 0.55     # XS, then XD one PAIR_GAP beyond it
PAIR_GAP  = 0.40
SPINE     = (3.05, 3.65)     # N-well tie bar on VDD between the switches and the drivers
P_X       = 3.95     # driver PMOS
NW_X      = 7.25     # N-well edge
RISER     = (6.95, 7.25)     # EX and EN risers on Metal2
N_X       = 7.65     # driver NMOS
RING_GAP  = 0.60     # widest NMOS to the Dk capacitor, and the capacitor to the substrate ring
JOGS      = (0.60, 1.60)     # outer and inner lanes' D jogs, right of the last column

# Wire bands in a lane
D_BAND    = (1.75, 2.25)
IOUT_BAND = (1.00, 1.50)
VSS_BAND  = (0.80, 1.30)
EN_BAND   = (3.20, 3.50)

# Kit devices (kind, w, l): the switches, then the gate drivers by row, bottom up, with the Activ
# top of each row in its lane. A stack (w, lengths) is NMOS in series, the first length at the
# driver's output.
SWITCH    = ("pmos", "4u", "0.13u")
DRIVERS   = (("S", 0.3, ("pmos", "0.15u", "2u"), ("nmos", "0.15u", "0.13u")),
             ("X", 2.5, ("pmos", "1u", "0.5u"), ("stack", 0.15, (1.65, 0.13))),
             ("B", 4.0, ("pmos", "0.15u", "2u"), ("stack", 0.15, (0.45, 0.45))))
CAPACITOR = ("nmos", "8u", "4u", 2)     # Dk to VSS, two fingers of 4 um to fit the lane
DISCHARGE = ("nmos", "0.15u", "1u")     # Dk to VSS on PDI, left of the capacitor's D contact


def kit(lib, device):
    if device[0] == "stack":
        return nmos_stack(lib, *device[1:])
    kind, w, l, *fingers = device
    return pcell(lib, kind, w=w, l=l, ng=fingers[0] if fingers else 1)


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
    widest = max(activ_size(kit(lib, row[3]))[0] for row in DRIVERS)
    right = ntie[2] + N_X + widest + activ_size(kit(lib, CAPACITOR))[0] + 2 * RING_GAP + PTIE_W
    outline = (ntie[0] - grow, ntie[1] - grow, right, ntie[3] + grow)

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

    # Steering N-well: tie bars from the array's ring round the switches, the right one on to the
    # drivers' PMOS as their VDD
    x = ntie[2]
    spine = (x + SPINE[0], x + SPINE[1])
    for box in ((x, ntie[1], spine[1], ntie[1] + ntie_w), (x, ntie[3] - ntie_w, spine[1], ntie[3]),
                (spine[0], ntie[1], spine[1], ntie[3])):
        rect(top, ACTIV, *box)
        rect(top, METAL[1], *box)
    contacts(top, x + 0.2, ntie[1], spine[0] - 0.2, ntie[1] + ntie_w)
    contacts(top, x + 0.2, ntie[3] - ntie_w, spine[0] - 0.2, ntie[3])
    contacts(top, spine[0], ntie[1], spine[1], ntie[3])
    rect(top, NWELL, x, ntie[1] - NW_E, x + NW_X, ntie[3] + NW_E)

    # Output tracks down or up to their lanes, then the lanes. The outer lanes' jogs sit left of
    # the inner lanes', so that no inner lane's D run crosses them.
    middle = UNIT_W + CHANNEL / 2
    half = activ_size(kit(lib, SWITCH))[1] / 2
    taps = []
    for k, track in enumerate(tracks):
        lane_y = middle - half + (k - 1.5) * LANE
        jog = x_last + JOGS[min(k, 3 - k)]
        strap(top, 3, pitch, track, jog + TRACK, track + TRACK)
        strap(top, 3, jog, min(track, lane_y + D_BAND[0]), jog + TRACK,
              max(track + TRACK, lane_y + D_BAND[1]))
        taps.append(draw_lane(top, lib, k, x, lane_y, outline[2], jog))

    # Ports
    via_stack(top, 2, 3, PB_X[0], middle - 0.25, PB_X[1], middle + 0.25)
    strap(top, 3, outline[0], middle - 0.25, PB_X[1], middle + 0.25)
    port(top, 3, "PB", outline[0], middle - 0.25, outline[0] + 1.0, middle + 0.25)
    port(top, 2, "VDD", x0, y1 - 1.0, x0 + 1.0, y1)
    via_stack(top, 1, 2, outline[2] - PTIE_W, VSS_Y[0], outline[2], VSS_Y[1])
    port(top, 2, "VSS", outline[2] - PTIE_W, VSS_Y[0], outline[2], VSS_Y[1])

    # PDI on Metal5 over the four discharge gates, down to the lower edge. Metal5 is free over the
    # whole strip, so the line crosses the lanes' bands without a jog.
    line = taps[0][:2]
    strap(top, 5, line[0], outline[1], line[1], taps[-1][2])
    port(top, 5, "PDI", line[0], outline[1], line[1], outline[1] + 1.0)
    return top


def draw_lane(top, lib, k, x, y, right, jog):
    """Output k's two switches, three gate drivers, Dk capacitor and discharge NMOS, from the
    array's N-well ring at x to the outline at right. y is the switches' Activ bottom. Returns the
    discharge gate's Metal5 via as x0, x1 and its upper edge."""
    switch = kit(lib, SWITCH)
    xs = Placed(top, switch, x + XS_X, y)
    xd = Placed(top, switch, xs.x1 + PAIR_GAP, y)
    rect(top, PSD, xs.x0 - PSD_C, y - 0.3, xd.x1 + PSD_C, xd.y1 + 0.3)
    ring = right - PTIE_W
    capacitor = kit(lib, CAPACITOR)
    cap = Placed(top, capacitor, ring - RING_GAP - activ_size(capacitor)[0], y)
    pad = gate_pad(top, cap, +1)

    # Dk from its jog onto the inner strips and on to the capacitor's gate, IOUTk out on Metal4,
    # the dump's drain to the ring
    y0, y1 = y + D_BAND[0], y + D_BAND[1]
    strap(top, 3, jog, y0, pad[0] + 0.5, y1)
    via_stack(top, 1, 3, xs.strips[1][0], y0, xd.strips[0][1], y1)
    via_stack(top, 1, 3, pad[0], cap.y1 + 0.25, pad[0] + 0.5, cap.y1 + 0.55)
    strap(top, 3, pad[0], y0, pad[0] + 0.5, cap.y1 + 0.55)
    y0, y1 = y + IOUT_BAND[0], y + IOUT_BAND[1]
    via_stack(top, 1, 4, xs.strips[0][0], y0, xs.strips[0][1], y1)
    strap(top, 4, xs.strips[0][0], y0, right, y1)
    port(top, 4, f"IOUT{k}", right - 1.0, y0, right, y1)
    y0, y1 = y + VSS_BAND[0], y + VSS_BAND[1]
    via_stack(top, 1, 3, xd.strips[1][0], y0, xd.strips[1][1], y1)
    strap(top, 3, xd.strips[1][0], y0, right, y1)
    via_stack(top, 1, 3, ring, y0, right, y1)

    # Switch gates tapped in line with XD's drain strip, XS's above the pair and XD's below
    tap = xd.strips[1][0]
    eb = gate_tap(top, xs, +1, gate_pad(top, xs, +1), tap)
    es = gate_tap(top, xd, -1, gate_pad(top, xd, -1), tap)

    # Drivers: PMOS and NMOS on one row, gates and outputs joined across the N-well edge. The
    # NMOS sources run to the ring across the capacitor, whose strips they tie to VSS.
    rows = {}
    for name, high, p_device, n_device in DRIVERS:
        units = []
        for device, left in ((p_device, x + P_X), (n_device, x + N_X)):
            cell = kit(lib, device)
            unit = Placed(top, cell, left, y + high - activ_size(cell)[1])
            dogbone(top, unit, +1)
            units.append((unit, gate_pad(top, unit, +1)))
        (p, p_pad), (n, n_pad) = units
        edge = y + high
        rect(top, METAL[1], p_pad[0], edge + PAD[0], n_pad[1], edge + PAD[1])
        rect(top, METAL[1], p.strips[1][0], edge - 0.3, n.strips[0][1], edge)
        rect(top, METAL[1], x + SPINE[1], p.y0, p.strips[0][1], p.y1)
        rect(top, METAL[1], n.strips[1][0], n.y0, ring, n.y1)
        rows[name] = (p, edge)

    # EB from B's output to XS's gate, ES from S's output to XD's gate
    p, edge = rows["B"]
    strip_via(top, p, 1, edge - 0.3, edge)
    strap(top, 2, eb[0], edge - 0.3, p.strips[1][1], edge)
    strap(top, 2, eb[0], edge - 0.3, eb[1], xs.y1 + 0.55)
    p, edge = rows["S"]
    strip_via(top, p, 1, edge - 0.3, edge)
    strap(top, 2, es[0], edge - 0.3, p.strips[1][1], edge)
    strap(top, 2, es[0], xd.y0 - 0.55, es[1], edge)

    # EX from X's output down to S's gates, ENk from the edge to X's and B's gates
    r0, r1 = x + RISER[0], x + RISER[1]
    s, mid, b = (rows[name][1] for name in ("S", "X", "B"))
    for y0, y1 in ((s + 0.25, s + 0.55), (mid - 0.3, mid), (mid + 0.25, mid + 0.55),
                   (b + 0.25, b + 0.55)):
        via_stack(top, 1, 2, r0, y0, r1, y1)
    strap(top, 2, r0, s + 0.25, r1, mid)
    strap(top, 2, r0, mid + 0.25, r1, b + 0.55)
    y0, y1 = y + EN_BAND[0], y + EN_BAND[1]
    strap(top, 2, r0, y0, right, y1)
    port(top, 2, f"EN{k}", right - 1.0, y0, right, y1)

    # Discharge: XKk in line with the D contact, source down onto B's source run, drain across to
    # the contact, gate up to Metal5
    discharge = kit(lib, DISCHARGE)
    xk = Placed(top, discharge, cap.x0 - activ_size(discharge)[0], cap.y1 + 0.25)
    dogbone(top, xk, +1)
    xk.extend(top, 0, rows["B"][1] - 0.3)
    rect(top, METAL[1], xk.strips[1][0], xk.y0, pad[0], xk.y1)
    gate = gate_pad(top, xk, +1)
    gate_via(top, xk, +1, gate, top_metal=5)
    middle = (gate[0] + gate[1]) / 2
    return snap(middle - 0.25), snap(middle + 0.25), xk.y1 + 0.55
