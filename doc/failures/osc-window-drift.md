# Band drift against the control window

The calibration picks a band at zero control at one temperature, and the loop must then hold the target inside ±0.3 V of control after the temperature has moved to the other end of the range. The widened band DAC puts the lowest bands at a lower current density, where the ring speeds up with temperature, while the top bands at ss run at a high density and slow down. In the sign-off runs below, band 0 at ff runs 211 MHz faster at 125 °C than at −40 °C, and the top bands at ss run up to 159 MHz slower.

The loop design table bounds the window by the smallest gain over the bands in use times 0.3 V, less half the larger neighbour step, one count (15.6 MHz) and the drift. That bound is negative in every run at 125 °C (−77.5 MHz at ff), because the smallest gain at ff belongs to band 7 while the largest drift belongs to band 0, whose own gain is 20% higher, and because it counts the drift against both sides of the window.

## What the bench measures

After the band sweep the osc bench reruns every band in use at zero control at the other temperature end (−40 °C for a run above 42.5 °C, else 125 °C). It writes a copy of the corner's header with only the `.temp` line changed, so process, supply and passives stay those of the corner. From these frequencies it forms, for each band, the targets that a calibration at the other end would hand to it: those nearer to its frequency than to either neighbour's, widened by one count on each side and cut to 2.5 to 4.0 GHz. The lowest and highest bands take every target beyond them. The band must reach each of these targets at the run's temperature between −0.3 and +0.3 V. `window_margin_mhz` is the least distance by which the band's ends pass its targets, over the bands in use, and the bench also prints the band, its drift, the largest drift (`drift_max_mhz`), the largest step and the bound above (`window_bound_mhz`). The reruns take about 50 s of the 170 to 190 s of CPU that a run needs.

## Results

The main V2I degeneration was lowered from 70 to 62 kOhm, which raised the gain by about 12% and turned the margins at ff from −16 and −15 MHz, and at tt and −40 °C from −3 MHz, to the figures below. Schematic, from `signoff sim signoff/leyrelock.toml osc --corner C`:

| Corner, run temperature | `window_margin_mhz` | Band | Drift | `window_bound_mhz` | `drift_max_mhz` |
|---|---|---|---|---|---|
| ss, −40 °C | 91.7 | 8 | −88.5 MHz | 60.9 | 147.7 |
| ss, 125 °C | 44.6 | 22 | −78.0 MHz | −22.1 | 159.0 |
| tt, −40 °C | 15.6 | 3 | −156.8 MHz | 43.4 | 156.8 |
| tt, 125 °C | 23.3 | 5 | +127.3 MHz | −45.4 | 170.5 |
| ff, −40 °C | 8.1 | 0 | −211.1 MHz | −1.7 | 211.1 |
| ff, 125 °C | 4.6 | 2 | +172.8 MHz | −77.5 | 212.6 |

The drift is the frequency at the run's temperature less that at the other end. The exact margin holds at every corner, by 4.6 MHz at the least. The bound of the loop design table fails in every run at 125 °C and at ff and −40 °C. A band current whose base part falls and whose binary part rises with temperature cancels most of the drift at both ends of the density range. The band DAC now has one, built when the passive crossings closed the window (see the note "Control window at the passive crossings"), and the largest drift at the sign-off corners fell to 43 MHz.
