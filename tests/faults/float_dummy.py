# Deliberate test bug: removes the contacts on the gate poly of one declared dummy
# finger in a copy of the built GDS, so the gate stays drawn but floats off its rail,
# and the own layout check must report the dummy's gate off the rail.
"""Usage: python tests/faults/float_dummy.py BUILD CELL [INDEX]"""

import sys

import klayout.db as db

from gds_damage import layer, nm, open_cell, remove_contacts, save


def float_dummy(build, name, index=0):
    layout, top, intent, kit = open_cell(build, name)
    dummy = intent["dummies"][index]
    point = db.Point(nm(dummy["x_um"]), nm(dummy["y_um"]))
    poly = db.Region(top.shapes(layer(layout, kit, "GatPoly"))).merged()
    strip = [polygon for polygon in poly.each() if polygon.inside(point)]
    if not strip:
        raise SystemExit(f"{name}: no gate poly under dummy {index} at {point}")
    if not remove_contacts(layout, top, kit, db.Region(strip)):
        raise SystemExit(f"{name}: the gate of dummy {index} holds no contact to remove")
    save(layout, build, name)
    return dummy


if __name__ == "__main__":
    float_dummy(sys.argv[1], sys.argv[2], *(int(v) for v in sys.argv[3:4]))
