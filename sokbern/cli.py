import argparse
import sys
from pathlib import Path

from sokbern import gmid, th_stage
from sokbern.kit import KitError


def run_gmid(arguments):
    for name, seconds, paths in gmid.generate(arguments.out, arguments.corners, arguments.run):
        print(f"{name}: ngspice {seconds:.1f} s, wrote {', '.join(str(path) for path in paths)}")
    return 0


NETLISTS = {"th_stage": th_stage.write, "th_stage_bias": th_stage.write_bias}


def run_netlist(arguments):
    NETLISTS[arguments.cell](arguments.path)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="sokbern")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    tables = commands.add_parser("gmid", help="sweep the lv devices at each corner and write gm/ID tables")
    tables.add_argument("--out", type=Path, required=True, help="folder for the CSV tables")
    tables.add_argument("--corner", dest="corners", action="extend", nargs="+", metavar="NAME",
                        help="corners to sweep; all corners of the limits file when left out")
    tables.add_argument("--run", type=Path, default=gmid.RUN, help="folder for the decks and raw sweeps")
    tables.set_defaults(handler=run_gmid)

    netlist = commands.add_parser("netlist", help="write a cell's SPICE netlist")
    netlist.add_argument("cell", choices=sorted(NETLISTS))
    netlist.add_argument("path", type=Path)
    netlist.set_defaults(handler=run_netlist)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except KitError as error:
        print(f"sokbern: {error}", file=sys.stderr)
        return 1
