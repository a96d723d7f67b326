"""Self-checking cases of vinsco_logic closed around the plants fitted at tt, ss and ff."""

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

import harness
from plant import REF_PERIOD
from vinsco import fit, model

CASES = Path(os.environ.get("VINSCO_CASES", Path(__file__).resolve().parent.parent / "cases"))
COLD_LIMIT_S = 5e-6
RELOCK_LIMIT_S = 200e-9
LOCK_PPM = 100.0
LOCK_LSB = 2.0
K_TOLERANCE = 0.05
CAL_ERR_CYCLES = 3000
HOLD_CYCLES = 256
SPREAD_PERIOD = 7936
SPREAD_CYCLES = SPREAD_PERIOD * 5 // 2
# after spread off the profile finishes its period before the word is back at the nominal
SPREAD_OFF_CYCLES = SPREAD_PERIOD + 512
LOL_STEP_PPM = 10000.0
LOL_CYCLES = 64
# standby asked this long before the drift: the logic reads the held landing four times, about 40
# reference cycles, before its ring rests
STANDBY_CYCLES = 64
WAKE_CYCLES = 300
DRIFT_C = 20.0
TRACK_LOW = 32
TRACK_HIGH = 224
WAKE_MARGIN = 40


def plant(corner):
    return fit.load(CASES / f"plant_{corner}.json")


def shown(value, scale, unit):
    return "never" if value is None else f"{value * scale:.3g} {unit}"


class Outcome:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}

    def check(self, passed, text):
        if not passed:
            self.misses.append(text)

    def record(self):
        return {"passed": not self.misses, "misses": self.misses, "figures": self.figures}


async def cold_start(bench, word, spread=False):
    release = await bench.start()
    await harness.write(bench.dut, harness.FCW, harness.word(word))
    control = harness.ENABLE | harness.DITHER | (harness.SPREAD if spread else 0)
    await harness.write(bench.dut, harness.CONTROL, control)
    return release


def settled(bench, word, start, first=0, errors=False, hold=64):
    """Time from start to a lasting 16-cycle error under LOCK_PPM (and |e| under LOCK_LSB), or None."""
    rows = bench.rows[first:]
    times = [row["time"] for row in rows]
    phases = [row["phase"] for row in rows]
    try:
        return model.settle_time(times, phases, word * model.REFERENCE_HZ, start, LOCK_PPM,
                                 errors_lsb=[row["e"] for row in rows] if errors else None,
                                 limit_lsb=LOCK_LSB, hold=hold)
    except ValueError:
        return None


def gains_check(outcome, bench, fitted, word):
    row = bench.rows[-1]
    ring = fitted.ring_model()
    k_true = float(ring.period(row["band"], row["fine"])) / fitted.step_s
    k_logic, g_logic = bench.gains()
    outcome.figures |= {"k_logic": k_logic, "k_true": k_true, "g_logic": g_logic,
                        "g_true": float(ring.gain(row["band"], row["fine"], word))}
    outcome.check(abs(k_logic / k_true - 1) <= K_TOLERANCE,
                  f"K {k_logic:.3f} is more than {100 * K_TOLERANCE:g}% from Tdco/D {k_true:.3f}")


async def case_cold(dut, corner, word):
    outcome = Outcome(f"cold start {corner} {word:g}")
    fitted = plant(corner)
    bench = harness.Bench(dut, fitted)
    release = await cold_start(bench, word)
    await bench.cycles(int(COLD_LIMIT_S / REF_PERIOD) + HOLD_CYCLES)
    time = settled(bench, word, release)
    outcome.figures["coldlock_us"] = None if time is None else time * 1e6
    outcome.check(time is not None and time <= COLD_LIMIT_S, f"no lock to {LOCK_PPM:g} ppm within "
                  f"{COLD_LIMIT_S * 1e6:g} us (settled: {shown(time, 1e6, 'us')})")
    outcome.check(int(dut.cal_err.value) == 0, "cal_err set for a reachable target")
    outcome.check(int(dut.locked.value) == 1, "locked low after the cold start")
    fines = [row["fine"] for row in bench.rows[-HOLD_CYCLES:]]
    outcome.check(0 < min(fines) and max(fines) < model.FINE_UNITS, f"fine code at the end of its range "
                  f"({min(fines)} to {max(fines)}) in lock")
    gains_check(outcome, bench, fitted, word)
    bench.stop()
    return outcome, bench


