from pathlib import Path

import numpy as np
import pytest

from vinsco import dco, fit, measure


def band_table(tops, bottoms):
    table = {}
    for band, (top, bottom) in enumerate(zip(tops, bottoms)):
        table[(band, 0)] = top
        table[(band, dco.FINES)] = bottom
    return table


def test_overlap_known_answer():
    # band 0 spans 9 to 10, band 1 spans 8 to 9.5: overlap 0.5 of the wider span 1.5
    share, band = dco.overlap(band_table([10.0, 9.5], [9.0, 8.0]))
    assert share == pytest.approx(100 / 3)
    assert band == 0


def test_overlap_picks_worst_in_either_order():
    share, band = dco.overlap(band_table([10.0, 9.5, 8.2], [9.0, 8.0, 7.6]))
    assert band == 1
    assert share == pytest.approx(100 * 0.2 / 1.5)
    share, band = dco.overlap(band_table([10.0, 9.1, 8.3], [9.0, 8.2, 7.6]))
    assert band == 0
    assert share == pytest.approx(100 * 0.1 / 1.0)


def test_overlap_gap_is_negative():
    share, _ = dco.overlap(band_table([10.0, 8.5], [9.0, 8.0]))
    assert share == pytest.approx(-100 * 0.5 / 1.0)


def test_overlap_rejects_swapped_fine_ends():
    with pytest.raises(ValueError):
        dco.overlap(band_table([9.0, 9.5], [10.0, 8.0]))


def test_overlap_rejects_missing_band():
    table = band_table([10.0, 9.5, 9.0], [9.0, 8.5, 8.0])
    del table[(1, 0)]
    with pytest.raises((KeyError, ValueError)):
        dco.overlap(table)
    with pytest.raises(ValueError):
        dco.overlap({(0, 0): 10.0, (0, dco.FINES): 9.0})


def test_fit_recovers_quadratic():
    codes = [0, 64, 128, 192, 256]
    periods = [100e-12 + 0.1e-12 * code + 1e-16 * code ** 2 for code in codes]
    fit = dco.fit_periods(codes, periods)
    assert fit["coefficients"] == pytest.approx([100e-12, 0.1e-12, 1e-16], rel=1e-6)
    assert dco.period(fit, 100) == pytest.approx(100e-12 + 10e-12 + 1e-12, rel=1e-9)


def test_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        dco.fit_periods([0, 128], [100e-12, 110e-12])
    with pytest.raises(ValueError):
        dco.fit_periods([0, 0, 0], [100e-12, 101e-12, 102e-12])
    with pytest.raises(ValueError):
        dco.fit_periods([0, 128, 256], [100e-12, float("nan"), 120e-12])
    with pytest.raises(ValueError):
        dco.fit_periods([0, 128, 256], [100e-12, 110e-12])


def test_nearest_band_is_by_ratio():
    assert dco.nearest_band({3: 6.5e9, 4: 5.9e9, 5: 5.5e9}, 6.0e9) == 4
    assert dco.nearest_band({5: 5.5e9, 4: 6.3e9, 3: 6.7e9}, 6.0e9) == 4
    with pytest.raises(ValueError):
        dco.nearest_band({}, 6.0e9)


def test_operating_point_prefers_mid_code():
    # 6 GHz is at code 128 of band 1 and near the bottom of band 0
    table = band_table([1 / 150e-12, 1 / 160e-12], [1 / 170e-12, 1 / 173.33e-12])
    band, code = dco.operating_point(table, 1 / 166.67e-12)
    assert (band, code) == (1, 128)
    with pytest.raises(measure.MeasurementError):
        dco.operating_point(table, 8e9)


def test_period_in_known_edges():
    rises = np.arange(20) * 200e-12 + 7e-12
    period, inside = dco.period_in(rises, 1e-9, 2e-9)
    assert period == pytest.approx(200e-12)
    assert inside.size == 5
    with pytest.raises(measure.MeasurementError):
        dco.period_in(rises, 1e-9, 1.5e-9)


def test_pwl_levels_and_edges():
    text = dco.pwl([0.0, 0.7, 0.7, 0.0], [0.0, 1e-9, 2e-9, 3e-9])
    assert text == "pwl(0 0 1e-09 0 1.02e-09 0.7 3e-09 0.7 3.02e-09 0)"


