#!/usr/bin/env python3
"""Trip points of the offset and trim benches, from the search lines in run.log."""

import sys

import post

# (TRIM, side): side 0 follows a decision for Q low, side 1 one for Q high
SEARCHES = {"offset": ((0, 0),), "trim": ((0, 0), (15, 0), (-16, 0), (0, 1)), "decision": ((0, 0), (15, 0), (-16, 0))}
STEPS = 10
# the search halves a 48 mV window ten times, to 0.047 mV
TOLERANCE_MV = 0.05
# The trips are searched after a decision for Q low. A comparator whose trip point
# moves by more than this with its last decision has no single trip point to report.
HYSTERESIS_MV = 0.2
# A trial is decided by the sign of OUTP - OUTN a fixed time after its clock edge.
# Outputs less than SPLIT_V apart leave it undecided, which only a trial at the trip
# point may be. Q is read at the same time, and a trial whose Q is not yet within
# RAIL_FRACTION of the supply from the rail the outputs point to is counted as
# unfinished.
RAIL_FRACTION = 0.1
SPLIT_V = 1e-3


class SearchError(ValueError):
    pass


def number(text, line):
    return post.number(text, repr(line), SearchError)


def parse(text):
    """{(code, side): {"estimate": (est, low, high), "trials": [(vid, decision, q, split)], "trip": (low, high), "plates": {name: swing}}}"""
    searches = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("estimate", "window", "plate", "trial", "trip", "delay"):
            continue
        kind = words[0]
        expected = {"estimate": 6, "window": 5, "plate": 5, "trial": 7, "trip": 5, "delay": 6}[kind]
        if len(words) != expected:
            raise SearchError(f"garbled {kind} line {line!r}")
        try:
            key = (int(words[1]), int(words[2]))
        except ValueError:
            raise SearchError(f"garbled code or side in {line!r}") from None
        if key[1] not in (0, 1):
            raise SearchError(f"garbled code or side in {line!r}")
        search = searches.setdefault(key, {"estimate": None, "windows": [], "trials": [], "trip": None, "plates": {}, "delays": {}})
        values = words[3:]
        if kind == "estimate":
            search["estimate"] = tuple(number(word, line) for word in values)
        elif kind == "window":
            search["windows"].append((number(values[0], line), number(values[1], line)))
        elif kind == "plate":
            search["plates"][values[0]] = number(values[1], line)
        elif kind == "delay":
            if values[0] not in ("1", "-1"):
                raise SearchError(f"garbled sense in {line!r}")
            search["delays"][int(values[0])] = (number(values[1], line), number(values[2], line))
        elif kind == "trial":
            if values[1] not in ("0", "1"):
                raise SearchError(f"garbled decision in {line!r}")
            search["trials"].append((number(values[0], line), int(values[1]), number(values[2], line),
                                     number(values[3], line)))
        else:
            search["trip"] = (number(values[0], line), number(values[1], line))
    return searches


def trip_mv(search, key):
    """Midpoint of the final bracket, after checking that the search really closed on a crossing."""
    code = f"{key[0]}" + " after Q high" * key[1]
    if search["estimate"] is None or search["trip"] is None:
        raise SearchError(f"TRIM = {code}: the search did not finish")
    for vid, decision, _, split in search["trials"]:
        if decision != (split > 0):
            raise SearchError(f"TRIM = {code}: the trial at {vid * 1e3:.4f} mV decided {decision} "
                              f"against OUTP - OUTN = {split * 1e3:.3g} mV")
    rounds = max(1, len(search["windows"]))
    if len(search["trials"]) != STEPS * rounds:
        raise SearchError(f"TRIM = {code}: {len(search['trials'])} trials, not {STEPS} in each of {rounds} windows")
    for index in range(rounds - 1):
        moved = {trial[1] for trial in search["trials"][index * STEPS:(index + 1) * STEPS]}
        if len(moved) != 1:
            raise SearchError(f"TRIM = {code}: the window moved after a round that crossed the trip point")
        (before_low, before_high), (after_low, after_high) = search["windows"][index:index + 2]
        upward = moved == {0}
        if (upward and after_low < before_high - 1e-12) or (not upward and after_high > before_low + 1e-12):
            raise SearchError(f"TRIM = {code}: the window moved away from the side every trial pointed to")
    trials = search["trials"][-STEPS:]
    decisions = {trial[1] for trial in trials}
    if decisions != {0, 1}:
        side = "above" if decisions == {0} else "below"
        raise SearchError(f"TRIM = {code}: every trial decided the same, so the trip point lies {side} the window")
    low, high = search["trip"]
    lows = [trial[0] for trial in trials if trial[1] == 0]
    highs = [trial[0] for trial in trials if trial[1] == 1]
    if not (max(lows) == low and min(highs) == high and low < high):
        raise SearchError(f"TRIM = {code}: the final bracket {low:g} to {high:g} V does not follow from the trials")
    if (high - low) * 1e3 > TOLERANCE_MV:
        raise SearchError(f"TRIM = {code}: the bracket is {(high - low) * 1e3:.4f} mV wide, over {TOLERANCE_MV} mV")
    middle = (low + high) / 2
    for vid, _, _, split in search["trials"]:
        if abs(split) < SPLIT_V and abs(vid - middle) * 1e3 > TOLERANCE_MV:
            raise SearchError(f"TRIM = {code}: the trial at {vid * 1e3:.4f} mV is undecided (OUTP - OUTN "
                              f"{split * 1e3:.3g} mV) although {abs(vid - middle) * 1e3:.4f} mV from the trip point")
    return middle * 1e3


