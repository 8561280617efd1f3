#!/usr/bin/env python3
"""Charge pump bench"""

import argparse
import math
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from leyrelock import charge, measure, sim
from leyrelock.seeds import spread, subcircuits as blocks

ICP_STEP = 3.125e-6
AMP_BIAS = 10e-6
CODES = (10, 16)
SEED_CODES = (10, 16)
CONTROL = np.linspace(-0.3, 0.3, 7)
SEEDS = range(1, 21)
# threshold offset drawn for every device of the pump, in volts (one sigma)
SIGMA_VT = 0.015
DRIVE = "1k"
EDGE = 20e-12
# Hold each phase for 3 ns and read it over its last 0.5 ns. The UP phase leaves each
# idle node at a rail, so in the DN phase its hold capacitor swings across the whole supply
# on the pump current, which takes about 1.3 ns at icp 10 with 42 fF. The source on that
# node then starves and its degeneration node creeps to vdd, which couples into the shared
# gate, so at ss with the bias block's 27 uA a 2.5 ns phase still moved by 0.075%. When a
# hold opens, each servo output also slews to a rail and couples into the held output for up
# to 0.9 ns. The mean over the 0.5 ns before the window must agree within SETTLE_PCT, so a
# phase that is still moving fails.
UP_START = 0.1e-9
HOLD = 3e-9
SWAP = UP_START + HOLD
STOP = SWAP + HOLD
WINDOW = 0.5e-9
SETTLE_PCT = 0.05
# A tenth of each row's limit: 0.5% for the seed-free sweep, 4% for the seeded one, whose
# instances drift by up to 0.09% into the window at tt and ff
SEEDED_SETTLE_PCT = 0.4
PHASES = ("up", "dn")
CM_POINTS = 9
CM_MARGIN = 0.15
CM_ERROR = 0.03
PERIOD = 4e-9
LOCK_CYCLES = 3
LOCK_WIDTH = 60e-12
LOCK_START = 2e-9
# Steps of 2 ps from 20 ps before each pulse until 400 ps after it, 20 ps between pulses.
# At tt this reads every pulse charge within 0.0005 fC and the common-mode current within
# 0.6 nA of a run at 2 ps throughout, in a quarter of the CPU, while 5 ps throughout moves
# the pulse charge by 0.02 fC.
LOCK_FINE = 2e-12
LOCK_COARSE = 20e-12
LOCK_LEAD = 20e-12
LOCK_WINDOW = 400e-12
LEVELS = (-0.3, 0.0, 0.3)
# longest UP and DN overlap of the PFD reset, for the common-mode load of the seeds
OVERLAP = 85e-12
PRESET_STOP = 3e-6
PRESET_BAND = 0.01
# Both sides' hold nodes start discharged under preset, and each sink gate must come within
# 1 mV of its final value. The last tenth of the run gives that value and must hold still.
HOLD_NODES = ("sink_gate_p", "hold_p", "sink_gate_n", "hold_n")
HOLD_BAND = 1e-3
HOLD_TAIL = 0.1
STANDBY = 100e-6
PUMP_CELLS = ("cp_servo", "cmfb_amp", "cp")
# The bias is seeded with the pump, so each seed is one die from the core to the sources
SEEDED_CELLS = PUMP_CELLS + ("bias",)
# Steering states of the pump current reading, as (up, dn)
STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
# Common-mode step of both outputs, read on means over each reference period. A 30 mV step
# rails the CMFB amplifier, which slews the filter at its output swing over 3.3 MOhm until
# the error falls to about 10 mV, so the pulsed run fits only its tail below a quarter of
# the step and goes on in segments until that tail spans 1.5 time constants.
CM_STEP = 0.03
CM_FINE = 20e-12
CM_COARSE = 2e-9
CM_WINDOW = 150e-12
CM_SEGMENT = 0.5e-6
CM_PULSED_STOP = 12e-6
CM_TAIL_LEVEL = 0.25
CM_TAIL_SPAN = 1.5
CM_SETTLE_BAND = 0.1
# With UP held the fast decay (under 1 us) is followed by a slow drift as the held sink
# gates leak, so that run is short and its fit carries a straight line for the drift.
CM_HELD_STOP = 3e-6
CM_HELD_FROM = 20e-9
CM_HELD_STEP = 5e-9
# 1% of the step
CM_FIT_RESIDUAL = 0.3e-3
FIT_POINTS = 20


def log(message):
    print(f"pump: {message}", flush=True)


