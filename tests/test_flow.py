from pathlib import Path

import pytest

from vinsco import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# routing and antenna reports

def test_drc_count_of_a_report_with_three_violations():
    assert flow.drc_count(case("drc_three.rpt")) == 3


def test_drc_count_of_an_empty_report_is_zero():
    assert flow.drc_count(case("drc_clean.rpt")) == 0


def test_drc_count_fails_on_an_unread_line():
    with pytest.raises(flow.FlowError):
        flow.drc_count(case("drc_garbled.rpt"))


def test_antenna_count_takes_the_last_check():
    assert flow.antenna_count(case("route_antennas.log")) == 1


def test_antenna_count_fails_without_a_check():
    with pytest.raises(flow.FlowError):
        flow.antenna_count(case("route_no_antennas.log"))


# slacks

def test_slacks_in_ns_from_a_ps_report():
    setup, hold = flow.slacks(case("judge_slow.txt"))
    assert setup == pytest.approx(0.04125)
    assert hold == pytest.approx(0.0187)


def test_worst_slacks_over_corners_in_both_orders():
    slow = flow.slacks(case("judge_slow.txt"))
    fast = flow.slacks(case("judge_fast.txt"))
    for results in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = flow.worst(results)
        assert setup == pytest.approx(0.04125)
        assert hold == pytest.approx(0.0063)


def test_worst_picks_setup_and_hold_from_different_corners():
    setup, hold = flow.worst({"slow": (-0.2, 0.5), "fast": (0.3, -0.01)})
    assert (setup, hold) == (-0.2, -0.01)
    setup, hold = flow.worst({"fast": (0.3, -0.01), "slow": (-0.2, 0.5)})
    assert (setup, hold) == (-0.2, -0.01)


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


@pytest.mark.parametrize("name", ["judge_no_hold.txt", "judge_garbled.txt", "judge_ns.txt"])
def test_slacks_fail_on_a_missing_or_garbled_report(name):
    with pytest.raises(flow.FlowError):
        flow.slacks(case(name))


def test_judge_figures():
    text = case("judge_slow.txt")
    assert flow.judge_figure(text, "core_area_um2") == 6561.0
    assert flow.judge_figure(text, "cells") == 27345
    with pytest.raises(flow.FlowError):
        flow.judge_figure(text, "die_area_um2")


# power

def test_power_parts_in_mw():
    parts = flow.power_parts(case("power.txt"))
    assert parts["total_mw"] == pytest.approx(0.7446383)
    assert parts["internal_mw"] == pytest.approx(0.5636705)
    assert parts["switching_mw"] == pytest.approx(0.1780527)
    assert parts["leakage_mw"] == pytest.approx(0.002915012)


def test_power_parts_fail_without_a_total():
    with pytest.raises(flow.FlowError):
        flow.power_parts(case("power_no_total.txt"))


def test_power_parts_fail_when_the_total_does_not_add_up():
    text = case("power.txt").replace("7.446383e-04 100.0%", "3.446383e-04 100.0%")
    with pytest.raises(flow.FlowError):
        flow.power_parts(text)


def test_annotated_share():
    assert flow.annotated_share(case("power.txt")) == 1.0
    assert flow.annotated_share(case("power_half_annotated.txt")) == pytest.approx(85643 / 95643)
    with pytest.raises(flow.FlowError):
        flow.annotated_share(case("power_no_total.txt").replace("vcd ", "sim "))
