"""Operating points of the whole pga for every gain code at every sign-off corner."""

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .hierarchy import leaves
from .opcheck import pga_deck
from .sizing import MOS_MODELS
from .spice import SpiceError, kit_lib, run_deck

SATURATION_MARGIN = 0.050   # V, vds minus vdsat of every device that must be saturated
TRIM_MINIMUM = 1e-6         # A, through each M14
COMMON_MODE_TT = 0.010      # V, output common mode from VDD/2 at tt without mismatch
TAIL_DESIGN = 5e-6          # A, the CMFB OTA tail at tt
TAIL_SHARE = 0.5            # of ibias, the tail elsewhere
TAIL_TOLERANCE = 0.10
TAIL, IBIAS, TRIMS = "BIAS.MP4", "BIAS.MN3", ("CORE.M14P", "CORE.M14N")

# load word b3..b0 and rs of each code
CODES = {7: ("0000", 1), 6: ("0001", 1), 5: ("0011", 1), 4: ("0111", 1),
         3: ("0000", 0), 2: ("0001", 0), 1: ("0011", 0), 0: ("0111", 0)}
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
MARK = re.compile(r"^\s*code\s+(\d+)\s*$")


class OprunError(RuntimeError):
    pass


@dataclass
class Point:
    corner: str
    code: int
    item: str
    value: float
    limit: str
    status: str


def at_least(value, minimum):
    return "pass" if value >= minimum else "fail"


def within(value, target, tolerance):
    return "pass" if abs(value - target) <= tolerance else "fail"


def worst_margin(points):
    """The saturation point with the smallest margin, or None."""
    margins = [point for point in points if point.item.startswith("margin ")]
    return min(margins, key=lambda point: point.value) if margins else None


def parse_codes(log):
    """{code: {name: value}} from a log where each code's prints follow an echo 'code N'."""
    values, code = {}, None
    for line in log.splitlines():
        mark = MARK.match(line)
        if mark:
            code = int(mark.group(1))
            values[code] = {}
            continue
        match = VALUE.match(line)
        if match and code is not None:
            values[code][match.group(1).lower()] = float(match.group(2))
    return values


def transistors(sizings):
    found = []
    for leaf in leaves("pga", sizings):
        if leaf.instance.cell:
            continue
        device = sizings[leaf.cell].device(leaf.cell, leaf.instance.size)
        if device.model in MOS_MODELS:
            found.append((leaf, device))
    return found


def corner_deck(corner, lib, netlists, sizings):
    devices = transistors(sizings)
    probes = []
    for leaf, device in devices:
        name = leaf.spice_instance("xdut", device.spice_model)
        keys = ("vds", "vdsat", "id") if not leaf.instance.switch else ("id",)
        probes += [f"print @{name}[{key}]" for key in keys]
    body = ["print i(vdd)", "print v(outp)", "print v(outn)"] + probes
    blocks = []
    vdd = corner["vdd"]
    for code, (word, rs) in CODES.items():
        alters = [f"alter vb{i} dc = {vdd if word[3 - i] == '1' else 0}" for i in range(4)]
        alters.append(f"alter vrs dc = {vdd if rs else 0}")
        blocks += alters + ["op", f"echo code {code}"] + body
    return pga_deck(corner, lib, netlists, CODES[7], "pga operating points", "\n".join(blocks))


def judge_corner(corner, values, sizings):
    points = []
    vdd = corner["vdd"]
    for code, found in sorted(values.items(), reverse=True):
        def value(name):
            if name not in found:
                raise OprunError(f"{corner['name']} code {code}: ngspice printed no {name}")
            return found[name]

        supply = -value("i(vdd)")
        points.append(Point(corner["name"], code, "idd_ua", supply * 1e6, "", "info"))
        if supply < 30e-6:
            raise OprunError(f"{corner['name']} code {code}: {supply * 1e6:.2f} uA, the reference did not start")
        common = (value("v(outp)") + value("v(outn)")) / 2 - vdd / 2
        status = within(common, 0.0, COMMON_MODE_TT) if corner["name"] == "tt" else "info"
        points.append(Point(corner["name"], code, "cm_error_mv", common * 1e3, "10 mV at tt", status))

        currents = {}
        for leaf, device in transistors(sizings):
            name = "@" + leaf.spice_instance("xdut", device.spice_model).lower()
            currents[leaf.name] = abs(value(f"{name}[id]"))
            if leaf.instance.switch or not leaf.instance.saturated:
                continue
            margin = abs(value(f"{name}[vds]")) - abs(value(f"{name}[vdsat]"))
            points.append(Point(corner["name"], code, f"margin {leaf.name}", margin * 1e3, "50 mV",
                                at_least(margin, SATURATION_MARGIN)))
        for trim in TRIMS:
            points.append(Point(corner["name"], code, f"i_{trim}_ua", currents[trim] * 1e6, "1 uA",
                                at_least(currents[trim], TRIM_MINIMUM)))
        tail, ibias = currents[TAIL], currents[IBIAS]
        if corner["name"] == "tt":
            status = within(tail, TAIL_DESIGN, TAIL_TOLERANCE * TAIL_DESIGN)
            limit = "5 uA within 10 %"
        else:
            status = within(tail / ibias, TAIL_SHARE, TAIL_TOLERANCE * TAIL_SHARE)
            limit = "ibias / 2 within 10 %"
        points.append(Point(corner["name"], code, "tail_ua", tail * 1e6, limit, status))
        points.append(Point(corner["name"], code, "ibias_ua", ibias * 1e6, "", "info"))
    return points


def oprun(sizings, netlists, corners, run_dir, workers=1, lib=None):
    lib = lib or kit_lib()

    def one(corner):
        folder = Path(run_dir) / corner["name"]
        try:
            run_deck(corner_deck(corner, lib, netlists, sizings), folder, "op")
            log = (folder / "op.out").read_text()
            values = parse_codes(log)
            if sorted(values) != sorted(CODES):
                raise OprunError(f"{corner['name']}: the log holds codes {sorted(values)}")
            return judge_corner(corner, values, sizings)
        except (SpiceError, OprunError) as error:
            return [Point(corner["name"], -1, "run", float("nan"), "", f"not run: {error}")]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = []
        for found in pool.map(one, corners):
            points += found
    return points


def write_csv(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "item", "value", "limit", "status"])
        for point in points:
            writer.writerow([point.corner, point.code, point.item, f"{point.value:.4g}", point.limit, point.status])
