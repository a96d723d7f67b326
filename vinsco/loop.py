"""Settling run: transistor refrx and TDC in closed loop with the RTL and a plant fitted at the corner."""

import argparse
import dataclasses
import json
import math
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vinsco import measure, model, spice, tdc
from vinsco.fixed import (BAND_RESET, CODE_MAX, FINE_RESET, G_INV_FRAC, GAIN_FRAC, INTEG_FRAC, INTEG_WIDTH, code_delay,
                          residue_term, saturate, setpoint_of)

REF_PERIOD = 4e-9
REF_DELAY = 1e-9
WINDOW = 16
START_ERROR_LSB = -8.0
# the lock run lasts until the start leaves under START_SHARE_PPM in its last window
START_SHARE_PPM = 10.0
LOCK_SHORTEST = 40
LOCK_LONGEST = 160
SETTLED_CYCLES = 384
SETTLED_TAIL = 256
STEP_CYCLES = 32
STEP_CYCLE = 4
COMPARED = 24
# the step run's frequency step is sized on the model so that its peak phase error is this share of
# (CODES - K)/4, the loss-of-lock limit
STEP_SHARE = 0.7
TRIAL_PPM = 1000.0
WORD = 23.7
# K and the setpoint carry the code's whole part and GAIN_FRAC fraction bits
GAIN_WIDTH = CODE_MAX.bit_length() + GAIN_FRAC
PIN_LOAD = 1e-15
REF_LOAD = 3e-15
PAD_LOAD = 10e-15
# 5 ps is kept although done moves by up to 1.0 ps at tt against a 1 ps run, more than an eighth of
# the 7.24 ps step, because a tt loop run at 3 ps gave the same code and integrator word in every
# conversion and took 16% more iterations.
MAX_STEP = 5e-12
PROGRESS_CYCLES = 8
PROGRESS_POLL_S = 10.0
TIME_REVERSAL = r"time reversal"
# an analog edge reaches the logic after the sensing bridge's 1 ps and at most one time step
INPUT_LAG = (-1e-12, MAX_STEP + 3e-12)
# fb leaves through the driver bridge and the divider's output stage
OUTPUT_LAG = (0.0, 80e-12)
# The logic's code may sit half a step either side of the middle of its bin, and the stop edge of the
# divider's output stage and the 5 ps time step may move the comparators' decision by up to about one
# step against the tdc bench's thresholds. The tdc bench's INL (0.11 LSB without mismatch, 0.39 LSB
# over 20 seeds at tt) lies inside that step.
PHASE_TOLERANCE_LSB = 1.5


@dataclass
class Settings:
    """Loop settings and plant numbers of one settling run, all from the corner's block benches."""

    band: int
    fine_center: int
    period_fit: tuple
    step_s: float
    offset_s: float
    divider_delay_s: float
    fb_width_s: float
    restart_edges: int
    clk_to_q_s: float
    setup_s: float
    word: float = WORD
    thresholds: tuple = ()
    reset_period_s: float = None

    @property
    def period_s(self):
        return model.period(self.period_fit, self.fine_center)

    @property
    def k_gain(self):
        return self.period_s / self.step_s

    @property
    def gain_g(self):
        """DCO periods a reference cycle that one fine code moves, at the preset code."""
        slope = abs(model.period_slope(self.period_fit, self.fine_center))
        return self.word * slope / self.period_s

    @property
    def setpoint(self):
        return (tdc.CODES - self.k_gain) / 2

    @property
    def error_limit(self):
        """Largest phase error (LSB) that keeps the loop in lock, (CODES - K)/4."""
        return (tdc.CODES - self.k_gain) / 4


def fixed(value, fraction_bits, width):
    number = int(round(value * (1 << fraction_bits)))
    if not 0 <= number < 1 << width:
        raise ValueError(f"{value} does not fit in {width} bits with {fraction_bits} fraction bits")
    return number


def register_values(settings, kp, ki):
    """{name: (width, value)} of the loop's registers, in the RTL's number formats. The setpoint follows
    from K as the sequencer forms it."""
    k_gain = fixed(settings.k_gain, GAIN_FRAC, GAIN_WIDTH)
    return {
        "FCW": (25, fixed(settings.word, 20, 25)),
        "SETPOINT": (GAIN_WIDTH, setpoint_of(k_gain)),
        "K_GAIN": (GAIN_WIDTH, k_gain),
        "K_INV": (16, fixed(1 / settings.k_gain, 16, 16)),
        "KP": (16, fixed(kp, 16, 16)),
        "KI": (16, fixed(ki, 16, 16)),
        "G_INV": (16, fixed(1 / settings.gain_g, 7, 16)),
        "FINE_CENTER": (9, settings.fine_center),
        "BAND": (5, settings.band),
    }


