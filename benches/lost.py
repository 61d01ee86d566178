#!/usr/bin/env python3
"""Decisions that do not reach Q, from the trip search and the reads of benches/lost.sp."""

import argparse
import sys

import post
import trip

# the pattern of benches/lost.sp: a conditioning decision, then four periods at each
# amplitude, alternating in sign and starting positive
AMPLITUDES_MV = (30, 10, 5, 3)
PERIODS = 1 + 4 * len(AMPLITUDES_MV)
# (source, clock): ideal inputs or 5 kOhm each, CLK from the bench source or the CMOS driver
RUNS = ((0, 0), (0, 1), (1, 0), (1, 1))


class LostError(ValueError):
    pass


def expected(period):
    """+1 where Q must end high, -1 where it must end low."""
    return 1 if period % 2 else -1


def amplitude_mv(period, amplitudes=AMPLITUDES_MV):
    return amplitudes[(period - 1) // 4]


def label(amplitude):
    """A figure name's part for an amplitude in mV: 3 gives 3mv and 2.5 gives 2p5mv."""
    return f"{amplitude:g}".replace(".", "p") + "mv"


def parse(text):
    """{(source, clock): {period: (split, q, qb)}} from the read lines."""
    reads = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "read":
            continue
        if len(words) != 7:
            raise LostError(f"garbled read line {line!r}")
        try:
            source, clock, period = (int(word) for word in words[1:4])
        except ValueError:
            raise LostError(f"garbled run or period in {line!r}") from None
        if (source, clock) not in RUNS or not 0 <= period < PERIODS:
            raise LostError(f"garbled run or period in {line!r}")
        run = reads.setdefault((source, clock), {})
        if period in run:
            raise LostError(f"period {period} of run {source} {clock} is read twice")
        run[period] = tuple(post.number(word, repr(line), LostError) for word in words[4:7])
    return reads


def right(q, qb, sense, supply):
    """Whether Q and QB both lie on the sides of half supply that the input asks for."""
    half = supply / 2
    return sense * (q - half) > 0 and sense * (half - qb) > 0


def figures(text, supply, amplitudes=AMPLITUDES_MV):
    try:
        searches = trip.parse(text)
        if (0, 0) not in searches:
            raise LostError("no trip search in the log")
        trip_point = trip.trip_mv(searches[(0, 0)], (0, 0))
    except trip.SearchError as error:
        raise LostError(f"trip search: {error}") from None
    reads = parse(text)
    result = {"trip_mv": trip_point}
    if len(amplitudes) != len(AMPLITUDES_MV) or len(set(amplitudes)) != len(amplitudes):
        raise LostError(f"the bench has {len(AMPLITUDES_MV)} different amplitudes, not {list(amplitudes)}")
    lost = {run: {amplitude: 0 for amplitude in amplitudes} for run in RUNS}
    splits = {}
    for run in RUNS:
        if run not in reads:
            raise LostError(f"no reads of run {run[0]} {run[1]}")
        missing = [period for period in range(PERIODS) if period not in reads[run]]
        if missing:
            raise LostError(f"run {run[0]} {run[1]} has no read of periods {missing}")
        for period in range(1, PERIODS):
            split, q, qb = reads[run][period]
            # what the core decided, 1.2 ns after the edge, beside what Q kept
            splits[run] = min(splits.get(run, expected(period) * split), expected(period) * split)
            if not right(q, qb, expected(period), supply):
                lost[run][amplitude_mv(period, amplitudes)] += 1

    # the row counts ideal inputs with both clocks; 5 kOhm is printed beside it
    for source, suffix in ((0, ""), (1, "_5kohm")):
        runs = [run for run in RUNS if run[0] == source]
        result[f"lost_decisions{suffix}"] = sum(sum(lost[run].values()) for run in runs)
        for amplitude in amplitudes:
            result[f"lost{suffix}_at_{label(amplitude)}"] = sum(lost[run][amplitude] for run in runs)
        result[f"core_split{suffix}_mv"] = min(splits[run] for run in runs) * 1e3
    return result


def amplitude_list(text):
    try:
        return tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no list of amplitudes in mV") from None


def main(argv=None):
    return post.main("lost", __doc__, lambda text, supply, args: figures(text, supply, args.amplitudes), argv,
                     [(("--amplitudes",), {"type": amplitude_list, "default": AMPLITUDES_MV,
                                           "help": "mV of the four groups of periods, as the deck sets them"})])


if __name__ == "__main__":
    sys.exit(main())
