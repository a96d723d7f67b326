"""Reference, ring, divider, retime flop and TDC around vinsco_logic, as fitted at one corner."""

import heapq
import itertools
import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from vinsco import model

FS = 1e-15
REF_PERIOD = 4e-9
REF_DELAY = 1e-9
# outputs are read this long after the edge that moved them
SETTLE_FS = 1


def fs(seconds):
    return int(round(seconds / FS))


class Ring:
    """Rising edges of the ring as numbered instants: edge n lies at anchor + (n - index) period.

    Only the edges that the logic sees are ever scheduled. A new period takes effect from the edge after
    the next one, as the half periods of the settling run's plant do."""

    def __init__(self):
        self.running = False
        self.anchor = 0.0
        self.index = 0
        self.period = 1.0
        self.last_index = -1
        self.before = None

    def edge(self, number):
        return self.anchor + (number - self.index) * self.period

    def last_before(self, time):
        """Number of the last edge at or before time (last_index when the ring is stopped)."""
        if not self.running or time < self.anchor:
            return self.index - 1 if self.running else self.last_index
        return self.index + math.floor((time - self.anchor) / self.period + 1e-12)

    def first_after(self, time):
        """Number of the first edge at or after time."""
        if time <= self.anchor:
            return self.index
        return self.index + math.ceil((time - self.anchor) / self.period - 1e-12)

    def phase(self, time):
        """Ring cycles since the first edge, as a real number."""
        if not self.running:
            return float(self.last_index)
        if time < self.anchor:
            if self.before is None:
                return float(self.index - 1)
            last, when = self.before
            return last + (time - when) / (self.anchor - when)
        last = self.last_before(time)
        return last + (time - self.edge(last)) / self.period

    def start(self, time, period, delay):
        self.running = True
        self.index = self.last_index + 1
        self.anchor = time + delay
        self.period = period
        self.before = None

    def stop(self, time):
        self.last_index = self.last_before(time)
        self.running = False

    def retune(self, time, period):
        """The edge after time keeps the period latched at its predecessor; later edges take the new one."""
        if not self.running:
            self.period = period
            return
        if time >= self.anchor:
            last = self.last_before(time)
            self.before = (last, self.edge(last))
            self.anchor, self.index = self.edge(last) + self.period, last + 1
        self.period = period


