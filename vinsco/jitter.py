"""Jitter bench: random jitter of the locked loop at tt by source, an estimate from .noise and impulse sensitivity.

Every spectrum here is a one-sided S_phi in rad^2/Hz at the output carrier, so that L(f) = S_phi / 2.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from vinsco import fixed, measure, model, spice, tdc
# the settling run's fractional word, 5.925 GHz, because an integer word leaves no residue for a K error
from vinsco.loop import WORD

BAND_HZ = (10e3, 100e6)
POINTS_PER_DECADE = 200
RING_SOURCES = ("ring thermal", "ring flicker", "band switches", "fine varactors")
# the ring's part is run at the codes found here, so its free-running frequency must sit near the carrier
RING_TOLERANCE = 0.02
RESIDUE_CYCLES = 1 << 16
NOISE_DECK = spice.ROOT / "benches" / "tdc_noise.sp"
NOISE_SWEEP = (1e4, 1e12, 20)
# every point of the plane holds a comparator or a dummy, so an x tap carries one a row and a y tap one a column
X_COMPARATORS = tdc.Y_TAPS
Y_COMPARATORS = tdc.X_TAPS
# stage name, its output and input nodes, its source and the deck's bias field
STAGES = (("refrx", "ref", "refin", "vref", "ref_bias"),
          ("x chain", "x1", "xin", "vx", "x_bias"),
          ("y chain", "y1", "yin", "vy", "y_bias"))


# spectra and their integral

def checked_spectrum(frequencies, density):
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise ValueError("a spectrum needs equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise ValueError("a spectrum holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies of a spectrum must rise, each once")
    if frequencies[0] <= 0:
        raise ValueError("the frequencies of a spectrum must be positive")
    if np.any(density < 0):
        raise ValueError("a spectral density cannot be negative")
    return frequencies, density


def integrate(frequencies, density, band=BAND_HZ):
    """Integral of a density over the band, by trapezoids, with the band edges interpolated on the grid.

    The grid must cover the whole band."""
    frequencies, density = checked_spectrum(frequencies, density)
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is empty")
    if low < frequencies[0] or high > frequencies[-1]:
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the grid, {frequencies[0]:g} to "
                         f"{frequencies[-1]:g} Hz")
    inside = (frequencies > low) & (frequencies < high)
    points = np.concatenate([[low], frequencies[inside], [high]])
    values = np.interp(points, frequencies, density)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def rms_jitter(integral, carrier_hz):
    """Time jitter in seconds of an integrated phase noise in rad^2."""
    if not (np.isfinite(integral) and integral >= 0 and carrier_hz > 0):
        raise ValueError(f"no jitter from {integral!r} rad^2 at {carrier_hz!r} Hz")
    return float(np.sqrt(integral) / (2 * np.pi * carrier_hz))


def dbc(density):
    """L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(density, float) / 2)


