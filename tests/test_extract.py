import numpy as np
import pytest

from measure.table import MeasureError, column, read
from model import extract
from model.instance import PORTS, instance_line

HITS = np.array([2e-6, 12e-6, 22e-6, 32e-6]) + 1e-9
CHARGES = np.array(extract.FRONT_CHARGES)
TIME = np.arange(0, 42e-6, 5e-9)

CSA = {"csa_gain": 6.2e12, "csa_slow_share": 0.6, "csa_tau_slow": 0.35e-6, "csa_tau_reset": 5.5e-6,
       "csa_reset_slope": 0.045, "csa_tau_mirror": 0.3e-6}
SHAPER = {"shaper_gain": 16.0, "shaper_tau_diff": 0.42e-6, "shaper_pz_residue": 0.02, "shaper_compression": 100.0,
          "shaper_tau_first": 0.11e-6, "shaper_q_first": 1.3, "shaper_tau_second": 0.34e-6, "shaper_q_second": 0.7}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def front_file(tmp_path_factory):
    grid = np.arange(0, TIME[-1] + extract.STEP, extract.STEP)
    drop = extract.csa_states(CSA, TIME, HITS, CHARGES)[0]
    pulse = extract.shaper_pulse(dict(CSA, **SHAPER), grid, HITS, CHARGES)
    path = tmp_path_factory.mktemp("front") / "front.txt"
    write_table(path, {"time": TIME, "v(csa_out)": 1.04 - drop, "v(sh_out)": 0.646 + np.interp(TIME, grid, pulse)})
    return path


def test_front_parameters_come_back_within_one_percent(front_file):
    table = read(front_file)
    time = column(table, "time")
    csa = extract.fit_csa(time, column(table, "v(csa_out)"), HITS, CHARGES)
    for name in ("csa_gain", "csa_tau_reset", "csa_reset_slope"):
        assert csa[name] == pytest.approx(CSA[name], rel=0.01), name
    shaper = extract.fit_shaper(time, column(table, "v(sh_out)"), HITS, CHARGES, csa)
    for name in ("shaper_gain", "shaper_tau_diff", "shaper_tau_first", "shaper_tau_second"):
        assert shaper[name] == pytest.approx(SHAPER[name], rel=0.01), name
    assert shaper["shaper_pz_residue"] == pytest.approx(SHAPER["shaper_pz_residue"], abs=0.005)
    assert shaper["shaper_rest_fit"] == pytest.approx(0.646, abs=1e-4)


def test_swapped_columns_fail(front_file):
    table = read(front_file)
    with pytest.raises(MeasureError):
        extract.fit_shaper(column(table, "v(sh_out)"), column(table, "time"), HITS, CHARGES, CSA)


def test_inverted_pulse_fails(front_file):
    table = read(front_file)
    time = column(table, "time")
    with pytest.raises(MeasureError):
        extract.fit_shaper(time, 1.3 - column(table, "v(sh_out)"), HITS, CHARGES, CSA)
    with pytest.raises(MeasureError):
        extract.fit_csa(time, 2.08 - column(table, "v(csa_out)"), HITS, CHARGES)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "front.txt")
    (tmp_path / "front.txt").write_text("time v(sh_out)\n0 0.65\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        read(tmp_path / "front.txt")
    (tmp_path / "front.txt").write_text("time v(sh_out)\n0 0.65\n1e-9 0.6x\n")
    with pytest.raises(MeasureError):
        read(tmp_path / "front.txt")


def holder_current(difference, gm=55e-9, clip=9.3e-9, offset=-3.9e-3):
    return -clip * np.tanh(gm * (difference - offset) / clip)


def test_holder_fit_returns_its_gm_clip_and_offset():
    difference = np.arange(-0.4, 0.7, 0.01)
    fitted = extract.fit_holder(difference, holder_current(difference))
    assert fitted["gm"] == pytest.approx(55e-9, rel=0.01)
    assert fitted["clip"] == pytest.approx(9.3e-9, rel=0.01)
    assert fitted["offset"] == pytest.approx(-3.9e-3, abs=1e-4)


def test_holder_of_the_wrong_sign_fails():
    difference = np.arange(-0.4, 0.7, 0.01)
    with pytest.raises(MeasureError):
        extract.fit_holder(difference, -holder_current(difference))
    with pytest.raises(MeasureError):
        extract.fit_holder(difference[::-1], holder_current(difference[::-1]))


def test_discriminator_lag_from_delays():
    overdrives = np.array([3e-3, 5e-3, 10e-3, 30e-3, 100e-3])
    rest, offset, tau = -0.02, 1e-3, 70e-9
    delays = tau * np.log((overdrives - rest) / (overdrives - offset))
    assert extract.fit_discriminator_lag(overdrives, delays, rest, offset) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(MeasureError):
        extract.fit_discriminator_lag(overdrives, -delays, rest, offset)


def test_peak_fit_returns_the_held_values():
    truth = {"peak_offset": -4e-3, "peak_gain": 0.995, "peak_gm": 400e-6, "peak_tau": 15e-9, "peak_current_max": 2.8e-6,
             "peak_width": 0.8e-3, "hold_cap": 2.2e-12}
    step = 2e-9
    grid = np.arange(0, 1.6e-6, step)
    amplitudes = np.array([0.05, 0.25, 0.7])[:, None]
    drive = 0.646 + amplitudes * np.exp(-((grid - 0.35e-6) / 0.5e-6) ** 2)
    top = extract.peak_run(truth, drive, drive[:, 0] - 1e-3, np.full(3, 1e5), 0.646, step)
    valid = np.ones_like(drive, dtype=bool)
    fitted = extract.fit_peak(drive, top, np.full(3, 1e5), valid, 0.646, {"hold_cap": 2.2e-12}, step)
    model = extract.peak_run(dict(truth, **fitted), drive, top[:, 0], np.full(3, 1e5), 0.646, step)
    assert np.abs(model[:, -1] - top[:, -1]).max() < 0.3e-3
    with pytest.raises(MeasureError):
        extract.fit_peak(drive[:, :-1], top, np.full(3, 1e5), valid, 0.646, {"hold_cap": 2.2e-12}, step)


def test_instance_line_keeps_the_port_order():
    nodes = {port: f"net_{port}" for port in PORTS}
    line = instance_line("channel", nodes, {"csa_gain": 6.5e12, "vdd": 1.8})
    assert line.split()[:11] == ["nchannel", *[f"net_{port}" for port in PORTS]]
    assert line.split()[11:] == ["nespeak", "csa_gain=6.5e+12", "vdd=1.8"]
    with pytest.raises(ValueError):
        instance_line("channel", dict(nodes, extra="x"), {})
    with pytest.raises(ValueError):
        instance_line("channel", list(nodes.values())[:-1], {})
