"""Sampled z-domain model of the normalized loop.

The phase x is the fb edge's lag in DCO periods. With the fine code c active during a division,
x[n+1] = x[n] + G (c[n] - c_lock). The logic registers the lag of the previous edge, e[m] = x[m-1],
and acts on it one edge later: c[m] = c_center - (integ[m-1] + (kp + ki) e[m-1]) / G with
integ[m] = integ[m-1] + ki e[m-1], so the fine code follows the conversion by two reference cycles.
Normalization makes the product of the plant's G and the logic's 1/G one, so the loop gain is
L(z) = (kp + ki z / (z - 1)) z^-2 / (z - 1).
"""

import functools
import math
from dataclasses import asdict, dataclass, replace

import numpy as np

REFERENCE_HZ = 250e6
BANDWIDTH_HZ = 8e6
DAMPING = 1.2
# reference cycles from a conversion to the fine code it sets
LOOP_DELAY = 2
# raised gains of the learning gear and the wake's two closing gears, as multiples of kp and ki; the logic
# forms them from its Q0.16 constants by a shift and an add, rounding down
MODE_GAINS = {"gear": (1.5, 2.0), "wake_first": (1.5, 4.0), "wake_second": (1.25, 2.0)}


def period(coefficients, fine):
    a0, a1, a2 = coefficients
    return a0 + a1 * fine + a2 * fine * fine


def period_slope(coefficients, fine):
    _, a1, a2 = coefficients
    return a1 + 2 * a2 * fine


def fine_for_period(coefficients, target, low=0, high=256):
    """The fine code whose period is nearest the target."""
    codes = np.arange(low, high + 1)
    return int(codes[np.argmin(np.abs(period(coefficients, codes) - target))])


