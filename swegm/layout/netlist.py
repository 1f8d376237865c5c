# ----------------------------------------------------------------------------
# netlist.py: devices of a schematic subcircuit
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit models the layout writer can draw
# ----------------------------------------------------------------------------

MOS    = ("d", "g", "s", "b")
RES    = ("p", "n", "b")
MODELS = {
    "sky130_fd_pr__nfet_01v8":          ("nfet", MOS),
    "sky130_fd_pr__pfet_01v8":          ("pfet", MOS),
    "sky130_fd_pr__res_xhigh_po_0p35":  ("res",  RES),
}
DEFAULTS = {
    "nfet": {"nf": 1.0},
    "pfet": {"nf": 1.0},
    "res":  {"w": 0.35},
}
REQUIRED = {
    "nfet": ("w", "l"),
    "pfet": ("w", "l"),
    "res":  ("l",),
}

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
NAME   = re.compile(r"^[A-Za-z_][\w.\[\]<>:#-]*$")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name:   str
    model:  str
    kind:   str
    nets:   dict
    params: dict
    line:   int

    @property
    def fingers(self):
        return int(self.params.get("nf", 1))


@dataclass
class Subcircuit:
    name:    str
    ports:   list
    devices: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Joins continuation lines and drops comments, keeping line numbers."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = body.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return [(number, text) for number, text in lines]


def read(path, cell):
    """Returns the subcircuit `cell` of the netlist at `path`."""
    found = None
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            if current.name == cell:
                found = current
            current = None
        elif keyword.startswith("."):
            if current is not None:
                raise NetlistError(f"{where}: {words[0]} inside .subckt {current.name}")
        elif current is None:
            raise NetlistError(f"{where}: element outside any .subckt")
        elif current.name != cell:
            continue
        elif keyword.startswith("x"):
            device = parse_instance(words, where, number)
            if device.name in current.devices:
                raise NetlistError(f"{where}: {device.name} is named twice")
            current.devices[device.name] = device
        else:
            raise NetlistError(f"{where}: element {words[0]} is not a kit subcircuit instance")

    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not found.devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no device")
    return found


def parse_instance(words, where, number):
    name = words[0].lower()
    positional = []
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: {name}: parameter {word!r} has no value")
            if not NUMBER.match(value):
                raise NetlistError(f"{where}: {name}: {key}={value} is not a plain number")
            params[key.lower()] = float(value)
        elif params:
            raise NetlistError(f"{where}: {name}: {word!r} follows the parameters")
        else:
            positional.append(word)

    if len(positional) < 2:
        raise NetlistError(f"{where}: {name}: no nets or no model")
    *nets, model = positional
    model = model.lower()
    if model not in MODELS:
        raise NetlistError(f"{where}: {name}: model {model} is not drawn by this writer")
    kind, terminals = MODELS[model]
    if len(nets) != len(terminals):
        raise NetlistError(f"{where}: {name}: {model} takes {len(terminals)} nets, "
                           f"not {len(nets)}")
    for net in nets:
        if not NAME.match(net):
            raise NetlistError(f"{where}: {name}: {net!r} is not a net name")

    for key in REQUIRED[kind]:
        if key not in params:
            raise NetlistError(f"{where}: {name}: {key} is missing")
    params = DEFAULTS[kind] | params
    for key, value in params.items():
        if key in ("w", "l", "nf", "m") and value <= 0:
            raise NetlistError(f"{where}: {name}: {key}={value:g} must be positive")
    if params.get("m", 1) != 1:
        raise NetlistError(f"{where}: {name}: m is not drawn, repeat the instance instead")
    if "nf" in params and params["nf"] != int(params["nf"]):
        raise NetlistError(f"{where}: {name}: nf={params['nf']:g} is not a whole number")

    return Device(name, model, kind, dict(zip(terminals, (net.lower() for net in nets))),
                  params, number)
