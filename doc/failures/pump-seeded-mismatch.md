# Seeded UP/DN mismatch at the slow corner

The worst seeded mismatch at ss is 6.3% (seed 5, vd = −0.3 V), above the 4% of the specification. Twenty seeds at tt and ff stay below it.

The random part of the mismatch is each servo's offset times the output conductance of that side's source and sink. At 0.665 V and 125 °C the device that sets the window edge has only about 0.17 V of drain voltage and sits at the knee of weak inversion, so the sum of both conductances over current is 0.8 to 0.9 /V there, against about 0.5 /V in the middle of the window. Longer and wider sources and sinks did not move it (see pump-large-devices). A servo offset that raises the idle node near the top edge, or lowers it near the bottom edge, also starves the device in its idle state, so the error grows faster than the offset. Seed 5 has 50 mV of offset in the vcn servo and −25 mV in the vcp servo.

Two devices in parallel on each side of the servo pair and 60 kΩ under its mirror bring the servo offset down to about 19 mV sigma, from about 30 mV. A further cut needs more pair devices than the 60-device budget leaves, or an offset-cancelled servo. This is not fixed.
