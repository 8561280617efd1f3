#!/usr/bin/env python3
"""Closed loop on transistors"""

import argparse
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from leyrelock import decks, measure, netlist, sim
from leyrelock.loop import Loop

F_REF = 250e6
N = 16
F_TARGET = N * F_REF
ICP_STEP = 3.125e-6
R, C1, C2 = 10e3, 9.1e-12, 0.30e-12
PHASE_STEP = 200e-12
READOUT = 40e-9
DRIFT_LIMIT = 0.2e-12
TAU_COUNT = 6
VD_WINDOW = 0.2


class OutOfRange(Exception):
    pass


def oscillator_deck(band, vd):
    """Bias, oscillator and both buffers, control held by the bench."""
    codes = {**decks.bits("icp", N), **decks.bits("band", band), "bias_en": 1, "osc_en": 1, "band_fast": 0}
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{decks.code_sources(codes)}
{decks.BIAS}
vcp vcp 0 {{vdd/2+{vd / 2}}}
vcn vcn 0 {{vdd/2-{vd / 2}}}
{decks.OSCILLATOR}
"""


def oscillator_frequency(corner, band, vd, tag):
    stop = 12e-9
    control = (f"tran 2p {stop} 0 2p\n"
               "meas tran t_a when v(clk_out)={vdd/2} rise=8\n"
               "meas tran t_b when v(clk_out)={vdd/2} rise=28\n"
               "let f_ghz = 20/(t_b-t_a)/1e9\nprint f_ghz")
    control = control.replace("{vdd/2}", f"{corner.vdd / 2}")
    figures = sim.run(corner, f"tune_{tag}", oscillator_deck(band, vd), control, stop=stop)
    if "f_ghz" not in figures:
        raise sim.SimError(f"band {band} at vd {vd} V did not oscillate")
    return figures["f_ghz"] * 1e9


def tune(corner):
    """Band nearest the target at vd = 0, then the vd that gives the target."""
    low, high = 0, 31
    band = 16
    while low < high:
        band = (low + high) // 2
        f = oscillator_frequency(corner, band, 0.0, f"b{band}")
        print(f"tune: band {band} at vd 0 runs at {f / 1e9:.4f} GHz", flush=True)
        if f < F_TARGET:
            low = band + 1
        else:
            high = band
    band = low
    for _ in range(3):
        points = [(vd, oscillator_frequency(corner, band, vd, f"b{band}_v{vd:+.2f}")) for vd in (-0.1, 0.0, 0.1)]
        kvco = (points[2][1] - points[0][1]) / 0.2
        vd0 = points[1][0] + (F_TARGET - points[1][1]) / kvco
        print(f"tune: band {band} kvco {kvco / 1e9:.3f} GHz/V, target at vd {vd0:+.3f} V", flush=True)
        if abs(vd0) <= VD_WINDOW:
            return band, kvco, vd0
        step = 1 if vd0 > 0 else -1
        if not 0 <= band + step <= 31:
            raise OutOfRange(f"band {band} needs vd {vd0:+.3f} V and no band lies beyond it")
        band += step
    raise OutOfRange(f"no band puts the target within {VD_WINDOW} V of control")


def pll_deck(corner, band, vd0, ref_delay, t_release, t_pfd):
    codes = {**decks.bits("icp", N), **decks.bits("ndiv", N), **decks.bits("band", band),
             "bias_en": 1, "band_fast": 0, "pump_en": 1, "preset": 0}
    vdd = corner.vdd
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
v_pfd_rst pfd_rst_src 0 pwl(0 {vdd} {t_pfd}n {vdd} {t_pfd + 0.03}n 0)
r_pfd_rst pfd_rst_src pfd_rst 1k
* reference through a kit inverter
v_ref ref_src 0 pulse({vdd} 0 {ref_delay}n 20p 20p {0.5 / F_REF * 1e9 - 0.02}n {1 / F_REF * 1e9}n)
r_ref ref_src ref_in 100
xref_drv vss_bench vbench ref_in ref INVx2_ASAP7_75t_R
v_vss_bench vss_bench 0 0
xpll ref clk_out fb bias_en icp0 icp1 icp2 icp3 icp4 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4
+ band0 band1 band2 band3 band4 osc_en band_fast pump_en preset pfd_rst div_rst vdd vdd_osc 0 pll
cl_out clk_out 0 5f
.ic v(xpll.vcp)={vdd / 2 + vd0 / 2} v(xpll.vcn)={vdd / 2 - vd0 / 2}
"""


