import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASE = Path(__file__).resolve().parent / "cases" / "flow_figures.rpt"


def report(setup_slow, setup_fast, hold_slow, hold_fast, fast_first=False):
    slow = [f"setup_slack_ns slow {setup_slow}", f"hold_slack_ns slow {hold_slow}"]
    fast = [f"setup_slack_ns fast {setup_fast}", f"hold_slack_ns fast {hold_fast}"]
    corners = fast + slow if fast_first else slow + fast
    rest = ["drc_violations 0", "antenna_violations 0", "cells 92", "cell_area_um2 1024.7", "die_area_um2 3091.9"]
    return "\n".join(["corners slow fast", *corners, *rest]) + "\n"


def test_known_report_gives_its_figures():
    figures = run.read(CASE)
    assert figures == {
        "setup_slack_ns": 6.7757,
        "hold_slack_ns": -0.0150,
        "violations": 3,
        "area_um2": 3091.9,
        "cell_area_um2": 1024.7,
        "cells": 92,
    }


@pytest.mark.parametrize("fast_first", [False, True])
def test_worse_corner_is_taken_in_either_order(fast_first):
    slow_worse = run.parse(report(1.5, 2.5, 0.3, 0.4, fast_first))
    assert (slow_worse["setup_slack_ns"], slow_worse["hold_slack_ns"]) == (1.5, 0.3)
    fast_worse = run.parse(report(2.5, 1.5, 0.4, 0.3, fast_first))
    assert (fast_worse["setup_slack_ns"], fast_worse["hold_slack_ns"]) == (1.5, 0.3)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "figures.rpt")


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns fast -0.0150\n", ""),
    ("hold_slack_ns fast -0.0150", "hold_slack_ns fast nan"),
    ("setup_slack_ns slow 6.7757", "setup_slack_ns slow 6.77.57"),
    ("setup_slack_ns slow 6.7757", "setup_slack_ns typical 6.7757"),
    ("cells 92", "cells 92.5"),
    ("drc_violations 2", "drc_violations -2"),
    ("antenna_violations 1\n", ""),
    ("corners slow fast\n", ""),
    ("corners slow fast", "corners slow"),
    ("cells 92", "cells 92\ncells 93"),
    ("die_area_um2 3091.9", "die_area_um2 3091.9\n[ERROR STA-0001] no such file"),
])
def test_garbled_report_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(run.FlowError):
        run.parse(text.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(run.FlowError):
        run.parse("")
