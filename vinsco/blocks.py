"""Retime flop and output buffer benches."""

import sys
from pathlib import Path

import numpy as np

from vinsco import measure, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = 1 / 6e9
TARGET_EDGE = 3
LEADS = np.concatenate([np.linspace(-60e-12, -12e-12, 5), np.linspace(-9e-12, 9e-12, 19), np.linspace(15e-12, 60e-12, 4)])


def sample_response(time, clk, d, q, vdd, period):
    """(offset, delay, settle, touched) of one run, ignoring its first period (power-up).

    offset is d's 50% crossing minus the nearest clock edge, delay is clk to q of a capture at that edge (inf when q
    does not rise there), settle is the time q spends between 10% and 90% in the period after it, and touched says
    whether q moved at all in the first half of that period."""
    half = vdd / 2
    start = time[0] + period
    edges = measure.crossings(time, clk, half, "rise")
    data = measure.crossings(time, d, half, "rise")
    edges, data = edges[edges > start], data[data > start]
    if edges.size == 0 or data.size != 1:
        raise measure.MeasurementError(f"need clock edges and one rising data edge, got {edges.size} and {data.size}")
    edge = edges[np.argmin(abs(edges - data[0]))]
    if edge + period > time[-1]:
        raise measure.MeasurementError("the run ends less than a period after the sampling edge")
    rises = measure.crossings(time, q, half, "rise")
    rises = rises[rises > edge - period / 4]
    delay = rises[0] - edge if rises.size and rises[0] < edge + period / 2 else np.inf

    inside = (time >= edge) & (time <= edge + period)
    middle = inside & (q > 0.1 * vdd) & (q < 0.9 * vdd)
    settle = time[middle][-1] - edge if middle.any() else 0.0
    early = (time >= edge) & (time <= edge + period / 2)
    touched = bool(np.max(q[early]) > 0.1 * vdd)
    return data[0] - edge, delay, settle, touched


def window(offsets, delays, touched, slack=0.1):
    """(clk_to_q, setup, hold) from a sweep of the data edge against the clock edge.

    setup is how long d must lead clk for clk to q to stay within slack of its settled value. hold is the least
    lag of d behind clk beyond which the edge no longer moves q."""
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, float)[order]
    delays = np.asarray(delays, float)[order]
    touched = np.asarray(touched, bool)[order]
    if offsets.size < 3 or not np.isfinite(delays[0]):
        raise measure.MeasurementError("the sweep must start with a clean capture")
    if touched[-1]:
        raise measure.MeasurementError("the sweep must end with the data edge missed")
    nominal = delays[0]
    bar = nominal * (1 + slack)

    good = delays <= bar
    last = np.argmin(good) - 1 if not good.all() else offsets.size - 1
    if last < 0:
        raise measure.MeasurementError("no sweep point captures within the slack")
    edge = offsets[last]
    if last + 1 < offsets.size and np.isfinite(delays[last + 1]):
        share = (bar - delays[last]) / (delays[last + 1] - delays[last])
        edge = offsets[last] + share * (offsets[last + 1] - offsets[last])
    clean = np.nonzero(touched)[0]
    hold = offsets[clean[-1] + 1] if clean.size else offsets[0]
    return nominal, -edge, hold


def edge_times(time, voltage, level, low=0.2, high=0.8, edge="rise"):
    """20-80% transition times of every full edge of one polarity."""
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(time, voltage, first * level, edge)
    ends = measure.crossings(time, voltage, second * level, edge)
    spans = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            spans.append(later[0] - start)
    if not spans:
        raise measure.MeasurementError(f"no complete {edge} edge")
    return np.array(spans)


def deck(name, **fields):
    """(title, body) of a bench deck, its body filled in with fields."""
    title, _, body = (BENCHES / f"{name}.sp").read_text().partition("\n")
    return title, body.format(**fields)


