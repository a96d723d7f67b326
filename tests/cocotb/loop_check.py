"""The plant closed around vinsco_loop with preset settings: it must settle on the word."""

import os

import cocotb
from cocotb.triggers import Timer

import harness
from plant import Plant, REF_PERIOD
from vinsco import fit, model


def fixed(value, fraction_bits):
    return int(round(value * (1 << fraction_bits)))


@cocotb.test()
async def preset_lock(dut):
    fitted = fit.load(os.environ["VINSCO_PLANT"])
    word = float(os.environ.get("VINSCO_WORD", "23.7"))
    band = int(os.environ.get("VINSCO_BAND", "7"))
    ring = fitted.ring_model()
    target = 1 / (word / REF_PERIOD)
    fine = min(range(257), key=lambda code: abs(float(ring.period(band, code)) - target))
    k = float(ring.period(band, fine)) / fitted.step_s
    g = ring.gain(band, fine, word)
    kp, ki = model.pi_gains()
    settings = {"fcw": fixed(word, 20), "setpoint": fixed((64 - k) / 2, 8), "k_gain": fixed(k, 8),
                "k_inv": fixed(1 / k, 16), "kp": fixed(kp, 16), "ki": fixed(ki, 16), "g_inv": fixed(1 / g, 7),
                "fine_center": fine, "band_in": band}
    for name, value in settings.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    dut.loop_en.value = 0
    plant = Plant(dut, fitted)
    plant.codes = (band, fine)
    cocotb.start_soon(plant.run())
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    await Timer(12, unit="ns")
    dut.loop_en.value = 1
    cycles = int(os.environ.get("VINSCO_CYCLES", "300"))
    errors = []
    plant.on_reference.append(lambda _: errors.append(dut.logic_core.e.value.to_signed() / 256))
    await Timer(cycles * 4, unit="ns")
    plant.stopped = True
    frequencies = plant.frequencies()
    tail = frequencies[-64:]
    harness.save("preset", {"word": word, "fine": fine, "k": k, "g": g, "fb": plant.fb_count,
                            "cycles": len(plant.records),
                            "error_ppm": (sum(tail) / len(tail) * REF_PERIOD / word - 1) * 1e6,
                            "frequencies": frequencies, "errors": errors})
