import re
from pathlib import Path

import pytest

from pinsize.spice import SpiceError, kit_lib, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias" / "bias.sp"
NETLIST = ROOT / "design" / "pga_bias" / "pga_bias.spice"
COPIES = {"xsense3": "XMN3", "xsense4": "XMP4"}


def joined(text):
    """SPICE lines with their continuations joined."""
    return re.sub(r"\n\+\s*", " ", text).splitlines()


def element(lines, name):
    found = [line.split() for line in lines if line.split() and line.split()[0].lower() == name.lower()]
    assert len(found) == 1, f"{len(found)} lines of {name}"
    return found[0]


def test_senses_are_copies_of_mn3_and_mp4():
    # the model and every parameter after the four nets
    bench, netlist = joined(BENCH.read_text()), joined(NETLIST.read_text())
    for copy, device in COPIES.items():
        assert element(bench, copy)[5:] == element(netlist, device)[5:], copy


def test_copy_that_differs_from_its_device_is_found():
    netlist = joined(NETLIST.read_text().replace("mult=2 m=2", "mult=3 m=3", 1))
    bench = joined(BENCH.read_text())
    assert element(bench, "xsense3")[5:] != element(netlist, "XMN3")[5:]


def probed_deck(corner, temp, vdd):
    """The bench with the device probes of the schematic printed beside the senses."""
    text = BENCH.read_text()
    probes = ("let probe3 = 1e6 * @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[id]\n"
              "let probe4 = 1e6 * @m.xdut.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]\n"
              "print probe3 probe4\n")
    assert "print ibias_ua tail_ua\n" in text
    text = text.replace("print ibias_ua tail_ua\n", "print ibias_ua tail_ua\n" + probes)
    title, body = text.split("\n", 1)
    header = [f".lib {kit_lib()} {corner}", f".temp {temp}", f".param vdd={vdd}", f".include {NETLIST}"]
    return "\n".join([title, *header, body])


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 1.2), ("fs", 85, 1.2)])
def test_senses_read_the_currents_of_mn3_and_mp4(tmp_path, corner, temp, vdd):
    values = run_deck(probed_deck(corner, temp, vdd), tmp_path, "bias", count=4)
    assert values["ibias_ua"] == pytest.approx(values["probe3"], rel=1e-4)
    # the probe reads MP4's drain current, which flows out of the drain
    assert values["tail_ua"] == pytest.approx(abs(values["probe4"]), rel=1e-4)
    assert 4.0 < values["ibias_ua"] < 16.0


def test_bench_without_the_inner_net_fails(tmp_path):
    deck = probed_deck("tt", 27, 1.2).replace("xdut.vbn", "xdut.nonet")
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_deck(deck, tmp_path, "bias", count=4)
