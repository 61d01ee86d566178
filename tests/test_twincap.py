import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from duclay import kit as kitdata
from duclay import sizing, twincap

CASES = "tests/cases/twincap"
WIRING = Path("tests/cases/wiring").resolve()


def test_hand_calculation():
    # DA: 1.5 fF to VSS and 0.25 fF to DB; the 9 fF between two of its own pieces is
    # inside the net. DB: 0.25 fF to DA, 1.5 fF and 0.2 fF to VSS.
    totals = twincap.capacitances(f"{CASES}/netlists/pair.spice")
    assert totals["DA"] == pytest.approx(1.75)
    assert totals["DB"] == pytest.approx(1.95)
    (row,) = twincap.report(f"{CASES}/netlists/pair.spice", [["DA", "DB"]])
    assert row[4] == pytest.approx(100 * 0.2 / 1.95)


def test_both_orders():
    one = twincap.report(f"{CASES}/netlists/pair.spice", [["DA", "DB"]])[0]
    other = twincap.report(f"{CASES}/netlists/pair.spice", [["DB", "DA"]])[0]
    assert one[4] == pytest.approx(other[4])


def test_command_line(capsys):
    assert twincap.main([f"{CASES}/netlists", f"{CASES}/intent"]) == 0
    assert "| pair | DA / DB | 1.750 / 1.950 | 10.3 % |" in capsys.readouterr().out


def test_missing_extraction(tmp_path, capsys):
    assert twincap.main([str(tmp_path), f"{CASES}/intent"]) == 2
    assert "no folder holds its extracted netlist" in capsys.readouterr().err


def test_netlist_found_in_a_later_folder(tmp_path, capsys):
    assert twincap.main([str(tmp_path), f"{CASES}/netlists", f"{CASES}/intent"]) == 0
    assert "| pair | DA / DB | 1.750 / 1.950 | 10.3 % |" in capsys.readouterr().out


def test_missing_netlist_folder(tmp_path, capsys):
    assert twincap.main([str(tmp_path / "absent"), f"{CASES}/netlists", f"{CASES}/intent"]) == 2
    assert "no netlist folder" in capsys.readouterr().err


