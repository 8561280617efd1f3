#!/usr/bin/env python3
"""Bias generator bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from leyrelock import sim

ICP_STEP = 3.125e-6
R_FILTER = 10e3
RAMP = 100e-9
RAMP_STOP = 300e-9
EN_EDGE = 20e-9
EN_STOP = 300e-9
VREF_STOP = 2.5e-6
VREF_BAND = 1e-3
SETTLE_WINDOW = 20e-9
GRID_STEP = 10e-12
AGREEMENT = 0.02


def log(message):
    print(f"bias: {message}", flush=True)


def codes(value, enable):
    """Code and enable pins, each tied to a rail through 1 kOhm."""
    lines = []
    for bit in range(5):
        rail = "vdd" if (value >> bit) & 1 else "0"
        lines.append(f"r_icp{bit} {rail} icp{bit} 1k")
    if enable == "high":
        lines.append("r_en vdd en 1k")
    elif enable == "low":
        lines.append("r_en en 0 1k")
    else:
        lines.append(f"v_en en_src 0 {enable}")
        lines.append("r_en en_src en 1k")
    return "\n".join(lines)


PUMP_DIODE = """
vm_cp vdd cp_source 0
rload_cp cp_source cp_degeneration {1.5k*rscale}
nload_cp ib_cp ib_cp cp_degeneration vdd pmos_slvt l=40n nfin=96
rload_copy1 aux copy1_degeneration {1.5k*rscale}
nload_copy1 copy ib_cp copy1_degeneration aux pmos_slvt l=40n nfin=96
rload_copy2 aux copy2_degeneration {1.5k*rscale}
nload_copy2 copy ib_cp copy2_degeneration aux pmos_slvt l=40n nfin=96
vcopy copy 0 {0.5*vdd}"""

HELD_PIN = """
vm_cp pin_source ib_cp 0
vpin pin_source 0 {0.5*vdd}"""


def body(supply, code, enable, pump_load=PUMP_DIODE):
    """Bias with the loads that the pump and the oscillator put on it."""
    return f"""
vsup vdd 0 {supply}
vaux aux 0 {{vdd}}
{codes(code, enable)}
xbias icp0 icp1 icp2 icp3 icp4 en ib_cp ib_osc ib_amp vref vdd 0 bias

* pump input at ib_cp
{pump_load}

* band DAC and amplifier diodes
vm_osc ib_osc osc_diode 0
nload_osc osc_diode osc_diode 0 0 nmos_lvt l=40n nfin=40
vm_amp ib_amp amp_diode 0
nload_amp amp_diode amp_diode 0 0 nmos_lvt l=40n nfin=4

* amplifier input gates on vref
nload_ref1 0 vref 0 0 nmos_slvt l=20n nfin=4
nload_ref2 aux vref aux aux pmos_slvt l=20n nfin=4

* wire between blocks
cw_ib_cp ib_cp 0 {{1f*wire}}
cw_ib_osc ib_osc 0 {{1f*wire}}
cw_ib_amp ib_amp 0 {{1f*wire}}
cw_vref vref 0 {{1f*wire}}
cw_en en 0 {{1f*wire}}
cw_icp0 icp0 0 {{1f*wire}}
cw_icp1 icp1 0 {{1f*wire}}
cw_icp2 icp2 0 {{1f*wire}}
cw_icp3 icp3 0 {{1f*wire}}
cw_icp4 icp4 0 {{1f*wire}}

* filter resistor of this corner
vprobe probe 0 1
rprobe probe 0 {{10k*rscale}}
"""


def operating_point(corner, name, supply, code, enable="high"):
    control = """op
let icp_a = i(vm_cp)
let osc_a = i(vm_osc)
let amp_a = i(vm_amp)
let supply_a = -i(vsup)
let supply_v = v(vdd)
let vref_v = v(vref)
let pin_v = v(ib_cp)
let rfilter = -1/i(vprobe)
print icp_a osc_a amp_a supply_a supply_v vref_v pin_v rfilter"""
    return sim.run(corner, name, body(supply, code, enable), control)


def transient(corner, name, supply, code, enable, stop):
    data = corner.workdir / f"{name}.dat"
    # Hold the step to 5 ps, because the core start fails to converge at longer steps.
    control = f"""option method=trap
