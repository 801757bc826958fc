"""Figures of one bench run, from the tables and log that its deck left in its run folder."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spectrum, waveform
from .table import MeasureError, column, read

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def logged(folder, *names):
    """Values that the deck printed as `name = number` in run.log; each must be there once."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = []
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\b", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {name} is printed {len(found)} times, not once")
        values.append(float(found[0]))
    return values


def report(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def noise(folder):
    volts_per_coulomb, leakage = logged(folder, "volts_per_coulomb", "leakage_a")
    with_leakage = read(folder / "noise_leakage.txt")
    without = read(folder / "noise_no_leakage.txt")
    transfer = read(folder / "transimpedance.txt")

    enc = spectrum.enc(column(with_leakage, "frequency"), column(with_leakage, "onoise_spectrum"), volts_per_coulomb)
    enc_quiet = spectrum.enc(column(without, "frequency"), column(without, "onoise_spectrum"), volts_per_coulomb)
    shot_density = np.sqrt(2 * spectrum.ELECTRON * leakage) * np.abs(column(transfer, "v(sh_out)"))
    shot = spectrum.enc(column(transfer, "frequency"), shot_density, volts_per_coulomb)

    report("enc_e", enc)
    report("enc_no_leakage_e", enc_quiet)
    report("shot_e", shot)
    report("shot_ratio", (enc**2 - enc_quiet**2) / shot**2)


def trigger(folder):
    nominal, fired, rest, reference = logged(folder, "vth_nominal", "vth_fired", "baseline_rest", "reference_rest")
    table = read(folder / "noise_trigger.txt")
    frequency, density = column(table, "frequency"), column(table, "onoise_spectrum")
    level = spectrum.rice_level(frequency, density, rate=1.0)
    threshold = nominal - fired

    report("f0_khz", spectrum.crossing_rate(frequency, density) / 1e3)
    report("sigma_mv", spectrum.rms(frequency, density) * 1e3)
    report("rice_mv", level * 1e3)
    report("threshold_mv", threshold * 1e3)
    report("baseline_offset_mv", (rest - reference) * 1e3)
    report("discriminator_offset_mv", (fired - rest) * 1e3)
    report("margin_mv", (threshold - level) * 1e3)


def _hits(table, minimum=1e-3):
    hits = waveform.steps(column(table, "time"), column(table, "v(inj_source)"), minimum)
    if not hits:
        raise MeasureError("the injection source made no step")
    return hits


def gain(folder, tail_from, tail_to):
    table = read(folder / "gain.txt")
    time, shaper = column(table, "time"), column(table, "v(sh_out)")
    shares = []
    for start, step in _hits(table):
        share = waveform.tail_share(time, shaper, start, tail_from, tail_to) * 100
        report(f"tail_{step * 50:.2f}fc_pct".replace(".", "p"), share)
        shares.append(share)
    report("tail_pct", waveform.largest_magnitude(shares))


def peak(folder, read_delay, window):
    table = read(folder / "peak.txt")
    time, shaper, hold, threshold = (column(table, name) for name in ("time", "v(sh_out)", "v(hold)", "v(vth)"))
    errors = []
    for start, step in _hits(table):
        crossing = waveform.first_crossing(time, shaper, threshold, start=start)
        inside = (time >= start) & (time <= start + window)
        error = waveform.value_at(time, hold, crossing + read_delay) - shaper[inside].max()
        report(f"error_{step * 50:.2f}fc_mv".replace(".", "p"), error * 1e3)
        errors.append(error * 1e3)
    report("error_mv", waveform.largest_magnitude(errors))


def droop(folder, hold_from, bleed_from, span):
    table = read(folder / "droop.txt")
    time, hold = column(table, "time"), column(table, "v(hold)")
    off, on = [], []
    for start, _ in _hits(table):
        at = lambda offset: waveform.value_at(time, hold, start + offset)
        off.append((at(hold_from + span) - at(hold_from)) * 1e3)
        on.append((at(bleed_from + span) - at(bleed_from)) * 1e3)
    for level, (still, bled) in enumerate(zip(off, on)):
        report(f"droop_{level}_mv", still)
        report(f"bleed_droop_{level}_mv", bled)
    report("droop_mv", waveform.largest_magnitude(off))
    report("bleed_droop_mv", max(on))


def channel(folder, idle_from, idle_to):
    table = read(folder / "channel.txt")
    time = column(table, "time")
    shaper, hold, ready, ack, disc = (column(table, f"v({name})") for name in ("xdut.sh_out", "hold", "ready", "ack", "xdut.disc"))
    half = 0.5 * column(table, "v(vdd)")
    hits = _hits(table)
    if len(hits) != 2:
        raise MeasureError(f"the channel bench needs two hits, not {len(hits)}")

    edges = waveform.crossings(time, disc, half, rising=True, start=idle_from)
    report("idle_edges", float(np.count_nonzero(edges < idle_to)))

    clears, results = [], []
    for start, step in hits:
        ready_time = waveform.first_crossing(time, ready, half, start=start)
        ack_time = waveform.first_crossing(time, ack, half, start=ready_time)
        low_time = waveform.first_crossing(time, ready, half, rising=False, start=ack_time)
        before = (time >= start - 1e-6) & (time < start)
        inside = (time >= start) & (time < ready_time)
        baseline = shaper[before].mean()
        held = waveform.value_at(time, hold, ready_time)
        results.append((step, ready_time - start, held - baseline, held - shaper[inside].max()))
        clears.append(low_time - ack_time)

    large = max(results, key=lambda result: result[0])
    small = min(results, key=lambda result: result[0])
    report("held_large_mv", large[2] * 1e3)
    report("ready_large_us", large[1] * 1e6)
    report("ready_small_us", small[1] * 1e6)
    report("held_small_error_mv", small[3] * 1e3)
    report("clear_us", max(clears) * 1e6)


def pileup(folder, period):
    table = read(folder / "pileup.txt")
    time = column(table, "time")
    disc, ready, pileup, bleed = (column(table, f"v({name})") for name in ("xdut.disc", "ready", "pileup", "xdut.bleed_en"))
    half = 0.5 * column(table, "v(vdd)")
    hits = _hits(table)
    if len(hits) != 3:
        raise MeasureError(f"the pileup bench needs three hits, not {len(hits)}")
    single, first = hits[0][0], hits[1][0]

    # disc widths, against the pulse timer's delay
    long_pulse = column(table, "v(xdut.long_pulse)")
    for name, start, end in (("single", single, first), ("double", first, time[-1])):
        rise = waveform.first_crossing(time, disc, half, start=start)
        fall = waveform.first_crossing(time, disc, half, rising=False, start=rise)
        if fall > end:
            raise MeasureError(f"disc of the {name} hit is still high at {end:.4g} s")
        report(f"disc_{name}_us", (fall - rise) * 1e6)
    double_rise = waveform.first_crossing(time, disc, half, start=first)
    report("timer_us", (waveform.first_crossing(time, long_pulse, half, start=double_rise) - double_rise) * 1e6)

    rises = waveform.crossings(time, pileup, half, rising=True, start=single)
    report("single_flags", float(np.count_nonzero(rises < first)))

    # the double is flagged before ready falls, and the flag clears at re-arm
    ready_rise = waveform.first_crossing(time, ready, half, start=first)
    ready_fall = waveform.first_crossing(time, ready, half, rising=False, start=ready_rise)
    report("double_flags", float(np.count_nonzero((rises >= first) & (rises < ready_fall))))
    rearm = waveform.first_crossing(time, bleed, half, start=ready_fall)
    falls = waveform.crossings(time, pileup, half, rising=False, start=first)
    report("rearm_clears", float(np.count_nonzero(np.abs(falls - rearm) < period)))


def recovery(folder):
    table = read(folder / "recovery.txt")
    time, hold, ready, reference = (column(table, name) for name in ("time", "v(hold)", "v(ready)", "v(vbl)"))
    half = 0.5 * column(table, "v(vdd)")
    hits = _hits(table)
    if len(hits) != 3:
        raise MeasureError(f"the recovery bench needs three hits, not {len(hits)}")

    amplitudes, missed = [], 0
    for index, (start, _) in enumerate(hits):
        end = hits[index + 1][0] if index + 1 < len(hits) else time[-1]
        rises = waveform.crossings(time, ready, half, rising=True, start=start)
        rises = rises[rises < end]
        if rises.size == 0:
            missed += 1
            continue
        amplitudes.append(waveform.value_at(time, hold, rises[0]) - waveform.value_at(time, reference, rises[0]))
    report("missed_ready", float(missed))
    if missed:
        raise MeasureError(f"{missed} of the {len(hits)} hits raised no ready")

    report("alone_mv", amplitudes[0] * 1e3)
    report("after_mv", amplitudes[2] * 1e3)
    report("error_mv", (amplitudes[2] - amplitudes[0]) * 1e3)


def supply_step(folder, hold_delay, minimum=1e-3):
    table = read(folder / "supply_step.txt")
    time = column(table, "time")
    disc, hold, ready, supply = (column(table, f"v({name})") for name in ("xdut.disc", "hold", "ready", "vdd"))
    half = 0.5 * supply
    hits = _hits(table)
    if len(hits) != 1:
        raise MeasureError(f"the supply step bench needs one hit, not {len(hits)}")
    hit = hits[0][0]
    steps = waveform.steps(time, supply, minimum)

    # disc edges while armed, from the first step to the hit
    armed = [start for start, _ in steps if start < hit]
    if not armed:
        raise MeasureError("vdd makes no step before the hit")
    edges = waveform.crossings(time, disc, half, rising=True, start=armed[0])
    report("edges", float(np.count_nonzero(edges < hit)))

    # hold pin after each step made after the hit with the hit's own ready up
    # A ready already up at the hit was raised by the supply, not by the hit: the hold is then not
    # read, and its figure is left out so that the row reports no value, while edges stands.
    if waveform.value_at(time, ready, hit) > waveform.value_at(time, half, hit):
        print(f"measure supply_step: ready is up at the hit ({hit:.4g} s), so the hold is not read", file=sys.stderr)
        return
    ready_time = waveform.first_crossing(time, ready, half, start=hit)
    held = [(start, size) for start, size in steps if start > max(hit, ready_time)]
    if not held:
        raise MeasureError(f"vdd makes no step after the hit with ready up (ready rises at {ready_time:.4g} s)")
    falls = waveform.crossings(time, ready, half, rising=False, start=ready_time)
    end = held[-1][0] + hold_delay
    if falls.size and falls[0] < end:
        raise MeasureError(f"ready falls at {falls[0]:.4g} s, before the hold is read at {end:.4g} s")
    for start, size in held:
        change = (waveform.value_at(time, hold, start + hold_delay) - waveform.value_at(time, hold, start)) * 1e3
        report(f"hold_{'up' if size > 0 else 'down'}_mv", change)
        report("hold_mv", change)


def threshold(folder):
    table = read(folder / "threshold.txt")
    time, ready = column(table, "time"), column(table, "v(ready)")
    start, _ = _hits(table)[0]
    report("ready_small_us", (waveform.first_crossing(time, ready, 0.5 * column(table, "v(vdd)"), start=start) - start) * 1e6)


def startup(folder, band):
    table = read(folder / "baseline.txt")
    time = column(table, "time")
    settle = [waveform.settling_time(time, column(table, name), band) for name in ("v(xlow.sh_out)", "v(xhigh.sh_out)")]
    report("settle_low_ms", settle[0] * 1e3)
    report("settle_high_ms", settle[1] * 1e3)
    report("settle_ms", max(settle) * 1e3)

    # end of the start-up against the operating point that the other benches start from
    for node in ("csa_out", "corr"):
        start, = logged(folder, f"{node}_op")
        ends = [column(table, f"v({copy}.{node})")[-1] for copy in ("xlow", "xhigh")]
        report(f"{node}_end_low", ends[0])
        report(f"{node}_end_high", ends[1])
        report(f"{node}_offset_mv", waveform.largest_magnitude(end - start for end in ends) * 1e3)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("noise")
    commands.add_parser("trigger")
    commands.add_parser("threshold")
    command = commands.add_parser("gain")
    command.add_argument("--tail-from", type=float, required=True)
    command.add_argument("--tail-to", type=float, required=True)
    commands.add_parser("recovery")
    command = commands.add_parser("pileup")
    command.add_argument("--period", type=float, required=True)
    command = commands.add_parser("peak")
    command.add_argument("--read-delay", type=float, required=True)
    command.add_argument("--window", type=float, required=True)
    command = commands.add_parser("droop")
    command.add_argument("--hold-from", type=float, required=True)
    command.add_argument("--bleed-from", type=float, required=True)
    command.add_argument("--span", type=float, required=True)
    command = commands.add_parser("channel")
    command.add_argument("--idle-from", type=float, required=True)
    command.add_argument("--idle-to", type=float, required=True)
    command = commands.add_parser("supply_step")
    command.add_argument("--hold-delay", type=float, required=True)
    command = commands.add_parser("startup")
    command.add_argument("--band", type=float, required=True)
    options = vars(parser.parse_args(arguments))

    folder = options.pop("folder")
    if folder is None:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    bench = options.pop("bench")
    try:
        globals()[bench](Path(folder), **{key: value for key, value in options.items()})
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
