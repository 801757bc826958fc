import importlib.util
from pathlib import Path

import pytest

from measure.table import MeasureError

spec = importlib.util.spec_from_file_location("stability", Path(__file__).resolve().parent.parent / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

NETLIST = """.subckt other a b
xpair_hold a b a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt peak_core vdd vss in hold
xpair_hold fold hold tail vss sky130_fd_pr__nfet_01v8 w=6 l=1
xpair_in fold_in in tail vss sky130_fd_pr__nfet_01v8 w=6 l=1
.ends peak_core
"""


def test_probe_goes_on_the_named_gate_of_the_named_cell():
    text = stability.with_probe(NETLIST, "peak_core", "xpair_hold", 1)
    lines = text.split("\n")
    assert "xpair_hold fold stability_probe tail vss sky130_fd_pr__nfet_01v8 w=6 l=1" in lines
    assert "vstability hold stability_probe dc 0 ac {probe_voltage}" in lines
    assert "istability 0 stability_probe dc 0 ac {probe_current}" in lines
    assert "xpair_hold a b a a sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xpair_in fold_in in tail vss sky130_fd_pr__nfet_01v8 w=6 l=1" in lines


def test_missing_device_fails():
    with pytest.raises(MeasureError):
        stability.with_probe(NETLIST, "peak_core", "xcharge", 1)


@pytest.mark.parametrize("margins", [[("peak_pm_deg", 75.2), ("peak_pm_deg", 50.5), ("csa_pm_deg", 90.0)],
                                     [("peak_pm_deg", 50.5), ("csa_pm_deg", 90.0), ("peak_pm_deg", 75.2)]])
def test_worst_margin_in_both_orders(margins):
    assert stability.worst_by_figure(margins) == {"peak_pm_deg": 50.5, "csa_pm_deg": 90.0}


SCHEMATIC = """.subckt peak_core vdd vss in hold gate source
xcharge hold gate source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5   $ charging device
xreset hold gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends peak_core
"""

EXTRACTED = """.subckt peak_core vdd vss in hold gate source
X0 hold gate source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X1 hold gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X2 hold gate source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
C0 gate vss 1f
.ends peak_core
"""


def test_probe_finds_every_finger_of_an_extracted_device_by_its_nets():
    lines = stability.with_probe(EXTRACTED, "peak_core", "xcharge", 1, SCHEMATIC).split("\n")
    assert "X0 hold stability_probe source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5" in lines
    assert "X2 hold stability_probe source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5" in lines
    assert "X1 hold gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5" in lines
    assert lines.index("vstability gate stability_probe dc 0 ac {probe_voltage}") < lines.index(".ends peak_core")


def test_extracted_device_with_other_nets_fails():
    with pytest.raises(MeasureError):
        stability.with_probe(EXTRACTED.replace("hold gate source", "hold gate vdd"), "peak_core", "xcharge", 1, SCHEMATIC)