def registers(settings, kp, ki):
    """The loop's register values as Verilog literals."""
    values = {name: f"{width}'d{value}" for name, (width, value) in register_values(settings, kp, ki).items()}
    return values | {"DITHER": "1'b1"}


def verilog_header(values):
    return "".join(f"localparam {name} = {value};\n" for name, value in values.items())


def lock_lag(settings):
    """fb lag behind ref, at the TDC pins, with the residue at its largest and no phase error."""
    return settings.offset_s + (settings.setpoint + settings.k_gain) * settings.step_s


def first_lag(settings, error_lsb, scale=1.0):
    """Lag of the first fb edge for a start error_lsb away from lock.

    The first division takes the accumulator's first modulus, the integer part of the word.
    """
    first_modulus = math.floor(settings.word)
    return (lock_lag(settings) + error_lsb * settings.step_s
            - (first_modulus - settings.word) * settings.period_s * scale)


def exact_scale(settings):
    """Ring scale that puts the word's period exactly on the preset fine code, a start in lock."""
    return REF_PERIOD / settings.word / settings.period_s


@dataclass
class Run:
    """One settling transient: its length, start error, initial ring scale, frequency step and the
    integrator's preset, in the logic's own format."""

    name: str
    cycles: int
    error_lsb: float
    scale: float = 1.0
    step_cycle: int = 0
    step_ppm: float = 0.0
    integ_preset: int = 0

    @property
    def step_at(self):
        return REF_DELAY + self.step_cycle * REF_PERIOD if self.step_ppm else None

    @property
    def stop(self):
        return REF_DELAY + self.cycles * REF_PERIOD


def plant_header(settings, kp, ki, run):
    """plant.vh: the loop registers and the fitted plant, in the units the RTL and the plant read."""
    a0, a1, a2 = (coefficient * 1e12 for coefficient in settings.period_fit)
    step_at = run.step_at if run.step_at is not None else 2 * run.stop
    launch_s, launch_edges = model.launch(plant_of(settings, 0.0, 0.0), settings.fine_center,
                                          first_lag(settings, run.error_lsb, run.scale), run.scale)
    return verilog_header(registers(settings, kp, ki) | {
        "INTEG_RESET": integ_literal(run.integ_preset),
        "PERIOD_A0": f"{a0:.6f}",
        "PERIOD_A1": f"{a1:.9f}",
        "PERIOD_A2": f"{a2:.12f}",
        "START_SCALE": f"{run.scale:.12f}",
        "RESET_BAND": f"{BAND_RESET}",
        "RESET_FINE": f"{FINE_RESET}",
        "RESET_PERIOD_PS": f"{settings.reset_period_s * 1e12:.6f}",
        "LAUNCH_PS": f"{launch_s * 1e12:.3f}",
        "LAUNCH_EDGES": f"{launch_edges}",
        "DIVIDER_DELAY_PS": f"{settings.divider_delay_s * 1e12:.3f}",
        "FB_WIDTH_PS": f"{settings.fb_width_s * 1e12:.3f}",
        "RESTART_EDGES": f"{settings.restart_edges}",
        "CLK_TO_Q_PS": f"{settings.clk_to_q_s * 1e12:.3f}",
        "SETUP_PS": f"{settings.setup_s * 1e12:.3f}",
        "STEP_AT_PS": f"{step_at * 1e12:.3f}",
        "STEP_PPM": f"{run.step_ppm:.3f}",
        "RESET_RELEASE_PS": f"{REF_DELAY * 0.5e12:.3f}",
        "CLOSE_PS": f"{(REF_DELAY + REF_PERIOD / 2) * 1e12:.3f}",
    })


def integ_literal(value):
    """A signed integrator word as a Verilog literal of the integrator's width."""
    width = INTEG_WIDTH
    if saturate(value, width) != value:
        raise ValueError(f"an integrator preset of {value} does not fit in {width} bits")
    return f"{'-' if value < 0 else ''}{width}'sd{abs(value)}"


def compile_logic(where, output="settle", top="settle_top", extra=()):
    sources = sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    sources += [str(spice.ROOT / "benches" / name) for name in extra]
    done = subprocess.run(["iverilog", "-g2012", "-o", output, "-I", ".", "-s", top, *sources],
                          cwd=where, capture_output=True, text=True)
    (Path(where) / f"{output}.iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")


def read_log(path):
    """A cycle log of the settling or cycles run, as lists of dicts by kind (ref, ckr, fb, done, fbfall)."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"no cycle log {path}")
    found = {"ref": [], "ckr": [], "fb": [], "done": [], "fbfall": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] not in found or len(words) % 2:
            raise measure.MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        entry = {"time": float(words[1]) * 1e-12}
        for key, value in zip(words[2::2], words[3::2]):
            entry[key] = value if key == "q" else float(value)
        found[words[0]].append(entry)
    return found


def mean_frequency(refs, first, last):
    """Mean ring frequency between reference edges first and last, from the ring's phase at each."""
    if last >= len(refs) or first < 0 or last <= first:
        raise measure.MeasurementError(f"reference edges {first} to {last} are not in a log of {len(refs)}")

    def phase(entry):
        return entry["edges"] + (entry["time"] - entry["last"] * 1e-12) / (entry["period"] * 1e-12)

    return (phase(refs[last]) - phase(refs[first])) / (refs[last]["time"] - refs[first]["time"])


