import numpy as np
import pytest

from vinsco import measure
from vinsco.measure import MeasurementError


def test_crossings_sine():
    time = np.linspace(0, 1e-9, 20001)
    voltage = np.sin(2 * np.pi * 1e9 * time)
    rise = measure.crossings(time, voltage, 0.5, "rise")
    fall = measure.crossings(time, voltage, 0.5, "fall")
    assert rise == pytest.approx([1e-9 / 12], abs=1e-13)
    assert fall == pytest.approx([5e-9 / 12], abs=1e-13)
    assert measure.crossings(time, voltage, 0.5, "both") == pytest.approx([1e-9 / 12, 5e-9 / 12], abs=1e-13)


def test_crossings_ramp_is_exact():
    time = np.array([0.0, 1e-9, 2e-9])
    voltage = np.array([0.0, 0.7, 0.0])
    assert measure.crossings(time, voltage, 0.35, "rise") == pytest.approx([0.5e-9])
    assert measure.crossings(time, voltage, 0.35, "fall") == pytest.approx([1.5e-9])


def test_crossings_falling_ramp_has_no_rise():
    time = np.linspace(0, 1e-9, 11)
    voltage = 0.7 - 0.7 * time / 1e-9
    assert measure.crossings(time, voltage, 0.35, "rise").size == 0
    assert measure.crossings(time, voltage, 0.35, "fall") == pytest.approx([0.5e-9])


@pytest.mark.parametrize("time, voltage, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_garbled_input_fails(time, voltage, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, voltage, 0.5, edge)


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    time, first, second = measure.read_table(path, 2)
    assert time == pytest.approx([0, 1e-12])
    assert first == pytest.approx([0.1, 0.3])
    assert second == pytest.approx([0.2, 0.4])


@pytest.mark.parametrize("text", ["0 0.1 0 0.2\n1e-12 oops 1e-12 0.4\n", "0 0.1\n1e-12 0.3\n",
                                  "0 0.1 0 nan\n1e-12 0.3 1e-12 0.4\n", ""])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_table(path, 2)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "none.txt", 1)


def word(ones, size=32):
    return [1] * ones + [0] * (size - ones)


@pytest.mark.parametrize("ones", [0, 1, 13, 31, 32])
def test_thermometer_clean(ones):
    assert measure.thermometer(word(ones), 32) == ones


def test_thermometer_bubbles_near_edge():
    bits = word(14)
    bits[12] = 0
    bits[15] = 1
    assert measure.thermometer(bits, 32) == 14
    bits = word(20)
    bits[18] = 0
    assert measure.thermometer(bits, 32) == 19


def test_thermometer_reversed_edge_fails():
    with pytest.raises(MeasurementError):
        measure.thermometer(word(10)[::-1], 32)


def test_thermometer_far_bubble_fails():
    bits = word(8)
    bits[25] = 1
    with pytest.raises(MeasurementError):
        measure.thermometer(bits, 32)


@pytest.mark.parametrize("bits", [word(5)[:-1], word(5) + [0], [1, 1, None, 0] + [0] * 28, [1, 2] + [0] * 30,
                                  [1, 0.5] + [0] * 30, [], None])
def test_thermometer_missing_or_garbled_bit_fails(bits):
    with pytest.raises(MeasurementError):
        measure.thermometer(bits, 32)


def test_linearity_ideal():
    step, dnl, inl = measure.linearity(14e-12 * np.arange(1, 33))
    assert step == pytest.approx(14e-12)
    assert np.max(np.abs(dnl)) == pytest.approx(0, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-9)


def test_linearity_wide_and_missing_code():
    edges = [0.0, 1.0, 3.0, 3.0, 4.0, 5.0]
    step, dnl, inl = measure.linearity(edges)
    assert step == pytest.approx(1.0)
    assert dnl == pytest.approx([0, 1, -1, 0, 0])
    assert inl == pytest.approx([0, 0, 1, 0, 0, 0])


def test_linearity_is_end_point():
    edges = 2.0 * np.arange(8) + np.array([0, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0])
    step, dnl, inl = measure.linearity(edges)
    assert step == pytest.approx(2.0)
    assert inl[0] == 0 and inl[-1] == 0
    assert inl[3] == pytest.approx(0.25)
    assert dnl[0] == pytest.approx(0.25) and dnl[-1] == pytest.approx(-0.25)


