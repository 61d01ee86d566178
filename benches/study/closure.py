#!/usr/bin/env python3
"""Trim closure: signoff sim runs of the candidate schematics, and their figures in one table."""

import argparse
import csv
import datetime
import fcntl
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import trip  # noqa: E402
from duclay import trim_budget  # noqa: E402
from duclay.corners import read_corners  # noqa: E402
from duclay.trim_budget import BudgetError, QUARTER_BAND, limits  # noqa: E402

BENCHES = ("trim", "decision", "energy")
SUPPLY = {name: corner["vdd"] for name, corner in read_corners()[1].items()}
CORNERS = tuple(SUPPLY)
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
RECORD = Path("build/study/closure/runs.csv")

# The plate excursion is held by the specification's own row, so the limits come from
# strongarm.toml and the locked limits file it includes.
SPECIFICATION = ROOT / "signoff" / "strongarm.toml"
LIMIT_FIGURES = {"range": "trim.trim_range_mv", "decision": "decision.tdec_ps",
                 "energy": "energy.energy_fj", "plate": "trim.plate_excursion_mv"}
BOUNDS = limits(SPECIFICATION)
LIMITS = {name: BOUNDS[figure][1] for name, figure in LIMIT_FIGURES.items()}


# The schematic candidates run benches/study/candidate.toml; with --layout the candidates'
# block layouts (benches/study/candidates.py --layout) run benches/study/layout_candidate.toml
# on their extraction, and their folders are named strongarm_layout_NAME.
LAYOUT = False


def prefix():
    return "strongarm_layout_" if LAYOUT else "strongarm_"


# Candidates against the capacitance budget run benches/study/sizing.toml into their own
# folders under build/study/sizing. The fine bench runs twice, TRIMH clear and set, then
# TRIMQ set, because the budget needs no run with both set.
BUDGET = Path("build/study/sizing")
BUDGET_BENCHES = ("trim", "energy", "fine_h", "fine_q", "decision", "resolution")
BUDGET_EXTRA = ("offset",)
BUDGET_OPTIONS = {"fine_h": ("fine", ["--at", "th=0,1"]), "fine_q": ("fine", ["--at", "tq=1"]),
                  "offset": ("offset", ["--corner", "tt", "--samples", "40"])}


def budget_command(candidate, bench):
    deck, options = BUDGET_OPTIONS.get(bench, (bench, []))
    return ["signoff", "sim", "benches/study/sizing.toml", deck, "--schematic", "-D", f"candidate={candidate}",
            "-j", "1", *options, "--out", str(BUDGET / candidate / bench)]


def busy():
    """signoff sim runs of the study going on, each with one ngspice at a time."""
    found = subprocess.run(["pgrep", "-f", "signoff sim benches/study/sizing.toml"], capture_output=True, text=True)
    return len(found.stdout.split())


def budget_run(candidates, benches, slots):
    """Every bench of every candidate, the benches of the first candidates first, one ngspice a slot."""
    record = BUDGET / "runs.csv"
    record.parent.mkdir(parents=True, exist_ok=True)
    # a bench whose folder is there already is kept; remove the folder to run it again
    jobs = [(candidate, bench) for bench in benches for candidate in candidates]
    kept = [job for job in jobs if (BUDGET / job[0] / job[1]).exists()]
    for candidate, bench in kept:
        print(f"{candidate} {bench}: kept {BUDGET / candidate / bench}", flush=True)
    jobs = [job for job in jobs if job not in kept]
    fresh = not record.exists()

    gate = threading.Lock()

    def one(job):
        candidate, bench = job
        log = BUDGET / "logs" / f"{candidate}.{bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)

        # Other runs of the study may be going on, so a job waits until fewer than `slots`
        # of them run. The gate, a lock shared with other closure.py processes, is held for
        # a while after each start, so that the new run shows before the next job counts.
        with gate, (BUDGET / "logs" / "gate.lock").open("w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            while busy() >= slots:
                time.sleep(10)
            started = datetime.datetime.now(datetime.timezone.utc)
            clock = time.monotonic()
            output = log.open("w")
            process = subprocess.Popen(budget_command(candidate, bench), stdout=output, stderr=subprocess.STDOUT)
            time.sleep(20)
        code = process.wait()
        output.close()
        return {"candidate": candidate, "bench": bench, "command": " ".join(budget_command(candidate, bench)),
                "started": started.strftime("%Y-%m-%d %H:%M:%S"), "minutes": f"{(time.monotonic() - clock) / 60:.1f}",
                "exit": code}

    with record.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, ["candidate", "bench", "command", "started", "minutes", "exit"])
        if fresh:
            writer.writeheader()
        with ThreadPoolExecutor(slots) as pool:
            for entry in pool.map(one, jobs):
                writer.writerow(entry)
                handle.flush()
                print(f"{entry['candidate']} {entry['bench']}: exit {entry['exit']}, {entry['minutes']} min", flush=True)


