import re
import shutil
from pathlib import Path

import pytest

from duclay import trim_budget
from duclay.trim_budget import BudgetError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/trim_budget"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_cold", "fs_cold")
BOUNDS = {"trim.trim_range_mv": ("min", 40.0), "decision.tdec_ps": ("max", 500.0), "energy.energy_fj": ("max", 200.0)}


def figures(step=5.0, half=2.45, quarter=1.25, **special):
    """Equal figures at every corner, with the named corners given their own (step, TRIMH, TRIMQ)."""
    result = {name: {"step_mv": step, "trimh_mv": half, "trimq_mv": quarter} for name in CORNERS}
    for name, (s, h, q) in special.items():
        result[name] = {"step_mv": s, "trimh_mv": h, "trimq_mv": q}
    return result


# Corners and limits

def test_corners_come_from_the_corner_file():
    assert trim_budget.corner_names() == CORNERS


def test_limits_of_the_three_margins():
    bounds = trim_budget.limits()
    for figure, bound in BOUNDS.items():
        assert bounds[figure] == bound
    assert bounds[trim_budget.RESIDUAL_FIGURE] == ("max", 1.5)


def test_limits_through_an_include_give_the_own_rows():
    bounds = trim_budget.limits(ROOT / "signoff/strongarm.toml")
    assert bounds["trim.plate_excursion_mv"] == ("max", 50.0)
    for figure, bound in BOUNDS.items():
        assert bounds[figure] == bound


def test_included_limits_bind_first(tmp_path):
    row = '[[spec]]\nname = "{name}"\nfigure = "energy.energy_fj"\nmax = {value}\n'
    (tmp_path / "locked.toml").write_text(row.format(name="energy", value=200))
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "locked.toml"}"\n' + row.format(name="loose", value=300))
    assert trim_budget.limits(tmp_path / "own.toml")["energy.energy_fj"] == ("max", 200.0)
    (tmp_path / "locked.toml").write_text(f'include = "{tmp_path / "own.toml"}"\n')
    with pytest.raises(BudgetError, match="includes itself"):
        trim_budget.limits(tmp_path / "own.toml")


def test_corner_file_without_corners_fails(tmp_path):
    (tmp_path / "corners.toml").write_text('kind = "analog"\n')
    with pytest.raises(BudgetError, match="no list of named corners"):
        trim_budget.corner_names(tmp_path / "corners.toml")
    with pytest.raises(BudgetError, match="cannot read"):
        trim_budget.corner_names(tmp_path / "missing.toml")


# Levels within one step

def test_hand_worked_levels():
    # step 8.0, TRIMH 3.6, TRIMQ 1.8: levels at 0, 1.8, 3.6, 5.4 and 8.0, so the
    # gaps are 1.8, 1.8, 1.8 and 2.6 and the last one is the widest
    levels = trim_budget.levels(8.0, 3.6, 1.8)
    assert levels.trimh_fraction == pytest.approx(0.45)
    assert levels.trimq_fraction == pytest.approx(0.225)
    assert levels.gaps_mv == pytest.approx((1.8, 1.8, 1.8, 2.6))
    assert levels.widest_mv == pytest.approx(2.6)
    assert levels.nearer_mv == pytest.approx(1.3)
    assert levels.farther_mv == pytest.approx(2.6)


@pytest.mark.parametrize("half, quarter, gaps, widest", [
    # TRIMQ large: the first and third gaps (q) are the widest
    (4.4, 2.6, (2.6, 1.8, 2.6, 1.0), 2.6),
    # TRIMQ small: the middle gap (h - q) is the widest
    (4.4, 1.6, (1.6, 2.8, 1.6, 2.0), 2.8),
    # TRIMH small: the last gap (s - h - q) is the widest
    (3.0, 1.6, (1.6, 1.4, 1.6, 3.4), 3.4),
])
def test_widest_gap_wherever_it_falls(half, quarter, gaps, widest):
    levels = trim_budget.levels(8.0, half, quarter)
    assert levels.gaps_mv == pytest.approx(gaps)
    assert levels.widest_mv == pytest.approx(widest)
    assert levels.nearer_mv == pytest.approx(widest / 2)


