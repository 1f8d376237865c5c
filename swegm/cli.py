# ----------------------------------------------------------------------------
# cli.py: command line of the swegm sizer
# ----------------------------------------------------------------------------

import argparse
import sys

from swegm import mismatch, passives, sizer, spice, tables, views
from swegm.equations import EquationError


def tables_command(arguments):
    def report(line):
        print(line, flush=True)

    seconds = tables.build_all(arguments.folder, arguments.jobs, arguments.force, report=report)
    for measurement in (mismatch, passives):
        seconds += measurement.build_if_stale(arguments.folder, force=arguments.force,
                                              report=report)
    print(f"tables: all current in {arguments.folder}, {seconds:.1f} s")


def charts_command(arguments):
    from swegm import charts

    for path in charts.write_all(arguments.tables, arguments.folder):
        print(f"charts: wrote {path}")


def bench_command(arguments):
    from swegm import tables_bench

    tables_bench.run(arguments.folder, arguments.jobs)


def size_command(arguments):
    corners, rows = sizer.read_spec(arguments.spec)
    budget = sizer.read_budget(arguments.budget, corners, rows)
    if arguments.ota:
        devices, resistors = sizer.read_ota(arguments.ota)
    models = sizer.Models(corners, arguments.tables)

    # A given OTA is written with the budgets it misses, as --best writes the
    # nearest design of the search.
    if arguments.ota:
        design, found, missed = sizer.evaluate(models, budget, devices, resistors,
                                               arguments.ota)
        command = f"python -m swegm size --ota {arguments.ota}"
    else:
        design, found, missed = sizer.size(models, budget,
                                           report=lambda line: print(line, flush=True),
                                           jobs=arguments.jobs)
        command = "python -m swegm size" + (" --best" if arguments.best else "")
    names, details = sizer.unmet(missed)
    if missed and not (arguments.best or arguments.ota):
        raise sizer.SizingError(f"budget {', '.join(names)} cannot be met, the nearest "
                                f"design has {details}")
    text = sizer.render(design, found, missed, budget, models, command)
    print(f"size: wrote {sizer.write(arguments.output, text)}")
    if missed:
        print(f"size: written with unmet budgets {', '.join(names)}: {details}")

    # The budgets judge the figures as ngspice simulates the resistor.
    for line in sizer.coefficient_lines(found):
        print(f"size: {line}")
    _, only = sizer.coefficient_misses(design, found, budget)
    if only:
        names, details = sizer.unmet(only)
        print(f"size: unmet only with the resistor coefficient {', '.join(names)}: {details}")


def bias_command(arguments):
    from swegm.sizer import bias

    corners, rows = sizer.read_spec(arguments.spec)
    budget = sizer.read_budget(arguments.budget, corners, rows)
    devices, _ = sizer.read_ota(arguments.ota)
    cell = bias.read_cell(arguments.cell)
    models = sizer.Models(corners, arguments.tables)
    found = bias.figures(models, cell, devices["tail"], devices["pair"],
                         budget.conditions["reset_level_v"])
    print(f"bias-model: tail current of {arguments.ota} with {cell.source}, uA and nA/K")
    for line in bias.table(found):
        print(line)


def views_command(arguments):
    for path in views.write_all(arguments.root, arguments.sizes):
        print(f"views: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swegm")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="build the gm/ID tables, mismatch and passives")
    command.add_argument("--folder", default=str(tables.FOLDER))
    command.add_argument("-j", "--jobs", type=int, default=None)
    command.add_argument("--force", action="store_true", help="rebuild current tables too")
    command.set_defaults(action=tables_command)

    command = commands.add_parser("charts", help="draw the gm/ID charts")
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--folder", default="build/charts")
    command.set_defaults(action=charts_command)

    command = commands.add_parser("bench-tables", help="time the tables and their lookups")
    command.add_argument("--folder", default="build/bench-tables")
    command.add_argument("-j", "--jobs", type=int, default=None)
    command.set_defaults(action=bench_command)

    command = commands.add_parser("size", help="size sh_ota and one bank")
    command.add_argument("--spec", default=str(sizer.SPEC))
    command.add_argument("--budget", default=str(sizer.BUDGET))
    command.add_argument("--output", default=str(sizer.SIZES))
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.add_argument("--best", action="store_true",
                         help="write the nearest design when a budget cannot be met")
    command.add_argument("--ota", metavar="FILE",
                         help="take sh_ota's sizes from FILE and size only the bank")
    command.add_argument("-j", "--jobs", type=int, default=None,
                         help="search workers, one a core by default")
    command.set_defaults(action=size_command)

    command = commands.add_parser("bias-model", help="model the wide bias cell over the corners")
    command.add_argument("--spec", default=str(sizer.SPEC))
    command.add_argument("--budget", default=str(sizer.BUDGET))
    command.add_argument("--ota", default="design/sh_ota/drawn.toml",
                         help="sh_ota whose tail and pair the cell drives")
    command.add_argument("--cell", default=None, help="netlist of the cell, bias_wide by default")
    command.add_argument("--tables", default=str(tables.FOLDER))
    command.set_defaults(action=bias_command)

    command = commands.add_parser("views", help="write the netlist and benches from the sizes")
    command.add_argument("--sizes", default=str(sizer.SIZES))
    command.add_argument("--root", default="build/views",
                         help="folder the views are written under, . for the committed ones")
    command.set_defaults(action=views_command)

    arguments = parser.parse_args(argv)
    if getattr(arguments, "jobs", None) is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        arguments.action(arguments)
    except (tables.TableError, spice.SpiceError, sizer.SizingError, EquationError,
            views.ViewError) as error:
        print(f"swegm {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
