"""ngspice runs for the extraction and the model benches."""

import os
import re
import subprocess
from pathlib import Path

from measure.table import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent

SUPPLIES = """
vdd vdd 0 {vdd}
vvbl vbl 0 0.65
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
rtimer_load vdd ib_timer 1meg
"""


def osdi_path():
    """The compiled model, built by make from the project's root, which is where the benches start."""
    path = Path.cwd() / "build" / "model" / "nespeak.osdi"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make model")
    return path


def deck(title, body, analyses, header=None, netlist=None, osdi=False):
    includes = []
    if header is not None:
        includes.append(f".include {header}")
    if netlist is not None:
        includes.append(f".include {netlist}")
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if osdi:
        control.insert(0, f"pre_osdi {osdi_path()}")
    return "\n".join([title, *includes, body.strip(), ".control", *control, analyses.strip(), ".endc", ".end", ""])


def run(folder, name, text, outputs=()):
    """Runs one deck in its folder; any ngspice error or a missing table fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|timestep too small", log):
        raise MeasureError(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return [read(folder / output) for output in outputs]


def printed(folder, name, *names):
    """Values that a deck printed as `name = number`, each exactly once."""
    text = (Path(folder) / f"{name}.log").read_text()
    values = []
    for key in names:
        found = re.findall(rf"(?m)^{re.escape(key)}\s*=\s*([-+0-9.eE]+)", text)
        if len(found) != 1:
            raise MeasureError(f"{name}.log: {key} is printed {len(found)} times, not once")
        values.append(float(found[0]))
    return values


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def environment_paths():
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
