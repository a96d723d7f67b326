"""Transistor bench of the TDC and its reference receiver."""

import argparse
import ast
import operator
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from vinsco import measure, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tdc.sp"
LATCH_DECK = ROOT / "benches" / "tdc_latch.sp"

X_TAPS = 15
Y_TAPS = 8
X_PITCH = 8
Y_PITCH = 7
CODES = 64
PLAN_STEP = {"tt": 7.2e-12, "ss": 10.1e-12, "ff": 5.3e-12}
REF_EDGE = 100e-12
LONG_STOP = 2.5e-9
SHORT_STOP = 0.65e-9
CHECK_CODES = [0, 3, 7, 8, 9, 16, 17, 24, 25, 31, 32, 38, 40, 47, 49, 56, 57, 62, 63, 64]
SEEDS = 20
SIGMA_VT = 0.015
REF_PERIOD = 4e-9
POWER_CHECK = 11
NEAR_TIE = 0.02
TIE_MID = 32
PROBE_STEP = 0.005
WRAP_STAGES = {"x": 6, "y": 7}

# One chain buffer device per probed stage, two stages apart, because a stage's threshold shift also moves
# the next stage through its edge rate. The first buffer of each chain is never probed: its input edge
# comes from the input stage and is far steeper than a tap edge.
PROBES = [{"x": {2: "p1", 4: "n1", 6: "p2", 8: "n2"}, "y": {2: "p1", 4: "n1", 6: "p2", 8: "n2"}}]


def points():
    """(code k, x tap i, y tap j) of the comparators that are used."""
    found = []
    for j in range(1, Y_TAPS + 1):
        for c in range(X_PITCH):
            if j + X_PITCH * c <= CODES and j + c <= X_TAPS:
                found.append((j + X_PITCH * c, j + c, j))
    return sorted(found)


def cell_text():
    """Netlist text that holds the tdc cells: signoff's netlist and what it includes, or the project's circuit."""
    if not os.environ.get("SIGNOFF_NETLIST"):
        return (ROOT / "circuits" / "tdc.sp").read_text()
    path = Path(os.environ["SIGNOFF_NETLIST"])
    text = path.read_text()
    parts = [text]
    for include in re.findall(r"(?im)^\s*\.include\s+(\S+)", text):
        included = Path(include.strip("'\"")) if Path(include.strip("'\"")).is_absolute() else \
            path.parent / include.strip("'\"")
        if not included.exists():
            raise spice.SimulationError(f"netlist includes {included}, which is missing")
        parts.append(included.read_text())
    return "\n".join(parts)


def subcircuits(text):
    """{name: (ports, defaults, lines)} of the .subckt blocks of a netlist, comments dropped."""
    found, current = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1].lower(), ports, defaults, [])
        elif words[0].lower() == ".ends":
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(words)
    return found


def arithmetic(text):
    """Value of a numeric expression (numbers, + - * / ** and brackets); ValueError for anything else."""
    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
                 ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.operand))
        raise ValueError(f"not a numeric expression: {text}")

    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise ValueError(f"not a numeric expression: {text}") from None
    return float(value(tree.body))


def expression(text, values):
    """A brace expression with the subcircuit's parameters put in: a number where it reduces to one.

    Names that are not parameters of the subcircuit (cwire, cscale) stay, and so do the braces around them.
    """
    filled = re.sub(r"(?<![\w.])[A-Za-z_]\w*", lambda match: f"({values[match[0]]})" if match[0] in values
                    else match[0], text)
    try:
        return f"{arithmetic(filled):.12g}"
    except (ValueError, ZeroDivisionError, OverflowError):
        return "{" + filled + "}"


