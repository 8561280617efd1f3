import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import osc
from leyrelock import measure

# five bands at -0.3, 0 and +0.3 V in GHz, 300 MHz apart, all in use
TABLE = [[2.35, 2.55, 2.75], [2.65, 2.85, 3.05], [2.95, 3.15, 3.35], [3.25, 3.45, 3.65], [3.55, 3.75, 4.05]]


def shifted(drifts):
    """Frequencies at the other temperature, each band lower by its drift in MHz."""
    return {k: row[1] - drifts.get(k, 0.0) / 1e3 for k, row in enumerate(TABLE)}


def test_window_margin_without_drift():
    print("window margin of five bands that do not drift")
    figures = osc.window_margin(TABLE, shifted({}))

    # Each band reaches 200 MHz from its centre and is handed targets 150 MHz and a count away
    assert figures["window_margin_mhz"] == pytest.approx(50.0 - 15.6)
    assert figures["window_bound_mhz"] == pytest.approx(200.0 - 150.0 - 15.6)


def test_window_margin_with_a_uniform_drift():
    print("a drift of every band costs its full size")
    figures = osc.window_margin(TABLE, shifted({k: 60.0 for k in range(5)}))
    assert figures["window_margin_mhz"] == pytest.approx(50.0 - 15.6 - 60.0)
    assert figures["window_drift_mhz"] == pytest.approx(60.0)
    assert figures["window_band"] in (1, 2, 3, 4)
    assert figures["window_bound_mhz"] == pytest.approx(200.0 - 150.0 - 15.6 - 60.0)


def test_window_margin_takes_drift_of_either_sign():
    print("a drift downwards costs as much as one upwards")
    up = osc.window_margin(TABLE, shifted({k: 60.0 for k in range(5)}))
    down = osc.window_margin(TABLE, shifted({k: -60.0 for k in range(5)}))
    assert down["window_drift_mhz"] == pytest.approx(-60.0)
    assert down["window_margin_mhz"] == pytest.approx(up["window_margin_mhz"])
    assert down["window_band"] in (0, 1, 2, 3)


def test_window_margin_cut_at_the_range_ends():
    print("the lowest band is handed every target down to 2.5 GHz")
    # band 0 must reach 2.5 GHz at -0.3 V however far its centre lies above
    table = [list(row) for row in TABLE]
    table[0] = [2.56, 2.62, 2.75]
    other = {k: row[1] for k, row in enumerate(table)}
    figures = osc.window_margin(table, other)
    assert figures["window_band"] == 0
    assert figures["window_margin_mhz"] == pytest.approx(2500.0 - 2560.0)


def test_window_margin_picks_the_worst_band_in_either_order():
    print("the worst band is found wherever it sits")
    low = osc.window_margin(TABLE, shifted({1: -80.0, 3: 60.0}))
    high = osc.window_margin(TABLE, shifted({1: 60.0, 3: -80.0}))

    # A lone drift moves the two midpoints beside the band by half its size
    assert low["window_margin_mhz"] == pytest.approx(50.0 - 15.6 - 40.0)
    assert high["window_margin_mhz"] == pytest.approx(50.0 - 15.6 - 40.0)
    assert low["window_band"] in (0, 1)
    assert high["window_band"] in (2, 3)


@pytest.mark.parametrize("other", [{0: 2.5, 1: 2.6, 2: 2.7}, {0: 2.5, 1: 2.6, 2: math.nan, 3: 2.95},
                                   {0: 2.5, 1: 2.6, 2: -2.7, 3: 2.95}])
def test_window_margin_without_every_band_fails(other):
    print("a band missing or garbled at the other temperature fails")
    with pytest.raises(measure.MeasureError):
        osc.window_margin(TABLE, other)


def test_other_temperature_end():
    print("the other end is the one farther away")
    assert osc.other_end(125.0) == -40.0
    assert osc.other_end(-40.0) == 125.0
    assert osc.other_end(25.0) == 125.0


def settling_current(t, windows, taus):
    """Band current that steps to a new level at each window start and decays with tau."""
    current = np.full_like(t, 1e-6)
    level = 1e-6
    for (_, start, _), tau, target in zip(windows, taus, (50e-6, 80e-6, 50e-6)):
        after = t >= start
        current[after] = target + (level - target) * np.exp(-(t[after] - start) / tau)
        level = target
    return current


WINDOWS = [("enable", 2e-9, 400e-9), ("code_up", 400e-9, 500e-9), ("code_down", 500e-9, 600e-9)]


