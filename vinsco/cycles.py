"""Ten reference cycles with every analog block on transistors, started in lock with a phase offset."""

import dataclasses
import json
import sys

import numpy as np

from vinsco import fixed, loop, measure, model, spice, tdc

# 23.25 moves the modulus (23, 23, 23, 24) while the first two moduli after reset agree. The divider
# captures the first division's modulus from the live accumulator just before ckr edge 1, so a word
# whose modulus changes at that edge would leave the first count to a race.
WORD = 23.25
OFFSET_LSB = 3.0
CYCLES = 10
REF_PERIOD = loop.REF_PERIOD
REF_DELAY = 3e-9
RESET_RELEASE = 0.5e-9
# the ring starts from uic, so it is enabled only once its held nodes have settled, and while ref is
# low so that the retime flop gives no ckr before the first reference edge
ENABLE_S = 1.5e-9
PHASE_STOP = 4.5e-9
MAX_STEP = 3e-12
SPINE_LOAD = 100e-15
CLOCK_LOAD = 5e-15
WINDOW = 64
# d_cosim's 10 ps output delay and half the bridge's 20 ps fall
BRIDGE_DELAY = 20e-12
START_TOLERANCE_LSB = 1.0
MODEL_TOLERANCE_LSB = 1.0
END_LIMIT_LSB = 1.5
# below a step the TDC's rounding sets the sign of e, so the integrator's sign is judged above it, and
# so is growth: on the 64-step plane the 3 LSB start reaches zero inside the ten cycles, and the loop's
# overshoot of a fraction of a step (which the model shows too) is not growth
SIGN_LIMIT_LSB = 1.0
# With a fine code that follows its conversion at the same ckr edge, the first correction reaches the
# ring at the ckr edge just before the second fb, so the error of cycle 2 is still set by the ring's own
# offset at the preset code and is not judged for growth. Each edge of core delay moves this one cycle on.
FIRST_ACTING_CYCLE = 3
RELEASE_MARGIN = 0.25
DECK = spice.ROOT / "benches" / "cycles.sp"


def not_grown(error, previous):
    """True when a cycle's phase error (LSB) has not grown on the cycle before, or lies under one step."""
    return abs(error) <= abs(previous) or abs(error) < SIGN_LIMIT_LSB


def core_delay():
    """ckr edges by which the core's fine code trails the edge that registers a conversion, from the
    bit-exact model. The conversion's code and e are registered at the edge that reads the capture word
    whatever this delay, and the filter and fine code act on them this many edges later."""
    return fixed.code_delay()


def run_length(delay=None):
    """Reference edges the deck must hold after the first for ten judged cycles and their responses."""
    return CYCLES + 2 + (core_delay() if delay is None else delay)


def header(settings, kp, ki, enable, release, close):
    return loop.verilog_header(loop.registers(settings, kp, ki) | {
        "RESET_RELEASE_PS": f"{RESET_RELEASE * 1e12:.3f}",
        "ENABLE_PS": f"{enable * 1e12:.3f}",
        "RELEASE_PS": f"{release * 1e12:.3f}",
        "CLOSE_PS": f"{close * 1e12:.3f}",
        "WINDOW_START": f"{window_start(settings.fine_center)}",
    })


def window_start(fine_center):
    """First bit of the 64-bit window of fine bits that follow the logic, aligned to a 32-bit word."""
    return min(max(int(round((fine_center - 32) / 32)) * 32, 0), 256 - WINDOW)


