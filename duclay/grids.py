"""laygo2 placement and routing grids for SG13G2, built from the kit's rule values."""

import klayout.db as db
import laygo2
import numpy as np
from laygo2.object.grid import CircularMapping as Mapping
from laygo2.object.grid import CircularMappingArray as MappingArray
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

from .mos import Pitches

LAYGO2_VERSION = getattr(laygo2, "__version__", None)
if LAYGO2_VERSION is None:
    from importlib.metadata import version as _version
    LAYGO2_VERSION = _version("laygo2")

# Metal1 and Metal3 run vertically, Metal2 and Metal4 horizontally
ROUTING = {
    "m1m2": ("Metal1", "Metal2", "Via1"),
    "m3m2": ("Metal3", "Metal2", "Via2"),
    "m3m4": ("Metal3", "Metal4", "Via3"),
}

# Metal4 tracks sit on the origin line, so that a strap can run on a symmetry axis
ON_ORIGIN = ("Metal4",)


class Metal:
    """Width, pitch and via reach of one routing layer, in nm."""

    def __init__(self, kit, name):
        self.name = name
        if name == "Metal1":
            via = kit.nm("V1_a")
            self.width = max(kit.nm("M1_a"), via + 2 * kit.nm("V1_c"))
            self.space = kit.nm("M1_b")
            self.endcap = kit.nm("V1_c1")
            self.area = kit.rule("M1_d")
        else:
            via = kit.nm("Vn_a")
            self.width = max(kit.nm("Mn_a"), via + 2 * kit.nm("Vn_c"))
            self.space = kit.nm("Mn_b")
            self.endcap = max(kit.nm("Vn_c1"), kit.nm("V1_c1"))
            self.area = kit.rule("Mn_d")
        self.via = via
        self.pitch = self.width + self.space
        self.reach = via // 2 + self.endcap


class Grids:
    """The placement grid and the routing grids of one layout."""

    def __init__(self, kit, layout, origin=(0, 0)):
        self.kit = kit
        self.layout = layout
        self.origin = origin
        pitches = Pitches(kit, kit.nm("Gat_a"))
        self.metal = {name: Metal(kit, name) for name in ("Metal1", "Metal2", "Metal3", "Metal4")}
        self.poly_pitch = pitches.poly_pitch
        self.row_pitch = pitches.track
        self.placement = PlacementGrid(
            name="placement",
            vgrid=OneDimGrid(name="placement_x", scope=[0, self.poly_pitch], elements=[0]),
            hgrid=OneDimGrid(name="placement_y", scope=[0, self.row_pitch], elements=[0]),
        )
        self.vias = {via: self._via_cell(lower, upper, via)
                     for vertical, horizontal, via in ROUTING.values()
                     for lower, upper in [sorted((vertical, horizontal), key=lambda n: int(n[-1]))]}
        self.routing = {name: self._routing(name, *layers) for name, layers in ROUTING.items()}

    def _via_cell(self, lower, upper, via):
        """One cut with its two metal pads, each as wide as the wire it sits on."""
        name = f"duclay_{via.lower()}"
        existing = self.layout.cell(name)
        if existing is not None:
            return existing
        cell = self.layout.create_cell(name)
        half = self.metal[upper].via // 2
        cell.shapes(self.layout.layer(*self.kit.layer(via))).insert(db.Box(-half, -half, half, half))
        for metal in (lower, upper):
            m = self.metal[metal]
            vertical = metal in ("Metal1", "Metal3")
            across, along = m.width // 2, m.reach
            box = db.Box(-across, -along, across, along) if vertical else db.Box(-along, -across, along, across)
            cell.shapes(self.layout.layer(*self.kit.layer(metal))).insert(box)
        return cell

    def _routing(self, name, vertical, horizontal, via):
        v, h = self.metal[vertical], self.metal[horizontal]
        # tracks sit half a pitch off the origin, as the tracks inside device rows do
        template = NativeInstanceTemplate(libname="duclay", cellname=self.vias[via].name)
        x_offset = (self.origin[0] + v.pitch // 2) % v.pitch
        y_offset = (self.origin[1] + (0 if horizontal in ON_ORIGIN else h.pitch // 2)) % h.pitch
        return RoutingGrid(
            name=name,
            vgrid=OneDimGrid(name=f"{name}_x", scope=[0, v.pitch], elements=[x_offset]),
            hgrid=OneDimGrid(name=f"{name}_y", scope=[0, h.pitch], elements=[y_offset]),
            vwidth=Mapping([v.width]),
            hwidth=Mapping([h.width]),
            vextension=Mapping([v.reach]),
            hextension=Mapping([h.reach]),
            vextension0=Mapping([v.reach]),
            hextension0=Mapping([h.reach]),
            vlayer=Mapping([[vertical, "drawing"]], dtype=object),
            hlayer=Mapping([[horizontal, "drawing"]], dtype=object),
            pin_vlayer=Mapping([[vertical, "pin"]], dtype=object),
            pin_hlayer=Mapping([[horizontal, "pin"]], dtype=object),
            viamap=MappingArray(elements=np.array([[template]], dtype=object), dtype=object),
            xcolor=Mapping([None], dtype=object),
            ycolor=Mapping([None], dtype=object),
            primary_grid="horizontal",
        )
