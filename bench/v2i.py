#!/usr/bin/env python3
"""V2I transfer"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import decks, measure, sim

WINDOW = 0.3
STEP = 0.05
ICP_CODE = 16
# band 0 has neither slice, 8 the band3 slice, 16 the band4 slice and 24 both
SLICE_BANDS = (0, 8, 16, 24)


def log(text):
    print(f"v2i: {text}", flush=True)


def controls(window=WINDOW, step=STEP):
    count = int(round(2 * window / step)) + 1
    return np.linspace(-window, window, count)


def local_gains(control, current):
    """Small-signal gain (A/V) at each control point, from the neighbouring points."""
    control = np.asarray(control, dtype=float)
    current = np.asarray(current, dtype=float)
    if control.ndim != 1 or current.shape != control.shape:
        raise measure.MeasureError(f"control and current differ in shape: {control.shape} against {current.shape}")
    if control.size < 3:
        raise measure.MeasureError("fewer than three control points")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("a control point or current is not a finite number")
    if np.any(np.diff(control) <= 0):
        raise measure.MeasureError("control points do not rise")
    gains = np.gradient(current, control)
    if np.any(gains <= 0):
        worst = control[np.argmin(gains)]
        raise measure.MeasureError(f"the V2I current does not rise with the control at {worst:+.3f} V")
    return gains


def transfer(control, current):
    """Gain at the centre and ends of the window, and the largest over the smallest local gain."""
    gains = local_gains(control, current)
    centre = int(np.argmin(np.abs(np.asarray(control, dtype=float))))
    return {
        "low": gains[0],
        "centre": gains[centre],
        "high": gains[-1],
        "spread": gains.max() / gains.min(),
    }


def deck():
    """Bias, band DAC and V2I, its output current read where it joins the DAC's summing diode."""
    codes = {**decks.bits("icp", ICP_CODE), **decks.bits("band", 0), "bias_en": 1, "osc_en": 1, "band_fast": 0}
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{decks.code_sources(codes)}
{decks.BIAS}
vcp vcp 0 {{vdd/2}}
vcn vcn 0 {{vdd/2}}
xdac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc 0 band_dac
v_sense vbp vbp_v2i 0
xv2i vcp vcn band3 band4 vbn_filtered vbp_v2i vdd_osc 0 v2i
cw_vcp vcp 0 {{1f*wire}}
cw_vcn vcn 0 {{1f*wire}}
"""


def sweep(corner, bands=SLICE_BANDS):
    """V2I output current (A) at each control point, one row a band."""
    points = controls()
    lines = []
    for band in bands:
        for bit, level in decks.bits("band", band).items():
            lines.append(f"alter v_{bit} dc = {level * corner.vdd}")
        for k, vd in enumerate(points):
            name = f"i_b{band}_{k}"
            lines.append(f"alter vcp dc = {corner.vdd / 2 + vd / 2}\nalter vcn dc = {corner.vdd / 2 - vd / 2}\nop\n"
                         f"let {name} = i(v_sense)\nprint {name}")
    figures = sim.run(corner, "v2i_transfer", deck(), "\n".join(lines))
    rows = {}
    for band in bands:
        names = [f"i_b{band}_{k}" for k in range(len(points))]
        missing = [name for name in names if name not in figures]
        if missing:
            raise sim.SimError(f"no current printed for {missing[:3]}")
        rows[band] = np.array([figures[name] for name in names])
    return points, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", help="development corner, for example tt or ss@-40")
    parser.add_argument("--workdir", help="run folder of a development corner")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir) if args.dev else sim.Corner()
    start = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")

    # Sweep the control at each slice setting
    points, rows = sweep(corner)
    results = {}
    for band, current in rows.items():
        results[band] = transfer(points, current)
        found = results[band]
        log(f"band {band:2d}: {current[0] * 1e6:.2f} to {current[-1] * 1e6:.2f} uA over the window, gain "
            f"{found['low'] * 1e6:.1f}, {found['centre'] * 1e6:.1f} and {found['high'] * 1e6:.1f} uA/V "
            f"at -0.3, 0 and +0.3 V, spread {found['spread']:.3f}")

    # Report the worst slice setting
    widest = max(results, key=lambda band: results[band]["spread"])
    print(f"gain_spread = {results[widest]['spread']:.4f}")
    print(f"gain_spread_band = {widest}")
    print(f"gain_centre_min_ua_v = {min(r['centre'] for r in results.values()) * 1e6:.3f}")
    print(f"gain_centre_max_ua_v = {max(r['centre'] for r in results.values()) * 1e6:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    log(f"done in {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"v2i: {error}", file=sys.stderr)
        sys.exit(1)
