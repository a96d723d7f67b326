"""Wire-load study: every block bench at the normal and the doubled wire load, and its report."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "vinsco.toml"
RUNS = ROOT / "build" / "wireloads"
REPORT = ROOT / "doc" / "wire_loads.rst"
MARGIN_PLOT = ROOT / "doc" / "plots" / "wire_load_margins.png"
TUNING_PLOT = ROOT / "doc" / "plots" / "dco_tuning_wire_loads.png"
BENCHES = ["dco", "tdc", "tdc_stop", "divider", "blocks", "model", "loop"]
CORNERS = ["tt", "ss", "ff"]
BENCH_CORNERS = {"loop": ["tt"]}
LOADS = {"normal": 1, "doubled": 2}
BAND_ENDS = "band_ends.csv"
TIMES = re.compile(r"cpu_user_s=(\S+) cpu_sys_s=(\S+) wall_s=(\S+) rc=(\S+)")


class ReportError(RuntimeError):
    """A run, figure or limit that the report needs and cannot read."""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: list = None
    at: dict = field(default_factory=dict)
    stretch: bool = False
    about: str = ""
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return ", ".join(parts) or "reported only"

    def binds_at(self, corner):
        return self.corners is None or corner in self.corners

    def margin(self, value):
        """Distance inside the limit in the row's unit: positive when met, negative when not."""
        if value is None or not math.isfinite(value):
            raise ReportError(f"row {self.name} has no figure to hold to its limit")
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        if not sides:
            return None
        return min(sides)

    def margin_share(self, value):
        """Margin as a share of the nearer limit, in percent, for rows of unlike units."""
        margin = self.margin(value)
        if margin is None:
            return None
        bars = [bar for bar in (self.minimum, self.maximum) if bar is not None]
        nearest = min(bars, key=lambda bar: abs(value - bar))
        return 100 * margin / abs(nearest) if nearest else None

    def worst(self, values, place=""):
        """The value nearest the limit, or furthest past it; a row without a limit takes a single value."""
        if len(values) == 1:
            return values[0]
        if not values or self.margin(values[0]) is None:
            raise ReportError(f"{self.name}{place}: {len(values)} values of a row without a limit")
        # a bench that prints a row once a word is held to it by its value nearest the limit
        return min(values, key=self.margin)


def same_settings(changes, settings):
    """True when a value's label sets exactly the names and values of a run's or a row's settings."""
    return set(changes) == set(settings) and all(
        math.isclose(changes[name], float(settings[name]), rel_tol=1e-9) for name in changes)


@dataclass
class Configuration:
    benches: list
    rows: list
    corners: dict

    def cwire(self, corner, load):
        params = self.corners[corner].get("params", {})
        if "cwire" not in params:
            raise ReportError(f"corner {corner} sets no cwire")
        return float(params["cwire"]) * LOADS[load]


def configuration(path=CONFIG):
    """Benches, rows and corners of the sign-off configuration and the files it includes."""
    path = Path(path)
    tables, pending = [], [path]
    while pending:
        current = pending.pop(0)
        if not current.exists():
            raise ReportError(f"configuration file {current} is missing")
        table = tomllib.loads(current.read_text())
        tables.append(table)
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(ROOT / name if not Path(name).is_absolute() else Path(name))
    benches = [bench["name"] for table in tables for bench in table.get("bench", [])]
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}
    rows = []
    for table in reversed(tables):
        for spec in table.get("spec", []):
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("corners"), dict(spec.get("at", {})), bool(spec.get("stretch", False)),
                            spec.get("about", ""), table is tables[0]))
    return Configuration(benches, rows, corners)


@dataclass
class Run:
    bench: str
    corner: str
    label: str
    at: dict
    folder: Path

    @property
    def name(self):
        return self.folder.name

    def sibling(self, suffix):
        return self.folder.parent / f"{self.folder.name}.{suffix}"

    def command(self, config=CONFIG):
        words = ["signoff", "sim", str(Path(config).relative_to(ROOT)) if Path(config).is_relative_to(ROOT)
                 else str(config), self.bench, "--corner", self.corner]
        for key, value in self.at.items():
            words += ["--at", f"{key}={value:g}"]
        return words + ["-j", "1", "--out", str(self.folder.relative_to(ROOT))]


