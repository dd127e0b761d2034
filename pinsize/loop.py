import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .oprun import CODES
from .spice import SpiceError, run_deck

TOP = "pga"
FEEDBACK = "vfb"
OUTPUTS = ("outp", "outn")
GATE_NET = "vfb_gate"
PROBE_SOURCES = ("Vloop_probe", "Iloop_probe")
GROUNDS = ("0", "gnd")
MOS_MODEL = re.compile(r"(^|_)[np]fet", re.I)
TOKEN = re.compile(r"(?:[^\s{}']|\{[^{}]*\}|'[^']*')+")
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}  # primitives that are leaves
SWAPPED_PHASE = 45.0     # deg, largest low-frequency phase of a negative-feedback loop
SWEEP = "dec 40 1k 1g"
LOAD = "2p"


class LoopError(RuntimeError):
    pass


@dataclass
class Card:
    line: int
    words: list

    @property
    def name(self):
        return self.words[0]

    @property
    def kind(self):
        return self.words[0][0].lower()


@dataclass
class Subckt:
    name: str
    ports: list
    line: int
    cards: list


@dataclass
class Leaf:
    name: str
    nodes: list
    rest: list           # value or model onwards
    model: str

    def is_mos(self):
        kind = self.name[0].lower()
        return kind == "m" or (kind == "x" and MOS_MODEL.search(self.model) is not None and len(self.nodes) == 4)


@dataclass
class CutNetlist:
    text: str
    cut: list            # devices whose gate moved to GATE_NET
    kept: list           # devices whose gate stays on FEEDBACK


@dataclass
class Margin:
    pm_deg: float
    fu_hz: float
    t0_db: float


