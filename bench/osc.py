#!/usr/bin/env python3
"""Oscillator band sweep"""

import argparse
import copy
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import decks, measure, sim

BANDS = 32
ICP_CODE = 16
CONTROL = (-0.3, 0.0, 0.3)
ORDER = (1, 0, 2)
# An even count of periods cancels the odd-even alternation of about 0.2 ps that the step leaves.
# Two periods read each band point within about 400 ppm of four; the supply sensitivity, a
# difference over 20 mV, reads four
CYCLES = 2
SUPPLY_CYCLES = 4
STEPS_PER_CYCLE = 50
START = 6e-9
WARM_START = 1e-9
BUFFER_BIAS = ("xbuf_out.pbias", "xbuf_div.pbias")
SETTLE = 0.3e-9
RAMP = 50e-12
RANGE = (2.5, 4.0)
FIRST_GUESS = (1.2e9, 3.2e9)
ATTEMPTS = 3
TEMPERATURE_ENDS = (-40.0, 125.0)
WINDOW = 0.3
COUNT_MHZ = 15.6  # one count of the 256-cycle neighbour comparison at N = 16
SUPPLY_TARGET = 4.0
SUPPLY_STEP = 0.01
SETTLE_ENABLE = 2e-9
SETTLE_CODE_UP = 0.4e-6
# The band current lies within 0.05% of its value 50 ns after a code step 25 ns after it,
# against the 1% of the settling figure, and the code windows take most of the run's steps.
SETTLE_CODE_DOWN = 0.425e-6
SETTLE_STOP = 0.45e-6
CODE_STEP_UP = 2e-9
CODE_STEP_WINDOW = 25e-9
SETTLE_BAND = 0.01
SETTLE_MARGIN = 20e-9
SETTLE_STEP = 5e-12
SETTLE_COARSE = 100e-12
SETTLE_START_UP = 12e-9
SETTLE_LEAD = 0.5e-9


def log(text):
    print(f"osc: {text}", flush=True)


def schedule(periods, start=START, cycles=CYCLES):
    """Start and end of each control segment, for an estimated longest period at each control value."""
    segments = []
    t = start
    for period in periods:
        length = SETTLE + (cycles + 1) * period
        segments.append((t, t + length))
        t += length + RAMP
    return segments


def control_source(segments, control=CONTROL):
    """Differential control held at each value in turn, common mode at vdd/2."""
    points = [(0.0, control[0])]
    for k, (t0, t1) in enumerate(segments):
        points.append((t1, control[k]))
        if k + 1 < len(control):
            points.append((t1 + RAMP, control[k + 1]))
    pwl_p = " ".join(f"{t * 1e9:.4f}n {{vdd/2+{v / 2}}}" for t, v in points)
    pwl_n = " ".join(f"{t * 1e9:.4f}n {{vdd/2-{v / 2}}}" for t, v in points)
    return f"vcp vcp 0 pwl({pwl_p})\nvcn vcn 0 pwl({pwl_n})"