def plan(config, benches=None, corners=None, loads=None, runs=RUNS):
    """Runs of the study, and notes for benches that the configuration does not define."""
    runs = Path(runs)
    chosen, notes = [], []
    for bench in benches or BENCHES:
        if bench not in BENCHES:
            raise ReportError(f"{bench} is not a bench of the wire-load study")
        if bench not in config.benches:
            notes.append(f"{bench}: not defined in the sign-off configuration, skipped")
            continue
        for corner in BENCH_CORNERS.get(bench, CORNERS):
            if corners and corner not in corners:
                continue
            for load in loads or LOADS:
                chosen.append(Run(bench, corner, load, {"cwire": config.cwire(corner, load)},
                                  runs / f"{bench}-{corner}-{load}"))
    return chosen, notes


def commit_state():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + "\n" + changed.stdout


def execute(run, config=CONFIG):
    """One signoff sim run, with its commit, start, processor time and printed lines beside its folder."""
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    run.sibling("time").unlink(missing_ok=True)
    run.sibling("commit").write_text(commit_state())
    run.sibling("start").write_text(time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()) + "\n")
    began = time.time()
    with open(run.sibling("out"), "w") as out:
        process = subprocess.Popen(run.command(config), cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this run's own processor time, which the children's total would mix across threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.sibling("time").write_text(f"cpu_user_s={usage.ru_utime:.2f} cpu_sys_s={usage.ru_stime:.2f} "
                                   f"wall_s={time.time() - began:.2f} rc={process.returncode}\n")
    return process.returncode


def execute_all(runs, jobs, config=CONFIG):
    def one(run):
        print(f"start {run.name}: {' '.join(run.command(config))}", flush=True)
        code = execute(run, config)
        print(f"end {run.name}: exit {code}", flush=True)
        return code

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, runs))


def parse_times(text):
    """(processor seconds, wall seconds, exit code) of a .time record."""
    found = TIMES.search(text)
    if not found:
        raise ReportError(f"unreadable time record: {text.strip()!r}")
    user, system, wall, code = found.groups()
    try:
        return float(user) + float(system), float(wall), int(code)
    except ValueError:
        raise ReportError(f"unreadable time record: {text.strip()!r}") from None


def parse_values(text):
    """{row: [(where, value)]} of signoff's values.csv; a value that is not a number fails."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ReportError("values.csv lacks its row, where and value columns")
    found = {}
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ReportError(f"row {line['row']} has an unparsed value {line['value']!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"row {line['row']} has the value {line['value']}")
        found.setdefault(line["row"], []).append((line["where"], value))
    return found


def parse_where(text):
    """(corner, {name: value}) of signoff's label of a run, such as 'ss vdd=0.665 cwire=1.5e-16'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise ReportError(f"unreadable run label {text!r}")
    changes = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            changes[name] = float(value)
        except ValueError:
            raise ReportError(f"unreadable run label {text!r}") from None
    return words[0], changes


def parse_summary(text, bench):
    """{figure: value or None} of the line that signoff sim prints for a bench's run; None where it printed none."""
    found = re.search(rf"(?m)^{re.escape(bench)} [^:]+: (.*)$", text)
    if not found:
        raise ReportError(f"no summary line of the {bench} bench")
    figures = {}
    line = re.sub(r" and \d+ more$", "", found[1])
    for word in line.split(", "):
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise ReportError(f"unparsed summary of the {bench} bench: {found[1][:80]!r}")
        span = re.fullmatch(r"(\S+)\.\.(\S+)", value)
        try:
            figures[name] = (float(span[1]), float(span[2])) if span else float(value)
        except ValueError:
            if value != "none":
                raise ReportError(f"unparsed figure {word!r} of the {bench} bench") from None
            figures[name] = None
    return figures