def loop_transfer(kp, ki, frequency, gain_error=1.0, reference=REFERENCE_HZ):
    """Complex jitter transfer H from the reference side to the output; the ring's own noise sees 1 - H."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / reference)
    loop = gain_error * (kp + ki * z / (z - 1)) / z ** LOOP_DELAY / (z - 1)
    return loop / (1 + loop)


def closed_loop(kp, ki, frequency, gain_error=1.0, reference=REFERENCE_HZ):
    """Jitter transfer |H| at these frequencies; gain_error scales the loop gain (plant G over the logic's G)."""
    return np.abs(loop_transfer(kp, ki, frequency, gain_error, reference))


def poles(kp, ki, gain_error=1.0):
    """Closed-loop poles: roots of z^4 - 2 z^3 + z^2 + a (kp + ki) z - a kp, with a the gain error. Without
    ki the root at z = 1 cancels against the loop's zero there, and the poles are those of z^3 - z^2 + a kp."""
    if ki == 0:
        return np.roots([1.0, -1.0, 0.0, gain_error * kp])
    return np.roots([1.0, -2.0, 1.0, gain_error * (kp + ki), -gain_error * kp])


def bandwidth_peaking(kp, ki, gain_error=1.0, reference=REFERENCE_HZ):
    """(-3 dB bandwidth in Hz, peaking in dB) of the jitter transfer."""
    if np.max(np.abs(poles(kp, ki, gain_error))) >= 1:
        raise ValueError(f"the loop is unstable with kp {kp:g}, ki {ki:g} and gain error {gain_error:g}")
    frequency = np.logspace(3, np.log10(reference / 2 * 0.999), 6000)
    magnitude = closed_loop(kp, ki, frequency, gain_error, reference)
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or not np.all(np.isfinite(magnitude)):
        raise ValueError("the loop has no -3 dB point: unstable or gains out of range")
    first = below[0]
    low, high = magnitude[first - 1], magnitude[first]
    share = (low - 1 / np.sqrt(2)) / (low - high)
    edge = np.exp(np.log(frequency[first - 1]) + share * (np.log(frequency[first]) - np.log(frequency[first - 1])))
    return float(edge), float(20 * np.log10(magnitude.max()))


@functools.lru_cache(maxsize=16)
def pi_gains(bandwidth=BANDWIDTH_HZ, damping=DAMPING, reference=REFERENCE_HZ):
    """kp and ki for this bandwidth, with kp = 2 damping sqrt(ki), found on the sampled loop (an 80-step
    bisection, kept once a set of arguments, since the bench drivers ask for it many times)."""
    low, high = 1e-6, 0.2
    for _ in range(80):
        ki = np.sqrt(low * high)
        found, _ = bandwidth_peaking(2 * damping * np.sqrt(ki), ki, 1.0, reference)
        low, high = (ki, high) if found < bandwidth else (low, ki)
    ki = np.sqrt(low * high)
    return float(2 * damping * np.sqrt(ki)), float(ki)


def start_matrix(kp, ki, delay=0, gain_error=1.0):
    """State update of the loop with perfect quantizers, as it departs from lock, from one closed edge to the next.

    The state is the fb lag at this edge and the delay + 1 before it (DCO periods), then the integrator's
    offset from its settled value (periods a cycle). The logic acts on the lag delay + 1 edges old.
    """
    size = delay + 3
    matrix = np.zeros((size, size))
    matrix[0, 0] = 1.0
    matrix[0, delay + 1] = -gain_error * (kp + ki)
    matrix[0, size - 1] = -gain_error
    for row in range(1, delay + 2):
        matrix[row, row - 1] = 1.0
    matrix[size - 1, delay + 1] = ki
    matrix[size - 1, size - 1] = 1.0
    return matrix


def start_state(phase, integ_offset, drift, delay=0):
    """State at the first closed edge: the first fb lags by phase, the first division runs open at the preset
    fine code, drifting by drift periods, and no older lag reaches the logic."""
    state = np.zeros(delay + 3)
    state[0] = phase + drift
    state[1] = phase
    state[-1] = integ_offset
    return state


def start_phases(kp, ki, phase, integ_offset, drift, edges, delay=0, gain_error=1.0):
    """fb lag in DCO periods at reference edges 0 to edges of the loop with perfect quantizers from this start."""
    matrix = start_matrix(kp, ki, delay, gain_error)
    state = start_state(phase, integ_offset, drift, delay)
    lags = [phase]
    for _ in range(edges):
        lags.append(state[0])
        state = matrix @ state
    return np.array(lags)


def slow_free_offset(kp, ki, phase, drift, delay=0, gain_error=1.0):
    """Integrator offset from its settled value (periods a cycle) that leaves the start nothing in the slow
    closed-loop pole, so that only the fast modes remain."""
    values, vectors = np.linalg.eig(start_matrix(kp, ki, delay, gain_error).T)
    slow = int(np.argmax(np.abs(values)))
    if abs(values[slow].imag) > 1e-12:
        raise ValueError(f"the slowest closed-loop pole {values[slow]:.4f} is not real")
    left = np.real(vectors[:, slow])
    if abs(left[-1]) < 1e-12:
        raise ValueError("the integrator does not reach the slow closed-loop pole")
    return float(-(left @ start_state(phase, 0.0, drift, delay)) / left[-1])


@dataclass
class Plant:
    """Ring, divider, retime flop and TDC of one corner, each as fitted to its own bench."""

    period_fit: tuple
    thresholds: tuple
    divider_delay_s: float
    fb_width_s: float
    clk_to_q_s: float
    setup_s: float
    stop_delay_s: float
    done_delay_s: float
    reset_period_s: float = None

    def period(self, fine, scale=1.0):
        return scale * period(self.period_fit, fine)

    def reset_period(self, scale=1.0):
        """Ring period at the band and fine code that the logic drives from reset until its first ckr edge."""
        if self.reset_period_s is None or not self.reset_period_s > 0:
            raise ValueError("the plant has no ring period at the logic's reset codes")
        return scale * self.reset_period_s

    def code(self, lag):
        """TDC code of an fb edge lagging the reference by lag: the thresholds it passed."""
        return int(np.sum(np.asarray(self.thresholds) < lag))


@dataclass
class Registers:
    """Loop settings as the logic holds them, in its own number formats."""

    fcw: int
    setpoint: int
    k_gain: int
    k_inv: int
    kp: int
    ki: int
    g_inv: int
    fine_center: int
    dither_en: bool = True


def thermometer_word(code):
    """Capture word of a TDC code: the lowest code comparators set, 64 of them at most."""
    return (1 << min(code, 64)) - 1


# least time from the retime flop's sampling point to the first ring edge, so that the edge surely samples ref high
SAMPLE_MARGIN = 1e-12
# the ring re-reads the codes this long after the logic changes them at ckr
CODE_NUDGE = 1e-15


def code_point(plant):
    """Time after a rising ring edge at which the ring re-reads the band and fine code."""
    return plant.clk_to_q_s + CODE_NUDGE


def launch(plant, fine, first_lag, scale=1.0):
    """(delay after the first reference edge, edges of the first division) of a ring that puts its first fb
    first_lag after that edge.

    The first ring edge comes after the retime flop's sampling point, so it clocks the logic's first ckr
    edge. The ring runs at the reset codes until that edge's ckr and at fine from then on, and the first
    division takes as many edges as fit.
    """
    first = plant.reset_period(scale)
    period_now = plant.period(fine, scale)
    if code_point(plant) >= first / 2:
        raise ValueError("the first ckr edge comes after the ring's first half period")
    shift = code_point(plant) * (1 - period_now / first)
    end = first_lag - plant.divider_delay_s - shift
    earliest = max(plant.setup_s, 0.0) + SAMPLE_MARGIN
    whole = math.ceil((end - earliest) / period_now) - 1
    if whole < 1:
        raise ValueError(f"a first lag of {first_lag:g} s leaves no room for a first division after the first "
                         f"ckr edge")
    return end - whole * period_now, whole + 1


def settle(plant, registers, cycles, first_lag, step_at=None, step_ppm=0.0, ref_delay=1e-9,
           ref_period=4e-9, reset_release=0.5e-9, close=None, start_scale=1.0, integ_preset=0):
    """Settling transient of the loop logic around the fitted plant.

    The ring starts at the first reference edge so that the first fb edge lags it by first_lag. Its period is
    start_scale times the fit's until its frequency rises by step_ppm at step_at. The logic is the bit-exact
    copy in vinsco.fixed, with the word and the integrator preset from reset (FCW_RESET and INTEG_RESET,
    the latter in Q9.27 fine codes). Time is advanced one reference cycle at a time, through the ring's half periods
    inside it, and every rule below mirrors the settling run's event-driven plant. Returns the cycle log in the form of loop.read_log.
    """
    import heapq

    from vinsco import fixed

    close = ref_delay + ref_period / 2 if close is None else close
    logic = fixed.Loop(fcw=registers.fcw, integ_reset=integ_preset)
    log = {"ref": [], "ckr": [], "fb": [], "done": [], "fbfall": []}
    scale = start_scale
    center = registers.fine_center
    started = False

    def ring_period(fine):
        return plant.period(fine, scale) if started else plant.reset_period(scale)

    delay, launch_edges = launch(plant, center, first_lag, scale)
    events = []
    order = iter(range(1 << 62))

    def post(time, kind, value=None):
        heapq.heappush(events, (time, next(order), kind, value))

    for index in range(cycles + 2):
        moment = ref_delay + index * ref_period
        post(moment, "ref", 1)
        post(moment + ref_period / 2, "ref", 0)
    post(ref_delay + delay, "dco", 1)
    if step_at is not None:
        post(step_at, "step")

    ref_level = ref_late = 0
    last_ref = None
    edges = count = 0
    modulus = launch_edges
    last_edge = 0.0
    word = 0
    ckr = 0
    stop = ref_delay + cycles * ref_period

    while events:
        time, _, kind, value = heapq.heappop(events)
        if time > stop:
            break
        if kind == "ref":
            ref_level = value
            post(time + plant.setup_s, "ref_late", value)
            if value and time >= reset_release:
                logic.ref_edge(registers.k_inv, registers.fcw)
            if value:
                last_ref = time
                log["ref"].append({"time": time, "edges": edges, "last": last_edge * 1e12,
                                   "period": ring_period(logic.fine_code) * 1e12})
        elif kind == "ref_late":
            ref_late = value
        elif kind == "step":
            scale = start_scale / (1.0 + step_ppm * 1e-6)
        elif kind == "dco_mid":
            post(time + (0.5 - code_point(plant) / value) * ring_period(logic.fine_code), "dco", 0)
        elif kind == "dco":
            if not value:
                post(time + ring_period(logic.fine_code) / 2, "dco", 1)
                continue
            edges += 1
            last_edge = time
            post(time + plant.clk_to_q_s, "ckr", ref_late)
            post(time + code_point(plant), "dco_mid", ring_period(logic.fine_code))

            # divider
            count += 1
            if count == modulus:
                post(time + plant.divider_delay_s, "fb", 1)
                post(time + plant.divider_delay_s + plant.fb_width_s, "fb", 0)
                count = 0
                modulus = logic.divider_modulus()
        elif kind == "fb":
            if value:
                log["fb"].append({"time": time})
                lag = time + plant.stop_delay_s - last_ref if last_ref is not None else -1.0
                post(time + plant.done_delay_s, "done", thermometer_word(plant.code(lag)) if ref_level else 0)
            else:
                ext, p = logic.fb_fall()
                log["fbfall"].append({"time": time, "p": p, "ext": ext})
        elif kind == "done":
            word = value
            log["done"].append({"time": time, "q": f"{word:08x}"})
        elif kind == "ckr":
            rising = value and not ckr
            ckr = value
            if not rising or time < reset_release:
                continue
            loop_en = time >= close
            log["ckr"].append({"time": time, "code": logic.code, "e": logic.e, "r": logic.r, "fine": logic.fine_code,
                               "modulus": logic.modulus, "integ": logic.integ})
            logic.step(word, registers.fcw, registers.setpoint, registers.k_gain, registers.k_inv, registers.kp,
                       registers.ki, registers.g_inv, center, loop_en, registers.dither_en)
            started = True
    return log


FINE_UNITS = 256


def band_capacitance(weights, band):
    """Switched band capacitance in units of band bit 0, from the weights of bits 1 to 4."""
    band = np.asarray(band)
    total = (band & 1).astype(float)
    for bit, weight in enumerate(weights, 1):
        total = total + weight * ((band >> bit) & 1)
    return total


@dataclass
class Ring:
    """Ring period against band, fine code and temperature, fitted to the dco bench at one corner.

    With B the band capacitance and u the fine code over 256, the period is P(B) + u S(B) + u^2 Q(B), each a
    polynomial in B, lowest order first, and it drifts by drift[0] + drift[1] band a degree."""

    band_weights: tuple
    polynomial: tuple
    slope: tuple
    curvature: tuple
    drift: tuple = (0.0, 0.0)
    startup_s: float = 0.0

    def period(self, band, fine, warming=0.0):
        """Period in seconds; warming is the temperature rise in C over the bench's own."""
        capacitance = band_capacitance(self.band_weights, band)
        share = np.asarray(fine, float) / FINE_UNITS
        period = np.polynomial.polynomial.polyval(capacitance, self.polynomial) + \
            share * np.polynomial.polynomial.polyval(capacitance, self.slope) + \
            share ** 2 * np.polynomial.polynomial.polyval(capacitance, self.curvature)
        relative = self.drift[0] + self.drift[1] * np.asarray(band, float)
        return period * (1 + relative * warming)

    def frequency(self, band, fine, warming=0.0):
        return 1 / self.period(band, fine, warming)

    def gain(self, band, fine, word):
        """G: DCO periods a reference cycle moved by one fine code, at a divide ratio word."""
        step = self.period(band, fine + 0.5) - self.period(band, fine - 0.5)
        return word * abs(step) / self.period(band, fine)

    def warming_for(self, band, change):
        """Warming in C that moves the frequency at band by change, a share (negative for slower)."""
        relative = self.drift[0] + self.drift[1] * band
        if not (np.isfinite(relative) and abs(relative) > 0):
            raise ValueError(f"the ring has no drift at band {band}")
        return (1 / (1 + change) - 1) / relative


def largest_warming(ring, band, percent):
    """Warming in C over which the ring at band drifts by percent of its frequency, the way warming moves it."""
    if not (np.isfinite(percent) and 0 < percent < 50):
        raise ValueError(f"a drift of {percent!r}% can't be applied")
    warming = ring.warming_for(band, -percent / 100)
    return warming if warming > 0 else ring.warming_for(band, percent / 100)


def offcentre_word(ring, lowest=16.0, reference=REFERENCE_HZ, fraction_bits=20):
    """The lowest word from lowest up whose target lies midway in frequency between the mid fine codes of two
    neighbouring bands, so half a band step off the centre of either band's fine range."""
    centres = np.sort(ring.frequency(np.arange(32), FINE_UNITS // 2))
    words = (centres[:-1] + centres[1:]) / 2 / reference
    above = words[words >= lowest]
    if not above.size:
        raise ValueError(f"no two bands meet above {lowest:g}")
    return round(float(above.min()) * (1 << fraction_bits)) / (1 << fraction_bits)


def loop_gain_error(k_true, k_logic, g_true, g_logic):
    """Loop gain over its design value: the TDC reads K_true LSB a DCO period and the logic divides by
    its own K, and one fine code moves G_true periods a cycle where the logic assumes its own G."""
    for name, value in (("k_true", k_true), ("k_logic", k_logic), ("g_true", g_true), ("g_logic", g_logic)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return (k_true / k_logic) * (g_true / g_logic)


def checked_trace(times, phases):
    times = np.asarray(times, float)
    phases = np.asarray(phases, float)
    if times.ndim != 1 or times.shape != phases.shape or times.size < 2:
        raise ValueError("a trace needs equal arrays of two or more reference edges")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phases))):
        raise ValueError("a trace holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("reference edges of a trace must rise in time")
    return times, phases


def window_errors(times, phases, target_hz, window=16):
    """Frequency error (ppm) of the ring over each window of reference cycles, from its phase at the
    reference edges; entry n covers edges n to n + window. A target given for each edge (a spread profile)
    is averaged over the cycles of each window."""
    times, phases = checked_trace(times, phases)
    if times.size <= window:
        raise ValueError(f"a trace of {times.size} edges holds no {window}-cycle window")
    target = np.asarray(target_hz, float)
    if not (np.all(np.isfinite(target)) and np.all(target > 0)):
        raise ValueError("a frequency target must be positive and finite")
    if target.ndim:
        if target.shape != times.shape:
            raise ValueError("one frequency target is needed for each reference edge")
        sums = np.concatenate([[0.0], np.cumsum(target)])
        target = (sums[window:-1] - sums[:-window - 1]) / window
    frequency = (phases[window:] - phases[:-window]) / (times[window:] - times[:-window])
    return (frequency / target - 1) * 1e6


def settle_time(times, phases, target_hz, start, limit_ppm=100.0, window=16, errors_lsb=None, limit_lsb=None,
                hold=64):
    """Time from start until the frequency error stays under limit_ppm, taken at the end of the first
    window from which every later window of the trace stays inside, and, with errors_lsb (the logic's
    phase error at each edge), every phase error from its start on stays under limit_lsb.
    The trace must hold at least hold edges after that point, or the settling is undecided."""
    times, phases = checked_trace(times, phases)
    errors = np.abs(window_errors(times, phases, target_hz, window))
    good = errors < limit_ppm
    if errors_lsb is not None:
        # an unknown phase error counts as outside the limit
        phase_bad = ~(np.abs(np.asarray(errors_lsb, float)) < limit_lsb)
        if phase_bad.shape != times.shape:
            raise ValueError("one phase error is needed for each reference edge")
        later_bad = np.cumsum(phase_bad[::-1])[::-1] > 0
        good &= ~later_bad[:errors.size]
    first = errors.size
    while first > 0 and good[first - 1]:
        first -= 1
    first = max(first, int(np.searchsorted(times, start)))
    if errors.size - first < hold:
        raise ValueError("the loop does not settle and hold inside the trace")
    return float(times[first + window] - start)


def lock_spread(times, phases, target_hz, window=16):
    """(worst, rms) of the window frequency error in ppm over a trace in lock."""
    errors = window_errors(times, phases, target_hz, window)
    return float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2)))


