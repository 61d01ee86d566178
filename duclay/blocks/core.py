"""The StrongARM core laid out whole: tail, input pair, both cross-coupled pairs and the precharge devices."""

import math

import klayout.db as db

from .. import netlist
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..mos import Row, RowError
from ..primitives.pair import CommonCentroidPair, PairError
from ..primitives.ring import TapRules, clear_tap, draw_ring, keepout, ring_intent, strap_to_ring, um
from ..primitives.xcpair import DRAIN_COLUMN, CrossCoupledError, CrossCoupledPair

# nets of the block on the primitives' ports
PAIR_NETS = {"GA": "INP", "GB": "INN", "DA": "INTP", "DB": "INTQ", "S": "TAIL"}
NMOS_NETS = {"DA": "OUTN", "DB": "OUTP", "SA": "INTP", "SB": "INTQ"}
PMOS_NETS = {"DA": "OUTN", "DB": "OUTP", "SA": "VDD", "SB": "VDD"}
MIRRORED = {"INTP": "INTQ", "OUTN": "OUTP"}
TWINS = [["INTP", "INTQ"], ["OUTN", "OUTP"]]


class CoreError(ValueError):
    pass


def per_finger(device, what):
    width = device.width / device.fingers
    if abs(round(width * 1000 / 5) * 5 - width * 1000) > 1e-6:
        raise CoreError(f"{what}: {device.width:g} um in {device.fingers} fingers gives {width:g} um a finger, "
                        "off the 5 nm grid")
    return round(width, 4)


