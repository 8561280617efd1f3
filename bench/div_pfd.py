#!/usr/bin/env python3
"""Divider and PFD bench"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from leyrelock import sim

SWEEP_GHZ = [4, 5, 6, 7, 8]
REQUIRED_GHZ = 5
RATIOS = range(10, 17)
PERIODS = 4
EDGE = 12e-12
STEPS_PER_CYCLE = 50
RELEASE_CYCLE = 3

PFD_PERIOD = 2e-9
PFD_REF_HIGH = 1e-9
PFD_FB_HIGH = 0.5e-9
PFD_HOLD = 1e-9
PFD_OFFSETS_PS = [0, 0, -20, -5, 0, 5, 20]
PFD_TRACK_PS = 3
PFD_STEP = 2e-12

ATTEMPTS = [("trap", 1.0), ("trap", 0.8), ("trap", 1.25), ("gear", 1.0)]

LOAD = """
nload_{0}_n vmid {0} vmid 0 nmos_lvt l=20n nfin=4
nload_{0}_p vmid {0} vmid vdd pmos_lvt l=20n nfin=4
cwire_{0} {0} 0 {{1f*wire}}"""


def log(message):
    print(f"div_pfd: {message}", flush=True)


def run(corner, name, body, control, stop, step):
    """Run a transient, retrying with another step limit if ngspice gives up.

    The dynamic nodes of the TSPC cells have almost no DC path at -40 C, so
    the operating point gets more iterations and a 1 GOhm shunt on every node,
    which leaks less than 1 nA.
    """
    for method, scale in ATTEMPTS:
        options = f"option method={method} itl1=500 rshunt=1e9"
        text = control.replace("OPTIONS", options).replace("MAXSTEP", f"{step * scale:.4g}")
        try:
            return sim.run(corner, name, body, text, stop=stop)
        except sim.SimError:
            output = (corner.workdir / f"{name}.log").read_text(errors="replace")
            if "too small" not in output:
                raise
            log(f"{name}: step too small with {method} at {step * scale * 1e12:.2f} ps, retrying")
    raise sim.SimError(f"{name}: step too small at every setting tried")


def driver(name, source, out, nfin=4):
    """CMOS inverter of the bench, so an input sees a real edge and impedance."""
    return (f"nbench_{name}_n {out} {source} 0 0 nmos_lvt l=20n nfin={nfin}\n"
            f"nbench_{name}_p {out} {source} vdd vdd pmos_lvt l=20n nfin={nfin}\n")


def leaf_includes(corner):
    """Own leaves that the corner's cell list does not yet carry."""
    known = set()
    for cell in corner.cells:
        text = Path(cell).read_text(errors="replace")
        known.update(name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))
    lines = []
    for path in sorted(sim.SPICE.glob("tspc_*.sp")) + [sim.SPICE / "pfd.sp"]:
        if path.stem.lower() not in known:
            lines.append(f".include {path}\n")
    return "".join(lines)


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def divider_deck(extra, period, release, ndiv_sources):
    """Divider with its clock driver, reset release, NDIV sources and next-stage load."""
    return f"""{extra}
vsup vdd 0 {{vdd}}
vck ck_src 0 pulse({{vdd}} 0 {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})
{driver("ck", "ck_src", "ck")}cwire_ck ck 0 {{1f*wire}}
vrst div_rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release + EDGE} 0)
vsup_div vdd_div 0 {{vdd}}
{ndiv_sources}xdiv ck ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 div_rst fb vdd_div 0 div
cwire_fb fb 0 {{1f*wire}}
{driver("fb_load", "fb", "fb_next")}cwire_fb_next fb_next 0 {{1f*wire}}"""