def density_of_dbc(level):
    """One-sided S_phi of L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level, float) / 10)


def frequency_grid(extra=(), band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    """Log grid over the band, with the extra frequencies inside it added."""
    low, high = band
    decades = np.log10(high / low)
    grid = np.logspace(np.log10(low), np.log10(high), int(round(decades * per_decade)) + 1)
    extra = np.asarray(extra, float)
    grid = np.union1d(grid, extra[(extra > low) & (extra < high)])
    grid[0], grid[-1] = low, high
    return grid


# loop shaping

def high_pass(density, transfer):
    """A source at the ring: the loop corrects it below its bandwidth."""
    return np.asarray(density, float) * np.abs(1 - np.asarray(transfer)) ** 2


def low_pass(density, transfer):
    """A source at the phase detector: the loop follows it below its bandwidth."""
    return np.asarray(density, float) * np.abs(np.asarray(transfer)) ** 2


# source formulas

def sampled_time_noise(sigma_s, carrier_hz, frequencies, reference=model.REFERENCE_HZ):
    """White timing noise of sigma_s rms, one sample a reference cycle, as output phase."""
    if not (sigma_s >= 0 and carrier_hz > 0):
        raise ValueError(f"no timing noise of {sigma_s!r} s at {carrier_hz!r} Hz")
    level = (2 * np.pi * carrier_hz * sigma_s) ** 2 * 2 / reference
    return np.full(np.shape(frequencies), level)


def quantization_noise(step_s, carrier_hz, frequencies, reference=model.REFERENCE_HZ):
    """TDC quantization: a uniform error of one step, white at the reference rate."""
    if not step_s > 0:
        raise ValueError(f"a TDC step of {step_s!r} s")
    return sampled_time_noise(step_s / np.sqrt(12), carrier_hz, frequencies, reference)


def dither_noise(gain_g, frequencies, reference=model.REFERENCE_HZ):
    """Free-running phase noise of the fine code's first-order sigma-delta.

    Its error is first-differenced white noise of 1/12 code^2. Each code holds for one reference cycle and
    moves the ring by G periods a cycle, and the ring integrates the frequency, so at low offsets this is
    white phase noise of G^2/12 periods^2 a cycle."""
    if not gain_g > 0:
        raise ValueError(f"a fine-code gain G of {gain_g!r}")
    frequencies = np.asarray(frequencies, float)
    if np.any(frequencies <= 0):
        raise ValueError("the dither's density needs positive frequencies")
    period = 1 / reference
    frequency_error = (gain_g * reference) ** 2 * 2 * period / 12 * 4 * np.sin(np.pi * frequencies * period) ** 2 \
        * np.sinc(frequencies * period) ** 2
    return frequency_error / frequencies ** 2


def residue_pattern(word, cycles=RESIDUE_CYCLES, dither=True):
    """Residue r of each reference cycle, in DCO periods, from the logic's accumulator with its LSB dither,
    which the logic turns off at a whole word."""
    fcw = int(round(word * (1 << fixed.FRAC_BITS)))
    fraction = fcw & ((1 << fixed.FRAC_BITS) - 1)
    acc, lfsr = 0, fixed.LFSR_SEED
    pattern = np.empty(cycles)
    for index in range(cycles):
        pattern[index] = fixed.residue(acc) / (1 << fixed.FRAC_BITS)
        acc = (acc + fraction + fixed.dither_bit(lfsr, dither, fraction)) & ((1 << fixed.FRAC_BITS) - 1)
        lfsr = fixed.lfsr_next(lfsr)
    return pattern


def residue_noise(k_mismatch, pattern, reference=model.REFERENCE_HZ):
    """(frequencies, S_phi) of the residue that a K mismatch leaves at the phase detector.

    The logic cancels K_logic r of the TDC code where the fb edge moved K_true r, so k_mismatch r periods
    stay in the phase error, k_mismatch being K_true / K_logic - 1. The pattern is mostly periodic, so
    its tones are spread over a few bins of one Hann-windowed periodogram, whose sum keeps their power."""
    from scipy.signal import welch

    pattern = np.asarray(pattern, float)
    if pattern.ndim != 1 or pattern.size < 1024 or not np.all(np.isfinite(pattern)):
        raise ValueError("a residue pattern needs 1024 finite cycles or more")
    if not np.isfinite(k_mismatch):
        raise ValueError(f"a K mismatch of {k_mismatch!r}")
    phase = 2 * np.pi * k_mismatch * (pattern - pattern.mean())
    frequencies, density = welch(phase, fs=reference, window="hann", nperseg=pattern.size, detrend="constant",
                                 scaling="density")
    return frequencies[1:], density[1:]


def on_grid(frequencies, density, grid):
    """A density given on its own grid, linearly interpolated onto another."""
    frequencies, density = checked_spectrum(frequencies, density)
    grid = np.asarray(grid, float)
    if grid[0] < frequencies[0] or grid[-1] > frequencies[-1]:
        raise ValueError("the new grid runs outside the density's own")
    return np.interp(grid, frequencies, density)


# refrx and TDC thermal noise

def input_noise(frequencies, output_density, input_density, edge_gain):
    """rms input noise voltage that moves a stage's edge, from .noise at its switching bias.

    At the switching point the small-signal gain (about 1500 for two inverters at tt) is far above the
    gain that an edge shows, the ratio of output to input slope, because the edge passes that point in a
    few picoseconds. Output noise over the slope would therefore count noise that no edge sees. The
    input-referred density is weighted instead by the small-signal gain over the edge's gain, at most one,
    and the result is divided by the input slope."""
    frequencies, output_density = checked_spectrum(frequencies, output_density)
    _, input_density = checked_spectrum(frequencies, input_density)
    if not edge_gain > 0:
        raise ValueError(f"an edge gain of {edge_gain!r}")
    if np.any(input_density <= 0):
        raise ValueError("an input-referred noise density of zero")
    weight = np.minimum(output_density / input_density / edge_gain, 1.0)
    band = (frequencies[0], frequencies[-1])
    return float(np.sqrt(integrate(frequencies, (input_density * weight) ** 2, band)))


def rising_slope(time, voltage, vdd):
    """Slope in V/s of the first rise through 45 to 55% of vdd."""
    low = measure.crossings(time, voltage, 0.45 * vdd, "rise")
    high = measure.crossings(time, voltage, 0.55 * vdd, "rise")
    if not low.size or not high.size or high[0] <= low[0]:
        raise measure.MeasurementError("no rising edge through the switching point")
    return 0.1 * vdd / (high[0] - low[0])


def switching_point(sweep, output, level):
    """Input voltage of a DC sweep at which the output crosses level."""
    sweep, output = np.asarray(sweep, float), np.asarray(output, float)
    found = np.nonzero(np.diff(np.sign(output - level)))[0]
    if found.size != 1:
        raise measure.MeasurementError(f"the output crosses {level:g} V {found.size} times in the sweep")
    index = found[0]
    return float(sweep[index] + (level - output[index]) * (sweep[index + 1] - sweep[index])
                 / (output[index + 1] - output[index]))


def noise_deck(biases, analysis):
    title, body = NOISE_DECK.read_text().split("\n", 1)
    x_inputs = "\n".join(f"Xx_input{index} x1 vdd x_input{index} vdd vss tdc_nand" for index in range(X_COMPARATORS))
    y_inputs = "\n".join(f"Xy_input{index} y1 vdd y_input{index} vdd vss tdc_nand" for index in range(Y_COMPARATORS))
    return title, body.format(x_inputs=x_inputs, y_inputs=y_inputs, analysis=analysis, **biases)


def thermal_jitter(where):
    """{stage: rms timing noise in s} of the reference receiver and the first buffer of each chain.

    The first run gives each stage's rising slopes and its switching point, the second its .noise there."""
    where = Path(where)
    vdd = spice.corner().vdd
    nodes = [node for _, output, input_node, _, _ in STAGES for node in (output, input_node)]
    lines = [".control", "tran 0.2p 400p", "let tend = time[length(time)-1]", "print tend",
             f"wrdata edges.txt {' '.join(f'v({node})' for node in nodes)}"]
    for _, output, _, source, _ in STAGES:
        lines += [f"dc {source} 0 {vdd:g} 0.2m", f"wrdata switch_{source}.txt v({output})"]
    lines.append(".endc")
    title, body = noise_deck({field: 0 for *_, field in STAGES}, "\n".join(lines))
    spice.run(body, where, "edges", title=title, stop=400e-12)

    columns = measure.read_table(where / "edges.txt", len(nodes))
    waves = dict(zip(nodes, columns[1:]))
    biases, slopes = {}, {}
    for name, output, input_node, source, field in STAGES:
        sweep, level = measure.read_table(where / f"switch_{source}.txt", 1)
        biases[field] = f"{switching_point(sweep, level, vdd / 2):.6f}"
        slopes[name] = (rising_slope(columns[0], waves[output], vdd), rising_slope(columns[0], waves[input_node], vdd))

    low, high, points = NOISE_SWEEP
    lines = [".control", "op"]
    lines += [f"noise v({output}) {source} dec {points} {low:g} {high:g}" for _, output, _, source, _ in STAGES]
    for index, (_, _, _, source, _) in enumerate(STAGES):
        lines += [f"setplot noise{2 * index + 1}", f"wrdata spectrum_{source}.txt onoise_spectrum inoise_spectrum"]
    lines.append(".endc")
    title, body = noise_deck(biases, "\n".join(lines))
    spice.run(body, where, "noise", title=title)

    found = {}
    for name, _, _, source, _ in STAGES:
        frequencies, output_density, input_density = measure.read_table(where / f"spectrum_{source}.txt", 2)
        output_slope, input_slope = slopes[name]
        found[name] = input_noise(frequencies, output_density, input_density, output_slope / input_slope) / input_slope
    return found


