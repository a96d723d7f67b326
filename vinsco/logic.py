"""Logic bench: the RTL's reset test in Icarus and its self-checking cases around the plant."""

import json
import re
import subprocess
import sys
from pathlib import Path

from vinsco import spice

BENCHES = spice.ROOT / "tests" / "rtl"
COCOTB = spice.ROOT / "tests" / "cocotb"
TOP = "vinsco_logic"


def unknowns_after_reset(where):
    """Outputs found unknown by the reset testbench, which drives every input and checks after each cycle."""
    image = Path(where) / "tb_reset.vvp"
    sources = sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCHES / "tb_reset.sv"), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:300]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (Path(where) / "tb_reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"(?m)^unknowns = (\d+)$", run.stdout)
    checks = re.findall(r"(?m)^checks = (\d+)$", run.stdout)
    if run.returncode != 0 or len(found) != 1 or not checks or int(checks[0]) == 0:
        raise RuntimeError("the reset testbench did not finish with its counts")
    return int(found[0])


def rtl_sources():
    sources = sorted((spice.ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise RuntimeError(f"rtl/ holds no {TOP}.sv")
    return sources


def figures_of_record(records, name, figures_of, bench):
    """figures_of(record) for the cocotb record called name, or None after printing why there is none."""
    if name not in records:
        print(f"{bench} failed: no cocotb record for {name}", file=sys.stderr)
        return None
    try:
        return figures_of(records[name])
    except (ValueError, KeyError, IndexError) as error:
        print(f"{bench} failed at {name}: {error}", file=sys.stderr)
        return None


def counted_failures(tests, failed, records):
    """Failed records of a run in which each cocotb test saved one record and fails exactly when its record
    does; raises RuntimeError when a record is missing or cocotb's count of failed tests disagrees."""
    if tests == 0:
        raise RuntimeError("no cocotb test ran")
    if len(records) != tests:
        raise RuntimeError(f"{len(records)} records for {tests} cocotb tests")
    failures = sum(not record.get("passed", False) for record in records.values())
    if failed != failures:
        raise RuntimeError(f"{failed} cocotb tests failed against {failures} failed records")
    return failures


def cocotb_run(where, module, environment, top=TOP, sources=None, failing_records=False, name=None):
    """Run one cocotb module against the RTL in Icarus; returns the records its tests saved.

    Every test must pass and save its records, or the run fails. With failing_records, a test may fail
    as long as each test saved one record and the failed tests are exactly as many as the failed records.
    name (the module's by default) names the run's build folder, records, results and log in where."""
    where = Path(where)
    name = name or module
    for path in (str(spice.ROOT), str(COCOTB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from cocotb_tools.runner import get_results, get_runner

    build = where / f"{name}_build"
    results = where / f"{name}.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources or rtl_sources(), hdl_toplevel=top, build_dir=build, timescale=("1ps", "1fs"),
                 build_args=["-g2012"], always=True, log_file=where / f"{name}_build.log")
    xml = runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=COCOTB, seed=1,
                      extra_env={key: str(value) for key, value in environment.items()} | {"VINSCO_RESULTS": str(results)},
                      results_xml=str(where / f"{name}.xml"), log_file=where / f"{name}.log")
    tests, failed = get_results(xml)
    if failing_records:
        records = json.loads(results.read_text()) if results.exists() else {}
        try:
            counted_failures(tests, failed, records)
        except RuntimeError as error:
            raise RuntimeError(f"{name}: {error}; see {where / name}.log") from None
        return records
    if tests == 0 or failed:
        raise RuntimeError(f"{failed} of {tests} cocotb tests in {name} failed; see {where / name}.log")
    if not results.exists():
        raise RuntimeError(f"{name} saved no records")
    return json.loads(results.read_text())


def cocotb_runs(where, module, environments, **options):
    """Runs of one cocotb module side by side, one Icarus process each: {name: environment} gives each
    run's name and environment. Returns the records of all of them; a run that fails, or two runs that
    save a record of the same name, fail the whole."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(environments)) as pool:
        futures = {name: pool.submit(cocotb_run, where, module, environment, name=name, **options)
                   for name, environment in environments.items()}
    records = {}
    for name, future in futures.items():
        found = future.result()
        if same := sorted(records.keys() & found.keys()):
            raise RuntimeError(f"{name} saved records that another run saved too: {', '.join(same)}")
        records |= found
    return records


def cases(where):
    """(failures, cases, lines) of the self-checking cases around the fitted plants."""
    records = cocotb_run(where, "logic_cases", {"VINSCO_CASES": spice.ROOT / "tests" / "cases"},
                         failing_records=True)
    lines = []
    for name, record in records.items():
        verdict = "pass" if record["passed"] else "FAIL"
        figures = " ".join(f"{key}={value:.5g}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in record["figures"].items())
        lines.append(f"{verdict} {name}: {figures}")
        lines += [f"    miss: {miss}" for miss in record["misses"]]
    return sum(not record["passed"] for record in records.values()), len(records), lines


def main():
    where = spice.folder("logic")
    try:
        unknowns = unknowns_after_reset(where)
        failures, count, lines = cases(where)
    except (RuntimeError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    (Path(where) / "cases.txt").write_text("".join(line + "\n" for line in lines))
    for line in lines:
        print(line, file=sys.stderr)
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
