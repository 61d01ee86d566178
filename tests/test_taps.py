import json
import math

import klayout.db as db
import pytest

from duclay import build, catalog
from duclay.build import BuildError
from duclay.primitives.ring import TapError, TapRow, TapRules, clear_tap, merged_ring, substrate_ring
from duclay.primitives.tied import RingedRow, TappedRow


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


def two_rings(kit, second):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rings")
    first = substrate_ring(kit, layout, cell, db.Box(0, 0, 8000, 3000))
    return layout, cell, first, substrate_ring(kit, layout, cell, second)


def test_rings_on_each_other_merge_into_one_loop(kit):
    width = TapRules(kit).width
    layout, cell, first, second = two_rings(kit, db.Box(2000, 3000 + width, 6000, 6000))
    loop = merged_ring(kit, [first, second])
    assert loop["outer"].num_points() == 8 and loop["inner"].num_points() == 8
    assert loop["outer"].bbox() == db.Box(-width, -width, 8000 + width, 6000 + width)

    # with the shared stretch taken out, the tap is exactly the loop's band
    clear_tap(kit, layout, cell, db.Box(second["inner"].left, first["inner"].top, second["inner"].right,
                                        first["outer"].top))
    band = db.Region(loop["outer"]) - db.Region(loop["inner"])
    for name in ("Activ", "Metal1"):
        drawn = db.Region(cell.shapes(layout.layer(*kit.layer(name)))).merged()
        assert (drawn ^ band).is_empty(), name
    contacts = db.Region(cell.shapes(layout.layer(*kit.layer("Cont"))))
    assert (contacts - band).is_empty()


def test_rings_apart_are_not_one_loop(kit):
    _, _, first, second = two_rings(kit, db.Box(0, 5000, 8000, 7000))
    with pytest.raises(TapError, match="do not join into one loop"):
        merged_ring(kit, [first, second])


def test_cleared_side_keeps_its_metal(kit):
    layout, cell, first, _ = two_rings(kit, db.Box(0, 5000, 8000, 7000))
    side = first["sides"][2]
    clear_tap(kit, layout, cell, db.Box(side.left, first["inner"].bottom, side.right, first["inner"].top), ("Activ",))
    metal = db.Region(cell.shapes(layout.layer(*kit.layer("Metal1")))).merged()
    active = db.Region(cell.shapes(layout.layer(*kit.layer("Activ")))).merged()
    assert (metal & db.Region(side)).area() == side.area()
    assert (active & db.Region(side)).area() < side.area()
    contacts = db.Region(cell.shapes(layout.layer(*kit.layer("Cont"))))
    assert (contacts & db.Region(side) - active).is_empty()


