"""Build every catalogued cell: GDS, schematic netlist, report and intent file."""

import argparse
import difflib
import json
import sys
from dataclasses import asdict
from pathlib import Path

import klayout.db as db

from . import catalog, check, lef, netlist, sizing
from .kit import KitError, load
from .layout import LayoutError
from .mos import RowError
from .primitives.mirror import CurrentMirror, MirrorError
from .primitives.pair import CommonCentroidPair, PairError
from .primitives.ring import TapError
from .primitives.tied import RingedRow, TappedRow
from .primitives.xcpair import CrossCoupledError, CrossCoupledPair
from .blocks.core import CoreError, StrongArmCore
from .blocks.strongarm import BlockError, StrongArmBlock
from .primitives.logic import LogicError, SRLatch, TrimDrivers
from .primitives.folded import FoldedTrimArray
from .primitives.trim import TrimError
from .sizing import SizingError


class BuildError(ValueError):
    pass


# Keys of a catalogue entry besides cell and kind, by kind: (required, optional)
KEYS = {
    "pair": (("width", "length", "fingers"), ()),
    "core": ((), ("target",)),
    "trim": (("node", "plates", "half", "quarter"), ("unit", "fine", "rows", "side")),
    "latch": ((), ()),
    "drivers": ((), ()),
    "xcpair": (("device", "width", "length", "fingers"), ()),
    "mirror": (("width", "length", "reference", "output"), ()),
    "taprow": (("tap", "net"), ("width", "length")),
    "ring": (("net",), ("tap", "width", "length")),
}


def cell_name(entry):
    if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
        raise BuildError(f"catalogue entry {entry!r} has no cell name")
    return entry["cell"]


def check_entry(entry):
    """Refuse a catalogue entry of an unknown kind, or with a key missing or one its kind does not take."""
    name = cell_name(entry)
    if "kind" not in entry:
        raise BuildError(f"{name}: the entry has no kind; the kinds are {', '.join(KEYS)}")
    kind = entry["kind"]
    if not isinstance(kind, str) or kind not in KEYS:
        raise BuildError(f"{name}: no primitive of kind {kind!r}; the kinds are {', '.join(KEYS)}")
    required, optional = KEYS[kind]
    takes = ", ".join(required + optional) or "no keys besides cell and kind"
    missing = [key for key in required if key not in entry]
    if missing:
        raise BuildError(f"{name}: the {kind} entry has no {', '.join(missing)}; a {kind} takes {takes}")
    known = ("cell", "kind") + required + optional
    for key in entry:
        if key not in known:
            close = difflib.get_close_matches(str(key), known, n=1)
            hint = f" (did you mean '{close[0]}'?)" if close else ""
            raise BuildError(f"{name}: the {kind} entry has an unknown key '{key}'{hint}; a {kind} takes {takes}")


def primitive(kit, entry):
    check_entry(entry)
    kind = entry["kind"]
    if kind == "pair":
        return CommonCentroidPair(kit, entry["cell"], entry["width"], entry["length"], entry["fingers"])
    if kind == "core":
        target = sizing.target_from(entry.get("target", {}), entry["cell"])
        return StrongArmCore(kit, entry["cell"], sizing.size(kit, target))
    if kind == "trim":
        if "unit" in entry and "fine" in entry:
            unit, fine = entry["unit"], entry["fine"]
        else:
            chosen = sizing.size(kit)
            unit = entry.get("unit", (chosen.unit.width, chosen.unit.length))
            fine = entry.get("fine", (chosen.fine.width, chosen.fine.length))
        return FoldedTrimArray(kit, entry["cell"], unit, fine, rows=entry.get("rows", 5),
                               node=entry["node"], plates=entry["plates"], half=entry["half"],
                               quarter=entry["quarter"], side=entry.get("side", "right"))
    if kind == "latch":
        return SRLatch(kit, entry["cell"], sizing.size(kit))
    if kind == "drivers":
        return TrimDrivers(kit, entry["cell"], sizing.size(kit))
    if kind == "xcpair":
        return CrossCoupledPair(kit, entry["cell"], entry["device"], entry["width"], entry["length"], entry["fingers"])
    if kind == "mirror":
        return CurrentMirror(kit, entry["cell"], entry["width"], entry["length"], entry["reference"],
                             entry["output"])
    size = {key: entry[key] for key in ("width", "length") if key in entry}
    if kind == "taprow":
        return TappedRow(kit, entry["cell"], entry["tap"], entry["net"], **size)
    if kind == "ring":
        return RingedRow(kit, entry["cell"], entry["net"], tap=entry.get("tap", "ptap"), **size)
    raise BuildError(f"{entry['cell']}: no primitive of kind '{kind}'")


