"""Closed substrate guard ring and tap rows, drawn with klayout.db."""

import math
import numbers

import klayout.db as db

from ..layout import KLAYOUT, CellTemplate, grid_point


class TapError(ValueError):
    pass


TAPS = {
    "ptap": {"implant": "pSD", "well": None},
    "ntap": {"implant": None, "well": "NWell"},
}


class TapRules:
    def __init__(self, kit):
        self.contact = kit.nm("Cnt_a")
        self.contact_space = kit.nm("Cnt_b")
        self.enclosure = kit.nm("Cnt_c")
        self.width = self.contact + 2 * self.enclosure
        self.pitch = self.contact + self.contact_space
        self.psd = kit.nm("pSD_c1")
        self.well = kit.nm("NW_e")
        self.keepout = kit.nm("NW_d")
        self.metal1_pitch = max(kit.nm("M1_a"), kit.nm("V1_a") + 2 * kit.nm("V1_c")) + kit.nm("M1_b")


def _spread(start, stop, pitch, grid):
    """Contact centres from start to stop, at least `pitch` apart and symmetric about the middle."""
    span = stop - start
    if span < 0:
        return []
    count = span // pitch + 1
    if count == 1:
        middle = (start + stop) // 2
        return [middle - middle % grid]
    step = span // (count - 1)
    step -= step % (2 * grid)
    middle2 = start + stop
    first2 = middle2 - (count - 1) * step
    # a span of an odd number of grid steps has its middle between grid points
    return [(first2 + 2 * i * step) // 2 // grid * grid for i in range(count)]


def substrate_ring(kit, layout, cell, inner, kind="ptap", shared=()):
    """Draw a closed tap ring whose diffusion starts at `inner` (a db.Box); return its boxes.

    Sides named in `shared` ("bottom", "top") lie on a side of another ring, which holds
    their contacts.
    """
    if kind not in TAPS:
        raise TapError(f"{cell.name}: tap kind '{kind}' is not one of {sorted(TAPS)}")
    rules = TapRules(kit)
    if inner.width() <= 0 or inner.height() <= 0:
        raise TapError(f"{cell.name}: the ring needs a non-empty inner box, not {inner}")
    w = rules.width
    outer = inner.enlarged(w, w)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
    ]

    def put(layer, box):
        cell.shapes(layout.layer(*kit.layer(layer))).insert(box)

    for box in sides:
        put("Activ", box)
        put("Metal1", box)
    if TAPS[kind]["implant"]:
        for box in sides:
            put(TAPS[kind]["implant"], box.enlarged(rules.psd, rules.psd))
    if TAPS[kind]["well"]:
        put(TAPS[kind]["well"], outer.enlarged(rules.well, rules.well))

    half = rules.contact // 2
    centre_bottom = outer.bottom + w // 2
    centre_top = outer.top - w // 2
    centre_left = outer.left + w // 2
    centre_right = outer.right - w // 2
    contacts = []
    for x in _spread(centre_left, centre_right, rules.pitch, kit.grid):
        contacts += [(x, y) for y, side in ((centre_bottom, "bottom"), (centre_top, "top")) if side not in shared]
    for y in _spread(centre_bottom + rules.pitch, centre_top - rules.pitch, rules.pitch, kit.grid):
        contacts += [(centre_left, y), (centre_right, y)]
    for x, y in contacts:
        put("Cont", db.Box(x - half, y - half, x + half, y + half))
    return {"outer": outer, "inner": inner, "sides": sides}