def deck(band, segments, control=CONTROL, supply=0.0, warm=None):
    codes = {**decks.bits("band", band), **decks.bits("icp", ICP_CODE),
             "bias_en": 1, "osc_en": 1, "band_fast": 0}
    held = "".join(f" v({node})={warm[node]:.5f}" for node in BUFFER_BIAS) if warm else ""
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd+({supply})}}
{decks.code_sources(codes)}
{decks.BIAS}
{control_source(segments, control)}
{decks.OSCILLATOR}
* start the ring from a split instead of from numerical noise
.ic v(ckp)=0.3 v(ckn)=0{held}
.option method=trap
"""


def run_band(corner, name, band, periods, step, control=CONTROL, supply=0.0, warm=None, cycles=CYCLES):
    """Frequencies of one band at each control value, or None where it does not run, and the buffer bias at the end.

    The ring output is read differentially at ckp and ckn, with both buffers as its load.
    """
    segments = schedule(periods, WARM_START if warm else START, cycles)
    stop = segments[-1][1]
    data = corner.workdir / f"{name}.dat"
    ends = "".join(f"meas tran end{k} find v({node}) at={stop - 2 * step:.4e}\nprint end{k}\n"
                   for k, node in enumerate(BUFFER_BIAS))
    commands = (f"save v(ckp) v(ckn) {' '.join(f'v({node})' for node in BUFFER_BIAS)}\n"
                f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n{ends}"
                f"wrdata {data} v(ckp)-v(ckn)")
    figures = sim.run(corner, name, deck(band, segments, control, supply, warm), commands, stop=stop)
    t, v = sim.wrdata(data, 1)
    rising = measure.edges(t, v, 0.0)
    frequencies = []
    for t0, t1 in segments:
        inside = rising[(rising >= t0 + SETTLE) & (rising <= t1)]
        if inside.size < cycles + 1:
            frequencies.append(None)
        else:
            frequencies.append(measure.frequency(inside[:cycles + 1]))
    return frequencies, {node: figures[f"end{k}"] for k, node in enumerate(BUFFER_BIAS)}


def measure_band(corner, name, band, low, high, control=CONTROL, supply=0.0, warm=None, cycles=CYCLES):
    """Frequencies in GHz and the buffer bias at the end, sized from a frequency estimate and retried with longer runs.

    low is the lowest frequency expected, one for every control value or one for them all.
    With warm, the buffers' bias starts where a run of a neighbouring band left it, so the
    run waits WARM_START instead of START before it counts.
    """
    lows = list(low) if np.ndim(low) else [low] * len(control)
    if len(lows) != len(control):
        raise sim.SimError(f"{len(lows)} frequency estimates for {len(control)} control values")
    periods = [1 / f for f in lows]
    for _ in range(ATTEMPTS):
        try:
            frequencies, ends = run_band(corner, name, band, periods, 1 / (STEPS_PER_CYCLE * high), control,
                                         supply, warm, cycles)
        except sim.SimError as error:
            # ngspice can fail at the first time point of a warm start, so that run starts cold
            if warm is None:
                raise
            log(f"{error}; rerun from the operating point")
            warm = None
            frequencies, ends = run_band(corner, name, band, periods, 1 / (STEPS_PER_CYCLE * high), control,
                                         supply, cycles=cycles)
        if all(f is not None for f in frequencies):
            return [f / 1e9 for f in frequencies], ends
        periods = [2 * period for period in periods]
    raise sim.SimError(f"band {band} ({name}) does not oscillate at every control value")


def at_temperature(corner, temp):
    """The same corner at another temperature, through a copy of its header."""
    text = Path(corner.header[0]).read_text()
    line = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(line.findall(text)) != 1:
        raise sim.SimError(f"{corner.header[0]} does not hold exactly one .temp line")
    header = corner.workdir / f"header_{temp:+.0f}.spice"
    header.write_text(line.sub(f".temp {temp}", text))
    other = copy.copy(corner)
    other.header = [str(header)] + corner.header[1:]
    other.temp = temp
    return other


def other_end(temp):
    """The temperature end farther from temp."""
    return max(TEMPERATURE_ENDS, key=lambda end: abs(end - temp))


def chains(ranges):
    """Runs of consecutive bands in which each range overlaps the next."""
    runs = [[0]]
    for k in range(1, len(ranges)):
        if ranges[k][0] <= ranges[k - 1][1]:
            runs[-1].append(k)
        else:
            runs.append([k])
    return runs


def check_table(table, partial=False):
    """Check a band table; with partial, a band that was not run may be None."""
    rows = [row for row in table if row is not None] if partial else table
    if not rows or any(row is None or len(row) != len(CONTROL) for row in rows):
        raise measure.MeasureError("band table is empty or has a row of the wrong length")
    if any(not math.isfinite(f) or f <= 0 for row in rows for f in row):
        raise measure.MeasureError("band table holds a frequency that is not a positive number")


def bands_in_use(table, partial=False):
    check_table(table, partial)
    in_use = [k for k, row in enumerate(table)
              if row is not None and max(row) >= RANGE[0] and min(row) <= RANGE[1]]
    if not in_use:
        raise measure.MeasureError("no band reaches the output range")
    return in_use


def window_gains(table, in_use):
    """Gain over the whole window of each band in use, in GHz/V."""
    return [(table[k][-1] - table[k][0]) / (CONTROL[-1] - CONTROL[0]) for k in in_use]


def least_gain(table, in_use):
    """Smallest gain over the window of the bands in use, in GHz/V."""
    return min(window_gains(table, in_use))


def summarize(table):
    """Coverage, overlap, gain and step over the bands, in GHz."""
    in_use = bands_in_use(table)
    ranges = [(min(f), max(f)) for f in table]
    best = None
    for run in chains(ranges):
        low = min(ranges[k][0] for k in run)
        high = max(ranges[k][1] for k in run)
        useful = max(0.0, min(high, RANGE[1]) - max(low, RANGE[0]))
        if best is None or useful > best[0]:
            best = (useful, low, high)

    # Measure neighbour overlaps, gaps negative
    overlaps = []
    for k in range(len(ranges) - 1):
        low, high = sorted((ranges[k + 1][0], ranges[k][1]))
        if high >= RANGE[0] and low <= RANGE[1]:
            width = min(ranges[k][1] - ranges[k][0], ranges[k + 1][1] - ranges[k + 1][0])
            overlaps.append(100 * (ranges[k][1] - ranges[k + 1][0]) / width)

    # Measure the gain over the window and its halves
    half = CONTROL[1] - CONTROL[0]
    slopes = window_gains(table, in_use)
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


def window_margin(table, other):
    """Control window left after a calibration at the other temperature end, in MHz.

    table may leave None every band that is neither in use nor beside one.

    other maps each band in use to its frequency at zero control at the other end.
    A calibration there hands a band every target nearer to it than to either
    neighbour, widened by one count and cut to the output range, and at this
    temperature the band must still reach each of them between -0.3 and +0.3 V.
    The bound of the loop design table (the smallest gain times 0.3 V, less half
    the larger neighbour step, one count and the drift) is returned beside it.
    """
    in_use = bands_in_use(table, partial=True)
    missing = [k for k in in_use if k not in other]
    if missing:
        raise measure.MeasureError(f"no frequency at the other temperature for bands {missing}")
    if any(not math.isfinite(other[k]) or other[k] <= 0 for k in in_use):
        raise measure.MeasureError("a frequency at the other temperature is not a positive number")
    beside = [j for k in in_use for j in (k - 1, k + 1) if 0 <= j < len(table) and table[j] is None]
    if beside:
        raise measure.MeasureError(f"bands {sorted(set(beside))} beside a band in use were not run")
    centre = [None if row is None else row[1] for row in table]
    count = COUNT_MHZ / 1e3
    reach = WINDOW * least_gain(table, in_use)
    worst = None
    bound = math.inf
    for k in in_use:
        drift = 1e3 * (centre[k] - other[k])
        steps = [abs(centre[j + 1] - centre[j]) for j in (k - 1, k) if 0 <= j < len(table) - 1]
        bound = min(bound, 1e3 * (reach - max(steps) / 2 - count) - abs(drift))

        # Find the targets that the calibration hands to band k
        # A neighbour out of use was not rerun, so it keeps its spacing from band k.
        below = other.get(k - 1, other[k] + centre[k - 1] - centre[k]) if k > 0 else None
        above = other.get(k + 1, other[k] + centre[k + 1] - centre[k]) if k + 1 < len(table) else None
        lower = RANGE[0] if below is None else max(RANGE[0], (below + other[k]) / 2 - count)
        upper = RANGE[1] if above is None else min(RANGE[1], (above + other[k]) / 2 + count)
        if lower > upper:
            continue

        # Reach them from this band at this temperature
        margin = 1e3 * min(lower - table[k][0], table[k][-1] - upper)
        if worst is None or margin < worst["window_margin_mhz"]:
            worst = {"window_margin_mhz": margin, "window_band": k, "window_drift_mhz": drift}
    if worst is None:
        raise measure.MeasureError("no band is handed a target in the output range")
    worst["window_bound_mhz"] = bound
    return worst


def settle_times(t, current, windows, band=SETTLE_BAND, margin=SETTLE_MARGIN):
    """Time from the start of each (name, start, end) window until the current stays within band of its end value."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError("band current is not one finite value for each time")
    times = {}
    for name, start, end in windows:
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2 or t[inside][-1] < end - margin:
            raise measure.MeasureError(f"the run does not cover the {name} window")
        final = current[inside][-1]
        if final == 0:
            raise measure.MeasureError(f"no band current at the end of the {name} window")
        error = (current[inside] - final) / final
        settled = measure.settling_time(t[inside], error, band)

        # A window that settles only at its very end has not settled
        if settled > end - margin:
            raise measure.MeasureError(f"band current did not settle after {name}")
        times[name] = settled - start
    return times