def conversion_entries(refs, ckrs, first, last):
    """The logged ckr entries that hold the logic's results for the conversions at reference edges first..last.

    The conversion at edge m is captured on done, taken in at ckr edge m + 1, and the log shows the
    registered result at ckr edge m + 2.
    """
    entries = []
    for index in range(first, last + 1):
        if index + 2 >= len(refs):
            raise measure.MeasurementError(f"no reference edge {index + 2} in the log")
        later = [entry for entry in ckrs if entry["time"] > refs[index + 2]["time"]]
        if not later:
            raise measure.MeasurementError(f"no ckr edge after reference edge {index + 2}")
        entries.append(later[0])
    return entries


def cycle_errors(refs, ckrs, first, last):
    """Phase errors e (LSB) that the logic computed for the conversions at reference edges first..last."""
    return [entry["e"] / 256.0 for entry in conversion_entries(refs, ckrs, first, last)]


def phase_disagreements(waves, log, vdd, offset_s, step_s, setpoint, k_gain):
    """The logic's phase error against the phase of the analog ref and stop waveforms, one row a conversion.

    The phase is the stop rise's lag behind the ref rise at the tdc, in steps above offset_s. The code
    that the logic converted is rebuilt from its e and its residue r with the setpoint and K as their
    registers hold them, and the disagreement is the middle of that code's bin, half a step above it,
    less the phase. A code at either end of the range bounds the phase on one side only. Every
    conversion with a logged result is checked.
    """
    if not step_s > 0:
        raise measure.MeasurementError(f"a tdc step of {step_s!r} s")
    missing = [name for name in ("time", "v(ref)", "v(stop)") if name not in waves]
    if missing:
        raise measure.MeasurementError(f"the waveforms lack {', '.join(missing)}")
    if not all(np.all(np.isfinite(waves[name])) for name in ("time", "v(ref)", "v(stop)")):
        raise measure.MeasurementError("a ref or stop waveform holds a value that is not finite")
    time = waves["time"]
    level = vdd / 2
    ref_rises = measure.crossings(time, waves["v(ref)"], level, "rise")
    stop_rises = measure.crossings(time, waves["v(stop)"], level, "rise")
    refs = log["ref"]
    rows = []
    for index in range(len(refs) - 2):
        logged = refs[index]["time"]
        if not any(entry["time"] > refs[index + 2]["time"] for entry in log["ckr"]):
            break
        (entry,) = conversion_entries(refs, log["ckr"], index, index)
        if "r" not in entry:
            raise measure.MeasurementError(f"the ckr entry at {entry['time'] * 1e12:.1f} ps has no residue r")
        analog = analog_partner(logged, ref_rises)
        near = stop_rises[np.abs(stop_rises - analog) < REF_PERIOD / 2]
        if near.size != 1:
            raise measure.MeasurementError(f"{near.size} stop rises within half a reference period of the ref "
                                           f"rise at {analog * 1e12:.1f} ps")
        phase = (near[0] - analog - offset_s) / step_s
        code = (int(entry["e"]) + setpoint + residue_term(k_gain, int(entry["r"]))) / 256.0
        disagreement = code + 0.5 - phase
        if code <= 0:
            disagreement = min(disagreement, 0.5)
        elif code >= CODE_MAX:
            disagreement = max(disagreement, -0.5)
        rows.append({"cycle": index, "time": logged, "phase_lsb": phase, "code": code,
                     "disagreement_lsb": disagreement})
    if not rows:
        raise measure.MeasurementError("no conversion with a logged result to check")
    return rows


def analog_partner(logged, rises):
    """The one analog ref rise that a logged ref edge follows within the input lag."""
    lags = logged - rises
    found = rises[(lags >= INPUT_LAG[0]) & (lags <= INPUT_LAG[1])]
    if found.size != 1:
        raise measure.MeasurementError(f"logged ref edge at {logged * 1e12:.1f} ps has {found.size} analog partners")
    return float(found[0])


def reference_lag(waves, log, vdd):
    """Median time by which the logic's ref edges trail the analog ref rises at the tdc."""
    rises = measure.crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise")
    lags = [entry["time"] - analog_partner(entry["time"], rises) for entry in log["ref"]]
    if not lags:
        raise measure.MeasurementError("no logged ref edge")
    return float(np.median(lags))