# PARSING
def cards(text):
    """Cards of a netlist with continuation lines joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise LoopError(f"line {number}: a continuation line with no card before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [Card(number, words(line, number)) for number, line in joined]


def words(line, number):
    line = re.sub(r"\s*=\s*", "=", line)
    found = TOKEN.findall(line)
    if TOKEN.sub("", line).strip() or any(word.startswith("=") or word.endswith("=") for word in found):
        raise LoopError(f"line {number}: cannot read '{line}'")
    return found


def split(card):
    """Positional words and parameters of an element card. Parameters must come last."""
    positional, parameters = [], []
    for word in card.words[1:]:
        if "=" in word:
            parameters.append(word)
        elif parameters:
            raise LoopError(f"line {card.line}: '{word}' follows the parameters of {card.name}")
        else:
            positional.append(word)
    return positional, parameters


def subcircuits(text):
    """Every .subckt of TEXT by lower-case name, and the cards outside them."""
    found, outside, current = {}, [], None
    for card in cards(text):
        head = card.words[0].lower()
        if head == ".subckt":
            if current:
                raise LoopError(f"line {card.line}: .subckt inside .subckt {current.name}")
            if len(card.words) < 2:
                raise LoopError(f"line {card.line}: .subckt without a name")
            ports = card.words[2:]
            if any("=" in port or port.lower() == "params:" for port in ports):
                raise LoopError(f"line {card.line}: subcircuit {card.words[1]} takes parameters")
            current = Subckt(card.words[1], ports, card.line, [])
        elif head == ".ends":
            if not current:
                raise LoopError(f"line {card.line}: .ends without .subckt")
            if current.name.lower() in found:
                raise LoopError(f"line {current.line}: subcircuit {current.name} is defined twice")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.cards.append(card)
        else:
            outside.append(card)
    if current:
        raise LoopError(f"line {current.line}: .subckt {current.name} has no .ends")
    return found, outside


# FLATTENING
def flatten(text, top=TOP):
    """Ports of TOP, its leaves with hierarchical names, and the dot cards outside any subcircuit."""
    cells, outside = subcircuits(text)
    if top.lower() not in cells:
        raise LoopError(f"no subcircuit {top} in the netlist")
    for card in outside:
        if not card.name.startswith("."):
            raise LoopError(f"line {card.line}: {card.name} stands outside any subcircuit")
    shared = set(GROUNDS) | {word.lower() for card in outside if card.name.lower() == ".global"
                             for word in card.words[1:]}

    leaves = []

    def expand(cell, prefix, nets, path):
        def net(node):
            if node.lower() in shared:
                return node
            return nets.get(node.lower(), prefix + node)

        for card in cell.cards:
            if card.name.startswith("."):
                raise LoopError(f"line {card.line}: {card.name} inside subcircuit {cell.name} is not supported")
            kind = card.kind
            positional, parameters = split(card)
            if kind == "x":
                if len(positional) < 2:
                    raise LoopError(f"line {card.line}: {card.name} has no nodes")
                nodes, model = positional[:-1], positional[-1]
                child = cells.get(model.lower())
                if child:
                    if parameters:
                        raise LoopError(f"line {card.line}: {card.name} passes parameters to {child.name}")
                    if len(nodes) != len(child.ports):
                        raise LoopError(f"line {card.line}: {card.name} has {len(nodes)} nodes where "
                                        f"{child.name} has {len(child.ports)} ports")
                    if child.name.lower() in path:
                        raise LoopError(f"line {card.line}: {child.name} instantiates itself")
                    inner = {port.lower(): net(node) for port, node in zip(child.ports, nodes)}
                    expand(child, f"{prefix}{card.name}.", inner, path + [child.name.lower()])
                    continue
                if MOS_MODEL.search(model) and len(nodes) != 4:
                    raise LoopError(f"line {card.line}: {card.name} ({model}) has {len(nodes)} nodes, not 4")
                name = prefix + card.name
            elif kind in NODE_COUNTS:
                count = NODE_COUNTS[kind]
                if len(positional) < count + 1:
                    raise LoopError(f"line {card.line}: {card.name} needs {count} nodes and a value or model")
                nodes, model = positional[:count], positional[count]
                name = f"{card.name[0]}.{prefix}{card.name}" if prefix else card.name
            else:
                raise LoopError(f"line {card.line}: cannot read '{' '.join(card.words)}'")
            leaves.append(Leaf(name, [net(node) for node in nodes], positional[len(nodes):] + parameters, model))

    cell = cells[top.lower()]
    expand(cell, "", {port.lower(): port for port in cell.ports}, [cell.name.lower()])
    return cell.ports, leaves, [card for card in outside if card.name.lower() not in (".end", ".global")]


# CUT AND PROBE
def cut_loop(text, top=TOP):
    """One flat .subckt TOP with vfb cut at the gates of the output trim sinks and a loop probe in the cut."""
    ports, leaves, dot_cards = flatten(text, top)
    nets = {node.lower() for leaf in leaves for node in leaf.nodes} | {port.lower() for port in ports}
    if FEEDBACK not in nets:
        raise LoopError(f"no net {FEEDBACK} in {top}")
    if GATE_NET in nets:
        raise LoopError(f"{top} already has a net {GATE_NET}")
    names = {leaf.name.lower() for leaf in leaves}
    if any(source.lower() in names for source in PROBE_SOURCES):
        raise LoopError(f"{top} already has a device named like the probe")

    gated = [leaf for leaf in leaves if leaf.is_mos() and leaf.nodes[1].lower() == FEEDBACK]
    if not gated:
        raise LoopError(f"{FEEDBACK} drives no MOS gate in {top}")

    # An extracted device may list its source first, so either diffusion on an output counts
    cut = [leaf for leaf in gated if {leaf.nodes[0].lower(), leaf.nodes[2].lower()} & set(OUTPUTS)]
    if not cut:
        raise LoopError(f"{FEEDBACK} drives no gate of a device with its drain on {' or '.join(OUTPUTS)}")
    for leaf in cut:
        leaf.nodes[1] = GATE_NET

    lines = [" ".join(card.words) for card in dot_cards]
    lines.append(f".subckt {top} {' '.join(ports)}")
    lines += [" ".join([leaf.name, *leaf.nodes, *leaf.rest]) for leaf in leaves]

    # probe: V from the OTA side to the gates, I into the OTA side
    lines.append(f"{PROBE_SOURCES[0]} {GATE_NET} {FEEDBACK} dc 0 ac {{av}}")
    lines.append(f"{PROBE_SOURCES[1]} 0 {FEEDBACK} dc 0 ac {{ai}}")
    lines.append(f".ends {top}")
    kept = [leaf.name for leaf in gated if leaf not in cut]
    return CutNetlist("\n".join(lines) + "\n", [leaf.name for leaf in cut], kept)


# PHASE MARGIN
def phase_margin(frequency, loop_gain):
    """Least phase margin over the downward unity crossings of T, with its crossing and the low-frequency gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise LoopError("frequency and loop gain must be two vectors of one length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise LoopError("the loop gain data hold a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies must be positive and rising")
    if np.any(loop_gain == 0):
        raise LoopError("the loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > SWAPPED_PHASE:
        raise LoopError(f"the loop gain starts at {phase[0]:.0f} deg, not near 0, so the sense is swapped "
                        "or the loop is not negative feedback")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    downward = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if downward.size == 0:
        raise LoopError("the loop gain never crosses unity")

    margins = []
    log_frequency = np.log10(frequency)
    for i in downward:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        crossing = 10 ** (log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i]))
        margins.append(Margin(180 + phase[i] + share * (phase[i + 1] - phase[i]), crossing, gain_db[0]))
    return min(margins, key=lambda margin: margin.pm_deg)


