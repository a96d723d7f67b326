"""Ring DCO bench: tuning table, band fits and the figures at the corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from vinsco import measure, spice

BANDS = 32
FINES = 256
DECK = spice.ROOT / "benches" / "dco.sp"
TARGET_HZ = 6.0e9
LOW_TARGET_HZ = 4.0e9
DRIFT_BANDS = (0, 16, 31)
DRIFT_C = 20.0
TEMPERATURE_RANGE = (-20.0, 105.0)
SPREAD_PCT = 0.5
EDGE = 20e-12
STEP = 5e-12

END_POINTS = ((0, 0), (0, FINES), (BANDS - 1, 0), (BANDS - 1, FINES))
MARGIN = 1.25

# ceiling of the period in ps against band + fine/64 for the run that measures the four extreme points,
# about twice the slowest ring seen at ss
CEILING_PS = (300.0, 45.0)


def ceiling(band, fine):
    base, slope = CEILING_PS
    return (base + slope * (band + fine / 64)) * 1e-12


def estimate(band, fine, ends):
    """Upper estimate of the period of one tuning point, from the periods of the four extreme points.

    The period is interpolated bilinearly in band and fine code and raised by MARGIN. The band switches hide
    part of their capacitance in the fast bands, so the measured periods lie on or below the interpolation.
    """
    if set(ends) != set(END_POINTS):
        raise ValueError(f"extreme periods must be given at exactly {END_POINTS}")
    if not all(np.isfinite(value) and value > 0 for value in ends.values()):
        raise ValueError("extreme periods must be positive and finite")
    x, y = band / (BANDS - 1), fine / FINES
    weights = {(0, 0): (1 - x) * (1 - y), (0, FINES): (1 - x) * y,
               (BANDS - 1, 0): x * (1 - y), (BANDS - 1, FINES): x * y}
    return MARGIN * sum(weights[point] * ends[point] for point in END_POINTS)


def check_point(band, fine):
    if not (isinstance(band, (int, np.integer)) and isinstance(fine, (int, np.integer))):
        raise ValueError(f"band and fine code must be integers, not {band!r} and {fine!r}")
    if not (0 <= band < BANDS and 0 <= fine <= FINES):
        raise ValueError(f"no tuning point at band {band}, fine code {fine}")


def schedule(periods, startup=False):
    """Time windows of a sweep from an upper period estimate per point: [(start, settle, stop)] and the end."""
    windows = []
    start = 100e-12
    for index, period in enumerate(periods):
        if not (np.isfinite(period) and period > 0):
            raise ValueError(f"period estimate {period!r} is not positive")
        settle = start + (12 if index == 0 and startup else 1.5) * period + EDGE
        stop = settle + 4 * period
        windows.append((start, settle, stop))
        start = stop
    return windows, start + 20e-12


def pwl(levels, times):
    """PWL text for a control that takes levels[k] from times[k] on, with EDGE transitions."""
    pairs = [(0.0, levels[0])]
    for level, before, time in zip(levels[1:], levels[:-1], times[1:]):
        if level != before:
            pairs += [(time, before), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{t:.4g} {v:g}" for t, v in pairs) + ")"


def deck(points, windows, stop, vdd, table):
    times = [window[0] for window in windows]
    sources = []
    for bit in range(5):
        levels = [vdd if band >> bit & 1 else 0.0 for band, _ in points]
        sources.append(f"Vband{bit} band{bit} 0 {pwl(levels, times)}")
    for unit in range(FINES):
        levels = [vdd if unit < fine else 0.0 for _, fine in points]
        sources.append(f"Vfine{unit} fine{unit} 0 {pwl(levels, times)}")
    fine_ports = "\n".join("+ " + " ".join(f"fine{16 * row + unit}" for unit in range(16)) for row in range(16))
    return DECK.read_text().format(sources="\n".join(sources), fine_ports=fine_ports, vdd=vdd,
                                   en_start=f"{40e-12:g}", en_end=f"{40e-12 + EDGE:g}",
                                   step=f"{STEP:g}", stop=f"{stop:g}", table=table)


def period_in(rises, start, stop, least=3):
    """Mean period of the rising edges inside [start, stop]; fails on fewer than least periods."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < least + 1:
        raise measure.MeasurementError(f"{inside.size} edges between {start:g} and {stop:g} s, "
                                       f"fewer than {least + 1}")
    return (inside[-1] - inside[0]) / (inside.size - 1), inside


