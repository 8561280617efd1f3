# Pump charge short for small phase errors

In the first loop, as the design review records under R3-4, the transistor loop at tt followed a linear loop with the measured Kvco and the nominal pump current for about four cycles after its 200 ps step and then lagged. It undershot to −44.3 ps at cycle 26, where the linear loop gives −29.6 ps at cycle 20, and its tail decayed with about 95 ns against 67 ns. At ff it was still drifting at the end of its run (see the note on the ff loop).

## Measurement

`leyrelock.charge.charge_curve` drives the PFD through kit inverters with reference and feedback edges a set error apart, holds each error for two cycles, and integrates the current that the pump delivers into the loop filter over the second cycle. The bias generator, PFD, pump and filter are transistors and carry their wire loads. The charge is half the difference of the two sides, so a linear pump gives Icp times the error. The run below is `python3 -m leyrelock.charge --dev tt --errors-ps=-200,-100,-50,-20,-10,-5,0,5,10,20,50,100,200` on the schematic, at vd = 0 with a 5 ps step limit. A 2 ps limit moves no point by more than 0.02 fC.

| Error (ps) | 5 | 10 | 20 | 50 | 100 | 200 |
|---|---|---|---|---|---|---|
| Charge (fC) | 0.171 | 0.275 | 0.451 | 1.683 | 4.263 | 9.272 |
| Share of 50 µA times the error | 0.68 | 0.55 | 0.45 | 0.67 | 0.85 | 0.93 |

Negative errors give the same charges with the opposite sign to within 0.02 fC. Above 50 ps the slope is the full 50 µA, but the line is offset by about 15 ps of error (0.75 fC). Below 20 ps the slope falls to about 0.4 of the pump current.

The linear loop of `leyrelock.loop` with this curve in place of Icp times the error undershoots to −41.3 ps at cycle 25 after a 200 ps step, close to the −44.3 ps of the transistor loop, so the curve accounts for the lag.

The loop bench measures the curve at every corner at the locked control, so its charge at zero error holds the common-mode resistors' differential load as well. In the sign-off runs of the loop bench (`signoff sim signoff/leyrelock.toml loop --corner C`, schematic) the charges were:

| Error (ps) | −20 | −5 | 0 | +5 | +20 | +200 |
|---|---|---|---|---|---|---|
| tt, Icp 50 µA (fC) | −0.488 | −0.180 | −0.006 | +0.158 | +0.432 | +9.289 |
| ss, Icp 41.7 µA (fC) | −0.447 | −0.167 | −0.051 | +0.044 | +0.251 | +7.567 |
| ff, Icp 62.5 µA (fC) | −0.648 | −0.234 | −0.010 | +0.184 | +0.535 | +11.914 |

At ss a positive error of 5 ps gets only a fifth of Icp times the error, while a negative one gets four fifths. In the same runs the linear loop with the measured curve follows the all-transistor response to the 200 ps step within 3.3% of the step at tt, 2.7% at ss and 2.9% at ff.

## Cause

Each side of the pump steers its source and its sink between the output and one shared idle node, and the servo only trims the sink gate through a 1 pF hold capacitor. While only UP is asserted, the source of the `vcp` side is on the output and its sink still pulls on the idle node, which nothing feeds. The idle node falls to ground within 10 to 20 ps (to −0.017 V at +50 ps, in a charge run at tt with the pump's inner nodes saved). On the `vcn` side the idle node rises to the supply in the same way. When DN follows, each switch connects its collapsed node to the output, and the charge that refills the idle nodes is taken from the differential output. The loss grows with the time the node has had to collapse and saturates at about 0.75 fC, which is the soft dead zone and corresponds to about 2 fF on each idle node. The PFD reset overlap (61 ps at tt) does not help, because the loss comes from the one-sided part of every pulse.

## Fix

The fault is in the pump. A buffer that holds each idle node through the pulse has no headroom at this supply and cannot act within 10 ps, and a mirrored replica brings its mirrors' offsets into the mismatch (R6-1 to R6-4 of the design review). Each idle node now carries 35 fF to `vss` instead, about 17 times the 2 fF of bare drain, so the device left on the idle node works against that capacitor and not against the output, and the servo keeps matching sink to source on the devices that pump.

The in-lock gain is the charge slope over ±10 ps (`charge.GAIN_ERRORS`) as a share of the DC current of the same code, bias and control. Development runs of the `pump_dc` bench on the schematic (`signoff sim signoff/leyrelock.toml pump_dc --corner C`) read, least over icp 10 and 16 and −0.3, 0 and +0.3 V:

| Condition | tt | ss | ff |
|---|---|---|---|
| corner | 0.962 | 0.958 | 1.007 |
| 0.665 V, −40 °C | 0.981 | 0.983 | 0.950 |
| 0.665 V, 125 °C | 0.942 | 0.958 | 0.909 |

The sign-off run of commit bd952b2 read the same figures. The least, at ff and 0.665 V and 125 °C with icp 16 at −0.3 V, reads 0.909 at the bench's 5 ps step, 0.912 at 3.5 ps and 0.913 at 2.5 ps. The loop bench at tt then read a small-error gain of 0.977 against 0.64 to 0.65 before, settled 40 ns sooner and followed the model within 2.1% of the step. The model takes the measured gains into its margin and bandwidth sweep and its noise budget, and its transient keeps the measured charge curve.
