#!/usr/bin/env python3
"""Behavioural loop bench"""

import argparse
import math
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from leyrelock import blocks, logic, measure, model, noise, offcorner, sim
from leyrelock.loop import Loop

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model" / "params_tt.json"
RATIOS = range(10, 17)
LOCK_BAND = 25e-12
COLD_N = 16
STANDBY = 100e-6
HOLD = 2e-6
RELOCK_SETTLE = 2.5e-6
# The logic reports lock 7.87 us after enable at every corner, a count of reference
# cycles fixed by its sequence, and a count error in the qualification costs a retry of
# 2 us. Standby starts after room for one retry, and a later lock fails the cold start.
LOGIC_LOCK = 10e-6
# time after the relock poll's deadline, so that its check is reported
POLL_END = 0.1e-6
F_OUT = 4.0e9
# pump current spread that the margin sweep also covers
ICP_SPREAD = (0.9, 1.1)
SCALES = (1.0, *ICP_SPREAD)
# A point whose in-lock gain is not read is taken to lie between the least and greatest
# gains read, each widened by this share. The gain at icp 10 and 16 and -0.3, 0 and
# +0.3 V lay up to 2.2% beyond the range of the first reads (ff, icp 10 at 0 V).
GAIN_MARGIN = 0.025
# the standby exit on transistors (bench/standby_exit.py, make standby-exit)
EXIT_RESULTS = ROOT / "doc" / "results" / "standby_exit.csv"
# the model_agreement limit, against which the recorded standby exit comparison is read
AGREEMENT_PCT = 20.0
BAND_VECTORS = tuple(f"v(band{bit})" for bit in range(5))
# The logic sets its outputs on the reference's rising edge, so the band code is read this long after it
BAND_SAMPLE_DELAY = 1e-9


def log(message):
    print(f"model: {message}", flush=True)


def latency(params):
    """Loop delay: half a reference period of sampling, then the PFD and divider."""
    return model.PERIOD / 2 + params.pfd_delay + params.div_delay


def gain_key(n, vd):
    """Code and control at which the in-lock gain of an operating point is read, the control to the millivolt."""
    return n, round(vd, 3) + 0.0


def measured_bands(params):
    """Bands with a row, in order; the table leaves out bands that lie past one wholly outside the window."""
    return [band for band in range(model.BANDS) if params.bands[band] is not None]


def operating_points(params):
    """(N, band, vd) of every band that can lock each ratio inside the control window."""
    points = []
    for n in RATIOS:
        target = n * model.F_REF
        for band in measured_bands(params):
            vd = params.control_for(band, target)
            if vd is not None:
                points.append((n, band, vd))
    if not points:
        raise measure.MeasureError("no band reaches any divide ratio inside the control window")
    missing = sorted(set(RATIOS) - {point[0] for point in points})
    if missing:
        raise measure.MeasureError(f"no band reaches N = {missing} inside the control window")
    return points


def loop_at(params, n, band, vd, gain, icp_scale=1.0):
    """Linear loop at an operating point, the pump at its DC current times the in-lock gain."""
    return Loop(icp_scale * params.icp[n] * gain, params.kvco(band, vd), params.r, params.c1, params.c2, n,
                latency(params))


def margin_and_crossover(params, n, band, vd, gain, icp_scale=1.0):
    loop = loop_at(params, n, band, vd, gain, icp_scale)
    return loop.phase_margin(), loop.crossover()


def sweep(params, gains, icp_scale=1.0):
    """Phase margin and crossover at every operating point whose in-lock gain was read, at that gain.

    gains maps gain_key(N, vd) to the gain read there. Returns (N, band, vd, margin, crossover) cases.
    """
    cases = []
    for n, band, vd in operating_points(params):
        gain = gains.get(gain_key(n, vd))
        if gain is not None:
            cases.append((n, band, vd, *margin_and_crossover(params, n, band, vd, gain, icp_scale)))
    if not cases:
        raise measure.MeasureError("no in-lock gain was read at any operating point")
    return cases


