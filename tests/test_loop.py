import dataclasses
import tomllib

import numpy as np
import pytest

from vinsco import dco, fit, fixed, loop, measure, model, spice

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
    reason="on the tt plant fitted to the block benches a loop gain 30% high moves the phase-step response by "
           "18%, under the 20% limit; the frequency-step comparison catches it", strict=True)


@pytest.mark.parametrize("factor", [pytest.param(1.3, marks=PHASE_GAIN_MISS), 1 / 1.3])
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
    edge before, integ[m] = integ[m - 1] + ki phi[m - 1], while the proportional path stays on time."""

    def __init__(self):
        self.pending = 0

    def __call__(self, integ, phi, kp, ki, loop_en, hold):
        earlier, self.pending = self.pending, 0 if hold or not loop_en else phi
        if hold or not loop_en:
            return ON_TIME_PI_STEP(integ, phi, kp, ki, loop_en, hold)
        integ_next, _ = ON_TIME_PI_STEP(integ, earlier, kp, ki, loop_en, hold)
        return integ_next, integ_next + kp * phi


def test_the_late_integrator_lags_by_exactly_one_update():
    kp, ki = 8729, 202
    late = LateIntegrator()
    assert late(5000, 300, kp, ki, True, False) == (5000, 5000 + kp * 300)
    assert late(5000, -40, kp, ki, True, False) == (5000 + ki * 300, 5000 + ki * 300 - kp * 40)
    assert late(7000, 90, kp, ki, True, True) == (7000, 7000)
    assert late(7000, 10, kp, ki, True, False) == (7000, 7000 + kp * 10)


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
    assert 0.4 * (32 - settings.k_gain) / 4 < peak < (32 - settings.k_gain) / 4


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


def test_compare_gives_every_figure_from_model_runs(tmp_path):
    settings = plant_settings()
    plant = plant_model(settings)
    lock = loop.Run("lock", loop.CYCLES + 2, loop.START_ERROR_LSB)
    stepped = loop.Run("step", loop.STEP_CYCLES, 0.0, loop.exact_scale(settings), loop.STEP_CYCLE,
                       loop.step_size(settings, plant))
    logs = []
    for run in (lock, stepped):
        log = loop.modelled(settings, run, plant) | {"stop_delay_s": plant.stop_delay_s,
                                                      "done_delay_s": plant.done_delay_s}
        (tmp_path / run.name).mkdir()
        (tmp_path / run.name / "settle.log").write_text("Total analysis time (seconds) = 12.5\n"
                                                        "No. of Data Rows : 4000\n")
        logs.append(log)
    figures = loop.compare(tmp_path, settings, lock, stepped, *logs)
    last = loop.CYCLES - 1
    assert figures["phase_error_lsb"] == pytest.approx(loop.peak_error(logs[0], last - loop.WINDOW + 1, last))
    assert figures["phase_error_lsb"] == max(abs(error) for error in loop.cycle_errors(
        logs[0]["ref"], logs[0]["ckr"], last - loop.WINDOW + 1, last))
    assert figures["capture_margin_ns"] == pytest.approx(1e9 * min(loop.capture_margin(logs[0]),
                                                                   loop.capture_margin(logs[1])))
    assert figures["phase_step_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["freq_step_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cpu_s"] == 25.0 and figures["points"] == 8000
    assert figures["freq_error_ppm"] < 100
