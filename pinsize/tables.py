import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__
from .devices import (CORNERS, DEVICES, LENGTHS, QUANTITIES, TABLE_FINGER_W, TEMPS, UNIT, VDS, VDS_SWEEPS, VGS,
                      VGS_SWEEP, VSB, TableError, fingerprint, model_dir, model_hash, read_table, resolve_kit,
                      sweep_values, table_path)
from .netlist import finger_parameters

# BSIM4 instance quantities saved from ngspice; the overlap capacitances are added to the intrinsic ones
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "cgso", "cgdo", "cgbo")


# DECK
def source_line(name, node, value, pmos, negative):
    """Source forcing a source-referenced magnitude; reversed for a pMOS so every sweep runs upwards."""
    flip = pmos != negative
    plus, minus = ("0", node) if flip else (node, "0")
    return f"{name} {plus} {minus} {value}"


def dc_command(vds_sweep):
    g0, g1, gs = (v * UNIT for v in VGS_SWEEP)
    d0, d1, ds = (v * UNIT for v in vds_sweep)
    return f"dc vg {g0:g} {g1:g} {gs:g} vd {d0:g} {d1:g} {ds:g}"


def raw_name(temp, vsb_index, sweep_index):
    return f"temp{temp}_vsb{vsb_index}_sweep{sweep_index}.raw"


