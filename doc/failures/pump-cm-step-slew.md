# Common-mode step read over the amplifier's slew

The common-mode step of the pump bench starts both outputs and the filter's inner nodes 30 mV above `vref`, holds the differential at zero with a floating source between `vcp` and `vcn`, and reads the common mode with lock-like pulses and with UP held. Development runs of the first version fitted one exponential to the whole run and read time constants of 1.2, 2.3 and 4.8 µs at ff, tt and ss.

## Cause

A 30 mV error drives the CMFB amplifier's output to its rail, since its gain is 24 to 35 and its output swings only about 0.3 V either side of its quiescent point. The common mode then slews through the 3.3 MΩ pair at a fixed current until the amplifier leaves its rail near 10 mV of error, and only below that does it decay with RC/(1 + A). A single exponential over a short run at ss took the slew for a slow decay: a 3 µs run gave 8.7 µs with a residual of only 5 µV, so the residual could not show the misreading either.

## Fix

The fit now covers only the tail below a quarter of the step, where the amplifier is linear, and the pulsed run goes on in 0.5 µs segments until that tail spans 1.5 time constants (at most 12 µs, which fails if reached). The settling time to within 10% of the step is taken from the fit. With UP held the held sink gates leak and the common mode drifts by 0.15 to 0.53 mV/µs, so that run fits an exponential plus a straight line from 20 ns.

The linear time constants read 1.15, 2.10 and 0.65 µs at tt, ss and ff, against 0.96, 1.81 and 0.55 µs by hand. Settling to 10% takes 3.5, 6.2 and 2.0 µs, with no overshoot in either condition. With UP held the common mode stays 19.6 to 23.2 mV high, because the CMFB can supply only 100 to 200 nA through its pair and the pump's own output conductance takes the rest. A development run at ss with the amplifier's inputs halved by ideal sources read 3.78 µs and 9.5 µs, so the 7 µs limit of own row `cm_settle` fails a CMFB that loses half its gain at the slow corner. These figures come from `signoff sim signoff/leyrelock.toml pump` at each corner on the schematic of commit 86287b8.

Checked against the lock-pulse step settings (2 ps fine, 20 ps coarse): the time constant moved by 0.5% at tt and 0.2% at ff, the settling time by 0.1% and 2.2%. The coarser settings of the bench cost 47 to 131 s of CPU a corner, most of it at ss, where the tail is longest.
