"""Logic bench: the RTL's reset test in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

from vinsco import spice

BENCHES = spice.ROOT / "tests" / "rtl"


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


def main():
    where = spice.folder("logic")
    try:
        unknowns = unknowns_after_reset(where)
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
