# Deliberate test bug: deletes the gate of one declared dummy finger from a copy of
# the built GDS, so the own layout check must report the dummy missing.
"""Usage: python tests/faults/delete_dummy.py BUILD CELL"""

import sys

import klayout.db as db

from gds_damage import cut, layer, nm, open_cell, save


def delete_dummy(build, name):
    layout, top, intent, kit = open_cell(build, name)
    dummy = intent["dummies"][0]
    x, y = nm(dummy["x_um"]), nm(dummy["y_um"])
    poly = layer(layout, kit, "GatPoly")
    strip = [shape.bbox() for shape in top.shapes(poly).each() if shape.bbox().contains(db.Point(x, y))]
    if not strip:
        raise SystemExit(f"no gate poly at ({x}, {y}) nm to delete")
    for box in strip:
        cut(layout, top, kit, ["GatPoly"], box)
    save(layout, build, name)
    return dummy


if __name__ == "__main__":
    delete_dummy(sys.argv[1], sys.argv[2])
