"""Sized netlist and Magic parameters of a cell."""

from pathlib import Path

from .cells import CELLS
from .netlist import subckt
from .schematic import fill_template


def params_tcl(cell, sizing):
    lines = [f"# {cell.name} sizes, written by pinsize views from {sizing.path.name}"
             f" (sizing fingerprint {sizing.fingerprint}); do not edit"]
    for name, device in sorted(sizing.cells.get(cell.name, {}).items()):
        lines.append(f"set {name}(model) sky130_fd_pr__{device.model}")
        lines.append(f"set {name}(w) {device.w:g}")
        lines.append(f"set {name}(l) {device.l:g}")
        lines.append(f"set {name}(nf) {device.nf}")
    for group, counts in sorted(sizing.counts.get(cell.name, {}).items()):
        for key, value in sorted(counts.items()):
            lines.append(f"set {group}({key}) {value}")
    return "\n".join(lines) + "\n"


def write_views(name, sizing, design_dir="design", build_dir="build", template_dir="xschem"):
    cell = CELLS[name](sizing)
    netlist = Path(design_dir) / name / f"{name}.spice"
    schematic = netlist.with_suffix(".sch")
    params = Path(build_dir) / name / "params.tcl"

    # Fill the template first, so a bad template leaves no view behind.
    filled = fill_template(Path(template_dir) / f"{name}.sch", sizing, name)

    for path in (netlist, params):
        path.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(subckt(cell, sizing))
    schematic.write_text(filled)
    params.write_text(params_tcl(cell, sizing))
    return netlist, schematic, params
