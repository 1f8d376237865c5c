# ----------------------------------------------------------------------------
# cli.py: command line of the swegm sizer
# ----------------------------------------------------------------------------

import argparse
import sys

from swegm import spice, tables


def tables_command(arguments):
    seconds = tables.build_all(arguments.folder, arguments.jobs, arguments.force,
                               report=lambda line: print(line, flush=True))
    print(f"tables: all current in {arguments.folder}, {seconds:.1f} s")


def charts_command(arguments):
    from swegm import charts

    for path in charts.write_all(arguments.tables, arguments.folder):
        print(f"charts: wrote {path}")


def bench_command(arguments):
    from swegm import tables_bench

    tables_bench.run(arguments.folder, arguments.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swegm")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="build the gm/ID tables")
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

    arguments = parser.parse_args(argv)
    if getattr(arguments, "jobs", None) is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        arguments.action(arguments)
    except (tables.TableError, spice.SpiceError) as error:
        print(f"swegm {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
