"""Free-running ring phase noise from its impulse sensitivity and device noise at its cycle's bias points.

The spectra are an estimate: ngspice has no periodic noise analysis, so the impulse sensitivity comes from
charge kicks in a transient and each device's noise from .noise at frozen bias points of the cycle.
"""

import argparse
import math
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vinsco import dco, measure, spice

NODES = ("n1", "n2", "n3")
KICKS_DECK = spice.ROOT / "benches" / "ring_kicks.sp"
BIAS_DECK = spice.ROOT / "benches" / "ring_bias.sp"
BOLTZMANN = 1.380649e-23

FREE_STOP = 5e-9
FREE_STEP = 1e-12
EN_START = 40e-12
EN_EDGE = 20e-12
STEPS = 200
BIAS_POINTS = 16
KICK_PHASES = 15
KICK_SHARE = 0.01
KICK_RAMP = 0.5e-12
KICK_FLAT = 1e-12
SPACING = 4
SETTLE = 1.5
START = 16
GRID = 256
NOISE_STOP = 1e10
NOISE_POINTS = 5
DC_SHARE = 0.01
DC_PERIODS = 10
DC_SETTLE = 3

# repeats at twice the charge, as (node, kick phase index)
LINEARITY = (("n2", 2), ("n2", 6), ("n2", 10), ("n2", 13))

GROUPS = (("band switches", "xband_"), ("fine varactors", "xfine"), ("enable devices", ("np1en", "nn1en")),
          ("output buffer", ("npa", "nna", "npo", "nno", "npb", "nnb", "npob", "nnob")),
          ("ring", ("np1", "nn1", "np2", "nn2", "np3", "nn3")))
SOURCES = ("ring thermal", "ring flicker", "band switches", "fine varactors", "enable devices", "output buffer")


@dataclass
class RingNoise:
    f0_hz: float
    frequencies: np.ndarray
    sources: dict
    q_max: dict = field(default_factory=dict)
    isf: dict = field(default_factory=dict)
    isf_rms: dict = field(default_factory=dict)
    isf_dc: dict = field(default_factory=dict)
    isf_dc_check: dict = field(default_factory=dict)
    linearity: list = field(default_factory=list)
    bias: dict = field(default_factory=dict)
    thermal_check: dict = field(default_factory=dict)
    costs: dict = field(default_factory=dict)

    @property
    def total(self):
        return sum(self.sources.values())


def check_frequencies(frequencies):
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError("frequencies must be a one-dimensional array of offsets")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0) or frequencies.max() >= NOISE_STOP:
        raise ValueError(f"offset frequencies must be positive, finite and under {NOISE_STOP:g} Hz")
    return frequencies


def deck_text(path, band, fine, vdd, **fields):
    codes = [f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0.0:g}" for bit in range(5)]
    codes += [f"Vfine{unit} fine{unit} 0 {vdd if unit < fine else 0.0:g}" for unit in range(dco.FINES)]
    fine_ports = "\n".join("+ " + " ".join(f"fine{16 * row + unit}" for unit in range(16)) for row in range(16))
    return path.read_text().format(codes="\n".join(codes), fine_ports=fine_ports, **fields)


