"""Divider bench: division counts, fb timing, restart and power."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vinsco import blocks, dco, measure, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
RESTART = 9
WIDTH = 4
HELD = 3
EDGE = 20e-12
STANDBY = 10e-6
# every p and ext bit differs between the two moduli, so a bit that drifts in standby shows in either direction
STANDBY_MODULI = (31, 8)
STANDBY_DIVISIONS = 3

SWITCHING = [16, 15, 16, 15, 15, 16, 24, 25, 23, 16, 15, 8, 31]
EVERY = SWITCHING + [n for n in range(8, 32) if n not in SWITCHING]
TOP_MODULI = [15, 31, 8]
LOOP_MODULI = list(range(15, 26))
MARGIN = 1.15
# the top-frequency list as multiples of its first frequency, which is MARGIN over the ring's top
FMAX_STEPS = (1.0, 1.05, 1.1, 1.2)


def pwl(points):
    pairs = [f"{time:.6e} {value:.4g}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def setting(modulus):
    """(p, ext) for a modulus of 8 to 31."""
    if not 8 <= modulus <= 31:
        raise ValueError(f"modulus {modulus} is outside 8 to 31")
    return (modulus - 16, 0) if modulus >= 16 else (modulus - 8, 1)


@dataclass
class Schedule:
    """Source waveforms for segments of input cycles, each restarted from rst and run through its moduli."""
    vdd: float
    clock: list = field(default_factory=list)
    rst: list = field(default_factory=list)
    bits: list = field(default_factory=lambda: [[] for _ in range(5)])
    segments: list = field(default_factory=list)
    changes: list = field(default_factory=list)
    now: float = 0.0

    def level(self, points, time, value):
        if points and abs(points[-1][1] - value) < 1e-9:
            return
        start = max(time, points[-1][0] + 1e-13) if points else time
        if points:
            points.append((start, points[-1][1]))
        points.append((start + EDGE, value))

    def modulus(self, time, modulus):
        p, ext = setting(modulus)
        for bit, points in enumerate(self.bits):
            value = (ext if bit == 4 else (p >> bit) & 1) * self.vdd
            if not points:
                points.append((0.0, value))
            self.level(points, time, value)

    def add(self, period, moduli, offset):
        """One segment: rst held for HELD cycles, then the moduli in order. Each modulus is set offset after the
        input edge on which the fb pulse before its division falls."""
        start = self.now
        if not self.rst:
            self.rst.append((0.0, self.vdd))
        self.level(self.rst, start, self.vdd)
        self.modulus(start + period, moduli[0])
        release = start + (HELD + 0.3) * period
        self.level(self.rst, release, 0.0)

        rises = [RESTART]
        for index, modulus in enumerate(moduli):
            if index:
                change = start + (HELD + rises[index - 1] + WIDTH) * period + offset
                self.modulus(change, modulus)
                self.changes.append(change + EDGE / 2)
            rises.append(rises[-1] + modulus)
        cycles = HELD + rises[-1] + 3
        for cycle in range(cycles):
            edge = start + cycle * period
            self.clock += [(edge, 0.0), (edge + 0.2 * period, self.vdd), (edge + 0.5 * period, self.vdd),
                           (edge + 0.7 * period, 0.0)]
        self.now = start + cycles * period
        self.segments.append({"start": start, "end": self.now, "period": period, "moduli": list(moduli)})

    def hold(self, period, duration, modulus):
        """rst asserted with the input stopped low for duration, the next modulus applied a period in."""
        if duration <= 2 * period:
            raise ValueError("a hold must last more than two input periods")
        self.level(self.rst, self.now, self.vdd)
        self.modulus(self.now + period, modulus)
        self.now += duration

    def grid(self, step, coarse):
        """Breakpoints every step through each segment and a few periods past it, spreading by half again each
        point to coarse across a hold and closing in the same way before the next segment.

        A run whose largest step is coarse then keeps the fine step wherever the input or rst switches; a jump
        straight from the coarse step onto an edge stopped the kit's models on a too small timestep."""
        times = []
        for index, segment in enumerate(self.segments):
            times.extend(np.arange(segment["start"], segment["end"] + 4 * segment["period"], step))
            if index + 1 < len(self.segments):
                gap = self.segments[index + 1]["start"] - times[-1]
                spread = [step]
                while spread[-1] * 1.5 <= coarse:
                    spread.append(spread[-1] * 1.5)
                rising = np.cumsum(spread)
                if 2 * rising[-1] + coarse < gap:
                    falling = gap - rising[::-1]
                    count = int(np.ceil((falling[0] - rising[-1]) / coarse))
                    middle = np.linspace(rising[-1], falling[0], count + 1)[1:-1]
                    times.extend(times[-1] + np.concatenate([rising, middle, falling]))
        times = [time for time in times if time < self.now]
        return [(time, 1e-3 * (index % 2)) for index, time in enumerate(times)]

    def fields(self, grid=None, coarse=None):
        names = ["p0", "p1", "p2", "p3", "ext"]
        found = {name: pwl(points + [(self.now, points[-1][1])]) for name, points in zip(names, self.bits)}
        found["clock"] = pwl(self.clock[1:] if self.clock[0][0] == self.clock[1][0] else self.clock)
        found["rst"] = pwl(self.rst + [(self.now, self.rst[-1][1])])
        found["grid"] = pwl(self.grid(grid, coarse) + [(self.now, 0.0)] if grid else [(0.0, 0.0), (self.now, 0.0)])
        return found


