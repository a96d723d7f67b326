import dataclasses
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vinsco import dco, fit, fixed, logic, loop, measure, model, spice, tdc

ON_TIME_PI_STEP = fixed.pi_step
STOP_DELAY_S = 18e-12


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_reads_every_kind(tmp_path):
    log = loop.read_log(write_log(tmp_path / "settle.log", [
        "ref 1000.000 edges 0 last 0.000 period 168.8000",
        "ckr 1069.800 code 12 e -256 fine 128 modulus 24 integ 0",
        "fb 1422.400",
        "done 2322.400 q 000000000fffffff",
        "fbfall 2100.000 p 8 ext 0",
    ]))
    assert log["ref"][0]["time"] == pytest.approx(1e-9)
    assert log["ckr"][0]["e"] == -256
    assert log["done"][0]["q"] == "000000000fffffff"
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
    assert values["K_GAIN"] == f"{loop.GAIN_WIDTH}'d{round(168.8 / 14 * 256)}"
    assert values["SETPOINT"] == f"{loop.GAIN_WIDTH}'d{(tdc.CODES * 256 - round(168.8 / 14 * 256)) >> 1}"
    assert loop.GAIN_WIDTH == fixed.CODE_MAX.bit_length() + fixed.GAIN_FRAC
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
    for bit in range(tdc.CODES):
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


def capture_log(dones, ckrs):
    return {"done": [{"time": time} for time in dones], "ckr": [{"time": time} for time in ckrs]}


def test_capture_margin_is_done_to_the_next_ckr():
    log = capture_log([2e-9, 6.1e-9], [1e-9, 4.5e-9, 8.5e-9])
    assert loop.capture_margin(log) == pytest.approx(2.4e-9)
    with pytest.raises(measure.MeasurementError):
        loop.capture_margin(capture_log([9e-9], [1e-9]))


def test_capture_margin_takes_the_least_in_either_order():
    late_first = capture_log([2.1e-9, 6e-9], [1e-9, 4.5e-9, 8.5e-9])
    assert loop.capture_margin(late_first) == pytest.approx(2.4e-9)
    wide = capture_log([2e-9], [4.7e-9])
    narrow = capture_log([2e-9], [3.1e-9])
    assert loop.capture_margin(wide, narrow) == pytest.approx(1.1e-9)
    assert loop.capture_margin(narrow, wide) == pytest.approx(1.1e-9)
    # a done with no later ckr is left out, not counted as zero
    assert loop.capture_margin(capture_log([2e-9, 9e-9], [4.7e-9])) == pytest.approx(2.7e-9)


def error_log(errors_lsb):
    refs = [{"time": 1e-9 + index * 4e-9} for index in range(len(errors_lsb) + 2)]
    ckrs = [{"time": 1.1e-9 + (index + 2) * 4e-9, "e": round(256 * error)} for index, error in enumerate(errors_lsb)]
    return {"ref": refs, "ckr": ckrs}


@pytest.mark.parametrize("errors", [[0.5, 1.25, -1.75, 0.0], [0.0, -1.75, 1.25, 0.5]])
def test_peak_error_is_the_largest_magnitude_in_either_order(errors):
    assert loop.peak_error(error_log(errors), 0, 3) == pytest.approx(1.75)
    assert loop.peak_error(error_log([-error for error in errors]), 0, 3) == pytest.approx(1.75)


def test_peak_error_covers_only_its_window():
    log = error_log([3.0, 0.5, -0.25, 0.75, -2.5])
    assert loop.peak_error(log, 1, 3) == pytest.approx(0.75)
    with pytest.raises(measure.MeasurementError):
        loop.peak_error(log, 3, 5)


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
    integ_worse, parts = loop.response_error(series_log(103e-12 * response, 0.9e6 * response), model_log, still, 2, 24)
    assert parts["fb"] == pytest.approx(3.0, rel=1e-9)
    assert integ_worse == pytest.approx(10.0, rel=1e-9)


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


def limit(name):
    """The specification's bar of a row of the limits file."""
    rows = {row["name"]: row for row in tomllib.loads(spice.LIMITS.read_text())["spec"]}
    return rows[name].get("max", rows[name].get("min"))