def cpu_seconds():
    """CPU time of this process and of every simulation that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def mismatch_pct(i_up, i_dn):
    """UP/DN mismatch of two differential currents of opposite sign, in percent."""
    up, dn = float(i_up), -float(i_dn)
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise measure.MeasureError(f"UP and DN currents {i_up} and {i_dn} do not oppose")
    return 100 * abs(up - dn) / ((up + dn) / 2)


class SweepPoint(NamedTuple):
    """Currents into the held outputs at one control level, idle, UP held and DN held.

    Each is the current that the pump pushes into that output.
    """
    idle_p: float
    idle_n: float
    up_p: float
    up_n: float
    dn_p: float
    dn_n: float

    @property
    def up(self):
        return (self.up_p - self.up_n) / 2

    @property
    def dn(self):
        return (self.dn_p - self.dn_n) / 2

    @property
    def overlap(self):
        """Common-mode current of both held at once, over the idle current."""
        return (self.up_p + self.dn_p + self.up_n + self.dn_n) / 2 - (self.idle_p + self.idle_n)


class LockPoint(NamedTuple):
    """Charge a reference cycle into the differential with lock-like pulses, at one code and level.

    The current is the pump current of the code, which turns the net charge into an offset.
    """
    code: int
    control: float
    current: float
    pulse_charge: float
    idle_current: float
    common_current: float

    @property
    def net_charge(self):
        """Pulse charge plus the idle load, which flows all cycle."""
        return self.pulse_charge + self.idle_current * PERIOD

    @property
    def offset(self):
        """Static phase offset that cancels the net charge, positive when UP must lead."""
        return -self.net_charge / self.current


def figure_table(figures, keys, name):
    """Printed figures by key, each present and finite."""
    missing = [key for key in keys if key not in figures]
    if missing:
        raise sim.SimError(f"{name}: no figure for {', '.join(missing)}")
    bad = [key for key in keys if not np.isfinite(figures[key])]
    if bad:
        raise sim.SimError(f"{name}: figure {', '.join(bad)} is not a number")
    return [figures[key] for key in keys]


def drift_pct(now, before):
    """Change of a current from the window before to its own window, in percent of the current."""
    now, before = float(now), float(before)
    if not (np.isfinite(now) and np.isfinite(before)) or now == 0:
        raise measure.MeasureError(f"currents {before} and {now} give no drift")
    return 100 * abs(now - before) / abs(now)


def sweep_points(figures, count, name, settle=SETTLE_PCT):
    """SweepPoints of a sweep deck of count instances, from its printed figures.

    Each held phase's differential current must agree with its mean over the window
    before within settle percent.
    """
    points = []
    for k in range(count):
        keys = [f"{phase}_{side}{k}" for phase in ("idle",) + PHASES for side in "pn"]
        point = SweepPoint(*figure_table(figures, keys, name))
        early = figure_table(figures, [f"early_{phase}_{side}{k}" for phase in PHASES for side in "pn"], name)
        for phase, now, (high, low) in zip(PHASES, (point.up, point.dn), (early[:2], early[2:])):
            drift = drift_pct(now, (high - low) / 2)
            if drift > settle:
                raise measure.MeasureError(
                    f"{name}: the {phase.upper()} current of instance {k} still moves by {drift:.3f}% "
                    f"into its window, more than {settle}%")
        points.append(point)
    return points


def lock_points(figures, cases, currents, cycles, name):
    """LockPoints of a lock-pulse deck with one instance for each (code, level) case.

    currents holds the pump current of each code.
    The idle current before the first pulse is taken off each charge, so that it holds
    only what the pulses add, not the CMFB current that the held outputs draw.
    """
    if cycles < 1:
        raise measure.MeasureError(f"{name}: {cycles} measured cycles")
    points = []
    for k, (code, vd) in enumerate(cases):
        current = currents.get(code, np.nan)
        if not current > 0:
            raise measure.MeasureError(f"{name}: no pump current for icp {code}")
        q_p, q_n, idle_p, idle_n = figure_table(
            figures, [f"q_p{k}", f"q_n{k}", f"i_p{k}", f"i_n{k}"], name)
        pulse_p = q_p / cycles - idle_p * PERIOD
        pulse_n = q_n / cycles - idle_n * PERIOD
        points.append(LockPoint(code, vd, current, (pulse_p - pulse_n) / 2,
                                (idle_p - idle_n) / 2, (pulse_p + pulse_n) / 2 / PERIOD))
    return points


def worst_offset(points):
    """The LockPoint with the largest static offset of either sign."""
    if not points or not all(np.isfinite(p.offset) for p in points):
        raise measure.MeasureError("no lock-pulse points, or an offset that is not finite")
    return max(points, key=lambda p: abs(p.offset))


def logic_sources():
    """PFD outputs: UP held, then DN held with UP released on the same edge."""
    rise, swap, stop = UP_START * 1e9, SWAP * 1e9, STOP * 1e9
    edge = EDGE * 1e9

    def pwl(points):
        return " ".join(f"{t:.4f}n {{{v}*vdd}}" for t, v in points)

    up = [(0, 0), (rise, 0), (rise + edge, 1), (swap, 1), (swap + edge, 0), (stop, 0)]
    dn = [(0, 0), (swap, 0), (swap + edge, 1), (stop, 1)]
    lines = []
    for name, points in (("up", up), ("dn", dn)):
        lines.append(f"v_{name} {name}_src 0 pwl({pwl(points)})")
        inverse = [(t, 1 - v) for t, v in points]
        lines.append(f"v_{name}b {name}b_src 0 pwl({pwl(inverse)})")
    lines.append("v_pump_en pump_en_src 0 {vdd}")
    lines.append("v_preset preset_src 0 0")
    lines.append("v_ref vref_src 0 {vdd/2}")
    return "\n".join(lines)


def pump_instance(k, code, control, cell="cp", bias=False, feed=None):
    """One pump with its outputs held at vdd/2 +- control/2.

    Its reference currents come from ideal sources, or with bias set from a separate
    bias generator at that code, which also gives vref. feed gives the ideal sources
    the (ib_cp, ib_amp) currents that a bias generator was measured to deliver.
    """
    pins = ("up", "upb", "dn", "dnb", "pump_en", "preset")
    lines = [f"r_{pin}{k} {pin}_src {pin}{k} {DRIVE}" for pin in pins]
    lines += [f"cw_{pin}{k} {pin}{k} 0 {{1f*wire}}" for pin in pins]
    lines += [
        f"v_p{k} vcp{k} 0 {{vdd/2+{control / 2:.4f}}}",
        f"v_n{k} vcn{k} 0 {{vdd/2-{control / 2:.4f}}}",
    ]
    if bias:
        lines += [f"r_icp{bit}_{k} {'vdd' if (code >> bit) & 1 else '0'} icp{bit}_{k} 1k"
                  for bit in range(5)]
        lines += [
            f"r_bias_en{k} vdd bias_en{k} 1k",
            f"xbias{k} icp0_{k} icp1_{k} icp2_{k} icp3_{k} icp4_{k} bias_en{k} ib_cp{k} ib_osc{k} "
            f"ib_amp{k} vref{k} vdd 0 bias",
            # band DAC input, as the bias bench loads it
            f"n_osc_load{k} ib_osc{k} ib_osc{k} 0 0 nmos_lvt l=40n nfin=25",
        ]
        lines += [f"cw_{net}{k} {net}{k} 0 {{1f*wire}}" for net in ("ib_cp", "ib_amp", "ib_osc", "vref")]
    else:
        lines += [
            f"r_vref{k} vref_src vref{k} 1Meg",
            f"i_cp{k} ib_cp{k} 0 {(feed[0] if feed else code * ICP_STEP):.6e}",
            f"i_amp{k} vdd ib_amp{k} {(feed[1] if feed else AMP_BIAS):.6e}",
        ]
    lines.append(f"x{k} up{k} upb{k} dn{k} dnb{k} pump_en{k} preset{k} vcp{k} vcn{k} vref{k} "
                 f"ib_cp{k} ib_amp{k} vdd 0 {cell}")
    return "\n".join(lines)


def sweep_body(code, levels=CONTROL, cell="cp", extra="", bias=False, feed=None):
    body = [extra, "vdd vdd 0 {vdd}", logic_sources()]
    body += [pump_instance(k, code, vd, cell, bias, feed) for k, vd in enumerate(levels)]
    body.append(".option method=trap")
    return body


def sweep_run(corner, name, code, levels=CONTROL, cell="cp", extra="", bias=False, start=None,
              settle=SETTLE_PCT, feed=None):
    """SweepPoints of one code at each control level, UP held and then DN held.

    start maps nodes to voltages from which the operating point is solved.
    """
    body = sweep_body(code, levels, cell, extra, bias, feed)
    if start:
        body.append(sim.nodesets(start))
    ends = dict(zip(PHASES, (SWAP, STOP)))
    # The held phases are flat, and a 20 ps step limit reads the same currents as 5 ps
    # (0.2655% against 0.2653% of seed-free mismatch at tt) in three quarters of the time.
    control = [f"tran 2p {STOP:.4e} 0 20p"]
    for k in range(len(levels)):
        # ngspice counts source current from + through the source, which is the current
        # that the pump pushes into the held output
        for side in "pn":
            control.append(f"meas tran idle_{side}{k} avg i(v_{side}{k}) from=20p to={UP_START:.4e}")
            for phase, end in ends.items():
                control += [
                    f"meas tran {phase}_{side}{k} avg i(v_{side}{k}) from={end - WINDOW:.4e} to={end:.4e}",
                    f"meas tran early_{phase}_{side}{k} avg i(v_{side}{k}) "
                    f"from={end - 2 * WINDOW:.4e} to={end - WINDOW:.4e}",
                ]
        control += [f"print {phase}_{side}{k}" for phase in ("idle",) + PHASES for side in "pn"]
        control += [f"print early_{phase}_{side}{k}" for phase in PHASES for side in "pn"]
    figures = sim.run(corner, name, "\n".join(body), "\n".join(control), stop=STOP)
    return sweep_points(figures, len(levels), name, settle)


def sweep(corner, name, code, cell="cp", extra="", start=None, settle=SETTLE_PCT, feed=None):
    """Worst UP/DN mismatch over the control sweep in percent, each point's, and each overlap current."""
    points = sweep_run(corner, name, code, CONTROL, cell, extra, start=start, settle=settle, feed=feed)
    mismatch = [mismatch_pct(p.up, p.dn) for p in points]
    return measure.worst(mismatch), mismatch, [p.overlap for p in points]


