import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .operating import bisect, density_for_gm_id, point, unit_values, vgs_for_current
from .rules import GRID_NM, WIDTH, snap_up
from .sizing import Entry, SizingError
from .tables import TABLE_FINGER_W, VDS, VSB

CELL = "pga_bias"
NMOS, PMOS, PMOS_LVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
RES_HIGH, RES_XHIGH, MIM = "res_high_po", "res_xhigh_po", "cap_mim_m3_1"

# CHOICES KEPT FROM THE HAND DESIGN
BRANCH_UA = 5.0             # each of the two reference branches
IBIAS_UA = 10.0             # reference output into the vbp_ota diode
K = 8                       # MN2 in fingers of MN1, 54 mV across the resistor in weak inversion
REFERENCE_L = 2.0           # nMOS reference devices, half the DIBL of MN2 so the drop holds with the supply
VBP_L = 1.0                 # vbp is defined for 1 um fingers
LINE_FINGER_UA = 0.625      # a 5/2 finger on vbp_ota, low density for a small vdsat of the tail
LINE_L = 2.0                # MP3, MP4, MP9 and MP10, so the tail follows ibias when MP8 leaves saturation
TAIL_UA = 7.5               # OTA tail, its line of the current budget
SHIFT_UA = 1.25             # through each level-shift string
PAIR_GM_ID = 15.0           # /V, a low source-gate voltage of the pair for the tail's headroom
PAIR_L = 1.0                # OTA pair and its copy MP8
LOAD_L = 1.0                # MN5 is the 5/1 finger that defines vfb
MIRROR = Fraction(4, 5)     # MN7 against MN6; MN5 keeps a fifth of the current at db, 1 uA
QUARTER_STRING_UA = 0.30    # VDD/4 string
DIVIDER_UNITS = 2           # RQ units in each arm of the sense divider, so that the lag network's capacitors stay small
LAG_ZERO_HZ = 400e3         # zero of the sense divider, a quarter of the CMFB loop's unity-gain frequency
LAG_RATIO = 0.4             # gain of the sense divider above its zero over its DC gain of 1/2
START_KICK_L = 0.5          # MS1
START_PULL_UP_L = 2.0       # MS2
START_PULL_DOWN_L = 1.0     # MS3

# LIMITS
SATURATION_MARGIN = 0.05    # V of vds minus vdsat
TAP_LIMIT_OHM = 100e3       # seen from vcm_ref, so that 100 nA moves it by at most 10 mV
STRINGS_BUDGET_UA = 4.0     # resistor-strings line of the current budget

# UNITS
RU = (RES_HIGH, 1.41, 3.2)
RV = (RES_HIGH, 0.69, 42.5)
XHIGH_W = 0.35
TRIALS = {
    "ru": RU, "rv": RV,
    "xs": (RES_XHIGH, XHIGH_W, 10.0), "xl": (RES_XHIGH, XHIGH_W, 100.0),
    "cs": (MIM, 10.0, 10.0), "cl": (MIM, 20.0, 20.0),
}

# CORNERS AND SOLVER STEPS
CHECKED = (("ss", "minimum"), ("fs", "maximum"), ("sf", "minimum"))  # process and temperature, at the lowest supply
ORIGIN_KEYS = ("i1_ua", "source_v", "vbp_finger_ua", "vfb_finger_ua")
SPICE_WORKERS = 3
VGS_GUESS = 0.6
SATURATED_VDS = 0.3         # V, drain voltage of a density lookup in saturation
DIODE_STEPS = 3
REFERENCE_STEPS = 8
COUPLED_STEPS = 3
SHIFT_PASSES = 4
MAX_SHIFT_UNITS = 64
VDS_FLOOR = float(VDS[0])
VSB_CEILING = float(VSB[-1])
UA = 1e-6


class FirstPassError(ValueError):
    pass


@dataclass
class Design:
    fingers: dict           # size name -> finger count
    units: dict             # count name -> units in series
    replica: object         # pga_gm.M1, of which MN4 is one finger
    passives: dict          # corner name -> {trial unit: Ohm or F}


