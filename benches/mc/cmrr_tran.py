import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from pinsize.figures import CODES, FiguresError, per_code
from pinsize.spice import SpiceError, run_deck
from pinsize.thd import ThdError, harmonics, read_waveform

ROOT = Path(__file__).resolve().parents[2]

OUT = ROOT / "build" / "cmrr_tran"
FREQUENCY = 2e6
PERIODS_SETTLE = 10
PERIODS_ANALYSED = 4
STEPS_PER_PERIOD = 200
TOLERANCE_DB = 1.0
# source and input peak in V of each tone
TONES = {"dm": ("vid", 10e-3), "cm": ("vic", 20e-3), "supply": ("vdd", 20e-3)}
# the sources of benches/mc/mc.sp, with a sine that the control block sets
SINES = {"vdd vdd 0 dc {vdd} ac 0": "sin({vdd} 0 2e6)",
         "vic cm 0 dc {vdd/2} ac 0": "sin({vdd/2} 0 2e6)",
         "vid id 0 dc 0 ac 0": "sin(0 0 2e6)"}

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vs = v(vdd)
set supply = "$&vs"
let vc = v(cm)
set common = "$&vc"

* CODE
let high = {code} ge 4
let pairs = high * (7 - {code}) + (1 - high) * (3 - {code})
alter vrs dc = high * $supply
alter vb0 dc = (pairs gt 0) * $supply
alter vb1 dc = (pairs gt 1) * $supply
alter vb2 dc = (pairs gt 2) * $supply

