#!/usr/bin/env python3
"""Schematics, and with --layout block layouts, of the trim-closure candidates, each a set of sizing targets."""

import argparse
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from duclay import build, netlist, sizing  # noqa: E402
from duclay.blocks.strongarm import StrongArmBlock  # noqa: E402
from duclay.kit import load  # noqa: E402

# The sizing the study started from, written out so that the candidates keep their
# sizes when the defaults of duclay.sizing move.
STARTING = dict(tail_width=16.0, offset_sigma_mv=6.5, pair_finger_width=1.0, unit_width=0.3, unit_length=0.3,
                fine_length=0.19, latch_n_width=2.0, latch_p_width=2.0, precharge_out_width=1.0,
                precharge_int_width=1.0, driver_width=0.4, isolate_n_width=0.5, isolate_p_width=1.0,
                nor_n_width=1.0, nor_p_width=2.0, buffer_n_width=1.0, buffer_p_width=2.0, wiring_node_ff=0.0,
                wiring_output_ff=0.0, wiring_clock_ff=0.0)
# The input pair is now drawn in groups of 8 fingers (two-finger units, ABBA over BAAB)
# where the study's runs had groups of 4. A 4 mV target at 1 um fingers would round up to
# 24 um instead of 20 um, so those candidates take 1.25 um fingers, which gives the 20 um
# they were run with.
PAIR16 = dict(offset_sigma_mv=4.0, pair_finger_width=1.25)


def candidate(**changes):
    """The targets of a candidate: the starting sizing with `changes`."""
    return STARTING | changes


# the three sizings probed for the architecture, then our own
SETTINGS = {
    "probe_tail4": candidate(tail_width=4.0, unit_width=0.5, unit_length=0.13, fine_length=0.13),
    "probe_tail8": candidate(tail_width=8.0),
    "probe_tail16": candidate(),
    "pair16": candidate(**PAIR16),
    "pair16_tail8": candidate(tail_width=8.0, **PAIR16),
    "small_unit": candidate(tail_width=8.0, unit_length=0.25, latch_n_width=1.0, latch_p_width=1.0,
                            precharge_out_width=0.5),

    # Units at the kit's smallest width of 0.15 um. Overlap and fringe, which never switch,
    # scale with the width, so the contrast rises for the same channel area.
    "narrow_unit": candidate(unit_width=0.15, unit_length=0.45, fine_length=0.26),
    "narrow_unit_tail8": candidate(tail_width=8.0, unit_width=0.15, unit_length=0.4, fine_length=0.24,
                                   precharge_out_width=0.5, precharge_int_width=0.5),
    "narrow_unit_lean": candidate(tail_width=8.0, unit_width=0.15, unit_length=0.4, fine_length=0.24,
                                  latch_n_width=1.5, latch_p_width=1.5, precharge_out_width=0.5,
                                  precharge_int_width=0.5),
    "narrow_unit_pair16": candidate(**PAIR16, unit_width=0.15, unit_length=0.6, fine_length=0.33,
                                    latch_n_width=4.0, latch_p_width=4.0, precharge_out_width=0.5),

    # On the extracted block (with --layout). The first is the sizing of the block when
    # signoff/strongarm.toml first judged its layout; the others add drive against the
    # wiring, which does not grow with the devices.
    "extracted_base": candidate(tail_width=8.0, unit_width=0.15, unit_length=0.4, fine_length=0.24,
                                latch_n_width=1.5, latch_p_width=1.5),
    "extracted_tail16": candidate(unit_width=0.15, unit_length=0.4, fine_length=0.24,
                                  latch_n_width=1.5, latch_p_width=1.5),
    "extracted_latch3": candidate(tail_width=8.0, unit_width=0.15, unit_length=0.4, fine_length=0.24,
                                  latch_n_width=3.0, latch_p_width=3.0),
    "extracted_tail16_latch3": candidate(unit_width=0.15, unit_length=0.4, fine_length=0.24,
                                         latch_n_width=3.0, latch_p_width=3.0),
    "extracted_pair16_tail16_latch3": candidate(**PAIR16, unit_width=0.15, unit_length=0.4,
                                                fine_length=0.24, latch_n_width=3.0, latch_p_width=3.0),
    "extracted_pair16_tail32_latch3": candidate(**PAIR16, tail_width=32.0, unit_width=0.15,
                                                unit_length=0.4, fine_length=0.24, latch_n_width=3.0,
                                                latch_p_width=3.0),
}

