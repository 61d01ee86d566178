"""The whole StrongARM block: core, trim arrays on both sides, plate drivers below and the SR latch on top."""

import math

import klayout.db as db

from .. import netlist
from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..primitives.logic import LogicError, SRLatch, TrimDrivers
from ..primitives.ring import TapRules, draw_ring, keepout, ring_intent, strap_to_ring, um
from ..primitives.trim import OFF, TrimArray, TrimError
from .core import CoreError, StrongArmCore

P_NETS = {"plates": [f"PLP{bit}" for bit in range(5)], "half": "PLPH", "quarter": "PLPQ", "node": "INTP"}
Q_PLATES = {"INTP": "INTQ", "PLPH": "VDD", "PLPQ": "VDD", **{f"PLP{bit}": f"PLQ{bit}" for bit in range(5)}}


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
    """Core in the middle, the INTP array left and its mirror image on INTQ right, drivers under, latch over."""

    def __init__(self, kit, name, sizing):
        self.kit = kit
        self.name = name
        self.sizing = sizing
        self.ports = list(netlist.BLOCK_PORTS)
        self.title = "StrongARM sense amplifier with SR latch and 5-bit signed offset trim"
        unit, fine = sizing.unit, sizing.fine
        try:
            self.core = StrongArmCore(kit, f"{name}_core", sizing)
            self.trim = TrimArray(kit, f"{name}_trim", (unit.width, unit.length), (fine.width, fine.length),
                                  node="INTP", plates=P_NETS["plates"], half="PLPH", quarter="PLPQ")
            self.drivers = TrimDrivers(kit, f"{name}_drivers", sizing)
            self.latch = SRLatch(kit, f"{name}_latch", sizing)
        except (CoreError, TrimError, LogicError, KitError) as error:
            raise BlockError(f"{name}: {error}") from None

    def netlist(self):
        return netlist.render_block(self.name, self.sizing, dummies=self.core.dummy_devices())

    def build(self, layout):
        kit = self.kit
        rules = TapRules(kit)
        half_ring = rules.width // 2

        # parts, each a cell of its own without port labels
        parts = {}
        for key, part in (("core", self.core), ("drivers", self.drivers), ("latch", self.latch)):
            assembly = part.build(layout)
            assembly.flush()
            strip_labels(kit, layout, assembly.cell)
            parts[key] = assembly
        trim_cell = self.trim.draw(layout, f"{self.name}_trim_row")
        core = self.core
        pitch_x = core.tail.pitches.poly_pitch
        track = core.tail.pitches.track
        metal1_pitch = rules.metal1_pitch

        core_box = parts["core"].cell.bbox()
        drivers_box, latch_box = self.drivers.bbox, self.latch.bbox
        trim_width = self.trim.bbox.width()
        trim_keep = keepout(kit, layout, trim_cell)

        # the block axis is the core's; every part is centred on it
        half_width = max(core.axis - core_box.left, drivers_box.width() // 2, latch_box.width() // 2)
        ring_gap = 4 * metal1_pitch
        reach = half_width + ring_gap + trim_width + 4 * metal1_pitch
        axis = int(math.ceil(reach / pitch_x)) * pitch_x
        cell = Assembly(kit, layout, self.name, origin=(axis, 0))
        grids = cell.grids
        m3, m4 = grids.routing["m3m2"], grids.routing["m3m4"]
        metal2, metal3 = grids.metal["Metal2"], grids.metal["Metal3"]
        column = lambda k: axis - (2 * k + 1) * metal3.pitch // 2
        mirror = lambda x: 2 * axis - x
        grid_left = lambda x: axis - (2 * math.ceil((axis - x) / metal3.pitch - 0.5) + 1) * metal3.pitch // 2
        self.axis = axis

        # drivers at the bottom, then the plate channel
        x_drivers = axis - drivers_box.width() // 2
        cell.insert(parts["drivers"].cell, x_drivers, 0)
        cell.note(parts["drivers"].cell.name, KLAYOUT, "plate drivers, centred under the core")
        plate_nets = (P_NETS["plates"] + [P_NETS["half"], P_NETS["quarter"]]
                      + [Q_PLATES[net] for net in P_NETS["plates"]])
        bus_nets = plate_nets + ["VDD", "VSS"]
        channel_bottom = int(math.ceil((drivers_box.height() + track) / track)) * track
        bus = {net: channel_bottom + k * track for k, net in enumerate(bus_nets)}
        channel_top = channel_bottom + len(bus_nets) * track

        # core over the channel, trim arrays flanking its input pair
        y_core = channel_top + 2 * track - core_box.bottom
        y_core = int(math.ceil(y_core / track)) * track
        x_core = axis - core.axis
        cell.insert(parts["core"].cell, x_core, y_core)
        cell.note(parts["core"].cell.name, KLAYOUT, "the core, on the block axis")
        ring1 = core.routes["rings"]["tail_and_pair"]
        core_ring_left = x_core + ring1["outer"].left
        core_bottom = y_core + ring1["outer"].bottom

        trim_right = grid_left(core_ring_left - ring_gap - 2 * half_ring - trim_keep.right + trim_width)
        x_trim = (trim_right - trim_width) // pitch_x * pitch_x
        y_trim = int(math.ceil((core_bottom + 2 * half_ring - trim_keep.bottom) / track)) * track
        template = CellTemplate(trim_cell, self.trim.bbox, self.trim.tracks)
        trim_p = cell.place(template, "trim_p", [x_trim // pitch_x, y_trim // track],
                            reason="INTP trim array left of the core")
        trim_q = cell.place(template, "trim_q", [mirror(x_trim) // pitch_x, y_trim // track], "MY", Q_PLATES,
                            "INTQ trim array, the INTP array mirrored about the block axis")
        cell.note(trim_cell.name, KLAYOUT, "units on dogbone diffusion in islands, which laygo2 cannot draw")

        # a ring around each array, its vertical sides on Metal1 tracks
        keep = trim_keep.moved(x_trim, y_trim)
        k_left = math.ceil((axis - keep.left + half_ring) / metal1_pitch - 0.5)
        k_right = math.floor((axis - keep.right - half_ring) / metal1_pitch - 0.5)
        bottom = (math.floor((keep.bottom - half_ring - track // 2) / track)) * track + track // 2
        top = (math.ceil((keep.top + half_ring - track // 2) / track)) * track + track // 2
        lines_p = (axis - (2 * k_left + 1) * metal1_pitch // 2, bottom, axis - (2 * k_right + 1) * metal1_pitch // 2, top)
        lines_q = (mirror(lines_p[2]), bottom, mirror(lines_p[0]), top)
        ring_p = draw_ring(cell, lines_p, "ptap")
        ring_q = draw_ring(cell, lines_q, "ptap")
        for ring, instance in ((ring_p, trim_p), (ring_q, trim_q)):
            middle = (ring["lines"][0] + ring["lines"][2]) // 2
            for pin in instance.pins.values():
                if pin.netname == OFF:
                    (x0, y0), (x1, y1) = pin.bbox.tolist()
                    side = "left" if pin.center[0] < middle else "right"
                    strap_to_ring(cell, ring, int(pin.center[1]), db.Box(int(x0), int(y0), int(x1), int(y1)),
                                  sides=(side,))
        cell.note("array off rails", LAYGO2, "Metal2 from the VSS tracks of each array to its ring")

        # Metal1 bridges tie the array rings to the core's first ring
        core_ring_right = mirror(core_ring_left)
        bridges = []
        for ring, (low, high) in ((ring_p, (ring_p["outer"].right, core_ring_left)),
                                  (ring_q, (core_ring_right, ring_q["outer"].left))):
            y0 = max(ring["outer"].bottom, core_bottom)
            bridges.append(db.Box(low, y0, high, y0 + rules.width))
            cell.shape("Metal1", bridges[-1])
        cell.note("ring bridges", KLAYOUT, "Metal1 between the array rings and the core ring, on the VSS side")

        # node straps: INTP array to the core's INTP column on a Metal4 line over the pair
        x_intp, _, _ = core.routes["INTP"]
        x_intp += x_core
        y_strap = y_core + core.routes["pair_axis"] + 2 * track
        node = next(p for p in trim_p.pins.values() if p.netname == "INTP")
        node_track, node_box = int(round(node.center[1])), node.bbox.tolist()
        x_jog = grid_left(int(node_box[1][0]) - metal2.reach)
        if x_jog > node_box[1][0] - metal2.reach:
            x_jog -= metal3.pitch
        for x_from, x_to in ((x_jog, x_intp), (mirror(x_jog), mirror(x_intp))):
            cell.shape("Metal3", db.Box(x_from - metal3.width // 2, node_track - metal3.reach,
                                        x_from + metal3.width // 2, y_strap + metal3.reach))
            cell.via("m3m2", grid_point(m3, x_from, node_track))
            ends = [grid_point(m4, x_from, y_strap), grid_point(m4, x_to, y_strap)]
            cell.route("m3m4", ends if x_from < x_to else ends[::-1])
            for point in ends:
                cell.via("m3m4", point)
        cell.note("node straps", LAYGO2, "Metal4 from each array to the core's INTP and INTQ columns, mirrored")

        # latch over the core, turned so that its VDD strip meets the core's n-well ring
        ring3 = core.routes["rings"]["pmos_and_precharge"]
        core_top = y_core + ring3["outer"].top + kit.nm("NW_e")
        y_latch = int(math.ceil((core_top + latch_box.height()) / track)) * track
        x_latch = axis - latch_box.width() // 2
        cell.insert(parts["latch"].cell, x_latch, y_latch, "MX")
        cell.note(parts["latch"].cell.name, KLAYOUT, "SR latch over the core, turned upside down")
        latch_y = lambda y: y_latch - y
        vdd_strip = latch_y(self.latch.rails["VDD"])
        ring_top = ring3["sides"][1].moved(x_core, y_core)
        overlap_left = max(ring_top.left, x_latch)
        overlap_right = min(ring_top.right, x_latch + latch_box.width())
        cell.shape("Metal1", db.Box(overlap_left, ring_top.bottom, overlap_right, vdd_strip + rules.width // 2))
        cell.note("VDD bridge", KLAYOUT, "Metal1 from the core's n-well ring to the latch's VDD strip")

        # OUTN and OUTP up to the latch inputs
        x_outn, _, y_outn = core.routes["OUTN"]
        x_outn += x_core
        y_outn += y_core
        latch_outn = self.latch.columns["OUTN"][0]
        x_input = x_latch + latch_outn[0]
        y_input = min(latch_y(y) for y in latch_outn[1])
        y_link = (y_input - track) // track * track
        if y_link <= y_outn:
            raise LayoutError(f"{self.name}: no room for the OUTN and OUTP links under the latch")
        for x_core_column, x_latch_column in ((x_outn, x_input), (mirror(x_outn), mirror(x_input))):
            cell.shape("Metal3", db.Box(x_core_column - metal3.width // 2, y_outn, x_core_column + metal3.width // 2,
                                        y_link + metal3.reach))
            cell.shape("Metal3", db.Box(x_latch_column - metal3.width // 2, y_link - metal3.reach,
                                        x_latch_column + metal3.width // 2, y_input))
            ends = [grid_point(m4, x_core_column, y_link), grid_point(m4, x_latch_column, y_link)]
            cell.route("m3m4", sorted(ends))
            for point in ends:
                cell.via("m3m4", point)
        cell.note("OUTN and OUTP links", LAYGO2, "Metal4 under the latch, mirrored about the axis")

        # plate lines: driver outputs up to their channel line, across, and up to the array tracks
        used = set()
        drivers_columns = {net: [(x_drivers + x, stops) for x, stops in entries]
                           for net, entries in self.drivers.columns.items()}
        for entries in drivers_columns.values():
            used.update(x for x, _ in entries)
        track_y = {pin.netname: int(round(pin.center[1])) for pin in trim_p.pins.values()}
        span_left = x_trim + self.trim.tracks[OFF][0].left + metal2.reach
        x_slot = grid_left(span_left + metal3.pitch)
        # the supply links run inside the latch's rails and keep clear of the node jogs
        rail_start = x_latch + self.latch.rails_span[0] + metal2.reach
        x_vdd_link = grid_left(rail_start)
        while x_vdd_link < rail_start or abs(x_vdd_link - x_jog) < 2 * metal3.pitch:
            x_vdd_link += metal3.pitch
        # A core wider than the latch's rails would put the links over its own Metal3. They
        # move out beside the core's first ring instead, and the rails are carried out to them.
        core_metal3 = db.Region(parts["core"].cell.begin_shapes_rec(layout.layer(*kit.layer("Metal3")))).bbox()
        core_edge = min(core_ring_left, x_core + core_metal3.left) - metal3.pitch // 2
        if x_vdd_link > core_edge:
            x_vdd_link = grid_left(core_edge)
            if x_vdd_link - x_jog < 2 * metal3.pitch:
                raise LayoutError(f"{self.name}: no Metal3 column for the supply links between the core, which "
                                  f"reaches x = {core_edge + metal3.pitch // 2} nm, and the INTP array's node jog "
                                  f"at x = {x_jog} nm")
        used.update({x_vdd_link, mirror(x_vdd_link), x_jog, mirror(x_jog)})
        slots = {}
        for net in P_NETS["plates"] + [P_NETS["half"], P_NETS["quarter"]]:
            while x_slot in used or mirror(x_slot) in used:
                x_slot += metal3.pitch
            slots[net] = x_slot
            used.update({x_slot, mirror(x_slot)})
        for net, x_array in slots.items():
            for plate, at, own in ((net, x_array, net), (Q_PLATES[net], mirror(x_array), net)):
                line = bus[plate]
                # the Q array's held-off twins sit on the tracks of PLPH and PLPQ, both on VDD
                y_track = track_y[own]
                cell.shape("Metal3", db.Box(at - metal3.width // 2, line - metal3.reach, at + metal3.width // 2,
                                            y_track + metal3.reach))
                cell.via("m3m2", grid_point(m3, at, y_track))
                cell.via("m3m4", grid_point(m4, at, line))
                if plate == "VDD":
                    continue
                x_out, stops = drivers_columns[plate][0]
                cell.shape("Metal3", db.Box(x_out - metal3.width // 2, max(stops) - metal3.reach,
                                            x_out + metal3.width // 2, line + metal3.reach))
                cell.via("m3m4", grid_point(m4, x_out, line))
                cell.route("m3m4", sorted([grid_point(m4, x_out, line), grid_point(m4, at, line)]))
        cell.note("plate lines", LAYGO2, "Metal4 lines in the channel under the core, Metal3 up to each array")

        # supplies: driver rails, the latch's rails over both arrays, the Q array's held-off plates
        rails = self.drivers.rails
        x_drv_vdd = grid_left(x_drivers + metal3.pitch)
        x_drv_vss = mirror(x_drv_vdd)
        for x, net, y in ((x_drv_vdd, "VDD", rails["VDD"]), (x_drv_vss, "VSS", rails["VSS"])):
            cell.shape("Metal3", db.Box(x - metal3.width // 2, y - metal3.reach, x + metal3.width // 2,
                                        bus[net] + metal3.reach))
            cell.via("m3m2", grid_point(m3, x, y))
        for net, xs in (("VDD", [x_drv_vdd, x_vdd_link, mirror(slots[P_NETS["half"]]),
                                 mirror(slots[P_NETS["quarter"]])]),
                        ("VSS", [x_drv_vss, mirror(x_vdd_link)])):
            for x in xs:
                cell.via("m3m4", grid_point(m4, x, bus[net]))
            cell.route("m3m4", [grid_point(m4, min(xs), bus[net]), grid_point(m4, max(xs), bus[net])])
        latch_rails = {net: latch_y(y) for net, y in self.latch.rails.items()}
        for x, net in ((x_vdd_link, "VDD"), (mirror(x_vdd_link), "VSS")):
            cell.shape("Metal3", db.Box(x - metal3.width // 2, bus[net] - metal3.reach, x + metal3.width // 2,
                                        latch_rails[net] + metal3.reach))
            cell.via("m3m2", grid_point(m3, x, latch_rails[net]))
            end = x_latch + self.latch.rails_span[0] if x < axis else mirror(x_latch + self.latch.rails_span[0])
            if abs(x - axis) > abs(end - axis):
                y = latch_rails[net]
                cell.shape("Metal2", db.Box(min(x, end) - metal2.reach, y - metal2.width // 2,
                                            max(x, end) + metal2.reach, y + metal2.width // 2))
        # The VSS link is the only metal path from the drivers' and the latch's VSS to the
        # core's rings, so it must land on the INTQ array's ring or, where a wide core has
        # pushed the arrays out beyond the latch's rails, on the bridge to the core's ring.
        x_vss_link = mirror(x_vdd_link)
        bridge_q = bridges[1]
        if ring_q["outer"].left < x_vss_link < ring_q["outer"].right:
            tie_line = lines_q[3]
        elif bridge_q.left < x_vss_link < bridge_q.right:
            tie_line = bridge_q.center().y
        else:
            raise LayoutError(f"{self.name}: the VSS link at x = {x_vss_link} nm meets neither the INTQ array's ring "
                              f"({ring_q['outer'].left} to {ring_q['outer'].right} nm) nor its bridge to the core's "
                              f"ring ({bridge_q.left} to {bridge_q.right} nm), so the core's VSS would reach the rest only "
                              "through the substrate")
        cell.via("m3m2", grid_point(m3, x_vss_link, tie_line))
        cell.shape("Via1", db.Box(x_vss_link - metal2.via // 2, tie_line - metal2.via // 2,
                                  x_vss_link + metal2.via // 2, tie_line + metal2.via // 2))
        pad = kit.snap_up(math.ceil(metal2.area * 1e6 / metal2.width) // 2)
        cell.shape("Metal2", db.Box(x_vss_link - pad, tie_line - metal2.width // 2, x_vss_link + pad,
                                    tie_line + metal2.width // 2))
        cell.note("supply links", LAYGO2, "Metal3 and Metal4 between the rails of the drivers, the latch and the channel")

        # ports
        pin = metal3.width // 2
        snap = kit.snap_down
        for entry in parts["core"].labels:
            if entry["net"] in ("CLK", "INP", "INN"):
                left, bottom_y, right, top_y = entry["box"]
                box = db.Box(left + x_core, bottom_y + y_core, right + x_core, top_y + y_core)
                cell.label(entry["net"], entry["layer"], box)
        for net in [f"TRIM{bit}" for bit in range(5)] + ["TRIMH", "TRIMQ"]:
            x, stops = drivers_columns[net][0]
            cell.label(net, "Metal3", db.Box(x - pin, stops[0] - pin, x + pin, stops[0] + pin))
        for net in ("Q", "QB"):
            x, stops = self.latch.columns[net][0]
            y = latch_y(stops[0])
            cell.label(net, "Metal3", db.Box(x_latch + x - pin, y - pin, x_latch + x + pin, y + pin))
        for net, x in (("VDD", x_drv_vdd), ("VSS", x_drv_vss)):
            y = snap(bus[net])
            cell.label(net, "Metal3", db.Box(x - pin, y - pin, x + pin, y + pin))

        self.placed = {"core": (x_core, y_core), "trim": (x_trim, y_trim), "rings": (ring_p, ring_q)}
        self.probes = {"INTP": ["Metal3", um(x_intp), um(y_strap)], "INTQ": ["Metal3", um(mirror(x_intp)), um(y_strap)],
                       "OUTN": ["Metal3", um(x_outn), um(y_outn)], "OUTP": ["Metal3", um(mirror(x_outn)), um(y_outn)]}
        self.assembly = cell
        return cell

    # intent: the parts' entries moved to where they sit, the INTQ array's mirrored
    def intent(self):
        x_core, y_core = self.placed["core"]
        x_trim, y_trim = self.placed["trim"]
        axis = self.axis
        core = _moved(self.core.intent(), x_core, y_core)
        trim = self.trim.intent_entries()
        p_array = _moved(trim, x_trim, y_trim)
        q_array = _mirrored(_moved(trim, x_trim, y_trim), axis, Q_PLATES)
        ring_p, ring_q = self.placed["rings"]
        pairs = core["pairs"] + [dict(entry, name=f"trim_p_{entry['name']}") for entry in p_array["pairs"]]
        pairs += [dict(entry, name=f"trim_q_{entry['name']}") for entry in q_array["pairs"]]
        return {
            "cell": self.name,
            "axis_um": [um(axis), None],
            "pairs": pairs,
            "dummies": core["dummies"] + p_array["dummies"] + q_array["dummies"],
            "rings": core["rings"] + [ring_intent(ring_p, "VSS", "trim_p"), ring_intent(ring_q, "VSS", "trim_q")],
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
        if "y_um" in entry and entry["y_um"] is not None:
            entry["y_um"] = round(entry["y_um"] + dy_um, 4)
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


def _mirrored(intent, axis, nets):
    a = axis / 1000

    def flip(entry):
        entry = dict(entry)
        for key in ("x_um", "axis_x_um", "centre_x_um"):
            if key in entry:
                entry[key] = round(2 * a - entry[key], 4)
        if "fingers" in entry:
            entry["fingers"] = [flip(f) for f in entry["fingers"]]
        if "nets" in entry:
            entry["nets"] = {k: [nets.get(n, n) for n in v] for k, v in entry["nets"].items()}
        return entry

    return {key: ([flip(item) for item in value] if key in ("pairs", "dummies") else value)
            for key, value in intent.items()}
