import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import v2i
from leyrelock import measure


def quadratic(control, centre_gain, curvature):
    """Current with a known local gain, centre_gain + 2 * curvature * vd."""
    return 30e-6 + centre_gain * control + curvature * control ** 2


def test_gains_of_a_known_curve():
    print("gain of a parabola at the centre and ends of the window")
    control = v2i.controls()
    found = v2i.transfer(control, quadratic(control, 80e-6, -50e-6))

    # Central differences are exact on a parabola, one-sided ends are off by curvature times the step
    assert found["centre"] == pytest.approx(80e-6)
    assert found["low"] == pytest.approx(80e-6 + 2 * 50e-6 * 0.3, rel=0.05)
    assert found["high"] == pytest.approx(80e-6 - 2 * 50e-6 * 0.3, rel=0.05)
    assert found["spread"] == pytest.approx(found["low"] / found["high"])


def test_spread_is_the_same_whichever_end_is_steeper():
    control = v2i.controls()
    falling = v2i.transfer(control, quadratic(control, 80e-6, -50e-6))
    rising = v2i.transfer(control, quadratic(control, 80e-6, 50e-6))
    assert falling["spread"] == pytest.approx(rising["spread"])
    assert falling["low"] > falling["high"] and rising["high"] > rising["low"]


def test_linear_transfer_has_no_spread_and_a_doubled_gain_shows():
    control = v2i.controls()
    single = v2i.transfer(control, quadratic(control, 80e-6, 0.0))
    double = v2i.transfer(control, quadratic(control, 160e-6, 0.0))
    assert single["spread"] == pytest.approx(1.0)
    assert double["centre"] == pytest.approx(2 * single["centre"])


def test_steered_pair_has_a_large_spread():
    print("a pair that steers its tail near the centre, as with too little degeneration")
    control = v2i.controls()
    current = 40e-6 * (1 + np.tanh(control / 0.05))
    assert v2i.transfer(control, current)["spread"] > 10


def test_control_grid_covers_the_window():
    control = v2i.controls()
    assert control[0] == pytest.approx(-0.3) and control[-1] == pytest.approx(0.3)
    assert len(control) == 13 and 0.0 in np.round(control, 9)


@pytest.mark.parametrize("control, current", [
    ([-0.3, 0.0, 0.3], [1e-6, 2e-6]),
    ([-0.3, 0.3], [1e-6, 2e-6]),
    ([-0.3, 0.0, 0.3], [1e-6, float("nan"), 2e-6]),
    ([0.3, 0.0, -0.3], [1e-6, 2e-6, 3e-6]),
    ([-0.3, 0.0, 0.3], [3e-6, 2e-6, 1e-6]),
])
def test_missing_garbled_or_reversed_input_fails(control, current):
    with pytest.raises(measure.MeasureError):
        v2i.transfer(control, current)
