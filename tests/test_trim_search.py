import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duclay import netlist, sizing
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trip  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "study"))
import candidates  # noqa: E402

VDD = 1.2
CODES = (0, 1, 15)


def run_deck(folder, title, lines, process="tt", vdd=VDD, temp=27):
    """ngspice output of a deck at a corner (tt unless given) beside the bench includes."""
    kit = pdk_root() / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for include in (ROOT / "benches").glob("*.inc"):
        shutil.copy(include, folder / include.name)
    deck = [title, f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
            f".param vdd={vdd} vcm=0.7", f".temp {temp}"] + lines + [".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=600)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def echoed(text, name):
    values = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(values) == 1, f"expected one {name} line, found {len(values)}"
    return [float(value) for value in values[0]]


@pytest.fixture(scope="module")
def block(kit):
    return sizing.size(kit)


@pytest.fixture(scope="module")
def searches(block, tmp_path_factory):
    """The product search at TRIM = 0, +1 and +15 on the present schematic."""
    lines = [netlist.render_block("strongarm", block), ".include strongarm_bench.inc",
             ".control", "set num_threads=1", f"set codes = ( {' '.join(map(str, CODES))} )", "set repeats = ( )",
             "set delays = 0", ".endc", ".include trip_search.inc"]
    return trip.parse(run_deck(tmp_path_factory.mktemp("search"), "trim step at tt", lines))


def test_step_over_the_range_matches_one_step(searches):
    trips = {code: trip.trip_mv(searches[code, 0], (code, 0)) for code in CODES}
    average = (trips[15] - trips[0]) / 15
    single = trips[1] - trips[0]
    # the steps grow towards the ends of the range, so the average runs a few percent high
    assert average == pytest.approx(single, rel=0.10)


def test_plate_excursion_against_a_hand_calculation(kit, block, searches, tmp_path):
    # Hand calculation for PLQ3 at TRIM = 0, where its 8 units are on. When CLK
    # rises, INTQ falls from VDD to VSS and the channel and overlap charge of
    # those units leaves through the plate and the nmos of the second driver of
    # bit 3 (8 x 0.4 um). At tt, with the 0.15 um by 0.4 um units:
    #
    #   charge through the plate, 8 units, gate VDD to 0   Q = 6.2 fC
    #   INTQ fall, 90 % to 10 % of VDD                     t = 101 ps
    #   mean current                                       I = Q / t = 61 uA
    #   driver nmos, gate at VDD, drain 10 mV below VSS    R = 230 Ohm
    #   excursion                                          I x R = 14.1 mV
    #
    # The plate itself holds only the junctions of the 16 unit diffusions and
    # of the driver's drains, about 3.6 fF, so Q alone would move it by well
    # over a volt and R C is about 1 ps. The driver is what limits the swing.
    # The search read 18.3 mV, a little over the estimate, because the current
    # peaks in the first steep part of the fall.
    driver, unit = block.driver_n, block.unit
    lines = [
        netlist.render_block("strongarm", block),
        ".include strongarm_bench.inc",
        "Vsense sense 0 -10m",
        f"XR sense vdd 0 0 {driver.model} w={driver.width:g}u l={driver.length:g}u ng=1 m=8",
        f"Vgate gate 0 pwl(0 {VDD} 100p {VDD} 220p 0)",
        "Vplate plate 0 0",
        f"XU plate gate plate 0 {unit.model} w={unit.width:g}u l={unit.length:g}u ng=1 m=8",
        ".control",
        "set num_threads=1",
        "op",
        "let resistance = -v(sense) / i(vsense)",
        "echo \"resistance $&resistance\"",
        "alterparam vid = 4m",
        "reset",
        "tran 2p 4.98n",
        f"meas tran t_high when v(xdut.intq) = {0.9 * VDD:g} fall = 2",
        f"meas tran t_low when v(xdut.intq) = {0.1 * VDD:g} fall = 2",
        "meas tran charge integ i(vplate) from = 0 to = 1n",
        "let fall = t_low - t_high",
        "echo \"parts $&fall $&charge\"",
        ".endc",
    ]
    text = run_deck(tmp_path, "plate excursion parts", lines)
    (resistance,), (fall, charge) = echoed(text, "resistance"), echoed(text, "parts")
    estimate = abs(charge) / fall * resistance

    data = sizing.device_table(kit)["tt"]

    def junction(kind, device):
        area, perimeter = sizing.diffusion(kit, device)["drain"]
        curve = data[kind]["junction"]
        return sum(np.interp(0.0, curve["v"], curve[part]) * size
                   for part, size in (("area", area), ("perimeter", perimeter), ("width", device.width)))

    plate = 8 * (2 * junction("nmos", unit) + junction("nmos", driver) + junction("pmos", block.driver_p))
    assert resistance * plate < fall / 10
    assert abs(charge) / plate > 10 * estimate

    # as benches/trip.py takes it: the largest swing over the searches
    figure = max(search["plates"]["plq3"] for search in searches.values()) * 1e3
    assert 0.5 < figure / (estimate * 1e3) < 2.0


# Searches at the slow corners, on the architecture's probe sizing with the budget's wiring

@pytest.fixture(scope="module")
def probe(kit):
    # the probe's noise estimate misses 0.8 mV by a little, which does not bear on a search
    chosen = sizing.size(kit, sizing.target_from(candidates.present(candidates.LEAN) | {"noise_mv": 1.0}, "probe"))
    return candidates.with_wiring(netlist.render_block("strongarm", chosen))


def search_lines(block, codes, repeats):
    return [block, ".include strongarm_bench.inc", ".control", "set num_threads=1",
            f"set codes = ( {' '.join(map(str, codes))} )", f"set repeats = ( {' '.join(map(str, repeats))} )",
            "set delays = 0", ".endc", ".include trip_search.inc"]


def test_estimate_at_the_bottom_of_the_range_at_ss_hot(probe, tmp_path):
    # The imbalance of the first period after the operating point differed from the
    # second by more than the 4 mV probe moved it, so the first estimate here came out
    # at +142 mV, and the window moved up and never met the trip point.
    text = run_deck(tmp_path, "first estimate at ss_hot", search_lines(probe, [-16], []), "ss", 1.08, 125)
    search = trip.parse(text)[-16, 0]
    found = trip.trip_mv(search, (-16, 0))
    assert len(search["windows"]) == 1
    assert abs(search["estimate"][0] * 1e3 - found) < 24.0
    assert found < -40.0


def test_unfinished_trials_decided_by_the_outputs_at_ss_cold(probe, tmp_path):
    # Read on Q, trials near the trip point showed the last decision, because the
    # latch path had not followed the outputs 1.2 ns after the edge, and the trip
    # point looked 0.4 mV apart after Q low and after Q high.
    text = run_deck(tmp_path, "searches at ss_cold", search_lines(probe, [0], [0]), "ss", 1.08, -40)
    searches = trip.parse(text)
    after_low, after_high = (trip.trip_mv(searches[key], key) for key in ((0, 0), (0, 1)))
    assert abs(after_low - after_high) <= trip.HYSTERESIS_MV
    assert trip.unfinished_trials(searches, [(0, 0), (0, 1)], 1.08) > 0
