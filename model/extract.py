"""Parameters of the channel model, fitted to block simulations at one corner."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares
from scipy.signal import bilinear, lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.table import MeasureError, column  # noqa: E402
from model import spice  # noqa: E402
from model.benches import BLEED_OFF, RESET_FROM, RESET_TO  # noqa: E402

VBL = 0.65
VTH = 0.67
HOLD_LOAD = 10e-12
STEP = 1e-9

# fit pulses: charges away from the five that the model bench compares
FRONT_CHARGES = (1e-15, 3e-15, 6e-15, 12e-15)
FRONT_PERIOD = 10e-6
FRONT_FIRST = 2e-6

# peak detector drive: shaper-shaped pulses, 8 us apart as in the peak bench
PEAK_AMPLITUDES = (0.03, 0.06, 0.12, 0.25, 0.5, 0.75)
PEAK_PERIOD = 8e-6
PEAK_FIRST = 3e-6
READ_DELAY = 1.4e-6
TEST_CURRENT = 20e-9


def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time


def _fitted(result, what, limit):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"the {what} fit did not converge")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    if rms > limit:
        raise MeasureError(f"the {what} fit leaves {rms:.3g} rms, more than {limit:.3g}")
    return rms


# charge amplifier

def csa_states(parameters, time, hits, charges):
    """Output drop, slow charge and mirror gate of the charge amplifier at the given times."""
    gain, share, tau_slow = parameters["csa_gain"], parameters["csa_slow_share"], parameters["csa_tau_slow"]
    tau_reset, slope, tau_mirror = parameters["csa_tau_reset"], parameters["csa_reset_slope"], parameters["csa_tau_mirror"]
    rate = slope / tau_reset

    def derivative(_, state):
        drop, slow, mirror = state
        return [slow / tau_slow - rate * np.expm1(mirror / slope), -slow / tau_slow, (drop - mirror) / tau_mirror]

    states = np.zeros((3, len(time)))
    state = np.zeros(3)
    start = min(time[0], hits[0])
    for index, end in enumerate([*hits, time[-1] + STEP]):
        inside = (time >= start) & (time < end)
        if end > start:
            solution = solve_ivp(derivative, (start, end), state, t_eval=np.r_[time[inside], end],
                                 method="LSODA", rtol=1e-8, atol=1e-12)
            if not solution.success:
                raise MeasureError("the charge amplifier model did not integrate")
            states[:, inside] = solution.y[:, :-1]
            state = solution.y[:, -1].copy()
        if index < len(hits):
            state[0] += gain * charges[index] * (1 - share)
            state[1] += gain * charges[index] * share
        start = end
    return states


def fit_csa(time, output, hits, charges, skip=0.3e-6, span=9.9e-6):
    """Charge gain, slow share, reset and mirror of the charge amplifier, from its output after hits."""
    time = _check_time(time)
    output = np.asarray(output, dtype=float)
    before = time < hits[0]
    if np.count_nonzero(before) < 3:
        raise MeasureError("no rest level before the first hit")
    drop = output[before].mean() - output
    if drop[(time > hits[-1]) & (time < hits[-1] + 1e-6)].max() <= 0:
        raise MeasureError("the charge amplifier output does not step down")
    window = np.zeros_like(time, dtype=bool)
    for hit in hits:
        window |= (time > hit + skip) & (time < hit + span)
    names = ("csa_gain", "csa_tau_reset", "csa_reset_slope", "csa_slow_share", "csa_tau_slow", "csa_tau_mirror")
    scale = np.array([1e12, 1e-6, 1.0, 1.0, 1e-6, 1e-6])

    def residual(values):
        parameters = dict(zip(names, values * scale))
        return (csa_states(parameters, time[window], hits, charges)[0] - drop[window]) * 1e3

    size = drop[window].max()
    result = least_squares(residual, [6, 6, 0.05, 0.5, 0.4, 0.3], bounds=([0.5, 0.2, 0.005, 0, 0.02, 0.01], [100, 200, 2, 0.95, 5, 5]),
                           x_scale=[1, 1, 0.01, 0.1, 0.1, 0.1])
    _fitted(result, "charge amplifier", 0.03 * size * 1e3)
    return dict(zip(names, result.x * scale))


# shaper

def _section(signal, tau):
    ratio = STEP / (2 * tau)
    return lfilter([ratio / (1 + ratio)] * 2, [1, -(1 - ratio) / (1 + ratio)], signal)


def _biquad(signal, tau, quality):
    numerator, denominator = bilinear([1.0], [tau**2, tau / quality, 1.0], fs=1 / STEP)
    return lfilter(numerator, denominator, signal)


def shaper_pulse(parameters, grid, hits, charges, states=None):
    """Shaper output above its rest level on a uniform grid of STEP, for charge impulses at the hits."""
    drop, slow, mirror = csa_states(parameters, grid, hits, charges) if states is None else states
    rate = parameters["csa_reset_slope"] / parameters["csa_tau_reset"] * np.expm1(mirror / parameters["csa_reset_slope"])
    smooth = slow / parameters["csa_tau_slow"] + parameters["shaper_pz_residue"] * rate
    gain, tau = parameters["shaper_gain"], parameters["shaper_tau_diff"]
    differentiated = gain * tau * _section(smooth, tau)
    for hit, charge in zip(hits, charges):
        after = grid >= hit
        differentiated[after] += gain * parameters["csa_gain"] * (1 - parameters["csa_slow_share"]) * charge * np.exp(-(grid[after] - hit) / tau)
    first = _biquad(differentiated, parameters["shaper_tau_first"], parameters["shaper_q_first"])
    second = _biquad(first, parameters["shaper_tau_second"], parameters["shaper_q_second"])
    compression = parameters["shaper_compression"]
    return compression * np.tanh(second / compression)


SHAPER_NAMES = ("shaper_gain", "shaper_tau_diff", "shaper_pz_residue", "shaper_compression",
                "shaper_tau_first", "shaper_q_first", "shaper_tau_second", "shaper_q_second")


def fit_shaper(time, output, hits, charges, csa, span=9.9e-6):
    """Gain, time constants, pole-zero residue and compression of the shaper, and its rest level."""
    time = _check_time(time)
    output = np.asarray(output, dtype=float)
    before = time < hits[0]
    if np.count_nonzero(before) < 3:
        raise MeasureError("no rest level before the first hit")
    rest = output[before].mean()
    window = np.zeros_like(time, dtype=bool)
    for hit in hits:
        window |= (time > hit - 0.2e-6) & (time < hit + span)
    peaks = [output[(time > hit) & (time < hit + 5e-6)].max() - rest for hit in hits]
    if min(peaks) <= 0 or max(peaks) < 2 * abs(min(output[window] - rest)):
        raise MeasureError("the shaper output does not pulse upward")
    grid = np.arange(0, time[-1] + STEP, STEP)
    states = csa_states(csa, grid, hits, charges)
    scale = np.array([1.0, 1e-6, 1.0, 1.0, 1e-6, 1.0, 1e-6, 1.0, 1.0])

    def pulse(values):
        parameters = dict(csa, **dict(zip(SHAPER_NAMES, values[:-1] * scale[:-1])))
        return values[-1] + shaper_pulse(parameters, grid, hits, charges, states)

    # each hit weighs the same relative to its own height, so the small hits are fitted as well as the large
    weight = np.ones_like(time)
    for hit, height in zip(hits, peaks):
        weight[(time > hit - 0.2e-6) & (time < hit + span)] = max(peaks) / height
    weight = weight[window] / np.sqrt(np.mean(weight[window] ** 2))

    def residual(values):
        return (np.interp(time[window], grid, pulse(values)) - output[window]) * weight * 1e3

    unit = peaks[0] / (csa["csa_gain"] * charges[0])
    start = [unit / 0.27, 0.45, 0.0, 10 * max(peaks), 0.12, 1.2, 0.36, 0.8, rest]
    result = least_squares(residual, start,
                           bounds=([0.1, 0.02, -0.95, 0.05, 0.01, 0.3, 0.01, 0.3, rest - 0.2],
                                   [1e4, 5, 3, 100, 3, 5, 3, 5, rest + 0.2]),
                           x_scale=[1, 0.1, 0.01, 1, 0.05, 0.1, 0.05, 0.1, 1e-3])
    _fitted(result, "shaper", 0.02 * max(peaks) * 1e3)
    fitted = dict(zip(SHAPER_NAMES, result.x[:-1] * scale[:-1]))
    fitted["shaper_rest_fit"] = result.x[-1]
    return fitted


def unit_pulse(parameters, length=6e-6):
    """Shaper pulse of unit height from one hit, on a grid of STEP starting at the hit."""
    grid = np.arange(0, length, STEP)
    pulse = shaper_pulse(dict(parameters, shaper_compression=100.0), grid, [0.0], [1e-15])
    if pulse.max() <= 0:
        raise MeasureError("the fitted shaper gives no pulse")
    return grid, pulse / pulse.max()


# baseline holder

def fit_holder(difference, current):
    """Transconductance, clip current and input offset of the holder from its output current
    against sense less ref; current is taken as flowing into corr."""
    difference = np.asarray(difference, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(difference) < 10 or np.any(np.diff(difference) <= 0):
        raise MeasureError("the holder sweep does not increase")
    if not (current[0] > 0 > current[-1]):
        raise MeasureError("the holder does not sink current when sense is above ref")
    size = np.abs(current).max()

    def residual(values):
        gm, clip, offset = values
        return (-clip * np.tanh(gm * (difference - offset) / clip) - current) / size

    slope = -np.gradient(current, difference)[np.argmin(np.abs(current))]
    result = least_squares(residual, [slope, size, 0.0], bounds=([slope / 20, size / 5, -0.1], [slope * 20, size * 5, 0.1]),
                           x_scale=[slope, size, 1e-3])
    _fitted(result, "holder", 0.05)
    return dict(zip(("gm", "clip", "offset"), result.x))


# peak detector and hold buffer

def peak_run(parameters, drive, top, slope, reference, step=2e-9):
    """Hold voltage of the peak detector model for each row of drive, from a start that matches
    the measured hold and its slope; bleed off, reset low."""
    offset, gain, gm, tau = (parameters[name] for name in ("peak_offset", "peak_gain", "peak_gm", "peak_tau"))
    most, width, capacitance = parameters["peak_current_max"], parameters["peak_width"], parameters["hold_cap"]
    current = np.clip(capacitance * slope, 1e-13, 0.99 * most)
    raw = most * np.arctanh(current / most)
    compared = width * np.log(np.expm1(np.maximum(raw / (gm * width), 1e-300)))
    held = top.copy()
    out = np.empty_like(drive)
    target = reference + gain * (drive - reference) - offset
    for index in range(drive.shape[1]):
        out[:, index] = held
        charging = most * np.tanh(gm * width * np.logaddexp(0, compared / width) / most)
        compared = compared + step * ((target[:, index] - held) - compared) / tau
        held = held + step * charging / capacitance
    return out


def peak_windows(time, drive, top, level, step=2e-9):
    """Drive and hold top from the last fifth of each pulse's rise to its read, the top's slope at
    the start, which samples belong to each window, and the read times."""
    starts, ends, slopes = [], [], []
    for number in range(len(PEAK_AMPLITUDES)):
        hit = PEAK_FIRST + number * PEAK_PERIOD
        inside = (time > hit) & (time < hit + 4e-6)
        high = drive[inside].max()
        if high < level + 0.02:
            raise MeasureError("a peak detector drive pulse is missing")
        rise = time[inside][np.argmax(drive[inside] > level + 0.8 * (high - level))] - 0.1e-6
        cross = time[inside][np.argmax(drive[inside] > VTH)] if high > VTH else time[inside][np.argmax(drive[inside])]
        starts.append(rise)
        ends.append(cross + READ_DELAY)
        slopes.append((np.interp(rise + 10e-9, time, top) - np.interp(rise, time, top)) / 10e-9)
    grid = np.arange(0, max(end - start for start, end in zip(starts, ends)) + 2 * step, step)
    drives = np.array([np.interp(start + grid, time, drive) for start in starts])
    tops = np.array([np.interp(start + grid, time, top) for start in starts])
    valid = np.array([grid <= end - start for start, end in zip(starts, ends)])
    return drives, tops, np.array(slopes), valid, np.array(ends)


PEAK_NAMES = ("peak_offset", "peak_gain", "peak_gm", "peak_tau", "peak_current_max", "peak_width")


def fit_peak(drive, top, slope, valid, reference, fixed, step=2e-9):
    """Offset, tracking gain, gm, lag, current limit and softplus width of the peak detector, from
    its hold voltage over windows from the last rise of each pulse to its read, the held value at
    the read weighted most."""
    drive, top, valid = np.asarray(drive), np.asarray(top), np.asarray(valid, dtype=bool)
    if drive.shape != top.shape or drive.shape != valid.shape or drive.shape[0] < 2:
        raise MeasureError("the peak windows do not match")
    last = valid.sum(axis=1) - 1
    rows = np.arange(len(last))
    peaks = drive.max(axis=1) - reference
    if np.any(peaks <= 0):
        raise MeasureError("a peak detector drive pulse is below its reference")
    slope_error, offset = np.polyfit(peaks, reference + peaks - top[rows, last], 1)
    scale = np.array([1e-3, 1.0, 1e-6, 1e-9, 1e-6, 1e-3])

    def residual(values):
        parameters = dict(fixed, **dict(zip(PEAK_NAMES, values * scale)))
        model = peak_run(parameters, drive, top[:, 0], slope, reference, step)
        held = (model[rows, last] - top[rows, last]) * 1e3
        return np.r_[((model - top) * 1e3)[valid], 10 * held]

    # The lag and the softplus width trade against each other near their lower bounds, where the
    # default tolerances ran the fit to its evaluation limit at ss_cold with 0.1% left to gain.
    result = least_squares(residual, [offset * 1e3, 1 - slope_error, 300, 20, 3, 1],
                           bounds=([-30, 0.8, 1, 10, 0.2, 0.05], [30, 1.2, 3000, 2000, 30, 20]),
                           x_scale=[1, 0.01, 50, 10, 1, 0.5], ftol=1e-6, xtol=1e-6)
    _fitted(result, "peak detector", 10.0)
    fitted = dict(zip(PEAK_NAMES, result.x * scale))

    # offset and gain again on the held values alone, with the loop's dynamics as fitted
    # the small pulses weigh most, because the comparison allows them 2 mV and the large ones 3 %
    allowed = np.maximum(0.03 * peaks, 2e-3) * 1e3

    def held_residual(values):
        parameters = dict(fixed, **dict(fitted, peak_offset=values[0] * 1e-3, peak_gain=values[1]))
        model = peak_run(parameters, drive, top[:, 0], slope, reference, step)
        return (model[rows, last] - top[rows, last]) * 1e3 / allowed

    result = least_squares(held_residual, [fitted["peak_offset"] * 1e3, fitted["peak_gain"]], bounds=([-30, 0.8], [30, 1.2]),
                           x_scale=[1, 0.01])
    _fitted(result, "peak detector held value", 1.0)
    fitted["peak_offset"], fitted["peak_gain"] = result.x[0] * 1e-3, result.x[1]
    return fitted


def buffer_run(parameters, source, start, load=HOLD_LOAD, step=STEP):
    tau, slew, offset, resistance = (parameters[name] for name in ("buffer_tau", "buffer_slew", "buffer_offset", "buffer_resistance"))
    node = start.copy()
    pin = start.copy()
    out = np.empty_like(source)
    for index in range(source.shape[1]):
        out[:, index] = pin
        node = node + step * slew * np.tanh((source[:, index] + offset - node) / (slew * tau))
        pin = pin + step * (node - pin) / (resistance * load)
    return out


def fit_buffer(source, pin, fixed):
    """Bandwidth and slew of the hold buffer, from its pin against its input over fast edges."""
    source, pin = np.asarray(source), np.asarray(pin)
    if source.shape != pin.shape:
        raise MeasureError("the buffer windows do not match")

    def residual(values):
        parameters = dict(fixed, buffer_tau=values[0] * 1e-9, buffer_slew=values[1] * 1e6)
        return ((buffer_run(parameters, source, pin[:, 0]) - pin) * 1e3).ravel()

    result = least_squares(residual, [30, 2], bounds=([1, 0.05], [2000, 100]), x_scale=[10, 0.5])
    _fitted(result, "hold buffer", 20.0)
    return {"buffer_tau": result.x[0] * 1e-9, "buffer_slew": result.x[1] * 1e6}


# discriminator

def fit_discriminator_lag(overdrives, delays, rest, offset):
    """First-order lag of the discriminator from its delays after steps from rest (below vth) to
    vth plus each overdrive; a step whose lagged input never crosses the offset is left out."""
    overdrives, delays = np.asarray(overdrives, dtype=float), np.asarray(delays, dtype=float)
    use = overdrives > offset + 1e-3
    if np.count_nonzero(use) < 2 or np.any(delays[use] <= 0):
        raise MeasureError("too few discriminator delays")
    logs = np.log((overdrives[use] - rest) / (overdrives[use] - offset))
    return float(np.sum(logs * delays[use]) / np.sum(logs**2))


# decks

def _front_body(corr):
    return spice.SUPPLIES + f"""
