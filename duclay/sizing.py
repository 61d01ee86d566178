"""Device sizes of the StrongARM block, from its matching, trim and speed targets."""

import math
import re
from dataclasses import dataclass, field, fields

from .kit import KitError


class SizingError(ValueError):
    pass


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
    offset_sigma_mv: float = 6.5
    latch_factor: float = 1.15
    pair_length: float = 0.13
    pair_finger_width: float = 1.0
    pair_id_over_gm: float = 0.1
    tail_width: float = 16.0
    unit_width: float = 0.3
    unit_length: float = 0.3
    dummies: int = 2


@dataclass(frozen=True)
class Sizing:
    tail: Device
    pair: Device
    latch_n: Device
    latch_p: Device
    precharge_out: Device
    precharge_int: Device
    unit: Device
    driver_n: Device
    driver_p: Device
    nand_n: Device
    nand_p: Device
    buffer_n: Device
    buffer_p: Device
    dummies: int = 2
    notes: dict = field(default_factory=dict)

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
        if not match:
            raise KitError(f"{kit.mismatch_path}: no parameter {name}")
        values[quantity] = float(match.group(1))
    return values["delvto"] * 1e3, values["factuo"] * 1e2


def pair_offset_sigma_mv(kit, width, length, id_over_gm):
    """Input-referred offset sigma of the pair alone: threshold and current-factor terms."""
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


def size(kit, target=Target()):
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    length = target.pair_length

    # input pair: whole ABBA units of fingers
    area = pair_area(kit, target)
    fingers = math.ceil(area / length / target.pair_finger_width / 4 - 1e-9) * 4
    pair = Device(nmos, fingers * target.pair_finger_width, length, fingers)

    def device(model, width, count=1, device_length=0.13):
        return Device(model, width, device_length, count)

    sizing = Sizing(
        tail=device(nmos, target.tail_width / 2, 8),
        pair=pair,
        latch_n=device(nmos, 2.0, 2),
        latch_p=device(pmos, 2.0, 2),
        precharge_out=device(pmos, 1.0, 1),
        precharge_int=device(pmos, 1.0, 1),
        unit=Device(nmos, target.unit_width, target.unit_length, 1),
        driver_n=device(nmos, 1.0, 1),
        driver_p=device(pmos, 2.0, 1),
        nand_n=device(nmos, 1.0, 1),
        nand_p=device(pmos, 1.0, 1),
        buffer_n=device(nmos, 1.0, 1),
        buffer_p=device(pmos, 2.0, 1),
        dummies=target.dummies,
        notes={"pair_sigma_mv": pair_offset_sigma_mv(kit, pair.width, length, target.pair_id_over_gm)},
    )
    return sizing