def divider_run(corner, extra, ghz, ratio):
    period = 1e-9 / ghz
    release = (RELEASE_CYCLE + 0.75) * period
    stop = (RELEASE_CYCLE + 2 + (PERIODS + 2) * ratio) * period
    name = f"div_{ghz}g_n{ratio}"
    bits = "".join(f"vndiv{k} ndiv{k} 0 {{{(ratio >> k) & 1}*vdd}}\n" for k in range(5))
    body = divider_deck(extra, period, release, bits)
    data = corner.workdir / f"{name}.txt"
    control = f"""OPTIONS
tran 1p {stop} 0 MAXSTEP
wrdata {data} v(ck) v(fb) i(vsup_div)
"""
    run(corner, name, body, control, stop, period / STEPS_PER_CYCLE)
    time, ck, fb, current = sim.wrdata(data, 3)
    result, problem = check_count(time, ck, fb, corner.vdd, period, release, ratio)
    if result:
        result["power"] = corner.vdd * average(time, -current, result["first"], result["last"])
    return result, problem


def ratio_steps(ratios, period):
    """PWL text of each NDIV bit, and the stop time, for a run that steps through the ratios.

    The first ratio is loaded at the release and counted twice, once from reset and once
    from its reload, and each later one is counted once. The divider reloads two edges
    after an fb rise, so each new ratio is set in the middle of the count before the one
    that reloads it.
    """
    ratios = [int(r) for r in ratios]
    if not ratios or any(not 10 <= r <= 16 for r in ratios):
        raise sim.SimError(f"divide ratios {ratios} are not all from 10 to 16")
    sample = RELEASE_CYCLE + 1
    rises = [sample + ratios[0]]
    for ratio in ratios:
        rises.append(rises[-1] + ratio)
    changes = [(0.0, ratios[0])]
    for k in range(1, len(ratios)):
        edge = rises[k - 1] + ratios[k - 1] // 2
        changes.append(((edge + 1) * period, ratios[k]))
    bits = []
    for bit in range(5):
        points = [f"0 {{{(ratios[0] >> bit) & 1}*vdd}}"]
        for (_, old), (t, new) in zip(changes, changes[1:]):
            points += [f"{t:.6e} {{{(old >> bit) & 1}*vdd}}", f"{t + EDGE:.6e} {{{(new >> bit) & 1}*vdd}}"]
        bits.append(" ".join(points))
    stop = (rises[-1] + 2.5) * period
    return bits, stop


def divider_sequence(corner, extra, ghz, ratios):
    """One run that counts each ratio in turn; returns the latency and clock-to-fb delay, and any problem."""
    period = 1e-9 / ghz
    release = (RELEASE_CYCLE + 0.75) * period
    bits, stop = ratio_steps(ratios, period)
    name = f"div_{ghz}g_steps"
    sources = "".join(f"vndiv{k} ndiv{k} 0 pwl({points})\n" for k, points in enumerate(bits))
    body = divider_deck(extra, period, release, sources)
    data = corner.workdir / f"{name}.txt"
    control = f"""OPTIONS
tran 1p {stop} 0 MAXSTEP
wrdata {data} v(ck) v(fb)
"""
    run(corner, name, body, control, stop, period / STEPS_PER_CYCLE)
    time, ck, fb = sim.wrdata(data, 2)
    return check_sequence(time, ck, fb, corner.vdd, period, release, ratios)


