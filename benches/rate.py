"""Baseline shift of the channel model under random hits of 8 fC at 20k hits/s."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import baseline_shift  # noqa: E402
from measure.table import MeasureError, column  # noqa: E402
from model import benches, extract, spice  # noqa: E402

RATE = 20e3
CHARGE = 8e-15
SEED = 20
QUIET = 0.1e-3
# The holder's loop time constant is holder_cap / (holder_gm * corr_gain), 0.49 to 0.63 ms over
# the corners, so 4 ms (more than six time constants) settles the shift to well under 1 % before
# the 6 ms over which it is measured.
SETTLE = 4e-3
MEASURE = 6e-3
PULSE = 4e-9


def arrivals(rate=RATE, start=QUIET, stop=QUIET + SETTLE + MEASURE, seed=SEED):
    """Poisson arrival times from a fixed seed."""
    generator = np.random.default_rng(seed)
    times = start + np.cumsum(generator.exponential(1 / rate, int(3 * rate * (stop - start)) + 10))
    return times[times < stop - 20e-6]


def current_pwl(times, charge=CHARGE, width=PULSE):
    """A triangle of the given charge at each arrival."""
    peak = 2 * charge / width
    points = [(0, 0)]
    for time in times:
        points += [(time, 0), (time + width / 2, peak), (time + width, 0)]
    return spice.pwl(points)


def main():
    try:
        parameters, here = extract.from_environment()
        hits = arrivals()
        stop = QUIET + SETTLE + MEASURE
        stimulus = f"iin 0 in pwl({current_pwl(hits)})\nvbleed bleed_en 0 {{vdd}}\nvreset hold_reset 0 {{vdd}}\n"
        (table,) = spice.run(here / "rate", "rate", spice.deck(
            "nespeak channel model at 20k random hits/s", benches.model_body(parameters, stimulus, injection="current"),
            f"tran 10n {stop:.6g} 0 1u\nwrdata rate.txt v(sh_out)", osdi=True), ["rate.txt"])
        time, shaper = column(table, "time"), column(table, "v(sh_out)")
        quiet = (time > 0.2 * QUIET) & (time < QUIET)
        if np.count_nonzero(quiet) < 3:
            raise MeasureError("no quiet shaper level before the hits")
        level = shaper[quiet].mean()
        settled = QUIET + SETTLE
        shift = baseline_shift(time, shaper, hits, settled, level, before=1e-9)
        first = baseline_shift(time, shaper, hits[hits < settled + MEASURE / 2], settled, level, before=1e-9)
        second = baseline_shift(time, shaper, hits, settled + MEASURE / 2, level, before=1e-9)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1

    benches.print_parameters(parameters)
    loop = parameters["holder_cap"] / (parameters["holder_gm"] * parameters["corr_gain"])
    print(f"loop_time_constant_ms = {loop * 1e3:.4f}")
    print(f"hits = {len(hits)}")
    print(f"settled_hits = {np.count_nonzero(hits >= settled)}")
    print(f"baseline_change_first_half_mv = {first * 1e3:.4f}")
    print(f"baseline_change_second_half_mv = {second * 1e3:.4f}")
    print(f"baseline_change_mv = {shift * 1e3:.4f}")
    print(f"baseline_shift_mv = {abs(shift) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
