# ================================================================================================
# top.py   poibias top cell: five leaves, their wires and pins
# ================================================================================================
import gdstk

from core import draw_core
from kick import draw_kick
from mirror import draw_mirror
from pd import draw_pd
from primitives import METAL, PIN, TEXT, port, rect, snap, via_stack
from rdy import draw_rdy

# ---- floorplan (um) ----------------------------------------------------------------------------
EDGE      = 1.0     # left column to the left edge
RIGHT     = 1.5     # detector to the right edge, room for the RDY via
LOW       = 4.5     # bottom row above the lower edge: VSS strap over the TG runs, then PDI, PDB
ROW_GAP   = 1.0     # mirror to core
HIGH      = 1.5     # tallest leaf to the VDD strap
STRAP     = 2.0     # VDD and VSS straps on Metal5
SIGNAL    = 0.5     # channel tracks on Metal3
SUPPLY    = 1.0
SPACE     = 0.5     # track to track, and leaf outline to the nearest track

# Channel tracks, left to right: A between the left and middle columns, B beside the detector.
# The supply tracks in A sit between PB, NBG and the PD and trim lines to keep their coupling low.
# TG4 comes first so that each gate's Metal3 tap from the PD buffer passes over the ends of the
# tracks to its left.
TRIM      = tuple(f"TRIM{k}" for k in range(5))
GATED     = tuple(f"TG{k}" for k in range(5))
CHANNEL_A = GATED[::-1] + ("PDI", "PDB", "VDD", "PB", "VSS", "NBG")
CHANNEL_B = ("IOUT0", "IOUT1", "IOUT2", "IOUT3", "EN0", "EN1", "EN2", "EN3", "VSS", "NBG", "PB",
             "VDD")

# Metal4 runs below the bottom row and above the PD buffer, lower edges
LOW_RUNS  = {"PDI": 2.6, "PDB": 3.4}
HIGH_RUNS = {"PDB": 0.4, "PDI": 1.1}
RUN       = 0.3

# Metal2 runs under the VSS strap, lower edges
TG_RUNS   = {net: snap(0.4 + 0.6 * k) for k, net in enumerate(GATED)}

# TRIM pins on the left edge, TRIM0 highest, upper edges this far below the PD buffer
TRIM_PINS = {net: snap(2.0 + 1.0 * k) for k, net in enumerate(TRIM)}


class Leaf:
    """A leaf placed by the lower left corner of its outline, its ports read from its labels."""

    def __init__(self, top, cell, x, y):
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.cell = cell
        self.dx, self.dy = snap(x - x0), snap(y - y0)
        self.left, self.bottom = snap(x), snap(y)
        self.right, self.top = snap(x1 + self.dx), snap(y1 + self.dy)
        top.add(gdstk.Reference(cell, (self.dx, self.dy)))

    def port(self, name):
        """(metal, x0, y0, x1, y1) of the pin shape under the leaf's own label."""
        layers = {layer: metal for metal, (layer, _) in METAL.items()}
        for label in self.cell.labels:
            if label.text != name or label.texttype != TEXT:
                continue
            for shape in self.cell.polygons:
                if (shape.layer, shape.datatype) == (label.layer, PIN) and \
                        shape.contain(label.origin):
                    (x0, y0), (x1, y1) = shape.bounding_box()
                    return (layers[label.layer], snap(x0 + self.dx), snap(y0 + self.dy),
                            snap(x1 + self.dx), snap(y1 + self.dy))
        raise KeyError(f"{self.cell.name} has no port {name}")

    def outer(self, layer):
        """Lowest x of the leaf's shapes on one layer (its substrate ring on Metal1)."""
        return snap(min(p.bounding_box()[0][0] for p in self.cell.get_polygons(
            layer=layer[0], datatype=layer[1])) + self.dx)


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return snap(x1 - x0), snap(y1 - y0)


