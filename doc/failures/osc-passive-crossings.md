# Control window at the passive crossings

The crossings in which the resistor spread goes against the transistors (ss with R and C at −20%, ff with R and C at +20%) closed the control window after a calibration at the other temperature end. Schematic, `signoff sim signoff/leyrelock.toml osc --corner ss --at rscale=0.8 --at cscale=0.8` and `... --corner ff --at rscale=1.2 --at cscale=1.2`, at commit 9069130:

| Crossing, run temperature | `window_margin_mhz` | Band | Drift | `drift_max_mhz` | Gain over the bands in use |
|---|---|---|---|---|---|
| ss, R and C −20%, −40 °C | 126.7 | 18 | +232.7 MHz | 249.5 | 1.13 to 1.31 GHz/V |
| ss, R and C −20%, 125 °C | −39.7 | 15 | −175.8 MHz | 264.4 | 0.81 to 0.95 GHz/V |
| ff, R and C +20%, −40 °C | −87.9 | 4 | −233.0 MHz | 233.0 | 0.76 to 0.96 GHz/V |
| ff, R and C +20%, 125 °C | −87.3 | 6 | +205.1 MHz | 259.4 | 0.57 to 0.69 GHz/V |

## Cause

The drift of a band has two parts: the ring's own change at a fixed summing current, and the change of the summing current itself. Development runs of the oscillator deck split them. Each ran the band at zero control at both ends, read the summing current in `nm_sum` from an operating point, and then ran the four cells, `nm_sum` and both buffers at −40 and 125 °C from a fixed current equal to the summing current at −40 °C.

| Case | Band, frequency at −40 °C | Reference `ib_osc` | Summing current | Ring at fixed current | Total drift |
|---|---|---|---|---|---|
| ff, R +20% | 4, 2.34 GHz | +2.5% | +6.4% | +134 MHz | +232 MHz |
| ff, R −20% (sign-off ff) | 0, 2.41 GHz | +1.3% | +5.3% | +124 MHz | +207 MHz |
| ss, R −20% | 15, 3.91 GHz | −2.3% | +1.2% | −206 MHz | −175 MHz |
| ss, R +20% (sign-off ss) | 26, 4.01 GHz | +0.3% | +4.0% | −220 MHz | −123 MHz |

The ring speeds up with temperature at a low current density and slows down at a high one. The slow corner reaches a given frequency at a higher density than the fast corner, and within every corner the drift falls by about 200 MHz from 2.5 to 4.0 GHz. Every sink was an lvt mirror of the reference, so the summing current rose with temperature in every band. At ff it rose by 5% to 6% and added to the ring's rise, and at ss it rose by 1% to 4% and took back only part of the ring's fall.

The passives move both parts of the margin. The ring needs a fixed current for a given frequency, while the V2I step is the control voltage over the degeneration resistor, so the gain at a given frequency follows 1/rscale. With R at +20% the fast corner therefore has the least gain where its drift is largest. The threshold-difference core also runs at a higher density when R is low, and its current then falls with temperature (−2.3% at ss with R at −20%, against +0.3% with R at +20%), which adds about 50 MHz of downward drift at the top of the slow corner.

## Fix

The band current now has a temperature coefficient that depends on the code, so that it cancels the ring's drift at both ends of the density range. The base sink is slvt (11 fins in place of 28 lvt fins), and its current from the lvt reference gate falls by about 17% from −40 to 125 °C. Every unit is lvt and rvt fins in equal numbers (3 and 3 for each LSB in place of 4 lvt fins), and the rvt part doubles over the same range. Operating points of 4 fins at the reference gate and 0.4 V gave these currents:

| Corner | lvt, −40 / 125 °C | slvt, −40 / 125 °C | rvt, −40 / 125 °C |
|---|---|---|---|
| tt | 9.68 / 9.90 uA | 26.7 / 22.1 uA | 1.37 / 2.77 uA |
| ss, R −20% | 10.8 / 10.7 uA | 26.1 / 21.8 uA | 2.01 / 3.38 uA |
| ff, R +20% | 8.62 / 8.96 uA | 27.5 / 21.9 uA | 0.94 / 2.22 uA |

The sizes were chosen from operating points of the DAC and V2I at every code and both control ends, mapped to frequency through the band tables of the sign-off and crossing runs of the previous design. That prediction came within 13 MHz of the bench at both passive crossings. The V2I, the ring and the bias are unchanged, so the gain is that of the previous design.

## Results

This was the first design attempt on this failure. Every figure below is from the schematic, with the osc bench run by `signoff sim signoff/leyrelock.toml osc` at the corner and `--at` settings of each row.

