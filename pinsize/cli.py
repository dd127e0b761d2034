"""Command line of pinsize."""

import argparse
import json
import os
import sys
from pathlib import Path

from .lookup import TableError
from .opcheck import OpcheckError, opcheck, read_corners, summary, write_csv
from .sizing import SizingError, read_sizing
from .spice import SpiceError
from .refine import FINALISTS, SAMPLES, SEED, TRIALS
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

    corners = read_corners(args.corners)
    if args.process:
        corners = [corner for corner in corners if corner["process"] in args.process]
        missing = sorted(set(args.process) - {corner["process"] for corner in corners})
        if missing:
            raise OpcheckError(f"no corner of {args.corners} has process {', '.join(missing)}")
    result = opcheck(sizings, netlists, corners, args.tables, args.runs, workers=args.workers)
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


def size(args):
    import csv
    import hashlib
    from .datasheet import DatasheetError, read_datasheet
    from .first_pass import FirstPassError, size_pga
    from .first_pass_bias import size_pga_bias
    from .lookup import Lookup
    from .sizing import sizing_text
    from .tables import model_hash, resolve_kit

    if not args.first_pass:
        raise SizingError("pinsize size: only --first-pass is written so far")
    try:
        sheet = read_datasheet(args.datasheet or f"cace/{args.cell}.yaml")
    except DatasheetError as error:
        raise SizingError(str(error)) from None
    lookup = Lookup(args.tables)
    runs = Path(args.runs or f"build/{args.cell}/first_pass")
    try:
        if args.cell == "pga":
            entries, figures_origin, figures, units = size_pga(sheet, lookup, runs, workers=args.workers)
        else:
            entries, figures_origin = size_pga_bias(sheet, read_sizing(args.pga_sizing), lookup, runs)
            figures = []
    except FirstPassError as error:
        raise SizingError(f"first pass of {args.cell}: {error}") from None

    datasheet = Path(sheet.path)
    digest = hashlib.sha256(datasheet.read_bytes()).hexdigest()[:16]
    models = model_hash(resolve_kit())[:16]
    origin = {"made_by": "pinsize size --first-pass", "datasheet": str(datasheet), "datasheet_sha256": digest,
              "models": models, **figures_origin}
    if args.cell == "pga_bias":
        origin["pga_sizing"] = read_sizing(args.pga_sizing).fingerprint
    header = [f"{args.cell} sizing, written by pinsize size --first-pass from {datasheet} and the gm/ID tables;"
              " do not edit.", "Each entry sizes one half where the cell has two; w is the total width of nf"
              " single fingers."]
    out = Path(args.out or f"build/{args.cell}/sizing.toml")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizing_text(header, origin, entries))
    read_sizing(out)
    print(f"pinsize size: wrote {out}")
    if figures:
        table = out.with_name("first_pass.csv")
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            codes = sorted(figures[0].gains_db, reverse=True)
            losses = list(figures[0].losses_db)
            margins = list(figures[0].margins)
            swings = list(figures[0].swings)
            writer.writerow(["corner"] + [f"gain{c}_db" for c in codes] + ["pole_mhz", "trim_ua"]
                            + [f"{name} (dB)" for name in losses] + [f"margin {name} (V)" for name in margins]
                            + ["source of M1 (V)"] + [f"swing {name} (V)" for name in swings])
            for f in figures:
                writer.writerow([f.corner] + [f"{f.gains_db[c]:.3f}" for c in codes]
                                + [f"{f.pole_mhz:.3f}", f"{f.trim_ua:.3f}"]
                                + [f"{f.losses_db[name]:.3f}" for name in losses]
                                + [f"{f.margins[name]:.4f}" for name in margins]
                                + [f"{f.vs:.4f}"] + [f"{f.swings[name]:.4f}" for name in swings])
        print(f"pinsize size: wrote {table}")
        values = out.with_name("first_pass.json")
        values.write_text(json.dumps(units, indent=1, sort_keys=True))
        print(f"pinsize size: wrote {values}")


def gains(args):
    from .figures import FiguresError, write_gain_table

    runs = []
    for given in args.runs:
        corner, _, log = given.partition("=")
        if not corner or not log:
            raise SizingError(f"pinsize gains: --run {given!r} must be CORNER=LOG")
        try:
            runs.append((corner, args.vdd, Path(log).read_text()))
        except OSError as error:
            raise SizingError(f"cannot read the nominal amp run {log}: {error.strerror}") from None
    try:
        found = write_gain_table(runs, args.out, GAIN_TABLE_ABOUT)
    except FiguresError as error:
        raise SizingError(f"pinsize gains: {error}") from None
    for (corner, vdd), table in found.items():
        print(f"pinsize gains: {corner} at {vdd:g} V: code 7 {table[7]:.2f} dB, code 0 {table[0]:.2f} dB")
    print(f"pinsize gains: wrote {args.out}")


GAIN_TABLE_ABOUT = (
    "Typical gain of every code at 2 MHz at each corner below, at 1.08 V, no mismatch: the reference of the mc bench.",
    "Extracted level: simulated on signoff's extraction of the pga layout (wiring capacitance, parasitics = c).",
    "Generated by `make gains` (signoff sim of benches/amp/amp.sp, then pinsize gains); do not edit.",
)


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