def test_fine_element_of_the_wrong_sign_folds_into_the_step():
    # TRIMQ at -1.0 puts levels 1.0 below the step level and below TRIMH, so
    # within one step they sit at 0, 3.0, 4.0 and 7.0
    levels = trim_budget.levels(8.0, 4.0, -1.0)
    assert levels.gaps_mv == pytest.approx((3.0, 1.0, 3.0, 1.0))
    assert levels.widest_mv == pytest.approx(3.0)


@pytest.mark.parametrize("step, half, quarter, message", [
    ("5.0", 2.45, 1.25, "step is '5.0'"),
    (5.0, None, 1.25, "TRIMH shift is None"),
    (5.0, 2.45, float("nan"), "TRIMQ shift is nan"),
    (float("inf"), 2.45, 1.25, "step is inf"),
    (5.0, True, 1.25, "TRIMH shift is True"),
    (0.0, 2.45, 1.25, "not positive"),
    (-5.0, 2.45, 1.25, "not positive"),
])
def test_garbled_value_fails(step, half, quarter, message):
    with pytest.raises(BudgetError, match=message):
        trim_budget.levels(step, half, quarter)


# Budget over the corners

@pytest.mark.parametrize("corner", ["tt", "fs_cold"])
def test_largest_step_at_either_end(corner):
    result = trim_budget.budget(figures(**{corner: (7.4, 3.6, 1.85)}), CORNERS)
    assert result.largest_step_corner == corner
    # levels at 0, 1.85, 3.6, 5.45 and 7.4
    assert result.nearer_there_mv == pytest.approx(1.95 / 2)
    assert result.farther_there_mv == pytest.approx(1.95)
    assert result.worst_nearer == (corner, pytest.approx(1.95 / 2))
    assert result.worst_farther == (corner, pytest.approx(1.95))


@pytest.mark.parametrize("largest, worst", [("tt", "fs_cold"), ("fs_cold", "tt")])
def test_worst_residual_away_from_the_largest_step(largest, worst):
    # a TRIMQ far from a quarter step leaves a wide gap at a smaller step
    result = trim_budget.budget(figures(**{largest: (7.0, 3.5, 1.75), worst: (6.0, 2.0, 1.0)}), CORNERS)
    assert result.largest_step_corner == largest
    assert result.nearer_there_mv == pytest.approx(0.875)
    assert result.worst_nearer == (worst, pytest.approx(1.5))
    assert result.worst_farther == (worst, pytest.approx(3.0))


@pytest.mark.parametrize("quarter, missed", [(1.99, True), (2.0, False), (3.0, False), (3.01, True)])
def test_quarter_fraction_band(quarter, missed):
    result = trim_budget.budget(figures(**{"ff_hot": (10.0, 4.9, quarter)}), CORNERS)
    assert result.corners["ff_hot"].trimq_fraction == pytest.approx(quarter / 10)
    assert result.trimq_misses == ([("ff_hot", pytest.approx(quarter / 10))] if missed else [])


def test_every_quarter_fraction_miss_is_listed():
    result = trim_budget.budget(figures(**{"tt": (10.0, 4.9, 1.99), "fs_cold": (10.0, 4.9, 3.01)}), CORNERS)
    assert [name for name, _ in result.trimq_misses] == ["tt", "fs_cold"]


def test_missing_corner_fails():
    values = figures()
    del values["ff_cold"]
    with pytest.raises(BudgetError, match="no figure at ff_cold"):
        trim_budget.budget(values, CORNERS)


def test_unknown_corner_fails():
    values = figures()
    values["ff_warm"] = values["tt"]
    with pytest.raises(BudgetError, match="ff_warm is not a corner"):
        trim_budget.budget(values, CORNERS)


@pytest.mark.parametrize("value, message", [("2.4x", "'2.4x'"), (float("nan"), "nan"), (float("-inf"), "-inf")])
def test_garbled_value_at_one_corner_fails(value, message):
    values = figures()
    values["sf_cold"]["trimh_mv"] = value
    with pytest.raises(BudgetError, match=f"sf_cold: TRIMH shift is {message}"):
        trim_budget.budget(values, CORNERS)


def test_missing_figure_at_one_corner_fails():
    values = figures()
    del values["ss_hot"]["trimq_mv"]
    with pytest.raises(BudgetError, match="ss_hot: no 'trimq_mv'"):
        trim_budget.budget(values, CORNERS)


