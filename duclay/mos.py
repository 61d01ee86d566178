"""Rows of sg13_lv_nmos or sg13_lv_pmos fingers on shared diffusion, drawn with klayout.db."""

import math
from dataclasses import dataclass

import klayout.db as db

DUMMY = "d"
# a pattern position with no gate, where the diffusion is broken
BREAK = "|"


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    index: int
    device: str
    gate: str
    left: str
    right: str
    x: int

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass(frozen=True)
class Device:
    gate: str
    source: str
    drain: str


class Pitches:
    """Pitches and fixed sizes of a row, all in nm, from the kit's rules."""

    def __init__(self, kit, length_nm, narrow=False):
        self.contact = kit.nm("Cnt_a")
        self.contact_space = kit.nm("Cnt_b")
        self.active_contact = kit.nm("Cnt_c")
        self.poly_contact = kit.nm("Cnt_d")
        self.gate_contact_active = kit.nm("Cnt_e")
        self.contact_gate = kit.nm("Cnt_f")
        self.endcap = kit.nm("Gat_c")
        self.poly_active = kit.nm("Gat_d")
        self.poly_space = kit.nm("Gat_b")
        self.active_space = kit.nm("Act_b")
        self.metal1_space = kit.nm("M1_b")
        self.metal1_endcap = kit.nm("M1_c1")
        self.metal1_area = kit.rule("M1_d")
        self.via = kit.nm("V1_a")
        self.via_side = kit.nm("V1_c")
        self.via_endcap = kit.nm("V1_c1")
        self.metal2_width = max(kit.nm("Mn_a"), self.via + 2 * kit.nm("Mn_c"))
        self.metal2_space = kit.nm("Mn_b")
        self.track = self.metal2_width + self.metal2_space
        self.strap = max(self.contact, self.via + 2 * self.via_side)
        self.poly_pitch = kit.nm("Gat_a") + 2 * self.contact_gate + self.contact
        self.min_width = max(kit.nm("Act_a"), self.contact + 2 * self.active_contact)
        # narrower fingers sit on dogbone diffusion: a pad of the contacted width around
        # each contact, held the poly-to-diffusion space away from the gate
        self.narrow_min_width = kit.nm("Act_a")
        self.pad_active = self.min_width
        if narrow:
            self.contact_gate = max(self.contact_gate, self.active_contact + self.poly_active)
        self.finger = length_nm + 2 * self.contact_gate + self.contact
        self.min_length = kit.nm("Gat_a")
        self.pad = self.contact + 2 * self.poly_contact
        self.well_enclosure = kit.nm("NW_c")
        self.psd_enclosure_gate = kit.nm("pSD_i")
        self.psd_enclosure_active = kit.nm("pSD_c")


def _ordered(nets, order):
    """`nets` in the given order, the rest after it; an empty name in the order leaves a track free,
    to keep two nets apart."""
    if not order:
        return nets
    return [net for net in order if net in nets or not net] + [net for net in nets if net not in order]


def _half_up(value):
    return int(math.ceil(value / 2))


