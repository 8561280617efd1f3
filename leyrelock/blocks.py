"""Block measurements for the behavioural loop"""

import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from leyrelock import charge, measure, sim
from leyrelock.model import BANDS, CONTROL, F_REF, ICP_CODES, Params, SPAN

sys.path.insert(0, str(sim.ROOT / "bench"))

import div_pfd  # noqa: E402
import osc  # noqa: E402
import pump  # noqa: E402

DIVIDER_MARGIN = 1.25
# output range, which the model's sweep locks at every ratio
WINDOW = (2.5e9, 4.0e9)
# control points of a band that cannot lock inside the range
ENDS = (-SPAN, 0.0, SPAN)
# The middle band runs from 2.85 GHz (ss, -0.3 V) to 4.77 GHz (ff, +0.3 V), so its run
# is sized for 2.0 to 5.6 GHz. A step sized for a slower band reads it about 0.1% low,
# and a band slower than the lower figure is run again with longer segments.
MIDDLE_GUESS = (2.0e9, 5.6e9)
DIVIDE_RATIOS = tuple(range(10, 17))
# The model's cold start searches the band for N = 16, and a band within this share of the
# target at zero control may count either way in a 64-cycle window (one count is 1.6%)
SEARCH_TARGET = 16 * F_REF
SEARCH_MARGIN = 0.05
SUFFIX = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}


STARTED = time.time()


def log(message):
    print(f"blocks: {message} ({time.time() - STARTED:.0f} s)", flush=True)


# Band frequencies

def band_row(corner, band, guess, warm=None, control=CONTROL):
    """Frequencies (Hz) of one band at the given control points, read as the osc bench reads them.

    Also returns the buffer bias at the end of the run, for a warm start of the next band.
    """
    low, high = guess
    row, ends = osc.measure_band(corner, f"band{band:02d}", band, low, high, control=control, warm=warm)
    return [f * 1e9 for f in row], ends


def guess_from(row, row_control, control):
    """Lowest frequency expected at each control point and the highest overall, from a row of a neighbouring band."""
    lows = np.interp(control, row_control, row) / 1.1
    return [float(f) for f in lows], 1.1 * max(row)


def above(row, window=WINDOW):
    return min(row) > window[1]


def below(row, window=WINDOW):
    return max(row) < window[0]


def reaches(row, window=WINDOW):
    """Whether a band holds any frequency of the window inside the control window."""
    if not row or not all(math.isfinite(f) and f > 0 for f in row):
        raise measure.MeasureError(f"band row {row!r} is not a list of positive frequencies")
    return not (above(row, window) or below(row, window))


def log_row(band, control, row):
    log(f"band {band:2d} at " + ", ".join(f"{v:+.1f} V {f / 1e9:.4f}" for v, f in zip(control, row)) + " GHz")


def band_chain(corner, bands, beyond, start, warm, full=False):
    """Rows of bands run in turn, the first from the row start and the buffer bias warm of its neighbour.

    The chain stops at the first band that satisfies beyond (lies wholly past the
    window in the chain's direction). With full, it goes on and reads every later
    band at the window's ends and middle only. Returns the rows and the buffer bias
    at the end of the last run.
    """
    control = ENDS if beyond(start) else CONTROL
    if control == ENDS and not full:
        return [], warm
    guess = guess_from(start, CONTROL, control)
    rows = []
    for band in bands:
        row, warm = band_row(corner, band, guess, warm, control)
        rows.append(row)
        log_row(band, control, row)
        if control == CONTROL and beyond(row):
            if not full:
                log(f"band {band} lies outside {WINDOW[0] / 1e9:.2f} to {WINDOW[1] / 1e9:.2f} GHz, "
                    "so the bands past it are not run")
                break
            log(f"band {band} lies outside {WINDOW[0] / 1e9:.2f} to {WINDOW[1] / 1e9:.2f} GHz, "
                f"so the bands after it run at {', '.join(f'{v:+.1f}' for v in ENDS)} V")
            control = ENDS
        guess = guess_from(row, CONTROL if len(row) == len(CONTROL) else ENDS, control)
    return rows, warm


