import numpy as np
import pytest

from measure import __main__ as post
from measure.table import MeasureError

TIME = np.linspace(0, 40e-6, 40001)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse(start, amplitude, tau=0.5e-6):
    x = np.clip(TIME - start, 0, None) / tau
    return amplitude * np.e**2 / 4 * x**2 * np.exp(-x)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_logged_values(tmp_path):
    (tmp_path / "run.log").write_text("gain = 1.5e-3\n  other =  -2 at= 3\n")
    assert post.logged(tmp_path, "gain", "other") == [1.5e-3, -2.0]


@pytest.mark.parametrize("text", ["", "gain = 1\ngain = 2\n", "gain = x\n"])
def test_logged_value_missing_twice_or_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        post.logged(tmp_path, "gain")


def peak_table(tmp_path, hold):
    steps = [(3e-6, 0.32), (11e-6, 0.016)]
    injection = sum(np.where(TIME >= start, size, 0.0) for start, size in steps)
    shaper = 0.65 + sum(pulse(start, size * 2) for start, size in steps)
    write_table(tmp_path / "peak.txt", {"time": TIME, "v(sh_out)": shaper, "v(hold)": hold(shaper), "v(vth)": np.full_like(TIME, 0.67),
                                        "v(inj_source)": injection})


def follower(shaper):
    """A peak detector that is reset 8 us after each hit."""
    hold = np.empty_like(shaper)
    for start in (0, 11e-6):
        inside = TIME >= start
        hold[inside] = np.maximum.accumulate(shaper[inside])
    return hold


def test_peak_error_of_an_exact_follower_is_zero(tmp_path, capsys):
    peak_table(tmp_path, follower)
    post.peak(tmp_path, read_delay=1.4e-6, window=5e-6)
    values = figures(capsys)
    assert values["error_mv"] == pytest.approx(0, abs=0.05)


def test_peak_picks_the_residue_of_the_large_hit(tmp_path, capsys):
    # the hold never resets, so the small hit reads the large one's peak
    peak_table(tmp_path, lambda shaper: np.maximum.accumulate(shaper))
    post.peak(tmp_path, read_delay=1.4e-6, window=5e-6)
    values = figures(capsys)
    assert values["error_mv"] == pytest.approx(640 - 32, abs=1)


def test_peak_error_sign(tmp_path, capsys):
    peak_table(tmp_path, lambda shaper: follower(shaper) - 0.005)
    post.peak(tmp_path, read_delay=1.4e-6, window=5e-6)
    assert figures(capsys)["error_mv"] == pytest.approx(-5, abs=0.05)