vvth vth 0 {VTH}
vdet vdet 0 {{vdd}}
ddet in vdet detector
.model detector d(is=1n cjo=5p m=0 n=1 xti=0 eg=0.0001 bv=100)
rinj inj_source inj 50
cinj inj in 50f
xcsa vdd 0 in csa_out ib_csa csa
xshaper vdd 0 csa_out sh_out corr ib_shaper shaper
vcorr corr 0 {corr:.9g}
xbaseline vdd 0 sh_out vbl corr_load fast ib_baseline baseline
vcorr_load corr_load 0 {corr:.9g}
vfast fast 0 0
xdisc vdd 0 sh_out vth disc ib_disc discriminator
cdisc disc 0 5f
cw_csa_out csa_out 0 15f
cw_sh_out sh_out 0 40f
vbleed bleed_en 0 0
vreset hold_reset 0 {{vdd}}
xpeak vdd 0 sh_out hold_int vbl bleed_en hold_reset ib_peak peak_core
xbuffer vdd 0 hold_int hold ib_buffer hold_buffer
cw_hold_int hold_int 0 10f
chold hold 0 10p
"""


def front_level(folder, header, netlist, level, guess=0.8, tries=4):
    """corr at which sh_out rests at level, by Newton steps on the operating point and its transfer,
    and the slope of sh_out against corr there. A dc sweep needs gmin stepping at every point."""
    body = _FRONT_REST
    corr = guess
    for number in range(tries):
        name = f"front_dc{number}"
        spice.run(folder, name, spice.deck("front operating point", body + f"vcorr corr 0 {corr:.9g}\n", """
