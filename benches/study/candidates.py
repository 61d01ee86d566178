#!/usr/bin/env python3
"""Schematics of the trim-closure candidates, each a set of sizing targets."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from duclay import netlist, sizing  # noqa: E402
from duclay.kit import load  # noqa: E402

# the three sizings probed for the architecture, then our own
CANDIDATES = {
    "probe_tail4": sizing.Target(tail_width=4.0, unit_width=0.5, unit_length=0.13, fine_length=0.13),
    "probe_tail8": sizing.Target(tail_width=8.0),
    "probe_tail16": sizing.Target(tail_width=16.0),
    "pair16": sizing.Target(tail_width=16.0, offset_sigma_mv=4.0),
    "pair16_tail8": sizing.Target(tail_width=8.0, offset_sigma_mv=4.0),
    "small_unit": sizing.Target(tail_width=8.0, unit_length=0.25, latch_n_width=1.0, latch_p_width=1.0,
                                precharge_out_width=0.5),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="candidates to write (default: all)")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.names) - set(CANDIDATES))
    if unknown:
        print(f"candidates: no candidate {', '.join(unknown)}; there are {', '.join(CANDIDATES)}", file=sys.stderr)
        return 2
    kit = load()
    for name in args.names or CANDIDATES:
        block = sizing.size(kit, CANDIDATES[name])
        target = Path("build/study/candidates") / name / "strongarm.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(netlist.render_block("strongarm", block))
        print(f"wrote {target}: pair {block.pair.width:g} um, tail 2 x {block.tail.width:g} um, "
              f"unit {block.unit.width:g} x {block.unit.length:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
