#!/usr/bin/env python3
"""Closed loop on transistors"""

import argparse
import math
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from leyrelock import blocks, charge, decks, measure, model, netlist, sim
from leyrelock.loop import Loop, clock_to_feedback, find_band, next_feedback_edge, oscillator_fit

import div_pfd  # noqa: E402
import osc  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
N = 16
F_TARGET = N * F_REF
ICP_STEP = 3.125e-6
R, C1, C2 = 10e3, 9.1e-12, 0.30e-12
PHASE_STEP = 200e-12
CHECK_STEP = 50e-12
CHECK_CYCLES = 10
DRIFT_LIMIT = 0.2e-12
VD_WINDOW = 0.2
# 50 steps a cycle of the 4 GHz ring; the charge per cycle moves by under 0.02 fC from 2 ps
MAX_STEP = 5e-12
# Segment of the loop run between drift checks; the run stops at the first check that passes
SEGMENT = 20e-9
FULL_CYCLES = 150
SPLIT_CYCLES = 160
ALIGN_STOP = 22e-9
RELEASE = 6.0e-9
# The loop run's first cycles stand in for an alignment run: until ALIGN_AT the reference
# runs from PROBE_DELAY and the PFD is held in reset, and then both sources are moved so
# that the reference leads the second feedback edge after the release by the step.
PROBE_DELAY = 1e-9
PFD_LEAD = 1.5e-9
ALIGN_AT = RELEASE + 6e-9
HELD = 1e-6
# First error allowed off the placed step. The pump runs through the step's first cycle and
# speeds the ring before the first feedback edge, by 1.5 ps at ff (198.50 ps for 200 ps); a
# reference misplaced by a ring cycle (250 ps) or a reference period stays far outside it
PLACE_TOLERANCE = 3e-12
# settled control allowed off the fit's target, so a changed model cannot pass unseen
FIT_TOLERANCE = 0.03
# Window of the static phase error's tail fit, in slowest time constants of the linear loop
TAIL_WINDOW = 1.5
FB_OHMS = "1k"
CONTROL_BIN = 0.2e-9


class OutOfRange(Exception):
    pass


def log(message):
    print(f"loop: {message}", flush=True)


def oscillator_frequency(corner, band, vd, tag, step=2e-12):
    """Frequency at clk_out over 20 cycles; a slow band that has not reached them is run twice as long."""
    for stop in (12e-9, 24e-9):
        control = (f"tran {step:.3e} {stop} 0 {step:.3e}\n"
                   "meas tran t_a when v(clk_out)={vdd/2} rise=8\n"
                   "meas tran t_b when v(clk_out)={vdd/2} rise=28\n"
                   "let f_ghz = 20/(t_b-t_a)/1e9\nprint f_ghz")
        control = control.replace("{vdd/2}", f"{corner.vdd / 2}")
        try:
            figures = sim.run(corner, f"tune_{tag}", decks.oscillator(band, vd, N), control, stop=stop)
        except sim.SimError as error:
            if "out of interval" not in str(error):
                raise
            log(f"band {band} at vd {vd:+.2f} V gave under 28 cycles in {stop * 1e9:.0f} ns")
            continue
        if "f_ghz" not in figures:
            raise sim.SimError(f"band {band} at vd {vd} V did not oscillate")
        return figures["f_ghz"] * 1e9
    raise sim.SimError(f"band {band} at vd {vd} V did not reach 28 cycles in {stop * 1e9:.0f} ns")


def search_band(corner, step):
    """Lowest band that reaches the target at vd = 0, and the frequency of each band tried."""
    def frequency_at(band):
        f = oscillator_frequency(corner, band, 0.0, f"b{band}", step)
        print(f"tune: band {band} at vd 0 runs at {f / 1e9:.4f} GHz", flush=True)
        return f

    return find_band(frequency_at, F_TARGET)


def next_band(band, vd0):
    """The band beyond one whose target control lies outside the window."""
    move = 1 if vd0 > 0 else -1
    if not 0 <= band + move <= 31:
        raise OutOfRange(f"band {band} needs vd {vd0:+.3f} V and no band lies beyond it")
    return band + move


def tune(corner, step=2e-12):
    """Band nearest the target at vd = 0, then the vd that gives the target.

    Give the step limit of the run that will use the result, since the ring's
    frequency moves by about 0.2% between 2 and 5 ps.
    """
    band, readings = search_band(corner, step)
    for _ in range(3):
        # Reuse the search's reading at vd = 0, which is the same deck
        points = [(vd, readings[band] if vd == 0.0 and band in readings
                   else oscillator_frequency(corner, band, vd, f"b{band}_v{vd:+.2f}", step))
                  for vd in (-0.1, 0.0, 0.1)]
        kvco = (points[2][1] - points[0][1]) / 0.2
        vd0 = points[1][0] + (F_TARGET - points[1][1]) / kvco
        print(f"tune: band {band} kvco {kvco / 1e9:.3f} GHz/V, target at vd {vd0:+.3f} V", flush=True)
        if abs(vd0) <= VD_WINDOW:
            return band, kvco, vd0
        band = next_band(band, vd0)
    raise OutOfRange(f"no band puts the target within {VD_WINDOW} V of control")