class Plant:
    """Drives ref_clk, ckr, fb, done and q of the logic from a fitted plant (vinsco.fit.Fit)."""

    def __init__(self, dut, fitted, warming=0.0, skew=0, delay=0.0):
        self.dut = dut
        self.fit = fitted
        self.ring_model = fitted.ring_model()
        self.warming = warming
        self.thresholds = fitted.thresholds_at(warming)
        # ring edges added to the divider's first run and delay added to the ring's first start, both
        # only to move the fb edges against the count windows
        self.skew = skew
        self.delay = delay
        self.scale = 1.0
        self.ring = Ring()
        self.now = 0.0
        self.events = []
        self.order = itertools.count()
        self.ref_count = 0
        self.ref_level = 0
        self.last_ref_rise = None
        self.ref_change = -1.0
        self.ckr_level = 0
        self.ckr_checked = -1.0
        self.stop_level = 0
        self.held = True
        self.boundary = None
        self.modulus = None
        self.codes = (16, 128)
        self.enabled = False
        self.records = []
        self.fb_count = 0
        self.on_reference = []
        self.stopped = False
        self.origin = 0.0
        self.lag = math.nan
        self.code = 0

    # outputs of the logic
    def read_outputs(self):
        dut = self.dut
        try:
            enabled = bool(int(dut.dco_en.value))
            band = int(dut.band.value)
            fine = bin(int(dut.fine.value)).count("1")
            held = bool(int(dut.div_rst.value))
        except ValueError:
            # unknown outputs before reset leave the ring stopped and the divider held
            return False, self.codes, True
        return enabled, (band, fine), held

    def period(self, codes=None):
        band, fine = codes or self.codes
        return float(self.ring_model.period(band, fine, self.warming)) * self.scale

    def follow(self, time):
        """Bring the ring and divider up to date with the logic's outputs at time."""
        enabled, codes, held = self.read_outputs()
        if enabled and not self.enabled:
            self.codes = codes
            self.ring.start(time, self.period(), self.ring_model.startup_s + self.delay)
            self.delay = 0.0
        elif self.enabled and not enabled:
            self.ring.stop(time)
        elif codes != self.codes:
            self.codes = codes
            self.ring.retune(time, self.period())
        self.enabled = enabled
        self.codes = codes
        if held and not self.held:
            self.boundary = None
        elif self.held and not held:
            self.boundary = self.ring.last_before(time) + self.fit.restart_edges + self.skew
            self.skew = 0
            self.modulus = None
        self.held = held

    def retune(self):
        """Apply a change of temperature or frequency scale at once."""
        self.ring.retune(self.now, self.period())

    def set_warming(self, degrees):
        """Move the ring and the tdc to degrees over the corner's temperature at once."""
        self.warming = degrees
        self.thresholds = self.fit.thresholds_at(degrees)
        self.retune()

    def step_frequency(self, ppm):
        self.scale /= 1 + ppm * 1e-6
        self.retune()

    # fixed-time events
    def post(self, time, kind, value=None):
        heapq.heappush(self.events, (time, next(self.order), kind, value))

    def next_ref(self):
        return self.origin + REF_DELAY + self.ref_count * REF_PERIOD / 2

    def ring_moments(self):
        """(time, kind) of the next ring edges that commit a ckr change or a division boundary."""
        found = []
        if not self.ring.running:
            return found
        target = self.ref_level
        if target != self.ckr_level:
            start = max(self.ref_change + self.fit.setup_s, self.ckr_checked)
            number = self.ring.first_after(start)
            found.append((self.ring.edge(number), "ckr"))
        if self.boundary is not None and not self.held:
            # a divider stopped with the ring goes on counting from the ring's first edge
            self.boundary = max(self.boundary, self.ring.index)
            found.append((self.ring.edge(self.boundary), "boundary"))
        return found

    async def run(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.ckr.value = 0
        dut.fb.value = 0
        dut.done.value = 0
        dut.q.value = 0
        self.origin = self.now = get_sim_time(unit="fs") * FS
        while not self.stopped:
            moments = self.ring_moments()
            candidates = [(self.next_ref(), "ref")] + moments
            if self.events:
                candidates.append((self.events[0][0], "event"))
            time, kind = min(candidates, key=lambda item: item[0])
            step = fs(time) - fs(self.now)
            if step > 0:
                await Timer(step, unit="fs")
            self.now = max(time, self.now)
            if kind == "ref":
                await self.reference_edge()
            elif kind == "ckr":
                self.commit_ckr(time)
            elif kind == "boundary":
                self.commit_boundary(time)
            else:
                await self.fixed_event()

    async def reference_edge(self):
        level = 1 - self.ref_level
        self.ref_count += 1
        self.ref_level = level
        self.ref_change = self.now
        self.dut.ref_clk.value = level
        if level:
            self.last_ref_rise = self.now
            self.records.append((self.now, self.ring.phase(self.now), self.codes, self.enabled))
            for hook in list(self.on_reference):
                hook(self)
        else:
            self.dut.q.value = 0
            if self.stop_level:
                self.stop_level = 0
                self.post(self.now + self.fit.done_delay_s, "done", 0)
        await Timer(SETTLE_FS, unit="fs")
        self.now += SETTLE_FS * FS
        self.follow(self.now)

    def commit_ckr(self, time):
        self.ckr_checked = time + 1e-18
        level = self.ref_level if time >= self.ref_change + self.fit.setup_s else 1 - self.ref_level
        if level != self.ckr_level:
            self.ckr_level = level
            self.post(time + self.fit.clk_to_q_s, "ckr", level)

    def commit_boundary(self, time):
        finished = self.modulus
        p = int(self.dut.p.value)
        ext = int(self.dut.ext.value)
        self.modulus = 8 + (p & 7) if ext else 16 + p
        delay = self.fit.divider_delay(finished or self.modulus)
        self.post(time + delay, "fb", 1)
        self.post(time + delay + self.fit.fb_width(self.modulus, self.ring.period), "fb", 0)
        self.boundary += self.modulus

    async def fixed_event(self):
        _, _, kind, value = heapq.heappop(self.events)
        dut = self.dut
        if kind == "ckr":
            dut.ckr.value = value
            await Timer(SETTLE_FS, unit="fs")
            self.now += SETTLE_FS * FS
            self.follow(self.now)
        elif kind == "fb":
            dut.fb.value = value
            if value:
                self.fb_count += 1
                self.convert()
        elif kind == "done":
            dut.done.value = value

    def convert(self):
        """The TDC's stretched STOP is set by fb and cleared by the falling reference."""
        if self.stop_level:
            return
        self.stop_level = 1
        word = 0
        self.lag = self.now - self.last_ref_rise if self.last_ref_rise is not None else math.nan
        if self.ref_level and self.last_ref_rise is not None:
            self.code = int(sum(1 for threshold in self.thresholds if threshold < self.lag))
            word = model.thermometer_word(self.code)
        else:
            self.code = 0
        self.dut.q.value = word
        self.post(self.now + self.fit.done_delay_s, "done", 1)

    # measurements
    def frequencies(self, first=0):
        """Ring frequency over each reference cycle, from the ring's phase at the reference edges."""
        rows = self.records[first:]
        return [(later[1] - earlier[1]) / (later[0] - earlier[0]) for earlier, later in zip(rows, rows[1:])]
