"""Device sizes of the StrongARM block, from its matching, trim and speed targets."""

import difflib
import functools
import json
import math
import numbers
import re
from collections.abc import Mapping
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from .kit import KitError


class SizingError(ValueError):
    pass


# logic fingers no wider than this, so that a plate driver scaled by 16 stays one row
MAX_FINGER_UM = 1.0


def split_fingers(kit, total, name):
    """Finger count and width for a logic device of `total` um: the fewest fingers of at most 1 um on the grid."""
    count = max(1, math.ceil(total / MAX_FINGER_UM - 1e-9))
    while count <= 64:
        width = total / count
        try:
            kit.to_nm(round(width, 6), "finger width")
            return count, round(width, 4)
        except KitError:
            count += 1
    raise SizingError(f"{name}: {total:g} um splits into no fingers on the 5 nm grid")


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float
    fingers: int = 1

    @property
    def area(self):
        return self.width * self.length


@dataclass(frozen=True)
class Target:
    """Targets of the block. The defaults are the sizing chosen against the capacitance budget,
    budget_tail6_latch12_buffer3 of the document Sizing against the capacitance budget, with
    wider precharge devices for the extracted block and the block's SR latch."""

    offset_sigma_mv: float = 8.6
    # fitted to the 40-sample Monte Carlo of the offset bench at tt, 5.73 mV against
    # 5.47 mV from the pair term (signoff sim signoff/strongarm.toml offset --schematic
    # --samples 40, 2026-12-20, 1.5 um cross-coupled pairs)
    latch_factor: float = 1.045
    pair_length: float = 0.13
    # 8 fingers of 0.56 um; the study's 4 fingers of 1.125 um would be 0.5625 um, off the grid
    pair_finger_width: float = 0.56
    pair_id_over_gm: float = 0.1
    tail_width: float = 6.0
    # narrow units: overlap and fringe, which never switch, scale with the width
    unit_width: float = 0.15
    unit_length: float = 0.42
    # TRIMQ element: as wide as a unit and shorter, for about half a unit's effect
    fine_length: float = 0.25
    latch_n_width: float = 1.2
    latch_p_width: float = 1.2
    # Wider than the study's 0.4 and 0.5 um, which restored the nodes with the budget's
    # wiring but not on the extracted block, where the trip point at ss_hot moved 0.42 mV
    # with the last decision
    precharge_out_width: float = 0.6
    precharge_int_width: float = 0.75
    # plate drivers, per unit they drive
    driver_width: float = 0.4
    # SR latch: isolating inverters on OUTN and OUTP, second inverters, the pull-ups and
    # pull-downs of Q and QB, and a holding pair long enough to lose against them. The
    # isolating pmos is wide so that SET rises early on the slowly falling output at
    # ss_cold, where a decision finished late leaves SET only a short pulse.
    isolate_n_width: float = 0.15
    isolate_p_width: float = 1.2
    second_n_width: float = 0.3
    second_p_width: float = 0.6
    pull_up_width: float = 0.6
    pull_down_width: float = 0.3
    hold_n_width: float = 0.15
    hold_p_width: float = 0.15
    hold_length: float = 0.26
    dummies: int = 2
    pair_max_width: float = 64.0
    unit_max_length: float = 2.0
    step_min_mv: float = 2.9
    noise_mv: float = 0.8
    noise_gamma: float = 1.0
    decision_time_ps: float = 500.0
    overdrive_mv: float = 1.0
    energy_fj: float = 200.0
    load_ff: float = 5.0
    # wiring on each integrating node, each output and CLK, in fF: the shares of the
    # architecture's capacitance budget, which the layout must hold. The estimates carry
    # them; the schematic carries none, since the extraction brings its own.
    wiring_node_ff: float = 4.0
    wiring_output_ff: float = 2.5
    wiring_clock_ff: float = 5.0


@dataclass(frozen=True)
class Sizing:
    tail: Device
    pair: Device
    latch_n: Device
    latch_p: Device
    precharge_out: Device
    precharge_int: Device
    unit: Device
    fine: Device
    driver_n: Device
    driver_p: Device
    isolate_n: Device
    isolate_p: Device
    second_n: Device
    second_p: Device
    pull_up: Device
    pull_down: Device
    hold_n: Device
    hold_p: Device
    dummies: int = 2
    # finger width of each bit's plate driver, which the first stage of a buffered bit takes too
    driver_fingers: tuple = ()
    target: Target = Target()
    notes: dict = field(default_factory=dict)

    def driver_first(self, kind, bit):
        """The one-finger first stage of bit `bit`'s buffered plate driver."""
        device = self.driver_n if kind == "nmos" else self.driver_p
        return Device(device.model, self.driver_fingers[bit], device.length, 1)

    def devices(self):
        return {entry.name: getattr(self, entry.name) for entry in fields(self) if isinstance(getattr(self, entry.name), Device)}