def tune_row(corner, step):
    """Band nearest the target at vd = 0, its frequencies at the model's controls, and the fit through them.

    One run steps the control through the model's values, as the osc bench
    does, so the oscillator gain and the control at the target come from the
    row that the model takes.
    """
    band, _ = search_band(corner, step)
    high = 1 / (osc.STEPS_PER_CYCLE * step)
    for _ in range(3):
        row = osc.measure_band(corner, f"band{band}", band, F_TARGET / 1.3, high, control=model.CONTROL)[0]
        row = [f * 1e9 for f in row]
        kvco, vd0 = oscillator_fit(model.CONTROL, row, F_TARGET)
        print(f"tune: band {band} kvco {kvco / 1e9:.3f} GHz/V, target at vd {vd0:+.3f} V", flush=True)
        if abs(vd0) <= VD_WINDOW:
            return band, row, kvco, vd0
        band = next_band(band, vd0)
    raise OutOfRange(f"no band puts the target within {VD_WINDOW} V of control")


class Transient:
    """One ngspice transient, run in segments through a pipe.

    The run stops at each segment end, writes its vectors and prints the time
    reached, so the caller can read the waveforms and decide whether to go on.
    """

    def __init__(self, corner, name, body, osdi=(), method="trap", timeout=4 * 3600):
        self.corner = corner
        self.method = method
        self.name = name
        self.timeout = timeout
        self.data = corner.workdir / f"{name}.dat"
        self.log_path = corner.workdir / f"{name}.log"
        deck = corner.workdir / f"{name}.sp"
        loads = "".join(f"pre_osdi {path}\n" for path in (sim.OSDI, *osdi))
        deck.write_text(f"* {name}\n{corner.includes()}{body}\n{sim.CONVERGENCE}\n"
                        f".control\n{loads}set num_threads=1\nset wr_singlescale\n.endc\n.end\n")
        self.text = []
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=corner.workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        self.started = False
        self.breakpoint = None

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        marker = "@@segment@@"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        deadline = time.time() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.time(), 1))
            except queue.Empty:
                self.close()
                raise sim.SimError(f"{self.name}: ngspice gave no answer within {self.timeout} s")
            if line is None:
                self.close()
                raise sim.SimError(f"{self.name}: ngspice ended early, see {self.log_path}")
            if line.strip() == marker:
                break
            output.append(line)
        chunk = "".join(output)
        self.text.append(chunk)
        self.log_path.write_text("".join(self.text))
        for line in output:
            low = line.lower()
            if (low.startswith("error") or "fatal" in low or "too small" in low or "aborted" in low
                    or "no such vector" in low):
                self.close()
                raise sim.SimError(f"{self.name}: {line.strip()} (see {self.log_path})")
        return chunk

    def advance(self, until, stop, vectors):
        """Run to `until` (or to the end at `stop`) and return the columns so far."""
        if self.breakpoint is not None:
            self.command(f"delete {self.breakpoint}")
            self.breakpoint = None
        commands = []
        if until < stop * (1 - 1e-9):
            commands.append(f"stop when time > {until:.6e}")
        if self.started:
            commands.append("resume")
        else:
            commands.insert(0, f"save {vectors}\noption method={self.method}")
            commands.append(f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}")
            self.started = True
        chunk = self.command("\n".join(commands))
        hit = re.findall(r"^\s*(\d+)\s*:\s*condition met", chunk, re.M)
        if hit:
            self.breakpoint = hit[-1]
        figures = sim.parse(self.command(f"let reached_ns = time[length(time)-1]*1e9\nprint reached_ns\n"
                                         f"wrdata {self.data} {vectors}"))
        reached = figures.get("reached_ns")
        if reached is None or reached < 0.999 * until * 1e9:
            self.close()
            raise sim.SimError(f"{self.name}: transient stopped at {reached} ns of {until * 1e9:.3f} ns")
        columns = np.loadtxt(self.data)
        if columns.ndim != 2 or columns.shape[1] != len(vectors.split()) + 1:
            raise sim.SimError(f"{self.data}: expected {len(vectors.split()) + 1} columns")
        return reached * 1e-9, columns

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()


def settle(corner, name, body, vectors, start, cycles, osdi=()):
    """Run until the phase error drifts less than the limit, or for `cycles` reference cycles.

    start holds the first reference edge and the PFD release, or is a function
    that reads them from the run's own columns at ALIGN_AT and returns them with
    the commands that move the sources there. A run that ngspice abandons on a
    timestep is repeated once with gear.
    """
    try:
        return settle_once(corner, name, body, vectors, start, cycles, osdi, "trap")
    except sim.SimError as error:
        if "too small" not in str(error):
            raise
        log(f"{name} run: timestep too small with trap, repeating with gear")
        return settle_once(corner, name, body, vectors, start, cycles, osdi, "gear")


