import numpy as np
import pytest

from vinsco import blocks
from vinsco.measure import MeasurementError

VDD = 0.7
PERIOD = 1e-9


def ramp(time, start, width, rising=True):
    share = np.clip((time - start) / width, 0, 1)
    return VDD * (share if rising else 1 - share)


def clock(time):
    return VDD * ((time / PERIOD) % 1 < 0.5)


def test_sample_response_capture_and_miss():
    time = np.linspace(0, 6e-9, 6001)
    clk = clock(time)
    data = ramp(time, 2.9e-9, 0.02e-9)
    q = ramp(time, 3.04e-9, 0.02e-9)
    offset, delay, settle, touched = blocks.sample_response(time, clk, data, q, VDD, PERIOD)
    assert offset == pytest.approx(-0.09e-9, abs=2e-12)
    assert delay == pytest.approx(0.05e-9, abs=2e-12)
    assert settle == pytest.approx(0.056e-9, abs=3e-12)
    assert touched

    late = ramp(time, 3.2e-9, 0.02e-9)
    q = ramp(time, 4.04e-9, 0.02e-9)
    offset, delay, settle, touched = blocks.sample_response(time, clk, late, q, VDD, PERIOD)
    assert offset == pytest.approx(0.21e-9, abs=2e-12)
    assert delay == np.inf
    assert not touched


def test_sample_response_needs_one_data_edge():
    time = np.linspace(0, 6e-9, 6001)
    with pytest.raises(MeasurementError):
        blocks.sample_response(time, clock(time), np.zeros_like(time), np.zeros_like(time), VDD, PERIOD)


def test_window_known_answer_in_both_orders():
    offsets = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0])
    delays = np.array([10.0, 10.0, 10.5, 12.0, np.inf, np.inf])
    touched = np.array([True, True, True, True, False, False])
    expected = (10.0, 2.0 / 3.0, 1.0)
    assert blocks.window(offsets, delays, touched) == pytest.approx(expected)
    order = np.array([5, 2, 0, 4, 1, 3])
    assert blocks.window(offsets[order], delays[order], touched[order]) == pytest.approx(expected)


def test_window_rejects_a_sweep_that_is_too_short():
    offsets = np.array([-1.0, 0.0, 1.0])
    with pytest.raises(MeasurementError):
        blocks.window(offsets, np.array([np.inf, np.inf, np.inf]), np.array([False, False, False]))
    with pytest.raises(MeasurementError):
        blocks.window(offsets, np.array([10.0, 10.0, 10.0]), np.array([True, True, True]))


def test_edge_times_tell_rise_from_fall():
    time = np.linspace(0, 2e-9, 20001)
    wave = np.where(time < 1e-9, ramp(time, 0.2e-9, 10e-12), ramp(time, 1.2e-9, 30e-12, rising=False))
    assert blocks.edge_times(time, wave, VDD, edge="rise") == pytest.approx([6e-12], abs=0.2e-12)
    assert blocks.edge_times(time, wave, VDD, edge="fall") == pytest.approx([18e-12], abs=0.2e-12)
    with pytest.raises(MeasurementError):
        blocks.edge_times(time, np.zeros_like(time), VDD)


def test_sample_response_follows_a_slow_resolution_into_the_next_period():
    time = np.linspace(0, 6e-9, 6001)
    clk = clock(time)
    data = ramp(time, 2.99e-9, 0.02e-9)
    q = np.where(time < 3.05e-9, 0.0, 0.5 * VDD) + ramp(time, 4.2e-9, 0.1e-9) * 0.5
    offset, delay, settle, touched = blocks.sample_response(time, clk, data, q, VDD, PERIOD)
    assert settle == pytest.approx(1.28e-9, abs=3e-12)
    assert touched


def test_settle_share_takes_the_longest_in_any_order():
    settles = [10e-12, 30e-12, 20e-12]
    assert blocks.settle_share(settles, 100e-12) == pytest.approx(0.3)
    assert blocks.settle_share(settles[::-1], 100e-12) == pytest.approx(0.3)
    for bad in ([], [10e-12, np.nan], [-1e-12]):
        with pytest.raises(MeasurementError):
            blocks.settle_share(bad, 100e-12)


def pulses(highs, lows, points=50):
    wave = []
    for high, low in zip(highs, lows):
        wave += [high] * points + [low] * points
    return np.array([0.0] * points + wave + [0.0] * points)


def test_swing_takes_the_lowest_high_and_the_highest_low():
    highs, lows = [0.68, 0.63, 0.69], [0.02, 0.05, 0.01]
    expected = (0.63 - 0.05) / VDD
    assert blocks.swing(pulses(highs, lows), VDD) == pytest.approx(expected)
    assert blocks.swing(pulses(highs[::-1], lows[::-1]), VDD) == pytest.approx(expected)


def test_swing_needs_a_clock():
    with pytest.raises(MeasurementError):
        blocks.swing(np.full(300, 0.2), VDD)
    with pytest.raises(MeasurementError):
        blocks.swing(np.array([0.0, np.nan, 0.7, 0.0]), VDD)
