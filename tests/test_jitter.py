import math
from types import SimpleNamespace

import numpy as np
import pytest

from vinsco import jitter, model

CARRIER = 23.7 * 250e6


def leeson_ring(frequencies, level=-85.0, corner=1e6):
    """Stand-in ring: L(f) of level at 1 MHz falling as 1/f^2, and 1/f^3 below the flicker corner."""
    frequencies = np.asarray(frequencies, float)
    thermal = jitter.density_of_dbc(level) * (1e6 / frequencies) ** 2
    return {"ring thermal": thermal, "ring flicker": thermal * corner / frequencies,
            "band switches": np.zeros_like(frequencies), "fine varactors": 0.01 * thermal}


def wide_grid(per_decade=400):
    return np.logspace(3, 9, 6 * per_decade + 1)


# integrator

def test_flat_spectrum_integral_and_jitter():
    grid = wide_grid()
    density = np.full(grid.size, jitter.density_of_dbc(-100.0))
    integral = jitter.integrate(grid, density)
    assert integral == pytest.approx(2e-10 * (100e6 - 10e3), rel=1e-9)
    # sqrt(0.019998) / (2 pi 6 GHz)
    assert jitter.rms_jitter(integral, 6e9) == pytest.approx(3.7512e-12, rel=1e-4)


def test_one_over_f_squared_integral():
    grid = wide_grid()
    density = jitter.density_of_dbc(-90.0) * (1e6 / grid) ** 2
    # 2e-9 * 1e12 * (1/1e4 - 1/1e8)
    assert jitter.integrate(grid, density) == pytest.approx(0.19998, rel=1e-4)


def test_band_edges_exclude_a_step_just_outside():
    grid = np.array([1e3, 9.9e3, 10e3, 1e6, 100e6, 101e6, 1e9])
    density = np.array([1e6, 1e6, 1.0, 1.0, 1.0, 1e6, 1e6])
    assert jitter.integrate(grid, density) == pytest.approx(100e6 - 10e3, rel=1e-12)


def test_band_edges_inside_a_grid_step_are_interpolated():
    grid = np.array([5e3, 20e3, 50e6, 200e6])
    density = np.array([1.0, 1.0, 3.0, 3.0])
    # 1 from 10 kHz to 20 kHz, a ramp from 1 to 3 to 50 MHz, then 3 to 100 MHz
    expected = 10e3 + 2.0 * (50e6 - 20e3) + 3.0 * 50e6
    assert jitter.integrate(grid, density) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("frequencies, density, band", [
    ([1e3, 1e9, 1e6], [1, 1, 1], jitter.BAND_HZ),
    ([1e3, 1e6, 1e6, 1e9], [1, 1, 1, 1], jitter.BAND_HZ),
    ([1e3, 1e6, 1e9], [1, math.nan, 1], jitter.BAND_HZ),
    ([1e3, 1e6, 1e9], [1, -1, 1], jitter.BAND_HZ),
    ([1e3, 1e6, 1e9], [1, 1], jitter.BAND_HZ),
    ([20e3, 1e6, 1e9], [1, 1, 1], jitter.BAND_HZ),
    ([1e3, 1e6, 50e6], [1, 1, 1], jitter.BAND_HZ),
    ([1e3, 1e6, 1e9], [1, 1, 1], (1e6, 1e4)),
    ([0.0, 1e6, 1e9], [1, 1, 1], jitter.BAND_HZ),
    ([1e3], [1], jitter.BAND_HZ),
])
def test_garbled_spectrum_fails(frequencies, density, band):
    with pytest.raises(ValueError):
        jitter.integrate(frequencies, density, band)


def test_jitter_of_garbled_integral_fails():
    with pytest.raises(ValueError):
        jitter.rms_jitter(math.nan, CARRIER)
    with pytest.raises(ValueError):
        jitter.rms_jitter(1e-3, 0.0)


def test_phase_noise_units():
    assert jitter.density_of_dbc(-85.0) == pytest.approx(2 * 10 ** -8.5)
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


def test_frequency_grid_covers_the_band():
    grid = jitter.frequency_grid([5e3, 12345.0, 2e8])
    assert grid[0] == 10e3 and grid[-1] == 100e6
    assert np.all(np.diff(grid) > 0)
    assert 12345.0 in grid and 5e3 not in grid and 2e8 not in grid


# loop shaping

@pytest.fixture
def grid():
    return jitter.frequency_grid()


def all_sources(grid, transfer):
    residue = jitter.residue_noise(0.05, jitter.residue_pattern(23.25, dither=False))
    return jitter.shaped_sources(grid, transfer, leeson_ring(grid), CARRIER, 14e-12, 100e-15, 0.0166, residue)


