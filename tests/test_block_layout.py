import json
from dataclasses import replace

import klayout.db as db
import pytest

from duclay import build, check, lef, netlist, sizing
from duclay.blocks.strongarm import StrongArmBlock


@pytest.fixture(scope="module")
def block(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    assert build.main([str(out), "--cell", "strongarm"]) == 0
    return out


def test_ports_labelled_in_the_top_cell(block):
    report = json.loads((block / "reports" / "strongarm.json").read_text())
    assert sorted(port["net"] for port in report["ports"]) == sorted(netlist.BLOCK_PORTS)
    layout = db.Layout()
    layout.read(str(block / "gds" / "strongarm.gds"))
    for cell in layout.each_cell():
        if cell.name != "strongarm":
            texts = [s for layer in layout.layer_indexes() for s in cell.shapes(layer).each() if s.is_text()]
            assert not texts, f"{cell.name} still holds labels"


def test_layout_check_passes(block, kit):
    results = check.check_cell(block / "gds" / "strongarm.gds", block / "intent" / "strongarm.json", kit)
    assert results == {rule: [] for rule in check.RULES}
    intent = json.loads((block / "intent" / "strongarm.json").read_text())
    names = {pair["name"] for pair in intent["pairs"]}
    assert {"input_pair", "cross_coupled_n", "trim_p_bit4", "trim_q_bit4"} <= names


def test_trim_arrays_mirrored(block):
    intent = json.loads((block / "intent" / "strongarm.json").read_text())
    axis = intent["axis_um"][0]
    pairs = {pair["name"]: pair for pair in intent["pairs"]}
    for bit in range(5):
        p = sorted(f["x_um"] for f in pairs[f"trim_p_bit{bit}"]["fingers"])
        q = sorted(round(2 * axis - f["x_um"], 4) for f in pairs[f"trim_q_bit{bit}"]["fingers"])
        assert p == q and len(p) == 2 ** bit
        assert pairs[f"trim_q_bit{bit}"]["nets"]["A"] == ["INTQ", f"PLQ{bit}", f"PLQ{bit}"]


def test_layout_schematic_lists_the_core_dummies(block):
    text = (block / "netlist" / "strongarm_layout.spice").read_text()
    assert ".subckt strongarm CLK INP INN Q QB" in text
    assert "* dummy fingers of the layout rows, gates on the off rail" in text
    assert "XMD0 TAIL VSS TAIL VSS" in text
    # no row dummy shares diffusion with a net of the budget
    dummies = [line.split() for line in text.splitlines() if line.startswith("XMD")]
    assert dummies and not [line for line in dummies if {"INTP", "INTQ", "OUTP", "OUTN"} & set(line[1:5])]
    # the benches' schematic stays without them (design review finding A4)
    assert "XMD0" not in (block / "netlist" / "strongarm.spice").read_text()


def test_layout_schematic_has_the_dummy_units_of_each_drawn_array(block):
    intent = json.loads((block / "intent" / "strongarm.json").read_text())
    drawn = {side: sum(1 for d in intent["dummies"] if d["row"].startswith(f"trim_{side}_")) for side in "pq"}
    assert drawn == {"p": 10, "q": 10}
    layout_text = (block / "netlist" / "strongarm_layout.spice").read_text()
    bench_text = (block / "netlist" / "strongarm.spice").read_text()
    for side in "PQ":
        line = next(line for line in layout_text.splitlines() if line.startswith(f"XCD{side} "))
        assert line.split()[1:5] == ["VSS"] * 4 and line.endswith(f"m={drawn[side.lower()]}")
        # the benches keep the dummy count of the sizing
        line = next(line for line in bench_text.splitlines() if line.startswith(f"XCD{side} "))
        assert line.endswith(f"m={2 * sizing.Target().dummies}")


def test_one_substrate_ring_around_core_and_arrays(block, kit):
    intent = json.loads((block / "intent" / "strongarm.json").read_text())
    rings = {ring.get("name"): ring for ring in intent["rings"]}
    assert sorted(rings) == ["pmos_and_precharge", "substrate"]
    outer = [tuple(point) for point in rings["substrate"]["outer_um"]]
    # a T: the wide part holds the tail, the input pair and both arrays, the narrow one the nmos pair
    assert len(outer) == 8
    axis = intent["axis_um"][0]
    assert sorted(round(2 * axis - x, 4) for x, _ in outer) == sorted(x for x, _ in outer)

    # inside the loop no tap is left, so the core's and the arrays' own rings are gone
    layout, top = check.read_gds(block / "gds" / "strongarm.gds")
    assert tap_inside(kit, layout, top, rings["substrate"]).is_empty()

    # a tap bar put back where the core's first ring had its left side is found
    x_bar = round(min(x for x, _ in rings["substrate"]["inner_um"]) * 1000) + 12900
    bottom = round(min(y for _, y in rings["substrate"]["inner_um"]) * 1000)
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(db.Box(x_bar, bottom + 200, x_bar + 300, bottom + 12000))
    top.shapes(layout.layer(*kit.layer("pSD"))).insert(db.Box(x_bar - 30, bottom + 170, x_bar + 330, bottom + 12030))
    assert not tap_inside(kit, layout, top, rings["substrate"]).is_empty()


def tap_inside(kit, layout, top, ring):
    """p+ tap inside a ring's inner outline, away from the gates of the devices it holds."""
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
    tap = region("Activ")
    inner = db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in ring["inner_um"]])
    devices = region("GatPoly") & tap
    return (tap & db.Region(inner)) - devices.sized(1000) & region("pSD")


