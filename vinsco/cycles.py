"""Ten reference cycles with every analog block on transistors, started in lock with a phase offset."""

import sys

import numpy as np

from vinsco import loop, measure, model, spice

WORD = 24.0
OFFSET_LSB = 3.0
CYCLES = 10
ENABLE_S = 0.2e-9
PHASE_STOP = 3e-9
MAX_STEP = 3e-12
SPINE_LOAD = 100e-15
CLOCK_LOAD = 5e-15
WINDOW = 64


def header(settings, kp, ki, enable, release, close):
    return loop.verilog_header(loop.registers(settings, kp, ki) | {
        "RESET_RELEASE_PS": f"{loop.REF_DELAY * 0.5e12:.3f}",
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


def control(name, start):
    """The run's control section: the transient, the figures it prints and a raw file of every node checked."""
    nodes = ["ref", "fb", "ckr", "done", "xip.ring", "p0", "p1", "p2", "p3", "ext"]
    nodes += [f"q{bit}" for bit in range(32)] + [f"fine{start + bit}" for bit in range(WINDOW)]
    vectors = " ".join(f"v({node})" for node in nodes)
    return (f".control\nsave {vectors}\nrun\nlet tend = time[length(time)-1]\nprint tend\n"
            f"set filetype=binary\nwrite {name}.raw {vectors}\nrusage totiter\nrusage time\n.endc\n")


def simulate(where, name, settings, gains, enable, release, close, stop):
    (where / "cycles.vh").write_text(header(settings, *gains, enable, release, close))
    loop.compile_logic(where, output="cycles", top="cycles_top", extra=("cycles_top.sv",))
    parameters = {"ref_delay": loop.REF_DELAY, "ref_period": loop.REF_PERIOD, "pin_load": loop.PIN_LOAD,
                  "spine_load": SPINE_LOAD, "clock_load": CLOCK_LOAD, "stop_time": stop, "max_step": MAX_STEP}
    body = "".join(f".param {key}={value:.6g}\n" for key, value in parameters.items())
    body += f".include {spice.ROOT / 'circuits' / 'vinsco_analog.sp'}\n"
    body += (spice.ROOT / "benches" / "cycles.sp").read_text().split("\n", 1)[1]
    start = window_start(settings.fine_center)
    body += fine_drivers(start) + control(name, start)
    (where / "logic.log").unlink(missing_ok=True)
    spice.run(body, where, name, title=f"cycles run, {name}", stop=stop, tolerated=loop.TIME_REVERSAL)
    waves = measure.read_raw(where / f"{name}.raw")
    level = spice.corner().vdd / 2
    edges = {kind: measure.crossings(waves["time"], waves[f"v({node})"], level)
             for kind, node in (("ref", "ref"), ("fb", "fb"), ("ring", "xip.ring"), ("ckr", "ckr"))}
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


def plan(settings, edges):
    """Enable shift and divider release that put the first fb OFFSET_LSB late at reference edge 1."""
    ring = edges["ring"]
    if len(ring) < 6 or len(edges["ref"]) < 1:
        raise measure.MeasurementError("the phase run shows too few ring or reference edges")
    period = float(np.mean(np.diff(ring[-4:])))
    lock_lag = settings.offset_s + (16 + settings.k_gain / 2) * settings.step_s
    first_fb = edges["ref"][0] + loop.REF_PERIOD + lock_lag + OFFSET_LSB * settings.step_s
    launch = first_fb - settings.divider_delay_s
    shift = (launch - ring[-1]) % period
    # released a quarter period after a rising ring edge, while the ring output is high, so that the
    # divider counts restart_edges edges to its first fb
    release = launch - (settings.restart_edges - 0.25) * period
    if release < ring[-1] + shift:
        raise measure.MeasurementError("the divider would be released before the phase run's last ring edge")
    return shift, release, period, lock_lag


def judge(settings, edges, log, lock_lag):
    """Per-cycle checks: the divider's count, and the signs of the logic's error and of the ring's response."""
    refs, fbs, ring = edges["ref"], edges["fb"], edges["ring"]
    if len(refs) < CYCLES + 2 or len(fbs) < CYCLES + 2:
        raise measure.MeasurementError(f"{len(refs)} reference and {len(fbs)} fb edges, too few for {CYCLES} cycles")
    fbs = [next(edge for edge in fbs if edge > ref) for ref in refs[1:CYCLES + 3]]
    counts = [int(np.sum((ring > fbs[k]) & (ring <= fbs[k + 1]))) for k in range(CYCLES + 1)]
    periods = [(fbs[k + 1] - fbs[k]) / counts[k] for k in range(CYCLES + 1)]
    falls = log["fbfall"]
    ckrs = log["ckr"]
    results = []
    for k in range(CYCLES):
        command = next(entry for entry in falls if entry["time"] > fbs[k])
        modulus = 8 + int(command["p"]) % 8 if command["ext"] else 16 + int(command["p"])
        analog = (fbs[k] - refs[k + 1] - lock_lag) / settings.step_s
        after = [entry for entry in ckrs if entry["time"] > refs[k + 3]]
        if not after:
            raise measure.MeasurementError(f"no ckr edge logged after reference edge {k + 3}")
        error = after[0]["e"] / 256
        fine = after[0]["fine"]
        if not window_start(settings.fine_center) <= fine <= window_start(settings.fine_center) + WINDOW:
            raise measure.MeasurementError(f"fine code {fine} left the bridged window in cycle {k + 1}")
        count_ok = counts[k] == modulus
        tdc_ok = abs(analog) < 1 or np.sign(error) == np.sign(analog)
        moved = periods[k + 1] - periods[0]
        dco_ok = fine == settings.fine_center or np.sign(moved) == np.sign(fine - settings.fine_center)
        results.append({"cycle": k + 1, "count": counts[k], "modulus": modulus, "analog_lsb": analog, "e_lsb": error,
                        "fine": fine, "period_ps": periods[k + 1] * 1e12, "count_ok": count_ok, "tdc_ok": bool(tdc_ok),
                        "dco_ok": bool(dco_ok)})
    return results


def main():
    where = spice.folder("cycles")
    try:
        settings = loop.settings_at_corner(where, word=WORD)
        gains = model.pi_gains()
        far = 1.0
        phase, _ = simulate(where, "phase", settings, gains, ENABLE_S, far, far, PHASE_STOP)
        shift, release, period, lock_lag = plan(settings, phase)
        close = phase["ref"][0] + 1.5 * loop.REF_PERIOD
        stop = loop.REF_DELAY + (CYCLES + 2) * loop.REF_PERIOD + lock_lag + 0.5e-9
        edges, waves = simulate(where, "cycles", settings, gains, ENABLE_S + shift, release, close, stop)
        log = loop.read_log(where / "logic.log")
        vdd = spice.corner().vdd
        # Icarus cannot step back after ngspice rejects a step, so every edge and level that crossed is checked
        problems = loop.edge_problems(waves, log, vdd, inputs=[("ref", "ref"), ("ckr", "ckr"), ("fb", "fb"),
                                                              ("done", "done")], step=MAX_STEP)
        problems += output_problems(waves, log, vdd, window_start(settings.fine_center))
        loop.require_agreement(where, problems)
        results = judge(settings, edges, log, lock_lag)
    except (spice.SimulationError, measure.MeasurementError, ValueError, StopIteration) as error:
        print(f"cycles bench failed: {error!r}", file=sys.stderr)
        return 1
    with open(where / "cycles.txt", "w") as table:
        for row in results:
            table.write(" ".join(f"{key}={value}" for key, value in row.items()) + "\n")
    seconds, points = spice.cpu_seconds(where, "cycles")
    print(f"correct = {sum(row['count_ok'] and row['tdc_ok'] and row['dco_ok'] for row in results)}")
    print(f"count_errors = {sum(not row['count_ok'] for row in results)}")
    print(f"tdc_sign_errors = {sum(not row['tdc_ok'] for row in results)}")
    print(f"dco_sign_errors = {sum(not row['dco_ok'] for row in results)}")
    print(f"first_error_lsb = {results[0]['analog_lsb']:.4g}")
    print(f"points = {points:.6g}")
    print(f"cpu_s = {seconds:.6g}")
    print(f"max_step_ps = {MAX_STEP * 1e12:.3g}")
    print(f"time_reversals = {spice.occurrences(where, 'cycles', loop.TIME_REVERSAL)}")
    print(f"edges_checked = {sum(len(log[kind]) for kind in ('ref', 'ckr', 'fb', 'done', 'fbfall'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
