# Deliberate test bug: swaps two neighbouring fingers of the input pair in a copy of the
# built GDS by exchanging their gate and drain connections, so the own layout check
# must report the pattern broken.
"""Usage: python tests/faults/swap_fingers.py BUILD CELL [PAIR]"""

import sys

import klayout.db as db

from gds_damage import layer, nm, open_cell, save


def via_above(top, via, x, y, sense, grid):
    """The Via1 in the column at x nearest above (sense 1) or below (sense -1) y."""
    found = [shape for shape in top.shapes(via).each()
             if abs(shape.bbox().center().x - x) <= grid and (shape.bbox().center().y - y) * sense > 0]
    if not found:
        raise SystemExit(f"no Via1 in the column at {x} nm")
    return found


def swap_fingers(build, name, pair_name="input_pair"):
    layout, top, intent, kit = open_cell(build, name)
    pair = next(p for p in intent["pairs"] if p["name"] == pair_name)
    fingers = [f for f in pair["fingers"] if f["device"] != "d"]
    row_y = max(f["y_um"] for f in fingers)
    row = sorted((f for f in fingers if f["y_um"] == row_y), key=lambda f: f["x_um"])
    a, b = next((first, second) for first, second in zip(row, row[1:])
                if first["device"] == "A" and second["device"] == "B")
    xa, xb, y = nm(a["x_um"]), nm(b["x_um"]), nm(row_y)
    half = (xb - xa) // 2
    via, metal1 = layer(layout, kit, "Via1"), layer(layout, kit, "Metal1")

    # gate vias sit above the row, the drain straps' vias on the tracks over the active area
    def column(x, gates):
        shapes = via_above(top, via, x, y, 1, kit.grid) if gates else \
            [s for s in top.shapes(via).each() if abs(s.bbox().center().x - x) <= kit.grid
             and abs(s.bbox().center().y - y) < 2000]
        return min(shapes, key=lambda s: abs(s.bbox().center().y - y))

    pairs = [(column(xa, True), column(xb, True)), (column(xa - half, False), column(xb + half, False))]
    for first, second in pairs:
        one, two = first.bbox(), second.bbox()
        dy = two.center().y - one.center().y
        first.box = one.moved(0, dy)
        second.box = two.moved(0, -dy)
        for box, moved in ((one, one.moved(0, dy)), (two, two.moved(0, -dy))):
            reach = box + moved
            top.shapes(metal1).insert(db.Box(reach.left - 10, reach.bottom - 50, reach.right + 10, reach.top + 50))
    save(layout, build, name)
    return xa, xb


if __name__ == "__main__":
    swap_fingers(*sys.argv[1:4])
