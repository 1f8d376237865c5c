# ----------------------------------------------------------------------------
# magic.py: Magic Tcl for a drawing, and the batch run
# ----------------------------------------------------------------------------

import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .devices import LayoutError, Resistor, um

GENERATORS = {
    "nfet": "sky130::sky130_fd_pr__nfet_01v8",
    "pfet": "sky130::sky130_fd_pr__pfet_01v8",
    "res":  "sky130::sky130_fd_pr__res_xhigh_po_0p35",
}
TIMEOUT = 600               # seconds for one Magic run
FAILED  = "LAYOUT FAILED"


@dataclass
class Drawing:
    cell:      str
    instances: list = field(default_factory=list)   # element, name, x, y, orientation
    rects:     list = field(default_factory=list)   # layer, x0, y0, x1, y1
    rings:     list = field(default_factory=list)   # kit procedure, x0, y0, x1, y1
    labels:    list = field(default_factory=list)   # text, layer, x0, y0, x1, y1


def kind(element):
    return "res" if isinstance(element, Resistor) else element.kind


def box(x0, y0, x1, y1):
    return f"box values {um(x0)}um {um(y0)}um {um(x1)}um {um(y1)}um"


def script(drawing, gds):
    lines = [
        f"# {drawing.cell}.tcl, written by python3 -m swegm.layout {drawing.cell}",
        "",
        "proc draw {} {",
        "    # Kit device cells",
    ]
    cells = {}
    for element, *_ in drawing.instances:
        key = (kind(element), element.parameters())
        if key not in cells:
            cells[key] = f"cell{len(cells)}"
            lines.append(f"    set {cells[key]} [magic::gencell_makecell {GENERATORS[key[0]]} "
                         f"{key[1]}]")

    lines += ["", f"    load {drawing.cell}", "    box values 0 0 0 0", "", "    # Devices"]
    for element, name, x, y, orientation in drawing.instances:
        variable = cells[(kind(element), element.parameters())]
        lines += [f"    set instance [getcell ${variable} {orientation} child 0 0 "
                  f"parent {um(x)}um {um(y)}um]",
                  "    select cell $instance",
                  f"    identify {name}"]
    lines += ["    select clear", "", "    # Rings"]
    for procedure, *corners in drawing.rings:
        lines += [f"    {box(*corners)}", f"    sky130::{procedure}"]

    lines += ["", "    # Wiring"]
    for layer, *corners in drawing.rects:
        lines += [f"    {box(*corners)}", f"    paint {layer}"]

    lines += ["", "    # Ports"]
    for index, (text, layer, *corners) in enumerate(drawing.labels, start=1):
        lines += [f"    {box(*corners)}", f"    label {text} c {layer}",
                  f"    port make {index}"]

    lines += [
        "",
        "    select top cell",
        "    writeall force",
        f"    gds write {gds}",
        "}",
        "",
        "if {[catch draw message]} {",
        f'    puts stderr "{FAILED}: $message"',
        "    puts stderr $::errorInfo",
        "    exit 2",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

def run(tcl, folder, outputs, log):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic startup file at {rcfile}")

    started = time.time()
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic ran past {TIMEOUT} s") from None
    log.write_text(result.stdout)

    if result.returncode or FAILED in result.stdout:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise LayoutError(f"magic failed (exit {result.returncode}), see {log}\n{tail}")
    for path in outputs:
        if not path.is_file() or path.stat().st_size == 0 or path.stat().st_mtime < started - 1:
            raise LayoutError(f"magic wrote no {path}, see {log}")
    return result.stdout
