from pathlib import Path

import numpy as np
import pytest

from vinsco import divider, fit, spice
from vinsco.measure import MeasurementError


def square(period, cycles, vdd=0.7, points=40):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1
    return time, np.where(phase < 0.5, vdd, 0.0)


def test_setting_covers_both_ranges():
    assert divider.setting(8) == (0, 1)
    assert divider.setting(15) == (7, 1)
    assert divider.setting(16) == (0, 0)
    assert divider.setting(31) == (15, 0)
    for bad in (7, 32):
        with pytest.raises(ValueError):
            divider.setting(bad)


def test_division_counts_known_answer():
    clock = np.arange(1, 80) * 1e-9
    fb = np.array([9.04, 25.04, 40.04, 48.04]) * 1e-9
    restart, counts = divider.division_counts(clock, fb, 0.3e-9)
    assert restart == 9
    assert counts == [16, 15, 8]


def test_count_errors_sees_a_swap_and_a_missing_division():
    assert divider.count_errors([16, 15, 8], [16, 15, 8]) == 0
    assert divider.count_errors([15, 16, 8], [16, 15, 8]) == 2
    assert divider.count_errors([16, 15], [16, 15, 8]) == 1


def test_division_counts_rejects_bad_input():
    clock = np.arange(1, 20) * 1e-9
    with pytest.raises(MeasurementError):
        divider.division_counts(clock, np.array([0.5e-9]), 1e-9)
    with pytest.raises(MeasurementError):
        divider.division_counts(clock[::-1], np.array([9.04e-9]), 0.3e-9)


def test_edge_delays_and_widths():
    clock = np.arange(1, 40) * 1e-9
    fb = np.array([9.04, 25.07]) * 1e-9
    assert divider.edge_delays(clock, fb) == pytest.approx([0.04e-9, 0.07e-9])
    falls = np.array([13.05, 29.03]) * 1e-9
    assert divider.pulse_widths(fb, falls) == pytest.approx([4.01e-9, 3.96e-9])
    with pytest.raises(MeasurementError):
        divider.edge_delays(clock, np.array([0.5e-9]))
    with pytest.raises(MeasurementError):
        divider.pulse_widths(fb, falls[:1])


def test_schedule_changes_the_modulus_after_fb_falls():
    period = 1e-9
    schedule = divider.Schedule(0.7)
    schedule.add(period, [16, 15, 31], 0.2e-9)
    first = (divider.HELD + divider.RESTART + divider.WIDTH) * period + 0.2e-9
    second = first + 16 * period
    assert schedule.changes == pytest.approx([first + divider.EDGE / 2, second + divider.EDGE / 2])
    ext = schedule.bits[4]
    assert ext[0][1] == 0.0
    assert any(value == 0.7 for _, value in ext)


def synthetic(moduli, period=1e-9, vdd=0.7, delay=0.05e-9):
    schedule = divider.Schedule(vdd)
    schedule.add(period, moduli, 0.2e-9)
    cycles = int(round(schedule.now / period))
    time, clock = square(period, cycles, vdd)
    clock = np.roll(clock, 1)
    release = (divider.HELD + 0.3) * period
    rst = np.where(time < release, vdd, 0.0)
    fb = np.zeros_like(time)
    edge = divider.HELD + divider.RESTART
    for modulus in moduli + [0]:
        fb[(time >= edge * period + delay) & (time < (edge + divider.WIDTH) * period + delay)] = vdd
        edge += modulus
    return schedule, (time, clock, fb, rst, np.zeros_like(time))


def test_analyse_counts_a_synthetic_run():
    schedule, waves = synthetic([16, 15, 8])
    result = divider.analyse(waves, schedule)[0]
    assert result["restart"] == divider.RESTART
    assert result["counts"] == [16, 15, 8]
    assert result["errors"] == 0
    assert result["widths"] == pytest.approx(4e-9, abs=0.05e-9)


def test_analyse_flags_a_short_division():
    schedule, waves = synthetic([16, 15, 8])
    schedule.segments[0]["moduli"] = [16, 16, 8]
    assert divider.analyse(waves, schedule)[0]["errors"] == 1


def test_analyse_fails_without_a_release():
    schedule, waves = synthetic([16, 15])
    time, clock, fb, rst, supply = waves
    with pytest.raises(MeasurementError):
        divider.analyse((time, clock, fb, np.full_like(rst, 0.7), supply), schedule)


def test_highest_passing_stops_at_the_first_failure():
    assert divider.highest_passing([8, 9, 10, 11], [0, 0, 1, 0]) == (9, False)
    assert divider.highest_passing([8, 9, 10], [0, 0, 0]) == (10, True)
    with pytest.raises(MeasurementError):
        divider.highest_passing([8, 9], [1, 0])
    with pytest.raises(MeasurementError):
        divider.highest_passing([9, 8], [0, 0])
    with pytest.raises(MeasurementError):
        divider.highest_passing([8, 9], [0])


