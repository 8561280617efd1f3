#!/usr/bin/env python3
"""Standby exit of the loop on transistors

Every analog block on transistors, at N = 16 and the band and control where the
loop locks at the corner. The run starts in the state that standby leaves: the
sequencer sets pump_en low, holds pfd_rst and div_rst and turns the ring tails off
(osc_en low) on one reference edge, and this run starts from the operating point
of those lines with the filter at the locked control less the droop that the pump
bench measures over 100 us of standby. The entry's own transient, which settles
in nanoseconds, is not simulated. After STANDBY_HOLD the run exits in the
sequencer's order: osc_en rises just after a reference edge, and eight reference
edges later pfd_rst and div_rst fall and pump_en rises together.

It prints how long the ring takes to start (the first divider clock edge after
osc_en rises) and the relock time from osc_en, to the first reference edge from
which the phase error stays under 25 ps for at least 20 edges, as the model bench
reads its relock.

The behavioural model makes the same exit at the same band and control, with
its parameters measured by the block benches at the corner, the ring restart and
divider wait of this run and its own line delays, and the transistors run on
until they cover the comparison. The model's phase error is
compared with the transistors' edge by edge from the first reference edge after
the release, as the largest difference over the first 40 edges (or until both
have held 25 ps for 20 edges, if that is longer) as a share of the transistors'
first error. Results go to doc/results/standby_exit.csv and both error
trajectories to doc/results/standby_exit_errors.csv through `make standby-exit`,
and the model bench takes its restart delay from there.
"""

import argparse
import fcntl
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from leyrelock import blocks, decks, measure, model, offcorner, sim
from loop import MAX_STEP, N, PERIOD, SEGMENT, OutOfRange, Transient, pll_instance, tune_row
import pump

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results" / "standby_exit.csv"
ERRORS = ROOT / "doc" / "results" / "standby_exit_errors.csv"
FIELDS = ["corner", "restart_ns", "relock_ns", "first_error_ps", "vd_locked_v", "vd_exit_v", "droop_mv",
          "run_ns", "cpu_s", "model_relock_ns", "ring_wait_ps", "agreement_pct", "label"]
ERROR_FIELDS = ["corner", "edge", "time_ns", "transistor_ps", "model_ps"]
# standby held from the operating point before the exit
STANDBY_HOLD = 4e-9
# the sequencer's RING_WAIT: reference edges from osc_en to the release
WAKE_CYCLES = 8
# reference source's first falling edge (the kit inverter makes it the rising edge of ref)
REF_DELAY = 1e-9
# from a reference edge at the source to a sequencer line: the inverter and a flop's clock to output
LINE_DELAY = 50e-12
LOCK_BAND = 25e-12
LOCK_HOLD = 20
# longest run after the exit; relock is a row of 1.5 us
EXIT_CAP = 600e-9
# edges after the release that the comparison takes at least
COMPARE_EDGES = 40
# the model's reference source: first edge, as in its other runs
MODEL_REF_FIRST = 1e-9


def log(message):
    print(f"standby_exit: {message}", flush=True)


def exit_times(hold=STANDBY_HOLD):
    """osc_en rise and the release, each LINE_DELAY after a reference edge at the source."""
    k = math.ceil((hold - REF_DELAY) / PERIOD)
    t_exit = REF_DELAY + k * PERIOD + LINE_DELAY
    return t_exit, t_exit + WAKE_CYCLES * PERIOD


def exited_control(vd_locked, droop, start=0.3):
    """Control after standby: the locked one scaled as the pump bench's droop from `start` scales."""
    end = start + droop
    if start <= 0 or end / start <= 0:
        raise measure.MeasureError(f"a standby droop of {droop} V from {start} V crosses zero")
    return vd_locked * end / start


def deck(corner, band, vd, t_exit, t_release):
    codes = {**decks.bits("icp", N), **decks.bits("ndiv", N), **decks.bits("band", band),
             "bias_en": 1, "band_fast": 0, "preset": 0}
    vdd = corner.vdd
    edge = 30e-12
    cm = vdd / 2
    initial = {"xpll.vcp": cm + vd / 2, "xpll.vcn": cm - vd / 2,
               "xpll.xlf.zero_p": cm + vd / 2, "xpll.xlf.zero_n": cm - vd / 2}
    return f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.code_sources(codes)}
