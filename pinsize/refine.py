import copy
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .devices import TableError
from .cells import CELLS
from .figures import FiguresError, amp, mc, per_code, windows
from .first_pass import (BANDWIDTH_FACTOR, SATURATION_MARGIN, SWING_MARGIN, TRIM_MINIMUM, FirstPassError,
                         corner_figures, design_of, entries, least_swing, size_devices, size_switches, targets, worst)
from .netlist import subckt
from .operating import Corner
from .sizing import read_sizing, sizing_text
from .spice import SpiceError, kit_lib, run_deck
from .thd import ThdError, analyse, tone

SEED = 1
TRIALS = 24
FINALISTS = 2
SAMPLES = 40
DIST_CORNERS = 3             # corners of the least swing margin that the dist deck runs at
NOISE_CORNERS = ("tt_hot_low", "ss_hot_low", "ff_hot_low", "sf_hot_low", "fs_hot_low")  # hot, low supply
MC_VDD = 1.08
BENCHES = Path(__file__).resolve().parents[1] / "benches"
NETLISTS = ("pga_gm", "pga_core", "pga_bias", "pga")

# SEARCH SPACE: name -> (low, high), or a tuple of choices
SPACE = {
    "gm_id_m1": (21.5, 25.0),        # S/A
    "gm_id_m6": (12.0, 18.0),        # S/A, M8 at the same
    "length_m6": (0.5, 1.0),         # um, M6 and M8, tabulated lengths only
    "trim_ua": (2.0, 4.0),
    "msw_share": (0.015, 0.05),
    "load_share": (0.03, 0.05),
}
CHOICES = ("length_m6",)
ROWS = {"gain_max": "minimum", "gain_min": "maximum", "bandwidth": "minimum", "supply_current": "maximum",
        "output_cm": "maximum", "noise": "maximum", "output_thd": "maximum", "mc_yield": "minimum"}


class RefineError(ValueError):
    pass


# CANDIDATES
def first_choices(design):
    return {"gm_id_m1": design.gm_id_m1, "gm_id_m6": design.gm_id_m6, "length_m6": design.lengths["M6"],
            "trim_ua": design.trim * 1e6, "msw_share": design.msw_share, "load_share": design.load_share}


def candidate(base, choices):
    design = copy.deepcopy(base)
    design.gm_id_m1 = choices["gm_id_m1"]
    design.gm_id_m6 = choices["gm_id_m6"]
    design.lengths["M6"] = design.lengths["M8"] = choices["length_m6"]
    design.trim = choices["trim_ua"] * 1e-6
    design.msw_share = choices["msw_share"]
    design.load_share = choices["load_share"]
    return design


def model_figures(lookup, design, t, measured):
    """Corner figures of a candidate by the first pass's model: its units stay, its devices are sized
    again from the candidate's choices."""
    every = size_devices(lookup, design, t, measured)
    size_switches(design, every, every[t.headroom.name])
    return [corner_figures(lookup, design, t, every[c.name], c) for c in t.corners]


# MARGINS, EACH NORMALISED TO ITS LIMIT
def model_margins(figures, t):
    """Rows the model gives (code 7, code 0, the output pole against the bandwidth row) and the rules that
    stand for the rows it cannot give (the swing rule for THD, saturation at the headroom corner, trim)."""
    headroom = next(f for f in figures if f.corner == t.headroom.name)
    return {
        "gain_max": normalised(worst({f.corner: f.gains_db[7] for f in figures})[1], t.gain_limits[0], "minimum"),
        "gain_min": normalised(worst({f.corner: f.gains_db[0] for f in figures}, key=lambda v: -v)[1],
                               t.gain_limits[1], "maximum"),
        "bandwidth": normalised(worst({f.corner: f.pole_mhz for f in figures})[1],
                                t.pole_hz / BANDWIDTH_FACTOR / 1e6, "minimum"),
        "swing": normalised(least_swing(figures)[1], SWING_MARGIN, "minimum"),
        "saturation": normalised(worst(headroom.margins)[1], SATURATION_MARGIN, "minimum"),
        "trim": normalised(worst({f.corner: f.trim_ua for f in figures})[1], TRIM_MINIMUM * 1e6, "minimum"),
    }


def normalised(value, limit, bound):
    """Margin of a value against a lower ('minimum') or upper ('maximum') limit, as a share of the limit."""
    return (value - limit) / limit if bound == "minimum" else (limit - value) / limit


def score(margins):
    """The least margin, and its row."""
    row = min(margins, key=lambda name: (margins[name], name))
    return margins[row], row