def test_by_modulus_averages_each_modulus():
    segment = {"moduli": [16, 15, 16], "delays": [1.0, 5.0, 3.0]}
    assert divider.by_modulus(segment, "delays") == {16: 2.0, 15: 5.0}


def test_fmax_list_known_answer():
    assert divider.fmax_list(10e9) == [11.5, 12.08, 12.65, 13.8]
    assert divider.fmax_list(6.9068e9) == [7.95, 8.35, 8.75, 9.54]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fmax_list_starts_at_the_margin_over_the_fitted_ring_top(corner):
    top = float(fit.load(Path(__file__).parent / "cases" / f"plant_{corner}.json").ring_model().frequency(0, 0))
    frequencies = divider.fmax_list(top)
    assert frequencies == sorted(set(frequencies))
    assert divider.MARGIN * top / 1e9 <= frequencies[0] < divider.MARGIN * top / 1e9 + 0.01


def test_fmax_list_refuses_a_bad_top():
    for bad in (0.0, -10e9, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            divider.fmax_list(bad)


def ring_table(monkeypatch, period, cycles=40, vdd=0.7):
    """spice.run stand-in that writes the dco deck's table for a ring of the given period."""
    def run(body, where, name, **options):
        time, out = square(period, cycles, vdd)
        rows = np.column_stack([time, out, time, np.full_like(time, -1e-4)])
        np.savetxt(Path(where) / f"{name}.txt", rows)
        return {"tend": [time[-1]]}

    monkeypatch.setattr(spice, "run", run)


@pytest.mark.parametrize("period", [100e-12, 200e-12])
def test_ring_top_known_answer(monkeypatch, tmp_path, period):
    ring_table(monkeypatch, period)
    assert divider.ring_top(tmp_path) == pytest.approx(1 / period, rel=1e-3)


def test_ring_top_fails_without_edges(monkeypatch, tmp_path):
    ring_table(monkeypatch, 100e-12, cycles=4)
    with pytest.raises(MeasurementError):
        divider.ring_top(tmp_path)

    def garbled(body, where, name, **options):
        (Path(where) / f"{name}.txt").write_text("0 0.1 0\n1e-12 oops 1e-12\n")
        return {}

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(MeasurementError):
        divider.ring_top(tmp_path)


def test_hold_stops_the_input_and_applies_the_next_modulus():
    period = 1e-9
    schedule = divider.Schedule(0.7)
    schedule.add(period, [31], 0.2e-9)
    end = schedule.now
    schedule.hold(period, 1e-6, 8)
    schedule.add(period, [8], 0.2e-9)
    assert schedule.segments[1]["start"] == pytest.approx(end + 1e-6)
    assert not [time for time, _ in schedule.clock if end < time < end + 1e-6]
    assert max(value for time, value in schedule.rst if end <= time <= end + 1e-6) == 0.7
    ext = [value for time, value in schedule.bits[4] if end < time < end + 1e-6]
    assert ext and ext[-1] == 0.7
    with pytest.raises(ValueError):
        schedule.hold(period, 1.5e-9, 16)


def test_grid_is_fine_in_segments_and_coarse_across_a_hold():
    period = 1e-9
    schedule = divider.Schedule(0.7)
    schedule.add(period, [16], 0.2e-9)
    schedule.hold(period, 10e-6, 16)
    schedule.add(period, [16], 0.2e-9)
    times = np.array([time for time, _ in schedule.grid(4e-12, 20e-9)])
    spacing = np.diff(times)
    assert np.all(spacing > 0) and times[-1] < schedule.now
    for segment in schedule.segments:
        inside = (times[:-1] >= segment["start"]) & (times[1:] <= segment["end"])
        assert spacing[inside] == pytest.approx(4e-12)
    assert spacing.max() == pytest.approx(20e-9, rel=0.01)
    assert np.all(spacing[1:] / spacing[:-1] <= 1.5 + 1e-9)
    assert times.size < 20000


def test_restart_errors_count_a_wrong_restart():
    assert divider.restart_errors({"errors": 0, "restart": divider.RESTART}) == 0
    assert divider.restart_errors({"errors": 0, "restart": divider.RESTART + 1}) == 1
    assert divider.restart_errors({"errors": 2, "restart": None}) == 3


def test_restart_errors_of_a_synthetic_run():
    schedule, waves = synthetic([8, 8, 8])
    assert divider.restart_errors(divider.analyse(waves, schedule)[0]) == 0
    time, clock, fb, rst, supply = waves
    late = np.roll(fb, 40)
    result = divider.analyse((time, clock, late, rst, supply), schedule)[0]
    assert result["restart"] == divider.RESTART + 1
    assert divider.restart_errors(result) == 1
