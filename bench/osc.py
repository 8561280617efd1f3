#!/usr/bin/env python3
"""Oscillator band sweep"""

import argparse
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import decks, measure, sim

BANDS = 32
ICP_CODE = 16
CONTROL = (-0.3, 0.0, 0.3)
CYCLES = 40
STEPS_PER_CYCLE = 50
START = 1.5e-9
SETTLE = 0.5e-9
RAMP = 50e-12
RANGE = (2.5, 4.0)
FIRST_GUESS = (2.0e9, 3.2e9)
ATTEMPTS = 3
SETTLE_ENABLE = 2e-9
SETTLE_CODE_UP = 1.2e-6
SETTLE_CODE_DOWN = 1.6e-6
SETTLE_STOP = 2.0e-6
SETTLE_BAND = 0.01
SETTLE_MARGIN = 50e-9


def schedule(period):
    """Start and end of each control segment, for an estimated longest period."""
    length = SETTLE + (CYCLES + 1) * period
    segments = []
    t = START
    for _ in CONTROL:
        segments.append((t, t + length))
        t += length + RAMP
    return segments


def control_source(segments):
    """Differential control held at each value in turn, common mode at vdd/2."""
    points = [(0.0, CONTROL[0])]
    for k, (t0, t1) in enumerate(segments):
        points.append((t1, CONTROL[k]))
        if k + 1 < len(CONTROL):
            points.append((t1 + RAMP, CONTROL[k + 1]))
    pwl_p = " ".join(f"{t * 1e9:.4f}n {{vdd/2+{v / 2}}}" for t, v in points)
    pwl_n = " ".join(f"{t * 1e9:.4f}n {{vdd/2-{v / 2}}}" for t, v in points)
    return f"vcp vcp 0 pwl({pwl_p})\nvcn vcn 0 pwl({pwl_n})"


def deck(band, segments):
    codes = {**decks.bits("band", band), **decks.bits("icp", ICP_CODE),
             "bias_en": 1, "osc_en": 1, "band_fast": 0}
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{decks.code_sources(codes)}
{decks.BIAS}
{control_source(segments)}
{decks.OSCILLATOR}
.option method=trap
"""


def sweep_band(corner, band, period, step):
    """Frequencies of one band at each control value, or None where it does not run."""
    segments = schedule(period)
    stop = segments[-1][1]
    data = corner.workdir / f"band{band:02d}.dat"
    control = (f"save v(clk_out)\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
               f"wrdata {data} v(clk_out)")
    sim.run(corner, f"band{band:02d}", deck(band, segments), control, stop=stop)
    t, v = sim.wrdata(data, 1)
    rising = measure.edges(t, v, corner.vdd / 2)
    frequencies = []
    for t0, t1 in segments:
        inside = rising[(rising >= t0 + SETTLE) & (rising <= t1)]
        if inside.size < CYCLES + 1:
            frequencies.append(None)
        else:
            frequencies.append(measure.frequency(inside[:CYCLES + 1]))
    return frequencies


def chains(ranges):
    """Runs of consecutive bands in which each range overlaps the next."""
    runs = [[0]]
    for k in range(1, len(ranges)):
        if ranges[k][0] <= ranges[k - 1][1]:
            runs[-1].append(k)
        else:
            runs.append([k])
    return runs


def summarize(table):
    """Coverage, overlap, gain and step over the bands, in GHz."""
    if not table or any(len(row) != len(CONTROL) for row in table):
        raise measure.MeasureError("band table is empty or has a row of the wrong length")
    if any(not math.isfinite(f) or f <= 0 for row in table for f in row):
        raise measure.MeasureError("band table holds a frequency that is not a positive number")
    ranges = [(min(f), max(f)) for f in table]
    best = None
    for run in chains(ranges):
        low = min(ranges[k][0] for k in run)
        high = max(ranges[k][1] for k in run)
        useful = max(0.0, min(high, RANGE[1]) - max(low, RANGE[0]))
        if best is None or useful > best[0]:
            best = (useful, low, high)
    in_use = [k for k, (low, high) in enumerate(ranges) if high >= RANGE[0] and low <= RANGE[1]]
    if not in_use:
        raise measure.MeasureError("no band reaches the output range")

    # Measure neighbour overlaps, gaps negative
    overlaps = []
    for k in range(len(ranges) - 1):
        low, high = sorted((ranges[k + 1][0], ranges[k][1]))
        if high >= RANGE[0] and low <= RANGE[1]:
            width = min(ranges[k][1] - ranges[k][0], ranges[k + 1][1] - ranges[k + 1][0])
            overlaps.append(100 * (ranges[k][1] - ranges[k + 1][0]) / width)

    # Measure the gain over the window and its halves
    span = CONTROL[-1] - CONTROL[0]
    half = CONTROL[1] - CONTROL[0]
    slopes = [(table[k][-1] - table[k][0]) / span for k in in_use]
    local = [(table[k][j + 1] - table[k][j]) / half for k in in_use for j in (0, 1)]
    steps = [table[k + 1][1] - table[k][1] for k in range(len(table) - 1)
             if k in in_use or k + 1 in in_use]
    return {
        "cover_low_ghz": best[1],
        "cover_high_ghz": best[2],
        "overlap_pct": min(overlaps),
        "kvco_min_ghz_v": min(slopes),
        "kvco_max_ghz_v": max(slopes),
        "kvco_local_min_ghz_v": min(local),
        "kvco_local_max_ghz_v": max(local),
        "band_step_max_mhz": 1e3 * max(steps),
        "bands_in_use": len(in_use),
    }


def settle_deck(corner):
    """Bias and band DAC alone, band_fast high, enable and then two code steps."""
    vdd = corner.vdd
    rise = 20e-12
    fixed = {**decks.bits("icp", ICP_CODE), "osc_en": 1, "band_fast": 1}
    lines = [decks.code_sources(fixed)]

    # every band bit steps together
    steps = [(0.0, 0), (SETTLE_CODE_UP, 1), (SETTLE_CODE_DOWN, 0)]
    points = [f"0 {steps[0][1] * vdd}"]
    for (at, level), (_, previous) in zip(steps[1:], steps):
        points += [f"{at * 1e9:.3f}n {previous * vdd}", f"{(at + rise) * 1e9:.3f}n {level * vdd}"]
    for k in range(5):
        lines.append(f"v_band{k} band{k}_src 0 pwl({' '.join(points)})")
        lines.append(f"r_band{k} band{k}_src band{k} 1k")
    lines.append(f"v_bias_en bias_en_src 0 pwl(0 0 {SETTLE_ENABLE * 1e9:.3f}n 0 "
                 f"{(SETTLE_ENABLE + rise) * 1e9:.3f}n {vdd})")
    lines.append("r_bias_en bias_en_src bias_en 1k")
    return "\n".join(lines) + f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{decks.BIAS}xdac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc 0 band_dac
"""