class Channel:
    """Vertical Metal3 tracks, each drawn over the span of its taps once all are made."""

    def __init__(self, x, nets):
        self.tracks, self.reach = {}, {}
        for net in nets:
            width = SUPPLY if net in ("VDD", "VSS") else SIGNAL
            self.tracks[net] = (snap(x), snap(x + width))
            self.reach[net] = []
            x += width + SPACE
        self.right = snap(x - SPACE)

    def via(self, top, net, metal, y0, y1):
        x0, x1 = self.tracks[net]
        via_stack(top, min(metal, 3), max(metal, 3), x0, y0, x1, y1)
        self.reach[net] += [y0, y1]

    def tap(self, top, net, metal, y0, y1, x):
        """A horizontal run on `metal` from x to the track, joined to it by a via stack."""
        x0, x1 = self.tracks[net]
        rect(top, METAL[metal], x, y0, x0 if x < x0 else x1, y1)
        self.via(top, net, metal, y0, y1)

    def draw(self, top):
        for net, (x0, x1) in self.tracks.items():
            rect(top, METAL[3], x0, min(self.reach[net]), x1, max(self.reach[net]))


def lift(top, port_box, metal):
    """Via stack on a port shape up to `metal`; returns the port's box."""
    bottom, x0, y0, x1, y1 = port_box
    via_stack(top, bottom, metal, x0, y0, x1, y1)
    return x0, y0, x1, y1


# ---- nets ---------------------------------------------------------------------------------------

def wire_bias(top, leaves, a, b):
    """NBG (with the core's NBD and the kick's KO) and PB from every leaf to both channels."""
    core, kick, pd, mirror, rdy = (leaves[k] for k in ("core", "kick", "pd", "mirror", "rdy"))

    for net in ("NBG", "PB"):
        x0, y0, _, y1 = lift(top, pd.port(net), 4)
        a.tap(top, net, 4, y0, y1, x0)
        _, y0, x1, y1 = rdy.port(net)[1:]
        b.tap(top, net, 2, y0, y1, x1)

        # Across the core from channel to channel, down onto its port
        x0, y0, x1, y1 = lift(top, core.port(net), 4)
        a.tap(top, net, 4, y0, y1, x1)
        b.tap(top, net, 4, y0, y1, x0)

    _, y0, x1, y1 = lift(top, core.port("NBD"), 4)
    a.tap(top, "NBG", 4, y0, y1, x1)
    x0, y0, _, y1 = kick.port("KO")[1:]
    a.tap(top, "NBG", 2, y0, y1, x0)

    x0, y0, _, y1 = lift(top, kick.port("PB"), 4)
    a.tap(top, "PB", 4, y0, y1, x0)
    _, y0, x1, y1 = lift(top, mirror.port("PB"), 4)
    a.tap(top, "PB", 4, y0, y1, x1)


def wire_power_down(top, leaves, a):
    """PDI and PDB from the PD buffer's upper edge down channel A and under the bottom row to the
    detector's lower edge. PDI also enters the mirror, PDB the kick and the core."""
    core, kick, pd, mirror, rdy = (leaves[k] for k in ("core", "kick", "pd", "mirror", "rdy"))
    for net in ("PDI", "PDB"):
        x0, y0, x1, _ = pd.port(net)[1:]
        high = snap(pd.top + HIGH_RUNS[net])
        rect(top, METAL[4], x0, y0, x1, high + RUN)
        a.tap(top, net, 4, high, high + RUN, x0)

        low = LOW_RUNS[net]
        x0, _, x1, y1 = rdy.port(net)[1:]
        rect(top, METAL[3], x0, low, x1, y1)
        via_stack(top, 3, 4, x0, low, x1, low + RUN)
        a.tap(top, net, 4, low, low + RUN, x1)

    x0, y0, _, y1 = lift(top, kick.port("PDB"), 4)
    a.tap(top, "PDB", 4, y0, y1, x0)
    _, y0, x1, y1 = lift(top, core.port("PDB"), 4)
    a.tap(top, "PDB", 4, y0, y1, x1)

    # Mirror PDI straight down on Metal5 onto the run below it
    _, x0, _, x1, y1 = mirror.port("PDI")
    low = LOW_RUNS["PDI"]
    rect(top, METAL[5], x0, low, x1, y1)
    via_stack(top, 4, 5, x0, low, x1, low + RUN)


