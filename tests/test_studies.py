import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cmrr_tran = load(Path("benches/mc/cmrr_tran.py"))
extracted = load(Path("benches/core_study/extracted.py"))


# SECOND SIMULATION OF CMRR
@pytest.mark.parametrize("step, agrees", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_transient_cmrr_just_either_side_of_one_db(step, agrees):
    assert cmrr_tran.agrees(55.0 + step, 55.0) is agrees


def test_run_deck_without_a_control_block_is_refused():
    with pytest.raises(cmrr_tran.CheckError, match="no control block"):
        cmrr_tran.split_run_deck("* mc\nvdd vdd 0 dc {vdd} ac 0\n.end\n")


def test_run_deck_without_the_bench_sources_is_refused():
    deck = (ROOT / "benches" / "mc" / "mc.sp").read_text()
    with pytest.raises(cmrr_tran.CheckError, match="vic cm 0"):
        cmrr_tran.split_run_deck(deck.replace("vic cm 0 dc {vdd/2} ac 0", "vic cm 0 {vdd/2}"))


def test_bench_sources_get_their_sines():
    netlist, _ = cmrr_tran.split_run_deck((ROOT / "benches" / "mc" / "mc.sp").read_text())
    assert "vid id 0 dc 0 ac 0 sin(0 0 2e6)" in netlist
    assert "vdd vdd 0 dc {vdd} ac 0 sin({vdd} 0 2e6)" in netlist


# EXTRACTION STUDY
@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_study_config_sets_pga_core_parasitics(parasitics):
    text = extracted.config_with(parasitics)
    block = text.split('name = "pga_core"\n', 1)[1].split("[[", 1)[0]
    assert block.count("parasitics") == 1 and f'parasitics = "{parasitics}"' in block
    assert text.count("parasitics") == (ROOT / "signoff" / "pga.toml").read_text().count("parasitics") + 1


def test_study_config_replaces_an_earlier_setting():
    text = extracted.config_with("rc", extracted.config_with("c"))
    block = text.split('name = "pga_core"\n', 1)[1].split("[[", 1)[0]
    assert block.count("parasitics") == 1 and 'parasitics = "rc"' in block


def test_study_config_without_pga_core_is_refused():
    with pytest.raises(extracted.StudyError, match="no \\[\\[cell\\]\\] pga_core"):
        extracted.config_with("c", 'include = "signoff/pga.limits.toml"\n[[cell]]\nname = "pga_gm"\n')