def limits(cases):
    """Cases of the lowest margin, the lowest crossover and the highest crossover."""
    return (min(cases, key=lambda case: case[3]), min(cases, key=lambda case: case[4]),
            max(cases, key=lambda case: case[4]))


def gain_bounds(gains):
    """Least and greatest in-lock gain that a point not read is taken to have."""
    values = list(gains.values())
    if not values or not all(isinstance(g, (int, float)) and math.isfinite(g) and g > 0 for g in values):
        raise measure.MeasureError(f"in-lock gains {values} are not positive numbers")
    return min(values) * (1 - GAIN_MARGIN), max(values) * (1 + GAIN_MARGIN)


def gains_needed(params, gains, scales=SCALES):
    """Codes and controls (gain keys) at which the in-lock gain must still be read.

    With no gain read, these are the operating points of the lowest margin and of the
    lowest and highest crossover when every point has the same gain, at each pump
    current scale. Once gains are read, a point not read is needed if some gain within
    gain_bounds would give it a lower margin, or a lower or higher crossover, than every
    point read. Each figure rises or falls with the loop gain alone, or for the margin
    has one peak, so its extreme over the bounds lies at one of them.
    """
    points = operating_points(params)
    bounds = gain_bounds(gains) if gains else None
    needed = set()
    for scale in scales:
        if bounds is None:
            cases = [(n, band, vd, *margin_and_crossover(params, n, band, vd, 1.0, scale)) for n, band, vd in points]
            needed |= {gain_key(case[0], case[2]) for case in limits(cases)}
            continue
        worst, low, high = limits(sweep(params, gains, scale))
        for n, band, vd in points:
            if gain_key(n, vd) in gains:
                continue
            for gain in bounds:
                margin, crossover = margin_and_crossover(params, n, band, vd, gain, scale)
                if margin < worst[3] or crossover < low[4] or crossover > high[4]:
                    needed.add(gain_key(n, vd))
    return sorted(needed)


def read_gains(corner, params, workers, extra=()):
    """In-lock gains at every operating point that sets a figure of the sweep, and at extra gain keys.

    The sweep is run with the gains read so far, and the gain is read where a point
    not yet read could still set a figure, until no such point is left.
    """
    gains = {}
    needed = sorted(set(gains_needed(params, gains)) | set(extra))
    while needed:
        log("in-lock gain at " + ", ".join(f"N = {n} {vd:+.3f} V" for n, vd in needed))
        for point in blocks.gain_points(corner, needed, params.icp, workers):
            gains[point.code, point.control] = point.gain
        needed = gains_needed(params, gains)
    return gains


def nearest_band(params, frequency):
    """Band that puts the frequency nearest the middle of its control window, and its control."""
    found = [(abs(vd), band, vd) for band in measured_bands(params)
             if (vd := params.control_for(band, frequency)) is not None]
    if not found:
        raise measure.MeasureError(f"no band reaches {frequency / 1e9:.3f} GHz")
    _, band, vd = min(found)
    return band, vd


def logic_run(params, vvp, workdir, name, script, stop, vcp0, vcn0):
    """Behavioural loop with the logic in d_cosim playing a bus script."""
    path = Path(workdir) / f"{name}.script"
    path.write_text(script)
    block = logic.cosim_block(vvp, path, vdd=params.vdd)
    body = model.deck(params, COLD_N, stop, logic=block, vcp0=vcp0, vcn0=vcn0)
    vectors = ("v(ref)", "v(fb)", "v(vcp)", "v(vcn)", "v(osc_en)", "v(locked)", *BAND_VECTORS)
    columns, text = model.simulate(body, workdir, name, stop, vectors)
    checks = logic.results(text)
    for check, passed in checks:
        log(f"{name}: logic check {check} {'passes' if passed else 'fails'}")

    # Refuse a run that reached a band the table left out, since the model would run it at its defaults
    codes = bands_driven(columns[:, 0], columns[:, 1], columns[:, -len(BAND_VECTORS):].T, params.vdd)
    missing = [code for code in codes if params.bands[code] is None]
    if missing:
        raise measure.MeasureError(f"{name}: the logic set band {', '.join(map(str, missing))}, "
                                   "which the band table did not read")
    log(f"{name}: the logic set bands {', '.join(map(str, codes))}, every one read in the band table")
    return columns, dict(checks)


