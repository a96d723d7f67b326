import dataclasses

import numpy as np
import pytest

from vinsco import cycles, fixed, loop, measure, model, tdc


def step(time, moments, levels, vdd=0.7):
    """A wave that takes levels[k] (0 or 1) from moments[k] on, starting low."""
    wave = np.zeros_like(time)
    for moment, level in zip(moments, levels):
        wave[time >= moment] = level * vdd
    return wave


def held_case(p_sent=5, fine_sent=140, start=96):
    time = np.arange(0, 4e-9, 1e-12)
    log = {"fbfall": [{"time": 1e-9, "p": p_sent, "ext": 0}],
           "ckr": [{"time": 2e-9, "fine": 128}, {"time": 3.9e-9, "fine": fine_sent}]}
    waves = {"time": time}
    for bit in range(4):
        waves[f"v(p{bit})"] = step(time, [1.05e-9], [5 >> bit & 1])
    waves["v(ext)"] = 0 * time
    for bit in range(cycles.WINDOW):
        waves[f"v(fine{start + bit})"] = step(time, [2.05e-9], [int(start + bit < 140)])
    return waves, log


def test_outputs_agree_when_the_analog_side_holds_what_was_sent():
    assert cycles.output_problems(*held_case(), vdd=0.7, start=96) == []


@pytest.mark.parametrize("change", [{"p_sent": 4}, {"fine_sent": 141}, {"fine_sent": 139}])
def test_outputs_find_a_lost_divider_or_fine_update(change):
    assert len(cycles.output_problems(*held_case(**change), vdd=0.7, start=96)) == 1


def test_window_start_stays_inside_the_bank():
    assert cycles.window_start(0) == 0
    assert cycles.window_start(128) == 96
    assert cycles.window_start(256) == 256 - cycles.WINDOW


STEP = 7.2e-12
OFFSET = 1.0e-12
SETTINGS = loop.Settings(band=8, fine_center=161, period_fit=(157.18e-12, 0.0983e-12, -0.0000374e-12), step_s=STEP,
                         offset_s=OFFSET, divider_delay_s=47.4e-12, fb_width_s=675.6e-12, restart_edges=9,
                         clk_to_q_s=38.4e-12, setup_s=5.0e-12, word=cycles.WORD,
                         thresholds=tuple(OFFSET + STEP * (index + 1) for index in range(tdc.CODES)))
GAINS = model.pi_gains()
REF0 = cycles.REF_DELAY + 30e-12
CLOSE = cycles.REF_DELAY + 1.5 * cycles.REF_PERIOD


def mirrored(settings):
    """The same ring with its fine port reversed about the preset code."""
    a0, a1, a2 = settings.period_fit
    centre = settings.fine_center
    return dataclasses.replace(settings, period_fit=(a0 + 2 * a1 * centre + 4 * a2 * centre ** 2,
                                                     -a1 - 4 * a2 * centre, a2))


def ring_edges(launches, counts, before):
    """Ring rises spread evenly over each division, ending on its launch edge, and `before` rises ahead of
    the first launch at the first division's period."""
    period = (launches[1] - launches[0]) / counts[0]
    rises = [launches[0] - index * period for index in range(before, 0, -1)] + [launches[0]]
    for index, count in enumerate(counts):
        rises += list(launches[index] + np.arange(1, count + 1) * (launches[index + 1] - launches[index]) / count)
    return np.array(rises), period