def retime_sweep(where):
    vdd = spice.corner().vdd
    count = len(LEADS)
    stop = (TARGET_EDGE + 2) * PERIOD
    control = [".control"]
    for index, lead in enumerate(LEADS):
        control += [f"alterparam lead={lead:.4e}", "reset", f"tran 0.5p {stop:.4e} 0 0.5p uic",
                    "let tend = time[length(time)-1]", "print tend", f"wrdata retime_{index}.txt v(clk) v(d) v(q)"]
    control.append(".endc")
    title, body = deck("retime", period=f"{PERIOD:.6e}", edge=f"{TARGET_EDGE * PERIOD:.6e}",
                       control="\n".join(control))
    found = spice.run(body, where, "retime", title=title, stop=stop)
    if len(found.get("tend", [])) != count:
        raise spice.SimulationError(f"retime sweep ran {len(found.get('tend', []))} of {count} transients")
    rows = []
    for index in range(count):
        time, clk, data, q = measure.read_table(Path(where) / f"retime_{index}.txt", 3)
        rows.append(sample_response(time, clk, data, q, vdd, PERIOD))
    offsets, delays, settles, touched = (np.array(column) for column in zip(*rows))
    clk_to_q, setup, hold = window(offsets, delays, touched)
    with open(Path(where) / "retime_sweep.txt", "w") as table:
        table.write("offset_ps delay_ps settle_ps touched\n")
        for row in zip(offsets, delays, settles, touched):
            table.write(f"{row[0] * 1e12:.2f} {row[1] * 1e12:.2f} {row[2] * 1e12:.2f} {int(row[3])}\n")
    return {"clk_to_q_s": clk_to_q, "setup_s": setup, "hold_s": hold, "resolve_s": float(np.max(settles))}


def retime_timing(where):
    """Clock to q and setup of the retime flop at this corner, for the loop bench."""
    found = retime_sweep(where)
    return {"clk_to_q_s": found["clk_to_q_s"], "setup_s": found["setup_s"]}


def outbuf_run(where, frequency, cycles=12):
    period = 1 / frequency
    stop = cycles * period
    title, body = deck("outbuf", period=f"{period:.6e}", stop=f"{stop:.6e}")
    name = f"outbuf_{frequency / 1e9:.1f}g".replace(".", "_")
    spice.run(body, where, name, title=title, stop=stop)
    table = Path(where) / "outbuf.txt"
    time, clock, out, supply, probe = measure.read_table(table, 4)
    table.rename(Path(where) / f"{name}.txt")
    start = stop - 6 * period
    tail = time >= start
    vdd = spice.corner().vdd
    power = -vdd * np.trapezoid(supply[tail], time[tail]) / (time[-1] - start)
    charge = np.trapezoid(abs(probe[tail]), time[tail]) / 6 / 2
    late = time >= stop - 8 * period
    return {"rise_s": float(np.mean(edge_times(time[late], out[late], vdd, edge="rise"))),
            "fall_s": float(np.mean(edge_times(time[late], out[late], vdd, edge="fall"))),
            "power_w": power, "input_f": charge / vdd,
            "swing": (np.max(out[tail]) - np.min(out[tail])) / vdd}


def main():
    where = spice.folder("blocks")
    try:
        flop = retime_sweep(where)
        nominal = outbuf_run(where, 6.0e9)
        top = outbuf_run(where, 6.1e9)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1
    figures = {"clk_to_q_ps": flop["clk_to_q_s"] * 1e12, "setup_ps": flop["setup_s"] * 1e12,
               "hold_ps": flop["hold_s"] * 1e12, "resolve_ps": flop["resolve_s"] * 1e12,
               "rise_ps": nominal["rise_s"] * 1e12, "fall_ps": nominal["fall_s"] * 1e12,
               "power_mw_6ghz": nominal["power_w"] * 1e3, "input_ff": nominal["input_f"] * 1e15,
               "swing_6g1_pct": top["swing"] * 100}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
