import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import supply
from leyrelock import jitter, measure, sim

F_CLOCK = 4e9
F_RIPPLE = 100e6
PERIOD = 1 / F_CLOCK


def modulated(cycles=10, peak=5e-12, phase=0.0, start=3e-9):
    """Rising edges of a 4 GHz clock whose edges move by peak * sin(...) at 100 MHz."""
    count = int(cycles * F_CLOCK / F_RIPPLE) + 1
    ideal = start + PERIOD * np.arange(count)
    return ideal + peak * np.sin(2 * np.pi * F_RIPPLE * (ideal - start) + phase)


def test_clean_clock_has_no_jitter():
    edges = 1e-9 + PERIOD * np.arange(400)
    assert jitter.peak_to_peak(edges) == pytest.approx(0, abs=1e-18)
    start, period = jitter.ideal_clock(edges)
    assert start == pytest.approx(1e-9, rel=1e-12)
    assert period == pytest.approx(PERIOD, rel=1e-12)


def test_cosine_modulation_gives_twice_its_peak():
    # whole cycles of a cosine leave the fitted clock ideal, and edges fall on both peaks
    edges = modulated(peak=5e-12, phase=math.pi / 2)
    assert jitter.peak_to_peak(edges) == pytest.approx(10e-12, rel=1e-6)
    assert jitter.peak_to_peak(modulated(peak=2e-12, phase=math.pi / 2)) == pytest.approx(4e-12, rel=1e-6)


def test_sine_modulation_over_many_cycles():
    # the fitted slope takes a little of a sine, less the more cycles it spans
    edges = modulated(cycles=100, peak=3e-12)
    assert jitter.peak_to_peak(edges) == pytest.approx(6e-12, rel=0.02)


def test_late_edge_reads_positive():
    edges = 1e-9 + PERIOD * np.arange(101)
    edges[50] += 4e-12
    error = jitter.time_interval_error(edges)
    assert error[50] == pytest.approx(4e-12 * (1 - 1 / 101), rel=1e-6)
    assert np.all(error[:50] < 0)
    assert jitter.peak_to_peak(edges) == pytest.approx(4e-12, rel=1e-6)


@pytest.mark.parametrize("edges", [
    [],
    1e-9 + PERIOD * np.arange(8),
    np.where(np.arange(64) == 30, math.nan, PERIOD * np.arange(64)),
    PERIOD * np.arange(64)[::-1],
    np.delete(PERIOD * np.arange(64), 30),
    np.sort(np.append(PERIOD * np.arange(64), 30.5 * PERIOD)),
    np.ones((8, 8)),
])
def test_garbled_or_short_edges_fail(edges):
    with pytest.raises(measure.MeasureError):
        jitter.peak_to_peak(edges)


def test_swapped_edges_fail():
    edges = PERIOD * np.arange(64)
    edges[[20, 21]] = edges[[21, 20]]
    with pytest.raises(measure.MeasureError):
        jitter.peak_to_peak(edges)


def fm_clock(sensitivity, ripple=5e-3, cycles=10):
    """Clock whose frequency follows a rippled supply, with the supply waveform."""
    t = np.linspace(0, cycles / F_RIPPLE + 2 * PERIOD, 200001)
    v = 0.7 + ripple * np.sin(2 * np.pi * F_RIPPLE * t)
    frequency = F_CLOCK + sensitivity * (v - 0.7)
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    edges = np.interp(np.arange(1, math.floor(phase[-1])), phase, t)
    return edges, t, v


@pytest.mark.parametrize("sensitivity", [2e9, -0.8e9])
def test_supply_sensitivity_with_sign(sensitivity):
    edges, t, v = fm_clock(sensitivity)
    assert jitter.supply_sensitivity(edges, t, v, F_RIPPLE) == pytest.approx(sensitivity, rel=0.01)


def test_sensitivity_matches_the_jitter_it_causes():
    # a frequency deviation df at fm moves the edges by df / (pi * fm * f0) peak to peak
    edges, _, _ = fm_clock(3e9, cycles=10)
    expected = 3e9 * 5e-3 / (math.pi * F_RIPPLE * F_CLOCK)
    assert jitter.peak_to_peak(edges) == pytest.approx(expected, rel=0.1)


def test_sensitivity_needs_ripple_and_a_whole_cycle():
    edges, t, v = fm_clock(2e9)
    with pytest.raises(measure.MeasureError):
        jitter.supply_sensitivity(edges, t, np.full_like(t, 0.7), F_RIPPLE)
    with pytest.raises(measure.MeasureError):
        jitter.supply_sensitivity(edges[:30], t, v, F_RIPPLE)
    with pytest.raises(measure.MeasureError):
        jitter.supply_sensitivity(edges, t[t < 50e-9], v[t < 50e-9], F_RIPPLE)


def test_ripple_source_makes_up_the_divider():
    class Corner:
        rscale, cscale = 1.0, 1.0

    corner = Corner()
    pole = 1 / (2 * math.pi * supply.SUPPLY_R * supply.DECOUPLING)
    expected = supply.RIPPLE_PEAK * math.hypot(1, supply.F_RIPPLE / pole)
    assert supply.source_peak(corner) == pytest.approx(expected, rel=1e-9)
    corner.rscale = math.nan
    with pytest.raises(sim.SimError):
        supply.source_peak(corner)


@pytest.mark.parametrize("seen, ok", [(5.0e-3, True), (5.4e-3, True), (4.6e-3, True),
                                      (5.6e-3, False), (4.4e-3, False), (2.5e-3, False), (10e-3, False)])
def test_ripple_at_the_pin_within_ten_percent(seen, ok):
    if ok:
        supply.check_ripple("vdd_osc", seen)
    else:
        with pytest.raises(measure.MeasureError):
            supply.check_ripple("vdd_osc", seen)
