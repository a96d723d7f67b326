import numpy as np
import pytest

from vinsco import measure, spice, tdc


def test_points_cover_every_code_once():
    found = tdc.points()
    assert sorted(k for k, i, j in found) == list(range(1, 65))
    for k, i, j in found:
        assert 1 <= j <= 8 and j <= i <= 15
        assert k == j + 8 * (i - j)


def test_points_known_answers():
    found = {k: (i, j) for k, i, j in tdc.points()}
    assert found[1] == (1, 1) and found[8] == (8, 8) and found[9] == (2, 1)
    assert found[35] == (7, 3) and found[57] == (8, 1) and found[64] == (15, 8)
    assert sum(1 for i, j in found.values() if i == 8) == 8
    assert sum(1 for i, j in found.values() if j == 1) == 8


def test_thresholds_from_ideal_arrivals():
    step = 7.2e-12
    arrival = {"x": 8 * step * np.arange(16), "y": 7 * step * np.arange(9)}
    table = tdc.threshold_table(arrival, np.zeros(64))
    assert table == pytest.approx(step * np.arange(1, 65))


def test_thresholds_move_with_comparator_offset():
    arrival = {"x": 56e-12 * np.arange(16), "y": 49e-12 * np.arange(9)}
    offsets = np.zeros(64)
    offsets[8] = 3e-12
    table = tdc.threshold_table(arrival, offsets)
    assert table[8] - table[7] == pytest.approx(10e-12)
    assert table[9] - table[8] == pytest.approx(4e-12)


def test_slow_y_chain_reads_at_every_row_wrap():
    step = 7.2e-12
    arrival = {"x": 8 * step * np.arange(16), "y": 7.07 * step * np.arange(9)}
    table = tdc.threshold_table(arrival, np.zeros(64))
    for code in range(8, 64, 8):
        wrap = (table[code] - table[code - 1]) / step
        assert wrap == pytest.approx(1 + 0.07 * 7, rel=1e-6)
    assert (table[4] - table[3]) / step == pytest.approx(1 - 0.07, rel=1e-6)


def test_slow_x_chain_reads_at_every_row_wrap():
    step = 7.2e-12
    arrival = {"x": 8.08 * step * np.arange(16), "y": 7 * step * np.arange(9)}
    table = tdc.threshold_table(arrival, np.zeros(64))
    for code in range(8, 64, 8):
        assert (table[code] - table[code - 1]) / step == pytest.approx(1 - 0.08 * 6, rel=1e-6)
    assert table[-1] / step == pytest.approx(64 + 0.08 * 15, rel=1e-6)


def test_plane_matches_netlist():
    cells = tdc.subcircuits(tdc.cell_text())
    lines = cells["tdc"][2]
    used = {words[0].lower(): words for words in lines if words[0].lower().startswith("xl")}
    dummies = [words for words in lines if words[-1].startswith("tdc_dummy")]
    assert len(used) == 64 and len(dummies) == 56
    for k, i, j in tdc.points():
        words = used[f"xl{i}_{j}"]
        assert words[1:4] == [f"x{i}", f"y{j}", f"q{k - 1}"]
    for words in dummies:
        i, j = (int(part) for part in words[0][2:].split("_"))
        assert words[1:3] == [f"x{i}", f"y{j}"]
        assert words[-1] == ("tdc_dummy_early" if i < j else "tdc_dummy_late")
    taps = [words[1:3] for words in list(used.values()) + dummies]
    for i in range(1, 16):
        assert sum(1 for x, y in taps if x == f"x{i}") == 8
    for j in range(1, 9):
        assert sum(1 for x, y in taps if y == f"y{j}") == 15


def test_ports_carry_the_whole_word():
    ports = tdc.subcircuits(tdc.cell_text())["tdc"][0]
    assert ports == ["start", "stop", "clear"] + [f"q{k}" for k in range(64)] + ["done", "vdd", "vss"]


