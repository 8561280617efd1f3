#!/usr/bin/env python3
"""Ring range over seeds"""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import decks, measure, seeds, sim

SEEDS = range(1, 21)
ICP_CODE = 16
# band, differential control, whether the range is lost low, and a first guess of the frequency
ENDS = {"top": (31, 0.3, True, 4.5e9), "bottom": (0, -0.3, False, 2.2e9)}
# The first period after the split runs about 1.5% slow and the third within 0.03%
START_PERIODS = 3
CYCLES = 2
STEPS_PER_CYCLE = 50
ATTEMPTS = 3
# Seeds run as transients, those with the most extreme ring current at the operating point.
# Seeds 101 to 120, each run as a transient, left a line fitted to their frequency against
# current by up to 2.0% at ss and 4.3% at ff (development runs at commit d95f96f, schematic,
# both temperature ends). At each of the four conditions the most extreme frequency still
# came from one of the four most extreme currents. The mean and three-sigma end map every
# seed's current through a line fitted to the transients, so they leave that residual out.
TRANSIENT_SEEDS = 4
# slowest seed, as a share of the seed-free frequency
SLOWEST = 0.85
CELLS = {"xdac": "band_dac", "xv2i": "v2i", "xcell1": "delay_cell", "xcell2": "delay_cell",
         "xcell3": "delay_cell", "xcell4": "delay_cell"}


def log(text):
    print(f"ring_seeds: {text}", flush=True)


def copy_names(seeded):
    """Cell name of the bias and of each oscillator instance, seeded copies or the cells themselves."""
    if not seeded:
        return "bias", dict(CELLS)
    return "bias_seeded", {instance: f"{cell}_{instance}" for instance, cell in CELLS.items()}


def seeded_netlist(corner, seed, path):
    """Copies of the bias and of each oscillator instance, each device with its own drawn offset."""
    text = "\n".join(Path(f).read_text() for f in corner.cells)
    bias, names = copy_names(True)
    copies = [("bias", bias)] + [(CELLS[instance], name) for instance, name in names.items()]
    path.write_text(seeds.seeded_copies(text, copies, seed))