def command(candidate, bench):
    if LAYOUT:
        return ["signoff", "sim", "benches/study/layout_candidate.toml", bench, "-D", f"candidate={candidate}", "-j", "1"]
    return ["signoff", "sim", "benches/study/candidate.toml", bench, "--schematic", "-D", f"candidate={candidate}", "-j", "1"]


def run_one(candidate, bench):
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    log = RECORD.parent / f"{prefix()}{candidate}.{bench}.log"
    with log.open("w") as output:
        result = subprocess.run(command(candidate, bench), stdout=output, stderr=subprocess.STDOUT)
    return {
        "candidate": prefix() + candidate, "bench": bench, "command": " ".join(command(candidate, bench)),
        "started": started.strftime("%Y-%m-%d %H:%M:%S"), "minutes": f"{(time.monotonic() - clock) / 60:.1f}",
        "exit": result.returncode,
    }


def run(candidates, benches, slots):
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    jobs = [(candidate, bench) for candidate in candidates for bench in benches]
    fresh = not RECORD.exists()
    with RECORD.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, ["candidate", "bench", "command", "started", "minutes", "exit"])
        if fresh:
            writer.writeheader()
        with ThreadPoolExecutor(slots) as pool:
            for entry in pool.map(lambda job: run_one(*job), jobs):
                writer.writerow(entry)
                handle.flush()
                print(f"{entry['candidate']} {entry['bench']}: exit {entry['exit']}, {entry['minutes']} min", flush=True)


# Figures

def post_figures(candidate, bench, corner):
    path = Path(f"build/signoff/{prefix()}{candidate}.sim.{bench}/spec/{bench}/{corner}")
    figures = {}
    for name in ("post.log", "run.log"):
        if (path / name).is_file():
            for match in FIGURE.finditer((path / name).read_text(errors="replace")):
                figures.setdefault(match.group(1), float(match.group(2)))
    return figures


def trim_from_log(candidate, corner):
    """Trim figures from the three searches after Q low, where trip.py refused the fourth.

    At a slow corner the search after Q high can end on a trial still between the rails,
    or land more than the allowed hysteresis away, and trip.py then gives no figures,
    although the three searches that set the range closed normally.
    """
    log = Path(f"build/signoff/{prefix()}{candidate}.sim.trim/spec/trim/{corner}/run.log")
    if not log.is_file():
        return {}
    searches = trip.parse(log.read_text(errors="replace"))
    try:
        untrimmed, top, bottom = (trip.trip_mv(searches[key], key) for key in ((0, 0), (15, 0), (-16, 0)))
    except (KeyError, ValueError):
        return {}
    plates = [swing for key in ((0, 0), (15, 0), (-16, 0)) for swing in searches[key]["plates"].values()]
    return {"trip_untrimmed_mv": untrimmed, "trim_range_mv": min(top - untrimmed, untrimmed - bottom),
            "step_mv": (top - bottom) / 31, "plate_excursion_mv": max(plates) * 1e3, "trim_from_log": 1.0}