def check_sequence(time, ck, fb, vdd, period, release, ratios):
    """Latency, clock-to-fb delay and counts of a run that counts each ratio once, and the reason it is wrong.

    fb must first rise ratios[0] edges after the release and then after each ratio in
    turn, exactly as many times as there are ratios, at least two periods high each time.
    A wrong run still gives the delay of the fb edges that it has, so that the model
    can be built; without any it gives no result.
    """
    ratios = [int(r) for r in ratios]
    if not ratios:
        return None, "no ratios to check"
    ck_rise = crossings(time, ck, vdd / 2, True)
    fb_rise = crossings(time, fb, vdd / 2, True)
    fb_fall = crossings(time, fb, vdd / 2, False)
    cause = np.searchsorted(ck_rise, fb_rise) - 1
    caused = cause >= 0
    if not np.any(caused):
        return None, "no fb edge after a clock edge"
    result = dict(delay=float(np.mean(fb_rise[caused] - ck_rise[cause[caused]])))
    if np.any(fb[time < release + 2 * period] > vdd / 2):
        return result, "fb high while the divider is held in reset"
    if len(fb_rise) != len(ratios) + 1:
        return result, f"{len(fb_rise)} fb edges, {len(ratios) + 1} expected"
    result["latency"] = int(cause[0] - np.searchsorted(ck_rise, release))
    if result["latency"] != ratios[0]:
        return result, f"first fb edge {result['latency']} clock edges after release, not {ratios[0]}"
    result["steps"] = np.diff(cause).tolist()
    if result["steps"] != ratios:
        return result, f"fb after {result['steps']} edges, not {ratios}"
    for rise in fb_rise[:-1]:
        after = fb_fall[fb_fall > rise]
        if len(after) and after[0] - rise < 2 * period:
            return result, f"fb high for {(after[0] - rise) * 1e12:.0f} ps"
    return result, None


def average(time, value, start, end):
    """Time average of a waveform between two instants."""
    inside = (time >= start) & (time <= end)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def check_count(time, ck, fb, vdd, period, release, ratio):
    """Latency, ratio and high time of fb, or the reason it is wrong."""
    ck_rise = crossings(time, ck, vdd / 2, True)
    fb_rise = crossings(time, fb, vdd / 2, True)
    fb_fall = crossings(time, fb, vdd / 2, False)
    if np.any(fb[time < release + 2 * period] > vdd / 2):
        return None, "fb high while the divider is held in reset"
    if len(fb_rise) < PERIODS + 1:
        return None, f"{len(fb_rise)} fb edges"
    sample = np.searchsorted(ck_rise, release)
    cause = np.searchsorted(ck_rise, fb_rise) - 1
    latency = int(cause[0] - sample)
    steps = np.diff(cause)
    if np.any(steps != ratio):
        return None, f"fb every {steps.tolist()} edges"
    for rise in fb_rise[:-1]:
        after = fb_fall[fb_fall > rise]
        if len(after) and after[0] - rise < 2 * period:
            return None, f"fb high for {(after[0] - rise) * 1e12:.0f} ps"
    delay = fb_rise - ck_rise[cause]
    return dict(latency=latency, delay=float(np.mean(delay)), first=fb_rise[0], last=fb_rise[-1]), None


def divider(corner, extra):
    passed = {}
    latency = {}
    delays = []
    power = {}
    failures = 0
    for ghz in SWEEP_GHZ:
        passed[ghz] = True
        for ratio in RATIOS:
            result, problem = divider_run(corner, extra, ghz, ratio)
            if problem:
                passed[ghz] = False
                log(f"{ghz} GHz, N = {ratio}: {problem}")
                if ghz <= REQUIRED_GHZ:
                    failures += 1
                continue
            log(f"{ghz} GHz, N = {ratio}: counts, fb on edge {result['latency']} after release")
            if result["latency"] != ratio:
                log(f"{ghz} GHz, N = {ratio}: first fb edge is not N edges after release")
                passed[ghz] = False
                if ghz <= REQUIRED_GHZ:
                    failures += 1
            latency.setdefault(ratio, result["latency"])
            if ghz == SWEEP_GHZ[0]:
                delays.append(result["delay"])
                power[ratio] = result["power"]
    top = 0
    for ghz in SWEEP_GHZ:
        if not passed[ghz]:
            break
        top = ghz
    print(f"div_ok_max_ghz = {top}")
    if 10 in latency and 16 in latency:
        print(f"div_latency_cycles = {latency[16]}")
        print(f"div_latency_n10_cycles = {latency[10]}")
    else:
        failures += 1
    if delays:
        print(f"div_ck_to_fb_ps = {np.mean(delays) * 1e12:.2f}")
    if 16 in power:
        print(f"div_power_uw = {power[16] * 1e6:.1f}")
    return failures