def lock_window(times, phases, target_hz, cycles=4096, window=16):
    """(rms, worst) of the window frequency error in ppm over exactly cycles reference cycles in lock; the
    worst is the largest magnitude, of either sign."""
    times, phases = checked_trace(times, phases)
    if times.size != cycles + 1:
        raise ValueError(f"the lock trace holds {times.size - 1} cycles, not {cycles}")
    errors = window_errors(times, phases, target_hz, window)
    return float(np.sqrt(np.mean(errors ** 2))), float(np.max(np.abs(errors)))


def window_share(times, phases, target_hz, cycles=4096, window=16, limit_ppm=100.0):
    """Share in % of the 16-cycle windows over exactly cycles reference cycles in lock whose frequency error
    exceeds limit_ppm in magnitude."""
    times, phases = checked_trace(times, phases)
    if times.size != cycles + 1:
        raise ValueError(f"the lock trace holds {times.size - 1} cycles, not {cycles}")
    errors = window_errors(times, phases, target_hz, window)
    return float(100 * np.mean(np.abs(errors) > limit_ppm))


def spread_extent(times, phases, nominal_hz, smoothing=128):
    """(depth %, top ppm) of the smoothed frequency over a trace, for a run that gives no profile."""
    times, phases = checked_trace(times, phases)
    if times.size <= 4 * smoothing:
        raise ValueError("the trace is too short for the smoothing window")
    frequency = (phases[smoothing:] - phases[:-smoothing]) / (times[smoothing:] - times[:-smoothing])
    top, bottom = float(np.max(frequency)), float(np.min(frequency))
    return 100 * (top - bottom) / nominal_hz, (top / nominal_hz - 1) * 1e6


