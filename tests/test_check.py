import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from duclay import build, catalog, check

sys.path.insert(0, str(Path(__file__).parent / "faults"))
from delete_dummy import delete_dummy  # noqa: E402
from float_diffusion import float_diffusion  # noqa: E402
from float_dummy import float_dummy  # noqa: E402
from open_ring import open_ring  # noqa: E402
from swap_fingers import swap_fingers  # noqa: E402


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    for entry in ({"cell": "strongarm_core", "kind": "core"},
                  {"cell": "pair", "kind": "pair", "width": 1.0, "length": 0.13, "fingers": 8},
                  {"cell": "mirror", "kind": "mirror", "width": 1.0, "length": 0.5, "reference": 2, "output": 2}):
        build.build_cell(kit, entry, out)
    return out


def results(folder, name, kit):
    return check.check_cell(folder / "gds" / f"{name}.gds", folder / "intent" / f"{name}.json", kit)


@pytest.mark.parametrize("name", ["strongarm_core", "pair", "mirror"])
def test_clean_cells_pass(built, kit, name):
    assert results(built, name, kit) == {rule: [] for rule in check.RULES}


def test_deleted_dummy(copy, kit):
    dummy = delete_dummy(copy, "strongarm_core")
    found = results(copy, "strongarm_core", kit)
    assert found["dummies"] == [f"dummy {dummy['row']}/{dummy['index']} at ({dummy['x_um']}, {dummy['y_um']}) um "
                                "is missing"]
    assert found["rings"] == [] and found["twins"] == []


@pytest.mark.parametrize("width", [5, 500])
def test_opened_ring(copy, kit, width):
    open_ring(copy, "strongarm_core", width)
    found = results(copy, "strongarm_core", kit)["rings"]
    assert len(found) == 2 and "Activ open" in found[0] and "Metal1 open" in found[1]
    assert "tail_and_pair" in found[0]


def test_swapped_fingers(copy, kit):
    swap_fingers(copy, "strongarm_core")
    found = results(copy, "strongarm_core", kit)["pairs"]
    assert any("should be A (INP; TAIL, INTP), found gate INN" in failure for failure in found)
    assert any("should be B (INN; TAIL, INTQ), found gate INP" in failure for failure in found)


def shift_gates(folder, kit, name, moves):
    """Move the gate poly of the fingers in `moves` ({(x, y) in nm: dx}) sideways."""
    path = folder / "gds" / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    poly = layout.layer(*kit.layer("GatPoly"))
    for shape in list(top.shapes(poly).each()):
        for (x, y), dx in moves.items():
            if shape.bbox().contains(db.Point(x, y)):
                shape.box = shape.bbox().moved(dx, 0)
    layout.write(str(path))


def pair_fingers(folder, name="pair"):
    intent = json.loads((folder / "intent" / f"{name}.json").read_text())
    return [(round(f["x_um"] * 1000), round(f["y_um"] * 1000), f["device"]) for f in intent["pairs"][0]["fingers"]]


@pytest.mark.parametrize("step, fails", [(5, False), (10, True)])
def test_finger_position_tolerance(copy, kit, step, fails):
    x, y, _ = next(f for f in pair_fingers(copy) if f[2] == "d")
    shift_gates(copy, kit, "pair", {(x, y): step})
    found = results(copy, "pair", kit)
    assert bool(found["dummies"]) == fails
    assert bool(found["pairs"]) == fails


@pytest.mark.parametrize("sense", [1, -1])
def test_centroids_apart_in_both_orders(copy, kit, sense):
    # every A finger 5 nm one way and every B finger 5 nm the other: each finger is still
    # within the grid of its place, but the centroids end 10 nm apart
    moves = {(x, y): sense * (5 if device == "A" else -5) for x, y, device in pair_fingers(copy) if device != "d"}
    shift_gates(copy, kit, "pair", moves)
    found = results(copy, "pair", kit)["pairs"]
    assert len(found) == 1 and "centroids" in found[0]


def test_centroids_within_the_grid(copy, kit):
    moves = {(x, y): 5 for x, y, device in pair_fingers(copy) if device == "A"}
    shift_gates(copy, kit, "pair", moves)
    assert results(copy, "pair", kit)["pairs"] == []


def test_mirror_broken_by_one_finger(copy, kit):
    intent = json.loads((copy / "intent" / "strongarm_core.json").read_text())
    pair = next(p for p in intent["pairs"] if p["name"] == "cross_coupled_n")
    finger = next(f for f in pair["fingers"] if f["device"] == "B")
    shift_gates(copy, kit, "strongarm_core", {(round(finger["x_um"] * 1000), round(finger["y_um"] * 1000)): 10})
    found = results(copy, "strongarm_core", kit)["pairs"]
    assert any("cross_coupled_n" in failure for failure in found)


