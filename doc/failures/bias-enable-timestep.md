# Bias start-up transients and time step

The start-up transients of the bias failed with "Timestep too small" at the moment the core starts. It happened at ff and at ss and −40 °C with a maximum step of 20 ps or 1 ns, both after en rising and during the supply ramp. ngspice named a code pin (`icp0`, and `icp1` once `icp0` was tied to a source), so the named node is not where the trouble is.

A slower en edge, 100 MΩ bleeds on the DAC taps, steering the off bits to vdd and moving the kick device to vss did not cure it reliably. Tighter `vntol` and `abstol` cured it at some corners only. The start-up kick moves the core nodes within about 200 ps, and the BSIM-CMG devices only converge through it at short steps.

The bench now holds the maximum step to 5 ps in both start-up transients, and they run at every corner and crossing. Gear integration at 1 ns also failed at tt and −40 °C, so the 2.5 µs run that reads the settling of `vref` now starts the filter from 0 V with the core already running. If you start the bias inside a larger transient, keep its step at 5 ps or less around the start.

Note that trap integration also leaves a two-step ringing of about 1.5% on the load diode current. The bench averages that current over 200 ps before it reads the start time and the final value.
