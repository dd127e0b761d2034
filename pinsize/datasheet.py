"""Reader of a block's CACE datasheet (cace/NAME.yaml), the only source of pinsize's limits.

The file is read by CACE's own reader (cace.common.cace_read.cace_read_yaml, CACE 2.13), which
loads the YAML and checks the datasheet as `cace` does before a run, and its conditions are
enumerated by CACE's own Condition. pinsize then reads its rows from what CACE returns and
refuses, with DatasheetError, whatever it cannot sign off against. Before CACE, pinsize loads the
YAML once itself, to refuse what CACE's reader lets through or trips on: a key written twice
(PyYAML keeps the last one silently), a file that is not a mapping, a parameter that is not one.
CACE's log goes into the error or Datasheet.warnings, not to the console. pinsize never writes a
datasheet.

How the specification is written in CACE's format (see the head of cace/pga.yaml):
- A row is one named result under a parameter's `spec`: its key is the row's name, `unit` its
  unit, `minimum: {value: X}` its min and `maximum: {value: X}` its max. `figure` in the result is
  pinsize's own key (the signoff figure BENCH.NAME); CACE does not read it.
- A stretch row (printed, gates nothing) has `fail: false` on its limits. A row is binding when a
  numeric limit of it fails (CACE's default for minimum and maximum). A binding row with neither
  a numeric minimum nor a numeric maximum has no limit and is refused.
- A stretch row may have no numeric limit when its rule is not one CACE can judge, as
  bias_current's spread over the corners: it is accepted when its minimum and maximum are both
  written with the value `any`, so that CACE measures and prints them; its minimum and maximum
  here are then None.
- The corners are the typical point of default_conditions (condition `corner`, `vdd`,
  `temperature`), named by its model corner ("tt"), and the product of the corner, vdd and
  temperature conditions of each swept row, named PROCESS_cold|typ|hot_low|nom|high against the
  typical temperature and supply. Every swept row must sweep the same corners. (CACE runs a
  parameter over the product of its conditions only: it runs the swept corners, not the typical
  point, which the sign-off runs.)
- A Monte Carlo row is one whose ngspice tool collates a condition (`collate: iterations`): its
  samples are that condition's values, its statistic the `calculation` of its limits ("average" is
  signoff's "mean"; CACE's default worst-case means every sample must hold), its corners the
  values of its `corner` condition and `at` the other conditions it sets away from the typical.
  A Monte Carlo row judged at sign-off corners that are no product of conditions names them in
  `corners`, pinsize's own key like `figure`; CACE runs it at its conditions only.

A file that is missing, not YAML, not a CACE datasheet, or holds a row pinsize cannot read raises
DatasheetError naming the file and, where there is one, the row.
"""

import contextlib
import itertools
import logging
import math
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

# CACE's condition names of a sign-off corner, and the lock's names for them
CORNER_CONDITION = "corner"
CORNER_KEYS = {"corner": "process", "vdd": "vdd", "temperature": "temp"}
LIMITS = ("minimum", "maximum")
ENTRIES = ("minimum", "typical", "maximum")
# CACE's defaults of a limit entry (cace/parameter/parameter.py, evaluate_result)
DEFAULT_CALCULATION = {"minimum": "minimum", "typical": "median", "maximum": "maximum"}
DEFAULT_LIMIT = {"minimum": "above", "typical": "exact", "maximum": "below"}
CALCULATIONS = ("minimum", "maximum", "median", "average")
# signoff's name of the statistic of a Monte Carlo row, by CACE's calculation of its limit
STATISTICS = {"average": "mean", "median": "median"}
PIN_TYPES = ("digital", "signal", "power", "ground")
PIN_DIRECTIONS = ("input", "output", "inout")
META = ("description", "display", "unit")
MAX_VALUES = 100000       # values of one condition, past which a step is taken for a typing slip


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    description: str
    type: str
    direction: str
    vmin: object = None
    vmax: object = None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class MonteCarlo:
    samples: int
    statistic: str | None     # None: every sample must hold
    corners: tuple
    at: dict


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str | None
    minimum: float | None
    maximum: float | None
    stretch: bool
    monte_carlo: MonteCarlo | None
    cell: str
    parameter: str             # the CACE parameter that measures it
    tool: str
    bench: str | None          # template path from the project's root, for a simulated row
    about: str = ""