def worst_disagreement(*row_lists):
    """The row of largest |disagreement| over the lists."""
    rows = [row for rows in row_lists for row in rows]
    if not rows:
        raise measure.MeasurementError("no phase check rows")
    return max(rows, key=lambda row: abs(row["disagreement_lsb"]))


def phase_problems(rows, tolerance=PHASE_TOLERANCE_LSB):
    """One line for each conversion whose disagreement exceeds the tolerance."""
    return [f"cycle {row['cycle']} (ref at {row['time'] * 1e12:.1f} ps): the logic's code {row['code']:.3f} "
            f"against a phase of {row['phase_lsb']:.3f} LSB, {row['disagreement_lsb']:+.3f} LSB off"
            for row in rows if abs(row["disagreement_lsb"]) > tolerance]


def write_phase_check(where, rows):
    (Path(where) / "phase.txt").write_text("".join(
        f"{row['cycle']} {row['time'] * 1e12:.1f} {row['phase_lsb']:.4f} {row['code']:.4f} "
        f"{row['disagreement_lsb']:+.4f}\n" for row in rows))


def edge_problems(waves, log, vdd, inputs, outputs=(), step=MAX_STEP):
    """Every logged edge of the logic checked against the analog waveforms.

    inputs and outputs are (log kind, node) pairs: an input's logged edge must follow its analog edge
    within INPUT_LAG, and an output's analog edge must follow its logged edge within OUTPUT_LAG, with
    lags that stray no more than one time step from each other. The word captured at each done must
    equal the q levels at the analog done edge. Returns one line a fault.
    """
    time = waves["time"]
    level = vdd / 2

    def rises(node):
        return measure.crossings(time, waves[f"v({node})"], level, "rise")

    def describe(kind, unpaired, logged_side):
        return [f"{'logged' if side == logged_side else 'analog'} {kind} edge at {moment * 1e12:.1f} ps "
                f"has {count} partners" for side, moment, count in unpaired]

    problems = []
    for kind, node in inputs:
        pairs, unpaired = measure.pair_edges([entry["time"] for entry in log[kind]], rises(node), *INPUT_LAG,
                                             until=time[-1])
        problems += describe(kind, unpaired, "effect")
        if kind == "done":
            digits = tdc.CODES // 4
            words = {entry["time"]: int(entry["q"], 16) for entry in log["done"]}
            bits = measure.levels_at(time, [waves[f"v(q{bit})"] for bit in range(tdc.CODES)],
                                     [analog for analog, _ in pairs], level)
            for (analog, logged), row in zip(pairs, bits):
                seen = int("".join(str(bit) for bit in row[::-1]), 2)
                if words[logged] != seen:
                    problems.append(f"word captured at {logged * 1e12:.1f} ps is {words[logged]:0{digits}x}, "
                                    f"the tdc held {seen:0{digits}x}")

    for kind, node in outputs:
        pairs, unpaired = measure.pair_edges(rises(node), [entry["time"] for entry in log[kind]], *OUTPUT_LAG,
                                             until=time[-1])
        problems += describe(kind, unpaired, "cause")
        lags = np.array([analog - logged for logged, analog in pairs])
        if lags.size and np.ptp(lags) > step:
            problems.append(f"{kind} reaches {node} {lags.min() * 1e12:.1f} to {lags.max() * 1e12:.1f} ps "
                            f"after the logic")
    return problems


def require_agreement(where, problems):
    """Write the edge check's findings to edges.txt, and fail on any."""
    (Path(where) / "edges.txt").write_text("".join(line + "\n" for line in problems))
    if problems:
        raise measure.MeasurementError(f"{len(problems)} edges or levels of the logic differ from the analog "
                                       f"run, first: {problems[0]}; see {Path(where) / 'edges.txt'}")


def capture_margin(*logs):
    """Least time from done to the next ckr edge over the logs, which reads the captured word without a
    synchroniser."""
    margins = []
    for log in logs:
        ckrs = np.array([entry["time"] for entry in log["ckr"]])
        margins += [ckrs[ckrs > entry["time"]][0] - entry["time"] for entry in log["done"]
                    if np.any(ckrs > entry["time"])]
    if not margins:
        raise measure.MeasurementError("no done edge is followed by a ckr edge")
    return min(margins)


def progress(text):
    print(f"loop bench: {text}", file=sys.stderr, flush=True)


def reference_cycles(path):
    """Reference edges written so far to a cycle log, 0 before the log exists."""
    try:
        return sum(line.startswith("ref ") for line in Path(path).read_text().splitlines())
    except OSError:
        return 0


def watch(folder, run, finished, every=PROGRESS_CYCLES, poll_s=PROGRESS_POLL_S):
    """Print a progress line every `every` reference cycles that the running transient logs."""
    shown = 0
    while not finished.wait(poll_s):
        reached = reference_cycles(Path(folder) / "logic.log")
        while shown + every <= reached:
            shown += every
            progress(f"{run.name} run at reference cycle {shown} of {run.cycles}")