def build_cell(kit, entry, out):
    write_cell(kit, primitive(kit, entry), entry["cell"], out, entry)


def write_cell(kit, cell, name, out, entry):
    layout = db.Layout()
    layout.dbu = 0.001
    assembly = cell.build(layout)
    extra = {"parameters": entry}
    symmetry = cell.symmetry()
    if symmetry:
        extra["symmetry"] = symmetry
    intent = cell.intent()
    gds = assembly.write(out, intent=intent, extra=extra)
    if intent.get("twins"):
        # twin nets measured on the GDS just written, for the report
        layout, top = check.read_gds(gds)
        geometry = check.net_geometry(layout, top, kit, intent.get("probes"))
        extra["twins"] = check.twin_table(geometry, intent["twins"])
        extra["twin_differences"] = check.twin_differences(geometry, intent["twins"])
        assembly.write(out, intent=intent, extra=extra)
    if hasattr(cell, "netlist"):
        text = cell.netlist()
    else:
        text = netlist.render(name, cell.title, cell.ports, cell.devices())
    netlist.write(out, name, text)


def sizing_report(chosen):
    """Device sizes and the estimates of duclay.sizing, as JSON and a short Markdown table."""
    devices = {name: asdict(device) for name, device in chosen.devices().items()}
    report = {"cell": "strongarm", "generated": "by python -m duclay.build from duclay.sizing",
              "devices": devices, "estimates": chosen.notes}
    lines = ["# strongarm sizing", "", "Generated by `python -m duclay.build` from `duclay.sizing`.", "",
             "| Device | Model | W (um) | L (um) | Fingers |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {device['model']} | {device['width']:g} | {device['length']:g} | {device['fingers']} |"
              for name, device in devices.items()]
    lines += ["", "| Estimate | Value |", "|---|---|"]
    for name, value in chosen.notes.items():
        if isinstance(value, dict):
            value = ", ".join(f"{key} {number:.3g}" for key, number in value.items())
        elif isinstance(value, list):
            value = "; ".join(value) or "none"
        elif isinstance(value, float):
            value = f"{value:.4g}"
        lines.append(f"| {name} | {value} |")
    return report, "\n".join(lines) + "\n"


def build_block(kit, out, chosen, block):
    """The block drawn at the sizing `chosen`, with its netlists, LEF and sizing report."""
    write_cell(kit, block, "strongarm", out, {"cell": "strongarm", "kind": "block"})
    # The benches simulate the schematic without the rows' dummies, as before the block
    # was drawn; LVS holds the layout to the one with them (design review finding A4).
    netlist.write(out, "strongarm", netlist.render_block("strongarm", chosen))
    netlist.write(out, "strongarm_layout", block.netlist())
    lef.write(Path(out) / "gds" / "strongarm.gds", Path(out) / "lef" / "strongarm.lef", netlist.BLOCK_PORTS, kit)
    report, table = sizing_report(chosen)
    folder = Path(out) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "strongarm_sizing.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "strongarm_sizing.md").write_text(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="build folder")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--cell", action="append", help="build only these cells")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        known = [cell_name(entry) for entry in catalog.PRIMITIVES] + ["strongarm"]
        unknown = sorted(set(args.cell or []) - set(known))
        if unknown:
            raise BuildError(f"no catalogued cell {', '.join(unknown)}; the catalogue holds {', '.join(known)}")
        # every selected cell, and the block with its sizing, is made before anything is
        # written, so that one bad entry leaves the build folder as it was
        selected = [entry for entry in catalog.PRIMITIVES if not args.cell or entry["cell"] in args.cell]
        cells = [(entry, primitive(kit, entry)) for entry in selected]
        block = None
        if not args.cell or "strongarm" in args.cell:
            chosen = sizing.size(kit)
            block = (chosen, StrongArmBlock(kit, "strongarm", chosen))
        for entry, cell in cells:
            write_cell(kit, cell, entry["cell"], args.out, entry)
            print(f"built {entry['cell']}")
        if block:
            build_block(kit, args.out, *block)
            print("built strongarm")
    except (KitError, RowError, PairError, MirrorError, TapError, LayoutError, BuildError, SizingError,
            CrossCoupledError, CoreError, TrimError, LogicError,
            BlockError, check.CheckError, lef.LefError) as error:
        print(f"duclay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
