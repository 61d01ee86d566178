"""Build every catalogued cell: GDS, schematic netlist, report and intent file."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import catalog, netlist, sizing
from .kit import KitError, load
from .layout import LayoutError
from .mos import RowError
from .primitives.pair import CommonCentroidPair, PairError
from .primitives.ring import TapError
from .primitives.tied import RingedRow, TappedRow
from .sizing import SizingError


class BuildError(ValueError):
    pass


def primitive(kit, entry):
    kind = entry["kind"]
    if kind == "pair":
        return CommonCentroidPair(kit, entry["cell"], entry["width"], entry["length"], entry["fingers"])
    size = {key: entry[key] for key in ("width", "length") if key in entry}
    if kind == "taprow":
        return TappedRow(kit, entry["cell"], entry["tap"], entry["net"], **size)
    if kind == "ring":
        return RingedRow(kit, entry["cell"], entry["net"], **size)
    raise BuildError(f"{entry['cell']}: no primitive of kind '{kind}'")


def build_cell(kit, entry, out):
    cell = primitive(kit, entry)
    layout = db.Layout()
    layout.dbu = 0.001
    assembly = cell.build(layout)
    extra = {"parameters": entry}
    symmetry = cell.symmetry()
    if symmetry:
        extra["symmetry"] = symmetry
    assembly.write(out, intent=cell.intent(), extra=extra)
    netlist.write(out, entry["cell"], netlist.render(entry["cell"], cell.title, cell.ports, cell.devices()))


def build_block(kit, out):
    chosen = sizing.size(kit)
    netlist.write(out, "strongarm", netlist.render_block("strongarm", chosen))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="build folder")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--cell", action="append", help="build only these cells")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        known = [entry["cell"] for entry in catalog.PRIMITIVES] + ["strongarm"]
        unknown = sorted(set(args.cell or []) - set(known))
        if unknown:
            raise BuildError(f"no catalogued cell {', '.join(unknown)}; the catalogue holds {', '.join(known)}")
        for entry in catalog.PRIMITIVES:
            if args.cell and entry["cell"] not in args.cell:
                continue
            build_cell(kit, entry, args.out)
            print(f"built {entry['cell']}")
        if not args.cell or "strongarm" in args.cell:
            build_block(kit, args.out)
            print("built strongarm (schematic only)")
    except (KitError, RowError, PairError, TapError, LayoutError, BuildError, SizingError) as error:
        print(f"duclay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
