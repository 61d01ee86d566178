import json
import math

import klayout.db as db
import pytest

from duclay import build
from duclay.primitives.pair import CommonCentroidPair, PairError, row_pattern


def built_pair(kit, tmp_path, fingers=8, width=1.0, length=0.13):
    entry = {"cell": "pair", "kind": "pair", "width": width, "length": length, "fingers": fingers}
    build.build_cell(kit, entry, tmp_path)
    return tmp_path


def test_row_patterns(kit):
    assert row_pattern(8, 2) == "ddAABBBBAAdd"
    assert row_pattern(16, 1) == "dAABBBBAAAABBBBAAd"
    assert CommonCentroidPair(kit, "pair", 1.0, 0.13, 8).bottom_pattern == "ddBBAAAABBdd"


def test_rows_end_on_the_source(kit):
    # two-finger units S D S: every row ends on S, and its dummies share it
    pair = CommonCentroidPair(kit, "pair", 1.0, 0.13, 16)
    nets = pair.row.diffusion_nets()
    assert nets[:3] == ["S", "S", "S"] and nets[-3:] == ["S", "S", "S"]
    assert "|" not in pair.row.pattern
    assert {(f.left, f.right) for f in pair.row.dummies} == {("S", "S")}


@pytest.mark.parametrize("fingers", [8, 16, 24])
def test_one_centroid_at_every_size(kit, fingers):
    pair = CommonCentroidPair(kit, "pair", 1.0, 0.13, fingers)
    layout = db.Layout()
    layout.dbu = 0.001
    pair.build(layout)
    centroids = pair.centroids()
    assert centroids["A"] == pytest.approx(centroids["B"], abs=0.01)


def test_centroids_match_hand_calculation(kit):
    pair = CommonCentroidPair(kit, "pair", 1.0, 0.13, 8)
    layout = db.Layout()
    layout.dbu = 0.001
    pair.build(layout)
    # Fingers sit on a 510 nm pitch (130 nm gate, two 110 nm gaps, 160 nm contact) in a
    # 13-pitch row of 6630 nm, so finger i of the top row ddAABBBBAAdd is at 510 (i + 1).
    # The bottom row is turned about x = 6630 with A and B swapped.
    top_a, top_b = [1530, 2040, 4590, 5100], [2550, 3060, 3570, 4080]
    bottom_a = [6630 - x for x in top_b]
    bottom_b = [6630 - x for x in top_a]
    expected_x = sum(top_a + bottom_a) / 8
    assert expected_x == sum(top_b + bottom_b) / 8 == 3315
    centroids = pair.centroids()
    height = pair.row.bbox.height()
    assert centroids["A"] == pytest.approx((expected_x, height), abs=0.01)
    assert centroids["B"] == pytest.approx((expected_x, height), abs=0.01)
    placed = {(p["row"], p["device"]): sorted(q["x"] for q in pair.finger_positions()
                                              if q["row"] == p["row"] and q["device"] == p["device"])
              for p in pair.finger_positions()}
    assert placed[("top", "A")] == top_a and placed[("bottom", "A")] == sorted(bottom_a)


def test_gds_fingers_are_where_the_intent_says(kit, tmp_path):
    out = built_pair(kit, tmp_path)
    layout = db.Layout()
    layout.read(str(out / "gds" / "pair.gds"))
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    xs = sorted(round(box.bbox().center().x / 1000.0, 4) for box in gates.each())
    intent = json.loads((out / "intent" / "pair.json").read_text())
    declared = sorted(x for row in intent["pairs"][0]["rows"] for x in row["fingers_x_um"])
    assert xs == declared
    assert len(intent["dummies"]) == 8
    assert intent["rings"][0]["kind"] == "substrate"


def test_report_names_the_placers(kit, tmp_path):
    out = built_pair(kit, tmp_path)
    report = json.loads((out / "reports" / "pair.json").read_text())
    placers = {entry["placer"] for entry in report["primitives"]}
    assert any(p.startswith("laygo2 0.") for p in placers)
    assert "klayout.db" in placers
    assert {port["net"] for port in report["ports"]} == {"DA", "DB", "GA", "GB", "S", "VSS"}
    assert "| Primitive | Placer | Why |" in (out / "reports" / "pair.md").read_text()


