"""Power at 6 GHz at the typical corner: every analog block in lock on its own supply, and the synthesized
logic."""

import concurrent.futures
import sys

import numpy as np

from vinsco import cycles, loop, measure, spice

WORD = 24.0
TARGET_HZ = WORD / loop.REF_PERIOD
FREQUENCY_TOLERANCE = 0.005
BLOCKS = ("refrx", "tdc", "retime", "dco", "divider", "outbuf")
DECK = spice.ROOT / "benches" / "power.sp"
# reference edge 1 carries the first fb and the loop closes half a cycle later, so the window starts
# at edge 2
FIRST_EDGE = 2
WINDOW_CYCLES = 4
STOP = cycles.REF_DELAY + (FIRST_EDGE + WINDOW_CYCLES) * loop.REF_PERIOD + 0.3e-9
RAW = "power"
# the logic's share comes from its synthesized netlist, which leaves out the routed netlist's clock tree,
# repair buffers and wires. On the RTL of commit beda599 it gave 0.744 mW at tt (power bench on commit
# 27338c2) against 1.22 mW from the routed netlist in the CI run on beda599.
LOGIC_NOTE = ("the logic's figure is from its synthesized netlist with a locked run's activity, with no clock "
              "tree and no wire parasitics (every net carries only its pin loads)")


def supply(block):
    return f"i(vsup_{block})"


def mean_current(time, current, start, stop):
    """Mean current (A) out of a source's positive node from start to stop.

    ngspice counts a source's current from its positive node through the source, so a supply that
    feeds its block reads negative and the sign is turned here.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise measure.MeasurementError("time and current must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise measure.MeasurementError("a time or current value is not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s is empty or outside the run, "
                                       f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return -charge / (stop - start)


def window(refs, first=FIRST_EDGE, count=WINDOW_CYCLES):
    """(start, stop) from reference edge first to edge first + count."""
    refs = np.asarray(refs, float)
    if refs.size < first + count + 1:
        raise measure.MeasurementError(f"{refs.size} reference edges, too few for a window from edge {first} "
                                       f"over {count} cycles")
    return float(refs[first]), float(refs[first + count])


def ring_frequency(rises, start, stop):
    """Mean frequency (Hz) of the ring's rising edges from start to stop."""
    rises = np.asarray(rises, float)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasurementError(f"{rises.size} ring edges in the window, too few for a frequency")
    return (rises.size - 1) / (rises[-1] - rises[0])


def block_power(waves, vdd, refs, ring):
    """({block: mW}, window, ring frequency) of a run's waves, over the window of its reference edges."""
    start, stop = window(refs)
    missing = [supply(block) for block in BLOCKS if supply(block) not in waves]
    if missing:
        raise measure.MeasurementError(f"the run saved no {', '.join(missing)}")
    shares = {block: vdd * mean_current(waves["time"], waves[supply(block)], start, stop) * 1e3 for block in BLOCKS}
    return shares, (start, stop), ring_frequency(ring, start, stop)


def read_run(path, vdd):
    return run_power(measure.read_raw(path), vdd)


def run_power(waves, vdd, ring="v(ring)"):
    """block_power of a run's waves, which hold the reference and ring nodes and every block's supply current."""
    for name in ("time", "v(ref)", ring):
        if name not in waves:
            raise measure.MeasurementError(f"the run saved no {name}")
    time = waves["time"]
    refs = measure.crossings(time, waves["v(ref)"], vdd / 2)
    rises = measure.crossings(time, waves[ring], vdd / 2)
    return block_power(waves, vdd, refs, rises)


def analog(where):
    """Start the blocks in lock at the word, run them through the window and read each block's power."""
    deck = {"deck": DECK, "top": False, "ring": "ring", "saved": [supply(block) for block in BLOCKS]}
    settings, gains, close, _, start, runs = cycles.prepare(where, WORD, 0.0, **deck)
    _, waves = cycles.simulate(where, RAW, settings, gains, cycles.ENABLE_S + start["shift"], start["logic_release"],
                               close, STOP, **deck)
    runs.append(RAW)

    # the logic must have seen every edge and level of the run
    log = loop.read_log(where / "logic.log")
    vdd = spice.corner().vdd
    problems = loop.edge_problems(waves, log, vdd, inputs=[("ref", "ref"), ("ckr", "ckr"), ("fb", "fb"),
                                                          ("done", "done")], step=cycles.MAX_STEP)
    problems += cycles.output_problems(waves, log, vdd, cycles.window_start(settings.fine_center))
    loop.require_agreement(where, problems)

    shares, span, frequency = run_power(waves, vdd)
    seconds = [spice.cpu_seconds(where, name) for name in runs]
    return {"shares": shares, "window": span, "frequency": frequency, "band": settings.band,
            "fine_preset": settings.fine_center, "cpu_s": sum(cpu for cpu, _ in seconds)}


def report(run, logic_mw):
    """The bench's figures from the analog run and the logic's power, and the reason it fails or None."""
    shares = run["shares"]
    figures = {"total_mw": sum(shares.values()) + logic_mw}
    figures |= {f"{block}_mw": shares[block] for block in BLOCKS}
    figures |= {"logic_mw": logic_mw, "f_ghz": run["frequency"] / 1e9, "window_start_ns": run["window"][0] * 1e9,
                "window_stop_ns": run["window"][1] * 1e9, "band": run["band"], "fine_preset": run["fine_preset"],
                "cpu_s": run["cpu_s"]}
    if not np.isfinite(logic_mw) or logic_mw <= 0:
        return figures, f"the logic's power run gave {logic_mw} mW"
    if not abs(run["frequency"] / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
        return figures, (f"the ring ran at {run['frequency'] / 1e9:.4f} GHz in the window, more than "
                         f"{FREQUENCY_TOLERANCE:.1%} from {TARGET_HZ / 1e9:.2f} GHz")
    return figures, None


def main():
    if spice.corner().name != "tt":
        return 0
    where = spice.folder("power")
    from vinsco import flow

    # synthesis and the activity run go beside the transistor runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        logic = pool.submit(flow.logic_power_mw, where / "logic")
        try:
            run = analog(where)
        except (spice.SimulationError, measure.MeasurementError, ValueError, StopIteration) as error:
            print(f"power bench failed: {error!r}", file=sys.stderr)
            return 1
        try:
            logic_mw = float(logic.result()["total_mw"])
        except Exception as error:
            print(f"power bench failed in the logic's synthesis or activity run: {error!r}", file=sys.stderr)
            return 1

    figures, failure = report(run, logic_mw)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"power bench: {LOGIC_NOTE}", file=sys.stderr)
    if failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
