import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pinsize.cells import CELLS  # noqa: E402
from pinsize.netlist import parse_devices, subckt  # noqa: E402
from pinsize.opcheck import pga_deck, read_corners  # noqa: E402
from pinsize.sizing import MOS_MODELS, read_sizing  # noqa: E402
from pinsize.spice import SpiceError, kit_lib, run_deck  # noqa: E402

BENCHES = Path(__file__).resolve().parent
SIZING = ROOT / "design" / "pga_bias" / "sizing.toml"
GM = ROOT / "design" / "pga_gm" / "pga_gm.spice"
CORE = ROOT / "design" / "pga_core" / "pga_core.spice"
PGA = ROOT / "design" / "pga" / "pga.spice"
NETLIST = ROOT / "build" / "pga_bias" / "pga_bias.spice"
OUT = ROOT / "build" / "pga_bias" / "study"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
WORKERS = 3  # ngspice processes at once

# Devices that are off or in triode by design once the reference runs
NOT_SATURATED = {"MS1": "start-up kick, off", "MS2": "start-up pull-up, triode", "MS3": "start-up pull-down, triode",
                 "MP5A": "upper half of the vbi feed stack",
                 "MP8": "replica of the OTA input device, in triode where the tail has headroom"}
NODES = ["vbp", "xb.vbn", "xb.rsrc", "xb.su", "xb.vbp_ota", "vbi", "xb.vbis", "vfb", "xb.oa", "xb.da", "xb.db",
         "xb.tail", "xb.trep", "vcm_ref", "xb.vq", "xb.ctdiv"]


def write_netlist():
    sizing = read_sizing(SIZING)
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text(subckt(CELLS["pga_bias"](sizing), sizing))


def devices():
    text = NETLIST.read_text()
    return {name[1:]: model for name, (model, *_rest) in parse_devices(text).items()
            if model.removeprefix("sky130_fd_pr__") in MOS_MODELS}


def probe(name, model, key, prefix="xb"):
    return f"@m.{prefix}.x{name.lower()}.m{model}[{key}]"


def deck(template, corner, extra=None):
    text = (BENCHES / template).read_text()
    fields = {"@LIB@": str(kit_lib()), "@CORNER@": corner["process"], "@TEMP@": str(corner["temp"]),
              "@VDD@": str(corner["vdd"]), "@ROOT@": str(ROOT), "@NETLIST@": str(NETLIST)}
    fields.update(extra or {})
    for key, value in fields.items():
        text = text.replace(key, value)
    return text


def corners(names=None):
    listed = read_corners(LIMITS)
    if names:
        listed = [c for c in listed if c["name"] in names]
        if len(listed) != len(names):
            raise SystemExit(f"unknown corner among {names}")
    return listed


def parallel(job, items):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(job, items))


def write_table(name, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}")


def show(rows, keys):
    print(" ".join(f"{k:>14}" for k in keys))
    for row in rows:
        print(" ".join(f"{row[k]:>14.4g}" if isinstance(row[k], float) else f"{row[k]:>14}" for k in keys))


# OPERATING POINT
def op_prints(mos):
    lines = [f"print v({node})" for node in NODES]
    lines += ["print i(vdd)", "print i(vct)"]
    for name, model in mos.items():
        for key in ("id", "vds", "vdsat", "vgs", "vth"):
            lines.append(f"print {probe(name, model, key)}")
    return "\n".join(lines)


def op_corner(corner, mos=None):
    mos = mos or devices()
    values = run_deck(deck("op.sp", corner, {"@PRINTS@": op_prints(mos)}), OUT / "op" / corner["name"], "op",
                      count=len(NODES) + 2 + 5 * len(mos))
    row = {"corner": corner["name"]}

    def current(name):
        return abs(values[probe(name, mos[name], "id")]) * 1e6

    row["ibias_ua"] = current("MP3")
    row["ref_ua"] = current("MP1")
    row["ref_b_ua"] = current("MP2")
    row["tail_ua"] = current("MP4")
    row["replica_ua"] = current("MN4")
    row["startup_na"] = current("MS2") * 1e3
    row["kick_na"] = current("MS1") * 1e3
    row["idd_ua"] = -values["i(vdd)"] * 1e6
    row["vbi"] = values["v(vbi)"]
    row["vbis"] = values["v(xb.vbis)"]
    row["vcm_ref"] = values["v(vcm_ref)"]
    row["vfb"] = values["v(vfb)"]
    row["shift_v"] = values["v(xb.oa)"] - values["v(xb.da)"]
    margins = {}
    for name, model in mos.items():
        if name in NOT_SATURATED:
            continue
        margins[name] = abs(values[probe(name, model, "vds")]) - abs(values[probe(name, model, "vdsat")])
    worst = min(margins, key=margins.get)
    row["worst_device"] = worst
    row["worst_margin_mv"] = margins[worst] * 1e3
    return row, margins


