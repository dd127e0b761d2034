import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

RING_NAME = {"n": "p+ ring", "p": "n ring"}
DEVICE_NAME = {"n": "nMOS", "p": "pMOS"}
SHOWN_STRAYS = 8


class CheckError(Exception):
    pass


def read_groups(path, cell):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"cannot read groups file {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"groups file {path} is garbled: {error}")

    if cell not in table:
        raise CheckError(f"cell {cell} is not listed in {path}")
    entries = table[cell]
    if not isinstance(entries, dict) or not entries:
        raise CheckError(f"{path}: [{cell}] must hold one table per group")

    groups = {}
    for name, entry in entries.items():
        where = f"{path}: [{cell}.{name}]"
        if not isinstance(entry, dict) or set(entry) != {"kind", "length", "gates"}:
            raise CheckError(f"{where} must have exactly kind, length and gates")
        kind, length, gates = entry["kind"], entry["length"], entry["gates"]
        if kind not in RING_NAME:
            raise CheckError(f"{where} kind must be \"n\" or \"p\", not {kind!r}")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
            raise CheckError(f"{where} length must be a positive number of um, not {length!r}")
        if isinstance(gates, bool) or not isinstance(gates, int) or gates <= 0:
            raise CheckError(f"{where} gates must be a positive integer, not {gates!r}")
        groups[name] = (kind, float(length), gates)
    return groups


def read_cell(path, cell_name):
    if not Path(path).is_file():
        raise CheckError(f"GDS {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"GDS {path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"GDS {path} must have one top cell (found {names}), or name it with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def gate_length(gate, poly_edges):
    box = gate.bbox()
    sides = kdb.Region(gate).edges() & poly_edges
    if sides.is_empty():
        return min(box.width(), box.height())
    edge = next(sides.each())
    return box.height() if edge.dy() == 0 else box.width()


def enclosures(rings):
    # every hole of a merged tap shape is one enclosure, so rings that share a side still count apart
    for ring in rings.each():
        for k in range(ring.holes()):
            yield kdb.Polygon(list(ring.each_point_hole(k)))


def check_cell(layout, cell, groups):
    dbu = layout.dbu
    diff, tap, poly = flat(layout, cell, DIFF), flat(layout, cell, TAP), flat(layout, cell, POLY)
    nwell, nsdm, psdm = flat(layout, cell, NWELL), flat(layout, cell, NSDM), flat(layout, cell, PSDM)

    # gates and their kind
    gates = (poly & diff).merged()
    by_kind = {"n": gates.outside(nwell), "p": gates.inside(nwell)}
    straddling = gates - by_kind["n"] - by_kind["p"]

    # rings and what each hole holds
    rings = {"n": ((tap & psdm) - nwell).merged(), "p": (tap & nsdm & nwell).merged()}
    poly_edges = poly.edges()
    held = []
    for kind in ("n", "p"):
        for hole in enclosures(rings[kind]):
            inside = gates.inside(kdb.Region(hole))
            lengths = {(k, gate_length(g, poly_edges)) for k in ("n", "p")
                       for g in (inside & by_kind[k]).each()}
            held.append((kind, inside, lengths))

    # groups: rings are told apart by kind and gate length, and groups of one kind and length by gate count
    verdicts = {}
    grouped = kdb.Region()
    classes = {}
    for name, (kind, length, _) in groups.items():
        classes.setdefault((kind, length), []).append(name)
    for (kind, length), names in classes.items():
        wanted = {(kind, round(length / dbu))}
        matches = []
        for ring_kind, inside, lengths in held:
            # concentric rings around the same gates count once
            if ring_kind == kind and lengths == wanted and all(not (inside ^ m).is_empty() for m in matches):
                matches.append(inside)
        free = list(matches)
        for name in names:
            count = groups[name][2]
            if not matches:
                verdicts[name] = (0, f"FAIL: no {RING_NAME[kind]} holds only {DEVICE_NAME[kind]} gates of L {length:g} um")
            elif len(matches) > len(names):
                verdicts[name] = (sum(m.count() for m in matches), f"FAIL: its gates are spread over {len(matches)} rings")
            else:
                pick = next((m for m in free if m.count() == count), None)
                if pick is None:
                    verdicts[name] = (free[0].count() if free else 0, f"FAIL: list says {count} gates")
                else:
                    free.remove(pick)
                    verdicts[name] = (count, "pass")
        for inside in matches:
            grouped += inside
    failed = 0
    for name, (kind, _, _) in groups.items():
        found, verdict = verdicts[name]
        failed += verdict != "pass"
        print(f"{cell.name} {name:<16} {RING_NAME[kind]:<8} {found:4d} gates  {verdict}")

    # gates outside every ring of their kind, and gates in no listed group
    stray = straddling.dup()
    for kind in ("n", "p"):
        ringed = kdb.Region()
        for ring_kind, inside, _ in held:
            if ring_kind == kind:
                ringed += inside
        stray += by_kind[kind] - ringed
    stray = stray.merged()
    unlisted = gates.count() - grouped.merged().count()
    for gate in list(stray.each())[:SHOWN_STRAYS]:
        centre = gate.bbox().center()
        print(f"{cell.name} gate at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um "
              "is not inside a ring of its kind")

    passed = failed == 0 and stray.is_empty() and unlisted == 0
    print(f"{cell.name}: {len(groups) - failed} of {len(groups)} groups pass, "
          f"{stray.count()} of {gates.count()} gates outside rings, "
          f"{unlisted} in no listed group: {'PASS' if passed else 'FAIL'}")
    return passed


def main():
    parser = argparse.ArgumentParser(description="check the guard rings of a cell's transistor groups")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--groups", default=str(Path(__file__).with_name("guard_rings.toml")))
    parser.add_argument("--cell")
    args = parser.parse_args()

    try:
        passed = True
        for path in args.gds:
            layout, cell = read_cell(path, args.cell)
            groups = read_groups(args.groups, cell.name)
            passed = check_cell(layout, cell, groups) and passed
    except CheckError as error:
        print(f"check_guard_rings: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"check_guard_rings: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