def division_counts(clock_rises, fb_rises, release):
    """(restart, counts): input rising edges from release to the first fb rise, and between later fb rises."""
    clock_rises, fb_rises = np.asarray(clock_rises, float), np.asarray(fb_rises, float)
    fb_rises = fb_rises[fb_rises > release]
    if fb_rises.size == 0:
        raise measure.MeasurementError("fb never rose after the reset was released")
    if np.any(np.diff(clock_rises) <= 0):
        raise measure.MeasurementError("input edges are not in time order")
    bounds = np.concatenate([[release], fb_rises])
    counts = np.diff(np.searchsorted(clock_rises, bounds, side="right"))
    return int(counts[0]), [int(count) for count in counts[1:]]


def count_errors(counts, moduli):
    """Divisions whose count differs from the commanded modulus, a missing division counting as one."""
    wrong = sum(1 for count, modulus in zip(counts, moduli) if count != modulus)
    return wrong + max(0, len(moduli) - len(counts))


def edge_delays(clock_rises, fb_rises):
    """Delay from the last input edge at or before each fb rise to that rise."""
    clock_rises = np.asarray(clock_rises, float)
    ends = np.searchsorted(clock_rises, fb_rises, side="right") - 1
    if np.any(ends < 0):
        raise measure.MeasurementError("an fb rise comes before any input edge")
    return np.asarray(fb_rises, float) - clock_rises[ends]


def pulse_widths(fb_rises, fb_falls):
    """Width of each fb pulse, from each rise to the next fall."""
    fb_falls = np.asarray(fb_falls, float)
    widths = []
    for rise in fb_rises:
        later = fb_falls[fb_falls > rise]
        if not later.size:
            raise measure.MeasurementError("an fb pulse has no falling edge")
        widths.append(later[0] - rise)
    return np.array(widths)


def simulate(where, name, schedule, step, coarse=None):
    """Run a schedule; return its waveforms (time, in, fb, rst, divider supply current).

    With coarse given, the largest step is coarse and breakpoints every step through the segments keep the fine
    step wherever the input switches. A run that stops on a too small timestep is repeated once at half the
    step, because the driver inverters can trip the kit's models into that at a coarse step."""
    stop = schedule.now
    title, _, body = (BENCHES / "divider.sp").read_text().partition("\n")
    for attempt in (step, step / 2):
        fields = schedule.fields(attempt, coarse) if coarse else schedule.fields()
        deck = body.format(name=name, stop=f"{stop:.6e}", step=f"{coarse or attempt:.3e}", **fields)
        try:
            spice.run(deck, where, name, title=title, stop=stop)
            break
        except spice.SimulationError:
            log = Path(where) / f"{name}.log"
            if attempt != step or not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
    return measure.read_table(Path(where) / f"{name}.txt", 4)