def pfd_sources():
    """Ref and fb edges: held in reset, then one cycle a phase offset."""
    ref = [(0, 0)]
    fb = [(0, 0)]
    edges = []

    def pulse(points, start, width):
        points += [(start, 0), (start + EDGE, 1), (start + width, 1), (start + width + EDGE, 0)]

    # toggle both inputs while pfd_rst is held
    pulse(ref, 0.2e-9, 0.3e-9)
    pulse(fb, 0.3e-9, 0.3e-9)
    for cycle, offset in enumerate(PFD_OFFSETS_PS):
        start = PFD_HOLD + 0.5e-9 + cycle * PFD_PERIOD
        pulse(ref, start, PFD_REF_HIGH)
        pulse(fb, start + offset * 1e-12, PFD_FB_HIGH)
        edges.append((start, offset))
    stop = PFD_HOLD + (len(PFD_OFFSETS_PS) + 0.25) * PFD_PERIOD

    # invert, since the bench drivers invert again
    def pwl(points):
        return " ".join(f"{t:.4e} {{{1 - level}*vdd}}" for t, level in points)
    return pwl(ref), pwl(fb), edges, stop


def pfd(corner, extra):
    ref_pwl, fb_pwl, edges, stop = pfd_sources()
    body = f"""{extra}
vsup vdd 0 {{vdd}}
vmid vmid 0 {{vdd/2}}
vref ref_src 0 pwl({ref_pwl})
vfb fb_src 0 pwl({fb_pwl})
{driver("ref", "ref_src", "ref")}{driver("fb", "fb_src", "fb")}cwire_ref ref 0 {{1f*wire}}
cwire_fb fb 0 {{1f*wire}}
vhold pfd_rst 0 pwl(0 {{vdd}} {PFD_HOLD} {{vdd}} {PFD_HOLD + EDGE} 0)
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
{"".join(LOAD.format(net) for net in ("up", "upb", "dn", "dnb"))}
"""
    data = corner.workdir / "pfd.txt"
    control = f"""OPTIONS
tran 0.5p {stop} 0 MAXSTEP
wrdata {data} v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
"""
    log("PFD transient")
    run(corner, "pfd", body, control, stop, PFD_STEP)
    time, ref, fb, up, upb, dn, dnb = sim.wrdata(data, 6)
    figures, failures = check_pfd(time, ref, fb, up, upb, dn, dnb, corner.vdd, edges)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return failures


def pulse_in(rise, fall, start, end):
    """The one pulse that rises inside a window, or None."""
    inside = rise[(rise > start) & (rise < end)]
    if len(inside) != 1:
        return None
    after = fall[fall > inside[0]]
    return (inside[0], after[0]) if len(after) else None


