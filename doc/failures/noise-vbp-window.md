# Oscillator gain to the band current read through a window cut mid-cycle

With the new band DAC the random-jitter estimate at ss rose from 3.19 ps to 4.42 ps, with the band DAC's share from 1.87 ps to 3.53 ps (`signoff sim signoff/leyrelock.toml model --corner ss`, schematic block measurements).

## Cause

The noise budget refers the band DAC's noise current to phase through the ring's gain to its bias node, read from a 2 µA step out of that node in one transient. A 2 µA step moves the node by only about 0.3 to 0.4 mV, because the node is diode-loaded, while the ring ripples on it by millivolts. The mean voltage before and after the step was taken over fixed 2 ns windows, which cut the ripple mid-cycle. The cut share of ripple moved with the ring's phase and was of the order of the step, so the gain came out 40% high at ss.

## Fix

The mean voltage is taken from the first to the last rising edge inside each window, so over whole cycles (`cycle_average` in leyrelock/noise.py, with tests on a rippled signal and on steps in both directions). At ss the step then reads −0.428 mV where it read −0.298 mV, the gain falls from 55.4 to 38.5 GHz/V, the band DAC share to 2.45 ps and the total to 3.58 ps. At tt the total is 3.10 ps and at ff 2.84 ps (dev runs of the `model` bench).
