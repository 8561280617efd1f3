# Differential current of the locked pump

In lock the pump's pulses must cancel every steady current into the differential control, so any such current sets both a static phase offset and the kick that makes the reference spur. The design review (R7-3) folded the last ten cycles of the ss loop in the sign-off run of commit a72483a, saw the control step down by about 0.8 mV at each reference edge and climb back through the cycle, and read this as a kick that balances a steady current of about 35 nA. The common-mode pair carries only about 3 nA at the locked −22 mV, so the source of the rest was sought.

There is no such current. The steady differential current of the locked pump is the common-mode pair's own load, and the step in the loop is the pulse of a phase error that had not yet settled.

## Measurement

`bench/pump_leak.py` runs the bias generator, the PFD and the pump on transistors, with a 0 V source in series with every terminal that touches `vcp` or `vcn` (both output switches of each side, the servo inputs, the CMFB sense pair, the connect and preset devices). The outputs are held at `vref` ± vd/2 with vd the locked control of the loop, and the reference and feedback reach the PFD through kit inverters, a set error apart, for 20 cycles. The last ten cycles are read, and each current is split into a pulse window (0.25 ns before to 0.75 ns after the reference edge) and the idle rest of the cycle. Currents below are one side's share of the differential, (Ip − In)/2, as in the charge curve, and the offset is taken against the pump current of icp 16 from the bias generator.

The command is `python3 bench/pump_leak.py --dev C --vd V --kvco-ghz K --workdir DIR`, with the locked vd and the oscillator gain of that corner's loop in the sign-off run of commit a72483a (−52.3, −22.5 and −63.2 mV, 0.924, 0.712 and 1.070 GHz/V at tt, ss and ff). Add `--error-ps E` for a phase error. The figures are from the schematic at commit 12fe727. With `--cycles 80` at ss the net charge reads 0.0146 fC, as with 20 cycles, so the 16 pF holds do not drift to another state under pulses.

## Results

At zero phase error:

| Figure | tt | ss | ff |
|---|---|---|---|
| Net differential current | 8.10 nA | 3.66 nA | 12.10 nA |
| Common-mode pair, through the connect devices | 7.89 nA | 2.83 nA | 11.92 nA |
| Pair by hand, −vd over 6.6 MΩ times `rscale` | 7.92 nA | 2.84 nA | 11.97 nA |
| Four output switches, pulse and leakage | 0.20 nA | 0.83 nA | 0.15 nA |
| Servo inputs, CMFB sense and preset devices together | 0.01 nA | 0.01 nA | 0.01 nA |
| Net charge a cycle | 0.0324 fC | 0.0146 fC | 0.0484 fC |
| Offset at the locked current | 0.64 ps | 0.35 ps | 0.75 ps |
| Pump current, icp 16 | 50.65 µA | 42.24 µA | 64.16 µA |

With UP and DN idle (the operating point, PFD held in reset) every output switch leaks 60 to 114 pA, the servo inputs and sense gates 31 to 40 pA and the preset devices 66 to 85 pA, nearly equal on both sides. The reset overlap puts about 0.07 fC of common-mode charge a cycle into both outputs at ss (−0.061 and −0.073 fC in the pulse window), because the servo leaves each side's source and sink a little apart, but only 0.003 fC into the differential. The overlap is therefore neither the kick nor the steady current.

Held at the error that balances the net charge, the pulses carry the pair's current back once a cycle. The 250 MHz part of the differential current then gives the reference spur of a settled loop, through the filter and the oscillator gain.

| Settled loop | tt | ss | ff |
|---|---|---|---|
| Balancing error at the PFD inputs | −0.64 ps | −0.35 ps | −0.75 ps |
| Reference spur | −75.2 dBc | −90.4 dBc | −68.8 dBc |

The spur of a settled loop grows with the locked control, since the pair's load is vd over 6.6 MΩ. At the ±0.3 V edges of the window it is 36 to 45 nA, which is what the `pump_offset_ps` row reads at ±0.3 V and icp 10 (3.7 to 4.1 ps). That row's likeness to the 35 nA estimate is a coincidence of the two control levels.

## The step in the loop

`python3 bench/pump_leak.py --dev C --loop-data loop.dat` rebuilds the charge on each filter side from vd (c2 on the output, r in series with c1) and reads the net charge of each of the last ten cycles of a loop run.

| Loop run of commit a72483a | tt | ss | ff |
|---|---|---|---|
| Phase error over the last ten cycles | −4.55 to −3.08 ps | −7.29 to −5.51 ps | −1.54 to −0.27 ps |
| Net charge a cycle, mean | −0.115 fC | −0.209 fC | +0.034 fC |
| Step of vd at the edge, folded | 0.77 mV | 1.00 mV | 0.09 mV |

The loop was still settling. At tt and ss the phase error was several picoseconds and every cycle put a net negative charge into the filter, so the step at each edge is the pulse of that error. The climb after it is the charge on c2 relaxing into c1 through r, with a time constant of r times c2 (3.0 ns at tt, 4.3 ns at ss), and it says nothing about a current. A pulse of 2 × 42.3 µA × 6.2 ps on 0.36 pF and 12 kΩ gives −64 dBc by hand at ss, against the −65.5 dBc that the loop read, so the spur of that run is the residual error of a loop that had not settled. A loop that settles more slowly leaves more error at the stop of its run (R7-2), which is how the spur could rise with the hold capacitors without any new current.

The net charge of each loop cycle is 0.06 fC above the charge curve at the same error, at tt and ss alike (1.1 ps and 1.4 ps of error). The feedback edge from the divider's 2-fin output inverter rises in 14.4 ps (20 to 80%, ss), against 8.1 ps for the reference from its kit inverter, and the PFD's input devices switch away from mid-rail. With `--fb-stage`, which adds that inverter to the feedback path, and `--error-ps -6.7`, the pump at ss gives 0.0639 fC at −0.04 ps against 0.0146 fC with equal edges, so the PFD acts on an error 1.17 ps later than the one read at mid-rail. The loop's phase error therefore reads about 1.2 ps below the error that the pump sees, which moves its static phase error and not its spur. An inverter pair on each PFD input, tried in a copy of the deck, left 1.31 ps, because the first inverter's threshold is no nearer mid-rail than the flop's, so only matched edges remove the offset.

## Fix

None in the pump. The only current worth naming is the common-mode pair's load, which the design accepts (see Pump common-mode load in lock), and the two servo inputs put ±0.02 nA each into the differential, which cancel. Current devices in place of the resistors were rejected for their mismatch (see the same note).

Raising the pair from 3.3 to 6.6 MΩ halves the load, and a copy of the tree with that change was run at ss (`signoff sim signoff/leyrelock.toml pump --corner ss`, schematic), against the unchanged pump in the same command.

| Figure at ss | 3.3 MΩ | 6.6 MΩ |
|---|---|---|
| `pump_offset_ps` | 4.048 | not read |
| `cm_tau_us` | 2.10 | about 4.9 |
| `cm_settle_us` | 6.19 | not read, the tail spans only 0.39 time constants at 12 µs |
| `cmfb_range_na`, 0.665 V and −40 °C | 83.7 | 41.9 |
| `cmfb_range_na` | 74.97 | not read |
| `cm_headroom_na` | 46.94 | not read |

The common-mode loop slows with the resistors, so the bench stops at its 12 µs limit and the `cm_settle` row (7 µs) fails, and the CMFB range halves against a worst seeded load of 28 nA. The pair stays at 3.3 MΩ.

Read the spur and the static phase error of the loop once its drift is small, since the residual error at the stop of the run sets both.
