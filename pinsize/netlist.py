"""SPICE subcircuits from a topology and a sizing."""

from .sizing import CAP_MODELS, MOS_MODELS


def number(value):
    return f"{value:.6g}"


def finger_parameters(finger):
    """Diffusion geometry of one single-finger device, as the kit's xschem symbols give it."""
    return (f"ad={number(finger * 0.29)} as={number(finger * 0.29)}"
            f" pd={number(2 * (finger + 0.29))} ps={number(2 * (finger + 0.29))}"
            f" nrd={number(0.29 / finger)} nrs={number(0.29 / finger)} sa=0 sb=0 sd=0")


def device_line(instance, device):
    nodes = " ".join(instance.nodes)
    head = f"X{instance.name} {nodes} {device.spice_model}"
    if device.model in MOS_MODELS:
        # One single-finger device a finger, as drawn: a W=20 nf=4 device is not four W=5 fingers in these models
        finger, fingers = device.finger_w, device.nf
        return (f"{head} L={number(device.l)} W={number(finger)} nf=1 {finger_parameters(finger)}"
                f" mult={fingers} m={fingers}")
    if device.model in CAP_MODELS:
        return f"{head} W={number(device.w)} L={number(device.l)} MF=1 m=1"
    return f"{head} W={number(device.w)} L={number(device.l)} mult=1 m=1"


def subckt(cell, sizing):
    lines = [f"* {cell.name}, written by pinsize views from {sizing.path.name}"
             f" (sizing fingerprint {sizing.fingerprint}); do not edit",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for instance in cell.instances:
        if instance.cell:
            lines.append(f"X{instance.name} {' '.join(instance.nodes)} {instance.size}")
        else:
            lines.append(device_line(instance, sizing.device(cell.name, instance.size)))
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def parse_devices(text):
    """Devices of a flat subcircuit as {name: (model, nodes, W, L, nf, m)}; used to match netlists."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    devices = {}
    for line in joined:
        if line[0].lower() != "x":
            continue
        words = line.split()
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        params = {k.lower(): v for k, v in params.items()}
        model, nodes = positional[-1], tuple(positional[:-1])
        name = words[0].upper()
        if name in devices:
            raise ValueError(f"device {name} appears twice")
        size = tuple(float(params[k]) if k in params else None for k in ("w", "l"))
        nf = int(float(params.get("nf", 1)))
        multiplier = int(float(params.get("m", params.get("mult", 1))))
        devices[name] = (model, nodes, *size, nf, multiplier)
    return devices


def compare_devices(expected, actual):
    """Differences between two netlists of one subcircuit, one line each; empty if they match."""
    differences = []
    heads = []
    for text in (expected, actual):
        lines = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} .subckt lines where one is expected")
        heads.append((lines[0][1], [word for word in lines[0][2:] if "=" not in word]))
    if heads[0][0] != heads[1][0]:
        differences.append(f"subcircuit: {heads[0][0]} expected, {heads[1][0]} found")
    if heads[0][1] != heads[1][1]:
        differences.append(f"ports: {' '.join(heads[0][1])} expected, {' '.join(heads[1][1])} found")

    want, got = parse_devices(expected), parse_devices(actual)
    differences += [f"{name}: missing" for name in sorted(want.keys() - got.keys())]
    differences += [f"{name}: not expected" for name in sorted(got.keys() - want.keys())]
    for name in sorted(want.keys() & got.keys()):
        for field, a, b in zip(("model", "nodes", "W", "L", "nf", "m"), want[name], got[name]):
            if a != b:
                differences.append(f"{name} {field}: {a} expected, {b} found")
    return differences
