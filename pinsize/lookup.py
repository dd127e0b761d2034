from pathlib import Path

import numpy as np

from .devices import (AXES, DEVICES, LOGARITHMIC, QUANTITIES, TableError, fingerprint, model_hash, read_table,
                      resolve_kit, table_path)

PER_FINGER = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
TOLERANCE = 1e-9  # V and um


class Lookup:
    """Small-signal quantities of nf single fingers from the gm/ID tables in tables_dir."""

    def __init__(self, tables_dir="build/tables", pdk=None):
        self.tables_dir = Path(tables_dir)
        self.pdk = pdk
        self.models = None
        self.tables = {}
        self.interpolators = {}

    def table(self, device, corner, temp):
        key = (device, corner, float(temp))
        if key not in self.tables:
            if device not in DEVICES:
                raise TableError(f"unknown device {device!r}; tabulated: {', '.join(DEVICES)}")
            if self.models is None:
                self.models = model_hash(resolve_kit(self.pdk))
            path = table_path(self.tables_dir, device, corner, temp)
            self.tables[key] = read_table(path, device, corner, temp, fingerprint(device, self.models))
        return self.tables[key]

    def interpolator(self, device, corner, temp, index):
        key = (device, corner, float(temp), index)
        if key not in self.interpolators:
            table = self.table(device, corner, temp)
            values = np.stack([np.log(table[q][index].astype(float)) if q in LOGARITHMIC
                               else table[q][index].astype(float) for q in QUANTITIES], axis=-1)
            grid = tuple(table[axis].astype(float) for axis in AXES)
            self.interpolators[key] = (grid, values)
        return self.interpolators[key]

    def query(self, device, corner, temp, l, vgs, vds, vsb, nf=1):
        """The ten quantities of nf fingers at source-referenced magnitudes (VSG, VSD, VBS for a pMOS)."""
        table = self.table(device, corner, temp)
        where = f"{device} at {corner}, {temp:g} C"

        lengths = table["lengths"]
        matches = np.flatnonzero(np.abs(lengths - l) < TOLERANCE)
        if len(matches) != 1:
            listed = ", ".join(f"{length:g}" for length in lengths)
            raise TableError(f"{where}: l = {l:g} um is not tabulated (tabulated: {listed} um)")
        if isinstance(nf, bool) or not isinstance(nf, (int, np.integer)) or nf < 1:
            raise TableError(f"{where}: nf = {nf!r} is not a whole number of at least 1")

        point = []
        for axis, value in zip(AXES, (vsb, vds, vgs)):
            low, high = float(table[axis][0]), float(table[axis][-1])
            if not low - TOLERANCE <= value <= high + TOLERANCE:
                raise TableError(f"{where}: {axis} = {value:g} V is outside the table ({low:g} to {high:g} V)")
            point.append(min(max(value, low), high))

        values = trilinear(*self.interpolator(device, corner, temp, int(matches[0])), point)
        result = {}
        for quantity, value in zip(QUANTITIES, values):
            value = float(np.exp(value)) if quantity in LOGARITHMIC else float(value)
            result[quantity] = value * nf if quantity in PER_FINGER else value
        return result


def trilinear(grid, values, point):
    """Linear interpolation on the grid of the three axes, every quantity at once."""
    starts, weights = [], []
    for axis, x in zip(grid, point):
        j = min(max(int(np.searchsorted(axis, x, side="right")) - 1, 0), len(axis) - 2)
        w = (x - axis[j]) / (axis[j + 1] - axis[j])
        starts.append(j)
        weights.append(np.array([1 - w, w]))
    i, j, k = starts
    block = values[i:i + 2, j:j + 2, k:k + 2]
    return np.einsum("i,j,k,ijkq->q", *weights, block)