def check_pfd(time, ref, fb, up, upb, dn, dnb, vdd, edges):
    """PFD figures in ps, and the number of failed checks."""
    level = vdd / 2
    failures = 0
    figures = {}
    held = time < PFD_HOLD
    if np.max(up[held]) > level or np.max(dn[held]) > level:
        log("up or dn rose while pfd_rst was held")
        failures += 1
    signal = {name: (crossings(time, v, level, True), crossings(time, v, level, False))
              for name, v in (("ref", ref), ("fb", fb), ("up", up), ("upb", upb),
                              ("dn", dn), ("dnb", dnb))}
    overlap = []
    ref_to_up = []
    fb_to_dn = []
    skew = []
    widths = {}
    for start, offset in edges[1:]:
        window = (start - 0.2e-9, start + 0.8e-9)
        pulses = {name: pulse_in(*signal[name], *window) for name in ("ref", "fb", "up", "dn")}
        low = {name: pulse_in(signal[name][1], signal[name][0], *window) for name in ("upb", "dnb")}
        if any(p is None for p in list(pulses.values()) + list(low.values())):
            log(f"offset {offset} ps: missing or extra pulse")
            failures += 1
            continue
        up_pulse, dn_pulse = pulses["up"], pulses["dn"]
        actual = (pulses["fb"][0] - pulses["ref"][0]) * 1e12
        difference = ((up_pulse[1] - up_pulse[0]) - (dn_pulse[1] - dn_pulse[0])) * 1e12
        log(f"offset {offset} ps: measured {actual:.1f} ps, up - dn width {difference:.1f} ps")
        if abs(difference - actual) > PFD_TRACK_PS:
            log(f"offset {offset} ps: width difference does not follow the offset")
            failures += 1
        widths.setdefault(offset, difference)
        ref_to_up.append(up_pulse[0] - pulses["ref"][0])
        fb_to_dn.append(dn_pulse[0] - pulses["fb"][0])
        skew += [abs(up_pulse[0] - low["upb"][0]), abs(up_pulse[1] - low["upb"][1]),
                 abs(dn_pulse[0] - low["dnb"][0]), abs(dn_pulse[1] - low["dnb"][1])]
        if offset == 0:
            overlap.append(min(up_pulse[1], dn_pulse[1]) - max(up_pulse[0], dn_pulse[0]))
    if overlap:
        figures["pfd_reset_ps"] = np.mean(overlap) * 1e12
    else:
        failures += 1
    if ref_to_up:
        figures["pfd_ref_to_up_ps"] = np.mean(ref_to_up) * 1e12
        figures["pfd_fb_to_dn_ps"] = np.mean(fb_to_dn) * 1e12
        figures["pfd_skew_ps"] = max(skew) * 1e12
    for offset, difference in sorted(widths.items()):
        tag = f"m{-offset}" if offset < 0 else f"p{offset}" if offset > 0 else "0"
        figures[f"pfd_width_diff_{tag}_ps"] = difference
    return figures, failures


