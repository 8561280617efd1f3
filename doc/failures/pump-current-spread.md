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

## Servo margin with the degenerated sources

With these copies the servo's least margin at ff fell from 69.7° to 52.1°, and at the cold low-supply crossings from 70.0 to 71.6° to 60.3 to 65.2° (sign-off run of commit e6e63d3, schematic, against the figures of the note Servo margin at the low pump code). The 1.5 kΩ of degeneration under the sources caused it. Their slvt threshold, the split into instances and the pump current play no part.

The servo loop is the servo's transconductance into the hold network, followed by the sink's transconductance into the idle node, whose resistance and 35 fF make a pole. Above that pole the loop gain no longer depends on the resistance, so a higher resistance leaves the crossover nearly where it was and lowers the pole under it. The degeneration multiplies the sources' output resistance by about 1 + gm·R. At ff and icp 10 the source's gm is about 1.3 mS in weak inversion by hand and R is 1.2 kΩ, and the source's conductance seen from the idle node fell by 2.3 times at 0 V of control and by 2.0 times at +0.3 V. The sink is unchanged. Toward the top of the window the source carries most of the idle node's conductance, so the resistance rose by up to 1.8 times there, while at −0.3 V, where the sink carries it, nothing moved.

The runs below open the `vcp` servo loop with the bench's own AC method (`servo_break_netlist` and `loop_margin` of the `pump` bench) on copies of the pump, at ff, icp 10 and +0.3 V, where the built pump has its least margin. The conductances come from a copy with the servo input held at its operating point through a 1 MH inductor and a 0 V source in each of the two idle branches, driven by an AC current into the idle node. The sink gain is the low-frequency gain from sink gate to idle node, and the idle pole is its −3 dB frequency. All are development runs on the schematic, with the circuit of commit 25d8ffd and that of commit 0da7b84 (before the copies were built), the first table at the ff development corner and the second at the tt, ss and ff development corners moved to 0.665 V and −40 °C.

| Diode and sources | Source conductance | Sink conductance | Idle resistance | Sink gain | Idle pole | Crossover | Margin |
|---|---|---|---|---|---|---|---|
| single lvt devices (commit 0da7b84) | 12.8 µS | 1.32 µS | 70.7 kΩ | 87.1 | 62.4 MHz | 53.5 MHz | 69.9° |
| slvt instances, the three resistors shorted | 13.1 µS | 1.34 µS | 69.1 kΩ | 86.9 | 63.8 MHz | 53.8 MHz | 70.4° |
| lvt instances over 1.5 kΩ | 6.60 µS | 1.32 µS | 126.2 kΩ | 156.4 | 35.5 MHz | 63.6 MHz | 52.0° |
| slvt instances over 1.5 kΩ, built | 6.63 µS | 1.33 µS | 125.7 kΩ | 157.2 | 35.6 MHz | 63.9 MHz | 52.1° |

At the cold crossings the least margin is at icp 10 and 0 V (tt and ss) or +0.3 V (ff), with the same cause:

| Condition | Control | Idle resistance, built / shorted | Idle pole, built / shorted | Margin, built / shorted |
|---|---|---|---|---|
| tt, 0.665 V, −40 °C | 0 V | 92.2 / 72.4 kΩ | 41.9 / 53.1 MHz | 64.5° / 72.0° |
| ss, 0.665 V, −40 °C | 0 V | 101.9 / 81.8 kΩ | 32.9 / 40.9 MHz | 65.2° / 71.9° |
| ff, 0.665 V, −40 °C | +0.3 V | 109.5 / 65.2 kΩ | 40.9 / 66.8 MHz | 60.3° / 77.7° |

The other suspects were ruled out in the same runs. The sink's transconductance is 1.25 mS against 1.23 mS before, and the servo stage, from its input to the sink gate, reads the same gain and phase within 0.1% at 10, 53 and 63 MHz. The bench feeds the pump ideal currents of the code times 3.125 µA, so the bias block's higher current at ff does not enter the row. The hold network's zero and lead pole are those of before, but they explain why ff is hit hardest. They move as 1/(`rscale` × `cscale`), to 104 and 414 MHz at ff, where the crossover (64 MHz) lies below the zero and the network leads by only 22° there, against 32° at ss, 0.665 V and −40 °C, whose zero is at 46 MHz.

The fix is in the note Servo margin with degenerated pump sources.