def spread_profile(times, phases, nominal_hz, smoothing=128):
    """(depth %, rate Hz, top ppm) of a spread profile, from the ring's phase at reference edges.

    The frequency is averaged over smoothing cycles to remove the loop's own noise. The rate comes from
    the crossings of the profile's middle level."""
    times, phases = checked_trace(times, phases)
    if times.size <= 4 * smoothing:
        raise ValueError("the trace is too short for the smoothing window")
    frequency = (phases[smoothing:] - phases[:-smoothing]) / (times[smoothing:] - times[:-smoothing])
    middle_times = (times[smoothing:] + times[:-smoothing]) / 2
    top, bottom = float(np.max(frequency)), float(np.min(frequency))
    depth = (top - bottom) / nominal_hz
    if not depth > 1e-4:
        raise ValueError("the frequency moves by less than 0.01%, so there is no spread profile")
    middle = (top + bottom) / 2
    swing = top - bottom
    rough = []
    state = None
    for index, value in enumerate(frequency):
        if value > middle + 0.1 * swing and state != "high":
            if state is not None:
                rough.append(index)
            state = "high"
        elif value < middle - 0.1 * swing and state != "low":
            if state is not None:
                rough.append(index)
            state = "low"

    # each crossing is taken from a line fitted to its ramp within 30% of the swing of the middle level,
    # because the first sample past a threshold comes early in noise
    crossings = []
    near = np.abs(frequency - middle) < 0.3 * swing
    for index in rough:
        low = high = index
        while low > 0 and near[low - 1]:
            low -= 1
        while high < near.size - 1 and near[high + 1]:
            high += 1
        if high - low < 8:
            continue
        slope, intercept = np.polyfit(middle_times[low:high + 1], frequency[low:high + 1], 1)
        crossings.append((middle - intercept) / slope)
    if len(crossings) < 3:
        raise ValueError(f"{len(crossings)} crossings of the profile's middle level, fewer than 3")
    half_period = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    return 100 * depth, 1 / (2 * half_period), (top / nominal_hz - 1) * 1e6


