#!/usr/bin/env python3
"""Logic bench around the behavioural loop"""

import argparse
import copy
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import logic, model, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.json"
PARAMS_FF = CASES / "params_ff.json"
F_REF = 250e6
WINDOW = 0.3
KVCO_LOW = 0.5e9
PHASE_LIMIT = 25e-12
RELOCK_TIME = 1.5e-6
STUCK_LOW = 0.9875
RESET_SEEDS = (1, 2, 3, 4)
WATCHDOG_CHECKS = ("quiet_in_lock", "quiet_free_running", "stop_locked", "stop_locked_cleared",
                   "stop_slow_fb", "stop_slow_fb_cleared")
GAP_STEP = 10e6
SEARCH_EDGE_STEP = 10e-12
SMALL_STEP = 65e6
# The standby case holds standby from 4.5 us to STANDBY_EXIT, 20 us, over four times the
# longest counter of the logic (1024 cycles), with the filter's leak scaled so that it
# loses the charge of STANDBY_TIME
STANDBY_EXIT = 24.5e-6
STANDBY_HOLD = STANDBY_EXIT - 4.5e-6
STANDBY_TIME = 100e-6
# Time from a CTRL write in a script to the control lines that it moves: the host waits
# for a ref edge and a bus cycle, and the register and the sequencer take one edge each
STANDBY_LATENCY = 20e-9
# Two trace lines closer than this lie on one ref edge
SAME_EDGE = 0.5e-9


@dataclass
class Run:
    name: str
    script: str
    n: int
    stop: float
    values: dict = field(default_factory=dict)
    options: dict = field(default_factory=dict)
    measures: dict = field(default_factory=dict)
    checks: object = None
    edge_step: float = None
    params: object = None


def nearest_bands(params, target, scale=1.0):
    """Bands within one count of 256 of the best one at zero control."""
    errors = [abs(scale * params.frequency(k, 0.0) - target) for k in range(len(params.bands))]
    best = min(errors)
    return {k for k, e in enumerate(errors) if e - best <= target / 256}


def centre_band(params, target):
    """The band nearest the target at zero control, and its frequency there."""
    band = min(range(len(params.bands)), key=lambda k: abs(params.frequency(k, 0.0) - target))
    return band, params.frequency(band, 0.0)


def first(traces, after=0.0, **wanted):
    """First trace line at or after a time whose fields match."""
    for line in traces:
        if line["time"] >= after and all(line[k] == v for k, v in wanted.items()):
            return line
    return None


def settled(phases, start, end, limit=PHASE_LIMIT):
    """Time after start from which every phase error up to end stays within limit, or None."""
    inside = [(t, e) for t, e in phases if start <= t <= end]
    if len(inside) < 10:
        return None
    last_bad = start
    for t, e in inside:
        if abs(e) > limit:
            last_bad = t
    return None if last_bad >= inside[-1][0] else last_bad - start


def small_steps(params, offset, step=SMALL_STEP):
    """The band 16 row scaled so that band k sits at 4.0 GHz + (k - 16) * step + offset at zero control."""
    table = copy.deepcopy(params)
    row, middle = params.row(16), params.frequency(16, 0.0)
    table.bands = [[f * (16 * F_REF + (k - 16) * step + offset) / middle for f in row]
                   for k in range(len(params.bands))]
    return table


def searched_band(traces, after=0.0):
    line = first(traces, after, pump="1")
    return None if line is None else line["band"]


# Checks made from the traces, phase lines and measures of each run

def check_cold(case, target):
    def checks(params, log, figures):
        traces, phases = logic.traces(log), logic.phases(log)
        band = searched_band(traces)
        allowed = nearest_bands(params, target)
        start = first(traces, pump="1")
        when = settled(phases, 7.0e-6, 8.5e-6)
        vd = figures.get("vd_locked")
        found = [
            (f"{case}.band", band in allowed, f"band {band}, nearest {sorted(allowed)}"),
            (f"{case}.handover", start is not None and start["fast"] == "0" and start["preset"] == "0"
             and start["pfd_rst"] == "0", "band_fast, preset and pfd_rst fall as the pump starts"),
            (f"{case}.settled", when is not None, f"phase error within 25 ps from {when} s after 7 us"),
            (f"{case}.control_in_window", vd is not None and abs(vd) <= WINDOW, f"vd {vd} V"),
        ]
        return found
    return checks


