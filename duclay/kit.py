"""Process kit data: layer numbers and design rule values, read from the PDK at run time."""

import json
import math
import numbers
import os
import re
from pathlib import Path


class KitError(ValueError):
    pass


# Files of each kit, relative to $PDK_ROOT/<kit>
KITS = {
    "ihp-sg13g2": {
        "map": "libs.tech/klayout/tech/sg13g2.map",
        "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "mismatch": "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
        "devices": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
    },
}

# Layers the generators draw, by kit layer name
FRONT_END_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "HeatTrans")
METAL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIA_LAYERS = ("Via1", "Via2", "Via3", "Via4")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds the process kits")
    return Path(root)


def _parse_map(path):
    """Stream layer map: drawing, pin, label and obstruction numbers of each metal and via."""
    layers = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise KitError(f"{path}:{number}: cannot read layer map line {raw!r}")
        name, purposes, layer, datatype = fields[0], fields[1], int(fields[2]), int(fields[3])
        pair = (layer, datatype)
        if name == "NAME":
            metal = purposes.split("/")[0]
            layers.setdefault(metal, {})["label"] = pair
            continue
        slot = layers.setdefault(name, {})
        kinds = purposes.split(",")
        if "NET" in kinds or "VIA" in kinds:
            slot.setdefault("drawing", pair)
        elif kinds == ["PIN", "LEFPIN"]:
            slot.setdefault("pin", pair)
        elif kinds == ["LEFOBS"]:
            slot.setdefault("obs", pair)
    return layers


def _parse_layer_properties(path):
    """KLayout layer properties: 'Activ.drawing' -> (1, 0)."""
    text = path.read_text()
    pattern = re.compile(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>")
    found = {}
    for match in pattern.finditer(text):
        found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not found:
        raise KitError(f"{path}: no layer entries could be read")
    return found


class Kit:
    """One process kit: layers by name and rule values by rule name."""

    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            known = ", ".join(sorted(KITS))
            raise KitError(f"unknown kit '{name}'; duclay knows {known}")
        self.name = name
        self.root = Path(root) if root is not None else pdk_root() / name
        files = KITS[name]
        self.devices = dict(files["devices"])
        self.map_path = self._file(files["map"])
        self.properties_path = self._file(files["layer_properties"])
        self.rules_path = self._file(files["rules"])
        self.mismatch_path = self.root / files["mismatch"]

        self._layers = _parse_map(self.map_path)

        # the stream map holds metals and vias only, so front-end layers come from the layer properties
        properties = _parse_layer_properties(self.properties_path)
        for layer in FRONT_END_LAYERS:
            key = f"{layer}.drawing"
            if key not in properties:
                raise KitError(f"{self.properties_path}: layer {key} is missing")
            self._layers.setdefault(layer, {})["drawing"] = properties[key]
        for layer in METAL_LAYERS + VIA_LAYERS:
            if "drawing" not in self._layers.get(layer, {}):
                raise KitError(f"{self.map_path}: layer {layer} is missing")
        for layer in METAL_LAYERS:
            for purpose in ("pin", "label"):
                if purpose not in self._layers[layer]:
                    raise KitError(f"{self.map_path}: {layer} has no {purpose} layer")

        try:
            table = json.loads(self.rules_path.read_text())
            self._rules = table["drc_rules"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise KitError(f"{self.rules_path}: cannot read the rule table ({error})") from None
        self.grid_um = self.rule("grid")
        self.dbu = 0.001

    def _file(self, relative):
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit {self.name}: {path} is missing")
        return path

    def layer(self, name, purpose="drawing"):
        try:
            return self._layers[name][purpose]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name}/{purpose}") from None

    def rule(self, name):
        """A rule value in um (or the bare number for counts)."""
        if name not in self._rules:
            raise KitError(f"kit {self.name} has no rule {name}")
        value = self._rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"kit {self.name}: rule {name} is not a number ({value!r})")
        return value

    def nm(self, name):
        """A rule value in database units, rounded up to the manufacturing grid."""
        return self.snap_up(round(self.rule(name) / self.dbu))

    @property
    def grid(self):
        """The manufacturing grid in database units."""
        return round(self.grid_um / self.dbu)

    def snap_up(self, value_nm):
        return int(math.ceil(value_nm / self.grid - 1e-9) * self.grid)

    def snap_down(self, value_nm):
        return int(math.floor(value_nm / self.grid + 1e-9) * self.grid)

    def to_nm(self, value_um, what="value"):
        """Convert a length in um to database units and refuse it off the manufacturing grid."""
        if isinstance(value_um, bool) or not isinstance(value_um, numbers.Real) or not math.isfinite(value_um):
            raise KitError(f"{what} must be a finite number of um, not {value_um!r}")
        value = value_um / self.dbu
        if not math.isfinite(value):
            raise KitError(f"{what} {value_um} um is too large to draw")
        if abs(value - round(value / self.grid) * self.grid) > 1e-6:
            raise KitError(f"{what} {value_um} um is not on the {self.grid_um} um grid")
        return int(round(value))

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"device kind '{kind}' is not one of {sorted(self.devices)}")
        return self.devices[kind]


_loaded = {}


def load(name="ihp-sg13g2"):
    if name not in _loaded:
        _loaded[name] = Kit(name)
    return _loaded[name]
