import dataclasses

import numpy as np
import pytest

from vinsco import loop, measure, model


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_reads_every_kind(tmp_path):
    log = loop.read_log(write_log(tmp_path / "settle.log", [
        "ref 1000.000 edges 0 last 0.000 period 168.8000",
        "ckr 1069.800 code 12 e -256 fine 128 modulus 24 integ 0",
        "fb 1422.400",
        "done 2322.400 q 0fffffff",
        "fbfall 2100.000 p 8 ext 0",
    ]))
    assert log["ref"][0]["time"] == pytest.approx(1e-9)
    assert log["ckr"][0]["e"] == -256
    assert log["done"][0]["q"] == "0fffffff"
    assert log["fbfall"][0]["p"] == 8


@pytest.mark.parametrize("line", ["ref 1000.000 edges", "cpu 1.0", "ckr 1.0 code twelve"])
def test_log_refuses_garbled_lines(tmp_path, line):
    with pytest.raises((measure.MeasurementError, ValueError)):
        loop.read_log(write_log(tmp_path / "settle.log", [line]))


def test_log_must_exist(tmp_path):
    with pytest.raises(measure.MeasurementError):
        loop.read_log(tmp_path / "missing.log")


def reference_edges(frequency, count=70, period=4e-9, phase=0.3):
    """Log entries of a ring at this frequency, sampled at reference edges."""
    entries = []
    for index in range(count):
        time = 1e-9 + index * period
        cycles = phase + frequency * time
        edges = int(cycles)
        last = time - (cycles - edges) / frequency
        entries.append({"time": time, "edges": edges, "last": last * 1e12, "period": 1e12 / frequency})
    return entries


def test_mean_frequency_known_answer():
    refs = reference_edges(5.925e9)
    assert loop.mean_frequency(refs, 48, 64) == pytest.approx(5.925e9, rel=1e-9)
    assert loop.mean_frequency(refs, 0, 10) == pytest.approx(5.925e9, rel=1e-9)


def test_mean_frequency_sees_a_200_ppm_error():
    refs = reference_edges(5.925e9 * (1 + 200e-6))
    error = loop.mean_frequency(refs, 48, 64) / 5.925e9 - 1
    assert error == pytest.approx(200e-6, rel=1e-3)


def test_mean_frequency_refuses_edges_outside_the_log():
    with pytest.raises(measure.MeasurementError):
        loop.mean_frequency(reference_edges(5e9, count=20), 48, 64)
    with pytest.raises(measure.MeasurementError):
        loop.mean_frequency(reference_edges(5e9), 64, 48)


def test_cycle_errors_take_the_second_ckr_edge_after_the_conversion():
    refs = [{"time": 1e-9 + index * 4e-9} for index in range(6)]
    ckrs = [{"time": 1.1e-9 + index * 4e-9, "e": 256 * (index - 2)} for index in range(6)]
    assert loop.cycle_errors(refs, ckrs, 1, 2) == [1.0, 2.0]
    with pytest.raises(measure.MeasurementError):
        loop.cycle_errors(refs, ckrs, 4, 5)


def test_registers_follow_the_rtl_formats():
    settings = loop.Settings(band=10, fine_center=188, period_fit=(150e-12, 0.1e-12, 0.0), step_s=14e-12,
                             offset_s=5e-12, divider_delay_s=40e-12, fb_width_s=0.67e-9,
                             restart_edges=3, clk_to_q_s=25e-12, setup_s=5e-12, word=23.7)
    values = loop.registers(settings, 0.133, 0.0031)
    assert values["FCW"] == f"25'd{23 * 2 ** 20 + round(0.7 * 2 ** 20)}"
    assert settings.k_gain == pytest.approx(168.8 / 14)
    assert values["K_GAIN"] == f"13'd{round(168.8 / 14 * 256)}"
    assert settings.gain_g == pytest.approx(23.7 * 0.1 / 168.8)
    with pytest.raises(ValueError):
        loop.fixed(40.0, 8, 13)


def test_pi_gains_give_the_bandwidth_on_the_sampled_loop():
    kp, ki = model.pi_gains(8e6, 1.2)
    bandwidth, peaking = model.bandwidth_peaking(kp, ki)
    assert bandwidth == pytest.approx(8e6, rel=1e-3)
    assert 0.5 < peaking < 2.0
    wider, _ = model.bandwidth_peaking(kp, ki, gain_error=2.0)
    assert wider > 1.5 * bandwidth