def test_sources_with_a_loop_that_follows_everything(grid):
    shaped = all_sources(grid, np.ones(grid.size))
    for name in ("ring thermal", "ring flicker", "fine varactors", "fine dither"):
        assert np.all(shaped[name] == 0)
    for name in ("tdc quantization", "refrx and tdc thermal", "k residue"):
        assert jitter.integrate(grid, shaped[name]) > 0


def test_sources_with_no_loop(grid):
    shaped = all_sources(grid, np.zeros(grid.size))
    for name in ("tdc quantization", "refrx and tdc thermal", "k residue"):
        assert np.all(shaped[name] == 0)
    ring = leeson_ring(grid)
    assert np.array_equal(shaped["ring thermal"], ring["ring thermal"])
    assert np.array_equal(shaped["fine dither"], jitter.dither_noise(0.0166, grid))


def test_shaping_of_a_fitted_loop(grid):
    kp, ki = model.rtl_gains()
    transfer = model.loop_transfer(kp, ki, grid)
    assert np.abs(transfer) == pytest.approx(model.closed_loop(kp, ki, grid))
    assert abs(transfer[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(1 - transfer[0]) < 1e-2
    assert abs(transfer[-1]) < 0.3
    flat = np.ones(grid.size)
    inside = jitter.integrate(grid, jitter.low_pass(flat, transfer))
    outside = jitter.integrate(grid, jitter.high_pass(flat, transfer))
    assert 5e6 < inside < 30e6
    assert outside > 50e6


def test_shares_add_as_uncorrelated(grid):
    shaped = {"a": np.full(grid.size, 1e-12), "b": np.full(grid.size, 3e-12)}
    found, total = jitter.shares(grid, shaped, CARRIER)
    assert total == pytest.approx(math.hypot(found["a"], found["b"]))
    assert found["b"] == pytest.approx(math.sqrt(3) * found["a"])


# source formulas

def test_quantization_noise_against_hand_value():
    density = jitter.quantization_noise(14e-12, 6e9, [1e6])
    # (2 pi 6 GHz 14 ps / sqrt 12)^2 * 2 / 250 MHz
    assert density[0] == pytest.approx(1.85706e-10, rel=1e-4)
    grid = wide_grid()
    integral = jitter.integrate(grid, jitter.quantization_noise(14e-12, 6e9, grid))
    # 14 ps / sqrt 12, over 99.99 of the 125 MHz that hold the white noise
    assert jitter.rms_jitter(integral, 6e9) == pytest.approx(3.6146e-12, rel=1e-4)


def test_timing_noise_against_hand_value():
    density = jitter.sampled_time_noise(100e-15, 5.925e9, [1e6, 1e7])
    # (2 pi 5.925 GHz 100 fs)^2 * 2 / 250 MHz
    assert density == pytest.approx([1.10874e-13] * 2, rel=1e-4)
    with pytest.raises(ValueError):
        jitter.quantization_noise(0.0, 6e9, [1e6])


def test_dither_noise_against_hand_values():
    low, half = jitter.dither_noise(0.0166, [1e3, 125e6])
    # (2 pi G)^2 / (6 * 250 MHz)
    assert low == pytest.approx(7.2525e-12, rel=1e-4)
    # G^2 128 / (12 pi^2) / 250 MHz at half the reference rate
    assert half == pytest.approx(1.19126e-12, rel=1e-4)
    with pytest.raises(ValueError):
        jitter.dither_noise(0.0, [1e3])


def test_residue_pattern_of_a_quarter_word():
    pattern = jitter.residue_pattern(23.25, 8, dither=False)
    assert pattern == pytest.approx([1.0, 0.75, 0.5, 0.25] * 2)
    dithered = jitter.residue_pattern(23.25, 4096)
    assert np.max(np.abs(dithered - jitter.residue_pattern(23.25, 4096, dither=False))) < 4096 * 2 ** -20


def test_residue_noise_against_hand_value():
    pattern = jitter.residue_pattern(23.25, dither=False)
    frequencies, density = jitter.residue_noise(0.05, pattern)
    grid = jitter.frequency_grid(frequencies)
    integral = jitter.integrate(grid, jitter.on_grid(frequencies, density, grid))
    # the sawtooth 1, 0.75, 0.5, 0.25 puts 0.0625 of its 0.078125 variance at 62.5 MHz, the rest at 125 MHz
    assert integral == pytest.approx((2 * math.pi * 0.05) ** 2 * 0.0625, rel=0.02)
    _, opposite = jitter.residue_noise(-0.05, pattern)
    assert opposite == pytest.approx(density)
    _, none = jitter.residue_noise(0.0, pattern)
    assert np.all(none == 0)


def test_residue_noise_of_garbled_pattern_fails():
    with pytest.raises(ValueError):
        jitter.residue_noise(0.05, np.ones(100))
    pattern = jitter.residue_pattern(23.7, 2048)
    pattern[5] = math.nan
    with pytest.raises(ValueError):
        jitter.residue_noise(0.05, pattern)


def test_grid_outside_the_density_fails():
    with pytest.raises(ValueError):
        jitter.on_grid([20e3, 1e8], [1.0, 1.0], jitter.frequency_grid())


# thermal noise reading

def test_input_noise_counts_only_what_the_edge_follows():
    frequencies = np.array([1e4, 1e9, 1.000001e9, 1e12])
    input_density = np.full(4, 1e-9)
    fast = jitter.input_noise(frequencies, 1000 * input_density, input_density, 2.0)
    assert fast == pytest.approx(1e-9 * math.sqrt(1e12 - 1e4), rel=1e-9)
    slow = jitter.input_noise(frequencies, np.array([1000, 1000, 1, 1]) * input_density, input_density, 2.0)
    assert slow == pytest.approx(1e-9 * math.sqrt(1e9 - 1e4 + 0.25 * (1e12 - 1e9)), rel=1e-5)


def test_input_noise_of_garbled_spectra_fails():
    frequencies = np.array([1e4, 1e9, 1e12])
    with pytest.raises(ValueError):
        jitter.input_noise(frequencies, np.ones(3), np.zeros(3), 2.0)
    with pytest.raises(ValueError):
        jitter.input_noise(frequencies, np.ones(3), np.ones(3), 0.0)
    with pytest.raises(ValueError):
        jitter.input_noise(frequencies[::-1], np.ones(3), np.ones(3), 2.0)


def test_rising_slope_of_a_ramp():
    time = np.linspace(0, 200e-12, 201)
    rising = np.clip((time - 50e-12) / 100e-12, 0, 1) * 0.7
    assert jitter.rising_slope(time, rising, 0.7) == pytest.approx(7e9, rel=1e-9)
    with pytest.raises(ValueError):
        jitter.rising_slope(time, 0.7 - rising, 0.7)


def test_switching_point_of_a_sweep():
    sweep = np.linspace(0, 0.7, 71)
    assert jitter.switching_point(sweep, 0.7 - 2 * sweep, 0.35) == pytest.approx(0.175)
    with pytest.raises(ValueError):
        jitter.switching_point(sweep, np.full(71, 0.7), 0.35)
    with pytest.raises(ValueError):
        jitter.switching_point(sweep, 0.7 * np.abs(np.sin(20 * sweep)), 0.35)


# the ring's part as the bench takes it

def test_ring_spectra_are_checked_and_scaled(grid):
    sources = leeson_ring(grid)
    found = jitter.checked_ring(SimpleNamespace(f0_hz=CARRIER * 1.01, sources=sources), grid, CARRIER)
    assert found["ring thermal"] == pytest.approx(sources["ring thermal"] / 1.01 ** 2)


@pytest.mark.parametrize("change", ["far", "missing", "short", "nan", "negative", "no f0"])
def test_garbled_ring_spectra_fail(grid, change):
    sources = leeson_ring(grid)
    f0 = CARRIER
    if change == "far":
        f0 = CARRIER * 1.05
    elif change == "missing":
        del sources["band switches"]
    elif change == "short":
        sources["ring flicker"] = sources["ring flicker"][1:]
    elif change == "nan":
        sources["ring thermal"][3] = math.nan
    elif change == "negative":
        sources["fine varactors"][3] = -1e-12
    else:
        f0 = None
    with pytest.raises(ValueError):
        jitter.checked_ring(SimpleNamespace(f0_hz=f0, sources=sources), grid, CARRIER)


def test_figure_names():
    assert jitter.figure_name("refrx and tdc thermal") == "refrx_tdc_thermal_ps"
    assert jitter.figure_name("ring thermal") == "ring_thermal_ps"
    assert jitter.figure_name("k residue") == "k_residue_ps"


def test_bench_prints_nothing_off_the_typical_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("VINSCO_CORNER", "ss")
    assert jitter.main([]) == 0
    assert capsys.readouterr().out == ""


def test_ring_source_named_as_a_loop_source_fails(grid):
    ring = leeson_ring(grid) | {"tdc quantization": np.zeros(grid.size)}
    residue = jitter.residue_noise(0.05, jitter.residue_pattern(23.25, dither=False))
    with pytest.raises(ValueError):
        jitter.shaped_sources(grid, np.ones(grid.size), ring, CARRIER, 14e-12, 100e-15, 0.0166, residue)