* sequencer lines in standby, then the exit: the ring first, the PFD, divider and pump on one later edge
v_osc_en osc_en_src 0 pwl(0 0 {t_exit:.6e} 0 {t_exit + edge:.6e} {vdd})
r_osc_en osc_en_src osc_en 1k
v_pfd_rst pfd_rst_src 0 pwl(0 {vdd} {t_release:.6e} {vdd} {t_release + edge:.6e} 0)
r_pfd_rst pfd_rst_src pfd_rst 1k
v_div_rst div_rst_src 0 pwl(0 {vdd} {t_release:.6e} {vdd} {t_release + edge:.6e} 0)
r_div_rst div_rst_src div_rst 1k
v_pump_en pump_en_src 0 pwl(0 0 {t_release:.6e} 0 {t_release + edge:.6e} {vdd})
r_pump_en pump_en_src pump_en 1k
{pll_instance(vdd, REF_DELAY * 1e9, initial)}"""


def relock(ref, fb, start):
    """Relock time from start (s), or None, and the first phase error after the release (s)."""
    errors = model.edge_errors(ref, fb)
    found = errors[np.isfinite(errors)]
    first = float(found[0]) if found.size else math.nan
    return model.lock_time(ref, errors, LOCK_BAND, start, LOCK_HOLD), first


def restart(t, ck_div, level, start):
    """First divider clock edge after start, as a delay from it (s)."""
    rises = measure.edges(t, ck_div, level)
    rises = rises[rises > start]
    if rises.size == 0:
        return None
    return float(rises[0] - start)


def run(corner, exit_model=None):
    """The exit on transistors, and with exit_model the model's exit once the first error is known.

    exit_model(band, vd, restart, first) returns the model's errors from the first
    edge after the release. The transistors run on past their relock until they
    cover the edges that the comparison with those errors takes.
    """
    band, _, kvco, vd_locked = tune_row(corner, MAX_STEP)
    droop = pump.standby_droop(corner)
    vd = exited_control(vd_locked, droop)
    t_exit, t_release = exit_times()
    log(f"band {band}, locked at vd {vd_locked:+.4f} V, {1e3 * droop:+.3f} mV of droop over 100 us from "
        f"+0.3 V, so vd {vd:+.4f} V at the exit; osc_en at {t_exit * 1e9:.3f} ns, release at "
        f"{t_release * 1e9:.3f} ns")
    vectors = "v(ref) v(fb) v(xpll.vcp) v(xpll.vcn) v(xpll.ck_div)"
    transient = Transient(corner, "standby_exit", deck(corner, band, vd, t_exit, t_release))
    stop = t_exit + EXIT_CAP
    level = corner.vdd / 2
    settled = first = started = behavioural = None
    needed = COMPARE_EDGES
    try:
        for until in measure.segment_ends(0.0, stop, SEGMENT):
            reached, columns = transient.advance(until, stop, vectors)
            t = columns[:, 0]
            started = restart(t, columns[:, 5], level, t_exit)
            ref = measure.edges(t, columns[:, 1], level)
            ref = ref[ref > t_exit]
            fb = measure.edges(t, columns[:, 2], level)
            if ref.size >= LOCK_HOLD:
                settled, first = relock(ref, fb, t_exit)
            log(f"at {reached * 1e9:.1f} ns: ring "
                + (f"started {started * 1e9:.3f} ns after osc_en" if started is not None else "not started")
                + (f", relocked {settled * 1e9:.1f} ns after osc_en" if settled is not None else ""))
            # Run the model's exit once the first error is known
            if (exit_model is not None and behavioural is None and started is not None
                    and first is not None and math.isfinite(first)):
                behavioural = exit_model(band, vd, started, first)
                held = model.held_edges(behavioural["errors"], LOCK_BAND, LOCK_HOLD)
                needed = max(needed, held or 0)
                log(f"the model holds {LOCK_BAND * 1e12:.0f} ps for {LOCK_HOLD} edges "
                    + (f"at edge {held} after the release" if held else "never")
                    + f", so the comparison takes {needed} edges")

            # Run on past the relock until the comparison's edges are covered
            # One edge more than the comparison takes, so that its last fb edge is in.
            if settled is not None and np.count_nonzero(ref > t_release) > needed:
                break
    finally:
        transient.close()
    return {"band": band, "kvco": kvco, "vd_locked": vd_locked, "vd_exit": vd, "droop": droop,
            "restart": started, "relock": settled, "first": first, "run": t[-1], "columns": columns,
            "exit": t_exit, "release": t_release, "model": behavioural, "vdd": corner.vdd}


def after_release(columns, vdd, t_exit, t_release):
    """Reference edges after the release, their errors, and the relock from t_exit (s) or None."""
    t = columns[:, 0]
    ref = measure.edges(t, columns[:, 1], vdd / 2)
    fb = measure.edges(t, columns[:, 2], vdd / 2)
    ref = ref[ref > t_exit]
    errors = model.edge_errors(ref, fb)
    settled = model.lock_time(ref, errors, LOCK_BAND, t_exit, LOCK_HOLD)
    later = ref > t_release
    return ref[later], errors[later], settled


def model_exit_times(hold=STANDBY_HOLD, first=MODEL_REF_FIRST):
    """osc_en rise and the release of the model's exit, each at mid-swing the model's line delay after a reference edge."""
    k = math.ceil((hold - first) / PERIOD)
    crossing = first + model.REF_EDGE / 2 + k * PERIOD
    t_exit = crossing + model.LOGIC_LINE - model.REF_EDGE / 2
    return t_exit, t_exit + WAKE_CYCLES * PERIOD


def model_exit(params, band, vd, workdir):
    """The behavioural loop's standby exit at a band and control; its columns, osc_en rise and release."""
    t_exit, t_release = model_exit_times()
    edge = model.REF_EDGE
    rise = [(0.0, 0), (t_exit, 0), (t_exit + edge, 1)]
    release = [(0.0, 1), (t_release, 1), (t_release + edge, 0)]
    enable = [(0.0, 0), (t_release, 0), (t_release + edge, 1)]
    levels = {"osc_en": rise, "div_rst": release, "pfd_rst": release, "pump_en": enable}
    stop = t_exit + EXIT_CAP
    body = model.deck(params, N, stop, band=band, vd0=vd, levels=levels, ref_first=MODEL_REF_FIRST)
    columns, _ = model.simulate(body, workdir, "standby_exit_model", stop)
    return columns, t_exit, t_release