* AC RUNS, AS IN THE MC BENCH
alter @vid[acmag] = 1
ac lin 1 {frequency} {frequency}
let gain = db(mag(v(outp) - v(outn)))
echo ac_gain_db = $&gain
alter @vid[acmag] = 0
alter @vic[acmag] = 1
ac lin 1 {frequency} {frequency}
let leak = db(mag(v(outp) - v(outn)))
echo ac_cm_to_dm_db = $&leak
alter @vic[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 {frequency} {frequency}
let leak = db(mag(v(outp) - v(outn)))
echo ac_supply_to_dm_db = $&leak
alter @vdd[acmag] = 0

* TRANSIENTS, ONE TONE AT A TIME
{transients}
.endc
"""

TRANSIENT = """alter @{source}[sin] = [ {offset} {amplitude} {frequency} 0 0 {phase} ]
tran {grid} {stop} {start} {grid}
linearize
let vd = v(outp) - v(outn)
wrdata tran_{name}.txt vd
destroy all
alter @{source}[sin] = [ {offset} 0 {frequency} 0 0 0 ]
"""


class CheckError(RuntimeError):
    pass


def split_run_deck(text):
    """The netlist before the control block and the lines after it, of signoff's run.sp."""
    match = re.search(r"^\.control\s*$.*?^\.endc\s*$\n?", text, re.M | re.S)
    if not match:
        raise CheckError("run.sp holds no control block")
    netlist, rest = text[:match.start()], text[match.end():]
    for line, sine in SINES.items():
        if netlist.count(f"\n{line}\n") != 1:
            raise CheckError(f"run.sp does not hold the source line '{line}' of benches/mc/mc.sp once")
        netlist = netlist.replace(f"\n{line}\n", f"\n{line} {sine}\n")
    return netlist, rest


def deck(run_sp, code):
    netlist, rest = split_run_deck(run_sp)

    # The sines start where the input coupling (2 pF into 800 kOhm) is in its steady state.
    phase = -math.degrees(math.atan(1 / (2 * math.pi * FREQUENCY * 2e-12 * 800e3)))
    period = 1 / FREQUENCY
    offsets = {"vid": "0", "vic": "$common", "vdd": "$supply"}
    transients = "\n".join(
        TRANSIENT.format(source=source, offset=offsets[source], amplitude=amplitude, frequency=FREQUENCY,
                         phase=f"{phase:.6f}", name=name, grid=f"{period / STEPS_PER_PERIOD:.6g}",
                         start=f"{PERIODS_SETTLE * period:.6g}",
                         stop=f"{(PERIODS_SETTLE + PERIODS_ANALYSED) * period:.6g}")
        for name, (source, amplitude) in TONES.items())
    return netlist + CONTROL.format(code=code, frequency=FREQUENCY, transients=transients) + rest


def agrees(transient_db, printed_db):
    return abs(transient_db - printed_db) <= TOLERANCE_DB


def fundamental(folder, name):
    time, value = read_waveform(folder / f"tran_{name}.txt")
    return harmonics(time, value, FREQUENCY, count=2, where=f"tran_{name}.txt")[0]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="CMRR and PSRR of one mc sample from transients with the sample's own mismatch")
    parser.add_argument("run", type=Path, help="the sample's run folder, build/signoff/pga.sim.mc/spec/mc/...")
    parser.add_argument("--code", type=int, choices=CODES, help="default: the sample's worst code for CMRR")
    args = parser.parse_args(argv)

    try:
        run = args.run.resolve()
        try:
            run_sp, run_log = (run / "run.sp").read_text(), (run / "run.log").read_text()
        except OSError as error:
            raise CheckError(f"cannot read {error.filename}: {error.strerror}") from None
        printed = per_code(run_log, ("gain_db", "cm_to_dm_db", "supply_to_dm_db"))
        cmrr_printed = {code: printed["gain_db"][code] - printed["cm_to_dm_db"][code] for code in CODES}
        psrr_printed = {code: printed["gain_db"][code] - printed["supply_to_dm_db"][code] for code in CODES}
        code = min(CODES, key=cmrr_printed.get) if args.code is None else args.code

        # the mismatch draw depends on the compatibility mode (hsa) that signoff's .spiceinit sets
        spiceinit = run.parents[2] / "spice" / ".spiceinit"
        folder = OUT / f"{run.name}_code{code}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(run / "cells.spice", folder / "cells.spice")
        shutil.copy(spiceinit, folder / ".spiceinit")
        values = run_deck(deck(run_sp, code), folder, name="tran", count=3)

        dm, cm, supply = (fundamental(folder, name) for name in TONES)
    except (CheckError, FiguresError, SpiceError, ThdError, OSError) as error:
        print(f"cmrr_tran: {error}", file=sys.stderr)
        return 1

    gain = 20 * math.log10(dm / TONES["dm"][1])
    cm_to_dm = 20 * math.log10(cm / TONES["cm"][1])
    supply_to_dm = 20 * math.log10(supply / TONES["supply"][1])
    cmrr = gain - cm_to_dm
    rows = [("gain_db", printed["gain_db"][code], values["ac_gain_db"], gain),
            ("cm_to_dm_db", printed["cm_to_dm_db"][code], values["ac_cm_to_dm_db"], cm_to_dm),
            ("supply_to_dm_db", printed["supply_to_dm_db"][code], values["ac_supply_to_dm_db"], supply_to_dm),
            ("cmrr_db", cmrr_printed[code], values["ac_gain_db"] - values["ac_cm_to_dm_db"], cmrr),
            ("psrr_db", psrr_printed[code], values["ac_gain_db"] - values["ac_supply_to_dm_db"],
             gain - supply_to_dm)]
    print(f"{run.name}, code {code}, deck and waveforms in {folder.relative_to(ROOT)}")
    print(f"{'figure':<16} {'mc run':>9} {'ac again':>9} {'transient':>10}")
    for name, first, again, transient in rows:
        print(f"{name:<16} {first:9.3f} {again:9.3f} {transient:10.3f}")
    difference = cmrr - cmrr_printed[code]
    print(f"CMRR, transient minus mc run: {difference:+.3f} dB")
    return 0 if agrees(cmrr, cmrr_printed[code]) else 1


if __name__ == "__main__":
    sys.exit(main())
