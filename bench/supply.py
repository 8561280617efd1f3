#!/usr/bin/env python3
"""Supply ripple on the oscillator and buffers"""

import argparse
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from leyrelock import decks, jitter, measure, sim
from loop import F_TARGET, N, OutOfRange, tune

F_RIPPLE = 100e6
RIPPLE_PEAK = 5e-3
RIPPLE_TOLERANCE = 0.10
RIPPLE_CYCLES = 5
FREQUENCY_TOLERANCE = 0.01
STEPS_PER_CYCLE = 100

# Open the window half a ripple cycle in. The edge error then starts at a peak of its cosine,
# which has no slope over whole cycles, so the fitted clock does not absorb part of it.
SETTLE = 5e-9

# Each supply is fed from a 1 Ohm source (regulator, bumps and grid) into 100 pF of on-chip
# decoupling. The corner near 1.6 GHz passes the 100 MHz ripple almost whole.
SUPPLY_R = 1.0
DECOUPLING = 100e-12

# The control is held on the loop filter through 1 MOhm, which stands for the pump's high
# output resistance in lock, so ripple coupled onto vcp and vcn is not shorted out.
CONTROL_R = 1e6


def source_peak(corner):
    """Ripple at the source that leaves RIPPLE_PEAK at the pin after the RC divider."""
    r = SUPPLY_R * corner.rscale
    c = DECOUPLING * corner.cscale
    if not (math.isfinite(r) and math.isfinite(c)):
        raise sim.SimError("the corner gives no rscale or cscale")
    return RIPPLE_PEAK * math.hypot(1, 2 * math.pi * F_RIPPLE * r * c)


def supply(name, rippled, peak):
    wave = f"sin({{vdd}} {peak:.6e} {F_RIPPLE:.6e})" if rippled else "{vdd}"
    return (f"v_{name} {name}_src 0 {wave}\n"
            f"r_{name} {name}_src {name} {{{SUPPLY_R}*rscale}}\n"
            f"c_{name} {name} 0 {{{DECOUPLING}*cscale}}")


def deck(corner, band, vd0, rippled):
    codes = {**decks.bits("icp", N), **decks.bits("band", band), "bias_en": 1, "osc_en": 1, "band_fast": 0}
    peak = source_peak(corner)
    return f"""
* supplies through their source impedance
{supply("vdd", rippled == "vdd", peak)}
{supply("vdd_osc", rippled == "vdd_osc", peak)}

{decks.code_sources(codes)}
{decks.BIAS}
* control held on the loop filter
v_vcp vcp_src 0 {{vdd/2+{vd0 / 2:.6f}}}
r_vcp vcp_src vcp {{{CONTROL_R}*rscale}}
v_vcn vcn_src 0 {{vdd/2-{vd0 / 2:.6f}}}
r_vcn vcn_src vcn {{{CONTROL_R}*rscale}}
xlf vcp vcn 0 lf

{decks.OSCILLATOR}
* Start the ring from an unbalanced state, since a balanced ring waits on numerical error
.ic v(ckp)=0.3 v(ckn)=0
.option method=trap
"""


def ripple_run(corner, band, vd0, rippled):
    """Edges of clk_out and of the ring, and the rippled pin, over the measuring window."""
    tag = f"ripple_{rippled}"
    window = (SETTLE, SETTLE + RIPPLE_CYCLES / F_RIPPLE)
    stop = window[1] + 2 / F_TARGET
    step = 1 / (STEPS_PER_CYCLE * F_TARGET)
    data = corner.workdir / f"{tag}.dat"
    vectors = f"v(clk_out) v(ckp) v(ckn) v({rippled})"
    control = (f"save {vectors}\n"
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
               f"wrdata {data} {vectors}")
    sim.run(corner, tag, deck(corner, band, vd0, rippled), control, stop=stop)
    t, out, ckp, ckn, pin = sim.wrdata(data, 4)

    # Keep whole clock edges inside the window
    clock = measure.edges(t, out, corner.vdd / 2)
    clock = clock[(clock >= window[0]) & (clock <= window[1])]
    ring = measure.edges(t, ckp - ckn, 0.0)
    ring = ring[(ring >= window[0]) & (ring <= window[1])]
    seen = measure.tone(t, pin, F_RIPPLE, *window)
    return clock, ring, seen, (t, pin)


