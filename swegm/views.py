# ----------------------------------------------------------------------------
# views.py: netlist and benches written from the sizes
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import jinja2

from swegm import sizer, tables

SIZES = sizer.SIZES
ROOT = Path("build/views")

# Committed path of each view and the template that writes it
VIEWS = {
    Path("design/sh_ota/sh_ota.spice"): "sh_ota.spice.j2",
    Path("benches/loop.spice"): "loop.spice.j2",
}

LEVELS = (("low", 0.4), ("mid", 0.9), ("high", 1.4))


class ViewError(RuntimeError):
    pass


def read(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no sizes {path}, run make size")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ViewError(f"sizes {path} is not TOML ({error})") from None


def _size(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ViewError(f"{where} = {value!r} is not a positive number")
    return f"{value:g}"


def _entry(table, name, where):
    if not isinstance(table, dict) or name not in table or not isinstance(table[name], dict):
        raise ViewError(f"sizes have no {where}.{name}")
    return table[name]


def _line(name, nets, model, params):
    nodes = "".join(f"{net:<5}" for net in nets.split())
    return f"{name:<6}{nodes:<20} {model:<32} {params}".rstrip()


def _params(entry, where, keys):
    widths = {"w": 7, "l": 6, "nf": 0}
    return " ".join(f"{key}={_size(entry.get(key), f'{where}.{key}')}".ljust(widths[key])
                    for key in keys).rstrip()


def render_file(path, sizes, source=SIZES):
    """A deck template outside the package, written with the same helpers."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no template {path}")
    loader = jinja2.FileSystemLoader([path.parent, tables.TEMPLATES.loader.searchpath[0]])
    environment = tables.TEMPLATES.overlay(loader=loader)
    return render(path.name, sizes, source, environment)


def render(template, sizes, source=SIZES, environment=tables.TEMPLATES):
    devices = sizes.get("devices")
    resistors = sizes.get("resistors")
    bank = sizes.get("bank")
    if not isinstance(bank, dict):
        raise ViewError("sizes have no bank table")
    switches = bank.get("switches")

    def mos(name, nets):
        entry = _entry(devices, name, "devices")
        where = f"devices.{name}"
        return _line(name, nets, _model(entry, where), _params(entry, where, ("w", "l", "nf")))

    def res(name, nets):
        entry = _entry(resistors, name, "resistors")
        where = f"resistors.{name}"
        return _line(name, nets, _model(entry, where), _params(entry, where, ("l",)))

    def transistor(label, switch, kind, drain, source_node):
        entry = _entry(switches, switch, "bank.switches")
        part = entry.get(kind)
        if not isinstance(part, dict):
            raise ViewError(f"sizes have no bank.switches.{switch}.{kind}")
        where = f"bank.switches.{switch}.{kind}"
        gate, body = ("vdd", "0") if kind == "n" else ("0", "vdd")
        return (f"x{kind}{label:<8} {drain:<7} {gate:<4} {source_node:<7} {body:<4} "
                f"{_model(part, where):<24} {_params(part, where, ('w', 'l', 'nf'))}")

    def cmos(label, switch, drain, source_node):
        return "\n".join(transistor(label, switch, kind, drain, source_node) for kind in "np")

    def nmos(label, switch, drain, source_node):
        return transistor(label, switch, "n", drain, source_node)

    try:
        return environment.get_template(template).render(
            source=source, mos=mos, res=res, cmos=cmos, nmos=nmos, bank=bank, levels=LEVELS,
            devices=devices)
    except ViewError:
        raise
    except Exception as error:
        raise ViewError(f"{template}: {error}") from None


def _model(entry, where):
    model = entry.get("model")
    if not isinstance(model, str) or not model.startswith("sky130_fd_pr__"):
        raise ViewError(f"{where}.model = {model!r} is not a kit model")
    return model


def write_all(root=ROOT, source=SIZES):
    sizes = read(source)
    texts = {path: render(template, sizes, source) for path, template in VIEWS.items()}
    written = []
    for path, text in texts.items():
        target = Path(root) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(f".{target.name}.partial")
        partial.write_text(text)
        partial.replace(target)
        written.append(target)
    return written
