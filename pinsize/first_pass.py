"""Equation-based first pass of the PGA signal path (pga_gm and pga_core)."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .lookup import TableError
from . import first_pass_bias as bias
from .first_pass_bias import reference_ratios
from .operating import (Corner, density_for_gm_id, drain_capacitance, finger_on_resistance, point, unit_values,
                        vgs_for_current)
from .rules import snap_up
from .sizing import Entry
from .tables import TABLE_FINGER_W

# DESIGN CHOICES
K = 2                        # M8 against M6
RS_OUTER = 2                 # Rs units on each side at rs = 1, the fewest the input pair's centroid takes
GAIN_MARGIN_DB = 1.5         # code 7 above its limit at the worst corner, before extraction (reported)
CODE7_DB = 20.0              # code 7 at tt, the top of the code table
BANDWIDTH_FACTOR = 1.10      # output pole at tt, wiring counted, against the bandwidth limit: for ss and hot
LOAD_STEP_DB = 2.5
RS_STEP_DB = 10.0
PAIRS = 4
SWING_SHARE = 0.75           # most of the bias k I1 of M8 that its peak signal current may take
HIGHPASS_FRACTION = 1 / 15   # input high-pass corner against the lower band edge
DIVIDER_LOSS_DB = 0.4        # coupling capacitor against the input of M1 and its gate wiring
MSW_SOURCES = tuple(0.1 + 0.025 * i for i in range(13))   # V, sources at which MSW is measured
SWITCH_SHARE = 0.05          # on-resistance of a switch against the units it switches
MSW_SHARE = 0.025            # the rs switch against the inner units; its resistance rises with V(S) when hot
SATURATION_MARGIN = 0.050    # V, vds minus vdsat
SWING_MARGIN = 0.020         # V, vds minus vdsat at the signal peaks of codes 0 and 4, every corner
TRIM_MINIMUM = 1e-6          # A through each M14 at every corner
TRIM_TARGET = 3e-6           # A, nominal trim of each half at tt
VBP_FINGER = 5e-6            # A through a 5/1 um pfet_01v8_lvt finger on vbp
REPLICA_FINGER = 2.5e-6      # A, a first guess of MP5A over MP5B, two vbp fingers in series
VFB_FINGER = 0.5e-6          # A through a 5/1 um nfet_01v8 finger on vfb, outputs at VDD/2
GM_ID_M1 = (21.5, 22.5, 23.5, 24.5)   # S/A, the least that meets the swing rule; higher lowers V(M1 gate) - V(S)
GM_ID_M6 = 15.0              # S/A, lower keeps the noise of M6 and M8 down
BIAS_NOISE = 6e-9            # V/rtHz at each gate from its bias resistor, at 2 MHz
ROUNDS = 6                   # fixed-point rounds of the coupled choices
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

LENGTH = {"M1": 0.5, "M2": 1.0, "M6": 0.5, "M8": 0.5, "M12": 1.0, "M14": 1.0, "SW": 0.35, "MSW": 0.15,
          "INV": 0.15}
MODEL = {"M1": "nfet_01v8_lvt", "M2": "pfet_01v8_lvt", "M6": "nfet_01v8", "M8": "nfet_01v8",
         "M12": "pfet_01v8_lvt", "M14": "nfet_01v8", "SW": "pfet_01v8_lvt", "MSW": "nfet_01v8"}
LOAD_UNIT_W = 1.41           # um, res_high_po
LOAD_UNIT_L = (2.0, 4.0)     # um, the two lengths that fix the unit's resistance per length
BIAS_UNIT = ("res_xhigh_po", 0.35, 13.6)
COUPLING_UNIT = ("cap_mim_m3_1", 15.7, 15.7)
INVERTER_P = {"model": "pfet_01v8", "w": 2.0, "l": 0.15}   # logic, switches static levels
INVERTER_N = {"model": "nfet_01v8", "w": 1.0, "l": 0.15}
CODES = {7: (0, 1), 6: (1, 1), 5: (2, 1), 4: (3, 1), 3: (0, 0), 2: (1, 0), 1: (2, 0), 0: (3, 0)}  # pairs on, rs


class FirstPassError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    """Wiring of the drawn pga_core that its schematic lacks, each side (the extraction study of
    doc/pga_core.rst: pga_core extracted with rc inside the whole pga, tt)."""
    load_c: float = 0.0      # F on each output for each load unit counted there
    gate_c: float = 0.0      # F at each gate of M1, gp and gn to vss and to each other
    link: float = 0.0        # Ohm in series with every load and Rs unit, its links to its neighbours
    msw: float = 0.0         # Ohm in series with MSW, the wiring of ta and tb


NO_WIRING = Wiring()
DRAWN = Wiring(load_c=2.76e-15, gate_c=37e-15, link=25.7, msw=66.0)


@dataclass(frozen=True)
class Targets:
    gain_db: float           # code 7 at the worst corner, the aim
    gain_limits: tuple       # least highest gain, most lowest gain
    pole_hz: float           # output pole at code 7, tt
    f_signal: float
    f_low: float
    load_f: float
    vout_pk: float           # V peak differential at the output-level row
    vdd_min: float
    corners: tuple
    typical: Corner
    headroom: Corner         # ss, 0 C, lowest supply


@dataclass
class Design:
    scale: dict = field(default_factory=dict)   # corner -> reference current against tt
    i1: float = 10e-6
    unit_l: float = 3.2
    fixed: int = 15
    pairs: list = field(default_factory=lambda: [35, 27, 21, 16])
    inner: int = 10
    fingers: dict = field(default_factory=dict)
    c1_units: int = 4
    rb_units: int = 8
    source_v: float = 0.18   # V, source of the vbi replica at tt
    gm_id_m1: float = GM_ID_M1[0]
    gm_id_m6: float = GM_ID_M6
    trim: float = TRIM_TARGET
    msw_share: float = MSW_SHARE
    load_share: float = SWITCH_SHARE
    lengths: dict = field(default_factory=lambda: dict(LENGTH))
    replica_ohms: float = 0.0  # RV of the replica, from set_replica()
    wiring: Wiring = NO_WIRING


# DATASHEET
def condition(sheet, name, key):
    try:
        return float(sheet.conditions[name][key])
    except (KeyError, TypeError, ValueError):
        raise FirstPassError(f"{sheet.path}: no {key} of condition {name}") from None


def limit(sheet, row, bound):
    try:
        value = getattr(sheet.row(row), bound)
    except KeyError:
        raise FirstPassError(f"{sheet.path}: no row {row}") from None
    if value is None:
        raise FirstPassError(f"{sheet.path}: row {row} has no {bound}")
    return value


def targets(sheet):
    corners = tuple(Corner(c.name, c.process, c.vdd, c.temp) for c in sheet.corners)
    vdd_min = condition(sheet, "vdd", "minimum")
    typical = [c for c in corners if c.name == "tt"]
    headroom = [c for c in corners if (c.process, c.temp, c.vdd) == ("ss", 0, vdd_min)]
    if not typical or not headroom:
        raise FirstPassError(f"{sheet.path}: the corners hold no tt and no ss, 0 C, {vdd_min:g} V")
    return Targets(
        gain_db=limit(sheet, "gain_max", "minimum") + GAIN_MARGIN_DB,
        gain_limits=(limit(sheet, "gain_max", "minimum"), limit(sheet, "gain_min", "maximum")),
        pole_hz=limit(sheet, "bandwidth", "minimum") * 1e6 * BANDWIDTH_FACTOR,
        f_signal=condition(sheet, "f_gain", "typical") * 1e6,
        f_low=condition(sheet, "f_band", "minimum") * 1e6,
        load_f=condition(sheet, "cl", "typical") * 1e-12,
        vout_pk=condition(sheet, "vout_pk", "typical"),
        vdd_min=vdd_min, corners=corners, typical=typical[0], headroom=headroom[0])


# PICKS
def worst(values, key=None):
    """The entry with the least value of {corner name: value}, or of key(value)."""
    if not values:
        raise FirstPassError("no corner to pick from")
    return min(values.items(), key=lambda item: item[1] if key is None else key(item[1]))


def even(fingers):
    """Fingers rounded up to an even count: the halves of M1, M2, M6 and M8 share common-centroid rows."""
    return 2 * math.ceil(fingers / 2 - 1e-9)


# DIRECT RUNS
def measure(corners, folder, workers):
    """Passive units, switch fingers and drain junctions at every corner, one ngspice run each.

    The load unit is read at two lengths, and with_unit() takes it to any length from there,
    because both its resistance and its body capacitance are linear in its length.
    """
    def one(corner):
        units = {f"L{i}": ("res_high_po", LOAD_UNIT_W, l) for i, l in enumerate(LOAD_UNIT_L)}
        units.update({"RB": BIAS_UNIT, "C1": COUPLING_UNIT})
        values = unit_values(units, corner, folder)
        switches = {"SW": (MODEL["SW"], LENGTH["SW"], corner.vdd / 2, 0.0, corner.vdd / 2),
                    **{f"MSW{i}": (MODEL["MSW"], LENGTH["MSW"], v, corner.vdd, 0.0) for i, v in enumerate(MSW_SOURCES)}}
        values.update(finger_on_resistance(switches, corner, folder))
        out = corner.vdd / 2
        junctions = {"M8": (MODEL["M8"], LENGTH["M8"], out, 0.7, 0.0, 0.0),
                     "M12": (MODEL["M12"], LENGTH["M12"], out, corner.vdd - 0.5, corner.vdd, corner.vdd),
                     "M14": (MODEL["M14"], LENGTH["M14"], out, 0.5, 0.0, 0.0),
                     "SWOFF": (MODEL["SW"], LENGTH["SW"], out, corner.vdd, out, out)}
        values.update({f"C{name}": value for name, value in drain_capacitance(junctions, corner, folder).items()})
        return corner.name, values
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corners))


def with_unit(values, length, typical=None, link=0.0):
    """The measured values with RU and RU_c for a load unit of this length, and RU_tt from typical.
    RU holds the unit's links (link Ohm); RU_body, RU_c and RU_tt are the drawn body alone."""
    (l0, l1) = LOAD_UNIT_L
    found = dict(values)
    if typical is not None:
        found["RU_tt"] = with_unit(typical, length)["RU"]
    for key in ("", "_c"):
        low, high = values["L0" + key], values["L1" + key]
        found["RU" + key] = low + (high - low) * (length - l0) / (l1 - l0)
    found["RU_body"] = found["RU"]
    found["RU"] += link
    return found


