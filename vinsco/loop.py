"""Settling run: transistor refrx and TDC in closed loop with the RTL and a plant fitted at the corner."""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vinsco import measure, model, spice

REF_PERIOD = 4e-9
REF_DELAY = 1e-9
CYCLES = 66
STEP_CYCLE = 32
STEP_PPM = 200.0
START_ERROR_LSB = -8.0
WORD = 23.7
PIN_LOAD = 1e-15
REF_LOAD = 3e-15
PAD_LOAD = 10e-15
MAX_STEP = 5e-12
TIME_REVERSAL = r"time reversal"
# an analog edge reaches the logic after the sensing bridge's 1 ps and at most one time step
INPUT_LAG = (-1e-12, MAX_STEP + 3e-12)
# fb leaves through the driver bridge and the divider's output stage
OUTPUT_LAG = (0.0, 80e-12)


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
        return (32 - self.k_gain) / 2


def fixed(value, fraction_bits, width):
    number = int(round(value * (1 << fraction_bits)))
    if not 0 <= number < 1 << width:
        raise ValueError(f"{value} does not fit in {width} bits with {fraction_bits} fraction bits")
    return number


def registers(settings, kp, ki):
    """The loop's register values, in the RTL's number formats."""
    return {
        "FCW": f"25'd{fixed(settings.word, 20, 25)}",
        "SETPOINT": f"13'd{fixed(settings.setpoint, 8, 13)}",
        "K_GAIN": f"13'd{fixed(settings.k_gain, 8, 13)}",
        "K_INV": f"16'd{fixed(1 / settings.k_gain, 16, 16)}",
        "KP": f"16'd{fixed(kp, 16, 16)}",
        "KI": f"16'd{fixed(ki, 16, 16)}",
        "G_INV": f"16'd{fixed(1 / settings.gain_g, 7, 16)}",
        "FINE_CENTER": f"9'd{settings.fine_center}",
        "BAND": f"5'd{settings.band}",
        "DITHER": "1'b1",
    }


def verilog_header(values):
    return "".join(f"localparam {name} = {value};\n" for name, value in values.items())


def plant_header(settings, kp, ki):
    """plant.vh: the loop registers and the fitted plant, in the units the RTL and the plant read."""
    # the first division takes the accumulator's first modulus, the integer part of the word
    first_modulus = math.floor(settings.word)
    lock_lag = settings.offset_s + (16 + settings.k_gain / 2) * settings.step_s
    first_lag = lock_lag + START_ERROR_LSB * settings.step_s - (first_modulus - settings.word) * settings.period_s
    a0, a1, a2 = (coefficient * 1e12 for coefficient in settings.period_fit)
    return verilog_header(registers(settings, kp, ki) | {
        "PERIOD_A0": f"{a0:.6f}",
        "PERIOD_A1": f"{a1:.9f}",
        "PERIOD_A2": f"{a2:.12f}",
        "FIRST_LAG_PS": f"{first_lag * 1e12:.3f}",
        "DIVIDER_DELAY_PS": f"{settings.divider_delay_s * 1e12:.3f}",
        "FB_WIDTH_PS": f"{settings.fb_width_s * 1e12:.3f}",
        "RESTART_EDGES": f"{settings.restart_edges}",
        "CLK_TO_Q_PS": f"{settings.clk_to_q_s * 1e12:.3f}",
        "SETUP_PS": f"{settings.setup_s * 1e12:.3f}",
        "STEP_AT_PS": f"{(REF_DELAY + STEP_CYCLE * REF_PERIOD) * 1e12:.3f}",
        "STEP_PPM": f"{STEP_PPM:.3f}",
        "RESET_RELEASE_PS": f"{REF_DELAY * 0.5e12:.3f}",
        "CLOSE_PS": f"{(REF_DELAY + REF_PERIOD / 2) * 1e12:.3f}",
    })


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


def cycle_errors(refs, ckrs, first, last):
    """Phase errors e (LSB) that the logic computed for the conversions at reference edges first..last.

    The conversion at edge m is captured on done, taken in at ckr edge m + 1, and the log shows the
    registered result at ckr edge m + 2.
    """
    errors = []
    for index in range(first, last + 1):
        if index + 2 >= len(refs):
            raise measure.MeasurementError(f"no reference edge {index + 2} in the log")
        later = [entry for entry in ckrs if entry["time"] > refs[index + 2]["time"]]
        if not later:
            raise measure.MeasurementError(f"no ckr edge after reference edge {index + 2}")
        errors.append(later[0]["e"] / 256.0)
    return errors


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
            words = {entry["time"]: int(entry["q"], 16) for entry in log["done"]}
            bits = measure.levels_at(time, [waves[f"v(q{bit})"] for bit in range(32)],
                                     [analog for analog, _ in pairs], level)
            for (analog, logged), row in zip(pairs, bits):
                seen = int("".join(str(bit) for bit in row[::-1]), 2)
                if words[logged] != seen:
                    problems.append(f"word captured at {logged * 1e12:.1f} ps is {words[logged]:08x}, "
                                    f"the tdc held {seen:08x}")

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


