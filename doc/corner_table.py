import re
import sys
from pathlib import Path

CORNERS = ("tt", "tt_cold_low", "tt_cold_nom", "tt_hot_low", "tt_hot_nom", "ss_cold_low", "ss_cold_nom",
           "ss_hot_low", "ss_hot_nom", "ff_cold_low", "ff_cold_nom", "ff_hot_low", "ff_hot_nom", "sf_cold_low",
           "sf_cold_nom", "sf_hot_low", "sf_hot_nom", "fs_cold_low", "fs_cold_nom", "fs_hot_low", "fs_hot_nom")
# column heading, bench, file, figure, pick when printed more than once
COLUMNS = (
    ("gain_max dB", "amp", "post.log", "gain_max_db", min),
    ("gain_min dB", "amp", "post.log", "gain_min_db", max),
    ("bw MHz", "amp", "run.log", "bw_mhz", min),
    ("noise nV/rtHz", "noise", "run.log", "irn_nv", max),
    ("idd uA", "amp", "post.log", "idd_ua", max),
    ("PM deg", "loop", "command.log", "pm_deg", min),
    ("vocm mV", "amp", "post.log", "vocm_err_mv", max),
    ("THD %", "dist", "post.log", "thd_pct", max),
    ("vcm_ref mV", "bias", "run.log", "vcm_ref_err_mv", max),
    ("ibias uA", "bias", "run.log", "ibias_ua", max),
    ("CM to CM dB", "amp", "post.log", "cm_to_cm_db", min),
    ("supply to CM dB", "amp", "post.log", "supply_to_cm_db", min),
)


def figure(run, bench, corner, log, name, pick):
    path = run / "spec" / bench / corner / log
    try:
        text = path.read_text()
    except OSError:
        sys.exit(f"corner_table: no {path}")
    values = [float(v) for v in re.findall(rf"^{name} = (\S+)$", text, re.M)]
    if not values:
        sys.exit(f"corner_table: {path} prints no {name}")
    return pick(values)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pga")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - corner"] + [f"     - {heading}" for heading, *_ in COLUMNS]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        lines += [f"     - {figure(run, bench, corner, log, name, pick):.2f}"
                  for _, bench, log, name, pick in COLUMNS]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
