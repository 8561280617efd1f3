# Seeded UP/DN mismatch at the slow corner

The worst seeded mismatch at ss was 6.3% (seed 5, vd = −0.3 V), above the 4% of the specification. Twenty seeds at tt and ff stayed below it.

The random part of the mismatch is each servo's offset times the output conductance of that side's source and sink. At 0.665 V and 125 °C the device that sets the window edge has only about 0.17 V of drain voltage and sits at the knee of weak inversion, so the sum of both conductances over current is 0.8 to 0.9 /V there, against about 0.5 /V in the middle of the window. Longer and wider sources and sinks did not move it (see Pump sources and sinks of 384 fins). A servo offset that raises the idle node near the top edge, or lowers it near the bottom edge, also starves the device in its idle state, so the error grows faster than the offset. Seed 5 had 50 mV of offset in the vcn servo and −25 mV in the vcp servo.

Two devices in parallel on each side of the servo pair and 60 kΩ under its mirror brought the servo offset down to about 19 mV sigma, from about 30 mV, and the worst seed at ss to 5.37% in the sign-off run of commit ed45d1e.

## Fix

Each servo amplifier is now four of those amplifiers in parallel inside its subcircuit, with the hold capacitors raised from 2 pF to 8 pF (see Servo amplifier of four sections). The servo offset falls to about 9.5 mV sigma, and the worst seed at ss reads 2.87% (`signoff sim signoff/leyrelock.toml pump --corner ss` with the circuit of commit b616d18, schematic), so the row is met. Every other pump row is still met at tt, ss and ff.
