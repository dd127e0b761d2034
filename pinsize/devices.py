import hashlib
import json
import os
import zipfile
import zlib
from pathlib import Path

import numpy as np

from . import __version__


class TableError(ValueError):
    pass


# DEVICES
TABLE_FINGER_W = 5.0  # um; every device is a whole number of single fingers of this width

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 85)
LENGTHS = {
    "nfet_01v8": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    "nfet_01v8_lvt": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0),
}
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
LOGARITHMIC = ("id", "gm", "gds", "gmbs")  # interpolated on their logarithm
AXES = ("vsb", "vds", "vgs")

# GRID, IN UNITS OF 0.1 MV
# Each axis is a (start, stop, step) range from which both the dc sweeps and the table axes are made
VGS_SWEEP = (0, 12000, 100)
VDS_SWEEPS = ((250, 12000, 250), (375, 3875, 250))  # 25 mV steps, then the midpoints near the saturation edge
VSB_SWEEP = (0, 6000, 1000)
UNIT = 1e-4


def sweep_values(start, stop, step):
    return list(range(start, stop + 1, step))


VGS = np.array(sweep_values(*VGS_SWEEP)) * UNIT
VDS = np.array(sorted({v for sweep in VDS_SWEEPS for v in sweep_values(*sweep)})) * UNIT
VSB = np.array(sweep_values(*VSB_SWEEP)) * UNIT


# KIT
def model_dir(kit):
    return kit / "libs.tech" / "combined"


def resolve_kit(pdk=None):
    """Path of the kit $PDK_ROOT/PDK, refused unless its combined models are there."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = pdk or os.environ.get("PDK") or "sky130A"
    kit = root / name
    library = model_dir(kit) / "sky130.lib.spice"
    if not library.is_file() or not (model_dir(kit) / "continuous").is_dir():
        raise TableError(f"kit {name} not found: {library} does not exist (PDK_ROOT={root})")
    return kit


def model_hash(kit):
    digest = hashlib.sha256()
    files = [model_dir(kit) / "sky130.lib.spice"]
    files += sorted(path for path in (model_dir(kit) / "continuous").rglob("*") if path.is_file())
    for path in files:
        digest.update(str(path.relative_to(model_dir(kit))).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


# TABLE FILES
def fingerprint(device, models):
    """Fingerprint of one device's tables from the model hash, the grid, its lengths and the code version."""
    setup = {
        "vgs": VGS_SWEEP, "vds": VDS_SWEEPS, "vsb": VSB_SWEEP,
        "lengths": LENGTHS[device], "finger_w": TABLE_FINGER_W, "version": __version__,
    }
    text = models + json.dumps(setup, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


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