def switch_at(values, source):
    """On-resistance of one MSW finger with its source at source, between the measured points."""
    first, last = MSW_SOURCES[0], MSW_SOURCES[-1]
    if not first <= source <= last:
        raise FirstPassError(f"the source of M1 is at {source:.3f} V, outside the {first:g} to {last:g} V"
                             " over which the rs switch was measured")
    step = MSW_SOURCES[1] - MSW_SOURCES[0]
    index = min(int((source - first) / step), len(MSW_SOURCES) - 2)
    share = (source - MSW_SOURCES[index]) / step
    conductance = (1 - share) / values[f"MSW{index}"] + share / values[f"MSW{index + 1}"]
    return 1 / conductance


def length_for(values, resistance):
    """Load unit length of this resistance at the corner of values, on the grid."""
    (l0, l1) = LOAD_UNIT_L
    slope = (values["L1"] - values["L0"]) / (l1 - l0)
    return snap_up(l0 + (resistance - values["L0"]) / slope)


def corner_values(lookup, design, t, measured, corner):
    """Measured values at a corner with the load unit of the design and MSW at the corner's V(S)."""
    values = with_unit(measured[corner.name], design.unit_l, measured[t.typical.name], design.wiring.link)
    values["MSW"] = switch_at(values, source_voltage(lookup, design, corner, values))
    return values


