import json

import pytest

from duclay import build, sizing
from duclay.layout import LayoutError
from duclay.primitives.logic import LogicError, LogicStrip, SRLatch, TrimDrivers, fingers_for, inverter, output_stage


@pytest.mark.parametrize("total, expected", [
    (6.4, (8, 0.8)),    # 7 fingers would be 0.914 um, off the grid
    (0.4, (1, 0.4)),
    (1.5, (2, 0.75)),
    (2.0, (2, 1.0)),
    (1.1, (2, 0.55)),
])
def test_fingers(kit, total, expected):
    assert fingers_for(total, "gate", kit) == expected


def test_output_stage_gates(kit):
    gate = output_stage(kit, "OQ", "RESET", "SETB", "Q", 0.3, 1.5)
    assert gate.nmos == {"A": ("RESET", "VSS", "Q")} and gate.nmos_pattern == "A"
    assert gate.pmos == {"A": ("SETB", "VDD", "Q")} and gate.pmos_pattern == "AA" and gate.pmos_width == 0.75


def test_driver_scaled_by_its_bit(kit):
    drivers = TrimDrivers(kit, "drivers", sizing.size(kit))
    by_name = {gate.name: gate for gate in drivers.gates}
    assert by_name["DPLQ4"].nmos_pattern == "A" * 8 and by_name["DPLQ4"].nmos_width == 0.8
    assert by_name["DPLP0"].nmos_pattern == "A" and by_name["DPLP0"].nmos_width == 0.4
    # bit 4 counts the other way, so its inverter drives the Q plate and its buffer the P plate
    assert by_name["DPLQ4"].nmos["A"] == ("TRIM4", "VSS", "PLQ4")
    assert by_name["DPLP4"].nmos == {"A": ("TRIM4", "VSS", "NTRIM4"), "B": ("NTRIM4", "VSS", "PLP4")}
    assert by_name["DPLP4"].nmos_pattern == "A" + "B" * 8
    assert by_name["DPLP3"].nmos["A"] == ("TRIM3", "VSS", "PLP3")
    assert by_name["DPLQ3"].nmos["B"] == ("NTRIM3", "VSS", "PLQ3")


def test_each_plate_driven_on_its_own_side(kit):
    drivers = TrimDrivers(kit, "drivers", sizing.size(kit))
    names = [gate.name for gate in drivers.gates]
    middle = names.index(drivers.q_side[0])
    assert all("PLP" in name for name in names[:middle])
    assert all("PLQ" in name for name in names[middle:])
    # every input of a gate is a TRIM port or the gate's own first stage, never another plate
    for gate in drivers.gates:
        inputs = {device[0] for row in (gate.nmos, gate.pmos) for device in row.values()}
        assert not any(net.startswith("PL") for net in inputs), gate.name


def test_driver_netlist_matches_the_strip(kit):
    chosen = sizing.size(kit)
    text = TrimDrivers(kit, "drivers", chosen).netlist()
    assert "XIDPLP4an NTRIM4 TRIM4 VSS VSS sg13_lv_nmos w=0.8u" in text
    assert "XIDPLP4bn PLP4 NTRIM4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=16" in text
    assert "XIDPLQ0an NTRIM0 TRIM0 VSS VSS sg13_lv_nmos w=0.4u" in text
    assert "XIDPLQ4n PLQ4 TRIM4 VSS VSS" in text
    assert chosen.driver_fingers == (0.4, 0.8, 0.8, 0.8, 0.8)


def test_port_of_no_gate(kit):
    with pytest.raises(LogicError, match="belong to no gate"):
        LogicStrip(kit, "strip", [inverter(kit, "I", "A", "Y", 0.5, 1.0)], ["A", "Z"], "one inverter")


def test_repeated_gate_names(kit):
    gates = [inverter(kit, "I", "A", "Y", 0.5, 1.0), inverter(kit, "I", "Y", "Z", 0.5, 1.0)]
    with pytest.raises(LogicError, match="repeat"):
        LogicStrip(kit, "strip", gates, ["A", "Z"], "two inverters")


def test_latch_devices_and_halves(kit):
    latch = SRLatch(kit, "latch", sizing.size(kit))
    names = [gate.name for gate in latch.gates]
    # the isolating inverters meet on the axis and the right half is the mirror of the left
    assert names == ["SB", "OQB", "HQB", "IS", "IR", "HQ", "OQ", "RB"]
    assert [gate.mirror for gate in latch.gates] == [False] * 4 + [True] * 4
    by_name = {gate.name: gate for gate in latch.gates}
    assert by_name["OQB"].nmos["A"] == ("SET", "VSS", "QB") and by_name["OQB"].pmos["A"] == ("RESETB", "VDD", "QB")
    assert by_name["OQ"].nmos["A"] == ("RESET", "VSS", "Q") and by_name["OQ"].pmos["A"] == ("SETB", "VDD", "Q")
    assert by_name["HQ"].length == by_name["HQB"].length == 0.26
    assert set(latch.columns_of(by_name["IS"])) == {"OUTN", "SET", "VSS", "VDD"}


@pytest.fixture(scope="module")
def built_latch(kit):
    import klayout.db as db
    latch = SRLatch(kit, "latch", sizing.size(kit))
    latch.build(db.Layout())
    return latch


def test_latch_lines_keep_switching_nets_apart(built_latch):
    links = built_latch.links
    assert links["SET"] == links["RESET"]
    lines = sorted(set(links.values()))
    assert all(upper - lower >= 2 * 410 for lower, upper in zip(lines, lines[1:]))
    # every column of Q and QB reaches the band the two lines lie in
    for net in ("Q", "QB"):
        assert all(min(stops) < links[net] < max(stops) for _, stops in built_latch.columns[net])


def test_latch_tracks_end_at_their_vias(built_latch, kit):
    # the isolating inverter's rows are one finger wide, so no track spans the whole row
    row = {gate.name: gate for gate in built_latch.gates}["IS"].rows["nmos"]
    assert all(box.width() < row.cell_width - 2 * 105 for boxes in row.tracks.values() for box in boxes)


def test_latch_plan_that_misses_a_net_is_refused(kit, monkeypatch):
    import klayout.db as db
    latch = SRLatch(kit, "latch", sizing.size(kit))
    monkeypatch.setattr(latch, "OVER", (None, ["SETB"]))
    with pytest.raises(LayoutError, match="Metal4 plan"):
        latch.build(db.Layout())


@pytest.mark.parametrize("entry, ports", [
    ({"cell": "latch", "kind": "latch"}, SRLatch.PORTS),
    ({"cell": "drivers", "kind": "drivers"}, None),
])
def test_built_cells_label_every_port(kit, tmp_path, entry, ports):
    build.build_cell(kit, entry, tmp_path)
    report = json.loads((tmp_path / "reports" / f"{entry['cell']}.json").read_text())
    netlist = (tmp_path / "netlist" / f"{entry['cell']}.spice").read_text()
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt")).split()[2:]
    assert sorted(port["net"] for port in report["ports"]) == sorted(header)
    if ports:
        assert header == ports
