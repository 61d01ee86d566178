import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

from duclay import build, catalog, check
from duclay.primitives.folded import FoldedTrimArray, folded_pattern
from duclay.primitives.trim import TrimError

sys.path.insert(0, str(Path(__file__).parent / "faults"))
from delete_row_dummy import delete_row_dummy  # noqa: E402
from swap_trim_plates import swap_trim_plates  # noqa: E402

UNIT, FINE = (0.15, 0.42), (0.15, 0.25)
CELLS = ("trimarray_p", "trimarray_q", "trimarray_p_w0p3l0p3")

# the pattern as drawn for the P array, top row first: node on the right, plates on the left
PICTURE = ["d | 4 4 | 3 | 2 | 3 | 4 4 | d",
           "d | 3 | 4 4 | 2 | 4 4 | 3 | d",
           "d | 1 | H | 0 | Q | 1 | d",
           "d | 3 | 4 4 | 2 | 4 4 | 3 | d",
           "d | 4 4 | 3 | 2 | 3 | 4 4 | d"]


def array(kit, **options):
    return FoldedTrimArray(kit, "trim", UNIT, FINE, **options)


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("folded")
    for entry in catalog.PRIMITIVES:
        if entry["cell"] in CELLS:
            build.build_cell(kit, entry, out)
    return out


def intent_of(folder, name):
    return json.loads((folder / "intent" / f"{name}.json").read_text())


def results(folder, name, kit):
    return check.check_cell(folder / "gds" / f"{name}.gds", folder / "intent" / f"{name}.json", kit)


def offsets(group):
    """Fingers of a bit from the array centre, in nm."""
    return sorted((round(f["x_um"] * 1000 - group["centre_x_um"] * 1000),
                   round(f["y_um"] * 1000 - group["centre_y_um"] * 1000)) for f in group["fingers"])


def test_pattern():
    rows = folded_pattern(5, 5)
    assert [len(row) for row in rows] == [7, 7, 5, 7, 7]
    assert rows[0] == rows[4] and rows[1] == rows[3]
    for row in rows:
        assert [role[1] for role in row if role[0] == "bit"] == [role[1] for role in row[::-1] if role[0] == "bit"]
    count = {number: sum(row.count(("bit", number)) for row in rows) for number in range(5)}
    assert count == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


def test_picture_as_drawn(kit):
    trim = array(kit)
    trim.draw(db.Layout())
    assert trim.picture() == PICTURE
    mirrored = array(kit, side="left")
    mirrored.draw(db.Layout())
    assert mirrored.picture() == [line[::-1] for line in PICTURE]


def test_centroids_by_hand(built):
    # 0.42 um units on dogbone diffusion take 0.42 + 2 x 0.14 + 0.16 = 0.86 um, and an island
    # adds 0.3 um of pads. The outer rows, [4 4][3][2][3][4 4], are 2 x 2.02 + 3 x 1.16 um of
    # islands with four 0.21 um breaks, 8.36 um, so their gates lie 3.60, 2.74 (bit 4) and
    # 1.37 um (bit 3) either side of the centre. The inner rows, [3][4 4][2][4 4][3], put bit 3
    # at 3.60 and bit 4 at 2.23 and 1.37 um. The middle row, [1][H][0][Q][1], is 6.64 um and
    # takes 1.72 um of slack in its four breaks, which puts bit 1 at 3.60 um.
    # In y, the middle row's four plate tracks reach 0.64 + 3 x 0.41 + 0.145 = 2.015 um over
    # its strip bottom, the next row's three 1.605 um under its strip top, and 0.22 um lies
    # between, so the rows sit 0.15 + 1.865 + 1.455 + 0.22 = 3.69 um from the middle row, and
    # their partners 0.15 + 2 x 0.07 + 0.13 = 0.42 um further out across the shared strap.
    groups = {group["name"]: group for group in intent_of(built, "trimarray_p")["pairs"]}
    assert offsets(groups["bit0"]) == [(0, 0)]
    assert offsets(groups["bit1"]) == [(-3600, 0), (3600, 0)]
    assert offsets(groups["bit2"]) == [(0, -4110), (0, -3690), (0, 3690), (0, 4110)]
    assert offsets(groups["bit3"]) == sorted([(x, y) for x in (-3600, 3600) for y in (-3690, 3690)]
                                             + [(x, y) for x in (-1370, 1370) for y in (-4110, 4110)])
    assert offsets(groups["bit4"]) == sorted([(x, y) for x in (-3600, -2740, 2740, 3600) for y in (-4110, 4110)]
                                             + [(x, y) for x in (-2230, -1370, 1370, 2230) for y in (-3690, 3690)])
    for group in groups.values():
        points = offsets(group)
        assert sum(x for x, _ in points) == 0 and sum(y for _, y in points) == 0