# SIGNAL PATH AT ONE CORNER
@dataclass
class Path1:
    follower: float          # gm1 / (gm1 + gmb1 + gds1)
    mirror: float            # gm8 / gm6, with M8 at VDD/2
    source_r: float          # Ohm at each source of M1, from the loop M1, X, M6
    divider: float           # coupling capacitor against the input of M1
    g_out: float             # S, output conductance of M8, M12 and M14
    c_out: float             # F, each output with the load
    i8: float
    i12: float
    margins: dict            # device -> vds minus vdsat
    vs: float                # V, source of M1
    i1: float


def currents(design, corner, values):
    """I1 and the source of the vbi replica at a corner: both follow the reference, and the replica's
    source also follows its res_high_po, which tracks the load unit."""
    scale = design.scale.get(corner.name, 1.0)
    resistor = values["RU_body"] / values["RU_tt"] if "RU_tt" in values else 1.0
    return design.i1 * scale, design.source_v * scale * resistor, corner.vdd / 2


def replica_fingers(design):
    """Stacks of the vbp line that feed the vbi replica: one M1 finger's current, at least one stack."""
    return max(1, round(design.i1 / design.fingers["M1"] / REPLICA_FINGER))


def replica(lookup, design, corner, source_v=None, ohms=None):
    """Current, source and gate of the vbi replica of pga_bias: MP5A over MP5B on vbp into the diode
    MN4, one finger of M1, whose source sits on RV or is held at source_v."""
    scale = design.scale.get(corner.name, 1.0)
    diode_fingers = round(bias.BRANCH_UA * 1e-6 / VBP_FINGER)
    vsg = bias.diode(lookup, bias.PMOS_LVT, corner, bias.VBP_L, bias.BRANCH_UA * 1e-6 * scale, diode_fingers)
    fingers = {"MPV": replica_fingers(design)}
    current = REPLICA_FINGER * fingers["MPV"] * scale
    for _ in range(bias.COUPLED_STEPS):
        source = source_v if ohms is None else current * ohms
        gate = source + bias.diode(lookup, MODEL["M1"], corner, design.lengths["M1"], current, vsb=source)
        current, _ = bias.stack_current(lookup, corner, fingers, vsg, gate)
    return current, source, gate


def set_replica(lookup, design, typical):
    """RV of the replica, the resistor that puts its source at source_v at tt."""
    current, _, _ = replica(lookup, design, typical, source_v=design.source_v)
    design.replica_ohms = design.source_v / current


def source_voltage(lookup, design, corner, values):
    """Source of M1: the gate of the vbi replica less the gate voltage of M1 at I1. RV gives the replica's
    source source_v at tt and follows the load unit elsewhere. M1's lower current per finger than the
    replica's is what lifts V(S) above the replica's source."""
    i1, _, _ = currents(design, corner, values)
    resistor = values["RU_body"] / values["RU_tt"] if "RU_tt" in values else 1.0
    _, _, vbi = replica(lookup, design, corner, ohms=design.replica_ohms * resistor)
    f = design.fingers
    vs = design.source_v
    for _ in range(4):   # M1's body sits at vss, so its gate voltage depends on its source
        vx = point(lookup, MODEL["M6"], corner, design.lengths["M6"], i1, vs, 0.0, f["M6"])["vgs"]
        vs = vbi - vgs_for_current(lookup, MODEL["M1"], corner, design.lengths["M1"], i1, vx - vs, vs, f["M1"])
    return vs


