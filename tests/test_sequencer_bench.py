import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("sequencer_bench", Path(__file__).resolve().parent.parent / "benches" / "sequencer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TIME = np.linspace(0, 12e-6, 12001)
HIT = 3e-6


def window(start, end):
    return ((TIME > start) & (TIME < end)).astype(float)


def trace(ready=(4.5e-6, 7.2e-6), ack=(7e-6, 8e-6), rearm=8.6e-6, hold_error=0.0, pileup=(0.0, 0.0), bleed_in_ready=False):
    """One 16 fC hit read as the state table says: disc from 3.3 to 5.5 us, peak 0.3 V at 4 us."""
    x = np.clip(TIME - HIT, 0, None) / 0.5e-6
    shaper = 0.65 + 0.3 * x**2 * np.exp(2 - x) / 4
    hold = np.where(TIME < HIT, 0.65, np.maximum.accumulate(shaper)) + hold_error
    hold = np.where(TIME > ready[1], 0.65, hold)
    bleed = window(1.4e-6, 3.6e-6) + (TIME > rearm) + (window(*ready) if bleed_in_ready else 0)
    columns = {
        "time": TIME,
        "v(sh_out)": shaper,
        "v(hold)": hold,
        "v(disc)": 1.8 * window(3.3e-6, 5.5e-6),
        "v(ready)": 1.8 * window(*ready),
        "v(pileup)": 1.8 * window(*pileup),
        "v(bleed_en)": 1.8 * np.clip(bleed, 0, 1),
        "v(hold_reset)": 1.8 * (window(-1, 1.4e-6) + window(ready[1], rearm)),
        "v(ack)": 1.8 * window(*ack),
        "v(rst_n)": 1.8 * (TIME > 1e-6),
        "v(inj_source)": np.where(TIME > HIT, 0.32, 0.0),
    }
    return bench.Trace(columns, 1.8)


def run(trace, **options):
    checks = bench.Checks()
    bench.read_cycle(trace, checks, "case", HIT, 7e-6, 8e-6, **options)
    return checks


def test_a_clean_read_passes_every_check():
    checks = run(trace())
    assert checks.failed == []
    assert checks.made >= 20


def test_late_ready_fails():
    checks = run(trace(ready=(6.2e-6, 7.2e-6)))
    assert any("ready within 3 us" in line for line in checks.failed)


@pytest.mark.parametrize("error, fails", [(0.015, False), (-0.015, False), (0.025, True), (-0.025, True)])
def test_hold_error_against_the_held_peak_limit(error, fails):
    checks = run(trace(hold_error=error))
    assert any("hold at ready within 20 mV" in line for line in checks.failed) == fails


def test_hold_still_moving_at_ready_fails():
    moving = trace()
    rising = np.clip((TIME - 4.5e-6) / 0.5e-6, 0, 1) * 0.005
    moving.signal["hold"] = moving.signal["hold"] + np.where(TIME < 7.2e-6, rising, 0.0)
    checks = run(moving)
    assert any("hold settled at ready" in line for line in checks.failed)


def test_re_arm_before_ack_falls_fails():
    checks = run(trace(rearm=7.5e-6))
    assert any("re-arm after ack and disc are low" in line for line in checks.failed)


def test_bleed_during_ready_fails():
    checks = run(trace(bleed_in_ready=True))
    assert any("bleed_en low in ready" in line for line in checks.failed)


def test_stray_pileup_fails():
    checks = run(trace(pileup=(5e-6, 8.6e-6)))
    assert any("pileup stays low" in line for line in checks.failed)


@pytest.mark.parametrize("pileup, message", [((5e-6, 8.6e-6), None), ((5e-6, 9.5e-6), "pileup clears at re-arm"),
                                             ((7.5e-6, 8.6e-6), "pileup rises before ready falls")])
def test_expected_pileup_must_rise_before_ready_falls_and_clear_at_re_arm(pileup, message):
    checks = run(trace(pileup=pileup), pileup=True)
    if message is None:
        assert checks.failed == []
    else:
        assert any(message in line for line in checks.failed)


def test_a_missing_ready_is_a_failure():
    checks = run(trace(ready=(13e-6, 14e-6)))
    assert checks.failed


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
