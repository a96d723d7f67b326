import math

import numpy as np
import pytest

from vinsco import measure, ring_noise

PERIOD = 166e-12
LEVEL = 0.35


def three_phase(shifts, kicks, stop, step=0.25e-12):
    """Sine waves of the three nodes whose phase jumps by shifts[k] at kicks[k]."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * time / PERIOD
    for when, shift in zip(kicks, shifts):
        phase = phase + shift * (time >= when)
    waves = [LEVEL + 0.3 * np.sin(phase - 2 * math.pi * node / 3) for node in range(3)]
    return time, waves


def kick_times(phases, first=20 * PERIOD):
    return [first + (index * ring_noise.SPACING + phase / (2 * math.pi)) * PERIOD
            for index, phase in enumerate(phases)]


def test_phase_shifts_known_answer():
    phases = [0.3, 1.9, 3.5, 5.1, 6.0]
    shifts = [0.02, -0.015, 0.03, 0.0, -0.01]
    kicks = kick_times(phases)
    time, waves = three_phase(shifts, kicks, kicks[-1] + 6 * PERIOD)
    found = ring_noise.phase_shifts(time, waves, LEVEL, kicks, PERIOD)
    # each kick lands after the earlier shifts have moved the crossings, so its phase moves with them
    expected = (np.array(phases) + np.cumsum([0.0] + shifts[:-1])) % (2 * math.pi)
    assert [phase for phase, _ in found] == pytest.approx(expected, abs=2e-3)
    assert [shift for _, shift in found] == pytest.approx(shifts, abs=2e-4)


def test_phase_shift_sign_follows_earlier_crossings():
    # a positive shift brings the crossings earlier
    kicks = kick_times([1.0])
    time, waves = three_phase([0.05], kicks, kicks[-1] + 6 * PERIOD)
    rises = measure.crossings(time, waves[0], LEVEL, "rise")
    late = rises[rises > kicks[0] + PERIOD]
    assert (late[0] - kicks[0]) % PERIOD < PERIOD - 0.05 / (2 * math.pi) * PERIOD + 1e-13
    (phase, shift), = ring_noise.phase_shifts(time, waves, LEVEL, kicks, PERIOD)
    assert shift == pytest.approx(0.05, abs=2e-4)


def test_phase_shifts_reject_short_run():
    kicks = kick_times([0.5, 2.0])
    time, waves = three_phase([0.01, 0.01], kicks, kicks[-1] + 0.5 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        ring_noise.phase_shifts(time, waves, LEVEL, kicks, PERIOD)


def test_phase_shifts_reject_crowded_kicks():
    kicks = [20 * PERIOD, 21 * PERIOD]
    time, waves = three_phase([0.01, 0.01], kicks, 30 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        ring_noise.phase_shifts(time, waves, LEVEL, kicks, PERIOD)


def test_phase_shifts_reject_flat_node():
    kicks = kick_times([0.5, 2.0])
    time, waves = three_phase([0.01, 0.01], kicks, kicks[-1] + 6 * PERIOD)
    waves[1] = np.full_like(time, 0.7)
    with pytest.raises(measure.MeasurementError):
        ring_noise.phase_shifts(time, waves, LEVEL, kicks, PERIOD)


def test_white_source_known_answer():
    # Hajimiri and Lee: L = gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2), and S_phi = 2 L
    grid = 2 * math.pi * np.arange(ring_noise.GRID) / ring_noise.GRID
    charge, density = 1e-13, 4e-23
    frequencies = np.array([1e6, 1e7])
    white, flicker = ring_noise.source_spectra(grid, np.cos(grid) / charge, np.full(grid.size, density),
                                               np.zeros((grid.size, 2)), frequencies)
    ssb = 0.5 * density / (2 * charge ** 2 * (2 * math.pi * frequencies) ** 2)
    assert white == pytest.approx(2 * ssb, rel=1e-9)
    assert ring_noise.ssb_dbc(white) == pytest.approx(10 * np.log10(ssb), abs=1e-9)
    assert flicker == pytest.approx([0.0, 0.0])


def test_flicker_source_goes_through_mean():
    grid = 2 * math.pi * np.arange(ring_noise.GRID) / ring_noise.GRID
    charge, coefficient = 1e-13, 1e-17
    frequencies = np.array([1e5, 1e6])
    flicker_density = np.tile(coefficient / frequencies, (grid.size, 1))
    white, flicker = ring_noise.source_spectra(grid, (0.25 + np.cos(grid)) / charge, np.zeros(grid.size),
                                               flicker_density, frequencies)
    expected = 0.25 ** 2 * coefficient / frequencies / (charge ** 2 * (2 * math.pi * frequencies) ** 2)
    assert flicker == pytest.approx(expected, rel=1e-9)
    assert white == pytest.approx([0.0, 0.0])


def test_ssb_of_known_phase_noise():
    assert ring_noise.ssb_dbc(2e-9) == pytest.approx(-90.0)


def bias_noise(white, devices=("xdco.nn2",), node="n2", frequencies=(1e6,)):
    """Noise of the bias points: white density only from the devices into node, none elsewhere."""
    zero = np.zeros(len(frequencies))
    return {name: [{device: (white if name == node else 0.0, zero) for device in devices}
                   for _ in range(ring_noise.BIAS_POINTS)] for name in ring_noise.NODES}


def test_combine_groups_a_ring_device():
    bias = 2 * math.pi * np.arange(ring_noise.BIAS_POINTS) / ring_noise.BIAS_POINTS
    kicks = 2 * math.pi * (np.arange(64) + 0.5) / 64
    charge, density = 1e-13, 4e-23
    shifts = {node: np.cos(kicks) / charge for node in ring_noise.NODES}
    phases = {node: kicks for node in ring_noise.NODES}
    spectra = ring_noise.combine(bias, phases, shifts, bias_noise(density), np.array([1e6]))
    expected = 0.5 * density / (charge ** 2 * (2 * math.pi * 1e6) ** 2)
    assert spectra["ring thermal"] == pytest.approx([expected], rel=2e-3)
    assert spectra["band switches"] == pytest.approx([0.0])
    spectra = ring_noise.combine(bias, phases, shifts, bias_noise(density, ("xdco.xband_n2.ns3",)),
                                 np.array([1e6]))
    assert spectra["band switches"] == pytest.approx([expected], rel=2e-3)
    assert spectra["ring thermal"] == pytest.approx([0.0])


def test_combine_rejects_unknown_device():
    bias = 2 * math.pi * np.arange(ring_noise.BIAS_POINTS) / ring_noise.BIAS_POINTS
    kicks = 2 * math.pi * np.arange(15) / 15
    shifts = {node: np.ones(15) for node in ring_noise.NODES}
    phases = {node: kicks for node in ring_noise.NODES}
    with pytest.raises(measure.MeasurementError):
        ring_noise.combine(bias, phases, shifts, bias_noise(1e-23, ("xdco.nq9",)), np.array([1e6]))
    with pytest.raises(measure.MeasurementError):
        ring_noise.combine(bias, phases, shifts, bias_noise(1e-23, ("xother.nn2",)), np.array([1e6]))


def test_combine_rejects_missing_bias_point():
    bias = 2 * math.pi * np.arange(ring_noise.BIAS_POINTS) / ring_noise.BIAS_POINTS
    kicks = 2 * math.pi * np.arange(15) / 15
    shifts = {node: np.ones(15) for node in ring_noise.NODES}
    phases = {node: kicks for node in ring_noise.NODES}
    noise = bias_noise(1e-23)
    noise["n3"].pop()
    with pytest.raises(measure.MeasurementError):
        ring_noise.combine(bias, phases, shifts, noise, np.array([1e6]))


def write_noise_raw(path, names, frequency, columns):
    header = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    data = np.column_stack([frequency] + columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_device_noise_known_answer(tmp_path):
    frequency = np.logspace(4, 10, 61)
    white, coefficient = 3e-23, 2e-17
    path = tmp_path / "noise.raw"
    write_noise_raw(path, ["frequency", "onoise_spectrum", "onoise_n.xdco.nn2", "onoise_n.xdco.nn2_1overf",
                           "onoise_n.xdco.nn2_id"],
                    frequency, [white + coefficient / frequency, white + coefficient / frequency,
                                coefficient / frequency, np.full(61, white)])
    sweep, found = ring_noise.device_noise(path, 6e9)
    assert list(found) == ["xdco.nn2"]
    assert found["xdco.nn2"][0] == pytest.approx(white, rel=1e-9)
    assert found["xdco.nn2"][1] == pytest.approx(coefficient / frequency)


def test_device_noise_rejects_garbled_input(tmp_path):
    frequency = np.logspace(4, 10, 61)
    path = tmp_path / "noise.raw"
    write_noise_raw(path, ["frequency", "onoise_n.xdco.nn2"], frequency, [np.full(61, 1e-23)])
    with pytest.raises(measure.MeasurementError):
        ring_noise.device_noise(path, 6e9)
    with pytest.raises(measure.MeasurementError):
        ring_noise.device_noise(tmp_path / "missing.raw", 6e9)
    path.write_bytes(b"not a raw file")
    with pytest.raises(measure.MeasurementError):
        ring_noise.device_noise(path, 6e9)
    write_noise_raw(path, ["frequency", "onoise_n.xdco.nn2", "onoise_n.xdco.nn2_1overf"], frequency,
                    [np.full(61, 1e-23), np.zeros(61)])
    with pytest.raises(measure.MeasurementError):
        ring_noise.device_noise(path, 2e10)


def test_isf_figures_known_answer():
    phases = 2 * math.pi * (np.arange(64) + 0.5) / 64
    rms, dc = ring_noise.isf_figures(phases, 0.2 + np.cos(phases))
    assert dc == pytest.approx(0.2, abs=1e-3)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=2e-3)


def test_bad_codes_and_frequencies_fail(tmp_path):
    with pytest.raises(ValueError):
        ring_noise.ring_spectra(tmp_path, 32, 0, np.array([1e6]))
    with pytest.raises(ValueError):
        ring_noise.ring_spectra(tmp_path, 8, 1.5, np.array([1e6]))
    for frequencies in ([], [-1e6], [[1e6]], [np.nan], [2e10]):
        with pytest.raises(ValueError):
            ring_noise.check_frequencies(np.array(frequencies, float))


def test_periodic_sample_needs_three_phases():
    with pytest.raises(measure.MeasurementError):
        ring_noise.sample_periodic([0.0, 1.0], [1.0, 2.0], np.array([0.5]))


def test_kick_source_carries_its_charge():
    line = ring_noise.kick_source("n2", [(1e-9, 1e-15), (2e-9, 3e-15)])
    assert line.startswith("Ikick_n2 0 xdco.n2 pwl(")
    values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) >= 0)
    first = values[:, 0] < 1.5e-9
    assert np.trapezoid(values[first, 1], values[first, 0]) == pytest.approx(1e-15, rel=1e-6)
    assert np.trapezoid(values[~first, 1], values[~first, 0]) == pytest.approx(3e-15, rel=1e-6)
    # centred on the kick time
    assert np.average(values[first, 0], weights=values[first, 1]) == pytest.approx(1e-9, abs=1e-15)


def test_phase_shifts_reject_nodes_that_disagree():
    kicks = kick_times([0.5, 2.0])
    time, waves = three_phase([0.01, 0.01], kicks, kicks[-1] + 6 * PERIOD)
    _, moved = three_phase([0.05, 0.01], kicks, kicks[-1] + 6 * PERIOD)
    waves[2] = moved[2]
    with pytest.raises(measure.MeasurementError):
        ring_noise.phase_shifts(time, waves, LEVEL, kicks, PERIOD)