def settle_once(corner, name, body, vectors, start, cycles, osdi, method):
    run = Transient(corner, name, body, osdi, method)
    times = errors = None
    try:
        # Place the reference from the run itself while the PFD is held in reset
        if callable(start):
            limit = ALIGN_AT + PFD_LEAD + (cycles + 1.5) * PERIOD
            _, columns = run.advance(ALIGN_AT, limit, vectors)
            first_ref, t_pfd, commands = start(columns)
            run.command(commands)
        else:
            first_ref, t_pfd = start
            limit = first_ref + (cycles + 0.5) * PERIOD
        stop = first_ref + (cycles + 0.5) * PERIOD
        if stop > limit * (1 + 1e-9):
            raise sim.SimError(f"{name}: the reference was placed at {first_ref * 1e9:.3f} ns, "
                               f"too late for a run that ends at {limit * 1e9:.1f} ns")

        for until in measure.segment_ends(0.0, stop, SEGMENT):
            reached, columns = run.advance(until, limit, vectors)
            t = columns[:, 0]
            ref_edges = measure.edges(t, columns[:, 1], corner.vdd / 2)
            fb_edges = measure.edges(t, columns[:, 2], corner.vdd / 2)
            done, slope = False, math.nan
            if t[-1] > first_ref + PERIOD:
                times, errors = measure.phase_errors(ref_edges, fb_edges, window=(t_pfd, t[-1] - 1e-9))
                done, slope = measure.settled(errors, DRIFT_LIMIT)
                drift = "not yet read" if math.isnan(slope) else f"{slope * 1e12:+.3f} ps a cycle"
                log(f"{name} run at {reached * 1e9:.1f} ns of at most {stop * 1e9:.1f} ns, {errors.size} cycles, "
                    f"error {errors[-1] * 1e12:+.2f} ps, drift {drift}")
            else:
                log(f"{name} run at {reached * 1e9:.1f} ns of at most {stop * 1e9:.1f} ns")
            if done:
                break
    finally:
        run.close()
    if errors is None:
        raise measure.MeasureError(f"{name} run ended before its first reference cycle")
    return columns, times, errors, done, slope


def write_lock_transient(corner, columns, times, errors, source):
    """Phase error at each reference edge, and the differential control averaged over each 0.2 ns, for the plots."""
    about = (f"generated by bench/loop.py from the {source}, at the {corner.name} corner, "
             f"{corner.vdd} V, {corner.temp:g} C")
    np.savetxt(corner.workdir / "phase_error.csv", np.column_stack([times, errors]), delimiter=",",
               header=f"{about}\nref_edge_s,error_s", comments="# ", fmt="%.6e")

    # Average over bins, so the ring's ripple does not alias onto the grid
    t = columns[:, 0]
    vd = columns[:, 3] - columns[:, 4]
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (vd[1:] + vd[:-1]) / 2)])
    bounds = t[0] + CONTROL_BIN * np.arange(math.floor((t[-1] - t[0]) / CONTROL_BIN * (1 + 1e-9)) + 1)
    mean = np.diff(np.interp(bounds, t, area)) / np.diff(bounds)
    np.savetxt(corner.workdir / "control.csv", np.column_stack([(bounds[1:] + bounds[:-1]) / 2, mean]),
               delimiter=",", header=f"{about}\ntime_s,vd_v", comments="# ", fmt="%.6e")
    log(f"phase error and differential control against time in {corner.workdir / 'phase_error.csv'} "
        f"and {corner.workdir / 'control.csv'}")


def pll_instance(vdd, ref_delay, initial):
    """The reference through a kit inverter from ref_delay (ns), the PLL with its output load, and its .ic."""
    return f"""* reference through a kit inverter
v_ref ref_src 0 pulse({vdd} 0 {ref_delay}n 20p 20p {0.5 / F_REF * 1e9 - 0.02}n {1 / F_REF * 1e9}n)
r_ref ref_src ref_in 100
xref_drv vss_bench vbench ref_in ref INVx2_ASAP7_75t_R
v_vss_bench vss_bench 0 0
xpll ref clk_out fb bias_en icp0 icp1 icp2 icp3 icp4 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4
+ band0 band1 band2 band3 band4 osc_en band_fast pump_en preset pfd_rst div_rst vdd vdd_osc 0 pll
cl_out clk_out 0 5f
.ic {" ".join(f"v({node})={value:.6f}" for node, value in initial.items())}
"""


