"""Plant of the loop model fitted to the dco, tdc, divider and retime benches at one corner."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from vinsco import dco, measure, model, spice, tdc

# bands with one bit set give the band weights, 11 and 22 show how they add
TABLE_POINTS = [(band, fine) for band in (16, 1, 2, 4, 8, 11, 22) for fine in (0, dco.FINES)] + \
    [(0, 128), (16, 128), (31, 128)]
DRIFT_POINTS = [(0, 128), (16, 128), (31, 128)]
RING_TERMS = {"band_weights": 4, "polynomial": 4, "slope": 3, "curvature": 2}
# the tdc's thresholds are also taken this far either side of the corner's temperature, for the wake
TDC_DRIFT_C = 20.0
# divider.delays times its divisions with a 6 GHz input
DIVIDER_BENCH_HZ = 6.0e9


@dataclass
class Fit:
    """Block figures of one corner that the plant is built from, in seconds."""

    corner: str
    temperature: float
    ring: dict
    thresholds: list
    done_delay_s: float
    divider_delay_s: dict
    fb_width_s: dict
    restart_edges: int
    clk_to_q_s: float
    setup_s: float
    source: str = ""
    checks: dict = field(default_factory=dict)
    generated_by: str = ""
    thresholds_minus20: list = None
    thresholds_plus20: list = None

    def __post_init__(self):
        check(self)

    @property
    def step_s(self):
        return measure.linearity(self.thresholds)[0]

    def ring_model(self):
        ring = self.ring
        return model.Ring(*(tuple(ring[name]) for name in RING_TERMS), tuple(ring["drift"]), ring["startup_s"])

    def divider_delay(self, modulus):
        return self.divider_delay_s[str(nearest(self.divider_delay_s, modulus))]

    def fb_width(self, modulus, period=None):
        """fb pulse width; it lasts a fixed number of input periods, so it scales with the ring's period."""
        width = self.fb_width_s[str(nearest(self.fb_width_s, modulus))]
        return width if period is None else width * period * DIVIDER_BENCH_HZ

    def thresholds_at(self, warming):
        """TDC thresholds at warming C over the corner's temperature, each interpolated between the tables at
        -20, 0 and +20 C, and extended along the nearer outer pair beyond them."""
        return drifted_thresholds(self.thresholds_minus20, self.thresholds, self.thresholds_plus20, warming)

    def largest_drift_pct(self):
        """The ring's largest frequency drift for 20 C over the drift run's bands, in percent."""
        return max(self.ring["drift_pct"].values())

    def k_gain(self, band, fine, warming=0.0):
        """Tdco/D, the TDC codes in one DCO period."""
        return float(self.ring_model().period(band, fine, warming)) / self.step_s

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def nearest(table, modulus):
    """The measured modulus that serves for this one: the same divider configuration (range extension
    below 16), the closest count."""
    known = sorted(int(key) for key in table)
    same = [other for other in known if (other >= 16) == (modulus >= 16)] or known
    return min(same, key=lambda other: abs(other - modulus))


def drifted_thresholds(minus, own, plus, warming):
    tables = np.array([minus, own, plus], float)
    if not np.isfinite(warming):
        raise ValueError(f"warming {warming!r} is not finite")
    share = warming / TDC_DRIFT_C
    if share >= 0:
        return list(tables[1] + share * (tables[2] - tables[1]))
    return list(tables[1] + share * (tables[1] - tables[0]))


def checked_thresholds(values, name):
    if not isinstance(values, list) or len(values) != tdc.CODES or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise ValueError(f"{name} must be {tdc.CODES} numbers")
    measure.linearity(values)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise")


