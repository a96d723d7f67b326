import json

import numpy as np
import pytest

from vinsco import fit, measure, model, tdc

KNOWN = {"band_weights": [1.9, 3.9, 8.0, 15.7], "polynomial": [96e-12, 5e-12, 0.34e-12, -5e-15],
         "slope": [34e-12, 1.5e-12, -0.03e-12], "curvature": [-2.9e-12, -0.09e-12]}


def known_ring(drift=(0.0, 0.0)):
    return model.Ring(*(tuple(KNOWN[name]) for name in fit.RING_TERMS), drift)


def tuning_points():
    return [(band, fine) for band in (0, 1, 2, 4, 8, 16, 31, 11, 22) for fine in (0, 256)] + \
        [(0, 128), (16, 128), (31, 128)]


def periods_of(points):
    ring = known_ring()
    return {point: float(ring.period(*point)) for point in points}


def test_ring_fit_recovers_known_table():
    terms, residual = fit.fit_ring(periods_of(tuning_points()))
    for name in fit.RING_TERMS:
        assert terms[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-17)
    assert residual < 1e-7
    ring = model.Ring(*(tuple(terms[name]) for name in fit.RING_TERMS))
    # band 13 (01101) at fine 77 was never measured
    capacitance = 1 + 3.9 + 8.0
    share = 77 / 256
    expected = sum(c * capacitance ** n for n, c in enumerate(KNOWN["polynomial"])) + \
        share * sum(c * capacitance ** n for n, c in enumerate(KNOWN["slope"])) + \
        share ** 2 * sum(c * capacitance ** n for n, c in enumerate(KNOWN["curvature"]))
    assert float(ring.period(13, 77)) == pytest.approx(expected, rel=1e-6)


def test_ring_fit_reports_a_bad_point():
    periods = periods_of(tuning_points())
    periods[(11, 0)] *= 1.02
    _, residual = fit.fit_ring(periods)
    assert 0.003 < residual < 0.02


@pytest.mark.parametrize("damage", ["few", "nan", "negative"])
def test_ring_fit_refuses_bad_input(damage):
    periods = periods_of(tuning_points())
    if damage == "few":
        periods = dict(list(periods.items())[:6])
    elif damage == "nan":
        periods[(0, 0)] = float("nan")
    else:
        periods[(0, 0)] = -1e-12
    with pytest.raises(ValueError):
        fit.fit_ring(periods)


def test_ring_gain_known_answer():
    ring = model.Ring((2, 4, 8, 16), (200e-12, 0, 0, 0), (256 * 0.2e-12, 0, 0), (0, 0))
    # one code moves the period by 0.1%, so 24 periods a cycle move by 0.024 periods
    assert ring.gain(0, 0, 24.0) == pytest.approx(0.024, rel=1e-9)
    assert ring.gain(0, 0, 16.0) == pytest.approx(0.016, rel=1e-9)


def test_drift_known_answer_in_both_directions():
    cool = {(0, 128): 100e-12, (16, 128): 200e-12, (31, 128): 300e-12}
    warm = {point: value * (1 + (400e-6 + 10e-6 * point[0]) * 20) for point, value in cool.items()}
    base, slope = fit.fit_drift(cool, warm, 20.0)
    assert base == pytest.approx(400e-6, rel=1e-6)
    assert slope == pytest.approx(10e-6, rel=1e-6)
    base, slope = fit.fit_drift(warm, cool, -20.0)
    assert base == pytest.approx(400e-6, rel=0.02)
    assert slope > 0


def test_drift_refuses_mismatched_points():
    with pytest.raises(ValueError):
        fit.fit_drift({(0, 0): 1e-10}, {(1, 0): 1e-10}, 20.0)
    with pytest.raises(ValueError):
        fit.fit_drift({(0, 0): 1e-10}, {(0, 0): 1e-10}, 0.0)


def test_startup_delay_known_answer():
    enable, delay, period = 50e-12, 37e-12, 160e-12
    rises = enable + delay + period * np.arange(12)
    # the first edge comes late, as a ring does while it starts
    rises[0] += 15e-12
    assert fit.startup_delay(rises, enable, period, enable + 3 * period) == pytest.approx(delay, abs=1e-15)