# the loop at the corner

def learnt_point(where, fitted, word=WORD):
    """Band, mean fine code, the K and G that the logic learnt and the corner's true ones, from the model
    bench's cocotb cold start of the logic around the fitted plant at this word."""
    from vinsco import logic

    records = logic.cocotb_run(where, "model_runs", {"VINSCO_PLANT": where / "plant.json",
                                                     "VINSCO_WORDS": f"{word:g}"})
    name = f"word {word:g}"
    if name not in records:
        raise ValueError(f"the cocotb run saved no record for {name}")
    figures, notes = model.record_figures(records[name], fitted)
    unlocked = [note for note in notes if note.startswith("no lock within the cold-start run")]
    if unlocked:
        raise ValueError(f"the model does not lock at {word:g}: {unlocked[0]}")
    band, fine = int(figures["band"]), float(figures["fine"])
    k_true, g_true, found, error = model.learnt_loop(fitted, band, fine, word, figures["k_gain"], figures["g"])
    if found is None:
        raise ValueError(f"the learnt loop at {word:g} has no bandwidth: {error}")
    return {"band": band, "fine": fine, "k_logic": figures["k_gain"], "g_logic": figures["g"], "k_true": k_true,
            "g_true": g_true, "bandwidth_hz": found[0], "peaking_db": found[1]}


