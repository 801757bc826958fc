"""Runs the sequencer's reset testbench in Icarus on the RTL and on the gate netlist, and prints their counts."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TESTBENCH = Path("benches/sequencer_reset.sv")
RTL = Path("rtl/sequencer.sv")
GATES = Path("build/sequencer/sequencer.v")
STATES = ("reset", "idle", "wait", "ready", "clear")
FIGURES = ("trials", "reset_checks", "reset_value_errors", "unknown_events", "unknown_outputs") + tuple(f"asserted_in_{state}" for state in STATES)


class TestbenchError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TestbenchError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def simulate(folder, name, sources, unit_delay):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for path in (*sources, models / "primitives.v", models / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise TestbenchError(f"{path}: no such file")
    program = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={unit_delay}", "-s", "sequencer_reset", "-o", str(program),
         "-l", str(models / "primitives.v"), "-l", str(models / "sky130_fd_sc_hd.v"), *map(str, sources)], folder / f"{name}_compile.log")
    output = run(["vvp", "-n", str(program)], folder / f"{name}.log")

    values = {}
    for figure in FIGURES:
        found = re.findall(rf"(?m)^{figure} = (\d+)$", output)
        if len(found) != 1:
            raise TestbenchError(f"{name}: {figure} is printed {len(found)} times, not once; see {folder / name}.log")
        values[figure] = int(found[0])
    missed = [state for state in STATES if values[f"asserted_in_{state}"] == 0]
    if missed:
        raise TestbenchError(f"{name}: reset was never asserted in {', '.join(missed)}")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="sequencer_reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if "PDK_ROOT" not in os.environ:
            raise TestbenchError("PDK_ROOT is not set")
        rtl = simulate(folder, "rtl", [RTL, TESTBENCH], "")

        # the gate netlist carries no timescale of its own
        if not GATES.is_file():
            raise TestbenchError(f"{GATES}: no such file; run make sequencer")
        timed = folder / "sequencer_gates.v"
        timed.write_text("`timescale 1ns / 1ps\n" + GATES.read_text())
        gates = simulate(folder, "gates", [timed, TESTBENCH], "#1")
    except TestbenchError as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1

    for figure in FIGURES:
        print(f"{figure} = {rtl[figure]}")
    for figure in FIGURES:
        print(f"gate_{figure} = {gates[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