def order(margins):
    """Margins least first, so that candidates with the same least margin are told apart by the next."""
    return tuple(sorted(margins.values()))


def rank(results, key="margins"):
    """Completed results best first: the larger least margin, then the larger next one, then the earlier trial."""
    done = [r for r in results if r["state"] == "complete" and key in r]
    return sorted(done, key=lambda r: (tuple(-m for m in order(r[key])), r["trial"]))


def row_limits(sheet):
    """The limit of each row that the finalists are run for."""
    try:
        return {name: getattr(sheet.row(name), bound) for name, bound in ROWS.items()}
    except KeyError as error:
        raise RefineError(f"{sheet.path}: no row {error}") from None


# FINALISTS IN NGSPICE
@dataclass(frozen=True)
class Run:
    bench: str
    corner: Corner
    seed: int = 0            # a Monte Carlo sample when above 0


def deck(run, netlists):
    """A bench of benches/ at one corner, on the candidate's netlists, with the kit's models."""
    library = f"{run.corner.process}_mm" if run.seed else run.corner.process
    lines = [f"* refine: {run.bench} at {run.corner.name}" + (f", sample {run.seed}" if run.seed else ""),
             f".lib {kit_lib()} {library}"]
    if run.seed:
        lines.append(f".option seed={run.seed}")
    lines += [f".temp {run.corner.temp:g}", f".param vdd={run.corner.vdd:g}"]
    lines += [f".include {path}" for path in netlists]
    return "\n".join(lines) + "\n" + (BENCHES / run.bench / f"{run.bench}.sp").read_text()


def simulate(run, netlists, folder):
    """The figures of one run; raises RefineError when ngspice or its post-processing fails."""
    name = f"{run.bench}_{run.corner.name}" + (f"_{run.seed}" if run.seed else "")
    where = Path(folder) / name
    try:
        kit_spinit(where)
        values = run_deck(deck(run, netlists), where, run.bench)
        log = (where / f"{run.bench}.out").read_text()
        if run.bench == "amp":
            return {**amp(log), "bw_mhz": values["bw_mhz"]}
        if run.bench == "mc":
            return {"log": log}
        if run.bench == "noise":
            return {"irn_nv": values["irn_nv"]}
        if run.bench == "dist":
            figures, misses = analyse(where, *tone())
            if misses:
                raise RefineError(f"{name}: {'; '.join(misses)}")
            return {"thd_pct": figures["thd_pct"]}
    except (SpiceError, FiguresError, ThdError, KeyError) as error:
        raise RefineError(f"{name}: {error}") from None
    raise RefineError(f"no bench {run.bench}")