def settings_at_corner(where, word=WORD):
    """Run the block benches that the plant is fitted to, at this run's corner."""
    from vinsco import blocks, dco, divider, tdc

    target = word / REF_PERIOD
    progress("dco bench (band search)")
    band, fit = dco.find_band(where / "dco", target)
    fine_center = model.fine_for_period(fit["coefficients"], 1 / target)
    progress(f"dco bench done, band {band}, fine code {fine_center}; tdc bench")
    thresholds = tdc.thresholds(where / "tdc")
    step = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    progress(f"tdc bench done, step {step * 1e12:.2f} ps; divider bench")
    timing = divider.delays(where / "divider")
    progress("divider bench done; retime bench")
    retime = blocks.retime_timing(where / "retime")
    progress("retime bench done")
    return Settings(band=band, fine_center=fine_center, period_fit=tuple(fit["coefficients"]), step_s=step,
                    offset_s=thresholds[0] - step, divider_delay_s=float(np.mean(list(timing["delay_s"].values()))),
                    fb_width_s=float(np.mean(list(timing["width_s"].values()))),
                    restart_edges=timing["restart_edges"],
                    clk_to_q_s=retime["clk_to_q_s"], setup_s=retime["setup_s"], word=word,
                    thresholds=tuple(thresholds))


def logic_registers(settings, kp, ki):
    """The register values, as the numbers the bit-exact logic takes."""
    values = {name: value for name, (_, value) in register_values(settings, kp, ki).items()}
    return model.Registers(fcw=values["FCW"], setpoint=values["SETPOINT"], k_gain=values["K_GAIN"],
                           k_inv=values["K_INV"], kp=values["KP"], ki=values["KI"], g_inv=values["G_INV"],
                           fine_center=values["FINE_CENTER"], dither_en=True)


def plant_of(settings, stop_delay_s, done_delay_s):
    return model.Plant(period_fit=settings.period_fit, thresholds=settings.thresholds,
                       divider_delay_s=settings.divider_delay_s, fb_width_s=settings.fb_width_s,
                       clk_to_q_s=settings.clk_to_q_s, setup_s=settings.setup_s, stop_delay_s=stop_delay_s,
                       done_delay_s=done_delay_s, reset_period_s=settings.reset_period_s)


def reset_period(where, settings):
    """Ring period at the band and fine code that the logic drives from reset, from the dco bench."""
    from vinsco import dco

    if settings.band == BAND_RESET:
        return model.period(settings.period_fit, FINE_RESET)
    point = (BAND_RESET, FINE_RESET)
    progress(f"dco bench at the reset codes, band {point[0]}, fine code {point[1]}")
    return 1 / dco.tuning(Path(where) / "dco_reset", [point])[point]


def modelled(settings, run, plant, ref_delay=REF_DELAY, error_lsb=None, step_ppm=None):
    """The model's log of a run, optionally with another start error or step."""
    kp, ki = model.pi_gains()
    error_lsb = run.error_lsb if error_lsb is None else error_lsb
    step_ppm = run.step_ppm if step_ppm is None else step_ppm
    return model.settle(plant, logic_registers(settings, kp, ki), run.cycles + 2,
                        first_lag(settings, error_lsb, run.scale), step_at=run.step_at if step_ppm else None,
                        step_ppm=step_ppm, ref_delay=ref_delay, start_scale=run.scale,
                        integ_preset=run.integ_preset)


def window_shares(lags, word, window=WINDOW):
    """Frequency error (ppm) that a trace of fb lags (DCO periods, one a reference edge) puts in the window
    ending at each edge; NaN for edges before the first whole window."""
    lags = np.asarray(lags, float)
    if lags.ndim != 1 or lags.size <= window:
        raise measure.MeasurementError(f"a lag trace of shape {lags.shape} holds no {window}-cycle window")
    if not np.all(np.isfinite(lags)):
        raise measure.MeasurementError("a lag trace holds a value that is not finite")
    if not (np.isfinite(word) and word > 0):
        raise measure.MeasurementError(f"a divide ratio of {word!r}")
    shares = np.full(lags.size, np.nan)
    shares[window:] = 1e6 * np.abs(lags[window:] - lags[:-window]) / (window * word)
    return shares


def lock_length(lags, word, limit=START_SHARE_PPM, shortest=LOCK_SHORTEST, longest=LOCK_LONGEST):
    """Shortest lock run, in reference cycles, from which the start's share of every later window of the
    trace stays under limit; longest when none does. The trace must run a window past longest."""
    shares = window_shares(lags, word)
    if shares.size < longest + WINDOW + 1:
        raise measure.MeasurementError(f"a lag trace of {shares.size} edges does not reach a window past "
                                       f"{longest} cycles")
    if not WINDOW <= shortest <= longest:
        raise measure.MeasurementError(f"lock runs of {shortest} to {longest} cycles")
    for length in range(shortest, longest + 1):
        if np.all(shares[length:] < limit):
            return length
    return longest


