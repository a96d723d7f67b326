import json
import os
import shutil
import sys

import numpy as np
import pytest

from vinsco import model

REFERENCE = 250e6


def continuous_response(kp, ki, frequency):
    """|H| of the continuous type-2 loop that the sampled one tends to at low bandwidth."""
    s = 2j * np.pi * np.asarray(frequency)
    loop = (kp * REFERENCE + ki * REFERENCE ** 2 / s) / s
    return np.abs(loop / (1 + loop))


def gains_for(natural_hz, damping):
    omega = 2 * np.pi * natural_hz
    return 2 * damping * omega / REFERENCE, (omega / REFERENCE) ** 2


def test_bandwidth_known_answer_of_a_slow_loop():
    # at 20 kHz natural frequency the sampled loop is the continuous one, whose -3 dB point is
    # fn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1))
    damping = 1.2
    kp, ki = gains_for(20e3, damping)
    bandwidth, peaking = model.bandwidth_peaking(kp, ki)
    term = 1 + 2 * damping ** 2
    assert bandwidth == pytest.approx(20e3 * np.sqrt(term + np.sqrt(term ** 2 + 1)), rel=0.01)
    frequency = np.logspace(3, 8, 20000)
    assert peaking == pytest.approx(20 * np.log10(continuous_response(kp, ki, frequency).max()), abs=0.02)


def test_bandwidth_follows_the_gain_error():
    # a slow loop (0.64 MHz), so that the two cycles of delay leave the bandwidth near proportional to the gain
    kp, ki = gains_for(100e3, 3.0)
    nominal, _ = model.bandwidth_peaking(kp, ki)
    doubled, _ = model.bandwidth_peaking(kp, ki, gain_error=2.0)
    halved, _ = model.bandwidth_peaking(kp, ki, gain_error=0.5)
    assert doubled / nominal == pytest.approx(2.0, rel=0.08)
    assert nominal / halved == pytest.approx(2.0, rel=0.08)


def test_peaking_rises_as_damping_falls():
    _, damped = model.bandwidth_peaking(*gains_for(200e3, 1.2))
    _, ringing = model.bandwidth_peaking(*gains_for(200e3, 0.4))
    assert ringing > damped + 2


def test_design_gains_give_eight_megahertz():
    kp, ki = model.pi_gains()
    bandwidth, peaking = model.bandwidth_peaking(kp, ki)
    assert bandwidth == pytest.approx(8e6, rel=0.01)
    assert peaking < 2


def test_raised_gain_modes_peak_modestly_over_the_gain_error():
    # the learning gear and the wake's two closing gears, as the logic forms them, at the design point and
    # 30% off; 1.25 KP rounds down from 9453.75
    assert model.mode_gains("gear") == (11344 / 65536, 304 / 65536)
    assert model.mode_gains("wake_first") == (11344 / 65536, 608 / 65536)
    assert model.mode_gains("wake_second") == (9453 / 65536, 304 / 65536)
    for gain_error in (0.7, 1.0, 1.3):
        figures = model.mode_figures(gain_error)
        assert figures["gear_peaking_db"] < 1.5, figures
        assert figures["wake_first_peaking_db"] < 3.0 and figures["wake_second_peaking_db"] < 2.0, figures
    figures = model.mode_figures()
    assert figures["gear_bandwidth_mhz"] == pytest.approx(15.3, abs=0.1)
    assert figures["wake_first_bandwidth_mhz"] == pytest.approx(16.25, abs=0.1)
    assert figures["wake_second_bandwidth_mhz"] == pytest.approx(11.75, abs=0.1)


def test_proportional_loop_poles_leave_out_the_cancelled_root():
    # without ki the loop is z^3 - z^2 + kp; a pole at z = 1 would read as unstable
    assert np.max(np.abs(model.poles(0.17, 0.0))) < 0.75
    assert np.max(np.abs(model.poles(0.6, 0.0))) > 0.99
    with pytest.raises(ValueError):
        model.bandwidth_peaking(0.7, 0.0)


def test_unstable_loop_fails():
    with pytest.raises(ValueError):
        model.bandwidth_peaking(1.5, 0.3)


