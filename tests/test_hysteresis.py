import os
import shutil
import subprocess
import sys
from pathlib import Path

from duclay import netlist, sizing
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trip  # noqa: E402


def trips_both_sides(folder, block):
    """Trip point at TRIM = 0 after a decision for Q low and after one for Q high, at tt, in mV."""
    kit = pdk_root() / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for include in (ROOT / "benches").glob("*.inc"):
        shutil.copy(include, folder / include.name)
    deck = ["hysteresis of the trip point", f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
            block, ".param vdd=1.2 vcm=0.7", ".temp 27", ".include strongarm_bench.inc",
            ".control", "set num_threads=1", "set codes = ( 0 )", "set repeats = ( 0 )", ".endc",
            ".include trip_search.inc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    searches = trip.parse(result.stdout)
    return [trip.trip_mv(searches[0, side], (0, side)) for side in (0, 1)]


def test_nand_latch_on_the_core_outputs_shows_hysteresis(kit, tmp_path):
    block = netlist.render_block("strongarm", sizing.size(kit))
    head, tail = block.split("* SR latch", 1)
    nand = (ROOT / "tests/cases/nand_latch.spice").read_text()
    low, high = trips_both_sides(tmp_path, head + nand + ".ends" + tail.split(".ends", 1)[1])
    # the first schematic read +5.37 mV after Q low and -0.55 mV after Q high
    assert low - high > 2.0