def flatten(cells, name, prefix, nets, values=None):
    """Device and capacitor lines of subcircuit name, flattened, with hierarchical names after prefix."""
    ports, defaults, lines = cells[name]
    values = {**defaults, **(values or {})}
    local = dict(zip(ports, nets))

    def net(word):
        if word in local:
            return local[word]
        if word in ("vdd", "vss", "0"):
            return word
        return f"{prefix}{word}"

    def substitute(word):
        return re.sub(r"\{([^{}]*)\}", lambda match: expression(match[1], values), word)

    out = []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "x":
            args = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            child = args[-1].lower()
            out += flatten(cells, child, f"{prefix}{words[0][1:].lower()}_", [net(word) for word in args[:-1]],
                           {key: substitute(value) for key, value in params.items()})
        elif kind == "n":
            out.append([f"N{prefix}{words[0][1:].lower()}"] + [net(word) for word in words[1:5]]
                       + [substitute(word) for word in words[5:]])
        elif kind == "c":
            out.append([f"C{prefix}{words[0][1:].lower()}", net(words[1]), net(words[2])] + words[3:])
        else:
            raise spice.SimulationError(f"can't flatten line {' '.join(words)}")
    return out


def fins(words):
    match = next((word for word in words if word.lower().startswith("nfin=")), None)
    if match is None:
        raise spice.SimulationError(f"no nfin on {words[0]}")
    return float(match.split("=", 1)[1])


def with_offsets(lines, offsets):
    """Netlist text of flat lines, each device named in offsets given that threshold offset."""
    return "\n".join(" ".join(words + ([f"delvtrand={offsets[words[0]]:.6g}"] if words[0] in offsets else []))
                     for words in lines)


def mismatched_tdc(seed, name):
    """A flat copy of the tdc named name, every device with a seeded threshold offset; returns (text, offsets)."""
    cells = subcircuits(cell_text())
    ports = cells["tdc"][0]
    lines = flatten(cells, "tdc", "", ports)
    random = np.random.default_rng(seed)
    names = [words[0].lower() for words in lines]
    if len(set(names)) != len(names):
        raise spice.SimulationError("flattened tdc has two elements of one name")
    offsets = {words[0]: random.normal(0, SIGMA_VT / np.sqrt(fins(words))) for words in lines if words[0][0] == "N"}
    text = f".subckt {name} {' '.join(ports)}\n" + with_offsets(lines, offsets) + "\n.ends\n"
    return text, offsets


def load_fins(text, name):
    """Fins of the gate load subcircuit name in the tdc netlist."""
    cells = subcircuits(text)
    if name not in cells:
        raise spice.SimulationError(f"no load {name} in the tdc netlist")
    return sum(fins(words) for words in cells[name][2] if words[0][0].lower() == "n")


class Bench:
    def __init__(self, where, cell="tdc", extra=""):
        self.where = Path(where)
        self.cell = cell
        self.extra = extra
        self.vdd = spice.corner().vdd
        self.runs = 0

    def convert(self, name, fb_delay, fb_width, tstop, nodes, tmax=2e-12):
        q = " ".join(f"q{k}" for k in range(CODES))
        loads = "\n".join(f"Cq{k} q{k} 0 1f" for k in range(CODES))
        wave = f"{name}.txt"
        title, deck = DECK.read_text().split("\n", 1)
        body = self.extra + deck.format(fb_delay=f"{fb_delay:.6g}", fb_width=f"{fb_width:.6g}", tstop=f"{tstop:.6g}",
                                        tmax=f"{tmax:.3g}", q=q, cell=self.cell, loads=loads, wave=wave,
                                        nodes=" ".join(node if node.startswith("i(") else f"v({node})"
                                                       for node in nodes))
        spice.run(body, self.where, name, title=title, stop=tstop)
        self.runs += 1
        columns = measure.read_table(self.where / wave, len(nodes))
        return columns[0], dict(zip(nodes, columns[1:]))

    def first(self, time, voltage, edge="rise"):
        found = measure.crossings(time, voltage, self.vdd / 2, edge)
        if not found.size:
            raise measure.MeasurementError("an expected edge is missing")
        return found[0]

    def arrivals(self, name, lag, until=None):
        """Tap arrivals (x from start, y from stop), lag, done after stop, and the tap waveforms.

        With until, the run ends there, after the last tap but before done.
        """
        nodes = ["ref", "stop", "done"] + [f"xtdc.x{i}" for i in range(X_TAPS + 1)] + \
            [f"xtdc.y{j}" for j in range(Y_TAPS + 1)] + ["xtdc.xend", "xtdc.yend"]
        plan = PLAN_STEP.get(spice.corner().name, PLAN_STEP["tt"])
        chains = max((X_TAPS + 1) * X_PITCH, lag / plan + (Y_TAPS + 1) * Y_PITCH) * plan
        tstop = until or REF_EDGE + 1.25 * chains + 0.2e-9
        time, wave = self.convert(name, REF_EDGE + lag, LONG_STOP, tstop, nodes)
        start = self.first(time, wave["ref"])
        stop = self.first(time, wave["stop"])
        x = np.array([self.first(time, wave[f"xtdc.x{i}"]) - start for i in range(X_TAPS + 1)])
        y = np.array([self.first(time, wave[f"xtdc.y{j}"]) - stop for j in range(Y_TAPS + 1)])
        done = np.nan if until else self.first(time, wave["done"]) - stop
        return {"x": x, "y": y, "xend": self.first(time, wave["xtdc.xend"]) - start,
                "yend": self.first(time, wave["xtdc.yend"]) - stop, "lag": stop - start, "source": REF_EDGE + lag,
                "done": done, "time": time, "xwave": wave["xtdc.x8"], "ywave": wave["xtdc.y4"]}


