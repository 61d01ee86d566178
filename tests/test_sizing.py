import copy
import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from duclay import build, catalog, devicetable, netlist, sizing
from duclay.kit import Kit, KitError, pdk_root
from duclay.sizing import SizingError, Target
from conftest import kit_file

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/sizing_bench.sp"

# estimate over simulation must sit inside this band, so a factor of two fails
BAND = (0.625, 1.6)


@pytest.fixture(scope="module")
def block(kit):
    return sizing.size(kit)


# the defaults before the capacitance budget, for the figures worked out for them
FORMER = dict(offset_sigma_mv=6.5, pair_finger_width=1.0, tail_width=8.0, unit_length=0.4, fine_length=0.24,
              latch_n_width=1.5, latch_p_width=1.5, precharge_out_width=1.0, precharge_int_width=1.0,
              isolate_n_width=0.5, isolate_p_width=1.0, wiring_node_ff=0.0, wiring_output_ff=0.0, wiring_clock_ff=0.0)


@pytest.fixture(scope="module")
def former(kit):
    return sizing.size(kit, Target(**FORMER))


@pytest.fixture(scope="module")
def wide_unit_block(kit):
    """The sizing the hand calculations below were worked for: tail 16 um, unit 0.3 um by 0.3 um."""
    return sizing.size(kit, sizing.Target(tail_width=16.0, unit_width=0.3, unit_length=0.3, fine_length=0.19,
                                          latch_n_width=2.0, latch_p_width=2.0, precharge_out_width=1.0,
                                          precharge_int_width=1.0))


# Hand calculations

def test_pelgrom_term_against_a_hand_calculation(kit):
    # A_VT = 3.9 mV um from the kit, W L = 8 um x 0.13 um = 1.04 um2,
    # sqrt(2) x 3.9 / sqrt(1.04) = 5.408 mV for the threshold term alone
    assert sizing.mismatch(kit) == pytest.approx((3.9, 0.5))
    assert sizing.pair_offset_sigma_mv(kit, 8.0, 0.13, 0.0) == pytest.approx(5.408, rel=1e-3)


def test_offset_sigma_is_the_pair_term_times_the_latch_factor(kit, block):
    # the chosen pair, 8 fingers of 0.56 um: W L = 4.48 um x 0.13 um = 0.5824 um2, and
    # sqrt(2) x 3.9 / sqrt(0.5824) = 7.227 mV for the threshold term; the current-factor
    # term adds sqrt(2) x 0.5 % / sqrt(0.5824) x Id/gm, about 1.2 mV at Id/gm = 0.13 V
    assert block.pair.width == pytest.approx(4.48) and block.pair.fingers == 8
    id_over_gm = sizing.start_bias(block, sizing.device_table(kit)["tt"])["id_over_gm"]
    pair = math.hypot(7.227, math.sqrt(2) * 0.005 / math.sqrt(0.5824) * id_over_gm * 1e3)
    assert sizing.offset_sigma_mv(kit, block) == pytest.approx(pair * block.target.latch_factor, rel=1e-3)


def test_noise_terms_against_a_hand_calculation(kit, wide_unit_block):
    # tt, 300.15 K: kT = 4.144e-21 J. The table gives C = 34.8 fF on each node over the first
    # threshold, Id/gm = 0.1286 V and a swing of 0.522 V.
    # integration: 4 kT (Id/gm) / (C dV) = 4 x 4.144e-21 x 0.1286 / (34.8e-15 x 0.522) = 1.174e-7 V2, 0.343 mV
    # reset: 2 kT / C x ((Id/gm) / dV)^2 = 2.382e-7 x 0.0607 = 1.446e-8 V2, 0.120 mV
    terms = sizing.noise(kit, wide_unit_block, "tt")
    assert terms["integration"] == pytest.approx(0.343, rel=0.03)
    assert terms["reset"] == pytest.approx(0.120, rel=0.03)
    assert terms["total"] == pytest.approx(math.sqrt(0.343 ** 2 + 0.120 ** 2 + terms["latch"] ** 2), rel=0.03)


