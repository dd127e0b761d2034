import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
LOGARITHMIC = ("id", "gm", "gds", "gmbs")              # interpolated on their logarithm
PER_FINGER = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
AXES = ("vsb", "vds", "vgs")
TOLERANCE = 1e-9                                        # V and um


class TableError(ValueError):
    pass


def table_path(tables_dir, device, corner, temp):
    return Path(tables_dir) / f"{device}_{corner}_{temp:g}.npz"


def read_table(path, device, corner, temp, stamp):
    """Arrays of one table file, refused unless it is whole, current and for this device, corner and temperature."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table (run make tables)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            table = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: unreadable table ({error})") from None

    missing = [name for name in QUANTITIES + AXES + ("lengths", "device", "corner", "temp", "fingerprint")
               if name not in table]
    if missing:
        raise TableError(f"{path}: garbled table, no {', '.join(missing)}")
    try:
        held_stamp = str(table["fingerprint"])
        held = (str(table["device"]), str(table["corner"]), float(table["temp"]))
        shape = tuple(len(table[axis]) for axis in ("lengths",) + AXES)
    except (TypeError, ValueError) as error:
        raise TableError(f"{path}: garbled table ({error})") from None

    if held_stamp != stamp:
        raise TableError(f"{path}: stale table (fingerprint {held_stamp}, current {stamp}); run make tables")
    if held != (device, corner, float(temp)):
        raise TableError(f"{path}: holds {held[0]} at {held[1]}, {held[2]:g} C, "
                         f"not {device} at {corner}, {temp:g} C")
    for quantity in QUANTITIES:
        values = table[quantity]
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: garbled table, {quantity} is not a finite {shape} array")
        if quantity in LOGARITHMIC and not np.all(values > 0):
            raise TableError(f"{path}: garbled table, {quantity} is not positive everywhere")
    return table


class Lookup:
    """Small-signal quantities of nf single fingers from the gm/ID tables in tables_dir."""

    def __init__(self, tables_dir="build/tables", pdk=None):
        self.tables_dir = Path(tables_dir)
        self.pdk = pdk
        self.models = None
        self.tables = {}
        self.interpolators = {}

    def table(self, device, corner, temp):
        from . import tables  # tables imports this module

        key = (device, corner, float(temp))
        if key not in self.tables:
            if device not in tables.DEVICES:
                raise TableError(f"unknown device {device!r}; tabulated: {', '.join(tables.DEVICES)}")
            if self.models is None:
                self.models = tables.model_hash(tables.resolve_kit(self.pdk))
            path = table_path(self.tables_dir, device, corner, temp)
            self.tables[key] = read_table(path, device, corner, temp, tables.fingerprint(device, self.models))
        return self.tables[key]

    def interpolator(self, device, corner, temp, index):
        key = (device, corner, float(temp), index)
        if key not in self.interpolators:
            table = self.table(device, corner, temp)
            values = np.stack([np.log(table[q][index].astype(float)) if q in LOGARITHMIC
                               else table[q][index].astype(float) for q in QUANTITIES], axis=-1)
            grid = tuple(table[axis].astype(float) for axis in AXES)
            self.interpolators[key] = RegularGridInterpolator(grid, values, method="linear")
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

        values = self.interpolator(device, corner, temp, int(matches[0]))(point)[0]
        result = {}
        for quantity, value in zip(QUANTITIES, values):
            value = float(np.exp(value)) if quantity in LOGARITHMIC else float(value)
            result[quantity] = value * nf if quantity in PER_FINGER else value
        return result
