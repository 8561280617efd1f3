# Three control points hid a saturated V2I

The model first took each band at −0.3, 0 and +0.3 V only. With the V2I degeneration a decade low, band 22 at tt was swept in 50 mV steps on the schematic (oscillator and buffers with the bias generator, as in the oscillator bench). Its gain was 2.85 GHz/V around vd = 0 and fell to 0.22 to 0.29 GHz/V at the window ends, because the V2I pair is fully steered within about 0.1 V. The chords through the three points gave 1.31 and 1.41 GHz/V, so the margin and bandwidth sweep would have seen a bandwidth about 1.6 times the nominal one where the loop runs at about 3.5 times it. The same sweep of the intact design gave 1.06 GHz/V at −0.3 V, 0.81 GHz/V at 0 and 0.61 GHz/V at +0.3 V, which the chords follow to within 15%.

Each band is now measured at −0.3, −0.1, 0, +0.1 and +0.3 V. The oscillator interpolates linearly between the five points and continues the end segments beyond them, and the sweep takes the gain of the segment that holds the locked control. The two extra points add about 60% to the band runs, and the whole bench took 518 s of CPU at tt (`python3 bench/model.py --dev tt --write-case`). A table of three points per band is still accepted and is filled in linearly.
