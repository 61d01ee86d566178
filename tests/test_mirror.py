import json
import math

import klayout.db as db
import pytest

from duclay import build, catalog
from duclay.primitives.mirror import CurrentMirror, MirrorError, group_pattern, row_pattern


def built_mirror(kit, tmp_path, reference=4, output=4, width=1.0, length=0.5):
    entry = {"cell": "mirror", "kind": "mirror", "width": width, "length": length,
             "reference": reference, "output": output}
    build.build_cell(kit, entry, tmp_path)
    return tmp_path


def drawn(kit, reference, output, width=1.0, length=0.5):
    mirror = CurrentMirror(kit, "mirror", width, length, reference, output)
    layout = db.Layout()
    layout.dbu = 0.001
    mirror.build(layout)
    return mirror


# patterns
def test_catalogue_patterns(kit):
    entries = {entry["cell"]: entry for entry in catalog.PRIMITIVES}
    expected = {"cmirror_1to1": "ddOORRRROOdd", "cmirror_1to2": "ddOORROOdd"}
    for name, pattern in expected.items():
        entry = entries[name]
        mirror = build.primitive(kit, entry)
        assert mirror.pattern == pattern
        assert mirror.kind == "common_centroid"


@pytest.mark.parametrize("reference, output, pattern", [
    (4, 4, "ddOORRRROOdd"),
    (2, 4, "ddOORROOdd"),
    (4, 2, "ddRROORRdd"),
    (4, 8, "ddOORROOOORROOdd"),
    (2, 2, "ddRROOdd"),
    (2, 6, "ddOORROOOOdd"),
])
def test_patterns_by_hand(kit, reference, output, pattern):
    assert row_pattern(reference, output, 2) == pattern
    assert CurrentMirror(kit, "mirror", 1.0, 0.5, reference, output).pattern == pattern


@pytest.mark.parametrize("reference_groups", range(1, 7))
@pytest.mark.parametrize("output_groups", range(1, 7))
def test_palindrome_wherever_the_counts_allow(reference_groups, output_groups):
    groups = group_pattern(reference_groups, output_groups)
    assert groups.count("R") == reference_groups and groups.count("O") == output_groups
    both_odd = reference_groups % 2 and output_groups % 2
    assert (groups == groups[::-1]) == (not both_odd)


# ratio by finger count
@pytest.mark.parametrize("reference, output", [(4, 4), (2, 4)])
def test_ratio_by_finger_count(kit, tmp_path, reference, output):
    mirror = drawn(kit, reference, output)
    assert len(mirror.row.fingers_of("R")) == reference
    assert len(mirror.row.fingers_of("O")) == output
    assert mirror.pattern.count("R") == reference and mirror.pattern.count("O") == output

    devices = {d["name"]: d for d in mirror.devices()}
    assert (devices["R"]["drain"], devices["R"]["gate"], devices["R"]["source"]) == ("IREF", "IREF", "VSS")
    assert (devices["O"]["drain"], devices["O"]["gate"], devices["O"]["source"]) == ("IOUT", "IREF", "VSS")
    assert devices["R"]["fingers"] == reference and devices["O"]["fingers"] == output
    assert devices["O"]["width"] / devices["R"]["width"] == pytest.approx(output / reference)
    assert devices["dummy0"] == dict(devices["dummy0"], drain="VSS", gate="VSS", source="VSS", fingers=4)

    out = built_mirror(kit, tmp_path, reference, output)
    lines = (out / "netlist" / "mirror.spice").read_text().splitlines()
    assert ".subckt mirror IREF IOUT VSS" in lines
    assert f"XMR IREF IREF VSS VSS sg13_lv_nmos w={reference}u l=0.5u ng={reference}" in lines
    assert f"XMO IOUT IREF VSS VSS sg13_lv_nmos w={output}u l=0.5u ng={output}" in lines


# centroids
def test_finger_pitch_at_half_a_micron(kit):
    # Pitches.finger is the gate length plus two contact-to-gate gaps and one contact
    assert 500 + 2 * kit.nm("Cnt_f") + kit.nm("Cnt_a") == 880
    assert CurrentMirror(kit, "mirror", 1.0, 0.5, 4, 4).row.pitches.finger == 880


def test_centroids_match_hand_calculation(kit):
    mirror = drawn(kit, 4, 4)
    # At 0.5 um the finger pitch is 880 nm (500 nm gate, two 110 nm gaps, 160 nm contact).
    # The 12 fingers and 150 nm of active at each end make 10.86 um, centred in a
    # 22-poly-pitch row of 11.22 um, so finger i of ddOORRRROOdd is at 770 + 880 i.
    reference = [770 + 880 * i for i in (4, 5, 6, 7)]
    output = [770 + 880 * i for i in (2, 3, 8, 9)]
    assert sum(reference) / 4 == sum(output) / 4 == 5610
    assert [f.x for f in mirror.row.fingers_of("R")] == reference
    assert [f.x for f in mirror.row.fingers_of("O")] == output
    assert mirror.centroids() == pytest.approx({"R": 5610, "O": 5610}, abs=0.01)
    assert mirror.symmetry()["mirror"]["centroid offset (nm)"] == "0.0"


