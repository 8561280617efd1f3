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

from leyrelock import blocks, logic, measure, model, noise, sim
from leyrelock.loop import Loop

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model" / "params_tt.json"
RATIOS = range(10, 17)
LOCK_BAND = 25e-12
COLD_N = 16
WAIT_CYCLES = 512
COLD_SETTLE = 3e-6
STANDBY = 100e-6
RESTART = 20e-9
RELEASE_DELAY = 50e-12
RELOCK_SETTLE = 2.5e-6
LOGIC_LOCK = 12e-6
EDGE = 20e-12
F_OUT = 4.0e9
# pump current spread that the margin sweep also covers
ICP_SPREAD = (0.9, 1.1)


def log(message):
    print(f"model: {message}", flush=True)


def latency(params):
    """Loop delay: half a reference period of sampling, then the PFD and divider."""
    return model.PERIOD / 2 + params.pfd_delay + params.div_delay


def sweep(params, icp_scale=1.0):
    """Phase margin and crossover at every band that can lock each ratio in the control window."""
    cases = []
    for n in RATIOS:
        target = n * model.F_REF
        for band in range(model.BANDS):
            vd = params.control_for(band, target)
            if vd is None:
                continue
            loop = Loop(icp_scale * params.icp[n], params.kvco(band, vd), params.r, params.c1, params.c2, n,
                        latency(params))
            cases.append((n, band, vd, loop.phase_margin(), loop.crossover()))
    if not cases:
        raise measure.MeasureError("no band reaches any divide ratio inside the control window")
    missing = sorted(set(RATIOS) - {case[0] for case in cases})
    if missing:
        raise measure.MeasureError(f"no band reaches N = {missing} inside the control window")
    return cases


def nearest_band(params, frequency):
    """Band that puts the frequency nearest the middle of its control window, and its control."""
    found = [(abs(vd), band, vd) for band in range(model.BANDS)
             if (vd := params.control_for(band, frequency)) is not None]
    if not found:
        raise measure.MeasureError(f"no band reaches {frequency / 1e9:.3f} GHz")
    _, band, vd = min(found)
    return band, vd


def reference_edge_after(time_s):
    """A moment just after the first reference edge at or after time_s, as the logic releases the resets."""
    first = 1e-9 + model.REF_EDGE
    return first + math.ceil((time_s - first) / model.PERIOD) * model.PERIOD + RELEASE_DELAY


def step(at, before, after):
    return [(0.0, before), (at, before), (at + EDGE, after)]


def cold_start(params, workdir):
    """Cold start at N = 16 from a discharged filter, the controls from bench sources.

    The bench plays the start-up sequence: bias and oscillator on with preset and
    band_fast high for the 512-cycle wait, then the band that calibration would
    choose, preset and band_fast low, and the pump enabled.
    """
    band, _ = nearest_band(params, COLD_N * model.F_REF)
    release = reference_edge_after(WAIT_CYCLES * model.PERIOD)
    stop = release + COLD_SETTLE
    levels = {"osc_en": step(1e-9, 0, 1), "preset": step(release, 1, 0),
              "band_fast": step(release, 1, 0), "pump_en": step(release, 0, 1),
              "pfd_rst": step(release, 1, 0), "div_rst": step(release, 1, 0)}
    body = model.deck(params, COLD_N, stop, band=band, vcp0=0.0, vcn0=0.0, levels=levels)
    columns, _ = model.simulate(body, workdir, "cold_start", stop)
    return settle(params, columns, 1e-9, "cold start"), band


def logic_run(params, vvp, workdir, name, script, stop, vcp0, vcn0):
    """Behavioural loop with the logic in d_cosim playing a bus script."""
    path = Path(workdir) / f"{name}.script"
    path.write_text(script)
    block = logic.cosim_block(vvp, path, vdd=params.vdd)
    body = model.deck(params, COLD_N, stop, logic=block, vcp0=vcp0, vcn0=vcn0)
    vectors = ("v(ref)", "v(fb)", "v(vcp)", "v(vcn)", "v(osc_en)", "v(locked)")
    columns, text = model.simulate(body, workdir, name, stop, vectors)
    checks = logic.results(text)
    for check, passed in checks:
        log(f"{name}: logic check {check} {'passes' if passed else 'fails'}")
    return columns, dict(checks)


