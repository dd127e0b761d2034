import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pinsize.lookup import Lookup, TableError, table_path
from pinsize.tables import CORNERS, DEVICES, TEMPS, build_tables, model_dir, resolve_kit

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
NEEDED = (("nfet_01v8", "tt", 27), ("nfet_01v8", "ss", 27), ("pfet_01v8", "tt", 27))

# Off-grid points in saturation for the .op comparison: device, l, vgs, vds, vsb (magnitudes)
OP_POINTS = (
    ("nfet_01v8", 0.5, 0.655, 0.6125, 0.15),
    ("pfet_01v8", 1.0, 1.105, 0.8125, 0.25),
)


@pytest.fixture(scope="module")
def tables_dir(tmp_path_factory):
    """build/tables when it holds current tables for NEEDED, else a reduced build of them."""
    lookup = Lookup(BUILT)
    try:
        for key in NEEDED:
            lookup.table(*key)
        return BUILT
    except TableError:
        pass
    folder = tmp_path_factory.mktemp("tables")
    build_tables(folder, devices=["nfet_01v8", "pfet_01v8"], corners=["tt", "ss"], temps=[27], workers=4)
    return folder


@pytest.fixture
def lookup(tables_dir):
    return Lookup(tables_dir)


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """gm, gds and id of every OP_POINTS device (W = 5, nf = 1) from one ngspice .op at tt, 27 C."""
    folder = tmp_path_factory.mktemp("op")
    lines = [
        "* operating points of single fingers",
        f".lib \"{model_dir(resolve_kit()) / 'sky130.lib.spice'}\" tt",
        ".temp 27",
    ]
    names = []
    for index, (device, l, vgs, vds, vsb) in enumerate(OP_POINTS):
        if device.startswith("pfet"):
            source, gate, drain, bulk = 1.2, 1.2 - vgs, 1.2 - vds, 1.2 + vsb
        else:
            source, gate, drain, bulk = 0.0, vgs, vds, -vsb
        lines += [f"vs{index} s{index} 0 {source}", f"vg{index} g{index} 0 {gate}",
                  f"vd{index} d{index} 0 {drain}", f"vb{index} b{index} 0 {bulk}",
                  f"xm{index} d{index} g{index} s{index} b{index} sky130_fd_pr__{device} w=5 l={l} nf=1"]
        names.append(f"@m.xm{index}.msky130_fd_pr__{device}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {name}[{q}]" for name in names for q in ("gm", "gds", "id")]
    lines += [".endc", ".end"]
    (folder / "op.spice").write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), check=True)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("@m.xm"):
            name, _, value = line.partition(" = ")
            values[name] = abs(float(value))
    assert len(values) == 3 * len(OP_POINTS), result.stdout
    return {point: {q: values[f"{name}[{q}]"] for q in ("gm", "gds", "id")}
            for point, name in zip(OP_POINTS, names)}


def copy_table(tables_dir, folder, corner="tt"):
    target = table_path(folder, "nfet_01v8", corner, 27)
    shutil.copyfile(table_path(tables_dir, "nfet_01v8", "tt", 27), target)
    return target


# FILE NAMES
def test_table_path_names():
    assert table_path("build/tables", "nfet_01v8", "ss", 0) == Path("build/tables/nfet_01v8_ss_0.npz")
    assert table_path("t", "pfet_01v8_lvt", "fs", 85) == Path("t/pfet_01v8_lvt_fs_85.npz")
    paths = {table_path("t", d, c, t) for d in DEVICES for c in CORNERS for t in TEMPS}
    assert len(paths) == len(DEVICES) * len(CORNERS) * len(TEMPS)


# VALUES
def test_grid_point_equals_stored(lookup):
    table = lookup.table("nfet_01v8", "tt", 27)
    for index in ((2, 3, 20, 70), (0, 0, 0, 0), (5, 6, 62, 120)):
        l, vsb, vds, vgs = (table[axis][i] for axis, i in zip(("lengths", "vsb", "vds", "vgs"), index))
        result = lookup.query("nfet_01v8", "tt", 27, l, vgs, vds, vsb)
        for quantity, value in result.items():
            assert value == pytest.approx(float(table[quantity][index]), rel=1e-9), quantity


def test_fingers_multiply(lookup):
    one = lookup.query("nfet_01v8", "tt", 27, 0.5, 0.705, 0.3, 0.05)
    four = lookup.query("nfet_01v8", "tt", 27, 0.5, 0.705, 0.3, 0.05, nf=4)
    for quantity in one:
        factor = 1 if quantity in ("vth", "vdsat") else 4
        assert four[quantity] == pytest.approx(factor * one[quantity], rel=1e-12), quantity


def test_weak_inversion_slope(lookup):
    """gm/ID equals d ln(id)/dVGS of the table's own id, that is 1/(n UT)."""
    table = lookup.table("nfet_01v8", "tt", 27)
    l, vsb, vds = 1, 0, 0.6
    column = np.flatnonzero(np.isclose(table["vds"], vds))[0]
    ids = table["id"][list(table["lengths"]).index(l), 0, column].astype(float)
    for vgs in (0.20, 0.25, 0.30):
        k = int(round(vgs / 0.01))
        slope = (np.log(ids[k + 1]) - np.log(ids[k - 1])) / 0.02
        point = lookup.query("nfet_01v8", "tt", 27, l, vgs, vds, vsb)
        assert point["vth"] - vgs > 0.2, "not in weak inversion"
        ratio = point["gm"] / point["id"]
        assert 20 < ratio < 35
        assert ratio == pytest.approx(slope, rel=0.03)