def test_symmetry_report(built):
    report = json.loads((built / "reports" / "trimarray_p.json").read_text())
    for number in range(5):
        assert report["symmetry"][f"bit{number}"] == {"centroid from the array centre in x (nm)": "0.0",
                                                      "centroid from the array centre in y (nm)": "0.0"}


def test_q_array_is_the_p_array_mirrored(built):
    p_groups, q_groups = (intent_of(built, name)["pairs"] for name in ("trimarray_p", "trimarray_q"))
    for p, q in zip(p_groups, q_groups):
        assert offsets(q) == sorted((-x, y) for x, y in offsets(p))
        assert q["nets"]["A"][0] == "INTQ" and q["nets"]["A"][1] == p["nets"]["A"][1].replace("PLP", "PLQ")


@pytest.mark.parametrize("name", CELLS)
def test_gates_where_the_intent_says(built, kit, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer))))
    gates = {(p.bbox().center().x, p.bbox().center().y) for p in (region("GatPoly") & region("Activ")).merged().each()}
    assert len(gates) == 31 + 2 + 10
    intent = intent_of(built, name)
    declared = [(f["x_um"], f["y_um"]) for group in intent["pairs"] for f in group["fingers"]]
    declared += [(d["x_um"], d["y_um"]) for d in intent["dummies"]]
    assert len(declared) == 41
    assert {(round(x * 1000), round(y * 1000)) for x, y in declared} <= gates


def test_dummies_close_every_row(built):
    intent = intent_of(built, "trimarray_p")
    rows = {}
    for dummy in intent["dummies"]:
        rows.setdefault(dummy["row"], []).append(dummy)
    assert sorted(rows) == [f"row{k}" for k in range(5)]
    fingers = [f for group in intent["pairs"] for f in group["fingers"]]
    for dummies in rows.values():
        assert [d["index"] for d in dummies] == [0, 1] and {d["gate"] for d in dummies} == {"VSS"}
        left, right = sorted(d["x_um"] for d in dummies)
        row = [f["x_um"] for f in fingers if f["y_um"] == dummies[0]["y_um"]]
        assert left < min(row) and right > max(row)


def test_schematic(built):
    lines = (built / "netlist" / "trimarray_q.spice").read_text().splitlines()
    assert ".subckt trimarray_q INTQ PLQ0 PLQ1 PLQ2 PLQ3 PLQ4 VDD VSS" in lines
    assert "XMC0 PLQ0 INTQ PLQ0 VSS sg13_lv_nmos w=0.15u l=0.42u ng=1" in lines
    assert "XMC4 PLQ4 INTQ PLQ4 VSS sg13_lv_nmos w=0.15u l=0.42u ng=1 m=16" in lines
    assert "XMCH VDD INTQ VDD VSS sg13_lv_nmos w=0.15u l=0.42u ng=1" in lines
    assert "XMCQ VDD INTQ VDD VSS sg13_lv_nmos w=0.15u l=0.25u ng=1" in lines
    assert "XMdummy VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.42u ng=1 m=10" in lines
    lines = (built / "netlist" / "trimarray_p_w0p3l0p3.spice").read_text().splitlines()
    assert ".subckt trimarray_p_w0p3l0p3 INTP PLP0 PLP1 PLP2 PLP3 PLP4 PLPH PLPQ VSS" in lines
    assert "XMC3 PLP3 INTP PLP3 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=8" in lines
    assert "XMCQ PLPQ INTP PLPQ VSS sg13_lv_nmos w=0.3u l=0.19u ng=1" in lines


def test_ports_labelled(built):
    report = json.loads((built / "reports" / "trimarray_p.json").read_text())
    assert {(port["net"], port["layer"]) for port in report["ports"]} == \
        {("INTP", "Metal2"), ("VSS", "Metal1")} | {(f"PLP{k}", "Metal3") for k in range(5)} | \
        {("PLPH", "Metal3"), ("PLPQ", "Metal3")}


@pytest.mark.parametrize("name", CELLS)
def test_layout_check_passes(built, kit, name):
    assert results(built, name, kit) == {rule: [] for rule in check.RULES}


@pytest.mark.parametrize("rows", [3, 7])
def test_other_row_counts_centre_every_bit(kit, tmp_path, rows):
    trim = FoldedTrimArray(kit, "trim_rows", UNIT, FINE, rows=rows)
    build.write_cell(kit, trim, "trim_rows", tmp_path, {"cell": "trim_rows"})
    assert results(tmp_path, "trim_rows", kit) == {rule: [] for rule in check.RULES}
    assert len({f["y"] for f in trim.fingers}) == rows


