"""Cold starts of vinsco_logic around the fitted plant with the fb edges moved against the count windows."""

import math
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer

import harness
from vinsco import fit, model

S_GAIN = 5
S_LEARN = 6
S_RUN = 8
RUN_LIMIT = 2500
HOLD_CYCLES = 512


def state(bench):
    try:
        return int(bench.probes["state"].value)
    except ValueError:
        return -1


async def watch(signal, times, bench=None, states=None):
    while True:
        await RisingEdge(signal)
        times.append(harness.now())
        if states is not None:
            states.append(state(bench))


def window_offsets(windows, states, edges):
    """Time from the last fb edge to each gain window's start, in fb periods."""
    found = []
    for start, phase in zip(windows, states):
        if phase != S_GAIN:
            continue
        before = [time for time in edges if time <= start]
        after = [time for time in edges if time > start]
        if not before or not after:
            continue
        found.append((start - before[-1]) / (after[0] - before[-1]))
    return found


@cocotb.test()
async def count_sweep(dut):
    fitted = fit.load(os.environ["VINSCO_PLANT"])
    word = float(os.environ["VINSCO_WORD"])
    skews = [float(value) for value in os.environ["VINSCO_SKEWS"].split(",")]
    period = 1 / (word * model.REFERENCE_HZ)
    for skew in skews:
        # whole DCO periods lengthen the divider's first run, the rest delays the ring's start. the delay
        # moves the ring's edges against every later retune, so its offset at the windows is measured
        whole = math.floor(skew)
        bench = harness.Bench(dut, fitted, skew=whole, delay=(skew - whole) * period)
        fb_edges, windows, states = [], [], []
        watchers = [cocotb.start_soon(watch(dut.fb, fb_edges)),
                    cocotb.start_soon(watch(harness.handle(dut, "count_window"), windows, bench, states))]
        release = await bench.start()
        await harness.write(dut, harness.FCW, harness.word(word))
        await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)

        # coarse G as the learning starts, refined G once the loop runs
        coarse = counts = None
        cycles = 0
        while cycles < RUN_LIMIT and state(bench) != S_RUN:
            await bench.cycles(1)
            cycles += 1
            if coarse is None and state(bench) == S_LEARN:
                coarse = bench.gains()[1]
                counts = [int(harness.handle(dut, f"sequencer.count_{name}").value) for name in ("first", "second")]
        reached = state(bench) == S_RUN
        start = len(bench.rows)
        await bench.cycles(HOLD_CYCLES)

        k, g = bench.gains()
        rows = bench.rows[start:]
        record = {"skew": skew, "word": word, "release": release, "reached": reached, "run_cycles": cycles,
                  "k_logic": k, "g_logic": g, "g_coarse": coarse, "counts": counts,
                  "offsets": window_offsets(windows, states, fb_edges),
                  "locked": int(dut.locked.value), "cal_err": int(dut.cal_err.value),
                  "band": rows[0]["band"], "bands": sorted({row["band"] for row in rows}),
                  "fines": [row["fine"] for row in rows],
                  "times": [row["time"] for row in rows], "phases": [row["phase"] for row in rows],
                  "codes": [row["code"] for row in rows]}
        harness.save(f"skew {skew:g}", record)
        for task in watchers:
            task.cancel()
        bench.stop()
        await Timer(10, unit="ns")