def timed(costs, name, call):
    """Run call(), adding its wall and ngspice CPU seconds to costs[name]."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = call()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    costs[name] = {"wall_s": time.monotonic() - start,
                   "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}
    return result


# transient with kicks

def kick_source(node, kicks):
    """Current source pushing each (time, charge) kick into a ring node as a 2 ps trapezoid."""
    pairs = [(0.0, 0.0)]
    for when, charge in sorted(kicks):
        level = charge / (KICK_RAMP + KICK_FLAT)
        start = when - KICK_FLAT / 2 - KICK_RAMP
        pairs += [(start, 0.0), (start + KICK_RAMP, level), (start + KICK_RAMP + KICK_FLAT, level),
                  (start + 2 * KICK_RAMP + KICK_FLAT, 0.0)]
    return f"Ikick_{node} 0 xdco.{node} pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in pairs) + ")"


def steady_source(node, start, stop, current):
    """Current source pushing a steady current into a ring node from start to stop."""
    pairs = [(0.0, 0.0), (start, 0.0), (start + 5e-12, current), (stop, current), (stop + 5e-12, 0.0)]
    return f"Isteady_{node} 0 xdco.{node} pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in pairs) + ")"


def transient(where, name, band, fine, corner, step, stop, kicks=(), steady=()):
    """Node waveforms [time, v(n1), v(n2), v(n3)] of one free run.

    kicks holds (node, time, charge) and steady (node, start, stop, current).
    """
    sources = [kick_source(node, [(when, charge) for other, when, charge in kicks if other == node])
               for node in NODES if any(other == node for other, _, _ in kicks)]
    sources = "\n".join(sources + [steady_source(*entry) for entry in steady])
    body = deck_text(KICKS_DECK, band, fine, corner.vdd, kicks=sources, en_start=f"{EN_START:g}",
                     en_end=f"{EN_START + EN_EDGE:g}", step=f"{step:.6g}", stop=f"{stop:.6g}", table=f"{name}.txt")
    spice.run(body, where, name, title="ring free run with charge kicks", stop=stop)
    return measure.read_table(Path(where) / f"{name}.txt", 3)


def edges(time, waves, level):
    """{(node, edge): crossing times} of the ring nodes."""
    return {(node, edge): measure.crossings(time, wave, level, edge)
            for node, wave in zip(NODES, waves) for edge in ("rise", "fall")}


def steady_period(time, waves, level, start, until=math.inf):
    """Mean period and the n1 rising crossings from start to until; fails on fewer than four periods."""
    found = edges(time, waves, level)
    periods = []
    for crossings in found.values():
        inside = crossings[(crossings >= start) & (crossings <= until)]
        if inside.size < 5:
            raise measure.MeasurementError(f"{inside.size} crossings of a ring node after {start:g} s, "
                                           f"fewer than 5")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    period = float(np.mean(periods))
    if max(periods) - min(periods) > 1e-3 * period:
        raise measure.MeasurementError("the ring nodes do not share one period")
    rises = found[("n1", "rise")]
    return period, rises[(rises >= start) & (rises <= until)]


def phase_shifts(time, waves, level, kicks, period, settle=SETTLE):
    """(phase, shift) of each kick in radians, in the order of the kick times.

    The phase is the kick's place in the cycle after the last rising crossing of n1. The shift is the
    change of the crossings' mean offset from a grid of period, between the stretch before the kick and
    the one after it, so a positive shift means earlier crossings. Every stretch starts settle periods after
    a kick and ends at the next kick, and must hold every node's rising and falling crossings.
    """
    times = np.sort(np.asarray(kicks, float))
    if times.size == 0:
        raise measure.MeasurementError("no kicks")
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasurementError("the period must be positive")
    if np.any(np.diff(times) < settle * period + period):
        raise measure.MeasurementError("kicks are closer than the settling stretch and one period")
    found = edges(time, waves, level)
    rises = found[("n1", "rise")]
    bounds = [times[0] - (SPACING - settle) * period] + list(times + settle * period)
    ends = list(times) + [min(time[-1], times[-1] + SPACING * period)]
    offsets = []
    for begin, end in zip(bounds, ends):
        means = []
        for key, crossings in found.items():
            inside = crossings[(crossings >= begin) & (crossings < end)]
            if inside.size == 0:
                raise measure.MeasurementError(f"no {key[1]} crossing of {key[0]} between {begin:g} and {end:g} s")
            anchor = crossings[0]
            cycles = np.round((inside - anchor) / period)
            means.append(np.mean(inside - anchor - cycles * period))
        offsets.append(np.array(means))
    result = []
    for index, when in enumerate(times):
        before = rises[rises < when - KICK_FLAT / 2 - KICK_RAMP]
        if before.size == 0:
            raise measure.MeasurementError(f"no rising crossing of n1 before the kick at {when:g} s")
        phase = 2 * math.pi * ((when - before[-1]) / period % 1.0)
        moved = offsets[index + 1] - offsets[index]
        # every node's edges must move alike, or the stretch had not settled
        if np.ptp(moved) > 1e-3 * period:
            raise measure.MeasurementError(f"crossings disagree on the shift of the kick at {when:g} s")
        result.append((phase, -2 * math.pi * float(np.mean(moved)) / period))
    return result


def sample_periodic(phases, values, grid):
    """Values at grid phases by linear interpolation over one period."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 3 or phases.shape != values.shape[:1]:
        raise measure.MeasurementError("a periodic sample needs three or more phases with one value each")
    order = np.argsort(phases % (2 * math.pi))
    return np.interp(grid, (phases % (2 * math.pi))[order], values[order], period=2 * math.pi)