def rtl_gains(kp=None, ki=None):
    """kp and ki as the logic holds them, in Q0.16."""
    if kp is None or ki is None:
        kp, ki = pi_gains()
    return round(kp * 65536) / 65536, round(ki * 65536) / 65536


def mode_gains(mode, kp=None, ki=None):
    """kp and ki of a raised-gain mode (a key of MODE_GAINS) as the logic forms them from its Q0.16 gains."""
    kp, ki = rtl_gains(kp, ki)
    kp_scale, ki_scale = MODE_GAINS[mode]
    return (math.floor(kp * 65536 * kp_scale) / 65536, math.floor(ki * 65536 * ki_scale) / 65536)


def mode_figures(gain_error=1.0):
    """{name: value} of the bandwidth (MHz) and peaking (dB) of each raised-gain mode at this gain error."""
    found = {}
    for mode in MODE_GAINS:
        bandwidth, peaking = bandwidth_peaking(*mode_gains(mode), gain_error)
        found |= {f"{mode}_bandwidth_mhz": bandwidth / 1e6, f"{mode}_peaking_db": peaking}
    return found


def learnt_loop(fitted, band, fine, word, k_logic, g_logic):
    """(K, G, (bandwidth Hz, peaking dB), error): K and G of the fitted ring at band and fine code, and the
    jitter transfer of the loop with the K and G that the logic learnt, or None and the reason when it
    has no -3 dB point."""
    ring = fitted.ring_model()
    k_true = float(ring.period(band, fine)) / fitted.step_s
    g_true = float(ring.gain(band, fine, word))
    kp, ki = rtl_gains()
    try:
        return k_true, g_true, bandwidth_peaking(kp, ki, loop_gain_error(k_true, k_logic, g_true, g_logic)), None
    except ValueError as error:
        return k_true, g_true, None, error


def window_figures(steady, target):
    """rms, worst and share over 100 ppm of the steady run's 16-cycle windows."""
    rms, worst = lock_window(steady["times"], steady["phases"], target, steady["cycles"])
    share = window_share(steady["times"], steady["phases"], target, steady["cycles"])
    return {"window_rms_ppm": rms, "window_worst_ppm": worst, "window_over_pct": share}


def settle_or_bound(times, phases, target, start, **options):
    """(time, settled): the settling time, or the trace's length after start as a lower bound when the loop
    never settles inside it."""
    try:
        return settle_time(times, phases, target, start, **options), True
    except ValueError:
        return float(times[-1] - start), False


# the rows' lock window: cycles, frequency limit and phase-error limit
LOCK_WINDOW = 16
LOCK_PPM = 100.0
LOCK_LSB = 2.0
# the sequencer's wake_step register: 0 no wake, then the steps in order
WAKE_STEPS = {1: "landing", 2: "retries", 3: "correction", 4: "measurement", 5: "closing"}


def window_passes(times, phases, errors_lsb, target_hz, window=LOCK_WINDOW, limit_ppm=LOCK_PPM, limit_lsb=LOCK_LSB):
    """For each reference edge, whether the window ending there passes the lock rows: its frequency error
    under limit_ppm and every phase error at its window + 1 edges under limit_lsb (an unknown one fails).
    Edges with no whole window before them do not pass."""
    times, phases = checked_trace(times, phases)
    bad = ~(np.abs(np.asarray(errors_lsb, float)) < limit_lsb)
    if bad.shape != times.shape:
        raise ValueError("one phase error is needed for each reference edge")
    passes = np.zeros(times.size, bool)
    if times.size <= window:
        return passes
    frequency = np.abs(window_errors(times, phases, target_hz, window)) < limit_ppm
    counts = np.concatenate([[0], np.cumsum(bad)])
    phase = counts[window + 1:] - counts[:-window - 1] == 0
    passes[window:] = frequency & phase
    return passes


def false_locks(passes, locked):
    """Edges where locked is high but the window fails."""
    return int(np.sum((np.asarray(locked) == 1) & ~np.asarray(passes, bool)))


def missed_locks(passes, locked):
    """Edges where the window passes but locked is low (or unknown)."""
    return int(np.sum(np.asarray(passes, bool) & (np.asarray(locked) != 1)))


def locked_time(times, locked, start):
    """Time from start to the first edge from which locked stays high to the end, or None when it ends low."""
    high = np.asarray(locked) == 1
    if not high.size or not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    return float(times[low[-1] + 1 if low.size else 0] - start)


def step_cycles(steps):
    """{step: rows} spent in each wake step, or None when no row knows its step (an RTL without wake_step)."""
    steps = np.asarray(steps, int)
    if not np.any(steps >= 0):
        return None
    return {step: int(np.sum(steps == step)) for step in WAKE_STEPS}