def m8_current(lookup, design, corner, values):
    """Current of M8 with its drain at VDD/2 and its gate at the gate voltage of M6."""
    f = design.fingers
    vs = source_voltage(lookup, design, corner, values)
    vx = point(lookup, MODEL["M6"], corner, design.lengths["M6"], design.i1, vs, 0.0, f["M6"])["vgs"]
    return lookup.query(MODEL["M8"], corner.process, corner.temp, design.lengths["M8"], vx, corner.vdd / 2, 0.0,
                        f["M8"])["id"]


def path_at(lookup, design, corner, targets, values):
    """Small-signal figures of one half at one corner, from the tables."""
    f = design.fingers
    i1, _, out = currents(design, corner, values)
    vs = source_voltage(lookup, design, corner, values)
    m6 = point(lookup, MODEL["M6"], corner, design.lengths["M6"], i1, vs, 0.0, f["M6"])
    vx = m6["vgs"]
    m1 = point(lookup, MODEL["M1"], corner, design.lengths["M1"], i1, vx - vs, vs, f["M1"])
    m2 = point(lookup, MODEL["M2"], corner, design.lengths["M2"], i1, corner.vdd - vx, 0.0, f["M2"])
    m8 = lookup.query(MODEL["M8"], corner.process, corner.temp, design.lengths["M8"], vx, out, 0.0, f["M8"])
    i12 = f["M12"] * i1 / f["M2"]
    m12 = point(lookup, MODEL["M12"], corner, design.lengths["M12"], i12, corner.vdd - out, 0.0, f["M12"])
    trim = i12 - m8["id"]
    if trim <= 0:
        raise FirstPassError(f"{corner.name}: M12 carries {i12 * 1e6:.2f} uA, no more than M8's"
                             f" {m8['id'] * 1e6:.2f} uA, so M14 has no trim to sink")
    m14 = point(lookup, MODEL["M14"], corner, design.lengths["M14"], trim, out, 0.0, f["M14"])

    follower = m1["gm"] / (m1["gm"] + m1["gmbs"] + m1["gds"])
    cgb = max(m1["cgg"] - m1["cgs"] - m1["cgd"], 0.0)
    c_in = m1["cgd"] + cgb + m1["cgs"] * (1 - follower) + design.wiring.gate_c
    c1 = design.c1_units * values["C1"]

    units_on_output = design.fixed / 3 + sum(design.pairs)  # a chain to ct counts a third, a floating one whole
    junctions = sum(values[f"C{name}"] * f[name] for name in ("M8", "M12", "M14"))
    switches = values["CSWOFF"] * sum(f[f"SW{i}"] for i in range(PAIRS))
    c_out = (targets.load_f + m8["cdd"] + m12["cdd"] + m14["cdd"] + junctions + switches
             + units_on_output * (values["RU_c"] + design.wiring.load_c))
    margins = {"M1": vx - vs - m1["vdsat"], "M2": corner.vdd - vx - m2["vdsat"], "M6": vs - m6["vdsat"],
               "M8": out - m8["vdsat"], "M12": corner.vdd - out - m12["vdsat"], "M14": out - m14["vdsat"]}
    return Path1(follower=follower, mirror=K * m8["gm"] / f["M8"] / (m6["gm"] / f["M6"]),
                 source_r=(m1["gds"] + m2["gds"]) / (m1["gm"] * m6["gm"]), divider=c1 / (c1 + c_in),
                 g_out=m8["gds"] + m12["gds"] + m14["gds"], c_out=c_out, i8=m8["id"], i12=i12, margins=margins,
                 vs=vs, i1=i1)


SWING_CODES = (0, 4)         # the lowest load: code 0 has the largest input, code 4 the largest current