def test_startup_delay_needs_edges():
    with pytest.raises(measure.MeasurementError):
        fit.startup_delay([1e-10], 0.0, 1e-10, 5e-11)


def test_nearest_modulus_keeps_the_divider_configuration():
    table = {str(modulus): 1e-11 for modulus in range(15, 26)}
    assert fit.nearest(table, 8) == 15
    assert fit.nearest(table, 24) == 24
    assert fit.nearest(table, 31) == 25
    assert fit.nearest({"16": 1.0, "24": 1.0}, 15) == 16


def thresholds(step, first=1e-10):
    return [first + index * step for index in range(tdc.CODES)]


def plant_data():
    return {"corner": "tt", "temperature": 25.0,
            "ring": {**KNOWN, "drift": [4e-4, 0.0], "drift_pct": {"0": 2.4, "16": 2.9, "31": 3.4},
                     "startup_s": 2e-11},
            "thresholds": thresholds(15e-12), "done_delay_s": 9e-10,
            "divider_delay_s": {"15": 5e-11, "24": 5e-11}, "fb_width_s": {"15": 6.7e-10, "24": 1.1e-9},
            "restart_edges": 9, "clk_to_q_s": 4e-11, "setup_s": 5e-12,
            "thresholds_minus20": thresholds(14.7e-12, 0.98e-10), "thresholds_plus20": thresholds(15.45e-12)}


def test_plant_file_round_trip(tmp_path):
    fitted = fit.Fit(**plant_data())
    fitted.save(tmp_path / "plant.json")
    loaded = fit.load(tmp_path / "plant.json")
    assert loaded.step_s == pytest.approx(15e-12)
    assert loaded.k_gain(16, 128) == pytest.approx(float(known_ring().period(16, 128)) / 15e-12)
    assert loaded.divider_delay(8) == 5e-11


