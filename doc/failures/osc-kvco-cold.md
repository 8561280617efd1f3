# Oscillator gain above 1 GHz/V when cold

Once the band DAC had been widened (base of 7 fins, LSB of 2.4 uA), development runs at static control (schematic) gave 1.35 GHz/V over the control window in band 0 at ff and −40 °C, and 1.64 GHz/V in its lower half. The smaller base leaves the V2I a larger share of the band current. When cold the V2I input devices also need more gate-source voltage, so at −0.3 V the source of the `vcp` device sat at 43 mV (tt, −40 °C, before the change) and its tail current source went into triode, which steepened the lower half of the window.

## Fix

The V2I input pair is now slvt at 20 nm with 32 fins, the same gate area as before, which lowers the gate-source drop by the short-channel threshold and the doubled width. The slices moved to the same length (8 fins) and their resistors fell from 200 and 80 kOhm to 120 and 50 kOhm, so that the upper bands keep their gain against the lower bands. The main degeneration ended at 62 kOhm. At 70 kOhm the widest gain was 1.13 GHz/V, but the control window after a temperature drift then closed at ff (see Band drift against the control window), and the window is the harder limit of the two because a calibration outside it never locks.

| Development run, band 0 at ff and −40 °C | Window | Lower half | Upper half |
|---|---|---|---|
| Widened DAC, old V2I | 1.35 GHz/V | 1.64 GHz/V | 1.07 GHz/V |
| Input pair at 20 nm, 32 fins | 1.20 GHz/V | 1.29 GHz/V | 1.10 GHz/V |
| Final, 62 kOhm | 1.22 GHz/V | 1.41 GHz/V | 1.03 GHz/V |

## Remaining

The sign-off runs (`signoff sim signoff/leyrelock.toml osc --corner C`, schematic) give these gains over the bands in use (`kvco_min_ghz_v` to `kvco_max_ghz_v`):

| Corner | −40 °C | 125 °C |
|---|---|---|
| ss | 0.87 to 1.00 GHz/V | 0.61 to 0.72 GHz/V |
| tt | 0.94 to 1.10 GHz/V | 0.67 to 0.79 GHz/V |
| ff | 1.02 to 1.21 GHz/V | 0.74 to 0.90 GHz/V |

At ff and −40 °C every band in use is above 1.0 GHz/V, which puts the crossover near 12 MHz instead of the 9.9 MHz at the top of the loop design table. The V2I step is set by its degeneration resistor, while the band current spans 4 to 1 and every current follows 1/rscale, so the relative gain is largest in the lowest bands of the fast corner and smallest in the upper bands at ss and 125 °C. The spread between those two ends is 2.0, the whole width of the range that the table allows, so a degeneration that fitted both would leave no margin at either end and would close the window at ff. A V2I whose step follows the band current would narrow that spread.