def test_plate_lines_and_latch_inputs_stay_on_their_side(kit):
    block = StrongArmBlock(kit, "strongarm", sizing.size(kit))
    layout = db.Layout()
    layout.dbu = 0.001
    block.build(layout)
    axis = block.axis
    for key, left in (("trim_p", True), ("trim_q", False)):
        for net, (x_out, x_array, _) in block.channel[key].items():
            xs = [x_array] + ([x_out] if x_out is not None else [])
            assert all((x < axis) == left for x in xs), (net, xs)
    # the isolating inverters meet on the axis
    names = [gate.name for gate in block.latch.gates]
    assert names[names.index("IS"):names.index("IR") + 1] == ["IS", "IR"]
    assert names.index("IS") == len(names) // 2 - 1
    x_latch, _ = block.placed["latch"]
    (x_set, _), = block.latch.columns["OUTN"]
    (x_reset, _), = block.latch.columns["OUTP"]
    assert x_latch + x_set < axis < x_latch + x_reset
    assert x_latch + x_set + x_latch + x_reset == 2 * axis


def test_lef_pins_and_size(block):
    text = (block / "lef" / "strongarm.lef").read_text()
    report = json.loads((block / "reports" / "strongarm.json").read_text())
    right, top = report["bbox_um"][2], report["bbox_um"][3]
    assert f"SIZE {right:.3f} BY {top:.3f} ;" in text
    for port in netlist.BLOCK_PORTS:
        assert f"  PIN {port}\n" in text
    assert "DIRECTION OUTPUT" in text.split("PIN Q\n")[1].split("END Q")[0]
    assert "USE GROUND" in text.split("PIN VSS\n")[1]
    clk = next(p for p in report["ports"] if p["net"] == "CLK")
    box = " ".join(f"{v / 1000:.3f}" for v in clk["box"])
    assert f"RECT {box} ;" in text


def test_lef_refuses_a_port_without_a_pin(block, kit, tmp_path):
    with pytest.raises(lef.LefError, match=r"ports \['SCAN'\] have no labelled pin"):
        lef.write(block / "gds" / "strongarm.gds", tmp_path / "x.lef", ["CLK", "SCAN"], kit)


def test_lef_refuses_a_layout_left_of_its_origin(kit, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("moved")
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(-100, 0, 500, 500))
    layout.write(str(tmp_path / "moved.gds"))
    with pytest.raises(lef.LefError, match="left of its origin"):
        lef.write(tmp_path / "moved.gds", tmp_path / "moved.lef", [], kit)


def test_lef_command_line(block, tmp_path, capsys):
    assert lef.main([str(block / "gds" / "strongarm.gds"), str(tmp_path / "a.lef"), "CLK"]) == 0
    assert lef.main([str(tmp_path / "none.gds"), str(tmp_path / "b.lef"), "CLK"]) == 2
    assert "no such GDS" in capsys.readouterr().err


def test_core_wider_than_the_latch_keeps_vss_in_metal(kit, tmp_path):
    chosen = sizing.size(kit)
    wide = replace(chosen, pair=replace(chosen.pair, width=32.0, fingers=32))
    block = StrongArmBlock(kit, "strongarm", wide)
    build.write_cell(kit, block, "strongarm", tmp_path, {"cell": "strongarm", "kind": "block"})
    gds, intent = tmp_path / "gds" / "strongarm.gds", tmp_path / "intent" / "strongarm.json"
    assert check.check_cell(gds, intent, kit) == {rule: [] for rule in check.RULES}

    # the core's rings and its clocked gates reach the block's ports through metal alone
    layout, top = check.read_gds(gds)
    fingers = check.Fingers(layout, top, kit)
    x_core, y_core = block.placed["core"]
    side = block.core.rings[0][1]["sides"][2].moved(x_core, y_core).center()
    assert fingers.l2n.probe_net(fingers.l2n.layer_by_name("Metal1"), side).name == "VSS"
    pairs = json.loads(intent.read_text())["pairs"]
    clocked = [finger for pair in pairs if pair["name"] in ("tail", "precharge_int", "precharge_out")
               for finger in pair["fingers"] if finger["device"] != "d"]
    for finger in clocked:
        box = fingers.gate(round(finger["x_um"] * 1000), round(finger["y_um"] * 1000))
        assert fingers.nets(box)[0] == "CLK", finger