def swing_margins(lookup, design, path, values, targets, corner):
    """vds minus vdsat of each device of the signal path at the peaks of codes 0 and 4 at the output
    level, the least of the two codes for each device.

    On one side the source of M1 falls by the input swing just when M6 carries I1 plus the peak current
    through Rs, X rises with it and the output falls; half a period later the source rises, X falls and
    the output rises. M1, M2, M12 and M14 keep their DC currents."""
    f, out = design.fingers, corner.vdd / 2
    out_swing = targets.vout_pk / 2
    found = {}
    for code in SWING_CODES:
        vin = targets.vout_pk / gain(design, path, values, code, targets.f_signal)
        swing = vin / 2 * path.follower * path.divider
        current = vin * path.follower * path.divider / (rs_value(design, values, CODES[code][1]) + 2 * path.source_r)
        high = point(lookup, MODEL["M6"], corner, design.lengths["M6"], path.i1 + current, path.vs - swing, 0.0, f["M6"])
        low = point(lookup, MODEL["M6"], corner, design.lengths["M6"], path.i1 - current, path.vs + swing, 0.0, f["M6"])
        m1 = point(lookup, MODEL["M1"], corner, design.lengths["M1"], path.i1, low["vgs"] - path.vs - swing,
                   path.vs + swing, f["M1"])
        m2 = point(lookup, MODEL["M2"], corner, design.lengths["M2"], path.i1, corner.vdd - high["vgs"], 0.0, f["M2"])
        m8 = point(lookup, MODEL["M8"], corner, design.lengths["M8"], path.i8 * (path.i1 + current) / path.i1,
                   out - out_swing, 0.0, f["M8"])
        m12 = point(lookup, MODEL["M12"], corner, design.lengths["M12"], path.i12, out - out_swing, 0.0, f["M12"])
        m14 = point(lookup, MODEL["M14"], corner, design.lengths["M14"], path.i12 - path.i8, out - out_swing, 0.0, f["M14"])
        margins = {"M1": low["vgs"] - path.vs - swing - m1["vdsat"], "M2": corner.vdd - high["vgs"] - m2["vdsat"],
                   "M6": path.vs - swing - high["vdsat"], "M8": out - out_swing - m8["vdsat"],
                   "M12": out - out_swing - m12["vdsat"], "M14": out - out_swing - m14["vdsat"]}
        for name, margin in margins.items():
            found[name] = min(found.get(name, margin), margin)
    return found


def pair_conductance(design, values, index):
    """S of one side of pair index: its units and half of its switch, on."""
    ron = values["SW"] / design.fingers[f"SW{index}"]
    return 1 / (design.pairs[index] * values["RU"] + ron / 2)


def rs_value(design, values, rs):
    """Differential Rs at rs high or low."""
    outer = 2 * RS_OUTER * values["RU"]
    inner = design.inner * values["RU"]
    if rs:
        ron = values["MSW"] / design.fingers["MSW"] + design.wiring.msw
        inner = inner * ron / (inner + ron)
    return outer + inner


def gain(design, path, values, code, frequency):
    """Differential gain of a code at frequency, with the four loss terms and the coupling divider."""
    on, rs = CODES[code]
    admittance = complex(1 / (design.fixed * values["RU"]) + path.g_out, 2 * math.pi * frequency * path.c_out)
    admittance += sum(pair_conductance(design, values, i) for i in range(on))
    current = path.follower * path.divider / (rs_value(design, values, rs) + 2 * path.source_r)
    return 2 * path.mirror * current / abs(admittance)


def db(value):
    return 20 * math.log10(value)


def pole(design, path, values):
    return (1 / (design.fixed * values["RU"]) + path.g_out) / (2 * math.pi * path.c_out)


# THE PASS
def load_counts(design, path, values, frequency):
    """Fixed-pair units from code 7, then each pair for a 2.5 dB step below the setting above it."""
    step = 10 ** (LOAD_STEP_DB / 20)
    admittance = complex(1 / (design.fixed * values["RU"]) + path.g_out, 2 * math.pi * frequency * path.c_out)
    pairs = []
    for index in range(PAIRS):
        target = abs(admittance) * step
        conductance = math.sqrt(target ** 2 - admittance.imag ** 2) - admittance.real
        ron = values["SW"] / design.fingers[f"SW{index}"]
        pairs.append(max(1, round((1 / conductance - ron / 2) / values["RU"])))
        admittance += 1 / (pairs[-1] * values["RU"] + ron / 2)
    return pairs


def switch_fingers(design, rule_values):
    """Load switches at their share of the pair at the rule corner, MSW against the inner units it shorts."""
    fingers = {}
    for index, units in enumerate(design.pairs):
        fingers[f"SW{index}"] = math.ceil(rule_values["SW"] / (design.load_share * 2 * units * rule_values["RU"]))
    return fingers


def msw_fingers(design, every):
    needed = {name: values["MSW"] / (design.msw_share * design.inner * values["RU"]) for name, values in every.items()}
    corner, value = worst(needed, key=lambda v: -v)
    return math.ceil(value), corner


def size_devices(lookup, design, t, measured):
    """Transistors of the signal path from their gm/ID, the vbp line and the trim, at the design's units;
    returns the measured values of every corner with the design's unit and MSW at V(S)."""
    f = design.fingers
    density1 = density_for_gm_id(lookup, MODEL["M1"], t.typical, design.lengths["M1"], design.gm_id_m1, 0.4,
                                 design.source_v)
    density6 = density_for_gm_id(lookup, MODEL["M6"], t.typical, design.lengths["M6"], design.gm_id_m6,
                                 design.source_v)
    f["M1"] = even(design.i1 / density1)
    f["M6"] = even(design.i1 / density6)
    f["M8"] = K * f["M6"]
    f["M2"] = round(design.i1 / VBP_FINGER)
    set_replica(lookup, design, t.typical)
    every = {c.name: corner_values(lookup, design, t, measured, c) for c in t.corners}

    # M12 from M8 at VDD/2 plus the trim, M14 from the trim it sinks
    i8 = m8_current(lookup, design, t.typical, every[t.typical.name])
    f["M12"] = math.ceil((i8 + design.trim) / VBP_FINGER)
    f["M14"] = max(1, round((f["M12"] * VBP_FINGER - i8) / VFB_FINGER))
    return every