def test_schedule_windows_follow_each_other():
    windows, stop = dco.schedule([100e-12, 400e-12])
    (start0, settle0, end0), (start1, settle1, end1) = windows
    assert start0 < settle0 < end0 == start1 < settle1 < end1 < stop
    assert end0 - settle0 == pytest.approx(400e-12)
    assert end1 - settle1 == pytest.approx(1600e-12)
    assert settle1 - start1 == pytest.approx(600e-12 + dco.EDGE)
    windows, _ = dco.schedule([100e-12, 400e-12], startup=True)
    assert windows[0][1] - windows[0][0] == pytest.approx(1200e-12 + dco.EDGE)


def test_schedule_rejects_bad_estimate():
    for bad in (0.0, -100e-12, float("nan")):
        with pytest.raises(ValueError):
            dco.schedule([100e-12, bad])


def ring_extremes():
    return {(0, 0): 100e-12, (0, 256): 140e-12, (31, 0): 400e-12, (31, 256): 500e-12}


def test_sweep_needs_an_estimate_for_every_point():
    with pytest.raises(ValueError):
        dco.sweep("unused", [(0, 0), (1, 0)], "tuning")
    with pytest.raises(ValueError):
        dco.sweep("unused", [(0, 0), (1, 0)], "tuning", periods=[100e-12])