def replay(time, voltage, crossing, level, at, grid=1e-12):
    """PWL points of a waveform moved so that it crosses level at time at.

    The points sit on a fixed grid and flat stretches are dropped, so that many replayed sources share their
    breakpoints and the flat parts add none.
    """
    points = np.arange(0.0, at + 0.5e-9, grid)
    values = np.interp(points - at + crossing, time, voltage)
    if not (values.min() < level < values.max()):
        raise measure.MeasurementError("replayed waveform does not cross the level")
    change = np.abs(np.diff(values)) > 1e-6
    keep = np.zeros(points.size, bool)
    keep[0] = keep[-1] = True
    keep[1:] |= change
    keep[:-1] |= change
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(points[keep], values[keep]))


def comparator_offsets(where, arrival, variants, name="latch", steps=11, span=12e-12, extra=""):
    """Skew (y after x) at which a comparator's q flips, for each variant ({device: threshold offset}).

    extra goes at the top of each deck's body, as in Bench."""
    where = Path(where)
    vdd = spice.corner().vdd
    cells = subcircuits(cell_text())
    time = arrival["time"]
    xcross = measure.crossings(time, arrival["xwave"], vdd / 2, "rise")[0]
    ycross = measure.crossings(time, arrival["ywave"], vdd / 2, "rise")[0]
    at = 0.3e-9
    xpwl = replay(time, arrival["xwave"], xcross, vdd / 2, at)
    low = np.full(len(variants), -span)
    high = np.full(len(variants), span)
    for step in range(steps + 2):
        if step == 0:
            skews = low
        elif step == 1:
            skews = high
        else:
            skews = (low + high) / 2
        lines = []
        for index, (offsets, skew) in enumerate(zip(variants, skews)):
            flat = flatten(cells, "tdc_latch", f"v{index}_", [f"x{index}", f"y{index}", f"q{index}", "vdd", "vss"])
            named = {f"Nv{index}_{device}": value for device, value in offsets.items()}
            lines.append(f"Vx{index} x{index} 0 pwl({xpwl})")
            lines.append(f"Vy{index} y{index} 0 pwl({replay(time, arrival['ywave'], ycross, vdd / 2, at + skew)})")
            lines.append(with_offsets(flat, named))
            lines.append(f"Cq{index} q{index} 0 1f")
        tstop = at + span + 0.25e-9
        prints = "\n".join(f"meas tran flip{index} find v(q{index}) at={tstop - 2e-12:.6g}"
                           for index in range(len(variants)))
        title, deck = LATCH_DECK.read_text().split("\n", 1)
        body = extra + deck.format(body="\n".join(lines), tstop=f"{tstop:.6g}", prints=prints)
        found = spice.run(body, where, name, title=title, stop=tstop)
        flipped = np.array([found[f"flip{index}"][-1] > vdd / 2 for index in range(len(variants))])
        if step == 0 and flipped.any() or step == 1 and not flipped.all():
            raise measure.MeasurementError("comparator offset outside the search span")
        if step >= 2:
            high = np.where(flipped, skews, high)
            low = np.where(flipped, low, skews)
    return (low + high) / 2


