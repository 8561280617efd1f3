#!/usr/bin/env python3
"""Locked pump current bench"""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import pump
from leyrelock import blocks, charge, decks, measure, sim

PERIOD = charge.PERIOD
CODE = 16
OUTPUTS = ("vcp", "vcn")
# pulse window around each reference edge, which holds the reset overlap and the
# servo's recovery after it
PULSE_LEAD = 0.25e-9
PULSE_TAIL = 0.75e-9
FINE = 2e-12
COARSE = 20e-12
CYCLES = 20
READ = 10
NODES = ("idle_p", "idle_n", "sink_gate_p", "sink_gate_n", "cmfb_out")


def log(message):
    print(f"pump_leak: {message}", flush=True)


class Terminal(NamedTuple):
    """A device terminal on one pump output, with the 0 V source that measures it."""
    meter: str
    output: str
    device: str


def terminal_count(words):
    """How many of an instance line's words after the name are nets."""
    head = words[0].lower()
    if head.startswith("n"):
        return 4
    if head[0] in "rcl":
        return 2
    if head.startswith("x"):
        nets = [w for w in words[1:] if "=" not in w]
        return len(nets) - 1
    return 0


def meter_netlist(text, cell="cp", name="cp_meter"):
    """Copy of the pump, renamed, with a 0 V source in every terminal that touches an output.

    Returns the subcircuit text and its Terminals. The source's current is the
    current that leaves the output into the device.
    """
    body = pump.blocks(text).get(cell)
    if body is None:
        raise sim.SimError(f"netlist has no {cell}")
    out, terminals = [], []
    for line in body:
        words = line.partition("$")[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            out.append(re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{name}", line, flags=re.IGNORECASE))
            continue
        if head.startswith(".ends"):
            out += [f"{t.meter} {t.output} {t.meter[len('v_meter_'):]} 0" for t in terminals]
            out.append(f".ends {name}")
            continue
        if not words or head.startswith("*") or head.startswith("."):
            out.append(line)
            continue
        touched = False
        for k in range(1, 1 + terminal_count(words)):
            if words[k] in OUTPUTS:
                node = f"{words[k]}_{words[0]}_{k}"
                terminals.append(Terminal(f"v_meter_{node}", words[k], words[0]))
                words[k] = node
                touched = True
        out.append(" ".join(words) if touched else line)
    if not terminals:
        raise sim.SimError(f"no device of {cell} touches {' or '.join(OUTPUTS)}")
    return "\n".join(out) + "\n", terminals


class CycleCurrent(NamedTuple):
    """One current over the read cycles: mean charge a cycle, the pulse window's share, and the idle current."""
    charge: float
    pulse: float
    idle: float


def integral(t, y, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, t, y), grid))