def oscillator_body(names):
    """The oscillator's own lines at the top level, its cells renamed and the ring on vdd_ring.

    The ring's four cells take their supply from vdd_ring, a second bench supply at vdd, so
    that its current reads the tails alone.
    """
    body = seeds.subcircuits((sim.SPICE / "vco.sp").read_text()).get("vco")
    if body is None:
        raise sim.SimError("spice/vco.sp holds no vco")
    ports = body[0].split()[2:]
    if ports[-2:] != ["vdd_osc", "vss"]:
        raise sim.SimError(f"vco ports end in {ports[-2:]}, not vdd_osc and vss")
    lines = []
    for line in body[1:-1]:
        words = line.partition("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        words = ["0" if word == "vss" else word for word in words]
        name = words[0].lower()
        if name.startswith("x"):
            if name not in names:
                raise sim.SimError(f"vco instance {words[0]} has no cell to place")
            if CELLS[name] == "delay_cell":
                words = ["vdd_ring" if word == "vdd_osc" else word for word in words]
            words[-1] = names[name]
        lines.append(" ".join(words))
    placed = {line.split()[0].lower() for line in lines if line.lower().startswith("x")}
    if placed != set(names):
        raise sim.SimError(f"vco places {sorted(placed)}, not {sorted(names)}")
    return "\n".join(lines)


def deck(band, control, seeded, include=""):
    codes = {**decks.bits("icp", ICP_CODE), **decks.bits("band", band), "bias_en": 1, "osc_en": 1,
             "band_fast": 0}
    bias, names = copy_names(seeded)
    oscillator = decks.OSCILLATOR.split("\n", 1)[1]
    bias_lines = decks.BIAS.replace(" bias\n", f" {bias}\n", 1)
    return f"""
{include}
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
vdd_ring vdd_ring 0 {{vdd}}
{decks.code_sources(codes)}
{bias_lines}
vcp vcp 0 {{vdd/2+{control / 2}}}
vcn vcn 0 {{vdd/2-{control / 2}}}
{oscillator_body(names)}
{oscillator}
"""


def ring_current(corner, name, band, control, seeded=False, include="", start=None):
    """Current of the four tails at the operating point in A, solved from start where given."""
    body = deck(band, control, seeded, include) + ("\n" + sim.nodesets(start) if start else "")
    figures = sim.run(corner, name, body, "op\nlet ring_current = -i(vdd_ring)\nprint ring_current")
    if "ring_current" not in figures:
        raise sim.SimError(f"{name}: no ring current printed")
    return figures["ring_current"]


def ring_run(corner, name, band, control, expected, seeded=False, include=""):
    """Ring frequency in Hz and the tails' mean current in A over CYCLES periods after START_PERIODS.

    The ring starts from a split, and the run is sized from an expected frequency. It is
    rerun twice as long if the ring runs slower than that allows, and with half the step
    if ngspice gives up, as it can on a seeded die in the first edges after the split.
    """
    start = START_PERIODS / expected
    stop = start + (CYCLES + 1.5) / (SLOWEST * expected)
    step = 1 / (STEPS_PER_CYCLE * expected)
    data = corner.workdir / f"{name}.dat"
    body = deck(band, control, seeded, include) + "\n.ic v(ckp)=0.3 v(ckn)=0\n.option method=trap\n"
    for attempt in range(ATTEMPTS):
        commands = (f"save v(ckp) v(ckn) i(vdd_ring)\ntran {step:.3e} {stop:.4e} 0 {step:.3e}\n"
                    f"wrdata {data} v(ckp)-v(ckn) i(vdd_ring)")
        try:
            sim.run(corner, name, body, commands, stop=stop)
        except sim.SimError as error:
            if attempt + 1 == ATTEMPTS:
                raise
            log(f"{error}; rerun with half the step")
            step /= 2
            continue
        t, v, current = sim.wrdata(data, 2)
        try:
            return cycle_figures(t, v, current, start)
        except measure.MeasureError as error:
            if attempt + 1 == ATTEMPTS:
                raise
            log(f"{name}: {error}; rerun twice as long")
            stop = 2 * stop
    raise sim.SimError(f"{name}: no run in {ATTEMPTS} attempts")


def cycle_figures(t, v, current, start, cycles=CYCLES):
    """Frequency over the first cycles rising zero crossings after start, and the mean supply current over them."""
    rising = measure.edges(t, v, 0.0)
    inside = rising[rising >= start]
    if inside.size < cycles + 1:
        raise measure.MeasureError(f"{inside.size} rising edges after {start * 1e9:.2f} ns, "
                                   f"fewer than the {cycles + 1} needed")
    first, last = inside[0], inside[cycles]
    return measure.frequency(inside[:cycles + 1]), measure.mean_power(t, [(1.0, current)], first, last)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--end", choices=sorted(ENDS), required=True)
    parser.add_argument("--dev", help="development corner, for example ss@-40")
    parser.add_argument("--workdir")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds to run")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    band, control, lowest, guess = ENDS[args.end]
    start = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C: band {band} at {control:+.1f} V")

    # Read the seed-free ring
    start_voltages = sim.operating_point(corner, "free_start", deck(band, control, False))
    free_current = ring_current(corner, "free_op", band, control)
    free_frequency = ring_run(corner, "free_run", band, control, guess)[0]
    log(f"seed-free ring current {free_current * 1e6:.2f} uA, {free_frequency / 1e9:.4f} GHz "
        f"({time.time() - start:.0f} s)")

    # Read each seed's ring current at the operating point
    currents = {}
    for seed in list(SEEDS)[:args.seeds]:
        path = corner.workdir / f"seed{seed}.sp"
        seeded_netlist(corner, seed, path)
        currents[seed] = ring_current(corner, f"seed{seed}_op", band, control, True, f".include {path}",
                                      start_voltages)
        log(f"seed {seed}: ring current {currents[seed] / free_current:.4f} of seed-free "
            f"({time.time() - start:.0f} s)")
    sigma, low, high = seeds.spread(list(currents.values()), free_current)

    # Run the seeds with the most extreme current
    ranked = seeds.extremes(currents, len(currents), lowest)
    count = min(TRANSIENT_SEEDS, len(ranked))
    frequencies = {}
    for seed in ranked[:count]:
        frequencies[seed] = ring_run(corner, f"seed{seed}_run", band, control, free_frequency, True,
                                     f".include {corner.workdir / f'seed{seed}.sp'}")[0]
        log(f"seed {seed}: {frequencies[seed] / 1e9:.4f} GHz, {frequencies[seed] / free_frequency:.4f} of "
            f"seed-free ({time.time() - start:.0f} s)")
    worst = seeds.extremes(frequencies, 1, lowest)[0]

    # Map every seed's current through the transients' line
    runs = [(currents[seed], frequencies[seed]) for seed in frequencies] + [(free_current, free_frequency)]
    mean, end, slope = seeds.range_estimate(currents.values(), runs, lowest)

    print(f"free_ghz = {free_frequency / 1e9:.4f}")
    print(f"free_current_ua = {free_current * 1e6:.3f}")
    print(f"current_sigma_pct = {sigma:.3f}")
    print(f"current_low_share = {low:.4f}")
    print(f"current_high_share = {high:.4f}")
    if count < len(ranked):
        gap = abs(currents[ranked[count]] - currents[ranked[count - 1]]) / free_current
        print(f"next_seed_gap_pct = {100 * gap:.3f}")
    print(f"{args.end}_worst_ghz = {frequencies[worst] / 1e9:.4f}")
    print(f"{args.end}_worst_seed = {worst}")
    print(f"mean_ghz = {mean / 1e9:.4f}")
    print(f"three_sigma_ghz = {end / 1e9:.4f}")
    print(f"slope_ghz_ma = {slope / 1e12:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    log(f"done in {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError) as error:
        print(f"ring_seeds: {error}", file=sys.stderr)
        sys.exit(1)
