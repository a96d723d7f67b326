import os
import sys
from pathlib import Path

import pytest

from vinsco import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
# Total row of power_synth.txt, the synthesized netlist's report at tt
POWER_SYNTH_TOTAL_MW = 0.7436718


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


# power of the synthesized netlist

def synthesized(work):
    results = work / "results" / flow.PLATFORM / flow.DESIGN / "base"
    results.mkdir(parents=True)
    (results / "1_synth.odb").write_bytes(b"odb")
    (results / "1_2_yosys.v").write_text(f"module {flow.DESIGN}(a);\nendmodule\n")
    return results


def test_synth_paths(tmp_path):
    results = synthesized(tmp_path)
    paths = flow.synth_paths(tmp_path)
    assert paths == {"odb": results / "1_synth.odb", "netlist": results / "1_2_yosys.v"}


@pytest.mark.parametrize("name", ["1_synth.odb", "1_2_yosys.v"])
def test_synth_paths_fail_without_an_output(tmp_path, name):
    (synthesized(tmp_path) / name).unlink()
    with pytest.raises(flow.FlowError, match=name):
        flow.synth_paths(tmp_path)


def power_run(tmp_path, monkeypatch, report, outputs=True):
    """logic_power_mw with the synth step, the activity run and openroad replaced; returns its calls."""
    calls = {}

    def run_flow(work, target=None, minutes=flow.FLOW_MINUTES):
        calls["flow"] = (work, target, minutes)
        if outputs:
            synthesized(work)
        return 4.5, 4.4

    def activity_run(where, netlist):
        calls["netlist"] = netlist
        return where / "logic.vcd"

    def openroad(script, where, environment, name):
        calls["openroad"] = (script, environment)
        return report

    monkeypatch.setattr(flow, "run_flow", run_flow)
    monkeypatch.setattr(flow, "activity_run", activity_run)
    monkeypatch.setattr(flow, "openroad", openroad)
    monkeypatch.setattr(flow, "make_variable", lambda work, name: [f"{name}.lib"])
    return flow.logic_power_mw(tmp_path / "logic"), calls


def test_logic_power_from_the_synth_step(tmp_path, monkeypatch):
    parts, calls = power_run(tmp_path, monkeypatch, case("power_synth.txt"))
    work, target, minutes = calls["flow"]
    assert (work, target, minutes) == (tmp_path / "logic" / "synth", "synth", flow.SYNTH_MINUTES)
    assert calls["netlist"].name == "1_2_yosys.v"
    script, environment = calls["openroad"]
    assert environment["VINSCO_ODB"].endswith("1_synth.odb")
    assert "VINSCO_SPEF" not in environment
    assert environment["VINSCO_LIBS"] == "TC_NLDM_LIB_FILES.lib"
    assert parts["total_mw"] == pytest.approx(POWER_SYNTH_TOTAL_MW)
    assert parts["internal_mw"] == pytest.approx(0.5627041)
    assert parts["switching_mw"] == pytest.approx(0.1780527)
    assert parts["leakage_mw"] == pytest.approx(0.002915012)
    assert parts["annotated_share"] >= flow.ANNOTATED_SHARE
    assert parts["synth_minutes"] == 4.5


def test_logic_power_fails_without_the_synthesized_netlist(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError, match="synth step left no"):
        power_run(tmp_path, monkeypatch, case("power_synth.txt"), outputs=False)


@pytest.mark.parametrize("name", ["power_no_total.txt", "power_half_annotated.txt"])
def test_logic_power_fails_on_a_short_or_thin_report(tmp_path, monkeypatch, name):
    with pytest.raises(flow.FlowError):
        power_run(tmp_path, monkeypatch, case(name))


def test_logic_power_fails_on_an_empty_report(tmp_path, monkeypatch):
    with pytest.raises(flow.FlowError):
        power_run(tmp_path, monkeypatch, "")


def test_logic_power_fails_on_a_cut_total_row(tmp_path, monkeypatch):
    text = case("power_synth.txt").replace("7.436718e-04 100.0%", "7.436718e-04")
    with pytest.raises(flow.FlowError, match="Total row"):
        power_run(tmp_path, monkeypatch, text)


def test_run_flow_runs_one_target_and_fails_on_a_bad_exit(tmp_path, monkeypatch):
    def environment(work, exit_code=0):
        script = f"import sys; open('args', 'w').write(' '.join(sys.argv[1:])); sys.exit({exit_code})"
        return [sys.executable, "-c", script], dict(os.environ)

    monkeypatch.setattr(flow, "flow_environment", environment)
    flow.run_flow(tmp_path / "synth", "synth", 1)
    assert (tmp_path / "synth" / "args").read_text() == "synth"
    monkeypatch.setattr(flow, "flow_environment", lambda work: environment(work, 2))
    with pytest.raises(flow.FlowError, match="exit code 2"):
        flow.run_flow(tmp_path / "synth", "synth", 1)
