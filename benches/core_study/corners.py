"""Gains of every code and bandwidth of code 7 with the stand-in bias at the 21 sign-off corners."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUT = ROOT / "build" / "core_study" / "corners"
CODES = ("7", "6", "5", "4", "3", "2", "1", "0", "8")


def deck(corner):
    text = (HERE / "gains_tt.sp").read_text()
    name, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
    text = text.replace("tt, 27 C, 1.2 V", f"{corner['name']}, {name}, {temp} C, {vdd} V")
    text = text.replace("sky130.lib.spice tt", f"sky130.lib.spice {name}")
    text = text.replace(".temp 27", f".temp {temp}")
    text = text.replace(".param vsup=1.2", f".param vsup={vdd}").replace("let vs = 1.2", f"let vs = {vdd}")
    text = text.replace(".include standins.inc", f".include {HERE / 'standins.inc'}")
    return text


def run(corner):
    path = OUT / f"{corner['name']}.sp"
    path.write_text(deck(corner))
    # standins.inc includes its netlists relative to the bench folder
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=HERE, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (OUT / f"{corner['name']}.log").write_text(log)
    gains = dict(re.findall(r"^code (\d) gain_db (\S+)", log, re.M))
    bandwidth = re.search(r"^code 7 bandwidth_mhz (\S+)", log, re.M)
    if result.returncode or set(gains) != set(CODES) or not bandwidth:
        raise SystemExit(f"{corner['name']}: ngspice run failed, see {OUT / corner['name']}.log")
    return corner["name"], [float(gains[code]) for code in CODES], float(bandwidth.group(1))


def main():
    corners = tomllib.loads((ROOT / "signoff" / "pga.limits.toml").read_text())["corner"]
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        rows = list(pool.map(run, corners))

    print("corner " + " ".join(f"code{code:>3}" for code in CODES) + "  4-3 gap  bw_mhz")
    for name, gains, bandwidth in rows:
        print(f"{name:<13}" + " ".join(f"{gain:7.2f}" for gain in gains)
              + f"  {gains[3] - gains[4]:7.2f}  {bandwidth:6.2f}")
    ordered = all(all(a > b for a, b in zip(gains, gains[1:])) for _, gains, _ in rows)
    print(f"highest code 7 {max(r[1][0] for r in rows):.2f} dB, lowest code 7 {min(r[1][0] for r in rows):.2f} dB,"
          f" highest code 0 {max(r[1][7] for r in rows):.2f} dB, lowest bandwidth {min(r[2] for r in rows):.2f} MHz,"
          f" gains in order at every corner: {'yes' if ordered else 'no'}")
    return 0 if ordered else 1


if __name__ == "__main__":
    sys.exit(main())