def row_targets(rows, word):
    """Frequency target at each row: the word less the spread profile's offset, where a row holds it."""
    offsets = np.array([row.get("offset", -1) for row in rows], float)
    return (word - np.where(offsets > 0, offsets, 0.0) / (1 << 20)) * REFERENCE_HZ


def steady_locks(window, target_hz):
    """(false, missed) locks over a steady run's edges that have a whole window inside it."""
    passes = window_passes(window["times"], window["phases"], window["errors"], target_hz)
    locked = np.asarray(window["locked"])
    return false_locks(passes[LOCK_WINDOW:], locked[LOCK_WINDOW:]), \
        missed_locks(passes[LOCK_WINDOW:], locked[LOCK_WINDOW:])


def case_tag(name):
    """Printed tag of a wake case; the older records named their cases +20 and -20."""
    return name.replace("+", "plus").replace("-", "minus")


def wake_figures(record, hold=64):
    """({case: figures}, notes) of a record's wakes.

    Relock runs from the wake to the end of the first settled window, the relock read; a wake that never
    settles gets its run's length, a lower bound. locked's time runs to the first edge from which locked stays
    high. False locks are counted over the whole wake, missed locks after the relock read."""
    rows = record["rows"]
    cases, notes = {}, []
    if not record["wakes"]:
        return cases, notes
    times = np.array([row["time"] for row in rows])
    phases = np.array([row["phase"] for row in rows])
    errors = np.array([row["e"] for row in rows], float)
    locked = np.array([row.get("locked", -1) for row in rows])
    targets = row_targets(rows, record["word"])
    passes = window_passes(times, phases, errors, targets)
    for name, wake in record["wakes"].items():
        part = slice(wake["wake"], wake["end"])
        start = wake["time"]
        time, settled = settle_or_bound(times[part], phases[part], targets[part], start, errors_lsb=errors[part],
                                        limit_lsb=LOCK_LSB, hold=hold)
        found = {"relock_ns": time * 1e9, "settled": settled}
        if settled:
            read = wake["wake"] + int(np.searchsorted(times[part], start + time - 1e-15))
            found["relock_fine"] = rows[read]["fine"]
            found["missed_locks"] = missed_locks(passes[read + 1:wake["end"]], locked[read + 1:wake["end"]])
        else:
            notes.append(f"no relock within the {name} wake run; relock_ns is its length, {time * 1e9:.0f} ns")
            found["missed_locks"] = 0
        found["false_locks"] = false_locks(passes[part], locked[part])
        held = locked_time(times[part], locked[part], start)
        found["locked_ns"] = (times[wake["end"] - 1] - start if held is None else held) * 1e9
        if held is None:
            notes.append(f"locked does not stay high within the {name} wake run; locked_ns is its length")
        steps = step_cycles([row.get("wake_step", -1) for row in rows[part]])
        if steps is not None:
            found["steps"] = steps
        fines = [row["fine"] for row in rows[part]]
        found["fine_min"], found["fine_max"] = min(fines), max(fines)
        cases[name] = found
    return cases, notes


def record_figures(record, fitted, hold=64):
    """Figures of one word's cocotb run around the plant fitted at this corner, and the notes on them.

    Cold lock runs from reset release, relock from the wake; both end where the 16-cycle frequency error,
    and for relock the logic's phase error too, stay inside their limits for the rest of the run. A loop
    that never settles gets the run's length, a lower bound, and a note."""
    rows = record["rows"]
    word = record["word"]
    target = word * REFERENCE_HZ
    times = np.array([row["time"] for row in rows])
    phases = np.array([row["phase"] for row in rows])
    figures, notes = {}, []

    first_standby = min((wake["standby"] for wake in record["wakes"].values()), default=len(rows))
    cold_end = record.get("spread", first_standby)
    cold = slice(0, cold_end)
    time, settled = settle_or_bound(times[cold], phases[cold], target, record["release"], hold=hold)
    figures["coldlock_us"] = time * 1e6
    if not settled:
        notes.append(f"no lock within the cold-start run; coldlock_us is its length, {time * 1e6:.2f} us")

    locked = slice(record["locked"], cold_end)
    worst, rms = lock_spread(times[locked], phases[locked], target)
    figures["lock_spread_ppm"] = worst
    figures["lock_spread_rms_ppm"] = rms
    steady = record["window"]
    figures |= window_figures(steady, target)

    fines = np.array([row["fine"] for row in rows[locked]], float)
    band = rows[record["locked"]]["band"]
    fine = float(np.mean(fines))
    k_true, g_true, found, error = learnt_loop(fitted, band, fine, word, record["k_logic"], record["g_logic"])
    if found is None:
        # no -3 dB point: the row fails on a printed 0, and peaking, unbounded, is left unprinted
        notes.append(f"no bandwidth: {error}; bandwidth_mhz is printed as 0")
        figures["bandwidth_mhz"] = 0.0
    else:
        figures |= {"bandwidth_mhz": found[0] / 1e6, "peaking_db": found[1]}
    figures |= {"k_gain": record["k_logic"], "k_error_pct": 100 * (record["k_logic"] / k_true - 1),
                "g": record["g_logic"], "g_error_pct": 100 * (record["g_logic"] / g_true - 1), "band": band,
                "fine": fine}
    try:
        figures |= mode_figures(loop_gain_error(k_true, record["k_logic"], g_true, record["g_logic"]))
    except ValueError as error:
        notes.append(f"no bandwidth for the raised-gain modes with the learnt K and G: {error}")
    for index, run in enumerate(record["phases"], 1):
        k_phase = fitted.k_gain(run["band"], run["fine"])
        figures[f"k_error_pct_phase{index}"] = 100 * (run["k_logic"] / k_phase - 1)
        if not run["learnt"]:
            notes.append(f"the cold start at fb phase {index} never reached the closed loop; its K is the run's last")

    cases, wake_notes = wake_figures(record, hold)
    notes += wake_notes
    for name, found in cases.items():
        figures[f"wake_fine_min_{case_tag(name)}"] = found["fine_min"]
        figures[f"wake_fine_max_{case_tag(name)}"] = found["fine_max"]
    figures["relock"] = {name: found["relock_ns"] for name, found in cases.items()}
    figures["wakes"] = cases

    if "spread" in record:
        part = slice(record["spread"], record["spread_end"])
        try:
            depth, rate, top = spread_profile(times[part], phases[part], target)
            figures |= {"spread_pct": depth, "spread_khz": rate / 1e3, "spread_top_ppm": top}
        except ValueError as error:
            notes.append(f"no spread profile: {error}; spread_khz is printed as 0")
            depth, top = spread_extent(times[part], phases[part], target)
            figures |= {"spread_pct": depth, "spread_khz": 0.0, "spread_top_ppm": top}
    return figures, notes