def plant_settings(corner="tt", word=loop.WORD):
    """Settings of a settling run at the corner, built from its fitted plant table the way settings_at_corner
    builds them from the block benches."""
    fitted = fit.load(spice.ROOT / "tests" / "cases" / f"plant_{corner}.json")
    ring = fitted.ring_model()
    target = word / loop.REF_PERIOD
    ends = {(band, fine): float(ring.frequency(band, fine)) for band in range(dco.BANDS) for fine in (0, dco.FINES)}
    band, _ = dco.operating_point(ends, target)
    codes = (0, 64, 128, 192, 256)
    coefficients = dco.fit_periods(codes, [float(ring.period(band, code)) for code in codes])["coefficients"]
    step = fitted.step_s
    return loop.Settings(band=band, fine_center=model.fine_for_period(coefficients, 1 / target),
                         period_fit=tuple(coefficients), step_s=step, offset_s=fitted.thresholds[0] - step,
                         divider_delay_s=float(np.mean(list(fitted.divider_delay_s.values()))),
                         fb_width_s=float(np.mean(list(fitted.fb_width_s.values()))),
                         restart_edges=fitted.restart_edges, clk_to_q_s=fitted.clk_to_q_s, setup_s=fitted.setup_s,
                         word=word, thresholds=tuple(fitted.thresholds),
                         reset_period_s=float(ring.period(fixed.BAND_RESET, fixed.FINE_RESET)))


def plant_model(settings, corner="tt"):
    fitted = fit.load(spice.ROOT / "tests" / "cases" / f"plant_{corner}.json")
    return loop.plant_of(settings, STOP_DELAY_S, fitted.done_delay_s)


def gain_scaled(settings, factor):
    """The same settings with the ring's fine-code slope around the preset code scaled by factor."""
    a0, a1, a2 = settings.period_fit
    centre = settings.fine_center
    period = a0 + a1 * centre + a2 * centre ** 2
    return dataclasses.replace(settings, period_fit=(period - factor * (a1 * centre + a2 * centre ** 2),
                                                     factor * a1, factor * a2))


PHASE_GAIN_MISS = pytest.mark.xfail(
    reason="on the tt plant of the 64-step plane a loop gain 30% high moves the phase-step response by 19.9% and "
           "30% low by 18.5%, under the 20% limit; the frequency-step comparison catches both",
    strict=True)


@PHASE_GAIN_MISS
@pytest.mark.parametrize("factor", [1.3, 1 / 1.3])
def test_a_loop_gain_off_by_30_percent_fails_the_phase_comparison(factor):
    settings = plant_settings()
    plant = plant_model(settings)
    wrong = plant_model(gain_scaled(settings, factor))
    lock = loop.Run("lock", 40, loop.START_ERROR_LSB)
    phase, _ = loop.response_error(loop.modelled(settings, lock, wrong), loop.modelled(settings, lock, plant),
                                   loop.modelled(settings, lock, plant, error_lsb=0.0), 1, loop.COMPARED)
    assert phase > limit("agree_phase")


@pytest.mark.parametrize("factor", [1.3, 1 / 1.3])
def test_a_loop_gain_off_by_30_percent_fails_the_frequency_comparison(factor):
    settings = plant_settings()
    plant = plant_model(settings)
    wrong = plant_model(gain_scaled(settings, factor))
    stepped = loop.Run("step", 32, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, 1500.0)
    still = loop.modelled(settings, stepped, plant, step_ppm=0.0)
    freq, _ = loop.step_response_error(loop.modelled(settings, stepped, wrong), loop.modelled(settings, stepped, plant),
                                       still, stepped.step_at)
    assert freq > limit("agree_freq")
    same, _ = loop.step_response_error(loop.modelled(settings, stepped, plant), loop.modelled(settings, stepped, plant),
                                       still, stepped.step_at)
    assert same == 0


class LateIntegrator:
    """fixed.pi_step with one more ckr edge of latency in the integrator: it adds the phase error of the
    edge before, integ[m] = integ[m - 1] + ci e[m - 1], while the proportional path stays on time."""

    def __init__(self):
        self.pending = 0

    def __call__(self, integ, e, ci, cs, loop_en, hold, integ_reset=0):
        earlier, self.pending = self.pending, 0 if hold or not loop_en else e
        if hold or not loop_en:
            return ON_TIME_PI_STEP(integ, e, ci, cs, loop_en, hold, integ_reset)
        integ_next, _ = ON_TIME_PI_STEP(integ, earlier, ci, cs, loop_en, hold, integ_reset)
        return integ_next, integ_next + (cs - ci) * e


def test_the_late_integrator_lags_by_exactly_one_update():
    ci, cs = 152, 7715
    late = LateIntegrator()
    assert late(5000, 300, ci, cs, True, False) == (5000, 5000 + (cs - ci) * 300)
    assert late(5000, -40, ci, cs, True, False) == (5000 + ci * 300, 5000 + ci * 300 - (cs - ci) * 40)
    assert late(7000, 90, ci, cs, True, True) == (7000, 7000)
    assert late(7000, 10, ci, cs, True, False) == (7000, 7000 + (cs - ci) * 10)


