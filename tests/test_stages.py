import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from duclay import netlist, sizing
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/study"))

import stages  # noqa: E402

LOG = """decision 0 0 1 0.00222
t_clock             =  3.765000e-09
t_integration       =  3.919312e-09
t_output            =  4.147865e-09
t_inverter          =  4.416677e-09
t_latch             =  4.501349e-09
t_q                 =  4.556750e-09
delay 0 0 1 4.55675E-09 3.765E-09 1.2E-09 0.012
"""


def test_split_follows_the_decision():
    (decision,) = stages.parse(LOG)
    split = dict(stages.split(decision))
    assert decision["label"] == "0 0 1 0.00222"
    assert split["t_inverter"] == pytest.approx(268.8e-12, abs=0.1e-12)
    assert sum(split.values()) == pytest.approx(791.75e-12, abs=0.01e-12)


def test_stage_out_of_order_fails():
    swapped = LOG.replace("4.416677e-09", "4.100000e-09")
    (decision,) = stages.parse(swapped)
    with pytest.raises(stages.StageError, match="t_inverter .* comes before t_output"):
        stages.split(decision)


def test_missing_measure_fails():
    (decision,) = stages.parse(LOG.replace("t_latch             =  4.501349e-09\n", ""))
    with pytest.raises(stages.StageError, match="no t_latch"):
        stages.split(decision)


def test_failed_measure_fails():
    text = LOG.replace("t_q                 =  4.556750e-09", " meas tran t_q when v(q)=0.54 rise=1 td=3.7n failed!")
    (decision,) = stages.parse(text)
    with pytest.raises(stages.StageError, match="no t_q"):
        stages.split(decision)


def test_garbled_measure_fails():
    with pytest.raises(stages.StageError, match="garbled"):
        stages.parse(LOG.replace("4.147865e-09", "4.14x7865e-09"))


def test_command_line_refuses_an_empty_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text("No. of Data Rows : 1022\n")
    assert stages.main([str(tmp_path / "run.log")]) == 1
    assert "no measure lines" in capsys.readouterr().err


SS_COLD = ".lib {models} mos_ss\n.param vdd=1.08 vcm=0.7\n.temp -40\n"

BLOCK_DECK = """one decision of the block at ss_cold
{corner}
.include block.spice
Vinp inp 0 pwl(0 {{vcm - 5m}} 2.5n {{vcm - 5m}} 2.53n {{vcm + 3m}})
Vinn inn 0 pwl(0 {{vcm + 5m}} 2.5n {{vcm + 5m}} 2.53n {{vcm - 3m}})
Vdd vdd 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} 1.25n 30p 30p 1.22n 2.5n)
Xdut clk inp inn q qb 0 0 0 0 0 0 0 vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f
.control
set num_threads=1
tran 5p 5n
let common = (v(xdut.intp) + v(xdut.intq)) / 2
meas tran t_clock when v(clk) = 0.54 rise = 2
meas tran t_integration when common = 0.5 fall = 1 td = 3.7n
meas tran t_output when v(xdut.outn) = 0.54 fall = 1 td = 3.7n
meas tran t_inverter when v(xdut.set) = 0.54 rise = 1 td = 3.7n
meas tran t_latch when v(xdut.setb) = 0.54 fall = 1 td = 3.7n
meas tran t_q when v(q) = 0.54 rise = 1 td = 3.7n
wrdata outputs.txt v(xdut.outn) v(xdut.outp)
.endc
.end
"""

LATCH_DECK = """SR latch alone, driven by the recorded core outputs
{corner}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{sources}
{latch}
Cq q 0 5f
Cqb qb 0 5f
.control
set num_threads=1
tran 5p 5n
meas tran t_output when v(outn) = 0.54 fall = 1 td = 3.7n
meas tran t_inverter when v(set) = 0.54 rise = 1 td = 3.7n
.endc
.end
"""


def pwl(name, node, times, values):
    points = [f"+ {time:.6e} {value:.6e}" for time, value in zip(times, values)]
    return "\n".join([f"{name} {node} 0 pwl("] + points + ["+ )"])


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def test_inverter_stage_matches_a_separate_run_of_the_latch(kit, tmp_path):
    """The isolating inverter's delay in the block agrees with the latch alone driven by the recorded OUTN and OUTP."""
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    corner = SS_COLD.format(models=models / "models/cornerMOSlv.lib")
    block = netlist.render_block("strongarm", sizing.size(kit))
    (tmp_path / "block.spice").write_text(block)
    (tmp_path / "block.sp").write_text(BLOCK_DECK.format(corner=corner))
    (whole,) = stages.parse(ngspice(tmp_path, "block.sp"))
    split = dict(stages.split(whole))

    rows = [[float(word) for word in line.split()] for line in (tmp_path / "outputs.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("t", "#"))]
    times = [row[0] for row in rows]
    sources = "\n".join([pwl("Voutn", "outn", times, [row[1] for row in rows]),
                         pwl("Voutp", "outp", times, [row[3] for row in rows])])
    latch = block.split("* SR latch", 1)[1].split(".ends", 1)[0]
    latch = latch.split("\n", 1)[1]
    (tmp_path / "latch.sp").write_text(LATCH_DECK.format(corner=corner, sources=sources, latch=latch))
    (alone,) = stages.parse(ngspice(tmp_path, "latch.sp"))
    inverter_alone = alone["times"]["t_inverter"] - alone["times"]["t_output"]

    assert split["t_inverter"] > 50e-12
    assert inverter_alone == pytest.approx(split["t_inverter"], rel=0.1)
