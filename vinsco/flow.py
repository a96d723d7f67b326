"""The loop logic on the stock OpenROAD flow (asap7): routing and antenna violations and slacks, and the power
of its synthesized netlist."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "vinsco_logic"
PLATFORM = "asap7"
FLOW_MINUTES = 100
SYNTH_MINUTES = 30
STA_MINUTES = 10
SIM_MINUTES = 10
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
TYPICAL = "TC_NLDM_LIB_FILES"
# the sign-off derate of the specification, early and late
DERATE = 0.05
# a steady-lock stretch at 24.0 (6 GHz), after the lock flag and 16 more reference cycles
POWER_WORD = 24.0
POWER_CYCLES = 200
ANNOTATED_SHARE = 0.99


class FlowError(Exception):
    pass


# flow

FLOW_THREADS = 4


def flow_environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    # 4 threads: the detail route is the flow's longest step and ends the CI run after the settling runs;
    # 2, 4 and 8 threads routed the same logic to the same slacks, area and cells (8af6c39, e82a310 and
    # 29a886b), but 8 threads took 178 processor minutes against 140 and no less wall time beside the
    # other benches, which keep the machine's cores busy
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", str(FLOW_THREADS)))
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}"]
    return command, environment


def make_variable(work, name):
    command, environment = flow_environment(work)
    run = subprocess.run([*command, "-s", f"print-{name}"], capture_output=True, text=True,
                         env=environment, cwd=work, timeout=120)
    match = re.search(rf"^{name}: ?(.*)$", run.stdout, re.M)
    if run.returncode != 0 or not match or not match[1].strip():
        raise FlowError(f"the flow does not give {name}: {run.stdout[-500:]}{run.stderr[-500:]}")
    return match[1].split()


def run_flow(work, target=None, minutes=FLOW_MINUTES):
    """Runs the flow in work to its final database, or to target alone, and returns its wall and processor
    minutes."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    command, environment = flow_environment(work)
    if target:
        command.append(target)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=work,
                                 timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow{' ' + target if target else ''} ran past {minutes} minutes") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace")[-3000:]
        raise FlowError(f"the flow failed with exit code {run.returncode}:\n{tail}")
    processor = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return (time.monotonic() - start) / 60, processor / 60


def run_paths(work):
    work = Path(work)
    paths = {"results": work / "results" / PLATFORM / DESIGN / "base",
             "reports": work / "reports" / PLATFORM / DESIGN / "base",
             "logs": work / "logs" / PLATFORM / DESIGN / "base"}
    paths.update(odb=paths["results"] / "6_final.odb", spef=paths["results"] / "6_final.spef",
                 netlist=paths["results"] / "6_final.v", drc=paths["reports"] / "5_route_drc.rpt",
                 route_log=paths["logs"] / "5_2_route.log")
    for name in ("odb", "spef", "netlist", "drc", "route_log"):
        if not paths[name].exists():
            raise FlowError(f"the flow left no {paths[name].name}")
    return paths


def synth_paths(work):
    results = Path(work) / "results" / PLATFORM / DESIGN / "base"
    paths = {"odb": results / "1_synth.odb", "netlist": results / "1_2_yosys.v"}
    for path in paths.values():
        if not path.exists():
            raise FlowError(f"the synth step left no {path.name}")
    return paths


# reports

def drc_count(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox") or line.startswith("congestion information")
                  or line.startswith("comment:")):
            raise FlowError(f"unread line in the DRC report: {line!r}")
    return count


