"""LEF abstract of a built cell, read from its GDS with klayout.db: size, pins from the port labels, metal as obstruction."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .check import CheckError, read_gds
from .kit import KitError, load

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
SUPPLY = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def pins(layout, cell, kit):
    """Port name to [(layer, box)], from the pin shapes under each label."""
    found = {}
    for metal in METALS:
        label = layout.find_layer(*kit.layer(metal, "label"))
        pin = layout.find_layer(*kit.layer(metal, "pin"))
        if label is None:
            continue
        shapes = db.Region(cell.shapes(pin)) if pin is not None else db.Region()
        for text in cell.shapes(label).each():
            if not text.is_text():
                continue
            point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
            under = [p.bbox() for p in shapes.each() if p.bbox().contains(point)]
            if not under:
                raise LefError(f"{cell.name}: label {text.text_string} on {metal} has no pin shape under it")
            found.setdefault(text.text_string, []).extend((metal, box) for box in under)
    return found


def abstract(layout, cell, kit, directions):
    box = cell.bbox()
    if box.left < 0 or box.bottom < 0:
        raise LefError(f"{cell.name}: the layout reaches below or left of its origin, at ({box.left}, {box.bottom}) nm")
    um = lambda value: f"{value / 1000:.3f}"
    # the macro's box runs from the cell origin, so the GDS and the LEF share coordinates
    shift = lambda b: (b.left, b.bottom, b.right, b.top)
    ports = pins(layout, cell, kit)
    missing = [name for name in directions if name not in ports]
    if missing:
        raise LefError(f"{cell.name}: ports {missing} have no labelled pin")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell.name}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {um(box.right)} BY {um(box.top)} ;", "  SYMMETRY X Y ;"]
    for name in directions:
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {directions[name]} ;")
        if name in SUPPLY:
            lines.append(f"    USE {SUPPLY[name]} ;")
        lines.append("    PORT")
        for metal, pin in ports[name]:
            lines.append(f"      LAYER {metal} ;")
            lines.append("        RECT " + " ".join(um(v) for v in shift(pin)) + " ;")
        lines.append("    END")
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for metal in METALS:
        index = layout.find_layer(*kit.layer(metal))
        if index is None:
            continue
        drawn = db.Region(cell.begin_shapes_rec(index))
        if drawn.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines.append("      RECT " + " ".join(um(v) for v in shift(drawn.bbox())) + " ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def direction(port):
    if port in SUPPLY:
        return "INOUT"
    return "OUTPUT" if port in ("Q", "QB") else "INPUT"


def write(gds, out, ports, kit):
    layout, cell = read_gds(gds)
    text = abstract(layout, cell, kit, {port: direction(port) for port in ports})
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("ports", nargs="+")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        write(args.gds, args.lef, args.ports, load(args.kit))
    except (LefError, CheckError, KitError) as error:
        print(f"duclay.lef: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
