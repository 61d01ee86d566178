import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import resolution  # noqa: E402

SLOW = (ROOT / "tests/cases/resolution_ss_cold.txt").read_text()
QUICK = (ROOT / "tests/cases/resolution_tt.txt").read_text()


def lines(text, kind, sense=None):
    return [line for line in text.splitlines()
            if line.split()[0] == kind and (sense is None or line.split()[1] == str(sense))]


def replace_line(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_slow_corner_case():
    figures = resolution.figures(SLOW, 1.08)
    assert figures["trip_mv"] == pytest.approx(1.5366, abs=1e-4)
    assert figures["resolution_high_mv"] == pytest.approx(0.163264)
    assert figures["resolution_low_mv"] == pytest.approx(0.720148)
    assert figures["resolution_mv"] == figures["resolution_low_mv"]
    assert figures["resolution_high_at_floor"] == figures["resolution_low_at_floor"] == 0
    assert figures["unfinished_trials"] == 2


def test_quick_corner_resolves_at_the_floor():
    figures = resolution.figures(QUICK, 1.2)
    assert figures["resolution_mv"] == pytest.approx(1e-4)
    assert figures["resolution_high_at_floor"] == figures["resolution_low_at_floor"] == 1


def swap_senses(text):
    """The same log with the two polarities' searches exchanged, so the worst sits on the other side."""
    high, low = lines(text, "resolve", 1) + lines(text, "smallest", 1), lines(text, "resolve", -1) + lines(text, "smallest", -1)
    kept = [line for line in text.splitlines() if line not in high + low]

    def flip(line):
        words = line.split()
        words[1] = str(-int(words[1]))
        if words[0] == "resolve":
            # Q and OUTP - OUTN mirror about the middle of the supply
            supply = float(words[6])
            words[3], words[4] = f"{supply - float(words[3]):g}", f"{supply - float(words[4]):g}"
            words[5] = f"{-float(words[5]):g}"
        return " ".join(words)

    return "\n".join(kept + [flip(line) for line in low] + [flip(line) for line in high])


def test_worst_polarity_in_both_orders():
    figures = resolution.figures(swap_senses(SLOW), 1.08)
    assert figures["resolution_high_mv"] == pytest.approx(0.720148)
    assert figures["resolution_low_mv"] == pytest.approx(0.163264)
    assert figures["resolution_mv"] == pytest.approx(0.720148)


def test_rail_just_missed_and_just_reached():
    # the smallest overdrive that reached the rail for Q high read 0.978629 V, against 0.972 V
    line = lines(SLOW, "resolve", 1)[-2]
    assert line.startswith("resolve 1 0.000163264 ")
    missed = replace_line(SLOW, line, line.replace(" 0.978629 ", " 0.971999 "))
    with pytest.raises(resolution.ResolutionError, match="does not follow from the trials"):
        resolution.figures(missed, 1.08)
    reached = replace_line(SLOW, line, line.replace(" 0.978629 ", " 0.972001 "))
    assert resolution.figures(reached, 1.08)["resolution_high_mv"] == pytest.approx(0.163264)


def test_narrowed_bracket_just_too_wide():
    narrowed = lines(SLOW, "narrowed")[0]
    wide = replace_line(SLOW, narrowed, "narrowed 0.00153654 0.00153675")
    last = lines(SLOW, "narrow")[-1]
    wide = replace_line(wide, last, last.replace("0.00153666", "0.00153675"))
    with pytest.raises(resolution.ResolutionError, match="wide, over 0.00020 mV"):
        resolution.figures(wide, 1.08)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("smallest -1")),
     "Q low: the search did not finish"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("narrowed")),
     "narrowing of the trip point did not finish"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("trip 0 0")),
     "the search did not finish"),
    (lambda text: replace_line(text, "resolve 1 0.01 1.05868E-09 1.08 1.08 1.08", "resolve 1 0.01 1.05868E-09 1.08 1.08"),
     "garbled resolve line"),
    (lambda text: replace_line(text, "resolve 1 0.01 1.05868E-09 1.08 1.08 1.08", "resolve 1 0.01 1.05868E-09 nan 1.08 1.08"),
     "not a finite number"),
    (lambda text: replace_line(text, "resolve 1 0.01 1.05868E-09 1.08 1.08 1.08", "resolve 1 0.01 1.05868E-09 0.5 1.08 1.08"),
     "did not reach its rail even 10 mV"),
    (lambda text: replace_line(text, "resolve 1 0.01 1.05868E-09 1.08 1.08 1.08", "resolve 1 0.01 0.5 1.08 1.08 1.08"),
     "not at the opposite rail"),
    (lambda text: replace_line(text, "resolve 1 0.000562342 1.07132E-09 1.07994 1.08 1.08",
                               "resolve 1 0.000562342 1.07132E-09 0.5 1.08 1.08"),
     "not monotonic"),
    (lambda text: replace_line(text, "resolve 1 0.000562342 1.07132E-09 1.07994 1.08 1.08",
                               "resolve 1 0.000562342 1.07132E-09 1.07994 -1.08 1.08"),
     "against OUTP - OUTN"),
    (lambda text: replace_line(text, "edge 0.00176359 1.07977", "edge 0.00176359 -1.07977"),
     "not within the opened bracket"),
    (lambda text: "", "no untrimmed trip search"),
])
def test_damaged_logs_fail(damage, message):
    with pytest.raises(ValueError, match=message):
        resolution.figures(damage(SLOW), 1.08)


def test_missing_log_fails(tmp_path, capsys):
    assert resolution.main(["--log", str(tmp_path / "run.log"), "--vdd", "1.08"]) == 1
    assert "resolution:" in capsys.readouterr().err


def test_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(SLOW)
    assert resolution.main(["--log", str(log), "--vdd", "1.08"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["resolution_mv"]) == pytest.approx(0.720148)
