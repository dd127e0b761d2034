import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from check_guard_rings import CheckError, read_cell

NAME_PROPERTY = 61   # Magic writes an instance's name as GDS property 61
UNIT = re.compile(r"^LOAD_([a-z]+[0-9]*)_([pn])_([0-9]+)$")
DUMMY = re.compile(r"^LOAD_dummy_([0-9]+)$")
REFERENCE = "fixed"
ROW_SLIP = 0.01      # um, centres closer than this in y share a row


def read_units(path):
    """{name: (x, y)} of the centres of every instance named LOAD_*, in um, over the whole hierarchy."""
    _, top = read_cell(path, None)
    units = {}
    found = top.begin_instances_rec()
    while not found.at_end():
        name = found.current_inst_element().inst().property(NAME_PROPERTY)
        if isinstance(name, str) and name.startswith("LOAD_"):
            if not (UNIT.match(name) or DUMMY.match(name)):
                raise CheckError(f"{path}: instance name {name} is neither LOAD_GROUP_SIDE_K nor LOAD_dummy_K")
            if name in units:
                raise CheckError(f"{path}: two instances are named {name}")
            centre = found.inst_cell().dbbox().transformed(found.dtrans() * found.inst_dtrans()).center()
            units[name] = (centre.x, centre.y)
        found.next()
    if not units:
        raise CheckError(f"{path} has no load unit (no instance named LOAD_*)")
    return units


def rows_of(units):
    """Rows of (x, name), each sorted by x, bottom row first."""
    rows = []
    for name, (x, y) in sorted(units.items(), key=lambda item: item[1][1]):
        if rows and abs(y - rows[-1][0]) <= ROW_SLIP:
            rows[-1][1].append((x, name))
        else:
            rows.append((y, [(x, name)]))
    return [(y, sorted(members)) for y, members in rows]


def pitch_of(rows):
    steps = [b[0] - a[0] for _, members in rows for a, b in zip(members, members[1:])]
    if not steps:
        raise CheckError("no row holds two units, so the unit pitch is unknown")
    return min(steps)


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def check(units):
    """The failures of one array: rows that do not end in dummies and groups off the common centroid."""
    rows = rows_of(units)
    pitch = pitch_of(rows)
    failures, lines = [], [f"unit pitch {pitch:.3f} um, {len(rows)} rows, {len(units)} units"]

    # DUMMIES AT THE ROW ENDS
    for y, members in rows:
        ends = [name for _, name in (members[0], members[-1]) if not DUMMY.match(name)]
        if ends:
            failures.append(f"the row at y = {y:.3f} um ends in {', '.join(ends)}, not a dummy")

    # CENTROIDS
    groups = defaultdict(lambda: {"p": [], "n": []})
    for name, point in units.items():
        match = UNIT.match(name)
        if match:
            groups[match.group(1)][match.group(2)].append(point)
    if REFERENCE not in groups:
        raise CheckError(f"no unit of the {REFERENCE} pair, so the array has no reference centroid")
    for group, sides in groups.items():
        if not sides["p"] or not sides["n"]:
            raise CheckError(f"group {group} has units on one side only")
    reference = centroid(groups[REFERENCE]["p"] + groups[REFERENCE]["n"])

    for group in sorted(groups):
        sides = groups[group]
        p, n = centroid(sides["p"]), centroid(sides["n"])
        split = math.dist(p, n)
        shift = math.dist(centroid(sides["p"] + sides["n"]), reference)
        lines.append(f"{group}: {len(sides['p'])} + {len(sides['n'])} units, P to N {split:.3f} um "
                     f"({split / pitch:.2f} pitch), to the {REFERENCE} pair {shift:.3f} um ({shift / pitch:.2f} pitch)")
        if split > pitch:
            failures.append(f"{group}: its P and N units are {split / pitch:.2f} pitches apart, more than one")
        if shift > pitch:
            failures.append(f"{group}: its centroid is {shift / pitch:.2f} pitches from the {REFERENCE} pair's")
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="common centroid and end dummies of a load array")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            failures, lines = check(read_units(path))
        except CheckError as error:
            print(f"check_centroid: {error}", file=sys.stderr)
            failed = True
            continue
        for line in lines:
            print(f"{path.name}: {line}")
        for failure in failures:
            print(f"{path.name}: FAIL {failure}")
        failed = failed or bool(failures)
    print(f"check_centroid: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