def mismatch(kit, kind="nmos"):
    """(A_VT in mV um, A_beta in % um) of one device, from the kit's MOS mismatch library."""
    text = kit.mismatch_path.read_text() if kit.mismatch_path.is_file() else None
    if text is None:
        raise KitError(f"kit {kit.name}: {kit.mismatch_path} is missing")
    values = {}
    for quantity in ("delvto", "factuo"):
        name = f"sg13g2_lv_{kind}_{quantity}_mm"
        match = re.search(rf"(?m)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        try:
            values[quantity] = float(match.group(1))
        except (AttributeError, ValueError):
            raise KitError(f"{kit.mismatch_path}: no parameter {name} with a number") from None
    return values["delvto"] * 1e3, values["factuo"] * 1e2


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def pair_offset_sigma_mv(kit, width, length, id_over_gm):
    """Input-referred offset sigma of the pair alone: threshold and current-factor terms.

    An Id/gm of zero leaves the threshold term alone.
    """
    for name, value, unit in (("width", width, "um"), ("length", length, "um")):
        if not _finite(value) or value <= 0:
            raise SizingError(f"pair offset: {name} = {value!r} {unit} must be a positive finite number")
    if not _finite(id_over_gm) or id_over_gm < 0:
        raise SizingError(f"pair offset: Id/gm = {id_over_gm!r} V must be a finite number, zero or more")
    a_vt, a_beta = mismatch(kit)
    area = width * length
    threshold = math.sqrt(2) * a_vt / math.sqrt(area)
    beta = math.sqrt(2) * a_beta / 100 / math.sqrt(area) * id_over_gm * 1e3
    return math.hypot(threshold, beta)


def pair_area(kit, target):
    """Smallest W L of each input device that holds the offset target, latch included."""
    if target.offset_sigma_mv <= 0 or target.latch_factor < 1:
        raise SizingError("the offset target must be positive and the latch factor at least 1")
    a_vt, a_beta = mismatch(kit)
    allowed = target.offset_sigma_mv / target.latch_factor
    per_area = 2 * (a_vt ** 2 + (a_beta / 100 * target.pair_id_over_gm * 1e3) ** 2)
    return per_area / allowed ** 2


# Device table

TABLE = Path(__file__).resolve().parent / "data" / "devices.json"
MODEL_LIBRARIES = {"ihp-sg13g2": "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"}
BOLTZMANN = 1.380649e-23
TRIM_BITS = 5
# fingers of each input device in one ABBA over BAAB group of two-finger units
PAIR_STEP = 8
WIRING = ("wiring_node_ff", "wiring_output_ff", "wiring_clock_ff")
TYPICAL = "tt"
DECISION_CORNER = "ss_cold"
ENERGY_CORNER = "ff_cold"
ABSOLUTE_ZERO = -273.15


CURVES = {
    "nmos": ("threshold", "drive", "gate_on", "gate_off", "overlap", "junction"),
    "pmos": ("threshold", "drive", "gate_on", "overlap", "junction"),
}


def _missing(data):
    for key in ("vdd", "temp", "vcm", "length", "pair", "tail"):
        if key not in data:
            return key
    for kind, curves in CURVES.items():
        for curve in curves:
            if curve not in data.get(kind, {}):
                return f"{kind}/{curve}"
    return None


@functools.lru_cache(maxsize=8)
def _read_table(path):
    regenerate = "run python -m duclay.devicetable to write it again"
    try:
        document = json.loads(Path(path).read_text())
        gaps = {name: _missing(data) for name, data in document["corners"].items()}
    except FileNotFoundError:
        raise SizingError(f"device table {path} is missing; {regenerate}") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"device table {path} cannot be read ({error}); {regenerate}") from None
    for name, gap in gaps.items():
        if gap:
            raise SizingError(f"device table {path} cannot be read (corner {name} has no {gap}); {regenerate}")
    return document


def device_table(kit, path=TABLE):
    """Per-corner device data of the kit, from the committed table."""
    document = _read_table(str(path))
    if document.get("kit") != kit.name:
        raise SizingError(f"device table {path} holds kit {document.get('kit')}, not {kit.name}")
    return document["corners"]