def synthetic_run(reversed_fine=False, late_modulus=False, late_start=False):
    """Edges and log of ten cycles, made by the model from the planned start.

    The divisions' counts follow the moduli that the log shows the logic loading, and the ring rises are
    spread evenly inside each division.
    """
    lag = cycles.planned_lag(SETTINGS, GAINS)
    plant_settings = mirrored(SETTINGS) if reversed_fine else SETTINGS
    plant = cycles.preset_plant(plant_settings, 0.7e-9)
    log = model.settle(plant, loop.logic_registers(SETTINGS, *GAINS), cycles.run_length() + 2,
                       cycles.REF_PERIOD + lag, ref_delay=REF0, close=CLOSE, reset_release=cycles.RESET_RELEASE)
    refs = np.array([entry["time"] for entry in log["ref"]])
    fbs = np.array([entry["time"] for entry in log["fb"]])
    first = [entry["modulus"] for entry in log["ckr"] if entry["time"] > refs[1]][0]
    moduli = [first] + [cycles.setting_modulus(entry) for entry in log["fbfall"]][:fbs.size - 2]
    if late_modulus:
        applied = [moduli[0]] + moduli[:-1]
        gaps = np.diff(fbs) * np.array(applied) / np.array(moduli)
        fbs = fbs[0] + np.concatenate([[0.0], np.cumsum(gaps)])
        moduli = applied
    launches = fbs - SETTINGS.divider_delay_s
    rises, period = ring_edges(launches, moduli, 12)
    release = launches[0] - (SETTINGS.restart_edges - 0.47 / 2) * period
    shift = period if late_start else 0.0
    edges = {"ref": refs, "fb": fbs + shift, "ring": rises + shift, "ring_fall": rises + shift + 0.47 * period,
             "release": np.array([release + shift])}
    log["fb"] = [{"time": moment} for moment in edges["fb"]]
    log["done"] = [{"time": moment + 0.7e-9} for moment in edges["fb"]]
    return edges, log


def judged(edges, log):
    predicted = cycles.predict(SETTINGS, GAINS, edges, log, 1.0, CLOSE)
    results, margin = cycles.judge(SETTINGS, GAINS, edges, log, predicted, SETTINGS.restart_edges)
    return results, margin


def test_judge_passes_a_run_that_follows_the_model():
    results, margin = judged(*synthetic_run())
    assert [cycles.passed(row) for row in results] == [True] * cycles.CYCLES
    assert results[0]["error_lsb"] == pytest.approx(cycles.OFFSET_LSB, abs=1e-6)
    assert abs(results[-1]["error_lsb"]) < cycles.END_LIMIT_LSB
    assert cycles.largest_difference(results) == pytest.approx(0, abs=1e-6)
    assert [row["count"] for row in results[:2]] == [9, 23]
    assert sorted({row["modulus"] for row in results[1:]}) == [23, 24]
    assert margin == pytest.approx((SETTINGS.period_s * 0.47) / 2, rel=0.05)


def test_growth_is_judged_above_one_step():
    # the tt cycles run on the 64-step plane overshot from 0.14 to -0.33 and -0.54 LSB, as its model did
    assert cycles.not_grown(-0.33, 0.14) and cycles.not_grown(-0.54, -0.33)
    assert cycles.not_grown(1.93, 2.70)
    assert not cycles.not_grown(1.2, 0.9)
    assert not cycles.not_grown(-2.5, 2.0)


def test_judge_fails_a_fine_port_reversed_between_logic_and_ring():
    results, _ = judged(*synthetic_run(reversed_fine=True))
    assert all(row["count_ok"] for row in results)
    assert results[0]["start_ok"]
    assert not all(row["model_ok"] for row in results)
    assert not all(row["falling_ok"] for row in results)
    assert not results[-1]["end_ok"]
    assert sum(cycles.passed(row) for row in results) < cycles.CYCLES


def test_judge_fails_a_modulus_applied_one_division_late():
    results, _ = judged(*synthetic_run(late_modulus=True))
    assert not all(row["count_ok"] for row in results)
    assert not all(row["model_ok"] for row in results)
    assert sum(cycles.passed(row) for row in results) < cycles.CYCLES


def test_judge_fails_a_start_one_period_late():
    results, _ = judged(*synthetic_run(late_start=True))
    assert not results[0]["start_ok"]
    assert results[0]["error_lsb"] == pytest.approx(cycles.OFFSET_LSB + SETTINGS.k_gain, abs=0.3)
    assert sum(cycles.passed(row) for row in results) < cycles.CYCLES


def test_judge_fails_an_integrator_that_moves_against_the_error():
    edges, log = synthetic_run()
    for entry in log["ckr"]:
        entry["integ"] = -entry["integ"]
    results, _ = judged(edges, log)
    large = [abs(row["error_lsb"]) >= cycles.SIGN_LIMIT_LSB for row in results]
    assert [not row["sign_ok"] for row in results] == large
    assert any(large) and not all(large)