async def case_sweep(dut, corner, word, steps=16):
    """Cold starts at words spread over one band step around word: each must lock with cal_err low."""
    outcome = Outcome(f"band search sweep {corner} {word:g}")
    fitted = plant(corner)
    ring = fitted.ring_model()
    target = word * model.REFERENCE_HZ
    band = min(range(32), key=lambda number: abs(float(ring.frequency(number, 128)) / target - 1))
    # the step to the next band down in frequency, or from the one above at the last band
    lower, upper = (band, band + 1) if band < 31 else (band - 1, band)
    step = float(ring.frequency(lower, 128) / ring.frequency(upper, 128)) - 1
    if not step > 0:
        raise ValueError(f"no band step at band {band}")
    words = [word * (1 + step * (index / (steps - 1) - 0.5)) for index in range(steps)]
    outcome.figures |= {"band_step_pct": 100 * step, "first_word": words[0], "last_word": words[-1]}
    slowest = 0.0
    for value in words:
        bench = harness.Bench(dut, fitted)
        release = await cold_start(bench, value)
        await bench.cycles(int(COLD_LIMIT_S / REF_PERIOD) + HOLD_CYCLES)
        time = settled(bench, value, release)
        outcome.check(time is not None and time <= COLD_LIMIT_S,
                      f"word {value:.4f}: no lock within {COLD_LIMIT_S * 1e6:g} us (settled: {shown(time, 1e6, 'us')})")
        outcome.check(int(dut.cal_err.value) == 0, f"word {value:.4f}: cal_err set for a reachable target")
        slowest = max(slowest, float("inf") if time is None else time)
        bench.stop()
        await Timer(20, unit="ns")
    outcome.figures["slowest_lock_us"] = slowest * 1e6
    return outcome


def fine_needed(ring, band, word, warming):
    """Fine code at which the ring runs at the word in the given band, clipped to the fine range."""
    target = word * model.REFERENCE_HZ
    return min(range(model.FINE_UNITS + 1),
               key=lambda fine: abs(float(ring.frequency(band, fine, warming)) / target - 1))


async def wake(outcome, bench, fitted, word, warming):
    """Standby, a move of the plant to warming and a wake, with its figures and checks."""
    dut = bench.dut
    ring = fitted.ring_model()
    label = f"{warming - bench.plant.warming:+g}"
    held = bench.rows[-1]
    drift = float(ring.period(held["band"], held["fine"], warming) /
                  ring.period(held["band"], held["fine"], bench.plant.warming)) - 1
    needed = fine_needed(ring, held["band"], word, warming)

    dut.standby.value = 1
    await bench.cycles(STANDBY_CYCLES)
    bench.plant.set_warming(warming)
    await bench.cycles(4)
    dut.standby.value = 0
    start = harness.now()
    first = len(bench.rows)
    await bench.cycles(WAKE_CYCLES)

    time = settled(bench, word, start, first, errors=True)
    rows = bench.rows[first:]
    fines = [row["fine"] for row in rows]
    relock_fine = None
    if time is not None:
        read = start + time
        relock_fine = next(row["fine"] for row in rows if row["time"] >= read - 1e-15)
    outcome.figures |= {f"drift_pct_{label}": 100 * drift, f"fine_needed_{label}": needed,
                        f"relock_ns_{label}": None if time is None else time * 1e9,
                        f"fine_low_{label}": min(fines), f"fine_high_{label}": max(fines),
                        f"relock_fine_{label}": relock_fine}
    outcome.check(time is not None and time <= RELOCK_LIMIT_S,
                  f"{label} C: no relock to {LOCK_PPM:g} ppm and {LOCK_LSB:g} LSB within "
                  f"{RELOCK_LIMIT_S * 1e9:g} ns (settled: {shown(time, 1e9, 'ns')})")
    outcome.check(0 < min(fines) and max(fines) < model.FINE_UNITS,
                  f"{label} C: fine code reached the end of its range ({min(fines)} to {max(fines)})")
    inside = relock_fine is not None and TRACK_LOW + WAKE_MARGIN <= relock_fine <= TRACK_HIGH - WAKE_MARGIN
    outcome.check(inside, f"{label} C: fine code at the relock read "
                  f"{'missing' if relock_fine is None else relock_fine} is not {WAKE_MARGIN} codes inside "
                  f"{TRACK_LOW} to {TRACK_HIGH}")
    return needed


