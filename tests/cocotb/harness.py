"""Register access, sequences and probes of vinsco_logic for the cocotb runs."""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from plant import Plant, REF_PERIOD

# register map of vinsco_logic, as the register table of the datasheet gives it
CONTROL = 0x0
FCW = 0x1
STATUS = 0x2
ENABLE = 1 << 0
SPREAD = 1 << 1
DITHER = 1 << 2
FRACTION_BITS = 20

# internal registers read by hierarchy, relative to the top
INTERNAL = {
    "e": "e",
    "k_gain": "k_gain",
    "g_inv": "g_inv",
    "state": "state",
}
# probes that an RTL may lack, with the width they must have (None for any); a missing one reads -1.
# The earlier wake sequencer held a 22-bit correction under the name wake_step, so only a 3-bit register
# of that name is taken as the wake's step.
OPTIONAL = {
    "wake_step": ("sequencer.wake_step", 3),
    "spread_phase": ("spread.phase", None),
    "spread_offset": ("spread_offset", None),
}
E_FRACTION = 8
K_FRACTION = 8
G_INV_FRACTION = 7


def now():
    return get_sim_time(unit="fs") * 1e-15


def handle(dut, path):
    """The handle of an internal signal; fails plainly when the RTL has no such signal."""
    node = dut
    for part in path.split("."):
        try:
            node = getattr(node, part)
        except AttributeError:
            raise RuntimeError(f"vinsco_logic has no signal {path}") from None
    return node


def optional_handle(dut, path, width=None):
    """The handle of an internal signal, or None when the RTL has no such signal of that width."""
    try:
        node = handle(dut, path)
    except RuntimeError:
        return None
    if width is not None and len(node) != width:
        return None
    return node


def probe_value(node):
    """Unsigned value of an optional probe; -1 when it is missing or not known."""
    if node is None:
        return -1
    try:
        return int(node.value)
    except ValueError:
        return -1


def signed_value(node):
    value = node.value
    return value.to_signed() if hasattr(value, "to_signed") else int(value)


def word(ratio):
    value = int(round(ratio * (1 << FRACTION_BITS)))
    if not 0 < value < 1 << (5 + FRACTION_BITS):
        raise ValueError(f"divide ratio {ratio} does not fit the control word")
    return value


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_sel.value = 1
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.reg_sel.value = 0
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_sel.value = 1
    dut.reg_we.value = 0
    dut.reg_addr.value = address
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    value = int(dut.reg_rdata.value)
    dut.reg_sel.value = 0
    return value


class Bench:
    """A plant around the logic, with a row of logic state at every reference edge."""

    def __init__(self, dut, fitted, warming=0.0, skew=0, delay=0.0):
        self.dut = dut
        self.plant = Plant(dut, fitted, warming, skew, delay)
        self.rows = []
        self.plant.on_reference.append(self.sample)
        self.probes = {name: handle(dut, path) for name, path in INTERNAL.items()}
        self.optional = {name: optional_handle(dut, path, width) for name, (path, width) in OPTIONAL.items()}

    def sample(self, plant):
        dut = self.dut
        try:
            error = signed_value(self.probes["e"]) / (1 << E_FRACTION)
        except ValueError:
            error = float("nan")
        flags = {}
        for name in ("locked", "lol", "cal_err", "dco_en"):
            try:
                flags[name] = int(getattr(dut, name).value)
            except ValueError:
                flags[name] = -1
        time, phase, codes, _ = plant.records[-1]
        try:
            state = int(self.probes["state"].value)
        except ValueError:
            state = -1
        self.rows.append({"time": time, "phase": phase, "band": codes[0], "fine": codes[1],
                          "running": int(plant.ring.running), "e": error, "state": state,
                          "lag_ps": plant.lag * 1e12, "code": plant.code,
                          "wake_step": probe_value(self.optional["wake_step"]),
                          "offset": probe_value(self.optional["spread_offset"]), **flags})

    async def start(self, cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.standby.value = 0
        dut.reg_sel.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.task = cocotb.start_soon(self.plant.run())
        await Timer(cycles * REF_PERIOD * 1e9, unit="ns")
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        release = self.plant.now
        # the release passes the logic's reset synchroniser before a register write can land
        await self.cycles(4)
        return release

    def stop(self):
        self.task.cancel()

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Reference cycles until condition() holds, at most limit; None when it never does."""
        for count in range(limit):
            await RisingEdge(self.dut.ref_clk)
            if condition():
                return count + 1
        return None

    def spread_phase(self):
        """Cycle of the spread profile's period; fails plainly when the RTL has no such counter."""
        if self.optional["spread_phase"] is None:
            raise RuntimeError(f"vinsco_logic has no signal {OPTIONAL['spread_phase'][0]}")
        return probe_value(self.optional["spread_phase"])

    def gains(self):
        """(K, G) as the logic holds them."""
        k = int(handle(self.dut, INTERNAL["k_gain"]).value) / (1 << K_FRACTION)
        g_inv = int(handle(self.dut, INTERNAL["g_inv"]).value) / (1 << G_INV_FRACTION)
        return k, (1 / g_inv if g_inv else float("inf"))

    def trace(self, first=0, last=None):
        rows = self.rows[first:last]
        return [row["time"] for row in rows], [row["phase"] for row in rows]


def save(name, record):
    """Append one run's record to the JSON file the bench reads."""
    path = os.environ["VINSCO_RESULTS"]
    found = {}
    if os.path.exists(path):
        with open(path) as existing:
            found = json.load(existing)
    found[name] = record
    with open(path, "w") as output:
        json.dump(found, output)