def systematic_mismatch(corner, codes=CODES):
    """Seed-free UP/DN mismatch over the control sweep, as the worst and each code's points."""
    table = {}
    for code in codes:
        _, table[code], _ = sweep(corner, f"sweep_icp{code}", code)
    return measure.worst(x for values in table.values() for x in values), table


def pump_current(corner, code, control=0.0, bias=True):
    """Mean of the UP and DN differential currents of one code, in amperes.

    By default the code goes to a bias generator, so the current carries its spread
    with the corner's resistor scale as the loop sees it.
    """
    name = f"pump_current_icp{code}" + (f"_{level_tag(control)}" if control else "") + ("_bias" if bias else "")
    point, = sweep_run(corner, name, code, (control,), bias=bias)
    return held_current(point)


def held_current(point):
    """Mean of the UP and DN differential currents of a SweepPoint, once they are checked to oppose."""
    mismatch_pct(point.up, point.dn)
    return (point.up - point.dn) / 2


class ChainPoint(NamedTuple):
    """Currents of a bias generator and its pump at one code, with the outputs held at vdd/2.

    source_p and source_n are the currents that each side's source pushes into its
    output, and ib_cp and ib_amp what the bias generator delivers to the pump.
    """
    source_p: float
    source_n: float
    ib_cp: float
    ib_amp: float

    @property
    def pump(self):
        """Pump current: the mean of both sources, which the servos copy into the sinks."""
        return (self.source_p + self.source_n) / 2


def chain_deck(codes, bias_cell="bias", pump_cell="cp", extra=""):
    """Deck of one bias generator and pump for each code and steering state, held still for an operating point.

    The servo's holds float while UP or DN is asserted, so only the sources are read:
    each is the output current with its side's output switch on, less the current in
    the idle state.
    """
    body = [extra, "vdd vdd 0 {vdd}"]
    for code in codes:
        for state, (up, dn) in STATES.items():
            k = f"{state}{code}"
            body += [f"r_icp{bit}_{k} {'vdd' if (code >> bit) & 1 else '0'} icp{bit}_{k} 1k" for bit in range(5)]
            body += [
                f"r_bias_en_{k} vdd bias_en_{k} 1k",
                f"xbias_{k} icp0_{k} icp1_{k} icp2_{k} icp3_{k} icp4_{k} bias_en_{k} ib_cp_bias_{k} ib_osc_{k} "
                f"ib_amp_bias_{k} vref_{k} vdd 0 {bias_cell}",
                f"n_osc_load_{k} ib_osc_{k} ib_osc_{k} 0 0 nmos_lvt l=40n nfin=25",
                f"v_cp_{k} ib_cp_{k} ib_cp_bias_{k} 0",
                f"v_amp_{k} ib_amp_bias_{k} ib_amp_{k} 0",
            ]
            for pin, level in (("up", up), ("dn", dn)):
                body += [f"r_{pin}_{k} {'vdd' if level else '0'} {pin}_{k} {DRIVE}",
                         f"r_{pin}b_{k} {'0' if level else 'vdd'} {pin}b_{k} {DRIVE}"]
            body += [
                f"r_pump_en_{k} vdd pump_en_{k} {DRIVE}",
                f"r_preset_{k} 0 preset_{k} {DRIVE}",
                f"v_p_{k} vcp_{k} 0 {{vdd/2}}",
                f"v_n_{k} vcn_{k} 0 {{vdd/2}}",
                f"x_{k} up_{k} upb_{k} dn_{k} dnb_{k} pump_en_{k} preset_{k} vcp_{k} vcn_{k} vref_{k} "
                f"ib_cp_{k} ib_amp_{k} vdd 0 {pump_cell}",
            ]
            body += [f"cw_{net}_{k} {net}_{k} 0 {{1f*wire}}" for net in ("ib_cp", "ib_amp", "ib_osc", "vref")]
    return "\n".join(body)


def chain_points(figures, codes, name):
    """ChainPoints by code from a chain deck's printed currents."""
    points = {}
    for code in codes:
        keys = [f"i_{side}_{state}{code}" for state in STATES for side in "pn"]
        idle_p, idle_n, up_p, up_n, dn_p, dn_n = figure_table(figures, keys, name)
        ib_cp, ib_amp = figure_table(figures, [f"i_cp_idle{code}", f"i_amp_idle{code}"], name)
        point = ChainPoint(up_p - idle_p, dn_n - idle_n, ib_cp, ib_amp)
        if not (point.source_p > 0 and point.source_n > 0 and ib_cp > 0 and ib_amp > 0):
            raise measure.MeasureError(f"{name}: icp {code} gives currents {point} of the wrong sign")
        points[code] = point
    return points


def chain_currents(corner, name, codes=CODES, bias_cell="bias", pump_cell="cp", extra="", start=None):
    """ChainPoints by code of a bias generator and pump, from one operating point.

    start maps nodes to voltages from which the operating point is solved.
    """
    control = ["op"]
    for code in codes:
        for state in STATES:
            for side in "pn":
                control += [f"let i_{side}_{state}{code} = i(v_{side}_{state}{code})", f"print i_{side}_{state}{code}"]
        control += [f"let i_cp_idle{code} = i(v_cp_idle{code})", f"print i_cp_idle{code}",
                    f"let i_amp_idle{code} = i(v_amp_idle{code})", f"print i_amp_idle{code}"]
    deck = chain_deck(codes, bias_cell, pump_cell, extra)
    if start:
        deck += "\n" + sim.nodesets(start)
    figures = sim.run(corner, name, deck, "\n".join(control))
    return chain_points(figures, codes, name)


class GainPoint(NamedTuple):
    code: int
    control: float
    current: float
    gain: float


def level_tag(vd):
    """Name part of a control level, vdm300 for -0.3 V."""
    return f"vd{'m' if vd < 0 else 'p'}{abs(vd) * 1e3:03.0f}"


def in_lock_gains(corner, codes=CODES, levels=LEVELS):
    """GainPoints of each code and level: the PFD and pump's charge slope over +-10 ps against the DC current.

    Both come from a bias generator at the code, and the DC current is taken with the
    outputs held at the same control, so the share is 1 for a pump without dead zone.
    """
    points = []
    for code in codes:
        held = sweep_run(corner, f"gain_current_icp{code}", code, levels, bias=True)
        for vd, point in zip(levels, held):
            current = held_current(point)
            tag = f"gain_icp{code}_{level_tag(vd)}"
            charges = charge.charge_curve(corner, charge.GAIN_ERRORS, vd=vd, name=tag, code=code)
            points.append(GainPoint(code, vd, current, charge.in_lock_gain(charge.GAIN_ERRORS, charges, current)))
    return points


