# Servo amplifier of four sections

Each servo amplifier is now four of the earlier amplifiers in parallel, inside the one subcircuit. It has eight pair devices on each side, four diodes and four loads in its mirror, each device of the earlier size, a tail of 8 fins (4 µA) and 15 kΩ under each half of the mirror. The current density, the drop across the degeneration and the headroom at 0.18 V of input are those of the earlier amplifier. Every device draws its own threshold offset in the pump bench, and the area of each half of the pair and mirror is four times larger, so the servo offset falls to about half, from about 19 mV to about 9.5 mV sigma. The seeded mismatch is that offset times the output conductance of the side's source and sink at the window edge (see Seeded UP/DN mismatch at the slow corner), and it falls with it.

The hold capacitors are raised from 2 pF to 8 pF. The servo's transconductance and its output capacitance are both four times larger, so the larger capacitors keep the servo loop's crossover and the share of charge that the drive node gives the hold capacitor when the track switches close.

## Design choices

The sections are placed inside the servo subcircuit, not as repeated servo instances in the pump. The planted fault swaps the inputs of one servo instance, and with four instances on a side the three others would outvote it and the side would still balance, so the fault would no longer fail `pump_systematic`. With one instance a side, the fault swaps the whole servo. On the patched pump the seed-free sweep reads 69.8% (`python3 bench/pump_dc.py --dev tt`, schematic), against the 0.5% of the row.

The tail current is raised with the device count, to keep the slew rate of the servo output. When a phase opens a side's hold, the servo output slews to a rail and couples into the held output through the input devices' gate-drain capacitance (see Systematic mismatch read during the servo slew). Four times the devices at the earlier 1 µA would slew four times slower, and the coupling would run into the sweep's read window, which starts 1.0 ns after the edge.

The stage adds 18 devices a side, so the pump has 103 devices against 67, and the two servos draw 6 µA more from `vdd`.

## Results

Every figure below is from the schematic. The new figures are from `signoff sim signoff/leyrelock.toml pump --corner C` and `signoff sim signoff/leyrelock.toml pump_dc --corner C` with the circuit of commit b616d18. The CMFB gain is the row's run at 0.665 V and −40 °C. The earlier figures are those of the sign-off run of commit ed45d1e, and the earlier standby droop and common-mode current in lock are those of the note on systematic mismatch at the hot low-supply crossing.

| Figure | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|
| `mismatch_pct` (20 seeds) | 1.23 | 2.87 | 1.45 | 2.82 | 5.37 | 2.54 |
| `pump_offset_ps` | 6.26 | 8.55 | 5.51 | 7.23 | 9.48 | 6.34 |
| `cm_lock_na` | 21.2 | 2.76 | 39.7 | 19.8 | 3.6 | 38.1 |
| `cm_headroom_na` | 62.2 | 45.9 | 77.8 | 72.3 | 39.0 | 90.6 |
| `preset_ns` | 570.5 | 802.6 | 389.1 | 571 | 803 | 389 |
| `standby_droop_mv` | 2.64 | 0.33 | 3.76 | 2.64 | 0.34 | 3.76 |
| `cmfb_gain_db` | 25.8 | 25.4 | 26.1 | 25.8 | 25.4 | 26.1 |
| `sys_mismatch_pct`, nominal | 0.271 | 0.162 | 0.360 | 0.286 | 0.169 | 0.391 |
| `sys_mismatch_pct`, 0.665 V and −40 °C | 0.243 | 0.187 | 0.324 | 0.253 | 0.192 | 0.343 |
| `sys_mismatch_pct`, 0.665 V and 125 °C | 0.273 | 0.162 | 0.394 | 0.286 | 0.169 | 0.416 |

In the bench's log of each seed, the worst seed at ss is now seed 13 at vd = +0.3 V, and every other seed at ss reads below 1.9%.

Note that the seeded figures are not comparable seed by seed with earlier runs. The bench draws one offset after another for the servo copies, the CMFB amplifier and then the pump's own devices, so the 36 new servo devices shift the draws of every device that follows. The common-mode headroom at tt and ff fell for that reason. A copy of the bench that draws the servo devices from a separate stream, which leaves every other device with its earlier offset, was run at the tt development corner. It gives a worst seeded mismatch of 1.09% against 2.82% for the earlier servo, and a worst common-mode load of 31.9 nA against 30.4 nA. That rise follows the seed-free common-mode current with lock-like pulses, which rose by 1.4 nA at tt and 1.6 nA at ff.

The transistor loop at tt (`signoff sim signoff/leyrelock.toml loop --corner tt` with the circuit of commit b616d18, schematic) locks on band 21 at −52 mV of control, with 389 devices against 353. It reads a static phase error of 0.349 ps, a reference spur of −82.4 dBc, 1.73 mW and a model agreement of 4.34%, against 0.061 ps, −86.1 dBc, 1.73 mW and 4.23% in the sign-off run of commit ed45d1e. The run took 592 s of CPU over the same 320 ns. The earlier pump in the same bench at the tt development corner (`python3 bench/loop.py --dev tt`, schematic), run on this machine under a similar load, took 513 s, so the new devices cost about 15% of CPU at tt. The 360 s of the sign-off run of commit ed45d1e is not comparable with either.

At ss and ff the transistor loop (`signoff sim signoff/leyrelock.toml loop --corner C` at commit b616d18, schematic) locks as well. At ss it locks on band 30 with a static phase error of 2.48 ps, a spur of −76.4 dBc and a model agreement of 5.22%, in 688 s of CPU. At ff it locks on band 13 with 0.94 ps, −73.2 dBc and 2.38%, in 638 s of CPU.