def wire_trim(top, leaves, a):
    """TRIM0 to TRIM4 from their pins into the PD buffer's lower edge. TG0 to TG4 from its right
    edge down channel A to the core's left edge, then under the bottom row to the detector's lower
    edge."""
    core, pd, rdy = leaves["core"], leaves["pd"], leaves["rdy"]

    # Pins on the left edge, each an L on Metal3 up into the buffer. TRIM0 is the leftmost port
    # and turns highest, so that no L crosses another.
    for net in TRIM:
        x0, y0, x1, _ = pd.port(net)[1:]
        low = snap(pd.bottom - TRIM_PINS[net] - SIGNAL)
        rect(top, METAL[3], x0, low, x1, y0)
        rect(top, METAL[3], 0.0, low, x1, low + SIGNAL)
        port(top, 3, net, 0.0, low, 1.0, low + SIGNAL)

    for net in GATED:
        _, y0, x1, y1 = pd.port(net)[1:]
        a.tap(top, net, 3, y0, y1, x1)

        x0, y0, _, y1 = core.port(f"TRIM{net[-1]}")[1:]
        a.tap(top, net, 2, y0, y1, x0)

        low = TG_RUNS[net]
        x0, y0, x1, _ = rdy.port(f"TRIM{net[-1]}")[1:]
        rect(top, METAL[3], x0, low, x1, y0)
        via_stack(top, 2, 3, x0, low, x1, low + RUN)
        a.tap(top, net, 2, low, low + RUN, x1)


def wire_supplies(top, leaves, a, b, vss, vdd):
    """Every leaf's VDD and VSS to the straps, straight where a leaf faces one, else by a track."""
    core, kick, pd, mirror, rdy = (leaves[k] for k in ("core", "kick", "pd", "mirror", "rdy"))
    inset = 0.3

    def to_strap(metal, x0, x1, y, strap):
        rect(top, METAL[metal], x0, min(y, strap[0] + inset), x1, max(y, strap[1] - inset))
        via_stack(top, metal, 5, x0, strap[0] + inset, x1, strap[1] - inset)

    # Straight up or down
    _, x0, y0, x1, _ = pd.port("VDD")
    to_strap(2, x0, x1, y0, vdd)
    _, x0, _, x1, y1 = kick.port("VSS")
    to_strap(1, x0, x1, y1, vss)

    # Core VDD: a stack on its port, the N-well ring's upper corner, and a Metal3 riser
    x0, y0, x1, y1 = lift(top, core.port("VDD"), 3)
    to_strap(3, x0, x1, y0, vdd)

    # Tracks into the straps
    for channel in (a, b):
        channel.via(top, "VSS", 5, vss[0] + inset, vss[1] - inset)
        channel.via(top, "VDD", 5, vdd[0] + inset, vdd[1] - inset)

    # Kick and mirror VDD: one Metal2 run above the kick into the mirror's VDD strap
    _, x0, y0, x1, _ = kick.port("VDD")
    _, _, low, right, high = mirror.port("VDD")
    assert low > kick.top, "mirror VDD port below the kick's upper edge"
    rect(top, METAL[2], x0, y0, x1, high)
    rect(top, METAL[2], x0, low, right, high)
    a.via(top, "VDD", 2, low, high)

    # PD buffer VSS: down out of its corner, then along under it
    _, x0, y0, x1, y1 = pd.port("VSS")
    pad = (snap(pd.bottom - 1.2), snap(pd.bottom - 0.6))
    rect(top, METAL[1], x0, pad[0], x1, y1)
    via_stack(top, 1, 2, x0, pad[0], x1, pad[1])
    a.tap(top, "VSS", 2, pad[0], pad[1], x0)

    # Core VSS from its port at the substrate ring's corner, and the mirror's substrate ring from
    # both sides
    _, x0, y0, _, y1 = core.port("VSS")
    via_stack(top, 1, 2, x0, y0, x0 + 1.0, y1)
    a.tap(top, "VSS", 2, y0, y1, x0 + 1.0)
    ring = mirror.outer(METAL[1])
    a.tap(top, "VSS", 1, snap(mirror.bottom + 3.0), snap(mirror.bottom + 4.0), ring + 0.3)
    _, _, y0, x1, y1 = mirror.port("VSS")
    b.tap(top, "VSS", 2, y0, y1, x1)

    # Detector: both ports on its left edge
    for net in ("VDD", "VSS"):
        _, _, y0, x1, y1 = rdy.port(net)
        b.tap(top, net, 2, y0, y1, x1)