def test_an_integrator_one_cycle_late_fails_the_step_comparison(monkeypatch):
    settings = plant_settings()
    plant = plant_model(settings)
    stepped = loop.Run("step", 32, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, 1500.0)
    model_log = loop.modelled(settings, stepped, plant)
    still_log = loop.modelled(settings, stepped, plant, step_ppm=0.0)
    with monkeypatch.context() as patch:
        patch.setattr(fixed, "pi_step", LateIntegrator())
        late_log = loop.modelled(settings, stepped, plant)
    assert fixed.pi_step is ON_TIME_PI_STEP
    total, parts = loop.step_response_error(late_log, model_log, still_log, stepped.step_at)
    assert total > limit("agree_freq")
    assert parts["ckr"] > limit("agree_freq")
    assert parts["fb"] > 0
    again, _ = loop.step_response_error(loop.modelled(settings, stepped, plant), model_log, still_log, stepped.step_at)
    assert again == 0


def test_the_step_is_sized_under_the_loss_of_lock_threshold():
    settings = plant_settings()
    plant = plant_model(settings)
    size = loop.step_size(settings, plant)
    stepped = loop.Run("step", 32, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, size)
    peak = loop.peak_error(loop.modelled(settings, stepped, plant), loop.STEP_CYCLE, loop.STEP_CYCLE + loop.COMPARED)
    assert settings.error_limit == pytest.approx((tdc.CODES - settings.k_gain) / 4)
    assert 0.4 * settings.error_limit < peak < settings.error_limit


def test_plant_settings_follow_the_fitted_ring():
    settings = plant_settings()
    fitted = fit.load(spice.ROOT / "tests" / "cases" / "plant_tt.json")
    period = float(fitted.ring_model().period(settings.band, settings.fine_center))
    assert settings.period_s == pytest.approx(period, rel=1e-3)
    assert settings.period_s == pytest.approx(loop.REF_PERIOD / settings.word, rel=2e-3)
    assert settings.k_gain == pytest.approx(fitted.k_gain(settings.band, settings.fine_center), rel=1e-3)


class Polls:
    """A stop event that stays clear for a number of polls."""

    def __init__(self, count):
        self.count = count

    def wait(self, timeout):
        self.count -= 1
        return self.count < 0


def test_progress_line_every_eight_reference_cycles(tmp_path, capsys):
    run = loop.Run("lock", 74, loop.START_ERROR_LSB)
    loop.watch(tmp_path, run, Polls(2), poll_s=0)
    assert capsys.readouterr().err == ""
    (tmp_path / "logic.log").write_text("ref 1000.000 edges 0 last 0.000 period 170.0\nckr 1069.800 e 0\n" * 19)
    loop.watch(tmp_path, run, Polls(3), poll_s=0)
    assert capsys.readouterr().err.splitlines() == ["loop bench: lock run at reference cycle 8 of 74",
                                                    "loop bench: lock run at reference cycle 16 of 74"]


def test_progress_line_for_each_block_bench(tmp_path, monkeypatch, capsys):
    from vinsco import blocks, divider, tdc

    settings = plant_settings()
    fitted = fit.load(spice.ROOT / "tests" / "cases" / "plant_tt.json")
    monkeypatch.setattr(dco, "find_band", lambda where, target: (settings.band,
                                                                 {"coefficients": list(settings.period_fit)}))
    monkeypatch.setattr(tdc, "thresholds", lambda where: list(fitted.thresholds))
    monkeypatch.setattr(divider, "delays", lambda where: {"delay_s": fitted.divider_delay_s,
                                                          "width_s": fitted.fb_width_s, "restart_edges": 9})
    monkeypatch.setattr(blocks, "retime_timing", lambda where: {"clk_to_q_s": fitted.clk_to_q_s,
                                                                "setup_s": fitted.setup_s})
    found = loop.settings_at_corner(tmp_path)
    assert found.k_gain == pytest.approx(settings.k_gain, rel=1e-9)
    lines = capsys.readouterr().err.splitlines()
    for bench in ("dco", "tdc", "divider", "retime"):
        assert sum(line.startswith("loop bench: ") and f"{bench} bench done" in line for line in lines) == 1


def model_waves(log, stop_delay_s, vdd=0.7):
    """ref and stop waveforms of a model log: ref 1 ps ahead of its logged edge, stop its delay after fb."""
    refs = np.array([entry["time"] for entry in log["ref"]]) - 1e-12
    stops = np.array([entry["time"] for entry in log["fb"]]) + stop_delay_s
    time = np.arange(0, refs[-1] + 4e-9, 1e-12)
    return {"time": time, "v(ref)": square(time, refs, 2e-9, vdd), "v(stop)": square(time, stops, 0.6e-9, vdd)}


