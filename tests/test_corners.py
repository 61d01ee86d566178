import importlib.util
from pathlib import Path

import pytest

from duclay.corners import CornerError, read_corners

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_cold", "fs_cold")

CORNER = """
[[corner]]
name = "{name}"
process = "tt"
vdd = {vdd}
temp = 27
params = {{vcm = 0.7}}
"""


def write(tmp_path, *corners, kit='kit = "ihp-sg13g2"\n'):
    path = tmp_path / "corners.toml"
    path.write_text(kit + "".join(corners))
    return path


# Real file

def test_locked_corners():
    kit, corners = read_corners()
    assert kit == "ihp-sg13g2"
    assert tuple(corners) == NAMES
    assert {corner["vcm"] for corner in corners.values()} == {0.7}
    assert corners["ss_cold"] == {"process": "ss", "vdd": 1.08, "temp": -40.0, "vcm": 0.7}


# Broken files

def test_missing_file_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read the corners file .*missing.toml"):
        read_corners(tmp_path / "missing.toml")


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, "[[corner]\nname = tt\n")
    with pytest.raises(CornerError, match="corners.toml is not TOML"):
        read_corners(path)


def test_file_without_corners_fails(tmp_path):
    with pytest.raises(CornerError, match=r"corners.toml: no list of named corners"):
        read_corners(write(tmp_path))


def test_corner_without_vdd_fails(tmp_path):
    path = write(tmp_path, CORNER.format(name="tt", vdd=1.2), CORNER.format(name="ss_hot", vdd=1.08).replace("vdd = 1.08\n", ""))
    with pytest.raises(CornerError, match="corner ss_hot has no vdd"):
        read_corners(path)


@pytest.mark.parametrize("vdd, shown", [('"1.2"', "'1.2'"), ("nan", "nan"), ("true", "True")])
def test_vdd_not_a_number_fails(tmp_path, vdd, shown):
    with pytest.raises(CornerError, match=f"corner tt vdd is {shown}, not a finite number"):
        read_corners(write(tmp_path, CORNER.format(name="tt", vdd=vdd)))


def test_repeated_or_empty_name_fails(tmp_path):
    with pytest.raises(CornerError, match="corner name tt is repeated"):
        read_corners(write(tmp_path, CORNER.format(name="tt", vdd=1.2), CORNER.format(name="tt", vdd=1.08)))
    with pytest.raises(CornerError, match="corner 1 has an empty name"):
        read_corners(write(tmp_path, CORNER.format(name="", vdd=1.2)))


# Trim closure study

def test_closure_takes_the_signoff_corners_and_limits():
    spec = importlib.util.spec_from_file_location("closure", ROOT / "benches/study/closure.py")
    closure = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(closure)
    assert closure.CORNERS == NAMES
    assert closure.SUPPLY["tt"] == 1.2 and closure.SUPPLY["ff_hot"] == 1.32
    assert closure.LIMITS == {"range": 40.0, "decision": 500.0, "energy": 200.0, "plate": 50.0}
