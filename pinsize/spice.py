"""Running ngspice decks in their own folders."""

import os
import re
import subprocess
from pathlib import Path

KIT_LIB = "libs.tech/combined/sky130.lib.spice"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def kit_lib(pdk_root=None, pdk=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / (pdk or os.environ.get("PDK", "sky130A"))
    lib = root / KIT_LIB
    if not lib.is_file():
        raise SpiceError(f"no kit {root.name} under {root.parent}: {lib} does not exist")
    return lib


def failed(log):
    """True for an ngspice log with an error, an aborted run or a singular matrix that was not recovered.

    ngspice warns of a singular matrix on the first Newton step at some corners and then solves by gmin or
    source stepping; only a warning that no completed stepping follows within the same analysis voids the run.
    """
    if re.search(r"^\s*Error|simulation\(s\) aborted", log, re.M | re.I):
        return True
    for match in re.finditer(r"singular matrix", log, re.I):
        analysis = log[match.end():].split("Doing analysis", 1)[0]
        if not re.search(r"stepping completed", analysis, re.I):
            return True
    return False


def run_deck(deck, folder, name="deck", count=None):
    """Run one deck with one thread in FOLDER; return the 'name = value' lines it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0 or failed(log):
        raise SpiceError(f"ngspice failed on {path} (exit {result.returncode}); see {folder / (name + '.out')}")

    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if count is not None and len(values) < count:
        raise SpiceError(f"{path}: {len(values)} values printed where {count} were asked for")
    return values
