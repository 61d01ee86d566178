#!/usr/bin/env python3
"""Trip point of every search in run.log, and the trim figures where the trim bench's searches are all there."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import trip  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=trip.STEPS, help="bisection steps of the search")
    args = parser.parse_args(argv)
    trip.STEPS = args.steps
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    supply = float(os.environ["SIGNOFF_VDD"])

    try:
        searches = trip.parse(text)
        trips = {key: trip.trip_mv(search, key) for key, search in searches.items()}
        figures = trip.figures("trim", text, supply) if set(trip.SEARCHES["trim"]) <= set(trips) else {}
    except ValueError as error:
        print(f"trips: {error}", file=sys.stderr)
        return 1

    for (code, side), value in sorted(trips.items()):
        name = (f"minus{-code}" if code < 0 else f"{code}") + "_after_high" * side
        print(f"trip_{name}_mv = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