def analyse(waves, schedule):
    """Per segment: restart edges, counts against the commanded moduli, delays, widths and fb rise times."""
    time, clock, fb, rst, supply = waves
    vdd = schedule.vdd
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    fb_rises_all = measure.crossings(time, fb, vdd / 2, "rise")
    fb_falls_all = measure.crossings(time, fb, vdd / 2, "fall")
    releases = measure.crossings(time, rst, vdd / 2, "fall")
    if releases.size != len(schedule.segments):
        raise measure.MeasurementError(f"{releases.size} reset releases for {len(schedule.segments)} segments")
    results = []
    for segment, release in zip(schedule.segments, releases):
        inside = (fb_rises_all > release) & (fb_rises_all < segment["end"])
        fb_rises = fb_rises_all[inside]
        edges = clock_rises[clock_rises < segment["end"]]
        moduli = segment["moduli"]
        if not fb_rises.size:
            results.append({"period": segment["period"], "restart": None, "counts": [], "moduli": moduli,
                            "errors": len(moduli), "rises": fb_rises})
            continue
        restart, counts = division_counts(edges, fb_rises, release)
        found = {"period": segment["period"], "restart": restart, "counts": counts, "moduli": moduli,
                 "errors": count_errors(counts, moduli), "rises": fb_rises}
        if found["errors"] == 0:
            found["delays"] = edge_delays(edges, fb_rises[1:])
            found["widths"] = pulse_widths(fb_rises[:-1], fb_falls_all)
            found["rise_times"] = blocks.edge_times(time[(time > release) & (time < segment["end"])],
                                                    fb[(time > release) & (time < segment["end"])], vdd)
        results.append(found)
    return results


def margins(schedule, waves):
    """Time from each fb fall to the p change that follows it."""
    time, clock, fb, rst, supply = waves
    falls = measure.crossings(time, fb, schedule.vdd / 2, "fall")
    found = []
    for change in schedule.changes:
        before = falls[falls < change]
        found.append(change - before[-1] if before.size else -np.inf)
    return np.array(found)


def counting_run(where, frequency=6.0e9):
    where = Path(where)
    vdd = spice.corner().vdd
    schedule = Schedule(vdd)
    period = 1 / frequency
    schedule.add(period, EVERY, 150e-12)
    waves = simulate(where, "counts", schedule, 4e-12)
    segment = analyse(waves, schedule)[0]
    slack = margins(schedule, waves)
    with open(where / "counts_table.txt", "w") as table:
        table.write("modulus count delay_ps width_ps change_after_fall_ps\n")
        for index, (modulus, count) in enumerate(zip(segment["moduli"], segment["counts"])):
            delay = segment["delays"][index] * 1e12 if "delays" in segment else np.nan
            width = segment["widths"][index] * 1e12 if "widths" in segment else np.nan
            change = slack[index - 1] * 1e12 if index else np.nan
            table.write(f"{modulus} {count} {delay:.2f} {width:.2f} {change:.2f}\n")
    if np.any(slack <= 0) or np.any(slack > 3 * period):
        raise measure.MeasurementError(f"a modulus change missed its fb fall (see {where / 'counts_table.txt'})")

    time, clock, fb, rst, supply = waves
    found = {"segment": segment}
    if segment["errors"] == 0:
        rises = segment["rises"]
        index = segment["moduli"].index(24)
        window = (time >= rises[index]) & (time <= rises[index + 1])
        found["power_w"] = -vdd * np.trapezoid(supply[window], time[window]) / (rises[index + 1] - rises[index])
    return found


def restart_errors(result):
    """Miscounted divisions of a segment, its restart from the release among them."""
    return result["errors"] + (result["restart"] != RESTART)


def standby_run(where, frequency=6.0e9):
    """(errors, results): divisions miscounted after each STANDBY hold, one hold into each of STANDBY_MODULI.

    The input is stopped through each hold, which is what lets the run take a coarse step there."""
    period = 1 / frequency
    schedule = Schedule(spice.corner().vdd)
    first, second = STANDBY_MODULI
    schedule.add(period, [first] * STANDBY_DIVISIONS, 150e-12)
    for modulus in (second, first):
        schedule.hold(period, STANDBY, modulus)
        schedule.add(period, [modulus] * STANDBY_DIVISIONS, 150e-12)
    results = analyse(simulate(where, "standby", schedule, 4e-12, coarse=20e-9), schedule)
    with open(Path(where) / "standby_table.txt", "w") as table:
        table.write("held_us modulus restart counts\n")
        for index, result in enumerate(results):
            held = STANDBY * 1e6 if index else 0.0
            table.write(f"{held:g} {result['moduli'][0]} {result['restart']} {' '.join(map(str, result['counts']))}\n")
    return sum(restart_errors(result) for result in results[1:]), results