op
let level = v(sh_out)
echo "rest = $&level"
tf v(sh_out) vcorr
let slope = transfer_function
echo "slope = $&slope"
""", header, netlist))
        rest, slope = spice.printed(folder, name, "rest", "slope")
        if not 0.05 < slope < 20:
            raise MeasureError(f"sh_out moves {slope:.3g} V for a volt of corr")
        if abs(rest - level) < 2e-5:
            return corr, slope
        corr += (level - rest) / slope
    raise MeasureError(f"sh_out does not settle at {level:.4g} V by corr")


_FRONT_REST = spice.SUPPLIES + """
vdet vdet 0 {vdd}
ddet in vdet detector
.model detector d(is=1n cjo=5p m=0 n=1 xti=0 eg=0.0001 bv=100)
cinj in 0 50f
xcsa vdd 0 in csa_out ib_csa csa
xshaper vdd 0 csa_out sh_out corr ib_shaper shaper
"""


def front_pulses(folder, header, netlist, corr_rest):
    """Hits of FRONT_CHARGES into the detector node with corr held."""
    points = [(0, 0)]
    total = 0.0
    hits = []
    for number, charge in enumerate(FRONT_CHARGES):
        start = FRONT_FIRST + number * FRONT_PERIOD
        points += [(start, total), (start + 2e-9, total + charge / 50e-15)]
        total += charge / 50e-15
        hits.append(start + 1e-9)
    body = _front_body(corr_rest) + f"vinj inj_source 0 pwl({spice.pwl(points)})\n"
    stop = FRONT_FIRST + len(FRONT_CHARGES) * FRONT_PERIOD
    (table,) = spice.run(folder, "front", spice.deck("front pulses", body, f"""
