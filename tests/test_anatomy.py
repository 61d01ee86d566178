import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from duclay import sizing
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import anatomy  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "strongarm.spice"
VDD = 1.32


# Synthetic logs

def joules(fj):
    return fj * anatomy.DECISIONS * 1e-15


def branch_split(supply_fj):
    """Branch energies in fJ that add up to supply_fj, weighted roughly like the block."""
    weights = {"intp": 25, "intq": 25, "outn": 5, "outp": 5, "regeneration": 4, "twins": 0.5, "dummies": 0.5,
               "plates": 1, "isolating": 4, "second": 6, "outputs": 6}
    scale = supply_fj / sum(weights.values())
    return {name: weight * scale for name, weight in weights.items()}


def bench_log(supply_fj, clock_fj, idle_fj=9.0):
    lines = [f"supply_j            =  {joules(supply_fj)!r} from=  2.5e-09 to=  4.25e-08",
             f"drive_j             =  {joules(clock_fj + idle_fj)!r} from=  2.5e-09 to=  4.25e-08",
             f"idle_j              =  {joules(idle_fj)!r} from=  2.5e-09 to=  4.25e-08",
             "clk_rise            =  3.3e-11 targ=  3.8e-09 trig=  3.77e-09",
             "clk_fall            =  3.1e-11 targ=  5.06e-09 trig=  5.03e-09",
             "decisions 16"]
    reads = [VDD if period % 2 == 0 else 2e-5 for period in range(anatomy.DECISIONS + 1)]
    lines += [f"q_read {period} {q!r}" for period, q in enumerate(reads)]
    return "\n".join(lines) + "\n"


def node_read(period):
    kept, fell = ("outp", "outn") if period % 2 else ("outn", "outp")
    levels = {"intp_high": VDD, "intp_low": 2e-5, "intq_high": VDD, "intq_low": 2e-5, "tail_high": 0.53,
              "tail_low": 1e-5, f"{kept}_least": 0.9, f"{kept}_end": VDD, f"{fell}_least": 1e-5, f"{fell}_end": 1e-5}
    return f"node_read {period} " + " ".join(repr(levels[name]) for name in anatomy.READS)


def anatomy_log(supply_fj, clock_fj, branches=None, drop=()):
    branches = branch_split(supply_fj) if branches is None else branches
    lines = [bench_log(supply_fj, clock_fj)]
    lines += [f"branch_{name:<20} =  {joules(value)!r} from=  2.5e-09 to=  4.25e-08"
              for name, value in branches.items()]
    lines += [f"reset_{name:<20} =  {joules(value)!r} from=  2.5e-09 to=  4.25e-08"
              for name, value in (("tail", 6.0), ("m3", 3.0), ("m4", 3.0))]
    lines += [node_read(period) for period in range(1, anatomy.DECISIONS + 1)]
    text = "\n".join(lines) + "\n"
    for name in drop:
        text = re.sub(rf"(?m)^{name}\s*=.*\n", "", text)
    return text


def run_folder(root, anatomy_text, bench_text, name="synthetic"):
    folder = root / name
    (folder / "plain").mkdir(parents=True)
    shutil.copy(SCHEMATIC, folder / "plain" / "strongarm.spice")
    for bench, text in (("anatomy", anatomy_text), ("energy", bench_text)):
        if text is None:
            continue
        log = folder / ("anatomy" if bench == "anatomy" else "bench") / "spec" / bench / anatomy.CORNER / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return folder


def reread(root, name="synthetic"):
    return anatomy.main([name, "--reread", "--runs", str(root)])


# Budget rules

SHARES = {"large": (100.0, ("a",)), "small": (10.0, ("b",))}


@pytest.mark.parametrize("order", ["large first", "small first"])
@pytest.mark.parametrize("a, b, worst", [(106.0, 14.0, "large"), (103.0, 16.0, "small")])
def test_worst_share_is_the_one_furthest_over_in_fj(order, a, b, worst):
    budget = SHARES if order == "large first" else dict(reversed(SHARES.items()))
    groups = {"a": a, "b": b} if order == "large first" else {"b": b, "a": a}
    verdict = anatomy.judge(groups, budget, total_fj=110.0)
    assert verdict["worst"] == worst
    assert verdict["over"][0] == worst and set(verdict["over"]) == {"large", "small"}
    assert not verdict["met"] and verdict["misses"][:2] == ["total", worst]


def test_share_over_within_the_total_is_no_miss():
    verdict = anatomy.judge({"a": 90.0, "b": 12.0}, SHARES, total_fj=110.0)
    assert verdict["met"] and verdict["misses"] == []
    assert verdict["worst"] == "small" and verdict["over"] == ["small"]


def test_every_group_has_exactly_one_share():
    with pytest.raises(anatomy.AnatomyError, match="budget covers"):
        anatomy.judge({"a": 1.0, "b": 1.0, "c": 1.0}, SHARES)


def test_budget_shares_add_up_to_the_total():
    assert sum(share for share, _ in anatomy.BUDGET.values()) == pytest.approx(anatomy.TOTAL_FJ)


@pytest.mark.parametrize("total, code", [(188.01, 1), (187.99, 0)])
def test_total_over_188_fj_is_a_miss(tmp_path, capsys, total, code):
    clock = 39.0
    run_folder(tmp_path, anatomy_log(total - clock, clock), bench_log(total - clock, clock))
    assert reread(tmp_path) == code
    out = capsys.readouterr().out
    assert ("budget met" in out) == (code == 0)
    if code:
        assert "budget missed: total" in out and "over, miss" in out
    else:
        assert "over, within the total" in out
    assert (tmp_path / "synthetic" / "anatomy.json").is_file()


