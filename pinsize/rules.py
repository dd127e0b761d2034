"""Design rules every transistor size must meet."""

import math
from dataclasses import dataclass

GRID_NM = 5


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    minimum_um: float
    source: str


# Per-finger width and length minima, with where each comes from
WIDTH = Rule(0.42, "Magic rule diff/tap.2 (transistor width), also the smallest width bin of the models")
LENGTH = Rule(0.15, "Magic rule poly.1a (poly width)")
LVT_PMOS_LENGTH = Rule(0.35, "Magic rule poly.1b (LVT PMOS gate length), also the smallest length bin of the models")

MINIMA = {
    "nfet_01v8": {"w": WIDTH, "l": LENGTH},
    "nfet_01v8_lvt": {"w": WIDTH, "l": LENGTH},
    "pfet_01v8": {"w": WIDTH, "l": LENGTH},
    "pfet_01v8_lvt": {"w": WIDTH, "l": LVT_PMOS_LENGTH},
}


def snap_up(value_um):
    """Smallest size on the grid at or above value_um."""
    steps = math.ceil(round(value_um * 1000.0 / GRID_NM, 6))
    return steps * GRID_NM / 1000.0


def check_transistor(model, finger_w, l, where=""):
    """Refuse a finger width or length below its minimum, naming the device and the rule."""
    if model not in MINIMA:
        raise RuleError(f"{where}: no design rules for device {model!r}")
    for key, value in (("w", finger_w), ("l", l)):
        rule = MINIMA[model][key]
        if round(value * 1000.0) < round(rule.minimum_um * 1000.0):
            name = "finger width" if key == "w" else "length"
            raise RuleError(f"{where}: {model} {name} {value:g} um is below {rule.minimum_um:g} um ({rule.source})")
