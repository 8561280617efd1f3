# Servo margin with the idle-node hold capacitor

The hold capacitor of 35 fF on each idle node (see the note on the pump charge for small errors) adds a pole to each servo loop. The servo senses the idle node, sets the sink gate through its track switches and the gate's hold capacitor, and the sink moves the idle node through the output resistance of source and sink. With the bare drain on the idle node that pole was far above the servo's crossover. With 35 fF it is not.

## Measurement

The `pump` bench opens the `vcp` servo loop at the servo input, where the idle node drives only gates, with an AC source in series (`servo_break_netlist`, `servo_margin`), and reads T = −v(idle)/v(idle_sense) while the servo tracks (UP and DN low), the outputs held at −0.3, 0 and +0.3 V of differential control and icp 16. Development runs on the schematic (`bench/pump.py` functions at the tt, ss and ff development corners) gave:

| Hold on the sink gate | Idle node | tt | ss | ff |
|---|---|---|---|---|
| 8 pF | bare drain | 81° at 76 MHz | | 74° at 136 MHz |
| 8 pF | 35 fF | 54° at 63 MHz | 70° at 31 MHz | 45° at 104 MHz |
| 16 pF | 35 fF | 67° at 36 MHz | 79° at 16 MHz | 59° at 62 MHz |
| 8 pF, servo tail 2 µA | 35 fF | 66° at 39 MHz | 78° at 18 MHz | 57° at 67 MHz |

Each figure is the least over the three control levels, at vd = 0 in every case.

## Cause

The servo's crossover was 60 to 150 MHz, set by its transconductance into the 8 pF on the sink gate. The idle node's output resistance and 35 fF put a pole near 100 to 200 MHz, which took about 28° at every corner and left 45° at ff, where the servo's input pair has its highest transconductance.

## Fix

The sink gate's hold capacitor is 16 pF instead of 8 pF, which halves the crossover and leaves at least 59° at ff. Halving the servo's tail current gave nearly the same margin, but it halves the voltage across the mirror's degeneration resistors and with it their share in the seeded mismatch, so the capacitor was chosen. An own row, `servo_margin`, holds the margin at 45° or more at every corner.
