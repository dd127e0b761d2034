"""Topologies of the cells that pinsize writes views for."""

from .topology import Cell, Instance
from .cells_bias import pga_bias
from .cells_core import pga, pga_core


def pga_gm(sizing):
    """Transconductor of both halves: M1, M2, M6, M8, Rs and the rs switch."""
    instances = []
    for half in ("p", "n"):
        x, s = "x" + half, "s" + half
        instances += [
            Instance("M1" + half.upper(), "M1", (x, "g" + half, s, "vss")),
            Instance("M2" + half.upper(), "M2", (x, "vbp", "vdd", "vdd")),
            Instance("M6" + half.upper(), "M6", (s, x, "vss", "vss")),
            Instance("M8" + half.upper(), "M8", ("out" + half, x, "vss", "vss")),
        ]

    # Rs chain sp, outer units, ta, inner units, tb, outer units, sn
    outer = sizing.count("pga_gm", "rs_units", "outer")
    inner = sizing.count("pga_gm", "rs_units", "inner")
    chain = ["sp"] + [f"rp{i}" for i in range(1, outer)] + ["ta"]
    chain += [f"ri{i}" for i in range(1, inner)] + ["tb"]
    chain += [f"rn{i}" for i in range(outer - 1, 0, -1)] + ["sn"]
    for index, (a, b) in enumerate(zip(chain, chain[1:]), start=1):
        instances.append(Instance(f"R{index}", "RU", (a, b, "vss")))

    instances.append(Instance("MSW", "MSW", ("ta", "rs", "tb", "vss"), switch=True))
    ports = ("gp", "gn", "outp", "outn", "vbp", "rs", "vdd", "vss")
    return Cell("pga_gm", ports, tuple(instances))


CELLS = {"pga_gm": pga_gm, "pga_core": pga_core, "pga_bias": pga_bias, "pga": pga}
