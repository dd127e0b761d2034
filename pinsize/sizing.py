"""Reader of design/NAME/sizing.toml."""

import hashlib
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .rules import GRID_NM, RuleError, check_transistor

# Device models pinsize may place, by sizing key "model"
MOS_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
RES_MODELS = ("res_high_po", "res_xhigh_po")
CAP_MODELS = ("cap_mim_m3_1",)
MODELS = MOS_MODELS + RES_MODELS + CAP_MODELS


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger_w(self):
        return self.w / self.nf

    @property
    def spice_model(self):
        return "sky130_fd_pr__" + self.model


@dataclass(frozen=True)
class Sizing:
    path: Path
    fingerprint: str
    origin: dict
    cells: dict          # cell -> {device name -> Device}
    counts: dict         # cell -> {group -> {key -> int}}

    def device(self, cell, name):
        try:
            return self.cells[cell][name]
        except KeyError:
            raise SizingError(f"{self.path}: no size for {cell}.{name}") from None

    def count(self, cell, group, key):
        try:
            return self.counts[cell][group][key]
        except KeyError:
            raise SizingError(f"{self.path}: no count {cell}.{group}.{key}") from None


def to_nm(value, where):
    """Size in um to an integer count of nm, refusing anything off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: size {value!r} is not a number")
    if value <= 0:
        raise SizingError(f"{where}: size {value} um is not positive")
    nm = value * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID_NM:
        raise SizingError(f"{where}: size {value} um is off the {GRID_NM} nm grid")
    return whole


def read_device(cell, name, table, path):
    where = f"{path}: {cell}.{name}"
    unknown = set(table) - {"model", "w", "l", "nf"}
    if unknown:
        raise SizingError(f"{where}: unknown keys {sorted(unknown)}")
    model = table.get("model")
    if model not in MODELS:
        raise SizingError(f"{where}: unknown device {model!r}; pinsize places {', '.join(MODELS)}")
    for key in ("w", "l"):
        if key not in table:
            raise SizingError(f"{where}: no {key}")
    w_nm = to_nm(table["w"], where + ".w")
    to_nm(table["l"], where + ".l")
    nf = table.get("nf", 1)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SizingError(f"{where}: nf {nf!r} is not a whole number of at least 1")
    if model not in MOS_MODELS and nf != 1:
        raise SizingError(f"{where}: nf is for transistors only")
    if w_nm % (GRID_NM * nf):
        raise SizingError(f"{where}: finger width {table['w']}/{nf} um is off the {GRID_NM} nm grid")
    if model in MOS_MODELS:
        try:
            check_transistor(model, w_nm / nf / 1000.0, table["l"], where)
        except RuleError as error:
            raise SizingError(str(error)) from None
    return Device(name, model, float(table["w"]), float(table["l"]), nf)


def read_counts(cell, name, table, path):
    counts = {}
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"{path}: {cell}.{name}.{key} = {value!r} is not a whole number of at least 1")
        counts[key] = value
    return counts


def read_sizing(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise SizingError(f"{path}: cannot read sizing ({error.strerror})") from None
    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: garbled sizing file ({error})") from None

    origin = data.pop("origin", None)
    if not isinstance(origin, dict) or "made_by" not in origin:
        raise SizingError(f"{path}: no [origin] table with made_by")
    if not data:
        raise SizingError(f"{path}: no cell is sized")

    cells, counts = {}, {}
    for cell, entries in data.items():
        if not isinstance(entries, dict):
            raise SizingError(f"{path}: {cell} is not a table")
        cells[cell], counts[cell] = {}, {}
        for name, table in entries.items():
            if not isinstance(table, dict):
                raise SizingError(f"{path}: {cell}.{name} is not a table")
            if "model" in table:
                cells[cell][name] = read_device(cell, name, table, path)
            else:
                counts[cell][name] = read_counts(cell, name, table, path)

    fingerprint = hashlib.sha256(raw).hexdigest()[:16]
    return Sizing(path, fingerprint, origin, cells, counts)


# WRITER
@dataclass(frozen=True)
class Entry:
    cell: str
    name: str
    values: dict        # model, w, l and nf of a device, or the whole numbers of a count table
    note: str = ""      # one comment line above the entry


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.6g}.0"
    return str(value)


def sizing_text(header, origin, entries):
    """A sizing.toml that read_sizing reads back; header lines become comments at the top."""
    lines = [f"# {line}" if line else "#" for line in header] + ["", "[origin]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in origin.items()]
    cell = None
    for entry in entries:
        if entry.cell != cell:
            lines += ["", f"# {entry.cell.upper().replace('_', ' ')}"]
            cell = entry.cell
        lines.append("")
        if entry.note:
            lines.append(f"# {entry.note}")
        lines.append(f"[{entry.cell}.{entry.name}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.values.items()]
    return "\n".join(lines) + "\n"