def capture_margin(log):
    """Least time from done to the next ckr edge, which reads the captured word without a synchroniser."""
    ckrs = np.array([entry["time"] for entry in log["ckr"]])
    margins = [ckrs[ckrs > entry["time"]][0] - entry["time"] for entry in log["done"]
               if np.any(ckrs > entry["time"])]
    if not margins:
        raise measure.MeasurementError("no done edge is followed by a ckr edge")
    return min(margins)


def settings_at_corner(where, word=WORD):
    """Run the block benches that the plant is fitted to, at this run's corner."""
    from vinsco import blocks, dco, divider, tdc

    target = word / REF_PERIOD
    band, fit = dco.find_band(where / "dco", target)
    fine_center = model.fine_for_period(fit["coefficients"], 1 / target)
    thresholds = tdc.thresholds(where / "tdc")
    step = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    timing = divider.delays(where / "divider")
    retime = blocks.retime_timing(where / "retime")
    return Settings(band=band, fine_center=fine_center, period_fit=tuple(fit["coefficients"]), step_s=step,
                    offset_s=thresholds[0] - step, divider_delay_s=float(np.mean(list(timing["delay_s"].values()))),
                    fb_width_s=float(np.mean(list(timing["width_s"].values()))),
                    restart_edges=timing["restart_edges"],
                    clk_to_q_s=retime["clk_to_q_s"], setup_s=retime["setup_s"], word=word)


def settle(where, settings):
    kp, ki = model.pi_gains()
    (where / "plant.vh").write_text(plant_header(settings, kp, ki))
    compile_logic(where, extra=("settle_plant.sv", "settle_top.sv"))
    stop = REF_DELAY + CYCLES * REF_PERIOD
    parameters = {"ref_delay": REF_DELAY, "ref_period": REF_PERIOD, "ref_load": REF_LOAD, "pin_load": PIN_LOAD,
                  "pad_load": PAD_LOAD, "stop_time": stop, "max_step": MAX_STEP}
    body = "".join(f".param {name}={value:.6g}\n" for name, value in parameters.items())
    deck = (spice.ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    (where / "logic.log").unlink(missing_ok=True)
    spice.run(body + deck, where, "settle", title="settling run", stop=stop, tolerated=TIME_REVERSAL)
    log = read_log(where / "logic.log")
    refs = log["ref"]
    if len(refs) < CYCLES:
        raise measure.MeasurementError(f"the cycle log has {len(refs)} reference edges, not {CYCLES}")

    # Icarus cannot step back after ngspice rejects a step, so every edge that crossed is checked
    require_agreement(where, edge_problems(measure.read_raw(where / "settle.raw"), log, spice.corner().vdd,
                                           inputs=[("ref", "ref"), ("done", "done")], outputs=[("fb", "stop")]))
    frequency = mean_frequency(refs, 48, 64)
    target = settings.word / REF_PERIOD
    errors = cycle_errors(refs, log["ckr"], 48, 63)
    seconds, points = spice.cpu_seconds(where, "settle")
    return {
        "freq_error_ppm": abs(frequency / target - 1) * 1e6,
        "phase_error_lsb": max(abs(error) for error in errors),
        "points": points,
        "cpu_s": seconds,
        "max_step_ps": MAX_STEP * 1e12,
        "time_reversals": spice.occurrences(where, "settle", TIME_REVERSAL),
        "edges_checked": sum(len(log[kind]) for kind in ("ref", "done", "fb")),
        "capture_margin_ns": capture_margin(log) * 1e9,
        "k_gain": settings.k_gain,
        "step_ps": settings.step_s * 1e12,
        "fine_center": settings.fine_center,
        "band": settings.band,
    }, log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args(argv)
    where = spice.folder("loop")
    try:
        settings = settings_at_corner(where)
        figures, log = settle(where, settings)
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        from vinsco import plots
        plots.lock_transient(log, settings, args.plot, spice.corner().name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
