"""Cross-coupled pair: two half rows mirrored about the cell axis, each gate wired to the other drain."""

import numbers

import klayout.db as db

from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..mos import Row, RowError
from .ring import guard, ring_intent, strap_to_ring, um

BODY = {"nmos": "VSS", "pmos": "VDD"}
TAP = {"nmos": "ptap", "pmos": "ntap"}

# the left half drives DA and listens to DB, the right half the reverse
HALVES = {
    "left": {"G": "DB", "S": "SA", "D": "DA"},
    "right": {"G": "DA", "S": "SB", "D": "DB"},
}

# Metal3 columns of the cross wires, counted outwards from the axis. Column 0 is left
# free because its Via2 pads would come within 120 nm of their mirror images.
GATE_COLUMN = 1
DRAIN_COLUMN = 2


class CrossCoupledError(ValueError):
    pass


def _whole(value):
    """`value` as an int if it is a whole number of at least 1 (a whole float is taken), else None."""
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        return None
    return int(value)


class CrossCoupledPair:
    """Device A left of the axis and its mirror image B right of it, A's gate on B's drain and B's on A's."""

    kind = "mirror"

    def __init__(self, kit, name, device, width, length, fingers, end_dummies=1, source_on_rail=None):
        """`source_on_rail`: the sources are a supply where the pair is used, so dummies may
        share them (the default for pmos, whose sources are VDD in the StrongARM core).
        Elsewhere a dummy sits across a diffusion break on diffusion tied to the body."""
        if device not in BODY:
            raise CrossCoupledError(f"{name}: device kind '{device}' is not one of {sorted(BODY)}")
        count, dummies = _whole(fingers), _whole(end_dummies)
        if count is None:
            raise CrossCoupledError(f"{name}: fingers per device must be a whole number of at least 1, "
                                    f"not {fingers!r}")
        if dummies is None:
            raise CrossCoupledError(f"{name}: each half row needs at least one dummy finger at each end, "
                                    f"not {end_dummies!r}")
        self.kit = kit
        self.name = name
        self.device = device
        self.body = BODY[device]
        self.width = width
        self.length = length
        self.fingers = count
        self.pattern = "d" * dummies + "A" * count + "d" * dummies
        self.ports = ["DA", "DB", "SA", "SB", self.body]
        self.title = (f"cross-coupled {device} pair, {self.fingers} fingers of {width} um by {length} um "
                      "per device, mirrored about the cell axis")
        if source_on_rail is None:
            source_on_rail = device == "pmos"
        shared = {self.body} | ({"S"} if source_on_rail else set())
        try:
            self.row = Row(kit, device, width, length, self.pattern, {"A": ("G", "S", "D")},
                           off_net=self.body, end_dummies=dummies, dummy_nets=shared,
                           track_order=[self.body, "S", "", "D"])
        except (RowError, KitError) as error:
            raise CrossCoupledError(f"{name}: {error}") from None
        self.pattern = self.row.pattern

    @property
    def half_width(self):
        return self.row.cell_width

    def track_y(self, net):
        """Height of a half row's track for S, D, G or the off rail, in the half row's own frame."""
        plan = self.row.plan
        key = self.body if net == "off" else net
        index = plan["gate_tracks"][key] if key in plan["gate_tracks"] else plan["sd_tracks"][key]
        return self.row.track_y(index)

    def draw_half(self, layout, name=None):
        return self.row.draw(layout, name or f"{self.name}_half")

    # placement and cross wires
    def place(self, cell, half_cell, axis_x, y0, nets=None):
        """Both halves against the axis at height y0, and the cross wires; returns the tracks as placed.

        `nets` renames DA, DB, SA and SB for a block that uses the pair. The cell's grids
        must have their x origin on the axis and their y origin on a row boundary.
        """
        nets = nets or {}
        name = lambda net: nets.get(net, net)
        row = self.row
        grids = cell.grids
        width = row.bbox.width()
        pitch_x, pitch_y = grids.poly_pitch, grids.row_pitch
        if axis_x % pitch_x or y0 % pitch_y:
            raise LayoutError(f"{self.name}: axis {axis_x} or height {y0} is off the placement grid")
        template = CellTemplate(half_cell, row.bbox, row.tracks)
        cell.note(half_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        instances = {}
        for side, transform, x in (("left", "R0", axis_x - width), ("right", "MY", axis_x + width)):
            netmap = {key: name(value) for key, value in HALVES[side].items()}
            instances[side] = cell.place(template, f"{self.name}_{side}", [x // pitch_x, y0 // pitch_y], transform,
                                         netmap, f"{side} half" + (", the left half mirrored about the axis"
                                                                    if side == "right" else ""))

        tracks = {key: y0 + self.track_y(key) for key in ("S", "D", "G", "off")}
        if self.body in row.plan["sd_tracks"]:
            # the diffusion of dummies across a break, tied to the body
            tracks["off_diffusion"] = y0 + row.track_y(row.plan["sd_tracks"][self.body])
        if tracks["G"] - tracks["D"] < 2 * grids.metal["Metal4"].pitch:
            raise LayoutError(f"{self.name}: the drain and gate tracks are too close for two Metal4 crossings")

        metal3 = grids.metal["Metal3"]
        column = lambda k: axis_x - (2 * k + 1) * metal3.pitch // 2
        track = row.tracks["D"][0]
        if column(DRAIN_COLUMN) - grids.metal["Metal2"].reach < track.left:
            raise LayoutError(f"{self.name}: a half row of {width} nm has no room for the cross wires")
        x_gate, x_drain = column(GATE_COLUMN), column(DRAIN_COLUMN)
        mirror = lambda x: 2 * axis_x - x

        # The two wires cross the axis, so they cannot both be exact mirror images. Their
        # Metal3 and vias are, and each Metal4 crossing spans the same length, one just
        # above the drain track and one just below the gate track.
        half_pitch = grids.metal["Metal4"].pitch // 2
        wires = {
            name("DA"): {"drain": x_drain, "gate": mirror(x_gate), "crossing": tracks["D"] + half_pitch},
            name("DB"): {"drain": mirror(x_drain), "gate": x_gate, "crossing": tracks["G"] - half_pitch},
        }
        m3, m4 = grids.routing["m3m2"], grids.routing["m3m4"]
        for net, wire in wires.items():
            for x, end in ((wire["drain"], tracks["D"]), (wire["gate"], tracks["G"])):
                cell.route("m3m2", [grid_point(m3, x, tracks["D"]), grid_point(m3, x, tracks["G"])])
                cell.via("m3m2", grid_point(m3, x, end))
            ends = [grid_point(m4, wire["drain"], wire["crossing"]), grid_point(m4, wire["gate"], wire["crossing"])]
            cell.route("m3m4", ends)
            for point in ends:
                cell.via("m3m4", point)
        cell.note(f"{self.name} cross wires", LAYGO2,
                  "Metal3 columns mirrored about the axis and Metal4 crossings of equal length")

        self.axis_x = axis_x
        self.y0 = y0
        self.nets = {key: name(key) for key in ("DA", "DB", "SA", "SB")}
        half_track = lambda net: row.tracks[net][0]
        return {
            "instances": instances,
            "tracks": tracks,
            "left_track": db.Box(axis_x - width + half_track("S").left, 0, axis_x - width + half_track("S").right, 0),
            "right_track": db.Box(axis_x + width - half_track("S").right, 0, axis_x + width - half_track("S").left, 0),
            "columns": {"gate": x_gate, "drain": x_drain},
            "box": db.Box(axis_x - width, y0, axis_x + width, y0 + row.bbox.height()),
        }

    # standalone cell
    def build(self, layout):
        half_cell = self.draw_half(layout)
        width, height = self.row.bbox.width(), self.row.bbox.height()
        pitch_y = self.row.pitches.track
        axis = (width, (height // 2) // pitch_y * pitch_y)
        cell = Assembly(self.kit, layout, self.name, origin=(axis[0], 0))
        placed = self.place(cell, half_cell, width, 0)

        ring = guard(cell, axis, kind=TAP[self.device])
        for key in ("off", "off_diffusion"):
            if key in placed["tracks"]:
                y = placed["tracks"][key]
                strap_to_ring(cell, ring, y, placed["left_track"], ("left",))
                strap_to_ring(cell, ring, y, placed["right_track"], ("right",))
        cell.note("dummy straps", LAYGO2, "Metal2 from the dummy gate and diffusion tracks to the ring on the "
                  "Metal1/Metal2 grid")

        # ports on the outer ends of the tracks
        metal2 = cell.grids.metal["Metal2"]
        half = metal2.width // 2
        for net, key, box in (("SA", "S", placed["left_track"]), ("DA", "D", placed["left_track"]),
                              ("SB", "S", placed["right_track"]), ("DB", "D", placed["right_track"])):
            y = placed["tracks"][key]
            x = box.left + half if net.endswith("A") else box.right - half
            cell.label(net, "Metal2", db.Box(x - half, y - half, x + half, y + half))
        side = ring["sides"][2]
        centre = side.center()
        cell.label(self.body, "Metal1", db.Box(side.left, centre.y - half, side.right, centre.y + half))
        self.ring = ring
        return cell

    # intent and figures
    def finger_positions(self):
        """Gate centre of every finger as placed: A's in the left half, B's their mirror images."""
        width = self.row.bbox.width()
        left = self.axis_x - width
        y = self.y0 + sum(self.row.plan["active"]) / 2
        placed = []
        for finger in self.row.fingers:
            x = left + finger.x
            placed.append({"half": "left", "index": finger.index, "device": "d" if finger.dummy else "A", "x": x, "y": y})
            placed.append({"half": "right", "index": finger.index, "device": "d" if finger.dummy else "B",
                           "x": 2 * self.axis_x - x, "y": y})
        return placed

    def pair_intent(self, name="cross_coupled"):
        positions = self.finger_positions()
        xs = lambda device: sorted(um(p["x"]) for p in positions if p["device"] == device)
        nets = self.nets
        pair = {"name": name, "kind": self.kind, "devices": {"A": nets["DA"], "B": nets["DB"]},
                "axis_x_um": um(self.axis_x), "pattern": self.pattern,
                "fingers_x_um": {"A": xs("A"), "B": xs("B")},
                "nets": {"A": [nets["DB"], nets["SA"], nets["DA"]], "B": [nets["DA"], nets["SB"], nets["DB"]]},
                "off": self.body,
                "fingers": [{"device": p["device"], "x_um": um(p["x"]), "y_um": um(p["y"])}
                            for p in sorted(positions, key=lambda p: p["x"])]}
        dummies = [{"row": f"{name}_{p['half']}", "index": p["index"], "x_um": um(p["x"]), "y_um": um(p["y"]),
                    "gate": self.body} for p in positions if p["device"] == "d"]
        return pair, dummies

    def intent(self):
        pair, dummies = self.pair_intent()
        return {"cell": self.name, "axis_um": [um(self.axis_x), None], "pairs": [pair], "dummies": dummies,
                "rings": [ring_intent(self.ring, self.body)],
                "twins": [[self.nets["DA"], self.nets["DB"]], [self.nets["SA"], self.nets["SB"]]]}

    def symmetry(self):
        positions = self.finger_positions()
        a = sorted(p["x"] for p in positions if p["device"] == "A")
        b = sorted((2 * self.axis_x - p["x"] for p in positions if p["device"] == "B"))
        error = max(abs(x - y) for x, y in zip(a, b))
        return {self.name: {"A fingers (um)": ", ".join(f"{x / 1000:.3f}" for x in a),
                            "largest mirror error (nm)": f"{error:.1f}"}}

    def devices(self):
        found = []
        for side, letter in (("left", "A"), ("right", "B")):
            rename = HALVES[side]
            for entry in self.row.instances():
                nets = {key: rename.get(entry[key], entry[key]) for key in ("drain", "gate", "source")}
                name = letter if entry["name"] == "A" else f"{entry['name']}{letter.lower()}"
                found.append(dict(entry, name=name, **nets))
        return found
