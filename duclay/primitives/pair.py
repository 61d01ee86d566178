"""2D common-centroid input pair: two-finger units ABBA over BAAB with a shared source and end dummies."""

import numbers

import klayout.db as db

from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..mos import Row, RowError
from .ring import guard, ring_intent, strap_to_ring, um

PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]
SWAP = {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}


class PairError(ValueError):
    pass


# A unit is two fingers with the drain in the middle and sources at both ends (S D S),
# so a row of units ends on the source and its dummies share it.
UNIT = 2
GROUP = "ABBA"
# fingers of each device in one group of both rows
STEP = 2 * GROUP.count("A") * UNIT


def _fingers(name, value):
    """Fingers per device as an int, in whole ABBA groups of two-finger units; a whole float such as 8.0 is taken."""
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < STEP or value % STEP:
        # the bottom row is the top row turned by 180 degrees, which keeps one centroid
        # only for rows that read the same both ways, so whole ABBA groups in each row
        raise PairError(f"{name}: fingers per device must be a multiple of {STEP} (two-finger units ABBA over "
                        f"BAAB), not {value!r}")
    return int(value)


def row_pattern(fingers, end_dummies):
    """Top row of a pair with `fingers` per device: AABBBBAA repeated, dummies at both ends."""
    group = "".join(letter * UNIT for letter in GROUP)
    return "d" * end_dummies + group * (fingers // STEP) + "d" * end_dummies


class CommonCentroidPair:
    """Two nmos rows, the top ABBA and the bottom its copy turned by 180 degrees with A and B swapped."""

    kind = "common_centroid"

    def __init__(self, kit, name, width, length, fingers, end_dummies=2, pitch_multiple=1):
        fingers = _fingers(name, fingers)
        if end_dummies < 1:
            raise PairError(f"{name}: a pair needs at least one dummy finger at each row end")
        self.kit = kit
        self.name = name
        self.ports = PORTS
        self.title = (f"common-centroid nmos pair, {fingers} fingers of {width} um by {length} um "
                      "per device")
        self.width = width
        self.length = length
        self.fingers = fingers
        self.pattern = row_pattern(self.fingers, end_dummies)
        devices = {"A": ("GA", "S", "DA"), "B": ("GB", "S", "DB")}
        try:
            self.row = Row(kit, "nmos", width, length, self.pattern, devices, off_net="VSS",
                           end_dummies=end_dummies, pitch_multiple=pitch_multiple, dummy_nets={"S"},
                           track_order=["DA", "", "S", "", "DB"])
        except (RowError, KitError) as error:
            raise PairError(f"{name}: {error}") from None

    @property
    def bottom_pattern(self):
        return self.pattern[::-1].translate(str.maketrans("AB", "BA"))

    def build(self, layout):
        row_cell = self.row.draw(layout, f"{self.name}_row")
        width, height = self.row.bbox.width(), self.row.bbox.height()
        if width % 2:
            raise LayoutError(f"{self.name}: row width {width} nm has no axis on the grid")
        axis = (width // 2, height)
        cell = Assembly(self.kit, layout, self.name, origin=axis)
        placed = self.place(cell, row_cell, 0, 0)

        # substrate ring and the dummy gates out to it
        ring = guard(cell, axis)
        for y in placed["off"]:
            strap_to_ring(cell, ring, y, placed["off_track"])
        cell.note("dummy gate straps", LAYGO2, "Metal2 from the dummy gate tracks to the ring on the Metal1/Metal2 grid")

        # ports
        metal3 = cell.grids.metal["Metal3"]
        pin = metal3.width // 2
        for net in ("GA", "DA", "GB", "DB"):
            box = placed["connectors"][net][0]
            centre = box.center()
            cell.label(net, "Metal3", db.Box(centre.x - pin, centre.y - pin, centre.x + pin, centre.y + pin))
        source = db.Point(axis[0], axis[1])
        cell.label("S", "Metal4", db.Box(source.x - pin, source.y - pin, source.x + pin, source.y + pin))
        side = ring["sides"][2]
        centre = side.center()
        cell.label("VSS", "Metal1", db.Box(side.left, centre.y - pin, side.right, centre.y + pin))
        self.ring = ring
        return cell

    def place(self, cell, row_cell, x0, y0):
        """Both rows with the lower-left corner at (x0, y0) of `cell`, their connectors and the source strap.

        The cell's grids must have their origin on the pair's axis point.
        """
        row = self.row
        width, height = row.bbox.width(), row.bbox.height()
        axis = (x0 + width // 2, y0 + height)
        cell.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        grids = cell.grids
        template = CellTemplate(row_cell, row.bbox, row.tracks)
        pitch_x, pitch_y = grids.poly_pitch, grids.row_pitch
        if x0 % pitch_x or y0 % pitch_y:
            raise LayoutError(f"{self.name}: ({x0}, {y0}) is off the placement grid")
        bottom = cell.place(template, f"{self.name}_bottom", [(x0 + width) // pitch_x, (y0 + height) // pitch_y],
                            "R180", SWAP, "bottom row, the top row turned by 180 degrees with A and B swapped")
        top = cell.place(template, f"{self.name}_top", [x0 // pitch_x, (y0 + height) // pitch_y], "R0", None,
                         "top row")

        def track(instance, net):
            pins = [p for p in instance.pins.values() if p.netname == net]
            return [int(round(p.center[1])) for p in pins]

        # connectors over the row ends, on Metal3, mirrored through the axis point
        metal2 = grids.metal["Metal2"]
        metal3 = grids.metal["Metal3"]
        first = x0 + row.tracks[row.off_net][0].left + metal2.reach
        m3 = grids.routing["m3m2"]
        slots = []
        x = axis[0] - metal3.pitch // 2
        while x >= first:
            slots.append(x)
            x -= metal3.pitch
        slots = sorted(slots)
        if len(slots) < 3:
            raise LayoutError(f"{self.name}: the row ends leave no room for three Metal3 connectors")
        left = {"GA": slots[0], "DA": slots[1], "S": slots[2]}
        right = {SWAP.get(net, net): 2 * axis[0] - x for net, x in left.items()}
        # Each connector spans the tracks of its net and of its twin, so that the two are
        # mirror images in Metal3 and see the same neighbours on a mirrored block.
        connectors = {}
        for side in (left, right):
            for net, x in side.items():
                ys = sorted(track(top, net) + track(bottom, net))
                span = sorted(ys + track(top, SWAP.get(net, net)) + track(bottom, SWAP.get(net, net)))
                cell.route("m3m2", [grid_point(m3, x, span[0]), grid_point(m3, x, span[-1])])
                for y in ys:
                    cell.via("m3m2", grid_point(m3, x, y))
                connectors.setdefault(net, []).append(db.Box(x - metal3.width // 2, span[0], x + metal3.width // 2, span[-1]))
        cell.note("Metal3 connectors", LAYGO2, "routed on the Metal3/Metal2 grid, mirrored about the vertical axis")

        # source strap on the axis line
        m4 = grids.routing["m3m4"]
        ends = [grid_point(m4, left["S"], axis[1]), grid_point(m4, right["S"], axis[1])]
        cell.route("m3m4", ends)
        for point in ends:
            cell.via("m3m4", point)
        cell.note("source strap", LAYGO2, "Metal4 on the horizontal axis, so both sides see the same path")

        self.axis = axis
        self.origin = (x0, y0)
        self.assembly = cell
        self.top, self.bottom = top, bottom
        off = row.tracks[row.off_net][0]
        return {
            "axis": axis,
            "connectors": connectors,
            "columns": {**left, **{net: x for net, x in right.items() if net != "S"}},
            "tracks": {net: sorted(track(top, net) + track(bottom, net))
                       for net in ("GA", "GB", "DA", "DB", "S")},
            "off": track(top, row.off_net) + track(bottom, row.off_net),
            "off_track": db.Box(x0 + off.left, off.bottom, x0 + off.right, off.top),
            "box": db.Box(x0, y0, x0 + width, y0 + 2 * height),
        }

    # finger positions in the cell, with the rows as placed
    def finger_positions(self):
        width, height = self.row.bbox.width(), self.row.bbox.height()
        x0, y0 = getattr(self, "origin", (0, 0))
        plan = self.row.plan
        active_mid = sum(plan["active"]) / 2
        placed = []
        for finger in self.row.fingers:
            placed.append({"row": "top", "index": finger.index, "device": finger.device,
                           "x": x0 + finger.x, "y": y0 + height + active_mid})
        swap = {"A": "B", "B": "A"}
        for finger in self.row.fingers:
            placed.append({"row": "bottom", "index": len(self.row.fingers) - 1 - finger.index,
                           "device": swap.get(finger.device, finger.device),
                           "x": x0 + width - finger.x, "y": y0 + height - active_mid})
        return placed

    def centroids(self):
        result = {}
        for device in ("A", "B"):
            points = [(p["x"], p["y"]) for p in self.finger_positions() if p["device"] == device]
            result[device] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        return result

    def pair_intent(self, name="input_pair", nets=None):
        """The pair's entry and its dummies, in the coordinates of the cell it was placed in."""
        names = {net: net for net in ("GA", "GB", "DA", "DB", "S")}
        names.update(nets or {})
        width, height = self.row.bbox.width(), self.row.bbox.height()
        x0, y0 = getattr(self, "origin", (0, 0))
        positions = self.finger_positions()
        dummies = [{"row": f"{name}_{p['row']}", "index": p["index"], "x_um": um(p["x"]), "y_um": um(p["y"]),
                    "gate": self.row.off_net} for p in positions if p["device"] == "d"]
        rows = [
            {"name": "top", "pattern": self.pattern, "transform": "R0",
             "fingers_x_um": sorted(um(x0 + f.x) for f in self.row.fingers), "y_um": um(y0 + height)},
            {"name": "bottom", "pattern": self.bottom_pattern, "transform": "R180",
             "fingers_x_um": sorted(um(x0 + width - f.x) for f in self.row.fingers), "y_um": um(y0)},
        ]
        pair = {"name": name, "kind": self.kind, "devices": {"A": names["DA"], "B": names["DB"]}, "rows": rows,
                "nets": {"A": [names["GA"], names["S"], names["DA"]], "B": [names["GB"], names["S"], names["DB"]]},
                "off": self.row.off_net,
                "fingers": [{"device": p["device"], "x_um": um(p["x"]), "y_um": um(p["y"])}
                            for p in sorted(positions, key=lambda p: (-p["y"], p["x"]))]}
        return pair, dummies

    def intent(self):
        pair, dummies = self.pair_intent()
        for dummy in dummies:
            dummy["row"] = dummy["row"].split("_")[-1]
        return {
            "cell": self.name,
            "axis_um": [um(self.axis[0]), um(self.axis[1])],
            "pairs": [pair],
            "dummies": dummies,
            "rings": [ring_intent(self.ring, "VSS")],
            "twins": [["DA", "DB"], ["GA", "GB"]],
        }

    def next_to_dummy(self):
        """Fingers of each device with a dummy neighbour, over both rows."""
        counts = {"A": 0, "B": 0}
        for row in (self.pattern, self.bottom_pattern):
            for i, letter in enumerate(row):
                if letter in counts and "d" in row[max(i - 1, 0):i] + row[i + 1:i + 2]:
                    counts[letter] += 1
        return counts

    def symmetry(self):
        c = self.centroids()
        edge = self.next_to_dummy()
        return {"input_pair": {
            "A centroid (um)": f"{c['A'][0] / 1000:.4f}, {c['A'][1] / 1000:.4f}",
            "B centroid (um)": f"{c['B'][0] / 1000:.4f}, {c['B'][1] / 1000:.4f}",
            "centroid offset (nm)": f"{abs(c['A'][0] - c['B'][0]):.1f}, {abs(c['A'][1] - c['B'][1]):.1f}",
            "fingers next to a dummy (A, B)": f"{edge['A']}, {edge['B']}",
        }}

    def devices(self):
        """Schematic devices: both rows merged, the bottom row with A and B swapped."""
        merged = {}
        for rename in ({}, SWAP):
            for entry in self.row.instances():
                nets = tuple(rename.get(entry[key], entry[key]) for key in ("drain", "gate", "source", "body"))
                key = nets
                if key in merged:
                    merged[key]["fingers"] += entry["fingers"]
                else:
                    merged[key] = dict(entry, drain=nets[0], gate=nets[1], source=nets[2], body=nets[3])
        result = []
        dummies = 0
        for entry in merged.values():
            if entry["name"].startswith("dummy"):
                entry["name"] = f"dummy{dummies}"
                dummies += 1
            entry["width"] = round(entry["fingers"] * self.width, 6)
            result.append(entry)
        names = [e["name"] for e in result]
        if len(set(names)) != len(names):
            raise PairError(f"{self.name}: device names {names} collide")
        return result
