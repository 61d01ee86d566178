# Deliberate test bug: removes the contacts of the outer diffusion of the leftmost
# device finger in the top row of one declared pair, in a copy of the built GDS. The
# finger's source or drain then floats while its strap stays on the net, and the own
# layout check must report the finger on the wrong nets.
"""Usage: python tests/faults/float_diffusion.py BUILD CELL [PAIR]"""

import sys

import klayout.db as db

from gds_damage import layer, nm, open_cell, remove_contacts, save


def float_diffusion(build, name, pair_name=None):
    layout, top, intent, kit = open_cell(build, name)
    pairs = [p for p in intent.get("pairs", []) if pair_name in (None, p["name"])]
    fingers = [f for p in pairs[:1] for f in p.get("fingers", []) if f["device"] != "d"]
    if not fingers:
        raise SystemExit(f"{name}: no device finger in pair {pair_name or '(first)'}")
    row_y = max(f["y_um"] for f in fingers)
    finger = min((f for f in fingers if f["y_um"] == row_y), key=lambda f: f["x_um"])

    point = db.Point(nm(finger["x_um"]), nm(finger["y_um"]))
    active = db.Region(top.shapes(layer(layout, kit, "Activ")))
    poly = db.Region(top.shapes(layer(layout, kit, "GatPoly")))
    gate = [polygon.bbox() for polygon in (active & poly).merged().each() if polygon.inside(point)]
    if not gate:
        raise SystemExit(f"{name}: no gate at {point}")
    outside = db.Point(gate[0].left - kit.grid, gate[0].center().y)
    diffusion = [polygon for polygon in (active - poly).merged().each() if polygon.inside(outside)]
    if not diffusion or not remove_contacts(layout, top, kit, db.Region(diffusion)):
        raise SystemExit(f"{name}: no contacted diffusion left of the finger at {point}")
    save(layout, build, name)
    return finger


if __name__ == "__main__":
    float_diffusion(*sys.argv[1:4])