def integ_scale(settings):
    """Integrator LSBs a DCO period a cycle. The integrator holds fine codes, so a period a cycle is 1/G codes
    at the logic's own 1/G."""
    g_inv = register_values(settings, *model.pi_gains())["G_INV"][1]
    return (1 << INTEG_FRAC) * g_inv / (1 << G_INV_FRAC)


def integ_periods(value, settings):
    """An integrator word in DCO periods a cycle."""
    return value / integ_scale(settings)


def settled_integ(settings, plant):
    """Mean integrator word over the last SETTLED_TAIL cycles of the model's run from the lock run's start."""
    log = modelled(settings, Run("settled", SETTLED_CYCLES, START_ERROR_LSB), plant)
    values = [entry["integ"] for entry in log["ckr"]][-SETTLED_TAIL:]
    if len(values) < SETTLED_TAIL:
        raise measure.MeasurementError(f"the model's run logged {len(values)} ckr edges, not {SETTLED_TAIL}")
    return int(round(np.mean(values)))


def linear_loop(settings):
    """(kp, ki, gain error) of the loop as its registers hold it, with perfect quantizers."""
    values = {name: value for name, (_, value) in register_values(settings, *model.pi_gains()).items()}
    gain = (settings.k_gain * values["K_INV"] / (1 << 16)) * (settings.gain_g * values["G_INV"] / (1 << 7))
    return values["KP"] / (1 << 16), values["KI"] / (1 << 16), gain


def start_plan(settings, plant):
    """(lock run, the start's share of its last window in ppm, share without the preset).

    The integrator is preset to its settled value on the model, moved by the offset that leaves the 8 LSB
    start nothing in the slow closed-loop pole. The share is taken on the loop with perfect quantizers
    (registers' gains, the core's delay from the bit-exact model) from the same start, so that
    quantization, which the bit-exact run would add, does not count as start.
    """
    kp, ki, gain = linear_loop(settings)
    delay = code_delay()
    settled = settled_integ(settings, plant)
    phase = START_ERROR_LSB / settings.k_gain
    drift = gain * integ_periods(settled, settings)
    offset = model.slow_free_offset(kp, ki, phase, drift, delay, gain)
    preset = settled + int(round(offset * integ_scale(settings)))
    edges = LOCK_LONGEST + 2 * WINDOW

    def trace(start):
        return model.start_phases(kp, ki, phase, integ_periods(start - settled, settings), drift, edges, delay, gain)

    lags = trace(preset)
    length = lock_length(lags, settings.word)
    share = window_shares(lags, settings.word)[length]
    free = window_shares(trace(0), settings.word)[length]
    return Run("lock", length + 2, START_ERROR_LSB, integ_preset=preset), share, free


def peak_error(log, first, last):
    """Largest |e| in LSB that the logic computed for the conversions at reference edges first..last."""
    return max(abs(error) for error in cycle_errors(log["ref"], log["ckr"], first, last))


def step_size(settings, plant):
    """Frequency step (ppm) whose peak phase error on the model is STEP_SHARE of (CODES - K)/4 LSB."""
    run = Run("step", STEP_CYCLES, 0.0, exact_scale(settings), STEP_CYCLE, TRIAL_PPM)
    last = STEP_CYCLE + COMPARED
    quiet = peak_error(modelled(settings, run, plant, step_ppm=0.0), STEP_CYCLE, last)
    trial = peak_error(modelled(settings, run, plant), STEP_CYCLE, last)
    if trial <= quiet:
        raise measure.MeasurementError(f"a {TRIAL_PPM:g} ppm step moved no phase error on the model")
    return TRIAL_PPM * STEP_SHARE * settings.error_limit / trial


def response_error(run_log, model_log, still_log, first, count, settled=0):
    """Rms difference of run and model, in percent of the model's own rms response, on fb edges and integ.

    The response is the model's departure from its run without the stimulus (still_log), over the fb edges
    and ckr entries from index first on, count of each. With settled > 0 the mean difference over the
    settled entries before first is taken out first, so that a constant phase offset between the
    transistor TDC and its fitted thresholds does not count as a difference in the response.
    """
    found = {}
    for kind, key in (("fb", "time"), ("ckr", "integ")):
        series = []
        for log in (run_log, model_log, still_log):
            values = np.array([entry[key] for entry in log[kind]], float)
            if values.size < first + count or first < settled:
                raise measure.MeasurementError(f"a log holds {values.size} {kind} entries, not {first + count}")
            series.append(values)
        length = min(values.size for values in series)
        run_values, model_values, still_values = (values[:length] for values in series)
        window = slice(first, first + count)
        response = np.sqrt(np.mean((model_values[window] - still_values[window]) ** 2))
        if response <= 0:
            raise measure.MeasurementError(f"the model's {kind} shows no response to compare")
        difference = run_values - model_values
        offset = np.mean(difference[first - settled:first]) if settled else 0.0
        found[kind] = 100 * np.sqrt(np.mean((difference[window] - offset) ** 2)) / response
    return max(found.values()), found


