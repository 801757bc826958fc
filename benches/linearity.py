"""Best-line nonlinearity of the channel model's held peak over 0.8 to 16 fC."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import held_amplitudes, nonlinearity  # noqa: E402
from measure.table import MeasureError, column  # noqa: E402
from model import benches, extract, spice  # noqa: E402

CHARGES = np.array([0.8, 1.2, 2, 3, 4, 6, 8, 10, 12, 16]) * 1e-15
FIRST = 3e-6
PERIOD = 8e-6


def main():
    try:
        parameters, here = extract.from_environment()
        hits = [(FIRST + number * PERIOD, charge) for number, charge in enumerate(CHARGES)]
        stop = FIRST + len(CHARGES) * PERIOD
        stimulus = benches.hit_sequence(hits, parameters["vdd"])
        (table,) = spice.run(here / "linearity", "linearity", spice.deck(
            "nespeak channel model held peak against charge", benches.model_body(parameters, stimulus),
            f"tran 5n {stop:.6g} 0 10n\nwrdata linearity.txt v(sh_out) v(hold) v(vth)", osdi=True), ["linearity.txt"])
        time = column(table, "time")
        shaper, hold, threshold = (column(table, f"v({node})") for node in ("sh_out", "hold", "vth"))
        held = held_amplitudes(time, shaper, hold, threshold, [time for time, _ in hits], extract.READ_DELAY)
        figure = nonlinearity(CHARGES, held)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    benches.print_parameters(parameters)
    for charge, value in zip(CHARGES, held):
        print(f"held_{charge * 1e15:.1f}fc_mv = {value * 1e3:.4f}".replace(".", "p", 1))
    print(f"nonlinearity_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