def test_an_unstable_loop_has_no_bandwidth():
    with pytest.raises(ValueError):
        model.bandwidth_peaking(2.5, 0.5)


def square(time, rises, width, vdd=0.7, edge=20e-12):
    """A wave that rises at each time of rises and falls width later, with linear edges."""
    wave = np.zeros_like(time)
    for start in rises:
        wave += vdd * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1))
    return wave


def settle_case(word="000003ff", fb_lost=False, ref_late=0.0):
    time = np.arange(0, 18e-9, 1e-12)
    refs = [1e-9, 5e-9, 9e-9, 13e-9]
    dones = [ref + 1.2e-9 for ref in refs]
    fbs = [ref + 0.3e-9 for ref in refs]
    stops = [fb + 15e-12 for fb in (fbs[:2] + fbs[3:] if fb_lost else fbs)]
    waves = {"time": time, "v(ref)": square(time, refs, 2e-9), "v(done)": square(time, dones, 0.5e-9),
             "v(stop)": square(time, stops, 1.5e-9)}
    for bit in range(32):
        waves[f"v(q{bit})"] = square(time, [ref + 0.5e-9 for ref in refs], 1.2e-9) if bit < 10 else 0 * time
    log = {"ref": [{"time": ref + 2e-12 + ref_late} for ref in refs],
           "done": [{"time": done + 3e-12, "q": word} for done in dones],
           "fb": [{"time": fb} for fb in fbs]}
    return waves, log


SETTLE_EDGES = {"inputs": [("ref", "ref"), ("done", "done")], "outputs": [("fb", "stop")]}


def test_edges_agree_in_a_clean_run():
    assert loop.edge_problems(*settle_case(), vdd=0.7, **SETTLE_EDGES) == []


@pytest.mark.parametrize("change", [{"fb_lost": True}, {"word": "000001ff"}, {"ref_late": 9e-12}])
def test_edges_find_a_lost_edge_a_wrong_word_and_a_late_input(change):
    assert loop.edge_problems(*settle_case(**change), vdd=0.7, **SETTLE_EDGES)


def test_capture_margin_is_done_to_the_next_ckr():
    log = {"done": [{"time": 2e-9}, {"time": 6.1e-9}], "ckr": [{"time": 1e-9}, {"time": 4.5e-9}, {"time": 8.5e-9}]}
    assert loop.capture_margin(log) == pytest.approx(2.4e-9)
    with pytest.raises(measure.MeasurementError):
        loop.capture_margin({"done": [{"time": 9e-9}], "ckr": [{"time": 1e-9}]})


def test_agreement_writes_the_findings_and_fails_on_any(tmp_path):
    loop.require_agreement(tmp_path, [])
    assert (tmp_path / "edges.txt").read_text() == ""
    with pytest.raises(measure.MeasurementError):
        loop.require_agreement(tmp_path, ["logged ref edge at 1000.0 ps has 0 partners"])
    assert (tmp_path / "edges.txt").read_text() == "logged ref edge at 1000.0 ps has 0 partners\n"


def series_log(fb, integ):
    return {"fb": [{"time": value} for value in fb], "ckr": [{"integ": value} for value in integ]}


def test_response_error_is_the_rms_difference_over_the_rms_response():
    cycles = np.arange(30)
    response = np.exp(-cycles / 8.0) * np.cos(cycles / 3.0)
    still = series_log(np.zeros(30), np.zeros(30))
    model_log = series_log(100e-12 * response, 1e6 * response)
    run_log = series_log(110e-12 * response, 0.95e6 * response)
    total, parts = loop.response_error(run_log, model_log, still, 2, 24)
    assert parts["fb"] == pytest.approx(10.0, rel=1e-9)
    assert parts["ckr"] == pytest.approx(5.0, rel=1e-9)
    assert total == pytest.approx(10.0, rel=1e-9)
    swapped, _ = loop.response_error(model_log, run_log, still, 2, 24)
    assert swapped == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)