# Sizings against the capacitance budget (the architecture's probe sizing first). Each
# carries the budget's wiring as targets, so the estimates of duclay.sizing and the
# capacitors on its study schematic come from the same figures.
BUDGET_WIRING = dict(wiring_node_ff=4.0, wiring_output_ff=2.5, wiring_clock_ff=5.0)
# pair_finger_width: 8 fingers of 0.75 um, the 6 um of the architecture's probe
LEAN = dict(offset_sigma_mv=7.5, pair_finger_width=0.75, tail_width=8.0, unit_width=0.15, unit_length=0.45,
            fine_length=0.26, latch_n_width=1.0, latch_p_width=1.0, precharge_out_width=0.5,
            precharge_int_width=0.5, driver_width=0.4, isolate_n_width=0.15, isolate_p_width=0.3,
            nor_n_width=0.15, nor_p_width=0.3, buffer_n_width=0.5, buffer_p_width=1.0) | BUDGET_WIRING
# 4.48 um in 8 fingers of 0.56 um; the runs of the study were made with 4 fingers of
# 1.125 um (4.5 um), which the groups of 8 fingers would put off the grid
PAIR_4U5 = dict(offset_sigma_mv=8.6, pair_finger_width=0.56)
SETTINGS |= {
    "budget_probe": dict(LEAN),
    "budget_pair45_unit40": LEAN | PAIR_4U5 | dict(unit_length=0.40, fine_length=0.24),
    "budget_tail6_pair45_unit42": LEAN | PAIR_4U5 | dict(tail_width=6.0, unit_length=0.42, fine_length=0.25),
    "budget_pair45_unit40_logic": LEAN | PAIR_4U5 | dict(unit_length=0.40, fine_length=0.24, precharge_out_width=0.4,
                                                         buffer_n_width=0.3, buffer_p_width=0.6),

    # Resolution at ss_cold only. Q falls only once the second NOR has pulled its output
    # up through two pmos in series, one gate more than Q rising, so most of these widen
    # the NOR and isolating pull-ups.
    "budget_probe_nor6": LEAN | dict(nor_p_width=0.6),
    "budget_probe_nor6_iso6": LEAN | dict(nor_p_width=0.6, isolate_p_width=0.6),
    "budget_probe_logic2": LEAN | dict(nor_n_width=0.3, nor_p_width=0.6, isolate_n_width=0.3, isolate_p_width=0.6),
    "budget_probe_latch15": LEAN | dict(latch_n_width=1.5, latch_p_width=1.5),
    "budget_tail6_pair45_unit42_nor6": LEAN | PAIR_4U5 | dict(tail_width=6.0, unit_length=0.42, fine_length=0.25,
                                                              nor_p_width=0.6),
}

# The energy that budget_tail6_pair45_unit42 leaves under the budget, spent on the
# latch path: wider NOR and isolating pull-ups for Q falling, wider cross-coupled pairs
# for regeneration, paid for by narrower precharge devices and output inverters
TAIL6 = LEAN | PAIR_4U5 | dict(tail_width=6.0, unit_length=0.42, fine_length=0.25, nor_p_width=0.6,
                               isolate_p_width=0.6)
SETTINGS |= {
    "budget_tail6_nor6_iso6": dict(TAIL6),
    "budget_tail6_latch12_logic": TAIL6 | dict(latch_n_width=1.2, latch_p_width=1.2, precharge_out_width=0.4,
                                               precharge_int_width=0.4),
    "budget_tail6_latch15_logic": TAIL6 | dict(latch_n_width=1.5, latch_p_width=1.5, precharge_out_width=0.4,
                                               precharge_int_width=0.4, buffer_n_width=0.3, buffer_p_width=0.6),

    # INTP and INTQ keep their 0.5 um precharge devices, because with 0.4 um on all four
    # nodes the trip point at ss_hot depended on the last decision. Smaller output
    # inverters load LQ and LQB less.
    "budget_tail6_latch12_buffer3": TAIL6 | dict(latch_n_width=1.2, latch_p_width=1.2, precharge_out_width=0.4,
                                                 buffer_n_width=0.3, buffer_p_width=0.6),
    "budget_tail6_latch12_nor9": TAIL6 | dict(isolate_p_width=0.3, nor_p_width=0.9, latch_n_width=1.2,
                                              latch_p_width=1.2, precharge_out_width=0.4, buffer_n_width=0.2,
                                              buffer_p_width=0.4),
    "budget_tail6_latch12_nor9_iso6": TAIL6 | dict(nor_p_width=0.9, latch_n_width=1.2, latch_p_width=1.2,
                                                   precharge_out_width=0.4, buffer_n_width=0.2, buffer_p_width=0.4),

    # what budget_tail6_latch12_buffer3 leaves under the budget, spent on regeneration
    # and integration
    "budget_tail6_latch15p_buffer3": TAIL6 | dict(latch_n_width=1.2, latch_p_width=1.5, precharge_out_width=0.4,
                                                  buffer_n_width=0.3, buffer_p_width=0.6),
    "budget_tail6_latch15_buffer3": TAIL6 | dict(latch_n_width=1.5, latch_p_width=1.5, precharge_out_width=0.4,
                                                 buffer_n_width=0.3, buffer_p_width=0.6),
    "budget_tail72_latch12_buffer3": TAIL6 | dict(tail_width=7.2, latch_n_width=1.2, latch_p_width=1.2,
                                                  precharge_out_width=0.4, buffer_n_width=0.3, buffer_p_width=0.6),
}

