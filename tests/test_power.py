import sys
import types
from pathlib import Path

import numpy as np
import pytest

import vinsco
from vinsco import measure, power

VDD = 0.7
PERIOD = 4e-9
FIRST = 1e-9
RING_HZ = 6e9
# each block draws its own multiple of the cycle's current, so a swapped block shows
SCALES = {"refrx": 1.0, "tdc": 2.0, "retime": 3.0, "dco": 4.0, "divider": 5.0, "outbuf": 6.0}


def run_waves(step=1e-12, stop=30e-9):
    """Reference edges at 1, 5, 9 ... ns and a 6 GHz ring. In reference cycle n (from edge n) each supply
    delivers (n + 1) mA times its block's scale, with a ring-rate ripple that averages out over a cycle."""
    time = np.arange(0, stop, step)
    cycle = np.floor((time - FIRST) / PERIOD + 1e-9)
    waves = {"time": time,
             "v(ref)": VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - FIRST) / PERIOD),
             "v(ring)": VDD / 2 + VDD / 2 * np.sin(2 * np.pi * RING_HZ * time)}
    ripple = 0.5e-3 * np.sin(2 * np.pi * RING_HZ * time)
    for block, scale in SCALES.items():
        waves[power.supply(block)] = -(scale * np.maximum(cycle + 1, 0) * 1e-3 + ripple)
    return waves


def expected_mw(scale):
    """Cycles 2 to 5 of the window draw 3, 4, 5 and 6 mA times the scale, 4.5 on average."""
    return VDD * scale * 4.5