def sweep(where, points, name, startup=False, periods=None, temperature=None):
    """One transient through points; returns frequencies, and the supply power and start-up of the first.

    periods holds an upper period estimate for each point and sets its time window. A temperature other than
    the corner's goes in as a .temp card after its header.
    """
    for band, fine in points:
        check_point(band, fine)
    if not points:
        raise ValueError("no tuning points")
    if periods is None or len(periods) != len(points):
        raise ValueError("one period estimate is needed for each tuning point")
    where = Path(where)
    corner = spice.corner()
    windows, stop = schedule(periods, startup)
    table = f"{name}.txt"
    body = deck(points, windows, stop, corner.vdd, table)
    if temperature is not None:
        body += f"\n.temp {temperature:g}\n"
    spice.run(body, where, name, stop=stop)
    time, out, current = measure.read_table(where / table, 2)
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")
    found = []
    for _, settle, end in windows:
        period, _ = period_in(rises, settle, end)
        found.append(1 / period)
    extra = {}
    if startup:
        _, settle, end = windows[0]
        _, edges = period_in(rises, settle, end)
        mask = (time >= edges[0]) & (time <= edges[-1])
        extra["power_w"] = -corner.vdd * np.trapezoid(current[mask], time[mask]) / (edges[-1] - edges[0])
        after = rises[rises > 40e-12 + EDGE / 2]
        if after.size < 10 or after[9] > settle:
            raise measure.MeasurementError("fewer than ten edges before the first window")
        extra["startup_s"] = after[9] - (40e-12 + EDGE / 2)
    return found, extra


def extremes(where):
    """{point: period} of the four extreme tuning points, with time windows from CEILING_PS."""
    found, _ = sweep(where, END_POINTS, "extremes", periods=[ceiling(*point) for point in END_POINTS])
    return {point: 1 / frequency for point, frequency in zip(END_POINTS, found)}


def tuning(where, points, ends=None):
    """{(band, fine): frequency_hz} of a list of (band, fine) points, in one ngspice run.

    ends holds the periods of the extreme points (from extremes), measured first when not given.
    """
    points = list(dict.fromkeys((int(band), int(fine)) for band, fine in points))
    ends = ends or extremes(where)
    found, _ = sweep(where, points, "tuning", periods=[estimate(band, fine, ends) for band, fine in points])
    return dict(zip(points, found))


def fit_periods(codes, periods):
    """Quadratic fit of period against fine code: {"codes", "periods", "coefficients" (a0, a1, a2)}."""
    codes = np.asarray(codes, float)
    periods = np.asarray(periods, float)
    if codes.shape != periods.shape or codes.size < 3 or np.unique(codes).size < 3:
        raise ValueError("a fit needs three or more distinct fine codes with one period each")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be positive and finite")
    coefficients = np.polynomial.polynomial.polyfit(codes, periods, 2)
    return {"codes": codes.tolist(), "periods": periods.tolist(), "coefficients": coefficients.tolist()}


def period(fit, fine):
    """Period in seconds at fine code fine from a band fit."""
    a0, a1, a2 = fit["coefficients"]
    return a0 + a1 * fine + a2 * fine ** 2


def fit_band(where, band, codes=(0, 64, 128, 192, 256), ends=None):
    """Period against fine code in one band, from one run: {"band", "codes", "periods", "coefficients"}."""
    found = tuning(where, [(band, code) for code in codes], ends)
    fit = fit_periods(list(codes), [1 / found[(band, code)] for code in codes])
    fit["band"] = band
    return fit


def nearest_band(frequencies, target_hz):
    """Band of {band: frequency at mid fine code} nearest the target, as a ratio."""
    if not frequencies:
        raise ValueError("no band frequencies")
    return min(sorted(frequencies), key=lambda band: abs(np.log(frequencies[band] / target_hz)))