def test_garbled_value(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("Cw0 DA__x VSS 1.5q\n")
    with pytest.raises(twincap.TwinCapError, match="cannot read the value"):
        twincap.capacitances(path)


def test_short_capacitor_line(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("Cw0 DA__x\n")
    with pytest.raises(twincap.TwinCapError, match="cannot read capacitor line"):
        twincap.capacitances(path)


def test_net_without_capacitance():
    with pytest.raises(twincap.TwinCapError, match="no capacitance on OUTP"):
        twincap.report(f"{CASES}/netlists/pair.spice", [["DA", "OUTP"]])


def test_netlist_without_capacitors(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair DA DB\n.ends\n")
    with pytest.raises(twincap.TwinCapError, match="no capacitor"):
        twincap.capacitances(path)


def test_unlabelled_nets_in_lower_case(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("Cw0 intp__a_1_2n1 VSS 1f\nCw1 intq VSS 1.1f\nCw2 INTP__label0xn1 intq__a_3 0.5f\n")
    (row,) = twincap.report(path, [["INTP", "INTQ"]])
    assert row[2:4] == (pytest.approx(1.5), pytest.approx(1.6))


# Capacitance budget

def test_shares_come_from_the_targets():
    target = sizing.Target()
    assert twincap.shares() == {"INTP": target.wiring_node_ff, "INTQ": target.wiring_node_ff,
                                "OUTP": target.wiring_output_ff, "OUTN": target.wiring_output_ff,
                                "CLK": target.wiring_clock_ff}


def test_just_over_and_just_under(capsys):
    (over,) = twincap.budget(f"{CASES}/netlists/trimarray_p.spice", ["INTP"])
    (under,) = twincap.budget(f"{CASES}/netlists/trimarray_q.spice", ["INTQ"])
    assert over[1] == pytest.approx(4.001) and over[4]
    assert under[1] == pytest.approx(3.999) and not under[4]

    assert twincap.main([f"{CASES}/netlists", f"{CASES}/intent"]) == 0
    out = capsys.readouterr().out
    assert "| trimarray_p | INTP | 4.001 | 4.000 | -0.001 | over |" in out
    assert "| trimarray_q | INTQ | 3.999 | 4.000 | 0.001 |  |" in out
    assert "trimarray_p: over the share on INTP\n" in out
    assert "trimarray_q: no net over its share\n" in out


def test_only_the_nets_a_cell_carries(capsys):
    assert twincap.main([f"{CASES}/netlists", f"{CASES}/intent"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| trimarray_p |")]
    assert rows == ["| trimarray_p | INTP | 4.001 | 4.000 | -0.001 | over |"]


def test_two_nets_over_in_both_orders(capsys):
    assert twincap.main([f"{CASES}/netlists", f"{CASES}/intent"]) == 0
    first = capsys.readouterr().out
    assert twincap.main([f"{CASES}/reordered", f"{CASES}/netlists", f"{CASES}/intent"]) == 0
    second = capsys.readouterr().out
    for out in (first, second):
        assert "| strongarm_core | OUTN | 2.600 | 2.500 | -0.100 | over |" in out
        assert "| strongarm_core | CLK | 5.200 | 5.000 | -0.200 | over |" in out
        assert "strongarm_core: over the share on OUTN, CLK\n" in out
        assert "strongarm: no net over its share\n" in out


def test_missing_budget_netlist(tmp_path, capsys):
    shutil.copytree(f"{CASES}/netlists", tmp_path, dirs_exist_ok=True)
    (tmp_path / "trimarray_q.spice").unlink()
    assert twincap.main([str(tmp_path), f"{CASES}/intent"]) == 2
    assert "trimarray_q is held to the capacitance budget, but no folder holds" in capsys.readouterr().err


def test_garbled_budget_netlist(capsys):
    assert twincap.main([f"{CASES}/garbled", f"{CASES}/netlists", f"{CASES}/intent"]) == 2
    assert "trimarray_q.spice:3: cannot read the value '3,999f'" in capsys.readouterr().err


def test_budget_net_missing(capsys):
    assert twincap.main([f"{CASES}/missing", f"{CASES}/netlists", f"{CASES}/intent"]) == 2
    assert "no capacitance on OUTN, which the cell must carry" in capsys.readouterr().err


# One wire against the kit's Metal2 capacitance

def metal2_capacitance(path):
    """Nominal area (aF/um2) and perimeter (aF/um) capacitance of Metal2 to substrate."""
    found = {}
    nominal = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            nominal = fields[1:] == ["()"]
        elif nominal and fields[:3] in (["defaultareacap", "allm2", "metal2"],
                                        ["defaultperimeter", "allm2", "metal2"]) and len(fields) == 4:
            found.setdefault(fields[0], float(fields[3]))
    assert set(found) == {"defaultareacap", "defaultperimeter"}, f"{path}: no nominal Metal2 capacitance"
    return found["defaultareacap"], found["defaultperimeter"]


def test_wire_against_the_kit(kit, tmp_path):
    length, width = 50.0, 0.2
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("wire")
    cell.shapes(layout.layer(*kit.layer("Metal2"))).insert(db.DBox(0, 0, length, width))
    for x in (0.1, length - 0.1):
        cell.shapes(layout.layer(*kit.layer("Metal2", "pin"))).insert(db.DBox(x - 0.1, 0, x + 0.1, width))
        cell.shapes(layout.layer(*kit.layer("Metal2", "label"))).insert(db.DText("W", x, width / 2))
    layout.write(str(tmp_path / "wire.gds"))

    magic = shutil.which("magic")
    assert magic, "Magic is not on the PATH"
    magicrc = kitdata.pdk_root() / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(WIRING / "extract.tcl")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "SCRIPT FINISHED" in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    extracted = twincap.capacitances(tmp_path / "wire.spice")["W"]

    # Magic puts the fringe on every edge of the outline, the ends included
    area, perimeter = metal2_capacitance(magicrc.parent / "ihp-sg13g2-extract.tech")
    estimate = (area * length * width + perimeter * 2 * (length + width)) / 1000
    assert estimate == pytest.approx(3.676, abs=0.001)
    assert extracted == pytest.approx(estimate, rel=0.02)
