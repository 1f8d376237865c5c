# ----------------------------------------------------------------------------
# guard_ring.py: tap guard rings of a cell, checked on GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit GDS layers
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

# Each contact is grown by half of this along the ring, so a longer stretch of
# ring without a contact leaves the contacts open.
CONTACT_GAP = 1.0           # um

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardRingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

def load(path, cell):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GuardRingError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).partition(", in file")[0].removesuffix(" in Layout.read")
        raise GuardRingError(f"{path}: unreadable GDS, {reason}") from None
    top = layout.cell(cell)
    if top is None:
        raise GuardRingError(f"{path} has no cell {cell}")
    return layout, top


def shapes(layout, top, layer):
    """One layer of the flattened cell, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def name(layer):
    return f"{layer[0]}/{layer[1]}"


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def enclosed(polygon):
    """Area inside the holes of one merged polygon."""
    hull = db.Polygon(list(polygon.each_point_hull()))
    return db.Region(hull) - db.Region(polygon)


# A ring is one merged polygon whose holes hold every device. Tap strips across
# the cell join the ring and only split its inside into more holes.
def closed(layer, devices):
    """The polygon of layer whose holes hold every device, else the devices left out."""
    outside = devices
    for polygon in layer.each():
        if not polygon.holes():
            continue
        left = devices.not_inside(enclosed(polygon))
        if left.is_empty():
            return db.Region(polygon), None
        if left.count() < outside.count():
            outside = left
    return None, outside


def check_ring(layout, top, kind, implant, devices):
    """Tap, li and met1 each close around the devices, with contacts all along."""
    dbu = layout.dbu

    def layer(kit_layer):
        return shapes(layout, top, kit_layer)

    def ring(region, what, fault="does not close around every device"):
        if region.is_empty():
            raise GuardRingError(f"{kind} ring: no {what}")
        polygon, outside = closed(region, devices)
        if polygon is None:
            centre = next(outside.each()).bbox().center()
            raise GuardRingError(f"{kind} ring: {what} {fault}, {outside.count()} of "
                                 f"{devices.count()} diff and poly shapes outside, one at "
                                 f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um")
        return polygon

    tap = ring(layer(TAP) & layer(implant), f"tap {name(TAP)} in {name(implant)}")
    li = ring(layer(LI).overlapping(tap), f"li {name(LI)} on the tap")
    metal = ring(layer(MET1).overlapping(li), f"met1 {name(MET1)} on the li")

    grow = round(CONTACT_GAP / 2 / dbu)
    for label, cut, lower, upper in (("licon", LICON, tap, li), ("mcon", MCON, li, metal)):
        band = (layer(cut).sized(grow) & lower & upper).merged()
        ring(band, f"{label} {name(cut)} on the ring", f"leaves a gap over {CONTACT_GAP:g} um")
    return f"{kind} ring closed on tap, li and met1 around {devices.count()} diff and poly shapes"


def check(path, cell):
    """Checks the p-tap ring around the cell and the n-tap ring in its n-well."""
    layout, top = load(path, cell)
    devices = (shapes(layout, top, DIFF) + shapes(layout, top, POLY)).merged()
    if devices.is_empty():
        raise GuardRingError(f"no devices on diff {name(DIFF)} or poly {name(POLY)}")
    results = [check_ring(layout, top, "p-tap", PSDM, devices)]

    well = devices.interacting(shapes(layout, top, NWELL))
    if not well.is_empty():
        results.append(check_ring(layout, top, "n-tap", NSDM, well))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m swegm.layout.guard_ring",
                                     description="Checks the tap guard rings of a cell "
                                                 "on its GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)

    try:
        results = check(arguments.gds, arguments.cell)
    except GuardRingError as error:
        print(f"guard_ring: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"guard_ring: {arguments.cell}: {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