def positive(value, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")


OLD_TABLE = "a plant table made before it must be made again (make plant-tables)"


def check(fit):
    """Refuse a fit that can't describe a working plant."""
    ring = fit.ring
    if not isinstance(ring, dict) or set(ring) < set(RING_TERMS) | {"drift", "startup_s"}:
        raise ValueError(f"ring needs {', '.join(RING_TERMS)}, drift and startup_s")
    for name, size in list(RING_TERMS.items()) + [("drift", 2)]:
        values = ring[name]
        if not isinstance(values, list) or len(values) != size or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"ring {name} must be {size} finite numbers, not {values!r}")
    if not (isinstance(ring["startup_s"], (int, float)) and 0 <= ring["startup_s"] < 1e-9):
        raise ValueError(f"ring start-up {ring['startup_s']!r} s is not between 0 and 1 ns")
    drifts = ring.get("drift_pct")
    if drifts is None:
        raise ValueError(f"the plant has no ring drift for 20 C by band (ring drift_pct), which the wake needs; "
                         f"{OLD_TABLE}")
    if not isinstance(drifts, dict) or not drifts or not all(
            str(band).isdigit() and int(band) < 32 and isinstance(value, (int, float)) and math.isfinite(value)
            and value >= 0 for band, value in drifts.items()):
        raise ValueError(f"ring drift_pct must map bands to the percent drift for 20 C, not {drifts!r}")
    bands, fines = np.meshgrid(np.arange(32), np.arange(0, 257, 32))
    periods = fit.ring_model().period(bands, fines)
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("the ring fit gives a period that is not positive inside its range")
    if len(fit.thresholds) != tdc.CODES:
        raise ValueError(f"{len(fit.thresholds)} TDC thresholds, not {tdc.CODES}")
    measure.linearity(fit.thresholds)
    if np.any(np.diff(fit.thresholds) <= 0):
        raise ValueError("TDC thresholds must rise")
    for name, degrees in (("thresholds_minus20", -TDC_DRIFT_C), ("thresholds_plus20", TDC_DRIFT_C)):
        if getattr(fit, name) is None:
            raise ValueError(f"the plant has no TDC thresholds at {degrees:+g} C ({name}), which the wake needs; "
                             f"{OLD_TABLE}")
        checked_thresholds(getattr(fit, name), name)
    for name in ("done_delay_s", "clk_to_q_s", "setup_s"):
        positive(getattr(fit, name), name)
    for name in ("divider_delay_s", "fb_width_s"):
        table = getattr(fit, name)
        if not isinstance(table, dict) or not table:
            raise ValueError(f"{name} must map moduli to seconds")
        for key, value in table.items():
            if not str(key).isdigit() or not 8 <= int(key) <= 31:
                raise ValueError(f"{name} holds modulus {key!r}")
            positive(value, f"{name}[{key}]")
    if not isinstance(fit.restart_edges, int) or not 1 <= fit.restart_edges <= 64:
        raise ValueError(f"restart_edges {fit.restart_edges!r} is not a small positive count")


def load(path):
    """A Fit from its JSON file; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no plant file {path}")
    try:
        data = json.loads(path.read_text())
        return Fit(**{key: value for key, value in data.items() if not key.startswith("_")})
    except (json.JSONDecodeError, TypeError, KeyError) as error:
        raise ValueError(f"{path} is not a plant fit: {error}") from None
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def fit_ring(periods):
    """Ring terms ({name: list}, as model.Ring takes them) fitted to {(band, fine): period}, and the worst
    residual as a share of the period."""
    from scipy.optimize import least_squares

    if not periods:
        raise ValueError("no ring periods")
    points = sorted(periods)
    values = np.array([periods[point] for point in points], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("ring periods must be positive and finite")
    bands = np.array([band for band, _ in points])
    fines = np.array([fine for _, fine in points], float)
    count = sum(RING_TERMS.values())
    if len(points) <= count or np.unique(bands).size < 7 or np.unique(fines).size < 3:
        raise ValueError(f"{len(points)} ring points do not determine the {count} terms of the fit")

    def unpack(vector):
        found, start = {}, 0
        for name, size in RING_TERMS.items():
            found[name] = [float(value) for value in vector[start:start + size]]
            start += size
        return found

    def residual(vector):
        terms = unpack(vector)
        ring = model.Ring(*(tuple(terms[name]) for name in RING_TERMS))
        return ring.period(bands, fines) / values - 1

    # start from binary band weights and a cubic through the fine-code-0 points
    binary = model.band_capacitance((2, 4, 8, 16), bands)
    low = fines == 0
    polynomial = np.polynomial.polynomial.polyfit(binary[low], values[low], 3)
    span = np.mean([periods[(band, 256)] - periods[(band, 0)] for band in set(bands)
                    if (band, 256) in periods and (band, 0) in periods] or [0.0])
    start = np.concatenate([[2, 4, 8, 16], polynomial, [span, 0, 0], [0, 0]])
    scale = np.concatenate([[1, 1, 1, 1], np.abs(polynomial) + 1e-15, [abs(span) + 1e-15] * 3,
                            [abs(span) + 1e-15] * 2])
    solution = least_squares(lambda vector: residual(vector * scale), start / scale, xtol=1e-12, ftol=1e-12)
    terms = unpack(solution.x * scale)
    return terms, float(np.max(np.abs(residual(solution.x * scale))))


def fit_drift(cool, warm, degrees):
    """(relative period change a degree, its change a band code) from the same points at two temperatures."""
    if set(cool) != set(warm) or not cool:
        raise ValueError("drift needs the same tuning points at both temperatures")
    if not degrees:
        raise ValueError("drift needs two different temperatures")
    bands = np.array([band for band, _ in sorted(cool)], float)
    relative = np.array([(warm[point] / cool[point] - 1) / degrees for point in sorted(cool)])
    if not np.all(np.isfinite(relative)):
        raise ValueError("drift periods must be finite")
    if np.unique(bands).size < 2:
        return float(np.mean(relative)), 0.0
    slope, intercept = np.polyfit(bands, relative, 1)
    return float(intercept), float(slope)


def startup_delay(rises, enable, period, settled):
    """Start-up delay of the ring: where its settled edges, extended back, put the first edge after enable."""
    rises = np.asarray(rises, float)
    after = rises[rises > enable]
    steady = after[after >= settled]
    if after.size == 0 or steady.size < 2:
        raise measure.MeasurementError("too few ring edges after enable to find the start-up delay")
    first = np.searchsorted(after, steady[0])
    return float(steady[0] - first * period - enable)


def ring_sweep(where, points, name, ends, temperature=None, startup=False):
    """{(band, fine): period} of tuning points in one run, at the corner's temperature or another.

    The deck is the dco bench's own; a .temp card after the corner's header overrides its temperature.
    With startup, the first point's start-up delay is returned as well."""
    for band, fine in points:
        dco.check_point(band, fine)
    corner = spice.corner()
    periods = [dco.estimate(band, fine, ends) for band, fine in points]
    windows, stop = dco.schedule(periods, startup)
    table = f"{name}.txt"
    body = dco.deck(points, windows, stop, corner.vdd, table)
    if temperature is not None:
        body += f"\n.temp {temperature:g}\n"
    spice.run(body, where, name, stop=stop)
    time, out, _ = measure.read_table(Path(where) / table, 2)
    rises = measure.crossings(time, out, corner.vdd / 2, "rise")
    found = {}
    for point, (_, settle, end) in zip(points, windows):
        period, _ = dco.period_in(rises, settle, end)
        found[point] = period
    if not startup:
        return found
    enable = 40e-12 + dco.EDGE / 2
    return found, startup_delay(rises, enable, found[points[0]], windows[0][1])


