import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import detector  # noqa: E402


def point(capacitance, enc, open_deg=60.0, closed_deg=55.0):
    return {"cdet_pf": capacitance, "enc_electrons": enc, "margin_open_deg": open_deg, "margin_closed_deg": closed_deg,
            "crossover_mhz": 17.0, "gain_mv_per_fc": 2.45}


def line(capacitances=(0, 5, 10, 20, 33), intercept=150.0, slope=12.0):
    return [point(c, intercept + slope * c) for c in capacitances]


def test_known_line():
    slope, intercept, used = detector.fit(line())
    assert slope == pytest.approx(12.0)
    assert intercept == pytest.approx(150.0)
    assert used == [0, 5, 10, 20, 33]


def test_point_excluded_by_its_margin():
    # a ringing loop integrates into a low ENC that would drag the intercept down
    points = line((5, 10, 20, 33)) + [point(0, 40.0, open_deg=48.0, closed_deg=33.6)]
    slope, intercept, used = detector.fit(points)
    assert 0 not in used
    assert slope == pytest.approx(12.0)
    assert intercept == pytest.approx(150.0)
    table = "\n".join(detector.table(points))
    assert "no, margin under 45 deg" in table
    assert detector.stable_range(points) == "margin of at least 45 deg from 5 to 33 pF of those run"


def test_margin_at_the_limit_is_fitted():
    points = line() + [point(40, 150 + 12 * 40, closed_deg=45.0)]
    _, _, used = detector.fit(points)
    assert 40 in used


def test_missing_figure_fails():
    points = line()
    del points[2]["gain_mv_per_fc"]
    with pytest.raises(detector.FitError, match="10 pF lacks gain_mv_per_fc"):
        detector.fit(points)


def test_missing_enc_fails_even_when_excluded():
    points = line((5, 10, 20)) + [point(0, None, closed_deg=30.0)]
    del points[-1]["enc_electrons"]
    with pytest.raises(detector.FitError, match="lacks enc_electrons"):
        detector.fit(points)


def test_nan_figure_fails():
    points = line()
    points[1]["margin_open_deg"] = float("nan")
    with pytest.raises(detector.FitError, match="5 pF has margin_open_deg"):
        detector.fit(points)


def test_fewer_than_two_fitted_points_fail():
    points = [point(0, 200.0, closed_deg=30.0), point(5, 260.0, closed_deg=40.0), point(10, 320.0)]
    with pytest.raises(detector.FitError, match="fewer than two"):
        detector.fit(points)


def test_shortfall_between_stable_points_is_named():
    points = line((5, 10, 20))
    points[1]["margin_closed_deg"] = 44.0
    assert "only, with shortfalls between them" in detector.stable_range(points)


def test_oscillating_point_is_listed_and_not_fitted():
    print("checking that a point whose loop oscillates is listed but not fitted")
    points = [point(5, 290, 50), point(10, 390, 60), point(20, 610, 60)]
    points.insert(0, {"cdet_pf": 0.0, "margin_open_deg": -30.5, "margin_closed_deg": -31.1, "crossover_mhz": 109.0,
                      "oscillates": True})
    slope, intercept, used = detector.fit(points)
    assert used == [5.0, 10.0, 20.0]
    lines = detector.table(points)
    assert lines[1].endswith(detector.OSCILLATES)
    assert " - " in lines[1]


def test_oscillating_mark_with_a_positive_margin_fails():
    print("checking that a point marked as oscillating must have a negative margin")
    bad = {"cdet_pf": 1.0, "margin_open_deg": 10.0, "margin_closed_deg": 5.0, "crossover_mhz": 80.0,
           "oscillates": True}
    with pytest.raises(detector.FitError):
        detector.check_point(bad)
