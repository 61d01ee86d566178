"""nmos current mirror: reference and output fingers interdigitated in one row, inside a substrate ring."""

import numbers

import klayout.db as db

from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..mos import Row, RowError
from .ring import guard, ring_intent, strap_to_ring
from .tied import label_tracks

PORTS = ["IREF", "IOUT", "VSS"]
DEVICES = {"R": ("IREF", "VSS", "IREF"), "O": ("IREF", "VSS", "IOUT")}
DRAINS = {"R": "IREF", "O": "IOUT"}


class MirrorError(ValueError):
    pass


def _spread(reference, output):
    """Group letters from the row centre outward, each device spread evenly, reference first on a tie."""
    slots = [((i + 0.5) / reference, 0, "R") for i in range(reference)]
    slots += [((i + 0.5) / output, 1, "O") for i in range(output)]
    return "".join(letter for _, _, letter in sorted(slots))


def group_pattern(reference_groups, output_groups):
    """Groups of two fingers from left to right, a palindrome unless both counts are odd."""
    middle = ""
    if reference_groups % 2:
        middle += "R"
    if output_groups % 2:
        middle += "O"
    outward = _spread(reference_groups // 2, output_groups // 2)
    return outward[::-1] + middle + outward


def row_pattern(reference, output, end_dummies):
    """Finger pattern of the row: the groups with their two fingers each, dummies at both ends."""
    groups = group_pattern(reference // 2, output // 2)
    return "d" * end_dummies + "".join(2 * letter for letter in groups) + "d" * end_dummies


def _finger_count(name, role, value):
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value <= 0 or value % 2:
        raise MirrorError(f"{name}: the {role} finger count must be a positive even number, "
                          f"because fingers come in pairs around a shared drain, not {value!r}")
    return int(value)


class CurrentMirror:
    """One nmos row of diode-connected reference fingers and output fingers, sources on VSS."""

    def __init__(self, kit, name, width, length, reference, output, end_dummies=2):
        self.reference = _finger_count(name, "reference", reference)
        self.output = _finger_count(name, "output", output)
        if end_dummies < 1:
            raise MirrorError(f"{name}: a mirror needs at least one dummy finger at each row end")
        self.kit = kit
        self.name = name
        self.ports = PORTS
        self.width = width
        self.length = length
        self.ratio = self.output / self.reference
        self.title = (f"nmos current mirror {self.reference}:{self.output}, fingers of {width} um "
                      f"by {length} um")
        self.pattern = row_pattern(self.reference, self.output, end_dummies)
        try:
            self.row = Row(kit, "nmos", width, length, self.pattern, DEVICES, off_net="VSS",
                           end_dummies=end_dummies)
        except (RowError, KitError) as error:
            raise MirrorError(f"{name}: {error}") from None

    @property
    def groups(self):
        return self.pattern.strip("d")[::2]

    @property
    def kind(self):
        return "common_centroid" if abs(self.offset()) < self.kit.grid else "interdigitated"

    def build(self, layout):
        kit = self.kit
        row = self.row
        row_cell = row.draw(layout, f"{self.name}_row")
        cell = Assembly(kit, layout, self.name)
        cell.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        grids = cell.grids
        placed = cell.place(CellTemplate(row_cell, row.bbox, row.tracks), "row", [0, 0],
                            reason="device row inside the ring")

        def tracks(net):
            return [p for p in placed.pins.values() if p.netname == net]

        # IREF drain track up to the IREF gate track, on Metal3 at the left row end
        metal3 = grids.metal["Metal3"]
        m3 = grids.routing["m3m2"]
        origin = int(m3[[0, 0]][0])
        start = max(int(p.bbox.tolist()[0][0]) for p in tracks("IREF")) + grids.metal["Metal2"].reach
        x = origin + -(-(start - origin) // metal3.pitch) * metal3.pitch
        ys = sorted(int(round(p.center[1])) for p in tracks("IREF"))
        if len(ys) != 2:
            raise LayoutError(f"{self.name}: IREF should have one drain and one gate track, found {len(ys)}")
        points = [grid_point(m3, x, y) for y in ys]
        cell.route("m3m2", points)
        for point in points:
            cell.via("m3m2", point)
        connector = db.Box(x - metal3.width // 2, ys[0], x + metal3.width // 2, ys[1])
        cell.note("IREF connector", LAYGO2, "Metal3 from the drain track to the gate track on the Metal3/Metal2 grid")

        # substrate ring, with the source and dummy gate tracks out to it
        ring = guard(cell)
        for pin in tracks(row.off_net):
            (x0, y0), (x1, y1) = pin.bbox.tolist()
            strap_to_ring(cell, ring, int(pin.center[1]), db.Box(int(x0), int(y0), int(x1), int(y1)))
        cell.note("source and dummy gate straps", LAYGO2, "Metal2 from both VSS tracks to the ring at both ends")

        # ports
        pin = metal3.width // 2
        centre = connector.center()
        cell.label("IREF", "Metal3", db.Box(centre.x - pin, centre.y - pin, centre.x + pin, centre.y + pin))
        label_tracks(cell, placed, ["IOUT"])
        side = ring["sides"][2]
        middle = side.center()
        cell.label("VSS", "Metal1", db.Box(side.left, middle.y - pin, side.right, middle.y + pin))

        self.ring = ring
        self.connector = connector
        self.assembly = cell
        return cell

    # centroids, in nm along the row as placed
    def centroids(self):
        return {letter: self.row.centroid(letter) for letter in DRAINS}

    def offset(self):
        centroids = self.centroids()
        return centroids["R"] - centroids["O"]

    def intent(self):
        um = lambda v: round(v / 1000.0, 4)
        row = self.row
        fingers = {letter: [um(f.x) for f in row.fingers_of(letter)] for letter in DRAINS}
        y = um(sum(row.plan["active"]) / 2)
        dummies = [{"row": "row", "index": f.index, "x_um": um(f.x), "y_um": y, "gate": row.off_net}
                   for f in row.dummies]
        rows = [{"name": "row", "pattern": self.pattern, "transform": "R0",
                 "fingers_x_um": sorted(um(f.x) for f in row.fingers), "y_um": 0.0}]
        return {
            "cell": self.name,
            "pairs": [{"name": "mirror", "kind": self.kind, "devices": dict(DRAINS),
                       "pattern": self.pattern, "groups": self.groups,
                       "ratio": [self.reference, self.output],
                       "device_fingers_x_um": fingers, "rows": rows,
                       "nets": {letter: list(DEVICES[letter]) for letter in DRAINS}, "off": row.off_net,
                       "fingers": [{"device": f.device, "x_um": um(f.x), "y_um": y} for f in row.fingers]}],
            "dummies": dummies,
            "rings": [ring_intent(self.ring, "VSS")],
        }

    def symmetry(self):
        centroids = self.centroids()
        return {"mirror": {
            "reference centroid x (um)": f"{centroids['R'] / 1000:.4f}",
            "output centroid x (um)": f"{centroids['O'] / 1000:.4f}",
            "centroid offset (nm)": f"{abs(self.offset()):.1f}",
            "ratio (output:reference)": f"{self.output}:{self.reference} = {self.ratio:g}",
        }}

    def devices(self):
        return self.row.instances()
