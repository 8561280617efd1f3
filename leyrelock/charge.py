"""PFD and pump charge against phase error"""

import argparse
import math
import resource

import numpy as np

from leyrelock import decks, measure, sim

F_REF = 250e6
PERIOD = 1 / F_REF
N = 16
EDGE = 20e-12
SOURCE_OHMS = 100
FIRST_EDGE = 2e-9
RELEASE = 1e-9
WARMUP = 3
REPEAT = 2
# 50 steps across a 250 ps pulse; 2 ps moves no charge by more than 0.02 fC
MAX_STEP = 5e-12
# The fine steps are taken from LEAD before each clock edge, rising or falling, until the
# window closes after the latest feedback edge, the reset and the pump's settling, and
# around the release of pfd_rst; the quiet rest of each cycle is stepped at COARSE.
LEAD = 250e-12
RISE_WINDOW = 1.0e-9
FALL_WINDOW = 0.5e-9
RELEASE_WINDOW = 0.3e-9
COARSE = 20e-12
# Method, fine step and coarse step of each attempt, None for the fine step throughout.
# ngspice gives up on a timestep in the PFD's reset chain at ff for some of these and not
# others, with no pattern, so a run that stops is repeated with the next.
ATTEMPTS = [("trap", MAX_STEP, COARSE), ("trap", 0.7 * MAX_STEP, COARSE), ("trap", MAX_STEP, None),
            ("trap", 0.7 * MAX_STEP, None), ("gear", MAX_STEP, None)]
# accepted difference between the requested error and the one seen at the PFD inputs
ALIGNMENT = 1e-12
# phase errors at which the loop and the model read the curve
ERRORS = np.array([-200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200]) * 1e-12
# errors over which the in-lock gain is read, the secant of the curve about zero
GAIN_ERRORS = np.array([-10, 10]) * 1e-12