def check_n16(params, log, figures):
    found = check_cold("cold_start_n16", 16 * F_REF)(params, log, figures)
    traces = logic.traces(log)
    vd = figures.get("vd_hot")
    drop = first(traces, 18.5e-6, locked="0")
    back = first(traces, 18.5e-6, locked="1")
    searched = first([line for line in traces if line["time"] < 23.8e-6], 18.5e-6, fast="1")
    found += [
        ("temperature_drift.control_in_window", vd is not None and abs(vd) <= WINDOW,
         f"vd {vd} V after the drift"),
        ("ref_stop.locked_low_in_gap", drop is not None and drop["time"] < 18.7e-6
         and (back is None or back["time"] > 20.5e-6),
         f"locked fell at {drop and drop['time']} s, rose at {back and back['time']} s"),
        ("ref_stop.band_kept", searched is None, f"band_fast rose at {searched and searched['time']} s"),
    ]
    return found


def check_ff(params, log, figures):
    traces = logic.traces(log)
    found = check_cold("cold_start_ff", 16 * F_REF)(params, log, figures)
    late = first(traces, 7.0e-6, fast="1")
    return found + [
        ("cold_start_ff.no_new_search", late is None, f"band_fast rose at {late and late['time']} s"),
    ]


def check_steps(tag):
    def checks(params, log, figures):
        band = searched_band(logic.traces(log))
        allowed = nearest_bands(params, 16 * F_REF)
        return [(f"small_steps.{tag}_nearest", band in allowed, f"band {band}, nearest {sorted(allowed)}")]
    return checks


def check_impossible(params, log, figures):
    traces = logic.traces(log)
    pumped = first(traces, pump="1")
    late = [line for line in traces if line["time"] > 6.0e-6]
    return [
        ("cal_impossible.pump_never_enabled", pumped is None, "no trace line with the pump on"),
        ("cal_impossible.band_still", not late, f"{len(late)} control changes after 6.0 us"),
    ]


def check_direction(tag, centre, upward):
    def checks(params, log, figures):
        band = searched_band(logic.traces(log))
        moved = band is not None and (band > centre if upward else band < centre)
        return [(f"fb_direction.{tag}_band_{'up' if upward else 'down'}", moved,
                 f"band {band} against {centre}")]
    return checks


def check_gap(tag, scale, target):
    def checks(params, log, figures):
        band = searched_band(logic.traces(log))
        allowed = nearest_bands(params, target, scale)
        if band is None:
            return [(f"band_gap.{tag}_nearest", False, "no band chosen"),
                    (f"band_gap.{tag}_window", False, "no band chosen")]
        control = (target - scale * params.frequency(band, 0.0)) / KVCO_LOW
        return [
            (f"band_gap.{tag}_nearest", band in allowed, f"band {band}, nearest {sorted(allowed)}"),
            (f"band_gap.{tag}_window", abs(control) <= WINDOW,
             f"control {control:.3f} V at 0.5 GHz/V"),
        ]
    return checks


def script_text(name, values):
    """A case script with its {KEY} fields filled in."""
    text = (CASES / name).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    return text


def check_standby_wake(script):
    """Checks that the ring, pump and PFD stay stopped through every standby pulse of the script."""
    def check(params, log, figures):
        return [(f"standby_wake.pulse{k + 1}_stopped", ok, note)
                for k, (ok, note) in enumerate(stopped_in_standby(logic.traces(log), script))]
    return check


def stopped_in_standby(traces, script):
    """(stopped, note) of each standby pulse of a script, from STANDBY_LATENCY after its write until its clear."""
    found = []
    for set_at, clear_at in logic.standby_pulses(script):
        start = set_at + STANDBY_LATENCY
        if clear_at <= start:
            raise logic.LogicError(f"the standby pulse at {set_at * 1e6:.3f} us is shorter than the logic's latency")
        lines = [line for line in traces if line["time"] < start][-1:]
        lines += [line for line in traces if start <= line["time"] <= clear_at]
        moving = [line["time"] for line in lines
                  if line["osc"] != "0" or line["pump"] != "0" or line["pfd_rst"] != "1"]
        note = (f"{set_at * 1e6:.3f} to {clear_at * 1e6:.3f} us: "
                + ("stopped" if not moving else f"running at {moving[0] * 1e6:.4f} us"))
        found.append((bool(lines) and not moving, note))
    return found


