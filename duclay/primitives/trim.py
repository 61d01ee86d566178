"""Trim array: one row of nmos MOS-capacitor units on an integrating node, binary groups centred on the row."""

import math

import klayout.db as db

from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate
from .ring import guard, ring_intent, strap_to_ring, um

OFF = "VSS"


class TrimError(ValueError):
    pass


def island_order(bits):
    """Islands from the left end to the right: dummies, the bits split in halves, TRIMH and TRIMQ by bit 0.

    Bit 0 sits in the middle, TRIMH left of it and TRIMQ right of it, and every other
    bit has half its units on each side, so each bit is centred on the row.
    """
    left = [("bit", bit, 2 ** (bit - 1)) for bit in range(bits - 1, 0, -1)]
    return ([("dummy", None, 2)] + left + [("half", None, 1), ("bit", 0, 1), ("quarter", None, 1)]
            + [entry for entry in reversed(left)] + [("dummy", None, 2)])


class TrimRules:
    def __init__(self, kit):
        self.contact = kit.nm("Cnt_a")
        self.active_contact = kit.nm("Cnt_c")
        self.poly_contact = kit.nm("Cnt_d")
        self.gate_contact_active = kit.nm("Cnt_e")
        self.contact_gate = kit.nm("Cnt_f")
        self.poly_active = kit.nm("Gat_d")
        self.endcap = kit.nm("Gat_c")
        self.active_space = kit.nm("Act_b")
        self.min_width = kit.nm("Act_a")
        self.min_length = kit.nm("Gat_a")
        self.metal1_space = kit.nm("M1_b")
        self.metal1_endcap = kit.nm("M1_c1")
        via = kit.nm("V1_a")
        self.strap = max(kit.nm("M1_a"), via + 2 * kit.nm("V1_c"))
        self.via = via
        self.via_reach = via // 2 + kit.nm("V1_c1")
        self.metal2_width = max(kit.nm("Mn_a"), kit.nm("Vn_a") + 2 * kit.nm("Vn_c"))
        self.track = self.metal2_width + kit.nm("Mn_b")
        self.pad = self.contact + 2 * self.active_contact
        self.poly_pad = self.contact + 2 * self.poly_contact
        self.placement = kit.nm("Gat_a") + 2 * self.contact_gate + self.contact


def plate_lines(name, bits, plates):
    """One plate line a bit, PLP0 up by default."""
    plates = list(plates) if plates is not None else [f"PLP{bit}" for bit in range(bits)]
    if len(plates) != bits:
        raise TrimError(f"{name}: {bits} bits need {bits} plate lines, not {len(plates)}")
    return plates


def unit_size(kit, rules, name, size, what):
    """(width, length) in nm of a unit or fine element given as [width, length] in um."""
    if isinstance(size, (str, bytes)) or not hasattr(size, "__len__") or len(size) != 2:
        raise TrimError(f"{name}: the {what} size is a width and a length in um, not {size!r}")
    width, length = (kit.to_nm(value, f"{what} size") for value in size)
    if width < rules.min_width:
        raise TrimError(f"{name}: {what} width {size[0]} um is below the kit minimum of "
                        f"{rules.min_width / 1000:.3f} um")
    if length < rules.min_length:
        raise TrimError(f"{name}: {what} length {size[1]} um is below the kit minimum of "
                        f"{rules.min_length / 1000:.3f} um")
    return width, length


