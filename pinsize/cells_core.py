"""Topologies of the PGA core (signal path around pga_gm) and of the top cell pga."""

from .topology import Cell, Instance, chain

PAIRS = 4


def inverter(name, a, y):
    return [Instance(f"MP{name}", "INVP", (y, a, "vdd", "vdd"), switch=True),
            Instance(f"MN{name}", "INVN", (y, a, "vss", "vss"), switch=True)]


def pga_core(sizing):
    """Coupling, input bias, pga_gm, output current sources, CMFB trim sinks, load array and decoding."""
    instances = [Instance("GM", "pga_gm", ("gp", "gn", "outp", "outn", "vbp", "rsi", "vdd", "vss"), cell=True)]

    # coupling capacitors and gate bias
    capacitors = sizing.count("pga_core", "c1_units", "count")
    bias = sizing.count("pga_core", "rb_units", "count")
    for half in ("p", "n"):
        side = half.upper()
        instances += [Instance(f"C1{side}[{i}]", "C1", ("g" + half, "in" + half))
                      for i in range(1, capacitors + 1)]
        instances += chain(f"RB{side}", "RB", "vbi", "g" + half, bias, "b" + half, vector=True)

    # output current sources and CMFB trim sinks
    for half in ("p", "n"):
        side, out = half.upper(), "out" + half
        instances += [Instance(f"M12{side}", "M12", (out, "vbp", "vdd", "vdd")),
                      Instance(f"M14{side}", "M14", (out, "vfb", "vss", "vss"))]

    # load array
    fixed = sizing.count("pga_core", "load_units", "fixed")
    instances += chain("RFP", "RU", "outp", "ct", fixed, "fp", vector=True)
    instances += chain("RFN", "RU", "ct", "outn", fixed, "fn", vector=True)
    for i in range(PAIRS):
        units = sizing.count("pga_core", "load_units", f"pair{i}")
        instances += chain(f"RS{i}P", "RU", "outp", f"ap{i}", units, f"s{i}p", vector=True)
        instances.append(Instance(f"SW{i}", f"SW{i}", (f"ap{i}", f"gb{i}", f"an{i}", "ct"), switch=True))
        instances += chain(f"RS{i}N", "RU", f"an{i}", "outn", units, f"s{i}n", vector=True)

    # decoding
    for i in range(PAIRS):
        instances += inverter(f"B{i}", f"b{i}", f"gb{i}")
    instances += inverter("R1", "rs", "rsb") + inverter("R2", "rsb", "rsi")

    ports = ("inp", "inn", "outp", "outn", "b3", "b2", "b1", "b0", "rs", "vbp", "vbi", "vfb", "ct", "vdd", "vss")
    return Cell("pga_core", ports, tuple(instances))


def pga(sizing):
    """Top cell: the core and its bias block."""
    instances = (
        Instance("CORE", "pga_core", ("inp", "inn", "outp", "outn", "b3", "b2", "b1", "b0", "rs",
                                      "vbp", "vbi", "vfb", "ct", "vdd", "vss"), cell=True),
        Instance("BIAS", "pga_bias", ("vbp", "vbi", "vfb", "ct", "vcm_ref", "vdd", "vss"), cell=True),
    )
    ports = ("vdd", "vss", "inp", "inn", "outp", "outn", "b3", "b2", "b1", "b0", "rs", "vcm_ref")
    return Cell("pga", ports, instances)