def model_runner(params, workdir):
    """The model's exit for `run`, with the ring restart and divider wait of the transistor exit."""
    def exit_model(band, vd, restart, first):
        params.restart = restart
        params.ring_wait = model.ring_wait(first, params.div_delay)
        log(f"model at band {band}, vd {vd:+.4f} V, ring restart {restart * 1e9:.3f} ns, divider wait "
            f"{params.ring_wait * 1e12:.1f} ps")
        columns, t_exit, t_release = model_exit(params, band, vd, workdir)
        _, errors, relock = after_release(columns, params.vdd, t_exit, t_release)
        return {"errors": errors, "relock": relock, "ring_wait": params.ring_wait}
    return exit_model


def compare(result):
    """Compare the model's errors with the transistors' edge by edge from the first edge after the release."""
    behavioural = result["model"]
    times, transistor_errors, _ = after_release(result["columns"], result["vdd"], result["exit"],
                                                result["release"])
    model_errors = behavioural["errors"]
    count = min(model_errors.size, transistor_errors.size)
    pct, worst, compared = model.exit_agreement(model_errors[:count], transistor_errors[:count],
                                                COMPARE_EDGES, LOCK_BAND, LOCK_HOLD)
    log(f"model first error {model_errors[0] * 1e12:.1f} ps against {transistor_errors[0] * 1e12:.1f} ps; "
        f"largest difference {abs(model_errors[worst] - transistor_errors[worst]) * 1e12:.2f} ps at edge "
        f"{worst} of {compared}")
    return {"model_relock": behavioural["relock"], "ring_wait": behavioural["ring_wait"], "agreement": pct,
            "worst": worst, "times": times[:compared] - result["exit"],
            "transistor_errors": transistor_errors[:compared], "model_errors": model_errors[:compared]}


def number(value, scale, digits):
    return f"{value * scale:.{digits}f}" if value is not None and math.isfinite(value) else ""