def run_pll(corner, tag, band, vd0, ref_delay, t_release, t_pfd, stop):
    data = corner.workdir / f"{tag}.dat"
    vectors = "v(ref) v(fb) v(xpll.vcp) v(xpll.vcn) i(vdd) i(vdd_osc)"
    control = (f"set wr_singlescale\nsave {vectors}\n"
               f"tran 2p {stop} 0 2p\n"
               f"wrdata {data} {vectors}")
    sim.run(corner, tag, pll_deck(corner, band, vd0, ref_delay, t_release, t_pfd), control,
            stop=stop, timeout=3 * 3600)
    columns = np.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != 7:
        raise sim.SimError(f"{data}: expected 7 columns")
    return columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dev", help="development corner (tt, ss, ff)")
    parser.add_argument("--workdir")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    start = time.time()

    print(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    # Report a target beyond every band as unlocked without a loop run
    try:
        band, kvco, vd0 = tune(corner)
    except OutOfRange as reason:
        print(f"loop: {F_TARGET / 1e9:.1f} GHz is out of the oscillator's reach ({reason}), "
              "so the loop cannot lock and is not run", flush=True)
        print("locked = 0")
        return
    icp = N * ICP_STEP / corner.rscale
    model = Loop(icp, kvco, R * corner.rscale, C1 * corner.cscale, C2 * corner.cscale, N)
    tau = model.slowest_time_constant()
    print(f"loop: band {band}, vd0 {vd0:+.3f} V, kvco {kvco / 1e9:.3f} GHz/V, "
          f"fc {model.crossover() / 1e6:.2f} MHz, slowest pole {tau * 1e9:.1f} ns", flush=True)

    # Find the feedback edges and the reference driver's delay with the loop held open
    t_release = 6.0
    probe_delay = 1e-9
    align = run_pll(corner, "align", band, vd0, probe_delay * 1e9, t_release, 1e3, 24e-9)
    ref_edges = measure.edges(align[:, 0], align[:, 1], corner.vdd / 2)
    fb_edges = measure.edges(align[:, 0], align[:, 2], corner.vdd / 2)
    fb_edges = fb_edges[fb_edges > 14e-9]
    if ref_edges.size < 1 or fb_edges.size < 1:
        raise sim.SimError("the alignment run gave no reference or no feedback edge")
    driver = ref_edges[0] - probe_delay
    first_ref = fb_edges[0] - PHASE_STEP
    ref_delay = first_ref - driver
    ref_delay -= math.floor((ref_delay - 1e-9) * F_REF) / F_REF
    t_pfd = first_ref - 1.5e-9
    print(f"loop: first feedback edge at {fb_edges[0] * 1e9:.3f} ns, reference driver {driver * 1e12:.1f} ps, "
          f"reference placed {PHASE_STEP * 1e12:.0f} ps ahead", flush=True)

    stop = first_ref + TAU_COUNT * tau + READOUT
    columns = run_pll(corner, "loop", band, vd0, ref_delay * 1e9, t_release, t_pfd * 1e9, stop)
    t, ref, fb, vcp, vcn, i_vdd, i_osc = columns.T

    ref_edges = measure.edges(t, ref, corner.vdd / 2)
    fb_edges = measure.edges(t, fb, corner.vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges, window=(t_pfd, t[-1] - 1e-9))
    np.savetxt(corner.workdir / "phase_error.csv", np.column_stack([times, errors]),
               delimiter=",", header="ref_edge_s,error_s")
    slope = measure.drift(errors)
    spe = measure.static_phase_error(errors)
    t1 = times[-1]
    t0 = t1 - 10 / F_REF
    vd = vcp - vcn
    spur = measure.spur_dbc(t, vd, F_REF, kvco, t0, t1)
    power = measure.mean_power(t, [(corner.vdd, i_vdd), (corner.vdd, i_osc)], t0, t1)
    f_fb = measure.frequency(fb_edges[fb_edges > t0])
    settled = abs(slope) < DRIFT_LIMIT
    locked = settled and abs(f_fb / F_REF - 1) < 1e-3 and abs(spe) < 100e-12 and abs(vd[-1]) < 0.3

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"drift_ps = {slope * 1e12:.4f}")
    print(f"locked = {int(locked)}")
    if settled:
        print(f"spe_ps = {abs(spe) * 1e12:.3f}")
        print(f"spe_signed_ps = {spe * 1e12:.3f}")
        print(f"spur_dbc = {spur:.2f}")
        print(f"power_mw = {power * 1e3:.3f}")
    else:
        print(f"loop: unsettled, drift {slope * 1e12:.3f} ps a cycle, so no figure is read")
    print(f"vd_final_v = {vd[-1]:.4f}")
    print(f"band = {band}")
    print(f"kvco_ghz_v = {kvco / 1e9:.4f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    print(f"run_ns = {stop * 1e9:.1f}")
    print(f"devices = {netlist.device_count(corner, 'pll')}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
