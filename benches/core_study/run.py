import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pinsize.opcheck import OpcheckError, read_corners  # noqa: E402
from pinsize.spice import SpiceError, kit_lib, run_deck  # noqa: E402

BENCHES = Path(__file__).resolve().parent
OUT = ROOT / "build" / "core_study"
LIMITS = ROOT / "signoff" / "pga.limits.toml"
PLACEHOLDER = re.compile(r"@[A-Z]+@")

# deck: corner it was written for, values it prints
DECKS = {
    "headroom": ("ss_cold_low", 14),
    "path": ("tt", 8),
    "switch_ron": ("ss_cold_low", 13),
    "units": ("tt", 3),
    "zout": ("tt", 3),
}


def fill(text, corner, lib):
    fields = {"@LIB@": str(lib), "@CORNER@": corner["process"], "@TEMP@": str(corner["temp"]),
              "@VDD@": str(corner["vdd"]), "@ROOT@": str(ROOT)}
    for key, value in fields.items():
        text = text.replace(key, value)
    left = PLACEHOLDER.search(text)
    if left:
        raise SystemExit(f"no value for {left.group()}")
    return text


def run(name, corner, lib):
    folder = OUT / name / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)

    # standins.inc is included by its bare name, so a filled copy goes next to the deck
    (folder / "standins.inc").write_text(fill((BENCHES / "standins.inc").read_text(), corner, lib))
    deck = fill((BENCHES / f"{name}.sp").read_text(), corner, lib)
    values = run_deck(deck, folder, name, count=DECKS[name][1])

    print(f"{name}.sp at {corner['name']} ({corner['process']}, {corner['temp']} C, {corner['vdd']} V), in {folder}")
    for key, value in values.items():
        print(f"  {key:<24} {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="*", metavar="DECK", help=f"one of {', '.join(DECKS)}; every deck when left out")
    parser.add_argument("--corner", help="a corner of signoff/pga.limits.toml; each deck's own corner when left out")
    args = parser.parse_args()

    try:
        corners = {corner["name"]: corner for corner in read_corners(LIMITS)}
    except OpcheckError as error:
        raise SystemExit(str(error)) from None
    unknown = [name for name in args.decks if name not in DECKS]
    if unknown:
        raise SystemExit(f"no deck {', '.join(unknown)} in {BENCHES}")
    runs = [(name, args.corner or DECKS[name][0]) for name in args.decks or DECKS]
    for _, corner in runs:
        if corner not in corners:
            raise SystemExit(f"no corner {corner} in {LIMITS}")

    try:
        lib = kit_lib()
        for name, corner in runs:
            run(name, corners[corner], lib)
    except SpiceError as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main()