def waveform(time, rises, falls, vdd, start_high=False):
    """Synthetic logic waveform with 10 ps ramps centred on the given crossings."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    value = np.full(len(time), vdd if start_high else 0.0)
    for instant, level in events:
        ramp = np.clip((time - instant) / 10e-12 + 0.5, 0, 1)
        value = value + (vdd * ramp if level else -vdd * ramp)
    return np.clip(value, 0, vdd)


def self_test():
    """Known answers for the measurement code, then garbled inputs that must fail."""
    vdd = 0.7
    problems = []

    def expect(condition, message):
        log(f"self test: {message}: {'ok' if condition else 'FAILED'}")
        if not condition:
            problems.append(message)

    # crossings of a ramp
    time = np.linspace(0, 100e-12, 101)
    ramp = np.interp(time, [0, 40e-12, 60e-12, 100e-12], [0, 0, vdd, vdd])
    expect(np.allclose(crossings(time, ramp, vdd / 2, True), [50e-12]), "rising crossing at 50 ps")
    expect(len(crossings(time, ramp, vdd / 2, False)) == 0, "no falling crossing on a rising ramp")

    # divider counts: fb two periods wide, every N edges, 20 ps after ck
    period = 250e-12
    time = np.arange(0, 120 * period, 1e-12)
    ck_rise = (np.arange(120) + 0.5) * period
    ck = waveform(time, ck_rise, ck_rise + period / 2, vdd)
    release = (RELEASE_CYCLE + 0.75) * period
    sample = RELEASE_CYCLE + 1
    for ratio, delay in ((10, 20e-12), (16, 35e-12)):
        edges = ck_rise[sample + ratio::ratio][:6]
        fb = waveform(time, edges + delay, edges + delay + 2 * period + 3e-12, vdd)
        result, problem = check_count(time, ck, fb, vdd, period, release, ratio)
        expect(problem is None and result["latency"] == ratio, f"N = {ratio} latency {ratio}")
        expect(problem is None and abs(result["delay"] - delay) < 1e-12, f"N = {ratio} delay {delay * 1e12:.0f} ps")
        result, problem = check_count(time, ck, fb, vdd, period, release, ratio + 1)
        expect(problem is not None, f"N = {ratio} rejected as N = {ratio + 1}")
    edges = ck_rise[sample + 10::10][:6]
    narrow = waveform(time, edges + 20e-12, edges + 20e-12 + period, vdd)
    expect(check_count(time, ck, narrow, vdd, period, release, 10)[1] is not None, "fb one period wide rejected")
    early = waveform(time, np.r_[ck_rise[1], edges], np.r_[ck_rise[3], edges + 2 * period], vdd)
    expect(check_count(time, ck, early, vdd, period, release, 10)[1] is not None, "fb in reset rejected")
    flat = np.zeros(len(time))
    expect(check_count(time, ck, flat, vdd, period, release, 10)[1] is not None, "missing fb rejected")

    # PFD: up leads dn by the offset, 60 ps of overlap, complements 2 ps late
    edges = []
    time = np.arange(0, PFD_HOLD + len(PFD_OFFSETS_PS) * PFD_PERIOD, 0.5e-12)
    wave = {name: ([], []) for name in ("ref", "fb", "up", "dn")}
    for cycle, offset in enumerate(PFD_OFFSETS_PS):
        start = PFD_HOLD + 0.5e-9 + cycle * PFD_PERIOD
        edges.append((start, offset))
        fb_edge = start + offset * 1e-12
        clear = max(start, fb_edge) + 25e-12 + 60e-12
        for name, rise, width in (("ref", start, PFD_REF_HIGH), ("fb", fb_edge, PFD_FB_HIGH)):
            wave[name][0].append(rise)
            wave[name][1].append(rise + width)
        wave["up"][0].append(start + 25e-12)
        wave["dn"][0].append(fb_edge + 25e-12)
        wave["up"][1].append(clear)
        wave["dn"][1].append(clear)
    signals = {name: waveform(time, *wave[name], vdd) for name in wave}
    upb = waveform(time, np.array(wave["up"][1]) + 2e-12, np.array(wave["up"][0]) + 2e-12, vdd, True)
    dnb = waveform(time, np.array(wave["dn"][1]) + 2e-12, np.array(wave["dn"][0]) + 2e-12, vdd, True)
    args = (signals["ref"], signals["fb"], signals["up"], upb, signals["dn"], dnb)
    figures, failures = check_pfd(time, *args, vdd, edges)
    expect(failures == 0, "PFD checks pass on a known answer")
    expect(abs(figures.get("pfd_reset_ps", 0) - 60) < 0.5, "reset overlap 60 ps")
    expect(abs(figures.get("pfd_width_diff_p20_ps", 0) - 20) < 0.5, "width difference +20 ps")
    expect(abs(figures.get("pfd_width_diff_m5_ps", 0) + 5) < 0.5, "width difference -5 ps")
    expect(abs(figures.get("pfd_skew_ps", 0) - 2) < 0.5, "complement skew 2 ps")
    swapped = (signals["ref"], signals["fb"], signals["dn"], dnb, signals["up"], upb)
    expect(check_pfd(time, *swapped, vdd, edges)[1] > 0, "up and dn swapped rejected")
    missing = (signals["ref"], signals["fb"], np.zeros(len(time)), upb, signals["dn"], dnb)
    expect(check_pfd(time, *missing, vdd, edges)[1] > 0, "missing up rejected")
    return 1 if problems else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", help="development corner (tt, ss, ff, or tt@-40)")
    parser.add_argument("--workdir", help="run folder of a development corner")
    parser.add_argument("--skip-divider", action="store_true", help="run the PFD only")
    parser.add_argument("--self-test", action="store_true", help="check the measurement code only")
    args = parser.parse_args()
    if args.self_test:
        return self_test()
    corner = sim.Corner(args.dev, workdir=args.workdir) if args.dev else sim.Corner()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")
    extra = leaf_includes(corner)
    try:
        failures = pfd(corner, extra)
        if not args.skip_divider:
            failures += divider(corner, extra)
    except sim.SimError as error:
        log(f"simulation failed: {error}")
        return 1
    if failures:
        log(f"{failures} checks failed")
        return 1
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