def settle_deck(corner, enable=SETTLE_ENABLE, up=SETTLE_CODE_UP, down=SETTLE_CODE_DOWN):
    """Bias and band DAC alone, band_fast high, enable and then two code steps.

    With enable None the bias is on from the operating point and only the code steps.
    """
    vdd = corner.vdd
    rise = 20e-12
    fixed = {**decks.bits("icp", ICP_CODE), "osc_en": 1, "band_fast": 1}
    if enable is None:
        fixed["bias_en"] = 1
    lines = [decks.code_sources(fixed)]

    # Step every band bit together
    steps = [(0.0, 0), (up, 1), (down, 0)]
    points = [f"0 {steps[0][1] * vdd}"]
    for (at, level), (_, previous) in zip(steps[1:], steps):
        points += [f"{at * 1e9:.3f}n {previous * vdd}", f"{(at + rise) * 1e9:.3f}n {level * vdd}"]
    for k in range(5):
        lines.append(f"v_band{k} band{k}_src 0 pwl({' '.join(points)})")
        lines.append(f"r_band{k} band{k}_src band{k} 1k")
    if enable is not None:
        lines.append(f"v_bias_en bias_en_src 0 pwl(0 0 {enable * 1e9:.3f}n 0 "
                     f"{(enable + rise) * 1e9:.3f}n {vdd})")
        lines.append("r_bias_en bias_en_src bias_en 1k")
    return "\n".join(lines) + f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{decks.BIAS}xdac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc 0 band_dac
