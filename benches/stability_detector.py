"""Phase margin of the charge amplifier's loop with the detector at 2, 5 and 10 pF, by the stability bench's injection."""

import os
import sys
from pathlib import Path

import stability
from measure.table import MeasureError

CAPACITANCES = ["2p", "5p", "10p"]
DETECTOR = "cjo=5p"


def with_detector(bench, capacitance):
    """The bench text with its detector's capacitance set to `capacitance`."""
    if bench.count(DETECTOR) != 1:
        raise MeasureError(f"the stability bench names its detector's {DETECTOR} {bench.count(DETECTOR)} times, not once")
    return bench.replace(DETECTOR, f"cjo={capacitance}")


def main():
    header, netlist, here = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    try:
        csa, = (probe for probe in stability.BREAKS if probe.figure == "csa_pm_deg")
        copy = here / "cells.spice"
        copy.write_text(stability.with_probe(netlist.read_text(), csa.cell, csa.device, csa.terminal, Path(f"spice/{csa.cell}.spice").read_text()))
        margins = []
        for capacitance in CAPACITANCES:
            folder = here / f"csa_{capacitance}"
            text = stability.deck(header, copy, with_detector(csa.bench, capacitance), f"{csa.path}.stability_probe", f"i(v.{csa.path}.vstability)", folder)
            margins.append(stability.run(folder, text))
            print(f"csa with the detector at {capacitance}F: {margins[-1]:.2f} deg")
    except MeasureError as error:
        print(f"stability_detector: {error}", file=sys.stderr)
        return 1
    for value in margins:
        print(f"csa_pm_deg = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