async def case_wake(dut, corner, word, warmings=(DRIFT_C, 0.0), band_step=False):
    """Cold start at the corner's own temperature, then a wake at each warming in turn."""
    outcome = Outcome(f"wake {corner} {word:g}")
    fitted = plant(corner)
    bench = harness.Bench(dut, fitted)
    await cold_start(bench, word)
    await bench.cycles(int(COLD_LIMIT_S / REF_PERIOD) + HOLD_CYCLES)
    for warming in warmings:
        needed = await wake(outcome, bench, fitted, word, warming)
        if band_step:
            outcome.check(not TRACK_LOW <= needed <= TRACK_HIGH,
                          f"the held band needs fine code {needed} after the drift, so no band step is due")
    bench.stop()
    return outcome


async def case_unreachable(dut, corner, word):
    outcome = Outcome(f"unreachable {corner} {word:g}")
    fitted = plant(corner)
    top = float(fitted.ring_model().frequency(0, 0))
    if top >= word * model.REFERENCE_HZ:
        outcome.check(False, f"the plant reaches {top / 1e9:.3f} GHz, so {word:g} is no unreachable word")
        return outcome
    bench = harness.Bench(dut, fitted)
    await cold_start(bench, word)
    count = await bench.until(lambda: int(dut.cal_err.value) == 1, CAL_ERR_CYCLES)
    outcome.figures["cal_err_cycles"] = count
    outcome.check(count is not None, f"cal_err not set within {CAL_ERR_CYCLES} cycles")
    if count is not None:
        first = len(bench.rows)
        await bench.cycles(HOLD_CYCLES)
        rows = bench.rows[first:]
        outcome.check(len({row["band"] for row in rows}) == 1, "band moved after cal_err")
        outcome.check(len({row["fine"] for row in rows}) == 1, "fine code moved after cal_err (loop not open)")
        outcome.check(all(row["cal_err"] == 1 for row in rows), "cal_err did not stay set")
        outcome.check(all(row["locked"] == 0 for row in rows), "locked set with cal_err")
    bench.stop()
    return outcome


async def case_spread(dut, corner, word):
    outcome = Outcome(f"spread on and off {corner} {word:g}")
    fitted = plant(corner)
    bench = harness.Bench(dut, fitted)
    await cold_start(bench, word)
    await bench.cycles(int(COLD_LIMIT_S / REF_PERIOD) + HOLD_CYCLES)
    await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER | harness.SPREAD)
    first = len(bench.rows)
    await bench.cycles(SPREAD_CYCLES)
    times, phases = bench.trace(first)
    try:
        depth, rate, top = model.spread_profile(times, phases, word * model.REFERENCE_HZ)
    except ValueError as error:
        outcome.check(False, f"spread profile unreadable: {error}")
        depth = rate = top = float("nan")
    outcome.figures |= {"spread_pct": depth, "spread_khz": rate / 1e3, "spread_top_ppm": top}
    outcome.check(0.45 <= depth <= 0.55, f"spread depth {depth:.4f}% outside 0.45 to 0.55%")
    outcome.check(31.34e3 <= rate <= 31.66e3, f"spread rate {rate / 1e3:.3f} kHz outside 31.34 to 31.66 kHz")
    outcome.check(top <= 100, f"spread top {top:.1f} ppm above the nominal")

    await harness.write(dut, harness.CONTROL, harness.ENABLE | harness.DITHER)
    start = harness.now()
    first = len(bench.rows)
    await bench.cycles(SPREAD_OFF_CYCLES + HOLD_CYCLES)
    time = settled(bench, word, start, first)
    outcome.figures["spread_off_settle_us"] = None if time is None else time * 1e6
    outcome.check(time is not None and time <= SPREAD_OFF_CYCLES * REF_PERIOD,
                  f"the frequency was not back at the nominal within {SPREAD_OFF_CYCLES} cycles of spread off")
    errors = model.window_errors(*bench.trace(len(bench.rows) - HOLD_CYCLES), word * model.REFERENCE_HZ)
    outcome.check(float(np.max(np.abs(errors))) < LOCK_PPM, "spread off: 16-cycle error over the lock limit")
    bench.stop()
    return outcome