def find_band(where, frequency_hz):
    """(band, fit) of the band that reaches frequency_hz nearest its mid fine code.

    Bands are measured at both fine ends, first around a guess from the extreme points and then outwards
    until the chosen band has both neighbours measured. A target beyond every band gets the end band whose
    mid-range frequency is nearest.
    """
    ends = extremes(where)
    first = (ends[(0, 0)] + ends[(0, FINES)]) / 2
    last = (ends[(BANDS - 1, 0)] + ends[(BANDS - 1, FINES)]) / 2
    guess = int(round((1 / frequency_hz - first) / (last - first) * (BANDS - 1)))
    low = min(max(guess - 2, 0), BANDS - 5)
    wanted = set(range(low, low + 5))
    table = {}
    while wanted:
        table |= tuning(where, [(band, fine) for band in sorted(wanted) for fine in (0, FINES)], ends)
        measured = sorted({band for band, _ in table})
        try:
            band, _ = operating_point(table, frequency_hz)
            step = (band - 1, band + 1)
        except measure.MeasurementError:
            # no measured band reaches the target, so extend towards it
            if frequency_hz > table[(measured[0], 0)]:
                step = (measured[0] - 2, measured[0] - 1)
            else:
                step = (measured[-1] + 1, measured[-1] + 2)
        wanted = {other for other in step if 0 <= other < BANDS and other not in measured}

    try:
        band, _ = operating_point(table, frequency_hz)
    except measure.MeasurementError:
        middle = {band: 2 / (1 / table[(band, 0)] + 1 / table[(band, FINES)]) for band in measured}
        band = nearest_band(middle, frequency_hz)
    return band, fit_band(where, band, ends=ends)


def overlap(table):
    """Least overlap of adjacent bands in percent of the wider band, with its lower band.

    table holds {(band, 0): f, (band, 256): f}; a higher band code gives a lower frequency.
    """
    bands = sorted({band for band, _ in table})
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError("overlap needs two or more adjacent bands")
    worst = None
    for band in bands[:-1]:
        top, bottom = table[(band, 0)], table[(band, FINES)]
        next_top, next_bottom = table[(band + 1, 0)], table[(band + 1, FINES)]
        if not (top > bottom and next_top > next_bottom):
            raise ValueError(f"band {band} or {band + 1} does not fall with the fine code")
        share = 100 * (next_top - bottom) / max(top - bottom, next_top - next_bottom)
        if worst is None or share < worst[0]:
            worst = (share, band)
    return worst