def check_ripple(name, seen):
    print(f"supply: {1e3 * seen:.3f} mV of ripple seen at {name}", flush=True)
    if abs(seen / RIPPLE_PEAK - 1) > RIPPLE_TOLERANCE:
        raise measure.MeasureError(f"{name} sees {1e3 * seen:.3f} mV of ripple, "
                                   f"not {1e3 * RIPPLE_PEAK:.1f} mV within {100 * RIPPLE_TOLERANCE:.0f}%")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dev", help="development corner (tt, ss, ff)")
    parser.add_argument("--workdir")
    parser.add_argument("--band", type=int, help="hold this band instead of tuning (design runs only)")
    parser.add_argument("--vd", type=float, default=0.0, help="differential control with --band, in V")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    start = time.time()
    print(f"supply: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # Tune to the target
    if args.band is None:
        try:
            # Tune at the ripple runs' step, since the ring's frequency moves with the step
            band, kvco, vd0 = tune(corner, 1 / (STEPS_PER_CYCLE * F_TARGET))
        except OutOfRange as reason:
            raise sim.SimError(f"{F_TARGET / 1e9:.1f} GHz is out of the oscillator's reach ({reason})")
        print(f"supply: band {band}, vd0 {vd0:+.4f} V, kvco {kvco / 1e9:.3f} GHz/V", flush=True)
    else:
        band, vd0 = args.band, args.vd
        print(f"supply: band {band} and vd {vd0:+.4f} V held without tuning, so the figures are off target",
              flush=True)

    # Ripple the oscillator supply
    clock, ring, seen, (t, pin) = ripple_run(corner, band, vd0, "vdd_osc")
    check_ripple("vdd_osc", seen)
    _, period = jitter.ideal_clock(clock)
    pp = jitter.peak_to_peak(clock)
    pp_ring = jitter.peak_to_peak(ring)
    sensitivity = jitter.supply_sensitivity(clock, t, pin, F_RIPPLE)
    print(f"supply: clk_out at {1e-9 / period:.4f} GHz over {clock.size} edges, "
          f"{pp * 1e12:.2f} ps at clk_out and {pp_ring * 1e12:.2f} ps at the ring ({time.time() - start:.0f} s)",
          flush=True)
    if args.band is None and abs(1 / (period * F_TARGET) - 1) > FREQUENCY_TOLERANCE:
        raise measure.MeasureError(f"clk_out runs at {1e-9 / period:.4f} GHz, off the {F_TARGET / 1e9:.1f} GHz target")

    # Ripple the buffer and bias supply
    clock_vdd, ring_vdd, seen_vdd, _ = ripple_run(corner, band, vd0, "vdd")
    check_ripple("vdd", seen_vdd)
    pp_vdd = jitter.peak_to_peak(clock_vdd)
    pp_vdd_ring = jitter.peak_to_peak(ring_vdd)
    print(f"supply: {pp_vdd * 1e12:.2f} ps at clk_out and {pp_vdd_ring * 1e12:.2f} ps at the ring "
          f"with ripple on vdd ({time.time() - start:.0f} s)", flush=True)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"band = {band}")
    print(f"vd0_v = {vd0:.4f}")
    print(f"f_ghz = {1e-9 / period:.4f}")
    print(f"ripple_mv = {1e3 * seen:.3f}")
    print(f"ripple_vdd_mv = {1e3 * seen_vdd:.3f}")
    print(f"jitter_pp_ps = {pp * 1e12:.3f}")
    print(f"jitter_ring_pp_ps = {pp_ring * 1e12:.3f}")
    print(f"jitter_vdd_pp_ps = {pp_vdd * 1e12:.3f}")
    print(f"jitter_vdd_ring_pp_ps = {pp_vdd_ring * 1e12:.3f}")
    print(f"supply_sens_ghz_v = {sensitivity / 1e9:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"supply: done in {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