def buffer_fins():
    """{device: fins} of the chain buffer, device names without their leading N."""
    cells = subcircuits(cell_text())
    if "tdc_buf" not in cells:
        raise spice.SimulationError("no tdc_buf in the tdc netlist")
    return {words[0][1:].lower(): fins(words) for words in cells["tdc_buf"][2] if words[0][0].lower() == "n"}


def chain_taps(arrival, chain):
    """Arrival times of a chain's taps from its input stage to its end element."""
    return np.append(arrival[chain], arrival[f"{chain}end"])


def probe_shifts(shift, slots):
    """{device: delay added downstream} from the tap shifts of one probe run.

    shift holds one entry a tap, input stage first and end element last; slots maps the probed buffer's
    position (buffer k drives tap k) to its device. Each probe owns the shift from the tap before its
    buffer to the tap after it, so probes must sit two or more buffers apart.
    """
    shift = np.asarray(shift, float)
    positions = sorted(slots)
    if any(later - earlier < 2 for earlier, later in zip(positions, positions[1:])):
        raise measure.MeasurementError("probed buffers less than two stages apart")
    if not positions or positions[0] < 1 or positions[-1] + 1 >= shift.size:
        raise measure.MeasurementError("probed buffer outside the chain")
    if not np.all(np.isfinite(shift)):
        raise measure.MeasurementError("a tap shift is not finite")
    return {slots[k]: float(shift[k + 1] - shift[k - 1]) for k in positions}


def stage_sigma(sensitivity, device_fins, sigma_vt=SIGMA_VT):
    """Delay sigma of one stage from its devices' delay sensitivities (s/V), each device with
    sigma_vt / sqrt(fins) of threshold."""
    if not sensitivity or set(sensitivity) != set(device_fins):
        raise measure.MeasurementError(f"sensitivities of {sorted(sensitivity)} for devices {sorted(device_fins)}")
    terms = np.array([sensitivity[device] * sigma_vt / np.sqrt(device_fins[device]) for device in sensitivity])
    if not np.all(np.isfinite(terms)) or min(device_fins.values()) <= 0:
        raise measure.MeasurementError("a sensitivity or fin count is not usable")
    return float(np.sqrt(np.sum(terms ** 2)))


def wrap_sigma(sigma_x, sigma_y):
    """Random error of a row wrap, which sums six x and seven y stage delays."""
    return float(np.sqrt(WRAP_STAGES["x"] * sigma_x ** 2 + WRAP_STAGES["y"] * sigma_y ** 2))


def chain_sensitivity(where, nominal, until):
    """{chain: {device: s/V}} of the chain buffers, from runs with single devices shifted by PROBE_STEP,
    against the nominal arrival run.

    One-sided differences keep the bench to two extra runs. At ff a 10 mV step read within 4% of the
    central difference, and the error halves with the step.
    """
    cells = subcircuits(cell_text())
    ports = cells["tdc"][0]
    lines = flatten(cells, "tdc", "", ports)
    names = {words[0] for words in lines}
    lag = nominal["source"] - REF_EDGE
    found = {"x": {}, "y": {}}
    for number, probe in enumerate(PROBES):
        offsets = {f"Nb{chain}{position}_{device}": PROBE_STEP
                   for chain, slots in probe.items() for position, device in slots.items()}
        if not set(offsets) <= names:
            raise spice.SimulationError(f"no devices {sorted(set(offsets) - names)} in the flattened tdc")
        name = f"tdc_probe{number}"
        text = f".subckt {name} {' '.join(ports)}\n" + with_offsets(lines, offsets) + "\n.ends\n"
        arrival = Bench(where, cell=name, extra=text).arrivals(name, lag, until=until)
        for chain, slots in probe.items():
            shift = (chain_taps(arrival, chain) - chain_taps(nominal, chain)) / PROBE_STEP
            found[chain] |= probe_shifts(shift, slots)
    return found


