"""Runs the sequencer's RTL in d_cosim around the channel model, case by case, and checks each waveform."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waveform  # noqa: E402
from measure.table import MeasureError, column, read  # noqa: E402
from model import extract  # noqa: E402
from model.benches import loaded_model  # noqa: E402

LOGIC = Path("build/sequencer/sequencer_cosim.so")
OSDI = Path("build/model/nespeak.osdi")

PERIOD = 100e-9
RELEASE = 1e-6
EDGE = 2e-9
SETTLE = 20e-9
VOLTS_PER_FC = 0.02

# limits of the checks
READY_WITHIN = 3e-6
CLEAR_WITHIN = 1e-6
REARM_WITHIN = 1e-6
FLAG_WITHIN = 4 * PERIOD
HELD_LIMIT = 20e-3
SETTLED_LIMIT = 2e-3
DROOP_LIMIT = 2e-3

SIGNALS = ("sh_out", "hold", "disc", "ready", "pileup", "bleed_en", "hold_reset", "ack", "rst_n", "inj_source")


class BenchError(Exception):
    """The simulation did not run or left no usable waveform."""


@dataclass
class Case:
    name: str
    stop: float
    hits: list
    acks: list = field(default_factory=list)
    resets: list = field(default_factory=list)
    release: float = RELEASE


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pulses(intervals, high, low=0.0):
    points = [(0.0, low)]
    for rise, fall in intervals:
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return points


def timer_delay(folder, vdd):
    """Delay of the transistor pulse_timer from a disc edge to its output, at the bench's corner."""
    path = folder / "pulse_timer.sp"
    parks = "\n".join(f"rpark_{name} vdd ib_{name} 1meg" for name in ("csa", "shaper", "baseline", "peak", "buffer", "disc"))
    path.write_text(f"""pulse_timer delay
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
vdd vdd 0 {vdd}
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
{parks}
vdisc disc_source 0 pwl(0 0 1u 0 {1e-6 + EDGE} {vdd} 9u {vdd} {9e-6 + EDGE} 0)
rdisc disc_source disc 100
xtimer vdd 0 disc long_pulse ib_timer pulse_timer
clong long_pulse 0 10f
.control
set num_threads=1
tran 2n 10u
meas tran fire when v(long_pulse)={0.5 * vdd} rise=1
let timer_delay = fire - {1e-6 + 0.5 * EDGE}
echo "timer_delay = $&timer_delay"
.endc
.end
""")
    with open(folder / "pulse_timer.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "pulse_timer.log").read_text(errors="replace")
    found = re.findall(r"(?m)^timer_delay = ([-+0-9.eE]+)$", text)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError(f"the pulse_timer run gave no delay; see {folder / 'pulse_timer.log'}")
    delay = float(found[0])
    if not 1e-6 < delay < 8e-6:
        raise BenchError(f"pulse_timer delay {delay:.4g} s is outside 1 to 8 us")
    return delay


def deck(case, vdd, parameters, program, osdi, delay):
    rst_n = [(0.0, 0.0), (case.release, 0.0), (case.release + EDGE, vdd)]
    for fall, rise in case.resets:
        rst_n += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    injection, level = [(0.0, 0.0)], 0.0
    for time, charge in case.hits:
        injection += [(time, level), (time + EDGE, level + charge * VOLTS_PER_FC)]
        level += charge * VOLTS_PER_FC
    return f"""sequencer around the channel model, case {case.name}
vvbl vbl_source 0 0.65
rvbl vbl_source vbl 1k
cvbl vbl 0 100n
vvth vth_source 0 0.67
rvth vth_source vth 1k
cvth vth 0 100n
vclk clk 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
vrst rst_n 0 {pwl(rst_n)}
vack ack 0 {pwl(pulses(case.acks, vdd))}
bfast fast 0 v = {vdd} - v(rst_n)

* hits, 50 fF from a 50 Ohm step source
vinj inj_source 0 {pwl(injection)}
rinj inj_source inj 50
cinj inj in 50f

* pulse timer, an RC ramp from disc that trips at half the supply after the transistor block's delay
rtimer disc timer_ramp {delay / (1e-12 * np.log(2)):.6g}
ctimer timer_ramp 0 1p
btimer_discharge timer_ramp 0 i = v(disc) < {0.5 * vdd} ? v(timer_ramp) / 1k : 0
blong long_pulse 0 v = {0.5 * vdd} * (1 + tanh((v(timer_ramp) - {0.5 * vdd}) / 0.01))

* sequencer RTL in verilator
aread [clk rst_n disc long_pulse ack] [clk_bit rst_n_bit disc_bit long_pulse_bit ack_bit] read
.model read adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
alogic [clk_bit rst_n_bit disc_bit long_pulse_bit ack_bit] [ready_bit pileup_bit bleed_en_bit hold_reset_bit] logic
.model logic d_cosim simulation="{program}"
adrive [ready_bit pileup_bit bleed_en_bit hold_reset_bit] [ready pileup bleed_en hold_reset] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* channel model with the wire and pin loads of the channel
{loaded_model(parameters)}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {case.stop:.6g} 0 20n
wrdata {case.name}.txt {" ".join(f"v({name})" for name in SIGNALS)}
.endc
.end
"""


class Trace:
    def __init__(self, table, vdd):
        self.time = column(table, "time")
        self.vdd = vdd
        self.signal = {name: column(table, f"v({name})") for name in SIGNALS}

    def at(self, name, when):
        return waveform.value_at(self.time, self.signal[name], when)

    def high(self, name, when):
        return self.at(name, when) > 0.5 * self.vdd

    def rises(self, name, start=0.0, end=np.inf):
        times = waveform.crossings(self.time, self.signal[name], 0.5 * self.vdd, rising=True, start=start)
        return times[times < end]

    def falls(self, name, start=0.0, end=np.inf):
        times = waveform.crossings(self.time, self.signal[name], 0.5 * self.vdd, rising=False, start=start)
        return times[times < end]

    def steady(self, name, start, end, level):
        """True when the signal stays on one side of vdd/2 from start to end."""
        inside = (self.time >= start) & (self.time <= end)
        values = np.concatenate([[self.at(name, start), self.at(name, end)], self.signal[name][inside]])
        return bool(np.all(values > 0.5 * self.vdd)) if level else bool(np.all(values < 0.5 * self.vdd))


class Checks:
    def __init__(self):
        self.made = 0
        self.failed = []

    def check(self, case, what, passed, detail=""):
        self.made += 1
        if not passed:
            self.failed.append(f"{case}: {what}{', ' + detail if detail else ''}")
        return passed


def outputs_are(trace, checks, case, phase, start, end, ready, bleed_en, hold_reset, pileup=None):
    expected = {"ready": ready, "bleed_en": bleed_en, "hold_reset": hold_reset}
    if pileup is not None:
        expected["pileup"] = pileup
    for name, level in expected.items():
        checks.check(case, f"{name} {'high' if level else 'low'} in {phase}", trace.steady(name, start, end, level),
                     f"{start * 1e6:.3f} to {end * 1e6:.3f} us")


def first(times, what):
    if times.size == 0:
        raise MeasureError(f"no {what}")
    return float(times[0])


def read_cycle(trace, checks, case, hit, ack_rise, ack_fall, pileup=False, ready_after=None, idle_before=True, check_hold=True):
    """One hit read through the handshake: wait, ready, hold value, clear and re-arm, with the outputs of the state table."""
    try:
        if idle_before:
            outputs_are(trace, checks, case, "idle", hit - 5 * PERIOD, hit, ready=False, bleed_en=True, hold_reset=False, pileup=False)
        disc_rise = first(trace.rises("disc", hit), "disc rise after the hit")
        ready_rise = first(trace.rises("ready", hit), "ready rise after the hit")
        if ready_after is None:
            checks.check(case, "ready within 3 us of the hit", ready_rise - hit <= READY_WITHIN, f"{(ready_rise - hit) * 1e6:.3f} us")
        else:
            checks.check(case, "ready only after ack fell", ready_rise > ready_after, f"ready {ready_rise * 1e6:.3f} us")
            checks.check(case, "ready within 1 us of ack falling", ready_rise - ready_after <= CLEAR_WITHIN,
                         f"{(ready_rise - ready_after) * 1e6:.3f} us")
        outputs_are(trace, checks, case, "wait", disc_rise + 3 * PERIOD + SETTLE, ready_rise - SETTLE, ready=False, bleed_en=False, hold_reset=False)

        # The hold at ready is judged against the shaper peak with the held_peak row's 20 mV, because
        # the model carries the transistors' own held error (about +6 mV for 0.75 fC at tt), and it
        # must have settled, so that the wait is long enough.
        if check_hold:
            inside = (trace.time >= hit) & (trace.time <= ready_rise)
            peak = trace.signal["sh_out"][inside].max()
            held = trace.at("hold", ready_rise)
            checks.check(case, "hold at ready within 20 mV of the shaper peak", abs(held - peak) <= HELD_LIMIT,
                         f"{(held - peak) * 1e3:.2f} mV")
            later = min(ready_rise + 0.5e-6, ack_rise if ack_rise is not None else trace.time[-1])
            checks.check(case, "hold settled at ready", abs(trace.at("hold", later) - held) <= SETTLED_LIMIT,
                         f"moved {(trace.at('hold', later) - held) * 1e3:.2f} mV by {later * 1e6:.3f} us")

        if ack_rise is None:
            outputs_are(trace, checks, case, "ready with no ack", ready_rise + SETTLE, trace.time[-1], ready=True, bleed_en=False, hold_reset=False)
            return
        outputs_are(trace, checks, case, "ready", ready_rise + SETTLE, ack_rise, ready=True, bleed_en=False, hold_reset=False)
        ready_fall = first(trace.falls("ready", ready_rise), "ready fall")
        checks.check(case, "ready held until ack", ready_fall > ack_rise, f"fell {(ready_fall - ack_rise) * 1e6:.3f} us after ack")
        checks.check(case, "ready clears within 1 us of ack", ready_fall - ack_rise <= CLEAR_WITHIN,
                     f"{(ready_fall - ack_rise) * 1e6:.3f} us")

        # re-arm once ack and disc have both been low for four cycles
        rearm = first(trace.rises("bleed_en", ready_fall), "re-arm after ready fell")
        outputs_are(trace, checks, case, "clear", ready_fall + SETTLE, rearm - SETTLE, ready=False, bleed_en=False, hold_reset=True)
        disc_falls = trace.falls("disc", hit, rearm)
        quiet_from = max(ack_fall, disc_falls[-1] if disc_falls.size else hit)
        checks.check(case, "re-arm after ack and disc are low", rearm > quiet_from and trace.steady("disc", rearm - 3 * PERIOD, rearm, False)
                     and trace.steady("ack", rearm - 3 * PERIOD, rearm, False), f"re-arm {rearm * 1e6:.3f} us")
        checks.check(case, "re-arm within 1 us of ack and disc low", rearm - quiet_from <= REARM_WITHIN,
                     f"{(rearm - quiet_from) * 1e6:.3f} us")
        outputs_are(trace, checks, case, "idle after re-arm", rearm + SETTLE, rearm + 3 * PERIOD, ready=False, bleed_en=True, hold_reset=False,
                    pileup=False)

        # pileup
        flags = trace.rises("pileup", hit, rearm)
        if pileup:
            checks.check(case, "pileup rises before ready falls", flags.size == 1 and flags[0] < ready_fall, f"{flags.size} rises")
            cleared = trace.falls("pileup", hit, rearm + PERIOD)
            checks.check(case, "pileup clears at re-arm", cleared.size == 1 and abs(cleared[0] - rearm) < PERIOD, f"{cleared.size} falls")
        else:
            checks.check(case, "pileup stays low", flags.size == 0 and not trace.high("pileup", hit), f"{flags.size} rises")
    except MeasureError as error:
        checks.check(case, "read cycle", False, str(error))


def reset_pulse(trace, checks, case, fall, rise, state):
    """rst_n low for a while: outputs at their reset values at once and while it is low."""
    before = {"reset": (False, False, True), "idle": (False, True, False), "wait": (False, False, False),
              "ready": (True, False, False), "clear": (False, False, True)}[state]
    outputs_are(trace, checks, case, f"{state} before the reset", fall - 2 * PERIOD, fall, *before)
    outputs_are(trace, checks, case, "reset", fall + SETTLE, rise, ready=False, bleed_en=False, hold_reset=True, pileup=False)


def no_ready(trace, checks, case, start, end, why):
    checks.check(case, f"no ready {why}", trace.rises("ready", start, end).size == 0 and not trace.high("ready", start),
                 f"{start * 1e6:.3f} to {end * 1e6:.3f} us")


def pileup_case(trace, checks, case, second, state):
    """A second hit whose disc edge comes in wait or ready sets pileup within a few cycles."""
    try:
        rise = first(trace.rises("disc", second), "disc rise of the second hit")
        expected = {"wait": (False, False, False), "ready": (True, False, False)}[state]
        checks.check(case, f"second disc edge in {state}", trace.falls("disc", second - 3e-6, rise).size > 0, "disc did not fall between")
        outputs_are(trace, checks, case, f"{state} at the second edge", rise - PERIOD, rise, *expected)
        flag = first(trace.rises("pileup", second), "pileup rise")
        checks.check(case, "pileup within 4 cycles of the second edge", flag - rise <= FLAG_WITHIN, f"{(flag - rise) * 1e6:.3f} us")
    except MeasureError as error:
        checks.check(case, "second hit", False, str(error))


CASES = [
    Case("small", 10e-6, [(3e-6, 0.75)], [(7e-6, 8e-6)]),
    Case("large", 12e-6, [(3e-6, 16)], [(7e-6, 8e-6)]),
    Case("ack_early", 12e-6, [(3e-6, 4)], [(3.5e-6, 7e-6), (8.5e-6, 9.5e-6)]),
    Case("ack_late", 20e-6, [(3e-6, 4)], [(15e-6, 16e-6)]),
    Case("ack_held", 24e-6, [(3e-6, 4), (9e-6, 16), (17e-6, 4)], [(7e-6, 13e-6), (21e-6, 22e-6)]),
    Case("ack_one_cycle", 10e-6, [(3e-6, 4)], [(7e-6, 7e-6 + PERIOD)]),
    Case("no_ack", 14e-6, [(3e-6, 4)]),
    Case("pileup_wait", 12e-6, [(3e-6, 0.75), (None, 4)], [(8e-6, 9e-6)]),
    Case("pileup_ready", 14e-6, [(3e-6, 4), (7e-6, 4)], [(10e-6, 11e-6)]),
    Case("pileup_double", 14e-6, [(3e-6, 8), (5e-6, 8)], [(10e-6, 11e-6)]),
    Case("reset_in_reset", 10e-6, [(4e-6, 4)], [(8e-6, 9e-6)], [(1.2e-6, 1.3e-6)]),
    Case("reset_in_idle", 10e-6, [(4e-6, 4)], [(8e-6, 9e-6)], [(2.5e-6, 2.7e-6)]),
    Case("reset_in_wait", 16e-6, [(3e-6, 16), (10e-6, 4)], [(14e-6, 15e-6)], [(3.8e-6, 4e-6)]),
    Case("reset_in_ready", 16e-6, [(3e-6, 16), (10e-6, 4)], [(14e-6, 15e-6)], [(5.5e-6, 5.7e-6)]),
    Case("reset_in_clear", 16e-6, [(3e-6, 16), (10e-6, 4)], [(5.2e-6, 5.6e-6), (14e-6, 15e-6)], [(5.8e-6, 6e-6)]),
    Case("hit_in_reset", 16e-6, [(3e-6, 16), (10e-6, 4)], [(14e-6, 15e-6)], release=4e-6),
]


def judge(case, trace, checks):
    name, hits, acks = case.name, [time for time, _ in case.hits], case.acks
    if name in ("small", "large", "ack_late", "ack_one_cycle"):
        read_cycle(trace, checks, name, hits[0], *acks[0])
        if name == "ack_late":
            ready_rise = trace.rises("ready", hits[0])
            if checks.check(name, "ready rose", ready_rise.size > 0):
                droop = trace.at("hold", acks[0][0]) - trace.at("hold", ready_rise[0])
                checks.check(name, "hold kept until the late ack", abs(droop) <= DROOP_LIMIT, f"{droop * 1e3:.2f} mV")
    elif name == "ack_early":
        no_ready(trace, checks, name, hits[0], acks[0][1], "while an early ack is high")
        read_cycle(trace, checks, name, hits[0], *acks[1], ready_after=acks[0][1])
    elif name == "ack_held":
        read_cycle(trace, checks, name, hits[0], *acks[0])
        no_ready(trace, checks, name, hits[1], hits[2], "for a hit while ack is held high")
        read_cycle(trace, checks, name, hits[2], *acks[1])
    elif name == "no_ack":
        read_cycle(trace, checks, name, hits[0], None, None)
    elif name in ("pileup_wait", "pileup_ready"):
        # a hit in wait spoils the held value, which pileup reports
        pileup_case(trace, checks, name, hits[1], name.split("_")[1])
        read_cycle(trace, checks, name, hits[0], *acks[0], pileup=True, check_hold=name == "pileup_ready")
    elif name == "pileup_double":
        read_cycle(trace, checks, name, hits[0], *acks[0], pileup=True)
    elif name.startswith("reset_in_"):
        state = name.removeprefix("reset_in_")
        fall, rise = case.resets[0]
        reset_pulse(trace, checks, name, fall, rise, state)
        if len(hits) > 1:
            no_ready(trace, checks, name, rise, hits[1], "between the reset and the next hit")
        read_cycle(trace, checks, name, hits[-1], *acks[-1])
    elif name == "hit_in_reset":
        no_ready(trace, checks, name, hits[0], hits[1], "for a hit in the reset state")
        outputs_are(trace, checks, name, "reset during the hit", hits[0], case.release, ready=False, bleed_en=False, hold_reset=True, pileup=False)
        try:
            rearm = first(trace.rises("bleed_en", case.release), "re-arm after the reset")
            disc_fall = first(trace.falls("disc", hits[0]), "disc fall of the hit in reset")
            checks.check(name, "re-arm after disc falls", rearm > disc_fall, f"{(rearm - disc_fall) * 1e6:.3f} us")
            checks.check(name, "re-arm within 1 us of disc falling", rearm - disc_fall <= REARM_WITHIN, f"{(rearm - disc_fall) * 1e6:.3f} us")
        except MeasureError as error:
            checks.check(name, "re-arm", False, str(error))
        read_cycle(trace, checks, name, hits[1], *acks[0])
    else:
        raise BenchError(f"no checks for case {name}")


def place_in_wait(case, small):
    """The second hit of pileup_wait, midway between the end of a 0.75 fC disc pulse and its ready, as the small case ran."""
    hit = case.hits[0][0]
    try:
        disc_fall = first(small.falls("disc", hit), "disc fall in the small case")
        ready_rise = first(small.rises("ready", hit), "ready in the small case")
    except MeasureError as error:
        raise BenchError(f"pileup_wait cannot be placed: {error}") from None
    second = round(0.5 * (disc_fall + ready_rise) / 10e-9) * 10e-9
    case.hits[1] = (second, case.hits[1][1])


def simulate(case, folder, vdd, parameters, program, delay):
    path = folder / f"{case.name}.sp"
    path.write_text(deck(case, vdd, parameters, program, OSDI.resolve(), delay))
    with open(folder / f"{case.name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{case.name}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        raise BenchError(f"ngspice failed on case {case.name}; see {folder / case.name}.log")
    try:
        trace = Trace(read(folder / f"{case.name}.txt"), vdd)
    except MeasureError as error:
        raise BenchError(f"case {case.name}: {error}") from None
    if trace.time[-1] < case.stop - 1e-9:
        raise BenchError(f"case {case.name} stopped at {trace.time[-1]:.4g} s of {case.stop:.4g} s")
    return trace


def main():
    checks = Checks()
    try:
        for name in ("PDK_ROOT", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                raise BenchError(f"{name} is not set")
        for built in (OSDI, LOGIC):
            if not built.is_file():
                raise BenchError(f"{built}: no such file; run make all")
        try:
            parameters, here = extract.from_environment()
        except MeasureError as error:
            raise BenchError(f"extraction: {error}") from None
        vdd = parameters["vdd"]


        folder = here / "cases"
        folder.mkdir(parents=True, exist_ok=True)
        program = LOGIC.resolve()
        delay = timer_delay(folder, vdd)
        traces = {}
        for case in CASES:
            if case.name == "pileup_wait":
                place_in_wait(case, traces["small"])
            traces[case.name] = simulate(case, folder, vdd, parameters, program, delay)
            judge(case, traces[case.name], checks)
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    (folder / "failures.txt").write_text("".join(f"{line}\n" for line in checks.failed))
    for line in checks.failed:
        print(f"failed: {line}", file=sys.stderr)
    print(f"timer_delay_us = {delay * 1e6:.4g}")
    print(f"checks = {checks.made}")
    print(f"failures = {len(checks.failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