def size_switches(design, every, rule):
    design.fingers.update(switch_fingers(design, rule))
    design.fingers["MSW"], _ = msw_fingers(design, every)


def first_pass(sheet, lookup, folder, workers=1):
    """Sizes of the signal path from the datasheet of pga, by a fixed count of rounds."""
    t = targets(sheet)
    design = Design(fingers={"M12": 5, "M14": 7, "MSW": 4, **{f"SW{i}": 10 for i in range(PAIRS)}}, wiring=DRAWN)
    measured = measure(t.corners, Path(folder), workers)
    design.scale = reference_ratios(lookup, t.corners, t.typical, Path(folder) / "reference", VBP_FINGER * 1e6)
    step = 10 ** (RS_STEP_DB / 20)
    keep = 10 ** (-DIVIDER_LOSS_DB / 20)
    highpass = t.f_low * HIGHPASS_FRACTION

    for _ in range(ROUNDS):
        every = size_devices(lookup, design, t, measured)
        typical, rule = every[t.typical.name], every[t.headroom.name]

        # fixed pair: its count from code 7 at tt, the unit from the output pole at tt
        path = path_at(lookup, design, t.typical, t, typical)
        gain7 = db(gain(design, path, typical, 7, t.f_signal))
        design.fixed = max(1, round(design.fixed * 10 ** ((CODE7_DB - gain7) / 20)))
        side = 1 / (2 * math.pi * t.pole_hz * path.c_out - path.g_out)
        design.unit_l = length_for(typical, side / design.fixed - design.wiring.link)
        typical = with_unit(typical, design.unit_l, measured[t.typical.name], design.wiring.link)
        rule = with_unit(rule, design.unit_l, measured[t.typical.name], design.wiring.link)

        # pairs, switches and Rs at rs = 0
        design.pairs = load_counts(design, path, typical, t.f_signal)
        size_switches(design, every, rule)
        rs1 = rs_value(design, typical, 1) + 2 * path.source_r
        # an even count, so that the snake of inner units in the Rs row of the layout ends beside ta
        units = (step * rs1 - 2 * path.source_r) / typical["RU"] - 2 * RS_OUTER
        design.inner = max(2, 2 * round(units / 2))

        # I1 from the output level at the lowest load
        low = complex(1 / (design.fixed * typical["RU"]) + path.g_out, 2 * math.pi * t.f_signal * path.c_out)
        low += sum(pair_conductance(design, typical, i) for i in range(PAIRS - 1))
        design.i1 = math.ceil(t.vout_pk / 2 * abs(low) / (SWING_SHARE * K) / VBP_FINGER - 1e-9) * VBP_FINGER

        # coupling capacitor from its divider and from the noise of the gate bias resistor
        c_in = typical["C1"] * design.c1_units * (1 / path.divider - 1)
        c_noise = 8 * math.pi * BOLTZMANN * (t.typical.temp + KELVIN) * highpass / (
            2 * math.pi * t.f_signal * BIAS_NOISE) ** 2
        # an even count of at least 4: the MIM block of the layout holds P N N P down each column
        design.c1_units = max(4, even(max(c_in * keep / (1 - keep), c_noise) / typical["C1"]))
        design.rb_units = math.ceil(1 / (2 * math.pi * highpass * design.c1_units * typical["C1"]) / typical["RB"])

        # the swing rule: a less dense M1 lifts V(S), so step M1's gm/ID up until code 0 keeps M6 saturated
        _, least = worst_swing(lookup, design, t, measured)
        higher = [g for g in GM_ID_M1 if g > design.gm_id_m1]
        if least < SWING_MARGIN and higher:
            design.gm_id_m1 = higher[0]

    return design, t, measured


def worst_swing(lookup, design, t, measured):
    """Corner and value of the least swing margin of M6 over every corner."""
    margins = {}
    for corner in t.corners:
        values = corner_values(lookup, design, t, measured, corner)
        path = path_at(lookup, design, corner, t, values)
        margins[corner.name] = swing_margins(lookup, design, path, values, t, corner)["M6"]
    return worst(margins)


# CHECKS AND FIGURES
@dataclass(frozen=True)
class CornerFigures:
    corner: str
    gains_db: dict           # code -> dB at the signal frequency
    pole_mhz: float          # code 7
    trim_ua: float           # M12 minus M8, what each M14 sinks
    margins: dict            # device -> V
    losses_db: dict          # code 7: the four terms and the coupling divider
    vs: float                # V, source of M1
    swings: dict             # device -> V, vds minus vdsat at the peaks of codes 0 and 4