def cycle_power(time, current, vdd, begin, period=REF_PERIOD):
    """Mean power drawn from a supply over one period from begin; current flows into the source's
    positive node, so a supply that delivers power reads negative."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasurementError("supply current is not a usable waveform")
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time runs backwards")
    if time[0] > begin or time[-1] < begin + period * (1 - 1e-9):
        raise measure.MeasurementError("supply current does not cover the whole period")
    inside = (time > begin) & (time < begin + period)
    points = np.concatenate(([begin], time[inside], [begin + period]))
    values = np.interp(points, time, -current)
    return float(vdd * np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / period)


def threshold_table(arrival, offsets):
    """Thresholds in seconds by code k = 1..64: x arrival minus y arrival plus the comparator offset."""
    table = np.zeros(CODES)
    for k, i, j in points():
        table[k - 1] = arrival["x"][i] - arrival["y"][j] + offsets[k - 1]
    return table


def latch_devices():
    """{device: fins} of one comparator, device names without their leading N."""
    cells = subcircuits(cell_text())
    return {words[0][1:]: fins(words) for words in flatten(cells, "tdc_latch", "", ["x", "y", "q", "vdd", "vss"])
            if words[0][0] == "N"}


def characterize(where, temperature=None):
    """Arrival run and comparator offset at this corner: (bench, arrival, offset, thresholds).

    A temperature other than the corner's goes in as a .temp card after its header."""
    where = Path(where)
    extra = "" if temperature is None else f".temp {temperature:g}\n"
    bench = Bench(where, extra=extra)
    lag = 16 * PLAN_STEP.get(spice.corner().name, PLAN_STEP["tt"])
    arrival = bench.arrivals("arrival", lag)
    offset = comparator_offsets(where, arrival, [{}], extra=extra)[0]
    return bench, arrival, offset, threshold_table(arrival, np.full(CODES, offset))


_memo = {}


def thresholds(where):
    """Fb lag (s, stop pin after start pin) at which each q flips, codes 1 to 64."""
    key = (str(Path(where).resolve()), spice.corner().name)
    if key not in _memo:
        _memo[key] = characterize(where)
    return list(_memo[key][3])


def step(where):
    """End-point step in seconds."""
    return measure.linearity(thresholds(where))[0]


def last_decision(time, voltage, level, until):
    """Last time before until that a comparator output crosses level, or None when it never does."""
    inside = time <= until
    found = np.concatenate([measure.crossings(time[inside], voltage[inside], level, edge) for edge in ("rise", "fall")])
    return float(found.max()) if found.size else None


def conversion_cases(table, kinds=("long", "tie")):
    """(name, lag, kind) of the direct conversions of the kinds asked for: CHECK_CODES between thresholds,
    short and long stops in turn (so the top code is a long one), then two long conversions a small
    fraction of a step past the top and a mid threshold. The tdc bench runs the long ones and the ties,
    the tdc_stop bench the short ones."""
    step_size = measure.linearity(table)[0]
    cases = []
    for index, code in enumerate(CHECK_CODES):
        if code == 0:
            lag = table[0] - step_size / 2
        elif code == CODES:
            lag = table[-1] + step_size / 2
        else:
            lag = (table[code - 1] + table[code]) / 2
        cases.append((f"convert{index}", lag, "long" if index % 2 else "short"))
    for name, code in (("tie_top", CODES), ("tie_mid", TIE_MID)):
        cases.append((name, table[code - 1] + NEAR_TIE * step_size, "tie"))
    return [case for case in cases if case[2] in kinds]


