import sys

import klayout.db as kdb

PITCH = 1.89                 # um, a 1.41 um unit and a 0.48 um gap
FIXED = ["dummy", "fixed_p", "fixed_n", "fixed_n", "fixed_p", "dummy"]
PAIR = ["dummy", "pair0_p", "pair0_n", "pair0_n", "pair0_p", "dummy"]


# ROWS: (y in um, x of the first unit in pitches, units left to right)
def rows(case):
    shift = {"good": 0.0, "reversed": 0.0, "shift_inside": 0.99, "shift_outside": 1.01, "off_centre": 3.0}
    split = {"split_inside": 0.99, "split_outside": 1.01}
    fixed = [(0.0, 0.0, FIXED), (20.0, 0.0, FIXED)]
    if case in shift:
        return fixed + [(10.0, shift[case], PAIR)]
    if case in split:
        half = split[case] * PITCH / 2
        return fixed + [(10.0 - half, 1.0, ["dummy", "pair0_p", "pair0_p", "dummy"]),
                        (10.0 + half, 1.0, ["dummy", "pair0_n", "pair0_n", "dummy"])]
    if case == "no_dummy_right":
        return [fixed[0], (20.0, 0.0, FIXED[:-1]), (10.0, 0.0, PAIR)]
    if case == "no_dummy_left":
        return [fixed[0], (20.0, 1.0, FIXED[1:]), (10.0, 0.0, PAIR)]
    if case == "garbled":
        return fixed + [(10.0, 0.0, PAIR[:1] + ["pair0_q"] + PAIR[2:])]
    if case == "no_fixed":
        return [(y, x, [u.replace("fixed", "pair1") for u in units]) for y, x, units in fixed] + [(10.0, 0.0, PAIR)]
    raise SystemExit(f"unknown case {case}")


def main():
    case, out = sys.argv[1:]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pga_core")
    unit = layout.create_cell("res_unit")
    unit.shapes(layout.layer(66, 20)).insert(kdb.DBox(-0.705, -0.2, 0.705, 0.2))

    placed, count = [], {}
    for y, first, units in rows(case):
        for i, name in enumerate(units):
            count[name] = count.get(name, 0) + 1
            x = (first + i) * PITCH
            placed.append((f"LOAD_{name}_{count[name]}", x, y))
    if case == "reversed":
        placed.reverse()
    for name, x, y in placed:
        instance = top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(x, y)))
        instance.set_property(61, name)
    layout.write(out)


if __name__ == "__main__":
    main()