def test_flatten_latch():
    cells = tdc.subcircuits(tdc.cell_text())
    lines = tdc.flatten(cells, "tdc_latch", "v0_", ["a", "b", "out", "vdd", "vss"])
    devices = [words for words in lines if words[0][0] == "N"]
    assert len(devices) == 12
    assert all(word.startswith("Nv0_") for word in (words[0] for words in devices))
    inputs = [words for words in devices if words[2] in ("a", "b")]
    assert len(inputs) == 4
    assert {tdc.fins(words) for words in inputs if words[0].endswith("n2")} == {128.0}
    assert not any("{" in word for words in devices for word in words)


def test_mismatch_offsets_seeded_and_scaled():
    text, offsets = tdc.mismatched_tdc(3, "tdc_seed3")
    again, repeat = tdc.mismatched_tdc(3, "tdc_seed3")
    assert text == again and offsets == repeat
    other = tdc.mismatched_tdc(4, "tdc_seed4")[1]
    assert offsets != other
    assert len(offsets) > 900
    fins = {line.split()[0]: tdc.fins(line.split()) for line in text.splitlines() if line.startswith("N")}
    normalized = np.array([offsets[name] * np.sqrt(fins[name]) for name in offsets])
    assert np.std(normalized) == pytest.approx(0.015, rel=0.1)
    assert text.count("delvtrand=") == len(offsets)


def test_load_fins_are_read():
    text = tdc.cell_text()
    assert tdc.load_fins(text, "tdc_load_x") > tdc.load_fins(text, "tdc_load_y") > 100
    with pytest.raises(tdc.spice.SimulationError):
        tdc.load_fins(text, "tdc_load_z")


def test_bench_fails_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tdc.main([]) != 0
    assert " = " not in capsys.readouterr().out


