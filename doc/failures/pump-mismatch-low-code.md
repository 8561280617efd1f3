# Seeded mismatch at the lowest pump code

The `pump` bench seeded the pump at icp 16 only, from an ideal 50 µA reference. With the pump fed from the bias block at ss, seed 13 read 3.12% at icp 16 (42.2 µA) and 5.17% at icp 10 (27.1 µA), above the 4% of the specification. N = 10 runs the pump at icp 10, so that code sets the row.

## Cause

At the +0.3 V window edge of seed 13 at icp 10, the idle node of the vcn side sat 79 mV below vcn (63 mV on the vcp side at −0.3 V), against 4 mV without mismatch. The seed's single pump diode and source copied only 22 µA from the 27.1 µA reference, and the sink of that side carried its own offset, so the sink gate needed by the servo fell to 0.11 V. There the servo's load degeneration node is at 55 to 80 mV, its loads drop into triode, and the servo output sits at its floor. Its gain falls to about 6 to 10, the idle node drops, and the sink reaches its knee. At 42.2 µA the same seed's idle node sat 51 mV low. The error therefore grows as the current falls, because both the sink gate that the servo must reach and the servo's own gain fall with it.

## Fix

The pump's copies are built for matching (the pump current spread note), so a seed no longer takes the pump current, and with it the sink gate, far below the seed-free point. The sinks are four instances a side. In a development run of that pump (lvt diode and sources) fed from the earlier bias block, seed 13 read 0.54% at icp 10, with servo offsets below 19 mV. The `pump` bench now seeds icp 10 and 16 and feeds each seeded pump with the currents that the same seed's bias block delivers, and `pump_mismatch` is the worst of both codes and 20 seeds. `signoff sim signoff/leyrelock.toml pump --corner ss` with the circuit of commit f9aa6fc (schematic) prints 2.79% over both codes.
