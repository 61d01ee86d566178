import pytest

from duclay import twincap

CASES = "tests/cases/twincap"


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
