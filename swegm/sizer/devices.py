# ----------------------------------------------------------------------------
# devices.py: sh_ota's devices, instances and designs
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from swegm import tables
from swegm.sizer.spec import SizingError, read_number, read_toml


GRID = 0.005
BIAS_LENGTH = 8.0            # nfet bias devices and the tail
FINGER_MIN = 7.0             # widest bin of the kit, where the tables hold
FINGER_MAX = 40.0


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def scale(self):
        return self.w / tables.FINGER_WIDTH

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Stack:
    """Two devices of one width in series with their gates tied, the lower on the rail."""
    upper: Device
    lower: Device

    @property
    def kind(self):
        return self.upper.kind

    @property
    def w(self):
        return self.upper.w

    @property
    def l(self):
        return self.upper.l + self.lower.l

    @property
    def area(self):
        return self.upper.area + self.lower.area


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fingers(width, even=False):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    if even and count % 2:
        count += 1
    while count > 1 and width / count < FINGER_MIN:
        count -= 2 if even and count > 2 else 1
    return count


def device(kind, width, length, even=False):
    count = fingers(width, even)
    finger = snap(width / count)
    return Device(kind, round(finger * count, 3), snap(length), count)


# Instance names of sh_ota and the role of each
INSTANCES = {
    "xmv1":  ("ref_sense",      "VGS/R reference, sensing device"),
    "xmv2":  ("ref_follower",   "VGS/R reference, follower"),
    "xmv3":  ("ref_mirror",     "VGS/R reference, PMOS mirror"),
    "xmv4":  ("ref_mirror",     "VGS/R reference, PMOS diode"),
    "xcv":   ("ref_capacitor",  "VGS/R reference, gate capacitor"),
    "xsv1a": ("startup_p",      "start-up pull-up"),
    "xsv1b": ("startup_p",      "start-up pull-up"),
    "xsv2":  ("startup_sense",  "start-up sense of the reference"),
    "xsv3":  ("startup_kick",   "start-up kick"),
    "xo2":   ("ref_output",     "reference output"),
    "xon":   ("bias_diode",     "nb diode"),
    "xpn":   ("bias_diode",     "pb branch sink"),
    "xpp":   ("bias_mirror",    "pb diode"),
    "xsp1a": ("startup_p",      "start-up pull-up"),
    "xsp1b": ("startup_p",      "start-up pull-up"),
    "xsp2":  ("startup_n",      "start-up sense of pb"),
    "xsp3":  ("startup_pull",   "start-up pull-down of pb"),
    "xmp5":  ("cascode_bias_p", "PMOS cascode bias diode"),
    "xmn5":  ("bias_sink",      "PMOS cascode bias sink"),
    "xmp6":  ("bias_source",    "NMOS cascode bias source"),
    "xmn6":  ("cascode_bias_n", "NMOS cascode bias diode"),
    "xmt":   ("tail",           "tail"),
    "xm1":   ("pair",           "input pair"),
    "xm2":   ("pair",           "input pair"),
    "xmf1":  ("fold",           "folding source"),
    "xmf2":  ("fold",           "folding source"),
    "xmc1":  ("cascode",        "PMOS cascode"),
    "xmc2":  ("cascode",        "PMOS cascode"),
    "xmnc1": ("mirror_cascode", "NMOS mirror cascode"),
    "xmnc2": ("mirror_cascode", "NMOS mirror cascode"),
    "xmm1":  ("mirror",         "NMOS mirror"),
    "xmm2":  ("mirror",         "NMOS mirror"),
}


RESISTORS = {"xrva": "VGS/R reference", "xrvb": "VGS/R reference", "xrvc": "VGS/R reference",
             "xrp": "PMOS cascode bias", "xrn": "NMOS cascode bias"}
REFERENCE_RESISTORS = ("xrva", "xrvb", "xrvc")


# A device drawn as two in series names them by their place
STACK_PLACES = {"a": "upper", "b": "lower"}
STACKED = ("mirror", "bias_mirror")


ROLE_KINDS = {
    "ref_sense": "nfet_01v8", "ref_follower": "nfet_01v8", "ref_mirror": "pfet_01v8",
    "ref_capacitor": "nfet_01v8", "ref_output": "pfet_01v8", "startup_sense": "nfet_01v8",
    "bias_diode": "nfet_01v8", "bias_mirror": "pfet_01v8",
    "startup_p": "pfet_01v8", "startup_n": "nfet_01v8", "startup_kick": "nfet_01v8",
    "startup_pull": "nfet_01v8",
    "cascode_bias_p": "pfet_01v8", "bias_sink": "nfet_01v8", "bias_source": "pfet_01v8",
    "cascode_bias_n": "nfet_01v8", "tail": "nfet_01v8", "pair": "nfet_01v8",
    "fold": "pfet_01v8", "cascode": "pfet_01v8", "mirror_cascode": "nfet_01v8",
    "mirror": "nfet_01v8",
}


