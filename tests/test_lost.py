import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lost  # noqa: E402
from test_trip import search  # noqa: E402

VDD = 1.08
HALF = VDD / 2


def reads(changes=None, skip=(), split=1.0):
    """Read lines of benches/lost.sp for all four runs, Q and QB at their rails unless changed.

    `changes` maps (source, clock, period) to (split, q, qb)."""
    changes = changes or {}
    lines = []
    for source, clock in lost.RUNS:
        for period in range(lost.PERIODS):
            if (source, clock, period) in skip:
                continue
            sense = lost.expected(period)
            values = (sense * split, VDD if sense > 0 else 0.0, 0.0 if sense > 0 else VDD)
            values = changes.get((source, clock, period), values)
            lines.append(f"read {source} {clock} {period} " + " ".join(repr(value) for value in values))
    return "\n".join(lines) + "\n"


def log(**options):
    return search(0, 0.9e-3) + reads(**options)


def test_every_decision_kept():
    result = lost.figures(log(), VDD)
    assert result["trip_mv"] == pytest.approx(0.9, abs=0.025)
    assert result["lost_decisions"] == 0
    assert result["lost_decisions_5kohm"] == 0
    assert result["core_split_mv"] == pytest.approx(1000.0)


def test_pattern_of_the_deck():
    # periods 1 to 4 at 30 mV, 13 to 16 at 3 mV, odd periods positive
    assert [lost.amplitude_mv(period) for period in (1, 4, 5, 8, 9, 12, 13, 16)] == [30, 30, 10, 10, 5, 5, 3, 3]
    assert [lost.expected(period) for period in (0, 1, 2, 15, 16)] == [-1, 1, -1, 1, -1]


@pytest.mark.parametrize("q, qb, kept", [(HALF + 1e-3, HALF - 1e-3, True), (HALF - 1e-3, HALF - 1e-3, False),
                                         (HALF + 1e-3, HALF + 1e-3, False), (0.0, VDD, False)])
def test_q_and_qb_just_either_side_of_half_supply(q, qb, kept):
    # period 13 asks for Q high at 3 mV, with the bench's clock source and ideal inputs
    result = lost.figures(log(changes={(0, 0, 13): (1.0, q, qb)}), VDD)
    assert result["lost_decisions"] == (0 if kept else 1)
    assert result["lost_at_3mv"] == (0 if kept else 1)
    assert result["lost_decisions_5kohm"] == 0


def test_q_low_just_above_half_supply_is_lost():
    result = lost.figures(log(changes={(0, 1, 6): (-1.0, HALF + 1e-3, VDD)}), VDD)
    assert (result["lost_decisions"], result["lost_at_10mv"]) == (1, 1)


def test_both_clocks_count_in_the_row_and_5kohm_beside_it():
    changes = {(0, 0, 9): (1.0, 0.0, VDD), (0, 1, 11): (1.0, 0.0, VDD), (1, 1, 1): (1.0, 0.0, VDD)}
    result = lost.figures(log(changes=changes), VDD)
    assert (result["lost_decisions"], result["lost_at_5mv"]) == (2, 2)
    assert (result["lost_decisions_5kohm"], result["lost_5kohm_at_30mv"]) == (1, 1)


def test_conditioning_period_is_not_counted():
    assert lost.figures(log(changes={(0, 0, 0): (1.0, VDD, 0.0)}), VDD)["lost_decisions"] == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_core_split_is_the_smallest_in_either_order(first, second):
    changes = {(0, 0, 13): (first, VDD, 0.0), (0, 1, 14): (-second, 0.0, VDD)}
    assert lost.figures(log(changes=changes), VDD)["core_split_mv"] == pytest.approx(300.0)


def test_wrong_sign_of_the_core_gives_a_negative_split():
    assert lost.figures(log(changes={(1, 0, 15): (-0.2, 0.0, VDD)}), VDD)["core_split_5kohm_mv"] == pytest.approx(-200.0)


@pytest.mark.parametrize("skip", [{(0, 0, 7)}, {(1, 1, 16)}, {(1, 0, period) for period in range(lost.PERIODS)}])
def test_missing_read_fails(skip):
    with pytest.raises(lost.LostError, match="no read"):
        lost.figures(log(skip=skip), VDD)


@pytest.mark.parametrize("line", ["read 0 0 3 1.0 1.08", "read 0 0 3 1.0 1.08 0.0 0.0", "read 0 x 3 1.0 1.08 0.0",
                                  "read 2 0 3 1.0 1.08 0.0", "read 0 0 17 1.0 1.08 0.0", "read 0 0 3 1.0 nan 0.0",
                                  "read 0 0 3 1.0 high 0.0"])
def test_garbled_read_fails(line):
    with pytest.raises(lost.LostError):
        lost.figures(log() + line + "\n", VDD)


def test_repeated_read_fails():
    with pytest.raises(lost.LostError, match="twice"):
        lost.figures(log() + "read 0 0 3 1.0 1.08 0.0\n", VDD)


def test_missing_or_broken_search_fails():
    with pytest.raises(lost.LostError, match="no trip search"):
        lost.figures(reads(), VDD)
    broken = search(0, 0.9e-3).replace("trip 0 0", "trip 0 0 0.1 0.2 #")
    with pytest.raises(lost.LostError, match="trip search"):
        lost.figures(broken + reads(), VDD)


def test_command_line_reads_the_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(changes={(0, 0, 13): (1.0, 0.0, VDD)}))
    assert lost.main(["--log", str(path), "--vdd", str(VDD)]) == 0
    path.write_text(reads())
    assert lost.main(["--log", str(path), "--vdd", str(VDD)]) == 1


def test_study_amplitudes_name_the_figures():
    result = lost.figures(log(changes={(0, 0, 9): (0.3, 0.0, VDD)}), VDD, (3, 2.5, 2, 1.5))
    assert (result["lost_at_2mv"], result["lost_at_2p5mv"], result["lost_at_3mv"]) == (1, 0, 0)
    assert "lost_5kohm_at_1p5mv" in result


@pytest.mark.parametrize("amplitudes", [(3, 2.5, 2), (3, 3, 2, 1.5)])
def test_amplitudes_that_do_not_fit_the_deck_fail(amplitudes):
    with pytest.raises(lost.LostError, match="different amplitudes"):
        lost.figures(log(), VDD, amplitudes)


def test_command_line_takes_the_amplitudes(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log())
    assert lost.main(["--log", str(path), "--vdd", str(VDD), "--amplitudes", "3,2.5,2,1.5"]) == 0
    assert "lost_at_1p5mv = 0" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        lost.main(["--log", str(path), "--vdd", str(VDD), "--amplitudes", "3,x"])