def step_response_error(run_log, model_log, still_log, step_at):
    """response_error over the COMPARED fb edges and ckr entries from the step on, offsets taken out."""
    aligned = []
    for log in (run_log, model_log, still_log):
        aligned.append({kind: log[kind] for kind in ("fb", "ckr")})
    first = {kind: sum(entry["time"] < step_at for entry in model_log[kind]) for kind in ("fb", "ckr")}
    if first["fb"] != first["ckr"]:
        # keep one index for both kinds: drop the extra leading entries of the longer one
        shift = first["fb"] - first["ckr"]
        kind = "fb" if shift > 0 else "ckr"
        for log in aligned:
            log[kind] = log[kind][abs(shift):]
    start = min(first.values())
    return response_error(*aligned, start, COMPARED, settled=min(start - 1, STEP_CYCLE - 1))


def transient(where, settings, run, max_step=MAX_STEP):
    """One settling transient in its own folder; returns its cycle log."""
    kp, ki = model.pi_gains()
    folder = Path(where) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plant.vh").write_text(plant_header(settings, kp, ki, run))
    compile_logic(folder, extra=("settle_plant.sv", "settle_top.sv"))
    parameters = {"ref_delay": REF_DELAY, "ref_period": REF_PERIOD, "ref_load": REF_LOAD, "pin_load": PIN_LOAD,
                  "pad_load": PAD_LOAD, "stop_time": run.stop, "max_step": max_step}
    body = "".join(f".param {name}={value:.6g}\n" for name, value in parameters.items())
    deck = (spice.ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    (folder / "logic.log").unlink(missing_ok=True)
    progress(f"{run.name} run started, {run.cycles} reference cycles")
    finished = threading.Event()
    watcher = threading.Thread(target=watch, args=(folder, run, finished), daemon=True)
    watcher.start()
    try:
        spice.run(body + deck, folder, "settle", title=f"settling run, {run.name}", stop=run.stop,
                  tolerated=TIME_REVERSAL)
    finally:
        finished.set()
        watcher.join()
    progress(f"{run.name} run finished")
    return checked_log(folder, run, settings, max_step)


def checked_log(folder, run, settings, max_step=MAX_STEP):
    """The cycle log of a finished transient, every edge checked, with the deck's fb and done delays and
    the phase check of every conversion."""
    log = read_log(folder / "logic.log")
    if len(log["ref"]) < run.cycles:
        raise measure.MeasurementError(f"the {run.name} log has {len(log['ref'])} reference edges, not {run.cycles}")

    # Icarus cannot step back after ngspice rejects a step, so every edge that crossed is checked
    waves = measure.read_raw(folder / "settle.raw")
    require_agreement(folder, edge_problems(waves, log, spice.corner().vdd, inputs=[("ref", "ref"), ("done", "done")],
                                            outputs=[("fb", "stop")], step=max_step))
    stop_rises = measure.crossings(waves["time"], waves["v(stop)"], spice.corner().vdd / 2, "rise")
    fbs = np.array([entry["time"] for entry in log["fb"]])
    dones = np.array([entry["time"] for entry in log["done"]])
    count = min(len(fbs), len(stop_rises), len(dones))
    log["stop_delay_s"] = float(np.median(stop_rises[:count] - fbs[:count]))
    log["done_delay_s"] = float(np.median(dones[:count] - fbs[:count]))
    log["ref_lag_s"] = reference_lag(waves, log, spice.corner().vdd)

    values = register_values(settings, *model.pi_gains())
    log["phase_check"] = phase_disagreements(waves, log, spice.corner().vdd, settings.offset_s, settings.step_s,
                                             values["SETPOINT"][1], values["K_GAIN"][1])
    write_phase_check(folder, log["phase_check"])
    return log


def settle(where, settings, max_step=MAX_STEP):
    """Lock run and step run side by side, with the model's runs for comparison; returns the figures and
    both runs' logs."""
    from concurrent.futures import ThreadPoolExecutor

    (Path(where) / "settings.json").write_text(json.dumps(dataclasses.asdict(settings), indent=1))
    guess = plant_of(settings, 0.0, 0.7e-9)
    lock, share, free = start_plan(settings, guess)
    progress(f"lock run of {lock.cycles - 2} cycles, integrator preset {integ_periods(lock.integ_preset, settings):.6f} "
             f"periods, start share {share:.2f} ppm ({free:.2f} ppm without the preset)")
    step_ppm = step_size(settings, guess)
    stepped = Run("step", STEP_CYCLES, 0.0, exact_scale(settings), STEP_CYCLE, step_ppm)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(transient, where, settings, run, max_step) for run in (lock, stepped)]
        lock_log, step_log = (future.result() for future in futures)
    figures = compare(where, settings, lock, stepped, lock_log, step_log, max_step)
    figures |= {"start_share_ppm": share, "start_share_free_ppm": free,
                "integ_preset_periods": integ_periods(lock.integ_preset, settings)}
    return figures, lock_log, step_log