def test_judge_pairs_each_modulus_with_the_division_two_fb_edges_on():
    edges, log = synthetic_run()
    same, following = cycles.pairings(edges, log)
    divisions = len(edges["fb"]) - 2
    assert following == divisions
    assert same < divisions


def test_judge_fails_a_release_on_the_ring_edge():
    edges, log = synthetic_run()
    rises = edges["ring"]
    before = rises[rises < edges["release"][0]][-1]
    results, margin = judged(dict(edges, release=np.array([before + 2e-12])), log)
    assert margin == pytest.approx(2e-12)
    assert not results[0]["start_ok"]


def test_judge_ignores_a_ckr_edge_inside_reset():
    edges, log = synthetic_run()
    log["ckr"].insert(0, {**log["ckr"][0], "time": 50e-12})
    results, _ = judged(edges, log)
    assert [cycles.passed(row) for row in results] == [True] * cycles.CYCLES


@pytest.mark.parametrize("damage", ["no_e", "nan_integ", "early_ckr", "two_releases", "short", "no_done"])
def test_judge_refuses_garbled_or_missing_input(damage):
    edges, log = synthetic_run()
    if damage == "no_e":
        del log["ckr"][5]["e"]
    elif damage == "nan_integ":
        log["ckr"][6]["integ"] = float("nan")
    elif damage == "early_ckr":
        log["ckr"].insert(0, {**log["ckr"][0], "time": edges["ref"][0] - 1e-9})
    elif damage == "two_releases":
        edges["release"] = np.array([edges["release"][0], edges["release"][0] + 1e-9])
    elif damage == "short":
        edges["fb"] = edges["fb"][:cycles.CYCLES - 1]
    elif damage == "no_done":
        log["done"] = []
    with pytest.raises(measure.MeasurementError):
        judged(edges, log)


def test_largest_difference_takes_the_largest_magnitude_in_either_order():
    rows = [{"difference_lsb": 0.2}, {"difference_lsb": -0.7}, {"difference_lsb": 0.5}]
    assert cycles.largest_difference(rows) == pytest.approx(0.7)
    assert cycles.largest_difference(rows[::-1]) == pytest.approx(0.7)
    with pytest.raises(measure.MeasurementError):
        cycles.largest_difference([])


def test_shift_error_takes_the_largest_move_in_either_order():
    phase = {"ring": 1.6e-9 + 172e-12 * np.arange(12)}
    moved = phase["ring"] + 20e-12
    for index, offset in ((3, 1.5e-12), (7, -0.5e-12)):
        moved[index] += offset
    assert cycles.shift_error(phase, {"ring": moved}, 20e-12, 5e-9) == pytest.approx(1.5e-12)
    moved = phase["ring"] + 20e-12
    for index, offset in ((3, -0.5e-12), (7, 1.5e-12)):
        moved[index] += offset
    assert cycles.shift_error(phase, {"ring": moved}, 20e-12, 5e-9) == pytest.approx(1.5e-12)
    early = {"ring": np.concatenate([[3e-12, 0.2e-9], phase["ring"]])}
    assert cycles.shift_error(early, {"ring": moved}, 20e-12, 5e-9) == pytest.approx(1.5e-12)
    with pytest.raises(measure.MeasurementError):
        cycles.shift_error(phase, {"ring": moved}, 20e-12, 1.7e-9)


def test_planned_lag_puts_the_first_error_at_its_offset():
    lag = cycles.planned_lag(SETTINGS, GAINS)
    assert lag - cycles.planned_lag(SETTINGS, GAINS, 0.0) == pytest.approx(cycles.OFFSET_LSB * STEP)
    edges, log = synthetic_run()
    shown = [entry for entry in log["ckr"] if entry["time"] > edges["ref"][3]][0]
    assert shown["code"] == int((lag - OFFSET) / STEP)
    assert abs(shown["e"] / 256 - cycles.OFFSET_LSB) <= 0.5


def phase_run(period=172.3e-12, count=17, high=0.47):
    rises = 1.6e-9 + np.arange(count) * period
    return {"ref": np.array([3.02e-9]), "ring": rises, "ring_fall": rises + high * period}


