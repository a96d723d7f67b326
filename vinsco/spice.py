"""ngspice runs at one corner, under signoff or from the Makefile."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vinsco.limits.toml"
CIRCUITS = ["refrx", "tdc", "retime", "dco", "divider", "outbuf"]

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|too (few|many) parameters|undefined parameter|can't find model|"
                   r"unknown subckt|could not find|interrupted due to error")


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or printed no result."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @property
    def cwire(self):
        return float(self.params.get("cwire", 1.5e-16))

    @property
    def cscale(self):
        return float(self.params.get("cscale", 1.0))

    @property
    def rscale(self):
        return float(self.params.get("rscale", 1.0))


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  dict(entry.get("params", {}))) for entry in table["corner"]}


def corner():
    """The corner of this run: signoff's, or VINSCO_CORNER (default tt) with its overrides."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("VINSCO_CORNER", "tt")
    known = corners()
    if name not in known:
        raise SimulationError(f"unknown corner {name}")
    found = known[name]
    if "SIGNOFF_VDD" in os.environ:
        found.vdd = float(os.environ["SIGNOFF_VDD"])
        found.temp = float(os.environ["SIGNOFF_TEMP"])
        for key in list(found.params):
            if f"SIGNOFF_{key.upper()}" in os.environ:
                found.params[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
    elif "VINSCO_CWIRE" in os.environ:
        found.params["cwire"] = float(os.environ["VINSCO_CWIRE"])
    return found


def header(folder, where=None):
    """Path of the model header: signoff's own, or one written here for a run outside signoff."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    where = where or corner()
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{where.process.upper()}.pm",
             ".option seed=1", f".temp {where.temp}", f".param vdd={where.vdd}"]
    lines += [f".param {key}={value}" for key, value in where.params.items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(folder):
    """Path of the cells' netlist: signoff's own, or the project's circuits."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f".include {ROOT / 'circuits' / name}.sp\n" for name in CIRCUITS
                            if (ROOT / "circuits" / f"{name}.sp").exists()))
    return path


def folder(name):
    """The run folder: signoff's, or build/NAME/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / name / corner().name
    path.mkdir(parents=True, exist_ok=True)
    return path


# operating point by transient, tried last: first iteration, gmin stepping and source stepping stay on,
# then 1 ps steps for 1 ns with the supplies not ramped
OPTRAN = "1 1 1 1p 1n 0"


def spiceinit(where):
    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"no BSIM-CMG model at {osdi}")
    # ngspice tries an operating point by transient when the iteration, gmin stepping and source stepping
    # have failed. Its default steps of 100 ns over 10 us stop at once with "timestep too small" on these
    # picosecond circuits; 1 ps steps over 1 ns find it. A deck that converged before never reaches it.
    (Path(where) / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n"
                                            f"optran {OPTRAN}\n")


def values(text):
    """{name: [numbers]} of the lines 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and not line.rstrip().endswith("bytes."):
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def run(body, where, name, title=None, stop=None, cells=True, tolerated=None):
    """Run a deck body at this corner in folder where; return {name: [numbers]} of what it printed.

    stop is the transient's end time: the deck must print 'tend = ...' after its tran, and a shorter run fails.
    Lines matching the pattern tolerated are no failure here; the caller must judge them.
    """
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    spiceinit(where)
    include = [f".include {header(where)}"] + [f".include {netlist(where)}"] * cells
    deck = where / f"{name}.sp"
    deck.write_text(f"* {title or name}\n" + "\n".join(include) + "\n" + body.strip() + "\n.end\n")
    log = where / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(where)})
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exit {done.returncode}; see {log}")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line) and "measure" not in line.lower()
           and not (tolerated and re.search(tolerated, line))]
    if bad:
        raise SimulationError(f"{bad[0][:160]}; see {log}")
    found = values(text)
    if stop is not None:
        reached = found.get("tend", [0])[-1]
        if not reached or reached < stop * 0.999:
            raise SimulationError(f"transient stopped at {reached:g} s of {stop:g} s; see {log}")
    return found


def cpu_seconds(where, name):
    """CPU seconds (from rusage) and time points of a run, as its log reports them."""
    text = (Path(where) / f"{name}.log").read_text()
    seconds = re.findall(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    points = re.findall(r"(?im)^\s*No\. of Data Rows\s*:\s*(\S+)", text)
    return (float(seconds[-1]) if seconds else math.nan, float(points[-1]) if points else math.nan)


def occurrences(where, name, pattern):
    """How often pattern occurs in a run's log."""
    return len(re.findall(pattern, (Path(where) / f"{name}.log").read_text()))