def test_tap_row_counts(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    row = TapRow(kit, "taprow", "ptap", 8, "VSS")
    cell = row.draw(layout, "strip", 510, 410)
    contacts = db.Region(cell.shapes(layout.layer(*kit.layer("Cont"))))
    # The strip runs from 0.34 um to 3.74 um (implant 0.03 and keep-out 0.31 at each end),
    # so contact centres span 0.49 to 3.59 um: 3.1 um holds 7 steps of 0.39 um, 8 contacts.
    assert contacts.count() == 8
    assert row.bbox.width() == 8 * 510
    assert row.bbox.height() % 410 == 0 and (row.bbox.height() // 410) % 2 == 1


@pytest.mark.parametrize("pitches", [0, 1.5, math.nan, "8", True])
def test_tap_row_length(kit, pitches):
    with pytest.raises(TapError, match="^taprow: a tap row spans a whole number of placement pitches"):
        TapRow(kit, "taprow", "ptap", pitches, "VSS")


def test_unknown_tap_kind(kit):
    with pytest.raises(TapError, match="^taprow: tap kind 'xtap' is not one of"):
        TapRow(kit, "taprow", "xtap", 8, "VSS")
    with pytest.raises(TapError, match="^taprow_x: tap kind 'xtap' is not one of"):
        TappedRow(kit, "taprow_x", "xtap", "VSS")


def test_tap_row_too_short(kit):
    with pytest.raises(TapError, match="^taprow: a tap row of 1 pitches is too short to hold one contact"):
        TapRow(kit, "taprow", "ntap", 1, "VDD").draw(db.Layout(), "strip", 510, 410)


def test_ring_round_nothing(kit):
    layout = db.Layout()
    cell = layout.create_cell("subring")
    with pytest.raises(TapError, match="^subring: the ring needs a non-empty inner box"):
        substrate_ring(kit, layout, cell, db.Box(0, 0, 0, 3000))


@pytest.mark.parametrize("size, message", [
    ({"width": "1.0"}, "finger width must be a finite number of um, not '1.0'"),
    ({"width": math.nan}, "finger width must be a finite number of um, not nan"),
    ({"length": math.inf}, "gate length must be a finite number of um, not inf"),
    ({"width": 0.2}, "finger width 0.2 um is below the kit minimum"),
])
@pytest.mark.parametrize("make", [lambda kit, size: TappedRow(kit, "tied", "ptap", "VSS", **size),
                                  lambda kit, size: RingedRow(kit, "tied", "VSS", **size)], ids=["taprow", "ring"])
def test_tied_rows_name_the_cell(kit, make, size, message):
    with pytest.raises(TapError, match=f"^tied: {message}"):
        make(kit, size)


@pytest.mark.parametrize("entry, message", [
    ({"cell": "taprow_p", "kind": "taprow", "tap": "ptap", "net": "VSS", "widht": 2.0},
     r"^taprow_p: the taprow entry has an unknown key 'widht' \(did you mean 'width'\?\); "
     "a taprow takes tap, net, width, length$"),
    ({"cell": "taprow_p", "kind": "taprow", "tap": "ptap"}, "^taprow_p: the taprow entry has no net; "),
    ({"cell": "ccpair", "kind": "pair", "width": 1.0, "length": 0.13}, "^ccpair: the pair entry has no fingers; "),
    ({"cell": "subring", "kind": "ring", "net": "VSS", "fingers": 4},
     "^subring: the ring entry has an unknown key 'fingers'; a ring takes net, tap, width, length$"),
    ({"cell": "srlatch", "kind": "latch", "width": 1.0}, "^srlatch: the latch entry has an unknown key 'width'; "
                                                         "a latch takes no keys besides cell and kind$"),
    ({"cell": "ccpair", "kind": "pairs"}, "^ccpair: no primitive of kind 'pairs'; the kinds are pair, "),
    ({"cell": "ccpair"}, "^ccpair: the entry has no kind"),
    ({"kind": "pair"}, "^catalogue entry .* has no cell name$"),
])
def test_catalogue_entry_keys(kit, entry, message):
    with pytest.raises(BuildError, match=message):
        build.primitive(kit, entry)


def test_every_catalogued_cell_builds(catalogue):
    for name in (entry["cell"] for entry in catalog.PRIMITIVES):
        for folder, suffix in (("gds", "gds"), ("netlist", "spice"), ("reports", "json"), ("intent", "json")):
            assert (catalogue / folder / f"{name}.{suffix}").is_file()
    ring = json.loads((catalogue / "intent" / "subring.json").read_text())
    assert ring["rings"][0]["net"] == "VSS"


def test_build_with_unknown_kit(tmp_path, capsys):
    assert build.main([str(tmp_path), "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_build_of_an_unknown_cell(tmp_path, capsys):
    assert build.main([str(tmp_path), "--cell", "ccpair_w9f9"]) == 2
    assert "no catalogued cell ccpair_w9f9" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_one_bad_entry_writes_nothing(tmp_path, capsys, monkeypatch):
    # the good entry comes first, so a build that wrote as it went would leave it behind
    good = {"cell": "taprow_p", "kind": "taprow", "tap": "ptap", "net": "VSS"}
    bad = {"cell": "taprow_w", "kind": "taprow", "tap": "ntap", "net": "VDD", "widht": 2.0}
    monkeypatch.setattr(catalog, "PRIMITIVES", [good, bad])
    out = tmp_path / "build"
    assert build.main([str(out), "--cell", "taprow_p", "--cell", "taprow_w"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("duclay: taprow_w: the taprow entry has an unknown key 'widht' (did you mean 'width'?)")
    assert not out.exists()
