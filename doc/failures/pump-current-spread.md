# Pump current spread over mismatch

The pump current passed from the bias core through one DAC bit device and the pump's single PMOS diode to its two single sources, each copy in weak inversion. With 15 mV on one device at ss and icp 16, the current moved by 11.0% (`nmc1`), 3.4% (`nmc2`), 7.0% (`nmc3` and `nmc4`), 7.9% (DAC bit 4), 23.3% (pump diode) and 14.6% (each source). Twenty seeds of the bias and pump together gave 31.6% σ/mean, with the lowest seed at 0.46 and the highest at 1.68 of the seed-free current. The plan's budget is 10%.

## Fix in the pump

The diode and each source are split into instances over a shared degeneration resistor, so each instance's offset is divided by √k and by the degeneration. The pump's own share of the spread at ss and icp 16 (devices above 0.3% only) was:

| Diode / source instances | Degeneration | Pump share σ/mean |
|---|---|---|
| 8 / 4 | 1 kΩ | 7.4% |
| 8 / 4 | 1.5 kΩ | 6.0% |
| 16 / 8 | 1 kΩ | 5.3% |
| 16 / 8 | 1.5 kΩ | 3.7% |

The last is built, with four sink instances a side. The 1.5 kΩ drops about 75 mV at icp 16, which with lvt devices left the bias DAC 6 mV above its compliance (the pin voltage where its current has fallen 2%) at ss, 0.665 V and −40 °C, from 83 mV before. The diode and sources are therefore slvt, which puts the pin 65 mV above compliance at that crossing (bias bench, development corner ss@-40 at 0.665 V).

A 0.5 to 2 pF capacitor on the diode's gate was tried against a slow settling of the held phases and then taken out (see the comment above the hold time of the `pump` bench). A 2 pF capacitor passed the 0.05% settling check but left a slow tail in the window, which read 0.48% of systematic mismatch at the hot ff crossing instead of 0.39%. A 3 ns hold settles every phase to 0.002%.

## Fix in the bias

The bias core, the DAC bits and the sourced outputs are built for matching as well (the bias current matching note). The pump current's seeded spread at ss, read by the `pump` bench from one operating point a seed with bias and pump seeded together, is:

| Code | σ/mean | Lowest seed | Highest seed | `ib_cp` alone |
|---|---|---|---|---|
| icp 10 | 6.1% | 0.925 | 1.113 | 3.7% |
| icp 16 | 5.2% | 0.918 | 1.087 | 3.0% |

These come from `signoff sim signoff/leyrelock.toml pump --corner ss` with the circuit of commit f9aa6fc (schematic), which also printed 2.79% for `pump_mismatch`. The pump's own share is now larger than that of the bias, and more instances of the diode and sources are the next step if the loop gain budget needs it.

The DAC resistors are 6% below the replica of the core resistor, which makes up for what the degenerated pump input costs the DAC. The seed-free pump current at icp 16 with both outputs at vdd/2 is 51.6 µA at tt, 42.4 µA at ss and 65.8 µA at ff, against 50.7, 42.2 and 64.2 µA before (development runs of the bias and pump chain).

## Open

With these copies the servo's least margin at ff fell from 69.7° to 52.1° (limit 45°), and at the cold low-supply crossings to 60.3 to 65.2° from about 71° (sign-off run of commit ca257f5, schematic). The cause has not been analysed yet. The slvt sources and the 1.5 kΩ under them change the conductance that the servo drives at its idle node, and the pump current at ff is 2.5% higher than before.