def corner_figures(lookup, design, t, values, corner):
    path = path_at(lookup, design, corner, t, values)
    gains = {code: db(gain(design, path, values, code, t.f_signal)) for code in CODES}
    side = 1 / (design.fixed * values["RU"])
    losses = {
        "follower": db(path.follower),
        "output conductance": db(side / (side + path.g_out)),
        "roll-off": db(abs(complex(side + path.g_out, 0) / complex(side + path.g_out,
                                                                   2 * math.pi * t.f_signal * path.c_out))),
        "M8 at VDD/2": db(path.mirror / K),
        "coupling divider": db(path.divider),
    }
    return CornerFigures(corner.name, gains, pole(design, path, values) / 1e6, (path.i12 - path.i8) * 1e6,
                         path.margins, losses, path.vs, swing_margins(lookup, design, path, values, t, corner))


def least_swing(figures):
    """(corner, device) and value of the least swing margin of every device at every corner."""
    return worst({(f.corner, name): value for f in figures for name, value in f.swings.items()})


def check_swing(figures, limit=SWING_MARGIN):
    (corner, name), swing = least_swing(figures)
    if swing < limit:
        raise FirstPassError(f"{name} keeps {swing * 1e3:.1f} mV of vds minus vdsat at the signal peaks of codes"
                             f" {' and '.join(map(str, SWING_CODES))} at {corner}, under {limit * 1e3:g} mV")


def check(design, t, figures):
    """Refuse a first pass that leaves a device out of saturation at the headroom corner, M6 under the
    swing rule at any corner, a trim under its minimum anywhere, or codes out of order."""
    by_corner = {f.corner: f for f in figures}
    headroom = by_corner[t.headroom.name]
    name, margin = worst(headroom.margins)
    if margin < SATURATION_MARGIN:
        raise FirstPassError(f"{name} keeps {margin * 1e3:.1f} mV of vds minus vdsat at {t.headroom.name},"
                             f" under {SATURATION_MARGIN * 1e3:g} mV")
    check_swing(figures)
    corner, trim = worst({f.corner: f.trim_ua for f in figures})
    if trim < TRIM_MINIMUM * 1e6:
        raise FirstPassError(f"M14 sinks {trim:.2f} uA at {corner}, under {TRIM_MINIMUM * 1e6:g} uA")
    corner, highest = worst({f.corner: f.gains_db[7] for f in figures})
    if highest < t.gain_limits[0]:
        raise FirstPassError(f"code 7 reaches only {highest:.2f} dB at {corner}, under {t.gain_limits[0]:g} dB")
    corner, lowest = worst({f.corner: f.gains_db[0] for f in figures}, key=lambda v: -v)
    if lowest > t.gain_limits[1]:
        raise FirstPassError(f"code 0 reaches {lowest:.2f} dB at {corner}, over {t.gain_limits[1]:g} dB")
    for f in figures:
        order = [f.gains_db[code] for code in sorted(CODES, reverse=True)]
        if any(a <= b for a, b in zip(order, order[1:])):
            raise FirstPassError(f"the codes are out of order at {f.corner}")


def entries(design):
    f = design.fingers

    def mos(part, fingers):
        return {"model": MODEL[part], "w": fingers * TABLE_FINGER_W, "l": design.lengths[part], "nf": fingers}

    unit = {"model": "res_high_po", "w": LOAD_UNIT_W, "l": design.unit_l}
    found = [
        Entry("pga_gm", "M1", mos("M1", f["M1"]), f"input device, gm/ID {design.gm_id_m1:g} S/A at tt, from the swing rule"),
        Entry("pga_gm", "M2", mos("M2", f["M2"]), "I1 on the vbp line"),
        Entry("pga_gm", "M6", mos("M6", f["M6"]), f"sink of M1, gm/ID {design.gm_id_m6:g} S/A at tt"),
        Entry("pga_gm", "M8", mos("M8", f["M8"]), f"k = {K} times M6"),
        Entry("pga_gm", "MSW", mos("MSW", f["MSW"]), f"rs switch, {design.msw_share:.1%} of the inner units"
              " at every corner"),
        Entry("pga_gm", "RU", unit, "resistor unit of Rs and the load, its length from the output pole at tt,"
              " wiring counted"),
        Entry("pga_gm", "rs_units", {"outer": RS_OUTER, "inner": design.inner},
              f"Rs in units, inner units for the {RS_STEP_DB:g} dB step of rs"),
        Entry("pga_core", "C1", dict(zip(("model", "w", "l"), COUPLING_UNIT)), "coupling capacitor unit"),
        Entry("pga_core", "c1_units", {"count": design.c1_units}, "from the divider loss, gate wiring counted,"
              " and the bias resistor noise"),
        Entry("pga_core", "RB", dict(zip(("model", "w", "l"), BIAS_UNIT)), "gate bias resistor unit"),
        Entry("pga_core", "rb_units", {"count": design.rb_units}, "input high-pass corner"),
        Entry("pga_core", "M12", mos("M12", f["M12"]), "M8 at VDD/2 plus the trim, on the vbp line"),
        Entry("pga_core", "M14", mos("M14", f["M14"]), "the trim on the vfb line"),
        Entry("pga_core", "RU", unit, "the pga_gm unit"),
        Entry("pga_core", "load_units", {"fixed": design.fixed,
                                         **{f"pair{i}": units for i, units in enumerate(design.pairs)}},
              f"fixed pair from code 7, each pair for a {LOAD_STEP_DB:g} dB step"),
    ]
    found += [Entry("pga_core", f"SW{i}", mos("SW", f[f"SW{i}"]),
                    f"{design.load_share:.1%} of pair {i} at ss, 0 C, lowest supply") for i in range(PAIRS)]
    found += [Entry("pga_core", "INVP", dict(INVERTER_P), "decoding inverters, logic sizes"),
              Entry("pga_core", "INVN", dict(INVERTER_N))]
    return found