def static_offset(corner, codes=CODES, levels=LEVELS, bias=True, cell="cp", extra="", currents=None, name=None):
    """LockPoints of each code and level, with UP and DN pulsed together every PERIOD.

    With bias set, each pump runs from a separate bias generator and its offset is
    taken against the current that pump_current measures, as in the loop, or that
    currents gives by code. Otherwise the reference currents are ideal and the offset
    is taken against the nominal current. name sets the run's files.
    """
    edge = EDGE * 1e9
    first = LOCK_START * 1e9

    def pulses(name):
        points = [(0.0, 0)]
        for k in range(LOCK_CYCLES):
            t0 = first + k * PERIOD * 1e9
            points += [(t0, 0), (t0 + edge, 1), (t0 + edge + LOCK_WIDTH * 1e9, 1),
                       (t0 + 2 * edge + LOCK_WIDTH * 1e9, 0)]
        text = " ".join(f"{t:.4f}n {{{v}*vdd}}" for t, v in points)
        inverse = " ".join(f"{t:.4f}n {{{1 - v}*vdd}}" for t, v in points)
        return f"v_{name} {name}_src 0 pwl({text})\nv_{name}b {name}b_src 0 pwl({inverse})"

    cases = [(code, vd) for code in codes for vd in levels]
    stop = LOCK_START + LOCK_CYCLES * PERIOD
    body = [extra, "vdd vdd 0 {vdd}", pulses("up"), pulses("dn"),
            "v_pump_en pump_en_src 0 {vdd}", "v_preset preset_src 0 0", "v_ref vref_src 0 {vdd/2}"]
    body += [pump_instance(k, code, vd, cell, bias) for k, (code, vd) in enumerate(cases)]
    body.append(sim.step_window(PERIOD, LOCK_START - LOCK_LEAD, LOCK_WINDOW, LOCK_FINE, LOCK_COARSE))
    body.append(".option method=trap")

    # skip the first cycle, in which the drain nodes settle
    t0, t1 = LOCK_START + PERIOD - 0.2e-9, stop - 0.2e-9
    b0, b1 = LOCK_START - 1.0e-9, LOCK_START - 0.1e-9
    control = [f"tran 1p {stop:.4e} 0 {LOCK_COARSE:.3e}"]
    for k in range(len(cases)):
        for side in "pn":
            control += [f"meas tran q_{side}{k} integ i(v_{side}{k}) from={t0:.4e} to={t1:.4e}",
                        f"meas tran i_{side}{k} avg i(v_{side}{k}) from={b0:.4e} to={b1:.4e}",
                        f"print q_{side}{k}", f"print i_{side}{k}"]
    name = name or ("lock_pulses" if cell == "cp" else f"lock_pulses_{cell}")
    figures = sim.run(corner, name, "\n".join(body), "\n".join(control), stop=stop)

    # measure each code's pump current
    if currents is None:
        currents = {code: pump_current(corner, code) if bias else code * ICP_STEP for code in codes}
    return lock_points(figures, cases, currents, LOCK_CYCLES - 1, name)


def cmfb_range(corner):
    """Current that the CMFB puts into each output for a common-mode error of CM_ERROR."""
    body = ["vdd vdd 0 {vdd}", logic_sources()]
    body += [pump_instance(0, 16, 0.0, "cp"), pump_instance(1, 16, 0.0, "cp")]
    body = "\n".join(body)
    body = body.replace("v_p0 vcp0 0 {vdd/2+0.0000}", f"v_p0 vcp0 0 {{vdd/2+{CM_ERROR}}}")
    body = body.replace("v_n0 vcn0 0 {vdd/2-0.0000}", f"v_n0 vcn0 0 {{vdd/2+{CM_ERROR}}}")
    body = body.replace("v_p1 vcp1 0 {vdd/2+0.0000}", f"v_p1 vcp1 0 {{vdd/2-{CM_ERROR}}}")
    body = body.replace("v_n1 vcn1 0 {vdd/2-0.0000}", f"v_n1 vcn1 0 {{vdd/2-{CM_ERROR}}}")
    control = "op\nlet high = (i(v_p0) + i(v_n0))/2\nlet low = (i(v_p1) + i(v_n1))/2\n" \
              "print high\nprint low"
    figures = sim.run(corner, "cmfb_range", body, control)
    # the held outputs sink what the CMFB pushes, so a high common mode reads negative
    if figures["high"] >= 0 or figures["low"] <= 0:
        raise measure.MeasureError(f"cmfb_range: wrong sign, {figures['high']} and {figures['low']}")
    return min(-figures["high"], figures["low"])


def filter_deck(pump_en, preset, up, extra, steering=None, code=16):
    """One pump at code with its loop filter, outputs free.

    steering, when given, holds the UP and DN sources in place of static levels.
    """
    if steering is None:
        steering = (f"v_up up_src 0 {{{up}*vdd}}\nv_upb upb_src 0 {{{1 - up}*vdd}}\n"
                    "v_dn dn_src 0 0\nv_dnb dnb_src 0 {vdd}")
    return f"""
vdd vdd 0 {{vdd}}
{steering}
v_pump_en pump_en_src 0 {{{pump_en}*vdd}}
v_preset preset_src 0 {{{preset}*vdd}}
v_ref vref_src 0 {{vdd/2}}
r_up up_src up {DRIVE}
r_upb upb_src upb {DRIVE}
r_dn dn_src dn {DRIVE}
r_dnb dnb_src dnb {DRIVE}
r_pump_en pump_en_src pump_en {DRIVE}
r_preset preset_src preset {DRIVE}
r_vref vref_src vref 1Meg
i_cp ib_cp 0 {code * ICP_STEP:.6e}
i_amp vdd ib_amp {AMP_BIAS:.3e}
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd 0 cp
xlf vcp vcn 0 lf
cw_vcp vcp 0 {{1f*wire}}
cw_vcn vcn 0 {{1f*wire}}
{extra}
.option method=trap
"""


def preset_time(corner):
    """Time for preset to take both outputs from 0 V to within PRESET_BAND of vref."""
    extra = ".ic v(vcp)=0 v(vcn)=0 v(xlf.zero_p)=0 v(xlf.zero_n)=0"
    target = f"{{vdd/2-{PRESET_BAND}}}"
    control = [f"tran 1n {PRESET_STOP:.4e} 0 5n",
               f"meas tran t_p when v(vcp)={target} rise=1",
               f"meas tran t_n when v(vcn)={target} rise=1",
               "let vd = v(vcp) - v(vcn)",
               f"meas tran vd_end find vd at={PRESET_STOP * 0.99:.4e}",
               "print t_p", "print t_n", "print vd_end"]
    figures = sim.run(corner, "preset", filter_deck(0, 1, 0, extra), "\n".join(control),
                      stop=PRESET_STOP)
    return max(figures["t_p"], figures["t_n"]), figures["vd_end"]


def hold_settle(corner, code):
    """Time for both sink gates of a pump at code to settle from discharged holds under preset."""
    body = blocks((sim.SPICE / "cp.sp").read_text()).get("cp")
    if body is None:
        raise sim.SimError("netlist has no cp")
    nodes = {word.lower() for line in body for word in line.partition("$")[0].split()}
    missing = [node for node in HOLD_NODES if node not in nodes]
    if missing:
        raise sim.SimError(f"cp has no hold node {', '.join(missing)}")
    extra = (".ic v(vcp)=0 v(vcn)=0 v(xlf.zero_p)=0 v(xlf.zero_n)=0 "
             + " ".join(f"v(xcp.{node})=0" for node in HOLD_NODES))
    name = f"hold_settle_icp{code}"
    data = corner.workdir / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = f"tran 1n {PRESET_STOP:.4e} 0 2n\nwrdata {data} v(xcp.sink_gate_p) v(xcp.sink_gate_n)"
    sim.run(corner, name, filter_deck(0, 1, 0, extra, code=code), control, stop=PRESET_STOP)
    t, gate_p, gate_n = sim.wrdata(data, 2)
    return [settle_time(t, gate, HOLD_BAND) for gate in (gate_p, gate_n)]


