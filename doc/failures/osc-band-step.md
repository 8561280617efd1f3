# Band step and gain too large

The first DAC gave a band step of 170 MHz and a gain of 1.8 GHz/V in the lower half of the control window in band 0 at tt. Both were about twice the values that the calibration window allows.

The tail mirror multiplied the summed DAC and V2I current by three, and the ring frequency turned out to be nearly proportional to current at the low end. Every microampere at the summing node was therefore worth about 0.12 GHz.

The tail bias diode was doubled to 96 fins, which halves the mirror ratio to 1.5. The base current was raised to keep band 0 below 2.5 GHz, and the LSB stays at 2 uA.
