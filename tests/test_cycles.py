import numpy as np
import pytest

from vinsco import cycles, loop, measure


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


SETTINGS = loop.Settings(band=8, fine_center=124, period_fit=(157.2e-12, 0.0983e-12, -0.0000374e-12), step_s=14.4e-12,
                         offset_s=1.0e-12, divider_delay_s=47.4e-12, fb_width_s=675.6e-12, restart_edges=9,
                         clk_to_q_s=38.4e-12, setup_s=5.0e-12, word=24.0)
LOCK_LAG = 300e-12
# phase errors in LSB that shrink more slowly each cycle, so each ring period is longer than the first
ANALOG_LSB = [3.0, 2.0, 1.5, 1.2, 1.0, 0.9, 0.85, 0.82, 0.8, 0.79, 0.785, 0.78]


def judge_case(flip=None, count_cycle=None, fine_step=3):
    refs = [1e-9 + index * 4e-9 for index in range(cycles.CYCLES + 3)]
    fbs = [refs[index + 1] + LOCK_LAG + error * SETTINGS.step_s for index, error in enumerate(ANALOG_LSB)]
    ring = np.concatenate([fbs[index] + np.arange(1, 25) * (fbs[index + 1] - fbs[index]) / 24
                           for index in range(len(fbs) - 1)])
    falls = [{"time": fb + 0.5e-9, "p": 9 if index == count_cycle else 8, "ext": 0} for index, fb in enumerate(fbs)]
    ckrs = [{"time": refs[index + 3] + 0.1e-9, "e": round(256 * error) * (-1 if index == flip else 1),
             "fine": SETTINGS.fine_center + fine_step} for index, error in enumerate(ANALOG_LSB[:cycles.CYCLES])]
    edges = {"ref": np.array(refs), "fb": np.array(fbs), "ring": ring}
    return edges, {"fbfall": falls, "ckr": ckrs}


def test_judge_passes_a_cycle_run_that_behaves():
    results = cycles.judge(SETTINGS, *judge_case(), LOCK_LAG)
    assert len(results) == cycles.CYCLES
    assert all(row["count_ok"] and row["tdc_ok"] and row["dco_ok"] for row in results)
    assert results[0]["analog_lsb"] == pytest.approx(3.0)
    assert [row["count"] for row in results] == [24] * cycles.CYCLES


def test_judge_finds_a_wrong_sign_a_miscount_and_a_ring_moving_the_wrong_way():
    results = cycles.judge(SETTINGS, *judge_case(flip=2), LOCK_LAG)
    assert [row["tdc_ok"] for row in results] == [index != 2 for index in range(cycles.CYCLES)]
    results = cycles.judge(SETTINGS, *judge_case(count_cycle=4), LOCK_LAG)
    assert [row["count_ok"] for row in results] == [index != 4 for index in range(cycles.CYCLES)]
    results = cycles.judge(SETTINGS, *judge_case(fine_step=-3), LOCK_LAG)
    assert not any(row["dco_ok"] for row in results)


def test_judge_refuses_short_runs_and_a_fine_code_outside_the_window():
    edges, log = judge_case()
    with pytest.raises(measure.MeasurementError):
        cycles.judge(SETTINGS, dict(edges, ref=edges["ref"][:cycles.CYCLES]), log, LOCK_LAG)
    with pytest.raises(measure.MeasurementError):
        cycles.judge(SETTINGS, *judge_case(fine_step=60), LOCK_LAG)


def test_plan_puts_the_first_fb_its_offset_late():
    period = 170e-12
    edges = {"ref": [1e-9], "ring": 0.2e-9 + period * np.arange(12) + 0.03e-12 * np.arange(12) ** 2}
    shift, release, found_period, lock_lag = cycles.plan(SETTINGS, edges)
    assert lock_lag == pytest.approx(loop.lock_lag(SETTINGS))
    launch = 1e-9 + loop.REF_PERIOD + lock_lag + cycles.OFFSET_LSB * SETTINGS.step_s - SETTINGS.divider_delay_s
    last = edges["ring"][-1]
    assert found_period == pytest.approx(np.mean(np.diff(edges["ring"][-4:])))
    assert 0 <= shift < found_period
    assert (launch - last - shift) / found_period == pytest.approx(round((launch - last - shift) / found_period))
    assert release == pytest.approx(launch - (SETTINGS.restart_edges - 0.25) * found_period)


def test_plan_refuses_a_short_phase_run_and_a_late_release():
    with pytest.raises(measure.MeasurementError):
        cycles.plan(SETTINGS, {"ref": [1e-9], "ring": 0.2e-9 + 170e-12 * np.arange(4)})
    with pytest.raises(measure.MeasurementError):
        cycles.plan(SETTINGS, {"ref": [1e-9], "ring": 0.2e-9 + 170e-12 * np.arange(40)})
