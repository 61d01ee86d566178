"""laygo2 templates around klayout.db cells, and the cell assembly that places, routes and writes them."""

import json
from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .grids import LAYGO2_VERSION, Grids

TRANSFORMS = {
    "R0": db.Trans.R0,
    "R180": db.Trans.R180,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
}

LAYGO2 = f"laygo2 {LAYGO2_VERSION}"
KLAYOUT = "klayout.db"


class LayoutError(ValueError):
    pass


def grid_point(grid, x, y):
    """Abstract [m, n] of a physical point, which must lie on the grid's tracks."""
    mn = grid.mn[np.array([x, y])]
    if mn[0] is None or mn[1] is None:
        raise LayoutError(f"point ({x}, {y}) is off the {grid.name} grid")
    return [int(mn[0]), int(mn[1])]


def _xy(box):
    return [[box.left, box.bottom], [box.right, box.top]]


class CellTemplate:
    """A cell drawn with klayout.db, seen by laygo2 as a UserDefinedTemplate."""

    def __init__(self, cell, bbox, pins, layer="Metal2"):
        self.cell = cell
        self.box = bbox
        self.pin_boxes = pins
        self.layer = layer
        self.template = UserDefinedTemplate(
            bbox_func=lambda params: np.array(_xy(self.box)),
            pins_func=self._pins,
            generate_func=self._generate,
            name=cell.name,
        )

    def _pins(self, params):
        pins = {}
        for net, boxes in self.pin_boxes.items():
            for k, box in enumerate(boxes):
                pins[f"{net}_{k}"] = Pin(xy=_xy(box), layer=[self.layer, "drawing"], netname=net)
        return pins

    def _generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        return VirtualInstance(
            xy=np.array([0, 0]), libname="duclay", cellname=self.cell.name, native_elements={},
            shape=shape, pitch=pitch, transform=transform,
            unit_size=[self.box.width(), self.box.height()],
            pins=self._pins(params), name=name, params=params,
        )

    def generate(self, name, transform="R0", netmap=None):
        return self.template.generate(name=name, transform=transform, netmap=netmap)