def test_response_error_takes_out_a_settled_offset_only_when_asked():
    cycles = np.arange(30)
    response = np.where(cycles >= 4, np.exp(-(cycles - 4) / 6.0), 0.0)
    still = series_log(np.zeros(30), np.zeros(30))
    model_log = series_log(50e-12 * response, 1e5 * response)
    run_log = series_log(50e-12 * response + 5e-12, 1e5 * response)
    offset, _ = loop.response_error(run_log, model_log, still, 4, 24, settled=3)
    assert offset == pytest.approx(0.0, abs=1e-9)
    kept, parts = loop.response_error(run_log, model_log, still, 4, 24)
    assert parts["fb"] > 20


def test_response_error_refuses_short_or_still_logs():
    still = series_log(np.zeros(30), np.zeros(30))
    model_log = series_log(np.ones(30), np.ones(30))
    with pytest.raises(measure.MeasurementError):
        loop.response_error(series_log(np.ones(10), np.ones(10)), model_log, still, 1, 24)
    with pytest.raises(measure.MeasurementError):
        loop.response_error(model_log, still, still, 1, 24)


TT_SETTINGS = dict(band=7, fine_center=147, period_fit=(144.75e-12, 0.174e-12, -0.0000754e-12), step_s=15.25e-12,
                   offset_s=0.24e-12, divider_delay_s=47.4e-12, fb_width_s=675.6e-12, restart_edges=9,
                   clk_to_q_s=38.4e-12, setup_s=5.0e-12, word=23.7,
                   thresholds=tuple(0.24e-12 + code * 15.25e-12 for code in range(1, 33)))


def gain_scaled(settings, factor):
    """The same settings with the ring's fine-code slope around the preset code scaled by factor."""
    a0, a1, a2 = settings.period_fit
    centre = settings.fine_center
    period = a0 + a1 * centre + a2 * centre ** 2
    return dataclasses.replace(settings, period_fit=(period - factor * (a1 * centre + a2 * centre ** 2),
                                                     factor * a1, factor * a2))


@pytest.mark.parametrize("factor", [1.3, 1 / 1.3])
def test_a_loop_gain_off_by_30_percent_fails_both_comparisons(factor):
    settings = loop.Settings(**TT_SETTINGS)
    plant = loop.plant_of(settings, 18e-12, 0.7e-9)
    wrong = loop.plant_of(gain_scaled(settings, factor), 18e-12, 0.7e-9)
    lock = loop.Run("lock", 40, loop.START_ERROR_LSB)
    phase, _ = loop.response_error(loop.modelled(settings, lock, wrong), loop.modelled(settings, lock, plant),
                                   loop.modelled(settings, lock, plant, error_lsb=0.0), 1, loop.COMPARED)
    assert phase > 20
    stepped = loop.Run("step", 32, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, 1500.0)
    freq, _ = loop.step_response_error(loop.modelled(settings, stepped, wrong), loop.modelled(settings, stepped, plant),
                                       loop.modelled(settings, stepped, plant, step_ppm=0.0), stepped.step_at)
    assert freq > 20
    same, _ = loop.step_response_error(loop.modelled(settings, stepped, plant), loop.modelled(settings, stepped, plant),
                                       loop.modelled(settings, stepped, plant, step_ppm=0.0), stepped.step_at)
    assert same == 0


def test_an_integrator_one_cycle_late_fails_the_step_comparison():
    settings = loop.Settings(**TT_SETTINGS)
    plant = loop.plant_of(settings, 18e-12, 0.7e-9)
    stepped = loop.Run("step", 32, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, 1500.0)
    model_log = loop.modelled(settings, stepped, plant)
    late = dict(model_log, ckr=model_log["ckr"][:1] + model_log["ckr"][:-1])
    _, parts = loop.step_response_error(late, model_log, loop.modelled(settings, stepped, plant, step_ppm=0.0),
                                        stepped.step_at)
    assert parts["ckr"] > 20


def test_the_step_is_sized_under_the_loss_of_lock_threshold():
    settings = loop.Settings(**TT_SETTINGS)
    plant = loop.plant_of(settings, 18e-12, 0.7e-9)
    size = loop.step_size(settings, plant)
    stepped = loop.Run("step", 32, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, size)
    peak = loop.peak_error(loop.modelled(settings, stepped, plant), loop.STEP_CYCLE, loop.STEP_CYCLE + loop.COMPARED)
    assert 0.4 * (32 - settings.k_gain) / 4 < peak < (32 - settings.k_gain) / 4