"""


def settle_run(corner, name, deck_text, windows, stop, max_step=SETTLE_STEP):
    """Band current read at vdd_osc, which feeds only the DAC's summing diode here, and its settling in each window."""
    data = corner.workdir / f"{name}.dat"
    commands = (f"tran {SETTLE_STEP:.4e} {stop:.4e} 0 {max_step:.4e}\n"
                f"let band_current = -i(vdd_osc)\n"
                f"wrdata {data} band_current")
    sim.run(corner, name, deck_text, commands, stop=stop)
    t, current = sim.wrdata(data, 1)
    return settle_times(t, current, windows)


def settle_steps(start_up=SETTLE_START_UP, code_start=SETTLE_CODE_UP - SETTLE_LEAD, stop=SETTLE_STOP):
    """Deck lines that step finely from the start through start_up, and from code_start to stop.

    A coarse step at the enable makes ngspice give up. Trap leaves a point-to-point
    alternation of about 0.1% on the current after a code step, and each code window
    reads its final value from one sample, so the fine step runs on to the end, where
    it sees the same phase of that alternation as a run stepped finely throughout.
    """
    if not 0 < start_up < code_start < stop:
        raise sim.SimError(f"fine steps to {start_up} s and from {code_start} to {stop} s do not follow each other")
    return "\n".join([
        sim.step_window(2 * stop, 0.0, start_up, SETTLE_STEP, SETTLE_COARSE, "start_up_window"),
        sim.step_window(2 * stop, code_start, stop - code_start + SETTLE_LEAD, SETTLE_STEP, SETTLE_COARSE,
                        "code_window")]) + "\n"


def dac_settle(corner):
    """Settling of the band current after enable and after each code step."""
    return settle_run(corner, "dac_settle", settle_deck(corner) + settle_steps(),
                      [("enable", SETTLE_ENABLE, SETTLE_CODE_UP), ("code_up", SETTLE_CODE_UP, SETTLE_CODE_DOWN),
                       ("code_down", SETTLE_CODE_DOWN, SETTLE_STOP)], SETTLE_STOP, SETTLE_COARSE)


def code_settle(corner):
    """Settling of the band current after each code step, the bias on from the start."""
    up, down, stop = CODE_STEP_UP, CODE_STEP_UP + CODE_STEP_WINDOW, CODE_STEP_UP + 2 * CODE_STEP_WINDOW
    return settle_run(corner, "code_settle", settle_deck(corner, None, up, down),
                      [("code_up", up, down), ("code_down", down, stop)], stop)


def row_of(measured):
    """Row at CONTROL of a run made in ORDER."""
    return [measured[ORDER.index(k)] for k in range(len(CONTROL))]