tran 5n {stop:.9g} 0 10n
wrdata front.txt v(csa_out) v(sh_out)
""", header, netlist), ["front.txt"])
    return table, np.array(hits), np.array(FRONT_CHARGES)


def holder(folder, header, netlist, corr, vdd):
    body = spice.SUPPLIES + f"""
vsense sense vbl 0
xbaseline vdd 0 sense vbl corr fast ib_baseline baseline
vcorr corr 0 dc {corr:.9g} ac 1
vfast fast 0 0
"""
    slow, fast, admittance = spice.run(folder, "holder", spice.deck("baseline holder", body, """
dc vsense -0.4 0.7 0.01
wrdata holder_slow.txt i(vcorr)
alter vfast dc={vdd:.6g}
dc vsense -0.4 0.7 0.01
wrdata holder_fast.txt i(vcorr)
alter vfast dc=0
ac lin 1 1k 1k
wrdata holder_ac.txt i(vcorr)
""".replace("{vdd:.6g}", f"{vdd:.6g}"), header, netlist), ["holder_slow.txt", "holder_fast.txt", "holder_ac.txt"])
    normal = fit_holder(column(slow, "v-sweep"), column(slow, "i(vcorr)"))
    boosted = fit_holder(column(fast, "v-sweep"), column(fast, "i(vcorr)"))
    capacitance = abs(np.imag(column(admittance, "i(vcorr)")[0])) / (2 * np.pi * column(admittance, "frequency")[0].real)
    return {"holder_gm": normal["gm"], "holder_clip": normal["clip"], "holder_offset": normal["offset"],
            "holder_gm_fast": boosted["gm"], "holder_clip_fast": boosted["clip"], "holder_cap": capacitance}


def _peak_stimulus(shape_time, shape, rest, vdd):
    drive = [(0, rest)]
    bleed = [(0, vdd)]
    reset = [(0, vdd), (1e-6, vdd), (1e-6 + 2e-9, 0)]
    current = [(0, 0)]
    pick = slice(None, None, 10)
    for number, amplitude in enumerate(PEAK_AMPLITUDES):
        start = PEAK_FIRST + number * PEAK_PERIOD
        drive += [(start + time, rest + amplitude * value) for time, value in zip(shape_time[pick], shape[pick])]
        drive.append((start + shape_time[-1] + 10e-9, rest))
        bleed += [(start + BLEED_OFF, vdd), (start + BLEED_OFF + 2e-9, 0), (start + RESET_TO, 0), (start + RESET_TO + 2e-9, vdd)]
        reset += [(start + RESET_FROM, 0), (start + RESET_FROM + 2e-9, vdd), (start + RESET_TO, vdd), (start + RESET_TO + 2e-9, 0)]
    # known current out of the hold node, during the hold of the second pulse
    test = PEAK_FIRST + PEAK_PERIOD + 3.5e-6
    current += [(test, 0), (test + 2e-9, TEST_CURRENT), (test + 1e-6, TEST_CURRENT), (test + 1e-6 + 2e-9, 0)]
    # the bleed on again after the last read, with the hit over
    last = PEAK_FIRST + (len(PEAK_AMPLITUDES) - 1) * PEAK_PERIOD
    bleed = [point for point in bleed if point[0] < last + RESET_TO - 1e-9]
    bleed += [(last + 3.5e-6, 0), (last + 3.5e-6 + 2e-9, vdd)]
    reset = [point for point in reset if point[0] < last + RESET_FROM - 1e-9]
    return (f"vin in 0 pwl({spice.pwl(drive)})\n"
            f"vbleed bleed_en 0 pwl({spice.pwl(bleed)})\n"
            f"vreset hold_reset 0 pwl({spice.pwl(reset)})\n"
            f"itest hold_int 0 pwl({spice.pwl(current)})\n"), test, last + 3.5e-6


def peak(folder, header, netlist, shape_time, shape, rest, vdd):
    stimulus, test, bleed_from = _peak_stimulus(shape_time, shape, rest, vdd)
    body = spice.SUPPLIES + stimulus + """