def test_schematic_matches_parameters(kit, tmp_path):
    out = built_pair(kit, tmp_path, fingers=8, width=2.0, length=0.3)
    lines = (out / "netlist" / "pair.spice").read_text().splitlines()
    assert ".subckt pair DA DB GA GB S VSS" in lines
    assert "XMA DA GA S VSS sg13_lv_nmos w=16u l=0.3u ng=8" in lines
    assert "XMB DB GB S VSS sg13_lv_nmos w=16u l=0.3u ng=8" in lines


@pytest.mark.parametrize("fingers", [0, 2, 4, 6, 12, -8, 4.5, "8", math.nan, math.inf, True, None])
def test_bad_finger_counts(kit, fingers):
    with pytest.raises(PairError, match=rf"^pair: fingers per device must be a multiple of 8 .*, not {fingers!r}$"):
        CommonCentroidPair(kit, "pair", 1.0, 0.13, fingers)


def test_whole_float_finger_count_is_taken(kit):
    assert CommonCentroidPair(kit, "pair", 1.0, 0.13, 8.0).fingers == 8


@pytest.mark.parametrize("value", ["1.0", math.nan, math.inf, -math.inf, True, None])
@pytest.mark.parametrize("parameter, words", [("width", "finger width"), ("length", "gate length")])
def test_sizes_that_are_no_number(kit, parameter, words, value):
    sizes = {"width": 1.0, "length": 0.13, parameter: value}
    with pytest.raises(PairError, match=rf"^pair: {words} must be a finite number of um, not {value!r}$"):
        CommonCentroidPair(kit, "pair", sizes["width"], sizes["length"], 8)


def test_build_refuses_a_width_in_text(tmp_path, capsys, monkeypatch):
    entry = {"cell": "ccpair_text", "kind": "pair", "width": "1.0", "length": 0.13, "fingers": 8}
    monkeypatch.setattr(build.catalog, "PRIMITIVES", [entry])
    assert build.main([str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err == "duclay: ccpair_text: finger width must be a finite number of um, not '1.0'\n"
    assert not (tmp_path / "build").exists()


def test_narrow_fingers(kit):
    with pytest.raises(PairError, match="below the kit minimum"):
        CommonCentroidPair(kit, "pair", 0.2, 0.13, 8)


def test_same_number_of_fingers_next_to_a_dummy(kit):
    # top row ddAABBBBAAdd puts two A fingers against a dummy, the bottom row ddBBAAAABBdd two B fingers
    assert CommonCentroidPair(kit, "pair", 1.0, 0.13, 8).next_to_dummy() == {"A": 2, "B": 2}
    assert CommonCentroidPair(kit, "pair", 1.0, 0.13, 16).next_to_dummy() == {"A": 2, "B": 2}


def test_dummies_share_the_source(kit):
    devices = CommonCentroidPair(kit, "pair", 1.0, 0.13, 8).devices()
    dummies = [d for d in devices if d["name"].startswith("dummy")]
    assert [d["name"] for d in dummies] == ["dummy0"]
    assert [(d["drain"], d["source"], d["gate"], d["fingers"]) for d in dummies] == [("S", "S", "VSS", 8)]


def test_width_off_the_grid(kit):
    with pytest.raises(PairError, match="not on the 0.005 um grid"):
        CommonCentroidPair(kit, "pair", 1.002, 0.13, 8)


def test_rows_padded_to_even_pitches(kit):
    # 12 fingers of 510 nm with 150 nm of diffusion at each end and half an active
    # space at each side fill 6630 nm, 13 pitches; an even count takes 14
    assert CommonCentroidPair(kit, "pair", 1.0, 0.13, 8).row.cell_width == 13 * 510
    assert CommonCentroidPair(kit, "pair", 1.0, 0.13, 8, pitch_multiple=2).row.cell_width == 14 * 510
