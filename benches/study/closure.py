#!/usr/bin/env python3
"""Trim closure: signoff sim runs of the candidate schematics, and their figures in one table."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import trip  # noqa: E402
from duclay.corners import read_corners  # noqa: E402
from duclay.trim_budget import limits  # noqa: E402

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
        untrimmed, top, bottom = (trip.trip_mv(searches[key], key, SUPPLY[corner]) for key in ((0, 0), (15, 0), (-16, 0)))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: all three")
    parser.add_argument("--slots", type=int, default=4, help="signoff sim runs at once, one ngspice each")
    parser.add_argument("--full", action="store_true", help="print every corner as well")
    parser.add_argument("--layout", action="store_true",
                        help="the candidates' extracted block layouts instead of their schematics")
    args = parser.parse_args(argv)
    global LAYOUT
    LAYOUT = args.layout
    if args.action == "run":
        run(args.candidates, args.bench or BENCHES, args.slots)
    else:
        table(args.candidates, args.full)
    return 0


if __name__ == "__main__":
    sys.exit(main())
