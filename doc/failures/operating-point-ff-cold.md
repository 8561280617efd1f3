# Operating point at ff and −40 °C

At ff and −40 °C the sign-off run of commit 3f4bc1a could not find the operating point of the oscillator bench (bias, oscillator and buffers) or of the loop bench. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice named a static code pin (`band0`, `icp0`). The bias generator alone failed in the same way with a diode load on `ib_osc`, and in the loop the divider's TSPC nodes failed as well (`xbit3.out_mid`). The oscillator with an ideal tail reference converged, and so did every deck at tt.

Raising `itl1`, the gmin and source steps, `gmin` alone, `abstol` or `reltol` did not help. A shunt of 1 TΩ on every node cured the oscillator deck but not the loop. A shunt of 10 GΩ with `gmin` at 1e-11 cured both, and every deck of the benches now carries those two options. The shunt and the larger `gmin` add leakage of tens of picoamperes at every node, so the pump bench's standby droop over 100 µs at tt rose from 0.73 to 2.63 mV (sign-off run of commit d8ab1b2). That figure is now pessimistic by about 1.9 mV.