def search_path(centre, target, margin=SEARCH_MARGIN, bands=BANDS):
    """Bands that the logic's band search can count at zero control, and the first one not yet read.

    centre maps a band to its frequency at zero control. The search sets the band
    bits from the top down and clears each one whose band runs fast, then counts
    the band it found and a neighbour. A band within margin of the target can
    count either way, so both ways are followed. Returns the set of bands counted,
    and a band that the search can reach without a reading, or None.
    """
    bits = bands.bit_length() - 1
    if bands != 1 << bits:
        raise measure.MeasureError(f"a binary search needs a power of two bands, not {bands}")
    counted = set()
    codes = {0}
    for bit in range(bits - 1, -1, -1):
        following = set()
        for code in codes:
            band = code | (1 << bit)
            counted.add(band)
            frequency = centre.get(band)
            if frequency is None:
                return counted, band
            if not (math.isfinite(frequency) and frequency > 0):
                raise measure.MeasureError(f"band {band} reads {frequency!r} at zero control")
            if frequency <= target * (1 + margin):
                following.add(band)
            if frequency >= target * (1 - margin):
                following.add(code)
        codes = following
    for band in sorted(codes):
        counted |= {k for k in (band - 1, band, band + 1) if 0 <= k < bands}
    for band in sorted(counted):
        if band not in centre:
            return counted, band
    return counted, None


