"""Lookups held to direct ngspice operating points at every sign-off corner."""

import csv
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .hierarchy import leaves
from .lookup import Lookup, TableError
from .netlist import device_line
from .sizing import MOS_MODELS
from .spice import SpiceError, kit_lib, run_deck
from .tables import TABLE_FINGER_W
from .topology import Instance

LIMIT_PCT = 5.0          # lookup against direct .op, on gm and gds
SWITCH_LIMIT_PCT = 5.0   # switch on-resistance against the resistance it shorts or switches
LOAD_SWITCH_CORNER = ("ss", 0, 1.08)   # process, temperature and supply of the load switch rule
PROBE_VOLTS = 1e-3       # across a switch or a resistor unit to read its resistance
RUNNING_AMPS = 30e-6     # supply current below which the reference has not started
CODE_7 = ("0000", 1)     # load word b3..b0 and rs of the highest gain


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
        return [row for row in self.rows if row.status not in ("pass", "left out", "info")]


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
def pga_deck(corner, lib, netlists, code_bits, title, control):
    """The whole pga at one corner: supply, inputs at VDD/2, a gain code, 2 pF on each output."""
    vdd = corner["vdd"]
    word, rs = code_bits
    includes = "\n".join(f".include {Path(path).resolve()}" for path in netlists)
    bits = "\n".join(f"vb{i} b{i} 0 {vdd if word[3 - i] == '1' else 0}" for i in range(4))
    return f"""* {title} at {corner['name']}
.lib {lib} {corner['process']}
{includes}
.temp {corner['temp']}

* SUPPLY, INPUTS AND CODE
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 {vdd / 2}
vinn inn 0 {vdd / 2}
{bits}
vrs rs 0 {vdd if rs else 0}
cop outp 0 2p
con outn 0 2p

xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga

.control
set num_threads=1
{control}
.endc
.end
"""


def switch_status(share_pct, corner, everywhere):
    """Judge a switch share at every corner, or only at the load switch rule's corner."""
    if everywhere or (corner["process"], corner["temp"], corner["vdd"]) == LOAD_SWITCH_CORNER:
        return judge(share_pct, SWITCH_LIMIT_PCT)
    return "info"


def tag(leaf):
    return leaf.name.lower().replace(".", "_")


def switch_reference(leaf, sizings):
    """Units a switch is weighed against, what they are, and whether it is held to them at every corner.

    MSW is held at every corner. A load switch is sized at ss, 0 C, 1.08 V and held there, and its
    share elsewhere is reported for information, because widening it for the other corners costs bandwidth.
    Logic and start-up devices give None.
    """
    name = leaf.instance.name
    if leaf.cell == "pga_gm" and name == "MSW":
        return sizings["pga_gm"].count("pga_gm", "rs_units", "inner"), "the inner units of Rs it shorts", True
    if leaf.cell == "pga_core" and name.startswith("SW"):
        units = 2 * sizings["pga_core"].count("pga_core", "load_units", f"pair{name[2:]}")
        return units, f"pair {name[2:]}", False
    return None


def direct_deck(checks, corner, lib, unit):
    """Single devices at their operating points, the switches on, and one resistor unit."""
    lines = [f"* single devices of the pga at their operating points, {corner['name']}",
             f".lib {lib} {corner['process']}", f".temp {corner['temp']}", ""]
    prints = []
    for leaf, device, voltages, switch in checks:
        name = tag(leaf)
        nets = [f"{terminal}_{name}" for terminal in "dgsb"]
        if switch:
            middle = (voltages[0] + voltages[2]) / 2
            voltages = [middle + PROBE_VOLTS / 2, voltages[1], middle - PROBE_VOLTS / 2, voltages[3]]
            prints.append(f"print i(vd_{name})")
        else:
            prints += [f"print @m.x{name}.m{device.spice_model}[{q}]" for q in ("gm", "gds")]
        lines += [f"v{terminal}_{name} {net} 0 {value}" for terminal, net, value in zip("dgsb", nets, voltages)]
        lines.append(device_line(Instance(name.upper(), leaf.instance.size, tuple(nets)), device))

    lines += ["vr0 r0 0 0.6", f"vr1 r1 0 {0.6 - PROBE_VOLTS}", "vrb rb 0 0",
              device_line(Instance("RUNIT", "RU", ("r0", "r1", "rb")), unit)]
    prints.append("print i(vr0)")
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + prints + [".endc", ".end", ""])