def test_estimate_is_bilinear_with_margin():
    ends = ring_extremes()
    assert dco.estimate(0, 0, ends) == pytest.approx(dco.MARGIN * 100e-12)
    assert dco.estimate(0, 256, ends) == pytest.approx(dco.MARGIN * 140e-12)
    assert dco.estimate(31, 0, ends) == pytest.approx(dco.MARGIN * 400e-12)
    assert dco.estimate(31, 128, ends) == pytest.approx(dco.MARGIN * 450e-12)
    assert dco.estimate(0, 128, ends) == pytest.approx(dco.MARGIN * 120e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_estimate_bounds_the_fitted_ring(corner):
    ring = fit.load(Path(__file__).parent / "cases" / f"plant_{corner}.json").ring_model()
    ends = {(band, fine): float(ring.period(band, fine)) for band in (0, dco.BANDS - 1) for fine in (0, dco.FINES)}
    for band in range(dco.BANDS):
        for fine in range(0, dco.FINES + 1, 32):
            assert dco.estimate(band, fine, ends) > float(ring.period(band, fine))


def test_estimate_rejects_missing_or_bad_extremes():
    ends = ring_extremes()
    del ends[(31, 256)]
    with pytest.raises(ValueError):
        dco.estimate(5, 0, ends)
    ends = ring_extremes() | {(31, 256): float("nan")}
    with pytest.raises(ValueError):
        dco.estimate(5, 0, ends)
    ends = ring_extremes() | {(0, 0): -100e-12}
    with pytest.raises(ValueError):
        dco.estimate(5, 0, ends)


def test_ceiling_covers_the_slow_end():
    assert dco.ceiling(31, 256) > 2 * dco.ceiling(0, 0)
    assert dco.ceiling(31, 256) >= 1.5e-9


def synthetic_ring(monkeypatch, period):
    """Replace the simulator by a ring whose period is period(band, fine)."""
    calls = []

    def tuning(where, points, ends=None):
        calls.append(list(points))
        return {(band, fine): 1 / period(band, fine) for band, fine in points}

    monkeypatch.setattr(dco, "extremes", lambda where: {point: period(*point) for point in dco.END_POINTS})
    monkeypatch.setattr(dco, "tuning", tuning)
    return calls


def test_find_band_puts_target_near_mid_code(monkeypatch):
    # fine spans four band steps: 6 GHz (166.67 ps) is at code 106.7 of band 5 and 170.7 of band 4
    synthetic_ring(monkeypatch, lambda band, fine: (100 + 10 * band + 40 * fine / 256) * 1e-12)
    band, fit = dco.find_band("unused", 6e9)
    assert band == 5
    assert fit["band"] == 5
    assert dco.period(fit, 128) == pytest.approx(170e-12)


def test_find_band_walks_from_a_wrong_guess(monkeypatch):
    # the band step grows with the band code, so the linear guess from the extreme points is several bands off
    def period(band, fine):
        return (100 + 0.5 * band ** 2 + 2 * (band + 1) * fine / 256) * 1e-12

    for target in (6e9, 4.5e9, 3e9):
        calls = synthetic_ring(monkeypatch, period)
        table = {(band, fine): 1 / period(band, fine) for band in range(dco.BANDS) for fine in (0, dco.FINES)}
        expected, code = dco.operating_point(table, target)
        band, fit = dco.find_band("unused", target)
        assert band == expected
        assert abs(code - 128) <= 64
        assert fit["band"] == band
        assert sum(len(points) for points in calls) < 40


def test_find_band_out_of_reach_takes_end_band(monkeypatch):
    synthetic_ring(monkeypatch, lambda band, fine: (100 + 10 * band + 40 * fine / 256) * 1e-12)
    assert dco.find_band("unused", 20e9)[0] == 0
    assert dco.find_band("unused", 1e9)[0] == dco.BANDS - 1


def test_points_are_checked():
    with pytest.raises(ValueError):
        dco.check_point(32, 0)
    with pytest.raises(ValueError):
        dco.check_point(0, 257)
    with pytest.raises(ValueError):
        dco.check_point(0.5, 0)


def test_deck_sets_every_control():
    points = [(5, 0), (6, 256)]
    windows, stop = dco.schedule([150e-12, 200e-12])
    text = dco.deck(points, windows, stop, 0.7, "table.txt")
    assert text.startswith("*")
    assert text.count("\nVfine") == dco.FINES
    assert "Vband0 band0 0 pwl(0 0.7 " in text
    assert "Vband1 band1 0 pwl(0 0 " in text
    assert "Vfine255 fine255 0 pwl(0 0 " in text
    assert "{" not in text.replace("{vdd}", "").replace("{2f*cscale}", "").replace("{cwire*cscale}", "")


def test_drift_known_answer_and_worst_in_either_order():
    cool = {(0, 128): 10.0e9, (16, 128): 6.0e9, (31, 128): 4.0e9}
    warm = {(0, 128): 9.8e9, (16, 128): 5.7e9, (31, 128): 3.9e9}
    shares, worst = dco.drift_pct(cool, warm)
    assert shares == pytest.approx({0: 2.0, 16: 5.0, 31: 2.5})
    assert worst == pytest.approx(5.0)
    warm = {(0, 128): 9.4e9, (16, 128): 5.7e9, (31, 128): 3.9e9}
    assert dco.drift_pct(cool, warm)[1] == pytest.approx(6.0)
    # a frequency that rises drifts by the same size
    assert dco.drift_pct({(0, 128): 10.0e9}, {(0, 128): 10.3e9})[1] == pytest.approx(3.0)


def test_drift_refuses_mismatched_or_bad_points():
    with pytest.raises(ValueError):
        dco.drift_pct({(0, 128): 10e9}, {(16, 128): 10e9})
    with pytest.raises(ValueError):
        dco.drift_pct({}, {})
    with pytest.raises(ValueError):
        dco.drift_pct({(0, 128): 10e9}, {(0, 128): float("nan")})


def test_drift_temperature_stays_in_range():
    assert dco.drift_temperature(25) == 45
    assert dco.drift_temperature(-20) == 0
    assert dco.drift_temperature(105) == 85


def test_span_known_answer_and_least_side():
    up, down, least = dco.span_pct(6.0e9, 6.6e9, 5.7e9)
    assert (up, down, least) == pytest.approx((10.0, 5.0, 5.0))
    up, down, least = dco.span_pct(6.0e9, 6.3e9, 5.4e9)
    assert (up, down, least) == pytest.approx((5.0, 10.0, 5.0))


def test_span_refuses_swapped_or_bad_ends():
    with pytest.raises(ValueError):
        dco.span_pct(6.0e9, 5.7e9, 6.6e9)
    with pytest.raises(ValueError):
        dco.span_pct(6.0e9, float("nan"), 5.7e9)
    with pytest.raises(ValueError):
        dco.span_pct(6.0e9, 6.6e9, -1.0)


def test_fine_need_known_answer():
    assert dco.fine_need_pct(4.2, 3.8) == pytest.approx(4.2 + 1.9 + dco.SPREAD_PCT)
    assert dco.SPREAD_PCT == 0.5
    with pytest.raises(ValueError):
        dco.fine_need_pct(-0.1, 3.8)
    with pytest.raises(ValueError):
        dco.fine_need_pct(1.0, 0.0)