def test_plan_puts_the_launch_edge_on_the_planned_lag_and_the_release_mid_high():
    period = 172.3e-12
    edges = phase_run(period)
    lag = cycles.planned_lag(SETTINGS, GAINS)
    start = cycles.plan(SETTINGS, edges, lag, 9)
    launch = 3.02e-9 + cycles.REF_PERIOD + lag - SETTINGS.divider_delay_s
    assert start["launch"] == pytest.approx(launch)
    assert start["period"] == pytest.approx(period)
    assert start["high"] == pytest.approx(0.47 * period)
    assert 0 <= start["shift"] < period
    ahead = (launch - edges["ring"][-1] - start["shift"]) / period
    assert ahead == pytest.approx(round(ahead))
    assert start["release"] == pytest.approx(launch - 9 * period + 0.47 * period / 2)
    assert start["logic_release"] == pytest.approx(start["release"] - cycles.BRIDGE_DELAY)


def test_plan_refuses_a_short_phase_run_a_late_one_and_one_without_reference():
    lag = cycles.planned_lag(SETTINGS, GAINS)
    with pytest.raises(measure.MeasurementError):
        cycles.plan(SETTINGS, phase_run(count=6), lag, 9)
    with pytest.raises(measure.MeasurementError):
        cycles.plan(SETTINGS, phase_run(count=40), lag, 9)
    with pytest.raises(measure.MeasurementError):
        cycles.plan(SETTINGS, dict(phase_run(), ref=np.array([])), lag, 9)


def test_preset_code_moves_by_the_measured_period_error():
    target = cycles.REF_PERIOD / SETTINGS.word
    slope = model.period_slope(SETTINGS.period_fit, SETTINGS.fine_center)
    assert cycles.preset_code(SETTINGS, target) == SETTINGS.fine_center
    assert cycles.preset_code(SETTINGS, target + 2 * slope) == SETTINGS.fine_center - 2
    assert cycles.preset_code(SETTINGS, target - 3 * slope) == SETTINGS.fine_center + 3


class LateCore(fixed.Loop):
    """The bit-exact core with one more register between the registered conversion and the filter: every
    ckr edge filters the e, hold and alignment that the edge before last registered."""

    def step(self, *args, **options):
        registered = (self.e, self.hold, self.align)
        self.e, self.hold, self.align = getattr(self, "waiting", (0, False, False))
        super().step(*args, **options)
        self.waiting = registered


def test_the_core_delay_comes_from_the_bit_exact_model(monkeypatch):
    assert cycles.core_delay() == 1
    assert cycles.run_length() == cycles.CYCLES + 3
    monkeypatch.setattr(fixed, "Loop", LateCore)
    assert cycles.core_delay() == 2
    assert cycles.run_length() == cycles.CYCLES + 4


def test_the_first_residue_term_is_the_one_the_first_conversion_uses():
    edges, log = synthetic_run()
    registers = loop.logic_registers(SETTINGS, *GAINS)
    converted = [entry for entry in log["ckr"] if entry["time"] > edges["ref"][3]][0]
    used = converted["code"] * 256 - registers.setpoint - converted["e"]
    assert cycles.first_residue_term(SETTINGS, GAINS) == pytest.approx(used / 256)


def test_judge_follows_a_core_one_edge_later(monkeypatch):
    monkeypatch.setattr(fixed, "Loop", LateCore)
    edges, log = synthetic_run()
    results, _ = judged(edges, log)
    assert [cycles.passed(row) for row in results] == [True] * cycles.CYCLES
    assert cycles.largest_difference(results) == pytest.approx(0, abs=1e-6)

    # the same run judged with the real core's rules, which take the response one edge early
    monkeypatch.setattr(cycles, "core_delay", lambda: 1)
    results, _ = judged(edges, log)
    assert not results[0]["sign_ok"]
    assert sum(cycles.passed(row) for row in results) < cycles.CYCLES


def test_judge_fails_the_real_core_under_the_former_rules(monkeypatch):
    edges, log = synthetic_run()
    monkeypatch.setattr(cycles, "core_delay", lambda: 0)
    results, _ = judged(edges, log)
    assert not results[0]["sign_ok"]
    assert sum(cycles.passed(row) for row in results) < cycles.CYCLES