def _corner(kit, corner, table):
    table = device_table(kit) if table is None else table
    if corner not in table:
        raise SizingError(f"no corner {corner} in the device table; it holds {', '.join(table)}")
    return table[corner]


def _curve(points, axis, name, low, high=None):
    """A tabulated quantity at one point, or its mean over a range."""
    if high is None or abs(high - low) < 1e-9:
        return float(np.interp(low, points[axis], points[name]))
    grid = np.linspace(low, high, 41)
    return float(np.mean(np.interp(grid, points[axis], points[name])))


def _bisect(function, low, high, what):
    """Root of a function that changes sign once between low and high."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise SizingError(f"{what}: no solution between {low:.3g} and {high:.3g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if function(middle) * at_low > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _kind(kit, device):
    for kind in ("nmos", "pmos"):
        if device.model == kit.device(kind):
            return kind
    raise SizingError(f"device model {device.model} is not one of the kit's devices")


# Diffusion geometry

@functools.lru_cache(maxsize=8)
def _layout_defaults(path, model):
    """z1, z2 and wmin in um from the parameter line of the kit's device subcircuit."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"{path} is missing") from None
    match = re.search(rf"(?mi)^\.subckt\s+{model}\b[^\n]*\n((?:\+[^\n]*\n)+)", text)
    if not match:
        raise KitError(f"{path}: no subcircuit {model}")
    values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", match.group(1)))
    try:
        return tuple(float(values[name]) * 1e6 for name in ("z1", "z2", "wmin"))
    except (KeyError, ValueError):
        raise KitError(f"{path}: subcircuit {model} has no z1, z2 or wmin") from None


def diffusion(kit, device):
    """Drain and source (area in um2, perimeter in um), as the kit's subcircuit computes them."""
    if kit.name not in MODEL_LIBRARIES:
        raise KitError(f"no model library known for kit {kit.name}")
    z1, z2, wmin = _layout_defaults(str(kit.root / MODEL_LIBRARIES[kit.name]), device.model)
    count = device.fingers
    finger = max(device.width / count, wmin)
    if count % 2:
        area = finger * (z1 + (count - 1) / 2 * z2)
        perimeter = 2 * (finger * ((count - 1) / 2 + 1) + z1 + (count - 1) / 2 * z2)
        return {"drain": (area, perimeter), "source": (area, perimeter)}
    inner = max(count - 2, 0) / 2
    source = (finger * (2 * z1 + inner * z2), 2 * (finger * (2 + inner) + 2 * z1 + inner * z2))
    drain = (finger * z2 / 2 * count, (finger + z2) * count)
    return {"drain": drain, "source": source}


# Capacitances, in F

def _gate(data, kind, state, device, low, high):
    points = data[kind][state]
    return (_curve(points, "v", "area", low, high) * device.length + _curve(points, "v", "width", low, high)) * device.width


def _terminal(kit, data, device, terminal, low, high):
    """Junction and gate overlap of one source or drain on a node."""
    kind = _kind(kit, device)
    area, perimeter = diffusion(kit, device)[terminal]
    junction = data[kind]["junction"]
    capacitance = (_curve(junction, "v", "area", low, high) * area
                   + _curve(junction, "v", "perimeter", low, high) * perimeter
                   + _curve(junction, "v", "width", low, high) * device.width)
    return capacitance + _curve(data[kind]["overlap"], "v", "width", low, high) * device.width


def integration_swing(data):
    """Fall of INTP and INTQ from VDD until M3 and M4 conduct, body effect included."""
    vdd, threshold = data["vdd"], data["nmos"]["threshold"]
    node = _bisect(lambda v: vdd - v - _curve(threshold, "vsb", "vth", v), 0.0, vdd, "integration swing")
    return vdd - node


def start_bias(sizing, data):
    """Tail voltage, current and Id/gm of each input device at the start of integration."""
    if abs(sizing.pair.length - data["length"]) > 1e-9 or abs(sizing.tail.length - data["length"]) > 1e-9:
        raise SizingError(f"the device table holds {data['length']} um devices; the pair and tail must use that length")
    pair, tail = data["pair"], data["tail"]
    pair_width, tail_width = sizing.pair.width, 2 * sizing.tail.width

    def excess(vs):
        return 2 * pair_width * _curve(pair, "vs", "ids", vs) - tail_width * _curve(tail, "vds", "ids", vs)

    vs = _bisect(excess, pair["vs"][0], pair["vs"][-1], "tail voltage")
    current = pair_width * _curve(pair, "vs", "ids", vs)
    return {"tail_v": vs, "current": current, "id_over_gm": current / (pair_width * _curve(pair, "vs", "gm", vs))}