class StrongArmCore:
    """M0 to M10, symmetric about the vertical axis, P side left and Q side right."""

    def __init__(self, kit, name, sizing, shared_substrate=False):
        self.kit = kit
        self.name = name
        self.sizing = sizing
        self.shared_substrate = shared_substrate
        self.ports = list(netlist.CORE_PORTS)
        self.title = "StrongARM core, tail to precharge"
        s = sizing
        try:
            tail = per_finger(s.tail, "tail")
            self.tail = Row(kit, "nmos", tail, s.tail.length,
                            "dd" + "A" * s.tail.fingers + "B" * s.tail.fingers + "dd",
                            {"A": ("CLK", "VSS", "TAIL"), "B": ("CLK", "VSS", "TAIL")}, off_net="VSS",
                            pitch_multiple=2, dummy_nets={"VSS", "TAIL"}, gate_order=["VSS", "", "CLK"])
            self.pair = CommonCentroidPair(kit, f"{name}_pair", per_finger(s.pair, "input pair"), s.pair.length,
                                           s.pair.fingers, pitch_multiple=2)
            self.nmos = CrossCoupledPair(kit, f"{name}_xcn", "nmos", per_finger(s.latch_n, "M3/M4"),
                                         s.latch_n.length, s.latch_n.fingers)
            self.pmos = CrossCoupledPair(kit, f"{name}_xcp", "pmos", per_finger(s.latch_p, "M5/M6"),
                                         s.latch_p.length, s.latch_p.fingers)
            self.precharge = self._precharge_rows()
        except (RowError, PairError, CrossCoupledError) as error:
            raise CoreError(f"{name}: {error}") from None

    def _precharge_rows(self):
        """Left half rows of the precharge devices, M9 (INTP) and M7 (OUTN); the right halves mirror them."""
        s = self.sizing
        out, internal = s.precharge_out, s.precharge_int
        devices = {"A": ("CLK", "VDD", "INTP"), "B": ("CLK", "VDD", "OUTN")}
        if (out.width, out.length, out.fingers) == (internal.width, internal.length, internal.fingers):
            width = per_finger(out, "precharge")
            pattern = "d" + "A" * out.fingers + "B" * out.fingers + "d"
            return [Row(self.kit, "pmos", width, out.length, pattern, devices, off_net="VDD", end_dummies=1,
                        dummy_nets={"VDD"}, track_order=["VDD", ""], gate_order=["VDD", "", "CLK"])]
        rows = []
        for letter, device in (("A", internal), ("B", out)):
            rows.append(Row(self.kit, "pmos", per_finger(device, "precharge"), device.length,
                            "d" + letter * device.fingers + "d", {letter: devices[letter]}, off_net="VDD",
                            end_dummies=1, dummy_nets={"VDD"}, track_order=["VDD", ""], gate_order=["VDD", "", "CLK"]))
        return rows

    def build(self, layout):
        kit = self.kit
        tail_cell = self.tail.draw(layout, f"{self.name}_tail")
        pair_cell = self.pair.row.draw(layout, f"{self.name}_pair_row")
        nmos_cell = self.nmos.draw_half(layout, f"{self.name}_xcn_half")
        pmos_cell = self.pmos.draw_half(layout, f"{self.name}_xcp_half")
        precharge_cells = [row.draw(layout, f"{self.name}_precharge{k}") for k, row in enumerate(self.precharge)]

        rules = TapRules(kit)
        half = rules.width // 2
        pitch_x = self.tail.pitches.poly_pitch
        track = self.tail.pitches.track
        metal1_pitch = rules.metal1_pitch
        widths = [self.tail.cell_width // 2, self.pair.row.cell_width // 2, self.nmos.half_width,
                  self.pmos.half_width] + [row.cell_width for row in self.precharge]
        axis = int(math.ceil((max(widths) + 6 * track) / pitch_x)) * pitch_x
        cell = Assembly(kit, layout, self.name, origin=(axis, 0))
        grids = cell.grids
        self.axis = axis

        def keep(row_cell):
            return keepout(kit, layout, row_cell)

        def above(line, box):
            """Lowest row boundary that keeps a row's keep-out box clear of a ring on `line`."""
            return int(math.ceil((line + half - box.bottom) / track)) * track

        def track_line(y):
            """Lowest Metal2 track line at or above y."""
            return int(math.ceil((y - track // 2) / track)) * track + track // 2

        def ring_x(boxes):
            left = min(box.left for box in boxes) - half
            k = int(math.ceil((axis - left) / metal1_pitch - 0.5))
            return axis - (2 * k + 1) * metal1_pitch // 2, axis + (2 * k + 1) * metal1_pitch // 2

        # tail and input pair
        bottom1 = track // 2
        tail_keep = keep(tail_cell)
        turned = db.Box(tail_keep.left, self.tail.bbox.height() - tail_keep.top, tail_keep.right,
                        self.tail.bbox.height() - tail_keep.bottom)
        y_tail = above(bottom1, turned)
        tail_x = axis - self.tail.cell_width // 2
        # Turned by 180 degrees, the tail row has its VSS source track on top, so the quiet rail
        # and not CLK lies next to the gate tracks of the pair's bottom row, which are not
        # symmetric about the axis.
        tail = cell.place(CellTemplate(tail_cell, self.tail.bbox, self.tail.tracks), f"{self.name}_tail",
                          [(tail_x + self.tail.cell_width) // pitch_x, (y_tail + self.tail.bbox.height()) // track],
                          "R180", reason="tail halves in one row, mirrored in the row, turned to put VSS on top")
        cell.note(tail_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        y_pair = y_tail + self.tail.bbox.height()
        pair_x = axis - self.pair.row.cell_width // 2
        pair = self.pair.place(cell, pair_cell, pair_x, y_pair)
        pair_keep = keep(pair_cell)
        pair_height = self.pair.row.bbox.height()
        tail_height = self.tail.bbox.height()
        group1 = [db.Box(tail_x + self.tail.cell_width - tail_keep.right, y_tail + tail_height - tail_keep.top,
                         tail_x + self.tail.cell_width - tail_keep.left, y_tail + tail_height - tail_keep.bottom),
                  pair_keep.moved(pair_x, y_pair + pair_height),
                  db.Box(pair_x + self.pair.row.cell_width - pair_keep.right,
                         y_pair + pair_height - pair_keep.top,
                         pair_x + self.pair.row.cell_width - pair_keep.left,
                         y_pair + pair_height - pair_keep.bottom)]
        top1 = track_line(max(box.top for box in group1) + half)

        # nmos cross-coupled pair on the shared side
        nmos_keep = keep(nmos_cell)
        y_nmos = above(top1, nmos_keep)
        nmos = self.nmos.place(cell, nmos_cell, axis, y_nmos, NMOS_NETS)
        group2 = [nmos_keep.moved(axis - self.nmos.half_width, y_nmos),
                  db.Box(axis + self.nmos.half_width - nmos_keep.right, y_nmos + nmos_keep.bottom,
                         axis + self.nmos.half_width - nmos_keep.left, y_nmos + nmos_keep.top)]
        top2 = track_line(max(box.top for box in group2) + half)

        # pmos pair and precharge devices in the n-well ring, whose well keeps off the p+ ring below
        bottom3 = track_line(top2 + 2 * half + kit.nm("NW_d") + kit.nm("NW_e"))
        pmos_keep = keep(pmos_cell)
        y_pmos = above(bottom3, pmos_keep)
        pmos = self.pmos.place(cell, pmos_cell, axis, y_pmos, PMOS_NETS)
        group3 = [pmos_keep.moved(axis - self.pmos.half_width, y_pmos)]
        y_row = y_pmos + self.pmos.row.bbox.height()
        precharge = []
        for k, (row, row_cell) in enumerate(zip(self.precharge, precharge_cells)):
            width = row.cell_width
            template = CellTemplate(row_cell, row.bbox, row.tracks)
            left = cell.place(template, f"{self.name}_precharge{k}_left", [(axis - width) // pitch_x, y_row // track],
                              reason="precharge devices of the P side")
            right = cell.place(template, f"{self.name}_precharge{k}_right", [(axis + width) // pitch_x, y_row // track],
                               "MY", MIRRORED, "precharge devices of the Q side, the P side mirrored")
            cell.note(row_cell.name, KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
            group3.append(keep(row_cell).moved(axis - width, y_row))
            precharge.append({"row": row, "y": y_row, "left": left, "right": right})
            y_row += row.bbox.height()
        top3 = track_line(max(box.top for box in group3) + half)

        # rings; the nmos pair's ring sits on the top side of the first
        lines1 = (*ring_x(group1), top1)
        ring1 = draw_ring(cell, (lines1[0], bottom1, lines1[1], top1), "ptap")
        left2, right2 = ring_x(group2)
        ring2 = draw_ring(cell, (left2, top1, right2, top2), "ptap", ("bottom",))
        left3, right3 = ring_x(group3)
        ring3 = draw_ring(cell, (left3, bottom3, right3, top3), "ntap")
        self.rings = [("tail_and_pair", ring1, "VSS"), ("nmos_cross_coupled", ring2, "VSS"),
                      ("pmos_and_precharge", ring3, "VDD")]
        self.own_rings = self.rings
        if self.shared_substrate:
            # In a block the substrate rings join the arrays' into one loop. The tap between the
            # tail and pair group and the arrays goes, and its Metal1 stays to take the straps
            # of the VSS tracks; the tap between the input pair and the nmos pair goes entirely.
            inner1, inner2 = ring1["inner"], ring2["inner"]
            for side in ring1["sides"][2:]:
                clear_tap(kit, layout, cell.cell, db.Box(side.left, inner1.bottom, side.right, inner1.top), ("Activ",))
            clear_tap(kit, layout, cell.cell, db.Box(inner2.left, inner1.top, inner2.right, ring1["outer"].top))
            self.own_rings = [self.rings[2]]

        # off rails and supplies out to the rings
        def tracks_of(instance, net):
            return sorted({int(round(p.center[1])) for p in instance.pins.values() if p.netname == net})

        def shifted(row, x, net="VSS"):
            box = row.tracks[net][0]
            return db.Box(x + box.left, 0, x + box.right, 0)

        tail_box = shifted(self.tail, tail_x)
        for y in tracks_of(tail, "VSS"):
            strap_to_ring(cell, ring1, y, tail_box)
        for y in pair["off"]:
            strap_to_ring(cell, ring1, y, pair["off_track"])
        for key in ("off", "off_diffusion"):
            if key in nmos["tracks"]:
                strap_to_ring(cell, ring2, nmos["tracks"][key], nmos["left_track"], ("left",))
                strap_to_ring(cell, ring2, nmos["tracks"][key], nmos["right_track"], ("right",))
        for key in ("off", "S", "off_diffusion"):
            if key not in pmos["tracks"]:
                continue
            strap_to_ring(cell, ring3, pmos["tracks"][key], pmos["left_track"], ("left",))
            strap_to_ring(cell, ring3, pmos["tracks"][key], pmos["right_track"], ("right",))
        for entry in precharge:
            row = entry["row"]
            box = row.tracks["VDD"][0]
            left_box = db.Box(axis - row.cell_width + box.left, 0, axis - row.cell_width + box.right, 0)
            right_box = db.Box(axis + row.cell_width - box.right, 0, axis + row.cell_width - box.left, 0)
            for y in tracks_of(entry["left"], "VDD"):
                strap_to_ring(cell, ring3, y, left_box, ("left",))
                strap_to_ring(cell, ring3, y, right_box, ("right",))
        cell.note("supply straps", LAYGO2, "Metal2 from the source and dummy gate tracks to the rings")

        # Metal3 columns between the groups, each mirrored about the axis
        m3 = grids.routing["m3m2"]
        metal2, metal3 = grids.metal["Metal2"], grids.metal["Metal3"]
        column = lambda k: axis - (2 * k + 1) * metal3.pitch // 2
        index = lambda x: (axis - x - metal3.pitch // 2) // metal3.pitch
        mirror = lambda x: 2 * axis - x
        taken = {index(pair["columns"][net]) for net in ("GA", "DA", "S")}
        free = [k for k in range(DRAIN_COLUMN + 1, min(taken)) if k not in taken]
        if len(free) < 2:
            raise LayoutError(f"{self.name}: the input pair leaves no two Metal3 columns between the cross wires "
                              "and its connectors")
        k_intp, k_outn = free[0], free[1]

        def span(row, width):
            """Left and right ends, in the cell, of the tracks of a left half row `width` wide."""
            box = row.tracks[row.off_net][0]
            return axis - width + box.left + metal2.reach, axis - width + box.right - metal2.reach

        # OUTN starts above the pair, so its column may pass the pair's connector columns.
        # One free column between it and INTP takes a third of their coupling off.
        upper_rows = [(self.nmos.row, self.nmos.half_width), (self.pmos.row, self.pmos.half_width)]
        upper_rows += [(row, row.cell_width) for row in self.precharge]
        spans = [span(row, width) for row, width in upper_rows]
        if all(low <= column(k_intp + 2) <= high for low, high in spans):
            k_outn = k_intp + 2

        def precharge_track(net):
            for entry in precharge:
                found = tracks_of(entry["left"], net)
                if found:
                    return found[0], entry
            raise LayoutError(f"{self.name}: no precharge track carries {net}")

        def within(x, row, width, what):
            low, high = span(row, width)
            if not low <= x <= high:
                raise LayoutError(f"{self.name}: the {what} column at {x} nm misses the {row.kind} half row "
                                  f"({low} to {high} nm)")

        def column_route(x, y_from, y_to, stops, left_only=(), right_only=()):
            for at, own in ((x, left_only), (mirror(x), right_only)):
                cell.route("m3m2", [grid_point(m3, at, y_from), grid_point(m3, at, y_to)])
                for y in list(stops) + list(own):
                    cell.via("m3m2", grid_point(m3, at, y))

        # Tail drain up to the pair's source strap, next to the axis. A column beside the
        # pair's drain connectors would run along DA and DB for unequal lengths, because
        # the pair is point-symmetric, and load INTP and INTQ unequally. Column 0 on
        # either side stays free for the CLK spine on the axis.
        y_tail_drain = tracks_of(tail, "TAIL")[0]
        x_tail = column(1)
        m4 = grids.routing["m3m4"]
        for x in (x_tail, mirror(x_tail)):
            # the column ends on a Metal4 line, off the Metal2 tracks, so klayout.db draws it
            cell.shape("Metal3", db.Box(x - metal3.width // 2, y_tail_drain - metal3.reach,
                                        x + metal3.width // 2, pair["axis"][1] + metal3.reach))
            cell.via("m3m2", grid_point(m3, x, y_tail_drain))
            cell.via("m3m4", grid_point(m4, x, pair["axis"][1]))
        cell.note("TAIL columns", KLAYOUT, "Metal3 from a Metal2 track to a Metal4 line, which no one laygo2 grid holds")

        # INTP and INTQ, from the pair's drains to the nmos pair's sources and the precharge drains
        y_intp, _ = precharge_track("INTP")
        x_intp = column(k_intp)
        within(x_intp, self.nmos.row, self.nmos.half_width, "INTP")
        bottom = min(min(pair["tracks"]["DA"]), min(pair["tracks"]["DB"]))
        column_route(x_intp, bottom, y_intp, [nmos["tracks"]["S"], y_intp], pair["tracks"]["DA"], pair["tracks"]["DB"])

        # OUTN and OUTP, from the nmos pair's drains to the pmos pair's and the precharge drains
        y_outn, _ = precharge_track("OUTN")
        x_outn = column(k_outn)
        within(x_outn, self.nmos.row, self.nmos.half_width, "OUTN")
        within(x_outn, self.pmos.row, self.pmos.half_width, "OUTN")
        column_route(x_outn, nmos["tracks"]["D"], y_outn, [nmos["tracks"]["D"], pmos["tracks"]["D"], y_outn])
        for entry in precharge:
            within(x_intp, entry["row"], entry["row"].cell_width, "INTP")
            within(x_outn, entry["row"], entry["row"].cell_width, "OUTN")

        # CLK as one spine on the axis, from the tail gates to the precharge gates
        y_clk_tail = tracks_of(tail, "CLK")[0]
        clk_stops = [y_clk_tail]
        for entry in precharge:
            row = entry["row"]
            for y in tracks_of(entry["left"], "CLK"):
                # the two halves' tracks stop short of the axis, so a Metal2 bridge joins them
                inner = axis - row.cell_width + row.tracks["CLK"][0].right
                cell.shape("Metal2", db.Box(inner - metal2.reach, y - metal2.width // 2,
                                            mirror(inner) + metal2.reach, y + metal2.width // 2))
                clk_stops.append(y)
        y_clk_top = max(clk_stops)
        half_via = metal2.via // 2
        cell.shape("Metal3", db.Box(axis - metal3.width // 2, y_clk_tail - metal3.reach,
                                    axis + metal3.width // 2, y_clk_top + metal3.reach))
        for y in clk_stops:
            cell.shape("Via2", db.Box(axis - half_via, y - half_via, axis + half_via, y + half_via))
        cell.note("CLK spine", KLAYOUT, "Metal3 on the axis, which lies between two tracks of the Metal3 grid")

        cell.note("Metal3 columns", LAYGO2, "INTP and OUTN on the Metal3/Metal2 grid, mirrored about the axis")

        # ports
        pin = metal3.width // 2
        snap = kit.snap_down

        def label(net, layer, x, y):
            y = snap(y)
            cell.label(net, layer, db.Box(x - pin, y - pin, x + pin, y + pin))

        for net, key in (("INP", "GA"), ("INN", "GB")):
            box = pair["connectors"][key][0]
            label(net, "Metal3", box.center().x, box.center().y)
        middle = (nmos["tracks"]["G"] + pmos["tracks"]["S"]) // 2
        for net, x in (("INTP", x_intp), ("INTQ", mirror(x_intp)), ("OUTN", x_outn), ("OUTP", mirror(x_outn))):
            label(net, "Metal3", x, middle)
        label("CLK", "Metal3", axis, (y_clk_tail + y_clk_top) // 2)
        for net, ring in (("VSS", ring1), ("VDD", ring3)):
            side = ring["sides"][2]
            y = snap(side.center().y)
            cell.label(net, "Metal1", db.Box(side.left, y - pin, side.right, y + pin))

        self.placed = {"tail": (tail_x, y_tail), "nmos": nmos, "pmos": pmos, "precharge": precharge, "pair": pair}
        # where a block picks up the core's nets
        self.routes = {"INTP": (x_intp, bottom, y_intp), "OUTN": (x_outn, nmos["tracks"]["D"], y_outn),
                       "pair_axis": pair["axis"][1], "rings": {name: ring for name, ring, _ in self.rings}}
        self.assembly = cell
        return cell

    # intent
    def _mirror_pairs(self):
        axis = self.axis
        finger = lambda device, x, y: {"device": device, "x_um": um(x), "y_um": um(y)}
        tail = self._tail_fingers()
        tail_a = [x for f, x, _ in tail if not f.dummy and x < axis]
        tail_b = [x for f, x, _ in tail if not f.dummy and x > axis]
        pairs = [{"name": "tail", "kind": "mirror", "devices": {"A": "M0a", "B": "M0b"}, "axis_x_um": um(axis),
                  "fingers_x_um": {"A": sorted(map(um, tail_a)), "B": sorted(map(um, tail_b))},
                  "nets": {"A": ["CLK", "VSS", "TAIL"], "B": ["CLK", "VSS", "TAIL"]}, "off": "VSS",
                  "fingers": [finger("d" if f.dummy else ("A" if x < axis else "B"), x, y) for f, x, y in tail]}]
        names = {"A": ("precharge_int", "M9", "M10", "INTP", "INTQ"), "B": ("precharge_out", "M7", "M8", "OUTN", "OUTP")}
        for entry in self.placed["precharge"]:
            row = entry["row"]
            left = axis - row.cell_width
            y = entry["y"] + sum(row.plan["active"]) / 2
            for k, letter in enumerate(sorted(row.letters)):
                name, first, second, drain, twin = names[letter]
                xs = [left + f.x for f in row.fingers_of(letter)]
                fingers = [finger("A", x, y) for x in xs] + [finger("B", 2 * axis - x, y) for x in xs]
                if k == 0:
                    # the row's dummies go with its first pair
                    for f in row.dummies:
                        fingers += [finger("d", left + f.x, y), finger("d", 2 * axis - left - f.x, y)]
                pairs.append({"name": name, "kind": "mirror", "devices": {"A": first, "B": second},
                              "axis_x_um": um(axis), "fingers_x_um": {"A": sorted(map(um, xs)),
                                                                      "B": sorted(um(2 * axis - x) for x in xs)},
                              "nets": {"A": ["CLK", "VDD", drain], "B": ["CLK", "VDD", twin]}, "off": "VDD",
                              "fingers": fingers})
        return pairs

    def _tail_fingers(self):
        """Every finger of the tail row with its gate centre as placed, turned by 180 degrees."""
        tail_x, tail_y = self.placed["tail"]
        width, height = self.tail.cell_width, self.tail.bbox.height()
        y = tail_y + height - sum(self.tail.plan["active"]) / 2
        return [(f, tail_x + width - f.x, y) for f in self.tail.fingers]

    def _dummies(self):
        axis = self.axis
        found = [{"row": "tail", "index": f.index, "x_um": um(x), "y_um": um(y), "gate": "VSS"}
                 for f, x, y in self._tail_fingers() if f.dummy]
        for k, entry in enumerate(self.placed["precharge"]):
            row = entry["row"]
            y = entry["y"] + sum(row.plan["active"]) / 2
            for f in row.dummies:
                x = axis - row.cell_width + f.x
                found.append({"row": f"precharge{k}_left", "index": f.index, "x_um": um(x), "y_um": um(y),
                              "gate": "VDD"})
                found.append({"row": f"precharge{k}_right", "index": f.index, "x_um": um(2 * axis - x),
                              "y_um": um(y), "gate": "VDD"})
        return found

    def intent(self):
        pair, pair_dummies = self.pair.pair_intent("input_pair", PAIR_NETS)
        nmos, nmos_dummies = self.nmos.pair_intent("cross_coupled_n")
        pmos, pmos_dummies = self.pmos.pair_intent("cross_coupled_p")
        return {
            "cell": self.name,
            "axis_um": [um(self.axis), None],
            "pairs": [pair, nmos, pmos] + self._mirror_pairs(),
            "dummies": pair_dummies + nmos_dummies + pmos_dummies + self._dummies(),
            "rings": [ring_intent(ring, net, name) for name, ring, net in self.own_rings],
            "twins": TWINS,
        }

    def symmetry(self):
        figures = {}
        for entry in self._mirror_pairs():
            a = entry["fingers_x_um"]["A"]
            b = sorted(round(2 * self.axis / 1000 - x, 4) for x in entry["fingers_x_um"]["B"])
            figures[entry["name"]] = {"largest mirror error (nm)": f"{max(abs(x - y) for x, y in zip(a, b)) * 1000:.1f}"}
        figures.update(self.pair.symmetry())
        figures.update(self.nmos.symmetry())
        figures.update(self.pmos.symmetry())
        return figures

    def dummy_devices(self):
        """The dummy fingers of every row as schematic devices, with the block's nets."""
        found = []
        pair_nets = {"DA": "INTP", "DB": "INTQ", "S": "TAIL"}
        for entry in self.pair.devices():
            if entry["name"].startswith("dummy"):
                found.append(dict(entry, drain=pair_nets.get(entry["drain"], entry["drain"]),
                                  source=pair_nets.get(entry["source"], entry["source"])))
        for pair, nets in ((self.nmos, NMOS_NETS), (self.pmos, PMOS_NETS)):
            for entry in pair.devices():
                if entry["name"].startswith("dummy"):
                    found.append(dict(entry, drain=nets.get(entry["drain"], entry["drain"]),
                                      source=nets.get(entry["source"], entry["source"])))
        found += [entry for entry in self.tail.instances() if entry["name"].startswith("dummy")]
        for row in self.precharge:
            for entry in row.instances():
                if entry["name"].startswith("dummy"):
                    found.append(entry)
                    found.append(dict(entry, drain=MIRRORED.get(entry["drain"], entry["drain"]),
                                      source=MIRRORED.get(entry["source"], entry["source"])))
        return found

    def netlist(self):
        return netlist.render_core(self.name, self.sizing, self.dummy_devices())