def parse_command_log(text):
    """{figure: value, or (least, largest) where a bench printed it more than once} of a bench's own lines."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            raise ReportError(f"unparsed figure {name} = {value!r} in a command log") from None
    if not found:
        raise ReportError("a command log with no 'name = number' line")
    return {name: values[0] if len(values) == 1 else (min(values), max(values)) for name, values in found.items()}


def parse_faults(text, root=ROOT):
    """{row: reason} of the rows that signoff printed as not measured, with paths inside the project made relative."""
    return {match[1]: match[2].strip().replace(f"{root}/", "")
            for match in re.finditer(r"(?m)^row (\S+), not measured: (.*)$", text)}


def log_errors(reason, root=ROOT, most=3):
    """The first ngspice error lines of the logs that a fault reason points to."""
    found = []
    for name in re.findall(r"see (\S+\.log)", reason):
        path = Path(name) if Path(name).is_absolute() else Path(root) / name
        if not path.exists() or path.name == "command.log":
            continue
        for line in path.read_text(errors="replace").splitlines():
            if re.match(r"\s*(Error:|doAnalyses:|Warning: singular matrix)", line) and line.strip() not in found:
                found.append(line.strip())
    return found[:most]


def parse_commit(text):
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise ReportError(f"unreadable commit record: {text[:60]!r}")
    changed = [line.split()[-1] for line in lines[1:] if line.strip()]
    return lines[0].strip()[:7] + (f" with {', '.join(changed)} changed" if changed else "")


@dataclass
class Outcome:
    run: Run
    exists: bool = False
    commit: str = ""
    cpu_s: float = math.nan
    wall_s: float = math.nan
    code: int = None
    values: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    printed: dict = field(default_factory=dict)
    problem: str = ""

    def figure(self, row):
        """The row's value in this run; ReportError when it is missing or not single."""
        if self.problem:
            raise ReportError(f"{row.name} in {self.run.name}: {self.problem}")
        found = self.values.get(row.name)
        if not found:
            reason = self.faults.get(row.name, "no value in values.csv")
            raise ReportError(f"{row.name} in {self.run.name}: {reason}")
        for where, _ in found:
            corner, changes = parse_where(where)
            if corner != self.run.corner or not same_settings(changes, self.run.at):
                raise ReportError(f"{row.name} in {self.run.name} was measured at {where}, not at the run's settings")
        return row.worst([value for _, value in found], f" in {self.run.name}")


def read(run):
    """What a run left: its records beside the folder and signoff's values.csv inside it."""
    outcome = Outcome(run)
    if not run.sibling("time").exists() and not run.folder.exists():
        return outcome
    outcome.exists = True
    try:
        outcome.commit = parse_commit(run.sibling("commit").read_text())
        outcome.cpu_s, outcome.wall_s, outcome.code = parse_times(run.sibling("time").read_text())
        printed = run.sibling("out").read_text()
        outcome.faults = parse_faults(printed)
        if not outcome.faults:
            outcome.printed = parse_summary(printed, run.bench)
            logs = sorted((run.folder / "spec" / run.bench).glob("*/command.log"))
            if re.search(rf"(?m)^{re.escape(run.bench)} [^:]+: .* and \d+ more$", printed):
                if len(logs) != 1:
                    raise ReportError(f"{run.name}: the summary is cut short and there is no single command.log")
                outcome.printed = parse_command_log(logs[0].read_text())
        values = run.folder / "spec" / "values.csv"
        if not values.exists():
            raise ReportError(f"spec/values.csv of {run.name} is missing")
        outcome.values = parse_values(values.read_text())
    except (OSError, ReportError) as error:
        outcome.problem = str(error)
    return outcome


@dataclass
class Entry:
    row: Row
    corner: str
    values: dict
    margins: dict
    notes: dict

    @property
    def move(self):
        if any(self.margins.get(load) is None for load in LOADS):
            return None
        return self.margins["doubled"] - self.margins["normal"]


def load_of_row(row, config, corner):
    """The one load at which a row with its own cwire is judged, or None for a row of both loads."""
    if "cwire" not in row.at:
        return None
    for load in LOADS:
        if math.isclose(config.cwire(corner, load), float(row.at["cwire"]), rel_tol=1e-6):
            return load
    raise ReportError(f"row {row.name} sets cwire {row.at['cwire']}, which is neither load of the study")


