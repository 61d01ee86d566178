import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trip  # noqa: E402

VDD = 1.2


def search(code, trip_volts, window=24e-3, steps=trip.STEPS, estimate=None, plates=True, side=0, rounds=4):
    """Log lines of one search as benches/trip_search.inc writes them, around a known trip point."""
    estimate = trip_volts if estimate is None else estimate
    low, high = estimate - window, estimate + window
    head = f"{code} {side}"
    lines = [f"estimate {head} {estimate!r} {low!r} {high!r}"]
    if plates:
        lines += [f"plate {head} plp0 0.02", f"plate {head} plq4 0.03"]
    for _ in range(rounds):
        start_low, start_high = low, high
        lines.append(f"window {head} {low!r} {high!r}")
        for _ in range(steps):
            middle = (low + high) / 2
            if middle > trip_volts:
                high = middle
                lines.append(f"trial {head} {middle!r} 1 {VDD} 1.1")
            else:
                low = middle
                lines.append(f"trial {head} {middle!r} 0 6.7e-08 -1.1")
        if high == start_high:
            low, high = start_high, start_high + 2 * window
        elif low == start_low:
            low, high = start_low - 2 * window, start_low
        else:
            break
    lines.append(f"trip {head} {low!r} {high!r}")
    return "\n".join(lines) + "\n"


def trim_log(untrimmed, top, bottom, again=None, **options):
    again = untrimmed if again is None else again
    return (search(0, untrimmed) + search(15, top, estimate=top + 3e-3, **options)
            + search(-16, bottom, estimate=bottom - 3e-3) + search(0, again, side=1))


def test_offset_from_a_search():
    result = trip.figures("offset", search(0, 3.2e-3), VDD)
    # the trip point is known to half the final bracket
    assert result["offset_mv"] == pytest.approx(3.2, abs=0.025)


def test_trim_run_at_tt():
    text = (ROOT / "tests/cases/trim_tt_search.txt").read_text()
    result = trip.figures("trim", text, VDD)
    # the three trips of that run, read off its trip lines
    assert result["trip_untrimmed_mv"] == pytest.approx(2.345, abs=0.001)
    assert result["trip_top_mv"] == pytest.approx(76.060, abs=0.001)
    assert result["trip_bottom_mv"] == pytest.approx(-76.057, abs=0.001)
    assert result["trim_range_mv"] == pytest.approx(76.060 - 2.345, abs=0.002)
    assert result["step_mv"] == pytest.approx((76.060 + 76.057) / 31, abs=0.001)
    assert result["unfinished_trials"] == 0
    assert result["plate_excursion_mv"] == pytest.approx(max(result[name] for name in result if name.startswith("excursion_")))


@pytest.mark.parametrize("top, bottom, smaller", [(0.050, -0.045, "down"), (0.045, -0.050, "up")])
def test_range_is_the_smaller_shift(top, bottom, smaller):
    result = trip.figures("trim", trim_log(0.0, top, bottom), VDD)
    assert result["trim_range_mv"] == pytest.approx(45.0, abs=0.05)
    assert result[f"shift_{smaller}_mv"] == pytest.approx(45.0, abs=0.05)
    assert result["step_mv"] == pytest.approx(95.0 / 31, abs=0.005)


def test_reversed_trim_sense_gives_a_negative_range():
    assert trip.figures("trim", trim_log(0.0, -0.05, 0.05), VDD)["trim_range_mv"] < 0


# each trip point is known to half a 0.047 mV bracket, so a difference to 0.047 mV
@pytest.mark.parametrize("again", [0.64e-3, 0.36e-3])
def test_hysteresis_either_way(again):
    result = trip.figures("trim", trim_log(0.5e-3, 0.05, -0.05, again=again), VDD)
    assert result["hysteresis_mv"] == pytest.approx(0.14, abs=0.047)


@pytest.mark.parametrize("again", [0.76e-3, 0.24e-3])
def test_hysteresis_just_past_its_bound_fails(again):
    with pytest.raises(trip.SearchError, match="after one for Q high"):
        trip.figures("trim", trim_log(0.5e-3, 0.05, -0.05, again=again), VDD)


def test_trim_without_the_second_side_fails():
    text = search(0, 0.0) + search(15, 0.05) + search(-16, -0.05)
    with pytest.raises(trip.SearchError, match="0 after Q high"):
        trip.figures("trim", text, VDD)