def bands_driven(t, ref, bits, vdd):
    """Band codes that the logic drives, read BAND_SAMPLE_DELAY after each rising reference edge.

    bits holds the voltages of band0 to band4, least significant first.
    """
    if len(bits) != len(BAND_VECTORS):
        raise measure.MeasureError(f"{len(bits)} band bits, not {len(BAND_VECTORS)}")
    times = measure.edges(t, ref, vdd / 2) + BAND_SAMPLE_DELAY
    times = times[times <= t[-1]]
    if times.size == 0:
        raise measure.MeasureError("no reference edge at which to read the band code")
    code = np.zeros(times.size, dtype=int)
    for weight, column in enumerate(bits):
        level = np.interp(times, t, column)
        if not np.all(np.isfinite(level)):
            raise measure.MeasureError(f"band{weight} is not a number at a reference edge")
        code += (level > vdd / 2).astype(int) << weight
    return sorted(set(code.tolist()))


def logic_script():
    """Bus script of the cold start and relock run, with its standby entry, exit and stop times (s)."""
    entry = LOGIC_LOCK
    leave = entry + HOLD
    script = (f"0.05 write NDIV {COLD_N}\n0.1 write CTRL enable\n"
              f"0.15 poll STATUS locked=1 {LOGIC_LOCK * 1e6 - 0.3:.1f} cold_start_locked\n"
              f"{entry * 1e6:.2f} write CTRL enable,standby\n"
              f"{entry * 1e6 + 0.05:.2f} read STATUS locked=0 locked_clears_in_standby\n"
              f"{leave * 1e6:.2f} write CTRL enable\n"
              f"{leave * 1e6 + 0.01:.2f} poll STATUS locked=1 {RELOCK_SETTLE * 1e6:.1f} relocked\n")
    return script, entry, leave, leave + RELOCK_SETTLE + POLL_END


def logic_start_and_relock(params, vvp, workdir):
    """Cold start at N = 16 from a discharged filter, lock, standby and exit, with the logic in d_cosim.

    Returns the cold start's and the relock's settling times, each None where the
    logic never reported lock. The run holds standby for HOLD and scales the filter's
    standby leak by STANDBY over HOLD, so the filter keeps the charge that 100 us of
    standby leaves. Nothing else in the loop moves in standby: the ring and divider are
    stopped, the band is held and the logic only waits for the exit.
    """
    script, entry, leave, stop = logic_script()
    held = model.held_standby(params, STANDBY, HOLD)
    columns, checks = logic_run(held, vvp, workdir, "logic_relock", script, stop, 0.0, 0.0)
    if not checks.get("cold_start_locked"):
        return None, None

    # Read the cold start up to the standby entry
    t = columns[:, 0]
    enable = first_rise(t, columns[:, 5], params.vdd)
    cold = settle(params, columns[t < entry], enable, "cold start with the logic")

    # Read the relock from the ring's restart
    starts = measure.edges(t, columns[:, 5], params.vdd / 2)
    starts = starts[starts > entry]
    if starts.size == 0:
        raise measure.MeasureError("the oscillator never restarted after the standby")
    vd = columns[:, 3] - columns[:, 4]
    log(f"standby droop takes vd from {1e3 * np.interp(entry, t, vd):.2f} to "
        f"{1e3 * np.interp(starts[0], t, vd):.2f} mV")
    return cold, settle(params, columns, starts[0], "relock with the logic")