def antenna_count(text):
    """Nets that break the antenna rule, from the last check_antennas of the routing log."""
    nets = re.findall(r"ANT-\d+\]\s+Found (\d+) net violations", text)
    pins = re.findall(r"ANT-\d+\]\s+Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("no antenna check in the routing log")
    return int(nets[-1])


def slacks(text):
    """(setup, hold) in ns from one corner's judge run, which prints Liberty times in ps."""
    figures = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowError(f"unread {kind} slack {found[0]!r}") from error
        if value != value or abs(value) > 1e6:
            raise FlowError(f"{kind} slack {found[0]!r} is not a path's slack")
        figures[kind] = value / 1000
    unit = re.findall(r"^time unit (\S+)$", text, re.M)
    if unit != ["1e-12"]:
        raise FlowError(f"the judge run's time unit is {unit}, not ps")
    return figures["max"], figures["min"]


def judge_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise FlowError(f"unread {name} {found[0]!r}") from error


def worst(results):
    """Worst setup and hold over corners, from {corner: (setup, hold)}."""
    if not results:
        raise FlowError("no corner judged")
    return min(setup for setup, _ in results.values()), min(hold for _, hold in results.values())


def power_parts(text):
    """Internal, switching, leakage and total power in mW from report_power's Total row."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in report_power, found {len(rows)}")
    try:
        internal, switching, leakage, total = (float(value) * 1e3 for value in rows[0])
    except ValueError as error:
        raise FlowError(f"unread Total row {rows[0]}") from error
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the Total row does not add up: {rows[0]}")
    return {"internal_mw": internal, "switching_mw": switching, "leakage_mw": leakage, "total_mw": total}


# openroad runs

def openroad(script, where, environment, name):
    log = Path(where) / f"{name}.log"
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True,
                             text=True, env=dict(os.environ, **environment), cwd=where, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"openroad {name} ran past {STA_MINUTES} minutes") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[ERROR", run.stdout + run.stderr, re.M):
        raise FlowError(f"openroad {name} failed:\n{(run.stdout + run.stderr)[-3000:]}")
    return run.stdout


def judge(work):
    """Each corner alone on the final database with 5% derate: {corner: (setup, hold)} and the database's facts."""
    paths = run_paths(work)
    results = {}
    facts = None
    for corner, variable in CORNERS.items():
        environment = {"VINSCO_ODB": str(paths["odb"]), "VINSCO_SPEF": str(paths["spef"]),
                       "VINSCO_SDC": str(FLOW / "vinsco_logic.sdc"),
                       "VINSCO_LIBS": " ".join(make_variable(work, variable)),
                       "VINSCO_DERATE": str(DERATE)}
        text = openroad(FLOW / "judge.tcl", work, environment, f"judge_{corner}")
        results[corner] = slacks(text)
        facts = {"core_area_um2": judge_figure(text, "core_area_um2"), "cells": judge_figure(text, "cells")}
    return results, facts


def figures(work, minutes=None):
    paths = run_paths(work)
    drc = drc_count(paths["drc"].read_text(errors="replace"))
    antennas = antenna_count(paths["route_log"].read_text(errors="replace"))
    results, facts = judge(work)
    setup, hold = worst(results)
    printed = {"violations": drc + antennas, "drc": drc, "antenna_nets": antennas,
               "setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner, (corner_setup, corner_hold) in results.items():
        printed[f"setup_slack_{corner}_ns"] = corner_setup
        printed[f"hold_slack_{corner}_ns"] = corner_hold
    printed.update(facts)
    if minutes:
        printed["wall_minutes"], printed["cpu_minutes"] = minutes
    return printed


# power

def cell_models():
    platform = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / PLATFORM / "verilog" / "stdcell"
    models = sorted(path for path in platform.glob("asap7sc7p5t_*_RVT_TT_*.v") if "_SEQ_" not in path.name)
    if len(models) != 4 or not (platform / "empty.v").exists():
        raise FlowError(f"the platform's cell models are not in {platform}")
    return [*models, platform / "empty.v", FLOW / "asap7_flops.v"]


def activity_run(where, netlist):
    """The gate netlist beside the RTL in the closed-loop testbench at 24.0, with its VCD over steady lock."""
    where = Path(where).resolve()
    text = Path(netlist).read_text()
    renamed, count = re.subn(rf"^module {DESIGN}\s*\(", f"module {DESIGN}_gates(", text, flags=re.M)
    if count != 1:
        raise FlowError(f"the netlist {netlist} does not hold one module {DESIGN}")
    gates = where / f"{DESIGN}_gates.v"
    gates.write_text(renamed)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    program = where / "power.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "tb_logic_plant",
                                  "-s", "power_window", f"-Ppower_window.CYCLES={POWER_CYCLES}", *sources,
                                  str(ROOT / "tests" / "rtl" / "tb_logic_plant.sv"),
                                  str(ROOT / "tests" / "rtl" / "power_window.sv"), str(gates),
                                  *map(str, cell_models())],
                                 capture_output=True, text=True, timeout=300)
    if compile_run.returncode != 0:
        raise FlowError(f"iverilog failed: {compile_run.stdout[-2000:]}{compile_run.stderr[-2000:]}")
    vcd = where / "logic.vcd"
    try:
        run = subprocess.run(["vvp", "-n", str(program), "+scenario=cold", f"+word={POWER_WORD}", f"+vcd={vcd}"],
                             capture_output=True, text=True, cwd=where, timeout=SIM_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the activity run ran past {SIM_MINUTES} minutes") from error
    (where / "activity.log").write_text(run.stdout + run.stderr)
    window = re.findall(r"^power_window_cycles = (\d+)$", run.stdout, re.M)
    mismatches = re.findall(r"^power_window_mismatches = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or "FAIL" in run.stdout or window != [str(POWER_CYCLES)] or mismatches != ["0"]:
        raise FlowError(f"the activity run gave no clean {POWER_CYCLES}-cycle window in lock "
                        f"(mismatches {mismatches}):\n{run.stdout[-2000:]}")
    if not vcd.exists():
        raise FlowError("the activity run wrote no VCD")
    return vcd


def annotated_share(text):
    """Share of pins with an activity from the VCD, from report_activity_annotation."""
    annotated = re.findall(r"^vcd\s+(\d+)$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)$", text, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise FlowError("no activity annotation summary")
    total = int(annotated[0]) + int(missing[0])
    if total == 0:
        raise FlowError("the activity annotation counts no pins")
    return int(annotated[0]) / total


def logic_power_mw(folder):
    """The logic's power at the typical corner from its synthesized netlist with the activity of steady lock
    at 6 GHz.

    The flow's synth step runs alone in folder/synth. Its netlist is simulated at zero delay beside the RTL,
    which closes the loop, so every pin gets its own activity and the outputs of the two are compared. The
    netlist has no clock tree and no wire, so every net carries only its pin loads (the asap7 Liberty has no
    wire-load model). Returns the total with its internal, switching and leakage parts in mW, the share of
    pins annotated from the VCD and the synth step's wall minutes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    synth = folder / "synth"
    minutes, _ = run_flow(synth, "synth", SYNTH_MINUTES)
    paths = synth_paths(synth)
    vcd = activity_run(folder, paths["netlist"])
    environment = {"VINSCO_ODB": str(paths["odb"]), "VINSCO_SDC": str(FLOW / "vinsco_logic.sdc"),
                   "VINSCO_LIBS": " ".join(make_variable(synth, TYPICAL)), "VINSCO_VCD": str(vcd),
                   "VINSCO_SCOPE": "power_window/gates"}
    text = openroad(FLOW / "power.tcl", folder, environment, "power")
    parts = power_parts(text)
    parts["annotated_share"] = annotated_share(text)
    if parts["annotated_share"] < ANNOTATED_SHARE:
        raise FlowError(f"only {parts['annotated_share']:.1%} of the pins have an activity from the VCD")
    parts["synth_minutes"] = minutes
    return parts


def main():
    from vinsco import spice
    where = spice.folder("flow")
    try:
        minutes = run_flow(where / "orfs")
        printed = figures(where / "orfs", minutes)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