@pytest.mark.parametrize("first, second", [(100.0, -50.0), (-50.0, 100.0)])
def test_droop_picks_largest_drift_and_highest_bleed_in_both_orders(tmp_path, capsys, first, second):
    time = np.linspace(0, 100e-6, 10001)
    injection = np.where(time >= 2e-6, 0.016, 0.0) + np.where(time >= 52e-6, 0.08, 0.0)
    slope = np.where(time < 52e-6, first, second)
    hold = 0.9 + np.cumsum(slope) * (time[1] - time[0])
    write_table(tmp_path / "droop.txt", {"time": time, "v(hold)": hold, "v(inj_source)": injection})
    post.droop(tmp_path, hold_from=4e-6, bleed_from=24.1e-6, span=20e-6)
    values = figures(capsys)
    assert values["droop_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["bleed_droop_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["droop_0_mv"] == pytest.approx(first / 50, abs=0.01)


def startup_table(tmp_path, low, high, ends=((1.04, 0.72), (1.04, 0.72))):
    time = np.linspace(0, 6e-3, 6001)
    columns = {"time": time, "v(xlow.sh_out)": low(time), "v(xhigh.sh_out)": high(time)}
    for copy, (csa_out, corr) in zip(("xlow", "xhigh"), ends):
        columns[f"v({copy}.csa_out)"] = csa_out + 0.5 * np.exp(-time / 0.1e-3)
        columns[f"v({copy}.corr)"] = corr - 0.7 * np.exp(-time / 0.2e-3)
    write_table(tmp_path / "baseline.txt", columns)
    (tmp_path / "run.log").write_text("csa_out_op = 1.04\ncorr_op = 0.72\n")


def rise(time):
    return 0.65 - 0.65 * np.exp(-time / 0.2e-3)


def fall(time):
    return 0.65 + 1.0 * np.exp(-time / 0.4e-3)


def test_startup_takes_the_slower_rail(tmp_path, capsys):
    startup_table(tmp_path, rise, fall)
    post.startup(tmp_path, band=5e-3)
    values = figures(capsys)
    assert values["settle_ms"] == pytest.approx(0.4 * np.log(1.0 / 5e-3), rel=0.01)
    startup_table(tmp_path, fall, rise)
    post.startup(tmp_path, band=5e-3)
    assert figures(capsys)["settle_ms"] == pytest.approx(0.4 * np.log(1.0 / 5e-3), rel=0.01)


def test_startup_offsets_against_the_operating_point(tmp_path, capsys):
    startup_table(tmp_path, rise, rise)
    post.startup(tmp_path, band=5e-3)
    values = figures(capsys)
    assert values["csa_out_offset_mv"] == pytest.approx(0, abs=1e-3)
    assert values["corr_offset_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("ends", [((1.04, 0.72), (0.61, 0.725)), ((0.61, 0.725), (1.04, 0.72))])
def test_startup_offsets_take_the_worse_copy_with_its_sign(tmp_path, capsys, ends):
    startup_table(tmp_path, rise, rise, ends)
    post.startup(tmp_path, band=5e-3)
    values = figures(capsys)
    assert values["csa_out_offset_mv"] == pytest.approx(-430, abs=0.01)
    assert values["corr_offset_mv"] == pytest.approx(5, abs=0.01)


def test_startup_without_its_operating_point_fails(tmp_path):
    startup_table(tmp_path, rise, rise)
    (tmp_path / "run.log").write_text("csa_out_op = 1.04\n")
    with pytest.raises(MeasureError):
        post.startup(tmp_path, band=5e-3)


def channel_table(tmp_path, extra_edge=False, clears=(0.3e-6, 0.3e-6)):
    half = np.full_like(TIME, 0.9)
    injection = np.where(TIME >= 13e-6, 0.32, 0.0) + np.where(TIME >= 25e-6, 0.015, 0.0)
    shaper = 0.65 + pulse(13e-6, 0.63) + pulse(25e-6, 0.03)
    hold = np.maximum.accumulate(0.65 + pulse(13e-6, 0.63))
    hold = np.where(TIME >= 20e-6, 0.65 + 0.0 * TIME, hold)
    hold = np.maximum(hold, np.where(TIME >= 25e-6, np.maximum.accumulate(np.where(TIME >= 25e-6, shaper, 0)) - 0.004, 0))
    ready = 1.8 * (((TIME > 14.6e-6) & (TIME < 16.1e-6 + clears[0])) | ((TIME > 27.2e-6) & (TIME < 28.7e-6 + clears[1])))
    ack = 1.8 * (((TIME > 16.1e-6) & (TIME < 16.5e-6)) | ((TIME > 28.7e-6) & (TIME < 29.1e-6)))
    disc = 1.8 * (((TIME > 13.4e-6) & (TIME < 17e-6)) | ((TIME > 25.6e-6) & (TIME < 26e-6)))
    if extra_edge:
        disc = np.where((TIME > 5e-6) & (TIME < 5.1e-6), 1.8, disc)
    write_table(tmp_path / "channel.txt", {"time": TIME, "v(xdut.sh_out)": shaper, "v(hold)": hold, "v(ready)": ready, "v(ack)": ack,
                                           "v(xdut.disc)": disc, "v(vdd)": 2 * half, "v(inj_source)": injection})


def test_channel_figures(tmp_path, capsys):
    channel_table(tmp_path)
    post.channel(tmp_path, idle_from=2e-6, idle_to=12e-6)
    values = figures(capsys)
    assert values["idle_edges"] == 0
    assert values["ready_large_us"] == pytest.approx(1.6, abs=0.01)
    assert values["ready_small_us"] == pytest.approx(2.2, abs=0.01)
    assert values["clear_us"] == pytest.approx(0.3, abs=0.01)
    assert values["held_large_mv"] == pytest.approx(630, abs=1)
    assert values["held_small_error_mv"] == pytest.approx(-4, abs=0.5)


@pytest.mark.parametrize("clears", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_channel_takes_the_slower_clear_in_both_orders(tmp_path, capsys, clears):
    channel_table(tmp_path, clears=clears)
    post.channel(tmp_path, idle_from=2e-6, idle_to=12e-6)
    assert figures(capsys)["clear_us"] == pytest.approx(0.5, abs=0.01)


def test_channel_counts_an_idle_edge(tmp_path, capsys):
    channel_table(tmp_path, extra_edge=True)
    post.channel(tmp_path, idle_from=2e-6, idle_to=12e-6)
    assert figures(capsys)["idle_edges"] == 1


def test_noise_shot_term(tmp_path, capsys):
    frequency = np.logspace(2, 8, 121)
    transfer = 1e6 / (1 + 1j * frequency / 3e5) ** 3
    shot = np.sqrt(2 * 1.602176634e-19 * 1e-9) * np.abs(transfer)
    other = np.full_like(frequency, 1e-8) / (1 + frequency / 1e6)
    write_table(tmp_path / "noise_leakage.txt", {"frequency": frequency, "onoise_spectrum": np.sqrt(other**2 + shot**2)})
    write_table(tmp_path / "noise_no_leakage.txt", {"frequency": frequency, "onoise_spectrum": other})
    rows = [f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, transfer)]
    (tmp_path / "transimpedance.txt").write_text("frequency v(sh_out) v(sh_out)\n" + "\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("volts_per_coulomb = 4e13\nleakage_a = 1e-9\n")
    post.noise(tmp_path)
    values = figures(capsys)
    assert values["shot_ratio"] == pytest.approx(1, rel=1e-3)
    assert values["enc_e"] > values["enc_no_leakage_e"]


def test_trigger_margin(tmp_path, capsys):
    frequency = np.linspace(1, 3e5, 30001)
    write_table(tmp_path / "noise_trigger.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 4e-6)})
    (tmp_path / "run.log").write_text("vth_nominal = 0.67\nvth_fired = 0.652\nbaseline_rest = 0.653\nreference_rest = 0.65\n")
    post.trigger(tmp_path)
    values = figures(capsys)
    assert values["baseline_offset_mv"] == pytest.approx(3, abs=1e-6)
    assert values["discriminator_offset_mv"] == pytest.approx(-1, abs=1e-6)
    sigma = 4e-6 * np.sqrt(3e5 - 1)
    level = sigma * np.sqrt(2 * np.log(3e5 / np.sqrt(3)))
    assert values["threshold_mv"] == pytest.approx(18, abs=1e-6)
    assert values["margin_mv"] == pytest.approx(18 - level * 1e3, rel=1e-3)


def test_missing_run_folder_table_fails(tmp_path):
    assert post.main(["--folder", str(tmp_path), "startup", "--band", "5e-3"]) == 1


def gain_table(tmp_path, tails):
    starts, sizes = (5e-6, 15e-6), (0.016, 0.4)
    injection = sum(np.where(TIME >= start, size, 0.0) for start, size in zip(starts, sizes))
    shaper = np.full_like(TIME, 0.65)
    for start, size, tail in zip(starts, sizes, tails):
        peak = size * 2
        shaper = shaper + pulse(start, peak) + np.where(TIME >= start, tail * peak * np.exp(-(TIME - start) / 5e-6), 0.0)
    write_table(tmp_path / "gain.txt", {"time": TIME, "v(sh_out)": shaper, "v(inj_source)": injection})


@pytest.mark.parametrize("tails", [(0.01, -0.02), (-0.02, 0.01)])
def test_gain_tail_picks_the_largest_share_in_both_orders(tmp_path, capsys, tails):
    gain_table(tmp_path, tails)
    post.gain(tmp_path, tail_from=7e-6, tail_to=9.9e-6)
    values = figures(capsys)
    decay = np.exp(-7 / 5)
    assert values["tail_pct"] == pytest.approx(-2 * decay, rel=0.05)
    assert values["tail_0p80fc_pct"] == pytest.approx(100 * tails[0] * decay, rel=0.05, abs=0.05)
    assert values["tail_20p00fc_pct"] == pytest.approx(100 * tails[1] * decay, rel=0.05, abs=0.05)


def test_gain_tail_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.gain(tmp_path, tail_from=7e-6, tail_to=9.9e-6)
def recovery_table(tmp_path, after_level=0.69, ready_after=True):
    time = np.linspace(0, 18e-6, 18001)
    injection = np.where(time >= 2e-6, 0.015, 0.0) + np.where(time >= 8e-6, 0.32, 0.0) + np.where(time >= 15e-6, 0.015, 0.0)
    ready = ((time > 4.2e-6) & (time < 6e-6)) | ((time > 9.8e-6) & (time < 11.5e-6))
    if ready_after:
        ready |= time > 17.2e-6
    hold = np.where(time > 15e-6, after_level, np.where(time > 8e-6, 1.29, 0.69))
    write_table(tmp_path / "recovery.txt", {"time": time, "v(hold)": hold, "v(ready)": 1.8 * ready, "v(inj_source)": injection,
                                            "v(vbl)": np.full_like(time, 0.65), "v(vdd)": np.full_like(time, 1.8)})


@pytest.mark.parametrize("after_level, error", [(0.69, 0.0), (0.675, -15.0), (0.705, 15.0)])
def test_recovery_error_and_its_sign(tmp_path, capsys, after_level, error):
    recovery_table(tmp_path, after_level)
    post.recovery(tmp_path)
    values = figures(capsys)
    assert values["alone_mv"] == pytest.approx(40, abs=0.01)
    assert values["error_mv"] == pytest.approx(error, abs=0.01)


def test_recovery_hit_without_ready_fails(tmp_path, capsys):
    recovery_table(tmp_path, ready_after=False)
    with pytest.raises(MeasureError):
        post.recovery(tmp_path)
    assert figures(capsys)["missed_ready"] == 1


def test_recovery_needs_three_hits(tmp_path):
    recovery_table(tmp_path)
    table = (tmp_path / "recovery.txt").read_text().splitlines()
    names = table[0].split()
    column = names.index("v(inj_source)")
    rows = [" ".join("0" if index == column else word for index, word in enumerate(line.split())) for line in table[1:]]
    (tmp_path / "recovery.txt").write_text("\n".join([table[0], *rows]) + "\n")
    with pytest.raises(MeasureError):
        post.recovery(tmp_path)


def pileup_table(tmp_path, flag=(16.9e-6, 18.7e-6), single_flag=False, hits=3):
    time = np.linspace(0, 19.5e-6, 19501)
    steps = [(2e-6, 0.32), (12e-6, 0.16), (14e-6, 0.16)][:hits]
    injection = sum(np.where(time >= start, size, 0.0) for start, size in steps)
    window = lambda start, end: (time > start) & (time < end)
    disc = window(2.3e-6, 5.3e-6) | window(12.3e-6, 16.9e-6)
    long_pulse = window(16.2e-6, 16.9e-6)
    ready = window(3.8e-6, 8.0e-6) | window(13.9e-6, 18.1e-6)
    ack = window(7.8e-6, 8.1e-6) | window(17.9e-6, 18.2e-6)
    bleed = window(1.4e-6, 2.5e-6) | window(8.6e-6, 12.6e-6) | (time > 18.7e-6)
    pileup = window(*flag) | (window(4e-6, 8.6e-6) if single_flag else False)
    write_table(tmp_path / "pileup.txt", {"time": time, "v(xdut.disc)": 1.8 * disc, "v(xdut.long_pulse)": 1.8 * long_pulse, "v(ready)": 1.8 * ready, "v(ack)": 1.8 * ack,
                                          "v(pileup)": 1.8 * pileup, "v(xdut.bleed_en)": 1.8 * bleed, "v(vdd)": np.full_like(time, 1.8),
                                          "v(inj_source)": injection})


def test_pileup_figures(tmp_path, capsys):
    pileup_table(tmp_path)
    post.pileup(tmp_path, period=100e-9)
    values = figures(capsys)
    assert values["disc_single_us"] == pytest.approx(3.0, abs=0.002)
    assert values["disc_double_us"] == pytest.approx(4.6, abs=0.002)
    assert values["timer_us"] == pytest.approx(3.9, abs=0.002)
    assert values["single_flags"] == 0
    assert values["double_flags"] == 1
    assert values["rearm_clears"] == 1


def test_pileup_counts_a_flag_on_the_single_hit(tmp_path, capsys):
    pileup_table(tmp_path, single_flag=True)
    post.pileup(tmp_path, period=100e-9)
    values = figures(capsys)
    assert values["single_flags"] == 1
    assert values["double_flags"] == 1


@pytest.mark.parametrize("flag, double, cleared", [((18.3e-6, 18.7e-6), 0, 1), ((16.9e-6, 18.3e-6), 1, 0), ((16.9e-6, 19.2e-6), 1, 0)])
def test_pileup_flag_after_ready_or_cleared_off_re_arm(tmp_path, capsys, flag, double, cleared):
    pileup_table(tmp_path, flag=flag)
    post.pileup(tmp_path, period=100e-9)
    values = figures(capsys)
    assert values["double_flags"] == double
    assert values["rearm_clears"] == cleared


def test_pileup_needs_three_hits(tmp_path):
    pileup_table(tmp_path, hits=2)
    with pytest.raises(MeasureError):
        post.pileup(tmp_path, period=100e-9)


def test_pileup_without_its_table_fails(tmp_path):
    assert post.main(["--folder", str(tmp_path), "pileup", "--period", "100e-9"]) == 1