# CHECK
def check_corner(sizings, netlists, corner, lookup, lib, run_dir):
    folder = Path(run_dir) / corner["name"]
    found = leaves("pga", sizings)
    transistors = [(leaf, sizings[leaf.cell].device(leaf.cell, leaf.instance.size)) for leaf in found
                   if not leaf.instance.cell]
    transistors = [(leaf, device) for leaf, device in transistors if device.model in MOS_MODELS]
    nets = sorted({net for leaf, _ in transistors for net in leaf.nodes})
    control = "\n".join(["op", "print i(vdd)"] + [f"print v({net})" for net in nets])
    volts = run_deck(pga_deck(corner, lib, netlists, CODE_7, "pga bias bench for opcheck", control), folder, "bias")
    if -volts.get("i(vdd)", 0.0) < RUNNING_AMPS:
        raise OpcheckError(f"the reference did not start at {corner['name']}: {-volts.get('i(vdd)', 0) * 1e6:.2f} uA")

    rows, checks, references = [], [], {}
    for leaf, device in transistors:
        base = dict(corner=corner["name"], device=leaf.name, model=device.model)
        voltages = [volts[f"v({net})"] for net in leaf.nodes]
        if not leaf.instance.lookup:
            rows.append(Row(**base, quantity="", lookup=None, direct=None, error_pct=None, limit_pct=LIMIT_PCT,
                            status="left out", note="sized as a copy of another device, not from lookups"))
            continue
        if not leaf.instance.switch:
            checks.append((leaf, device, voltages, False))
            continue
        reference = switch_reference(leaf, sizings)
        if reference is None:
            rows.append(Row(**base, quantity="", lookup=None, direct=None, error_pct=None, limit_pct=LIMIT_PCT,
                            status="left out", note="logic or start-up device, not sized from lookups"))
            continue
        if leaf.cell == "pga_core":
            # a load switch is checked on: gate at 0 V, both ends and the n-well at the centre tap
            ct = voltages[3]
            voltages = [ct, 0.0, ct, ct]
        references[leaf.name] = reference
        checks.append((leaf, device, voltages, True))

    unit = sizings["pga_gm"].device("pga_gm", "RU")
    direct = run_deck(direct_deck(checks, corner, lib, unit), folder, "direct")
    unit_ohm = PROBE_VOLTS / abs(direct["i(vr0)"])

    for leaf, device, (vd, vg, vs, vb), switch in checks:
        base = dict(corner=corner["name"], device=leaf.name, model=device.model)
        name = tag(leaf)
        if switch:
            units, what, everywhere = references[leaf.name]
            ron = PROBE_VOLTS / abs(direct[f"i(vd_{name})"])
            share = ron / (units * unit_ohm) * 100.0
            rows.append(Row(**base, quantity="ron_ohm", lookup=None, direct=ron, error_pct=share,
                            limit_pct=SWITCH_LIMIT_PCT, status=switch_status(share, corner, everywhere),
                            note=f"on-resistance as a share of {what} ({units * unit_ohm:.0f} Ohm)"))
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
            value = direct[f"@m.x{name}.m{device.spice_model}[{quantity}]"]
            error = error_pct(point[quantity], value)
            rows.append(Row(**base, quantity=quantity, lookup=point[quantity], direct=value, error_pct=error,
                            limit_pct=LIMIT_PCT, status=judge(error, LIMIT_PCT), note=where))
    return rows


def opcheck(sizings, netlists, corners, tables_dir, run_dir, workers=1, lib=None):
    lib = lib or kit_lib()
    lookup = Lookup(tables_dir)

    def one(corner):
        try:
            return check_corner(sizings, netlists, corner, lookup, lib, run_dir)
        except (SpiceError, OpcheckError, KeyError) as error:
            return [Row(corner["name"], "(bench)", "", "op", None, None, None, LIMIT_PCT,
                        "not checked", f"{type(error).__name__}: {error}")]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        result = Result()
        for rows in pool.map(one, corners):
            result.rows += rows
    return result


def write_csv(result, path, sizings):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stamps = ", ".join(dict.fromkeys(f"{sizing.path} {sizing.fingerprint}" for sizing in sizings.values()))
    with path.open("w", newline="") as handle:
        handle.write(f"# opcheck of the pga, sizing fingerprints: {stamps}\n")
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