def test_centroids_match_hand_calculation_at_one_to_two(kit):
    mirror = drawn(kit, 2, 4)
    # ten fingers make 9.1 um of active in a 19-poly-pitch row of 9.69 um, so finger i
    # of ddOORROOdd is at 885 + 880 i
    reference = [885 + 880 * i for i in (4, 5)]
    output = [885 + 880 * i for i in (2, 3, 6, 7)]
    assert sum(reference) / 2 == sum(output) / 4 == 4845
    assert mirror.centroids() == pytest.approx({"R": 4845, "O": 4845}, abs=0.01)
    assert mirror.intent()["pairs"][0]["kind"] == "common_centroid"


@pytest.mark.parametrize("reference, output, offset", [
    (2, 2, -2 * 880),
    (2, 6, -880 * 4 / 3),
])
def test_interdigitated_reports_its_offset(kit, reference, output, offset):
    # ddRROOdd puts R two pitches left of O; in ddOORROOOOdd R is at 4.5 pitches and O at 35/6
    mirror = drawn(kit, reference, output)
    assert mirror.offset() == pytest.approx(offset, abs=0.01)
    assert mirror.kind == "interdigitated"
    assert mirror.intent()["pairs"][0]["kind"] == "interdigitated"
    assert mirror.symmetry()["mirror"]["centroid offset (nm)"] == f"{abs(offset):.1f}"


# parameters
@pytest.mark.parametrize("count", [3, 1, 0, -2, -4, 2.5, "4", None, True, math.nan, math.inf])
@pytest.mark.parametrize("role", ["reference", "output"])
def test_bad_finger_counts(kit, role, count):
    counts = {"reference": 4, "output": 4, role: count}
    with pytest.raises(MirrorError, match=rf"^mirror: the {role} finger count must be a positive even number, .*"
                                          rf"not {count!r}$"):
        CurrentMirror(kit, "mirror", 1.0, 0.5, counts["reference"], counts["output"])


def test_whole_float_count_is_taken(kit):
    assert CurrentMirror(kit, "mirror", 1.0, 0.5, 4.0, 2.0).pattern == "ddRROORRdd"


def test_narrowest_finger_is_taken(kit):
    assert CurrentMirror(kit, "mirror", 0.3, 0.13, 2, 4).row.width == 300


@pytest.mark.parametrize("width, length, message", [
    (0.295, 0.5, "finger width 0.295 um is below the kit minimum of 0.300 um"),
    (0.2, 0.5, "below the kit minimum"),
    (1.0, 0.125, "gate length 0.125 um is below the kit minimum of 0.130 um"),
    (0.997, 0.5, "not on the 0.005 um grid"),
])
def test_sizes_the_kit_cannot_draw(kit, width, length, message):
    with pytest.raises(MirrorError, match=message):
        CurrentMirror(kit, "mirror", width, length, 4, 4)


@pytest.mark.parametrize("value", ["1.0", math.nan, math.inf, True])
@pytest.mark.parametrize("parameter, words", [("width", "finger width"), ("length", "gate length")])
def test_sizes_that_are_no_number(kit, parameter, words, value):
    sizes = {"width": 1.0, "length": 0.5, parameter: value}
    with pytest.raises(MirrorError, match=rf"^mirror: {words} must be a finite number of um, not {value!r}$"):
        CurrentMirror(kit, "mirror", sizes["width"], sizes["length"], 4, 4)


def test_needs_end_dummies(kit):
    with pytest.raises(MirrorError, match="at least one dummy"):
        CurrentMirror(kit, "mirror", 1.0, 0.5, 4, 4, end_dummies=0)


def test_build_refuses_a_bad_mirror(tmp_path, capsys, monkeypatch):
    entry = {"cell": "cmirror_bad", "kind": "mirror", "width": 1.0, "length": 0.5, "reference": 3, "output": 4}
    monkeypatch.setattr(catalog, "PRIMITIVES", [entry])
    assert build.main([str(tmp_path), "--cell", "cmirror_bad"]) == 2
    assert "cmirror_bad: the reference finger count" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# drawn layout
@pytest.mark.parametrize("reference, output", [(4, 4), (2, 4), (2, 2)])
def test_gds_fingers_are_where_the_intent_says(kit, tmp_path, reference, output):
    out = built_mirror(kit, tmp_path, reference, output)
    layout = db.Layout()
    layout.read(str(out / "gds" / "mirror.gds"))
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    xs = sorted(round(box.bbox().center().x / 1000.0, 4) for box in gates.each())
    intent = json.loads((out / "intent" / "mirror.json").read_text())
    pair = intent["pairs"][0]
    assert xs == pair["rows"][0]["fingers_x_um"]
    by_device = pair["device_fingers_x_um"]
    assert len(by_device["R"]) == reference and len(by_device["O"]) == output
    dummies = [d["x_um"] for d in intent["dummies"]]
    assert sorted(by_device["R"] + by_device["O"] + dummies) == xs
    assert len(dummies) == 4
    assert intent["rings"][0] == dict(intent["rings"][0], kind="substrate", net="VSS")


def test_every_port_is_labelled(kit, tmp_path):
    out = built_mirror(kit, tmp_path)
    report = json.loads((out / "reports" / "mirror.json").read_text())
    assert {(port["net"], port["layer"]) for port in report["ports"]} == {
        ("IREF", "Metal3"), ("IOUT", "Metal2"), ("VSS", "Metal1")}
    assert report["symmetry"]["mirror"]["ratio (output:reference)"] == "4:4 = 1"
