import re
import sys

import pytest

from vinsco import crossings, wireloads
from vinsco.wireloads import ReportError, Row

COMMIT = "41a84f6" + "0" * 33
VALUES = "row,where,value,unit,netlist\n"


def fake_run(runs, name, values, code=0, changed=""):
    """A run folder as signoff sim and the runner leave it."""
    folder = runs / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES + "".join(values))
    (runs / f"{name}.commit").write_text(f"{COMMIT}\n{changed}")
    (runs / f"{name}.time").write_text(f"cpu_user_s=600.50 cpu_sys_s=11.50 wall_s=700.00 rc={code}\n")
    (runs / f"{name}.out").write_text(f"{name.split('-')[0]} somewhere: figure_ps=1.5\n")
    return folder


def config_with(*rows):
    corners = {name: {"name": name, "params": {"cwire": 1.5e-16}} for name in ("tt", "ss", "ff")}
    return wireloads.Configuration(["tdc"], list(rows), corners)


STEP = Row("tdc_step", "tdc.step_ps", maximum=25, unit="ps", corners=["ss"])
RANGE = Row("tdc_range", "tdc.range_ps", minimum=300, unit="ps")
DOUBLED = Row("tdc_step_doubled", "tdc.step_ps", maximum=25, unit="ps", corners=["ss"], at={"cwire": 3e-16},
              stretch=True)


def test_values_known_answer():
    text = VALUES + "tdc_step,ss cwire=3e-16,21.25,ps,schematic\ntdc_range,tt cwire=1.5e-16,480.5,ps,schematic\n"
    found = wireloads.parse_values(text)
    assert found == {"tdc_step": [("ss cwire=3e-16", 21.25)], "tdc_range": [("tt cwire=1.5e-16", 480.5)]}


@pytest.mark.parametrize("text", [
    VALUES + "tdc_step,ss,21.2.5,ps,schematic\n",
    VALUES + "tdc_step,ss,,ps,schematic\n",
    VALUES + "tdc_step,ss,nan,ps,schematic\n",
    "row,value\ntdc_step,21\n",
    "",
])
def test_values_garbled_fail(text):
    with pytest.raises(ReportError):
        wireloads.parse_values(text)


def test_times_known_answer():
    assert wireloads.parse_times("cpu_user_s=600.50 cpu_sys_s=11.50 wall_s=700.00 rc=1\n") == (612.0, 700.0, 1)


@pytest.mark.parametrize("text", ["", "cpu_user_s=6 wall_s=7 rc=0", "cpu_user_s=x cpu_sys_s=1 wall_s=7 rc=0"])
def test_times_garbled_fail(text):
    with pytest.raises(ReportError):
        wireloads.parse_times(text)


def test_commit_marks_a_changed_tree():
    assert wireloads.parse_commit(f"{COMMIT}\n") == "41a84f6"
    assert wireloads.parse_commit(f"{COMMIT}\n M circuits/tdc.sp\n M Makefile\n") == \
        "41a84f6 with circuits/tdc.sp, Makefile changed"
    with pytest.raises(ReportError):
        wireloads.parse_commit("not a commit\n")


def test_where_known_answer_and_garbled():
    assert wireloads.parse_where("ff vdd=0.665 temp=105.0 cwire=1.5e-16") == \
        ("ff", {"vdd": 0.665, "temp": 105.0, "cwire": 1.5e-16})
    for text in ("", "cwire=3e-16", "tt cwire=fast"):
        with pytest.raises(ReportError):
            wireloads.parse_where(text)


def test_figure_from_another_load_fails(tmp_path):
    config = config_with(STEP)
    fake_run(tmp_path, "tdc-ss-doubled", ["tdc_step,ss cwire=1.5e-16,21,ps,schematic\n"])
    runs, _ = wireloads.plan(config, ["tdc"], ["ss"], ["doubled"], runs=tmp_path)
    with pytest.raises(ReportError, match="not at the run's settings"):
        wireloads.read(runs[0]).figure(STEP)


def test_summary_known_answer_and_garbled():
    text = "tdc ss cwire=3e-16: range_ps=647.6, step_ps=20.237, done_ns=none\nrow tdc_step, met: 20 ps\n"
    assert wireloads.parse_summary(text, "tdc") == {"range_ps": 647.6, "step_ps": 20.237, "done_ns": None}
    with pytest.raises(ReportError):
        wireloads.parse_summary(text, "dco")
    with pytest.raises(ReportError):
        wireloads.parse_summary("tdc ss: range_ps=6x7, step_ps=20\n", "tdc")
    with pytest.raises(ReportError):
        wireloads.parse_summary("tdc ss: no line 'name = number' was printed\n", "tdc")