def check_conversions(bench, arrival, table, kinds=("long", "tie")):
    """Direct conversions of the kinds asked for; returns {long, short: wrong codes, latest: done after
    start at the top code, margin: least time from the last comparator decision to done, log, power: tdc
    supply power over one reference period of conversion POWER_CHECK}. The long conversions must hold
    the top code and POWER_CHECK."""
    driver = arrival["lag"] - (arrival["source"] - REF_EDGE)
    nodes = ["ref", "stop", "done"] + [f"q{k}" for k in range(CODES)]
    found = {"long": 0, "short": 0, "latest": None, "margin": np.inf, "log": [], "power": None}
    log = found["log"]
    for name, lag, kind in conversion_cases(table, kinds):
        index = int(name[len("convert"):]) if name.startswith("convert") else -1
        width = SHORT_STOP if kind == "short" else LONG_STOP
        tstop = REF_EDGE + lag + max(arrival["done"] + 0.25e-9, width + 0.1e-9) if kind == "short" else \
            REF_EDGE + lag + arrival["done"] + 0.25e-9
        vectors = nodes
        if index == POWER_CHECK:
            tstop = max(tstop, REF_EDGE + REF_PERIOD)
            vectors = nodes + ["i(vtdc)"]
        try:
            time, wave = bench.convert(name, REF_EDGE + lag - driver, width, tstop, vectors)
        except spice.SimulationError as error:
            logged = bench.where / f"{name}.log"
            if "timestep too small" not in (logged.read_text() if logged.exists() else "").lower():
                raise
            log.append(f"{name} rerun at a 1 ps step after: {error}")
            time, wave = bench.convert(name, REF_EDGE + lag - driver, width, tstop, vectors, tmax=1e-12)
        if index == POWER_CHECK:
            found["power"] = cycle_power(time, wave["i(vtdc)"], bench.vdd, REF_EDGE)
        start = bench.first(time, wave["ref"])
        stop = bench.first(time, wave["stop"])
        done = bench.first(time, wave["done"])
        if kind == "short":
            fall = bench.first(time, wave["stop"], "fall")
            if not 0.64e-9 <= fall - stop <= 0.70e-9:
                raise measure.MeasurementError(f"short stop pulse is {(fall - stop) * 1e9:.3f} ns wide")
        sample = np.searchsorted(time, done + 30e-12)
        if sample >= time.size:
            raise measure.MeasurementError("transient ended before the capture sample")
        bits = [int(wave[f"q{k}"][sample] > bench.vdd / 2) for k in range(CODES)]
        expected = int(np.sum(table < stop - start))
        try:
            got = measure.thermometer(bits, CODES)
        except measure.MeasurementError:
            got = -1
        decisions = [last_decision(time, wave[f"q{k}"], bench.vdd / 2, done + 0.2e-9) for k in range(CODES)]
        decisions = [(moment, k) for k, moment in enumerate(decisions) if moment is not None]
        slowest, bit = max(decisions) if decisions else (start, -1)
        found["margin"] = min(found["margin"], done - slowest)
        if kind != "tie":
            found[kind] += got != expected
        log.append(f"{name} {kind} lag_ps={(stop - start) * 1e12:.2f} expected={expected} got={got} "
                   f"bits={''.join(map(str, bits))} done_ns={(done - start) * 1e9:.4f} "
                   f"slowest=q{bit} margin_ps={(done - slowest) * 1e12:.2f}")
        if kind != "tie" and expected == CODES:
            found["latest"] = done - start
    if "long" in kinds and found["power"] is None:
        raise measure.MeasurementError("no conversion gave the supply power")
    if "long" in kinds and found["latest"] is None:
        raise measure.MeasurementError("no conversion at the top code")
    if found["margin"] == np.inf:
        raise measure.MeasurementError("no conversion gave a decision margin")
    return found


