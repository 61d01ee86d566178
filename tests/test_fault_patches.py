import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bit 4 units in the folded array and in the block schematic, from a copy of duclay
PROBE = """
from duclay import netlist, sizing
from duclay.kit import load
from duclay.primitives.folded import folded_pattern
units = sum(role == ("bit", 4) for row in folded_pattern(5, 5) for role in row)
text = netlist.render_block("strongarm", sizing.size(load()))
line = next(line for line in text.splitlines() if line.startswith("XCP4 "))
print(units, line.split()[-1])
"""


def probe(folder):
    result = subprocess.run([sys.executable, "-c", PROBE], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def test_trim_msb_half_halves_layout_and_schematic_alike(tmp_path):
    shutil.copytree(ROOT / "duclay", tmp_path / "duclay")
    assert probe(tmp_path) == ["16", "m=16"]
    patch = ROOT / "tests/faults/trim_msb_half.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    assert probe(tmp_path) == ["8", "m=8"]