WORDS = (16.0, 24.0)
# steady window distribution: the whole words above, fractional words, and the two words of the logic
# bench's ff sweep either side of 16 where the quantization error beats inside the loop
WINDOW_WORDS = (15.9587, 16.0, 16.0413, 16.3, 20.45, 23.7, 24.0)
SPREAD_WORD = 24.0
# wakes: every drift case at four start phases at each of these words, and at the fractional word with
# spread on, each wake at the profile's bottom; and at one start phase at the off-centre word
WAKE_WORDS = (16.0, 24.0)
SPREAD_WAKE_WORD = 20.45
START_PHASES = 4
# rows of the specification that the model bench must print a figure for
ROW_FIGURES = ("bandwidth_mhz", "coldlock_us", "relock_ns", "spread_pct", "spread_khz", "spread_top_ppm")
JUDGED = ("bandwidth_mhz", "peaking_db", "coldlock_us", "lock_spread_ppm", "spread_pct", "spread_khz",
          "spread_top_ppm")


def block_figures(data):
    """Figures of the block fits, from a plant's fields as measured, whether the plant was built or refused."""
    ring = Ring(*(tuple(data["ring"][name]) for name in ("band_weights", "polynomial", "slope", "curvature")),
                tuple(data["ring"]["drift"]), data["ring"]["startup_s"])
    checks = data.get("checks", {})
    found = {}
    thresholds = np.asarray(data["thresholds"], float)
    if thresholds.size >= 2:
        found["tdc_step_ps"] = 1e12 * (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)
    found["ring_fit_error_pct"] = 100 * checks.get("ring_residual", float("nan"))
    found["ring_drift_ppm_per_c"] = 1e6 * (data["ring"]["drift"][0] + 16 * data["ring"]["drift"][1])
    drifts = data["ring"].get("drift_pct") or {}
    if drifts:
        found["ring_drift_pct_max"] = max(drifts.values())
    for name in ("minus20", "plus20"):
        drifted = np.asarray(data.get(f"thresholds_{name}") or [], float)
        if drifted.size >= 2:
            found[f"tdc_step_{name}_ps"] = 1e12 * (drifted[-1] - drifted[0]) / (drifted.size - 1)
    found["ring_startup_ps"] = 1e12 * checks.get("startup_measured_s", data["ring"]["startup_s"])
    found["f_top_ghz"] = float(ring.frequency(0, 0)) / 1e9
    found["f_bottom_ghz"] = float(ring.frequency(31, FINE_UNITS)) / 1e9
    return found


def larger_window(windows):
    """(rms, worst) of the lock window over several words: the larger rms and the larger worst of any word."""
    if not windows:
        raise ValueError("no word gave a lock window")
    return max(rms for rms, _ in windows), max(worst for _, worst in windows)


def print_figures(figures, tag=""):
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name}{tag} = {value:.5g}")


def print_wakes(cases, tag):
    """Each wake case's figures; relock_ns untagged as well, since its row judges every case."""
    for case, found in cases.items():
        name = f"{tag}_{case_tag(case)}"
        print(f"relock_ns = {found['relock_ns']:.5g}")
        print(f"relock_ns_{name} = {found['relock_ns']:.5g}")
        print(f"locked_ns_{name} = {found['locked_ns']:.5g}")
        if "relock_fine" in found:
            print(f"relock_fine_{name} = {found['relock_fine']}")
        for step, count in found.get("steps", {}).items():
            print(f"wake_step{step}_cycles_{name} = {count}")