def schedule(errors_s):
    """Reference edges and the error applied at each, warm-up cycles first.

    Every error is held for REPEAT cycles and read in the last of them, so the
    pump's hold capacitors and the filter start from a like cycle.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("charge needs a list of finite phase errors")
    if np.any(np.abs(errors) >= PERIOD / 4):
        raise measure.MeasureError("a phase error reaches a quarter of the reference period")
    applied = np.concatenate([np.zeros(WARMUP), np.repeat(errors, REPEAT)])
    edges = FIRST_EDGE + PERIOD * np.arange(applied.size)
    read = WARMUP + REPEAT * np.arange(errors.size) + REPEAT - 1
    return edges, applied, read


def clock_source(name, rising, vdd):
    """Inverted clock into a kit inverter, so the PFD sees a real edge."""
    points = [(0.0, vdd)]
    for t in rising:
        points += [(t, vdd), (t + EDGE, 0.0), (t + PERIOD / 2, 0.0), (t + PERIOD / 2 + EDGE, vdd)]
    text = " ".join(f"{t * 1e9:.6f}n {v:.4f}" for t, v in points)
    return (f"v_{name} {name}_src 0 pwl({text})\n"
            f"r_{name} {name}_src {name}_in {SOURCE_OHMS}\n"
            f"x{name}_drive 0 vbench {name}_in {name} INVx2_ASAP7_75t_R")


def deck(corner, ref_edges, fb_edges, vd, code=N):
    codes = {**decks.bits("icp", code), "bias_en": 1, "pump_en": 1, "preset": 0}
    vcm = corner.vdd / 2
    release = (ref_edges[0] - RELEASE) * 1e9
    return f"""
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.code_sources(codes)}
* Hold the PFD in reset through the operating point, so the servos start tracking
v_pfd_rst pfd_rst_src 0 pwl(0 {{vdd}} {release:.4f}n {{vdd}} {release + 0.03:.4f}n 0)
r_pfd_rst pfd_rst_src pfd_rst 1k
{clock_source("ref", ref_edges, corner.vdd)}
{clock_source("fb", fb_edges, corner.vdd)}
xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd 0 bias
cl_ib_osc ib_osc 0 {{1f*wire}}
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd 0 cp
* ammeters into the filter
v_meter_p vcp vcp_filter 0
v_meter_n vcn vcn_filter 0
xlf vcp_filter vcn_filter 0 lf
* the oscillator's V2I gates load the control
cl_vcp vcp_filter 0 1f
cl_vcn vcn_filter 0 1f
* wire between blocks
{decks.wires(("ref", "fb", "up", "upb", "dn", "dnb", "vcp", "vcn", "vref", "ib_cp", "ib_amp"))}
.ic v(vcp_filter)={vcm + vd / 2} v(vcn_filter)={vcm - vd / 2} v(xlf.zero_p)={vcm + vd / 2} v(xlf.zero_n)={vcm - vd / 2}
"""


def cycle_charges(t, i_p, i_n, ref_edges, read):
    """Differential charge of each read cycle, (Qp - Qn) / 2, from 1 ns before its edge."""
    t, i_p = measure._series(t, i_p)
    _, i_n = measure._series(t, i_n)
    charges = []
    for k in read:
        start = ref_edges[k] - PERIOD / 4
        stop = start + PERIOD
        if start < t[0] or stop > t[-1]:
            raise measure.MeasureError(f"cycle {k} lies outside the run")
        inside = (t > start) & (t < stop)
        grid = np.concatenate([[start], t[inside], [stop]])
        current = np.interp(grid, t, (i_p - i_n) / 2)
        charges.append(np.trapezoid(current, grid))
    return np.array(charges)


def charge_curve(corner, errors_s, vd=0.0, name="charge", code=N):
    """Net differential charge per reference cycle that the PFD and pump put into the filter.

    Positive errors have the feedback edge late, which must give positive
    charge (vcp rising). The charge is (Qp - Qn) / 2, one side's share, so a
    linear pump gives Icp times the error. It holds every current the pump
    delivers over the cycle, the common-mode resistors' load at vd included.
    """
    edges, applied, read = schedule(errors_s)
    fb_edges = edges + applied
    stop = edges[-1] + PERIOD
    data = corner.workdir / f"{name}.dat"
    vectors = "v(ref) v(fb) i(v_meter_p) i(v_meter_n)"
    print(f"charge: {len(read)} errors at {corner.name}, icp {code}, vd {vd:+.3f} V, {stop * 1e9:.0f} ns",
          flush=True)
    # Retry with another step limit or method where ngspice gives up on a timestep
    release = edges[0] - RELEASE - RELEASE_WINDOW / 2
    for method, step, coarse in ATTEMPTS:
        windows = "" if coarse is None else "\n" + "\n".join([
            sim.step_window(PERIOD, edges[0] - LEAD, RISE_WINDOW, step, coarse, "rise_window"),
            sim.step_window(PERIOD, edges[0] + PERIOD / 2 - LEAD, FALL_WINDOW, step, coarse, "fall_window"),
            sim.step_window(2 * stop, release, RELEASE_WINDOW, step, coarse, "release_window")])
        control = (f"set wr_singlescale\nsave {vectors}\noption method={method}\n"
                   f"tran 1p {stop:.6e} 0 {coarse or step:.3e}\n"
                   f"wrdata {data} {vectors}")
        try:
            sim.run(corner, name, deck(corner, edges, fb_edges, vd, code) + windows, control, stop=stop)
            break
        except sim.SimError:
            text = (corner.workdir / f"{name}.log").read_text(errors="replace")
            if "too small" not in text:
                raise
            steps = f"{step * 1e12:.1f} ps" + (f" and {coarse * 1e12:.0f} ps between edges" if coarse else "")
            print(f"charge: timestep too small with {method} at {steps}, retrying", flush=True)
    else:
        raise sim.SimError(f"{name}: timestep too small at every setting tried")
    columns = np.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != 5:
        raise sim.SimError(f"{data}: expected 5 columns, found {columns.shape}")
    t, ref, fb, i_p, i_n = columns.T

    # check the errors that reach the PFD inputs
    ref_seen = measure.edges(t, ref, corner.vdd / 2)
    fb_seen = measure.edges(t, fb, corner.vdd / 2)
    if ref_seen.size != edges.size or fb_seen.size != edges.size:
        raise measure.MeasureError(f"{ref_seen.size} reference and {fb_seen.size} feedback edges "
                                   f"at the PFD, {edges.size} driven")
    seen = (fb_seen - ref_seen)[read]
    if np.max(np.abs(seen - applied[read])) > ALIGNMENT:
        raise measure.MeasureError("the errors at the PFD inputs differ from the driven ones")

    return cycle_charges(t, i_p, i_n, edges, read)


def in_lock_gain(errors_s, charges_C, current):
    """Charge slope between two errors of opposite sign, as a share of the DC pump current.

    With the charge as one side's share, a linear pump gives exactly 1.
    """
    errors = np.asarray(errors_s, dtype=float)
    charges = np.asarray(charges_C, dtype=float)
    if errors.shape != (2,) or charges.shape != (2,):
        raise measure.MeasureError("the in-lock gain needs one charge at each of two errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("the in-lock gain needs finite errors and charges")
    if not errors[0] < 0 < errors[1]:
        raise measure.MeasureError("the in-lock gain needs an early and a late feedback edge, in that order")
    if not (math.isfinite(current) and current > 0):
        raise measure.MeasureError(f"pump current {current} is not a positive number")
    return float((charges[1] - charges[0]) / (errors[1] - errors[0]) / current)


def interpolator(errors_s, charges_C):
    """Charge at any error, linear between the points and along the end segments beyond them."""
    errors = np.asarray(errors_s, dtype=float)
    charges = np.asarray(charges_C, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise measure.MeasureError("the charge curve needs two or more points, one charge an error")
    if np.any(np.diff(errors) <= 0) or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the charge curve needs rising errors and finite charges")

    def charge(error):
        if error < errors[0]:
            k = 0
        elif error > errors[-1]:
            k = errors.size - 2
        else:
            return float(np.interp(error, errors, charges))
        slope = (charges[k + 1] - charges[k]) / (errors[k + 1] - errors[k])
        return float(charges[k] + slope * (error - errors[k]))

    return charge


def linear_fit(errors_s, charges_C, span):
    """Slope (A) and offset (C) of the charge over errors with |error| >= span."""
    errors = np.asarray(errors_s, dtype=float)
    charges = np.asarray(charges_C, dtype=float)
    if errors.shape != charges.shape:
        raise measure.MeasureError("one charge is needed for each error")
    outer = np.abs(errors) >= span
    if np.count_nonzero(errors[outer] > 0) < 1 or np.count_nonzero(errors[outer] < 0) < 1:
        raise measure.MeasureError(f"the fit needs errors beyond {span * 1e12:.0f} ps on both sides")
    slope, offset = np.polyfit(errors[outer], charges[outer], 1)
    return float(slope), float(offset)


def small_error_gain(errors_s, charges_C, span):
    """Slope of the charge inside span against the line through |error| >= span.

    Returns that ratio and the error (s) at which the inner fit gives no
    charge, which is the static offset that the loop must hold.
    """
    errors = np.asarray(errors_s, dtype=float)
    charges = np.asarray(charges_C, dtype=float)
    slope, _ = linear_fit(errors, charges, span)
    if slope <= 0:
        raise measure.MeasureError("the charge does not rise with the phase error")
    inner = np.abs(errors) < span
    if np.count_nonzero(inner) < 2 or np.ptp(errors[inner]) == 0:
        raise measure.MeasureError("the small-error gain needs two errors inside the span")
    small_slope, small_offset = np.polyfit(errors[inner], charges[inner], 1)
    return float(small_slope / slope), float(-small_offset / small_slope)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dev", required=True, help="development corner (tt, ss, ff)")
    parser.add_argument("--workdir")
    parser.add_argument("--step-ps", type=float, default=5.0)
    parser.add_argument("--span-ps", type=float, default=50.0)
    parser.add_argument("--vd", type=float, default=0.0)
    parser.add_argument("--errors-ps", help="comma-separated errors in place of the sweep")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    if args.errors_ps:
        errors = np.array([float(x) for x in args.errors_ps.split(",")]) * 1e-12
    else:
        errors = np.arange(-args.span_ps, args.span_ps + args.step_ps / 2, args.step_ps) * 1e-12
    charges = charge_curve(corner, errors, vd=args.vd)
    icp = N * 3.125e-6 / corner.rscale
    for error, charge in zip(errors, charges):
        print(f"charge: {error * 1e12:+6.1f} ps  {charge * 1e15:+8.4f} fC  "
              f"gain {charge / (icp * error) if error else float('nan'):.3f}", flush=True)
    np.savetxt(corner.workdir / "charge.csv", np.column_stack([errors, charges]),
               delimiter=",", header="error_s,charge_C")
    slope, offset = linear_fit(errors, charges, 20e-12)
    ratio, zero = small_error_gain(errors, charges, 20e-12)
    print(f"charge_slope_ua = {slope * 1e6:.3f}")
    print(f"charge_offset_fc = {offset * 1e15:.4f}")
    print(f"small_error_gain = {ratio:.4f}")
    print(f"zero_charge_error_ps = {zero * 1e12:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
