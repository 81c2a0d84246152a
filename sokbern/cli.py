import argparse
import sys
from pathlib import Path

from sokbern import gmid, psd, sizing
from sokbern.cells import th_stage
from sokbern.kit import KitError
from sokbern.noise_map import MapError


def run_gmid(arguments):
    for name, seconds, paths in gmid.generate(arguments.out, arguments.corners, arguments.run):
        print(f"{name}: ngspice {seconds:.1f} s, wrote {', '.join(str(path) for path in paths)}")
    return 0


def run_size(arguments):
    spec = sizing.Spec(a_ua=arguments.a_ua, b=arguments.b, fclk_mhz=arguments.fclk_mhz,
                       settling_pct=arguments.settling_pct, kit=arguments.kit)
    result = sizing.size(spec, arguments.tables)
    for warning in result.report.warnings:
        print(f"sokbern: warning: {warning}", file=sys.stderr)
    path = sizing.write_report(result, arguments.out)
    misses = result.report.misses
    print(f"wrote {path}; {len(result.report.lines)} lines; misses: {', '.join(misses) if misses else 'none'}")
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

    sizes = commands.add_parser("size", help="size every device of the loop and write the report")
    sizes.add_argument("--a-ua", type=float, default=sizing.Spec.a_ua, help="map constant A in uA")
    sizes.add_argument("--b", type=float, default=sizing.Spec.b, help="target map slope B")
    sizes.add_argument("--fclk-mhz", type=float, default=sizing.Spec.fclk_mhz, help="clock frequency in MHz")
    sizes.add_argument("--settling-pct", type=float, default=sizing.Spec.settling_pct,
                       help="settling target in percent of A")
    sizes.add_argument("--kit", default=sizing.Spec.kit, help="process kit")
    sizes.add_argument("--tables", type=Path, default=gmid.FOLDER, help="folder of the gm/ID tables")
    sizes.add_argument("--out", type=Path, default=sizing.REPORT, help="report file")
    sizes.set_defaults(handler=run_size)

    netlist = commands.add_parser("netlist", help="write a cell's SPICE netlist")
    netlist.add_argument("cell", choices=sorted(NETLISTS))
    netlist.add_argument("path", type=Path)
    netlist.set_defaults(handler=run_netlist)

    spectrum = commands.add_parser("psd", help="the psd_flatness figure from the extracted map, worst of eight starts")
    spectrum.add_argument("--figures", type=Path, metavar="FILE",
                          help="lines 'name = value' as the transfer bench prints them; $SIGNOFF_DIR/run.log when no "
                          "map is given")
    spectrum.add_argument("--b", type=float, help="map slope B")
    spectrum.add_argument("--a-pos-ua", type=float, help="branch constant A+ in uA")
    spectrum.add_argument("--a-neg-ua", type=float, help="branch constant A- in uA")
    spectrum.add_argument("--map-offset-na", type=float, help="breakpoint offset referred to the map input, in nA")
    spectrum.add_argument("--tap-next", type=float, help="the tap's weight of x[n+1]")
    spectrum.add_argument("--tap-decision-now-ua", type=float,
                          help="the tap's steered current for D[n] = +1, the decision latched in this cycle, in uA")
    spectrum.add_argument("--tap-decision-before-ua", type=float,
                          help="the tap's steered current for D[n-1] = +1, the decision of the cycle before, in uA")
    spectrum.set_defaults(handler=psd.run)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, MapError, sizing.SpecError) as error:
        print(f"sokbern: {error}", file=sys.stderr)
        return 1
