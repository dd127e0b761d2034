import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pinsize.figures import CODES, FiguresError, per_code
from pinsize.opcheck import OpcheckError, read_corners
from pinsize.spice import SpiceError, kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).resolve().parent / "extracted.sp"
CONFIG = ROOT / "signoff" / "pga.toml"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
OUT = ROOT / "build" / "core_study" / "extracted"
CORNERS = ("tt", "ss_hot_low")
# netlists of pga_core: the schematic, and the layout extracted with capacitance only and with resistance too
VIEWS = ("schematic", "c", "rc")


class StudyError(RuntimeError):
    pass


def config_with(parasitics, text=None):
    """signoff/pga.toml, or text, with pga_core extracted at the given parasitics."""
    text = CONFIG.read_text() if text is None else text
    block = re.search(r'^\[\[cell\]\]\nname = "pga_core"\n(?:(?!\[).*\n)*', text, re.M)
    if not block:
        raise StudyError(f"{CONFIG} has no [[cell]] pga_core")
    cell = re.sub(r'^parasitics = .*\n', "", block.group(), flags=re.M)
    cell = cell.replace('name = "pga_core"\n', f'name = "pga_core"\nparasitics = "{parasitics}"\n')
    return text[:block.start()] + cell + text[block.end():]


def extract(parasitics):
    folder = OUT / parasitics
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "pga.toml"
    config.write_text(config_with(parasitics))
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "pga_core", "-j", "1",
                             "--out", str(folder / "signoff"), "--to", str(folder / "netlist")],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / "netlist" / "pga_core.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise StudyError(f"signoff extract of pga_core with {parasitics} failed; see {folder / 'extract.log'}")
    return netlist


def run(view, netlist, corner, lib):
    fields = {"@VIEW@": view, "@LIB@": str(lib), "@CORNER@": corner["process"], "@TEMP@": str(corner["temp"]),
              "@VDD@": str(corner["vdd"]), "@ROOT@": str(ROOT), "@CORE@": str(netlist)}
    deck = DECK.read_text()
    for key, value in fields.items():
        deck = deck.replace(key, value)
    folder = OUT / "runs" / f"{view}_{corner['name']}"
    values = run_deck(deck, folder, "extracted", count=17)
    log = "\n".join(f"{name} = {value}" for name, value in values.items())
    gains = per_code(log, ("gain_db", "low_db"))
    return {"bw_mhz": values["bw_mhz"], **gains}


def main(argv=None):
    parser = argparse.ArgumentParser(description="pga_core on its schematic against its extracted layout")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        corners = {corner["name"]: corner for corner in read_corners(LIMITS)}
        lib = kit_lib()
        netlists = {"schematic": OUT / "schematic.spice"}
        OUT.mkdir(parents=True, exist_ok=True)
        netlists["schematic"].write_text("".join(f".include {ROOT / 'design' / cell / (cell + '.spice')}\n"
                                                 for cell in ("pga_gm", "pga_core")))
        with ThreadPoolExecutor(args.workers) as pool:
            for view, netlist in zip(("c", "rc"), pool.map(extract, ("c", "rc"))):
                netlists[view] = netlist
            jobs = {(view, name): pool.submit(run, view, netlists[view], corners[name], lib)
                    for view in VIEWS for name in CORNERS}
            results = {key: job.result() for key, job in jobs.items()}
    except (StudyError, SpiceError, OpcheckError, FiguresError, KeyError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1

    for name in CORNERS:
        print(f"{name}: code, gain at 2 MHz (schematic, c, rc), gain at 500 kHz (schematic, c, rc) in dB")
        for code in CODES:
            at2 = [results[(view, name)]["gain_db"][code] for view in VIEWS]
            low = [results[(view, name)]["low_db"][code] for view in VIEWS]
            print(f"  {code}  " + "  ".join(f"{v:7.3f}" for v in at2) + "   " + "  ".join(f"{v:7.3f}" for v in low))
        print(f"  code 7 bandwidth (schematic, c, rc): "
              + ", ".join(f"{results[(view, name)]['bw_mhz']:.3f}" for view in VIEWS) + " MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
