import numpy as np
import pytest

from leyrelock import charge, measure

PERIOD = charge.PERIOD


def test_schedule_holds_each_error_and_reads_the_last_cycle():
    edges, applied, read = charge.schedule([-10e-12, 30e-12])
    assert applied.size == charge.WARMUP + 2 * charge.REPEAT
    assert np.all(applied[:charge.WARMUP] == 0)
    assert np.allclose(applied[read], [-10e-12, 30e-12])
    assert np.allclose(np.diff(edges), PERIOD)
    assert edges[0] == pytest.approx(charge.FIRST_EDGE)


@pytest.mark.parametrize("errors", [[], [np.nan], [1.5e-9], [[1e-12, 2e-12]]])
def test_schedule_refuses_bad_errors(errors):
    with pytest.raises(measure.MeasureError):
        charge.schedule(errors)


def pulses(edges, charges_p, charges_n, width=100e-12):
    """Rectangular currents that carry the given charge after each edge."""
    t = np.linspace(0, edges[-1] + PERIOD, 200001)
    i_p = np.zeros_like(t)
    i_n = np.zeros_like(t)
    for edge, q_p, q_n in zip(edges, charges_p, charges_n):
        inside = (t >= edge) & (t < edge + width)
        i_p[inside] = q_p / width
        i_n[inside] = q_n / width
    return t, i_p, i_n


def test_cycle_charge_is_half_the_difference_of_the_sides():
    edges = charge.FIRST_EDGE + PERIOD * np.arange(4)
    t, i_p, i_n = pulses(edges, [0, 3e-15, -1e-15, 2e-15], [0, -1e-15, 1e-15, 2e-15])
    q = charge.cycle_charges(t, i_p, i_n, edges, [1, 2, 3])
    assert np.allclose(q, [2e-15, -1e-15, 0], atol=2e-18)
    swapped = charge.cycle_charges(t, i_n, i_p, edges, [1, 2, 3])
    assert np.allclose(swapped, -q, atol=2e-18)


def test_cycle_charge_refuses_a_cycle_outside_the_run():
    edges = charge.FIRST_EDGE + PERIOD * np.arange(3)
    t, i_p, i_n = pulses(edges, [1e-15] * 3, [0] * 3)
    with pytest.raises(measure.MeasureError):
        charge.cycle_charges(t[: t.size // 2], i_p[: t.size // 2], i_n[: t.size // 2], edges, [2])


def dead_zone_curve(errors, icp=50e-6, width=15e-12):
    errors = np.asarray(errors)
    return icp * np.sign(errors) * np.maximum(np.abs(errors) - width, 0) + 0.5 * icp * np.clip(errors, -width, width)


def test_fit_and_small_error_gain_of_a_soft_dead_zone():
    errors = np.array([-200, -100, -50, -10, -5, 0, 5, 10, 50, 100, 200]) * 1e-12
    charges = dead_zone_curve(errors)
    # the outer points lie 7.5 ps in from the full line, so the fit takes 5% off it
    slope, offset = charge.linear_fit(errors, charges, 50e-12)
    assert slope == pytest.approx(47.5e-6, rel=1e-6)
    assert offset == pytest.approx(0, abs=1e-20)
    gain, zero = charge.small_error_gain(errors, charges, 50e-12)
    assert gain == pytest.approx(25e-6 / 47.5e-6, rel=1e-6)
    assert zero == pytest.approx(0, abs=1e-15)
    shifted = charges + 50e-6 * 2e-12
    gain, zero = charge.small_error_gain(errors, shifted, 50e-12)
    assert zero == pytest.approx(-4e-12, rel=1e-6)


def test_fit_refuses_one_sided_or_falling_curves():
    errors = np.array([10, 50, 100, 200]) * 1e-12
    with pytest.raises(measure.MeasureError):
        charge.linear_fit(errors, 50e-6 * errors, 50e-12)
    both = np.array([-100, -5, 5, 100]) * 1e-12
    with pytest.raises(measure.MeasureError):
        charge.small_error_gain(both, -50e-6 * both, 50e-12)
    with pytest.raises(measure.MeasureError):
        charge.linear_fit(both, [1.0, 2.0], 50e-12)


def test_interpolator_inside_and_beyond_the_points():
    errors = np.array([-100, 0, 50, 100]) * 1e-12
    charges = np.array([-4, 0, 1.5, 4]) * 1e-15
    at = charge.interpolator(errors, charges)
    assert at(25e-12) == pytest.approx(0.75e-15)
    assert at(-50e-12) == pytest.approx(-2e-15)
    assert at(150e-12) == pytest.approx(6.5e-15)
    assert at(-200e-12) == pytest.approx(-8e-15)


@pytest.mark.parametrize("errors, charges", [
    ([0.0], [0.0]),
    ([1e-12, 0.0], [1e-15, 0.0]),
    ([0.0, 1e-12], [0.0, np.nan]),
    ([0.0, 1e-12], [0.0]),
])
def test_interpolator_refuses_garbled_curves(errors, charges):
    with pytest.raises(measure.MeasureError):
        charge.interpolator(errors, charges)


def test_in_lock_gain_of_a_linear_and_a_soft_pump():
    errors = charge.GAIN_ERRORS
    assert charge.in_lock_gain(errors, 50e-6 * errors, 50e-6) == pytest.approx(1.0)
    # half the slope reads 0.5, and an offset in the charge does not move it
    assert charge.in_lock_gain(errors, 25e-6 * errors + 0.3e-15, 50e-6) == pytest.approx(0.5)
    # the same charges against twice the current read half
    assert charge.in_lock_gain(errors, 50e-6 * errors, 100e-6) == pytest.approx(0.5)


def test_in_lock_gain_keeps_the_sign_of_the_slope():
    errors = charge.GAIN_ERRORS
    assert charge.in_lock_gain(errors, -50e-6 * errors, 50e-6) == pytest.approx(-1.0)


@pytest.mark.parametrize("errors, charges, current", [
    ([10e-12, -10e-12], [0.5e-15, -0.5e-15], 50e-6),
    ([-10e-12, -5e-12], [-0.5e-15, -0.25e-15], 50e-6),
    ([-10e-12, 10e-12], [-0.5e-15, np.nan], 50e-6),
    ([-10e-12, 10e-12], [-0.5e-15], 50e-6),
    ([-10e-12, 10e-12], [-0.5e-15, 0.5e-15], 0.0),
    ([-10e-12, 10e-12], [-0.5e-15, 0.5e-15], np.nan),
])
def test_in_lock_gain_refuses_garbled_input(errors, charges, current):
    with pytest.raises(measure.MeasureError):
        charge.in_lock_gain(errors, charges, current)
