#!/usr/bin/env python3
"""Energy per decision from the supply and clock-driver integrals of benches/energy.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

DECISIONS = 16
# a read within this fraction of the supply from a rail counts as a decision
RAIL_FRACTION = 0.1
NAMES = ("supply_j", "drive_j", "idle_j", "clk_rise", "clk_fall")


class EnergyError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise EnergyError(f"cannot read {text!r} for {what}") from None
    if not math.isfinite(value):
        raise EnergyError(f"{what} is {text}, not a finite number")
    return value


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=Path, help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        log = args.log or Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        supply = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        result = figures(log.read_text(errors="replace"), supply)
    except KeyError as error:
        print(f"energy: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (OSError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
