import json

import pytest

from duclay import offset_check


def report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return path


@pytest.mark.parametrize("predicted, sigma, within", [
    (7.49, 10.0, False),
    (7.51, 10.0, True),
    (13.29, 10.0, True),
    (13.31, 10.0, False),
])
def test_band_edges(predicted, sigma, within):
    assert offset_check.compare(predicted, sigma)[0] is within


def test_factor_of_two_fails_both_ways():
    assert not offset_check.compare(2 * 5.6, 5.6)[0]
    assert not offset_check.compare(5.6, 2 * 5.6)[0]


def test_extracted_figure_comes_first(tmp_path):
    path = report(tmp_path, {"spec.offset_sigma.schematic": 5.0, "spec.offset_sigma": 6.0})
    assert offset_check.measured(path) == (6.0, "spec.offset_sigma")
    path = report(tmp_path, {"spec.offset_sigma.schematic": 5.0})
    assert offset_check.measured(path) == (5.0, "spec.offset_sigma.schematic")


@pytest.mark.parametrize("figures, message", [
    ({}, "not measured"),
    ({"spec.offset_sigma.schematic": "5.6"}, "not a positive number"),
    ({"spec.offset_sigma.schematic": 0.0}, "not a positive number"),
    ({"spec.offset_sigma.schematic": float("nan")}, "not a positive number"),
])
def test_missing_or_garbled_figure_fails(tmp_path, figures, message):
    with pytest.raises(offset_check.CheckError, match=message):
        offset_check.measured(report(tmp_path, figures))


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(offset_check.CheckError, match="cannot read"):
        offset_check.measured(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{ not json")
    with pytest.raises(offset_check.CheckError, match="not a sign-off report"):
        offset_check.measured(tmp_path / "report.json")
    assert offset_check.main([str(tmp_path / "report.json")]) == 2


def test_estimate_against_a_report(tmp_path):
    # The chosen sizing's estimate is 7.65 mV; the 40 samples at tt of the study on its
    # schematic with the budget's wiring gave 7.12 mV (document Sizing against the
    # capacitance budget). Twice that, or half, is outside the band.
    assert offset_check.main([str(report(tmp_path, {"spec.offset_sigma.schematic": 7.12}))]) == 0
    assert offset_check.main([str(report(tmp_path, {"spec.offset_sigma.schematic": 2 * 7.12}))]) == 1
    assert offset_check.main([str(report(tmp_path, {"spec.offset_sigma.schematic": 7.12 / 2}))]) == 1
