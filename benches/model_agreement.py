"""Held peaks of the channel model against the transistor channel at five charges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import error_ratio, held_amplitudes  # noqa: E402
from measure.table import MeasureError, column  # noqa: E402
from model import benches, extract, spice  # noqa: E402

# the peak bench's hits, 8 us apart, large before small
HITS = [(3e-6, 16e-15), (11e-6, 0.8e-15), (19e-6, 8e-15), (27e-6, 2e-15), (35e-6, 4e-15)]
STOP = 42e-6


def held(folder, name, text, prefix=""):
    (table,) = spice.run(folder, name, text, [f"{name}.txt"])
    time = column(table, "time")
    shaper, hold, threshold = (column(table, f"v({prefix}{node})") for node in ("sh_out", "hold", "vth"))
    return held_amplitudes(time, shaper, hold, threshold, [time for time, _ in HITS], extract.READ_DELAY)


def main():
    try:
        parameters, here = extract.from_environment()
        header, netlist = spice.environment_paths()
        stimulus = benches.hit_sequence(HITS, parameters["vdd"])
        analysis = f"tran 5n {STOP:.6g} 0 10n\nwrdata {{name}}.txt v(sh_out) v(hold) v(vth)"
        transistor = held(here / "channel", "channel", spice.deck(
            "nespeak channel held peaks for the model comparison", benches.transistor_body(stimulus),
            analysis.format(name="channel"), header, netlist))
        model = held(here / "model", "model", spice.deck(
            "nespeak channel model held peaks", benches.model_body(parameters, stimulus),
            analysis.format(name="model"), osdi=True))
        ratio, errors = error_ratio(model, transistor)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    benches.print_parameters(parameters)
    for (_, charge), high, low, error in zip(HITS, transistor, model, errors):
        label = f"{charge * 1e15:.2f}fc".replace(".", "p")
        print(f"transistor_{label}_mv = {high * 1e3:.4f}")
        print(f"model_{label}_mv = {low * 1e3:.4f}")
        print(f"error_{label}_mv = {error * 1e3:.4f}")
    print(f"error_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
