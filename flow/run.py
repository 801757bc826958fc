import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("drc_violations", "antenna_violations", "cells")
SIZES = ("cell_area_um2", "die_area_um2")


class FlowError(Exception):
    pass


def number(key, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{key}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{key}: {text} is not finite")
    return value


def count(key, text):
    if not text.isdigit():
        raise FlowError(f"{key}: {text!r} is not a count")
    return int(text)


def parse(text):
    corners = None
    slacks = {key: {} for key in SLACKS}
    values = {}

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key == "corners" and corners is None and len(rest) >= 2:
            corners = rest
        elif key in SLACKS and len(rest) == 2 and rest[0] not in slacks[key]:
            slacks[key][rest[0]] = number(key, rest[1])
        elif key in COUNTS and len(rest) == 1 and key not in values:
            values[key] = count(key, rest[0])
        elif key in SIZES and len(rest) == 1 and key not in values:
            values[key] = number(key, rest[0])
        else:
            raise FlowError(f"unexpected line: {line!r}")

    if corners is None:
        raise FlowError("no corners line")
    for key in SLACKS:
        if sorted(slacks[key]) != sorted(corners):
            raise FlowError(f"{key} given at {sorted(slacks[key])}, corners are {corners}")
    missing = [key for key in COUNTS + SIZES if key not in values]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")

    return {
        "setup_slack_ns": min(slacks["setup_slack_ns"].values()),
        "hold_slack_ns": min(slacks["hold_slack_ns"].values()),
        "violations": values["drc_violations"] + values["antenna_violations"],
        "area_um2": values["die_area_um2"],
        "cell_area_um2": values["cell_area_um2"],
        "cells": values["cells"],
    }


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    return parse(text)


def make(run, cores, *targets, log, extra_env=None):
    env = dict(os.environ, TMPDIR="/tmp", **(extra_env or {}))
    command = [
        "make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={run}", f"NUM_CORES={cores}", *targets,
    ]
    with open(run / log, "w") as out:
        status = subprocess.run(command, cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stderr.writelines((run / log).read_text().splitlines(True)[-20:])
        raise FlowError(f"{' '.join(targets) or 'the flow'} failed (exit {status}), see {run / log}")


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    # every core that nproc counts, unless NUM_CORES is set
    cores = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))

    # a fresh run, so that no result of an earlier one is read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)
    figures = run / "figures.rpt"
    figures.unlink(missing_ok=True)
    run.mkdir(parents=True, exist_ok=True)

    make(run, cores, log="flow.log")
    make(run, cores, "run", f"RUN_SCRIPT={ROOT / 'flow' / 'report.tcl'}", log="report.log",
         extra_env={"FIGURES_REPORT": str(figures)})

    for name, value in read(figures).items():
        print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