def test_gain_error_known_answer_in_both_orders():
    # the TDC reads 12 LSB a period where the logic assumes 10, and a code moves 0.02 periods where the
    # logic assumes 0.025
    assert model.loop_gain_error(12, 10, 0.02, 0.025) == pytest.approx(0.96)
    assert model.loop_gain_error(10, 12, 0.025, 0.02) == pytest.approx(1 / 0.96)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            model.loop_gain_error(bad, 10, 0.02, 0.025)


def ring_trace(frequencies, period=4e-9):
    frequencies = np.asarray(frequencies, float)
    times = 1e-9 + period * np.arange(frequencies.size + 1)
    phases = np.concatenate([[0.3], 0.3 + np.cumsum(frequencies * period)])
    return times, phases


def triangle(cycles, depth, period_cycles, nominal=6e9, up=False, offset=0.0):
    position = (np.arange(cycles) / period_cycles + offset) % 1
    shape = 1 - 2 * np.abs(position - 0.5)
    return nominal * (1 + depth * shape if up else 1 - depth * shape)


def test_spread_known_triangle():
    rng = np.random.default_rng(1)
    frequencies = triangle(20000, 0.005, 7936) * (1 + 400e-6 * rng.choice([-1, 1], 20000))
    depth, rate, top = model.spread_profile(*ring_trace(frequencies), 6e9)
    assert depth == pytest.approx(0.5, abs=0.012)
    assert rate == pytest.approx(250e6 / 7936, rel=0.003)
    assert -60 < top < 60


def test_spread_catches_half_depth_half_rate_and_an_up_spread():
    depth, rate, top = model.spread_profile(*ring_trace(triangle(40000, 0.0025, 15872, offset=0.3)), 6e9)
    assert depth == pytest.approx(0.25, abs=0.01)
    assert rate == pytest.approx(250e6 / 15872, rel=0.01)
    _, _, top = model.spread_profile(*ring_trace(triangle(20000, 0.005, 7936, up=True)), 6e9)
    assert top == pytest.approx(5000, abs=60)


@pytest.mark.parametrize("damage", ["flat", "short", "nan", "backwards"])
def test_spread_refuses_bad_traces(damage):
    times, phases = ring_trace(triangle(20000, 0.005, 7936))
    if damage == "flat":
        times, phases = ring_trace(np.full(20000, 6e9))
    elif damage == "short":
        times, phases = times[:300], phases[:300]
    elif damage == "nan":
        phases[500] = np.nan
    else:
        times = times[::-1].copy()
    with pytest.raises(ValueError):
        model.spread_profile(times, phases, 6e9)


def test_window_error_known_answer():
    errors = model.window_errors(*ring_trace(np.full(100, 6e9 * (1 + 200e-6))), 6e9)
    assert errors == pytest.approx(np.full(errors.size, 200.0), rel=1e-6)
    errors = model.window_errors(*ring_trace(np.full(100, 6e9 * (1 - 300e-6))), 6e9)
    assert errors == pytest.approx(np.full(errors.size, -300.0), rel=1e-6)


def test_settle_time_known_answer():
    # 3000 ppm for 50 cycles from the start, then exact: the first clean window ends 16 cycles later
    frequencies = np.full(400, 6e9)
    frequencies[:50] *= 1 + 3000e-6
    times, phases = ring_trace(frequencies)
    found = model.settle_time(times, phases, 6e9, times[0])
    assert found == pytest.approx(66 * 4e-9, abs=4e-9)
    later = model.settle_time(times, phases, 6e9, times[10])
    assert later == pytest.approx(56 * 4e-9, abs=4e-9)


def test_settle_time_waits_for_the_phase_error():
    times, phases = ring_trace(np.full(400, 6e9))
    errors = np.zeros(times.size)
    errors[:120] = 3.0
    found = model.settle_time(times, phases, 6e9, times[0], errors_lsb=errors, limit_lsb=2.0)
    assert found == pytest.approx(136 * 4e-9, abs=4e-9)


def test_settle_time_fails_without_a_lasting_lock():
    frequencies = np.full(400, 6e9)
    frequencies[380:] *= 1 + 1000e-6
    with pytest.raises(ValueError):
        model.settle_time(*ring_trace(frequencies), 6e9, 1e-9)
    frequencies = np.full(400, 6e9 * (1 + 1000e-6))
    frequencies[-40:] = 6e9
    with pytest.raises(ValueError):
        model.settle_time(*ring_trace(frequencies), 6e9, 1e-9)


