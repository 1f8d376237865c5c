# ----------------------------------------------------------------------------
# blocks.py: rows of fingers or one resistor, with local wiring
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .devices import (DIFF_EXTENSION, GATE_METAL_HALF, IMPLANT, MIN_OVER_LENGTH,
                      RES_HALF, TAP_HALF, TAP_REACH, TAP_SPACE, WELL, LayoutError,
                      Resistor, pitch)

# ----------------------------------------------------------------------------
# Local wiring rules (nm)
# ----------------------------------------------------------------------------

TRACK_PITCH  = 480          # metal2 tracks, 300 wide
TRACK_HALF   = 150
TRACK_END    = 230          # track past the centre of its last via
TRACK_MARGIN = 250          # track centre to diffusion edge over a device
STUB_HALF    = 150          # metal1 stub on a gate or contact
PAD_HALF     = 160          # metal1 pad height around a via on a contact
VIA1_HALF    = 130
STUB_PAST    = 180          # stub end past the track centre
STUB_OVERLAP = 300          # stub over the contact metal it leaves
HEAD_PAD     = 180          # half length of the metal1 pad on a resistor head
GATE_CHANNEL = 600          # gate contact centre to first gate channel track
TOP_CHANNEL  = 450          # diffusion top to first contact channel track
RISER_ROOM   = 250          # block edge to the nearest riser centre
RISER_PITCH  = 800
HEAD_ROOM    = 600          # resistor centre to the nearest riser of either head

# Fingers this wide are not reached from tap strips above and below the block,
# so tap strips are put between them.
STRIPS_ABOVE = 2 * (TAP_REACH - 1500)


