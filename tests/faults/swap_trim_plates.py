# Deliberate test bug: moves one bit-2 unit of a folded trim array off the centre column
# in a copy of the built GDS. The bit-2 unit on the column in the top row and the nearest
# bit-3 unit on the plate-column side of it trade plate lines: their Via1s move onto each
# other's track and their Metal1 stubs are lengthened to reach them. The gates stay where
# they are, so the bit-2 device now sits at a bit-3 place, and the own layout check must
# see the bits moved.
"""Usage: python tests/faults/swap_trim_plates.py BUILD CELL"""

import sys

import klayout.db as db

from gds_damage import layer, nm, open_cell, save


def stubs_of(layout, top, kit, point):
    """(stub, via) shapes on the contacts of the diffusion island around `point`."""
    active = db.Region(top.shapes(layer(layout, kit, "Activ"))).merged()
    island = [polygon for polygon in active.each() if polygon.inside(point)]
    if not island:
        raise SystemExit(f"no diffusion at {point}")
    contacts = db.Region(top.shapes(layer(layout, kit, "Cont"))) & db.Region(island)
    metal1, via1 = layer(layout, kit, "Metal1"), layer(layout, kit, "Via1")
    found = []
    for contact in contacts.each():
        centre = contact.bbox().center()
        stub = [s for s in top.shapes(metal1).each() if s.bbox().contains(centre)]
        if len(stub) != 1:
            raise SystemExit(f"no single Metal1 stub on the contact at {centre}")
        via = [s for s in top.shapes(via1).each() if stub[0].bbox().contains(s.bbox().center())]
        if len(via) != 1:
            raise SystemExit(f"no single Via1 on the stub at {centre}")
        found.append((stub[0], via[0]))
    return found


def swap_trim_plates(build, name):
    layout, top, intent, kit = open_cell(build, name)
    groups = {pair["name"]: pair for pair in intent["pairs"]}
    column = groups["bit2"]["centre_x_um"]
    two = max((f for f in groups["bit2"]["fingers"] if f["x_um"] == column), key=lambda f: f["y_um"])
    # the plate tracks run from the columns on one side, so the swap stays on that side
    columns = [s.bbox().center().x for s in top.shapes(layer(layout, kit, "Metal3")).each()]
    if not columns:
        raise SystemExit(f"{name}: no plate column on Metal3")
    sense = 1 if sum(columns) / len(columns) > nm(column) else -1
    three = min((f for f in groups["bit3"]["fingers"]
                 if f["y_um"] == two["y_um"] and (f["x_um"] - column) * sense > 0),
                key=lambda f: abs(f["x_um"] - column))
    sides = [stubs_of(layout, top, kit, db.Point(nm(f["x_um"]), nm(f["y_um"]))) for f in (two, three)]
    heights = [side[0][1].bbox().center().y for side in sides]
    for side, target in zip(sides, reversed(heights)):
        for stub, via in side:
            box = via.bbox()
            moved = box.moved(0, target - box.center().y)
            via.box = moved
            reach = stub.bbox() + moved.enlarged(0, kit.nm("V1_c1"))
            stub.box = db.Box(stub.bbox().left, reach.bottom, stub.bbox().right, reach.top)
    save(layout, build, name)
    return two, three


if __name__ == "__main__":
    swap_trim_plates(sys.argv[1], sys.argv[2])
