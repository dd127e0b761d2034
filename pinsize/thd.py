import math
import os
import sys
from pathlib import Path

import numpy as np

from .datasheet import DatasheetError, read_datasheet

CODES = (7, 4, 0)
HARMONICS = 10
LEVEL_TOLERANCE = 0.02       # largest distance of a fundamental from vout_pk, relative
PERIOD_SLIP = 1e-3           # largest distance of a window from whole periods, in periods
GRID_SLIP = 1e-3             # largest spread of the time step, relative
WAVEFORM = "dist_code{code}.txt"
COLUMNS = ["time", "vd"]
DATASHEET = Path("cace/pga.yaml")
UNITS = {"V": {"V": 1.0, "mV": 1e-3}, "Hz": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6}}


class ThdError(RuntimeError):
    pass


def condition(conditions, name, unit, path):
    """A typical default condition of the datasheet, in UNIT."""
    try:
        entry = conditions[name]
        value = float(entry["typical"])
        given = entry["unit"]
    except KeyError:
        raise ThdError(f"{path}: no typical default condition {name} with a unit") from None
    except (TypeError, ValueError):
        raise ThdError(f"{path}: the typical {name} is not a number") from None
    if given not in UNITS[unit]:
        raise ThdError(f"{path}: {name} is given in {given!r}, which is not a unit of {unit}")
    if not math.isfinite(value) or value <= 0:
        raise ThdError(f"{path}: the typical {name} must be a positive number, not {value}")
    return value * UNITS[unit][given]


def tone(path=DATASHEET):
    """The frequency of the tone in Hz and its output level in V peak differential."""
    try:
        conditions = read_datasheet(path).conditions
    except DatasheetError as error:
        raise ThdError(str(error)) from None
    return condition(conditions, "f_gain", "Hz", path), condition(conditions, "vout_pk", "V", path)


def read_waveform(path):
    """The time and value columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ThdError(f"cannot read the waveform {path}: {error.strerror}") from None
    if not lines or lines[0].split() != COLUMNS:
        raise ThdError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(COLUMNS):
            raise ThdError(f"{path}, line {number}: {len(cells)} columns where {len(COLUMNS)} are expected")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise ThdError(f"{path}, line {number}: {line.strip()!r} is not a pair of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise ThdError(f"{path}, line {number}: {line.strip()!r} is not a pair of finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise ThdError(f"{path}: {len(rows)} samples, too few for a waveform")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def harmonics(time, value, frequency, count=HARMONICS, where="waveform"):
    """Peak amplitudes of harmonics 1 to COUNT of a window of whole periods, both ends sampled.

    The last sample repeats the phase of the first and is left out. The window is Hann-weighted,
    which is exact for a periodic waveform over two or more periods and keeps a slow residual drift
    out of the harmonics.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.abs(steps - step).max() > GRID_SLIP * step:
        raise ThdError(f"{where}: the samples are not on a uniform rising time grid")
    periods = (time[-1] - time[0]) * frequency
    if abs(periods - round(periods)) > PERIOD_SLIP or round(periods) < 2:
        raise ThdError(f"{where}: the window spans {periods:.4f} periods of {frequency:g} Hz, "
                       f"not a whole number of at least 2")
    samples = len(time) - 1
    if samples < 2 * count * round(periods) + 1:
        raise ThdError(f"{where}: {samples} samples are too few for {count} harmonics over "
                       f"{round(periods)} periods")

    time, value = time[:-1], value[:-1]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    phase = 2 * np.pi * frequency * (time - time[0])
    return [2 * abs(np.sum(window * value * np.exp(-1j * h * phase))) / window.sum()
            for h in range(1, count + 1)]


def thd_pct(amplitudes):
    """Total harmonic distortion in % of the fundamental, the first amplitude."""
    if amplitudes[0] <= 0:
        raise ThdError("the fundamental is zero")
    return 100 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def analyse(folder, frequency, level):
    """The figures of one run and the list of its codes whose fundamental misses the level.

    fund_v_codeN is given for every code; thd_pct_codeN only for a code at the level, and the
    worst, thd_pct, only when every code is at the level.
    """
    figures, misses = {}, []
    for code in CODES:
        path = Path(folder) / WAVEFORM.format(code=code)
        amplitudes = harmonics(*read_waveform(path), frequency, where=str(path))
        fundamental, distortion = amplitudes[0], thd_pct(amplitudes)
        figures[f"fund_v_code{code}"] = fundamental
        error = fundamental / level - 1
        if abs(error) > LEVEL_TOLERANCE:
            misses.append(f"code {code}: fundamental {fundamental:.5g} V is {100 * error:+.2f} % from "
                          f"{level:g} V (THD {distortion:.4g} %)")
        else:
            figures[f"thd_pct_code{code}"] = distortion
    if not misses:
        figures["thd_pct"] = max(figures[f"thd_pct_code{code}"] for code in CODES)
    return figures, misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m pinsize.thd   (SIGNOFF_DIR holds the waveforms of the dist deck)",
              file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ThdError("SIGNOFF_DIR is not set")
        figures, misses = analyse(folder, *tone())
    except ThdError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for miss in misses:
        print(f"thd: {miss}, outside {100 * LEVEL_TOLERANCE:g} %", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