def test_bracket_just_inside_and_just_past_the_tolerance():
    # ten halvings of a window 2 w wide leave 2 w / 1024, against a tolerance of 0.05 mV
    inside = 0.049e-3 * 1024 / 2
    past = 0.051e-3 * 1024 / 2
    assert "offset_mv" in trip.figures("offset", search(0, 1e-3, window=inside), VDD)
    with pytest.raises(trip.SearchError, match="wide"):
        trip.figures("offset", search(0, 1e-3, window=past), VDD)


@pytest.mark.parametrize("trip_volts, side", [(40e-3, "above"), (-40e-3, "below")])
def test_search_that_never_crosses(trip_volts, side):
    with pytest.raises(trip.SearchError, match=f"lies {side} the window"):
        trip.figures("offset", search(0, trip_volts, estimate=0.0, rounds=1), VDD)


@pytest.mark.parametrize("trip_volts", [0.13, -0.13])
def test_window_moves_to_a_far_trip_point(trip_volts):
    # 130 mV from the estimate is in the fourth window of 48 mV: -24 to 24, 24 to 72, 72 to 120, 120 to 168
    text = search(0, trip_volts, estimate=0.0)
    assert text.count("window") == 4
    assert trip.figures("offset", text, VDD)["offset_mv"] == pytest.approx(trip_volts * 1e3, abs=0.025)


def test_trip_point_beyond_the_last_window_fails():
    with pytest.raises(trip.SearchError, match="lies above the window"):
        trip.figures("offset", search(0, 0.2, estimate=0.0), VDD)


def test_window_moved_after_a_crossing_fails():
    text = search(0, 0.05, estimate=0.0)
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("trial"))
    words = lines[first].split()
    lines[first] = " ".join(words[:4] + ["1", str(VDD), "1.1"])
    with pytest.raises(trip.SearchError, match="crossed the trip point"):
        trip.figures("offset", "\n".join(lines), VDD)


def test_window_moved_the_wrong_way_fails():
    text = search(0, 0.05, estimate=0.0)
    second = [line for line in text.splitlines() if line.startswith("window")][1]
    _, code, side, low, high = second.split()
    moved = f"window {code} {side} {float(low) - 0.096!r} {float(high) - 0.096!r}"
    with pytest.raises(trip.SearchError, match="moved away"):
        trip.figures("offset", text.replace(second, moved), VDD)


def with_reading(text, index, q, split):
    """The search with trial `index` read as Q = q and OUTP - OUTN = split; its decision is kept."""
    lines = text.splitlines()
    trials = [k for k, line in enumerate(lines) if line.startswith("trial")]
    words = lines[trials[index]].split()
    lines[trials[index]] = " ".join(words[:5] + [repr(q), repr(split)])
    return "\n".join(lines) + "\n"


def last_decision(text):
    return int([line for line in text.splitlines() if line.startswith("trial")][-1].split()[4])


def test_trial_decided_by_the_outputs_before_q_follows():
    # the first trial sits on the estimate, 2 mV above the trip point; its outputs
    # have split for Q high, but Q still shows the low of the conditioning decision
    text = with_reading(search(0, 1e-3, estimate=3e-3), 0, 1e-3, 0.9)
    result = trip.figures("offset", text, VDD)
    assert result["offset_mv"] == pytest.approx(1.0, abs=0.025)
    assert result["unfinished_trials"] == 1


@pytest.mark.parametrize("inside, counted", [(True, 0), (False, 1)])
@pytest.mark.parametrize("target", [1.0e-3, 1.02e-3])
def test_rail_bounds_a_finished_trial(target, inside, counted):
    # the last trial, within the bracket, read with Q 1 mV inside or short of the rail it went to
    text = search(0, target)
    high = last_decision(text) == 1
    rail = (1 - trip.RAIL_FRACTION) * VDD if high else trip.RAIL_FRACTION * VDD
    q = rail + (1e-3 if high == inside else -1e-3)
    text = with_reading(text, -1, q, 0.2 if high else -0.2)
    assert trip.figures("offset", text, VDD)["unfinished_trials"] == counted


@pytest.mark.parametrize("split, fails", [(1.01e-3, False), (0.99e-3, True), (-1.01e-3, False), (-0.99e-3, True)])
def test_undecided_trial_away_from_the_trip(split, fails):
    # the first trial is 2 mV from the trip point, so its outputs must be at least SPLIT_V apart;
    # a trial decided low sits below the trip point, so the estimate is put there
    estimate = 3e-3 if split > 0 else -1e-3
    text = with_reading(search(0, 1e-3, estimate=estimate), 0, 0.6, split)
    if fails:
        with pytest.raises(trip.SearchError, match="is undecided"):
            trip.figures("offset", text, VDD)
    else:
        assert trip.figures("offset", text, VDD)["unfinished_trials"] == 1