class Row:
    """One row of fingers.

    `pattern` gives one letter a finger, left to right: a device letter of
    `devices` or "d" for a dummy. Diffusions between neighbours are shared, so
    two neighbouring fingers of different devices must share a source or drain
    net. Dummy gates sit on `off_net` and their diffusions take the net of the
    nearest device diffusion.

    With `narrow`, fingers narrower than a contacted finger are drawn on dogbone
    diffusion (logic only; a matched row keeps straight diffusion).
    """

    def __init__(self, kit, kind, width, length, pattern, devices, off_net,
                 end_dummies=2, max_fingers=None, body=None, pitch_multiple=1, min_pitches=0, narrow=False,
                 dummy_nets=None, track_order=None, gate_order=None):
        self.kit = kit
        self.kind = kind
        self.model = kit.device(kind)
        self.width_um = width
        self.length_um = length
        self.width = kit.to_nm(width, "finger width")
        self.length = kit.to_nm(length, "gate length")
        contacted = Pitches(kit, self.length).min_width
        self.narrow = bool(narrow) and self.width < contacted
        self.allow_narrow = bool(narrow)
        self.pitches = Pitches(kit, self.length, self.narrow)
        self.off_net = off_net
        self.body = body if body is not None else off_net
        self.pattern = pattern
        self.devices = {letter: Device(*nets) for letter, nets in devices.items()}
        self.end_dummies = end_dummies
        if pitch_multiple < 1 or int(pitch_multiple) != pitch_multiple:
            raise RowError(f"a row spans a whole multiple of placement pitches, not {pitch_multiple}")
        self.pitch_multiple = int(pitch_multiple)
        self.min_pitches = int(min_pitches)
        self.track_order = list(track_order or [])
        self.gate_order = list(gate_order or [])
        self._check(max_fingers)
        self.fingers = self._resolve()
        if dummy_nets is not None:
            self._break_ends(set(dummy_nets), max_fingers)

    # parameter checks
    def _check(self, max_fingers):
        p = self.pitches
        if self.allow_narrow and self.width < p.narrow_min_width:
            raise RowError(f"finger width {self.width_um} um is below the kit minimum of "
                           f"{p.narrow_min_width / 1000:.3f} um for a diffusion")
        if not self.allow_narrow and self.width < p.min_width:
            raise RowError(f"finger width {self.width_um} um is below the kit minimum of "
                           f"{p.min_width / 1000:.3f} um for a contacted finger")
        if self.length < p.min_length:
            raise RowError(f"gate length {self.length_um} um is below the kit minimum of "
                           f"{p.min_length / 1000:.3f} um")
        if not self.pattern:
            raise RowError("the finger pattern is empty; a row needs at least one finger")
        for reserved in (DUMMY, BREAK):
            if reserved in self.devices:
                raise RowError(f"'{reserved}' is reserved for dummies and diffusion breaks and cannot name a device")
        unknown = sorted(set(self.pattern) - set(self.devices) - {DUMMY, BREAK})
        if unknown:
            raise RowError(f"pattern {self.pattern!r} uses letters {unknown} that name no device")
        active = [letter for letter in self.pattern if letter not in (DUMMY, BREAK)]
        if not active:
            raise RowError(f"pattern {self.pattern!r} has no device finger")
        for k, letter in enumerate(self.pattern):
            if letter == BREAK and (k in (0, len(self.pattern) - 1) or self.pattern[k + 1] == BREAK):
                raise RowError(f"pattern {self.pattern!r} has a diffusion break at a row end or next to another")
        ends = self.pattern.replace(BREAK, "")
        left = len(ends) - len(ends.lstrip(DUMMY))
        right = len(ends) - len(ends.rstrip(DUMMY))
        if min(left, right) < self.end_dummies:
            raise RowError(f"pattern {self.pattern!r} has no room for its dummies: "
                           f"{self.end_dummies} are needed at each end, found {left} and {right}")
        if max_fingers is not None and len(self.pattern) > max_fingers:
            raise RowError(f"pattern {self.pattern!r} needs {len(self.pattern)} fingers with its "
                           f"dummies, but the row holds {max_fingers}; dummies are never dropped")

    # diffusion nets
    def islands(self):
        """(first, last) pattern positions of each piece of diffusion, left to right."""
        found, start = [], 0
        for k, letter in enumerate(self.pattern):
            if letter == BREAK:
                found.append((start, k - 1))
                start = k + 1
        found.append((start, len(self.pattern) - 1))
        return found

    def _resolve(self):
        letters = self.pattern
        active = [i for i, letter in enumerate(letters) if letter not in (DUMMY, BREAK)]

        for start_with_source in (True, False):
            nets = self._walk(letters, active, start_with_source)
            if nets is not None:
                break
        else:
            i = self._conflict
            raise RowError(f"fingers {i} and {i + 1} of {letters!r} share no source or drain net, "
                           "so they cannot share a diffusion")

        # diffusion k lies left of position k; dummies take the net of the nearest device
        # diffusion on their own piece, and a piece of dummies alone is tied to the off net
        diffusions = [None] * (len(letters) + 1)
        for i, (left, right) in nets.items():
            diffusions[i], diffusions[i + 1] = left, right
        for first, last in self.islands():
            span = range(first, last + 2)
            known = [k for k in span if diffusions[k] is not None]
            for k in span:
                if diffusions[k] is None:
                    diffusions[k] = (diffusions[min(known, key=lambda j: (abs(j - k), j))]
                                     if known else self.off_net)
        self.diffusions = diffusions

        fingers = []
        for i, letter in enumerate(letters):
            if letter == BREAK:
                continue
            gate = self.off_net if letter == DUMMY else self.devices[letter].gate
            fingers.append(Finger(i, letter, gate, diffusions[i], diffusions[i + 1], self._gate_x(i)))
        return fingers

    def _break_ends(self, allowed, max_fingers):
        """Put a diffusion break between the devices and the dummies at each end where they would share a net not in `allowed`."""
        pattern = self.pattern
        devices = [i for i, letter in enumerate(pattern) if letter not in (DUMMY, BREAK)]
        first, last = devices[0], devices[-1]
        left, right = pattern[:first], pattern[last + 1:]
        if left and BREAK not in left and self.diffusions[first] not in allowed:
            left = left + BREAK
        if right and BREAK not in right and self.diffusions[last + 1] not in allowed:
            right = BREAK + right
        changed = left + pattern[first:last + 1] + right
        if changed != pattern:
            self.pattern = changed
            self._check(max_fingers)
            self.fingers = self._resolve()

    def _walk(self, letters, active, start_with_source):
        nets = {}
        previous = None
        for position, i in enumerate(active):
            device = self.devices[letters[i]]
            pair = (device.source, device.drain)
            if previous is None:
                left, right = pair if start_with_source else pair[::-1]
            else:
                j, shared = previous
                if j != i - 1:
                    left = pair[0] if start_with_source else pair[1]
                    right = pair[1] if left == pair[0] else pair[0]
                elif shared in pair:
                    left = shared
                    right = pair[1] if shared == pair[0] else pair[0]
                else:
                    self._conflict = j
                    return None
            nets[i] = (left, right)
            previous = (i, right)
        return nets

    # geometry
    @property
    def finger_count(self):
        return len(self.pattern)

    def fingers_of(self, letter):
        return [f for f in self.fingers if f.device == letter]

    @property
    def dummies(self):
        return [f for f in self.fingers if f.dummy]

    @property
    def letters(self):
        """Device letters of the pattern, in order of first use."""
        return [letter for letter in dict.fromkeys(self.pattern) if letter not in (DUMMY, BREAK)]

    def _active_half(self):
        p = self.pitches
        return p.contact // 2 + p.active_contact

    @property
    def active_length(self):
        return self.finger_count * self.pitches.finger + 2 * self._active_half()

    @property
    def cell_width(self):
        p = self.pitches
        needed = self.active_length + 2 * max(_half_up(p.active_space), p.well_enclosure
                                              if self.kind == "pmos" else 0)
        step = p.poly_pitch * self.pitch_multiple
        return max(int(math.ceil(needed / step)) * step, self.min_pitches * p.poly_pitch)

    def _first_diffusion_x(self):
        offset = self.kit.snap_down((self.cell_width - self.active_length) // 2)
        return offset + self._active_half()

    def gate_left(self, i):
        p = self.pitches
        return self.diffusion_x(i) + p.contact // 2 + p.contact_gate

    def _gate_x(self, i):
        return self.gate_left(i) + self.length / 2

    def _gate_anchor(self, i):
        """A grid point on the gate, for its contact, stub and via (the centre may fall between grid points)."""
        return self.gate_left(i) + self.kit.snap_down(self.length // 2)

    def diffusion_x(self, i):
        return self._first_diffusion_x() + i * self.pitches.finger

    def diffusion_nets(self):
        return list(self.diffusions)

    def source_drain_nets(self):
        order = []
        for net in self.diffusion_nets():
            if net not in order:
                order.append(net)
        return order

    def gate_nets(self):
        order = []
        for finger in self.fingers:
            if finger.gate not in order:
                order.append(finger.gate)
        return order

    def track_y(self, index):
        return (2 * index + 1) * self.pitches.track // 2

    def _vertical_plan(self):
        p = self.pitches
        active_bottom = self.kit.snap_up(p.endcap + _half_up(p.poly_space))
        if self.kind == "pmos":
            active_bottom = max(active_bottom, self.kit.snap_up(p.psd_enclosure_gate + _half_up(p.active_space)))
        if self.narrow:
            # the pads reach below the channel; they keep half the diffusion space to the edge
            reach = self.kit.snap_up((p.pad_active - self.width) / 2)
            active_bottom = max(active_bottom, self.kit.snap_up(_half_up(p.active_space) + reach))
        active_top = active_bottom + self.width
        pads = self._pads(active_bottom)
        low, high = (min(active_bottom, pads[0]), max(active_top, pads[1]))

        sd_nets = _ordered(self.source_drain_nets(), self.track_order)
        centre = (active_bottom + active_top) / 2
        first = round(centre / p.track - 0.5 - (len(sd_nets) - 1) / 2)
        via_reach = p.via // 2 + p.via_endcap
        while self.track_y(first) - via_reach < _half_up(p.metal1_space):
            first += 1
        sd_tracks = {net: first + k for k, net in enumerate(sd_nets) if net}
        strap_bottom = min(low, self.track_y(first) - via_reach)
        strap_top = max(high, self.track_y(first + len(sd_nets) - 1) + via_reach)

        contact_bottom = max(high + p.gate_contact_active,
                             strap_top + p.metal1_space + p.metal1_endcap)
        contact_bottom = self.kit.snap_up(contact_bottom)
        lowest = max(self.track_y(first + len(sd_nets)), contact_bottom + p.contact // 2)
        gate_first = first + len(sd_nets)
        while self.track_y(gate_first) < lowest:
            gate_first += 1
        gate_nets = _ordered(self.gate_nets(), self.gate_order)
        gate_tracks = {net: gate_first + k for k, net in enumerate(gate_nets) if net}
        top_index = gate_first + len(gate_nets)
        height = (top_index + 1) * p.track
        return {
            "active": (active_bottom, active_top),
            "diffusion": (low, high),
            "pads": pads,
            "strap": (strap_bottom, strap_top),
            "contact_bottom": contact_bottom,
            "sd_tracks": sd_tracks,
            "gate_tracks": gate_tracks,
            "height": height,
        }

    def _pads(self, active_bottom):
        """Bottom and top of the contact pads of a narrow row, centred on its channel (or the channel itself)."""
        if not self.narrow:
            return active_bottom, active_bottom + self.width
        pad = self.pitches.pad_active
        bottom = self.kit.snap_down(active_bottom + self.width // 2 - pad // 2)
        return bottom, bottom + pad

    def plan_height(self):
        """Height of the row cell, known before it is drawn."""
        return self._vertical_plan()["height"]

    def draw(self, layout, name):
        """Draw the row into a new cell of `layout` and return it."""
        p = self.pitches
        kit = self.kit
        cell = layout.create_cell(name)
        plan = self._vertical_plan()
        self.plan = plan

        def shape(layer, box):
            cell.shapes(layout.layer(*kit.layer(layer))).insert(box)

        active_bottom, active_top = plan["active"]
        strap_bottom, strap_top = plan["strap"]
        left = self.diffusion_x(0) - self._active_half()
        right = self.diffusion_x(self.finger_count) + self._active_half()
        for first, last in self.islands():
            shape("Activ", db.Box(self.diffusion_x(first) - self._active_half(), active_bottom,
                                  self.diffusion_x(last + 1) + self._active_half(), active_top))
        pad_bottom, pad_top = plan["pads"]
        if self.narrow:
            half_pad = p.pad_active // 2
            for i in range(self.finger_count + 1):
                x = self.diffusion_x(i)
                shape("Activ", db.Box(x - half_pad, pad_bottom, x + half_pad, pad_top))

        # source and drain straps
        contacted = pad_top - pad_bottom
        rows = (contacted - 2 * p.active_contact + p.contact_space) // (p.contact + p.contact_space)
        stack = rows * p.contact + (rows - 1) * p.contact_space
        contact_start = kit.snap_down(pad_bottom + (contacted - stack) // 2)
        half_strap = p.strap // 2
        strap_min = kit.snap_up(math.ceil(p.metal1_area * 1e6 / p.strap))
        via_reach = p.via // 2 + p.via_endcap
        self.straps = []
        for i, net in enumerate(self.diffusion_nets()):
            x = self.diffusion_x(i)
            for r in range(rows):
                y = contact_start + r * (p.contact + p.contact_space)
                shape("Cont", db.Box(x - p.contact // 2, y, x + p.contact // 2, y + p.contact))
            # each strap reaches its own track only, so straps of different nets run side by side
            # over the diffusion and not along the whole stack of tracks
            track = self.track_y(plan["sd_tracks"][net])
            own_bottom = min(pad_bottom + p.active_contact - p.metal1_endcap, track - via_reach)
            own_top = max(pad_top - p.active_contact + p.metal1_endcap, track + via_reach)
            lower, upper = max(strap_bottom, own_bottom), min(strap_top, own_top)
            # grow a short strap to the Metal1 area rule, within the span the tracks allow
            upper = min(strap_top, max(upper, lower + strap_min))
            lower = max(strap_bottom, min(lower, upper - strap_min))
            box = db.Box(x - half_strap, lower, x + half_strap, upper)
            shape("Metal1", box)
            self.straps.append((net, box))
            shape("Via1", self._via(x, track))

        # gates, contacts and stubs
        contact_bottom = plan["contact_bottom"]
        contact_top = contact_bottom + p.contact
        pad_side = kit.snap_up(max(p.pad - self.length, 0) / 2)
        stub_min = kit.snap_up(math.ceil(p.metal1_area * 1e6 / p.strap))
        self.stubs = []
        for finger in self.fingers:
            edge = self.gate_left(finger.index)
            x = self._gate_anchor(finger.index)
            shape("GatPoly", db.Box(edge, active_bottom - p.endcap, edge + self.length, contact_top + p.poly_contact))
            shape("GatPoly", db.Box(edge - pad_side, contact_bottom - p.poly_contact,
                                    edge + self.length + pad_side, contact_top + p.poly_contact))
            shape("Cont", db.Box(x - p.contact // 2, contact_bottom, x + p.contact // 2, contact_top))
            via_y = self.track_y(plan["gate_tracks"][finger.gate])
            stub_bottom = contact_bottom - p.metal1_endcap
            stub_top = max(via_y + p.via // 2 + p.via_endcap, stub_bottom + stub_min)
            box = db.Box(x - half_strap, stub_bottom, x + half_strap, stub_top)
            shape("Metal1", box)
            self.stubs.append((finger.gate, box))
            shape("Via1", self._via(x, via_y))

        # horizontal tracks
        margin = _half_up(p.metal2_space)
        self.tracks = {}
        for net, index in list(plan["sd_tracks"].items()) + list(plan["gate_tracks"].items()):
            y = self.track_y(index)
            box = db.Box(margin, y - p.metal2_width // 2, self.cell_width - margin, y + p.metal2_width // 2)
            shape("Metal2", box)
            self.tracks.setdefault(net, []).append(box)

        # implant and well
        if self.kind == "pmos":
            gate_bottom = active_bottom - p.endcap
            low, high = plan["diffusion"]
            shape("pSD", db.Box(left - p.psd_enclosure_active, min(active_bottom - p.psd_enclosure_gate,
                                                                   low - p.psd_enclosure_active),
                                right + p.psd_enclosure_active, max(active_top + p.psd_enclosure_gate,
                                                                    high + p.psd_enclosure_active)))
            shape("NWell", db.Box(left - p.well_enclosure, min(gate_bottom, low - p.well_enclosure),
                                  right + p.well_enclosure, high + p.well_enclosure))

        self.bbox = db.Box(0, 0, self.cell_width, plan["height"])
        self.cell = cell
        return cell

    def _via(self, x, y):
        half = self.pitches.via // 2
        return db.Box(x - half, y - half, x + half, y + half)

    # summaries
    def centroid(self, letter):
        xs = [f.x for f in self.fingers_of(letter)]
        if not xs:
            raise RowError(f"device {letter} has no finger in {self.pattern!r}")
        return sum(xs) / len(xs)

    def instances(self):
        """Schematic devices of the row: each device with its total width, and the dummies by net."""
        found = []
        for letter, device in self.devices.items():
            count = len(self.fingers_of(letter))
            if count:
                found.append({"name": letter, "drain": device.drain, "gate": device.gate,
                              "source": device.source, "body": self.body, "fingers": count})
        groups = {}
        for finger in self.dummies:
            key = tuple(sorted((finger.left, finger.right)))
            groups[key] = groups.get(key, 0) + 1
        for k, ((a, b), count) in enumerate(sorted(groups.items())):
            found.append({"name": f"dummy{k}", "drain": a, "gate": self.off_net, "source": b,
                          "body": self.body, "fingers": count})
        for entry in found:
            entry.update(model=self.model, width=entry["fingers"] * self.width_um,
                         length=self.length_um)
        return found