def highest_passing(frequencies, errors):
    """(frequency, bounded): the highest frequency below the first one with a count error, and whether the
    highest frequency tried passed (so the true limit lies above the list)."""
    if len(frequencies) != len(errors) or not frequencies:
        raise measure.MeasurementError("one error count is needed for each frequency")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise measure.MeasurementError("frequencies must rise")
    passed = None
    for frequency, count in zip(frequencies, errors):
        if count:
            break
        passed = frequency
    if passed is None:
        raise measure.MeasurementError(f"the divider miscounts at {frequencies[0]} GHz, the lowest frequency tried")
    return passed, passed == frequencies[-1]


def ring_top(where):
    """Frequency in Hz of the ring's top tuning point (band 0, fine code 0) at this run's condition.

    The point is measured in a short transient of the dco bench's deck in the same run, so corner, supply,
    temperature and wire load are the divider's own."""
    found, _ = dco.sweep(where, [(0, 0)], "ring_top", periods=[dco.ceiling(0, 0)])
    return found[0]


def fmax_list(top_hz):
    """Input frequencies in GHz for the top-frequency run: MARGIN over the ring's top, rounded up to 10 MHz,
    then FMAX_STEPS above that."""
    if not (math.isfinite(top_hz) and top_hz > 0):
        raise measure.MeasurementError(f"the ring's top {top_hz!r} Hz is not a positive frequency")
    start = math.ceil(round(MARGIN * top_hz / 1e7, 6)) / 100
    return [round(start * step, 2) for step in FMAX_STEPS]


def fmax_run(where, frequencies):
    """(frequency, bounded) from one run of segments at rising input frequencies, each switching through
    TOP_MODULI."""
    schedule = Schedule(spice.corner().vdd)
    for frequency in frequencies:
        schedule.add(1 / (frequency * 1e9), TOP_MODULI, 0.9 / (frequency * 1e9))
    # a 3 ps step moved the limit by a whole segment near 12 GHz, so this run uses 1.5 ps
    waves = simulate(where, "fmax", schedule, 1.5e-12)
    results = analyse(waves, schedule)
    with open(Path(where) / "fmax_table.txt", "w") as table:
        table.write("frequency_ghz restart counts\n")
        for frequency, result in zip(frequencies, results):
            table.write(f"{frequency} {result['restart']} {' '.join(map(str, result['counts']))}\n")
    return highest_passing(frequencies, [result["errors"] for result in results])


def by_modulus(segment, key):
    """{modulus: mean of the key's values over the divisions of that modulus}."""
    found = {}
    for modulus, value in zip(segment["moduli"], segment[key]):
        found.setdefault(modulus, []).append(value)
    return {modulus: float(np.mean(values)) for modulus, values in found.items()}


def delays(where):
    """Delay, fb rise time and width for moduli 15 to 25 and the restart edge count, from one short run at 6 GHz."""
    schedule = Schedule(spice.corner().vdd)
    schedule.add(1 / 6.0e9, LOOP_MODULI, 150e-12)
    segment = analyse(simulate(where, "delays", schedule, 4e-12), schedule)[0]
    if segment["errors"]:
        raise measure.MeasurementError(f"the divider miscounted: {segment['counts']} for {segment['moduli']}")
    if len(segment["rise_times"]) < len(LOOP_MODULI):
        raise measure.MeasurementError("an fb rise has no complete 20-80% edge")
    return {"delay_s": by_modulus(segment, "delays"), "rise_s": by_modulus(segment, "rise_times"),
            "width_s": by_modulus(segment, "widths"), "restart_edges": segment["restart"]}


def main():
    where = spice.folder("divider")
    try:
        counted = counting_run(where)
        ring = ring_top(where)
        top, bounded = fmax_run(where, fmax_list(ring))
        held, _ = standby_run(where)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    segment = counted["segment"]
    figures = {"count_errors": segment["errors"], "restart_edges": segment["restart"]}
    if segment["errors"] == 0:
        widths = by_modulus(segment, "widths")
        delay = by_modulus(segment, "delays")
        figures.update({f"fb_width_{n}_ns": widths[n] * 1e9 for n in (8, 15, 16, 25)})
        figures.update({"delay_ps": np.mean(segment["delays"]) * 1e12,
                        "delay_spread_ps": (max(delay.values()) - min(delay.values())) * 1e12,
                        "fb_rise_ps": np.mean(segment["rise_times"]) * 1e12,
                        "power_mw_6ghz": counted["power_w"] * 1e3})
    figures["ring_top_ghz"] = ring / 1e9
    figures["fmax_ghz"] = top
    figures["hold_errors"] = held
    if bounded:
        print(f"fmax_ghz is a lower bound: {top} GHz is the highest frequency tried", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 1 if segment["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
