# Bias pump current DAC and supply

The first pump current DAC mirrored an lvt diode that was fed by a PMOS copy of the core current, and each bit went out through a drain switch of 1 to 8 fins. With a 16-fin pump diode as the load, code 16 changed by 6.6% between 0.665 and 0.735 V at tt and fell 7.3% at ss and −40 °C. Each mirror stage has about 0.3 /V of output conductance, and the stages added up.

Each bit now repeats the core's resistor branch (an slvt device at the fin density of `nmc2` with a source resistor scaled from `rc`). The bit drains follow the supply like the drain of `nmc2`, and the change over the same supply range fell to 4.2%. The bit 4 switch still dropped 48 mV at 50 µA, so the switches were made four times wider. With the pump's own 96-fin diode the bench then read about 37 %/V at tt, and tt, ss, ff and both crossings stayed within 3.4% of nominal over rscale.
