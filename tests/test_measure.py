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


def test_sideband_from_amplitude():
    # 1 mV peak at 250 MHz through 0.8 GHz/V: beta = 3.2e-3, sideband -55.9 dBc
    assert measure.sideband_dbc(1e-3, 0.8e9, 250e6) == pytest.approx(20 * math.log10(1.6e-3), abs=0.01)
    assert measure.sideband_dbc(2e-3, 0.8e9, 250e6) - measure.sideband_dbc(1e-3, 0.8e9, 250e6) == \
        pytest.approx(6.02, abs=0.01)
    assert measure.sideband_dbc(0.0, 0.8e9, 250e6) == -math.inf
    for amplitude, kvco in ((1e-3, -0.8e9), (math.nan, 0.8e9), (-1e-3, 0.8e9)):
        with pytest.raises(measure.MeasureError):
            measure.sideband_dbc(amplitude, kvco, 250e6)


def test_filter_charge_follows_the_zero():
    # A 10 mV step at 1 ns: c2 takes its share at once, c1 fills through r with tau = r c1
    r, c1, c2 = 10e3, 9.1e-12, 0.3e-12
    t = np.concatenate([np.linspace(0, 1e-9, 101), np.linspace(1.001e-9, 1e-6, 20000)])
    vd = np.where(t < 1e-9, 0.0, 10e-3)
    charge = measure.filter_charge(t, vd, r, c1, c2)
    assert charge[0] == pytest.approx(0.0, abs=1e-20)
    just_after = np.interp(1.01e-9, t, charge)
    assert just_after == pytest.approx(c2 * 10e-3 + c1 * 10e-3 * (1 - math.exp(-0.01e-9 / (r * c1))), rel=0.05)
    assert charge[-1] == pytest.approx((c1 + c2) * 10e-3, rel=1e-3)
    one_tau = np.interp(1e-9 + r * c1, t, charge)
    assert one_tau == pytest.approx(c2 * 10e-3 + c1 * 10e-3 * (1 - math.exp(-1)), rel=1e-3)
    steady = measure.filter_charge(t, np.full_like(t, 0.02), r, c1, c2)
    assert np.allclose(steady, (c1 + c2) * 0.02)
    with pytest.raises(measure.MeasureError):
        measure.filter_charge(t, vd, 0.0, c1, c2)
    with pytest.raises(measure.MeasureError):
        measure.filter_charge(t, vd[:-1], r, c1, c2)


def test_cycle_tones_keep_amplitude_and_phase():
    f = 250e6
    t = np.linspace(0, 40e-9, 40001)
    v = 0.3 + 1e-3 * np.cos(2 * np.pi * f * t + 0.7)
    tones = measure.cycle_tones(t, v, f, [10e-9, 14e-9, 30e-9])
    assert np.allclose(np.abs(tones), 1e-3, rtol=1e-3)
    assert np.allclose(np.angle(tones), 0.7, atol=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.cycle_tones(t, v, f, [39e-9])


def balance_case(first, settled=-1.3e-12, gain=0.1e-15 / 1e-12):
    cycles = np.arange(30)
    errors = settled + first * np.exp(-cycles / 12.0)
    charges = gain * (errors - settled)
    ripple = 40e-6 * np.exp(0.3j)
    tones = ripple + (1e-6 - 2e-6j) / 1e-12 * (errors - settled)
    return errors, charges, tones, ripple


@pytest.mark.parametrize("first", [-10e-12, 8e-12])
def test_balance_point_reads_the_settled_tone(first):
    errors, charges, tones, ripple = balance_case(first)
    error, tone, slope, residual = measure.balance_point(errors, charges, tones)
    assert error == pytest.approx(-1.3e-12, abs=0.01e-12)
    assert abs(tone - ripple) < 1e-3 * abs(ripple)
    assert slope == pytest.approx(0.1e-15 / 1e-12, rel=1e-6)
    assert residual < 1e-21
    # the last cycle's tone is far from the settled one, as in a loop stopped early
    assert abs(tones[-1] - ripple) > 0.02 * abs(ripple)


def test_balance_point_refuses_what_it_cannot_read():
    errors, charges, tones, _ = balance_case(-10e-12)
    with pytest.raises(measure.MeasureError):
        measure.balance_point(errors, -charges, tones)
    with pytest.raises(measure.MeasureError):
        measure.balance_point(np.full(30, -1e-12), charges, tones)
    with pytest.raises(measure.MeasureError):
        measure.balance_point(errors[:-1], charges, tones)
    with pytest.raises(measure.MeasureError):
        measure.balance_point(errors[:5], charges[:5], tones[:5])
    broken = charges.copy()
    broken[3] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.balance_point(errors, broken, tones)