def measure_ring(where):
    where = Path(where)
    corner = spice.corner()
    ends = dco.extremes(where)
    periods = dict(ends)
    table, startup = ring_sweep(where, TABLE_POINTS, "table", ends, startup=True)
    periods |= table
    terms, residual = fit_ring(periods)
    other = dco.drift_temperature(corner.temp)
    drifted = ring_sweep(where, DRIFT_POINTS, "drift", ends, temperature=other)
    own = {point: periods[point] for point in DRIFT_POINTS}
    drift = fit_drift(own, drifted, other - corner.temp)
    # the dco bench's drift figure, a frequency change, from this run's own points
    shares, _ = dco.drift_pct({point: 1 / value for point, value in own.items()},
                              {point: 1 / value for point, value in drifted.items()})
    return {**terms, "drift": list(drift), "drift_pct": {str(band): value for band, value in shares.items()},
            "startup_s": startup,
            "measured": {f"{band},{fine}": value for (band, fine), value in sorted(periods.items())},
            "drift_c": other - corner.temp, "residual": residual}


def measure_timing(where):
    from vinsco import blocks, divider

    where = Path(where)
    _, arrival, _, thresholds = tdc.characterize(where / "tdc")
    timing = divider.delays(where / "divider")
    retime = blocks.retime_timing(where / "retime")
    return {"thresholds": [float(value) for value in thresholds], "done_delay_s": float(arrival["done"]),
            "divider_delay_s": {str(key): float(value) for key, value in timing["delay_s"].items()},
            "fb_width_s": {str(key): float(value) for key, value in timing["width_s"].items()},
            "restart_edges": int(timing["restart_edges"]),
            "clk_to_q_s": float(retime["clk_to_q_s"]), "setup_s": float(retime["setup_s"])}


def measure_thresholds(where, warming):
    """TDC thresholds at warming C over the corner's temperature, from an arrival run of their own."""
    _, _, _, thresholds = tdc.characterize(where, spice.corner().temp + warming)
    return [float(value) for value in thresholds]


class Refused(ValueError):
    """Block measurements that give no usable plant; data holds them as measured."""

    def __init__(self, reason, data):
        super().__init__(reason)
        self.data = data


def plant(data):
    """A Fit from block measurements in its fields, checks among them.

    A start-up delay below zero is kept in checks as measured and the plant starts the ring at once,
    because no ring edge can come before its enable. Any other fit out of range is refused."""
    ring = dict(data["ring"])
    checks = dict(data.get("checks", {}), startup_measured_s=ring["startup_s"])
    if isinstance(ring["startup_s"], float) and math.isfinite(ring["startup_s"]) and ring["startup_s"] < 0:
        ring["startup_s"] = 0.0
    data = dict(data, ring=ring, checks=checks)
    try:
        return Fit(**data)
    except (ValueError, TypeError) as error:
        raise Refused(str(error), data) from None


def measure_corner(where):
    """Fit of this corner from its block benches, two ngspice runs at a time."""
    where = Path(where)
    corner = spice.corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(measure_ring, where / "dco")
        timing = pool.submit(measure_timing, where)
        cooler = pool.submit(measure_thresholds, where / "tdc_minus20", -TDC_DRIFT_C)
        warmer = pool.submit(measure_thresholds, where / "tdc_plus20", TDC_DRIFT_C)
        ring, timing = ring.result(), timing.result()
        cooler, warmer = cooler.result(), warmer.result()
    checks = {"ring_residual": ring.pop("residual"), "drift_c": ring.pop("drift_c"),
              "ring_points": ring.pop("measured")}
    return plant(dict(corner=corner.name, temperature=corner.temp, ring=ring, checks=checks,
                      source=f"model bench block runs at {corner.name} (schematic)",
                      thresholds_minus20=cooler, thresholds_plus20=warmer, **timing))
