import shutil
import subprocess
from pathlib import Path

from pinsize.spice import kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup" / "startup.sp"
PATCH = ROOT / "tests" / "faults" / "no_startup.patch"
CELLS = ["pga_gm", "pga_core", "pga_bias", "pga"]

# ss_cold_low, where pga_bias stays off without its start-up branch
CORNER = {"process": "ss", "temp": 0, "vdd": 1.08}
RAMP = "1u"


def patched_design(folder):
    """A copy of the design netlists with the start-up branch of pga_bias removed."""
    for cell in CELLS:
        target = folder / "design" / cell / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "design" / cell / f"{cell}.spice", target)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, check=True, capture_output=True, text=True)
    return folder / "design"


def settled(design, folder):
    lines = BENCH.read_text().splitlines()
    header = [f".lib {kit_lib()} {CORNER['process']}", f".temp {CORNER['temp']}",
              f".param vdd={CORNER['vdd']}", f".param ramp={RAMP}"]
    header += [f".include {design / cell / (cell + '.spice')}" for cell in CELLS]
    figures = run_deck("\n".join([lines[0], *header, *lines[1:]]), folder, "startup")
    assert "settled" in figures, f"no settled figure in {folder / 'startup.out'}"
    return figures["settled"]


def test_bench_fails_without_startup_branch(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert shutil.which("patch"), "patch is not installed"
    design = patched_design(tmp_path / "faulted")
    assert "XMS1" not in (design / "pga_bias" / "pga_bias.spice").read_text()

    assert settled(design, tmp_path / "faulted" / "run") == 0
    assert settled(ROOT / "design", tmp_path / "clean") == 1
