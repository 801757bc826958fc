import numpy as np
import pytest

from measure import __main__ as post
from measure.table import MeasureError
from test_posts import write_table

TIME = np.linspace(0, 20e-6, 20001)


def ramp(start, size, edge=100e-9):
    return size * np.clip((TIME - start) / edge, 0, 1)


def window(start, end):
    return (TIME > start) & (TIME < end)


def supply_table(tmp_path, steps=((3e-6, 0.01), (6e-6, -0.01), (14e-6, 0.01), (17e-6, -0.01)), pulses=((3.4e-6, 3.6e-6), (6.5e-6, 6.7e-6)),
                 ready_rise=11.8e-6, ready_fall=None, skip=None):
    supply = 1.8 + sum(ramp(start, size) for start, size in steps)
    injection = np.where(TIME >= 10e-6, 0.16, 0.0)
    disc = 1.8 * window(10.4e-6, 11.5e-6)
    for start, end in pulses:
        disc = np.where(window(start, end), 1.8, disc)
    ready = 1.8 * window(ready_rise, ready_fall or 1)
    hold = 0.65 + ramp(10.5e-6, 0.3, 0.5e-6) + ramp(14e-6, 0.5e-3, 1e-6) + ramp(17e-6, -0.2e-3, 1e-6)
    columns = {"time": TIME, "v(xdut.disc)": disc, "v(xdut.sh_out)": 0.65 + 0 * TIME, "v(hold)": hold, "v(ready)": ready, "v(vdd)": supply,
               "v(inj_source)": injection}
    columns.pop(skip, None)
    write_table(tmp_path / "supply_step.txt", columns)


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_supply_step_figures(tmp_path, capsys):
    supply_table(tmp_path)
    post.supply_step(tmp_path, hold_delay=2e-6)
    values = printed(capsys)
    assert values["edges"] == [2]
    assert values["hold_up_mv"] == pytest.approx([0.5], abs=0.01)
    assert values["hold_down_mv"] == pytest.approx([-0.2], abs=0.01)
    assert values["hold_mv"] == pytest.approx([0.5, -0.2], abs=0.01)


@pytest.mark.parametrize("pulse, edges", [((2.4e-6, 2.6e-6), 2), ((8e-6, 8.2e-6), 3), ((9.9e-6, 10.05e-6), 3)])
def test_supply_step_counts_edges_from_the_first_step_to_the_hit(tmp_path, capsys, pulse, edges):
    supply_table(tmp_path, pulses=((3.4e-6, 3.6e-6), (6.5e-6, 6.7e-6), pulse))
    post.supply_step(tmp_path, hold_delay=2e-6)
    assert printed(capsys)["edges"] == [edges]


def test_supply_step_with_ready_up_at_the_hit_reports_edges_and_no_hold(tmp_path, capsys):
    supply_table(tmp_path, ready_rise=8e-6)
    post.supply_step(tmp_path, hold_delay=2e-6)
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["edges = 2"]
    assert "the hold is not read" in captured.err


def test_supply_step_without_disc_edges_reads_zero(tmp_path, capsys):
    supply_table(tmp_path, pulses=())
    post.supply_step(tmp_path, hold_delay=2e-6)
    assert printed(capsys)["edges"] == [0]


@pytest.mark.parametrize("options", [{"skip": "v(xdut.disc)"}, {"skip": "v(hold)"}, {"steps": ((14e-6, 0.01), (17e-6, -0.01))},
                                     {"steps": ((3e-6, 0.01), (6e-6, -0.01))}, {"ready_fall": 11.9e-6}, {"ready_fall": 18e-6},
                                     {"ready_rise": 2e-6, "ready_fall": 2.5e-6}, {"ready_rise": 19.5e-6}])
def test_supply_step_without_its_window_disc_or_held_ready_fails(tmp_path, options):
    supply_table(tmp_path, **options)
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path, hold_delay=2e-6)


def test_supply_step_garbled_table_fails(tmp_path):
    supply_table(tmp_path)
    path = tmp_path / "supply_step.txt"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path, hold_delay=2e-6)
