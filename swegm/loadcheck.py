# ----------------------------------------------------------------------------
# loadcheck.py: operating point of a schematic at tt
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import spice
from .layout import netlist


# Lines of an operating point that ngspice reached only by stepping, or not
# at all, or that name an error anywhere, which spice.run alone lets pass.
TROUBLES = re.compile(r"\berror\b|interrupted|aborted|no simulations run|stepping failed|too small",
                      re.IGNORECASE)


class LoadError(RuntimeError):
    pass


def ports(path, cell):
    try:
        lines = netlist.logical_lines(path)
    except netlist.NetlistError as error:
        raise LoadError(str(error)) from None
    for _, text in lines:
        words = text.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word and ":" not in word]
    raise LoadError(f"{path} has no .subckt {cell}")


def bench(path, cell, ties):
    """Deck that ties each port to its node by name, with inp at mid supply."""
    nodes = {}
    for tie in ties:
        port, colon, node = tie.partition(":")
        if not (port and colon and node):
            raise LoadError(f"{tie!r} is not PORT:NODE")
        nodes[port] = node
    names = ports(path, cell)
    if not names:
        raise LoadError(f"{cell} has no ports")

    # An open input would still give an operating point, so every port
    # needs a connection.
    loose = [port for port in names if port not in nodes]
    if loose:
        raise LoadError(f"{cell} port {', '.join(loose)} has no load-check connection")

    return "\n".join([
        f"* {cell}: load check in unity gain at tt",
        "vdd  vdd 0 {vdd}",
        "vss  vss 0 0",
        "vinp inp 0 {vdd/2}",
        f"xdut {' '.join(nodes[port] for port in names)} {cell}",
        ".control",
        "op",
        "let idd_ua = -1e6 * i(vdd)",
        'echo "idd_ua = $&idd_ua"',
        ".endc",
        ".end",
        "",
    ])


def check(path, cell, ties, folder):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"no schematic {path}")
    deck = spice.deck(bench(path, cell, ties), [path], "tt")
    found = spice.run(deck, folder).get("idd_ua")
    log = (Path(folder) / "run.out").read_text()
    trouble = troubles(log)
    if trouble:
        raise LoadError(f"{cell}: ngspice reported '{trouble[0]}', see {Path(folder) / 'run.out'}")
    if not found:
        raise LoadError(f"{cell}: no supply current in {Path(folder) / 'run.out'}")
    return found[0]


def troubles(log):
    return [line.strip() for line in log.splitlines() if TROUBLES.search(line)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m swegm.loadcheck",
                                     description="Loads a schematic at tt in unity gain.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("ties", nargs="+", metavar="PORT:NODE")
    parser.add_argument("--folder", type=Path, required=True)
    arguments = parser.parse_args(argv)

    cell = arguments.netlist.stem
    try:
        current = check(arguments.netlist, cell, arguments.ties, arguments.folder)
    except (LoadError, spice.SpiceError, OSError) as error:
        print(f"netlist: {cell}: {error}", file=sys.stderr)
        return 1
    print(f"netlist: {cell} loads, supply current {current:g} uA", file=sys.stderr)
    print(f"{current:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