def kit_spinit(folder):
    """The kit's ngspice settings (libs.tech/ngspice/spinit) as .spiceinit of a run folder. The models need
    HSPICE compatibility, which also decides how a device's m scales its mismatch."""
    source = kit_lib().parents[1] / "ngspice" / "spinit"
    try:
        settings = [line for line in source.read_text().splitlines() if line.strip().startswith("set ")]
    except OSError as error:
        raise RefineError(f"cannot read the kit's {source}: {error.strerror}") from None
    if not settings:
        raise RefineError(f"{source} sets nothing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(settings + ["set num_threads=1"]) + "\n")


def write_candidate(design, base_origin, bias_sizing, folder):
    """The candidate's sizing and the netlists of pga with it, in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.toml"
    path.write_text(sizing_text(["candidate of pinsize refine"], dict(base_origin), entries(design)))
    sizing = read_sizing(path)
    bias = read_sizing(bias_sizing)
    netlists = []
    for cell in NETLISTS:
        text = subckt(CELLS[cell](bias if cell == "pga_bias" else sizing), bias if cell == "pga_bias" else sizing)
        netlists.append(folder / f"{cell}.spice")
        netlists[-1].write_text(text)
    return netlists


def finalist_margins(design, t, limits, figures, base_origin, bias_sizing, folder, workers, samples, windows,
                     rules):
    """Rows of the finalist from ngspice: amp at every corner, noise at the hot corners of the low supply, dist
    at the corners of the least swing margin, then, only when those and the rules hold, the share of Monte
    Carlo samples at tt and 1.08 V that keep the mc rule. Returns the margins and the passing samples."""
    netlists = write_candidate(design, base_origin, bias_sizing, folder)
    swings = sorted(figures, key=lambda f: min(f.swings.values()))[:DIST_CORNERS]
    nominal = ([Run("amp", c) for c in t.corners] + [Run("noise", c) for c in t.corners if c.name in NOISE_CORNERS]
               + [Run("dist", next(c for c in t.corners if c.name == f.corner)) for f in swings])
    found = run_all(nominal, netlists, folder, workers)
    amps = [v for r, v in found if r.bench == "amp"]
    worst = {
        "gain_max": min(a["gain_max_db"] for a in amps),
        "gain_min": max(a["gain_min_db"] for a in amps),
        "bandwidth": min(a["bw_mhz"] for a in amps),
        "supply_current": max(a["idd_ua"] for a in amps),
        "output_cm": max(a["vocm_err_mv"] for a in amps),
        "noise": max(v["irn_nv"] for r, v in found if r.bench == "noise"),
        "output_thd": max(v["thd_pct"] for r, v in found if r.bench == "dist"),
    }
    margins = {name: normalised(worst[name], limits[name], ROWS[name]) for name in worst}
    if min({**margins, **rules}.values()) < 0:
        return margins, None

    mc_corner = Corner("tt", "tt", MC_VDD, 27)
    found = run_all([Run("mc", mc_corner)] + [Run("mc", mc_corner, seed) for seed in range(1, samples + 1)],
                    netlists, folder, workers)
    typical = per_code(found[0][1]["log"], ("gain_db",))["gain_db"]
    passes = sum(mc(v["log"], typical, *windows)["pass"] for _, v in found[1:])
    margins["mc_yield"] = normalised(passes / samples, limits["mc_yield"], ROWS["mc_yield"])
    return margins, passes


def run_all(runs, netlists, folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(zip(runs, pool.map(lambda run: simulate(run, netlists, folder), runs)))


# THE SEARCH
def suggest(trial):
    choices = {}
    for name, span in SPACE.items():
        if name in CHOICES:
            choices[name] = trial.suggest_categorical(name, list(span))
        else:
            choices[name] = trial.suggest_float(name, *span)
    return choices


def search(lookup, base, t, measured, trials, seed):
    """Seeded TPE over SPACE, scored by the model; the first trial is the first pass itself. Returns one
    result per trial: its choices, state, score, row and margins, or the reason it failed."""
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    results = []

    def objective(trial):
        choices = suggest(trial)
        entry = {"trial": trial.number, "choices": choices}
        results.append(entry)
        try:
            design = candidate(base, choices)
            figures = model_figures(lookup, design, t, measured)
        except (FirstPassError, TableError, ValueError) as error:
            entry.update(state="failed", reason=str(error))
            raise RefineError(str(error)) from None
        margins = model_margins(figures, t)
        entry.update(state="complete", margins=margins, design=design, figures=figures)
        entry["score"], entry["row"] = score(margins)
        return entry["score"]

    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(8, trials))
    study = optuna.create_study(direction="maximize", sampler=sampler)
    study.enqueue_trial(first_choices(base))
    study.optimize(objective, n_trials=trials, catch=(RefineError,))
    return results


def refine(sheet, lookup, first, units, bias_sizing, folder, trials=TRIALS, finalists=FINALISTS, samples=SAMPLES,
           seed=SEED, workers=1):
    """The best of the finalists by the least margin over the rows their runs give and the model's rules.
    Finalists are run in the order of the model's ranking until one holds every row and rule."""
    t = targets(sheet)
    limits = row_limits(sheet)
    base = design_of(first)
    base.scale = units["scale"]
    measured = units["measured"]
    results = search(lookup, base, t, measured, trials, seed)
    chosen = []
    for entry in rank(results):
        if len(chosen) == finalists:
            break
        chosen.append(entry)
        rules = {name: entry["margins"][name] for name in ("swing", "saturation", "trim")}
        try:
            margins, passes = finalist_margins(entry["design"], t, limits, entry["figures"], first.origin,
                                               bias_sizing, Path(folder) / f"finalist{len(chosen) - 1}", workers,
                                               samples, windows(), rules)
        except RefineError as error:
            entry.update(final_state="failed", reason=str(error))
            continue
        entry["final_margins"] = {**margins, **rules}
        entry["final_score"], entry["final_row"] = score(entry["final_margins"])
        entry.update(final_state="complete", passes=passes)
        if passes is not None and entry["final_score"] >= 0:
            break
    if not chosen:
        raise RefineError("no trial of the search completed")
    done = [e for e in chosen if e.get("final_state") == "complete"]
    if not done:
        raise RefineError("every finalist failed in ngspice: " + "; ".join(e["reason"] for e in chosen))
    best = rank(done, "final_margins")[0]
    return best, results, chosen
