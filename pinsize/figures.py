"""Figures that the amp and mc benches derive from the per-code values their decks print.

signoff runs `python3 -m pinsize.figures BENCH` after each run of the bench's deck, from the project's root,
with SIGNOFF_DIR set to the run's folder (the deck's output is SIGNOFF_DIR/run.log) and SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_TEMP naming the run's corner, supply and temperature. The mc bench compares each
sample with the typical gains of its own corner and supply, from the committed gain table, or from the
table that PINSIZE_GAIN_TABLE names (the study of `make mc-corners` runs corners the committed table leaves out).
"""

import csv
import math
import os
import re
import sys
from pathlib import Path

from .datasheet import DatasheetError, read_datasheet

CODES = (7, 6, 5, 4, 3, 2, 1, 0)
PER_CODE = re.compile(r"^\s*([a-z_]+)_code(\d)\s*=\s*(\S+)\s*$", re.I)
GAIN_TABLE = Path("doc/pga_gain_table.csv")
GAIN_TABLE_VARIABLE = "PINSIZE_GAIN_TABLE"   # names another table, for the study of make mc-corners
REJECTION_TEMP = 27.0       # C, of the runs that give CMRR and PSRR
DATASHEET = Path("cace/pga.yaml")


class FiguresError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FiguresError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FiguresError(f"{where}: {text!r} is not a finite number")
    return value


def per_code(log, names):
    """{name: {code: value}} of the 'NAME_codeN = value' lines, each name printed once for every code."""
    found = {name: {} for name in names}
    for line in log.splitlines():
        match = PER_CODE.match(line)
        if not match or match.group(1).lower() not in found:
            continue
        name, code = match.group(1).lower(), int(match.group(2))
        if code in found[name]:
            raise FiguresError(f"{name}_code{code} is printed twice")
        found[name][code] = number(match.group(3), f"{name}_code{code}")
    for name, values in found.items():
        missing = [code for code in CODES if code not in values]
        if missing:
            raise FiguresError(f"no {name} for code{'s' if len(missing) > 1 else ''} "
                               f"{', '.join(map(str, missing))}")
    return found


def monotonic(gains):
    """1 when each code's gain is above the gain of the next lower code."""
    return int(all(gains[code] > gains[code - 1] for code in CODES if code > 0))


def amp(log):
    values = per_code(log, ("gain_db", "idd_ua", "vocm_mv", "cm_to_cm_db", "supply_to_cm_db"))
    gains = values["gain_db"]
    return {"gain_max_db": max(gains.values()),
            "gain_min_db": min(gains.values()),
            "monotonic": monotonic(gains),
            "idd_ua": max(values["idd_ua"].values()),
            "vocm_err_mv": max(abs(v) for v in values["vocm_mv"].values()),
            "cm_to_cm_db": min(values["cm_to_cm_db"].values()),
            "supply_to_cm_db": min(values["supply_to_cm_db"].values())}


GAIN_HEADER = ["corner", "vdd"] + [f"code{code}" for code in CODES]


def read_gain_table(path):
    """{(corner, vdd): {code: typical gain in dB}} of the committed table; each corner and supply once."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise FiguresError(f"cannot read the gain table {path}: {error.strerror}") from None
    rows = list(csv.reader(lines))
    if not rows or [cell.strip() for cell in rows[0]] != GAIN_HEADER:
        raise FiguresError(f"{path}: the first row must be '{','.join(GAIN_HEADER)}'")
    table = {}
    for row in rows[1:]:
        if len(row) != len(GAIN_HEADER):
            raise FiguresError(f"{path}: row {row} must hold a corner, a supply and the gain of each code")
        corner = row[0].strip()
        vdd = number(row[1], f"{path}: supply of {corner}")
        if not corner or (corner, vdd) in table:
            raise FiguresError(f"{path}: corner {corner!r} at {vdd:g} V is unnamed or listed twice")
        table[corner, vdd] = {code: number(value, f"{path}: gain of code {code} at {corner}")
                              for code, value in zip(CODES, row[2:])}
    if not table:
        raise FiguresError(f"{path}: no corner is listed")
    return table


def typical_gains(table, corner, vdd):
    """The row of the table for the corner and supply of a run."""
    for (name, supply), gains in table.items():
        if name == corner and math.isclose(supply, vdd, abs_tol=1e-9):
            return gains
    raise FiguresError(f"the gain table has no row for {corner} at {vdd:g} V")


def windows(path=DATASHEET):
    """The Monte Carlo pass windows of the datasheet: gain in dB, common mode in mV."""
    try:
        conditions = read_datasheet(path).conditions
        gain, common = conditions["gain_window"]["typical"], conditions["cm_window"]["typical"]
    except DatasheetError as error:
        raise FiguresError(str(error)) from None
    except KeyError as error:
        raise FiguresError(f"{path}: no default condition {error}") from None
    return number(str(gain), "gain_window"), number(str(common), "cm_window")


def rejection(gains, leaks):
    """The least over the codes of the differential gain over a leak's gain to the differential output, in dB."""
    return min(gains[code] - leaks[code] for code in CODES)