def main(argv=None):
    import argparse
    import sys

    from vinsco import fit, logic, measure, spice

    parser = argparse.ArgumentParser(description="model bench: block fits at the corner and cocotb runs of the RTL")
    parser.add_argument("--plant", help="a saved plant fit to use instead of running the block benches")
    parser.add_argument("--table", help="also write the fitted plant here as a plant table")
    args = parser.parse_args(argv)
    where = spice.folder("model")
    try:
        fitted = fit.load(args.plant) if args.plant else fit.measure_corner(where)
    except fit.Refused as refused:
        try:
            print_figures(block_figures(refused.data))
        except (KeyError, TypeError, ValueError) as error:
            print(f"model bench: the block fits are garbled ({error!r})", file=sys.stderr)
        print(f"model bench: the block fits give no plant ({refused}), so no loop figure is printed",
              file=sys.stderr)
        return 1
    except (spice.SimulationError, measure.MeasurementError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    fitted.save(where / "plant.json")
    if args.table:
        replace(fitted, generated_by="make plant-tables").save(args.table)
    blocks = block_figures(asdict(fitted))
    print_figures(blocks)
    print_figures(mode_figures())
    if fitted.ring["startup_s"] != fitted.checks.get("startup_measured_s", fitted.ring["startup_s"]):
        print(f"model bench: the ring's start-up fits at {blocks['ring_startup_ps']:.2f} ps, below zero, so the "
              "plant starts it at once", file=sys.stderr)
    try:
        offcentre = offcentre_word(fitted.ring_model())
    except ValueError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    try:
        # two Icarus processes side by side: the spread wakes (each standby waits for the profile's
        # bottom, about half of the simulated time) and everything else; each run starts from reset
        plant = where / "plant.json"
        records = logic.cocotb_runs(where, "model_runs", {
            "model_runs": {
                "VINSCO_PLANT": plant, "VINSCO_WORDS": ",".join(f"{word:g}" for word in WORDS),
                "VINSCO_SPREAD_WORD": f"{SPREAD_WORD:g}",
                "VINSCO_WAKE_WORDS": ",".join(f"{word:g}" for word in WAKE_WORDS),
                "VINSCO_OFFCENTRE_WORDS": repr(offcentre),
                "VINSCO_WINDOW_WORDS": ",".join(f"{word:g}" for word in WINDOW_WORDS if word not in WORDS)},
            "model_runs_spread": {"VINSCO_PLANT": plant, "VINSCO_SPREAD_WAKE_WORDS": f"{SPREAD_WAKE_WORD:g}"}})
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    printed = set()
    windows = {}
    k_errors = []
    locks = {"false_locks": 0, "missed_locks": 0}
    complete = True

    def count(counts):
        for name in locks:
            locks[name] += counts[name]

    for word in WORDS:
        found = logic.figures_of_record(records, f"word {word:g}", lambda record: (
            record_figures(record, fitted), steady_locks(record["window"], record["word"] * REFERENCE_HZ)),
            "model bench")
        if found is None:
            complete = False
            continue
        (figures, notes), steady = found
        for note in notes:
            print(f"word {word:g}: {note}", file=sys.stderr)
        figures.pop("relock")
        cases = figures.pop("wakes")
        tag = f"{word:g}".replace(".", "_")
        for figure in JUDGED:
            if figure in figures:
                print(f"{figure} = {figures[figure]:.5g}")
                printed.add(figure)
        print_wakes(cases, tag)
        if cases:
            printed.add("relock_ns")
        for figure, value in figures.items():
            if figure not in JUDGED:
                print(f"{figure}_{tag} = {value:.5g}")
        windows[word] = (figures["window_rms_ppm"], figures["window_worst_ppm"], figures["window_over_pct"])
        k_errors += [value for name, value in figures.items() if name.startswith("k_error_pct")]
        for counts in list(cases.values()) + [dict(zip(locks, steady))]:
            count(counts)

    # wake-only runs: spread at its bottom, and the off-centre target
    wake_runs = [(f"spread wake {SPREAD_WAKE_WORD:g}", f"{SPREAD_WAKE_WORD:g}".replace(".", "_")),
                 (f"offcentre wake {offcentre:g}", "offcentre")]
    print(f"offcentre_word = {offcentre:.7g}")
    for name, tag in wake_runs:
        found = logic.figures_of_record(records, name, wake_figures, "model bench")
        if found is None:
            complete = False
            continue
        cases, notes = found
        for note in notes:
            print(f"{name}: {note}", file=sys.stderr)
        print_wakes(cases, tag)
        if cases:
            printed.add("relock_ns")
        record = records[name]
        print(f"largest_warming_c_{tag} = {record['largest_warming']:.5g}")
        away = [case for case, wake in record["wakes"].items() if wake.get("at_bottom") is False]
        if name.startswith("spread") and away:
            print(f"{name}: the spread profile never reached its bottom before {', '.join(away)}, whose wakes "
                  "ran where the profile stood", file=sys.stderr)
        offsets = [wake["offset"] for wake in record["wakes"].values() if wake["offset"] >= 0]
        if name.startswith("spread") and offsets:
            print(f"wake_spread_pct_{tag} = {100 * min(offsets) / (1 << 20) / record['word']:.4g}")
        for counts in cases.values():
            count(counts)

    for word in WINDOW_WORDS:
        if word in WORDS:
            continue
        found = logic.figures_of_record(records, f"window {word:g}", lambda record: (
            window_figures(record["window"], record["word"] * REFERENCE_HZ),
            steady_locks(record["window"], record["word"] * REFERENCE_HZ)), "model bench")
        if found is None:
            complete = False
            continue
        found, steady = found
        tag = f"{word:g}".replace(".", "_")
        for figure, value in found.items():
            print(f"{figure}_{tag} = {value:.5g}")
        windows[word] = (found["window_rms_ppm"], found["window_worst_ppm"], found["window_over_pct"])
        count(dict(zip(locks, steady)))

    if k_errors:
        print(f"k_error_pct_max = {max(abs(value) for value in k_errors):.5g}")
    if len(windows) == len(WINDOW_WORDS):
        rms, worst = larger_window([window[:2] for window in windows.values()])
        print(f"window_rms_ppm = {rms:.5g}")
        print(f"window_worst_ppm = {worst:.5g}")
        print(f"window_over_pct = {max(window[2] for window in windows.values()):.5g}")
    # over every wake and steady run, so only when none of them failed
    if complete:
        for name, value in locks.items():
            print(f"{name} = {value}")
    missing = [name for name in ROW_FIGURES if name not in printed] + \
        (["window_rms_ppm", "window_worst_ppm", "window_over_pct"] if len(windows) < len(WINDOW_WORDS) else [])
    if missing:
        print(f"model bench: no figure for {', '.join(missing)}", file=sys.stderr)
    if not complete:
        print("model bench: a run gave no figures, so relock_ns covers only some of the wake cases and the lock "
              "detector's counts are not printed", file=sys.stderr)
    return 1 if missing or not complete else 0


if __name__ == "__main__":
    raise SystemExit(main())
