import math

import numpy as np
import pytest

from leyrelock.loop import Loop

PERIOD = 4e-9


def typical(kvco=0.75e9):
    return Loop(50e-6, kvco, 10e3, 9.1e-12, 0.30e-12, 16)


def test_no_step_stays_locked():
    _, errors = typical().phase_step(0.0, 20)
    assert np.allclose(errors, 0, atol=1e-16)


def test_first_correction_from_the_filter_charge():
    loop = typical()
    step = 100e-12
    _, errors = loop.phase_step(step, 3, substeps=2000)
    assert errors[0] == pytest.approx(step, abs=0.01e-12)

    # charge icp * step on each side: vd jumps by 2q/C2 and relaxes to 2q/(C1+C2)
    q = 2 * loop.icp * step
    total = loop.c1 + loop.c2
    tau = loop.r * loop.c1 * loop.c2 / total
    area = q / total * PERIOD + (q / loop.c2 - q / total) * tau * (1 - math.exp(-PERIOD / tau))
    expected = -loop.kvco * area / (loop.n / PERIOD)
    assert errors[1] - errors[0] == pytest.approx(expected, rel=0.03)


def test_correction_follows_the_oscillator_gain():
    _, single = typical(0.5e9).phase_step(100e-12, 2, substeps=2000)
    _, double = typical(1.0e9).phase_step(100e-12, 2, substeps=2000)
    assert (double[1] - double[0]) / (single[1] - single[0]) == pytest.approx(2, rel=0.02)


def test_negative_step_mirrors_the_positive_one():
    _, up = typical().phase_step(150e-12, 40)
    _, down = typical().phase_step(-150e-12, 40)
    # the charge goes in at the later edge, so the two differ by a fraction of a ps
    assert np.allclose(up, -down, atol=0.5e-12)
    assert up[5] < up[0]


def test_tail_decays_with_the_slowest_pole():
    loop = typical()
    _, errors = loop.phase_step(200e-12, 120)
    tail = errors[60:100]
    rate = -np.polyfit(np.arange(tail.size) * PERIOD, np.log(np.abs(tail)), 1)[0]
    assert 1 / rate == pytest.approx(loop.slowest_time_constant(), rel=0.1)


def test_weaker_small_error_charge_slows_the_tail():
    loop = typical()
    _, linear = loop.phase_step(200e-12, 60)

    def soft(error):
        return loop.icp * (error - 15e-12 * math.tanh(error / 10e-12))

    _, deadened = loop.phase_step(200e-12, 60, charge=soft)
    assert deadened.min() < linear.min() - 5e-12
    assert abs(deadened[59]) > abs(linear[59])


@pytest.mark.parametrize("step, cycles", [(2.5e-9, 10), (100e-12, 0)])
def test_phase_step_refuses_bad_arguments(step, cycles):
    with pytest.raises(ValueError):
        typical().phase_step(step, cycles)


class FakeCorner:
    """Just enough of a corner for a deck without kit devices."""

    def __init__(self, workdir):
        self.workdir = workdir

    def includes(self):
        return ""


def rc_run(tmp_path):
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import loop as bench

    body = "v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)\nr1 a b 1k\nc1 b 0 1p"
    return bench, bench.Transient(FakeCorner(tmp_path), "rc", body)


def test_segmented_transient_reaches_each_segment(tmp_path):
    bench, run = rc_run(tmp_path)
    try:
        reached, first = run.advance(10e-9, 30e-9, "v(a) v(b)")
        assert reached == pytest.approx(10e-9, rel=1e-3)
        reached, second = run.advance(30e-9, 30e-9, "v(a) v(b)")
        assert reached == pytest.approx(30e-9, rel=1e-6)
    finally:
        run.close()
    assert second.shape[1] == 3 and second.shape[0] > first.shape[0]
    # the RC charges to 1 - exp(-5) in the 5 ns pulse starting at 11 ns
    t, a, b = second.T
    assert np.interp(16e-9, t, b) == pytest.approx(1 - math.exp(-4.99), abs=0.01)


def test_segmented_transient_fails_on_a_bad_vector(tmp_path):
    bench, run = rc_run(tmp_path)
    with pytest.raises(bench.sim.SimError):
        try:
            run.advance(10e-9, 30e-9, "v(nowhere)")
        finally:
            run.close()
