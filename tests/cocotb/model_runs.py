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
# the learnt K is also read from cold starts whose ring starts a quarter, a half and three quarters of a
# tdc step later, which moves the fb edge against the tdc's thresholds while K is learnt
K_PHASES = 4
S_REFINE = 7
S_RUN = 8
REFINE_ROWS = 64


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


async def learnt_gain(dut, fitted, word, delay):
    """K from a cold start run until the closed loop, with the band and the mean fine code of the step
    back's last cycles, where the ring runs at the word."""
    bench = harness.Bench(dut, fitted, delay=delay)
    await bench.start()
    await harness.write(dut, harness.FCW, harness.word(word))
    await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
    reached = await bench.until(lambda: bench.rows[-1]["state"] == S_RUN, COLD_CYCLES)
    k, _ = bench.gains()
    refine = [row for row in bench.rows if row["state"] == S_REFINE][-REFINE_ROWS:]
    rows = refine or bench.rows[-REFINE_ROWS:]
    bench.stop()
    await Timer(10, unit="ns")
    return {"delay_s": delay, "k_logic": k, "band": rows[-1]["band"],
            "fine": sum(row["fine"] for row in rows) / len(rows), "learnt": reached is not None,
            "step_rows": [{"e": row["e"], "code": row["code"]} for row in refine]}


async def steady_window(dut, fitted, word):
    """The ring's phase at WINDOW_CYCLES + 1 reference edges in lock, after a cold start from reset."""
    bench = harness.Bench(dut, fitted)
    await bench.start()
    await harness.write(dut, harness.FCW, harness.word(word))
    await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
    await bench.cycles(COLD_CYCLES)
    steady = mark(bench)
    await bench.cycles(WINDOW_CYCLES + 1)
    times, phases = bench.trace(steady, steady + WINDOW_CYCLES + 1)
    bench.stop()
    await Timer(10, unit="ns")
    return {"times": times, "phases": phases, "cycles": WINDOW_CYCLES}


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
        record["window"] = await steady_window(dut, fitted, word)

        record["phases"] = [await learnt_gain(dut, fitted, word, index * fitted.step_s / K_PHASES)
                            for index in range(1, K_PHASES)]
        harness.save(f"word {word:g}", record)

    for word in [float(value) for value in os.environ.get("VINSCO_WINDOW_WORDS", "").split(",") if value]:
        harness.save(f"window {word:g}", {"word": word, "window": await steady_window(dut, fitted, word)})