def entries(config, outcomes, reasons, benches=None):
    """Table entries of every row of the study's benches, and the problems that must fail the report."""
    by_key = {(item.run.bench, item.run.corner, item.run.label): item for item in outcomes}
    found, problems = [], []
    order = {bench: index for index, bench in enumerate(BENCHES)}
    for row in sorted(config.rows, key=lambda row: order.get(row.bench, len(order))):
        if row.bench not in (benches or BENCHES) or row.minimum is None and row.maximum is None:
            continue
        if row.bench not in config.benches or row.bench in reasons:
            continue
        for corner in BENCH_CORNERS.get(row.bench, CORNERS):
            if not row.binds_at(corner):
                continue
            only = load_of_row(row, config, corner)
            values, margins, notes = {}, {}, {}
            for load in LOADS:
                if only and load != only:
                    notes[load] = "row defined at the other load"
                    continue
                outcome = by_key.get((row.bench, corner, load))
                if outcome is None or not outcome.exists:
                    notes[load] = "not run"
                    if row.bench not in reasons:
                        problems.append(f"{row.name} at {corner}, {load} load: bench {row.bench} was not run "
                                        "and no reason was given")
                    continue
                try:
                    values[load] = outcome.figure(row)
                    margins[load] = row.margin(values[load])
                except ReportError as error:
                    notes[load] = "missing"
                    problems.append(str(error))
            found.append(Entry(row, corner, values, margins, notes))
    return found, problems


def number(value, digits=5):
    if isinstance(value, tuple):
        return " to ".join(number(part, digits) for part in value)
    return f"{value:.{digits}g}" if value is not None else ""


def status(entry, load):
    if load in entry.notes:
        return entry.notes[load]
    met = entry.margins[load] >= 0
    return ("met" if met else "not met") + (" (stretch)" if entry.row.stretch else "")


def table(header, lines):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def render(outcomes, found, reasons, notes, command, plotted, rows=()):
    """Text of doc/wire_loads.rst."""
    lines = [f".. generated by make wireloads (vinsco/wireloads.py, here as: {command}); do not edit", "",
             "Wire-load report", "================", "",
             "No layout of VINSCO exists, so the wire-load study stands in for extraction. Every local net of "
             "the schematic carries cwire times cscale of wire load, and cwire is 0.15 fF at every corner. The "
             "study runs each block bench on the schematic at that load and again with cwire doubled to "
             "0.3 fF, and holds both to the same limits. The figures are therefore schematic figures with "
             "doubled wire loads, not figures of an extracted layout.", "",
             "Margins", "-------", "",
             "A margin is the distance inside the limit in the row's unit, positive when the row is met and "
             "negative when it is not. For a row with both limits it is the distance to the nearer one. The "
             "move is the doubled-load margin less the normal-load margin, so a negative move means that the "
             "doubled wire load brings the figure closer to its limit. Each row is shown at the corners where "
             "it binds. A row that sets its own cwire is judged at that load alone.", ""]
    header = ["Row", "Corner", "Limit", "Normal", "Margin", "Doubled", "Margin", "Move", "Status"]
    body = []
    for entry in found:
        unit = entry.row.unit
        states = {status(entry, load) for load in LOADS} - {"row defined at the other load"}
        word = " / ".join(f"{load}: {status(entry, load)}" for load in LOADS
                          if status(entry, load) != "row defined at the other load") if len(states) > 1 \
            else states.pop()
        body.append([entry.row.name, entry.corner, f"{entry.row.limit} {unit}".strip(),
                     number(entry.values.get("normal")), number(entry.margins.get("normal"), 4),
                     number(entry.values.get("doubled")), number(entry.margins.get("doubled"), 4),
                     number(entry.move, 3), word])
    lines.append(table(header, body))
    if plotted.get("margins"):
        lines += ["The plot gives each margin in percent of the nearer limit. Rows whose limit is zero have no "
                  "such share and appear in the table alone.", "",
                  f".. image:: plots/{MARGIN_PLOT.name}", "   :alt: margin of each row at the normal and the "
                  "doubled wire load, in percent of its limit", ""]

    lines += printed_figures(outcomes)
    lines += ["Runs", "----", "",
              "Each figure above comes from one ``signoff sim`` run of its bench at its corner and load, in "
              "its own folder under build/wireloads. The commit is the one checked out when the run started. "
              "signoff sim exits with 1 when a row is missed at the run's settings or a simulation fails.", ""]
    run_lines = []
    for outcome in outcomes:
        run = outcome.run
        if not outcome.exists:
            if run.bench not in reasons:
                run_lines.append([run.bench, run.corner, f"{run.label} ({run.at['cwire'] * 1e15:g} fF)", "", "",
                                  "not run"])
            continue
        state = f"exit {outcome.code}" if not outcome.problem else f"unreadable: {outcome.problem}"
        if outcome.faults:
            state += "; not measured: " + ", ".join(sorted(outcome.faults))
        run_lines.append([run.bench, run.corner, f"{run.label} ({run.at['cwire'] * 1e15:g} fF)", outcome.commit,
                          f"{outcome.cpu_s / 60:.1f}", state])
    lines.append(table(["Bench", "Corner", "Wire load", "Commit", "CPU minutes", "Run"], run_lines))

    missing = [bench for bench in BENCHES if bench in reasons]
    if missing or notes:
        lines += ["Benches not run", "---------------", "",
                  "These benches have no runs in this report, so their rows are neither met nor missed here.", ""]
        for bench in missing:
            names = ", ".join(dict.fromkeys(row.name for row in rows if row.bench == bench))
            lines.append(f"- {bench} ({names or 'no rows'}): {reasons[bench]}")
        lines += [f"- {note}" for note in notes]
        lines.append("")
    lines += ["DCO tuning", "----------", ""]
    if plotted.get("tuning"):
        lines += ["The band ends that the dco bench measured at tt, at both loads. Each band is drawn as a "
                  "straight line between its ends.", "", f".. image:: plots/{TUNING_PLOT.name}",
                  "   :alt: DCO band ends at the normal and the doubled wire load", ""]
    else:
        lines += ["The tuning plot is drawn from the dco bench's band ends once that bench has run at tt at "
                  "both loads, which it has not for this report.", ""]
    return "\n".join(lines)