def test_lock_spread_known_answer():
    # a 16-cycle square wave of +-100 ppm gives windows from -100 to +100 ppm
    frequencies = 6e9 * (1 + 100e-6 * np.where((np.arange(1024) // 16) % 2, 1, -1))
    worst, rms = model.lock_spread(*ring_trace(frequencies), 6e9)
    assert worst == pytest.approx(100, rel=1e-6)
    assert rms == pytest.approx(100 / np.sqrt(3), rel=0.02)


def two_blocks(first_ppm, second_ppm, cycles=4096):
    """A ring on 6 GHz but for two 16-cycle blocks, the first at cycle 1000 and the second at 3000."""
    frequencies = np.full(cycles, 6e9)
    frequencies[1000:1016] *= 1 + first_ppm * 1e-6
    frequencies[3000:3016] *= 1 + second_ppm * 1e-6
    return ring_trace(frequencies)


@pytest.mark.parametrize("first, second", [(50, -80), (-80, 50), (-50, 80), (80, -50)])
def test_lock_window_takes_the_largest_magnitude(first, second):
    rms, worst = model.lock_window(*two_blocks(first, second), 6e9)
    assert worst == pytest.approx(80, rel=1e-6)
    # each block gives 31 windows, a triangle of sixteenths of its error, over 4081 windows in all
    assert rms == pytest.approx(np.sqrt((1 + 2 * 1240 / 256) * (50 ** 2 + 80 ** 2) / 4081), rel=1e-4)


def test_window_share_known_answer():
    # two 16-cycle blocks at 150 and -120 ppm put 31 windows each over 100 ppm in part: those that
    # hold at least 11 (150 ppm) or 14 (120 ppm) of the block's cycles
    share = model.window_share(*two_blocks(150, -120), 6e9)
    assert share == pytest.approx(100 * ((2 * 6 - 1) + (2 * 3 - 1)) / 4081, rel=1e-9)
    assert model.window_share(*two_blocks(99, -99), 6e9) == 0
    times, phases = two_blocks(150, -120)
    with pytest.raises(ValueError):
        model.window_share(times[:-1], phases[:-1], 6e9)


def test_larger_window_of_two_words_in_both_orders():
    assert model.larger_window([(26.0, 62.0), (25.5, 76.0)]) == (26.0, 76.0)
    assert model.larger_window([(25.5, 76.0), (26.0, 62.0)]) == (26.0, 76.0)
    with pytest.raises(ValueError):
        model.larger_window([])


def test_lock_window_needs_its_cycles():
    times, phases = two_blocks(50, -80)
    with pytest.raises(ValueError):
        model.lock_window(times[:-1], phases[:-1], 6e9)
    assert model.lock_window(times[:1001], phases[:1001], 6e9, cycles=1000)[1] == pytest.approx(0, abs=1e-6)
    phases[2000] = np.nan
    with pytest.raises(ValueError):
        model.lock_window(times, phases, 6e9)


def test_spread_extent_of_a_flat_run():
    frequencies = np.full(2000, 6e9 * (1 - 40e-6))
    frequencies[1000:1200] = 6e9 * (1 - 540e-6)
    depth, top = model.spread_extent(*ring_trace(frequencies), 6e9)
    assert depth == pytest.approx(0.05, rel=1e-3)
    assert top == pytest.approx(-40, abs=0.01)
    with pytest.raises(ValueError):
        model.spread_extent(*ring_trace(frequencies[:400]), 6e9)


def test_ring_period_adds_band_capacitance():
    # 5 ps a unit of band capacitance, 25.6 ps over the fine range
    ring = model.Ring((2, 4, 8, 16), (100e-12, 5e-12, 0, 0), (25.6e-12, 0, 0), (0, 0), drift=(5e-4, 0.0))
    assert float(ring.period(0, 0)) == pytest.approx(100e-12)
    assert float(ring.period(31, 0)) == pytest.approx(255e-12)
    assert float(ring.period(6, 100)) == pytest.approx(140e-12)
    assert float(ring.period(9, 0)) == pytest.approx(145e-12)
    assert float(ring.period(0, 0, warming=20)) == pytest.approx(101e-12)
    assert float(ring.period(0, 0, warming=-20)) == pytest.approx(99e-12)


def test_plant_settles_vinsco_loop_on_its_word(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog (iverilog) is not on PATH"
    from vinsco import logic

    plant = tmp_path / "plant.json"
    plant.write_text(json.dumps({
        "corner": "tt", "temperature": 25.0,
        "ring": {"band_weights": [2, 4, 8, 16], "polynomial": [95.75e-12, 7e-12, 0, 0],
                 "slope": [256 * 0.174e-12, 0, 0], "curvature": [-256 ** 2 * 7.5e-17, 0],
                 "drift": [5e-4, 0.0], "drift_pct": {"0": 1.0}, "startup_s": 2e-11},
        "thresholds": [1e-10 + index * 7.625e-12 for index in range(64)], "done_delay_s": 9e-10,
        "thresholds_minus20": [1e-10 + index * 7.5e-12 for index in range(64)],
        "thresholds_plus20": [1e-10 + index * 7.75e-12 for index in range(64)],
        "divider_delay_s": {"15": 4.7e-11, "16": 4.7e-11, "24": 4.7e-11},
        "fb_width_s": {"15": 6.7e-10, "16": 1e-9, "24": 1.2e-9},
        "restart_edges": 9, "clk_to_q_s": 3.8e-11, "setup_s": 5e-12}))
    sources = sorted((logic.spice.ROOT / "rtl").glob("*.sv")) + \
        [logic.COCOTB / "loop_top.sv"]
    records = logic.cocotb_run(tmp_path, "loop_check", {"VINSCO_PLANT": plant, "VINSCO_WORD": 23.7,
                                                         "VINSCO_BAND": 7, "VINSCO_CYCLES": 300},
                               top="loop_top", sources=sources)
    record = records["preset"]
    assert abs(record["error_ppm"]) < 50
    assert record["fb"] == pytest.approx(record["cycles"], abs=8)


def synthetic_record(settle_cycle=500, wake_settle=30):
    """A word-24 record whose ring is 3000 ppm fast until settle_cycle and after each wake until
    wake_settle cycles later, with a spread profile in between."""
    word, count = 24.0, 1800 + 2 * 320 + 20000
    frequencies = np.full(count, word * REFERENCE)
    frequencies[:settle_cycle] *= 1 + 3000e-6
    spread = slice(1800, 1800 + 20000)
    frequencies[spread] = triangle(20000, 0.005, 7936, nominal=word * REFERENCE)
    wakes = {}
    for number, name in enumerate(("+20", "-20")):
        start = 1800 + 20000 + number * 320
        frequencies[start:start + 20] = 0
        frequencies[start + 20:start + 20 + wake_settle] *= 1 + 3000e-6
        wakes[name] = {"standby": start, "wake": start + 20, "time": 1e-9 + (start + 20) * 4e-9,
                       "end": start + 320}
    times, phases = ring_trace(frequencies)
    locked = np.append(frequencies > 0, True)
    rows = [{"time": time, "phase": phase, "band": 7, "fine": 147, "e": 0.0, "locked": int(high)}
            for time, phase, high in zip(times, phases, locked)]
    window = {"times": list(times[700:1701]), "phases": list(phases[700:1701]), "cycles": 1000}
    return {"word": word, "release": 1e-9, "enabled": 4, "locked": 700, "window": window, "k_logic": 22.0,
            "g_logic": 0.02,
            "spread": spread.start, "spread_end": spread.stop, "wakes": wakes, "rows": rows,
            "phases": [{"delay_s": 0.0, "k_logic": 22.0 * scale, "band": 7, "fine": 147, "learnt": True}
                       for scale in (1.02, 0.97, 1.0)]}


def test_record_figures_known_answers():
    from vinsco import fit

    fitted = fit.Fit(corner="tt", temperature=25.0,
                     ring={"band_weights": [2, 4, 8, 16], "polynomial": [166.7e-12 - 7 * 5e-12, 5e-12, 0, 0],
                           "slope": [256 * 0.2e-12, 0, 0], "curvature": [0, 0], "drift": [0, 0],
                           "drift_pct": {"0": 0.0}, "startup_s": 0},
                     thresholds=[1e-10 + index * 7.5e-12 for index in range(64)], done_delay_s=9e-10,
                     divider_delay_s={"24": 5e-11}, fb_width_s={"24": 1e-9}, restart_edges=9, clk_to_q_s=4e-11,
                     setup_s=5e-12, thresholds_minus20=[1e-10 + index * 7.4e-12 for index in range(64)],
                     thresholds_plus20=[1e-10 + index * 7.6e-12 for index in range(64)])
    figures, notes = model.record_figures(synthetic_record(), fitted)
    assert not notes
    assert figures["coldlock_us"] == pytest.approx(516 * 4e-3, abs=4e-3)
    assert figures["relock"]["+20"] == pytest.approx(46 * 4, abs=4)
    assert figures["spread_pct"] == pytest.approx(0.5, abs=0.012)
    assert figures["spread_khz"] == pytest.approx(31.5, rel=0.003)
    assert figures["lock_spread_ppm"] < 1
    assert figures["window_worst_ppm"] < 1
    assert figures["band"] == 7
    # each fb phase's K is judged against the same ring period as the main run's
    base = 1 + figures["k_error_pct"] / 100
    for index, scale in enumerate((1.02, 0.97, 1.0), 1):
        assert figures[f"k_error_pct_phase{index}"] == pytest.approx(100 * (scale * base - 1), abs=1e-9)


def test_record_figures_window_and_missing_window():
    from vinsco import fit

    record = synthetic_record()
    # a phase step of 90 ppm over one window puts 90 ppm on the 16 of 985 windows that span it
    phases = record["window"]["phases"]
    record["window"]["phases"] = phases[:500] + [phase + 16 * 24 * 4e-9 * REFERENCE * 90e-6 for phase in phases[500:]]
    fitted = fit.load(fit.Path(__file__).parent / "cases" / "plant_tt.json")
    figures, _ = model.record_figures(record, fitted)
    assert figures["window_worst_ppm"] == pytest.approx(90, rel=1e-3)
    assert figures["window_rms_ppm"] == pytest.approx(90 * np.sqrt(16 / 985), rel=1e-3)
    assert figures["window_over_pct"] == 0
    record["window"]["cycles"] = 4096
    with pytest.raises(ValueError):
        model.record_figures(record, fitted)
    del record["window"]
    with pytest.raises(KeyError):
        model.record_figures(record, fitted)


def test_record_figures_print_a_failing_bandwidth_for_an_unstable_loop():
    from vinsco import fit

    record = synthetic_record()
    record["g_logic"] = 1e-4
    fitted = fit.load(fit.Path(__file__).parent / "cases" / "plant_tt.json")
    figures, notes = model.record_figures(record, fitted)
    assert figures["bandwidth_mhz"] == 0.0
    assert "peaking_db" not in figures
    assert any(note.startswith("no bandwidth") for note in notes)


def test_record_figures_bound_a_loop_that_never_settles():
    from vinsco import fit

    record = synthetic_record(settle_cycle=1800, wake_settle=300)
    fitted = fit.load(fit.Path(__file__).parent / "cases" / "plant_tt.json")
    figures, notes = model.record_figures(record, fitted)
    assert figures["coldlock_us"] == pytest.approx(1799 * 4e-3, abs=8e-3)
    assert figures["relock"]["+20"] > 1000
    assert len(notes) == 3


def test_settle_time_counts_an_unknown_phase_error_as_outside():
    times, phases = ring_trace(np.full(400, 6e9))
    errors = np.zeros(times.size)
    errors[150] = np.nan
    found = model.settle_time(times, phases, 6e9, times[0], errors_lsb=errors, limit_lsb=2.0)
    assert found == pytest.approx(167 * 4e-9, abs=4e-9)


def test_plant_ring_keeps_its_edges_through_retune_stop_and_start():
    sys.path.insert(0, str(os.path.join(os.path.dirname(__file__), "cocotb")))
    from plant import Ring

    ring = Ring()
    ring.start(0.0, 100e-12, 0.0)
    assert ring.edge(3) == pytest.approx(300e-12)
    assert ring.first_after(250e-12) == 3
    assert ring.last_before(250e-12) == 2
    # a new period at 250 ps leaves edge 3 where the old one put it
    ring.retune(250e-12, 200e-12)
    assert ring.edge(3) == pytest.approx(300e-12)
    assert ring.edge(4) == pytest.approx(500e-12)
    assert ring.phase(280e-12) == pytest.approx(2.8)
    assert ring.phase(400e-12) == pytest.approx(3.5)
    ring.stop(450e-12)
    assert ring.last_index == 3
    assert ring.phase(800e-12) == pytest.approx(3.0)
    ring.start(1000e-12, 150e-12, 20e-12)
    assert ring.edge(4) == pytest.approx(1020e-12)
    assert ring.edge(6) == pytest.approx(1320e-12)


def test_window_passes_take_the_edges_of_each_window():
    # a 3 LSB error at edge 100 fails the windows ending at 100 to 116, and a 2000 ppm cycle from edge 150
    # the windows ending at 151 to 166 (125 ppm each)
    frequencies = np.full(200, 6e9)
    frequencies[150] *= 1 + 2000e-6
    times, phases = ring_trace(frequencies)
    errors = np.zeros(times.size)
    errors[100] = -3.0
    passes = model.window_passes(times, phases, errors, 6e9)
    assert not passes[:16].any()
    assert passes[16:100].all() and passes[117:151].all() and passes[167:].all()
    assert not passes[100:117].any() and not passes[151:167].any()


def test_false_and_missed_locks_on_known_rows():
    passes = np.array([0, 0, 1, 1, 1, 1, 0, 1, 1, 1], bool)
    locked = np.array([1, 0, 0, 1, 1, 0, 1, 1, 0, -1])
    assert model.false_locks(passes, locked) == 2
    assert model.missed_locks(passes, locked) == 4


def test_locked_time_is_the_start_of_the_last_high_run():
    times = 1e-9 + 4e-9 * np.arange(10)
    assert model.locked_time(times, [0, 1, 1, 0, 1, 1, 1, 1, 1, 1], 3e-9) == pytest.approx(14e-9)
    assert model.locked_time(times, [1] * 10, 3e-9) == pytest.approx(-2e-9)
    assert model.locked_time(times, [1] * 9 + [0], 3e-9) is None
    assert model.locked_time(times, [1] * 9 + [-1], 3e-9) is None


def test_step_cycles_count_each_step():
    steps = [0, 1, 1, 2, 2, 2, 3, 3, 4, 4, 4, 4, 5, 5, 5, 5, 5, 0, 0]
    assert model.step_cycles(steps) == {1: 2, 2: 3, 3: 2, 4: 4, 5: 5}
    assert model.step_cycles([-1] * 40) is None


def wake_rows(offset=-1, scale=1.0):
    """A word-24 record with one wake at edge 120: the ring stops over 100 to 119, runs 3000 ppm fast to 150
    and exactly at the target after; locked is high to 99, at 130 to 139 and from 170."""
    word = 24.0
    frequencies = np.full(400, word * REFERENCE * scale)
    frequencies[100:120] = 0
    frequencies[120:150] *= 1 + 3000e-6
    times, phases = ring_trace(frequencies)
    locked = np.zeros(times.size, int)
    locked[:100] = locked[130:140] = locked[170:] = 1
    steps = np.zeros(times.size, int)
    for step, (first, last) in enumerate(((119, 122), (122, 125), (125, 127), (127, 137), (137, 153)), 1):
        steps[first:last] = step
    rows = [{"time": time, "phase": phase, "e": 0.0, "fine": index % 256, "locked": int(locked[index]),
             "wake_step": int(steps[index]), "offset": offset} for index, (time, phase) in enumerate(zip(times, phases))]
    wake = {"standby": 100, "wake": 120, "time": times[120], "end": 400}
    return {"word": word, "rows": rows, "wakes": {"plus20_p0": wake}}


def test_wake_figures_known_answers():
    cases, notes = model.wake_figures(wake_rows())
    found = cases["plus20_p0"]
    assert not notes
    # the first clean window spans edges 150 to 166
    assert found["relock_ns"] == pytest.approx(46 * 4, abs=1e-6)
    assert found["relock_fine"] == 166
    assert found["locked_ns"] == pytest.approx(50 * 4, abs=1e-6)
    # row 119 is in step 1 but before the wake
    assert found["steps"] == {1: 2, 2: 3, 3: 2, 4: 10, 5: 16}
    assert found["false_locks"] == 10
    # edges 167 to 169 pass with locked low; the relock read itself is not counted
    assert found["missed_locks"] == 3


def test_wake_relock_follows_the_spread_offset():
    # a ring at the bottom of a 0.5% spread relocks to the spread's word, and never to the nominal one
    offset = round(0.005 * 24.0 * (1 << 20))
    cases, _ = model.wake_figures(wake_rows(offset, 1 - offset / (1 << 20) / 24.0))
    assert cases["plus20_p0"]["relock_ns"] == pytest.approx(46 * 4, abs=1e-6)
    cases, notes = model.wake_figures(wake_rows(-1, 1 - offset / (1 << 20) / 24.0))
    assert not cases["plus20_p0"]["settled"] and notes


def test_window_errors_with_a_target_for_each_edge():
    frequencies = 6e9 * (1 - 1e-6 * np.arange(200))
    times, phases = ring_trace(frequencies)
    targets = np.append(frequencies, frequencies[-1])
    assert model.window_errors(times, phases, targets) == pytest.approx(np.zeros(185), abs=1e-6)
    assert model.window_errors(times, phases, 6e9)[0] == pytest.approx(-7.5, abs=1e-6)
    with pytest.raises(ValueError):
        model.window_errors(times, phases, targets[:-1])


@pytest.mark.parametrize("drift, band, expected", [((1e-3, 0.0), 5, 20.40816), ((-1e-3, 0.0), 5, 19.60784),
                                                   ((1e-3, 1e-5), 10, 18.55288)])
def test_largest_warming_drifts_the_ring_by_the_percentage(drift, band, expected):
    ring = model.Ring((2, 4, 8, 16), (100e-12, 5e-12, 0, 0), (25.6e-12, 0, 0), (0, 0), drift=drift)
    warming = model.largest_warming(ring, band, 2.0)
    assert warming == pytest.approx(expected, rel=1e-5)
    change = float(ring.frequency(band, 128, warming) / ring.frequency(band, 128)) - 1
    assert abs(change) == pytest.approx(0.02, rel=1e-9)
    with pytest.raises(ValueError):
        model.largest_warming(model.Ring((2, 4, 8, 16), (100e-12, 0, 0, 0), (0, 0, 0), (0, 0)), band, 2.0)


def test_offcentre_word_lies_between_two_bands():
    # period 112.8 + 5 b ps at mid fine code
    ring = model.Ring((2, 4, 8, 16), (100e-12, 5e-12, 0, 0), (25.6e-12, 0, 0), (0, 0))
    centres = 1 / ((112.8 + 5 * np.arange(32)) * 1e-12) / REFERENCE
    middles = (centres[:-1] + centres[1:]) / 2
    expected = middles[middles >= 16].min()
    word = model.offcentre_word(ring)
    assert word == pytest.approx(expected, abs=2 ** -20)
    assert word * (1 << 20) == round(word * (1 << 20))
    assert centres[centres < word].max() < word < centres[centres > word].min()
    with pytest.raises(ValueError):
        model.offcentre_word(ring, lowest=40.0)


def test_plant_takes_the_tdc_thresholds_of_its_warming():
    from vinsco import fit

    sys.path.insert(0, str(os.path.join(os.path.dirname(__file__), "cocotb")))
    from plant import Plant

    fitted = fit.load(fit.Path(__file__).parent / "cases" / "plant_tt.json")
    plant = Plant(None, fitted)
    assert plant.thresholds == pytest.approx(fitted.thresholds, abs=1e-18)
    plant.set_warming(20.0)
    assert plant.thresholds == pytest.approx(fitted.thresholds_plus20, abs=1e-18)
    plant.set_warming(-20.0)
    assert plant.thresholds == pytest.approx(fitted.thresholds_minus20, abs=1e-18)
    assert Plant(None, fitted, warming=10.0).thresholds == pytest.approx(fitted.thresholds_at(10.0), abs=1e-18)
