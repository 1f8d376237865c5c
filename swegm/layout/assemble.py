# ----------------------------------------------------------------------------
# assemble.py: wells, guard rings, routing and ports of a cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .blocks import TRACK_HALF, VIA1_HALF
from .devices import TAP_HALF
from .floorplan import SHELF_GAP
from .magic import Drawing
from .route import M4_HALF, RISER_HALF, RISER_MIN, VIA2_HALF, VIA3_HALF, route

# ----------------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------------

TAP_MARGIN   = SHELF_GAP // 2   # outline or n-well edge to a tap ring centre line
WELL_GROWTH  = 265          # the kit's n-well past its tap ring centre line
WELL_TO_NMOS = 1500         # n-well edge to nmos outline
RING_METAL   = 150          # half width of the metal1 on a ring
MCON_HALF    = 85
MCON_END     = 400          # corner to the first contact on a ring side
RING_OUTER   = 210          # centre line to the outer implant edge
PORT_END     = 200          # metal4 of a port past the p-tap ring centre line
RAIL_INSET   = 600          # ring centre line to the nearest supply metal4 track


@dataclass
class Summary:
    width:  int
    height: int
    blocks: int
    risers: int
    matched: list = field(default_factory=list)     # rows of matched arrays

    @property
    def area(self):
        return self.width * self.height / 1e6


def grow(box, margin):
    x0, y0, x1, y1 = box
    return x0 - margin, y0 - margin, x1 + margin, y1 + margin


def ring_metal(box):
    x0, y0, x1, y1 = box
    half = RING_METAL
    yield "m1", x0 - half, y0 - half, x1 + half, y0 + half
    yield "m1", x0 - half, y1 - half, x1 + half, y1 + half
    yield "m1", x0 - half, y0 - half, x0 + half, y1 + half
    yield "m1", x1 - half, y0 - half, x1 + half, y1 + half
    yield "mcon", x0 + MCON_END, y0 - MCON_HALF, x1 - MCON_END, y0 + MCON_HALF
    yield "mcon", x0 + MCON_END, y1 - MCON_HALF, x1 - MCON_END, y1 + MCON_HALF
    yield "mcon", x0 - MCON_HALF, y0 + MCON_END, x0 + MCON_HALF, y1 - MCON_END
    yield "mcon", x1 - MCON_HALF, y0 + MCON_END, x1 + MCON_HALF, y1 - MCON_END


def tap_strip(kind, x0, y0, x1, y1, metal=False):
    """A row of tap contacts whose ends merge into the rings or strips they meet."""
    contact, diffusion = ("psc", "psd") if kind == "p" else ("nsc", "nsd")
    yield (diffusion, x0, y0, x1, y1)
    yield (contact, x0, y0, x1, y1)
    yield ("li", x0, y0, x1, y1)
    if metal:
        y = (y0 + y1) // 2
        yield "m1", x0, y - RING_METAL, x1, y + RING_METAL
        yield "mcon", x0 + MCON_END, y - MCON_HALF, x1 - MCON_END, y + MCON_HALF


def stack(x, y):
    """Vias from a ring's metal1 up to a metal4 track."""
    yield "via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF
    yield "m2", x - TRACK_HALF, y - M4_HALF, x + TRACK_HALF, y + M4_HALF
    yield "via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF
    yield "m3", x - RISER_HALF, y - RISER_MIN // 2, x + RISER_HALF, y + RISER_MIN // 2
    yield "via3", x - VIA3_HALF, y - VIA3_HALF, x + VIA3_HALF, y + VIA3_HALF


def assemble(cell, pmos, nmos, ports, pairs, supply="vdd", ground="vss"):
    """Puts the n-well section above the substrate section and wires both."""

    # Wells and rings
    ntap = grow(pmos.box, TAP_MARGIN)
    well = grow(ntap, WELL_GROWTH)
    shift = well[1] - WELL_TO_NMOS - nmos.box[3]
    shift -= shift % 10
    for block in nmos.blocks:
        block.place(block.x0, block.y0 + shift)
        if block.reach:
            block.reach = (block.reach[0] + shift, block.reach[1] + shift)
    lower = (nmos.box[0], nmos.box[1] + shift, nmos.box[2], nmos.box[3] + shift)
    union = (min(well[0], lower[0]), min(well[1], lower[1]),
             max(well[2], lower[2]), max(well[3], lower[3]))
    ptap = grow(union, TAP_MARGIN)
    blocks = pmos.blocks + nmos.blocks

    # Tap strips between shelves, and one between the n-well and the nmos
    strips = [("n", ntap, y) for y in pmos.strips]
    strips += [("p", ptap, y + shift) for y in nmos.strips + [nmos.box[3] + TAP_MARGIN]]
    rects = []
    for kind, ring, y in strips:
        box = (ring[0], y - TAP_HALF, ring[2], y + TAP_HALF)
        rects += list(tap_strip(kind, *box, metal=True))
    for block in blocks:
        kind = "n" if block.kind == "pfet" else "p"
        for box in block.tap_strips():
            rects += list(tap_strip(kind, *box))

    # Routing
    tracks = [track for block in blocks for track in block.tracks]
    bounds = {supply: (ntap[1] + RAIL_INSET, ntap[3] - RAIL_INSET),
              ground: (ptap[1] + RAIL_INSET, ptap[3] - RAIL_INSET)}
    routing = route(tracks, ports, pairs, bounds)
    for x in (ntap[0], ntap[2]):
        routing.extend(supply, x)
    for x in (ptap[0], ptap[2]):
        routing.extend(ground, x)
    for net in ports:
        routing.extend(net, ptap[0] - PORT_END + M4_HALF)
        routing.extend(net, ptap[2] + PORT_END - M4_HALF)

    # Drawing
    drawing = Drawing(cell)
    for block in blocks:
        drawing.instances += list(block.instances())
        drawing.rects += list(block.shapes())
    drawing.rects += rects
    drawing.rects += list(routing.shapes())
    drawing.rings += [("nwell_draw", *ntap), ("subconn_guard_draw", *ptap)]
    drawing.rects += list(ring_metal(ntap)) + list(ring_metal(ptap))
    for x in (ntap[0], ntap[2]):
        drawing.rects += list(stack(x, routing.levels[supply]))
    for x in (ptap[0], ptap[2]):
        drawing.rects += list(stack(x, routing.levels[ground]))
    for net in ports:
        x0 = routing.spans[net][0]
        y = routing.levels[net]
        drawing.labels.append((net, "metal4", x0, y - M4_HALF, x0 + 2 * M4_HALF, y + M4_HALF))

    outer = grow(ptap, RING_OUTER)
    summary = Summary(outer[2] - outer[0], outer[3] - outer[1], len(blocks),
                      len(routing.risers))
    return drawing, summary