def size_pga(sheet, lookup, folder, workers=1):
    """Entries and origin of the pga sizing, and the figures of every corner."""
    design, t, measured = first_pass(sheet, lookup, folder, workers)
    figures = [corner_figures(lookup, design, t, corner_values(lookup, design, t, measured, c), c)
               for c in t.corners]
    check(design, t, figures)
    return entries(design), origin_of(design, t, figures), figures, {"measured": measured, "scale": design.scale}


def origin_of(design, t, figures):
    """[origin] figures of a sizing: the choices, and the model's figures at every corner."""
    worst_gain = worst({f.corner: f.gains_db[7] for f in figures})
    return {
        "i1_ua": round(design.i1 * 1e6, 6), "k": K, "source_v": design.source_v,
        "vbp_finger_ua": VBP_FINGER * 1e6, "vfb_finger_ua": VFB_FINGER * 1e6,
        "code7_worst_db": round(worst_gain[1], 2), "code7_worst_corner": worst_gain[0],
        "code7_aim_db": t.gain_db,
        "code0_worst_db": round(max(f.gains_db[0] for f in figures), 2),
        "gm_id_m1": design.gm_id_m1, "gm_id_m6": design.gm_id_m6, "trim_ua": round(design.trim * 1e6, 6),
        "msw_share": design.msw_share, "load_share": design.load_share,
        "swing_worst_mv": round(least_swing(figures)[1] * 1e3, 1),
        "swing_worst_at": " ".join(least_swing(figures)[0]),
        "pole_tt_mhz": round(next(f.pole_mhz for f in figures if f.corner == t.typical.name), 3),
        "wiring_load_ff": round(design.wiring.load_c * 1e15, 3), "wiring_gate_ff": round(design.wiring.gate_c * 1e15, 3),
        "wiring_link_ohm": design.wiring.link, "wiring_msw_ohm": design.wiring.msw,
    }


def design_of(sizing, wiring=DRAWN):
    """The Design held in a written pga sizing, for figures of a committed file: with the wiring of the
    drawn pga_core, or with NO_WIRING for figures of the schematic."""
    f = {name: sizing.device("pga_gm", name).nf for name in ("M1", "M2", "M6", "M8", "MSW")}
    lengths = dict(LENGTH)
    lengths.update({name: sizing.device("pga_gm", name).l for name in ("M1", "M2", "M6", "M8", "MSW")})
    lengths.update({name: sizing.device("pga_core", name).l for name in ("M12", "M14")})
    f.update({name: sizing.device("pga_core", name).nf for name in ["M12", "M14"] + [f"SW{i}" for i in range(PAIRS)]})
    load = sizing.counts["pga_core"]["load_units"]
    return Design(i1=sizing.origin["i1_ua"] * 1e-6, unit_l=sizing.device("pga_gm", "RU").l, fixed=load["fixed"],
                  pairs=[load[f"pair{i}"] for i in range(PAIRS)], inner=sizing.count("pga_gm", "rs_units", "inner"),
                  fingers=f, c1_units=sizing.count("pga_core", "c1_units", "count"),
                  rb_units=sizing.count("pga_core", "rb_units", "count"), source_v=sizing.origin["source_v"],
                  lengths=lengths, gm_id_m1=sizing.origin["gm_id_m1"], gm_id_m6=sizing.origin["gm_id_m6"],
                  trim=sizing.origin["trim_ua"] * 1e-6, msw_share=sizing.origin["msw_share"],
                  load_share=sizing.origin["load_share"], wiring=wiring)


def predicted(sheet, sizing, lookup, corner_name, folder, wiring=DRAWN):
    """First-pass figures of a written sizing at one corner of the datasheet, with the given wiring."""
    t = targets(sheet)
    corner = next((c for c in t.corners if c.name == corner_name), None)
    if corner is None:
        raise FirstPassError(f"{sheet.path}: no corner {corner_name}")
    design = design_of(sizing, wiring)
    corners = [t.typical] + ([corner] if corner != t.typical else [])
    design.scale = reference_ratios(lookup, corners, t.typical, Path(folder) / "reference", VBP_FINGER * 1e6)
    set_replica(lookup, design, t.typical)
    measured = measure(corners, Path(folder), 1)
    values = corner_values(lookup, design, t, measured, corner)
    return corner_figures(lookup, design, t, values, corner)