def record(corner, result, comparison, cpu, label):
    """Replace this corner's lines of the results and error files.

    The results file is locked while both are rewritten, since corners may run at
    once.
    """
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    with open(RESULTS, "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        write_results(corner, result, comparison, cpu, label)
        write_errors(corner, comparison)


def write_results(corner, result, comparison, cpu, label):
    comparison = comparison or {}
    rows = []
    if RESULTS.stat().st_size:
        rows = [row for row in offcorner.table_rows(RESULTS) if row["corner"] != corner.name]
    rows.append({"corner": corner.name,
                 "restart_ns": f"{result['restart'] * 1e9:.3f}" if result["restart"] is not None else "",
                 "relock_ns": f"{result['relock'] * 1e9:.1f}" if result["relock"] is not None else "",
                 "first_error_ps": (f"{result['first'] * 1e12:.2f}" if result["first"] is not None
                                    and math.isfinite(result["first"]) else ""),
                 "vd_locked_v": f"{result['vd_locked']:.4f}", "vd_exit_v": f"{result['vd_exit']:.4f}",
                 "droop_mv": f"{1e3 * result['droop']:.3f}", "run_ns": f"{result['run'] * 1e9:.1f}",
                 "cpu_s": f"{cpu:.0f}", "model_relock_ns": number(comparison.get("model_relock"), 1e9, 1),
                 "ring_wait_ps": number(comparison.get("ring_wait"), 1e12, 2),
                 "agreement_pct": number(comparison.get("agreement"), 1, 2), "label": label})
    rows.sort(key=lambda row: row["corner"])
    lines = ["# Generated by bench/standby_exit.py (make standby-exit): the standby exit on transistors, "
             "schematic, and on the behavioural model at each corner run; do not edit",
             ",".join(FIELDS)]
    lines += [",".join(row.get(field) or "" for field in FIELDS) for row in rows]
    RESULTS.write_text("\n".join(lines) + "\n")


def write_errors(corner, comparison):
    rows = []
    if ERRORS.exists():
        rows = [row for row in offcorner.table_rows(ERRORS) if row["corner"] != corner.name]
    if comparison:
        for edge, (time_s, transistor, behavioural) in enumerate(zip(
                comparison["times"], comparison["transistor_errors"], comparison["model_errors"])):
            rows.append({"corner": corner.name, "edge": str(edge), "time_ns": f"{time_s * 1e9:.3f}",
                         "transistor_ps": f"{transistor * 1e12:.2f}", "model_ps": f"{behavioural * 1e12:.2f}"})
    rows.sort(key=lambda row: (row["corner"], int(row["edge"])))
    lines = ["# Generated by bench/standby_exit.py (make standby-exit): phase error at each reference edge "
             "from the first after the release, on transistors (schematic) and on the behavioural model, "
             "time from osc_en rising; do not edit",
             ",".join(ERROR_FIELDS)]
    lines += [",".join(row[field] for field in ERROR_FIELDS) for row in rows]
    ERRORS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dev", required=True, help="development corner, ss or ff")
    parser.add_argument("--workdir")
    parser.add_argument("--record", metavar="LABEL", help="write this corner's line of the results file")
    parser.add_argument("--workers", type=int, default=1, help="simulations of the block measurements run at once")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    start = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")

    # Measure the model's parameters with the block benches
    log("block measurements for the model's parameters")
    params, _, _ = blocks.measure_all(corner, args.workers)
    blocks_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Exit on transistors, and on the model once the first error is known
    try:
        result = run(corner, model_runner(params, corner.workdir / "model_exit"))
    except OutOfRange as reason:
        raise sim.SimError(f"the target is out of the oscillator's reach ({reason})")
    np.savetxt(corner.workdir / "standby_exit.csv", result["columns"], delimiter=",",
               header="time_s,ref,fb,vcp,vcn,ck_div", comments="# ")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - blocks_cpu
    comparison = compare(result) if result["model"] is not None else None
    print(f"band = {result['band']}")
    print(f"vd_exit_v = {result['vd_exit']:.4f}")
    print(f"droop_mv = {1e3 * result['droop']:.3f}")
    if result["restart"] is not None:
        print(f"restart_ns = {result['restart'] * 1e9:.3f}")
    if result["relock"] is not None:
        print(f"relock_ns = {result['relock'] * 1e9:.1f}")
    if result["first"] is not None and math.isfinite(result["first"]):
        print(f"first_error_ps = {result['first'] * 1e12:.2f}")
    print(f"run_ns = {result['run'] * 1e9:.1f}")
    if comparison is not None:
        if comparison["model_relock"] is not None:
            print(f"model_relock_ns = {comparison['model_relock'] * 1e9:.1f}")
        print(f"ring_wait_ps = {comparison['ring_wait'] * 1e12:.2f}")
        print(f"agreement_pct = {comparison['agreement']:.2f}")
        print(f"agreement_edge = {comparison['worst']}")
        print(f"agreement_edges = {comparison['transistor_errors'].size}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"blocks_cpu_s = {blocks_cpu:.0f}")
    log(f"done in {time.time() - start:.0f} s")
    if args.record:
        record(corner, result, comparison, cpu, args.record)
        log(f"wrote the {corner.name} lines of {RESULTS.relative_to(ROOT)} and {ERRORS.relative_to(ROOT)}")
    if result["restart"] is None or result["relock"] is None:
        raise sim.SimError("the ring did not start" if result["restart"] is None
                           else f"no relock within {EXIT_CAP * 1e9:.0f} ns of the exit")
    if comparison is None:
        raise sim.SimError("no first error after the release, so the model's exit was not compared")
    if comparison["model_relock"] is None:
        raise sim.SimError(f"the model did not relock within {EXIT_CAP * 1e9:.0f} ns of the exit")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"standby_exit: {error}", file=sys.stderr)
        sys.exit(1)
