"""Retime flop and output buffer benches."""

import sys
from pathlib import Path

import numpy as np

from vinsco import measure, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = 1 / 6e9
# the ring's top at ss (dco bench f_high_ghz, 6.907 GHz), the shortest period ckr must settle within
FASTEST = 1 / 6.907e9
SPINE = 6.1e9
TARGET_EDGE = 3
LEADS = np.concatenate([np.linspace(-60e-12, -12e-12, 5), np.linspace(-9e-12, 9e-12, 19), np.linspace(15e-12, 60e-12, 4)])


def sample_response(time, clk, d, q, vdd, period):
    """(offset, delay, settle, touched) of one run, ignoring its first period (power-up).

    offset is d's 50% crossing minus the nearest clock edge, delay is clk to q of a capture at that edge (inf when q
    does not rise there), settle is the last time after the edge that q is between 10% and 90%, and touched says
    whether q moved at all in the first half of the period. A q still between 10% and 90% a period after the edge
    is followed into the next period, so it reads longer than the period."""
    half = vdd / 2
    start = time[0] + period
    edges = measure.crossings(time, clk, half, "rise")
    data = measure.crossings(time, d, half, "rise")
    edges, data = edges[edges > start], data[data > start]
    if edges.size == 0 or data.size != 1:
        raise measure.MeasurementError(f"need clock edges and one rising data edge, got {edges.size} and {data.size}")
    edge = edges[np.argmin(abs(edges - data[0]))]
    if edge + 2 * period > time[-1]:
        raise measure.MeasurementError("the run ends less than two periods after the sampling edge")
    rises = measure.crossings(time, q, half, "rise")
    rises = rises[rises > edge - period / 4]
    delay = rises[0] - edge if rises.size and rises[0] < edge + period / 2 else np.inf

    band = (q > 0.1 * vdd) & (q < 0.9 * vdd)
    inside = (time >= edge) & (time <= edge + period)
    if band[inside][-1]:
        inside = (time >= edge) & (time <= edge + 2 * period)
    middle = inside & band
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


def settle_share(settles, period):
    """Longest settling of a sweep as a share of the period."""
    settles = np.asarray(settles, float)
    if settles.size == 0 or not np.all(np.isfinite(settles)) or np.any(settles < 0) or period <= 0:
        raise measure.MeasurementError("settling needs finite, non-negative times and a period")
    return float(np.max(settles) / period)


def retime_runs(where, name, period, leads, skew):
    """sample_response of one transient for each lead of the reference edge, moved early by skew."""
    vdd = spice.corner().vdd
    stop = (TARGET_EDGE + 3) * period
    control = [".control"]
    for index, lead in enumerate(leads):
        control += [f"alterparam lead={lead - skew:.4e}", "reset", f"tran 0.5p {stop:.4e} 0 0.5p uic",
                    "let tend = time[length(time)-1]", "print tend", f"wrdata {name}_{index}.txt v(clk) v(d) v(q)"]
    control.append(".endc")
    title, body = deck("retime", period=f"{period:.6e}", edge=f"{TARGET_EDGE * period:.6e}",
                       control="\n".join(control))
    found = spice.run(body, where, name, title=title, stop=stop)
    if len(found.get("tend", [])) != len(leads):
        raise spice.SimulationError(f"{name} ran {len(found.get('tend', []))} of {len(leads)} transients")
    rows = []
    for index in range(len(leads)):
        time, clk, data, q = measure.read_table(Path(where) / f"{name}_{index}.txt", 3)
        rows.append(sample_response(time, clk, data, q, vdd, period))
    return rows


def retime_sweep(where, period=PERIOD, name="retime"):
    """Clock to q, setup, hold and the longest settling of the retime flop, d swept through its aperture.

    The receiver's delay is measured first with one early edge, so the sweep is centred on the clock edge."""
    early = retime_runs(where, f"{name}_skew", period, [-40e-12], 0.0)[0]
    skew = early[0] + 40e-12
    rows = retime_runs(where, name, period, LEADS, skew)
    offsets, delays, settles, touched = (np.array(column) for column in zip(*rows))
    clk_to_q, setup, hold = window(offsets, delays, touched)
    with open(Path(where) / f"{name}_sweep.txt", "w") as table:
        table.write("offset_ps delay_ps settle_ps touched\n")
        for row in zip(offsets, delays, settles, touched):
            table.write(f"{row[0] * 1e12:.2f} {row[1] * 1e12:.2f} {row[2] * 1e12:.2f} {int(row[3])}\n")
    return {"clk_to_q_s": clk_to_q, "setup_s": setup, "hold_s": hold, "resolve_s": float(np.max(settles)),
            "settle_share": settle_share(settles, period)}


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
    rises = edge_times(time[late], out[late], vdd, edge="rise")
    falls = edge_times(time[late], out[late], vdd, edge="fall")
    return {"rise_s": float(np.mean(rises)), "fall_s": float(np.mean(falls)),
            "worst_rise_s": float(np.max(rises)), "worst_fall_s": float(np.max(falls)),
            "power_w": power, "input_f": charge / vdd, "swing": swing(out[tail], vdd)}


def swing(out, vdd):
    """Smallest high less largest low of a clock, as a share of vdd, from the levels around each pulse."""
    out = np.asarray(out, float)
    if out.size < 3 or not np.all(np.isfinite(out)):
        raise measure.MeasurementError("no output to measure")
    high = out > vdd / 2
    turns = np.flatnonzero(np.diff(high.astype(int))) + 1
    pieces = np.split(out, turns)[1:-1]
    if len(pieces) < 2:
        raise measure.MeasurementError("the output never crosses half vdd twice")
    highs = [piece.max() for piece in pieces if piece[0] > vdd / 2]
    lows = [piece.min() for piece in pieces if piece[0] <= vdd / 2]
    if not highs or not lows:
        raise measure.MeasurementError("the output needs a whole high and a whole low")
    return float((min(highs) - max(lows)) / vdd)


def main():
    where = spice.folder("blocks")
    try:
        flop = retime_sweep(where, FASTEST, "retime_fastest")
        nominal = outbuf_run(where, 6.0e9)
        top = outbuf_run(where, SPINE)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1
    figures = {"clk_to_q_ps": flop["clk_to_q_s"] * 1e12, "setup_ps": flop["setup_s"] * 1e12,
               "hold_ps": flop["hold_s"] * 1e12, "resolve_ps": flop["resolve_s"] * 1e12,
               "settle_pct": flop["settle_share"] * 100,
               "rise_ps": nominal["rise_s"] * 1e12, "fall_ps": nominal["fall_s"] * 1e12,
               "power_mw_6ghz": nominal["power_w"] * 1e3, "input_ff": nominal["input_f"] * 1e15,
               "swing_6g1_pct": top["swing"] * 100, "rise_6g1_pct": top["worst_rise_s"] * SPINE * 100,
               "fall_6g1_pct": top["worst_fall_s"] * SPINE * 100}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