# INPUTS
def pga_figures(pga):
    """The origin figures of the PGA's sizing that pga_bias serves, and its input device M1."""
    figures = {}
    for key in ORIGIN_KEYS:
        if key not in pga.origin:
            raise FirstPassError(f"{pga.path}: no {key} in [origin]; the pga_bias first pass reads "
                                 f"{', '.join(ORIGIN_KEYS)}")
        value = pga.origin[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise FirstPassError(f"{pga.path}: [origin] {key} = {value!r} is not a positive number")
        figures[key] = float(value)
    try:
        m1 = pga.device("pga_gm", "M1")
    except SizingError as error:
        raise FirstPassError(f"{error}; the vbi replica copies one finger of it") from None
    if not math.isclose(m1.finger_w, TABLE_FINGER_W):
        raise FirstPassError(f"{pga.path}: pga_gm.M1 has {m1.finger_w:g} um fingers; the replica is one "
                             f"{TABLE_FINGER_W:g} um finger of the tables")
    return figures, m1


def condition(sheet, name, keys):
    spec = sheet.conditions.get(name)
    if not isinstance(spec, dict) or any(key not in spec for key in keys):
        raise FirstPassError(f"{sheet.path}: no {name} condition with a {' and a '.join(keys)} value")
    values = []
    for key in keys:
        value = spec[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FirstPassError(f"{sheet.path}: {name} {key} {value!r} is not a number")
        values.append(float(value))
    return values


def find_corner(sheet, process, vdd, temp):
    for corner in sheet.corners:
        if corner.process == process and math.isclose(corner.vdd, vdd) and math.isclose(corner.temp, temp):
            return corner
    raise FirstPassError(f"{sheet.path}: no corner {process} at {temp:g} C and {vdd:g} V among its "
                         f"{len(sheet.corners)} corners")


def sheet_corners(sheet):
    """The typical corner, the corners of the saturation check and every corner of the datasheet."""
    vdd_low, vdd_typical = condition(sheet, "vdd", ("minimum", "typical"))
    temps = dict(zip(("minimum", "typical", "maximum"),
                     condition(sheet, "temperature", ("minimum", "typical", "maximum"))))
    typical = find_corner(sheet, "tt", vdd_typical, temps["typical"])
    checked = [find_corner(sheet, process, vdd_low, temps[end]) for process, end in CHECKED]
    return typical, checked, list(sheet.corners)


# PICKS AND CHECKS
def worst_corner(values, highest=False):
    """Name of the corner with the lowest value, or the highest; a tie goes to the first listed."""
    if not values:
        raise FirstPassError("no corner to pick from")
    pick = max if highest else min
    return pick(values, key=values.get)


def centred_count(pair_room, load_room, step, count):
    """Units of each level-shift string that leave the pair and the loads the largest worst margin.

    The rooms are the margins at each corner with count units. Each unit more moves the drains down
    by step at that corner, which the pair gains and the loads lose.
    """
    def worst(units):
        return min(min(pair_room[c] + (units - count) * step[c], load_room[c] - (units - count) * step[c])
                   for c in step)
    return max(range(1, MAX_SHIFT_UNITS + 1), key=lambda units: (worst(units), -units))


def check_margins(margins, corner_name, limit=SATURATION_MARGIN):
    short = {device: margin for device, margin in margins.items() if margin < limit}
    if short:
        listed = ", ".join(f"{device} {margin * 1e3:.1f} mV" for device, margin in sorted(short.items()))
        raise FirstPassError(f"pga_bias first pass: vds - vdsat under {limit * 1e3:g} mV at {corner_name}: {listed}")


def check_tap(ohms, corner_name, limit=TAP_LIMIT_OHM):
    if ohms > limit:
        raise FirstPassError(f"pga_bias first pass: vcm_ref sees {ohms / 1e3:.2f} kOhm from its tap at "
                             f"{corner_name}, over {limit / 1e3:g} kOhm")


def check_strings(current_ua, limit_ua=STRINGS_BUDGET_UA):
    if current_ua > limit_ua:
        raise FirstPassError(f"pga_bias first pass: the resistor strings draw {current_ua:.3f} uA, over the "
                             f"{limit_ua:g} uA of their line in the current budget")


def whole(value, what):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-6:
        raise FirstPassError(f"pga_bias first pass: {what} is {value:.4g} fingers, not a whole number")
    return count


def fingers_for(current, per_finger):
    return max(1, math.ceil(current / per_finger - 1e-9))


# PASSIVE UNITS
def passive_units(corners, folder):
    """Trial units at every corner, one ngspice run for each temperature and supply."""
    # One run serves the five processes at a temperature and supply, because every process corner of sky130A
    # takes the typical resistors and capacitors
    runs = {}
    for corner in corners:
        runs.setdefault((corner.temp, corner.vdd), corner)
    with ThreadPoolExecutor(SPICE_WORKERS) as pool:
        values = dict(zip(runs, pool.map(lambda c: unit_values(TRIALS, c, folder), runs.values())))
    return {corner.name: values[(corner.temp, corner.vdd)] for corner in corners}


def xhigh_slope(values):
    short, long = TRIALS["xs"][2], TRIALS["xl"][2]
    return (values["xl"] - values["xs"]) / (long - short)


def xhigh_length(values, ohms):
    """Length of a res_xhigh_po unit of the given value; the value is linear in the length."""
    return TRIALS["xs"][2] + (ohms - values["xs"]) / xhigh_slope(values)


def xhigh_value(values, length):
    return values["xs"] + (length - TRIALS["xs"][2]) * xhigh_slope(values)


def mim_terms(values):
    """Area and edge terms of cap_mim_m3_1, from the two trial squares."""
    small, large = TRIALS["cs"][1], TRIALS["cl"][1]
    area = (values["cl"] / large - values["cs"] / small) / (large - small)
    return area, values["cs"] / small - area * small


def mim_side(values, farads):
    area, edge = mim_terms(values)
    return (-edge + math.sqrt(edge ** 2 + 4 * area * farads)) / (2 * area)


def mim_value(values, side):
    area, edge = mim_terms(values)
    return area * side ** 2 + edge * side


def snap_down(value_um):
    steps = math.floor(round(value_um * 1000.0 / GRID_NM, 6))
    return steps * GRID_NM / 1000.0


# DEVICE SOLVES
def floor(vds):
    return max(vds, VDS_FLOOR)


def diode(lookup, model, corner, l, current, nf=1, vsb=0.0):
    vgs = VGS_GUESS
    for _ in range(DIODE_STEPS):
        vgs = vgs_for_current(lookup, model, corner, l, current, vgs, vsb, nf)
    return vgs


def query(lookup, model, corner, l, vgs, vds, vsb=0.0, nf=1):
    return lookup.query(model, corner.process, corner.temp, l, vgs, floor(vds), vsb, nf)


# REFERENCE
def reference_gates(lookup, corner, fingers, current):
    vbn = diode(lookup, NMOS, corner, REFERENCE_L, current, fingers["MNR"])
    vbp = corner.vdd - diode(lookup, PMOS_LVT, corner, VBP_L, current, fingers["MPR"])
    return vbn, vbp


def mn2_vgs(lookup, corner, fingers, current, vbp, drop):
    return vgs_for_current(lookup, NMOS, corner, REFERENCE_L, current, floor(vbp - drop), drop, fingers["MNK"])


def reference_drop(lookup, corner, fingers, current):
    """I R = VGS(MN1) - VGS(MN2) at the given current, with the source of MN2 at I R."""
    vbn, vbp = reference_gates(lookup, corner, fingers, current)
    drop = 0.0
    for _ in range(REFERENCE_STEPS):
        drop = vbn - mn2_vgs(lookup, corner, fingers, current, vbp, drop)
    return drop


def reference_current(lookup, corner, fingers, ohms):
    """Branch current of the beta multiplier with the given resistor."""
    current = BRANCH_UA * UA
    for _ in range(REFERENCE_STEPS):
        vbn, vbp = reference_gates(lookup, corner, fingers, current)
        current = (vbn - mn2_vgs(lookup, corner, fingers, current, vbp, current * ohms)) / ohms
    return current


def currents(branch, fingers):
    """Every bias current at the given branch current, all mirrored from it."""
    ibias = branch * fingers["MNO"] / fingers["MNR"]
    line = ibias / fingers["MPO"]
    tail, shift = line * fingers["MPT"], line * fingers["MPL"]
    pair = tail / 2
    wide = pair + shift
    mirrored = wide * fingers["MNM"] / fingers["MND"]
    return {"branch": branch, "ibias": ibias, "tail": tail, "shift": shift, "pair": pair,
            "mn6": wide, "mn7": mirrored, "mn5": wide - mirrored}


# VBP_OTA LINE
def line_point(lookup, corner, fingers, amps, vbn):
    """Margins of MP3 and MN3; MP8, gate on vq, holds the drain of MP3 at the tail voltage of the OTA."""
    vq = corner.vdd / 4
    ibias = amps["ibias"]

    def mp3_vsg(vsd):
        return vgs_for_current(lookup, PMOS_LVT, corner, LINE_L, ibias, vsd, nf=fingers["MPO"])

    def mp8_current(vsd):
        return query(lookup, PMOS_LVT, corner, PAIR_L, corner.vdd - vsd - vq, mp3_vsg(vsd) - vsd,
                     nf=fingers["MPQ"])["id"]

    high = VGS_GUESS
    for _ in range(DIODE_STEPS):
        high = mp3_vsg(high) - VDS_FLOOR
    # Past the table floor MP8 is deep in triode and MP3 is nearly a diode. Without any room MP3 is held at the floor.
    if mp8_current(high) >= ibias:
        vsd = high
    elif mp8_current(VDS_FLOOR) <= ibias:
        vsd = VDS_FLOOR
    else:
        vsd = bisect(mp8_current, VDS_FLOOR, high, ibias, rising=False)

    vsg = mp3_vsg(vsd)
    mp3 = query(lookup, PMOS_LVT, corner, LINE_L, vsg, vsd, nf=fingers["MPO"])
    vbp_ota = corner.vdd - vsg
    mn3 = query(lookup, NMOS, corner, REFERENCE_L, vbn, vbp_ota, nf=fingers["MNO"])
    return {"MP3": vsd - abs(mp3["vdsat"]), "MN3": vbp_ota - abs(mn3["vdsat"])}


# VBI REPLICA
def stack_current(lookup, corner, fingers, vsg, vbi):
    """Current of MP5A over MP5B on vbp into vbi, and the voltage between them."""
    def imbalance(mid):
        upper = query(lookup, PMOS_LVT, corner, VBP_L, vsg, mid, nf=fingers["MPV"])["id"]
        lower = query(lookup, PMOS_LVT, corner, VBP_L, vsg - mid, corner.vdd - mid - vbi, mid,
                      nf=fingers["MPV"])["id"]
        return upper - lower
    high = min(vsg, corner.vdd - vbi, VSB_CEILING) - VDS_FLOOR
    mid = bisect(imbalance, VDS_FLOOR, high, 0.0)
    return query(lookup, PMOS_LVT, corner, VBP_L, vsg, mid, nf=fingers["MPV"])["id"], mid


def replica_point(lookup, corner, design, vsg, source_ohm=None, source_v=None):
    """Replica current and the margin of MP5B, with the source of MN4 on its resistor or held at source_v."""
    replica = design.replica
    current = BRANCH_UA * UA / 2
    for _ in range(COUPLED_STEPS):
        vbis = source_v if source_ohm is None else current * source_ohm
        vbi = vbis + diode(lookup, replica.model, corner, replica.l, current, vsb=vbis)
        current, mid = stack_current(lookup, corner, design.fingers, vsg, vbi)
    lower = query(lookup, PMOS_LVT, corner, VBP_L, vsg - mid, corner.vdd - mid - vbi, mid,
                  nf=design.fingers["MPV"])
    return current, vbis, {"MP5B": corner.vdd - mid - vbi - abs(lower["vdsat"])}


# CMFB AMPLIFIER
def ota_point(lookup, corner, fingers, amps, drop):
    """Margins of the CMFB amplifier at balance, the drains of its loads drop below their gates."""
    vq = corner.vdd / 4
    oa = vfb = VGS_GUESS
    for _ in range(COUPLED_STEPS):
        oa = vgs_for_current(lookup, NMOS, corner, LOAD_L, amps["mn6"], floor(oa - drop), nf=fingers["MND"])
        vfb = vgs_for_current(lookup, NMOS, corner, LOAD_L, amps["mn5"], floor(vfb - drop), nf=fingers["MNF"])
    da, db = oa - drop, vfb - drop

    vsg = VGS_GUESS
    for _ in range(COUPLED_STEPS):
        vsg = vgs_for_current(lookup, PMOS_LVT, corner, PAIR_L, amps["pair"], floor(vq + vsg - db),
                              nf=fingers["MPI"])
    tail = vq + vsg
    pair_a = point(lookup, PMOS_LVT, corner, PAIR_L, amps["pair"], floor(tail - da), nf=fingers["MPI"])
    pair_b = point(lookup, PMOS_LVT, corner, PAIR_L, amps["pair"], floor(tail - db), nf=fingers["MPI"])

    def vdsat(model, l, vgs, vds, nf):
        return abs(query(lookup, model, corner, l, vgs, vds, nf=nf)["vdsat"])

    def source_vdsat(current, vsd, nf):
        return abs(point(lookup, PMOS_LVT, corner, LINE_L, current, floor(vsd), nf=nf)["vdsat"])

    margins = {
        "MP4": corner.vdd - tail - source_vdsat(amps["tail"], corner.vdd - tail, fingers["MPT"]),
        "MP6": tail - da - abs(pair_a["vdsat"]),
        "MP7": tail - db - abs(pair_b["vdsat"]),
        "MN5": db - vdsat(NMOS, LOAD_L, vfb, db, fingers["MNF"]),
        "MN6": da - vdsat(NMOS, LOAD_L, oa, da, fingers["MND"]),
        "MN7": db - vdsat(NMOS, LOAD_L, oa, db, fingers["MNM"]),
        "MP9": corner.vdd - oa - source_vdsat(amps["shift"], corner.vdd - oa, fingers["MPL"]),
        "MP10": corner.vdd - vfb - source_vdsat(amps["shift"], corner.vdd - vfb, fingers["MPL"]),
    }
    return margins, pair_a


def corner_amps(lookup, corner, design):
    ohms = design.units["ref_units"] * design.passives[corner.name]["ru"]
    return currents(reference_current(lookup, corner, design.fingers, ohms), design.fingers)


def shift_drop(corner, design, amps, units):
    return amps["shift"] * units * design.passives[corner.name]["rv"]


def level_shift_units(lookup, corners, design):
    """Units of each level-shift string, with the worst pair and load margins over the corners."""
    amps = {corner.name: corner_amps(lookup, corner, design) for corner in corners}
    step = {corner.name: shift_drop(corner, design, amps[corner.name], 1) for corner in corners}
    units = 1
    for _ in range(SHIFT_PASSES):
        pair_room, load_room = {}, {}
        for corner in corners:
            margins, _ = ota_point(lookup, corner, design.fingers, amps[corner.name], units * step[corner.name])
            pair_room[corner.name] = min(margins["MP6"], margins["MP7"])
            load_room[corner.name] = min(margins["MN5"], margins["MN6"], margins["MN7"])
        chosen = centred_count(pair_room, load_room, step, units)
        if chosen == units:
            return units, pair_room, load_room
        units = chosen
    raise FirstPassError(f"pga_bias first pass: the level-shift count does not settle in {SHIFT_PASSES} passes")


# SATURATION CHECK
def saturation_margins(lookup, corner, design):
    """vds - vdsat of every device of pga_bias that must be saturated, by lookups at the corner."""
    fingers = design.fingers
    amps = corner_amps(lookup, corner, design)
    branch = amps["branch"]
    vbn, vbp = reference_gates(lookup, corner, fingers, branch)
    drop = branch * design.units["ref_units"] * design.passives[corner.name]["ru"]

    mn2 = query(lookup, NMOS, corner, REFERENCE_L, vbn - drop, vbp - drop, drop, fingers["MNK"])
    mp2 = query(lookup, PMOS_LVT, corner, VBP_L, corner.vdd - vbp, corner.vdd - vbn, nf=fingers["MPR"])
    margins = {"MN2": vbp - drop - abs(mn2["vdsat"]), "MP2": corner.vdd - vbn - abs(mp2["vdsat"])}

    line = line_point(lookup, corner, fingers, amps, vbn)
    source_ohm = design.units["vbi_units"] * design.passives[corner.name]["rv"]
    _, _, replica = replica_point(lookup, corner, design, corner.vdd - vbp, source_ohm=source_ohm)
    ota, _ = ota_point(lookup, corner, fingers, amps, shift_drop(corner, design, amps, design.units["shift_units"]))
    margins.update(line, **replica, **ota)
    return margins


# ENTRIES
def mos(name, model, l, nf, note):
    return Entry(CELL, name, {"model": model, "w": snap_up(nf * TABLE_FINGER_W), "l": snap_up(l), "nf": nf}, note)


def passive(name, model, w, l, note):
    return Entry(CELL, name, {"model": model, "w": snap_up(w), "l": snap_up(l)}, note)


def count(name, value, note):
    return Entry(CELL, name, {"count": value}, note)


def figure(value, digits=4):
    return float(f"{value:.{digits}g}")


# FIRST PASS
def size_pga_bias(sheet, pga, lookup, folder):
    """Sizes of pga_bias from its equations, as sizing entries and the figures they came from."""
    figures, m1 = pga_figures(pga)
    typical, checked, corners = sheet_corners(sheet)
    folder = Path(folder)
    design = Design({}, {}, m1, passive_units(corners, folder / "units"))
    units_tt = design.passives[typical.name]
    fingers = design.fingers

    # REFERENCE CORE
    fingers["MPR"] = whole(BRANCH_UA / figures["vbp_finger_ua"], "MP1, the vbp diode at the branch current")
    fingers["MNR"] = 1
    fingers["MNK"] = K * fingers["MNR"]
    drop = reference_drop(lookup, typical, fingers, BRANCH_UA * UA)
    ref_units = drop / (BRANCH_UA * UA) / units_tt["ru"]
    design.units["ref_units"] = max(1, round(ref_units))
    ref_ohm = design.units["ref_units"] * units_tt["ru"]
    branch_tt = reference_current(lookup, typical, fingers, ref_ohm)

    # OUTPUT AND THE VBP_OTA LINE
    fingers["MNO"] = fingers_for(IBIAS_UA * fingers["MNR"], BRANCH_UA)
    fingers["MPO"] = fingers_for(IBIAS_UA, LINE_FINGER_UA)
    fingers["MPT"] = fingers_for(TAIL_UA, LINE_FINGER_UA)
    fingers["MPL"] = fingers_for(SHIFT_UA, LINE_FINGER_UA)

    # CMFB PAIR, ITS COPY AND THE LOADS
    pair_ua = TAIL_UA / 2
    density = density_for_gm_id(lookup, PMOS_LVT, typical, PAIR_L, PAIR_GM_ID, SATURATED_VDS)
    fingers["MPI"] = fingers_for(pair_ua * UA, density)
    fingers["MPI"] += fingers["MPI"] % 2        # MP6 and MP7 are drawn ABBA
    fingers["MPQ"] = fingers_for(IBIAS_UA, pair_ua / fingers["MPI"])
    fingers["MND"], fingers["MNM"] = MIRROR.denominator, MIRROR.numerator
    mn5_ua = (1 - MIRROR) * (pair_ua + SHIFT_UA)
    fingers["MNF"] = whole(float(mn5_ua) / figures["vfb_finger_ua"], "MN5 at the vfb finger current")

    # VBI REPLICA
    m1_finger = figures["i1_ua"] * UA / m1.nf
    vsg_vbp = diode(lookup, PMOS_LVT, typical, VBP_L, BRANCH_UA * UA, fingers["MPR"])
    fingers["MPV"] = 1
    single, _, _ = replica_point(lookup, typical, design, vsg_vbp, source_v=figures["source_v"])
    fingers["MPV"] = max(1, round(m1_finger / single))
    source_units = figures["source_v"] / (single * fingers["MPV"]) / units_tt["rv"]
    design.units["vbi_units"] = max(1, round(source_units))
    replica_current, vbis, _ = replica_point(lookup, typical, design, vsg_vbp,
                                     source_ohm=design.units["vbi_units"] * units_tt["rv"])

    # LEVEL SHIFT OF THE LOADS
    units, pair_room, load_room = level_shift_units(lookup, corners, design)
    design.units["shift_units"] = units
    pair_worst, load_worst = worst_corner(pair_room), worst_corner(load_room)

    # SATURATION AT THE LOW SUPPLY
    margins = {}
    for corner in checked:
        margins[corner.name] = saturation_margins(lookup, corner, design)
        check_margins(margins[corner.name], corner.name)
    lowest = {f"{device} at {name}": value for name, found in margins.items() for device, value in found.items()}
    lowest_at = worst_corner(lowest)

    # VDD/2 STRING, ONE UNIT SEEN FROM THE TAP
    lengths = {corner.name: xhigh_length(design.passives[corner.name], TAP_LIMIT_OHM) for corner in corners}
    tap_name = worst_corner(lengths)
    tap_corner = next(corner for corner in corners if corner.name == tap_name)
    tap_length = snap_down(lengths[tap_corner.name])
    tap_ohm = unit_values({"rc": (RES_XHIGH, XHIGH_W, tap_length)}, tap_corner, folder / "tap")["rc"]
    check_tap(tap_ohm, tap_corner.name)

    # VDD/4 STRING AND SENSE DIVIDER
    quarter_ohm = typical.vdd / 4 / (QUARTER_STRING_UA * UA)
    quarter_length = snap_up(xhigh_length(units_tt, quarter_ohm))
    quarter_unit = xhigh_value(units_tt, quarter_length)
    half_unit = xhigh_value(units_tt, tap_length)
    strings_ua = (typical.vdd / (4 * half_unit) + typical.vdd / (4 * quarter_unit)
                  + typical.vdd / 2 / (2 * DIVIDER_UNITS * quarter_unit)) / UA
    check_strings(strings_ua)

    # DIVIDER CAPACITORS: A LAG NETWORK
    # With arms R (RD1 and RD2, DIVIDER_UNITS units each), C1 (CDT) and C2 (CDB plus the gate of MP6),
    # ctdiv/ct = (1 + sRC1) / (2 + sR(C1 + C2)): 1/2 at DC, C1/(C1 + C2) above the zero 1/(2 pi R C1),
    # and a pole at LAG_RATIO times the zero. The loop's gain above the zero falls by LAG_RATIO.
    amps_tt = currents(branch_tt, fingers)
    _, pair_point = ota_point(lookup, typical, fingers, amps_tt, shift_drop(typical, design, amps_tt, units))
    gate = pair_point["cgg"]
    upper = 1 / (2 * math.pi * DIVIDER_UNITS * quarter_unit * LAG_ZERO_HZ)
    lower = upper * (2 / LAG_RATIO - 1) - gate
    upper_side = snap_up(mim_side(units_tt, upper))
    lower_side = snap_up(mim_side(units_tt, lower))

    nf = fingers
    entries = [
        mos("MPR", PMOS_LVT, VBP_L, nf["MPR"], f"vbp diode MP1 and MP2, {BRANCH_UA:g} uA a branch"),
        mos("MNR", NMOS, REFERENCE_L, nf["MNR"], "vbn diode MN1, L = 2 um against DIBL"),
        mos("MNK", NMOS, REFERENCE_L, nf["MNK"], f"MN2, K = {K} times MN1"),
        passive("RU", *RU, "reference resistor unit, the pga_gm unit"),
        count("ref_units", design.units["ref_units"],
              f"I R = VGS(MN1) - VGS(MN2) = {drop * 1e3:.1f} mV at {BRANCH_UA:g} uA, tt"),
        mos("MSK", NMOS, START_KICK_L, 1, "start-up kick from vbp to vbn"),
        Entry(CELL, "MSP", {"model": PMOS, "w": WIDTH.minimum_um, "l": START_PULL_UP_L, "nf": 1},
              "start-up pull-up, rule minimum width so it passes only leakage once running"),
        mos("MSN", NMOS, START_PULL_DOWN_L, 1, "start-up pull-down of su"),
        mos("MNO", NMOS, REFERENCE_L, nf["MNO"], f"ibias = {IBIAS_UA:g} uA over the branch current"),
        mos("MPO", PMOS_LVT, LINE_L, nf["MPO"], f"vbp_ota diode, ibias at {LINE_FINGER_UA:g} uA a finger"),
        mos("MPQ", PMOS_LVT, PAIR_L, nf["MPQ"], "MP8, the OTA input device at its current a finger"),
        mos("MPV", PMOS_LVT, VBP_L, nf["MPV"], "MP5A over MP5B on vbp, nearest the M1 finger current"),
        mos("MNV", m1.model, m1.l, 1, "MN4, one finger of M1"),
        passive("RV", *RV, "replica source and level-shift unit"),
        count("vbi_units", design.units["vbi_units"],
              f"source_v over the replica current, {vbis:.3f} V at tt"),
        mos("MPT", PMOS_LVT, LINE_L, nf["MPT"], f"MP4, {TAIL_UA:g} uA tail on vbp_ota"),
        mos("MPI", PMOS_LVT, PAIR_L, nf["MPI"], f"MP6 and MP7, gm/ID = {PAIR_GM_ID:g} /V at {pair_ua:g} uA"),
        mos("MNF", NMOS, LOAD_L, nf["MNF"], f"MN5, {float(mn5_ua):g} uA at the vfb finger current"),
        mos("MND", NMOS, LOAD_L, nf["MND"], f"MN6, MN7 copies {MIRROR} of it"),
        mos("MNM", NMOS, LOAD_L, nf["MNM"], f"MN7, {MIRROR} of MN6"),
        mos("MPL", PMOS_LVT, LINE_L, nf["MPL"], f"MP9 and MP10, {SHIFT_UA:g} uA into each string"),
        count("shift_units", units, "largest worst margin of the pair and the loads, 21 corners"),
        passive("RC", RES_XHIGH, XHIGH_W, tap_length, f"vcm_ref string, one unit seen from the tap, at most "
                f"{TAP_LIMIT_OHM / 1e3:g} kOhm"),
        passive("RQ", RES_XHIGH, XHIGH_W, quarter_length, f"VDD/4 string, {QUARTER_STRING_UA:g} uA, and the divider"),
        count("divider_units", DIVIDER_UNITS, "RQ units in each arm of the sense divider"),
        passive("CDT", MIM, upper_side, upper_side, f"divider upper arm, its zero at {LAG_ZERO_HZ / 1e3:g} kHz"),
        passive("CDB", MIM, lower_side, lower_side, f"divider lower arm, with the gate of MP6 the divider's gain "
                f"falls to {LAG_RATIO:g} of DC above the zero"),
    ]

    origin = {
        "ibias_ua": IBIAS_UA,
        "branch_ua": BRANCH_UA,
        "ref_drop_mv": figure(drop * 1e3),
        "ref_unit_ohm": figure(units_tt["ru"], 5),
        "ref_units_exact": figure(ref_units),
        "ref_kohm": figure(ref_ohm / 1e3),
        "ref_ua": figure(branch_tt / UA),
        "tail_ua": TAIL_UA,
        "shift_ua": SHIFT_UA,
        "shift_mv": figure(shift_drop(typical, design, amps_tt, units) * 1e3),
        "shift_pair_room_mv": figure(pair_room[pair_worst] * 1e3),
        "shift_pair_room_at": pair_worst,
        "shift_load_room_mv": figure(load_room[load_worst] * 1e3),
        "shift_load_room_at": load_worst,
        "pair_gm_id": PAIR_GM_ID,
        "m1_finger_ua": figure(m1_finger / UA),
        "replica_ua": figure(replica_current / UA),
        "replica_source_v": figure(vbis),
        "worst_margin_mv": figure(lowest[lowest_at] * 1e3),
        "worst_margin_at": lowest_at,
        "vcm_ref_source_kohm": figure(tap_ohm / 1e3, 5),
        "vcm_ref_source_at": tap_corner.name,
        "strings_ua": figure(strings_ua),
        "ctdiv_gate_ff": figure(gate * 1e15),
        "cdt_ff": figure(mim_value(units_tt, upper_side) * 1e15),
        "cdb_ff": figure(mim_value(units_tt, lower_side) * 1e15),
    }
    return entries, origin


def reference_ratios(lookup, corners, typical, folder, vbp_finger_ua):
    """Branch current of the reference at every corner against tt, with the resistor this pass gives it.

    The first pass of the pga scales I1 and the vbi replica with it, because both come from this reference.
    """
    units = passive_units(corners, folder)
    fingers = {"MPR": whole(BRANCH_UA / vbp_finger_ua, "MP1, the vbp diode at the branch current"), "MNR": 1}
    fingers["MNK"] = K * fingers["MNR"]
    drop = reference_drop(lookup, typical, fingers, BRANCH_UA * UA)
    count = max(1, round(drop / (BRANCH_UA * UA) / units[typical.name]["ru"]))
    current = {c.name: reference_current(lookup, c, fingers, count * units[c.name]["ru"]) for c in corners}
    return {name: value / current[typical.name] for name, value in current.items()}