@pytest.mark.parametrize("edges", [[3.0, 2.0, 1.0], [1.0, 2.0], [1.0, np.nan, 3.0], [[1.0, 2.0, 3.0]]])
def test_linearity_garbled_fails(edges):
    with pytest.raises(MeasurementError):
        measure.linearity(edges)


def write_raw(path, names, rows, flags="real", points=None, body=None):
    header = [f"Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, "<f8").tobytes() if body is None else body
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def test_read_raw_known_answer(tmp_path):
    path = write_raw(tmp_path / "run.raw", ["time", "v(ref)", "v(done)"], [[0, 0.0, 0.7], [1e-12, 0.35, 0.6]])
    waves = measure.read_raw(path)
    assert list(waves) == ["time", "v(ref)", "v(done)"]
    assert waves["time"] == pytest.approx([0, 1e-12])
    assert waves["v(ref)"] == pytest.approx([0.0, 0.35])
    assert waves["v(done)"] == pytest.approx([0.7, 0.6])


@pytest.mark.parametrize("change", [{"points": 3}, {"flags": "complex"}, {"body": b"\x00" * 20},
                                    {"names": ["v(a)", "time"]}, {"rows": [[0, np.nan], [1e-12, 0.1]]}])
def test_read_raw_garbled_fails(tmp_path, change):
    arguments = {"names": ["time", "v(a)"], "rows": [[0, 0.0], [1e-12, 0.1]]} | change
    path = write_raw(tmp_path / "run.raw", **arguments)
    with pytest.raises(MeasurementError):
        measure.read_raw(path)


def test_read_raw_missing_or_text_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(MeasurementError):
        measure.read_raw(tmp_path / "text.raw")


def test_pair_edges_known_lags():
    causes = np.array([1.0, 5.0, 9.0]) * 1e-9
    effects = causes + np.array([2e-12, 4e-12, 1e-12])
    pairs, unpaired = measure.pair_edges(effects, causes, 0.0, 6e-12)
    assert [effect - cause for cause, effect in pairs] == pytest.approx([2e-12, 4e-12, 1e-12])
    assert [cause for cause, _ in pairs] == pytest.approx(causes)
    assert unpaired == []


def test_pair_edges_finds_a_lost_and_a_late_edge():
    causes = np.array([1.0, 5.0, 9.0]) * 1e-9
    _, unpaired = measure.pair_edges(causes[[0, 2]] + 2e-12, causes, 0.0, 6e-12)
    assert [kind for kind, _, _ in unpaired] == ["cause"]
    assert unpaired[0][1] == pytest.approx(5e-9)
    _, unpaired = measure.pair_edges(causes + np.array([2e-12, 9e-12, 2e-12]), causes, 0.0, 6e-12)
    assert sorted(kind for kind, _, _ in unpaired) == ["cause", "effect"]


def test_pair_edges_refuses_an_effect_that_leads_its_cause():
    causes = np.array([1.0, 5.0]) * 1e-9
    _, unpaired = measure.pair_edges(causes - 2e-12, causes, 0.0, 6e-12)
    assert len(unpaired) == 4


def test_pair_edges_finds_a_doubled_edge():
    causes = np.array([1.0, 5.0]) * 1e-9
    effects = np.array([1.0e-9 + 1e-12, 1.0e-9 + 3e-12, 5.0e-9 + 1e-12])
    _, unpaired = measure.pair_edges(effects, causes, 0.0, 6e-12)
    assert [(kind, count) for kind, _, count in unpaired if kind == "cause"] == [("cause", 2)]


def test_pair_edges_leaves_out_edges_past_the_run():
    causes = np.array([1.0, 5.0, 9.0]) * 1e-9
    _, unpaired = measure.pair_edges(causes[:2] + 1e-12, causes, 0.0, 6e-12, until=9.003e-9)
    assert unpaired == []
    with pytest.raises(MeasurementError):
        measure.pair_edges(causes, causes, 6e-12, 0.0)


def test_levels_at_reads_each_wave():
    time = np.array([0.0, 1.0, 2.0])
    bits = measure.levels_at(time, [[0.0, 0.7, 0.7], [0.7, 0.7, 0.0]], [0.2, 1.4, 1.9], 0.35)
    assert bits.tolist() == [[0, 1], [1, 1], [1, 0]]
    with pytest.raises(MeasurementError):
        measure.levels_at(time, [[0.0, 0.7]], [0.5], 0.35)
