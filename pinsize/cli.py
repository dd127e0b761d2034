"""Command line of pinsize."""

import argparse
import os
import sys

from .lookup import TableError
from .opcheck import OpcheckError, opcheck, read_corners, summary, write_csv
from .sizing import SizingError, read_sizing
from .spice import SpiceError
from .tables import CORNERS, DEVICES, TEMPS, build_tables
from .views import write_views


def views(args):
    sizing = read_sizing(args.sizing)
    for cell in args.cells:
        for path in write_views(cell, sizing, args.design, args.build):
            print(f"pinsize views: wrote {path}")


def tables(args):
    try:
        build_tables(args.out, devices=args.device or DEVICES, corners=args.corner or CORNERS,
                     temps=args.temp or TEMPS, workers=args.workers, pdk=args.pdk)
    except TableError as error:
        print(f"pinsize: {error}", file=sys.stderr)
        raise SystemExit(2) from None


def pga_sizings(args):
    """The sizing of every cell of the pga, by cell name."""
    pga_sizing, bias_sizing = read_sizing(args.sizing), read_sizing(args.bias_sizing)
    return {"pga_gm": pga_sizing, "pga_core": pga_sizing, "pga": pga_sizing, "pga_bias": bias_sizing}


def check_operating_points(args):
    sizings = pga_sizings(args)
    netlists = []
    for cell, sizing in sizings.items():
        netlist = f"{args.design}/{cell}/{cell}.spice"
        try:
            first = open(netlist).readline()
        except OSError as error:
            raise OpcheckError(f"cannot read {netlist}: {error.strerror}") from None
        if sizing.fingerprint not in first:
            raise OpcheckError(f"{netlist} was not written from {sizing.path} as it is now; run pinsize views")
        netlists.append(netlist)

    result = opcheck(sizings, netlists, read_corners(args.corners), args.tables, args.runs, workers=args.workers)
    write_csv(result, args.out, sizings)
    for line in summary(result):
        print(f"opcheck: {line}")
    compared = [row for row in result.rows if row.status not in ("left out", "info")]
    left_out = len(result.rows) - len(compared)
    if result.failed:
        for row in result.failed[:10]:
            shown = "" if row.error_pct is None else f" {row.error_pct:.2f} % (limit {row.limit_pct:g} %)"
            print(f"opcheck: {row.status}: {row.corner} {row.device} {row.quantity}{shown} {row.note}")
        print(f"opcheck: FAIL: {len(result.failed)} of {len(compared)} comparisons failed or were not made;"
              f" see {args.out}")
        raise SystemExit(1)
    print(f"opcheck: PASS: {len(compared)} comparisons, {left_out} rows left out or for information;"
          f" see {args.out}")


def operating_points(args):
    from .oprun import oprun, write_csv as write_points

    sizings = pga_sizings(args)
    netlists = [f"{args.design}/{cell}/{cell}.spice" for cell in sizings]
    points = oprun(sizings, netlists, read_corners(args.corners), args.runs, workers=args.workers)
    write_points(points, args.out)
    failed = [point for point in points if point.status not in ("pass", "info")]
    for point in failed[:20]:
        print(f"oprun: {point.status}: {point.corner} code {point.code} {point.item} {point.value:.4g}"
              f" (limit {point.limit})")
    print(f"oprun: {'FAIL' if failed else 'PASS'}: {len(failed)} of {len(points)} points fail; see {args.out}")
    if failed:
        raise SystemExit(1)


def datasheet(args):
    from .datasheet import DatasheetError, format_rows, read_datasheet
    try:
        sheet = read_datasheet(args.path)
    except DatasheetError as error:
        print(f"pinsize: {error}", file=sys.stderr)
        print("datasheet: refused", file=sys.stderr)
        raise SystemExit(2) from None
    for warning in sheet.warnings:
        print(f"pinsize: {sheet.path}: CACE: {warning}", file=sys.stderr)
    print(f"{sheet.name}: {sheet.description}")
    print(f"pins: {' '.join(pin.name for pin in sheet.pins)}")
    print(f"corners: {len(sheet.corners)}: {' '.join(corner.name for corner in sheet.corners)}")
    for line in format_rows(sheet):
        print(line)


def pga_runs(commands, name, help):
    """A subcommand that simulates the whole pga at the sign-off corners."""
    command = commands.add_parser(name, help=help)
    command.add_argument("--sizing", default="design/pga/sizing.toml")
    command.add_argument("--bias-sizing", default="design/pga_bias/sizing.toml")
    command.add_argument("--design", default="design")
    command.add_argument("--corners", default="signoff/pga.limits.toml")
    command.add_argument("--runs", default=f"build/pga/{name}")
    command.add_argument("--out", default=f"build/pga/{name}.csv")
    command.add_argument("--workers", type=int, default=os.cpu_count())
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pinsize")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write sized netlists and Magic parameters")
    command.add_argument("--sizing", default="design/pga/sizing.toml")
    command.add_argument("--design", default="design")
    command.add_argument("--build", default="build")
    command.add_argument("cells", nargs="*", default=["pga_gm"])
    command.set_defaults(run=views)

    command = commands.add_parser("tables", help="build the gm/ID tables from ngspice sweeps")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--workers", type=int, default=os.cpu_count())
    command.add_argument("--pdk", help="kit under $PDK_ROOT (default $PDK, else sky130A)")
    command.add_argument("--device", action="append", choices=DEVICES)
    command.add_argument("--corner", action="append", choices=CORNERS)
    command.add_argument("--temp", action="append", type=int, choices=TEMPS)
    command.set_defaults(run=tables)

    command = pga_runs(commands, "opcheck", "hold lookups to direct ngspice operating points")
    command.add_argument("--tables", default="build/tables")
    command.set_defaults(run=check_operating_points)

    command = pga_runs(commands, "oprun", "operating points of the pga for every code at every corner")
    command.set_defaults(run=operating_points)

    command = commands.add_parser("datasheet", help="read a CACE datasheet and print its rows")
    command.add_argument("path", help="the datasheet, for instance cace/pga.yaml")
    command.set_defaults(run=datasheet)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OpcheckError, SpiceError, TableError) as error:
        print(f"pinsize: {error}", file=sys.stderr)
        print("opcheck: FAIL" if args.command == "opcheck" else f"{args.command}: FAIL", file=sys.stderr)
        return 2
    except SizingError as error:
        print(f"pinsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