def node_capacitance(kit, sizing, data, low=None, high=None, unit=None):
    """Parts of the INTP (or INTQ) capacitance, averaged over the node's swing, untrimmed."""
    high = data["vdd"] if high is None else high
    low = data["vdd"] - integration_swing(data) if low is None else low
    unit = unit or sizing.unit

    # 31 binary units per node share 31 on states between P and Q, and the TRIMH unit
    # and its twin are both off at untrimmed, so each node averages 15.5 units on
    units = 2 ** TRIM_BITS
    on = (units - 1) / 2
    return {
        "pair drain": _terminal(kit, data, sizing.pair, "drain", low, high),
        "latch source": _terminal(kit, data, sizing.latch_n, "source", low, high),
        "precharge drain": _terminal(kit, data, sizing.precharge_int, "drain", low, high),
        "trim units on": on * _gate(data, "nmos", "gate_on", unit, low, high),
        "trim units off": (units - on) * _gate(data, "nmos", "gate_off", unit, low, high),
        "fine element off": _gate(data, "nmos", "gate_off", sizing.fine, low, high),
        "wiring": sizing.target.wiring_node_ff * 1e-15,
    }


def output_capacitance(kit, sizing, data, low, high, differential=False):
    """Parts of the OUTP (or OUTN) capacitance averaged from low to high."""
    parts = {
        "latch drains": _terminal(kit, data, sizing.latch_n, "drain", low, high)
                        + _terminal(kit, data, sizing.latch_p, "drain", low, high),
        "precharge drain": _terminal(kit, data, sizing.precharge_out, "drain", low, high),
        "latch gates": _gate(data, "nmos", "gate_on", sizing.latch_n, low, high)
                       + _gate(data, "pmos", "gate_on", sizing.latch_p, low, high),
        "isolation gates": _gate(data, "nmos", "gate_on", sizing.isolate_n, low, high)
                           + _gate(data, "pmos", "gate_on", sizing.isolate_p, low, high),
        "wiring": sizing.target.wiring_output_ff * 1e-15,
    }
    if differential:
        # the overlaps between OUTP and OUTN see twice the swing once the outputs split
        parts["cross overlap"] = sum(_curve(data[kind]["overlap"], "v", "width", low, high) * device.width
                                     for kind, device in (("nmos", sizing.latch_n), ("pmos", sizing.latch_p)))
    return parts


def _logic_loads(kit, sizing, data, load):
    """Capacitance on one side's SET, SETB and Q of the SR latch."""
    vdd = data["vdd"]
    drains = lambda *devices: sum(_terminal(kit, data, device, "drain", 0, vdd) for device in devices)
    gates = lambda *devices: sum(_gate(data, _kind(kit, device), "gate_on", device, 0, vdd) for device in devices)
    return {
        "set": drains(sizing.isolate_n, sizing.isolate_p) + gates(sizing.pull_down, sizing.second_n, sizing.second_p),
        "inner": drains(sizing.second_n, sizing.second_p) + gates(sizing.pull_up),
        "output": load + drains(sizing.pull_up, sizing.pull_down, sizing.hold_n, sizing.hold_p)
                  + gates(sizing.hold_n, sizing.hold_p),
    }


def _drive(data, kind, device):
    return device.width * _curve(data[kind]["drive"], "vgs", "ids", data["vdd"])


def _gm(data, kind, device, current):
    drive = data[kind]["drive"]
    vgs = float(np.interp(current / device.width, drive["ids"], drive["vgs"]))
    return device.width * _curve(drive, "vgs", "gm", vgs)


# Estimates

def latch_trip(sizing, data):
    """Output voltage where the cross-coupled inverters carry equal current, and their summed gm there."""
    vdd = data["vdd"]
    nmos, pmos = data["nmos"]["drive"], data["pmos"]["drive"]

    def excess(v):
        return (sizing.latch_n.width * _curve(nmos, "vgs", "ids", v)
                - sizing.latch_p.width * _curve(pmos, "vgs", "ids", vdd - v))

    trip = _bisect(excess, 0.0, vdd, "latch trip point")
    gm = sizing.latch_n.width * _curve(nmos, "vgs", "gm", trip) + sizing.latch_p.width * _curve(pmos, "vgs", "gm", vdd - trip)
    return {"v": trip, "gm": gm}


