"""Trim level spacing and residual budget over the corners, and a candidate's margins against its limits."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .corners import CORNERS, CornerError, read_corners

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "strongarm.limits.toml"

# TRIMQ must split the half step into two near-equal gaps
QUARTER_BAND = (0.2, 0.3)

# figures held against a row of the limits file, by the row's figure name
MARGIN_FIGURES = {
    "trim_range_mv": "trim.trim_range_mv",
    "tdec_ps": "decision.tdec_ps",
    "energy_fj": "energy.energy_fj",
}
RESIDUAL_FIGURE = "calibration.residual_mv"

FINE_PINS = ("th", "tq")


class BudgetError(ValueError):
    pass


def corner_names(path=CORNERS):
    try:
        _, corners = read_corners(path)
    except CornerError as error:
        raise BudgetError(str(error)) from None
    return tuple(corners)


def limits(path=LIMITS):
    """{figure: (kind, value)} of every row in a configuration and the files it includes, kind "min" or "max".

    Included files are read first and the first row of a figure binds, as in the sign-off, so a
    configuration's own rows can add figures to the locked limits but never loosen them.
    """
    found = {}
    for source, row in _rows(Path(path), ()):
        for kind in ("min", "max"):
            if kind in row and "figure" in row and row["figure"] not in found:
                found[row["figure"]] = (kind, _number(row[kind], f"{source}: row {row.get('name')} {kind}"))
    if not found:
        raise BudgetError(f"{path}: no spec rows with a min or max")
    return found


def _rows(path, parents):
    if path.resolve() in parents:
        raise BudgetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BudgetError(f"cannot read the limits: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path} is not TOML: {error}") from None

    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise BudgetError(f"{path}: include is {included!r}, not a file or a list of files")

    # Include paths are taken from the project root, because the sign-off runs there.
    rows = []
    for other in included:
        rows += _rows(ROOT / other, (*parents, path.resolve()))
    own = data.get("spec", [])
    if not isinstance(own, list) or not all(isinstance(row, dict) for row in own):
        raise BudgetError(f"{path}: spec is not a list of rows")
    return rows + [(path, row) for row in own]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _per_corner(values, what, corners):
    if not isinstance(values, dict):
        raise BudgetError(f"{what}: expected a value per corner, got {values!r}")
    unknown = sorted(set(values) - set(corners))
    if unknown:
        raise BudgetError(f"{what}: {', '.join(unknown)} is not a corner of {', '.join(corners)}")
    missing = [name for name in corners if name not in values]
    if missing:
        raise BudgetError(f"{what}: no figure at {', '.join(missing)}")
    return {name: values[name] for name in corners}


# Levels within one step

@dataclass(frozen=True)
class Levels:
    step_mv: float
    trimh_mv: float
    trimq_mv: float
    trimh_fraction: float
    trimq_fraction: float
    gaps_mv: tuple
    widest_mv: float
    nearer_mv: float
    farther_mv: float


def levels(step_mv, trimh_mv, trimq_mv, where="levels"):
    step = _number(step_mv, f"{where}: step")
    half = _number(trimh_mv, f"{where}: TRIMH shift")
    quarter = _number(trimq_mv, f"{where}: TRIMQ shift")
    if step <= 0:
        raise BudgetError(f"{where}: a step of {step:g} mV is not positive, so TRIM does not move the trip point up")

    # The levels of the whole range repeat every step, so the fine levels are
    # folded into one step before sorting. A fine element with the wrong sign or
    # more than a step of shift then still gives the true spacing.
    offsets = sorted({0.0} | {offset % step for offset in (half, quarter, half + quarter)})
    gaps = tuple(upper - lower for lower, upper in zip(offsets, offsets[1:] + [step]))
    widest = max(gaps)
    return Levels(step, half, quarter, half / step, quarter / step, gaps, widest, widest / 2, widest)


# Budget over the corners

@dataclass(frozen=True)
class Budget:
    corners: dict
    largest_step_corner: str
    nearer_there_mv: float
    farther_there_mv: float
    worst_nearer: tuple
    worst_farther: tuple
    trimq_misses: list


def budget(figures, corners=None):
    """figures: {corner: {"step_mv", "trimh_mv", "trimq_mv"}}."""
    corners = corner_names() if corners is None else tuple(corners)
    figures = _per_corner(figures, "trim figures", corners)
    found = {}
    for name, entry in figures.items():
        try:
            found[name] = levels(entry["step_mv"], entry["trimh_mv"], entry["trimq_mv"], name)
        except (KeyError, TypeError) as error:
            raise BudgetError(f"{name}: no {error} among the trim figures") from None

    largest = max(found, key=lambda name: found[name].step_mv)
    nearer = max(found, key=lambda name: found[name].nearer_mv)
    farther = max(found, key=lambda name: found[name].farther_mv)
    low, high = QUARTER_BAND
    misses = [(name, entry.trimq_fraction) for name, entry in found.items() if not low <= entry.trimq_fraction <= high]
    return Budget(found, largest, found[largest].nearer_mv, found[largest].farther_mv,
                  (nearer, found[nearer].nearer_mv), (farther, found[farther].farther_mv), misses)


@dataclass(frozen=True)
class Margin:
    kind: str
    limit: float
    corner: str
    figure: float
    margin: float


def margins(figures, corners=None, bounds=None):
    """{name: Margin at the worst corner} for figures {name: {corner: value}}, names from MARGIN_FIGURES."""
    corners = corner_names() if corners is None else tuple(corners)
    bounds = limits() if bounds is None else bounds
    result = {}
    for name, values in figures.items():
        if name not in MARGIN_FIGURES:
            raise BudgetError(f"no limit is known for {name}; there are {', '.join(MARGIN_FIGURES)}")
        if MARGIN_FIGURES[name] not in bounds:
            raise BudgetError(f"the limits hold no row for {MARGIN_FIGURES[name]}")
        kind, limit = bounds[MARGIN_FIGURES[name]]
        values = {corner: _number(value, f"{name} at {corner}")
                  for corner, value in _per_corner(values, name, corners).items()}
        each = {corner: value - limit if kind == "min" else limit - value for corner, value in values.items()}
        worst = min(each, key=each.get)
        result[name] = Margin(kind, limit, worst, values[worst], each[worst])
    return result


# Sign-off run folders

def read_log(path, names=None):
    """{name: value} of the "name = number" lines of a log.

    With names given, only those lines are read and every other line is
    passed over, as in an ngspice log. Without, every line must be one.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {error.filename or path}: {error.strerror or error}") from None
    values = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip()
        if not line.strip() or names is not None and (len(words) != 2 or name not in names):
            continue
        if len(words) != 2 or not re.fullmatch(r"\w+", name):
            raise BudgetError(f"{path}: garbled line {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise BudgetError(f"{path}: cannot read {words[1].strip()!r} in {line!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}: {name} is {words[1].strip()}, not a finite number")
        if name in values and values[name] != value:
            raise BudgetError(f"{path}: {name} is given twice, as {values[name]:g} and {value:g}")
        values[name] = value
    wanted = [name for name in names or () if name not in values]
    if wanted:
        raise BudgetError(f"{path}: no {', '.join(wanted)}")
    return values


def _condition(folder, corners):
    """(corner, {pin: value}) from a run folder named like ff_hot_th_1.0_tq_0.0."""
    name = folder.name
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise BudgetError(f"{folder}: the folder name does not start with a corner of {', '.join(corners)}")
    corner = max(matches, key=len)
    words = name[len(corner):].lstrip("_").split("_") if name != corner else []
    if len(words) % 2:
        raise BudgetError(f"{folder}: cannot read the conditions in the folder name")
    condition = {}
    for pin, value in zip(words[::2], words[1::2]):
        if pin not in FINE_PINS or value not in ("0", "1", "0.0", "1.0"):
            raise BudgetError(f"{folder}: {pin} = {value} is not a setting of {' or '.join(FINE_PINS)} to 0 or 1")
        condition[pin] = int(float(value))
    return corner, condition


def _bench_folders(runs, bench):
    folders = [folder for run in runs for folder in sorted((Path(run) / "spec" / bench).glob("*")) if folder.is_dir()]
    if not folders:
        raise BudgetError(f"no {bench} bench in {', '.join(str(run) for run in runs)}")
    return folders


def _one_per_corner(runs, bench, corners, log, names):
    found = {}
    for folder in _bench_folders(runs, bench):
        corner, condition = _condition(folder, corners)
        if condition:
            raise BudgetError(f"{folder}: the {bench} bench must run with the fine elements at their defaults")
        values = read_log(folder / log(folder) if callable(log) else folder / log, names)
        if corner in found and found[corner] != values:
            raise BudgetError(f"two {bench} runs at {corner} disagree: {found[corner]} and {values}")
        found[corner] = values
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise BudgetError(f"the {bench} bench has no run at {', '.join(missing)}")
    return found


def fine_shifts(runs, corners=None):
    """{corner: {"trimh_mv", "trimq_mv"}}, each the shift of the trip point at TRIM = 0."""
    corners = corner_names() if corners is None else tuple(corners)
    trips = {}
    for folder in _bench_folders(runs, "fine"):
        corner, condition = _condition(folder, corners)
        key = (corner, condition.get("th", 0), condition.get("tq", 0))
        value = read_log(folder / "post.log")
        if "trip_0_mv" not in value:
            raise BudgetError(f"{folder / 'post.log'}: no trip_0_mv")
        # identical decks give identical trips, so any difference means mixed runs
        if key in trips and abs(trips[key] - value["trip_0_mv"]) > 1e-3:
            raise BudgetError(f"two fine runs at {corner}, th = {key[1]}, tq = {key[2]} disagree: "
                              f"{trips[key]:g} and {value['trip_0_mv']:g} mV")
        trips[key] = value["trip_0_mv"]

    shifts = {}
    for corner in corners:
        wanted = [(corner, 0, 0), (corner, 1, 0), (corner, 0, 1)]
        missing = [f"th = {th}, tq = {tq}" for _, th, tq in wanted if (corner, th, tq) not in trips]
        if missing:
            raise BudgetError(f"the fine bench has no run at {corner} with {' or '.join(missing)}")
        untrimmed = trips[corner, 0, 0]
        shifts[corner] = {"trimh_mv": trips[corner, 1, 0] - untrimmed, "trimq_mv": trips[corner, 0, 1] - untrimmed}
    return shifts


def collect(runs, corners=None):
    """(budget figures, margin figures) from sign-off run folders; the margins hold the benches that were run."""
    corners = corner_names() if corners is None else tuple(corners)
    trim = _one_per_corner(runs, "trim", corners, "post.log", ("step_mv", "trim_range_mv"))
    figures = {corner: {"step_mv": trim[corner]["step_mv"]} for corner in trim}
    for corner, shift in fine_shifts(runs, corners).items():
        figures.setdefault(corner, {}).update(shift)
    ranges = {"trim_range_mv": {corner: values["trim_range_mv"] for corner, values in trim.items()}}

    # the energy bench printed its figure from ngspice before it had benches/energy.py
    energy_log = lambda folder: "post.log" if (folder / "post.log").is_file() else "run.log"
    for bench, log, name in (("decision", "post.log", "tdec_ps"), ("energy", energy_log, "energy_fj")):
        if any((Path(run) / "spec" / bench).is_dir() for run in runs):
            found = _one_per_corner(runs, bench, corners, log, (name,))
            ranges[name] = {corner: values[name] for corner, values in found.items()}
    return figures, ranges


# Table

def report(result, found, residual_limit):
    lines = ["| Corner | Step | TRIMH | TRIMQ | TRIMH / step | TRIMQ / step | Gaps | Nearer level | Farther level |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, entry in result.corners.items():
        gaps = ", ".join(f"{gap:.2f}" for gap in entry.gaps_mv)
        lines.append(f"| {name} | {entry.step_mv:.2f} | {entry.trimh_mv:.2f} | {entry.trimq_mv:.2f} | "
                     f"{entry.trimh_fraction:.3f} | {entry.trimq_fraction:.3f} | {gaps} | "
                     f"{entry.nearer_mv:.2f} | {entry.farther_mv:.2f} |")
    lines += [
        "",
        "Figures in mV.",
        f"Largest step: {result.corners[result.largest_step_corner].step_mv:.2f} mV at {result.largest_step_corner}, "
        f"where the worst residual is {result.nearer_there_mv:.2f} mV with the nearer level kept "
        f"and {result.farther_there_mv:.2f} mV with the farther.",
        f"Worst residual over the corners: {result.worst_nearer[1]:.2f} mV at {result.worst_nearer[0]} "
        f"with the nearer level kept, {result.worst_farther[1]:.2f} mV at {result.worst_farther[0]} with the farther "
        f"(residual limit {residual_limit:g} mV).",
    ]
    low, high = QUARTER_BAND
    if result.trimq_misses:
        lines += [f"TRIMQ outside {low} to {high} of a step: "
                  + ", ".join(f"{fraction:.3f} at {name}" for name, fraction in result.trimq_misses) + "."]
    else:
        lines += [f"TRIMQ is within {low} to {high} of a step at every corner."]

    lines += ["", "| Figure | Limit | Worst corner | Figure there | Margin |", "|---|---|---|---|---|"]
    for name, margin in found.items():
        bound = "at least" if margin.kind == "min" else "at most"
        lines.append(f"| {name} | {bound} {margin.limit:g} | {margin.corner} | {margin.figure:.4g} | {margin.margin:+.4g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path,
                        help="sign-off run folders (--out of signoff sim) holding the trim and fine benches, "
                             "and the decision and energy benches for their margins")
    args = parser.parse_args(argv)
    try:
        corners = corner_names()
        bounds = limits()
        figures, ranges = collect(args.runs, corners)
        result = budget(figures, corners)
        found = margins(ranges, corners, bounds)
        if RESIDUAL_FIGURE not in bounds or bounds[RESIDUAL_FIGURE][0] != "max":
            raise BudgetError(f"the limits hold no maximum for {RESIDUAL_FIGURE}")
        residual_limit = bounds[RESIDUAL_FIGURE][1]
    except BudgetError as error:
        print(f"trim budget: {error}", file=sys.stderr)
        return 2
    print(report(result, found, residual_limit))

    # a figure that was not run cannot pass
    unmeasured = [name for name in MARGIN_FIGURES if name not in found]
    if unmeasured:
        print(f"Not measured: {', '.join(unmeasured)}.")
    misses = (result.trimq_misses or unmeasured or any(margin.margin < 0 for margin in found.values())
              or result.worst_nearer[1] > residual_limit)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
