"""Runs of vinsco_logic around the fitted plant for the model bench: cold start, lock, wakes and spread."""

import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

import harness
from vinsco import fit, model

COLD_CYCLES = 2500
LOCK_CYCLES = 1100
WINDOW_CYCLES = 4096
# standby asked this long before the drift: the logic reads the held landing four times, about 40
# reference cycles, before its ring rests
STANDBY_CYCLES = 64
WAKE_CYCLES = 300
DRIFT_C = 20.0
SPREAD_PERIOD = 7936
SPREAD_BOTTOM = SPREAD_PERIOD // 2
SPREAD_CYCLES = SPREAD_PERIOD * 5 // 2
# reference cycles from the standby request to the spread profile's hold: the request's synchroniser, the
# sequencer's register and the hold's half cycle to the ckr domain
STANDBY_LEAD = 4
# the learnt K is also read from cold starts whose ring starts a quarter, a half and three quarters of a
# tdc step later, which moves the fb edge against the tdc's thresholds while K is learnt
K_PHASES = 4
S_REFINE = 7
S_RUN = 8
REFINE_ROWS = 64


def mark(bench):
    return len(bench.rows)


async def wake(bench, warming, shift=0):
    """Standby requested shift cycles from now, the plant moved to warming and a wake: the rows of standby
    and wake, the wake's time, the end row and the spread offset held at the wake."""
    dut = bench.dut
    await bench.cycles(shift)
    standby = mark(bench)
    dut.standby.value = 1
    await bench.cycles(STANDBY_CYCLES)
    bench.plant.set_warming(warming)
    await bench.cycles(4)
    dut.standby.value = 0
    moment = get_sim_time(unit="fs") * 1e-15
    index = mark(bench)
    offset = harness.probe_value(bench.optional["spread_offset"])
    await bench.cycles(WAKE_CYCLES)
    return {"standby": standby, "wake": index, "time": moment, "end": mark(bench), "warming": warming,
            "shift": shift, "offset": offset}


def drift_order(phase, largest):
    """(case, change of warming) of one start phase's wakes, in the order run.

    Each pair returns the plant to the corner's temperature. Odd phases run the pairs the other way round, so
    that half the wakes land at the cooler tdc thresholds and half at the warmer ones."""
    pairs = [("plus20", DRIFT_C), ("minus20", -DRIFT_C), ("plusmax", largest), ("minusmax", -largest)]
    if phase % 2:
        pairs = [pairs[1], pairs[0], pairs[3], pairs[2]]
    return pairs


async def wake_cases(bench, largest, phases=model.START_PHASES, spread=False):
    """Every drift case at each start phase, chained from lock; with spread, each standby is requested at
    the spread profile's bottom.

    A start phase moves the standby request by that many reference cycles, which changes the residue held at
    standby at a fractional word and the phase of the fine code's dither."""
    wakes = {}
    for phase in range(phases):
        for case, change in drift_order(phase, largest):
            bottom = None
            if spread:
                target = SPREAD_BOTTOM - STANDBY_LEAD
                bottom = await bench.until(lambda: bench.spread_phase() == target, 2 * SPREAD_PERIOD) is not None
            # a loop that never locked never runs the profile to its bottom (a faulted ring whose bands miss
            # the word): the wake is still run where the profile stands and marked, so that it is a case of
            # the relock row like any other and the bench runs through
            wakes[f"{case}_p{phase}"] = await wake(bench, bench.plant.warming + change, phase) | {"at_bottom": bottom}
    return wakes


async def cold_start(dut, fitted, word):
    """A bench locked at word after a cold start, and the start of its record."""
    bench = harness.Bench(dut, fitted)
    release = await bench.start()
    await harness.write(dut, harness.FCW, harness.word(word))
    await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
    enabled = mark(bench)
    await bench.cycles(COLD_CYCLES)
    locked = mark(bench)
    await bench.cycles(LOCK_CYCLES)
    k, g = bench.gains()
    band = bench.rows[-1]["band"]
    largest = model.largest_warming(fitted.ring_model(), band, fitted.largest_drift_pct())
    record = {"word": word, "release": release, "enabled": enabled, "locked": locked, "k_logic": k, "g_logic": g,
              "largest_warming": largest, "wakes": {}}
    return bench, record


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
    """The ring's phase, the logic's phase error and locked at WINDOW_CYCLES + 1 reference edges in lock,
    after a cold start from reset."""
    bench = harness.Bench(dut, fitted)
    await bench.start()
    await harness.write(dut, harness.FCW, harness.word(word))
    await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
    await bench.cycles(COLD_CYCLES)
    steady = mark(bench)
    await bench.cycles(WINDOW_CYCLES + 1)
    times, phases = bench.trace(steady, steady + WINDOW_CYCLES + 1)
    rows = bench.rows[steady:steady + WINDOW_CYCLES + 1]
    bench.stop()
    await Timer(10, unit="ns")
    return {"times": times, "phases": phases, "cycles": WINDOW_CYCLES, "errors": [row["e"] for row in rows],
            "locked": [row["locked"] for row in rows]}


def words(name):
    return [float(value) for value in os.environ.get(name, "").split(",") if value]


@cocotb.test()
async def loop_runs(dut):
    fitted = fit.load(os.environ["VINSCO_PLANT"])
    wake_words = words("VINSCO_WAKE_WORDS")
    spread_word = float(os.environ.get("VINSCO_SPREAD_WORD", "nan"))
    for word in words("VINSCO_WORDS"):
        bench, record = await cold_start(dut, fitted, word)
        if word == spread_word:
            await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER | harness.SPREAD)
            record["spread"] = mark(bench)
            await bench.cycles(SPREAD_CYCLES)
            await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
            record["spread_end"] = mark(bench)
            # the profile finishes its period before the word is back at the nominal
            await bench.cycles(SPREAD_PERIOD + 512)
        if word in wake_words:
            record["wakes"] = await wake_cases(bench, record["largest_warming"])
        record["rows"] = bench.rows
        bench.stop()
        await Timer(10, unit="ns")

        # The window run repeats the cold start from reset and stays in lock, apart from the run above
        # so that its wakes and spread start where they always have.
        record["window"] = await steady_window(dut, fitted, word)

        record["phases"] = [await learnt_gain(dut, fitted, word, index * fitted.step_s / K_PHASES)
                            for index in range(1, K_PHASES)]
        harness.save(f"word {word:g}", record)

    # wakes at the spread profile's bottom, and at a word whose target sits half a band off centre
    for word in words("VINSCO_SPREAD_WAKE_WORDS"):
        bench, record = await cold_start(dut, fitted, word)
        await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER | harness.SPREAD)
        record["wakes"] = await wake_cases(bench, record["largest_warming"], spread=True)
        record["rows"] = bench.rows
        bench.stop()
        await Timer(10, unit="ns")
        harness.save(f"spread wake {word:g}", record)
    for word in words("VINSCO_OFFCENTRE_WORDS"):
        bench, record = await cold_start(dut, fitted, word)
        record["wakes"] = await wake_cases(bench, record["largest_warming"], phases=1)
        record["rows"] = bench.rows
        bench.stop()
        await Timer(10, unit="ns")
        harness.save(f"offcentre wake {word:g}", record)

    for word in words("VINSCO_WINDOW_WORDS"):
        harness.save(f"window {word:g}", {"word": word, "window": await steady_window(dut, fitted, word)})