# the block's own sizing, the defaults of duclay.sizing (budget_tail6_latch12_buffer3
# with the input pair in groups of 8 fingers), to run it again as the block draws it
SETTINGS["budget_block"] = asdict(sizing.Target())
# budget_block with the precharge devices of budget_tail6_latch12_buffer3, as the block
# was first drawn, and with the wider ones it has now, against the trip point's memory of
# the last decision at ss_hot on the extracted compact block
SETTINGS["budget_block_narrow_precharge"] = asdict(sizing.Target()) | dict(precharge_out_width=0.4,
                                                                          precharge_int_width=0.5)
SETTINGS["budget_block_precharge"] = asdict(sizing.Target()) | dict(precharge_out_width=0.6, precharge_int_width=0.75)
WIRED = {name for name in SETTINGS if name.startswith("budget_")}
# The study ran with the NOR latch and output inverters that the block had then, and the
# settings above keep their widths as they were run. That latch is gone, so a candidate
# now builds with the block's present SR latch, and a rerun differs from the study's
# figures in the latch path.
FORMER_LATCH = ("nor_n_width", "nor_p_width", "buffer_n_width", "buffer_p_width")


def present(targets):
    """`targets` without the widths of the former latch."""
    return {key: value for key, value in targets.items() if key not in FORMER_LATCH}


CANDIDATES = {name: sizing.target_from(present(targets), f"candidate {name}") for name, targets in SETTINGS.items()}


def wiring(target):
    """{net: fF} of the budget nets from a target's wiring fields."""
    return {"INTP": target.wiring_node_ff, "INTQ": target.wiring_node_ff, "OUTP": target.wiring_output_ff,
            "OUTN": target.wiring_output_ff, "CLK": target.wiring_clock_ff}


def with_wiring(text, nets=None):
    """The block schematic with a capacitor to VSS on each budget net, inside the subcircuit.

    Without nets, the budget's own wiring.
    """
    nets = wiring(sizing.Target(**BUDGET_WIRING)) if nets is None else nets
    if text.count(".ends strongarm") != 1:
        raise ValueError("the schematic holds no single .ends strongarm")
    lines = ["* budget wiring, study schematic only"]
    lines += [f"Cwire_{net} {net} VSS {value:g}f" for net, value in nets.items() if value > 0]
    return text.replace(".ends strongarm", "\n".join(lines) + "\n.ends strongarm")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="candidates to write (default: all)")
    parser.add_argument("--layout", action="store_true",
                        help="also draw each candidate's block into build/study/layout/NAME, for "
                             "benches/study/layout_candidate.toml")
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
        text = netlist.render_block("strongarm", block)
        target.write_text(with_wiring(text, wiring(block.target)) if name in WIRED else text)
        print(f"wrote {target}: pair {block.pair.width:g} um, tail 2 x {block.tail.width:g} um, "
              f"unit {block.unit.width:g} x {block.unit.length:g} um")
        if args.layout:
            out = Path("build/study/layout") / name
            drawn = StrongArmBlock(kit, "strongarm", block)
            build.write_cell(kit, drawn, "strongarm", out, {"cell": "strongarm", "kind": "block", "candidate": name})
            netlist.write(out, "strongarm_layout", drawn.netlist())
            print(f"drew {out}/gds/strongarm.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
