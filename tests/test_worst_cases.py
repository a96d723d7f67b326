import numpy as np
import pytest

from vinsco import blocks, count_sweep, dco, fit, model
from vinsco.measure import MeasurementError

REFERENCE_PERIOD = 4e-9


def ring_phases(frequencies, period=REFERENCE_PERIOD):
    """Reference edge times and the ring's phase at each, for a ring at frequencies[n] during cycle n."""
    times = np.arange(len(frequencies) + 1) * period
    phases = np.concatenate([[0.0], np.cumsum(np.asarray(frequencies) * period)])
    return times, phases


def stepped_frequencies(errors_ppm, cycles=64, nominal=6e9):
    return np.concatenate([np.full(cycles, nominal * (1 + error * 1e-6)) for error in errors_ppm])


# window frequency error of a trace in lock

@pytest.mark.parametrize("errors", [(150, -250, 0), (0, -250, 150), (-250, 150, 0)])
def test_lock_spread_takes_the_largest_magnitude_in_any_order(errors):
    worst, _ = model.lock_spread(*ring_phases(stepped_frequencies(errors)), 6e9)
    assert worst == pytest.approx(250, rel=1e-6)


def test_lock_spread_sees_a_high_window_as_well_as_a_low_one():
    worst, _ = model.lock_spread(*ring_phases(stepped_frequencies((-120, 260, 40))), 6e9)
    assert worst == pytest.approx(260, rel=1e-6)


# fine code and band nearest a target

@pytest.mark.parametrize("slope", [0.2e-12, -0.2e-12])
def test_fine_for_period_picks_the_nearest_code_on_either_slope(slope):
    coefficients = (150e-12, slope, 0.0)
    target = 150e-12 + slope * 100.3
    assert model.fine_for_period(coefficients, target) == 100
    assert model.fine_for_period(coefficients, 150e-12 + slope * 100.7) == 101


def test_nearest_band_is_nearest_as_a_ratio_in_either_order():
    # 8.55 GHz lies 0.45 GHz from both, but 9.0 is the nearer ratio
    assert dco.nearest_band({1: 9.0e9, 2: 8.1e9}, 8.55e9) == 1
    assert dco.nearest_band({2: 8.1e9, 1: 9.0e9}, 8.55e9) == 1
    assert dco.nearest_band({2: 8.1e9, 1: 9.0e9}, 8.45e9) == 2
    with pytest.raises(ValueError):
        dco.nearest_band({}, 8e9)


def band_ends(periods):
    """{(band, fine): frequency} of bands given as (period at fine 0, period at the top fine code)."""
    table = {}
    for band, (top, bottom) in periods.items():
        table[(band, 0)] = 1 / top
        table[(band, dco.FINES)] = 1 / bottom
    return table


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_operating_point_takes_the_code_nearest_mid_range_in_either_order(order):
    # the target of 200 ps sits at code 64 of band 3 and at code 224 of band 4
    periods = {3: (180e-12, 260e-12), 4: (172e-12, 204e-12)}
    band, code = dco.operating_point(band_ends({band: periods[band] for band in order}), 1 / 200e-12)
    assert (band, code) == (3, 64)
    periods = {3: (180e-12, 212e-12), 4: (150e-12, 250e-12)}
    band, code = dco.operating_point(band_ends({band: periods[band] for band in order}), 1 / 200e-12)
    assert (band, code) == (4, 128)


def test_operating_point_fails_when_no_band_reaches():
    with pytest.raises(MeasurementError):
        dco.operating_point(band_ends({0: (100e-12, 120e-12)}), 1 / 200e-12)


def test_overlap_takes_the_least_share_in_either_order():
    # band 0 to 1 overlaps by 0.3 of 1.5, band 1 to 2 by 0.6 of 1.2
    share, band = dco.overlap({(0, 0): 10.0, (0, 256): 9.0, (1, 0): 9.3, (1, 256): 7.8,
                               (2, 0): 8.4, (2, 256): 7.2})
    assert (share, band) == (pytest.approx(20.0), 0)
    share, band = dco.overlap({(0, 0): 10.0, (0, 256): 8.8, (1, 0): 9.4, (1, 256): 7.8,
                               (2, 0): 8.1, (2, 256): 6.6})
    assert (share, band) == (pytest.approx(100 * 0.3 / 1.6), 1)


# divider timing of the nearest measured modulus

