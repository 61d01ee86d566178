# Deliberate test bugs: helpers that damage a copy of a built GDS for the planted
# cases of the own layout check. Nothing in duclay imports this file.
"""Flatten a built cell and damage it in place of the original GDS."""

import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from duclay.kit import load  # noqa: E402


def open_cell(build, name):
    build = Path(build)
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    top.flatten(-1, True)
    intent = json.loads((build / "intent" / f"{name}.json").read_text())
    return layout, top, intent, load()


def layer(layout, kit, name):
    return layout.layer(*kit.layer(name))


def cut(layout, top, kit, names, box):
    """Remove `box` from the shapes of the named layers."""
    for name in names:
        index = layer(layout, kit, name)
        region = db.Region(top.shapes(index)) - db.Region(box)
        top.shapes(index).clear()
        top.shapes(index).insert(region)


def remove_contacts(layout, top, kit, region):
    """Delete every contact that touches `region`; return how many went."""
    index = layer(layout, kit, "Cont")
    contacts = db.Region(top.shapes(index))
    kept = contacts.not_interacting(region)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    return contacts.count() - kept.count()


def save(layout, build, name):
    layout.write(str(Path(build) / "gds" / f"{name}.gds"))


def nm(value_um):
    return int(round(value_um * 1000))