# bias points

def bias_points(time, waves, period, rises, count=BIAS_POINTS):
    """(phases, volts[count, 3]) at count phases of the last full cycle, phase 0 at a rising crossing of n1."""
    if rises.size < 2:
        raise measure.MeasurementError("no full cycle for the bias points")
    start = rises[-2]
    phases = 2 * math.pi * np.arange(count) / count
    instants = start + phases / (2 * math.pi) * period
    volts = np.array([np.interp(instants, time, wave) for wave in waves]).T
    return phases, volts


def bias_script(volts, low, vdd):
    lines = []
    for index, point in enumerate(volts):
        lines += [f"alter vforce{node + 1} dc = {value:.6f}" for node, value in enumerate(point)]
        for node in range(len(NODES)):
            lines += [f"noise v(sense{node + 1}) vforce1 dec {NOISE_POINTS} {low:g} {NOISE_STOP:g} 1",
                      "setplot previous", f"write noise_{index}_{NODES[node]}.raw", "destroy all"]
        for node in range(len(NODES)):
            lines += [f"alter @vforce{other + 1}[acmag] = {1 if other == node else 0}" for other in range(len(NODES))]
            lines += ["ac lin 1 1e9 1e9",
                      f"let cap_{index}_{node + 1} = -imag(vsense{node + 1}#branch) / (2 * pi * 1e9)",
                      f"print cap_{index}_{node + 1}", "destroy all"]
        lines += [f"alter @vforce{other + 1}[acmag] = {1 if other == 0 else 0}" for other in range(len(NODES))]

    # stage 2 pull-down in saturation at mid supply, for its white noise against 4kT gm
    lines += [f"alter vforce{node + 1} dc = {vdd / 2:.6f}" for node in range(len(NODES))]
    lines += ["op", "let gm_check = @n.xdco.nn2[gm]", "let gds_check = @n.xdco.nn2[gds]",
              "print gm_check gds_check",
              f"noise v(sense2) vforce1 dec {NOISE_POINTS} {low:g} {NOISE_STOP:g} 1",
              "setplot previous", "write noise_check.raw", "destroy all"]
    return "\n".join(lines)


def device_group(name):
    """Source name of a device in the dco, from its instance path below xdco."""
    path = name.lower().split(".")
    if len(path) < 2 or path[0] != "xdco":
        raise measure.MeasurementError(f"device {name} is not in the dco")
    for group, match in GROUPS:
        if isinstance(match, str):
            if len(path) == 3 and path[1].startswith(match):
                return group
        elif len(path) == 2 and path[1] in match:
            return group
    raise measure.MeasurementError(f"device {name} belongs to no noise source")


def device_noise(path, f0):
    """{device: (white density at f0, flicker densities)} and the frequencies of one .noise raw file.

    Densities are A^2/Hz through the 1 ohm sense. A device's white part is its total less its 1/f part.
    """
    table = measure.read_raw(path, "frequency")
    frequency = table.get("frequency")
    if frequency is None or frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{path} has no rising frequency sweep")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise measure.MeasurementError(f"{path} does not reach the carrier at {f0:g} Hz")
    found = {}
    for name, values in table.items():
        if not name.startswith("onoise_n.") or name.endswith("_1overf"):
            continue
        device = name[len("onoise_n."):]
        if "_" in device.split(".")[-1]:
            continue
        flicker = table.get(f"{name}_1overf")
        if flicker is None:
            raise measure.MeasurementError(f"{path} has no 1/f part for {device}")
        white = np.interp(math.log(f0), np.log(frequency), values - flicker)
        found[device] = (max(float(white), 0.0), flicker)
    if not found:
        raise measure.MeasurementError(f"{path} holds no device noise")
    return frequency, found