xpeak vdd 0 in hold_int vbl bleed_en hold_reset ib_peak peak_core
xbuffer vdd 0 hold_int hold ib_buffer hold_buffer
cw_hold_int hold_int 0 10f
chold hold 0 10p
"""
    stop = PEAK_FIRST + len(PEAK_AMPLITUDES) * PEAK_PERIOD
    (table,) = spice.run(folder, "peak", spice.deck("peak detector and hold buffer", body, f"""
tran 2n {stop:.9g} 0 5n
wrdata peak.txt v(in) v(hold_int) v(hold)
""", header, netlist), ["peak.txt"])

    body = spice.SUPPLIES + """
vin in 0 0.9
xbuffer vdd 0 in hold ib_buffer hold_buffer
iload hold 0 0
"""
    spice.run(folder, "buffer", spice.deck("hold buffer output resistance", body, """
op
let level = v(hold)
echo "unloaded = $&level"
alter iload dc=1e-6
op
let level = v(hold)
echo "loaded = $&level"
""", header, netlist))
    unloaded, loaded = spice.printed(folder, "buffer", "unloaded", "loaded")
    resistance = (unloaded - loaded) / 1e-6
    return table, test, bleed_from, resistance


def discriminator(folder, header, netlist, vdd):
    overdrives = np.array([3e-3, 5e-3, 10e-3, 30e-3, 100e-3])
    points = [(0, VBL)]
    starts = []
    for number, overdrive in enumerate(overdrives):
        start = 1e-6 + number * 2e-6
        points += [(start, VBL), (start + 2e-9, VTH + overdrive), (start + 1e-6, VTH + overdrive), (start + 1e-6 + 2e-9, VBL)]
        starts.append(start + 1e-9)
    body = spice.SUPPLIES + f"""