async def case_lol(dut, corner, word):
    outcome = Outcome(f"loss of lock {corner} {word:g}")
    fitted = plant(corner)
    bench = harness.Bench(dut, fitted)
    await cold_start(bench, word)
    await bench.cycles(int(COLD_LIMIT_S / REF_PERIOD) + HOLD_CYCLES)
    status = await harness.read(dut, harness.STATUS)
    outcome.check(int(dut.lol.value) == 0, f"lol set in lock before the step (status {status:#x})")
    bench.plant.step_frequency(LOL_STEP_PPM)
    count = await bench.until(lambda: int(dut.lol.value) == 1, LOL_CYCLES)
    outcome.figures["lol_cycles"] = count
    outcome.check(count is not None, f"lol not raised within {LOL_CYCLES} cycles of a {LOL_STEP_PPM:g} ppm step")
    bench.stop()
    return outcome


async def run_case(name, body):
    try:
        outcome = await body
        if isinstance(outcome, tuple):
            outcome = outcome[0]
        record = outcome.record()
    except Exception as error:  # a case that crashes is a failed case
        record = {"passed": False, "misses": [f"crashed: {type(error).__name__}: {error}"], "figures": {}}
    harness.save(name, record)
    await Timer(20, unit="ns")

    # fail the cocotb test as well, after the record is saved, so that cocotb's count agrees with the bench
    if not record["passed"]:
        raise AssertionError(f"{name}: " + "; ".join(record["misses"]))


@cocotb.test()
async def cold_tt(dut):
    await run_case("cold start tt 24.00", case_cold(dut, "tt", 24.0))


@cocotb.test()
async def cold_ss(dut):
    await run_case("cold start ss 24.00", case_cold(dut, "ss", 24.0))


@cocotb.test()
async def cold_ff(dut):
    await run_case("cold start ff 16.00", case_cold(dut, "ff", 16.0))


@cocotb.test()
async def sweep_ff(dut):
    await run_case("band search sweep ff 16.00", case_sweep(dut, "ff", 16.0))


@cocotb.test()
async def wake_ff(dut):
    await run_case("wake ff 16.00", case_wake(dut, "ff", 16.0))


@cocotb.test()
async def wake_tt(dut):
    await run_case("wake tt 24.00", case_wake(dut, "tt", 24.0))


@cocotb.test()
async def wake_ff_warmer(dut):
    await run_case("wake ff 16.00 +20 C", case_wake(dut, "ff", 16.0, (DRIFT_C,)))


@cocotb.test()
async def wake_ff_cooler(dut):
    await run_case("wake ff 16.00 -20 C", case_wake(dut, "ff", 16.0, (-DRIFT_C,)))


@cocotb.test()
async def wake_band_step_tt(dut):
    # tt 16.00 locks in band 16 near fine code 90, and +20 C moves the code that band needs to about 18,
    # past the tracking limit 32, while the corner stays inside the specified temperature range
    await run_case("wake band step tt 16.00 +20 C", case_wake(dut, "tt", 16.0, (DRIFT_C,), band_step=True))


@cocotb.test()
async def unreachable_ss(dut):
    # the ss ring tops out near 6.9 GHz, so 25.00 (6.25 GHz) is reachable there
    await run_case("unreachable ss 29.00", case_unreachable(dut, "ss", 29.0))


@cocotb.test()
async def spread_tt(dut):
    await run_case("spread on and off tt 24.00", case_spread(dut, "tt", 24.0))


@cocotb.test()
async def lol_ff(dut):
    await run_case("loss of lock ff 16.00", case_lol(dut, "ff", 16.0))
