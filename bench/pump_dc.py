#!/usr/bin/env python3
"""Seed-free pump sweep and in-lock gain"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pump
from leyrelock import measure, sim


def log(message):
    print(f"pump_dc: {message}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", help="development corner, for example tt or ss@-40")
    parser.add_argument("--workdir", help="run folder of a development corner")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir) if args.dev else sim.Corner()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")

    # sweep both pump codes
    worst, table = pump.systematic_mismatch(corner)
    for code, values in table.items():
        levels = " ".join(f"{vd:+.1f}" for vd in pump.CONTROL)
        log(f"icp {code}: mismatch at {levels} V: " + " ".join(f"{x:.3f}" for x in values) + " %")
    print(f"sys_mismatch_pct = {worst:.4f}", flush=True)

    # read the in-lock gain at both codes across the window
    gains = pump.in_lock_gains(corner)
    for point in gains:
        log(f"icp {point.code} at {point.control:+.1f} V: DC current {point.current * 1e6:.3f} uA, "
            f"in-lock gain {point.gain:.4f}")
    print(f"in_lock_gain = {measure.worst([p.gain for p in gains], largest=False):.4f}", flush=True)
    print(f"cpu_s = {pump.cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"pump_dc: {error}", file=sys.stderr)
        sys.exit(1)