def decision_time(kit, sizing, corner=DECISION_CORNER, overdrive_mv=1.0, load_ff=5.0, extra_ff=0.0, table=None):
    """CLK to Q estimate in ps: integration, regeneration and the SR latch to its rising output."""
    data = _corner(kit, corner, table)
    vdd = data["vdd"]
    swing = integration_swing(data)
    bias = start_bias(sizing, data)
    trip = latch_trip(sizing, data)
    extra = extra_ff * 1e-15
    node = sum(node_capacitance(kit, sizing, data).values()) + extra
    integration = node * swing / bias["current"]

    # the outputs then fall together to the latch trip point while P and Q run down to VSS,
    # and only from there do both cross-coupled pairs regenerate
    rest = sum(node_capacitance(kit, sizing, data, 0, vdd - swing).values()) + extra
    common = output_capacitance(kit, sizing, data, trip["v"], vdd)
    common_mode = (rest * (vdd - swing) + sum(common.values()) * (vdd - trip["v"])) / bias["current"]

    # regeneration from the differential the overdrive leaves on P and Q to half the supply
    spread = overdrive_mv * 1e-3 * swing / bias["id_over_gm"]
    output = sum(output_capacitance(kit, sizing, data, trip["v"], vdd, differential=True).values())
    tau = output / trip["gm"]
    gain = max(vdd / 2 / spread, 1.0)
    regeneration = tau * math.log(gain)

    # the rising output: isolating inverter up, second inverter down, pull-up, each to half the supply
    loads = _logic_loads(kit, sizing, data, load_ff * 1e-15)
    logic = vdd / 2 * (loads["set"] / _drive(data, "pmos", sizing.isolate_p)
                       + loads["inner"] / _drive(data, "nmos", sizing.second_n)
                       + loads["output"] / _drive(data, "pmos", sizing.pull_up))
    total = integration + common_mode + regeneration + logic
    return {
        "corner": corner, "integration_ps": integration * 1e12, "common_mode_ps": common_mode * 1e12,
        "regeneration_ps": regeneration * 1e12, "logic_ps": logic * 1e12, "total_ps": total * 1e12,
        "node_ff": node * 1e15, "output_ff": output * 1e15, "tau_ps": tau * 1e12, "gain": gain,
        "swing_v": swing, "trip_v": trip["v"], "current_ua": bias["current"] * 1e6, "id_over_gm_v": bias["id_over_gm"],
    }


def energy(kit, sizing, corner=ENERGY_CORNER, load_ff=5.0, extra_ff=0.0, table=None):
    """Energy per decision in fJ with the decision changing every cycle, from the supply and the clock driver."""
    data = _corner(kit, corner, table)
    vdd, vcm = data["vdd"], data["vcm"]
    node = sum(node_capacitance(kit, sizing, data, 0, vdd).values()) + extra_ff * 1e-15
    output = sum(output_capacitance(kit, sizing, data, 0, vdd).values())

    # TAIL floats up to about VCM less a threshold while CLK is low
    threshold = data["nmos"]["threshold"]
    tail_v = _bisect(lambda v: vcm - v - _curve(threshold, "vsb", "vth", v), 0.0, vcm, "tail reset voltage")
    tail = 2 * _terminal(kit, data, sizing.tail, "drain", 0, tail_v) + 2 * _terminal(kit, data, sizing.pair, "source", 0, tail_v)

    # a CMOS clock driver takes this gate charge from its supply every cycle, while an ideal
    # bench source gets most of it back on the falling edge
    clock = (2 * _gate(data, "nmos", "gate_on", sizing.tail, 0, vdd)
             + 2 * _gate(data, "pmos", "gate_on", sizing.precharge_out, 0, vdd)
             + 2 * _gate(data, "pmos", "gate_on", sizing.precharge_int, 0, vdd)
             + sizing.target.wiring_clock_ff * 1e-15)
    logic = sum(_logic_loads(kit, sizing, data, load_ff * 1e-15).values())

    # the output that stays high dips to the latch trip point and is pulled back
    trip = latch_trip(sizing, data)["v"]
    dip = sum(output_capacitance(kit, sizing, data, trip, vdd).values()) * (vdd - trip)
    parts = {
        "integrating nodes": 2 * node * vdd ** 2,
        "outputs": output * vdd ** 2 + dip * vdd,
        "tail": tail * tail_v * vdd,
        "latch and buffers": logic * vdd ** 2,
        "clock": clock * vdd ** 2,
    }
    parts = {name: value * 1e15 for name, value in parts.items()}
    return {"corner": corner, "parts_fj": parts, "supply_fj": sum(parts.values()) - parts["clock"],
            "total_fj": sum(parts.values()), "node_ff": node * 1e15, "clock_ff": clock * 1e15}