def check_locked_edge(script):
    """Checks that locked falls on the edge where the pump stops, at each stop event of the script,
    and never reads 1 without the pump."""
    def check(params, log, figures):
        traces = logic.traces(log)
        found = [(f"locked_edge.event{k + 1}",) + falls_together(traces, at)
                 for k, at in enumerate(logic.stop_events(script))]
        stray = [line["time"] for line in settled_lines(traces) if line["locked"] == "1" and line["pump"] != "1"]
        found.append(("locked_edge.never_without_pump", not stray,
                      "none" if not stray else f"locked with the pump off at {stray[0] * 1e6:.4f} us"))
        return found
    return check


def settled_lines(traces):
    """The last trace line at each instant: the state once every line that changes there has moved."""
    return [line for k, line in enumerate(traces) if k + 1 == len(traces) or traces[k + 1]["time"] != line["time"]]


def falls_together(traces, at):
    """(same edge, note): locked was 1 before a stop event at `at` and falls at the trace line where the pump stops."""
    before = [line for line in traces if line["time"] < at][-1:]
    if not before or before[0]["locked"] != "1" or before[0]["pump"] != "1":
        return False, f"not locked with the pump on before {at * 1e6:.3f} us"
    pump = next((line["time"] for line in traces if line["time"] >= at and line["pump"] == "0"), None)
    locked = next((line["time"] for line in traces if line["time"] >= at and line["locked"] == "0"), None)
    if pump is None or locked is None:
        return False, f"pump stop {pump}, locked fall {locked} after {at * 1e6:.3f} us"
    return abs(locked - pump) < SAME_EDGE, f"pump stops at {pump * 1e6:.4f} us, locked falls at {locked * 1e6:.4f} us"


def check_standby(params, log, figures):
    traces, phases = logic.traces(log), logic.phases(log)
    inside = [line for line in traces if 4.6e-6 <= line["time"] <= STANDBY_EXIT]
    entry = [line for line in traces if line["time"] <= 4.6e-6][-1:]
    stopped = bool(entry) and all(line["osc"] == "0" and line["pump"] == "0" and line["pfd_rst"] == "1"
                                  and line["div_rst"] == "1" and line["band"] == entry[0]["band"]
                                  for line in inside + entry)
    ring = first(traces, STANDBY_EXIT, osc="1")
    release = first(traces, STANDBY_EXIT, pfd_rst="0")
    ordered = (ring is not None and release is not None and ring["pfd_rst"] == "1"
               and ring["div_rst"] == "1" and release["time"] > ring["time"]
               and release["div_rst"] == "0" and release["pump"] == "1")
    when = settled(phases, STANDBY_EXIT, STANDBY_EXIT + 2.5e-6)
    vd_in, vd_out = figures.get("vd_entry"), figures.get("vd_exit")
    kept = vd_in is not None and vd_out is not None and abs(vd_out - vd_in) < 0.03
    ratio = [line["ndiv"] for line in traces if STANDBY_EXIT + 4e-6 <= line["time"] <= STANDBY_EXIT + 6.1e-6]
    applied = first(traces, STANDBY_EXIT + 6.1e-6, ndiv=15)
    band = searched_band(traces, STANDBY_EXIT + 6.1e-6)
    allowed = nearest_bands(params, 15 * F_REF)
    return [
        ("standby.ring_and_pump_stopped", stopped, f"{len(inside)} control changes in standby"),
        ("standby.exit_order", ordered, "ring first, then pfd_rst, div_rst and the pump on one edge"),
        ("standby.charge_kept", kept, f"vd {vd_in} V at entry, {vd_out} V at exit"),
        ("standby.relock_time", when is not None and when <= RELOCK_TIME,
         f"phase error within 25 ps {when} s after exit"),
        ("ndiv_in_standby.applied_on_exit", applied is not None and all(r == 16 for r in ratio),
         f"ratio {ratio} in standby, 15 at {applied and applied['time']} s"),
        ("ndiv_in_standby.band", band in allowed, f"band {band}, nearest {sorted(allowed)}"),
    ]


