import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import model as model_bench  # noqa: E402
from leyrelock import blocks, charge, logic, measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def example_params():
    """A band every 65 MHz from 2.3 GHz at vd = 0, 0.8 GHz/V, and the nominal pump and filter."""
    bands = []
    for k in range(model.BANDS):
        f_zero = 2.3e9 + 65e6 * k
        bands.append([f_zero - 0.24e9, f_zero, f_zero + 0.24e9])
    return model.Params(
        corner="tt", vdd=0.7, bands=bands, band_tau=3e-6, band_fast_tau=2e-9,
        icp={code: code * model.ICP_STEP for code in model.ICP_CODES},
        pump_offset=[[code, vd, 0.0] for code in (10, 16) for vd in (-0.3, 0.0, 0.3)],
        leak_conductance=1e-9, pfd_reset=60e-12, pfd_delay=25e-12, div_delay=40e-12,
        r=10e3, c1=9.1e-12, c2=0.30e-12, r_cm=2e6, r_preset=20e3)


def free_run(tmp_path, params, n, band, stop, vd=0.0, levels=None, name="free"):
    """fb edges with the pump off and the filter held at vd by preset-free, leak-free standby."""
    params.leak_conductance = 0.0
    levels = {"pump_en": [(0, 0)], "pfd_rst": [(0, 1)], **(levels or {})}
    body = model.deck(params, n, stop, band=band, vd0=vd, levels=levels)
    columns, _ = model.simulate(body, tmp_path, name, stop)
    return measure.edges(columns[:, 0], columns[:, 2], params.vdd / 2)


# Parameters

def with_gains(params, gains):
    """The params with an in-lock gain at codes 10 and 16 and -0.3, 0, +0.3 V, gains in that order."""
    params.lock_gain = [[code, vd, g] for (code, vd), g in
                        zip([(c, v) for c in (10, 16) for v in (-0.3, 0.0, 0.3)], gains)]
    return params


def test_in_lock_gain_between_the_measured_points():
    params = with_gains(example_params(), [0.90, 0.95, 1.00, 0.60, 0.70, 0.80])
    assert params.in_lock_gain(10, 0.0) == pytest.approx(0.95)
    assert params.in_lock_gain(16, 0.15) == pytest.approx(0.75)
    assert params.in_lock_gain(13, 0.0) == pytest.approx(0.825)
    assert params.in_lock_gain(16, -0.3) == pytest.approx(0.60)
    # flat beyond the ends of the control and of the codes
    assert params.in_lock_gain(16, 0.5) == pytest.approx(0.80)
    assert params.in_lock_gain(8, -0.5) == pytest.approx(0.90)


def test_in_lock_gain_reads_its_entries_in_any_order():
    params = with_gains(example_params(), [0.90, 0.95, 1.00, 0.60, 0.70, 0.80])
    params.lock_gain.reverse()
    assert params.in_lock_gain(16, -0.15) == pytest.approx(0.65)
    assert params.in_lock_gain(10, 0.3) == pytest.approx(1.00)


@pytest.mark.parametrize("gains", [
    [],
    [[16, 0.0, 0.9]],
    [[c, v, 0.9] for c in (10, 16) for v in (-0.3, 0.0, 0.0)],
    [[c, v, -0.9] for c in (10, 16) for v in (-0.3, 0.0, 0.3)],
    [[c, v, math.nan] for c in (10, 16) for v in (-0.3, 0.0, 0.3)],
    [[c, v] for c in (10, 16) for v in (-0.3, 0.0, 0.3)],
])
def test_in_lock_gain_refuses_a_garbled_table(gains):
    params = example_params()
    params.lock_gain = gains
    with pytest.raises(model.ModelError):
        params.in_lock_gain(16, 0.0)


def test_parameters_round_trip(tmp_path):
    params = example_params()
    path = tmp_path / "params.json"
    params.to_json(path)
    assert next(iter(json.loads(path.read_text()))) == "generated"
    again = model.Params.from_json(path)
    assert again == params
    assert model.Params.from_json(path.read_text()) == params