# Margins

def spread(worst, at, others):
    return {name: (worst if name == at else others) for name in CORNERS}


@pytest.mark.parametrize("corner", ["tt", "fs_cold"])
def test_smallest_margin_of_a_minimum(corner):
    found = trim_budget.margins({"trim_range_mv": spread(45.5, corner, 75.0)}, CORNERS, BOUNDS)
    margin = found["trim_range_mv"]
    assert (margin.corner, margin.figure, margin.limit) == (corner, 45.5, 40.0)
    assert margin.margin == pytest.approx(5.5)


@pytest.mark.parametrize("corner", ["tt", "fs_cold"])
def test_smallest_margin_of_a_maximum(corner):
    found = trim_budget.margins({"tdec_ps": spread(763.8, corner, 350.0), "energy_fj": spread(180.0, corner, 150.0)},
                                CORNERS, BOUNDS)
    assert (found["tdec_ps"].corner, found["tdec_ps"].margin) == (corner, pytest.approx(-263.8))
    assert (found["energy_fj"].corner, found["energy_fj"].margin) == (corner, pytest.approx(20.0))


def test_margin_with_a_missing_corner_or_garbled_value_fails():
    values = spread(45.5, "tt", 75.0)
    del values["ss_cold"]
    with pytest.raises(BudgetError, match="trim_range_mv: no figure at ss_cold"):
        trim_budget.margins({"trim_range_mv": values}, CORNERS, BOUNDS)
    with pytest.raises(BudgetError, match="energy_fj at ff_hot is 'n/a'"):
        trim_budget.margins({"energy_fj": spread("n/a", "ff_hot", 150.0)}, CORNERS, BOUNDS)
    with pytest.raises(BudgetError, match="no limit is known for noise_mv"):
        trim_budget.margins({"noise_mv": spread(0.8, "tt", 0.8)}, CORNERS, BOUNDS)


# Sign-off run folders

@pytest.fixture
def case(tmp_path):
    """Run folders of probe_tail16, with the logs under their sign-off names."""
    # the logs are stored as .txt because the repository ignores *.log
    for source in CASE.rglob("*.txt"):
        target = tmp_path / source.relative_to(CASE).with_suffix(".log")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return tmp_path


def test_runs_of_probe_tail16(case):
    values, ranges = trim_budget.collect([case / "fine", case / "benches"], CORNERS)
    # trip_0_mv of the fine runs at ff_hot: 3.5249 untrimmed, 7.0523 with TRIMH, 5.4086 with TRIMQ
    assert values["ff_hot"]["step_mv"] == pytest.approx(7.38121)
    assert values["ff_hot"]["trimh_mv"] == pytest.approx(7.0523 - 3.5249)
    assert values["ff_hot"]["trimq_mv"] == pytest.approx(5.4086 - 3.5249)
    assert ranges["trim_range_mv"]["ss_cold"] == pytest.approx(45.5642)
    assert ranges["tdec_ps"]["ss_cold"] == pytest.approx(763.832)
    assert ranges["energy_fj"]["ff_hot"] == pytest.approx(245.7161, abs=1e-3)
    result = trim_budget.budget(values, CORNERS)
    assert result.largest_step_corner == "ff_hot"
    assert result.trimq_misses == []


def test_fine_runs_from_two_sweeps(case):
    # one run with --at th=0,1 and one with --at tq=0,1, in folders named by one pin each
    sources = {"th": "{corner}_th_{value}_tq_0.0", "tq": "{corner}_th_0.0_tq_{value}"}
    for corner in CORNERS:
        for pin, source in sources.items():
            for value in ("0.0", "1.0"):
                target = case / f"fine_{pin}/spec/fine/{corner}_{pin}_{value}"
                target.mkdir(parents=True)
                shutil.copy(case / "fine/spec/fine" / source.format(corner=corner, value=value) / "post.log", target)
    split = trim_budget.fine_shifts([case / "fine_th", case / "fine_tq"], CORNERS)
    assert split == trim_budget.fine_shifts([case / "fine"], CORNERS)