def checked_ring(ring, frequencies, carrier_hz):
    """The ring's sources, each checked and scaled from its own carrier to the loop's."""
    sources = getattr(ring, "sources", None)
    f0 = getattr(ring, "f0_hz", None)
    if not isinstance(sources, dict) or not isinstance(f0, (int, float, np.floating)) or not f0 > 0:
        raise ValueError("the ring's spectra need f0_hz and a dict of sources")
    if abs(f0 / carrier_hz - 1) > RING_TOLERANCE:
        raise ValueError(f"the ring runs at {f0 / 1e9:.4g} GHz at these codes, not near {carrier_hz / 1e9:.4g} GHz")
    missing = [name for name in RING_SOURCES if name not in sources]
    if missing:
        raise ValueError(f"the ring's spectra lack {', '.join(missing)}")
    found = {}
    for name, density in sources.items():
        _, density = checked_spectrum(frequencies, density)
        found[name] = density * (carrier_hz / f0) ** 2
    return found


def shaped_sources(frequencies, transfer, ring, carrier_hz, step_s, thermal_s, gain_g, residue):
    """{source: output S_phi} of every source, shaped by the loop."""
    own = ("tdc quantization", "refrx and tdc thermal", "k residue", "fine dither")
    if set(own) & set(ring):
        raise ValueError(f"the ring names a source {', '.join(sorted(set(own) & set(ring)))} of the loop's own")
    shaped = {name: high_pass(density, transfer) for name, density in ring.items()}
    shaped["tdc quantization"] = low_pass(quantization_noise(step_s, carrier_hz, frequencies), transfer)
    shaped["refrx and tdc thermal"] = low_pass(sampled_time_noise(thermal_s, carrier_hz, frequencies), transfer)
    shaped["k residue"] = low_pass(on_grid(*residue, frequencies), transfer)
    shaped["fine dither"] = high_pass(dither_noise(gain_g, frequencies), transfer)
    return shaped


