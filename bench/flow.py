#!/usr/bin/env python3
"""OpenROAD flow of the control logic on asap7"""

import argparse
import os
import resource
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import flow, sim

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "leyrelock_logic"
CORNERS = ("slow", "fast")


def log(message):
    print(f"flow: {message}", flush=True)


def run_flow(folder, jobs, timeout):
    """Run the flow script into folder, printing each stage as it starts."""
    environment = dict(os.environ, NUM_CORES=str(jobs))
    started = time.time()
    with open(folder / "flow.log", "w") as out:
        process = subprocess.Popen(["bash", str(SCRIPT), str(folder / "run")], cwd=ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)

        # Stop the whole process group once the time is up, even if it prints nothing
        expired = threading.Event()

        def stop():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        def end(number, frame):
            os.killpg(process.pid, signal.SIGKILL)
            sys.exit(f"flow: stopped by signal {number}")

        # Take the flow down with the bench, since it runs in a session of its own
        signal.signal(signal.SIGTERM, end)
        signal.signal(signal.SIGINT, end)
        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            for line in process.stdout:
                out.write(line)
                name = flow.stage(line)
                if name:
                    log(f"stage {name} at {time.time() - started:.0f} s")
            process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise flow.FlowError(f"the flow ran past {timeout:.0f} s")
    if process.returncode != 0:
        raise flow.FlowError(f"the flow script exited {process.returncode}, see {folder / 'flow.log'}")
    log(f"flow done in {time.time() - started:.0f} s")


def figures(run):
    """Every figure of the bench from the flow's own reports."""
    reports = run / "reports" / "asap7" / DESIGN / "base"
    logs = run / "logs" / "asap7" / DESIGN / "base"

    # routing and antenna markers
    route_log = flow.read(logs / "5_2_route.log")
    markers = flow.drc_markers(flow.read(reports / "5_route_drc.rpt"), route_log)
    antennas = flow.antenna_nets(route_log)
    log(f"detailed route: {markers} DRC markers, {antennas} nets over the antenna ratio")

    # slack at each corner
    corners = []
    for corner in CORNERS:
        found = flow.slack(flow.read(reports / f"7_sta_{corner}.rpt"))
        if found["corner"] != corner:
            raise flow.FlowError(f"the {corner} report is of corner {found['corner']}")
        log(f"{corner}: setup slack {found['setup_ns']:.4f} ns, hold slack {found['hold_ns']:.4f} ns")
        corners.append(found)
    worst = flow.worst(corners)

    # cells and area
    final_log = flow.read(logs / "6_report.log")
    table = flow.cell_usage(final_log)
    area, utilisation = flow.design_area(final_log)
    if "Fill cell" not in table or "Sequential cell" not in table:
        raise flow.FlowError("the cell type table lacks fill or sequential cells")
    cells = table["Total"][0] - table["Fill cell"][0]

    values = {
        "violations": markers + antennas,
        "drc_markers": markers,
        "antenna_nets": antennas,
        "setup_slack_ns": f"{worst['setup_ns']:.4f}",
        "hold_slack_ns": f"{worst['hold_ns']:.4f}",
    }
    for found in corners:
        values[f"setup_slack_{found['corner']}_ns"] = f"{found['setup_ns']:.4f}"
        values[f"hold_slack_{found['corner']}_ns"] = f"{found['hold_ns']:.4f}"
    values.update({
        "cells": cells,
        "flops": table["Sequential cell"][0],
        "area_um2": f"{area:.1f}",
        "utilisation_pct": f"{utilisation:.0f}",
    })
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, help="cores for the flow (default: two, or fewer if fewer are given)")
    parser.add_argument("--timeout", type=float, default=1500, help="longest flow run in seconds")
    args = parser.parse_args()

    try:
        workdir = sim.run_folder(args.workdir)
    except sim.SimError as error:
        sys.exit(str(error))
    # Route on two threads at most, since the detailed router spends far more CPU on eight
    # (about 600 s against 370 s) for the same result
    jobs = args.jobs or min(2, len(os.sched_getaffinity(0)))
    log(f"flow of {DESIGN} in {workdir}, {jobs} cores")

    run_flow(workdir, jobs, args.timeout)
    values = figures(workdir / "run")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except flow.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
