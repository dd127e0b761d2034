"""Cells and device instances of a topology."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Instance:
    name: str        # instance name without the X prefix, as drawn in xschem
    size: str        # device entry of sizing.toml, or the name of an own cell
    nodes: tuple     # d g s b for a transistor, r0 r1 b for a resistor, the ports of an own cell
    switch: bool = False     # a switch, logic or start-up device: not sized from lookups
    cell: bool = False       # an instance of an own cell, never multiplied
    saturated: bool = True   # must stay in saturation
    lookup: bool = True      # sized from the gm/ID tables, so opcheck holds it to a direct .op


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    instances: tuple


def chain(prefix, size, start, end, units, net, vector=False):
    """Resistor units in series from start to end, body on vss.

    Plain names are PREFIX1.. on nets NET1..; vector names PREFIX[1].. on nets NET[1].., as an xschem
    vector instance PREFIX[1:units] on the bus NET[1:units-1] netlists them.
    """
    def label(base, index):
        return f"{base}[{index}]" if vector else f"{base}{index}"

    nets = [start] + [label(net, i) for i in range(1, units)] + [end]
    return [Instance(label(prefix, i), size, (a, b, "vss")) for i, (a, b) in enumerate(zip(nets, nets[1:]), start=1)]