@dataclass(frozen=True)
class Datasheet:
    path: Path
    name: str
    description: str
    pins: tuple
    conditions: dict
    corners: tuple
    rows: tuple
    warnings: tuple = field(default=())

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(name)


# YAML
class _UniqueKeyLoader(yaml.SafeLoader):
    """SafeLoader that refuses a key written twice in one mapping (PyYAML keeps the last)."""


def _construct_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        if key_node.tag == "tag:yaml.org,2002:merge":
            continue
        key = loader.construct_object(key_node, deep=True)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"key {key!r} is written twice", key_node.start_mark)
        seen.add(key)
    return yaml.SafeLoader.construct_mapping(loader, node, deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


def _load_yaml(path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise DatasheetError(f"{path}: is a directory, not a datasheet") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    try:
        return yaml.load(text, Loader=_UniqueKeyLoader)
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path}: garbled, not valid YAML: {' '.join(str(error).split())}") from None


def _check_shape(path, data):
    """The structure CACE's reader walks without checking it."""
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a CACE datasheet: the file holds a {type(data).__name__}, not a mapping")
    missing = [key for key in ("name", "description", "PDK", "paths", "parameters") if key not in data]
    if missing:
        raise DatasheetError(f"{path}: not a CACE datasheet: no {', '.join(missing)}")
    for key in ("paths", "parameters", "pins", "default_conditions"):
        if key in data and not isinstance(data[key], dict):
            raise DatasheetError(f"{path}: not a CACE datasheet: {key} is not a mapping")
    if not data["parameters"]:
        raise DatasheetError(f"{path}: the datasheet has no parameters, so no rows")
    for pname, param in data["parameters"].items():
        if not isinstance(param, dict):
            raise DatasheetError(f"{path}: parameter {pname}: not a mapping")
        if "tool" not in param:
            raise DatasheetError(f"{path}: parameter {pname}: no tool")
        for key in ("spec", "conditions"):
            if key in param and not isinstance(param[key], dict):
                raise DatasheetError(f"{path}: parameter {pname}: {key} is not a mapping")
        for rname, result in (param.get("spec") or {}).items():
            if not isinstance(result, dict):
                raise DatasheetError(f"{path}: row {rname}: not a mapping")
        for cname, condition in (param.get("conditions") or {}).items():
            if not isinstance(condition, dict):
                raise DatasheetError(f"{path}: parameter {pname}: condition {cname} is not a mapping")
    for cname, condition in (data.get("default_conditions") or {}).items():
        if not isinstance(condition, dict):
            raise DatasheetError(f"{path}: default condition {cname} is not a mapping")


# CACE
class _Collect(logging.Handler):
    def __init__(self):
        super().__init__(level=logging.WARNING)
        self.records = []

    def emit(self, record):
        self.records.append(record)


def _cace():
    """CACE's reader, its tool registry and its condition generator, imported on first use."""
    try:
        import cace.parameter  # noqa: F401  (registers the tools; must come before cace_read)
        from cace.common.cace_read import cace_read_yaml
        from cace.parameter.parameter import Condition
        from cace.parameter.registry import registered_tools
    except ImportError as error:
        raise DatasheetError(f"cannot import CACE, which reads the datasheets ({error}); run make setup") from None
    return cace_read_yaml, Condition, registered_tools


@contextlib.contextmanager
def _cace_log():
    """CACE's log, turned from the console into pinsize's errors and warnings while it reads."""
    logger = logging.getLogger("__cace__")
    collect = _Collect()
    handlers, propagate = logger.handlers[:], logger.propagate
    logger.handlers[:] = [collect]
    logger.propagate = False
    try:
        yield collect.records
    finally:
        logger.handlers[:] = handlers
        logger.propagate = propagate


def _cace_read(path, tools, records):
    """CACE's reader on the file, after the checks of what it would trip on."""
    cace_read_yaml, _, registered = _cace()
    for pname, param in tools.items():
        tool = param["tool"]
        name = tool if isinstance(tool, str) else (next(iter(tool)) if isinstance(tool, dict) and tool else None)
        if name not in registered:
            raise DatasheetError(f"{path}: parameter {pname}: {name!r} is not a CACE tool "
                                 f"(one of {', '.join(sorted(registered))})")
    try:
        datasheet = cace_read_yaml(str(path))
    except (ValueError, TypeError, AttributeError, KeyError, NameError) as error:
        raise DatasheetError(f"{path}: CACE's reader refused it: {error}") from None
    errors = [r.getMessage() for r in records if r.levelno >= logging.ERROR]
    if not datasheet or errors:
        raise DatasheetError(f"{path}: CACE's reader refused it: {'; '.join(errors) or 'no datasheet'}")
    return datasheet


# CONDITIONS
def _values(path, where, condition_class, spec):
    """A condition's values, generated by CACE's Condition, with the step checked first."""
    if "step" in spec:
        for key in ("minimum", "maximum"):
            if key not in spec:
                raise DatasheetError(f"{path}: {where}: a stepped condition needs a {key}")
        low, high = (_number(path, where, spec[key]) for key in ("minimum", "maximum"))
        if spec["step"] == "linear":
            size = _number(path, where, spec.get("stepsize", 1))
            count = (high - low) / size + 1 if size > 0 else math.inf
        elif spec["step"] == "logarithmic":
            size = _number(path, where, spec.get("stepsize", 2))
            count = math.log(high / low, size) + 1 if size > 1 and high > 0 and low > 0 else math.inf
        else:
            raise DatasheetError(f"{path}: {where}: step {spec['step']!r} is neither linear nor logarithmic")
        if not 0 < count <= MAX_VALUES:
            raise DatasheetError(f"{path}: {where}: the step from {low:g} to {high:g} by {size:g} does not give"
                                 f" 1 to {MAX_VALUES} values")
    condition = condition_class()
    condition.spec = dict(spec)
    try:
        condition.generate_values()
    except (KeyError, ValueError, TypeError) as error:
        raise DatasheetError(f"{path}: {where}: CACE cannot enumerate it: {error}") from None
    return list(condition.values)


def _conditions(datasheet, param):
    """CACE's merge (ParameterNgspice.pre_start): a parameter's condition keeps the default's description,
    display and unit unless it gives its own, and replaces the default's values when it gives any."""
    defaults, own = datasheet["default_conditions"], param["conditions"]
    merged = {}
    for name in list(defaults) + [name for name in own if name not in defaults]:
        base, mine = defaults.get(name, {}), own.get(name, {})
        meta = {k: v for k, v in base.items() if k in META}
        meta.update({k: v for k, v in mine.items() if k in META})
        values = {k: v for k, v in mine.items() if k not in META} or {k: v for k, v in base.items() if k not in META}
        merged[name] = {**meta, **values}
    return merged


def _number(path, where, value):
    if isinstance(value, bool):
        raise DatasheetError(f"{path}: {where}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: {where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{path}: {where}: {value!r} is not a finite number")
    return number


def _nominal(path, datasheet):
    defaults = datasheet["default_conditions"]
    nominal = {}
    for cname in CORNER_KEYS:
        spec = defaults.get(cname)
        if not spec or "typical" not in spec:
            raise DatasheetError(f"{path}: default_conditions gives no typical {cname}, so no nominal corner")
        value = spec["typical"]
        nominal[cname] = str(value) if cname == CORNER_CONDITION else _number(path, f"default condition {cname}", value)
    return nominal


def _word(value, typical, below, at, above):
    return below if value < typical else above if value > typical else at


def _corner(nominal, process, vdd, temp):
    if (process, vdd, temp) == (nominal["corner"], nominal["vdd"], nominal["temperature"]):
        return Corner(process, process, vdd, temp)
    name = (f"{process}_{_word(temp, nominal['temperature'], 'cold', 'typ', 'hot')}"
            f"_{_word(vdd, nominal['vdd'], 'low', 'nom', 'high')}")
    return Corner(name, process, vdd, temp)


def _sweep(path, where, conditions, condition_class, nominal):
    values = {}
    for cname in CORNER_KEYS:
        spec = conditions.get(cname)
        if not spec:
            raise DatasheetError(f"{path}: {where}: no {cname} condition")
        generated = _values(path, f"{where}: condition {cname}", condition_class, spec)
        if not generated:
            raise DatasheetError(f"{path}: {where}: the {cname} condition has no value")
        if cname == CORNER_CONDITION:
            values[cname] = list(dict.fromkeys(str(v) for v in generated))
        else:
            values[cname] = sorted({_number(path, f"{where}: {cname}", v) for v in generated})
    return values


# ROWS
def _limit_entries(path, rname, result):
    entries = {}
    for entry in ENTRIES:
        if entry not in result:
            continue
        spec = result[entry]
        if not isinstance(spec, dict) or "value" not in spec:
            raise DatasheetError(f"{path}: row {rname}: {entry} needs a value (a number or any)")
        fail = spec.get("fail", entry != "typical")
        if not isinstance(fail, bool):
            raise DatasheetError(f"{path}: row {rname}: {entry} fail must be true or false, not {fail!r}")
        value = spec["value"]
        value = None if value == "any" else _number(path, f"row {rname}: {entry}", value)
        calculation = spec.get("calculation", DEFAULT_CALCULATION[entry])
        if calculation not in CALCULATIONS:
            raise DatasheetError(f"{path}: row {rname}: {entry} calculation {calculation!r} is not one of CACE's"
                                 f" ({', '.join(CALCULATIONS)})")
        limit = spec.get("limit", DEFAULT_LIMIT[entry])
        if limit != DEFAULT_LIMIT[entry]:
            raise DatasheetError(f"{path}: row {rname}: {entry} with limit {limit!r} is not a {entry} of the"
                                 f" specification (it must be {DEFAULT_LIMIT[entry]!r})")
        entries[entry] = (value, fail, calculation)
    return entries


def _monte_carlo(path, rname, entries, conditions, collate, condition_class, nominal, own):
    if collate not in own:
        raise DatasheetError(f"{path}: row {rname}: its tool collates {collate!r}, which its parameter does not set")
    samples = len(_values(path, f"row {rname}: condition {collate}", condition_class, conditions[collate]))
    if samples < 1:
        raise DatasheetError(f"{path}: row {rname}: the Monte Carlo condition {collate} has no sample")
    calculations = {entries[e][2] for e in LIMITS if e in entries and entries[e][0] is not None}
    if len(calculations) > 1:
        raise DatasheetError(f"{path}: row {rname}: its limits take different calculations {sorted(calculations)}")
    calculation = calculations.pop() if calculations else None
    statistic = None if calculation in (None, "minimum", "maximum") else STATISTICS[calculation]
    sweep = _sweep(path, f"row {rname}", conditions, condition_class, nominal)
    at = {}
    for cname in own:
        if cname in (CORNER_CONDITION, collate):
            continue
        values = _values(path, f"row {rname}: condition {cname}", condition_class, conditions[cname])
        typical = nominal.get(cname, conditions.get(cname, {}).get("typical"))
        if cname in CORNER_KEYS:
            values = sweep[cname]
        if values != [typical]:
            at[CORNER_KEYS.get(cname, cname)] = values[0] if len(values) == 1 else values
    return MonteCarlo(samples, statistic, tuple(sweep[CORNER_CONDITION]), at)


def _named_corners(path, rname, names):
    if (not isinstance(names, list) or not names or len(set(map(str, names))) != len(names)
            or not all(isinstance(name, str) and name.strip() == name and name for name in names)):
        raise DatasheetError(f"{path}: row {rname}: corners {names!r} must be a list of distinct corner names")
    return tuple(names)


def _rows(path, datasheet, condition_class, registered, nominal):
    rows, sweeps, named = [], {}, {}
    templates = datasheet["paths"].get("templates", "cace/templates")
    for pname, param in datasheet["parameters"].items():
        tool = param["tool"]
        tool_name = tool if isinstance(tool, str) else next(iter(tool))
        config = {} if isinstance(tool, str) else (tool[tool_name] or {})
        tool_class = registered[tool_name]
        results = [v for v in (config.get("variables") or []) + (config.get("script_variables") or []) if v]
        results += [r.name for r in getattr(tool_class, "config_results", [])]
        bench = os.path.join(templates, config["template"]) if config.get("template") else None
        collate = config.get("collate")
        conditions = _conditions(datasheet, param)
        simulated = bool(config.get("template"))

        if not param["spec"]:
            raise DatasheetError(f"{path}: parameter {pname}: no spec, so no row")
        if simulated and not collate:
            values = _sweep(path, f"parameter {pname}", conditions, condition_class, nominal)
            sweeps[pname] = tuple(_corner(nominal, p, v, t) for p, t, v in
                                  itertools.product(values["corner"], values["temperature"], values["vdd"]))

        for rname, result in param["spec"].items():
            if any(row.name == rname for row in rows):
                raise DatasheetError(f"{path}: row {rname}: written twice")
            if rname not in results:
                raise DatasheetError(f"{path}: row {rname}: not a result of the {tool_name} tool of parameter"
                                     f" {pname} (its results: {', '.join(results) or 'none'})")
            figure = result.get("figure")
            if not isinstance(figure, str) or "." not in figure.strip(".") or " " in figure:
                raise DatasheetError(f"{path}: row {rname}: no figure (BENCH.NAME or CELL.area_um2)")
            unit = result.get("unit", param.get("unit"))
            if unit is not None and not isinstance(unit, str):
                raise DatasheetError(f"{path}: row {rname}: unit {unit!r} is not a word")
            entries = _limit_entries(path, rname, result)
            if entries.get("typical", (None, False))[1] and entries["typical"][0] is not None:
                raise DatasheetError(f"{path}: row {rname}: a failing typical target is not a limit of the"
                                     " specification; give it fail: false or a minimum or maximum")
            limits = {e: entries[e] for e in LIMITS if e in entries}
            gating = {e for e, (value, fail, _) in limits.items() if fail and value is not None}
            relaxed = {e for e, (_, fail, _) in limits.items() if not fail}
            if gating and relaxed:
                raise DatasheetError(f"{path}: row {rname}: its {' and '.join(sorted(gating))} gates but its"
                                     f" {' and '.join(sorted(relaxed))} does not (fail: false); a row is binding"
                                     " or stretch as a whole")
            stretch = bool(relaxed)
            minimum = limits.get("minimum", (None,))[0]
            maximum = limits.get("maximum", (None,))[0]
            if minimum is None and maximum is None:
                if not stretch:
                    raise DatasheetError(f"{path}: row {rname}: no limit: a binding row needs a numeric minimum or"
                                         " maximum (a stretch row without one has fail: false)")
                if set(limits) != set(LIMITS):
                    raise DatasheetError(f"{path}: row {rname}: a stretch row without a limit must write its minimum"
                                         " and maximum as any, so that CACE measures its spread")
            if minimum is not None and maximum is not None and minimum > maximum:
                raise DatasheetError(f"{path}: row {rname}: minimum {minimum:g} is above maximum {maximum:g}")

            monte_carlo = None
            if collate:
                monte_carlo = _monte_carlo(path, rname, entries, conditions, collate, condition_class, nominal,
                                           list(param["conditions"]))
                if "corners" in result:
                    named[rname] = _named_corners(path, rname, result["corners"])
                    monte_carlo = replace(monte_carlo, corners=named[rname])
            elif "corners" in result:
                raise DatasheetError(f"{path}: row {rname}: only a Monte Carlo row (collate) names its corners")
            else:
                for entry, (value, _, calculation) in limits.items():
                    if value is not None and calculation != DEFAULT_CALCULATION[entry]:
                        raise DatasheetError(f"{path}: row {rname}: {entry} by {calculation!r} is not a limit at every"
                                             " corner; only a Monte Carlo row (collate) takes a statistic")
            rows.append(Row(rname, figure, unit, minimum, maximum, stretch, monte_carlo, datasheet["name"], pname,
                            tool_name, bench, str(result.get("description", ""))))

    corners = set(sweeps.values())
    if len(corners) > 1:
        named = ", ".join(f"{pname} ({len(sweep)})" for pname, sweep in sweeps.items())
        raise DatasheetError(f"{path}: the swept parameters do not sweep the same corners: {named}")
    first = _corner(nominal, nominal["corner"], nominal["vdd"], nominal["temperature"])
    swept = corners.pop() if corners else ()
    corners = (first,) + tuple(c for c in swept if c != first)
    known = {c.name for c in corners}
    for row in rows:
        unknown = [name for name in named.get(row.name, ()) if name not in known]
        if unknown:
            raise DatasheetError(f"{path}: row {row.name}: corners {', '.join(unknown)} are not among the"
                                 " datasheet's corners")
    return tuple(rows), corners


def _pins(path, datasheet):
    pins = []
    for name, pin in datasheet["pins"].items():
        if not isinstance(pin, dict):
            raise DatasheetError(f"{path}: pin {name}: not a mapping")
        kind, direction = pin.get("type"), pin.get("direction")
        if kind not in PIN_TYPES:
            raise DatasheetError(f"{path}: pin {name}: type {kind!r} is not one of {', '.join(PIN_TYPES)}")
        if direction not in PIN_DIRECTIONS:
            raise DatasheetError(f"{path}: pin {name}: direction {direction!r} is not one of"
                                 f" {', '.join(PIN_DIRECTIONS)}")
        pins.append(Pin(str(name), str(pin.get("description", "")), kind, direction, pin.get("Vmin"), pin.get("Vmax")))
    if not pins:
        raise DatasheetError(f"{path}: the datasheet lists no pins")
    return tuple(pins)


def read_datasheet(path):
    """The block's CACE datasheet: name, pins, default conditions, corners and rows."""
    path = Path(path)
    data = _load_yaml(path)
    _check_shape(path, data)
    _, condition_class, registered = _cace()       # importing CACE sets up its log: import it first
    with _cace_log() as records:
        datasheet = _cace_read(path, data["parameters"], records)
        nominal = _nominal(path, datasheet)
        rows, corners = _rows(path, datasheet, condition_class, registered, nominal)
        errors = [r.getMessage() for r in records if r.levelno >= logging.ERROR]
        if errors:
            raise DatasheetError(f"{path}: CACE: {'; '.join(errors)}")
        warnings = tuple(r.getMessage() for r in records)
    conditions = {name: dict(spec) for name, spec in datasheet["default_conditions"].items()}
    return Datasheet(path, str(datasheet["name"]), str(datasheet["description"]), _pins(path, datasheet),
                     conditions, corners, rows, warnings)


def format_rows(sheet):
    """The rows as a plain table."""
    def number(value):
        return "-" if value is None else f"{value:g}"

    def mc(row):
        if not row.monte_carlo:
            return "-"
        m = row.monte_carlo
        at = " ".join(f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}" for k, v in m.at.items())
        text = f"{m.samples} samples, {m.statistic or 'every sample'}, {'/'.join(m.corners)}"
        return f"{text}, {at}" if at else text

    table = [("row", "figure", "min", "max", "unit", "stretch", "monte carlo", "bench")]
    for row in sheet.rows:
        table.append((row.name, row.figure, number(row.minimum), number(row.maximum), row.unit or "-",
                      "yes" if row.stretch else "no", mc(row), row.bench or row.tool))
    widths = [max(len(line[i]) for line in table) for i in range(len(table[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