def seeded_figures(candidate, bench, corner):
    """Figures of a run of benches/study/seeded.toml at this corner, whatever its guess."""
    runs = sorted(Path("build/signoff").glob(f"strongarm_{candidate}_seeded.sim.{bench}*/spec/{bench}/{corner}_guess_*/post.log"))
    for log in runs:
        figures = {match.group(1): float(match.group(2)) for match in FIGURE.finditer(log.read_text(errors="replace"))}
        if figures:
            figures["seeded"] = 1.0
            return figures
    return {}


def collect(candidate):
    per_corner = {corner: {} for corner in CORNERS}
    for bench in BENCHES:
        for corner in CORNERS:
            per_corner[corner].update(post_figures(candidate, bench, corner))
    for corner, figures in per_corner.items():
        if "trim_range_mv" not in figures:
            figures.update(seeded_figures(candidate, "trim", corner) or trim_from_log(candidate, corner))
        if "tdec_ps" not in figures:
            figures.update(seeded_figures(candidate, "decision", corner))
    return per_corner


def worst(per_corner, name, choose):
    present = {corner: figures[name] for corner, figures in per_corner.items() if name in figures}
    if len(present) < len(CORNERS):
        missing = sorted(set(CORNERS) - set(present))
        return None, None, missing
    corner = choose(present, key=present.get)
    return corner, present[corner], []


def summary(candidate):
    per_corner = collect(candidate)
    row = {"candidate": candidate}
    row["step_ss_cold"] = per_corner["ss_cold"].get("step_mv")
    row["step_ff_hot"] = per_corner["ff_hot"].get("step_mv")
    row["range_corner"], row["range"], row["range_missing"] = worst(per_corner, "trim_range_mv", min)
    row["tdec_corner"], row["tdec"], row["tdec_missing"] = worst(per_corner, "tdec_ps", max)
    row["tdec_ss_cold"] = per_corner["ss_cold"].get("tdec_ps")
    row["energy_ff_hot"] = per_corner["ff_hot"].get("energy_fj")
    row["energy_ff_cold"] = per_corner["ff_cold"].get("energy_fj")
    row["energy_corner"], row["energy"], row["energy_missing"] = worst(per_corner, "energy_fj", max)
    row["plate_corner"], row["plate"], row["plate_missing"] = worst(per_corner, "plate_excursion_mv", max)
    row["per_corner"] = per_corner
    return row