| Run | `window_margin_mhz` (−40 / 125 °C) | Drift at that band | `drift_max_mhz` | range_low | range_high | band_overlap |
|---|---|---|---|---|---|---|
| `--corner tt` | 148.7 / 129.7 | −16.8 / +7.9 MHz | 32.2 / 28.6 | 1.65 / 1.78 GHz | 5.18 / 5.04 GHz | 82.4 / 75.7% |
| `--corner ss` | 146.9 / 115.1 | −10.6 / −31.1 MHz | 42.6 / 43.2 | 1.32 / 1.45 GHz | 4.37 / 4.27 GHz | 86.0 / 81.1% |
| `--corner ff` | 208.9 / 122.2 | +16.2 / −17.4 MHz | 41.4 / 41.8 | 2.08 / 2.17 GHz | 6.17 / 5.93 GHz | 80.8 / 74.5% |
| `--corner ss --at rscale=0.8 --at cscale=0.8` | 210.3 / 36.8 | +153.2 / −109.5 MHz | 168.1 / 168.4 | 1.52 / 1.64 GHz | 5.41 / 5.11 GHz | 84.1 / 78.9% |
| `--corner ff --at rscale=1.2 --at cscale=1.2` | 84.5 / 65.2 | −54.9 / +55.7 MHz | 63.6 / 62.8 | 1.78 / 1.88 GHz | 4.89 / 4.83 GHz | 80.2 / 73.6% |
| `--corner ss --at temp=-40` | 146.9 | −10.6 MHz | 42.6 | 1.32 GHz | 4.37 GHz | 86.0% |
| `--corner ff --at vdd=0.665 --at temp=125` | 156.8 | +14.3 MHz | 21.3 | 2.05 GHz | 5.64 GHz | 76.7% |
| `--corner ss --at wire=2` | 143.3 / 118.5 | −13.9 / −26.6 MHz | 38.1 / 38.2 | 1.31 / 1.44 GHz | 4.34 / 4.24 GHz | 85.9 / 81.0% |
| `--corner ff --at wire=2` | 204.5 / 125.6 | +12.6 / −13.4 MHz | 52.4 / 36.9 | 2.07 / 2.16 GHz | 6.14 / 5.91 GHz | 80.9 / 74.5% |

The band settling rows hold in every run (at most 75.3 ns after enable and 0.04 ns after a code step). The gain over the bands in use is within 5% of the previous design at every corner, and bandwidth_high at ff moved from 14.51 to 14.71 MHz. The least margin is now at ss with R and C at −20% and 125 °C, where the top bands still slow down by up to 168 MHz, because the threshold-difference core falls with temperature at that density and the unit current rises least at ss.

## Other rows

The supply bench (`signoff sim signoff/leyrelock.toml supply --corner C`, schematic) gives a supply_jitter of 5.03 ps at ss and 5.78 ps at ff, against 5.02 ps and 5.77 ps before. The model bench (`signoff sim signoff/leyrelock.toml model --corner C`, schematic blocks) gives:

| Run | bandwidth_low | bandwidth_high | phase_margin | random_jitter (band DAC share) | relock |
|---|---|---|---|---|---|
| `--corner tt` | 7.02 MHz | 11.04 MHz | 61.5° | 2.74 ps (1.91 ps) | 48 ns |
| `--corner ss` | 5.47 MHz | 8.07 MHz | 63.5° | 4.42 ps (3.53 ps) | 60 ns |
| `--corner ff` | 8.98 MHz | 14.71 MHz | 59.0° | 2.86 ps (2.30 ps) | not measured |
| `--corner ff --at vdd=0.665 --at temp=125` | 7.37 MHz | 10.72 MHz | 59.3° | 3.61 ps (2.45 ps) | 48 ns |

The random-jitter estimate at ss rose from 3.19 ps to 4.42 ps, but the noise at `vbp` did not. The budget scales the band DAC and V2I noise by a frequency step over a `vbp` step that it reads from 2 ns windows of a running ring. That step read 0.558 mV for 2 uA before the change and 0.298 mV after it, while operating points of the same 2 uA step at ss and 125 °C give 0.428 mV with the previous DAC in band 28 and 0.427 mV with this one in band 30. Both the band DAC and V2I shares grew by the same factor of 1.88, which is the ratio of the two readings.

At ff the relock with the logic in d_cosim did not settle, so `relock_ns` was not printed. The same bench on an export of the previous commit relocks at ff in 44 ns, so the new band table exposed it. Calibration chose band 12 at ff, where the previous design chose band 11, and the ring runs at nearly the same control (+37 mV against +38 mV). A rerun of the failing deck with more nets saved shows the logic leaving standby correctly (pump_en high and pfd_rst, div_rst low from 112.041 us, band 12 kept), but the behavioural PFD gives no UP or DN pulse over the remaining 3.5 us, so the filter holds and the phase runs off. The same deck with digital probes added on the PFD's internal nets (one more bridge, which changes the event order) relocks within 50 reference cycles. In that run `pfd_rst` is released 6 ps after the reference edge that the logic releases it on. The failure therefore looks like a race in the model's PFD at the standby exit, which the oscillator only reveals, and it is left to the model bench. An earlier model run at ff, of an older oscillator that had also calibrated to band 12, stopped with the same message (last error −714 ps, never settles).