tran 2p {stop:.4g} 0 5p
wrdata {data.name} i(vm_cp)"""
    sim.run(corner, name, body(supply, code, enable), control, stop=stop)
    return sim.wrdata(data, 1)


def compliance(corner):
    """Lowest ib_cp voltage that keeps code 16 within 2% of its value at vdd - 0.25 V."""
    data = corner.workdir / "bias_compliance.dat"
    control = f"""dc vpin 0.05 {corner.vdd:.4g} 0.005
wrdata {data.name} i(vm_cp)"""
    sim.run(corner, "bias_compliance", body("{vdd}", 16, "high", HELD_PIN), control)
    pin, current = sim.wrdata(data, 1)
    reference = np.interp(corner.vdd - 0.25, pin, current)
    if not reference > 0:
        raise sim.SimError(f"no ib_cp current with the pin held ({reference:.3e} A)")
    short = np.nonzero(current < 0.98 * reference)[0]
    if len(short) == 0 or short[-1] + 1 >= len(pin) or pin[short[-1]] > corner.vdd - 0.25:
        raise sim.SimError("ib_cp compliance could not be read from the sweep")
    last = short[-1]
    return float(np.interp(0.98 * reference, current[last:last + 2], pin[last:last + 2]))


def settle_time(time, current, start, stop):
    """Time from start until the current stays above 90% of its final value."""
    # Average over 200 ps first, because trap integration leaves a two-step ringing of
    # about 1.5% on the current of the load diode.
    grid = np.arange(0.0, stop, GRID_STEP)
    smooth = np.convolve(np.interp(grid, time, current), np.ones(20) / 20, mode="same")
    settled = grid >= stop - SETTLE_WINDOW
    final = float(np.mean(smooth[settled][10:-10]))
    if not final > 0:
        raise sim.SimError(f"no output current at the end of the run ({final:.3e} A)")
    low = np.nonzero(smooth[:-10] < 0.9 * final)[0]
    if len(low) == 0 or low[-1] + 1 >= len(grid) - 10:
        raise sim.SimError("output current never settled above 90% of its final value")
    last = low[-1]
    crossing = np.interp(0.9 * final, smooth[last:last + 2], grid[last:last + 2])
    return crossing - start, final


def vref_settle(corner, target):
    """Time for vref to come within 1 mV of target from 0 V, with the core running."""
    data = corner.workdir / "bias_vref.dat"
    # Start the filter from 0 V with the core already up. A start-up of the core inside this
    # long run would need steps of 5 ps.
    control = f"""option method=trap