def test_wrong_off_rail(copy, kit):
    path = copy / "intent" / "pair.json"
    intent = json.loads(path.read_text())
    intent["dummies"][0]["gate"] = "VDD"
    path.write_text(json.dumps(intent))
    assert "not the off rail VDD" in results(copy, "pair", kit)["dummies"][0]


def test_ring_boxes_without_a_band(copy, kit):
    path = copy / "intent" / "pair.json"
    intent = json.loads(path.read_text())
    intent["rings"][0]["inner_um"] = intent["rings"][0]["outer_um"]
    path.write_text(json.dumps(intent))
    assert "hold no band" in results(copy, "pair", kit)["rings"][0]


def test_pair_without_fingers(copy, kit):
    path = copy / "intent" / "pair.json"
    intent = json.loads(path.read_text())
    del intent["pairs"][0]["fingers"]
    path.write_text(json.dumps(intent))
    assert "lists no fingers" in results(copy, "pair", kit)["pairs"][0]


def test_other_cell_refused(copy, kit):
    with pytest.raises(check.CheckError, match="is not the intent's"):
        check.check_cell(copy / "gds" / "pair.gds", copy / "intent" / "mirror.json", kit)


def test_command_line(copy, capsys):
    assert check.main([str(copy), "pair", "mirror"]) == 0
    delete_dummy(copy, "pair")
    assert check.main([str(copy), "pair", "mirror"]) == 1
    printed = capsys.readouterr().out
    assert "FAIL pair dummies" in printed and "pass mirror" in printed
    (copy / "gds" / "mirror.gds").write_text("garbled\n")
    assert check.main([str(copy), "mirror"]) == 2


# Nets bound by the fingers

def test_labelled_net_is_never_an_unlabelled_piece(built, kit):
    layout, cell = check.read_gds(built / "gds" / "pair.gds")
    fingers = check.Fingers(layout, cell, kit)
    assert "VSS" in fingers.labelled
    assert not fingers.same("VSS", "unlabelled net 999", {})
    assert fingers.same("VSS", "VSS", {})


def test_one_unlabelled_net_stands_for_one_name(built, kit):
    layout, cell = check.read_gds(built / "gds" / "pair.gds")
    fingers = check.Fingers(layout, cell, kit)
    mapping = {}
    assert fingers.same("TAIL", "unlabelled net 7", mapping)
    assert fingers.same("TAIL", "unlabelled net 7", mapping)
    assert not fingers.same("TAIL", "unlabelled net 8", mapping)
    assert not fingers.same("INTP", "unlabelled net 7", mapping)
    assert fingers.same("INTP", "unlabelled net 8", mapping)


def test_probed_net_is_that_net_only(built, kit):
    layout, cell = check.read_gds(built / "gds" / "pair.gds")
    fingers = check.Fingers(layout, cell, kit)
    fingers.probed = {"INTP": "unlabelled net 7"}
    assert not fingers.same("INTP", "unlabelled net 8", {})
    assert fingers.same("INTP", "unlabelled net 7", {})
    assert not fingers.same("TAIL", "unlabelled net 7", {})


def test_floating_piece_is_no_declared_net(built, kit):
    layout, cell = check.read_gds(built / "gds" / "pair.gds")
    fingers = check.Fingers(layout, cell, kit)
    assert not fingers.same("TAIL", "floating net 7", {})
    assert not fingers.same("TAIL", None, {})


def test_probe_on_no_metal_fails(built, kit):
    layout, cell = check.read_gds(built / "gds" / "pair.gds")
    with pytest.raises(check.CheckError, match="no Metal3 at"):
        check.Fingers(layout, cell, kit, {"INTP": ["Metal3", -50.0, -50.0]})


# Planted cases on every catalogued cell they apply to

CELLS = {entry["cell"]: entry["kind"] for entry in catalog.PRIMITIVES} | {"strongarm": "block"}
DUMMY_KINDS = {"pair", "mirror", "xcpair", "core", "trim", "taprow", "ring", "block"}
FINGER_KINDS = {"pair", "mirror", "xcpair", "core", "trim", "block"}


def cell_copy(catalogue, folder, name):
    for sub, suffix in (("gds", "gds"), ("intent", "json")):
        (folder / sub).mkdir(parents=True, exist_ok=True)
        shutil.copy(catalogue / sub / f"{name}.{suffix}", folder / sub)
    return folder


