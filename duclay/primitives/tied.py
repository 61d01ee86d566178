"""Tap rows and the substrate ring with the devices they tie, so that LVS sees each tie."""

import klayout.db as db

from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..mos import Row, RowError
from .ring import TAPS, TapError, TapRow, guard, ring_intent, strap_to_ring

DEVICE_PORTS = ["D", "G", "S"]


def device_row(kit, kind, width, length, off_net):
    """One device of two fingers between single dummies."""
    return Row(kit, kind, width, length, "dAAd", {"A": ("G", "S", "D")}, off_net=off_net, end_dummies=1)


def label_tracks(assembly, instance, nets):
    """A port at the left end of the first track of each net."""
    for net in nets:
        pins = [p for p in instance.pins.values() if p.netname == net]
        if not pins:
            raise LayoutError(f"{assembly.name}: no track carries {net}")
        (x0, y0), (x1, y1) = pins[0].bbox.tolist()
        assembly.label(net, "Metal2", db.Box(x0, y0, x0 + (y1 - y0), y1))


class _Tied:
    def __init__(self, kit, name, kind, net, width=1.0, length=0.13):
        self.kit = kit
        self.name = name
        self.kind = kind
        self.net = net
        try:
            self.row = device_row(kit, kind, width, length, net)
        except (RowError, KitError) as error:
            raise TapError(f"{name}: {error}") from None
        self.ports = DEVICE_PORTS + [net]

    def devices(self):
        return self.row.instances()

    def symmetry(self):
        return {}

    def _dummies(self):
        x0, y0 = self.row_origin
        y = y0 + sum(self.row.plan["active"]) / 2
        return [{"row": "devices", "index": f.index, "x_um": round((x0 + f.x) / 1000.0, 4),
                 "y_um": round(y / 1000.0, 4), "gate": self.net} for f in self.row.dummies]


class TappedRow(_Tied):
    """A tap row under the device row whose body it ties."""

    def __init__(self, kit, name, tap, net, width=1.0, length=0.13):
        if tap not in TAPS:
            raise TapError(f"{name}: tap kind '{tap}' is not one of {sorted(TAPS)}")
        super().__init__(kit, name, "nmos" if tap == "ptap" else "pmos", net, width, length)
        self.tap = tap
        self.title = f"{tap} tap row with the {self.kind} row it ties"

    def build(self, layout):
        kit, row = self.kit, self.row
        row_cell = row.draw(layout, f"{self.name}_devices")
        cell = Assembly(kit, layout, self.name)
        cell.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        grids = cell.grids
        taps = TapRow(kit, self.name, self.tap, row.cell_width // grids.poly_pitch + 2, self.net)
        taps.draw(layout, f"{self.name}_strip", grids.poly_pitch, grids.row_pitch)
        cell.note(taps.cell.name, KLAYOUT, "tap diffusion, implant and contacts drawn as one strip")
        cell.place(taps.template, "strip", [0, 0], reason="tap strip on the placement grid")
        placed = cell.place(CellTemplate(row_cell, row.bbox, row.tracks), "devices",
                            [0, taps.bbox.height() // grids.row_pitch], reason="device row above the tap strip")
        self.row_origin = (0, taps.bbox.height())

        # dummy gates down to the strip, right of the device row
        m12 = grids.routing["m1m2"]
        metal1 = grids.metal["Metal1"]
        x = max(box.right for _, box in row.straps + row.stubs) + metal1.space + metal1.width // 2
        origin = int(m12[[0, 0]][0])
        column = -(-(x - origin) // metal1.pitch)
        off = [p for p in placed.pins.values() if p.netname == self.net][0]
        off_row = grid_point(m12, origin, int(off.center[1]))[1]
        tap_row = grid_point(m12, origin, taps.active.center().y)[1]
        cell.route("m1m2", [[column, tap_row], [column, off_row]])
        cell.via("m1m2", [column, off_row])
        track_end = int(off.bbox.tolist()[1][0])
        cell.route("m1m2", [[(track_end - origin) // metal1.pitch, off_row], [column, off_row]])
        cell.note("dummy gate strap", LAYGO2, "Metal1 and Metal2 on the Metal1/Metal2 grid")

        if self.kind == "pmos":
            cell.shape("NWell", db.Box(0, taps.active.center().y, taps.bbox.width(),
                                       taps.bbox.height() + row.plan["active"][1] + kit.nm("NW_c")))
            cell.note("n-well fill", KLAYOUT, "one well under the strip and the device row")

        active = taps.active
        cell.label(self.net, "Metal1", db.Box(active.left, active.bottom, active.left + active.height(), active.top))
        label_tracks(cell, placed, DEVICE_PORTS)
        self.strip = taps
        return cell

    def intent(self):
        return {"cell": self.name, "taps": [{"kind": self.tap, "net": self.net}], "dummies": self._dummies()}


RING_DEVICES = {"ptap": "nmos", "ntap": "pmos"}


class RingedRow(_Tied):
    """A tap ring around a row whose body it ties: substrate taps round nmos, n-well taps round pmos."""

    def __init__(self, kit, name, net, width=1.0, length=0.13, tap="ptap"):
        if tap not in RING_DEVICES:
            raise TapError(f"{name}: ring tap '{tap}' is not one of {sorted(RING_DEVICES)}")
        device = RING_DEVICES[tap]
        super().__init__(kit, name, device, net, width, length)
        self.tap = tap
        self.title = f"{'n-well' if tap == 'ntap' else 'substrate'} ring with the {device} row it ties"

    def build(self, layout):
        row = self.row
        row_cell = row.draw(layout, f"{self.name}_devices")
        cell = Assembly(self.kit, layout, self.name)
        cell.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        placed = cell.place(CellTemplate(row_cell, row.bbox, row.tracks), "devices", [0, 0],
                            reason="device row inside the ring")
        self.row_origin = (0, 0)
        self.ring = guard(cell, kind=self.tap)
        off = [p for p in placed.pins.values() if p.netname == self.net][0]
        (x0, y0), (x1, y1) = off.bbox.tolist()
        strap_to_ring(cell, self.ring, int(off.center[1]), db.Box(int(x0), int(y0), int(x1), int(y1)), ("left",))
        cell.note("dummy gate strap", LAYGO2, "Metal2 from the dummy gate track to the ring")

        side = self.ring["sides"][2]
        middle = self.kit.snap_down(side.center().y)
        cell.label(self.net, "Metal1", db.Box(side.left, middle - 150, side.right, middle + 150))
        label_tracks(cell, placed, DEVICE_PORTS)
        return cell

    def intent(self):
        return {"cell": self.name,
                "rings": [ring_intent(self.ring, self.net)],
                "dummies": self._dummies()}
