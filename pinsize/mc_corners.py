"""Passing samples of the Monte Carlo row at each corner, from the values that `signoff sim` leaves.

`make mc-corners` runs the mc bench at every 1.08 V corner (signoff/pga_mc_corners.toml), then
`python3 -m pinsize.mc_corners VALUES --row NAME --samples N --corner C ...` prints one line per corner
and exits 1 when a corner is missing or its row is missed.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

WHERE = re.compile(r"^(\S+) vdd=(\S+), mean of (\d+) samples$")
LEAST_SHARE = 0.95


class CornersError(RuntimeError):
    pass


def shares(path, row):
    """{corner: (vdd, share of passing samples, samples)} of the row's lines in a values.csv."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CornersError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CornersError(f"{path}: the first line must name the columns row, where and value")
    found = {}
    for line in reader:
        if line["row"] != row:
            continue
        match = WHERE.match(line["where"] or "")
        if not match:
            raise CornersError(f"{path}: {row} at {line['where']!r} is not 'CORNER vdd=V, mean of N samples'")
        corner, vdd, samples = match.group(1), match.group(2), int(match.group(3))
        try:
            share = float(line["value"])
        except (TypeError, ValueError):
            raise CornersError(f"{path}: {row} at {corner} has the value {line['value']!r}") from None
        if not 0 <= share <= 1 or corner in found:
            raise CornersError(f"{path}: {row} at {corner} is listed twice or is not a share ({share})")
        found[corner] = (vdd, share, samples)
    return found


def report(found, corners, samples, least=LEAST_SHARE):
    """Lines of passing counts, one per corner in the given order, and whether every corner holds."""
    lines, held = [], True
    for corner in corners:
        if corner not in found:
            raise CornersError(f"no result for {corner}")
        vdd, share, runs = found[corner]
        if runs != samples:
            raise CornersError(f"{corner} has {runs} samples, not {samples}")
        passing = round(share * runs)
        if not math.isclose(passing, share * runs, abs_tol=1e-6):
            raise CornersError(f"{corner}: a share of {share} is no whole count of {runs} samples")
        met = passing >= math.ceil(least * runs - 1e-9)
        held = held and met
        lines.append(f"{corner:12s} vdd={vdd}  {passing:2d} of {runs} samples pass  {'met' if met else 'missed'}")
    return lines, held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pinsize.mc_corners", description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of the signoff sim run")
    parser.add_argument("--row", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", action="append", required=True, dest="corners")
    args = parser.parse_args(argv)
    try:
        lines, held = report(shares(args.values, args.row), args.corners, args.samples)
    except CornersError as error:
        print(f"mc_corners: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{args.row}: {'met' if held else 'missed'} at {'every corner' if held else 'some corners'}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