def step_mv(kit, sizing, corner, unit=None, extra_ff=0.0, table=None):
    """Trip point shift of one TRIM step: two units of (C_on - C_off) moved between the nodes."""
    data = _corner(kit, corner, table)
    unit = unit or sizing.unit
    vdd = data["vdd"]

    # P and Q keep integrating until they reach VSS, while the outputs fall to the latch trip
    # point, so the charge ratio is taken over the whole fall rather than the first threshold
    contrast = _gate(data, "nmos", "gate_on", unit, 0, vdd) - _gate(data, "nmos", "gate_off", unit, 0, vdd)
    node = sum(node_capacitance(kit, sizing, data, 0, vdd, unit).values()) + extra_ff * 1e-15
    return 2 * contrast / node * start_bias(sizing, data)["id_over_gm"] * 1e3


def _pick(values, choose):
    name = choose(values, key=values.get)
    return name, values[name]


def steps(kit, sizing, unit=None, table=None):
    table = device_table(kit) if table is None else table
    return {corner: step_mv(kit, sizing, corner, unit, table=table) for corner in table}


def smallest_step(kit, sizing, unit=None, table=None):
    """(corner, mV) of the smallest step, which sets the trim range."""
    return _pick(steps(kit, sizing, unit, table), min)


def largest_step(kit, sizing, unit=None, table=None):
    """(corner, mV) of the largest step, which sets the residual."""
    return _pick(steps(kit, sizing, unit, table), max)


def unit_length(kit, sizing, step_min_mv, longest, table=None):
    """Shortest unit length on the layout grid whose smallest step over the corners reaches step_min_mv."""
    grid = kit.grid_um
    shortest = math.ceil(kit.rule("Gat_a") / grid - 1e-9)
    last = math.floor(longest / grid + 1e-9)

    def reached(index):
        unit = Device(sizing.unit.model, sizing.unit.width, round(index * grid, 6), 1)
        return smallest_step(kit, sizing, unit, table)

    if last < shortest:
        raise SizingError(f"longest unit {longest} um is below the kit's shortest gate of {shortest * grid:g} um")
    corner, best = reached(last)
    if best < step_min_mv:
        raise SizingError(f"step target {step_min_mv} mV at the corner with the smallest step is out of reach: "
                          f"a unit of {sizing.unit.width} um by {last * grid:g} um gives {best:.2f} mV at {corner}")
    while shortest < last:
        middle = (shortest + last) // 2
        if reached(middle)[1] >= step_min_mv:
            last = middle
        else:
            shortest = middle + 1
    return round(last * grid, 6)


def noise(kit, sizing, corner, gamma=1.0, extra_ff=0.0, table=None):
    """Input-referred noise in mV rms: integration, reset kT/C and latch terms."""
    data = _corner(kit, corner, table)
    vdd = data["vdd"]
    thermal = BOLTZMANN * (data["temp"] - ABSOLUTE_ZERO)
    swing = integration_swing(data)
    bias = start_bias(sizing, data)
    node = sum(node_capacitance(kit, sizing, data).values()) + extra_ff * 1e-15
    output = sum(output_capacitance(kit, sizing, data, latch_trip(sizing, data)["v"], vdd).values())
    ratio = bias["id_over_gm"] / swing
    parts = {
        "integration": 4 * thermal * gamma * bias["id_over_gm"] / (node * swing),
        "reset": 2 * thermal / node * ratio ** 2,
        "latch": 2 * gamma * thermal / output * ratio ** 2,
    }
    result = {name: math.sqrt(value) * 1e3 for name, value in parts.items()}
    result["total"] = math.sqrt(sum(parts.values())) * 1e3
    return result


def noise_capacitance(kit, sizing, noise_mv, gamma=1.0, table=None):
    """{corner: (fF needed on each integrating node for noise_mv rms, fF the node holds)}."""
    table = device_table(kit) if table is None else table
    needed = {}
    for corner, data in table.items():
        thermal = BOLTZMANN * (data["temp"] - ABSOLUTE_ZERO)
        swing = integration_swing(data)
        bias = start_bias(sizing, data)
        ratio = bias["id_over_gm"] / swing
        latch = noise(kit, sizing, corner, gamma, table=table)["latch"]
        if latch >= noise_mv:
            raise SizingError(f"noise target {noise_mv} mV rms is out of reach at {corner}: "
                              f"the latch term alone is {latch:.3f} mV, so that is the nearest reachable")
        per_farad = 4 * thermal * gamma * bias["id_over_gm"] / swing + 2 * thermal * ratio ** 2
        capacitance = per_farad / ((noise_mv * 1e-3) ** 2 - (latch * 1e-3) ** 2)
        node = sum(node_capacitance(kit, sizing, data).values())
        needed[corner] = (capacitance * 1e15, node * 1e15)
    return needed


