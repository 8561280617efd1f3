import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import ring_seeds
from leyrelock import measure, seeds

CELL = """* test cell
.subckt pair a b vss
n_one a a vss vss nmos_lvt l=40n nfin=2 $ diode
n_two b a vss vss nmos_lvt l=40n nfin=2
r_load a b 1k
.ends pair
"""


def offsets(text):
    return [float(word.split("=")[1]) for line in text.splitlines() for word in line.split()
            if word.startswith("delvtrand=")]


def test_each_copy_draws_its_own_offsets():
    print("two copies of one cell draw four different offsets")
    text = seeds.seeded_copies(CELL, [("pair", "pair_a"), ("pair", "pair_b")], 3)
    assert ".subckt pair_a a b vss" in text and ".subckt pair_b a b vss" in text
    assert ".ends pair_a" in text and ".ends pair_b" in text
    drawn = offsets(text)
    assert len(drawn) == 4 and len(set(drawn)) == 4
    assert "r_load a b 1k" in text
    assert "$ diode" in text


def test_a_seed_repeats_and_another_differs():
    print("the same seed gives the same draws, another seed others")
    first = seeds.seeded_copies(CELL, [("pair", "pair_a")], 5)
    assert first == seeds.seeded_copies(CELL, [("pair", "pair_a")], 5)
    assert offsets(first) != offsets(seeds.seeded_copies(CELL, [("pair", "pair_a")], 6))


def test_draws_have_the_stated_sigma():
    print("offsets of 400 devices spread by about 15 mV")
    body = "\n".join(f"n_{k} a a vss vss nmos_lvt l=40n nfin=1" for k in range(400))
    text = seeds.seeded_copies(f".subckt many a vss\n{body}\n.ends many\n", [("many", "many_s")], 1)
    drawn = np.array(offsets(text))
    assert drawn.std() == pytest.approx(0.015, rel=0.1)
    assert abs(drawn.mean()) < 0.003


def test_a_missing_cell_or_a_nested_instance_fails():
    print("a cell that is not there, or one that holds an instance, is refused")
    with pytest.raises(ValueError):
        seeds.seeded_copies(CELL, [("nothing", "nothing_s")], 1)
    nested = ".subckt top a vss\nx1 a vss pair\n.ends top\n" + CELL
    with pytest.raises(ValueError):
        seeds.seeded_copies(nested, [("top", "top_s")], 1)


def test_extremes_in_either_order():
    print("the lowest and highest seeds, whatever the order of the values")
    values = {1: 3.9, 2: 4.2, 3: 4.05, 4: 3.7}
    reversed_values = dict(reversed(list(values.items())))
    for given in (values, reversed_values):
        assert seeds.extremes(given, 1) == [4]
        assert seeds.extremes(given, 2) == [4, 1]
        assert seeds.extremes(given, 1, lowest=False) == [2]


@pytest.mark.parametrize("values, count", [({1: 1.0}, 2), ({1: float("nan"), 2: 1.0}, 1), ({1: 1.0}, 0)])
def test_garbled_extremes_fail(values, count):
    with pytest.raises(measure.MeasureError):
        seeds.extremes(values, count)


def ring(frequency, current=-1e-3, stop=3e-9, points=6000):
    t = np.linspace(0, stop, points)
    return t, 0.2 * np.sin(2 * np.pi * frequency * t), np.full_like(t, current)


