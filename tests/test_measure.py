import math

import numpy as np
import pytest

from leyrelock import measure


def square(t, period, delay=0.0, vdd=0.7, edge=10e-12):
    """Clock with linear edges, rising at delay + k * period."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def test_edges_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    rising = measure.edges(t, v, 0.35, rising=True)
    falling = measure.edges(t, v, 0.35, rising=False)
    assert np.allclose(rising, np.arange(1, 10) * 1e-9, atol=1e-15)
    assert np.allclose(falling, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=1e-15)
    assert measure.frequency(rising) == pytest.approx(1e9, rel=1e-9)


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.edges(t, v, 0.25) == pytest.approx([0.25])
    assert measure.edges(t, v, 0.25, rising=False) == pytest.approx([1.75])


@pytest.mark.parametrize("t, v", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
])
def test_edges_refuse_garbled_input(t, v):
    with pytest.raises(measure.MeasureError):
        measure.edges(t, v, 0.5)


def test_phase_error_sign_follows_the_lagging_edge():
    ref = np.arange(20) * 4e-9
    lagging = ref + 30e-12
    leading = ref - 30e-12
    _, late = measure.phase_errors(ref, lagging)
    _, early = measure.phase_errors(ref, leading)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_phase_error_from_clock_waveforms():
    t = np.linspace(0, 40e-9, 400001)
    ref = measure.edges(t, square(t, 4e-9, 1e-9), 0.35)
    fb = measure.edges(t, square(t, 4e-9, 1e-9 + 200e-12), 0.35)
    _, errors = measure.phase_errors(ref, fb)
    assert np.allclose(errors, 200e-12, atol=0.1e-12)


def test_phase_error_refuses_a_missing_edge():
    ref = np.arange(20) * 4e-9
    fb = np.delete(ref, 10) + 10e-12
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [])


def test_drift_and_static_error():
    settled = np.full(30, -5e-12)
    ramp = 1e-12 * np.arange(30)
    assert measure.drift(settled) == pytest.approx(0, abs=1e-18)
    assert measure.drift(ramp) == pytest.approx(1e-12)
    assert measure.drift(-ramp) == pytest.approx(-1e-12)
    assert measure.static_phase_error(settled) == pytest.approx(-5e-12)
    assert measure.static_phase_error(ramp) == pytest.approx(24.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.drift(settled[:5])


def test_settling_time():
    times = np.arange(10.0)
    errors = np.array([100, 60, 30, -26, 20, 10, 5, 2, 1, 0.5])
    assert measure.settling_time(times, errors, 25) == 4.0
    assert measure.settling_time(times, errors, 200) == 0.0
    assert measure.settling_time(times, errors, 0.1) == math.inf


def test_tone_amplitude_and_frequency():
    t = np.concatenate([[0], np.sort(np.random.default_rng(1).uniform(0, 40e-9, 50000)), [40e-9]])
    v = 0.1 + 2e-3 * np.sin(2 * np.pi * 250e6 * t + 0.3) + 1e-3 * np.sin(2 * np.pi * 500e6 * t)
    assert measure.tone(t, v, 250e6, 0, 40e-9) == pytest.approx(2e-3, rel=1e-3)
    assert measure.tone(t, v, 500e6, 0, 40e-9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone(t, v, 250e6, 0, 50e-9)


def test_spur_from_ripple():
    # 1 mV peak at 250 MHz through 0.8 GHz/V: beta = 3.2e-3, spur = -55.9 dBc
    t = np.linspace(0, 40e-9, 40001)
    vd = 0.05 + 1e-3 * np.cos(2 * np.pi * 250e6 * t)
    spur = measure.spur_dbc(t, vd, 250e6, 0.8e9, 0, 40e-9)
    assert spur == pytest.approx(20 * math.log10(1.6e-3), abs=0.01)
    doubled = measure.spur_dbc(t, 0.05 + 2e-3 * np.cos(2 * np.pi * 250e6 * t), 250e6, 0.8e9, 0, 40e-9)
    assert doubled - spur == pytest.approx(6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, vd, 250e6, -0.8e9, 0, 40e-9)


def test_mean_power_sign_and_sum():
    t = np.linspace(0, 1e-6, 1001)
    core = -1e-3 * np.ones_like(t)
    osc = -2e-3 * (1 + np.sin(2 * np.pi * 10e6 * t))
    power = measure.mean_power(t, [(0.7, core), (0.7, osc)], 0, 1e-6)
    assert power == pytest.approx(0.7e-3 + 1.4e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(t, [], 0, 1e-6)


def test_worst_in_both_orders():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    assert measure.worst([1.0, 3.0], largest=False) == 1.0
    assert measure.worst([3.0, 1.0], largest=False) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


def test_settled_needs_a_flat_tail_and_a_flat_run_before_it():
    flat = np.full(30, 3e-12)
    done, slope = measure.settled(flat, 0.2e-12)
    assert done and slope == pytest.approx(0, abs=1e-18)
    ramp = 0.5e-12 * np.arange(30)
    done, slope = measure.settled(ramp, 0.2e-12)
    assert not done and slope == pytest.approx(0.5e-12)
    done, _ = measure.settled(-ramp, 0.2e-12)
    assert not done
    # the flat top of an undershoot: the last ten are level, the ten before fall fast
    top = np.concatenate([-3e-12 * np.arange(10), np.full(10, -30e-12)])
    done, slope = measure.settled(top, 0.2e-12)
    assert not done and abs(slope) < 0.2e-12
    done, slope = measure.settled(flat[:15], 0.2e-12)
    assert not done and math.isnan(slope)


def test_step_error_share_of_the_step():
    transistor = np.array([200, 100, 20, -10]) * 1e-12
    model = np.array([200, 110, 15, -10]) * 1e-12
    assert measure.step_error_pct(model, transistor, 200e-12) == pytest.approx(5.0)
    assert measure.step_error_pct(transistor, model, 200e-12) == pytest.approx(5.0)
    assert measure.step_error_pct(model, transistor, -100e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, float("nan")], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_step_error_refuses_garbled_input(model, transistor, step):
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(model, transistor, step)


def test_segment_ends():
    assert measure.segment_ends(0, 100e-9, 40e-9) == pytest.approx([40e-9, 80e-9, 100e-9])
    assert measure.segment_ends(0, 80e-9, 40e-9) == pytest.approx([40e-9, 80e-9])
    with pytest.raises(measure.MeasureError):
        measure.segment_ends(0, 100e-9, 0)
    with pytest.raises(measure.MeasureError):
        measure.segment_ends(50e-9, 10e-9, 40e-9)


def synthetic_tail(final, amplitude, tau, cycles=60, ripple=0.0):
    k = np.arange(cycles)
    return final + amplitude * np.exp(-k / tau) + ripple * np.where(k % 2, 1.0, -1.0)


@pytest.mark.parametrize("final,amplitude", [(1.5e-12, -20e-12), (-1.5e-12, 20e-12), (-0.4e-12, -8e-12)])
def test_tail_fit_reads_the_final_value_of_a_known_tail(final, amplitude):
    errors = synthetic_tail(final, amplitude, 17.0)
    found, left, tau, residual = measure.tail_fit(errors, 26)
    assert found == pytest.approx(final, abs=1e-15)
    assert tau == pytest.approx(17.0, rel=1e-3)
    assert left == pytest.approx(amplitude * np.exp(-59 / 17.0), rel=1e-3)
    assert residual < 1e-16
    # the mean of the last ten cycles still holds part of the tail
    assert abs(measure.static_phase_error(errors) - final) > 0.1e-12


def test_tail_fit_with_ripple_keeps_the_final_value_and_reports_it():
    errors = synthetic_tail(-0.3e-12, -20e-12, 17.0, ripple=0.15e-12)
    found, _, tau, residual = measure.tail_fit(errors, 26)
    assert found == pytest.approx(-0.3e-12, abs=0.1e-12)
    assert 12 < tau < 24
    assert residual == pytest.approx(0.15e-12, rel=0.1)


def test_tail_fit_of_a_flat_tail_is_its_mean():
    found, left, _, residual = measure.tail_fit(np.full(40, 2.0e-12), 20)
    assert found + left == pytest.approx(2.0e-12)
    assert residual < 1e-16


def test_tail_fit_fails_on_an_unresolved_drift_or_a_bad_input():
    with pytest.raises(measure.MeasureError, match="too slow"):
        measure.tail_fit(np.linspace(0, -10e-12, 40), 20)
    with pytest.raises(measure.MeasureError, match="at least"):
        measure.tail_fit(np.zeros(10), 20)
    with pytest.raises(measure.MeasureError, match="at least"):
        measure.tail_fit(np.zeros(40), 5)
    errors = synthetic_tail(0.0, -20e-12, 17.0)
    errors[-3] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.tail_fit(errors, 26)
