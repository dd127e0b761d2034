"""Lookups held to direct ngspice operating points at every sign-off corner."""

import csv
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS, Instance
from .lookup import Lookup, TableError
from .netlist import device_line
from .sizing import MOS_MODELS
from .spice import SpiceError, kit_lib, run_deck
from .tables import TABLE_FINGER_W

LIMIT_PCT = 5.0          # lookup against direct .op, on gm and gds
SWITCH_LIMIT_PCT = 5.0   # switch on-resistance against the resistance it shorts
SOURCE_VOLTS = 0.18      # source of M1 set by the replica bias
PROBE_VOLTS = 1e-3       # across a switch or a resistor unit to read its resistance


class OpcheckError(RuntimeError):
    pass


@dataclass
class Row:
    corner: str
    device: str
    model: str
    quantity: str
    lookup: float | None
    direct: float | None
    error_pct: float | None
    limit_pct: float
    status: str
    note: str = ""


@dataclass
class Result:
    rows: list = field(default_factory=list)

    @property
    def failed(self):
        return [row for row in self.rows if row.status != "pass"]


def read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OpcheckError(f"cannot read corners from {path}: {error}") from None
    corners = data.get("corner")
    if not corners:
        raise OpcheckError(f"{path} lists no [[corner]]")
    for corner in corners:
        if not {"name", "process", "vdd", "temp"} <= set(corner):
            raise OpcheckError(f"{path}: corner {corner.get('name', '?')} needs name, process, vdd and temp")
    return corners


def error_pct(lookup, direct):
    if direct == 0:
        return float("inf")
    return abs(lookup / direct - 1.0) * 100.0


def judge(value_pct, limit_pct):
    return "pass" if value_pct <= limit_pct else "fail"


def worst(rows):
    """Row with the largest error; a row that could not be compared counts as the worst."""
    def key(row):
        return float("inf") if row.error_pct is None else row.error_pct
    return max(rows, key=key) if rows else None


# BENCHES
def node(cell, net):
    return net if net in cell.ports else f"xdut.{net}"


def bias_deck(cell, sizing, netlist, corner, lib):
    i1 = float(sizing.origin["i1_ua"]) * 1e-6
    diode_p = device_line(Instance("DP", "M2", ("vbp", "vbp", "vdd", "vdd")), sizing.device(cell.name, "M2"))
    diode_n = device_line(Instance("DN", "M1", ("vbi", "vbi", "vbs", "vss")), sizing.device(cell.name, "M1"))
    nets = sorted({node(cell, net) for instance in cell.instances for net in instance.nodes})
    prints = "\n".join(f"print v({net})" for net in nets)
    return f"""* {cell.name} bias bench for opcheck at {corner['name']}
.lib {lib} {corner['process']}
.include {Path(netlist).resolve()}
.temp {corner['temp']}

* SUPPLY AND CONTROL
vdd vdd 0 {corner['vdd']}
vss vss 0 0
vrs rs 0 {corner['vdd']}

* M2 LINE: I1 INTO A DIODE OF M2
ibp vbp 0 {i1}
{diode_p}

* GATE BIAS: I1 INTO A REPLICA OF M1 WHOSE SOURCE SITS NEAR {SOURCE_VOLTS} V
ibi vdd vbi {i1}
{diode_n}
rbs vbs 0 {SOURCE_VOLTS / i1}
vgp gp vbi 0
vgn gn vbi 0

* OUTPUTS HELD AT VDD/2
vop outp 0 {corner['vdd'] / 2}
von outn 0 {corner['vdd'] / 2}

xdut {' '.join(cell.ports)} {cell.name}

.control
op
{prints}
.endc
.end
"""


def terminal_voltages(cell, instance, volts):
    try:
        return [volts[f"v({node(cell, net)})"] for net in instance.nodes]
    except KeyError as error:
        raise OpcheckError(f"the bias bench printed no voltage {error}") from None


def direct_deck(cell, sizing, checks, corner, lib):
    lines = [f"* single devices of {cell.name} at their operating points, {corner['name']}",
             f".lib {lib} {corner['process']}", f".temp {corner['temp']}", ""]
    prints = []
    for instance, voltages in checks:
        device = sizing.device(cell.name, instance.size)
        tag = instance.name.lower()
        nets = [f"{terminal}_{tag}" for terminal in ("d", "g", "s", "b")]
        if instance.switch:
            middle = (voltages[0] + voltages[2]) / 2
            voltages = [middle + PROBE_VOLTS / 2, voltages[1], middle - PROBE_VOLTS / 2, voltages[3]]
            prints.append(f"print i(vd_{tag})")
        else:
            model = device.spice_model
            prints += [f"print @m.x{tag}.m{model}[gm]", f"print @m.x{tag}.m{model}[gds]"]
        lines += [f"v{terminal}_{tag} {net} 0 {value}" for terminal, net, value in zip("dgsb", nets, voltages)]
        lines.append(device_line(Instance(tag.upper(), instance.size, tuple(nets)), device))

    # one resistor unit, to weigh the switch against what it shorts
    unit = sizing.device(cell.name, "RU")
    lines += ["vr0 r0 0 0.2", f"vr1 r1 0 {0.2 - PROBE_VOLTS}", "vrb rb 0 0",
              device_line(Instance("RUNIT", "RU", ("r0", "r1", "rb")), unit)]
    prints.append("print i(vr0)")
    return "\n".join(lines + ["", ".control", "op"] + prints + [".endc", ".end", ""])