def settle_time(t, v, band, tail=HOLD_TAIL):
    """Time after which v stays within band of its final value, the mean over its last tail share.

    Over that share v must hold within a quarter of band, or the run ended before it settled.
    """
    t, v = measure._series(t, v)
    if not (np.isfinite(band) and band > 0 and 0 < tail < 1):
        raise measure.MeasureError(f"a band of {band} and a tail share of {tail} judge no settling")
    last = t >= t[-1] - tail * (t[-1] - t[0])
    if np.count_nonzero(last) < 2:
        raise measure.MeasureError("the run's last share holds fewer than two samples")
    final = float(np.mean(v[last]))
    if np.ptp(v[last]) > band / 4:
        raise measure.MeasureError(f"still moving by {np.ptp(v[last]):.3e} at the end of the run")
    return measure.settling_time(t, v - final, band)


def standby_droop(corner):
    """Change of the differential control over STANDBY, with UP held high throughout."""
    half = 0.15
    extra = (f".ic v(vcp)={{vdd/2+{half}}} v(vcn)={{vdd/2-{half}}} "
             f"v(xlf.zero_p)={{vdd/2+{half}}} v(xlf.zero_n)={{vdd/2-{half}}}")
    control = [f"tran 10n {STANDBY:.4e} 0 100n",
               "let vd = v(vcp) - v(vcn)",
               "meas tran vd_start find vd at=10n",
               f"meas tran vd_end find vd at={STANDBY:.4e}",
               f"meas tran cm_end find v(vcp) at={STANDBY:.4e}",
               "print vd_start", "print vd_end", "print cm_end"]
    figures = sim.run(corner, "standby", filter_deck(0, 0, 1, extra), "\n".join(control),
                      stop=STANDBY)
    return figures["vd_end"] - figures["vd_start"]


def lock_pulse_sources():
    """UP and DN pulsed together every PERIOD from LOCK_START, with the timing of static_offset."""
    timing = f"{LOCK_START:.4e} {EDGE:.4e} {EDGE:.4e} {LOCK_WIDTH:.4e} {PERIOD:.4e}"
    lines = []
    for name in ("up", "dn"):
        lines += [f"v_{name} {name}_src 0 pulse(0 {{vdd}} {timing})",
                  f"v_{name}b {name}b_src 0 pulse({{vdd}} 0 {timing})"]
    return "\n".join(lines)


def held_up_sources():
    """UP asserted at UP_START and held, DN low.

    UP rises after the operating point, so the servos hold the sink gates that they tracked there.
    """
    rise, top = f"{UP_START:.4e}", f"{UP_START + EDGE:.4e}"
    return (f"v_up up_src 0 pwl(0 0 {rise} 0 {top} {{vdd}})\n"
            f"v_upb upb_src 0 pwl(0 {{vdd}} {rise} {{vdd}} {top} 0)\n"
            "v_dn dn_src 0 0\nv_dnb dnb_src 0 {vdd}")


def common_mode_deck(steering, window=""):
    """One pump with its filter, both outputs and the filter's inner nodes CM_STEP above vref.

    A source between the outputs holds the differential at zero and carries no common-mode current.
    """
    level = f"{{vdd/2+{CM_STEP}}}"
    extra = ["v_clamp vcp vcn 0",
             f".ic v(vcp)={level} v(vcn)={level} v(xlf.zero_p)={level} v(xlf.zero_n)={level}",
             window]
    return filter_deck(1, 0, 0, "\n".join(extra), steering)


def common_mode_pulsed(corner, fine=CM_FINE, coarse=CM_COARSE, window=CM_WINDOW):
    """Time, common-mode error and tail fit of the step with lock-like pulses, run in segments."""
    body = common_mode_deck(lock_pulse_sources(),
                            sim.step_window(PERIOD, LOCK_START - LOCK_LEAD, window, fine, coarse))
    tran = f"tran {coarse:.4e} {CM_PULSED_STOP:.4e} 0 {coarse:.4e}"
    run = sim.Segments(corner, "cm_step_pulsed", body, tran, "v(vcp) v(vcn) v(vref)")
    ends = measure.segment_ends(0.0, CM_PULSED_STOP, CM_SEGMENT)
    try:
        for until in ends:
            reached, columns = run.advance(until, CM_PULSED_STOP)
            t = columns[:, 0]
            cm = common_mode_error(columns[:, 1], columns[:, 2], columns[:, 3])
            centres, means = cycle_means(t, cm, LOCK_START, PERIOD)
            try:
                fit = tail_fit(centres, means, cm[0], CM_FIT_RESIDUAL)
            except measure.MeasureError as error:
                if until == ends[-1]:
                    raise
                log(f"pulsed common-mode step at {reached * 1e6:.1f} us, {means[-1] * 1e3:.2f} mV: {error}")
                continue
            covered = (centres[-1] - fit.start) / fit.tau
            log(f"pulsed common-mode step at {reached * 1e6:.1f} us, {means[-1] * 1e3:.2f} mV: tail from "
                f"{fit.start * 1e6:.2f} us spans {covered:.2f} time constants of {fit.tau * 1e6:.3f} us")
            if covered >= CM_TAIL_SPAN:
                return t, cm, centres, means, fit
    finally:
        run.close()
    raise measure.MeasureError(f"the pulsed common-mode tail spans fewer than {CM_TAIL_SPAN} time constants "
                               f"in {CM_PULSED_STOP * 1e6:.0f} us")


def common_mode_held(corner, step=CM_HELD_STEP):
    """Time and common-mode error of the step with UP held, over CM_HELD_STOP."""
    name = "cm_step_held"
    data = corner.workdir / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = f"tran {step:.4e} {CM_HELD_STOP:.4e} 0 {step:.4e}\nwrdata {data} v(vcp) v(vcn) v(vref)"
    sim.run(corner, name, common_mode_deck(held_up_sources()), control, stop=CM_HELD_STOP)
    t, vcp, vcn, vref = sim.wrdata(data, 3)
    return t, common_mode_error(vcp, vcn, vref)


def common_mode_error(vcp, vcn, vref):
    """Mean of both outputs less vref."""
    return (np.asarray(vcp, dtype=float) + np.asarray(vcn, dtype=float)) / 2 - np.asarray(vref, dtype=float)


def cycle_means(t, v, first, period):
    """Centre and mean of v over each whole period from first, which takes out the ripple of the pulses."""
    t, v = measure._series(t, v)
    if not (period > 0 and first >= t[0]):
        raise measure.MeasureError(f"periods of {period} s from {first} s do not fit the run")
    count = int(np.floor((t[-1] - first) / period * (1 + 1e-9)))
    if count < 1:
        raise measure.MeasureError("the run holds no whole period")
    edges = first + period * np.arange(count + 1)

    # integrate v, with each period's ends put into the samples
    grid = np.union1d(t, edges)
    values = np.interp(grid, t, v)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, grid, area)
    return edges[:-1] + period / 2, np.diff(at_edges) / period