def dac_settle(corner):
    """Time for the band current to come within SETTLE_BAND of its final value.

    The current is read at vdd_osc, which feeds only the DAC's summing diode here.
    """
    data = corner.workdir / "dac_settle.dat"
    control = (f"tran 5p {SETTLE_STOP:.4e} 0 5p\n"
               f"let band_current = -i(vdd_osc)\n"
               f"wrdata {data} band_current")
    sim.run(corner, "dac_settle", settle_deck(corner), control, stop=SETTLE_STOP)
    t, current = sim.wrdata(data, 1)
    times = {}
    for name, start, end in (("enable", SETTLE_ENABLE, SETTLE_CODE_UP),
                             ("code_up", SETTLE_CODE_UP, SETTLE_CODE_DOWN),
                             ("code_down", SETTLE_CODE_DOWN, SETTLE_STOP)):
        inside = (t >= start) & (t <= end)
        final = current[inside][-1]
        error = (current[inside] - final) / final
        settled = measure.settling_time(t[inside], error, SETTLE_BAND)
        # a window that settles only at its very end has not settled
        if settled > end - SETTLE_MARGIN:
            raise measure.MeasureError(f"band current did not settle after {name}")
        times[name] = settled - start
    return times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dev", help="development corner, for example tt@125")
    parser.add_argument("--workdir")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    start = time.time()
    print(f"osc: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # Sweep the bands upwards
    # Each run is sized from the band below, since the frequency rises with the code.
    table = []
    dead = []
    low, high = FIRST_GUESS
    for band in range(BANDS):
        period = 1 / low
        for _ in range(ATTEMPTS):
            step = 1 / (STEPS_PER_CYCLE * high)
            frequencies = sweep_band(corner, band, period, step)
            if all(f is not None for f in frequencies):
                break
            period *= 2
        if any(f is None for f in frequencies):
            print(f"osc: band {band} does not oscillate at every control value", flush=True)
            dead.append(band)
            continue
        ghz = [f / 1e9 for f in frequencies]
        table.append(ghz)
        low, high = min(frequencies) / 1.05, 1.05 * max(frequencies)
        print(f"osc: band {band:2d} at " + ", ".join(f"{v:+.1f} V {f:.4f}" for v, f in zip(CONTROL, ghz))
              + f" GHz ({time.time() - start:.0f} s)", flush=True)
    if dead:
        raise sim.SimError(f"bands {dead} failed to oscillate")

    # Write the table for the model
    with open(corner.workdir / "bands.csv", "w") as out:
        out.write("band,f_neg_ghz,f_zero_ghz,f_pos_ghz\n")
        for band, row in enumerate(table):
            out.write(f"{band}," + ",".join(f"{f:.5f}" for f in row) + "\n")

    # Measure the band current settling for the search
    settle = dac_settle(corner)
    print(f"osc: band current settles {settle['enable'] * 1e9:.1f} ns after enable, "
          f"{settle['code_up'] * 1e12:.0f} and {settle['code_down'] * 1e12:.0f} ps after code steps", flush=True)
    print(f"band_settle_enable_ns = {settle['enable'] * 1e9:.3f}")
    print(f"band_settle_code_ns = {max(settle['code_up'], settle['code_down']) * 1e9:.4f}")

    for name, value in summarize(table).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"osc: done in {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
