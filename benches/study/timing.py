#!/usr/bin/env python3
"""CPU time of the block schematic in ngspice, from the decks of a trim bench run."""

import argparse
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

RUN = Path("build/signoff/strongarm.sim.trim")
PERIOD_NS = 2.5

# The input alternates +/-5 mV every period, well clear of the untrimmed trip point at every corner.
ALTERNATING = """Vinp inp 0 pulse({vcm - 2.5m} {vcm + 2.5m} 0.03n 30p 30p 2.47n 5n)
Vinn inn 0 pulse({vcm + 2.5m} {vcm - 2.5m} 0.03n 30p 30p 2.47n 5n)"""


def decks(text, periods):
    head = text.split(".control", 1)[0]
    plain = re.sub(r"(?m)^Vinp .*\nVinn .*$", lambda _: ALTERNATING, head)
    searches = text.replace("set repeats = ( 0 )", "set repeats = ( )")
    return {
        "start": head + ".control\necho loaded\nquit\n.endc\n.end\n",
        "periods_short": plain + f".control\ntran 10p {periods * PERIOD_NS}n\n.endc\n.end\n",
        "periods_long": plain + f".control\ntran 10p {3 * periods * PERIOD_NS}n\n.endc\n.end\n",
        "search_one": searches.replace("set codes = ( 0 15 -16 )", "set codes = ( 0 )"),
        "search_three": searches.replace("set codes = ( 0 15 -16 )", "set codes = ( 0 0 0 )"),
        "trim": text,
    }


def cpu_seconds(folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {name}: {(result.stdout + result.stderr)[-500:]}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold", help="corners for start, period and search")
    parser.add_argument("--repeats", type=int, default=5)
    parser.add_argument("--periods", type=int, default=8, help="the long run has three times as many")
    args = parser.parse_args(argv)
    every = sorted(path.name for path in (RUN / "spec/trim").iterdir())

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(RUN / "spice/.spiceinit", folder / ".spiceinit")
        for corner in every:
            shutil.copy(RUN / f"spec/trim/{corner}/cells.spice", folder / "cells.spice")
            for name, text in decks((RUN / f"spec/trim/{corner}/run.sp").read_text(), args.periods).items():
                (folder / f"{corner}_{name}.sp").write_text(text)

        # alternate the decks within each repeat, so a change of machine load hits all of them alike
        times = {}
        for _ in range(args.repeats):
            for corner in args.corners.split(","):
                for name in ("start", "periods_short", "periods_long", "search_one", "search_three"):
                    times.setdefault((corner, name), []).append(cpu_seconds(folder, f"{corner}_{name}"))
        trims = {corner: cpu_seconds(folder, f"{corner}_trim") for corner in every}

    print(f"CPU seconds, median (least to most) of {args.repeats} repeats")
    for corner in args.corners.split(","):
        spread = {
            "start": times[corner, "start"],
            "period": [(long - short) / (2 * args.periods) for short, long in zip(times[corner, "periods_short"], times[corner, "periods_long"])],
            "search": [(three - one) / 2 for one, three in zip(times[corner, "search_one"], times[corner, "search_three"])],
            "offset_sample": times[corner, "search_one"],
        }
        for name, values in spread.items():
            print(f"{corner} {name} = {statistics.median(values):.3f} ({min(values):.3f} to {max(values):.3f})")
    for corner, seconds in trims.items():
        print(f"{corner} trim_run = {seconds:.2f}")
    print(f"trim_row = {sum(trims.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