def logic_cold_start(params, vvp, workdir):
    """Cold start at N = 16 from a discharged filter, with the logic in d_cosim."""
    script = (f"0.05 write NDIV {COLD_N}\n0.1 write CTRL enable\n"
              f"0.15 poll STATUS locked=1 {LOGIC_LOCK * 1e6:.1f} cold_start_locked\n")
    columns, checks = logic_run(params, vvp, workdir, "logic_cold_start", script, LOGIC_LOCK + 1e-6, 0.0, 0.0)
    enable = first_rise(columns[:, 0], columns[:, 5], params.vdd)
    settled = settle(params, columns, enable, "cold start with the logic")
    return settled if checks.get("cold_start_locked") else None


def logic_relock(params, vvp, workdir):
    """Lock, 100 us of standby and exit at N = 16, with the logic in d_cosim."""
    entry = LOGIC_LOCK
    leave = entry + STANDBY
    script = (f"0.05 write NDIV {COLD_N}\n0.1 write CTRL enable\n"
              f"0.15 poll STATUS locked=1 {LOGIC_LOCK * 1e6 - 0.5:.1f} first_lock\n"
              f"{entry * 1e6:.2f} write CTRL enable,standby\n"
              f"{entry * 1e6 + 0.05:.2f} read STATUS locked=0 locked_clears_in_standby\n"
              f"{leave * 1e6:.2f} write CTRL enable\n"
              f"{leave * 1e6 + 0.01:.2f} poll STATUS locked=1 {RELOCK_SETTLE * 1e6:.1f} relocked\n")
    stop = leave + RELOCK_SETTLE + 1e-6
    columns, checks = logic_run(params, vvp, workdir, "logic_relock", script, stop, params.vdd / 2, params.vdd / 2)
    t = columns[:, 0]
    starts = measure.edges(t, columns[:, 5], params.vdd / 2)
    starts = starts[starts > entry]
    if starts.size == 0:
        raise measure.MeasureError("the oscillator never restarted after the standby")
    exit_time = starts[0]
    settled = settle(params, columns, exit_time, "relock with the logic")
    return settled if checks.get("first_lock") else None


def first_rise(t, v, vdd):
    rises = measure.edges(t, v, vdd / 2)
    if rises.size == 0:
        raise measure.MeasureError("osc_en never rose")
    return rises[0]


def standby_droop(params, vd):
    """Differential control after the standby, from the model filter's measured leakage."""
    side = params.c1 + params.c2
    return vd * math.exp(-2 * params.leak_conductance * STANDBY / side)


def relock(params, workdir):
    """Exit from a 100 us standby at N = 16 with the drooped control, the controls from bench sources.

    The run starts at the end of the standby: ring stopped, PFD and divider held, pump
    off, and the filter at the locked common mode with the drooped differential. The
    ring starts first, and PFD and divider are released together on a reference edge.
    """
    band, vd = nearest_band(params, COLD_N * model.F_REF)
    drooped = standby_droop(params, vd)
    leave = 1e-9
    release = reference_edge_after(leave + RESTART)
    stop = release + RELOCK_SETTLE
    levels = {"osc_en": step(leave, 0, 1), "pump_en": step(release, 0, 1),
              "pfd_rst": step(release, 1, 0), "div_rst": step(release, 1, 0)}
    body = model.deck(params, COLD_N, stop, band=band, vd0=drooped, levels=levels)
    columns, _ = model.simulate(body, workdir, "relock", stop)
    settled = settle(params, columns, leave, "relock")
    return settled, vd, drooped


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