def cycle_current(t, current, edges, lead=PULSE_LEAD, tail=PULSE_TAIL, period=PERIOD):
    """CycleCurrent of a current over the cycles that start a quarter period before each edge.

    The pulse window runs from lead before each edge to tail after it, and the idle
    current is the mean over the rest of the cycle.
    """
    t, current = measure._series(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("no reference edges to read")
    if not 0 < lead < period / 4 or not 0 < tail < 3 * period / 4:
        raise measure.MeasureError(f"pulse window of {lead} s and {tail} s does not fit the cycle")
    whole, pulse = [], []
    for edge in edges:
        start = edge - period / 4
        if start < t[0] or start + period > t[-1]:
            raise measure.MeasureError(f"the cycle of the edge at {edge:.4e} s lies outside the run")
        whole.append(integral(t, current, start, start + period))
        pulse.append(integral(t, current, edge - lead, edge + tail))
    q, q_pulse = float(np.mean(whole)), float(np.mean(pulse))
    return CycleCurrent(q, q_pulse, (q - q_pulse) / (period - lead - tail))


def filter_charges(t, vd, edges, r, c1, c2, period=PERIOD):
    """One side's share of the net differential charge into the loop filter in each cycle, (Qp - Qn) / 2.

    vd is the filter's differential voltage. Each side is c2 on the output and r in
    series with c1, and the voltage on c1 is rebuilt from vd exactly for a vd that is
    linear between samples, starting with no current in r.
    """
    t, vd = measure._series(t, vd)
    if not min(r, c1, c2) > 0:
        raise measure.MeasureError("the filter needs positive r, c1 and c2")
    tau = r * c1
    inner = np.empty_like(vd)
    inner[0] = vd[0]
    for k in range(1, t.size):
        step = t[k] - t[k - 1]
        if step == 0:
            inner[k] = inner[k - 1]
            continue
        decay = math.exp(-step / tau)
        slope = (vd[k] - vd[k - 1]) / step
        across = slope * tau + (vd[k - 1] - inner[k - 1] - slope * tau) * decay
        inner[k] = vd[k] - across
    stored = c2 * vd + c1 * inner
    charges = []
    for edge in np.asarray(edges, dtype=float):
        start = edge - period / 4
        if start < t[0] or start + period > t[-1]:
            raise measure.MeasureError(f"the cycle of the edge at {edge:.4e} s lies outside the run")
        charges.append((np.interp(start + period, t, stored) - np.interp(start, t, stored)) / 2)
    return np.array(charges)


def spur_of_current(amplitude, kvco, r, c1, c2, f_ref=charge.F_REF):
    """Reference spur of a differential current (Ip - In) of the given peak amplitude at f_ref into the filter.

    Each side is c2 on the output and r in series with c1, and the ripple on vd is
    narrow-band FM of index kvco * ripple / f_ref, whose sidebands lie beta / 2 below the carrier.
    """
    if not (kvco > 0 and f_ref > 0 and min(r, c1, c2) > 0 and math.isfinite(amplitude)):
        raise measure.MeasureError("the spur needs a finite current and positive gain and filter")
    if amplitude == 0:
        return -math.inf
    w = 2 * math.pi * f_ref
    impedance = 1 / (1j * w * c2 + 1 / (r + 1 / (1j * w * c1)))
    return 20 * math.log10(kvco * abs(amplitude * impedance) / f_ref / 2)


def settled_spur_dbc(steady, kvco, r, c1, c2, f_ref=charge.F_REF):
    """Reference spur of a settled loop whose pulses cancel a steady current into each side.

    steady is one side's share of the differential current, (Ip - In) / 2. Short pulses
    then carry 2 * steady / f_ref into the differential once a cycle, whose first
    harmonic has a peak of 4 * steady.
    """
    return spur_of_current(4 * abs(steady), kvco, r, c1, c2, f_ref)


def fb_source(edges, vdd, stage):
    """Feedback clock into the PFD, through a kit inverter, or with stage through the divider's output inverter too."""
    if not stage:
        return charge.clock_source("fb", edges, vdd)
    # An extra inversion needs the opposite source, which falls half a period early
    early = [edge - PERIOD / 2 for edge in edges if edge - PERIOD / 2 > 0.1e-9]
    source = charge.clock_source("fb", early, vdd).replace(" fb INVx2_ASAP7_75t_R", " fb_stage INVx2_ASAP7_75t_R")
    return source + ("\nn_fb_stage_n fb fb_stage 0 0 nmos_lvt l=20n nfin=2"
                     "\nn_fb_stage_p fb fb_stage vdd vdd pmos_lvt l=20n nfin=2")


def locked_deck(corner, cell_path, vd, error, cycles, stage=False, code=CODE):
    """Bias, PFD and the metered pump, outputs held at vref +- vd/2, with edges error apart for cycles."""
    edges = charge.FIRST_EDGE + PERIOD * np.arange(cycles)
    codes = {**decks.bits("icp", code), "bias_en": 1, "pump_en": 1, "preset": 0}
    release = edges[0] - charge.RELEASE
    stop = edges[-1] + PERIOD
    windows = "\n".join([
        sim.step_window(PERIOD, edges[0] - charge.LEAD, charge.RISE_WINDOW, FINE, COARSE, "rise_window"),
        sim.step_window(PERIOD, edges[0] + PERIOD / 2 - charge.LEAD, charge.FALL_WINDOW, FINE, COARSE,
                        "fall_window"),
        sim.step_window(2 * stop, release - charge.RELEASE_WINDOW / 2, charge.RELEASE_WINDOW, FINE, COARSE,
                        "release_window")])
    body = f"""
.include {cell_path}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{decks.code_sources(codes)}
* Hold the PFD in reset through the operating point, so the servos start tracking
v_pfd_rst pfd_rst_src 0 pwl(0 {{vdd}} {release * 1e9:.4f}n {{vdd}} {release * 1e9 + 0.03:.4f}n 0)
r_pfd_rst pfd_rst_src pfd_rst 1k
{charge.clock_source("ref", edges, corner.vdd)}
{fb_source(edges + error, corner.vdd, stage)}
xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd 0 bias
cl_ib_osc ib_osc 0 {{1f*wire}}
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd 0 cp_meter
* hold the outputs about vref, which the CMFB holds in the loop
e_p vcp_mid 0 vref 0 1
v_p vcp vcp_mid {vd / 2:.6f}
e_n vcn_mid 0 vref 0 1
v_n vcn vcn_mid {-vd / 2:.6f}
{decks.wires(("ref", "fb", "up", "upb", "dn", "dnb", "vcp", "vcn", "vref", "ib_cp", "ib_amp"))}
{windows}
.option method=trap
"""
    return body, edges, stop


def locked_run(corner, vd, error=0.0, cycles=CYCLES, stage=False, name="locked"):
    """Time, ref and fb, the held outputs' currents and every metered terminal's, and the Terminals."""
    text, terminals = meter_netlist((sim.SPICE / "cp.sp").read_text())
    path = corner.workdir / "cp_meter.sp"
    path.write_text(text)
    body, edges, stop = locked_deck(corner, path, vd, error, cycles, stage)
    data = corner.workdir / f"{name}.dat"
    vectors = (["v(ref)", "v(fb)", "i(v_p)", "i(v_n)"] + [f"i(v.xcp.{t.meter})" for t in terminals]
               + [f"v(xcp.{node})" for node in NODES])
    control = (f"set wr_singlescale\nsave {' '.join(vectors)}\n"
               f"tran 1p {stop:.6e} 0 {COARSE:.3e}\nwrdata {data} {' '.join(vectors)}")
    sim.run(corner, name, body, control, stop=stop)
    columns = np.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != len(vectors) + 1:
        raise sim.SimError(f"{data}: expected {len(vectors) + 1} columns, found {columns.shape}")
    return columns, terminals


def read_edges(t, ref, fb, vdd, count):
    """The last count reference edges that have a whole cycle after them, and the mean error at them."""
    ref_edges = measure.edges(t, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges + 3 * PERIOD / 4 <= t[-1]]
    if ref_edges.size < count + 1:
        raise measure.MeasureError(f"{ref_edges.size} whole cycles, {count + 1} needed")
    ref_edges = ref_edges[-count:]
    seen, errors = measure.phase_errors(ref_edges, measure.edges(t, fb, vdd / 2))
    return ref_edges, float(np.mean(errors))


def rise_time(t, v, vdd, count):
    """Mean 20 to 80% rise time of the last count rising edges of v."""
    low, high = measure.edges(t, v, 0.2 * vdd), measure.edges(t, v, 0.8 * vdd)
    if low.size < count or high.size < count:
        raise measure.MeasureError(f"fewer than {count} rising edges")
    low, high = low[-count:], high[-count:]
    if np.any(high <= low) or np.any(high - low > PERIOD / 2):
        raise measure.MeasureError("the 20% and 80% crossings do not pair up")
    return float(np.mean(high - low))


def study(corner, vd, error, cycles, read, stage, kvco):
    columns, terminals = locked_run(corner, vd, error, cycles, stage)
    t = columns[:, 0]
    edges, seen = read_edges(t, columns[:, 1], columns[:, 2], corner.vdd, read)
    log(f"{read} cycles read, error {seen * 1e12:+.2f} ps at the PFD inputs, 20 to 80% rise "
        f"{rise_time(t, columns[:, 1], corner.vdd, read) * 1e12:.1f} ps on ref and "
        f"{rise_time(t, columns[:, 2], corner.vdd, read) * 1e12:.1f} ps on fb")

    # split each side's current into pulse and idle parts
    held = [cycle_current(t, columns[:, k], edges) for k in (3, 4)]
    for side, part in zip(OUTPUTS, held):
        log(f"{side}: {part.charge * 1e15:+.4f} fC a cycle, {part.pulse * 1e15:+.4f} fC in the pulse window, "
            f"idle {part.idle * 1e9:+.2f} nA")

    # split the differential by terminal, as the current each device puts into it
    share = {}
    for k, terminal in enumerate(terminals):
        part = cycle_current(t, columns[:, 5 + k], edges)
        sign = -0.5 if terminal.output == "vcp" else 0.5
        share.setdefault(terminal.device, []).append((terminal.output, part, sign))
        log(f"{terminal.device} on {terminal.output}: {part.charge * 1e15:+.4f} fC a cycle out of the output, "
            f"{part.pulse * 1e15:+.4f} fC in the pulse window, idle {part.idle * 1e9:+.3f} nA, "
            f"operating point {columns[0, 5 + k] * 1e9:+.3f} nA")
    total = {}
    for device, parts in share.items():
        total[device] = sum(sign * part.charge for _, part, sign in parts)
        log(f"{device} puts {total[device] * 1e15:+.4f} fC a cycle into the differential "
            f"({total[device] / PERIOD * 1e9:+.2f} nA)")
    switches = sum(q for device, q in total.items() if "_out_" in device)
    log(f"the output switches together put {switches * 1e15:+.4f} fC a cycle into the differential")

    # one side's share of the net current into the differential
    net = (held[0].charge - held[1].charge) / 2
    pulse = (held[0].pulse - held[1].pulse) / 2 - (held[0].idle - held[1].idle) / 2 * (PULSE_LEAD + PULSE_TAIL)
    steady = (held[0].idle - held[1].idle) / 2
    current = pump.pump_current(corner, CODE)
    print(f"error_ps = {seen * 1e12:.3f}", flush=True)
    print(f"net_fc = {net * 1e15:.4f}", flush=True)
    print(f"pulse_fc = {pulse * 1e15:.4f}", flush=True)
    print(f"steady_na = {steady * 1e9:.3f}", flush=True)
    print(f"net_na = {net / PERIOD * 1e9:.3f}", flush=True)
    print(f"icp_ua = {current * 1e6:.3f}", flush=True)
    print(f"offset_ps = {-net / current * 1e12:.3f}", flush=True)
    # the common-mode pair pulls vd towards zero
    values = blocks.filter_values(corner)
    print(f"cm_pair_na = {-vd / (2 * values['r_cm']) * 1e9:.3f}", flush=True)
    start = edges[0] - PERIOD / 4
    tone = measure.tone(t, columns[:, 3] - columns[:, 4], charge.F_REF, start, start + read * PERIOD)
    print(f"tone_na = {tone * 1e9:.3f}", flush=True)
    if kvco:
        loop_filter = (values["r"], values["c1"], values["c2"])
        print(f"spur_dbc = {spur_of_current(tone, kvco, *loop_filter):.2f}", flush=True)
        print(f"settled_spur_dbc = {settled_spur_dbc(net / PERIOD, kvco, *loop_filter):.2f}", flush=True)


def loop_fold(path, corner, read):
    """Net charge a cycle and the fold of vd over the last read cycles of a loop run's waveforms."""
    columns = np.loadtxt(path)
    if columns.ndim != 2 or columns.shape[1] < 5:
        raise sim.SimError(f"{path}: expected time, ref, fb, vcp and vcn first")
    t, ref, fb, vd = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3] - columns[:, 4]
    edges, seen = read_edges(t, ref, fb, corner.vdd, read)
    _, errors = measure.phase_errors(edges, measure.edges(t, fb, corner.vdd / 2))
    values = blocks.filter_values(corner)
    charges = filter_charges(t, vd, edges, values["r"], values["c1"], values["c2"])
    log(f"20 to 80% rise {rise_time(t, ref, corner.vdd, read) * 1e12:.1f} ps on ref and "
        f"{rise_time(t, fb, corner.vdd, read) * 1e12:.1f} ps on fb, from the saved samples")
    log(f"errors over the last {read} cycles: " + " ".join(f"{e * 1e12:+.2f}" for e in errors) + " ps")
    log("net charge a cycle: " + " ".join(f"{q * 1e15:+.4f}" for q in charges) + " fC")
    grid = np.linspace(-0.5e-9, 3.5e-9, 9)
    fold = np.mean([np.interp(edge + grid, t, vd) for edge in edges], axis=0)
    log("vd folded on the reference edge: " + " ".join(
        f"{g * 1e9:+.1f} ns {v * 1e3:.3f} mV" for g, v in zip(grid, fold)))
    print(f"loop_error_ps = {seen * 1e12:.3f}", flush=True)
    print(f"loop_net_fc = {np.mean(charges) * 1e15:.4f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", required=True, help="development corner, for example tt or ss@-40")
    parser.add_argument("--workdir", help="run folder of a development corner")
    parser.add_argument("--vd", type=float, help="differential control of the locked loop, V")
    parser.add_argument("--error-ps", type=float, default=0.0, help="feedback edge minus reference edge")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles run")
    parser.add_argument("--read", type=int, default=READ, help="last cycles read")
    parser.add_argument("--fb-stage", action="store_true",
                        help="drive the feedback through the divider's output inverter as well")
    parser.add_argument("--kvco-ghz", type=float, help="oscillator gain, for the spur of a settled loop")
    parser.add_argument("--loop-data", help="waveforms of a loop run (loop.dat), read instead of a run")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir)
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.workdir}")
    if args.loop_data:
        loop_fold(args.loop_data, corner, args.read)
        return
    if args.vd is None:
        parser.error("--vd is needed for a run")
    kvco = args.kvco_ghz * 1e9 if args.kvco_ghz else None
    study(corner, args.vd, args.error_ps * 1e-12, args.cycles, args.read, args.fb_stage, kvco)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"pump_leak: {error}", file=sys.stderr)
        sys.exit(1)