def operating_point(table, target_hz):
    """(band, fine code) nearest the target, from band ends, with the period taken linear in the fine code."""
    best = None
    for band in sorted({band for band, _ in table}):
        top, bottom = 1 / table[(band, 0)], 1 / table[(band, FINES)]
        code = FINES * (1 / target_hz - top) / (bottom - top)
        if 0 <= code <= FINES and (best is None or abs(code - FINES / 2) < abs(best[1] - FINES / 2)):
            best = (band, code)
    if best is None:
        raise measure.MeasurementError(f"no band reaches {target_hz / 1e9:g} GHz")
    return best[0], int(round(best[1]))


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = (0, 64, 128, 192, 256)
    found = tuning(spice.folder("dco"), [(band, code) for band in range(BANDS) for code in codes])
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, BANDS))
    for band in range(BANDS):
        axes.plot(codes, [found[(band, code)] / 1e9 for code in codes], color=colours[band], lw=1)
    axes.axhspan(3.95, 6.10, color="0.9", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, bands 0 (top) to 31, schematic at {spice.corner().name}")
    axes.set_xlim(0, FINES)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def drift_temperature(temperature):
    """The second temperature of a drift run: 20 C hotter, or colder where that leaves the range."""
    hotter = temperature + DRIFT_C
    return hotter if hotter <= TEMPERATURE_RANGE[1] else temperature - DRIFT_C


def drift_pct(cool, warm):
    """({band: percent}, worst percent) of the frequency change between two runs of the same points.

    Each drift is the size of the change as a share of the first run's frequency."""
    if set(cool) != set(warm) or not cool:
        raise ValueError("drift needs the same tuning points in both runs")
    values = [cool[point] for point in cool] + [warm[point] for point in warm]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError("drift frequencies must be positive and finite")
    shares = {point[0]: 100 * abs(warm[point] / cool[point] - 1) for point in sorted(cool)}
    return shares, max(shares.values())


def span_pct(centre, top, bottom):
    """(up, down, least) reach in percent from the centre frequency to the fastest and slowest codes."""
    if not all(np.isfinite(value) and value > 0 for value in (centre, top, bottom)):
        raise ValueError("span frequencies must be positive and finite")
    if not top > centre > bottom:
        raise ValueError(f"span frequencies out of order: {top:g}, {centre:g}, {bottom:g}")
    up, down = 100 * (top / centre - 1), 100 * (1 - bottom / centre)
    return up, down, min(up, down)


def fine_need_pct(drift, band_step):
    """Reach needed either side of mid code: the drift, half a band step and the spread."""
    if drift < 0 or band_step <= 0:
        raise ValueError("drift must not be negative and the band step must be positive")
    return drift + band_step / 2 + SPREAD_PCT


def near(edges, target_hz):
    """Operating point, fine step points and span points of one target frequency."""
    band, code = operating_point(edges, target_hz)
    below, above = max(code - 16, 0), min(code + 16, FINES)
    neighbour = band + 1 if band < BANDS - 1 else band - 1
    return {"band": band, "code": code, "below": below, "above": above,
            "points": [(band, code), (band, below), (band, above), (neighbour, code),
                       (band, FINES // 2), (band, 0), (band, FINES)]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the tuning plot to this file instead of the figures")
    args = parser.parse_args(argv)
    if args.plot:
        plot(args.plot)
        return 0
    where = spice.folder("dco")
    corner = spice.corner()
    ends = extremes(where)

    edges = tuning(where, [(band, fine) for band in range(BANDS) for fine in (0, FINES)], ends)
    share, _ = overlap(edges)
    (where / "band_ends.csv").write_text("band,fine,frequency_ghz\n" + "".join(
        f"{band},{fine},{edges[(band, fine)] / 1e9:.5f}\n" for band, fine in sorted(edges)))
    print(f"f_low_ghz = {edges[(BANDS - 1, FINES)] / 1e9:.4f}")
    print(f"f_high_ghz = {edges[(0, 0)] / 1e9:.4f}")
    print(f"overlap_pct = {share:.2f}")

    # 6 GHz first, so that its first point gives the power and start-up
    targets = {"6ghz": near(edges, TARGET_HZ), "4ghz": near(edges, LOW_TARGET_HZ)}
    points = [point for target in targets.values() for point in target["points"]]
    found, extra = sweep(where, points, "detail", startup=True,
                         periods=[estimate(band, fine, ends) for band, fine in points])
    measured = {}
    for name, target in targets.items():
        values = dict(zip(target["points"], found[:len(target["points"])]))
        found = found[len(target["points"]):]
        band, code = target["band"], target["code"]
        below, above = target["below"], target["above"]
        neighbour = target["points"][3][0]
        measured[name] = {
            "fine_step": 100 * (values[(band, below)] / values[(band, above)] - 1) / (above - below),
            "band_step": 100 * abs(values[(band, code)] / values[(neighbour, code)] - 1),
            "span": span_pct(values[(band, FINES // 2)], values[(band, 0)], values[(band, FINES)]),
            "band": band}

    warm = drift_temperature(corner.temp)
    drift_points = [(band, FINES // 2) for band in DRIFT_BANDS]
    periods = [estimate(band, fine, ends) for band, fine in drift_points]
    cool, _ = sweep(where, drift_points, "drift_cool", periods=periods)
    hot, _ = sweep(where, drift_points, "drift_warm", periods=[1.2 * value for value in periods], temperature=warm)
    drifts, worst = drift_pct(dict(zip(drift_points, cool)), dict(zip(drift_points, hot)))

    for name, values in measured.items():
        print(f"fine_step_pct_{name} = {values['fine_step']:.4f}")
    for name, values in measured.items():
        print(f"band_step_pct_{name} = {values['band_step']:.3f}")
    print(f"power_mw_6ghz = {extra['power_w'] * 1e3:.3f}")
    print(f"startup_ns = {extra['startup_s'] * 1e9:.4f}")
    print(f"drift_c = {warm - corner.temp:g}")
    for band, value in drifts.items():
        print(f"drift_pct_band{band} = {value:.3f}")
    print(f"drift_pct_max = {worst:.3f}")
    spans, needs = [], []
    for name, values in measured.items():
        up, down, least = values["span"]
        need = fine_need_pct(worst, values["band_step"])
        spans.append(least)
        needs.append(need)
        print(f"fine_span_up_pct_{name} = {up:.3f}")
        print(f"fine_span_down_pct_{name} = {down:.3f}")
        print(f"fine_need_pct_{name} = {need:.3f}")
    print(f"fine_span_pct = {min(spans):.3f}")
    print(f"fine_need_pct = {max(needs):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
