import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from duclay import netlist, sizing
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import energy  # noqa: E402

VDD = 1.2


def log(supply=3.2e-12, drive=7.0e-13, idle=1.5e-13, reads=None, decisions=16, skip=()):
    """An ngspice log as benches/energy.sp writes it, in joules over the 16 decisions."""
    measures = {"supply_j": supply, "drive_j": drive, "idle_j": idle, "clk_rise": 3.3e-11, "clk_fall": 3.1e-11}
    lines = [f"{name:<20}=  {value!r} from=  2.5e-09 to=  4.25e-08" for name, value in measures.items()
             if name not in skip]
    lines.append(f"decisions {decisions}")
    reads = reads or [VDD if period % 2 == 0 else 1e-6 for period in range(17)]
    lines += [f"q_level             =  {q!r}" for q in reads]
    lines += [f"q_read {period} {q!r}" for period, q in enumerate(reads)]
    return "\n".join(lines) + "\n"


def test_block_charged_with_supply_and_loaded_less_unloaded_driver():
    result = energy.figures(log(), VDD)
    assert result["supply_fj"] == pytest.approx(200.0)
    assert result["clock_fj"] == pytest.approx((700.0 - 150.0) / 16)
    assert result["energy_fj"] == pytest.approx(200.0 + 550.0 / 16)
    assert result["driver_idle_fj"] == pytest.approx(150.0 / 16)
    assert (result["clock_rise_ps"], result["clock_fall_ps"]) == pytest.approx((33.0, 31.0))


@pytest.mark.parametrize("missing", ["idle_j", "drive_j", "supply_j", "clk_rise"])
def test_missing_measure_fails(missing):
    with pytest.raises(energy.EnergyError, match=f"no {missing}"):
        energy.figures(log(skip=(missing,)), VDD)


@pytest.mark.parametrize("idle, drive, message", [(0.0, 7e-13, "unloaded driver drew 0"),
                                                  (-1e-15, 7e-13, "unloaded driver drew"),
                                                  (1.5e-13, 1.5e-13, "no more than unloaded")])
def test_driver_that_did_not_switch_fails(idle, drive, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.figures(log(idle=idle, drive=drive), VDD)


@pytest.mark.parametrize("period, q, fails", [(4, 0.9 * VDD + 1e-3, False), (4, 0.9 * VDD - 1e-3, True),
                                              (5, 0.1 * VDD - 1e-3, False), (5, 0.1 * VDD + 1e-3, True),
                                              (0, 0.5, True), (16, 1e-6, True)])
def test_outputs_must_follow_the_input(period, q, fails):
    reads = [VDD if k % 2 == 0 else 1e-6 for k in range(17)]
    reads[period] = q
    if fails:
        with pytest.raises(energy.EnergyError, match=f"after decision {period}"):
            energy.figures(log(reads=reads), VDD)
    else:
        assert energy.figures(log(reads=reads), VDD)["energy_fj"] > 0


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("idle_j              =  1.5e-13", "idle_j              =  x"), "cannot read"),
    (lambda text: text.replace("idle_j              =  1.5e-13", "idle_j              =  nan"), "not a finite"),
    (lambda text: text.replace("q_read 3 ", "q_read three ", 1), "garbled Q read"),
    (lambda text: text.replace("q_read 7 1e-06\n", ""), "no read of Q after decision 7"),
    (lambda text: text.replace("decisions 16", "decisions 8"), "over 8.0 decisions"),
    (lambda text: text + "supply_j = 1e-12\n", "given twice"),
    (lambda text: "", "no supply_j"),
])
def test_garbled_log_fails(damage, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.figures(damage(log()), VDD)


def test_command_line(tmp_path):
    script = str(ROOT / "benches/energy.py")
    (tmp_path / "run.log").write_text(log(skip=("idle_j",)))
    missing = subprocess.run([sys.executable, script, "--log", str(tmp_path / "run.log"), "--vdd", "1.2"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no idle_j" in missing.stderr
    (tmp_path / "run.log").write_text(log())
    done = subprocess.run([sys.executable, script, "--log", str(tmp_path / "run.log"), "--vdd", "1.2"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("energy_fj = ")


# The clock's share against C VDD^2 of the clock load

def test_clock_energy_against_the_gate_charge(kit, tmp_path):
    chosen = sizing.size(kit)
    root = pdk_root() / "ihp-sg13g2"
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    shutil.copy(ROOT / "benches/strongarm_dut.inc", tmp_path)
    deck = (ROOT / "benches/energy.sp").read_text().splitlines()
    deck[1:1] = [f".lib {root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", f".param vdd={VDD} vcm=0.7",
                 ".temp 27", netlist.render_block("strongarm", chosen)]
    deck.insert(deck.index(".control") + 1, "set num_threads=1")
    (tmp_path / "energy.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = energy.figures(result.stdout, VDD)

    # The driver charges the tail and precharge gates from its supply once a cycle. The
    # kit's gate capacitance in inversion, averaged from 0 to VDD, overstates the off
    # part of the swing a little.
    data = sizing.device_table(kit)["tt"]
    gate = (2 * sizing._gate(data, "nmos", "gate_on", chosen.tail, 0, VDD)
            + 2 * sizing._gate(data, "pmos", "gate_on", chosen.precharge_out, 0, VDD)
            + 2 * sizing._gate(data, "pmos", "gate_on", chosen.precharge_int, 0, VDD))
    hand_fj = gate * VDD ** 2 * 1e15
    assert 0.7 < found["clock_fj"] / hand_fj < 1.4, (found["clock_fj"], hand_fj)
