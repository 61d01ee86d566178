import json

import klayout.db as db
import pytest

from duclay import build, catalog
from duclay.primitives.ring import TapError, TapRow, substrate_ring


def test_ring_is_one_closed_loop(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    substrate_ring(kit, layout, cell, db.Box(0, 0, 4000, 3000))
    for name in ("Activ", "Metal1"):
        merged = db.Region(cell.shapes(layout.layer(*kit.layer(name)))).merged()
        assert merged.count() == 1
        assert list(merged.each())[0].holes() == 1
    contacts = db.Region(cell.shapes(layout.layer(*kit.layer("Cont"))))
    assert contacts.space_check(kit.nm("Cnt_b")).is_empty()


def test_tap_row_counts(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    row = TapRow(kit, "ptap", 8, "VSS")
    cell = row.draw(layout, "strip", 510, 410)
    contacts = db.Region(cell.shapes(layout.layer(*kit.layer("Cont"))))
    # The strip runs from 0.34 um to 3.74 um (implant 0.03 and keep-out 0.31 at each end),
    # so contact centres span 0.49 to 3.59 um: 3.1 um holds 7 steps of 0.39 um, 8 contacts.
    assert contacts.count() == 8
    assert row.bbox.width() == 8 * 510
    assert row.bbox.height() % 410 == 0 and (row.bbox.height() // 410) % 2 == 1


@pytest.mark.parametrize("pitches", [0, 1.5])
def test_tap_row_length(kit, pitches):
    with pytest.raises(TapError, match="whole number"):
        TapRow(kit, "ptap", pitches, "VSS")


def test_unknown_tap_kind(kit):
    with pytest.raises(TapError, match="not one of"):
        TapRow(kit, "xtap", 8, "VSS")


def test_tap_row_too_short(kit):
    with pytest.raises(TapError, match="too short"):
        TapRow(kit, "ntap", 1, "VDD").draw(db.Layout(), "strip", 510, 410)


def test_every_catalogued_cell_builds(kit, tmp_path):
    assert build.main([str(tmp_path)]) == 0
    for name in (entry["cell"] for entry in catalog.PRIMITIVES):
        for folder, suffix in (("gds", "gds"), ("netlist", "spice"), ("reports", "json"), ("intent", "json")):
            assert (tmp_path / folder / f"{name}.{suffix}").is_file()
    ring = json.loads((tmp_path / "intent" / "subring.json").read_text())
    assert ring["rings"][0]["net"] == "VSS"


def test_build_with_unknown_kit(tmp_path, capsys):
    assert build.main([str(tmp_path), "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_build_of_an_unknown_cell(tmp_path, capsys):
    assert build.main([str(tmp_path), "--cell", "ccpair_w9f9"]) == 2
    assert "no catalogued cell ccpair_w9f9" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