def noise_budget(corner, params, workdir):
    """Random jitter from the noise module at the 4.0 GHz band."""
    band, vd = nearest_band(params, F_OUT)
    loop = Loop(params.icp[COLD_N], params.kvco(band, vd), params.r, params.c1, params.c2, COLD_N,
                latency(params))
    return noise.run(corner, band, vd, loop, workdir)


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
    params, count_ok, measured = blocks.measure_all(corner, args.workers)
    (corner.workdir / "params.json").write_text(params.to_json())
    print(f"div_count_ok = {int(count_ok)}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.2f}")
    print(f"pfd_reset_ps = {params.pfd_reset * 1e12:.2f}")
    print(f"pfd_delay_ps = {params.pfd_delay * 1e12:.2f}")
    print(f"icp10_ua = {params.icp[10] * 1e6:.3f}")
    print(f"icp16_ua = {params.icp[16] * 1e6:.3f}")
    print(f"standby_droop_mv = {abs(measured['droop']) * 1e3:.3f}")
    print(f"latency_ns = {latency(params) * 1e9:.4f}", flush=True)
    if args.write_case:
        if corner.name != "tt":
            raise sim.SimError("the logic bench's parameters come from the tt corner only")
        CASE.parent.mkdir(parents=True, exist_ok=True)
        params.to_json(CASE)
        log(f"wrote {CASE.relative_to(ROOT)}")

    # Sweep phase margin and bandwidth
    cases = sweep(params)
    worst = min(cases, key=lambda case: case[3])
    low = min(cases, key=lambda case: case[4])
    high = max(cases, key=lambda case: case[4])
    for name, case in (("lowest margin", worst), ("lowest bandwidth", low), ("highest bandwidth", high)):
        log(f"{name}: N = {case[0]}, band {case[1]}, vd {case[2]:+.3f} V, {case[3]:.2f} deg, "
            f"{case[4] / 1e6:.2f} MHz")
    print(f"pm_cases = {len(cases)}")
    print(f"pm_deg = {worst[3]:.3f}")
    print(f"bw_low_mhz = {low[4] / 1e6:.4f}")
    print(f"bw_high_mhz = {high[4] / 1e6:.4f}", flush=True)
    spread = [case for scale in ICP_SPREAD for case in sweep(params, scale)]
    print(f"pm_icp_spread_deg = {min(case[3] for case in spread):.3f}")
    print(f"bw_icp_spread_high_mhz = {max(case[4] for case in spread) / 1e6:.4f}", flush=True)

    # Build the logic
    vvp = logic.build(corner.workdir / "logic")

    # Run cold start, relock and the noise budget side by side
    # The logic runs give the figures. The bench-sequence runs repeat them with the controls
    # from bench sources, so the loop's own settling can be told from the logic's.
    with ProcessPoolExecutor(max(1, args.workers)) as pool:
        runs = {"noise": pool.submit(noise_budget, corner, params, corner.workdir),
                "relock": pool.submit(logic_relock, params, vvp, corner.workdir),
                "cold_start": pool.submit(logic_cold_start, params, vvp, corner.workdir),
                "cold_start_sequence": pool.submit(cold_start, params, corner.workdir),
                "relock_sequence": pool.submit(relock, params, corner.workdir)}
        results = {}
        for name, run in runs.items():
            try:
                results[name] = run.result()
            except (RuntimeError, ValueError) as error:
                problems.append(f"{name}: {error}")

    if "cold_start_sequence" in results and "relock_sequence" in results:
        band = results["cold_start_sequence"][1]
        vd, drooped = results["relock_sequence"][1:]
        log(f"bench sequence: cold start on band {band}, standby droop takes vd from "
            f"{vd * 1e3:.2f} to {drooped * 1e3:.2f} mV")
    for name in ("cold_start_sequence", "relock_sequence", "cold_start", "relock"):
        if name not in results:
            continue
        value = results[name][0] if name.endswith("sequence") else results[name]
        print(f"{name}_locked = {int(value is not None)}")
        if value is not None:
            print(f"{name}_ns = {value * 1e9:.1f}")
        else:
            log(f"{name}_ns is not printed, since that run did not lock")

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