def chain_sigma(where, arrival):
    """({chain: stage delay sigma in s}, {chain: {device: s/V}}) from the chain buffers' sensitivities."""
    until = REF_EDGE + max(arrival["xend"], arrival["lag"] + arrival["yend"]) + 0.1e-9
    sensitivity = chain_sensitivity(where, arrival, until)
    device_fins = buffer_fins()
    return {chain: stage_sigma(sensitivity[chain], device_fins) for chain in ("x", "y")}, sensitivity


def stage_figures(sigma, step_size):
    return {"x_stage_sigma_ps": sigma["x"] * 1e12, "x_stage_sigma_lsb": sigma["x"] / step_size,
            "y_stage_sigma_ps": sigma["y"] * 1e12, "y_stage_sigma_lsb": sigma["y"] / step_size,
            "wrap_sigma_lsb": wrap_sigma(sigma["x"], sigma["y"]) / step_size}


def nominal():
    where = spice.folder("tdc")
    began = time.time()
    bench, arrival, offset, table = characterize(where)
    step_size, dnl, inl = measure.linearity(table)
    tx = np.mean(np.diff(arrival["x"][1:]))
    ty = np.mean(np.diff(arrival["y"][1:]))
    text = cell_text()
    nx, ny = load_fins(text, "tdc_load_x"), load_fins(text, "tdc_load_y")
    t0 = tx - (tx - ty) / (nx - ny) * nx
    checked = check_conversions(bench, arrival, table)
    sigma, sensitivity = chain_sigma(where, arrival)
    report = [f"corner {spice.corner().name}", f"tx_ps {tx * 1e12:.3f} ty_ps {ty * 1e12:.3f}",
              f"comparator_offset_ps {offset * 1e12:.3f}",
              "thresholds_ps " + " ".join(f"{value * 1e12:.2f}" for value in table),
              "dnl " + " ".join(f"{value:.3f}" for value in dnl),
              "inl " + " ".join(f"{value:.3f}" for value in inl)] + checked["log"] + \
        [f"sensitivity {chain} {device} {value * 1e12 / 1e3:.4f} ps/mV" for chain in sensitivity
         for device, value in sensitivity[chain].items()] + \
        [f"runs {bench.runs + 1} wall_s {time.time() - began:.0f}"]
    (where / "tdc_report.txt").write_text("\n".join(report) + "\n")
    worst_dnl, worst_inl, _ = worst_linearity([table])
    figures = {"range_ps": CODES * step_size * 1e12, "step_ps": step_size * 1e12,
               "dnl_lsb": worst_dnl, "inl_lsb": worst_inl}
    for number, code in enumerate(range(X_PITCH, CODES, X_PITCH), 1):
        figures[f"wrap{number}_ps"] = (table[code] - table[code - 1]) * 1e12
    figures |= {"t0_ps": t0 * 1e12, "done_ns": checked["latest"] * 1e9, "done_after_stop_ps": arrival["done"] * 1e12,
                "done_margin_ps": checked["margin"] * 1e12, "conversion_errors": checked["long"]}
    figures |= stage_figures(sigma, step_size)
    figures["tdc_power_mw"] = checked["power"] * 1e3
    return figures


def short_stop():
    """The short-stop conversions alone: the 0.67 ns stop pulse into the capture load at every other check
    code, against the thresholds of this corner's own arrival run."""
    where = spice.folder("tdc_stop")
    began = time.time()
    bench, arrival, offset, table = characterize(where)
    checked = check_conversions(bench, arrival, table, kinds=("short",))
    report = [f"corner {spice.corner().name}", f"comparator_offset_ps {offset * 1e12:.3f}",
              "thresholds_ps " + " ".join(f"{value * 1e12:.2f}" for value in table)] + checked["log"] + \
        [f"runs {bench.runs + 1} wall_s {time.time() - began:.0f}"]
    (where / "tdc_stop_report.txt").write_text("\n".join(report) + "\n")
    return {"short_stop_errors": checked["short"], "short_margin_ps": checked["margin"] * 1e12}


