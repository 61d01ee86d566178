import json
import re

import pytest

from duclay import build, netlist, sizing


FINE = ("XCPQ", "XCQQ")


@pytest.fixture(scope="module")
def block(kit):
    return netlist.render_block("strongarm", sizing.size(kit))


def devices(text):
    """(name, drain, gate, source, body, model, multiplier) of every device line."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            multiplier = re.search(r"\bm=(\d+)", line)
            found.append((*words[:6], int(multiplier.group(1)) if multiplier else 1))
    return found


def plate_levels(text, trim, trimh, trimq=0):
    """Logic level of every net that the plate drivers set, for one TRIM code, TRIMH and TRIMQ."""
    bits = trim & 31
    levels = {f"TRIM{bit}": (bits >> bit) & 1 for bit in range(5)} | {"TRIMH": trimh, "TRIMQ": trimq, "VDD": 1, "VSS": 0}
    inverters = {}
    for name, drain, gate, source, body, model, _ in devices(text):
        if name.startswith("XID"):
            inverters.setdefault(drain, set()).add(gate)
    for _ in inverters:
        for output, inputs in inverters.items():
            (source,) = inputs
            if source in levels:
                levels[output] = 1 - levels[source]
    unset = sorted(output for output in inverters if output not in levels)
    assert not unset, f"plate lines with no driven level: {unset}"
    return levels


def units_on(text, node, levels, fine=False):
    """Whole units (or, with fine, TRIMQ elements) with the gate on the node whose plate is low."""
    return sum(multiplier for name, drain, gate, source, _, _, multiplier in devices(text)
               if gate == node and drain == source and levels[drain] == 0 and (name in FINE) == fine)


@pytest.mark.parametrize("trim", [-16, -9, -1, 0, 1, 7, 15])
def test_every_code_moves_two_units_a_step(block, trim):
    levels = plate_levels(block, trim, 0)
    on_p, on_q = units_on(block, "INTP", levels), units_on(block, "INTQ", levels)
    # offset binary u = TRIM + 16: u units on INTP and 31 - u on INTQ
    assert on_p - on_q == 2 * (trim + 16) - 31
    assert on_p + on_q == 31


def test_trimh_adds_one_unit_on_intp(block):
    assert units_on(block, "INTP", plate_levels(block, 0, 1)) == units_on(block, "INTP", plate_levels(block, 0, 0)) + 1
    assert units_on(block, "INTQ", plate_levels(block, 0, 1)) == units_on(block, "INTQ", plate_levels(block, 0, 0))


def test_trimq_turns_on_its_element_on_intp_only(block):
    assert units_on(block, "INTP", plate_levels(block, 0, 0, 0), fine=True) == 0
    assert units_on(block, "INTP", plate_levels(block, 0, 0, 1), fine=True) == 1
    assert units_on(block, "INTQ", plate_levels(block, 0, 0, 1), fine=True) == 0
    assert units_on(block, "INTP", plate_levels(block, 0, 0, 1)) == units_on(block, "INTP", plate_levels(block, 0, 0, 0))


def test_both_nodes_carry_32_units_and_the_dummies(block):
    units = [entry for entry in devices(block) if entry[0].startswith("XC") and entry[0] not in FINE]
    fine = [entry for entry in devices(block) if entry[0] in FINE]
    for node in ("INTP", "INTQ"):
        assert sum(entry[6] for entry in units if entry[2] == node) == 32
        assert sum(entry[6] for entry in fine if entry[2] == node) == 1
    dummies = [entry for entry in units if entry[0].startswith("XCD")]
    assert all(set(entry[1:5]) == {"VSS"} for entry in dummies)
    assert sum(entry[6] for entry in dummies) == 4 * sizing.Target().dummies


def test_ports_in_the_order_of_the_port_table(block):
    header = next(line for line in block.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(netlist.BLOCK_PORTS)


def test_build_writes_netlist_and_sizing_report(tmp_path):
    assert build.main([str(tmp_path), "--cell", "strongarm"]) == 0
    assert (tmp_path / "netlist/strongarm.spice").read_text().startswith("* strongarm")
    report = json.loads((tmp_path / "reports/strongarm_sizing.json").read_text())
    # the chosen sizing: 8 fingers of 0.56 um
    assert report["devices"]["pair"]["width"] == pytest.approx(4.48)
    assert "offset_sigma_mv" in report["estimates"]


def test_layout_schematic_differs_only_in_the_array_dummies(kit, block):
    chosen = sizing.size(kit)
    drawn = netlist.render_block("strongarm", chosen, trim_dummies=10)
    dummies = [entry for entry in devices(drawn) if entry[0].startswith("XCD")]
    assert [entry[6] for entry in dummies] == [10, 10]
    others = lambda text: [entry for entry in devices(text) if not entry[0].startswith("XCD")]
    assert others(drawn) == others(block)
    levels = plate_levels(drawn, 5, 1, 1)
    assert units_on(drawn, "INTP", levels) == units_on(block, "INTP", plate_levels(block, 5, 1, 1))
