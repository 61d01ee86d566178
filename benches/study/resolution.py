#!/usr/bin/env python3
"""Smallest overdrive beyond the untrimmed trip point that brings Q to a rail by the read, from benches/study/resolution.sp."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import post  # noqa: E402
import trip  # noqa: E402

RAIL_FRACTION = trip.RAIL_FRACTION
# The deck halves 0.5 mV twelve times, to 0.00012 mV, and prints six digits, so a
# bracket up to 0.0002 mV wide is accepted.
NARROW_MV = 0.0002
STEPS = 10
FLOOR_V = 1e-7
CEILING_V = 1e-2


class ResolutionError(ValueError):
    pass


def parse(text):
    """(edges [(vid, split)], narrowing [(vid, split)], narrowed (low, high), {sense: [trial]}, {sense: (small, large)})."""
    edges, narrowing, narrowed, trials, smallest = [], [], None, {1: [], -1: []}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("edge", "narrow", "narrowed", "resolve", "smallest"):
            continue
        kind = words[0]
        expected = {"edge": 3, "narrow": 3, "narrowed": 3, "resolve": 7, "smallest": 4}[kind]
        if len(words) != expected:
            raise ResolutionError(f"garbled {kind} line {line!r}")
        if kind in ("resolve", "smallest"):
            if words[1] not in ("1", "-1"):
                raise ResolutionError(f"garbled sense in {line!r}")
            sense = int(words[1])
        values = [trip.number(word, line) for word in words[1 + (kind in ("resolve", "smallest")):]]
        if kind == "edge":
            edges.append(tuple(values))
        elif kind == "narrow":
            narrowing.append(tuple(values))
        elif kind == "narrowed":
            narrowed = tuple(values)
        elif kind == "resolve":
            overdrive, start, read, split, supply = values
            trials[sense].append({"overdrive": overdrive, "start": start, "read": read, "split": split, "supply": supply})
        else:
            smallest[sense] = tuple(values)
    return edges, narrowing, narrowed, trials, smallest


def reached(trial, sense):
    supply = trial["supply"]
    return trial["read"] > (1 - RAIL_FRACTION) * supply if sense > 0 else trial["read"] < RAIL_FRACTION * supply


def trip_point(edges, narrowing, narrowed):
    """Trip point in V from the narrowed bracket, after checking that it closed on a crossing."""
    if len(edges) != 2 or narrowed is None:
        raise ResolutionError("the narrowing of the trip point did not finish")
    (low_vid, low_split), (high_vid, high_split) = edges
    if not (low_split < 0 < high_split):
        raise ResolutionError(f"the trip point is not within the opened bracket {low_vid * 1e3:.4f} to "
                              f"{high_vid * 1e3:.4f} mV (OUTP - OUTN {low_split:.3g} and {high_split:.3g} V)")
    low, high = narrowed
    lows = [low_vid] + [vid for vid, split in narrowing if split <= 0]
    highs = [high_vid] + [vid for vid, split in narrowing if split > 0]
    if len(narrowing) != 12 or not (math.isclose(max(lows), low) and math.isclose(min(highs), high) and low < high):
        raise ResolutionError(f"the narrowed bracket {low:g} to {high:g} V does not follow from its trials")
    if (high - low) * 1e3 > NARROW_MV:
        raise ResolutionError(f"the narrowed bracket is {(high - low) * 1e3:.5f} mV wide, over {NARROW_MV:.5f} mV")
    return (low + high) / 2


def smallest_overdrive(trials, smallest, sense):
    """(mV, at the floor) of one polarity: the smallest overdrive tried that reached the rail."""
    name = "Q high" if sense > 0 else "Q low"
    if sense not in smallest or len(trials) != STEPS + 2:
        raise ResolutionError(f"{name}: the search did not finish ({len(trials)} trials, not {STEPS + 2})")
    for trial in trials:
        start_rail = trial["start"] < RAIL_FRACTION * trial["supply"] if sense > 0 else \
            trial["start"] > (1 - RAIL_FRACTION) * trial["supply"]
        if not start_rail:
            raise ResolutionError(f"{name}: Q started at {trial['start']:.3g} V before the trial at "
                                  f"{trial['overdrive'] * 1e3:.5g} mV, not at the opposite rail")
        if reached(trial, sense) and trial["split"] * sense <= 0:
            raise ResolutionError(f"{name}: Q reached its rail at {trial['overdrive'] * 1e3:.5g} mV against "
                                  f"OUTP - OUTN = {trial['split'] * 1e3:.3g} mV")
    floor, ceiling = trials[0], trials[1]
    if not (math.isclose(floor["overdrive"], FLOOR_V) and math.isclose(ceiling["overdrive"], CEILING_V)):
        raise ResolutionError(f"{name}: the search did not start from {FLOOR_V * 1e3:g} and {CEILING_V * 1e3:g} mV")
    if not reached(ceiling, sense):
        raise ResolutionError(f"{name}: Q did not reach its rail even {CEILING_V * 1e3:g} mV beyond the trip point")
    if reached(floor, sense):
        return FLOOR_V * 1e3, True

    # every overdrive that reached the rail must lie above every one that did not
    hits = [trial["overdrive"] for trial in trials if reached(trial, sense)]
    misses = [trial["overdrive"] for trial in trials if not reached(trial, sense)]
    if min(hits) <= max(misses):
        raise ResolutionError(f"{name}: Q reached its rail at {min(hits) * 1e3:.5g} mV but not at "
                              f"{max(misses) * 1e3:.5g} mV, so the search is not monotonic")
    small, large = smallest[sense]
    if not (math.isclose(small, max(misses)) and math.isclose(large, min(hits))):
        raise ResolutionError(f"{name}: the final bracket {small:g} to {large:g} V does not follow from the trials")
    return large * 1e3, False


def figures(text, supply):
    searches = trip.parse(text)
    if (0, 0) not in searches:
        raise ResolutionError("no untrimmed trip search in the log")
    result = {"trip_search_mv": trip.trip_mv(searches[0, 0], (0, 0)),
              "unfinished_trials": trip.unfinished_trials(searches, [(0, 0)], supply)}
    edges, narrowing, narrowed, trials, smallest = parse(text)
    result["trip_mv"] = trip_point(edges, narrowing, narrowed) * 1e3
    for sense, word in ((1, "high"), (-1, "low")):
        value, floor = smallest_overdrive(trials[sense], smallest, sense)
        result[f"resolution_{word}_mv"] = value
        result[f"resolution_{word}_at_floor"] = float(floor)
    result["resolution_mv"] = max(result["resolution_high_mv"], result["resolution_low_mv"])
    return result


def main(argv=None):
    return post.main("resolution", __doc__, lambda text, supply, args: figures(text, supply), argv)


if __name__ == "__main__":
    sys.exit(main())
