# ================================================================================================
# mirror.py   poibias_mirror layout: four interleaved outputs of gain 2
# ================================================================================================
import gdstk

from primitives import (
    ACTIV, GATPOLY, METAL, NW_E, NW_F, PSD, PSD_C, contacts, largest_box, nwell_tie_ring, pcell,
    port, rect, strap, substrate_tie_ring, via_stack,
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