class DecayFit(NamedTuple):
    """Exponential decay from start, v = final + amplitude * exp(-(t - start) / tau) + drift * (t - start)."""
    start: float
    final: float
    amplitude: float
    tau: float
    drift: float
    residual: float

    def level(self, t):
        """The value that the decay heads for, the drift included."""
        return self.final + self.drift * (np.asarray(t, dtype=float) - self.start)

    def settling_time(self, band):
        """Time at which a decay without drift comes within band of its final value."""
        if not (np.isfinite(band) and band > 0):
            raise measure.MeasureError(f"settling band {band} is not positive")
        if self.drift:
            raise measure.MeasureError("a decay with drift has no settling time")
        if abs(self.amplitude) <= band:
            raise measure.MeasureError("the decay is within its band before the fitted span starts")
        return self.start + self.tau * math.log(abs(self.amplitude) / band)


def fit_decay(t, v, step, limit, drift=False):
    """Least-squares DecayFit of a decay from the side of step, with a fitted drift if asked.

    The fit fails on a run that does not decay, whose time constant lies outside 1/100 to
    20 times its span, or whose rms residual is above limit.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise measure.MeasureError(f"time and value of shapes {t.shape} and {v.shape} do not pair")
    if t.size < FIT_POINTS:
        raise measure.MeasureError(f"{t.size} points to fit, {FIT_POINTS} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("a point is not finite, or time does not rise")
    if not (np.isfinite(step) and step != 0 and limit > 0):
        raise measure.MeasureError(f"step {step} and residual limit {limit} cannot judge a fit")
    start, span = t[0], t[-1] - t[0]
    elapsed = t - start

    def solve(tau):
        columns = [np.ones_like(elapsed), np.exp(-elapsed / tau)] + ([elapsed / span] if drift else [])
        basis = np.column_stack(columns)
        weights = np.linalg.lstsq(basis, v, rcond=None)[0]
        return float(np.sqrt(np.mean((basis @ weights - v) ** 2))), weights

    # search the time constant on a log grid, then narrow the best cell by golden section
    grid = np.geomspace(span / 100, 20 * span, 241)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise measure.MeasureError(f"no decay within the run: the best time constant is {grid[best]:.3e} s "
                                   f"over a span of {span:.3e} s")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(a))[0] < solve(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau = math.exp((low + high) / 2)
    residual, weights = solve(tau)
    final, amplitude = weights[0], weights[1]
    slope = weights[2] / span if drift else 0.0

    if amplitude * step <= 0 or abs(amplitude) < max(10 * residual, 0.01 * abs(step)):
        raise measure.MeasureError(f"no decay from the side of the step: amplitude {amplitude:.3e} "
                                   f"against a step of {step:.3e} and a residual of {residual:.3e}")
    if residual > limit:
        raise measure.MeasureError(f"the fit leaves an rms residual of {residual:.3e}, above {limit:.3e}")
    return DecayFit(start, float(final), float(amplitude), tau, float(slope), residual)


def tail_fit(t, v, start, limit, level=CM_TAIL_LEVEL):
    """DecayFit of a step response from its first point within level of its start, taken from zero.

    start is the response's first value, whose sign gives the side that the decay comes from.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or not np.all(np.isfinite(v)):
        raise measure.MeasureError("the response has no finite value for each time")
    if not (np.isfinite(start) and start != 0 and 0 < level < 1):
        raise measure.MeasureError(f"a start of {start} and a level of {level} mark no tail")
    inside = np.nonzero(v * np.sign(start) < level * abs(start))[0]
    if inside.size == 0:
        raise measure.MeasureError(f"the response has not come within {level:.0%} of its start")
    return fit_decay(t[inside[0]:], v[inside[0]:], start, limit)


def overshoot_pct(v, level, step):
    """How far v passes beyond level opposite step, as a share of the step in percent."""
    v = np.asarray(v, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), v.shape)
    if v.ndim != 1 or v.size == 0:
        raise measure.MeasureError("no values to read an overshoot from")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(level)) and np.isfinite(step) and step != 0):
        raise measure.MeasureError("a value, its level or the step is not finite, or the step is zero")
    beyond = -(v - level) / step
    return float(100 * max(0.0, beyond.max()))


def largest_overshoot(readings):
    """The (condition, overshoot) pair with the largest overshoot."""
    readings = list(readings)
    if not readings or not all(np.isfinite(value) for _, value in readings):
        raise measure.MeasureError("no overshoot readings, or one that is not finite")
    return max(readings, key=lambda reading: reading[1])


def common_mode_figures(corner):
    """Figures of the common-mode step with lock-like pulses and with UP held, with the CPU of each run logged."""
    figures = {}

    # step with lock-like pulses
    before = cpu_seconds()
    t, cm, centres, means, fit = common_mode_pulsed(corner)
    step = cm[0] - fit.final
    settle = fit.settling_time(CM_SETTLE_BAND * abs(step))
    pulsed = overshoot_pct(means, fit.level(centres), step)
    log(f"pulsed common-mode step: {t[-1] * 1e6:.1f} us, {cpu_seconds() - before:.1f} s of CPU")
    figures.update(cm_tau_us=fit.tau * 1e6, cm_settle_us=settle * 1e6, cm_final_mv=fit.final * 1e3,
                   cm_fit_residual_mv=fit.residual * 1e3)

    # step with UP held
    before = cpu_seconds()
    t, cm = common_mode_held(corner)
    centres, means = cycle_means(t, cm, CM_HELD_FROM, PERIOD)
    held = fit_decay(centres, means, cm[0], CM_FIT_RESIDUAL, drift=True)
    held_over = overshoot_pct(means, held.level(centres), cm[0] - held.final)
    log(f"common-mode step with UP held: {t[-1] * 1e6:.1f} us, {cpu_seconds() - before:.1f} s of CPU")
    log(f"UP held: fast decay of {held.tau * 1e6:.3f} us to {held.final * 1e3:.2f} mV, then a drift of "
        f"{held.drift * 1e-3:+.3f} mV/us, residual {held.residual * 1e6:.1f} uV, overshoot {held_over:.2f} %")
    figures["cm_held_error_mv"] = held.final * 1e3

    condition, worst = largest_overshoot([("lock-like pulses", pulsed), ("UP held", held_over)])
    log(f"common-mode overshoot {pulsed:.2f} % with lock-like pulses and {held_over:.2f} % with UP held, "
        f"the larger with {condition}")
    figures["cm_overshoot_pct"] = worst
    return figures


def servo_break_netlist(path):
    """Copy of the pump, cp_break, with an AC source between the vcp side's idle node and its servo input."""
    text = (sim.SPICE / "cp.sp").read_text()
    body = blocks(text).get("cp")
    if body is None:
        raise sim.SimError("netlist has no cp")
    out = ["* pump with its vcp servo loop opened at the servo input, for the loop gain"]
    found = False
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = re.sub(r"^(\.subckt\s+)cp\b", r"\g<1>cp_break", line, flags=re.IGNORECASE)
        elif words and words[0].lower().startswith(".ends"):
            line = ".ends cp_break"
        elif words and words[0].lower() == "xservo_p":
            if words[1] != "idle_p":
                raise sim.SimError(f"the vcp servo's input is {words[1]}, not idle_p")
            words[1] = "idle_sense_p"
            line = " ".join(words) + "\nv_inject_p idle_sense_p idle_p dc 0 ac 1"
            found = True
        out.append(line)
    if not found:
        raise sim.SimError("cp has no xservo_p")
    path.write_text("\n".join(out) + "\n")