def exit_record(corner, path=EXIT_RESULTS):
    """Ring restart delay and relock time (s) of the recorded transistor exit run at a corner."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no standby exit record {path}; run make standby-exit")
    rows = offcorner.table_rows(path)
    found = [row for row in rows if row.get("corner") == corner]
    if len(found) != 1:
        raise measure.MeasureError(f"{path.name} holds {len(found)} lines for corner {corner}, not one")
    try:
        restart, relock = float(found[0]["restart_ns"]) * 1e-9, float(found[0]["relock_ns"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise measure.MeasureError(f"{path.name}: the {corner} line has no restart_ns and relock_ns numbers") from None
    if not (math.isfinite(restart) and math.isfinite(relock) and 0 <= restart < relock):
        raise measure.MeasureError(f"{path.name}: restart {restart} s and relock {relock} s of {corner} do not pair")
    return restart, relock


def first_rise(t, v, vdd):
    rises = measure.edges(t, v, vdd / 2)
    if rises.size == 0:
        raise measure.MeasureError("osc_en never rose")
    return rises[0]


def standby_droop(params, vd):
    """Differential control after the standby, from the model filter's measured leakage."""
    side = params.c1 + params.c2
    return vd * math.exp(-2 * params.leak_conductance * STANDBY / side)


def settle(params, columns, start, name):
    t = columns[:, 0]
    ref = measure.edges(t, columns[:, 1], params.vdd / 2)
    fb = measure.edges(t, columns[:, 2], params.vdd / 2)
    ref = ref[ref > start]
    errors = model.edge_errors(ref, fb)
    settled = model.lock_time(ref, errors, LOCK_BAND, start)
    final = errors[-10:]
    if np.any(np.isnan(final)):
        log(f"{name}: no fb edge near the last reference edges")
        return None
    log(f"{name}: last error {final[-1] * 1e12:.2f} ps, "
        + (f"within {LOCK_BAND * 1e12:.0f} ps from {settled * 1e9:.1f} ns" if settled is not None
           else "never settles"))
    return settled