# BENCH
def bench_deck(header, netlist):
    lines = ["* CMFB loop probe of pga at every gain code",
             f".include {header}",
             f".include {netlist}",
             ".param av=0 ai=0 bit3=0 bit2=0 bit1=0 bit0=0 bitrs=1",
             "",
             "* SUPPLY, INPUTS, CODE AND LOAD",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             "vinp inp 0 {vdd/2}",
             "vinn inn 0 {vdd/2}",
             "vb3 b3 0 {bit3*vdd}",
             "vb2 b2 0 {bit2*vdd}",
             "vb1 b1 0 {bit1*vdd}",
             "vb0 b0 0 {bit0*vdd}",
             "vrs rs 0 {bitrs*vdd}",
             f"cop outp 0 {LOAD}",
             f"con outn 0 {LOAD}",
             f"xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref {TOP}",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set numdgt=12"]
    source = f"v.xdut.{PROBE_SOURCES[0].lower()}"
    plot = 0
    for code, (word, rs) in CODES.items():
        bits = [f"alterparam bit{3 - i}={digit}" for i, digit in enumerate(word)] + [f"alterparam bitrs={rs}"]
        lines += [f"* CODE {code}", *bits,
                  "alterparam av=1", "alterparam ai=0", "reset", f"ac {SWEEP}",
                  f"let tv = -v(xdut.{FEEDBACK})/v(xdut.{GATE_NET})",
                  "alterparam av=0", "alterparam ai=1", "reset", f"ac {SWEEP}",
                  f"let ti = -(1 + i({source}))/i({source})",
                  f"let loopgain = (ac{plot + 1}.tv*ti - 1)/(ac{plot + 1}.tv + ti + 2)",
                  f"wrdata {data_file(code)} loopgain"]
        plot += 2
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_file(code):
    return f"loop_code{code}.txt"


def read_data(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LoopError(f"no loop data: {error}") from error
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise LoopError(f"{path}: expected rows of frequency, real and imaginary loop gain")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from error
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def run(folder, header, netlist_text):
    folder = Path(folder)
    cut = cut_loop(netlist_text)
    netlist = folder / "pga_cut.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cut.text)
    for code in CODES:
        (folder / data_file(code)).unlink(missing_ok=True)
    run_deck(bench_deck(Path(header).resolve(), netlist.resolve()), folder, "loop")
    return {code: phase_margin(*read_data(folder / data_file(code))) for code in CODES}


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
        margins = run(folder, header, netlist)
    except (LoopError, SpiceError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    worst = min(margins, key=lambda code: margins[code].pm_deg)
    print(f"pm_deg = {margins[worst].pm_deg:.3f}")
    print(f"fu_mhz = {margins[worst].fu_hz / 1e6:.4f}")
    print(f"t0_db = {margins[worst].t0_db:.3f}")
    for code in sorted(margins):
        print(f"pm_deg_code{code} = {margins[code].pm_deg:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
