"""Phase margin of every feedback loop of the channel, by two injections at a gate in each loop.

The sign-off tool gives the kit's models and the cells' schematics in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. A copy of the netlist gets a 0 V probe source and a test current source at
the gate named for each loop, and one ngspice run per loop measures the loop gain.
"""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import loop  # noqa: E402
from measure.table import MeasureError, column, read  # noqa: E402

SWEEP = "dec 40 1 1g"


@dataclasses.dataclass(frozen=True)
class Break:
    figure: str
    name: str
    cell: str
    device: str
    terminal: int
    path: str
    bench: str


SUPPLIES = """
vdd vdd 0 {vdd}
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
* the pulse timer is not in this bench, so its bias output sinks from vdd through 1 MOhm
rtimer_load vdd ib_timer 1meg
vvbl vbl 0 0.65
"""

FRONT = SUPPLIES + """
vdet vdet 0 {vdd}
ddet in vdet detector
.model detector d(is=1n cjo=5p m=0 n=1 xti=0 eg=0.0001 bv=100)
cinj in 0 50f
xcsa vdd 0 in csa_out ib_csa csa
xshaper vdd 0 csa_out sh_out corr ib_shaper shaper
xbaseline vdd 0 sh_out vbl corr_driver fast ib_baseline baseline
vcorr corr_driver corr dc 0
vfast fast 0 0
xdisc vdd 0 sh_out vth disc ib_disc discriminator
vvth vth 0 0.67
cw_sh_out sh_out 0 40f
cw_csa_out csa_out 0 15f
cdisc disc 0 5f
cload_peak sh_out 0 100f
"""

PEAK = SUPPLIES + """
vin in_source 0 0.9
rin in_source in 1k
cin in 0 1p
vbleed bleed_en 0 {vdd}
vreset hold_reset 0 0
xpeak vdd 0 in hold_int vbl bleed_en hold_reset ib_peak peak_core
xbuffer vdd 0 hold_int hold ib_buffer hold_buffer
chold hold 0 10p
isink hold_int 0 {sink}
"""

BUFFER = SUPPLIES + """
vin in 0 0.9
xbuffer vdd 0 in hold ib_buffer hold_buffer
chold hold 0 10p
"""

# the gate at which each loop is opened: (cell, device, terminal number counted from 0)
# The baseline loop is opened between the baseline's corr output and the shaper's corr input,
# which are ports, so it needs no device.
BREAKS = [
    Break("csa_pm_deg", "csa", "csa", "xinput", 1, "xcsa", FRONT),
    Break("shaper_pm_deg", "shaper integrator", "shaper", "xintegrator_input", 1, "xshaper", FRONT),
    Break("shaper_pm_deg", "shaper gain stage", "shaper", "xgain_feedback", 1, "xshaper", FRONT),
    Break("baseline_pm_deg", "baseline", "", "", 0, "", FRONT),
    Break("peak_pm_deg", "peak at the bleed", "peak_core", "xcharge", 1, "xpeak", PEAK.replace("{sink}", "0")),
    Break("peak_pm_deg", "peak at 3 uA", "peak_core", "xcharge", 1, "xpeak", PEAK.replace("{sink}", "3u")),
    Break("buffer_pm_deg", "buffer", "hold_buffer", "xpair_sense", 1, "xbuffer", BUFFER),
]


def signature(schematic, cell, device):
    """Model and drain, gate and source nets of a device in the schematic of its cell."""
    inside = None
    for line in schematic.split("\n"):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif inside == cell.lower() and words[0].lower() == device.lower():
            nets = [word for word in words[1:] if "=" not in word]
            return nets[-1], nets[:3]
    raise MeasureError(f"no device {device} in the schematic of {cell}")


def with_probe(netlist, cell, device, terminal, schematic=None):
    """The netlist with the named device's terminal moved onto a probe node inside its cell.

    An extracted cell has its devices renumbered, so with the cell's schematic given, every device
    with the schematic device's model and drain, gate and source nets (each finger) gets the probe."""
    wanted = signature(schematic, cell, device) if schematic is not None else None
    lines = netlist.split("\n")
    inside, node, last = None, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside == cell.lower() and (words[0].lower() == device.lower() or (
                wanted is not None and len(words) > 5 and (words[5], words[1:4]) == wanted)):
            if node not in (None, words[1 + terminal]):
                raise MeasureError(f"the fingers of {device} in {cell} disagree on terminal {terminal}")
            node, last = words[1 + terminal], index
            words[1 + terminal] = "stability_probe"
            lines[index] = " ".join(words)
    if node is None:
        raise MeasureError(f"no device {device} in the netlist of {cell}")
    lines[last] += (f"\nvstability {node} stability_probe dc 0 ac {{probe_voltage}}"
                    f"\nistability 0 stability_probe dc 0 ac {{probe_current}}")
    return "\n".join(lines)


def deck(header, netlist, bench, probe, current_name, folder):
    return f"""stability {folder.name}
.include {header}
.include {netlist}
.param probe_voltage=1 probe_current=0
{bench}
.control
set wr_singlescale
set wr_vecnames
ac {SWEEP}
wrdata voltage.txt v({probe})
alterparam probe_voltage=0
alterparam probe_current=1
reset
ac {SWEEP}
wrdata current.txt {current_name}
.endc
.end
"""


def margin(folder):
    voltage, current = read(folder / "voltage.txt"), read(folder / "current.txt")
    names = [name for name in current if name != "frequency"]
    gain = loop.loop_gain(column(voltage, [name for name in voltage if name != "frequency"][0]), column(current, names[0]))
    return loop.phase_margin(column(voltage, "frequency"), gain)


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed in {folder}; see run.log")
    return margin(folder)


def worst_by_figure(margins):
    """The smallest margin for each figure, from (figure, margin) pairs in any order."""
    worst = {}
    for figure, value in margins:
        worst[figure] = min(value, worst.get(figure, value))
    return worst


def main():
    header, netlist, here = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    text = netlist.read_text()
    margins = []
    try:
        for number, probe in enumerate(BREAKS):
            folder = here / f"loop{number}"
            folder.mkdir(parents=True, exist_ok=True)
            if probe.cell:
                copy = folder / "cells.spice"
                copy.write_text(with_probe(text, probe.cell, probe.device, probe.terminal, Path(f"spice/{probe.cell}.spice").read_text()))
                node, current = f"{probe.path}.stability_probe", f"i(v.{probe.path}.vstability)"
                bench = probe.bench
            else:
                copy = netlist
                node, current = "corr", "i(vcorr)"
                bench = probe.bench.replace("vcorr corr_driver corr dc 0", "vcorr corr_driver corr dc 0 ac {probe_voltage}\nicorr 0 corr dc 0 ac {probe_current}")
            value = run(folder, deck(header, copy, bench, node, current, folder))
            print(f"{probe.name}: {value:.2f} deg")
            margins.append((probe.figure, value))
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for figure, value in worst_by_figure(margins).items():
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
