import re
from pathlib import Path

from .netlist import number
from .sizing import SizingError

PLACEHOLDER = re.compile(r"\b([A-Z][A-Z0-9]*)_(WF|W|L|NF)\b")
COUNT = re.compile(r"\b([A-Z][A-Z0-9]*(?:_[A-Z0-9]+)*)__([A-Z0-9]+)(__LESS1)?\b")   # GROUP__KEY of a count table
SIZE_ATTRIBUTE = re.compile(r"(?:^|\s)(W|L|nf|mult)=(\"[^\"]*\"|\S*)")
INSTANCE = re.compile(r"^C \{[^}]*\} [^{\n]*\{", re.M)
POSITION = re.compile(r"^(?:N (-?[\d.]+) (-?[\d.]+)|C \{[^}\n]*\}) (-?[\d.]+) (-?[\d.]+)", re.M)


def instance_properties(text, source):
    """Property strings of the C objects of an xschem schematic."""
    for match in INSTANCE.finditer(text):
        depth, position = 1, match.end()
        while depth:
            if position >= len(text):
                raise SizingError(f"{source}: unbalanced braces in {match.group(0).strip()}")
            char = text[position]
            if char == "\\":
                position += 2
                continue
            depth += {"{": 1, "}": -1}.get(char, 0)
            position += 1
        yield text[match.end():position - 1]


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def fill_schematic(template, sizing, cell, source="template"):
    """Schematic text with every NAME_W, NAME_WF, NAME_L and NAME_NF replaced by the size of entry NAME,
    and every GROUP__KEY (GROUP__KEY__LESS1) by the count KEY of table GROUP (less one, for a bus)."""
    devices = sizing.cells.get(cell, {})

    def size(match):
        name, key = match.groups()
        if name not in devices:
            raise SizingError(f"{source}: placeholder {match.group(0)} has no entry {cell}.{name} in {sizing.path}")
        device = devices[name]
        if key == "NF":
            return str(device.nf)
        return number({"W": device.w, "WF": device.finger_w, "L": device.l}[key])

    def count(match):
        group, key, less = match.group(1).lower(), match.group(2).lower(), match.group(3)
        try:
            value = sizing.counts[cell][group][key]
        except KeyError:
            raise SizingError(f"{source}: placeholder {match.group(0)} has no count {cell}.{group}.{key}"
                              f" in {sizing.path}") from None
        return str(value - 1 if less else value)

    filled = PLACEHOLDER.sub(size, COUNT.sub(count, template))

    # sizes that are still symbolic
    for properties in instance_properties(filled, source):
        for key, value in SIZE_ATTRIBUTE.findall(properties):
            try:
                float(value.strip('"'))
            except ValueError:
                raise SizingError(f"{source}: {key}={value} is left over, it is not a placeholder"
                                  f" NAME_W, NAME_WF, NAME_L or NAME_NF of an entry in {sizing.path}") from None

    # note below the drawing
    xs, ys = [], []
    for numbers in POSITION.findall(filled):
        values = [float(value) for value in numbers if value]
        xs += values[::2]
        ys += values[1::2]
    left, bottom = min(xs, default=0), max(ys, default=0) + 80
    note = (f"{cell}, written by pinsize views from {sizing.path.name}"
            f" (sizing fingerprint {sizing.fingerprint}); do not edit")
    return filled.rstrip("\n") + f"\nT {{{escape(note)}}} {number(left)} {number(bottom)} 0 0 0.4 0.4 {{}}\n"


def fill_template(template, sizing, cell):
    template = Path(template)
    try:
        text = template.read_text()
    except OSError as error:
        raise SizingError(f"{template}: cannot read schematic template ({error.strerror})") from None
    return fill_schematic(text, sizing, cell, template)
