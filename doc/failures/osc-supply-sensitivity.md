# Ring frequency following vdd_osc

Development runs of the bench's oscillator deck with `vdd_osc` 10 mV above and below nominal (schematic) gave 1.64 GHz/V at ss and 125 °C in band 31 at +0.3 V (3.95 GHz), and 3.3 GHz/V at ss and −40 °C in band 28 at +0.3 V (3.89 GHz). The budget is 1.5 GHz/V at 4.0 GHz.

The tail gate follows `vdd_osc` through the summing diode, so a supply step moves only the drain-source voltage of the tail. At ss and −40 °C the shared source of the lvt input pair sat at 0.44 V on average and rose to 0.56 V at every crossing, which left the tail 0.22 V on average and 0.10 V at the peaks. A DC sweep of the tail mirror alone gave a gds/Id of 0.3 to 0.4 /V at 0.22 to 0.28 V in weak inversion at ss, and lengths from 40 to 120 nm did not lower it, because the tail was short of drain voltage rather than length.

## Fix

The input pair is now pmos_slvt with 96 fins at 40 nm. The lower threshold holds the shared source 30 to 60 mV lower at ss, and the lighter gate load raises the frequency of the top band by about 9%, so 4.0 GHz is reached at a lower tail current. Two other pairs were tried in the same runs:

| Input pair | ss, 125 °C, band 31 at +0.3 V | ss, −40 °C, band 31 at +0.3 V |
|---|---|---|
| lvt, 144 fins, 40 nm (before) | 3.95 GHz, 1.64 GHz/V | 4.05 GHz (band 28: 3.3 GHz/V) |
| slvt, 144 fins, 40 nm | 3.68 GHz, 1.25 GHz/V | 3.81 GHz, 2.07 GHz/V |
| lvt, 144 fins, 20 nm | 4.75 GHz, 1.87 GHz/V | 4.67 GHz, 3.54 GHz/V |
| slvt, 96 fins, 40 nm (chosen) | 4.31 GHz, 1.54 GHz/V | 4.51 GHz, 2.58 GHz/V |

With the widened band DAC and the final V2I, the osc bench prints `vdd_osc_sens_ghz_v` at the band nearest 4.0 GHz at zero control. Schematic, `signoff sim signoff/leyrelock.toml osc --corner C`, and one development run at tt and 25 °C with the bench's functions:

| Corner | Band, frequency | Sensitivity |
|---|---|---|
| ss, 125 °C | 28, 3.99 GHz | 1.24 GHz/V |
| tt, 25 °C (development run) | 18, 3.93 GHz | 1.24 GHz/V |
| ff, −40 °C | 12, 4.05 GHz | 1.39 GHz/V |
| ss, −40 °C | 26, 3.96 GHz | 1.93 GHz/V |
| tt, −40 °C | 18, 4.00 GHz | 1.49 GHz/V |
| ff, 125 °C | 12, 4.05 GHz | 0.87 GHz/V |
| tt, 125 °C | 19, 4.04 GHz | 0.98 GHz/V |

Every corner at which the supply row runs is under 1.5 GHz/V. The slow corner at −40 °C is not, but no supply row runs there.