def unfinished(trial, supply):
    """Whether Q had not yet reached the rail that the outputs of a trial point to."""
    _, decision, q, _ = trial
    return q < (1 - RAIL_FRACTION) * supply if decision else q > RAIL_FRACTION * supply


def unfinished_trials(searches, keys, supply):
    return sum(unfinished(trial, supply) for key in keys for trial in searches[key]["trials"])


def figures(mode, text, supply):
    searches = parse(text)
    missing = [key for key in SEARCHES[mode] if key not in searches]
    if missing:
        raise SearchError(f"no search for TRIM = {', '.join(f'{code}' + ' after Q high' * side for code, side in missing)} in the log")
    trips = {key: trip_mv(searches[key], key) for key in SEARCHES[mode]}
    counted = {"unfinished_trials": unfinished_trials(searches, SEARCHES[mode], supply)}
    if mode == "offset":
        return {"offset_mv": trips[0, 0]} | counted
    if mode == "decision":
        return delays(searches, supply) | counted

    untrimmed, top, bottom = trips[0, 0], trips[15, 0], trips[-16, 0]
    hysteresis = abs(trips[0, 1] - untrimmed)
    if hysteresis > HYSTERESIS_MV:
        raise SearchError(f"the untrimmed trip point is {untrimmed:.3f} mV after a decision for Q low and "
                          f"{trips[0, 1]:.3f} mV after one for Q high, more than {HYSTERESIS_MV} mV apart")
    result = {
        "trip_untrimmed_mv": untrimmed,
        "trip_top_mv": top,
        "trip_bottom_mv": bottom,
        "shift_up_mv": top - untrimmed,
        "shift_down_mv": untrimmed - bottom,
        "trim_range_mv": min(top - untrimmed, untrimmed - bottom),
        "step_mv": (top - bottom) / 31,
        "hysteresis_mv": hysteresis,
    }
    plates = {}
    for key in SEARCHES[mode]:
        if not searches[key]["plates"]:
            raise SearchError(f"TRIM = {key[0]}: no plate line was measured")
        for name, swing in searches[key]["plates"].items():
            plates[name] = max(plates.get(name, 0.0), swing * 1e3)
    for name in sorted(plates):
        result[f"excursion_{name}_mv"] = plates[name]
    result["plate_excursion_mv"] = max(plates.values())
    return result | counted


def delays(searches, supply):
    """Decision time at 1 mV either side of each trip point, in ps, and the worst of them."""
    result = {}
    for key in SEARCHES["decision"]:
        found = searches[key]["delays"]
        for sense, word in ((1, "rise"), (-1, "fall")):
            if sense not in found:
                raise SearchError(f"TRIM = {key[0]}: no decision time for Q{'B' * (sense < 0)} rising")
            delay, start = found[sense]
            if start > RAIL_FRACTION * supply:
                raise SearchError(f"TRIM = {key[0]}: Q{'B' * (sense < 0)} started at {start:.3g} V, "
                                  "not at the opposite rail, so the conditioning decision failed")
            if not 0 < delay < 1.25e-9:
                raise SearchError(f"TRIM = {key[0]}: a decision time of {delay:g} s is outside the clock's high phase")
            result[f"tdec_{word}_{key[0]}_ps".replace("-", "m")] = delay * 1e12
    result["tdec_ps"] = max(result.values())
    return result


def main(argv=None):
    return post.main("trip", __doc__, lambda text, supply, args: figures(args.mode, text, supply), argv,
                     [(("mode",), {"choices": sorted(SEARCHES)})])


if __name__ == "__main__":
    sys.exit(main())