def run_op(names):
    mos = devices()
    results = parallel(lambda c: op_corner(c, mos), corners(names))
    rows = [r for r, _ in results]
    write_table("op", rows)
    show(rows, list(rows[0]))
    margin_rows = [{"corner": r["corner"], **{k: round(v * 1e3, 1) for k, v in m.items()}} for r, m in results]
    write_table("margins", margin_rows)
    ibias = [r["ibias_ua"] for r in rows]
    nominal = next((r["ibias_ua"] for r in rows if r["corner"] == "tt"), math.nan)
    print(f"ibias {min(ibias):.3f} to {max(ibias):.3f} uA, tt {nominal:.3f} uA,"
          f" spread {(max(ibias) - min(ibias)) / nominal * 100:.1f} % of tt"
          f" ({(max(ibias) / nominal - 1) * 100:+.1f} % / {(min(ibias) / nominal - 1) * 100:+.1f} %)")
    return rows


# OTA TAIL AT TT, 27 C AND BOTH SUPPLIES
TAIL_DESIGN_UA = 5.0


def run_tail(names):
    cases = [{"name": f"tt_27c_{vdd:g}v", "process": "tt", "vdd": vdd, "temp": 27} for vdd in (1.2, 1.08)]
    mos = devices()
    rows = []
    for row, _ in parallel(lambda c: op_corner(c, mos), cases):
        rows.append({"corner": row["corner"], "ibias_ua": row["ibias_ua"], "tail_ua": row["tail_ua"],
                     "tail_error_pct": (row["tail_ua"] / TAIL_DESIGN_UA - 1) * 100,
                     "tail_per_ibias": row["tail_ua"] / row["ibias_ua"]})
    write_table("tail", rows)
    show(rows, list(rows[0]))
    return rows


# OTA GAIN FROM CTDIV TO VFB AT TT
def run_ota(names):
    sweep = ("dc vct 0.59 0.61 0.005\nlet gain = deriv(v(vfb)) / deriv(v(xb.ctdiv))\n"
             "let balance = gain[2]\nprint balance")
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    values = run_deck(deck("op.sp", corner, {"@PRINTS@": sweep}), OUT / "ota", "ota", count=1)
    print(f"gain from ctdiv to vfb at ct = VDD/2, tt: {values['balance']:.3f}")
    return values


# START-UP
RAMPS = {"1us": 1e-6, "1ms": 1e-3}
SETTLE = 50e-6  # run on after the ramp ends


def ramp_fields(ramp, ibias_op):
    """Deck fields of a supply ramp of RAMP seconds that settles for SETTLE more."""
    return {"@RAMP@": f"{ramp:g}", "@STOP@": f"{ramp + SETTLE:g}", "@STEP@": f"{ramp / 1000:g}",
            "@MAXSTEP@": f"{min(ramp / 200, 0.5e-6):g}", "@HALF@": f"{ibias_op * 0.5e-6:g}"}


def startup_case(case):
    corner, ramp_name, ibias_op = case
    fields = ramp_fields(RAMPS[ramp_name], ibias_op)
    folder = OUT / "startup" / f"{corner['name']}_{ramp_name}"
    try:
        values = run_deck(deck("startup.sp", corner, fields), folder, "startup", count=6)
    except SpiceError as error:
        return {"corner": corner["name"], "ramp": ramp_name, "started": "no", "note": str(error)}
    ibias = values["ibias_end"] * 1e6
    started = abs(ibias / ibias_op - 1) < 0.01 and "t_half" in values
    return {
        "corner": corner["name"], "ramp": ramp_name,
        "started": "yes" if started else "no",
        "ibias_op_ua": ibias_op, "ibias_end_ua": ibias,
        "t_half_us": values.get("t_half", math.nan) * 1e6,
        "startup_end_na": values["istart_end"] * 1e9,
        "startup_peak_ua": values["istart_peak"] * 1e6,
        "kick_peak_ua": values["ikick_peak"] * 1e6,
        "note": "",
    }