def test_undecided_trial_at_the_trip_is_taken():
    text = search(0, 1e-3)
    text = with_reading(text, -1, 0.5, 1e-5 if last_decision(text) else -1e-5)
    assert trip.figures("offset", text, VDD)["offset_mv"] == pytest.approx(1.0, abs=0.025)


def test_decision_against_the_outputs_fails():
    # the first trial decided Q high, but its outputs say low
    text = with_reading(search(0, 1e-3, estimate=3e-3), 0, VDD, -0.3)
    with pytest.raises(trip.SearchError, match="decided 1 against OUTP - OUTN = -300 mV"):
        trip.figures("offset", text, VDD)


def test_short_search_fails():
    with pytest.raises(trip.SearchError, match="9 trials"):
        trip.figures("offset", search(0, 1e-3, steps=9), VDD)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("trial 0 0 ", "trial 0 0 x", 1), "cannot read"),
    (lambda text: text.replace(" 1 1.2", " 2 1.2", 1), "garbled decision"),
    (lambda text: text.replace(" 1 1.2 1.1", " 1 1.2", 1), "garbled trial"),
    (lambda text: text.replace("trip 0", "trip zero"), "garbled code or side"),
    (lambda text: text.replace("trip 0 0", "trip 0 2"), "garbled code or side"),
    (lambda text: text.replace("estimate 0 0 ", "estimate 0 0 1 ", 1), "garbled estimate"),
    (lambda text: text.rsplit("trip", 1)[0], "did not finish"),
    (lambda text: "", "no search"),
])
def test_garbled_log_fails(damage, message):
    with pytest.raises(trip.SearchError, match=message):
        trip.figures("offset", damage(search(0, 1e-3)), VDD)


def test_bracket_that_does_not_follow_from_the_trials():
    text = search(0, 1e-3)
    last = text.strip().splitlines()[-1]
    _, code, side, low, high = last.split()
    text = text.replace(last, f"trip {code} {side} {float(low) - 1e-5!r} {high}")
    with pytest.raises(trip.SearchError, match="does not follow"):
        trip.figures("offset", text, VDD)


def test_trim_without_plate_lines_fails():
    text = trim_log(0.0, 0.05, -0.05, plates=False)
    with pytest.raises(trip.SearchError, match="no plate line"):
        trip.figures("trim", text, VDD)


def test_missing_log_and_unset_supply_exit_non_zero(tmp_path):
    script = str(ROOT / "benches/trip.py")
    missing = subprocess.run([sys.executable, script, "offset", "--log", str(tmp_path / "run.log"), "--vdd", "1.2"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "run.log" in missing.stderr
    (tmp_path / "run.log").write_text(search(0, 1e-3))
    unset = subprocess.run([sys.executable, script, "offset", "--log", str(tmp_path / "run.log")],
                           capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert unset.returncode != 0 and "SIGNOFF_VDD" in unset.stderr
    done = subprocess.run([sys.executable, script, "offset", "--log", str(tmp_path / "run.log"), "--vdd", "1.2"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("offset_mv = ")


def decision_log(times, start=1e-9):
    """Searches at the three codes with a delay line for each sense; times maps (code, sense) to seconds."""
    text = ""
    for code, trip_volts in ((0, 2e-3), (15, 0.06), (-16, -0.06)):
        text += search(code, trip_volts)
        for sense in (1, -1):
            text += f"delay {code} 0 {sense} {times.get((code, sense), 400e-12)!r} {start!r}\n"
    return text


@pytest.mark.parametrize("slowest", [(0, 1), (-16, -1)])
def test_decision_time_is_the_slowest(slowest):
    result = trip.figures("decision", decision_log({slowest: 480e-12, (15, 1): 450e-12}), VDD)
    assert result["tdec_ps"] == pytest.approx(480.0)
    assert result["tdec_rise_15_ps"] == pytest.approx(450.0)


def test_decision_without_one_sense_fails():
    text = "\n".join(line for line in decision_log({}).splitlines() if not line.startswith("delay 15 0 -1"))
    with pytest.raises(trip.SearchError, match="no decision time for QB rising"):
        trip.figures("decision", text, VDD)


def test_decision_from_the_wrong_rail_fails():
    with pytest.raises(trip.SearchError, match="not at the opposite rail"):
        trip.figures("decision", decision_log({}, start=0.2), VDD)


@pytest.mark.parametrize("delay", [0.0, 1.3e-9])
def test_decision_time_outside_the_high_phase_fails(delay):
    with pytest.raises(trip.SearchError, match="outside the clock's high phase"):
        trip.figures("decision", decision_log({(0, 1): delay}), VDD)
