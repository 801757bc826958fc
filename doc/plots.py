"""Draws the datasheet's curves from the run folder of `signoff run signoff/nespeak.toml`.

python3 doc/plots.py RUN OUT, where RUN is build/signoff/nespeak (or a `signoff sim --out` folder)
and OUT the folder for the PNG files.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.table import MeasureError, column, read  # noqa: E402
from measure.waveform import steps  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
VOLTS_PER_FC = 20e-3


def table(run, bench, name, corner="tt"):
    """The first table of that name that a run of the bench left at the corner (first sample)."""
    found = sorted((Path(run) / "spec" / bench / corner).rglob(name))
    if not found:
        raise MeasureError(f"{run}: no {bench}/{corner}/**/{name}")
    return read(found[0])


def values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def printed(run, bench, corner="tt"):
    """The `name = number` lines that a command bench printed at the corner."""
    path = Path(run) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", path.read_text())}


def charges(figures, prefix):
    """Charge in fC and value of every figure named PREFIX_<charge>fc_mv, with p for the decimal point."""
    found = []
    for name, value in figures.items():
        match = re.fullmatch(rf"{prefix}_(\d+)p(\d+)fc_mv", name)
        if match:
            found.append((float(f"{match.group(1)}.{match.group(2)}"), value))
    if not found:
        raise MeasureError(f"no {prefix}_*fc_mv figures")
    return np.array(sorted(found))


def figure(width=6.0, height=3.4):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axes


def pulses(run, out):
    data = table(run, "gain", "gain.txt")
    time, shaper, injection = data["time"], column(data, "v(sh_out)"), column(data, "v(inj_source)")
    starts = steps(time, injection, 1e-3)
    fig, axes = figure()
    for start, step in sorted(starts, key=lambda hit: hit[1]):
        before = (time > start - 0.5e-6) & (time < start)
        window = (time >= start - 0.5e-6) & (time < start + 5e-6)
        charge = step / VOLTS_PER_FC
        baseline = np.mean(shaper[before])
        axes.plot((time[window] - start) * 1e6, (shaper[window] - baseline) * 1e3, label=f"{charge:.1f} fC")
    axes.set_xlabel("time after the hit (us)")
    axes.set_ylabel("sh_out above its baseline (mV)")
    axes.set_title("Shaper output at tt (gain bench)", fontsize=10)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "pulses.png")


def enc(run, out):
    rows = [row for row in values(run) if row["row"] == "enc"]
    by_corner = {row["where"]: float(row["value"]) for row in rows}
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasureError(f"no enc at {', '.join(missing)}")
    fig, axes = figure(4.5, 3.0)
    axes.bar(CORNERS, [by_corner[corner] for corner in CORNERS], color="#4477aa", width=0.5)
    axes.axhline(450, color="#cc3311", linewidth=1, label="limit, 450 e-")
    axes.axhline(300, color="#999933", linewidth=1, linestyle="--", label="stretch, 300 e-")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC at 5 pF and 1 nA", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(Path(out) / "enc.png")


def held_peak(run, out):
    model = charges(printed(run, "linearity"), "held")
    transistors = charges(printed(run, "model"), "transistor")
    slope, offset = np.polyfit(model[:, 0], model[:, 1], 1)
    residual = (model[:, 1] - (slope * model[:, 0] + offset)) / model[-1, 1] * 100
    fig, (axes, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.4), dpi=110, gridspec_kw={"height_ratios": [3, 1.3]})
    axes.plot(model[:, 0], model[:, 1], "o-", label="model", markersize=4)
    axes.plot(transistors[:, 0], transistors[:, 1], "s", label="transistors, extracted peak_core", markersize=5, fillstyle="none")
    axes.set_ylabel("held amplitude (mV)")
    axes.set_title(f"Held peak against charge at tt, {slope:.2f} mV/fC best line", fontsize=10)
    axes.legend(fontsize=8)
    lower.plot(model[:, 0], residual, "o-", markersize=4)
    lower.axhline(0, color="#999999", linewidth=0.8)
    lower.set_ylabel("from line (% FS)")
    lower.set_xlabel("charge (fC)")
    for each in (axes, lower):
        each.grid(True, color="#dddddd", linewidth=0.6)
    fig.tight_layout()
    fig.savefig(Path(out) / "held_peak.png")


def supply(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        data = table(run, "supply_ac", "supply_ac.txt", corner)
        axes.semilogx(data["frequency"], column(data, "vdb(sh_out)"), label=corner)
    axes.axhline(0, color="#cc3311", linewidth=1, label="limit, 0 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from vdd to sh_out (dB)")
    axes.set_title("Supply gain, detector cathode on vdd (supply_ac bench)", fontsize=10)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "supply.png")


def readout(run, out):
    data = table(run, "channel", "channel.txt")
    time = data["time"] * 1e6
    traces = [
        ("v(xdut.sh_out)", "sh_out"),
        ("v(hold)", "hold"),
        ("v(xdut.disc)", "disc"),
        ("v(ready)", "ready"),
        ("v(ack)", "ack"),
    ]
    fig, rows = plt.subplots(len(traces), 1, sharex=True, figsize=(6.5, 5.5), dpi=110)
    for axes, (vector, label) in zip(rows, traces):
        axes.plot(time, column(data, vector), linewidth=0.9)
        axes.set_ylabel(label, rotation=0, ha="right", fontsize=9)
        axes.grid(True, color="#dddddd", linewidth=0.6)
    rows[-1].set_xlim(12, time[-1])
    rows[-1].set_xlabel("time (us)")
    rows[0].set_title("Read-out of a 16 fC and a 0.75 fC hit, tt", fontsize=10)
    fig.tight_layout()
    fig.savefig(Path(out) / "readout.png")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 doc/plots.py RUN OUT")
    run, out = arguments
    Path(out).mkdir(parents=True, exist_ok=True)
    for draw in (pulses, enc, held_peak, readout, supply):
        draw(run, out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"plots: {error}")