def sweep(corner, start, window=False):
    """Bands upwards, each run sized from the band below, since the frequency rises with the code.

    Zero control runs first, as in the reruns at the other end, so that every figure at zero
    control comes after the same start-up of the buffers' bias. With window, the sweep stops
    at the first band wholly above the output range, since the window margin needs no band
    past it, and the rows above stay None. Returns the table and the buffer bias at the end
    of each band's run.
    """
    table = [None] * BANDS
    warms = {}
    low, high = FIRST_GUESS
    warm = None
    for band in range(BANDS):
        measured, warm = measure_band(corner, f"band{band:02d}", band, low, high, [CONTROL[k] for k in ORDER],
                                      warm=warm)
        row = row_of(measured)
        table[band] = row
        warms[band] = warm
        low, high = [1e9 * row[k] / 1.05 for k in ORDER], 1.05e9 * max(row)
        log_band(band, row, start)
        if window and min(row) > RANGE[1]:
            log(f"band {band} lies wholly above {RANGE[1]:.1f} GHz, so the bands past it are not run")
            break
    return table, warms


def log_band(band, row, start):
    log(f"band {band:2d} at " + ", ".join(f"{v:+.1f} V {f:.4f}" for v, f in zip(CONTROL, row))
        + f" GHz ({time.time() - start:.0f} s)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dev", help="development corner, for example tt@125")
    parser.add_argument("--workdir")
    parser.add_argument("--window", action="store_true",
                        help="band sweep, reruns at the other end and window margin only")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    start = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    # Sweep the bands
    table, warms = sweep(corner, start, args.window)

    # Write the table for the plots
    with open(corner.workdir / "bands.csv", "w") as out:
        out.write(f"# generated by bench/osc.py from the schematic band sweep at the {corner.name} corner, "
                  f"{corner.vdd} V, {corner.temp:g} C\n")
        out.write("band,f_neg_ghz,f_zero_ghz,f_pos_ghz\n")
        for band, row in enumerate(table):
            if row is not None:
                out.write(f"{band}," + ",".join(f"{f:.5f}" for f in row) + "\n")
    in_use = bands_in_use(table, partial=args.window)
    figures = {"bands_in_use": len(in_use), "kvco_min_ghz_v": least_gain(table, in_use)} if args.window \
        else summarize(table)

    # Rerun the bands in use at the other temperature end
    far = at_temperature(corner, other_end(corner.temp))
    other = {}
    warm = None
    for band in in_use:
        low, high = 1e9 * table[band][1] / 1.05, 1.05e9 * max(table[band])
        measured, warm = measure_band(far, f"far{band:02d}", band, low, high, control=(0.0,), warm=warm)
        other[band] = measured[0]
        log(f"band {band:2d} at 0 V runs at {other[band]:.4f} GHz at {far.temp:.0f} C, "
            f"{1e3 * (other[band] - table[band][1]):+.1f} MHz ({time.time() - start:.0f} s)")
    figures.update(window_margin(table, other))
    figures["drift_max_mhz"] = max(abs(1e3 * (table[k][1] - other[k])) for k in other)

    if args.window:
        finish(figures, start)
        return

    # Step vdd_osc at the band nearest the top of the range
    band = min(range(BANDS), key=lambda k: abs(table[k][1] - SUPPLY_TARGET))
    centre = 1e9 * table[band][1]
    # Start both from the buffer bias at the end of the band's sweep run, as the reruns do
    supplied = [measure_band(corner, f"supply{sign:+d}", band, centre / 1.1, centre * 1.1,
                             control=(0.0,), supply=sign * SUPPLY_STEP, warm=warms[band],
                             cycles=SUPPLY_CYCLES)[0][0]
                for sign in (-1, 1)]
    figures["vdd_osc_sens_ghz_v"] = (supplied[1] - supplied[0]) / (2 * SUPPLY_STEP)
    figures["vdd_osc_sens_band"] = band
    log(f"band {band} at 0 V runs at {supplied[0]:.4f} and {supplied[1]:.4f} GHz "
        f"with vdd_osc {-1e3 * SUPPLY_STEP:+.0f} and {1e3 * SUPPLY_STEP:+.0f} mV ({time.time() - start:.0f} s)")

    # Measure the band current settling for the search
    settle = dac_settle(corner)
    log(f"band current settles {settle['enable'] * 1e9:.1f} ns after enable, "
        f"{settle['code_up'] * 1e12:.0f} and {settle['code_down'] * 1e12:.0f} ps after code steps")
    figures["band_settle_enable_ns"] = settle["enable"] * 1e9
    figures["band_settle_code_ns"] = max(settle["code_up"], settle["code_down"]) * 1e9

    finish(figures, start)


def finish(figures, start):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    log(f"done in {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