def worst_linearity(tables):
    """(worst |DNL|, worst |INL|, one report line a table) over threshold tables, the mismatch run's seeds 1, 2
    and on."""
    if not tables:
        raise measure.MeasurementError("no mismatch seed to judge")
    worst_dnl = worst_inl = 0.0
    rows = []
    for seed, table in enumerate(tables, 1):
        step_size, dnl, inl = measure.linearity(table)
        dnl, inl = float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))
        worst_dnl, worst_inl = max(worst_dnl, dnl), max(worst_inl, inl)
        rows.append(f"seed {seed} step_ps {step_size * 1e12:.3f} dnl {dnl:.3f} inl {inl:.3f}")
    return worst_dnl, worst_inl, rows


def mismatch():
    where = spice.folder("tdc_mismatch")
    began = time.time()
    nominal_bench = Bench(where)
    lag = 16 * PLAN_STEP["tt"]
    arrival = nominal_bench.arrivals("arrival", lag)
    devices = latch_devices()
    delta = 0.02
    variants = [{}] + [{device: sign * delta} for device in devices for sign in (1, -1)]
    skews = comparator_offsets(where, arrival, variants, name="sensitivity")
    base = skews[0]
    sensitivity = {device: (skews[1 + 2 * index] - skews[2 + 2 * index]) / (2 * delta)
                   for index, device in enumerate(devices)}
    until = REF_EDGE + max(arrival["xend"], arrival["lag"] + arrival["yend"]) + 0.1e-9
    step_size, dnl, inl = measure.linearity(threshold_table(arrival, np.full(CODES, base)))
    sigma, chains = chain_sigma(where, arrival)
    stages = stage_figures(sigma, step_size)
    spread = stage_sigma(sensitivity, devices)
    stages |= {"comparator_sigma_ps": spread * 1e12, "comparator_sigma_lsb": spread / step_size}
    device_fins = buffer_fins()
    lines = [f"nominal_offset_ps {base * 1e12:.3f} step_ps {step_size * 1e12:.3f} dnl {np.max(np.abs(dnl)):.3f} "
             f"inl {np.max(np.abs(inl)):.3f}"] + \
        [f"sensitivity {device} {value * 1e12 / 1e3:.4f} ps/mV fins {devices[device]:.0f} sigma_ps "
         f"{abs(value) * SIGMA_VT / np.sqrt(devices[device]) * 1e12:.4f}" for device, value in sensitivity.items()] + \
        [f"sensitivity {chain} {device} {value * 1e12 / 1e3:.4f} ps/mV fins {device_fins[device]:.0f} sigma_ps "
         f"{abs(value) * SIGMA_VT / np.sqrt(device_fins[device]) * 1e12:.4f}" for chain in chains
         for device, value in chains[chain].items()] + [f"{key} {value:.4f}" for key, value in stages.items()]
    tables = []
    for seed in range(1, SEEDS + 1):
        name = f"tdc_seed{seed}"
        text, offsets = mismatched_tdc(seed, name)
        bench = Bench(where, cell=name, extra=text)
        found = bench.arrivals(f"seed{seed}", lag, until=until)
        comparator = np.zeros(CODES)
        for k, i, j in points():
            prefix = f"Nl{i}_{j}_"
            comparator[k - 1] = base + sum(sensitivity[device] * offsets[prefix + device.lower()]
                                           for device in devices)
        tables.append(threshold_table(found, comparator))
    worst_dnl, worst_inl, rows = worst_linearity(tables)
    lines += rows + [f"wall_s {time.time() - began:.0f}"]
    (where / "tdc_mismatch_report.txt").write_text("\n".join(lines) + "\n")
    return {"dnl_lsb": worst_dnl, "inl_lsb": worst_inl, "seeds": SEEDS} | stages


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--mismatch", action="store_true", help="fixed-seed mismatch run at the typical corner")
    runs.add_argument("--short-stop", action="store_true", help="the short-stop conversions alone (tdc_stop bench)")
    args = parser.parse_args(argv)
    try:
        figures = mismatch() if args.mismatch else short_stop() if args.short_stop else nominal()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
