# ----------------------------------------------------------------------------
# floorplan.py: shelves of centred blocks with filled sides
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field, replace

from .blocks import Block, up
from .devices import LayoutError, Resistor

GAP       = 600             # between block outlines
SHELF_GAP = 1400            # between shelves, with a tap strip in the middle


@dataclass
class Group:
    """Devices packed beside the centred blocks, split where they must be."""
    name:     str
    elements: list


@dataclass
class Slot:
    shelf:     int
    side:      int          # -1 left of the centre block, +1 right
    width:     int
    height:    int
    blocks:    list = field(default_factory=list)
    used:      int = 0

    @property
    def room(self):
        return self.height - self.used


@dataclass
class Section:
    blocks: list
    box:    tuple           # x0 y0 x1 y1, axis at x = 0 and top at y = 0
    strips: list            # y of the tap strips between shelves


def trial(name, elements):
    return Block(name, [replace(element) for element in elements])


def fit(group, start, width, height, count, least_width=0):
    """Largest block of group elements from start that fits, or None."""
    best = None
    atomic = isinstance(group.elements[start], Resistor)
    stop = start + 1 if atomic else len(group.elements)
    for end in range(start + 1, stop + 1):
        block = trial(f"{group.name}_{count}", group.elements[start:end])
        if block.width > width or block.height > height:
            break
        if block.strips and least_width:
            break
        best = end
    if best is None:
        return None, start
    if atomic:
        least_width = 0
    return Block(f"{group.name}_{count}", group.elements[start:best], least_width), best


def pack(centres, groups, width=0):
    """Places centred blocks one to a shelf and fills the space beside them."""
    widest = [block.width for block in centres]
    for group in groups:
        widest += [trial(group.name, [element]).width for element in group.elements]
    width = up(max(widest + [width]), 20)

    # Sides of the centred blocks
    slots = []
    for index, centre in enumerate(centres):
        room = (width - centre.width) // 2 - GAP
        for side in (-1, 1):
            slots.append(Slot(index, side, room, centre.height))

    counts = {}
    leftovers = []
    for group in groups:
        start = 0
        while start < len(group.elements):
            for slot in slots:
                count = counts.get(group.name, 0)
                block, end = fit(group, start, slot.width, slot.room, count, slot.width)
                if block:
                    counts[group.name] = count + 1
                    slot.blocks.append(block)
                    slot.used += block.height + GAP
                    start = end
                    break
            else:
                break
        if start < len(group.elements):
            leftovers.append((group, start))

    # Extra shelves for what did not fit
    rows = []
    row, used = [], 0
    for group, start in leftovers:
        while start < len(group.elements):
            room = width - used - (GAP if row else 0)
            count = counts.get(group.name, 0)
            block, end = fit(group, start, room, 10 ** 9, count)
            if block is None:
                if not row:
                    raise LayoutError(f"{group.name}: one element is wider than the floorplan")
                rows.append(row)
                row, used = [], 0
                continue
            counts[group.name] = count + 1
            row.append(block)
            used += block.width + (GAP if len(row) > 1 else 0)
            start = end
    if row:
        rows.append(row)

    # Heights, top down
    placed = []
    strips = []
    top = 0
    for index, centre in enumerate(centres):
        beside = [slot for slot in slots if slot.shelf == index]
        height = max([centre.height] + [slot.used - GAP for slot in beside if slot.blocks])
        bottom = top - height
        centre.place(-centre.width // 2, bottom)
        shelf = [centre]
        for slot in beside:
            y = bottom
            for block in slot.blocks:
                x = (-centre.width // 2 - GAP - block.width if slot.side < 0
                     else centre.width // 2 + GAP)
                block.place(x, y)
                shelf.append(block)
                y += block.height + GAP
        top = close(shelf, bottom, top, placed, strips)
    for row in rows:
        height = max(block.height for block in row)
        bottom = top - height
        x = -(sum(block.width for block in row) + GAP * (len(row) - 1)) // 2
        x -= x % 10
        for block in row:
            block.place(x, bottom)
            x += block.width + GAP
        top = close(row, bottom, top, placed, strips)

    x0 = min(block.box[0] for block in placed)
    x1 = max(block.box[2] for block in placed)
    return Section(placed, (x0, top + SHELF_GAP, x1, 0), strips[:-1])


def close(shelf, bottom, top, placed, strips):
    """Ends a shelf: its blocks' tap strips run to the strips above and below."""
    for block in shelf:
        if block.strips:
            block.reach = (bottom - SHELF_GAP // 2, top + SHELF_GAP // 2)
    placed.extend(shelf)
    strips.append(bottom - SHELF_GAP // 2)
    return bottom - SHELF_GAP
