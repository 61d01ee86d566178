import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import closure  # noqa: E402

CORNERS = closure.CORNERS


def passing():
    """Figures at every corner that hold every condition."""
    return {corner: {"trim_range_mv": 50.0, "energy_fj": 150.0, "trimh_fraction": 0.48, "trimq_fraction": 0.24,
                     "tdec_ps": 900.0, "resolution_high_mv": 0.3, "resolution_low_mv": 0.6} for corner in CORNERS}


def held(per_corner, sigma=7.0):
    return {name: holds for name, holds, _ in closure.verdict(per_corner, sigma)}


def test_a_candidate_that_holds_everything():
    assert all(held(passing()).values())


@pytest.mark.parametrize("name, value, condition", [
    ("trim_range_mv", 43.99, "range"),
    ("energy_fj", 188.01, "energy at ff_hot"),
    ("trimh_fraction", 0.399, "trimh_fraction"),
    ("trimh_fraction", 0.601, "trimh_fraction"),
    ("trimq_fraction", 0.199, "trimq_fraction"),
    ("trimq_fraction", 0.301, "trimq_fraction"),
    ("tdec_ps", 1250.0, "decision within the half period"),
    ("resolution_high_mv", 1.0001, "Q high at 1 mV by the read"),
    ("resolution_low_mv", 1.0001, "Q low at 1 mV by the read"),
])
def test_just_past_each_limit(name, value, condition):
    figures = passing()
    figures["ff_hot"][name] = value
    assert not held(figures)[condition]
    edge = {"trim_range_mv": 44.0, "energy_fj": 188.0, "trimh_fraction": 0.4 if value < 0.5 else 0.6,
            "trimq_fraction": 0.2 if value < 0.25 else 0.3, "tdec_ps": 1249.0, "resolution_high_mv": 1.0,
            "resolution_low_mv": 1.0}[name]
    figures["ff_hot"][name] = edge
    assert held(figures)[condition]


def test_offset_sigma_just_past_its_limit():
    assert held(passing(), 8.5)["offset sigma"]
    assert not held(passing(), 8.51)["offset sigma"]
    assert not held(passing(), None)["offset sigma"]


@pytest.mark.parametrize("name, condition", [("trim_range_mv", "range"), ("trimq_fraction", "trimq_fraction"),
                                             ("tdec_ps", "decision within the half period"),
                                             ("energy_fj", "energy at ff_hot"),
                                             ("resolution_low_mv", "Q low at 1 mV by the read")])
def test_a_figure_missing_at_one_corner_never_holds(name, condition):
    figures = passing()
    del figures["ff_hot"][name]
    holds = {entry[0]: entry for entry in closure.verdict(figures, 7.0)}
    assert not holds[condition][1]


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_range_in_both_orders(order):
    figures = passing()
    first, second = ("ss_cold", "ff_hot") if order == "low first" else ("ff_hot", "ss_cold")
    figures[first]["trim_range_mv"] = 43.0
    figures[second]["trim_range_mv"] = 45.0
    worst = {entry[0]: entry[2] for entry in closure.verdict(figures, 7.0)}["range"]
    assert worst == f"43.0 mV at {first}"


def write_samples(folder, values):
    for index, value in enumerate(values):
        log = folder / "spec" / "offset" / f"tt_sample_{index}" / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"offset_mv = {value}\nunfinished_trials = 0\n")


def test_offset_sigma_over_forty_samples(tmp_path):
    values = [(-1) ** index * (1 + index % 3) for index in range(40)]
    write_samples(tmp_path, values)
    mean = sum(values) / 40
    expected = (sum((value - mean) ** 2 for value in values) / 39) ** 0.5
    assert closure.offset_sigma("any", tmp_path) == (pytest.approx(expected), 40)


def test_offset_sigma_of_too_few_samples_or_a_lost_figure(tmp_path):
    write_samples(tmp_path / "short", [1.0] * 39)
    assert closure.offset_sigma("any", tmp_path / "short") == (None, 39)
    write_samples(tmp_path / "lost", [1.0] * 40)
    (tmp_path / "lost" / "spec" / "offset" / "tt_sample_7" / "post.log").write_text("trip: the search did not finish\n")
    assert closure.offset_sigma("any", tmp_path / "lost")[0] is None