# Start-up devices and the gate capacitor are sized by rule, some outside the
# tables' width bin. The pull-ups of the start-ups still carry a standing
# current once the bias runs (0.13 uA at tt in ngspice), which the block's
# budget counts as startup_ua.
STARTUP_NOTE = "start-up device, sized by rule, no operating point"
CAPACITOR_NOTE = "gate capacitor, no operating point"


STARTUP = {
    "startup_p":     Device("pfet_01v8", 1.0, 20.0),
    "startup_n":     Device("nfet_01v8", 10.0, BIAS_LENGTH),
    "startup_kick":  Device("nfet_01v8", 1.0, 1.0),
    "startup_pull":  Device("nfet_01v8", 0.5, 20.0),
    "startup_sense": Device("nfet_01v8", 160.0, 1.0, 16),
    "ref_capacitor": Device("nfet_01v8", 20.0, 20.0),
}


def note(role):
    return CAPACITOR_NOTE if role == "ref_capacitor" else STARTUP_NOTE


# Devices that work at two points, by the key of the second
POINT_KEYS = {"xmv3": "ref_mirror.vv", "xpn": "bias_diode.pb"}


def instances(devices):
    """Every instance of sh_ota as (role, description, device, operating point key)."""
    found = {}
    for name, (role, description) in INSTANCES.items():
        part = devices.get(role) or STARTUP[role]
        if isinstance(part, Stack):
            for suffix, place in STACK_PLACES.items():
                found[name + suffix] = (role, f"{description}, {place} device",
                                        getattr(part, place), f"{role}.{place}")
        else:
            found[name] = (role, description, part, POINT_KEYS.get(name, role))
    return found


@dataclass
class Design:
    devices: dict                    # role: Device or Stack
    resistors: dict                  # name: length in um
    currents: dict                   # nominal currents at tt in A
    ch: float
    switches: dict                   # name: {"n": Device or None, "p": Device or None}
    reset_level: float
    choice: dict = field(default_factory=dict)


OTA_KEYS = {"devices": ("model", "w", "l", "nf"), "resistors": ("model", "l")}


def read_ota(path):
    """Devices by role and resistor lengths of an sh_ota whose sizes are given."""
    data = read_toml(path, "OTA")
    for key in data:
        if key not in OTA_KEYS:
            raise SizingError(f"{path}: unknown table {key!r}")
    entries = {}
    for table, keys in OTA_KEYS.items():
        found = data.get(table)
        if not isinstance(found, dict) or not found:
            raise SizingError(f"{path}: {table} is missing")
        for name, entry in found.items():
            where = f"{path}: {table}.{name}"
            if not isinstance(entry, dict):
                raise SizingError(f"{where} must be a table")
            for key in entry:
                if key not in keys:
                    raise SizingError(f"{where}: unknown key {key!r}")
            for key in keys:
                if key == "model":
                    if key not in entry:
                        raise SizingError(f"{where}: model is missing")
                else:
                    read_number(entry, key, where)
            if "nf" in entry and entry["nf"] != int(entry["nf"]):
                raise SizingError(f"{where}: nf = {entry['nf']!r} is not a whole number")
        entries[table] = found

    resistors = {}
    for name in RESISTORS:
        entry = entries["resistors"].pop(name, None)
        if entry is None:
            raise SizingError(f"{path}: resistors.{name} is missing")
        if entry["model"] != RESISTOR_MODEL:
            raise SizingError(f"{path}: resistors.{name}: model {entry['model']!r} is not "
                              f"{RESISTOR_MODEL}")
        resistors[name] = float(entry["l"])
    if entries["resistors"]:
        raise SizingError(f"{path}: unknown resistor {', '.join(entries['resistors'])}")

    # each role once, equal wherever it is drawn twice
    given = entries["devices"]
    parts = {}
    for name, (role, _) in INSTANCES.items():
        stacked = [name + suffix for suffix in STACK_PLACES]
        if role in STACKED and name not in given and all(one in given for one in stacked):
            part = Stack(*(_given_device(path, one, given.pop(one), role) for one in stacked))
        elif name in given:
            part = _given_device(path, name, given.pop(name), role)
        else:
            raise SizingError(f"{path}: devices.{name} is missing")
        if role in parts and parts[role] != part:
            raise SizingError(f"{path}: devices.{name} differs from the other {role} device")
        parts[role] = part
    if given:
        raise SizingError(f"{path}: unknown device {', '.join(given)}")
    return parts, resistors


def _given_device(path, name, entry, role):
    kind = ROLE_KINDS[role]
    if entry["model"] != MODELS[kind]:
        raise SizingError(f"{path}: devices.{name}: model {entry['model']!r} is not "
                          f"{MODELS[kind]}")
    return Device(kind, float(entry["w"]), float(entry["l"]), int(entry["nf"]))


MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