tran 100p {VREF_STOP:.4g} 0 1n
wrdata {data.name} v(vref)"""
    body_text = body("{vdd}", 16, "high") + ".ic v(vref)=0 v(xbias.mid)=0\n"
    sim.run(corner, "bias_vref", body_text, control, stop=VREF_STOP)
    time, vref = sim.wrdata(data, 1)
    outside = np.nonzero(np.abs(vref - target) > VREF_BAND)[0]
    if len(outside) and outside[-1] + 1 >= len(time):
        raise sim.SimError(f"vref ends at {vref[-1]:.4f} V, not within 1 mV of {target:.4f} V")
    return float(time[outside[-1] + 1]) if len(outside) else 0.0


def check_agreement(label, value, reference):
    if abs(value / reference - 1) > AGREEMENT:
        raise sim.SimError(f"{label}: {value * 1e6:.3f} uA against {reference * 1e6:.3f} uA "
                           "from the operating point, so the transient settled elsewhere")


def set_supply(corner, vdd):
    """Rewrite the header of a development corner for another supply."""
    original = Path(corner.header[0])
    lines = [f".param vdd={vdd}" if line.startswith(".param vdd=") else line
             for line in original.read_text().splitlines()]
    header = corner.workdir / "header_supply.spice"
    header.write_text("\n".join(lines) + "\n")
    corner.header = [str(header)]
    corner.vdd = vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dev", help="development corner, for example tt, ss, ff or tt@-40")
    parser.add_argument("--workdir", help="run folder of a development corner")
    parser.add_argument("--vdd", type=float, help="supply of a development corner, in V")
    args = parser.parse_args()
    corner = sim.Corner(args.dev, args.workdir) if args.dev else sim.Corner()
    if args.vdd is not None:
        if not args.dev:
            parser.error("--vdd is for development corners only")
        set_supply(corner, args.vdd)
    log(f"corner {corner.name} at {corner.vdd} V and {corner.temp} C in {corner.workdir}")

    # Measure the code currents and outputs
    log("operating point at code 10")
    code10 = operating_point(corner, "bias_code10", "{vdd}", 10)
    log("operating point at code 16")
    code16 = operating_point(corner, "bias_code16", "{vdd}", 16)

    # Step the supply 2.5% either side at code 16
    log("operating point at code 16, supply -2.5%")
    low = operating_point(corner, "bias_supply_low", "{0.975*vdd}", 16)
    log("operating point at code 16, supply +2.5%")
    high = operating_point(corner, "bias_supply_high", "{1.025*vdd}", 16)

    # Disable and read what leaks
    log("operating point with en low")
    off = operating_point(corner, "bias_off", "{vdd}", 16, enable="low")

    # Sweep the ib_cp pin for compliance
    log("ib_cp sweep for compliance at code 16")
    compliance_v = compliance(corner)

    # Start from a supply ramp with en tied high
    log("transient from a 100 ns supply ramp")
    time, current = transient(corner, "bias_ramp", f"pwl(0 0 {RAMP:.4g} {{vdd}})", 16, "high",
                              RAMP_STOP)
    start_ramp, final_ramp = settle_time(time, current, 0.0, RAMP_STOP)
    check_agreement("supply ramp", final_ramp, code16["icp_a"])

    # Let vref settle from 0 V
    log("transient of vref from 0 V")
    settle_vref = vref_settle(corner, code16["vref_v"])

    # Start from en rising with the supply up
    log("transient from en rising")
    edge = f"pwl(0 0 {EN_EDGE:.4g} 0 {EN_EDGE + 50e-12:.6g} {{vdd}})"
    time, current = transient(corner, "bias_enable", "{vdd}", 16, edge, EN_STOP)
    start_enable, final_enable = settle_time(time, current, EN_EDGE, EN_STOP)
    check_agreement("en rising", final_enable, code16["icp_a"])

    icp16 = code16["icp_a"]
    rscale = code16["rfilter"] / R_FILTER
    figures = {
        "icp10_ua": code10["icp_a"] * 1e6,
        "icp16_ua": icp16 * 1e6,
        "icp10_error_pct": (code10["icp_a"] * rscale / (10 * ICP_STEP) - 1) * 100,
        "icp16_error_pct": (icp16 * rscale / (16 * ICP_STEP) - 1) * 100,
        "icp16_r_product": icp16 * code16["rfilter"],
        "icp16_supply_pct_v": (high["icp_a"] - low["icp_a"]) / icp16 * 100
                              / (high["supply_v"] - low["supply_v"]),
        "icp16_pin_v": code16["pin_v"],
        "icp16_compliance_v": compliance_v,
        "ib_osc_ua": code16["osc_a"] * 1e6,
        "ib_amp_ua": code16["amp_a"] * 1e6,
        "vref_v": code16["vref_v"],
        "vref_settle_ns": settle_vref * 1e9,
        "start_ns": start_ramp * 1e9,
        "en_start_ns": start_enable * 1e9,
        "power_uw": code16["supply_a"] * code16["supply_v"] * 1e6,
        "off_na": off["icp_a"] * 1e9,
        "off_supply_na": off["supply_a"] * 1e9,
    }
    log(f"filter resistor {code16['rfilter']:.1f} ohm, errors taken against the code step over rscale")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"bias: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
