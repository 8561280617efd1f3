# Band range over the corners

The sign-off run of commit 3f4bc1a (`.ci/run` on a clean clone, schematic, stopped once the block benches had run) swept every band at each corner at −40 and 125 °C. At tt the bands cover 1.95 to 4.88 GHz (−40 °C) and 2.22 to 4.70 GHz (125 °C) with at least 80% overlap. The slow and fast corners miss the output range at opposite ends:

| Corner | Band 0 at −0.3 V | Band 31 at +0.3 V |
|---|---|---|
| ss, 125 °C | 1.82 GHz | 3.95 GHz |
| ss, −40 °C | 1.61 GHz | 4.05 GHz |
| ff, 125 °C | 2.71 GHz | 5.57 GHz |
| ff, −40 °C | 2.42 GHz | not reached (the run stopped at band 24, see Operating point at ff and −40 °C) |

The band DAC spans a frequency ratio of about 2.1 from band 0 to band 31, while the slow and fast corners move the ring by about 1.5 at a fixed code, because the tail current follows 1/rscale and the devices add their own spread. Covering 2.5 to 4.0 GHz at both ends needs a span of about 2.4, and about 2.5 with 3% to spare at each end.

## Fix

The base sink was halved to 7 fins and the reference diode cut from 25 to 21 fins, which raises the LSB and every unit from 2.0 to 2.4 uA a fin. Band 0 now draws about 26 uA and band 31 about 100 uA at the summing diode at zero control, a ratio of 3.8 against 2.7 before. The ring's input pair was made lighter at the same time (see Ring frequency following vdd_osc), which raised the top band by about 9%, and the V2I was changed to hold its gain (see Oscillator gain above 1 GHz/V when cold). The limits with 3% to spare are 2.425 GHz for band 0 at −0.3 V and 4.12 GHz for band 31 at +0.3 V.

Schematic, `signoff sim signoff/leyrelock.toml osc --corner C` for C in ss, ff and tt, each at −40 and 125 °C:

| Corner | Band 0 at −0.3 V | Band 31 at +0.3 V | Smallest overlap | Largest step |
|---|---|---|---|---|
| ss, −40 °C | 1.23 GHz | 4.57 GHz | 83.5% | 111 MHz |
| ss, 125 °C | 1.54 GHz | 4.36 GHz | 76.4% | 93 MHz |
| tt, −40 °C | 1.55 GHz | 5.42 GHz | 79.5% | 131 MHz |
| tt, 125 °C | 1.89 GHz | 5.14 GHz | 74.7% | 119 MHz |
| ff, −40 °C | 1.96 GHz | 6.45 GHz | 77.8% | 161 MHz |
| ff, 125 °C | 2.30 GHz | 6.05 GHz | 73.6% | 142 MHz |

The tightest ends are band 0 at ff and 125 °C, 5% under the 2.425 GHz limit, and band 31 at ss and 125 °C, 6% over the 4.12 GHz limit. The larger step was checked against the control window after a temperature drift, which holds at every corner (see Band drift against the control window).
