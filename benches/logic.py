import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ROOT / "benches/logic/gdec_tb.sv"

# The bench runs on the RTL and on the synthesised cells, so a slip in either shows.
VIEWS = {
    "rtl": [ROOT / "rtl/gdec.sv"],
    "cells": [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", ROOT / "build/gdec/gdec_netlist.v"],
}


def simulate(view, sources, folder):
    for path in sources:
        if not path.is_file():
            sys.exit(f"{path} is missing")
    binary = folder / f"gdec_{view}.vvp"
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "gdec_tb", "-o", str(binary),
         *map(str, sources), str(BENCH)], capture_output=True, text=True)
    if compile_step.returncode:
        sys.exit(f"iverilog failed on the {view} view:\n{compile_step.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    for line in run.stdout.splitlines():
        print(f"{view}: {line.replace(' = ', ' ')}")
    match = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode or not match or "codes = 16" not in run.stdout:
        sys.exit(f"the {view} bench did not finish:\n{run.stdout}{run.stderr}")
    return int(match.group(1))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    failures = sum(simulate(view, sources, folder) for view, sources in VIEWS.items())
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
