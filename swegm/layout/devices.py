# ----------------------------------------------------------------------------
# devices.py: geometry of the kit's MOS and resistor generators
# ----------------------------------------------------------------------------

from dataclasses import dataclass


class LayoutError(RuntimeError):
    pass


# Lengths are integer nanometres. The kit's generators put every edge on the
# 5 nm grid only when w and l are on the 10 nm grid.
def nm(microns):
    return round(microns * 1000)


def um(nanometres):
    return f"{nanometres / 1000:.3f}"


def on_grid(value, step, what):
    if value % step:
        raise LayoutError(f"{what} = {value / 1000:g} um is not on the {step} nm grid")
    return value


# ----------------------------------------------------------------------------
# MOS finger (nf 1, bottom gate contact only)
# ----------------------------------------------------------------------------

# The pfet's gate contact is moved 5 nm further out than the kit's 0.32 um so
# that the generator centres the cell on the 5 nm grid and needs no rounding.
GATE_TO_POLYCONT = {"nfet": 275, "pfet": 325}
DIFF_EXTENSION   = 290      # gate edge to diffusion edge
CONTACT_OFFSET   = 145      # gate edge to source or drain contact centre
GATE_METAL_HALF  = 115      # half height of the generator's gate metal
POLY_TOP         = 130      # poly past the diffusion where there is no contact
CONTACT_POLY     = 165      # poly past the gate contact centre
NPC_BELOW        = 185      # poly contact implant below the gate contact centre
IMPLANT          = 125
WELL             = 180
DIFF_SPACING     = 300      # between fingers, 270 nm by the rules
MIN_OVER_LENGTH  = 600      # shortest gate that takes a metal1 stub between its contacts

# Tap strips
TAP_HALF         = 85       # half of a contact row
TAP_SPACE        = 300      # diffusion to tap
TAP_REACH        = 14000    # latch-up rule is 15 um from a tap contact


@dataclass
class Finger:
    kind:   str             # nfet or pfet
    w:      int
    l:      int
    left:   str             # nets of the left contact, gate and right contact
    gate:   str
    right:  str
    device: str = ""        # empty for a dummy
    name:   str = ""
    x:      int = 0         # gate centre, block frame

    @property
    def gate_to_contact(self):
        return GATE_TO_POLYCONT[self.kind]

    @property
    def half_width(self):
        """Half of the x extent, implant or well included."""
        return self.l // 2 + DIFF_EXTENSION + (WELL if self.kind == "pfet" else IMPLANT)

    @property
    def contact_offset(self):
        return self.l // 2 + CONTACT_OFFSET

    def diffusion(self, gate_contact_y):
        """Bottom and top of the diffusion for a gate contact centre."""
        bottom = gate_contact_y + self.gate_to_contact
        return bottom, bottom + self.w

    def top(self, gate_contact_y):
        extra = POLY_TOP + WELL if self.kind == "pfet" else POLY_TOP
        return self.diffusion(gate_contact_y)[1] + extra

    @property
    def below(self):
        """Extent below the gate contact centre."""
        return max(NPC_BELOW, WELL if self.kind == "pfet" else 0)

    def origin(self, gate_contact_y):
        """Cell origin that puts the gate contact centre at gate_contact_y.

        The generator centres its cell on the bounding box of poly and
        diffusion, which reaches further below the gate than above it.
        """
        centre = (self.gate_to_contact + CONTACT_POLY - POLY_TOP) // 2
        return gate_contact_y - centre + self.w // 2 + self.gate_to_contact

    def parameters(self):
        words = [f"w {um(self.w)}", f"l {um(self.l)}", "nf 1", "guard 0", "topc 0", "botc 1"]
        if self.kind == "pfet":
            words.append(f"gate_to_polycont {um(GATE_TO_POLYCONT['pfet'])}")
        return " ".join(words)

    def pins(self):
        """Net and x offset of the left contact, gate and right contact."""
        return ((self.left, -self.contact_offset, "contact"),
                (self.gate, 0, "gate"),
                (self.right, self.contact_offset, "contact"))


def pitch(first, second):
    return (first.l + second.l) // 2 + 2 * DIFF_EXTENSION + DIFF_SPACING


# ----------------------------------------------------------------------------
# xhigh_po resistor, turned to lie along x
# ----------------------------------------------------------------------------

# The generator draws the body 2 x 80 nm shorter than l and puts the contact
# heads beyond it.
RES_SHORTENING = 80
HEAD_MIDDLE    = 1075       # body end to the middle of the head metal
RES_END        = 2360       # body end to the implant edge
RES_HALF       = 635


@dataclass
class Resistor:
    w:      int
    l:      int
    left:   str
    right:  str
    device: str
    name:   str = ""
    x:      int = 0         # centre, block frame

    @property
    def half_body(self):
        return self.l // 2 - RES_SHORTENING

    @property
    def half_width(self):
        return self.half_body + RES_END

    @property
    def head(self):
        return self.half_body + HEAD_MIDDLE

    def parameters(self):
        return f"w {um(self.w)} l {um(self.l)} guard 0"