def printed_figures(outcomes, heading=lambda run: f"{run.corner} {run.label}"):
    """Sections with every figure that each bench printed, run by run."""
    lines = []
    for bench in BENCHES:
        runs = [outcome for outcome in outcomes if outcome.run.bench == bench and outcome.printed]
        if not runs:
            continue
        names = list(dict.fromkeys(name for outcome in runs for name in outcome.printed))
        header = ["Figure"] + [heading(outcome.run) for outcome in runs]
        body = [[name] + [number(outcome.printed.get(name)) if outcome.printed.get(name) is not None else "none"
                          for outcome in runs] for name in names]
        title = f"Figures of the {bench} bench"
        lines += [title, "-" * len(title), "",
                  f"Every figure that the {bench} bench printed, as signoff sim gives it (five digits).", ""]
        lines.append(table(header, body))
    return lines


def margin_plot(found, path):
    """Margins at both loads in percent of the nearer limit; rows with a zero limit have no such share."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = []
    for entry in found:
        shares = {load: entry.row.margin_share(entry.values[load]) for load in LOADS if load in entry.values}
        shares = {load: share for load, share in shares.items() if share is not None}
        if shares:
            points.append((f"{entry.row.name} {entry.corner}", shares))
    if not points:
        return False
    figure, axes = plt.subplots(figsize=(7, 1.4 + 0.28 * len(points)), dpi=100)
    # the two loads sit a little apart on each line, because most moves are far smaller than a marker
    offsets = {"normal": -0.15, "doubled": 0.15}
    for index, (_, shares) in enumerate(points):
        if len(shares) == 2:
            axes.plot([shares["normal"], shares["doubled"]], [index + offsets["normal"], index + offsets["doubled"]],
                      color="0.6", linewidth=0.8)
    for load, marker, colour in (("normal", "o", "tab:blue"), ("doubled", "s", "tab:red")):
        placed = [(index, shares[load]) for index, (_, shares) in enumerate(points) if load in shares]
        if placed:
            axes.plot([share for _, share in placed], [index + offsets[load] for index, _ in placed], marker,
                      color=colour, markersize=5, linestyle="none", label=f"{load} wire load")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_yticks(range(len(points)), [label for label, _ in points], fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("margin (% of the nearer limit)")
    axes.set_title("Margins at 0.15 fF and 0.3 fF cwire (schematic)", fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def parse_band_ends(text):
    """{(band, fine): GHz} of the dco bench's band-end table."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"band", "fine", "frequency_ghz"} <= set(reader.fieldnames):
        raise ReportError("band-end table lacks its band, fine and frequency_ghz columns")
    try:
        return {(int(line["band"]), int(line["fine"])): float(line["frequency_ghz"]) for line in reader}
    except (TypeError, ValueError):
        raise ReportError("band-end table holds a value that is not a number") from None