def test_faults_from_printed_rows():
    text = "row tdc_step, met: 21 ps (at most 25) at ss\nrow tdc_range, not measured: tdc bench failed: no edge\n"
    assert wireloads.parse_faults(text) == {"tdc_range": "tdc bench failed: no edge"}
    text = f"row tdc_range, not measured: ngspice exit 1; see {wireloads.ROOT}/build/runs/arrival.log\n"
    assert wireloads.parse_faults(text) == {"tdc_range": "ngspice exit 1; see build/runs/arrival.log"}


def test_margin_sign_of_a_max_row():
    assert STEP.margin(21.0) == pytest.approx(4.0)
    assert STEP.margin(27.0) == pytest.approx(-2.0)


def test_margin_sign_of_a_min_row():
    assert RANGE.margin(320.0) == pytest.approx(20.0)
    assert RANGE.margin(280.0) == pytest.approx(-20.0)


def test_margin_of_a_two_sided_row_takes_the_nearer_limit():
    row = Row("bandwidth", "model.bandwidth_mhz", minimum=5.6, maximum=10.4)
    assert row.margin(6.0) == pytest.approx(0.4)
    assert row.margin(9.0) == pytest.approx(1.4)
    assert row.margin(11.0) == pytest.approx(-0.6)
    assert row.margin(5.0) == pytest.approx(-0.6)


def test_margin_share_in_percent_of_the_limit():
    assert RANGE.margin_share(330.0) == pytest.approx(10.0)
    assert STEP.margin_share(20.0) == pytest.approx(20.0)


def test_margin_without_a_figure_fails():
    with pytest.raises(ReportError):
        STEP.margin(None)
    with pytest.raises(ReportError):
        STEP.margin(float("nan"))


def test_read_and_move_known_answer(tmp_path):
    config = config_with(STEP, RANGE)
    fake_run(tmp_path, "tdc-ss-normal", ["tdc_step,ss cwire=1.5e-16,21,ps,schematic\n",
                                         "tdc_range,ss cwire=1.5e-16,672,ps,schematic\n"])
    fake_run(tmp_path, "tdc-ss-doubled", ["tdc_step,ss cwire=3e-16,24,ps,schematic\n",
                                          "tdc_range,ss cwire=3e-16,768,ps,schematic\n"])
    runs, _ = wireloads.plan(config, ["tdc"], ["ss"], runs=tmp_path)
    outcomes = [wireloads.read(run) for run in runs]
    assert outcomes[0].cpu_s == pytest.approx(612.0) and outcomes[0].commit == "41a84f6"
    found, problems = wireloads.entries(config, outcomes, {}, ["tdc"])
    assert problems == [f"{row} at {corner}, {load} load: bench tdc was not run and no reason was given"
                        for row in ("tdc_range",) for corner in ("tt", "ff") for load in ("normal", "doubled")]
    step = next(entry for entry in found if entry.row.name == "tdc_step")
    assert step.corner == "ss"
    assert step.margins == pytest.approx({"normal": 4.0, "doubled": 1.0})
    assert step.move == pytest.approx(-3.0)
    ranged = next(entry for entry in found if entry.row.name == "tdc_range" and entry.corner == "ss")
    assert ranged.move == pytest.approx(96.0)


def test_missing_figure_fails_and_is_never_met(tmp_path):
    config = config_with(STEP)
    fake_run(tmp_path, "tdc-ss-normal", ["tdc_step,ss cwire=1.5e-16,21,ps,schematic\n"])
    fake_run(tmp_path, "tdc-ss-doubled", [])
    runs, _ = wireloads.plan(config, ["tdc"], runs=tmp_path)
    outcomes = [wireloads.read(run) for run in runs]
    found, problems = wireloads.entries(config, outcomes, {}, ["tdc"])
    assert any("tdc_step in tdc-ss-doubled" in problem for problem in problems)
    assert wireloads.status(found[0], "doubled") == "missing"
    text = wireloads.render(outcomes, found, {}, [], "test", {})
    line = text.split("* - tdc_step")[1].split("* -")[0]
    assert "doubled: missing" in line and "doubled: met" not in line


