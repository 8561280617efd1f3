# Divider transient and time step

Divider transients stopped with "Timestep too small" at tt and ff, a few tens of picoseconds after a ck edge, and ngspice named node `ck`. Another maximum step, gear integration and a resistive ck source each moved the stop or let one run through, but none cured it. The node that ngspice named was not the cause. The inverter that stands for the next stage on `fb` drove a node with no capacitor on it, and a node with nothing but drain junctions is stiff enough to stop the solver whenever `fb` switches.

That node now carries 1 fF of wire like every other net between blocks, and the runs pass. At -40 C the operating point also failed at ff and at ss, because the dynamic nodes of the TSPC cells have almost no DC path at that temperature. The bench raises the DC iteration limit (`itl1=500`) and puts 1 GOhm from every node to ground (`rshunt`), which leaks under 1 nA and does not disturb a node within a clock period. It still repeats a stopped run at other maximum steps and logs every retry.