def model_phase_check(settings, log, stop_delay_s):
    values = loop.register_values(settings, *model.pi_gains())
    return loop.phase_disagreements(model_waves(log, stop_delay_s), log, 0.7, settings.offset_s, settings.step_s,
                                    values["SETPOINT"][1], values["K_GAIN"][1])


def test_compare_gives_every_figure_from_model_runs(tmp_path):
    settings = plant_settings()
    plant = plant_model(settings)
    lock, _, _ = loop.start_plan(settings, plant)
    stepped = loop.Run("step", loop.STEP_CYCLES, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE,
                       loop.step_size(settings, plant))
    logs = []
    for run in (lock, stepped):
        log = loop.modelled(settings, run, plant) | {"stop_delay_s": plant.stop_delay_s,
                                                      "done_delay_s": plant.done_delay_s, "ref_lag_s": 0.0}
        log["phase_check"] = model_phase_check(settings, log, plant.stop_delay_s)
        (tmp_path / run.name).mkdir()
        (tmp_path / run.name / "settle.log").write_text("Total analysis time (seconds) = 12.5\n"
                                                        "No. of Data Rows : 4000\n")
        logs.append(log)
    figures = loop.compare(tmp_path, settings, lock, stepped, *logs)
    last = lock.cycles - 3
    assert figures["lock_cycles"] == lock.cycles - 2
    assert figures["phase_error_lsb"] == pytest.approx(loop.peak_error(logs[0], last - loop.WINDOW + 1, last))
    assert figures["phase_error_lsb"] == max(abs(error) for error in loop.cycle_errors(
        logs[0]["ref"], logs[0]["ckr"], last - loop.WINDOW + 1, last))
    assert figures["capture_margin_ns"] == pytest.approx(1e9 * min(loop.capture_margin(logs[0]),
                                                                   loop.capture_margin(logs[1])))
    assert figures["phase_step_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["freq_step_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cpu_s"] == 25.0 and figures["points"] == 8000
    assert figures["freq_error_ppm"] < 100
    # the model's codes come from the fitted thresholds, so only quantization, their INL and the 1 ps
    # between the logged and the analog ref edge separate them from the waveform's phase
    assert 0.3 < figures["phase_check_lsb"] < 0.5 + 0.2
    assert figures["phase_checked"] == lock.cycles + loop.STEP_CYCLES
    assert figures["reset_period_ps"] == pytest.approx(settings.reset_period_s * 1e12)
    assert figures["ref_lag_ps"] == 0.0


def test_reference_lag_is_the_median_of_logged_less_analog_edges():
    waves, log = phase_case([0.0] * 6)
    # phase_case logs every ref edge 2 ps after its analog rise
    assert loop.reference_lag(waves, log, 0.7) == pytest.approx(2e-12, abs=1e-15)
    log["ref"][4]["time"] += 5e-12
    log["ref"][1]["time"] += 4e-12
    assert loop.reference_lag(waves, log, 0.7) == pytest.approx(2e-12, abs=1e-15)
    log["ref"][2]["time"] += 20e-12
    with pytest.raises(measure.MeasurementError):
        loop.reference_lag(waves, log, 0.7)


PHASE_OFFSET_S = 5e-12
PHASE_STEP_S = 14e-12
PHASE_SETPOINT = 2600
PHASE_K_GAIN = 3000
PHASE_CODES = [4, 12, 7, 16, 9, 20]
PHASE_RESIDUES = [0.2, 0.9, 0.5, 0.7, 0.05, 0.35]


def phase_case(offsets, codes=PHASE_CODES, residues=PHASE_RESIDUES, swap_sign=False, ckr_shift=0):
    """Waveforms and log of conversions whose stop lags ref by the middle of each code's bin plus offsets (LSB).

    The logic's e carries each code through the setpoint and K r, so each cycle's disagreement is -offset."""
    count = len(codes)
    refs = [1e-9 + index * 4e-9 for index in range(count + 2)]
    stops = [ref + PHASE_OFFSET_S + PHASE_STEP_S * (code + 0.5 + offset)
             for ref, code, offset in zip(refs, codes, offsets)]
    time = np.arange(0, refs[-1] + 4e-9, 1e-12)
    waves = {"time": time, "v(ref)": square(time, refs, 2e-9), "v(stop)": square(time, stops, 0.6e-9)}
    ckrs = []
    for code, share in zip(codes, residues):
        r = round(share * 2 ** 20)
        e = 256 * code - PHASE_SETPOINT - fixed.residue_term(PHASE_K_GAIN, r)
        ckrs.append({"e": -e if swap_sign else e, "r": r})
    ckrs = ckrs[ckr_shift:] + ckrs[:ckr_shift]
    for index, entry in enumerate(ckrs):
        entry["time"] = refs[index + 2] + 0.1e-9
    log = {"ref": [{"time": ref + 2e-12} for ref in refs], "ckr": ckrs}
    return waves, log


def phase_rows(waves, log, step_s=PHASE_STEP_S):
    return loop.phase_disagreements(waves, log, 0.7, PHASE_OFFSET_S, step_s, PHASE_SETPOINT, PHASE_K_GAIN)


def test_phase_check_known_answer():
    offsets = [0.1, -0.3, 0.25, 0.0, -0.45, 0.4]
    rows = phase_rows(*phase_case(offsets))
    assert [row["cycle"] for row in rows] == list(range(6))
    assert [row["code"] for row in rows] == PHASE_CODES
    assert [row["disagreement_lsb"] for row in rows] == pytest.approx([-offset for offset in offsets], abs=1e-6)
    assert loop.phase_problems(rows) == []
    # a step taken twice as large halves the phase
    assert loop.phase_problems(phase_rows(*phase_case(offsets), step_s=2 * PHASE_STEP_S))


def test_phase_check_fails_a_stop_two_steps_off():
    offsets = [0.0, 0.0, -2.0, 0.0, 0.0, 0.0]
    problems = loop.phase_problems(phase_rows(*phase_case(offsets)))
    assert len(problems) == 1 and problems[0].startswith("cycle 2 ")
    assert loop.phase_problems(phase_rows(*phase_case([0.0, 0.0, 1.45, 0.0, 0.0, 0.0]))) == []


def test_phase_check_fails_a_sign_swap():
    problems = loop.phase_problems(phase_rows(*phase_case([0.0] * 6, swap_sign=True)))
    assert len(problems) == 6


@pytest.mark.parametrize("shift", [1, -1])
def test_phase_check_fails_a_log_one_cycle_off_the_waveform(shift):
    problems = loop.phase_problems(phase_rows(*phase_case([0.0] * 6, ckr_shift=shift)))
    assert len(problems) >= 5


def test_phase_check_bounds_the_end_codes_on_one_side():
    codes = [0, 12, fixed.CODE_MAX, 16, 9, 20]
    # code 0 with the stop far early and the top code with it far late both agree
    rows = phase_rows(*phase_case([-4.0, 0.0, 6.0, 0.0, 0.0, 0.0], codes=codes))
    assert loop.phase_problems(rows) == []
    assert rows[0]["disagreement_lsb"] == pytest.approx(0.5) and rows[2]["disagreement_lsb"] == pytest.approx(-0.5)
    # but not the other way round
    assert len(loop.phase_problems(phase_rows(*phase_case([3.0, 0.0, -3.0, 0.0, 0.0, 0.0], codes=codes)))) == 2


@pytest.mark.parametrize("garble", ["no stop", "no r", "nan", "two stops", "zero step"])
def test_phase_check_refuses_garbled_input(garble):
    waves, log = phase_case([0.0] * 6)
    step = PHASE_STEP_S
    if garble == "no stop":
        del waves["v(stop)"]
    elif garble == "no r":
        del log["ckr"][3]["r"]
    elif garble == "nan":
        waves["v(stop)"][5000] = np.nan
    elif garble == "two stops":
        waves["v(stop)"] = waves["v(stop)"] + square(waves["time"], [9.8e-9], 0.1e-9)
    else:
        step = 0.0
    with pytest.raises(measure.MeasurementError):
        phase_rows(waves, log, step_s=step)


def test_phase_check_needs_a_logged_result():
    waves, log = phase_case([0.0] * 6)
    log["ckr"] = []
    with pytest.raises(measure.MeasurementError):
        phase_rows(waves, log)


@pytest.mark.parametrize("values", [[0.2, -1.1, 0.7], [0.7, 0.2, -1.1]])
def test_worst_disagreement_takes_the_largest_magnitude_in_either_order(values):
    rows = [{"cycle": index, "disagreement_lsb": value} for index, value in enumerate(values)]
    assert loop.worst_disagreement(rows)["disagreement_lsb"] == -1.1
    assert loop.worst_disagreement(rows[:1], rows[1:])["disagreement_lsb"] == -1.1
    assert loop.worst_disagreement(rows[1:], rows[:1])["disagreement_lsb"] == -1.1
    with pytest.raises(measure.MeasurementError):
        loop.worst_disagreement([], [])


def tdc_include(settings, plant, run):
    """tdc.vh of tb_settle: the thresholds as a word function, and the reference, delays and length in ps."""
    width = tdc.CODES
    lines = [f"function automatic logic [{width - 1}:0] tdc_word(input real lag);", "  integer count;", "  count = 0;"]
    lines += [f"  if (lag > {threshold * 1e12:.6f}) count = count + 1;" for threshold in settings.thresholds]
    lines += [f"  tdc_word = (count >= {width}) ? '1 : ({width}'d1 << count) - {width}'d1;", "endfunction"]
    values = {"TB_REF_DELAY": loop.REF_DELAY, "TB_REF_PERIOD": loop.REF_PERIOD, "TB_STOP_DELAY": plant.stop_delay_s,
              "TB_DONE_DELAY": plant.done_delay_s - plant.stop_delay_s, "TB_STOP": run.stop}
    lines += [f"localparam real {name} = {value * 1e12:.6f};" for name, value in values.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", ["lock", "step"])
def test_settling_plant_matches_the_model(tmp_path, corner, name):
    """The settling run's plant and logic in Icarus, around an ideal TDC, log what the model logs."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    settings = plant_settings(corner)
    plant = plant_model(settings, corner)
    kp, ki = model.pi_gains()
    if name == "lock":
        planned, _, _ = loop.start_plan(settings, plant)
        run = dataclasses.replace(planned, cycles=24)
        assert run.integ_preset != 0
    else:
        run = loop.Run("step", 24, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE, loop.step_size(settings, plant))
    (tmp_path / "plant.vh").write_text(loop.plant_header(settings, kp, ki, run))
    (tmp_path / "tdc.vh").write_text(tdc_include(settings, plant, run))
    loop.compile_logic(tmp_path, output="tb", top="tb_settle",
                       extra=("settle_plant.sv", "settle_top.sv", "../tests/rtl/tb_settle.sv"))
    done = subprocess.run(["vvp", "-n", "tb"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and "no period" not in done.stdout, done.stdout + done.stderr
    found = loop.read_log(tmp_path / "logic.log")
    wanted = loop.modelled(settings, run, plant)
    assert len(found["ckr"]) >= run.cycles - 1
    keys = ("e", "r", "fine", "integ")
    pairs = list(zip(found["ckr"], wanted["ckr"]))
    fork = next((index for index, (logged, modelled) in enumerate(pairs)
                 if any(logged[key] != modelled[key] for key in keys)), len(pairs))
    fork_time = pairs[fork][0]["time"] if fork < len(pairs) else float("inf")

    # the plant rounds every edge to 1 fs, so its fb drifts from the model's by some tens of fs. a
    # conversion that the model places closer than that to a threshold may read the next code, and the
    # two runs part there: that is accepted only on such a conversion, and after 12 equal edges
    fbs = [np.array([entry["time"] for entry in log["fb"] if entry["time"] < fork_time]) for log in (found, wanted)]
    count = min(fbs[0].size, fbs[1].size)
    assert count >= min(fork, run.cycles - 1) - 1
    drift = np.max(np.abs(fbs[0][:count] - fbs[1][:count]))
    assert drift < 1e-12
    if fork < len(pairs):
        assert fork >= 12, (fork, pairs[fork])
        refs = np.array([entry["time"] for entry in wanted["ref"]])
        lags = [fb + plant.stop_delay_s - refs[refs < fb][-1] for fb in fbs[1][:count] if np.any(refs < fb)]
        nearest = min(np.min(np.abs(np.asarray(settings.thresholds) - lag)) for lag in lags)
        assert nearest < drift + 10e-15, (fork, nearest, drift)
    else:
        for kind in ("fb", "ref"):
            times = [np.array([entry["time"] for entry in log[kind]]) for log in (found, wanted)]
            count = min(times[0].size, times[1].size)
            assert count >= run.cycles - 1
            # the plant reads its numbers rounded to 1 fs to 1e-6 ps
            assert np.max(np.abs(times[0][:count] - times[1][:count])) < 1e-12
    # the first conversion after the -8 LSB start reads that error, less the stop delay that the plan leaves out
    if name == "lock":
        planned = loop.START_ERROR_LSB + plant.stop_delay_s / settings.step_s
        assert loop.cycle_errors(found["ref"], found["ckr"], 1, 1)[0] == pytest.approx(planned, abs=1.5)


def test_settling_plant_stops_on_codes_it_has_no_period_for(tmp_path):
    # the logic sends band 16 and fine code 128 from reset, and this plant has a period at fine code 100 only
    settings = dataclasses.replace(plant_settings(), band=3)
    plant = plant_model(settings)
    run = loop.Run("lock", 8, loop.START_ERROR_LSB)
    kp, ki = model.pi_gains()
    header = loop.plant_header(settings, kp, ki, run)
    assert "RESET_FINE = 128;" in header
    (tmp_path / "plant.vh").write_text(header.replace("RESET_FINE = 128;", "RESET_FINE = 100;"))
    (tmp_path / "tdc.vh").write_text(tdc_include(settings, plant, run))
    loop.compile_logic(tmp_path, output="tb", top="tb_settle",
                       extra=("settle_plant.sv", "settle_top.sv", "../tests/rtl/tb_settle.sv"))
    done = subprocess.run(["vvp", "-n", "tb"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "no period for band 16, fine code 128" in done.stdout


def decaying(edges=220, size=1.0, pole=0.9, word=20.0):
    lags = size * pole ** np.arange(edges + 1)
    return lags, word


def test_window_share_of_a_known_decaying_start():
    lags, word = decaying()
    shares = loop.window_shares(lags, word)
    assert np.all(np.isnan(shares[:loop.WINDOW]))
    for end in (16, 40, 100):
        assert shares[end] == pytest.approx(1e6 * (0.9 ** (end - 16) - 0.9 ** end) / (16 * word))


def test_lock_length_is_the_first_run_whose_later_windows_stay_under_the_limit():
    lags, word = decaying(pole=0.95)
    # 1e6 (1 - 0.95^16) 0.95^(n - 16) / 320 falls under 10 ppm after n = 16 + ln(4.54e-3) / ln(0.95)
    assert loop.lock_length(lags, word) == 16 + int(np.ceil(np.log(10 * 320 / 1e6 / (1 - 0.95 ** 16)) / np.log(0.95)))
    assert loop.lock_length(lags * 1e-6, word) == loop.LOCK_SHORTEST
    assert loop.lock_length(lags * 1e3, word) == loop.LOCK_LONGEST


def test_lock_length_waits_for_a_ringing_start_to_stay_under():
    edges = np.arange(221)
    lags = 0.5 * 0.93 ** edges * np.cos(np.pi * edges / 16)
    # every 16-cycle window of a 32-cycle ringing holds almost nothing, but its later windows do not
    shares = loop.window_shares(lags, 20.0)
    length = loop.lock_length(lags, 20.0)
    assert np.all(shares[length:] < loop.START_SHARE_PPM)
    assert shares[length - 1] >= loop.START_SHARE_PPM
    dips = [end for end in range(loop.LOCK_SHORTEST, length) if shares[end] < loop.START_SHARE_PPM]
    assert dips and all(abs(end % 16 - 8) <= 1 for end in dips)


@pytest.mark.parametrize("garble", ["short", "nan", "matrix", "word", "unreached"])
def test_share_and_length_refuse_garbled_input(garble):
    lags, word = decaying()
    if garble == "short":
        lags = lags[:loop.WINDOW]
    elif garble == "nan":
        lags[50] = np.nan
    elif garble == "matrix":
        lags = np.vstack([lags, lags])
    elif garble == "word":
        word = 0.0
    elif garble == "unreached":
        lags = lags[:loop.LOCK_LONGEST + loop.WINDOW]
    with pytest.raises(measure.MeasurementError):
        loop.lock_length(lags, word)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_preset_leaves_only_the_fast_modes(corner):
    settings = plant_settings(corner)
    plant = plant_model(settings, corner)
    lock, share, free = loop.start_plan(settings, plant)
    assert share < loop.START_SHARE_PPM < free
    assert loop.LOCK_SHORTEST <= lock.cycles - 2 < 80
    kp, ki, gain = loop.linear_loop(settings)
    slow = np.max(np.abs(model.poles(kp, ki, gain)))
    settled = loop.settled_integ(settings, plant)
    lags = model.start_phases(kp, ki, loop.START_ERROR_LSB / settings.k_gain,
                              loop.integ_periods(lock.integ_preset - settled, settings),
                              gain * loop.integ_periods(settled, settings), 400, fixed.code_delay(), gain)
    # what remains after 300 cycles is far below what the slow pole alone would leave of the start
    assert abs(lags[300]) < 1e-3 * slow ** 300 * abs(lags[0])


def test_the_preset_reaches_the_logic_as_its_reset_value():
    settings = plant_settings()
    plant = plant_model(settings)
    lock, _, _ = loop.start_plan(settings, plant)
    header = loop.plant_header(settings, *model.pi_gains(), lock)
    assert f"localparam INTEG_RESET = {'-' if lock.integ_preset < 0 else ''}37'sd{abs(lock.integ_preset)};" in header
    log = loop.modelled(settings, lock, plant)
    assert log["ckr"][0]["integ"] == lock.integ_preset
    with pytest.raises(ValueError):
        loop.integ_literal(1 << 36)


# logic bench: cocotb's count of failed tests against the cases' records

def case_records(*passed):
    return {f"case {index}": {"passed": value, "misses": [] if value else ["missed"], "figures": {}}
            for index, value in enumerate(passed)}


def test_failed_cases_agreeing_with_cocotb_are_counted():
    assert logic.counted_failures(4, 2, case_records(True, False, True, False)) == 2
    assert logic.counted_failures(2, 0, case_records(True, True)) == 0


def test_failed_cases_disagreeing_with_cocotb_are_an_error():
    with pytest.raises(RuntimeError, match="1 cocotb tests failed against 2 failed records"):
        logic.counted_failures(4, 1, case_records(True, False, True, False))
    with pytest.raises(RuntimeError, match="3 cocotb tests failed against 2 failed records"):
        logic.counted_failures(4, 3, case_records(True, False, True, False))


def test_a_case_without_its_record_is_an_error():
    # the failed counts agree, but the test that crashed before saving left no record
    with pytest.raises(RuntimeError, match="3 records for 4 cocotb tests"):
        logic.counted_failures(4, 1, case_records(True, False, True))
    with pytest.raises(RuntimeError, match="no cocotb test ran"):
        logic.counted_failures(0, 0, {})


class FakeRunner:
    """Stands in for cocotb's Icarus runner and saves the given records, as the tests would."""

    def __init__(self, records):
        self.records = records

    def build(self, **options):
        pass

    def test(self, extra_env, results_xml, **options):
        if self.records is not None:
            Path(extra_env["VINSCO_RESULTS"]).write_text(json.dumps(self.records))
        return Path(results_xml)


def fake_cocotb(monkeypatch, records, tests, failed):
    import cocotb_tools.runner

    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda simulator: FakeRunner(records))
    monkeypatch.setattr(cocotb_tools.runner, "get_results", lambda xml: (tests, failed))


def test_logic_cases_accept_failed_tests_that_their_records_explain(tmp_path, monkeypatch):
    records = case_records(True, False, False)
    fake_cocotb(monkeypatch, records, 3, 2)
    assert logic.cocotb_run(tmp_path, "logic_cases", {}, sources=["top.sv"], failing_records=True) == records
    fake_cocotb(monkeypatch, records, 3, 1)
    with pytest.raises(RuntimeError, match="1 cocotb tests failed against 2 failed records"):
        logic.cocotb_run(tmp_path, "logic_cases", {}, sources=["top.sv"], failing_records=True)
    fake_cocotb(monkeypatch, None, 3, 0)
    with pytest.raises(RuntimeError, match="0 records for 3 cocotb tests"):
        logic.cocotb_run(tmp_path, "logic_cases", {}, sources=["top.sv"], failing_records=True)


def test_model_runs_fail_on_any_failed_test(tmp_path, monkeypatch):
    # without failing_records a failed test is an error, even when a failed record agrees with it
    fake_cocotb(monkeypatch, case_records(False), 1, 1)
    with pytest.raises(RuntimeError, match="1 of 1 cocotb tests in model_runs failed"):
        logic.cocotb_run(tmp_path, "model_runs", {}, sources=["top.sv"])
    records = {"word 16": {"word": 16.0}}
    fake_cocotb(monkeypatch, records, 1, 0)
    assert logic.cocotb_run(tmp_path, "model_runs", {}, sources=["top.sv"]) == records


class EnvironmentRunner(FakeRunner):
    """A fake runner whose run saves the record named by its VINSCO_RECORD, and fails where that is empty."""

    def test(self, extra_env, results_xml, **options):
        name = extra_env["VINSCO_RECORD"]
        if name:
            Path(extra_env["VINSCO_RESULTS"]).write_text(json.dumps({name: {"run": Path(results_xml).stem}}))
        return Path(results_xml)


def side_by_side(monkeypatch, tmp_path, names):
    import cocotb_tools.runner

    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda simulator: EnvironmentRunner(None))
    monkeypatch.setattr(cocotb_tools.runner, "get_results",
                        lambda xml: (1, 0) if (Path(xml).with_suffix(".json")).exists() else (1, 1))
    return logic.cocotb_runs(tmp_path, "model_runs", {f"run{index}": {"VINSCO_RECORD": name}
                                                       for index, name in enumerate(names)}, sources=["top.sv"])


def test_runs_side_by_side_give_the_records_of_each(tmp_path, monkeypatch):
    records = side_by_side(monkeypatch, tmp_path, ["word 16", "spread wake 20.45"])
    assert records == {"word 16": {"run": "run0"}, "spread wake 20.45": {"run": "run1"}}
    assert (tmp_path / "run0.json").exists() and (tmp_path / "run1.json").exists()


def test_runs_side_by_side_fail_on_a_failed_run_or_a_record_saved_twice(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="1 of 1 cocotb tests in run1 failed"):
        side_by_side(monkeypatch, tmp_path, ["word 16", ""])
    with pytest.raises(RuntimeError, match="run1 saved records that another run saved too: word 16"):
        side_by_side(monkeypatch, tmp_path, ["word 16", "word 16"])