def test_missing_values_file_fails(tmp_path):
    config = config_with(STEP)
    (fake_run(tmp_path, "tdc-ss-doubled", []) / "spec" / "values.csv").unlink()
    fake_run(tmp_path, "tdc-ss-normal", ["tdc_step,ss cwire=1.5e-16,21,ps,schematic\n"])
    runs, _ = wireloads.plan(config, ["tdc"], ["ss"], runs=tmp_path)
    outcomes = [wireloads.read(run) for run in runs]
    assert "values.csv" in outcomes[1].problem
    _, problems = wireloads.entries(config, outcomes, {}, ["tdc"])
    assert any("values.csv" in problem for problem in problems)


def test_row_of_its_own_load_is_judged_there_alone(tmp_path):
    config = config_with(DOUBLED)
    fake_run(tmp_path, "tdc-ss-normal", ["tdc_step_doubled,ss cwire=1.5e-16,21,ps,schematic\n"])
    fake_run(tmp_path, "tdc-ss-doubled", ["tdc_step_doubled,ss cwire=3e-16,26,ps,schematic\n"])
    runs, _ = wireloads.plan(config, ["tdc"], ["ss"], runs=tmp_path)
    found, problems = wireloads.entries(config, [wireloads.read(run) for run in runs], {}, ["tdc"])
    assert problems == []
    assert found[0].values == {"doubled": 26.0} and found[0].margins == pytest.approx({"doubled": -1.0})
    assert wireloads.status(found[0], "doubled") == "not met (stretch)"
    assert found[0].move is None


def test_bench_left_out_with_a_reason_is_listed_and_no_failure(tmp_path):
    config = config_with(STEP)
    runs, _ = wireloads.plan(config, ["tdc"], runs=tmp_path)
    found, problems = wireloads.entries(config, [wireloads.read(run) for run in runs], {"tdc": "circuit changing"},
                                        ["tdc"])
    assert problems == [] and found == []
    text = wireloads.render([wireloads.read(run) for run in runs], found, {"tdc": "circuit changing"}, [], "test",
                            {}, config.rows)
    assert "- tdc (tdc_step): circuit changing" in text


def test_plan_skips_a_bench_that_is_not_configured(tmp_path):
    runs, notes = wireloads.plan(config_with(STEP), ["tdc", "blocks"], runs=tmp_path)
    assert notes == ["blocks: not defined in the sign-off configuration, skipped"]
    assert [run.name for run in runs] == [f"tdc-{corner}-{load}" for corner in ("tt", "ss", "ff")
                                          for load in ("normal", "doubled")]
    assert runs[1].at == {"cwire": pytest.approx(3e-16)}


def test_commands_set_the_load_outright():
    runs, _ = wireloads.plan(wireloads.configuration(), ["tdc"], ["ss"])
    assert runs[0].command()[3:] == ["tdc", "--corner", "ss", "--at", "cwire=1.5e-16", "-j", "1", "--out",
                                     "build/wireloads/tdc-ss-normal"]
    assert "cwire=3e-16" in runs[1].command()
    crossing, _ = crossings.plan(wireloads.configuration(), ["tdc"], ["fast-hot"])
    assert crossing[0].command()[3:11] == ["tdc", "--corner", "ff", "--at", "vdd=0.665", "--at", "temp=105",
                                           "--at"]
    assert "cwire=1.5e-16" in crossing[0].command()


def test_configuration_holds_the_doubled_step_row():
    config = wireloads.configuration()
    row = next(row for row in config.rows if row.name == "tdc_step_doubled")
    assert row.maximum == 25 and row.corners == ["ss"] and row.stretch
    assert wireloads.load_of_row(row, config, "ss") == "doubled"
    assert config.cwire("ff", "doubled") == pytest.approx(3e-16)


def test_configuration_missing_fails(tmp_path):
    with pytest.raises(ReportError):
        wireloads.configuration(tmp_path / "none.toml")


def test_band_ends_known_answer_and_garbled():
    text = "band,fine,frequency_ghz\n0,0,6.9\n0,256,6.1\n"
    assert wireloads.parse_band_ends(text) == {(0, 0): 6.9, (0, 256): 6.1}
    with pytest.raises(ReportError):
        wireloads.parse_band_ends("band,fine,frequency_ghz\n0,0,fast\n")
    with pytest.raises(ReportError):
        wireloads.parse_band_ends("band,frequency\n0,6.9\n")


