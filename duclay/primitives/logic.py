"""Static gates from nmos and pmos rows between a substrate tap strip and an n-well tap strip."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import netlist
from ..grids import Metal
from ..kit import KitError
from ..layout import KLAYOUT, LAYGO2, Assembly, CellTemplate, LayoutError, grid_point
from ..mos import Pitches, Row, RowError
from ..sizing import SizingError, split_fingers
from .ring import TapRow

SUPPLIES = ("VSS", "VDD")


class LogicError(ValueError):
    pass


@dataclass
class Gate:
    """One gate: its nmos and pmos rows as patterns with devices (gate, source, drain) and finger widths."""

    name: str
    nmos: dict
    nmos_pattern: str
    nmos_width: float
    pmos: dict
    pmos_pattern: str
    pmos_width: float
    length: float = 0.13
    mirror: bool = False
    rows: dict = field(default_factory=dict)


def fingers_for(total, name, kit):
    """Finger count and width for a device of `total` um: the fewest fingers of at most 1 um on the grid."""
    try:
        return split_fingers(kit, total, name)
    except SizingError as error:
        raise LogicError(str(error)) from None


def inverter(kit, name, source, output, n_total, p_total, length=0.13):
    """Inverter with its nmos and pmos split into fingers; an even count keeps both row ends on the rails."""
    n_count, n_width = fingers_for(n_total, name, kit)
    p_count, p_width = fingers_for(p_total, name, kit)
    return Gate(name, {"A": (source, "VSS", output)}, "A" * n_count, n_width,
                {"A": (source, "VDD", output)}, "A" * p_count, p_width, length)


def buffer(kit, name, source, output, n_total, p_total, internal, length=0.13):
    """Buffer: one finger inverts `source` onto `internal`, the rest drive `output` from it.

    The first stage has the finger width of the second, which is more than it needs but
    keeps both stages in one row."""
    n_count, n_width = fingers_for(n_total, name, kit)
    p_count, p_width = fingers_for(p_total, name, kit)
    return Gate(name, {"A": (source, "VSS", internal), "B": (internal, "VSS", output)}, "A" + "B" * n_count,
                n_width, {"A": (source, "VDD", internal), "B": (internal, "VDD", output)}, "A" + "B" * p_count,
                p_width, length)


class LogicStrip:
    """Gates side by side over a VSS tap strip and under a VDD tap strip, wired on Metal3 and Metal4."""

    def __init__(self, kit, name, gates, ports, title, dense=False):
        self.kit = kit
        self.name = name
        self.gates = gates
        self.ports = list(ports)
        self.title = title
        self.dense = dense
        names = [gate.name for gate in gates]
        if len(set(names)) != len(names):
            raise LogicError(f"{name}: gate names {names} repeat")
        try:
            for gate in gates:
                gate.rows = {
                    "nmos": Row(kit, "nmos", gate.nmos_width, gate.length, gate.nmos_pattern, gate.nmos,
                                off_net="VSS", end_dummies=0, narrow=True),
                    "pmos": Row(kit, "pmos", gate.pmos_width, gate.length, gate.pmos_pattern, gate.pmos,
                                off_net="VDD", end_dummies=0, narrow=True),
                }
        except (RowError, KitError) as error:
            raise LogicError(f"{name}: {error}") from None
        used = {}
        for gate in gates:
            for row in gate.rows.values():
                for net in set(row.source_drain_nets() + row.gate_nets()):
                    used.setdefault(net, set()).add(gate.name)
        self.used = used
        missing = [port for port in self.ports if port not in used and port not in SUPPLIES]
        if missing:
            raise LogicError(f"{name}: ports {missing} belong to no gate")

    def columns_of(self, gate):
        """Nets of a gate that need a Metal3 column: supplies, ports, and nets shared with other gates or rows."""
        nets = []
        rows = gate.rows.values()
        for net in dict.fromkeys(n for row in rows for n in row.source_drain_nets() + row.gate_nets()):
            in_rows = sum(net in row.source_drain_nets() + row.gate_nets() for row in rows)
            if net in SUPPLIES or net in self.ports or len(self.used[net]) > 1 or in_rows > 1:
                nets.append(net)
        return nets

    def build(self, layout):
        kit = self.kit
        pitches_of = Pitches(kit, kit.nm("Gat_a"))
        pitch_x, pitch_y = pitches_of.poly_pitch, pitches_of.track
        metal2, metal3 = Metal(kit, "Metal2"), Metal(kit, "Metal3")

        # every gate as wide as its widest row and its columns need
        x = pitch_x
        placements = []
        for gate in self.gates:
            columns = self.columns_of(gate)
            needed = (len(columns) + 1) * metal3.pitch + 2 * metal2.reach
            pitches = max(max(row.cell_width for row in gate.rows.values()), needed)
            pitches = int(math.ceil(pitches / pitch_x))
            for kind, row in gate.rows.items():
                row.min_pitches = pitches
            placements.append((gate, x, columns))
            x += pitches * pitch_x
        width = x + pitch_x
        self.gate_x = {gate.name: x0 for gate, x0, _ in placements}

        # Metal3 columns symmetric about the strip's middle, so mirrored gates stay on the grid
        cell = Assembly(kit, layout, self.name, origin=(width // 2, 0))
        grids = cell.grids
        m3, m4 = grids.routing["m3m2"], grids.routing["m3m4"]
        grid_x = lambda x: width // 2 + metal3.pitch // 2 + math.ceil((x - width // 2 - metal3.pitch // 2)
                                                                       / metal3.pitch) * metal3.pitch

        # tap strips and rows
        bottom = TapRow(kit, self.name, "ptap", width // pitch_x, "VSS")
        bottom.draw(layout, f"{self.name}_vss", pitch_x, pitch_y)
        cell.place(bottom.template, "vss_strip", [0, 0], reason="substrate tap strip under the nmos rows")
        cell.note(bottom.cell.name, KLAYOUT, "tap diffusion, implant and contacts drawn as one strip")
        y_n = bottom.bbox.height()
        n_height = max(gate.rows["nmos"].plan_height() for gate in self.gates)
        y_p = y_n + n_height
        p_height = max(gate.rows["pmos"].plan_height() for gate in self.gates)
        top = TapRow(kit, self.name, "ntap", width // pitch_x, "VDD")
        top.draw(layout, f"{self.name}_vdd", pitch_x, pitch_y)
        y_t = y_p + p_height
        cell.place(top.template, "vdd_strip", [0, y_t // pitch_y], reason="n-well tap strip over the pmos rows")
        cell.note(top.cell.name, KLAYOUT, "tap diffusion, well and contacts drawn as one strip")
        height = y_t + top.bbox.height()

        instances = {}
        for gate, x0, _ in placements:
            for kind, y in (("nmos", y_n), ("pmos", y_p)):
                row = gate.rows[kind]
                row_cell = row.draw(layout, f"{self.name}_{gate.name}_{kind}")
                if gate.mirror:
                    instances[(gate.name, kind)] = cell.place(
                        CellTemplate(row_cell, row.bbox, row.tracks), f"{gate.name}_{kind}",
                        [(x0 + row.cell_width) // pitch_x, y // pitch_y], "MY",
                        reason=f"{kind} row of {gate.name}, mirrored")
                else:
                    instances[(gate.name, kind)] = cell.place(
                        CellTemplate(row_cell, row.bbox, row.tracks), f"{gate.name}_{kind}",
                        [x0 // pitch_x, y // pitch_y], reason=f"{kind} row of {gate.name}")
        cell.note("gate rows", KLAYOUT, "fingers on shared diffusion, which laygo2 cannot draw")
        well_bottom = y_p + min(gate.rows["pmos"].plan["diffusion"][0] for gate in self.gates) - kit.nm("NW_c")
        cell.shape("NWell", db.Box(0, well_bottom, width, y_t + top.active.center().y))
        cell.note("n-well", KLAYOUT, "one well under the pmos rows and the VDD strip")

        # Metal2 rails on the tap strips
        rails = {}
        for net, strip, y0 in (("VSS", bottom, 0), ("VDD", top, y_t)):
            y = y0 + strip.active.center().y
            left = grid_point(m3, grid_x(metal3.pitch // 2), y)
            right = grid_point(m3, width - grid_x(metal3.pitch // 2), y)
            cell.route("m3m2", [left, right])
            step = grids.metal["Metal1"].pitch * 2
            for xv in range(strip.active.left + step, strip.active.right - step // 2, step):
                xv -= xv % kit.grid
                cell.shape("Via1", db.Box(xv - metal2.via // 2, y - metal2.via // 2, xv + metal2.via // 2,
                                          y + metal2.via // 2))
            rails[net] = y
        cell.note("rails", LAYGO2, "Metal2 over each tap strip, tied down by Via1")

        # a Metal3 column for every net a gate shares, landing on its tracks
        self.columns = {}
        self.gate_columns = {}
        for gate, x0, columns in placements:
            gate_width = gate.rows["nmos"].cell_width
            # a mirrored gate takes the mirror image, about the strip's middle, of the columns
            # it would have in its twin's place
            start = width - x0 - gate_width if gate.mirror else x0
            first = grid_x(start + metal2.reach + metal3.width)
            for k, net in enumerate(columns):
                xc = first + k * metal3.pitch
                if gate.mirror:
                    xc = width - xc
                stops = []
                for kind in ("nmos", "pmos"):
                    stops += [int(round(p.center[1])) for p in instances[(gate.name, kind)].pins.values()
                              if p.netname == net]
                if net in rails:
                    stops.append(rails[net])
                self.columns.setdefault(net, []).append((xc, sorted(stops)))
                self.gate_columns.setdefault(gate.name, {})[net] = xc
        linked = [net for net, entries in self.columns.items() if len(entries) > 1 and net not in SUPPLIES]
        self.links = self.link_lines(linked, pitch_y, height)
        for net, entries in self.columns.items():
            for xc, stops in entries:
                ys = list(stops) + ([self.links[net]] if net in self.links else [])
                low, high = min(ys), max(ys)
                if high > low:
                    column = db.Box(xc - metal3.width // 2, low - metal3.reach, xc + metal3.width // 2,
                                    high + metal3.reach)
                else:
                    column = db.Box(xc - metal3.width // 2, low - 2 * metal3.reach, xc + metal3.width // 2,
                                    low + 2 * metal3.reach)
                if column.area() < metal3.area * 1e6:
                    raise LayoutError(f"{self.name}: the Metal3 column of {net} at x = {xc} nm is under the "
                                      f"{metal3.area} um2 area rule")
                cell.shape("Metal3", column)
                for y in stops:
                    cell.via("m3m2", grid_point(m3, xc, y))
                if net in self.links:
                    cell.via("m3m4", grid_point(m4, xc, self.links[net]))
            if net in self.links:
                xs = [xc for xc, _ in entries]
                cell.route("m3m4", [grid_point(m4, min(xs), self.links[net]), grid_point(m4, max(xs), self.links[net])])
        cell.note("Metal3 columns", KLAYOUT, "each column spans tracks and a Metal4 line, which share no one grid")
        cell.note("Metal4 links", LAYGO2, "one Metal4 line a net between gates")
        if self.dense:
            self._clip_tracks(layout, placements, metal2)
            cell.note("row tracks", KLAYOUT, "each Metal2 track cut back to its outermost via")

        # ports on the first column of each net
        pin = metal3.width // 2
        for net in self.ports:
            if net in SUPPLIES:
                strip = bottom if net == "VSS" else top
                y0 = 0 if net == "VSS" else y_t
                box = strip.active.moved(0, y0)
                cell.label(net, "Metal1", db.Box(box.left, box.bottom, box.left + box.height(), box.top))
                continue
            xc, stops = self.columns[net][0]
            y = stops[0]
            cell.label(net, "Metal3", db.Box(xc - pin, y - pin, xc + pin, y + pin))
        self.bbox = db.Box(0, 0, width, height)
        self.rails = rails
        self.rails_span = (grid_x(metal3.pitch // 2), width - grid_x(metal3.pitch // 2))
        self.assembly = cell
        return cell

    def _clip_tracks(self, layout, placements, metal2):
        """Cut every Metal2 track of the gate rows back to its outermost via, a Via1 of its own
        or the Via2 of a column, and no shorter than the Metal2 area rule allows."""
        layer = layout.layer(*self.kit.layer("Metal2"))
        shortest = int(math.ceil(metal2.area * 1e6 / metal2.width))
        for gate, x0, _ in placements:
            for row in gate.rows.values():
                # the columns of this gate in the row's own x
                local = {net: [x0 + row.cell_width - xc if gate.mirror else xc - x0]
                         for net, xc in self.gate_columns[gate.name].items()}
                vias = {}
                for net, box in row.straps + row.stubs:
                    vias.setdefault(net, []).append(box.center().x)
                reach = max(metal2.reach, row.pitches.via // 2 + row.pitches.via_endcap)
                shapes = row.cell.shapes(layer)
                for net, boxes in row.tracks.items():
                    xs = vias.get(net, []) + local.get(net, [])
                    low, high = self.kit.snap_down(min(xs) - reach), self.kit.snap_up(max(xs) + reach)
                    if high - low < shortest:
                        low = self.kit.snap_down((low + high - shortest) // 2)
                        high = self.kit.snap_up(low + shortest)
                    for index, box in enumerate(boxes):
                        clipped = db.Box(max(box.left, low), box.bottom, min(box.right, high), box.top)
                        if clipped.width() < shortest:
                            raise LayoutError(f"{self.name}: the {net} track of {gate.name} is under the Metal2 "
                                              "area rule once cut back")
                        shapes.erase(next(shape for shape in shapes.each() if shape.is_box() and shape.box == box))
                        shapes.insert(clipped)
                        boxes[index] = clipped

    def link_lines(self, linked, pitch, height):
        """The height of each linked net's Metal4 line: one line a net, from the bottom up."""
        lines = iter(range(pitch, height, pitch))
        links = {}
        for net in linked:
            try:
                links[net] = next(lines)
            except StopIteration:
                raise LayoutError(f"{self.name}: no Metal4 line is left for {net}") from None
        return links

    def devices(self):
        found = []
        for gate in self.gates:
            for kind, row in gate.rows.items():
                for entry in row.instances():
                    found.append(dict(entry, name=f"{gate.name}_{kind}_{entry['name']}"))
        return found

    def intent(self):
        return {"cell": self.name, "pairs": [], "dummies": [], "rings": []}

    def symmetry(self):
        return {}