# Closure and logs

def test_groups_must_add_up_to_the_bench(tmp_path, capsys):
    run_folder(tmp_path, anatomy_log(150.0, 39.0), bench_log(150.0 + anatomy.CLOSURE_FJ + 0.05, 39.0))
    assert reread(tmp_path) == 2
    assert "add up to" in capsys.readouterr().err


def test_groups_within_tolerance_of_the_bench_pass(tmp_path):
    run_folder(tmp_path, anatomy_log(140.0, 39.0), bench_log(140.0 + anatomy.CLOSURE_FJ - 0.05, 39.0))
    assert reread(tmp_path) == 0


def test_unsensed_branch_fails(tmp_path, capsys):
    branches = branch_split(150.0)
    branches["second"] -= 1.0
    run_folder(tmp_path, anatomy_log(150.0, 39.0, branches), bench_log(150.0, 39.0))
    assert reread(tmp_path) == 2
    assert "not sensed" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda text: re.sub(r"(?m)^branch_second\s*=.*\n", "", text), "no branch_second"),
    (lambda text: re.sub(r"(?m)^reset_tail\s*=.*\n", "", text), "no reset_tail"),
    (lambda text: re.sub(r"(?m)^(branch_plates\s*=\s*)\S+", r"\1x", text), "cannot read 'x'"),
    (lambda text: re.sub(r"(?m)^(branch_plates\s*=\s*)\S+", r"\1nan", text), "not a finite"),
    (lambda text: text + "branch_intp = 1e-13\n", "given twice"),
    (lambda text: re.sub(r"(?m)^node_read 5 .*\n", "", text), "no node read for period 5"),
    (lambda text: re.sub(r"(?m)^node_read 5 (\S+ ){3}", "node_read 5 ", text), "garbled node read"),
    (lambda text: "", "no supply_j"),
])
def test_garbled_log_fails(tmp_path, capsys, damage, message):
    run_folder(tmp_path, damage(anatomy_log(150.0, 39.0)), bench_log(150.0, 39.0))
    assert reread(tmp_path) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["anatomy", "energy"])
def test_missing_log_fails(tmp_path, capsys, missing):
    logs = {"anatomy": anatomy_log(150.0, 39.0), "energy": bench_log(150.0, 39.0)} | {missing: None}
    run_folder(tmp_path, logs["anatomy"], logs["energy"])
    assert reread(tmp_path) == 2
    assert "run.log" in capsys.readouterr().err


def test_missing_integral_never_counts_as_zero():
    text = anatomy_log(150.0, 39.0, drop=("branch_outputs",))
    with pytest.raises(anatomy.AnatomyError, match="never counts as zero"):
        anatomy.parse(text)


# Study netlist

def test_every_vdd_terminal_goes_through_a_sense_source():
    text = anatomy.sensed(SCHEMATIC.read_text())
    for name, nodes, _ in anatomy.devices(text):
        if name.upper().startswith("VSENSE"):
            continue
        assert "VDD" not in (node.upper() for node in nodes), name
    assert re.search(r"(?m)^XM1 INTP INP TAIL_tail VSS ", text)
    assert re.search(r"(?m)^XM3 OUTN OUTP INTP_m3 VSS ", text)
    assert re.search(r"(?m)^XM9 INTP CLK VDD_intp VDD_intp ", text)


def test_device_on_vdd_outside_every_branch_fails():
    extra = "XZ1 VDD INP VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends strongarm"
    text = SCHEMATIC.read_text().replace(".ends strongarm", extra)
    with pytest.raises(anatomy.AnatomyError, match="XZ1 is on VDD"):
        anatomy.sensed(text)


# One simulation at ff_hot

def test_integrating_nodes_draw_about_c_vdd_swing(kit, tmp_path):
    """INTP and INTQ on the landed schematic against their capacitance from the device table."""
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice"
    init = (models / ".spiceinit").read_text() + "\nset num_threads=1\n"
    (tmp_path / ".spiceinit").write_text(init)
    deck = (ROOT / "benches/study/anatomy.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace(".include ../strongarm_dut.inc", (ROOT / "benches/strongarm_dut.inc").read_text())
    (tmp_path / "strongarm.spice").write_text(anatomy.sensed(SCHEMATIC.read_text()))
    (tmp_path / "run.sp").write_text(f"{title}\n.lib {models}/models/cornerMOSlv.lib mos_ff\n.temp 125\n"
                                     f".param vdd={VDD} vcm=0.7\n.include strongarm.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=240,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    measures, reads = anatomy.parse(result.stdout)
    found = anatomy.levels(reads, VDD)
    elements = anatomy.devices(SCHEMATIC.read_text())
    bench = anatomy.energy.figures(result.stdout, VDD)["energy_fj"]
    groups, _ = anatomy.anatomy(measures, anatomy.charges(kit, elements, found), VDD, bench)
    drawn = sum(groups[name] for name in anatomy.BUDGET["INTP and INTQ"][1])

    data = sizing.device_table(kit)["ff_hot"]
    devices = anatomy.view(elements)
    expected = 0.0
    for node in anatomy.NODES:
        low, high = found[node]
        parts = sizing.node_capacitance(kit, devices, data, low, high)
        expected += sum(parts[name] for name in anatomy.NODE_PARTS) * VDD * (high - low) * 1e15
    assert 0.75 < drawn / expected < 1.33, f"{drawn:.1f} fJ drawn against {expected:.1f} fJ from C x VDD x swing"