def pll_deck(corner, band, vd0, ref_delay, t_release, t_pfd, initial=None):
    codes = {**decks.bits("icp", N), **decks.bits("ndiv", N), **decks.bits("band", band),
             "bias_en": 1, "band_fast": 0, "pump_en": 1, "preset": 0}
    vdd = corner.vdd
    initial = initial or {"xpll.vcp": vdd / 2 + vd0 / 2, "xpll.vcn": vdd / 2 - vd0 / 2}
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.code_sources(codes)}
* enables and resets with real edges through 1 kOhm
v_osc_en osc_en_src 0 pwl(0 0 0.2n 0 0.23n {vdd})
r_osc_en osc_en_src osc_en 1k
v_div_rst div_rst_src 0 pwl(0 {vdd} {t_release}n {vdd} {t_release + 0.03}n 0)
r_div_rst div_rst_src div_rst 1k
v_pfd_rst pfd_rst_src 0 pulse({vdd} 0 {t_pfd}n 30p 30p 1 2)
r_pfd_rst pfd_rst_src pfd_rst 1k
{pll_instance(vdd, ref_delay, initial)}"""


def split_deck(corner, band, kvco, vd0, div_delay, ref_delay, t_pfd):
    """PFD, pump, filter and bias on transistors around the Verilog-A oscillator and divider.

    The oscillator is fitted to the locked band as a line through the target
    at vd0 with the measured gain, and its divider carries the measured
    clock-to-fb delay.
    """
    codes = {**decks.bits("icp", N), **decks.bits("ndiv", N), **decks.bits("band", band),
             "bias_en": 1, "pump_en": 1, "preset": 0, "osc_en": 1, "band_fast": 0}
    vdd = corner.vdd
    row = model.band_table(band, [F_TARGET + kvco * (vd - vd0) for vd in model.CONTROL])
    return f"""
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.code_sources(codes)}
v_div_rst div_rst_src 0 pwl(0 {vdd} {RELEASE * 1e9}n {vdd} {RELEASE * 1e9 + 0.03}n 0)
r_div_rst div_rst_src div_rst 1k
v_pfd_rst pfd_rst_src 0 pwl(0 {vdd} {t_pfd}n {vdd} {t_pfd + 0.03}n 0)
r_pfd_rst pfd_rst_src pfd_rst 1k
v_f_scale f_scale 0 1
v_kvco_scale kvco_scale 0 1
* reference through a kit inverter
v_ref ref_src 0 pulse({vdd} 0 {ref_delay}n 20p 20p {0.5 / F_REF * 1e9 - 0.02}n {1 / F_REF * 1e9}n)
r_ref ref_src ref_in 100
xref_drv 0 vbench ref_in ref INVx2_ASAP7_75t_R
xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd 0 bias
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd 0 cp
xlf vcp vcn 0 lf
* Verilog-A oscillator and divider, fb through the divider's output resistance
n_vco vcp vcn band0 band1 band2 band3 band4 osc_en band_fast ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 div_rst
+ f_scale kvco_scale fb_model phase oscillator_fit
.model oscillator_fit vco_band vdd={vdd} outer={model.CONTROL[-1]} inner={model.CONTROL[-2]} delay={div_delay:.6e} {row}
r_fb fb_model fb {FB_OHMS}
* wire between blocks, as in the top level
{decks.wires(("ref", "fb", "up", "upb", "dn", "dnb", "vcp", "vcn", "vref", "ib_cp", "ib_osc", "ib_amp"))}
.ic v(vcp)={vdd / 2 + vd0 / 2:.6f} v(vcn)={vdd / 2 - vd0 / 2:.6f}
"""


def build_oscillator(corner):
    """Compile the Verilog-A oscillator and divider into the run folder."""
    source = sim.ROOT / "model" / "vco_band.va"
    target = corner.workdir / "vco_band.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise sim.SimError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return target


def run_retry(corner, name, body, control, stop):
    """One transient with trap, repeated with gear if ngspice abandons it on a timestep."""
    try:
        return sim.run(corner, name, body, control, stop=stop, timeout=3 * 3600)
    except sim.SimError:
        text = (corner.workdir / f"{name}.log").read_text(errors="replace")
        if "too small" not in text:
            raise
        log(f"{name} run: timestep too small with trap, repeating with gear")
        return sim.run(corner, name, body, f"option method=gear\n{control}", stop=stop, timeout=3 * 3600)


def align(corner, band, vd0, initial=None):
    """First feedback edge, reference driver delay and divider delay, with the loop held open."""
    data = corner.workdir / "align.dat"
    vectors = "v(ref) v(fb) v(xpll.ck_div)"
    control = (f"set wr_singlescale\nsave {vectors}\n"
               f"tran 1p {ALIGN_STOP} 0 {MAX_STEP:.3e}\n"
               f"wrdata {data} {vectors}")
    run_retry(corner, "align", pll_deck(corner, band, vd0, PROBE_DELAY * 1e9, RELEASE * 1e9, HELD * 1e9, initial),
              control, ALIGN_STOP)
    t, ref, fb, ck = np.loadtxt(data).T
    ref_edges = measure.edges(t, ref, corner.vdd / 2)
    if ref_edges.size < 1:
        raise sim.SimError("the alignment run gave no reference edge")
    first_fb, div_delay = divider_timing(corner, t, fb, ck)
    return first_fb, ref_edges[0] - PROBE_DELAY, div_delay


def divider_timing(corner, t, fb, ck):
    """First feedback edge of the second divider cycle after the release, and the divider clock to it."""
    fb_edges = measure.edges(t, fb, corner.vdd / 2)
    fb_edges = fb_edges[fb_edges > RELEASE + 2 * PERIOD]
    if fb_edges.size < 1:
        raise sim.SimError("no feedback edge in the second divider cycle after the release")
    _, delay = clock_to_feedback(measure.edges(t, ck, corner.vdd / 2), fb_edges[0])
    return fb_edges[0], delay


def open_divider_delay(corner, columns):
    """Divider clock to the first feedback edge after the release, read in the loop run before the pause.

    The PFD is still in reset there, so the loop is open as in an alignment run.
    """
    t = columns[:, 0]
    fb_edges = measure.edges(t, columns[:, 2], corner.vdd / 2)
    fb_edges = fb_edges[(fb_edges > RELEASE) & (fb_edges < ALIGN_AT)]
    if fb_edges.size < 1:
        raise sim.SimError("no feedback edge between the divider's release and the pause")
    _, delay = clock_to_feedback(measure.edges(t, columns[:, -1], corner.vdd / 2), fb_edges[0])
    return delay


def placement(corner, step):
    """Function that places the reference `step` ahead of the loop run's second feedback edge.

    It reads the run's columns at ALIGN_AT (ref, fb, ..., ck_div last), where
    the PFD is still in reset and the first feedback edge after the release has
    passed. The second is extrapolated from the divider clock, and the returned
    commands move the reference and the PFD release onto it.
    """
    def place(columns):
        t = columns[:, 0]
        level = corner.vdd / 2
        ref_edges = measure.edges(t, columns[:, 1], level)
        fb_edges = measure.edges(t, columns[:, 2], level)
        fb_edges = fb_edges[fb_edges > RELEASE]
        if ref_edges.size < 1 or fb_edges.size < 1:
            raise sim.SimError(f"no reference or no feedback edge in the loop run's first {t[-1] * 1e9:.1f} ns")
        driver = ref_edges[0] - PROBE_DELAY
        first_fb = next_feedback_edge(measure.edges(t, columns[:, -1], level), fb_edges[-1], N)
        first_ref = first_fb - step
        t_pfd = first_ref - PFD_LEAD
        source_edge = first_ref - driver

        # A moved pulse holds its first level until its new delay, so the reference source
        # must be high at the pause (ref low) for its waveform to go on without a step.
        if columns[-1, 1] > level or t_pfd < t[-1] + 0.1e-9:
            raise sim.SimError(f"the reference for a feedback edge at {first_fb * 1e9:.3f} ns cannot be placed "
                               f"from a pause at {t[-1] * 1e9:.3f} ns")
        log(f"first feedback edge expected at {first_fb * 1e9:.4f} ns, reference driver {driver * 1e12:.1f} ps, "
            f"reference placed {step * 1e12:.0f} ps ahead, PFD released at {t_pfd * 1e9:.3f} ns")
        vdd = corner.vdd
        commands = (f"alter @v_ref[pulse] = [ {vdd} 0 {source_edge:.9e} 2e-11 2e-11 {PERIOD / 2 - 20e-12:.6e} "
                    f"{PERIOD:.6e} ]\n"
                    f"alter @v_pfd_rst[pulse] = [ {vdd} 0 {t_pfd:.9e} 3e-11 3e-11 1 2 ]")
        return first_ref, t_pfd, commands

    return place


def place_reference(first_fb, driver, step):
    """Source delay that puts a reference edge `step` ahead of the first feedback edge."""
    first_ref = first_fb - step
    delay = first_ref - driver
    delay -= math.floor((delay - 1e-9) * F_REF) / F_REF
    return first_ref, delay


def compare_linear(corner, loop, charge_at, errors, final, name):
    """Worst difference from the linear loop with the measured charge, as a share of the step.

    Both responses are taken about the settled error, where the pump's net
    charge a cycle is zero.
    """
    deviation = errors - final
    step = deviation[0]
    _, predicted = loop.phase_step(step, deviation.size, PERIOD,
                                   lambda error: charge_at(final + error) - charge_at(final))
    error_pct = measure.step_error_pct(predicted, deviation, step)
    np.savetxt(corner.workdir / f"linear_{name}.csv", np.column_stack([deviation, predicted]),
               delimiter=",", header="transistor_s,linear_s")
    log(f"{name} run against the linear loop with the measured charge: worst difference "
        f"{error_pct:.1f}% of the {step * 1e12:.1f} ps step over {deviation.size} cycles")
    return error_pct


def model_params(corner, band, row, vd0, div_delay, charges):
    """Behavioural loop parameters for N = 16 on the locked band, from this bench's own measurements."""
    log(f"model parameters: band {band} at the table's controls, PFD timing, filter from the netlist")
    values = blocks.filter_values(corner)
    reset, pfd_delay = blocks.pfd_timing(corner, div_pfd.leaf_includes(corner))
    icp, _ = charge.linear_fit(charge.ERRORS, charges, 50e-12)

    # Take the offset from the charge at zero error
    # The measured charge holds the common-mode resistors' load at vd0, which the model's
    # filter carries as well, so that load is added back here to count it once.
    zero = float(np.interp(0.0, charge.ERRORS, charges))
    offset = zero + vd0 * PERIOD / (2 * values["r_cm"])

    bands = [None] * model.BANDS
    bands[band] = [float(f) for f in row]
    params = model.Params(corner=corner.name, vdd=corner.vdd, bands=bands, band_tau=None, band_fast_tau=None,
                          icp={N: icp}, pump_offset=[[N, vd0, offset]], leak_conductance=None,
                          pfd_reset=reset, pfd_delay=pfd_delay, div_delay=div_delay, r=values["r"],
                          c1=values["c1"], c2=values["c2"], r_cm=values["r_cm"], r_preset=None,
                          charge_errors=[float(e) for e in charge.ERRORS],
                          charge_values=[float(q) for q in charges])
    params.check(band, N)
    params.to_json(corner.workdir / "model_params.json",
                   generated=f"generated by bench/loop.py from its own block runs at the {corner.name} corner")
    log(f"model band {band}: " + ", ".join(f"{v:+.1f} V {f / 1e9:.4f}" for v, f in zip(model.CONTROL, row))
        + f" GHz, {params.frequency(band, vd0) / 1e9:.4f} GHz at vd0; icp {icp * 1e6:.2f} uA from the charge slope, "
        f"offset {offset * 1e15:+.3f} fC, PFD reset {reset * 1e12:.1f} ps, delay {pfd_delay * 1e12:.1f} ps")
    return params