vvth vth 0 {VTH}
vin in 0 dc {VTH} pwl({spice.pwl(points)})
xdisc vdd 0 in vth disc ib_disc discriminator
cdisc disc 0 5f
"""
    stop = 1e-6 + len(overdrives) * 2e-6
    sweep, steps = spice.run(folder, "discriminator", spice.deck("discriminator", body, f"""
dc vin {VTH - 0.01:.6g} {VTH + 0.01:.6g} 0.00005
wrdata disc_dc.txt v(disc)
tran 1n {stop:.9g} 0 2n
wrdata disc_tran.txt v(disc)
""", header, netlist), ["disc_dc.txt", "disc_tran.txt"])
    level, out = column(sweep, "v-sweep"), column(sweep, "v(disc)")
    if not (out[0] < vdd / 2 < out[-1]):
        raise MeasureError("the discriminator does not switch over its sweep")
    index = np.nonzero(np.diff(np.sign(out - vdd / 2)) > 0)[0][0]
    trip = level[index] + (vdd / 2 - out[index]) * (level[index + 1] - level[index]) / (out[index + 1] - out[index])
    slope = np.gradient(out, level)[index]
    time, value = column(steps, "time"), column(steps, "v(disc)")
    delays = []
    for start in starts:
        after = np.nonzero((time > start) & (value > vdd / 2))[0]
        if len(after) == 0:
            raise MeasureError("the discriminator missed a step")
        delays.append(time[after[0]] - start)
    offset = trip - VTH
    tau = fit_discriminator_lag(overdrives, delays, VBL - VTH, offset)
    return {"disc_offset": offset, "disc_tau": tau, "disc_width": vdd / (2 * slope)}


# extraction



def extract(folder, header, netlist, vdd):
    folder = Path(folder)
    parameters = {"vdd": vdd}

    corr, _ = front_level(folder, header, netlist, VBL)
    holding = holder(folder, header, netlist, corr, vdd)
    parameters.update(holding)
    level = VBL + holding["holder_offset"]
    parameters["corr_rest"], parameters["corr_gain"] = front_level(folder, header, netlist, level, corr)
    table, hits, charges = front_pulses(folder, header, netlist, parameters["corr_rest"])
    time = column(table, "time")
    csa = fit_csa(time, column(table, "v(csa_out)"), hits, charges)
    parameters.update(csa)
    shaping = fit_shaper(time, column(table, "v(sh_out)"), hits, charges, csa)
    parameters["shaper_rest"] = shaping.pop("shaper_rest_fit")
    parameters.update(shaping)

    shape_time, shape = unit_pulse(parameters)
    table, test, bleed_from, resistance = peak(folder, header, netlist, shape_time, shape, level, vdd)
    time, drive, top, pin = (column(table, name) for name in ("time", "v(in)", "v(hold_int)", "v(hold)"))
    parameters["buffer_resistance"] = resistance

    # hold capacitor from the test current, with the bleed off and the charging device off
    span = (time > test + 0.2e-6) & (time < test + 0.9e-6)
    quiet = (time > test - 0.8e-6) & (time < test - 0.1e-6)
    ramp = np.polyfit(time[span], top[span], 1)[0] - np.polyfit(time[quiet], top[quiet], 1)[0]
    if ramp >= 0:
        raise MeasureError("the hold node does not fall under the test current")
    parameters["hold_cap"] = TEST_CURRENT / -ramp

    # bleed from the droop after the last read, against the drift before it
    span = (time > bleed_from + 0.3e-6) & (time < bleed_from + 1.9e-6)
    droop = np.polyfit(time[span], top[span], 1)[0]
    parameters["bleed_current"] = max(-droop * parameters["hold_cap"], 0.0)

    # reset: hold top falls to ref within a few time constants
    start = PEAK_FIRST + RESET_FROM + 1e-9
    after = (time > start) & (time < start + 0.3e-6)
    excess = top[after] - level
    excess0 = np.interp(start, time, top) - level
    below = np.nonzero(excess < 0.1 * excess0)[0]
    if len(below) == 0 or excess0 <= 0:
        raise MeasureError("the hold node does not reset")
    parameters["reset_conductance"] = parameters["hold_cap"] * np.log(10) / (time[after][below[0]] - start)

    drives, tops, slopes, valid, ends = peak_windows(time, drive, top, level)
    parameters.update(fit_peak(drives, tops, slopes, valid, level, {"hold_cap": parameters["hold_cap"]}))

    # buffer offset at the read of the small pulses, then its bandwidth and slew over the reset edges
    reads = [np.interp(end, time, pin) - np.interp(end, time, top) for end in ends[:2]]
    parameters["buffer_offset"] = float(np.mean(reads))
    edges = [PEAK_FIRST + number * PEAK_PERIOD + RESET_FROM - 0.05e-6 for number in range(len(PEAK_AMPLITUDES) - 1)]
    grid = np.arange(0, 1.2e-6, STEP)
    sources = np.array([np.interp(edge + grid, time, top) for edge in edges])
    pins = np.array([np.interp(edge + grid, time, pin) for edge in edges])
    parameters.update(fit_buffer(sources, pins, {name: parameters[name] for name in ("buffer_offset", "buffer_resistance")}))

    parameters.update(discriminator(folder, header, netlist, vdd))
    return parameters


ORDER = ("vdd", "csa_gain", "csa_slow_share", "csa_tau_slow", "csa_tau_reset", "csa_reset_slope", "csa_tau_mirror",
         "shaper_gain", "shaper_tau_diff", "shaper_tau_first", "shaper_q_first", "shaper_tau_second", "shaper_q_second",
         "shaper_pz_residue", "shaper_compression", "shaper_rest", "corr_rest", "corr_gain",
         "holder_gm", "holder_clip", "holder_gm_fast", "holder_clip_fast", "holder_cap", "holder_offset",
         "peak_offset", "peak_gain", "peak_gm", "peak_width", "peak_tau", "peak_current_max", "hold_cap",
         "bleed_current", "reset_conductance", "buffer_offset", "buffer_tau", "buffer_slew", "buffer_resistance",
         "disc_offset", "disc_tau", "disc_width")


def ordered(parameters):
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    return {name: float(parameters[name]) for name in ORDER}


def from_environment(subfolder="extract"):
    header, netlist = spice.environment_paths()
    here = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    return ordered(extract(here / subfolder, header, netlist, vdd)), here


def main():
    try:
        parameters, _ = from_environment()
    except (MeasureError, KeyError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
