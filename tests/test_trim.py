import json

import klayout.db as db
import pytest

from duclay import build, catalog, check
from duclay.primitives.trim import TrimArray, TrimError, island_order

UNIT, FINE = (0.15, 0.4), (0.15, 0.24)


def array(kit, **options):
    return TrimArray(kit, "trim", UNIT, FINE, **options)


def test_island_order():
    kinds = [(kind, bit, count) for kind, bit, count in island_order(5)]
    assert kinds == [("dummy", None, 2), ("bit", 4, 8), ("bit", 3, 4), ("bit", 2, 2), ("bit", 1, 1),
                     ("half", None, 1), ("bit", 0, 1), ("quarter", None, 1),
                     ("bit", 1, 1), ("bit", 2, 2), ("bit", 3, 4), ("bit", 4, 8), ("dummy", None, 2)]


def test_every_bit_centred_by_hand(kit):
    # A 0.4 um unit on dogbone diffusion takes 0.4 + 2 x 0.14 + 0.16 = 0.84 um, the 0.24 um
    # element 0.24 + 2 x 0.19 + 0.16 = 0.78 um (its strap must clear the gate stub). Islands
    # add 0.3 um of pads and 0.21 um of spacing and round up to 0.51 um pitches: dummies
    # 2550, bit 4 7650, bit 3 4080, bit 2 2550, single units 1530 nm, so the row is
    # 2 x 18360 + 3 x 1530 = 41310 nm and bit 0, the middle island, has its gate at 20655.
    trim = array(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    trim.draw(layout)
    assert trim.pitch(400) == 840 and trim.pitch(240) == 780
    assert trim.width == 41310
    bit0 = [f["x"] for f in trim.fingers if f["bit"] == 0 and f["kind"] == "bit"]
    assert bit0 == [20655]
    for bit in range(5):
        assert trim.centroid(lambda f: f["bit"] == bit and f["kind"] == "bit") == pytest.approx(20655)
        assert len([f for f in trim.fingers if f["bit"] == bit and f["kind"] == "bit"]) == 2 ** bit


def test_off_track_only_under_the_end_dummies(kit):
    # the off track holds the dummy gates alone, so it stops at the end islands and
    # never runs beside the node track along the row
    trim = array(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    trim.draw(layout)
    first, last = trim.spans[0], trim.spans[-1]
    assert first == (0, 2550) and last == (41310 - 2550, 41310)
    off = trim.plan["off"]
    boxes = sorted((box for box in trim.tracks["VSS"] if box.center().y == off), key=lambda box: box.left)
    assert len(boxes) == 2
    assert boxes[0].left >= first[0] and boxes[0].right <= first[1]
    assert boxes[1].left >= last[0] and boxes[1].right <= last[1]
    node = trim.tracks["INTP"][0]
    assert node.left < first[1] and node.right > last[0]


def test_off_island_inside_the_row_is_refused(kit):
    trim = array(kit)
    trim.islands[3] = dict(trim.islands[0])
    with pytest.raises(TrimError, match="away from both ends"):
        trim.draw(db.Layout())


# the catalogue's trim arrays are folded (tests/test_folded.py); these hold them as built here
@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("trim")
    for entry in catalog.PRIMITIVES:
        if entry["cell"] in ("trimarray_p", "trimarray_q"):
            build.build_cell(kit, entry, out)
    return out


def test_gates_where_the_intent_says(built, kit):
    layout = db.Layout()
    layout.read(str(built / "gds" / "trimarray_p.gds"))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
    gates = {(p.bbox().center().x, p.bbox().center().y) for p in (region("GatPoly") & region("Activ")).merged().each()}
    assert len(gates) == 31 + 2 + 10
    intent = json.loads((built / "intent" / "trimarray_p.json").read_text())
    declared = [(f["x_um"], f["y_um"]) for group in intent["pairs"] for f in group["fingers"]]
    declared += [(d["x_um"], d["y_um"]) for d in intent["dummies"]]
    assert {(round(x * 1000), round(y * 1000)) for x, y in declared} <= gates and len(declared) == 41


def test_layout_check_passes(built, kit):
    for name in ("trimarray_p", "trimarray_q"):
        assert check.check_cell(built / "gds" / f"{name}.gds", built / "intent" / f"{name}.json", kit) == \
            {rule: [] for rule in check.RULES}


@pytest.mark.parametrize("step, fails", [(0.005, False), (0.01, True)])
def test_centre_tolerance(copy, kit, step, fails):
    path = copy / "intent" / "trimarray_p.json"
    intent = json.loads(path.read_text())
    intent["pairs"][3]["centre_x_um"] = round(intent["pairs"][3]["centre_x_um"] + step, 4)
    path.write_text(json.dumps(intent))
    found = check.check_cell(copy / "gds" / "trimarray_p.gds", path, kit)["pairs"]
    assert bool(found) == fails
    if fails:
        assert found[0].startswith("bit3: centroid")


@pytest.mark.parametrize("options, message", [
    ({"bits": 0}, "whole number of bits"),
    ({"bits": 2.5}, "whole number of bits"),
    ({"plates": ["PLP0"]}, "5 bits need 5 plate lines"),
])
def test_bad_parameters(kit, options, message):
    with pytest.raises(TrimError, match=message):
        array(kit, **options)


@pytest.mark.parametrize("unit, message", [
    ((0.1, 0.4), "below the kit minimum of 0.150"),
    ((0.15, 0.1), "below the kit minimum of 0.130"),
    ((0.152, 0.4), "not on the 0.005 um grid"),
])
def test_bad_unit(kit, unit, message):
    with pytest.raises(TrimError, match=message):
        TrimArray(kit, "trim", unit, FINE)
