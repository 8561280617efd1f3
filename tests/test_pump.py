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
            if phase != "idle":
                figures[f"early_{phase}_{side}{k}"] = value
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


def test_drift_of_a_known_change():
    assert pump.drift_pct(-32.1e-6, -31.97e-6) == pytest.approx(100 * 0.13 / 32.1)
    assert pump.drift_pct(50e-6, 51e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("now, before", [(0.0, 1e-6), (math.nan, 1e-6), (1e-6, math.inf)])
def test_garbled_drift_input_fails(now, before):
    with pytest.raises(measure.MeasureError):
        pump.drift_pct(now, before)


def test_sweep_points_within_the_settling_limit_pass():
    figures = sweep_figures([POINT])
    # 0.04% of the 50 uA DN current, on one side only
    figures["early_dn_p0"] -= 2 * 0.0004 * 50e-6
    assert pump.sweep_points(figures, 1, "sweep") == [POINT]


@pytest.mark.parametrize("phase", ["up", "dn"])
def test_sweep_points_of_a_phase_still_moving_fail(phase):
    figures = sweep_figures([POINT, POINT])
    # 0.4% on the second instance, as the DN current read 1.0 ns after its edge
    figures[f"early_{phase}_n1"] += 2 * 0.004 * 50e-6
    with pytest.raises(measure.MeasureError, match=f"{phase.upper()} current of instance 1"):
        pump.sweep_points(figures, 2, "sweep")


def test_sweep_points_settling_limit_is_applied():
    figures = sweep_figures([POINT])
    figures["early_up_p0"] += 2 * 0.002 * 49e-6
    with pytest.raises(measure.MeasureError):
        pump.sweep_points(figures, 1, "sweep")
    assert pump.sweep_points(figures, 1, "sweep", settle=0.25) == [POINT]


def test_seeded_settling_limit_is_a_tenth_of_its_row():
    # 0.085% of drift, as a seeded instance read at tt, fails the seed-free limit only
    figures = sweep_figures([POINT])
    figures["early_up_p0"] += 2 * 0.00085 * 49e-6
    assert pump.SETTLE_PCT == pytest.approx(0.1 * 0.5)
    assert pump.SEEDED_SETTLE_PCT == pytest.approx(0.1 * 4)
    with pytest.raises(measure.MeasureError):
        pump.sweep_points(figures, 1, "sweep")
    assert pump.sweep_points(figures, 1, "seed", settle=pump.SEEDED_SETTLE_PCT) == [POINT]
    # a seeded instance still moving by 0.5% fails its own limit
    figures["early_up_p0"] += 2 * 0.004 * 49e-6
    with pytest.raises(measure.MeasureError):
        pump.sweep_points(figures, 1, "seed", settle=pump.SEEDED_SETTLE_PCT)


@pytest.mark.parametrize("key", ["early_up_p0", "early_dn_n0"])
def test_sweep_without_the_window_before_fails(key):
    figures = sweep_figures([POINT])
    del figures[key]
    with pytest.raises(sim.SimError):
        pump.sweep_points(figures, 1, "sweep")


def test_sweep_deck_reads_each_phase_over_its_last_window(tmp_path, monkeypatch):
    seen = {}

    def run(corner, name, body, control, stop=None):
        seen["control"], seen["stop"] = control, stop
        return sweep_figures([POINT])

    monkeypatch.setattr(pump.sim, "run", run)
    assert pump.sweep_run(None, "sweep", 10, (0.0,)) == [POINT]
    assert seen["stop"] == pytest.approx(pump.STOP)
    assert pump.SWAP - pump.UP_START == pytest.approx(pump.STOP - pump.SWAP)
    assert pump.SWAP - pump.UP_START >= 4 * pump.WINDOW
    lines = seen["control"].splitlines()
    for phase, end in (("up", pump.SWAP), ("dn", pump.STOP)):
        window = next(line for line in lines if line.startswith(f"meas tran {phase}_p0 "))
        early = next(line for line in lines if line.startswith(f"meas tran early_{phase}_p0 "))
        assert f"from={end - pump.WINDOW:.4e} to={end:.4e}" in window
        assert f"from={end - 2 * pump.WINDOW:.4e} to={end - pump.WINDOW:.4e}" in early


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



def margin_columns(gains):
    """wrdata columns of the break deck for each loop gain, with the sense node at one."""
    freq = np.logspace(3, 11, 801)
    columns = []
    for gain in gains:
        idle = -gain(2j * np.pi * freq)
        columns += [freq, idle.real, idle.imag, freq, np.ones_like(freq), np.zeros_like(freq)]
    return np.column_stack(columns)


def test_servo_margins_keep_each_case_apart():
    unity = 2 * np.pi * 10e6
    # 45 deg at 10 MHz, and 84.3 deg at 20 MHz with the pole a decade up
    columns = margin_columns([lambda s: math.sqrt(2) * unity / s / (1 + s / unity),
                              lambda s: 2 * unity / s / (1 + s / (10 * unity))])
    margins = pump.servo_margins(columns, [(10, 0.0), (16, 0.0)], "break")
    assert margins[10, 0.0][0] == pytest.approx(45.0, abs=0.5)
    assert margins[10, 0.0][1] == pytest.approx(10e6, rel=0.02)
    assert margins[16, 0.0][0] == pytest.approx(90 - math.degrees(math.atan(0.2)), abs=0.5)
    assert margins[16, 0.0][1] == pytest.approx(19.6e6, rel=0.02)


def test_servo_margins_of_a_short_table_fail():
    columns = margin_columns([lambda s: 2 * np.pi * 10e6 / s])
    with pytest.raises(sim.SimError):
        pump.servo_margins(columns, [(10, 0.0), (16, 0.0)], "break")


MARGINS = {(10, -0.3): (61.0, 40e6), (10, 0.0): (58.0, 45e6), (10, 0.3): (63.0, 30e6),
           (16, -0.3): (70.0, 50e6), (16, 0.0): (66.0, 60e6), (16, 0.3): (72.0, 20e6)}


def test_servo_summary_takes_the_least_margin_and_the_crossover_span():
    summary = pump.servo_summary(MARGINS, (10, 16), (-0.3, 0.0, 0.3))
    assert summary == (58.0, 10, 0.0, 20e6, 60e6)
    assert pump.servo_summary(MARGINS, (16, 10), (0.3, 0.0, -0.3)) == summary


def test_servo_summary_in_either_order_of_the_codes():
    margins = dict(MARGINS)
    margins[16, 0.3] = (52.0, 70e6)
    assert pump.servo_summary(margins, (10, 16), (-0.3, 0.0, 0.3)) == (52.0, 16, 0.3, 30e6, 70e6)
    assert pump.servo_summary(margins, (16, 10), (-0.3, 0.0, 0.3)) == (52.0, 16, 0.3, 30e6, 70e6)


@pytest.mark.parametrize("case, value", [((16, 0.0), None), ((10, 0.3), (math.nan, 30e6)),
                                         ((10, -0.3), (61.0, math.inf)), ((16, -0.3), (70.0, 0.0))])
def test_servo_summary_of_a_missing_or_garbled_case_fails(case, value):
    margins = dict(MARGINS)
    if value is None:
        del margins[case]
    else:
        margins[case] = value
    with pytest.raises(measure.MeasureError):
        pump.servo_summary(margins, (10, 16), (-0.3, 0.0, 0.3))


def test_servo_summary_without_cases_fails():
    with pytest.raises(measure.MeasureError):
        pump.servo_summary(MARGINS, (), (0.0,))


def charging(t, final, tau, slew=0.0):
    """A hold that slews at a fixed rate to within a tenth of final, then settles with tau."""
    if not slew:
        return final * (1 - np.exp(-t / tau))
    corner = 0.9 * final / slew
    return np.where(t < corner, slew * t, final - 0.1 * final * np.exp(-(t - corner) / tau))


def test_settle_time_of_a_known_charge():
    t = np.linspace(0, 3e-6, 3001)
    # 200 mV that settles with 0.2 us comes within 1 mV after 0.2 us times ln 200
    assert pump.settle_time(t, charging(t, 0.2, 0.2e-6), 1e-3) == pytest.approx(0.2e-6 * math.log(200), abs=2e-9)
    assert pump.settle_time(t, charging(t, 0.2, 0.3e-6), 1e-3) == pytest.approx(0.3e-6 * math.log(200), rel=0.01)
    # a slew of 0.25 V/us to 180 mV takes 0.72 us, then 20 mV settles to 1 mV with 0.1 us
    slewed = charging(t, 0.2, 0.1e-6, slew=0.25e6)
    assert pump.settle_time(t, slewed, 1e-3) == pytest.approx(0.72e-6 + 0.1e-6 * math.log(20), abs=2e-9)
    assert pump.settle_time(t, -slewed, 1e-3) == pytest.approx(0.72e-6 + 0.1e-6 * math.log(20), abs=2e-9)


def test_settle_time_of_a_run_still_moving_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(measure.MeasureError):
        pump.settle_time(t, charging(t, 0.2, 1e-6), 1e-3)
    with pytest.raises(measure.MeasureError):
        pump.settle_time(t, 0.2 + 1e-3 * np.sin(2 * np.pi * t / 0.1e-6), 1e-3)


@pytest.mark.parametrize("t, v, band", [
    (np.linspace(0, 3e-6, 11), np.zeros(10), 1e-3),
    (np.linspace(0, 3e-6, 11), np.append(np.zeros(10), math.nan), 1e-3),
    (np.linspace(3e-6, 0, 11), np.zeros(11), 1e-3),
    (np.linspace(0, 3e-6, 11), np.zeros(11), 0.0),
    (np.linspace(0, 3e-6, 3), np.zeros(3), 1e-3),
])
def test_garbled_settle_input_fails(t, v, band):
    with pytest.raises(measure.MeasureError):
        pump.settle_time(t, v, band)


def test_hold_settle_reads_each_side(tmp_path, monkeypatch):
    t = np.linspace(0, pump.PRESET_STOP, 3001)
    decks = []
    monkeypatch.setattr(pump.sim, "run", lambda corner, name, body, control, stop=None: decks.append(body))
    monkeypatch.setattr(pump.sim, "wrdata", lambda path, columns: [t, charging(t, 0.2, 0.1e-6),
                                                                  charging(t, 0.2, 0.2e-6)])
    corner = type("Corner", (), {"workdir": tmp_path})()
    fast, slow = pump.hold_settle(corner, 10)
    assert fast == pytest.approx(0.1e-6 * math.log(200), abs=2e-9)
    assert slow == pytest.approx(0.2e-6 * math.log(200), abs=2e-9)
    assert f"i_cp ib_cp 0 {10 * pump.ICP_STEP:.6e}" in decks[0]
    assert all(f"v(xcp.{node})=0" in decks[0] for node in pump.HOLD_NODES)


def test_hold_settle_without_the_hold_node_fails(tmp_path, monkeypatch):
    # the vcn side's hold node appears only in a comment
    (tmp_path / "cp.sp").write_text(".subckt cp a b\nc1 sink_gate_p 0 1p $ not sink_gate_n\n.ends cp\n")
    monkeypatch.setattr(pump.sim, "SPICE", tmp_path)
    with pytest.raises(sim.SimError):
        pump.hold_settle(None, 16)


# common-mode step

def decay(t, final, amplitude, tau, start=0.0, drift=0.0):
    return final + amplitude * np.exp(-(t - start) / tau) + drift * (t - start)


def test_common_mode_error_is_the_mean_less_vref():
    error = pump.common_mode_error([0.38, 0.36], [0.34, 0.36], [0.35, 0.35])
    assert error == pytest.approx([0.01, 0.01])


def test_cycle_means_take_out_the_ripple():
    # a ramp of 1 V/us with a ripple that averages to zero over each 4 ns
    t = np.linspace(0, 40e-9, 40001)
    ripple = 0.05 * np.sign(np.sin(2 * np.pi * (t - 2e-9) / 4e-9))
    centres, means = pump.cycle_means(t, 1e6 * t + ripple, 2e-9, 4e-9)
    assert centres == pytest.approx(2e-9 + 4e-9 * np.arange(9) + 2e-9)
    assert means == pytest.approx(1e6 * centres, abs=2e-5)


@pytest.mark.parametrize("t, v, first, period", [
    (np.linspace(0, 1e-8, 11), np.zeros(10), 0.0, 4e-9),
    (np.linspace(0, 1e-8, 11), np.append(np.zeros(10), math.nan), 0.0, 4e-9),
    (np.linspace(1e-8, 0, 11), np.zeros(11), 0.0, 4e-9),
    (np.linspace(0, 1e-8, 11), np.zeros(11), 0.0, 0.0),
    (np.linspace(0, 1e-8, 11), np.zeros(11), -1e-9, 4e-9),
    (np.linspace(0, 1e-8, 11), np.zeros(11), 8e-9, 4e-9),
])
def test_garbled_cycle_means_fail(t, v, first, period):
    with pytest.raises(measure.MeasureError):
        pump.cycle_means(t, v, first, period)


def test_fit_of_a_known_decay():
    t = np.linspace(1e-6, 4e-6, 301)
    fit = pump.fit_decay(t, decay(t, 1e-3, 20e-3, 1.5e-6, start=1e-6), 0.03, 0.3e-3)
    assert (fit.start, fit.drift) == (1e-6, 0.0)
    assert fit.tau == pytest.approx(1.5e-6, rel=1e-4)
    assert fit.final == pytest.approx(1e-3, abs=1e-7)
    assert fit.amplitude == pytest.approx(20e-3, rel=1e-4)
    assert fit.residual < 1e-8
    # within 3 mV of final when 20 exp(-t / 1.5) reaches 3
    assert fit.settling_time(3e-3) == pytest.approx(1e-6 + 1.5e-6 * math.log(20 / 3), rel=1e-4)


def test_fit_tells_a_doubled_time_constant():
    t = np.linspace(0, 3e-6, 301)
    fast = pump.fit_decay(t, decay(t, 0.0, 30e-3, 1e-6), 0.03, 0.3e-3)
    slow = pump.fit_decay(t, decay(t, 0.0, 30e-3, 2e-6), 0.03, 0.3e-3)
    assert slow.tau / fast.tau == pytest.approx(2.0, rel=1e-3)
    assert slow.settling_time(3e-3) / fast.settling_time(3e-3) == pytest.approx(2.0, rel=1e-3)


def test_fit_separates_a_drift_from_the_decay():
    t = np.linspace(20e-9, 3e-6, 300)
    response = decay(t, 21e-3, 9e-3, 0.6e-6, start=20e-9, drift=400.0)
    fit = pump.fit_decay(t, response, 0.03, 0.3e-3, drift=True)
    assert fit.tau == pytest.approx(0.6e-6, rel=1e-3)
    assert fit.final == pytest.approx(21e-3, abs=1e-6)
    assert fit.drift == pytest.approx(400.0, rel=1e-3)
    assert fit.level(1e-6) == pytest.approx(21e-3 + 400.0 * 0.98e-6)
    with pytest.raises(measure.MeasureError):
        fit.settling_time(1e-3)


def test_fit_of_a_rising_decay_from_below():
    t = np.linspace(0, 3e-6, 301)
    fit = pump.fit_decay(t, decay(t, 0.0, -30e-3, 1e-6), -0.03, 0.3e-3)
    assert fit.amplitude == pytest.approx(-30e-3, rel=1e-4)
    assert fit.settling_time(3e-3) == pytest.approx(1e-6 * math.log(10), rel=1e-4)


def test_fit_of_a_step_with_swapped_sign_fails():
    t = np.linspace(0, 3e-6, 301)
    with pytest.raises(measure.MeasureError):
        pump.fit_decay(t, decay(t, 0.0, 30e-3, 1e-6), -0.03, 0.3e-3)


@pytest.mark.parametrize("response", [
    lambda t: 30e-3 - 5e3 * t,
    lambda t: decay(t, 0.0, 1e-3, -1e-6),
    lambda t: np.full_like(t, 20e-3),
    lambda t: 10e-3 * (t > 1.5e-6),
])
def test_fit_of_a_run_that_does_not_decay_fails(response):
    t = np.linspace(0, 3e-6, 301)
    with pytest.raises(measure.MeasureError):
        pump.fit_decay(t, response(t), 0.03, 0.3e-3)


def test_fit_of_too_few_points_fails():
    t = np.linspace(0, 3e-6, pump.FIT_POINTS - 1)
    with pytest.raises(measure.MeasureError):
        pump.fit_decay(t, decay(t, 0.0, 30e-3, 1e-6), 0.03, 0.3e-3)


def test_fit_with_a_residual_above_the_bound_fails():
    t = np.linspace(0, 3e-6, 301)
    response = decay(t, 0.0, 30e-3, 1e-6) + 1e-3 * np.sin(2 * np.pi * t / 0.4e-6)
    assert pump.fit_decay(t, response, 0.03, 2e-3).residual > 0.3e-3
    with pytest.raises(measure.MeasureError):
        pump.fit_decay(t, response, 0.03, 0.3e-3)


@pytest.mark.parametrize("t, v, step, limit", [
    (np.linspace(0, 3e-6, 301), np.zeros(300), 0.03, 0.3e-3),
    (np.linspace(0, 3e-6, 301), np.append(np.zeros(300), math.nan), 0.03, 0.3e-3),
    (np.linspace(3e-6, 0, 301), np.zeros(301), 0.03, 0.3e-3),
    (np.linspace(0, 3e-6, 301), np.zeros(301), 0.0, 0.3e-3),
    (np.linspace(0, 3e-6, 301), np.zeros(301), 0.03, 0.0),
])
def test_garbled_fit_input_fails(t, v, step, limit):
    with pytest.raises(measure.MeasureError):
        pump.fit_decay(t, v, step, limit)


def test_settling_inside_the_band_before_the_fit_fails():
    fit = pump.DecayFit(start=1e-6, final=0.0, amplitude=2e-3, tau=1e-6, drift=0.0, residual=0.0)
    with pytest.raises(measure.MeasureError):
        fit.settling_time(3e-3)
    with pytest.raises(measure.MeasureError):
        fit.settling_time(0.0)


def slewed(t, start, tau):
    """Falls from start at a fixed rate to a quarter of start, then decays to zero with tau."""
    corner = 0.75 * abs(start) / 10e3
    return np.where(t < corner, start - np.sign(start) * 10e3 * t, 0.25 * start * np.exp(-(t - corner) / tau))


@pytest.mark.parametrize("start", [0.03, -0.03])
def test_tail_fit_reads_the_decay_after_a_slew(start):
    t = np.linspace(0, 6e-6, 1501)
    fit = pump.tail_fit(t, slewed(t, start, 1e-6), start, 0.3e-3)
    assert fit.start == pytest.approx(2.25e-6, abs=5e-9)
    assert fit.tau == pytest.approx(1e-6, rel=1e-3)
    assert fit.final == pytest.approx(0.0, abs=1e-6)
    assert fit.settling_time(3e-3) == pytest.approx(2.25e-6 + 1e-6 * math.log(2.5), rel=1e-3)


def test_tail_fit_before_the_tail_fails():
    t = np.linspace(0, 2e-6, 501)
    with pytest.raises(measure.MeasureError):
        pump.tail_fit(t, slewed(t, 0.03, 1e-6), 0.03, 0.3e-3)
    # a start of the wrong sign puts the whole run beyond the level
    with pytest.raises(measure.MeasureError):
        pump.tail_fit(t, -slewed(t, 0.03, 1e-6), 0.03, 0.3e-3)


def test_overshoot_beyond_the_final_value():
    v = np.array([30e-3, 10e-3, -3e-3, -1e-3, 0.0])
    assert pump.overshoot_pct(v, 0.0, 30e-3) == pytest.approx(10.0)
    assert pump.overshoot_pct(-v, 0.0, -30e-3) == pytest.approx(10.0)
    # read with the step's sign swapped, the start itself passes beyond
    assert pump.overshoot_pct(v, 0.0, -30e-3) == pytest.approx(100.0)
    assert pump.overshoot_pct(np.array([30e-3, 10e-3, 1e-3]), 0.0, 30e-3) == 0.0


def test_overshoot_against_a_drifting_level():
    level = np.array([20e-3, 21e-3, 22e-3])
    v = np.array([30e-3, 20.5e-3, 22.2e-3])
    assert pump.overshoot_pct(v, level, 10e-3) == pytest.approx(5.0)


@pytest.mark.parametrize("v, level, step", [
    (np.array([]), 0.0, 0.03),
    (np.array([0.03, math.nan]), 0.0, 0.03),
    (np.array([0.03, 0.0]), math.inf, 0.03),
    (np.array([0.03, 0.0]), 0.0, 0.0),
    (np.array([0.03, 0.0]), np.zeros(3), 0.03),
])
def test_garbled_overshoot_input_fails(v, level, step):
    with pytest.raises((measure.MeasureError, ValueError)):
        pump.overshoot_pct(v, level, step)


def test_largest_overshoot_in_either_order():
    readings = [("lock-like pulses", 2.0), ("UP held", 7.5)]
    assert pump.largest_overshoot(readings) == ("UP held", 7.5)
    assert pump.largest_overshoot(readings[::-1]) == ("UP held", 7.5)
    assert pump.largest_overshoot([("lock-like pulses", 9.0), ("UP held", 0.0)]) == ("lock-like pulses", 9.0)


@pytest.mark.parametrize("readings", [[], [("UP held", math.nan), ("lock-like pulses", 1.0)]])
def test_largest_overshoot_of_garbled_readings_fails(readings):
    with pytest.raises(measure.MeasureError):
        pump.largest_overshoot(readings)


class FakeSegments:
    """Stands in for the pulsed run: both outputs follow a given common-mode error from vref."""

    def __init__(self, response):
        self.response = response
        self.closed = False
        self.reached = []

    def __call__(self, corner, name, body, tran, vectors):
        assert "v_clamp vcp vcn 0" in body and "step_window" in body
        assert vectors == "v(vcp) v(vcn) v(vref)"
        return self

    def advance(self, until, stop):
        self.reached.append(until)
        t = np.arange(0, until + 1e-12, 0.5e-9)
        cm = self.response(t)
        return until, np.column_stack([t, 0.35 + cm, 0.35 + cm, np.full_like(t, 0.35)])

    def close(self):
        self.closed = True


def test_pulsed_step_runs_until_its_tail_spans_enough(monkeypatch):
    run = FakeSegments(lambda t: slewed(t, 0.03, 1e-6))
    monkeypatch.setattr(pump.sim, "Segments", run)
    t, cm, centres, means, fit = pump.common_mode_pulsed(None)
    # the tail starts at 2.25 us and spans 1.5 time constants after 3.75 us
    assert run.reached[-1] == pytest.approx(4e-6)
    assert t[-1] == pytest.approx(4e-6) and run.closed
    assert fit.tau == pytest.approx(1e-6, rel=0.01)
    assert fit.final == pytest.approx(0.0, abs=1e-5)


def test_pulsed_step_that_never_settles_fails(monkeypatch):
    run = FakeSegments(lambda t: slewed(t, 0.03, 20e-6))
    monkeypatch.setattr(pump.sim, "Segments", run)
    with pytest.raises(measure.MeasureError):
        pump.common_mode_pulsed(None)
    assert run.reached[-1] == pytest.approx(pump.CM_PULSED_STOP) and run.closed


def test_common_mode_figures_of_known_responses(monkeypatch):
    monkeypatch.setattr(pump.sim, "Segments", FakeSegments(lambda t: 1e-3 + slewed(t, 0.029, 1e-6)))
    held_t = np.linspace(0, pump.CM_HELD_STOP, 3001)
    held = decay(held_t, 21e-3, 9e-3, 0.6e-6, drift=300.0)
    monkeypatch.setattr(pump, "common_mode_held", lambda corner: (held_t, held))
    figures = pump.common_mode_figures(None)
    assert figures["cm_tau_us"] == pytest.approx(1.0, rel=0.01)
    assert figures["cm_final_mv"] == pytest.approx(1.0, abs=0.01)
    # 7.25 mV above final at 2.175 us decays to 2.9 mV, a tenth of the 29 mV step
    assert figures["cm_settle_us"] == pytest.approx(2.175 + math.log(2.5), rel=0.01)
    assert figures["cm_fit_residual_mv"] < 0.01
    assert figures["cm_held_error_mv"] == pytest.approx(21.0, abs=0.05)
    assert figures["cm_overshoot_pct"] == pytest.approx(0.0, abs=0.1)


def chain_figures(codes, idle=10e-9, source_p=40e-6, source_n=44e-6, ib_cp=42e-6, ib_amp=10e-6):
    figures = {}
    for code in codes:
        figures[f"i_p_idle{code}"] = idle
        figures[f"i_n_idle{code}"] = -idle
        figures[f"i_p_up{code}"] = idle + source_p
        figures[f"i_n_up{code}"] = -idle - 41e-6
        figures[f"i_p_dn{code}"] = idle - 43e-6
        figures[f"i_n_dn{code}"] = -idle + source_n
        figures[f"i_cp_idle{code}"] = ib_cp
        figures[f"i_amp_idle{code}"] = ib_amp
    return figures


def test_chain_point_reads_each_source_over_the_idle_current():
    point = pump.chain_points(chain_figures([16]), [16], "chain")[16]
    assert point.source_p == pytest.approx(40e-6)
    assert point.source_n == pytest.approx(44e-6)
    assert point.pump == pytest.approx(42e-6)
    assert (point.ib_cp, point.ib_amp) == (42e-6, 10e-6)


def test_chain_points_keep_each_code_apart():
    figures = chain_figures([10], source_p=25e-6, source_n=27e-6)
    figures.update(chain_figures([16]))
    points = pump.chain_points(figures, [10, 16], "chain")
    assert points[10].pump == pytest.approx(26e-6)
    assert points[16].pump == pytest.approx(42e-6)


@pytest.mark.parametrize("key", ["i_p_up16", "i_n_idle16", "i_cp_idle16", "i_amp_idle16"])
def test_chain_figure_missing_fails(key):
    figures = chain_figures([16])
    del figures[key]
    with pytest.raises(sim.SimError):
        pump.chain_points(figures, [16], "chain")


def test_chain_of_a_source_with_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        pump.chain_points(chain_figures([16], source_n=-44e-6), [16], "chain")


def test_chain_deck_steers_each_instance_and_feeds_its_pump():
    deck = pump.chain_deck([10, 16], "bias_seeded", "cp_seeded")
    lines = deck.splitlines()
    assert sum(line.endswith(" bias_seeded") for line in lines) == 6
    assert sum(line.endswith(" cp_seeded") for line in lines) == 6
    # UP asserted in the up state only, DN in the dn state only
    assert "r_up_up16 vdd up_up16" in deck and "r_upb_up16 0 upb_up16" in deck
    assert "r_dn_up16 0 dn_up16" in deck and "r_dn_dn16 vdd dn_dn16" in deck
    # icp 10 sets bits 1 and 3
    assert "r_icp1_idle10 vdd" in deck and "r_icp3_idle10 vdd" in deck and "r_icp0_idle10 0" in deck


def test_seed_start_leaves_every_cmfb_output_free():
    voltages = {"x0.cmfb_out": 0.3, "x_idle10.cmfb_out": 0.2, "x0.xcmfb.mirror_n": 0.5, "vcp0": 0.2}
    assert pump.seed_start(voltages) == {"x0.xcmfb.mirror_n": 0.5, "vcp0": 0.2}


def test_spread_of_known_currents():
    sigma, low, high = pump.spread([40e-6, 50e-6, 60e-6], 50e-6)
    assert sigma == pytest.approx(20.0)
    assert (low, high) == (pytest.approx(0.8), pytest.approx(1.2))


def test_spread_low_and_high_in_either_order():
    assert pump.spread([60e-6, 40e-6, 45e-6], 50e-6)[1:] == pump.spread([40e-6, 45e-6, 60e-6], 50e-6)[1:]
    assert pump.spread([60e-6, 40e-6, 45e-6], 50e-6)[1:] == (pytest.approx(0.8), pytest.approx(1.2))


@pytest.mark.parametrize("currents, reference", [
    ([], 50e-6), ([50e-6], 50e-6), ([40e-6, math.nan], 50e-6), ([40e-6, -1e-6], 50e-6),
    ([40e-6, 50e-6], 0.0), ([40e-6, 50e-6], math.nan),
])
def test_garbled_spread_input_fails(currents, reference):
    with pytest.raises(measure.MeasureError):
        pump.spread(currents, reference)