def compare_model(corner, params, band, vd0, step, times, errors, name, share):
    """Worst difference from the behavioural loop's response to the same step, as a share of `share`."""
    _, predicted = model.phase_step(params, N, band, vd0, step, errors.size, workdir=corner.workdir / "model")
    if predicted.size != errors.size:
        raise measure.MeasureError(f"the model gave {predicted.size} cycles against {errors.size} of the {name} run")
    error_pct, worst = model.agreement(predicted, errors, share)
    np.savetxt(corner.workdir / f"model_{name}.csv", np.column_stack([times, errors, predicted]),
               delimiter=",", header="ref_edge_s,transistor_s,model_s")
    log(f"{name} run against the behavioural model: worst difference {error_pct:.1f}% of the "
        f"{share * 1e12:.1f} ps step at cycle {worst} ({errors[worst] * 1e12:+.2f} ps against "
        f"{predicted[worst] * 1e12:+.2f} ps) over {errors.size} cycles; first error {errors[0] * 1e12:+.2f} "
        f"against {predicted[0] * 1e12:+.2f} ps, last {errors[-1] * 1e12:+.2f} against {predicted[-1] * 1e12:+.2f} ps")
    return error_pct


def main():
    global MAX_STEP
    parser = argparse.ArgumentParser()
    parser.add_argument("--dev", help="development corner (tt, ss, ff)")
    parser.add_argument("--workdir")
    # The all-transistor run takes 5 to 6 minutes of CPU at each corner with a 5 ps step, far
    # inside the 30 minutes a corner that would call for the split runs, so it is the default.
    parser.add_argument("--run", choices=("full", "split"),
                        default=os.environ.get("LEYRELOCK_LOOP_RUN", "full"),
                        help="all-transistor run, or the settling run with the Verilog-A oscillator "
                             "followed by ten cycles on transistors")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                        help="step limit of the loop runs, for a comparison with a finer step")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    MAX_STEP = args.max_step_ps * 1e-12
    split = args.run == "split"
    start = time.time()

    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, "
        f"{'split runs' if split else 'all-transistor run'}, step limit {MAX_STEP * 1e12:.1f} ps")
    # Report a target beyond every band as unlocked without a loop run
    try:
        band, row, kvco, vd0 = tune_row(corner, MAX_STEP)
    except OutOfRange as reason:
        log(f"{F_TARGET / 1e9:.1f} GHz is out of the oscillator's reach ({reason}), "
            "so the loop cannot lock and is not run")
        print("locked = 0")
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
        return
    icp = N * ICP_STEP / corner.rscale
    linear = Loop(icp, kvco, R * corner.rscale, C1 * corner.cscale, C2 * corner.cscale, N)
    tau = linear.slowest_time_constant()
    log(f"band {band}, vd0 {vd0:+.3f} V, kvco {kvco / 1e9:.3f} GHz/V, "
        f"fc {linear.crossover() / 1e6:.2f} MHz, slowest pole {tau * 1e9:.1f} ns")

    # Measure the PFD and pump charge per cycle at the locked control
    charges = charge.charge_curve(corner, charge.ERRORS, vd=vd0)
    np.savetxt(corner.workdir / "charge.csv", np.column_stack([charge.ERRORS, charges]),
               delimiter=",", header="error_s,charge_C")
    slope, _ = charge.linear_fit(charge.ERRORS, charges, 50e-12)
    small_gain, _ = charge.small_error_gain(charge.ERRORS, charges, 50e-12)
    charge_at = charge.interpolator(charge.ERRORS, charges)
    log("charge per cycle " + ", ".join(f"{e * 1e12:+.0f} ps: {q * 1e15:+.3f} fC"
                                        for e, q in zip(charge.ERRORS, charges)))

    if split:
        figures = split_runs(corner, band, row, kvco, vd0, linear, charge_at, charges)
    else:
        figures = full_run(corner, band, row, kvco, vd0, linear, charge_at, charges)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"charge_slope_ua = {slope * 1e6:.3f}")
    print(f"charge_small_gain = {small_gain:.4f}")
    print(f"band = {band}")
    print(f"kvco_ghz_v = {kvco / 1e9:.4f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    print(f"devices = {netlist.device_count(corner, 'pll')}")
    print(f"devices_simulated = {netlist.simulated_device_count(corner, 'pll')}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - start:.0f}")


def tail_cycles(linear):
    """Cycles of the static phase error's tail fit: one and a half of the linear loop's slowest time constants."""
    return max(measure.TAIL_MIN_CYCLES, math.ceil(TAIL_WINDOW * linear.slowest_time_constant() / PERIOD))


def lock_figures(corner, columns, times, errors, done, slope, kvco, name, cycles, power=False):
    """Figures of a settling run, or none but the drift if it has not settled.

    The static phase error is the final value of an exponential fitted to the last
    `cycles` cycles, since the slowest pole still moves the error when the drift
    test passes; the mean of the last ten cycles is printed beside it.
    """
    t = columns[:, 0]
    vd = columns[:, 3] - columns[:, 4]
    figures = {"initial_error_ps": f"{errors[0] * 1e12:.2f}", "drift_ps": f"{slope * 1e12:.4f}",
               "run_ns": f"{t[-1] * 1e9:.1f}", "vd_final_v": f"{vd[-1]:.4f}"}
    if not done:
        log(f"{name} run unsettled, drift {slope * 1e12:.3f} ps a cycle, so no figure is read")
        return figures, False
    t1 = times[-1]
    t0 = t1 - 10 * PERIOD
    spe, left, tau_cycles, residual = measure.tail_fit(errors, cycles)
    figures["spe_ps"] = f"{abs(spe) * 1e12:.3f}"
    figures["spe_signed_ps"] = f"{spe * 1e12:.3f}"
    figures["spe_residual_ps"] = f"{residual * 1e12:.3f}"
    figures["spe_tail_ps"] = f"{left * 1e12:.3f}"
    figures["spe_tau_cycles"] = f"{tau_cycles:.1f}"
    figures["spe_fit_cycles"] = cycles
    last10 = measure.static_phase_error(errors)
    figures["spe_last10_ps"] = f"{last10 * 1e12:.3f}"
    log(f"{name}: settled phase error {spe * 1e12:+.3f} ps from a fit of the last {cycles} cycles "
        f"(tau {tau_cycles:.1f} cycles, {left * 1e12:+.3f} ps of tail left, residual {residual * 1e12:.3f} ps rms); "
        f"the last ten cycles average {last10 * 1e12:+.3f} ps")
    spur_last10 = measure.spur_dbc(t, vd, F_REF, kvco, t0, t1)
    balance, spur, charge_slope, charge_residual = settled_spur(corner, t, vd, times, errors, kvco, cycles)
    figures["spur_dbc"] = f"{spur:.2f}"
    figures["spur_last10_dbc"] = f"{spur_last10:.2f}"
    figures["spe_balance_ps"] = f"{balance * 1e12:.3f}"
    log(f"{name}: a cycle puts no net charge into the filter at {balance * 1e12:+.3f} ps "
        f"({charge_slope * 1e-12 * 1e15:.3f} fC a ps, residual {charge_residual * 1e15:.4f} fC rms), "
        f"where the control ripple gives a spur of {spur:.2f} dBc; the last ten cycles give {spur_last10:.2f} dBc")
    if power:
        supplies = [(corner.vdd, columns[:, 5]), (corner.vdd, columns[:, 6])]
        figures["power_mw"] = f"{measure.mean_power(t, supplies, t0, t1) * 1e3:.3f}"
    fb_edges = measure.edges(t, columns[:, 2], corner.vdd / 2)
    f_fb = measure.frequency(fb_edges[fb_edges > t0])
    locked = abs(f_fb / F_REF - 1) < 1e-3 and abs(spe) < 100e-12 and abs(vd[-1]) < 0.3
    return figures, locked


def settled_spur(corner, t, vd, times, errors, kvco, cycles):
    """Spur of the settled loop: the control tone of the last cycles read at their charge balance.

    A loop that stops while its error still moves puts that error's pulse into every
    cycle, so the tone of the last cycles is read where a cycle's net charge is zero.
    """
    period = 1 / F_REF
    inside = np.nonzero((times - period / 2 >= t[0]) & (times + period / 2 <= t[-1]))[0][-cycles:]
    if inside.size < cycles:
        raise measure.MeasureError(f"only {inside.size} of the last {cycles} cycles lie inside the run")
    centres = times[inside]
    charge_held = measure.filter_charge(t, vd, R * corner.rscale, C1 * corner.cscale, C2 * corner.cscale)
    charges = np.interp(centres + period / 2, t, charge_held) - np.interp(centres - period / 2, t, charge_held)
    tones = measure.cycle_tones(t, vd, F_REF, centres)
    balance, tone, slope, residual = measure.balance_point(errors[inside], charges, tones)
    return balance, measure.sideband_dbc(abs(tone), kvco, F_REF), slope, residual


def full_run(corner, band, row, kvco, vd0, linear, charge_at, charges):
    """Every analog block on transistors, from preset voltages with a phase step."""
    vectors = "v(ref) v(fb) v(xpll.vcp) v(xpll.vcn) i(vdd) i(vdd_osc) v(xpll.ck_div)"
    body = pll_deck(corner, band, vd0, PROBE_DELAY * 1e9, RELEASE * 1e9, HELD * 1e9)
    columns, times, errors, done, slope = settle(corner, "loop", body, vectors, placement(corner, PHASE_STEP),
                                                 FULL_CYCLES)
    if abs(errors[0] - PHASE_STEP) > PLACE_TOLERANCE:
        raise measure.MeasureError(f"the first error is {errors[0] * 1e12:.2f} ps, not the "
                                   f"{PHASE_STEP * 1e12:.0f} ps step that was placed")
    div_delay = open_divider_delay(corner, columns)
    log(f"divider clock to fb {div_delay * 1e12:.1f} ps, read before the PFD was released")
    params = model_params(corner, band, row, vd0, div_delay, charges)
    write_lock_transient(corner, columns, times, errors, "all-transistor loop run, schematic")
    log("the figures below come from the all-transistor run")
    figures, locked = lock_figures(corner, columns, times, errors, done, slope, kvco, "all-transistor",
                                   tail_cycles(linear), power=True)
    figures["div_delay_ps"] = f"{div_delay * 1e12:.1f}"
    pct = compare_model(corner, params, band, vd0, PHASE_STEP, times, errors, "all-transistor", PHASE_STEP)
    log(f"step_error_pct below is the behavioural model against the all-transistor run, "
        f"{PHASE_STEP * 1e12:.0f} ps step, band {band}")
    figures["step_error_pct"] = f"{pct:.2f}"
    if done:
        final = measure.static_phase_error(errors)
        figures["step_error_linear_pct"] = f"{compare_linear(corner, linear, charge_at, errors, final, 'loop'):.2f}"
    figures["locked"] = int(done and locked)
    return figures


def split_runs(corner, band, row, kvco, vd0, linear, charge_at, charges):
    """Settling run around the Verilog-A oscillator, then ten cycles on transistors alone."""
    osdi = build_oscillator(corner)

    # Measure the divider delay and the reference driver with the transistor loop held open
    _, driver, div_delay = align(corner, band, vd0)
    params = model_params(corner, band, row, vd0, div_delay, charges)

    # Settle with the fitted oscillator and divider
    first_fb = RELEASE + N / F_TARGET + div_delay
    first_ref, ref_delay = place_reference(first_fb, driver, PHASE_STEP)
    t_pfd = first_ref - 1.5e-9
    body = split_deck(corner, band, kvco, vd0, div_delay, ref_delay * 1e9, t_pfd * 1e9)
    vectors = "v(ref) v(fb) v(vcp) v(vcn) v(xlf.zero_p) v(xlf.zero_n)"
    log(f"settling run: oscillator fitted at {F_TARGET / 1e9:.1f} GHz for vd {vd0:+.4f} V and "
        f"kvco {kvco / 1e9:.3f} GHz/V, divider clock to fb {div_delay * 1e12:.1f} ps, "
        f"reference {PHASE_STEP * 1e12:.0f} ps ahead")
    columns, times, errors, done, slope = settle(corner, "settle", body, vectors, (first_ref, t_pfd),
                                                 SPLIT_CYCLES, osdi=(osdi,))
    write_lock_transient(corner, columns, times, errors,
                         "settling run, Verilog-A oscillator and divider with the other blocks on the schematic")
    log("static phase error, spur and drift below come from the settling run "
        "(Verilog-A oscillator and divider, other blocks on transistors)")
    figures, locked = lock_figures(corner, columns, times, errors, done, slope, kvco, "settling",
                                   tail_cycles(linear))
    if not done:
        figures["locked"] = 0
        return figures
    final = measure.static_phase_error(errors)
    vd_settled = columns[-1, 3] - columns[-1, 4]
    if abs(vd_settled - vd0) > FIT_TOLERANCE:
        raise measure.MeasureError(f"the settling run locked at vd {vd_settled:+.4f} V, not near the fit's "
                                   f"{vd0:+.4f} V, so the Verilog-A oscillator does not follow its fit")
    # Step the model by the settling run's first error, since this run places its reference
    # from the fitted oscillator's predicted first edge and not from an aligned transistor run
    settle_pct = compare_model(corner, params, band, vd0, errors[0], times, errors, "settling", PHASE_STEP)
    settle_linear_pct = compare_linear(corner, linear, charge_at, errors, final, "settle")

    # Ten cycles on transistors alone from the settled voltages
    last = columns[-1]
    initial = {"xpll.vcp": last[3], "xpll.vcn": last[4], "xpll.xlf.zero_p": last[5], "xpll.xlf.zero_n": last[6]}
    vd_lock = last[3] - last[4]
    first_fb, driver, _ = align(corner, band, vd_lock, initial)
    first_ref, ref_delay = place_reference(first_fb, driver, CHECK_STEP + final)
    t_pfd = first_ref - 1.5e-9
    stop = first_ref + (CHECK_CYCLES + 0.5) * PERIOD
    log(f"ten-cycle run: transistors alone from vd {vd_lock:+.4f} V, "
        f"reference {CHECK_STEP * 1e12:.0f} ps off the settled error")
    data = corner.workdir / "check.dat"
    check_vectors = "v(ref) v(fb) v(xpll.vcp) v(xpll.vcn)"
    control = (f"set wr_singlescale\nsave {check_vectors}\n"
               f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}\nwrdata {data} {check_vectors}")
    run_retry(corner, "check", pll_deck(corner, band, vd_lock, ref_delay * 1e9, RELEASE * 1e9, t_pfd * 1e9,
                                        initial), control, stop)
    t, ref, fb, vcp, vcn = np.loadtxt(data).T
    ref_edges = measure.edges(t, ref, corner.vdd / 2)
    fb_edges = measure.edges(t, fb, corner.vdd / 2)
    window = (first_ref - PERIOD / 2, first_ref + (CHECK_CYCLES - 0.5) * PERIOD)
    counted = int(np.count_nonzero((fb_edges > window[0]) & (fb_edges < window[1])))
    _, check_errors = measure.phase_errors(ref_edges, fb_edges, window)
    vd_start = np.interp(first_ref, t, vcp - vcn)
    moved = (vcp - vcn)[-1] - vd_start
    deviation = check_errors - final
    right_sign = bool(moved * deviation[0] > 0 and abs(deviation[-1]) < abs(deviation[0]))
    np.savetxt(corner.workdir / "check_error.csv", check_errors, delimiter=",", header="error_s")
    log(f"ten-cycle run: {counted} feedback edges against {check_errors.size} reference edges, "
        f"error {check_errors[0] * 1e12:+.2f} to {check_errors[-1] * 1e12:+.2f} ps, "
        f"control moved {moved * 1e3:+.3f} mV")
    check_times = first_ref + PERIOD * np.arange(check_errors.size)
    check_pct = compare_model(corner, params, band, vd_lock, CHECK_STEP + final, check_times, check_errors,
                              "ten-cycle", CHECK_STEP)
    check_linear_pct = compare_linear(corner, linear, charge_at, check_errors, final, "check")

    figures["div_delay_ps"] = f"{div_delay * 1e12:.1f}"
    figures["check_fb_edges"] = counted
    figures["check_right_sign"] = int(right_sign)
    figures["check_error_first_ps"] = f"{check_errors[0] * 1e12:.2f}"
    figures["check_error_last_ps"] = f"{check_errors[-1] * 1e12:.2f}"
    figures["step_error_settle_pct"] = f"{settle_pct:.2f}"
    figures["step_error_check_pct"] = f"{check_pct:.2f}"
    figures["step_error_linear_settle_pct"] = f"{settle_linear_pct:.2f}"
    figures["step_error_linear_check_pct"] = f"{check_linear_pct:.2f}"
    log("step_error_pct below is the worst of the behavioural model against the settling run "
        f"({errors[0] * 1e12:.1f} ps step) and against the ten transistor cycles ({CHECK_STEP * 1e12:.0f} ps step)")
    figures["step_error_pct"] = f"{measure.worst([settle_pct, check_pct]):.2f}"
    figures["locked"] = int(locked and counted == CHECK_CYCLES and check_errors.size == CHECK_CYCLES
                            and right_sign)
    return figures


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