def tuning_plot(outcomes, path, corner="tt"):
    """DCO band ends at both loads, where the dco bench ran at the corner at both."""
    tables = {}
    for outcome in outcomes:
        run = outcome.run
        if run.bench == "dco" and run.corner == corner and outcome.exists:
            found = list((run.folder / "spec" / "dco").glob(f"*/{BAND_ENDS}"))
            if len(found) != 1:
                raise ReportError(f"{run.name} holds {len(found)} band-end tables where one was expected")
            tables[run.label] = parse_band_ends(found[0].read_text())
    if set(tables) != set(LOADS):
        return False
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for load, style in (("normal", "-"), ("doubled", "--")):
        ends = tables[load]
        for band in sorted({band for band, _ in ends}):
            codes = sorted(fine for other, fine in ends if other == band)
            axes.plot(codes, [ends[(band, code)] for code in codes], style, lw=0.8,
                      color="tab:blue" if load == "normal" else "tab:red",
                      label=f"{load} wire load" if band == 0 else None)
    axes.axhspan(3.95, 6.10, color="0.92", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO band ends at {corner}, 0.15 fF and 0.3 fF cwire (schematic)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def reasons_of(pairs):
    found = {}
    for pair in pairs or []:
        if "=" not in pair:
            raise ReportError(f"--not-run takes BENCH=REASON, not {pair!r}")
        bench, reason = pair.split("=", 1)
        if bench not in BENCHES or not reason.strip():
            raise ReportError(f"--not-run needs a bench of the study and a reason: {pair!r}")
        found[bench] = reason.strip()
    return found


def command_line(module, argv=None):
    """The command that made a report, for its header line, with words holding a space quoted."""
    words = argv if argv is not None else sys.argv[1:]
    return f"python3 -m {module}" + "".join(f" '{word}'" if " " in word else f" {word}" for word in words)


def study_arguments(parser, runs, report, selection, choice, report_help="report to write"):
    """Arguments that the wire-load and crossings studies share, with the one that picks their runs."""
    parser.add_argument("--bench", action="append", help="run this bench only (repeat for more)")
    parser.add_argument(selection, action="append", help=f"run this {choice} only (repeat for more)")
    parser.add_argument("--report-only", action="store_true", help="rebuild the report from the run folders")
    parser.add_argument("--not-run", action="append", metavar="BENCH=REASON",
                        help="a bench left out of this report on purpose, with the reason printed there")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at a time")
    parser.add_argument("--runs", default=str(runs), help="folder of the run folders")
    parser.add_argument("--report", default=str(report), help=report_help)


def gather(planner, config, args, selection):
    """Run what the arguments select, unless the report alone is wanted, then read every run of the study."""
    reasons = reasons_of(args.not_run)
    wanted, notes = planner(config, args.bench, selection, runs=Path(args.runs).resolve())
    for note in notes:
        print(f"note: {note}")
    if not args.report_only:
        execute_all([run for run in wanted if run.bench not in reasons], args.jobs)
    everything, _ = planner(config, runs=Path(args.runs).resolve())
    return reasons, notes, [read(run) for run in everything]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    study_arguments(parser, RUNS, REPORT, "--corner", "corner",
                    report_help="report to write; its plots go to plots/ beside it")
    args = parser.parse_args(argv)
    try:
        config = configuration()
        reasons, notes, outcomes = gather(plan, config, args, args.corner)
        found, problems = entries(config, outcomes, reasons)
        report = Path(args.report)
        paths = {"margins": report.parent / "plots" / MARGIN_PLOT.name,
                 "tuning": report.parent / "plots" / TUNING_PLOT.name}
        paths["margins"].parent.mkdir(parents=True, exist_ok=True)
        plotted = {"margins": margin_plot(found, paths["margins"]), "tuning": tuning_plot(outcomes, paths["tuning"])}
        if not plotted["margins"]:
            problems.append("no row has a figure, so there is no margin plot")
        for key, path in paths.items():
            if plotted[key]:
                print(f"wrote {path}")
        command = command_line("vinsco.wireloads", argv)
        report.write_text(render(outcomes, found, reasons, notes, command, plotted, config.rows))
    except ReportError as error:
        print(f"wire-load report failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {report}")
    for problem in problems:
        print(f"wire-load report: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
