"""Runner helpers: step windows and operating-point starts"""

import math

import numpy as np
import pytest

from leyrelock import sim


class FakeCorner:
    """Just enough of a corner for a deck without kit devices."""

    def __init__(self, workdir):
        self.workdir = workdir

    def includes(self):
        return ""


def window_run(tmp_path, first):
    # RC driven by one pulse, windows of 0.2 ns every 1 ns from first
    body = "\n".join([
        "v_in in 0 pwl(0 0 0.5n 0 0.52n 1)",
        "r_in in out 1k",
        "c_out out 0 10f",
        sim.step_window(1e-9, first, 0.2e-9, 1e-12, 50e-12),
    ])
    data = tmp_path / "window.dat"
    control = f"tran 1p 3n 0 50p\nwrdata {data} v(out)"
    sim.run(FakeCorner(tmp_path), "window", body, control, stop=3e-9)
    t = np.loadtxt(data)[:, 0]
    return t, np.diff(t)


def test_steps_are_fine_inside_the_windows_and_coarse_between(tmp_path):
    t, steps = window_run(tmp_path, 0.2e-9)
    start = t[:-1]
    inside = ((start - 0.2e-9) % 1e-9) < 0.2e-9 - 1.01e-12
    inside &= start >= 0.2e-9
    assert np.max(steps[inside]) <= 1.01e-12
    # between the windows the limit is 50 ps, and the run takes steps near it
    assert np.max(steps[~inside]) <= 50.5e-12
    assert np.max(steps[~inside & (start > 1.6e-9)]) > 25e-12
    # three windows of 200 fine steps each, and few steps elsewhere
    assert 590 <= np.count_nonzero(inside) <= 640
    assert steps.size < 800


def test_windows_move_with_their_start(tmp_path):
    t, steps = window_run(tmp_path, 0.7e-9)
    start = t[:-1]
    early = (start > 0.25e-9) & (start < 0.35e-9)
    late = (start > 0.75e-9) & (start < 0.85e-9)
    assert np.max(steps[late]) <= 1.01e-12
    assert np.min(steps[early]) > 5e-12


@pytest.mark.parametrize("values", [
    (4e-9, 2e-9, -1e-12, 2e-12, 20e-12),
    (4e-9, 2e-9, 4e-9, 2e-12, 20e-12),
    (4e-9, 2e-9, 400e-12, 30e-12, 20e-12),
    (4e-9, -1e-9, 400e-12, 2e-12, 20e-12),
    (math.nan, 2e-9, 400e-12, 2e-12, 20e-12),
])
def test_step_window_garbled_fails(values):
    with pytest.raises(sim.SimError):
        sim.step_window(*values)


def test_operating_point_of_a_divider(tmp_path):
    body = "v_supply top 0 0.7\nr_upper top middle 1k\nr_lower middle 0 3k"
    voltages = sim.operating_point(FakeCorner(tmp_path), "divider", body)
    assert voltages["middle"] == pytest.approx(0.525)
    assert voltages["top"] == pytest.approx(0.7)
    lines = sim.nodesets(voltages).splitlines()
    assert lines == [".nodeset v(middle)=0.525", ".nodeset v(top)=0.7"]


def test_a_start_leaves_the_operating_point_where_it_is(tmp_path):
    body = "v_supply top 0 0.7\nr_upper top middle 1k\nr_lower middle 0 3k"
    wrong = sim.nodesets({"middle": 0.1, "top": 0.7})
    voltages = sim.operating_point(FakeCorner(tmp_path), "started", f"{body}\n{wrong}")
    assert voltages["middle"] == pytest.approx(0.525)


def test_operating_point_with_no_voltage_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.operating_point(FakeCorner(tmp_path), "empty", "* nothing here")


def test_segments_reach_each_stop(tmp_path):
    body = "v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)\nr1 a b 1k\nc1 b 0 1p"
    run = sim.Segments(FakeCorner(tmp_path), "rc", body, "tran 10p 30n 0 50p", "v(a) v(b)")
    try:
        reached, first = run.advance(10e-9, 30e-9)
        assert reached == pytest.approx(10e-9, rel=1e-3)
        reached, second = run.advance(30e-9, 30e-9)
        assert reached == pytest.approx(30e-9, rel=1e-6)
    finally:
        run.close()
    assert second.shape[1] == 3 and second.shape[0] > first.shape[0]
    # the RC charges to 1 - exp(-5) in the 5 ns pulse starting at 11 ns
    t, a, b = second.T
    assert np.interp(16e-9, t, b) == pytest.approx(1 - math.exp(-4.99), abs=0.01)


def test_segments_fail_on_a_bad_vector(tmp_path):
    run = sim.Segments(FakeCorner(tmp_path), "rc", "v1 a 0 1\nr1 a 0 1k", "tran 10p 30n", "v(nowhere)")
    with pytest.raises(sim.SimError):
        try:
            run.advance(10e-9, 30e-9)
        finally:
            run.close()
