# Pump sources and sinks of 384 fins

The sources and sinks were lengthened to 80 nm and widened to 384 fins to lower their output conductance near the edges of the window. At ss the sum of source and sink conductance over current fell only from about 0.85 to 0.8 /V at vd = ±0.3 V, because near 0.17 V of drain voltage the devices sit at the knee of weak inversion whatever their size.

The larger drain nodes made the charge that each pulse moves between the drain node and the output worse. With lock-like pulses the pump put 0.55 to 0.61 fC a cycle into the differential at vd = ±0.3 V (11 to 12 ps of static phase error) and up to 54 nA into the common mode. The lvt sink also needed a gate voltage that the servo cannot reach at the low edge (see Pump servo out of its input window). The devices are back to 96 fins at 40 nm.
