"""Divider count check of the model bench"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import div_pfd  # noqa: E402
from leyrelock import sim  # noqa: E402

VDD = 0.7
PERIOD = 160e-12
RATIOS = list(range(10, 17))
RELEASE = (div_pfd.RELEASE_CYCLE + 0.75) * PERIOD
SAMPLE = div_pfd.RELEASE_CYCLE + 1


def clock(cycles=140):
    time = np.arange(0, cycles * PERIOD, 1e-12)
    rises = (np.arange(cycles) + 0.5) * PERIOD
    return time, rises, div_pfd.waveform(time, rises, rises + PERIOD / 2, VDD)


def divided(time, ck_rise, counts, delay=20e-12, high=2):
    """fb rising delay after the clock edge that ends each count, counting from the release sample."""
    causes = SAMPLE + np.cumsum(counts)
    edges = ck_rise[causes] + delay
    return div_pfd.waveform(time, edges, edges + high * PERIOD + 3e-12, VDD)


def check(counts, ratios=RATIOS, **kwargs):
    time, ck_rise, ck = clock()
    fb = divided(time, ck_rise, counts, **kwargs)
    return div_pfd.check_sequence(time, ck, fb, VDD, PERIOD, RELEASE, ratios)


def test_a_divider_that_counts_every_ratio_passes():
    for delay in (20e-12, 35e-12):
        result, problem = check([10] + RATIOS, delay=delay)
        assert problem is None
        assert result["latency"] == 10
        assert result["steps"] == RATIOS
        assert result["delay"] == pytest.approx(delay, abs=0.5e-12)


@pytest.mark.parametrize("counts", [
    [10, 10, 11, 12, 13, 14, 16, 15],
    [11, 10, 11, 12, 13, 14, 15, 16],
    [10, 10, 11, 12, 13, 14, 15],
    [10, 10, 11, 12, 13, 14, 15, 16, 16],
    [10, 5, 5, 11, 12, 13, 14, 15, 16],
])
def test_a_wrong_count_fails_and_keeps_the_delay(counts):
    result, problem = check(counts)
    assert problem is not None
    assert result["delay"] == pytest.approx(20e-12, abs=0.5e-12)


def test_the_ratios_are_checked_in_their_order():
    assert check([10] + RATIOS, ratios=RATIOS[::-1])[1] is not None
    assert check([16] + RATIOS[::-1], ratios=RATIOS[::-1])[1] is None


def test_a_narrow_fb_pulse_fails():
    assert check([10] + RATIOS, high=1)[1] is not None


def test_fb_in_reset_or_missing_fails():
    time, ck_rise, ck = clock()
    fb = divided(time, ck_rise, [10] + RATIOS)
    early = fb + div_pfd.waveform(time, [ck_rise[1]], [ck_rise[2]], VDD)
    assert div_pfd.check_sequence(time, ck, early, VDD, PERIOD, RELEASE, RATIOS)[1] is not None
    result, problem = div_pfd.check_sequence(time, ck, np.zeros_like(time), VDD, PERIOD, RELEASE, RATIOS)
    assert result is None and problem is not None
    assert div_pfd.check_sequence(time, ck, fb, VDD, PERIOD, RELEASE, [])[1] is not None


def pwl_points(text):
    """(time, level) of a bit's PWL text, the level read from {level*vdd}."""
    return [(float(t), int(level)) for t, level in re.findall(r"(\S+) \{(\d)\*vdd\}", text)]


def test_each_ratio_is_set_inside_the_count_before_its_reload():
    ratios = [10, 12, 16]
    period = 1e-9
    bits, stop = div_pfd.ratio_steps(ratios, period)
    rises = SAMPLE + np.cumsum([10] + ratios)
    assert stop == pytest.approx((rises[-1] + 2.5) * period)

    # the reload of each count comes two edges after the fb rise that ends the one before
    changes = sorted({t for text in bits for t, _ in pwl_points(text) if t > 0})
    assert len(changes) == 2 * (len(ratios) - 1)
    for k, start in enumerate(changes[::2], start=1):
        assert (rises[k - 1] + 2.5) * period < start < (rises[k] + 0.5) * period

    # the code before, at and after each change, bit by bit
    for bit, text in enumerate(bits):
        points = pwl_points(text)
        levels = [points[0][1]] + [level for _, level in points[2::2]]
        assert levels == [(ratio >> bit) & 1 for ratio in ratios]


@pytest.mark.parametrize("ratios", [[], [9, 10], [10, 17]])
def test_ratios_outside_the_range_fail(ratios):
    with pytest.raises(sim.SimError):
        div_pfd.ratio_steps(ratios, 1e-9)