def servo_margin(corner, codes=CODES, levels=LEVELS):
    """Phase margin (deg) and crossover (Hz) of the vcp servo loop by (code, level), tracking.

    The loop is opened at the servo input, where the idle node drives only gates, and
    T = -v(idle)/v(idle_sense). The vcn servo at vd is the vcp one at -vd.
    """
    path = corner.workdir / "pump_servo_break.sp"
    servo_break_netlist(path)
    cases = [(code, vd) for code in codes for vd in levels]
    body = [f".include {path}", "vdd vdd 0 {vdd}"]
    body += [f"v_{pin} {pin}_src 0 {{{level}*vdd}}" for pin, level in
             (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("pump_en", 1), ("preset", 0))]
    body.append("v_ref vref_src 0 {vdd/2}")
    body += [pump_instance(k, code, vd, "cp_break") for k, (code, vd) in enumerate(cases)]
    data = corner.workdir / "servo_margin.dat"
    data.unlink(missing_ok=True)
    vectors = " ".join(f"v(x{k}.idle_p) v(x{k}.idle_sense_p)" for k in range(len(cases)))
    control = f"ac dec 40 1e4 1e11\nwrdata {data} {vectors}"
    sim.run(corner, "servo_margin", "\n".join(body), control)
    return servo_margins(np.loadtxt(data), cases, data)


def servo_margins(columns, cases, name):
    """Margin and crossover by case from the wrdata columns of each case's idle and sense nodes, in order."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] != 6 * len(cases):
        raise sim.SimError(f"{name}: expected {6 * len(cases)} columns, found {columns.shape}")
    freq = columns[:, 0]
    margins = {}
    for k, case in enumerate(cases):
        idle = columns[:, 6 * k + 1] + 1j * columns[:, 6 * k + 2]
        sense = columns[:, 6 * k + 4] + 1j * columns[:, 6 * k + 5]
        margins[case] = loop_margin(freq, -idle / sense)
    return margins


class ServoSummary(NamedTuple):
    margin: float
    code: int
    control: float
    crossover_min: float
    crossover_max: float


def servo_summary(margins, codes=CODES, levels=LEVELS):
    """Least margin with its code and level, and the lowest and highest crossover, over every case."""
    cases = [(code, vd) for code in codes for vd in levels]
    if not cases:
        raise measure.MeasureError("no servo cases to judge")
    missing = [case for case in cases if case not in margins]
    if missing:
        raise measure.MeasureError("no servo margin at " + ", ".join(f"icp {c} and {vd:+.1f} V" for c, vd in missing))
    values = [margins[case] for case in cases]
    if not all(np.isfinite(margin) and np.isfinite(crossover) and crossover > 0 for margin, crossover in values):
        raise measure.MeasureError("a servo margin or crossover is not a finite number")
    code, vd = min(cases, key=lambda case: margins[case][0])
    crossovers = [crossover for _, crossover in values]
    return ServoSummary(margins[code, vd][0], code, vd, min(crossovers), max(crossovers))


def loop_margin(freq, gain):
    """Phase margin (deg) and crossover frequency (Hz) of a loop gain that falls through one once."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("the loop gain needs rising frequencies and one gain each")
    if not np.all(np.isfinite(gain)):
        raise measure.MeasureError("the loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise measure.MeasureError("the loop gain does not fall through one inside the sweep")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size != 1 or np.any(above[crossings[0] + 1:]):
        raise measure.MeasureError("the loop gain falls through one more than once")
    k = crossings[0]
    # interpolate the crossing in log magnitude and log frequency
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = float(np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))))
    phase = np.unwrap(np.angle(gain))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    return float((360 + np.degrees(at)) % 360 - 180), crossover


def seeded_netlist(corner, seed, path):
    """Copy of the pump cells and the bias with a drawn threshold offset on every device."""
    text = "\n".join(Path(f).read_text() for f in corner.cells)
    text += "\n" + (sim.SPICE / "cp.sp").read_text()
    found = blocks(text)
    missing = [cell for cell in SEEDED_CELLS if cell not in found]
    if missing:
        raise sim.SimError(f"netlist has no {', '.join(missing)}")
    rng = np.random.default_rng(seed)
    out = [f"* pump cells, seed {seed}, {SIGMA_VT * 1e3:.0f} mV sigma on every device"]

    def copy(cell, new_name, rename=None):
        for line in found[cell]:
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt":
                line = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{new_name}", line,
                              flags=re.IGNORECASE)
            elif head.startswith(".ends"):
                line = f".ends {new_name}"
            elif head.startswith("n"):
                device, _, comment = line.partition("$")
                line = f"{device.rstrip()} delvtrand={rng.normal(0, SIGMA_VT):.6f}"
                if comment:
                    line += f" ${comment}"
            elif head.startswith("x") and rename:
                line = rename(line)
            out.append(line)

    # draw each servo instance separately, since the copies share no offsets
    servos = [line.split()[0] for line in found["cp"]
              if line.lower().startswith("x") and line.split()[-1].lower() == "cp_servo"]
    for instance in servos:
        copy("cp_servo", f"cp_servo_{instance}")
    copy("cmfb_amp", "cmfb_amp_seeded")

    def rename(line):
        words = line.split()
        if words[-1].lower() == "cp_servo":
            words[-1] = f"cp_servo_{words[0]}"
        elif words[-1].lower() == "cmfb_amp":
            words[-1] = "cmfb_amp_seeded"
        return " ".join(words)

    copy("cp", "cp_seeded", rename)
    copy("bias", "bias_seeded")
    path.write_text("\n".join(out) + "\n")


def cmfb_gain(corner):
    """Lowest DC gain of the CMFB amplifier as a follower over the input common mode.

    The diodes repeat the bias of the amplifier in the pump, and the load is the pump's
    pair of CMFB resistors in parallel, returned to the common mode.
    """
    levels = np.linspace(CM_MARGIN, corner.vdd - CM_MARGIN, CM_POINTS)
    body = f"""
vdd vdd 0 {{vdd}}
i_amp vdd vbn {AMP_BIAS:.3e}
nm_diode_amp vbn vbn 0 0 nmos_lvt l=40n nfin=4
nm_mirror_amp vbp vbn 0 0 nmos_lvt l=40n nfin=1
nm_diode_bias vbp vbp vdd vdd pmos_lvt l=40n nfin=5
v_ref ref 0 0.3
xamp sense sense ref out vbp vbn vdd 0 cmfb_amp
l_loop out sense 1e6
c_in drive sense 1
v_drive drive 0 dc 0 ac 1
r_load out load {{1Meg*rscale}}
v_load load 0 0.3
"""
    control = []
    for k, level in enumerate(levels):
        control += [
            f"alter v_ref dc = {level:.4f}",
            f"alter v_load dc = {level:.4f}",
            "ac lin 1 10 10",
            f"let gain{k} = db(mag(v(out))/mag(v(sense)))",
            f"print gain{k}",
        ]
    figures = sim.run(corner, "cmfb_gain", body, "\n".join(control))
    gains = []
    for k in range(len(levels)):
        key = f"gain{k}"
        if key not in figures:
            raise sim.SimError(f"cmfb_gain: no figure for {key}")
        gains.append(figures[key])
    return measure.worst(gains, largest=False), gains


def seed_start(voltages):
    """Seed-free node voltages from which a seeded operating point is solved.

    The seeded copies keep every instance name, so the nodes match. Each held output pins
    the common mode, so the CMFB amplifier runs open loop and its output sits at the rail
    that its seed's offset picks. Its node starts free, because held at the seed-free
    value it sent ngspice into gmin stepping (10 of the 16 s of a seeded sweep), as did a
    start at the ideal feed of 31.25 uA where the bias block gives 41.2 uA (ff, icp 10).
    """
    return {node: value for node, value in voltages.items() if not node.endswith("cmfb_out")}


