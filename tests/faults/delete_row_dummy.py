# Deliberate test bug: deletes the gate of one row-end dummy of a folded trim array in a
# copy of the built GDS, by default the right-hand dummy of the middle row. Its poly is cut
# over the diffusion only, so the own layout check must report that dummy missing.
"""Usage: python tests/faults/delete_row_dummy.py BUILD CELL [ROW] [INDEX]"""

import sys

import klayout.db as db

from gds_damage import cut, layer, nm, open_cell, save


def delete_row_dummy(build, name, row=None, index=1):
    layout, top, intent, kit = open_cell(build, name)
    rows = sorted({dummy["row"] for dummy in intent["dummies"]}, key=lambda name: int(name.removeprefix("row")))
    row = row if row is not None else rows[len(rows) // 2]
    chosen = [d for d in intent["dummies"] if d["row"] == row and d["index"] == int(index)]
    if not chosen:
        raise SystemExit(f"{name}: no dummy {index} in {row}")
    point = db.Point(nm(chosen[0]["x_um"]), nm(chosen[0]["y_um"]))
    gates = (db.Region(top.shapes(layer(layout, kit, "GatPoly"))) & db.Region(top.shapes(layer(layout, kit, "Activ"))))
    gate = [polygon.bbox() for polygon in gates.merged().each() if polygon.inside(point)]
    if not gate:
        raise SystemExit(f"{name}: no gate under dummy {index} of {row} at {point}")
    cut(layout, top, kit, ["GatPoly"], gate[0])
    save(layout, build, name)
    return chosen[0]


if __name__ == "__main__":
    delete_row_dummy(*sys.argv[1:5])
