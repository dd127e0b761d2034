import re
import shutil
import struct

import numpy as np
import pytest

from pinsize.cli import main
from pinsize.lookup import TableError, read_table, table_path
from pinsize.tables import (LENGTHS, QUANTITIES, TABLE_FINGER_W, TEMPS, VDS, VGS, VSB, build_tables, deck,
                            fingerprint, model_hash, read_raw, resolve_kit, write_table)

PROGRESS = re.compile(r"tables: [12] of 2 built \(nfet_01v8 (tt|ss) 27 C, \d+\.\d s\)")


def raw_file(path, names, rows, points=None, extra=""):
    header = (f"Title: * test\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\n{extra}"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows) if points is None else points}\nVariables:\n")
    header += "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(header.encode() + b"Binary:\n" + body)
    return path


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


# GRID AND DECK
def test_grid():
    assert len(VGS) == 121 and VGS[0] == 0 and VGS[-1] == pytest.approx(1.2)
    assert len(VDS) == 48 + 15
    assert VDS[0] == pytest.approx(0.025) and VDS[-1] == pytest.approx(1.2)
    assert np.any(np.isclose(VDS, 0.3875)) and not np.any(np.isclose(VDS, 0.4125))
    assert np.all(np.diff(VDS) > 0)
    assert list(VSB) == pytest.approx([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    assert LENGTHS["pfet_01v8_lvt"][0] == 0.35
    assert TABLE_FINGER_W == 5.0


def test_deck_forces_magnitudes():
    kit = resolve_kit()
    nmos = deck("nfet_01v8", "ss", [0], kit)
    pmos = deck("pfet_01v8_lvt", "ss", [0], kit)
    assert "vg g 0 0" in nmos and "vb 0 b 0" in nmos
    assert "vg 0 g 0" in pmos and "vb b 0 0" in pmos
    assert "x0 d g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1" in pmos
    assert "set num_threads=1" in nmos
    assert nmos.count("\ndc vg 0 1.2 0.01 vd ") == 14
    assert ".lib" in nmos and " ss\n" in nmos and "\noption temp=0\n" in nmos


def test_deck_holds_temperatures_in_order():
    text = deck("nfet_01v8", "tt", TEMPS, resolve_kit())
    assert TEMPS == (0, 27, 85)
    assert ".temp" not in text and text.count("option temp=") == 3
    blocks = text.split("\noption temp=")[1:]
    for temp, block in zip(TEMPS, blocks):
        assert block.startswith(f"{temp}\n")
        assert block.count("\ndc vg ") == 14
        writes = re.findall(r"\nwrite (\S+)", block)
        assert writes[0] == f"temp{temp}_vsb0_sweep0.raw" and writes[-1] == f"temp{temp}_vsb6_sweep1.raw"
        assert len(set(writes)) == 14 and all(name.startswith(f"temp{temp}_") for name in writes)


def test_fingerprint_follows_lengths_and_models():
    models = model_hash(resolve_kit())
    assert fingerprint("nfet_01v8", models) == fingerprint("nfet_01v8", models)
    assert fingerprint("nfet_01v8", models) != fingerprint("pfet_01v8_lvt", models)
    assert fingerprint("nfet_01v8", models) != fingerprint("nfet_01v8", "other models")


# RAW FILES
def test_raw_file_reads(tmp_path):
    vectors = read_raw(raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(d)"], [(0.0, 1.0), (0.5, 1.5)]))
    assert list(vectors["v(d)"]) == [1.0, 1.5]


def test_short_raw_file(tmp_path):
    with pytest.raises(TableError, match="data bytes"):
        read_raw(raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(d)"], [(0.0, 1.0)], points=2))


def test_unparsed_raw_line(tmp_path):
    with pytest.raises(TableError, match="unparsed header line 'Offset: 3'"):
        read_raw(raw_file(tmp_path / "a.raw", ["v(v-sweep)"], [(0.0,)], extra="Offset: 3\n"))


def test_missing_raw_file(tmp_path):
    with pytest.raises(TableError, match="no output"):
        read_raw(tmp_path / "absent.raw")


# REFUSALS BEFORE ANY RUN
def test_kit_nokit_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(TableError, match="kit nokit not found"):
        build_tables(tmp_path, devices=["nfet_01v8"], corners=["tt"], temps=[27], pdk="nokit")
    assert not (tmp_path / "runs").exists()


def test_cli_nokit(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["tables", "--out", str(tmp_path), "--pdk", "nokit", "--device", "nfet_01v8"])
    assert stop.value.code == 2
    assert "kit nokit not found" in capsys.readouterr().err


def test_bad_worker_count(tmp_path):
    with pytest.raises(TableError, match="workers 0"):
        build_tables(tmp_path, devices=["nfet_01v8"], corners=["tt"], temps=[27], workers=0)


# FAILED RUNS
def test_failed_run_named(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'deck error' >&2; exit 1")
    with pytest.raises(TableError, match="run nfet_01v8_ss: ngspice exited with 1"):
        build_tables(tmp_path / "tables", devices=["nfet_01v8"], corners=["ss"], temps=[0], workers=1)
    assert not list((tmp_path / "tables").glob("*.npz*"))


def test_run_without_output_named(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(TableError, match="run nfet_01v8_ss_0: .*temp0_vsb0_sweep0.raw: no output"):
        build_tables(tmp_path / "tables", devices=["nfet_01v8"], corners=["ss"], temps=[0], workers=1)
    assert not list((tmp_path / "tables").glob("*.npz*"))


def test_error_in_log_named(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt'; exit 0")
    with pytest.raises(TableError, match="run nfet_01v8_ss: ngspice reported 'Error: unknown subckt'"):
        build_tables(tmp_path / "tables", devices=["nfet_01v8"], corners=["ss"], temps=[0], workers=1)


def test_only_stale_temperature_swept(tmp_path, monkeypatch):
    stamp = fingerprint("nfet_01v8", model_hash(resolve_kit()))
    shape = (len(LENGTHS["nfet_01v8"]), len(VSB), len(VDS), len(VGS))
    tables = {quantity: np.ones(shape) for quantity in QUANTITIES}
    kept = {}
    for temp in (0, 85):
        path = table_path(tmp_path / "tables", "nfet_01v8", "ss", temp)
        path.parent.mkdir(exist_ok=True)
        write_table(path, "nfet_01v8", "ss", temp, tables, stamp)
        kept[path] = path.stat().st_mtime_ns

    fake_ngspice(tmp_path, monkeypatch, "exit 3")
    lines = []
    with pytest.raises(TableError, match="run nfet_01v8_ss: ngspice exited with 3"):
        build_tables(tmp_path / "tables", devices=["nfet_01v8"], corners=["ss"], workers=1, report=lines.append)
    assert lines == ["tables: 2 of 3 current, kept"]
    text = (tmp_path / "tables" / "runs" / "nfet_01v8_ss" / "deck.spice").read_text()
    assert re.findall(r"option temp=(\d+)", text) == ["27"]
    assert all(path.stat().st_mtime_ns == mtime for path, mtime in kept.items())


# REAL RUNS
def test_raw_file_missing_at_one_temperature(tmp_path, monkeypatch):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    fake_ngspice(tmp_path, monkeypatch, f'"{ngspice}" "$@" && rm temp27_vsb6_sweep1.raw')
    with pytest.raises(TableError, match="run nfet_01v8_tt_27: .*temp27_vsb6_sweep1.raw: no output"):
        build_tables(tmp_path / "tables", devices=["nfet_01v8"], corners=["tt"], workers=1)
    assert not list((tmp_path / "tables").glob("*.npz*"))
    folder = tmp_path / "tables" / "runs" / "nfet_01v8_tt"
    assert (folder / "temp85_vsb6_sweep1.raw").is_file() and (folder / "temp0_vsb0_sweep0.raw").is_file()


def test_two_workers_then_stale_rebuild(tmp_path):
    lines = []
    runs = build_tables(tmp_path, devices=["nfet_01v8"], corners=["tt", "ss"], temps=[27],
                        workers=2, report=lines.append)
    assert all(run.built for run in runs)
    assert max(run.start for run in runs) < min(run.end for run in runs), "the two runs did not overlap"
    assert len(lines) == 2 and all(PROGRESS.fullmatch(line) for line in lines), lines
    assert not list(tmp_path.glob("*.part"))
    for run in runs:
        assert run.path == table_path(tmp_path, "nfet_01v8", run.corner, 27)
        folder = tmp_path / "runs" / f"nfet_01v8_{run.corner}"
        assert (folder / "deck.spice").is_file() and (folder / "ngspice.log").is_file()
        assert not list(folder.glob("*.raw"))

    stamp = fingerprint("nfet_01v8", model_hash(resolve_kit()))
    stale = table_path(tmp_path, "nfet_01v8", "ss", 27)
    arrays = dict(np.load(stale))
    arrays["fingerprint"] = np.array("0" * 16)
    with open(stale, "wb") as stream:
        np.savez_compressed(stream, **arrays)
    kept = table_path(tmp_path, "nfet_01v8", "tt", 27).stat().st_mtime_ns

    lines = []
    runs = build_tables(tmp_path, devices=["nfet_01v8"], corners=["tt", "ss"], temps=[27],
                        workers=2, report=lines.append)
    assert [run.built for run in runs] == [False, True]
    assert lines[0] == "tables: 1 of 2 current, kept"
    assert lines[1].startswith("tables: 1 of 1 built (nfet_01v8 ss 27 C, ")
    assert table_path(tmp_path, "nfet_01v8", "tt", 27).stat().st_mtime_ns == kept
    assert str(read_table(stale, "nfet_01v8", "ss", 27, stamp)["fingerprint"]) == stamp