def offset_and_seeds(corner, seeds):
    """Static offset with lock-like pulses, then the seeded mismatch and common-mode loads."""
    # measure the static offset with lock-like pulses
    points = static_offset(corner)
    for code, current in sorted({(p.code, p.current) for p in points}):
        print(f"icp{code}_ua = {current * 1e6:.3f}", flush=True)
    for p in points:
        log(f"lock pulses at icp {p.code}, {p.control:+.1f} V: pulse charge {p.pulse_charge * 1e15:.3f} fC, "
            f"idle load {p.idle_current * 1e9:.1f} nA, net {p.net_charge * 1e15:.3f} fC a cycle, "
            f"offset {p.offset * 1e12:+.3f} ps, common mode {p.common_current * 1e9:.1f} nA")
    largest = worst_offset(points)
    log(f"largest offset at icp {largest.code}, {largest.control:+.1f} V")
    print(f"pump_offset_ps = {abs(largest.offset) * 1e12:.3f}", flush=True)
    print(f"cm_lock_na = {max(abs(p.common_current) for p in points) * 1e9:.2f}", flush=True)
    dynamic = {(p.code, round(p.control, 1)): p.common_current for p in points}

    # Read the seed-free chain from the bias generator to the sources
    free = chain_currents(corner, "chain_free")
    for code, point in free.items():
        log(f"icp {code} seed-free: ib_cp {point.ib_cp * 1e6:.3f} uA, pump {point.pump * 1e6:.3f} uA")

    # Solve each seeded operating point from the seed-free one at the seed-free feed
    chain_start = seed_start(sim.operating_point(corner, "chain_start", chain_deck(SEED_CODES)))
    starts = {code: seed_start(sim.operating_point(
        corner, f"seed_start_icp{code}", "\n".join(sweep_body(code, feed=(free[code].ib_cp, free[code].ib_amp)))))
        for code in SEED_CODES}

    # Measure each seed's chain, then its mismatch fed with its own bias currents
    seeded, loads = [], []
    pumps = {code: [] for code in SEED_CODES}
    for seed in list(SEEDS)[:seeds]:
        path = corner.workdir / f"pump_seed{seed}.sp"
        seeded_netlist(corner, seed, path)
        chain = chain_currents(corner, f"chain_seed{seed}", SEED_CODES, "bias_seeded", "cp_seeded",
                               f".include {path}", chain_start)
        for code in SEED_CODES:
            point = chain[code]
            pumps[code].append(point.pump)
            worst, _, overlap = sweep(corner, f"seed{seed}_icp{code}", code, "cp_seeded",
                                      f".include {path}", starts[code], settle=SEEDED_SETTLE_PCT,
                                      feed=(point.ib_cp, point.ib_amp))
            # lock-like common-mode load: the seed's overlap current plus the pulse charge
            load = max(abs(dynamic.get((code, round(vd, 1)), 0.0) + current * OVERLAP / PERIOD)
                       for vd, current in zip(CONTROL, overlap))
            log(f"seed {seed} icp {code}: pump {point.pump * 1e6:.3f} uA from ib_cp {point.ib_cp * 1e6:.3f} uA, "
                f"worst mismatch {worst:.3f} %, common-mode load {load * 1e9:.1f} nA")
            seeded.append(worst)
            loads.append(load)
    print(f"mismatch_pct = {measure.worst(seeded):.4f}", flush=True)
    print(f"cm_seed_na = {measure.worst(loads) * 1e9:.2f}", flush=True)

    # Print the pump current's spread, each code and the worst
    spreads = {code: spread(values, free[code].pump) for code, values in pumps.items()}
    for code, (sigma, low, high) in spreads.items():
        print(f"icp{code}_sigma_pct = {sigma:.3f}", flush=True)
        print(f"icp{code}_low_share = {low:.4f}", flush=True)
        print(f"icp{code}_high_share = {high:.4f}", flush=True)
    print(f"icp_sigma_pct = {measure.worst(s for s, _, _ in spreads.values()):.3f}", flush=True)
    print(f"icp_low_share = {measure.worst((low for _, low, _ in spreads.values()), largest=False):.4f}", flush=True)
    print(f"icp_high_share = {measure.worst(high for _, _, high in spreads.values()):.4f}", flush=True)
    return seeded, loads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", help="development corner, for example tt or ss@-40")
    parser.add_argument("--workdir", help="run folder of a development corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds to run")
    parser.add_argument("--cm-step", action="store_true",
                        help="run only the common-mode step, for development")
    args = parser.parse_args()
    if args.cm_step and not args.dev:
        parser.error("--cm-step is for development corners only")
    corner = sim.Corner(args.dev, args.workdir) if args.dev else sim.Corner()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")

    # The offset, seeded and common-mode step rows are judged at each corner's own supply and
    # temperature, so a run moved off them (a crossing, where only the CMFB gain is judged) leaves them out
    own = corner.at_own_conditions()
    if not own:
        log(f"lock pulses, seeds and common-mode step left out at {corner.vdd} V and {corner.temp:g} C, "
            f"off the {corner.name} corner's own supply and temperature")
    if own or args.cm_step:
        for key, value in common_mode_figures(corner).items():
            print(f"{key} = {value:.4f}", flush=True)
    if args.cm_step:
        print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
        return
    loads = offset_and_seeds(corner, args.seeds)[1] if own else []

    # open the servo loop against the idle node's hold capacitor
    margins = servo_margin(corner)
    for (code, vd), (margin, crossover) in margins.items():
        log(f"vcp servo at icp {code}, {vd:+.1f} V: {margin:.1f} deg at {crossover / 1e6:.1f} MHz")
    servo = servo_summary(margins)
    log(f"least servo margin at icp {servo.code}, {servo.control:+.1f} V")
    print(f"servo_margin_deg = {servo.margin:.2f}", flush=True)
    print(f"servo_crossover_min_mhz = {servo.crossover_min / 1e6:.2f}", flush=True)
    print(f"servo_crossover_max_mhz = {servo.crossover_max / 1e6:.2f}", flush=True)

    # measure what the CMFB can supply
    supply = cmfb_range(corner)
    print(f"cmfb_range_na = {supply * 1e9:.2f}", flush=True)
    if own:
        print(f"cm_headroom_na = {(supply - measure.worst(loads)) * 1e9:.2f}", flush=True)

    # measure preset and standby
    settle, residue = preset_time(corner)
    log(f"preset leaves {residue * 1e3:.2f} mV of differential")
    print(f"preset_ns = {settle * 1e9:.1f}", flush=True)
    holds = []
    for code in CODES:
        times = hold_settle(corner, code)
        log(f"sink gates at icp {code} settle from discharged holds in "
            + " and ".join(f"{time * 1e9:.0f} ns" for time in times))
        holds += times
    print(f"hold_settle_ns = {measure.worst(holds) * 1e9:.1f}", flush=True)
    droop = standby_droop(corner)
    print(f"standby_droop_mv = {abs(droop) * 1e3:.3f}", flush=True)

    # measure the CMFB gain
    lowest, gains = cmfb_gain(corner)
    log("cmfb gain " + " ".join(f"{g:.1f}" for g in gains) + " dB")
    print(f"cmfb_gain_db = {lowest:.3f}", flush=True)
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