def run_startup(names):
    rows = {r["corner"]: r for r in csv.DictReader((OUT / "op.csv").open())}
    cases = []
    for corner in corners(names):
        if corner["name"] not in rows:
            raise SystemExit(f"no operating point of {corner['name']} in {OUT / 'op.csv'}; run the op study first")
        for ramp in RAMPS:
            cases.append((corner, ramp, float(rows[corner["name"]]["ibias_ua"])))
    results = parallel(startup_case, cases)
    write_table("startup", results)
    show(results, [k for k in results[0] if k != "note"])
    failed = [r for r in results if r["started"] != "yes"]
    print(f"{len(results) - len(failed)} of {len(results)} ramps end within 1 % of the operating-point ibias")
    return results


# START-UP OF THE WHOLE PGA
def startup_pga_case(case):
    corner, ramp_name, ibias_op, cm_op = case
    fields = dict(ramp_fields(RAMPS[ramp_name], ibias_op), **{"@CORE@": str(CORE)})
    folder = OUT / "startup_pga" / f"{corner['name']}_{ramp_name}"
    try:
        values = run_deck(deck("startup_pga.sp", corner, fields), folder, "startup", count=4)
    except SpiceError as error:
        return {"corner": corner["name"], "ramp": ramp_name, "started": "no", "note": str(error)}
    ibias, cm = values["ibias_end"] * 1e6, values["cm_end"] * 1e3
    started = abs(ibias / ibias_op - 1) < 0.01 and abs(cm - cm_op) < 1.0 and "t_half" in values
    return {
        "corner": corner["name"], "ramp": ramp_name,
        "started": "yes" if started else "no",
        "ibias_op_ua": ibias_op, "ibias_end_ua": ibias,
        "cm_op_mv": cm_op, "cm_end_mv": cm,
        "t_half_us": values.get("t_half", math.nan) * 1e6,
        "note": "",
    }


def closed_loop_cm(corner):
    """Output common mode of the whole pga at code 7 against VDD/2, in mV."""
    control = f"op\nlet cm = (v(outp) + v(outn))/2 - {corner['vdd']}/2\nprint cm"
    deck = pga_deck(corner, kit_lib(), [GM, CORE, NETLIST, PGA], ("0000", 1), "pga operating point", control)
    values = run_deck(deck, OUT / "startup_pga" / f"{corner['name']}_op", "op", count=1)
    return values["cm"] * 1e3


def run_startup_pga(names):
    ibias = {r["corner"]: float(r["ibias_ua"]) for r in csv.DictReader((OUT / "op.csv").open())}
    listed = corners(names)
    for corner in listed:
        if corner["name"] not in ibias:
            raise SystemExit(f"no operating point of {corner['name']} in {OUT / 'op.csv'}; run the op study first")
    common = dict(zip([c["name"] for c in listed], parallel(closed_loop_cm, listed)))
    cases = [(corner, ramp, ibias[corner["name"]], common[corner["name"]]) for corner in listed for ramp in RAMPS]
    results = parallel(startup_pga_case, cases)
    write_table("startup_pga", results)
    show(results, [k for k in results[0] if k != "note"])
    failed = [r for r in results if r["started"] != "yes"]
    print(f"{len(results) - len(failed)} of {len(results)} ramps end within 1 % of the operating-point ibias"
          f" and within 1 mV of the closed-loop output common mode")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["op", "tail", "ota", "startup", "startup_pga"])
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()
    write_netlist()
    studies = {"op": run_op, "tail": run_tail, "ota": run_ota, "startup": run_startup,
               "startup_pga": run_startup_pga}
    studies[args.study](args.corner)


if __name__ == "__main__":
    main()