# CHECK
def check_corner(cell, sizing, netlist, corner, lookup, lib, run_dir):
    folder = Path(run_dir) / corner["name"]
    volts = run_deck(bias_deck(cell, sizing, netlist, corner, lib), folder, "bias")

    checks = [(instance, terminal_voltages(cell, instance, volts)) for instance in cell.instances
              if sizing.device(cell.name, instance.size).model in MOS_MODELS]
    direct = run_deck(direct_deck(cell, sizing, checks, corner, lib), folder, "direct")

    rows = []
    unit_ohm = PROBE_VOLTS / abs(direct["i(vr0)"])
    for instance, (vd, vg, vs, vb) in checks:
        device = sizing.device(cell.name, instance.size)
        tag = instance.name.lower()
        base = dict(corner=corner["name"], device=instance.name, model=device.model)
        if instance.switch:
            ron = PROBE_VOLTS / abs(direct[f"i(vd_{tag})"])
            shorted = sizing.count(cell.name, "rs_units", "inner") * unit_ohm
            share = ron / shorted * 100.0
            rows.append(Row(**base, quantity="ron_ohm", lookup=None, direct=ron, error_pct=share,
                            limit_pct=SWITCH_LIMIT_PCT, status=judge(share, SWITCH_LIMIT_PCT),
                            note=f"on-resistance as a share of the {shorted:.0f} Ohm it shorts"))
            continue

        sign = 1.0 if device.model.startswith("n") else -1.0
        vgs, vds, vsb = sign * (vg - vs), sign * (vd - vs), sign * (vs - vb) + 0.0
        where = f"vgs {vgs:.3f} vds {vds:.3f} vsb {vsb:.3f} V"
        if abs(device.finger_w - TABLE_FINGER_W) > 1e-9:
            note = f"not checked: finger width {device.finger_w:g} um is not the table's {TABLE_FINGER_W:g} um"
            rows += [Row(**base, quantity=q, lookup=None, direct=None, error_pct=None, limit_pct=LIMIT_PCT,
                         status="not checked", note=note) for q in ("gm", "gds")]
            continue
        try:
            point = lookup.query(device.model, corner["process"], corner["temp"], device.l,
                                 vgs, vds, vsb, nf=device.nf)
        except TableError as error:
            rows += [Row(**base, quantity=q, lookup=None, direct=None, error_pct=None, limit_pct=LIMIT_PCT,
                         status="not checked", note=f"{where}: {error}") for q in ("gm", "gds")]
            continue
        for quantity in ("gm", "gds"):
            value = direct[f"@m.x{tag}.m{device.spice_model}[{quantity}]"]
            error = error_pct(point[quantity], value)
            rows.append(Row(**base, quantity=quantity, lookup=point[quantity], direct=value, error_pct=error,
                            limit_pct=LIMIT_PCT, status=judge(error, LIMIT_PCT), note=where))
    return rows


def opcheck(sizing, cell_name, netlist, corners, tables_dir, run_dir, workers=1, lib=None):
    cell = CELLS[cell_name](sizing)
    lib = lib or kit_lib()
    lookup = Lookup(tables_dir)

    def one(corner):
        try:
            return check_corner(cell, sizing, netlist, corner, lookup, lib, run_dir)
        except (SpiceError, OpcheckError, KeyError) as error:
            return [Row(corner["name"], "(bench)", "", "op", None, None, None, LIMIT_PCT,
                        "not checked", f"{type(error).__name__}: {error}")]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        result = Result()
        for rows in pool.map(one, corners):
            result.rows += rows
    return result


def write_csv(result, path, sizing, tables_fingerprint=""):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# opcheck of {sizing.path}, sizing fingerprint {sizing.fingerprint}"
                     f"{', tables ' + tables_fingerprint if tables_fingerprint else ''}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "model", "quantity", "lookup", "direct",
                         "error_pct", "limit_pct", "status", "note"])
        for row in result.rows:
            writer.writerow([row.corner, row.device, row.model, row.quantity,
                             "" if row.lookup is None else f"{row.lookup:.6g}",
                             "" if row.direct is None else f"{row.direct:.6g}",
                             "" if row.error_pct is None else f"{row.error_pct:.3f}",
                             f"{row.limit_pct:g}", row.status, row.note])


def summary(result):
    lines = []
    corners = list(dict.fromkeys(row.corner for row in result.rows))
    for corner in corners:
        rows = [row for row in result.rows if row.corner == corner and row.quantity in ("gm", "gds")]
        top = worst(rows)
        if top is None:
            lines.append(f"{corner:<12} no lookup compared")
            continue
        shown = "not checked" if top.error_pct is None else f"{top.error_pct:.2f} %"
        lines.append(f"{corner:<12} worst {top.device} {top.quantity} {shown}")
    return lines