def centre_of(row):
    return row[len(row) // 2]


def band_table(corner, workers=2, full=False):
    """Frequencies (Hz) of the bands that the model's figures use, at each control point of its table.

    The middle band runs first, and then two chains run outwards from it, one
    process each, up to the first band that lies wholly outside the window. Past
    it, a band is run only if the logic's band search at N = 16 can count it, at
    the window's ends and middle, which is all that the search needs; a row of
    three is filled in linearly by the model. Should such a band reach the window
    after all, it is run again at every control point. The rows of other bands
    are None. Returns the table and the top band at the top of the window, at
    which the divider is checked.

    With full, every band is run, those past the window at three controls, as the
    logic bench's parameter file needs.
    """
    middle = BANDS // 2
    start, warm = band_row(corner, middle, MIDDLE_GUESS)
    log_row(middle, CONTROL, start)
    chains = [(list(range(middle + 1, BANDS)), above), (list(range(middle - 1, -1, -1)), below)]
    if workers == 1:
        found = [band_chain(corner, bands, beyond, start, warm, full) for bands, beyond in chains]
    else:
        with ProcessPoolExecutor(2) as pool:
            found = list(pool.map(band_chain, [corner] * 2, *zip(*chains), [start] * 2, [warm] * 2,
                                  [full] * 2))
    table = [None] * BANDS
    table[middle] = start
    for (bands, _), (rows, _) in zip(chains, found):
        for band, row in zip(bands, rows):
            table[band] = row
    ends = {+1: found[0][1], -1: found[1][1]}

    # Run each band that the search can reach and that no chain ran
    while True:
        centre = {band: centre_of(row) for band, row in enumerate(table) if row is not None}
        _, band = search_path(centre, SEARCH_TARGET)
        if band is None:
            break
        side = +1 if band > middle else -1
        nearest = min((k for k in range(BANDS) if table[k] is not None and (k - band) * side < 0),
                      key=lambda k: abs(k - band))
        guess = guess_from(extrapolate(table, nearest, band, side), ENDS, ENDS)
        table[band], ends[side] = band_row(corner, band, guess, ends[side], ENDS)
        log(f"the band search at {SEARCH_TARGET / 1e9:.2f} GHz can count band {band}")
        log_row(band, ENDS, table[band])

    # Run again any short row that reaches the window
    for band, row in enumerate(table):
        if row is not None and len(row) != len(CONTROL) and reaches(row):
            log(f"band {band} reaches the window at {', '.join(f'{v:+.1f}' for v in ENDS)} V, so it runs again")
            table[band], _ = band_row(corner, band, guess_from(row, ENDS, CONTROL))
            log_row(band, CONTROL, table[band])

    # Read the top band at the top of the window
    top_band = BANDS - 1
    if table[top_band] is not None:
        return table, table[top_band][-1]
    nearest = max(k for k in range(BANDS) if table[k] is not None)
    expected = extrapolate(table, nearest, top_band, +1)[-1]
    row, _ = band_row(corner, top_band, ([expected / 1.1], 1.1 * expected), ends[+1], (SPAN,))
    log(f"band {top_band} at {SPAN:+.1f} V {row[0] / 1e9:.4f} GHz, for the divider")
    return table, row[0]


def extrapolate(table, nearest, band, side):
    """Expected row of a band at the window's ends and middle, from the band step next to the nearest band read."""
    row = end_points(table[nearest])
    previous = table[nearest - side] if 0 <= nearest - side < BANDS else None
    step = [0.0] * len(ENDS)
    if previous is not None:
        before = end_points(previous)
        step = [(a - b) for a, b in zip(row, before)]
    return [f + abs(band - nearest) * d for f, d in zip(row, step)]


def end_points(row):
    """A row at the window's ends and middle."""
    return row if len(row) == len(ENDS) else [row[0], row[len(row) // 2], row[-1]]


# Pump current of each code

def pump_currents(corner, codes=ICP_CODES):
    """Current (A) that the pump pushes into each side, by code, through the bias generator's DAC."""
    return {code: pump.pump_current(corner, code, bias=True) for code in codes}


# Static offset and standby leakage

def pump_offset(corner, currents, codes=(ICP_CODES[0], ICP_CODES[-1])):
    """Differential charge (C) that lock-like UP and DN pulses leave each cycle.

    One [code, vd, charge] entry for each end code and each of -0.3, 0 and +0.3 V. The
    idle load is left out, since the model's filter carries the common-mode resistors.
    currents holds the pump current of each code, from pump_currents. Each pump runs
    alone, since a deck of all six takes half as long again.
    """
    points = []
    for code in codes:
        for vd in (-SPAN, 0.0, SPAN):
            points += pump.static_offset(corner, codes=(code,), levels=(vd,), currents=currents,
                                         name=f"lock_pulses_icp{code}_{pump.level_tag(vd)}")
    return [[p.code, p.control, p.pulse_charge] for p in points]


def leak_conductance(droop, start, capacitance, time):
    """Differential conductance (S) that lets a filter of capacitance a side droop from start by droop."""
    end = start + droop
    if start == 0 or end / start <= 0:
        raise measure.MeasureError(f"standby droop of {droop} V from {start} V crosses zero")
    return -capacitance / (2 * time) * math.log(end / start)


def preset_resistance(settle, capacitance, vref, band=pump.PRESET_BAND):
    """Resistance that takes a side from 0 V to within band of vref in the measured time."""
    if not settle > 0:
        raise measure.MeasureError(f"preset time {settle} is not positive")
    return settle / (capacitance * math.log(vref / band))


# Charge curve and in-lock gain

def charge_at_zero(corner):
    """Charge curve at icp 16 and 0 V, over the errors at which the model reads it."""
    return np.array(charge.ERRORS), charge.charge_curve(corner, charge.ERRORS)


def gain_point(corner, code, vd, currents):
    """GainPoint at one code and control, the charge slope over +-10 ps in a run of its own.

    currents holds the DC current of each code at 0 V, from pump_currents; at any
    other control the DC current is read one pump to a run, as pump_currents reads it.
    Read from the opening cycles of the charge curve's run, the gain at icp 16 and 0 V
    came out 4% lower at ff than in its own run, so the two are not the same reading.
    """
    if not currents.get(code, 0) > 0:
        raise measure.MeasureError(f"no DC pump current for icp {code}")
    current = currents[code] if vd == 0 else pump.pump_current(corner, code, control=vd)
    charges = charge.charge_curve(corner, charge.GAIN_ERRORS, vd=vd,
                                  name=f"gain_icp{code}_{pump.level_tag(vd)}", code=code)
    gain = charge.in_lock_gain(charge.GAIN_ERRORS, charges, current)
    log(f"icp {code} at {vd:+.3f} V: DC current {current * 1e6:.3f} uA, "
        f"in-lock gain {gain:.4f}, {gain * current * 1e6:.3f} uA in lock")
    return pump.GainPoint(code, vd, current, gain)


def gain_points(corner, points, currents, workers=2):
    """GainPoints at each (code, control) of points, run two at a time."""
    points = list(points)
    if workers == 1 or len(points) < 2:
        return [gain_point(corner, code, vd, currents) for code, vd in points]
    with ProcessPoolExecutor(min(workers, len(points))) as pool:
        return list(pool.map(gain_point, [corner] * len(points), *zip(*points), [currents] * len(points)))


# PFD and divider

def pfd_timing(corner, extra):
    """Reset overlap and reference-to-UP delay (s) of the PFD."""
    ref_pwl, fb_pwl, edges, stop = div_pfd.pfd_sources()
    body = f"""{extra}
vsup vdd 0 {{vdd}}
vmid vmid 0 {{vdd/2}}
vref ref_src 0 pwl({ref_pwl})
vfb fb_src 0 pwl({fb_pwl})
{div_pfd.driver("ref", "ref_src", "ref")}{div_pfd.driver("fb", "fb_src", "fb")}cwire_ref ref 0 {{1f*wire}}
cwire_fb fb 0 {{1f*wire}}
vhold pfd_rst 0 pwl(0 {{vdd}} {div_pfd.PFD_HOLD} {{vdd}} {div_pfd.PFD_HOLD + div_pfd.EDGE} 0)
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
{"".join(div_pfd.LOAD.format(net) for net in ("up", "upb", "dn", "dnb"))}
"""
    data = corner.workdir / "pfd.txt"
    control = f"""OPTIONS
tran 0.5p {stop} 0 MAXSTEP
wrdata {data} v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
"""
    div_pfd.run(corner, "pfd", body, control, stop, div_pfd.PFD_STEP)
    time, *waves = sim.wrdata(data, 6)
    figures, failures = div_pfd.check_pfd(time, *waves, corner.vdd, edges)
    if failures or "pfd_reset_ps" not in figures:
        raise measure.MeasureError(f"PFD bench failed {failures} checks")
    delay = (figures["pfd_ref_to_up_ps"] + figures["pfd_fb_to_dn_ps"]) / 2
    return figures["pfd_reset_ps"] * 1e-12, delay * 1e-12


def divider(corner, extra, clock_hz):
    """Count check of every ratio in one run with the clock at clock_hz, and the clock-to-fb delay (s)."""
    ghz = round(clock_hz / 1e9, 3)
    result, problem = div_pfd.divider_sequence(corner, extra, ghz, DIVIDE_RATIOS)
    if problem:
        log(f"divider at {ghz} GHz, N = {DIVIDE_RATIOS[0]} to {DIVIDE_RATIOS[-1]}: {problem}")
        if result is None:
            raise measure.MeasureError("the divider gave no fb edge, so it has no delay")
        return False, result["delay"]
    log(f"divider at {ghz} GHz: counts {', '.join(map(str, result['steps']))} in turn, "
        f"first fb {result['latency']} edges after release, clock to fb {result['delay'] * 1e12:.1f} ps")
    return True, result["delay"]


# Filter values from the netlist

def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (10k, 9.1p, 2Meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def element_value(text, cell, element, scales):
    """Value of one element of a subcircuit, with the corner's scale applied."""
    body = pump.blocks(text).get(cell.lower())
    if body is None:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0].lower() == element.lower():
            value = words[3].strip("{}'")
            number, _, scale = value.partition("*")
            factor = 1.0
            if scale:
                if scale not in scales:
                    raise measure.MeasureError(f"{cell}.{element}: unknown scale {scale}")
                factor = scales[scale]
            return spice_number(number) * factor
    raise measure.MeasureError(f"{cell} has no element {element}")


def netlist_text(corner):
    files = corner.cells + [str(sim.SPICE / f"{parent}.sp") for parent in sim.PARENTS]
    return "\n".join(Path(f).read_text(errors="replace") for f in files if Path(f).exists())


def filter_values(corner):
    """Loop filter, common-mode resistor and band DAC filter at the corner's spread."""
    return filter_values_in(netlist_text(corner), {"rscale": corner.rscale, "cscale": corner.cscale})


def filter_values_in(text, scales):
    values = {
        "r": element_value(text, "lf", "r_p", scales),
        "c1": element_value(text, "lf", "c1_p", scales),
        "c2": element_value(text, "lf", "c2_p", scales),
        "r_cm": element_value(text, "cp", "r_cm_p", scales),
        "band_r": element_value(text, "band_dac", "r_filter", scales),
        "band_c": element_value(text, "band_dac", "c_filter", scales),
    }
    for side in ("n",):
        for name, element in (("r", "r_"), ("c1", "c1_"), ("c2", "c2_")):
            other = element_value(text, "lf", element + side, scales)
            if not math.isclose(other, values[name], rel_tol=1e-9):
                raise measure.MeasureError(f"filter sides differ in {name}: {values[name]} and {other}")
    return values


# Everything the model needs

def measure_all(corner, workers=2, full_table=False):
    """Params of the behavioural loop at the corner, and the divider count check.

    The in-lock gain is left out, since the sweep reads it at its own operating points
    (gain_points). The band table holds only the bands that the model's figures use,
    unless full_table.
    """
    extra = div_pfd.leaf_includes(corner)

    log("filter values from the netlist")
    values = filter_values(corner)
    side = values["c1"] + values["c2"]

    log("PFD reset overlap and delay")
    reset, pfd_delay = pfd_timing(corner, extra)
    log(f"PFD reset overlap {reset * 1e12:.1f} ps, delay {pfd_delay * 1e12:.1f} ps")

    log("pump current of each code")
    icp = pump_currents(corner)
    log("pump current " + ", ".join(f"{code}: {i * 1e6:.2f}" for code, i in icp.items()) + " uA")

    log("pump charge with lock-like pulses")
    offset = pump_offset(corner, icp)
    log("pump pulse charge " + ", ".join(f"icp {c} at {vd:+.1f} V: {q * 1e15:.3f} fC" for c, vd, q in offset))

    log("standby droop and preset")
    droop = pump.standby_droop(corner)
    leak = leak_conductance(droop, 0.3, side, pump.STANDBY)
    settle, _ = pump.preset_time(corner)
    r_preset = preset_resistance(settle, side, corner.vdd / 2)
    log(f"standby droop {droop * 1e3:.3f} mV, preset {settle * 1e9:.1f} ns")

    log("band DAC settling with band_fast high")
    dac = osc.code_settle(corner)
    fast_tau = max(dac["code_up"], dac["code_down"]) / math.log(1 / osc.SETTLE_BAND)

    log("band table")
    table, top = band_table(corner, workers, full_table)

    log("PFD and pump charge against phase error")
    errors, charges = charge_at_zero(corner)
    log("charge " + ", ".join(f"{e * 1e12:+.0f} ps: {q * 1e15:.3f} fC" for e, q in zip(errors, charges)))

    log(f"divider count at {DIVIDER_MARGIN} times the top band ({top / 1e9:.3f} GHz)")
    count_ok, div_delay = divider(corner, extra, DIVIDER_MARGIN * top)

    params = Params(corner=corner.name, vdd=corner.vdd, bands=table,
                    band_tau=values["band_r"] * values["band_c"], band_fast_tau=fast_tau,
                    icp=icp, pump_offset=offset, leak_conductance=leak, pfd_reset=reset,
                    pfd_delay=pfd_delay, div_delay=div_delay, r=values["r"], c1=values["c1"],
                    c2=values["c2"], r_cm=values["r_cm"], r_preset=r_preset,
                    charge_errors=[float(e) for e in errors], charge_values=[float(q) for q in charges])
    return params.check(partial=True), count_ok, {"droop": droop, "preset": settle}
