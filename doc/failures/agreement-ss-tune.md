# Band search at ss reads too few cycles

The first sign-off run of the loop bench at ss after the model comparison was added (`signoff sim signoff/leyrelock.toml loop --corner ss`, schematic) stopped in the band search. The search tried band 15 at vd = 0 first, and its 12 ns run did not reach the 28th rising edge at `clk_out` that the frequency reading needs. ngspice reported `measure t_b ... out of interval` and the bench exited with an error. The band runs at 3.11 GHz, so the ring needed more than 3 ns to start at 0.665 V and 125 °C. Earlier sign-off runs of the bench at ss had passed, and the delay cell, V2I and band DAC schematics have changed since.

## Fix

A tune run that does not reach 28 rising edges is now repeated once with a 24 ns stop, and a run that still falls short fails the bench with the band and control named. Only the slow bands at ss pay for the longer run. The rerun at ss then found band 28 and locked.

## Result

With the fix the loop bench met every row at the three corners. Each row below comes from `signoff sim signoff/leyrelock.toml loop --corner C -j 1` on the schematic, with every analog block on transistors. The model agreement compares the behavioural loop, built from the bench's own measurements at the corner, with that run.

| Corner | Band | Settled after | Model agreement | Linear loop with the measured charge | CPU |
|---|---|---|---|---|---|
| tt | 19 | 360 ns | 4.72% | 2.42% | 328 s |
| ss | 28 | 480 ns | 5.44% | 3.65% | 427 s |
| ff | 12 | 280 ns | 3.74% | 2.93% | 337 s |