def test_pmos_magnitudes_positive(lookup):
    point = lookup.query("pfet_01v8", "tt", 27, 0.5, 1.1, 0.6, 0.2)
    assert all(value > 0 for value in point.values()), point
    assert point["cgg"] > point["cgs"] > point["cgd"]


def test_slow_corner_is_slower(lookup):
    tt = lookup.query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, 0)
    ss = lookup.query("nfet_01v8", "ss", 27, 0.5, 0.7, 0.6, 0)
    assert ss["id"] < 0.9 * tt["id"]
    assert ss["vth"] > tt["vth"]


@pytest.mark.parametrize("point", OP_POINTS, ids=lambda point: point[0])
def test_against_operating_point(lookup, operating_points, point):
    device, l, vgs, vds, vsb = point
    table = lookup.query(device, "tt", 27, l, vgs, vds, vsb)
    assert vds > table["vdsat"] + 0.1, "not in saturation"
    op = operating_points[point]
    errors = {q: table[q] / op[q] - 1 for q in ("gm", "gds", "id")}
    print(f"{device} l={l} vgs={vgs} vds={vds} vsb={vsb}: "
          + ", ".join(f"{q} {100 * e:+.2f} %" for q, e in errors.items()))
    for quantity, error in errors.items():
        assert abs(error) < 0.05, quantity


# REFUSALS
def test_vds_zero(lookup):
    with pytest.raises(TableError) as caught:
        lookup.query("nfet_01v8", "tt", 27, 0.5, 0.7, 0, 0)
    assert str(caught.value) == "nfet_01v8 at tt, 27 C: vds = 0 V is outside the table (0.025 to 1.2 V)"


def test_vgs_above_table(lookup):
    with pytest.raises(TableError, match=r"nfet_01v8 at tt, 27 C: vgs = 1.25 V is outside the table \(0 to 1.2 V\)"):
        lookup.query("nfet_01v8", "tt", 27, 0.5, 1.25, 0.6, 0)


def test_vsb_negative(lookup):
    with pytest.raises(TableError, match="vsb = -0.1 V is outside"):
        lookup.query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, -0.1)


def test_untabulated_length(lookup):
    with pytest.raises(TableError, match=r"nfet_01v8 .*l = 0.3 um is not tabulated \(tabulated: 0.15, 0.25, 0.5, 1, 2, 4 um\)"):
        lookup.query("nfet_01v8", "tt", 27, 0.3, 0.7, 0.6, 0)


def test_bad_finger_count(lookup):
    with pytest.raises(TableError, match="nf = 0"):
        lookup.query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, 0, nf=0)


def test_missing_table(tmp_path):
    path = table_path(tmp_path, "nfet_01v8", "ff", 85)
    with pytest.raises(TableError, match=f"{path}: no table"):
        Lookup(tmp_path).query("nfet_01v8", "ff", 85, 0.5, 0.7, 0.6, 0)


def test_truncated_table(tables_dir, tmp_path):
    path = copy_table(tables_dir, tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match=f"{path}: unreadable table"):
        Lookup(tmp_path).query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, 0)


def test_garbled_table(tables_dir, tmp_path):
    path = copy_table(tables_dir, tmp_path)
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 4096] = np.random.default_rng(1).integers(0, 256, 4096, dtype=np.uint8).tobytes()
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match=f"{path}: unreadable table"):
        Lookup(tmp_path).query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, 0)


def test_stale_table(tables_dir, tmp_path):
    path = copy_table(tables_dir, tmp_path)
    arrays = dict(np.load(path))
    arrays["fingerprint"] = np.array("0" * 16)
    with open(path, "wb") as stream:
        np.savez_compressed(stream, **arrays)
    with pytest.raises(TableError, match=f"{path}: stale table"):
        Lookup(tmp_path).query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, 0)


def test_table_of_another_corner(tables_dir, tmp_path):
    path = copy_table(tables_dir, tmp_path, corner="ss")
    with pytest.raises(TableError, match=f"{path}: holds nfet_01v8 at tt, 27 C, not nfet_01v8 at ss, 27 C"):
        Lookup(tmp_path).query("nfet_01v8", "ss", 27, 0.5, 0.7, 0.6, 0)


def test_kit_nokit(tables_dir):
    with pytest.raises(TableError, match="kit nokit not found"):
        Lookup(tables_dir, pdk="nokit").query("nfet_01v8", "tt", 27, 0.5, 0.7, 0.6, 0)


# INTERPOLATION
def test_trilinear_agrees_with_scipy(lookup):
    from scipy.interpolate import RegularGridInterpolator

    from pinsize.lookup import trilinear
    grid, values = lookup.interpolator("nfet_01v8", "tt", 27, 2)
    reference = RegularGridInterpolator(grid, values, method="linear")
    rng = np.random.default_rng(3)
    points = [[rng.uniform(axis[0], axis[-1]) for axis in grid] for _ in range(200)]
    points += [[axis[0] for axis in grid], [axis[-1] for axis in grid], [axis[1] for axis in grid]]
    for point in points:
        assert np.allclose(trilinear(grid, values, point), reference(point)[0], rtol=0, atol=1e-12)


def test_trilinear_halfway_is_the_mean():
    from pinsize.lookup import trilinear
    grid = (np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([0.0, 4.0]))
    values = np.zeros((2, 2, 2, 1))
    values[1, 1, 1, 0] = 8.0
    assert trilinear(grid, values, [0.5, 1.0, 2.0])[0] == pytest.approx(1.0)
    assert trilinear(grid, values, [1.0, 2.0, 4.0])[0] == pytest.approx(8.0)
