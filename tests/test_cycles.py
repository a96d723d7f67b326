import numpy as np
import pytest

from vinsco import cycles


def step(time, moments, levels, vdd=0.7):
    """A wave that takes levels[k] (0 or 1) from moments[k] on, starting low."""
    wave = np.zeros_like(time)
    for moment, level in zip(moments, levels):
        wave[time >= moment] = level * vdd
    return wave


def held_case(p_sent=5, fine_sent=140, start=96):
    time = np.arange(0, 4e-9, 1e-12)
    log = {"fbfall": [{"time": 1e-9, "p": p_sent, "ext": 0}],
           "ckr": [{"time": 2e-9, "fine": 128}, {"time": 3.9e-9, "fine": fine_sent}]}
    waves = {"time": time}
    for bit in range(4):
        waves[f"v(p{bit})"] = step(time, [1.05e-9], [5 >> bit & 1])
    waves["v(ext)"] = 0 * time
    for bit in range(cycles.WINDOW):
        waves[f"v(fine{start + bit})"] = step(time, [2.05e-9], [int(start + bit < 140)])
    return waves, log


def test_outputs_agree_when_the_analog_side_holds_what_was_sent():
    assert cycles.output_problems(*held_case(), vdd=0.7, start=96) == []


@pytest.mark.parametrize("change", [{"p_sent": 4}, {"fine_sent": 141}, {"fine_sent": 139}])
def test_outputs_find_a_lost_divider_or_fine_update(change):
    assert len(cycles.output_problems(*held_case(**change), vdd=0.7, start=96)) == 1


def test_window_start_stays_inside_the_bank():
    assert cycles.window_start(0) == 0
    assert cycles.window_start(128) == 96
    assert cycles.window_start(256) == 256 - cycles.WINDOW