def test_cycle_figures_of_a_known_ring():
    print("a 2.5 GHz ring drawing 1 mA reads as such")
    frequency, current = ring_seeds.cycle_figures(*ring(2.5e9), 0.8e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert current == pytest.approx(1e-3, rel=1e-6)


def test_cycle_figures_tell_two_rings_apart():
    print("a ring at half the frequency reads half")
    slow = ring_seeds.cycle_figures(*ring(2.0e9), 0.8e-9)[0]
    fast = ring_seeds.cycle_figures(*ring(4.0e9), 0.8e-9)[0]
    assert fast / slow == pytest.approx(2.0, rel=1e-3)


def test_cycle_figures_start_after_start():
    print("edges before the start are not counted")
    t, v, current = ring(2.5e9)
    v = np.where(t < 0.8e-9, 0.2 * np.sin(2 * np.pi * 1e9 * t), v)
    assert ring_seeds.cycle_figures(t, v, current, 0.9e-9)[0] == pytest.approx(2.5e9, rel=1e-3)


def test_cycle_figures_need_enough_edges():
    t, v, current = ring(1e9, stop=2e-9)
    with pytest.raises(measure.MeasureError):
        ring_seeds.cycle_figures(t, v, current, 0.8e-9)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        ring_seeds.cycle_figures(t, v, current, 0.8e-9)


def test_oscillator_body_places_each_seeded_copy():
    print("the ring's cells sit on vdd_ring, each a copy of its own")
    _, names = ring_seeds.copy_names(True)
    body = ring_seeds.oscillator_body(names)
    lines = {line.split()[0]: line.split() for line in body.splitlines()}
    for k in range(1, 5):
        words = lines[f"xcell{k}"]
        assert words[-1] == f"delay_cell_xcell{k}"
        assert "vdd_ring" in words and "vdd_osc" not in words
    assert lines["xdac"][-1] == "band_dac_xdac" and "vdd_osc" in lines["xdac"]
    assert not any("vss" in words for words in lines.values())


def test_seed_free_deck_keeps_the_cells():
    print("the seed-free deck names the cells themselves")
    text = ring_seeds.deck(31, 0.3, False)
    assert " delay_cell\n" in text and " bias\n" in text and "_seeded" not in text
    seeded = ring_seeds.deck(31, 0.3, True, ".include seeds.sp")
    assert " bias_seeded\n" in seeded and " delay_cell_xcell4\n" in seeded


# Two runs on a line of 2 GHz/mA, and three seeds that it maps to 4.1, 4.3 and 4.5 GHz
RUNS = [(1.5e-3, 3.9e9), (1.7e-3, 4.3e9)]
CURRENTS = [1.6e-3, 1.7e-3, 1.8e-3]


def test_range_estimate_of_a_known_line():
    print("seeds mapped to 4.1, 4.3 and 4.5 GHz give 3.7 GHz at the top and 4.9 GHz at the bottom")
    mean, end, slope = seeds.range_estimate(CURRENTS, RUNS, lowest=True)
    assert slope == pytest.approx(2e12, rel=1e-9)
    assert mean == pytest.approx(4.3e9, rel=1e-9)
    assert end == pytest.approx(3.7e9, rel=1e-9)
    mean, end, _ = seeds.range_estimate(CURRENTS, RUNS, lowest=False)
    assert mean == pytest.approx(4.3e9, rel=1e-9)
    assert end == pytest.approx(4.9e9, rel=1e-9)


def test_range_estimate_in_either_order():
    print("the order of the seeds and of the runs does not change the estimate")
    for currents in (CURRENTS, CURRENTS[::-1]):
        for runs in (RUNS, RUNS[::-1]):
            for lowest, expected in ((True, 3.7e9), (False, 4.9e9)):
                assert seeds.range_estimate(currents, runs, lowest)[1] == pytest.approx(expected, rel=1e-9)


def test_range_estimate_fits_the_runs():
    print("a third run off the line moves the slope to the least-squares value")
    runs = RUNS + [(1.6e-3, 4.0e9)]
    _, _, slope = seeds.range_estimate(CURRENTS, runs)
    assert slope == pytest.approx(2e12, rel=1e-9)
    runs = [(1.5e-3, 3.9e9), (1.6e-3, 4.2e9), (1.7e-3, 4.3e9)]
    assert seeds.range_estimate(CURRENTS, runs)[2] == pytest.approx(2e12, rel=1e-9)
    runs = [(1.5e-3, 3.9e9), (1.6e-3, 4.0e9), (1.7e-3, 4.5e9)]
    assert seeds.range_estimate(CURRENTS, runs)[2] == pytest.approx(3e12, rel=1e-9)


@pytest.mark.parametrize("currents, runs", [
    ([1.6e-3], RUNS),
    ([1.6e-3, float("nan")], RUNS),
    ([1.6e-3, -1.7e-3], RUNS),
    (["1.6m", 1.7e-3], RUNS),
    (CURRENTS, RUNS[:1]),
    (CURRENTS, [(1.6e-3, 4.0e9), (1.6e-3, 4.2e9)]),
    (CURRENTS, [(1.5e-3, 4.3e9), (1.7e-3, 3.9e9)]),
    (CURRENTS, [(1.5e-3, 3.9e9), (1.7e-3, float("inf"))]),
    (CURRENTS, [(1.5e-3, 3.9e9, 0.0), (1.7e-3, 4.3e9, 0.0)]),
])
def test_garbled_range_estimate_fails(currents, runs):
    with pytest.raises(measure.MeasureError):
        seeds.range_estimate(currents, runs)