def refine_command(args):
    import csv
    import hashlib

    from .datasheet import DatasheetError, read_datasheet
    from .first_pass import entries as pga_entries, origin_of, targets
    from .lookup import Lookup
    from .refine import SPACE, RefineError, refine
    from .sizing import sizing_text
    from .tables import model_hash, resolve_kit

    try:
        sheet = read_datasheet(args.datasheet)
    except DatasheetError as error:
        raise SizingError(str(error)) from None
    first = read_sizing(args.first_pass)
    units_path = Path(args.first_pass).with_name("first_pass.json")
    try:
        units = json.loads(units_path.read_text())
        units["measured"], units["scale"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"pinsize refine: cannot read {units_path}: {error}") from None
    try:
        best, results, chosen = refine(sheet, Lookup(args.tables), first, units, args.bias_sizing, Path(args.runs),
                                       args.trials, args.finalists, args.samples, args.seed, args.workers)
    except RefineError as error:
        raise SizingError(f"pinsize refine: {error}") from None

    datasheet = Path(sheet.path)
    origin = {"made_by": "pinsize refine", "datasheet": str(datasheet),
              "datasheet_sha256": hashlib.sha256(datasheet.read_bytes()).hexdigest()[:16],
              "models": model_hash(resolve_kit())[:16], "first_pass": first.fingerprint, "seed": args.seed,
              "trials": args.trials, "finalists": args.finalists, "samples": args.samples, "trial": best["trial"],
              "score": round(best["final_score"], 4), "score_row": best["final_row"],
              "mc_passes": best["passes"] if best["passes"] is not None else "not run",
              **{key: value for key, value in first.origin.items()
                 if key in ("i1_ua", "k", "source_v", "vbp_finger_ua", "vfb_finger_ua")},
              **origin_of(best["design"], targets(sheet), best["figures"])}
    header = [f"pga sizing, written by pinsize refine from {args.first_pass}, the gm/ID tables and ngspice runs"
              " of its finalists; do not edit.",
              "Each entry sizes one half where the cell has two; w is the total width of nf single fingers."]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizing_text(header, origin, pga_entries(best["design"])))
    read_sizing(out)
    print(f"pinsize refine: wrote {out} (trial {best['trial']}, score {best['final_score']:.4f} at {best['final_row']})")

    table = out.with_name("refine.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "state", "score", "row", *SPACE, "final_state", "final_score", "final_row",
                         "mc_passes", "reason"])
        for entry in results:
            writer.writerow([entry["trial"], entry["state"], f"{entry.get('score', float('nan')):.4f}",
                             entry.get("row", ""), *(f"{entry['choices'][name]:.4g}" for name in SPACE),
                             entry.get("final_state", ""),
                             f"{entry['final_score']:.4f}" if "final_score" in entry else "",
                             entry.get("final_row", ""), entry.get("passes", ""), entry.get("reason", "")])
    print(f"pinsize refine: wrote {table}")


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
    command.add_argument("--process", action="append", help="only the corners of this process (repeatable)")
    command.set_defaults(run=check_operating_points)

    command = pga_runs(commands, "oprun", "operating points of the pga for every code at every corner")
    command.set_defaults(run=operating_points)

    command = commands.add_parser("size", help="size a block from its datasheet")
    command.add_argument("--first-pass", action="store_true", help="the equation-based first pass")
    command.add_argument("--cell", choices=("pga", "pga_bias"), default="pga")
    command.add_argument("--datasheet", help="default cace/CELL.yaml")
    command.add_argument("--pga-sizing", default="build/pga/sizing.toml", help="for pga_bias: the pga's sizing")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--runs", help="folder of the direct ngspice runs (default build/CELL/first_pass)")
    command.add_argument("--out", help="default build/CELL/sizing.toml")
    command.add_argument("--workers", type=int, default=os.cpu_count())
    command.set_defaults(run=size)

    command = commands.add_parser("refine", help="refine the pga's first pass, with a Monte Carlo yield term")
    command.add_argument("--first-pass", default="build/pga/first_pass.toml")
    command.add_argument("--bias-sizing", default="build/pga_bias/first_pass.toml",
                         help="pga_bias sized from the first pass, for the finalists' netlists")
    command.add_argument("--datasheet", default="cace/pga.yaml")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--runs", default="build/pga/refine")
    command.add_argument("--out", default="build/pga/sizing.toml")
    command.add_argument("--trials", type=int, default=TRIALS)
    command.add_argument("--finalists", type=int, default=FINALISTS)
    command.add_argument("--samples", type=int, default=SAMPLES)
    command.add_argument("--seed", type=int, default=SEED)
    command.add_argument("--workers", type=int, default=os.cpu_count())
    command.set_defaults(run=refine_command)

    command = commands.add_parser("gains", help="write the typical gain table from nominal amp runs")
    command.add_argument("--run", action="append", required=True, dest="runs", metavar="CORNER=LOG",
                         help="run.log of the amp bench at a corner, once for each corner")
    command.add_argument("--vdd", type=float, required=True, help="the supply of every run, V")
    command.add_argument("--out", default="build/pga/gain_table.csv")
    command.set_defaults(run=gains)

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