class TrimArray:
    """One node's trim row: units with their gate on the node and both diffusions on their plate line."""

    kind = "trim"

    def __init__(self, kit, name, unit, fine, bits=5, node="INTP", plates=None, half="PLPH", quarter="PLPQ"):
        if int(bits) != bits or bits < 1:
            raise TrimError(f"{name}: a trim array needs a whole number of bits, not {bits}")
        self.kit = kit
        self.name = name
        self.bits = int(bits)
        self.node = node
        self.plates = plate_lines(name, self.bits, plates)
        self.half, self.quarter = half, quarter
        self.rules = TrimRules(kit)
        try:
            self.unit = self._size(unit, "unit")
            self.fine = self._size(fine, "fine element")
        except KitError as error:
            raise TrimError(f"{name}: {error}") from None
        nets = [OFF] + [net for net in dict.fromkeys(self.plates + [half, quarter]) if net != OFF]
        self.plate_nets = nets
        self.ports = [node] + [net for net in nets if net != OFF] + [OFF]
        self.title = (f"trim array on {node}, {self.bits} binary bits of {unit[0]} um by {unit[1]} um units, "
                      f"a half-step unit and a {fine[0]} um by {fine[1]} um quarter-step element")
        self.islands = self._islands()

    def _size(self, size, what):
        return unit_size(self.kit, self.rules, self.name, size, what)

    def _islands(self):
        islands = []
        for kind, bit, count in island_order(self.bits):
            if kind == "dummy":
                islands.append({"kind": kind, "plate": OFF, "gate": OFF, "size": self.unit, "count": count})
            elif kind == "bit":
                islands.append({"kind": kind, "bit": bit, "plate": self.plates[bit], "gate": self.node,
                                "size": self.unit, "count": count})
            else:
                size = self.unit if kind == "half" else self.fine
                plate = self.half if kind == "half" else self.quarter
                islands.append({"kind": kind, "plate": plate, "gate": self.node, "size": size, "count": count})
        return islands

    # island geometry, in nm
    def contact_gate(self, length):
        """Contact to gate: wide enough for the dogbone pads, and for a strap clear of the gate stub."""
        r = self.rules
        return self.kit.snap_up(max(r.contact_gate, r.active_contact + r.poly_active,
                                    r.metal1_space + r.strap - r.contact // 2 - length // 2))

    def pitch(self, length):
        return length + 2 * self.contact_gate(length) + self.rules.contact

    def island_width(self, island):
        r = self.rules
        _, length = island["size"]
        active = island["count"] * self.pitch(length) + r.pad
        return int(math.ceil((active + r.active_space) / r.placement)) * r.placement

    def vertical(self):
        """Heights of the tracks, contacts and channel for the widest unit."""
        r = self.rules
        width = max(self.unit[0], self.fine[0])
        track_y = lambda index: (2 * index + 1) * r.track // 2
        off_gate, node = track_y(0), track_y(1)
        contact_bottom = self.kit.snap_up(node + r.via // 2 + r.metal1_endcap)
        contact_top = contact_bottom + r.contact
        pad_bottom = contact_top + r.poly_contact + r.poly_active
        widen = self.kit.snap_up(max(r.pad - width, 0) / 2)
        channel_bottom = max(pad_bottom + widen, contact_top + r.gate_contact_active)
        first = math.ceil((channel_bottom + r.pad) / r.track)
        plates = {net: track_y(first + k) for k, net in enumerate(self.plate_nets)}
        height = (first + len(self.plate_nets) + 1) * r.track
        return {"off": off_gate, "node": node, "contact": (contact_bottom, contact_top),
                "channel_bottom": channel_bottom, "plates": plates, "height": height}

    @property
    def width(self):
        return sum(self.island_width(island) for island in self.islands)

    # drawing
    def draw(self, layout, name=None):
        """The row as one cell, islands left to right; returns the cell."""
        kit, r = self.kit, self.rules
        cell = layout.create_cell(name or f"{self.name}_row")
        plan = self.vertical()
        self.plan = plan

        def shape(layer, box):
            cell.shapes(layout.layer(*kit.layer(layer))).insert(box)

        def via(x, y):
            shape("Via1", db.Box(x - r.via // 2, y - r.via // 2, x + r.via // 2, y + r.via // 2))

        contact_bottom, contact_top = plan["contact"]
        self.fingers = []
        self.spans = []
        x0 = 0
        for index, island in enumerate(self.islands):
            width, length = island["size"]
            cell_width = self.island_width(island)
            self.spans.append((x0, x0 + cell_width))
            pitch = self.pitch(length)
            gap = self.contact_gate(length)
            active = island["count"] * pitch + r.pad
            left = x0 + kit.snap_down((cell_width - active) // 2)
            bottom = plan["channel_bottom"]
            middle = bottom + width // 2
            pad_bottom = kit.snap_down(middle - r.pad // 2)
            shape("Activ", db.Box(left, bottom, left + active, bottom + width))
            for k in range(island["count"] + 1):
                x = left + r.pad // 2 + k * pitch
                shape("Activ", db.Box(x - r.pad // 2, pad_bottom, x + r.pad // 2, pad_bottom + r.pad))
                shape("Cont", db.Box(x - r.contact // 2, pad_bottom + r.active_contact,
                                     x + r.contact // 2, pad_bottom + r.active_contact + r.contact))
                track = plan["plates"][island["plate"]]
                shape("Metal1", db.Box(x - r.strap // 2, pad_bottom + r.active_contact - r.metal1_endcap,
                                       x + r.strap // 2, track + r.via_reach))
                via(x, track)
            pad_side = kit.snap_up(max(r.poly_pad - length, 0) / 2)
            for k in range(island["count"]):
                edge = left + r.pad // 2 + k * pitch + r.contact // 2 + gap
                centre = edge + kit.snap_down(length // 2)
                shape("GatPoly", db.Box(edge, contact_bottom - r.poly_contact, edge + length,
                                        bottom + width + r.endcap))
                shape("GatPoly", db.Box(edge - pad_side, contact_bottom - r.poly_contact,
                                        edge + length + pad_side, contact_top + r.poly_contact))
                shape("Cont", db.Box(centre - r.contact // 2, contact_bottom, centre + r.contact // 2, contact_top))
                track = plan["off"] if island["gate"] == OFF else plan["node"]
                shape("Metal1", db.Box(centre - r.strap // 2, track - r.via_reach,
                                       centre + r.strap // 2, contact_top + r.metal1_endcap))
                via(centre, track)
                self.fingers.append({"island": index, "kind": island["kind"], "bit": island.get("bit"),
                                     "gate": island["gate"], "plate": island["plate"],
                                     "x": edge + length / 2, "y": bottom + width / 2, "length": length})
            x0 += cell_width

        # tracks along the whole row, but the off track only under the end islands whose
        # gates it holds: along the row it would sit beside the node track and load it
        margin = math.ceil(kit.nm("Mn_b") / 2 / kit.grid) * kit.grid
        half = r.metal2_width // 2
        self.tracks = {}
        off_gates = [span for span, island in zip(self.spans, self.islands) if island["gate"] == OFF]
        if [span for span in off_gates if span[0] > 0 and span[1] < x0]:
            raise TrimError(f"{self.name}: an island with its gates off sits inside the row, away from both ends")
        off = [db.Box(margin, plan["off"] - half, right - margin, plan["off"] + half)
               for left, right in off_gates if left == 0]
        off += [db.Box(left + margin, plan["off"] - half, x0 - margin, plan["off"] + half)
                for left, right in off_gates if right == x0]
        rows = [(OFF, box) for box in off]
        rows += [(net, db.Box(margin, y - half, x0 - margin, y + half))
                 for net, y in [(self.node, plan["node"])] + list(plan["plates"].items())]
        for net, box in rows:
            shape("Metal2", box)
            self.tracks.setdefault(net, []).append(box)
        self.bbox = db.Box(0, 0, x0, plan["height"])
        self.cell = cell
        return cell

    def centroid(self, select):
        xs = [f["x"] for f in self.fingers if select(f)]
        return sum(xs) / len(xs)

    # standalone cell in a substrate ring
    def build(self, layout):
        row_cell = self.draw(layout)
        cell = Assembly(self.kit, layout, self.name)
        cell.note(row_cell.name, KLAYOUT, "units on dogbone diffusion in islands, which laygo2 cannot draw")
        placed = cell.place(CellTemplate(row_cell, self.bbox, self.tracks), "row", [0, 0],
                            reason="trim row inside the ring")
        self.ring = guard(cell)
        for box in self.tracks[OFF]:
            side = "left" if box.center().x < self.bbox.center().x else "right"
            strap_to_ring(cell, self.ring, box.center().y, box, sides=(side,))
        cell.note("off rails", LAYGO2, "Metal2 from both VSS tracks to the ring")

        half = self.rules.metal2_width // 2
        for net in self.ports:
            if net == OFF:
                continue
            box = self.tracks[net][0]
            y = box.center().y
            cell.label(net, "Metal2", db.Box(box.left, y - half, box.left + 2 * half, y + half))
        side = self.ring["sides"][2]
        y = self.kit.snap_down(side.center().y)
        cell.label(OFF, "Metal1", db.Box(side.left, y - half, side.right, y + half))
        self.placed = placed
        return cell

    def devices(self):
        """Schematic devices: one per bit, the half-step unit, the quarter-step element and the dummies."""
        found = {}
        for finger in self.fingers:
            width, length = self.unit if finger["kind"] != "quarter" else self.fine
            name = {"bit": f"C{finger['bit']}", "half": "CH", "quarter": "CQ", "dummy": "dummy"}[finger["kind"]]
            entry = found.setdefault(name, {"name": name, "drain": finger["plate"], "gate": finger["gate"],
                                            "source": finger["plate"], "body": OFF,
                                            "model": self.kit.device("nmos"), "width": width / 1000,
                                            "length": length / 1000, "fingers": 1, "multiplier": 0})
            entry["multiplier"] += 1
        return list(found.values())

    def intent(self):
        return dict(self.intent_entries(), rings=[ring_intent(self.ring, OFF)])

    def intent_entries(self):
        """Bits and dummies of the row as drawn, without a ring."""
        centre = self.width / 2
        groups = []
        for bit in range(self.bits):
            fingers = [f for f in self.fingers if f["bit"] == bit and f["kind"] == "bit"]
            groups.append({"name": f"bit{bit}", "kind": "common_centroid", "centre_x_um": um(centre),
                           "nets": {"A": [self.node, self.plates[bit], self.plates[bit]]}, "off": OFF,
                           "fingers": [{"device": "A", "x_um": um(f["x"]), "y_um": um(f["y"])} for f in fingers]})
        dummies = [{"row": "trim", "index": k, "x_um": um(f["x"]), "y_um": um(f["y"]), "gate": OFF}
                   for k, f in enumerate(f for f in self.fingers if f["kind"] == "dummy")]
        return {"cell": self.name, "pairs": groups, "dummies": dummies}

    def symmetry(self):
        centre = self.width / 2
        figures = {}
        for bit in range(self.bits):
            offset = self.centroid(lambda f: f["bit"] == bit and f["kind"] == "bit") - centre
            figures[f"bit{bit}"] = {"centroid from the row centre (nm)": f"{offset:.1f}"}
        return figures
