import math
import re
from fractions import Fraction

import numpy as np
import pytest

from duclay.kit import Kit, KitError
from conftest import kit_file


def test_layers_and_rules(kit):
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("GatPoly") == (5, 0)
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal1", "label") == (8, 25)
    assert kit.layer("Via1") == (19, 0)
    assert kit.rule("Gat_a") == pytest.approx(0.13)
    assert kit.nm("Cnt_a") == 160
    assert kit.device("nmos") == "sg13_lv_nmos"


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_unknown_rule_and_layer(kit):
    with pytest.raises(KitError, match="no rule"):
        kit.rule("Gat_zz")
    with pytest.raises(KitError, match="no layer"):
        kit.layer("Metal9")


def test_off_grid_length(kit):
    assert kit.to_nm(0.13) == 130
    with pytest.raises(KitError, match="not on the"):
        kit.to_nm(0.1302, "finger width")


@pytest.mark.parametrize("value", ["0.13", math.nan, math.inf, -math.inf, True, None, [0.13]])
def test_length_that_is_no_number(kit, value):
    with pytest.raises(KitError, match=f"^gate length must be a finite number of um, not {re.escape(repr(value))}$"):
        kit.to_nm(value, "gate length")


def test_numbers_of_other_types(kit):
    assert kit.to_nm(np.float64(0.13)) == kit.to_nm(Fraction(13, 100)) == 130
    assert kit.to_nm(np.int64(2)) == kit.to_nm(2) == 2000


def test_length_too_large_to_draw(kit):
    with pytest.raises(KitError, match="finger width 1e\\+308 um is too large to draw"):
        kit.to_nm(1e308, "finger width")


def test_copy_reads_like_the_kit(kit_copy):
    assert Kit("ihp-sg13g2", root=kit_copy).layer("Metal2") == (10, 0)


def test_missing_map(kit_copy):
    kit_file(kit_copy, "map").unlink()
    with pytest.raises(KitError, match="sg13g2.map is missing"):
        Kit("ihp-sg13g2", root=kit_copy)


def test_garbled_map_line(kit_copy):
    path = kit_file(kit_copy, "map")
    path.write_text(path.read_text() + "Metal6 NET,PIN eight 0\n")
    with pytest.raises(KitError, match="cannot read layer map line"):
        Kit("ihp-sg13g2", root=kit_copy)


def test_map_without_a_metal(kit_copy):
    path = kit_file(kit_copy, "map")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("Metal3 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError, match="Metal3"):
        Kit("ihp-sg13g2", root=kit_copy)


def test_garbled_layer_properties(kit_copy):
    kit_file(kit_copy, "layer_properties").write_text("<layer-properties>\n")
    with pytest.raises(KitError, match="no layer entries"):
        Kit("ihp-sg13g2", root=kit_copy)


def test_garbled_rule_table(kit_copy):
    kit_file(kit_copy, "rules").write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(KitError, match="cannot read the rule table"):
        Kit("ihp-sg13g2", root=kit_copy)


def test_rule_that_is_no_number(kit_copy):
    path = kit_file(kit_copy, "rules")
    path.write_text(path.read_text().replace('"Gat_a": 0.13', '"Gat_a": "0.13u"'))
    with pytest.raises(KitError, match="Gat_a is not a number"):
        Kit("ihp-sg13g2", root=kit_copy).rule("Gat_a")