@pytest.mark.parametrize("damage", [
    lambda data: data["thresholds"].pop(),
    lambda data: data["thresholds"].reverse(),
    lambda data: data.update(done_delay_s=-1e-9),
    lambda data: data["divider_delay_s"].update({"40": 1e-11}),
    lambda data: data["ring"].update(slope=KNOWN["slope"][:2]),
    lambda data: data["ring"].update(polynomial=[-1e-10, 0, 0, 0]),
    lambda data: data["ring"].update(startup_s=float("nan")),
    lambda data: data.pop("clk_to_q_s"),
    lambda data: data.update(restart_edges="nine"),
    lambda data: data["thresholds_plus20"].reverse(),
    lambda data: data["thresholds_minus20"].pop(),
    lambda data: data["thresholds_minus20"].__setitem__(5, float("nan")),
    lambda data: data["thresholds_plus20"].__setitem__(5, "7e-11"),
    lambda data: data["ring"].update(drift_pct={"0": -2.4}),
    lambda data: data["ring"].update(drift_pct={}),
])
def test_plant_file_refuses_garbled_fields(tmp_path, damage):
    data = plant_data()
    damage(data)
    (tmp_path / "plant.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        fit.load(tmp_path / "plant.json")


@pytest.mark.parametrize("field", ["thresholds_minus20", "thresholds_plus20", "drift_pct"])
def test_plant_file_without_the_wake_tables_is_refused(tmp_path, field):
    data = plant_data()
    (data["ring"] if field == "drift_pct" else data).pop(field)
    (tmp_path / "plant.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="make plant-tables"):
        fit.load(tmp_path / "plant.json")


def test_thresholds_follow_the_warming_between_the_three_tables():
    fitted = fit.Fit(**plant_data())
    own, cooler, warmer = (np.array(table) for table in
                           (fitted.thresholds, fitted.thresholds_minus20, fitted.thresholds_plus20))
    assert fitted.thresholds_at(0.0) == pytest.approx(own, abs=1e-18)
    assert fitted.thresholds_at(20.0) == pytest.approx(warmer, abs=1e-18)
    assert fitted.thresholds_at(-20.0) == pytest.approx(cooler, abs=1e-18)
    assert fitted.thresholds_at(5.0) == pytest.approx(0.75 * own + 0.25 * warmer, abs=1e-18)
    assert fitted.thresholds_at(-10.0) == pytest.approx((own + cooler) / 2, abs=1e-18)
    # past 20 C each way the nearer pair is extended
    assert fitted.thresholds_at(30.0) == pytest.approx(own + 1.5 * (warmer - own), abs=1e-18)
    assert fitted.thresholds_at(-30.0) == pytest.approx(own + 1.5 * (cooler - own), abs=1e-18)
    assert measure.linearity(fitted.thresholds_at(20.0))[0] == pytest.approx(15.45e-12)
    with pytest.raises(ValueError):
        fitted.thresholds_at(float("nan"))


def test_largest_drift_and_drifted_steps_of_a_plant():
    data = plant_data()
    fitted = fit.Fit(**data)
    assert fitted.largest_drift_pct() == 3.4
    figures = model.block_figures(data)
    assert figures["tdc_step_minus20_ps"] == pytest.approx(14.7)
    assert figures["tdc_step_plus20_ps"] == pytest.approx(15.45)
    assert figures["ring_drift_pct_max"] == 3.4


def test_plant_file_must_exist_and_parse(tmp_path):
    with pytest.raises(ValueError):
        fit.load(tmp_path / "missing.json")
    (tmp_path / "plant.json").write_text("{corner: tt")
    with pytest.raises(ValueError):
        fit.load(tmp_path / "plant.json")


def test_fb_width_scales_with_the_ring_period():
    fitted = fit.Fit(**plant_data())
    assert fitted.fb_width(24) == pytest.approx(1.1e-9)
    assert fitted.fb_width(24, 1 / 6e9) == pytest.approx(1.1e-9)
    assert fitted.fb_width(8, 1 / 12e9) == pytest.approx(0.335e-9)


def test_plant_starts_a_ring_whose_startup_fits_below_zero():
    data = plant_data()
    data["ring"]["startup_s"] = -1.6e-12
    fitted = fit.plant(data)
    assert fitted.ring["startup_s"] == 0.0
    assert fitted.checks["startup_measured_s"] == -1.6e-12
    assert data["ring"]["startup_s"] == -1.6e-12
    assert fit.plant(plant_data()).ring["startup_s"] == 2e-11


@pytest.mark.parametrize("damage", [
    lambda data: data["ring"].update(startup_s=float("nan")),
    lambda data: data["ring"].update(startup_s=2e-9),
    lambda data: data["thresholds"].reverse(),
    lambda data: data.pop("setup_s"),
])
def test_plant_refusal_keeps_what_was_measured(damage):
    from vinsco import model

    data = plant_data()
    damage(data)
    with pytest.raises(fit.Refused) as refused:
        fit.plant(data)
    figures = model.block_figures(refused.value.data)
    assert abs(figures["tdc_step_ps"]) == pytest.approx(15, rel=1e-9)
    assert figures["f_top_ghz"] == pytest.approx(1e-9 / float(known_ring().period(0, 0)), rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_plant_tables_say_how_they_are_made(corner):
    fitted = fit.load(fit.Path(__file__).parent / "cases" / f"plant_{corner}.json")
    assert fitted.generated_by == "make plant-tables"
    assert fitted.corner == corner
    # each drifted table comes from a run at its own temperature
    for name in ("thresholds_minus20", "thresholds_plus20"):
        assert np.max(np.abs(np.subtract(getattr(fitted, name), fitted.thresholds))) > 1e-14, name


def test_plant_tables_target_runs_the_model_bench(tmp_path):
    import subprocess

    root = fit.Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "-n", "plant-tables", "PLANT_CORNERS=tt ss", f"PLANT_TABLES={tmp_path}"],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vinsco.model --table" in done.stdout
    assert f"$(PLANT_TABLES)" not in done.stdout and str(tmp_path) in done.stdout
