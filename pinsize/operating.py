"""Operating points from the gm/ID tables, and passives and switches from direct ngspice runs."""


from .datasheet import Corner  # noqa: F401  (name, process, vdd, temp)
from .lookup import TableError
from .netlist import finger_parameters, number
from .spice import SpiceError, kit_lib, run_deck
from .tables import TABLE_FINGER_W

VGS_RANGE = (0.0, 1.2)       # V, the tabulated gate range
BISECTIONS = 40              # steps of every bisection, about 1 nV on the gate
PROBE_VOLTS = 1e-3           # across a switch or a resistor unit to read its resistance
PROBE_HZ = 1e6               # of the AC run that reads a capacitance




def bisect(function, low, high, target, rising=True):
    """x in [low, high] where function(x) meets target, by a fixed count of halvings."""
    f_low, f_high = function(low), function(high)
    if rising and not f_low <= target <= f_high or not rising and not f_high <= target <= f_low:
        raise TableError(f"no solution between {low:g} and {high:g}: the function runs from {f_low:.4g} to"
                         f" {f_high:.4g}, the target is {target:.4g}")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def vgs_for_current(lookup, device, corner, l, current, vds, vsb=0.0, nf=1):
    """Gate voltage (VSG for a pMOS) at which nf fingers carry current."""
    def drain(vgs):
        return lookup.query(device, corner.process, corner.temp, l, vgs, vds, vsb, nf)["id"]
    return bisect(drain, *VGS_RANGE, current)


def point(lookup, device, corner, l, current, vds, vsb=0.0, nf=1):
    """Every tabulated quantity of nf fingers carrying current, with the gate voltage as vgs."""
    vgs = vgs_for_current(lookup, device, corner, l, current, vds, vsb, nf)
    values = lookup.query(device, corner.process, corner.temp, l, vgs, vds, vsb, nf)
    values["vgs"] = vgs
    return values


def density_for_gm_id(lookup, device, corner, l, gm_id, vds, vsb=0.0):
    """Current of one finger at the given gm/ID; gm/ID falls as the gate voltage rises."""
    def efficiency(vgs):
        values = lookup.query(device, corner.process, corner.temp, l, vgs, vds, vsb)
        return values["gm"] / values["id"]
    vgs = bisect(efficiency, 0.2, VGS_RANGE[1], gm_id, rising=False)
    return lookup.query(device, corner.process, corner.temp, l, vgs, vds, vsb)["id"]


