"""Folded trim array: a few short rows of MOS-capacitor units in one substrate ring, every bit centred in x and y."""

import math
import numbers

import klayout.db as db

from ..kit import KitError
from ..layout import KLAYOUT, Assembly, CellTemplate
from .ring import draw_ring, keepout, ring_intent, ring_lines, um
from .trim import OFF, TrimError, TrimRules, plate_lines, unit_size

SIDES = ("left", "right")
HALF, QUARTER = ("half", None), ("quarter", None)


def bit(number):
    return ("bit", number)


def units_above(bits):
    """Units of bits 2 and up in the rows above the middle row; the rows below mirror them."""
    return 2 ** (bits - 1) - 2


def folded_pattern(bits, rows, name="trim"):
    """Units of each row from left to right, bottom row first.

    The middle row holds bit 0 with TRIMH left and TRIMQ right of it, and bit 1 at both
    ends. Bits 2 and up fill the rows above in pairs mirrored about the centre column,
    with one unit on the column in a row of odd count, and the rows below repeat the
    rows above in mirror order. Each bit's pairs go round the rows, so every large bit
    has units in every row it can reach.
    """
    if isinstance(rows, bool) or not isinstance(rows, numbers.Real) or int(rows) != rows or rows < 1:
        raise TrimError(f"{name}: a folded trim array needs a whole number of rows, not {rows!r}")
    rows = int(rows)
    if rows % 2 == 0:
        raise TrimError(f"{name}: {rows} rows cannot centre the bits: bit 0 is one unit and needs a middle row")
    above = rows // 2
    units = units_above(bits)
    if above == 0 and units:
        raise TrimError(f"{name}: one row cannot centre the bits: bits 2 to {bits - 1} need rows above and "
                        f"below the middle row")
    if units < above:
        raise TrimError(f"{name}: {rows} rows cannot centre the bits: {units} units above the middle row "
                        f"leave a row empty")

    base, extra = divmod(units, above) if above else (0, 0)
    counts = [base + (1 if k < extra else 0) for k in range(above)]
    centre = [count % 2 for count in counts]

    # centre-column units in even numbers, so that what is left of each bit goes in pairs
    need = {number: 2 ** (number - 1) for number in range(2, bits)}
    on_column = {}
    free = [k for k in range(above) if centre[k]]
    for number in range(2, bits):
        take = min(need[number], len(free)) // 2 * 2
        for k in free[:take]:
            on_column[k] = number
        free = free[take:]
        need[number] -= take

    room = [(count - mid) // 2 for count, mid in zip(counts, centre)]
    outward = [[] for _ in range(above)]
    turn = 0
    for number in range(bits - 1, 1, -1):
        for _ in range(need[number] // 2):
            while len(outward[turn]) == room[turn]:
                turn = (turn + 1) % above
            outward[turn].append(number)
            turn = (turn + 1) % above

    upper = []
    for k, numbers_out in enumerate(outward):
        # inner rows put their largest bit next to the column, the next row its smallest
        numbers_out.sort(reverse=(k % 2 == 0))
        half = [bit(number) for number in numbers_out]
        upper.append(half[::-1] + ([bit(on_column[k])] if k in on_column else []) + half)
    middle = [bit(1), HALF, bit(0), QUARTER, bit(1)]
    return upper[::-1] + [middle] + upper


class FoldedRules(TrimRules):
    """Spacings of the folded array in nm, from the kit's rules."""

    def __init__(self, kit):
        super().__init__(kit)
        self.poly_space = kit.nm("Gat_b")
        # the wide-line space, since the dummies' Metal1 is wider than the M1.e limit
        self.metal1_space = max(kit.nm("M1_b"), kit.nm("M1_e"))
        self.via1 = kit.nm("V1_a")
        self.metal1_width = self.strap
        self.via1_reach = self.via_reach
        self.via = kit.nm("Vn_a")
        self.metal_width = self.metal2_width
        self.metal_space = kit.nm("Mn_b")
        self.metal_reach = self.via // 2 + max(kit.nm("Vn_c1"), kit.nm("V1_c1"))
        self.node_pad = kit.snap_up(max(self.contact + 2 * self.metal1_endcap, self.via1 + 2 * kit.nm("V1_c1"),
                                        math.sqrt(kit.rule("M1_d")) * 1000))
        self.margin = max(self.metal1_space, self.metal_space, self.poly_space)


class FoldedTrimArray:
    """One node's trim array folded into rows, its unit gates strapped in poly and joined by a node spine."""

    kind = "trim"

    def __init__(self, kit, name, unit, fine, bits=5, rows=5, node="INTP", plates=None, half="PLPH",
                 quarter="PLPQ", side="right"):
        if isinstance(bits, bool) or not isinstance(bits, numbers.Real) or int(bits) != bits or bits < 2:
            raise TrimError(f"{name}: a folded trim array needs a whole number of bits, at least 2, not {bits!r}")
        self.kit = kit
        self.name = name
        self.bits = int(bits)
        self.node = node
        self.plates = plate_lines(name, self.bits, plates)
        if len(set(self.plates)) != self.bits or {half, quarter} & set(self.plates):
            raise TrimError(f"{name}: every bit needs a plate line of its own; only the half and quarter "
                            f"steps may share one")
        if {node, OFF} & set(self.plates + [half, quarter]):
            raise TrimError(f"{name}: a plate line cannot be the node {node} or the off rail {OFF}")
        if side not in SIDES:
            raise TrimError(f"{name}: the node leaves on the left or the right side, not {side!r}")
        self.half, self.quarter, self.side = half, quarter, side
        self.rules = FoldedRules(kit)
        try:
            self.unit = self._size(unit, "unit")
            self.fine = self._size(fine, "fine element")
        except KitError as error:
            raise TrimError(f"{name}: {error}") from None
        if self.fine[0] != self.unit[0]:
            raise TrimError(f"{name}: the fine element must be as wide as a unit ({unit[0]} um), not {fine[0]} um")
        self.pattern = folded_pattern(self.bits, rows, name)
        r = self.rules
        self.dogbone = self.unit[0] < r.pad
        # dogbone pads are held the poly-to-diffusion space away from the gate
        self.gate_gap = max(r.contact_gate, r.active_contact + r.poly_active) if self.dogbone else r.contact_gate
        self.columns = list(dict.fromkeys(self.plates + [half, quarter]))
        self.ports = [node] + self.columns + [OFF]
        self.title = (f"folded trim array on {node}, {self.bits} binary bits of {unit[0]} um by {unit[1]} um units "
                      f"in {len(self.pattern)} rows, a half-step unit and a {fine[0]} um by {fine[1]} um "
                      f"quarter-step element")

    def _size(self, size, what):
        return unit_size(self.kit, self.rules, self.name, size, what)

    def plate(self, role):
        kind, number = role
        return self.plates[number] if kind == "bit" else (self.half if kind == "half" else self.quarter)

    @staticmethod
    def role_order(role):
        kind, number = role
        return (0, number) if kind == "bit" else ((1, 0) if kind == "half" else (2, 0))

    # geometry, in nm, in the orientation with the node on the right and the array centre at x = 0
    def pitch(self, length):
        return length + 2 * self.gate_gap + self.rules.contact

    def _even(self, value):
        step = 2 * self.kit.grid
        return int(math.ceil(value / step - 1e-9)) * step

    def _rows(self):
        """Islands of every row: role, unit count, gate length, place and gates."""
        kit, r = self.kit, self.rules
        unit_length = self.unit[1]
        active = lambda count, length: count * self.pitch(length) + r.pad

        rows = []
        for units in self.pattern:
            islands = []
            for role in units:
                if islands and islands[-1]["role"] == role:
                    islands[-1]["count"] += 1
                else:
                    length = self.fine[1] if role == QUARTER else unit_length
                    islands.append({"role": role, "count": 1, "length": length})
            for island in islands:
                island["active"] = active(island["count"], island["length"])
            for k, island in enumerate(islands):
                island["slot"] = self._even(max(island["active"], islands[-1 - k]["active"]))
            rows.append(islands)

        natural = [sum(i["slot"] for i in islands) + (len(islands) - 1) * r.active_space for islands in rows]
        span = self._even(max(natural))
        self.span = span
        for islands, length in zip(rows, natural):
            # a short row takes its slack in the breaks between islands, symmetric about the centre
            breaks = [r.active_space] * (len(islands) - 1)
            slack = span - length
            if breaks:
                each = slack // len(breaks) // (2 * kit.grid) * 2 * kit.grid
                breaks = [b + each for b in breaks]
                rest = slack - each * len(breaks)
                middle = len(breaks) // 2
                if len(breaks) % 2:
                    breaks[middle] += rest
                else:
                    breaks[middle - 1] += rest // 2
                    breaks[middle] += rest // 2
                start = -span // 2
            else:
                start = -islands[0]["slot"] // 2
            slots, x = [], start
            for k, island in enumerate(islands):
                slots.append(x)
                x += island["slot"] + (breaks[k] if k < len(breaks) else 0)
            count = len(islands)
            for k, island in enumerate(islands):
                partner = islands[count - 1 - k]
                if k > count - 1 - k and partner["active"] == island["active"]:
                    island["left"] = -(partner["left"] + partner["active"])
                elif k > count - 1 - k:
                    island["left"] = -(slots[count - 1 - k] + partner["slot"]) + kit.snap_down(
                        (island["slot"] - island["active"]) / 2)
                else:
                    island["left"] = slots[k] + kit.snap_down((island["slot"] - island["active"]) / 2)
            for island in islands:
                self._fill(island)
        return rows

    def _fill(self, island):
        r = self.rules
        left, length = island["left"], island["length"]
        step = self.pitch(length)
        island["contacts"] = [left + r.pad // 2 + k * step for k in range(island["count"] + 1)]
        first = left + r.pad // 2 + r.contact // 2 + self.gate_gap
        island["gates"] = [(first + k * step, first + k * step + length) for k in range(island["count"])]

    def _vertical(self):
        """Heights from a row's strap-side diffusion edge, positive into the row and beyond."""
        kit, r = self.kit, self.rules
        width = self.unit[0]
        levels = {}
        levels["pad"] = max(r.pad, width)
        levels["contact"] = kit.snap_down(levels["pad"] / 2) - r.contact // 2
        levels["strap_gap"] = max(r.poly_active, r.contact_gate - levels["contact"])
        levels["strap"] = self._even(max(r.min_length, r.endcap - levels["strap_gap"]))
        levels["strap_middle"] = -(levels["strap_gap"] + levels["strap"] // 2)
        levels["strap_side"] = max(levels["strap_gap"] + levels["strap"] // 2 + max(r.poly_pad, r.node_pad) // 2,
                              levels["strap_gap"] + levels["strap"], r.endcap)

        # dummy gate contact past the far side of the diffusion
        length = self.unit[1]
        bottom = width + r.gate_contact_active
        if self.dogbone and (length - r.contact) // 2 + self.gate_gap - r.active_contact < r.gate_contact_active:
            bottom = max(bottom, levels["pad"] + r.gate_contact_active)
        if r.poly_pad > length:
            widen = (r.poly_pad - length) / 2
            if not self.dogbone or widen > self.gate_gap - r.active_contact - r.poly_active:
                bottom = max(bottom, levels["pad"] + r.poly_active + r.poly_contact)
        levels["dummy_contact"] = kit.snap_up(bottom)
        levels["dummy_top"] = levels["dummy_contact"] + r.contact + r.poly_contact
        levels["blob"] = (levels["contact"] - r.metal1_endcap, levels["dummy_contact"] + r.contact + r.metal1_endcap)
        # plate tracks start a space clear of the gate ends, so they do not sit on the node's poly
        levels["track"] = kit.snap_up(width + r.endcap + r.metal_space + r.metal_width / 2)
        return levels

    def _plate_side(self, tracks):
        levels, r = self.levels, self.rules
        last = levels["track"] + (tracks - 1) * r.track
        return max(last + r.via1_reach, last + r.metal_width // 2, levels["dummy_top"],
                   levels["blob"][1]) - self.unit[0]

    def _stack(self, rows):
        """Orientation, strap partner and strip edge of every row, mirrored about the middle row."""
        r, levels = self.rules, self.levels
        width = self.unit[0]
        count = len(rows)
        middle = count // 2
        up = {middle: True}
        partner = {}
        k = 1
        while k <= middle:
            if k + 1 <= middle:
                up[middle + k], up[middle + k + 1] = False, True
                partner[middle + k], partner[middle + k + 1] = middle + k + 1, middle + k
                up[middle - k], up[middle - k - 1] = True, False
                partner[middle - k], partner[middle - k - 1] = middle - k - 1, middle - k
                k += 2
            else:
                up[middle + k], up[middle - k] = True, False
                k += 1

        tracks = [len({island["role"] for island in islands}) for islands in rows]
        below = lambda index: levels["strap_side"] if up[index] else self._plate_side(tracks[index])
        above = lambda index: self._plate_side(tracks[index]) if up[index] else levels["strap_side"]
        bottoms = {middle: 0}
        previous = middle
        for k in range(1, middle + 1):
            index = middle + k
            if partner.get(index) == previous:
                step = width + 2 * levels["strap_gap"] + levels["strap"]
            else:
                reach = max(above(middle), below(middle)) if k == 1 else above(previous)
                step = width + reach + below(index) + r.margin
            bottoms[index] = bottoms[previous] + step
            # the row below mirrors the one above about the middle row's centre line
            bottoms[middle - k] = -bottoms[index]
            previous = index
        return [{"up": up[index], "partner": partner.get(index), "bottom": bottoms[index],
                 "edge": bottoms[index] if up[index] else bottoms[index] + width,
                 "sense": 1 if up[index] else -1, "tracks": tracks[index]} for index in range(count)]

    def plan(self):
        """Every shape of the array, with its fingers, tracks and spine, before the side is chosen."""
        kit, r = self.kit, self.rules
        self.levels = levels = self._vertical()
        width, unit_length = self.unit
        rows = self._rows()
        stack = self._stack(rows)
        span = self.span
        half_gap = max(r.contact // 2 + r.gate_contact_active, r.poly_pad // 2 + r.poly_active,
                       r.node_pad // 2 + r.metal1_space + r.metal1_width // 2 - r.pad // 2,
                       r.metal_width // 2 + r.metal_space + r.metal_reach - r.pad // 2)
        gap = self._even(2 * half_gap)
        spine_x = span // 2 + gap // 2
        dummy = {"role": None, "count": 1, "length": unit_length,
                 "active": self.pitch(unit_length) + r.pad}
        shapes = []
        fingers = []
        straps, off_ends = [], []
        column = {net: k for k, net in enumerate(self.columns)}
        column_x = {net: -span // 2 - r.track // 2 - k * r.track for net, k in column.items()}
        track_boxes = {}
        vias2 = []

        def put(layer, box):
            shapes.append((layer, box))

        for index, (islands, row) in enumerate(zip(rows, stack)):
            edge, sense = row["edge"], row["sense"]

            def box(x0, u0, x1, u1):
                y0, y1 = edge + sense * u0, edge + sense * u1
                return db.Box(x0, min(y0, y1), x1, max(y0, y1))

            centre_y = row["bottom"] + width / 2
            ends = [dict(dummy, left=-span // 2 - r.active_space - dummy["active"]),
                    dict(dummy, left=span // 2 + gap)]
            for end in ends:
                self._fill(end)
            roles = sorted({island["role"] for island in islands}, key=self.role_order)
            track_u = {role: levels["track"] + k * r.track for k, role in enumerate(roles)}

            # diffusion, contacts and gates
            for island in [ends[0]] + islands + [ends[1]]:
                left = island["left"]
                put("Activ", box(left, 0, left + island["active"], width))
                for x in island["contacts"]:
                    if self.dogbone:
                        put("Activ", box(x - r.pad // 2, 0, x + r.pad // 2, levels["pad"]))
                    put("Cont", box(x - r.contact // 2, levels["contact"],
                                    x + r.contact // 2, levels["contact"] + r.contact))
                off = island["role"] is None
                for gate_left, gate_right in island["gates"]:
                    if off:
                        reach = levels["strap_middle"] if row["partner"] is not None else -r.endcap
                        put("GatPoly", box(gate_left, reach, gate_right, levels["dummy_top"]))
                        middle = (gate_left + gate_right) // 2
                        if r.poly_pad > island["length"]:
                            put("GatPoly", box(middle - r.poly_pad // 2, levels["dummy_contact"] - r.poly_contact,
                                               middle + r.poly_pad // 2, levels["dummy_top"]))
                        put("Cont", box(middle - r.contact // 2, levels["dummy_contact"],
                                        middle + r.contact // 2, levels["dummy_contact"] + r.contact))
                    else:
                        put("GatPoly", box(gate_left, -(levels["strap_gap"] + levels["strap"]),
                                           gate_right, width + r.endcap))
                    kind = "dummy" if off else island["role"][0]
                    fingers.append({"row": index, "kind": kind, "bit": None if off else island["role"][1],
                                    "gate": OFF if off else self.node,
                                    "plate": OFF if off else self.plate(island["role"]),
                                    "x": (gate_left + gate_right) / 2, "y": centre_y, "length": island["length"]})
                if off:
                    contacts = island["contacts"]
                    blob = box(contacts[0] - r.metal1_width // 2, levels["blob"][0],
                               contacts[-1] + r.metal1_width // 2, levels["blob"][1])
                    put("Metal1", blob)
                    off_ends.append(blob)
                    continue

                # plate stubs out to the row's track of their plate
                u = track_u[island["role"]]
                for x in island["contacts"]:
                    put("Metal1", box(x - r.metal1_width // 2, levels["contact"] - r.metal1_endcap,
                                      x + r.metal1_width // 2, u + r.via1_reach))
                    put("Via1", box(x - r.via1 // 2, u - r.via1 // 2, x + r.via1 // 2, u + r.via1 // 2))

            # plate tracks out to their columns
            for role in roles:
                net = self.plate(role)
                right = max(x for island in islands if island["role"] == role for x in island["contacts"])
                u = track_u[role]
                track = box(column_x[net] - r.metal_reach, u - r.metal_width // 2,
                            right + r.metal_reach, u + r.metal_width // 2)
                put("Metal2", track)
                track_boxes.setdefault(net, []).append(track)
                y = edge + sense * u
                vias2.append((net, y))
                put("Via2", db.Box(column_x[net] - r.via // 2, y - r.via // 2, column_x[net] + r.via // 2,
                                   y + r.via // 2))

            # We strap the gates in poly, one strap for two rows where they face each other. A Metal1
            # strap would need a poly pad and contact on every gate, and the edges of that field
            # poly add more fringe to the node than the strap itself costs. The straps end at one
            # contact each under the Metal2 spine, which runs in a gap before the node-side dummies.
            if row["partner"] is None or row["partner"] > index:
                served = [islands] + ([rows[row["partner"]]] if row["partner"] is not None else [])
                start = min(gate[0] for group in served for island in group for gate in island["gates"])
                put("GatPoly", box(start, -(levels["strap_gap"] + levels["strap"]),
                                   spine_x + r.poly_pad // 2, -levels["strap_gap"]))
                middle_y = edge + sense * levels["strap_middle"]
                straps.append(middle_y)
                put("GatPoly", db.Box(spine_x - r.poly_pad // 2, middle_y - r.poly_pad // 2,
                                      spine_x + r.poly_pad // 2, middle_y + r.poly_pad // 2))
                put("Cont", db.Box(spine_x - r.contact // 2, middle_y - r.contact // 2,
                                   spine_x + r.contact // 2, middle_y + r.contact // 2))
                put("Metal1", db.Box(spine_x - r.node_pad // 2, middle_y - r.node_pad // 2,
                                     spine_x + r.node_pad // 2, middle_y + r.node_pad // 2))
                put("Via1", db.Box(spine_x - r.via1 // 2, middle_y - r.via1 // 2,
                                   spine_x + r.via1 // 2, middle_y + r.via1 // 2))

        # node spine, and the plate columns down to the lowest track
        spine = db.Box(spine_x - r.metal_width // 2, min(straps) - r.metal_reach,
                       spine_x + r.metal_width // 2, max(straps) + r.metal_reach)
        put("Metal2", spine)
        lowest = min(y for _, y in vias2)
        columns = {}
        for net, x in column_x.items():
            top = max(y for name, y in vias2 if name == net)
            columns[net] = db.Box(x - r.metal_width // 2, lowest - r.metal_reach, x + r.metal_width // 2,
                                  top + r.metal_reach)
            put("Metal3", columns[net])
        return {"shapes": shapes, "fingers": fingers, "spine": spine, "columns": columns, "tracks": track_boxes,
                "rows": rows, "stack": stack, "gap": gap, "centre_y": width / 2, "straps": straps,
                "off_ends": off_ends}

    # drawing
    def draw(self, layout, name=None):
        """The array without its ring, as one cell with its corner at the origin; returns the cell."""
        plan = self.plan()
        whole = db.Box()
        for _, shape in plan["shapes"]:
            whole += shape
        dx, dy = -whole.left, -whole.bottom
        size = whole.width()
        flip = self.side == "left"
        x_of = (lambda x: size - (x + dx)) if flip else (lambda x: x + dx)

        def place(shape):
            x0, x1 = sorted((x_of(shape.left), x_of(shape.right)))
            return db.Box(x0, shape.bottom + dy, x1, shape.top + dy)

        cell = layout.create_cell(name or f"{self.name}_array")
        for layer, shape in plan["shapes"]:
            cell.shapes(layout.layer(*self.kit.layer(layer))).insert(place(shape))
        self.fingers = [dict(f, x=x_of(f["x"]), y=f["y"] + dy) for f in plan["fingers"]]
        self.centre = (x_of(0), plan["centre_y"] + dy)
        self.spine = place(plan["spine"])
        self.column_boxes = {net: place(box) for net, box in plan["columns"].items()}
        self.tracks = {self.node: [self.spine]}
        for net, boxes in plan["tracks"].items():
            self.tracks.setdefault(net, []).extend(place(box) for box in boxes)
        self.off_ends = [place(box) for box in plan["off_ends"]]
        self.straps = [y + dy for y in plan["straps"]]
        self.rows = plan["rows"]
        self.stack = plan["stack"]
        self.bbox = db.Box(0, 0, size, whole.height())
        self.cell = cell
        return cell

    @property
    def width(self):
        return self.bbox.width()

    @property
    def height(self):
        return self.bbox.height()

    def centroid(self, select):
        chosen = [f for f in self.fingers if select(f)]
        return (sum(f["x"] for f in chosen) / len(chosen), sum(f["y"] for f in chosen) / len(chosen))

    def picture(self):
        """The pattern as drawn, top row first: bit numbers, H and Q for the fine steps, d for a dummy."""
        lines = []
        for islands in reversed(self.rows):
            marks = []
            for island in islands:
                kind, number = island["role"]
                mark = str(number) if kind == "bit" else kind[0].upper()
                marks.append(" ".join([mark] * island["count"]))
            if self.side == "left":
                marks.reverse()
            lines.append(" | ".join(["d"] + marks + ["d"]))
        return lines

    # standalone cell in a substrate ring
    def build(self, layout):
        array = self.draw(layout)
        kit = self.kit
        cell = Assembly(kit, layout, self.name)
        cell.note(array.name, KLAYOUT, "units on dogbone diffusion in islands with poly gate straps, "
                                       "which laygo2 cannot draw")
        self.placed = cell.place(CellTemplate(array, self.bbox, self.tracks), "array", [0, 0],
                                 reason="folded array inside the ring")
        cell.flush()

        # the ring goes round the plate columns too, although they are not on its layers
        keep = keepout(kit, layout, cell.cell)
        for box in self.column_boxes.values():
            keep += box
        keep += self.spine
        grids = cell.grids
        lines = ring_lines(kit, keep, grids.metal["Metal1"].pitch, grids.row_pitch,
                           x_origin=int(grids.routing["m1m2"][[0, 0]][0]))
        self.ring = draw_ring(cell, lines)
        inner = self.ring["inner"]
        overlap = (self.ring["outer"].width() - inner.width()) // 4
        for blob in self.off_ends:
            if blob.center().x < self.bbox.center().x:
                cell.shape("Metal1", db.Box(inner.left - overlap, blob.bottom, blob.left, blob.top))
            else:
                cell.shape("Metal1", db.Box(blob.right, blob.bottom, inner.right + overlap, blob.top))
        cell.note("dummy straps", KLAYOUT, "Metal1 from every row-end dummy out to the ring")

        half = self.rules.metal_width // 2
        spine = self.spine
        cell.label(self.node, "Metal2", db.Box(spine.left, spine.bottom, spine.right, spine.bottom + 2 * half))
        for net, box in self.column_boxes.items():
            cell.label(net, "Metal3", db.Box(box.left, box.bottom, box.right, box.bottom + 2 * half))
        side = self.ring["sides"][0]
        y = kit.snap_down(side.center().y)
        cell.label(OFF, "Metal1", db.Box(side.left, y - half, side.right, y + half))
        return cell

    def devices(self):
        """Schematic devices: one per bit, the half-step unit, the quarter-step element and the dummies."""
        found = {}
        order = [f"C{number}" for number in range(self.bits)] + ["CH", "CQ", "dummy"]
        for finger in self.fingers:
            width, length = self.fine if finger["kind"] == "quarter" else self.unit
            name = {"bit": f"C{finger['bit']}", "half": "CH", "quarter": "CQ", "dummy": "dummy"}[finger["kind"]]
            entry = found.setdefault(name, {"name": name, "drain": finger["plate"], "gate": finger["gate"],
                                            "source": finger["plate"], "body": OFF,
                                            "model": self.kit.device("nmos"), "width": width / 1000,
                                            "length": length / 1000, "fingers": 1, "multiplier": 0})
            entry["multiplier"] += 1
        return [found[name] for name in order if name in found]

    def intent(self):
        return dict(self.intent_entries(), rings=[ring_intent(self.ring, OFF)])

    def intent_entries(self):
        """Bits centred on the array in x and y, and every dummy, without the ring."""
        centre_x, centre_y = self.centre
        groups = []
        for number in range(self.bits):
            chosen = [f for f in self.fingers if f["kind"] == "bit" and f["bit"] == number]
            plate = self.plates[number]
            groups.append({"name": f"bit{number}", "kind": "common_centroid", "centre_x_um": um(centre_x),
                           "centre_y_um": um(centre_y), "nets": {"A": [self.node, plate, plate]}, "off": OFF,
                           "fingers": [{"device": "A", "x_um": um(f["x"]), "y_um": um(f["y"])} for f in chosen]})
        dummies = []
        for index in range(len(self.pattern)):
            row = sorted((f for f in self.fingers if f["row"] == index and f["kind"] == "dummy"),
                         key=lambda f: f["x"])
            dummies += [{"row": f"row{index}", "index": k, "x_um": um(f["x"]), "y_um": um(f["y"]), "gate": OFF}
                        for k, f in enumerate(row)]
        return {"cell": self.name, "pairs": groups, "dummies": dummies}

    def symmetry(self):
        centre_x, centre_y = self.centre
        figures = {}
        for number in range(self.bits):
            x, y = self.centroid(lambda f: f["kind"] == "bit" and f["bit"] == number)
            figures[f"bit{number}"] = {"centroid from the array centre in x (nm)": f"{x - centre_x:.1f}",
                                       "centroid from the array centre in y (nm)": f"{y - centre_y:.1f}"}
        return figures
