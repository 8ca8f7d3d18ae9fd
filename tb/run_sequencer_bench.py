#!/usr/bin/env python3
"""Run the sequencer testbench in Icarus and Verilator and print its two figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wursense import cpu

SOURCES = [ROOT / "tb" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv"]
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
RESULT = re.compile(r"^RESULT failures=(\d+) unknown_outputs=(\d+)$", re.MULTILINE)
CHECKS = re.compile(r"^checks (\d+),", re.MULTILINE)


class BenchError(Exception):
    pass


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models + SOURCES:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return models


def run(command, log, cwd):
    tool = str(command[0])
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(str(word) for word in command) + "\n")
        handle.flush()
        done = subprocess.run([str(word) for word in command], cwd=cwd, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def figures(output, simulator):
    results = RESULT.findall(output)
    checks = CHECKS.findall(output)
    if len(results) != 1 or len(checks) != 1:
        raise BenchError(f"{simulator}: the testbench did not finish with one result line")
    if int(checks[0]) == 0:
        raise BenchError(f"{simulator}: the testbench made no checks")
    failures, unknown = (int(value) for value in results[0])
    print(f"{simulator}: {checks[0]} checks, {failures} failures, {unknown} unknown outputs",
          file=sys.stderr)
    return failures, unknown


def icarus(models, work):
    log = work / "icarus.log"
    image = work / "sequencer_tb.vvp"
    run(["iverilog", "-g2012", *DEFINES, "-s", "sequencer_tb", "-o", image, *SOURCES, *models],
        log, work)
    return figures(run(["vvp", "-n", image], log, work), "icarus")


def verilator(models, work):
    log = work / "verilator.log"
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "2", *DEFINES, "--top-module", "sequencer_tb",
         "-Mdir", build, *SOURCES, *models], log, work)

    # Two-state: registers start from a seeded random value in place of X
    output = run([build / "Vsequencer_tb", "+verilator+seed+1", "+verilator+rand+reset+2"],
                 log, work)
    return figures(output, "verilator")


def main():
    try:
        models = kit_models()
        if "SIGNOFF_DIR" in os.environ:
            work = Path(os.environ["SIGNOFF_DIR"]) / "sequencer_bench"
            work.mkdir(parents=True, exist_ok=True)
            return report(models, work)
        with tempfile.TemporaryDirectory(prefix="sequencer_bench.") as folder:
            return report(models, Path(folder))
    except BenchError as error:
        print(f"run_sequencer_bench: {error}", file=sys.stderr)
        return 1


def report(models, work):
    icarus_failures, unknown = icarus(models, work)
    verilator_failures, _ = verilator(models, work)

    # Only Icarus keeps X and Z, so it alone counts unknown outputs
    print(f"failures = {icarus_failures + verilator_failures}")
    print(f"unknown_outputs = {unknown}")
    cpu.record()
    return 0


if __name__ == "__main__":
    sys.exit(main())