def noise_extra_ff(kit, sizing, noise_mv, gamma=1.0, table=None):
    """(corner, fF) of the corner that needs the most capacitance beyond what the node holds, and that excess.

    The excess is zero where every corner already has enough.
    """
    needed = noise_capacitance(kit, sizing, noise_mv, gamma, table)
    corner, excess = _pick({name: want - have for name, (want, have) in needed.items()}, max)
    return corner, max(0.0, excess)


def pair_sigma_mv(kit, sizing, table=None):
    """The pair's Pelgrom term at tt, with Id/gm at the start of integration."""
    bias = start_bias(sizing, _corner(kit, TYPICAL, table))
    return pair_offset_sigma_mv(kit, sizing.pair.width, sizing.pair.length, bias["id_over_gm"])


def offset_sigma_mv(kit, sizing, table=None):
    """Offset sigma of the block at tt: the pair's Pelgrom term times the latch factor."""
    return pair_sigma_mv(kit, sizing, table) * sizing.target.latch_factor


def decision_extra_ff(kit, sizing, limit_ps, corner=DECISION_CORNER, overdrive_mv=1.0, load_ff=5.0, table=None):
    """Capacitance that can be added to each integrating node before the decision time reaches limit_ps."""
    base = decision_time(kit, sizing, corner, overdrive_mv, load_ff, 0.0, table)["total_ps"]
    slope = decision_time(kit, sizing, corner, overdrive_mv, load_ff, 1.0, table)["total_ps"] - base
    return (limit_ps - base) / slope


def worst_noise_mv(kit, sizing, gamma=1.0, extra_ff=0.0, table=None):
    """(corner, mV rms) of the noisiest corner."""
    table = device_table(kit) if table is None else table
    return _pick({corner: noise(kit, sizing, corner, gamma, extra_ff, table)["total"] for corner in table}, max)


def estimates(kit, sizing, table=None):
    """Estimates of the sized block against its target, for Sizing.notes."""
    target = sizing.target
    table = device_table(kit) if table is None else table
    notes = {
        "pair_sigma_mv": pair_sigma_mv(kit, sizing, table),
        "offset_sigma_mv": offset_sigma_mv(kit, sizing, table),
        "step_mv": steps(kit, sizing, table=table),
        "unit_length_um": sizing.unit.length,
        "unit_length_estimate_um": unit_length(kit, sizing, target.step_min_mv, target.unit_max_length, table),
    }

    # noise capacitance, carried into decision time and energy
    needed = noise_capacitance(kit, sizing, target.noise_mv, target.noise_gamma, table)
    corner, extra = noise_extra_ff(kit, sizing, target.noise_mv, target.noise_gamma, table)
    if extra > 0:
        room = decision_extra_ff(kit, sizing, target.decision_time_ps, DECISION_CORNER, target.overdrive_mv, target.load_ff, table)
        if extra > room:
            reach = worst_noise_mv(kit, sizing, target.noise_gamma, max(room, 0.0), table)[1]
            raise SizingError(f"noise target {target.noise_mv} mV rms needs {extra:.1f} fF more on each integrating node "
                              f"at {corner}, but the {target.decision_time_ps:g} ps decision time at {DECISION_CORNER} "
                              f"leaves room for {max(room, 0.0):.1f} fF; the nearest reachable is {reach:.3f} mV rms")
    notes["noise_capacitance_ff"] = {name: needs for name, (needs, _) in needed.items()}
    notes["noise_extra_ff"] = extra
    notes["noise_mv"] = {name: noise(kit, sizing, name, target.noise_gamma, extra, table)["total"] for name in table}
    notes["decision_time_ps"] = decision_time(kit, sizing, DECISION_CORNER, target.overdrive_mv, target.load_ff, extra, table)["total_ps"]
    notes["energy_fj"] = energy(kit, sizing, ENERGY_CORNER, target.load_ff, extra, table)["total_fj"]

    # rows the sizing misses are listed, not refused, so the netlist still builds for the benches
    notes["over_target"] = [
        f"{name} {value:.0f} {unit} at {corner} over {limit:g} {unit}"
        for name, value, limit, unit, corner in (
            ("decision time", notes["decision_time_ps"], target.decision_time_ps, "ps", DECISION_CORNER),
            ("energy", notes["energy_fj"], target.energy_fj, "fJ", ENERGY_CORNER))
        if value > limit]
    return notes