def write_raw(path, waves):
    names = list(waves)
    points = waves["time"].size
    header = ["Title: power test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_mean_current_of_a_known_wave():
    time = np.sort(np.concatenate((np.linspace(0, 8e-9, 801), [1.2345e-9, 6.789e-9])))
    current = -(2e-3 + 1e-3 * np.sin(2 * np.pi * time / 1e-9))
    assert power.mean_current(time, current, 1e-9, 7e-9) == pytest.approx(2e-3, rel=1e-4)


def test_mean_current_turns_the_source_sign():
    time = np.linspace(0, 4e-9, 11)
    assert power.mean_current(time, np.full(11, -3e-3), 0, 4e-9) == pytest.approx(3e-3)
    assert power.mean_current(time, np.full(11, 3e-3), 0, 4e-9) == pytest.approx(-3e-3)


def test_block_shares_over_the_window():
    shares, span, frequency = power.run_power(run_waves(), VDD)
    assert span == pytest.approx((9e-9, 25e-9), rel=1e-6)
    for block, scale in SCALES.items():
        assert shares[block] == pytest.approx(expected_mw(scale), rel=1e-3), block
    assert frequency == pytest.approx(RING_HZ, rel=1e-5)


def test_window_counts_whole_cycles_from_its_edge():
    refs = FIRST + PERIOD * np.arange(8)
    assert power.window(refs) == pytest.approx((9e-9, 25e-9))
    assert power.window(refs, first=1, count=2) == pytest.approx((5e-9, 13e-9))
    with pytest.raises(measure.MeasurementError):
        power.window(refs[:6])


def test_ring_frequency_inside_the_window_only():
    rises = np.concatenate((np.arange(0, 9e-9, 1 / 5e9), 9e-9 + np.arange(0, 16e-9, 1 / RING_HZ)))
    assert power.ring_frequency(rises, 9e-9, 25e-9) == pytest.approx(RING_HZ, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        power.ring_frequency(rises, 30e-9, 31e-9)


def test_raw_file_gives_the_known_shares(tmp_path):
    write_raw(tmp_path / "power.raw", run_waves())
    shares, _, frequency = power.read_run(tmp_path / "power.raw", VDD)
    assert shares["dco"] == pytest.approx(expected_mw(SCALES["dco"]), rel=1e-3)
    assert sum(shares.values()) == pytest.approx(expected_mw(sum(SCALES.values())), rel=1e-3)
    assert frequency == pytest.approx(RING_HZ, rel=1e-5)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        power.read_run(tmp_path / "power.raw", VDD)


def test_garbled_raw_file_fails(tmp_path):
    write_raw(tmp_path / "power.raw", run_waves())
    data = (tmp_path / "power.raw").read_bytes()
    (tmp_path / "power.raw").write_bytes(data[:-1000])
    with pytest.raises(measure.MeasurementError):
        power.read_run(tmp_path / "power.raw", VDD)


def test_raw_file_without_a_supply_fails(tmp_path):
    waves = run_waves()
    del waves[power.supply("outbuf")]
    write_raw(tmp_path / "power.raw", waves)
    with pytest.raises(measure.MeasurementError, match="vsup_outbuf"):
        power.read_run(tmp_path / "power.raw", VDD)


def test_run_too_short_for_the_window_fails():
    with pytest.raises(measure.MeasurementError):
        power.run_power(run_waves(stop=20e-9), VDD)


def test_current_that_is_not_finite_fails():
    time = np.linspace(0, 4e-9, 11)
    current = np.full(11, -1e-3)
    current[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        power.mean_current(time, current, 0, 4e-9)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_other_corners_run_nothing(corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert power.main() == 0
    assert capsys.readouterr() == ("", "")


def analog_run(frequency=RING_HZ):
    shares = {block: expected_mw(scale) for block, scale in SCALES.items()}
    return {"shares": shares, "window": (9e-9, 25e-9), "frequency": frequency, "band": 8, "fine_preset": 109,
            "cpu_s": 1.0}


def logic_parts(total):
    """What vinsco.flow.logic_power_mw returns, with a known total."""
    return {"internal_mw": total / 2, "switching_mw": total / 2, "leakage_mw": 0.0, "total_mw": total}


def run_main(monkeypatch, logic, frequency=RING_HZ):
    """main at tt with its analog run and the logic flow replaced by known answers."""
    flow = types.ModuleType("vinsco.flow")
    flow.logic_power_mw = logic
    monkeypatch.setitem(sys.modules, "vinsco.flow", flow)
    monkeypatch.setattr(vinsco, "flow", flow, raising=False)
    monkeypatch.setattr(power, "analog", lambda where: analog_run(frequency))
    monkeypatch.setattr(power.spice, "folder", lambda name: Path("unused"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return power.main()


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_total_adds_the_logic(monkeypatch, capsys):
    assert run_main(monkeypatch, lambda folder: logic_parts(1.5)) == 0
    out, err = capsys.readouterr()
    assert "no clock tree and no wire parasitics" in err
    figures = printed(out)
    assert figures["total_mw"] == pytest.approx(expected_mw(sum(SCALES.values())) + 1.5, rel=1e-5)
    assert figures["logic_mw"] == 1.5
    assert figures["tdc_mw"] == pytest.approx(expected_mw(SCALES["tdc"]), rel=1e-5)
    assert figures["f_ghz"] == pytest.approx(6.0)


def test_failed_logic_run_fails_with_no_figure(monkeypatch, capsys):
    def broken(folder):
        raise RuntimeError("the synth step left no 1_2_yosys.v")

    assert run_main(monkeypatch, broken) == 1
    assert capsys.readouterr().out == ""
    assert run_main(monkeypatch, lambda folder: {"internal_mw": 1.5}) == 1
    assert capsys.readouterr().out == ""
    assert run_main(monkeypatch, lambda folder: logic_parts(0.0)) == 1
    assert run_main(monkeypatch, lambda folder: logic_parts(float("nan"))) == 1


@pytest.mark.parametrize("frequency, code", [(6.02e9, 0), (5.98e9, 0), (6.04e9, 1), (5.96e9, 1), (float("nan"), 1)])
def test_ring_off_frequency_fails(monkeypatch, frequency, code):
    assert run_main(monkeypatch, lambda folder: logic_parts(1.5), frequency) == code