def test_run_without_a_fine_condition_fails(case):
    for folder in (case / "fine/spec/fine").glob("*_tq_1.0"):
        shutil.rmtree(folder)
    with pytest.raises(BudgetError, match="no run at tt with th = 0, tq = 1"):
        trim_budget.fine_shifts([case / "fine"], CORNERS)


def test_run_without_a_corner_fails(case):
    shutil.rmtree(case / "benches/spec/trim/sf_cold")
    with pytest.raises(BudgetError, match="the trim bench has no run at sf_cold"):
        trim_budget.collect([case / "fine", case / "benches"], CORNERS)


def test_run_without_a_bench_fails(case):
    with pytest.raises(BudgetError, match="no fine bench"):
        trim_budget.collect([case / "benches"], CORNERS)


@pytest.mark.parametrize("line, message", [
    ("trip_0_mv = 3.5x", "cannot read '3.5x'"),
    ("trip_0_mv = nan", "not a finite number"),
    ("trip_0_mv 3.5249", "garbled line"),
    ("trip_0_mv = 3.6", "given twice"),
])
def test_garbled_post_log_fails(case, line, message):
    log = case / "fine/spec/fine/ff_hot_th_0.0_tq_0.0/post.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(BudgetError, match=message):
        trim_budget.fine_shifts([case / "fine"], CORNERS)


def test_empty_or_missing_log_fails(case):
    (case / "benches/spec/trim/tt/post.log").write_text("")
    with pytest.raises(BudgetError, match="no step_mv, trim_range_mv"):
        trim_budget.collect([case / "fine", case / "benches"], CORNERS)
    (case / "benches/spec/trim/tt/post.log").unlink()
    with pytest.raises(BudgetError, match="cannot read"):
        trim_budget.collect([case / "fine", case / "benches"], CORNERS)


def test_energy_from_the_post_script_where_there_is_one(case):
    folder = case / "benches/spec/energy/ff_hot"
    (folder / "post.log").write_text("energy_fj = 187.5\nclock_fj = 38.1\n")
    _, ranges = trim_budget.collect([case / "fine", case / "benches"], CORNERS)
    assert ranges["energy_fj"]["ff_hot"] == pytest.approx(187.5)
    assert ranges["energy_fj"]["tt"] == pytest.approx(float(re.search(
        r"energy_fj = (\S+)", (case / "benches/spec/energy/tt/run.log").read_text()).group(1)))
    (folder / "post.log").write_text("clock_fj = 38.1\n")
    with pytest.raises(BudgetError, match="no energy_fj"):
        trim_budget.collect([case / "fine", case / "benches"], CORNERS)


def test_energy_log_with_a_garbled_figure_fails(case):
    log = case / "benches/spec/energy/ss_hot/run.log"
    log.write_text(log.read_text().replace("energy_fj = 1.", "energy_fj = x1."))
    with pytest.raises(BudgetError, match="cannot read 'x1"):
        trim_budget.collect([case / "fine", case / "benches"], CORNERS)


def test_mixed_fine_runs_fail(case):
    other = case / "other/spec/fine/tt"
    other.mkdir(parents=True)
    (other / "post.log").write_text("trip_0_mv = 2.5\n")
    with pytest.raises(BudgetError, match="disagree"):
        trim_budget.fine_shifts([case / "fine", case / "other"], CORNERS)


def test_unknown_folder_fails(case):
    shutil.copytree(case / "benches/spec/trim/tt", case / "benches/spec/trim/tt_vdd_1.1")
    with pytest.raises(BudgetError, match="vdd = 1.1 is not a setting"):
        trim_budget.collect([case / "fine", case / "benches"], CORNERS)


def test_table_of_probe_tail16(case, capsys):
    # ff_hot keeps 0.99 mV with the nearer level, but the decision time and energy miss
    assert trim_budget.main([str(case / "fine"), str(case / "benches")]) == 1
    table = capsys.readouterr().out
    assert "| ff_hot | 7.38 | 3.53 | 1.88 | 0.478 | 0.255 |" in table
    assert "0.99 mV at ff_hot with the nearer level kept" in table
    assert "| tdec_ps | at most 500 | ss_cold | 763.8 | -263.8 |" in table


def test_table_of_a_broken_run_fails(tmp_path, capsys):
    assert trim_budget.main([str(tmp_path)]) == 2
    assert "no trim bench" in capsys.readouterr().err