def test_cells_found_through_signoff_netlist(tmp_path, monkeypatch):
    (tmp_path / "tdc.sp").write_text(tdc.cell_text())
    (tmp_path / "cells.spice").write_text(".include tdc.sp\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert "tdc" in tdc.subcircuits(tdc.cell_text())
    (tmp_path / "cells.spice").write_text(".include gone.sp\n")
    with pytest.raises(tdc.spice.SimulationError):
        tdc.cell_text()


def test_replay_crosses_at_the_requested_time():
    time = np.linspace(0, 1e-9, 2001)
    voltage = np.clip((time - 0.4e-9) / 60e-12, 0, 1) * 0.7
    points = np.array(tdc.replay(time, voltage, 0.43e-9, 0.35, 0.2e-9).split(), float).reshape(-1, 2)
    crossing = np.interp(0.35, points[:, 1], points[:, 0])
    assert crossing == pytest.approx(0.2e-9, abs=0.01e-12)
    assert len(points) < 100
    assert np.allclose(points[:, 0] / 1e-12, np.round(points[:, 0] / 1e-12))


def test_replay_of_flat_waveform_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.replay(time, np.zeros(101), 0.5e-9, 0.35, 0.2e-9)


def test_arithmetic_known_answers():
    assert tdc.arithmetic("8*8.1e-8") == pytest.approx(6.48e-7)
    assert tdc.arithmetic("-(2+4)/3**2") == pytest.approx(-2 / 3)
    for garbled in ("2*", "nfin*2", "__import__('os')", "'4'", ""):
        with pytest.raises(ValueError):
            tdc.arithmetic(garbled)


def test_expression_puts_in_subcircuit_parameters():
    assert float(tdc.expression("nfin*2.2e-16", {"nfin": "4"})) == pytest.approx(8.8e-16)
    assert float(tdc.expression("nfin*2.2e-16", {"nfin": "12"})) == pytest.approx(2.64e-15)
    assert tdc.expression("nfin", {"nfin": "4"}) == "4"
    assert tdc.expression("cwire*cscale", {"nfin": "4"}) == "{cwire*cscale}"
    assert tdc.expression("nfin*cwire", {"nfin": "4"}) == "{(4)*cwire}"


def test_flattened_junctions_follow_the_instance_fins():
    cells = tdc.subcircuits(tdc.cell_text())
    lines = tdc.flatten(cells, "tdc_latch", "v0_", ["a", "b", "out", "vdd", "vss"])
    for words in (words for words in lines if words[0][0] == "N"):
        fields = dict(word.split("=", 1) for word in words[6:])
        assert float(fields["adej"]) == pytest.approx(tdc.fins(words) * 2.2e-16)
        assert float(fields["pdej"]) == pytest.approx(tdc.fins(words) * 8.1e-8)


def test_tap_loads_have_no_floating_drain():
    cells = tdc.subcircuits(tdc.cell_text())
    for name in ("tdc_load_x", "tdc_load_y"):
        ports, defaults, lines = cells[name]
        devices = [words for words in lines if words[0][0].lower() == "n"]
        assert devices and all(words[1] == words[3] == words[4] == "vss" for words in devices)


def test_conversion_deck_solves_with_klu():
    lines = tdc.DECK.read_text().lower().splitlines()
    options = [line.split() for line in lines if line.startswith(".option")]
    assert options and any("klu" in words for words in options)
    assert not any(word.startswith("rshunt") for words in options for word in words)


def test_stage_sigma_known_answer():
    fins = {"p2": 9, "n1": 16}
    assert tdc.stage_sigma({"p2": 3e-10, "n1": 0.0}, fins) == pytest.approx(1.5e-12)
    assert tdc.stage_sigma({"p2": 3e-10, "n1": -4e-10}, fins) == pytest.approx(1.5e-12 * np.sqrt(2))
    assert tdc.stage_sigma({"p2": 0.0, "n1": -4e-10}, fins, sigma_vt=0.03) == pytest.approx(3e-12)


def test_stage_sigma_needs_every_device():
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.stage_sigma({"p2": 3e-10}, {"p2": 9, "n1": 16})
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.stage_sigma({"p2": 3e-10, "n2": 1e-10}, {"p2": 9})
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.stage_sigma({"p2": np.nan}, {"p2": 9})
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.stage_sigma({}, {})


def test_probe_shifts_split_the_chain_between_probes():
    own = {2: 1.0, 4: 3.0, 6: 0.5}
    edge = {2: 0.25, 4: -0.5, 6: 0.125}
    stage = np.zeros(9)
    for position in own:
        stage[position] += own[position]
        stage[position + 1] += edge[position]
    shift = np.cumsum(stage)
    found = tdc.probe_shifts(shift, {2: "p1", 4: "n1", 6: "p2"})
    assert found == pytest.approx({"p1": 1.25, "n1": 2.5, "p2": 0.625})
    found = tdc.probe_shifts(shift, {6: "p1", 4: "n1", 2: "p2"})
    assert found == pytest.approx({"p1": 0.625, "n1": 2.5, "p2": 1.25})


def test_probe_shifts_refuse_bad_slots():
    shift = np.arange(9.0)
    for slots in ({2: "p1", 3: "n1"}, {0: "p1"}, {8: "p1"}, {}):
        with pytest.raises(tdc.measure.MeasurementError):
            tdc.probe_shifts(shift, slots)
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.probe_shifts(np.array([0, 1, np.nan, 3, 4.0]), {2: "p1"})


def test_wrap_sigma_weights_six_x_and_seven_y_stages():
    assert tdc.wrap_sigma(1.0, 2.0) == pytest.approx(np.sqrt(34))
    assert tdc.wrap_sigma(2.0, 1.0) == pytest.approx(np.sqrt(31))


def test_wrap_stages_match_the_plane():
    found = {k: (i, j) for k, i, j in tdc.points()}
    for code in range(8, 64, 8):
        (high_x, high_y), (low_x, low_y) = found[code], found[code + 1]
        assert high_x - low_x == tdc.WRAP_STAGES["x"] and high_y - low_y == tdc.WRAP_STAGES["y"]


def test_check_codes_span_the_plane():
    codes = tdc.CHECK_CODES
    assert codes[0] == 0 and codes[-1] == 64 and codes == sorted(set(codes))
    assert len(codes) > tdc.POWER_CHECK
    for code in range(8, 64, 8):
        assert code in codes or code + 1 in codes


def test_benches_split_the_conversions():
    # the tdc bench takes the long stops, with the top code and the power check among them, and the
    # tdc_stop bench the short ones, so that the fault aimed at the short stop runs the shorter bench
    table = 7.25e-12 * np.arange(1, 65)
    long_runs = tdc.conversion_cases(table)
    short_runs = tdc.conversion_cases(table, kinds=("short",))
    assert {kind for _, _, kind in long_runs} == {"long", "tie"}
    assert {kind for _, _, kind in short_runs} == {"short"}
    assert len(short_runs) == len(tdc.CHECK_CODES) // 2
    assert f"convert{tdc.POWER_CHECK}" in [name for name, _, kind in long_runs if kind == "long"]
    assert f"convert{len(tdc.CHECK_CODES) - 1}" in [name for name, _, _ in long_runs]


def test_probes_cover_every_buffer_device():
    devices = set(tdc.buffer_fins())
    assert devices == {"p1", "n1", "p2", "n2"}
    for chain, taps in (("x", tdc.X_TAPS), ("y", tdc.Y_TAPS)):
        probed = [device for probe in tdc.PROBES for device in probe.get(chain, {}).values()]
        assert sorted(probed) == sorted(devices)
        for probe in tdc.PROBES:
            assert all(2 <= position <= taps for position in probe.get(chain, {}))


def test_cycle_power_known_answer():
    time = np.linspace(0, 5e-9, 5001)
    current = np.full(time.size, -1e-3)
    assert tdc.cycle_power(time, current, 0.7, 0.1e-9) == pytest.approx(0.7e-3)
    pulse = np.where((time > 1e-9) & (time < 1.1e-9), -2e-3, 0.0)
    assert tdc.cycle_power(time, pulse, 0.7, 0.1e-9) == pytest.approx(0.7 * 2e-3 * 0.1e-9 / 4e-9, rel=0.02)
    assert tdc.cycle_power(time, pulse, 0.7, 0.95e-9, period=0.2e-9) == pytest.approx(0.7e-3, rel=0.02)
    assert tdc.cycle_power(time, pulse, 0.7, 1.05e-9, period=0.2e-9) == pytest.approx(0.35e-3, rel=0.03)
    assert tdc.cycle_power(time, -pulse, 0.7, 0.1e-9) < 0
    assert tdc.cycle_power(time, pulse, 0.7, 1.2e-9, period=3e-9) == 0


def test_cycle_power_needs_the_whole_period():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.cycle_power(time, np.zeros(301), 0.7, 0.1e-9)
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.cycle_power(time, np.zeros(300), 0.7, 0.1e-9, period=1e-9)
    with pytest.raises(tdc.measure.MeasurementError):
        tdc.cycle_power(time, np.full(301, np.nan), 0.7, 0.1e-9, period=1e-9)


def seed_table(moves):
    table = np.arange(1, 65) * 7.5e-12
    for code, shift in moves.items():
        table[code] += shift * 7.5e-12
    return table


# one seed with a sharp step (large DNL), one with a bow (large INL, small DNL)
SHARP = seed_table({12: 0.35})
BOW = np.arange(1, 65) * 7.5e-12 - 0.6 * 7.5e-12 * np.sin(np.pi * np.arange(64) / 63)


@pytest.mark.parametrize("tables", [[SHARP, BOW], [BOW, SHARP]])
def test_seed_worst_takes_each_figure_from_its_own_seed_in_either_order(tables):
    dnl, inl, rows = tdc.worst_linearity(tables)
    assert dnl == pytest.approx(0.35, rel=1e-6)
    assert inl == pytest.approx(0.6 * np.sin(np.pi * 31 / 63), rel=1e-6)
    assert [row.split()[1] for row in rows] == ["1", "2"]


def test_seed_worst_takes_the_magnitude_of_a_negative_error():
    dnl, inl, _ = tdc.worst_linearity([seed_table({12: 0.2}), seed_table({40: -0.45})])
    assert dnl == pytest.approx(0.45, rel=1e-6)
    assert inl == pytest.approx(0.45, rel=1e-6)


def test_seed_worst_needs_a_seed_and_a_rising_table():
    with pytest.raises(measure.MeasurementError):
        tdc.worst_linearity([])
    with pytest.raises(measure.MeasurementError):
        tdc.worst_linearity([SHARP, SHARP[::-1]])


def test_done_follows_a_loaded_end_element():
    lines = tdc.subcircuits(tdc.cell_text())["tdc"][2]
    loads = [words for words in lines if words[-1] == "tdc_load_y"]
    assert sorted(words[1] for words in loads) == sorted([f"y{j}" for j in range(1, 9)] + ["yend"])
    assert any(words[1:3] == ["yend", "doneb"] for words in lines)


def test_comparator_tap_fault_moves_one_comparator_onto_a_used_pair():
    patch = (tdc.ROOT / "tests" / "faults" / "tdc_comparator_tap.patch").read_text().splitlines()
    assert patch[0].lower().startswith("deliberate test bug")
    removed = [line[1:].split() for line in patch if line.startswith("-") and not line.startswith("---")]
    added = [line[1:].split() for line in patch if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 1
    lines = tdc.subcircuits(tdc.cell_text())["tdc"][2]
    assert removed[0] in lines
    used = {tuple(words[1:3]) for words in lines if words[0].lower().startswith("xl")}
    assert added[0][0] == removed[0][0] and added[0][3] == removed[0][3]
    assert tuple(added[0][1:3]) in used and tuple(added[0][1:3]) != tuple(removed[0][1:3])


def test_last_decision_takes_the_final_crossing_before_the_limit():
    time = np.linspace(0, 1e-9, 1001)
    glitch = np.where((time > 0.2e-9) & (time < 0.3e-9), 0.5, 0.0) + np.where(time > 0.6e-9, 0.7, 0.0)
    assert tdc.last_decision(time, glitch, 0.35, 1e-9) == pytest.approx(0.6e-9, abs=2e-12)
    assert tdc.last_decision(time, glitch, 0.35, 0.5e-9) == pytest.approx(0.3e-9, abs=2e-12)
    assert tdc.last_decision(time, np.full(time.size, 0.1), 0.35, 1e-9) is None


def test_conversion_cases_sit_between_thresholds_and_near_two_ties():
    step = 7.25e-12
    table = step * np.arange(1, 65)
    cases = tdc.conversion_cases(table, kinds=("long", "short", "tie"))
    assert len(cases) == len(tdc.CHECK_CODES) + 2
    for (name, lag, kind), code in zip(cases, tdc.CHECK_CODES):
        assert int(np.sum(table < lag)) == code
        assert kind == ("long" if int(name[7:]) % 2 else "short")
    ties = {name: lag for name, lag, kind in cases if kind == "tie"}
    assert ties["tie_top"] == pytest.approx(table[63] + tdc.NEAR_TIE * step)
    assert ties["tie_mid"] == pytest.approx(table[tdc.TIE_MID - 1] + tdc.NEAR_TIE * step)


def test_operating_point_by_transient_runs_at_picosecond_steps(tmp_path):
    # the transient operating point is the last fallback of every deck; at ngspice's default 100 ns
    # steps it stopped at once on the tdc plane at ss, where 1 ps steps found the operating point
    spice.spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "optran 1 1 1 1p 1n 0" in lines
