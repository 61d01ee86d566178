"""Kit and corners of the locked corners file."""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "signoff" / "corners.toml"


class CornerError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where} is {value!r}, not a finite number")
    return float(value)


def read_corners(path=CORNERS):
    """Kit name and {corner: {"process", "vdd", "temp", "vcm"}} in file order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"cannot read the corners file {path}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path} is not TOML: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: no list of named corners ([[corner]])")
    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise CornerError(f"{path}: no kit name")

    corners = {}
    for index, entry in enumerate(entries, 1):
        name = entry.get("name")
        if not isinstance(name, str) or not name.strip():
            raise CornerError(f"{path}: corner {index} has an empty name or none")
        if name in corners:
            raise CornerError(f"{path}: corner name {name} is repeated")
        where = f"{path}: corner {name}"
        process = entry.get("process")
        if not isinstance(process, str) or not process:
            raise CornerError(f"{where} has no process" if process is None else f"{where} process is {process!r}, not a name")
        params = entry.get("params")
        values = {"vdd": entry.get("vdd"), "temp": entry.get("temp"),
                  "vcm": params.get("vcm") if isinstance(params, dict) else None}
        for key, value in values.items():
            label = "params.vcm" if key == "vcm" else key
            if value is None:
                raise CornerError(f"{where} has no {label}")
            values[key] = _number(value, f"{where} {label}")
        corners[name] = {"process": process, **values}
    return kit, corners