def test_nearest_modulus_in_either_direction():
    table = {"15": 1.0, "16": 2.0, "24": 3.0, "8": 4.0}
    assert fit.nearest(table, 19) == 16
    assert fit.nearest(table, 21) == 24
    assert fit.nearest(table, 12) == 15
    assert fit.nearest(table, 10) == 8
    assert fit.nearest({"24": 3.0, "16": 2.0}, 21) == 24


# retime flop: the clock edge nearest the data edge

@pytest.mark.parametrize("lead", [0.3e-9, -0.3e-9])
def test_sample_response_takes_the_clock_edge_nearest_the_data(lead):
    vdd, period = 0.7, 1e-9
    time = np.arange(0, 6e-9, 1e-12)
    clk = vdd * ((time / period) % 1 < 0.5)
    data_at = 3e-9 - lead
    d = vdd * np.clip((time - data_at) / 20e-12, 0, 1)
    q = vdd * np.clip((time - 3.05e-9) / 20e-12, 0, 1)
    offset, delay, _, _ = blocks.sample_response(time, clk, d, q, vdd, period)
    # both ramps cross half way 10 ps after they start
    assert offset == pytest.approx(-lead + 10e-12, abs=2e-12)
    assert delay == pytest.approx(60e-12, abs=2e-12)


# count-start sweep summary

STEPS = [{"g_error_pct": 1.2, "g_coarse_error_pct": -3.4, "bandwidth_mhz": 7.4, "peaking_db": 1.1},
         {"g_error_pct": -2.5, "g_coarse_error_pct": 2.0, "bandwidth_mhz": 8.6, "peaking_db": 0.7},
         {"g_error_pct": 0.4, "bandwidth_mhz": 8.1, "peaking_db": 0.9}]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_sweep_summary_picks_worst_and_range_in_any_order(order):
    found = count_sweep.summary([STEPS[index] for index in order])
    assert found == {"g_error_worst_pct": pytest.approx(2.5), "g_coarse_error_worst_pct": pytest.approx(3.4),
                     "bandwidth_min_mhz": pytest.approx(7.4), "bandwidth_max_mhz": pytest.approx(8.6),
                     "peaking_max_db": pytest.approx(1.1)}


def test_sweep_summary_leaves_out_what_no_step_has():
    assert count_sweep.summary([{"g_error_pct": -0.7}]) == {"g_error_worst_pct": pytest.approx(0.7)}
    assert count_sweep.summary([]) == {}


# wake fine-code range and the first standby of a model record

def wake_record():
    word, count = 24.0, 1000 + 2 * 320
    frequencies = np.full(count, word * 250e6)
    fines = np.full(count, 147)
    wakes = {}
    # the later wake is listed first, so the cold start must end at the earliest standby, not the first listed
    for name, start, span in (("+20", 1320, (141, 171)), ("-20", 1000, (118, 131))):
        frequencies[start:start + 20] = 0
        fines[start + 20:start + 320] = np.linspace(span[1], span[0], 300).round()
        fines[start + 20 + 150] = span[0] - 1 if name == "+20" else span[1] + 1
        wakes[name] = {"standby": start, "wake": start + 20, "time": (start + 20) * REFERENCE_PERIOD,
                       "end": start + 320}
    times, phases = ring_phases(frequencies)
    rows = [{"time": time, "phase": phase, "band": 8, "fine": int(fine), "e": 0.0}
            for time, phase, fine in zip(times, phases, np.append(fines, fines[-1]))]
    steady_times, steady_phases = ring_phases(np.full(4096, word * 250e6))
    window = {"times": steady_times, "phases": steady_phases, "cycles": 4096}
    return {"word": word, "release": 0.0, "enabled": 4, "locked": 100, "k_logic": 11.7, "g_logic": 0.0125,
            "wakes": wakes, "rows": rows, "window": window, "phases": []}


def test_record_figures_take_each_wake_range_and_the_earliest_standby():
    fitted = fit.load(fit.Path(__file__).parent / "cases" / "plant_tt.json")
    figures, _ = model.record_figures(wake_record(), fitted)
    assert (figures["wake_fine_min_plus20"], figures["wake_fine_max_plus20"]) == (140, 171)
    assert (figures["wake_fine_min_minus20"], figures["wake_fine_max_minus20"]) == (118, 132)
    assert figures["lock_spread_ppm"] < 1
    assert figures["window_worst_ppm"] < 1