@pytest.mark.parametrize("key", ["centre_x_um", "centre_y_um"])
@pytest.mark.parametrize("step, fails", [(0.005, False), (0.01, True)])
def test_centre_tolerance(copy, kit, key, step, fails):
    path = copy / "intent" / "trimarray_p.json"
    intent = json.loads(path.read_text())
    intent["pairs"][4][key] = round(intent["pairs"][4][key] + step, 4)
    path.write_text(json.dumps(intent))
    found = results(copy, "trimarray_p", kit)["pairs"]
    assert bool(found) == fails
    if fails:
        what = "centroid at y " if key == "centre_y_um" else "centroid at "
        assert len(found) == 1 and found[0].startswith(f"bit4: {what}")


@pytest.mark.parametrize("name", CELLS)
def test_bit_moved_off_centre(copy, kit, name):
    # the swap keeps every bit's unit count, so the schematic would still match LVS
    two, three = swap_trim_plates(copy, name)
    found = results(copy, name, kit)
    node, plate = ("INTQ", "PLQ") if name == "trimarray_q" else ("INTP", "PLP")
    pairs = found["pairs"]
    assert f"bit2: finger at ({two['x_um']}, {two['y_um']}) um should be A ({node}; {plate}2, {plate}2), " \
           f"found gate {node} between {plate}3 and {plate}3" in pairs
    assert f"bit3: finger at ({three['x_um']}, {three['y_um']}) um should be A ({node}; {plate}3, {plate}3), " \
           f"found gate {node} between {plate}2 and {plate}2" in pairs
    assert any(failure.startswith("bit2: centroid at y") for failure in pairs)
    assert found["dummies"] == [] and found["rings"] == []


@pytest.mark.parametrize("name", CELLS)
def test_row_dummy_deleted(copy, kit, name):
    dummy = delete_row_dummy(copy, name)
    found = results(copy, name, kit)
    assert found["dummies"] == [f"dummy {dummy['row']}/{dummy['index']} at ({dummy['x_um']}, {dummy['y_um']}) um "
                                "is missing"]
    assert found["pairs"] == [] and found["rings"] == []


@pytest.mark.parametrize("options, message", [
    ({"bits": 1}, "whole number of bits, at least 2"),
    ({"bits": 4.5}, "whole number of bits, at least 2"),
    ({"plates": ["PLP0", "PLP1"]}, "5 bits need 5 plate lines, not 2"),
    ({"plates": ["PLP0", "PLP1", "PLP2", "PLP3", "PLP3"]}, "every bit needs a plate line of its own"),
    ({"half": "INTP"}, "cannot be the node INTP or the off rail VSS"),
    ({"side": "top"}, "left or the right side, not 'top'"),
    ({"rows": 4}, "4 rows cannot centre the bits: bit 0 is one unit and needs a middle row"),
    ({"rows": 1}, "one row cannot centre the bits"),
    ({"rows": 31}, "31 rows cannot centre the bits: 14 units above the middle row leave a row empty"),
    ({"rows": 2.5}, "whole number of rows"),
])
def test_bad_parameters(kit, options, message):
    with pytest.raises(TrimError, match=f"^trim: .*{message}"):
        array(kit, **options)


@pytest.mark.parametrize("unit, fine, message", [
    ((0.1, 0.42), FINE, "unit width 0.1 um is below the kit minimum of 0.150"),
    ((0.15, 0.1), FINE, "unit length 0.1 um is below the kit minimum of 0.130"),
    ((0.152, 0.42), FINE, "not on the 0.005 um grid"),
    (UNIT, (0.15, 0.252), "not on the 0.005 um grid"),
    (UNIT, (0.2, 0.25), "the fine element must be as wide as a unit"),
    ((0.15,), FINE, "the unit size is a width and a length"),
])
def test_bad_sizes(kit, unit, fine, message):
    with pytest.raises(TrimError, match=f"^trim: .*{message}"):
        FoldedTrimArray(kit, "trim", unit, fine)


def test_bad_catalogue_entry_names_the_cell(kit):
    entry = dict(next(e for e in catalog.PRIMITIVES if e["cell"] == "trimarray_p"), unit=[0.15, 0.4225])
    with pytest.raises(TrimError, match="^trimarray_p: unit size 0.4225 um is not on the 0.005 um grid"):
        build.primitive(kit, entry)
