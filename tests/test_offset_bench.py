import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from duclay import build
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, small, large):
    """Run the offset deck at tt on schematic netlists, as signoff would on extracted ones."""
    kit = pdk_root() / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    body = (ROOT / "benches/pair_offset.sp").read_text().splitlines()[1:]
    deck = ["offset bench on schematic netlists", ".param vdd=1.2 vcm=0.7",
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", small, large] + body
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    assert build.main([str(folder), "--cell", "ccpair_w0p5f8", "--cell", "ccpair_w2f8"]) == 0
    small = (folder / "netlist/ccpair_w0p5f8.spice").read_text()
    large = (folder / "netlist/ccpair_w2f8.spice").read_text()
    return small, large


def test_planted_gate_offset_reads_back(netlists, tmp_path):
    small, large = netlists
    renamed = small.replace("ccpair_w0p5f8", "ccpair_w0p5f8_schematic")
    planted = (ROOT / "tests/cases/ccpair_w0p5f8_planted.spice").read_text()
    figures = run_bench(tmp_path, renamed + "\n" + planted, large)
    # device A sees its gate 0.5 mV low, so the pair balances at INP - INN = +0.5 mV
    assert figures["trip_small"] == pytest.approx(0.5e-3, abs=5e-6)
    assert figures["offset_small_mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["offset_large_mv"] < 0.001


def test_planted_offset_on_the_other_side(netlists, tmp_path):
    small, large = netlists
    renamed = small.replace("ccpair_w0p5f8", "ccpair_w0p5f8_schematic")
    planted = (ROOT / "tests/cases/ccpair_w0p5f8_planted.spice").read_text()
    planted = planted.replace("Vplant GA gate_a 0.5m", "Vplant GB gate_b 0.5m")
    planted = planted.replace("gate_a GB", "GA gate_b")
    figures = run_bench(tmp_path, renamed + "\n" + planted, large)
    assert figures["trip_small"] == pytest.approx(-0.5e-3, abs=5e-6)
    assert figures["offset_small_mv"] == pytest.approx(0.5, abs=0.005)


def test_offset_beyond_the_sweep_prints_no_figure(netlists, tmp_path):
    small, large = netlists
    renamed = small.replace("ccpair_w0p5f8", "ccpair_w0p5f8_schematic")
    planted = (ROOT / "tests/cases/ccpair_w0p5f8_planted.spice").read_text().replace("0.5m", "5m")
    figures = run_bench(tmp_path, renamed + "\n" + planted, large)
    # the sweep spans +/-2 mV, so a 5 mV offset leaves the measure failed and the row unmeasured
    assert "trip_small" not in figures and "offset_small_mv" not in figures
    assert "offset_large_mv" in figures
