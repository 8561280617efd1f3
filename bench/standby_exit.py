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
reads its relock. Results go to doc/results/standby_exit.csv through
`make standby-exit`, and the model bench takes its restart delay from there.
"""

import argparse
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from leyrelock import decks, measure, model, offcorner, sim
from loop import MAX_STEP, N, PERIOD, SEGMENT, OutOfRange, Transient, pll_instance, tune_row
import pump

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results" / "standby_exit.csv"
FIELDS = ["corner", "restart_ns", "relock_ns", "first_error_ps", "vd_locked_v", "vd_exit_v", "droop_mv",
          "run_ns", "cpu_s", "label"]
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
# longest run after the exit; relock is a row of 1.5 us, and the model relocks in under 60 ns
EXIT_CAP = 600e-9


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


def run(corner):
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
    settled = first = started = None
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
            if settled is not None:
                break
    finally:
        transient.close()
    return {"band": band, "kvco": kvco, "vd_locked": vd_locked, "vd_exit": vd, "droop": droop,
            "restart": started, "relock": settled, "first": first, "run": t[-1], "columns": columns}


def record(corner, result, cpu, label):
    """Replace this corner's line of the results file."""
    rows = []
    if RESULTS.exists():
        rows = [row for row in offcorner.table_rows(RESULTS) if row["corner"] != corner.name]
    rows.append({"corner": corner.name,
                 "restart_ns": f"{result['restart'] * 1e9:.3f}" if result["restart"] is not None else "",
                 "relock_ns": f"{result['relock'] * 1e9:.1f}" if result["relock"] is not None else "",
                 "first_error_ps": (f"{result['first'] * 1e12:.2f}" if result["first"] is not None
                                    and math.isfinite(result["first"]) else ""),
                 "vd_locked_v": f"{result['vd_locked']:.4f}", "vd_exit_v": f"{result['vd_exit']:.4f}",
                 "droop_mv": f"{1e3 * result['droop']:.3f}", "run_ns": f"{result['run'] * 1e9:.1f}",
                 "cpu_s": f"{cpu:.0f}", "label": label})
    rows.sort(key=lambda row: row["corner"])
    lines = ["# Generated by bench/standby_exit.py (make standby-exit): the standby exit on transistors, "
             "schematic, at each corner run; do not edit",
             ",".join(FIELDS)]
    lines += [",".join(row[field] for field in FIELDS) for row in rows]
    RESULTS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dev", required=True, help="development corner, ss or ff")
    parser.add_argument("--workdir")
    parser.add_argument("--record", metavar="LABEL", help="write this corner's line of the results file")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    start = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")
    try:
        result = run(corner)
    except OutOfRange as reason:
        raise sim.SimError(f"the target is out of the oscillator's reach ({reason})")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    columns = result.pop("columns")
    np.savetxt(corner.workdir / "standby_exit.csv", columns, delimiter=",",
               header="time_s,ref,fb,vcp,vcn,ck_div", comments="# ")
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
    print(f"cpu_s = {cpu:.0f}")
    log(f"done in {time.time() - start:.0f} s")
    if args.record:
        record(corner, result, cpu, args.record)
        log(f"wrote the {corner.name} line of {RESULTS.relative_to(ROOT)}")
    if result["restart"] is None or result["relock"] is None:
        raise sim.SimError("the ring did not start" if result["restart"] is None
                           else f"no relock within {EXIT_CAP * 1e9:.0f} ns of the exit")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"standby_exit: {error}", file=sys.stderr)
        sys.exit(1)