class Assembly:
    """One generated cell: laygo2 places and routes on the grids, klayout.db draws what laygo2 can't."""

    def __init__(self, kit, layout, name, origin=(0, 0)):
        self.kit = kit
        self.layout = layout
        self.name = name
        self.grids = Grids(kit, layout, origin)
        self.design = Design(name=name, libname="duclay")
        self.cell = layout.create_cell(name)
        self.primitives = []
        self.labels = []
        self._flushed = set()

    def note(self, primitive, placer, reason):
        self.primitives.append({"primitive": primitive, "placer": placer, "reason": reason})

    # laygo2 side
    def place(self, template, name, mn, transform="R0", netmap=None, reason=""):
        instance = template.generate(name=name, transform=transform, netmap=netmap)
        self.design.place(inst=instance, grid=self.grids.placement, mn=mn)
        self.note(f"{name} ({template.cell.name}, {transform})", LAYGO2,
                  reason or "placed on the placement grid")
        return instance

    def route(self, grid, mn):
        return self.design.route(grid=self.grids.routing[grid], mn=[np.asarray(p) for p in mn])

    def via(self, grid, mn):
        return self.design.via(grid=self.grids.routing[grid], mn=np.asarray(mn))

    # klayout.db side
    def shape(self, layer, box, purpose="drawing"):
        self.cell.shapes(self.layout.layer(*self.kit.layer(layer, purpose))).insert(box)

    def label(self, net, layer, box):
        """A port: a pin shape and a text on the metal, in the top cell."""
        self.shape(layer, box, "pin")
        centre = box.center()
        text = db.Text(net, db.Trans(centre.x, centre.y))
        self.cell.shapes(self.layout.layer(*self.kit.layer(layer, "label"))).insert(text)
        self.labels.append({"net": net, "layer": layer, "box": [box.left, box.bottom, box.right, box.top]})

    def insert(self, cell, x=0, y=0, transform="R0"):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(TRANSFORMS[transform], x, y)))

    # export
    def flush(self):
        """Draw the laygo2 objects placed or routed since the last flush into the klayout cell."""
        for key, element in self.design.elements.items():
            if id(element) in self._flushed:
                continue
            self._flushed.add(id(element))
            if isinstance(element, VirtualInstance):
                self._insert_named(element.cellname, element.xy, element.transform)
            elif isinstance(element, Instance):
                self._insert_named(element.cellname, element.xy, element.transform)
            elif isinstance(element, Rect):
                self._rect(element)
            elif isinstance(element, Pin):
                continue
            else:
                raise LayoutError(f"{self.name}: laygo2 element {element!r} cannot be exported")

    def _insert_named(self, cellname, xy, transform):
        cell = self.layout.cell(cellname)
        if cell is None:
            raise LayoutError(f"{self.name}: no cell {cellname} to insert")
        if transform not in TRANSFORMS:
            raise LayoutError(f"{self.name}: transform {transform} is not supported")
        self.insert(cell, int(xy[0]), int(xy[1]), transform)

    def _rect(self, rect):
        layer, purpose = rect.layer[0], rect.layer[1]
        (x0, y0), (x1, y1) = np.asarray(rect.bbox).tolist()
        hext, vext = (rect.hextension, rect.vextension) if hasattr(rect, "hextension") else (0, 0)
        box = db.Box(int(min(x0, x1)) - int(hext), int(min(y0, y1)) - int(vext),
                     int(max(x0, x1)) + int(hext), int(max(y0, y1)) + int(vext))
        self.shape(layer, box, purpose)

    def bbox(self):
        return self.cell.bbox()

    def write(self, build, intent=None, extra=None):
        self.flush()
        build = Path(build)
        gds = build / "gds" / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(self.cell.cell_index())
        options.write_context_info = False
        self.layout.write(str(gds), options)

        box = self.cell.dbbox()
        report = {
            "cell": self.name,
            "kit": self.kit.name,
            "bbox_um": [box.left, box.bottom, box.right, box.top],
            "area_um2": round(box.width() * box.height(), 4),
            "primitives": self.primitives,
            "ports": self.labels,
        }
        if extra:
            report.update(extra)
        reports = build / "reports"
        reports.mkdir(parents=True, exist_ok=True)
        (reports / f"{self.name}.json").write_text(json.dumps(report, indent=2) + "\n")
        (reports / f"{self.name}.md").write_text(_markdown(report))
        if intent is not None:
            folder = build / "intent"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{self.name}.json").write_text(json.dumps(intent, indent=2) + "\n")
        return gds


def _markdown(report):
    lines = [f"# {report['cell']}", "",
             f"Generated by duclay for {report['kit']}. Bounding box "
             f"{report['bbox_um'][2] - report['bbox_um'][0]:.3f} x {report['bbox_um'][3] - report['bbox_um'][1]:.3f} um "
             f"({report['area_um2']} um2).", "",
             "| Primitive | Placer | Why |", "|---|---|---|"]
    for entry in report["primitives"]:
        lines.append(f"| {entry['primitive']} | {entry['placer']} | {entry['reason']} |")
    symmetry = report.get("symmetry")
    if symmetry:
        lines += ["", "| Pair | Figure | Value |", "|---|---|---|"]
        for pair, figures in symmetry.items():
            for key, value in figures.items():
                lines.append(f"| {pair} | {key} | {value} |")
    twins = report.get("twins")
    if twins:
        layers = sorted({layer for entry in twins.values() for layer in entry})
        lines += ["", "Twin nets, measured on the GDS (metal length in um at the routing width, vias by count):", "",
                  "| Net | " + " | ".join(layers) + " |", "|---" * (len(layers) + 1) + "|"]
        for net, entry in twins.items():
            lines.append(f"| {net} | " + " | ".join(str(entry.get(layer, 0)) for layer in layers) + " |")
        differences = report.get("twin_differences") or ["none"]
        lines += ["", "Twin differences beyond the 5 nm grid: " + "; ".join(differences) + "."]
    lines += ["", "| Port | Layer |", "|---|---|"]
    for port in report["ports"]:
        lines.append(f"| {port['net']} | {port['layer']} |")
    return "\n".join(lines) + "\n"