def keepout(kit, layout, cell):
    """The box a substrate ring must stay out of around the devices already in `cell`."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))

    active, poly, metal1 = region("Activ"), region("GatPoly"), region("Metal1")
    implant = region("pSD")
    psd = kit.nm("pSD_c1")
    boxes = []
    if not implant.is_empty():
        # an n-well ring's n+ tap keeps off the p+ implant of the devices it ties
        boxes.append(implant.bbox().enlarged(*(2 * [kit.nm("pSD_d")])))
    if not active.is_empty():
        boxes.append(active.bbox().enlarged(*(2 * [max(kit.nm("Act_b"), kit.nm("pSD_d") + psd)])))
        gates = active & poly
        if not gates.is_empty():
            boxes.append(gates.bbox().enlarged(*(2 * [kit.nm("pSD_j") + psd])))
    if not poly.is_empty():
        boxes.append(poly.bbox().enlarged(*(2 * [kit.nm("Gat_d")])))
    if not metal1.is_empty():
        boxes.append(metal1.bbox().enlarged(*(2 * [kit.nm("M1_b")])))
    if not boxes:
        raise TapError(f"{cell.name} holds nothing for a ring to guard")
    box = boxes[0]
    for other in boxes[1:]:
        box = box + other
    return box


def ring_lines(kit, keep, x_pitch, y_pitch, axis=None, x_origin=0):
    """Centre lines of the ring sides: outside `keep`, the vertical sides on Metal1 tracks.

    With an axis point the ring is symmetric through it, and the horizontal sides
    sit on Metal2 tracks too.
    """
    half = TapRules(kit).width // 2
    if axis is not None:
        left = axis[0] - x_pitch // 2
        while left > keep.left - half:
            left -= x_pitch
        bottom = axis[1] - y_pitch // 2
        while bottom > keep.bottom - half:
            bottom -= y_pitch
        return left, bottom, 2 * axis[0] - left, 2 * axis[1] - bottom
    left = x_origin + math.floor((keep.left - half - x_origin) / x_pitch) * x_pitch
    right = x_origin + math.ceil((keep.right + half - x_origin) / x_pitch) * x_pitch
    bottom = kit.snap_down(keep.bottom - half)
    top = kit.snap_up(keep.top + half)
    return left, bottom, right, top


def ring_inner(kit, lines):
    half = TapRules(kit).width // 2
    left, bottom, right, top = lines
    return db.Box(left + half, bottom + half, right - half, top - half)


RING_NAMES = {"ptap": "substrate ring", "ntap": "n-well ring"}
RING_KINDS = {"ptap": "substrate", "ntap": "nwell"}


def um(value):
    return round(value / 1000.0, 4)


def _outline_um(shape):
    if isinstance(shape, db.Box):
        return [um(v) for v in (shape.left, shape.bottom, shape.right, shape.top)]
    return [[um(point.x), um(point.y)] for point in shape.each_point_hull()]


def ring_intent(ring, net, name=None):
    """A ring's entry in the intent file: its outer and inner outline, each a box or a polygon's points."""
    entry = {"kind": RING_KINDS[ring.get("kind", "ptap")], "net": net,
             "outer_um": _outline_um(ring["outer"]), "inner_um": _outline_um(ring["inner"])}
    if name:
        entry["name"] = name
    return entry


def guard(assembly, axis=None, kind="ptap"):
    """Draw a tap ring around all that `assembly` holds so far, its vertical sides on Metal1 tracks."""
    kit, grids = assembly.kit, assembly.grids
    m12 = grids.routing["m1m2"]
    assembly.flush()
    keep = keepout(kit, assembly.layout, assembly.cell)
    lines = ring_lines(kit, keep, grids.metal["Metal1"].pitch, grids.row_pitch, axis=axis,
                       x_origin=int(m12[[0, 0]][0]))
    return draw_ring(assembly, lines, kind)


def draw_ring(assembly, lines, kind="ptap", shared=()):
    """A closed tap ring on the given centre lines (left, bottom, right, top)."""
    ring = substrate_ring(assembly.kit, assembly.layout, assembly.cell, ring_inner(assembly.kit, lines), kind, shared)
    ring["lines"] = lines
    ring["kind"] = kind
    assembly.note(RING_NAMES.get(kind, kind), KLAYOUT, "a closed loop is not a laygo2 object")
    return ring


def merged_ring(kit, rings):
    """Outer and inner outline of the one loop that rings standing on each other's sides form.

    The rings' outer boxes must join into one polygon without holes."""
    width = TapRules(kit).width
    outer = db.Region()
    for ring in rings:
        outer.insert(ring["outer"])
    outer.merge()
    inner = outer.sized(-width)
    if outer.count() != 1 or inner.count() != 1 or outer[0].holes() or inner[0].holes():
        raise TapError(f"the rings {[str(ring['outer']) for ring in rings]} do not join into one loop")
    return {"outer": outer[0], "inner": inner[0], "kind": rings[0].get("kind", "ptap")}


