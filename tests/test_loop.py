import math

import numpy as np
import pytest

from leyrelock.loop import Loop, clock_to_feedback, find_band, next_feedback_edge, oscillator_fit
from leyrelock.measure import MeasureError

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


# Band search

def bisect(frequency_at, target, bands=32):
    low, high = 0, bands - 1
    while low < high:
        band = (low + high) // 2
        if frequency_at(band) < target:
            low = band + 1
        else:
            high = band
    return low


def counted(curve):
    calls = []

    def frequency_at(band):
        calls.append(band)
        return curve(band)
    return frequency_at, calls


@pytest.mark.parametrize("curve", [
    lambda b: 2.4e9 + 88e6 * b,
    lambda b: 2.4e9 + 30e6 * b + 2.5e6 * b * b,
    lambda b: 4.6e9 - 2.2e9 * math.exp(-b / 12),
])
@pytest.mark.parametrize("target", [2.3e9, 2.45e9, 3.1e9, 4.0e9, 4.07e9, 5.5e9])
def test_band_search_agrees_with_bisection(curve, target):
    frequency_at, calls = counted(curve)
    band, readings = find_band(frequency_at, target)
    assert band == bisect(curve, target)
    assert sorted(readings) == sorted(calls) and len(set(calls)) == len(calls)
    if 0 < band < 31:
        assert readings[band] >= target > readings[band - 1]
    print(f"band search: target {target / 1e9:.2f} GHz, band {band} after {len(calls)} runs")


def test_band_search_saves_a_run_on_the_typical_bands():
    # frequencies at vd = 0 read by the tt loop run, in GHz
    read = {15: 3.5081, 19: 3.8821, 20: 3.9661, 21: 4.0490, 23: 4.2120}
    frequency_at, calls = counted(lambda b: read[b] * 1e9)
    band, _ = find_band(frequency_at, 4.0e9)
    assert band == 21
    assert calls == [15, 23, 21, 20]


def test_band_search_ends_at_the_top_band_when_none_reaches():
    frequency_at, calls = counted(lambda b: 1e9 + 1e6 * b)
    band, readings = find_band(frequency_at, 4e9)
    assert band == 31 and 31 not in readings


@pytest.mark.parametrize("reading", [float("nan"), None, -1.0, "fast"])
def test_band_search_refuses_a_missing_reading(reading):
    with pytest.raises(MeasureError):
        find_band(lambda b: reading, 4e9)


# Oscillator fit

def test_oscillator_fit_takes_the_secant_about_zero():
    controls = (-0.3, -0.1, 0.0, 0.1, 0.3)
    # the curvature is even, so the secant across +-0.1 V is the linear gain
    row = [4.05e9 + 0.92e9 * v - 1.5e9 * v * v for v in controls]
    kvco, vd0 = oscillator_fit(controls, row, 4.0e9)
    assert kvco == pytest.approx(0.92e9, rel=1e-9)
    assert vd0 == pytest.approx(-0.05 / 0.92, rel=1e-9)


def test_oscillator_fit_reads_the_controls_in_any_order():
    controls = [0.1, -0.3, 0.0, 0.3, -0.1]
    row = [4.1e9, 3.7e9, 4.0e9, 4.3e9, 3.96e9]
    kvco, vd0 = oscillator_fit(controls, row, 4.07e9)
    assert kvco == pytest.approx(0.14e9 / 0.2)
    assert vd0 == pytest.approx(0.07e9 / kvco)


@pytest.mark.parametrize("controls, row", [
    ((-0.1, 0.0, 0.1), (4.1e9, 4.0e9, 3.9e9)),
    ((-0.1, 0.05, 0.1), (3.9e9, 4.0e9, 4.1e9)),
    ((0.0, 0.1, 0.3), (4.0e9, 4.1e9, 4.3e9)),
    ((-0.1, 0.0, 0.1), (3.9e9, float("nan"), 4.1e9)),
    ((-0.1, 0.0, 0.1), (3.9e9, 4.0e9)),
])
def test_oscillator_fit_refuses_a_bad_row(controls, row):
    with pytest.raises(MeasureError):
        oscillator_fit(controls, row, 4e9)


# Feedback edge from the divider clock

def clock(count, period=250e-12, start=1e-9, ripple=0.4e-12, ratio=16):
    """Divider clock edges whose period follows a pattern of one divider cycle."""
    pattern = ripple * np.sin(2 * np.pi * np.arange(count - 1) / ratio)
    return start + np.concatenate([[0.0], np.cumsum(period + pattern)])


def test_clock_to_feedback_takes_the_clock_edge_before():
    edges = clock(40)
    index, delay = clock_to_feedback(edges, edges[20] + 18e-12)
    assert index == 20 and delay == pytest.approx(18e-12, abs=1e-18)


def test_next_feedback_edge_extrapolates_a_whole_divider_cycle():
    edges = clock(80, ripple=0.0)
    fb = edges[36] + 18.3e-12
    assert next_feedback_edge(edges[:45], fb, 16) == pytest.approx(edges[52] + 18.3e-12, abs=1e-18)
    # one clock edge short of the ratio is a whole clock period early
    assert next_feedback_edge(edges[:45], fb, 15) == pytest.approx(edges[51] + 18.3e-12, abs=1e-18)


def test_next_feedback_edge_reads_a_clock_edge_that_has_come():
    edges = clock(80)
    fb = edges[36] + 18.3e-12
    assert next_feedback_edge(edges, fb, 16) == pytest.approx(edges[52] + 18.3e-12, abs=1e-18)


def test_next_feedback_edge_averages_the_divider_pattern():
    # the 0.4 ps pattern of the tt loop run leaves a fraction of a ps of error
    edges = clock(80, ripple=0.4e-12)
    fb = edges[36] + 18.3e-12
    assert next_feedback_edge(edges[:45], fb, 16) == pytest.approx(edges[52] + 18.3e-12, abs=1e-12)


def test_next_feedback_edge_follows_a_slower_clock():
    fast, slow = clock(60, 249e-12), clock(60, 251e-12)
    ahead = next_feedback_edge(fast[:40], fast[30] + 20e-12, 16) - fast[30]
    behind = next_feedback_edge(slow[:40], slow[30] + 20e-12, 16) - slow[30]
    assert behind - ahead == pytest.approx(16 * 2e-12, abs=1e-15)


@pytest.mark.parametrize("edges, fb, ratio", [
    (clock(40), 0.5e-9, 16),
    (clock(12), clock(12)[5] + 18e-12, 16),
    (clock(40)[::-1], 5e-9, 16),
    (np.append(clock(40), np.nan), 5e-9, 16),
    (clock(40), float("nan"), 16),
    (clock(40), 5e-9, 1),
])
def test_next_feedback_edge_refuses_bad_edges(edges, fb, ratio):
    with pytest.raises(MeasureError):
        next_feedback_edge(edges, fb, ratio)


def test_segmented_transient_moves_a_pulse_while_paused(tmp_path):
    bench, run = rc_run(tmp_path)
    try:
        run.advance(8e-9, 30e-9, "v(a) v(b)")
        # the pulse is low at the pause and holds its first level until its new delay
        run.command("alter @v1[pulse] = [ 0 1 13.5e-9 1e-11 1e-11 5e-9 10e-9 ]")
        _, columns = run.advance(30e-9, 30e-9, "v(a) v(b)")
    finally:
        run.close()
    t, a, _ = columns.T
    rising = bench.measure.edges(t, a, 0.5)
    assert rising == pytest.approx([1.005e-9, 13.505e-9, 23.505e-9], abs=1e-12)
