"""Pump bench measurements"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import pump
from leyrelock import measure, sim

# currents into the held outputs, in amperes
POINT = pump.SweepPoint(idle_p=10e-9, idle_n=-10e-9, up_p=50e-6, up_n=-48e-6,
                        dn_p=-49e-6, dn_n=51e-6)


def sweep_figures(points):
    figures = {}
    for k, point in enumerate(points):
        for field, value in point._asdict().items():
            phase, side = field.split("_")
            figures[f"{phase}_{side}{k}"] = value
    return figures


def test_sweep_point_currents():
    assert POINT.up == pytest.approx(49e-6)
    assert POINT.dn == pytest.approx(-50e-6)
    assert POINT.overlap == pytest.approx(2e-6)
    assert pump.mismatch_pct(POINT.up, POINT.dn) == pytest.approx(100 / 49.5)


def test_sweep_points_keep_their_order():
    other = POINT._replace(up_p=40e-6)
    points = pump.sweep_points(sweep_figures([POINT, other]), 2, "sweep")
    assert points == [POINT, other]


@pytest.mark.parametrize("key", ["up_p0", "dn_n1", "idle_p1"])
def test_sweep_figure_missing_fails(key):
    figures = sweep_figures([POINT, POINT])
    del figures[key]
    with pytest.raises(sim.SimError):
        pump.sweep_points(figures, 2, "sweep")


def test_sweep_figure_not_a_number_fails():
    figures = sweep_figures([POINT])
    figures["dn_p0"] = math.nan
    with pytest.raises(sim.SimError):
        pump.sweep_points(figures, 1, "sweep")


def test_offset_of_pulse_charge_and_idle_load():
    # -0.5 fC from the pulses and 70 nA over 4 ns leave -0.22 fC against 50 uA
    point = pump.LockPoint(code=16, control=-0.3, current=50e-6, pulse_charge=-0.5e-15,
                           idle_current=70e-9, common_current=0.0)
    assert point.net_charge == pytest.approx(-0.22e-15)
    assert point.offset == pytest.approx(4.4e-12)
    assert point._replace(current=31.25e-6).offset == pytest.approx(7.04e-12)


def test_lock_points_take_off_the_idle_current():
    # two measured cycles of 4 ns, each side with 1 fC of pulse charge of its own sign
    figures = {"q_p0": 2 * (1e-15 + 20e-9 * 4e-9), "i_p0": 20e-9,
               "q_n0": 2 * (-1e-15 - 20e-9 * 4e-9), "i_n0": -20e-9}
    point, = pump.lock_points(figures, [(16, 0.3)], {10: 30e-6, 16: 50e-6}, 2, "lock")
    assert (point.code, point.control, point.current) == (16, 0.3, 50e-6)
    assert point.pulse_charge == pytest.approx(1e-15)
    assert point.idle_current == pytest.approx(20e-9)
    assert point.common_current == pytest.approx(0.0, abs=1e-15)
    assert point.offset == pytest.approx(-(1e-15 + 80e-18) / 50e-6)


def test_lock_points_common_mode():
    figures = {"q_p0": 2 * 0.4e-15, "i_p0": 0.0, "q_n0": 2 * 0.4e-15, "i_n0": 0.0}
    point, = pump.lock_points(figures, [(10, 0.0)], {10: 30e-6}, 2, "lock")
    assert point.pulse_charge == pytest.approx(0.0, abs=1e-24)
    assert point.common_current == pytest.approx(100e-9)


GOOD_LOCK = {"q_p0": 1e-15, "i_p0": 0.0, "q_n0": 1e-15, "i_n0": 0.0}


@pytest.mark.parametrize("figures, currents, cycles", [
    ({"q_p0": 1e-15, "i_p0": 0.0, "q_n0": 1e-15}, {16: 50e-6}, 2),
    ({"q_p0": 1e-15, "i_p0": 0.0, "q_n0": math.inf, "i_n0": 0.0}, {16: 50e-6}, 2),
    (GOOD_LOCK, {16: 50e-6}, 0),
    (GOOD_LOCK, {10: 30e-6}, 2),
    (GOOD_LOCK, {16: math.nan}, 2),
    (GOOD_LOCK, {16: -50e-6}, 2),
])
def test_garbled_lock_figures_fail(figures, currents, cycles):
    with pytest.raises((sim.SimError, measure.MeasureError)):
        pump.lock_points(figures, [(16, 0.0)], currents, cycles, "lock")


def test_worst_offset_in_either_order():
    small = pump.LockPoint(16, 0.3, 50e-6, -0.1e-15, 0.0, 0.0)
    large = pump.LockPoint(10, -0.3, 31.25e-6, 0.3e-15, 0.0, 0.0)
    assert pump.worst_offset([small, large]) is large
    assert pump.worst_offset([large, small]) is large
    # a larger negative offset wins over a smaller positive one
    negative = large._replace(pulse_charge=-0.4e-15)
    assert pump.worst_offset([large, negative]) is negative


@pytest.mark.parametrize("points", [[], [pump.LockPoint(16, 0.0, 50e-6, math.nan, 0.0, 0.0)]])
def test_worst_offset_without_points_fails(points):
    with pytest.raises(measure.MeasureError):
        pump.worst_offset(points)


def test_systematic_mismatch_takes_the_worst_code(monkeypatch):
    tables = {10: [0.1, 0.4, 0.2], 16: [0.3, 0.1, 0.0]}
    monkeypatch.setattr(pump, "sweep", lambda corner, name, code: (None, tables[code], None))
    assert pump.systematic_mismatch(None, (10, 16)) == (0.4, tables)
    assert pump.systematic_mismatch(None, (16, 10))[0] == 0.4
    tables[16][2] = 0.6
    assert pump.systematic_mismatch(None, (10, 16))[0] == 0.6


def test_systematic_mismatch_of_a_garbled_sweep_fails(monkeypatch):
    monkeypatch.setattr(pump, "sweep", lambda corner, name, code: (None, [0.1, math.nan], None))
    with pytest.raises(measure.MeasureError):
        pump.systematic_mismatch(None, (10,))


def test_pump_current_is_the_mean_of_up_and_dn(monkeypatch):
    monkeypatch.setattr(pump, "sweep_run", lambda *args, **kwargs: [POINT])
    assert pump.pump_current(None, 16) == pytest.approx(49.5e-6)


def test_pump_current_of_currents_that_do_not_oppose_fails(monkeypatch):
    same = POINT._replace(dn_p=49e-6, dn_n=-51e-6)
    monkeypatch.setattr(pump, "sweep_run", lambda *args, **kwargs: [same])
    with pytest.raises(measure.MeasureError):
        pump.pump_current(None, 16)


def test_cpu_seconds_count_finished_children():
    before = pump.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert pump.cpu_seconds() > before


@pytest.mark.parametrize("corner, vdd, temp, own", [
    ("ss", "0.665", "125", True),
    ("tt", "0.665", "-40", False),
    ("tt", "0.7", "-40", False),
    ("ff", "0.735", "-40", True),
    ("ff", "0.665", "-40", False),
])
def test_seeded_rows_run_only_at_the_corner_own_conditions(tmp_path, monkeypatch, corner, vdd, temp, own):
    for key, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner,
                       "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}.items():
        monkeypatch.setenv(key, value)
    assert sim.Corner().at_own_conditions() is own


def test_loop_margin_of_an_integrator_with_a_pole():
    freq = np.logspace(3, 11, 801)
    s = 2j * np.pi * freq
    # crossover at 10 MHz with a pole at 10 MHz leaves 45 degrees
    unity, pole = 2 * np.pi * 10e6, 2 * np.pi * 10e6
    gain = math.sqrt(2) * unity / s / (1 + s / pole)
    margin, crossover = pump.loop_margin(freq, gain)
    assert margin == pytest.approx(45.0, abs=0.5)
    assert crossover == pytest.approx(10e6, rel=0.02)
    # the pole a decade above leaves about 84 degrees
    gain = unity / s / (1 + s / (10 * pole))
    margin, crossover = pump.loop_margin(freq, gain)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.5)


def test_loop_margin_keeps_the_sign_of_the_feedback():
    freq = np.logspace(3, 11, 801)
    s = 2j * np.pi * freq
    gain = 2 * np.pi * 10e6 / s
    assert pump.loop_margin(freq, gain)[0] == pytest.approx(90.0, abs=0.5)
    assert pump.loop_margin(freq, -gain)[0] == pytest.approx(-90.0, abs=0.5)


@pytest.mark.parametrize("scale", [1e-3, 1e9])
def test_loop_margin_without_a_crossing_fails(scale):
    freq = np.logspace(3, 11, 81)
    gain = scale * (2 * np.pi * 10e6) / (2j * np.pi * freq) * 1e-6 if scale < 1 else np.full(81, scale + 0j)
    with pytest.raises(measure.MeasureError):
        pump.loop_margin(freq, gain)


def test_loop_margin_refuses_garbled_input():
    freq = np.logspace(3, 11, 81)
    gain = 2 * np.pi * 10e6 / (2j * np.pi * freq)
    with pytest.raises(measure.MeasureError):
        pump.loop_margin(freq[::-1], gain)
    gain[5] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.loop_margin(freq, gain)


def test_servo_break_opens_the_vcp_servo_alone(tmp_path):
    path = tmp_path / "break.sp"
    pump.servo_break_netlist(path)
    text = path.read_text()
    assert ".subckt cp_break " in text and ".ends cp_break" in text
    assert "xservo_p idle_sense_p vcp drive_p" in text
    assert "v_inject_p idle_sense_p idle_p dc 0 ac 1" in text
    assert "xservo_n idle_n vcn drive_n" in text
    assert text.count("v_inject") == 1


def test_servo_break_without_the_servo_fails(tmp_path, monkeypatch):
    (tmp_path / "cp.sp").write_text(".subckt cp a b\nr1 a b 1k\n.ends cp\n")
    monkeypatch.setattr(pump.sim, "SPICE", tmp_path)
    with pytest.raises(sim.SimError):
        pump.servo_break_netlist(tmp_path / "break.sp")
