"""Build every catalogued cell: GDS, schematic netlist, report and intent file."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from . import catalog, netlist
from .kit import KitError, load
from .layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError
from .mos import Row, RowError
from .primitives.pair import PORTS as PAIR_PORTS
from .primitives.pair import CommonCentroidPair, PairError
from .primitives.ring import TapError, TapRow, keepout, ring_inner, ring_lines, substrate_ring


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def build_pair(kit, entry, out):
    pair = CommonCentroidPair(kit, entry["cell"], entry["width"], entry["length"], entry["fingers"])
    layout = new_layout()
    assembly = pair.build(layout)
    assembly.write(out, intent=pair.intent(), extra={"symmetry": pair.symmetry(),
                                                     "parameters": entry})
    title = (f"common-centroid nmos pair, {entry['fingers']} fingers of {entry['width']} um "
             f"by {entry['length']} um per device")
    netlist.write(out, entry["cell"], netlist.render(entry["cell"], title, PAIR_PORTS, pair.devices()))


DEVICE_PORTS = ["D", "G", "S"]


def _test_row(kit, entry, kind, off_net):
    """The device a tap ties: one row of two fingers between single dummies."""
    devices = {"A": ("G", "S", "D")}
    return Row(kit, kind, entry.get("width", 1.0), entry.get("length", 0.13), "dAAd", devices,
               off_net=off_net, end_dummies=1)


def _row_index(grid, y, cell):
    n = grid.mn[np.array([int(grid[[0, 0]][0]), y])][1]
    if n is None:
        raise LayoutError(f"{cell}: y = {y} nm is off the {grid.name} grid")
    return int(n)


def _label_tracks(assembly, instance, nets):
    for pin in instance.pins.values():
        if pin.netname in nets:
            (x0, y0), (x1, y1) = pin.bbox.tolist()
            half = (y1 - y0) // 2
            assembly.label(pin.netname, "Metal2", db.Box(x0, y0, x0 + 2 * half, y1))
            nets = [n for n in nets if n != pin.netname]


def build_taprow(kit, entry, out):
    """A tap row with the device row whose body it ties, so that LVS sees the tie."""
    layout = new_layout()
    kind = "nmos" if entry["tap"] == "ptap" else "pmos"
    row = _test_row(kit, entry, kind, entry["net"])
    row_cell = row.draw(layout, f"{entry['cell']}_devices")
    assembly = Assembly(kit, layout, entry["cell"])
    assembly.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
    grids = assembly.grids
    pitches = row.cell_width // grids.poly_pitch + 2
    taps = TapRow(kit, entry["tap"], pitches, entry["net"])
    taps.draw(layout, f"{entry['cell']}_strip", grids.poly_pitch, grids.row_pitch)
    assembly.note(taps.cell.name, KLAYOUT, "tap diffusion, implant and contacts drawn as one strip")
    assembly.place(taps.template, "strip", [0, 0], reason="tap strip on the placement grid")
    devices = CellTemplate(row_cell, row.bbox, row.tracks)
    placed = assembly.place(devices, "devices", [0, taps.bbox.height() // grids.row_pitch],
                            reason="device row above the tap strip")

    # dummy gates down to the strip, right of the device row
    m12 = grids.routing["m1m2"]
    metal1 = grids.metal["Metal1"]
    metal1_right = max(box.right for _, box in row.straps + row.stubs)
    x = metal1_right + metal1.space + metal1.width // 2
    origin = int(m12[[0, 0]][0])
    column = -(-(x - origin) // metal1.pitch)
    off = [p for p in placed.pins.values() if p.netname == entry["net"]][0]
    off_row = _row_index(m12, int(off.center[1]), entry["cell"])
    tap_row = _row_index(m12, taps.active.center().y, entry["cell"])
    assembly.route("m1m2", [[column, tap_row], [column, off_row]])
    assembly.via("m1m2", [column, off_row])
    track_end = off.bbox.tolist()[1][0]
    first = int(np.floor((track_end - m12[[0, 0]][0]) / metal1.pitch))
    assembly.route("m1m2", [[first, off_row], [column, off_row]])
    assembly.note("dummy gate strap", LAYGO2, "Metal1 and Metal2 on the Metal1/Metal2 grid")

    if kind == "pmos":
        assembly.shape("NWell", db.Box(0, taps.active.center().y, taps.bbox.width(),
                                       taps.bbox.height() + row.plan["active"][1] + kit.nm("NW_c")))
        assembly.note("n-well fill", KLAYOUT, "one well under the strip and the device row")

    active = taps.active
    assembly.label(entry["net"], "Metal1", db.Box(active.left, active.bottom, active.left + active.height(), active.top))
    _label_tracks(assembly, placed, DEVICE_PORTS)
    intent = {"cell": entry["cell"], "taps": [{"kind": entry["tap"], "net": entry["net"]}],
              "dummies": [{"row": "devices", "index": f.index, "x_um": f.x / 1000.0, "gate": entry["net"]}
                          for f in row.dummies]}
    assembly.write(out, intent=intent, extra={"parameters": entry})
    title = f"{entry['tap']} tap row of {pitches} placement pitches with the {kind} row it ties"
    netlist.write(out, entry["cell"], netlist.render(entry["cell"], title, DEVICE_PORTS + [entry["net"]],
                                                     row.instances()))


def build_ring(kit, entry, out):
    """A substrate ring around an nmos row whose body it ties."""
    layout = new_layout()
    row = _test_row(kit, entry, "nmos", entry["net"])
    row_cell = row.draw(layout, f"{entry['cell']}_devices")
    assembly = Assembly(kit, layout, entry["cell"])
    assembly.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
    grids = assembly.grids
    devices = CellTemplate(row_cell, row.bbox, row.tracks)
    placed = assembly.place(devices, "devices", [0, 0], reason="device row inside the ring")

    m12 = grids.routing["m1m2"]
    metal1 = grids.metal["Metal1"]
    assembly.flush()
    keep = keepout(kit, layout, assembly.cell)
    lines = ring_lines(kit, keep, metal1.pitch, grids.row_pitch, x_origin=int(m12[[0, 0]][0]))
    ring_x = lines[0]
    column = int(m12.mn[np.array([ring_x, int(m12[[0, 0]][1])])][0])
    inner = ring_inner(kit, lines)
    ring = substrate_ring(kit, layout, assembly.cell, inner)
    assembly.note("substrate ring", KLAYOUT, "a closed loop is not a laygo2 object")

    off = [p for p in placed.pins.values() if p.netname == entry["net"]][0]
    off_y = int(off.center[1])
    start = [column, int(m12.mn[np.array([ring_x, off_y])][1])]
    track_start = off.bbox.tolist()[0][0]
    steps = -(-(track_start - ring_x) // metal1.pitch)
    assembly.route("m1m2", [start, [start[0] + steps, start[1]]])
    assembly.via("m1m2", start)
    assembly.note("dummy gate strap", LAYGO2, "Metal2 from the dummy gate track to the ring")

    side = ring["sides"][2]
    centre = side.center()
    assembly.label(entry["net"], "Metal1", db.Box(side.left, centre.y - 150, side.right, centre.y + 150))
    _label_tracks(assembly, placed, DEVICE_PORTS)
    um = lambda box: [round(v / 1000.0, 4) for v in (box.left, box.bottom, box.right, box.top)]
    intent = {"cell": entry["cell"], "rings": [{"kind": "substrate", "net": entry["net"],
                                                "outer_um": um(ring["outer"]), "inner_um": um(ring["inner"])}],
              "dummies": [{"row": "devices", "index": f.index, "x_um": f.x / 1000.0, "gate": entry["net"]}
                          for f in row.dummies]}
    assembly.write(out, intent=intent, extra={"parameters": entry})
    netlist.write(out, entry["cell"], netlist.render(entry["cell"], "substrate ring with the nmos row it ties",
                                                     DEVICE_PORTS + [entry["net"]], row.instances()))


BUILDERS = {"pair": build_pair, "taprow": build_taprow, "ring": build_ring}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="build folder")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--cell", action="append", help="build only these cells")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        for entry in catalog.PRIMITIVES:
            if args.cell and entry["cell"] not in args.cell:
                continue
            BUILDERS[entry["kind"]](kit, entry, args.out)
            print(f"built {entry['cell']}")
    except (KitError, RowError, PairError, TapError, LayoutError) as error:
        print(f"duclay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