def test_report_only_without_runs_fails(tmp_path):
    code = wireloads.main(["--report-only", "--runs", str(tmp_path / "runs"), "--report", str(tmp_path / "r.rst")])
    assert code == 1
    assert "not run" in (tmp_path / "r.rst").read_text()


def test_crossing_missing_figure_fails(tmp_path):
    config = config_with(STEP)
    fake_run(tmp_path, "tdc-slow-cold", [])
    runs, _ = crossings.plan(config, ["tdc"], ["slow-cold"], runs=tmp_path)
    lines, problems = crossings.results(config, [wireloads.read(run) for run in runs])
    assert lines[0][-1] == "missing" and problems


def test_crossing_rows_known_answer(tmp_path):
    config = config_with(STEP, RANGE, DOUBLED)
    fake_run(tmp_path, "tdc-fast-hot", ["tdc_step,ff vdd=0.665 temp=105 cwire=1.5e-16,26.5,ps,schematic\n",
                                        "tdc_range,ff vdd=0.665 temp=105 cwire=1.5e-16,848,ps,schematic\n"])
    runs, _ = crossings.plan(config, ["tdc"], ["fast-hot"], runs=tmp_path)
    lines, problems = crossings.results(config, [wireloads.read(run) for run in runs])
    assert problems == []
    assert [line[2] for line in lines] == ["tdc_step", "tdc_range"]
    assert lines[0][5:] == ["26.5", "-1.5", "not met"]
    assert lines[1][5:] == ["848", "548", "met"]


def test_tuning_plot_needs_both_loads(tmp_path):
    config = wireloads.Configuration(["dco"], [], config_with().corners)
    runs, _ = wireloads.plan(config, ["dco"], ["tt"], runs=tmp_path)
    ends = "band,fine,frequency_ghz\n0,0,6.9\n0,256,6.1\n1,0,6.5\n1,256,5.8\n"
    folder = fake_run(tmp_path, "dco-tt-normal", [])
    (folder / "spec" / "dco" / "tt cwire=1.5e-16").mkdir(parents=True)
    (folder / "spec" / "dco" / "tt cwire=1.5e-16" / wireloads.BAND_ENDS).write_text(ends)
    path = tmp_path / "tuning.png"
    assert not wireloads.tuning_plot([wireloads.read(run) for run in runs], path)
    folder = fake_run(tmp_path, "dco-tt-doubled", [])
    (folder / "spec" / "dco" / "tt cwire=3e-16").mkdir(parents=True)
    (folder / "spec" / "dco" / "tt cwire=3e-16" / wireloads.BAND_ENDS).write_text(ends)
    assert wireloads.tuning_plot([wireloads.read(run) for run in runs], path)
    assert path.read_bytes()[:4] == b"\x89PNG"


def test_tuning_plot_without_band_ends_fails(tmp_path):
    config = wireloads.Configuration(["dco"], [], config_with().corners)
    runs, _ = wireloads.plan(config, ["dco"], ["tt"], runs=tmp_path)
    fake_run(tmp_path, "dco-tt-normal", [])
    with pytest.raises(ReportError):
        wireloads.tuning_plot([wireloads.read(run) for run in runs], tmp_path / "tuning.png")


@pytest.mark.parametrize("code", [0, 3])
def test_runner_records_time_commit_and_exit(tmp_path, monkeypatch, code):
    run = wireloads.Run("tdc", "tt", "normal", {"cwire": 1.5e-16}, tmp_path / "tdc-tt-normal")
    work = f"import sys; sum(range(3 * 10**6)); print('tdc tt: step_ps=14.4'); sys.exit({code})"
    monkeypatch.setattr(wireloads.Run, "command", lambda self, config=None: [sys.executable, "-c", work])
    assert wireloads.execute(run) == code
    seconds, wall, recorded = wireloads.parse_times(run.sibling("time").read_text())
    assert recorded == code and 0 < seconds <= wall + 1
    assert re.fullmatch(r"[0-9a-f]{7}( with .* changed)?", wireloads.parse_commit(run.sibling("commit").read_text()))
    assert wireloads.parse_summary(run.sibling("out").read_text(), "tdc") == {"step_ps": 14.4}