def compare(where, settings, lock, stepped, lock_log, step_log, max_step=MAX_STEP):
    """Lock figures of the lock run, and the model against both runs."""
    refs = lock_log["ref"]
    last = lock.cycles - 3
    frequency = mean_frequency(refs, last - WINDOW + 1, last + 1)
    target = settings.word / REF_PERIOD

    # model against the runs, from the delays of this deck's fb driver and the TDC's done. The model
    # times its lag from the logic's ref edge, which trails the analog ref at the tdc (where the
    # thresholds were measured) by the sensing bridge and up to a time step, so that lag is added.
    plant = plant_of(settings, lock_log["stop_delay_s"] + lock_log["ref_lag_s"], lock_log["done_delay_s"])
    start = refs[0]["time"]
    phase_pct, phase_parts = response_error(lock_log, modelled(settings, lock, plant, start),
                                            modelled(settings, lock, plant, start, error_lsb=0.0), 1, COMPARED)
    step_start = step_log["ref"][0]["time"]
    step_model = modelled(settings, stepped, plant, step_start)
    still_model = modelled(settings, stepped, plant, step_start, step_ppm=0.0)
    freq_pct, freq_parts = step_response_error(step_log, step_model, still_model, stepped.step_at)

    seconds, points = zip(*(spice.cpu_seconds(Path(where) / name, "settle") for name in ("lock", "step")))
    worst = worst_disagreement(lock_log["phase_check"], step_log["phase_check"])
    return {
        "freq_error_ppm": abs(frequency / target - 1) * 1e6,
        "phase_error_lsb": peak_error(lock_log, last - WINDOW + 1, last),
        "lock_cycles": last + 1,
        "phase_step_pct": phase_pct,
        "phase_step_fb_pct": phase_parts["fb"],
        "phase_step_integ_pct": phase_parts["ckr"],
        "freq_step_pct": freq_pct,
        "freq_step_fb_pct": freq_parts["fb"],
        "freq_step_integ_pct": freq_parts["ckr"],
        "step_ppm": stepped.step_ppm,
        "step_peak_lsb": peak_error(step_log, STEP_CYCLE, STEP_CYCLE + COMPARED),
        "step_peak_limit_lsb": settings.error_limit,
        "phase_check_lsb": abs(worst["disagreement_lsb"]),
        "phase_checked": len(lock_log["phase_check"]) + len(step_log["phase_check"]),
        "points": sum(points),
        "cpu_s": sum(seconds),
        "max_step_ps": max_step * 1e12,
        "time_reversals": sum(spice.occurrences(Path(where) / name, "settle", TIME_REVERSAL)
                              for name in ("lock", "step")),
        "edges_checked": sum(len(log[kind]) for log in (lock_log, step_log) for kind in ("ref", "done", "fb")),
        "capture_margin_ns": capture_margin(lock_log, step_log) * 1e9,
        "k_gain": settings.k_gain,
        "step_ps": settings.step_s * 1e12,
        "fine_center": settings.fine_center,
        "band": settings.band,
        "reset_period_ps": settings.reset_period_s * 1e12,
        "ref_lag_ps": lock_log["ref_lag_s"] * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                        help="largest time step of both transients, for runs that check the step's effect")
    args = parser.parse_args(argv)
    if not 0 < args.max_step_ps <= MAX_STEP * 1e12:
        parser.error(f"a time step of {args.max_step_ps} ps is outside 0 to {MAX_STEP * 1e12:g} ps")
    where = spice.folder("loop")
    try:
        settings = settings_at_corner(where)
        settings = dataclasses.replace(settings, reset_period_s=reset_period(where, settings))
        figures, log, step_log = settle(where, settings, args.max_step_ps * 1e-12)
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    problems = phase_problems(log["phase_check"] + step_log["phase_check"])
    if problems:
        print(f"loop bench failed: {len(problems)} conversions disagree with the analog phase by more than "
              f"{PHASE_TOLERANCE_LSB:g} LSB, first: {problems[0]}", file=sys.stderr)
        return 1
    if args.plot:
        from vinsco import plots
        plots.lock_transient(log, settings, args.plot, spice.corner().name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
