"""Devices of a cell hierarchy with the ngspice names of their nets."""

from dataclasses import dataclass

from .cells import CELLS


@dataclass(frozen=True)
class Leaf:
    path: tuple          # instance names from the top cell down, the device last
    cell: str            # cell that holds the device
    instance: object     # its pinsize.cells.Instance
    nodes: tuple         # ngspice names of its nets, with the top cell instantiated as TOP

    @property
    def name(self):
        return ".".join(self.path)

    def spice_instance(self, top, model):
        """ngspice name of the device inside a kit subcircuit, e.g. m.xdut.xgm.xm1p.msky130_fd_pr__nfet_01v8."""
        return ".".join(["m", top] + [f"x{part.lower()}" for part in self.path] + [f"m{model}"])


def leaves(cell_name, sizings, top="xdut", path=(), nets=None):
    """Every device below cell_name; sizings maps each cell name to the Sizing that sizes it."""
    cell = CELLS[cell_name](sizings[cell_name])
    if nets is None:
        nets = {port: port for port in cell.ports}

    def resolve(net):
        if net in nets:
            return nets[net]
        return ".".join([top] + [f"x{part.lower()}" for part in path] + [net])

    found = []
    for instance in cell.instances:
        nodes = tuple(resolve(net) for net in instance.nodes)
        if instance.cell:
            child = CELLS[instance.size](sizings[instance.size])
            if len(child.ports) != len(nodes):
                raise ValueError(f"{cell_name}.{instance.name} has {len(nodes)} nets for the "
                                 f"{len(child.ports)} ports of {instance.size}")
            found += leaves(instance.size, sizings, top, path + (instance.name,), dict(zip(child.ports, nodes)))
        else:
            found.append(Leaf(path + (instance.name,), cell_name, instance, nodes))
    return found