def clear_tap(kit, layout, cell, box, layers=("Activ", "Metal1")):
    """Take a stretch of tap out of a ring: `layers` cut back to `box`'s edges and every contact touching it removed.

    The implant stays, as it was drawn around the tap before."""
    for name in layers:
        shapes = cell.shapes(layout.layer(*kit.layer(name)))
        touched = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().overlaps(box)]
        cut = db.Region()
        for shape in touched:
            cut.insert(shape.polygon)
            shapes.erase(shape)
        shapes.insert(cut - db.Region(box))
    contacts = cell.shapes(layout.layer(*kit.layer("Cont")))
    for shape in list(contacts.each()):
        if shape.bbox().overlaps(box):
            contacts.erase(shape)


def strap_to_ring(assembly, ring, y, track, sides=("left", "right")):
    """Metal2 from the ends of a horizontal track at height y out to the ring, with a Via1 onto it."""
    m12 = assembly.grids.routing["m1m2"]
    pitch = assembly.grids.metal["Metal1"].pitch
    left, _, right, _ = ring["lines"]
    for side in sides:
        x, gap, sense = (left, track.left - left, 1) if side == "left" else (right, right - track.right, -1)
        start = grid_point(m12, x, y)
        steps = -(-gap // pitch)
        assembly.route("m1m2", [start, [start[0] + sense * steps, start[1]]])
        assembly.via("m1m2", start)


class TapRow:
    """A continuous tap strip with contacts on the Metal1 routing pitch and Metal1 over it.

    `name` is the cell the strip belongs to, which its errors name.
    """

    def __init__(self, kit, name, kind, pitches, net):
        if kind not in TAPS:
            raise TapError(f"{name}: tap kind '{kind}' is not one of {sorted(TAPS)}")
        whole = not isinstance(pitches, bool) and isinstance(pitches, numbers.Real) and float(pitches).is_integer()
        if not whole or pitches < 1:
            raise TapError(f"{name}: a tap row spans a whole number of placement pitches, not {pitches!r}")
        self.kit = kit
        self.name = name
        self.kind = kind
        self.pitches = int(pitches)
        self.net = net
        self.rules = TapRules(kit)

    def draw(self, layout, name, placement_pitch, row_pitch):
        rules = self.rules
        cell = layout.create_cell(name)
        width = self.pitches * placement_pitch
        grow = rules.psd if self.kind == "ptap" else rules.well
        needed = rules.width + 2 * (grow + rules.keepout)
        # an odd count of pitches puts the strip on a Metal2 track
        count = int(math.ceil(needed / row_pitch))
        height = (count + 1 - count % 2) * row_pitch
        if width < 2 * (grow + rules.keepout) + rules.contact + 2 * rules.enclosure:
            raise TapError(f"{self.name}: a tap row of {self.pitches} pitches is too short to hold one contact")
        bottom = (height - rules.width) // 2
        bottom = self.kit.snap_down(bottom)
        active = db.Box(grow + rules.keepout, bottom, width - grow - rules.keepout, bottom + rules.width)

        def put(layer, box):
            cell.shapes(layout.layer(*self.kit.layer(layer))).insert(box)

        put("Activ", active)
        put("Metal1", active)
        if self.kind == "ptap":
            put("pSD", active.enlarged(grow, grow))
        else:
            put("NWell", active.enlarged(grow, grow))
        half = rules.contact // 2
        y = active.center().y
        for x in _spread(active.left + rules.width // 2, active.right - rules.width // 2,
                         rules.metal1_pitch, self.kit.grid):
            put("Cont", db.Box(x - half, y - half, x + half, y + half))
        self.cell = cell
        self.active = active
        self.bbox = db.Box(0, 0, width, height)
        self.template = CellTemplate(cell, self.bbox, {self.net: [active]}, layer="Metal1")
        return cell