def test_settle_times_known_answer():
    print("settling of three exponentials with different time constants")
    t = np.linspace(0, 600e-9, 600001)
    taus = (10e-9, 1e-9, 2e-9)
    times = osc.settle_times(t, settling_current(t, WINDOWS, taus), WINDOWS)

    # Each step settles to 1% of its final value after tau times the log of the error ratio
    ratios = (abs(1e-6 - 50e-6) / 50e-6, abs(50e-6 - 80e-6) / 80e-6, abs(80e-6 - 50e-6) / 50e-6)
    for name, tau, ratio in zip(("enable", "code_up", "code_down"), taus, ratios):
        assert times[name] == pytest.approx(tau * math.log(ratio / 0.01), rel=0.01)


def test_settle_times_slow_step_fails():
    print("a step still moving at the end of its window fails")
    t = np.linspace(0, 600e-9, 60001)
    current = settling_current(t, WINDOWS, (10e-9, 40e-9, 2e-9))
    with pytest.raises(measure.MeasureError):
        osc.settle_times(t, current, WINDOWS)


@pytest.mark.parametrize("trim", ["nan", "short", "zero"])
def test_settle_times_garbled_current_fails(trim):
    print(f"a {trim} band current fails")
    t = np.linspace(0, 600e-9, 60001)
    current = settling_current(t, WINDOWS, (10e-9, 1e-9, 2e-9))
    if trim == "nan":
        current[1000] = math.nan
    elif trim == "short":
        t, current = t[:50000], current[:50000]
    else:
        current[:] = 0.0
    with pytest.raises(measure.MeasureError):
        osc.settle_times(t, current, WINDOWS)


def test_header_at_other_temperature(tmp_path):
    print("the header copy carries the other temperature")

    class Corner:
        pass

    corner = Corner()
    corner.workdir = tmp_path
    corner.temp = 125.0
    corner.header = [str(tmp_path / "header.spice")]
    Path(corner.header[0]).write_text("* ss\n.include models.pm\n.temp 125.0\n.param vdd=0.665\n")
    far = osc.at_temperature(corner, -40.0)
    text = Path(far.header[0]).read_text()
    assert ".temp -40.0" in text and ".temp 125" not in text and ".param vdd=0.665" in text
    assert far.temp == -40.0 and corner.temp == 125.0


def test_header_without_temperature_fails(tmp_path):
    print("a header with no temperature line fails")

    class Corner:
        pass

    corner = Corner()
    corner.workdir = tmp_path
    corner.header = [str(tmp_path / "header.spice")]
    Path(corner.header[0]).write_text("* ss\n.include models.pm\n")
    with pytest.raises(osc.sim.SimError):
        osc.at_temperature(corner, -40.0)


def test_warm_run_starts_the_buffer_bias_where_it_was_left():
    segments = osc.schedule([0.4e-9], osc.WARM_START)
    warm = {"xbuf_out.pbias": 0.3585, "xbuf_div.pbias": 0.3591}
    text = osc.deck(10, segments, control=(0.0,), warm=warm)
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert line == ".ic v(ckp)=0.3 v(ckn)=0 v(xbuf_out.pbias)=0.35850 v(xbuf_div.pbias)=0.35910"
    assert segments[0][0] == pytest.approx(osc.WARM_START)


def test_cold_run_waits_the_full_start():
    segments = osc.schedule([0.4e-9] * 3)
    text = osc.deck(10, segments)
    assert ".ic v(ckp)=0.3 v(ckn)=0\n" in text
    assert segments[0][0] == pytest.approx(osc.START) and osc.WARM_START < osc.START
    assert all(b[0] > a[1] for a, b in zip(segments, segments[1:]))


def test_segments_follow_each_control_value_period():
    segments = osc.schedule([0.5e-9, 0.25e-9])
    lengths = [end - start for start, end in segments]
    assert lengths[0] == pytest.approx(osc.SETTLE + (osc.CYCLES + 1) * 0.5e-9)
    assert lengths[1] == pytest.approx(osc.SETTLE + (osc.CYCLES + 1) * 0.25e-9)
    assert segments[1][0] == pytest.approx(segments[0][1] + osc.RAMP)


def test_estimates_must_match_the_control_values(tmp_path):
    corner = type("Corner", (), {"workdir": tmp_path})()
    with pytest.raises(osc.sim.SimError):
        osc.measure_band(corner, "band00", 0, [2e9, 2.5e9], 3e9, control=(-0.3, 0.0, 0.3))


