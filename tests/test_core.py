import json
from dataclasses import replace

import klayout.db as db

import pytest

from duclay import build, catalog, check, sizing
from duclay.blocks.core import CoreError, StrongArmCore
from duclay.layout import LayoutError
from duclay.netlist import CORE_PORTS

WIDE = next(entry for entry in catalog.PRIMITIVES if entry["cell"] == "strongarm_core_pair20")


@pytest.fixture(scope="module")
def core(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("core")
    build.build_cell(kit, {"cell": "strongarm_core", "kind": "core"}, out)
    return out


def read(core, folder, suffix):
    path = core / folder / f"strongarm_core.{suffix}"
    return json.loads(path.read_text()) if suffix == "json" else path.read_text()


def test_ports_labelled_on_metal(core):
    report = read(core, "reports", "json")
    assert sorted(port["net"] for port in report["ports"]) == sorted(CORE_PORTS)
    assert all(port["layer"].startswith("Metal") for port in report["ports"])


def test_every_primitive_names_its_placer(core):
    report = read(core, "reports", "json")
    placers = {entry["placer"] for entry in report["primitives"]}
    assert placers <= {"klayout.db"} | {p for p in placers if p.startswith("laygo2 0.")}
    names = " ".join(entry["primitive"] for entry in report["primitives"])
    for part in ("tail", "pair_row", "xcn_half", "xcp_half", "precharge0", "substrate ring", "n-well ring"):
        assert part in names


def test_twins_are_mirror_images(core):
    intent = read(core, "intent", "json")
    axis = intent["axis_um"][0]
    kinds = {pair["name"]: pair["kind"] for pair in intent["pairs"]}
    assert kinds == {"input_pair": "common_centroid", "cross_coupled_n": "mirror", "cross_coupled_p": "mirror",
                     "tail": "mirror", "precharge_int": "mirror", "precharge_out": "mirror"}
    for pair in intent["pairs"]:
        if pair["kind"] == "mirror":
            a, b = pair["fingers_x_um"]["A"], pair["fingers_x_um"]["B"]
            assert a and len(a) == len(b)
            assert sorted(round(2 * axis - x, 4) for x in b) == a
            assert max(a) < axis < min(b)


def test_twin_nets_equal_on_the_gds(kit, core):
    failures, twins = check.check_twins(core / "gds" / "strongarm_core.gds", core / "intent" / "strongarm_core.json", kit)
    assert twins == [["INTP", "INTQ"], ["OUTN", "OUTP"]]
    assert failures == []
    assert read(core, "reports", "json")["twin_differences"] == []


def test_three_rings(core):
    rings = read(core, "intent", "json")["rings"]
    assert [(ring["name"], ring["kind"], ring["net"]) for ring in rings] == [
        ("tail_and_pair", "substrate", "VSS"), ("nmos_cross_coupled", "substrate", "VSS"),
        ("pmos_and_precharge", "nwell", "VDD")]
    # the second ring stands on the first one's top side
    assert rings[1]["outer_um"][1] == pytest.approx(rings[0]["inner_um"][3])


def test_core_in_a_block_leaves_its_substrate_rings_to_the_block(kit):
    core = StrongArmCore(kit, "core", sizing.size(kit), shared_substrate=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = core.build(layout).cell
    assert [ring["name"] for ring in core.intent()["rings"]] == ["pmos_and_precharge"]
    ring1, ring2 = core.routes["rings"]["tail_and_pair"], core.routes["rings"]["nmos_cross_coupled"]
    region = lambda name: db.Region(cell.shapes(layout.layer(*kit.layer(name))))
    # the sides next to the arrays keep their Metal1 and lose their tap
    for side in ring1["sides"][2:]:
        middle = db.Region(db.Box(side.left, ring1["inner"].bottom, side.right, ring1["inner"].top))
        assert (region("Activ") & middle).is_empty() and (region("Cont") & middle).is_empty()
        assert (middle - region("Metal1")).is_empty()
    # nothing is left between the input pair and the nmos pair
    shared = db.Region(db.Box(ring2["inner"].left, ring1["inner"].top, ring2["inner"].right, ring1["outer"].top))
    for name in ("Activ", "Metal1", "Cont"):
        assert (region(name) & shared).is_empty(), name
    # the bottom side, the corners and the nmos pair's ring keep theirs
    for box in (ring1["sides"][0], ring2["sides"][1], ring2["sides"][2], ring2["sides"][3]):
        assert (db.Region(box) - region("Activ")).is_empty()


def test_schematic_has_the_sizing_and_the_dummies(kit, core):
    chosen = sizing.size(kit)
    text = read(core, "netlist", "spice")
    assert f".subckt strongarm_core {' '.join(CORE_PORTS)}" in text
    pair = chosen.pair
    assert f"XM1 INTP INP TAIL VSS sg13_lv_nmos w={pair.width:g}u l={pair.length:g}u ng={pair.fingers}" in text
    assert "XM3 OUTN OUTP INTP VSS" in text and "XM6 OUTP OUTN VDD VDD" in text
    # the pair's end dummies share its source, TAIL; no dummy touches a net of the budget
    assert "XMD0 TAIL VSS TAIL VSS" in text
    dummies = [line.split() for line in text.splitlines() if line.startswith("XMD")]
    assert len(dummies) >= 5
    assert not [line for line in dummies if {"INTP", "INTQ", "OUTP", "OUTN"} & set(line[1:5])]


def test_precharge_devices_of_two_sizes_take_two_rows(kit):
    chosen = sizing.size(kit)
    wider = replace(chosen, precharge_out=replace(chosen.precharge_out, width=1.0, fingers=2))
    core = StrongArmCore(kit, "core", wider)
    # one finger of M9 ends on INTP, so its dummy there sits across a break; two fingers of
    # M7 (S D S) end on VDD at both ends
    assert [row.pattern for row in core.precharge] == ["dA|d", "dBBd"]
    assert [row.diffusion_nets() for row in core.precharge] == [["VDD", "VDD", "INTP", "VDD", "VDD"],
                                                                ["VDD", "VDD", "OUTN", "VDD", "VDD"]]


def test_finger_off_the_grid(kit):
    chosen = sizing.size(kit)
    odd = replace(chosen, latch_n=replace(chosen.latch_n, width=1.52, fingers=3))
    with pytest.raises(CoreError, match="off the 5 nm grid"):
        StrongArmCore(kit, "core", odd)


def test_narrow_finger(kit):
    chosen = sizing.size(kit)
    narrow = replace(chosen, latch_p=replace(chosen.latch_p, width=0.2, fingers=2))
    with pytest.raises(CoreError, match="below the kit minimum"):
        StrongArmCore(kit, "core", narrow)


# the catalogue's second core, whose input pair is wider than the tail row
@pytest.fixture(scope="module")
def wide_core(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("wide_core")
    build.build_cell(kit, WIDE, out)
    return out


def test_wide_pair_outgrows_the_tail(kit):
    chosen = sizing.size(kit, sizing.Target(**WIDE["target"]))
    core = StrongArmCore(kit, "core", chosen)
    assert chosen.pair.width == 20 and chosen.pair.fingers == 32
    assert chosen.tail.width == 8 and chosen.latch_n.width == 3
    assert core.pair.row.cell_width > core.tail.cell_width


def test_clk_reaches_every_tail_and_precharge_gate(kit, wide_core):
    layout, cell = check.read_gds(wide_core / "gds" / "strongarm_core_pair20.gds")
    fingers = check.Fingers(layout, cell, kit)
    intent = json.loads((wide_core / "intent" / "strongarm_core_pair20.json").read_text())
    gates = [finger for pair in intent["pairs"] if pair["name"] in ("tail", "precharge_int", "precharge_out")
             for finger in pair["fingers"] if finger["device"] != "d"]
    assert len(gates) == 16 + 4
    for finger in gates:
        box = fingers.gate(round(finger["x_um"] * 1000), round(finger["y_um"] * 1000))
        assert box is not None, finger
        assert fingers.nets(box)[0] == "CLK", finger


def test_wide_core_passes_the_layout_check(kit, wide_core):
    results = check.check_cell(wide_core / "gds" / "strongarm_core_pair20.gds",
                               wide_core / "intent" / "strongarm_core_pair20.json", kit)
    assert results == {rule: [] for rule in check.RULES}


def test_narrowest_latch_still_holds_the_columns(kit, tmp_path):
    # A single 0.5 um finger of M3/M4 once left the OUTN column off its half row. With a
    # dummy across a diffusion break at each end the half row d|A|d is five slots wide,
    # which holds the column; the guard stays for rows that would still be too short.
    chosen = sizing.size(kit)
    narrow = replace(chosen, latch_n=replace(chosen.latch_n, width=0.3, fingers=1),
                     latch_p=replace(chosen.latch_p, width=0.3, fingers=1))
    core = StrongArmCore(kit, "strongarm_core", narrow)
    assert core.nmos.pattern == "d|A|d" and core.pmos.pattern == "dA|d"
    build.write_cell(kit, core, "strongarm_core", tmp_path, {"cell": "strongarm_core", "kind": "core"})
    results = check.check_cell(tmp_path / "gds" / "strongarm_core.gds", tmp_path / "intent" / "strongarm_core.json", kit)
    assert results == {rule: [] for rule in check.RULES}


def test_clk_is_one_spine_on_the_axis(kit, core):
    layout, cell = check.read_gds(core / "gds" / "strongarm_core.gds")
    report = json.loads((core / "reports" / "strongarm_core.json").read_text())
    axis = round(json.loads((core / "intent" / "strongarm_core.json").read_text())["axis_um"][0] * 1000)
    metal3 = layout.layer(*kit.layer("Metal3"))
    clk = [port for port in report["ports"] if port["net"] == "CLK"]
    assert clk
    # every Metal3 shape that crosses the tail's and the precharge rows' CLK tracks is the spine
    spine = [shape.bbox() for shape in cell.each_shape(metal3) if shape.bbox().left < axis < shape.bbox().right]
    assert len(spine) == 1 and spine[0].center().x == axis
    assert spine[0].height() > 15000


def test_outputs_keep_a_column_from_the_integrating_nodes(kit):
    core = StrongArmCore(kit, "strongarm_core", sizing.size(kit))
    layout = db.Layout()
    layout.dbu = 0.001
    core.build(layout)
    pitch = core.assembly.grids.metal["Metal3"].pitch
    assert core.routes["INTP"][0] - core.routes["OUTN"][0] == 2 * pitch
