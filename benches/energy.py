#!/usr/bin/env python3
"""Energy per decision from the supply and clock-driver integrals of benches/energy.sp."""

import re
import sys

import post

DECISIONS = 16
# a read within this fraction of the supply from a rail counts as a decision
RAIL_FRACTION = 0.1
NAMES = ("supply_j", "drive_j", "idle_j", "clk_rise", "clk_fall")


class EnergyError(ValueError):
    pass


def number(text, what):
    return post.number(text, what, EnergyError)


def parse(text):
    """The measures of NAMES, the decision count and the Q reads {period: volts} from an ngspice log."""
    measures, reads, decisions = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "q_read":
            if len(words) != 3 or not words[1].isdigit():
                raise EnergyError(f"garbled Q read {line!r}")
            reads[int(words[1])] = number(words[2], f"Q in period {words[1]}")
        elif words[0] == "decisions":
            if len(words) != 2:
                raise EnergyError(f"garbled decision count {line!r}")
            decisions = number(words[1], "the decision count")
        else:
            match = re.match(r"^(\w+)\s*=\s*(\S+)", line.strip())
            if match and match.group(1) in NAMES:
                if match.group(1) in measures:
                    raise EnergyError(f"{match.group(1)} is given twice")
                measures[match.group(1)] = number(match.group(2), match.group(1))
    return measures, reads, decisions


def figures(text, supply):
    measures, reads, decisions = parse(text)
    missing = [name for name in NAMES if name not in measures]
    if missing:
        raise EnergyError(f"no {', '.join(missing)} in the log; an unmeasured driver does not count as zero")
    if decisions != DECISIONS:
        raise EnergyError(f"the bench averages over {decisions} decisions, not {DECISIONS}")

    # the conditioning decision leaves Q high and the input then alternates
    for period in range(DECISIONS + 1):
        if period not in reads:
            raise EnergyError(f"no read of Q after decision {period}")
        q, high = reads[period], period % 2 == 0
        if not (q > (1 - RAIL_FRACTION) * supply if high else q < RAIL_FRACTION * supply):
            raise EnergyError(f"Q is {q:.3g} V after decision {period}, not {'high' if high else 'low'}, "
                              "so the block did not follow the alternating input")

    supply_fj = measures["supply_j"] / DECISIONS * 1e15
    drive_fj = measures["drive_j"] / DECISIONS * 1e15
    idle_fj = measures["idle_j"] / DECISIONS * 1e15
    if idle_fj <= 0:
        raise EnergyError(f"the unloaded driver drew {idle_fj:.4g} fJ a decision, so it did not switch")
    clock_fj = drive_fj - idle_fj
    if clock_fj <= 0:
        raise EnergyError(f"the loaded driver drew {drive_fj:.4g} fJ a decision, no more than unloaded ({idle_fj:.4g} fJ)")
    return {
        "energy_fj": supply_fj + clock_fj,
        "supply_fj": supply_fj,
        "clock_fj": clock_fj,
        "driver_idle_fj": idle_fj,
        "clock_rise_ps": measures["clk_rise"] * 1e12,
        "clock_fall_ps": measures["clk_fall"] * 1e12,
    }


def main(argv=None):
    return post.main("energy", __doc__, lambda text, supply, args: figures(text, supply), argv)


if __name__ == "__main__":
    sys.exit(main())
