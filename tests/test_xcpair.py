import json
import math

import klayout.db as db
import pytest

from duclay import build, check
from duclay.primitives.xcpair import CrossCoupledError, CrossCoupledPair


def built(kit, tmp_path, device="nmos", width=0.75, length=0.13, fingers=2):
    entry = {"cell": "xc", "kind": "xcpair", "device": device, "width": width, "length": length, "fingers": fingers}
    build.build_cell(kit, entry, tmp_path)
    return tmp_path


def gate_centres(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
    gates = region("GatPoly") & region("Activ")
    return sorted(box.bbox().center().x for box in gates.each())


def test_mirror_relation_matches_hand_calculation(kit, tmp_path):
    # The nmos sources are not a rail, so each dummy sits across a diffusion break: the half
    # row d|AA|d of 0.75 um fingers spans 6 slots of 510 nm plus 150 nm of diffusion at each
    # end (3360 nm), padded to 7 placement pitches (3570 nm). Its first diffusion centre is at
    # 105 + 150 = 255 nm and slot i sits 190 + 65 nm to the right of diffusion i, so at
    # 510 (i + 1); the breaks at 1020 and 2550 hold no gate. The axis is the half row's right
    # edge, x = 3570.
    pair = CrossCoupledPair(kit, "xc", "nmos", 0.75, 0.13, 2)
    assert pair.pattern == "d|AA|d"
    layout = db.Layout()
    layout.dbu = 0.001
    pair.build(layout)
    assert pair.axis_x == 3570
    positions = pair.finger_positions()
    xs = lambda device: sorted(p["x"] for p in positions if p["device"] == device)
    assert xs("A") == [1530, 2040]
    assert xs("B") == [2 * 3570 - 2040, 2 * 3570 - 1530] == [5100, 5610]
    assert xs("d") == [510, 3060, 4080, 6630]

    out = built(kit, tmp_path)
    assert gate_centres(out / "gds" / "xc.gds", kit) == [510, 1530, 2040, 3060, 4080, 5100, 5610, 6630]
    intent = json.loads((out / "intent" / "xc.json").read_text())
    entry = intent["pairs"][0]
    assert entry["kind"] == "mirror"
    assert entry["fingers_x_um"] == {"A": [1.53, 2.04], "B": [5.1, 5.61]}
    assert len(intent["dummies"]) == 4


def test_dummies_share_no_net_of_the_pair(kit):
    # nmos: the dummies' diffusion is its own and tied to VSS; pmos: the sources are VDD in
    # the core, so the dummies share them and need no break
    nmos = CrossCoupledPair(kit, "xc", "nmos", 0.75, 0.13, 2)
    assert nmos.row.diffusion_nets() == ["VSS", "VSS", "S", "D", "S", "VSS", "VSS"]
    assert [(d["drain"], d["gate"], d["source"]) for d in nmos.devices() if d["name"].startswith("dummy")] == [
        ("VSS", "VSS", "VSS"), ("VSS", "VSS", "VSS")]
    pmos = CrossCoupledPair(kit, "xc", "pmos", 0.75, 0.13, 2)
    assert pmos.pattern == "dAAd" and pmos.row.diffusion_nets() == ["S", "S", "D", "S", "S"]
    odd = CrossCoupledPair(kit, "xc", "pmos", 0.75, 0.13, 1)
    assert odd.pattern == "dA|d"
    assert CrossCoupledPair(kit, "xc", "pmos", 0.75, 0.13, 2, source_on_rail=False).pattern == "d|AA|d"


def test_schematic_crosses_the_gates(kit, tmp_path):
    out = built(kit, tmp_path, device="pmos")
    lines = (out / "netlist" / "xc.spice").read_text().splitlines()
    assert ".subckt xc DA DB SA SB VDD" in lines
    assert "XMA DA DB SA VDD sg13_lv_pmos w=1.5u l=0.13u ng=2" in lines
    assert "XMB DB DA SB VDD sg13_lv_pmos w=1.5u l=0.13u ng=2" in lines


def twin_geometry(gds, kit):
    layout, top = check.read_gds(gds)
    return check.net_geometry(layout, top, kit)


def test_twin_wires_equal_per_layer(kit, tmp_path):
    out = built(kit, tmp_path)
    geometry = twin_geometry(out / "gds" / "xc.gds", kit)
    assert check.twin_differences(geometry, [["DA", "DB"], ["SA", "SB"]]) == []
    # each cross wire: two Metal3 columns, one Metal4 crossing, two Via2 and two Via3 of its own
    assert geometry["DA"]["Via3"] == geometry["DB"]["Via3"] == 2
    assert geometry["DA"]["Via2"] == geometry["DB"]["Via2"] == 2
    # DA crosses from the drain column 1025 nm left of the axis to the gate column 615 nm
    # right of it, and each end reaches 145 nm past its via (95 nm half via, 50 nm end cap)
    assert geometry["DA"]["Metal4"] == pytest.approx(1025 + 615 + 2 * 145, abs=0.5)
    assert geometry["DB"]["Metal4"] == pytest.approx(geometry["DA"]["Metal4"], abs=0.5)


def lengthen_crossing(gds, kit, nanometres, target):
    """Extend the lower Metal4 crossing (DA's) at its right end and write the result."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal4 = layout.layer(*kit.layer("Metal4"))
    pieces = sorted(db.Region(top.begin_shapes_rec(metal4)).merged().each(), key=lambda p: p.bbox().bottom)
    box = pieces[0].bbox()
    middle = box.center().y
    top.shapes(metal4).insert(db.Box(box.right, middle - 100, box.right + nanometres, middle + 100))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("nanometres, fails", [(5, False), (10, True)])
def test_twin_tolerance(kit, tmp_path, nanometres, fails):
    out = built(kit, tmp_path)
    damaged = lengthen_crossing(out / "gds" / "xc.gds", kit, nanometres, tmp_path / "damaged.gds")
    geometry = twin_geometry(damaged, kit)
    for order in (["DA", "DB"], ["DB", "DA"]):
        failures = check.twin_differences(geometry, [order])
        assert bool(failures) == fails
        if fails:
            assert "Metal4" in failures[0] and "10.0 nm apart" in failures[0]


def test_twin_via_count(kit, tmp_path):
    geometry = {"DA": {"Metal3": 1000.0, "Via2": 3}, "DB": {"Metal3": 1000.0, "Via2": 2}}
    for order in (["DA", "DB"], ["DB", "DA"]):
        assert "Via2" in check.twin_differences(geometry, [order])[0]


def test_twin_net_without_label(kit):
    assert "no labelled net OUTQ" in check.twin_differences({"DA": {}}, [["DA", "OUTQ"]])[0]


def test_missing_and_garbled_inputs(kit, tmp_path):
    with pytest.raises(check.CheckError, match="no such GDS"):
        check.read_gds(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(check.CheckError, match="cannot read the GDS"):
        check.read_gds(garbled)
    with pytest.raises(check.CheckError, match="no such intent"):
        check.read_intent(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ cell: ")
    with pytest.raises(check.CheckError, match="cannot read the intent"):
        check.read_intent(bad)
    out = built(kit, tmp_path)
    assert check.main([str(out), "xc"]) == 0
    assert check.main([str(out), "nocell"]) == 2


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 0.75, 0.13, 2), "is not one of"),
    (("nmos", 0.75, 0.13, 0), "whole number of at least 1"),
    (("nmos", 0.75, 0.13, 1.5), "whole number of at least 1"),
    (("nmos", 0.75, 0.13, -2), "whole number of at least 1"),
    (("nmos", 0.75, 0.13, "2"), r"^xc: fingers per device must be a whole number of at least 1, not '2'$"),
    (("nmos", 0.75, 0.13, math.nan), "^xc: fingers per device must be a whole number of at least 1, not nan$"),
    (("nmos", 0.75, 0.13, math.inf), "^xc: fingers per device must be a whole number of at least 1, not inf$"),
    (("nmos", 0.75, 0.13, True), "^xc: fingers per device must be a whole number of at least 1, not True$"),
    (("nmos", "0.75", 0.13, 2), "^xc: finger width must be a finite number of um, not '0.75'$"),
    (("nmos", math.nan, 0.13, 2), "^xc: finger width must be a finite number of um, not nan$"),
    (("pmos", 0.75, math.inf, 2), "^xc: gate length must be a finite number of um, not inf$"),
    (("nmos", 0.1, 0.13, 2), "below the kit minimum"),
    (("pmos", 0.75, 0.1, 2), "below the kit minimum"),
])
def test_bad_parameters(kit, arguments, message):
    with pytest.raises(CrossCoupledError, match=message):
        CrossCoupledPair(kit, "xc", *arguments)


def test_no_dummies_refused(kit):
    with pytest.raises(CrossCoupledError, match="at least one dummy"):
        CrossCoupledPair(kit, "xc", "nmos", 0.75, 0.13, 2, end_dummies=0)


def test_width_off_the_grid(kit):
    with pytest.raises(CrossCoupledError, match="not on the 0.005 um grid"):
        CrossCoupledPair(kit, "xc", "nmos", 0.752, 0.13, 2)