def runs(params):
    """Every run of the bench, built from the case inputs and the measured bands."""
    drift = json.loads((CASES / "drift.json").read_text())
    hot = drift["hot_ghz"] / drift["cold_ghz"]
    target = 16 * F_REF
    centre, f_centre = centre_band(params, target)
    listed = [
        Run("cold_n16", "cold_n16.txt", 16, 24.6e-6,
            options=dict(f_scale=[(0, 1), (13.5e-6, 1), (17.5e-6, hot)],
                         ref_gaps=[(18.5e-6, 19.5e-6)]),
            measures={"vd_locked": 8.4e-6, "vd_hot": 18.0e-6}, checks=check_n16),
        Run("cold_n10", "cold_n10.txt", 10, 8.6e-6, measures={"vd_locked": 8.4e-6},
            checks=check_cold("cold_start_n10", 10 * F_REF)),
        Run("cal_impossible", "cal_impossible.txt", 16, 6.8e-6, options=dict(f_scale=[(0, 0.7)]),
            checks=check_impossible, edge_step=SEARCH_EDGE_STEP),
        Run("stuck_low", "stuck_low.txt", 16, 7.2e-6, values={"band": centre},
            options=dict(f_scale=[(0, 1), (5e-6, 1), (5.001e-6, STUCK_LOW * target / f_centre)],
                         kvco_scale=[(0, 1), (5e-6, 1), (5.001e-6, 0)])),
        Run("fb_stop", "fb_stop.txt", 16, 13.6e-6, values={"band": centre},
            options=dict(fb_gaps=[(4.5e-6, 9.5e-6), (12.4e-6, 13.6e-6)])),
        Run("standby", "standby.txt", 16, STANDBY_EXIT + 14.5e-6, values={"band": centre},
            measures={"vd_entry": 4.45e-6, "vd_exit": STANDBY_EXIT - 0.05e-6}, checks=check_standby,
            params=model.held_standby(params, STANDBY_TIME, STANDBY_HOLD)),
        Run("standby_wake", "standby_wake.txt", 16, 10.1e-6, values={"band": centre},
            checks=check_standby_wake(script_text("standby_wake.txt", {"band": centre}))),
        Run("locked_edge", "locked_edge.txt", 16, 14.8e-6, values={"band": centre},
            checks=check_locked_edge(script_text("locked_edge.txt", {"band": centre}))),
    ]

    # cold start with the ff parameters, where fb edges fall on ref edges in lock
    listed.append(Run("cold_ff", "cold_ff.txt", 16, 10.2e-6, measures={"vd_locked": 8.4e-6}, checks=check_ff,
                      params=model.Params.from_json(PARAMS_FF)))

    # bands 65 MHz apart, with 4.0 GHz moved across one step
    for offset in (10, 30, 50):
        tag = f"at{offset}mhz"
        listed.append(Run(f"steps_{offset}", "search.txt", 16, 6.0e-6, values={"case": "small_steps", "tag": tag},
                          checks=check_steps(tag), edge_step=SEARCH_EDGE_STEP,
                          params=small_steps(params, offset * 1e6)))

    # fb at 243.75 and 256.25 MHz on the band nearest 4.0 GHz
    for tag, fraction, upward in (("low", 0.975, True), ("high", 1.025, False)):
        scale = fraction * target / f_centre
        listed.append(Run(f"fb_{tag}", "search.txt", 16, 6.0e-6, values={"case": "fb_direction", "tag": tag},
                          options=dict(f_scale=[(0, scale)]), checks=check_direction(tag, centre, upward),
                          edge_step=SEARCH_EDGE_STEP))

    # target inside the gap above the highest band at or below it, in 10 MHz steps
    centres = [params.frequency(k, 0.0) for k in range(len(params.bands))]
    below = max(k for k, f in enumerate(centres) if f <= target)
    low, high = centres[below], centres[min(below + 1, len(centres) - 1)]
    for k in range(1, max(2, int((high - low) // GAP_STEP) + 1)):
        position = low + k * GAP_STEP
        if position >= high and k > 1:
            break
        scale = target / position
        tag = f"at{round((position - low) / 1e6)}mhz"
        listed.append(Run(f"gap_{k}", "search.txt", 16, 6.0e-6, values={"case": "band_gap", "tag": tag},
                          options=dict(f_scale=[(0, scale)]), checks=check_gap(tag, scale, target),
                          edge_step=SEARCH_EDGE_STEP))
    return listed


def deck_text(params, run, block):
    body = model.deck(params, run.n, run.stop, logic=block, vcp0=0.0, vcn0=0.0, **run.options)
    if run.edge_step:
        # Resolve fb edges coarser where the pump stays off and only whole counts matter
        body, found = re.subn(r"^(\.model oscillator vco_band .*)$", rf"\1 fine_step={run.edge_step:.3e}", body,
                              flags=re.M)
        if found != 1:
            raise model.ModelError("no oscillator model line to set the edge step on")
    measures = "".join(f"meas tran {name} find vd at={at:.6e}\n" for name, at in run.measures.items())
    return (f"* logic case {run.name}\n{body}\n.control\nset num_threads=1\nsave v(vcp) v(vcn)\nrun\n"
            f"let vd = v(vcp) - v(vcn)\n{measures}let reached_ns = time[length(time)-1]*1e9\n"
            f"print reached_ns\n.endc\n.end\n")


def simulate(params, run, vvp, workdir):
    """Run one case deck; return (expected check names, results, log)."""
    params = run.params or params
    folder = workdir / run.name
    folder.mkdir(parents=True, exist_ok=True)
    text = script_text(run.script, run.values)
    script = folder / f"{run.name}.txt"
    script.write_text(text)
    expected = logic.checks(text)
    block = logic.cosim_block(vvp, script, vdd=params.vdd)
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(params, run, block))
    started = time.time()
    log_path = folder / f"{run.name}.log"
    with open(log_path, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        # Reap the run with its own resource use, so each case's CPU can be printed
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    result = process
    figures = sim.parse(log)
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exited {result.returncode}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or ("failed" in low and "meas" in low) or "host error" in low:
            problems.append(line.strip())
    reached = figures.get("reached_ns")
    if reached is None or reached < 0.999 * run.stop * 1e9:
        problems.append(f"transient stopped at {reached} ns of {run.stop * 1e9:.0f} ns")
    missing = [name for name in run.measures if name not in figures]
    if missing:
        problems.append(f"no measure {missing}")
    print(f"run {run.name}: {time.time() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.1f} s of CPU",
          flush=True)
    if problems:
        return expected, None, f"{run.name}: " + "; ".join(problems[:3])
    found = [(name, ok, "") for name, ok in logic.results(log)]
    if run.checks is not None:
        extra = run.checks(params, log, figures)
        expected += [name for name, _, _ in extra]
        found += extra
    return expected, found, ""


def reset_cases(workdir):
    """Unknown outputs after reset from the x state and from seeded random states."""
    folder = workdir / "reset"
    netlist = logic.reset_netlist(folder)
    total = 0
    for seed in (None,) + RESET_SEEDS:
        unknown = logic.reset_test(folder, seed, netlist)
        print(f"reset from {'x' if seed is None else f'seed {seed}'}: {unknown} unknown output bits", flush=True)
        total += unknown
    return total


def watchdog_case(workdir):
    """Failed checks of the reference watchdog against locked, free-running and stopping clocks."""
    found, _ = logic.watchdog_test(workdir / "watchdog", CASES / "watchdog_tb.sv")
    seen = dict(found)
    failures = 0
    for name in WATCHDOG_CHECKS:
        full = f"ref_watchdog.{name}"
        ok = seen.get(full)
        print(f"check {full} {'pass' if ok else 'fail'}{'' if full in seen else ' (never reported)'}", flush=True)
        failures += not ok
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--params", default=str(PARAMS), help="parameter file of the model")
    parser.add_argument("--jobs", type=int, help="runs at once (default: the cores given)")
    parser.add_argument("--only", nargs="*", help="run only these runs")
    args = parser.parse_args()

    try:
        workdir = sim.run_folder(args.workdir)
    except sim.SimError as error:
        sys.exit(str(error))
    jobs = args.jobs or len(os.sched_getaffinity(0))

    params = model.Params.from_json(Path(args.params))
    print(f"logic: parameters from {args.params} ({params.corner}), {jobs} runs at once", flush=True)
    vvp = logic.build(workdir)
    unknowns = reset_cases(workdir)
    watchdog_failures = watchdog_case(workdir)

    selected = [run for run in runs(params) if not args.only or run.name in args.only]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(lambda run: simulate(params, run, vvp, workdir), selected))

    failures = watchdog_failures
    cases = {"reset", "ref_watchdog"}
    for run, (expected, found, problem) in zip(selected, outcomes):
        cases.update(name.split(".")[0] for name in expected)
        if found is None:
            print(f"run {run.name} failed: {problem}")
            for name in expected:
                print(f"check {name} fail (the run failed)")
            failures += len(expected)
            continue
        seen = {}
        for name, ok, detail in found:
            seen[name] = seen.get(name, True) and ok
            print(f"check {name} {'pass' if ok else 'fail'}{f' ({detail})' if detail else ''}")
        for name in expected:
            if name not in seen:
                print(f"check {name} fail (never reported)")
                failures += 1
        failures += sum(1 for ok in seen.values() if not ok)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    main()