def wire_pins(top, leaves, b, width):
    """PD on the left edge, IOUT0 to IOUT3 and EN0 to EN3 on the lower edge, RDY on the right
    edge."""
    pd, mirror, rdy = leaves["pd"], leaves["mirror"], leaves["rdy"]
    half = 0.25

    _, _, y0, x1, y1 = pd.port("PD")
    rect(top, METAL[3], 0.0, y0, x1, y1)
    middle = snap((y0 + y1) / 2)
    port(top, 3, "PD", 0.0, middle - half, 1.0, middle + half)

    for net in [f"IOUT{k}" for k in range(4)] + [f"EN{k}" for k in range(4)]:
        x0, y0, _, y1 = lift(top, mirror.port(net), 4)
        b.tap(top, net, 4, y0, y1, x0)
        b.reach[net].append(0.0)
        x0, x1 = b.tracks[net]
        port(top, 3, net, x0, 0.0, x1, 1.0)

    _, x0, y0, _, y1 = rdy.port("RDY")
    middle = snap((y0 + y1) / 2)
    rect(top, METAL[2], x0, y0, width, y1)
    via_stack(top, 2, 3, width - 1.0, middle - half, width, middle + half)
    port(top, 3, "RDY", width - 1.0, middle - half, width, middle + half)


# ---- top cell -----------------------------------------------------------------------------------

def draw_top(lib):
    cells = {"core": draw_core(lib), "mirror": draw_mirror(lib), "kick": draw_kick(lib),
             "pd": draw_pd(lib), "rdy": draw_rdy(lib)}
    top = lib.new_cell("poibias")

    # Left column kick under PD buffer, middle column core over mirror, then the detector. The
    # core sits at the mirror's right end, next to the detector.
    leaves = {"kick": Leaf(top, cells["kick"], EDGE, LOW)}
    a = Channel(leaves["kick"].right + SPACE, CHANNEL_A)
    leaves["mirror"] = Leaf(top, cells["mirror"], a.right + SPACE, LOW)
    width, height = size(cells["core"])
    leaves["core"] = Leaf(top, cells["core"], leaves["mirror"].right - width,
                          leaves["mirror"].top + ROW_GAP)
    width, height = size(cells["pd"])
    leaves["pd"] = Leaf(top, cells["pd"], leaves["kick"].right - width,
                        leaves["core"].top - height)
    b = Channel(leaves["mirror"].right + SPACE, CHANNEL_B)
    leaves["rdy"] = Leaf(top, cells["rdy"], b.right + SPACE, LOW)

    width = snap(leaves["rdy"].right + RIGHT)
    ceiling = max(leaf.top for leaf in leaves.values())
    vss = (0.0, STRAP)
    vdd = (snap(ceiling + HIGH), snap(ceiling + HIGH + STRAP))

    wire_bias(top, leaves, a, b)
    wire_power_down(top, leaves, a)
    wire_trim(top, leaves, a)
    wire_supplies(top, leaves, a, b, vss, vdd)
    wire_pins(top, leaves, b, width)
    a.draw(top)
    b.draw(top)

    port(top, 5, "VSS", 0.0, vss[0], width, vss[1])
    port(top, 5, "VDD", 0.0, vdd[0], width, vdd[1])
    return top
