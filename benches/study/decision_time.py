#!/usr/bin/env python3
"""Runs of the decision time study at the slow corners: thresholds, searches, resolution and energy."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
WORK = ROOT / "build/study/decision_time"
NETLISTS = WORK / "netlists"
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_cold", "fs_cold")

DECKS = {
    "thresholds": ("thresholds.sp",),
    "search": ("decision_time.sp", "decision_time_bench.inc", "decision_time_dut.inc", "decision_time_search.inc"),
    "resolve": ("decision_time_resolve.sp", "decision_time_bench.inc", "decision_time_dut.inc", "decision_time_resolve.inc"),
    "energy": ("decision_time_energy.sp", "decision_time_dut.inc"),
    "wave": ("decision_time_wave.sp", "decision_time_bench.inc", "decision_time_dut.inc"),
    "repeat": ("decision_time_wave.sp", "decision_time_bench.inc", "decision_time_dut.inc"),
}

# nodes of the stage after the isolating inverter, on the Q and the QB side
LATCH_NODES = {"nm_buffered": ("setb", "resetb"), "nm_direct": None}
SR_NODES = ("setb", "resetb")

# device widths of M3/M4 and M5/M6 for the threshold runs
THRESHOLD_SIZES = {"landed": ("1.5u", "1.5u"), "lean": ("1u", "1u")}


def corners():
    data = tomllib.loads((ROOT / "signoff/corners.toml").read_text())
    return {entry["name"]: entry for entry in data["corner"]}


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def corner_lines(corner):
    library = kit() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    params = " ".join(f"{key}={value}" for key, value in corner.get("params", {}).items())
    return [f".lib {library} mos_{corner['process']}", f".param vdd={corner['vdd']} {params}".rstrip(),
            f".temp {corner['temp']}", ".control", "set num_threads=1", ".endc"]


def latch_nodes(variant):
    for key, nodes in LATCH_NODES.items():
        if key in variant:
            return nodes
    return SR_NODES


def prepare(kind, name, corner_name, extra, variant=None):
    folder = WORK / f"{kind}.{name}.{corner_name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for deck in DECKS[kind]:
        shutil.copy(STUDY / deck, folder / deck)
    if variant is not None:
        shutil.copy(NETLISTS / f"{variant}.spice", folder / "cells.spice")
    lines = corner_lines(corners()[corner_name])
    (folder / "corner.inc").write_text("\n".join(lines[:-1] + extra + lines[-1:]) + "\n")
    return folder


def run(folder):
    deck = next(name for name in os.listdir(folder) if name.endswith(".sp"))
    started = datetime.now(timezone.utc)
    before = time.time()
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    record = {"deck": str((folder / deck).relative_to(ROOT)), "date": started.strftime("%Y-%m-%d %H:%M UTC"),
              "seconds": round(time.time() - before, 1), "returncode": result.returncode}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return folder, record


def run_all(folders, jobs):
    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        for folder, record in pool.map(run, folders):
            state = "ok" if record["returncode"] == 0 else f"exit {record['returncode']}"
            print(f"{folder.relative_to(ROOT)}: {state}, {record['seconds']} s", flush=True)


def lines(folder, word):
    log = folder / "run.log"
    return [line.split() for line in log.read_text(errors="replace").splitlines() if line.startswith(word + " ")]


def threshold(corner_name, size="landed"):
    found = lines(WORK / f"thresholds.{size}.{corner_name}", "thresholds")
    if len(found) != 1:
        raise SystemExit(f"decision_time: no threshold run for {corner_name}; run the thresholds step first")
    names = ("vdd", "source_lifted", "vtn_lifted", "vtn_grounded", "vtp_start", "vtp_half")
    return dict(zip(names, (float(word) for word in found[0][1:])))


def trips(folder):
    """{(code, side): (low, high)} from a search log."""
    return {(int(words[1]), int(words[2])): (float(words[3]), float(words[4])) for words in lines(folder, "trip")}


def delays(folder):
    """{(code, side, sense): (delay_ps or None, start, loser_peak)} from a search log."""
    found = {}
    for words in lines(folder, "delay"):
        key = (int(words[1]), int(words[2]), int(words[3]))
        values = words[4:]
        if len(values) == 4:
            moment, clock, start, peak = (float(word) for word in values)
            delay = (moment - clock) * 1e12 if moment > 0 else None
        else:
            delay, start, peak = None, float("nan"), float("nan")
        found[key] = (delay, start, peak)
    return found


def setup_search(variant, corner_name, codes):
    vtn = threshold(corner_name, "lean" if variant.startswith("lean") else "landed")["vtn_lifted"]
    nodes = latch_nodes(variant)
    extra = ["set codes = ( " + " ".join(str(code) for code in codes) + " )",
             "set repeats = ( 0 )" if 0 in codes else "set repeats = ( )", f"set vtn = {vtn:.4f}"]
    if nodes is None:
        extra += ["set latch_stage = 0", "set latch_up = none", "set latch_down = none"]
    else:
        extra += ["set latch_stage = 1", f"set latch_up = {nodes[0]}", f"set latch_down = {nodes[1]}"]
    return prepare("search", variant, corner_name, extra, variant)


def setup_resolve(variant, corner_name):
    low, high = trips(WORK / f"search.{variant}.{corner_name}")[0, 0]
    extra = [f"set low = {low:.9g}", f"set high = {high:.9g}"]
    return prepare("resolve", variant, corner_name, extra, variant)


def setup_wave(variant, corner_name, same=False):
    """The decision 1 mV above the untrimmed trip point, after one 10 mV below it (or above it)."""
    low, high = trips(WORK / f"search.{variant}.{corner_name}")[0, 0]
    middle = (low + high) / 2
    condition = middle + 10e-3 if same else middle - 10e-3
    extra = [f"set vid = {middle + 1e-3:.9g}", f"set vcond = {condition:.9g}"]
    return prepare("repeat" if same else "wave", variant, corner_name, extra, variant)


def setup_thresholds(size, corner_name):
    wn, wp = THRESHOLD_SIZES[size]
    folder = prepare("thresholds", size, corner_name, [])
    text = (folder / "corner.inc").read_text()
    (folder / "corner.inc").write_text(text.replace(".temp", f".param wn={wn} wp={wp}\n.temp", 1))
    return folder


def date(folder):
    return json.loads((folder / "run.json").read_text())["date"]


def search_row(folder):
    """Worst decision time at TRIM = 0 and over every code (ps), trip hysteresis at TRIM = 0 (mV), highest losing SET or RESET (V)."""
    found = delays(folder)
    trip = trips(folder)
    # a bracket wider than a few bisection steps means the search never crossed the trip point
    closed = {code for (code, side), (low, high) in trip.items() if side == 0 and high - low < 0.1e-3}
    untrimmed = [found[key][0] if key[0] in closed else None for key in found if key[0] == 0 and key[1] == 0]
    every = [found[key][0] if key[0] in closed else None for key in found if key[1] == 0]

    def worst(values):
        return None if not values or None in values else max(values)

    hysteresis = None
    if (0, 1) in trip and (0, 0) in trip:
        hysteresis = (sum(trip[0, 1]) - sum(trip[0, 0])) / 2 * 1e3
    glitch = max(found[key][2] for key in found if key[1] == 0 and key[0] in closed)
    return worst(untrimmed), worst(every), hysteresis, glitch


def resolve_row(folder):
    """Delays at 1, 0.3 and 0.1 mV, regeneration time constant and smallest resolving overdrive, for each sense."""
    rows = {}
    for words in lines(folder, "overdrive"):
        sense, overdrive = int(words[1]), float(words[2].replace("m", "e-3"))
        moment, rail, clock = (float(word) for word in words[3:6])
        rows.setdefault(sense, {})[overdrive] = ((moment - clock) * 1e12, (rail - clock) * 1e12 if rail > 0 else None)
    for words in lines(folder, "smallest"):
        rows[int(words[1])]["smallest_mv"] = float(words[3]) * 1e3
    for row in rows.values():
        row["tau_ps"] = (row[1e-4][0] - row[1e-3][0]) / 2.302585
    return rows


def fmt(value, digits=0):
    return "none" if value is None else f"{value:.{digits}f}"


def summary(variants):
    for variant in variants:
        print(variant)
        for corner_name in CORNER_ORDER:
            folder = WORK / f"search.{variant}.{corner_name}"
            if not (folder / "run.json").exists():
                continue
            untrimmed, every, hysteresis, glitch = search_row(folder)
            print(f"  {corner_name:8s} TRIM=0 {fmt(untrimmed):>5s} ps, all codes {fmt(every):>5s} ps, "
                  f"hysteresis {fmt(hysteresis, 3)} mV, losing SET/RESET up to {glitch * 1e3:.0f} mV  ({date(folder)})")
        for corner_name in CORNER_ORDER:
            folder = WORK / f"energy.{variant}.{corner_name}"
            if (folder / "run.json").exists():
                value = float(lines(folder, "energy")[0][1])
                print(f"  energy {corner_name} {value:.1f} fJ  ({date(folder)})")
        for corner_name in CORNER_ORDER:
            folder = WORK / f"resolve.{variant}.{corner_name}"
            if not (folder / "run.json").exists():
                continue
            for sense, row in sorted(resolve_row(folder).items(), reverse=True):
                print(f"  resolve {corner_name} {sense:+d}: " + ", ".join(
                    f"{overdrive * 1e3:g} mV {row[overdrive][0]:.0f}/{fmt(row[overdrive][1])} ps" for overdrive in (1e-3, 3e-4, 1e-4))
                    + f", tau {row['tau_ps']:.0f} ps, smallest {row['smallest_mv']:.4f} mV  ({date(folder)})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("thresholds", "search", "resolve", "energy", "wave", "repeat", "summary"))
    parser.add_argument("variants", nargs="*", default=[])
    parser.add_argument("--corners", default=",".join(CORNER_ORDER))
    parser.add_argument("--codes", default="0,15,-16")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    chosen = args.corners.split(",")

    if args.step == "summary":
        summary(args.variants)
        return 0
    if args.step == "thresholds":
        folders = [setup_thresholds(size, name) for size in THRESHOLD_SIZES for name in chosen]
    elif args.step == "search":
        codes = [int(code) for code in args.codes.split(",")]
        folders = [setup_search(variant, name, codes) for variant in args.variants for name in chosen]
    elif args.step in ("wave", "repeat"):
        folders = [setup_wave(variant, name, args.step == "repeat") for variant in args.variants for name in chosen]
    elif args.step == "resolve":
        folders = [setup_resolve(variant, name) for variant in args.variants for name in chosen]
    else:
        folders = [prepare("energy", variant, name, [], variant) for variant in args.variants for name in chosen]
    run_all(folders, args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