def test_planted_cases_apply_where_the_intent_has_something_to_damage(catalogue):
    for name, kind in CELLS.items():
        intent = json.loads((catalogue / "intent" / f"{name}.json").read_text())
        assert bool(intent.get("dummies")) == (kind in DUMMY_KINDS), name
        assert any(pair.get("fingers") for pair in intent.get("pairs", [])) == (kind in FINGER_KINDS), name


@pytest.mark.parametrize("name", sorted(name for name, kind in CELLS.items() if kind in DUMMY_KINDS))
def test_floating_dummy_gate(catalogue, kit, tmp_path, name):
    folder = cell_copy(catalogue, tmp_path, name)
    dummy = float_dummy(folder, name)
    found = results(folder, name, kit)
    where = f"dummy {dummy['row']}/{dummy['index']} at ({dummy['x_um']}, {dummy['y_um']}) um"
    assert found["dummies"][0].startswith(f"{where} has its gate on floating net")
    assert found["rings"] == [] and found["twins"] == []


def test_floating_dummy_gate_on_vdd(catalogue, kit, tmp_path):
    folder = cell_copy(catalogue, tmp_path, "strongarm")
    dummy = float_dummy(folder, "strongarm", 20)
    assert dummy["gate"] == "VDD"
    found = results(folder, "strongarm", kit)["dummies"]
    assert len(found) == 1 and "not the off rail VDD" in found[0]


@pytest.mark.parametrize("name", sorted(name for name, kind in CELLS.items() if kind in FINGER_KINDS))
def test_floating_diffusion(catalogue, kit, tmp_path, name):
    folder = cell_copy(catalogue, tmp_path, name)
    finger = float_diffusion(folder, name)
    found = results(folder, name, kit)
    where = f"finger at ({finger['x_um']}, {finger['y_um']}) um should be {finger['device']}"
    assert any(where in failure and "floating net" in failure for failure in found["pairs"])
    assert found["dummies"] == [] and found["rings"] == []


# a T-shaped tap loop, as two rings standing on each other form it
T_OUTER = [[0, 0], [0, 5], [3, 5], [3, 8], [7, 8], [7, 5], [10, 5], [10, 0]]
T_INNER = [[0.3, 0.3], [0.3, 4.7], [3.3, 4.7], [3.3, 7.7], [6.7, 7.7], [6.7, 4.7], [9.7, 4.7], [9.7, 0.3]]


def t_ring(folder, kit, outer=T_OUTER, inner=T_INNER, slot=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("loop")
    to_nm = lambda points: db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in points])
    band = db.Region(to_nm(T_OUTER)) - db.Region(to_nm(T_INNER))
    if slot is not None:
        band -= db.Region(slot)
    for name in ("Activ", "Metal1"):
        top.shapes(layout.layer(*kit.layer(name))).insert(band)
    (folder / "gds").mkdir(exist_ok=True)
    (folder / "intent").mkdir(exist_ok=True)
    layout.write(str(folder / "gds" / "loop.gds"))
    ring = {"kind": "substrate", "net": "VSS", "name": "loop", "outer_um": outer, "inner_um": inner}
    (folder / "intent" / "loop.json").write_text(json.dumps({"cell": "loop", "rings": [ring]}))
    return results(folder, "loop", kit)["rings"]


def test_polygon_ring_closed(tmp_path, kit):
    assert t_ring(tmp_path, kit) == []


@pytest.mark.parametrize("slot", [db.Box(3000, 6000, 3305, 6005), db.Box(6500, 7600, 6505, 9000)])
def test_polygon_ring_opened(tmp_path, kit, slot):
    # 5 nm slots through the neck's left side and through its top
    found = t_ring(tmp_path, kit, slot=slot)
    assert len(found) == 2 and "ring loop: Activ open" in found[0] and "Metal1 open" in found[1]


def test_polygon_ring_outline_outside_its_inner_one(tmp_path, kit):
    assert "hold no band" in t_ring(tmp_path, kit, outer=T_INNER, inner=T_OUTER)[0]


@pytest.mark.parametrize("outline", [[0, 0, 10], [[0, 0], [0, 5], [3]], "T", [[0, 0], [0, 5], ["x", 1], [10, 0]]])
def test_garbled_ring_outline(tmp_path, kit, outline):
    with pytest.raises(check.CheckError, match="ring outline"):
        t_ring(tmp_path, kit, outer=outline)