def test_missing_or_garbled_parameters_fail(tmp_path):
    data = json.loads(example_params().to_json())
    del data["pfd_delay"]
    with pytest.raises(model.ModelError, match="pfd_delay"):
        model.Params.from_json(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.from_json('{"corner": ')
    params = example_params()
    params.bands = params.bands[:-1]
    with pytest.raises(model.ModelError):
        params.check()
    params = example_params()
    params.div_delay = float("nan")
    with pytest.raises(model.ModelError):
        params.check()


def test_band_interpolation_and_gain():
    params = example_params()
    params.bands[3] = [2.0e9, 2.3e9, 2.45e9]
    assert params.frequency(3, -0.15) == pytest.approx(2.15e9)
    assert params.frequency(3, 0.15) == pytest.approx(2.375e9)
    assert params.kvco(3, -0.1) == pytest.approx(1.0e9)
    assert params.kvco(3, 0.1) == pytest.approx(0.5e9)
    assert params.control_for(3, 2.15e9) == pytest.approx(-0.15)
    assert params.control_for(3, 2.375e9) == pytest.approx(0.15)
    assert params.control_for(3, 2.5e9) is None


def test_five_point_band_has_a_steep_middle():
    params = example_params()
    # a V2I that saturates: 2.5 GHz/V within 0.1 V of the middle, 0.5 GHz/V beyond
    params.bands[4] = [3.70e9, 3.80e9, 4.05e9, 4.30e9, 4.40e9]
    assert params.kvco(4, 0.05) == pytest.approx(2.5e9)
    assert params.kvco(4, -0.05) == pytest.approx(2.5e9)
    assert params.kvco(4, 0.2) == pytest.approx(0.5e9)
    assert params.kvco(4, -0.4) == pytest.approx(0.5e9)
    assert params.frequency(4, 0.2) == pytest.approx(4.35e9)
    assert params.control_for(4, 4.10e9) == pytest.approx(0.02)
    assert params.control_for(4, 3.75e9) == pytest.approx(-0.2)
    assert params.row(3) == pytest.approx([2.255e9, 2.415e9, 2.495e9, 2.575e9, 2.735e9])


# Oscillator and divider

def test_divided_frequency_follows_band_and_ratio(tmp_path):
    params = example_params()
    for n, band in ((16, 26), (10, 5), (13, 20)):
        fb = free_run(tmp_path, params, n, band, 200e-9, vd=0.1, name=f"free_{n}_{band}")
        want = params.frequency(band, 0.1) / n
        assert measure.frequency(fb[2:]) == pytest.approx(want, rel=2e-4)


def test_divided_frequency_on_a_five_point_band(tmp_path):
    params = example_params()
    params.bands[4] = [3.70e9, 3.80e9, 4.05e9, 4.30e9, 4.40e9]
    for vd in (0.05, -0.2):
        fb = free_run(tmp_path, params, 16, 4, 200e-9, vd=vd, name=f"five_{vd}")
        assert measure.frequency(fb[2:]) == pytest.approx(params.frequency(4, vd) / 16, rel=2e-4)


def test_first_fb_edge_after_release(tmp_path):
    params = example_params()
    release = 10e-9
    levels = {"div_rst": [(0, 1), (release, 1), (release + 20e-12, 0)]}
    fb = free_run(tmp_path, params, 16, 26, 30e-9, levels=levels, name="release")
    want = model.first_fb_edge(params, 16, 26, 0.0, release)
    assert fb[0] == pytest.approx(want, abs=4e-12)
    assert fb.size == 4


def test_release_with_the_ring_running_waits_for_its_edge(tmp_path):
    params = example_params()
    release = 10e-9
    levels = {"div_rst": [(0, 1), (release, 1), (release + 20e-12, 0)]}
    prompt = free_run(tmp_path, params, 16, 26, 30e-9, levels=levels, name="prompt")
    params.ring_wait = 150e-12
    waited = free_run(tmp_path, params, 16, 26, 30e-9, levels=levels, name="waited")
    assert waited[0] - prompt[0] == pytest.approx(150e-12, abs=3e-12)
    assert waited[0] == pytest.approx(model.first_fb_edge(params, 16, 26, 0.0, release), abs=4e-12)
    assert np.diff(waited) == pytest.approx(np.diff(prompt), abs=1e-12)


def test_release_before_the_ring_starts_does_not_wait(tmp_path):
    params = example_params()
    start = 10e-9
    levels = {"osc_en": [(0, 0), (start, 0), (start + 20e-12, 1)],
              "div_rst": [(0, 1), (start, 1), (start + 20e-12, 0)]}
    prompt = free_run(tmp_path, params, 16, 26, 30e-9, levels=levels, name="cold")
    params.ring_wait = 150e-12
    again = free_run(tmp_path, params, 16, 26, 30e-9, levels=levels, name="cold_wait")
    assert again[0] == pytest.approx(prompt[0], abs=1e-12)


def test_oscillator_enable_stops_fb(tmp_path):
    params = example_params()
    levels = {"osc_en": [(0, 1), (20e-9, 1), (20.02e-9, 0)]}
    fb = free_run(tmp_path, params, 16, 26, 60e-9, levels=levels, name="stopped")
    assert fb[-1] < 21e-9


def test_band_step_lags_without_band_fast(tmp_path):
    params = example_params()
    params.band_tau = 100e-9
    step = [(0, 0), (100e-9, 0), (100.02e-9, 1)]
    # band 10 to band 26 when bit 4 rises
    levels = {"band4": step}
    fb = free_run(tmp_path, params, 16, 10, 400e-9, levels=levels, name="lag")
    period = np.diff(fb)
    middle = np.searchsorted(fb, 200e-9)
    f_low, f_high = params.frequency(10, 0) / 16, params.frequency(26, 0) / 16
    # after one time constant the lag has gone 63% of the way
    assert 1 / period[middle] == pytest.approx(f_low + 0.63 * (f_high - f_low), rel=0.03)
    fast = free_run(tmp_path, params, 16, 10, 200e-9, name="fast",
                    levels={"band4": step, "band_fast": [(0, 1)]})
    assert 1 / np.diff(fast)[-1] == pytest.approx(f_high, rel=1e-3)


def test_kvco_and_frequency_scale(tmp_path):
    params = example_params()
    held = free_run(tmp_path, params, 16, 26, 200e-9, vd=0.2, name="held")
    params = example_params()
    body = model.deck(params, 16, 200e-9, band=26, vd0=0.2, kvco_scale=[(0, 0)], f_scale=[(0, 0.99)],
                      levels={"pump_en": [(0, 0)], "pfd_rst": [(0, 1)]})
    columns, _ = model.simulate(body, tmp_path, "scaled", 200e-9)
    fb = measure.edges(columns[:, 0], columns[:, 2], 0.35)
    assert measure.frequency(fb[2:]) == pytest.approx(0.99 * params.frequency(26, 0) / 16, rel=2e-4)
    assert measure.frequency(held[2:]) == pytest.approx(params.frequency(26, 0.2) / 16, rel=2e-4)


def test_gaps_hold_ref_and_fb_low(tmp_path):
    params = example_params()
    body = model.deck(params, 16, 100e-9, band=26, ref_gaps=[(20e-9, 40e-9)], fb_gaps=[(50e-9, 70e-9)],
                      levels={"pump_en": [(0, 0)]})
    columns, _ = model.simulate(body, tmp_path, "gaps", 100e-9)
    t = columns[:, 0]
    ref = measure.edges(t, columns[:, 1], 0.35)
    fb = measure.edges(t, columns[:, 2], 0.35)
    assert not np.any((ref > 20e-9) & (ref < 40e-9))
    assert not np.any((fb > 50e-9) & (fb < 70e-9))
    assert np.any(ref > 40e-9) and np.any(fb > 70e-9)


# Filter

def test_standby_droop_follows_the_leak(tmp_path, monkeypatch):
    params = example_params()
    params.leak_conductance = 2e-9
    stop = 2e-6
    levels = {"pump_en": [(0, 0)], "osc_en": [(0, 0)], "pfd_rst": [(0, 1)], "div_rst": [(0, 1)]}
    body = model.deck(params, 16, stop, band=26, vd0=0.3, levels=levels)
    columns, _ = model.simulate(body, tmp_path, "droop", stop)
    vd = columns[-1, 3] - columns[-1, 4]
    side = params.c1 + params.c2
    assert vd == pytest.approx(0.3 * math.exp(-2 * params.leak_conductance * stop / side), rel=2e-3)
    monkeypatch.setattr(model_bench, "STANDBY", stop)
    assert model_bench.standby_droop(params, 0.3) == pytest.approx(vd, rel=2e-3)


def test_held_standby_leaves_the_charge_of_the_whole_standby(tmp_path):
    params = example_params()
    params.leak_conductance = 2e-10
    held = copy.copy(params)
    held.leak_conductance = params.leak_conductance * model_bench.STANDBY / model_bench.HOLD
    levels = {"pump_en": [(0, 0)], "osc_en": [(0, 0)], "pfd_rst": [(0, 1)], "div_rst": [(0, 1)]}
    body = model.deck(held, 16, model_bench.HOLD, band=26, vd0=0.3, levels=levels)
    columns, _ = model.simulate(body, tmp_path, "held", model_bench.HOLD)
    vd = columns[-1, 3] - columns[-1, 4]
    assert vd == pytest.approx(model_bench.standby_droop(params, 0.3), rel=2e-3)
    assert vd < 0.3 * (1 - 2e-3)


def test_preset_takes_a_discharged_filter_to_vref(tmp_path):
    params = example_params()
    stop = 3e-6
    levels = {"pump_en": [(0, 0)], "preset": [(0, 1)], "pfd_rst": [(0, 1)]}
    body = model.deck(params, 16, stop, band=26, vcp0=0.0, vcn0=0.0, levels=levels)
    columns, _ = model.simulate(body, tmp_path, "preset", stop)
    assert columns[-1, 3] == pytest.approx(0.35, abs=2e-3)
    assert columns[-1, 4] == pytest.approx(0.35, abs=2e-3)


# Block measurement helpers

def test_leak_conductance_known_answer():
    side = 9.4e-12
    g = blocks.leak_conductance(-0.003, 0.3, side, 100e-6)
    assert 0.3 * math.exp(-2 * g * 100e-6 / side) == pytest.approx(0.297)
    assert blocks.leak_conductance(0.003, 0.3, side, 100e-6) < 0
    with pytest.raises(measure.MeasureError):
        blocks.leak_conductance(-0.4, 0.3, side, 100e-6)


def test_preset_resistance_known_answer():
    r = blocks.preset_resistance(500e-9, 10e-12, 0.35)
    assert r * 10e-12 * math.log(35) == pytest.approx(500e-9)
    with pytest.raises(measure.MeasureError):
        blocks.preset_resistance(0.0, 10e-12, 0.35)


def test_spice_numbers_and_netlist_values():
    assert blocks.spice_number("10k") == pytest.approx(1e4)
    assert blocks.spice_number("9.1p") == pytest.approx(9.1e-12)
    assert blocks.spice_number("2Meg") == pytest.approx(2e6)
    assert blocks.spice_number("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(measure.MeasureError):
        blocks.spice_number("ten")
    text = ".subckt lf vcp vcn vss\nr_p vcp zero_p {10k*rscale}\nc1_p zero_p vss {9.1p*cscale}\n.ends lf\n"
    scales = {"rscale": 1.2, "cscale": 0.8}
    assert blocks.element_value(text, "lf", "r_p", scales) == pytest.approx(12e3)
    assert blocks.element_value(text, "lf", "c1_p", scales) == pytest.approx(7.28e-12)
    with pytest.raises(measure.MeasureError):
        blocks.element_value(text, "lf", "c2_p", scales)
    with pytest.raises(measure.MeasureError):
        blocks.element_value(text, "pump", "r_p", scales)


def test_filter_values_with_the_spread():
    text = """.subckt lf vcp vcn vss
r_p vcp zero_p {10k*rscale}
c1_p zero_p vss {9.1p*cscale}
c2_p vcp vss {0.30p*cscale}
r_n vcn zero_n {10k*rscale}
c1_n zero_n vss {9.1p*cscale}
c2_n vcn vss {0.30p*cscale}
.ends lf
.subckt cp vcp vcn
r_cm_p cmfb_out cm_p {2Meg*rscale}
.ends cp
.subckt band_dac ib_osc
r_filter ib_osc vbn_filtered {1.2meg*rscale}
c_filter vbn_filtered vss {2.5p*cscale}
.ends band_dac
"""
    values = blocks.filter_values_in(text, {"rscale": 1.2, "cscale": 0.8})
    assert values["r"] == pytest.approx(12e3)
    assert values["c1"] == pytest.approx(9.1e-12 * 0.8)
    assert values["c2"] == pytest.approx(0.30e-12 * 0.8)
    assert values["r_cm"] == pytest.approx(2.4e6)
    assert values["band_r"] * values["band_c"] == pytest.approx(1.2e6 * 2.5e-12 * 0.96)
    with pytest.raises(measure.MeasureError, match="differ"):
        blocks.filter_values_in(text.replace("c1_n zero_n vss {9.1p", "c1_n zero_n vss {9.2p"),
                                {"rscale": 1.0, "cscale": 1.0})


def test_filter_values_of_the_project_netlist():
    class Corner:
        cells = [str(ROOT / "spice" / f"{leaf}.sp") for leaf in ("lf", "band_dac")]
        rscale, cscale = 1.0, 1.0
    values = blocks.filter_values(Corner())
    assert all(value > 0 for value in values.values())



def fake_pump(monkeypatch, gains, bad=None):
    """Linear PFD and pump whose charge slope is gains[code, vd] times 2 uA a code, at every run."""
    runs = []

    def current(corner, code, control=0.0, bias=True):
        runs.append(("current", code, control))
        return 2e-6 * code

    def curve(corner, errors, vd=0.0, name="charge", code=charge.N):
        runs.append((name, code, vd))
        slope = gains[code, vd] * 2e-6 * code
        return np.array([math.nan if (code, vd) == bad else slope * e + 0.01e-15 for e in errors])

    monkeypatch.setattr(blocks.pump, "pump_current", current)
    monkeypatch.setattr(blocks.charge, "charge_curve", curve)
    return runs


def test_gain_points_read_each_gain_in_its_own_run(monkeypatch):
    gains = {(10, -0.18): 0.93, (16, 0.0): 0.97, (11, 0.111): 0.95}
    runs = fake_pump(monkeypatch, gains)
    currents = {code: 2e-6 * code for code in model.ICP_CODES}
    points = blocks.gain_points(None, list(gains), currents, workers=1)
    assert [(p.code, p.control) for p in points] == list(gains)
    assert [p.gain for p in points] == pytest.approx(list(gains.values()))

    # one run a gain, each of its own name, and DC currents read only away from 0 V
    names = [run[0] for run in runs if run[0].startswith("gain_")]
    assert names == ["gain_icp10_vdm180", "gain_icp16_vdp000", "gain_icp11_vdp111"]
    assert sorted(run[1:] for run in runs if run[0] == "current") == [(10, -0.18), (11, 0.111)]


def test_charge_curve_is_read_at_icp_16_and_0_v(monkeypatch):
    runs = fake_pump(monkeypatch, {(16, 0.0): 0.9})
    errors, charges = blocks.charge_at_zero(None)
    assert list(errors) == sorted(charge.ERRORS)
    assert charges == pytest.approx(0.9 * 32e-6 * errors + 0.01e-15)
    assert runs == [("charge", 16, 0.0)]


def test_gain_point_refuses_a_missing_current_or_charge(monkeypatch):
    fake_pump(monkeypatch, {(12, 0.0): 1.0, (10, 0.3): 1.0}, bad=(10, 0.3))
    with pytest.raises(measure.MeasureError):
        blocks.gain_point(None, 12, 0.0, {16: 32e-6})
    with pytest.raises(measure.MeasureError):
        blocks.gain_point(None, 12, 0.0, {12: math.nan})
    with pytest.raises(measure.MeasureError):
        blocks.gain_point(None, 10, 0.3, {10: 20e-6})


# Band table

def fake_bands(monkeypatch, frequency):
    """Band runs that give frequency(band, vd) in Hz, and the list of (band, control) runs made."""
    runs = []

    def band_row(corner, band, guess, warm=None, control=model.CONTROL):
        lows, high = guess
        lows = list(lows) if np.ndim(lows) else [lows] * len(control)
        assert len(lows) == len(control) and high > max(lows)
        runs.append((band, tuple(control)))
        return [frequency(band, vd) for vd in control], band

    monkeypatch.setattr(blocks, "band_row", band_row)
    return runs


def test_band_table_reads_bands_outside_the_window_at_three_controls(monkeypatch):
    # band k spans 1.7 + 0.1 k to 2.3 + 0.1 k GHz, so bands 2 to 23 reach 2.5 to 4.0 GHz
    runs = fake_bands(monkeypatch, lambda band, vd: 2.0e9 + 0.1e9 * band + 1e9 * vd)
    table, top = blocks.band_table(None, workers=1, full=True)
    assert top == pytest.approx(5.4e9)
    controls = dict(runs)
    assert sorted(controls) == list(range(model.BANDS)) and len(runs) == model.BANDS
    assert runs[0] == (16, model.CONTROL)
    # the first band past the window in each direction is read in full, the rest at three controls
    assert [k for k in controls if controls[k] == blocks.ENDS] == [25, 26, 27, 28, 29, 30, 31, 0]
    assert all(len(table[k]) == 5 for k in range(1, 25))
    assert table[30] == pytest.approx([4.7e9, 5.0e9, 5.3e9])
    assert table[7] == pytest.approx([2.4e9, 2.6e9, 2.7e9, 2.8e9, 3.0e9])


def test_band_table_reruns_a_short_band_that_reaches_the_window(monkeypatch):
    def frequency(band, vd):
        # band 27 drops back into the window, and band 1 climbs into it
        shift = {27: -1.5e9, 1: 0.4e9}.get(band, 0.0)
        return 2.0e9 + 0.1e9 * band + 1e9 * vd + shift

    runs = fake_bands(monkeypatch, frequency)
    table, _ = blocks.band_table(None, workers=1, full=True)
    assert (27, blocks.ENDS) in runs and (27, model.CONTROL) in runs
    assert len(table[27]) == 5 and len(table[28]) == 3
    # band 1 reaches the window, so band 0 is the first below it and is read in full
    assert (1, blocks.ENDS) not in runs and len(table[0]) == 5


def test_band_table_past_the_window_from_the_middle_band(monkeypatch):
    # every band lies above the window, so the upper chain runs at three controls from its start
    runs = fake_bands(monkeypatch, lambda band, vd: 5.0e9 + 0.1e9 * band + 1e9 * vd)
    table, _ = blocks.band_table(None, workers=1, full=True)
    assert all(len(table[k]) == 3 for k in range(17, model.BANDS))
    assert all(len(table[k]) == 5 for k in range(17))
    assert len(runs) == model.BANDS


def test_band_table_stops_past_the_window_and_reads_the_top_band_alone(monkeypatch):
    # bands 2 to 23 reach 2.5 to 4.0 GHz; 1 and 24 are the first wholly outside it
    runs = fake_bands(monkeypatch, lambda band, vd: 2.0e9 + 0.1e9 * band + 1e9 * vd)
    table, top = blocks.band_table(None, workers=1)
    print("runs:", runs)
    assert runs[0] == (16, model.CONTROL)
    assert sorted(band for band, control in runs if control == model.CONTROL) == list(range(1, 25))
    assert (31, (blocks.SPAN,)) in runs and len(runs) == 25
    assert top == pytest.approx(5.4e9)
    assert all(table[k] is None for k in (0, *range(25, 32)))
    assert table[24] == pytest.approx([4.1e9, 4.3e9, 4.4e9, 4.5e9, 4.7e9])


def test_band_table_runs_a_band_that_the_search_counts_past_the_window(monkeypatch):
    # the upper chain stops at band 23, and band 16 runs slow, so the search counts band 24
    runs = fake_bands(monkeypatch, lambda band, vd: 2.1e9 + 0.1e9 * band + 1e9 * vd)
    table, top = blocks.band_table(None, workers=1)
    print("runs:", runs)
    assert (23, model.CONTROL) in runs and (24, blocks.ENDS) in runs
    assert table[24] == pytest.approx([4.2e9, 4.5e9, 4.8e9])
    assert all(table[k] is None for k in range(25, 31))
    assert top == pytest.approx(5.5e9)


def test_band_table_reruns_a_searched_band_that_reaches_the_window(monkeypatch):
    def frequency(band, vd):
        # band 24 drops back into the window
        return 2.1e9 + 0.1e9 * band + 1e9 * vd - (0.25e9 if band == 24 else 0.0)

    runs = fake_bands(monkeypatch, frequency)
    table, _ = blocks.band_table(None, workers=1)
    assert (24, blocks.ENDS) in runs and (24, model.CONTROL) in runs
    assert len(table[24]) == 5


def test_band_table_with_every_band_above_the_window(monkeypatch):
    runs = fake_bands(monkeypatch, lambda band, vd: 5.0e9 + 0.1e9 * band + 1e9 * vd)
    table, top = blocks.band_table(None, workers=1)
    assert all(len(table[k]) == 5 for k in range(17))
    assert all(table[k] is None for k in range(17, model.BANDS))
    # the top band is extrapolated from bands 15 and 16 to size its run, then read
    assert runs[-1] == (31, (blocks.SPAN,)) and top == pytest.approx(8.4e9)


def test_search_path_follows_the_bits_from_the_top():
    # band k runs at 3.01 + 0.05 k GHz, so 4.0 GHz lies between bands 19 and 20
    centre = {band: 3.01e9 + 0.05e9 * band for band in range(32)}
    counted, missing = blocks.search_path(centre, 4.0e9, margin=0.001)
    assert missing is None
    assert counted == {16, 24, 20, 18, 19}
    # within 5%, bands 16 to 23 can count either way, so more bands are followed
    wide, _ = blocks.search_path(centre, 4.0e9)
    assert counted < wide and {22, 23} <= wide and max(wide) == 24


def test_search_path_on_falling_readings_goes_the_other_way():
    centre = {band: 5.0e9 - 0.05e9 * band for band in range(32)}
    counted, _ = blocks.search_path(centre, 4.0e9, margin=0.001)
    assert 8 in counted and 24 not in counted


def test_search_path_names_the_first_band_not_read():
    centre = {band: 3.01e9 + 0.05e9 * band for band in range(17)}
    counted, missing = blocks.search_path(centre, 4.0e9, margin=0.001)
    assert missing == 24 and counted == {16, 24}


@pytest.mark.parametrize("centre, bands", [({16: math.nan}, 32), ({16: -1.0}, 32), ({}, 30)])
def test_search_path_refuses_garbled_readings(centre, bands):
    with pytest.raises(measure.MeasureError):
        blocks.search_path(centre, 4.0e9, bands=bands)


@pytest.mark.parametrize("row", [[], [2.6e9, math.nan, 2.8e9], [2.6e9, -1.0, 2.8e9]])
def test_reach_of_a_garbled_row_fails(row):
    with pytest.raises(measure.MeasureError):
        blocks.reaches(row)


def test_reach_of_rows_below_inside_and_above_the_window():
    assert not blocks.reaches([2.1e9, 2.3e9, 2.45e9])
    assert blocks.reaches([2.1e9, 2.3e9, 2.55e9])
    assert blocks.reaches([3.95e9, 4.1e9, 4.3e9])
    assert not blocks.reaches([4.05e9, 4.1e9, 4.3e9])
    # a falling row reaches as a rising one does
    assert blocks.reaches([4.3e9, 4.1e9, 3.95e9])


def test_pump_offset_runs_each_pump_alone(monkeypatch):
    calls = []

    def static_offset(corner, codes, levels, currents, name):
        calls.append((codes, levels, name))
        code, vd = codes[0], levels[0]
        return [blocks.pump.LockPoint(code, vd, currents[code], 1e-18 * code * (1 + vd), 0.0, 0.0)]

    monkeypatch.setattr(blocks.pump, "static_offset", static_offset)
    entries = blocks.pump_offset(None, {10: 20e-6, 16: 32e-6})
    assert [len(codes) + len(levels) for codes, levels, _ in calls] == [2] * 6
    assert len({name for _, _, name in calls}) == 6
    assert [entry[:2] for entry in entries] == [[c, v] for c in (10, 16) for v in (-0.3, 0.0, 0.3)]
    assert entries[5][2] == pytest.approx(16 * 1.3e-18)
    assert entries[0][2] == pytest.approx(10 * 0.7e-18)


def test_logic_script_reports_every_check_inside_the_run():
    script, entry, leave, stop = model_bench.logic_script()
    lines = [line.split() for line in script.splitlines()]
    polls = {words[-1]: float(words[0]) * 1e-6 + float(words[4]) * 1e-6 for words in lines if words[1] == "poll"}
    # the logic locks 7.87 us after enable and again 2.08 us after the standby exit
    assert 7.87e-6 < polls["cold_start_locked"] < entry
    assert leave - entry == pytest.approx(model_bench.HOLD)
    assert leave + 2.08e-6 < polls["relocked"] < stop


# Loop figures

def all_gains(params, gain=1.0, by_code=None):
    """A gain read at every operating point: gain, or by_code[N] where given."""
    by_code = by_code or {}
    return {model_bench.gain_key(n, vd): by_code.get(n, gain) for n, _, vd in model_bench.operating_points(params)}


def test_margin_sweep_covers_every_ratio_and_picks_worst_cases():
    params = example_params()
    cases = model_bench.sweep(params, all_gains(params))
    assert {case[0] for case in cases} == set(range(10, 17))
    # a steeper band has the wider bandwidth and the lower margin
    params.bands[26] = [3.88e9, 4.0e9, 4.48e9]
    steep = model_bench.sweep(params, all_gains(params))
    worst, low, high = model_bench.limits(steep)
    assert high[1] == 26 and worst[1] == 26 and low[1] != 26
    assert high[4] > max(c[4] for c in cases)
    assert params.control_for(26, 4.0e9) == pytest.approx(0.0)
    params.bands = [[f * 0.5 for f in row] for row in params.bands]
    with pytest.raises(measure.MeasureError):
        model_bench.sweep(params, {})


def test_margin_sweep_takes_the_in_lock_gain():
    params = example_params()
    full = model_bench.sweep(params, all_gains(params, 1.0))
    half = model_bench.sweep(params, all_gains(params, 0.5))
    assert [c[:3] for c in half] == [c[:3] for c in full]
    # half the pump current lowers the crossover, well short of halving it since the zero is below it
    ratios = [h[4] / f[4] for h, f in zip(half, full)]
    assert all(0.45 < r < 0.8 for r in ratios)
    # the gain of the ratio's own code is the one taken
    low_n16 = model_bench.sweep(params, all_gains(params, 1.0, {16: 0.5}))
    by_n = {}
    for mixed, f in zip(low_n16, full):
        by_n.setdefault(mixed[0], []).append(mixed[4] / f[4])
    assert all(r == pytest.approx(1.0) for r in by_n[10])
    assert all(r < 0.8 for r in by_n[16])


def test_margin_sweep_keeps_only_the_points_read():
    params = example_params()
    gains = all_gains(params)
    read = dict(list(gains.items())[:5])
    cases = model_bench.sweep(params, read)
    assert len(cases) == 5
    assert {model_bench.gain_key(c[0], c[2]) for c in cases} == set(read)
    with pytest.raises(measure.MeasureError):
        model_bench.sweep(params, {(16, 1.234): 1.0})


# Where the in-lock gain is read

def fake_points(monkeypatch, loop_gains):
    """Operating points (N, band, vd) with the given loop gains at an in-lock gain of 1.

    The crossover is the loop gain times the in-lock gain and the current scale, and the
    margin peaks at a loop gain of 7, so both ends of the range can set it.
    """
    monkeypatch.setattr(model_bench, "operating_points", lambda params: list(loop_gains))

    def figures(params, n, band, vd, gain, icp_scale=1.0):
        k = loop_gains[n, band, vd] * gain * icp_scale
        return 70 - 2 * abs(k - 7), k

    monkeypatch.setattr(model_bench, "margin_and_crossover", figures)


POINTS = {(12, 3, 0.1): 10.0, (13, 5, -0.2): 9.5, (14, 7, 0.0): 5.0, (15, 9, 0.2): 7.0}
KEYS = {model_bench.gain_key(point[0], point[2]): k for point, k in POINTS.items()}


def test_first_reads_are_the_ends_of_the_loop_gain(monkeypatch):
    fake_points(monkeypatch, POINTS)
    assert model_bench.gains_needed(None, {}) == [(12, 0.1), (14, 0.0)]
    # the steeper of two close points is read, in either order
    swapped = {**POINTS, (12, 3, 0.1): 9.5, (13, 5, -0.2): 10.0}
    fake_points(monkeypatch, swapped)
    assert model_bench.gains_needed(None, {}) == [(13, -0.2), (14, 0.0)]


def test_a_point_not_read_is_needed_only_if_the_bounds_let_it_set_a_figure(monkeypatch):
    fake_points(monkeypatch, POINTS)
    # read at equal gains, the point 5% below the steepest cannot pass it within 2.5%
    assert model_bench.gains_needed(None, {(12, 0.1): 1.0, (14, 0.0): 1.0}) == []
    # a low gain at the steepest point lets the next one pass it
    assert model_bench.gains_needed(None, {(12, 0.1): 0.9, (14, 0.0): 1.0}) == [(13, -0.2)]
    # a gain of 1.5 read at the least steep point widens the bounds, so both others are needed
    assert model_bench.gains_needed(None, {(12, 0.1): 1.0, (14, 0.0): 1.5}) == [(13, -0.2), (15, 0.2)]
    # once every point is read, nothing is left
    assert model_bench.gains_needed(None, {key: 1.0 for key in KEYS}) == []


@pytest.mark.parametrize("gains", [
    {(12, 0.1): math.nan, (14, 0.0): 1.0},
    {(12, 0.1): -1.0, (14, 0.0): 1.0},
    {(12, 0.1): "1.0"},
    {(11, 0.3): 1.0},
])
def test_garbled_or_misplaced_gains_fail(monkeypatch, gains):
    fake_points(monkeypatch, POINTS)
    with pytest.raises(measure.MeasureError):
        model_bench.gains_needed(None, gains)


def test_read_gains_reads_until_every_figure_is_set_by_a_read_point(monkeypatch):
    fake_points(monkeypatch, POINTS)
    truth = {(12, 0.1): 0.9, (13, -0.2): 1.0, (14, 0.0): 1.0, (15, 0.2): 0.95, (16, 0.05): 0.97}
    rounds = []

    def gain_points(corner, points, currents, workers=2):
        rounds.append(list(points))
        return [blocks.pump.GainPoint(code, vd, 1e-6, truth[code, vd]) for code, vd in points]

    monkeypatch.setattr(model_bench.blocks, "gain_points", gain_points)
    params = example_params()
    gains = model_bench.read_gains(None, params, 1, extra=[(16, 0.05)])
    assert rounds == [[(12, 0.1), (14, 0.0), (16, 0.05)], [(13, -0.2)]]
    assert gains == {key: truth[key] for key in rounds[0] + rounds[1]}


def test_gain_key_rounds_the_control_to_the_millivolt():
    assert model_bench.gain_key(11, -0.18037) == (11, -0.18)
    assert model_bench.gain_key(11, -0.0002) == (11, 0.0)
    assert str(model_bench.gain_key(11, -0.0002)[1]) == "0.0"


def test_edge_errors_and_lock_time():
    ref = model.PERIOD * np.arange(40)
    fb = ref + np.r_[np.full(10, 100e-12), np.full(10, 30e-12), np.full(20, -10e-12)]
    errors = model.edge_errors(ref, np.sort(fb))
    assert errors[0] == pytest.approx(100e-12)
    assert errors[-1] == pytest.approx(-10e-12)
    assert model.lock_time(ref, errors, 25e-12, 0.0) == pytest.approx(20 * model.PERIOD)
    assert model.lock_time(ref, -errors, 25e-12, 0.0) == pytest.approx(20 * model.PERIOD)
    assert model.lock_time(ref, errors, 25e-12, 0.0, hold=30) is None
    missing = model.edge_errors(ref, fb[:30])
    assert np.all(np.isnan(missing[31:]))
    assert model.lock_time(ref, missing, 25e-12, 0.0) is None
    with pytest.raises(measure.MeasureError):
        model.lock_time(ref[:5], errors[:5], 25e-12, 0.0)


def test_pfd_delay_and_reset_overlap(tmp_path):
    params = example_params()
    params.pfd_delay, params.pfd_reset = 30e-12, 70e-12
    vd = params.control_for(26, 16 * model.F_REF + 2e6)
    body = model.deck(params, 16, 60e-9, band=26, vd0=vd, levels={"pump_en": [(0, 0)]})
    columns, _ = model.simulate(body, tmp_path, "pfd", 60e-9, ("v(ref)", "v(fb)", "v(up)", "v(dn)"))
    t = columns[:, 0]
    ref = measure.edges(t, columns[:, 1], 0.35)
    fb = measure.edges(t, columns[:, 2], 0.35)
    up = measure.edges(t, columns[:, 3], 0.5)
    dn = measure.edges(t, columns[:, 4], 0.5)
    both_fall = measure.edges(t, np.minimum(columns[:, 3], columns[:, 4]), 0.5, rising=False)
    k = ref.size - 2
    first_up = up[np.searchsorted(up, ref[k])]
    assert first_up - ref[k] == pytest.approx(30e-12, abs=2e-12)
    first_dn = dn[np.searchsorted(dn, fb[-2])]
    assert first_dn - fb[-2] == pytest.approx(30e-12, abs=2e-12)
    clear = both_fall[-1]
    second = max(up[up < clear][-1], dn[dn < clear][-1])
    assert clear - second == pytest.approx(70e-12, abs=3e-12)


# Fixed runs from a partial parameter set

def partial_params(band=26, code=16):
    """One band and one code, with no standby, preset or band-lag figures."""
    full = example_params()
    bands = [None] * model.BANDS
    bands[band] = full.bands[band]
    return model.Params(
        corner="tt", vdd=0.7, bands=bands, band_tau=None, band_fast_tau=None, icp={code: full.icp[code]},
        pump_offset=[[code, 0.0, 0.0]], leak_conductance=None, pfd_reset=60e-12, pfd_delay=25e-12,
        div_delay=40e-12, r=10e3, c1=9.1e-12, c2=0.30e-12, r_cm=2e6, r_preset=None)


def test_partial_parameters_pass_only_the_fixed_check():
    params = partial_params()
    assert params.check(26, 16) is params
    with pytest.raises(model.ModelError):
        params.check()
    with pytest.raises(model.ModelError, match="band 25"):
        params.check(25, 16)
    with pytest.raises(model.ModelError, match="codes"):
        params.check(26, 12)
    with pytest.raises(model.ModelError):
        params.row(3)
    text = params.to_json()
    assert model.Params.from_json(text, band=26, code=16) == params
    with pytest.raises(model.ModelError):
        model.Params.from_json(text)


def test_partial_parameters_refuse_garbled_values():
    params = partial_params()
    params.bands[26] = [2.0e9, float("nan"), 2.4e9]
    with pytest.raises(model.ModelError):
        params.check(26, 16)
    params = partial_params()
    params.pump_offset = [[16, 0.0, 0.0], [10, 0.0, 0.0]]
    with pytest.raises(model.ModelError):
        params.check(26, 16)
    params = partial_params()
    params.pfd_delay = None
    with pytest.raises(model.ModelError, match="pfd_delay"):
        params.check(26, 16)


def test_full_check_still_asks_for_standby_and_preset():
    params = example_params()
    params.r_preset = None
    with pytest.raises(model.ModelError, match="r_preset"):
        params.check()
    params = example_params()
    params.icp.pop(12)
    with pytest.raises(model.ModelError, match="12"):
        params.check()


def test_deck_of_a_partial_set_needs_a_fixed_run():
    params = partial_params()
    body = model.deck(params, 16, 100e-9, band=26)
    assert "r_preset" not in body and "tau_band" not in body and "fz26=" in body and "fz25=" not in body
    with pytest.raises(model.ModelError):
        model.deck(params, 16, 100e-9, band=26, levels={"preset": [(0, 1)]})
    with pytest.raises(model.ModelError):
        model.deck(params, 16, 100e-9, band=25)


def test_partial_set_runs_like_the_full_one(tmp_path):
    params = partial_params()
    params.charge_errors = [-100e-12, 0.0, 100e-12]
    params.charge_values = [-100e-12 * params.icp[16], 0.0, 100e-12 * params.icp[16]]
    full = example_params()
    vd0 = full.control_for(26, 16 * model.F_REF)
    _, partial_errors = model.phase_step(params, 16, 26, vd0, 200e-12, 30, workdir=tmp_path / "partial")
    _, full_errors = model.phase_step(full, 16, 26, vd0, 200e-12, 30, workdir=tmp_path / "full")
    assert np.max(np.abs(partial_errors - full_errors)) < 0.5e-12


def test_constant_offset_of_one_code_and_control():
    params = partial_params()
    params.pump_offset = [[16, -0.05, 0.4e-15]]
    assert model.pump_offset(params) == f"({0.4e-15 / model.PERIOD:.6e})"
    assert model.pump_current(params)[1] == f"{params.icp[16]:.6e}"


# Agreement of model and transistors

def test_agreement_known_answer():
    transistor = np.array([200, 120, 40, -10, -20, -5]) * 1e-12
    model_errors = np.array([200, 110, 46, -10, -14, -5]) * 1e-12
    pct, cycle = model.agreement(model_errors, transistor, 200e-12)
    assert pct == pytest.approx(5.0)
    assert cycle == 1
    again, _ = model.agreement(transistor, model_errors, 200e-12)
    assert again == pytest.approx(pct)


def test_agreement_sees_a_factor_of_two_and_a_sign():
    transistor = np.array([200, 120, 40, -10]) * 1e-12
    doubled = transistor.copy()
    doubled[1:] *= 2
    assert model.agreement(doubled, transistor, 200e-12)[0] == pytest.approx(60.0)
    flipped = transistor.copy()
    flipped[1:] *= -1
    assert model.agreement(flipped, transistor, 200e-12)[0] == pytest.approx(120.0)
    assert model.agreement(transistor, transistor, -200e-12)[0] == 0.0


@pytest.mark.parametrize("model_errors, transistor, step", [
    ([], [], 200e-12),
    ([1e-12, 2e-12], [1e-12], 200e-12),
    ([1e-12, float("nan")], [1e-12, 2e-12], 200e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], [1e-12, 2e-12], float("nan")),
])
def test_agreement_refuses_missing_or_garbled_input(model_errors, transistor, step):
    with pytest.raises(measure.MeasureError):
        model.agreement(model_errors, transistor, step)


def test_progress_lines_of_a_paused_run(tmp_path, capsys):
    assert model.progress_time("@@reached 2429.1\n") == pytest.approx(2429.1)
    assert model.progress_time("reached_ns = 5.049e+03\n") is None
    script = model.control_script(5e-6, ("v(ref)", "v(fb)"), tmp_path / "run.dat", points=1000)
    assert script.count("resume") == 1 and script.count("\nrun\n") == 1
    assert "while progress_reached < 4.999999995e-06" in script

    # A short run pauses a few times, prints where it is and still reaches its end
    body = model.deck(example_params(), 16, 60e-9, band=26)
    columns, _ = model.simulate(body, tmp_path, "paused", 60e-9, points=300)
    lines = [line for line in capsys.readouterr().out.splitlines() if "reached" in line]
    assert len(lines) >= 2 and all(line.endswith("of 60 ns") for line in lines)
    assert columns[-1, 0] == pytest.approx(60e-9)


def test_exit_record_reads_the_corner_line(tmp_path):
    path = tmp_path / "standby_exit.csv"
    path.write_text("# generated\ncorner,restart_ns,relock_ns,label\nff,1.003,180.0,x\nss,0.809,230.0,x\n")
    assert model_bench.exit_record("ss", path) == (pytest.approx(0.809e-9), pytest.approx(230e-9))
    assert model_bench.exit_record("ff", path) == (pytest.approx(1.003e-9), pytest.approx(180e-9))
    with pytest.raises(measure.MeasureError, match="0 lines"):
        model_bench.exit_record("tt", path)
    with pytest.raises(measure.MeasureError, match="no standby exit record"):
        model_bench.exit_record("ss", tmp_path / "missing.csv")
    path.write_text("corner,restart_ns,relock_ns\nss,0.8,\n")
    with pytest.raises(measure.MeasureError, match="numbers"):
        model_bench.exit_record("ss", path)
    path.write_text("corner,restart_ns,relock_ns\nss,300,200\n")
    with pytest.raises(measure.MeasureError, match="do not pair"):
        model_bench.exit_record("ss", path)


def test_ring_restart_delays_only_the_rise_of_osc_en():
    params = example_params()
    params.restart = 0.8e-9
    lines = model.ring_restart(params)
    assert "rise_delay=8.0000e-10 fall_delay=1e-12" in lines
    assert "a_ring_out [osc_ring_d] [osc_ring] ring_out" in lines
    params.restart = 0.0
    assert "rise_delay=1.0000e-12" in model.ring_restart(params)
    for bad in (-1e-9, 2e-6, math.nan):
        params.restart = bad
        with pytest.raises(model.ModelError, match="restart"):
            params.check()


def test_ring_wait_from_the_first_error_of_an_exit():
    assert model.ring_wait(178e-12, 20e-12, 12e-12) == pytest.approx(146e-12)
    assert model.ring_wait(241e-12, 25e-12) == pytest.approx(241e-12 - 25e-12 - model.LOGIC_LINE)
    for first, delay in ((30e-12, 20e-12), (1.2e-9, 20e-12), (math.nan, 20e-12), (178e-12, None)):
        with pytest.raises(model.ModelError):
            model.ring_wait(first, delay)


def test_ring_wait_reaches_the_model_and_is_checked():
    params = example_params()
    params.ring_wait = 142e-12
    assert "ring_wait=1.420000e-10" in model.oscillator_model(params)
    for bad in (-1e-12, 2e-9, math.nan, None):
        params.ring_wait = bad
        with pytest.raises(model.ModelError, match="ring wait"):
            params.check()


def test_logic_line_delay_matches_the_cosim_lines(tmp_path):
    params = example_params()
    vvp = logic.build(tmp_path / "logic")
    script = tmp_path / "enable.script"
    script.write_text("0.05 write NDIV 16\n0.1 write CTRL enable\n")
    block = logic.cosim_block(vvp, script, vdd=params.vdd)
    stop = 0.3e-6
    body = model.deck(params, 16, stop, logic=block)
    columns, _ = model.simulate(body, tmp_path, "line", stop, ("v(ref)", "v(osc_en)"))
    t = columns[:, 0]
    rises = measure.edges(t, columns[:, 2], params.vdd / 2)
    ref = measure.edges(t, columns[:, 1], params.vdd / 2)
    assert rises.size == 1
    line = rises[0] - ref[ref < rises[0]][-1]
    print(f"osc_en {line * 1e12:.2f} ps after the reference edge")
    assert line == pytest.approx(model.LOGIC_LINE, abs=2e-12)


def test_held_standby_scales_only_the_leak_of_a_copy():
    params = example_params()
    held = model.held_standby(params, 100e-6, 20e-6)
    assert held.leak_conductance == pytest.approx(5 * params.leak_conductance)
    assert params.leak_conductance == example_params().leak_conductance
    assert held.c1 == params.c1 and held.bands == params.bands
    for standby, hold in ((20e-6, 100e-6), (100e-6, 0.0), (math.nan, 2e-6)):
        with pytest.raises(model.ModelError):
            model.held_standby(params, standby, hold)


def undershoot(first=180e-12, count=60):
    """An exit's error: a decay from `first` and an undershoot to -25.8 ps, outside 25 ps at edges 14 to 18."""
    k = np.arange(count)
    return first * np.exp(-k / 3.5) - 29e-12 * (k / 12) * np.exp(1 - k / 12)


def test_held_edges_ends_the_first_run_inside_the_band():
    errors = [100e-12, 30e-12, 10e-12, -10e-12, -26e-12, 5e-12, 5e-12, 5e-12, 5e-12, 40e-12]
    assert model.held_edges(errors, 25e-12, 4) == 9
    assert model.held_edges(errors, 25e-12, 2) == 4
    assert model.held_edges(errors, 25e-12, 5) is None
    assert model.held_edges([10e-12, math.nan, 10e-12, 10e-12], 25e-12, 2) == 4
    assert model.held_edges(undershoot(), 25e-12, 20) == 39


def test_exit_agreement_is_a_share_of_the_first_transistor_error():
    transistor = undershoot()

    # a known difference of 9 ps at edge 3
    behavioural = transistor.copy()
    behavioural[3] += 9e-12
    pct, worst, count = model.exit_agreement(behavioural, transistor)
    assert pct == pytest.approx(100 * 9 / 180)
    assert (worst, count) == (3, 40)

    # twice the error, or the error of the other sign
    assert model.exit_agreement(2 * transistor, transistor)[0] == pytest.approx(100.0)
    assert model.exit_agreement(transistor, 2 * transistor)[0] == pytest.approx(50.0)
    assert model.exit_agreement(-transistor, transistor)[0] == pytest.approx(200.0)
    assert model.exit_agreement(transistor, -transistor)[0] == pytest.approx(200.0)


def test_exit_agreement_picks_the_worst_edge_first_or_last():
    transistor = undershoot()
    early = transistor.copy()
    early[0] -= 20e-12
    early[39] += 10e-12
    late = transistor.copy()
    late[0] -= 10e-12
    late[39] += 20e-12
    assert model.exit_agreement(early, transistor)[:2] == (pytest.approx(100 * 20 / 180), 0)
    assert model.exit_agreement(late, transistor)[:2] == (pytest.approx(100 * 20 / 180), 39)

    # an edge past the window does not count
    beyond = transistor.copy()
    beyond[40] += 50e-12
    assert model.exit_agreement(beyond, transistor)[:2] == (0.0, 0)


def test_exit_agreement_runs_on_until_both_hold_the_band():
    transistor = undershoot()
    slow = transistor.copy()
    slow[25] = -27e-12
    slow[44] = 20e-12
    assert model.held_edges(slow) == 46
    pct, worst, count = model.exit_agreement(slow, transistor)
    assert (worst, count) == (44, 46)
    assert pct == pytest.approx(100 * (20e-12 - transistor[44]) / 180e-12)

    # the window follows the transistors as well, scaled by their own first error
    pct, worst, count = model.exit_agreement(transistor, slow)
    assert (worst, count) == (44, 46)
    with pytest.raises(model.ModelError, match="never holds"):
        model.exit_agreement(slow[:45], transistor[:45])

    # a quick relock still takes the first 40 edges
    quick = np.concatenate([[180e-12], np.full(59, 5e-12)])
    assert model.exit_agreement(quick, quick)[2] == 40
    with pytest.raises(model.ModelError, match="40 needed"):
        model.exit_agreement(quick[:39], quick[:39])

def test_exit_agreement_fails_on_bad_input():
    transistor = undershoot()
    with pytest.raises(model.ModelError, match="do not pair"):
        model.exit_agreement(transistor[:59], transistor)
    with pytest.raises(model.ModelError, match="do not pair"):
        model.exit_agreement(transistor, transistor[:59])
    gap = transistor.copy()
    gap[17] = math.nan
    with pytest.raises(model.ModelError, match="edge 17"):
        model.exit_agreement(gap, transistor)
    with pytest.raises(model.ModelError, match="edge 17"):
        model.exit_agreement(transistor, gap)
    with pytest.raises(model.ModelError, match="20 edges"):
        model.exit_agreement(np.full(60, 60e-12), transistor)
    with pytest.raises(model.ModelError, match="scale"):
        model.exit_agreement(transistor[1:] * 0.01, transistor[1:] * 0.01)
    with pytest.raises(model.ModelError, match="scale"):
        model.exit_agreement([], [])


def test_recorded_exit_figures_read_the_corner_line(tmp_path):
    path = tmp_path / "standby_exit.csv"
    path.write_text("# generated\ncorner,relock_ns,model_relock_ns,ring_wait_ps,agreement_pct\n"
                    "ff,116.0,112.0,171.35,3.21\nss,172.0,160.0,196.02,12.50\n")
    assert model.recorded_exit_agreement(path, "ss") == pytest.approx(12.5)
    assert model.recorded_exit_agreement(path, "ff") == pytest.approx(3.21)
    assert model.recorded_ring_wait(path, "ss") == pytest.approx(196.02e-12)
    assert model.recorded_ring_wait(path, "ff") == pytest.approx(171.35e-12)
    assert model.exit_figure(path, "ff", "model_relock_ns") == pytest.approx(112.0)
    for read in (model.recorded_exit_agreement, model.recorded_ring_wait):
        with pytest.raises(model.ModelError, match="0 lines"):
            read(path, "tt")
        with pytest.raises(model.ModelError, match="no standby exit record"):
            read(tmp_path / "missing.csv", "ss")

    # garbled, empty, missing or out-of-range values
    for line in ("ss,172.0,160.0,19x6,1.2.5", "ss,172.0,160.0,,", "ss,172.0,160.0,nan,inf"):
        path.write_text(f"corner,relock_ns,model_relock_ns,ring_wait_ps,agreement_pct\n{line}\n")
        for read in (model.recorded_exit_agreement, model.recorded_ring_wait):
            with pytest.raises(model.ModelError, match="ss"):
                read(path, "ss")
    path.write_text("corner,relock_ns\nss,172.0\n")
    with pytest.raises(model.ModelError, match="agreement_pct"):
        model.recorded_exit_agreement(path, "ss")
    path.write_text("corner,ring_wait_ps,agreement_pct\nss,-3.0,-1.0\nff,1500.0,1.0\n")
    with pytest.raises(model.ModelError, match="negative"):
        model.recorded_exit_agreement(path, "ss")
    for corner in ("ss", "ff"):
        with pytest.raises(model.ModelError, match="outside"):
            model.recorded_ring_wait(path, corner)
    path.write_text("corner,ring_wait_ps,agreement_pct\nss,150.0,1.0\nss,150.0,1.0\n")
    with pytest.raises(model.ModelError, match="2 lines"):
        model.recorded_exit_agreement(path, "ss")


def band_waves(codes, period=4e-9, vdd=0.7, step=0.1e-9):
    """Reference clock and band bits that change to each code in turn just after a rising edge."""
    t = np.arange(0, period * len(codes), step)
    ref = np.where((t % period) < period / 2, vdd, 0.0)
    ref[0] = 0.0
    index = np.minimum((t // period).astype(int), len(codes) - 1)
    held = np.asarray(codes)[index]
    bits = [np.where((held >> weight) & 1, vdd, 0.0) for weight in range(5)]
    return t, ref, bits


def test_bands_driven_reads_each_code_once():
    print("band codes at the reference edges")
    t, ref, bits = band_waves([16, 24, 20, 22, 21, 21, 22])
    assert model_bench.bands_driven(t, ref, bits, 0.7) == [16, 20, 21, 22, 24]


def test_bands_driven_keeps_bit_order():
    print("band bits weighted from band0 up")
    t, ref, bits = band_waves([1, 1, 1])
    assert model_bench.bands_driven(t, ref, bits, 0.7) == [1]
    assert model_bench.bands_driven(t, ref, bits[::-1], 0.7) == [16]


def test_bands_driven_refuses_bad_input():
    print("band codes from garbled runs")
    t, ref, bits = band_waves([3, 5])
    with pytest.raises(measure.MeasureError):
        model_bench.bands_driven(t, ref, bits[:4], 0.7)
    with pytest.raises(measure.MeasureError):
        model_bench.bands_driven(t, np.zeros_like(ref), bits, 0.7)
    bits[2] = np.full_like(bits[2], np.nan)
    with pytest.raises(measure.MeasureError):
        model_bench.bands_driven(t, ref, bits, 0.7)
