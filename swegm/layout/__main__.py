# ----------------------------------------------------------------------------
# __main__.py: python3 -m swegm.layout CELL ...
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from . import RECIPES, magic, netlist
from .devices import LayoutError


def layout(cell, root):
    started = time.time()
    schematic = root / "build" / "views" / "design" / cell / f"{cell}.spice"
    folder = root / "build" / "mag"
    gds = root / "build" / "gds" / f"{cell}.gds"

    circuit = netlist.read(schematic, cell)
    drawing, summary = RECIPES[cell](circuit)

    # Magic's load reads an old top cell from disk and would draw over it.
    folder.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    for old in (folder / f"{cell}.mag", gds):
        old.unlink(missing_ok=True)
    tcl = folder / f"{cell}.tcl"
    tcl.write_text(magic.script(drawing, Path("..") / "gds" / gds.name))
    magic.run(tcl, folder, [folder / f"{cell}.mag", gds], folder / f"{cell}.log")

    print(f"layout: {cell}: {len(circuit.devices)} devices in {summary.blocks} blocks, "
          f"{summary.risers} risers")
    print(f"layout: {cell}: {summary.width / 1000:.2f} x {summary.height / 1000:.2f} um, "
          f"{summary.area:.0f} um2, {time.time() - started:.1f} s")
    print(f"layout: {cell}: wrote {tcl.relative_to(root)}, "
          f"{(folder / f'{cell}.mag').relative_to(root)} and {gds.relative_to(root)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m swegm.layout",
                                     description="Draws cells in Magic from their schematics.")
    parser.add_argument("cells", nargs="+", metavar="CELL", choices=sorted(RECIPES))
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    for cell in arguments.cells:
        try:
            layout(cell, root)
        except (LayoutError, netlist.NetlistError) as error:
            print(f"layout: {cell}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
