import numpy as np
import pytest

from vinsco import tdc


def test_points_cover_every_code_once():
    found = tdc.points()
    assert sorted(k for k, i, j in found) == list(range(1, 33))
    for k, i, j in found:
        assert 1 <= j <= 7 and j <= i <= 10
        assert k == j + 7 * (i - j)


def test_thresholds_from_ideal_arrivals():
    step = 14e-12
    arrival = {"x": 7 * step * np.arange(11), "y": 6 * step * np.arange(8)}
    table = tdc.threshold_table(arrival, np.zeros(32))
    assert table == pytest.approx(step * np.arange(1, 33))


def test_thresholds_move_with_comparator_offset():
    arrival = {"x": 98e-12 * np.arange(11), "y": 84e-12 * np.arange(8)}
    offsets = np.zeros(32)
    offsets[7] = 3e-12
    table = tdc.threshold_table(arrival, offsets)
    assert table[7] - table[6] == pytest.approx(17e-12)
    assert table[8] - table[7] == pytest.approx(11e-12)


def test_slow_y_chain_reads_at_the_row_wrap():
    step = 14e-12
    arrival = {"x": 7 * step * np.arange(11), "y": 6.06 * step * np.arange(8)}
    table = tdc.threshold_table(arrival, np.zeros(32))
    wrap = (table[7] - table[6]) / step
    assert wrap == pytest.approx(1 + 0.06 * 6, rel=1e-6)


def test_plane_matches_netlist():
    cells = tdc.subcircuits(tdc.cell_text())
    lines = cells["tdc"][2]
    used = {words[0].lower(): words for words in lines if words[0].lower().startswith("xl")}
    dummies = [words for words in lines if words[-1].startswith("tdc_dummy")]
    assert len(used) == 32 and len(dummies) == 38
    for k, i, j in tdc.points():
        words = used[f"xl{i}_{j}"]
        assert words[1:4] == [f"x{i}", f"y{j}", f"q{k - 1}"]
    for words in dummies:
        i, j = (int(part) for part in words[0][2:].split("_"))
        assert words[1:3] == [f"x{i}", f"y{j}"]
        assert words[-1] == ("tdc_dummy_early" if i < j else "tdc_dummy_late")


def test_flatten_latch():
    cells = tdc.subcircuits(tdc.cell_text())
    lines = tdc.flatten(cells, "tdc_latch", "v0_", ["a", "b", "out", "vdd", "vss"])
    devices = [words for words in lines if words[0][0] == "N"]
    assert len(devices) == 12
    assert all(word.startswith("Nv0_") for word in (words[0] for words in devices))
    inputs = [words for words in devices if words[2] in ("a", "b")]
    assert len(inputs) == 4
    assert {tdc.fins(words) for words in inputs if words[0].endswith("n2")} == {32.0}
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