def show(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def table(candidates, full):
    for candidate in candidates:
        row = summary(candidate)
        margins = []
        if row["range"] is not None:
            margins.append(f"range {row['range'] - LIMITS['range']:+.1f} mV")
        if row["tdec"] is not None:
            margins.append(f"tdec {LIMITS['decision'] - row['tdec']:+.0f} ps")
        if row["energy"] is not None:
            margins.append(f"energy {LIMITS['energy'] - row['energy']:+.1f} fJ")
        if row["plate"] is not None:
            margins.append(f"plate {LIMITS['plate'] - row['plate']:+.1f} mV")
        print(f"{candidate}: step {show(row['step_ss_cold'], 2)} / {show(row['step_ff_hot'], 2)} mV, "
              f"range {show(row['range'])} ({row['range_corner']}), "
              f"tdec {show(row['tdec'], 0)} ({row['tdec_corner']}) ss_cold {show(row['tdec_ss_cold'], 0)}, "
              f"energy ff_hot {show(row['energy_ff_hot'])} ff_cold {show(row['energy_ff_cold'])} "
              f"(worst {show(row['energy'])} {row['energy_corner']}), "
              f"plate {show(row['plate'])} ({row['plate_corner']}); " + ", ".join(margins))
        patched = [corner for corner, figures in row["per_corner"].items() if "trim_from_log" in figures]
        if patched:
            print(f"  trim figures from the searches after Q low only: {', '.join(patched)}")
        seeded = [corner for corner, figures in row["per_corner"].items() if "seeded" in figures]
        if seeded:
            print(f"  figures from seeded searches: {', '.join(seeded)}")
        gaps = {name: row[f"{name}_missing"] for name in ("range", "tdec", "energy", "plate") if row[f"{name}_missing"]}
        if gaps:
            print(f"  missing: {gaps}")
        if full:
            for corner, figures in row["per_corner"].items():
                keys = ("step_mv", "trim_range_mv", "trip_untrimmed_mv", "tdec_ps", "energy_fj", "plate_excursion_mv")
                print(f"  {corner:8s} " + " ".join(f"{key}={show(figures.get(key), 2)}" for key in keys))


# Candidates against the capacitance budget

# The conditions a budget candidate must hold. TRIMH gets the same relative band about
# a half step as TRIMQ about a quarter.
HOLD = {"range_min_mv": 44.0, "energy_ff_hot_max_fj": 188.0, "offset_sigma_max_mv": 8.5,
        "half_band": (0.4, 0.6), "quarter_band": QUARTER_BAND, "overdrive_mv": 1.0}
ENERGY_CORNER = "ff_hot"
OFFSET_SAMPLES = 40
BUDGET_FIGURES = {
    "trim": ("step_mv", "trim_range_mv", "trip_untrimmed_mv", "hysteresis_mv", "plate_excursion_mv", "unfinished_trials"),
    "decision": ("tdec_ps", "unfinished_trials"),
    "energy": ("energy_fj", "supply_fj", "clock_fj"),
    "resolution": ("resolution_high_mv", "resolution_low_mv", "resolution_mv", "resolution_high_at_floor",
                   "resolution_low_at_floor"),
}


def read_post(path):
    """{name: value} of a post.log, or {} where the run left none."""
    if not path.is_file():
        return {}
    return {match.group(1): float(match.group(2)) for match in FIGURE.finditer(path.read_text(errors="replace"))}


def budget_collect(candidate, folder=None):
    """{corner: {figure: value}} of a budget candidate's runs, bench-prefixed where names repeat."""
    folder = BUDGET / candidate if folder is None else Path(folder)
    per_corner = {corner: {} for corner in CORNERS}
    for bench, names in BUDGET_FIGURES.items():
        for corner in CORNERS:
            figures = read_post(folder / bench / "spec" / bench / corner / "post.log")
            for name in names:
                if name in figures:
                    key = f"{bench}_{name}" if name == "unfinished_trials" else name
                    per_corner[corner][key] = figures[name]

    # fine elements at TRIM = 0, as fractions of the trim bench's step
    runs = [folder / "fine_h", folder / "fine_q"]
    try:
        shifts = trim_budget.fine_shifts(runs, CORNERS)
    except BudgetError as error:
        shifts = {}
        print(f"  {candidate}: no fine figures ({error})", file=sys.stderr)
    for corner, shift in shifts.items():
        figures = per_corner[corner]
        figures.update(shift)
        if "step_mv" in figures:
            levels = trim_budget.levels(figures["step_mv"], shift["trimh_mv"], shift["trimq_mv"], corner)
            figures["trimh_fraction"] = levels.trimh_fraction
            figures["trimq_fraction"] = levels.trimq_fraction
            figures["nearer_mv"] = levels.nearer_mv
    return per_corner


def offset_sigma(candidate, folder=None):
    """(sigma in mV over the samples, sample count) of the 40-sample offset run at tt, or (None, count)."""
    folder = BUDGET / candidate / "offset" if folder is None else Path(folder)
    values = []
    for log in sorted((folder / "spec" / "offset").glob("tt_sample_*/post.log")):
        figures = read_post(log)
        if "offset_mv" not in figures:
            return None, len(values)
        values.append(figures["offset_mv"])
    if len(values) != OFFSET_SAMPLES:
        return None, len(values)
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5, len(values)


def estimates(candidate):
    """Sizes and the estimates of duclay.sizing for a budget candidate."""
    sys.path.insert(0, str(ROOT / "benches" / "study"))
    import candidates
    from duclay import sizing
    from duclay.kit import load
    kit = load()
    block = sizing.size(kit, candidates.CANDIDATES[candidate])
    return block, {"offset_sigma_mv": sizing.offset_sigma_mv(kit, block), "noise_mv": block.notes["noise_mv"],
                   "energy_ff_hot_fj": sizing.energy(kit, block, ENERGY_CORNER)["total_fj"]}


def verdict(per_corner, sigma):
    """[(condition, holds, worst figure)]; a figure that is missing at any corner never holds."""
    def over(name, choose):
        present = {corner: figures[name] for corner, figures in per_corner.items() if name in figures}
        if len(present) < len(CORNERS):
            return None, f"missing at {', '.join(sorted(set(CORNERS) - set(present)))}"
        corner = choose(present, key=present.get)
        return present[corner], corner

    checks = []
    value, where = over("trim_range_mv", min)
    checks.append(("range", value is not None and value >= HOLD["range_min_mv"],
                   f"{show(value)} mV at {where}" if value is not None else where))
    energy = per_corner[ENERGY_CORNER].get("energy_fj")
    checks.append(("energy at ff_hot", energy is not None and energy <= HOLD["energy_ff_hot_max_fj"],
                   f"{show(energy)} fJ" if energy is not None else "missing"))
    checks.append(("offset sigma", sigma is not None and sigma <= HOLD["offset_sigma_max_mv"],
                   f"{show(sigma, 2)} mV" if sigma is not None else "not run"))
    for name, band in (("trimh_fraction", HOLD["half_band"]), ("trimq_fraction", HOLD["quarter_band"])):
        low, low_corner = over(name, min)
        high, high_corner = over(name, max)
        if low is None:
            checks.append((name, False, low_corner))
        else:
            checks.append((name, band[0] <= low and high <= band[1],
                           f"{low:.3f} at {low_corner} to {high:.3f} at {high_corner}"))
    value, where = over("tdec_ps", max)
    checks.append(("decision within the half period", value is not None and value < 1250.0,
                   f"{show(value, 0)} ps at {where}" if value is not None else where))

    # The decision bench times Q and QB rising, but Q falls one NOR gate later, so Q must
    # also reach its rail by the read at the decision bench's overdrive in both directions.
    for side in ("high", "low"):
        value, where = over(f"resolution_{side}_mv", max)
        checks.append((f"Q {side} at 1 mV by the read", value is not None and value <= HOLD["overdrive_mv"],
                       f"{value:.4f} mV at {where}" if value is not None else where))
    return checks


COLUMNS = (("step_mv", "step", 2), ("trim_range_mv", "range", 1), ("trip_untrimmed_mv", "trip0", 2),
           ("plate_excursion_mv", "plate", 1), ("trimh_fraction", "H/step", 3), ("trimq_fraction", "Q/step", 3),
           ("nearer_mv", "nearer", 2), ("tdec_ps", "tdec", 0), ("energy_fj", "energy", 1), ("supply_fj", "supply", 1),
           ("clock_fj", "clock", 1), ("resolution_high_mv", "res_hi", 4), ("resolution_low_mv", "res_lo", 4),
           ("trim_unfinished_trials", "unf_trim", 0), ("decision_unfinished_trials", "unf_dec", 0),
           ("noise_mv", "noise_est", 2))


def budget_table(candidates):
    failed = False
    for candidate in candidates:
        block, guess = estimates(candidate)
        per_corner = budget_collect(candidate)
        sigma, count = offset_sigma(candidate)
        print(f"{candidate}: pair {block.pair.width:g} um, tail 2 x {block.tail.width:g} um, "
              f"unit {block.unit.width:g} x {block.unit.length:g} um, TRIMQ {block.fine.width:g} x {block.fine.length:g} um, "
              f"M3/M4 {block.latch_n.width:g} um, M5/M6 {block.latch_p.width:g} um, "
              f"precharge {block.precharge_out.width:g}/{block.precharge_int.width:g} um, "
              f"isolating {block.isolate_n.width:g}/{block.isolate_p.width:g} um, second {block.second_n.width:g}/{block.second_p.width:g} um, "
              f"pull-up {block.pull_up.width:g} um, pull-down {block.pull_down.width:g} um, drivers {block.driver_n.width:g} um a unit")
        wiring = block.target
        print(f"  wiring {wiring.wiring_node_ff:g} fF on INTP and INTQ, {wiring.wiring_output_ff:g} fF on OUTP and OUTN, "
              f"{wiring.wiring_clock_ff:g} fF on CLK; Pelgrom estimate {guess['offset_sigma_mv']:.2f} mV, "
              f"energy estimate {guess['energy_ff_hot_fj']:.1f} fJ at ff_hot; offset sigma "
              + (f"{sigma:.2f} mV over {count} samples at tt" if sigma is not None else f"not measured ({count} samples)"))
        print("  " + "corner".ljust(8) + "".join(label.rjust(10) for _, label, _ in COLUMNS))
        for corner, figures in per_corner.items():
            figures["noise_mv"] = guess["noise_mv"][corner]
            cells = []
            for name, _, digits in COLUMNS:
                value = figures.get(name)
                mark = "*" if name.startswith("resolution") and figures.get(name.replace("_mv", "_at_floor")) else ""
                cells.append((show(value, digits) + mark).rjust(10))
            print("  " + corner.ljust(8) + "".join(cells))
        for name, holds, worst in verdict(per_corner, sigma):
            print(f"  {'holds' if holds else 'MISSES'} {name}: {worst}")
            failed |= not holds
        print("  * Q reached its rail at the bench's smallest overdrive, so the figure is an upper bound")
    return failed


RST_COLUMNS = (("Corner", None), ("Step (mV)", ("step_mv", 2)), ("Range (mV)", ("trim_range_mv", 1)),
               ("Plate (mV)", ("plate_excursion_mv", 1)), ("TRIMH / step", ("trimh_fraction", 3)),
               ("TRIMQ / step", ("trimq_fraction", 3)), ("Decision time (ps)", ("tdec_ps", 0)),
               ("Energy (fJ)", ("energy_fj", 1)), ("Supply / clock (fJ)", None),
               ("Resolution, Q high / Q low (mV)", None), ("Unfinished trials, trim / decision", None),
               ("Noise estimate (mV)", ("noise_mv", 2)))


def resolution_cell(figures):
    cells = []
    for side in ("high", "low"):
        value = figures.get(f"resolution_{side}_mv")
        floor = figures.get(f"resolution_{side}_at_floor")
        cells.append("-" if value is None else ("0.0001 or less" if floor else f"{value:.4f}"))
    return " / ".join(cells)


SUMMARY_COLUMNS = ("Candidate", "Smallest range (mV)", "Energy at ff_hot / ff_cold (fJ)", "TRIMH / step",
                   "TRIMQ / step", "Slowest decision (ps)", "Resolution at ss_cold, Q high / Q low (mV)",
                   "Offset sigma, 40 samples (mV)", "Holds")


def rst_rows(header, rows):
    lines = []
    for row in [header, *rows]:
        lines += [("   * - " if index == 0 else "     - ") + cell for index, cell in enumerate(row)]
    return lines


def summary_row(candidate):
    per_corner = budget_collect(candidate)
    sigma, _ = offset_sigma(candidate)

    def worst(name, choose, digits):
        present = {corner: figures[name] for corner, figures in per_corner.items() if name in figures}
        if not present:
            return "none"
        corner = choose(present, key=present.get)
        text = f"{present[corner]:.{digits}f} ({corner})"
        missing = sorted(set(CORNERS) - set(present))
        return text + (f"; none at {', '.join(missing)}" if missing else "")

    def spread(name):
        present = [figures[name] for figures in per_corner.values() if name in figures]
        if len(present) < len(CORNERS):
            return "missing at " + ", ".join(corner for corner, figures in per_corner.items() if name not in figures)
        return f"{min(present):.3f} to {max(present):.3f}"

    misses = [("offset not run" if name == "offset sigma" and sigma is None else name)
              for name, holds, _ in verdict(per_corner, sigma) if not holds]
    return [f"``{candidate}``", worst("trim_range_mv", min, 1),
            f"{show(per_corner['ff_hot'].get('energy_fj'))} / {show(per_corner['ff_cold'].get('energy_fj'))}",
            spread("trimh_fraction"), spread("trimq_fraction"), worst("tdec_ps", max, 0),
            resolution_cell(per_corner["ss_cold"]), show(sigma, 2) if sigma is not None else "not run",
            "yes" if not misses else "no: " + ", ".join(misses)]


def budget_rst(candidates):
    """A summary list-table, then one a candidate with every corner a row, for doc/sizing_study.rst."""
    print(".. list-table:: Every candidate over the seven corners\n   :header-rows: 1\n")
    print("\n".join(rst_rows(SUMMARY_COLUMNS, [summary_row(candidate) for candidate in candidates])))
    print()
    for candidate in candidates:
        _, guess = estimates(candidate)
        per_corner = budget_collect(candidate)
        print(f".. list-table:: {candidate}")
        print("   :header-rows: 1\n")
        for index, (label, _) in enumerate(RST_COLUMNS):
            print(("   * - " if index == 0 else "     - ") + label)
        for corner, figures in per_corner.items():
            figures["noise_mv"] = guess["noise_mv"][corner]
            cells = [corner]
            for label, spec in RST_COLUMNS[1:]:
                if spec:
                    cells.append(show(figures.get(spec[0]), spec[1]))
                elif label.startswith("Supply"):
                    cells.append(f"{show(figures.get('supply_fj'))} / {show(figures.get('clock_fj'))}")
                elif label.startswith("Resolution"):
                    cells.append(resolution_cell(figures))
                else:
                    cells.append(f"{show(figures.get('trim_unfinished_trials'), 0)} / "
                                 f"{show(figures.get('decision_unfinished_trials'), 0)}")
            for index, cell in enumerate(cells):
                print(("   * - " if index == 0 else "     - ") + cell)
        print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("run", "table", "rst"))
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: all three")
    parser.add_argument("--budget-bench", action="append", choices=BUDGET_BENCHES + BUDGET_EXTRA,
                        help="benches of the budget_ candidates (default: all but the offset)")
    parser.add_argument("--slots", type=int, default=3, help="signoff sim runs at once, one ngspice each")
    parser.add_argument("--full", action="store_true", help="print every corner as well")
    parser.add_argument("--layout", action="store_true",
                        help="the candidates' extracted block layouts instead of their schematics")
    args = parser.parse_args(argv)
    global LAYOUT
    LAYOUT = args.layout
    budget = [name for name in args.candidates if name.startswith("budget_")]
    others = [name for name in args.candidates if name not in budget]
    if args.action == "run":
        if budget:
            budget_run(budget, args.budget_bench or BUDGET_BENCHES, args.slots)
        if others:
            run(others, args.bench or BENCHES, args.slots)
        return 0
    if args.action == "rst":
        budget_rst(budget)
        return 0
    if others:
        table(others, args.full)
    return 1 if budget and budget_table(budget) else 0


if __name__ == "__main__":
    sys.exit(main())