# combination

def source_spectra(grid, sensitivity, white, flicker, frequencies):
    """One-sided S_phi (rad^2/Hz) at frequencies from one noise current into one node.

    sensitivity is the phase shift per injected charge (rad/C) on the phase grid, white the white density
    (A^2/Hz) on the grid and flicker the 1/f densities [grid, frequencies]. White noise goes through the rms
    of the effective sensitivity and 1/f noise through its mean, as in the cyclostationary form of Hajimiri and Lee.
    """
    frequencies = check_frequencies(frequencies)
    sensitivity = np.asarray(sensitivity, float)
    white = np.asarray(white, float)
    flicker = np.asarray(flicker, float).reshape(sensitivity.size, frequencies.size)
    if sensitivity.shape != white.shape or sensitivity.size != np.asarray(grid).size:
        raise ValueError("sensitivity and white density need one value a grid phase")
    if np.any(white < 0) or np.any(flicker < 0) or not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("noise densities must be finite and not negative")
    omega = 2 * math.pi * frequencies
    white_part = np.mean(sensitivity ** 2 * white) / omega ** 2
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2 / omega ** 2
    return white_part, flicker_part


def combine(bias_phases, isf_phases, shifts, noise, frequencies):
    """{source: S_phi} from each node's kicks and the device noise at each bias point.

    shifts holds {node: phase shift per charge (rad/C)} at {node: isf_phases}; noise holds
    {node: [bias point][device] = (white, flicker densities at frequencies)}. A device's shares on the
    three nodes add as if uncorrelated.
    """
    frequencies = check_frequencies(frequencies)
    grid = 2 * math.pi * np.arange(GRID) / GRID
    spectra = {name: np.zeros(frequencies.size) for name in SOURCES}
    # linear interpolation over phase as a matrix, so that every frequency goes in one product
    weights = np.array([sample_periodic(bias_phases, unit, grid) for unit in np.eye(len(bias_phases))]).T
    for node in NODES:
        points = noise[node]
        if len(points) != len(bias_phases):
            raise measure.MeasurementError(f"{node} has {len(points)} bias points, not {len(bias_phases)}")
        devices = set(points[0])
        if any(set(point) != devices for point in points):
            raise measure.MeasurementError(f"the bias points of {node} list different devices")
        sensitivity = sample_periodic(isf_phases[node], shifts[node], grid)
        for device in sorted(devices):
            group = device_group(device)
            white = weights @ np.array([point[device][0] for point in points])
            flicker = weights @ np.array([point[device][1] for point in points]).reshape(len(points), -1)
            white_part, flicker_part = source_spectra(grid, sensitivity, white, flicker, frequencies)
            if group == "ring":
                spectra["ring thermal"] += white_part
                spectra["ring flicker"] += flicker_part
            else:
                spectra[group] += white_part + flicker_part
    return spectra


def isf_figures(phases, values):
    """(rms, dc) of an impulse sensitivity sampled at phases, over one period by linear interpolation."""
    grid = 2 * math.pi * np.arange(GRID) / GRID
    sampled = sample_periodic(phases, values, grid)
    return float(np.sqrt(np.mean(sampled ** 2))), float(np.mean(sampled))


def ssb_dbc(sphi):
    """L in dBc/Hz of a one-sided S_phi in rad^2/Hz."""
    return 10 * np.log10(np.asarray(sphi, float) / 2)


# the whole estimate

