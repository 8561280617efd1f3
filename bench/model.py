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
# the standby exit on transistors (bench/standby_exit.py, make standby-exit)
EXIT_RESULTS = ROOT / "doc" / "results" / "standby_exit.csv"
# the model_agreement limit, against which the relock is compared with the transistor exit
AGREEMENT_PCT = 20.0


def log(message):
    print(f"model: {message}", flush=True)


def latency(params):
    """Loop delay: half a reference period of sampling, then the PFD and divider."""
    return model.PERIOD / 2 + params.pfd_delay + params.div_delay


def locked_current(params, n, vd):
    """Pump current that the locked loop sees at a ratio and control: the DC current times the in-lock gain."""
    return params.icp[n] * params.in_lock_gain(n, vd)


def sweep(params, icp_scale=1.0):
    """Phase margin and crossover at every band that can lock each ratio in the control window, at the in-lock gain."""
    cases = []
    for n in RATIOS:
        target = n * model.F_REF
        for band in range(model.BANDS):
            vd = params.control_for(band, target)
            if vd is None:
                continue
            loop = Loop(icp_scale * locked_current(params, n, vd), params.kvco(band, vd), params.r, params.c1,
                        params.c2, n, latency(params))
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


def agreement_pct(model_value, transistor_value):
    """Difference of the model's figure from the transistors', as a share of the transistors'."""
    if not (math.isfinite(model_value) and math.isfinite(transistor_value) and transistor_value > 0):
        raise measure.MeasureError(f"relock {model_value} s against {transistor_value} s cannot be compared")
    return 100 * abs(model_value - transistor_value) / transistor_value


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


def noise_budget(corner, params, workdir):
    """Random jitter from the noise module at the 4.0 GHz band, the loop at its in-lock gain."""
    band, vd = nearest_band(params, F_OUT)
    loop = Loop(locked_current(params, COLD_N, vd), params.kvco(band, vd), params.r, params.c1, params.c2,
                COLD_N, latency(params))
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
    params.restart, exit_relock = exit_record(corner.name)
    log(f"ring restart {params.restart * 1e9:.3f} ns and relock {exit_relock * 1e9:.1f} ns from the recorded "
        f"standby exit on transistors at {corner.name}")
    (corner.workdir / "params.json").write_text(params.to_json())
    print(f"div_count_ok = {int(count_ok)}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.2f}")
    print(f"pfd_reset_ps = {params.pfd_reset * 1e12:.2f}")
    print(f"pfd_delay_ps = {params.pfd_delay * 1e12:.2f}")
    print(f"icp10_ua = {params.icp[10] * 1e6:.3f}")
    print(f"icp16_ua = {params.icp[16] * 1e6:.3f}")
    print(f"lock_gain_min = {min(p[2] for p in params.lock_gain):.4f}")
    print(f"lock_gain_max = {max(p[2] for p in params.lock_gain):.4f}")
    print(f"standby_droop_mv = {abs(measured['droop']) * 1e3:.3f}")
    print(f"latency_ns = {latency(params) * 1e9:.4f}", flush=True)
    print(f"restart_ns = {params.restart * 1e9:.3f}", flush=True)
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

    # Run the logic's cold start and relock beside the noise budget
    with ProcessPoolExecutor(max(1, args.workers)) as pool:
        runs = {"noise": pool.submit(noise_budget, corner, params, corner.workdir),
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
        gap = agreement_pct(relock, exit_relock)
        print(f"relock_agreement_pct = {gap:.1f}")
        if gap > AGREEMENT_PCT:
            log(f"the model relocks in {relock * 1e9:.1f} ns and the transistor exit in "
                f"{exit_relock * 1e9:.1f} ns: they differ by {gap:.1f}%, more than the "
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