def target_from(values, where):
    """A Target from a mapping of its field names to values; `where` names the source, a cell say, in errors."""
    if not isinstance(values, Mapping):
        raise SizingError(f"{where}: a sizing target is a mapping of target names to values, not {values!r}")
    names = [entry.name for entry in fields(Target)]
    for key in values:
        if key not in names:
            close = difflib.get_close_matches(str(key), names, n=1)
            hint = f"did you mean '{close[0]}'?" if close else f"the targets are {', '.join(names)}"
            raise SizingError(f"{where}: no sizing target '{key}'; {hint}")
    target = Target(**values)
    _check(target, where)
    return target


def _check(target, where=None):
    prefix = f"{where}: " if where else ""
    for entry in fields(target):
        value = getattr(target, entry.name)
        if entry.name == "dummies":
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
                raise SizingError(f"{prefix}target dummies = {value!r} must be a whole number of 0 or more")
        elif not _finite(value):
            raise SizingError(f"{prefix}target {entry.name} = {value!r} must be a finite number")
        elif entry.name in WIRING:
            if value < 0:
                raise SizingError(f"{prefix}target {entry.name} = {value} must be zero or more")
        elif not value > 0:
            raise SizingError(f"{prefix}target {entry.name} = {value} must be positive")
    if target.latch_factor < 1:
        raise SizingError(f"{prefix}target latch_factor = {target.latch_factor} must be at least 1")


def size(kit, target=Target(), table=None):
    _check(target)
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    length = target.pair_length

    # input pair: whole ABBA groups of two-finger units, 8 fingers a device
    area = pair_area(kit, target)
    step = PAIR_STEP
    fingers = math.ceil(area / length / target.pair_finger_width / step - 1e-9) * step
    pair = Device(nmos, fingers * target.pair_finger_width, length, fingers)
    if pair.width > target.pair_max_width + 1e-9:
        widest = math.floor(target.pair_max_width / target.pair_finger_width / step + 1e-9) * step * target.pair_finger_width
        reach = (f"{widest:g} um reaches {pair_offset_sigma_mv(kit, widest, length, target.pair_id_over_gm) * target.latch_factor:.2f} mV"
                 if widest > 0 else f"it holds no whole group of {step} fingers")
        raise SizingError(f"offset target {target.offset_sigma_mv} mV needs {pair.width:g} um per input device, "
                          f"over the {target.pair_max_width:g} um maximum; {reach}")

    def device(model, width, count=1, device_length=0.13):
        return Device(model, width, device_length, count)

    def fingers_of(width):
        return max(1, math.ceil(width - 1e-9))

    sizing = Sizing(
        tail=device(nmos, target.tail_width / 2, 8),
        pair=pair,
        latch_n=device(nmos, target.latch_n_width, fingers_of(target.latch_n_width)),
        latch_p=device(pmos, target.latch_p_width, fingers_of(target.latch_p_width)),
        precharge_out=device(pmos, target.precharge_out_width, fingers_of(target.precharge_out_width)),
        precharge_int=device(pmos, target.precharge_int_width, fingers_of(target.precharge_int_width)),
        unit=Device(nmos, target.unit_width, target.unit_length, 1),
        fine=Device(nmos, target.unit_width, target.fine_length, 1),
        driver_n=device(nmos, target.driver_width, 1),
        driver_p=device(pmos, target.driver_width, 1),
        isolate_n=device(nmos, target.isolate_n_width, 1),
        isolate_p=device(pmos, target.isolate_p_width, 1),
        second_n=device(nmos, target.second_n_width, 1),
        second_p=device(pmos, target.second_p_width, 1),
        pull_up=device(pmos, target.pull_up_width, 1),
        pull_down=device(nmos, target.pull_down_width, 1),
        hold_n=device(nmos, target.hold_n_width, 1, target.hold_length),
        hold_p=device(pmos, target.hold_p_width, 1, target.hold_length),
        dummies=target.dummies,
        driver_fingers=tuple(split_fingers(kit, target.driver_width * 2 ** bit, f"plate driver {bit}")[1]
                             for bit in range(5)),
        target=target,
    )
    sizing.notes.update(estimates(kit, sizing, table))
    return sizing