def ring_spectra(where, band, fine, frequencies):
    """RingNoise of the free-running ring at band and fine code, at this corner, with spectra at frequencies."""
    dco.check_point(band, fine)
    frequencies = check_frequencies(frequencies)
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    corner = spice.corner()
    level = corner.vdd / 2
    costs = {}

    # free run
    time_axis, *waves = timed(costs, "free", lambda: transient(where, "free", band, fine, corner, FREE_STEP,
                                                               FREE_STOP))
    period, rises = steady_period(time_axis, waves, level, FREE_STOP / 2)
    swing = {node: float(np.ptp(wave[time_axis >= FREE_STOP / 2])) for node, wave in zip(NODES, waves)}

    # bias points
    bias_phases, volts = bias_points(time_axis, waves, period, rises)
    low = min(1e4, 10 ** math.floor(math.log10(frequencies.min())))
    body = deck_text(BIAS_DECK, band, fine, corner.vdd, points=bias_script(volts, low, corner.vdd))
    printed = timed(costs, "bias", lambda: spice.run(body, where, "bias", title="ring device noise at bias points"))
    noise = {node: [] for node in NODES}
    flicker_grid = None
    for index in range(BIAS_POINTS):
        for node in NODES:
            raw = where / f"noise_{index}_{node}.raw"
            sweep, found = device_noise(raw, 1 / period)
            raw.unlink()
            flicker_grid = sweep
            noise[node].append({device: (white, np.exp(np.interp(np.log(frequencies), np.log(sweep),
                                                                  np.log(np.maximum(flicker, 1e-300)))))
                                for device, (white, flicker) in found.items()})
    capacitance = {}
    for number, node in enumerate(NODES, 1):
        values = [printed.get(f"cap_{index}_{number}", [math.nan])[-1] for index in range(BIAS_POINTS)]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise measure.MeasurementError(f"no positive capacitance of {node} at every bias point")
        capacitance[node] = float(np.mean(values))
    q_max = {node: capacitance[node] * swing[node] for node in NODES}

    # white noise of the stage 2 pull-down against 4kT gm
    _, check = device_noise(where / "noise_check.raw", 1 / period)
    (where / "noise_check.raw").unlink()
    gm = printed.get("gm_check", [math.nan])[-1]
    if not (np.isfinite(gm) and gm > 0):
        raise measure.MeasurementError("the bias deck printed no gm for the white-noise check")
    thermal = 4 * BOLTZMANN * (corner.temp + 273.15) * gm
    thermal_check = {"gm_s": gm, "gds_s": printed.get("gds_check", [math.nan])[-1],
             "white_a2_hz": check["xdco.nn2"][0], "four_kt_gm": thermal, "gamma": check["xdco.nn2"][0] / thermal}

    # kicks
    step = period / STEPS
    first = rises[0] + math.ceil((FREE_STOP / 2 + START * period - rises[0]) / period) * period
    kicks, planned = [], []
    for index in range(KICK_PHASES * len(NODES)):
        node, slot = NODES[index % len(NODES)], index // len(NODES)
        planned.append((node, slot, 1.0))
    planned += [(node, slot, 2.0) for node, slot in LINEARITY]
    for index, (node, slot, scale) in enumerate(planned):
        phase = (slot + 0.5) / KICK_PHASES
        kicks.append((node, first + (index * SPACING + phase) * period, scale * KICK_SHARE * q_max[node]))
    # steady currents after the kicks, one node at a time, check the sensitivity's dc value
    begin = kicks[-1][1] + SPACING * period
    steady = [(node, begin + index * DC_PERIODS * period, begin + (index + 1) * DC_PERIODS * period,
               DC_SHARE * q_max[node] / period) for index, node in enumerate(NODES)]
    stop = steady[-1][2] + 2 * period
    time_axis, *waves = timed(costs, "kicks", lambda: transient(where, "kicks", band, fine, corner, step, stop,
                                                                kicks, steady))
    kicked_period, _ = steady_period(time_axis, waves, level, FREE_STOP / 2, first - period)
    if abs(kicked_period / period - 1) > 0.01:
        raise measure.MeasurementError("the kicked run's period is off the free run's by more than 1%")
    shifts = phase_shifts(time_axis, waves, level, [when for _, when, _ in kicks], kicked_period)
    dc_check = {}
    for node, start, end, current in steady:
        pushed, _ = steady_period(time_axis, waves, level, start + DC_SETTLE * period, end)
        dc_check[node] = 2 * math.pi * (1 / pushed - 1 / kicked_period) / current * q_max[node]

    isf_phases = {node: [] for node in NODES}
    isf_shift = {node: [] for node in NODES}
    repeats = []
    for (node, when, charge), (_, slot, scale), (phase, shift) in zip(kicks, planned, shifts):
        if scale == 1.0:
            isf_phases[node].append(phase)
            isf_shift[node].append(shift / charge)
        else:
            repeats.append((node, phase, shift / charge))
    linearity = []
    for node, phase, per_charge in repeats:
        small = sample_periodic(isf_phases[node], isf_shift[node], np.array([phase]))[0]
        linearity.append({"node": node, "phase": phase, "isf_double": per_charge * q_max[node],
                          "isf_single": small * q_max[node]})

    spectra = combine(bias_phases, isf_phases, isf_shift, noise, frequencies)
    isf = {node: (np.array(isf_phases[node]), np.array(isf_shift[node]) * q_max[node]) for node in NODES}
    figures = {node: isf_figures(*isf[node]) for node in NODES}
    return RingNoise(f0_hz=1 / period, frequencies=frequencies, sources=spectra, q_max=q_max, isf=isf,
                     isf_rms={node: figures[node][0] for node in NODES},
                     isf_dc={node: figures[node][1] for node in NODES}, isf_dc_check=dc_check,
                     linearity=linearity,
                     bias={"phases": bias_phases, "volts": volts, "capacitance": capacitance, "swing": swing,
                           "flicker_sweep": flicker_grid},
                     thermal_check=thermal_check, costs=costs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    args = parser.parse_args(argv)
    offsets = np.array([1e6, 1e7])
    found = ring_spectra(spice.folder("ring_noise"), args.band, args.fine, offsets)
    print(f"f0_ghz = {found.f0_hz / 1e9:.4f}")
    for node in NODES:
        print(f"capacitance_ff_{node} = {found.bias['capacitance'][node] * 1e15:.2f}")
        print(f"swing_v_{node} = {found.bias['swing'][node]:.4f}")
        print(f"q_max_fc_{node} = {found.q_max[node] * 1e15:.2f}")
        print(f"isf_rms_{node} = {found.isf_rms[node]:.4f}")
        print(f"isf_dc_{node} = {found.isf_dc[node]:.4f}")
        print(f"isf_dc_steady_{node} = {found.isf_dc_check[node]:.4f}")
    for index, entry in enumerate(found.linearity):
        print(f"linearity_{entry['node']}_{index}_phase = {entry['phase']:.3f}")
        print(f"linearity_{entry['node']}_{index}_isf_single = {entry['isf_single']:.4f}")
        print(f"linearity_{entry['node']}_{index}_isf_double = {entry['isf_double']:.4f}")
    print(f"gm_ms_nn2 = {found.thermal_check['gm_s'] * 1e3:.3f}")
    print(f"gds_ms_nn2 = {found.thermal_check['gds_s'] * 1e3:.3f}")
    print(f"white_a2_hz_nn2 = {found.thermal_check['white_a2_hz']:.4e}")
    print(f"four_kt_gm_a2_hz_nn2 = {found.thermal_check['four_kt_gm']:.4e}")
    print(f"gamma_nn2 = {found.thermal_check['gamma']:.3f}")
    for name, sphi in list(found.sources.items()) + [("total", found.total)]:
        label = name.replace(" ", "_")
        for offset, value in zip(offsets, ssb_dbc(sphi)):
            print(f"l_dbc_{label}_{offset / 1e6:g}mhz = {value:.2f}")
    for name, cost in found.costs.items():
        print(f"minutes_{name}_wall = {cost['wall_s'] / 60:.2f}")
        print(f"minutes_{name}_cpu = {cost['cpu_s'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"ring noise failed: {error}", file=sys.stderr)
        sys.exit(1)