def test_noise_capacitance_meets_the_target(kit, block):
    needed = sizing.noise_capacitance(kit, block, 0.8)
    for corner, (capacitance, node) in needed.items():
        extra = capacitance - node
        assert sizing.noise(kit, block, corner, extra_ff=extra)["total"] == pytest.approx(0.8, rel=1e-6)


# Device table

def _flatten(entry, prefix=""):
    if isinstance(entry, dict):
        for key, value in entry.items():
            yield from _flatten(value, f"{prefix}/{key}")
    elif isinstance(entry, list):
        for index, value in enumerate(entry):
            yield from _flatten(value, f"{prefix}[{index}]")
    else:
        yield prefix, entry


def test_generator_reproduces_the_committed_tt_entry(kit, tmp_path):
    kit_name, corners = devicetable.read_corners()
    fresh = devicetable.generate(kit, corners, tmp_path, ["tt"])["tt"]
    committed = dict(_flatten(sizing.device_table(kit)["tt"]))
    produced = dict(_flatten(fresh))
    assert kit_name == kit.name
    assert produced.keys() == committed.keys()
    for key, value in committed.items():
        if isinstance(value, str):
            assert produced[key] == value, key
        else:
            assert produced[key] == pytest.approx(value, rel=1e-5, abs=1e-30), key


def test_missing_device_table(kit, tmp_path):
    with pytest.raises(SizingError, match="is missing; run python -m duclay.devicetable"):
        sizing.device_table(kit, tmp_path / "devices.json")