# DIRECT RUNS
def unit_deck(units, corner, lib):
    """Each unit at the corner: 1 mV across a resistor, an AC volt on a capacitor's plates."""
    lines = [f"* passive units at {corner.name}", f".lib {lib} {corner.process}", f".temp {corner.temp:g}", ""]
    prints = []
    for name, (model, w, l) in units.items():
        tag = name.lower()
        if model.startswith("cap"):
            lines += [f"va_{tag} a_{tag} 0 dc 0 ac 1", f"X{tag} a_{tag} 0 sky130_fd_pr__{model}"
                      f" W={number(w)} L={number(l)} MF=1 m=1"]
            prints.append(f"let {tag} = mag(i(va_{tag})) / {2 * 3.141592653589793 * PROBE_HZ:.10g}")
        else:
            # the second copy has both ends on one AC source and reads the body capacitance
            mid = corner.vdd / 2
            lines += [f"va_{tag} a_{tag} 0 {mid}", f"vb_{tag} b_{tag} 0 {mid - PROBE_VOLTS}",
                      f"X{tag} a_{tag} b_{tag} 0 sky130_fd_pr__{model} W={number(w)} L={number(l)} mult=1 m=1",
                      f"vc_{tag} c_{tag} 0 dc {mid} ac 1",
                      f"X{tag}_c c_{tag} c_{tag} 0 sky130_fd_pr__{model} W={number(w)} L={number(l)} mult=1 m=1"]
            prints.append(f"let {tag} = {PROBE_VOLTS:g} / abs(i(va_{tag}))")
            prints.append(f"let {tag}_c = mag(i(vc_{tag})) / {2 * 3.141592653589793 * PROBE_HZ:.10g}")
    control = ["op"] + [line for p in prints if "mag(" not in p for line in (p, "print " + p.split()[1])]
    ac = [line for p in prints if "mag(" in p for line in (p, "print " + p.split()[1])]
    if ac:
        control += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"] + ac
    return "\n".join(lines + ["", ".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def unit_values(units, corner, folder, lib=None):
    """Resistance in Ohm or capacitance in F of each unit {name: (model, w, l)} at the corner.

    A resistor also gives NAME_c, the capacitance of its body to the substrate with both ends together.
    """
    values = run_deck(unit_deck(units, corner, lib or kit_lib()), folder, f"units_{corner.name}")
    names = [key for name, (model, _, _) in units.items()
             for key in ((name, name + "_c") if model.startswith("res") else (name,))]
    return positive(values, names, "value", corner, folder)


def positive(values, names, what, corner, folder):
    """The printed value of each name, refused unless every one is there and above zero."""
    found = {}
    for name in names:
        value = values.get(name.lower())
        if value is None or not value > 0:
            raise SpiceError(f"{folder}: no {what} for {name} at {corner.name}")
        found[name] = value
    return found


def switch_deck(switches, corner, lib):
    """One finger of each switch, on, with 1 mV across it around its node voltage."""
    lines = [f"* switch fingers on at {corner.name}", f".lib {lib} {corner.process}", f".temp {corner.temp:g}", ""]
    prints = []
    for name, (model, l, node, gate, well) in switches.items():
        tag = name.lower()
        lines += [f"vd_{tag} d_{tag} 0 {node + PROBE_VOLTS / 2:.6g}", f"vs_{tag} s_{tag} 0 {node - PROBE_VOLTS / 2:.6g}",
                  f"vg_{tag} g_{tag} 0 {gate:.6g}", f"vw_{tag} w_{tag} 0 {well:.6g}",
                  f"X{tag} d_{tag} g_{tag} s_{tag} w_{tag} sky130_fd_pr__{model} L={number(l)}"
                  f" W={number(TABLE_FINGER_W)} nf=1 {finger_parameters(TABLE_FINGER_W)} mult=1 m=1"]
        prints.append(f"let {tag} = {PROBE_VOLTS:g} / abs(i(vd_{tag}))")
    control = [line for p in prints for line in (p, "print " + p.split()[1])]
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""])


def finger_on_resistance(switches, corner, folder, lib=None):
    """On-resistance in Ohm of one finger of each switch {name: (model, l, node, gate, well)}."""
    values = run_deck(switch_deck(switches, corner, lib or kit_lib()), folder, f"switches_{corner.name}")
    return positive(values, switches, "on-resistance", corner, folder)


def junction_deck(devices, corner, lib):
    lines = [f"* drain junctions at {corner.name}", f".lib {lib} {corner.process}", f".temp {corner.temp:g}", ""]
    control = []
    for name, (model, l, drain, gate, source, body) in devices.items():
        tag = name.lower()
        lines += [f"v{terminal}_{tag} {terminal}_{tag} 0 {value:.6g}"
                  for terminal, value in zip("dgsb", (drain, gate, source, body))]
        lines.append(f"X{tag} d_{tag} g_{tag} s_{tag} b_{tag} sky130_fd_pr__{model} L={number(l)}"
                     f" W={number(TABLE_FINGER_W)} nf=1 {finger_parameters(TABLE_FINGER_W)} mult=1 m=1")
        instance = f"@m.x{tag}.msky130_fd_pr__{model}"
        control += [f"let {tag} = {instance}[capbd] + {instance}[cgdo]", f"print {tag}"]
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""])


def drain_capacitance(devices, corner, folder, lib=None):
    """Drain junction and gate overlap capacitance in F of one finger of each device
    {name: (model, l, drain, gate, source, body)}, which the tables' cdd leaves out."""
    values = run_deck(junction_deck(devices, corner, lib or kit_lib()), folder, f"junctions_{corner.name}")
    return positive(values, devices, "drain capacitance", corner, folder)