def mc(log, typical, gain_window, cm_window, rejections=True):
    """pass, the worst gain error in dB and the common-mode error in mV of one Monte Carlo sample, and with
    rejections its CMRR and PSRR."""
    leaks = ("cm_to_dm_db", "supply_to_dm_db") if rejections else ()
    values = per_code(log, ("gain_db", "vocm_mv") + leaks)
    gains = values["gain_db"]
    gain_error = max(abs(gains[code] - typical[code]) for code in CODES)
    cm_error = max(abs(v) for v in values["vocm_mv"].values())
    passed = gain_error <= gain_window and cm_error <= cm_window
    figures = {"pass": int(passed), "gain_err_db": gain_error, "vocm_err_mv": cm_error}
    if rejections:
        figures.update(cmrr_db=rejection(gains, values["cm_to_dm_db"]),
                       psrr_db=rejection(gains, values["supply_to_dm_db"]))
    return figures


def rejection_run(temp):
    """Whether a run at this temperature must give CMRR and PSRR: the mc deck runs them at 27 C only, where
    the locked rows are judged (at tt, the corner list's one corner at 27 C)."""
    return math.isclose(temp, REJECTION_TEMP, abs_tol=0.5)


def write_gain_table(runs, path, about):
    """The typical gain table from nominal amp runs, given as (corner, vdd, log); returns their gains."""
    lines = [f"# {line}" for line in about] + [",".join(GAIN_HEADER)]
    found = {}
    for corner, vdd, log in runs:
        if (corner, vdd) in found:
            raise FiguresError(f"{corner} at {vdd:g} V is given twice")
        gains = found[corner, vdd] = per_code(log, ("gain_db",))["gain_db"]
        lines.append(",".join([corner, f"{vdd:g}"] + [f"{gains[code]:.2f}" for code in CODES]))
    if not found:
        raise FiguresError("no amp run is given")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return found


def run_place(environ):
    """Corner, supply and temperature of the run that signoff names in the environment of a post."""
    corner, vdd, temp = environ.get("SIGNOFF_CORNER"), environ.get("SIGNOFF_VDD"), environ.get("SIGNOFF_TEMP")
    if not corner or not vdd or not temp:
        raise FiguresError("SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP must name the run's corner, supply and "
                           "temperature")
    return corner, number(vdd, "SIGNOFF_VDD"), number(temp, "SIGNOFF_TEMP")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("amp", "mc"):
        print("usage: python3 -m pinsize.figures amp|mc   (SIGNOFF_DIR holds run.log)", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FiguresError("SIGNOFF_DIR is not set")
        log_path = Path(folder) / "run.log"
        try:
            log = log_path.read_text()
        except OSError as error:
            raise FiguresError(f"cannot read {log_path}: {error.strerror}") from None
        if argv[0] == "amp":
            figures = amp(log)
        else:
            corner, vdd, temp = run_place(os.environ)
            table = Path(os.environ.get(GAIN_TABLE_VARIABLE) or GAIN_TABLE)
            typical = typical_gains(read_gain_table(table), corner, vdd)
            figures = mc(log, typical, *windows(), rejections=rejection_run(temp))
    except FiguresError as error:
        print(f"figures {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
