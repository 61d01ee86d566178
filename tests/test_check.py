import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from duclay import build, check

sys.path.insert(0, str(Path(__file__).parent / "faults"))
from delete_dummy import delete_dummy  # noqa: E402
from open_ring import open_ring  # noqa: E402
from swap_fingers import swap_fingers  # noqa: E402


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    for entry in ({"cell": "strongarm_core", "kind": "core"},
                  {"cell": "pair", "kind": "pair", "width": 1.0, "length": 0.13, "fingers": 4},
                  {"cell": "mirror", "kind": "mirror", "width": 1.0, "length": 0.5, "reference": 2, "output": 2}):
        build.build_cell(kit, entry, out)
    return out


@pytest.fixture
def copy(built, tmp_path):
    for folder in ("gds", "intent"):
        shutil.copytree(built / folder, tmp_path / folder)
    return tmp_path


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
