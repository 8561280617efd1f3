# Pump servo out of its input window

With 120 kΩ under the servo mirror and an lvt sink of 384 fins at 80 nm, seed 17 at ss read 53% mismatch at vd = −0.3 V, and seed 7 read 13% on the next try. In both the servo of the low side had its idle node far below the output. The sink gate sat near 0.25 V and the mirror diode near 0.3 V, while the source of the PMOS pair sat only about 0.3 V up with its gates at 0.18 V. The pair device on the diode side was left in triode, and the servo settled in a second state with the sink in triode.

The seeded diode at `ib_cp` also moved the pump current by up to 40%, and the servo tails, which were then copied from that diode, moved with it and doubled the drop across the degeneration.

The sink is now an slvt device of 96 fins at 40 nm, whose gate sits near 0.2 V, the degeneration is 60 kΩ, and the servo and CMFB tails come from `ib_amp` through a PMOS diode of their own. No seed has shown the state again at ss, tt or ff.