def test_garbled_device_table(kit, tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(sizing.TABLE.read_text().replace('"gate_off"', '"gate_of"', 1))
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.device_table(kit, path)
    path.write_text(sizing.TABLE.read_text()[:5000])
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.device_table(kit, path)


def test_table_of_another_kit_is_refused(kit):
    other = copy.copy(kit)
    other.name = "nokit"
    with pytest.raises(SizingError, match="holds kit ihp-sg13g2, not nokit"):
        sizing.device_table(other)
    with pytest.raises(KitError, match="no model library known for kit nokit"):
        sizing.diffusion(other, sizing.Device("sg13_lv_nmos", 1.0, 0.13, 1))


# Kit mismatch library

def test_missing_mismatch_library(kit_copy):
    with pytest.raises(KitError, match="sg13g2_moslv_mismatch.lib is missing"):
        sizing.size(Kit("ihp-sg13g2", root=kit_copy))


def test_garbled_mismatch_library(kit_copy):
    text = kit_file(pdk_root() / "ihp-sg13g2", "mismatch").read_text()
    target = kit_file(kit_copy, "mismatch")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.0039e"))
    with pytest.raises(KitError, match="no parameter sg13g2_lv_nmos_delvto_mm with a number"):
        sizing.size(Kit("ihp-sg13g2", root=kit_copy))
    target.write_text(text.replace("sg13g2_lv_nmos_factuo_mm", "sg13g2_lv_nmos_factou_mm"))
    with pytest.raises(KitError, match="no parameter sg13g2_lv_nmos_factuo_mm"):
        sizing.size(Kit("ihp-sg13g2", root=kit_copy))


# Limits

@pytest.mark.parametrize("name, value", [("offset_sigma_mv", 0.0), ("unit_length", -0.3), ("noise_mv", 0.0),
                                         ("step_min_mv", -2.9), ("decision_time_ps", 0.0), ("latch_factor", 0.9)])
def test_non_positive_targets(kit, name, value):
    with pytest.raises(SizingError, match=name):
        sizing.size(kit, replace(Target(), **{name: value}))


@pytest.mark.parametrize("name, value, message", [
    ("tail_width", "16", "target tail_width = '16' must be a finite number"),
    ("noise_mv", math.nan, "target noise_mv = nan must be a finite number"),
    ("decision_time_ps", math.inf, "target decision_time_ps = inf must be a finite number"),
    ("latch_factor", True, "target latch_factor = True must be a finite number"),
    ("dummies", -1, "target dummies = -1 must be a whole number of 0 or more"),
    ("dummies", 1.5, "target dummies = 1.5 must be a whole number of 0 or more"),
    ("dummies", "2", "target dummies = '2' must be a whole number of 0 or more"),
])
def test_targets_that_are_no_number(kit, name, value, message):
    with pytest.raises(SizingError, match=f"^{message}$"):
        sizing.size(kit, replace(Target(), **{name: value}))
    with pytest.raises(SizingError, match=f"^core: {message}$"):
        sizing.target_from({name: value}, "core")


@pytest.mark.parametrize("targets, message", [
    ({"tail_widht": 16.0}, "no sizing target 'tail_widht'; did you mean 'tail_width'\\?$"),
    ({"offset_sigma": 4.0}, "no sizing target 'offset_sigma'; did you mean 'offset_sigma_mv'\\?$"),
    ({"colour": "red"}, "no sizing target 'colour'; the targets are offset_sigma_mv, latch_factor, "),
    ([("tail_width", 16.0)], "a sizing target is a mapping of target names to values, not "),
])
def test_target_from_a_mapping(targets, message):
    with pytest.raises(SizingError, match=f"^strongarm_core: {message}"):
        sizing.target_from(targets, "strongarm_core")


def test_target_from_a_mapping_takes_good_targets():
    assert sizing.target_from({"tail_width": 16.0}, "core") == Target(tail_width=16.0)
    assert sizing.target_from({}, "core") == Target()


def test_build_refuses_a_misspelt_target(tmp_path, capsys, monkeypatch):
    entry = {"cell": "strongarm_core_wide", "kind": "core", "target": {"offset_sigma_mv": 4.0, "tail_widht": 16.0}}
    monkeypatch.setattr(catalog, "PRIMITIVES", [entry])
    out = tmp_path / "build"
    assert build.main([str(out), "--cell", "strongarm_core_wide"]) == 2
    assert capsys.readouterr().err == ("duclay: strongarm_core_wide: no sizing target 'tail_widht'; "
                                       "did you mean 'tail_width'?\n")
    assert not out.exists()


@pytest.mark.parametrize("width, length, id_over_gm, message", [
    (-8.0, 0.13, 0.1, "width = -8.0 um must be a positive finite number"),
    (0.0, 0.13, 0.1, "width = 0.0 um must be a positive finite number"),
    (8.0, 0, 0.1, "length = 0 um must be a positive finite number"),
    (8.0, -0.13, 0.1, "length = -0.13 um must be a positive finite number"),
    (math.nan, 0.13, 0.1, "width = nan um must be a positive finite number"),
    ("8", 0.13, 0.1, "width = '8' um must be a positive finite number"),
    (8.0, 0.13, -0.1, "Id/gm = -0.1 V must be a finite number, zero or more"),
    (8.0, 0.13, math.nan, "Id/gm = nan V must be a finite number, zero or more"),
    (8.0, 0.13, math.inf, "Id/gm = inf V must be a finite number, zero or more"),
])
def test_pair_offset_of_sizes_that_cannot_be(kit, width, length, id_over_gm, message):
    with pytest.raises(SizingError, match=f"^pair offset: {message}$"):
        sizing.pair_offset_sigma_mv(kit, width, length, id_over_gm)


def test_pair_just_past_its_maximum_width(kit):
    # 6.5 mV needs 16 fingers of 0.5 um, two groups of 8; one group is 4 um
    narrow = dict(offset_sigma_mv=6.5, pair_finger_width=0.5)
    assert sizing.size(kit, Target(**narrow, pair_max_width=8.0)).pair.width == 8.0
    with pytest.raises(SizingError, match=r"offset target 6.5 mV needs 8 um per input device, over the 7.99 um maximum; "
                                          r"4 um reaches \d+\.\d+ mV"):
        sizing.size(kit, Target(**narrow, pair_max_width=7.99))
    # the chosen sizing's one group of 8 fingers of 0.56 um, under a maximum that holds no group
    assert sizing.size(kit, Target(pair_max_width=4.48)).pair.width == pytest.approx(4.48)
    with pytest.raises(SizingError, match=r"needs 4.48 um per input device, over the 4.47 um maximum; "
                                          r"it holds no whole group of 8 fingers"):
        sizing.size(kit, Target(pair_max_width=4.47))


def test_step_just_past_the_longest_unit(kit, block):
    reach = sizing.smallest_step(kit, block, replace(block.unit, length=1.0))[1]
    assert sizing.size(kit, Target(step_min_mv=reach * 0.99, unit_max_length=1.0)).notes["unit_length_estimate_um"] <= 1.0
    with pytest.raises(SizingError, match=rf"step target .* is out of reach: .* gives {reach:.2f} mV at ss_cold"):
        sizing.size(kit, Target(step_min_mv=reach * 1.01, unit_max_length=1.0))


def test_noise_just_past_what_the_decision_time_allows(kit):
    # the former defaults estimate about 820 ps at ss_cold, so a 900 ps limit leaves room
    # for some capacitance
    with pytest.raises(SizingError, match="the nearest reachable is") as refused:
        sizing.size(kit, Target(**FORMER | dict(noise_mv=0.45, decision_time_ps=900.0)))
    reach = float(re.search(r"nearest reachable is ([0-9.]+) mV", str(refused.value)).group(1))
    assert 0.45 < reach < 0.66
    assert sizing.size(kit, Target(**FORMER | dict(noise_mv=reach * 1.01, decision_time_ps=900.0))
                       ).notes["decision_time_ps"] <= 900.0
    with pytest.raises(SizingError, match="decision time at ss_cold leaves room"):
        sizing.size(kit, Target(**FORMER | dict(noise_mv=reach * 0.99, decision_time_ps=900.0)))


def test_noise_below_the_latch_term(kit, block):
    latch = max(sizing.noise(kit, block, corner)["latch"] for corner in sizing.device_table(kit))
    with pytest.raises(SizingError, match="the latch term alone"):
        sizing.size(kit, Target(noise_mv=latch * 0.99))


def test_unit_length_snaps_up_to_the_grid(kit, block):
    length = sizing.unit_length(kit, block, 2.9, 2.0)
    assert round(length / kit.grid_um, 6) == round(length / kit.grid_um)
    assert sizing.smallest_step(kit, block, replace(block.unit, length=length))[1] >= 2.9
    assert sizing.smallest_step(kit, block, replace(block.unit, length=round(length - kit.grid_um, 6)))[1] < 2.9


# Wiring of the capacitance budget

WIRING_TARGETS = ("wiring_node_ff", "wiring_output_ff", "wiring_clock_ff")


def test_wiring_defaults_are_the_budget_shares(kit, block, former):
    # 4 fF on each integrating node, 2.5 fF on each output, 5 fF on CLK (architecture,
    # Capacitance budget); a target without wiring leaves the estimates without it
    assert [getattr(Target(), name) for name in WIRING_TARGETS] == [4.0, 2.5, 5.0]
    tt = sizing.device_table(kit)["tt"]
    assert sizing.node_capacitance(kit, block, tt)["wiring"] == pytest.approx(4e-15)
    assert sizing.node_capacitance(kit, former, tt)["wiring"] == 0.0


@pytest.mark.parametrize("name", WIRING_TARGETS)
@pytest.mark.parametrize("value, message", [
    ("4", "must be a finite number"),
    (math.nan, "must be a finite number"),
    (None, "must be a finite number"),
    (-0.5, "must be zero or more"),
])
def test_wiring_that_is_no_number(kit, name, value, message):
    with pytest.raises(SizingError, match=f"^target {name} = .* {message}$"):
        sizing.size(kit, replace(Target(), **{name: value}))
    with pytest.raises(SizingError, match=f"^budget: target {name} = .* {message}$"):
        sizing.target_from({name: value}, "budget")


def test_wiring_of_zero_and_just_above_is_taken(kit):
    assert sizing.target_from({"wiring_node_ff": 0.0, "wiring_clock_ff": 1e-6}, "budget").wiring_clock_ff == 1e-6


def test_node_wiring_against_a_hand_calculation(kit, former):
    # 4 fF more on each of INTP and INTQ: the noise estimate falls at every corner, and at
    # ff_cold (1.32 V) both nodes switch once a decision, 2 x 4 fF x 1.32 V ^ 2 = 13.9 fJ more
    block = former
    wired = replace(block, target=replace(block.target, wiring_node_ff=4.0))
    for corner in sizing.device_table(kit):
        assert sizing.noise(kit, wired, corner)["total"] < sizing.noise(kit, block, corner)["total"]
    added = sizing.energy(kit, wired, "ff_cold")["total_fj"] - sizing.energy(kit, block, "ff_cold")["total_fj"]
    assert 13.9 / 2 < added < 13.9 * 2
    assert added == pytest.approx(13.9, rel=0.01)


def test_output_and_clock_wiring_raise_the_energy(kit, former):
    block = former
    # the clock wiring is charged from the driver once a decision, 5 fF x 1.32 V ^ 2 = 8.7 fJ
    clocked = replace(block, target=replace(block.target, wiring_clock_ff=5.0))
    added = sizing.energy(kit, clocked, "ff_cold")["parts_fj"]["clock"] - sizing.energy(kit, block, "ff_cold")["parts_fj"]["clock"]
    assert added == pytest.approx(8.7, rel=0.01)
    loaded = replace(block, target=replace(block.target, wiring_output_ff=2.5))
    assert sizing.energy(kit, loaded, "ff_cold")["parts_fj"]["outputs"] > sizing.energy(kit, block, "ff_cold")["parts_fj"]["outputs"]
    assert sizing.decision_time(kit, loaded)["total_ps"] > sizing.decision_time(kit, block)["total_ps"]


def test_probe_sizing_sizes_with_the_budget_wiring(kit):
    # the architecture's probe sizing; without its wiring the noise estimate asks for
    # capacitance that the decision time at ss_cold has no room for
    probe = dict(offset_sigma_mv=7.5, pair_finger_width=0.75, tail_width=8.0, unit_width=0.15, unit_length=0.45,
                 fine_length=0.26, latch_n_width=1.0, latch_p_width=1.0, precharge_out_width=0.5,
                 precharge_int_width=0.5, isolate_n_width=0.15, isolate_p_width=0.3)
    with pytest.raises(SizingError, match="noise target"):
        sizing.size(kit, Target(**probe, wiring_node_ff=0.0, wiring_output_ff=0.0, wiring_clock_ff=0.0))
    wired = sizing.size(kit, Target(**probe))
    assert wired.notes["noise_extra_ff"] == 0.0
    assert max(wired.notes["noise_mv"].values()) <= 0.8


# Picks over corners

@pytest.fixture(scope="module")
def two_corners(kit):
    # "hot" has the larger Id/gm, so the larger step and the more noise
    typical = sizing.device_table(kit)["tt"]
    hot = copy.deepcopy(typical)
    hot["pair"]["gm"] = [value * 0.8 for value in hot["pair"]["gm"]]
    return typical, hot


@pytest.mark.parametrize("order", ["typical first", "hot first"])
def test_picks_over_corners_in_both_orders(kit, block, two_corners, order):
    typical, hot = two_corners
    table = {"typical": typical, "hot": hot} if order == "typical first" else {"hot": hot, "typical": typical}
    steps = sizing.steps(kit, block, table=table)
    assert steps["hot"] > steps["typical"]
    assert sizing.smallest_step(kit, block, table=table) == ("typical", steps["typical"])
    assert sizing.largest_step(kit, block, table=table) == ("hot", steps["hot"])
    assert sizing.worst_noise_mv(kit, block, table=table)[0] == "hot"
    corner, extra = sizing.noise_extra_ff(kit, block, 0.3, table=table)
    needed = sizing.noise_capacitance(kit, block, 0.3, table=table)
    assert corner == "hot" and extra == pytest.approx(needed["hot"][0] - needed["hot"][1])
    assert sizing.noise_extra_ff(kit, block, 0.3, table={"typical": typical})[1] < extra


# Simulation of the schematic at tt

def run_deck(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(BENCH.read_text() + body + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=120)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def measured(folder, name, body, wanted):
    """The 'name = value' lines of a deck's run; every wanted name must be there."""
    output = run_deck(folder, name, body)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}
    assert set(wanted) <= figures.keys(), output[-2000:]
    return figures


def header(code=0, vdd=1.2):
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return (f"\n.lib {models} mos_tt\n.include strongarm.spice\n"
            f".param vdd={vdd} vcm=0.7 vin=0 " + " ".join(f"t{4 - index}={bit * vdd}" for index, bit in enumerate(bits)) + "\n")


def trip_point(folder, code, window):
    """Trip point in V by bisection, one decision from reset per trial, OUTP - OUTN read 1 ns after the edge."""
    body = header(code) + f"""Vd d 0 {{vin}}
.control
set num_threads=1
set lo = {-window}
set hi = {window}
repeat 12
  let mid = ($lo + $hi) / 2
  alterparam vin = $&mid
  reset
  tran 10p 2.25n
  let split = v(x1.outp) - v(x1.outn)
  let last = split[length(split) - 1]
  if last > 0
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy
end
echo "trip $lo $hi"
.endc"""
    output = run_deck(folder, f"trip_{code & 31:02d}", body)
    low, high = (float(value) for value in re.search(r"^trip (\S+) (\S+)$", output, re.M).groups())
    assert -window < low and high < window, f"trip point of code {code} is outside +/-{window} V"
    return (low + high) / 2


@pytest.fixture(scope="module")
def bench(kit, block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing_bench")
    (folder / "strongarm.spice").write_text(netlist.render_block("strongarm", block))
    return folder


@pytest.fixture(scope="module")
def untrimmed_trip(bench):
    return trip_point(bench, 0, 0.02)


def test_step_against_simulation(kit, block, bench):
    # TRIM = -8 (11000) and +7 (00111) are 15 steps apart
    low, high = trip_point(bench, 0b11000, 0.06), trip_point(bench, 0b00111, 0.06)
    simulated = (high - low) / 15 * 1e3
    estimated = sizing.step_mv(kit, block, "tt")
    assert BAND[0] < estimated / simulated < BAND[1], (estimated, simulated)


def test_decision_time_against_simulation(kit, block, bench, untrimmed_trip):
    # conditioning decision 10 mV below the trip point, then 1 mV above it, then 1 mV below it
    trip = untrimmed_trip
    body = header() + f"""Vd d 0 PWL(0 {trip - 0.01} 3n {trip - 0.01} 3.03n {trip + 0.001} 5.5n {trip + 0.001} 5.53n {trip - 0.001})
.control
set num_threads=1
tran 10p 7.5n
meas tran rise_q trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 td=3.75n rise=1
meas tran rise_qb trig v(clk) val=0.6 rise=3 targ v(qb) val=0.6 td=6.25n rise=1
meas tran q_before find v(q) at=3.7n
meas tran qb_before find v(qb) at=6.2n
.endc"""
    figures = measured(bench, "decision", body, ("rise_q", "rise_qb", "q_before", "qb_before"))
    assert figures["q_before"] < 0.1 and figures["qb_before"] < 0.1
    simulated = (figures["rise_q"] + figures["rise_qb"]) / 2 * 1e12
    estimated = sizing.decision_time(kit, block, "tt")["total_ps"]
    assert BAND[0] < estimated / simulated < BAND[1], (estimated, simulated)


def test_energy_against_simulation(kit, block, bench):
    # 16 decisions alternating +/-10 mV after one conditioning cycle; the clock source gets back
    # most of the gate charge it lends, so its share is compared as the charge drawn on the
    # rising edges times VDD, which is what a CMOS clock driver would take from its supply
    body = header() + """Vd d 0 PULSE(-10m 10m 3n 30p 30p 2.47n 5n)
Vwindow window 0 PULSE(0 1 1.24n 1p 1p 1n 2.5n)
.control
set num_threads=1
tran 10p 42.5n
let supply = -v(vdd) * i(vdd)
let drawn = -i(vclk) * v(window)
meas tran supply_j integ supply from=2.5n to=42.5n
meas tran drawn_c integ drawn from=3.7n to=42.5n
meas tran q_last find v(q) at=42.4n
meas tran q_before_last find v(q) at=39.9n
.endc"""
    figures = measured(bench, "energy", body, ("supply_j", "drawn_c", "q_last", "q_before_last"))
    assert abs(figures["q_last"] - figures["q_before_last"]) > 1.0, "the decisions did not alternate"
    estimate = sizing.energy(kit, block, "tt")
    supply = figures["supply_j"] / 16 * 1e15
    clock = figures["drawn_c"] / 16 * 1.2 * 1e15
    assert BAND[0] < estimate["supply_fj"] / supply < BAND[1], (estimate["supply_fj"], supply)
    assert BAND[0] < estimate["parts_fj"]["clock"] / clock < BAND[1], (estimate["parts_fj"]["clock"], clock)