def noise_budget(corner, params, gains, workdir):
    """Random jitter from the noise module at the 4.0 GHz band, the loop at the in-lock gain read there."""
    band, vd = nearest_band(params, F_OUT)
    key = gain_key(COLD_N, vd)
    if key not in gains:
        raise measure.MeasureError(f"no in-lock gain was read at N = {COLD_N}, {vd:+.3f} V")
    return noise.run(corner, band, vd, loop_at(params, COLD_N, band, vd, gains[key]), workdir)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", help="development corner, for example tt or ss")
    parser.add_argument("--workdir")
    parser.add_argument("--workers", type=int, default=2, help="simulations run at once")
    parser.add_argument("--write-case", action="store_true", help="write the logic bench's parameters (tt only)")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, Path(args.workdir).resolve() if args.workdir else None)
    start = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")
    problems = []

    # Measure the blocks
    params, count_ok, measured = blocks.measure_all(corner, args.workers, full_table=args.write_case)
    params.restart, exit_relock = exit_record(corner.name)
    params.ring_wait = model.recorded_ring_wait(EXIT_RESULTS, corner.name)
    exit_agreement = model.recorded_exit_agreement(EXIT_RESULTS, corner.name)
    log(f"ring restart {params.restart * 1e9:.3f} ns, divider wait {params.ring_wait * 1e12:.1f} ps and relock "
        f"{exit_relock * 1e9:.1f} ns from the recorded standby exit on transistors at {corner.name}")
    (corner.workdir / "params.json").write_text(params.to_json())
    print(f"div_count_ok = {int(count_ok)}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.2f}")
    print(f"pfd_reset_ps = {params.pfd_reset * 1e12:.2f}")
    print(f"pfd_delay_ps = {params.pfd_delay * 1e12:.2f}")
    print(f"icp10_ua = {params.icp[10] * 1e6:.3f}")
    print(f"icp16_ua = {params.icp[16] * 1e6:.3f}")
    print(f"standby_droop_mv = {abs(measured['droop']) * 1e3:.3f}")
    print(f"latency_ns = {latency(params) * 1e9:.4f}", flush=True)
    print(f"restart_ns = {params.restart * 1e9:.3f}", flush=True)
    print(f"ring_wait_ps = {params.ring_wait * 1e12:.2f}", flush=True)
    if args.write_case:
        if corner.name != "tt":
            raise sim.SimError("the logic bench's parameters come from the tt corner only")
        CASE.parent.mkdir(parents=True, exist_ok=True)
        params.to_json(CASE)
        log(f"wrote {CASE.relative_to(ROOT)}")

    # Read the in-lock gain where the sweep and the noise budget need it
    _, noise_vd = nearest_band(params, F_OUT)
    gains = read_gains(corner, params, args.workers, extra=[gain_key(COLD_N, noise_vd)])
    print(f"lock_gain_reads = {len(gains)}")
    print(f"lock_gain_min = {min(gains.values()):.4f}")
    print(f"lock_gain_max = {max(gains.values()):.4f}", flush=True)

    # Sweep phase margin and bandwidth
    cases = sweep(params, gains)
    worst, low, high = limits(cases)
    for name, case in (("lowest margin", worst), ("lowest bandwidth", low), ("highest bandwidth", high)):
        log(f"{name}: N = {case[0]}, band {case[1]}, vd {case[2]:+.3f} V, {case[3]:.2f} deg, "
            f"{case[4] / 1e6:.2f} MHz")
    print(f"pm_cases = {len(operating_points(params))}")
    print(f"pm_deg = {worst[3]:.3f}")
    print(f"bw_low_mhz = {low[4] / 1e6:.4f}")
    print(f"bw_high_mhz = {high[4] / 1e6:.4f}", flush=True)
    spread = [case for scale in ICP_SPREAD for case in sweep(params, gains, scale)]
    print(f"pm_icp_spread_deg = {min(case[3] for case in spread):.3f}")
    print(f"bw_icp_spread_high_mhz = {max(case[4] for case in spread) / 1e6:.4f}", flush=True)

    # Build the logic
    vvp = logic.build(corner.workdir / "logic")

    # Run the logic's cold start and relock beside the noise budget
    with ProcessPoolExecutor(max(1, args.workers)) as pool:
        runs = {"noise": pool.submit(noise_budget, corner, params, gains, corner.workdir),
                "logic": pool.submit(logic_start_and_relock, params, vvp, corner.workdir)}
        results = {}
        for name, run in runs.items():
            try:
                results[name] = run.result()
            except (RuntimeError, ValueError) as error:
                problems.append(f"{name}: {error}")

    if "logic" in results:
        results["cold_start"], results["relock"] = results.pop("logic")
    for name in ("cold_start", "relock"):
        if name not in results:
            continue
        value = results[name]
        print(f"{name}_locked = {int(value is not None)}")
        if value is not None:
            print(f"{name}_ns = {value * 1e9:.1f}")
        else:
            log(f"{name}_ns is not printed, since that run did not lock")
    if results.get("relock") is not None:
        relock = results["relock"]
        print(f"relock_transistor_ns = {exit_relock * 1e9:.1f}")
        log(f"the model relocks in {relock * 1e9:.1f} ns with the logic, on the band that the logic picks, and the "
            f"recorded transistor exit in {exit_relock * 1e9:.1f} ns on the band of the loop bench")
    print(f"exit_agreement_pct = {exit_agreement:.2f}")
    verdict = "within" if exit_agreement <= AGREEMENT_PCT else "beyond"
    log(f"the model's standby exit at the transistor exit's band and control follows it edge by edge within "
        f"{exit_agreement:.2f}% of the first error, as recorded by make standby-exit, {verdict} the "
        f"{AGREEMENT_PCT:.0f}% of model_agreement")

    if "noise" in results:
        budget = results["noise"]
        for name, value in budget.items():
            if name.startswith("rj_"):
                print(f"{name} = {value:.4f}")
        log(f"random jitter is an {budget.get('method', 'estimate')}")

    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)))
    print(f"cpu_s = {cpu:.0f}")
    log(f"done in {time.time() - start:.0f} s")
    if problems:
        raise sim.SimError("; ".join(problems))



if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
