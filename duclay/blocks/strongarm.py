"""The whole StrongARM block: folded trim arrays beside the core, plate drivers below and the SR latch on top."""

import math

import klayout.db as db

from .. import netlist
from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..primitives.folded import FoldedTrimArray
from ..primitives.logic import LogicError, SRLatch, TrimDrivers
from ..primitives.ring import (TapRules, clear_tap, keepout, merged_ring, ring_inner, ring_intent, substrate_ring,
                               um)
from ..primitives.trim import TrimError
from .core import CoreError, StrongArmCore

P_PLATES = [f"PLP{bit}" for bit in range(5)]
Q_PLATES = [f"PLQ{bit}" for bit in range(5)]


class BlockError(ValueError):
    pass


def strip_labels(kit, layout, cell):
    """Remove the port shapes of a part, so that only the block's own ports are labelled."""
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        for purpose in ("pin", "label"):
            index = layout.find_layer(*kit.layer(name, purpose))
            if index is not None:
                cell.shapes(index).clear()


class StrongArmBlock:
    """Core on the axis with the INTP array left and the INTQ array right, drivers under them, latch on top."""

    def __init__(self, kit, name, sizing):
        self.kit = kit
        self.name = name
        self.sizing = sizing
        self.ports = list(netlist.BLOCK_PORTS)
        self.title = "StrongARM sense amplifier with SR latch and 5-bit signed offset trim"
        unit, fine = sizing.unit, sizing.fine
        size = ((unit.width, unit.length), (fine.width, fine.length))
        try:
            self.core = StrongArmCore(kit, f"{name}_core", sizing, shared_substrate=True)
            self.trim_p = FoldedTrimArray(kit, f"{name}_trim_p", *size, node="INTP", plates=P_PLATES,
                                          half="PLPH", quarter="PLPQ", side="right")
            self.trim_q = FoldedTrimArray(kit, f"{name}_trim_q", *size, node="INTQ", plates=Q_PLATES,
                                          half="VDD", quarter="VDD", side="left")
            self.drivers = TrimDrivers(kit, f"{name}_drivers", sizing)
            self.latch = SRLatch(kit, f"{name}_latch", sizing)
        except (CoreError, TrimError, LogicError, KitError) as error:
            raise BlockError(f"{name}: {error}") from None

    def netlist(self):
        if not hasattr(self.trim_p, "fingers"):
            scratch = db.Layout()
            scratch.dbu = 0.001
            self.trim_p.draw(scratch)
        dummies = next(entry["multiplier"] for entry in self.trim_p.devices() if entry["name"] == "dummy")
        return netlist.render_block(self.name, self.sizing, dummies=self.core.dummy_devices(), trim_dummies=dummies)

    def build(self, layout):
        self._parts(layout)
        self._place()
        self._array_rings()
        self._nodes()
        self._outputs()
        self._plates()
        self._supplies()
        self._ports()
        self.assembly = self.cell
        return self.cell

    # parts, each a cell of its own without port labels
    def _parts(self, layout):
        kit = self.kit
        self.layout = layout
        self.parts = {}
        for key, part in (("core", self.core), ("drivers", self.drivers), ("latch", self.latch)):
            assembly = part.build(layout)
            assembly.flush()
            strip_labels(kit, layout, assembly.cell)
            self.parts[key] = assembly.cell
            if key == "core":
                self.core_labels = assembly.labels
        for key, array in (("trim_p", self.trim_p), ("trim_q", self.trim_q)):
            self.parts[key] = array.draw(layout, f"{self.name}_{key}_array")
        rules = TapRules(kit)
        self.half_ring = rules.width // 2
        self.metal1_pitch = rules.metal1_pitch
        self.pitch_x = self.core.tail.pitches.poly_pitch
        self.track = self.core.tail.pitches.track

    def _wire(self, layer, x0, y0, x1, y1):
        """A wire between two via centres: vertical on Metal1 and Metal3, horizontal on Metal2 and Metal4."""
        metal = self.metals[layer]
        if layer in ("Metal1", "Metal3"):
            low, high = sorted((y0, y1))
            box = db.Box(x0 - metal.width // 2, low - metal.reach, x0 + metal.width // 2, high + metal.reach)
        else:
            low, high = sorted((x0, x1))
            box = db.Box(low - metal.reach, y0 - metal.width // 2, high + metal.reach, y0 + metal.width // 2)
        self.cell.shape(layer, box)

    def _via(self, name, x, y):
        self.cell.insert(self.cell.grids.vias[name], x, y)

    # Placement. The drivers lie at the bottom, the plate channel over them, then the core
    # with an array on each side of its first ring, and the latch on top. x_core and the
    # INTP array sit on the placement grid; the INTQ array is put where its units mirror
    # those of the INTP array to the nanometre.
    def _place(self):
        kit, core, track, pitch_x = self.kit, self.core, self.track, self.pitch_x
        parts = self.parts
        core_box = parts["core"].bbox()
        ring1 = core.routes["rings"]["tail_and_pair"]
        keep_p = keepout(kit, self.layout, parts["trim_p"])
        drivers_box, latch_box = self.drivers.bbox, self.latch.bbox
        q_start = self.drivers.gate_x[self.drivers.q_side[0]]

        # the axis far enough right for the array, the drivers and the latch
        reach = max(core.axis - ring1["lines"][0] + self.half_ring + keep_p.right + 4 * self.metal1_pitch,
                    q_start, latch_box.width() // 2) + 4 * track
        axis = int(math.ceil(reach / pitch_x)) * pitch_x
        self.axis = axis
        self.cell = cell = Assembly(kit, self.layout, self.name, origin=(axis, 0))
        self.metals = cell.grids.metal
        self.mirror = lambda x: 2 * axis - x

        # drivers, the PLP half left of the axis and the PLQ half right of it
        x_drivers = axis - q_start
        cell.insert(parts["drivers"], x_drivers, 0)
        cell.note(parts["drivers"].name, KLAYOUT, "plate drivers, PLP drivers under the INTP array and PLQ "
                                                  "drivers under the INTQ array")

        # the core on the axis and the INTP array against its first ring
        x_core = axis - core.axis
        ring_left, ring_bottom, _, ring_top = ring1["lines"]
        ring_left += x_core
        x_p = (ring_left - self.half_ring - keep_p.right) // pitch_x * pitch_x
        centre_p, centre_q = self.trim_p.centre[0], self.trim_q.centre[0]
        x_q = self.mirror(x_p + centre_p) - centre_q

        # channel over the drivers, then the core over the channel
        first = int(math.ceil(drivers_box.height() / track)) * track + track
        self.channel = self._channel(first, x_drivers, {"trim_p": x_p, "trim_q": x_q})
        channel_top = max(y for side in self.channel.values() for _, _, y in side.values())
        y_core = int(math.ceil((channel_top + 2 * track - core_box.bottom) / track)) * track
        cell.insert(parts["core"], x_core, y_core)
        cell.note(parts["core"].name, KLAYOUT, "the core, on the block axis")
        ring_bottom += y_core
        ring_top += y_core

        # both arrays at the height of the core's first ring, within its lines
        low = ring_bottom + self.half_ring - keep_p.bottom
        high = ring_top - self.half_ring - keep_p.top
        y_p = (low + high) // 2 // track * track
        if y_p < low:
            y_p += track
        if y_p > high:
            raise LayoutError(f"{self.name}: the INTP array ({keep_p.height()} nm with its keep-out) does not fit "
                              f"in the height of the core's first ring ({ring_top - ring_bottom} nm between its lines)")
        template = CellTemplate(parts["trim_p"], self.trim_p.bbox, self.trim_p.tracks)
        cell.place(template, "trim_p", [x_p // pitch_x, y_p // track], reason="INTP array left of the core")
        cell.insert(parts["trim_q"], x_q, y_p)
        cell.note(parts["trim_q"].name, KLAYOUT, "INTQ array right of the core, its units the mirror image "
                                                 "of the INTP array's, which no placement grid holds")
        cell.note(parts["trim_p"].name, KLAYOUT, "units on dogbone diffusion in islands with poly gate straps, "
                                                 "which laygo2 cannot draw")

        # latch on top, turned so that its VDD strip meets the core's n-well ring
        ring3 = core.routes["rings"]["pmos_and_precharge"]
        core_top = y_core + ring3["outer"].top + kit.nm("NW_e")
        y_latch = int(math.ceil((core_top + latch_box.height()) / track)) * track
        x_latch = axis - latch_box.width() // 2
        cell.insert(parts["latch"], x_latch, y_latch, "MX")
        cell.note(parts["latch"].name, KLAYOUT, "SR latch over the core, turned upside down, the NOR latch on "
                                                "the axis and each isolating inverter beside it")

        self.placed = {"core": (x_core, y_core), "trim_p": (x_p, y_p), "trim_q": (x_q, y_p),
                       "drivers": (x_drivers, 0), "latch": (x_latch, y_latch)}

    # Array rings. Each array's ring takes the core's first ring's side next to it and its
    # bottom and top lines, so the tail, the input pair and both arrays sit in one block
    # of substrate tap. The contacts the array ring would put near that side are left to
    # the core's ring, whose own contacts are spread from its corners.
    def _array_rings(self):
        kit, cell, axis = self.kit, self.cell, self.axis
        x_core, y_core = self.placed["core"]
        ring1 = self.core.routes["rings"]["tail_and_pair"]
        shared_left = ring1["lines"][0] + x_core
        bottom, top = ring1["lines"][1] + y_core, ring1["lines"][3] + y_core
        contact = kit.nm("Cnt_a") + kit.nm("Cnt_b")
        contacts = self.layout.layer(*kit.layer("Cont"))
        x_p, y_p = self.placed["trim_p"]
        keep = keepout(kit, self.layout, self.parts["trim_p"]).moved(x_p, y_p)
        k = math.ceil((axis - keep.left + self.half_ring) / self.metal1_pitch - 0.5)
        outer_left = axis - (2 * k + 1) * self.metal1_pitch // 2
        self.rings = {}
        sides = {"trim_p": (outer_left, shared_left), "trim_q": (self.mirror(shared_left), self.mirror(outer_left))}
        for key, (left, right) in sides.items():
            x, y = self.placed[key]
            lines = (left, bottom, right, top)
            shared = right if key == "trim_p" else left
            ring_cell = self.layout.create_cell(f"{self.name}_{key}_ring")
            ring = substrate_ring(kit, self.layout, ring_cell, ring_inner(kit, lines))
            side = ring["sides"][3] if key == "trim_p" else ring["sides"][2]
            clear_tap(kit, self.layout, ring_cell, db.Box(side.left, ring["inner"].bottom, side.right,
                                                          ring["inner"].top), ("Activ",))
            for shape in list(ring_cell.shapes(contacts).each()):
                if abs(shape.bbox().center().x - shared) < contact:
                    ring_cell.shapes(contacts).erase(shape)
            cell.insert(ring_cell)
            ring["lines"], ring["kind"] = lines, "ptap"
            self.rings[key] = ring

            # row-end dummies out to the ring on Metal1
            array = self.trim_p if key == "trim_p" else self.trim_q
            inner = ring["inner"]
            overlap = (ring["outer"].width() - inner.width()) // 4
            middle = x + array.centre[0]
            for blob in array.off_ends:
                blob = blob.moved(x, y)
                if blob.center().x < middle:
                    cell.shape("Metal1", db.Box(inner.left - overlap, blob.bottom, blob.left, blob.top))
                else:
                    cell.shape("Metal1", db.Box(blob.right, blob.bottom, inner.right + overlap, blob.top))
        core_rings = self.core.routes["rings"]
        parts = [dict(core_rings[name], outer=core_rings[name]["outer"].moved(x_core, y_core))
                 for name in ("tail_and_pair", "nmos_cross_coupled")]
        self.substrate = merged_ring(kit, parts + [self.rings[key] for key in ("trim_p", "trim_q")])
        cell.note("array rings", KLAYOUT, "substrate rings on the core's first ring's lines, which with the core's "
                                          "form one loop; a closed loop is not a laygo2 object")
        cell.note("dummy straps", KLAYOUT, "Metal1 from every row-end dummy of the arrays out to their rings")

    # INTP and INTQ: each array's spine to the core's column on a Metal4 line over the pair
    def _nodes(self):
        cell, core, track = self.cell, self.core, self.track
        metal2, metal3 = self.metals["Metal2"], self.metals["Metal3"]
        x_core, y_core = self.placed["core"]
        x_p, y_p = self.placed["trim_p"]
        x_intp = core.routes["INTP"][0] + x_core
        y_strap = y_core + core.routes["pair_axis"] + 2 * track
        spine = self.trim_p.spine.moved(x_p, y_p)
        x_spine = spine.center().x
        # the Metal3 jog keeps Via2 off Via3 and is long enough for the Metal3 area rule
        jog = 2 * track
        y_spine = y_strap - jog if y_strap - jog - metal2.reach >= spine.bottom else y_strap + jog
        if not spine.bottom + metal2.reach <= y_spine <= spine.top - metal2.reach:
            raise LayoutError(f"{self.name}: the INTP array's spine ({spine.bottom} to {spine.top} nm) does not "
                              f"reach the node strap at y = {y_strap} nm")
        half_via = metal3.via // 2
        for x_from, x_to in ((x_spine, x_intp), (self.mirror(x_spine), self.mirror(x_intp))):
            self._wire("Metal3", x_from, y_spine, x_from, y_strap)
            self.cell.shape("Via2", db.Box(x_from - half_via, y_spine - half_via, x_from + half_via,
                                           y_spine + half_via))
            self._wire("Metal4", x_from, y_strap, x_to, y_strap)
            for x in (x_from, x_to):
                self.cell.shape("Via3", db.Box(x - half_via, y_strap - half_via, x + half_via, y_strap + half_via))
        cell.note("node straps", KLAYOUT, "Metal3 jog and Metal4 strap from each array's spine to the core's "
                                          "INTP and INTQ columns, mirrored about the axis")
        self.probes = {"INTP": ["Metal3", um(x_intp), um(y_strap)],
                       "INTQ": ["Metal3", um(self.mirror(x_intp)), um(y_strap)]}

    # OUTN and OUTP up to the isolating inverters, and the latch's VDD strip down to the n-well ring
    def _outputs(self):
        kit, cell, core, track = self.kit, self.cell, self.core, self.track
        grids = cell.grids
        m4 = grids.routing["m3m4"]
        metal3 = self.metals["Metal3"]
        x_core, y_core = self.placed["core"]
        x_latch, y_latch = self.placed["latch"]
        latch_y = lambda y: y_latch - y
        x_outn, _, y_outn = core.routes["OUTN"]
        x_outn += x_core
        y_outn += y_core
        x_column, stops = self.latch.columns["OUTN"][0]
        x_input = x_latch + x_column
        y_input = min(latch_y(y) for y in stops)
        # under the latch's own Metal4 lines, with a free track below the lowest
        lowest = min(latch_y(y) for y in self.latch.links.values())
        y_link = (min(y_input, lowest) - 2 * track) // track * track
        if y_link - y_outn < 2 * track:
            raise LayoutError(f"{self.name}: no room for the OUTN and OUTP links under the latch")
        for x_from, x_to in ((x_outn, x_input), (self.mirror(x_outn), self.mirror(x_input))):
            cell.shape("Metal3", db.Box(x_from - metal3.width // 2, y_outn, x_from + metal3.width // 2,
                                        y_link + metal3.reach))
            cell.shape("Metal3", db.Box(x_to - metal3.width // 2, y_link - metal3.reach, x_to + metal3.width // 2,
                                        y_input))
            ends = [grid_point(m4, x_from, y_link), grid_point(m4, x_to, y_link)]
            cell.route("m3m4", sorted(ends))
            for point in ends:
                cell.via("m3m4", point)
        cell.note("OUTN and OUTP links", LAYGO2, "Metal4 under the latch to the isolating inverters, mirrored")
        self.probes.update({"OUTN": ["Metal3", um(x_outn), um(y_outn)],
                            "OUTP": ["Metal3", um(self.mirror(x_outn)), um(y_outn)]})

        ring3 = core.routes["rings"]["pmos_and_precharge"]
        ring_top = ring3["sides"][1].moved(x_core, y_core)
        vdd_strip = latch_y(self.latch.rails["VDD"])
        left = max(ring_top.left, x_latch)
        right = min(ring_top.right, x_latch + self.latch.bbox.width())
        cell.shape("Metal1", db.Box(left, ring_top.bottom, right, vdd_strip + TapRules(kit).width // 2))
        cell.note("VDD bridge", KLAYOUT, "Metal1 from the core's n-well ring to the latch's VDD strip")

    # Channel lines. Each plate line rises from its driver to its own Metal4 line and then
    # to its array column. Where a driver's riser would share a Metal3 column with another
    # net's array riser, the driver's line goes below that net's, a clear space apart.
    def _channel(self, first, x_drivers, x_arrays):
        axis, track = self.axis, self.track
        metal3 = self.metals["Metal3"]
        plan = {}
        for key, array in (("trim_p", self.trim_p), ("trim_q", self.trim_q)):
            left_side = key == "trim_p"
            columns = {net: x_arrays[key] + array.column_boxes[net].center().x for net in array.columns}
            outputs = {}
            for net in array.columns:
                if net == "VDD":
                    continue
                found = [x_drivers + x for x, _ in self.drivers.columns[net] if (x_drivers + x < axis) == left_side]
                if len(found) != 1:
                    raise LayoutError(f"{self.name}: {net} has {len(found)} driver columns on its side of the axis")
                outputs[net] = found[0]
            below = {net: {other for other, x in columns.items()
                           if other != net and net in outputs and abs(outputs[net] - x) < metal3.pitch}
                     for net in columns}
            order, placed = [], set()
            while len(order) < len(columns):
                ready = [net for net in columns if net not in placed
                         and not any(net in below[other] for other in columns if other not in placed)]
                if not ready:
                    raise LayoutError(f"{self.name}: no order of the channel lines keeps the Metal3 risers of "
                                      f"{', '.join(net for net in columns if net not in placed)} apart")
                order.append(ready[0])
                placed.add(ready[0])
            lines, y = {}, first - track
            for net in order:
                y += track
                above = [lines[other] for other in columns if net in below.get(other, ()) and other in lines]
                if above:
                    y = max(y, max(above) + 2 * track)
                lines[net] = y
            plan[key] = {net: (outputs.get(net), columns[net], lines[net]) for net in columns}
        return plan

    # Plate lines on their own side of the axis. Only the second inverter of each bit takes
    # the other side's plate line as its input, inside the driver strip.
    def _plates(self):
        cell = self.cell
        metal3 = self.metals["Metal3"]
        x_drivers, _ = self.placed["drivers"]
        self.vdd_columns = []
        for key, array in (("trim_p", self.trim_p), ("trim_q", self.trim_q)):
            x, y = self.placed[key]
            for net, (x_out, x_array, line) in self.channel[key].items():
                column = array.column_boxes[net].moved(x, y)
                self._wire("Metal3", x_array, line, x_array, column.bottom + metal3.reach)
                self._via("Via3", x_array, line)
                if x_out is None:
                    self.vdd_columns.append((x_array, line))
                    continue
                stops = next(stops for x_column, stops in self.drivers.columns[net] if x_drivers + x_column == x_out)
                self._wire("Metal3", x_out, max(stops), x_out, line)
                self._via("Via3", x_out, line)
                self._wire("Metal4", x_out, line, x_array, line)
        cell.note("plate lines", KLAYOUT, "Metal3 risers and Metal4 lines in the channel under each array, "
                                          "at the arrays' column positions, which lie off the routing grids")

    # Supplies. A Metal3 link left of everything joins the drivers' and the latch's VSS rails
    # and ties them to the INTP array's ring, the only metal path to the core's VSS. One on
    # the right joins the VDD rails and takes the INTQ array's held-off plates.
    def _supplies(self):
        cell = self.cell
        metal2, metal3 = self.metals["Metal2"], self.metals["Metal3"]
        x_drivers, _ = self.placed["drivers"]
        x_latch, y_latch = self.placed["latch"]
        latch_y = lambda y: y_latch - y
        cell.flush()
        outline = cell.cell.bbox()
        x_vss = outline.left - metal3.pitch
        x_vdd = outline.right + metal3.pitch
        self.links = {"VSS": x_vss, "VDD": x_vdd}

        rails = {
            "VSS": [(self.drivers.rails["VSS"], x_drivers + self.drivers.rails_span[0]),
                    (latch_y(self.latch.rails["VSS"]), x_latch + self.latch.rails_span[0])],
            "VDD": [(self.drivers.rails["VDD"], x_drivers + self.drivers.rails_span[1]),
                    (latch_y(self.latch.rails["VDD"]), x_latch + self.latch.rails_span[1])],
        }
        for net, x_link in self.links.items():
            ys = [y for y, _ in rails[net]]
            self._wire("Metal3", x_link, min(ys), x_link, max(ys))
            for y, end in rails[net]:
                self._wire("Metal2", x_link, y, end, y)
                self._via("Via2", x_link, y)

        # VSS onto the INTP array ring's bottom corner
        ring = self.rings["trim_p"]
        x_corner, y_corner = ring["lines"][0], ring["lines"][1]
        self._wire("Metal2", x_vss, y_corner, x_corner, y_corner)
        self._via("Via2", x_vss, y_corner)
        half_via = metal2.via // 2
        cell.shape("Via1", db.Box(x_corner - half_via, y_corner - half_via, x_corner + half_via, y_corner + half_via))

        # the INTQ array's held-off plates along their channel line to the VDD link
        for x_column, line in self.vdd_columns:
            self._wire("Metal4", x_column, line, x_vdd, line)
            self._via("Via3", x_vdd, line)
        cell.note("supply links", KLAYOUT, "Metal3 links beside the block and Metal2 out along the rails of the "
                                           "drivers and the latch")

    # ports, on metal in the top cell
    def _ports(self):
        cell, kit = self.cell, self.kit
        metal3 = self.metals["Metal3"]
        pin = metal3.width // 2
        x_core, y_core = self.placed["core"]
        x_drivers, _ = self.placed["drivers"]
        x_latch, y_latch = self.placed["latch"]
        for entry in self.core_labels:
            if entry["net"] in ("CLK", "INP", "INN"):
                left, bottom, right, top = entry["box"]
                cell.label(entry["net"], entry["layer"],
                           db.Box(left + x_core, bottom + y_core, right + x_core, top + y_core))
        for net in [f"TRIM{bit}" for bit in range(5)] + ["TRIMH", "TRIMQ"]:
            x, stops = self.drivers.columns[net][0]
            cell.label(net, "Metal3", db.Box(x_drivers + x - pin, stops[0] - pin, x_drivers + x + pin, stops[0] + pin))
        for net in ("Q", "QB"):
            x, stops = self.latch.columns[net][0]
            y = y_latch - stops[0]
            cell.label(net, "Metal3", db.Box(x_latch + x - pin, y - pin, x_latch + x + pin, y + pin))
        for net, x in self.links.items():
            y = kit.snap_down(self.drivers.bbox.height() + self.track)
            cell.label(net, "Metal3", db.Box(x - pin, y - pin, x + pin, y + pin))

    # intent: the parts' entries moved to where they sit
    def intent(self):
        x_core, y_core = self.placed["core"]
        core = _moved(self.core.intent(), x_core, y_core)
        arrays = {key: _moved(array.intent_entries(), *self.placed[key])
                  for key, array in (("trim_p", self.trim_p), ("trim_q", self.trim_q))}
        pairs = list(core["pairs"])
        dummies = list(core["dummies"])
        for key, entries in arrays.items():
            pairs += [dict(entry, name=f"{key}_{entry['name']}") for entry in entries["pairs"]]
            dummies += [dict(entry, row=f"{key}_{entry['row']}") for entry in entries["dummies"]]
        rings = [ring_intent(self.substrate, "VSS", "substrate")] + core["rings"]
        return {
            "cell": self.name,
            "axis_um": [um(self.axis), None],
            "pairs": pairs,
            "dummies": dummies,
            "rings": rings,
            "twins": [["INTP", "INTQ"], ["OUTN", "OUTP"], ["Q", "QB"]],
            "probes": self.probes,
        }

    def symmetry(self):
        return {}


def _moved(intent, dx, dy):
    dx_um, dy_um = dx / 1000, dy / 1000

    def move(entry):
        entry = dict(entry)
        for key in ("x_um", "axis_x_um", "centre_x_um"):
            if key in entry:
                entry[key] = round(entry[key] + dx_um, 4)
        for key in ("y_um", "centre_y_um"):
            if entry.get(key) is not None:
                entry[key] = round(entry[key] + dy_um, 4)
        if "fingers" in entry:
            entry["fingers"] = [move(f) for f in entry["fingers"]]
        if "fingers_x_um" in entry:
            value = entry["fingers_x_um"]
            entry["fingers_x_um"] = ({k: [round(x + dx_um, 4) for x in v] for k, v in value.items()}
                                     if isinstance(value, dict) else [round(x + dx_um, 4) for x in value])
        if "rows" in entry:
            entry["rows"] = [move(row) for row in entry["rows"]]
        for key in ("outer_um", "inner_um"):
            if key in entry:
                l, b, r, t = entry[key]
                entry[key] = [round(l + dx_um, 4), round(b + dy_um, 4), round(r + dx_um, 4), round(t + dy_um, 4)]
        return entry

    return {key: ([move(item) for item in value] if key in ("pairs", "dummies", "rings") else value)
            for key, value in intent.items()}
