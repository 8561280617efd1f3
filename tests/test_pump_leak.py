"""Locked pump current bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import pump_leak
from leyrelock import measure, sim

PERIOD = pump_leak.PERIOD
EDGES = 2e-9 + PERIOD * np.arange(1, 4)

CELL = """* pump
.subckt cp up dn vcp vcn vdd vss
nm_out_p vcp up top vdd pmos_rvt l=20n nfin=4 $ switch
nm_other top dn vss vss nmos_lvt l=20n nfin=4
xamp vcp vcn ref out vdd vss amp
r_pair vcn mid {1Meg*rscale}
.ends cp
"""


def pulsed(steady, charge, width=100e-12, delay=50e-12):
    """A steady current and a rectangular pulse of charge just after each edge."""
    t = np.linspace(0, EDGES[-1] + PERIOD, 160001)
    current = np.full_like(t, steady)
    for edge in EDGES:
        inside = (t >= edge + delay) & (t < edge + delay + width)
        current[inside] += charge / width
    return t, current


def test_meter_netlist_meters_each_output_terminal():
    text, terminals = pump_leak.meter_netlist(CELL)
    print("meters:", [t.meter for t in terminals])
    assert [(t.device, t.output) for t in terminals] == [
        ("nm_out_p", "vcp"), ("xamp", "vcp"), ("xamp", "vcn"), ("r_pair", "vcn")]
    lines = text.splitlines()
    assert lines[0].startswith(".subckt cp_meter ")
    assert "nm_out_p vcp_nm_out_p_1 up top vdd pmos_rvt l=20n nfin=4" in lines
    assert "xamp vcp_xamp_1 vcn_xamp_2 ref out vdd vss amp" in lines
    assert "nm_other top dn vss vss nmos_lvt l=20n nfin=4" in lines
    for terminal in terminals:
        assert sum(line.split()[0] == terminal.meter for line in lines if line.split()) == 1
    assert lines[-1] == ".ends cp_meter"


def test_meter_netlist_needs_the_cell_and_an_output():
    with pytest.raises(sim.SimError):
        pump_leak.meter_netlist(CELL.replace("subckt cp ", "subckt other "))
    with pytest.raises(sim.SimError):
        pump_leak.meter_netlist(CELL.replace("vcp", "a").replace("vcn", "b"))


@pytest.mark.parametrize("steady, charge", [(30e-9, -0.2e-15), (-5e-9, 0.7e-15)])
def test_cycle_current_splits_pulse_and_idle(steady, charge):
    t, current = pulsed(steady, charge)
    part = pump_leak.cycle_current(t, current, EDGES)
    print(f"read {part}")
    assert part.charge == pytest.approx(steady * PERIOD + charge, abs=2e-19)
    window = pump_leak.PULSE_LEAD + pump_leak.PULSE_TAIL
    assert part.pulse == pytest.approx(steady * window + charge, abs=2e-19)
    assert part.idle == pytest.approx(steady, rel=1e-3)


def test_cycle_current_misses_a_pulse_before_the_window():
    # a pulse 0.5 ns ahead of the edge lies outside the pulse window
    t, current = pulsed(0.0, 1e-15, delay=-0.5e-9)
    part = pump_leak.cycle_current(t, current, EDGES)
    assert part.pulse == pytest.approx(0, abs=1e-20)
    assert part.idle > 0


@pytest.mark.parametrize("edges", [[], [np.nan], EDGES + 10 * PERIOD, [0.5e-9]])
def test_cycle_current_refuses_bad_edges(edges):
    t, current = pulsed(1e-9, 0)
    with pytest.raises(measure.MeasureError):
        pump_leak.cycle_current(t, current, edges)


def test_cycle_current_refuses_garbled_samples():
    t, current = pulsed(1e-9, 0)
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pump_leak.cycle_current(t, current, EDGES)
    with pytest.raises(measure.MeasureError):
        pump_leak.cycle_current(t[::-1], current, EDGES)


def filter_response(current, r, c1, c2, t):
    """Differential voltage of the filter driven by current into vcp and out of vcn, from rest."""
    step = t[1] - t[0]
    vd, inner = np.zeros_like(t), np.zeros_like(t)
    for k in range(1, t.size):
        through = (vd[k - 1] - inner[k - 1]) / r
        vd[k] = vd[k - 1] + step * (2 * current[k - 1] - through) / c2
        inner[k] = inner[k - 1] + step * through / c1
    return vd


@pytest.mark.parametrize("steady", [40e-9, -15e-9])
def test_filter_charges_rebuild_a_steady_current(steady):
    r, c1, c2 = 10e3, 9.1e-12, 0.3e-12
    t = np.arange(0, 6 * PERIOD, 0.1e-12)
    vd = filter_response(np.full_like(t, steady), r, c1, c2, t)
    edges = PERIOD * np.arange(1, 5)
    charges = pump_leak.filter_charges(t[::20], vd[::20], edges, r, c1, c2)
    print("charges a cycle:", charges)
    assert np.allclose(charges, steady * PERIOD, rtol=0.01)


def test_filter_charges_see_a_kick_whatever_the_relaxation():
    # a kick at each edge and nothing else gives its charge in every cycle, though vd climbs back after it
    r, c1, c2 = 10e3, 9.1e-12, 0.3e-12
    t = np.arange(0, 6 * PERIOD, 0.1e-12)
    edges = PERIOD * np.arange(1, 5)
    current = np.zeros_like(t)
    for edge in PERIOD * np.arange(6):
        current[(t >= edge) & (t < edge + 50e-12)] = -0.2e-15 / 50e-12
    vd = filter_response(current, r, c1, c2, t)
    charges = pump_leak.filter_charges(t[::20], vd[::20], edges, r, c1, c2)
    assert np.allclose(charges, -0.2e-15, rtol=0.01)
    with pytest.raises(measure.MeasureError):
        pump_leak.filter_charges(t, vd, edges, r, 0, c2)
    with pytest.raises(measure.MeasureError):
        pump_leak.filter_charges(t, vd, edges + 3 * PERIOD, r, c1, c2)


def test_settled_spur_by_hand():
    # 10 nA on 0.3 pF against 10 kOhm and 9.1 pF: 40 nA of first harmonic on about 2.1 kOhm
    spur = pump_leak.settled_spur_dbc(10e-9, 1e9, 10e3, 9.1e-12, 0.3e-12)
    w = 2 * math.pi * 250e6
    impedance = abs(1 / (1j * w * 0.3e-12 + 1 / (10e3 + 1 / (1j * w * 9.1e-12))))
    assert 2.0e3 < impedance < 2.2e3
    assert spur == pytest.approx(20 * math.log10(1e9 * 40e-9 * impedance / 250e6 / 2), abs=1e-9)
    assert pump_leak.settled_spur_dbc(-10e-9, 1e9, 10e3, 9.1e-12, 0.3e-12) == pytest.approx(spur)
    # twice the current is 6 dB more
    assert pump_leak.settled_spur_dbc(20e-9, 1e9, 10e3, 9.1e-12, 0.3e-12) == pytest.approx(spur + 6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        pump_leak.settled_spur_dbc(math.nan, 1e9, 10e3, 9.1e-12, 0.3e-12)
    with pytest.raises(measure.MeasureError):
        pump_leak.settled_spur_dbc(10e-9, 0, 10e3, 9.1e-12, 0.3e-12)


def test_spur_of_current_matches_the_loop_reading():
    # the ripple of a 250 MHz current on the filter, read as the loop bench reads vd
    r, c1, c2, kvco = 10e3, 9.1e-12, 0.3e-12, 1e9
    w = 2 * math.pi * 250e6
    impedance = 1 / (1j * w * c2 + 1 / (r + 1 / (1j * w * c1)))
    t = np.linspace(0, 10 * PERIOD, 40001)
    vd = abs(impedance) * 40e-9 * np.cos(w * t + 0.3)
    expected = measure.spur_dbc(t, vd, 250e6, kvco, 0, 10 * PERIOD)
    assert pump_leak.spur_of_current(40e-9, kvco, r, c1, c2) == pytest.approx(expected, abs=0.01)
    assert pump_leak.spur_of_current(0, kvco, r, c1, c2) == -math.inf


def test_read_edges_takes_the_last_whole_cycles():
    t = np.linspace(0, 10 * PERIOD, 200001)
    ref = np.where((t % PERIOD) < PERIOD / 2, 0.7, 0.0)
    fb = np.where(((t - 3e-12) % PERIOD) < PERIOD / 2, 0.7, 0.0)
    edges, error = pump_leak.read_edges(t, ref, fb, 0.7, 4)
    assert edges.size == 4
    assert edges[-1] + 3 * PERIOD / 4 <= t[-1]
    assert error == pytest.approx(3e-12, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        pump_leak.read_edges(t, ref, fb, 0.7, 12)


def test_rise_time_of_a_ramp():
    t = np.linspace(0, 3 * PERIOD, 300001)
    ramp = np.clip((t % PERIOD - 1e-9) / 30e-12, 0, 1) * 0.7
    assert pump_leak.rise_time(t, ramp, 0.7, 2) == pytest.approx(18e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        pump_leak.rise_time(t, ramp, 0.7, 5)
