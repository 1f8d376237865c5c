# ----------------------------------------------------------------------------
# sh_ota.py: floorplan of the folded-cascode OTA
# ----------------------------------------------------------------------------

from .assemble import assemble
from .blocks import Block, check_dummies
from .devices import Finger, LayoutError, Resistor, nm, on_grid
from .floorplan import Group, pack

SUPPLY = "vdd"
GROUND = "vss"
RAILS  = {"nfet": GROUND, "pfet": SUPPLY}
BODIES = RAILS | {"res": GROUND}
RES_WIDTH = 350             # the only width of sky130_fd_pr__res_xhigh_po_0p35

# Dummies only set the poly and diffusion surroundings of the end fingers, so
# their gates are kept short to save area.
DUMMY_LENGTH = 1000

PAIRS = (("f1", "f2"), ("o1", "out"), ("inp", "inn"), ("m1", "m2"), ("m1x", "m2x"))


# ----------------------------------------------------------------------------
# Fingers from the netlist
# ----------------------------------------------------------------------------

class Fingers:
    """Hands out each device's fingers once, so none is drawn twice or lost."""

    def __init__(self, circuit):
        self.circuit = circuit
        self.next = {name: 0 for name in circuit.devices}

    def device(self, name):
        try:
            device = self.circuit.devices[name]
        except KeyError:
            raise LayoutError(f"{self.circuit.name} has no device {name}") from None

        # One n-well tied to the supply holds every pfet, and the substrate is
        # the ground, so no other body can be drawn.
        if device.nets["b"] != BODIES[device.kind]:
            raise LayoutError(f"{name}: body on {device.nets['b']}, the layout puts it "
                              f"on {BODIES[device.kind]}")
        return device

    def size(self, name):
        device = self.device(name)
        if device.kind == "res":
            raise LayoutError(f"{name} is a resistor, not a MOS device")
        w = nm(device.params["w"])
        if w % device.fingers:
            raise LayoutError(f"{name}: w={device.params['w']:g} does not split into "
                              f"{device.fingers} equal fingers")
        finger = on_grid(w // device.fingers, 10, f"{name} finger width")
        return finger, on_grid(nm(device.params["l"]), 10, f"{name} l")

    def take(self, name, flip=False):
        device = self.device(name)
        index = self.next[name]
        if index >= device.fingers:
            raise LayoutError(f"{name} has only {device.fingers} fingers")
        self.next[name] = index + 1
        w, l = self.size(name)
        nets = device.nets
        left, right = (nets["s"], nets["d"]) if flip else (nets["d"], nets["s"])
        return Finger(device.kind, w, l, left, nets["g"], right, name, f"{name}_{index}")

    def rest(self, name):
        remaining = self.device(name).fingers - self.next[name]
        return [self.take(name) for _ in range(remaining)]

    def resistor(self, name):
        device = self.device(name)
        if device.kind != "res":
            raise LayoutError(f"{name} is not a resistor")
        if self.next[name]:
            raise LayoutError(f"{name} is placed twice")
        if nm(device.params["w"]) != RES_WIDTH:
            raise LayoutError(f"{name}: w={device.params['w']:g}, the model is drawn "
                              f"{RES_WIDTH / 1000:g} um wide")
        self.next[name] = 1
        return Resistor(RES_WIDTH, on_grid(nm(device.params["l"]), 10, f"{name} l"),
                        device.nets["p"], device.nets["n"], name, name)

    def check_all_drawn(self):
        left = [name for name, device in self.circuit.devices.items()
                if self.next[name] < (1 if device.kind == "res" else device.fingers)]
        if left:
            raise LayoutError(f"the floorplan does not place {', '.join(left)}")

    def matched(self, *names):
        sizes = {(self.size(name), self.device(name).fingers) for name in names}
        if len(sizes) != 1:
            raise LayoutError(f"{' and '.join(names)} must have equal w, l and nf "
                              "to be drawn as a matched array")
        return self.device(names[0]).fingers


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def row(fingers, names, pattern):
    """One row of a matched array, mirrored about its centre, with end dummies."""
    count = len(pattern)
    drawn = [fingers.take(names[choice], flip=index >= count / 2)
             for index, choice in enumerate(pattern)]
    first = drawn[0]
    rail = RAILS[first.kind]
    length = min(first.l, DUMMY_LENGTH)
    left, right = (Finger(first.kind, first.w, length, rail, rail, rail, "",
                          f"dummy_{first.name}_{side}") for side in ("left", "right"))
    return [left, *drawn, right]


def abba(count):
    return [0 if index % 4 in (0, 3) else 1 for index in range(count)]


def alternate(count, first):
    return [(index + first) % 2 for index in range(count)]


def interdigitated(fingers, name, a, b, swap=False):
    count = fingers.matched(a, b)
    pattern = [1 - choice if swap else choice for choice in abba(2 * count)]
    return Block(name, row(fingers, (a, b), pattern))


def interleaved(fingers, a, b):
    """ABBA fingers of two devices for a group, with no dummies."""
    count = fingers.matched(a, b)
    return [fingers.take((a, b)[choice], flip=index >= count)
            for index, choice in enumerate(abba(2 * count))]


def common_centroid(fingers, name, a, b):
    """Two rows, ABBA over BAAB.

    Every column holds one finger of each device. With an odd nf the rows
    differ by one finger of each, which leaves a small offset along y.
    """
    count = fingers.matched(a, b)
    first = abba(count)
    second = [1 - choice for choice in first]
    return (Block(f"{name}_top", row(fingers, (a, b), first)),
            Block(f"{name}_bottom", row(fingers, (a, b), second)))


def two_rows(fingers, name, a, b):
    """Two rows, ABAB over BABA."""
    count = fingers.matched(a, b)
    first = alternate(count, 0)
    second = alternate(count, 1)
    return (Block(f"{name}_top", row(fingers, (a, b), first)),
            Block(f"{name}_bottom", row(fingers, (a, b), second)))


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def span(section):
    x0, _, x1, _ = section.box
    return 2 * max(-x0, x1)


def build(circuit):
    fingers = Fingers(circuit)

    # n-well: folding sources on top, cascodes below them
    folding = two_rows(fingers, "fold", "xmf1", "xmf2")
    cascode = interdigitated(fingers, "pcas", "xmc1", "xmc2")
    # The start-up fingers go first so that they stack beside the cascodes
    # and leave the last shelf to the long bias devices and the mirror.
    pmos_groups = [
        Group("pstart", [*fingers.rest("xsv1a"), *fingers.rest("xsv1b"),
                         *fingers.rest("xsp1a"), *fingers.rest("xsp1b")]),
        Group("pbias", [*fingers.rest("xmp6"), *fingers.rest("xppa"), *fingers.rest("xppb")]),
        Group("vmirror", interleaved(fingers, "xmv3", "xmv4")),
        Group("pout", [*fingers.rest("xo2"), *fingers.rest("xmp5")]),
    ]

    # Substrate: cascoded mirror on top, input pair below it
    ncascode = interdigitated(fingers, "ncas", "xmnc1", "xmnc2")
    # The outer device of an ABBA row has the longer track, so the lower row
    # is BAAB to give m1x and m2x the same wiring.
    upper = interdigitated(fingers, "mirror_top", "xmm1a", "xmm2a")
    lower = interdigitated(fingers, "mirror_bottom", "xmm1b", "xmm2b", swap=True)
    pair = common_centroid(fingers, "pair", "xm1", "xm2")
    # The gate capacitor fits beside no centred block, so the reference
    # group that starts with it fills a shelf of its own.
    nmos_groups = [
        Group("tail", fingers.rest("xmt")),
        Group("nout", [*fingers.rest("xon"), *fingers.rest("xpn"),
                       *fingers.rest("xmn5"), *fingers.rest("xmn6")]),
        Group("nstart", [*fingers.rest("xsp2"), *fingers.rest("xsp3"), *fingers.rest("xsv3")]),
        Group("vref", [*fingers.rest("xcv"), *fingers.rest("xmv1"), *fingers.rest("xmv2"),
                       *fingers.rest("xsv2")]),
        Group("res", [fingers.resistor(name)
                      for name in ("xrn", "xrp", "xrva", "xrvb", "xrvc")]),
    ]
    fingers.check_all_drawn()

    pmos_centres = [*folding, cascode]
    nmos_centres = [ncascode, upper, lower, *pair]
    width = max(span(pack(pmos_centres, pmos_groups)), span(pack(nmos_centres, nmos_groups)))
    pmos = pack(pmos_centres, pmos_groups, width)
    nmos = pack(nmos_centres, nmos_groups, width)
    drawing, summary = assemble(circuit.name, pmos, nmos, circuit.ports, PAIRS, SUPPLY, GROUND)

    summary.matched = [*folding, cascode, ncascode, upper, lower, *pair]
    check_dummies(summary.matched, RAILS)
    return drawing, summary