def output_stage(kit, name, pull_down_gate, pull_up_gate, output, n_total, p_total):
    """An output driven by an nmos pull-down and a pmos pull-up with gates of their own."""
    n_count, n_width = fingers_for(n_total, name, kit)
    p_count, p_width = fingers_for(p_total, name, kit)
    return Gate(name, {"A": (pull_down_gate, "VSS", output)}, "A" * n_count, n_width,
                {"A": (pull_up_gate, "VDD", output)}, "A" * p_count, p_width)


class SRLatch(LogicStrip):
    """Isolating inverters on OUTN and OUTP, second inverters, the output stages and the holding pair.

    The left half is the mirror image of the right. The isolating inverters sit on the axis,
    so every line that crosses it passes OUTN and OUTP alike, and each side keeps its
    isolating inverter's output local. Only the second inverters' outputs and Q and QB
    cross to the other half."""

    PORTS = ["OUTP", "OUTN", "Q", "QB", "VDD", "VSS"]

    def __init__(self, kit, name, sizing):
        s = sizing
        left = [inverter(kit, "SB", "SET", "SETB", s.second_n.width, s.second_p.width),
                output_stage(kit, "OQB", "SET", "RESETB", "QB", s.pull_down.width, s.pull_up.width),
                inverter(kit, "HQB", "Q", "QB", s.hold_n.width, s.hold_p.width, s.hold_n.length),
                inverter(kit, "IS", "OUTN", "SET", s.isolate_n.width, s.isolate_p.width)]
        right = [inverter(kit, "IR", "OUTP", "RESET", s.isolate_n.width, s.isolate_p.width),
                 inverter(kit, "HQ", "QB", "Q", s.hold_n.width, s.hold_p.width, s.hold_n.length),
                 output_stage(kit, "OQ", "RESET", "SETB", "Q", s.pull_down.width, s.pull_up.width),
                 inverter(kit, "RB", "RESET", "RESETB", s.second_n.width, s.second_p.width)]
        # the right half mirrors the left, so OUTN and OUTP see the same input
        for gate in right:
            gate.mirror = True
        super().__init__(kit, name, left + right, self.PORTS, "SR output latch behind its isolating inverters",
                         dense=True)
        self.sizing = sizing

    # Metal4 lines. Q and QB lie in the band between the nmos gate tracks and the pmos
    # drain tracks, which every column of theirs reaches into, so their columns end at
    # their row tracks wherever the lines lie and the two stay mirror images although
    # their lines differ. SET and RESET share a line under the band, and SETB and RESETB
    # go over the pmos gate tracks, a track clear of them so that a column from a gate
    # track alone meets the Metal3 area rule. None leaves a track free, so no two
    # switching nets run side by side.
    BAND = (["QB"], None, ["Q"])
    UNDER = (None, ["SET", "RESET"])
    OVER = (None, ["SETB"], None, ["RESETB"])

    def link_lines(self, linked, pitch, height):
        planned = [net for group in self.BAND + self.UNDER + self.OVER if group for net in group]
        if sorted(planned) != sorted(linked):
            raise LayoutError(f"{self.name}: the Metal4 plan holds {sorted(planned)}, the gates link {sorted(linked)}")
        low = max(min(stops) for net in ("Q", "QB") for _, stops in self.columns[net])
        high = min(max(stops) for net in ("Q", "QB") for _, stops in self.columns[net])
        over = max(stop for net in linked for _, stops in self.columns[net] for stop in stops)
        band = (low // pitch + 1) * pitch
        places = ([(group, band + k * pitch) for k, group in enumerate(self.BAND)]
                  + [(group, band - (k + 1) * pitch) for k, group in enumerate(self.UNDER)]
                  + [(group, (over // pitch + 1 + k) * pitch) for k, group in enumerate(self.OVER)])
        links = {net: y for group, y in places for net in group or ()}
        for net in ("Q", "QB"):
            if not low < links[net] < high:
                raise LayoutError(f"{self.name}: the {net} line at {links[net]} nm leaves the band from {low} to "
                                  f"{high} nm between the rows' tracks")
        if min(links.values()) < pitch or max(links.values()) >= height - pitch:
            raise LayoutError(f"{self.name}: the Metal4 lines do not fit between the tap strips")
        return links

    def netlist(self):
        return netlist.render_cell("srlatch.spice.j2", self.name, self.PORTS, self.sizing)

    def intent(self):
        return dict(super().intent(), twins=[["OUTN", "OUTP"], ["Q", "QB"]])


class TrimDrivers(LogicStrip):
    """PLP drivers left and PLQ drivers right, so that each half sits under its own array.

    Each plate line is driven from its TRIM input on its own side. A line that follows its
    input takes a buffer, whose first stage is one finger of the bit's finger width."""

    def __init__(self, kit, name, sizing, bits=5):
        s = sizing
        top = bits - 1
        n_width, p_width = s.driver_n.width, s.driver_p.width
        p_side, q_side = [], []
        for bit in range(bits):
            scale = 2 ** bit
            # bit 4 is inverted in the offset-binary code, so its PLP line follows TRIM4
            follows, inverts = (p_side, q_side) if bit == top else (q_side, p_side)
            plate, twin = (f"PLP{bit}", f"PLQ{bit}") if bit == top else (f"PLQ{bit}", f"PLP{bit}")
            follows.append(buffer(kit, f"D{plate}", f"TRIM{bit}", plate, n_width * scale, p_width * scale,
                                  f"NTRIM{bit}"))
            inverts.append(inverter(kit, f"D{twin}", f"TRIM{bit}", twin, n_width * scale, p_width * scale))
        fine = [inverter(kit, "DPLPQ", "TRIMQ", "PLPQ", n_width, p_width),
                inverter(kit, "DPLPH", "TRIMH", "PLPH", n_width, p_width)]
        # the order of the arrays' plate columns, the MSB outermost on each side
        gates = fine + p_side[::-1] + q_side
        self.q_side = [gate.name for gate in q_side]
        self.ports_order = ([f"TRIM{bit}" for bit in range(bits - 1, -1, -1)] + ["TRIMH", "TRIMQ"]
                            + [f"PLP{bit}" for bit in range(bits)] + [f"PLQ{bit}" for bit in range(bits)]
                            + ["PLPH", "PLPQ", "VDD", "VSS"])
        super().__init__(kit, name, gates, self.ports_order, "plate drivers of the trim arrays")
        self.sizing = sizing
        self.bits = bits

    def netlist(self):
        return netlist.render_cell("trimdrivers.spice.j2", self.name, self.ports_order, self.sizing, bits=self.bits)
