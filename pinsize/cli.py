"""Command line of pinsize."""

import argparse
import sys

from .sizing import SizingError, read_sizing
from .views import write_views


def views(args):
    sizing = read_sizing(args.sizing)
    for cell in args.cells:
        for path in write_views(cell, sizing, args.design, args.build):
            print(f"pinsize views: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pinsize")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write sized netlists and Magic parameters")
    command.add_argument("--sizing", default="design/pga/sizing.toml")
    command.add_argument("--design", default="design")
    command.add_argument("--build", default="build")
    command.add_argument("cells", nargs="*", default=["pga_gm"])
    command.set_defaults(run=views)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SizingError as error:
        print(f"pinsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