def instance_vector(index, device, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, corner, temps, kit):
    pmos = device.startswith("pfet")
    lines = [
        f"* gm/ID sweep of sky130_fd_pr__{device}, {corner}, {', '.join(map(str, temps))} C,"
        f" W = {TABLE_FINGER_W:g} um, nf = 1",
        f".lib \"{model_dir(kit) / 'sky130.lib.spice'}\" {corner}",
        source_line("vg", "g", 0, pmos, False),
        source_line("vd", "d", VDS[0], pmos, False),
        source_line("vb", "b", 0, pmos, True),
    ]
    for index, length in enumerate(LENGTHS[device]):
        lines.append(f"x{index} d g 0 b sky130_fd_pr__{device} w={TABLE_FINGER_W:g} l={length:g} nf=1"
                     f" {finger_parameters(TABLE_FINGER_W)}")

    vectors = ["v(d)", "v(b)"]
    vectors += [instance_vector(i, device, q) for i in range(len(LENGTHS[device])) for q in SAVED]
    # ngspice sets its OpenMP thread count from num_threads (2 if unset), overriding OMP_NUM_THREADS
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(vectors)]

    # The models are loaded once, and every analysis after "option temp" runs at the new temperature
    for temp in temps:
        lines.append(f"option temp={temp}")
        for vsb_index, vsb in enumerate(VSB):
            lines.append(f"alter vb dc = {vsb:g}")
            for sweep_index, sweep in enumerate(VDS_SWEEPS):
                lines += [dc_command(sweep), f"write {raw_name(temp, vsb_index, sweep_index)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RAW FILES
HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")


def read_raw(path):
    """Vectors of an ngspice binary raw file as {name: array}; anything unexpected is an error."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: no output ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: no binary section")

    header, names, reading_names = {}, [], False
    for line in data[:marker].decode("ascii", "replace").splitlines():
        if reading_names and line.startswith("\t"):
            fields = line.split("\t")
            if len(fields) != 4 or fields[1] != str(len(names)):
                raise TableError(f"{path}: unparsed variable line {line!r}")
            names.append(fields[2])
            continue
        key, colon, value = line.partition(":")
        if key == "Variables" and colon and not value.strip():
            reading_names = True
        elif key in HEADER_KEYS and colon:
            header[key] = value.strip()
        else:
            raise TableError(f"{path}: unparsed header line {line!r}")

    if header.get("Flags") != "real":
        raise TableError(f"{path}: flags {header.get('Flags')!r}, real data expected")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: no variable or point count") from None
    if count != len(names):
        raise TableError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TableError(f"{path}: {len(body)} data bytes, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def vector(vectors, name, path):
    for key in (name, f"i({name})", f"v({name})"):  # ngspice wraps currents and voltages by type
        if key in vectors:
            return vectors[key]
    raise TableError(f"{path}: no vector {name}")


def check_axis(values, expected, what, path):
    if values.shape != expected.shape or not np.allclose(values, expected, rtol=0, atol=1e-9):
        raise TableError(f"{path}: {what} does not follow the table grid")


def collect(device, temp, folder):
    """Tables of one temperature as {quantity: array[length, vsb, vds, vgs]} from its raw files."""
    pmos = device.startswith("pfet")
    sign = -1.0 if pmos else 1.0
    shape = (len(LENGTHS[device]), len(VSB), len(VDS), len(VGS))
    raw = {q: np.empty(shape) for q in SAVED}

    for vsb_index, vsb in enumerate(VSB):
        for sweep_index, sweep in enumerate(VDS_SWEEPS):
            path = folder / raw_name(temp, vsb_index, sweep_index)
            vectors = read_raw(path)
            vds = np.array(sweep_values(*sweep)) * UNIT
            columns = np.searchsorted(VDS, vds)
            check_axis(vectors["v(v-sweep)"], np.tile(VGS, len(vds)), "the gate sweep", path)
            check_axis(sign * vector(vectors, "v(d)", path), np.repeat(vds, len(VGS)), "the drain sweep", path)
            check_axis(-sign * vector(vectors, "v(b)", path), np.full(len(vds) * len(VGS), vsb), "the bulk voltage", path)
            for index in range(shape[0]):
                for quantity in SAVED:
                    values = vector(vectors, instance_vector(index, device, quantity), path)
                    raw[quantity][index, vsb_index, columns, :] = values.reshape(len(vds), len(VGS))

    # Intrinsic BSIM4 charge derivatives plus the overlap terms, as ngspice stamps them for AC
    tables = {
        "id": raw["id"], "gm": raw["gm"], "gds": raw["gds"], "gmbs": raw["gmbs"],
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "cdd": raw["cdd"] + raw["cgdo"],
        "vth": raw["vth"], "vdsat": raw["vdsat"],
    }
    for quantity, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{folder}: {quantity} is not finite everywhere")
    for quantity in ("id", "gm", "gds", "gmbs"):
        if not np.all(tables[quantity] > 0):
            where = np.unravel_index(np.argmin(tables[quantity]), shape)
            raise TableError(f"{folder}: {quantity} is not positive everywhere (at {describe(device, where)})")
    return tables


def describe(device, index):
    length, vsb, vds, vgs = index
    return (f"l = {LENGTHS[device][length]:g} um, vsb = {VSB[vsb]:g} V, "
            f"vds = {VDS[vds]:g} V, vgs = {VGS[vgs]:g} V")


# TABLE FILES
def write_table(path, device, corner, temp, tables, stamp):
    arrays = {q: tables[q].astype(np.float32) for q in QUANTITIES}
    arrays.update(
        device=np.array(device), corner=np.array(corner), temp=np.array(float(temp)),
        lengths=np.array(LENGTHS[device]), vgs=VGS, vds=VDS, vsb=VSB,
        finger_w=np.array(TABLE_FINGER_W), fingerprint=np.array(stamp), version=np.array(__version__),
    )
    with open(path, "wb") as stream:
        np.savez_compressed(stream, **arrays)


def is_current(path, device, corner, temp, stamp):
    try:
        read_table(path, device, corner, temp, stamp)
    except TableError:
        return False
    return True


# RUNS
@dataclass
class Run:
    device: str
    corner: str
    temp: int
    path: Path
    built: bool = False
    start: float = 0.0
    end: float = 0.0

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temp}"


@dataclass
class Job:
    """One ngspice process, which sweeps one device at one corner for every temperature of its runs."""
    device: str
    corner: str
    runs: list
    start: float = 0.0
    end: float = 0.0

    @property
    def name(self):
        return f"{self.device}_{self.corner}"

    @property
    def label(self):
        return f"{self.device} {self.corner} {', '.join(str(run.temp) for run in self.runs)} C"


def group(runs):
    """Jobs of the runs, one for each device and corner, temperatures in the order of the runs."""
    jobs = {}
    for run in runs:
        jobs.setdefault((run.device, run.corner), Job(run.device, run.corner, [])).runs.append(run)
    return list(jobs.values())


LOG_ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def simulate(job, kit, runs_dir, stamp, ngspice):
    folder = runs_dir / job.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck(job.device, job.corner, [run.temp for run in job.runs], kit))

    job.start = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise TableError(f"run {job.name}: ngspice exited with {result.returncode} (see {log})")
    for line in log.read_text(errors="replace").splitlines():
        if LOG_ERROR.search(line):
            raise TableError(f"run {job.name}: ngspice reported {line.strip()!r} (see {log})")

    # Every table is written aside first and none replaces its file until all temperatures are read
    partials = []
    try:
        for run in job.runs:
            try:
                tables = collect(run.device, run.temp, folder)
            except TableError as error:
                raise TableError(f"run {run.name}: {error}") from None
            partial = run.path.with_name(run.path.name + ".part")
            partials.append(partial)
            write_table(partial, run.device, run.corner, run.temp, tables, stamp)
        for run, partial in zip(job.runs, partials):
            os.replace(partial, run.path)
    finally:
        for partial in partials:
            partial.unlink(missing_ok=True)

    for path in folder.glob("*.raw"):
        path.unlink()
    job.end = time.monotonic()
    for run in job.runs:
        run.start, run.end, run.built = job.start, job.end, True
    return job


def build_tables(tables_dir="build/tables", devices=DEVICES, corners=CORNERS, temps=TEMPS,
                 workers=None, pdk=None, report=print):
    """Build every missing or stale table; returns the runs, built or kept."""
    workers = os.cpu_count() if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise TableError(f"workers {workers!r} is not a whole number of at least 1")
    for value, known, what in ((devices, DEVICES, "device"), (corners, CORNERS, "corner"), (temps, TEMPS, "temperature")):
        unknown = [v for v in value if v not in known]
        if unknown:
            raise TableError(f"unknown {what} {', '.join(map(str, unknown))}; tabulated: {', '.join(map(str, known))}")
    kit = resolve_kit(pdk)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice not found on PATH")

    tables_dir = Path(tables_dir)
    tables_dir.mkdir(parents=True, exist_ok=True)
    models = model_hash(kit)
    prints = {device: fingerprint(device, models) for device in devices}
    runs = [Run(d, c, t, table_path(tables_dir, d, c, t)) for d in devices for c in corners for t in temps]
    if len({run.path for run in runs}) < len(runs):
        raise TableError(f"two runs would write the same table file under {tables_dir}")
    todo = [run for run in runs if not is_current(run.path, run.device, run.corner, run.temp, prints[run.device])]
    if len(todo) < len(runs):
        report(f"tables: {len(runs) - len(todo)} of {len(runs)} current, kept")
    if not todo:
        return runs

    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, job, kit, tables_dir / "runs", prints[job.device], ngspice)
                   for job in group(todo)]
        try:
            for future in as_completed(futures):
                job = future.result()
                done += len(job.runs)
                report(f"tables: {done} of {len(todo)} built ({job.label}, {job.end - job.start:.1f} s)")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return runs
