#!/usr/bin/env python3
"""Stage split of a decision, from the measure lines of an ngspice log."""

import argparse
import math
import re
import sys
from pathlib import Path

# measure names in the order the decision passes them, after t_clock
STAGES = (
    ("t_integration", "end of integration"),
    ("t_output", "falling output"),
    ("t_inverter", "isolating inverter"),
    ("t_latch", "latch"),
    ("t_q", "output stage"),
)
NAMES = ("t_clock",) + tuple(name for name, _ in STAGES)
MEASURE = re.compile(rf"^\s*({'|'.join(NAMES)})\s*=\s*(.*?)\s*$")
FAILED = re.compile(rf"^\s*meas\s+\w+\s+({'|'.join(NAMES)})\s.*failed", re.IGNORECASE)


class StageError(ValueError):
    pass


def parse(text):
    """One dict of measure name to time in s for each decision, with the label of its 'decision' echo line."""
    decisions = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["decision"]:
            current = {"label": " ".join(words[1:]), "times": {}, "failed": set()}
            decisions.append(current)
            continue
        failed = FAILED.match(line)
        match = MEASURE.match(line)
        if not (failed or match):
            continue
        name = (failed or match)[1]
        if current is None or (name == "t_clock" and "t_clock" in current["times"]):
            current = {"label": "", "times": {}, "failed": set()}
            decisions.append(current)
        if failed:
            current["failed"].add(failed[1])
            continue
        text_value = match[2].split()[0] if match[2] else ""
        try:
            value = float(text_value)
        except ValueError:
            raise StageError(f"garbled measure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StageError(f"{name} is not a finite time in {line.strip()!r}")
        if name in current["times"]:
            raise StageError(f"{name} twice in one decision {current['label']!r}")
        current["times"][name] = value
    return decisions


def split(decision, names=tuple(name for name, _ in STAGES)):
    """[(stage, seconds)] from CLK through each named stage, checked for order."""
    times = decision["times"]
    previous_name, previous = "t_clock", times.get("t_clock")
    if previous is None:
        raise StageError(f"no t_clock in decision {decision['label']!r}")
    result = []
    for name in names:
        if name in decision["failed"] or name not in times:
            raise StageError(f"no {name} in decision {decision['label']!r}")
        if times[name] < previous:
            raise StageError(f"{name} at {times[name]:.4g} s comes before {previous_name} at {previous:.4g} s "
                             f"in decision {decision['label']!r}")
        result.append((name, times[name] - previous))
        previous_name, previous = name, times[name]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    parser.add_argument("--without", action="append", default=[], choices=[name for name, _ in STAGES],
                        help="a stage the variant does not have")
    args = parser.parse_args(argv)
    names = [name for name, _ in STAGES if name not in args.without]
    labels = dict(STAGES)
    try:
        decisions = parse(args.log.read_text(errors="replace"))
        if not decisions:
            raise StageError(f"no measure lines in {args.log}")
        for decision in decisions:
            stages = split(decision, names)
            print(f"decision {decision['label']}".rstrip())
            for name, seconds in stages:
                print(f"  {labels[name]:22s} {seconds * 1e12:6.0f} ps")
            print(f"  {'CLK to Q or QB':22s} {sum(seconds for _, seconds in stages) * 1e12:6.0f} ps")
    except (OSError, StageError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