def step_windows(text):
    """(first, width, fine, coarse) of each step window in deck text."""
    found = re.findall(r"first=(\S+) width=(\S+) fine=(\S+) coarse=(\S+)", text)
    return [tuple(float(x) for x in window) for window in found]


def test_settling_run_steps_finely_at_each_event():
    print("fine steps cover the enable and both code steps through to the end")
    windows = step_windows(osc.settle_steps())
    assert len(windows) == 2
    (first, width, fine, coarse), (code_first, code_width, _, _) = windows
    assert first == 0.0 and first + width > osc.SETTLE_ENABLE + 5e-9
    assert code_first < osc.SETTLE_CODE_UP and code_first + code_width >= osc.SETTLE_STOP
    assert fine == pytest.approx(5e-12) and coarse > fine


@pytest.mark.parametrize("times", [(12e-9, 10e-9, 20e-9), (0.0, 10e-9, 20e-9), (1e-9, 30e-9, 20e-9)])
def test_settling_steps_out_of_order_fail(times):
    print(f"fine steps at {times} fail")
    with pytest.raises(osc.sim.SimError):
        osc.settle_steps(*times)


def fake_sweep(monkeypatch, frequency):
    """measure_band that gives frequency(band, vd) in GHz, and the bands it was asked for, with their step guesses."""
    runs = []

    def measure_band(corner, name, band, low, high, control=osc.CONTROL, supply=0.0, warm=None, cycles=osc.CYCLES):
        runs.append((band, high))
        return [frequency(band, vd) for vd in control], {"warm": band}

    monkeypatch.setattr(osc, "measure_band", measure_band)
    return runs


def test_window_sweep_stops_at_the_first_band_above_the_range(monkeypatch):
    print("the window sweep runs upwards and stops one band past the output range")
    # band k spans 1.75 + 0.1 k to 2.35 + 0.1 k GHz, so bands 2 to 22 are in use
    runs = fake_sweep(monkeypatch, lambda band, vd: 2.05 + 0.1 * band + vd)
    table, warms = osc.sweep(None, 0.0, window=True)
    assert [band for band, _ in runs] == list(range(24))
    assert osc.bands_in_use(table, partial=True) == list(range(2, 23))
    assert table[23] == pytest.approx([4.05, 4.35, 4.65]) and all(row is None for row in table[24:])
    assert sorted(warms) == list(range(24)) and warms[7] == {"warm": 7}

    # each band steps as sized from the band below it, as in the full sweep
    assert dict(runs)[10] == pytest.approx(1.05e9 * 3.25)


def test_window_margin_of_a_partial_table_matches_the_full_one(monkeypatch):
    print("the bands left out of the window sweep do not move the window margin")
    full = [[2.05 + 0.1 * band + vd for vd in osc.CONTROL] for band in range(osc.BANDS)]
    partial = [row if 1 <= band <= 23 else None for band, row in enumerate(full)]
    other = {band: full[band][1] - 0.01 for band in range(2, 23)}
    assert osc.window_margin(partial, other) == pytest.approx(osc.window_margin(full, other))


def test_window_margin_without_a_neighbour_of_a_band_in_use_fails():
    print("a band in use whose neighbour was not run fails")
    full = [[2.05 + 0.1 * band + vd for vd in osc.CONTROL] for band in range(osc.BANDS)]
    partial = [row if 2 <= band <= 23 else None for band, row in enumerate(full)]
    other = {band: full[band][1] for band in range(2, 23)}
    with pytest.raises(measure.MeasureError):
        osc.window_margin(partial, other)


def test_partial_table_with_a_garbled_row_fails():
    print("a garbled row of a partial table fails")
    with pytest.raises(measure.MeasureError):
        osc.bands_in_use([None, [2.4, math.nan, 2.6], None], partial=True)
    with pytest.raises(measure.MeasureError):
        osc.bands_in_use([None, None], partial=True)
    with pytest.raises(measure.MeasureError):
        osc.bands_in_use([None, [2.4, 2.5, 2.6]])


def test_full_sweep_runs_every_band_upwards_from_the_one_below(monkeypatch):
    print("the full sweep runs every band in order and keeps each band's buffer bias")
    runs = fake_sweep(monkeypatch, lambda band, vd: 2.05 + 0.1 * band + vd)
    table, warms = osc.sweep(None, 0.0)
    assert [band for band, _ in runs] == list(range(osc.BANDS))
    assert table[5] == pytest.approx([2.25, 2.55, 2.85]) and warms[5] == {"warm": 5}
    assert dict(runs)[6] == pytest.approx(1.05e9 * 2.85)