def test_log_errors_from_a_fault(tmp_path):
    (tmp_path / "arrival.log").write_text("Note: Starting source stepping\nWarning: singular matrix:  check node a\n"
                                          "Error: Transient op failed, timestep too small\n\nError: no such vector\n")
    reason = f"ngspice exit 1; see {tmp_path}/arrival.log; see {tmp_path}/command.log"
    assert wireloads.log_errors(reason, most=2) == ["Warning: singular matrix:  check node a",
                                                    "Error: Transient op failed, timestep too small"]
    assert wireloads.log_errors("ngspice exit 1; see missing.log", root=tmp_path) == []


def test_runner_drops_the_last_time_record_while_running(tmp_path, monkeypatch):
    run = wireloads.Run("tdc", "tt", "normal", {"cwire": 1.5e-16}, tmp_path / "tdc-tt-normal")
    run.sibling("time").write_text("cpu_user_s=1 cpu_sys_s=0 wall_s=1 rc=0\n")
    work = f"import os, sys; sys.exit(7 if os.path.exists({str(run.sibling('time'))!r}) else 0)"
    monkeypatch.setattr(wireloads.Run, "command", lambda self, config=None: [sys.executable, "-c", work])
    assert wireloads.execute(run) == 0


def test_summary_reads_a_span_of_two_words():
    text = "model tt cwire=1.5e-16: bandwidth_mhz=7.9552..8.0467, spread_pct=0.49463\n"
    assert wireloads.parse_summary(text, "model") == {"bandwidth_mhz": (7.9552, 8.0467), "spread_pct": 0.49463}
    assert wireloads.number((7.9552, 8.0467)) == "7.9552 to 8.0467"
    with pytest.raises(ReportError):
        wireloads.parse_summary("model tt: bandwidth_mhz=7.9..x\n", "model")


BANDWIDTH = Row("bandwidth", "model.bandwidth_mhz", minimum=5.6, maximum=10.4, unit="MHz")
COLD = Row("cold_lock", "model.coldlock_us", maximum=5.0, unit="us")


@pytest.mark.parametrize("first, second", [("4.23", "4.37"), ("4.37", "4.23")])
def test_row_printed_once_a_word_is_held_by_its_value_nearest_the_limit(tmp_path, first, second):
    fake_run(tmp_path, "model-tt-normal", [f"cold_lock,tt cwire=1.5e-16,{first},us,schematic\n",
                                           f"cold_lock,tt cwire=1.5e-16,{second},us,schematic\n",
                                           "bandwidth,tt cwire=1.5e-16,9.9,MHz,schematic\n",
                                           "bandwidth,tt cwire=1.5e-16,6.5,MHz,schematic\n"])
    config = wireloads.Configuration(["model"], [COLD, BANDWIDTH], config_with().corners)
    runs, _ = wireloads.plan(config, ["model"], ["tt"], ["normal"], runs=tmp_path)
    outcome = wireloads.read(runs[0])
    assert outcome.figure(COLD) == 4.37
    assert outcome.figure(BANDWIDTH) == 9.9


def test_several_values_of_a_row_without_a_limit_fail(tmp_path):
    area = Row("area", "model.area_um2")
    fake_run(tmp_path, "model-tt-normal", ["area,tt cwire=1.5e-16,1,um2,schematic\n",
                                           "area,tt cwire=1.5e-16,2,um2,schematic\n"])
    config = wireloads.Configuration(["model"], [area], config_with().corners)
    runs, _ = wireloads.plan(config, ["model"], ["tt"], ["normal"], runs=tmp_path)
    with pytest.raises(ReportError, match="without a limit"):
        wireloads.read(runs[0]).figure(area)


def test_command_log_known_answer_in_both_orders_and_garbled():
    assert wireloads.parse_command_log("coldlock_us = 4.37\nnote\ncoldlock_us = 4.23\nspread_pct = 0.49\n") == \
        {"coldlock_us": (4.23, 4.37), "spread_pct": 0.49}
    assert wireloads.parse_command_log("coldlock_us = 4.23\ncoldlock_us = 4.37\n")["coldlock_us"] == (4.23, 4.37)
    for text in ("", "coldlock_us = fast\n"):
        with pytest.raises(ReportError):
            wireloads.parse_command_log(text)


def test_command_line_quotes_words_with_a_space():
    assert wireloads.command_line("vinsco.wireloads", ["-j", "2", "--not-run", "loop=too long here"]) == \
        "python3 -m vinsco.wireloads -j 2 --not-run 'loop=too long here'"