def shares(frequencies, shaped, carrier_hz, band=BAND_HZ):
    """({source: jitter in s}, total jitter in s), the sources taken as uncorrelated."""
    found = {name: rms_jitter(integrate(frequencies, density, band), carrier_hz) for name, density in shaped.items()}
    total = sum(shaped.values())
    return found, rms_jitter(integrate(frequencies, total, band), carrier_hz)


def figure_name(source):
    return source.replace(" and ", " ").replace(" ", "_").replace("-", "_").lower() + "_ps"


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    from vinsco import fit

    parser = argparse.ArgumentParser(description="jitter bench: loop-shaped phase noise by source at tt (estimate)")
    parser.add_argument("--plot", help="write L(f) by source to this PNG")
    args = parser.parse_args(argv)
    corner = spice.corner()
    if corner.name != "tt":
        print(f"jitter bench: the jitter row binds tt alone, so nothing runs at {corner.name}", file=sys.stderr)
        return 0
    where = spice.folder("jitter")
    wall, cpu = time.monotonic(), cpu_seconds()
    carrier = WORD * model.REFERENCE_HZ
    try:
        from vinsco import ring_noise

        fitted = fit.measure_corner(where)
        fitted.save(where / "plant.json")
        point = learnt_point(where, fitted)
        thermal = thermal_jitter(where / "tdc_noise")

        kp, ki = model.rtl_gains()
        gain_error = model.loop_gain_error(point["k_true"], point["k_logic"], point["g_true"], point["g_logic"])
        mismatch = point["k_true"] / point["k_logic"] - 1
        residue = residue_noise(mismatch, residue_pattern(WORD))
        frequencies = frequency_grid(residue[0])
        transfer = model.loop_transfer(kp, ki, frequencies, gain_error)

        ring_wall, ring_cpu = time.monotonic(), cpu_seconds()
        (where / "ring").mkdir(exist_ok=True)
        spectra = ring_noise.ring_spectra(where / "ring", point["band"], int(round(point["fine"])), frequencies)
        ring_wall, ring_cpu = time.monotonic() - ring_wall, cpu_seconds() - ring_cpu
        ring = checked_ring(spectra, frequencies, carrier)

        thermal_s = float(np.sqrt(sum(sigma ** 2 for sigma in thermal.values())))
        shaped = shaped_sources(frequencies, transfer, ring, carrier, fitted.step_s, thermal_s, point["g_true"],
                                residue)
        found, total = shares(frequencies, shaped, carrier)
    except (ImportError, spice.SimulationError, measure.MeasurementError, ValueError, RuntimeError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    np.savetxt(where / "phase_noise.txt", np.column_stack([frequencies, *shaped.values()]),
               header="frequency_hz " + " ".join(name.replace(" ", "_") for name in shaped))
    print(f"rj_ps = {total * 1e12:.5g}")
    for name, value in found.items():
        print(f"{figure_name(name)} = {value * 1e12:.5g}")
    figures = {
        "carrier_ghz": carrier / 1e9, "ring_f0_ghz": spectra.f0_hz / 1e9, "band": point["band"],
        "fine": point["fine"], "bandwidth_mhz": point["bandwidth_hz"] / 1e6, "peaking_db": point["peaking_db"],
        "k_logic": point["k_logic"], "k_true": point["k_true"],
        "k_error_pct": 100 * (point["k_logic"] / point["k_true"] - 1), "loop_gain_error": gain_error,
        "tdc_step_ps": fitted.step_s * 1e12, "g_true": point["g_true"],
        "fine_step_ppm": 1e6 * point["g_true"] / WORD,
        **{f"sigma_{name.replace(' ', '_')}_fs": sigma * 1e15 for name, sigma in thermal.items()},
        "wall_min": (time.monotonic() - wall - ring_wall) / 60, "cpu_min": (cpu_seconds() - cpu - ring_cpu) / 60,
        "ring_wall_min": ring_wall / 60, "ring_cpu_min": ring_cpu / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if args.plot:
        from vinsco import plots
        plots.phase_noise(frequencies, shaped, args.plot, corner.name, carrier, total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
