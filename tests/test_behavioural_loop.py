import math

import numpy as np
import pytest

from leyrelock import measure, model
from test_model import example_params

STEP = 200e-12
CYCLES = 60
BAND = 26


def reference_loop(params, n, band, vd0, step, cycles, dt=0.25e-12):
    """Phase error of an ideal tri-state PFD and pump on the same filter, stepped in time.

    The PFD has no delay and no reset overlap, and the pump no offset, since in lock
    these shift both edges alike.
    """
    icp = params.icp[n]
    kvco = params.kvco(band, vd0)
    f0 = params.frequency(band, vd0) - kvco * vd0
    first_fb = n / params.frequency(band, vd0)
    references = first_fb - step + model.PERIOD * np.arange(cycles + 2)
    v = vz = vd0 / 2
    t = theta = 0.0
    up = dn = False
    next_ref = 0
    errors = []
    while len(errors) < cycles:
        # step the filter of one side and the divided phase
        current = icp * (up - dn)
        frequency = f0 + kvco * 2 * v
        previous = theta
        v, vz = (v + (current - (v - vz) / params.r) / params.c2 * dt,
                 vz + (v - vz) / params.r / params.c1 * dt)
        theta += frequency / n * dt
        t += dt

        # clock the PFD
        if next_ref < references.size and t >= references[next_ref]:
            up = True
            next_ref += 1
        if math.floor(theta) > math.floor(previous):
            dn = True
            edge = t - (theta - math.floor(theta)) / (frequency / n)
            nearest = references[np.argmin(np.abs(references - edge))]
            errors.append(edge - nearest)
        if up and dn:
            up = dn = False
    return np.array(errors)


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    params = example_params()
    vd0 = params.control_for(BAND, 16 * model.F_REF)
    times, errors = model.phase_step(params, 16, BAND, vd0, STEP, CYCLES,
                                     workdir=tmp_path_factory.mktemp("step"))
    print(f"behavioural loop: first error {errors[0] * 1e12:.1f} ps, "
          f"lowest {errors.min() * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps")
    return params, vd0, times, errors


def test_first_error_is_the_step(stepped):
    _, _, times, errors = stepped
    assert errors[0] == pytest.approx(STEP, abs=3e-12)
    assert np.all(np.diff(times) == pytest.approx(model.PERIOD, rel=1e-3))


def test_loop_settles(stepped):
    _, _, _, errors = stepped
    assert abs(errors[-1]) < 0.05 * STEP
    assert abs(measure.drift(errors)) < 0.5e-12


def test_loop_follows_an_ideal_sampled_loop(stepped):
    params, vd0, _, errors = stepped
    ideal = reference_loop(params, 16, BAND, vd0, STEP, CYCLES)
    print(f"ideal loop: lowest {ideal.min() * 1e12:.1f} ps at cycle {ideal.argmin()}, "
          f"model {errors.min() * 1e12:.1f} ps at cycle {errors.argmin()}")
    assert np.max(np.abs(errors - ideal)) < 0.1 * STEP
    assert abs(errors.argmin() - ideal.argmin()) <= 3


def test_reversed_pump_does_not_lock(tmp_path):
    params = example_params()
    params.icp = {code: -value for code, value in params.icp.items()}
    vd0 = params.control_for(BAND, 16 * model.F_REF)
    try:
        _, errors = model.phase_step(params, 16, BAND, vd0, STEP, CYCLES, workdir=tmp_path)
    except measure.MeasureError:
        return
    assert abs(errors[-1]) > STEP


def test_charge_curve_of_an_ideal_pump_changes_nothing(tmp_path, stepped):
    params, vd0, _, errors = stepped
    linear = example_params()
    linear.charge_errors = [-100e-12, 0.0, 100e-12]
    linear.charge_values = [-100e-12 * linear.icp[16], 0.0, 100e-12 * linear.icp[16]]
    _, again = model.phase_step(linear, 16, BAND, vd0, STEP, CYCLES, workdir=tmp_path)
    assert np.max(np.abs(again - errors)) < 1e-12


def test_charge_lost_for_small_errors_deepens_the_undershoot(tmp_path, stepped):
    params, vd0, _, errors = stepped
    lossy = example_params()
    # 0.75 fC short of the ideal pump beyond 20 ps, as a soft dead zone
    points = np.array([-200, -20, 0, 20, 200]) * 1e-12
    loss = np.array([-0.75, -0.75, 0.0, 0.75, 0.75]) * 1e-15
    lossy.charge_errors = list(points)
    lossy.charge_values = list(points * lossy.icp[16] - loss)
    _, slow = model.phase_step(lossy, 16, BAND, vd0, STEP, CYCLES, workdir=tmp_path)
    print(f"lossy pump: lowest {slow.min() * 1e12:.1f} ps against {errors.min() * 1e12:.1f} ps")
    assert slow.min() < errors.min() - 5e-12
    assert slow.argmin() > errors.argmin()