def fine_drivers(start):
    """Bridges for bits start..start+63 of the fine bank, supply below the window and vss above it."""
    lines = []
    for word in range(WINDOW // 32):
        bits = range(32 * word + 31, 32 * word - 1, -1)
        lines.append(f"adrive{word} [{' '.join(f'dwindow{bit}' for bit in bits)}]")
        lines.append(f"+ [{' '.join(f'fine{start + bit}' for bit in bits)}] drive")
    lines += [f"rfine{bit} fine{bit} supply 1" for bit in range(start)]
    lines += [f"rfine{bit} fine{bit} vss 1" for bit in range(start + WINDOW, 256)]
    return "\n".join(lines) + "\n"


def control(name, start, ring="xip.ring", saved=()):
    """The run's control section: the transient, the figures it prints and a raw file of every node checked
    and of the vectors in saved."""
    nodes = ["ref", "fb", "ckr", "done", ring, "rst", "p0", "p1", "p2", "p3", "ext"]
    nodes += [f"q{bit}" for bit in range(tdc.CODES)] + [f"fine{start + bit}" for bit in range(WINDOW)]
    vectors = " ".join([f"v({node})" for node in nodes] + list(saved))
    return (f".control\nsave {vectors}\nrun\nlet tend = time[length(time)-1]\nprint tend\n"
            f"set filetype=binary\nwrite {name}.raw {vectors}\nrusage totiter\nrusage time\n.endc\n")


def simulate(where, name, settings, gains, enable, release, close, stop, deck=DECK, top=True, ring="xip.ring",
             saved=()):
    """One run of deck, with the analog top level included when top is set and ring the ring's node.

    Returns the edges of the run and its waves, which hold the vectors in saved as well.
    """
    (where / "cycles.vh").write_text(header(settings, *gains, enable, release, close))
    loop.compile_logic(where, output="cycles", top="cycles_top", extra=("cycles_top.sv",))
    parameters = {"ref_delay": REF_DELAY, "ref_period": REF_PERIOD, "pin_load": loop.PIN_LOAD,
                  "spine_load": SPINE_LOAD, "clock_load": CLOCK_LOAD, "stop_time": stop, "max_step": MAX_STEP}
    body = "".join(f".param {key}={value:.6g}\n" for key, value in parameters.items())
    if top:
        body += f".include {spice.ROOT / 'circuits' / 'vinsco_analog.sp'}\n"
    body += deck.read_text().split("\n", 1)[1]
    start = window_start(settings.fine_center)
    body += fine_drivers(start) + control(name, start, ring, saved)
    (where / "logic.log").unlink(missing_ok=True)
    spice.run(body, where, name, title=f"{deck.stem} run, {name}", stop=stop, tolerated=loop.TIME_REVERSAL)
    waves = measure.read_raw(where / f"{name}.raw")
    level = spice.corner().vdd / 2
    time = waves["time"]
    edges = {kind: measure.crossings(time, waves[f"v({node})"], level)
             for kind, node in (("ref", "ref"), ("fb", "fb"), ("ring", ring), ("ckr", "ckr"))}
    edges["ring_fall"] = measure.crossings(time, waves[f"v({ring})"], level, "fall")
    edges["release"] = measure.crossings(time, waves["v(rst)"], level, "fall")
    return edges, waves


def output_problems(waves, log, vdd, start, settle=150e-12):
    """The divider setting and fine window that the analog side holds, against what the logic sent.

    p and ext are read settle after each logged fb fall, and the fine window settle after each ckr edge.
    The log prints the fine code that a ckr edge replaces, so the code sent at one edge is the one the
    next entry prints.
    """
    time = waves["time"]
    problems = []
    moments = [entry["time"] + settle for entry in log["fbfall"] if entry["time"] + settle < time[-1]]
    bits = measure.levels_at(time, [waves[f"v({node})"] for node in ("p0", "p1", "p2", "p3", "ext")], moments,
                             vdd / 2)
    for entry, row in zip(log["fbfall"], bits):
        held = (sum(int(bit) << index for index, bit in enumerate(row[:4])), int(row[4]))
        if held != (int(entry["p"]), int(entry["ext"])):
            problems.append(f"divider holds p {held[0]} ext {held[1]} at {entry['time'] * 1e12:.1f} ps, "
                            f"the logic sent p {int(entry['p'])} ext {int(entry['ext'])}")
    edges = [(entry["time"], int(later["fine"])) for entry, later in zip(log["ckr"], log["ckr"][1:])
             if entry["time"] + settle < time[-1]]
    bits = measure.levels_at(time, [waves[f"v(fine{start + bit})"] for bit in range(WINDOW)],
                             [moment + settle for moment, _ in edges], vdd / 2)
    for (moment, sent), row in zip(edges, bits):
        expected = min(max(sent - start, 0), WINDOW)
        if row.tolist() != [1] * expected + [0] * (WINDOW - expected):
            problems.append(f"fine window holds {int(row.sum())} units after the ckr edge at "
                            f"{moment * 1e12:.1f} ps, the logic sent fine code {sent}")
    return problems


def first_residue_term(settings, gains):
    """K r (LSB) behind the first conversion, that of the fb after reference edge 1.

    ckr edge 0 comes at reference edge 0, and the conversion at edge 1 is registered at ckr edge 2 with
    the K r that edge 1 registered. The core's delay lies after that register, so it moves neither. The
    word register is preset as in the deck's core.
    """
    registers = loop.logic_registers(settings, *gains)
    logic = fixed.Loop(fcw=registers.fcw)
    for _ in range(2):
        logic.step(0, registers.fcw, registers.setpoint, registers.k_gain, registers.k_inv, registers.kp,
                   registers.ki, registers.g_inv, registers.fine_center, False, registers.dither_en)
    return logic.kr / 256


def planned_lag(settings, gains, error_lsb=OFFSET_LSB):
    """Lag of the first fb behind reference edge 1 for a phase error of error_lsb.

    The error is counted from the middle of the TDC bin, so that the logic's e rounds it.
    """
    registers = loop.logic_registers(settings, *gains)
    centre = registers.setpoint / 256 + first_residue_term(settings, gains) + 0.5
    return settings.offset_s + (centre + error_lsb) * settings.step_s


def phase_error(settings, gains, lag, term):
    """Phase error in TDC steps of an fb lagging its reference edge by lag, with the logic's K r (LSB)."""
    registers = loop.logic_registers(settings, *gains)
    return (lag - settings.offset_s) / settings.step_s - 0.5 - registers.setpoint / 256 - term


def ring_timing(edges):
    """(period, high time) of the ring over its last eight cycles in the phase run."""
    rises, falls = np.asarray(edges["ring"], float), np.asarray(edges["ring_fall"], float)
    if rises.size < 10 or falls.size < 9:
        raise measure.MeasurementError(f"the phase run shows {rises.size} ring rises, too few for its period")
    period = float(np.mean(np.diff(rises[-9:])))
    highs = [falls[falls > rise][0] - rise for rise in rises[-9:-1]]
    return period, float(np.mean(highs))


def plan(settings, edges, lag, restart_edges):
    """Enable shift and divider release that put the first fb lag behind reference edge 1.

    The ring's edges of the phase run move with the enable time once its held state has settled. The
    release is placed mid-way through a high phase, restart_edges rising edges before the launch edge,
    since the divider leaves reset on a falling input edge.
    """
    if len(edges["ref"]) < 1:
        raise measure.MeasurementError("the phase run shows no reference edge")
    rises, falls = np.asarray(edges["ring"], float), np.asarray(edges["ring_fall"], float)
    period, high = ring_timing(edges)
    launch = edges["ref"][0] + REF_PERIOD + lag - settings.divider_delay_s
    ahead = int(np.floor((launch - rises[-1]) / period))
    if ahead < 0:
        raise measure.MeasurementError("the phase run reaches past the first fb's launch edge")
    shift = launch - rises[-1] - ahead * period

    # rising edge before the release, counted back from the launch edge
    back = ahead - restart_edges
    if back >= 0:
        rise = rises[-1] + back * period
    else:
        if rises.size + back < 4:
            raise measure.MeasurementError("the release would fall in the ring's first cycles")
        rise = rises[back - 1]
        later = falls[falls > rise]
        high = later[0] - rise if later.size else high
    release = rise + shift + high / 2
    return {"shift": shift, "release": release, "logic_release": release - BRIDGE_DELAY, "period": period,
            "high": high, "launch": launch}


def preset_code(settings, period):
    """The fine code nearest the word's period, moved from the preset by the period the phase run measured
    there. The dco bench's ring carries none of the deck's loads, so its fit can be several codes off."""
    slope = model.period_slope(settings.period_fit, settings.fine_center)
    move = int(round((REF_PERIOD / settings.word - period) / slope))
    return min(max(settings.fine_center + move, 0), 256)


def shift_error(phase, edges, shift, release, enable=ENABLE_S):
    """Largest move (s) of a ring edge between the enable and the release from its phase-run edge plus the
    shift. The ring node settles from uic with an edge or two before the enable, which are left out."""
    expected = np.asarray(phase["ring"], float)
    expected = expected[expected > enable] + shift
    expected = expected[expected < release]
    found = np.asarray(edges["ring"], float)
    if expected.size < 4 or found.size < 1:
        raise measure.MeasurementError("too few ring edges before the release to compare with the phase run")
    return float(max(np.min(np.abs(found - moment)) for moment in expected))


def preset_plant(settings, done_delay_s):
    """The fitted plant of the run. The logic's reset codes are the preset ones here, so the ring runs at the
    preset's period from reset."""
    preset = dataclasses.replace(settings, reset_period_s=model.period(settings.period_fit, settings.fine_center))
    return loop.plant_of(preset, 0.0, done_delay_s)


def predict(settings, gains, edges, log, scale, close, cycles=None):
    """The model's log of the same start: its first fb at the run's first fb, its ring scaled to the
    period the phase run measured, and the deck's done delay."""
    cycles = run_length() + 1 if cycles is None else cycles
    refs, fbs = edges["ref"], edges["fb"]
    if len(refs) < 1 or len(fbs) < 1 or not log["fb"] or not log["done"]:
        raise measure.MeasurementError("no fb or done edge to start the model from")
    logged = np.array([entry["time"] for entry in log["fb"]])
    dones = np.array([entry["time"] for entry in log["done"]])
    delays = [dones[dones > moment][0] - moment for moment in logged if np.any(dones > moment)]
    if not delays:
        raise measure.MeasurementError("no done edge follows a logged fb edge")
    plant = preset_plant(settings, float(np.median(delays)))
    return model.settle(plant, loop.logic_registers(settings, *gains), cycles, fbs[0] - refs[0],
                        ref_delay=refs[0], close=close, reset_release=RESET_RELEASE, start_scale=scale)


def setting_modulus(entry):
    return 8 + int(entry["p"]) % 8 if int(entry["ext"]) else 16 + int(entry["p"])


def entry_after(entries, moment, before=None, what="entry"):
    """The first logged entry after moment, which must come before `before`."""
    later = [entry for entry in entries if entry["time"] > moment]
    if not later or (before is not None and later[0]["time"] >= before):
        raise measure.MeasurementError(f"no {what} logged between {moment * 1e12:.1f} ps and "
                                       f"{(before or moment) * 1e12:.1f} ps")
    return later[0]


def judge(settings, gains, edges, log, predicted, restart_edges):
    """Each of the ten cycles judged on its count, its phase error and the logic's response.

    Cycle n converts the n-th fb after the release (fb n-1, behind reference edge n). Its count is that
    of the division ending at that fb: the restart from the release for cycle 1, else the division
    that the modulus loaded at the fb fall two fb edges back governs, because the divider captures p
    near the end of the division running at that fall. The phase error is read from the fb and ref
    edges, and the model's from its own edges. The logic registers the conversion at the ckr edge after
    reference edge n + 1, so its code and e are printed at the next. The filter takes that e in at the
    core's delay later and its integrator and fine code are printed one edge after that.
    """
    delay = core_delay()
    acting = FIRST_ACTING_CYCLE + delay
    refs, fbs = np.asarray(edges["ref"], float), np.asarray(edges["fb"], float)
    ring, falls = np.asarray(edges["ring"], float), np.asarray(edges["ring_fall"], float)
    releases = np.asarray(edges["release"], float)
    if releases.size != 1:
        raise measure.MeasurementError(f"the divider was released {releases.size} times, not once")
    release = releases[0]
    fbs = fbs[fbs > release]
    if refs.size < run_length(delay) + 1 or fbs.size < CYCLES:
        raise measure.MeasurementError(f"{refs.size} reference and {fbs.size} fb edges, too few for {CYCLES} cycles")
    model_refs = [entry["time"] for entry in predicted["ref"]]
    model_fbs = [entry["time"] for entry in predicted["fb"]]
    if len(model_refs) < CYCLES + 1 or len(model_fbs) < CYCLES:
        raise measure.MeasurementError("the model's log is too short for ten cycles")
    # the retime flop's output can rise once while the deck settles from uic, which reset absorbs
    ckrs = [entry for entry in log["ckr"] if entry["time"] >= RESET_RELEASE]
    falls_logged = log["fbfall"]
    if not ckrs or ckrs[0]["time"] < refs[0]:
        raise measure.MeasurementError("a ckr edge came between reset and the first reference edge, or none came")
    for entry in ckrs:
        for key in ("code", "e", "integ", "modulus", "fine"):
            if key not in entry or not np.isfinite(entry[key]):
                raise measure.MeasurementError(f"the ckr entry at {entry['time'] * 1e12:.1f} ps lacks {key}")
    registers = loop.logic_registers(settings, *gains)
    low = window_start(settings.fine_center)

    # release inside a high phase
    rise = ring[ring < release]
    fall = falls[falls > release]
    if not rise.size or not fall.size:
        raise measure.MeasurementError("no ring edge around the release")
    margin = min(release - rise[-1], fall[0] - release)
    inside = fall[0] < (ring[ring > release][0] if np.any(ring > release) else np.inf)
    release_ok = bool(inside and margin >= RELEASE_MARGIN * (fall[0] - rise[-1]))

    results = []
    previous = None
    for index in range(CYCLES):
        fb = fbs[index]
        if not refs[index + 1] < fb < refs[index + 2]:
            raise measure.MeasurementError(f"fb {index} at {fb * 1e12:.1f} ps is outside reference cycle {index + 1}")
        start = release if index == 0 else fbs[index - 1]
        count = int(np.sum((ring > start) & (ring <= fb)))
        if index == 0:
            modulus = restart_edges
        elif index == 1:
            # the restart modulus comes live from the accumulator, as ckr edges 0 and 1 left it
            first = [entry_after(ckrs, refs[edge], refs[edge + 1], "ckr edge")["modulus"] for edge in (1, 2)]
            if first[0] != first[1]:
                raise measure.MeasurementError("the first division's modulus changes at ckr edge 1, where the "
                                               "divider captures it")
            modulus = int(first[0])
        else:
            modulus = setting_modulus(entry_after(falls_logged, fbs[index - 2], fbs[index - 1], "fb fall"))

        # conversion and the logic's response
        converted = entry_after(ckrs, refs[index + 3], refs[index + 4], "ckr edge")
        taken = entry_after(ckrs, refs[index + 2 + delay], refs[index + 3 + delay], "ckr edge")
        later = index + 4 + delay
        shown = entry_after(ckrs, refs[later - 1], refs[later] if later < refs.size else None, "ckr edge")
        lag = fb - refs[index + 1]
        term = (converted["code"] * 256 - registers.setpoint - converted["e"]) / 256
        error = phase_error(settings, gains, lag, term)
        model_lag = model_fbs[index] - model_refs[index + 1]
        difference = (lag - model_lag) / settings.step_s
        increment = shown["integ"] - taken["integ"]
        if not low <= shown["fine"] <= low + WINDOW:
            raise measure.MeasurementError(f"fine code {shown['fine']} left the bridged window in cycle {index + 1}")

        # checks of the cycle
        count_ok = count == modulus
        model_ok = abs(difference) <= MODEL_TOLERANCE_LSB
        falling = index + 1 < acting or not_grown(error, previous)
        sign_ok = abs(error) < SIGN_LIMIT_LSB or (np.sign(increment) == np.sign(error) and increment != 0)
        start_ok = index != 0 or (abs(error - OFFSET_LSB) <= START_TOLERANCE_LSB and release_ok)
        end_ok = index != CYCLES - 1 or abs(error) < END_LIMIT_LSB
        results.append({"cycle": index + 1, "count": count, "modulus": modulus, "error_lsb": error,
                        "model_lsb": error - difference, "difference_lsb": difference,
                        "e_lsb": converted["e"] / 256, "integ_step": int(increment), "fine": int(shown["fine"]),
                        "kr_lsb": term, "count_ok": bool(count_ok),
                        "model_ok": bool(model_ok), "falling_ok": bool(falling), "sign_ok": bool(sign_ok),
                        "start_ok": bool(start_ok), "end_ok": bool(end_ok)})
        previous = error
    return results, margin


def pairings(edges, log):
    """Divisions whose count equals the modulus loaded at the fb fall inside them (same) and at the fall one
    division earlier (next), over the divisions of the run after the second fb."""
    fbs = np.asarray(edges["fb"], float)
    fbs = fbs[fbs > edges["release"][0]]
    ring = np.asarray(edges["ring"], float)
    same = following = 0
    for index in range(2, fbs.size):
        count = int(np.sum((ring > fbs[index - 1]) & (ring <= fbs[index])))
        inside = [entry for entry in log["fbfall"] if fbs[index - 1] < entry["time"] < fbs[index]]
        earlier = [entry for entry in log["fbfall"] if fbs[index - 2] < entry["time"] < fbs[index - 1]]
        same += bool(inside) and setting_modulus(inside[0]) == count
        following += bool(earlier) and setting_modulus(earlier[0]) == count
    return same, following


def largest_difference(results):
    """Largest difference from the model, in TDC steps, over the judged cycles."""
    if not results:
        raise measure.MeasurementError("no judged cycle")
    return max(abs(row["difference_lsb"]) for row in results)


def prepare(where, word, error_lsb, **deck):
    """Settings at the corner, the phase runs and the start that puts the first fb error_lsb from lock.

    The phase run holds the divider and leaves the loop open. When its ring misses the word's period by a
    code or more, the preset moves and the phase run is repeated at the new preset. deck goes to simulate.
    Returns the settings, the PI gains, the loop's closing time, the phase run's edges, the start and the
    names of the runs.
    """
    settings = loop.settings_at_corner(where, word=word)
    gains = model.pi_gains()
    far = 1.0
    close = REF_DELAY + 1.5 * REF_PERIOD
    phase, _ = simulate(where, "phase", settings, gains, ENABLE_S, far, close, PHASE_STOP, **deck)
    preset = preset_code(settings, ring_timing(phase)[0])
    runs = ["phase"]
    if preset != settings.fine_center:
        settings = dataclasses.replace(settings, fine_center=preset)
        runs.append("preset")
        phase, _ = simulate(where, "preset", settings, gains, ENABLE_S, far, close, PHASE_STOP, **deck)
    lag = planned_lag(settings, gains, error_lsb)
    start = plan(settings, phase, lag, settings.restart_edges)
    (where / "settings.json").write_text(json.dumps(dataclasses.asdict(settings), indent=1))
    (where / "start.json").write_text(json.dumps({key: float(value) for key, value in start.items()}, indent=1))
    return settings, gains, close, phase, start, runs


def passed(row):
    return all(value for key, value in row.items() if key.endswith("_ok"))


def main():
    where = spice.folder("cycles")
    try:
        settings, gains, close, phase, start, runs = prepare(where, WORD, OFFSET_LSB)
        stop = REF_DELAY + run_length() * REF_PERIOD + 0.6e-9
        edges, waves = simulate(where, "cycles", settings, gains, ENABLE_S + start["shift"], start["logic_release"],
                                close, stop)
        log = loop.read_log(where / "logic.log")
        vdd = spice.corner().vdd
        # Icarus cannot step back after ngspice rejects a step, so every edge and level that crossed is checked
        problems = loop.edge_problems(waves, log, vdd, inputs=[("ref", "ref"), ("ckr", "ckr"), ("fb", "fb"),
                                                              ("done", "done")], step=MAX_STEP)
        problems += output_problems(waves, log, vdd, window_start(settings.fine_center))
        loop.require_agreement(where, problems)
        moved = shift_error(phase, edges, start["shift"], start["release"])
        predicted = predict(settings, gains, edges, log, start["period"] / settings.period_s, close)
        results, margin = judge(settings, gains, edges, log, predicted, settings.restart_edges)
        same, following = pairings(edges, log)
    except (spice.SimulationError, measure.MeasurementError, ValueError, StopIteration) as error:
        print(f"cycles bench failed: {error!r}", file=sys.stderr)
        return 1
    with open(where / "cycles.txt", "w") as table:
        for row in results:
            table.write(" ".join(f"{key}={value}" for key, value in row.items()) + "\n")
    runs.append("cycles")
    seconds = [spice.cpu_seconds(where, name) for name in runs]
    figures = {
        "correct": sum(passed(row) for row in results),
        "count_errors": sum(not row["count_ok"] for row in results),
        "model_errors": sum(not row["model_ok"] for row in results),
        "growth_errors": sum(not row["falling_ok"] for row in results),
        "sign_errors": sum(not row["sign_ok"] for row in results),
        "first_error_lsb": results[0]["error_lsb"],
        "last_error_lsb": results[-1]["error_lsb"],
        "model_diff_lsb": largest_difference(results),
        "release_margin_ps": margin * 1e12,
        "shift_error_ps": moved * 1e12,
        "pairing_same": same,
        "pairing_next": following,
        "word": WORD,
        "fine_preset": settings.fine_center,
        "start_ppm": (start["period"] * WORD / REF_PERIOD - 1) * 1e6,
        "points": sum(points for _, points in seconds),
        "cpu_s": sum(cpu for cpu, _ in seconds),
        "max_step_ps": MAX_STEP * 1e12,
        "time_reversals": sum(spice.occurrences(where, name, loop.TIME_REVERSAL) for name in runs),
        "edges_checked": sum(len(log[kind]) for kind in ("ref", "ckr", "fb", "done", "fbfall")),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