def up(value, step=10):
    return -(-value // step) * step


@dataclass
class Track:
    """Metal2 track of one net in a block, in the block frame."""
    net:   str
    row:   int
    vias:  list
    low:   int
    high:  int
    block: object = None
    riser: int = None           # cell frame

    @property
    def y(self):
        return self.block.y0 + self.row

    @property
    def xs(self):
        return [self.block.x0 + x for x in self.vias]

    @property
    def lo(self):
        return self.block.x0 + self.low

    @property
    def hi(self):
        return self.block.x0 + self.high


@dataclass
class Block:
    name:     str
    elements: list
    least_width: int = 0        # width to pad a narrow block to
    mode:     str = ""
    width:    int = 0
    height:   int = 0
    gate_y:   int = 0
    x0:       int = 0
    y0:       int = 0
    tracks:   list = field(default_factory=list)
    strips:   list = field(default_factory=list)   # tap strip centres, block frame
    reach:    tuple = ()                            # y range of the strips, cell frame
    metal1:   list = field(default_factory=list)
    via1:     list = field(default_factory=list)

    def __post_init__(self):
        if not self.elements:
            raise LayoutError(f"block {self.name} is empty")
        kinds = {getattr(element, "kind", "res") for element in self.elements}
        if len(kinds) != 1:
            raise LayoutError(f"block {self.name} mixes {sorted(kinds)}")
        self.kind = kinds.pop()
        if self.kind == "res":
            if len(self.elements) != 1:
                raise LayoutError(f"block {self.name}: one resistor a block")
            self._resistor()
        else:
            self._fingers()

    # ------------------------------------------------------------------------
    # Finger rows
    # ------------------------------------------------------------------------

    def _fingers(self):
        fingers = self.elements
        gate_nets = unique(finger.gate for finger in fingers)
        contact_nets = unique(net for finger in fingers for net in (finger.left, finger.right))
        nets = unique(gate_nets + contact_nets)
        narrowest = min(finger.w for finger in fingers)
        capacity = max(0, (narrowest - 2 * TRACK_MARGIN) // TRACK_PITCH + 1)
        shortest = min(finger.l for finger in fingers)
        self.mode = "over" if len(nets) <= capacity and shortest >= MIN_OVER_LENGTH else "channel"

        if max(finger.w for finger in fingers) > STRIPS_ABOVE:
            margin = WELL if self.kind == "pfet" else IMPLANT
            strip = margin + TAP_HALF
            self.strips = [strip]
            for finger in fingers:
                finger.x = strip + TAP_HALF + TAP_SPACE + DIFF_EXTENSION + finger.l // 2
                strip = finger.x + finger.l // 2 + DIFF_EXTENSION + TAP_SPACE + TAP_HALF
                self.strips.append(strip)
            drawn = strip + TAP_HALF + margin
        else:
            x = fingers[0].half_width
            for index, finger in enumerate(fingers):
                if index:
                    x += pitch(fingers[index - 1], finger)
                finger.x = x
            drawn = x + fingers[-1].half_width

        # A narrow block is widened so that every track finds a riser column.
        tracks = len(nets) if self.mode == "over" else len(gate_nets) + len(contact_nets)
        needed = max(self.least_width, 2 * (tracks + 1) * RISER_PITCH + 2 * RISER_ROOM)
        pad = up(max(0, needed - drawn) // 2)
        for finger in fingers:
            finger.x += pad
        self.strips = [strip + pad for strip in self.strips]
        self.width = up(drawn + 2 * pad)

        below = max(finger.below for finger in fingers)
        if self.mode == "over":
            self.gate_y = below
            rows = {net: self.gate_y + fingers[0].gate_to_contact + TRACK_MARGIN
                    + index * TRACK_PITCH for index, net in enumerate(nets)}
            gate_rows, contact_rows = rows, rows
            top = max(finger.top(self.gate_y) for finger in fingers)
        else:
            depth = GATE_CHANNEL + (len(gate_nets) - 1) * TRACK_PITCH + STUB_PAST
            self.gate_y = max(below, depth)
            gate_rows = {net: self.gate_y - GATE_CHANNEL - index * TRACK_PITCH
                         for index, net in enumerate(gate_nets)}
            highest = max(finger.diffusion(self.gate_y)[1] for finger in fingers)
            contact_rows = {net: highest + TOP_CHANNEL + index * TRACK_PITCH
                            for index, net in enumerate(contact_nets)}
            top = max([finger.top(self.gate_y) for finger in fingers]
                      + [y + STUB_PAST for y in contact_rows.values()])
        self.height = up(top)

        vias = {}
        for finger in fingers:
            bottom, ceiling = finger.diffusion(self.gate_y)
            for net, offset, role in finger.pins():
                x = finger.x + offset
                if role == "gate":
                    y = gate_rows[net]
                    if y > self.gate_y:
                        self.metal1.append((x - STUB_HALF, self.gate_y - GATE_METAL_HALF,
                                            x + STUB_HALF, y + STUB_PAST))
                    else:
                        self.metal1.append((x - STUB_HALF, y - STUB_PAST,
                                            x + STUB_HALF, self.gate_y))
                else:
                    y = contact_rows[net]
                    if y < ceiling:
                        self.metal1.append((x - STUB_HALF, y - PAD_HALF,
                                            x + STUB_HALF, y + PAD_HALF))
                    else:
                        self.metal1.append((x - STUB_HALF, ceiling - STUB_OVERLAP,
                                            x + STUB_HALF, y + STUB_PAST))
                self.via1.append((x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF))
                vias.setdefault((net, y), []).append(x)

        for (net, y), xs in vias.items():
            self.tracks.append(Track(net, y, sorted(set(xs)), RISER_ROOM,
                                     self.width - RISER_ROOM, self))

    # ------------------------------------------------------------------------
    # Resistor, body along x
    # ------------------------------------------------------------------------

    def _resistor(self):
        resistor = self.elements[0]
        self.mode = "resistor"
        self.width = up(2 * resistor.half_width)
        self.height = 2 * RES_HALF
        resistor.x = self.width // 2
        y = RES_HALF
        heads = ((resistor.left, resistor.x - resistor.head,
                  RISER_ROOM, resistor.x - HEAD_ROOM),
                 (resistor.right, resistor.x + resistor.head,
                  resistor.x + HEAD_ROOM, self.width - RISER_ROOM))
        for net, x, low, high in heads:
            self.metal1.append((x - HEAD_PAD, y - TRACK_HALF, x + HEAD_PAD, y + TRACK_HALF))
            self.via1.append((x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF))
            self.tracks.append(Track(net, y, [x], low, high, self))

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def place(self, x0, y0):
        if x0 % 5 or y0 % 5:
            raise LayoutError(f"block {self.name} placed off the 5 nm grid")
        self.x0, self.y0 = x0, y0

    @property
    def box(self):
        return self.x0, self.y0, self.x0 + self.width, self.y0 + self.height

    def shapes(self):
        """Local wiring as (layer, x0, y0, x1, y1) in the cell frame."""
        for layer, rects in (("m1", self.metal1), ("via1", self.via1)):
            for x0, y0, x1, y1 in rects:
                yield layer, x0 + self.x0, y0 + self.y0, x1 + self.x0, y1 + self.y0
        for track in self.tracks:
            xs = track.xs + ([track.riser] if track.riser is not None else [])
            yield ("m2", min(xs) - TRACK_END, track.y - TRACK_HALF,
                   max(xs) + TRACK_END, track.y + TRACK_HALF)

    def tap_strips(self):
        """Contact rows of the tap strips between fingers, in the cell frame."""
        low, high = self.reach or (self.y0, self.y0 + self.height)
        for x in self.strips:
            yield self.x0 + x - TAP_HALF, low, self.x0 + x + TAP_HALF, high

    def instances(self):
        """Kit cell, instance name, origin and orientation of each element."""
        for element in self.elements:
            if isinstance(element, Resistor):
                yield element, element.name, self.x0 + element.x, self.y0 + RES_HALF, 90
            else:
                yield (element, element.name, self.x0 + element.x,
                       self.y0 + element.origin(self.gate_y), 0)


def check_dummies(rows, rails):
    """Every matched row starts and ends with a dummy tied to its kind's rail."""
    if not rows:
        raise LayoutError("no matched rows to check for end dummies")
    for block in rows:
        if block.kind not in rails:
            raise LayoutError(f"block {block.name} is not a row of fingers")
        rail = rails[block.kind]
        if not any(finger.device for finger in block.elements):
            raise LayoutError(f"row {block.name} holds dummies only")

        for side, finger in (("left", block.elements[0]), ("right", block.elements[-1])):
            if finger.device:
                raise LayoutError(f"row {block.name} has no dummy at its {side} end, "
                                  f"{finger.name} of {finger.device} is there")
            for pin, net in (("left contact", finger.left), ("gate", finger.gate),
                             ("right contact", finger.right)):
                if net != rail:
                    raise LayoutError(f"row {block.name}: {side} dummy has its {pin} "
                                      f"on {net}, not on {rail}")


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen
