"""Runs of vinsco_logic around the fitted plant for the model bench: cold start, lock, wake and spread."""

import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

import harness
from vinsco import fit

COLD_CYCLES = 2500
LOCK_CYCLES = 1100
WINDOW_CYCLES = 4096
STANDBY_CYCLES = 16
WAKE_CYCLES = 300
DRIFT_C = 20.0
SPREAD_PERIOD = 7936
SPREAD_CYCLES = SPREAD_PERIOD * 5 // 2


def mark(bench):
    return len(bench.rows)


async def wake(bench, warming):
    """Standby, drift to warming and wake: the rows of standby and wake, the wake's time and the end row."""
    dut = bench.dut
    standby = mark(bench)
    dut.standby.value = 1
    await bench.cycles(STANDBY_CYCLES)
    bench.plant.set_warming(warming)
    await bench.cycles(4)
    dut.standby.value = 0
    moment = get_sim_time(unit="fs") * 1e-15
    index = mark(bench)
    await bench.cycles(WAKE_CYCLES)
    return {"standby": standby, "wake": index, "time": moment, "end": mark(bench)}


@cocotb.test()
async def loop_runs(dut):
    fitted = fit.load(os.environ["VINSCO_PLANT"])
    words = [float(value) for value in os.environ["VINSCO_WORDS"].split(",")]
    spread_word = float(os.environ.get("VINSCO_SPREAD_WORD", "nan"))
    for word in words:
        bench = harness.Bench(dut, fitted)
        release = await bench.start()
        await harness.write(dut, harness.FCW, harness.word(word))
        await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
        enabled = mark(bench)
        await bench.cycles(COLD_CYCLES)
        locked = mark(bench)
        await bench.cycles(LOCK_CYCLES)
        k, g = bench.gains()
        record = {"word": word, "release": release, "enabled": enabled, "locked": locked,
                  "k_logic": k, "g_logic": g, "wakes": {}}
        if word == spread_word:
            await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER | harness.SPREAD)
            record["spread"] = mark(bench)
            await bench.cycles(SPREAD_CYCLES)
            await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
            record["spread_end"] = mark(bench)
            # the profile finishes its period before the word is back at the nominal
            await bench.cycles(SPREAD_PERIOD + 512)
        record["wakes"]["+20"] = await wake(bench, DRIFT_C)
        record["wakes"]["-20"] = await wake(bench, 0.0)
        record["rows"] = bench.rows
        bench.stop()
        await Timer(10, unit="ns")

        # The window run repeats the cold start from reset and stays in lock, apart from the run above
        # so that its wakes and spread start where they always have.
        bench = harness.Bench(dut, fitted)
        await bench.start()
        await harness.write(dut, harness.FCW, harness.word(word))
        await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
        await bench.cycles(COLD_CYCLES)
        steady = mark(bench)
        await bench.cycles(WINDOW_CYCLES + 1)
        times, phases = bench.trace(steady, steady + WINDOW_CYCLES + 1)
        record["window"] = {"times": times, "phases": phases, "cycles": WINDOW_CYCLES}
        harness.save(f"word {word:g}", record)
        bench.stop()
        await Timer(10, unit="ns")
