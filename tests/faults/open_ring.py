# Deliberate test bug: cuts a slot through the left side of the first declared guard
# ring of a copy of the built GDS, so the own layout check must report the ring open.
"""Usage: python tests/faults/open_ring.py BUILD CELL [WIDTH_NM]"""

import sys

import klayout.db as db

from gds_damage import cut, nm, open_cell, save


def open_ring(build, name, width=500):
    layout, top, intent, kit = open_cell(build, name)
    ring = intent["rings"][0]
    outer, inner = ring["outer_um"], ring["inner_um"]
    if isinstance(outer[0], list):
        # a polygon outline: the middle of its leftmost side
        left = min(nm(x) for x, _ in outer)
        ys = [nm(y) for x, y in outer if nm(x) == left]
        bottom, top_edge = min(ys), max(ys)
        inner_left = min(nm(x) for x, _ in inner)
    else:
        left, bottom, _, top_edge = (nm(v) for v in outer)
        inner_left = nm(inner[0])
    middle = (bottom + top_edge) // 2 // kit.grid * kit.grid
    slot = db.Box(left - 1000, middle, inner_left + 1, middle + width)
    cut(layout, top, kit, ["Activ", "Metal1", "Cont", "pSD"], slot)
    save(layout, build, name)
    return slot


if __name__ == "__main__":
    open_ring(sys.argv[1], sys.argv[2], *(int(v) for v in sys.argv[3:4]))
